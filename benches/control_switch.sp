control_switch: the control's latch released in either state, then one 5618 e hit
.include benches/fixture.sp
.include spice/csa_core.spice
.include spice/csa_pixel.spice

vdd vdd 0 {vdd}
vinj vinj 0 {vdd}
xbench vdd in out sensed_pixel

* LATCH START
* The operating point is solved with the latch held at these levels, and the transient
* releases it at t = 0. Where the state is not stable at the temperature, it flips.
.param active = 0
.ic v(xbench.xpixel.xcontrol.x)={vdd*(1-active)} v(xbench.xpixel.xcontrol.y)={vdd*active}
+ v(xbench.xpixel.xcontrol.z)={vdd*(1-active)}

* INJECTION
* The nominal hit comes once the switch and the ramp of ctl have settled.
.param hit = 300u
xinjector vinj probe drive hold injector
vprobe probe in 0
ipulse drive 0 pulse(0 {nominal_drive} {hit} 1n 1n 29n 1)
vhold hold 0 pulse(0 {vdd} {hit-10n} 1n 1n 42n 1)

.option method=gear
.control
save v(out) i(vprobe) v(xbench.xpixel.xcontrol.x) v(xbench.xpixel.ctl) v(vdd)

* STARTED IDLE
tran 1n 310.1u 0 2n
wrdata control_switch_idle.txt v(out) i(vprobe) v(xbench.xpixel.xcontrol.x) v(xbench.xpixel.ctl) v(vdd)
destroy all

* STARTED ACTIVE
alterparam active = 1
reset
tran 1n 310.1u 0 2n
wrdata control_switch_active.txt v(out) i(vprobe) v(xbench.xpixel.xcontrol.x) v(xbench.xpixel.ctl) v(vdd)
.endc
.end
