# Comparator and trim DAC layout

set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout
file mkdir $out
cd $out

# start from an empty cell, not from the last run's views
file delete {*}[glob -nocomplain *.mag *.ext]

# Rows are placed bottom to top, each in its own tap ring. Gate contacts
# reach up and source/drain contacts down on Metal2 to Metal3 tracks in the
# channel between two rows. A net used in more than one channel, and every
# port, gets a vertical Metal4 trunk over the rows.
set grid 0.005
set pitch 0.48
set device_gap 0.4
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

# ---------------------------------------------------------------------------
# Device rows, bottom to top
# Entry: instance, device, w per finger, l, nf, label map (D S G or finger
# labels D0 G1 ...). A label not in the map takes the entry of its first letter.
# ---------------------------------------------------------------------------

set logic_p_front {
    ckc_low_p   pmos 0.6 0.13 1 {D ckc_low G CKC S VDD}
    ckc_mid_p   pmos 0.6 0.13 1 {D ckc_mid G ckc_low S VDD}
    ckc_late_p  pmos 0.6 0.13 1 {D ckc_late G ckc_mid S VDD}
    clock_p     pmos 0.6 0.13 1 {D clock G ckc_late S VDD}
    cal_p       pmos 0.6 0.13 1 {D cal_low G CAL S VDD}
    nor_inp_p1  pmos 0.6 0.13 1 {D nor_inp_stack G CAL S VDD}
    nor_inp_p2  pmos 0.6 0.13 1 {D track_inp G CKC S nor_inp_stack}
    inv_inp_p   pmos 0.6 0.13 1 {D track_inp_low G track_inp S VDD}
    nor_ref_p1  pmos 0.6 0.13 1 {D nor_ref_stack G cal_low S VDD}
    nor_ref_p2  pmos 0.6 0.13 1 {D track_ref G CKC S nor_ref_stack}
    inv_ref_p   pmos 0.6 0.13 1 {D track_ref_low G track_ref S VDD}
    nor_minus_p1 pmos 0.6 0.13 1 {D nor_minus_stack G VSS S VDD}
    nor_minus_p2 pmos 0.6 0.13 1 {D track_minus G CKC S nor_minus_stack}
    inv_minus_p pmos 0.6 0.13 1 {D track_minus_low G track_minus S VDD}
    plus_inp_p  pmos 0.5 0.13 1 {D INP G track_inp_low S plus}
    plus_inn_p  pmos 0.5 0.13 1 {D plus G track_ref_low S INN}
    minus_inn_p pmos 0.5 0.13 1 {D INN G track_minus_low S minus}
    minus_inp_p pmos 0.5 0.13 1 {D minus G VDD S INP}
}

set logic_p_back {
    clear5_p    pmos 0.6 0.13 1 {D clear5 G T5 S VDD}
    clear4_p    pmos 0.6 0.13 1 {D clear4 G T4 S VDD}
    clear3_p    pmos 0.6 0.13 1 {D clear3 G T3 S VDD}
    clear2_p    pmos 0.6 0.13 1 {D clear2 G T2 S VDD}
    clear1_p    pmos 0.6 0.13 1 {D clear1 G T1 S VDD}
    clear0_p    pmos 0.6 0.13 1 {D clear0 G T0 S VDD}
    latch_high_p1 pmos 0.6 0.13 1 {D latch_high_stack G dec_low S VDD}
    latch_high_p2 pmos 0.6 0.13 1 {D dec_high G win_plus S latch_high_stack}
    dec_p       pmos 1 0.13 1 {D DEC G dec_low S VDD}
    win_plus_p  pmos 0.15 0.26 1 {D win_plus G out_plus S VDD}
    reset_drain_plus  pmos 0.3 0.13 1 {D drain_plus G clock S VDD}
    reset_out_plus    pmos 0.3 0.13 1 {D VDD G clock S out_plus}
    latch_p_plus  pmos 1 0.5 1 {D out_plus G out_minus S VDD}
    latch_p_minus pmos 1 0.5 1 {D VDD G out_plus S out_minus}
    reset_out_minus   pmos 0.3 0.13 1 {D out_minus G clock S VDD}
    reset_drain_minus pmos 0.3 0.13 1 {D VDD G clock S drain_minus}
    win_minus_p pmos 0.15 0.26 1 {D VDD G out_minus S win_minus}
    dummy_p     pmos 1 0.13 1 {D VDD G dec_high S dummy}
    latch_low_p1  pmos 0.6 0.13 1 {D latch_low_stack G dec_high S VDD}
    latch_low_p2  pmos 0.6 0.13 1 {D dec_low G win_minus S latch_low_stack}
}

