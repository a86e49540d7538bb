control: corner control on its bias, states taken from transients
vsupply vdd 0 pwl(0 0 10u {vdd} 300u {vdd})
iref vdd ibias 1u
rref vdd ibias 100meg
xbias vdd 0 ibias vbn vcasn vbp csa_bias

* FOLD STAND-IN
* The gain stage holds fold near 0.22 V. The source reads the extra sink current.
vfold fold_source 0 0.22
rfold fold_source fold 100
xcontrol vdd 0 fold vbn vbp ctl csa_control

.control
save v(xcontrol.x) v(ctl) i(vfold) i(vsupply) v(vbn) v(vbp) v(xcontrol.lbn) v(xcontrol.lbp)

* POWER-UP STATES
* The latch node x is low while the control is active.
foreach temperature 0 70
  set temp = $temperature
  foreach tenths 7 8 9
    alter @vsupply[pwl] = [ 0 0 10u 1.$tenths 300u 1.$tenths ]
    tran 0.2u 300u
    let last = length(v(xcontrol.x)) - 1
    let active = v(xcontrol.x)[last] lt (1.$tenths / 2)
    echo "active_{$temperature}c_1v{$tenths} = $&active"
    destroy all
  end
end

* IDLE CURRENT AT THE CORNER
set temp = 27
alter @vsupply[pwl] = [ 0 0 10u 1.8 300u 1.8 ]
tran 0.2u 300u
meas tran idle_current avg i(vsupply) from=250u to=300u
let idle_ua = -1e6 * idle_current
echo "idle_ua = $&idle_ua"

* LOCAL BIAS LINES
* The latch and the sink feed run from local copies of vbp and vbn, whose offsets set
* the ratio of every current that the control draws.
meas tran local_p avg v(xcontrol.lbp) from=250u to=300u
meas tran shared_p avg v(vbp) from=250u to=300u
meas tran local_n avg v(xcontrol.lbn) from=250u to=300u
meas tran shared_n avg v(vbn) from=250u to=300u
let lbp_offset_mv = 1e3 * (local_p - shared_p)
let lbn_offset_mv = 1e3 * (local_n - shared_n)
echo "lbp_offset_mv = $&lbp_offset_mv"
echo "lbn_offset_mv = $&lbn_offset_mv"
destroy all

* FORCED SWITCH AT 70 C
* A supply step from 1.5 V to 2.1 V and back crosses the threshold at any process.
set temp = 70
alter @vsupply[pwl] = [ 0 0 10u 1.5 200u 1.5 201u 2.1 600u 2.1 601u 1.5 1000u 1.5 ]
tran 0.2u 1000u
let sink = -i(vfold)
meas tran sink_on avg sink from=550u to=600u
meas tran sink_off avg sink from=950u to=1000u
meas tran ctl_on avg v(ctl) from=550u to=600u
meas tran rise_start when v(ctl)=0.1*ctl_on rise=1 from=201u
meas tran rise_end when v(ctl)=0.9*ctl_on rise=1 from=201u
meas tran fall_start when v(ctl)=0.9*ctl_on fall=1 from=601u
meas tran fall_end when v(ctl)=0.1*ctl_on fall=1 from=601u
let sink_on_ua = 1e6 * sink_on
let sink_off_na = 1e9 * sink_off
let ctl_rise_us = 1e6 * (rise_end - rise_start)
let ctl_fall_us = 1e6 * (fall_end - fall_start)
let delay_on_us = 1e6 * (rise_start - 201u)
echo "sink_on_ua = $&sink_on_ua"
echo "sink_off_na = $&sink_off_na"
echo "ctl_rise_us = $&ctl_rise_us"
echo "ctl_fall_us = $&ctl_fall_us"
echo "delay_on_us = $&delay_on_us"
.endc
.end
