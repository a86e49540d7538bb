gain: open-loop gain of csa_gain at its operating point
.include build/netlist/csa_gain.spice
vdd vdd 0 {vdd}
iref vdd ibias 1u
xbias vdd 0 ibias vbn vcasn vbp csa_bias
xgain vdd 0 in out fold vcasn vbp vsink csa_gain

* DC SERVO AND LOADS
* The inductor holds out equal to in at DC, as MF does. The load stands for Cf in series
* with the input and the buffer input.
lservo out in 1e6
cdrive drive in 1
vdrive drive 0 dc 0 ac 1
cload out 0 10f
cinput in 0 150f

.control
op
let fold_v = v(fold)
let out_v = v(out)
echo "fold_v = $&fold_v"
echo "out_v = $&out_v"
ac dec 40 1 10g
let gain = v(out) / v(in)
let gain_db = vdb(out) - vdb(in)
meas ac a0_db find gain_db at=10
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_deg find vp(out) at=unity_hz
let unity_mhz = unity_hz / 1e6
echo "unity_mhz = $&unity_mhz"
.endc
.end
