source [file join [file dirname [info script]] draw.tcl]
begin biquad_core

# HELPERS
# A one-finger device centred on x y. Each strip and the gate go up to the metal3 track at the
# height given, or stay alone for "-". The gate uses its upper contact for a track at or above
# the device centre, its lower one otherwise.
proc fet {name type w l x y left gate right} {
    mos $name $type $w $l 1 $x $y
    set half [expr {($l + 0.29) / 2.0}]
    strip [expr {$x - $half}] $y $w $left
    strip [expr {$x + $half}] $y $w $right
    if {$gate ne "-"} { poly_up $x $y $w $gate }
}

# A device of several fingers, one track height for each strip and each gate, left to right
proc fingers {name type w l x y strips gates} {
    set nf [llength $gates]
    mos $name $type $w $l $nf $x $y
    set pitch [expr {$l + 0.29}]
    set k 0
    foreach track $strips {
        strip [expr {$x + ($k - $nf / 2.0) * $pitch}] $y $w $track
        incr k
    }
    set k 0
    foreach track $gates {
        if {$track ne "-"} { poly_up [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}] $y $w $track }
        incr k
    }
}

proc strip {x y w track} {
    if {$track eq "-"} return
    set low [expr {$y - $w / 2.0 + 0.2}]
    set high [expr {$y + $w / 2.0 - 0.2}]
    up $x [expr {min(max($track, $low), $high)}] $track
}

proc poly_up {x y w track} {
    set side [expr {$track >= $y ? 1 : -1}]
    gate $x [expr {$y + $side * ($w / 2.0 + 0.45)}] $track
}

# Metal3 track at height y covering the via pads at x0 and x1. It is as wide as a via3 pad,
# because pads standing out of a narrower track left notches between neighbouring vias.
proc span {y x0 x1} { hwire m3 0.4 [expr {$x0 - 0.2}] [expr {$x1 + 0.2}] $y }

# Metal4 link between two metal3 tracks
proc link {x y0 y1} {
    via3 $x $y0
    via3 $x $y1
    vwire m4 0.4 $x [expr {min($y0, $y1) - 0.2}] [expr {max($y0, $y1) + 0.2}]
}

# OTA TILE
# Drawn once in its own cell and placed for both OTAs, origin at the ring's lower left corner.
# The pair sits in the middle on its own well, each vdd well beside it holds one side of the
# mirror under one tail unit, and the nfet row below keeps the old order. The mirror nodes stay
# inside the tile, because long wires on them raised the core's Q. Tracks of shared nets run
# the full width, so that the two tiles join them where they abut.
load ota_tile
snap internal
array set o {
    vss 1.3 vbnc 2.0 xp 2.7 t 3.4 d 4.1 xn 4.8 p 5.5
    ref 8.15 gate 8.85 out 9.55 vdd 10.95 d1 8.85 d2 9.55
    vbp 19.2 cs 19.9 vddt 20.6 in 27.7
}

# nfet row
fet turnc1 nfet 4 2 3.185 3.4 $o(p) $o(vbnc) $o(t)
fet sinkp nfet 4 8 10.365 3.4 $o(xp) $o(d) $o(vss)
fet turn1 nfet 4 8 20.545 3.4 $o(t) $o(d) $o(vss)
fet load1 nfet 4 8 30.725 3.4 $o(d) $o(d) $o(vss)
fet load2 nfet 4 8 40.905 3.4 $o(vss) $o(d) $o(d)
fet turn2 nfet 4 8 51.085 3.4 $o(vss) $o(d) $o(t)
fet sinkn nfet 4 8 61.265 3.4 $o(vss) $o(d) $o(xn)
fet turnc2 nfet 4 2 68.445 3.4 $o(t) $o(vbnc) $o(p)

hwire m3 0.4 0 70.75 $o(vss)
hwire m3 0.4 0 70.75 $o(vbnc)
span $o(xp) 6.22 50.0
span $o(t) 4.33 16.4
span $o(t) 55.23 67.3
span $o(d) 10.365 30.725
span $o(d) 40.905 61.265
span $o(xn) 21.6 65.41
span $o(p) 2.04 5.0
span $o(p) 66.0 69.59
up 0.205 $o(vss) $o(vss)
up 70.545 $o(vss) $o(vss)

