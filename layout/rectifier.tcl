source [file join [file dirname [info script]] draw.tcl]
begin rectifier

# HELPERS
# A point taken from metal1 to metal3, or on to metal4. A stack's metal3 pad is widened to
# 0.5 um, because a bare via pad there is under met3's minimum area.
proc lift {x y} { up $x $y $y }
proc stack {x y} { up $x $y $y; via3 $x $y; square m3 $x $y 0.5 }

proc lane {y x0 x1} { hwire m3 0.3 $x0 $x1 $y }
proc spine {x y0 y1} { vwire m4 0.4 $x [expr {$y0 - 0.2}] [expr {$y1 + 0.2}] }
proc bar {y x0 x1} { hwire m1 0.23 $x0 $x1 $y }
proc jog {x y0 y1} { vwire m1 0.23 $x $y0 $y1 }

# Metal2 strap across strips that a metal1 bar would short, vias at the listed x
proc strap {y xs} {
    foreach x $xs { via1 $x $y }
    hwire m2 0.32 [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] $y
}

# ROWS
set yD 5.94
set yC 17.82
set yN 29.7
set yA 37.58
set yB 43.46
set yP 50.0
set yPB 59.0
set yEA 70.0
set yEB 81.0
set yEC 92.0

# RING
# Magic wants a p-tap within 15 um of every n-diffusion (LU.2), so two vss strips cross the
# nfet rows from side to side of the ring
ring 0 0 145 99.4
tap p 0 10.675 145 11.085
tap p 0 34.435 145 34.845

# DIVIDER
# Eight series units as one eight-finger device, vss on the left end, feed on the right
mos xdivide nfet 8 15 8 63.805 $yD
bar [expr {$yD + 4.275}] 2.81 124.8
bar $yD 0.205 2.645
stack 54.275 [expr {$yD + 4.275}]

# feed rises on metal2 to the gate bar of the feed device above
via1 124.965 [expr {$yD + 3.0}]
vwire m2 0.37 124.965 [expr {$yD + 3.0}] [expr {$yC + 1.32}]
via1 124.965 [expr {$yC + 1.32}]

# CODE STACK
# Six ibn units in series, vss on the left end, excess_p on the right
mos xcode_stack nfet 12 15 6 48.515 $yC
bar [expr {$yC + 6.275}] 2.81 94.22
bar $yC 0.205 2.645
lift 10.29 [expr {$yC + 6.275}]
lane [expr {$yC + 6.275}] 9.29 11.29
lift 94.385 $yC
lane $yC 93.0 94.385
via3 93.0 $yC

# FEED
# The diode is the last finger (feed to vdd), the nine series units run from vdd to gate_n
mos xfeed pfet 2 4 10 118.575 $yC
nwell 95.5 [expr {$yC - 1.5}] 140.75 [expr {$yC + 1.5}]
bar [expr {$yC + 1.32}] 97.29 139.86
via1 140.025 [expr {$yC + 0.48}]
hwire m2 0.32 137.695 140.185 [expr {$yC + 0.48}]
vwire m2 0.37 137.88 [expr {$yC + 0.48}] [expr {$yC + 1.32}]
via1 137.88 [expr {$yC + 1.32}]
via1 135.735 [expr {$yC - 0.6}]
vwire m2 0.37 135.735 [expr {$yC - 2.1}] [expr {$yC - 0.6}]
via1 135.735 [expr {$yC - 2.1}]
stack 97.125 $yC

# vdd leaves the well's top tap for the spine at the right edge
bar [expr {$yC + 2.1}] 140.355 143.0
stack 143.0 [expr {$yC + 2.1}]

# CLASS-A NFET BIAS
# Sinks around the diode xbias_n, with the cascodes gathered between so that in stays short.
# A cascode's outer strips carry its inner node, its middle strip the drain.
mos xsink1 nfet 8 15 1 21.115 $yN
mos xsink2 nfet 8 15 1 37.695 $yN
mos xbias_n nfet 8 15 1 54.275 $yN
mos xbias_leg_cascode nfet 8 0.5 2 64.0 $yN
mos xbias_n_cascode nfet 8 0.5 2 66.67 $yN
mos xsink1_cascode nfet 8 0.5 2 69.34 $yN
mos xsink2_cascode nfet 8 0.5 2 72.01 $yN
mos xsink3_cascode nfet 8 0.5 2 74.68 $yN
mos xbias_leg nfet 8 15 1 84.405 $yN
mos xsink3 nfet 8 15 1 100.985 $yN
bar [expr {$yN + 4.275}] 13.635 108.465
stack 54.275 [expr {$yN + 4.275}]

