# Cherm quadrature core layout

# Finger sizes, which cells/cherm_core.sp must follow if they change
set finger_w 0.3
set finger_l 0.13
set footer_l 2.0
set header_w [expr {2 * $finger_w}]
set enable_n_w [expr {$finger_w / 2}]
set quad_unit_w 1.2

# Array grid: a column holds up to four fingers of one group on one side
set column_fingers 4
set column_pitch [expr {max($footer_l + 0.9, $column_fingers * ($finger_l + 0.38) + 0.9)}]
set segment_half [expr {$column_pitch / 2 - 0.17}]
set tap_pitch 1.6
set footer_pitch 1.1
set band_pitch 0.5
set quad_track_pitch 1.0
set out_dir build/layout

proc pitch {l} {expr {$l + 0.38}}

proc um {args} {
    set out {}
    foreach value $args {lappend out [format %.3fum $value]}
    return $out
}

proc draw {layer x1 y1 x2 y2} {
    box values {*}[um [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    paint $layer
}

# Vias go down last, so that no later metal paints over a cut
set vias {}
proc via {layer x y} {
    global vias
    lappend vias [list $layer $x $y]
}
proc vertical {layer x y1 y2 {width 0.22}} {
    draw $layer [expr {$x - $width / 2}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $width / 2}] [expr {max($y1, $y2) + 0.15}]
}
proc horizontal {layer y x1 x2 {width 0.24}} {
    draw $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $width / 2}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $width / 2}]
}

# Draw a device cell from the kit's generator and note where its terminals are
proc draw_device {name kind w l gate_side {nf 1} {polycov 100}} {
    global geometry
    load $name -quiet
    box values 0 0 0 0
    set params [dict merge [sg13g2::${kind}_defaults] [dict create w $w l $l nf $nf \
        topc [expr {$gate_side eq "up"}] botc [expr {$gate_side eq "down"}] \
        viasrc 0 viadrn 0 viagate 0 guard 0 doports 0 full_metal 0 \
        conn_gates [expr {$nf > 1}] polycov $polycov]]
    sg13g2::${kind}_draw $params
    box values -100um -100um 100um 100um
    select area [expr {$kind eq "sg13_lv_pmos" ? "pfet" : "nfet"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    box values -100um -100um 100um 100um
    select area pc
    lassign [select bbox] px1 py1 px2 py2
    select clear
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    dict set geometry $name [dict create cx $cx cy $cy gate [expr {($py1 + $py2) / 2.0 - $cy}] \
        nf $nf sd [expr {$nf * [pitch $l] / 2.0}]]
}

proc draw_tap {name diffusion contact} {
    load $name -quiet
    draw $diffusion -0.15 -0.4 0.15 0.4
    draw $contact -0.08 -0.08 0.08 0.08
    draw m1 -0.11 -0.3 0.11 0.3
}

proc put_cell {cell x y} {
    global geometry
    if {[dict exists $geometry $cell]} {
        set x [expr {$x - [dict get $geometry $cell cx]}]
        set y [expr {$y - [dict get $geometry $cell cy]}]
    }
    box values {*}[um $x $y $x $y]
    getcell $cell child 0 0
}

# Source and drain stripe positions of a placed device
proc stripes {cell x} {
    global geometry
    set nf [dict get $geometry $cell nf]
    set sd [dict get $geometry $cell sd]
    set step [expr {2.0 * $sd / $nf}]
    set out {}
    for {set j 0} {$j <= $nf} {incr j} {lappend out [expr {$x - $sd + $j * $step}]}
    return $out
}

# Short a dummy device to its supply with one plate of metal 1
proc short_out {cell x y} {
    global geometry
    set sd [dict get $geometry $cell sd]
    set gate_y [expr {$y + [dict get $geometry $cell gate]}]
    draw m1 [expr {$x - $sd - 0.13}] [expr {min($y, $gate_y) - 0.08}] [expr {$x + $sd + 0.13}] [expr {max($y, $gate_y) + 0.08}]
}

# Group names: C, E and L paths, E4..E0 and L4..L0 trim slices
proc path_of {group} {string index $group 0}
proc trimmed {group} {string is digit [string index $group end]}
proc footer_gate {group} {
    expr {[trimmed $group] ? "T[path_of $group][string index $group end]" : "VDD"}
}

# Split a finger count into a given number of near-equal columns
proc chunks {fingers count} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        lappend out [expr {($fingers * ($i + 1)) / $count - ($fingers * $i) / $count}]
    }
    return [lsort -integer -decreasing $out]
}

