prediv first stage speed, driven by vcobuf from a tank-like source

* the ldo holds vddl at 1.0 V +/- 2 %, taken low at the slow corner and high at the fast one
.param vddl = {1.0 + (vdd - 1.2) / 3}
.param fin = 6e9
.param amp = 0.4

vsupply vddl 0 {vddl}
vground vss 0 0

* tank: 0.8 V differential peak about vddl, about 200 ohm a side at resonance
vtankp sp 0 sin({vddl} {amp} {fin})
vtankn sn 0 sin({vddl} {-amp} {fin})
rtankp sp inp 200
rtankn sn inn 200

xbuf vddl vss inp inn ck vcobuf
xdut vddl vss ck q prediv
xnext vddl vss q q8 div2

.control
set num_threads = 1
let half = v(vddl)[0] / 2
let f_max_ghz = 0
let failed = 0
let steps = 40
let settle = 24
let window = 24

foreach f 3.0e9 3.5e9 4.0e9 4.5e9 5.0e9 5.5e9 5.8e9 6.0e9 6.3e9 6.5e9 6.8e9 7.0e9 7.5e9 8.0e9
  alterparam fin = $f
  reset
  let period = 1 / $f
  let tstep = period / steps
  let tstop = (settle + window) * period
  tran $&tstep $&tstop 0 $&tstep
  linearize v(ck) v(xdut.o1) v(q) v(vddl)
  let vdd_l = v(vddl)[0]
  let n0 = floor(settle * steps)
  let n1 = n0 + window * steps
  let ck_w = v(ck)[$&n0, $&n1]
  let o1_w = v(xdut.o1)[$&n0, $&n1]
  let q_w = v(q)[$&n0, $&n1]
  let len = length(o1_w)

  * rising crossings at 30 % and 70 % of vddl must agree, so partial swings count as failures
  let ck_lo = ck_w gt 0.3 * vdd_l
  let ck_hi = ck_w gt 0.7 * vdd_l
  let o1_lo = o1_w gt 0.3 * vdd_l
  let o1_hi = o1_w gt 0.7 * vdd_l
  let q_lo = q_w gt 0.3 * vdd_l
  let q_hi = q_w gt 0.7 * vdd_l
  let m = len - 1
  let k = len - 2
  let rises_ck = mean((ck_hi[1, $&m] - ck_hi[0, $&k]) gt 0.5) * m
  let rises_o1 = mean((o1_hi[1, $&m] - o1_hi[0, $&k]) gt 0.5) * m
  let rises_o1_lo = mean((o1_lo[1, $&m] - o1_lo[0, $&k]) gt 0.5) * m
  let rises_q = mean((q_hi[1, $&m] - q_hi[0, $&k]) gt 0.5) * m
  let rises_q_lo = mean((q_lo[1, $&m] - q_lo[0, $&k]) gt 0.5) * m
  let ghz = $f / 1e9
  let good = (abs(rises_ck - window) lt 0.5) * (abs(rises_o1 - window / 2) lt 0.5) * (abs(rises_o1_lo - window / 2) lt 0.5) * (abs(rises_q - window / 4) lt 0.5) * (abs(rises_q_lo - window / 4) lt 0.5)
  echo "sweep $&ghz GHz: input $&rises_ck, first stage $&rises_o1, output $&rises_q rising edges in $&window input cycles"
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

echo "f_max_ghz = $&f_max_ghz"
.endc

.end
