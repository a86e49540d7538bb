loop: loop gain of the CSA broken at the input device gate
.include benches/fixture.sp

* LEAVES OF THE CORE
* The loop is opened between the core's two leaves, so this bench runs on their schematics
* while the other benches run on the extracted core.
.include build/netlist/csa_gain.spice
.include build/netlist/csa_feedback.spice

vdd vdd 0 {vdd}
vinj vinj 0 {vdd}
xblocks vdd gate in vsink vsink pixel_blocks
xsensor in sensor
xinjector vinj in drive 0 injector

* BREAK
* The inductor closes the loop at DC only. A copy of M1 at its bias keeps the gate load on in.
lbreak in gate 1e6
cinject inject gate 1
vinject inject 0 dc 0 ac 1
xgate_load gate_load_drain in vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
vgate_load gate_load_drain 0 0.22

.control
ac dec 100 1k 10g
let loop = -v(in) / v(gate)
let loop_real = real(loop)
let loop_imag = imag(loop)
wrdata loop.txt loop_real loop_imag
.endc
.end
