core: charge gain of csa_core on its own bias
vdd vdd 0 {vdd}
xcore vdd 0 in out fold vcasn vbp ctl csa_core

* BIAS
xbiasp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
ibiasp vbp 0 1.2u
vcasn vcasn 0 0.86
vctl ctl 0 0

* SENSOR AND LOAD
cdetector in 0 100f
ileak 0 in 100p
cload out 0 10f

* INJECTION
* 9 fF times 100 mV is 0.9 fC (5618 e), the nominal hit.
cinject step in 9f
vstep step 0 pwl(0 0 500n 0 501n 0.1)

.option method=gear
.control
save v(out) v(in)
tran 0.5n 900n
meas tran base find v(out) at=495n
meas tran low min v(out) from=501n to=900n
let charge_e = 9e-15 * 0.1 / 1.602177e-19
let step_mv = (base - low) * 1000
let gain_uv_per_e = (base - low) * 1e6 / charge_e
echo "out_dc_v = $&base"
echo "step_mv = $&step_mv"
echo "gain_uv_per_e = $&gain_uv_per_e"
.endc
.end
