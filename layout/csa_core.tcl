# DEVICE SIZES
set m1_w 20.0  ; set m1_l 0.15 ; set m1_nf 4
set mr1_w 10.0 ; set mr1_nf 2                  ;# MR1, same length as M1
set m0_w 40.0  ; set m0_l 8.0  ; set m0_nf 10
set mr0_w 20.0 ; set mr0_nf 5                  ;# MR0, same length as M0
set m2_w 8.0   ; set m2_l 1.0  ; set m2_nf 2
set mr2_w 4.0  ; set mr2_nf 1                  ;# MR2, same length as M2
set m3_w 8.0   ; set m3_l 2.0  ; set m3_nf 2
set mr3_w 4.0  ; set mr3_nf 1                  ;# MR3, same length as M3
set mr_w 0.42 ; set mr_l 10.0
set mc_w 10.0 ; set mc_l 10.0                  ;# MC and MRC
set ms_w 4.0  ; set ms_l 8.0  ; set mrb_l 2.0  ;# MS and MRB share one strip
set mpb_w 1.0 ; set mpb_l 8.0
set sw_w 2.0  ; set sw_l 2.0  ; set sw_count 4  ;# MS1 to MS4, beside the M2 strip
set mf_w 0.42 ; set mf_l 4.0  ; set md_count 20
set tap_w 4.0 ; set tap_l 2.0 ; set mtp_count 5 ; set mtn_count 10
set mps_l 2.0                                  ;# MPS, in the MTP strip
set cf_side 1.51
set dummy_l 1.0                                ;# end dummies of the long-channel arrays

# LAYOUT RULES
set sd 0.40        ;# contacted source or drain
set su 0.30        ;# node between series gates
set gap_diff 0.30
set endcap 0.13
set bar_gap 0.35
set bar_h 0.37
set row_gap 0.30
set core_left 0.80

# PRIMITIVES
proc grid {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc mcon {x y} {
    square li $x $y 0.17
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    square mcon $x $y 0.17
}

proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.37
    square m3 $x $y 0.38
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.50
    square m4 $x $y 0.40
    square via3 $x $y 0.32
}

proc hwire {layer x1 x2 y {w 0.30}} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.30}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc lmin {values} { lindex [lsort -real $values] 0 }
proc lmax {values} { lindex [lsort -real $values] end }

