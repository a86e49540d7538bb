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
C {devices/ipin.sym} 0 -320 0 0 {name=p5 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M2
W=52
L=2
nf=13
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
C {devices/lab_pin.sym} 220 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l4 sig_type=std_logic lab=out}
T {thirteen P units, about 13 uA, so the follower's pole into 1 pF sits far enough above the loop's crossover to hold 60 degrees at ss, 70 C, 1.7 V} 240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M1
W=160
L=0.15
nf=32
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
C {devices/lab_pin.sym} 220 -180 0 0 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l8 sig_type=std_logic lab=vss}
T {L=0.15 because longer raises VSG beyond the headroom, 160 um near weak inversion; wider gains peak but its Cgs against the 1 pF load costs the loop's phase margin} 240 -160 0 0 0.2 0.2 {}
