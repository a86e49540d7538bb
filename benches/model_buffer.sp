model_buffer: transfer curve of the buffer for the model
.include benches/fixture.sp
.include spice/csa_core.spice
.include spice/csa_pixel.spice

vdd vdd 0 {vdd}
vinj vinj 0 {vdd}
xbench vdd in out sensed_pixel
xinjector vinj probe drive 0 injector
vprobe probe in 0
idrive drive 0 0

* BUFFER ALONE
* A copy of the buffer on the pixel's own vbn, with the pixel's output load, takes its
* input from a source, so its curve covers the whole swing of a hit. The copy derives its
* own local bias line from vbn, as the pixel's buffer does.
xbuffer_alone vdd 0 buffer_in buffer_out xbench.xpixel.vbn csa_buffer
vbuffer_in buffer_in 0 dc 0.9 pwl(0 0.9 20u 0.9)
cbuffer_load buffer_out 0 1.01p

.option method=gear itl1=1000 gminsteps=20
.control
op
let control = v(xbench.xpixel.ctl)
let rest = v(xbench.xpixel.csa_out)
echo "control_v = $&control" > buffer_state.txt
echo "core_rest_v = $&rest" >> buffer_state.txt

* CURVE
* The input falls 0.9 V in 20 us, slow enough for the 1 pF load to follow. A DC sweep
* takes source stepping at every point here.
let high = rest + 0.05
let low = rest - 0.85
alter @vbuffer_in[pwl] = [ 0 $&high 20u $&low ]
save v(buffer_in) v(buffer_out)
tran 10n 20u 0 20n
wrdata buffer_curve.txt v(buffer_in) v(buffer_out)
.endc
.end
