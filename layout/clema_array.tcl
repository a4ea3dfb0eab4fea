# SIZES
# w is the total width as in spice/clema_unit.spice, nf the drawn fingers (w / nf on the 5 nm grid)
set source_w 15;    set source_l 1;     set source_nf 1
set cascode_w 20;   set cascode_l 0.5;  set cascode_nf 2
set switch_w 1.5;   set switch_l 0.35;  set switch_nf 1
set nout_w 0.42;    set nout_l 1;       set nout_nf 1
set pout_w 0.42;    set pout_l 0.5;     set pout_nf 1
set ndummy_w 0.84;  set ndummy_l 0.15;  set ndummy_nf 1
set pdummy_w 0.42;  set pdummy_l 0.5;   set pdummy_nf 1

# THERMOMETER ORDER
# TH index of every slot, bottom row first, left to right, S for the spare. Units 2m and 2m+1
# sit point-symmetric about the centre, so every even code has its centroid there.
set order {
    {22  4 13 19 29  0 25 11}
    {27  9  2  S 20 14  6 16}
    {17  7 15 21 30  3  8 26}
    {10 24  1 28 18 12  5 23}
}

# WIRING
set margin 0.2
set riser_width 0.5
set riser_clearance 0.9
set track_width 0.5
set track_pitch 0.9
set vdd_rail_width 2.0
set vdd_strap_width 6.0
set net_strap_width 1.0
set strap_pitch 1.8

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# Tap strip under a metal 1 rail that runs on into the next tile
proc tap {kind x1 x2 y} {
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    rect $diffusion [expr {$x1 + 0.2}] [expr {$y - 0.205}] [expr {$x2 - 0.2}] [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.32}] [expr {$y - 0.085}] [expr {$x2 - 0.32}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.24}] [expr {$y - 0.165}] [expr {$x2 - 0.24}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# Generate a device far from the tile, measure it from its own paint, and keep the offsets of
# its contact columns and gate contacts from the lower left corner of its bounding box.
proc fet {name device w l nf top bottom} {
    global geometry
    set scratch [expr {-100 * ([dict size $geometry] + 1)}]
    set finger [expr {double($w) / $nf}]
    if {abs($finger / 0.005 - round($finger / 0.005)) > 1e-6} {
        error "$name: w / nf = $finger is off the 5 nm grid"
    }
    box values ${scratch}um -400um ${scratch}um -400um
    magic::gencell sky130::$device $name w $finger l $l nf $nf guard 0 topc $top botc $bottom
    set unit [magic::i2u 1]
    select cell $name
    set bounds [box values]
    select clear
    set contact [expr {[string match *pfet* $device] ? "pdiffc" : "ndiffc"}]
    select area $contact
    set columns [select bbox]
    select clear
    box values {*}$bounds
    select area polycont
    set pads [select bbox]
    select clear
    lassign $bounds llx lly urx ury
    set first [expr {([lindex $columns 0] - $llx) * $unit + 0.085}]
    set last [expr {([lindex $columns 2] - $llx) * $unit - 0.085}]
    set pitch [expr {($last - $first) / $nf}]
    set pad_width [expr {([lindex $pads 2] - [lindex $pads 0]) * $unit - ($nf - 1) * $pitch}]
    dict set geometry $name [dict create \
        width [expr {($urx - $llx) * $unit}] height [expr {($ury - $lly) * $unit}] \
        first $first pitch $pitch nf $nf \
        low [expr {([lindex $columns 1] - $lly) * $unit - 0.06}] \
        high [expr {([lindex $columns 3] - $lly) * $unit + 0.06}] \
        pad [expr {([lindex $pads 1] + [lindex $pads 3]) * $unit / 2.0 - $lly * $unit}] \
        pad_half [expr {$pad_width / 2.0 + 0.06}] x $scratch y -400]
}

proc put {name x y} {
    global geometry
    select cell $name
    move to [grid $x]um [grid $y]um
    select clear
    dict set geometry $name x [grid $x]
    dict set geometry $name y [grid $y]
}

proc field {name key} {global geometry; return [dict get $geometry $name $key]}
proc column {name i} {expr {[field $name x] + [field $name first] + $i * [field $name pitch]}}
proc gate {name j} {expr {[field $name x] + [field $name first] + ($j + 0.5) * [field $name pitch]}}
proc low {name} {expr {[field $name y] + [field $name low]}}
proc high {name} {expr {[field $name y] + [field $name high]}}
proc pad {name} {expr {[field $name y] + [field $name pad]}}
proc right {name} {expr {[field $name x] + [field $name width]}}
proc middle {name} {expr {([low $name] + [high $name]) / 2.0}}

# Metal 1 across the gate contacts of every finger
proc gate_bar {name} {
    set half [field $name pad_half]
    rect m1 [expr {[gate $name 0] - $half}] [expr {[pad $name] - 0.115}] \
        [expr {[gate $name [expr {[field $name nf] - 1}]] + $half}] [expr {[pad $name] + 0.115}]
}

# Metal 2 strap over the contact columns of one parity, with a via on each, out to x = reach
proc strap {name parity y {reach ""}} {
    set xs {}
    for {set i $parity} {$i <= [field $name nf]} {incr i 2} {
        via1 [column $name $i] $y
        lappend xs [column $name $i]
    }
    if {$reach ne ""} {lappend xs $reach}
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.18}] [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.18}]
}

