# PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}
proc around {layer x y hx hy} { rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}] }
proc via1 {x y {hx 0.13} {hy 0.16}} { around m1 $x $y $hx $hy ; around m2 $x $y 0.16 0.13 ; around via1 $x $y 0.13 0.13 }
# Every via2 extends the met3 column at its x.
proc via2 {x y} {
    global reach
    around m2 $x $y 0.185 0.185 ; around m3 $x $y 0.2 0.2 ; around via2 $x $y 0.14 0.14
    lappend reach($x) $y
}
proc via3 {x y} { around m3 $x $y 0.25 0.25 ; around m4 $x $y 0.2 0.2 ; around via3 $x $y 0.16 0.16 }
proc hrun {layer x1 x2 y {half 0.13}} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc drop {x y} { via1 $x $y ; via2 $x $y }
proc port_label {name layer x y} { box values ${x}um ${y}um ${x}um ${y}um ; label $name c $layer ; port make }
