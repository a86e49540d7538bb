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
* The injector delivers about 93% of its 1:100 share, so 3.23 uA for 30 ns is near 5618 e
* measured at tt. Every bench's nominal hit uses this drive, and the figures use the
* measured charge.
.param nominal_drive = 3.23u

* The hold switch pulls the mirror gate to the supply between hits, so the mirror is off
* within nanoseconds and stores no charge on its gate. Only the output device carries
* junction areas, because its drain is the one on in.
.subckt injector supply out drive hold
xinput drive drive supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 m=100
xoutput out drive supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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

* PIXEL FROM ITS BLOCKS
* For benches that must reach inside csa_core: the gain stage input, the feedback input and
* the replica's sink gate are separate ports. The core's wire loads are the totals of its
* extraction (in 6.85 fF, out and feedback 16.3 fF, fold 43.3 fF, in to feedback 0.46 fF),
* and csa_pixel's own.
.subckt pixel_blocks vdd gain_in feedback_in vsink feedback_vsink
xreference vdd ibias reference
xbias vdd 0 ibias vbn vcasn vbp csa_bias
xcontrol vdd 0 fold vbn vbp ctl csa_control
xgain vdd 0 gain_in csa_out fold vcasn vbp vsink csa_gain
xfeedback vdd 0 feedback_in csa_out feedback_vsink vcasn vbp ctl csa_feedback
xbuffer vdd 0 csa_out out vbn csa_buffer
cload out 0 1p
cwire_in feedback_in 0 6.85f
cwire_core_out csa_out 0 16.3f
cwire_fold fold 0 43.3f
cwire_couple feedback_in csa_out 0.46f
cwire_csa_out csa_out 0 5f
cwire_out out 0 10f
.ends pixel_blocks
