pump charge at the hand-back after a run of large phase errors

.param sign = 1
.param tper = 4n
.param tedge = 60p
.param acquire = 5
vsup vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vbias vdd_bias 0 {vdd}

* Reference, and feedback late by 1.5 ns (sign 1) or early by 0.9 ns (sign -1) for five cycles,
* then on time. A TSPC flop of the pfd drops its output when its input falls, so the error and
* the reset after it must end inside the input's high time: 2 ns for the reference, and 1.33 ns
* for the feedback, whose pulses are one third of the period as div3 makes them.
vref sref 0 pulse(0 {vdd} 3n {tedge} {tedge} {tper / 2 - tedge} {tper})
rref sref ref 200
vfb1 sfb1 0 pulse(0 {vdd} {3n + (sign > 0 ? 1.5n : -0.9n)} {tedge} {tedge} {tper / 3 - tedge} {tper} {acquire})
vfb2 sfb sfb1 pulse(0 {vdd} {3n + acquire * tper} {tedge} {tedge} {tper / 3 - tedge} {tper})
rfb sfb fb 200

* pump bias from a pmos mirror of the bias block's kind, 25 uA, code 3 for 100 uA
iref pd 0 2.0833u
xpd pd pd vdd_bias vdd_bias sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4
xpm ibcp pd vdd_bias vdd_bias sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=48

* pfd on its own supply, so that the pump's power and the pfd's are read apart
xpfd vdd_pfd 0 ref fb up upb dn dnb pfd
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
let dump_worst = 0
let excursion_worst = 0
foreach s 1 -1
  alterparam sign = $s
  if $s gt 0
    set label = late
  else
    set label = early
  end
  reset
  tran 2p 46n 0 5p

  * cycles from 1.5 ns before the reference edges at 3 + 4k ns, clear of the last 2 ns pulse;
  * the hand-back cycle is k = 5, the steady lock cycle k = 10
  let t0 = 1.5e-9 + 5 * 4e-9
  let t1 = t0 + 4e-9
  meas tran q_hand integ i(vmeas) from=$&t0 to=$&t1
  let t0 = 1.5e-9 + 10 * 4e-9
  let t1 = t0 + 4e-9
  meas tran q_lock integ i(vmeas) from=$&t0 to=$&t1
  let t0 = 1.5e-9 + 6 * 4e-9
  let t1 = t0 + 4e-9
  meas tran q_next integ i(vmeas) from=$&t0 to=$&t1

  * power over three lock cycles, the pump's 25 uA reference counted with the bias block
  let t0 = 1.5e-9 + 8 * 4e-9
  let t1 = t0 + 12e-9
  meas tran i_pump avg i(vsup) from=$&t0 to=$&t1
  meas tran i_pfd avg i(vpfd) from=$&t0 to=$&t1
  let pump_uw = -1e6 * i_pump * v(vdd)[0]
  let pfd_uw = -1e6 * i_pfd * v(vdd)[0]

  * dummy node against vcp, over the acquisition and at the hand-back edge
  let offset = v(xcp.dummy) - v(vcp)
  meas tran d_max max offset from=2n to=23n
  meas tran d_min min offset from=2n to=23n
  meas tran d_hand find offset at=23n
  let dump_fc = 1e15 * (q_hand - q_lock)
  let next_fc = 1e15 * (q_next - q_lock)
  let lock_fc = 1e15 * q_lock
  let excursion_mv = 1e3 * (d_max - d_min + abs(d_max + d_min)) / 2
  let hand_mv = 1e3 * d_hand
  echo "dump_fc_$label = $&dump_fc"
  echo "next_cycle_fc_$label = $&next_fc"
  echo "lock_cycle_fc_$label = $&lock_fc"
  echo "dummy_excursion_mv_$label = $&excursion_mv"
  echo "dummy_at_handback_mv_$label = $&hand_mv"
  echo "pump_power_uw_$label = $&pump_uw"
  echo "pfd_power_uw_$label = $&pfd_uw"
  if abs(dump_fc) gt abs(const.dump_worst)
    let const.dump_worst = dump_fc
  end
  if excursion_mv gt const.excursion_worst
    let const.excursion_worst = excursion_mv
  end
  setplot const
  destroy tran1
end
echo "dump_fc = $&dump_worst"
echo "dummy_excursion_mv = $&excursion_worst"
.endc
.end
