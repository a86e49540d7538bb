v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -980 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -960 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} 0 -940 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} 0 -920 0 0 {name=p5 lab=vcasn}
C {devices/opin.sym} 0 -900 0 0 {name=p6 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 200 -800 0 0 {name=MNref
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
C {devices/lab_pin.sym} 220 -830 0 0 {name=l1 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 220 -770 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 -800 0 0 {name=l4 sig_type=std_logic lab=vss}
T {unit N, the 1 uA reference} 240 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=MNcas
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
C {devices/lab_pin.sym} 620 -830 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 -770 0 0 {name=l6 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l7 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l8 sig_type=std_logic lab=vss}
T {same density as M2, so nref matches fold} 640 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -800 0 0 {name=MNiso
W=0.42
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
C {devices/lab_pin.sym} 1020 -830 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1020 -770 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -800 0 0 {name=l12 sig_type=std_logic lab=vss}
T {in triode, keeps the pad off the gate line} 1040 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -800 0 0 {name=MNcd
W=0.42
L=4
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
C {devices/lab_pin.sym} 1420 -830 0 0 {name=l13 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1420 -770 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l15 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1420 -800 0 0 {name=l16 sig_type=std_logic lab=vss}
T {narrow and long, sets vcasn about 0.25 V above vbn} 1440 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MNp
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
C {devices/lab_pin.sym} 220 -630 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l20 sig_type=std_logic lab=vss}
T {unit N, no cascode so the bias starts from vbn alone} 240 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MPd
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
C {devices/lab_pin.sym} 620 -630 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {unit P diode} 640 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MPc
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
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l26 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {unit P, feeds MNcd} 1040 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MPcap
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {MOS capacitor, holds vbp against drain kicks} 1440 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MNcap
W=20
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
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l900 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l901 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l902 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l903 sig_type=std_logic lab=vss}
T {MOS capacitor, 1.7 pF, keeps the cascode gate quiet} 1440 -450 0 0 0.2 0.2 {}
