* Current followers: tracking alpha = i(z)/i(f) with the f-node loads of the core, z admittance and noise
.include $ROOT/spice/cf.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/core_lines.spice
.include $ROOT/bench/reference.spice

.param code=4
.param vref_level=0.65
.option gmin=1e-15

* WIRE LOADS
* Totals of the extracted core on in, f2 and each follower's loop and source cascode nodes. The f2
* total includes its coupling to z1, which is AC ground here. The model bench sets them from the
* netlist it runs.
.param cwire_in=44f cwire_f2=156f cwire_loop1=71f cwire_loop2=54f cwire_src1=29f cwire_src2=31.5f

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vref_level}

* BIAS LINES AND VCM REPLICA OF ONE COPY
* vcm is the DAC's replica diode at its code-scaled current, and vcm_quiet the same level through
* a noiseless buffer.
.subckt lines ibn vbp vbpc vbnc vcm vcm_quiet vref vdd params: scale=4
bibn vdd ibn i={scale*iref0/4*(temper+273.15)/300.15}
xlines ibn vbp vbpc vbnc vref vdd 0 core_lines
bvcm vdd vcm i={scale*iref0/16*(temper+273.15)/300.15}
xvcm vcm vcm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
evcm vcm_quiet 0 vcm 0 1
.ends lines

* FOLLOWER 1
* f1 carries the source (1 pF to vss, 100 MOhm to vcm), OTA2's x- output and its wiring. The
* source returns through vcm's own impedance, several times 100 MOhm at code 1, which sets
* how far the follower's inductive input lags alpha at low codes.
.subckt follower1 f z vref vdd params: scale=4
xlines ibn vbp vbpc vbnc vcm vcm_quiet vref vdd lines scale={scale}
cin f 0 1p
rin f vcm 100meg
cwire_in f 0 {cwire_in}
xota vref vref tie f vbp vbnc vdd 0 ota
itie vdd tie 3n
xtie tie tie 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcf f z loop loop ibn vbp vbpc vdd 0 cf
cwire_loop loop 0 {cwire_loop1}
cwire_src xcf.src 0 {cwire_src1}
.ends follower1

* FOLLOWER 2
* f2 carries OTA1's x+ output, the lead capacitor to z1 and its wiring.
.subckt follower2 f z vref vdd params: scale=4
xlines ibn vbp vbpc vbnc vcm vcm_quiet vref vdd lines scale={scale}
cwire_f2 f 0 {cwire_f2}
xclead vref f sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xota vref vref f tie vbp vbnc vdd 0 ota
itie vdd tie 3n
xtie tie tie 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcf f z loop loop ibn vbp vbpc vdd 0 cf
cwire_loop loop 0 {cwire_loop2}
cwire_src xcf.src 0 {cwire_src2}
.ends follower2

* QUIET COPIES
* The same followers with noiseless passive loads, so that their z noise is the follower's own.
* The source resistance and the OTA outputs on f are counted as noise sources of their own.
.subckt quiet1 f z vref vdd params: scale=4
xlines ibn vbp vbpc vbnc vcm vcm_quiet vref vdd lines scale={scale}
cin f 0 1p
rin f vcm_quiet 100meg noisy=0
cwire_in f 0 {cwire_in}
xcf f z loop loop ibn vbp vbpc vdd 0 cf
cwire_loop loop 0 {cwire_loop1}
cwire_src xcf.src 0 {cwire_src1}
.ends quiet1

.subckt quiet2 f z vref vdd params: scale=4
xlines ibn vbp vbpc vbnc vcm vcm_quiet vref vdd lines scale={scale}
cwire_f2 f 0 {cwire_f2}
xclead vref f sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xcf f z loop loop ibn vbp vbpc vdd 0 cf
cwire_loop loop 0 {cwire_loop2}
cwire_src xcf.src 0 {cwire_src2}
.ends quiet2

