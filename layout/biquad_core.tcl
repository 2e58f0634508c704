set lead_side 26.5 ;# lead capacitor, um square

# GEOMETRY
set track_pitch 0.8
set trunk_pitch 1.0
set device_gap 1.0
set well_gap 3.0
set block_gap 6.0
set ring_margin 1.2
set row_gap 2.0
set unit_w 30
set unit_l 27.5

# DRAWING
# Boxes are set in Magic's internal unit (5 nm with this kit) under snap internal. A box given
# in um prints its size on every call, and one given as bare numbers without the snap is taken
# in lambda, which drew everything twice as large.
proc grid {v} { expr {round($v * 200.0) / 200.0} }
proc internal {v} { expr {round($v * 200.0)} }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square m2 $x $y 0.37; square m3 $x $y 0.33; square via2 $x $y 0.28 }
proc via3 {x y} { square m3 $x $y 0.38; square m4 $x $y 0.33; square via3 $x $y 0.32 }
proc via4 {x y} { square m4 $x $y 1.6; square m5 $x $y 1.6; square via4 $x $y 1.18 }

# Metal2 from a via1 to a via2, as wide as the via2 pad so that the two pads leave no notch
proc riser {x y0 y1} {
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    rect m2 [expr {$x - 0.185}] [expr {$y0 - 0.185}] [expr {$x + 0.185}] [expr {$y1 + 0.185}]
}

