# Sensing element layout

# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/element.tcl
# Lengths are in microns. Magic cuts contacts on a 0.34 um grid and vias on a 0.41 um
# grid from each cell's origin, so contact columns and vias are placed on those grids.
drc off
snap internal

proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# label a net on metal
proc lab {net layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net FreeSans 0.3 0 0 0 c $layer
}

proc snapc {x} { expr {ceil($x / 0.34 - 1e-6) * 0.34} }
proc snapv {x} { expr {round(($x - 0.095) / 0.41) * 0.41 + 0.095} }

# via from metal N to N+1 at the via grid point nearest (x, y), with pads that
# also cover (x, y) so a wire ending there is joined
proc via {n x y} {
    set lo [lindex {m1 m1 m2 m3 m4} $n]
    set hi [lindex {m2 m2 m3 m4 m5} $n]
    set cut [lindex {v1 v1 v2 v3 v4} $n]
    set xs [snapv $x]
    set ys [snapv $y]
    set x1 [expr {min($xs, $x) - 0.18}]
    set x2 [expr {max($xs, $x) + 0.18}]
    set y1 [expr {min($ys, $y) - 0.18}]
    set y2 [expr {max($ys, $y) + 0.18}]
    r $lo $x1 $y1 $x2 $y2
    r $hi $x1 $y1 $x2 $y2
    r $cut [expr {$xs - 0.13}] [expr {$ys - 0.13}] [expr {$xs + 0.13}] [expr {$ys + 0.13}]
}

# the gap each side of a gate to its contact columns, such that a gate and a
# column together take a whole number of contact-grid steps
proc gapfor {l} {
    set p [expr {ceil(($l + 0.38) / 0.34 - 1e-6) * 0.34}]
    expr {round(($p - $l - 0.16) / 2.0 / 0.005) * 0.005}
}

# mos TYPE X Y W ITEMS
# One diffusion strip of height W (the gate width) from X (on the contact grid) and Y,
# laid left to right. ITEMS is "c" for a contact column or a gate length in um; a strip
# starts and ends with "c". Each column gets a 0.16 um metal1 strip over the diffusion,
# each gate poly 0.18 um beyond the diffusion on both sides.
# Returns {column centres} {gate centres} {right end}.
proc mos {type x y w items} {
    if {$type eq "p"} {set d pdiff; set dc pdc; set f pfet} else {set d ndiff; set dc ndc; set f nfet}
    set cx {}
    set gx {}
    set pos $x
    set gap 0.07
    foreach it $items {
        if {$it eq "c"} {
            set c0 [snapc [expr {$pos + $gap}]]
            set c1 [expr {$c0 + 0.16}]
            set end [expr {$c1 + 0.07}]
            lappend cx [expr {$c0 + 0.08}]
            r $d $pos $y $end [expr {$y + $w}]
            r $dc $c0 [expr {$y + 0.07}] $c1 [expr {$y + $w - 0.07}]
            r m1 $c0 [expr {$y + 0.02}] $c1 [expr {$y + $w - 0.02}]
            set pos $c1
        } else {
            set gap [gapfor $it]
            set g0 [expr {$pos + $gap}]
            r $d $pos $y $g0 [expr {$y + $w}]
            r $f $g0 $y [expr {$g0 + $it}] [expr {$y + $w}]
            r poly $g0 [expr {$y - 0.18}] [expr {$g0 + $it}] $y
            r poly $g0 [expr {$y + $w}] [expr {$g0 + $it}] [expr {$y + $w + 0.18}]
            lappend gx [expr {$g0 + $it / 2.0}]
            set pos [expr {$g0 + $it}]
        }
    }
    return [list $cx $gx [expr {$pos + 0.07}]]
}

