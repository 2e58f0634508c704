* pawl_biquad codes: band-pass response at codes 1, 16 and 31
.param code=1 ipk=0 fsig=1k
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/fixture.spice
vdd_sense vdd 0 {vdd}

.control
save i(vbp_sense)
ac dec 100 10 3k
write ac_code1.raw i(vbp_sense)

alterparam code=16
reset
ac dec 100 200 50k
write ac_code16.raw i(vbp_sense)

alterparam code=31
reset
ac dec 100 400 100k
write ac_code31.raw i(vbp_sense)
.endc
.end
