# Drawing procedures shared by the drawn cells. Coordinates are in um.

# Boxes are set in Magic's internal unit (5 nm with this kit) under snap internal. A box given
# in um prints its size on every call, and one given as bare numbers without the snap is taken
# in lambda, which drew everything twice as large.
proc internal {v} { expr {round($v * 200.0)} }
proc grid {v} { expr {round($v * 200.0) / 200.0} }

proc begin {cell} {
    drc off
    load $cell
    snap internal
}

proc finish {cell} {
    select top cell
    save $cell
    gds write $cell.gds
    quit -noprompt
}

# SHAPES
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

proc hwire {layer width x0 x1 y} {
    set h [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

proc vwire {layer width x y0 y1} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# VIAS
proc via1 {x y} { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square m2 $x $y 0.37; square m3 $x $y 0.33; square via2 $x $y 0.28 }
proc via3 {x y} { square m3 $x $y 0.38; square m4 $x $y 0.33; square via3 $x $y 0.32 }

# A device terminal on metal1 at x y0 taken up to metal3 at x y1. The metal2 is as wide as the
# via2 pad, because a via1 pad of 0.32 um and a via2 pad of 0.37 um close together left notches.
proc up {x y0 y1} {
    via1 $x $y0
    if {$y0 > $y1} { lassign [list $y1 $y0] lo hi } else { lassign [list $y0 $y1] lo hi }
    rect m2 [expr {$x - 0.185}] [expr {$lo - 0.185}] [expr {$x + 0.185}] [expr {$hi + 0.185}]
    via2 $x $y1
}

# A gate contact at x y taken up to metal3 at x y1. The kit's contact has too little metal1
# for a via1 pad, so a short metal1 stub is added under it.
proc gate {x y y1} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.25}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    up $x $y $y1
}

# TAPS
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

# p-tap ring on vss, 0.41 um wide, outer edges given
proc ring {x0 y0 x1 y1} {
    set t 0.41
    tap p $x0 $y0 [expr {$x0 + $t}] $y1
    tap p [expr {$x1 - $t}] $y0 $x1 $y1
    tap p $x0 $y0 $x1 [expr {$y0 + $t}]
    tap p $x0 [expr {$y1 - $t}] $x1 $y1
}

# n-well around a row of pfets, x0 to x1 and y0 to y1 being the devices' extent, with n-taps on
# three sides (LU.3 wants every pfet within 15 um of one)
proc nwell {x0 y0 x1 y1} {
    rect nwell $x0 [expr {$y0 - 1.2}] $x1 [expr {$y1 + 1.2}]
    tap n [expr {$x0 + 0.395}] [expr {$y0 - 0.805}] [expr {$x0 + 0.805}] [expr {$y1 + 0.805}]
    tap n [expr {$x0 + 0.395}] [expr {$y0 - 0.805}] [expr {$x1 - 0.395}] [expr {$y0 - 0.395}]
    tap n [expr {$x0 + 0.395}] [expr {$y1 + 0.395}] [expr {$x1 - 0.395}] [expr {$y1 + 0.805}]
}

# DEVICES
# Centre the instance just drawn on x y
proc centre {name x y} {
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move e [grid [expr {$x - ($x0 + $x1) / 400.0}]]um
    move n [grid [expr {$y - ($y0 + $y1) / 400.0}]]um
    select clear
}

# The kit's nfet_01v8 or pfet_01v8 centred on x y, gate contacts at both ends. Its source and
# drain strips lie on metal1 at x + (k - nf/2)(l + 0.29) for k = 0 to nf, from y - w/2 to y + w/2,
# and the gate contacts at y ± (w/2 + 0.45). The cell is nf (l + 0.29) + 0.29 wide (0.36 more for
# a pfet) and w + 0.88 high (w + 1.0 for a pfet).
proc mos {name type w l nf x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf m 1 \
        guard 0 topc 1 botc 1
    centre $name $x $y
}

# cap_mim_m3_1 centred on x y. The upper plate's contact is a strip of ccov percent of the plate
# width, at the plate's right edge for a negative ccov, its left for a leading +, else centred.
# Magic counts metal4 over the plate as capacitance to the metal3 below, which silicon does not
# have because the plate lies between them, so a narrow strip keeps the extraction true.
proc mim {name w l x y {ccov 100}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l ccov $ccov
    centre $name $x $y
}

# LABELS
proc pin {net layer x y {index 0}} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $net c $layer
    if {$index > 0} { port make $index }
}