# metal2 track 0.4 um wide through a list of x positions
proc hwire {y xs} {
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    r m2 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

# poly contact centred at the contact grid point nearest (x, y), in a poly pad
# and a metal1 pad
proc pcon {x y} {
    set xs [expr {round(($x - 0.08) / 0.34) * 0.34 + 0.08}]
    set ys [expr {round(($y - 0.08) / 0.34) * 0.34 + 0.08}]
    r poly [expr {min($x,$xs) - 0.15}] [expr {min($y,$ys) - 0.15}] [expr {max($x,$xs) + 0.15}] [expr {max($y,$ys) + 0.15}]
    r pc [expr {$xs - 0.08}] [expr {$ys - 0.08}] [expr {$xs + 0.08}] [expr {$ys + 0.08}]
    r m1 [expr {$xs - 0.13}] [expr {$ys - 0.18}] [expr {$xs + 0.13}] [expr {$ys + 0.18}]
    return [list $xs $ys]
}

# Magic's DRC on the cell being edited; prints every rule broken
proc drcreport {} {
    select top cell
    drc on
    drc catchup
    drc check
    drc catchup
    set n [drc list count total]
    puts "MAGIC-DRC $n"
    foreach {why boxes} [drc listall why] { puts "MAGIC-DRC $why: [llength $boxes] at [lindex $boxes 0]" }
    drc off
    return $n
}

# Resistors, R3 ladder and tap tree

# round to the 5 nm grid
proc ladder_snap {value} {
    expr {round($value * 200.0) / 200.0}
}

# paint a box on the 5 nm grid
proc ladder_box {layer x1 y1 x2 y2} {
    r $layer [ladder_snap $x1] [ladder_snap $y1] [ladder_snap $x2] [ladder_snap $y2]
}

# Draw each via as one cut-sized area: Magic then cuts it where drawn, off its
# 0.41 um via grid too, so pads need not be stretched to the grid.
proc ladder_via {n x y} {
    set lower [lindex {m1 m1 m2 m3} $n]
    set upper [lindex {m2 m2 m3 m4} $n]
    set cut [lindex {v1 v1 v2 v3} $n]
    ladder_box $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    ladder_box $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    ladder_box $cut [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# draw a poly contact centred on (x, y)
proc ladder_pcon {x y} {
    ladder_box poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    ladder_box pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    ladder_box m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# stack a poly contact and vias up to metal3
proc ladder_stack {x y} {
    ladder_pcon $x $y
    ladder_via 1 $x $y
    ladder_via 2 $x $y
}

# Draw one rppd bar 1 um wide from x0, its body from yb up by length. Each head
# holds three contacts 0.2 um from the body, the least the kit allows (Rppd.c).
proc ladder_bar {x0 yb length} {
    set yt [expr {$yb + $length}]
    set x1 [expr {$x0 + 1.0}]
    ladder_box pres $x0 $yb $x1 $yt
    ladder_box poly $x0 [expr {$yb - 0.43}] $x1 $yb
    ladder_box poly $x0 $yt $x1 [expr {$yt + 0.43}]
    foreach dx {0.08 0.42 0.76} {
        set cx [expr {$x0 + $dx}]
        ladder_box pc $cx [expr {$yt + 0.2}] [expr {$cx + 0.16}] [expr {$yt + 0.36}]
        ladder_box pc $cx [expr {$yb - 0.36}] [expr {$cx + 0.16}] [expr {$yb - 0.2}]
    }
    ladder_box m1 [expr {$x0 + 0.02}] [expr {$yt + 0.15}] [expr {$x0 + 0.98}] [expr {$yt + 0.41}]
    ladder_box m1 [expr {$x0 + 0.02}] [expr {$yb - 0.41}] [expr {$x0 + 0.98}] [expr {$yb - 0.15}]
}

# draw a tap ring 0.5 um wide with a contact row and metal1 on each side
proc ladder_ring {tap contact x1 y1 x2 y2} {
    ladder_box $tap $x1 $y1 $x2 [expr {$y1 + 0.5}]
    ladder_box $tap $x1 [expr {$y2 - 0.5}] $x2 $y2
    ladder_box $tap $x1 $y1 [expr {$x1 + 0.5}] $y2
    ladder_box $tap [expr {$x2 - 0.5}] $y1 $x2 $y2
    foreach y [list [expr {$y1 + 0.17}] [expr {$y2 - 0.33}]] {
        ladder_box $contact [expr {$x1 + 0.17}] $y [expr {$x2 - 0.17}] [expr {$y + 0.16}]
    }
    foreach x [list [expr {$x1 + 0.17}] [expr {$x2 - 0.33}]] {
        ladder_box $contact $x [expr {$y1 + 0.6}] [expr {$x + 0.16}] [expr {$y2 - 0.6}]
    }
    ladder_box m1 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y1 + 0.4}]
    ladder_box m1 $x1 [expr {$y2 - 0.4}] $x2 [expr {$y2 - 0.1}]
    ladder_box m1 [expr {$x1 + 0.1}] $y1 [expr {$x1 + 0.4}] $y2
    ladder_box m1 [expr {$x2 - 0.4}] $y1 [expr {$x2 - 0.1}] $y2
}

# The 0.15 um nMOS keeps its channel narrow and widens its diffusion to 0.3 um
# at the contacts, 0.07 um clear of the gate, as the kit's generator draws it.
proc ladder_nmos_narrow {g y} {
    ladder_box ndiff [expr {$g - 0.435}] [expr {$y - 0.15}] [expr {$g - 0.135}] [expr {$y + 0.15}]
    ladder_box ndiff [expr {$g + 0.135}] [expr {$y - 0.15}] [expr {$g + 0.435}] [expr {$y + 0.15}]
    ladder_box ndiff [expr {$g - 0.135}] [expr {$y - 0.075}] [expr {$g + 0.135}] [expr {$y + 0.075}]
    ladder_box nfet [expr {$g - 0.065}] [expr {$y - 0.075}] [expr {$g + 0.065}] [expr {$y + 0.075}]
    ladder_box poly [expr {$g - 0.065}] [expr {$y - 0.255}] [expr {$g + 0.065}] [expr {$y - 0.075}]
    ladder_box poly [expr {$g - 0.065}] [expr {$y + 0.075}] [expr {$g + 0.065}] [expr {$y + 0.255}]
    foreach side {-1 1} {
        set cx [expr {$g + $side * 0.285}]
        ladder_box ndc [expr {$cx - 0.08}] [expr {$y - 0.08}] [expr {$cx + 0.08}] [expr {$y + 0.08}]
        ladder_box m1 [expr {$cx - 0.13}] [expr {$y - 0.105}] [expr {$cx + 0.13}] [expr {$y + 0.105}]
    }
}

# draw element_ladder with its lower-left corner at (0, 0)
proc draw_ladder {} {
    load element_ladder -silent
    box values -1000um -1000um 1000um 1000um
    erase *
    erase labels
    box values 0 0 0 0

    set unit 4.55
    set pitch 2.04
    set height 123.0

    # place the resistor array
    # Bars by position: units of 4.55 um, bottom net, top net. Each resistor's
    # positions average 8, the array's centre, so all four share one centroid
    # under a linear gradient.
    set bars {
        {22 r1c r1b} {20 r3b r3a} {23 r0b r0c} {21 r2c r2b} {23 r0b r0a}
        {21 r2a r2b} {23 r1a r1b} {24 lift r0a} {20 r2c s6} {23 r1a sa}
        {20 r3b vss_sense} {22 r1c r1d} {23 r0d r0c} {21 tap0 r3a} {22 s1 r1d}
        {23 r0d vss_sense} {21 r2a vref}
    }
    set arrayx 0.5
    set centre 61.2
    set bars [concat [list {24 vss vss}] $bars [list {24 vss vss}]]
    set count [llength $bars]
    set headtop {}
    set headbottom {}
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $bars $a] units
        set length [expr {$units * $unit}]
        set x0 [expr {$arrayx + $a * $pitch}]
        set yb [expr {$centre - $length / 2.0}]
        ladder_bar $x0 $yb $length
        lappend headtop [expr {$yb + $length + 0.28}]
        lappend headbottom [expr {$yb - 0.28}]
    }
    set longest [expr {24 * $unit / 2.0 + 0.43}]
    set pins {sa s1 lift vss_sense vref s6}

    # join the series pieces on metal2 tracks above and below
    foreach side {top bottom} {
        set nets [dict create]
        for {set a 0} {$a < $count} {incr a} {
            set net [lindex $bars $a [expr {$side eq "top" ? 2 : 1}]]
            dict lappend nets $net $a
        }
        if {$side eq "top"} {
            set first [expr {$centre + $longest + 0.9}]
            set step 0.82
            set heads $headtop
        } else {
            set first [expr {$centre - $longest - 0.9}]
            set step -0.82
            set heads $headbottom
        }
        set ends {}
        set tracks {}
        set joins [lsort -integer -index 1 [lmap {net list} $nets {
            if {[llength $list] < 2 || $net eq "vss"} continue
            list $net [lindex $list 0] [lindex $list end]
        }]]
        foreach join $joins {
            lassign $join net left right
            set t 0
            while {$t < [llength $ends] && [lindex $ends $t] >= $left} { incr t }
            if {$t == [llength $ends]} { lappend ends $right } else { lset ends $t $right }
            lappend tracks [list $net $left $right $t]
        }
        set tvss [llength $ends]
        lappend tracks [list vss 0 [expr {$count - 1}] $tvss]
        foreach track $tracks {
            lassign $track net left right t
            set y [expr {$first + $t * $step}]
            set xl [expr {$arrayx + 0.5 + $left * $pitch}]
            set xr [expr {$arrayx + 0.5 + $right * $pitch}]
            ladder_box m2 $xl [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
            foreach a [dict get $nets $net] {
                set x [expr {$arrayx + 0.5 + $a * $pitch}]
                set yh [lindex $heads $a]
                ladder_box m1 [expr {$x - 0.15}] [expr {min($y, $yh)}] [expr {$x + 0.15}] [expr {max($y, $yh)}]
                ladder_via 1 $x $y
            }
        }
        if {$side eq "top"} { set vsstop [expr {$first + $tvss * $step}] } else { set vssbottom [expr {$first + $tvss * $step}] }

        # bring the terminals up to metal3
        dict for {net list} $nets {
            if {$net ni $pins && $net ne "tap0"} continue
            set a [lindex $list end]
            set x [expr {$arrayx + 0.5 + $a * $pitch}]
            set yh [lindex $heads $a]
            ladder_via 1 $x $yh
            ladder_via 2 $x $yh
            if {$net eq "tap0"} {
                set tap0x $x
                set tap0y $yh
                continue
            }
            ladder_box m3 [expr {$x - 0.25}] $yh [expr {$x + 0.25}] $height
            ladder_box m3 [expr {$x - 0.5}] [expr {$height - 1.0}] [expr {$x + 0.5}] $height
            lab $net m3 [expr {$x - 0.5}] [expr {$height - 1.0}] [expr {$x + 0.5}] $height
        }
    }

    # tie the array dummies to the vss pin
    set x [expr {$arrayx + 0.5}]
    ladder_box m3 [expr {$x - 1.0}] [expr {$vssbottom - 0.2}] [expr {$x + 1.0}] $height
    ladder_via 2 $x $vsstop
    ladder_via 2 $x $vssbottom
    lab vss m3 [expr {$x - 1.0}] [expr {$height - 1.0}] [expr {$x + 1.0}] $height

    # place the unit row
    # Bar k of the 16 steps runs from tap k to tap k+1: even bars have tap k at the
    # bottom, odd bars at the top, so neighbours share a head in turn.
    set unitx 41.74
    set unity 25.0
    for {set k -1} {$k <= 16} {incr k} {
        set column($k) [expr {$unitx + 0.5 + ($k + 1) * $pitch}]
        ladder_bar [expr {$column($k) - 0.5}] $unity $unit
    }
    set padbottom [expr {$unity - 0.28}]
    set padtop [expr {$unity + $unit + 0.28}]

    # place the tap tree levels
    set levely {20.40 16.66 12.92 9.18}
    set centres(0) [lmap j {0 1 2 3 4 5 6 7} { expr {$column([expr {2 * $j}])} }]
    set centres(1) [lmap i {0 1 2 3} { expr {$column([expr {4 * $i + 1}])} }]
    set centres(2) [lmap i {0 1} { expr {$column([expr {8 * $i + 3}])} }]
    set centres(3) [list $column(7)]
    set gates [list]
    for {set n 0} {$n < 4} {incr n} {
        set y [lindex $levely $n]
        foreach m $centres($n) {
            mos n [expr {$m - 0.83}] $y 1 {c 0.13 c 0.13 c}
            ladder_box poly [expr {$m - 0.405}] [expr {$y - 0.8}] [expr {$m - 0.275}] $y
            ladder_box poly [expr {$m + 0.275}] [expr {$y + 1.0}] [expr {$m + 0.405}] [expr {$y + 1.8}]
        }
    }

    # place the trim inverters
    set invx {}
    for {set n 0} {$n < 4} {incr n} {
        lappend invx [expr {$column(15) + 1.36 + (3 - $n) * 3.06}]
    }
    foreach g $invx {
        mos p [expr {$g - 0.49}] 2.4 0.3 {c 0.13 c}
        ladder_box poly [expr {$g - 0.065}] 2.88 [expr {$g + 0.065}] 3.4
        ladder_box poly [expr {$g - 0.4}] 3.1 [expr {$g + 0.065}] 3.4
        ladder_stack [expr {$g - 0.25}] 3.25
        ladder_box m1 [expr {$g - 0.42}] 1.4 [expr {$g - 0.26}] 2.68
        ladder_via 1 [expr {$g + 0.34}] 2.55

        ladder_nmos_narrow $g 6.35
        ladder_box poly [expr {$g - 0.065}] 6.605 [expr {$g + 0.065}] 7.2
        ladder_box poly [expr {$g - 0.4}] 6.9 [expr {$g + 0.065}] 7.2
        ladder_stack [expr {$g - 0.25}] 7.05
        ladder_box m1 [expr {$g - 0.415}] 5.3 [expr {$g - 0.155}] 6.455
        ladder_via 1 [expr {$g + 0.34}] 6.35
    }

    # draw the wells and guard rings
    set g3 [lindex $invx 3]
    set g0 [lindex $invx 0]
    ladder_ring ntap ntapc [expr {$g3 - 1.6}] 1.3 [expr {$g0 + 1.6}] 4.4
    ladder_box nwell [expr {$g3 - 1.95}] 0.95 [expr {$g0 + 1.95}] 4.75
    set ringleft [expr {$unitx - 0.44}]
    set ringright [expr {$g0 + 1.8}]
    ladder_ring ptap ptapc $ringleft 5.2 $ringright 23.5

    # run the gate straps out to the inverters
    for {set n 0} {$n < 4} {incr n} {
        set y [lindex $levely $n]
        set g [lindex $invx $n]
        set left [expr {[lindex $centres($n) 0] - 0.405}]
        ladder_box poly $left [expr {$y - 0.8}] [expr {$g + 0.49}] [expr {$y - 0.5}]
        ladder_box poly [expr {$left + 0.68}] [expr {$y + 1.5}] [expr {$g - 0.1}] [expr {$y + 1.8}]
        ladder_pcon [expr {$g + 0.34}] [expr {$y - 0.65}]
        ladder_via 1 [expr {$g + 0.34}] [expr {$y - 0.65}]
        ladder_stack [expr {$g - 0.25}] [expr {$y + 1.65}]
        ladder_box m2 [expr {$g + 0.2}] 2.55 [expr {$g + 0.48}] [expr {$y - 0.65}]
        ladder_box m3 [expr {$g - 0.45}] 0 [expr {$g - 0.05}] [expr {$y + 1.65}]
        ladder_box m3 [expr {$g - 0.75}] 0 [expr {$g + 0.25}] 1.0
        lab trim$n m3 [expr {$g - 0.75}] 0 [expr {$g + 0.25}] 1.0
    }

    # join the tree levels
    for {set n 1} {$n < 4} {incr n} {
        set jog [expr {[lindex $levely $n] + 2.25}]
        set top [expr {[lindex $levely $n] + 0.98}]
        set above [lindex $levely [expr {$n - 1}]]
        foreach m $centres($n) feeds [lmap {a b} $centres([expr {$n - 1}]) { list $a $b }] {
            lassign $feeds fa fb
            foreach from [list $fa $fb] to [list [expr {$m - 0.68}] [expr {$m + 0.68}]] {
                ladder_box m1 [expr {$from - 0.08}] $jog [expr {$from + 0.08}] [expr {$above + 0.02}]
                ladder_box m1 [expr {$to - 0.08}] $top [expr {$to + 0.08}] $jog
                ladder_box m1 [expr {min($from, $to) - 0.08}] [expr {$jog - 0.1}] [expr {max($from, $to) + 0.08}] [expr {$jog + 0.1}]
            }
        }
    }

    # take vptat down to its pin
    set x $column(7)
    ladder_box m1 [expr {$x - 0.08}] 7.9 [expr {$x + 0.08}] [expr {[lindex $levely 3] + 0.02}]
    ladder_via 1 $x 7.9
    ladder_via 2 $x 7.9
    ladder_box m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 7.9
    ladder_box m3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
    lab vptat m3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0

    # join the unit steps and bring the taps down to the tree
    set tapy [expr {[lindex $levely 0] + 0.5}]
    for {set j 0} {$j < 8} {incr j} {
        set m $column([expr {2 * $j}])
        if {$j == 0} {
            ladder_box m1 [expr {$m - 1.22}] [expr {$padbottom - 0.13}] $m [expr {$padbottom + 0.13}]
        } else {
            ladder_box m1 [expr {$m - 2.52}] [expr {$padbottom - 0.13}] [expr {$m + 0.48}] [expr {$padbottom + 0.13}]
        }
        ladder_box m1 [expr {$m - 0.48}] [expr {$padtop - 0.13}] [expr {$m + 2.52}] [expr {$padtop + 0.13}]
        ladder_via 1 [expr {$m - 1.02}] $padbottom
        ladder_via 1 [expr {$m + 1.02}] $padtop
        ladder_box m2 [expr {$m - 1.17}] [expr {$tapy - 0.15}] [expr {$m - 0.87}] $padbottom
        ladder_box m2 [expr {$m + 0.87}] [expr {$tapy - 0.15}] [expr {$m + 1.17}] $padtop
        ladder_box m2 [expr {$m - 1.17}] [expr {$tapy - 0.15}] [expr {$m - 0.68}] [expr {$tapy + 0.15}]
        ladder_box m2 [expr {$m + 0.68}] [expr {$tapy - 0.15}] [expr {$m + 1.17}] [expr {$tapy + 0.15}]
        ladder_via 1 [expr {$m - 0.68}] $tapy
        ladder_via 1 [expr {$m + 0.68}] $tapy
    }

    # route tap0 over to R3a
    ladder_box m3 [expr {$tap0x - 0.25}] $tap0y [expr {$tap0x + 0.25}] $padbottom
    ladder_via 2 $tap0x $padbottom
    ladder_box m2 $tap0x [expr {$padbottom - 0.15}] [expr {$column(0) - 1.02}] [expr {$padbottom + 0.15}]

    # bring ladder up to its pin
    set x $column(15)
    ladder_via 1 $x $padbottom
    ladder_via 2 $x $padbottom
    ladder_box m3 [expr {$x - 0.25}] $padbottom [expr {$x + 0.25}] $height
    ladder_box m3 [expr {$x - 0.5}] [expr {$height - 1.0}] [expr {$x + 0.5}] $height
    lab ladder m3 [expr {$x - 0.5}] [expr {$height - 1.0}] [expr {$x + 0.5}] $height

    # tie the unit dummies to the ring
    foreach k {-1 16} side {-1 1} {
        set m $column($k)
        ladder_box m1 [expr {$m - 0.15}] 23.1 [expr {$m + 0.15}] $padbottom
        set outer [expr {$m + $side * 0.95}]
        ladder_box m1 [expr {$outer - 0.15}] [expr {$padbottom - 0.13}] [expr {$outer + 0.15}] [expr {$padtop + 0.13}]
        ladder_box m1 [expr {min($m, $outer)}] [expr {$padbottom - 0.13}] [expr {max($m, $outer)}] [expr {$padbottom + 0.13}]
        ladder_box m1 [expr {min($m, $outer)}] [expr {$padtop - 0.13}] [expr {max($m, $outer)}] [expr {$padtop + 0.13}]
    }

    # join the ring to the array's vss track
    set x [expr {$ringleft + 0.25}]
    ladder_box m2 [expr {$arrayx + 0.5}] [expr {$vssbottom - 0.15}] [expr {$x + 0.15}] [expr {$vssbottom + 0.15}]
    ladder_box m2 [expr {$x - 0.15}] [expr {$vssbottom - 0.15}] [expr {$x + 0.15}] 5.45
    ladder_via 1 $x 5.45

    # bring vdd from the n-tap ring up to its pin
    set x [expr {$g0 + 1.35}]
    ladder_via 1 $x 2.85
    ladder_via 2 $x 2.85
    set vddx [expr {$g0 + 3.5}]
    ladder_box m3 [expr {$x - 0.2}] 2.6 $vddx 3.1
    ladder_box m3 [expr {$vddx - 1.0}] 2.6 [expr {$vddx + 1.0}] $height
    lab vdd m3 [expr {$vddx - 1.0}] [expr {$height - 1.0}] [expr {$vddx + 1.0}] $height
}

# Sensing pair, M6, error amplifier and start-up

# snap up or down to the poly-contact grid
proc core_pcup {y} { expr {ceil(($y - 0.08) / 0.34 - 1e-6) * 0.34 + 0.08} }
proc core_pcdown {y} { expr {floor(($y - 0.08) / 0.34 + 1e-6) * 0.34 + 0.08} }

# draw a tap ring with contact lines at grid points x1, y1, x2, y2
proc core_ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {set tap ntap; set cut ntapc} else {set tap ptap; set cut ptapc}
    foreach {a b c d} [list \
            $x1 $y1 [expr {$x2 + 0.16}] [expr {$y1 + 0.16}] \
            $x1 $y2 [expr {$x2 + 0.16}] [expr {$y2 + 0.16}] \
            $x1 $y1 [expr {$x1 + 0.16}] [expr {$y2 + 0.16}] \
            $x2 $y1 [expr {$x2 + 0.16}] [expr {$y2 + 0.16}]] {
        set a0 [expr {$a - 0.07}]
        set b0 [expr {$b - 0.07}]
        set c0 [expr {$c + 0.07}]
        set d0 [expr {$d + 0.07}]
        r $tap $a0 $b0 $c0 $d0
        r m1 $a0 $b0 $c0 $d0
        r $cut $a $b $c $d
    }
}