# TRANSISTOR STRIP
# Items, left to right:
#   c NET ?t|b|to Y?    contacted diffusion, optionally tied by li to a bar or run to y
#   u ?LEN?             uncontacted diffusion, by default a node between series gates
#   g L NET t|b         gate, contacted on the top or bottom bar
#   d L t|b l|r         dummy, tied to the contact on its left or right
#   n L                 dummy poly without a head
#   x                   diffusion break
proc strip {name kind x0 y0 w items} {
    global sd su gap_diff endcap bar_gap bar_h strips bar_contacts
    if {$kind eq "n"} { set diff ndiff ; set dc ndc } else { set diff pdiff ; set dc pdc }
    set y1 [expr {$y0 + $w}]
    set bar_y(t) [expr {$y1 + $bar_gap + $bar_h / 2.0}]
    set bar_y(b) [expr {$y0 - $bar_gap - $bar_h / 2.0}]
    set x $x0
    set seg $x0
    set contacts {}
    set gates {}
    set dummies {}
    foreach item $items {
        switch [lindex $item 0] {
            c {
                lappend contacts [list [lindex $item 1] [expr {$x + $sd / 2.0}] [lrange $item 2 end]]
                set x [expr {$x + $sd}]
            }
            u {
                set len [expr {[llength $item] > 1 ? [lindex $item 1] : $su}]
                set x [expr {$x + $len}]
            }
            g {
                lassign $item - len net side
                lappend gates [list $net $side $x [expr {$x + $len}]]
                set x [expr {$x + $len}]
            }
            d - n {
                lassign $item kind_d len side tie
                if {$kind_d eq "n"} { set side n ; set tie n }
                lappend dummies [list $side $tie $x [expr {$x + $len}] [llength $contacts]]
                set x [expr {$x + $len}]
            }
            x {
                rect $diff $seg $y0 $x $y1
                set x [expr {$x + $gap_diff}]
                set seg $x
            }
        }
    }
    rect $diff $seg $y0 $x $y1

    # gates
    foreach gate $gates {
        lassign $gate net side xa xb
        set lo [expr {$side eq "b" ? $y0 - $bar_gap - $bar_h : $y0 - $endcap}]
        set hi [expr {$side eq "t" ? $y1 + $bar_gap + $bar_h : $y1 + $endcap}]
        rect poly $xa $lo $xb $hi
    }

    # contacts and their li
    foreach contact $contacts {
        lassign $contact net xc ext
        rect $dc [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y1 - 0.06}]
        set lo [expr {$y0 - 0.02}]
        set hi [expr {$y1 + 0.02}]
        switch [lindex $ext 0] {
            t { set hi [expr {$bar_y(t) + 0.085}] }
            b { set lo [expr {$bar_y(b) - 0.085}] }
            to {
                set target [lindex $ext 1]
                if {$target > $hi} { set hi $target } else { set lo $target }
            }
        }
        rect li [expr {$xc - 0.085}] $lo [expr {$xc + 0.085}] $hi
    }

    # bars with one poly contact per gate
    foreach side {t b} {
        set xs {}
        set spans {}
        foreach gate $gates {
            lassign $gate net s xa xb
            if {$s ne $side} continue
            lappend xs [expr {($xa + $xb) / 2.0}]
            lappend spans $xa $xb
        }
        set strips($name,pcs,$side) $xs
        set strips($name,bar,$side) $bar_y($side)
        if {$xs eq ""} continue
        set yb $bar_y($side)
        rect poly [expr {[lmin $spans] - 0.10}] [expr {$yb - $bar_h / 2.0}] \
            [expr {[lmax $spans] + 0.10}] [expr {$yb + $bar_h / 2.0}]
        set li_xs $xs
        foreach contact $contacts {
            if {[lindex $contact 2] eq $side} { lappend li_xs [lindex $contact 1] }
        }
        rect li [expr {[lmin $li_xs] - 0.165}] [expr {$yb - 0.085}] \
            [expr {[lmax $li_xs] + 0.165}] [expr {$yb + 0.085}]
        # Where the bars of two rows merge, a gate beside a contact of the other row is left
        # to the merged bar, since two contacts there would break the mcon spacing.
        set key [grid $yb]
        if {![info exists bar_contacts($key)]} { set bar_contacts($key) {} }
        foreach xc $xs {
            set near 0
            foreach other $bar_contacts($key) {
                if {abs($other - $xc) < 0.6} { set near 1 }
            }
            if {$near} continue
            square pc $xc $yb 0.17
            mcon $xc $yb
            lappend bar_contacts($key) $xc
        }
    }

    # dummies
    foreach dummy $dummies {
        lassign $dummy side tie xa xb index
        set xc [expr {($xa + $xb) / 2.0}]
        if {$side eq "n"} {
            rect poly $xa [expr {$y0 - $endcap}] $xb [expr {$y1 + $endcap}]
            continue
        }
        set yb $bar_y($side)
        set half [expr {max(($xb - $xa) / 2.0, 0.135)}]
        if {$side eq "t"} {
            rect poly $xa [expr {$y0 - $endcap}] $xb $yb
            set edge [expr {$y1 + 0.02}]
        } else {
            rect poly $xa $yb $xb [expr {$y1 + $endcap}]
            set edge [expr {$y0 - 0.02}]
        }
        rect poly [expr {$xc - $half}] [expr {$yb - $bar_h / 2.0}] [expr {$xc + $half}] [expr {$yb + $bar_h / 2.0}]
        square pc $xc $yb 0.17
        set neighbour [expr {$tie eq "l" ? $index - 1 : $index}]
        set xt [lindex $contacts $neighbour 1]
        rect li [expr {min($xt, $xc) - 0.165}] [expr {$yb - 0.085}] [expr {max($xt, $xc) + 0.165}] [expr {$yb + 0.085}]
        rect li [expr {$xt - 0.085}] $edge [expr {$xt + 0.085}] $yb
    }

    set strips($name,x0) $x0
    set strips($name,x1) $x
    set strips($name,y0) $y0
    set strips($name,w) $w
    set strips($name,contacts) $contacts
    return $x
}

# Width of an item list, as strip would draw it.
proc span {items} {
    global sd su gap_diff
    set width 0.0
    foreach item $items {
        switch [lindex $item 0] {
            c { set width [expr {$width + $sd}] }
            u { set width [expr {$width + ([llength $item] > 1 ? [lindex $item 1] : $su)}] }
            g - d - n { set width [expr {$width + [lindex $item 1]}] }
            x { set width [expr {$width + $gap_diff}] }
        }
    }
    return $width
}

