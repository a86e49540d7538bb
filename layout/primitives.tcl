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

# ROWS AND TRACKS
# These read the dev array and the sd, centre procs of the script that sources them.
# Met2 track with its vias
proc track {y xs {columns {}} {hx 0.13} {hy 0.16}} {
    set all [concat $xs $columns]
    hrun m2 [expr {[::tcl::mathfunc::min {*}$all] - 0.16}] [expr {[::tcl::mathfunc::max {*}$all] + 0.16}] $y
    foreach x $xs { via1 $x $y $hx $hy }
    foreach x $columns { via2 $x $y }
}

# On gate heads the via's met1 spans the head, to leave no notch beside a diode tie.
proc gates {y names {columns {}}} {
    global dev
    track $y [heads $names] $columns 0.16 0.13
    foreach n $names { around m1 [centre $n] $y [expr {max(0.2, [lindex $dev($n) 7] / 2.0 - 0.02)}] 0.13 }
}

proc strips {names side} { lmap n $names { sd $n $side } }

proc heads {names} { lmap n $names { centre $n } }

# Tap row
proc taprow {kind x1 x2 y} {
    if {$kind eq "p"} { set d psd ; set c psc } else { set d nsd ; set c nsc }
    rect $d $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect $c [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.145}] [expr {$x2 - 0.14}] [expr {$y + 0.145}]
}