# join a net's riser to a track that runs out to x
proc core_join {risers net y x} {
    set xr [dict get $risers $net]
    hwire $y [list $xr $x]
    via 2 $xr $y
}

# draw a vertical metal3 riser of width w
proc core_riser {x y1 y2 {w 1.0}} {
    r m3 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# stack via1 and via2 at one point
# The metal2 patch keeps a lone stack above the 0.144 um2 minimum area.
proc core_stack {x y} {
    via 1 $x $y
    via 2 $x $y
    set xs [snapv $x]
    set ys [snapv $y]
    r m2 [expr {$xs - 0.25}] [expr {$ys - 0.25}] [expr {$xs + 0.25}] [expr {$ys + 0.25}]
}

# draw a metal3 pin with its label
proc core_pin {net x w y1 y2} {
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    r m3 $x1 $y1 $x2 $y2
    lab $net m3 $x1 $y1 $x2 $y2
}

# contact every gate of a strip above it and strap the gates to its first column
# Returns the contacts' y.
proc core_diode {cols gates y w length} {
    set ypc [core_pcup [expr {$y + $w + 0.40}]]
    set half [expr {$length / 2.0}]
    foreach g $gates {
        r poly [expr {$g - $half}] [expr {$y + $w}] [expr {$g + $half}] [expr {$ypc + 0.15}]
        pcon $g $ypc
    }
    set c [lindex $cols 0]
    r m1 [expr {$c - 0.08}] $y [expr {$c + 0.08}] $ypc
    r m1 [expr {$c - 0.08}] [expr {$ypc - 0.18}] [expr {[lindex $gates end] + 0.13}] [expr {$ypc + 0.18}]
    return $ypc
}

# draw N pMOS fingers of 10 um by 1 um in an n-well from (X, Y)
# The ring is left for the caller to tie to the source. Returns the geometry.
proc core_unit {x y n} {
    set cx1 [snapc [expr {$x + 0.37}]]
    set cy1 [snapc [expr {$y + 0.37}]]
    set c0 [expr {$cx1 + 1.02}]
    set y0 [expr {$cy1 + 1.36}]
    set ytop [expr {$y0 + 10}]

    # lay the strip with a dummy at each end
    set items c
    for {set i 0} {$i < $n + 2} {incr i} { lappend items 1 c }
    lassign [mos p [expr {$c0 - 0.07}] $y0 10 $items] cols gates xend

    # strap the real gates
    set ypc [core_pcup [expr {$ytop + 0.30}]]
    set g1 [lindex $gates 1]
    set gn [lindex $gates end-1]
    r poly [expr {$g1 - 0.5}] [expr {$ytop + 0.18}] [expr {$gn + 0.5}] [expr {$ypc + 0.15}]
    foreach g [lrange $gates 1 end-1] { pcon $g $ypc }
    r m1 [expr {$g1 - 0.13}] [expr {$ypc - 0.18}] [expr {$gn + 0.13}] [expr {$ypc + 0.18}]

    # draw ring and well
    set cx2 [snapc [expr {$xend + 0.72}]]
    set cy2 [snapc [expr {$ypc + 0.65}]]
    core_ring n $cx1 $cy1 $cx2 $cy2
    set right [expr {$cx2 + 0.53}]
    set top [expr {$cy2 + 0.53}]
    r nwell [expr {$cx1 - 0.37}] [expr {$cy1 - 0.37}] $right $top

    # tie dummies and outer columns to the ring
    # Column extensions overlap the strip by 0.5 um: the column's own metal1
    # stops 0.02 um short of the diffusion edge and would leave a notch.
    set ypd [core_pcdown [expr {$y0 - 0.30}]]
    foreach g [list [lindex $gates 0] [lindex $gates end]] {
        r poly [expr {$g - 0.5}] $ypd [expr {$g + 0.5}] $y0
        pcon $g $ypd
        r m1 [expr {$g - 0.13}] $cy1 [expr {$g + 0.13}] $ypd
    }
    foreach c [list [lindex $cols 0] [lindex $cols end]] {
        r m1 [expr {$c - 0.08}] $cy1 [expr {$c + 0.08}] [expr {$y0 + 0.5}]
    }

    return [dict create cols $cols gates $gates y0 $y0 ypc $ypc \
        cx1 $cx1 cy1 $cy1 cx2 $cx2 cy2 $cy2 right $right top $top]
}

# connect a unit's sources and ring to a track
proc core_unit_source {u y} {
    set cols [dict get $u cols]
    for {set i 1} {$i < [llength $cols] - 1} {incr i 2} { via 1 [lindex $cols $i] $y }
    via 1 [expr {[dict get $u cx1] + 0.08}] $y
    via 1 [expr {[dict get $u cx2] + 0.08}] $y
}

# connect a unit's drains to a track
proc core_unit_drain {u y} {
    set cols [dict get $u cols]
    for {set i 2} {$i < [llength $cols] - 2} {incr i 2} { via 1 [lindex $cols $i] $y }
}

# tap a unit's gate strap every eighth gate
proc core_unit_gate {u y} {
    set gates [lrange [dict get $u gates] 1 end-1]
    for {set i 0} {$i < [llength $gates]} {incr i 8} { via 1 [lindex $gates $i] $y }
    via 1 [lindex $gates end] $y
}

proc draw_core {} {
    # start from an empty cell
    load element_core -silent
    box values -1000um -1000um 1000um 1000um
    erase *
    erase labels

    # place the riser channel on the left
    set xr [dict create vss 1.0 lift 3.375 sa 5.015 s1 6.655 vss_sense 8.295 s6 9.935 sb 11.575]
    set xleft 12.9

    # draw the sensing pair as M1 M2 M2 M1
    puts "core: sensing pair"
    set a1 [core_unit $xleft 0.5 16]
    set b [core_unit [expr {[dict get $a1 right] + 1.9}] 0.5 32]
    set a2 [core_unit [expr {[dict get $b right] + 1.9}] 0.5 16]
    set y0 [dict get $a1 y0]
    set yvs1 [snapv [expr {$y0 + 2.5}]]
    set ys1 [snapv [expr {$y0 + 5.0}]]
    set ysb1 [snapv [expr {$y0 + 7.5}]]
    set ylift1 [snapv [dict get $a1 ypc]]
    foreach u [list $a1 $b $a2] {
        core_unit_drain $u $yvs1
        core_unit_gate $u $ylift1
    }
    core_unit_source $a1 $ys1
    core_unit_source $a2 $ys1
    core_unit_source $b $ysb1
    set xend1 [expr {[dict get $a2 cx2] + 0.08}]
    core_join $xr vss_sense $yvs1 $xend1
    core_join $xr s1 $ys1 $xend1
    core_join $xr sb $ysb1 [expr {[dict get $b cx2] + 0.08}]
    core_join $xr lift $ylift1 [lindex [dict get $a2 gates] end-1]

    # draw M6
    puts "core: M6"
    set m6 [core_unit $xleft [expr {[dict get $a1 top] + 1.9}] 64]
    set y0 [dict get $m6 y0]
    set yvs2 [snapv [expr {$y0 + 3.0}]]
    set ys6 [snapv [expr {$y0 + 6.5}]]
    set yg6 [snapv [dict get $m6 ypc]]
    core_unit_drain $m6 $yvs2
    core_unit_source $m6 $ys6
    core_unit_gate $m6 $yg6
    set xend2 [expr {[dict get $m6 cx2] + 0.08}]
    core_join $xr vss_sense $yvs2 $xend2
    core_join $xr s6 $ys6 $xend2
    core_join $xr vss_sense $yg6 [lindex [dict get $m6 gates] end-1]

    # open the nMOS area
    puts "core: error amplifier"
    set cx1 [snapc [expr {$xleft + 0.1}]]
    set cy1 [snapc [expr {[dict get $m6 top] + 0.8}]]
    set y0 [expr {$cy1 + 1.36}]
    set ytop [expr {$y0 + 10}]

    # lay the input stacks
    # The dummies get strips of their own: sharing the end diffusion would tie
    # them to na, and LVS drops only a dummy whose every terminal is on vss.
    lassign [mos n [expr {$cx1 + 1.02 - 0.07}] $y0 10 {c 10 c}] dl_cols dl_gates xe
    set items c
    for {set i 0} {$i < 12} {incr i} { lappend items 10 c }
    set x [snapc [expr {$xe + 0.28}]]
    lassign [mos n [expr {$x - 0.07}] $y0 10 $items] cols gates xe
    set x [snapc [expr {$xe + 0.28}]]
    lassign [mos n [expr {$x - 0.07}] $y0 10 {c 10 c}] dr_cols dr_gates xe
    set xring [snapc [expr {$xe + 0.72}]]

    # tie the dummies to the ring
    set ypd [core_pcdown [expr {$y0 - 0.30}]]
    foreach g [concat $dl_gates $dr_gates] {
        r poly [expr {$g - 5}] $ypd [expr {$g + 5}] $y0
        pcon $g $ypd
        r m1 [expr {$g - 0.13}] $cy1 [expr {$g + 0.13}] $ypd
    }
    foreach c [concat $dl_cols $dr_cols] {
        r m1 [expr {$c - 0.08}] $cy1 [expr {$c + 0.08}] [expr {$y0 + 0.5}]
    }

    # join gates to sa and sb
    set ypc [core_pcup [expr {$ytop + 0.30}]]
    set ysa [snapv $ypc]
    set ysb [expr {$ysa + 0.82}]
    set k 0
    foreach g $gates {
        r poly [expr {$g - 5}] $ytop [expr {$g + 5}] [expr {$ypc + 0.15}]
        pcon $g $ypc
        if {$k < 3 || $k > 8} {
            via 1 $g $ysa
        } else {
            r m1 [expr {$g - 0.13}] $ypc [expr {$g + 0.13}] $ysb
            via 1 $g $ysb
        }
        incr k
    }
    core_join $xr sa $ysa [lindex $gates end]
    core_join $xr sb $ysb [lindex $gates 8]

    # join stack columns to tracks
    set nets {na a2 a1 tail b1 b2 amp b2 b1 tail a1 a2 na}
    set ytrack [dict create]
    set k 0
    foreach net {na a2 a1 tail b1 b2 amp} {
        dict set ytrack $net [snapv [expr {$y0 + 0.9 + 1.23 * $k}]]
        incr k
    }
    set span [dict create]
    foreach net $nets c $cols {
        via 1 $c [dict get $ytrack $net]
        dict lappend span $net $c
    }

    # lay tracks for the bias strip
    puts "core: bias and start-up"
    set yvss3 [expr {$ysb + 0.82}]
    set ysu3 [expr {$ysb + 1.64}]
    set ytl [expr {$ysb + 2.46}]
    set ys [expr {[snapc [expr {$ytl + 0.6}]] - 0.07}]

    # draw Mst
    set xst [expr {$cx1 + 1.02}]
    lassign [mos n [expr {$xst - 0.07}] $ys 0.5 {c 2 c}] st_cols st_gates xe
    set g [lindex $st_gates 0]
    set ypst [core_pcdown [expr {$ys - 0.30}]]
    r poly [expr {$g - 1}] $ypst [expr {$g + 1}] $ys
    pcon $g $ypst
    r m1 [expr {$g - 0.13}] $ysu3 [expr {$g + 0.13}] $ypst
    via 1 $g $ysu3
    set ylift3 [snapv [expr {$ys + 0.25}]]
    via 1 [lindex $st_cols 0] $ylift3
    core_join $xr lift $ylift3 [lindex $st_cols 0]
    set xpg [snapv [expr {[lindex $st_cols 1] + 0.9}]]
    via 1 [lindex $st_cols 1] $ylift3
    hwire $ylift3 [list [lindex $st_cols 1] $xpg]
    via 2 $xpg $ylift3

    # draw Mbn, Mt and Mdet
    set xs [snapc [expr {$xe + 3.0}]]
    lassign [mos n [expr {$xs - 0.07}] $ys 1 {c 4 c 4 c 4 c 4 c 4 c 4 c 4 c}] s_cols s_gates xe
    set ypcs [core_diode $s_cols $s_gates $ys 1 4]
    set xnb [lindex $s_gates 3]
    core_stack $xnb $ypcs
    foreach i {1 3 5 7} {
        set c [lindex $s_cols $i]
        r m1 [expr {$c - 0.08}] $yvss3 [expr {$c + 0.08}] [expr {$ys + 0.5}]
        via 1 $c $yvss3
    }
    foreach i {4 6} {
        set c [lindex $s_cols $i]
        r m1 [expr {$c - 0.08}] $ysu3 [expr {$c + 0.08}] [expr {$ys + 0.5}]
        via 1 $c $ysu3
    }
    set c [lindex $s_cols 2]
    r m1 [expr {$c - 0.08}] $ytl [expr {$c + 0.08}] [expr {$ys + 0.5}]
    set xtail [snapv $c]
    core_stack $c $ytl
    hwire $yvss3 [list [expr {$cx1 + 0.08}] [lindex $s_cols 7]]
    via 1 [expr {$cx1 + 0.08}] $yvss3

    # close the p-tap ring
    set cy2 [snapc [expr {$ypcs + 0.75}]]
    core_ring p $cx1 $cy1 $xring $cy2
    set yvss [snapv [expr {$y0 + 5.0}]]
    core_join $xr vss $yvss [expr {$cx1 + 0.08}]
    via 1 [expr {$cx1 + 0.08}] $yvss
    set top3 [expr {$cy2 + 0.23}]

    # open the vdd well
    # Magic writes nBuLay over every tapped well, and NBL.f wants 0.5 um from
    # it to a p-tap, hence the 0.8 um gaps on both sides of the p-tap ring.
    puts "core: loads and pull-up chain"
    set ycx1 [snapc [expr {$xleft + 0.37}]]
    set ycy1 [snapc [expr {$top3 + 0.8 + 0.37}]]
    set yb [expr {$ycy1 + 1.36}]

    # draw the pull-up chain
    # At 0.15 um the diffusion takes no contact, so the chain is one strip
    # with contacts only in the widened ends.
    set xc0 [expr {$ycx1 + 1.02}]
    set yn0 [expr {$yb + 0.005}]
    set yn1 [expr {$yb + 0.155}]
    r pdiff [expr {$xc0 - 0.07}] [expr {$yb - 0.07}] [expr {$xc0 + 0.23}] [expr {$yb + 0.23}]
    r pdc $xc0 $yb [expr {$xc0 + 0.16}] [expr {$yb + 0.16}]
    r m1 $ycx1 [expr {$yb - 0.05}] [expr {$xc0 + 0.21}] [expr {$yb + 0.21}]
    set xg [expr {$xc0 + 0.53}]
    r pdiff [expr {$xc0 + 0.23}] $yn0 $xg $yn1
    set gpu {}
    for {set i 0} {$i < 6} {incr i} {
        set gl [expr {$xg + $i * 10.3}]
        set gr [expr {$gl + 10}]
        r pfet $gl $yn0 $gr $yn1
        r poly $gl $yn1 $gr [expr {$yn1 + 0.18}]
        r poly $gl [expr {$yn0 - 0.18}] $gr $yn0
        if {$i < 5} { r pdiff $gr $yn0 [expr {$gr + 0.3}] $yn1 }
        lappend gpu [expr {$gl + 5}]
    }
    set xc1 [snapc [expr {$gr + 0.37}]]
    r pdiff $gr $yn0 [expr {$xc1 - 0.07}] $yn1
    r pdiff [expr {$xc1 - 0.07}] [expr {$yb - 0.07}] [expr {$xc1 + 0.23}] [expr {$yb + 0.23}]
    r pdc $xc1 $yb [expr {$xc1 + 0.16}] [expr {$yb + 0.16}]

    # tie chain gates to vss
    r poly $xg [expr {$yn0 - 0.48}] $gr [expr {$yn0 - 0.18}]
    set g [lindex $gpu 0]
    set yp [core_pcdown [expr {$yn0 - 0.30}]]
    pcon $g $yp
    via 1 $g $yp
    r m2 [expr {[snapv $g] - 0.2}] [expr {$cy2 + 0.08}] [expr {[snapv $g] + 0.2}] $yp
    via 1 $g [expr {$cy2 + 0.08}]

    # take the chain end to su
    set xsu [snapv [expr {$xc1 + 1.2}]]
    r m1 [expr {$xc1 - 0.05}] [expr {$yb - 0.05}] [expr {$xc1 + 0.75}] [expr {$yb + 0.21}]
    via 1 [expr {$xc1 + 0.6}] [expr {$yb + 0.08}]
    hwire [snapv [expr {$yb + 0.08}]] [list [expr {$xc1 + 0.6}] $xsu]
    via 2 $xsu [expr {$yb + 0.08}]
    hwire $ysu3 [list [lindex $st_gates 0] $xsu]
    via 2 $xsu $ysu3

    # draw Mc and Md
    set xm [snapc [expr {$xsu + 1.2}]]
    lassign [mos p [expr {$xm - 0.07}] $yb 1.5 {c 8 c 8 c}] m_cols m_gates xe
    set ypcm [core_diode $m_cols $m_gates $yb 1.5 8]
    set c [lindex $m_cols 1]
    r m1 [expr {$c - 0.08}] [expr {$ycy1 + 0.1}] [expr {$c + 0.08}] [expr {$yb + 0.5}]
    set xna [snapv [lindex $m_gates 0]]
    core_stack $xna $ypcm
    set c [lindex $m_cols 2]
    set xamp [snapv [expr {$c + 1.0}]]
    set yamp [snapv [expr {$yb + 0.75}]]
    via 1 $c $yamp
    hwire $yamp [list $c $xamp]
    via 2 $xamp $yamp

    # close ring and well
    set ycx2 [snapc [expr {$xe + 0.72}]]
    set ycy2 [snapc [expr {$ypcm + 0.75}]]
    core_ring n $ycx1 $ycy1 $ycx2 $ycy2
    set top [expr {$ycy2 + 0.53}]
    r nwell [expr {$ycx1 - 0.37}] [expr {$ycy1 - 0.37}] [expr {$ycx2 + 0.53}] $top

    # run the stack tracks
    dict lappend span tail $xtail
    dict lappend span amp $xamp
    dict for {net xlist} $span {
        hwire [dict get $ytrack $net] $xlist
    }
    via 2 $xtail [dict get $ytrack tail]
    via 2 $xna [dict get $ytrack na]
    via 2 $xamp [dict get $ytrack amp]

    # tap vdd on the ring
    set xvdd [snapv [expr {($xg + $gr) / 2.0}]]
    foreach dx {-0.82 0 0.82} { core_stack [expr {$xvdd + $dx}] [expr {$ycy2 + 0.08}] }

    # draw the risers
    core_riser [dict get $xr vss] 0 $yvss 2.0
    core_riser [dict get $xr lift] 0 $top
    core_riser [dict get $xr sa] 0 $top
    core_riser [dict get $xr s1] 0 $ys1
    core_riser [dict get $xr vss_sense] 0 $yg6
    core_riser [dict get $xr s6] 0 $ys6
    core_riser [dict get $xr sb] $ysb1 $top
    core_riser $xpg $ylift3 $top
    core_riser $xtail [dict get $ytrack tail] $top
    core_riser $xnb $ypcs $top
    core_riser $xsu $ysu3 $top
    core_riser $xna [dict get $ytrack na] $top
    core_riser $xamp [dict get $ytrack amp] $top
    core_riser $xvdd [expr {$ycy2 + 0.08}] $top 2.0

    # place the pins
    puts "core: pins"
    foreach net {lift sa s1 vss_sense s6} {
        core_pin $net [dict get $xr $net] 1.0 0 1.0
    }
    core_pin vss [dict get $xr vss] 2.0 0 2.0
    foreach net {lift sa sb} {
        core_pin $net [dict get $xr $net] 1.0 [expr {$top - 1.0}] $top
    }
    foreach {net x} [list pg $xpg tail $xtail nb $xnb su $xsu na $xna amp $xamp] {
        core_pin $net $x 1.0 [expr {$top - 1.0}] $top
    }
    core_pin vdd $xvdd 2.0 [expr {$top - 2.0}] $top
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    puts "core: outline $bx1 $by1 $bx2 $by2 um"
}

# Mirror array

# List the units of each row, bottom to top. Rows 4 and 5 are rows 2 and 1
# turned about the array's centre, where the single Mbp unit sits.
proc mirror_rows {} {
    set row1 {M4 M5 M7 M4 M5 Mlf M7 M4 M5 M7 M4}
    set row2 {M7 M4 M5 M7 M4 Mlf M4 M5 M7 M4 M5}
    set row3 {M3 Mib1 Mib2 Mib3 Mib4 Mbp Mib4 Mib3 Mib2 Mib1 M3}
    return [list $row1 $row2 $row3 [lreverse $row2] [lreverse $row1]]
}

# look up a group's middle and output net
proc mirror_nets {group} {
    set nets {
        M3 {mid3 sa} M4 {mid4 sb} M5 {mid5 ladder} M7 {mid7 vref}
        Mib1 {midib1 ib1} Mib2 {midib2 ib2} Mib3 {midib3 ib3} Mib4 {midib4 ib4}
        Mlf {midlf lift} Mbp {midbp nb}
    }
    return [dict get $nets $group]
}

# draw an n-tap strip with one contact line along its middle
proc mirror_tap {x1 y1 x2 y2} {
    r ntap $x1 $y1 $x2 $y2
    r m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 < $y2 - $y1} {
        set c0 [snapc [expr {($x1 + $x2) / 2.0 - 0.08 - 0.17}]]
        r ntapc $c0 [expr {$y1 + 0.2}] [expr {$c0 + 0.16}] [expr {$y2 - 0.2}]
    } else {
        set c0 [snapc [expr {($y1 + $y2) / 2.0 - 0.08 - 0.17}]]
        r ntapc [expr {$x1 + 0.2}] $c0 [expr {$x2 - 0.2}] [expr {$c0 + 0.16}]
    }
}