# TILE
set geometry [dict create]
cellname create clema_unit
load clema_unit
select top cell
edit
snap internal

fet source sky130_fd_pr__pfet_01v8 $source_w $source_l $source_nf 1 0
fet cascode sky130_fd_pr__pfet_01v8 $cascode_w $cascode_l $cascode_nf 1 0
fet dummy sky130_fd_pr__pfet_01v8_lvt $switch_w $switch_l $switch_nf 0 1
fet out sky130_fd_pr__pfet_01v8_lvt $switch_w $switch_l $switch_nf 0 1
fet pout sky130_fd_pr__pfet_01v8 $pout_w $pout_l $pout_nf 0 1
fet pdummy sky130_fd_pr__pfet_01v8 $pdummy_w $pdummy_l $pdummy_nf 0 1
fet nout sky130_fd_pr__nfet_01v8 $nout_w $nout_l $nout_nf 1 0
fet ndummy sky130_fd_pr__nfet_01v8 $ndummy_w $ndummy_l $ndummy_nf 1 0
foreach name {dummy out pout pdummy nout ndummy} {
    if {[field $name nf] != 1} {error "$name: the switch and driver wiring is drawn for one finger"}
}

# Rows from the bottom: VSS tap, NMOS drivers, channel, small PMOS, VDD tap, source and cascode,
# second VDD tap
set y_vss 0.5
set n_low [expr {$y_vss + 0.55}]
foreach name {nout ndummy} {put $name [field $name x] [expr {$n_low - [field $name low]}]}
set n_pad_top [expr {max([pad nout], [pad ndummy]) + 0.115}]
set y_drive_out [expr {$n_pad_top + 0.3}]
set y_drive_dummy [expr {$y_drive_out + 0.6}]
set p_pad [expr {$y_drive_dummy + 0.5}]
foreach name {pout pdummy dummy out} {put $name [field $name x] [expr {$p_pad - [field $name pad]}]}
set small_top [expr {max([high pout], [high pdummy], [high dummy], [high out])}]
set y_vdd [expr {$small_top + 0.6}]
set big_low [expr {$y_vdd + 0.6}]
foreach name {source cascode} {put $name [field $name x] [expr {$big_low - [field $name low]}]}
set big_pad_top [expr {max([pad source], [pad cascode]) + 0.19}]

