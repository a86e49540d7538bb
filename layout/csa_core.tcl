# CELL
file delete build/gds/csa_core.gds
drc off
snap internal
load csa_core

# PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc around {layer x y hx hy} { rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}] }

proc via1 {x y {hx 0.13} {hy 0.16}} { around m1 $x $y $hx $hy ; around m2 $x $y 0.16 0.13 ; around via1 $x $y 0.13 0.13 }
proc via2 {x y} { around m2 $x $y 0.185 0.185 ; around m3 $x $y 0.2 0.2 ; around via2 $x $y 0.14 0.14 }
proc via3 {x y} { around m3 $x $y 0.25 0.25 ; around m4 $x $y 0.2 0.2 ; around via3 $x $y 0.16 0.16 }
proc hrun {layer x1 x2 y {half 0.13}} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc drop {x y} { via1 $x $y ; via2 $x $y }

proc port_label {name layer x y} { box values ${x}um ${y}um ${x}um ${y}um ; label $name c $layer ; port make }

# DEVICES
# Every unit is one finger from the kit's generator with both gate heads contacted, which
# keeps its diffusion at the centre of its box. Placement relies on that.
proc unit {name kind w l cx cy} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $name w $w l $l nf 1 guard 0
    lassign [box values] x1 y1 x2 y2
    set scale [cif scale out]
    select cell $name
    move to [expr {$cx - ($x2 - $x1) * $scale / 2.0}]um [expr {$cy - ($y2 - $y1) * $scale / 2.0}]um
    select clear
    set pad [expr {$w / 2.0 + ($kind eq "p" ? 0.32 : 0.275)}]   ;# gate head centre, as the generator draws it
    # The generator's gate heads on a short channel are under the met1 minimum area.
    if {$l < 0.4} { foreach y [list [expr {$cy + $pad}] [expr {$cy - $pad}]] { around m1 $cx $y 0.2 0.115 } }
    set dev($name) [list [expr {$cx - $l / 2.0 - 0.145}] [expr {$cx + $l / 2.0 + 0.145}] \
        [expr {$cy + $pad}] [expr {$cy - $pad}] $cx $cy $w $l]
}

proc sd {name side} { global dev ; lindex $dev($name) [expr {$side eq "l" ? 0 : 1}] }
proc pad {name side} { global dev ; lindex $dev($name) [expr {$side eq "t" ? 2 : 3}] }
proc centre {name} { global dev ; lindex $dev($name) 4 }

# Row of units at one pitch
proc row {prefix kind w l cy x pitch count} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        unit $prefix$i $kind $w $l [expr {$x + ($i + 0.5) * $pitch}] $cy
        lappend names $prefix$i
    }
    return $names
}

# Diode tie, top head to strip
proc tie {name side} {
    global dev
    lassign $dev($name) xl xr yt yb cx cy w l
    set xs [sd $name $side]
    set inner [expr {$side eq "l" ? $xs + 0.115 + 0.3 : $xs - 0.115 - 0.3}]
    rect m1 [expr {$side eq "l" ? $xs - 0.115 : $xs + 0.115}] [expr {$cy + $w / 2.0 - 0.3}] $inner [expr {$yt + 0.115}]
}

# Dummy shorted on met1
proc short {name} {
    global dev
    lassign $dev($name) xl xr yt yb cx cy w l
    rect m1 [expr {$xl - 0.115}] [expr {$cy - $w / 2.0 + 0.2}] [expr {$xr + 0.115}] [expr {$yt + 0.115}]
}

# Series link to the next unit
proc link {a b} {
    global dev
    set cy [lindex $dev($a) 5]
    rect m1 [sd $a r] [expr {$cy - 0.3}] [sd $b l] [expr {$cy + 0.3}]
}

# WIRING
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
proc column {net y1 y2} { global col ; rect m3 [expr {$col($net) - 0.2}] $y1 [expr {$col($net) + 0.2}] $y2 }

# Tap row
proc taprow {kind x1 x2 y} {
    if {$kind eq "p"} { set d psd ; set c psc } else { set d nsd ; set c nsc }
    rect $d $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect $c [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.145}] [expr {$x2 - 0.14}] [expr {$y + 0.145}]
}

