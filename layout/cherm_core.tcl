# Cherm quadrature core layout

# Finger sizes, which cells/cherm_core.sp must follow if they change
set finger_w 0.3
set finger_l 0.13
set footer_l 2.0
set header_w [expr {2 * $finger_w}]
set enable_n_w [expr {$finger_w / 2}]
set quad_unit_w 1.2

# Common-centroid grid, a slot being one finger of one path
set rows 5
set slots 47
set slot_pitch 3.0
set track_space 0.26
set wide_space 1.26
set track_w 0.24
set stub_w 0.22
set trunk_space 0.3
set trunk_w 0.3
set out_dir build/layout

# Contact pitch of a shared diffusion
proc pitch {l} {expr {$l + 0.38}}

proc um {args} {
    set out {}
    foreach value $args {lappend out [format %.3fum $value]}
    return $out
}

proc draw {layer x1 y1 x2 y2} {
    box values {*}[um $x1 $y1 $x2 $y2]
    paint $layer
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
    box values -100um -100um 100um 100um
    select area [expr {$kind eq "sg13_lv_pmos" ? "pdc" : "ndc"}]
    lassign [select bbox] dx1 dy1 dx2 dy2
    select clear
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    dict set geometry $name [dict create cx $cx cy $cy gate [expr {($py1 + $py2) / 2.0 - $cy}] \
        half_w [expr {$w / 2.0}] l $l nf $nf sd [expr {($dx2 - $dx1 - 0.16) / 2.0}] \
        top [expr {$by2 - $cy}] bottom [expr {$by1 - $cy}]]
}

# Draw a tap cell, long enough for the minimum active and implant areas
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

# Group names: C, E and L paths, E4..E0 and L4..L0 trim slices
proc path_of {group} {string index $group 0}
proc trimmed {group} {string is digit [string index $group end]}
proc header_gate {group} {expr {[trimmed $group] ? "enb_$group" : "VSS"}}
proc footer_gate {group} {
    expr {[trimmed $group] ? "T[path_of $group][string index $group end]" : "VDD"}
}