# Fingers of each group in the top P tier and in the other P tier
set split {C {43 42} E {26 25} E4 {8 8} E3 {4 4} E2 {2 2} E1 {1 1} E0 {1 0}
           L {19 19} L4 {8 8} L3 {4 4} L2 {2 2} L1 {1 1} L0 {1 0}}

# Runs of one P tier: columns by group, tap slots and the columns that carry the run's lines
set runs {
    E {E E E E E E E E4 E4 E3 gate E2 E1 E0} {raw 2}
    C {C C C gate C C C C C tap C C C} {raw 5}
    L {L0 L1 L2 gate L3 L4 L4 L L L L L L L} {raw 9}
}

# Build the slot list of a P tier, with the fingers of one of the two P tiers
proc tier_slots {which} {
    global split runs
    set slots [list [list tap] [list dummy]]
    set first 1
    foreach {path order roles} $runs {
        if {!$first} {lappend slots [list tap]}
        set first 0
        set counts {}
        foreach group [lsort -unique $order] {
            if {$group in {tap gate}} continue
            set columns [llength [lsearch -all $order $group]]
            dict set counts $group [chunks [lindex [dict get $split $group] $which] $columns]
        }
        set index 0
        foreach group $order {
            if {$group in {tap gate}} {
                lappend slots [list tap [expr {$group eq "gate" ? $path : ""}]]
                continue
            }
            set k [lindex [dict get $counts $group] 0]
            dict set counts $group [lrange [dict get $counts $group] 1 end]
            set role ""
            foreach {name column} $roles {if {$column == $index} {set role $name}}
            if {$k == 0} {
                lappend slots [list spare]
            } else {
                lappend slots [list column $group $k $path $role]
            }
            incr index
        }
    }
    lappend slots [list dummy] [list tap]
    return $slots
}

# Device and tap cells
for {set k 1} {$k <= $column_fingers} {incr k} {
    draw_device cherm_core_h$k sg13_lv_pmos $header_w $finger_l up $k
    draw_device cherm_core_p$k sg13_lv_pmos $finger_w $finger_l up $k
    draw_device cherm_core_n$k sg13_lv_nmos $finger_w $finger_l down $k
}
draw_device cherm_core_f sg13_lv_nmos $finger_w $footer_l up 1 10
draw_device cherm_core_ip sg13_lv_pmos $finger_w $finger_l down
draw_device cherm_core_in sg13_lv_nmos $enable_n_w $finger_l up
draw_device cherm_core_q8 sg13_lv_nmos [expr {12 * $quad_unit_w / 8}] $finger_l up 8
draw_device cherm_core_q10 sg13_lv_nmos [expr {17 * $quad_unit_w / 10}] $finger_l up 10
draw_tap cherm_core_ntap nsd nsc
draw_tap cherm_core_ptap psd psc

# Heights inside a tier, from its top edge down
set ty [dict create vss_top -0.35 enb -1.0]
dict set ty H -1.9
dict set ty vdd [expr {[dict get $ty H] - 0.75}]
dict set ty head [expr {[dict get $ty vdd] - 0.65}]
dict set ty I [expr {[dict get $ty head] - 0.85}]
dict set ty raw [expr {[dict get $ty I] - 0.6}]
dict set ty J [expr {[dict get $ty I] - 1.2}]
dict set ty src [expr {[dict get $ty J] - 0.85}]
dict set ty F1 [expr {[dict get $ty J] - 1.35}]
set last_footer [expr {[dict get $ty F1] - ($column_fingers - 1) * $footer_pitch}]
dict set ty vss_bottom [expr {$last_footer - 0.7}]
dict set ty vdd_bottom [expr {[dict get $ty vss_bottom] - 0.7}]
dict set ty trim [expr {[dict get $ty vdd_bottom] - 0.65}]
set tier_height [expr {0.4 - [dict get $ty trim]}]
set gate_strip_i [expr {[dict get $ty I] + [dict get $geometry cherm_core_p4 gate]}]
set gate_strip_j [expr {[dict get $ty J] + [dict get $geometry cherm_core_n4 gate]}]

