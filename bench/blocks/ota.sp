* OTA1, OTA2 and gm_q: transconductance with mirror lag, tails, input and output admittance, offsets and noise
.include $ROOT/spice/ota.spice
.include $ROOT/spice/gm_q.spice
.include $ROOT/spice/core_lines.spice
.include $ROOT/bench/reference.spice

.param bp_level=0.48

* LEVELS
* vref and vcm of the DAC at each code. The z nodes sit at vref and the f nodes at the vcm level,
* and both move by tens of millivolts from code 1 to 31. The model bench sets them from the DAC.
.param vref_code1=0.695 vref_code2=0.678 vref_code4=0.661 vref_code8=0.642 vref_code16=0.623 vref_code31=0.604
.param vcm_code1=0.280 vcm_code2=0.306 vcm_code4=0.332 vcm_code8=0.359 vcm_code16=0.386 vcm_code31=0.412
.option gmin=1e-15

* WIRE LOADS
* Totals of the extracted core on the inner nets of each transconductor. The mirror nodes set
* the lag at f0, so they are loaded as drawn. The model bench sets them from the netlist it runs.
.param cw1_cs=132.5f cw1_d1=51.4f cw1_d2=48.4f cw1_t1=4.1f cw1_t2=3.6f cw1_p1=20.1f cw1_p2=15.6f
.param cw2_cs=132.3f cw2_d1=50.5f cw2_d2=47.8f cw2_t1=3.9f cw2_t2=3.5f cw2_p1=20.1f cw2_p2=15.2f
.param cwq_cs=77.9f cwq_d1=36f cwq_d2=32.3f cwq_t1=4.5f cwq_t2=3.7f cwq_p1=18f cwq_p2=18.1f
.param cwq_sp=4.7f cwq_snp=1.6f cwq_sn=1.6f

* SUPPLIES
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* ONE COPY
* Each input is vref plus the ac of its own source, so the input current is the input admittance,
* and each inn reaches vref through an ammeter, which reads the current that the swing of inp
* draws from vref. The outputs sit on ammeters at the levels they see in the core: OTA outputs on
* the f nodes, gm_q's x- on z1 and its x+ on the rectifier's input.
.subckt blocks in1 in2 inq o1xp o1xn o2xp o2xn qxp qxn vref vdd bench params: scale=4
bibn bench ibn i={scale*iref0/4*(temper+273.15)/300.15}
xlines ibn vbp vbpc vbnc vref vdd 0 core_lines
vnn1 nn1 vref 0
vnn2 nn2 vref 0
vnnq nnq vref 0
xota1 in1 nn1 o1xp o1xn vbp vbnc vdd 0 ota
xota2 in2 nn2 o2xp o2xn vbp vbnc vdd 0 ota
xgmq inq nnq qxp qxn vbp vbnc vbpc vdd 0 gm_q
c1cs xota1.cs 0 {cw1_cs}
c1d1 xota1.d1 0 {cw1_d1}
c1d2 xota1.d2 0 {cw1_d2}
c1t1 xota1.t1 0 {cw1_t1}
c1t2 xota1.t2 0 {cw1_t2}
c1p1 xota1.p1 0 {cw1_p1}
c1p2 xota1.p2 0 {cw1_p2}
c2cs xota2.cs 0 {cw2_cs}
c2d1 xota2.d1 0 {cw2_d1}
c2d2 xota2.d2 0 {cw2_d2}
c2t1 xota2.t1 0 {cw2_t1}
c2t2 xota2.t2 0 {cw2_t2}
c2p1 xota2.p1 0 {cw2_p1}
c2p2 xota2.p2 0 {cw2_p2}
cqcs xgmq.cs 0 {cwq_cs}
cqd1 xgmq.d1 0 {cwq_d1}
cqd2 xgmq.d2 0 {cwq_d2}
cqt1 xgmq.t1 0 {cwq_t1}
cqt2 xgmq.t2 0 {cwq_t2}
cqp1 xgmq.p1 0 {cwq_p1}
cqp2 xgmq.p2 0 {cwq_p2}
cqsp xgmq.sp 0 {cwq_sp}
cqsnp xgmq.snp 0 {cwq_snp}
cqsn xgmq.sn 0 {cwq_sn}
.ends blocks

