# Comparator and trim DAC layout

set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout
file mkdir $out
cd $out

# start from an empty cell, not from the last run's views
file delete {*}[glob -nocomplain *.mag *.ext]

# device sizes, as in cells/comparator.spice
set finger_w 1.2
set finger_l 1.3
set switch_w 0.15
set switch_l 0.13
set tail_w 1
set tail_l 1
set pair_w 3.0
set pair_units 24

# array plan
# A row holds one thermometer segment, so it is eight units wide.
set row_units 8
set array_gap 0.35
set center_half 1.8
set tap_gap 0.5
set drain_pitch 1.0
set gate_pitch 0.48
set spine_pitch 0.6
set join_offset 0.42
set trim_below {segment6 segment4 segment2 binary}
set trim_above {segment1 segment3 segment5 segment7}
set binary_slots {2 1 0 2 2 fixed 1 2}
set fixed_lines {VSS cal_low}

# logic plan
set grid 0.005
set pitch 0.48
set device_gap 0.4
# A PMOS cell carries 0.31 um of N-well on each side, so neighbours overlap it.
set pmos_gap -0.22
set ring_margin 0.9
set ports {VDD VSS INP INN CKC CAL T5 T4 T3 T2 T1 T0 DEC}

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# via between two metals, each pad stretched along its wire (h, v) or
# square (s), so the 0.05 um endcaps lie on the wire
proc pad {layer shape x y} {
    set hx [expr {$shape eq "v" ? 0.1 : 0.15}]
    set hy [expr {$shape eq "h" ? 0.1 : 0.15}]
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

proc via {cut lower lower_shape upper upper_shape x y} {
    pad $lower $lower_shape $x $y
    pad $upper $upper_shape $x $y
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# read port labels of a generated cell, in um from its lower left corner
proc cell_labels {def nf} {
    set handle [open $def.mag]
    set unit 0.01
    set section ""
    set xmin 1e9
    set ymin 1e9
    set xmax -1e9
    set labels {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale 1 (\d+)} $line -> scale]} {set unit [expr {0.01 / $scale}]}
        if {[regexp {^<< (\w+) >>} $line -> section]} {continue}
        if {$section ne "checkpaint" && [regexp {^rect (\S+) (\S+)} $line -> x y]} {
            set xmin [expr {min($xmin, $x)}]
            set xmax [expr {max($xmax, [lindex $line 3])}]
            set ymin [expr {min($ymin, $y)}]
        }
        if {[regexp {^rlabel \S+ (\S+) (\S+) \S+ \S+ \S+ (\S+)} $line -> x y text]} {
            lappend labels $text $x $y
        }
    }
    close $handle
    set result {}
    foreach {text x y} $labels {
        lappend result $text [expr {($x - $xmin) * $unit}] [expr {($y - $ymin) * $unit}]

        # The generator labels no drain at the right end of an even finger
        # count, so mirror the first drain there.
        if {$text eq "D0" && $nf > 1} {
            lappend result D[expr {$nf - 1}] [expr {($xmax - $x) * $unit}] [expr {($y - $ymin) * $unit}]
        }
    }
    return $result
}

# read the diffusion height of a generated cell, in um from its lower edge
proc cell_diffusion {def} {
    set handle [open $def.mag]
    set unit 0.01
    set section ""
    set ymin 1e9
    set low 1e9
    set high -1e9
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale 1 (\d+)} $line -> scale]} {set unit [expr {0.01 / $scale}]}
        if {[regexp {^<< (\w+) >>} $line -> section]} {continue}
        if {$section ne "checkpaint" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set ymin [expr {min($ymin, $y1)}]
            if {$section in {ndiff ndiffc nmos}} {
                set low [expr {min($low, $y1)}]
                set high [expr {max($high, $y2)}]
            }
        }
    }
    close $handle
    return [list [expr {($low - $ymin) * $unit}] [expr {($high - $ymin) * $unit}]]
}

proc nmos_params {w l nf up} {
    return [list w $w l $l nf $nf guard 0 topc $up botc [expr {1 - $up}] \
        viasrc 0 viadrn 0 viagate 0 conn_gates 0]
}

# ---------------------------------------------------------------------------
# Logic rows, bottom to top
# Entry: instance, device, w per finger, l, nf, label map (D S G). A label not
# in the map takes the entry of its first letter.
# ---------------------------------------------------------------------------

set decoder_p {
    clear5_p    pmos 0.6 0.13 1 {D clear5 G T5 S VDD}
    clear2_p    pmos 0.6 0.13 1 {D clear2 G T2 S VDD}
    clear1_p    pmos 0.6 0.13 1 {D clear1 G T1 S VDD}
    clear0_p    pmos 0.6 0.13 1 {D clear0 G T0 S VDD}
    seg1_p1     pmos 0.6 0.13 1 {D seg1_stack1 G T5 S VDD}
    seg1_p2     pmos 0.6 0.13 1 {D seg1_stack2 G T4 S seg1_stack1}
    seg1_p3     pmos 0.6 0.13 1 {D segment_clear1 G T3 S seg1_stack2}
    set1_p      pmos 0.6 0.13 1 {D segment_set1 G segment_clear1 S VDD}
    seg2_p1     pmos 0.6 0.13 1 {D seg2_stack G T5 S VDD}
    seg2_p2     pmos 0.6 0.13 1 {D segment_clear2 G T4 S seg2_stack}
    set2_p      pmos 0.6 0.13 1 {D segment_set2 G segment_clear2 S VDD}
    seg3_p1     pmos 0.6 0.13 1 {D seg3_mid G T5 S VDD}
    seg3_p2     pmos 0.6 0.13 1 {D segment_clear3 G T4 S seg3_mid}
    seg3_p3     pmos 0.6 0.13 1 {D segment_clear3 G T3 S seg3_mid}
    set3_p      pmos 0.6 0.13 1 {D segment_set3 G segment_clear3 S VDD}
    latch_high_p1 pmos 0.6 0.13 1 {D latch_high_stack G dec_low S VDD}
    latch_high_p2 pmos 0.6 0.13 1 {D dec_high G win_plus S latch_high_stack}
    dec_p       pmos 1 0.13 1 {D DEC G dec_low S VDD}
    dummy_p     pmos 1 0.13 1 {D VDD G dec_high S dummy}
    latch_low_p1  pmos 0.6 0.13 1 {D latch_low_stack G dec_high S VDD}
    latch_low_p2  pmos 0.6 0.13 1 {D dec_low G win_minus S latch_low_stack}
    seg5_p1     pmos 0.6 0.13 1 {D segment_clear5 G T5 S VDD}
    seg5_p2     pmos 0.6 0.13 1 {D seg5_mid G T4 S VDD}
    seg5_p3     pmos 0.6 0.13 1 {D segment_clear5 G T3 S seg5_mid}
    set5_p      pmos 0.6 0.13 1 {D segment_set5 G segment_clear5 S VDD}
    seg6_p1     pmos 0.6 0.13 1 {D segment_clear6 G T5 S VDD}
    seg6_p2     pmos 0.6 0.13 1 {D segment_clear6 G T4 S VDD}
    set6_p      pmos 0.6 0.13 1 {D segment_set6 G segment_clear6 S VDD}
    seg7_p1     pmos 0.6 0.13 1 {D segment_clear7 G T5 S VDD}
    seg7_p2     pmos 0.6 0.13 1 {D segment_clear7 G T4 S VDD}
    seg7_p3     pmos 0.6 0.13 1 {D segment_clear7 G T3 S VDD}
    set7_p      pmos 0.6 0.13 1 {D segment_set7 G segment_clear7 S VDD}
}

