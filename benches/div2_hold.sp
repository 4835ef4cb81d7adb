div2 holding its state with the clock stopped, and its speed on vddl

* the ldo holds vddl at 1.0 V +/- 2 %, taken low at the slow corner and high at the fast one
.param vddl = {1.0 + (vdd - 1.2) / 3}
.param ffb = 1.53e9
.param flogic = 127.5e6
.param hold = 20e-6
.param stophigh = 0
.param tfb = {1 / ffb}
.param tlogic = {1 / flogic}
.param edge_fb = 40e-12
.param edge_logic = 150e-12
.param cycles_fb = 72
.param cycles_logic = 6
.param tstart = 1e-9
.param tstop_clk = {tstart + cycles_logic * tlogic}
.param tresume = {tstop_clk + hold}

vsupply vdd_lg 0 {vdd}
vlow vdd_fb 0 {vddl}

* third feedback stage at 1.53 GHz on vddl, loaded by div3; the clock is two bursts around the stop,
* and a step holds it high through the stop in the second run
vfb1 sfb1 0 pulse(0 {vddl} {tstart} {edge_fb} {edge_fb} {tfb / 2 - edge_fb} {tfb} {cycles_fb})
vfb2 sfb2 sfb1 pulse(0 {vddl} {tresume + tfb / 2} {edge_fb} {edge_fb} {tfb / 2 - edge_fb} {tfb} {cycles_fb})
vfb3 sfb sfb2 pwl(0 0 {tstop_clk + tfb / 4} 0 {tstop_clk + tfb / 4 + edge_fb} {stophigh * vddl}
+ {tresume} {stophigh * vddl} {tresume + edge_fb} 0)
rfb sfb ckfb 200
xfb vdd_fb 0 ckfb qfb div2
xnextfb vdd_fb 0 qfb by6 div3

* logic clock at 127.5 MHz on vdd, loaded by four inverters
vlg1 slg1 0 pulse(0 {vdd} {tstart} {edge_logic} {edge_logic} {tlogic / 2 - edge_logic} {tlogic} {cycles_logic})
vlg2 slg2 slg1 pulse(0 {vdd} {tresume + tlogic / 2} {edge_logic} {edge_logic} {tlogic / 2 - edge_logic} {tlogic} {cycles_logic})
vlg3 slg slg2 pwl(0 0 {tstop_clk + tlogic / 4} 0 {tstop_clk + tlogic / 4 + edge_logic} {stophigh * vdd}
+ {tresume} {stophigh * vdd} {tresume + edge_logic} 0)
rlg slg cklg 200
xlg vdd_lg 0 cklg qlg div2
xn1 o1 qlg 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 o1 qlg vdd_lg vdd_lg sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 o2 qlg 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 o2 qlg vdd_lg vdd_lg sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3 o3 qlg 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 o3 qlg vdd_lg vdd_lg sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4 o4 qlg 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4 o4 qlg vdd_lg vdd_lg sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads = 1
option method=trap
setplot const
let hold_ok = 1

