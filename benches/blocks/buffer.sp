* csa_buffer block bench

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* BIAS STAND-IN
* The reference unit of csa_bias as a diode at 1 uA.
iref vddb vbn 1u
rref vddb vbn 100meg
xn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CSA OUTPUT STAND-IN
* A copy of the input device at 8 uA holds in at vdd - VSG(M1) at each corner. Its
* drain sits 0.9 V below its gate, because in the gain stage M1 works at a large
* drain-source voltage and its drain-induced barrier lowering raises the rest level by
* 30 to 150 mV over a diode connection. The hit is a source in series with it.
iin drain 0 8u
rin drain 0 100meg
xin drain rest vddb vddb sky130_fd_pr__pfet_01v8 L=0.2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
vshift rest drain 0.9
vsig in rest dc 0 ac 1 pulse(0 -0.6 200n 10n 10n 2u 10u)

xdut vdd 0 in out vbn csa_buffer
cload out 0 1p

* SOURCE COPY
* The first follower's current source sits inside the cell, so a copy of it (its six units
* and the five-unit diode of the local gate line, fed at 1 uA) has its drain swept here.
* The knee is the drop across the source at which its current is 5% below its current with
* 0.5 V across it, and the margin is the drop at rest (vdd - raised) beyond that knee.
* The copy must follow M2 and MPD of csa_buffer.
vdds vdds 0 {vdd}
irefs lbps 0 1u
xdiodes lbps lbps vdds vdds sky130_fd_pr__pfet_01v8 L=1 W=50 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
xsources drains lbps vdds vdds sky130_fd_pr__pfet_01v8 L=1 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
vdrains drains 0 dc 1

* NOISE COPY
* The copy is fed from ideal sources set to the operating point above. This
* keeps the noise of the stand-in devices out of outn.
vddn vddn 0 {vdd}
vinn inn 0 dc 1 ac 1
vbnn vbnn 0 dc 0.6
xdutn vddn 0 inn outn vbnn csa_buffer
cloadn outn 0 1p

.control
set num_threads=1

* REST
op
let vsup = v(vdd)
let in_rest = v(in)
let out_rest = v(out)
let vsd_source = vsup - v(xdut.raised)
let vsg_follower = v(xdut.raised) - in_rest
let shift = out_rest - in_rest
let idd = -i(vdd) * 1e6
let vbn_rest = v(vbn)
echo "in_rest_v = $&in_rest"
echo "out_rest_v = $&out_rest"
echo "vsg_follower_v = $&vsg_follower"
echo "vsd_source_v = $&vsd_source"
echo "shift_v = $&shift"
echo "idd_ua = $&idd"
set in_rest = $&in_rest
set vbn_rest = $&vbn_rest
set out_rest = $&out_rest
set supply = $&vsup
set vsd_rest = $&vsd_source

* SOURCE SATURATION
let drain_low = $supply - 0.6
set drain_low = $&drain_low
dc vdrains $drain_low $supply 0.002
let isource = -i(vdrains)
let vsd = $supply - v(drains)
meas dc isat find isource when vsd=0.5
meas dc isource_rest find isource when vsd=$vsd_rest
let source_ratio = isource_rest / isat
echo "source_ratio = $&source_ratio"
let knee = 0.95 * isat
meas dc vsd_knee find vsd when isource=knee
let source_margin = $vsd_rest - vsd_knee
echo "source_knee_v = $&vsd_knee"
echo "source_margin_v = $&source_margin"

* NOISE
alter vinn dc = $in_rest
alter vbnn dc = $vbn_rest
op
let out_copy = v(outn)
echo "out_copy_v = $&out_copy"
noise v(outn) vinn dec 20 1k 1g
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"

* SMALL SIGNAL
save v(in) v(out) i(vsig)
ac dec 50 1k 10g
let gain = abs(v(out))
let gain_ac = gain[0]
meas ac bw find frequency when gain=gain_ac/sqrt(2)
let bw_mhz = bw / 1e6
echo "gain_ac = $&gain_ac"
echo "bw_mhz = $&bw_mhz"
meas ac iin_1m find i(vsig) at=1e6
let cin_ff = abs(imag(iin_1m)) / (2 * pi * 1e6) * 1e15
echo "cin_ff = $&cin_ff"

* STATIC TRANSFER
dc vsig -0.6 0 0.005
meas dc o600 find v(out) at=-0.6
meas dc o050 find v(out) at=-0.05
meas dc o000 find v(out) at=0
let gain_600mv = (o000 - o600) / 0.6
let gain_50mv = (o000 - o050) / 0.05
let lin_pct = 100 * (gain_600mv / gain_50mv - 1)
echo "gain_50mv = $&gain_50mv"
echo "gain_600mv = $&gain_600mv"
echo "lin_pct = $&lin_pct"

* STEP
tran 0.2n 3.5u 0 1n
meas tran o_top find v(out) at=190n
meas tran o_low find v(out) at=2.1u
let o_step = o_top - o_low
let f90 = o_top - 0.1 * o_step
let f50 = o_top - 0.5 * o_step
let f10 = o_top - 0.9 * o_step
meas tran tf90 when v(out)=f90 fall=1
meas tran tf10 when v(out)=f10 fall=1
meas tran tf50 when v(out)=f50 fall=1
let in50 = $in_rest - 0.3
meas tran tin50 when v(in)=in50 fall=1
meas tran tr10 when v(out)=f10 rise=1
meas tran tr90 when v(out)=f90 rise=1
let fall_ns = (tf10 - tf90) * 1e9
let delay_ns = (tf50 - tin50) * 1e9
let rise_ns = (tr90 - tr10) * 1e9
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
echo "rise_ns = $&rise_ns"
.endc

.end
