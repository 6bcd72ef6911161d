# make layout runs this in Magic from build/layout, with the kit's magicrc

set strap_width 0.5
set rail_height 0.4
set rail_pitch 0.8
set unit_gap 0.6
set ring_margin 0.75
set slot_gap 1.0
set channel_gap 1.5

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc at {x y w h} {
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    box values [expr {$x - $hw}]um [expr {$y - $hh}]um [expr {$x + $hw}]um [expr {$y + $hh}]um
}

proc via1 {x y} { at $x $y 0.26 0.26; sky130::via1_draw }
proc via2 {x y} { at $x $y 0.3 0.3; sky130::via2_draw }
proc via3 {x y} { at $x $y 0.4 0.4; sky130::via3_draw }

proc via_area {kind x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::${kind}_draw
}

# rectangles of one layer in a saved cell, in um
proc mag_rects {cell layer} {
    # saved cells are at magscale 1 2, 5 nm a unit
    set scale 0.005
    set file [open $cell.mag]
    set current ""
    set found {}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> current]} { continue }
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend found [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    close $file
    return $found
}

proc cell_bbox {} {
    select top cell
    set values {}
    foreach v [box values] { lappend values [magic::i2u $v] }
    return $values
}

proc generate {cell device params {finish {}}} {
    load $cell
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
    if {$finish ne ""} { {*}$finish $cell }
    save $cell
    return [cell_bbox]
}

# device units

