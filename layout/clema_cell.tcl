# SIZES
# One finger each
set pass_n_w 0.75;   set pass_p_w 4;   set dummy_n_w 0.5;   set dummy_p_w 2
set gate_l 0.35
set cap_side 6.92
set pass_p_contact 50;   # percent of its width

# TILE
# The pitch leaves 1.34 um (capm.11) between the MIR landing in the metal 3 hole and the
# capacitors above and below it. The MIR riser sits half a pitch from the bit lines on
# either side.
set pitch 10.8
set x_bl 1.0
set x_riser [expr {$x_bl + $pitch / 2.0}]
set x_ndummy 2.9
set x_pdummy 3.75
set x_vdd_strap 5.0
set x_vss_strap 8.3
set x_cap 0.9
set y_cap 0.9
set y_vss 0.55
set y_vdd 7.75
set n_low 1.1
set nwell_low 2.5
set patch_size 3

# WIRING
set line_width 0.14
set word_line_pitch 0.675
set rail_width 0.5
set bl_width 0.14
set strap_width 0.3
set island 0.6
set hole_clearance 0.45
set cap_clearance 1.54
set plate_contact 0.32
set plate_row 1.12;   # three contacts

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# Local interconnect contact with a metal 1 landing drawn long along its track
proc mcon {x y} {
    centred $x $y 0.17 0.17
    paint mcon
    centred $x $y 0.29 0.23
    paint m1
}

# Tap strip under a metal 1 rail that runs on into the next tile
proc tap {kind x1 x2 y} {
    global rail_width
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    rect $diffusion [expr {$x1 + 0.2}] [expr {$y - 0.205}] [expr {$x2 - 0.2}] [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.32}] [expr {$y - 0.085}] [expr {$x2 - 0.32}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.24}] [expr {$y - 0.165}] [expr {$x2 - 0.24}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - $rail_width / 2.0}] $x2 [expr {$y + $rail_width / 2.0}]
}