set logic_n_front {
    ckc_low_n   nmos 0.3 0.13 1 {D ckc_low G CKC S VSS}
    ckc_mid_n   nmos 0.3 0.13 1 {D ckc_mid G ckc_low S VSS}
    ckc_late_n  nmos 0.3 0.13 1 {D ckc_late G ckc_mid S VSS}
    clock_n     nmos 0.3 0.13 1 {D clock G ckc_late S VSS}
    cal_n       nmos 0.3 0.13 1 {D cal_low G CAL S VSS}
    nor_inp_n1  nmos 0.3 0.13 1 {D track_inp G CKC S VSS}
    nor_inp_n2  nmos 0.3 0.13 1 {D track_inp G CAL S VSS}
    inv_inp_n   nmos 0.3 0.13 1 {D track_inp_low G track_inp S VSS}
    nor_ref_n1  nmos 0.3 0.13 1 {D track_ref G CKC S VSS}
    nor_ref_n2  nmos 0.3 0.13 1 {D track_ref G cal_low S VSS}
    inv_ref_n   nmos 0.3 0.13 1 {D track_ref_low G track_ref S VSS}
    nor_minus_n1 nmos 0.3 0.13 1 {D track_minus G CKC S VSS}
    nor_minus_n2 nmos 0.3 0.13 1 {D track_minus G VSS S VSS}
    inv_minus_n nmos 0.3 0.13 1 {D track_minus_low G track_minus S VSS}
    plus_inp_n  nmos 0.5 0.13 1 {D INP G track_inp S plus}
    plus_inn_n  nmos 0.5 0.13 1 {D plus G track_ref S INN}
    minus_inn_n nmos 0.5 0.13 1 {D INN G track_minus S minus}
    minus_inp_n nmos 0.5 0.13 1 {D minus G VSS S INP}
}

set logic_n_back {
    clear5_n    nmos 0.3 0.13 1 {D clear5 G T5 S VSS}
    clear4_n    nmos 0.3 0.13 1 {D clear4 G T4 S VSS}
    clear3_n    nmos 0.3 0.13 1 {D clear3 G T3 S VSS}
    clear2_n    nmos 0.3 0.13 1 {D clear2 G T2 S VSS}
    clear1_n    nmos 0.3 0.13 1 {D clear1 G T1 S VSS}
    clear0_n    nmos 0.3 0.13 1 {D clear0 G T0 S VSS}
    dec_n       nmos 0.5 0.13 1 {D DEC G dec_low S VSS}
    tail        nmos 0.3 3 1 {D tail G clock S VSS}
    win_plus_n  nmos 0.15 0.13 1 {D win_plus G out_plus S VSS}
    latch_n_plus  nmos 1 0.5 1 {D out_plus G out_minus S drain_plus}
    latch_n_minus nmos 1 0.5 1 {D drain_minus G out_plus S out_minus}
    win_minus_n nmos 0.15 0.13 1 {D VSS G out_minus S win_minus}
    latch_high_n1 nmos 0.3 0.13 1 {D VSS G win_plus S dec_high}
    latch_high_n2 nmos 0.3 0.13 1 {D dec_high G dec_low S VSS}
    latch_low_n1  nmos 0.3 0.13 1 {D dec_low G win_minus S VSS}
    latch_low_n2  nmos 0.3 0.13 1 {D dec_low G dec_high S VSS}
    dummy_n     nmos 0.5 0.13 1 {D dummy G dec_high S VSS}
}

