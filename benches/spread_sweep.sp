spread sweep: control state against temperature from both starting states
.include benches/fixture.sp
.include spice/csa_core.spice
.include spice/csa_pixel.spice

* SUPPLY
* Each run starts at a supply where one state is the only one, then moves to the corner
* supply. The latch state at the end tells whether that state survives there.
vdd vdd 0 pwl(0 1.2 5u 1.2 15u {vdd} 60u {vdd})
xbench vdd in out sensed_pixel

.control
save v(xbench.xpixel.xcontrol.x)
set temperature = 0
while $temperature <= 70
  set temp = $temperature
  alter @vdd[pwl] = [ 0 1.2 5u 1.2 15u $supply 60u $supply ]
  tran 0.1u 60u
  let last = length(v(xbench.xpixel.xcontrol.x)) - 1
  let from_idle = v(xbench.xpixel.xcontrol.x)[last]
  set idle_end = $&from_idle
  destroy all
  alter @vdd[pwl] = [ 0 2.2 5u 2.2 15u $supply 60u $supply ]
  tran 0.1u 60u
  let last = length(v(xbench.xpixel.xcontrol.x)) - 1
  let from_active = v(xbench.xpixel.xcontrol.x)[last]
  echo "$temperature $idle_end $&from_active" >> sweep.txt
  destroy all
  let next = $temperature + $step
  set temperature = $&next
end
.endc
.end
