* Follower loop gain: both current followers with their core loads, loop broken between a and g
.include $ROOT/spice/cf.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/core_lines.spice
.include $ROOT/bench/reference.spice

.param code=4
.option gmin=1e-15

* SUPPLIES
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vref vref 0 0.65

* BIAS LINES
* Every follower copy gets lines of its own. Shared lines would carry the injected
* signal of one copy into the other. Each unit current follows the bench reference.
.subckt lines ibn vbp vbpc vbnc vref vdd
bibn vdd ibn i={code*iref0/4*(temper+273.15)/300.15}
xlines ibn vbp vbpc vbnc vref vdd 0 core_lines
.ends lines

* VCM REPLICA
bvcm bench vcmr i={code*iref0/16*(temper+273.15)/300.15}
xvcm vcmr vcmr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
evcm vcm 0 vcmr 0 1

* DOUBLE INJECTION
* Each follower is built twice with identical operating points. In copy v a voltage
* source in series between a and g injects, in copy i a current source into the joined
* node does. Middlebrook's T = (Tv Ti - 1)/(Tv + Ti + 2) then holds whatever the
* impedances on either side of the break.
vinj1v j1v a1v dc 0 ac 1
vsense1v j1v g1v dc 0
vinj1i j1i a1i dc 0
vsense1i j1i g1i dc 0
iinj1i 0 j1i dc 0 ac 1
vinj2v j2v a2v dc 0 ac 1
vsense2v j2v g2v dc 0
vinj2i j2i a2i dc 0
vsense2i j2i g2i dc 0
iinj2i 0 j2i dc 0 ac 1

* F1: SOURCE 1 PF AND 100 MOHM, OTA2 X- ON F, THE OVERLOAD FLAG'S REPLICA
.subckt f1load f vcm vref vbp vbnc vdd
cin f 0 1p
rin f vcm 100meg
cwire_in f 0 51f
cwire_flag f 0 5f
xreplica vdd f 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its drain det sits within mV of vdd
xota vref vref tie f vbp vbnc vdd 0 ota
itie vdd tie 3n
xtie tie tie 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends f1load

* F2: OTA1 X+ ON F, THE LEAD CAPACITOR TO Z1 (AC GROUND HERE)
.subckt f2load f vref vbp vbnc vdd
cwire_f2 f 0 80f
xclead vref f sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xota vref vref f tie vbp vbnc vdd 0 ota
itie vdd tie 3n
xtie tie tie 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends f2load

* WIRE LOADS
* The follower cells lost their estimated loads when the core was drawn. The loads on f in
* f1load and f2load and the ones below come from the extracted core (signoff extract), as the
* total capacitance on in, f2 and each follower's loop node, couplings included. The two loop
* nodes lie in rings of their own on either side of the lead capacitor and do not couple, and
* f2 couples only to the second loop node (1.2 fF, its own aux gate). A loop load sits on the
* aux-amp side of its break.
cwire_a1v a1v 0 9.2f
cwire_a1i a1i 0 9.2f
cwire_a2v a2v 0 9.6f
cwire_a2i a2i 0 9.6f

xlines1v ibn1v vbp1v vbpc1v vbnc1v vref vdd lines
xcf1v f1v vref a1v g1v ibn1v vbp1v vbpc1v vdd 0 cf
xld1v f1v vcm vref vbp1v vbnc1v vdd f1load
xlines1i ibn1i vbp1i vbpc1i vbnc1i vref vdd lines
xcf1i f1i vref a1i g1i ibn1i vbp1i vbpc1i vdd 0 cf
xld1i f1i vcm vref vbp1i vbnc1i vdd f1load

xlines2v ibn2v vbp2v vbpc2v vbnc2v vref vdd lines
xcf2v f2v vref a2v g2v ibn2v vbp2v vbpc2v vdd 0 cf
xld2v f2v vref vbp2v vbnc2v vdd f2load
xlines2i ibn2i vbp2i vbpc2i vbnc2i vref vdd lines
xcf2i f2i vref a2i g2i ibn2i vbp2i vbpc2i vdd 0 cf
xld2i f2i vref vbp2i vbnc2i vdd f2load

.control
op
let f1_v = v(f1v)
let f2_v = v(f2v)
let g1_v = v(g1v)
echo "f1_v = $&f1_v"
echo "f2_v = $&f2_v"
echo "g1_v = $&g1_v"

ac dec 100 10 1meg
let tv1 = -v(a1v)/v(g1v)
let ti1 = i(vinj1i)/i(vsense1i)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -v(a2v)/v(g2v)
let ti2 = i(vinj2i)/i(vsense2i)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let mag1 = mag(t1)
let mag2 = mag(t2)
let ph1 = 180/pi*cph(t1)
let ph2 = 180/pi*cph(t2)

meas ac ugf_f1_hz when mag1=1 fall=1
meas ac ugf_f2_hz when mag2=1 fall=1
meas ac phase_f1 find ph1 when mag1=1 fall=1
meas ac phase_f2 find ph2 when mag2=1 fall=1
meas ac gain_1k_f1 find mag1 at=1k
meas ac gain_1k_f2 find mag2 at=1k
let pm_f1_deg = 180 + phase_f1
let pm_f2_deg = 180 + phase_f2
echo "pm_f1_deg = $&pm_f1_deg"
echo "pm_f2_deg = $&pm_f2_deg"

* worse follower
if pm_f1_deg < pm_f2_deg
  let pm_deg = pm_f1_deg
  let ugf_hz = ugf_f1_hz
else
  let pm_deg = pm_f2_deg
  let ugf_hz = ugf_f2_hz
end
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
.endc
.end
