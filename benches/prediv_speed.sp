prediv speed, clocked by vcobuf from a tank-like source, loaded by div2

* the ldo holds vddl at 1.0 V +/- 2 %, taken low at the slow corner and high at the fast one
.param vddl = {1.0 + (vdd - 1.2) / 3}
.param fin = 6e9
.param amp = 0.4

vsupply vddl 0 {vddl}
vbuffer vddl_buf 0 {vddl}
vground vss 0 0

* tank: 0.8 V differential peak about vddl, 200 ohm a side at resonance.
* The swing grows from 2 mV to full over about six cycles, so every point starts from the
* balanced operating point as a real oscillator would.
btankp sp 0 v = {vddl} + {amp} * min(1, 0.005 * exp(time * {fin} / 1.2)) * sin(2 * pi * {fin} * time)
btankn sn 0 v = {vddl} - {amp} * min(1, 0.005 * exp(time * {fin} / 1.2)) * sin(2 * pi * {fin} * time)
rtankp sp inp 200
rtankn sn inn 200

xbuf vddl_buf vss inp inn ckp ckn vcobuf
xdut vddl vss ckp ckn q prediv
xnext vddl vss q q8 div2

.control
set num_threads = 1
option method=trap
let f_max_ghz = 0
let failed = 0
let steps = 40
* from the balanced start the chain needs about 27 cycles to reach div2 at 7.5 GHz, ss
let settle = 48
let window = 48

foreach f 5.5e9 5.8e9 6.1e9 6.4e9 6.7e9 6.9e9 7.2e9 7.5e9 7.8e9 8.1e9 8.5e9 9.0e9 10.0e9
  alterparam fin = $f
  reset
  let period = 1 / $f
  let tstep = period / steps
  let tstop = (settle + window + 1) * period
  tran $&tstep $&tstop 0 $&tstep
  linearize v(sp) v(sn) v(ckp) v(ckn) v(q) v(q8) v(vddl)
  let vdd_l = v(vddl)[0]
  * the window starts a quarter cycle late so that no tank crossing sits on its edge
  let n0 = settle * steps + steps / 4
  let n1 = n0 + window * steps
  let m = n1 - n0
  let k = m - 1

  * input and buffer cycles from the differential zero crossings
  let tank_up = (v(sp)[$&n0, $&n1] - v(sn)[$&n0, $&n1]) gt 0
  let clock_up = (v(ckp)[$&n0, $&n1] - v(ckn)[$&n0, $&n1]) gt 0
  let rises_tank = mean((tank_up[1, $&m] - tank_up[0, $&k]) gt 0.5) * m
  let rises_clock = mean((clock_up[1, $&m] - clock_up[0, $&k]) gt 0.5) * m

  * outputs count full swings only: an edge counts when the output rises through 70 % of
  * vddl after it last fell through 30 %, so a partial pulse or a missed one changes the count.
  * The state is tracked from one div2 period before the window so that an edge that has
  * started but not finished at the window's start is neither lost nor counted twice.
  let lead = 8 * steps
  let n_start = n0 - lead
  let n_w = n1 - n_start
  foreach node q q8
    let w = v($node)[$&n_start, $&n1]
    let state = w[0] gt 0.5 * vdd_l
    let edges = 0
    let i = 1
    while i le n_w
      if state lt 0.5
        if w[i] gt 0.7 * vdd_l
          let state = 1
          let edges = edges + (i gt lead)
        end
      else
        if w[i] lt 0.3 * vdd_l
          let state = 0
        end
      end
      let i = i + 1
    end
    let rises_$node = edges
  end

  let ghz = $f / 1e9
  let good = (abs(rises_tank - window) lt 0.5) * (abs(rises_clock - window) lt 0.5)
  let good = good * (abs(rises_q - window / 4) lt 0.5) * (abs(rises_q8 - window / 8) lt 0.5)
  echo "sweep $&ghz GHz: $&rises_tank input, $&rises_clock buffer, $&rises_q prediv, $&rises_q8 div2 full-swing rising edges"
  if good > 0.5
    if failed < 0.5
      let f_max_ghz = ghz
    end
  else
    let failed = 1
  end
  setplot tran1
  destroy all
end

if f_max_ghz < 1
  echo "error: prediv does not divide by 4 at the lowest point of the sweep"
else
  echo "f_max_ghz = $&f_max_ghz"
end
.endc

.end
