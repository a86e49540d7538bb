# CELL
file delete build/gds/csa_bias.gds
drc off
snap internal
load csa_bias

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
    set dev($name) [list [expr {$cx - $l / 2.0 - 0.145}] [expr {$cx + $l / 2.0 + 0.145}] \
        [expr {$cy + $pad}] [expr {$cy - $pad}] $cx $cy $w $l]
}

proc sd {name side} { global dev ; lindex $dev($name) [expr {$side eq "l" ? 0 : 1}] }
proc pad {name side} { global dev ; lindex $dev($name) [expr {$side eq "t" ? 2 : 3}] }
proc centre {name} { global dev ; lindex $dev($name) 4 }

# Units left to right at their own pitches
proc put {name kind w l pitch cy} {
    global at
    unit $name $kind $w $l [expr {$at + $pitch / 2.0}] $cy
    set at [expr {$at + $pitch}]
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

# Dummy shorted on met1 up to its tap row
proc short {name y} {
    global dev
    lassign $dev($name) xl xr yt yb cx cy w l
    rect m1 [expr {$xl - 0.115}] [expr {$cy - $w / 2.0 + 0.2}] [expr {$xr + 0.115}] $y
}

# Both strips of a MOS capacitor down to the tap row, clear of its bottom gate head
proc sink {name y} {
    global dev
    lassign $dev($name) xl xr yt yb cx cy w l
    foreach x [list [expr {$xl - 0.13}] [expr {$xr + 0.13}]] {
        rect m1 [expr {$x - 0.14}] $y [expr {$x + 0.14}] [expr {$cy - $w / 2.0 + 0.2}]
    }
}

# SIZES AND COLUMNS
# One tap row runs between the transistor row and the capacitors: substrate under the
# nMOS half, the n-well's tap under the pMOS half. Dummies rise to it and the capacitors'
# strips drop to it. The met3 columns carry vbn, vcasn and vbp between tracks.
set x0 0.3
set cy 2.6                              ;# transistor row
set tap_y [expr {$cy + 2.83}]
set cap_y [expr {$tap_y + 5.8}]         ;# capacitor row
set well_x 22.45                        ;# n-well's left edge
set p0 22.6                             ;# first pMOS pitch
set col(vbn) 16.4
set col(vcasn) 20.5
set col(vbp) 28.6

# NMOS ROW
# D MNref MNp D at a 3 um pitch, then MNcas, MNiso and MNcd. MNcd sits low, so that its
# source is on the vss track and its bottom gate head on the vcasn bar of MNcas.
set at $x0
foreach name {dn0 mnref mnp dn1} { put $name n 4 2 3.0 $cy }
put mncas n 4 1 2.0 $cy
put mniso n 0.42 1 2.0 $cy
set at [expr {$at + 2.5}]
unit mncd n 0.42 4 $at [expr {$cy - 1.79}]
foreach name {dn0 dn1} { short $name $tap_y }
tie mncd r

track [expr {$cy - 1.84}] [concat [strips {dn0 dn1} l] [strips {dn0 dn1} r] [strips {mnref mnp mncd} l]]
track [expr {$cy - 1.38}] [list [sd mnref r] [sd mncas l]]
track $cy [list [sd mncas r] [sd mniso l]]
track $cy [sd mniso r] $col(vbn)
gates [pad mnref t] {mnref mnp} $col(vbn)
gates [pad mncas b] {mncas mncd} $col(vcasn)

# PMOS ROW
# D MPd MPc D at the same pitch, both sources on the left. MNiso's gate takes vdd from
# the sources' track.
set at $p0
foreach name {dp0 mpd mpc dp1} { put $name p 4 2 3.0 $cy }
foreach name {dp0 dp1} { short $name $tap_y }
tie mpd r
track [expr {$cy - 0.92}] [list [sd mnp r] [sd mpd r]]
set vdd_y [pad mniso b]
track $vdd_y [concat [strips {dp0 dp1} l] [strips {dp0 dp1} r] [strips {mpd mpc} l]]
gates $vdd_y mniso
hrun m2 [centre mniso] [sd dp0 l] $vdd_y
track [expr {$cy + 0.46}] [sd mpc r] $col(vcasn)
gates [pad mpd t] {mpd mpc} $col(vbp)

# TAP ROW
taprow p 0.125 [expr {$well_x - 0.3}] $tap_y
taprow n [expr {$well_x + 0.25}] [expr {$p0 + 12.0 - 0.1}] $tap_y

# MOS CAPACITORS
# MNcap (20/10) is two 10/10 units over the nMOS half, MPcap (10/10) is over the pMOS half
# in the same well.
unit mncap0 n 10 10 [expr {$x0 + 5.5}] $cap_y
unit mncap1 n 10 10 [expr {$x0 + 16.5}] $cap_y
unit mpcap p 10 10 [expr {$p0 + 6.0}] $cap_y
foreach name {mncap0 mncap1 mpcap} { sink $name $tap_y }
gates [pad mncap0 b] {mncap0 mncap1} $col(vcasn)
gates [pad mpcap b] mpcap $col(vbp)
rect nwell $well_x [expr {$cy - 2.5}] [expr {$p0 + 12.1}] [expr {$cap_y + 5.5}]

# COLUMNS
foreach x [array names reach] {
    rect m3 [expr {$x - 0.2}] [expr {[::tcl::mathfunc::min {*}$reach($x)] - 0.2}] \
        [expr {$x + 0.2}] [expr {[::tcl::mathfunc::max {*}$reach($x)] + 0.2}]
}

# PORTS
foreach {name x y} [list vdd [centre dp1] $vdd_y vss [centre dn0] [expr {$cy - 1.84}] \
        ibias [expr {([sd mncas r] + [sd mniso l]) / 2.0}] $cy vbn [centre dn1] [pad mnref t] \
        vcasn [centre mpd] [expr {$cy + 0.46}] vbp [centre mncd] [expr {$cy - 0.92}]] {
    port_label $name m2 $x $y
}

# OUTPUT
select top cell
puts [format "csa_bias: %.2f um x %.2f um" {*}[lmap size [box size] { expr {$size * [cif scale out]} }]]
file mkdir build/gds
gds write build/gds/csa_bias.gds
quit -noprompt