# Columns from the left: TH riser, two inverters, dummy and out switches
set x_th [expr {$margin + $riser_width / 2.0}]
set left [expr {$x_th + $riser_width / 2.0 + 0.35}]
foreach {n p} {nout pout ndummy pdummy} {
    set half [expr {max([field $n width], [field $p width]) / 2.0}]
    set x_gate [expr {$left + $half}]
    foreach name [list $n $p] {put $name [expr {$x_gate - [field $name first] - 0.5 * [field $name pitch]}] [field $name y]}
    set x_output [expr {$x_gate + max([field $n pad_half], [field $p pad_half], [field $n pitch] / 2.0, [field $p pitch] / 2.0) + 0.3}]
    dict set inverter $n [list $x_gate $x_output]
    set left [expr {max($x_output + 0.415, [right $n], [right $p])}]
}
put dummy $left [field dummy y]
put out [right dummy] [field out y]
# The source shifts right far enough for its gate riser to clear the TH riser
put source [expr {max($margin, $x_th + $riser_clearance - [field source first] - 0.5 * [field source pitch])}] [field source y]
put cascode [expr {[right source] + 0.3}] [field cascode y]
set x_tail [expr {([column dummy 1] + [column out 0]) / 2.0}]

# RISERS
# Every pin reaches its metal 4 track on a metal 3 riser, and the array picks the track with one
# via3. PBIAS and PCASC rise from the gate contact farthest from the fixed risers.
proc clearance {x} {
    global riser
    set nearest 1e9
    dict for {name other} $riser {set nearest [expr {min($nearest, abs($x - $other))}]}
    return $nearest
}
dict set riser th $x_th
dict set riser out [column out 1]
dict set riser dummy [column dummy 0]
foreach {name device} {pbias source pcasc cascode} {
    set best -1
    for {set j 0} {$j < [field $device nf]} {incr j} {
        if {$best < 0 || [clearance [gate $device $j]] > [clearance $best]} {set best [gate $device $j]}
    }
    if {[clearance $best] < $riser_clearance} {error "$name: no gate contact clear of the other risers"}
    dict set riser $name $best
}

# The supply column takes the widest gap between risers, or goes right of them all
set xs [lsort -real [dict values $riser]]
set x_supply [expr {[lindex $xs end] + $riser_clearance}]
set widest 0
for {set i 1} {$i < [llength $xs]} {incr i} {
    set gap [expr {[lindex $xs $i] - [lindex $xs [expr {$i - 1}]]}]
    if {$gap > $widest && $gap >= 2 * $riser_clearance} {
        set widest $gap
        set x_supply [expr {[lindex $xs $i] - $gap / 2.0}]
    }
}
if {abs($x_supply - $x_tail) < $riser_clearance} {error "the supply column lands on the tail wire"}
set tile_width [expr {max([right cascode], [right out], $x_supply + 0.3) + $margin}]

# WELLS AND TAPS
# A second VDD tap above the source keeps every PMOS within 15 um of a tap (LU.3)
set y_top [expr {$big_pad_top + 0.5}]
set nwell_low [expr {max([high nout], [high ndummy]) + 0.4}]
set nwell_high [expr {max($y_top + 0.385, [field source y] + [field source height], [field cascode y] + [field cascode height])}]
foreach name {pout pdummy dummy out} {
    if {[field $name y] < $nwell_low} {error "$name: its well reaches below the tile's well"}
}
rect nwell 0 $nwell_low $tile_width $nwell_high
tap p 0 $tile_width $y_vss
tap n 0 $tile_width $y_vdd
tap n 0 $tile_width $y_top