set t [expr {$yN + 3.2}]
lift 66.67 $t
via3 54.275 $t
lane $t 54.275 66.67
stack 64.0 [expr {$yN + 2.4}]
set t [expr {$yN + 1.6}]
foreach x {69.34 72.01 74.68} { lift $x $t }
via3 75.0 $t
lane $t 69.34 75.0
set t [expr {$yN + 0.8}]
foreach x {28.76 68.55 70.13} { lift $x $t }
lane $t 28.76 70.13
set t $yN
foreach x {45.34 71.22 72.8} { lift $x $t }
lane $t 45.34 72.8
foreach x {73.89 75.47 93.34} { lift $x $t }
lane $t 73.89 93.34
set t [expr {$yN - 0.8}]
foreach x {61.92 65.88 67.46} { lift $x $t }
lane $t 61.92 67.46
set t [expr {$yN - 1.6}]
foreach x {0.205 13.47 30.05 46.63 92.05 108.63} { lift $x $t }
lane $t 0.205 108.63
set t [expr {$yN - 2.4}]
foreach x {63.21 64.79 76.76} { lift $x $t }
lane $t 63.21 76.76

spine 54.275 [expr {$yD + 4.275}] [expr {$yN + 4.275}]

# COMPENSATION
# The upper plate's contact lies 0.73 um left of the centre, under the a spine
mim xcomp 4 4 120.845 $yN
hwire m3 0.4 123.775 144.795 $yN
lift 144.795 $yN

# EXCESS SINKS
# Two rows of eight half units, the diodes xexcess_n at the third and sixth place of each.
# Neighbouring units face each other, drains to drains and sources to sources. The vss and
# excess_n lanes sit 1.4 um from the in lane rather than 0.8 um, to keep in's coupling down.
foreach {y names} [list \
    $yA {xsink_excess1 xsink_excess2 xexcess_n1 xsink_excess3 xsink_excess4 xexcess_n2 xsink_excess5 xsink_excess6} \
    $yB {xsink_excess7 xsink_excess8 xexcess_n3 xsink_excess9 xsink_excess10 xexcess_n4 xsink_excess11 xsink_excess12}] {
    foreach name $names x {6.54 15.62 24.7 33.78 42.86 51.94 61.02 70.1} {
        mos $name nfet 4 7.5 1 $x $y
    }
    bar [expr {$y + 2.275}] 2.81 73.83
    stack 70.1 [expr {$y + 2.275}]
    bar $y 0.205 2.645
    foreach x {2.645 19.515 20.805 37.675 38.965 55.835 57.125 73.995} { lift $x [expr {$y - 1.4}] }
    foreach x {10.435 11.725 29.885 46.755 64.915 66.205} { lift $x $y }
    foreach x {28.595 48.045} { lift $x [expr {$y + 1.4}] }
    lane [expr {$y + 1.4}] 28.595 70.1
    via3 70.1 [expr {$y + 1.4}]
    via3 75.0 $y
}
lane [expr {$yB - 1.4}] 2.645 73.995
lane $yB 10.435 75.485

# AUX AMP AND SENSE MIRROR
# The aux pair is one two-finger device (a, aux1, vss), likewise the nfet sense mirror
mos xaux nfet 1 5 2 80.775 $yA
bar [expr {$yA + 0.775}] 75.65 85.9
up 78.13 [expr {$yA + 0.775}] $yA
lane $yA 10.435 78.13
up 75.485 [expr {$yA - 0.3}] [expr {$yA - 1.4}]
up 86.065 [expr {$yA - 0.3}] [expr {$yA - 2.2}]
lane [expr {$yA - 2.2}] 86.065 120.115
via3 120.115 [expr {$yA - 2.2}]