# finger drain switches, the same order in both rows, dummies at the ends
set switch_dummy {nmos 0.2 0.13 1 {D VSS G VSS S VSS}}
set switches_minus [list switch_minus_left {*}$switch_dummy]
set switches_plus [list switch_plus_left {*}$switch_dummy]
foreach bit {5 4 3 2 1 0} {
    set fingers [expr {1 << $bit}]
    lappend switches_minus connect${bit}_minus nmos 0.2 0.13 $fingers \
        [list D drain_minus G T$bit S group_minus$bit]
    lappend switches_plus connect${bit}_plus nmos 0.2 0.13 $fingers \
        [list D drain_plus G clear$bit S group_plus$bit]
}
lappend switches_minus connect_fixed nmos 0.2 0.13 1 {D drain_minus G cal_low S group_fixed}
lappend switches_plus connect_dummy nmos 0.2 0.13 1 {D drain_plus G VSS S group_dummy}
lappend switches_minus switch_minus_right {*}$switch_dummy
lappend switches_plus switch_plus_right {*}$switch_dummy

# trim units on a 4 x 16 grid, point symmetric about the centre
# Half position p (rows 0 and 1) takes its array from the trailing zeros of
# p + 1, so the halves hold 16, 8, 4, 2 and 1 pairs of units; the last pair is
# the LSB unit and the fixed half-LSB unit next to the centre. Each unit is a
# plus and a minus finger on a shared tail source, and the finger order flips
# between neighbours and between mirror positions.
proc trim_group {row column} {
    if {$row >= 2} {
        set row [expr {3 - $row}]
        set column [expr {15 - $column}]
        set mirrored 1
    } else {
        set mirrored 0
    }
    set p [expr {16 * $row + ($column ^ 8)}]
    set zeros 0
    for {set k [expr {$p + 1}]} {$k % 2 == 0} {set k [expr {$k / 2}]} {incr zeros}
    if {$zeros == 5} {
        return [expr {$mirrored ? "fixed" : "0"}]
    }
    return [expr {5 - $zeros}]
}

proc trim_row {row} {
    set unit_dummy {nmos 0.6 0.5 2 {D VSS G VSS S VSS}}
    set entries [list trim${row}_left {*}$unit_dummy]
    for {set column 0} {$column < 16} {incr column} {
        set group [trim_group $row $column]
        if {$group eq "fixed"} {
            set drain_plus group_dummy
            set drain_minus group_fixed
        } else {
            set drain_plus group_plus$group
            set drain_minus group_minus$group
        }
        set flip [expr {($row + $column + ($row >= 2)) % 2}]
        if {$flip} {
            set map [list D0 $drain_minus G0 minus D1 $drain_plus G1 plus S tail]
        } else {
            set map [list D0 $drain_plus G0 plus D1 $drain_minus G1 minus S tail]
        }
        lappend entries trim${row}_$column nmos 0.6 0.5 2 $map
    }
    lappend entries trim${row}_right {*}$unit_dummy
    return $entries
}

# input pair as A B B A units of two fingers, dummies at the ends
set pair_dummy {nmos 3.65 0.5 2 {D VSS G VSS S VSS}}
set pair_plus {nmos 3.65 0.5 2 {D drain_plus G plus S tail}}
set pair_minus {nmos 3.65 0.5 2 {D drain_minus G minus S tail}}
set pair [list pair_left {*}$pair_dummy pair_plus_a {*}$pair_plus \
    pair_minus_a {*}$pair_minus pair_minus_b {*}$pair_minus \
    pair_plus_b {*}$pair_plus pair_right {*}$pair_dummy]

set rows [list \
    logic_p_front pmos $logic_p_front \
    logic_n_front nmos $logic_n_front \
    logic_p_back pmos $logic_p_back \
    logic_n_back nmos $logic_n_back \
    switch_minus nmos $switches_minus \
    switch_plus nmos $switches_plus \
    trim0 nmos [trim_row 0] \
    trim1 nmos [trim_row 1] \
    pair nmos $pair \
    trim2 nmos [trim_row 2] \
    trim3 nmos [trim_row 3]]

