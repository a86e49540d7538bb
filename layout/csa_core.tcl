# CELL
file delete build/gds/csa_core.gds
drc off
snap internal
load csa_core

# PRIMITIVES
source layout/primitives.tcl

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
    set reach [expr {min(0.3, $l - 0.125)}]
    set inner [expr {$side eq "l" ? $xs + 0.115 + $reach : $xs - 0.115 - $reach}]
    rect m1 [expr {$side eq "l" ? $xs - 0.115 : $xs + 0.115}] [expr {$cy + $w / 2.0 - 0.3}] $inner [expr {$yt + 0.115}]
}

# Dummy shorted on met1
proc short {name} {
    global dev
    lassign $dev($name) xl xr yt yb cx cy w l
    rect m1 [expr {$xl - 0.115}] [expr {$cy - $w / 2.0 + 0.2}] [expr {$xr + 0.115}] [expr {$yt + 0.115}]
}

# Shorted dummy up to its tap row
proc lift {name y} {
    global dev
    rect m1 [expr {[sd $name l] - 0.115}] [pad $name t] [expr {[sd $name r] + 0.115}] $y
}

# Series link to the next unit
proc link {a b} {
    global dev
    set cy [lindex $dev($a) 5]
    rect m1 [sd $a r] [expr {$cy - 0.3}] [sd $b l] [expr {$cy + 0.3}]
}

# SIZES AND COLUMNS
# The met3 columns run over the devices in one group, which reaches the top rows over MPB and MRC.
set x0 0.3
set width 71.5
set in_l 0.2                ;# M1, MR1 and their dummies
set md_l 0.5                ;# MF, MD1 to MD20 and their dummies
set cc_w 4.3
set md_pitch [expr {$md_l + 1.0}]
foreach net {fold vss out rfold tapn vgf rin vsink} x {48.6 49.4 50.3 51.1 51.9 52.7 53.5 54.3} { set col($net) $x }
set col(vfg) 58.5
set col(vbnf) 62.0
set col(vdd) 6.0
set col(vss2) 56.6

# INPUT PAIR SINK ARRAY
# M0 (A, 10 units) and MR0 (B, 5 units) of 4/8 in three rows, A A B A A / B A B A B /
# A A B A A, so that both centroids sit on the middle unit. Every row ends in a dummy.
foreach cy {2.95 8.05 13.15} pattern {AABAA BABAB AABAA} r {0 1 2} {
    set units [row s$r. n 4 8 $cy $x0 8.9 7]
    set ends [list s$r.0 s$r.6]
    foreach u $ends { short $u }
    set a {} ; set b {}
    foreach u [lrange $units 1 5] kind [split $pattern ""] { lappend [string tolower $kind] $u }
    track [expr {$cy - 1.2}] [concat [strips [lrange $units 1 5] l] [strips $ends l] [strips $ends r]] $col(vss)
    track $cy [strips $a r] $col(fold)
    track [expr {$cy + 1.2}] [strips $b r] $col(rfold)
    gates [pad s$r.0 t] $a $col(vbnf)
    gates [pad s$r.0 b] $b $col(vsink)
}

# BIAS AND CASCODE ROW
# Every net of the row has its own track height, so a track can run to any column.
proc put {name kind w l pitch cy} {
    global at
    unit $name $kind $w $l [expr {$at + $pitch / 2.0}] $cy
    set at [expr {$at + $pitch}]
}
set cy 18.75
set at $x0
put mrb n 4 2 3.0 $cy
put ms n 4 8 9.0 $cy
set chain {mtd1 mtd2 mtn10 mtn9 mtn8 mtn7 mtn6 mtn5 mtn4 mtn3 mtn2 mtn1}
foreach name $chain { put $name n 4 2 3.0 $cy }
foreach name {m2a m2b mr2} { put $name n 4 1 2.0 $cy }
foreach {name side} {mrb r ms l mtd1 r mtd2 l} { tie $name $side }
foreach a [lrange $chain 2 end-1] b [lrange $chain 3 end] { link $a $b }

# MS1 to MS4 sit low in the row's right end and MR above them. Their sources reach vss
# through a short column of their own down to the tap row.
set at [expr {$at + 0.2}]
set switches {ms1 ms2 ms3 ms4}
foreach name $switches { put $name n 2 2 3.0 [expr {$cy - 0.9}] }
unit mr n 0.42 10 60.5 [expr {$cy + 1.84}]

