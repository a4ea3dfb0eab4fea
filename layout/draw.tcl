proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc centred {x y width height} {
    box values [grid [expr {$x - $width / 2.0}]]um [grid [expr {$y - $height / 2.0}]]um \
        [grid [expr {$x + $width / 2.0}]]um [grid [expr {$y + $height / 2.0}]]um
}

proc via1 {x y} {centred $x $y 0.26 0.26; sky130::via1_draw}
proc via2 {x y} {centred $x $y 0.28 0.28; sky130::via2_draw}
proc via3 {x y {width 0.32} {height 0.32}} {centred $x $y $width $height; sky130::via3_draw}

set port_index 0
proc label_port {name layer x y} {
    global port_index
    centred $x $y 0 0
    label $name c $layer
    port make [incr port_index]
}