proc mirror_snapup {x grid offset} {
    expr {ceil(($x - $offset) / $grid - 1e-6) * $grid + $offset}
}

proc draw_mirror {} {
    load element_mirror -silent

    set rows [mirror_rows]
    set pitch 17.68
    set first 2.38
    set strips 13
    set track 0.82

    # space the pin trunks along the bottom edge, mid trunks to their right
    set pins {pg sa sb ladder vref ib1 ib2 ib3 ib4 lift nb}
    set xpin [snapv 104.0]
    set trunk {}
    set k 0
    foreach net $pins {
        dict set trunk $net [expr {$xpin + 1.64 * $k}]
        incr k
    }
    set xvdd [expr {$xpin + 1.64 * $k}]
    set xmid [expr {$xvdd + 1.5 + 0.82}]
    foreach net {mid4 mid5 mid7 midlf} {
        dict set trunk $net $xmid
        set xmid [expr {$xmid + 0.82}]
    }

    # find the nets of each row's channel
    set channels {}
    foreach row $rows {
        set nets {pg}
        foreach group $row {
            if {$group eq "Mbp"} continue
            lassign [mirror_nets $group] mid out
            if {$mid ni $nets} {lappend nets $mid}
        }
        foreach group $row {
            set out [lindex [mirror_nets $group] 1]
            if {$out ni $nets} {lappend nets $out}
        }
        lappend channels $nets
    }

    # place the rows and their tracks
    set right [expr {$first + ($strips - 1) * $pitch + 17.23}]
    set ringx2 [expr {[snapc [expr {$right + 1.3 + 0.17}]] + 0.33}]
    set width [expr {$ringx2 + 0.51}]
    set y0 3.06
    set bases {}
    set tracky {}
    foreach nets $channels {
        lappend bases $y0
        set yt [mirror_snapup [expr {$y0 + 3.4}] 0.41 0.095]
        set ys {}
        foreach net $nets {
            lappend ys $net $yt
            set yt [expr {$yt + $track}]
        }
        lappend tracky $ys
        set top [expr {$yt - $track + 0.18}]
        set y0 [mirror_snapup [expr {$top + 0.45 + 1.3}] 0.34 0]
    }
    set ringy2 [expr {[snapc [expr {$top + 0.6 + 0.17}]] + 0.33}]
    set height [expr {$ringy2 + 0.51}]

    # draw the well and its vdd guard ring
    r nwell 0 0 $width $height
    mirror_tap 0.51 0.51 $ringx2 1.01
    mirror_tap 0.51 [expr {$ringy2 - 0.5}] $ringx2 $ringy2
    mirror_tap 0.51 0.51 1.01 $ringy2
    mirror_tap [expr {$ringx2 - 0.5}] 0.51 $ringx2 $ringy2

    # draw each row
    set spans {}
    set i 0
    foreach row $rows y0 $bases ys $tracky {
        set yd [expr {$y0 + 2.0}]
        r m1 0.51 [expr {$y0 - 1.3}] $ringx2 [expr {$y0 - 0.6}]

        # Tap the well under each rail: the ring alone leaves the inner rows
        # beyond the 20 um latch-up reach (LU.a). The strip stops short of the
        # dummies, whose gates drop to the rail there.
        set tx1 [expr {$first + $pitch - 0.07}]
        set tx2 [expr {$first + ($strips - 2) * $pitch + 17.23}]
        mirror_tap $tx1 [expr {$y0 - 1.2}] $tx2 [expr {$y0 - 0.7}]

        set units [concat dummy $row dummy]
        set gates {}
        for {set j 0} {$j < $strips} {incr j} {
            set c0 [expr {$first + $j * $pitch}]
            lassign [mos p [expr {$c0 - 0.07}] $y0 2 {c 8 c 8 c}] cx gx
            set group [lindex $units $j]

            # tie a dummy's gates and columns to the rail
            if {$group eq "dummy"} {
                foreach g $gx {
                    r poly [expr {$g - 4}] [expr {$y0 - 1.1}] [expr {$g + 4}] $y0
                    pcon $g [expr {$y0 - 0.94}]
                }
                foreach c $cx {
                    r m1 [expr {$c - 0.08}] [expr {$y0 - 0.6}] [expr {$c + 0.08}] [expr {$y0 + 1.0}]
                }
                continue
            }

            # lift gates to the strap
            foreach g $gx {
                r poly [expr {$g - 4}] $yd [expr {$g + 4}] [expr {$y0 + 2.4}]
                lappend gates $g
            }
            set ga [lindex $gx 0]
            lassign [pcon $ga [expr {$y0 + 2.8}]] xs
            set ypg [dict get $ys pg]
            r m1 [expr {$xs - 0.1}] [expr {$y0 + 2.8}] [expr {$xs + 0.1}] $ypg
            via 1 $xs $ypg
            dict lappend spans "$i pg" $xs

            # join vdd, middle and output columns
            lassign $cx cv cm co
            r m1 [expr {$cv - 0.08}] [expr {$y0 - 0.6}] [expr {$cv + 0.08}] [expr {$y0 + 1.0}]
            lassign [mirror_nets $group] mid out
            foreach net [list $mid $out] c [list $cm $co] {
                if {![dict exists $ys $net]} continue
                set yt [dict get $ys $net]
                r m1 [expr {$c - 0.08}] [expr {$y0 + 1.0}] [expr {$c + 0.08}] $yt
                via 1 $c $yt
                dict lappend spans "$i $net" $c
            }
        }

        # strap the row's gates
        set gl [expr {[lindex $gates 0] - 4}]
        set gr [expr {[lindex $gates end] + 4}]
        r poly $gl [expr {$y0 + 2.4}] $gr [expr {$y0 + 3.0}]
        incr i
    }

    # run the channel tracks to their trunks
    set reach {}
    dict for {key xs} $spans {
        lassign $key i net
        set yt [dict get [lindex $tracky $i] $net]
        if {[dict exists $trunk $net]} {
            set xt [dict get $trunk $net]
            lappend xs $xt
            via 2 $xt $yt
            dict lappend reach $net $yt
        }
        set xs [lsort -real $xs]
        r m2 [lindex $xs 0] [expr {$yt - 0.18}] [lindex $xs end] [expr {$yt + 0.18}]
    }

    # draw the trunks and label the pins
    dict for {net yts} $reach {
        set xt [dict get $trunk $net]
        set yts [lsort -real $yts]
        if {$net in $pins} {
            set y2 [expr {$net eq "pg" ? $height : [lindex $yts end] + 0.5}]
            r m3 [expr {$xt - 0.5}] 0 [expr {$xt + 0.5}] $y2
            lab $net m3 [expr {$xt - 0.5}] 0 [expr {$xt + 0.5}] 1.0
        } else {
            r m3 [expr {$xt - 0.18}] [lindex $yts 0] [expr {$xt + 0.18}] [lindex $yts end]
        }
    }
    set xt [dict get $trunk pg]
    lab pg m3 [expr {$xt - 0.5}] [expr {$height - 1.0}] [expr {$xt + 0.5}] $height

    # bring vdd up from the ring to its pin
    r m3 $xvdd 0 [expr {$xvdd + 2.0}] 1.5
    r m2 $xvdd 0.51 [expr {$xvdd + 2.0}] 1.3
    r m1 $xvdd 0.51 [expr {$xvdd + 2.0}] 1.3
    foreach dx {0.3 1.1} {
        via 1 [expr {$xvdd + $dx}] 0.915
        via 2 [expr {$xvdd + $dx + 0.41}] 0.915
    }
    lab vdd m3 $xvdd 0 [expr {$xvdd + 2.0}] 1.0

    puts "MIRROR size $width x $height"
}

