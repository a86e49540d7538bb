.subckt csa_core vdd vss in out fold vcasn vbp ctl
xgain vdd vss in out fold vcasn vbp vsink csa_gain
xfeedback vdd vss in out vsink vcasn vbp ctl csa_feedback
.ends csa_core