mos xsense_p_mirror nfet 1 1 2 88.645 $yA
bar [expr {$yA + 0.775}] 87.52 89.77
up 87.355 [expr {$yA + 0.3}] [expr {$yA + 1.6}]
up 88.0 [expr {$yA + 0.775}] [expr {$yA + 1.6}]
lane [expr {$yA + 1.6}] 84.0 88.0
via3 84.0 [expr {$yA + 1.6}]
up 88.645 [expr {$yA - 0.3}] [expr {$yA - 1.4}]
lane [expr {$yA - 1.4}] 2.645 88.645
lift 89.935 $yA
lane $yA 89.6 90.5

# NFET REPLICA
# Eight parallel units as one eight-finger device, mid on the even strips
mos xreplica_n nfet 2 4 8 108.385 $yA
bar [expr {$yA + 1.275}] 91.39 125.38
stack 91.225 [expr {$yA - 0.8}]
foreach x {99.805 108.385 116.965 125.545} { lift $x [expr {$yA - 0.8}] }
lane [expr {$yA - 0.8}] 91.225 125.545
foreach x {95.515 104.095 112.675 121.255} { lift $x [expr {$yA + 0.8}] }
up 93.37 [expr {$yA + 1.275}] [expr {$yA + 0.8}]
lane [expr {$yA + 0.8}] 93.37 121.255
via3 97.125 [expr {$yA + 0.8}]

# FOLLOWER AND CLASS-AB NFET
# xcg_n and xsense_n are the two fingers of one device around a shared source strip on fol
mos xfollow nfet 4 2 1 76.63 $yB
lift 75.485 $yB

# One metal3 patch over both vias, whose pads left a notch on the lane
rect m3 74.81 [expr {$yB - 0.19}] 75.65 [expr {$yB + 0.19}]
lift 77.775 [expr {$yB - 0.8}]
lift 76.63 [expr {$yB + 2.275}]
lane [expr {$yB + 2.275}] 76.2 77.1

mos xcg_sense_n nfet 2 4 2 83.355 $yB
bar [expr {$yB + 1.275}] 79.23 87.48
lift 83.355 [expr {$yB - 0.8}]
lane [expr {$yB - 0.8}] 77.775 86.0
via3 86.0 [expr {$yB - 0.8}]
lift 79.065 [expr {$yB + 0.8}]
lane [expr {$yB + 0.8}] 78.3 79.065
via3 78.3 [expr {$yB + 0.8}]
lift 87.645 [expr {$yB + 0.8}]
lane [expr {$yB + 0.8}] 87.645 98.4
via3 98.4 [expr {$yB + 0.8}]
up 81.21 [expr {$yB + 1.275}] [expr {$yB + 1.6}]
lane [expr {$yB + 1.6}] 81.21 97.125
via3 97.125 [expr {$yB + 1.6}]

# POSITIVE HALF MIRROR
# Input side between the two output sides. The cascodes are taller than the 1/8 mains, so the
# gates meet on a metal1 bar along the cascodes' contacts with a drop to each main.
mos xpos_out_main nfet 1 8 1 93.37 $yB
mos xpos_out_cascode nfet 4 0.5 1 99.2 $yB
mos xpos_in_main nfet 1 8 1 105.03 $yB
mos xpos_in_cascode nfet 4 0.5 1 110.86 $yB
mos xpos_out2_main nfet 1 8 1 116.69 $yB
mos xpos_out2_cascode nfet 4 0.5 1 122.52 $yB
foreach {x0 x1} {97.515 98.805 109.175 110.465 120.835 122.125} { bar $yB $x0 $x1 }
bar [expr {$yB + 2.275}] 93.255 122.75
foreach x {93.37 105.03 116.69} { jog $x [expr {$yB + 0.775}] [expr {$yB + 2.275}] }
foreach x {89.225 100.885 112.545 144.795} { lift $x $yB }
lane $yB 89.225 144.795
foreach x {99.595 122.915} { lift $x [expr {$yB + 0.8}] }
lane [expr {$yB + 0.8}] 99.595 122.915
via3 122.915 [expr {$yB + 0.8}]
lift 111.255 [expr {$yB - 0.8}]
up 105.03 [expr {$yB + 2.275}] [expr {$yB - 0.8}]
lane [expr {$yB - 0.8}] 90.29 111.255
via3 90.29 [expr {$yB - 0.8}]

# SMALL PFET ROW
nwell 39.885 [expr {$yP - 2.5}] 133.765 [expr {$yP + 2.5}]
lift 40.485 [expr {$yP + 1.8}]
lane [expr {$yP + 1.8}] 40.485 143.0
via3 143.0 [expr {$yP + 1.8}]