# ---------------------------------------------------------------------------
# Place the devices
# ---------------------------------------------------------------------------

load comparator
box values 0 0 0 0

proc net_of {map label} {
    if {[dict exists $map $label]} {return [dict get $map $label]}
    return [dict get $map [string index $label 0]]
}

# place each row at a scratch height, centred on x = 0
set row_count [expr {[llength $rows] / 3}]
set scratch 100.0
set r 0
foreach {row type entries} $rows {
    puts "placing row $row"
    set width 0.0
    set y0 [expr {$r * $scratch}]
    foreach {name device w l nf map} $entries {
        box values [snap $width]um ${y0}um [snap $width]um ${y0}um
        magic::gencell sg13g2::sg13_lv_$device $name w $w l $l nf $nf guard 0 \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        set width [expr {$bx2 + $device_gap}]
    }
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

# write the generated cells, so their labels can be read
select clear
writeall force

# ---------------------------------------------------------------------------
# Terminals and track plan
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

# The StrongARM turns any difference in coupling between its two sides into
# offset and into a code-dependent trim step. Each side's net and its partner
# run on neighbouring tracks and trunks of equal length, between VSS shields.
# The tail and the internal clock get shields of their own.
set partners {plus minus drain_plus drain_minus out_plus out_minus
    win_plus win_minus group_dummy group_fixed}
foreach bit {0 1 2 3 4 5} {lappend partners group_plus$bit group_minus$bit}
set lonely {tail clock}
set partner [dict create]
foreach {a b} $partners {
    dict set partner $a $b
    dict set partner $b $a
}

# put a trunk over the rows near the middle of each net
proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}
set trunk_nets {}
dict for {net channels} $net_channels {
    if {[llength $channels] > 1 || [lsearch $ports $net] >= 0} {
        lappend trunk_nets $net
        if {[dict exists $partner $net]} {lappend trunk_nets [dict get $partner $net]}
    }
}
set trunk_nets [lsort -unique $trunk_nets]
set wanted {}
foreach net $trunk_nets {
    if {[dict exists $partner $net]} {
        set other [dict get $partner $net]
        if {[string compare $net $other] > 0} {continue}
        set xs [concat [dict get $net_xs $net] [dict get $net_xs $other]]
        lappend wanted [list [list $net $other] [mean $xs] 1]
    } else {
        lappend wanted [list [list $net] [mean [dict get $net_xs $net]] \
            [expr {[lsearch $lonely $net] >= 0}]]
    }
}
# Shields sit one pitch from the nets they guard. One free place more cut the
# coupling but lengthened every route, and the drain nodes gained capacitance.
set clearance 1
set trunk_x [dict create]
set shield_x {}
set last -1e9
set last_wide 0
foreach item [lsort -real -index 1 $wanted] {
    lassign $item nets x wide
    set x [expr {$x - $pitch * ([llength $nets] - 1) / 2.0}]
    if {$wide} {
        if {!$last_wide || $x - $clearance * $pitch > $last + $pitch} {
            set last [snap [expr {max($x - $clearance * $pitch, $last + $pitch)}]]
            lappend shield_x $last
        }
        set x [expr {$last + $clearance * $pitch}]
    } else {
        set x [snap [expr {max($x, $last + $pitch)}]]
    }
    foreach net $nets {
        dict set trunk_x $net [snap $x]
        set last [snap $x]
        set x [expr {$x + $pitch}]
    }
    if {$wide} {
        set last [snap [expr {$last + $clearance * $pitch}]]
        lappend shield_x $last
    }
    set last_wide $wide
}