set decoder_n {
    clear5_n    nmos 0.3 0.13 1 {D clear5 G T5 S VSS}
    clear2_n    nmos 0.3 0.13 1 {D clear2 G T2 S VSS}
    clear1_n    nmos 0.3 0.13 1 {D clear1 G T1 S VSS}
    clear0_n    nmos 0.3 0.13 1 {D clear0 G T0 S VSS}
    seg1_n1     nmos 0.3 0.13 1 {D segment_clear1 G T5 S VSS}
    seg1_n2     nmos 0.3 0.13 1 {D segment_clear1 G T4 S VSS}
    seg1_n3     nmos 0.3 0.13 1 {D segment_clear1 G T3 S VSS}
    set1_n      nmos 0.3 0.13 1 {D segment_set1 G segment_clear1 S VSS}
    seg2_n1     nmos 0.3 0.13 1 {D segment_clear2 G T5 S VSS}
    seg2_n2     nmos 0.3 0.13 1 {D segment_clear2 G T4 S VSS}
    set2_n      nmos 0.3 0.13 1 {D segment_set2 G segment_clear2 S VSS}
    seg3_n1     nmos 0.3 0.13 1 {D segment_clear3 G T5 S VSS}
    seg3_n2     nmos 0.3 0.13 1 {D segment_clear3 G T4 S seg3_stack}
    seg3_n3     nmos 0.3 0.13 1 {D seg3_stack G T3 S VSS}
    set3_n      nmos 0.3 0.13 1 {D segment_set3 G segment_clear3 S VSS}
    latch_high_n1 nmos 0.3 0.13 1 {D VSS G win_plus S dec_high}
    latch_high_n2 nmos 0.3 0.13 1 {D dec_high G dec_low S VSS}
    dec_n       nmos 0.5 0.13 1 {D DEC G dec_low S VSS}
    dummy_n     nmos 0.5 0.13 1 {D dummy G dec_high S VSS}
    latch_low_n1  nmos 0.3 0.13 1 {D dec_low G win_minus S VSS}
    latch_low_n2  nmos 0.3 0.13 1 {D dec_low G dec_high S VSS}
    seg5_n1     nmos 0.3 0.13 1 {D seg5_stack G T5 S VSS}
    seg5_n2     nmos 0.3 0.13 1 {D segment_clear5 G T4 S seg5_stack}
    seg5_n3     nmos 0.3 0.13 1 {D segment_clear5 G T3 S seg5_stack}
    set5_n      nmos 0.3 0.13 1 {D segment_set5 G segment_clear5 S VSS}
    seg6_n1     nmos 0.3 0.13 1 {D seg6_stack G T5 S VSS}
    seg6_n2     nmos 0.3 0.13 1 {D segment_clear6 G T4 S seg6_stack}
    set6_n      nmos 0.3 0.13 1 {D segment_set6 G segment_clear6 S VSS}
    seg7_n1     nmos 0.3 0.13 1 {D seg7_stack1 G T5 S VSS}
    seg7_n2     nmos 0.3 0.13 1 {D seg7_stack2 G T4 S seg7_stack1}
    seg7_n3     nmos 0.3 0.13 1 {D segment_clear7 G T3 S seg7_stack2}
    set7_n      nmos 0.3 0.13 1 {D segment_set7 G segment_clear7 S VSS}
}

# clock buffers, switch drive and input switches, on both sides of the core
set switch_p_left {
    ckc_low_p   pmos 0.6 0.13 1 {D ckc_low G CKC S VDD}
    ckc_mid_p   pmos 0.6 0.13 1 {D ckc_mid G ckc_low S VDD}
    ckc_late_p  pmos 0.6 0.13 1 {D ckc_late G ckc_mid S VDD}
    clock_p     pmos 0.6 0.13 1 {D clock G ckc_late S VDD}
    nor_inp_p1  pmos 0.6 0.13 1 {D nor_inp_stack G CAL S VDD}
    nor_inp_p2  pmos 0.6 0.13 1 {D track_inp G CKC S nor_inp_stack}
    inv_inp_p   pmos 0.6 0.13 1 {D track_inp_low G track_inp S VDD}
    plus_inp_p  pmos 1.0 0.13 2 {D INP G track_inp_low S plus}
    plus_inn_p  pmos 1.0 0.13 2 {D plus G track_ref_low S INN}
}

set switch_p_right {
    minus_inn_p pmos 1.0 0.13 2 {D INN G track_minus_low S minus}
    minus_inp_p pmos 1.0 0.13 2 {D minus G VDD S INP}
    inv_minus_p pmos 0.6 0.13 1 {D track_minus_low G track_minus S VDD}
    nor_minus_p2 pmos 0.6 0.13 1 {D track_minus G CKC S nor_minus_stack}
    nor_minus_p1 pmos 0.6 0.13 1 {D nor_minus_stack G VSS S VDD}
    inv_ref_p   pmos 0.6 0.13 1 {D track_ref_low G track_ref S VDD}
    nor_ref_p2  pmos 0.6 0.13 1 {D track_ref G CKC S nor_ref_stack}
    nor_ref_p1  pmos 0.6 0.13 1 {D nor_ref_stack G cal_low S VDD}
    cal_p       pmos 0.6 0.13 1 {D cal_low G CAL S VDD}
}

set switch_n_left {
    ckc_low_n   nmos 0.3 0.13 1 {D ckc_low G CKC S VSS}
    ckc_mid_n   nmos 0.3 0.13 1 {D ckc_mid G ckc_low S VSS}
    ckc_late_n  nmos 0.3 0.13 1 {D ckc_late G ckc_mid S VSS}
    clock_n     nmos 0.3 0.13 1 {D clock G ckc_late S VSS}
    nor_inp_n1  nmos 0.3 0.13 1 {D track_inp G CKC S VSS}
    nor_inp_n2  nmos 0.3 0.13 1 {D track_inp G CAL S VSS}
    inv_inp_n   nmos 0.3 0.13 1 {D track_inp_low G track_inp S VSS}
    plus_inp_n  nmos 1.0 0.13 2 {D INP G track_inp S plus}
    plus_inn_n  nmos 1.0 0.13 2 {D plus G track_ref S INN}
}

