# SIZES
# w and l as in spice/clema_unit.spice, nf the drawn fingers (w / nf on the 5 nm grid). The
# drivers are single fingers.
set source_w 15;        set source_l 1;         set source_nf 1
set switch_w 5;         set switch_l 0.35;      set switch_nf 2
set ninvert_w 0.42;     set ninvert_l 0.15
set pinvert_w 0.84;     set pinvert_l 0.15
set pout_w 0.42;        set pout_l 0.5
set nout_w 1;           set nout_l 0.15
set pout_down_w 1;      set pout_down_l 0.15
set pdummy_w 0.42;      set pdummy_l 0.5
set ndummy_w 1;         set ndummy_l 0.15
set pdummy_down_w 1;    set pdummy_down_l 0.15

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
set lane_pitch 0.42
set track_width 0.5
set track_pitch 0.9
set vdd_rail_width 2.0
set vdd_strap_width 6.0
set net_strap_width 1.0
set strap_pitch 1.8
set link_gap 0.8;       # facing gate contacts on one gate line
set joint_gap 0.5;      # facing contact columns on one net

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

# Places on a device are snapped to the grid. A via centred half a step off it can lose a step
# of width in rounding, and via1_draw and its kin then paint nothing.
proc field {name key} {global geometry; return [dict get $geometry $name $key]}
proc column {name i} {grid [expr {[field $name x] + [field $name first] + $i * [field $name pitch]}]}
proc gate {name j} {grid [expr {[field $name x] + [field $name first] + ($j + 0.5) * [field $name pitch]}]}
proc low {name} {grid [expr {[field $name y] + [field $name low]}]}
proc high {name} {grid [expr {[field $name y] + [field $name high]}]}
proc pad {name} {grid [expr {[field $name y] + [field $name pad]}]}
proc top {name} {grid [expr {[field $name y] + [field $name height]}]}
proc right {name} {grid [expr {[field $name x] + [field $name width]}]}
proc middle {name} {grid [expr {([low $name] + [high $name]) / 2.0}]}

# Single finger with its gate on x, by its gate contact or the low end of its columns
proc put_by_pad {name x y} {
    put $name [expr {$x - [field $name first] - 0.5 * [field $name pitch]}] [expr {$y - [field $name pad]}]
}
proc put_by_low {name x y} {
    put $name [expr {$x - [field $name first] - 0.5 * [field $name pitch]}] [expr {$y - [field $name low]}]
}

# Metal 1 across the gate contacts of every finger
proc gate_bar {name} {
    set half [field $name pad_half]
    rect m1 [expr {[gate $name 0] - $half}] [expr {[pad $name] - 0.115}] \
        [expr {[gate $name [expr {[field $name nf] - 1}]] + $half}] [expr {[pad $name] + 0.115}]
}