* Two runs, clocks stopped low then high. The step is capped at 2 ns, so the 20 us stop costs at
* most 10 000 steps, and while the clocks run the edges' breakpoints and the truncation error
* set it.
foreach level 0 1
  alterparam stophigh = $level
  reset
  let t_start = 1e-9
  let t_logic = 1 / 127.5e6
  let t_fb = 1 / 1.53e9
  let t_stop = t_start + 6 * t_logic
  let t_resume = t_stop + 20e-6
  let t_end = t_resume + 7 * t_logic
  let t_max = t_fb / 40
  tran $&t_max $&t_end 0 2e-9

  foreach stage fb lg
    let v_hi = v(vdd_$stage)[0]

    * full-swing transitions of q and rising edges of ck, counted with 30/70 hysteresis
    let qv = v(q$stage)
    let cv = v(ck$stage)
    let tv = time
    let n = length(tv)
    let t_a = t_stop + 5e-9
    let t_b = t_resume - 1e-9
    let q_state = qv[0] gt 0.5 * v_hi
    let c_state = cv[0] gt 0.5 * v_hi
    let q_before = 0
    let q_during = 0
    let q_after = 0
    let c_before = 0
    let c_after = 0
    let i = 1
    while i lt n
      if q_state gt 0.5
        if qv[i] lt 0.3 * v_hi
          let q_state = 0
          let q_before = q_before + (tv[i] lt t_a)
          let q_during = q_during + ((tv[i] ge t_a) and (tv[i] lt t_resume))
          let q_after = q_after + (tv[i] ge t_resume)
        end
      else
        if qv[i] gt 0.7 * v_hi
          let q_state = 1
          let q_before = q_before + (tv[i] lt t_a)
          let q_during = q_during + ((tv[i] ge t_a) and (tv[i] lt t_resume))
          let q_after = q_after + (tv[i] ge t_resume)
        end
      end
      if c_state gt 0.5
        if cv[i] lt 0.3 * v_hi
          let c_state = 0
        end
      else
        if cv[i] gt 0.7 * v_hi
          let c_state = 1
          let c_before = c_before + (tv[i] lt t_a)
          let c_after = c_after + (tv[i] ge t_resume)
        end
      end
      let i = i + 1
    end

    * q through the stop, from the settled stop edge to just before the resume edge
    meas tran q_min min v(q$stage) from=$&t_a to=$&t_b
    meas tran q_max max v(q$stage) from=$&t_a to=$&t_b
    let drift_mv = 1e3 * (q_max - q_min)

    * largest move of a dynamic node inside the stage through the stop
    let node_mv = 0
    foreach node x y qb
      meas tran n_min min v(x{$stage}.$node) from=$&t_a to=$&t_b
      meas tran n_max max v(x{$stage}.$node) from=$&t_a to=$&t_b
      if 1e3 * (n_max - n_min) gt node_mv
        let node_mv = 1e3 * (n_max - n_min)
      end
    end
    let kept = (q_during eq 0) and ((q_min gt 0.9 * v_hi) or (q_max lt 0.1 * v_hi))
    let divides = (abs(q_before - c_before) le 1) and (q_after eq c_after)
    if c_after lt 5
      echo "error: only $&c_after clock edges after the stop at $stage"
    end
    let ok = kept and divides
    let const.hold_ok = const.hold_ok and ok
    echo "hold_$stage$level = $&ok"
    echo "hold_drift_mv_$stage$level = $&drift_mv"
    echo "node_drift_mv_$stage$level = $&node_mv"
    echo "q_edges_after_$stage$level = $&q_after"
    echo "ck_edges_after_$stage$level = $&c_after"
    echo "q_edges_during_$stage$level = $&q_during"
  end
  destroy all
end
echo "hold_ok = $&hold_ok"

* speed of the feedback stage, the highest clock of the list at which q toggles on every
* rising edge of a 72-cycle burst; the list stops at the first failure
alterparam stophigh = 0
setplot const
let f_max_ghz = 0
let failed = 0
foreach f 1.53e9 2e9 2.5e9 3e9 3.5e9 4e9 4.5e9 5e9 6e9
  if failed eq 0
    alterparam ffb = $f
    reset
    let t_f = 1 / $f
    let t_end = 2e-9 + 72 * t_f
    let t_max = t_f / 50
    tran $&t_max $&t_end 0 $&t_max
    let v_hi = v(vdd_fb)[0]
    let qv = v(qfb)
    let cv = v(ckfb)
    let tv = time
    let n = length(tv)
    let i = 0
    while tv[i] lt 1e-9 + 4 * t_f
      let i = i + 1
    end
    let q_state = qv[i] gt 0.5 * v_hi
    let c_state = cv[i] gt 0.5 * v_hi
    let q_count = 0
    let c_count = 0
    while i lt n
      if q_state gt 0.5
        if qv[i] lt 0.3 * v_hi
          let q_state = 0
          let q_count = q_count + 1
        end
      else
        if qv[i] gt 0.7 * v_hi
          let q_state = 1
          let q_count = q_count + 1
        end
      end
      if c_state gt 0.5
        if cv[i] lt 0.3 * v_hi
          let c_state = 0
        end
      else
        if cv[i] gt 0.7 * v_hi
          let c_state = 1
          let c_count = c_count + 1
        end
      end
      let i = i + 1
    end
    if c_count lt 60
      echo "error: only $&c_count clock edges at $f Hz"
    end
    if abs(q_count - c_count) le 1
      let const.f_max_ghz = $f / 1e9
    else
      let const.failed = 1
    end
    destroy all
  end
end
if f_max_ghz lt 1.5
  echo "error: div2 does not divide at 1.53 GHz"
end
echo "f_max_ghz = $&f_max_ghz"
.endc
.end