# Top cell

# The core and the ladder sit side by side under the mirror array, with their tops
# level, and one channel between them and the array carries every joining net.
# The capacitors sit under the core.
set core_at {0 66.71}
set ladder_at {170 0}
set mirror_at {0 136}
set caps_at {96 12}

# channel track k on the via grid
proc track {k} {
    expr {(303 + 2 * $k) * 0.41 + 0.095}
}

# metal3 stub of a pin's width from a pin edge to a track, with its via2
proc stub {x w ypin ytrack} {
    r m3 [expr {$x - $w / 2.0}] [expr {min($ypin, $ytrack) - 0.2}] [expr {$x + $w / 2.0}] [expr {max($ypin, $ytrack) + 0.2}]
    via 2 $x $ytrack
}

# metal4 link from a metal3 point to a track, via3 at both ends
proc link {x y ytrack} {
    via 3 $x $y
    via 3 $x $ytrack
    via 2 $x $ytrack
    r m3 [expr {$x - 0.25}] [expr {$ytrack - 0.25}] [expr {$x + 0.25}] [expr {$ytrack + 0.25}]
    r m4 [expr {$x - 0.3}] [expr {min($y, $ytrack)}] [expr {$x + 0.3}] [expr {max($y, $ytrack)}]
}

# label a net on metal3 in the top cell, as a port when given its index
proc pin {net x1 y1 x2 y2 {index ""}} {
    r m3 $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net FreeSans 0.5 0 0 0 c m3
    if {$index ne ""} {
        port make $index
    }
}

