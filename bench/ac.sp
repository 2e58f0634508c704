* pawl_biquad ac: band-pass response at code 4
.param code=4 ipk=0 fsig=1k
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/fixture.spice
vdd_sense vdd 0 {vdd}

.control
save i(vbp_sense)
ac dec 100 50 20k
write ac.raw i(vbp_sense)
.endc
.end