# pack each half channel: the pairs and lonely nets first, each on tracks of
# their own between VSS shield tracks, then the rest, where nets whose spans
# do not overlap share a track
proc pack {spans} {
    global partner lonely clearance
    set result [dict create]
    set shields {}
    set k 0
    foreach item [lsort -index 0 $spans] {
        set net [lindex $item 0]
        if {[dict exists $result $net]} {continue}
        if {[dict exists $partner $net] && [lsearch -index 0 $spans [dict get $partner $net]] >= 0} {
            lappend shields $k
            dict set result $net [incr k $clearance]
            dict set result [dict get $partner $net] [incr k]
            incr k $clearance
        } elseif {[dict exists $partner $net] || [lsearch $lonely $net] >= 0} {
            lappend shields $k
            dict set result $net [incr k $clearance]
            incr k $clearance
        }
    }
    if {$k > 0} {
        lappend shields $k
        incr k
    }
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
    return [list $result [expr {$first + [llength $ends]}] [lsort -unique -integer $shields]]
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
    lassign [pack $items] slot($channel) count($channel) shield_slots($channel)
    set extent_of($channel) $extent
}
for {set r 0} {$r < $row_count} {incr r} {
    foreach side {up low} {
        if {![info exists count($side$r)]} {set count($side$r) 0}
    }
}

# size the channels, with the trim rows at mirrored distances from the pair
for {set r 0} {$r <= $row_count} {incr r} {
    set tracks 0
    if {$r > 0} {incr tracks $count(up[expr {$r - 1}])}
    if {$r < $row_count} {incr tracks $count(low$r)}
    set channel_height($r) [expr {$tracks * $pitch + 1.2}]
}
set r 0
foreach {row type entries} $rows {
    set row_number($row) $r
    incr r
}
foreach {a b} [list $row_number(pair) [expr {$row_number(pair) + 1}] \
                    $row_number(trim1) $row_number(trim3)] {
    set height [expr {max($channel_height($a), $channel_height($b))}]
    set channel_height($a) $height
    set channel_height($b) $height
}
for {set r 0} {$r <= $row_count} {incr r} {
    puts [format "channel %d: %.2f um" $r $channel_height($r)]
}
puts "[dict size $trunk_x] trunks"

# ---------------------------------------------------------------------------
# Final heights: channel, ring, vias, devices, vias, ring
# ---------------------------------------------------------------------------

# The decoupling sits below the rows, with the INN contact above it.
set cap_pitch 20.0
set cap_top [expr {$cap_pitch + 19.2}]
set y_inn [expr {$cap_top + 2.5}]
set y [expr {$y_inn + 1.8}]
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
set first_up([expr {$row_count - 1}]) [expr {$y + 0.45}]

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
# Rings, contact straps, stubs, tracks and trunks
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

# draw shield tracks across every row and shield trunks over them
set shield_left 0.0
set shield_right 0.0
for {set r 0} {$r < $row_count} {incr r} {
    set shield_left [expr {min($shield_left, -$ring_x($r))}]
    set shield_right [expr {max($shield_right, $ring_x($r))}]
}
foreach xs [concat $shield_x [dict values $trunk_x]] {
    set shield_left [expr {min($shield_left, $xs - 0.3)}]
    set shield_right [expr {max($shield_right, $xs + 0.3)}]
}
set shield_ys {}
foreach channel [array names shield_slots] {
    foreach k $shield_slots($channel) {
        set ty [slot_y $channel $k]
        rect m3 $shield_left [expr {$ty - 0.1}] $shield_right [expr {$ty + 0.1}]
        lappend shield_ys $ty
        foreach xs [concat $shield_x [list [dict get $trunk_x VSS]]] {
            via via3 m3 h m4 v $xs $ty
        }
        dict lappend trunk_span VSS $ty
    }
}
set shield_bottom [tcl::mathfunc::min {*}$shield_ys]
set shield_top [tcl::mathfunc::max {*}$shield_ys]
foreach xs $shield_x {
    rect m4 [expr {$xs - 0.1}] [expr {$shield_bottom - 0.15}] [expr {$xs + 0.1}] [expr {$shield_top + 0.15}]
}

