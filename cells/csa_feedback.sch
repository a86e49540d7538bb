v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -980 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 -960 0 0 {name=p3 lab=in}
C {devices/iopin.sym} 0 -940 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 0 -920 0 0 {name=p5 lab=vsink}
C {devices/ipin.sym} 0 -900 0 0 {name=p6 lab=vcasn}
C {devices/ipin.sym} 0 -880 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} 0 -860 0 0 {name=p8 lab=ctl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -800 0 0 {name=CF model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -830 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 200 -770 0 0 {name=l2 sig_type=std_logic lab=out}
T {feedback 5.1 fF, 5.4 fF with the drawn coupling from in to the feedback side} 240 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MF
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -830 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l4 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l5 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l6 sig_type=std_logic lab=in}
T {subthreshold reset, one unit, 0.5 um long so its gate sits 0.15 V or more above vss at the slow corner} 640 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=MR1
W=10
L=0.2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -830 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -770 0 0 {name=l8 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l9 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 1020 -800 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {half copy of M1 at its density and length} 1040 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -800 0 0 {name=MR0
W=20
L=8
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -830 0 0 {name=l11 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 1420 -770 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l13 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 1420 -800 0 0 {name=l14 sig_type=std_logic lab=vss}
T {half copy of M0, five 4/8 units} 1440 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MR2
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l15 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l16 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l17 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l18 sig_type=std_logic lab=vss}
T {half copy of M2} 240 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MR3
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l20 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {half copy of M3} 640 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=MRC
W=10
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l25 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l26 sig_type=std_logic lab=vss}
T {MOS capacitor, keeps the replica loop stable} 1040 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MS1
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l35 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l37 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l38 sig_type=std_logic lab=vss}
T {half N unit, replica step with the control} 640 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MS2
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l39 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l41 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MS3
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l43 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l45 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MS4
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l47 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l49 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MD1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l51 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l52 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l53 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l54 sig_type=std_logic lab=rin}
T {twenty MF units, MF runs at a twentieth of the 12.5 nA tap} 640 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MD2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l55 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l56 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l57 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l58 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MD3
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l59 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l60 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l61 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l62 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MD4
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l63 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 220 30 0 0 {name=l64 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 180 0 0 0 {name=l65 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 220 0 0 0 {name=l66 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MD5
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l67 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 620 30 0 0 {name=l68 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 580 0 0 0 {name=l69 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 620 0 0 0 {name=l70 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MD6
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l71 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l72 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 980 0 0 0 {name=l73 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l74 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MD7
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l75 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l76 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l77 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l78 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MD8
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 0 {name=l79 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 220 230 0 0 {name=l80 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 180 200 0 0 {name=l81 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 220 200 0 0 {name=l82 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MD9
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 0 {name=l83 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 620 230 0 0 {name=l84 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 580 200 0 0 {name=l85 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 620 200 0 0 {name=l86 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MD10
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l87 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l88 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 980 200 0 0 {name=l89 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l90 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MD11
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l91 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l92 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l93 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l94 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MD12
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 0 {name=l95 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 220 430 0 0 {name=l96 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 180 400 0 0 {name=l97 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 220 400 0 0 {name=l98 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MD13
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 0 {name=l99 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 620 430 0 0 {name=l100 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 580 400 0 0 {name=l101 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 620 400 0 0 {name=l102 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MD14
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l103 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l104 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 980 400 0 0 {name=l105 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l106 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MD15
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l107 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l108 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l109 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l110 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MD16
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 0 0 {name=l111 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 220 630 0 0 {name=l112 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 180 600 0 0 {name=l113 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 220 600 0 0 {name=l114 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MD17
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 0 0 {name=l115 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 620 630 0 0 {name=l116 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 580 600 0 0 {name=l117 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 620 600 0 0 {name=l118 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MD18
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l119 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l120 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 980 600 0 0 {name=l121 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l122 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MD19
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l123 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l124 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l125 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l126 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MD20
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 0 {name=l127 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 220 830 0 0 {name=l128 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 180 800 0 0 {name=l129 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 220 800 0 0 {name=l130 sig_type=std_logic lab=rin}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MTP1
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 970 0 0 {name=l901 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l902 sig_type=std_logic lab=tp1}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l903 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l904 sig_type=std_logic lab=vdd}
T {four P units in series, 250 nA} 240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MTP2
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 970 0 0 {name=l905 sig_type=std_logic lab=tp1}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l906 sig_type=std_logic lab=tp2}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l907 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l908 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MTP3
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l909 sig_type=std_logic lab=tp2}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l910 sig_type=std_logic lab=tp3}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l911 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l912 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MTP4
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l913 sig_type=std_logic lab=tp3}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l914 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l915 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l916 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MTD
W=8
L=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l921 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l922 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l923 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l924 sig_type=std_logic lab=vss}
T {two N units as a diode at 250 nA, so the tap mirrors at 1:20} 240 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MTN1
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l925 sig_type=std_logic lab=vgf}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l926 sig_type=std_logic lab=tn1}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l927 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l928 sig_type=std_logic lab=vss}
T {ten N units in series, 12.5 nA tap} 640 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MTN2
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l929 sig_type=std_logic lab=tn1}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l930 sig_type=std_logic lab=tn2}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l931 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l932 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MTN3
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l933 sig_type=std_logic lab=tn2}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l934 sig_type=std_logic lab=tn3}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l935 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l936 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MTN4
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l937 sig_type=std_logic lab=tn3}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l938 sig_type=std_logic lab=tn4}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l939 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l940 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MTN5
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l941 sig_type=std_logic lab=tn4}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l942 sig_type=std_logic lab=tn5}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l943 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l944 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MTN6
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l945 sig_type=std_logic lab=tn5}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l946 sig_type=std_logic lab=tn6}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l947 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l948 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=MTN7
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l949 sig_type=std_logic lab=tn6}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l950 sig_type=std_logic lab=tn7}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l951 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l952 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MTN8
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l953 sig_type=std_logic lab=tn7}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l954 sig_type=std_logic lab=tn8}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l955 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l956 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MTN9
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l957 sig_type=std_logic lab=tn8}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l958 sig_type=std_logic lab=tn9}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l959 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l960 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MTN10
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l961 sig_type=std_logic lab=tn9}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l962 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l963 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l964 sig_type=std_logic lab=vss}
