* pawl_biquad tune: band-pass response at codes 2 and 16
.param code=2 ipk=0 fsig=1k
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/fixture.spice
vdd_sense vdd 0 {vdd}

.control
save i(vbp_sense)
ac dec 100 20 5k
write ac_code2.raw i(vbp_sense)

alterparam code=16
reset
ac dec 100 200 50k
write ac_code16.raw i(vbp_sense)
.endc
.end