# pfet replica, eight parallel units as one device with mid on the even strips. Its gate bar
# runs on over the sense mirror to the class-AB pair, all on vss.
mos xreplica_p pfet 2 4 8 58.67 $yP
bar [expr {$yP + 1.32}] 41.675 90.125
foreach x {41.51 50.09 58.67 67.25 75.83} { lift $x [expr {$yP - 0.8}] }
lane [expr {$yP - 0.8}] 41.51 91.225
via3 91.225 [expr {$yP - 0.8}]
foreach x {0.205 45.8 54.38 62.96 71.54} { lift $x [expr {$yP + 0.4}] }
up 43.655 [expr {$yP + 1.32}] [expr {$yP + 0.4}]
lane [expr {$yP + 0.4}] 0.205 71.54

# pfet sense mirror (sense_n_diode, vdd, sense_neg)
mos xsense_n_mirror pfet 1 1 2 78.77 $yP
bar [expr {$yP + 0.82}] 77.645 79.895
up 77.48 [expr {$yP + 0.3}] [expr {$yP + 1.0}]
up 78.125 [expr {$yP + 0.82}] [expr {$yP + 1.0}]
lane [expr {$yP + 1.0}] 77.48 78.3
via3 78.3 [expr {$yP + 1.0}]
up 78.77 [expr {$yP + 0.3}] [expr {$yP + 1.8}]
lift 80.06 $yP
lane $yP 79.7 80.6

# xsense_p and xcg_p as the two fingers of one device around a shared source strip on fol
mos xcg_sense_p pfet 2 4 2 86.0 $yP
lift 81.71 [expr {$yP + 0.4}]
lane [expr {$yP + 0.4}] 81.71 84.0
via3 84.0 [expr {$yP + 0.4}]
stack 86.0 [expr {$yP + 0.4}]
stack 90.29 [expr {$yP + 0.4}]

# NEGATIVE HALF AND TURN MIRRORS
# Input side between the two output sides, each main device beside its own cascode. The inner
# nodes are strapped on metal2 across the cascode's drain strips.
mos xneg_out_main pfet 4 2 1 93.085 $yP
mos xneg_out_cascode pfet 4 0.5 4 97.26 $yP
mos xneg_in_main pfet 4 2 1 101.635 $yP
mos xneg_in_cascode pfet 4 0.5 4 105.81 $yP
mos xneg_out2_main pfet 4 2 1 110.185 $yP
mos xneg_out2_cascode pfet 4 0.5 4 114.36 $yP
mos xturn_in_main pfet 4 2 1 118.735 $yP
mos xturn_in_cascode pfet 4 0.5 4 122.91 $yP
mos xturn_out_main pfet 4 2 1 127.285 $yP
mos xturn_out_cascode pfet 4 0.5 4 131.46 $yP
bar [expr {$yP + 2.32}] 92.105 115.775
bar [expr {$yP + 2.32}] 117.755 132.875
foreach xs {{94.23 95.68 97.26 98.84} {102.78 104.23 105.81 107.39} {111.33 112.78 114.36 115.94}
        {119.88 121.33 122.91 124.49} {128.43 129.88 131.46 133.04}} {
    strap [expr {$yP - 1.2}] $xs
}
foreach x {91.94 100.49 109.04 117.59 126.14} { lift $x [expr {$yP + 1.8}] }
foreach x {96.47 98.05 113.57 115.15 130.67 132.25} { lift $x [expr {$yP + 1.0}] }
lane [expr {$yP + 1.0}] 96.47 132.25
foreach x {105.02 106.6 122.12 123.7} { lift $x [expr {$yP + 0.2}] }
up 101.635 [expr {$yP + 2.32}] [expr {$yP + 0.2}]
up 118.735 [expr {$yP + 2.32}] [expr {$yP + 0.2}]
lane [expr {$yP + 0.2}] 98.4 106.6
via3 98.4 [expr {$yP + 0.2}]
lane [expr {$yP + 0.2}] 118.735 123.7
via3 122.915 [expr {$yP + 0.2}]

