replica: closed-loop response of the feedback replica to a fold current disturbance
.include benches/fixture.sp

* LEAVES OF THE CORE
* The loop is opened between the core's two leaves, so this bench runs on their schematics
* while the other benches run on the extracted core.
.include build/netlist/csa_gain.spice
.include build/netlist/csa_feedback.spice

vdd vdd 0 {vdd}
vinj vinj 0 {vdd}
xblocks vdd in in vsink vsink_feedback pixel_blocks
xsensor in sensor
xinjector vinj in drive 0 injector

* DISTURBANCE
* A small signal on the replica's sink gate moves the current at its fold node.
vdisturb vsink_feedback vsink dc 0 ac 1

.control
ac dec 50 10 1g
let response = mag(v(xblocks.xfeedback.rin))
wrdata replica.txt response
.endc
.end
