# SIZES
# Device, w, l and fingers of each drawn device (w / nf a finger). Parallel devices add up to
# the sizes of spice/clema_bias.spice.
set prototypes {
    unit_p    {sky130_fd_pr__pfet_01v8 4 8 1}
    unit_n    {sky130_fd_pr__nfet_01v8 8 16 1}
    fine_n    {sky130_fd_pr__nfet_01v8 2 4 1}
    fine_out  {sky130_fd_pr__nfet_01v8 1.95 4 1}
    sink_n    {sky130_fd_pr__nfet_01v8 2 0.5 1}
    coarse    {sky130_fd_pr__nfet_01v8_lvt 20 1 2}
    copy_n    {sky130_fd_pr__nfet_01v8 8 2 1}
    inv_n     {sky130_fd_pr__nfet_01v8 0.42 0.15 1}
    inv_p     {sky130_fd_pr__pfet_01v8 0.84 0.15 1}
    source_a  {sky130_fd_pr__pfet_01v8 15.55 1 1}
    source_b  {sky130_fd_pr__pfet_01v8 15.56 1 1}
    replica_a {sky130_fd_pr__pfet_01v8_lvt 12.96 0.35 1}
    replica_b {sky130_fd_pr__pfet_01v8_lvt 12.96 0.35 1}
    mirror_p  {sky130_fd_pr__pfet_01v8 15 1 1}
    pair_p    {sky130_fd_pr__pfet_01v8_lvt 8 0.5 1}
    clean_p   {sky130_fd_pr__pfet_01v8_lvt 1.5 0.7 1}
    gate_cap  {sky130_fd_pr__pfet_01v8 320 6 16}
    switch05  {sky130_fd_pr__pfet_01v8 0.5 0.15 1}
    switch1   {sky130_fd_pr__pfet_01v8 1 0.15 1}
    switch2   {sky130_fd_pr__pfet_01v8 2 0.15 1}
    switch4   {sky130_fd_pr__pfet_01v8 4 0.15 1}
}
set resistors {gate_r 2 coarse_r 45}
set cap_sides {PCASC 32 PBIAS 32 clean 16}

# UNIT ORDER
# The 88 PMOS units on a 7 x 13 grid inside a ring of dummy units, bottom row first: F first
# diode, M fixed copy, b0 to b2 the binary bits, s1 to s7 the segments, kf and kd the keep-alive
# units of the fine and dump diodes, - a dummy. The grid is point-symmetric about the centre
# slot (bit 0) except for three units of the fixed copy, whose own centroid is the centre, the
# three dummies opposite them, and the two keep-alive units in opposite corners.
set unit_order {
    {kf s7 s3  M s4  F s7  M s5  - s4  F  F}
    {s5  F s2 s5  M s5 s4 s6 s1 s6 s3  M s6}
    {s1 s6 s3 s7 s1 b2 b2  F s2  F s4 s7 s2}
    { -  s1 s2 s3  M b1 b0 b1  M s3 s2 s1  M}
    {s2 s7 s4  F s2  F b2 b2 s1 s7 s3 s6 s1}
    {s6  M s3 s6 s1 s6 s4 s5  M s5 s2  F s5}
    { F  F s4  M s5  M s7  F s4  - s3 s7 kd}
}
set unit_net {F IREF M main b0 tap0 b1 tap1 b2 tap2 s1 segment1 s2 segment2 s3 segment3
    s4 segment4 s5 segment5 s6 segment6 s7 segment7 kf fine kd dump}

# NMOS PAIRS
# D the diode and S the output of each pair, X a dummy. The fine diode's 15 units and the dump
# diode's 15 (P) interleave in two rows of sixteen, point-symmetric about the middle but for one
# D and one P that face each other across it, with the two fine outputs beside the middle. The
# main pair's 2 + 8 units of w = 8 fill two rows of five.
set fine_order {
    {X D P D P D P D S D P D P D P D P X}
    {X P D P D P D P P S D P D P D P D X}
}
set main_order {{S D S S S} {S S S D S}}

