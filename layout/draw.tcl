proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {kind x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::${kind}_draw
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# One side of a tap ring, on a contact centre line, with li and, if asked, mcon and met1.
proc tap_line {diff cont a1 b1 a2 b2 metal} {
    set dx [expr {$a1 == $a2 ? 0.0 : 0.4}]
    set dy [expr {$b1 == $b2 ? 0.0 : 0.4}]
    rect $diff [expr {$a1 - 0.145}] [expr {$b1 - 0.145}] [expr {$a2 + 0.145}] [expr {$b2 + 0.145}]
    rect li [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
    rect $cont [expr {$a1 + $dx - 0.085}] [expr {$b1 + $dy - 0.085}] [expr {$a2 - $dx + 0.085}] [expr {$b2 - $dy + 0.085}]
    if {$metal} {
        rect m1 [expr {$a1 - 0.25}] [expr {$b1 - 0.25}] [expr {$a2 + 0.25}] [expr {$b2 + 0.25}]
        rect mcon [expr {$a1 + $dx - 0.085}] [expr {$b1 + $dy - 0.085}] [expr {$a2 - $dx + 0.085}] [expr {$b2 - $dy + 0.085}]
    }
}

proc tap_ring {diff cont x1 y1 x2 y2} {
    tap_line $diff $cont $x1 $y1 $x2 $y1 1
    tap_line $diff $cont $x1 $y2 $x2 $y2 1
    tap_line $diff $cont $x1 $y1 $x1 $y2 1
    tap_line $diff $cont $x2 $y1 $x2 $y2 1
}