# Slot positions, the same in every tier because the slot list reads the same both ways
set top_slots [tier_slots 0]
set x 0.0
set slot_x {}
foreach slot $top_slots {
    set width [expr {[lindex $slot 0] eq "tap" ? $tap_pitch : $column_pitch}]
    lappend slot_x [expr {$x + $width / 2}]
    set x [expr {$x + $width}]
}
set array_w $x

# Four tiers: two P tiers, the band of joining lines, two N tiers mirrored through the centre
set line_nets {}
foreach group {E E4 E3 E2 E1 E0 C L L4 L3 L2 L1 L0} {
    lappend line_nets head_$group
    if {[trimmed $group]} {lappend line_nets enb_$group [footer_gate $group]}
}
set band_h [expr {([llength $line_nets] + 1) * $band_pitch}]
set tier_top [list 0.0 [expr {-$tier_height}] \
    [expr {-2 * $tier_height - $band_h}] [expr {-3 * $tier_height - $band_h}]]
set band_top [expr {-2 * $tier_height}]
set line_y {}
set i 1
foreach net $line_nets {
    dict set line_y $net [expr {$band_top - $i * $band_pitch}]
    incr i
}
# The N tiers hold the P tiers' slots reversed, so that every group's input centroid falls on
# the array centre in both directions.
set tiers [list [list P $top_slots] [list P [tier_slots 1]] \
               [list N [lreverse [tier_slots 1]]] [list N [lreverse $top_slots]]]

load cherm_core -quiet
set inputs {}
set landings {}
set run_span {}