# WIRING
set margin 1.0
set gap 1.0
set track_pitch 0.5 ;# Magic draws the metal 2 under a via 2 0.38 um tall
set strap_pitch 0.75
set strap_width 0.4
set supply_width 2.0

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

proc in_um {values} {
    set unit [magic::i2u 1]
    return [lmap value $values {expr {$value * $unit}}]
}

# Bounding box in um of one layer's paint under a box in um
proc measure {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    select area $layer
    set bounds [in_um [select bbox]]
    select clear
    return $bounds
}

# Generate a device off the layout, keep its cell and its geometry from the lower left corner
# of its bounding box: contact columns, their span in y, and the gate contacts
proc prototype {key device w l nf} {
    global geometry
    set finger [expr {double($w) / $nf}]
    if {abs($finger / 0.005 - round($finger / 0.005)) > 1e-6} {
        error "$key: w / nf = $finger is off the 5 nm grid"
    }
    box values -600um -600um -600um -600um
    magic::gencell sky130::$device scratch_$key w $finger l $l nf $nf guard 0 topc 1 botc 0
    select cell scratch_$key
    set cell [instance list celldef scratch_$key]
    lassign [in_um [box values]] llx lly urx ury
    select clear
    set kind [expr {[string match *pfet* $device] ? "p" : "n"}]
    set columns [measure ${kind}diffc $llx $lly $urx $ury]
    set diffusion [measure ${kind}diff $llx $lly $urx $ury]
    set pads [measure polycont $llx $lly $urx $ury]
    select cell scratch_$key
    delete
    set first [expr {[lindex $columns 0] - $llx + 0.085}]
    set pitch [expr {([lindex $columns 2] - [lindex $columns 0] - 0.17) / $nf}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {lappend xs [expr {$first + $i * $pitch}]}
    set pad_width [expr {[lindex $pads 2] - [lindex $pads 0] - ($nf - 1) * $pitch}]
    dict set geometry $key [dict create cell $cell nf $nf \
        width [expr {$urx - $llx}] height [expr {$ury - $lly}] columns $xs \
        low [expr {[lindex $diffusion 1] - $lly}] high [expr {[lindex $diffusion 3] - $lly}] \
        pad [expr {([lindex $pads 1] + [lindex $pads 3]) / 2.0 - $lly}] \
        pad_half [expr {$pad_width / 2.0 + 0.06}] pitch $pitch first $first lift 0.7 above 0.0]
}

# A res_high_po strip laid along x. Its two ends are the columns; it has no gate.
proc resistor {key l} {
    global geometry
    box values -600um -600um -600um -600um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $key l $l guard 0
    select cell $key
    rotate 90
    lassign [in_um [box values]] llx lly urx ury
    select clear
    set left [measure m1 $llx $lly [expr {$llx + 1.0}] $ury]
    set right [measure m1 [expr {$urx - 1.0}] $lly $urx $ury]
    set ends {}
    foreach end [list $left $right] {
        lappend ends [expr {([lindex $end 0] + [lindex $end 2]) / 2.0 - $llx}]
    }
    dict set geometry $key [dict create cell "" instance $key nf 1 \
        width [expr {$urx - $llx}] height [expr {$ury - $lly}] columns $ends \
        low [expr {[lindex $left 1] - $lly}] high [expr {[lindex $left 3] - $lly}] \
        pad "" pad_half 0 pitch 0 first 0 lift 1.2 above 0.5]
}

proc field {key name} {global geometry; return [dict get $geometry $key $name]}

proc tap {kind x1 x2 x_end y} {
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.25}] $x_end [expr {$y + 0.25}]
}

# ROWS
# Each row is a list of devices {prototype gate even odd x}, with the nets of its gate and of
# its even and odd contact columns from the left, and x empty to follow the device before.
# Rows of one kind share a supply rail at their foot, which takes every supply column.
set geometry [dict create]
cellname create clema_bias
load clema_bias
select top cell
edit
snap internal

dict for {key spec} $prototypes {prototype $key {*}$spec}
dict for {key l} $resistors {resistor $key $l}

