leakage: return of a 5618 e hit and the pixel's stop against extra leakage into in
.include benches/fixture.sp
.include spice/csa_core.spice
.include spice/csa_pixel.spice

vdd vdd 0 {vdd}
vinj vinj 0 {vdd}
xbench vdd in out sensed_pixel

* EXTRA LEAKAGE
* Set by the sweep below. It flows into in, as the detector's own leakage does.
ileak 0 in dc 0

* INJECTION
xinjector vinj probe drive hold injector
vprobe probe in 0
ipulse drive 0 pulse(0 {nominal_drive} 2u 1n 1n 29n 1)
vhold hold 0 pulse(0 {vdd} 1.99u 1n 1n 42n 1)

.option method=gear
.control
save v(out) i(vprobe) v(xbench.xpixel.csa_out) @ileak[current] i(v.xbench.xsensor.vbias)

* SWEEP STATE
* Steps of 0.1 nA run until the pixel stops (at most 2 nA), then four halvings close in on
* each limit. These checks only steer the sweep, and the post script judges every record anew.
* Each record ends 30 us after the hit, so a hit that takes longer to return counts as a stop.
let count = 0
let extra = 0
let phase = 0
let halving = 0
let return_below = -1
let return_above = 1
let stop_below = -1
let stop_above = 1
let returned = 0
let stopped = 0

while phase lt 3
  alter ileak dc = extra
  tran 1n 32.1u 0 2n
  set record = leakage_{$&count}.txt
  wrdata $record v(out) i(vprobe) v(xbench.xpixel.csa_out) @ileak[current] i(v.xbench.xsensor.vbias)

  * quick verdicts
  meas tran base avg v(out) from=1.5u to=1.99u > /dev/null
  meas tran low min v(out) from=2u to=4u > /dev/null
  meas tran late find v(out) at=7u > /dev/null
  meas tran tail find v(out) at=32u > /dev/null
  meas tran core_low min v(xbench.xpixel.csa_out) from=0 to=32.1u > /dev/null
  let returned = abs(late - base) lt 0.05 * (base - low)
  let stopped = (core_low lt 0.25) or (abs(tail - base) gt 0.05 * (base - low))
  destroy all

  * brackets
  if returned
    let return_below = (extra gt return_below) * extra + (extra le return_below) * return_below
  else
    let return_above = (extra lt return_above) * extra + (extra ge return_above) * return_above
  end
  if stopped
    let stop_above = (extra lt stop_above) * extra + (extra ge stop_above) * stop_above
  else
    let stop_below = (extra gt stop_below) * extra + (extra le stop_below) * stop_below
  end
  let count = count + 1

  * next leakage
  if phase eq 0
    let extra = extra + 0.1n
    if stopped or (extra gt 1.95n)
      let phase = 1
    end
  end
  if phase eq 1
    if (halving lt 4) and (return_below ge 0) and (return_above lt 1)
      let extra = (return_below + return_above) / 2
      let halving = halving + 1
    else
      let phase = 2
      let halving = 0
    end
  end
  if phase eq 2
    if (halving lt 4) and (stop_below ge 0) and (stop_above lt 1)
      let extra = (stop_below + stop_above) / 2
      let halving = halving + 1
    else
      let phase = 3
    end
  end
end
.endc
.end