# One column of a group: headers, input pair and footers
proc column {tier side group k xc top path} {
    global ty geometry segment_half footer_pitch inputs landings gate_strip_i gate_strip_j run_span
    set y [dict map {name value} $ty {expr {$top + $value}}]
    set raw RAW${side}_$path
    set src src[string tolower $side]_$group
    set head head_$group

    # Draw the headers, gate up to its track
    put_cell cherm_core_h$k $xc [dict get $y H]
    set j 0
    foreach x [stripes cherm_core_h$k $xc] {
        set to [dict get $y [expr {$j % 2 ? "head" : "vdd"}]]
        vertical m1 $x [dict get $y H] $to
        via via1 $x $to
        incr j
    }
    set gate_y [expr {[dict get $y H] + [dict get $geometry cherm_core_h$k gate]}]
    set to [dict get $y [expr {[trimmed $group] ? "enb" : "vss_top"}]]
    draw m1 [expr {$xc - 0.11}] $gate_y [expr {$xc + 0.11}] [expr {$to + 0.15}]
    via via1 $xc $to

    # Draw the input PMOS, sources up to the head segment on metal 2 and drains down to the NMOS
    put_cell cherm_core_p$k $xc [dict get $y I]
    set j 0
    foreach x [stripes cherm_core_p$k $xc] {
        if {$j % 2} {
            draw m1 [expr {$x - 0.11}] [dict get $y J] [expr {$x + 0.11}] [dict get $y I]
            via via1 $x [dict get $y raw]
        } else {
            set via_y [expr {[dict get $y I] - 0.085}]
            draw m1 [expr {$x - 0.13}] [expr {$via_y - 0.215}] [expr {$x + 0.13}] [expr {[dict get $y I] + 0.08}]
            vertical m2 $x $via_y [dict get $y head] 0.24
            via via1 $x $via_y
        }
        incr j
    }

    # Draw the input NMOS, sources down to the source segment
    put_cell cherm_core_n$k $xc [dict get $y J]
    set j 0
    foreach x [stripes cherm_core_n$k $xc] {
        if {!($j % 2)} {
            set via_y [expr {[dict get $y J] + 0.085}]
            draw m1 [expr {$x - 0.13}] [expr {[dict get $y J] - 0.08}] [expr {$x + 0.13}] [expr {$via_y + 0.215}]
            draw m2 [expr {$x - 0.12}] [expr {$via_y + 0.15}] [expr {$x + 0.12}] [dict get $y src]
            via via1 $x $via_y
        }
        incr j
    }

    # Stack the footers below and join them on metal 1
    set fs [dict get $geometry cherm_core_f sd]
    set first [dict get $y F1]
    set last [expr {$first - ($k - 1) * $footer_pitch}]
    for {set r 0} {$r < $k} {incr r} {
        put_cell cherm_core_f $xc [expr {$first - $r * $footer_pitch}]
    }
    set gate_top [expr {$first + [dict get $geometry cherm_core_f gate]}]
    set to [dict get $y [expr {[trimmed $group] ? "trim" : "vdd_bottom"}]]
    vertical m1 $xc $gate_top $to
    via via1 $xc $to
    draw m1 [expr {$xc - $fs - 0.13}] [expr {$first + 0.2}] [expr {$xc - $fs + 0.13}] [expr {$last - 0.15}]
    draw m2 [expr {$xc - $fs - 0.12}] [expr {$first - 0.15}] [expr {$xc - $fs + 0.12}] [dict get $y src]
    via via1 [expr {$xc - $fs}] $first
    vertical m1 [expr {$xc + $fs}] $first [dict get $y vss_bottom]
    via via1 [expr {$xc + $fs}] [dict get $y vss_bottom]

    # Note the segments and runs this column joins
    set half $segment_half
    foreach {net level} [list $head head $src src enb_$group enb [footer_gate $group] trim] {
        if {$level in {enb trim} && ![trimmed $group]} continue
        dict lappend landings [list $tier $net] [list [expr {$xc - $half}] [expr {$xc + $half}] [dict get $y $level]]
    }
    dict lappend run_span [list $tier $raw] [list [expr {$xc - $half}] [expr {$xc + $half}] [dict get $y raw] m2]
    dict lappend run_span [list $tier GP${side}_$path] [list [expr {$xc - $half}] [expr {$xc + $half}] \
        [expr {$gate_strip_i + $top}] m1]
    dict lappend run_span [list $tier GN${side}_$path] [list [expr {$xc - $half}] [expr {$xc + $half}] \
        [expr {$gate_strip_j + $top}] m1]

    # Note the input gates for the centroid report
    set step [expr {2.0 * [dict get $geometry cherm_core_p$k sd] / $k}]
    for {set j 0} {$j < $k} {incr j} {
        set x [expr {$xc - [dict get $geometry cherm_core_p$k sd] + ($j + 0.5) * $step}]
        lappend inputs [list $group $x [dict get $y I]] [list $group $x [dict get $y J]]
    }
}

# Tap slot: a well tap on the VDD track and a substrate tap on the VSS track
proc tap_slot {xc top} {
    global ty footer_pitch
    set y [dict map {name value} $ty {expr {$top + $value}}]
    put_cell cherm_core_ntap $xc [dict get $y H]
    vertical m1 $xc [dict get $y H] [dict get $y vdd]
    via via1 $xc [dict get $y vdd]
    set tap_y [expr {[dict get $y F1] - $footer_pitch}]
    put_cell cherm_core_ptap $xc $tap_y
    vertical m1 $xc $tap_y [dict get $y vss_bottom]
    via via1 $xc [dict get $y vss_bottom]
}