proc contact_xs {name net} {
    global strips
    set xs {}
    foreach contact $strips($name,contacts) {
        if {[lindex $contact 0] eq $net} { lappend xs [lindex $contact 1] }
    }
    return $xs
}

# Source and drain track over a strip, with via1 drops to the buses.
proc track {name net offset {vias {}} {mcons {}}} {
    global strips
    set y [expr {$strips($name,y0) + $offset}]
    set xs [concat [contact_xs $name $net] $mcons]
    set all [concat $xs $vias]
    hwire m1 [expr {[lmin $all] - 0.16}] [expr {[lmax $all] + 0.16}] $y
    foreach x $xs { mcon $x $y }
    foreach x $vias { via1 $x $y }
    return $y
}

# Gate track over a bar.
proc gtrack {name side {vias {}} {reach {}}} {
    global strips
    set y $strips($name,bar,$side)
    set all [concat $strips($name,pcs,$side) $vias $reach]
    hwire m1 [expr {[lmin $all] - 0.16}] [expr {[lmax $all] + 0.16}] $y
    foreach x $vias { via1 $x $y }
    return $y
}

proc bar_y {name side} { global strips ; return $strips($name,bar,$side) }
proc top {name} { global strips ; expr {$strips($name,y0) + $strips($name,w)} }

