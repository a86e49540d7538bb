v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -980 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -960 0 0 {name=p3 lab=in}
C {devices/opin.sym} 0 -940 0 0 {name=p4 lab=out}
C {devices/iopin.sym} 0 -920 0 0 {name=p5 lab=fold}
C {devices/ipin.sym} 0 -880 0 0 {name=p7 lab=vcasn}
C {devices/ipin.sym} 0 -860 0 0 {name=p8 lab=vbp}
C {devices/opin.sym} 0 -840 0 0 {name=p9 lab=vsink}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=M1
W=20
L=0.2
nf=4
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
C {devices/lab_pin.sym} 220 -830 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -770 0 0 {name=l2 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 -800 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {wide, near weak inversion for gm at 9.5 uA; 0.2 long so in rests high enough for 20000 e of swing above the fold cascode} 240 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=M0
W=40
L=8
nf=10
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
C {devices/lab_pin.sym} 620 -830 0 0 {name=l5 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l7 sig_type=std_logic lab=vbnf}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l8 sig_type=std_logic lab=vss}
T {ten long N units, gm/Id 13 for low noise, sink M1 and M3} 640 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -800 0 0 {name=M2
W=8
L=1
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
C {devices/lab_pin.sym} 1020 -830 0 0 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 -770 0 0 {name=l10 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l11 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1020 -800 0 0 {name=l12 sig_type=std_logic lab=vss}
T {two cascode units, fold sits at the reference drain level} 1040 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -800 0 0 {name=M3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -830 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -770 0 0 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 -800 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {two P units, long for output resistance} 1440 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MR
W=0.42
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
C {devices/lab_pin.sym} 220 -630 0 0 {name=l17 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l18 sig_type=std_logic lab=vbnf}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l19 sig_type=std_logic lab=vfg}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l20 sig_type=std_logic lab=vss}
T {series device of the gate filter, about 7.5 Mohm} 240 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MC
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
C {devices/lab_pin.sym} 620 -630 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l23 sig_type=std_logic lab=vbnf}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l24 sig_type=std_logic lab=vss}
T {MOS capacitor, 0.7 pF beside M0's own 1.8 pF gate, filter corner near 9 kHz} 640 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=MRB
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
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l965 sig_type=std_logic lab=vfg}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l966 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l967 sig_type=std_logic lab=vfg}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l968 sig_type=std_logic lab=vss}
T {diode, MR sees its VGS at 1/48 of the density} 1040 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MPB
W=1
L=8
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
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l969 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l970 sig_type=std_logic lab=vfg}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l971 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l972 sig_type=std_logic lab=vdd}
T {about 120 nA, which returns through MS and adds 10% to M0's current} 1440 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPS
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
C {devices/lab_pin.sym} 220 -430 0 0 {name=l973 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l974 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l975 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l976 sig_type=std_logic lab=vdd}
T {one P unit, the reference current into the sink diode} 240 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MS
W=4
L=8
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
C {devices/lab_pin.sym} 620 -430 0 0 {name=l977 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l978 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l979 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l980 sig_type=std_logic lab=vss}
T {one long N unit as a diode, M0 copies it ten times} 640 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=CC model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l981 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l982 sig_type=std_logic lab=vss}
T {40 fF on out sets the crossover near 9 MHz, where the core and the buffer's gate keep 70 degrees} 1040 -450 0 0 0.2 0.2 {}
