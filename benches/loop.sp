loop: loop gain of the closed pixel at the core output, by double injection
.include benches/fixture.sp
.include spice/csa_core.spice

vdd vdd 0 {vdd}
vinj vinj 0 {vdd}

* PIXEL OPENED ABOVE THE CORE
* csa_pixel's own wiring, with the probe between the gain stage's side of the output
* (return) and the side that feeds Cf, MF and the buffer (forward).
xreference vdd ibias reference
xcore vdd 0 in return forward fold vcasn vbp ctl csa_core
xbuffer vdd 0 forward out vbn csa_buffer
xbias vdd 0 ibias vbn vcasn vbp csa_bias
xcontrol vdd 0 fold vbn vbp ctl csa_control
cwire_csa_out forward 0 5f
cwire_out out 0 10f
cload out 0 1p
xsensor in sensor
xinjector vinj in drive 0 injector
idrive drive 0 0

* PROBE
vprobe forward return dc 0 ac 1
iprobe 0 forward dc 0 ac 0

.control
save v(return) v(forward) i(vprobe)
ac dec 50 1k 1g
let return_real = real(v(return))
let return_imag = imag(v(return))
let forward_real = real(v(forward))
let forward_imag = imag(v(forward))
wrdata loop_voltage.txt return_real return_imag forward_real forward_imag

alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1k 1g
let probe_real = real(i(vprobe))
let probe_imag = imag(i(vprobe))
wrdata loop_current.txt probe_real probe_imag
.endc
.end