# INVERTERS
# Each output leaves its drain sideways, because a drain column run straight on would pass
# too close to the gate contact.
foreach {n p} {nout pout ndummy pdummy} {
    lassign [dict get $inverter $n] x_gate x_output
    rect m1 [expr {[column $n 0] - 0.115}] $y_vss [expr {[column $n 0] + 0.115}] [low $n]
    rect m1 [expr {[column $p 0] - 0.115}] [high $p] [expr {[column $p 0] + 0.115}] $y_vdd
    rect m1 [expr {$x_gate - 0.115}] [expr {[pad $n] - 0.115}] [expr {$x_gate + 0.115}] [expr {[pad $p] + 0.115}]
    rect m1 [column $n 1] [low $n] [expr {$x_output + 0.115}] [high $n]
    rect m1 [column $p 1] [low $p] [expr {$x_output + 0.115}] [high $p]
    rect m1 [expr {$x_output - 0.115}] [expr {[middle $n] - 0.115}] [expr {$x_output + 0.115}] [expr {[middle $p] + 0.115}]
}
lassign [dict get $inverter nout] x_gate_out x_drive_out
lassign [dict get $inverter ndummy] x_gate_dummy x_drive_dummy

# TH from its riser to the first inverter
rect m1 [expr {$x_th - 0.13}] [expr {$y_drive_dummy - 0.13}] [expr {$x_gate_out + 0.115}] [expr {$y_drive_dummy + 0.13}]
via1 $x_th $y_drive_dummy
via2 $x_th $y_drive_dummy

# drive_out to the second inverter and, over its output, to the out switch
rect m1 [expr {$x_drive_out - 0.115}] [expr {$y_drive_out - 0.13}] [expr {$x_gate_dummy + 0.115}] [expr {$y_drive_out + 0.13}]
via1 $x_gate_dummy $y_drive_out
via1 [gate out 0] $y_drive_out
rect m2 [expr {$x_gate_dummy - 0.13}] [expr {$y_drive_out - 0.18}] [expr {[gate out 0] + 0.13}] [expr {$y_drive_out + 0.18}]
rect m1 [expr {[gate out 0] - 0.13}] [expr {$y_drive_out - 0.13}] [expr {[gate out 0] + 0.13}] [pad out]

# drive_dummy to the dummy switch
rect m1 [expr {$x_drive_dummy - 0.115}] [expr {$y_drive_dummy - 0.13}] [expr {[gate dummy 0] + 0.13}] [expr {$y_drive_dummy + 0.13}]
rect m1 [expr {[gate dummy 0] - 0.13}] [expr {$y_drive_dummy - 0.13}] [expr {[gate dummy 0] + 0.13}] [pad dummy]

# SOURCE AND CASCODE
# Even columns of the source are its VDD side, odd columns of the cascode its tail side
for {set i 0} {$i <= $source_nf} {incr i 2} {
    rect m1 [expr {[column source $i] - 0.115}] $y_vdd [expr {[column source $i] + 0.115}] [low source]
}
gate_bar source
gate_bar cascode
set y_source_net [expr {min([high source], [high cascode]) - 0.3}]
strap source 1 $y_source_net
strap cascode 0 $y_source_net [column source 1]
set y_tail_big [expr {$big_low + 0.3}]
set y_tail_small [expr {$small_top - 0.3}]
strap cascode 1 $y_tail_big $x_tail
via1 [column dummy 1] $y_tail_small
via1 [column out 0] $y_tail_small
rect m2 [expr {[column dummy 1] - 0.13}] [expr {$y_tail_small - 0.18}] [expr {[column out 0] + 0.13}] [expr {$y_tail_small + 0.18}]
rect m2 [expr {$x_tail - 0.18}] $y_tail_small [expr {$x_tail + 0.18}] $y_tail_big

# PINS AND SUPPLY COLUMN
set y_pin_switch [expr {[low out] + 0.3}]
foreach {name y} [list pbias [pad source] pcasc [pad cascode] out $y_pin_switch dummy $y_pin_switch] {
    via1 [dict get $riser $name] $y
    via2 [dict get $riser $name] $y
}
foreach y [list $y_vss $y_vdd $y_top] {
    via1 $x_supply $y
    via2 $x_supply $y
    centred $x_supply $y 0.6 0.6
    paint m3
}

