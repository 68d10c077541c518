# TIA core layout

# Mf size, as in circuits/tia_core.spice
set mf_width 320
set mf_fingers 64

# Start the cell
# The seed fixes the names of the generated cells, so that every build writes
# the same GDS.
set out_gds [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/tia_core_magic.gds"}]
random seed 1
drc off
load tia_core -silent
units microns

# Paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a via with its metal on both sides (v1 is Via1, v5 is TopVia1)
proc via {cut x1 y1 x2 y2} {
    lassign [dict get {v1 {m1 m2} v2 {m2 m3} v3 {m3 m4} v4 {m4 m5} v5 {m5 m6}} $cut] below above
    set margin [expr {$cut eq "v5" ? 0.32 : 0.05}]
    rect $below [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $above [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    rect $cut $x1 $y1 $x2 $y2
}

# Label a port
proc port_label {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

# Shrink a rectangle on every side
proc shrink {extent by} {
    lassign $extent x1 y1 x2 y2
    return [list [expr {$x1 + $by}] [expr {$y1 + $by}] [expr {$x2 - $by}] [expr {$y2 - $by}]]
}

# Generate a device and centre it on (x, y)
proc place {name device x y parameters {turn 0}} {
    select clear
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$parameters
    select cell $name
    if {$turn} {
        rotate 90
    }
    lassign [instance list abutment $name] x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

# Place a MOS device and strap it on Metal3
# The gates are joined on the side given (-1 below, +1 above), the drains over
# the half next to the gates and the sources over the far half, where they
# meet the guard ring. With body set, the source strap stops short of the ring
# and the ring gets a strap of its own. Returns the Metal3 rectangles of the
# gate, drain, source and body straps.
proc mos {name device x y w l fingers side {split 0} {body 0}} {
    set ring [expr {$side < 0 ? "viagt" : "viagb"}]
    set half [expr {$w / 2.0}]
    set vias [expr {$split ? 0 : ($half < 1 ? 60 : 90)}]
    set contacts [expr {$split ? 40 : 100}]
    place $name $device $x $y [list w $w l $l nf $fingers guard 1 topc 1 botc 1 \
        conn_gates 1 viagate 0 $ring 100 viasrc $vias viadrn $vias diffcov $contacts]
    set pitch [expr {$l + 0.38}]
    set span [expr {$fingers * $pitch / 2.0}]
    # Drain and source Metal2 cover 90% of the finger, so that the gate vias
    # keep the Metal2 spacing at the 0.51 um finger pitch.
    set strip [expr {floor(0.9 * ($half - 0.02) * 200) / 200.0}]
    set gap [expr {$strip > 5 ? 0.3 : 0.15}]
    set cut_near [expr {$gap + 0.05}]
    set cut_far [expr {$strip - 0.08}]

    # Keep a narrow finger's straps clear of the gate vias
    # At 1 um the 90% strips come within 0.19 um of the gate strap, under the
    # Metal2 and Metal3 spacing. The strips shrink to 80% and get Metal2 of
    # their own for its minimum area, and the lone poly contact on the far
    # side is widened to Metal1's minimum area.
    if {$half < 1} {
        set strip [expr {$half * 0.8}]
        set gap 0.12
        set cut_near 0.12
        set cut_far 0.32
        for {set index 0} {$index <= $fingers} {incr index} {
            set sx [expr {$x - $span + $index * $pitch}]
            rect m2 [expr {$sx - 0.1}] [expr {$y - $strip}] [expr {$sx + 0.1}] [expr {$y + $strip}]
        }
        set pad_y [expr {$y - $side * ($half + 0.22)}]
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set gx [expr {$x - $span + ($finger + 0.5) * $pitch}]
            rect m1 [expr {$gx - 0.29}] [expr {$pad_y - 0.08}] [expr {$gx + 0.29}] [expr {$pad_y + 0.08}]
        }
    }

    # Split the drain and source where they must not couple
    # Contacts and Metal1 then cover the middle 40% of each strip, and its
    # Metal2 only its own strap's half. This cuts the drain to source wiring
    # capacitance of Mf, which sits across Rf, from 0.36 to about 0.1 fF/um.
    if {$split} {
        set strip [expr {floor(0.4 * ($half - 0.07) * 200) / 200.0}]
        for {set index 0} {$index <= $fingers} {incr index} {
            set sx [expr {$x - $span + $index * $pitch}]
            set sign [expr {$index % 2 ? -$side : $side}]
            set ends [lsort -real [list [expr {$y + $sign * 0.15}] [expr {$y + $sign * $strip}]]]
            rect m2 [expr {$sx - 0.1}] [lindex $ends 0] [expr {$sx + 0.1}] [lindex $ends 1]
            set ends [lsort -real [list [expr {$y + $sign * 0.2}] [expr {$y + $sign * ($strip - 0.05)}]]]
            rect v1 [expr {$sx - 0.1}] [lindex $ends 0] [expr {$sx + 0.1}] [lindex $ends 1]
        }
    }

    # Gates
    set near [expr {$y + $side * ($half + 0.12)}]
    set far [expr {$y + $side * ($half + 0.60)}]
    set first [expr {$x - $span + $pitch / 2.0}]
    set last [expr {$x + $span - $pitch / 2.0}]
    set gate [list [expr {$first - 0.2}] [expr {min($near, $far)}] [expr {$last + 0.2}] [expr {max($near, $far)}]]
    rect m2 {*}$gate
    rect m3 {*}$gate
    set via1 [lsort -real [list [expr {$y + $side * ($half + 0.12)}] [expr {$y + $side * ($half + 0.32)}]]]
    set via2 [lsort -real [list [expr {$y + $side * ($half + 0.36)}] [expr {$y + $side * ($half + 0.56)}]]]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gx [expr {$first + $finger * $pitch}]
        rect m1 [expr {$gx - 0.145}] [expr {[lindex $via1 0] - 0.005}] [expr {$gx + 0.145}] [expr {[lindex $via1 1] + 0.005}]
        rect v1 [expr {$gx - 0.1}] [lindex $via1 0] [expr {$gx + 0.1}] [lindex $via1 1]
        rect v2 [expr {$gx - 0.1}] [lindex $via2 0] [expr {$gx + 0.1}] [lindex $via2 1]
    }

    # Drains, on the even strips
    # Straps wider than 5 um need 0.6 um between them (M3.f, and M4.f for the
    # buses above), so the gap between drain and source doubles there.
    set edges [lsort -real [list [expr {$y + $side * $gap}] [expr {$y + $side * $strip}]]]
    set drain [list [expr {$x - $span - 0.15}] [lindex $edges 0] [expr {$x + $span + 0.15}] [lindex $edges 1]]
    rect m3 {*}$drain
    set cuts [lsort -real [list [expr {$y + $side * $cut_near}] [expr {$y + $side * $cut_far}]]]
    for {set index 0} {$index <= $fingers} {incr index 2} {
        set sx [expr {$x - $span + $index * $pitch}]
        rect v2 [expr {$sx - 0.1}] [lindex $cuts 0] [expr {$sx + 0.1}] [lindex $cuts 1]
    }

    # Sources, on the odd strips, and the guard ring
    set outer [expr {$body ? $strip : $half + 0.735}]
    set edges [lsort -real [list [expr {$y - $side * $gap}] [expr {$y - $side * $outer}]]]
    set source [list [expr {$x - $span - 0.41}] [lindex $edges 0] [expr {$x + $span + 0.41}] [lindex $edges 1]]
    rect m3 {*}$source
    set cuts [lsort -real [list [expr {$y - $side * $cut_near}] [expr {$y - $side * $cut_far}]]]
    for {set index 1} {$index <= $fingers} {incr index 2} {
        set sx [expr {$x - $span + $index * $pitch}]
        rect v2 [expr {$sx - 0.1}] [lindex $cuts 0] [expr {$sx + 0.1}] [lindex $cuts 1]
    }
    set ring_strap $source
    if {$body} {
        set edges [lsort -real [list [expr {$y - $side * ($half + 0.445)}] [expr {$y - $side * ($half + 0.735)}]]]
        set ring_strap [list [expr {$x - $span - 0.41}] [lindex $edges 0] [expr {$x + $span + 0.41}] [lindex $edges 1]]
        rect m3 {*}$ring_strap
    }
    set cuts [lsort -real [list [expr {$y - $side * ($half + 0.49)}] [expr {$y - $side * ($half + 0.69)}]]]
    rect v2 [expr {$x - $span - 0.25}] [lindex $cuts 0] [expr {$x + $span + 0.25}] [lindex $cuts 1]

    return [dict create gate $gate drain $drain source $source body $ring_strap]
}

# Place an rppd resistor and return the Metal2 pads at its ends, low or left one first
proc rppd {name x y w l {turn 0}} {
    place $name rppd $x $y [list w $w l $l bar 0 guard 0] $turn
    set across [expr {$w / 2.0 - 0.07}]
    set near [expr {$l / 2.0 + 0.055}]
    set far [expr {$l / 2.0 + 0.425}]
    if {$turn} {
        return [list [list [expr {$x - $far}] [expr {$y - $across}] [expr {$x - $near}] [expr {$y + $across}]] \
                     [list [expr {$x + $near}] [expr {$y - $across}] [expr {$x + $far}] [expr {$y + $across}]]]
    }
    return [list [list [expr {$x - $across}] [expr {$y - $far}] [expr {$x + $across}] [expr {$y - $near}]] \
                 [list [expr {$x - $across}] [expr {$y + $near}] [expr {$x + $across}] [expr {$y + $far}]]]
}

# Stack vias from a Metal2 pad up to Metal4
proc pad_up {pad} {
    lassign $pad x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    via v2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via v3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Take a MIM top plate up to a TopVia1 above the capacitor row
proc plate_up {x} {
    global cap_top plate_via
    rect m6 [expr {$x - 1}] [expr {$cap_top - 3.2}] [expr {$x + 1}] [expr {$plate_via + 1.1}]
    via v5 [expr {$x - 0.31}] [expr {$plate_via - 0.31}] [expr {$x + 0.31}] [expr {$plate_via + 0.31}]
}

# Floorplan
# The capacitors sit in the bottom row with Rb between them. Above them, the
# load M2 is split in two halves around its bias diode M3, then M1. Rf and Mf
# come next, Mf aligned right and stacked in rows that share one n-well.
# The load segment M2b (m2c here, as m2a and m2b are M2's halves) sits left
# of the load, M1b under M1 and its cascode M1s above. Rf2 lies over Rf, and
# the switch Ms sits between Rf and Mf, on the input side.
set cap_top 36.2
set plate_via 38.5
set ibp_y 37.4
set row_b 51.75
set row_c 68.85
set right 96.22
set m2a_x 13.61
set m3_x 42.45
set m2b_x 71.29
set m1_x 91.17
set out_x 78
set m2c_x -14.61

# Place the capacitors
# The generator stops at 30 um unless told otherwise. The kit's rule MIM.g
# allows 5625 um2.
place cb cap_cmim 28.1 [expr {$cap_top - 18.1}] {w 55 l 35 wmax 75 lmax 75}
place co cap_cmim 80.1 [expr {$cap_top - 16.1}] {w 31 l 31 wmax 75 lmax 75}

# Place Rb as two 7.5 um halves in series
set rb_y [expr {$cap_top - 16.2}]
lassign [rppd rb1 58.0 $rb_y 0.5 7.5] rb1_low rb1_high
lassign [rppd rb2 60.6 $rb_y 0.5 7.5] rb2_low rb2_high
rect m2 [lindex $rb1_low 0] [expr {[lindex $rb1_low 1] - 0.2}] [lindex $rb2_low 2] [lindex $rb2_low 3]
foreach pad [list $rb1_high $rb2_high] {
    lassign $pad x1 y1 x2 y2
    rect m2 $x1 $y1 $x2 [expr {$y2 + 0.2}]
}

# Place the load, the diode and M1
set m2a [mos m2a sg13_lv_pmos $m2a_x $row_b 20 1.2 16 -1]
set m3 [mos m3 sg13_lv_pmos $m3_x $row_b 9.1 1.2 1 -1]
set m2b [mos m2b sg13_lv_pmos $m2b_x $row_b 20 1.2 16 -1]
set m1 [mos m1 sg13_lv_nmos $m1_x $row_b 5 0.13 16 -1]

# Place the segments
# M1b faces M1 gate to gate, and M1s sits on M1's sources, whose ring it shares
# as its body.
set m2c [mos m2c sg13_lv_pmos $m2c_x $row_b 20 1.2 16 -1]
set m1b [mos m1b sg13_lv_nmos [expr {$m1_x - 2.04}] [expr {$row_b - 7.14}] 5 0.13 8 1]
set m1s [mos m1s sg13_lv_nmos $m1_x [expr {$row_b + 7.14}] 5 0.13 16 1 1 1]

# Place Mf in rows of up to 80 fingers, and Rf beside the first row
set mf_rows [expr {($mf_fingers + 79) / 80}]
set mf_rows_list {}
for {set row 0} {$row < $mf_rows} {incr row} {
    set fingers [expr {$mf_fingers / $mf_rows + ($row < $mf_fingers % $mf_rows)}]
    set half [expr {$fingers * 0.51 / 2.0 + 0.97}]
    set finger_width [expr {double($mf_width) / $mf_fingers}]
    lappend mf_rows_list [mos mf$row sg13_lv_pmos [expr {$right - $half}] [expr {$row_c + 7.1 * $row}] $finger_width 0.13 $fingers 1 1]
    if {$row == 0} {
        set mf_left [expr {$right - 2 * $half}]
    }
}
set mf [lindex $mf_rows_list 0]

# Place the switch Ms left of Mf, then Rf, with Rf2 above it
# Rf2 is 1 um shorter than Rf, and their out ends are aligned.
set ms_x [expr {$mf_left - 1.0 - (20 * 0.51 / 2.0 + 0.97)}]
set ms [mos ms sg13_lv_pmos $ms_x $row_c 5 0.13 20 1 1]
set ms_left [expr {$ms_x - (20 * 0.51 / 2.0 + 0.97)}]
set rf_x [expr {$ms_left - 10.17}]
lassign [rppd rf $rf_x [expr {$row_c - 1.6}] 2 15 1] rf_left rf_right
lassign [rppd rf2 [expr {$rf_x - 0.5}] [expr {$row_c + 1.8}] 2 14 1] rf2_left rf2_right

# Wire ibp from Rb to the diode
lassign $rb1_high x1 y1 x2 y2
via v2 [expr {$x1 + 0.08}] [expr {$y2 - 0.05}] [expr {$x2 - 0.08}] [expr {$y2 + 0.15}]
rect m3 [expr {$x1 - 0.07}] $y1 [expr {$x2 + 0.07}] [expr {$ibp_y + 0.4}]
rect m3 [expr {$m3_x - 0.2}] $ibp_y [expr {$x2 + 0.07}] [expr {$ibp_y + 0.4}]
rect m3 [expr {$m3_x - 0.2}] $ibp_y [expr {$m3_x + 0.2}] [lindex [dict get $m3 gate] 1]
rect m3 [expr {$m3_x - 0.2}] [lindex [dict get $m3 gate] 3] [expr {$m3_x + 0.2}] [lindex [dict get $m3 drain] 1]
port_label ibp m3 [expr {$m3_x + 5}] [expr {$ibp_y + 0.2}]

# Wire pg from Rb and Cb to the load gates
# The bus runs under the segment's gates too.
set pg_top [lindex [dict get $m2a gate] 3]
set pg_left [lindex [dict get $m2c gate] 0]
rect m4 $pg_left [expr {$ibp_y - 0.3}] [lindex [dict get $m2b gate] 2] $pg_top
foreach device [list $m2c $m2a $m2b] {
    rect v3 {*}[shrink [dict get $device gate] 0.06]
}
pad_up $rb2_high
lassign $rb2_high x1 y1 x2 y2
rect m4 [expr {$x1 - 0.15}] $y1 [expr {$x2 + 0.15}] $pg_top
plate_up 29
rect m5 28 37.2 30 39.4
rect v4 28.3 37.35 29.7 37.85

# Wire out from the drains, Rf and Co
# The bus narrows to M1's drain strap there, so that it does not cover M1's
# gate strap.
set out_bus [list [lindex [dict get $m2c drain] 0] [lindex [dict get $m2a drain] 1] [lindex [dict get $m2b drain] 2] [lindex [dict get $m2a drain] 3]]
rect m4 {*}$out_bus
set m1_drain [dict get $m1 drain]
rect m4 [lindex $out_bus 2] [lindex $m1_drain 1] [lindex $m1_drain 2] [lindex $m1_drain 3]
foreach device [list $m2c $m2a $m2b $m1] {
    rect v3 {*}[shrink [dict get $device drain] 0.05]
}

# Join the out ends of Rf and Rf2 and drop them to the bus on Metal5
pad_up $rf_left
lassign $rf_left x1 y1 x2 y2
set rf_out_x [expr {($x1 + $x2) / 2.0}]
set rf_out_y [expr {($y1 + $y2) / 2.0}]
lassign $rf2_left x1 y1 x2 y2
via v2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
rect m3 $x1 $rf_out_y $x2 $y2
rect m4 [expr {$rf_out_x - 0.5}] [expr {$rf_out_y - 0.5}] [expr {$rf_out_x + 0.5}] [expr {$rf_out_y + 0.5}]
rect m5 [expr {$rf_out_x - 0.5}] [expr {[lindex $out_bus 1] + 1}] [expr {$rf_out_x + 0.5}] [expr {$rf_out_y + 0.5}]
rect v4 [expr {$rf_out_x - 0.3}] [expr {$rf_out_y - 0.3}] [expr {$rf_out_x + 0.3}] [expr {$rf_out_y + 0.3}]
rect v4 [expr {$rf_out_x - 0.3}] [expr {[lindex $out_bus 1] + 1.2}] [expr {$rf_out_x + 0.3}] [expr {[lindex $out_bus 1] + 2.2}]

# Wire the M1s drain to the Metal5 out strap
set m1s_drain [dict get $m1s drain]
rect m4 {*}$m1s_drain
rect v3 {*}[shrink $m1s_drain 0.05]
lassign $m1s_drain x1 y1 x2 y2
rect m4 $x1 $y1 [expr {$x1 + 1.6}] [expr {$y1 + 1.2}]
rect m5 [expr {$out_x - 1}] $y1 [expr {$x1 + 1.6}] [expr {$y1 + 1.2}]
rect v4 [expr {$x1 + 0.3}] [expr {$y1 + 0.2}] [expr {$x1 + 1.3}] [expr {$y1 + 1.0}]
plate_up $out_x
rect m5 [expr {$out_x - 1}] 37.6 [expr {$out_x + 1}] [lindex [dict get [lindex $mf_rows_list end] drain] 3]
rect v4 [expr {$out_x - 0.7}] [expr {[lindex $out_bus 1] + 0.3}] [expr {$out_x + 0.7}] [expr {[lindex $out_bus 3] - 0.3}]
foreach device $mf_rows_list {
    set drain [dict get $device drain]
    rect m4 {*}$drain
    rect v3 {*}[shrink $drain 0.05]
    rect v4 [expr {$out_x - 0.7}] [expr {[lindex $drain 1] + 0.3}] [expr {$out_x + 0.7}] [expr {[lindex $drain 3] - 0.3}]
}
port_label out m4 $m3_x [expr {([lindex $out_bus 1] + [lindex $out_bus 3]) / 2.0}]

# Wire fb from Rf to the Mf source and well
# The strap runs through the source strap of Ms.
set mf_source [dict get $mf source]
lassign $rf_right x1 y1 x2 y2
via v2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
rect m3 $x1 $y1 [lindex $mf_source 0] $y2
port_label fb m3 [expr {$x2 + 0.5}] [expr {($y1 + $y2) / 2.0}]

# Wire fsw from Rf2 to the Ms drain
set ms_drain [dict get $ms drain]
lassign $rf2_right x1 y1 x2 y2
via v2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
rect m3 $x1 [lindex $ms_drain 1] $x2 $y2
rect m3 $x1 [lindex $ms_drain 1] [expr {[lindex $ms_drain 0] + 0.5}] [lindex $ms_drain 3]

# Wire vdd from the load and diode sources to Cb
set vdd_bus [list [lindex [dict get $m2c source] 0] [lindex [dict get $m2a source] 1] [lindex [dict get $m2b source] 2] [lindex [dict get $m2a source] 3]]
rect m4 {*}$vdd_bus
foreach device [list $m2c $m2a $m3 $m2b] {
    rect v3 {*}[shrink [dict get $device source] 0.1]
}
rect m5 3 35 5 [lindex $vdd_bus 3]
rect v4 3.3 [expr {[lindex $vdd_bus 1] + 0.4}] 4.7 [expr {[lindex $vdd_bus 3] - 0.4}]
set gap [expr {([lindex [dict get $m2a source] 2] + [lindex [dict get $m3 source] 0]) / 2.0}]
port_label vdd m4 $gap [expr {([lindex $vdd_bus 1] + [lindex $vdd_bus 3]) / 2.0}]

# Tie the M1s gate to vdd
# A Metal4 strap runs from the vdd bus along the gate strap.
set m1s_gate [dict get $m1s gate]
rect m4 [lindex $vdd_bus 2] [lindex $m1s_gate 1] [lindex $m1s_gate 2] [lindex $m1s_gate 3]
rect v3 {*}[shrink $m1s_gate 0.06]

# Wire vss from the M1 source to Co
set m1_source [dict get $m1 source]
rect m4 {*}$m1_source
rect v3 {*}[shrink $m1_source 0.1]
rect m5 [expr {$m1_x - 2}] 35 $m1_x [lindex $m1_source 3]
rect v4 [expr {$m1_x - 1.7}] [expr {[lindex $m1_source 1] + 0.4}] [expr {$m1_x - 0.3}] [expr {[lindex $m1_source 3] - 0.4}]
port_label vss m4 [expr {[lindex $m1_source 0] + 0.05}] [expr {([lindex $m1_source 1] + [lindex $m1_source 3]) / 2.0}]

# Wire the M1b source to the vss strap, and the M1s ring to the M1 source
set m1b_source [dict get $m1b source]
rect m4 [expr {$m1_x - 2}] [lindex $m1b_source 1] $m1_x [lindex $m1b_source 3]
rect v3 [expr {$m1_x - 1.9}] [expr {[lindex $m1b_source 1] + 0.1}] [expr {$m1_x - 0.1}] [expr {[lindex $m1b_source 3] - 0.1}]
rect v4 [expr {$m1_x - 1.7}] [expr {[lindex $m1b_source 1] + 0.4}] [expr {$m1_x - 0.3}] [expr {[lindex $m1b_source 3] - 0.4}]
lassign [dict get $m1s body] x1 y1 x2 y2
rect m3 $x1 [expr {[lindex $m1_source 3] - 0.1}] $x2 $y2

# Join M1 and M1b gate to gate
lassign [dict get $m1b gate] x1 y1 x2 y2
rect m3 $x1 $y1 $x2 [lindex [dict get $m1 gate] 3]

# Wire d1b from the M1b drain to the M1s source on Metal5
set d1b_x [expr {[lindex [dict get $m1b drain] 0] + 0.1}]
foreach strap [list [dict get $m1b drain] [dict get $m1s source]] {
    lassign $strap x1 y1 x2 y2
    rect m4 $d1b_x $y1 [expr {$d1b_x + 1.5}] $y2
    rect v3 [expr {$d1b_x + 0.05}] [expr {$y1 + 0.05}] [expr {$d1b_x + 1.45}] [expr {$y2 - 0.05}]
    rect v4 [expr {$d1b_x + 0.3}] [expr {$y1 + 0.3}] [expr {$d1b_x + 1.2}] [expr {$y2 - 0.3}]
}
rect m5 $d1b_x [lindex [dict get $m1b drain] 1] [expr {$d1b_x + 1.5}] [lindex [dict get $m1s source] 3]

# Join the sources and gates of the Mf rows on Metal5
if {$mf_rows > 1} {
    foreach {key x} [list source [expr {$right - 3.7}] gate [expr {$right - 8.0}]] {
        set low [lindex [dict get [lindex $mf_rows_list 0] $key] 1]
        set high [lindex [dict get [lindex $mf_rows_list end] $key] 3]
        rect m5 [expr {$x - 0.6}] $low [expr {$x + 0.6}] $high
        foreach device $mf_rows_list {
            lassign [dict get $device $key] x1 y1 x2 y2
            rect m4 [expr {$x - 0.6}] $y1 [expr {$x + 0.6}] $y2
            rect v3 [expr {$x - 0.5}] [expr {$y1 + 0.1}] [expr {$x - 0.1}] [expr {$y2 - 0.1}]
            rect v4 [expr {$x + 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.5}] [expr {$y2 - 0.1}]
        }
    }
}

# Label the gates
lassign [dict get $m1 gate] x1 y1 x2 y2
port_label in m3 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
lassign [dict get $mf gate] x1 y1 x2 y2
port_label mfg m3 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
lassign [dict get $ms gate] x1 y1 x2 y2
port_label fastb m3 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]

# Write the GDS
select top cell
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
