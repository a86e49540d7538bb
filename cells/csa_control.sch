v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=fold}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=vbp}
C {devices/opin.sym} -400 -500 0 0 {name=p6 lab=ctl}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MS
W=2.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -570 2 0 {name=l2 sig_type=std_logic lab=vcntl}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=vcntl}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {replica of M1: its L and current density at 1 uA} 90 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=MSN
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -470 2 0 {name=l5 sig_type=std_logic lab=vcntl}
C {devices/lab_pin.sym} 20 -410 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 -440 2 0 {name=l8 sig_type=std_logic lab=vss}
T {N unit, 1 uA sense current} 90 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=MP1
W=2
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -310 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l11 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 20 -280 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {0.65 uA pull-up from lbp sets the threshold current} 90 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MN1
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 -90 2 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l15 sig_type=std_logic lab=shifted}
C {devices/lab_pin.sym} 20 -120 2 0 {name=l16 sig_type=std_logic lab=vss}
T {with the follower, two VGS at the pull-up current set
the threshold, near 1.4 V for a ff turn-on near 50 C} 90 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MPH
W=1
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 10 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 70 2 0 {name=l18 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} -20 40 0 0 {name=l19 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 20 40 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {extra pull-up while idle, about 20 mV of
hysteresis in V_CNTL} 90 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPHS
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l21 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 20 230 2 0 {name=l22 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 200 0 0 {name=l23 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 200 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {hysteresis switch} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MP2
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -630 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -570 2 0 {name=l26 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l27 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1020 -600 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {long and narrow, small crowbar current} 1090 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -440 0 0 {name=MN2
W=0.42
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -470 2 0 {name=l29 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1020 -410 2 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l31 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1020 -440 2 0 {name=l32 sig_type=std_logic lab=vss}
T {long and narrow, small crowbar current} 1090 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -280 0 0 {name=MZP1
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -310 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -250 2 0 {name=l34 sig_type=std_logic lab=zq1}
C {devices/lab_pin.sym} 980 -280 0 0 {name=l35 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 1020 -280 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {four in series, about 9 nA pull-up of z} 1090 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -120 0 0 {name=MZP2
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -150 2 0 {name=l37 sig_type=std_logic lab=zq1}
C {devices/lab_pin.sym} 1020 -90 2 0 {name=l38 sig_type=std_logic lab=zq2}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l39 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 1020 -120 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 40 0 0 {name=MZP3
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 10 2 0 {name=l41 sig_type=std_logic lab=zq2}
C {devices/lab_pin.sym} 1020 70 2 0 {name=l42 sig_type=std_logic lab=zq3}
C {devices/lab_pin.sym} 980 40 0 0 {name=l43 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 1020 40 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MZP4
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 2 0 {name=l45 sig_type=std_logic lab=zq3}
C {devices/lab_pin.sym} 1020 230 2 0 {name=l46 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 980 200 0 0 {name=l47 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 1020 200 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 360 0 0 {name=MZPS
W=0.42
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 330 2 0 {name=l49 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1020 390 2 0 {name=l50 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 980 360 0 0 {name=l51 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1020 360 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {switch the starved currents onto z} 1090 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=MZNS
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 490 2 0 {name=l53 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1020 550 2 0 {name=l54 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 980 520 0 0 {name=l55 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1020 520 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 680 0 0 {name=MZN1
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 650 2 0 {name=l57 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1020 710 2 0 {name=l58 sig_type=std_logic lab=zm}
C {devices/lab_pin.sym} 980 680 0 0 {name=l59 sig_type=std_logic lab=lbn}
C {devices/lab_pin.sym} 1020 680 2 0 {name=l60 sig_type=std_logic lab=vss}
T {two in series, about 9 nA pull-down of z} 1090 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 840 0 0 {name=MZN2
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 810 2 0 {name=l61 sig_type=std_logic lab=zm}
C {devices/lab_pin.sym} 1020 870 2 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 840 0 0 {name=l63 sig_type=std_logic lab=lbn}
C {devices/lab_pin.sym} 1020 840 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=MCZ
W=80
L=2
nf=16
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -630 2 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -570 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l67 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 2020 -600 2 0 {name=l68 sig_type=std_logic lab=vdd}
T {1.3 pF to vdd: z follows vdd at power-up, and the
cap is depleted until z nears the switch threshold,
which shortens the dead time} 2090 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -440 0 0 {name=MF
W=1.2
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -470 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -410 2 0 {name=l70 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 1980 -440 0 0 {name=l71 sig_type=std_logic lab=lbf}
C {devices/lab_pin.sym} 2020 -440 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {narrow feed, about 0.3 uA, so the sink adds 1.9 uA;
a larger step lifts the fast corner past the gain spread limit} 2090 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -280 0 0 {name=MFS
W=4
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -310 2 0 {name=l73 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 2020 -250 2 0 {name=l74 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 1980 -280 0 0 {name=l75 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 2020 -280 2 0 {name=l76 sig_type=std_logic lab=vdd}
T {feed switch, same L as MCZ so the ramp falls where
the cap is inverted} 2090 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -120 0 0 {name=MD
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -150 2 0 {name=l77 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 2020 -90 2 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -120 0 0 {name=l79 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 2020 -120 2 0 {name=l80 sig_type=std_logic lab=vss}
T {N unit diode} 2090 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 40 0 0 {name=ML
W=0.5
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 10 2 0 {name=l81 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 2020 70 2 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 40 0 0 {name=l83 sig_type=std_logic lab=lbn}
C {devices/lab_pin.sym} 2020 40 2 0 {name=l84 sig_type=std_logic lab=vss}
T {16 nA leak holds ctl at 0 V while idle} 2090 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MK1
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 170 2 0 {name=l85 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2020 230 2 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l87 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 2020 200 2 0 {name=l88 sig_type=std_logic lab=vss}
T {four N units, 1.9 uA into fold at the feed above} 2090 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 360 0 0 {name=MK2
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 330 2 0 {name=l89 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2020 390 2 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 360 0 0 {name=l91 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 2020 360 2 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=MK3
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 490 2 0 {name=l93 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2020 550 2 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l95 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 2020 520 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 680 0 0 {name=MK4
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 650 2 0 {name=l97 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2020 710 2 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 680 0 0 {name=l99 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 2020 680 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNF
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 330 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 390 2 0 {name=l102 sig_type=std_logic lab=shifted}
C {devices/lab_pin.sym} -20 360 0 0 {name=l103 sig_type=std_logic lab=vcntl}
C {devices/lab_pin.sym} 20 360 2 0 {name=l104 sig_type=std_logic lab=vss}
T {follower, shifts V_CNTL down one VGS so MN1 pulls x to ground} 90 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNFS
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 490 2 0 {name=l105 sig_type=std_logic lab=shifted}
C {devices/lab_pin.sym} 20 550 2 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 520 0 0 {name=l107 sig_type=std_logic lab=lbn}
C {devices/lab_pin.sym} 20 520 2 0 {name=l108 sig_type=std_logic lab=vss}
T {N unit, 1 uA follower bias} 90 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 680 0 0 {name=MCC
W=20
L=12
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 650 2 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 710 2 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 680 0 0 {name=l111 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 2420 680 2 0 {name=l112 sig_type=std_logic lab=vss}
T {MOS capacitor on ctl, 2 pF, keeps the sink gate
quiet when csa_out swings with the loop open} 2490 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -600 0 0 {name=MBN
W=4
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -630 2 0 {name=l113 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 3020 -570 2 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l115 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3020 -600 2 0 {name=l116 sig_type=std_logic lab=vss}
T {unit N eight times as long, 0.2 uA, the control's one
tap on vbn besides MSN; its drain is a diode node, so
no swing of the latch reaches vbn} 3090 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -440 0 0 {name=MBPD
W=4
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -470 2 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -410 2 0 {name=l118 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 2980 -440 0 0 {name=l119 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 3020 -440 2 0 {name=l120 sig_type=std_logic lab=vdd}
T {unit P four times as long, so at 0.2 uA lbp sits at
the level of vbp within a few mV (a narrow P unit
would carry twice its share)} 3090 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -280 0 0 {name=MBP
W=4
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -310 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -250 2 0 {name=l122 sig_type=std_logic lab=lbn}
C {devices/lab_pin.sym} 2980 -280 0 0 {name=l123 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 3020 -280 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {same as MBPD, feeds the local N diode} 3090 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -120 0 0 {name=MBND
W=4
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -150 2 0 {name=l125 sig_type=std_logic lab=lbn}
C {devices/lab_pin.sym} 3020 -90 2 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 -120 0 0 {name=l127 sig_type=std_logic lab=lbn}
C {devices/lab_pin.sym} 3020 -120 2 0 {name=l128 sig_type=std_logic lab=vss}
T {same as MBN as a diode, so lbn copies vbn} 3090 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 40 0 0 {name=MCP
W=10
L=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 10 2 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 70 2 0 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 40 0 0 {name=l131 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 3020 40 2 0 {name=l132 sig_type=std_logic lab=vdd}
T {MOS capacitor, 0.85 pF, takes the latch's kicks on lbp} 3090 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MCN
W=10
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 170 2 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 230 2 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l135 sig_type=std_logic lab=lbn}
C {devices/lab_pin.sym} 3020 200 2 0 {name=l136 sig_type=std_logic lab=vss}
T {MOS capacitor, 0.85 pF, takes the kicks of z and ctl on lbn} 3090 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -600 0 0 {name=MBNF
W=4
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -630 2 0 {name=l1200 sig_type=std_logic lab=lbf}
C {devices/lab_pin.sym} 3420 -570 2 0 {name=l1201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 -600 0 0 {name=l1202 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3420 -600 2 0 {name=l1203 sig_type=std_logic lab=vss}
T {same as MBN, feeds the diode of the ctl feed's own bias} 3490 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -440 0 0 {name=MBPF
W=4
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -470 2 0 {name=l1204 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 -410 2 0 {name=l1205 sig_type=std_logic lab=lbf}
C {devices/lab_pin.sym} 3380 -440 0 0 {name=l1206 sig_type=std_logic lab=lbf}
C {devices/lab_pin.sym} 3420 -440 2 0 {name=l1207 sig_type=std_logic lab=vdd}
T {same as MBPD, so the feed's bias lbf sees none of the latch's kicks on lbp} 3490 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 40 0 0 {name=MCPF
W=10
L=10
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 10 2 0 {name=l1208 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 70 2 0 {name=l1209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 40 0 0 {name=l1210 sig_type=std_logic lab=lbf}
C {devices/lab_pin.sym} 3420 40 2 0 {name=l1211 sig_type=std_logic lab=vdd}
T {MOS capacitor, 0.85 pF on lbf} 3490 20 0 0 0.2 0.2 {}