# TRACKS
# Metal 4 over each tile row. The TH tracks lie between the VDD rail and a VSS shield, where no
# analog riser reaches, and OUT and DUMMY lie below the TH contact on either side of the VSS rail.
# PCASC and PBIAS lie near their gate contacts, under a VDD shield that keeps PBIAS away from the
# next row's DUMMY.
set th_tracks {}
for {set k 0} {$k < [llength [lindex $order 0]]} {incr k} {lappend th_tracks th$k}
set track [dict create]
set y [expr {$margin + $track_width / 2.0}]
foreach name {dummy vss out} {
    dict set track $name $y
    set y [expr {$y + $track_pitch}]
}
if {[dict get $track out] + $track_width / 2.0 + 0.4 > $y_drive_dummy - $riser_width / 2.0} {
    error "the OUT track runs under the TH contact"
}
dict set track vdd $y_vdd
set y [expr {$y_vdd + $vdd_rail_width / 2.0 + 0.3 + $track_width / 2.0}]
foreach name [concat $th_tracks vss_shield] {
    dict set track $name $y
    set y [expr {$y + $track_pitch}]
}
if {$y > [pad cascode]} {error "the PCASC contact lies among the TH tracks"}
dict set track pcasc [pad cascode]
dict set track pbias [expr {[pad source] - $track_pitch}]
dict set track vdd_shield [pad source]
if {[pad cascode] + $track_pitch > [dict get $track pbias]} {error "the PBIAS track runs too close to PCASC"}

# Supply column to the rails and the VDD shield
rect m3 [expr {$x_supply - 0.3}] $y_vss [expr {$x_supply + 0.3}] [expr {[dict get $track vss] + 0.2}]
rect m3 [expr {$x_supply - 0.3}] $y_vdd [expr {$x_supply + 0.3}] $y_top
foreach name {vss vdd vdd_shield} {via3 $x_supply [dict get $track $name]}

# The TH tracks pass over the source and cascode gates, so a VDD plate on metal 3 lies between.
# It is wider than 3 um and keeps 0.4 um from other metal 3 (met3.3d).
rect m3 [expr {$x_th + $riser_width / 2.0 + 0.4}] [expr {[dict get $track th0] - $track_width / 2.0}] \
    [expr {$x_supply + 0.3}] [expr {[dict get $track [lindex $th_tracks end]] + $track_width / 2.0}]

# The plate must keep clear of the TH riser, so a metal 2 shield on the source's VDD column
# covers the rest of the source gate along the riser
set y1 [low source]
set y2 [expr {[dict get $track vss_shield] + $riser_width / 2.0}]
rect m2 [expr {[column source 0] - 0.13}] $y1 [expr {[gate source 0] + $source_l / 2.0 + 0.1}] $y2
foreach name_track $th_tracks {via1 [column source 0] [dict get $track $name_track]}

# Each riser spans its contact and the tracks it may take, its own and the one of a dummy unit
set contact [dict create th $y_drive_dummy out $y_pin_switch dummy $y_pin_switch \
    pcasc [pad cascode] pbias [pad source]]
set reach [dict create th [concat $th_tracks vss_shield] out {out vss} dummy {dummy vss} \
    pcasc {pcasc vss_shield} pbias {pbias vdd_shield}]
dict for {name x} $riser {
    set ys [list [dict get $contact $name]]
    foreach name_track [dict get $reach $name] {lappend ys [dict get $track $name_track]}
    set ys [lsort -real $ys]
    dict set span $name [list [lindex $ys 0] [lindex $ys end]]
    rect m3 [expr {$x - $riser_width / 2.0}] [expr {[lindex $ys 0] - $riser_width / 2.0}] \
        [expr {$x + $riser_width / 2.0}] [expr {[lindex $ys end] + $riser_width / 2.0}]
}