# Spread each group's slots evenly along a row
proc spread {counts} {
    set keyed {}
    set order 0
    foreach {group count} $counts {
        for {set i 0} {$i < $count} {incr i} {
            lappend keyed [list [expr {($i + 0.5) / $count}] $order $group]
        }
        incr order
    }
    set sequence {}
    foreach item [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {
        lappend sequence [lindex $item 2]
    }
    return $sequence
}

# Fill the grid point-symmetrically: slot (r, k) mirrors (rows-1-r, slots-1-k)
proc assign {} {
    global rows slots grid
    set centre [expr {$slots / 2}]
    set halves [dict create \
        0 [spread {C 15 E4 8 E 8 L4 8 L 8}] \
        1 [spread {C 19 E3 4 E 10 L3 4 L 10}] \
        2 [spread {C 8 E2 2 E 4 EL0 1 L2 2 L 4 E1 1 L1 1}]]
    if {[llength [dict get $halves 0]] != $slots || [llength [dict get $halves 1]] != $slots
        || [llength [dict get $halves 2]] != $centre || $rows != 5} {
        error "the slot counts fill a grid of 5 rows of $slots slots only"
    }
    for {set r 0} {$r < $rows} {incr r} {
        for {set k 0} {$k < $slots} {incr k} {
            set image_r [expr {$rows - 1 - $r}]
            set image_k [expr {$slots - 1 - $k}]
            if {$r < 2} {
                set group [lindex [dict get $halves $r] $k]
            } elseif {$r > 2} {
                set group [lindex [dict get $halves $image_r] $image_k]
            } elseif {$k < $centre} {
                set group [lindex [dict get $halves 2] $k]
            } elseif {$k > $centre} {
                set group [lindex [dict get $halves 2] $image_k]
            } else {
                set group C
            }
            set flip [expr {$r > 2 || ($r == 2 && $k > $centre)}]
            # The one-finger slices share two slots: each takes one half of both
            if {$group eq "EL0"} {
                set slot [list E0 L0 0 1]
                if {$flip} {set slot [list L0 E0 0 1]}
            } else {
                set slot [list $group $group $flip 0]
            }
            dict set grid $r $k $slot
        }
    }
}

# Rows of terminals: x, what is drawn there, net, and the direction of its stub to a channel
set subrows {}
proc subrow {name cell kind} {
    global subrows items
    lappend subrows $name
    dict set items $name [dict create cell $cell kind $kind list {}]
}
proc item {row x what net direction} {
    global items
    dict with items $row {lappend list [list $x $what $net $direction]}
}

# Put one finger's devices into the rows, in slot coordinates mirrored when flipped
# Every row is symmetric about the slot centre, and the taps sit on the slot edges, so that
# the split slots of the one-finger slices stay unflipped and still mirror each other.
proc finger {prefix x0 a b flip split} {
    global slot_pitch finger_l footer_l inputs
    set cp [pitch $finger_l]
    set fp [pitch $footer_l]
    set middle [expr {$slot_pitch / 2}]
    set apart [expr {$split ? 0.3 : 0.0}]
    set put [list apply {{x0 flip slot_pitch x} {
        expr {$flip ? $x0 + $slot_pitch - $x : $x0 + $x}}} $x0 $flip $slot_pitch]
    set pa [path_of $a]
    set pb [path_of $b]
    set left [expr {$middle - $apart - $cp}]
    set right [expr {$middle + $apart + $cp}]
    set n_left [expr {$middle - 0.55}]
    set n_right [expr {$middle + 0.55}]

    # headers, two gates a finger, and the well tap
    item ${prefix}H [{*}$put 0] ntap VDD down
    item ${prefix}H [{*}$put [expr {$left + $cp / 2}]] gate [header_gate $a] up
    item ${prefix}H [{*}$put $left] sd VDD down
    item ${prefix}H [{*}$put [expr {$left + $cp}]] sd head_$a down
    item ${prefix}H [{*}$put [expr {$right - $cp / 2}]] gate [header_gate $b] up
    item ${prefix}H [{*}$put [expr {$right - $cp}]] sd head_$b down
    item ${prefix}H [{*}$put $right] sd VDD down

    # input PMOS pair
    item ${prefix}P [{*}$put [expr {$left + $cp / 2}]] gate GPP_$pa down
    item ${prefix}P [{*}$put $left] sd RAWP_$pa up
    item ${prefix}P [{*}$put [expr {$left + $cp}]] sd head_$a up
    item ${prefix}P [{*}$put [expr {$right - $cp / 2}]] gate GPN_$pb down
    item ${prefix}P [{*}$put [expr {$right - $cp}]] sd head_$b up
    item ${prefix}P [{*}$put $right] sd RAWN_$pb up

    # input NMOS pair and the substrate tap
    item ${prefix}N [{*}$put $n_left] gate GNP_$pa up
    item ${prefix}N [{*}$put [expr {$n_left - $cp / 2}]] sd RAWP_$pa down
    item ${prefix}N [{*}$put [expr {$n_left + $cp / 2}]] sd srcp_$a down
    item ${prefix}N [{*}$put $n_right] gate GNN_$pb up
    item ${prefix}N [{*}$put [expr {$n_right - $cp / 2}]] sd srcn_$b down
    item ${prefix}N [{*}$put [expr {$n_right + $cp / 2}]] sd RAWN_$pb down
    item ${prefix}N [{*}$put 0] ptap VSS down

    # long footers, with a substrate tap in the channel between them
    item ${prefix}F [{*}$put $middle] gate [footer_gate $a] up
    item ${prefix}F [{*}$put [expr {$middle - $fp / 2}]] sd srcp_$a down
    item ${prefix}F [{*}$put [expr {$middle + $fp / 2}]] sd VSS down
    item ${prefix}G [{*}$put $middle] gate [footer_gate $b] down
    item ${prefix}G [{*}$put [expr {$middle - $fp / 2}]] sd VSS up
    item ${prefix}G [{*}$put $middle] ptap@track VSS up
    item ${prefix}G [{*}$put [expr {$middle + $fp / 2}]] sd srcn_$b up

    # note the input gates for the centroid report
    foreach {group row x} [list $a P [expr {$left + $cp / 2}] $b P [expr {$right - $cp / 2}] \
                                $a N $n_left $b N $n_right] {
        lappend inputs [list $group $prefix$row [{*}$put $x]]
    }
}

# Enable inverter of one trim slice, TE high turning the slice on
proc enabler {x0 group} {
    global geometry finger_l
    set te [footer_gate $group]
    set x [expr {$x0 + 0.9 + [pitch $finger_l] / 2}]
    set p_sd [dict get $geometry cherm_core_pd sd]
    set n_sd [dict get $geometry cherm_core_ne sd]
    item iP [expr {$x0 + 0.3}] ntap VDD up
    item iP $x gate $te down
    item iP [expr {$x - $p_sd}] sd VDD up
    item iP [expr {$x + $p_sd}] sd enb_$group up
    item iN [expr {$x0 + 0.3}] ptap VSS down
    item iN $x gate $te up
    item iN [expr {$x - $n_sd}] sd VSS down
    item iN [expr {$x + $n_sd}] sd enb_$group down
}

# One switch of a quad, drains and sources alternating along its fingers
proc quad_switch {x0 cell drain gate source} {
    global geometry
    set nf [dict get $geometry $cell nf]
    set cp [pitch [dict get $geometry $cell l]]
    set x [expr {$x0 + $nf * $cp / 2}]
    item Q $x gate:$cell $gate up
    for {set i 0} {$i <= $nf} {incr i} {
        item Q [expr {$x0 + $i * $cp}] sd [expr {$i % 2 ? $source : $drain}] down
    }
    item Q [expr {$x0 + $nf * $cp + 0.6}] ptap VSS down
    return [expr {$x0 + $nf * $cp + 1.2}]
}

# Device and tap cells
draw_device cherm_core_hd sg13_lv_pmos $header_w $finger_l up
draw_device cherm_core_pd sg13_lv_pmos $finger_w $finger_l down
draw_device cherm_core_nu sg13_lv_nmos $finger_w $finger_l up
draw_device cherm_core_fu sg13_lv_nmos $finger_w $footer_l up 1 10
draw_device cherm_core_fd sg13_lv_nmos $finger_w $footer_l down 1 10
draw_device cherm_core_ne sg13_lv_nmos $enable_n_w $finger_l up
draw_device cherm_core_q8 sg13_lv_nmos [expr {12 * $quad_unit_w / 8}] $finger_l up 8
draw_device cherm_core_q10 sg13_lv_nmos [expr {17 * $quad_unit_w / 10}] $finger_l up 10
draw_device cherm_core_q1 sg13_lv_nmos [expr {12 * $quad_unit_w / 8}] $finger_l up
draw_tap cherm_core_ntap nsd nsc
draw_tap cherm_core_ptap psd psc

# Rows of the transconductor array, then the enable inverters and the quads
assign
for {set r 0} {$r < $rows} {incr r} {
    foreach {part cell kind} {H cherm_core_hd pmos P cherm_core_pd pmos N cherm_core_nu nmos
                              F cherm_core_fu nmos G cherm_core_fd nmos} {
        subrow r$r$part $cell $kind
    }
    for {set k 0} {$k < $slots} {incr k} {
        finger r$r [expr {$k * $slot_pitch}] {*}[dict get $grid $r $k]
    }
}
subrow iP cherm_core_pd pmos
subrow iN cherm_core_ne nmos
# Keep the inverter stubs clear of the footer gate stubs above them
set x 2.1
foreach group {E4 E3 E2 E1 E0 L4 L3 L2 L1 L0} {
    enabler $x $group
    set x [expr {$x + $slot_pitch}]
}
subrow Q cherm_core_q1 nmos
set x 0.3
foreach {side cell} {E cherm_core_q8 C cherm_core_q10 L cherm_core_q8} {
    set x [quad_switch $x $cell INP_$side LOP_$side SUMP]
    set x [quad_switch $x $cell INN_$side LON_$side SUMP]
    set x [quad_switch $x $cell INP_$side LON_$side SUMN]
    set x [quad_switch $x $cell INN_$side LOP_$side SUMN]
}

# Add a dummy finger at both ends of every row, tied to the row's supply
foreach row $subrows {
    set cell [dict get $items $row cell]
    set supply [expr {[dict get $items $row kind] eq "pmos" ? "VDD" : "VSS"}]
    set sd [dict get $geometry $cell sd]
    set direction [expr {[dict get $geometry $cell gate] > 0 ? "down" : "up"}]
    set xs [lmap one [dict get $items $row list] {lindex $one 0}]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.6 - 2 * $sd - 0.4}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.6 + 2 * $sd + 0.4}]
    item $row [expr {$left - $sd}] dummy:$left $supply $direction
    item $row [expr {$right + $sd}] dummy:$right $supply $direction
}

