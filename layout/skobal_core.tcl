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
    foreach r [mag_rects ${cell}_probe nmos] {
        lappend centres [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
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
    set contact [expr {[string match p* $device] ? "pdiffc" : "ndiffc"}]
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
set rf_nets {INP INN SP SN D1 D2 OUTP OUTN}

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

proc finish_group {name pins rails row {slot 0} {strapped {}}} {
    global rail_height rail_vias
    set rf_nets [concat $::rf_nets $strapped]
    set segments {}
    foreach rail $rails {
        lassign $rail net y
        set xs [dict get $rail_vias $y]
        if {$net in $rf_nets} {
            foreach c [clusters $xs] { lappend segments [list $net $y [lindex $c 0] [lindex $c end]] }
        } else {
            lappend segments [list $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
    set bbox [cell_bbox]
    set width [expr {[lindex $bbox 2] + 1.0}]
    set needed [expr {[strap_x $row [llength $segments]] + 0.5}]
    if {$needed > $width} { set width $needed }
    if {$slot > $width} { set width $slot }
    set slots [expr {int(($width - 0.5 - [strap_x $row 0]) / 2) + 1}]
    set used {}
    foreach segment $segments {
        lassign $segment net y lo hi
        set best -1
        for {set i 0} {$i < $slots} {incr i} {
            if {$i in $used} { continue }
            if {$best < 0 || abs([strap_x $row $i] - ($lo + $hi) / 2.0) < abs([strap_x $row $best] - ($lo + $hi) / 2.0)} {
                set best $i
            }
        }
        lappend used $best
        set x [strap_x $row $best]
        set reach_x [expr {$net in $rf_nets ? 0.5 : 0.3}]
        rect m2 [expr {min($lo, $x - $reach_x) - 0.3}] [expr {$y - $rail_height / 2}] \
            [expr {max($hi, $x + $reach_x) + 0.3}] [expr {$y + $rail_height / 2}]
        if {$net in $rf_nets} {
            at $x $y 1.0 0.3
            sky130::via2_draw
        } else {
            via2 $x $y
        }
        lappend pins [list $net $x $y]
    }
    save skobal_core_$name
    set bbox [cell_bbox]
    return [dict create name skobal_core_$name row $row width $width bottom [lindex $bbox 1] top [lindex $bbox 3] pins $pins]
}

# guard ring on the centre line of a box, with first metal along the side that faces the channel
proc guard_ring {x0 y0 x1 y1 well row} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    if {$well eq "n"} {
        sky130::guard_ring_draw nsc nsd
        rect nwell [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
    } else {
        sky130::guard_ring_draw psc psd
    }
    set y [expr {$row eq "top" ? $y0 : $y1}]
    box values [expr {$x0 + 0.4}]um [expr {$y - 0.085}]um [expr {$x1 - 0.4}]um [expr {$y + 0.085}]um
    sky130::mcon_draw horz
    via1 [expr {$x0 + 0.6}] $y
    reach $y [expr {$x0 + 0.6}]
    return $y
}

# a row of MOS units (each nf gate drain source) in one guard ring

proc mos_array {name device w units bulk row {slot 0}} {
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
    foreach n $sd_nets {
        dict set rail_y $n $y
        lappend rails [list $n $y]
        set low [expr {min($low, $y - 0.3)}]
        set y [expr {$y - $rail_pitch}]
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
    foreach u $units cell $cells cx $places {
        lassign $u nf l gate drain source
        set info $unit_info($cell)
        set j 0
        foreach sx [dict get $info strips] {
            set net [expr {$j % 2 == 0 ? $source : $drain}]
            set ry [dict get $rail_y $net]
            set x [expr {$cx + $sx}]
            if {$ry - 0.2 < -$w / 2.0} {
                rect m1 [expr {$x - 0.115}] [expr {$ry - 0.2}] [expr {$x + 0.115}] 0
            }
            via1 $x $ry
            reach $ry $x
            incr j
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
            rect m1 $px0 [expr {$py - 0.115}] $px1 [expr {$py + 0.115}]
            set gy [dict get [expr {$side eq "top" ? $gate_top : $gate_bottom}] $gate]
            set sx [expr {($px0 + $px1) / 2.0}]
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

    set well [expr {[string match p* $device] ? "n" : "p"}]
    set high [expr {max($high, $unit_high - 0.2)}]
    set low [expr {min($low, $unit_low + 0.2)}]
    set ring_y [guard_ring [expr {1.6 - $ring_margin}] [expr {$low - 0.2 - $ring_margin}] \
        [expr {$content_x1 + $ring_margin}] [expr {$high + 0.2 + $ring_margin}] $well $row]
    lappend rails [list $bulk $ring_y]
    return [finish_group $name {} $rails $row $slot]
}

# a poly resistor in its own ring; terminals from the generator's end contacts

proc resistor {name device params a b row} {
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
    foreach r [list [lindex $ends 0] [lindex $ends end]] net [list $a $b] {
        lassign $r x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2.0}]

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
        [expr {$by1 + $ring_margin}] p $row]
    lappend rails [list VSS $ring_y]
    return [finish_group $name {} $rails $row 0 $strapped]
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

# floorplan

set nfet nfet_01v8
set pair_dummy {2 0.15 VSS VSS VSS}
set m1 {16 0.15 INP D1 SP}
set m2 {16 0.15 INN D2 SN}
set cascode_dummy {2 0.25 VSS VSS VSS}
set m3 {12 0.25 VCAS OUTP D1}
set m4 {12 0.25 VCAS OUTN D2}
set mp0 {1 1 IREF IREF VDDA}
set mp1 {1 1 IREF T VDDA}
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

set top_row [list \
    [mim cex1 16 16 1 INP SP top 24] \
    [mos_array replica_input $nfet 5 [list $pair_dummy {2 0.15 VG DR SR} $pair_dummy] VSS top 12] \
    [mos_array pair_top $nfet 5 [list $pair_dummy $m1 $m2 $m2 $m1 $pair_dummy] VSS top] \
    [mos_array cascode_top $nfet 5 [list $cascode_dummy $m3 $m4 $m4 $m3 $cascode_dummy] VSS top] \
    [resistor rq1 res_high_po_5p73 {l 8} VDDRF OUTP top] \
    [resistor rr res_generic_po {w 1 l 38.6} SR VSS top] \
    [mos_array bias_mirror pfet_01v8_lvt 4 [list $mpd $mp0b $mp1 $mp0b $mp1 $mp0b $mp2 $mp1 $mp0b $mp0 $mp1 $mp0b $mpx $mp1 $mp0b $mp1 $mp0b $mp1 $mp0b $mpd] VDDA top] \
    [mos_array mirror_switches pfet_01v8 1 {{1 0.15 SERVO_EN IREF VDDA} {1 0.15 SERVO_EN VRT VDDA} {1 0.5 SERVO_EN ENB VDDA} {1 0.5 SERVO_EN X1 VDDI}} VDDA top] \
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
]

set bottom_row [list \
    [mim cex2 16 16 1 INN SN bottom 24] \
    [mos_array replica_cascode $nfet 3.75 {{2 0.25 VCAS T DR}} VSS bottom 12] \
    [mos_array pair_bottom $nfet 5 [list $pair_dummy $m2 $m1 $m1 $m2 $pair_dummy] VSS bottom] \
    [mos_array cascode_bottom $nfet 5 [list $cascode_dummy $m4 $m3 $m3 $m4 $cascode_dummy] VSS bottom] \
    [resistor rq2 res_high_po_5p73 {l 8} VDDRF OUTN bottom] \
    [mos_array switches $nfet 1 {{1 0.15 CORE_ENB VCAS VSS} {1 0.15 CORE_EN CORE_ENB VSS} {1 0.15 SERVO_EN SERVO_ENB VSS} {1 0.5 ENB IB VSS}} VSS bottom] \
    [mos_array opamp_bias $nfet 4 [list $mnd $m7 $m7 $m5 $m7 $m7 $m5 $m7 $mb $m7 $m5 $m7 $m7 $m5 $m7 $m7 $mnd] VSS bottom] \
    [mos_array vrt_mirror $nfet 4 [list $mnd $mny $mny $mny $mny $mnx $mny $mny $mny $mny $mnd] VSS bottom] \
    [mos_array opamp_input_pair nfet_01v8_lvt 5 [list $opd $op1 $op2 $op2 $op1 $opd] VSS bottom] \
    [mos_array opamp_load pfet_01v8_lvt 5 [list $opdp $op6 $op6 $op6 $op6 $op6 $op3 $op4 $op4 $op3 $op6 $op6 $op6 $op6 $op6 $opdp] VDDI bottom] \
    [resistor rz res_high_po_0p35 {l 1} X1 CZ bottom] \
    [mim cc 22 22 1 CZ VGO bottom] \
    [resistor rcm res_generic_po {w 40 l 25} LSCT VSS bottom] \
    [mos_array sleep_switches $nfet 2 {{1 0.15 CORE_ENB CT VSS} {1 0.5 ENB VGO VSS}} VSS bottom] \
    [mos_array enable_inverter_n $nfet 0.5 {{1 0.5 SERVO_EN ENB VSS}} VSS bottom] \
]

# tracks: each net one met4 track in the channel, packed left edge first

array set track_width {VSS 2.0 VDDA 2.0 VDDRF 2.0 INP 1.5 INN 1.5 SP 1.5 SN 1.5 D1 1.5 D2 1.5 OUTP 1.5 OUTN 1.5 LSCT 1.5}

set span [dict create]
foreach row [list $top_row $bottom_row] {
    set x 0
    foreach group $row {
        foreach pin [dict get $group pins] {
            lassign $pin net px
            set gx [expr {$x + $px}]
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] lo hi
                dict set span $net [list [expr {min($lo, $gx)}] [expr {max($hi, $gx)}]]
            } else {
                dict set span $net [list $gx $gx]
            }
        }
        set x [expr {$x + ceil([dict get $group width] / 2.0) * 2 + 2 * round($slot_gap / 2.0)}]
    }
}

set order [lsort -real -index 1 [lmap {net s} $span {list $net [lindex $s 0] [lindex $s 1]}]]
set lanes {}
set lane_of [dict create]
foreach item $order {
    lassign $item net lo hi
    set placed_lane -1
    for {set i 0} {$i < [llength $lanes]} {incr i} {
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

load skobal_core
set ports {VDDA VDDRF VSS INP INN SP SN LSCT OUTP OUTN VGO VG CT IREF SERVO_EN CORE_EN}
dict for {net s} $span {
    lassign $s lo hi
    set lane [dict get $lane_of $net]
    set cy [lindex $lane_y $lane]
    set w [expr {[info exists track_width($net)] ? $track_width($net) : 0.6}]
    rect m4 [expr {$lo - 0.5}] [expr {$cy - $w / 2}] [expr {$hi + 0.5}] [expr {$cy + $w / 2}]
    if {$net in $ports || $net in {T VRT}} {
        label $net c metal4
    }
}

foreach row [list $top_row $bottom_row] side {top bottom} {
    set x 0
    foreach group $row {
        set name [dict get $group name]
        if {$side eq "top"} {
            set oy [expr {$channel_top + $channel_gap - [dict get $group bottom]}]
        } else {
            set oy [expr {-$channel_gap - [dict get $group top]}]
        }
        box values 0 0 0 0
        getcell $name child 0 0 parent ${x}um ${oy}um
        foreach pin [dict get $group pins] {
            lassign $pin net px py
            set gx [expr {$x + $px}]
            set gy [expr {$oy + $py}]
            set ty [lindex $lane_y [dict get $lane_of $net]]
            set hs [expr {$strap_width / 2}]
            if {$side eq "top"} {
                rect m3 [expr {$gx - $hs}] [expr {$ty - 0.25}] [expr {$gx + $hs}] [expr {$gy + 0.2}]
            } else {
                rect m3 [expr {$gx - $hs}] [expr {$gy - 0.2}] [expr {$gx + $hs}] [expr {$ty + 0.25}]
            }
            if {[info exists track_width($net)]} {
                at $gx $ty 0.4 1.0
                sky130::via3_draw
            } else {
                via3 $gx $ty
            }
        }
        set x [expr {$x + ceil([dict get $group width] / 2.0) * 2 + 2 * round($slot_gap / 2.0)}]
    }
}

save skobal_core
select top cell
puts "core bbox [cell_bbox]"
drc check
drc catchup
puts "drc count [drc listall count]"
gds write skobal_core.gds
quit -noprompt
