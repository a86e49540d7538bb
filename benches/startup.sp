startup: settling after a 10 us supply ramp with the sensor already biased
.include benches/fixture.sp
.include spice/csa_core.spice
.include spice/csa_pixel.spice

vsupply vdd ramp dc {vdd}
vramp ramp 0 dc 0 pwl(0 {-vdd} 10u 0)
xbench vdd in out sensed_pixel

* The sensor decoupling capacitor starts at 5 V, since the sensor is biased before vdd ramps.
.option method=gear
.control
save v(out) v(xbench.xpixel.ctl)
op
let level = v(out)
set settled = $&level
tran 20n 300u 0 100n uic
wrdata startup.txt v(out) v(xbench.xpixel.ctl)
echo "settled_v = $settled" > startup_settled.txt
.endc
.end