track [expr {$cy - 1.84}] [list [sd ms r] [sd mtd1 l] [sd mtd2 r] [sd mtn10 l]] $col(vss)
track [expr {$cy - 1.38}] [concat [sd mr2 l] [strips $switches r]] $col(rfold)
track [expr {$cy - 0.92}] [sd mtn1 r] $col(vgf)
track [expr {$cy - 0.46}] [list [sd mrb l] [sd ms l]] $col(vsink)
track [expr {$cy - 0.46}] [strips $switches l] $col(vss2)
track $cy [sd mr2 r] $col(rin)
track [expr {$cy + 0.46}] [sd mrb r] $col(vfg)
track [expr {$cy + 0.92}] [sd mtd1 r] $col(tapn)
track [expr {$cy + 1.38}] [list [sd m2a r] [sd m2b l]] $col(out)
track [expr {$cy + 1.84}] [list [sd m2a l] [sd m2b r]] $col(fold)
track [expr {$cy + 1.84}] [sd mr l] $col(vsink)
track [expr {$cy + 1.84}] [sd mr r] $col(vbnf)
gates [pad mtd1 t] $chain
gates [pad m2a t] {m2a m2b mr2}
port_label vcasn m2 [centre m2b] [pad m2a t]
gates [pad ms1 b] $switches
port_label ctl m2 [centre ms2] [pad ms1 b]
around m1 [centre mr] [pad mr t] 4.98 0.13
via1 $col(vfg) [pad mr t] 0.16 0.13
via2 $col(vfg) [pad mr t]

# PMOS ROW
# From the left: MTP4 to MTP1, MPS, M1 (A) and MR1 (B) as D A B A A B A D, M3 (A) and
# MR3 (B) of 4/2 as D A B A D, and MPB, lowered to put its bottom gate head on the vbp bar.
set cy 26.1
set at $x0
foreach name {mtp4 mtp3 mtp2 mtp1 mps} { put $name p 4 2 3.0 $cy }
set at [expr {$at + 0.5}]
set input_left $at
row in. p 5 $in_l $cy $at [expr {$in_l + 1.0}] 8
set at [expr {$input_left + 8 * ($in_l + 1.0)}]
set load {d3l m3a mr3 m3b d3r}
foreach name $load { put $name p 4 2 3.0 $cy }
put mpb p 1 8 9.0 [expr {$cy - 1.5}]
set pmos_right $at
foreach name {d3l d3r in.0 in.7} { short $name }
foreach a {mtp4 mtp3 mtp2} b {mtp3 mtp2 mtp1} { link $a $b }
set m1 {in.1 in.3 in.4 in.6}
set mr1 {in.2 in.5}
track [expr {$cy - 1.84}] [concat [sd mtp1 r] [strips {d3l d3r in.0 in.7} l] [strips {d3l d3r in.0 in.7} r] \
    [strips {mps m3a mr3 mpb} l] [sd m3b r] [strips [concat $m1 $mr1] l]] $col(vdd)
track [expr {$cy - 1.38}] [sd mpb r] $col(vfg)
track [expr {$cy - 0.92}] [sd mtp4 l] $col(tapn)
track [expr {$cy - 0.46}] [sd mps r] $col(vsink)
track $cy [sd mr3 r] $col(rin)
track [expr {$cy + 0.46}] [list [sd m3a r] [sd m3b l]] $col(out)
track [expr {$cy + 0.92}] [strips $m1 r] $col(fold)
track [expr {$cy + 1.38}] [strips $mr1 r] $col(rfold)
gates [pad mps b] {mtp4 mtp3 mtp2 mtp1 mps m3a mr3 m3b mpb}
port_label vbp m2 [centre mtp2] [pad mps b]
gates [pad in.0 b] $mr1 $col(rin)
rect nwell 0.0 22.35 [expr {$pmos_right - 0.03}] 29.1
taprow n $x0 [expr {$pmos_right - 0.3}] 22.8
drop $col(vdd) 22.8

# FEEDBACK DIODE ROW
# MF's body is in and the MD units' is rin, so MF cannot share their well. It keeps its own
# well at the row's centre, between two MD dummies of its own on in at the row's pitch, and
# each half of the row has end dummies, so every unit has the same neighbours at the same
# pitch. The halves stand one well spacing (1.27 um) off MF's well.
set cy 31.1
set tap_y 32.1
set half [expr {($md_l + 0.94) / 2.0}]
set gap [expr {$md_l + 2.25}]
set island [expr {$x0 + 0.06 + $half + 11 * $md_pitch + $gap}]
set mf_x [expr {$island + $md_pitch}]
set in_x $island
set diodes {}
foreach r {0 1} left [list [expr {$island - $gap - 11.5 * $md_pitch}] [expr {$mf_x + $md_pitch + $gap - 0.5 * $md_pitch}]] {
    set units [row md$r. p 0.42 $md_l $cy $left $md_pitch 12]
    set ends [list md$r.0 md$r.11]
    foreach u $ends { short $u ; lift $u $tap_y }
    foreach u [lrange $units 1 10] { tie $u r ; lappend diodes $u }
    track $cy [concat [strips $units l] [strips $ends r]]
    set right [expr {$left + 12 * $md_pitch}]
    rect nwell [expr {$left + 0.03}] [expr {$cy - 0.71}] [expr {$right - 0.03}] [expr {$tap_y + 0.35}]
    taprow n [expr {$left + 0.25}] [expr {$right - 0.25}] $tap_y
    via1 [expr {($left + $right) / 2.0}] $tap_y
}
hrun m2 [expr {[centre md0.5] - 0.2}] [expr {$col(rin) + 0.2}] $tap_y
via2 $col(rin) $tap_y