# ---------------------------------------------------------------------------
# Reference decoupling: four 18 um MIM units below the rows, top plate on INN
# ---------------------------------------------------------------------------

set cap_x0 [expr {-$cap_pitch + 0.4}]
set index 0
foreach {column line} {0 0 1 0 0 1 1 1} {
    set xc [snap [expr {$cap_x0 + $column * $cap_pitch}]]
    set yc [snap [expr {$line * $cap_pitch}]]
    box values ${xc}um ${yc}um ${xc}um ${yc}um
    magic::gencell sg13g2::cap_cmim decouple$index w 18 l 18
    incr index
}

# join the bottom plates on Metal5 and the top plates on TopMetal1
set plate 19.2
rect m5 [expr {$cap_x0 + $plate - 0.1}] 8.6 [expr {$cap_x0 + $cap_pitch + 0.1}] 10.6
rect m5 [expr {$cap_x0 + $plate - 0.1}] 28.6 [expr {$cap_x0 + $cap_pitch + 0.1}] 30.6
rect m5 [expr {$cap_x0 + 8.6}] [expr {$plate - 0.1}] [expr {$cap_x0 + 10.6}] [expr {$cap_pitch + 0.1}]
rect m6 [expr {$cap_x0 + 17.0}] 8.0 [expr {$cap_x0 + 23.0}] 11.2
rect m6 [expr {$cap_x0 + 17.0}] 28.0 [expr {$cap_x0 + 23.0}] 31.2
rect m6 [expr {$cap_x0 + 8.0}] 17.0 [expr {$cap_x0 + 11.2}] 23.0

# bottom plate: the VSS trunk comes down onto the upper bridge
set xv [dict get $trunk_x VSS]
rect m5 [expr {min($xv - 0.15, $cap_x0 + 1.0)}] 28.6 [expr {max($xv + 0.15, $cap_x0 + 1.0)}] 30.6
via via4 m4 s m5 s $xv 29.6
dict lappend trunk_span VSS 29.6

# top plate: TopMetal1 up from the upper left unit to a TopVia1 on the INN trunk
set xi [dict get $trunk_x INN]
set xp [expr {$cap_x0 + 9.6}]
rect m6 [expr {$xp - 1.0}] [expr {$cap_top - 3.0}] [expr {$xp + 1.0}] [expr {$y_inn + 1.0}]
rect m6 [expr {min($xi, $xp) - 1.0}] [expr {$y_inn - 1.0}] [expr {max($xi, $xp) + 1.0}] [expr {$y_inn + 1.0}]
rect m5 [expr {$xi - 0.31}] [expr {$y_inn - 0.31}] [expr {$xi + 0.31}] [expr {$y_inn + 1.3}]
rect via5 [expr {$xi - 0.31}] [expr {$y_inn - 0.31}] [expr {$xi + 0.31}] [expr {$y_inn + 0.31}]
via via4 m4 s m5 s $xi [expr {$y_inn + 1.1}]
dict lappend trunk_span INN [expr {$y_inn + 1.1}]

# give partners' trunks the same length
dict for {net ys} $trunk_span {
    if {[dict exists $partner $net] && [dict exists $trunk_span [dict get $partner $net]]} {
        set both [concat $ys [dict get $trunk_span [dict get $partner $net]]]
        set ends_of($net) [list [tcl::mathfunc::min {*}$both] [tcl::mathfunc::max {*}$both]]
    } else {
        set ends_of($net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
}

# draw the trunks and label the ports
dict for {net ys} $trunk_span {
    set xt [dict get $trunk_x $net]
    lassign $ends_of($net) y1 y2
    rect m4 [expr {$xt - 0.1}] [expr {$y1 - 0.15}] [expr {$xt + 0.1}] [expr {$y2 + 0.15}]
    if {[lsearch $ports $net] >= 0} {
        box values [snap [expr {$xt - 0.1}]]um [snap $y1]um [snap [expr {$xt + 0.1}]]um [snap [expr {$y1 + 0.2}]]um
        label $net c metal4
        port make
    }
}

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
