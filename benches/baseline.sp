baseline: settled output level of one mismatch sample
.include benches/fixture.sp
.include spice/csa_core.spice
.include spice/csa_pixel.spice

vdd vdd 0 {vdd}
xbench vdd in out sensed_pixel

.control
op
let level = 1000 * v(out)
echo "baseline_mv = $&level"
echo "control_v = $&v(xbench.xpixel.ctl)"
.endc
.end