# MARGIN COLUMNS
set x0 5.0
set in_l 0.2                ;# M1, MR1 and their dummies
set md_l 0.5                ;# MF, MD1 to MD20 and their dummies
set cc_w 12.1
set md_pitch [expr {$md_l + 1.0}]
set right 69.0
foreach net {vgf vfg vsink vss} x {1.0 1.8 2.6 3.4} { set col(l$net) $x }
foreach net {vss vbnf vsink tapn rin rfold fold out vdd} { set col($net) $right ; set right [expr {$right + 0.8}] }
set width [expr {$right + 0.2}]

# INPUT PAIR SINK ARRAY
# M0 (A, 10 units) and MR0 (B, 5 units) of 4/8 in three rows, A A B A A / B A B A B /
# A A B A A, so that both centroids sit on the middle unit. Every row ends in a dummy.
foreach cy {3.5 8.8 14.1} pattern {AABAA BABAB AABAA} r {0 1 2} {
    set units [row s$r. n 4 8 $cy $x0 9.0 7]
    set ends [list s$r.0 s$r.6]
    foreach u $ends { short $u }
    set a {} ; set b {}
    foreach u [lrange $units 1 5] kind [split $pattern ""] { lappend [string tolower $kind] $u }
    track [expr {$cy - 1.2}] [concat [strips [lrange $units 1 5] l] [strips $ends l] [strips $ends r]] $col(lvss)
    track $cy [strips $a r] $col(fold)
    track [expr {$cy + 1.2}] [strips $b r] $col(rfold)
    gates [pad s$r.0 t] $a $col(vbnf)
    gates [pad s$r.0 b] $b [list $col(lvsink) $col(vsink)]
}

# BIAS AND CASCODE ROW
proc put {name kind w l pitch cy} {
    global at
    unit $name $kind $w $l [expr {$at + $pitch / 2.0}] $cy
    set at [expr {$at + $pitch}]
}
set cy 20.2
set at $x0
put mrb n 4 2 3.0 $cy
put ms n 4 8 9.0 $cy
set chain {mtd1 mtd2 mtn10 mtn9 mtn8 mtn7 mtn6 mtn5 mtn4 mtn3 mtn2 mtn1}
foreach name $chain { put $name n 4 2 3.0 $cy }
foreach name {m2a m2b mr2} { put $name n 4 1 2.0 $cy }
foreach {name side} {mrb r ms l mtd1 r mtd2 l} { tie $name $side }
foreach a [lrange $chain 2 end-1] b [lrange $chain 3 end] { link $a $b }
track [expr {$cy - 1.5}] [list [sd ms r] [sd mtd1 l] [sd mtd2 r] [sd mtn10 l]] $col(lvss)
track [expr {$cy - 1.0}] [sd mtn1 r] $col(lvgf)
track [expr {$cy - 0.5}] [list [sd mrb l] [sd ms l]] $col(lvsink)
track $cy [sd mrb r] $col(lvfg)
track [expr {$cy + 0.5}] [sd mtd1 r] $col(tapn)
track [expr {$cy + 1.0}] [list [sd m2a l] [sd m2b r]] $col(fold)
track [expr {$cy + 1.5}] [list [sd m2a r] [sd m2b l]] $col(out)
track [expr {$cy - 1.0}] [sd mr2 l] $col(rfold)
track [expr {$cy - 0.5}] [sd mr2 r] $col(rin)
gates [pad mtd1 t] $chain
gates [pad m2a t] {m2a m2b mr2}
port_label vcasn m2 [centre m2b] [pad m2a t]

# SWITCH AND CAPACITOR ROW
set cy 29.1
set at $x0
put mr n 0.42 10 11.0 $cy
foreach i {1 2 3 4} { put ms$i n 2 2 3.0 $cy }
put mrc n 10 10 11.0 $cy
put mc n 10 10 11.0 $cy
track $cy [sd mr l] $col(lvsink)
track $cy [sd mr r] $col(vbnf)
track [expr {$cy - 0.6}] [concat [strips {ms1 ms2 ms3 ms4} r] [strips {mrc mc} l] [strips {mrc mc} r]] \
    [list $col(lvss) $col(vss)]
