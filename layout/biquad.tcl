if {![info exists transconductor_script]} {
    set transconductor_script layout/transconductor.tcl
}
if {![info exists biquad_gds]} {
    set biquad_gds build/layout/biquad.gds
}
source $transconductor_script

namespace eval biquad {
    variable wires {}
}

proc biquad::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc biquad::um {value} {
    return [format %.3fum [grid $value]]
}

proc biquad::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# met2 of the top, kept so that two nets never come closer than the spacing rule
proc biquad::metal2 {net x1 y1 x2 y2} {
    variable wires
    foreach entry $wires {
        lassign $entry other a1 b1 a2 b2
        if {$other ne $net && $x1 < $a2 + 0.14 && $a1 < $x2 + 0.14 && $y1 < $b2 + 0.14 && $b1 < $y2 + 0.14} {
            error "met2 of $net at $x1 $y1 $x2 $y2 runs into $other"
        }
    }
    lappend wires [list $net $x1 $y1 $x2 $y2]
    rect metal2 $x1 $y1 $x2 $y2
}

# whether a column of the top is clear of met2
proc biquad::free {x1 x2} {
    variable wires
    foreach entry $wires {
        lassign $entry other a1 b1 a2 b2
        if {$x1 < $a2 + 0.14 && $a1 < $x2 + 0.14} {
            return 0
        }
    }
    return 1
}

# met2 drop from y1 to a track at y2, with its via2 there
proc biquad::drop {net x y1 y2} {
    metal2 $net [expr {$x - 0.25}] [expr {min($y1, $y2)}] [expr {$x + 0.25}] [expr {max($y1, $y2)}]
    metal2 $net [expr {$x - 0.4}] [expr {$y2 - 0.4}] [expr {$x + 0.4}] [expr {$y2 + 0.4}]
    via via2 metal2 metal3 $x $y2 0.8
}

# met4 riser from a met2 pin to a met3 track, via2 and via3 stacked on the pin
proc biquad::riser {net x y1 y2} {
    via via2 metal2 metal3 $x $y1 0.8
    via via3 metal3 metal4 $x $y1 0.8
    rect metal4 [expr {$x - 0.4}] [expr {min($y1, $y2)}] [expr {$x + 0.4}] [expr {max($y1, $y2)}]
    via via3 metal3 metal4 $x $y2 0.8
}

# square via with its own landing on both metals
proc biquad::via {cut lower upper x y {size 0.6}} {
    set half [expr {$size / 2.0}]
    rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $cut [expr {$x - $half + 0.05}] [expr {$y - $half + 0.05}] [expr {$x + $half - 0.05}] [expr {$y + $half - 0.05}]
}

# magic refuses a second copy on top of the first, so each is generated at its own place
proc biquad::device {parent name type x y parameters} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$parameters
    select cell $name
    set definition [instance list celldef]
    select clear
    load $definition
    snap internal
    select top cell
    lassign [box values] llx lly
    load $parent
    select cell $name
    move to [expr {round($x * 200) + $llx}] [expr {round($y * 200) + $lly}]
    select clear
}

# pin centre of a cell, in the cell's own um
proc biquad::pin {cell name} {
    load $cell
    snap internal

    # findlabel misses in a freshly loaded child until the top cell is selected
    select top cell
    if {[catch {findlabel $name} message]} {
        error "cell $cell has no label $name: $message"
    }
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
}

