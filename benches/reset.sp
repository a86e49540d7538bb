reset: discharge current of MF beyond the detector leakage
.include benches/fixture.sp
.include spice/csa_core.spice
.include spice/csa_pixel.spice

vdd vdd 0 {vdd}
xbench vdd in out sensed_pixel

* The extra input current at which the CSA output has fallen 0.3 V is what MF can
* carry in saturation beyond the leakage.
iextra 0 in dc 0

.control
dc iextra 0 4n 0.01n
let drop = v(xbench.xpixel.csa_out)[0] - v(xbench.xpixel.csa_out)
meas dc current when drop=0.3
let mf_net_na = 1e9 * current
echo "mf_net_na = $&mf_net_na"
.endc
.end