track [expr {$cy + 0.6}] [strips {ms1 ms2 ms3 ms4} l] $col(rfold)
gates [pad mr t] mr $col(lvfg)
gates [pad ms1 t] {ms1 ms2 ms3 ms4}
port_label ctl m2 [centre ms2] [pad ms1 t]
gates [pad mrc b] mrc $col(rin)
gates [pad mc t] mc $col(vbnf)

# CC over MRC and MC
# The bottom plate's met4 strip reaches the cell's top edge, so out runs 0.3 um above the cell.
set cc_x [expr {([centre mrc] + [centre mc]) / 2.0}]
set cc_half [expr {$cc_w / 2.0}]
set cc_run [expr {$cy + $cc_half + 0.8}]
box values [expr {$cc_x - $cc_half - 0.93}]um [expr {$cy - $cc_half - 0.2}]um [expr {$cc_x - $cc_half - 0.93}]um [expr {$cy - $cc_half - 0.2}]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc w $cc_w l $cc_w
hrun m3 [expr {$cc_x + $cc_half + 0.875}] [expr {$col(vss) + 0.2}] $cy 0.3
rect m4 [expr {$cc_x - 0.5}] [expr {$cy + $cc_half - 0.325}] [expr {$cc_x + 0.5}] [expr {$cc_run + 0.3}]
hrun m4 [expr {$cc_x - 0.5}] [expr {$col(out) + 0.2}] $cc_run 0.3
via3 $col(out) $cc_run

# PMOS ROW
# M3 (A) and MR3 (B) of 4/2 as D A B A D, and M1 (A) and MR1 (B) of 5/0.2 as
# D A B A A B A D. MPB is lowered to put its bottom gate head on the vbp bar of the row.
set cy 39.8
set at $x0
put mpb p 1 8 9.0 [expr {$cy - 1.5}]
set load {d3l m3a mr3 m3b d3r mps mtp1 mtp2 mtp3 mtp4}
foreach name $load { put $name p 4 2 3.0 $cy }
set at [expr {$at + 0.5}]
set input_left $at
row in. p 5 $in_l $cy $at [expr {$in_l + 1.0}] 8
set input_right [expr {$input_left + 8 * ($in_l + 1.0)}]
foreach name {d3l d3r in.0 in.7} { short $name }
foreach a {mtp1 mtp2 mtp3} b {mtp2 mtp3 mtp4} { link $a $b }
set m1 {in.1 in.3 in.4 in.6}
set mr1 {in.2 in.5}
track [expr {$cy - 1.5}] [sd mpb l] $col(lvfg)
track [expr {$cy - 1.5}] [concat [sd mpb r] [strips {d3l d3r in.0 in.7} l] [strips {d3l d3r in.0 in.7} r] \
    [strips {m3a mr3 mps mtp1} l] [sd m3b r] [strips [concat $m1 $mr1] l]] $col(vdd)
track [expr {$cy - 0.5}] [sd mps r] $col(vsink)
track $cy [list [sd m3a r] [sd m3b l]] $col(out)
track [expr {$cy + 0.5}] [sd mr3 r] $col(rin)
track [expr {$cy + 1.0}] [sd mtp4 r] $col(tapn)
track [expr {$cy + 1.5}] [strips $m1 r] $col(fold)
track [expr {$cy + 2.0}] [strips $mr1 r] $col(rfold)
gates [pad m3a b] [concat mpb [lrange $load 1 3] [lrange $load 5 end]]
port_label vbp m2 [centre mps] [pad m3a b]
gates [pad in.0 b] $mr1 $col(rin)
set mf_x [expr {($input_left + $input_right) / 2.0}]
set in_x [expr {$mf_x - 2.2}]
gates [pad in.0 t] $m1 $in_x
rect nwell [expr {$x0 - 0.3}] 35.75 [expr {$input_right + 0.3}] 43.2
taprow n $x0 $input_right 36.2
hrun m1 [expr {$input_right - 0.3}] [expr {$col(vdd) + 0.2}] 36.2 0.145
drop $col(vdd) 36.2