# CLASS-A PFET BIAS
# Sources around the diode xbias_p, cascodes gathered beside it so that fol stays short. The
# aux loads are one two-finger device (vdd, aux_inner, a), and xsource12_cascode holds the
# cascodes of xsource1 and xsource2 around one drain strip on fol.
nwell 10.2 [expr {$yPB - 4.5}] 137.78 [expr {$yPB + 4.5}]
mos xknee_feed pfet 8 15 1 19.47 $yPB
mos xsource1 pfet 8 15 1 36.41 $yPB
mos xsource2 pfet 8 15 1 53.35 $yPB
mos xbias_p pfet 8 15 1 70.29 $yPB
mos xbias_p_cascode pfet 2 0.5 1 79.98 $yPB
mos xknee_feed_cascode pfet 2 0.5 1 82.22 $yPB
mos xsource3_cascode pfet 2 0.5 1 84.46 $yPB
mos xsource12_cascode pfet 2 0.5 2 87.095 $yPB
mos xaux_load pfet 8 15 2 104.825 $yPB
mos xsource3 pfet 8 15 1 129.41 $yPB
bar [expr {$yPB + 4.32}] 11.99 136.89
foreach x {79.98 82.22 84.46 86.7 87.49} { jog $x [expr {$yPB + 1.32}] [expr {$yPB + 4.32}] }
stack 64.0 [expr {$yPB + 4.32}]
bar $yPB 77.935 79.585

set t [expr {$yPB + 3.6}]
foreach x {10.8 11.825 28.765 45.705 62.645 89.535 137.055} { lift $x $t }
lane $t 10.8 143.0
via3 143.0 $t
set t [expr {$yPB + 2.8}]
lift 27.115 $t
up 81.825 [expr {$yPB + 0.6}] $t
lane $t 27.115 81.825
set t [expr {$yPB + 2.0}]
lift 44.055 $t
up 86.305 [expr {$yPB + 0.6}] $t
lane $t 44.055 86.305
set t [expr {$yPB + 1.2}]
lift 60.995 $t
up 87.885 [expr {$yPB + 0.6}] $t
lane $t 60.995 87.885
set t [expr {$yPB + 0.4}]
lift 80.375 $t
via3 64.0 $t
lane $t 64.0 80.375
set t [expr {$yPB - 0.4}]
lift 82.615 $t
via3 93.0 $t
lane $t 82.615 93.0
set t [expr {$yPB - 1.2}]
up 84.065 [expr {$yPB - 0.6}] $t
lift 121.765 $t
lane $t 84.065 121.765
set t [expr {$yPB - 2.0}]
up 84.855 [expr {$yPB - 0.6}] $t
up 87.095 [expr {$yPB - 0.6}] $t
via3 86.0 $t
lane $t 84.855 87.095
stack 120.115 [expr {$yPB - 2.8}]

# EXCESS PFET UNITS
# The lowest row holds six source units and the three shared cascodes. Above it the excess_p
# and excess_leg units alternate so that both groups share one centroid.
nwell 10.2 [expr {$yEA - 4.5}] 121.4 [expr {$yEA + 4.5}]
foreach name {xsource_excess1 xsource_excess2 xsource_excess3 xsource_excess4 xsource_excess5 xsource_excess6} \
        x {19.47 36.41 53.35 70.29 96.085 113.025} {
    mos $name pfet 8 15 1 $x $yEA
}
mos xexcess_p_cascode pfet 4.27 0.5 1 79.98 $yEA
mos xexcess_leg_cascode pfet 4.27 0.5 1 82.22 $yEA
mos xsource_excess_cascode pfet 6.4 0.5 2 86.0 $yEA
bar [expr {$yEA + 4.32}] 11.99 120.505
jog 79.98 [expr {$yEA + 2.455}] [expr {$yEA + 4.32}]
jog 82.22 [expr {$yEA + 2.455}] [expr {$yEA + 4.32}]
jog 85.605 [expr {$yEA + 3.52}] [expr {$yEA + 4.32}]
jog 86.395 [expr {$yEA + 3.52}] [expr {$yEA + 4.32}]
stack 93.0 [expr {$yEA + 4.32}]