set supplies {VDD VSS}

# Signal class of a net: neighbours of one class carry the same waveform, so they may sit close
proc signal_class {net} {
    foreach {pattern class} {^G(PP|NP) g+ ^G(PN|NN) g- ^RAWP r+ ^RAWN r- ^srcp s+ ^srcn s- ^INP i+ ^INN i-} {
        if {[regexp $pattern $net]} {return $class}
    }
    if {[regexp {^(LO|SUM)} $net]} {return $net}
    return quiet
}
proc by_class {a b} {
    set order [string compare [signal_class $a] [signal_class $b]]
    expr {$order ? $order : [string compare $a $b]}
}

# Space tracks of two classes wide apart, since sidewall coupling dominates their capacitance
proc gap {a b close wide} {
    if {$a eq ""} {return 0}
    expr {[signal_class $a] eq [signal_class $b] ? $close : $wide}
}
proc track_width {net} {
    global track_w supplies
    expr {$net in $supplies ? 0.4 : $track_w}
}

# Order each channel's tracks: nets of the row above, shared nets, nets of the row below
set channels {}
for {set i 0} {$i <= [llength $subrows]} {incr i} {
    set above {}
    set below {}
    if {$i > 0} {
        foreach one [dict get $items [lindex $subrows [expr {$i - 1}]] list] {
            if {[lindex $one 3] eq "down"} {lappend above [lindex $one 2]}
        }
    }
    if {$i < [llength $subrows]} {
        foreach one [dict get $items [lindex $subrows $i] list] {
            if {[lindex $one 3] eq "up"} {lappend below [lindex $one 2]}
        }
    }
    set above [lsort -command by_class [lsort -unique $above]]
    set below [lsort -command by_class [lsort -unique $below]]
    set shared [lmap net $above {expr {$net in $below ? $net : [continue]}}]
    set order [concat [lmap net $above {expr {$net in $shared ? [continue] : $net}}] $shared \
                      [lmap net $below {expr {$net in $shared ? [continue] : $net}}]]
    lappend channels $order
}

