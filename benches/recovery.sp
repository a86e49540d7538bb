recovery: output 5 us after a 20000 e hit
.include benches/fixture.sp
.include spice/csa_core.spice
.include spice/csa_pixel.spice

vdd vdd 0 {vdd}
vinj vinj 0 {vdd}
xbench vdd in out sensed_pixel

* INJECTION
* The drive is set so the measured charge is near 20000 e at the typical corner.
xinjector vinj probe drive hold injector
vprobe probe in 0
ipulse drive 0 pulse(0 10.4u 2u 1n 1n 29n 1)
vhold hold 0 pulse(0 {vdd} 1.99u 1n 1n 42n 1)

.option method=gear
.control
save v(out) i(vprobe) v(xbench.xpixel.ctl) v(xbench.xpixel.csa_out)
tran 1n 12.1u 0 2n
wrdata recovery.txt v(out) i(vprobe) v(xbench.xpixel.ctl) v(xbench.xpixel.csa_out)
.endc
.end
