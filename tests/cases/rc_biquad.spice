* Ideal gm-C band-pass with the channel's loop: z1 carries C1 and G1, z2 integrates gm1 v(z1),
* and gm2 v(z2) is fed back into z1. bp is the current in G1, read by vbp_sense.
iin 0 z1 dc 0 ac 1
rsource z1 0 100meg
c1 z1 0 10p
r1 z1 sense {1/g1}
vbp_sense sense 0 0
g1 0 z2 z1 0 {gm1}
c2 z2 0 10p
g2 z1 0 z2 0 {gm2}
rz2 z2 0 1e15
hbp_noise bp_noise 0 vbp_sense 1