set pitch_n [expr {[field unit_n width] + $gap}]
set pitch_p [expr {[field unit_p width] + $gap}]
set pitch_fine [expr {[field fine_n width] + $gap}]
set grid_rows [llength $unit_order]
set grid_columns [llength [lindex $unit_order 0]]
set rows {}

# Fine and dump diodes
foreach order $fine_order {
    set items {}
    set column 0
    foreach slot $order {
        set x [expr {$margin + $column * $pitch_fine}]
        switch $slot {
            D {lappend items [list fine_n fine VSS fine $x]}
            P {lappend items [list fine_n dump VSS dump $x]}
            S {lappend items [list fine_out fine VSS reference $x]}
            X {lappend items [list fine_n VSS VSS VSS $x]}
        }
        incr column
    }
    lappend rows [dict create kind n items $items grid 0]
}

# Main pair under the right end of the unit grid, and left of it the coarse trim, then the
# cascode level's mirror, the gate resistor, the code inverters and the PCASC sinks
set side_items {
    {{coarse TRIM coarse_source IREF} {coarse_r "" coarse_source VSS}}
    {{copy_n copy VSS copy} {copy_n copy VSS clean} {gate_r "" reference PBIAS}
     {inv_n TC0 VSS tcb0} {inv_n TC1 VSS tcb1} {inv_n TC2 VSS tcb2}
     {inv_n TC3 VSS tcb3} {inv_n TC4 VSS tcb4} {inv_n TC5 VSS tcb5}
     {sink_n sense VSS PCASC} {sink_n sense VSS PCASC} {sink_n sense VSS sense}
     {sink_n sense VSS PCASC} {sink_n sense VSS PCASC} {sink_n sense VSS PCASC}
     {sink_n spill VSS spill}}
}
set x_main [expr {$margin + ($grid_columns + 2) * $pitch_p - 5 * $pitch_n}]
foreach order $main_order side $side_items {
    set items {}
    set x $margin
    foreach item $side {
        lappend items [concat $item $x]
        set x ""
    }
    set column 0
    foreach slot $order {
        set x [expr {$x_main + $column * $pitch_n}]
        set drain [expr {$slot eq "D" ? "main" : "reference"}]
        lappend items [list unit_n main VSS $drain $x]
        incr column
    }
    lappend rows [dict create kind n items $items grid 0]
}

# Reference stack, cascode level, PCASC sink stage and gate capacitor, code inverters
# The source (77.76 um) is five single fingers near the unit's own 15 um, and each mirror
# branch one of 15 um. The models' current density depends on finger width: 9.72 um fingers
# lowered the full scale by 6 %.
set items [list [list source_a PBIAS VDD source $margin]]
foreach key {source_a source_b source_a source_a} {lappend items [list $key PBIAS VDD source ""]}
lappend items {replica_a clean source reference ""} {replica_b clean source reference ""}
lappend items {mirror_p PBIAS VDD copy ""} {clean_p clean VDD clean ""}
lappend items {mirror_p PBIAS VDD pair_tail ""} {pair_p clean pair_tail sense ""} \
    {pair_p PCASC pair_tail spill ""} {mirror_p PBIAS VDD pair_tail ""}
for {set k 0} {$k < 5} {incr k} {lappend items {mirror_p PBIAS VDD PCASC ""}}
lappend items {gate_cap PCASC VDD VDD ""}
for {set k 0} {$k < 6} {incr k} {lappend items [list inv_p TC$k VDD tcb$k ""]}
lappend rows [dict create kind p items $items grid 0]