set switch_n_right {
    minus_inn_n nmos 1.0 0.13 2 {D INN G track_minus S minus}
    minus_inp_n nmos 1.0 0.13 2 {D minus G VSS S INP}
    inv_minus_n nmos 0.3 0.13 1 {D track_minus_low G track_minus S VSS}
    nor_minus_n1 nmos 0.3 0.13 1 {D track_minus G CKC S VSS}
    nor_minus_n2 nmos 0.3 0.13 1 {D track_minus G VSS S VSS}
    inv_ref_n   nmos 0.3 0.13 1 {D track_ref_low G track_ref S VSS}
    nor_ref_n1  nmos 0.3 0.13 1 {D track_ref G CKC S VSS}
    nor_ref_n2  nmos 0.3 0.13 1 {D track_ref G cal_low S VSS}
    cal_n       nmos 0.3 0.13 1 {D cal_low G CAL S VSS}
}

# StrongARM core, mirrored about the middle
set core_p {
    win_plus_p  pmos 0.15 0.26 1 {D win_plus G out_plus S VDD}
    reset_drain_plus  pmos 0.3 0.13 1 {D drain_plus G clock S VDD}
    reset_out_plus    pmos 0.3 0.13 1 {D VDD G clock S out_plus}
    latch_p_plus  pmos 1 0.5 1 {D out_plus G out_minus S VDD}
    latch_p_minus pmos 1 0.5 1 {D VDD G out_plus S out_minus}
    reset_out_minus   pmos 0.3 0.13 1 {D out_minus G clock S VDD}
    reset_drain_minus pmos 0.3 0.13 1 {D VDD G clock S drain_minus}
    win_minus_p pmos 0.15 0.26 1 {D VDD G out_minus S win_minus}
}

# The tail takes two fingers with its drain in the middle, so both latch
# sources see the same neighbour.
set core_n [list \
    win_plus_n  nmos 0.15 0.13 1 {D win_plus G out_plus S VSS} \
    latch_n_plus  nmos 1 0.5 1 {D out_plus G out_minus S drain_plus} \
    tail nmos [expr {$tail_w / 2.0}] $tail_l 2 {D VSS G clock S tail} \
    latch_n_minus nmos 1 0.5 1 {D drain_minus G out_plus S out_minus} \
    win_minus_n nmos 0.15 0.13 1 {D VSS G out_minus S win_minus}]

set rows [list \
    decoder_p pmos $decoder_p \
    decoder_n nmos $decoder_n \
    front_p pmos [concat $switch_p_left $core_p $switch_p_right] \
    front_n nmos [concat $switch_n_left $core_n $switch_n_right]]

set partners {drain_plus drain_minus plus minus out_plus out_minus win_plus win_minus}
set partner [dict create]
foreach {a b} $partners {
    dict set partner $a $b
    dict set partner $b $a
}

# ---------------------------------------------------------------------------
# Place the devices
# ---------------------------------------------------------------------------

load comparator
box values 0 0 0 0

proc net_of {map label} {
    if {[dict exists $map $label]} {return [dict get $map $label]}
    return [dict get $map [string index $label 0]]
}

# one array device of each kind, far away, to read its shape
set kinds [dict create]
foreach up {1 0} {
    dict set kinds unit$up [list 2 [nmos_params $finger_w $finger_l 2 $up]]
    dict set kinds wide$up [list 2 [nmos_params $pair_w $finger_l 2 $up]]
    dict set kinds pair$up [list 2 [nmos_params $switch_w $switch_l 2 $up]]
    dict set kinds single$up [list 1 [nmos_params $switch_w $switch_l 1 $up]]
}
set k 0
dict for {kind entry} $kinds {
    lassign $entry nf params
    set x [expr {-1000 + 20 * $k}]
    box values ${x}um -1000um ${x}um -1000um
    magic::gencell sg13g2::sg13_lv_nmos prototype_$kind {*}$params
    incr k
}

# place each logic row at a scratch height, centred on x = 0
set row_count [expr {[llength $rows] / 3}]
set scratch 100.0
set r 0
foreach {row type entries} $rows {
    puts "placing row $row"
    set width 0.0
    set y0 [expr {$r * $scratch}]
    set gap [expr {$type eq "pmos" ? $pmos_gap : $device_gap}]
    foreach {name device w l nf map} $entries {
        box values [snap $width]um ${y0}um [snap $width]um ${y0}um
        magic::gencell sg13g2::sg13_lv_$device $name w $w l $l nf $nf guard 0 \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        set width [expr {$bx2 + $gap}]
    }
    set width [expr {$width - $gap + $device_gap}]
    set shift [snap [expr {-($width - $device_gap) / 2.0}]]
    set top 0.0
    set placed {}
    foreach {name device w l nf map} $entries {
        select cell $name
        move w [snap [expr {-$shift}]]um
        lassign [box values] bx1 by1 bx2 by2
        lappend placed $name $bx1 $nf $map
        set top [expr {max($top, $by2 - $y0)}]
    }
    set row_type($r) $type
    set row_placed($r) $placed
    set row_height($r) $top
    set row_half($r) [expr {($width - $device_gap) / 2.0}]
    puts [format "  %d devices, %.1f um wide" [expr {[llength $entries] / 6}] [expr {2 * $row_half($r)}]]
    incr r
}

# write the generated cells, so their shapes and labels can be read
select clear
writeall force

# read the array shapes, then drop the samples
dict for {kind entry} $kinds {
    lassign $entry nf params
    select cell prototype_$kind
    lassign [box values] bx1 by1 bx2 by2
    set def [instance list celldef prototype_$kind]
    set shape_def($kind) $def
    set shape_width($kind) [expr {$bx2 - $bx1}]
    set shape_height($kind) [expr {$by2 - $by1}]
    lassign [cell_diffusion $def] diff_low($kind) diff_high($kind)
    set shape_labels($kind) [dict create]
    foreach {text lx ly} [cell_labels $def $nf] {
        if {![dict exists $shape_labels($kind) $text]} {
            dict set shape_labels($kind) $text [list $lx $ly]
        }
    }
    delete
}
select clear

# ---------------------------------------------------------------------------
# Array columns
# Each half row runs from the centre out: a single switch, then units with a
# shared-drain switch pair between neighbours, a single switch, a dummy unit
# and the edge tap. The right half mirrors the left one with plus and minus
# exchanged, so each side has the same switches and drains.
# ---------------------------------------------------------------------------

set unit_width $shape_width(unit1)
set half [expr {$row_units / 2}]
set last_slot [expr {$row_units - 1}]
set slot_x [dict create]
set left_switches {}
set x [expr {-$center_half - $shape_width(single1)}]
lappend left_switches single $x [expr {$half - 1}] -1
for {set j [expr {$half - 1}]} {$j >= 0} {incr j -1} {
    set x [expr {$x - $array_gap - $unit_width}]
    dict set slot_x $j $x
    if {$j > 0} {
        set x [expr {$x - $array_gap - $shape_width(pair1)}]
        lappend left_switches pair $x [expr {$j - 1}] $j
    }
}
set x [expr {$x - $array_gap - $shape_width(single1)}]
lappend left_switches single $x -1 0
set dummy_x [expr {$x - $array_gap - $unit_width}]
set edge_x [expr {$dummy_x - $tap_gap - 0.15}]

