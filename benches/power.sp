power: supply current with the reference, from a settled power-up transient
.include benches/fixture.sp
.include spice/csa_core.spice
.include spice/csa_pixel.spice

vdd vdd 0 pwl(0 0 10u {vdd})
xbench vdd in out sensed_pixel

.control
save i(vdd) v(xbench.xpixel.ctl)
tran 20n 200u 0 200n uic
meas tran supply avg i(vdd) from=180u to=200u
meas tran control find v(xbench.xpixel.ctl) at=200u
let current = -1e6 * supply
echo "idd_ua = $&current"
echo "control_v = $&control"
.endc
.end
