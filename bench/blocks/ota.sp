* ota and gm_q: transconductance, tail current and input offset at code 4
.include $ROOT/spice/ota.spice
.include $ROOT/spice/gm_q.spice
.include $ROOT/spice/core_lines.spice
.include $ROOT/bench/reference.spice

.param code=4
.option gmin=1e-15

* SUPPLIES AND BIAS LINES
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
bibn bench ibn i={code*iref0/4*(temper+273.15)/300.15}
xlines ibn vbp vbpc vbnc vref vdd 0 core_lines

* INPUTS
vref vref 0 0.65
vdiff inp vref dc 0 ac 1

* OTA, outputs on follower inputs
xota inp vref oxp oxn vbp vbnc vdd 0 ota
vota_xp oxp 0 0.35
vota_xn oxn 0 0.35

* GM_Q, x- on z1 level and x+ on the rectifier level
xgmq inp vref qxp qxn vbp vbnc vbpc vdd 0 gm_q
vgmq_xp qxp 0 0.6
vgmq_xn qxn 0 0.65

.control
op
let tail_ota_na = (@m.xota.xtail1.msky130_fd_pr__pfet_01v8[id] + @m.xota.xtail2.msky130_fd_pr__pfet_01v8[id])*1e9
let tail_gmq_na = @m.xgmq.xtail.msky130_fd_pr__pfet_01v8[id]*1e9
let vsd_tail_ota = v(vdd) - v(xota.cs)
let vsd_tail_gmq = v(vdd) - v(xgmq.cs)
echo "tail_ota_na = $&tail_ota_na"
echo "tail_gmq_na = $&tail_gmq_na"
echo "vsd_tail_ota_v = $&vsd_tail_ota"
echo "vsd_tail_gmq_v = $&vsd_tail_gmq"

* offsets: input difference that nulls each output
dc vdiff -20m 20m 0.05m
let ixp = -i(vota_xp)
let ixn = -i(vota_xn)
let iqp = -i(vgmq_xp)
let iqn = -i(vgmq_xn)
let vd = (v(inp) - v(vref))*1e3
meas dc vos_ota_xp_mv find vd when ixp=0
meas dc vos_ota_xn_mv find vd when ixn=0
meas dc vos_gmq_xp_mv find vd when iqp=0
meas dc vos_gmq_xn_mv find vd when iqn=0

* transconductance and mirror poles
ac dec 20 10 1meg
let gm_ota_xp = mag(i(vota_xp))
let gm_ota_xn = mag(i(vota_xn))
let gm_gmq_xp = mag(i(vgmq_xp))
let gm_gmq_xn = mag(i(vgmq_xn))
let ph_ota_xp = 180/pi*cph(-i(vota_xp))
let ph_ota_xn = 180/pi*cph(i(vota_xn))
let ph_gmq_xn = 180/pi*cph(i(vgmq_xn))
meas ac gm_ota_xp_ns find gm_ota_xp at=100
meas ac gm_ota_xn_ns find gm_ota_xn at=100
meas ac gm_gmq_xp_ns find gm_gmq_xp at=100
meas ac gm_gmq_xn_ns find gm_gmq_xn at=100
meas ac lag_ota_xp_deg find ph_ota_xp at=1k
meas ac lag_ota_xn_deg find ph_ota_xn at=1k
meas ac lag_gmq_xn_deg find ph_gmq_xn at=1k
let gm_ratio = gm_ota_xp_ns/gm_gmq_xn_ns
echo "gm_ratio = $&gm_ratio"
.endc
.end
