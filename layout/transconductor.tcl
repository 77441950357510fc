
namespace eval transconductor {
    variable shapes {}
    variable units
    variable groups
    variable channels
    variable tracks
    variable cellname ""
    variable members
    variable contact_pitch 1.7
}

proc transconductor::fmt {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc transconductor::rect {layer net x1 y1 x2 y2} {
    variable shapes
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
    if {$layer in {metal1 metal2 locali}} {
        lappend shapes [list $layer $net [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]]
    }
}

proc transconductor::via1 {net x y} {
    rect metal1 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 $net [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc transconductor::mcon {net x y} {
    rect locali $net [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 $net [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon $net [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# tap and ring contacts as single cuts at a wide pitch, because a continuous strip becomes one cut
# every 0.34 um and the flat core then takes minutes to read into magic for every check
proc transconductor::contact_line {contact net x0 y0 x1 y1} {
    variable contact_pitch
    set length [expr {max($x1 - $x0, $y1 - $y0)}]
    set count [expr {int(floor($length / $contact_pitch)) + 1}]
    set step [expr {$count > 1 ? $length / ($count - 1) : 0}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {round(($x1 > $x0 ? $x0 + $k * $step : $x0) * 200) / 200.0}]
        set y [expr {round(($y1 > $y0 ? $y0 + $k * $step : $y0) * 200) / 200.0}]
        rect $contact $net [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

proc transconductor::begin {name} {
    variable shapes
    variable units
    variable groups
    variable channels
    variable tracks
    variable cellname
    set shapes {}
    array unset units
    array unset groups
    array unset channels
    array unset tracks
    variable members
    array unset members
    set cellname $name
    if {[lsearch [cellname list allcells] $name] >= 0} {
        error "cell $name exists already"
    }
    cellname create $name
    load $name
    variable saved [list [snap list] [drc status]]
    drc off
    snap internal
}

# gate heads sit this far beyond the diffusion
proc transconductor::head_offset {device} {
    return [expr {[string match *pfet* $device] ? 0.235 : 0.19}]
}

# the generator centres each device, and its strips sit at a pitch of l plus 0.29 um (0.33 um
# below l 0.2 um, where the gate heads alternate between top and bottom)
# the instance box in Magic holds diffusion, poly and well but not the implants that the GDS
# gains, so each instance is measured after it is placed
proc transconductor::place {name device w l nf x y nets} {
    variable units
    variable shapes
    set pitch [expr {$l < 0.2 ? $l + 0.33 : $l + 0.29}]
    set diffwidth [expr {$nf * $pitch + 0.29}]
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    # source and drain contacts over 5 um in the middle of each strip, or over a fifth of it where
    # that is longer (the generator's least), with local interconnect along the whole strip: the
    # currents are nanoamperes, and full contacts made the flat core take minutes to read for every check
    set coverage [expr {min(100, int(ceil(500.0 / $w)))}]
    magic::gencell sky130::$device $name w $w l $l nf $nf guard 0 viagate 0 viasrc 0 viadrn 0 topc 1 botc 1 \
        diffcov $coverage
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    set x0 [expr {$bx0 * 0.005}]
    set y0 [expr {$by0 * 0.005}]
    set x1 [expr {$bx1 * 0.005}]
    set y1 [expr {$by1 * 0.005}]
    if {$x1 - $x0 < $diffwidth - 0.011 || $x1 - $x0 > $diffwidth + 1.0 || $y1 - $y0 < $w} {
        error "$name: generator drew [expr {$x1 - $x0}] x [expr {$y1 - $y0}] um for a diffusion $diffwidth um wide"
    }
    if {[llength $nets] != $nf + 1} {
        error "$name: [llength $nets] strip nets for $nf fingers"
    }
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set strips {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$cx - $diffwidth / 2.0 + 0.145 + $k * $pitch}]
        lappend strips $xs
        if {$k < $nf} {lappend gates [expr {$xs + $pitch / 2.0}]}
    }
    set dtop [expr {$cy + $w / 2.0}]
    set dbot [expr {$cy - $w / 2.0}]
    set units($name) [dict create x0 $x0 y0 $y0 x1 $x1 y1 $y1 cx $cx cy $cy w $w l $l nf $nf \
        strips $strips gates $gates nets $nets dtop $dtop dbot $dbot device $device \
        dleft [expr {$cx - $diffwidth / 2.0}] dright [expr {$cx + $diffwidth / 2.0}] \
        head [head_offset $device]]
    foreach xs $strips net $nets {
        rect locali $net [expr {$xs - 0.085}] [expr {$dbot - 0.02}] [expr {$xs + 0.085}] [expr {$dtop + 0.02}]
    }
    return $x1
}

proc transconductor::unit {name key} {
    variable units
    return [dict get $units($name) $key]
}

# a row of units placed left to right with their bottoms aligned
# a number in the list is extra space, and {tap p|n} is a tap column as tall as the row's first device
proc transconductor::row {rowname x y gap specs} {
    variable members
    set right $x
    set members($rowname) {}
    set height 0
    set count 0
    foreach spec $specs {
        if {[llength $spec] == 1} {
            set x [expr {$x + $spec}]
            continue
        }
        if {[lindex $spec 0] eq "tap"} {
            set name ${rowname}_tap[incr count]
            set ytap [expr {$y + $bottom}]
            set tall [expr {[llength $spec] > 2 ? [lindex $spec 2] : $height}]
            set right [tap_column $name [lindex $spec 1] $x $ytap [expr {$ytap + $tall}]]
        } else {
            lassign $spec name device w l nf nets
            set right [place $name $device $w $l $nf $x $y $nets]
            if {$height == 0} {
                set height $w
                set bottom [expr {[unit $name dbot] - $y}]
            }
        }
        lappend members($rowname) $name
        set x [expr {$right + $gap}]
    }
    return $right
}

# tap column beside tall devices, so that every diffusion lies within 15 um of a tap
proc transconductor::tap_column {name kind x y0 y1} {
    variable units
    variable shapes
    set net [expr {$kind eq "p" ? "vss" : "vdd"}]
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set xs [expr {$x + 0.3}]
    rect $diff $net $x $y0 [expr {$x + 0.6}] $y1
    rect locali $net [expr {$xs - 0.185}] [expr {$y0 + 0.1}] [expr {$xs + 0.185}] [expr {$y1 - 0.1}]
    contact_line $contact $net $xs [expr {$y0 + 0.285}] $xs [expr {$y1 - 0.285}]
    contact_line mcon $net $xs [expr {$y0 + 0.285}] $xs [expr {$y1 - 0.285}]
    rect metal1 $net [expr {$xs - 0.115}] [expr {$y0 + 0.14}] [expr {$xs + 0.115}] [expr {$y1 - 0.14}]
    set units($name) [dict create x0 $x y0 $y0 x1 [expr {$x + 0.6}] y1 $y1 cx $xs \
        cy [expr {($y0 + $y1) / 2.0}] w [expr {$y1 - $y0}] l 0 nf 0 strips [list $xs] gates {} \
        nets [list $net] dtop [expr {$y1 - 0.14}] dbot [expr {$y0 + 0.14}] device tap \
        dleft $x dright [expr {$x + 0.6}] head 0]
    return [expr {$x + 0.6}]
}

proc transconductor::members {rowname} {
    variable members
    return $members($rowname)
}

proc transconductor::row_top {names} {
    set top -1e9
    foreach name $names {set top [expr {max($top, [unit $name y1])}]}
    return $top
}

# gate straps on li over the heads of a group of units
proc transconductor::strap {group net side names} {
    variable groups
    set first [lindex $names 0]
    set last [lindex $names end]
    set x0 [expr {[unit $first dleft] + 0.1}]
    set x1 [expr {[unit $last dright] - 0.1}]
    set alternate [expr {[unit $first l] < 0.2}]
    set sides [expr {$alternate ? {top bottom} : [list $side]}]
    set ys {}
    foreach s $sides {
        set head [unit $first head]
        if {$s eq "top"} {
            set yb [expr {[unit $first dtop] + $head}]
            set yt [expr {$yb + 0.37}]
        } else {
            set yt [expr {[unit $first dbot] - $head}]
            set yb [expr {$yt - 0.37}]
        }
        dict set ys $s [expr {($yb + $yt) / 2.0}]
        rect locali $net $x0 $yb $x1 $yt
    }
    if {$alternate} {
        # both head rows joined by a bar beside the group
        if {$side eq "left"} {
            set bx [expr {[unit $first dleft] - 0.5}]
        } else {
            set bx [expr {[unit $last dright] + 0.5}]
        }
        rect locali $net [expr {$bx - 0.15}] [expr {[dict get $ys bottom] - 0.185}] \
            [expr {$bx + 0.15}] [expr {[dict get $ys top] + 0.185}]
        rect locali $net [expr {min($bx, $x0)}] [expr {[dict get $ys bottom] - 0.185}] \
            [expr {max($bx, $x1)}] [expr {[dict get $ys bottom] + 0.185}]
        rect locali $net [expr {min($bx, $x0)}] [expr {[dict get $ys top] - 0.185}] \
            [expr {max($bx, $x1)}] [expr {[dict get $ys top] + 0.185}]
        dict set ys bar $bx
    }
    set groups($group) [dict create net $net ys $ys names $names]
}

proc transconductor::strap_y {group side} {
    variable groups
    return [dict get $groups($group) ys $side]
}

proc transconductor::strap_bar {group} {
    variable groups
    return [dict get $groups($group) ys bar]
}

# channels of met2 tracks between rows
# the lower half serves the row below and the upper half the row above, so strips from the two
# rows never meet on met1
proc transconductor::channel {name y lower upper} {
    variable channels
    set i 0
    foreach half {lower upper} nets [list $lower $upper] {
        foreach net $nets {
            dict set channels($name) $half $net [expr {$y + 0.45 + $i * 0.6}]
            incr i
        }
    }
    return [expr {$y + 0.6 + $i * 0.6}]
}

proc transconductor::track_y {channel half net} {
    variable channels
    if {![dict exists $channels($channel) $half $net]} {
        error "no track $net in the $half half of $channel"
    }
    return [dict get $channels($channel) $half $net]
}

proc transconductor::track_x {channel half net x} {
    variable tracks
    set key [list $channel $half $net]
    if {[info exists tracks($key)]} {
        lassign $tracks($key) lo hi
        set tracks($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set tracks($key) [list $x $x]
    }
}

# source and drain strips are li over their whole length and reach met1 only near the end
# where they leave the device, which keeps the coupling between neighbouring strips low
proc transconductor::strip_exit {name k up} {
    set xs [lindex [unit $name strips] $k]
    set net [lindex [unit $name nets] $k]
    if {$up} {
        set edge [unit $name dtop]
        rect mcon $net [expr {$xs - 0.085}] [expr {$edge - 1.2}] [expr {$xs + 0.085}] [expr {$edge - 0.2}]
        rect metal1 $net [expr {$xs - 0.115}] [expr {$edge - 1.26}] [expr {$xs + 0.115}] $edge
    } else {
        set edge [unit $name dbot]
        rect mcon $net [expr {$xs - 0.085}] [expr {$edge + 0.2}] [expr {$xs + 0.085}] [expr {$edge + 1.2}]
        rect metal1 $net [expr {$xs - 0.115}] $edge [expr {$xs + 0.115}] [expr {$edge + 1.26}]
    }
}

# strip k of a unit run on met1 to its track, up into the lower half of the channel above
# or down into the upper half of the channel below
proc transconductor::strip {name k channel} {
    set xs [lindex [unit $name strips] $k]
    set net [lindex [unit $name nets] $k]
    if {[unit $name device] ne "tap"} {strip_exit $name $k [expr {[channel_bottom $channel] > [unit $name cy]}]}
    if {[channel_bottom $channel] > [unit $name cy]} {
        set y [track_y $channel lower $net]
        rect metal1 $net [expr {$xs - 0.115}] [unit $name dtop] [expr {$xs + 0.115}] $y
        via1 $net $xs $y
        track_x $channel lower $net $xs
    } else {
        set y [track_y $channel upper $net]
        rect metal1 $net [expr {$xs - 0.115}] $y [expr {$xs + 0.115}] [unit $name dbot]
        via1 $net $xs $y
        track_x $channel upper $net $xs
    }
}

# every strip of a unit whose net the channel carries
proc transconductor::strips {name channel} {
    variable channels
    set half [expr {[channel_bottom $channel] > [unit $name cy] ? "lower" : "upper"}]
    set k 0
    foreach net [unit $name nets] {
        if {[dict exists $channels($channel) $half $net]} {
            strip $name $k $channel
        }
        incr k
    }
}

proc transconductor::channel_bottom {channel} {
    variable channels
    set y 1e9
    foreach half [dict keys $channels($channel)] {
        foreach value [dict values [dict get $channels($channel) $half]] {set y [expr {min($y, $value)}]}
    }
    return $y
}

# strip run to a rail on met1
proc transconductor::strip_rail {name k yrail} {
    set xs [lindex [unit $name strips] $k]
    set net [lindex [unit $name nets] $k]
    if {[unit $name device] ne "tap"} {strip_exit $name $k [expr {$yrail > [unit $name dtop]}]}
    if {$yrail > [unit $name dtop]} {
        rect metal1 $net [expr {$xs - 0.115}] [unit $name dtop] [expr {$xs + 0.115}] $yrail
    } else {
        rect metal1 $net [expr {$xs - 0.115}] $yrail [expr {$xs + 0.115}] [unit $name dbot]
    }
}

# via from a strip straight up to a track that crosses the device
proc transconductor::strip_tap {name k channel half} {
    set xs [lindex [unit $name strips] $k]
    set net [lindex [unit $name nets] $k]
    set y [track_y $channel $half $net]
    if {$y < [unit $name dbot] + 0.2 || $y > [unit $name dtop] - 0.2} {
        error "$name: track $net at $y misses strip $k"
    }
    mcon $net $xs $y
    via1 $net $xs $y
    track_x $channel $half $net $xs
}

# gate tied to a strip of the same net where the strip crosses the strap
proc transconductor::tie {group side name k} {
    variable groups
    set xs [lindex [unit $name strips] $k]
    set net [dict get $groups($group) net]
    if {[lindex [unit $name nets] $k] ne $net} {error "$name strip $k is not $net"}
    mcon $net $xs [strap_y $group $side]
}

# gate riser on met1 from a strap to a track
proc transconductor::riser {group side x channel {half ""}} {
    variable groups
    set net [dict get $groups($group) net]
    set ys [strap_y $group $side]
    if {$half eq ""} {set half [expr {$side eq "top" ? "lower" : "upper"}]}
    set yt [track_y $channel $half $net]
    mcon $net $x $ys
    rect metal1 $net [expr {$x - 0.13}] [expr {min($ys, $yt)}] [expr {$x + 0.13}] [expr {max($ys, $yt)}]
    via1 $net $x $yt
    track_x $channel $half $net $x
}

# vertical met1 line joining tracks of one net
proc transconductor::link {net x points} {
    set ylo 1e9
    set yhi -1e9
    foreach point $points {
        lassign $point channel half
        set y [track_y $channel $half $net]
        set ylo [expr {min($ylo, $y)}]
        set yhi [expr {max($yhi, $y)}]
        via1 $net $x $y
        track_x $channel $half $net $x
    }
    rect metal1 $net [expr {$x - 0.2}] $ylo [expr {$x + 0.2}] $yhi
    return [list $ylo $yhi]
}

proc transconductor::draw_tracks {} {
    variable tracks
    foreach key [array names tracks] {
        lassign $key channel half net
        lassign $tracks($key) lo hi
        set y [track_y $channel $half $net]
        rect metal2 $net [expr {$lo - 0.16}] [expr {$y - 0.16}] [expr {$hi + 0.16}] [expr {$y + 0.16}]
    }
}

# tap rings: diffusion, contact and li frames, each side given as its outer box
# one checkerboard row of the pmos mirror, m27 where (row + column) % 2 equals parity, dummies at both ends
# every unit has its source on the left, so m27 and m28 carry current in one direction
proc transconductor::mirror_row_specs {r count w l parity} {
    set pfet sky130_fd_pr__pfet_01v8
    set specs [list [list p${r}_d0 $pfet $w $l 1 {vdd vdd}]]
    for {set c 0} {$c < $count} {incr c} {
        if {($r + $c) % 2 == $parity} {
            lappend specs {tap n} [list m27_${r}_$c $pfet $w $l 1 {vdd qp}]
        } else {
            lappend specs {tap n} [list m28_${r}_$c $pfet $w $l 1 {vdd hp}]
        }
    }
    lappend specs {tap n} [list p${r}_d1 $pfet $w $l 1 {vdd vdd}]
    return $specs
}

proc transconductor::frame {layer net x0 y0 x1 y1 width} {
    rect $layer $net $x0 $y0 $x1 [expr {$y0 + $width}]
    rect $layer $net $x0 [expr {$y1 - $width}] $x1 $y1
    rect $layer $net $x0 $y0 [expr {$x0 + $width}] $y1
    rect $layer $net [expr {$x1 - $width}] $y0 $x1 $y1
}

proc transconductor::ring {kind net x0 y0 x1 y1} {
    if {$kind eq "p"} {
        set diff psd
        set contact psc
    } else {
        set diff nsd
        set contact nsc
        box [fmt [expr {$x0 - 0.4}]]um [fmt [expr {$y0 - 0.4}]]um [fmt [expr {$x1 + 0.4}]]um [fmt [expr {$y1 + 0.4}]]um
        paint nwell
    }
    frame $diff $net $x0 $y0 $x1 $y1 0.6
    frame locali $net [expr {$x0 + 0.115}] [expr {$y0 + 0.115}] [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] 0.37
    set u0 [expr {$x0 + 0.3}]
    set v0 [expr {$y0 + 0.3}]
    set u1 [expr {$x1 - 0.3}]
    set v1 [expr {$y1 - 0.3}]
    contact_line $contact $net $u0 $v0 $u1 $v0
    contact_line $contact $net $u0 $v1 $u1 $v1
    contact_line $contact $net $u0 [expr {$v0 + $transconductor::contact_pitch}] $u0 [expr {$v1 - $transconductor::contact_pitch}]
    contact_line $contact $net $u1 [expr {$v0 + $transconductor::contact_pitch}] $u1 [expr {$v1 - $transconductor::contact_pitch}]
}

# ring side under a met1 rail, tied every few microns
proc transconductor::ring_tie {net x0 x1 y} {
    for {set x [expr {$x0 + 1.0}]} {$x < $x1 - 0.5} {set x [expr {$x + 3.0}]} {
        mcon $net $x $y
    }
}

proc transconductor::pin {net x y top} {
    via1 $net $x $y
    rect metal2 $net [expr {$x - 0.5}] [expr {$y - 0.16}] [expr {$x + 0.5}] $top
    box [fmt [expr {$x - 0.5}]]um [fmt [expr {$top - 1.0}]]um [fmt [expr {$x + 0.5}]]um [fmt $top]um
    label $net c metal2
}

proc transconductor::rail_pin {net x0 y0 x1 y1} {
    rect metal1 $net $x0 $y0 $x1 $y1
    box [fmt $x0]um [fmt $y0]um [fmt $x1]um [fmt $y1]um
    label $net c metal1
}

proc transconductor::ports {order} {
    set index 1
    foreach net $order {
        select clear
        set found [catch {findlabel $net} message]
        if {$found} {error "no label $net: $message"}
        port make $index
        incr index
    }
}

# own net check of drawn shapes: different nets on one layer may not touch or come closer
# than the layer's spacing, since a short between them is invisible to drc
proc transconductor::check {} {
    variable shapes
    array set space {metal1 0.139 metal2 0.139 locali 0.169}
    set faults {}
    foreach layer {metal1 metal2 locali} {
        set list {}
        foreach shape $shapes {
            if {[lindex $shape 0] eq $layer} {lappend list [lrange $shape 1 end]}
        }
        set list [lsort -real -index 1 $list]
        set count [llength $list]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $list $i] net ax0 ay0 ax1 ay1
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                lassign [lindex $list $j] other bx0 by0 bx1 by1
                if {$bx0 >= $ax1 + $space($layer)} break
                if {$net eq $other} continue
                if {$bx1 + $space($layer) <= $ax0 || $by0 >= $ay1 + $space($layer) || $by1 + $space($layer) <= $ay0} continue
                lappend faults "$layer $net ($ax0 $ay0 $ax1 $ay1) against $other ($bx0 $by0 $bx1 $by1)"
            }
        }
    }
    return $faults
}

proc transconductor::finish {order} {
    variable cellname
    draw_tracks
    ports $order
    set faults [check]
    foreach fault [lrange $faults 0 20] {puts "net fault: $fault"}
    if {[llength $faults] > 0} {
        error "$cellname: [llength $faults] shapes of different nets touch"
    }
    select clear
    variable saved
    lassign $saved snapping checking
    snap $snapping
    if {$checking} {drc on}
}

# sink units alternating p and r, mirrored about the diode, so both sides share its centroid
proc transconductor::sink_order {units} {
    set half [expr {$units / 2}]
    set order {}
    for {set k 1} {$k <= $half} {incr k} {
        lappend order sp$k {vss tp} sr$k {vss tr}
    }
    lappend order bd {vss ib}
    for {set k [expr {$half + 1}]} {$k <= $units} {incr k} {
        lappend order sr$k {tr vss} sp$k {tp vss}
    }
    return $order
}

# follower sinks and followers inside the p ring, then the pmos cascodes inside the n ring,
# the same in both cells
proc transconductor::follower_rows {xrow y right units} {
    variable nfet
    variable pfet
    variable native
    set specs [list [list dc0 $nfet 4 8 1 {vss vss}] {tap p}]
    foreach {name nets} [sink_order $units] {
        lappend specs [list $name $nfet 4 8 1 $nets] {tap p}
    }
    lappend specs [list dc1 $nfet 4 8 1 {vss vss}] 2.0 \
        [list df0 $native 25 0.9 1 {vss vss}] {tap p 25} \
        [list fpa $native 25 0.9 2 {vdd tp vdd}] {tap p 25} \
        [list fr $native 25 0.9 4 {vdd tr vdd tr vdd}] {tap p 25} \
        [list fpb $native 25 0.9 2 {vdd tp vdd}] {tap p 25} \
        [list df1 $native 25 0.9 1 {vss vss}]
    set right [expr {max($right, [row rowc $xrow $y 1.2 $specs])}]
    set rowc_top [row_top {dc0 df0}]
    set pring_y1 [expr {$rowc_top + 1.1}]
    set ch3 [channel ch3 [expr {$pring_y1 + 0.4}] {ib inp inr vdd} {vdd vcasp pgate out}]

    # pmos cascodes
    set nring_y0 [expr {$ch3 + 0.6}]
    set y [expr {$nring_y0 + 2.1}]
    set right [expr {max($right, [row rowd $xrow $y 1.2 [list \
        [list dd0 $pfet 40 8 1 {vdd vdd}] {tap n} \
        [list m37a $pfet 40 8 1 {qp pgate}] {tap n} \
        [list m38a $pfet 40 8 1 {hp out}] {tap n} \
        [list m38b $pfet 40 8 1 {out hp}] {tap n} \
        [list m37b $pfet 40 8 1 {pgate qp}] {tap n} \
        [list dd1 $pfet 40 8 1 {vdd vdd}]]])}]
    return [list $right $pring_y1 $ch3 $nring_y0]
}

proc draw_rct {} {
    namespace eval transconductor {
        begin rct
        set nfet sky130_fd_pr__nfet_01v8
        set pfet sky130_fd_pr__pfet_01v8
        set native sky130_fd_pr__nfet_03v3_nvt
        set sinks 2

        # trunks and pins, left to right
        set xvdd 1.0
        array set xtrunk {ib 2.5 vcasn 4.0 vcasp 5.5 inp 7.0 inr 8.5}
        set ringx0 10.5
        set xrow 16.0

        # series mirrors in four rows of 20/20 units, one chain position a row with the bottom units
        # lowest, and each mirror once in every column, so the four share one centroid
        set y 4.5
        set right [mirror_row rowm1 $xrow $y {m16pb m26rb m26pb m16rb} 20]
        set lows {m16p_low m16r_low m26p_low m26r_low}
        set middles {m16p_2 m16r_2 m26p_2 m26r_2}
        set highs {m16p_1 m16r_1 m26p_1 m26r_1}
        set cm1 [channel cm1 [expr {[row_top [members rowm1]] + 0.4}] [concat $lows sp sr] [concat vss $lows sp sr]]
        set right [expr {max($right, [mirror_row rowm2 $xrow [expr {$cm1 + 0.4}] {m26pd m16rd m16pd m26rd} 20])}]
        set cm2 [channel cm2 [expr {[row_top [members rowm2]] + 0.4}] $middles $middles]
        set right [expr {max($right, [mirror_row rowm3 $xrow [expr {$cm2 + 0.4}] {m26rc m16pc m16rc m26pc} 20])}]
        set cm3 [channel cm3 [expr {[row_top [members rowm3]] + 0.4}] [concat vss $highs sp sr] [concat vss $highs]]
        set right [expr {max($right, [mirror_row rowm4 $xrow [expr {$cm3 + 0.4}] {m16r m26p m26r m16p} 20])}]
        set rowa_top [row_top [members rowm4]]
        set ch1 [channel ch1 [expr {$rowa_top + 0.4}] {sp sr np nr} {vss sp sr np nr}]

        # input stacks and output cascodes, with tap columns after the fourth and eighth stack unit
        # both sides in the same number of units, for equal strips on sp and sr and on np and nr
        set y [expr {$ch1 + 0.4}]
        set p2 {sp tp sp}
        set p4 {sp tp sp tp sp}
        set r2 {sr tr sr}
        set r4 {sr tr sr tr sr}
        set specs [list [list db0 $nfet 100 0.15 2 {vss vss vss}]]
        set stack {}
        set index 0
        foreach {side fingers} {p 2 r 4 p 4 r 4 p 4 r 2 r 2 p 4 r 4 p 4 r 4 p 2} {
            set name m15[incr count($side)]$side
            lappend stack $name
            lappend specs [list $name $nfet 100 0.15 $fingers [set $side$fingers]]
            if {[incr index] in {4 8}} {lappend specs {tap p}}
        }
        lappend specs [list db1 $nfet 100 0.15 2 {vss vss vss}] {tap p} [list db2 $nfet 100 4 1 {vss vss}]
        set cascode {}
        foreach {side fingers nets} {p 4 {np pgate np pgate np} r 4 {nr out nr out nr} r 4 {nr out nr out nr} p 4 {np pgate np pgate np}} {
            set name m36[incr count36($side)]$side
            lappend cascode $name
            lappend specs {tap p} [list $name $nfet 100 4 $fingers $nets]
        }
        lappend specs {tap p} [list db3 $nfet 100 4 1 {vss vss}]
        set right [expr {max($right, [row rowb $xrow $y 1.2 $specs])}]
        set rowb_top [row_top [concat db0 $stack $cascode]]
        set ch2 [channel ch2 [expr {$rowb_top + 0.4}] {tp tr pgate out vcasn} {tp tr vss}]

        # follower sinks and followers, pmos cascodes
        lassign [follower_rows $xrow [expr {$ch2 + 0.4}] $right $sinks] right pring_y1 ch3 nring_y0
        set rowd_top [row_top {dd0}]

        # pmos mirror above the cascodes, m27 and m28 as eight 62.5/12 units each in two
        # checkerboard rows on a shared gate band, strips of the lower row down and the upper row up
        set ypmos [channel ch4 [expr {$rowd_top + 0.4}] {qp hp vdd} {vdd qp hp}]
        for {set r 1} {$r <= 2} {incr r} {
            set specs [mirror_row_specs $r 8 62.5 12 1]
            set right [expr {max($right, [row rowp$r $xrow [expr {$ypmos + 0.4}] 1.2 $specs])}]
            set top [row_top [members rowp$r]]
            set ypmos [expr {$r == 1 ? $top + 1.6 : [channel cp2 [expr {$top + 0.4}] {vdd qp hp pgate} {}]}]
        }
        set nring_y1 [expr {$ypmos + 0.9}]

        # links beside the left block, pgate and out on the right
        set ringx1 [expr {$right + 2.5}]
        set xpgate [expr {$ringx1 + 1.5}]
        set xout [expr {$xpgate + 1.5}]
        set height [expr {$nring_y1 + 2.3}]
        set width [expr {$xout + 2.0}]
        set yrail_vdd [expr {$height - 3.0}]
        set ypin [expr {$yrail_vdd - 0.6}]

        # gates
        mirror_gates rowm1 top cm1 lower bottom
        mirror_gates rowm2 bottom cm1 upper bottom
        mirror_gates rowm3 top cm3 lower top
        mirror_gates rowm4 top ch1 lower bottom
        foreach dummy {db2 db3 dc0 dc1 df0 df1} {
            strap g$dummy vss bottom $dummy
            tie g$dummy bottom $dummy 0
        }
        strap gdb0 vss left db0
        tie gdb0 bottom db0 0
        strap gdb1 vss right db1
        tie gdb1 bottom db1 0
        strap g15 vcasn left $stack
        riser g15 top [strap_bar g15] ch2
        strap g36 vcasn top $cascode
        riser g36 top [lindex [unit [lindex $cascode 0] gates] 0] ch2
        strap gsink ib top [list sp1 bd sp$sinks]
        tie gsink top bd 1
        strap gfpa inp top fpa
        riser gfpa top [lindex [unit fpa gates] 0] ch3
        strap gfpb inp top fpb
        riser gfpb top [lindex [unit fpb gates] 1] ch3
        strap gfr inr top fr
        riser gfr top [lindex [unit fr gates] 1] ch3
        strap g37 vcasp bottom {m37a m38a m38b m37b}
        riser g37 bottom [lindex [unit m37a gates] 0] ch3
        foreach dummy {dd0 dd1} {
            strap g$dummy vdd bottom $dummy
            tie g$dummy bottom $dummy 0
        }

        # gate band of the pmos mirror between its rows, with risers up through the upper row
        set lower_units [lrange [members rowp1] 2 end-2]
        set upper_units [lrange [members rowp2] 2 end-2]
        set yb [expr {[unit [lindex $lower_units 0] dtop] + 0.235}]
        set yt [expr {[unit [lindex $upper_units 0] dbot] - 0.235}]
        rect locali pgate [expr {[unit [lindex $lower_units 0] dleft] + 0.1}] $yb \
            [expr {[unit [lindex $lower_units end] dright] - 0.1}] $yt
        set groups(band) [dict create net pgate ys [dict create top [expr {($yb + $yt) / 2.0}]] names {}]
        foreach name [list [lindex $upper_units 0] [lindex $upper_units end]] {
            riser band top [lindex [unit $name gates] 0] cp2 lower
        }
        foreach dummy {p1_d0 p1_d1} {
            strap g$dummy vdd bottom $dummy
            tie g$dummy bottom $dummy 0
        }
        foreach dummy {p2_d0 p2_d1} {
            strap g$dummy vdd top $dummy
            tie g$dummy top $dummy 0
        }

        # sources and drains
        foreach name [members rowm1] {
            strips $name cm1
            set k 0
            foreach net [unit $name nets] {
                if {$net eq "vss"} {strip_rail $name $k 2.0}
                incr k
            }
        }
        foreach name [members rowm2] {
            strips $name cm1
            strips $name cm2
        }
        foreach name [members rowm3] {
            strips $name cm2
            strips $name cm3
        }
        foreach name [members rowm4] {
            strips $name cm3
            strips $name ch1
        }
        foreach name [members rowb] {
            strips $name ch1
            strips $name ch2
        }
        foreach name [members rowc] {
            strips $name ch2
            strips $name ch3
        }
        foreach name [members rowd] {
            strips $name ch3
            strips $name ch4
        }
        foreach name [members rowp1] {strips $name ch4}
        foreach name [members rowp2] {strips $name cp2}

        # links between channel halves, the chain nodes of each channel beside np and nr
        set x [expr {$ringx0 + 1.3}]
        foreach net {sp sr} {
            link $net $x {{cm1 lower} {cm1 upper} {cm3 lower} {ch1 lower} {ch1 upper}}
            set x [expr {$x + 0.6}]
        }
        foreach net {np nr} {
            link $net $x {{ch1 lower} {ch1 upper}}
            set x [expr {$x + 0.6}]
        }
        foreach channel {cm1 cm2 cm3} nets [list $lows $middles $highs] {
            set x [expr {$ringx0 + 2.5}]
            foreach net $nets {
                link $net $x [list [list $channel lower] [list $channel upper]]
                set x [expr {$x + 0.6}]
            }
        }
        set x [expr {$ringx0 + 1.3}]
        foreach net {tp tr} {
            link $net $x [list [list ch2 lower] [list ch2 upper]]
            set x [expr {$x + 0.6}]
        }
        set x [expr {$ringx0 + 1.3}]
        foreach net {qp hp} {
            link $net $x {{ch4 lower} {ch4 upper} {cp2 lower}}
            set x [expr {$x + 0.6}]
        }
        link pgate $xpgate {{ch2 lower} {ch3 upper} {cp2 lower}}
        lassign [link out $xout [list [list ch2 lower] [list ch3 upper]]] low high
        rect metal1 out [expr {$xout - 0.2}] $high [expr {$xout + 0.2}] $ypin

        # ring ties on the left side
        set xtie [expr {$ringx0 + 0.3}]
        foreach point {{cm1 upper vss} {cm3 lower vss} {cm3 upper vss} {ch1 upper vss} {ch2 upper vss}} {
            lassign $point channel half net
            set yt [track_y $channel $half $net]
            mcon vss $xtie $yt
            via1 vss $xtie $yt
            track_x $channel $half $net $xtie
        }
        foreach point {{ch4 lower} {ch4 upper} {cp2 lower}} {
            lassign $point channel half
            set yt [track_y $channel $half vdd]
            mcon vdd $xtie $yt
            via1 vdd $xtie $yt
            track_x $channel $half vdd $xtie
        }

        # trunks to the pins
        link vdd $xvdd {{ch3 lower} {ch3 upper} {ch4 lower}}
        rect metal1 vdd [expr {$xvdd - 0.2}] [track_y ch3 lower vdd] [expr {$xvdd + 0.2}] $yrail_vdd
        foreach {net points} {ib {{ch3 lower}} vcasn {{ch2 lower}} vcasp {{ch3 upper}} inp {{ch3 lower}} inr {{ch3 lower}}} {
            lassign [link $net $xtrunk($net) $points] low high
            rect metal1 $net [expr {$xtrunk($net) - 0.2}] $low [expr {$xtrunk($net) + 0.2}] $ypin
            pin $net $xtrunk($net) $ypin $height
        }
        pin out $xout $ypin $height

        # rings and rails
        ring p vss $ringx0 1.2 $ringx1 $pring_y1
        ring_tie vss [expr {$ringx0 + 0.3}] [expr {$ringx1 - 0.3}] 1.5
        ring n vdd $ringx0 $nring_y0 $ringx1 $nring_y1
        ring_tie vdd [expr {$ringx0 + 0.3}] [expr {$ringx1 - 0.3}] [expr {$nring_y1 - 0.3}]
        rail_pin vss 0 0 $width 3.0
        rail_pin vdd 0 $yrail_vdd $width $height

        finish {inp inr out vcasn vcasp ib vdd vss}
        puts "rct: [fmt $width] x [fmt $height] um"
    }
}

# one row of the series mirrors, mirrored about its centre
proc transconductor::mirror_row {rowname x y order {w 75}} {
    set nets {}
    foreach {mirror top} {m16p sp m16r sr m26p np m26r nr} {
        dict set nets $mirror [list $top ${mirror}_1]
        dict set nets ${mirror}c [list ${mirror}_1 ${mirror}_2]
        dict set nets ${mirror}d [list ${mirror}_2 ${mirror}_low]
        dict set nets ${mirror}b [list ${mirror}_low vss]
    }
    set nfet sky130_fd_pr__nfet_01v8
    set specs [list [list ${rowname}_d0 $nfet $w 20 1 {vss vss}]]
    set half [expr {[llength $order] / 2}]
    set position 0
    foreach device $order {
        lassign [dict get $nets $device] drain source
        set strips [expr {$position < $half ? [list $source $drain] : [list $drain $source]}]
        lappend specs {tap p} [list ${device}_$rowname $nfet $w 20 1 $strips]
        incr position
    }
    lappend specs {tap p} [list ${rowname}_d1 $nfet $w 20 1 {vss vss}] {tap p}
    return [row $rowname $x $y 1.2 $specs]
}

# gates of a series mirror row, each unit on its own strap with a riser to its track
proc transconductor::mirror_gates {rowname side channel half dummyside} {
    foreach name [members $rowname] {
        if {[unit $name device] eq "tap"} continue
        if {[string match *_d? $name]} {
            strap g$name vss $dummyside $name
            tie g$name $dummyside $name 0
            continue
        }
        set net [expr {[string match m??p* $name] ? "sp" : "sr"}]
        strap g$name $net $side $name
        riser g$name $side [lindex [unit $name gates] 0] $channel $half
    }
}

proc draw_rct_matched {} {
    namespace eval transconductor {
        begin rct_matched
        set nfet sky130_fd_pr__nfet_01v8
        set pfet sky130_fd_pr__pfet_01v8
        set native sky130_fd_pr__nfet_03v3_nvt
        set sinks 4
        set lows {}
        foreach mirror {m16p m16r m26p m26r} {
            lappend lows ${mirror}_1 ${mirror}_2 ${mirror}_low
        }
        set mirror_nets [concat {sp sr np nr} $lows]

        set xvdd 1.0
        array set xtrunk {ib 2.5 vcasn 4.0 vcasp 5.5 inp 7.0 inr 8.5}
        set ringx0 10.5
        set xrow 24.2

        # series mirrors in four rows, rows one and four and rows two and three mirrored, so
        # that every device has its centroid at the array's centre
        # each mirror is a chain of four devices of two units, the upper two in rows one and
        # four and the lower two in rows two and three
        set first {m16p m26r m16pc m26rc m26pc m16rc m26p m16r}
        set second {m16rd m26pd m16rb m26pb m26rb m16pb m26rd m16pd}
        set y 4.5
        set right [mirror_row rowm1 $xrow $y $first]
        set top [row_top [members rowm1]]
        set cm1 [channel cm1 [expr {$top + 0.4}] $mirror_nets [concat vss $mirror_nets]]
        set right [expr {max($right, [mirror_row rowm2 $xrow [expr {$cm1 + 0.4}] $second])}]
        set top [row_top [members rowm2]]
        set cm2 [channel cm2 [expr {$top + 0.4}] {sp sr} {sp sr}]
        set right [expr {max($right, [mirror_row rowm3 $xrow [expr {$cm2 + 0.4}] [lreverse $second]])}]
        set top [row_top [members rowm3]]
        set cm3 [channel cm3 [expr {$top + 0.4}] [concat vss $mirror_nets] [concat vss $mirror_nets]]
        set right [expr {max($right, [mirror_row rowm4 $xrow [expr {$cm3 + 0.4}] [lreverse $first]])}]
        set top [row_top [members rowm4]]
        set ch1 [channel ch1 [expr {$top + 0.4}] {sp sr} {vss sp sr np nr}]

        # input stacks in units of eight fingers (abba), output cascodes in units of four
        set y [expr {$ch1 + 0.4}]
        set p4 {sp tp sp tp sp}
        set p8 {sp tp sp tp sp tp sp tp sp}
        set r8 {sr tr sr tr sr tr sr tr sr}
        set r4 {sr tr sr tr sr}
        set specs [list [list db0 $nfet 100 0.15 2 {vss vss vss}] {tap p}]
        set stack {}
        # both sides in sixteen units, two of them half units, so that sp and sr carry the same
        # number of strips: at ff_hot each 100 um strip leaks a few picoamperes, which the cell
        # turns into tens of millivolts of offset
        set pattern {p 4}
        for {set i 0} {$i < 7} {incr i} {lappend pattern r 8 p 8}
        lappend pattern r 4 r 4
        for {set i 0} {$i < 7} {incr i} {lappend pattern p 8 r 8}
        lappend pattern p 4
        set index 0
        foreach {side fingers} $pattern {
            set name m15[incr count($side)]$side
            lappend stack $name
            lappend specs [list $name $nfet 100 0.15 $fingers [set $side$fingers]]
            if {$index in {3 7 11 15 19 23 27}} {lappend specs {tap p}}
            incr index
        }
        lappend specs [list db1 $nfet 100 0.15 2 {vss vss vss}] {tap p} [list db2 $nfet 100 0.5 2 {vss vss vss}] {tap p}
        set cascode {}
        # ten units a side for equal strips on np and nr
        set pattern {}
        for {set i 0} {$i < 5} {incr i} {lappend pattern p 4 r 4}
        for {set i 0} {$i < 5} {incr i} {lappend pattern r 4 p 4}
        set index 0
        foreach {side fingers} $pattern {
            if {$side eq "p"} {
                set nets [lrange {np pgate np pgate np} 0 $fingers]
            } else {
                set nets [lrange {nr out nr out nr} 0 $fingers]
            }
            set name m36[incr count36($side)]$side
            lappend cascode $name
            lappend specs [list $name $nfet 100 0.5 $fingers $nets]
            if {$index in {4 9 14}} {lappend specs {tap p}}
            incr index
        }
        lappend specs {tap p} [list db3 $nfet 100 0.5 2 {vss vss vss}]
        set right [expr {max($right, [row rowb $xrow $y 1.2 $specs])}]
        set rowb_top [row_top [concat db0 $stack $cascode]]
        set ch2 [channel ch2 [expr {$rowb_top + 0.4}] {tp tr pgate out vcasn} {tp tr vss}]

        # follower sinks and followers, pmos cascodes
        lassign [follower_rows $xrow [expr {$ch2 + 0.4}] $right $sinks] right pring_y1 ch3 nring_y0
        set rowd_top [row_top [members rowd]]

        # pmos mirror, eight rows of ten 30/20 fingers in a checkerboard
        # rows pair up on a shared gate band, and their strips alternate down and up
        set ypmos [channel ch4 [expr {$rowd_top + 0.4}] {qp hp} {vdd qp hp}]
        set pairs {}
        for {set r 1} {$r <= 8} {incr r} {
            set specs [mirror_row_specs $r 10 30 20 0]
            set ystart [expr {$ypmos + 0.4}]
            set right [expr {max($right, [row rowp$r $xrow $ystart 1.2 $specs])}]
            set top [row_top [members rowp$r]]
            if {$r % 2 == 1} {
                set ypmos [expr {$top + 1.6}]
            } elseif {$r < 8} {
                set ypmos [channel cp$r [expr {$top + 0.4}] {vdd qp hp pgate} {vdd qp hp}]
            } else {
                set ypmos [channel cp$r [expr {$top + 0.4}] {vdd qp hp pgate} {}]
            }
        }
        set nring_y1 [expr {$ypmos + 0.9}]

        set ringx1 [expr {$right + 2.5}]
        set xpgate [expr {$ringx1 + 1.5}]
        set xout [expr {$xpgate + 1.5}]
        set width [expr {$xout + 2.0}]
        set height [expr {$nring_y1 + 2.3}]
        set yrail_vdd [expr {$height - 3.0}]
        set ypin [expr {$yrail_vdd - 0.6}]

        # gates of the series mirrors
        mirror_gates rowm1 top cm1 lower bottom
        mirror_gates rowm2 top cm2 lower bottom
        mirror_gates rowm3 bottom cm2 upper top
        mirror_gates rowm4 top ch1 lower bottom

        # gates of stacks, cascodes, sinks and followers
        foreach dummy {dc0 dc1 df0 df1} {
            strap g$dummy vss bottom $dummy
            tie g$dummy bottom $dummy 0
        }
        strap gdb0 vss left db0
        tie gdb0 bottom db0 0
        strap gdb1 vss right db1
        tie gdb1 bottom db1 0
        foreach dummy {db2 db3} {
            strap g$dummy vss bottom $dummy
            tie g$dummy bottom $dummy 0
        }
        strap g15 vcasn left $stack
        riser g15 top [strap_bar g15] ch2
        strap g36 vcasn top $cascode
        riser g36 top [expr {([unit [lindex $cascode 0] dright] + [unit [lindex $cascode 1] dleft]) / 2.0}] ch2
        strap gsink ib top [list sp1 bd sp$sinks]
        tie gsink top bd 1
        strap gfpa inp top fpa
        riser gfpa top [lindex [unit fpa gates] 0] ch3
        strap gfpb inp top fpb
        riser gfpb top [lindex [unit fpb gates] 1] ch3
        strap gfr inr top fr
        riser gfr top [lindex [unit fr gates] 1] ch3
        strap g37 vcasp bottom {m37a m38a m38b m37b}
        riser g37 bottom [lindex [unit m37a gates] 0] ch3
        foreach dummy {dd0 dd1} {
            strap g$dummy vdd bottom $dummy
            tie g$dummy bottom $dummy 0
        }

        # gate bands of the pmos mirror, one between each pair of rows, with a riser up
        # through the upper row of the pair
        for {set r 1} {$r <= 8} {incr r 2} {
            set upper [expr {$r + 1}]
            set lower_units [lrange [members rowp$r] 2 end-2]
            set upper_units [lrange [members rowp$upper] 2 end-2]
            set yb [expr {[unit [lindex $lower_units 0] dtop] + 0.235}]
            set yt [expr {[unit [lindex $upper_units 0] dbot] - 0.235}]
            rect locali pgate [expr {[unit [lindex $lower_units 0] dleft] + 0.1}] $yb \
                [expr {[unit [lindex $lower_units end] dright] - 0.1}] $yt
            set groups(band$r) [dict create net pgate ys [dict create top [expr {($yb + $yt) / 2.0}]] names {}]
            foreach c {0 9} {
                set name [lindex $upper_units [expr {2 * $c}]]
                riser band$r top [lindex [unit $name gates] 0] cp$upper lower
            }
            foreach dummy [list p${r}_d0 p${r}_d1] {
                strap g$dummy vdd bottom $dummy
                tie g$dummy bottom $dummy 0
            }
            foreach dummy [list p${upper}_d0 p${upper}_d1] {
                strap g$dummy vdd top $dummy
                tie g$dummy top $dummy 0
            }
        }

        # sources and drains
        foreach name [members rowm1] {
            strips $name cm1
            set k 0
            foreach net [unit $name nets] {
                if {$net eq "vss"} {strip_rail $name $k 2.0}
                incr k
            }
        }
        foreach name [members rowm2] {strips $name cm1}
        foreach name [members rowm3] {strips $name cm3}
        foreach name [members rowm4] {strips $name cm3}
        foreach name [members rowb] {
            strips $name ch1
            strips $name ch2
        }
        foreach name [members rowc] {
            strips $name ch2
            strips $name ch3
        }
        foreach name [members rowd] {
            strips $name ch3
            strips $name ch4
        }
        foreach r {1 2 3 4 5 6 7 8} channel {ch4 cp2 cp2 cp4 cp4 cp6 cp6 cp8} {
            foreach name [members rowp$r] {strips $name $channel}
        }

        # links between channels on the left
        set x [expr {$ringx0 + 1.3}]
        set points {}
        foreach point {{cm1 lower} {cm1 upper} {cm2 lower} {cm2 upper} {cm3 lower} {cm3 upper} {ch1 lower} {ch1 upper}} {
            lappend points $point
        }
        foreach net {sp sr} {
            link $net $x $points
            set x [expr {$x + 0.6}]
        }
        foreach net {np nr} {
            link $net $x {{cm1 lower} {cm1 upper} {cm3 lower} {cm3 upper} {ch1 upper}}
            set x [expr {$x + 0.6}]
        }
        foreach net $lows {
            link $net $x {{cm1 lower} {cm1 upper} {cm3 lower} {cm3 upper}}
            set x [expr {$x + 0.6}]
        }
        set x [expr {$ringx0 + 1.3}]
        foreach net {tp tr} {
            link $net $x {{ch2 lower} {ch2 upper}}
            set x [expr {$x + 0.6}]
        }
        set x [expr {$ringx0 + 1.3}]
        set points {{ch4 lower} {ch4 upper}}
        foreach r {2 4 6} {lappend points [list cp$r lower] [list cp$r upper]}
        lappend points {cp8 lower}
        foreach net {qp hp} {
            link $net $x $points
            set x [expr {$x + 0.6}]
        }

        # pgate and out on the right
        link pgate $xpgate {{ch2 lower} {ch3 upper} {cp2 lower} {cp4 lower} {cp6 lower} {cp8 lower}}
        lassign [link out $xout {{ch2 lower} {ch3 upper}}] low high
        rect metal1 out [expr {$xout - 0.2}] $high [expr {$xout + 0.2}] $ypin

        # ring ties on the left side
        set xtie [expr {$ringx0 + 0.3}]
        foreach point {{cm1 upper} {cm3 lower} {cm3 upper} {ch1 upper} {ch2 upper}} {
            lassign $point channel half
            set yt [track_y $channel $half vss]
            mcon vss $xtie $yt
            via1 vss $xtie $yt
            track_x $channel $half vss $xtie
        }
        foreach point {{ch4 upper} {cp2 lower} {cp2 upper} {cp4 lower} {cp4 upper} {cp6 lower} {cp6 upper} {cp8 lower}} {
            lassign $point channel half
            set yt [track_y $channel $half vdd]
            mcon vdd $xtie $yt
            via1 vdd $xtie $yt
            track_x $channel $half vdd $xtie
        }

        # trunks to the pins
        link vdd $xvdd {{ch3 lower} {ch3 upper}}
        rect metal1 vdd [expr {$xvdd - 0.2}] [track_y ch3 lower vdd] [expr {$xvdd + 0.2}] $yrail_vdd
        foreach {net points} {ib {{ch3 lower}} vcasn {{ch2 lower}} vcasp {{ch3 upper}} inp {{ch3 lower}} inr {{ch3 lower}}} {
            lassign [link $net $xtrunk($net) $points] low high
            rect metal1 $net [expr {$xtrunk($net) - 0.2}] $low [expr {$xtrunk($net) + 0.2}] $ypin
            pin $net $xtrunk($net) $ypin $height
        }
        pin out $xout $ypin $height

        # rings and rails
        ring p vss $ringx0 1.2 $ringx1 $pring_y1
        ring_tie vss [expr {$ringx0 + 0.3}] [expr {$ringx1 - 0.3}] 1.5
        ring n vdd $ringx0 $nring_y0 $ringx1 $nring_y1
        ring_tie vdd [expr {$ringx0 + 0.3}] [expr {$ringx1 - 0.3}] [expr {$nring_y1 - 0.3}]
        rail_pin vss 0 0 $width 3.0
        rail_pin vdd 0 $yrail_vdd $width $height

        finish {inp inr out vcasn vcasp ib vdd vss}
        puts "rct_matched: [fmt $width] x [fmt $height] um"
    }
}
