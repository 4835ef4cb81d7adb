# Real-number model

The model closes the loop around rtl/pll_ctrl.sv with one SystemVerilog module for each analog block (model/sv/). Verilator builds it with `--binary --timing`, and every file runs on a 1 ps time unit with 1 fs precision, so edge times carry no rounding drift over a 30 µs run. Each block reads its own values from plusargs, which model/model.py writes from the parameter file. A missing value stops the run with an error.

| module | block | behaviour |
|---|---|---|
| ldo | bias and both LDOs | `ok` rises `ldo.start_s` after `en`, falls with it |
| vco | VCO and coil | phase integrator, one event a half cycle at f = 1 / (2π √(L (c_fixed + band c_lsb + c_var(vtune)))), vtune clamped to 0 to 1.2 V. Starts `vco.start_s` after enable at a code with `amp_v > 0`. The amplitude settles towards `amp_v[trim]` with `amp_tau_s` and, once disabled, rings down at Q = 10 until it falls under 50 mV, when the edges stop |
| pkdet | peak detector | `amp_ok` follows amplitude > `threshold_v` once the comparison has held for `settle_s`, sampled every 1 ns |
| vtmon | vtune monitor | `vt_lo`, `vt_hi` at `vlo`, `vhi` with 10 mV of hysteresis, sampled every 1 ns |
| fbdiv | feedback /24 | counts VCO rising edges, fb high for the first 12 |
| div2 | count and logic clocks | toggles, holds its state with its clock stopped |
| pfd | PFD | up and dn flops, both cleared `pfd.reset_s` after both are high; edges inside the clear are lost |
| cp | pump | Icp = `icp_unit_a` (code + 1), up at (1 + mismatch / 2), down at (1 - mismatch / 2), off without the bias |
| lf | loop filter | exact solution between events (below) |
| odiv | output /2 and /4 | two toggle stages with 20 ps and 30 ps clock-to-output delays; select and stop are taken on a VCO edge where both stages are low |

