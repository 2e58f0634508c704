* pawl_biquad rectifier_loop: loop gain of the rectifier's input follower in the channel, broken between a and g
.param code=4 ipk=0 fsig=1k
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/reference.spice

* ngspice's default 1 pS across every junction is comparable to the pA node currents here
.option gmin=1e-15

vdd_sense vdd 0 {vdd}
vss_tie vss 0 0

* CODE PINS
.include $ROOT/bench/code_pins.spice

* CHANNEL
* The fixture's reference, source and envelope load around one channel, with the two sides of
* the follower loop on pins of their own. bp keeps every load it has in the channel: gm_q's copy
* output, the servo's output and the wiring.
bref iref vss i={iref0*(temper+273.15)/300.15*(1-exp(-max(v(iref,vss),0)/0.05))}
csource in vss 1p
rsource in vcm 100meg
xmirror env env vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdut in vcm env iref code0 code1 code2 code3 code4 lp bpq bp bp bp a g vdd vss pawl_channel

* INJECTION
* A voltage source in series between the aux amp's output and the common-gate device's gate, and
* a current source into the joined node, each driven in an .ac of its own on the same operating
* point. Middlebrook's T = (Tv Ti - 1)/(Tv + Ti + 2) holds whatever the impedances on either side.
vinj j a dc 0 ac 1
vsense j g dc 0
iinj vss j dc 0 ac 0

.control
op
let bp_v = v(bp)
let gate_v = v(g)
echo "bp_v = $&bp_v"
echo "gate_v = $&gate_v"
if bp_v < 0.2 | gate_v - bp_v < 0.2
  echo "error: the follower is not at its operating point"
  quit 1
end

ac dec 20 1k 10meg
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1k 10meg
let tv = -ac1.v(a)/ac1.v(g)
let ti = ac2.i(vinj)/ac2.i(vsense)
let t = (tv*ti - 1)/(tv + ti + 2)
let gain = mag(t)
let phase = 180/pi*cph(t)
let rect_ugf_hz = -1
let crossing = -1e3
meas ac rect_ugf_hz when gain=1 fall=1
meas ac crossing find phase when gain=1 fall=1
if rect_ugf_hz <= 0
  echo "error: the loop gain never falls through one"
  quit 1
end
let rect_pm_deg = 180 + crossing
echo "rect_ugf_hz = $&rect_ugf_hz"
echo "rect_pm_deg = $&rect_pm_deg"
.endc
.end