# Dummy column: every device shorted to its supply
proc dummy_column {xc top} {
    global ty column_fingers footer_pitch
    set k $column_fingers
    set y [dict map {name value} $ty {expr {$top + $value}}]
    foreach {cell level} [list cherm_core_h$k H cherm_core_p$k I cherm_core_n$k J] {
        put_cell $cell $xc [dict get $y $level]
        short_out $cell $xc [dict get $y $level]
    }
    draw m1 [expr {$xc - 0.11}] [dict get $y I] [expr {$xc + 0.11}] [dict get $y H]
    via via1 $xc [dict get $y vdd]
    for {set r 0} {$r < $k} {incr r} {
        set footer_y [expr {[dict get $y F1] - $r * $footer_pitch}]
        put_cell cherm_core_f $xc $footer_y
        short_out cherm_core_f $xc $footer_y
    }
    vertical m1 $xc [dict get $y J] [dict get $y vss_bottom]
    via via1 $xc [dict get $y vss_bottom]
}

# Draw the four tiers
set gate_taps {}
set role_x {}
foreach tier {0 1 2 3} {
    lassign [lindex $tiers $tier] side slots
    set top [lindex $tier_top $tier]
    foreach slot $slots x $slot_x {
        switch [lindex $slot 0] {
            tap {
                tap_slot $x $top
                if {[lindex $slot 1] ne ""} {dict set gate_taps [list $side [lindex $slot 1]] $x}
            }
            spare {tap_slot $x $top}
            dummy {dummy_column $x $top}
            column {
                lassign $slot - group k path role
                column $tier $side $group $k $x $top $path
                if {$role ne ""} {dict set role_x [list $side $path $role] $x}
            }
        }
    }

    # Run the supply tracks across the tier
    foreach level {vss_top vdd vss_bottom vdd_bottom} {
        set y [expr {$top + [dict get $ty $level]}]
        draw m2 -0.3 [expr {$y - 0.2}] [expr {$array_w + 0.3}] [expr {$y + 0.2}]
    }

    # Cover the PMOS rows with the well
    draw nwell -0.3 [expr {$top + [dict get $ty I] - 0.46}] [expr {$array_w + 0.3}] [expr {$top + [dict get $ty H] + 0.7}]
}

