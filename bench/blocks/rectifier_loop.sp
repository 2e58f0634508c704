* rectifier input follower: levels and loop settling
.include $ROOT/spice/rectifier.spice

.option gmin=1e-15

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
bbias vdd ibias i=1.125n*(temper+273.15)/300.15

* INPUT
* A small current step on top of a held DC level. The overshoot of the current that gets past the
* 40 fF of the band-pass output, i(vin), gives the phase margin of the follower loop.
.param level=0
vmid mid 0 0.6
rout source mid 1e18
csource source mid 40f
istep mid source dc {level} pwl(0 {level} 100u {level} 100.1u {level+20p})
vin source in 0

* DEVICE UNDER TEST
* The servo's split nodes, held at their levels in the channel
vsense_pos sense_pos 0 0.44
vsense_neg sense_neg 0 1.3
xrectifier in env sense_pos sense_neg ibias vdd 0 rectifier
venv env load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set noaskquit
op
let vin_v = v(in)
let vfol_v = v(xrectifier.fol)
let vgate_v = v(xrectifier.gate)
let vneg_v = v(xrectifier.neg)
let idd = -i(vsupply)*1e9
echo "vin_v = $&vin_v"
echo "vfol_v = $&vfol_v"
echo "vgate_v = $&vgate_v"
echo "vneg_v = $&vneg_v"
echo "idd_op_na = $&idd"
let vq = v(in)
alter vmid dc = $&vq

* STEP RESPONSES AT THREE SIGNAL LEVELS
* The class-A current is split differently in each case, so the common-gate gm moves.
set levels = ( 0 2e-9 -2e-9 )
set names = ( mid high low )
let case = 1
while case <= 3
  set case = "$&case"
  set lev = $levels[$case]
  set name = $names[$case]
  let top = $lev + 20e-12
  set top = "$&top"
  alter @istep[pwl] = [ 0 $lev 100u $lev 100.1u $top ]
  alter @istep[dc] = $lev
  tran 0.05u 200u 0 0.05u
  let vin_before = -1e30
  let vin_after = -1e30
  let peak = -1e30
  let final = -1e30
  meas tran vin_before avg v(in) from=90u to=100u
  meas tran vin_after avg v(in) from=190u to=200u
  meas tran peak max i(vin) from=100u to=200u
  meas tran final avg i(vin) from=190u to=200u
  if vin_before < -1e29 | vin_after < -1e29 | peak < -1e29 | final < -1e29
    echo "error: step measure failed in case $case"
    quit 1
  end
  let overshoot = 100*(peak - final)/(final - $lev)
  let vlevel = vin_before
  echo "overshoot_{$name}_pct = $&overshoot"
  echo "vin_{$name}_v = $&vlevel"
  let case = $case + 1
end

* INPUT IMPEDANCE
alter @istep[dc] = 0
alter @istep[acmag] = 1
ac dec 40 10 10meg
let zmag = mag(v(in))
meas ac z1k find zmag at=1k
meas ac zpeak max zmag from=10 to=10meg
meas ac fpeak when zmag=zpeak
let z1k_kohm = z1k/1e3
echo "zin_1khz_kohm = $&z1k_kohm"
quit 0
.endc
.end