proc biquad::size {cell} {
    load $cell
    snap internal
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# init switch: tgate with its enable buffer, inside a p+ ring at vss
# inverter and buffer sources reach their own tap rings, which form the supply rails
# pads on met2: vdd, vss and en on the left, a and b on the switch's source and drain
proc biquad::draw_tgate {} {
    cellname create tgate
    load tgate
    set buffer 3.0
    set switch 6.6
    set prow 3.6
    set small {w 0.42 l 0.15 nf 1 guard 1}
    set wide {w 1 l 0.5 nf 1 guard 1}

    # devices
    device tgate invn sky130_fd_pr__nfet_01v8 0 0 [concat $small {topc 1 botc 0 viagb 100}]
    device tgate invp sky130_fd_pr__pfet_01v8 0 $prow [concat $small {topc 0 botc 1 viagt 100}]
    device tgate bufn sky130_fd_pr__nfet_01v8 $buffer 0 [concat $small {topc 1 botc 0 viagb 100}]
    device tgate bufp sky130_fd_pr__pfet_01v8 $buffer $prow [concat $small {topc 0 botc 1 viagt 100}]
    device tgate swn sky130_fd_pr__nfet_01v8_lvt $switch 0 [concat $wide {topc 0 botc 1}]
    device tgate swp sky130_fd_pr__pfet_01v8_lvt $switch $prow [concat $wide {topc 1 botc 0}]

    # one well for the three pfets
    rect nwell -1.3 [expr {$prow - 1.42}] [expr {$switch + 1.23}] [expr {$prow + 1.42}]

    # rails from the tap rings
    rect metal1 -3.55 -0.955 [expr {$buffer + 0.765}] -0.725
    rect metal1 -2.55 [expr {$prow + 0.75}] [expr {$buffer + 0.765}] [expr {$prow + 0.98}]
    foreach x [list 0 $buffer] {
        rect metal1 [expr {$x - 0.335}] -0.725 [expr {$x - 0.105}] -0.365
        rect metal1 [expr {$x - 0.335}] [expr {$prow + 0.39}] [expr {$x - 0.105}] [expr {$prow + 0.75}]
    }

    # gates and drains of inverter and buffer
    set middle [expr {$prow / 2.0}]
    foreach x [list 0 $buffer] {
        rect metal1 [expr {$x - 0.145}] 0.215 [expr {$x + 0.145}] [expr {$prow - 0.235}]
        rect metal1 [expr {$x + 0.105}] -0.365 [expr {$x + 1.4}] 0.055
        rect metal1 [expr {$x + 0.105}] [expr {$prow - 0.03}] [expr {$x + 1.4}] [expr {$prow + 0.39}]
        rect metal1 [expr {$x + 1.1}] -0.365 [expr {$x + 1.4}] [expr {$prow + 0.39}]
    }

    # en into the inverter, with a diode to the substrate beside its pad, because the en track
    # of the level above runs for hundreds of microns on met3 to this one small gate
    # 1.6 um square, since the kit's table allows met3 ratios near 4400 only from 4.4 um2 of diode on the net
    rect metal1 -2.925 [expr {$middle - 0.15}] 0 [expr {$middle + 0.15}]
    set diode -2.75
    rect ndiode [expr {$diode - 0.8}] [expr {$middle - 0.8}] [expr {$diode + 0.8}] [expr {$middle + 0.8}]
    rect ndiodec [expr {$diode - 0.085}] [expr {$middle - 0.085}] [expr {$diode + 0.085}] [expr {$middle + 0.085}]
    rect locali [expr {$diode - 0.165}] [expr {$middle - 0.165}] [expr {$diode + 0.165}] [expr {$middle + 0.165}]
    rect mcon [expr {$diode - 0.085}] [expr {$middle - 0.085}] [expr {$diode + 0.085}] [expr {$middle + 0.085}]

    # enb to the buffer, and over the top on met2 to the pfet switch
    rect metal1 1.1 [expr {$middle - 0.15}] $buffer [expr {$middle + 0.15}]
    via via1 metal1 metal2 2.1 $middle 0.4
    set top [expr {$prow + 2.0}]
    rect metal2 1.95 $middle 2.25 [expr {$top + 0.15}]
    rect metal2 1.95 [expr {$top - 0.15}] [expr {$switch + 0.15}] [expr {$top + 0.15}]
    rect metal2 [expr {$switch - 0.15}] [expr {$prow + 1.4}] [expr {$switch + 0.15}] [expr {$top + 0.15}]
    rect metal1 [expr {$switch - 0.23}] [expr {$prow + 0.525}] [expr {$switch + 0.23}] [expr {$prow + 1.6}]
    via via1 metal1 metal2 $switch [expr {$prow + 1.4}] 0.4

    # enn under the bottom to the nfet switch
    set bottom -1.7
    set enn [expr {$buffer + 1.25}]
    rect metal1 [expr {$enn - 0.15}] [expr {$bottom - 0.15}] [expr {$enn + 0.15}] 0
    rect metal1 [expr {$enn - 0.15}] [expr {$bottom - 0.15}] [expr {$switch + 0.23}] [expr {$bottom + 0.15}]
    rect metal1 [expr {$switch - 0.23}] [expr {$bottom - 0.15}] [expr {$switch + 0.23}] -0.505

    # switch sources (a) and drains (b)
    set a [expr {$switch - 1.3}]
    set b [expr {$switch + 1.3}]
    rect metal1 [expr {$a - 0.15}] 0.155 [expr {$switch - 0.28}] 0.455
    rect metal1 [expr {$a - 0.15}] [expr {$prow - 0.48}] [expr {$switch - 0.28}] [expr {$prow - 0.18}]
    rect metal1 [expr {$a - 0.15}] 0.155 [expr {$a + 0.15}] [expr {$prow - 0.18}]
    rect metal1 [expr {$switch + 0.28}] 0.155 [expr {$b + 0.15}] 0.455
    rect metal1 [expr {$switch + 0.28}] [expr {$prow - 0.48}] [expr {$b + 0.15}] [expr {$prow - 0.18}]
    rect metal1 [expr {$b - 0.15}] 0.155 [expr {$b + 0.15}] [expr {$prow - 0.18}]

    # pads, 1 um apart so that a drop passes the next pad's via landing
    via via1 metal1 metal2 -3.3 -0.84 0.5
    via via1 metal1 metal2 -2.3 [expr {$prow + 0.865}] 0.5
    via via1 metal1 metal2 -1.3 $middle 0.5
    via via1 metal1 metal2 $a $middle 0.5
    via via1 metal1 metal2 $b $middle 0.5

    # p+ guard ring at vss
    set x1 -4.6
    set y1 -2.8
    set x2 [expr {$switch + 2.4}]
    set y2 [expr {$top + 1.0}]
    foreach {u1 v1 u2 v2} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect psubstratepdiff $u1 $v1 $u2 $v2
        set cx1 [expr {$u1 + 0.215}]
        set cy1 [expr {$v1 + 0.215}]
        set cx2 [expr {$u2 - 0.215}]
        set cy2 [expr {$v2 - 0.215}]
        rect psubstratepcontact $cx1 $cy1 $cx2 $cy2
        rect locali [expr {$u1 + 0.1}] [expr {$v1 + 0.1}] [expr {$u2 - 0.1}] [expr {$v2 - 0.1}]
    }
    rect metal1 -3.445 $y1 -3.155 -0.725
    rect mcon -3.385 [expr {$y1 + 0.215}] -3.215 [expr {$y1 + 0.385}]

    return [list a $a b $b en -1.3 vdd -2.3 vss -3.3 bottom $y1 top $y2 left $x1 right $x2]
}