# MF IN ITS OWN WELL
unit mf p 0.42 $md_l $mf_x $cy
foreach {name x} [list mfl $island mfr [expr {$mf_x + $md_pitch}]] {
    unit $name p 0.42 $md_l $x $cy
    short $name
    lift $name $tap_y
}
rect m1 [expr {[sd mfl r] + 0.1}] [expr {$cy - 0.14}] [expr {[sd mf l] + 0.1}] [expr {$cy + 0.14}]
rect nwell [expr {$island - $half}] [expr {$cy - 0.71}] [expr {$island + 2 * $md_pitch + $half}] [expr {$tap_y + 0.35}]
taprow n [expr {$island - $half + 0.2}] [expr {$island + 2 * $md_pitch + $half - 0.2}] $tap_y
gates [pad mf t] [concat [lrange $diodes 0 9] mf [lrange $diodes 10 end]] $col(vgf)
drop $in_x $cy
drop [sd mf r] $cy

# FEEDBACK CAPACITOR
# Cf is a 1.45 um square, under the generator's 2 um minimum, so it is drawn here. Its top
# plate (in) is reached by one mimcc in the corner, which keeps met4 off the bottom plate.
set cf_half [expr {1.45 / 2.0}]
set cf_x [expr {$mf_x + 2.4}]
set cf_y [expr {$cy - 0.2}]
around m3 $cf_x $cf_y [expr {$cf_half + 0.14}] [expr {$cf_half + 0.14}]
around mimcap $cf_x $cf_y $cf_half $cf_half
hrun m3 [sd mf r] $cf_x $cy 0.2
set corner_x [expr {$cf_x - $cf_half + 0.25}]
set corner_y [expr {$cf_y + $cf_half - 0.25}]
around mimcc $corner_x $corner_y 0.17 0.17
around m4 $corner_x $corner_y 0.18 0.18
set via_y [expr {$cy + 0.6}]
rect m4 [expr {$corner_x - 0.18}] $corner_y [expr {$corner_x + 0.18}] [expr {$via_y + 0.15}]
hrun m4 [expr {$in_x - 0.2}] [expr {$corner_x + 0.18}] $via_y 0.15
via3 $in_x $via_y
lappend reach($in_x) $via_y
gates [pad in.0 t] $m1 $in_x

# MRC, MC AND CC
set cy 27.35
unit mrc n 10 10 55.0 $cy
unit mc n 10 10 66.0 $cy
set cc_x 64.7
set cc_y 27.6
track 29.5 [concat [strips {mrc mc} l] [strips {mrc mc} r]] [list $col(vss) [expr {$cc_x + $cc_w + 1.6}]]
foreach {name net} {mrc rin mc vbnf} {
    around m1 [centre $name] [pad $name b] 4.98 0.13
    via1 $col($net) [pad $name b] 0.16 0.13
    via2 $col($net) [pad $name b]
}
box values ${cc_x}um ${cc_y}um ${cc_x}um ${cc_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc w $cc_w l $cc_w
hrun m4 [expr {$col(out) - 0.2}] [expr {$cc_x + 1.0}] 30.0 0.3
via3 $col(out) 30.0
lappend reach($col(out)) 30.0

# SUBSTRATE TAPS AND COLUMNS
foreach y {0.18 15.98 21.58} {
    taprow p 0.125 [expr {$width - 0.125}] $y
    drop $col(vss) $y
}
drop $col(vss2) 15.98
foreach x [array names reach] {
    rect m3 [expr {$x - 0.2}] [expr {[::tcl::mathfunc::min {*}$reach($x)] - 0.2}] \
        [expr {$x + 0.2}] [expr {[::tcl::mathfunc::max {*}$reach($x)] + 0.2}]
}

# PORTS
foreach {name x y} [list vdd $col(vdd) 23.4 vss $col(vss) 10.0 in $in_x 29.5 out $col(out) 28.0 \
        feedback [expr {$cf_x - 1.2}] [lindex $dev(mf) 5] fold $col(fold) 24.0] {
    port_label $name m3 $x $y
}

# OUTPUT
select top cell
puts [format "csa_core: %.2f um x %.2f um" {*}[lmap size [box size] { expr {$size * [cif scale out]} }]]
file mkdir build/gds
gds write build/gds/csa_core.gds
quit -noprompt