proc mirror_slot {slot} {
    global last_slot
    return [expr {$slot < 0 ? -1 : $last_slot - $slot}]
}

set switches $left_switches
foreach {kind x left right} $left_switches {
    lappend switches $kind [expr {-$x - $shape_width(${kind}1)}] [mirror_slot $right] [mirror_slot $left]
}
for {set j 0} {$j < $half} {incr j} {
    dict set slot_x [mirror_slot $j] [expr {-[dict get $slot_x $j] - $unit_width}]
}

# plus finger on the left (N) or on the right (M)
proc orient {slot} {
    global last_slot
    return [expr {min($slot, $last_slot - $slot) % 2 ? "M" : "N"}]
}

# side of the drain at one end of a unit
proc drain_side {slot end} {
    set normal [expr {[orient $slot] eq "N"}]
    return [expr {($end eq "left") == $normal ? "plus" : "minus"}]
}

# ---------------------------------------------------------------------------
# Array rows, bottom to top, with the input pair in the middle
# ---------------------------------------------------------------------------

proc slot_lines {group} {
    global fixed_lines
    switch -glob -- $group {
        fixed {return $fixed_lines}
        segment4 {return {clear5 T5}}
        segment* {
            set s [string range $group 7 end]
            return [list segment_clear$s segment_set$s]
        }
        default {return [list clear$group T$group]}
    }
}

set pair_rows [expr {($pair_units + $row_units - 1) / $row_units}]
set missing [expr {$pair_rows * $row_units - $pair_units}]
set array_rows {}
foreach kind $trim_below {lappend array_rows $kind}
for {set k 0} {$k < $pair_rows} {incr k} {lappend array_rows pair}
foreach kind $trim_above {lappend array_rows $kind}
set array_count [llength $array_rows]

# slot groups of each row; a pair row short of units leaves its outer slots empty
set middle_pair [expr {[llength $trim_below] + $pair_rows / 2}]
for {set r 0} {$r < $array_count} {incr r} {
    set kind [lindex $array_rows $r]
    set groups {}
    for {set s 0} {$s < $row_units} {incr s} {
        if {$kind eq "binary"} {
            lappend groups [lindex $binary_slots $s]
        } else {
            lappend groups $kind
        }
    }
    if {$kind eq "pair" && $r == $middle_pair} {
        for {set k 0} {$k < $missing} {incr k} {
            set s [expr {$k % 2 ? $last_slot - $k / 2 : $k / 2}]
            lset groups $s empty
        }
    }
    set row_groups($r) $groups
    set row_lines($r) {}
    if {$kind ne "pair"} {
        foreach group $groups {
            foreach net [slot_lines $group] {
                if {[lsearch $row_lines($r) $net] < 0} {lappend row_lines($r) $net}
            }
        }
    }
}

# gates up in even rows, so two rows share each drain and each gate channel
proc row_up {r} {return [expr {$r % 2 == 0}]}

for {set c 0} {$c <= $array_count} {incr c} {
    if {$c % 2 == 0} {
        set nets [expr {($c / 2) % 2 ? {drain_minus drain_plus} : {drain_plus drain_minus}}]
        set channel_pitch($c) $drain_pitch
    } else {
        set nets $row_lines([expr {$c - 1}])
        lappend nets {*}[expr {(($c - 1) / 2) % 2 ? {minus plus} : {plus minus}}]
        if {$c < $array_count} {lappend nets {*}$row_lines($c)}
        set channel_pitch($c) $gate_pitch
    }
    set channel_nets($c) $nets
}

# switch gate lines, each fed from the logic by a trunk over the array
set array_lines {}
for {set r 0} {$r < $array_count} {incr r} {
    foreach net $row_lines($r) {
        if {$net ne "VSS" && [lsearch $array_lines $net] < 0} {lappend array_lines $net}
    }
}

# ---------------------------------------------------------------------------
# Logic terminals and track plan
# Heights stay relative to the row base until the channels are sized. A gate
# via sits 0.3 um above the row and a source/drain via 0.3 um below it.
# ---------------------------------------------------------------------------

set stubs {}
for {set r 0} {$r < $row_count} {incr r} {
    set supply [expr {$row_type($r) eq "pmos" ? "VDD" : "VSS"}]
    set ring_x($r) [expr {$row_half($r) + $ring_margin}]
    foreach side {-1 1} {
        lappend stubs $supply [expr {$side * ($ring_x($r) - 0.15)}] low$r ring
    }
    foreach {name bx1 nf map} $row_placed($r) {
        set def [instance list celldef $name]
        set seen {}
        foreach {label lx ly} [cell_labels $def $nf] {
            set net [net_of $map $label]
            set tx [expr {$bx1 + $lx}]
            set key [snap $tx],[snap $ly]
            if {[lsearch $seen $key] >= 0} {continue}
            lappend seen $key
            if {[string index $label 0] eq "G"} {
                lappend stubs $net $tx up$r $ly
            } else {
                lappend stubs $net $tx low$r $ly
            }
        }
    }
}

# collect the channels and stub positions of each net
set net_channels [dict create]
set net_xs [dict create]
foreach {net x channel ly} $stubs {
    if {![dict exists $net_channels $net] || [lsearch [dict get $net_channels $net] $channel] < 0} {
        dict lappend net_channels $net $channel
    }
    dict lappend net_xs $net $x
}

# fix the trunks of the array nets, which rise through the array as spines
# between VSS shields
set spine_x [dict create plus -3 drain_plus -1 tail 0 drain_minus 1 minus 3]
dict for {net k} $spine_x {dict set spine_x $net [snap [expr {$k * $spine_pitch}]]}
set shield [snap [expr {2 * $spine_pitch}]]
set trunk_x $spine_x
dict set trunk_x VSS -$shield
dict set trunk_x shield $shield
set inn_x -10.0
dict set trunk_x INN $inn_x

# place the other trunks near the middle of their contacts, partners mirrored
proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

# A gate line's trunk drops into the array, clear of the spines and edge lines.
# Partners keep two pitches to any other trunk, so both see the same neighbours.
proc free_place {x {net ""}} {
    global trunk_x pitch array_lines edge_x partner
    if {[lsearch $array_lines $net] >= 0 && (abs($x) < 2.6 || abs($x) > -$edge_x - 0.8)} {return 0}
    dict for {used xu} $trunk_x {
        set clearance [expr {[dict exists $partner $used] != [dict exists $partner $net] ? 2 : 1}]
        if {abs($xu - $x) < $clearance * $pitch - 0.001} {return 0}
    }
    return 1
}

