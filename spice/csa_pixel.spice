.subckt csa_pixel vdd vss in out ibias
xcore vdd vss in csa_out csa_out fold vcasn vbp ctl csa_core
xbuffer vdd vss csa_out out vbn csa_buffer
xbias vdd vss ibias vbn vcasn vbp csa_bias
xcontrol vdd vss fold vbn vbp ctl csa_control

* ESTIMATED WIRE LOADS
* Every block is drawn and extracted, so only the wires between them are estimated, as met2
* at about 0.1 fF per um with the blocks side by side in one row 33 um high. csa_out runs
* about 50 um from core to buffer, out about 100 um to the pixel's pad, fold and ctl about
* 50 um between core and control, and the bias lines up to 100 um to the blocks they feed.
cwire_csa_out csa_out vss 5f
cwire_out out vss 10f
cwire_fold fold vss 5f
cwire_ctl ctl vss 5f
cwire_vbn vbn vss 10f
cwire_vcasn vcasn vss 5f
cwire_vbp vbp vss 10f
.ends csa_pixel