# Lay out each channel's tracks from its top edge
set depth {}
set offsets {}
for {set i 0} {$i <= [llength $subrows]} {incr i} {
    set y -0.55
    set previous ""
    set list {}
    foreach net [lindex $channels $i] {
        if {$previous ne ""} {
            set y [expr {$y - ([track_width $previous] + [track_width $net]) / 2 \
                            - [gap $previous $net $track_space $wide_space]}]
        }
        lappend list $net $y
        set previous $net
    }
    dict set offsets $i $list
    lappend depth [expr {0.55 - $y}]
}

# Give every array row the same channel heights, so that the rows keep one pitch
set per_row 5
for {set i 0} {$i < $rows * $per_row} {incr i} {
    for {set j [expr {$i % $per_row}]} {$j < $rows * $per_row} {incr j $per_row} {
        lset depth $i [expr {max([lindex $depth $i], [lindex $depth $j])}]
    }
}

# Stack channels and rows from the top down
set y 0
set baselines {}
set track_y {}
for {set i 0} {$i <= [llength $subrows]} {incr i} {
    foreach {net offset} [dict get $offsets $i] {
        dict lappend track_y $net [list $i [expr {$y + $offset}]]
    }
    set y [expr {$y - [lindex $depth $i]}]
    if {$i == [llength $subrows]} break
    set row [lindex $subrows $i]
    set top 0.4
    set bottom -0.4
    foreach one [dict get $items $row list] {
        set what [lindex $one 1]
        if {[string match gate* $what] || [string match dummy* $what]} {
            set cell [dict get $items $row cell]
            if {[string match gate:* $what]} {set cell [string range $what 5 end]}
            set top [expr {max($top, [dict get $geometry $cell top])}]
            set bottom [expr {min($bottom, [dict get $geometry $cell bottom])}]
        }
    }
    set y [expr {$y - $top}]
    dict set baselines $row $y
    set y [expr {$y + $bottom}]
}

