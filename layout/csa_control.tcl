# CELL
file delete build/gds/csa_control.gds
drc off
snap internal
load csa_control

# PRIMITIVES
source layout/primitives.tcl

proc vrun {layer x y1 y2 {half 0.13}} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# DEVICES
# Every unit comes from the kit's generator with its gate heads on top only, so its source
# and drain strips can run down on met1 to the tap row under the row. Units are placed by
# the bottom edge of their diffusion.
proc unit {name kind w l cx bottom {nf 1}} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $name w $w l $l nf $nf guard 0 botc 0
    lassign [box values] x1 y1 x2 y2
    set scale [cif scale out]
    set margin [expr {$kind eq "p" ? 0.31 : 0.13}]
    select cell $name
    move to [expr {$cx - ($x2 - $x1) * $scale / 2.0}]um [expr {$bottom - $margin}]um
    select clear
    set head [expr {$bottom + $w + ($kind eq "p" ? 0.32 : 0.275)}]
    # The generator's gate heads on a short channel are under the met1 minimum area.
    if {$l < 0.4} { around m1 $cx $head 0.2 0.115 }
    set half [expr {$nf * ($l + 0.29) / 2.0}]
    set dev($name) [list [expr {$cx - $half}] [expr {$cx + $half}] $head $cx $bottom $w $l $nf]
}

proc sd {name side} { global dev ; lindex $dev($name) [expr {$side eq "l" ? 0 : 1}] }
proc head {name} { global dev ; lindex $dev($name) 2 }
proc centre {name} { global dev ; lindex $dev($name) 3 }
proc bottom {name} { global dev ; lindex $dev($name) 4 }
proc top {name} { global dev ; expr {[lindex $dev($name) 4] + [lindex $dev($name) 5]} }
proc mid {name} { global dev ; expr {[lindex $dev($name) 4] + [lindex $dev($name) 5] / 2.0} }

# Units side by side from the cursor at
proc put {name kind w l pitch bottom {nf 1}} {
    global at
    unit $name $kind $w $l [expr {$at + $pitch / 2.0}] $bottom $nf
    set at [expr {$at + $pitch}]
}

# Strip down to the tap row below
proc down {name side y} { set x [sd $name $side] ; rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {[bottom $name] + 0.2}] }
proc downs {list y} { foreach {name side} $list { down $name $side $y } }

# Diode tie, strip to gate head
proc tie {name side} {
    global dev
    set l [lindex $dev($name) 6]
    set xs [sd $name $side]
    set reach [expr {min(0.3, $l - 0.125)}]
    set inner [expr {$side eq "l" ? $xs + 0.115 + $reach : $xs - 0.115 - $reach}]
    rect m1 [expr {$side eq "l" ? $xs - 0.115 : $xs + 0.115}] [expr {[top $name] - 0.3}] $inner [expr {[head $name] + 0.115}]
}

# Dummy with drain, source and gate on met1
proc short {name} { rect m1 [expr {[sd $name l] - 0.115}] [expr {[bottom $name] + 0.2}] [expr {[sd $name r] + 0.115}] [expr {[head $name] + 0.115}] }

# Series link to the next unit, within the narrower diffusion
proc link {a b} {
    set y1 [expr {max([bottom $a], [bottom $b]) + 0.05}]
    set y2 [expr {min([top $a], [top $b], max([bottom $a], [bottom $b]) + 0.6) - 0.05}]
    rect m1 [sd $a r] $y1 [sd $b l] $y2
}

# Met1 bar over the gate heads of a row or of a unit's fingers
proc bar {names} {
    global dev
    set first [lindex $names 0] ; set last [lindex $names end]
    set y [head $first]
    set x1 [expr {[sd $first l] + 0.165}]
    set x2 [expr {[sd $last r] - 0.165}]
    hrun m1 $x1 $x2 $y 0.115
}

# Via on a gate head, with the head's met1 widened under it
proc gate {name {x ""}} {
    global dev
    if {$x eq ""} { set x [centre $name] }
    around m1 $x [head $name] 0.2 0.13
    via1 $x [head $name] 0.16 0.13
}