# FEEDBACK DIODE ARRAY
# Two rows of ten MD units of 0.42/0.5 with end dummies, and MF alone in its own well on the
# row between them, at the centroid of the twenty.
set md_left [expr {$mf_x - 6.0 * $md_pitch}]
set md_right [expr {$md_left + 12.0 * $md_pitch}]
foreach cy {46.0 51.6} r {0 1} tap_y {45.0 52.75} {
    set units [row md$r. p 0.42 $md_l $cy $md_left $md_pitch 12]
    set ends [list md$r.0 md$r.11]
    set diodes [lrange $units 1 10]
    foreach u $ends { short $u }
    foreach u $diodes { tie $u r }
    track $cy [concat [strips $units l] [strips $ends r]] $col(rin)
    gates [pad md$r.0 t] $diodes $col(lvgf)
    rect nwell [expr {$md_left - 0.3}] [expr {min($cy - 0.71, $tap_y - 0.4)}] \
        [expr {$md_right + 0.3}] [expr {max($cy + 0.71, $tap_y + 0.4)}]
    taprow n $md_left $md_right $tap_y
    hrun m1 [expr {$md_right - 0.3}] [expr {$col(rin) + 0.2}] $tap_y 0.145
    drop $col(rin) $tap_y
}

# MF WITH ITS IN TAP
set cy 48.8
unit mf p 0.42 $md_l $mf_x $cy
set tap_x [expr {[sd mf l] - 0.705}]
around nsd $tap_x $cy 0.25 0.21
foreach layer {nsc mcon} { around $layer $tap_x $cy 0.085 0.085 }
around li $tap_x $cy 0.085 0.165
rect m1 [expr {$tap_x - 0.15}] [expr {$cy - 0.16}] [expr {[sd mf l] + 0.115}] [expr {$cy + 0.16}]
rect nwell [expr {$tap_x - 0.45}] [expr {$cy - 0.71}] [expr {[sd mf r] + 0.325}] [expr {$cy + 0.71}]
track $cy [expr {$tap_x + 0.4}] $in_x
gates [pad mf t] mf $col(lvgf)
drop [sd mf r] $cy

# FEEDBACK CAPACITOR
# Cf is a 1.45 um square, under the generator's 2 um minimum, so it is drawn here. Its top
# plate (in) is reached by one mimcc in the corner, which keeps met4 off the bottom plate.
set cf_half [expr {1.45 / 2.0}]
set cf_x [expr {$mf_x + 2.6}]
around m3 $cf_x $cy [expr {$cf_half + 0.14}] [expr {$cf_half + 0.14}]
around mimcap $cf_x $cy $cf_half $cf_half
hrun m3 [sd mf r] $cf_x $cy 0.2
set cc_corner [expr {$cf_x + $cf_half - 0.25}]
around mimcc $cc_corner [expr {$cy + $cf_half - 0.25}] 0.17 0.17
around m4 $cc_corner [expr {$cy + $cf_half - 0.25}] 0.18 0.18
rect m4 [expr {$cc_corner - 0.18}] [expr {$cy + $cf_half - 0.25}] [expr {$cc_corner + 0.18}] 50.45
hrun m4 [expr {$in_x - 0.2}] [expr {$cc_corner + 0.18}] 50.3 0.15
via3 $in_x 50.3
rect m3 [expr {$in_x - 0.2}] [pad in.0 t] [expr {$in_x + 0.2}] 50.3

# SUBSTRATE TAPS AND COLUMNS
foreach y {0.5 17.2 23.2 35.0} {
    taprow p 0.2 [expr {$width - 0.2}] $y
    foreach x [list $col(lvss) $col(vss)] { drop $x $y }
}
foreach {net y1 y2} {lvss 0.3 35.2 lvsink 1.0 29.3 lvfg 20.0 38.5 lvgf 19.0 52.3 vss 0.3 35.2 vbnf 5.5 34.6
        vsink 1.0 39.5 tapn 20.5 41.0 rin 19.5 52.95 rfold 4.5 42.0 fold 3.3 41.5 out 21.5 40.0 vdd 36.0 38.5} {
    column $net $y1 $y2
}

# PORTS
foreach {name x y} [list vdd $col(vdd) 37.0 vss $col(lvss) 10.0 in $in_x 45.0 out $col(out) 30.0 \
        feedback [expr {$cf_x - 1.0}] $cy fold $col(fold) 30.0] {
    port_label $name m3 $x $y
}

# OUTPUT
select top cell
puts [format "csa_core: %.2f um x %.2f um" {*}[lmap size [box size] { expr {$size * [cif scale out]} }]]
file mkdir build/gds
gds write build/gds/csa_core.gds
quit -noprompt
