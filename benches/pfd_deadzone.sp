pfd and pump net charge per cycle against phase error, through zero

.param err = 0
.param tper = 4n
.param tedge = 60p
vsup vdd 0 {vdd}

* reference and feedback with real edges through source impedances; err delays fb (ps)
vref sref 0 pulse(0 {vdd} 1n {tedge} {tedge} {tper / 2 - tedge} {tper})
rref sref ref 200
vfb sfb 0 pulse(0 {vdd} {1n + err * 1p} {tedge} {tedge} {tper / 2 - tedge} {tper})
rfb sfb fb 200

* pump bias from a pmos mirror of the bias block's kind, 25 uA, code 3 for 100 uA
iref pd 0 2.0833u
xpd pd pd vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
xpm ibcp pd vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=48

xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb ibcp vdd vdd 0 vdd vcp cp

* vcp held near 0.6 V by a large capacitor; the source reads the pump current
vmeas vcp hold 0
chold hold 0 200p
rbleed hold mid 10meg
vmid mid 0 0.6

.control
set num_threads = 1
option method=trap
setplot const
let errors = vector(13)
let charge = vector(13)
let width = 0
let delay = 0
let k = 0
foreach e -100 -50 -20 -10 -5 -2 0 2 5 10 20 50 100
  alterparam err = $e
  reset
  tran 2p 21n 0 5p

  * three whole cycles around the edges at 9, 13 and 17 ns
  meas tran q integ i(vmeas) from=7n to=19n
  meas tran up_on when v(up)=0.6 rise=3
  meas tran up_off when v(up)=0.6 fall=3
  meas tran nand_fall when v(xpfd.nand)=0.6 fall=3
  meas tran rd2_fall when v(xpfd.rd2)=0.6 fall=3
  let const.errors[const.k] = $e
  let const.charge[const.k] = 1e15 * q / 3
  if const.k eq 6
    let const.width = 1e12 * (up_off - up_on)
    let const.delay = 1e12 * (rd2_fall - nand_fall)
  end
  setplot const
  destroy tran1
  let k = k + 1
end

let i = 0
while i lt 13
  let e_i = errors[i]
  let q_i = charge[i]
  let e_abs = abs(e_i)
  if e_i lt 0
    echo "charge_fc_m$&e_abs = $&q_i"
  else
    echo "charge_fc_p$&e_abs = $&q_i"
  end
  let i = i + 1
end

* gain near zero against the gain at 50 to 100 ps, in fC/ps
let gain_zero = (charge[8] - charge[4]) / 10
let gain_2 = (charge[7] - charge[5]) / 4
let gain_large = (charge[12] - charge[11] + charge[1] - charge[0]) / 100
if gain_large le 0
  echo "error: no pump gain at large phase error"
end
let gain_ratio = gain_zero / gain_large

* dead zone, the span between points where the charge moves by less than a tenth of the large gain
let dead_zone_ps = 0
let slope_min = 1e3
let i = 0
while i lt 12
  let de = errors[i + 1] - errors[i]
  let slope = (charge[i + 1] - charge[i]) / de / gain_large
  if slope lt slope_min
    let slope_min = slope
  end
  if slope lt 0.1
    let dead_zone_ps = dead_zone_ps + de
  end
  let i = i + 1
end
let q_zero = charge[6]
echo "charge_zero_fc = $&q_zero"
echo "gain_zero_fc_per_ps = $&gain_zero"
echo "gain_2ps_fc_per_ps = $&gain_2"
echo "gain_large_fc_per_ps = $&gain_large"
echo "gain_ratio = $&gain_ratio"
echo "slope_min_ratio = $&slope_min"
echo "dead_zone_ps = $&dead_zone_ps"
echo "pulse_ps = $&width"
echo "reset_delay_ps = $&delay"
.endc
.end