proc draw_element {} {
    global ladder_at core_at mirror_at caps_at
    draw_ladder
    draw_core
    draw_mirror
    load element -silent
    foreach {cell at} [list element_ladder $ladder_at element_core $core_at element_mirror $mirror_at] {
        box values [lindex $at 0]um [lindex $at 1]um [lindex $at 0]um [lindex $at 1]um
        getcell $cell
    }

    # pin edges and offsets
    set lx [lindex $ladder_at 0]
    set lt 123.0
    set cb [lindex $core_at 1]
    set ct [expr {$cb + 56.29}]
    set mb [lindex $mirror_at 1]

    # tracks
    set k 0
    foreach net {vss s6 vss_sense s1 ladder vref pg sa sb lift nb vdd} {
        set y($net) [track $k]
        incr k
    }

    # pins on the channel: core top, mirror bottom, ladder top
    set core {lift 3.375 sa 5.015 sb 11.575 pg 17.725 nb 35.61}
    set mirror {pg 103.825 sa 105.465 sb 107.105 ladder 108.745 vref 110.385 lift 118.585 nb 120.225}
    set ladder {lift 17.32 s6 19.36 sa 21.40 s1 31.60 vss_sense 33.64 vref 35.68 ladder 74.88}
    foreach {net x} $core {
        stub $x 1.0 $ct $y($net)
        lappend xs($net) $x
    }
    foreach {net x} $mirror {
        stub $x 1.0 $mb $y($net)
        lappend xs($net) $x
    }
    foreach {net x} $ladder {
        set x [expr {$lx + $x}]
        stub $x 1.0 $lt $y($net)
        lappend xs($net) $x
    }
    stub 46.015 2.0 $ct $y(vdd)
    stub 122.865 2.0 $mb $y(vdd)
    stub [expr {$lx + 88.92}] 2.0 $lt $y(vdd)
    stub [expr {$lx + 1.0}] 2.0 $lt $y(vss)
    lappend xs(vdd) 46.015 122.865 [expr {$lx + 88.92}]
    lappend xs(vss) [expr {$lx + 1.0}]

    # bring the core's bottom pins up over it in metal4
    foreach {net x} [list vss 1.0 s1 6.655 vss_sense 8.295 s6 9.935] {
        link $x [expr {$cb + 0.5}] $y($net)
        lappend xs($net) $x
    }

    # compensation capacitors, 2 by 2
    set cx [lindex $caps_at 0]
    set cy [lindex $caps_at 1]
    set k 0
    foreach {dx dy} {0 0 23 0 0 23 23 23} {
        box values [expr {$cx + $dx}]um [expr {$cy + $dy}]um [expr {$cx + $dx}]um [expr {$cy + $dy}]um
        magic::gencell sg13g2::cap_cmim xcc$k w 20 l 20 guard 0
        incr k
    }
    load element

    # join the bottom plates in metal5 and bring pg down in metal4
    r m5 [expr {$cx + 21.2}] [expr {$cy + 9}] [expr {$cx + 23}] [expr {$cy + 12}]
    r m5 [expr {$cx + 21.2}] [expr {$cy + 32}] [expr {$cx + 23}] [expr {$cy + 35}]
    r m5 [expr {$cx + 9}] [expr {$cy + 21.2}] [expr {$cx + 12}] [expr {$cy + 23}]
    set xp [expr {$cx + 5}]
    set ytop [expr {$cy + 44.2}]
    r m5 [expr {$xp - 0.5}] [expr {$ytop - 0.5}] [expr {$xp + 0.5}] [expr {$ytop + 2.5}]
    via 4 $xp [expr {$ytop + 2}]
    link $xp [expr {$ytop + 2}] $y(pg)
    lappend xs(pg) $xp

    # join the top plates in TopMetal1 and bring vdd down to them
    r m6 [expr {$cx + 20.4}] [expr {$cy + 8}] [expr {$cx + 23.8}] [expr {$cy + 13}]
    r m6 [expr {$cx + 20.4}] [expr {$cy + 31}] [expr {$cx + 23.8}] [expr {$cy + 36}]
    r m6 [expr {$cx + 8}] [expr {$cy + 20.4}] [expr {$cx + 13}] [expr {$cy + 23.8}]
    set xv [expr {$cx + 38}]
    r m6 [expr {$xv - 2}] [expr {$ytop - 1.2}] [expr {$xv + 2}] [expr {$ytop + 3.5}]
    r m5 [expr {$xv - 1.1}] [expr {$ytop + 1.1}] [expr {$xv + 1.1}] [expr {$ytop + 3.3}]
    r v5 [expr {$xv - 0.8}] [expr {$ytop + 1.4}] [expr {$xv + 0.8}] [expr {$ytop + 3.0}]
    via 4 $xv [expr {$ytop + 2.2}]
    link $xv [expr {$ytop + 2.2}] $y(vdd)
    lappend xs(vdd) $xv

    # lay the tracks
    foreach net [array names xs] {
        hwire $y($net) $xs($net)
    }

    # ports in the schematic's order
    pin vdd 45.015 [expr {$ct - 1}] 47.015 $ct 1
    pin vss 0 $cb 2 [expr {$cb + 1}] 2
    pin vss_sense 7.795 $cb 8.795 [expr {$cb + 1}] 3
    set index 4
    foreach {net x} {trim0 85.17 trim1 82.11 trim2 79.05 trim3 75.99 vptat 58.56} {
        set x [expr {$lx + $x}]
        pin $net [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1 $index
        incr index
    }
    pin vref [expr {$lx + 35.18}] [expr {$lt - 1}] [expr {$lx + 36.18}] $lt 9
    set index 10
    foreach {net x} {ib1 112.025 ib2 113.665 ib3 115.305 ib4 116.945} {
        pin $net [expr {$x - 0.5}] $mb [expr {$x + 0.5}] [expr {$mb + 1}] $index
        incr index
    }
    pin amp 97.585 [expr {$ct - 1}] 98.585 $ct 14
    pin pg 17.225 [expr {$ct - 1}] 18.225 $ct 15

    # nets the benches probe
    pin s1 6.155 $cb 7.155 [expr {$cb + 1}]
    foreach {net x} {lift 3.375 sa 5.015 sb 11.575 tail 28.795 nb 35.61 su 78.405 na 84.145} {
        pin $net [expr {$x - 0.5}] [expr {$ct - 1}] [expr {$x + 0.5}] $ct
    }
}

# draw, check, write and extract
# A Tcl error would leave Magic at its prompt with exit status 0, so every step runs
# under catch and a failure exits with 1.
if {[catch {
    foreach cell {element element_ladder element_core element_mirror} {
        file delete -force $cell.mag
    }
    draw_element
    load element
    if {[drcreport] != 0} {
        error "Magic's DRC found errors in element"
    }

    # extract with parallel fingers merged, so that the benches simulate one device a group
    # Extraction comes first: after a GDS write, Magic no longer extracts rppd.
    extract style ngspice()
    extract all
    ext2spice hierarchy off
    ext2spice merge aggressive
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice -o element_extracted_raw.spice
    puts "wrote element_extracted_raw.spice"

    writeall force
    gds write element_magic.gds
    puts "wrote element_magic.gds"
} problem]} {
    puts stderr "error: $problem"
    exit 1
}
exit 0