# No analog riser may cross a TH track, and the TH riser no analog track
dict for {name_track y} $track {
    dict for {name range} $span {
        lassign $range y1 y2
        if {$y < $y1 || $y > $y2} continue
        set analog_track [expr {$name_track in {pbias pcasc out dummy}}]
        if {($name eq "th" && $analog_track) || ($name ne "th" && $name_track in $th_tracks)} {
            error "the $name riser crosses the $name_track track"
        }
    }
}

# The tile is tall enough to keep the wells of neighbouring rows 1.27 um apart (nwell.2a) and the
# next row's DUMMY track clear of the VDD shield
set tile_height [expr {max($y_top + 0.6, $nwell_high - $nwell_low + 1.3, \
    [dict get $track vdd_shield] + $track_width / 2.0 + 0.3 - $margin)}]
puts "tile $tile_width x $tile_height um"

# ARRAY
cellname create clema_array
load clema_array
select top cell
edit
snap internal

set rows [llength $order]
set columns [llength [lindex $order 0]]
set x_array [expr {$vdd_strap_width + 2 * $strap_pitch + 2.0}]
set y_array [expr {$vdd_strap_width + 1.0}]
set x_end [expr {$x_array + ($columns + 2) * $tile_width}]
set y_end [expr {$y_array + ($rows + 2) * $tile_height}]

# Tiles and dummy ring
for {set row 0} {$row < $rows + 2} {incr row} {
    for {set col 0} {$col < $columns + 2} {incr col} {
        box values [grid [expr {$x_array + $col * $tile_width}]]um [grid [expr {$y_array + $row * $tile_height}]]um \
            [grid [expr {$x_array + $col * $tile_width}]]um [grid [expr {$y_array + $row * $tile_height}]]um
        getcell clema_unit child 0 0
    }
}