set wanted {}
dict for {net channels} $net_channels {
    if {[dict exists $trunk_x $net]} {continue}
    if {[llength $channels] > 1 || [lsearch $ports $net] >= 0 || [lsearch $array_lines $net] >= 0} {
        lappend wanted [list $net [mean [dict get $net_xs $net]]]
    }
}
set wanted [concat [lsearch -all -inline -index 0 -regexp $wanted {^(out|win)_}] \
    [lsearch -all -inline -index 0 -not -regexp $wanted {^(out|win)_}]]
foreach item $wanted {
    lassign $item net x
    if {[dict exists $trunk_x $net]} {continue}
    if {[dict exists $partner $net]} {
        set other [dict get $partner $net]
        set distance [snap [expr {abs($x - [mean [dict get $net_xs $other]]) / 2.0}]]
        while {![free_place $distance $net] || ![free_place -$distance $net]} {
            set distance [snap [expr {$distance + $grid * 10}]]
        }
        set sign [expr {$x < 0 ? -1 : 1}]
        dict set trunk_x $net [snap [expr {$sign * $distance}]]
        dict set trunk_x $other [snap [expr {-$sign * $distance}]]
        continue
    }
    set x [snap $x]
    for {set k 0} {1} {incr k} {
        set candidate [snap [expr {$x + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $pitch / 2}]]
        if {[free_place $candidate $net]} {break}
    }
    dict set trunk_x $net $candidate
}

# pack each half channel: partners nested about the drain pair, so each net
# has a neighbour of its own side, then a free track, then the rest, where
# nets whose spans do not overlap share a track
proc pack {spans} {
    global partners
    set nested {}
    foreach {plus minus} $partners {
        if {[lsearch -index 0 $spans $plus] >= 0 && [lsearch -index 0 $spans $minus] >= 0} {
            set nested [concat [list $minus] $nested [list $plus]]
        }
    }
    set result [dict create]
    set k 0
    foreach net $nested {
        dict set result $net $k
        incr k
    }
    if {$k > 0} {incr k}
    set first $k
    set ends {}
    foreach item [lsort -real -index 1 $spans] {
        lassign $item net left right
        if {[dict exists $result $net]} {continue}
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + 0.9 > $left} {incr slot}
        if {$slot == [llength $ends]} {lappend ends $right} else {lset ends $slot $right}
        dict set result $net [expr {$first + $slot}]
    }
    return [list $result [expr {$first + [llength $ends]}]]
}

set spans [dict create]
foreach {net x channel ly} $stubs {
    dict lappend spans $channel $net $x
}
foreach channel [dict keys $spans] {
    set extent [dict create]
    foreach {net x} [dict get $spans $channel] {
        if {[dict exists $trunk_x $net]} {
            set x0 [dict get $trunk_x $net]
            if {![dict exists $extent $net]} {dict set extent $net [list $x0 $x0]}
        }
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] left right
            dict set extent $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
        } else {
            dict set extent $net [list $x $x]
        }
    }

    # partners take the span of both
    dict for {net lr} $extent {
        if {![dict exists $partner $net]} {continue}
        set other [dict get $partner $net]
        if {![dict exists $extent $other]} {continue}
        lassign $lr left right
        lassign [dict get $extent $other] other_left other_right
        dict set extent $net [list [expr {min($left, $other_left)}] [expr {max($right, $other_right)}]]
    }

    set items {}
    dict for {net lr} $extent {
        lassign $lr left right

        # stretch a short track to the Metal3 minimum area
        set right [expr {max($right, $left + 0.5)}]
        dict set extent $net [list $left $right]
        lappend items [list $net $left $right]
    }
    lassign [pack $items] slot($channel) count($channel)
    set extent_of($channel) $extent
}
for {set r 0} {$r < $row_count} {incr r} {
    foreach side {up low} {
        if {![info exists count($side$r)]} {set count($side$r) 0}
    }
}

for {set r 0} {$r <= $row_count} {incr r} {
    set tracks 0
    if {$r > 0} {incr tracks $count(up[expr {$r - 1}])}
    if {$r < $row_count} {incr tracks $count(low$r)}
    set channel_height($r) [expr {$tracks * $pitch + 1.2}]
}
puts "[dict size $trunk_x] trunks"
for {set r 0} {$r <= $row_count} {incr r} {
    puts [format "channel %d: %.2f um" $r $channel_height($r)]
}

# ---------------------------------------------------------------------------
# Logic heights: channel, ring, vias, devices, vias, ring
# ---------------------------------------------------------------------------

set y 0.0
for {set r 0} {$r < $row_count} {incr r} {
    set channel_bottom $y
    set y [expr {$y + $channel_height($r)}]
    if {$r > 0} {
        set first_up([expr {$r - 1}]) [expr {$channel_bottom + 0.45}]
    }
    set first_low($r) [expr {$y - 0.45 - ($count(low$r) - 1) * $pitch}]
    set ring_bottom($r) $y
    set sd_via($r) [expr {$y + 0.75}]
    set base($r) [expr {$y + 1.05}]
    set gate_via($r) [expr {$base($r) + $row_height($r) + 0.3}]
    set ring_top($r) [expr {$gate_via($r) + 0.75}]
    set y $ring_top($r)
}
set last_row [expr {$row_count - 1}]
set first_up($last_row) [expr {$y + 0.45}]
set logic_top [expr {$first_up($last_row) + $count(up$last_row) * $pitch + 0.3}]

proc track_y {channel net} {
    global slot
    return [slot_y $channel [dict get $slot($channel) $net]]
}

proc slot_y {channel k} {
    global first_up first_low pitch
    regexp {^(up|low)(\d+)$} $channel -> side r
    if {$side eq "up"} {
        return [expr {$first_up($r) + $k * $pitch}]
    }
    return [expr {$first_low($r) + $k * $pitch}]
}

# move the rows up to their base
for {set r 0} {$r < $row_count} {incr r} {
    foreach {name bx1 nf map} $row_placed($r) {
        select cell $name
        set lift [expr {$base($r) - $r * $scratch}]
        if {$lift >= 0} {
            move n [snap $lift]um
        } else {
            move s [snap [expr {-$lift}]]um
        }
    }
}
select clear

# ---------------------------------------------------------------------------
# Logic rings, contact straps, stubs, tracks
# ---------------------------------------------------------------------------