# mirror pfets, one side in each vdd well
fet diode1 pfet 4 8 6.57 9.9 $o(vdd) $o(gate) $o(gate)
fet sourcen pfet 4 8 16.31 9.9 $o(vdd) $o(gate) $o(out)
fet sourcep pfet 4 8 55.32 9.9 $o(out) $o(gate) $o(vdd)
fet diode2 pfet 4 8 65.06 9.9 $o(gate) $o(gate) $o(vdd)

span $o(gate) 5.0 16.31
span $o(out) 20.455 21.6
span $o(gate) 55.32 66.0
span $o(out) 50.0 51.175
span $o(vdd) 1.4 12.165
span $o(vdd) 50.15 69.205
link 5.0 $o(p) $o(gate)
link 66.0 $o(p) $o(gate)
link 21.6 $o(xn) $o(out)
link 50.0 $o(xp) $o(out)

# tail units
fet tail1 pfet 12 15 10.07 19.9 $o(vddt) $o(vbp) $o(cs)
fet tail2 pfet 12 15 61.56 19.9 $o(cs) $o(vbp) $o(vddt)
hwire m3 0.4 0 70.75 $o(vbp)
hwire m3 0.4 0 70.75 $o(vddt)
span $o(cs) 17.715 53.915

# input pair
# Each input device is four 20 um stripes, placed ABBA. The end dummies have every terminal on
# the tail node, so LVS drops them.
fingers pair pfet 20 1 35.815 17.9 \
    [list $o(cs) $o(cs) $o(d1) $o(cs) $o(d1) $o(cs) $o(d2) $o(cs) $o(d2) $o(cs) \
        $o(d2) $o(cs) $o(d2) $o(cs) $o(d1) $o(cs) $o(d1) $o(cs) $o(cs)] \
    [list $o(cs) $o(in) $o(in) $o(in) $o(in) $o(ref) $o(ref) $o(ref) $o(ref) \
        $o(ref) $o(ref) $o(ref) $o(ref) $o(in) $o(in) $o(in) $o(in) $o(cs)]
span $o(d1) 26.785 44.845
span $o(d2) 31.945 41.5
span $o(in) 26.14 45.49
hwire m3 0.4 0 70.75 $o(ref)
link 28.0 $o(d) $o(d1)
link 41.5 $o(d) $o(d2)

# wells and ring
nwell 0.8 7.4 21.18 26.4
nwell 22.58 7.4 48.15 28.4
nwell 49.55 7.4 69.85 26.4
up 1.4 $o(vdd) $o(vdd)
up 1.4 $o(vddt) $o(vddt)
up 50.15 $o(vdd) $o(vdd)
up 50.15 $o(vddt) $o(vddt)
up 23.18 $o(cs) $o(cs)
ring 0 0 70.75 30.41
save ota_tile

load biquad_core
snap internal

# OTA BAND
# OTA1 on the left next to the z1 spine, OTA2 on the right next to z2. The tiles share one ring
# side.
set ota2_x 70.34
box values 0 [internal 47.5] 0 [internal 47.5]
getcell ota_tile
box values [internal $ota2_x] [internal 47.5] [internal $ota2_x] [internal 47.5]
getcell ota_tile
foreach {net y} [array get o] { set ota($net) [expr {47.5 + $y}] }

span $ota(in) 3.7 26.14 ;# OTA1 input to z1
span $ota(xp) 50.0 71.6 ;# OTA1 x+ to f2
span $ota(xn) 30.0 31.0 ;# OTA1 x- (bpq), for its label
span $ota(in) [expr {$ota2_x + 45.49}] 137.8 ;# OTA2 input to z2
span $ota(xp) 100.0 101.0 ;# OTA2 x+ (lp), for its label
span $ota(xn) 72.4 [expr {$ota2_x + 21.6}] ;# OTA2 x- to in

# The tile rings stand 0.3 um off the rings drawn here, because contacts of two cells that
# overlap do not merge. Metal1 joins them across the gaps.
rect m1 0.09 47.0 0.32 47.7
rect m1 0.09 77.8 0.32 78.4

# GM_Q
# Same plan as the OTA tile, with the output cascodes added to the nfet row and to the right
# vdd well. Each input device is four 20 um stripes, two at each end of the pair for z1 and
# four in the middle for vref, with end dummies on the tail node.
array set q {
    vss 17.8 vbnc 18.5 t 19.2 s 19.9 d 20.6 bp 21.3 p 22.0 z1 22.7
    ref 24.65 gate 25.35 out 26.05 bpm 26.75 vdd 27.45 d1 25.35 d2 26.05
    vbpc 31.5 vbp 35.7 cs 36.4 vddt 37.1 in 44.2
}