# Met2 wire from x1 to x2 with via2 on the given columns
proc wire {y x1 x2 args} {
    hrun m2 [expr {min($x1, $x2) - 0.16}] [expr {max($x1, $x2) + 0.16}] $y
    foreach x $args { via2 $x $y }
}

# Met2 run with its vias on strips and met3 columns
proc run {y strips {columns {}}} {
    set all [concat $strips $columns]
    hrun m2 [expr {[::tcl::mathfunc::min {*}$all] - 0.16}] [expr {[::tcl::mathfunc::max {*}$all] + 0.16}] $y
    foreach x $strips { via1 $x $y }
    foreach x $columns { via2 $x $y }
}

# ROWS AND COLUMNS
# Rows from the bottom: the L=20 pull-down stack, ML, the bias copies, the sensing and
# sink row, then in the well the sensing and latch row and the two L=20 pull-up rows. The
# MOS capacitors stand in two rows at the right.
set x0 0.3
set main 51.3
set caps 52.0
array set tap {t0 0.18 t1 2.0 t2 3.8 t3 9.1 t4 14.4 t5 19.9 t6 21.7 tc 11.45}
# The two lbn columns are joined by the gate bar of the pull-down stack.
array set col {vbn 1.8 vcntl 2.945 vdd 3.655 lbn 6.3 lbp 9.3 x 11.945 y 12.8 lbf 39.8 lbn_right 41.0 z 46.5 ctl 48.5 vss 50.5}

# L=20 PULL-DOWN STACK
# MZN2, MZN1 and the switch MZNS, with z and y taken at the right end.
set at $x0
set b 0.7
put mzn2 n 0.5 20 21.0 $b
put mzn1 n 0.5 20 21.0 $b
put mzns n 0.42 0.5 1.5 $b
down mzn2 l $tap(t0)
link mzn2 mzn1
link mzn1 mzns
bar {mzn2 mzn1}
gate mzn2 $col(lbn) ; via2 $col(lbn) [head mzn2]
gate mzn1 $col(lbn_right) ; via2 $col(lbn_right) [head mzn1]
run 0.95 [sd mzns r] $col(z)
set turn [expr {[sd mzn1 r] + 0.65}]
wire 0.95 $col(y) $turn $col(y)
vrun m2 $turn 0.95 [head mzns]
hrun m2 $turn [centre mzns] [head mzns]
gate mzns

# ML
set at [expr {$x0 + 30.0}]
put ml n 0.5 20 21.0 2.5
down ml r $tap(t1)
gate ml $col(lbn_right) ; via2 $col(lbn_right) [head ml]
run [mid ml] [sd ml l] $col(ctl)

# BIAS COPIES
# MBN and MBNF share the vbn line on their heads, and MBND is the local lbn diode.
set at $x0
set b 4.3
foreach name {mbn mbnf mbnd} { put $name n 4 16 17.0 $b }
downs {mbn r mbnf l mbnd l} $tap(t2)
tie mbnd r
run [mid mbn] [sd mbn l] $col(lbp)
run [mid mbnf] [sd mbnf r] $col(lbf)
gate mbnd $col(lbn_right) ; via2 $col(lbn_right) [head mbnd]
foreach name {mbn mbnf} { gate $name }
wire [head mbn] $col(vbn) [centre mbnf] $col(vbn)
# MBN's gate (vbn) runs under the x and y columns, which swing rail to rail when the latch
# flips, so a vss plate on met2 is placed between them and tied to the tap row below.
rect m2 [expr {$col(x) - 0.4}] [expr {$tap(t2) - 0.15}] [expr {$col(y) + 0.45}] [expr {[head mbn] - 0.43}]
via1 [expr {($col(x) + $col(y)) / 2.0}] $tap(t2)