proc ring {type x1 y1 x2 y2} {
    if {$type eq "pmos"} {
        set diff nsd
        set contact nsc
    } else {
        set diff psd
        set contact psc
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.3}] \
                            $x1 [expr {$y2 - 0.3}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.3}] $y2 \
                            [expr {$x2 - 0.3}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect m1 $a $b $c $d
    }
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y1 + 0.23}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y2 - 0.23}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x1 + 0.23}] [expr {$y2 - 0.07}]
    rect $contact [expr {$x2 - 0.23}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

for {set r 0} {$r < $row_count} {incr r} {
    ring $row_type($r) -$ring_x($r) $ring_bottom($r) $ring_x($r) $ring_top($r)
    if {$row_type($r) eq "pmos"} {
        rect nwell [expr {-$ring_x($r) - 0.4}] [expr {$ring_bottom($r) - 0.4}] \
            [expr {$ring_x($r) + 0.4}] [expr {$ring_top($r) + 0.4}]
    }
}

# contact straps on Metal1 to the via lines, then Metal2 stubs to the tracks
set trunk_span [dict create]
foreach {net x channel ly} $stubs {
    regexp {^(up|low)(\d+)$} $channel -> side r
    if {$ly eq "ring"} {
        set yv [expr {$ring_bottom($r) + 0.15}]
    } elseif {$side eq "up"} {
        set yv $gate_via($r)
        rect m1 [expr {$x - 0.1}] [expr {$base($r) + $ly}] [expr {$x + 0.1}] $yv
    } else {
        set yv $sd_via($r)
        rect m1 [expr {$x - 0.1}] $yv [expr {$x + 0.1}] [expr {$base($r) + $ly}]
    }
    set ty [track_y $channel $net]
    rect m2 [expr {$x - 0.1}] [expr {min($yv, $ty) - 0.15}] \
        [expr {$x + 0.1}] [expr {max($yv, $ty) + 0.15}]
    via via1 m1 s m2 s $x $yv
    via via2 m2 v m3 h $x $ty
}

foreach channel [array names extent_of] {
    dict for {net lr} $extent_of($channel) {
        lassign $lr left right
        set ty [track_y $channel $net]
        rect m3 [expr {$left - 0.15}] [expr {$ty - 0.1}] [expr {$right + 0.15}] [expr {$ty + 0.1}]
        if {[dict exists $trunk_x $net]} {
            via via3 m3 h m4 v [dict get $trunk_x $net] $ty
            dict lappend trunk_span $net $ty
        }
    }
}

# ---------------------------------------------------------------------------
# Array heights
# Each channel holds its tracks between 0.35 um clearances to the rows.
# ---------------------------------------------------------------------------

set array_bottom [expr {$logic_top + 0.3}]
set join_y [expr {$array_bottom + 0.2}]
set y [expr {$array_bottom + 0.3}]
# pair rows hold the wider pair fingers, the others the trim unit
proc row_shape {r} {
    global array_rows
    return [expr {[lindex $array_rows $r] eq "pair" ? "wide" : "unit"}][row_up $r]
}
for {set c 0} {$c <= $array_count} {incr c} {
    set first [expr {$y + 0.35}]
    set k 0
    foreach net $channel_nets($c) {
        set array_track($c,$net) [expr {$first + $k * $channel_pitch($c)}]
        incr k
    }
    set y [expr {$first + ($k - 1) * $channel_pitch($c) + 0.35}]
    if {$c < $array_count} {
        set up [row_up $c]
        set shape [row_shape $c]
        set diff_bottom($c) [expr {$y + $diff_low($shape)}]
        set row_diffusion($c) [expr {$diff_high($shape) - $diff_low($shape)}]
        set y [expr {$y + $shape_height($shape)}]
    }
}
set array_top [expr {$y + 0.2}]
puts [format "logic %.1f um, array %.1f um" $logic_top [expr {$array_top - $array_bottom}]]
set top_bar [expr {$array_top + 0.3}]

# ---------------------------------------------------------------------------
# Array devices and their local wiring
# ---------------------------------------------------------------------------

proc place {name kind x y} {
    global kinds
    lassign [dict get $kinds $kind] nf params
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::sg13_lv_nmos $name {*}$params
}

proc label_at {kind label x y} {
    global shape_labels
    lassign [dict get $shape_labels($kind) $label] lx ly
    return [list [expr {$x + $lx}] [expr {$y + $ly}]]
}

# Metal1 from a contact to its track, with the via on the track
set array_stubs [dict create]
proc stub {net x y channel} {
    global array_track array_stubs
    set ty $array_track($channel,$net)
    set end [expr {$ty > $y ? $ty + 0.15 : $ty - 0.15}]
    rect m1 [expr {$x - 0.1}] [expr {min($y, $end)}] [expr {$x + 0.1}] [expr {max($y, $end)}]
    via via1 m1 s m2 h $x $ty
    dict lappend array_stubs $channel,$net $x
}

# A finger and its narrower switch cannot share diffusion as the generators
# draw them, since the switch gate would end 0.04 um from the finger's
# diffusion. A Metal1 strap at the contact's own height joins them instead.
proc strap {x1 x2 y} {
    rect m1 [expr {min($x1, $x2) - 0.1}] [expr {$y - 0.08}] [expr {max($x1, $x2) + 0.1}] [expr {$y + 0.08}]
}

# a tap to a Metal3 line, with a Metal2 pad long enough for its minimum area
proc tap_via {x y} {
    via via1 m1 s m2 s $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via2 m2 s m3 v $x $y
}

# a tap further up to a Metal4 line, the Metal3 pad stretched outwards
proc tap_stack {x y} {
    tap_via $x $y
    set outer [expr {$x < 0 ? $x - 0.65 : $x + 0.65}]
    rect m3 [expr {min($x, $outer) - 0.1}] [expr {$y - 0.1}] [expr {max($x, $outer) + 0.1}] [expr {$y + 0.1}]
    via via3 m3 v m4 v $x $y
}

# A segment row's tap reaches its shield through pads no taller than a line,
# stretched outwards, so its Metal3 keeps the rule space to the joining line.
proc tie_stack {x y} {
    set outer [expr {$x < 0 ? -1 : 1}]
    via via1 m1 h m2 h $x $y
    rect m2 [expr {min($x, $x + $outer * 0.35) - 0.15}] [expr {$y - 0.15}] \
        [expr {max($x, $x + $outer * 0.35) + 0.15}] [expr {$y + 0.15}]
    via via2 m2 h m3 h $x $y
    rect m3 [expr {min($x, $x + $outer * 0.65) - 0.1}] [expr {$y - 0.1}] \
        [expr {max($x, $x + $outer * 0.65) + 0.1}] [expr {$y + 0.1}]
    via via3 m3 h m4 v $x $y
}

# a contact column up to a Metal3 line along the row
proc column_via {x y} {
    via via1 m1 v m2 s $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via2 m2 s m3 h $x $y
}

# tie a dummy unit's gates and diffusion to the edge tap
proc tie_dummy {kind x y up} {
    global edge_x
    lassign [label_at $kind G0 $x $y] gx gy
    lassign [label_at $kind D0 $x $y] d0x
    lassign [label_at $kind D1 $x $y] d1x
    set y_low [expr {$up ? $gy - 0.55 : $gy - 0.08}]
    set y_high [expr {$up ? $gy + 0.08 : $gy + 0.55}]
    set inner [expr {$x < 0 ? $d1x + 0.13 : $d0x - 0.13}]
    set outer [expr {$x < 0 ? $edge_x - 0.15 : -$edge_x + 0.15}]
    rect m1 [expr {min($inner, $outer)}] $y_low [expr {max($inner, $outer)}] $y_high
}

for {set r 0} {$r < $array_count} {incr r} {
    set kind [lindex $array_rows $r]
    set up [row_up $r]
    set gate_channel [expr {$up ? $r + 1 : $r}]
    set drain_channel [expr {$up ? $r : $r + 1}]
    set yb $diff_bottom($r)
    set shape [row_shape $r]
    set diffusion $row_diffusion($r)
    set unit_y [expr {$yb - $diff_low($shape)}]
    set tail_y [expr {$yb + $diffusion / 2.0}]
    set tail_xs [dict get $spine_x tail]
    puts "placing array row $r, $kind"

    # units
    set drains [dict create]
    for {set s 0} {$s < $row_units} {incr s} {
        set group [lindex $row_groups($r) $s]
        if {$group eq "empty"} {continue}
        set x [dict get $slot_x $s]
        place unit_${r}_$s $shape $x $unit_y
        set normal [expr {[orient $s] eq "N"}]
        lassign [label_at $shape G0 $x $unit_y] gx gy
        stub [expr {$normal ? "plus" : "minus"}] $gx $gy $gate_channel
        lassign [label_at $shape G1 $x $unit_y] gx gy
        stub [expr {$normal ? "minus" : "plus"}] $gx $gy $gate_channel
        lassign [label_at $shape S1 $x $unit_y] sx sy
        column_via $sx $tail_y
        lappend tail_xs $sx
        foreach end {left right} label {D0 D1} {
            lassign [label_at $shape $label $x $unit_y] dx dy
            if {$kind eq "pair"} {
                stub drain_[drain_side $s $end] $dx $dy $drain_channel
            } else {
                dict set drains $s,$end $dx
            }
        }
    }

    # tail line along the row, on Metal3 over the units
    rect m3 [expr {[tcl::mathfunc::min {*}$tail_xs] - 0.15}] [expr {$tail_y - 0.1}] \
        [expr {[tcl::mathfunc::max {*}$tail_xs] + 0.15}] [expr {$tail_y + 0.1}]
    via via3 m3 h m4 v [dict get $spine_x tail] $tail_y
    dict lappend trunk_span tail $tail_y

    # dummy units at the row ends
    foreach x [list $dummy_x [expr {-$dummy_x - $unit_width}]] side {left right} {
        place dummy_${r}_$side $shape $x $unit_y
        tie_dummy $shape $x $unit_y $up
    }
    if {$kind eq "pair"} {continue}

    # drain switches, each strapped to its finger's drain
    set k 0
    foreach {form x left right} $switches {
        set shape $form$up
        if {$up} {
            set y [expr {$yb - $diff_low($shape)}]
        } else {
            set y [expr {$yb + $diffusion - $diff_high($shape)}]
        }
        place switch_${r}_$k $shape $x $y
        incr k
        if {$form eq "pair"} {
            set polarity [drain_side $right left]
            set terminals [list D0 finger $left right G0 gate $left - \
                S1 drain - - G1 gate $right - D1 finger $right left]
        } elseif {$left < 0} {
            set polarity [drain_side $right left]
            set terminals [list D drain - - G gate $right - S finger $right left]
        } else {
            set polarity [drain_side $left right]
            set terminals [list D finger $left right G gate $left - S drain - -]
        }
        foreach {label role s end} $terminals {
            lassign [label_at $shape $label $x $y] tx ty
            switch $role {
                drain {stub drain_$polarity $tx $ty $drain_channel}
                finger {strap [dict get $drains $s,$end] $tx $ty}
                gate {
                    lassign [slot_lines [lindex $row_groups($r) $s]] on_plus on_minus
                    stub [expr {$polarity eq "plus" ? $on_plus : $on_minus}] $tx $ty $gate_channel
                }
            }
        }
    }
    if {![string match segment* $kind]} {continue}

    # join the segment's finger drains of each side on Metal3, plus on the
    # gate side of the tail line and minus on the drain side
    foreach polarity {plus minus} {
        set side [expr {($polarity eq "plus") == $up ? 1 : -1}]
        set line_y [expr {$tail_y + $side * $join_offset}]
        set xs {}
        dict for {key dx} $drains {
            lassign [split $key ,] s end
            if {[drain_side $s $end] ne $polarity} {continue}
            column_via $dx $line_y
            lappend xs $dx
        }
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$line_y - 0.1}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$line_y + 0.1}]
        puts [format "  %s drains joined over %.2f um" $polarity \
            [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]]
    }
}

