.subckt csa_pixel vdd vss in out ibias
xcore vdd vss in csa_out csa_out fold vcasn vbp ctl csa_core
xbuffer vdd vss csa_out out vbn csa_buffer
xbias vdd vss ibias vbn vcasn vbp csa_bias
xcontrol vdd vss fold vbn vbp ctl csa_control

* ESTIMATED WIRE LOADS
cwire_csa_out csa_out vss 5f
cwire_out out vss 10f
.ends csa_pixel
