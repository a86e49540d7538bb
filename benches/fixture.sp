* SENSOR
* The detector keeps 100 fF at any bias (grading coefficient zero) and leaks 100 pA
* at any temperature (no saturation current temperature terms).
.model detector_diode d (is=100p n=1 cjo=100f m=0 vj=0.7 xti=0 eg=0.01)
.subckt sensor in
ddetector in cathode detector_diode
rbias bias cathode 10meg
cdecouple cathode 0 10p ic=5
vbias bias 0 5
.ends sensor

* INJECTION
* The hold switch pulls the mirror gate to the supply between hits, so the mirror is off
* within nanoseconds and stores no charge on its gate.
.subckt injector supply out drive hold
xinput drive drive supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 m=100
xoutput out drive supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1
xhold drive hold supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
rsource supply drive 10meg
.ends injector

* REFERENCE
.subckt reference supply out
iref supply out 1u
rshunt supply out 100meg
.ends reference

* PIXEL ON ITS SENSOR
* The reference hangs on vdd, so the supply current includes it.
.subckt sensed_pixel vdd in out
xreference vdd ibias reference
xpixel vdd 0 in out ibias csa_pixel
cload out 0 1p
xsensor in sensor
.ends sensed_pixel