# SENSING AND SINK ROW
# MSN, the follower MNF and MNFS, and MN1 sit under MS, MP1, MPH and MPHS. The four sink
# units have end dummies of their own length.
set at $x0
set b 9.6
foreach name {msn mnf mnfs} { put $name n 4 2 3.0 $b }
put mn1 n 1 2 3.0 $b
put mn2 n 0.42 4 5.0 $b
put md n 4 2 3.0 $b
set sinks {mk1 mk2 mk3 mk4}
foreach name [concat dk1 $sinks dk2] { put $name n 4 2 3.0 $b }
downs {msn l mnfs r mn1 l mn2 r md r dk1 l dk1 r dk2 l dk2 r} $tap(t3)
foreach name $sinks { down $name l $tap(t3) }
foreach name {dk1 dk2} { short $name }
link mnf mnfs
tie md l
drop $col(vcntl) 11.6
drop $col(vdd) 11.14
via1 [sd mnfs l] 10.875
gate mn1
hrun m2 [sd mnfs l] [centre mn1] 10.875
run 10.3 [sd mn1 r] $col(x)
gate mn2
hrun m2 $col(x) [centre mn2] [head mn2]
run 9.81 [sd mn2 l] $col(y)
run 11.14 [lmap name $sinks { sd $name r }]
foreach name [concat msn mnf mnfs md $sinks] { gate $name }
via2 $col(vbn) [head msn]
wire [head mnf] $col(vcntl) [centre mnf] $col(vcntl)
wire [head mnfs] $col(lbn) [centre mnfs] $col(lbn)
wire [head md] [centre md] $col(ctl) $col(ctl)
wire 10.975 $col(ctl) [expr {$caps + 1.0}] $col(ctl)
wire 10.2 $col(lbn_right) [expr {$caps + 30.0}] $col(lbn_right)

# WELL
rect nwell 0.0 14.0 [expr {$main + 0.4}] 23.25
rect nwell $main 11.05 [expr {$caps + 42.2}] 22.65

# SENSING AND LATCH ROW
# MS and MP1 stand over MSN and MNF, then MPH, MPHS and MP2, the bias diodes and the feed.
set at $x0
set b 15.0
put ms p 2.5 0.15 1.2 $b
put mp1 p 2 2 3.0 $b
put mph p 1 2 3.0 $b
put mphs p 0.42 0.5 1.5 $b
put mp2 p 0.42 4 5.0 $b
foreach name {mbpd mbp mbpf} { put $name p 4 8 9.0 $b }
put mf p 1.2 2 3.0 $b
put mfs p 4 2 3.0 $b
downs {ms l mp1 l mph l mp2 l mbpd l mbp l mbpf l mf l} $tap(t4)
link mph mphs
link mf mfs
foreach {name side} {ms r mbpd r mbpf r} { tie $name $side }
run 16.6 [sd ms r] $col(vcntl)
run 15.21 [list [sd mp1 r] [sd mphs r]] $col(x)
run 15.21 [sd mp2 r] $col(y)
gate mp2
wire [head mp2] [centre mp2] $col(x) $col(x)
gate mphs
vrun m2 [centre mphs] [head mphs] 16.2
wire 16.2 [centre mphs] $col(y) $col(y)
foreach name {mp1 mph mbpd} { gate $name }
foreach name {mp1 mph} { vrun m2 [centre $name] [head $name] [head mbpd] }
wire [head mbpd] [centre mp1] [centre mbpd] $col(lbp)
bar {mbpd mbp}
run 17.0 [sd mbp r] $col(lbn_right)
gate mbpf $col(lbf)
gate mf
vrun m2 [centre mf] [head mf] [head mbpf]
wire [head mbpf] $col(lbf) [centre mf] $col(lbf)
run 17.5 [sd mfs r] $col(ctl)
gate mfs
wire [head mfs] [centre mfs] $col(z) $col(z)

# L=20 PULL-UP STACK
# MZP1 and MZP2 in one row, MZP3, MZP4 and the switch MZPS in the next. zq2 turns at the
# left end, outside the gate heads.
set at $x0
set b 20.4
put mzp2 p 0.42 20 21.0 $b
put mzp1 p 0.42 20 21.0 $b
link mzp2 mzp1
down mzp1 r $tap(t5)
bar {mzp2 mzp1}
gate mzp2 $col(lbp)
via2 $col(lbp) [head mzp2]