# Generate a device far from the tile, measure it from its own paint, and keep the offsets of
# its two contact columns, its diffusion and contact edges and its gate contact from the lower
# left corner. The contact columns carry no metal 1.
proc fet {name device w l top bottom args} {
    global geometry
    set scratch [expr {-100 * ([dict size $geometry] + 1)}]
    box values ${scratch}um -400um ${scratch}um -400um
    magic::gencell sky130::$device $name w $w l $l nf 1 guard 0 topc $top botc $bottom \
        viasrc 0 viadrn 0 {*}$args
    set unit [magic::i2u 1]
    select cell $name
    set bounds [box values]
    select clear
    set kind [expr {[string match *pfet* $device] ? "p" : "n"}]
    select area ${kind}diffc
    set columns [select bbox]
    select clear
    box values {*}$bounds
    select area ${kind}diff
    set diffusion [select bbox]
    select clear
    box values {*}$bounds
    select area polycont
    set pads [select bbox]
    select clear
    lassign $bounds llx lly urx ury
    dict set geometry $name [dict create \
        width [expr {($urx - $llx) * $unit}] \
        first [expr {([lindex $columns 0] - $llx) * $unit + 0.085}] \
        last [expr {([lindex $columns 2] - $llx) * $unit - 0.085}] \
        low [expr {([lindex $diffusion 1] - $lly) * $unit}] \
        high [expr {([lindex $diffusion 3] - $lly) * $unit}] \
        contact_low [expr {([lindex $columns 1] - $lly) * $unit}] \
        contact_high [expr {([lindex $columns 3] - $lly) * $unit}] \
        pad [expr {([lindex $pads 1] + [lindex $pads 3]) * $unit / 2.0 - $lly * $unit}] \
        x $scratch y -400]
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
proc column {name i} {expr {[field $name x] + [field $name [expr {$i ? "last" : "first"}]]}}
proc gate {name} {expr {([column $name 0] + [column $name 1]) / 2.0}}
proc low {name} {expr {[field $name y] + [field $name low]}}
proc high {name} {expr {[field $name y] + [field $name high]}}
proc pad {name} {expr {[field $name y] + [field $name pad]}}

# Put a device with its left column at x, by one of its heights
proc place {name x key y} {
    put $name [expr {$x - [field $name first]}] [expr {$y - [field $name $key]}]
}

proc contact_middle {name} {
    expr {[field $name y] + ([field $name contact_low] + [field $name contact_high]) / 2.0}
}

# Metal 1 line edge to edge
proc line {y width} {
    global pitch
    rect m1 0 [expr {$y - $width / 2.0}] $pitch [expr {$y + $width / 2.0}]
}

# Port of the patch on a piece of the wire below it
proc patch_port {name layer x y} {
    centred $x $y 0.14 0.14
    paint $layer
    label_port $name $layer $x $y
}

# CELL
set geometry [dict create]
file delete clema_patch.gds
cellname create clema_cell
load clema_cell
select top cell
edit
snap internal

# The wide PMOS is contacted over the middle half of its width only, because its two contact
# columns face each other across the gate and couple BL into MIR along their whole length.
fet pass_n sky130_fd_pr__nfet_01v8 $pass_n_w $gate_l 1 0
fet dummy_n sky130_fd_pr__nfet_01v8 $dummy_n_w $gate_l 1 0 viagate 0
fet pass_p sky130_fd_pr__pfet_01v8_lvt $pass_p_w $gate_l 0 1 diffcov $pass_p_contact
fet dummy_p sky130_fd_pr__pfet_01v8_lvt $dummy_p_w $gate_l 0 1 viagate 0

# Rows from the bottom: VSS tap, NMOS, WL, WLB, PMOS, VDD tap. The two gate contacts of the
# pass devices share the column of the bit line, so WLB keeps them apart by the npc
# spacing (0.27 um).
place pass_n $x_bl low $n_low
set y_wl [pad pass_n]
set y_wlb [expr {$y_wl + $word_line_pitch}]
place dummy_n [expr {$x_ndummy - ([field dummy_n last] - [field dummy_n first]) / 2.0}] high [high pass_n]
place pass_p $x_bl pad $y_wlb
place dummy_p [expr {$x_pdummy - ([field dummy_p last] - [field dummy_p first]) / 2.0}] pad $y_wlb
if {[high pass_p] + 0.3 > $y_vdd - $rail_width / 2.0} {error "the PMOS runs into the VDD rail"}

# WELLS AND TAPS
rect nwell 0 $nwell_low $pitch [expr {$y_vdd + 0.45}]
tap p 0 $pitch $y_vss
tap n 0 $pitch $y_vdd

# WORD LINES
# The dummies' gate contacts carry no metal, so each reaches the far line on local
# interconnect under the near one.
line $y_wl $line_width
line $y_wlb $line_width
foreach {name y} [list dummy_n $y_wlb dummy_p $y_wl] {
    set x [gate $name]
    rect li [expr {$x - 0.085}] [expr {min([pad $name], $y) - 0.085}] \
        [expr {$x + 0.085}] [expr {max([pad $name], $y) + 0.085}]
    mcon $x $y
}

# BIT LINE
rect m2 [expr {$x_bl - $bl_width / 2.0}] 0 [expr {$x_bl + $bl_width / 2.0}] $pitch
foreach y [list [contact_middle pass_n] [contact_middle pass_p]] {
    mcon $x_bl $y
    via1 $x_bl $y
}

# MIR
# Local interconnect joins the pass device's far column and both dummy columns in each row,
# and MIR first reaches metal at the riser, half a pitch from the bit lines.
set y_strap_n [expr {[high dummy_n] - 0.25}]
set y_strap_p [expr {max([field pass_p y] + [field pass_p contact_low], [low dummy_p]) + 0.25}]
foreach y [list $y_strap_n $y_strap_p] {
    rect li [expr {[column pass_n 1] - 0.085}] [expr {$y - 0.085}] [expr {$x_riser + 0.085}] [expr {$y + 0.085}]
    mcon $x_riser $y
    via1 $x_riser $y
}
set y_island [expr {$y_cap + $cap_side + $cap_clearance + $island / 2.0}]
rect m2 [expr {$x_riser - 0.13}] $y_strap_n [expr {$x_riser + 0.13}] $y_island

# BOTTOM PLATE
# The metal 3 under the capacitor is VSS across the whole tile and joins the next tiles, so
# it also shields MIR from the bit lines below. The plate is wider than 3 um, so it keeps
# 0.4 um (met3.3d) from the MIR landing.
rect m3 0 0 $pitch $pitch
set hole [expr {$island / 2.0 + $hole_clearance}]
box values [grid [expr {$x_riser - $hole}]]um [grid [expr {$y_island - $hole}]]um \
    [grid [expr {$x_riser + $hole}]]um [grid [expr {$y_island + $hole}]]um
erase m3
centred $x_riser $y_island $island $island
paint m3
via2 $x_riser $y_island
if {$y_island - $island / 2.0 - ($y_cap + $cap_side) < 1.34 || \
    $y_cap + $pitch - ($y_island + $island / 2.0) < 1.34} {
    error "the MIR landing lies within 1.34 um of a capacitor (capm.11)"
}
if {$y_island + $hole > $pitch - 0.3} {error "the hole leaves too narrow a plate at the tile's edge"}

# CAPACITOR
# Magic keeps capm on a plane above all the metals, so it counts any metal 4 over the capacitor
# as capacitance to the bottom plate, though the top plate lies between them. Metal 4 covers
# only the contacts, then: a row under the riser and one contact under the port, which reaches
# MIR through the top plate. The contacts keep 0.2 um inside the capacitor's edge, as the kit's
# generator draws them.
set x2_cap [expr {$x_cap + $cap_side}]
set y2_cap [expr {$y_cap + $cap_side}]
set x_mid [expr {$x_cap + $cap_side / 2.0}]
set y_mid [expr {$y_cap + $cap_side / 2.0}]
rect mimcap $x_cap $y_cap $x2_cap $y2_cap
set y_row [expr {$y2_cap - 0.2 - $plate_contact / 2.0}]
foreach {x y width pad} [list $x_riser $y_row $plate_row 0.005 $x_mid $y_mid $plate_contact 0.09] {
    centred $x $y $width $plate_contact
    paint mimcc
    centred $x $y [expr {$width + 2 * $pad}] [expr {$plate_contact + 2 * $pad}]
    paint m4
}
rect m4 [expr {$x_riser - $island / 2.0}] $y_row [expr {$x_riser + $island / 2.0}] \
    [expr {$y_island + $island / 2.0}]
via3 $x_riser $y_island

# SUPPLIES AND SHIELDS
# A metal 2 strap on either side of the riser screens it from the bit lines: VDD on the side
# of its own, VSS on the side of the next column's
foreach {x y} [list $x_vdd_strap $y_vdd $x_vss_strap $y_vss] {
    rect m2 [expr {$x - $strap_width / 2.0}] 0 [expr {$x + $strap_width / 2.0}] $pitch
    via1 $x $y
}
via2 $x_vss_strap $y_vss
if {$x_vss_strap - 0.14 - 0.1 < $x2_cap} {error "the VSS via2 lies under the capacitor (capm.8)"}

# PORTS
label_port BL metal2 $x_bl [expr {$pitch / 2.0}]
label_port WL metal1 0.3 $y_wl
label_port WLB metal1 0.3 $y_wlb
label_port MIR metal4 $x_mid $y_mid
label_port VDD metal1 0.3 $y_vdd
label_port VSS metal1 0.3 $y_vss
puts "tile $pitch x $pitch um"

# PATCH
cellname create clema_patch
load clema_patch
select top cell
edit
snap internal
set port_index 0

for {set row 0} {$row < $patch_size} {incr row} {
    for {set col 0} {$col < $patch_size} {incr col} {
        set x [grid [expr {$col * $pitch}]]
        set y [grid [expr {$row * $pitch}]]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell clema_cell child 0 0
    }
}

for {set col 0} {$col < $patch_size} {incr col} {
    patch_port BL$col metal2 [expr {$col * $pitch + $x_bl}] 0.3
}
for {set row 0} {$row < $patch_size} {incr row} {
    patch_port WL$row metal1 0.3 [expr {$row * $pitch + $y_wl}]
}
for {set row 0} {$row < $patch_size} {incr row} {
    patch_port WLB$row metal1 0.3 [expr {$row * $pitch + $y_wlb}]
}
for {set row 0} {$row < $patch_size} {incr row} {
    for {set col 0} {$col < $patch_size} {incr col} {
        patch_port MIR$row$col metal4 [expr {$col * $pitch + $x_cap + $cap_side / 2.0}] \
            [expr {$row * $pitch + $y_cap + $cap_side / 2.0}]
    }
}
patch_port VDD metal1 0.3 $y_vdd
patch_port VSS metal1 0.3 $y_vss

# OUTPUT
# The tile is written last, because the build takes its GDS as the sign of success
select top cell
gds write clema_patch
load clema_cell
select top cell
gds write clema_cell
quit -noprompt
