* pawl_biquad noise: band-pass output noise from 100 Hz to 20 kHz
.param code=4 ipk=0 fsig=1k
.include $ROOT/spice/pawl_biquad.spice
.include $ROOT/bench/fixture.spice
vdd_sense vdd 0 {vdd}

* .noise takes only a voltage, so the ammeter's current is copied onto a node of its own
hbp_noise bp_noise vss vbp_sense 1

.control
ac dec 100 50 20k
write ac.raw i(vbp_sense)

* spectrum, then the same band again with one summary for each device's share
noise v(bp_noise) iin lin 1991 100 20k
setplot previous
write noise.raw onoise_spectrum
noise v(bp_noise) iin lin 1991 100 20k 10000
write noise_total.raw
.endc
.end
