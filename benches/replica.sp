replica: closed-loop response of the feedback replica to a fold current disturbance
.include benches/fixture.sp

vdd vdd 0 {vdd}
xreference vdd ibias reference
xbias vdd 0 ibias vbn vcasn vbp csa_bias

xcontrol vdd 0 fold vbn vbp ctl csa_control
xgain vdd 0 in csa_out fold vbn vcasn vbp csa_gain
xfeedback vdd 0 in csa_out vbn_feedback vcasn vbp ctl csa_feedback
xsensor in sensor
cwire_in in 0 8f
cwire_out csa_out 0 10f

* DISTURBANCE
* A small signal on the replica's sink gate moves the current at its fold node.
vdisturb vbn_feedback vbn dc 0 ac 1

.control
ac dec 50 10 1g
let response = mag(v(xfeedback.rin))
wrdata replica.txt response
.endc
.end