# Tap strip, p or n, with a contact run and li over it.
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set layer psd ; set cut psc } else { set layer nsd ; set cut nsc }
    rect $layer $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $cut [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
        rect li [expr {$x1 + 0.04}] [expr {$yc - 0.085}] [expr {$x2 - 0.04}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $cut [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
        rect li [expr {$xc - 0.085}] [expr {$y1 + 0.04}] [expr {$xc + 0.085}] [expr {$y2 - 0.04}]
    }
}

proc port_label {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# CELL
file delete build/gds/csa_core.gds
drc off
cellname rename (UNNAMED) csa_core
snap internal

set pitch_bar [expr {$bar_gap + $bar_h}]
set m0_f [expr {$m0_w / $m0_nf}]
set m1_f [expr {$m1_w / $m1_nf}]
set m2_f [expr {$m2_w / $m2_nf}]
set m3_f [expr {$m3_w / $m3_nf}]

# Each replica device shares a strip with its main device, so their fingers must be equally wide.
foreach {main replica} {m0 mr0 m1 mr1 m2 mr2 m3 mr3} {
    set main_f [expr {[set ${main}_w] / [set ${main}_nf]}]
    set replica_f [expr {[set ${replica}_w] / [set ${replica}_nf]}]
    if {abs($main_f - $replica_f) > 0.001} {
        puts "csa_core: [string toupper $replica] fingers are $replica_f um wide, [string toupper $main] fingers $main_f um"
        quit -noprompt
    }
}

# INPUT PAIR SINK ARRAY
# M0 (A) and MR0 (B) in five rows, from the bottom B AA, AA B, A B A, B AA, AA B, which is
# symmetric about the array's centre. The single-break rows are padded at both ends to the
# width of the A B A row, so that every row has the same centre and the dummy columns line up.
# Rows alternate their bars so that each bar between two rows serves one gate net. This
# pattern is drawn for nf = 10 (M0) and nf = 5 (MR0).
set tap_h 0.34
set y_tap_bottom [expr {$tap_h / 2.0}]
set y [expr {$tap_h + 0.15 + $pitch_bar}]
set pad [list u [expr {($sd + $gap_diff) / 2.0}]]
set dummy [list n $dummy_l]
set m0_rows 0
foreach pattern {BAA AAB ABA BAA AAB} {
    if {$m0_rows % 2 == 0} {
        set a_side b ; set b_side t
    } else {
        set a_side t ; set b_side b
    }
    set ga [list g $m0_l vbnf $a_side]
    set gb [list g $m0_l vsink $b_side]
    switch $pattern {
        BAA { set core [list $pad {c vss} $gb {c rfold} x {c vss} $ga {c fold} $ga {c vss} $pad] }
        AAB { set core [list $pad {c vss} $ga {c fold} $ga {c vss} x {c rfold} $gb {c vss} $pad] }
        ABA { set core [list {c vss} $ga {c fold} x {c rfold} $gb {c vss} x {c fold} $ga {c vss}] }
    }
    set items [concat [list {c vss} $dummy] $core [list $dummy {c vss}]]
    set array_right [strip sink$m0_rows n $core_left $y $m0_f $items]
    set y [expr {$y + $m0_f + 2 * $bar_gap + $bar_h}]
    incr m0_rows
}
set sink_top [expr {[top sink[expr {$m0_rows - 1}]] + $pitch_bar}]

# dummy columns run through every row and tie to vss at the top
set last sink[expr {$m0_rows - 1}]
foreach {xd xt} [list [expr {$core_left + $sd}] [expr {$core_left + $sd / 2.0}] \
        [expr {$array_right - $sd - $dummy_l}] [expr {$array_right - $sd / 2.0}]] {
    rect poly $xd [expr {$strips(sink0,y0) - $endcap}] [expr {$xd + $dummy_l}] [bar_y $last t]
    set xc [expr {$xd + $dummy_l / 2.0}]
    set yb [bar_y $last t]
    rect poly [expr {$xc - 0.2}] [expr {$yb - $bar_h / 2.0}] [expr {$xc + 0.2}] [expr {$yb + $bar_h / 2.0}]
    square pc $xc $yb 0.17
    rect li [expr {min($xt, $xc) - 0.165}] [expr {$yb - 0.085}] [expr {max($xt, $xc) + 0.165}] [expr {$yb + 0.085}]
    rect li [expr {$xt - 0.085}] [top $last] [expr {$xt + 0.085}] $yb
}

# RATIO TAP AND GATE FILTER ROW
set y_tap_middle [expr {$sink_top + 0.15 + $tap_h / 2.0}]
set y0 [expr {$y_tap_middle + $tap_h / 2.0 + 0.15 + $pitch_bar}]
set items [list {c vgf}]
for {set i 1} {$i <= $mtn_count} {incr i} {
    lappend items [list g $tap_l tapn t]
    if {$i < $mtn_count} { lappend items u }
}
lappend items {c vss} [list g $tap_l tapn t] {c tapn t}
set x [strip ntap n $core_left $y0 $tap_w $items]
set x [strip filter n [expr {$x + $gap_diff}] $y0 $ms_w \
    [list {c vss} [list g $ms_l vsink b] {c vsink b} [list g $mrb_l vfg t] {c vfg t}]]
set right_edge [expr {$x + 1.5}]

# CASCODE ROW
# M2 sits just right of the switches, so that its out contact is next to the out column.
set y0 [expr {[top ntap] + $pitch_bar + $row_gap + $pitch_bar}]
set items {}
for {set i 0} {$i < $sw_count} {incr i} {
    lappend items [expr {$i % 2 == 0 ? "c rfold" : "c vss"}] [list g $sw_l ctl b]
}
lappend items {c rfold}
set x [strip switch n $core_left $y0 $sw_w $items]
set items [list {c fold}]
for {set i 0} {$i < $m2_nf} {incr i} {
    lappend items [list g $m2_l vcasn t] [expr {$i % 2 == 0 ? "c out" : "c fold"}]
}
lappend items x {c rfold}
for {set i 0} {$i < $mr2_nf} {incr i} {
    lappend items [list g $m2_l vcasn t] [expr {$i % 2 == 0 ? "c rin" : "c rfold"}]
}
set x [strip cascode n [expr {$x + $gap_diff}] $y0 $m2_f $items]
set x [strip mr n [expr {$x + $gap_diff}] $y0 $mr_w [list {c vsink} [list g $mr_l vfg t] {c vbnf}]]
set mc_left [expr {$x + $gap_diff}]
set x [strip mc n $mc_left $y0 $mc_w [list {c vss} [list g $mc_l vbnf t] {c vss}]]
set right_edge [expr {max($right_edge, $x + 0.7)}]
set y_mrc [expr {[bar_y mc t] + $bar_h / 2.0 + 0.21 + $endcap + 0.02}]
strip mrc n $mc_left $y_mrc $mc_w [list {c vss} [list g $mc_l rin t] {c vss}]

# PMOS BIAS ROW
set y_pa [expr {[top cascode] + $pitch_bar + 0.83}]
set items [list {c vsink} [list g $mps_l vbp t] {c vdd}]
for {set i 1} {$i <= $mtp_count} {incr i} {
    lappend items [list g $tap_l vbp t]
    if {$i < $mtp_count} { lappend items u }
}
lappend items {c tapn}
set x [strip ptap p $core_left $y_pa $tap_w $items]
set x [strip mpb p [expr {$x + $gap_diff}] [expr {$y_pa + $tap_w - $mpb_w}] $mpb_w \
    [list {c vdd} [list g $mpb_l vbp t] {c vfg}]]
set pvdd_right $x
set vdd_tap_y [expr {$y_pa - 0.48}]
tap n $core_left [expr {$vdd_tap_y - 0.17}] $pvdd_right [expr {$vdd_tap_y + 0.17}]

# INPUT AND REPLICA ROW
set y_pb [expr {$y_pa + $tap_w + 2 * $pitch_bar + $row_gap}]

# FEEDBACK DIODE ARRAY
# Four rows of MD units around MF, two above and two below. The pairs share their rin tap,
# and MF's gate poly joins the two inner vgf bars.
set per_row [expr {$md_count / 4}]
proc md_items {per_row mf_l dummy_l bar_side tap_y} {
    set items [list [list c rin to $tap_y] [list d $dummy_l $bar_side l] [list c rin to $tap_y]]
    for {set i 1} {$i <= $per_row} {incr i} {
        lappend items [list g $mf_l vgf $bar_side]
        if {$i % 2 == 1} {
            lappend items [list c vgf $bar_side]
        } else {
            lappend items [list c rin to $tap_y]
        }
    }
    if {$per_row % 2 == 1} { lappend items x [list c rin to $tap_y] }
    lappend items [list d $dummy_l $bar_side r] [list c rin to $tap_y]
    return $items
}
set y_l2 [expr {$y_pb + $m1_f + 0.18 + 1.27 + 0.30 + 0.18}]
set y_ltap [expr {$y_l2 + $mf_w + 0.27 + $tap_h / 2.0}]
set y_l1 [expr {$y_ltap + $tap_h / 2.0 + 0.27}]
set y_mfw [expr {$y_l1 + $mf_w + 0.18 + 1.27}]
set y_mf [expr {$y_mfw + 0.21}]
set y_u1 [expr {$y_mfw + 0.84 + 1.27 + 0.18}]
set y_utap [expr {$y_u1 + $mf_w + 0.27 + $tap_h / 2.0}]
set y_u2 [expr {$y_utap + $tap_h / 2.0 + 0.27}]
set md_right [strip l2 p $core_left $y_l2 $mf_w [md_items $per_row $mf_l $dummy_l b $y_ltap]]
strip l1 p $core_left $y_l1 $mf_w [md_items $per_row $mf_l $dummy_l t $y_ltap]
strip u1 p $core_left $y_u1 $mf_w [md_items $per_row $mf_l $dummy_l b $y_utap]
strip u2 p $core_left $y_u2 $mf_w [md_items $per_row $mf_l $dummy_l t $y_utap]
tap n $core_left [expr {$y_ltap - $tap_h / 2.0}] $md_right [expr {$y_ltap + $tap_h / 2.0}]
tap n $core_left [expr {$y_utap - $tap_h / 2.0}] $md_right [expr {$y_utap + $tap_h / 2.0}]
rect nwell [expr {$core_left - 0.18}] [expr {$y_l2 - 0.18}] [expr {$md_right + 0.18}] [expr {$y_l1 + $mf_w + 0.18}]
rect nwell [expr {$core_left - 0.18}] [expr {$y_u1 - 0.18}] [expr {$md_right + 0.18}] [expr {$y_u2 + $mf_w + 0.18}]

# MF, drain on the left towards Cf, source and well tap on the right
set mid [expr {([lmin $strips(l1,pcs,t)] + [lmax $strips(l1,pcs,t)]) / 2.0}]
set mf_x1 [expr {$mid - $mf_l / 2.0}]
set mf_x2 [expr {$mid + $mf_l / 2.0}]
set mf_d [expr {$mf_x1 - $sd / 2.0}]
set mf_s [expr {$mf_x2 + $sd / 2.0}]
set mf_tap [expr {$mf_x2 + $sd + $gap_diff + 0.2}]

# INPUT AND REPLICA STRIPS
# M3 (A) and MR3 (B) as A B A, M1 (A) and MR1 (B) as B AAAA B, both with end dummies. These
# patterns are drawn for nf = 2 (M3), 1 (MR3), 4 (M1) and 2 (MR1). The load strip is placed
# with its right out contact at MF's drain, under the out column, and the input devices sit
# in the middle of their strip, so that out and fold have short tracks.
set ga [list g $m3_l vbp t]
set items [list {c vdd} [list d $dummy_l t l] {c vdd} $ga {c out} x {c rin} $ga {c vdd} x \
    {c out} $ga {c vdd} [list d $dummy_l t r] {c vdd}]
set load_x [expr {$mf_d + $sd / 2.0 - [span [lrange $items 0 end-4]]}]
set x [strip load p $load_x [expr {$y_pb + $m1_f - $m3_f}] $m3_f $items]
set ga [list g $m1_l in t]
set gb [list g $m1_l rin b]
set items [list {c vdd} [list d $m1_l t l] {c vdd} x {c rfold} $gb {c vdd} $ga {c fold} $ga {c vdd} \
    $ga {c fold} $ga {c vdd} $gb {c rfold} x {c vdd} [list d $m1_l t r] {c vdd}]
set x [strip input p [expr {$x + $gap_diff}] $y_pb $m1_f $items]
set pvdd_right [expr {max($pvdd_right, $x)}]
rect nwell [expr {$core_left - 0.18}] [expr {$vdd_tap_y - 0.17 - 0.18}] \
    [expr {$pvdd_right + 0.18}] [expr {$y_pb + $m1_f + 0.18}]

# BUSES
# Vertical met2 columns, one per net that leaves its block, each placed beside the contact
# or gap that anchors it.
set bus(out) $mf_d
set bus(in) [expr {$mf_tap + 0.3}]
set bus(vgf) [expr {$core_left + 0.8}]
set bus(vbp) [expr {[lindex $strips(load,pcs,t) 0] + 0.4}]
set bus(tapn) [expr {[contact_xs ptap tapn] - 0.4}]
set bus(vdd) [expr {($strips(ptap,x1) + $strips(mpb,x0)) / 2.0}]
set bus(fold) [lindex [contact_xs sink0 fold] 0]
set bus(rfold) [expr {$bus(fold) + 2.3}]
set bus(vsink) [expr {$bus(rfold) + 0.6}]
set bus(vfg) [expr {[contact_xs mpb vfg] + 0.5}]
set bus(vbnf) [expr {[contact_xs mr vbnf] - 0.4}]
set bus(rin) [expr {($bus(vfg) + $bus(vbnf)) / 2.0}]
set previous {}
foreach {x net} [lsort -real -stride 2 [lreverse [array get bus]]] {
    if {$previous ne "" && $x - [lindex $previous 0] < 0.6} {
        puts "csa_core: buses [lindex $previous 1] and $net are closer than 0.6 um"
        quit -noprompt
    }
    set previous [list $x $net]
}

# MF device and its in tap
rect pdiff [expr {$mf_x1 - $sd}] [expr {$y_mf}] [expr {$mf_x2 + $sd}] [expr {$y_mf + $mf_w}]
rect poly $mf_x1 [expr {[bar_y l1 t] - $bar_h / 2.0}] $mf_x2 [expr {[bar_y u1 b] + $bar_h / 2.0}]
set y_mfc [expr {$y_mf + $mf_w / 2.0}]
foreach xc [list $mf_d $mf_s] {
    rect pdc [expr {$xc - 0.085}] [expr {$y_mf + 0.06}] [expr {$xc + 0.085}] [expr {$y_mf + $mf_w - 0.06}]
    rect li [expr {$xc - 0.085}] [expr {$y_mf - 0.02}] [expr {$xc + 0.085}] [expr {$y_mf + $mf_w + 0.02}]
}
rect nsd [expr {$mf_tap - 0.2}] $y_mf [expr {$mf_tap + 0.2}] [expr {$y_mf + $mf_w}]
rect nsc [expr {$mf_tap - 0.085}] [expr {$y_mfc - 0.085}] [expr {$mf_tap + 0.085}] [expr {$y_mfc + 0.085}]
rect li [expr {$mf_tap - 0.085}] [expr {$y_mfc - 0.165}] [expr {$mf_tap + 0.085}] [expr {$y_mfc + 0.165}]
rect li $mf_s [expr {$y_mfc - 0.085}] $mf_tap [expr {$y_mfc + 0.085}]
rect nwell [expr {$mf_x1 - $sd - 0.18}] $y_mfw [expr {$mf_tap + 0.2 + 0.18}] [expr {$y_mfw + 0.84}]

# FEEDBACK CAPACITOR
# Top plate (capm, met4) on in, bottom plate (met3) on out. The in stack must sit 1.34 um
# from capm, so met4 carries in over MF to the bus. One mimcc in the corner keeps met4 off
# the bottom plate, since Magic counts met4 over met3 as in to out coupling.
set cf_x [expr {$mf_d - 2.3}]           ;# 1.34 um from capm to the met3 out column
set cf_h [expr {$cf_side / 2.0}]
rect m3 [expr {$cf_x - $cf_h - 0.14}] [expr {$y_mfc - $cf_h - 0.14}] [expr {$cf_x + $cf_h + 0.14}] [expr {$y_mfc + $cf_h + 0.14}]
rect m3 [expr {$cf_x + $cf_h}] [expr {$y_mfc - 0.19}] [expr {$mf_d + 0.19}] [expr {$y_mfc + 0.19}]
rect mimcap [expr {$cf_x - $cf_h}] [expr {$y_mfc - $cf_h}] [expr {$cf_x + $cf_h}] [expr {$y_mfc + $cf_h}]
set cc_x [expr {$cf_x + $cf_h - 0.08 - 0.17}]
set cc_y [expr {$y_mfc + $cf_h - 0.08 - 0.17}]
square mimcc $cc_x $cc_y 0.34
square m4 $cc_x $cc_y 0.36
set y_arm [expr {$y_mfc + 1.3}]          ;# a higher arm couples less to out
vwire m4 $cc_x $cc_y [expr {$y_arm + 0.15}] 0.36
hwire m4 [expr {$cc_x - 0.18}] [expr {$bus(in) + 0.2}] $y_arm
via3 $bus(in) $y_arm
via2 $bus(in) $y_arm
mcon $mf_d $y_mfc
via1 $mf_d $y_mfc
via2 $mf_d $y_mfc
mcon $mf_tap $y_mfc
hwire m1 $mf_tap $bus(in) $y_mfc
via1 $bus(in) $y_mfc

# SUBSTRATE TAPS AND VSS RAILS
set core_top [expr {[bar_y u2 t] + $bar_h / 2.0 + 0.3}]
set right_edge [expr {max($right_edge, $array_right + 0.7)}]
set tap_l_x 0.2
set tap_r_x [expr {$right_edge - 0.2}]
tap p 0 0 0.4 $core_top
tap p [expr {$right_edge - 0.4}] 0 $right_edge $core_top
foreach y_tap [list $y_tap_bottom $y_tap_middle] {
    tap p 0 [expr {$y_tap - $tap_h / 2.0}] $right_edge [expr {$y_tap + $tap_h / 2.0}]
    hwire m1 0.05 [expr {$right_edge - 0.05}] $y_tap
    foreach x [list $tap_l_x [expr {$right_edge / 2.0}] $tap_r_x] { mcon $x $y_tap }
    foreach x [list $tap_l_x $tap_r_x] { via1 $x $y_tap }
}
vwire m2 $tap_l_x 0 $core_top
vwire m2 $tap_r_x 0 $core_top
set edges [list $tap_l_x $tap_r_x]

# ROUTING, SINK ARRAY
for {set row 0} {$row < $m0_rows} {incr row} {
    track sink$row vss 2.0 $edges $edges
    track sink$row fold 0.7 [list $bus(fold)] [list]
    track sink$row rfold 3.3 [list $bus(rfold)] [list]
}
for {set row 0} {$row < $m0_rows} {incr row} {
    if {$row % 2 == 0} { set a b ; set b t } else { set a t ; set b b }
    gtrack sink$row $a [list $bus(vbnf)]
    gtrack sink$row $b [list $bus(vsink)]
}

# ROUTING, RATIO TAP AND GATE FILTER
track ntap vgf 0.7 [list $bus(vgf)]
track ntap vss 1.5 $edges $edges
track filter vss 1.5
gtrack ntap t [list $bus(tapn)]
track filter vsink 0.7 [list $bus(vsink)]
gtrack filter b [list $bus(vsink)]
track filter vfg 3.3 [list $bus(vfg)]
gtrack filter t

# ROUTING, CASCODE ROW
track switch vss 0.5 [list $tap_l_x] [list $tap_l_x]
track switch rfold 1.5 [list $bus(rfold)] [contact_xs cascode rfold]
track cascode rin 2.2 [list $bus(rin)]
track cascode fold 2.9 [list $bus(fold)]
set y_out1 [track cascode out 3.6 [list $bus(out)]]
set y_vcasn [gtrack cascode t]
set y_ctl [gtrack switch b]
track mr vsink [expr {$mr_w / 2.0}] [list $bus(vsink)]
track mr vbnf [expr {$mr_w / 2.0}] [list $bus(vbnf)]
gtrack mr t [list $bus(vfg)]
track mc vss [expr {$mc_w / 2.0}] [list $tap_r_x] [list $tap_r_x]
gtrack mc t [list $bus(vbnf)]
track mrc vss [expr {$mc_w / 2.0}] [list $tap_r_x] [list $tap_r_x]
gtrack mrc t [list $bus(rin)]

# ROUTING, PMOS ROWS
track ptap vsink 0.7 [list $bus(vsink)]
track ptap vdd 2.0 [list $bus(vdd)]
track ptap tapn 2.7 [list $bus(tapn)]
track mpb vdd 0.5 [list $bus(vdd)]
track mpb vfg 0.5 [list $bus(vfg)]
set y_vbp [gtrack ptap t [list $bus(vbp)] [list $strips(mpb,x1)]]
hwire m1 $core_left $pvdd_right $vdd_tap_y
foreach x [list [expr {$core_left + 0.3}] [expr {$pvdd_right - 0.3}] $bus(vdd)] { mcon $x $vdd_tap_y }
via1 $bus(vdd) $vdd_tap_y
track load rin 0.7 [list $bus(rin)]
set y_out2 [track load out 2.0 [list $bus(out)]]
track load vdd 3.3 [list $bus(vdd)]
set y_vbp2 [gtrack load t [list $bus(vbp)]]
track input vdd 0.8 [list $bus(vdd)]
track input fold 2.5 [list $bus(fold)]
track input rfold 4.2 [list $bus(rfold)]
set y_in [gtrack input t [list $bus(in)]]
gtrack input b [list $bus(rin)]

# ROUTING, DIODE ARRAY
foreach row {l2 l1 u1 u2} side {b t b t} {
    gtrack $row $side [list $bus(vgf)]
}
foreach y_tap [list $y_ltap $y_utap] {
    hwire m1 [expr {$core_left + 0.14}] [expr {$md_right - 0.14}] $y_tap
    foreach x [list [expr {$core_left + 0.3}] [expr {$md_right - 0.3}]] { mcon $x $y_tap }
    via1 $bus(rin) $y_tap
}

# BUS COLUMNS
proc column {net y1 y2} {
    global bus
    vwire m2 $bus($net) [expr {$y1 - 0.16}] [expr {$y2 + 0.16}]
}
column vbnf [bar_y sink0 b] [bar_y mc t]
column vsink [bar_y sink1 b] [expr {$y_pa + 0.7}]
column fold [expr {$strips(sink0,y0) + 0.7}] [expr {$y_pb + 2.5}]
column rfold [expr {$strips(sink0,y0) + 3.3}] [expr {$y_pb + 4.2}]
column vgf [expr {$strips(ntap,y0) + 0.7}] [bar_y u2 t]
column tapn [bar_y ntap t] [expr {$y_pa + 2.7}]
column vfg [expr {$strips(filter,y0) + 3.3}] [expr {$strips(mpb,y0) + 0.5}]
column rin [expr {$strips(cascode,y0) + 2.2}] $y_utap
column vdd $vdd_tap_y [expr {$strips(load,y0) + 3.3}]
column in $y_in $y_arm

# Above the load strip the out column runs on met3, where it couples less to in (0.15 fF
# extracted, against 0.18 fF on met2). Further down met2 is kept, since met3 there would see
# more of the substrate.
column out $y_out1 $y_out2
via2 $bus(out) $y_out2
vwire m3 $bus(out) $y_out2 [expr {$y_mfc + 0.19}]
column vbp $y_vbp $y_vbp2

# PORTS
port_label vdd m2 $bus(vdd) [expr {$vdd_tap_y + 1.0}]
port_label vss m2 $tap_l_x 1.0
port_label in m2 $bus(in) [expr {$y_in + 0.5}]
port_label out m2 $bus(out) [expr {$strips(cascode,y0) + 4.5}]
port_label fold m2 $bus(fold) [expr {$sink_top + 1.0}]
port_label vcasn m1 [expr {[lindex $strips(cascode,pcs,t) 0] + 0.3}] $y_vcasn
port_label vbp m2 $bus(vbp) [expr {$y_vbp + 0.5}]
port_label ctl m1 [expr {[lindex $strips(switch,pcs,b) 0] + 0.3}] $y_ctl

# OUTPUT
set core_width [grid $right_edge]
set core_height [grid $core_top]
puts "csa_core: $core_width um x $core_height um"
file mkdir build/gds
gds write build/gds/csa_core.gds
quit -noprompt