* COPIES AT CODES 1, 4 AND 31
* Each copy has its own lines, a current injection at f and its z held at vref through an ammeter.
iin1_c1 0 f1_c1 dc 0 ac 1
vz1_c1 z1_c1 0 dc {vref_level} ac 0
xf1_c1 f1_c1 z1_c1 vref vdd follower1 scale=1
iin1_c4 0 f1_c4 dc 0 ac 1
vz1_c4 z1_c4 0 dc {vref_level} ac 0
xf1_c4 f1_c4 z1_c4 vref vdd follower1 scale=4
iin1_c31 0 f1_c31 dc 0 ac 1
vz1_c31 z1_c31 0 dc {vref_level} ac 0
xf1_c31 f1_c31 z1_c31 vref vdd follower1 scale=31
iin2_c1 0 f2_c1 dc 0 ac 1
vz2_c1 z2_c1 0 dc {vref_level} ac 0
xf2_c1 f2_c1 z2_c1 vref vdd follower2 scale=1
iin2_c4 0 f2_c4 dc 0 ac 1
vz2_c4 z2_c4 0 dc {vref_level} ac 0
xf2_c4 f2_c4 z2_c4 vref vdd follower2 scale=4
iin2_c31 0 f2_c31 dc 0 ac 1
vz2_c31 z2_c31 0 dc {vref_level} ac 0
xf2_c31 f2_c31 z2_c31 vref vdd follower2 scale=31

* Quiet copies, z currents copied onto nodes of their own for .noise
vq1_c1 q1_c1 0 {vref_level}
xq1_c1 g1_c1 q1_c1 vref vdd quiet1 scale=1
hq1_c1 n1_c1 0 vq1_c1 1
vq1_c4 q1_c4 0 {vref_level}
xq1_c4 g1_c4 q1_c4 vref vdd quiet1 scale=4
hq1_c4 n1_c4 0 vq1_c4 1
vq1_c31 q1_c31 0 {vref_level}
xq1_c31 g1_c31 q1_c31 vref vdd quiet1 scale=31
hq1_c31 n1_c31 0 vq1_c31 1
vq2_c1 q2_c1 0 {vref_level}
xq2_c1 g2_c1 q2_c1 vref vdd quiet2 scale=1
hq2_c1 n2_c1 0 vq2_c1 1
vq2_c4 q2_c4 0 {vref_level}
xq2_c4 g2_c4 q2_c4 vref vdd quiet2 scale=4
hq2_c4 n2_c4 0 vq2_c4 1
vq2_c31 q2_c31 0 {vref_level}
xq2_c31 g2_c31 q2_c31 vref vdd quiet2 scale=31
hq2_c31 n2_c31 0 vq2_c31 1
inoise_ref 0 n1_c4 dc 0 ac 0

.control
op
let f1_v = v(f1_c4)
let f2_v = v(f2_c4)
echo "f1_v = $&f1_v"
echo "f2_v = $&f2_v"

* TRACKING AND INPUT IMPEDANCE
* alpha is the current out of z, into the ammeter that holds it, for a unit current into f, and
* v(f) is the input impedance of the follower with its load.
ac dec 40 10 1meg
write cf_alpha.raw i(vz1_c1) i(vz1_c4) i(vz1_c31) i(vz2_c1) i(vz2_c4) i(vz2_c31) v(f1_c1) v(f1_c4) v(f1_c31) v(f2_c1) v(f2_c4) v(f2_c31)
let alpha = i(vz1_c4)
let alpha_mag = mag(alpha)
let alpha_deg = 180/pi*cph(alpha)
let alpha2_mag = mag(i(vz2_c4))
meas ac alpha_1k find alpha_mag at=1k
meas ac alpha_4k find alpha_mag at=4k
meas ac alpha_1k_deg find alpha_deg at=1k
meas ac alpha_4k_deg find alpha_deg at=4k
meas ac alpha_peak max alpha_mag from=100 to=100k
meas ac alpha2_1k find alpha2_mag at=1k
meas ac alpha2_peak max alpha2_mag from=100 to=100k

* Z ADMITTANCE
* The same copies with the injection off and 1 V of ac on z
alter @iin1_c1[acmag] = 0
alter @iin1_c4[acmag] = 0
alter @iin1_c31[acmag] = 0
alter @iin2_c1[acmag] = 0
alter @iin2_c4[acmag] = 0
alter @iin2_c31[acmag] = 0
alter @vz1_c1[acmag] = 1
alter @vz1_c4[acmag] = 1
alter @vz1_c31[acmag] = 1
alter @vz2_c1[acmag] = 1
alter @vz2_c4[acmag] = 1
alter @vz2_c31[acmag] = 1
ac dec 40 10 1meg
write cf_admittance.raw i(vz1_c1) i(vz1_c4) i(vz1_c31) i(vz2_c1) i(vz2_c4) i(vz2_c31)

* NOISE AT Z
foreach copy 1_c1 1_c4 1_c31 2_c1 2_c4 2_c31
  noise v(n{$copy}) inoise_ref dec 20 20 200k
  setplot previous
  write cf_noise{$copy}.raw onoise_spectrum
end
.endc
.end
