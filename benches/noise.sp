noise: ENC estimate from output noise over the gain of a hit
.include benches/fixture.sp
.include spice/csa_core.spice
.include spice/csa_pixel.spice

* SUPPLY
* The ramp source gives a power-up transient and is flattened before the operating point.
vsupply vdd ramp dc {vdd}
vramp ramp 0 dc 0 pwl(0 {-vdd} 10u 0)
vinj vinj 0 dc {vdd} ac 1
xbench vdd in out sensed_pixel

* INJECTION
xinjector vinj probe drive hold injector
vprobe probe in 0
ipulse drive 0 pulse(0 {nominal_drive} 2u 1n 1n 29n 1)
vhold hold 0 pulse(0 {vdd} 1.99u 1n 1n 42n 1)

* CONTROL STATE
* Inside the control's hysteresis band both states solve the operating point, so the node
* sets steer it to the state that power-up reached.
.param active = 0
.nodeset v(xbench.xpixel.xcontrol.x)={vdd*(1-active)} v(xbench.xpixel.xcontrol.y)={vdd*active}
+ v(xbench.xpixel.xcontrol.z)={vdd*(1-active)} v(xbench.xpixel.ctl)={0.5*active}

.option method=gear itl1=1000 gminsteps=20
.control
save v(out) i(vprobe) v(xbench.xpixel.ctl)

* power-up state
tran 20n 150u 0 200n uic
let last = length(v(xbench.xpixel.ctl)) - 1
let control = v(xbench.xpixel.ctl)[last]
set powerup_control = $&control
if control > 0.3
  alterparam active = 1
  reset
end
alter @vramp[pwl] = [ 0 0 1 0 ]

* operating point state
op
let control = v(xbench.xpixel.ctl)
set operating_control = $&control

* NOISE AND ITS SOURCES
* The summary at every point puts each device's integrated noise in noise2.
save all
noise v(out) vinj dec 20 1k 1g 1
setplot noise2
print all > noise_devices.txt

save v(out) i(vprobe) v(xbench.xpixel.ctl) v(xbench.xpixel.csa_out)
tran 1n 12.1u 0 2n
wrdata noise_hit.txt v(out) i(vprobe) v(xbench.xpixel.ctl) v(xbench.xpixel.csa_out)
echo "powerup_control_v = $powerup_control" > noise_states.txt
echo "operating_control_v = $operating_control" >> noise_states.txt
.endc
.end