proc track {net channel} {
    global track_y
    foreach one [dict get $track_y $net] {
        if {[lindex $one 0] == $channel} {return [lindex $one 1]}
    }
    error "no track for $net in channel $channel"
}

# Trunks left of the array, gate nets nearest so that their tracks stay short
set nets [lsort [dict keys $track_y]]
set first [lsearch -all -inline -regexp $nets {^G}]
set trunk_x {}
set x -6.0
set previous ""
foreach net [concat [lsort -command by_class $first] \
                    [lsort -command by_class [lmap net $nets {expr {$net in $first || $net in $supplies ? [continue] : $net}}]] $supplies] {
    set width [expr {$net in $supplies ? 1.0 : $trunk_w}]
    set x [expr {$x - [gap $previous $net 0 [expr {$wide_space - $track_space}]] - $width / 2}]
    dict set trunk_x $net [list $x $width]
    set x [expr {$x - $width / 2 - $trunk_space}]
    set previous $net
}

# Draw the top cell
load cherm_core -quiet
set stubs {}
set reach {}
foreach row $subrows {
    set i [lsearch $subrows $row]
    set base [dict get $baselines $row]
    set cell [dict get $items $row cell]
    foreach one [dict get $items $row list] {
        lassign $one x what net direction
        set from $base
        switch -glob $what {
            gate* {
                if {[string match gate:* $what]} {set cell [string range $what 5 end]}
                put_cell $cell $x $base
                set from [expr {$base + [dict get $geometry $cell gate]}]
                set cell [dict get $items $row cell]
            }
            ntap {put_cell cherm_core_ntap $x $base}
            ptap {put_cell cherm_core_ptap $x $base}
            ptap@track {}
            dummy:* {
                set centre [string range $what 6 end]
                set sd [dict get $geometry $cell sd]
                set gate_y [expr {$base + [dict get $geometry $cell gate]}]
                put_cell $cell $centre $base
                draw m1 [expr {$centre - $sd - 0.11}] [expr {min($base, $gate_y) - 0.08}] \
                        [expr {$centre + $sd + 0.11}] [expr {max($base, $gate_y) + 0.08}]
            }
        }
        set channel [expr {$direction eq "up" ? $i : $i + 1}]
        set to [track $net $channel]
        if {$what eq "ptap@track"} {
            put_cell cherm_core_ptap $x $to
            set from $to
        }
        set end [expr {$direction eq "up" ? $to + 0.15 : $to - 0.15}]
        draw m1 [expr {$x - $stub_w / 2}] [expr {min($from, $end)}] [expr {$x + $stub_w / 2}] [expr {max($from, $end)}]
        draw via1 [expr {$x - 0.1}] [expr {$to - 0.1}] [expr {$x + 0.1}] [expr {$to + 0.1}]
        lappend stubs [list $channel $x [expr {min($from, $end)}] [expr {max($from, $end)}] $net]
        set key [list $net $channel]
        dict set reach $key [expr {[dict exists $reach $key] ? max([dict get $reach $key], $x) : $x}]
    }
}

# Check that no two stubs come closer than the metal 1 spacing, unless they coincide on one net
set by_channel {}
foreach one $stubs {dict lappend by_channel [lindex $one 0] $one}
set clashes 0
dict for {channel list} $by_channel {
    set list [lsort -real -index 1 $list]
    for {set i 0} {$i < [llength $list]} {incr i} {
        lassign [lindex $list $i] - x1 low1 high1 net1
        for {set j [expr {$i + 1}]} {$j < [llength $list]} {incr j} {
            lassign [lindex $list $j] - x2 low2 high2 net2
            if {$x2 - $x1 >= $stub_w + 0.18} break
            if {($net1 ne $net2 || $x2 - $x1 > 0.005) && $low2 < $high1 + 0.18 && $low1 < $high2 + 0.18} {
                puts "clash in channel $channel: $net1 at $x1 and $net2 at $x2"
                incr clashes
            }
        }
    }
}
if {$clashes} {error "$clashes stub clashes"}