set at $x0
set b 22.2
put mzp3 p 0.42 20 21.0 $b
put mzp4 p 0.42 20 21.0 $b
put mzps p 0.42 0.5 1.5 $b
link mzp3 mzp4
link mzp4 mzps
bar {mzp3 mzp4}
gate mzp3 $col(lbp)
via2 $col(lbp) [head mzp3]
gate mzps
wire [head mzps] $col(y) [centre mzps] $col(y)
foreach name {mzp2 mzp3} {
    rect m1 0.0 [expr {[bottom $name] + 0.05}] [expr {[sd $name l] + 0.115}] [expr {[top $name] - 0.05}]
}
rect m1 0.0 [expr {[bottom mzp2] + 0.05}] 0.25 [expr {[top mzp3] - 0.05}]

# MOS CAPACITORS
# MCC and MCN on the substrate, MCZ, MCP and MCPF in the well above them.
set at $caps
put mcc n 10 12 25.3 0.7 2
put mcn n 10 10 11.0 0.7
downs {mcc l mcc r mcn l mcn r} $tap(t0)
rect m1 [expr {[centre mcc] - 0.115}] $tap(t0) [expr {[centre mcc] + 0.115}] 0.9
bar {mcc}
gate mcc [expr {$caps + 1.0}]
gate mcn [expr {$caps + 30.0}]
vrun m2 [expr {$caps + 30.0}] 10.2 [head mcn]

set at $caps
put mcz p 10 2 19.8 12.0 8
put mcp p 10 10 11.0 12.0
put mcpf p 10 10 11.0 12.0
set pitch 2.29
for {set i 0} {$i <= 8} {incr i} {
    set x [expr {[sd mcz l] + $i * $pitch}]
    rect m1 [expr {$x - 0.115}] $tap(tc) [expr {$x + 0.115}] 12.2
}
downs {mcp l mcp r mcpf l mcpf r} $tap(tc)
bar {mcz}
gate mcz [expr {[sd mcz l] + 1.145}]
run 22.41 [sd mzps r] $col(z)
hrun m2 [sd mzps r] [expr {[sd mcz l] + 1.3}] 22.41
gate mcp
wire 21.14 $col(lbp) [centre mcp] $col(lbp)
vrun m2 [centre mcp] 21.14 [head mcp]
gate mcpf
wire 20.61 $col(lbf) [centre mcpf] $col(lbf)
vrun m2 [centre mcpf] 20.61 [head mcpf]

# TAP ROWS AND COLUMNS
set right [expr {$caps + 42.0}]
taprow p 0.125 $right $tap(t0)
foreach name {t1 t2 t3} { taprow p 0.125 [expr {$main + 0.1}] $tap($name) }
taprow n 0.2 [expr {$main + 0.6}] $tap(t4)
taprow n 0.2 [expr {$main + 0.1}] $tap(t5)
taprow n 0.6 [expr {$main + 0.1}] $tap(t6)
taprow n [expr {$main + 0.3}] $right $tap(tc)
rect m1 [expr {$main + 0.3}] $tap(tc) [expr {$main + 0.6}] $tap(t4)
foreach name {t0 t1 t2 t3} { drop $col(vss) $tap($name) }
foreach name {t4 t5 t6} { drop $col(vdd) $tap($name) }
foreach x [array names reach] {
    rect m3 [expr {$x - 0.2}] [expr {[::tcl::mathfunc::min {*}$reach($x)] - 0.2}] \
        [expr {$x + 0.2}] [expr {[::tcl::mathfunc::max {*}$reach($x)] + 0.2}]
}

# PORTS
# vbp has no device in this block, so its pin is a met3 pad of its own.
around m3 20.0 6.3 0.3 0.3
foreach {name x y} [list vdd $col(vdd) 18.0 vss $col(vss) 5.0 vbn $col(vbn) 11.0 ctl $col(ctl) 8.0 \
        vbp 20.0 6.3] {
    port_label $name m3 $x $y
}
port_label fold m2 [sd mk2 r] 11.14

# OUTPUT
select top cell
puts [format "csa_control: %.2f um x %.2f um" {*}[lmap size [box size] { expr {$size * [cif scale out]} }]]
file mkdir build/gds
gds write build/gds/csa_control.gds
quit -noprompt