# nfet row
fet q_turnc1 nfet 4 2 2.29 19.9 $q(p) $q(vbnc) $q(t)
fet q_sinkcp nfet 4 2 5.67 19.9 $q(bp) $q(vbnc) $q(s)
fet q_sinkp nfet 4 8 12.05 19.9 $q(s) $q(d) $q(vss)
fet q_turn1 nfet 4 8 21.43 19.9 $q(t) $q(d) $q(vss)
fet q_load1 nfet 4 8 30.81 19.9 $q(d) $q(d) $q(vss)
fet q_load2 nfet 4 8 40.19 19.9 $q(vss) $q(d) $q(d)
fet q_turn2 nfet 4 8 49.57 19.9 $q(vss) $q(d) $q(t)
fet q_sinkn nfet 4 8 58.95 19.9 $q(vss) $q(d) $q(s)
fet q_sinkcn nfet 4 2 65.33 19.9 $q(s) $q(vbnc) $q(z1)
fet q_turnc2 nfet 4 2 68.71 19.9 $q(t) $q(vbnc) $q(p)

hwire m3 0.4 0 71.0 $q(vss)
up 0.205 $q(vss) $q(vss)
span $q(t) 3.435 17.285
span $q(t) 53.715 67.565
span $q(s) 6.815 7.905
span $q(s) 63.095 64.185
span $q(d) 12.05 30.81
span $q(d) 39.0 58.95
span $q(bp) 4.525 53.6
span $q(p) 1.145 5.0
span $q(p) 64.0 69.855
span $q(z1) 3.7 66.475

# mirror pfets and the x+ cascode
fet q_diode1 pfet 4 8 6.57 26.4 $q(vdd) $q(gate) $q(gate)
fet q_sourcen pfet 4 8 16.31 26.4 $q(vdd) $q(gate) $q(out)
fet q_sourcep pfet 4 8 45.0 26.4 $q(vdd) $q(gate) $q(out)
fet q_sourcecp pfet 6 2 51.74 27.4 $q(out) $q(vbpc) $q(bpm)
fet q_diode2 pfet 4 8 58.48 26.4 $q(gate) $q(gate) $q(vdd)

span $q(gate) 5.0 16.31
span $q(gate) 45.0 64.0
span $q(out) 20.455 21.5
span $q(out) 49.145 50.595
span $q(bpm) 52.885 53.6
span $q(vdd) 1.4 89.755
span $q(vbpc) 1.3 51.74
link 5.0 $q(p) $q(gate)
link 64.0 $q(p) $q(gate)
link 21.5 $q(z1) $q(out)
link 53.6 $q(bp) $q(bpm)

# tail and pair
fet q_tail pfet 12 15 10.07 36.4 $q(vddt) $q(vbp) $q(cs)
span $q(vbp) 0.5 10.07
span $q(cs) 17.715 37.105
span $q(vddt) 1.4 2.9

fingers q_pair pfet 20 1 30.655 34.4 \
    [list $q(cs) $q(cs) $q(d1) $q(cs) $q(d2) $q(cs) $q(d2) $q(cs) $q(d1) $q(cs) $q(cs)] \
    [list $q(cs) $q(in) $q(in) $q(ref) $q(ref) $q(ref) $q(ref) $q(in) $q(in) $q(cs)]
span $q(d1) 26.785 34.525
span $q(d2) 29.365 39.0
span $q(ref) 28.72 70.8
span $q(in) 3.7 35.17
link 28.5 $q(d) $q(d1)
link 39.0 $q(d) $q(d2)

nwell 0.8 23.9 21.18 42.9
nwell 22.58 23.9 37.83 44.9
nwell 39.23 23.9 63.35 30.9
up 1.4 $q(vdd) $q(vdd)
up 1.4 $q(vddt) $q(vddt)
up 23.18 $q(cs) $q(cs)
up 39.83 $q(vdd) $q(vdd)
ring 0 16.5 71.0 47.2

