bias: unit currents of csa_bias at its 1 uA reference
vdd vdd 0 {vdd}
iref vdd ibias 1u
rref vdd ibias 100meg
xdut vdd 0 ibias vbn vcasn vbp csa_bias

* UNIT COPIES
* One unit N on vbn and one unit P on vbp, as the pixel's mirrors copy them, each with its
* drain held at 0.9 V by a source that reads its current.
xn dn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdn dn 0 0.9
xp dp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdp dp 0 0.9

.control
op
* Both unit currents print under one name, so one row judges each of them.
let n_ua = -1e6 * i(vdn)
let p_ua = 1e6 * i(vdp)
let vcasn_v = v(vcasn)
let vcasn_step_v = v(vcasn) - v(vbn)
echo "unit_ua = $&n_ua"
echo "unit_ua = $&p_ua"
echo "vcasn_v = $&vcasn_v"
echo "vcasn_step_v = $&vcasn_step_v"
.endc
.end