# Steering switches to the fine node, gated by the inverted code, and dump switches gated by
# the code itself, each with the tap or segment side on the left column
set items {}
foreach {size gate from to} {
    switch05 tcb0 tap0 fine   switch1 tcb1 tap1 fine   switch2 tcb2 tap2 fine
    switch05 TC0 tap0 dump   switch1 TC1 tap1 dump   switch2 TC2 tap2 dump
    switch4 tcb5 segment1 fine   switch4 tcb4 segment1 fine   switch4 tcb3 segment1 fine
    switch4 TC5 segment1 segment1_p   switch4 TC4 segment1_p segment1_q   switch4 TC3 segment1_q dump
    switch4 tcb5 segment2 fine   switch4 tcb4 segment2 fine
    switch4 TC5 segment2 segment2_p   switch4 TC4 segment2_p dump
    switch4 tcb5 segment3 fine   switch4 tcb4 segment3 segment3_x   switch4 tcb3 segment3_x fine
    switch4 TC5 segment3 segment3_p   switch4 TC4 segment3_p dump   switch4 TC3 segment3_p dump
    switch4 tcb5 segment4 fine
    switch4 TC5 segment4 dump
    switch4 tcb5 segment5 segment5_x   switch4 tcb4 segment5_x fine   switch4 tcb3 segment5_x fine
    switch4 TC5 segment5 dump   switch4 TC4 segment5 segment5_p   switch4 TC3 segment5_p dump
    switch4 tcb5 segment6 segment6_x   switch4 tcb4 segment6_x fine
    switch4 TC5 segment6 dump   switch4 TC4 segment6 dump
    switch4 tcb5 segment7 segment7_x   switch4 tcb4 segment7_x segment7_y   switch4 tcb3 segment7_y fine
    switch4 TC5 segment7 dump   switch4 TC4 segment7 dump   switch4 TC3 segment7 dump
} {
    lappend items [list $size $gate $from $to [expr {[llength $items] ? "" : $margin}]]
}
lappend rows [dict create kind p items $items grid 0]

# Unit grid in its dummy ring
for {set row -1} {$row <= $grid_rows} {incr row} {
    set items {}
    for {set column -1} {$column <= $grid_columns} {incr column} {
        set x [expr {$margin + ($column + 1) * $pitch_p}]
        set slot -
        if {$row >= 0 && $row < $grid_rows && $column >= 0 && $column < $grid_columns} {
            set slot [lindex $unit_order $row $column]
        }
        if {$slot eq "-"} {
            lappend items [list unit_p VDD VDD VDD $x]
        } else {
            lappend items [list unit_p IREF VDD [dict get $unit_net $slot] $x]
        }
    }
    lappend rows [dict create kind p items $items grid 1]
}

# PLACEMENT
# Every row carries its own nets on metal 2 tracks, so metal 3 is free for the straps and the
# capacitors' plate. Column tracks run across the devices, nets of the shortest devices lowest,
# and each device is lifted until its columns reach its tracks. Gate tracks lie above the pads,
# or on them where the row has one gate net and level pads.
proc supply {kind} {expr {$kind eq "p" ? "VDD" : "VSS"}}

proc height {key} {expr {[field $key high] - [field $key low]}}

proc column_nets {row} {
    set supply [supply [dict get $row kind]]
    set shortest [dict create]
    foreach item [dict get $row items] {
        lassign $item key gate even odd
        foreach net [list $even $odd] {
            if {$net eq "" || $net eq $supply} continue
            set size [height $key]
            if {![dict exists $shortest $net] || $size < [dict get $shortest $net]} {
                dict set shortest $net $size
            }
        }
    }
    set order {}
    dict for {net size} $shortest {lappend order [list $size $net]}
    return [lmap pair [lsort -real -index 0 $order] {lindex $pair 1}]
}

proc gate_nets {row} {
    set supply [supply [dict get $row kind]]
    set nets {}
    foreach item [dict get $row items] {
        set gate [lindex $item 1]
        if {$gate ne "" && $gate ne $supply && $gate ni $nets} {lappend nets $gate}
    }
    return $nets
}