# VBPS REFERENCE
# The two diodes and the two vbnc sources common-centroid, two rows of two
array set v {vbnc 18.5 vbps 20.0 vdd 27.45 vddt 38.3 vbpst 39.0 vbnct 39.7}
fet srcn1 pfet 12 15 80.66 24.85 $v(vdd) $v(vbps) $v(vbnc)
fet diodes1 pfet 12 15 97.4 24.85 $v(vdd) $v(vbps) $v(vbps)
fet diodes2 pfet 12 15 80.66 38.85 $v(vbpst) $v(vbpst) $v(vddt)
fet srcn2 pfet 12 15 97.4 38.85 $v(vbnct) $v(vbpst) $v(vddt)

hwire m3 0.4 1.9 126.715 $v(vbnc) ;# along the band, for gm_q and the line cascodes too
span $v(vbps) 80.66 105.045
span $v(vddt) 71.99 105.045
span $v(vbpst) 73.015 100.0
span $v(vbnct) 89.0 89.755
link 89.0 $v(vbnc) $v(vbnct)
nwell 71.39 18.35 105.77 45.35
up 71.99 $v(vdd) $v(vdd)
up 71.99 $v(vddt) $v(vddt)
ring 70.59 16.5 106.59 47.2

# LINE CASCODES AND VBNC STACK
array set l {legp 17.8 vbnc 18.5 vbp 19.2 legc 19.9 vbpc 20.6 stack 21.3 stackt 25.0 vss 26.4}
fet legpc1 nfet 4 2 108.47 19.9 $l(vbp) $l(vbnc) $l(legp)
fet legpc2 nfet 4 2 111.85 19.9 $l(legp) $l(vbnc) $l(vbp)
fet legcc1 nfet 4 2 115.23 19.9 $l(vbpc) $l(vbnc) $l(legc)
fet legcc2 nfet 4 2 118.61 19.9 $l(legc) $l(vbnc) $l(vbpc)
fet stackc1 nfet 4 2 121.99 19.9 $l(vbnc) $l(vbnc) $l(stack)
fet stackc2 nfet 4 2 125.37 19.9 $l(stack) $l(vbnc) $l(vbnc)
fet stack1 nfet 4 4 109.47 25.7 $l(vss) $l(stackt) $l(stackt)
fet stack2 nfet 4 4 114.85 25.7 $l(stackt) $l(stackt) $l(vss)
fet stack3 nfet 4 4 120.23 25.7 $l(vss) $l(stackt) $l(stackt)
fet stack4 nfet 4 4 125.61 25.7 $l(stackt) $l(stackt) $l(vss)

span $l(legp) 109.615 110.705
span $l(vbp) 107.325 141.0
span $l(legc) 116.375 117.465
span $l(vbpc) 114.085 140.2
span $l(stack) 123.135 124.225
span $l(stackt) 109.47 125.61
span $l(vss) 106.385 127.755
up 106.385 $l(vss) $l(vss)
link 123.68 $l(stack) $l(stackt)
ring 106.18 16.5 129.18 29.05

# VBN LINE
# Sixteen 6/15 halves in two rows of eight. Each unit has its second half at the mirror place
# through the array's centre, so every copy's centroid is the diode's. The lower row has its
# drains on the right, the upper row on the left.
array set lo {vss 1.9 ibn 2.6 legp 3.3 legc 4.0 vbps 4.7 in 5.4 f2 6.1 ref 6.8}
array set hi {ref 9.7 f2 10.4 in 11.1 vbps 11.8 legc 12.5 legp 13.2 ibn 13.9 vss 14.6}
fet legp1 nfet 6 15 13.42 4.35 $lo(vss) $lo(ibn) $lo(legp)
fet vrefsink1 nfet 6 15 29.8 4.35 $lo(vss) $lo(ibn) $lo(ref)
fet c2_sink1 nfet 6 15 46.18 4.35 $lo(vss) $lo(ibn) $lo(f2)
fet ibn1 nfet 6 15 62.56 4.35 $lo(vss) $lo(ibn) $lo(ibn)
fet c1_sink1 nfet 6 15 78.94 4.35 $lo(vss) $lo(ibn) $lo(in)
fet vrefsink3 nfet 6 15 95.32 4.35 $lo(vss) $lo(ibn) $lo(ref)
fet legc1 nfet 6 15 111.7 4.35 $lo(vss) $lo(ibn) $lo(legc)
fet legn1 nfet 6 15 128.08 4.35 $lo(vss) $lo(ibn) $lo(vbps)
fet legn2 nfet 6 15 13.42 12.15 $hi(vbps) $hi(ibn) $hi(vss)
fet legc2 nfet 6 15 29.8 12.15 $hi(legc) $hi(ibn) $hi(vss)
fet vrefsink4 nfet 6 15 46.18 12.15 $hi(ref) $hi(ibn) $hi(vss)
fet c1_sink2 nfet 6 15 62.56 12.15 $hi(in) $hi(ibn) $hi(vss)
fet ibn2 nfet 6 15 78.94 12.15 $hi(ibn) $hi(ibn) $hi(vss)
fet c2_sink2 nfet 6 15 95.32 12.15 $hi(f2) $hi(ibn) $hi(vss)
fet vrefsink2 nfet 6 15 111.7 12.15 $hi(ref) $hi(ibn) $hi(vss)
fet legp2 nfet 6 15 128.08 12.15 $hi(legp) $hi(ibn) $hi(vss)