* COPIES AT SIX CODES
* OTA1 drives f2 from its x+ and OTA2 drives f1 from its x-, so those are the outputs read.
.subckt copy vdd bench params: scale=4 zlevel=0.65 flevel=0.35
vref vref 0 {zlevel}
vin1 in1 vref dc 0 ac 1
vin2 in2 vref dc 0 ac 1
vinq inq vref dc 0 ac 1
vo1xp o1xp 0 dc {flevel} ac 0
vo1xn o1xn 0 {flevel}
vo2xp o2xp 0 {flevel}
vo2xn o2xn 0 dc {flevel} ac 0
vqxp qxp 0 dc {bp_level} ac 0
vqxn qxn 0 dc {zlevel} ac 0
xblocks in1 in2 inq o1xp o1xn o2xp o2xn qxp qxn vref vdd bench blocks scale={scale}
ho1xp no1xp 0 vo1xp 1
ho2xn no2xn 0 vo2xn 1
hqxp nqxp 0 vqxp 1
hqxn nqxn 0 vqxn 1
.ends copy

xc1 vdd bench copy scale=1 zlevel={vref_code1} flevel={vcm_code1}
xc2 vdd bench copy scale=2 zlevel={vref_code2} flevel={vcm_code2}
xc4 vdd bench copy scale=4 zlevel={vref_code4} flevel={vcm_code4}
xc8 vdd bench copy scale=8 zlevel={vref_code8} flevel={vcm_code8}
xc16 vdd bench copy scale=16 zlevel={vref_code16} flevel={vcm_code16}
xc31 vdd bench copy scale=31 zlevel={vref_code31} flevel={vcm_code31}
inoise_ref 0 noise_ref dc 0 ac 0
rnoise_ref noise_ref 0 1 noisy=0

.control
op
let tail_ota_na = (@m.xc4.xblocks.xota1.xtail1.msky130_fd_pr__pfet_01v8[id] + @m.xc4.xblocks.xota1.xtail2.msky130_fd_pr__pfet_01v8[id])*1e9
let tail_gmq_na = @m.xc4.xblocks.xgmq.xtail.msky130_fd_pr__pfet_01v8[id]*1e9
let vsd_tail_ota = v(vdd) - v(xc4.xblocks.xota1.cs)
let vsd_tail_gmq = v(vdd) - v(xc4.xblocks.xgmq.cs)
echo "tail_ota_na = $&tail_ota_na"
echo "tail_gmq_na = $&tail_gmq_na"
echo "vsd_tail_ota_v = $&vsd_tail_ota"
echo "vsd_tail_gmq_v = $&vsd_tail_gmq"

* Offsets of the code-4 copy: the input difference that nulls each output, from its current at
* zero input over its transconductance
let ixp0 = i(v.xc4.vo1xp)
let ixn0 = i(v.xc4.vo2xn)
let iqp0 = i(v.xc4.vqxp)
let iqn0 = i(v.xc4.vqxn)
set ixp0 = "$&ixp0"
set ixn0 = "$&ixn0"
set iqp0 = "$&iqp0"
set iqn0 = "$&iqn0"
foreach code 1 2 4 8 16 31
  let tail = @m.xc{$code}.xblocks.xota1.xtail1.msky130_fd_pr__pfet_01v8[id] + @m.xc{$code}.xblocks.xota1.xtail2.msky130_fd_pr__pfet_01v8[id]
  let tailq = @m.xc{$code}.xblocks.xgmq.xtail.msky130_fd_pr__pfet_01v8[id]
  let ibn = @b.xc{$code}.xblocks.bibn[i]
  echo "tail_ota_code{$code} = $&tail"
  echo "tail_gmq_code{$code} = $&tailq"
  echo "ibn_code{$code} = $&ibn"
end

