# CELL
file delete build/gds/csa_buffer.gds
drc off
snap internal
load csa_buffer

# PRIMITIVES
source layout/primitives.tcl

# Contact from a tap ring's li up to met1
proc tap_contact {x y} { around li $x $y 0.085 0.3 ; around mcon $x $y 0.085 0.085 ; around m1 $x $y 0.145 0.3 }

proc net_label {name layer x y} { box values ${x}um ${y}um ${x}um ${y}um ; label $name c $layer }

# DEVICES
# Every device is centred on its generator box. A unit is one finger with both gate heads
# contacted, which keeps its diffusion at the centre of that box. Placement relies on that.
proc place {name kind w l nf guard cx cy} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $name w $w l $l nf $nf guard $guard
    lassign [box values] x1 y1 x2 y2
    set scale [cif scale out]
    select cell $name
    move to [expr {$cx - ($x2 - $x1) * $scale / 2.0}]um [expr {$cy - ($y2 - $y1) * $scale / 2.0}]um
    select clear
}

proc unit {name kind w l cx cy} {
    global dev
    place $name $kind $w $l 1 0 $cx $cy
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

# Dummy shorted on met1 and run to its tap row
proc short {name tap_y} {
    global dev
    lassign $dev($name) xl xr yt yb cx cy w l
    rect m1 [expr {$xl - 0.115}] [expr {min($tap_y, $yb - 0.115)}] [expr {$xr + 0.115}] [expr {max($tap_y, $yt + 0.115)}]
}

# SIZES AND COLUMNS
# The global met3 columns stand in the gap between MC's well and the deep n-well, which
# must be 4.5 um wide anyway.
set x0 0.3
set cy_n 3.3                            ;# nMOS row
set well_y 6.0                          ;# bottom of the M1 and MC wells
set cy_m1 [expr {$well_y + 5.5}]
set cy_mc [expr {$well_y + 3.0}]
set top_y 19.15                         ;# bottom of the vdd well
set cy_p [expr {$top_y + 5.5}]
set m1_x 1.2
set mc_well_x 12.15
set mc_x 13.0
set dnw_x 27.0                          ;# 4.5 um from MC's well
set dnw_y 6.25
set dnw_w 6.27
set dnw_h 7.34
foreach net {vss lbp raised out vdd} x {23.0 23.8 24.6 25.4 26.2} { set col($net) $x }
set col(well_raised) 0.75
set col(well_drain) 12.6

# NMOS ROW
# D M4 M4 M4 M4 MNB M4 M4 M4 M4 D, all 4/2, sources on the left. The gates take vbn on
# the bottom heads, away from the in track above the row, and the vss column lands on the
# tap row below them.
set tap_n [expr {$cy_n - 2.83}]
set units [row n. n 4 2 $cy_n $x0 3.0 11]
set ends {n.0 n.10}
set mnb n.5
set m4 [lreplace [lrange $units 1 9] 4 4]
foreach u $ends { short $u $tap_n }
track [expr {$cy_n - 1.38}] [concat [strips [lrange $units 1 9] l] [strips $ends l] [strips $ends r]]
track $cy_n [strips $m4 r] $col(out)
track [expr {$cy_n + 1.38}] [sd $mnb r] $col(lbp)
set vbn_y [pad n.0 b]
gates $vbn_y [lrange $units 1 9]
taprow p $x0 [expr {$x0 + 33.0}] $tap_n
drop $col(vss) $tap_n

# FOLLOWER AND DRAIN BOOTSTRAP
# M1 (8 units of 10/0.18) and MC (8 units of 5/0.15) each have their own well, M1's on
# raised and MC's on drain. Their bottom heads share the in track.
set m1 [row m1. p 10 0.18 $cy_m1 $m1_x 1.18 8]
set mc [row mc. p 5 0.15 $cy_mc $mc_x 1.15 8]
set in_y [pad m1.0 b]
gates $in_y [concat $m1 $mc]
track [expr {$cy_m1 - 4.5}] [strips $m1 l] [list $col(well_raised) $col(raised)]
track [expr {$cy_m1 - 3.5}] [concat [strips $m1 r] [strips $mc l]] $col(well_drain)
track [expr {$cy_mc + 1.0}] [strips $mc r] $col(vss)

set m1_right [expr {$m1_x + 8 * 1.18}]
set mc_right [expr {$mc_x + 8 * 1.15}]
set tap_m1 [expr {$cy_m1 + 6.0}]
set tap_mc [expr {$cy_mc + 3.5}]
taprow n [expr {$x0 + 0.25}] [expr {$m1_right - 0.25}] $tap_m1
taprow n [expr {$mc_well_x + 0.2}] [expr {$mc_right - 0.25}] $tap_mc
drop $col(well_raised) $tap_m1
drop $col(well_drain) $tap_mc
rect nwell $x0 $well_y [expr {$m1_right + 0.24}] [expr {$tap_m1 + 0.35}]
rect nwell $mc_well_x $well_y [expr {$mc_right + 0.26}] [expr {$tap_mc + 0.35}]

# SECOND FOLLOWER IN DEEP N-WELL
# M3 is four 3 um fingers from the generator with its guard ring, which is the isolated
# p-well's tap and goes to out with the sources. Its gate heads are joined by bars, which
# also lift them over the met1 minimum area.
set cx3 [expr {$dnw_x + $dnw_w / 2.0}]
set cy3 [expr {$dnw_y + $dnw_h / 2.0}]
place m3 n 3 0.3 4 1 $cx3 $cy3
box values ${dnw_x}um ${dnw_y}um [expr {$dnw_x + $dnw_w}]um [expr {$dnw_y + $dnw_h}]um
sky130::deep_nwell_draw
foreach side {1 -1} { around m1 $cx3 [expr {$cy3 + $side * 1.775}] 1.03 0.115 }
set m3_out [lmap k {-2 0 2} { expr {$cx3 + $k * 0.59} }]
set m3_vdd [lmap k {-1 1} { expr {$cx3 + $k * 0.59} }]
set guard_x [expr {$cx3 - 1.75}]
set ring_x [expr {$dnw_x - 0.03}]
tap_contact $guard_x [expr {$cy3 - 0.5}]
tap_contact $ring_x [expr {$cy3 + 0.5}]
track [expr {$cy3 - 0.5}] [concat $m3_out $guard_x] $col(out)
track [expr {$cy3 + 0.5}] [concat $m3_vdd $ring_x] $col(vdd)
track [expr {$cy3 + 1.775}] $cx3 $col(raised) 0.16 0.13

# SOURCE AND LOCAL GATE LINE
# M2 (A, six 10/1 units) and MPD (B, five) as D A B A B A B A B A B A D, both centroids on
# the middle unit, then MCP (10/10) in the same well. Every gate and MPD's drains are on lbp.
set tap_p [expr {$cy_p + 6.0}]
set units [row p. p 10 1 $cy_p $x0 1.95 13]
set ends {p.0 p.12}
set m2 {} ; set mpd {}
foreach u [lrange $units 1 11] kind [split ABABABABABA ""] { lappend [expr {$kind eq "A" ? "m2" : "mpd"}] $u }
set p_right [expr {$x0 + 13 * 1.95}]
unit mcp p 10 10 [expr {$p_right + 0.3 + 5.47}] $cy_p
foreach u $ends { short $u $tap_p }
foreach u $mpd { tie $u r }
set vdd_y [expr {$cy_p - 4.5}]
track $vdd_y [concat [strips [lrange $units 1 11] l] [strips $ends l] [strips $ends r] [strips mcp l] [strips mcp r]] $col(vdd)
track [expr {$cy_p - 3.5}] [strips $m2 r] $col(raised)
set lbp_y [pad p.0 t]
gates $lbp_y [concat [lrange $units 1 11] mcp] $col(lbp)
set right [expr {$p_right + 0.3 + 10.94}]
taprow n [expr {$x0 + 0.25}] [expr {$right - 0.25}] $tap_p
rect nwell $x0 $top_y [expr {$right + 0.2}] [expr {$tap_p + 0.35}]

# COLUMNS
foreach x [array names reach] {
    rect m3 [expr {$x - 0.2}] [expr {[::tcl::mathfunc::min {*}$reach($x)] - 0.2}] \
        [expr {$x + 0.2}] [expr {[::tcl::mathfunc::max {*}$reach($x)] + 0.2}]
}

# PORTS
foreach {name x y} [list vdd [centre p.6] $vdd_y vss [centre n.5] [expr {$cy_n - 1.38}] \
        in [expr {($m1_right + $mc_x) / 2.0}] $in_y out [centre n.3] $cy_n vbn [expr {[centre n.5] + 1.5}] $vbn_y] {
    port_label $name m2 $x $y
}
net_label raised m2 [expr {$col(raised) - 1.0}] [expr {$cy_m1 - 4.5}]
net_label drain m2 [expr {($m1_right + $mc_x) / 2.0}] [expr {$cy_m1 - 3.5}]
net_label lbp m2 [expr {[centre p.6] + 0.975}] $lbp_y

# OUTPUT
select top cell
puts [format "csa_buffer: %.2f um x %.2f um" {*}[lmap size [box size] { expr {$size * [cif scale out]} }]]
file mkdir build/gds
gds write build/gds/csa_buffer.gds
quit -noprompt