hwire m3 0.4 0 141.5 $lo(vss)
span $lo(ibn) 13.42 128.08
span $lo(legp) 21.065 110.16
span $lo(legc) 116.92 119.345
span $lo(vbps) 100.0 135.725
span $lo(in) 72.4 86.585
span $lo(f2) 53.825 71.6
span $lo(ref) 37.445 102.965
span $hi(ref) 38.535 104.055
span $hi(f2) 71.6 87.675
span $hi(in) 54.915 72.4
span $hi(vbps) 5.775 100.0
span $hi(legc) 22.155 116.92
span $hi(legp) 110.16 120.435
span $hi(ibn) 13.42 128.08
hwire m3 0.4 0 141.5 $hi(vss)
up 0.205 $lo(vss) $lo(vss)
up 141.295 $lo(vss) $lo(vss)
up 0.205 $hi(vss) $hi(vss)
up 141.295 $hi(vss) $hi(vss)
link 69.8 $lo(ibn) $hi(ibn)
link 110.16 $lo(legp) $l(legp)
via3 110.16 $hi(legp)
link 116.92 $lo(legc) $l(legc)
via3 116.92 $hi(legc)
link 100.0 $lo(vbps) $v(vbpst)
via3 100.0 $hi(vbps)
via3 100.0 $v(vbps)
ring 0 0 141.5 16.91

# VBP UNITS
# Follower sources common-centroid with the vbp diode pair, then the diode's cascode and the
# vbpc diode
array set b {vdd 81.1 vbp 81.8 src1 82.5 src2 83.2 srcp 83.9 vbpc 84.6 in 85.3 f2 86.0}
fet c1_source1 pfet 12 15 10.07 86.62 $b(vdd) $b(vbp) $b(src1)
fet c2_source1 pfet 12 15 26.81 86.62 $b(vdd) $b(vbp) $b(src2)
fet diodep1 pfet 12 15 43.55 86.62 $b(vdd) $b(vbp) $b(srcp)
fet diodep2 pfet 12 15 60.29 86.62 $b(srcp) $b(vbp) $b(vdd)
fet c2_source2 pfet 12 15 77.03 86.62 $b(src2) $b(vbp) $b(vdd)
fet c1_source2 pfet 12 15 93.77 86.62 $b(src1) $b(vbp) $b(vdd)
fet cascp pfet 6 2 104.01 86.62 $b(srcp) $b(vbpc) $b(vbp)
fet diodec pfet 2 20 116.75 86.62 $b(vbpc) $b(vbpc) $b(vdd)

hwire m3 0.4 0 141.5 $b(vdd)
hwire m3 0.4 0 141.5 $b(vbp)
span $b(src1) 17.715 101.415
span $b(src2) 34.455 117.2
span $b(srcp) 51.195 102.865
hwire m3 0.4 0 141.5 $b(vbpc)
span $b(in) 16.0 72.4
span $b(f2) 71.6 123.0
nwell 0.8 80.12 127.62 93.12
up 1.4 $b(vdd) $b(vdd)
ring 0 78.21 141.5 94.93

# CURRENT FOLLOWERS
# Each follower's loop stays inside its own ring and runs to its compensation capacitor beside
# it. The lead capacitor lies between the two followers, with f2 leaving it on the side of the
# second, so neither loop node runs beside the other or beside f2.
array set c {
    vss 96.23 f 96.93 loop 98.33 z 99.03
    vdd 103.13 zp 103.83 vbp 105.73 loopp 106.93 src 107.63 vddt 108.33 vbpc 109.98
}