# The generator contacts short fingers at alternate ends, so each finger's gate is fed from one end.
# Join the finger ends by a poly bar on both sides and contact every finger there, to cut the gate
# resistance by about four.
proc gate_bars {device params cell} {
    # read the geometry from a scratch copy, so the unit itself is saved once
    generate ${cell}_probe sky130_fd_pr__$device $params
    load $cell
    set centres {}
    foreach layer {nmos nmoslvt} {
        foreach r [mag_rects ${cell}_probe $layer] {
            lappend centres [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
        }
    }
    set x0 [expr {[tcl::mathfunc::min {*}$centres] - 0.165}]
    set x1 [expr {[tcl::mathfunc::max {*}$centres] + 0.165}]
    set rows {}
    foreach r [mag_rects ${cell}_probe polycont] {
        set y [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
        if {[lsearch -real $rows $y] < 0} { lappend rows $y }
    }
    foreach y $rows {
        rect poly $x0 [expr {$y - 0.165}] $x1 [expr {$y + 0.165}]
        rect locali $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
        foreach x $centres {
            at $x $y 0.17 0.17
            paint polycont
            paint viali
        }
    }
}

array set unit_info {}

proc unit {device w l nf} {
    global unit_info
    set cell [string map {. p} "skobal_core_${device}_${w}_${l}_${nf}"]
    if {[info exists unit_info($cell)]} { return $cell }
    set botc [expr {($l < 0.26 && $nf > 1) ? 1 : 0}]
    set params [list w $w l $l nf $nf guard 0 topc 1 botc $botc]
    set finish [expr {$botc && [string match n* $device] ? [list gate_bars $device $params] : ""}]
    set bbox [generate $cell sky130_fd_pr__$device $params $finish]
    set contact [expr {[string match p* $device] ? "pdiffc" : [string match *03v3* $device] ? "mvndiffc" : "ndiffc"}]
    set strips {}
    foreach r [lsort -real -index 0 [mag_rects $cell $contact]] {
        lappend strips [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
    }
    set top {}
    set bottom {}
    foreach r [mag_rects $cell polycont] {
        set x [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
        set y [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
        if {$y > 0} { lappend top [list $x $y] } else { lappend bottom [list $x $y] }
    }
    set unit_info($cell) [dict create bbox $bbox strips $strips top $top bottom $bottom]
    return $cell
}

# straps: one met3 strap per rail, on a 1 um grid (even in the top row, odd in the bottom row)

proc strap_x {row index} {
    return [expr {($row eq "top" ? 2 : 1) + 2 * $index}]
}

# rail_vias holds, for each rail's y, the x of every via on it
proc reach {y x} {
    global rail_vias
    dict lappend rail_vias $y $x
}

# RF nets get a strap for each cluster of vias and two-cut vias, to keep their resistance low
set rf_nets {INP INN SP SN D1 D2 OUTP OUTN GP GN SCP SCN OCP OCN ORP ORN}

proc clusters {xs} {
    set groups {}
    set current {}
    foreach x [lsort -real $xs] {
        if {[llength $current] > 0 && $x - [lindex $current end] > 4.0} {
            lappend groups $current
            set current {}
        }
        lappend current $x
    }
    lappend groups $current
    return $groups
}

proc finish_group {name pins rails row {slot 0} {strapped {}} {local {}}} {
    global rail_height rail_vias
    set rf_nets [concat $::rf_nets $strapped]
    set segments {}
    foreach segment [lsort -integer -decreasing -index 4 $local] { lappend segments $segment }
    foreach rail $rails {
        lassign $rail net y
        set xs [dict get $rail_vias $y]
        if {$net in $rf_nets} {
            foreach c [clusters $xs] { lappend segments [list $net $y [lindex $c 0] [lindex $c end] 0] }
        } else {
            lappend segments [list $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0]
        }
    }
    set bbox [cell_bbox]
    set width [expr {[lindex $bbox 2] + 1.0}]
    set needed [expr {[strap_x $row [llength $segments]] + 0.5}]
    if {$needed > $width} { set width $needed }
    if {$slot > $width} { set width $slot }
    set slots [expr {int(($width - 0.5 - [strap_x $row 0]) / 2) + 1}]
    # a long RF unit rail gets a strap every 5 um
    set split {}
    foreach segment $segments {
        lassign $segment net y lo hi unit_rail
        set count [expr {$unit_rail && $net in {SP SN} ? min(3, max(1, int(($hi - $lo) / 5.0))) : 1}]
        for {set k 0} {$k < $count} {incr k} {
            lappend split [list $net $y $lo $hi $unit_rail [expr {$lo + ($hi - $lo) * ($k + 0.5) / $count}]]
        }
    }
    set segments $split

    set used {}
    foreach segment $segments {
        lassign $segment net y lo hi unit_rail middle
        set best -1
        for {set i 0} {$i < $slots} {incr i} {
            if {$i in $used} { continue }
            set x [strap_x $row $i]

            # a unit's own rail keeps its strap inside its strips, clear of the next unit's rail
            if {$unit_rail == 1 && ($x < $lo + 0.2 || $x > $hi - 0.2)} { continue }
            if {$best < 0 || abs($x - $middle) < abs([strap_x $row $best] - $middle)} {
                set best $i
            }
        }
        if {$best < 0} { error "$name: no strap position for $net at $y" }
        lappend used $best
        set x [strap_x $row $best]
        set reach_x [expr {$net in $rf_nets ? 0.5 : 0.3}]
        set half [expr {$unit_rail ? 0.3 : $rail_height / 2}]
        rect m2 [expr {min($lo, $x - $reach_x) - 0.3}] [expr {$y - $half}] \
            [expr {max($hi, $x + $reach_x) + 0.3}] [expr {$y + $half}]
        if {$net in $rf_nets} {
            at $x $y 1.0 0.3
            sky130::via2_draw
        } else {
            via2 $x $y
        }
        if {$net in $rf_nets} {
            lappend pins [list $net $x $y 0.68 0]
        } else {
            lappend pins [list $net $x $y]
        }
    }
    save skobal_core_$name
    set bbox [cell_bbox]
    return [dict create name skobal_core_$name row $row width $width bottom [lindex $bbox 1] top [lindex $bbox 3] pins $pins]
}

# guard ring on the centre line of a box, with first metal along the side that faces the channel
proc guard_ring {x0 y0 x1 y1 well row {via_offset 0.6}} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    if {$well eq "n"} {
        sky130::guard_ring_draw nsc nsd
        rect nwell [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
    } elseif {$well eq "mvp"} {
        sky130::guard_ring_draw mvpsc mvpsd

        # a thick-oxide ring's side alone makes too narrow an hvi strip, so its tap is widened
        foreach y [list $y0 $y1] {
            rect mvpsd [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
        }
    } else {
        sky130::guard_ring_draw psc psd
    }
    set y [expr {$row eq "top" ? $y0 : $y1}]
    box values [expr {$x0 + 0.4}]um [expr {$y - 0.085}]um [expr {$x1 - 0.4}]um [expr {$y + 0.085}]um
    sky130::mcon_draw horz
    via1 [expr {$x0 + $via_offset}] $y
    reach $y [expr {$x0 + $via_offset}]
    return $y
}

# a row of MOS units (each nf gate drain source) in one guard ring

proc mos_array {name device w units bulk row {slot 0} {local 0} {strapped {}}} {
    global unit_info unit_gap rail_pitch ring_margin rail_vias
    set cells {}
    foreach u $units {
        lassign $u nf l
        lappend cells [unit $device $w $l $nf]
    }

    load skobal_core_$name
    set rail_vias [dict create]
    set x 1.6
    set places {}
    set sd_nets {}
    set top_nets {}
    set bottom_nets {}
    set alternating 0
    set top_pad -1e9
    set bottom_pad 1e9
    set unit_low 1e9
    set unit_high -1e9
    foreach u $units cell $cells {
        lassign $u nf l gate drain source
        set info $unit_info($cell)
        lassign [dict get $info bbox] bx0 by0 bx1 by1
        set cx [expr {$x - $bx0}]
        set unit_low [expr {min($unit_low, $by0)}]
        set unit_high [expr {max($unit_high, $by1)}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${cx}um 0um
        lappend places $cx
        set x [expr {$cx + $bx1 + $unit_gap}]
        foreach n [list $source $drain] { if {$n ni $sd_nets} { lappend sd_nets $n } }
        foreach pad [dict get $info top] { set top_pad [expr {max($top_pad, [lindex $pad 1])}] }
        if {$gate ni $top_nets} { lappend top_nets $gate }
        if {[llength [dict get $info bottom]] > 0} {
            set alternating 1
            if {$gate ni $bottom_nets} { lappend bottom_nets $gate }
            foreach pad [dict get $info bottom] { set bottom_pad [expr {min($bottom_pad, [lindex $pad 1])}] }
        }
    }
    set content_x1 [expr {$x - $unit_gap}]

    # rails: drains and sources across the strips, gates above (and below for split gate contacts)
    set rails {}
    set rail_y [dict create]
    set y [expr {$w / 2.0 - 0.45}]
    set low [expr {-$w / 2.0}]

    # RF rows: each unit has its own source and drain rails, so every rail is short and strapped.
    # Dummies and the replica take the two lower levels, so their short rails never meet a neighbour's.
    set level0 [expr {$w / 2.0 - 0.55}]
    if {$local} {
        set low [expr {min($low, $level0 - 3.3)}]
    } else {
        foreach n $sd_nets {
            dict set rail_y $n $y
            lappend rails [list $n $y]
            set low [expr {min($low, $y - 0.3)}]
            set y [expr {$y - $rail_pitch}]
        }
    }
    if {$alternating && $low < -$w / 2.0} {
        error "$name: $w um fingers hold too few rails for [llength $sd_nets] nets"
    }
    set gate_top [dict create]
    set y [expr {$top_pad + 0.65}]
    foreach n $top_nets {
        dict set gate_top $n $y
        lappend rails [list $n $y]
        set high $y
        set y [expr {$y + $rail_pitch}]
    }
    set gate_bottom [dict create]
    set y [expr {$bottom_pad - 0.65}]
    foreach n $bottom_nets {
        dict set gate_bottom $n $y
        lappend rails [list $n $y]
        set low [expr {min($low, $y)}]
        set y [expr {$y - $rail_pitch}]
    }

    # strips to their rails, gate pads to theirs
    set local_segments {}
    foreach u $units cell $cells cx $places {
        lassign $u nf l gate drain source
        set bound [expr {$nf > 2}]
        set info $unit_info($cell)
        set j 0
        set unit_vias [dict create]
        foreach sx [dict get $info strips] {
            set net [expr {$j % 2 == 0 ? $source : $drain}]
            set x [expr {$cx + $sx}]
            if {$local} {
                set level [expr {($bound ? 0 : 2) + (($j % 2 == 0 || $source eq $drain) ? 0 : 1)}]
                set ry [expr {$level0 - $level}]
                dict lappend unit_vias "$net $ry" $x
            } else {
                set ry [dict get $rail_y $net]
                reach $ry $x
            }
            if {$ry - 0.2 < -$w / 2.0} {
                rect m1 [expr {$x - 0.115}] [expr {$ry - 0.2}] [expr {$x + 0.115}] 0
            }
            via1 $x $ry
            incr j
        }
        dict for {key xs} $unit_vias {
            lassign $key net ry
            # a lone unit has no neighbour, so its straps may stand beyond its strips
            set mark [expr {$bound && [llength $units] == 1 ? 2 : $bound}]
            lappend local_segments [list $net $ry [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $mark]
        }
        if {$source eq $drain} {
            set strips [dict get $info strips]
            rect m1 [expr {$cx + [lindex $strips 0] - 0.18}] [expr {$ry - 0.13}] \
                [expr {$cx + [lindex $strips end] + 0.18}] [expr {$ry + 0.13}]
        }
        foreach side {top bottom} {
            set pads [dict get $info $side]
            if {[llength $pads] == 0} { continue }
            set xs {}
            foreach pad $pads { lappend xs [lindex $pad 0] }
            set py [lindex $pads 0 1]
            set px0 [expr {$cx + [tcl::mathfunc::min {*}$xs] - 0.145}]
            set px1 [expr {$cx + [tcl::mathfunc::max {*}$xs] + 0.145}]
            set gy [dict get [expr {$side eq "top" ? $gate_top : $gate_bottom}] $gate]

            # RF rows: a wider pad bar with a stub every 3 um, to spread the gate along the unit
            set outward 0
            set stubs [expr {$local ? max(1, int(($px1 - $px0) / 3.0)) : 1}]
            if {$side eq "top"} {
                rect m1 $px0 [expr {$py - 0.115}] $px1 [expr {$py + 0.115 + $outward}]
            } else {
                rect m1 $px0 [expr {$py - 0.115 - $outward}] $px1 [expr {$py + 0.115}]
            }
            for {set k 0} {$k < $stubs} {incr k} {
                set sx [expr {$px0 + ($px1 - $px0) * ($k + 0.5) / $stubs}]
                if {$side eq "top"} {
                    rect m1 [expr {$sx - 0.15}] $py [expr {$sx + 0.15}] $gy
                } else {
                    rect m1 [expr {$sx - 0.15}] $gy [expr {$sx + 0.15}] $py
                }
                at $sx $gy 0.6 0.26
                sky130::via1_draw
                reach $gy $sx
            }
        }
    }

    set well [expr {[string match p* $device] ? "n" : [string match *03v3* $device] ? "mvp" : "p"}]
    set high [expr {max($high, $unit_high - 0.2)}]
    set low [expr {min($low, $unit_low + 0.2)}]
    set ring_y [guard_ring [expr {1.6 - $ring_margin}] [expr {$low - 0.2 - $ring_margin}] \
        [expr {$content_x1 + $ring_margin}] [expr {$high + 0.2 + $ring_margin}] $well $row]
    lappend rails [list $bulk $ring_y]
    return [finish_group $name {} $rails $row $slot $strapped $local_segments]
}

# a poly resistor in its own ring; terminals from the generator's end contacts

proc resistor {name device params a b row {wide {}}} {
    global ring_margin rail_vias
    set rail_vias [dict create]
    set cell skobal_core_${name}_device
    lassign [generate $cell sky130_fd_pr__$device [dict merge $params {guard 0}]] bx0 by0 bx1 by1
    set ends [lsort -real -index 1 [mag_rects $cell viali]]
    load skobal_core_$name
    set cx [expr {1.6 + $ring_margin - $bx0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${cx}um 0um
    set rails {}
    set strapped {}
    set pins {}
    foreach r [list [lindex $ends 0] [lindex $ends end]] net [list $a $b] offset $wide {
        lassign $r x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2.0}]

        # tank resistors: the whole end pad in vias and a wide strap at the given offset
        if {$offset ne ""} {
            set xc [expr {$cx + ($x0 + $x1) / 2.0}]
            via_area via1 [expr {$cx + $x0 + 0.1}] [expr {$y - 0.8}] [expr {$cx + $x1 - 0.1}] [expr {$y + 0.8}]
            rect m2 [expr {$cx + $x0 - 0.05}] [expr {$y - 0.95}] [expr {$cx + $x1 + 0.05}] [expr {$y + 0.95}]
            set sx [expr {$xc + $offset}]
            via_area via2 [expr {$sx - 0.4}] [expr {$y - 0.7}] [expr {$sx + 0.4}] [expr {$y + 0.7}]
            lappend pins [list $net $sx $y 0.9 0.7]
            continue
        }

        # Rcm's 40 um ends carry the pair's whole current, so they get a via and a strap every 5 um
        set count [expr {max(1, int(($x1 - $x0) / 5.0))}]
        if {$count > 1} { lappend strapped $net }
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$cx + $x0 + ($x1 - $x0) * ($i + 0.5) / $count}]
            via1 $x $y
            reach $y $x
        }
        lappend rails [list $net $y]
    }
    set ring_y [guard_ring 1.6 [expr {$by0 - $ring_margin}] [expr {$cx + $bx1 + $ring_margin}] \
        [expr {$by1 + $ring_margin}] p $row [expr {$wide eq "" ? 0.6 : 0.3}]]
    lappend rails [list VSS $ring_y]
    return [finish_group $name $pins $rails $row 0 $strapped]
}

# A res_generic_po of nx parallel strips, its end pads joined and filled with first vias, a via on
# the rail every 5 um. Magic lumps each strip end into one element of about 33 ohm at 5 um width,
# so these resistors are 5 um strips and their bodies are sized with that counted.
proc pad_resistor {name params a b row} {
    global ring_margin rail_vias
    set rail_vias [dict create]
    set cell skobal_core_${name}_device
    lassign [generate $cell sky130_fd_pr__res_generic_po [dict merge $params {guard 0}]] bx0 by0 bx1 by1
    set pads [mag_rects $cell metal1]
    load skobal_core_$name
    set cx [expr {1.6 + $ring_margin - $bx0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${cx}um 0um
    set rails {}
    foreach side {-1 1} net [list $a $b] {
        set end [lmap r $pads {expr {([lindex $r 1] + [lindex $r 3]) * $side > 0 ? $r : [continue]}}]
        set x0 [expr {$cx + [tcl::mathfunc::min {*}[lmap r $end {lindex $r 0}]]}]
        set x1 [expr {$cx + [tcl::mathfunc::max {*}[lmap r $end {lindex $r 2}]]}]
        set y0 [tcl::mathfunc::min {*}[lmap r $end {lindex $r 1}]]
        set y1 [tcl::mathfunc::max {*}[lmap r $end {lindex $r 3}]]
        set y [expr {($y0 + $y1) / 2.0}]
        rect m1 $x0 $y0 $x1 $y1
        rect m2 $x0 $y0 $x1 $y1
        via_area via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
        set count [expr {max(1, int(($x1 - $x0) / 5.0))}]
        for {set i 0} {$i < $count} {incr i} {
            reach $y [expr {$x0 + ($x1 - $x0) * ($i + 0.5) / $count}]
        }
        lappend rails [list $net $y]
    }
    set ring_y [guard_ring 1.6 [expr {$by0 - $ring_margin}] [expr {$cx + $bx1 + $ring_margin}] \
        [expr {$by1 + $ring_margin}] p $row 0.3]
    lappend rails [list VSS $ring_y]
    return [finish_group $name {} $rails $row]
}

# a column of MIMs; top plates leave by a met4 tab to the left, bottom plates by their own met3

proc mim {name w l ny top bottom row {slot 0}} {
    set cell skobal_core_${name}_device
    lassign [generate $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx 1 ny $ny]] bx0 by0 bx1 by1
    set plates [lsort -real -index 1 [mag_rects $cell mimcapcontact]]
    load skobal_core_$name
    set tab_x [strap_x $row 0]
    set cx [expr {$tab_x + 2.0 - $bx0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${cx}um 0um
    set near [expr {$row eq "top" ? [lindex $plates 0] : [lindex $plates end]}]
    lassign $near px0 py0 px1 py1
    set ty [expr {$row eq "top" ? $py0 + 1.5 : $py1 - 1.5}]
    rect m4 [expr {$tab_x - 0.3}] [expr {$ty - 0.5}] [expr {$cx + $px0 + 1.0}] [expr {$ty + 0.5}]
    via3 $tab_x $ty
    set index 1
    while {[strap_x $row $index] < $cx + $bx0 + 0.8} { incr index }
    set bottom_x [strap_x $row $index]
    set plate_edges {}
    foreach r [mag_rects $cell metal3] {
        lappend plate_edges [lindex $r [expr {$row eq "top" ? 1 : 3}]]
    }
    set bottom_y [expr {$row eq "top" ? [tcl::mathfunc::min {*}$plate_edges] + 0.3 : [tcl::mathfunc::max {*}$plate_edges] - 0.3}]
    set pins [list [list $top $tab_x $ty] [list $bottom $bottom_x $bottom_y]]
    return [finish_group $name $pins {} $row $slot]
}

# poly strips: Rcm as parallel strips, Rr as the same strips in series

set strip_pitch 5.6

proc strip_cell {l} {
    global unit_info
    set cell [string map {. p} "skobal_core_strip_5_$l"]
    if {[info exists unit_info($cell)]} { return $cell }
    generate $cell sky130_fd_pr__res_generic_po [list w 5 l $l guard 0]
    set ends [lsort -real -index 1 [mag_rects $cell metal1]]
    set bottom [lindex $ends 0]
    set top [lindex $ends end]
    set unit_info($cell) [dict create low [expr {[lindex $bottom 1] + 1.02}] high [expr {[lindex $top 3] - 1.02}]]
    return $cell
}

proc strip_place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# the end pad of a strip: via1 over its width, first metal from the generator
proc strip_via1 {x y} {
    via_area via1 [expr {$x - 2.3}] [expr {$y - 0.8}] [expr {$x + 2.3}] [expr {$y + 0.8}]
}

proc strip_ring {count row} {
    global strip_pitch ring_margin rail_vias
    set x1 [expr {4.85 + ($count - 1) * $strip_pitch + 2.5 + $ring_margin}]
    return [guard_ring 1.6 [expr {-14.65 - $ring_margin}] $x1 [expr {14.65 + $ring_margin}] p $row]
}

# a row of strips in a new group cell: the contact row on the channel side and the strips' centres
proc strip_row {name length count row} {
    global strip_pitch rail_vias unit_info
    set rail_vias [dict create]
    set cell [strip_cell $length]
    set near [expr {$row eq "top" ? [dict get $unit_info($cell) low] : [dict get $unit_info($cell) high]}]
    load skobal_core_$name
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {4.85 + $i * $strip_pitch}]
        lappend xs $x
        strip_place $cell $x 0
    }
    return [list $near $xs]
}

# Rcm's half in one row: the LSCT ends on the far side, joined up to a fifth-metal plate that the
# core carries across the channel; the VSS ends on a bar at the channel side with a wide strap each
proc rcm_half {name count row} {
    lassign [strip_row $name 25 $count $row] near xs
    set far [expr {-$near}]
    foreach x $xs {
        strip_via1 $x $near
        strip_via1 $x $far
    }
    set x0 [expr {[lindex $xs 0] - 2.45}]
    set x1 [expr {[lindex $xs end] + 2.45}]

    # VSS bar
    set pins {}
    rect m2 $x0 [expr {$near - 0.95}] $x1 [expr {$near + 0.95}]
    foreach x $xs {
        via_area via2 [expr {$x - 0.95}] [expr {$near - 0.7}] [expr {$x + 0.95}] [expr {$near + 0.7}]
        lappend pins [list VSS $x $near 2.0 0.7]
    }

    # the replica's ground, sensed on the bar between the middle strips
    set kelvin_x [expr {([lindex $xs [expr {$count / 2 - 1}]] + [lindex $xs [expr {$count / 2}]]) / 2.0}]
    via2 $kelvin_x $near
    lappend pins [list KELVIN $kelvin_x $near]

    # LSCT bar, stacked to fifth metal
    rect m2 $x0 [expr {$far - 0.95}] $x1 [expr {$far + 0.95}]
    via_area via2 [expr {$x0 + 0.1}] [expr {$far - 0.7}] [expr {$x1 - 0.1}] [expr {$far + 0.7}]
    via_area via3 [expr {$x0 + 0.1}] [expr {$far - 0.7}] [expr {$x1 - 0.1}] [expr {$far + 0.7}]
    via_area via4 [expr {$x0 + 0.2}] [expr {$far - 0.7}] [expr {$x1 - 0.2}] [expr {$far + 0.7}]
    rect m5 $x0 [tcl::mathfunc::min $near $far] $x1 [expr {max($near, $far) + 0.0}]

    set ring_y [strip_ring $count $row]
    set group [finish_group $name $pins [list [list VSS $ring_y]] $row]
    dict set group plate [list $x0 $x1]
    return $group
}

# Rr: eight strips in series, 2% longer than Rcm's for the half coil; its VSS end is the replica's
# ground, taken from Rcm's bar
proc rr_chain {name row} {
    lassign [strip_row $name 25.51 8 $row] near xs
    set far [expr {-$near}]

    # links: odd joints on the far side, even joints on the channel side
    for {set i 0} {$i < 7} {incr i} {
        set y [expr {$i % 2 == 0 ? $far : $near}]
        rect m1 [expr {[lindex $xs $i] - 2.48}] [expr {$y - 1.02}] [expr {[lindex $xs [expr {$i + 1}]] + 2.48}] [expr {$y + 1.02}]
    }

    set pins {}
    foreach net {SR KELVIN} x [list [lindex $xs 0] [lindex $xs end]] {
        via_area via1 [expr {$x - 1.0}] [expr {$near - 0.5}] [expr {$x + 1.0}] [expr {$near + 0.5}]
        via2 $x $near
        lappend pins [list $net $x $near]
    }

    set ring_y [strip_ring 8 $row]
    return [finish_group $name $pins [list [list VSS $ring_y]] $row]
}

# Cex: the top plate by a wide fourth-metal tab and strap, the bottom plate by a wide strap of its own
# third metal; strap positions are given so that the two rows' straps never overlap
proc mim_wide {name w l top bottom row tab_x bottom_x plate_x slot} {
    set cell skobal_core_${name}_device
    generate $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx 1 ny 1]
    set plate [lindex [mag_rects $cell mimcapcontact] 0]
    set edges [mag_rects $cell metal3]
    set m3_x0 [tcl::mathfunc::min {*}[lmap r $edges {lindex $r 0}]]
    set m3_y0 [tcl::mathfunc::min {*}[lmap r $edges {lindex $r 1}]]
    set m3_y1 [tcl::mathfunc::max {*}[lmap r $edges {lindex $r 3}]]
    load skobal_core_$name
    set cx [expr {$plate_x - $m3_x0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${cx}um 0um
    lassign $plate px0 py0 px1 py1
    set ty [expr {$row eq "top" ? $py0 + 1.5 : $py1 - 1.5}]
    rect m4 [expr {$tab_x - 0.8}] [expr {$ty - 1.0}] [expr {$cx + $px0 + 2.0}] [expr {$ty + 1.0}]
    via_area via3 [expr {$tab_x - 0.75}] [expr {$ty - 0.8}] [expr {$tab_x + 0.75}] [expr {$ty + 0.8}]
    set bottom_y [expr {$row eq "top" ? $m3_y0 + 0.4 : $m3_y1 - 0.4}]
    set pins [list [list $top $tab_x $ty 1.6 0.8] [list $bottom $bottom_x $bottom_y 2.0 0.3]]
    return [finish_group $name $pins {} $row $slot]
}

# floorplan

set nfet nfet_01v8
set pair_dummy {2 0.15 VSS VSS VSS}
set m1 {16 0.15 INP D1 SP}
set m2 {16 0.15 INN D2 SN}
set m1r {2 0.15 VG DR SR}
set cascode_dummy {2 0.25 VSS VSS VSS}
set m3 {12 0.25 VCAS OUTP D1}
set m4 {12 0.25 VCAS OUTN D2}
set mp0 {1 1 IREF IREF VDDA}
set mp1 {1 1 IREF T VDDA}
set mp1s {1 1 IREF TS VDDA}
set mp2 {1 1 IREF IB VDDA}
set mpx {1 1 IREF NX VDDA}
set mp0b {1 1 VRT VRT VDDA}
set mpd {1 1 VDDA VDDA VDDA}
set mnx {2 2 NX NX VSS}
set mny {2 2 NX VRT VSS}
set mb {2 2 IB IB VSS}
set m5 {2 2 IB TAIL VSS}
set m7 {2 2 IB VGO VSS}
set mnd {2 2 VSS VSS VSS}
set op1 {4 1 VRT OD1 TAIL}
set op2 {4 1 T X1 TAIL}
set opd {2 1 VSS VSS VSS}
set op3 {2 1 OD1 OD1 VDDI}
set op4 {2 1 OD1 X1 VDDI}
set op6 {2 1 X1 VGO VDDI}
set opdp {2 1 VDDI VDDI VDDI}

# an empty place in one row of an aligned column
proc spacer {} {
    return [dict create name "" width 0 pins {}]
}

# The RF group is the first fourteen columns of both rows, mirrored about the channel: the LOW_GAIN
# source capacitor and its switch, the gate shunt, Cex, Rcm, the pair (M1r at its centre), the
# cascodes, Ct, Rq and the output shunt. The gate shunt stands next to Cex, so that INP and INN
# reach only one column further than before.
set aligned 14

set top_row [list \
    [mim_wide css1 34 34 SP SCP top 1.8 12.0 6.8 0] \
    [mos_array source_switch_top $nfet 5 {{10 0.15 LOW_GAIN_ENBB SCN SCP}} VSS top 0 1] \
    [mos_array source_pulldown_top $nfet 1 {{1 0.15 LOW_GAIN_ENBB SCP VSS}} VSS top] \
    [mos_array gate_switch nfet_03v3_nvt 4.4 {{5 0.5 LOW_GAIN_ENBB GN GP}} VSS top] \
    [pad_resistor rgs1 {w 5 l 4.4 nx 2} INP GP top] \
    [mim_wide cex1 14.8 14.8 INP SP top 1.8 12.0 6.8 26] \
    [rcm_half rcm_top 4 top] \
    [mos_array pair_top $nfet 5 [list $pair_dummy $m1 $m2 $m1r $m2 $m1 $pair_dummy] VSS top 0 1] \
    [mos_array cascode_top $nfet 5 [list $cascode_dummy $m3 $m4 $m4 $m3 $cascode_dummy] VSS top 0 1] \
    [mim_wide ct1 12.9 12.9 OUTP VDDRF top 1.8 12.0 6.8 26] \
    [resistor rq1 res_high_po_5p73 {l 8} VDDRF OUTP top {-1.885 0.515}] \
    [mim_wide cos1 30 30 OUTP OCP top 1.8 12.0 6.8 0] \
    [pad_resistor ros1 {w 5 l 1.7 nx 2} OCP ORP top] \
    [mos_array output_switch_top $nfet 5 {{8 0.15 LOW_GAIN_ENBB ORP VSS}} VSS top 0 1 VSS] \
    [rr_chain rr top] \
    [mos_array low_power_inverters_n $nfet 0.5 {{1 0.5 LOW_POWER_EN LOW_POWER_ENB VSS} {1 0.5 LOW_POWER_ENB LOW_POWER_ENBB VSS} {1 0.5 LOW_GAIN_EN LOW_GAIN_ENB VSS}} VSS top] \
    [mos_array low_power_inverters_p pfet_01v8 1 {{1 0.5 LOW_POWER_EN LOW_POWER_ENB VDDA} {1 0.5 LOW_POWER_ENB LOW_POWER_ENBB VDDA} {1 0.5 LOW_GAIN_EN LOW_GAIN_ENB VDDA}} VDDA top] \
    [mos_array low_gain_driver_n $nfet 1 {{1 0.5 LOW_GAIN_ENB LOW_GAIN_ENBB VSS}} VSS top] \
    [mos_array low_gain_driver_p pfet_01v8 2 {{1 0.5 LOW_GAIN_ENB LOW_GAIN_ENBB VDDA}} VDDA top] \
    [mos_array low_power_switch pfet_01v8_lvt 4 {{8 0.5 LOW_POWER_ENBB T TS}} VDDA top] \
    [mos_array low_power_switch_n nfet_01v8_lvt 4 {{8 0.15 LOW_POWER_ENB T TS}} VSS top] \
    [mos_array bias_mirror pfet_01v8_lvt 4 [list $mpd $mp0b $mp1s $mp0b $mp0b $mp0b $mp1 $mp0b $mp0b $mp0b $mp1 $mp0b $mp2 $mp0 $mp1s $mpx $mp0b $mp1 $mp0b $mp0b $mp0b $mp1 $mp0b $mp0b $mp0b $mp1s $mp0b $mpd] VDDA top] \
    [mos_array mirror_switches pfet_01v8 1 {{1 0.15 SERVO_EN IREF VDDA} {1 0.15 SERVO_EN VRT VDDA} {1 0.5 SERVO_EN ENB VDDA}} VDDA top] \
    [resistor rt res_high_po_1p41 {l 8} T VRT top] \
    [mim cpg 20 25 1 VRT VDDA top] \
    [mos_array enable_inverters_p pfet_01v8 2 {{1 0.15 CORE_EN CORE_ENB VDDA} {1 0.15 SERVO_EN SERVO_ENB VDDA}} VDDA top] \
    [mos_array cascode_switch pfet_01v8 4 {{2 0.15 CORE_ENB VCAS VDDA}} VDDA top] \
    [mos_array header pfet_01v8 5 {{16 0.35 ENB VDDI VDDA}} VDDA top] \
    [resistor riso res_high_po_1p41 {l 8} VG CT top] \
    [mim cct1 20 20 2 CT VSS top] \
    [mim cct2 20 20 2 CT VSS top] \
    [mim cct3 20 20 2 CT VSS top] \
    [mim cct4 20 20 2 CT VSS top] \
    [mim ccas1 25 20 2 VCAS VSS top] \
    [mim ccas2 25 20 2 VCAS VSS top] \
    [resistor rdrf res_generic_po {w 10 l 4} VDDRF DRF top] \
    [mim cdrf1 25 25 2 DRF VSS top] \
    [mim cdrf2 25 25 2 DRF VSS top] \
]

set bottom_row [list \
    [mim_wide css2 34 34 SN SCN bottom 4.2 17.0 6.8 0] \
    [mos_array source_switch_bottom $nfet 5 {{10 0.15 LOW_GAIN_ENBB SCP SCN}} VSS bottom 0 1] \
    [mos_array source_pulldown_bottom $nfet 1 {{1 0.15 LOW_GAIN_ENBB SCN VSS}} VSS bottom] \
    [spacer] \
    [pad_resistor rgs2 {w 5 l 4.4 nx 2} INN GN bottom] \
    [mim_wide cex2 14.8 14.8 INN SN bottom 4.2 17.0 6.8 26] \
    [rcm_half rcm_bottom 4 bottom] \
    [mos_array pair_bottom $nfet 5 [list $pair_dummy $m2 $m1 $pair_dummy $m1 $m2 $pair_dummy] VSS bottom 0 1] \
    [mos_array cascode_bottom $nfet 5 [list $cascode_dummy $m4 $m3 $m3 $m4 $cascode_dummy] VSS bottom 0 1] \
    [mim_wide ct2 12.9 12.9 OUTN VDDRF bottom 4.2 17.0 6.8 26] \
    [resistor rq2 res_high_po_5p73 {l 8} VDDRF OUTN bottom {-0.685 1.715}] \
    [mim_wide cos2 30 30 OUTN OCN bottom 4.2 17.0 6.8 0] \
    [pad_resistor ros2 {w 5 l 1.7 nx 2} OCN ORN bottom] \
    [mos_array output_switch_bottom $nfet 5 {{8 0.15 LOW_GAIN_ENBB ORN VSS}} VSS bottom 0 1 VSS] \
    [mos_array replica_cascode $nfet 3.75 {{2 0.25 VCAS T DR}} VSS bottom 12] \
    [resistor rda res_generic_po {w 10 l 4} VDDA DA bottom] \
    [mim cda1 25 25 2 DA VSS bottom] \
    [mos_array switches $nfet 1 {{1 0.15 CORE_ENB VCAS VSS} {1 0.15 CORE_EN CORE_ENB VSS} {1 0.15 SERVO_EN SERVO_ENB VSS} {1 0.5 ENB IB VSS}} VSS bottom] \
    [mos_array opamp_bias $nfet 4 [list $mnd $m7 $m7 $m5 $m7 $m7 $m5 $m7 $mb $m7 $m5 $m7 $m7 $m5 $m7 $m7 $mnd] VSS bottom] \
    [mos_array vrt_mirror $nfet 4 [list $mnd $mny $mny $mny $mny $mnx $mny $mny $mny $mny $mnd] VSS bottom] \
    [mos_array opamp_sleep $nfet 2 {{1 0.15 ENB VDDI VSS} {1 0.15 ENB TAIL VSS} {1 0.15 ENB X1 VSS}} VSS bottom] \
    [mos_array opamp_input_pair nfet_01v8_lvt 5 [list $opd $op1 $op2 $op2 $op1 $opd] VSS bottom] \
    [mos_array opamp_load pfet_01v8_lvt 5 [list $opdp $op6 $op6 $op6 $op6 $op6 $op3 $op4 $op4 $op3 $op6 $op6 $op6 $op6 $op6 $opdp] VDDI bottom] \
    [resistor rz res_high_po_0p35 {l 1} X1 CZ bottom] \
    [mim cc 22 22 1 CZ VGO bottom] \
    [mos_array sleep_switches $nfet 2 {{1 0.15 CORE_ENB CT VSS} {1 0.5 ENB VGO VSS}} VSS bottom] \
    [mos_array enable_inverter_n $nfet 0.5 {{1 0.5 SERVO_EN ENB VSS}} VSS bottom] \
    [mim cda2 25 25 2 DA VSS bottom] \
    [mim cdrf3 25 25 2 DRF VSS bottom] \
    [mim cdrf4 25 25 2 DRF VSS bottom] \
]

# group origins: the aligned columns take the wider of their two groups
proc advance {width} {
    global slot_gap
    return [expr {ceil($width / 2.0) * 2 + 2 * round($slot_gap / 2.0)}]
}

set x 0
set top_x {}
set bottom_x {}
for {set i 0} {$i < $aligned} {incr i} {
    lappend top_x $x
    lappend bottom_x $x
    set x [expr {$x + [advance [expr {max([dict get [lindex $top_row $i] width], [dict get [lindex $bottom_row $i] width])}]]}]
}
set rf_right $x
foreach row [list $top_row $bottom_row] name {top_x bottom_x} {
    set x $rf_right
    foreach group [lrange $row $aligned end] {
        lappend $name $x
        set x [expr {$x + [advance [dict get $group width]]}]
    }
}
proc column {name} {
    return [lsearch -exact [lmap group $::top_row {dict get $group name}] skobal_core_$name]
}
set rcm_x [lindex $top_x [column rcm_top]]
set pair_x [lindex $top_x [column pair_top]]
set pair_centre [expr {$pair_x + [dict get [lindex $top_row [column pair_top]] width] / 2.0}]

# tracks: each net one met4 track in the channel, packed left edge first

array set track_width {VSS 4.0 VDDA 2.0 VDDRF 3.0 INP 3.0 INN 3.0 SP 3.0 SN 3.0 D1 3.0 D2 3.0 OUTP 2.0 OUTN 2.0
    SCP 3.0 SCN 3.0 OCP 2.0 OCN 2.0 ORP 2.0 ORN 2.0}

set span [dict create]
set upper_pins [dict create]
foreach row [list $top_row $bottom_row] places [list $top_x $bottom_x] side {1 -1} {
    foreach group $row gx0 $places {
        foreach pin [dict get $group pins] {
            set net [lindex $pin 0]
            dict incr upper_pins $net $side
            set gx [expr {$gx0 + [lindex $pin 1]}]
            set hw [expr {[llength $pin] > 3 ? [lindex $pin 3] / 2.0 : 0}]
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] lo hi
                dict set span $net [list [expr {min($lo, $gx - $hw)}] [expr {max($hi, $gx + $hw)}]]
            } else {
                dict set span $net [list [expr {$gx - $hw}] [expr {$gx + $hw}]]
            }
        }
    }
}

# The RF pairs take mirrored lanes: the upper row's side from the top of the channel down, the lower
# row's side from the bottom up, so that both sides see the same straps. Other nets pack left edge
# first, in the RF lanes too once those have ended, each as near as it can to the row that holds
# most of its pins, which keeps IB's straps short.
set rf_lanes {OUTN INN SN D2 D1 SP INP OUTP}
set lanes {}
set lane_of [dict create]
foreach net $rf_lanes {
    lappend lanes [lindex [dict get $span $net] 1]
    dict set lane_of $net [expr {[llength $lanes] - 1}]
}

# The gate shunt's and the source capacitor's nets end left of Cex, where the lanes of D1, D2, OUTP
# and OUTN are still free, so they take those lanes and the channel keeps its height.
set ahead {GP OUTP GN OUTN SCP D1 SCN D2}
foreach {net host} $ahead {
    if {[lindex [dict get $span $net] 1] + 2.0 > [lindex [dict get $span $host] 0]} {
        error "$net runs into $host's lane"
    }
    dict set lane_of $net [dict get $lane_of $host]
}
set order [lsort -real -index 1 [lmap {net s} $span {list $net [lindex $s 0] [lindex $s 1]}]]
foreach item $order {
    lassign $item net lo hi
    if {$net in $rf_lanes || [dict exists $ahead $net]} { continue }
    set placed_lane -1
    set half [expr {[llength $rf_lanes] / 2}]
    set rf_count [llength $rf_lanes]
    set middle [lsearch -all [lrepeat [llength $lanes] x] x]
    set upward [concat [lrange $middle 0 [expr {$half - 1}]] [lrange $middle $rf_count end] \
        [lrange $middle $half [expr {$rf_count - 1}]]]
    set search [expr {[dict get $upper_pins $net] > 0 ? [lreverse $upward] : $upward}]
    foreach i $search {
        if {[lindex $lanes $i] + 2.0 < $lo} { set placed_lane $i; break }
    }
    if {$placed_lane < 0} {
        lappend lanes $hi
        set placed_lane [expr {[llength $lanes] - 1}]
    } else {
        lset lanes $placed_lane $hi
    }
    dict set lane_of $net $placed_lane
}

# The upper row's RF straps cross the whole channel, and their resistance is signed off with 19
# lanes, so the channel keeps that height when other nets would pack into fewer.
while {[llength $lanes] < 19} { lappend lanes 0 }

# stacking order, bottom up: the lower side's RF lanes, the rest, the upper side's RF lanes
set half [expr {[llength $rf_lanes] / 2}]
set stack [concat [lrange [lsearch -all [lrepeat [llength $lanes] x] x] 0 [expr {$half - 1}]] \
    [lrange [lsearch -all [lrepeat [llength $lanes] x] x] [llength $rf_lanes] end] \
    [lrange [lsearch -all [lrepeat [llength $lanes] x] x] $half [expr {[llength $rf_lanes] - 1}]]]
set position [dict create]
foreach lane $stack { dict set position $lane [dict size $position] }
dict for {net lane} $lane_of { dict set lane_of $net [dict get $position $lane] }
set lane_height [lrepeat [llength $lanes] 0.6]
dict for {net lane} $lane_of {
    set w [expr {[info exists track_width($net)] ? $track_width($net) : 0.6}]
    lset lane_height $lane [expr {max([lindex $lane_height $lane], $w)}]
}
set y 0
set lane_y {}
foreach h $lane_height {
    lappend lane_y [expr {$y + $h / 2.0}]
    set y [expr {$y + $h + 0.6}]
}
set channel_top [expr {$y - 0.6}]

proc track_y {net} {
    global lane_y lane_of
    return [lindex $lane_y [dict get $lane_of $net]]
}

proc track_w {net} {
    global track_width
    return [expr {[info exists track_width($net)] ? $track_width($net) : 0.6}]
}

load skobal_core
dict for {net s} $span {
    lassign $s lo hi
    set cy [track_y $net]
    set w [track_w $net]
    rect m4 [expr {$lo - 0.5}] [expr {$cy - $w / 2}] [expr {$hi + 0.5}] [expr {$cy + $w / 2}]
}

# groups and their straps; a strap of the upper row and one of the lower row on other nets must not
# share the channel
set straps {}
foreach row [list $top_row $bottom_row] side {top bottom} places [list $top_x $bottom_x] {
    foreach group $row x $places {
        set name [dict get $group name]
        if {$name eq ""} { continue }
        if {$side eq "top"} {
            set oy [expr {$channel_top + $channel_gap - [dict get $group bottom]}]
        } else {
            set oy [expr {-$channel_gap - [dict get $group top]}]
        }
        dict set group origin [list $x $oy]
        box values 0 0 0 0
        getcell $name child 0 0 parent ${x}um ${oy}um
        foreach pin [dict get $group pins] {
            lassign $pin net px py sw sh
            if {$sw eq ""} { set sw $strap_width; set sh 0 }
            set gx [expr {$x + $px}]
            set gy [expr {$oy + $py}]
            set ty [track_y $net]
            set hs [expr {$sw / 2}]
            if {$side eq "top"} {
                set y0 [expr {$ty - 0.25}]
                set y1 [expr {$gy + $sh + 0.2}]
            } else {
                set y0 [expr {$gy - $sh - 0.2}]
                set y1 [expr {$ty + 0.25}]
            }
            rect m3 [expr {$gx - $hs}] $y0 [expr {$gx + $hs}] $y1
            lappend straps [list $net [expr {$gx - $hs}] [expr {$gx + $hs}] $y0 $y1]
            if {$sw > 1.0} {
                set th [expr {[track_w $net] / 2 - 0.2}]
                via_area via3 [expr {$gx - $hs + 0.05}] [expr {$ty - $th}] [expr {$gx + $hs - 0.05}] [expr {$ty + $th}]
            } elseif {[info exists track_width($net)]} {
                set th [expr {[track_w $net] / 2 - 0.2}]
                via_area via3 [expr {$gx - max(0.2, $hs - 0.05)}] [expr {$ty - $th}] [expr {$gx + max(0.2, $hs - 0.05)}] [expr {$ty + $th}]
            } else {
                via3 $gx $ty
            }
        }
    }
}
foreach a $straps {
    foreach b $straps {
        lassign $a na ax0 ax1 ay0 ay1
        lassign $b nb bx0 bx1 by0 by1
        if {$na eq $nb} { continue }
        if {$ax1 + 0.3 > $bx0 && $bx1 + 0.3 > $ax0 && $ay1 + 0.3 > $by0 && $by1 + 0.3 > $ay0} {
            error "straps of $na and $nb meet near x $ax0"
        }
    }
}

# Rcm's LSCT plate across the channel
set rcm_top [lindex $top_row [column rcm_top]]
set rcm_bottom [lindex $bottom_row [column rcm_top]]
lassign [dict get $rcm_top plate] px0 px1
set plate_y0 [expr {-$channel_gap - [dict get $rcm_bottom top] - 14.0}]
set plate_y1 [expr {$channel_top + $channel_gap - [dict get $rcm_top bottom] + 14.0}]
rect m5 [expr {$rcm_x + $px0}] $plate_y0 [expr {$rcm_x + $px1}] $plate_y1
set lsct_x [expr {$rcm_x + ($px0 + $px1) / 2.0}]

# VSS and VDDRF tracks doubled in fifth metal, clear of the LSCT plate and 1.6 um from each other
foreach net {VSS VDDRF} {
    lassign [dict get $span $net] lo hi
    set lo [expr {$net eq "VSS" ? max($lo - 0.5, $rcm_x + $px1 + 1.8) : $lo - 0.5}]
    set hi [expr {$hi + 0.5}]
    set cy [track_y $net]
    set h [expr {[track_w $net] / 2 - 0.62}]
    via_area via4 [expr {$lo + 0.2}] [expr {$cy - $h}] [expr {$hi - 0.2}] [expr {$cy + $h}]
}

# port labels where the top level connects
proc port_label {net x y layer} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}
set ports {VDDA VDDRF VSS INP INN SP SN LSCT OUTP OUTN VGO VG CT IREF SERVO_EN CORE_EN LOW_GAIN_EN LOW_POWER_EN}
dict for {net s} $span {
    lassign $s lo hi
    set cy [track_y $net]
    switch -- $net {
        INP - INN { port_label $net [expr {$lo - 0.2}] $cy metal4 }
        OUTP - OUTN { port_label $net [expr {$hi + 0.2}] $cy metal4 }
        SP - SN { port_label $net $pair_centre $cy metal4 }
        VSS { port_label $net $pair_centre $cy metal5 }
        VDDRF { port_label $net [expr {$lo + 1.0}] $cy metal5 }
        default {
            if {$net in $ports || $net in {T VRT}} {
                port_label $net [expr {($lo + $hi) / 2.0}] $cy metal4
            }
        }
    }
}
port_label LSCT $lsct_x [expr {$channel_top / 2.0}] metal5

save skobal_core
select top cell
puts "core bbox [cell_bbox]"
drc check
drc catchup
puts "drc count [drc listall count]"
gds write skobal_core.gds
quit -noprompt
