v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -360 0 0 {name=p3 lab=in}
C {devices/opin.sym} 0 -340 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 0 -320 0 0 {name=p5 lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1
W=80
L=0.18
nf=8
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
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 sig_type=std_logic lab=raised}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 sig_type=std_logic lab=raised}
T {first follower in its own well, light load, so csa_out sees a small and nearly lossless gate} 240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MC
W=40
L=0.15
nf=8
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
C {devices/lab_pin.sym} 620 -230 0 0 {name=l5 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l8 sig_type=std_logic lab=drain}
T {drain bootstrap, holds M1's drain a fixed step above in, so M1 sees no change of VDS} 640 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M2
W=60
L=1
nf=6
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
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l10 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l11 sig_type=std_logic lab=raised}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {six diode copies, 1.2 uA} 1040 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MPD
W=50
L=1
nf=5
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
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l14 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l15 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {local gate line, 1 uA} 1440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNB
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
C {devices/lab_pin.sym} 220 -30 0 0 {name=l17 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {copy of the reference unit, 1 uA} 240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MCP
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=lbp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {MOS capacitor on the local line} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M3
W=12
L=0.3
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
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 sig_type=std_logic lab=raised}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l28 sig_type=std_logic lab=out}
T {second follower in its own p-well tied to out, drives the 1 pF and brings out back near csa_out; narrow, so raised stays lightly loaded} 1040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M4
W=32
L=2
nf=8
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
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {eight reference units, 8 uA, which also sets the fall rate of out} 1440 -50 0 0 0.2 0.2 {}