# Equal LO lines: every LO track spans the same length
set lo_nets [lsearch -all -inline -glob [dict keys $trunk_x] LO*]
set lo_start [tcl::mathfunc::min {*}[lmap net $lo_nets {lindex [dict get $trunk_x $net] 0}]]
set lo_end [tcl::mathfunc::max {*}[lmap key [dict keys $reach] {
    expr {[string match LO* [lindex $key 0]] ? [dict get $reach $key] : [continue]}}]]

# Tracks in metal 2, trunks in metal 3
dict for {net list} $track_y {
    lassign [dict get $trunk_x $net] tx width
    set ys {}
    foreach one $list {
        lassign $one channel ty
        set start [expr {$tx - 0.15}]
        set end [expr {[dict get $reach [list $net $channel]] + 0.15}]
        if {$net in $lo_nets} {
            set start [expr {$lo_start - 0.15}]
            set end [expr {$lo_end + 0.15}]
        }
        set half [expr {[track_width $net] / 2}]
        draw m2 $start [expr {$ty - $half}] $end [expr {$ty + $half}]
        draw via2 [expr {$tx - 0.1}] [expr {$ty - 0.1}] [expr {$tx + 0.1}] [expr {$ty + 0.1}]
        lappend ys $ty
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.15, $low + 1.0)}]
    draw m3 [expr {$tx - $width / 2}] $low [expr {$tx + $width / 2}] $high
    dict set trunk_top $net [list $tx [expr {$high - 0.3}]]
}

# Wells over the PMOS rows
foreach {upper lower} [concat {*}[lmap r [lsearch -all -inline -glob $subrows r*H] {list $r [string map {H P} $r]}] iP iP] {
    set high [expr {[dict get $baselines $upper] + [dict get $geometry [dict get $items $upper cell] half_w] + 0.6}]
    set low [expr {[dict get $baselines $lower] - [dict get $geometry [dict get $items $lower cell] half_w] - 0.6}]
    set xs [lmap one [concat [dict get $items $upper list] [dict get $items $lower list]] {
        expr {[string match dummy:* [lindex $one 1]] ? [string range [lindex $one 1] 6 end] : [lindex $one 0]}}]
    draw nwell [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] $low [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] $high
}

# Port labels on the trunks
set ports {VDD VSS GPP_E GNP_E GPN_E GNN_E GPP_C GNP_C GPN_C GNN_C GPP_L GNP_L GPN_L GNN_L
           RAWP_E RAWN_E RAWP_C RAWN_C RAWP_L RAWN_L INP_E INN_E INP_C INN_C INP_L INN_L SUMP SUMN
           LOP_E LON_E LOP_C LON_C LOP_L LON_L TE4 TE3 TE2 TE1 TE0 TL4 TL3 TL2 TL1 TL0}
foreach net $ports {
    lassign [dict get $trunk_top $net] x y
    box values {*}[um $x $y $x $y]
    label $net c m3
}

# Report each group's input centroid against the array centre
set centre_x 0.0
set centre_y 0.0
foreach one $inputs {
    lassign $one group row x
    set centre_x [expr {$centre_x + $x / [llength $inputs]}]
    set centre_y [expr {$centre_y + [dict get $baselines $row] / [llength $inputs]}]
}
foreach group {C E E4 E3 E2 E1 E0 L L4 L3 L2 L1 L0} {
    set xs [lmap one $inputs {expr {[lindex $one 0] eq $group ? [lindex $one 2] : [continue]}}]
    set ys [lmap one $inputs {expr {[lindex $one 0] eq $group ? [dict get $baselines [lindex $one 1]] : [continue]}}]
    puts [format "centroid of %-2s (%3d input gates): %+.3f um, %+.3f um from the centre" $group [llength $xs] \
        [expr {[tcl::mathop::+ {*}$xs] / [llength $xs] - $centre_x}] [expr {[tcl::mathop::+ {*}$ys] / [llength $ys] - $centre_y}]]
}

file mkdir $out_dir
select top cell
puts "cherm_core: [box width] x [box height] um"
gds write $out_dir/cherm_core.gds
quit -noprompt
