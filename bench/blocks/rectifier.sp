* rectifier block bench
.include $ROOT/spice/rectifier.spice
.include $ROOT/bench/reference.spice

.param amp=1n freq=1k code=4
.csparam amp={amp}
.csparam freq={freq}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
bbias vdd ibias i={iref0/4*(temper+273.15)/300.15}
* ibn is the core's vbn line at the deck's code, its diode of two 6/15 halves carrying code x Iu
bibn vdd ibn i={code*iref0/4*(temper+273.15)/300.15}
xibn1 ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xibn2 ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* INPUT
* vmid is moved to the quiescent level of in before the transients. The 10 GOhm then carries no
* DC current and the idle figure is the rectifier's own. The source is the band-pass output of the
* filter (10 GOhm and 40 fF), and vin reads the current that actually reaches in.
vmid mid 0 0.6
rout source mid 10G
csource source mid 40f
isig mid source dc 0 sin(0 {amp} {freq})
vin source in 0

* The default gmin of 1 pS across every junction would put several pA of false leakage on the
* pA-level nodes, which is more than the junctions leak even at 70 C.
.option gmin=1e-15

* DEVICE UNDER TEST
* The servo's split nodes, held at their levels in the channel
vsense_pos sense_pos 0 0.44
vsense_neg sense_neg 0 1.3
xrectifier in env sense_pos sense_neg gate gate ibias ibn vdd 0 rectifier

* LOAD
venv env load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set noaskquit
save v(in) i(vin) i(venv) i(vsupply) v(ibias)

* QUIESCENT LEVEL
alter rout = 1e18
op
let vq = v(in)
let vbias = v(ibias)
set vq = "$&vq"
echo "vin_quiescent_v = $&vq"
echo "vbias_v = $&vbias"

* HALF-WAVE MATCHING
alter @isig[dc] = 1e-9
op
let env_pos = i(venv)
set env_pos = "$&env_pos"
alter @isig[dc] = -1e-9
op
let match = 100*($env_pos/i(venv) - 1)
echo "half_match_pct = $&match"
alter @isig[dc] = 0
alter vmid dc = $vq
alter rout = 10e9

* SILENCE
alter @isig[sin] = [ 0 0 1k ]
tran 20u 10m 0 20u
let env_avg = -1e30
let idd_avg = -1e30
meas tran env_avg avg i(venv) from=5m to=10m
meas tran idd_avg avg i(vsupply) from=5m to=10m
if env_avg < -1e29
  echo "error: idle measure failed"
  quit 1
end
let idle = env_avg*1e9
let idd = -idd_avg*1e9
echo "env_idle_na = $&idle"
echo "idd_na = $&idd"

* SINE CASES
* The first case is the deck's own amp and freq, the rest are fixed and carry a suffix.
set peaks = ( $&amp 1e-9 1e-9 1e-10 1e-10 1e-10 )
set freqs = ( $&freq 250 8e3 250 1e3 8e3 )
set suffixes = ( none _250hz _8khz _small_250hz _small _small_8khz )
let case = 1
while case <= 6
  set case = "$&case"
  set peak = $peaks[$case]
  set freq = $freqs[$case]
  set suffix = $suffixes[$case]
  alter @isig[sin] = [ 0 $peak $freq ]
  let period = 1/$freq
  let step = period/250
  if $case = 1
    let step = period/2000
  end
  let start = 5*period
  let stop = 15*period
  set step = "$&step"
  set start = "$&start"
  set stop = "$&stop"
  tran $step $stop 0 $step
  let env_avg = -1e30
  let vin_max = -1e30
  let vin_min = 1e30
  meas tran env_avg avg i(venv) from=$start to=$stop
  meas tran vin_max max v(in) from=$start to=$stop
  meas tran vin_min min v(in) from=$start to=$stop
  if env_avg < -1e29 | vin_max < -1e29 | vin_min > 1e29
    echo "error: measure failed in case $case"
    quit 1
  end
  let mean = env_avg*1e9
  let ratio = env_avg/(2*$peak/pi)
  let swing = vin_max - $vq
  if $vq - vin_min > swing
    let swing = $vq - vin_min
  end
  let pp = vin_max - vin_min
  if $case = 1
    echo "env_mean_na = $&mean"
    echo "rect_ratio = $&ratio"
    echo "vin_swing_v = $&swing"
    echo "vin_pp_v = $&pp"

    * THD of the current into in, harmonics 2 to 10 over the same whole periods
    linearize i(vin)
    let inside = (time ge $start) * (time lt $stop)
    let weight = mean(inside)
    let harmonic = 1
    let fundamental = 0
    let distortion = 0
    while harmonic <= 10
      let phase = 2*pi*harmonic*$freq*time
      let real = 2*mean(inside*i(vin)*cos(phase))/weight
      let imag = 2*mean(inside*i(vin)*sin(phase))/weight
      let power = real^2 + imag^2
      if harmonic = 1
        let fundamental = power
      else
        let distortion = distortion + power
      end
      let harmonic = harmonic + 1
    end
    if fundamental <= 0
      echo "error: THD found no fundamental"
      quit 1
    end
    let thd = 10*log10(distortion/fundamental)
    echo "thd_db = $&thd"
  else
    echo "env_mean{$suffix}_na = $&mean"
    echo "rect_ratio{$suffix} = $&ratio"
    echo "vin_swing{$suffix}_v = $&swing"
    echo "vin_pp{$suffix}_v = $&pp"
  end
  let case = $case + 1
end
quit 0
.endc
.end
