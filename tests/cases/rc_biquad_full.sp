* ideal RC biquad, f0 = 1 kHz and Q = 2 before the source resistance loads z1
.param gm1=62.83185n gm2=62.83185n g1=31.41593n
.include rc_biquad.spice
.control
ac dec 200 50 20k
write ac.raw i(vbp_sense)
noise v(bp_noise) iin lin 1991 100 20k
setplot noise1
write noise.raw onoise_spectrum
noise v(bp_noise) iin lin 1991 100 20k 10000
write noise_total.raw
.endc
.end