# c1 (x) and c2 (y) units in a common-centroid array, top row first, inside a ring of dummies
# every interior row has an x channel on one side and a y channel on the other
# dummies tie their top plate to their own bottom-plate contact, so both plates sit at vss
# paint here only abuts the units, because paint over a unit's capm or contacts replaces them
proc biquad::draw_capacitors {} {
    # checkerboard with y on the centre unit, 27 y units on one colour and 24 x units with the four
    # corners as dummies on the other, so both nets are point-symmetric about the centre
    set pattern {}
    for {set row 0} {$row < 5} {incr row} {
        set line {}
        for {set column 0} {$column < 11} {incr column} {
            if {$row in {0 4} && $column in {0 10}} {
                lappend line d
            } else {
                lappend line [expr {($row + $column) % 2 ? "y" : "x"}]
            }
        }
        lappend pattern $line
    }
    set pitchx 32.5
    set pitchy 33.0
    set columns [expr {[llength [lindex $pattern 0]] + 2}]
    set rows [expr {[llength $pattern] + 2}]
    set half_x 15.93
    set half_y 15.2
    cellname create capacitors
    load capacitors

    # units
    set right [expr {2 * $half_x + ($columns - 1) * $pitchx}]
    set height [expr {2 * $half_y + ($rows - 1) * $pitchy}]
    set count 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set net d
            if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} {
                set net [lindex $pattern [expr {$rows - 2 - $row}] [expr {$column - 1}]]
            }
            set x [expr {$half_x + $column * $pitchx}]
            set y [expr {$half_y + $row * $pitchy}]
            device capacitors unit_${row}_$column sky130_fd_pr__cap_mim_m3_1 $x $y {w 30 l 30}
            incr count
            if {$net eq "d"} {
                rect metal4 [expr {$x + 14.075}] [expr {$y - 14.805}] [expr {$x + 15.43}] [expr {$y + 14.805}]
                continue
            }

            # stub to the channel of its net, above or below
            set channel [expr {($row % 2 == 0) == ($net eq "x") ? $row : $row + 1}]
            if {$channel == $row + 1} {
                rect metal4 [expr {$x - 12}] [expr {$y + 14.805}] [expr {$x - 2}] [expr {$y + 15.6}]
            } else {
                rect metal4 [expr {$x - 12}] [expr {$y - 15.6}] [expr {$x - 2}] [expr {$y - 14.805}]
            }
        }
    }

    # bottom plates joined in the gaps between units, with a strip below for the vss feed
    rect metal3 0 -3 $right 0
    for {set row 1} {$row < $rows} {incr row} {
        set y [expr {$row * $pitchy}]
        rect metal3 0 [expr {$y - $pitchy + 2 * $half_y}] $right $y
    }
    for {set column 1} {$column < $columns} {incr column} {
        set x [expr {$column * $pitchx}]
        rect metal3 [expr {$x - $pitchx + 2 * $half_x}] 0 $x $height
    }

    # channels between rows, x joined on the left and y on the right
    set joins [list x -3.0 -1.0 y [expr {$right + 1.6}] [expr {$right + 3.6}]]
    set top_x 0
    set top_y 0
    for {set channel 1} {$channel < $rows} {incr channel} {
        set base [expr {$half_y + ($channel - 1) * $pitchy + 15.5}]
        if {$channel % 2 == 0} {
            rect metal4 -3.0 $base [expr {$right + 0.6}] [expr {$base + 2.0}]
            set top_x [expr {$base + 2.0}]
        } else {
            rect metal4 -0.5 $base [expr {$right + 3.6}] [expr {$base + 2.0}]
            set top_y [expr {$base + 2.0}]
        }
    }
    rect metal4 -3.0 -3 -1.0 $top_x
    rect metal4 [expr {$right + 1.6}] -3 [expr {$right + 3.6}] $top_y

    return [list width $right height $height units $count x_join -2.0 y_join [expr {$right + 2.6}]]
}

