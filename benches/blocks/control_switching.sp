control switching: lowest power-up temperature at which the corner control is active
vsupply vdd 0 pwl(0 0 10u {vdd} 300u {vdd})
iref vdd ibias 1u
rref vdd ibias 100meg
xbias vdd 0 ibias vbn vcasn vbp csa_bias

* FOLD STAND-IN
vfold fold_source 0 0.22
rfold fold_source fold 100
xcontrol vdd 0 fold vbn vbp ctl csa_control

.control
save v(xcontrol.x) v(vdd)

* STATE AT THE CORNER
tran 0.2u 300u
let last = length(v(xcontrol.x)) - 1
let active = v(xcontrol.x)[last] lt (v(vdd)[last] / 2)
echo "active_corner = $&active"
destroy all

* TEMPERATURE SWEEP
* Each step is its own power-up, so the figure is the turn-on threshold. The sweep stops
* at the first active state, and a block that never switches prints no turn_on_c.
let step = 0
let switched = 0
while step le 70
  set temp = $&step
  tran 0.2u 300u
  let last = length(v(xcontrol.x)) - 1
  if v(xcontrol.x)[last] lt (v(vdd)[last] / 2)
    let switched = 1
    echo "turn_on_c = $&step"
    destroy all
    break
  end
  destroy all
  let step = step + 1
end
echo "switched = $&switched"
.endc
.end