# first follower, in to z1
fet c1_aux nfet 4 4 17.0 98.33 $c(vss) $c(f) $c(loop)
fet c1_cg nfet 4 2 21.5 98.33 $c(f) $c(loop) $c(z)
fet c1_auxload1 pfet 2 20 12.57 103.83 $c(vdd) $c(vbp) $c(loopp)
fet c1_auxload2 pfet 2 20 12.57 107.63 $c(vddt) $c(vbp) $c(loopp)
fet c1_casc pfet 6 2 25.31 105.83 $c(src) $c(vbpc) $c(zp)

span $c(vss) 0.205 14.855
span $c(f) 16.0 20.355
span $c(loop) 19.145 21.5
span $c(z) 22.645 23.6
span $c(vdd) 1.4 2.9
span $c(zp) 3.7 26.455
span $c(vbp) 0.5 12.57
span $c(loopp) 20.0 27.7
span $c(src) 24.165 25.3
span $c(vddt) 1.4 2.9
span $c(vbpc) 1.3 25.31
up 0.205 $c(vss) $c(vss)
link 16.0 $c(f) $b(in)
link 20.0 $c(loop) $c(loopp)
link 23.6 $c(z) $c(zp)
link 25.3 $c(src) $b(src1)
nwell 0.8 102.33 27.18 109.33
up 1.4 $c(vdd) $c(vdd)
up 1.4 $c(vddt) $c(vddt)
ring 0 94.52 28.0 111.34

# second follower, f2 to z2, drawn mirrored with its well tap on the left
fet c2_cg nfet 4 2 117.5 98.33 $c(z) $c(loop) $c(f)
fet c2_aux nfet 4 4 122.0 98.33 $c(loop) $c(f) $c(vss)
fet c2_auxload1 pfet 2 20 129.41 103.83 $c(loopp) $c(vbp) $c(vdd)
fet c2_auxload2 pfet 2 20 129.41 107.63 $c(loopp) $c(vbp) $c(vddt)
fet c2_casc pfet 6 2 116.67 105.83 $c(zp) $c(vbpc) $c(src)

span $c(vss) 124.145 141.295
span $c(f) 118.645 123.0
span $c(loop) 117.5 119.855
span $c(z) 116.0 116.355
span $c(vdd) 114.3 139.555
span $c(zp) 115.525 137.8
span $c(vbp) 129.41 141.0
span $c(loopp) 113.8 119.265
span $c(src) 117.2 117.815
span $c(vddt) 114.3 139.555
span $c(vbpc) 116.67 140.2
up 141.295 $c(vss) $c(vss)
link 123.0 $c(f) $b(f2)
link 118.3 $c(loop) $c(loopp)
link 116.0 $c(z) $c(zp)
link 117.2 $c(src) $b(src2)
nwell 113.9 102.33 140.28 109.33
up 114.3 $c(vdd) $c(vdd)
up 114.3 $c(vddt) $c(vddt)
ring 113.09 94.52 141.5 111.34

# CAPACITORS
# Each plate carries metal4 only on a narrow contact strip, because Magic counts metal4 over a
# plate as capacitance to the metal3 below. Upper plates leave by short metal4 tabs.

# compensation capacitors, lower plates joined to the array's vss plate
mim comp1 14 14 37.13 103.0 +5
rect m4 27.5 106.73 30.0 107.13
via3 27.7 $c(loopp)
rect m3 29.2 110.0 45.06 125.0

# The second one is flipped, so that its contact strip lies on the side of its follower and
# its tab does not cross the lower plate's strip.
mim comp2 14 14 104.27 103.0 +5
select cell comp2
sideways
select clear
rect m4 111.3 106.73 114.0 107.13
via3 113.8 $c(loopp)
rect m3 96.34 110.0 112.2 125.0

# lead capacitor, z1 above, f2 below and out along its right edge
mim lead 27.5 27.5 60.98 108.65 5
rect m4 59.6 121.4 60.9 123.5
vwire m4 0.4 75.4 85.8 96.0
via3 75.4 $b(f2)