set y [expr {$margin}]
set placed {}
foreach row $rows {
    set supply [supply [dict get $row kind]]
    set y_rail [expr {$y + 1.0}]
    set tracks [dict create]
    set k 0
    foreach net [column_nets $row] {
        dict set tracks $net [expr {$y_rail + 0.6 + $k * $track_pitch}]
        incr k
    }
    set track_top [expr {$y_rail + 0.6 + ($k - 1) * $track_pitch}]

    set x_next $margin
    set top 0
    set pads {}
    set placed_items {}
    foreach item [dict get $row items] {
        lassign $item key gate even odd x
        if {$x eq ""} {set x $x_next}
        if {$x < $x_next - 1e-6} {error "$key overlaps the device before it"}
        set x [grid $x]
        set lift [field $key lift]
        foreach net [list $even $odd] {
            if {![dict exists $tracks $net]} continue
            set need [expr {[dict get $tracks $net] + 0.16 - $y_rail - 0.25 - [height $key]}]
            set lift [expr {max($lift, $need)}]
        }
        set y_device [grid [expr {$y_rail + 0.25 + $lift - [field $key low]}]]
        if {[field $key cell] eq ""} {
            select cell [field $key instance]
            move to ${x}um ${y_device}um
            select clear
        } else {
            box values ${x}um ${y_device}um ${x}um ${y_device}um
            getcell [field $key cell] child ll
        }
        lappend placed_items [list $key $gate $even $odd $x $y_device]
        if {$gate ne "" && $gate ne $supply} {lappend pads [expr {$y_device + [field $key pad]}]}
        set x_next [expr {$x + [field $key width] + $gap + [field $key above]}]
        set top [expr {max($top, $y_device + [field $key height] + [field $key above])}]
    }

    set gates [dict create]
    set gate_nets [gate_nets $row]
    set pads [lsort -real $pads]
    set on_pads [expr {[llength $gate_nets] == 1 && [lindex $pads end] - [lindex $pads 0] < 0.01
        && [lindex $pads 0] > $track_top + 0.45}]
    if {$on_pads} {
        dict set gates [lindex $gate_nets 0] [lindex $pads 0]
    } elseif {[llength $gate_nets] > 0} {
        set y_gate [expr {max([lindex $pads end] + 0.45, $track_top + $track_pitch)}]
        foreach net $gate_nets {
            dict set gates $net $y_gate
            set top [expr {max($top, $y_gate + 0.35)}]
            set y_gate [expr {$y_gate + $track_pitch}]
        }
    }
    lappend placed [dict create kind [dict get $row kind] rail $y_rail top $top \
        right [expr {$x_next - $gap}] items $placed_items tracks $tracks gates $gates on_pads $on_pads \
        grid [dict get $row grid]]
    set y [expr {$top + 0.2}]
}

# RISERS
# A column off the supply takes a via to its track, and is drawn down to it where the track
# lies below the diffusion. A gate reaches its track on metal 1 from the pad, or by a via on
# the pad.
set reach [dict create]
proc reach {key net x y} {
    global reach track_at
    dict lappend reach $key,$net $x
    dict set track_at $key,$net $y
}

proc track_via {x y} {
    centred $x $y 0.26 0.32
    paint m1
    centred $x $y 0.26 0.26
    paint via1
}

set r 0
foreach row $placed {
    set supply [supply [dict get $row kind]]
    set y_rail [dict get $row rail]
    foreach item [dict get $row items] {
        lassign $item key gate even odd x0 y0
        set low [expr {$y0 + [field $key low]}]
        set high [expr {$y0 + [field $key high]}]
        set i 0
        foreach column [field $key columns] {
            set x [expr {$x0 + $column}]
            set net [expr {$i % 2 ? $odd : $even}]
            if {$net eq $supply} {
                rect m1 [expr {$x - 0.115}] $y_rail [expr {$x + 0.115}] [expr {$low + 0.1}]
            } else {
                set y_track [dict get $row tracks $net]
                track_via $x $y_track
                if {$y_track < $low + 0.2} {
                    rect m1 [expr {$x - 0.115}] $y_track [expr {$x + 0.115}] [expr {$low + 0.2}]
                }
                reach row$r $net $x $y_track
            }
            incr i
        }
        if {$gate eq ""} continue
        set pad [expr {$y0 + [field $key pad]}]
        set nf [field $key nf]
        set pitch [field $key pitch]
        set gate_first [expr {$x0 + [field $key first] + 0.5 * $pitch}]
        set gate_last [expr {$gate_first + ($nf - 1) * $pitch}]
        if {$nf > 1} {
            set half [field $key pad_half]
            rect m1 [expr {$gate_first - $half}] [expr {$pad - 0.115}] [expr {$gate_last + $half}] [expr {$pad + 0.115}]
        }
        if {$gate eq $supply} {
            # A dummy's gate joins its first column, which is on the rail
            set x [expr {$x0 + [lindex [field $key columns] 0]}]
            rect m1 [expr {$x - 0.115}] [expr {$high - 0.1}] [expr {$x + 0.3}] [expr {$pad + 0.115}]
            continue
        }
        set x [expr {$gate_first + ($nf / 2) * $pitch}]
        set y_track [dict get $row gates $gate]
        if {[dict get $row on_pads]} {
            via1 $x $pad
        } else {
            rect m1 [expr {$x - 0.115}] [expr {$pad - 0.1}] [expr {$x + 0.115}] $y_track
            track_via $x $y_track
        }
        reach gate$r $gate $x $y_track
    }
    incr r
}

