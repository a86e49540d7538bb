loop: loop gain of the CSA broken at the input device gate
.include benches/fixture.sp

vdd vdd 0 {vdd}
vinj vinj 0 {vdd}
xreference vdd ibias reference
xbias vdd 0 ibias vbn vcasn vbp csa_bias
xcontrol vdd 0 fold vbn vbp ctl csa_control
xgain vdd 0 gate csa_out fold vbn vcasn vbp csa_gain
xfeedback vdd 0 in csa_out vbn vcasn vbp ctl csa_feedback
xbuffer vdd 0 csa_out out vbp csa_buffer
cload out 0 1p
xsensor in sensor
xinjector vinj in drive 0 injector

* WIRE LOADS OF THE CORE AND PIXEL
cwire_in in 0 8f
cwire_csa_out csa_out 0 10f
cwire_fold fold 0 3f
cwire_out out 0 10f

* BREAK
* The inductor closes the loop at DC only. A copy of M1 at its bias keeps the gate load on in.
lbreak in gate 1e6
cinject inject gate 1
vinject inject 0 dc 0 ac 1
xgate_load gate_load_drain in vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
vgate_load gate_load_drain 0 0.22

.control
ac dec 100 1k 10g
let loop = -v(in) / v(gate)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata loop.txt loop_real loop_imag
.endc
.end
