spread_hit: one ideal 30 ns, 5618 e hit on the whole pixel
.include benches/fixture.sp
.include spice/csa_core.spice
.include spice/csa_pixel.spice

vdd vdd 0 {vdd}
vinj vinj 0 {vdd}
xbench vdd in out sensed_pixel

* INJECTION
* An ideal source delivers the hit, because the mirror's share moves with the corner and
* the gain moves a little with the charge. The injector stays on in with its hold switch
* closed to keep the hit bench's load on in.
xinjector vinj in drive 0 injector
vprobe feed in 0
ipulse 0 feed pulse(0 30n 2u 1n 1n 29n 1)

.option method=gear
.control
save v(out) i(vprobe) v(xbench.xpixel.ctl) v(xbench.xpixel.csa_out)
tran 1n 12.1u 0 2n
wrdata hit.txt v(out) i(vprobe) v(xbench.xpixel.ctl) v(xbench.xpixel.csa_out)
.endc
.end