# ---------------------------------------------------------------------------
# Array taps, tracks, spines and edge lines
# ---------------------------------------------------------------------------

# substrate tap lines in the middle and at both edges
foreach xt [list $edge_x 0 [expr {-$edge_x}]] {
    set y1 [expr {$array_bottom + 0.3}]
    rect psd [expr {$xt - 0.15}] $y1 [expr {$xt + 0.15}] $array_top
    rect m1 [expr {$xt - 0.15}] $y1 [expr {$xt + 0.15}] $array_top
    rect psc [expr {$xt - 0.08}] [expr {$y1 + 0.07}] [expr {$xt + 0.08}] [expr {$array_top - 0.07}]
}

# tie the taps to the VSS lines in every row, in the wider gap between the
# tail line and the channels, since the Metal2 pads cross the drain tracks' x
for {set r 0} {$r < $array_count} {incr r} {
    set tail_y [expr {$diff_bottom($r) + $row_diffusion($r) / 2.0}]
    set below [tcl::mathfunc::max {*}[lmap net $channel_nets($r) {set array_track($r,$net)}]]
    set above [tcl::mathfunc::min {*}[lmap net $channel_nets([expr {$r + 1}]) \
        {set array_track([expr {$r + 1}],$net)}]]
    set wider [expr {$above - $tail_y > $tail_y - $below ? $above : $below}]
    set ym [expr {($tail_y + $wider) / 2.0}]

    # Beyond a segment's joining line, the middle tie moves out by one line
    # pitch. A Metal3 stub on each shield mirrors its pads across the tail
    # line, so the plus and minus lines see the same metal.
    if {[string match segment* [lindex $array_rows $r]]} {
        set offset [expr {($wider > $tail_y ? 2 : -2) * $join_offset}]
        set yc [expr {$tail_y + $offset}]
        set ys [expr {$tail_y - $offset}]
        rect m1 [expr {-$shield - 0.15}] [expr {$yc - 0.15}] [expr {$shield + 0.15}] [expr {$yc + 0.15}]
        foreach xt [list -$shield $shield] {
            tie_stack $xt $yc
            set outer [expr {$xt < 0 ? $xt - 0.65 : $xt + 0.65}]
            rect m3 [expr {min($xt, $outer) - 0.1}] [expr {$ys - 0.1}] \
                [expr {max($xt, $outer) + 0.1}] [expr {$ys + 0.1}]
            via via3 m3 h m4 v $xt $ys
        }
    } else {
        rect m1 [expr {-$shield - 0.15}] [expr {$ym - 0.15}] [expr {$shield + 0.15}] [expr {$ym + 0.15}]
        foreach xt [list -$shield $shield] {
            tap_stack $xt $ym
        }
    }
    foreach xt [list $edge_x [expr {-$edge_x}]] {
        tap_via $xt $ym
    }
}