* TRANSCONDUCTANCE AND INPUT ADMITTANCE
ac dec 40 10 1meg
write ota_gm_c1.raw i(v.xc1.vo1xp) i(v.xc1.vo2xn) i(v.xc1.vqxp) i(v.xc1.vqxn) i(v.xc1.vin1) i(v.xc1.vin2) i(v.xc1.vinq) i(v.xc1.xblocks.vnn1) i(v.xc1.xblocks.vnn2) i(v.xc1.xblocks.vnnq)
write ota_gm_c2.raw i(v.xc2.vo1xp) i(v.xc2.vo2xn) i(v.xc2.vqxp) i(v.xc2.vqxn) i(v.xc2.vin1) i(v.xc2.vin2) i(v.xc2.vinq) i(v.xc2.xblocks.vnn1) i(v.xc2.xblocks.vnn2) i(v.xc2.xblocks.vnnq)
write ota_gm_c4.raw i(v.xc4.vo1xp) i(v.xc4.vo2xn) i(v.xc4.vqxp) i(v.xc4.vqxn) i(v.xc4.vin1) i(v.xc4.vin2) i(v.xc4.vinq) i(v.xc4.xblocks.vnn1) i(v.xc4.xblocks.vnn2) i(v.xc4.xblocks.vnnq)
write ota_gm_c8.raw i(v.xc8.vo1xp) i(v.xc8.vo2xn) i(v.xc8.vqxp) i(v.xc8.vqxn) i(v.xc8.vin1) i(v.xc8.vin2) i(v.xc8.vinq) i(v.xc8.xblocks.vnn1) i(v.xc8.xblocks.vnn2) i(v.xc8.xblocks.vnnq)
write ota_gm_c16.raw i(v.xc16.vo1xp) i(v.xc16.vo2xn) i(v.xc16.vqxp) i(v.xc16.vqxn) i(v.xc16.vin1) i(v.xc16.vin2) i(v.xc16.vinq) i(v.xc16.xblocks.vnn1) i(v.xc16.xblocks.vnn2) i(v.xc16.xblocks.vnnq)
write ota_gm_c31.raw i(v.xc31.vo1xp) i(v.xc31.vo2xn) i(v.xc31.vqxp) i(v.xc31.vqxn) i(v.xc31.vin1) i(v.xc31.vin2) i(v.xc31.vinq) i(v.xc31.xblocks.vnn1) i(v.xc31.xblocks.vnn2) i(v.xc31.xblocks.vnnq)
let gm_ota_xp = mag(i(v.xc4.vo1xp))
let gm_ota_xn = mag(i(v.xc4.vo2xn))
let gm_gmq_xp = mag(i(v.xc4.vqxp))
let gm_gmq_xn = mag(i(v.xc4.vqxn))
let ph_ota_xp = 180/pi*cph(-i(v.xc4.vo1xp))
let ph_ota_xn = 180/pi*cph(i(v.xc4.vo2xn))
let ph_gmq_xn = 180/pi*cph(i(v.xc4.vqxn))
meas ac gm_ota_xp_ns find gm_ota_xp at=100
meas ac gm_ota_xn_ns find gm_ota_xn at=100
meas ac gm_gmq_xp_ns find gm_gmq_xp at=100
meas ac gm_gmq_xn_ns find gm_gmq_xn at=100
meas ac lag_ota_xp_deg find ph_ota_xp at=1k
meas ac lag_ota_xn_deg find ph_ota_xn at=1k
meas ac lag_gmq_xn_deg find ph_gmq_xn at=1k
let gm_ratio = gm_ota_xp_ns/gm_gmq_xn_ns
echo "gm_ratio = $&gm_ratio"
let vos_ota_xp_mv = 1e3*$ixp0/gm_ota_xp_ns
let vos_ota_xn_mv = -1e3*$ixn0/gm_ota_xn_ns
let vos_gmq_xp_mv = 1e3*$iqp0/gm_gmq_xp_ns
let vos_gmq_xn_mv = -1e3*$iqn0/gm_gmq_xn_ns
echo "vos_ota_xp_mv = $&vos_ota_xp_mv"
echo "vos_ota_xn_mv = $&vos_ota_xn_mv"
echo "vos_gmq_xp_mv = $&vos_gmq_xp_mv"
echo "vos_gmq_xn_mv = $&vos_gmq_xn_mv"

* OUTPUT ADMITTANCE
* 1 V of ac on gm_q's outputs, x- on z1 and x+ on bp, with the inputs still
foreach code 1 2 4 8 16 31
  alter @v.xc{$code}.vin1[acmag] = 0
  alter @v.xc{$code}.vin2[acmag] = 0
  alter @v.xc{$code}.vinq[acmag] = 0
  alter @v.xc{$code}.vqxn[acmag] = 1
  alter @v.xc{$code}.vqxp[acmag] = 1
end
ac dec 40 10 1meg
write ota_output.raw i(v.xc1.vqxn) i(v.xc2.vqxn) i(v.xc4.vqxn) i(v.xc8.vqxn) i(v.xc16.vqxn) i(v.xc31.vqxn) i(v.xc1.vqxp) i(v.xc2.vqxp) i(v.xc4.vqxp) i(v.xc8.vqxp) i(v.xc16.vqxp) i(v.xc31.vqxp)

* NOISE OF EACH OUTPUT
* The difference of gm_q's two outputs gives the real part of their cross spectrum.
foreach code 1 4 31
  foreach output o1xp o2xn qxp qxn
    noise v(xc{$code}.n{$output}) inoise_ref dec 20 20 200k
    setplot previous
    write ota_noise_{$output}_c{$code}.raw onoise_spectrum
  end
  noise v(xc{$code}.nqxp, xc{$code}.nqxn) inoise_ref dec 20 20 200k
  setplot previous
  write ota_noise_qdiff_c{$code}.raw onoise_spectrum
end
.endc
.end
