.subckt csa_core vdd vss in out fold vbn vcasn vbp ctl
xgain vdd vss in out fold vbn vcasn vbp csa_gain
xfeedback vdd vss in out vbn vcasn vbp ctl csa_feedback

* ESTIMATED WIRE LOADS
* Replaced by the extracted core once it is drawn.
cwire_in in vss 8f
cwire_out out vss 5f
cwire_fold fold vss 3f
.ends csa_core