proc hwire {layer width x0 x1 y} {
    set h [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

proc vwire {layer width x y0 y1} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# Contacted tap up to metal1, along its longer side
proc tap {kind x0 y0 x1 y1} {
    if {$kind eq "n"} { lassign {nsd nsc} diff cont } else { lassign {psd psc} diff cont }
    rect $diff $x0 $y0 $x1 $y1
    if {$x1 - $x0 < $y1 - $y0} {
        set x [expr {($x0 + $x1) / 2.0}]
        rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
        rect $cont [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
        rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
        rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
    } else {
        set y [expr {($y0 + $y1) / 2.0}]
        rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
        rect $cont [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
        rect m1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
        rect mcon [expr {$x0 + 0.06}] [expr {$y - 0.085}] [expr {$x1 - 0.06}] [expr {$y + 0.085}]
    }
}

proc ring {x0 y0 x1 y1} {
    set t 0.41
    tap p $x0 $y0 [expr {$x0 + $t}] $y1
    tap p [expr {$x1 - $t}] $y0 $x1 $y1
    tap p $x0 $y0 $x1 [expr {$y0 + $t}]
    tap p $x0 [expr {$y1 - $t}] $x1 $y1
}

# Centre the instance just drawn on x y and return its size
proc centre {name x y} {
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move e [grid [expr {$x - ($x0 + $x1) / 400.0}]]um
    move n [grid [expr {$y - ($y0 + $y1) / 400.0}]]um
    select clear
    list [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]
}

# Gate contacts at both ends keep the kit's cell symmetric about its origin
proc place {name type w l nf x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf m 1 \
        guard 0 topc 1 botc 1
    centre $name $x $y
}

proc capacitor {name w l x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    centre $name $x $y
}

# ROWS
# A row is a list of groups {block well devices}. The well is "sub" for nfets in the
# substrate, or the net of the n-well. A device is {name type w l nf strips gates}, its
# source and drain strips and gates named left to right.
proc mos {name type w l s g d} { list $name $type $w $l 1 [list $s $d] [list $g] }

set rows {}

# gm_q
# Each input device is two 40 um fingers, each folded into two 20 um stripes around its drain,
# placed ABBA. The end dummies have every terminal on the tail node, so LVS drops them.
lappend rows [list \
    [list gmq sub [list \
        [mos q_turnc1 nfet 4 2 q_p1 vbnc q_t1] \
        [mos q_sinkcp nfet 4 2 bp vbnc q_snp] \
        [mos q_sinkp nfet 4 8 q_snp q_d1 vss] \
        [mos q_turn1 nfet 4 8 q_t1 q_d1 vss] \
        [mos q_load1 nfet 4 8 q_d1 q_d1 vss] \
        [mos q_load2 nfet 4 8 vss q_d2 q_d2] \
        [mos q_turn2 nfet 4 8 vss q_d2 q_t2] \
        [mos q_sinkn nfet 4 8 vss q_d2 q_sn] \
        [mos q_sinkcn nfet 4 2 q_sn vbnc z1] \
        [mos q_turnc2 nfet 4 2 q_t2 vbnc q_p2]]]]
lappend rows [list \
    [list gmq vdd [list \
        [mos q_tail pfet 12 15 vdd vbp q_cs] \
        [mos q_diode1 pfet 4 8 q_p1 q_p1 vdd] \
        [mos q_sourcen pfet 4 8 z1 q_p1 vdd] \
        [mos q_sourcep pfet 4 8 vdd q_p2 q_sp] \
        [mos q_diode2 pfet 4 8 vdd q_p2 q_p2] \
        [mos q_sourcecp pfet 6 2 q_sp vbpc bp]]] \
    [list gmq q_cs [list \
        [list q_pair pfet 20 1 10 \
            {q_cs q_cs q_d1 q_cs q_d2 q_cs q_d2 q_cs q_d1 q_cs q_cs} \
            {q_cs z1 z1 vref vref vref vref z1 z1 q_cs}]]]]

# OTA
# The four pair devices ABBA, each as four 20 um stripes
foreach {o inp xp xn} {o1 z1 f2 bpq o2 z2 lp in} {
    lappend rows [list \
        [list $o sub [list \
            [mos ${o}_turnc1 nfet 4 2 ${o}_p1 vbnc ${o}_t1] \
            [mos ${o}_sinkp nfet 4 8 $xp ${o}_d1 vss] \
            [mos ${o}_turn1 nfet 4 8 ${o}_t1 ${o}_d1 vss] \
            [mos ${o}_load1 nfet 4 8 ${o}_d1 ${o}_d1 vss] \
            [mos ${o}_load2 nfet 4 8 vss ${o}_d2 ${o}_d2] \
            [mos ${o}_turn2 nfet 4 8 vss ${o}_d2 ${o}_t2] \
            [mos ${o}_sinkn nfet 4 8 vss ${o}_d2 $xn] \
            [mos ${o}_turnc2 nfet 4 2 ${o}_t2 vbnc ${o}_p2]]]]
    set cs ${o}_cs
    lappend rows [list \
        [list $o vdd [list \
            [mos ${o}_tail1 pfet 12 15 vdd vbp $cs] \
            [mos ${o}_tail2 pfet 12 15 $cs vbp vdd] \
            [mos ${o}_diode1 pfet 4 8 ${o}_p1 ${o}_p1 vdd] \
            [mos ${o}_sourcen pfet 4 8 $xn ${o}_p1 vdd] \
            [mos ${o}_sourcep pfet 4 8 vdd ${o}_p2 $xp] \
            [mos ${o}_diode2 pfet 4 8 vdd ${o}_p2 ${o}_p2]]] \
        [list $o $cs [list \
            [list ${o}_pair pfet 20 1 18 \
                [list $cs $cs ${o}_d1 $cs ${o}_d1 $cs ${o}_d2 $cs ${o}_d2 $cs ${o}_d2 $cs ${o}_d2 $cs ${o}_d1 $cs ${o}_d1 $cs $cs] \
                [list $cs $inp $inp $inp $inp vref vref vref vref vref vref vref vref $inp $inp $inp $inp $cs]]]]]
}

# CURRENT FOLLOWERS
# The class-A units sit with the bias lines
set followers {}
foreach {c f z} {c1 in z1 c2 f2 z2} {
    lappend followers \
        [list $c sub [list \
            [mos ${c}_cg nfet 4 2 $f ${c}_loop $z] \
            [mos ${c}_aux nfet 4 4 vss $f ${c}_loop]]] \
        [list $c vdd [list \
            [mos ${c}_auxload1 pfet 2 20 vdd vbp ${c}_loop] \
            [mos ${c}_auxload2 pfet 2 20 ${c}_loop vbp vdd] \
            [mos ${c}_casc pfet 6 2 ${c}_src vbpc $z]]]
}
lappend rows $followers

# BIAS LINES
# Each follower's class-A sink and source units sit between the reference units they copy
lappend rows [list \
    [list lines sub [list \
        [mos l_legp nfet 12 15 l_legp ibn vss] \
        [mos l_vrefsink1 nfet 12 15 vref ibn vss] \
        [mos c1_sink nfet 12 15 in ibn vss] \
        [mos l_ibn nfet 12 15 vss ibn ibn] \
        [mos c2_sink nfet 12 15 vss ibn f2] \
        [mos l_vrefsink2 nfet 12 15 vss ibn vref] \
        [mos l_legc nfet 12 15 vss ibn l_legc] \
        [mos l_legn nfet 12 15 vss ibn l_vbps]]]]
lappend rows [list \
    [list lines vdd [list \
        [mos c1_source1 pfet 12 15 c1_src vbp vdd] \
        [mos c2_source1 pfet 12 15 c2_src vbp vdd] \
        [mos l_diodep1 pfet 12 15 l_srcp vbp vdd] \
        [mos l_diodep2 pfet 12 15 vdd vbp l_srcp] \
        [mos c2_source2 pfet 12 15 vdd vbp c2_src] \
        [mos c1_source2 pfet 12 15 vdd vbp c1_src] \
        [mos l_cascp pfet 6 2 l_srcp vbpc vbp] \
        [mos l_diodec pfet 2 20 vbpc vbpc vdd]]]]
lappend rows [list \
    [list lines sub [list \
        [mos l_legpc1 nfet 4 2 vbp vbnc l_legp] \
        [mos l_legpc2 nfet 4 2 l_legp vbnc vbp] \
        [mos l_legcc1 nfet 4 2 vbpc vbnc l_legc] \
        [mos l_legcc2 nfet 4 2 l_legc vbnc vbpc] \
        [mos l_stackc1 nfet 4 2 vbnc vbnc l_stack] \
        [mos l_stackc2 nfet 4 2 l_stack vbnc vbnc] \
        [mos l_stack1 nfet 4 4 l_stack l_stack vss] \
        [mos l_stack2 nfet 4 4 vss l_stack l_stack] \
        [mos l_stack3 nfet 4 4 l_stack l_stack vss] \
        [mos l_stack4 nfet 4 4 vss l_stack l_stack]]] \
    [list lines vdd [list \
        [mos l_srcn1 pfet 12 15 vbnc l_vbps vdd] \
        [mos l_diodes1 pfet 12 15 vdd l_vbps l_vbps] \
        [mos l_diodes2 pfet 12 15 l_vbps l_vbps vdd] \
        [mos l_srcn2 pfet 12 15 vdd l_vbps vbnc]]]]

# DEVICE SIZES
proc device_width {type l nf} {
    expr {$nf * ($l + 0.29) + 0.29 + ($type eq "pfet" ? 0.36 : 0.0)}
}
proc device_height {type w} { expr {$w + ($type eq "pfet" ? 1.0 : 0.88)} }

# ROW PLACEMENT IN X
# Terminals are {x kind y0 y1 net}, with y about the row centre. A strip is metal1 from y0
# to y1, a pad is a gate contact whose via sits at y0, a ring side takes its via anywhere.
set row_count [llength $rows]
set ring_width 0.41
for {set r 0} {$r < $row_count} {incr r} {
    set x 0.0
    set previous_block ""
    set previous_well ""
    set terminals {}
    set body 0.0
    set blocks {}
    foreach group [lindex $rows $r] {
        lassign $group block well devices
        if {$previous_block ne "" && $block ne $previous_block} {
            set x [expr {$x + $block_gap}]
        } elseif {$previous_well ne ""} {
            set x [expr {$x + $well_gap}]
        }
        set group_left $x
        set tallest 0.0
        foreach device $devices {
            lassign $device name type w l nf
            set tallest [expr {max($tallest, [device_height $type $w])}]
        }
        if {$well ne "sub"} {
            set tap_x [expr {$x + 0.6}]
            lappend terminals [list $tap_x strip [expr {-$tallest / 2}] [expr {$tallest / 2}] $well]
            set x [expr {$x + 1.3}]
        }
        foreach device $devices {
            lassign $device name type w l nf strips gates
            set width [device_width $type $l $nf]
            set centre [expr {$x + $width / 2.0}]
            set pitch [expr {$l + 0.29}]
            set placed($name) [list $type $w $l $nf $centre $r]
            for {set k 0} {$k <= $nf} {incr k} {
                lappend terminals [list [expr {$centre + ($k - $nf / 2.0) * $pitch}] strip \
                    [expr {-$w / 2.0}] [expr {$w / 2.0}] [lindex $strips $k]]
            }
            for {set k 0} {$k < $nf} {incr k} {
                lappend terminals [list [expr {$centre + ($k + 0.5 - $nf / 2.0) * $pitch}] pad \
                    [expr {$w / 2.0 + 0.45}] 0 [lindex $gates $k]]
            }
            set body [expr {max($body, [device_height $type $w] / 2.0 + 0.3)}]
            set x [expr {$x + $width + $device_gap}]
        }
        set x [expr {$x - $device_gap}]
        if {$well ne "sub"} {
            set x [expr {$x + 0.4}]
            lappend wells($r) [list $group_left $x [expr {$tallest / 2.0}] $well]
            set body [expr {max($body, $tallest / 2.0 + 1.2)}]
        }
        if {![info exists block_left($r,$block)]} { set block_left($r,$block) $group_left }
        set block_right($r,$block) $x
        if {[lsearch $blocks $block] < 0} { lappend blocks $block }
        set previous_block $block
        set previous_well $well
    }
    set row_blocks($r) $blocks
    set row_terminals($r) $terminals
    set row_body($r) $body
}

# BLOCK EXTENTS IN X
foreach name [array names block_left] {
    lassign [split $name ,] r block
    set left [expr {$block_left($name) - $ring_margin - $ring_width}]
    set right [expr {$block_right($name) + $ring_margin + $ring_width}]
    if {![info exists ring_x0($block)] || $left < $ring_x0($block)} { set ring_x0($block) $left }
    if {![info exists ring_x1($block)] || $right > $ring_x1($block)} { set ring_x1($block) $right }
}

# TRACKS
# Each net of a row gets one track, ordered by the mean height of its terminals. A block's
# ring joins the vss track of every row that has one.
for {set r 0} {$r < $row_count} {incr r} {
    set nets {}
    array unset weight
    foreach terminal $row_terminals($r) {
        lassign $terminal x kind y0 y1 net
        set y [expr {$kind eq "pad" ? $y0 : 0.0}]
        if {![info exists weight($net)]} { lappend nets $net; set weight($net) {} }
        lappend weight($net) $y
    }
    if {[lsearch $nets vss] >= 0} {
        foreach block $row_blocks($r) {
            lappend row_terminals($r) [list [expr {$ring_x0($block) + $ring_width / 2.0}] ring 0 0 vss]
        }
    }
    set order {}
    foreach net $nets {
        set sum 0.0
        foreach y $weight($net) { set sum [expr {$sum + $y}] }
        lappend order [list $net [expr {$sum / [llength $weight($net)]}]]
    }
    set order [lsort -real -index 1 $order]
    set count [llength $order]
    set i 0
    foreach item $order {
        set track($r,[lindex $item 0]) [expr {($i - ($count - 1) / 2.0) * $track_pitch}]
        incr i
    }
    set row_nets($r) $nets
    set row_half($r) [expr {max($row_body($r), $count * $track_pitch / 2.0 + 0.3)}]
}

# ROW PLACEMENT IN Y
# Rows of one block sit row_gap apart, and rows of different blocks leave room for both rings.
set y 0.0
for {set r 0} {$r < $row_count} {incr r} {
    if {$r > 0} {
        set shared 0
        foreach block $row_blocks($r) {
            if {[lsearch $row_blocks([expr {$r - 1}]) $block] >= 0} { set shared 1 }
        }
        set gap [expr {$shared ? $row_gap : 2 * ($ring_margin + $ring_width) + 1.5}]
        set y [expr {$y + $row_half([expr {$r - 1}]) + $gap + $row_half($r)}]
    }
    set row_y($r) $y
    foreach block $row_blocks($r) {
        set bottom [expr {$y - $row_half($r) - $ring_margin - $ring_width}]
        set top [expr {$y + $row_half($r) + $ring_margin + $ring_width}]
        if {![info exists ring_y0($block)] || $bottom < $ring_y0($block)} { set ring_y0($block) $bottom }
        if {![info exists ring_y1($block)] || $top > $ring_y1($block)} { set ring_y1($block) $top }
    }
}
set rows_left 1e9
set rows_right -1e9
set rows_top -1e9
foreach block [array names ring_x0] {
    set rows_left [expr {min($rows_left, $ring_x0($block))}]
    set rows_right [expr {max($rows_right, $ring_x1($block))}]
    set rows_top [expr {max($rows_top, $ring_y1($block))}]
}

# Magic allows no via4 over a capacitor's contact, so a metal4 tab carries the upper plate out
# to a via4, either to the left of the plate or up or down to a strap at height to
proc tab {x y width height {to ""}} {
    if {$to eq ""} {
        set edge [expr {$x - $width / 2.0 + 0.395}]
        rect m4 [expr {$edge - 1.7}] [expr {$y - 0.8}] $edge [expr {$y + 0.8}]
        via4 [expr {$edge - 0.85}] $y
        return [expr {$edge - 0.85}]
    }
    set x [expr {$x - 0.73}]
    set edge [expr {$to > $y ? $y + $height / 2.0 - 1.0 : $y - $height / 2.0 + 1.0}]
    rect m4 [expr {$x - 0.8}] $edge [expr {$x + 0.8}] $to
    via4 $x $to
    return $x
}

# CAPACITOR PLACES
# The array is 3 x 4 units of C1 (a) and C2 (b), point-symmetric about its centre, so both
# centroids fall on the array's. The lead and compensation capacitors sit along its lower edge.
# The metal5 straps run in lanes between the unit rows, because straps over the other
# capacitor's plates coupled z1 and z2 by 84 fF.
proc cap_width {w} { expr {$w + 1.86} }
proc cap_height {l} { expr {$l + 0.4} }
set pattern {{a b a b} {a b b a} {b a b a}}
set lane 6.8
set unit_dx [cap_width $unit_w]
set unit_dy [expr {[cap_height $unit_l] + $lane}]
set array_width [expr {4 * $unit_dx}]
set array_x0 [expr {($rows_left + $rows_right - $array_width) / 2.0}]
set lead_width [cap_width $lead_side]
set lead_height [cap_height $lead_side]
set comp_width [cap_width 14]
set comp_height [cap_height 14]

set channel [expr {$row_count}]
set channel_half [expr {4 * $track_pitch / 2.0 + 0.3}]
set row_y($channel) [expr {$rows_top + 2.0 + $channel_half}]
set extra_y0 [expr {$row_y($channel) + $channel_half + 2.0}]
set lead_x [expr {$array_x0 + $lead_width / 2.0}]
set lead_y [expr {$extra_y0 + $lead_height / 2.0}]
set comp1_x [expr {$array_x0 + $lead_width + 3.0 + $comp_width / 2.0}]
set comp2_x [expr {$comp1_x + $comp_width + 3.0}]
set comp_y [expr {$extra_y0 + $comp_height / 2.0}]
set array_y0 [expr {$extra_y0 + $lead_height + 1.5}]
set array_y1 [expr {$array_y0 + $lane + 3 * $unit_dy}]

# Channel below the capacitors. Each lower plate reaches metal4 on a strip along its right edge.
set row_terminals($channel) [list \
    [list [expr {$lead_x + $lead_width / 2.0 - 0.26}] drop [expr {$extra_y0 + 0.4}] 0 f2] \
    [list [expr {$comp1_x - 1.0}] drop $comp_y 0 c1_loop] \
    [list [expr {$comp2_x - 1.0}] drop $comp_y 0 c2_loop] \
    [list [expr {$comp2_x + $comp_width / 2.0 - 0.26}] drop [expr {$extra_y0 + 0.4}] 0 vss]]
set row_nets($channel) {}
set i 0
foreach terminal $row_terminals($channel) {
    set net [lindex $terminal 4]
    lappend row_nets($channel) $net
    set track($channel,$net) [expr {($i - 1.5) * $track_pitch}]
    incr i
}

# TRUNKS
# Ports, bias lines and the nets that reach the capacitors get a metal4 trunk beside the rows,
# sharing a column where their spans do not overlap. z1 and z2 run on metal5 spines outside
# them, which also feed the capacitor array. Any other net on more than one row gets a metal4
# riser near its own terminals. Taken to the side, the OTA mirror nodes carried up to 70 fF
# and the core's Q rose from 2.03 to 2.13.
set ports {in bp lp bpq ibn vref vdd vss}
set trunk_nets [concat $ports {vbp vbpc vbnc f2 c1_loop c2_loop}]
foreach r [array names row_nets] {
    foreach net $row_nets($r) {
        set y [expr {$row_y($r) + $track($r,$net)}]
        lappend net_rows($net) $r
        if {![info exists net_y0($net)]} {
            set net_y0($net) $y
            set net_y1($net) $y
        }
        set net_y0($net) [expr {min($net_y0($net), $y)}]
        set net_y1($net) [expr {max($net_y1($net), $y)}]
    }
}
foreach r [array names row_terminals] {
    foreach terminal $row_terminals($r) {
        lappend net_x([lindex $terminal 4]) [lindex $terminal 0]
    }
}
set column_x(left) [expr {$rows_left - 1.5}]
set column_x(right) [expr {$rows_right + 1.5}]
foreach side {left right} { set columns($side) {} }
set candidates {}
set locals {}
foreach net [array names net_rows] {
    if {$net in {z1 z2}} continue
    if {$net in $trunk_nets} {
        lappend candidates [list $net $net_y0($net)]
    } elseif {[llength $net_rows($net)] > 1} {
        lappend locals $net
    }
}
foreach item [lsort -real -index 1 $candidates] {
    set net [lindex $item 0]
    set side [expr {$net in {f2 c1_loop c2_loop} ? "right" : "left"}]
    set k 0
    foreach last $columns($side) {
        if {$last + 1.5 < $net_y0($net)} break
        incr k
    }
    if {$k == [llength $columns($side)]} {
        lappend columns($side) $net_y1($net)
    } else {
        lset columns($side) $k $net_y1($net)
    }
    set sign [expr {$side eq "left" ? -1 : 1}]
    set trunk($net) [expr {$column_x($side) + $sign * $k * $trunk_pitch}]
}
set spine(z1) [expr {$column_x(left) - [llength $columns(left)] * $trunk_pitch - 2.0}]
set spine(z2) [expr {$column_x(right) + [llength $columns(right)] * $trunk_pitch + 2.0}]

set risers {}
foreach net [lsort $locals] {
    set sum 0.0
    foreach x $net_x($net) { set sum [expr {$sum + $x}] }
    set centre [expr {$sum / [llength $net_x($net)]}]
    for {set k 0} {1} {incr k} {
        set x [expr {$centre + (($k % 2) ? -1 : 1) * (($k + 1) / 2) * $trunk_pitch}]
        set free 1
        foreach other $risers {
            lassign $other ox oy0 oy1
            if {abs($ox - $x) < $trunk_pitch && $oy0 < $net_y1($net) + 1.0 && $oy1 > $net_y0($net) - 1.0} {
                set free 0
                break
            }
        }
        if {$free} break
    }
    lappend risers [list $x $net_y0($net) $net_y1($net)]
    set trunk($net) $x
}

# DEVICES
drc off
load biquad_core
snap internal

foreach name [array names placed] {
    lassign $placed($name) type w l nf x r
    set size [place $name $type $w $l $nf $x $row_y($r)]
    set expected [list [device_width $type $l $nf] [device_height $type $w]]
    foreach a $size b $expected {
        if {abs($a - $b) > 0.01} { error "$name drawn $size, expected $expected" }
    }
}

# WELLS AND RINGS
# Every n-well has taps on three sides, since a pfet must lie within 15 um of one (LU.3)
foreach r [array names wells] {
    foreach well $wells($r) {
        lassign $well left right half net
        set y0 [expr {$row_y($r) - $half}]
        set y1 [expr {$row_y($r) + $half}]
        rect nwell $left [expr {$y0 - 1.2}] $right [expr {$y1 + 1.2}]
        tap n [expr {$left + 0.395}] [expr {$y0 - 0.805}] [expr {$left + 0.805}] [expr {$y1 + 0.805}]
        tap n [expr {$left + 0.395}] [expr {$y0 - 0.805}] [expr {$right - 0.395}] [expr {$y0 - 0.395}]
        tap n [expr {$left + 0.395}] [expr {$y1 + 0.395}] [expr {$right - 0.395}] [expr {$y1 + 0.805}]
    }
}
foreach block [array names ring_x0] {
    ring $ring_x0($block) $ring_y0($block) $ring_x1($block) $ring_y1($block)
}

# TERMINALS TO TRACKS
foreach r [array names row_terminals] {
    foreach terminal $row_terminals($r) {
        lassign $terminal x kind y0 y1 net
        set y [expr {$row_y($r) + $track($r,$net)}]
        switch $kind {
            strip {
                set low [expr {$row_y($r) + $y0 + 0.2}]
                set high [expr {$row_y($r) + $y1 - 0.2}]
                set at [expr {min(max($y, $low), $high)}]
                via1 $x $at
                riser $x $at $y
                via2 $x $y
            }
            pad {
                set at [expr {$row_y($r) + $y0}]
                rect m1 [expr {$x - 0.16}] [expr {$at - 0.25}] [expr {$x + 0.16}] [expr {$at + 0.16}]
                via1 $x $at
                riser $x $at $y
                via2 $x $y
            }
            ring {
                via1 $x $y
                via2 $x $y
            }
            drop {
                vwire m4 0.4 $x $y0 $y
                via3 $x $y
            }
        }
        set key $r,$net
        if {![info exists track_x0($key)]} {
            set track_x0($key) $x
            set track_x1($key) $x
        }
        set track_x0($key) [expr {min($track_x0($key), $x)}]
        set track_x1($key) [expr {max($track_x1($key), $x)}]
    }
}

# TRACKS, TRUNKS AND SPINES
foreach key [array names track_x0] {
    lassign [split $key ,] r net
    set y [expr {$row_y($r) + $track($r,$net)}]
    set x0 $track_x0($key)
    set x1 $track_x1($key)
    if {[info exists trunk($net)]} {
        set x0 [expr {min($x0, $trunk($net))}]
        set x1 [expr {max($x1, $trunk($net))}]
        via3 $trunk($net) $y
    } elseif {[info exists spine($net)]} {
        set x0 [expr {min($x0, $spine($net))}]
        set x1 [expr {max($x1, $spine($net))}]
        via3 $spine($net) $y
        via4 $spine($net) $y
    }
    hwire m3 0.3 [expr {$x0 - 0.3}] [expr {$x1 + 0.3}] $y
}
foreach net [array names trunk] {
    vwire m4 0.4 $trunk($net) [expr {$net_y0($net) - 0.3}] [expr {$net_y1($net) + 1.2}]
}

# CAPACITORS
capacitor lead $lead_side $lead_side $lead_x $lead_y
capacitor comp1 14 14 $comp1_x $comp_y
capacitor comp2 14 14 $comp2_x $comp_y

# C1 units reach up to a z1 strap above their row, C2 units down to a z2 strap below it
set unit_height [cap_height $unit_l]
for {set row 0} {$row < 3} {incr row} {
    set y [expr {$array_y0 + $lane + $unit_height / 2.0 + $row * $unit_dy}]
    set strap_a [expr {$y + $unit_height / 2.0 + 1.6}]
    set strap_b [expr {$y - $unit_height / 2.0 - 1.6}]
    set a_last -1e9
    set b_first 1e9
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$array_x0 + $unit_dx / 2.0 + $column * $unit_dx}]
        set which [lindex $pattern $row $column]
        capacitor c${which}_${row}_$column $unit_w $unit_l $x $y
        if {$which eq "a"} {
            set a_last [expr {max($a_last, [tab $x $y $unit_dx $unit_height $strap_a])}]
        } else {
            set b_first [expr {min($b_first, [tab $x $y $unit_dx $unit_height $strap_b])}]
        }
    }
    hwire m5 1.6 [expr {$spine(z1) - 1.0}] [expr {$a_last + 0.8}] $strap_a
    hwire m5 1.6 [expr {$b_first - 0.8}] [expr {$spine(z2) + 1.0}] $strap_b
    set top_a $strap_a
    set top_b $strap_b
}

# One lower plate for the array and both compensation capacitors, all on vss
rect m3 $array_x0 $array_y0 [expr {$array_x0 + $array_width}] $array_y1
foreach x [list $comp1_x $comp2_x] {
    rect m3 [expr {$x - $comp_width / 2.0}] [expr {$comp_y + $comp_height / 2.0 - 0.1}] \
        [expr {$x + $comp_width / 2.0}] [expr {$array_y0 + 0.1}]
}

# Lead capacitor to z1
set x [tab $lead_x $lead_y $lead_width $lead_height]
hwire m5 1.6 [expr {$spine(z1) - 1.0}] [expr {$x + 0.8}] $lead_y

# Spines
vwire m5 2.0 $spine(z1) [expr {$net_y0(z1) - 2.0}] [expr {$top_a + 0.8}]
vwire m5 2.0 $spine(z2) [expr {$net_y0(z2) - 2.0}] [expr {$top_b + 0.8}]

# LABELS
proc pin {net layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $net c $layer
}
set index 1
foreach net $ports {
    pin $net m4 $trunk($net) [expr {$net_y1($net) + 0.8}]
    port make $index
    incr index
}
pin z1 m5 $spine(z1) [expr {$net_y0(z1) - 1.5}]
pin z2 m5 $spine(z2) [expr {$net_y0(z2) - 1.5}]
pin f2 m4 $trunk(f2) [expr {$net_y1(f2) + 0.8}]

# OUTPUT
select top cell
save biquad_core
gds write biquad_core.gds
quit -noprompt