# Metal 3 straps, VDD and VSS on both sides and the other nets on the right. VSS straps run
# between OUT and DUMMY and between DUMMY and PCASC, and the signal straps span only the unit rows.
set strap [dict create]
dict set strap vdd_left [expr {$vdd_strap_width / 2.0 + 1.0}]
dict set strap vss_left [expr {$vdd_strap_width + 1.0 + $strap_pitch}]
set x $x_end
foreach name {out vss dummy vss_outer pcasc pbias} {
    set x [expr {$x + $strap_pitch}]
    dict set strap $name $x
}
dict set strap vdd [expr {$x + $strap_pitch / 2.0 + $vdd_strap_width / 2.0 + 0.5}]
set y_bus_bottom [expr {$vdd_strap_width / 2.0}]
set y_bus_top [expr {$y_end + 1.0 + $vdd_strap_width / 2.0}]
dict for {name x} $strap {
    set width $net_strap_width
    if {[string match vdd* $name]} {
        set width $vdd_strap_width
        set y1 [expr {$y_bus_bottom - $vdd_strap_width / 2.0}]
        set y2 [expr {$y_bus_top + $vdd_strap_width / 2.0}]
    } elseif {[string match vss* $name]} {
        set y1 $y_array
        set y2 $y_end
    } else {
        set y1 [expr {$y_array + $tile_height + [dict get $track $name] - 0.5}]
        set y2 [expr {$y_array + $rows * $tile_height + [dict get $track $name] + 0.5}]
    }
    rect m3 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# VDD buses below and above the array join the two VDD straps
set x_vdd_left [dict get $strap vdd_left]
set x_vdd_right [dict get $strap vdd]
foreach y [list $y_bus_bottom $y_bus_top] {
    rect m4 [expr {$x_vdd_left - $vdd_strap_width / 2.0}] [expr {$y - $vdd_strap_width / 2.0}] \
        [expr {$x_vdd_right + $vdd_strap_width / 2.0}] [expr {$y + $vdd_strap_width / 2.0}]
    foreach x [list $x_vdd_left $x_vdd_right] {
        via3 $x $y [expr {$vdd_strap_width - 0.2}] [expr {$vdd_strap_width - 0.2}]
    }
}

for {set row 0} {$row < $rows + 2} {incr row} {
    set y0 [expr {$y_array + $row * $tile_height}]
    set slot_row [expr {$row - 1}]
    set ring [expr {$slot_row < 0 || $slot_row >= $rows}]

    # Net of each track
    set net [dict create dummy dummy out out vss_shield vss pcasc pcasc vdd_shield vdd pbias pbias]
    if {$ring} {
        set net [dict create dummy vss out vss vss_shield vss pcasc vss vdd_shield vdd pbias vdd]
    }
    for {set k 0} {$k < $columns} {incr k} {
        set index [expr {$ring ? "S" : [lindex $order $slot_row $k]}]
        dict set net th$k [expr {$index eq "S" ? "vss" : "TH$index"}]
    }

    # Supply tracks
    set y [expr {$y0 + [dict get $track vss]}]
    rect m4 [expr {[dict get $strap vss_left] - 0.5}] [expr {$y - 0.25}] [expr {[dict get $strap vss_outer] + 0.5}] [expr {$y + 0.25}]
    foreach name {vss_left vss vss_outer} {via3 [dict get $strap $name] $y 0.8 0.32}
    set y [expr {$y0 + [dict get $track vdd]}]
    rect m4 [expr {$x_vdd_left - $vdd_strap_width / 2.0}] [expr {$y - $vdd_rail_width / 2.0}] \
        [expr {$x_vdd_right + $vdd_strap_width / 2.0}] [expr {$y + $vdd_rail_width / 2.0}]
    foreach x [list $x_vdd_left $x_vdd_right] {
        via3 $x $y [expr {$vdd_strap_width - 0.2}] [expr {$vdd_rail_width - 0.1}]
    }

    # Signal tracks, to a strap or a TH port. Analog tracks start at the first unit column.
    dict for {name target} $net {
        set y [expr {$y0 + [dict get $track $name]}]
        if {[string match TH* $target]} {
            set x1 0.5
            set x2 [expr {$x_end - 0.2}]
        } else {
            set x1 [expr {$x_array + 0.2}]
            if {$target eq $name} {set x1 [expr {$x_array + $tile_width + [dict get $riser $name] - 0.5}]}
            set x2 [expr {[dict get $strap $target] + 0.5}]
            via3 [dict get $strap $target] $y 0.8 0.32
        }
        rect m4 $x1 [expr {$y - $track_width / 2.0}] $x2 [expr {$y + $track_width / 2.0}]
        if {[string match TH* $target]} {label_port $target metal4 [expr {$x1 + 0.25}] $y}
    }

    # Riser to track vias. Dummy units take VDD on the source gate and VSS on every other pin.
    for {set col 0} {$col < $columns + 2} {incr col} {
        set x0 [expr {$x_array + $col * $tile_width}]
        set k [expr {$col - 1}]
        set unit [expr {!$ring && $k >= 0 && $k < $columns && [lindex $order $slot_row $k] ne "S"}]
        if {$unit} {
            set choice [dict create pbias pbias pcasc pcasc out out dummy dummy th th$k]
        } else {
            set choice [dict create pbias vdd_shield pcasc vss_shield out vss dummy vss th vss_shield]
        }
        dict for {pin name} $choice {
            via3 [expr {$x0 + [dict get $riser $pin]}] [expr {$y0 + [dict get $track $name]}]
        }
    }
}

# PORTS
set y_label [expr {($y_array + $y_end) / 2.0}]
label_port VDD metal3 $x_vdd_right $y_label
label_port VSS metal3 [dict get $strap vss] $y_label
label_port PBIAS metal3 [dict get $strap pbias] $y_label
label_port PCASC metal3 [dict get $strap pcasc] $y_label
label_port OUT metal3 [dict get $strap out] $y_label
label_port DUMMY metal3 [dict get $strap dummy] $y_label

select top cell
puts "array [expr {$x_vdd_right + $vdd_strap_width / 2.0}] x [expr {$y_bus_top + $vdd_strap_width / 2.0}] um"
gds write clema_array
quit -noprompt
