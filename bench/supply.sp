* pawl_biquad supply: idle current at code 4 from a transient
.param code=4 ipk=0 fsig=1k
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/fixture.spice
vdd_sense vdd 0 {vdd}

.control
save i(vdd_sense) i(vref_sense)
tran 10u 4m 0 10u
meas tran supply avg i(vdd_sense) from=2m to=4m
meas tran reference avg i(vref_sense) from=2m to=4m
let idd_na = (-supply - reference)*1e9
let iref_na = reference*1e9
echo "idd_na = $&idd_na"
echo "iref_na = $&iref_na"
.endc
.end
