.subckt csa_pixel vdd vss in out ibias
xcore vdd vss in csa_out fold vcasn vbp ctl csa_core
xbuffer vdd vss csa_out out vbp csa_buffer
xbias vdd vss ibias vbn vcasn vbp csa_bias
xcontrol vdd vss fold vbn vbp ctl csa_control

* ESTIMATED WIRE LOADS
cwire_csa_out csa_out vss 5f
cwire_out out vss 10f

* ESTIMATED CORE WIRING
* Stands for the core's own wiring until its extraction is simulated. The coupling from
* in to csa_out adds to Cf, so it lowers the gain directly.
cwire_in in vss 8f
cwire_core_out csa_out vss 5f
cwire_fold fold vss 3f
cwire_couple in csa_out 0.2f
.ends csa_pixel
