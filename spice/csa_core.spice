* The feedback network's side of the output is its own port, so a bench can open the loop
* in the wiring above the drawn core. The pixel joins out and feedback.
.subckt csa_core vdd vss in out feedback fold vcasn vbp ctl
xgain vdd vss in out fold vcasn vbp vsink csa_gain
xfeedback vdd vss in feedback vsink vcasn vbp ctl csa_feedback
.ends csa_core