# Straight wires, vertical metal 1 as wide as a contact column and the rest as a via landing
proc hline {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - 0.13}] [expr {max($x1, $x2)}] [expr {$y + 0.13}]
}
proc vline {layer x y1 y2} {
    set half [expr {$layer eq "m1" ? 0.115 : 0.13}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Metal 1 from a contact column sideways onto a metal 2 lane
proc stub {x1 x2 y} {
    hline m1 $x1 $x2 $y
    via1 $x2 $y
}

proc via12 {x y} {via1 $x $y; via2 $x $y}

# Metal 2 strap over the contact columns of one parity, with a via on each
proc strap {name parity y} {
    for {set i $parity} {$i <= [field $name nf]} {incr i 2} {via1 [column $name $i] $y}
    set last [expr {$parity + ([field $name nf] - $parity) / 2 * 2}]
    hline m2 [column $name $parity] [column $name $last] $y
}

# TILE
set geometry [dict create]
cellname create clema_unit
load clema_unit
select top cell
edit
snap internal

if {$switch_nf % 2} {error "the switches are drawn with an even number of fingers, drains inside"}
fet source sky130_fd_pr__pfet_01v8 $source_w $source_l $source_nf 1 0
fet out sky130_fd_pr__pfet_01v8_lvt $switch_w $switch_l $switch_nf 0 1
fet dummy sky130_fd_pr__pfet_01v8_lvt $switch_w $switch_l $switch_nf 1 0
fet ninvert sky130_fd_pr__nfet_01v8 $ninvert_w $ninvert_l 1 1 0
fet nout sky130_fd_pr__nfet_01v8_lvt $nout_w $nout_l 1 1 0
fet ndummy sky130_fd_pr__nfet_01v8_lvt $ndummy_w $ndummy_l 1 1 0
fet pinvert sky130_fd_pr__pfet_01v8 $pinvert_w $pinvert_l 1 1 0
fet pout sky130_fd_pr__pfet_01v8 $pout_w $pout_l 1 0 1
fet pdummy sky130_fd_pr__pfet_01v8 $pdummy_w $pdummy_l 1 1 0
fet pout_down sky130_fd_pr__pfet_01v8 $pout_down_w $pout_down_l 1 0 1
fet pdummy_down sky130_fd_pr__pfet_01v8 $pdummy_down_w $pdummy_down_l 1 1 0

# Columns from the left: TH riser, thb and PCASC lanes, PMOS drivers on one gate line,
# drive_out and drive_dummy lanes, source, supply column. The switches stand over the PMOS
# drivers. Each metal 2 lane keeps a lane pitch from the metal 2 of other nets' vias.
set x_th [expr {$margin + $riser_width / 2.0}]
set x_thb [expr {$x_th + $lane_pitch}]
set x_pcasc [expr {$x_thb + $lane_pitch}]
set half_pitch 0
foreach name {pinvert pout pdummy pout_down pdummy_down} {
    set half_pitch [expr {max($half_pitch, [field $name pitch] / 2.0)}]
}
set x_driver [grid [expr {$x_pcasc + $lane_pitch + $half_pitch}]]
set x_drive_out [expr {$x_driver + $half_pitch + $lane_pitch}]
set x_drive_dummy [expr {$x_drive_out + $lane_pitch}]
set stack_width [expr {max([field out width], [field dummy width])}]
set x_source [expr {max($x_drive_dummy + 0.18 + 0.14 + 0.115 - [field source first], $margin + $stack_width)}]
set x_stack [expr {$x_source - $stack_width}]
set x_pbias [grid [expr {$x_source + [field source first] + ($source_nf / 2 + 0.5) * [field source pitch]}]]
set x_supply [expr {$x_pbias + $riser_clearance}]
set tile_width [grid [expr {max($x_supply + 0.3, $x_source + [field source width]) + $margin}]]

# Rows from the bottom: VSS tap, PCASC line, NMOS drivers under the TH and thb lines, VDD tap,
# PMOS drivers, out and dummy switches, upper VDD tap. The source's top is level with the
# switches' top.
set y_vss 0.5
set y_pcasc [expr {$y_vss + 0.25 + 0.14 + 0.13}]
set n_low [expr {$y_pcasc + 0.13 + 0.14}]
set y_npad 0
foreach name {ninvert nout ndummy} {
    set y_npad [expr {max($y_npad, $n_low - [field $name low] + [field $name pad])}]
}
set y_thb [expr {$y_npad + 0.13 + 0.14 + 0.13}]

# NMOS drivers
put_by_pad ninvert [expr {$x_thb - 0.5 * [field ninvert pitch]}] $y_npad
put_by_pad ndummy [expr {$x_drive_dummy - 0.5 * [field ndummy pitch]}] $y_npad
put nout [expr {max([right ninvert] + 0.27, $x_pcasc + $lane_pitch - [field nout first] - [field nout pitch])}] \
    [expr {$y_npad - [field nout pad]}]
if {[right nout] + 0.27 > [field ndummy x]} {error "nout runs into ndummy"}
if {[gate nout 0] + [field nout pad_half] + 0.14 > [gate ndummy 0] - 0.115} {
    error "the TH line runs into the thb line at ndummy's gate"
}
set n_high 0
foreach name {ninvert nout ndummy} {set n_high [expr {max($n_high, [high $name])}]}
set y_vdd [expr {max($y_thb + 0.13 + 0.14 + 0.25, $n_high + 0.34 + 0.385)}]

# PMOS drivers
# Each pair of facing gate contacts shares a gate net, and each pair of facing column ends a
# source net.
put_by_low pinvert $x_driver [expr {$y_vdd + 0.205 + 0.27}]
put_by_pad pout $x_driver [expr {[pad pinvert] + $link_gap}]
put_by_low pdummy $x_driver [expr {[high pout] + $joint_gap}]
put_by_pad pout_down $x_driver [expr {[pad pdummy] + $link_gap}]
put_by_low pdummy_down $x_driver [expr {[high pout_down] + $joint_gap}]
set y_th_link [expr {[pad pinvert] + $link_gap / 2.0}]
set y_vdd_joint [expr {[high pout] + $joint_gap / 2.0}]
set y_thb_link [expr {[pad pdummy] + $link_gap / 2.0}]
set y_pcasc_joint [expr {[high pout_down] + $joint_gap / 2.0}]

# Switches and source
# A short switch is raised, and the dummy switch lifted off it, so that the OUT and DUMMY
# tracks on their drain columns keep two pitches from the VSS shield, each other and PBIAS.
set y_shield [grid [expr {$y_vdd + $vdd_rail_width / 2.0 + 0.3 + $track_width / 2.0 + \
    [llength [lindex $order 0]] * $track_pitch}]]
set y [expr {max([pad pdummy_down] + $link_gap - [field out pad], \
    $y_vdd + 0.6 + [field source height] - [field out height] - [field dummy height], \
    $y_shield + 2 * $track_pitch - ([field out low] + [field out high]) / 2.0)}]
put out $x_stack $y
set y_out_track [expr {$y + ([field out low] + [field out high]) / 2.0}]
put dummy $x_stack [expr {max([top out], $y_out_track + 2 * $track_pitch - [field dummy low] - 0.13)}]
set y_dummy_track [expr {max([low dummy] + 0.13, $y_out_track + 2 * $track_pitch)}]
put source $x_source [expr {max([top dummy] - [field source height], \
    $y_dummy_track + 3 * $track_pitch - [field source pad])}]
set x_switch [column out [expr {$switch_nf / 2}]]
set y_junction [grid [expr {([high out] + [low dummy]) / 2.0}]]
if {$x_drive_out < [gate out 0] || $x_drive_out > [gate out [expr {$switch_nf - 1}]] + [field out pad_half]} {
    error "the drive_out lane misses the out switch's gate contact"
}
if {[low dummy] - [high out] < 0.26 + 2 * 0.14} {error "no room for the tail bar between the switches"}

# WELLS AND TAPS
set y_top [expr {max([pad source], [pad dummy]) + 0.19 + 0.5}]
set nwell_low [expr {$n_high + 0.34}]
set nwell_high [expr {max($y_top + 0.385, [top source], [top dummy])}]
proc wells {} {
    global tile_width nwell_low nwell_high y_vss y_vdd y_top
    rect nwell 0 $nwell_low $tile_width $nwell_high
    tap p 0 $tile_width $y_vss
    tap n 0 $tile_width $y_vdd
    tap n 0 $tile_width $y_top
}
wells

# NMOS DRIVERS
# Sources on the PCASC line
hline m1 $x_pcasc [column ndummy 0] $y_pcasc
foreach name {nout ndummy} {vline m1 [column $name 0] $y_pcasc [low $name]}
via12 $x_pcasc $y_pcasc
vline m1 [column ninvert 0] $y_vss [low ninvert]

# Gates
via12 $x_th $y_npad
hline m1 $x_th [expr {[gate nout 0] + [field nout pad_half]}] $y_npad
hline m1 $x_thb [gate ndummy 0] $y_thb
via1 $x_thb $y_thb
vline m1 [gate ndummy 0] $y_thb $y_npad

# Drains up to their lanes
via1 [column ninvert 1] [middle ninvert]
via1 [column ndummy 1] [middle ndummy]
via1 [column nout 1] [middle nout]
vline m2 [column nout 1] [middle nout] $y_thb
hline m2 [column nout 1] $x_drive_out $y_thb

# PMOS DRIVERS
# pinvert
vline m1 [column pinvert 1] $y_vdd [low pinvert]
stub [column pinvert 0] $x_thb [middle pinvert]
vline m1 $x_driver [pad pinvert] [pad pout]
hline m1 $x_th $x_driver $y_th_link
via12 $x_th $y_th_link

# Pull-ups, with VDD from the plate
rect m1 [expr {min([column pout 0], [column pdummy 0]) - 0.115}] [high pout] \
    [expr {max([column pout 0], [column pdummy 0]) + 0.115}] [low pdummy]
via12 [column pdummy 0] $y_vdd_joint
stub [column pout 1] $x_drive_out [middle pout]
stub [column pdummy 1] $x_drive_dummy [middle pdummy]
vline m1 $x_driver [pad pdummy] [pad pout_down]
stub $x_driver $x_thb $y_thb_link

# Pull-downs to PCASC
rect m1 [expr {min([column pout_down 0], [column pdummy_down 0]) - 0.115}] [high pout_down] \
    [expr {max([column pout_down 0], [column pdummy_down 0]) + 0.115}] [low pdummy_down]
stub [column pout_down 0] $x_pcasc $y_pcasc_joint
stub [column pout_down 1] $x_drive_out [middle pout_down]
stub [column pdummy_down 1] $x_drive_dummy [middle pdummy_down]
hline m1 $x_th $x_driver [pad pdummy_down]
via12 $x_th [pad pdummy_down]

# Lanes
vline m2 $x_thb [middle ninvert] $y_thb_link
vline m2 $x_pcasc $y_pcasc $y_pcasc_joint
vline m2 $x_drive_out $y_thb [pad out]
vline m2 $x_drive_dummy [middle ndummy] [pad dummy]

# SWITCHES AND SOURCE
# Gates
gate_bar out
gate_bar dummy
via1 $x_drive_out [pad out]
hline m2 $x_drive_dummy [gate dummy [expr {$switch_nf - 1}]] [pad dummy]
via1 [gate dummy [expr {$switch_nf - 1}]] [pad dummy]
gate_bar source

# Tail on the even columns
for {set i 0} {$i <= $switch_nf} {incr i 2} {vline m1 [column out $i] [high out] [low dummy]}
hline m1 [column out 0] [column source 0] $y_junction
if {$source_nf > 1} {strap source 0 $y_junction}
for {set i 1} {$i <= $source_nf} {incr i 2} {vline m1 [column source $i] $y_vdd [low source]}

# TRACKS
# Metal 4 over each tile row. PCASC lies below the TH contact, and the TH tracks lie between
# the VDD rail and a VSS shield. OUT and DUMMY cross the switches on their drain columns, at
# least two pitches from each other and from the shield and PBIAS.
set th_tracks {}
for {set k 0} {$k < [llength [lindex $order 0]]} {incr k} {lappend th_tracks th$k}
set track [dict create vss [expr {$margin + $track_width / 2.0}]]
dict set track pcasc [expr {[dict get $track vss] + $track_pitch}]
if {[dict get $track pcasc] + $track_width / 2.0 + 0.3 > $y_vdd - $vdd_rail_width / 2.0} {
    error "the PCASC track runs into the VDD rail"
}
dict set track vdd $y_vdd
set y [expr {$y_vdd + $vdd_rail_width / 2.0 + 0.3 + $track_width / 2.0}]
foreach name [concat $th_tracks vss_shield] {
    dict set track $name [grid $y]
    set y [expr {$y + $track_pitch}]
}
dict set track vdd_shield [pad source]
dict set track pbias [expr {[pad source] - $track_pitch}]
dict set track out [middle out]
dict set track dummy [grid [expr {max([low dummy] + 0.13, ([middle out] + [dict get $track pbias]) / 2.0)}]]
foreach {name low high} [list out [dict get $track vss_shield] [dict get $track dummy] \
        dummy [dict get $track out] [dict get $track pbias]] {
    set y [dict get $track $name]
    if {$y < $low + 2 * $track_pitch || $y > $high - 2 * $track_pitch} {
        error "the [string toupper $name] track comes within two pitches of its neighbours"
    }
}
if {[dict get $track out] > [high out] - 0.13 || [dict get $track dummy] > [high dummy] - 0.13} {
    error "the OUT or DUMMY track misses its drain column"
}

# RISERS
# Every pin reaches its metal 4 track on metal 3, and the array picks the track with one via3.
# The TH, PCASC and PBIAS risers also span the track of a dummy unit. OUT and DUMMY get only a
# landing under their own track, so that no riser adds to the bit line, and the array ties
# them to VSS in dummy units.
set riser [dict create th $x_th pcasc $x_pcasc pbias $x_pbias out $x_switch dummy $x_switch]
set contact [dict create th $y_npad pcasc $y_pcasc pbias [pad source] \
    out [dict get $track out] dummy [dict get $track dummy]]
set reach [dict create th [concat $th_tracks vss_shield] pcasc {pcasc vss} \
    pbias {pbias vdd_shield} out out dummy dummy]
for {set i 1} {$i < $switch_nf} {incr i 2} {
    via1 [column out $i] [dict get $track out]
    via1 [column dummy $i] [dict get $track dummy]
}
foreach name {out dummy} {
    hline m2 [column $name 1] [column $name [expr {$switch_nf - 1}]] [dict get $track $name]
}
via1 $x_pbias [pad source]
foreach name {pbias out dummy} {via2 [dict get $riser $name] [dict get $contact $name]}
dict for {name x} $riser {
    set ys [list [dict get $contact $name]]
    foreach name_track [dict get $reach $name] {lappend ys [dict get $track $name_track]}
    if {$name eq "th"} {lappend ys $y_th_link [pad pdummy_down]}
    set ys [lsort -real $ys]
    dict set span $name [list [lindex $ys 0] [lindex $ys end]]
    rect m3 [expr {$x - $riser_width / 2.0}] [expr {[lindex $ys 0] - $riser_width / 2.0}] \
        [expr {$x + $riser_width / 2.0}] [expr {[lindex $ys end] + $riser_width / 2.0}]
}

# No analog riser may cross a TH track, and the TH riser no analog track
dict for {name_track y} $track {
    dict for {name range} $span {
        lassign $range y1 y2
        if {$y < $y1 - $track_width || $y > $y2 + $track_width} continue
        set analog_track [expr {$name_track in {pbias pcasc out dummy}}]
        if {($name eq "th" && $analog_track) || ($name ne "th" && $name_track in $th_tracks)} {
            error "the $name riser crosses the $name_track track"
        }
    }
}

# SUPPLY COLUMN AND PLATE
proc supply {} {
    global x_supply y_vss y_vdd y_top track x_th riser_width th_tracks track_width
    foreach y [list $y_vss $y_vdd $y_top] {
        via12 $x_supply $y
        centred $x_supply $y 0.6 0.6
        paint m3
    }
    rect m3 [expr {$x_supply - 0.3}] [expr {$y_vss - 0.3}] [expr {$x_supply + 0.3}] [expr {[dict get $track vss] + 0.2}]
    rect m3 [expr {$x_supply - 0.3}] $y_vdd [expr {$x_supply + 0.3}] $y_top
    foreach name {vss vdd vdd_shield} {via3 $x_supply [dict get $track $name]}

    # The TH tracks pass over the drivers and the source, so a VDD plate on metal 3 lies between.
    # It is wider than 3 um and keeps 0.4 um from other metal 3 (met3.3d).
    set plate [list [expr {$x_th + $riser_width / 2.0 + 0.4}] [expr {[dict get $track th0] - $track_width / 2.0}] \
        [expr {$x_supply + 0.3}] [expr {[dict get $track [lindex $th_tracks end]] + $track_width / 2.0}]]
    rect m3 {*}$plate
    return $plate
}
set plate [supply]
lassign $plate x1 y1 x2 y2
if {[column pdummy 0] - 0.19 < $x1 || $y_vdd_joint - 0.165 < $y1 || $y_vdd_joint + 0.165 > $y2} {
    error "the pull-ups' VDD via misses the plate"
}

# The tile is tall enough to keep the wells of neighbouring rows 1.27 um apart (nwell.2a) and the
# next row's VSS track clear of the VDD shield
set tile_height [grid [expr {max($y_top + 0.6, $nwell_high - $nwell_low + 1.3, \
    [dict get $track vdd_shield] + $track_width / 2.0 + 0.3 - $margin)}]]
puts [format "tile %.2f x %.2f um" $tile_width $tile_height]

# RING TILE
# The dummy ring holds the source device alone, where a unit has it, in the unit's wells, taps,
# supply column and VDD plate, so that the sources at the grid's edge keep their surroundings.
# Gate, drain and source are all on VDD, so it carries no current. The ring's drivers and
# switches matched nothing and were 348 of the array's 780 extracted devices; ngspice's setup
# time grows faster than the device count, so every bench that holds the array pays for them.
cellname create clema_ring
load clema_ring
select top cell
edit
snap internal
fet ring_source sky130_fd_pr__pfet_01v8 $source_w $source_l $source_nf 1 0
put ring_source [field source x] [field source y]
wells
supply
gate_bar ring_source
vline m1 [gate ring_source 0] [pad ring_source] $y_top
for {set i 0} {$i <= $source_nf} {incr i} {vline m1 [column ring_source $i] $y_vdd [low ring_source]}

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
        set edge [expr {$row == 0 || $row == $rows + 1 || $col == 0 || $col == $columns + 1}]
        getcell [expr {$edge ? "clema_ring" : "clema_unit"}] child 0 0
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
    set net [dict create pcasc pcasc out out dummy dummy vss_shield vss pbias pbias vdd_shield vdd]
    if {$ring} {
        set net [dict create pcasc vss out vss dummy vss vss_shield vss pbias vdd vdd_shield vdd]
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

    # Riser to track vias, none in the ring. The spare takes VDD on the source gate and VSS on
    # every other pin, OUT and DUMMY on one metal 3 strip down to the VSS shield.
    for {set col 0} {$col < $columns + 2} {incr col} {
        set x0 [expr {$x_array + $col * $tile_width}]
        set k [expr {$col - 1}]
        if {$ring || $k < 0 || $k >= $columns} continue
        set unit [expr {[lindex $order $slot_row $k] ne "S"}]
        if {$unit} {
            set choice [dict create pbias pbias pcasc pcasc out out dummy dummy th th$k]
        } else {
            set choice [dict create pbias vdd_shield pcasc vss th vss_shield]
            set x [expr {$x0 + $x_switch}]
            rect m3 [expr {$x - $riser_width / 2.0}] [expr {$y0 + [dict get $track vss_shield] - $riser_width / 2.0}] \
                [expr {$x + $riser_width / 2.0}] [expr {$y0 + [dict get $track dummy] + $riser_width / 2.0}]
            via3 $x [expr {$y0 + [dict get $track vss_shield]}]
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
puts [format "array %.2f x %.2f um" [expr {$x_vdd_right + $vdd_strap_width / 2.0}] [expr {$y_bus_top + $vdd_strap_width / 2.0}]]
gds write clema_array
quit -noprompt
