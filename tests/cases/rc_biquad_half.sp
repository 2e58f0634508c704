* ideal RC biquad with gm1 halved
.param gm1=31.41593n gm2=62.83185n g1=31.41593n
.include rc_biquad.spice
.control
ac dec 200 50 20k
write ac.raw i(vbp_sense)
.endc
.end