# CAPACITOR PLACES
# The capacitors sit side by side at the right of the unit grid, whose wiring stays below
# metal 3, on one metal 3 plate that joins the VDD strap at its left.
set x_rows 0
foreach row $placed {set x_rows [expr {max($x_rows, [dict get $row right])}]}
set grid_low ""
set grid_high 0
foreach row $placed {
    if {![dict get $row grid]} continue
    if {$grid_low eq ""} {set grid_low [dict get $row rail]}
    set grid_high [dict get $row top]
}
set cap_high 0
set cap_width -1.2
foreach side [dict values $cap_sides] {
    set cap_high [expr {max($cap_high, $side)}]
    set cap_width [expr {$cap_width + $side + 1.2}]
}
set y1 [expr {($grid_low + $grid_high) / 2.0 - $cap_high / 2.0 - 1.0}]
set y2 [expr {$y1 + $cap_high}]
if {$y1 - 0.4 < $grid_low || $y2 + 2.5 > $grid_high} {error "capacitors overhang the unit grid"}
set x_right [expr {$x_rows - 0.5}]
set x_plate [expr {$x_right - $cap_width - 0.2}]

# BUS
# Every net that leaves its row, and every port, has a metal 3 strap over the rows, left of
# the plate. From the right: VDD, which the plate joins, PBIAS, VSS, PCASC and the rest. The
# supply straps flank PBIAS to keep PCASC's jumps from coupling onto it.
set ports {VDD VSS IREF TRIM TC0 TC1 TC2 TC3 TC4 TC5 PBIAS PCASC}
set row_count [dict create]
foreach key [dict keys $reach] {
    lassign [split $key ,] row net
    dict incr row_count $net
}
set bus_nets {}
foreach net [lsort -dictionary [dict keys $row_count]] {
    if {$net in {PCASC PBIAS VSS VDD}} continue
    if {[dict get $row_count $net] > 1 || $net in $ports} {lappend bus_nets $net}
}
set strap [dict create]
set x_vdd [expr {$x_plate + 0.1 - $supply_width / 2.0}]
dict set strap VDD $x_vdd
set x [expr {$x_vdd - $supply_width / 2.0 - 0.45 - $strap_width / 2.0}]
dict set strap PBIAS $x
set x [expr {$x - $strap_pitch}]
set x_vss [expr {$x + $strap_width / 2.0 - 0.1 - $supply_width / 2.0}]
dict set strap VSS $x_vss
set x [expr {$x_vss - $supply_width / 2.0 - 0.45 - $strap_width / 2.0}]
foreach net [concat PCASC [lreverse $bus_nets]] {
    dict set strap $net $x
    set x [expr {$x - $strap_pitch}]
}
if {$x < $margin} {error "the straps do not fit left of the plate"}

# Tracks
set span [dict create]
dict for {key xs} $reach {
    lassign [split $key ,] row net
    set y [dict get $track_at $key]
    if {[dict exists $strap $net]} {
        set x_strap [dict get $strap $net]
        via2 $x_strap $y
        dict lappend span $net $y
        lappend xs $x_strap
    }
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.13}] \
        [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.13}]
}

