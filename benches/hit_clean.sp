hit_clean: ideal 30 ns and 2 ns pulses of 0.9 fC and a 30 ns pulse of 0.16 fC into the whole pixel
.include benches/fixture.sp
.include spice/csa_core.spice
.include spice/csa_pixel.spice

vdd vdd 0 {vdd}
vinj vinj 0 {vdd}
xbench vdd in out sensed_pixel

* INJECTION
* The injector stays on in with its hold switch closed, so in carries the same load as in
* the hit bench while the ideal sources deliver the charge.
xinjector vinj in drive 0 injector
vprobe feed in 0
iwide 0 feed pulse(0 30n 2u 1n 1n 29n 1)
ismall 0 feed pulse(0 5.34n 8u 1n 1n 29n 1)
inarrow 0 feed pulse(0 450n 14u 0.2n 0.2n 1.8n 1)

.option method=gear
.control
save v(out) i(vprobe) v(xbench.xpixel.csa_out)
tran 1n 24.1u 0 2n
wrdata hit_clean.txt v(out) i(vprobe) v(xbench.xpixel.csa_out)
.endc
.end
