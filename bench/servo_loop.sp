* pawl_biquad servo_loop: loop gain of the offset servo at its null, broken at the servo's output
.param code=4 ipk=0 fsig=1k
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/reference.spice

* ngspice's default 1 pS across every junction is comparable to the pA node currents here
.option gmin=1e-15

* The integrator node is held only by the loop, so the operating point starts its search with int
* near vref. Without it every stepping method failed at ss with 1.98 V and 0 C and the transient
* fallback left the servo at a rail. The null check below judges the point that is found.
.nodeset v(xdut.xservo.int)=0.65

vdd_sense vdd 0 {vdd}
vss_tie vss 0 0

* CODE PINS
.include $ROOT/bench/code_pins.spice

* CHANNEL
* The fixture's reference, source and envelope load around one channel, with the servo's
* output and the band-pass net brought out on pins of their own.
bref iref vss i={iref0*(temper+273.15)/300.15*(1-exp(-max(v(iref,vss),0)/0.05))}
csource in vss 1p
rsource in vcm 100meg
xmirror env env vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdut in vcm env iref code0 code1 code2 code3 code4 lp bpq g g a rect_loop rect_loop vdd vss pawl_channel

* INJECTION
* A voltage source in series between the servo's output and bp, and a current source into the
* joined node, each driven in an .ac of its own on the same operating point. Middlebrook's
* T = (Tv Ti - 1)/(Tv + Ti + 2) holds whatever the impedances on either side. Two copies of the
* channel, one for each injection, once failed to find their joint operating point at ss_cold.
vinj j a dc 0 ac 1
vsense j g dc 0
iinj vss j dc 0 ac 0

.control
op
let int_v = v(xdut.xservo.int)
let vref_v = v(xdut.vref)
let rect_pa = i(vsense)*1e12
echo "int_v = $&int_v"
echo "servo_out_pa = $&rect_pa"
if abs(int_v - vref_v) > 0.1
  echo "error: the servo is not at its null"
  quit 1
end

ac dec 20 1 100k
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 100k
let tv = -ac1.v(a)/ac1.v(g)
let ti = ac2.i(vinj)/ac2.i(vsense)
let t = (tv*ti - 1)/(tv + ti + 2)
let gain = mag(t)
let phase = 180/pi*cph(t)
let servo_ugf_hz = -1
let crossing = -1e3
meas ac servo_ugf_hz when gain=1 fall=1
meas ac crossing find phase when gain=1 fall=1
if servo_ugf_hz <= 0
  echo "error: the loop gain never falls through one"
  quit 1
end
let servo_pm_deg = 180 + crossing
meas ac gain_10hz find gain at=10
echo "servo_ugf_hz = $&servo_ugf_hz"
echo "servo_pm_deg = $&servo_pm_deg"
echo "servo_gain_10hz = $&gain_10hz"
.endc
.end