# Join the columns of a run or a group segment along their row
proc merged {spans} {
    set out {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2
        if {[llength $out] && $x1 - [lindex $out end 1] < 3.5} {
            lset out end 1 [expr {max([lindex $out end 1], $x2)}]
        } else {
            lappend out $span
        }
    }
    return $out
}
dict for {key spans} $run_span {
    foreach span [merged $spans] {
        lassign $span x1 x2 y layer
        set half [expr {$layer eq "m2" ? 0.12 : 0.08}]
        draw $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
}
set segments {}
dict for {key spans} $landings {
    foreach span [merged $spans] {
        lassign $span x1 x2 y
        draw m2 $x1 [expr {$y - 0.12}] $x2 [expr {$y + 0.12}]
        dict lappend segments $key $span
    }
}

# Group lines: one metal 3 line a segment through its two tiers, on to the band in metal 4
# P and N lines take offsets of their own, so that they never meet in the band.
set offsets {P {head -1.14 src 0.23 enb -0.23 trim 0.68} N {head -0.68 src -0.23 enb 0.23 trim 1.14}}
set band_x {}
foreach {side primary other} {P 0 1 N 3 2} {
    dict for {key spans} $segments {
        lassign $key tier net
        if {$tier != $primary} continue
        set kind [lindex [split $net _] 0]
        set kind [expr {$kind in {head enb} ? $kind : ([string match src* $kind] ? "src" : "trim")}]
        foreach span $spans {
            lassign $span x1 x2 y
            set x [expr {$x1 + $segment_half + [dict get $offsets $side $kind]}]
            set ys [list $y]
            if {[dict exists $segments [list $other $net]]} {
                foreach far [dict get $segments [list $other $net]] {
                    if {[lindex $far 0] <= $x && $x <= [lindex $far 1]} {lappend ys [lindex $far 2]}
                }
            }
            if {$kind eq "src" && [llength $ys] < 2} continue
            foreach landing $ys {via via2 $x $landing}
            if {$kind ne "src"} {
                set line [dict get $line_y $net]
                lappend ys $line
                via via3 $x $line
                dict lappend band_x $net $x
            }
            vertical m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.24
        }
    }
}

# Output and gate lines of each run, out to the top edge for P and the bottom edge for N
set port_y [dict create P [expr {[lindex $tier_top 0] + 1.0}] N [expr {[lindex $tier_top 3] - $tier_height - 1.0}]]
set ports_at {}
foreach {side pair} {P {0 1} N {2 3}} {
    foreach path {E C L} {
        set x [dict get $role_x [list $side $path raw]]
        set ys [list [dict get $port_y $side]]
        foreach tier $pair {
            set y [expr {[lindex $tier_top $tier] + [dict get $ty raw]}]
            via via2 $x $y
            lappend ys $y
        }
        vertical m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
        dict set ports_at RAW${side}_$path [list $x [dict get $port_y $side] m3]

        set tap [dict get $gate_taps [list $side $path]]
        foreach {net strip dx} [list GP${side}_$path $gate_strip_i -0.4 GN${side}_$path $gate_strip_j 0.4] {
            set x [expr {$tap + $dx}]
            set ys [list [dict get $port_y $side]]
            foreach tier $pair {
                set y [expr {[lindex $tier_top $tier] + $strip}]
                draw m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
                draw m2 [expr {$x - 0.35}] [expr {$y - 0.12}] [expr {$x + 0.35}] [expr {$y + 0.12}]
                via via1 $x $y
                via via2 $x $y
                lappend ys $y
            }
            vertical m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.24
            dict set ports_at $net [list $x [dict get $port_y $side] m3]
        }
    }
}

# Enable inverters left of the array, in the band, TE or TL high turning a slice on
set inverter_y [expr {$band_top - $band_h / 2 + 0.7}]
set n_y [expr {$inverter_y - 1.425}]
set inverter_vdd [expr {$inverter_y + 1.0}]
set inverter_vss [expr {$n_y - 0.9}]
set x -4.0
set p_gate [dict get $geometry cherm_core_ip gate]
set n_gate [dict get $geometry cherm_core_in gate]
foreach group {E4 E3 E2 E1 E0 L4 L3 L2 L1 L0} {
    put_cell cherm_core_ip $x $inverter_y
    put_cell cherm_core_in $x $n_y
    lassign [stripes cherm_core_ip $x] left right
    draw m1 [expr {$left - 0.11}] [expr {$inverter_y - 0.08}] [expr {$left + 0.11}] [expr {$inverter_vdd + 0.15}]
    via via1 $left $inverter_vdd
    lassign [stripes cherm_core_in $x] n_left n_right
    draw m1 [expr {$n_left - 0.11}] $n_y [expr {$n_left + 0.11}] [expr {$inverter_vss - 0.15}]
    via via1 $n_left $inverter_vss

    # Join the output on one metal 3 line
    set out_x [expr {$x + 0.75}]
    foreach {stripe from to} [list $right $inverter_y [expr {$inverter_y + 0.45}] $n_right $n_y [expr {$n_y - 0.45}]] {
        set end [expr {$to > $from ? $to + 0.15 : $to - 0.15}]
        set start [expr {$to > $from ? $from - 0.04 : $from}]
        draw m1 [expr {$stripe - 0.11}] $start [expr {$stripe + 0.11}] $end
        via via1 $stripe $to
        draw m2 [expr {$stripe - 0.15}] [expr {$to - 0.12}] [expr {$out_x + 0.15}] [expr {$to + 0.12}]
        via via2 $out_x $to
    }
    set enb_line [dict get $line_y enb_$group]
    vertical m3 $out_x [expr {$n_y - 0.45}] [expr {$inverter_y + 0.45}] 0.24
    vertical m3 $out_x [expr {$inverter_y}] $enb_line 0.24
    via via3 $out_x $enb_line
    dict lappend band_x enb_$group $out_x

    # Join the gates and take them to the trim line
    set gate_p [expr {$inverter_y + $p_gate}]
    set gate_n [expr {$n_y + $n_gate}]
    draw m1 [expr {$x - 0.11}] $gate_n [expr {$x + 0.11}] $gate_p
    set middle [expr {($gate_p + $gate_n) / 2}]
    draw m2 [expr {$x - 0.35}] [expr {$middle - 0.12}] [expr {$x + 0.35}] [expr {$middle + 0.12}]
    via via1 $x $middle
    via via2 $x $middle
    set trim_net [footer_gate $group]
    set trim_line [dict get $line_y $trim_net]
    vertical m3 $x $middle $trim_line 0.24
    via via3 $x $trim_line
    dict lappend band_x $trim_net $x
    dict set ports_at $trim_net [list [expr {$x + 0.35}] $trim_line m4]
    set x [expr {$x - 2.2}]
}
set block_left [expr {$x + 2.2 - 1.3}]
set block_right -2.7
foreach tap_x [list $block_left $block_right] {
    put_cell cherm_core_ntap $tap_x $inverter_y
    vertical m1 $tap_x $inverter_y $inverter_vdd
    via via1 $tap_x $inverter_vdd
    put_cell cherm_core_ptap $tap_x $n_y
    vertical m1 $tap_x $n_y $inverter_vss
    via via1 $tap_x $inverter_vss
}
draw nwell [expr {$block_left - 0.6}] [expr {$inverter_y - 0.75}] [expr {$block_right + 0.6}] [expr {$inverter_y + 0.7}]

# Band lines in metal 4
dict for {net xs} $band_x {
    set y [dict get $line_y $net]
    horizontal m4 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Quads above the array, each over its own path's P run
set quad_base [expr {[lindex $tier_top 0] + 2.0}]
set q_vss $quad_base
set q_track {}
foreach net {SUMN SUMP INN INP} step {1 2 3 4} {
    dict set q_track $net [expr {$quad_base + $step * $quad_track_pitch}]
}
set quad_y [expr {[dict get $q_track INP] + 1.3}]
set lo_p [expr {$quad_y + [dict get $geometry cherm_core_q8 gate] + 0.6}]
set lo_n [expr {$lo_p + $quad_track_pitch}]
set lo_length [expr {4 * (2 * [dict get $geometry cherm_core_q10 sd] + 0.7) + 3 * 1.2}]
set run_x {}
foreach slot $top_slots x $slot_x {
    if {[lindex $slot 0] eq "column"} {dict lappend run_x [lindex $slot 3] $x}
}
set quad_taps {}
foreach {path cell} {E cherm_core_q8 C cherm_core_q10 L cherm_core_q8} {
    set xs [dict get $run_x $path]
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    set width [expr {2 * [dict get $geometry $cell sd] + 0.7}]
    set x [expr {$centre - (4 * $width + 3 * 1.2) / 2 + $width / 2}]
    set first $x
    foreach {input lo sum} {INP LOP SUMP INP LON SUMN INN LON SUMP INN LOP SUMN} {
        put_cell $cell $x $quad_y
        set j 0
        foreach stripe [stripes $cell $x] {
            set to [dict get $q_track [expr {$j % 2 ? $sum : $input}]]
            vertical m1 $stripe $quad_y $to
            via via1 $stripe $to
            incr j
        }
        set gate_y [expr {$quad_y + [dict get $geometry $cell gate]}]
        set to [expr {$lo eq "LOP" ? $lo_p : $lo_n}]
        draw m1 [expr {$x - 0.11}] $gate_y [expr {$x + 0.11}] [expr {$to + 0.15}]
        via via1 $x $to
        lappend quad_taps [expr {$x + $width / 2 + 0.6}]
        set x [expr {$x + $width + 1.2}]
    }
    set last [expr {$x - $width - 1.2}]
    set edge [dict get $geometry $cell sd]
    foreach net {INP INN} {
        horizontal m2 [dict get $q_track $net] [expr {$first - $edge}] [expr {$last + $edge}]
        dict set ports_at ${net}_$path [list [expr {$first - $edge + 0.255}] [dict get $q_track $net] m2]
    }
    # Draw every LO track at the C quad's length, so that the three quads see equal lines
    foreach {net y} [list LOP $lo_p LON $lo_n] {
        horizontal m2 $y [expr {$centre - $lo_length / 2}] [expr {$centre + $lo_length / 2}]
        dict set ports_at ${net}_$path [list [expr {$centre - $lo_length / 2}] $y m2]
    }
    lappend quad_taps [expr {$first - $width / 2 - 0.6}]
}
# Tie the quads' substrate taps to their VSS track
foreach x $quad_taps {
    put_cell cherm_core_ptap $x $quad_y
    vertical m1 $x $quad_y $q_vss
    via via1 $x $q_vss
}
foreach net {SUMP SUMN} {
    horizontal m2 [dict get $q_track $net] [expr {[tcl::mathfunc::min {*}$quad_taps] + 0.6}] [expr {[tcl::mathfunc::max {*}$quad_taps] - 0.6}]
    dict set ports_at $net [list [expr {[tcl::mathfunc::min {*}$quad_taps] + 0.6}] [dict get $q_track $net] m2]
}
horizontal m2 $q_vss 1.2 [expr {$array_w - 0.4}]

# Supply lines in metal 3 at both ends, through every tier, the band and the quads
set bottom [expr {[lindex $tier_top 3] - $tier_height}]
foreach {vdd_x vss_x} [list 0.4 1.2 [expr {$array_w - 1.2}] [expr {$array_w - 0.4}]] {
    vertical m3 $vdd_x $bottom $quad_base 0.3
    vertical m3 $vss_x $bottom $quad_base 0.3
    foreach top $tier_top {
        via via2 $vdd_x [expr {$top + [dict get $ty vdd]}]
        via via2 $vdd_x [expr {$top + [dict get $ty vdd_bottom]}]
        via via2 $vss_x [expr {$top + [dict get $ty vss_top]}]
        via via2 $vss_x [expr {$top + [dict get $ty vss_bottom]}]
    }
    via via2 $vss_x $q_vss
}
horizontal m2 $inverter_vdd $block_left 0.4
horizontal m2 $inverter_vss $block_left 1.2
via via2 0.4 $inverter_vdd
via via2 1.2 $inverter_vss
dict set ports_at VDD [list 0.4 [expr {$quad_base - 0.5}] m3]
dict set ports_at VSS [list 1.2 [expr {$quad_base - 0.5}] m3]

# Paint the cuts, then label the ports
# A label on a cut moves to the via layer, so every port point sits clear of the cuts.
foreach one $vias {
    lassign $one layer x y
    draw $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
set ports {VDD VSS GPP_E GNP_E GPN_E GNN_E GPP_C GNP_C GPN_C GNN_C GPP_L GNP_L GPN_L GNN_L
           RAWP_E RAWN_E RAWP_C RAWN_C RAWP_L RAWN_L INP_E INN_E INP_C INN_C INP_L INN_L SUMP SUMN
           LOP_E LON_E LOP_C LON_C LOP_L LON_L TE4 TE3 TE2 TE1 TE0 TL4 TL3 TL2 TL1 TL0}
foreach net $ports {
    lassign [dict get $ports_at $net] x y layer
    box values {*}[um $x $y $x $y]
    label $net c $layer
}

# Report each group's input centroid against the array centre
set centre_x 0.0
set centre_y 0.0
foreach one $inputs {
    lassign $one group x y
    set centre_x [expr {$centre_x + $x / [llength $inputs]}]
    set centre_y [expr {$centre_y + $y / [llength $inputs]}]
}
foreach group {C E E4 E3 E2 E1 E0 L L4 L3 L2 L1 L0} {
    set xs [lmap one $inputs {expr {[lindex $one 0] eq $group ? [lindex $one 1] : [continue]}}]
    set ys [lmap one $inputs {expr {[lindex $one 0] eq $group ? [lindex $one 2] : [continue]}}]
    puts [format "centroid of %-2s (%3d input gates): %+.3f um, %+.3f um from the centre" $group [llength $xs] \
        [expr {[tcl::mathop::+ {*}$xs] / [llength $xs] - $centre_x}] [expr {[tcl::mathop::+ {*}$ys] / [llength $ys] - $centre_y}]]
}

file mkdir $out_dir
select top cell
puts "cherm_core: [box width] x [box height] um"
gds write $out_dir/cherm_core.gds
quit -noprompt
