supply_step: 1 mV and 10 mV steps on vdd through 1 ohm, after one 5618 e hit
.include benches/fixture.sp
.include spice/csa_core.spice
.include spice/csa_pixel.spice

* SUPPLY
* The pixel's supply comes through 1 ohm, a short grid to a stiff regulator, so each 1 ns
* edge arrives at the pixel nearly whole. The injector keeps its own steady supply.
vsource source 0 pwl(0 {vdd} 15u {vdd} 15.001u {vdd+1m} 30u {vdd+1m} 30.001u {vdd}
+ 45u {vdd} 45.001u {vdd+10m} 60u {vdd+10m} 60.001u {vdd})
rsupply source vdd 1
vinj vinj 0 {vdd}
xbench vdd in out sensed_pixel

* INJECTION
xinjector vinj probe drive hold injector
vprobe probe in 0
ipulse drive 0 pulse(0 {nominal_drive} 2u 1n 1n 29n 1)
vhold hold 0 pulse(0 {vdd} 1.99u 1n 1n 42n 1)

.option method=gear
.control
save v(out) i(vprobe) v(vdd)
tran 1n 66.1u 0 2n
wrdata supply_step.txt v(out) i(vprobe) v(vdd)
.endc
.end