# WELLS AND RAILS
# A rail meets its strap through a via 1 and a via 2 side by side. Every rail runs the whole
# width, because the top of a 20 um device past the end of a short row above would otherwise
# lie more than 15 um from a tap (LU.3).
set p_low 1e9
set p_high 0
set p_right 0
foreach row $placed {
    set kind [dict get $row kind]
    set y_rail [dict get $row rail]
    set x_supply [dict get $strap [supply $kind]]
    set x_end [expr {max($x_rows + 0.5, $x_supply + $supply_width / 2.0)}]
    tap [expr {$kind eq "p" ? "n" : "p"}] [expr {$margin - 0.5}] [expr {$x_rows + 0.5}] $x_end $y_rail
    set quarter [expr {$supply_width / 4.0}]
    centred [expr {$x_supply - $quarter}] $y_rail [expr {$quarter * 2 - 0.2}] 0.26
    paint via1
    rect m2 [expr {$x_supply - $supply_width / 2.0 + 0.05}] [expr {$y_rail - 0.15}] \
        [expr {$x_supply + $supply_width / 2.0 - 0.05}] [expr {$y_rail + 0.15}]
    centred [expr {$x_supply + $quarter}] $y_rail [expr {$quarter * 2 - 0.2}] 0.28
    paint via2
    dict lappend span [supply $kind] $y_rail
    if {$kind eq "p"} {
        set p_low [expr {min($p_low, $y_rail - 0.7)}]
        set p_high [expr {max($p_high, [dict get $row top] + 0.3)}]
        set p_right [expr {max($p_right, [dict get $row right] + 1.2)}]
    }
}
rect nwell [expr {$margin - 1.2}] $p_low $p_right $p_high

# CAPACITORS
# Each top plate leaves on metal 4 for its strap: PCASC's over the top of the others, PBIAS's
# across the space above the smaller clean capacitor, and clean's straight out.
set x2 $x_right
set y_lead [expr {$y2 + 1.2}]
foreach {net side} $cap_sides {
    set x1 [expr {$x2 - $side}]
    set y_top [expr {$y1 + $side}]
    rect mimcap $x1 $y1 $x2 $y_top
    rect mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y_top - 0.2}]
    rect m4 [expr {$x1 + 0.195}] [expr {$y1 + 0.195}] [expr {$x2 - 0.195}] [expr {$y_top - 0.195}]
    set x_net [dict get $strap $net]
    switch $net {
        PCASC {
            set y_landing $y_lead
            rect m4 [expr {$x1 + 0.5}] [expr {$y_top - 1.0}] [expr {$x1 + 1.5}] [expr {$y_landing + 0.5}]
        }
        PBIAS {set y_landing [expr {$y1 + ([dict get $cap_sides clean] + $side) / 2.0}]}
        default {set y_landing [expr {$y1 + $side / 2.0}]}
    }
    rect m4 [expr {$x_net - 0.4}] [expr {$y_landing - 0.5}] [expr {$x1 + 1.5}] [expr {$y_landing + 0.5}]
    via3 $x_net $y_landing
    dict lappend span $net $y_landing
    set x2 [expr {$x1 - 1.2}]
}
rect m3 $x_plate [expr {$y1 - 0.2}] [expr {$x_right + 0.2}] [expr {$y2 + 0.2}]

# Straps
dict for {net x} $strap {
    set ys [lsort -real [dict get $span $net]]
    set width [expr {$net in {VDD VSS} ? $supply_width : $strap_width}]
    rect m3 [expr {$x - $width / 2.0}] [expr {[lindex $ys 0] - 0.4}] \
        [expr {$x + $width / 2.0}] [expr {[lindex $ys end] + 0.4}]
    dict set strap_span $net [list [lindex $ys 0] [lindex $ys end]]
}

# PORTS
foreach net $ports {
    lassign [dict get $strap_span $net] y1 y2
    label_port $net metal3 [dict get $strap $net] [expr {$y1 + 0.4}]
}

select top cell
lassign [in_um [box values]] x1 y1 x2 y2
puts "bias [format %.3f [expr {$x2 - $x1}]] x [format %.3f [expr {$y2 - $y1}]] um"
gds write clema_bias
quit -noprompt
