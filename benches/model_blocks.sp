model_blocks: small-signal response, feedback device and noise of the pixel for the model
.include benches/fixture.sp
.include spice/csa_core.spice
.include spice/csa_pixel.spice

vdd vdd 0 {vdd}
vinj vinj 0 {vdd}
xbench vdd in out sensed_pixel

* INJECTOR AT REST
xinjector vinj probe drive 0 injector
vprobe probe in 0
idrive drive 0 0

* TEST CURRENT INTO IN
* Zero at the operating point, a slow ramp to 2.5 nA in the transient.
itest 0 test dc 0 ac 1 pwl(0 0 1u 0 101u 2.5n)
vtest test in 0

* EXTRA DETECTOR CAPACITANCE
* The second noise run adds 200 fF at the input, so that the noise that grows with the
* input capacitance can be told from the noise that does not.
cextra in extra {extra}
.param extra = 200f
rextra extra 0 1e15

.option method=gear itl1=1000 gminsteps=20
.control
op
let control = v(xbench.xpixel.ctl)
let extra_f = @cextra[capacitance]
echo "control_v = $&control" > blocks_state.txt
echo "extra_f = $&extra_f" >> blocks_state.txt

* SMALL-SIGNAL RESPONSE
save v(in) v(xbench.xpixel.csa_out) v(out)
ac dec 20 100 10g
let gain_real = real(-v(xbench.xpixel.csa_out) / v(in))
let gain_imag = imag(-v(xbench.xpixel.csa_out) / v(in))
let admittance_real = real(1 / v(in))
let admittance_imag = imag(1 / v(in))
let buffer_real = real(v(out) / v(xbench.xpixel.csa_out))
let buffer_imag = imag(v(out) / v(xbench.xpixel.csa_out))
wrdata blocks_ac.txt gain_real gain_imag admittance_real admittance_imag buffer_real buffer_imag

* FEEDBACK DEVICE
* A DC sweep takes minutes a point once MF saturates and the core output rails, so the
* test current rises slowly in a transient instead. The charging currents of Cin and Cf
* are taken off in the model bench.
save v(in) v(xbench.xpixel.csa_out) i(vtest)
tran 20n 101u 0 50n
let across = v(in) - v(xbench.xpixel.csa_out)
let input = v(in)
let current = i(vtest)
wrdata blocks_feedback.txt current across input

* NOISE
* The extra capacitor hangs on 1e15 ohm, so it is open in the first run and its own
* noise current is far below the detector's. Its shunt is then shorted by alter.
save all
noise v(out) itest dec 20 1k 1g
setplot noise1
wrdata blocks_noise_detector.txt onoise_spectrum
alter rextra 1e-3
noise v(out) itest dec 20 1k 1g
setplot noise3
wrdata blocks_noise_extra.txt onoise_spectrum
.endc
.end
