# SIZES
# w and l as in spice/clema_load.spice; the strips from the left are dummy, OUT, DUMMY, dummy
set resistor_w 2.85
set resistor_l 25.08
set strips 4

# WIRING
set port_width 1.0
set port_reach 0.6
set via_inset 0.1

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# Bounding box in um of one layer's paint inside a box given in um
proc measure {layer x1 y1 x2 y2} {
    set unit [magic::i2u 1]
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    select area $layer
    set bounds [select bbox]
    select clear
    if {[llength $bounds] != 4 || [lindex $bounds 2] - [lindex $bounds 0] <= 1} {
        error "no $layer in $x1 $y1 $x2 $y2"
    }
    return [lmap value $bounds {expr {$value * $unit}}]
}

# RESISTORS
# One generated cell holds all four strips and the p+ guard ring, with first metal along its
# top and bottom sides
cellname create clema_load
load clema_load
select top cell
edit
snap internal

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 strips w $resistor_w l $resistor_l nx $strips \
    guard 1 viagb 100 viagt 100
select cell strips
set unit [magic::i2u 1]
lassign [lmap value [box values] {expr {$value * $unit}}] left bottom right top
select clear

lassign [measure xhrpoly $left $bottom $right $top] body_left body_bottom body_right body_top
set pitch [expr {($body_right - $body_left - $resistor_w) / ($strips - 1)}]
set ring_low [lindex [measure m1 $left $bottom $right [expr {$bottom + 0.6}]] 3]
set ring_high [lindex [measure m1 $left [expr {$top - 0.6}] $right $top] 1]

# End contacts of each strip on metal 1, between the ring's metal and the body
for {set i 0} {$i < $strips} {incr i} {
    set x1 [expr {$body_left + $i * $pitch}]
    set x2 [expr {$x1 + $resistor_w}]
    dict set contact $i low [measure m1 $x1 [expr {$ring_low + 0.1}] $x2 $body_bottom]
    dict set contact $i high [measure m1 $x1 $body_top $x2 [expr {$ring_high - 0.1}]]
}

# VSS ENDS
# All bottom ends join the ring's lower side, and the outer dummies' top ends its upper side
lassign [dict get $contact 0 low] x1
lassign [dict get $contact [expr {$strips - 1}] low] - - x2 y2
rect m1 $x1 [expr {$ring_low - 0.1}] $x2 $y2
foreach i [list 0 [expr {$strips - 1}]] {
    lassign [dict get $contact $i high] x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 [expr {$ring_high + 0.1}]
}

# OUT AND DUMMY
# Each top end rises to metal 2 over its whole contact and leaves across the ring
set outer [expr {$top + $port_reach}]
foreach {i name} {1 OUT 2 DUMMY} {
    lassign [dict get $contact $i high] x1 y1 x2 y2
    box values [grid [expr {$x1 + $via_inset}]]um [grid [expr {$y1 + $via_inset}]]um \
        [grid [expr {$x2 - $via_inset}]]um [grid [expr {$y2 - $via_inset}]]um
    sky130::via1_draw
    set x [expr {($x1 + $x2) / 2.0}]
    rect m2 [expr {$x - $port_width / 2.0}] $y1 [expr {$x + $port_width / 2.0}] $outer
    dict set port $name [list $x [expr {$outer - $port_width / 2.0}]]
}

# PORTS
foreach name {OUT DUMMY} {label_port $name metal2 {*}[dict get $port $name]}
label_port VSS metal1 [expr {($left + $right) / 2.0}] [expr {$ring_low + 0.5}]

select top cell
lassign [lmap value [box values] {expr {$value * $unit}}] x1 y1 x2 y2
puts "load [format %.3f [expr {$x2 - $x1}]] x [format %.3f [expr {$y2 - $y1}]] um"
gds write clema_load
quit -noprompt