# VSS shields beside the drain spines, Metal3 lines over the edge taps,
# joined on top
foreach xt [list -$shield $shield] {
    rect m4 [expr {$xt - 0.1}] [expr {$join_y - 0.15}] [expr {$xt + 0.1}] [expr {$top_bar + 0.1}]
}
dict lappend trunk_span VSS $top_bar
foreach xt [list $edge_x [expr {-$edge_x}]] {
    rect m3 [expr {$xt - 0.1}] [expr {$array_bottom + 0.3}] [expr {$xt + 0.1}] [expr {$top_bar + 0.15}]
    via via3 m3 v m4 h $xt $top_bar
}
rect m4 [expr {$edge_x - 0.15}] [expr {$top_bar - 0.1}] [expr {-$edge_x + 0.15}] [expr {$top_bar + 0.1}]

# tracks, each from its stubs to its spine or trunk
dict for {key xs} $array_stubs {
    lassign [split $key ,] c net
    set ty $array_track($c,$net)
    if {$net eq "VSS" || [dict exists $spine_x $net]} {
        if {$net eq "VSS"} {
            set xe [expr {[mean $xs] < 0 ? -$shield : $shield}]
        } else {
            set xe [dict get $spine_x $net]
            dict lappend trunk_span $net $ty
        }
        via via2 m2 h m3 h $xe $ty
        via via3 m3 h m4 v $xe $ty

        # Drain pads stretch towards the tail spine, clear of the balance
        # stubs on the shields.
        if {[string match drain_* $net]} {
            set inner [expr {$xe < 0 ? $xe + 0.5 : $xe - 0.5}]
            rect m3 [expr {min($xe, $inner) - 0.15}] [expr {$ty - 0.1}] \
                [expr {max($xe, $inner) + 0.15}] [expr {$ty + 0.1}]
        } else {
            rect m3 [expr {$xe - 0.4}] [expr {$ty - 0.1}] [expr {$xe + 0.4}] [expr {$ty + 0.1}]
        }
    } else {
        set xe [dict get $trunk_x $net]
        via via2 m2 h m3 h $xe $ty
        via via3 m3 h m4 v $xe $ty

        # stretch the Metal3 pad outwards to its minimum area
        set outer [expr {$xe < 0 ? $xe - 0.6 : $xe + 0.6}]
        rect m3 [expr {min($xe, $outer) - 0.15}] [expr {$ty - 0.1}] [expr {max($xe, $outer) + 0.15}] [expr {$ty + 0.1}]
        dict lappend trunk_span $net $ty
    }
    lappend xs $xe
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    rect m2 [expr {$left - 0.15}] [expr {$ty - 0.1}] [expr {$right + 0.15}] [expr {$ty + 0.1}]
}

# ---------------------------------------------------------------------------
# Reference decoupling: four 18 um MIM units over the array, top plate on INN
# ---------------------------------------------------------------------------

set cap_pitch 20.0
set cap_y0 [expr {$array_bottom + 4.0}]
set plate 19.2
set cap_gap 2.8
set column_pitch [expr {$plate + $cap_gap}]
set cap_x0 [expr {-($column_pitch + $plate) / 2.0}]
set index 0
foreach {column line} {0 0 1 0 0 1 1 1} {
    set xc [snap [expr {$cap_x0 + $column * $column_pitch}]]
    set yc [snap [expr {$cap_y0 + $line * $cap_pitch}]]
    box values ${xc}um ${yc}um ${xc}um ${yc}um
    magic::gencell sg13g2::cap_cmim decouple$index w 18 l 18
    incr index
}

# join the bottom plates on Metal5 and the top plates on TopMetal1
foreach dy {8.6 28.6} {
    rect m5 [expr {$cap_x0 + $plate - 0.1}] [expr {$cap_y0 + $dy}] \
        [expr {$cap_x0 + $column_pitch + 0.1}] [expr {$cap_y0 + $dy + 2.0}]
    rect m6 -4.2 [expr {$cap_y0 + $dy - 0.6}] 4.2 [expr {$cap_y0 + $dy + 2.6}]
}
rect m5 [expr {$cap_x0 + 8.6}] [expr {$cap_y0 + $plate - 0.1}] \
    [expr {$cap_x0 + 10.6}] [expr {$cap_y0 + $cap_pitch + 0.1}]
rect m6 [expr {$cap_x0 + 8.0}] [expr {$cap_y0 + 17.0}] \
    [expr {$cap_x0 + 11.2}] [expr {$cap_y0 + 23.0}]

# bottom plate: the lower bridge down to both VSS shields
foreach xt [list -$shield $shield] {
    via via4 m4 v m5 s $xt [expr {$cap_y0 + 9.6}]
}

# top plate: TopMetal1 down from the lower left unit to a TopVia1 on the INN trunk
set y_inn [expr {$cap_y0 - 2.4}]
rect m6 [expr {$inn_x - 1.0}] [expr {$y_inn - 1.0}] [expr {$inn_x + 1.0}] [expr {$cap_y0 + 3.0}]
rect m5 [expr {$inn_x - 0.31}] [expr {$y_inn - 0.31}] [expr {$inn_x + 0.31}] [expr {$y_inn + 1.3}]
rect via5 [expr {$inn_x - 0.31}] [expr {$y_inn - 0.31}] [expr {$inn_x + 0.31}] [expr {$y_inn + 0.31}]
via via4 m4 s m5 s $inn_x [expr {$y_inn + 1.1}]
dict lappend trunk_span INN [expr {$y_inn + 1.1}]

# ---------------------------------------------------------------------------
# Trunks and ports
# ---------------------------------------------------------------------------

dict for {net ys} $trunk_span {
    set xt [dict get $trunk_x $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect m4 [expr {$xt - 0.1}] [expr {$y1 - 0.15}] [expr {$xt + 0.1}] [expr {$y2 + 0.15}]
    if {[lsearch $ports $net] >= 0} {
        box values [snap [expr {$xt - 0.1}]]um [snap $y1]um [snap [expr {$xt + 0.1}]]um [snap [expr {$y1 + 0.2}]]um
        label $net c metal4
        port make
    }
}

# the right shield runs as far down as the VSS trunk on the left
set ys [dict get $trunk_span VSS]
rect m4 [expr {$shield - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$shield + 0.1}] $join_y

# ---------------------------------------------------------------------------
# Write the views
# ---------------------------------------------------------------------------

select top cell
lassign [box values] ax1 ay1 ax2 ay2
puts [format "comparator: %.1f x %.1f um" [expr {$ax2 - $ax1}] [expr {$ay2 - $ay1}]]
writeall force
gds write comparator.gds
puts "wrote $out/comparator.mag and comparator.gds"
quit -noprompt
