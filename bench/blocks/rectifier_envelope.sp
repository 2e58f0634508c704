* rectifier envelope against input peak and frequency, with the input's DC current nulled
.include $ROOT/spice/rectifier.spice
.include $ROOT/bench/reference.spice

.param bp_level=0.40 code=4
.csparam code={code}
.option gmin=1e-15

* SUPPLY AND BIAS
* ibias is the DAC's fixed leg, one unit of the bench reference.
vsupply vdd 0 {vdd}
bbias vdd ibias i={iref0/4*(temper+273.15)/300.15}
* ibn is the core's vbn line at the deck's code, its diode of two 6/15 halves carrying code x Iu
bibn vdd ibn i={code*iref0/4*(temper+273.15)/300.15}
xibn1 ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xibn2 ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* INPUT
* The source is the band-pass output of the filter (10 GOhm and 40 fF). Its tone is a unit sine
* times a staircase of peaks, each step at a zero of the sine, and vin reads the current that
* reaches in.
vmid mid 0 {bp_level}
rout source mid 10G
csource source mid 40f
vunit unit 0 dc 0 sin(0 1 1k)
vpeak peak 0 dc 0 pwl(0 0 1 0)
bsig mid source i=v(peak)*v(unit)
vin source in 0

* NULL
* A bench integrator stands in for the offset servo. It sets the DC input current at which the
* two sense halves carry the same current, with a unity-gain frequency near 10 mHz, so that it
* holds still through every tone.
vsense_pos sense_pos 0 0.44
vsense_neg sense_neg 0 1.3
fnull_pos 0 null vsense_pos 1
fnull_neg 0 null vsense_neg 1
cnull null 0 1
rnull null 0 1e15
gnull mid source null 0 0.1

* DEVICE UNDER TEST
xrectifier in env sense_pos sense_neg gate gate ibias ibn vdd 0 rectifier
venv env load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set noaskquit
save i(vin) i(venv) v(in)

* OPERATING POINT AT THE NULL
op
let null_pa = i(vin)*1e12
let vin_v = v(in)
echo "null_pa = $&null_pa"
echo "vin_quiescent_v = $&vin_v"

* CLASS-A LIMIT
* The sinks at in take at most the class-A current, which a positive input peak cannot exceed.
* Beyond it the follower is off and in leaves its regulated level. The limit is read at the
* ports, because the drawn cell's extraction renames its devices. The null is shorted for the
* sweeps, since it would cancel a DC input. A coarse sweep finds the knee and a fine one
* places it, because every point past the knee costs a gmin stepping.
alter rnull = 1
alter vunit dc = 1
let lifted = vin_v + 0.05
set lifted = "$&lifted"
let top = (2*code + 6)*1e-9
dc vpeak 0 $&top 0.5e-9
let coarse = -1
meas dc coarse when v(in)=$lifted rise=1
if coarse < 0
  echo "error: in never left its level up to $&top A"
  quit 1
end
let from = coarse - 0.5e-9
let to = coarse + 0.5e-9
dc vpeak $&from $&to 0.05e-9
let class_a = -1
meas dc class_a when v(in)=$lifted rise=1
if class_a < 0
  echo "error: fine sweep lost the knee near $&coarse A"
  quit 1
end
let class_a_na = class_a*1e9
echo "class_a_na = $&class_a_na"
alter rnull = 1e15
alter vunit dc = 0

* STAIRCASES
* One transient for each frequency. Each peak holds for its settling periods, at least the time
* that the mirror nodes need at that level, and then four periods that are averaged.
set peaks = ( 0 0.02e-9 0.05e-9 0.1e-9 0.2e-9 0.5e-9 1e-9 2e-9 )
set settles = ( 3e-3 3e-3 3e-3 1.5e-3 1.5e-3 0.5e-3 0.5e-3 0.5e-3 )
foreach freq 250 1000 4000 8000
  let period = 1/$freq
  let start = 0
  set pwl = ( )
  set windows = ( )
  let level = 1
  while level <= 8
    set level = "$&level"
    set peak = $peaks[$level]
    set settle = $settles[$level]
    let periods = ceil($settle/period)
    if periods < 4
      let periods = 4
    end
    let from = start + periods*period
    let to = from + 4*period
    let edge = to + 1e-3*period
    set pwl = ( $pwl $&start $peak $&to $peak )
    set windows = ( $windows $&from $&to )
    let start = edge
    let level = level + 1
  end
  if $freq = 250
    let level = 1
    while level <= 8
      set level = "$&level"
      let peak_pa = $peaks[$level]*1e12
      echo "peak_level{$level}_pa = $&peak_pa"
      let level = level + 1
    end
  end
  alter @vunit[sin] = [ 0 1 $freq ]
  alter @vpeak[pwl] = [ $pwl ]
  let step = period/100
  tran $&step $&start 0 $&step
  let level = 1
  while level <= 8
    set level = "$&level"
    let first = 2*level - 1
    let last = 2*level
    set first = "$&first"
    set last = "$&last"
    set from = $windows[$first]
    set to = $windows[$last]
    let env_avg = -1e30
    meas tran env_avg avg i(venv) from=$from to=$to
    if env_avg < -1e29
      echo "error: envelope measure failed at $freq Hz, level $level"
      quit 1
    end
    let env_pa = env_avg*1e12
    echo "env_level{$level}_{$freq}hz_pa = $&env_pa"
    let level = level + 1
  end
end
quit 0
.endc
.end