The filter nodes are C1 behind R1, vcp on C2 and vtune on C3 (the parameter file's c3 includes the varactor load). With y = √C v the network is dy/dt = -S y + j with S symmetric, so a Jacobi decomposition of S, made once at start, gives modes that each decay on their own, and the state is advanced exactly over any interval of constant pump current. The filter advances at every pump change and every VCO half cycle, and the VCO reads vtune from the last advance, at most one half cycle old. pre adds 3 kΩ from vcp and 6 kΩ from vtune to vmid = 0.6 V, which is a second decomposition. The pump's current is set to zero for an interval that starts with vcp at a rail.

## Running it

pll_model.sv reads a command script (`+script=`), stops at `+stop_us=` of simulated time, and writes every change of the controller's outputs, amp_ok, vt_lo, vt_hi and stopped, with vtune every 50 ns, to `+trace=`. Its standard output holds only `name = number` lines and `#` comments, and model.py rejects any other line, a repeated name or a value that is not finite.

| command | action |
|---|---|
| `ref F` | reference at F Hz, started if stopped |
| `stop` | reference held low |
| `step S` | every reference edge from the next rising one moves earlier by S seconds |
| `rst V`, `pd V` | rst_n, pd_pin |
| `write A D` | one register write, clk-synchronous |
| `delay T` | T µs |
| `wait LABEL SIGNAL V T` | until SIGNAL equals V, at most T µs, printing LABEL = time |
| `amp K` | every trim code's amplitude times K (a temperature drift) |
| `mark LABEL`, `probe LABEL` | time, or time and the state of the loop |
| `edges N` | the next N reference and fb rising edges, in ps |
| `end` | summary and finish |

`run_model(params, folder, jobs=2)` builds the model once per folder (rebuilt when a source or the pump table changes, `-j 2`), then runs from reset at references from 245 to 255 MHz in steps under 0.25 % and a quarter band step (18 points), in both output modes, each bounded at 30 µs to lock and 2 µs beyond. It returns the worst lock time (a case with no lock counts at the bound and is listed), the total assertion failures, and the linear loop's closed-loop -3 dB bandwidth and phase margin at each lock point (model/loopfilter.py with Kvco the tank's local slope at the case's band and vtune, Icp from its pump code). `step_response` locks at 250 MHz, waits 8 µs, moves the reference 50 ps earlier and returns the fb-minus-reference offsets of the ten following cycles, less the steady offset before the step. `python3 model/model.py --params FILE --folder DIR` prints the rows. HARCC6_PLL_CTRL, when set, names another controller source, for example a copy with a slip.

## Assertions

Each failure is counted and the first five of each kind are printed. Level checks fail once an episode, after the time given.

| name | fails when |
|---|---|
| out_pulse | an output pulse, high or low, is shorter than 0.9 VCO period (half the /2 period), unless pd has taken the output rail |
| trim_state, trim_locked | trim changes outside START, CHECK and TRIM (bias_fast low on both sides of the change), or while locked |
| band_state, band_locked | band changes outside BAND (pre high, VCO on, bias_fast low) and CLOSE (pump on, not locked), or while locked |
| icp_table | the pump runs at a code other than the table's for its band, in automatic mode |
| locked_freq | locked for 200 ns with f_vco / f_ref more than 1 % off 24 |
| locked_vtune | locked for 200 ns with vtune more than 15 mV outside vlo to vhi |
| cal_fail_pump, locked_pump, pre_pump, vco_ldo | cal_fail with the pump on, locked with it off, pump and pre together, VCO without its LDO, each for 20 ns |
| out_before_lock | out_en for 20 ns before the first lock since reset, pd or standby, unless forced |
| watchdog | 1.1 µs after the reference stopped in lock: locked or the pump still on, or lol low |
| pd_async | pd_pin high for 10 ns with an enable still on |

Writes through the script, a reset and pd give the code checks three clk cycles of grace.

## Logic bench

tests/logic/logic_bench.py builds the model with rtl/pll_ctrl.sv and the parameter file, runs each case below as one script, judges it in Python from the printed figures and the trace, and prints `failures` and `cases`. A case fails on any assertion failure as well as on its own checks. Every lock is checked for time from release (20 µs), no cal_fail, band among those that reach the target inside vlo to vhi, vtune in that window, frequency within 100 ppm, the table's pump code, the output off until lock and running after it. A cold lock is also checked for trim equal to the lowest code with amp_ok plus 2, a band search of at least two code changes with the loop precharged, ending within one band of the count's answer.

| case | what is checked beyond the lock |
|---|---|
| lock_245, lock_250, lock_255 | |
| boundary_F | references at which a band's frequency at vmid is 24 times the reference, inside 245 to 255 MHz (four) |
| cal_fail_reference_low, _high | 200 and 300 MHz: cal_fail within 30 µs, pump off, no lock, output never enabled |
| cal_fail_amplitude | every code at half amplitude: cal_fail within LDO and START limits, pump never on |
| reset_in_trim, reset_in_band | reset values while rst_n is low, enables off within 5 ns, a full new lock |
| reference_lost | locked low, lol high and pump off within 20 ns of the stop, vtune moved under 50 mV and then within 5 mV over 3 µs, VCO running, relock within 3 µs with the codes kept, lol kept until lol_clear; also reference_lost_late (clk stopped at its other level) and reference_lost_high_pump (the table's highest code) |
| standby_wake | standby stops VCO, pump and output and keeps the codes; the wake locks in the kept band with no band search and the kept trim |
| standby_wake_drift | as above with the amplitude lowered so that the kept code still holds but the two below fail: no new trim search |
| standby_wake_retrim | amplitude lowered below threshold at the kept code: a full TRIM to the new lowest code plus 2, kept band |
| mode_change, _phase1 to 3 | /2 and /4 in turn, no short pulse, output period 2 or 4 VCO periods, lock kept; the phases start the output divider in each of its four states, because in lock every clk edge meets it in one state |
| disable, _phase1 to 3 | standby and pd with no short pulse, stopped within 2 ns of out_en |
| pd_reference_stopped | pd_pin with no reference turns every enable off within 5 ns; lock after pd is released |
| amplitude_lost | amplitude lowered in lock: locked low and lol high |

## Default parameter file

tests/cases/model_params_tt.json is hand-written from the tt figures and the architecture, not fitted by model/fit.py. The tank has L = 1 nH and 703.6 fF in all at band 6 and vtune 0.531 V (6.000 GHz). The varactor's slope is a parabola in vtune with its peak at 0.6 V and zeros at -0.03 and 1.23 V, scaled to give 264 MHz/V at 0.531 V, so Kvco stays monotonic over the rail-to-rail range and falls to 0.9 of its peak at 0.4 and 0.8 V. c_lsb = 15.56 fF makes a band step of 1.1 %, and c_fixed takes the rest. The amplitude rises 20 mV a code from 0.265 V, so code 22 is the lowest above the 0.70 V threshold and TRIM should keep 24, the code that the transistor loop bench uses at tt. The LDO start (0.94 µs) and the reset pulse (207 ps) are the bench figures at tt, the amplitude time constant (15 ns), start delay (5 ns), detector settling (0.25 µs) and pump mismatch (2 %) are estimates, and the filter is the architecture's, with 0.3 pF of varactor load in c3.

The band step follows the architecture. The VCO bench's range at tt (5.59 to 6.36 GHz over 16 bands and 0.3 to 0.9 V) suggests a step nearer 0.75 %.

## Results

Model runs with rtl/pll_ctrl.sv as of 03:12, default parameter file, on a machine loaded to about 8 of its 8 cores by other runs.

| figure | value | run |
|---|---|---|
| lock from reset, worst of 36 cases | 11.44 µs | `model/model.py`, build/model/tt |
| assertion failures | 0 | same |
| closed-loop bandwidth over the sweep | 3.38 to 3.85 MHz | same |
| phase margin, worst | 60.2° | same |
| lock bands over 245 to 255 MHz | 8 to 5, vtune 0.515 to 0.755 V | same |
| phase step of 50 ps, offset after 10 cycles | 36.4 ps | `step_response`, build/model/tt |
| static phase offset in lock | -4.2 ps (2 % mismatch over a 207 ps reset) | same |
| logic bench | 0 failures in 28 cases | `tests/logic/logic_bench.py`, build/watchdog/bench_final |
| vtune when the reference stops in lock | 0.530 V to 0.496 V in the 12 ns before the watchdog turns the pump off, then held (VCO 0.15 % low) | reference_lost case, build/watchdog/bench_final |
| run time, build and 36 cases | 29 s wall, 48 s CPU (9 s wall, 13 s CPU with the build kept) | `model/model.py`, build/model/tt |
| run time, logic bench with its build | 27 s wall, 41 s CPU | build/model/bench |

Four slips, each applied by hand to a copy of pll_ctrl.sv under build/, all fail the bench: no trim margin (12 cases), a watchdog that never clears locked (reference_lost), a band search in the wrong direction (23 cases) and the output enabled in CLOSE (25 cases, by out_before_lock). A select in the output divider that changes on any VCO edge fails seven cases: six of the eight mode and disable cases, and reset_in_band, where the output starts after the relock with a 20 ps pulse.

## Limits

The coil Q (10), the precharge switches (3 kΩ, 6 kΩ), the vtmon hysteresis (10 mV) and the output divider's stage delays (20 ps, 30 ps) are constants of the modules, not parameters. pd removes the output rail at once, so a pulse that it cuts is not judged. The dividers have no delay, so the model's static phase offset holds only the pump mismatch.