set t [expr {$yEA + 3.6}]
foreach x {10.8 11.825 28.765 45.705 62.645 88.44 105.38} { lift $x $t }
lane $t 10.8 143.0
via3 143.0 $t
set t [expr {$yEA + 2.8}]
foreach x {27.115 44.055 60.995 85.21 86.79 103.73 120.67} { lift $x $t }
stack 77.935 $t
lane $t 27.115 120.67
stack 79.585 [expr {$yEA + 1.6}]
stack 81.825 [expr {$yEA + 1.6}]
set t [expr {$yEA + 0.4}]
lift 80.375 $t
via3 93.0 $t
lane $t 80.375 93.0
set t [expr {$yEA - 0.4}]
lift 82.615 $t
via3 70.1 $t
lane $t 70.1 82.615
stack 86.0 [expr {$yEA - 1.2}]

foreach {y names ep el} [list \
    $yEB {xsource_excess7 xexcess_p1 xexcess_leg1 xsource_excess8 xexcess_leg2 xexcess_p2 xsource_excess9} \
        {44.055 111.815} {60.995 94.875} \
    $yEC {xsource_excess10 xexcess_leg3 xexcess_p3 xsource_excess11 xexcess_p4 xexcess_leg4 xsource_excess12} \
        {60.995 94.875} {44.055 111.815}] {
    nwell 10.2 [expr {$y - 4.5}] 129.48 [expr {$y + 4.5}]
    foreach name $names x {19.47 36.41 53.35 70.29 87.23 104.17 121.11} {
        mos $name pfet 8 15 1 $x $y
    }
    bar [expr {$y + 4.32}] 11.99 128.59
    stack 93.0 [expr {$y + 4.32}]
    set t [expr {$y + 3.6}]
    foreach x {10.8 11.825 28.765 45.705 62.645 79.585 96.525 113.465} { lift $x $t }
    lane $t 10.8 143.0
    via3 143.0 $t
    set t [expr {$y + 2.8}]
    foreach x {27.115 128.755} { lift $x $t }
    stack 77.935 $t
    lane $t 27.115 128.755
    set t [expr {$y + 2.0}]
    foreach x $ep { lift $x $t }
    via3 79.585 $t
    lane $t [lindex $ep 0] [lindex $ep 1]
    set t [expr {$y + 1.2}]
    foreach x $el { lift $x $t }
    via3 81.825 $t
    lane $t [lindex $el 0] [lindex $el 1]
}

# SPINES
spine 75.0 [expr {$yN + 1.6}] $yB
spine 70.1 [expr {$yA + 1.4}] [expr {$yEA - 0.4}]
spine 97.125 $yC [expr {$yB + 1.6}]
spine 93.0 $yC [expr {$yEC + 4.32}]
spine 120.115 $yN [expr {$yPB - 2.8}]
spine 64.0 [expr {$yN + 2.4}] [expr {$yPB + 4.32}]
spine 78.3 [expr {$yB + 0.8}] [expr {$yP + 1.0}]
spine 84.0 [expr {$yA + 1.6}] [expr {$yP + 0.4}]
spine 86.0 [expr {$yB - 0.8}] [expr {$yEA - 1.2}]
spine 90.29 [expr {$yB - 0.8}] [expr {$yP + 0.4}]
spine 91.225 [expr {$yA - 0.8}] [expr {$yP - 0.8}]
spine 98.4 [expr {$yB + 0.8}] [expr {$yP + 0.2}]
spine 122.915 [expr {$yB + 0.8}] [expr {$yP + 0.2}]
spine 77.935 [expr {$yEA + 2.8}] [expr {$yEC + 2.8}]
spine 79.585 [expr {$yEA + 1.6}] [expr {$yEC + 2.0}]
spine 81.825 [expr {$yEA + 1.6}] [expr {$yEC + 1.2}]
spine 143.0 [expr {$yC + 2.1}] [expr {$yEC + 3.6}]

# PORTS
pin in m4 75.0 [expr {$yN + 4.0}] 1
pin env m3 132.0 [expr {$yP + 1.0}] 2
pin sense_pos m3 90.2 $yA 3
pin sense_neg m3 80.4 $yP 4
pin a m4 120.115 [expr {$yN + 4.0}] 5
pin g m3 76.9 [expr {$yB + 2.275}] 6
pin ibias m4 54.275 [expr {$yC + 2.0}] 7
pin ibn m3 11.0 [expr {$yC + 6.275}] 8
pin vdd m4 143.0 [expr {$yP + 5.0}] 9
pin vss m3 4.0 [expr {$yN - 1.6}] 10

finish rectifier
