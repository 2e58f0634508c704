* cap_mim_m3_1 at the corner: the units of C1 and C2, the lead, the follower compensation and a small square

vtest top 0 dc {vdd/2} ac 1
vunit top unit 0
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
vlead top lead 0
xlead lead 0 sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
vcomp top comp 0
xcomp comp 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
vsmall top small 0
xsmall small 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
ac lin 1 1k 1k
let c_unit_ff = mag(i(vunit))/(2*pi*1e3)*1e15
let c_lead_ff = mag(i(vlead))/(2*pi*1e3)*1e15
let c_comp_ff = mag(i(vcomp))/(2*pi*1e3)*1e15
let c_small_ff = mag(i(vsmall))/(2*pi*1e3)*1e15
echo "c_unit_ff = $&c_unit_ff"
echo "c_lead_ff = $&c_lead_ff"
echo "c_comp_ff = $&c_comp_ff"
echo "c_small_ff = $&c_small_ff"
.endc
.end