# integrating capacitors
# Three rows of four units, point-symmetric. The straps between rows alternate between z1 (to
# the left) and z2 (to the right), so no strap carries both nets and each unit's tab reaches the
# strap on its own side.
set units {
    c1a 22.96 138.95 down  c2a 54.82 138.95 up    c1b 86.68 138.95 down  c2b 118.54 138.95 up
    c1c 22.96 168.85 up    c2c 54.82 168.85 down  c2d 86.68 168.85 down  c1d 118.54 168.85 up
    c2e 22.96 198.75 up    c1e 54.82 198.75 down  c2f 86.68 198.75 up    c1f 118.54 198.75 down
}
foreach {name x y side} $units {
    mim $name 30 27.5 $x $y 3
    # tab on the contact strip, 0.9 um wide and 0.73 um left of the cell centre
    set left [expr {$x - 1.18}]
    set right [expr {$x - 0.28}]
    if {$side eq "down"} {
        rect m4 $left [expr {$y - 15.75}] $right [expr {$y - 13.15}]
    } else {
        rect m4 $left [expr {$y + 13.15}] $right [expr {$y + 15.75}]
    }
}
rect m4 3.5 123.0 86.6 124.4 ;# z1
rect m4 53.4 153.2 138.0 154.6 ;# z2
rect m4 3.5 183.1 118.5 184.5 ;# z1
rect m4 21.5 213.0 138.0 214.4 ;# z2

# The lower plates join across each lane only beyond the end of its strap, which keeps metal3
# from under z1 and z2. A bar takes them to the first follower's ring.
rect m3 87.0 123.4 134.47 125.0
rect m3 7.03 152.9 53.0 154.9
rect m3 118.9 182.8 134.47 184.8
up 10.0 111.135 111.135
rect m3 9.5 110.9 10.5 125.0

# TRUNKS
# z1 and z2 spines at the edges, the bias lines beside them, f2, in and vref down the middle
vwire m4 0.4 3.7 22.5 184.5
foreach y [list $q(z1) $q(in) $ota(in) $c(zp)] { via3 3.7 $y }
vwire m4 0.4 137.8 75.0 214.4
foreach y [list $ota(in) $c(zp)] { via3 137.8 $y }

vwire m4 0.4 0.5 35.5 105.93 ;# vbp
foreach y [list $q(vbp) $ota(vbp) $b(vbp) $c(vbp)] { via3 0.5 $y }
vwire m4 0.4 1.3 31.3 110.18 ;# vbpc
foreach y [list $q(vbpc) $b(vbpc) $c(vbpc)] { via3 1.3 $y }
vwire m4 0.4 2.1 18.3 49.7 ;# vbnc
foreach y [list $v(vbnc) $ota(vbnc)] { via3 2.1 $y }
vwire m4 0.4 2.9 27.25 108.53 ;# vdd
foreach y [list $q(vdd) $q(vddt) $ota(vddt) $b(vdd) $c(vdd) $c(vddt)] { via3 2.9 $y }

vwire m4 0.4 138.6 67.9 108.53 ;# vdd
foreach y [list $ota(vddt) $b(vdd) $c(vdd) $c(vddt)] { via3 138.6 $y }
vwire m4 0.4 140.2 20.4 110.18 ;# vbpc
foreach y [list $l(vbpc) $b(vbpc) $c(vbpc)] { via3 140.2 $y }
vwire m4 0.4 141.0 19.0 105.93 ;# vbp
foreach y [list $l(vbp) $ota(vbp) $b(vbp) $c(vbp)] { via3 141.0 $y }

vwire m4 0.4 70.8 6.6 55.85 ;# vref
foreach y [list $lo(ref) $hi(ref) $q(ref) $ota(ref)] { via3 70.8 $y }
vwire m4 0.4 71.6 5.9 86.2 ;# f2
foreach y [list $lo(f2) $hi(f2) $ota(xp) $b(f2)] { via3 71.6 $y }
vwire m4 0.4 72.4 5.2 85.5 ;# in
foreach y [list $lo(in) $hi(in) $ota(xn) $b(in)] { via3 72.4 $y }

# LABELS
pin in m4 72.4 60.0 1
pin bp m3 30.0 $q(bp) 2
pin lp m3 100.5 $ota(xp) 3
pin bpq m3 30.5 $ota(xn) 4
pin ibn m3 40.0 $lo(ibn) 5
pin vref m4 70.8 40.0 6
pin vdd m3 50.0 $b(vdd) 7
pin vss m3 50.0 $lo(vss) 8
pin z1 m4 3.7 100.0
pin z2 m4 137.8 100.0
pin f2 m4 75.4 90.0

finish biquad_core