# places a cell with its own origin at x y of the edit cell
proc biquad::place {parent cell name x y} {
    load $cell
    snap internal
    select top cell
    lassign [box values] llx lly
    load $parent
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    select cell $name
    move to [expr {round($x * 200) + $llx}] [expr {round($y * 200) + $lly}]
    select clear
}

proc biquad::draw_biquad {} {
    variable wires
    set wires {}
    drc off

    # cells
    draw_rct_matched
    draw_rct
    set switch [draw_tgate]
    set array [draw_capacitors]
    foreach cell {rct_matched rct} {
        foreach port {ib vcasn vcasp inp inr out} {
            set pins($cell,$port) [pin $cell $port]
        }
    }
    cellname create biquad
    load biquad

    # gm1 and gm2 side by side, then the two gm4 cells side by side with the two gm3 cells over them,
    # every cell with its pins up
    set gap 6.0
    set names {gm1 gm2 gm4 gm4b gm3 gm3b}
    foreach name $names cell {rct_matched rct_matched rct rct rct rct} {
        lassign [size $cell] width($name) height($name)
        set kind($name) $cell
    }
    set origin(gm1) 0.0
    set origin(gm2) [expr {$width(gm1) + $gap}]
    set origin(gm4) [expr {$origin(gm2) + $width(gm2) + $gap}]
    set origin(gm4b) [expr {$origin(gm4) + $width(gm4) + $gap}]
    set origin(gm3) $origin(gm4)
    set origin(gm3b) $origin(gm4b)
    foreach name {gm1 gm2 gm4 gm4b} {set bottom($name) 0.0}
    foreach name {gm3 gm3b} {set bottom($name) [expr {$height(gm4) + $gap}]}
    foreach name $names {
        place biquad $kind($name) $name $origin($name) $bottom($name)
        load biquad
    }
    set cells_right [expr {$origin(gm4b) + $width(gm4b)}]
    set cells_top [expr {max($height(gm1), $bottom(gm3) + $height(gm3))}]
    set connections {
        gm1 {ib ib_gm1 vcasn vcasn1 vcasp vcasp inp ve inr vt out x}
        gm2 {ib ib_gm2 vcasn vcasn1 vcasp vcasp inp vcm inr y out x}
        gm3 {ib ib_gm3 vcasn vcasn vcasp vcasp inp x inr vcm out y}
        gm3b {ib ib_gm3b vcasn vcasn vcasp vcasp inp x inr vcm out y}
        gm4 {ib ib_gm4 vcasn vcasn vcasp vcasp inp vcm inr y out y}
        gm4b {ib ib_gm4b vcasn vcasn vcasp vcasp inp vcm inr y out y}
    }

    # routing channel above the cells, one met3 track a net, vss lowest for the array's bottom plates
    set order {vss ve vt vdd ib_gm4b ib_gm4 ib_gm3b ib_gm3 ib_gm2 ib_gm1 vcasp vcasn1 vcasn init y x vcm}
    set base [expr {$cells_top + 3.0}]
    set index 0
    foreach net $order {
        set track($net) [expr {$base + 2.0 * $index}]
        set reach($net) {}
        incr index
    }
    set channel_top [expr {$base + 2.0 * ($index - 1)}]

    # pin drops on met2, and for the gm4 cells risers on met4 over the gm3 cells, which have no met3
    # or met4 of their own
    foreach {name map} $connections {

        # vdd 4 um in from the right end, clear of an out pin at the end
        set px [expr {$origin($name) + $width($name) - 4.0}]
        set py [expr {$bottom($name) + $height($name) - 1.5}]
        via via1 metal1 metal2 $px $py 0.8
        foreach {port net} [concat $map vdd vdd] {
            if {$port eq "vdd"} {
                set point [list [expr {$px - $origin($name)}] [expr {$py - $bottom($name)}]]
            } else {
                set point $pins($kind($name),$port)
            }
            lassign $point x y
            set x [expr {$x + $origin($name)}]
            set y [expr {$y + $bottom($name)}]
            if {$name in {gm4 gm4b}} {
                riser $net $x $y $track($net)
            } else {
                drop $net $x $y $track($net)
            }
            lappend reach($net) $x
        }
    }

    # capacitor array over gm1 and gm2 below the channel, clear of gm1's ve trunk at its left edge
    # the array's bottom plates form one vss sheet on met3, which lies between x and y on met4 and
    # the cells' met1 and met2, and nothing else in the core uses met3 or met4 there
    set array_width [dict get $array width]
    set array_height [dict get $array height]
    set array_x [expr {$origin(gm2) - $gap / 2.0 - $array_width / 2.0}]
    set array_y [expr {$height(gm1) - 1.0 - $array_height}]
    place biquad capacitors capacitors $array_x $array_y

    # x and y joins up to their tracks
    foreach {net join} [list x [dict get $array x_join] y [dict get $array y_join]] {
        set jx [expr {$array_x + $join}]
        rect metal4 [expr {$jx - 1.0}] $array_y [expr {$jx + 1.0}] [expr {$track($net) + 0.4}]
        via via3 metal3 metal4 $jx $track($net) 0.8
        lappend reach($net) $jx
    }

    # bottom plates to the vss track, beside the y join
    set sheet [expr {$array_x + $array_width + 6.0}]
    rect metal3 [expr {$array_x + $array_width}] [expr {$array_y - 3.0}] [expr {$sheet + 0.4}] $array_y
    rect metal3 [expr {$sheet - 0.4}] [expr {$array_y - 3.0}] [expr {$sheet + 0.4}] [expr {$track(vss) + 0.4}]
    lappend reach(vss) $sheet

    # init switches under the channel, over the array's x and y joins, in the strip that the taller
    # column of rct cells leaves above gm1 and gm2
    set switch_y [expr {$track(vss) - 0.4 - 1.5 - [dict get $switch top]}]
    if {$switch_y + [dict get $switch bottom] < max($height(gm1), $height(gm2)) + 1.5} {
        error "no room for the init switches above gm1 and gm2"
    }
    foreach {name node x step} [list initx x [expr {$array_x + 1.0 - [dict get $switch left]}] 1.0 \
            inity y [expr {$array_x + $array_width - 1.0 - [dict get $switch right]}] -1.0] {

        # slide the switch clear of the pin drops below it
        while {![free [expr {$x + [dict get $switch vss] - 0.25}] [expr {$x + [dict get $switch b] + 0.4}]]} {
            set x [expr {$x + $step}]
        }
        if {$x + [dict get $switch left] < $array_x || $x + [dict get $switch right] > $array_x + $array_width} {
            error "no room for switch $name over the capacitor array"
        }
        place biquad tgate $name $x $switch_y
        # a rises on met4, because a met2 drop from it would cross the switch's enb route
        foreach {pad net} [list a $node b vcm en init vdd vdd] {
            set px [expr {$x + [dict get $switch $pad]}]
            set py [expr {$switch_y + ($pad eq "vdd" ? 4.465 : 1.8)}]
            if {$pad eq "a"} {
                riser $net $px $py $track($net)
            } else {
                drop $net $px $py $track($net)
            }
            lappend reach($net) $px
        }
        set px [expr {$x + [dict get $switch vss]}]
        drop vss $px [expr {$switch_y - 0.84}] $track(vss)
        lappend reach(vss) $px
    }

    # vss: rails joined and taken up the right side to the vss track
    set strap [expr {$cells_right + 3.0}]
    set right [expr {$strap + 2.0}]
    set left -2.0
    foreach name {gm1 gm2 gm4} {
        rect metal1 [expr {$origin($name) + $width($name)}] 0 [expr {$origin($name) + $width($name) + $gap}] 3.0
    }
    rect metal1 [expr {$origin(gm3) + $width(gm3)}] $bottom(gm3) $origin(gm3b) [expr {$bottom(gm3) + 3.0}]
    rect metal1 $cells_right 0 $right 3.0
    rect metal1 $cells_right $bottom(gm3) [expr {$strap + 0.4}] [expr {$bottom(gm3) + 3.0}]
    via via1 metal1 metal2 $strap 1.5 0.8
    via via1 metal1 metal2 $strap [expr {$bottom(gm3) + 1.5}] 0.8
    drop vss $strap 1.5 $track(vss)
    lappend reach(vss) $strap

    # tracks, ve, vt and init from the left edge, the rest to the right edge
    # init leaves on the left because its track to the right edge would be 900 um of met3 to four
    # small gates, beyond what the switches' antenna diodes allow
    set west {ve vt init}
    foreach net $order {
        set xs [lsort -real $reach($net)]
        if {$net in $west} {
            rect metal3 $left [expr {$track($net) - 0.4}] [expr {[lindex $xs end] + 0.4}] [expr {$track($net) + 0.4}]
        } else {
            rect metal3 [expr {[lindex $xs 0] - 0.4}] [expr {$track($net) - 0.4}] $right [expr {$track($net) + 0.4}]
        }
    }

    # ports on the edges, in the order of the subcircuit
    set index 1
    foreach net {ve vt vcm x y init vcasn vcasn1 vcasp ib_gm1 ib_gm2 ib_gm3 ib_gm3b ib_gm4 ib_gm4b vdd vss} {
        if {$net eq "vss"} {
            box [um [expr {$right - 1.0}]] [um 0] [um $right] [um 3.0]
            label vss e metal1
        } elseif {$net in $west} {
            box [um $left] [um [expr {$track($net) - 0.4}]] [um [expr {$left + 0.8}]] [um [expr {$track($net) + 0.4}]]
            label $net w metal3
        } else {
            box [um [expr {$right - 0.8}]] [um [expr {$track($net) - 0.4}]] [um $right] [um [expr {$track($net) + 0.4}]]
            label $net e metal3
        }
        port make $index
        incr index
    }
    select clear
}

biquad::draw_biquad
load biquad
file mkdir [file dirname $biquad_gds]
gds write $biquad_gds
quit -noprompt
