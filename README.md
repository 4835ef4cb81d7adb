# harcc6

harcc6 is a 3.0 GHz integer-N sampling-clock PLL for the high-speed ADC of a mixed-signal SoC, in IHP SG13G2 with 1.2 V devices. A 245 to 255 MHz reference is multiplied by 24 onto a 5.88 to 6.12 GHz dual-conduction class-C LC VCO, and the VCO is divided by 2 or 4 to clock the ADC's 150 fF sampling switch at 2.94 to 3.06 GHz or 1.47 to 1.53 GHz. The VCO's main pair is gate-biased below threshold so that it conducts only near the voltage peaks, and an auxiliary pair with a source resistor starts the oscillation and gives way once the amplitude has built. Every block is a hand-written SPICE subcircuit on kit devices.

```
refin ─► refbuf ─► refck ─────────────────► pfd ─► cp ─► lf ─► vtune ──┬──► vtmon ─► vt_lo, vt_hi
           │                                 ▲                          ▼
           └─► div2 ─► clk                   │ fb                 vco + coil (VDDL)
                                             │                      │        │
             amp_ok ◄─ pkdet ◄──── tank    lvlsh ◄─ fbdiv ÷24 ◄─ vcobuf   vcobuf (VDDO)
             fb_cnt ◄─ div2 ◄─ fb            bias ─► ldo ─► VDDL            │
                                                  └► ldo ─► VDDO   out ◄─ obuf ◄─ odiv ÷2/÷4
```

## Results

The loop locks at tt, ss and ff in the settling run, with a behavioural oscillator and /24 fitted to their transistor benches at each corner, as the specification allows for a run longer than 30 minutes. Ten reference cycles of the whole PLL on transistors then count 24 VCO cycles in every reference cycle and correct a 50 ps phase step with the right sign at all three corners, and the real-number model's correction of the same step agrees within 9 %. pll_ctrl calibrates the real-number model from reset at every reference from 245 to 255 MHz, and its own bench, reset test and flow pass. The rows that miss are in signoff/pending with their figures and reasons: in the sign-off run, the duty cycle at ss with mismatch and the supply-induced jitter at ss. Start-up and lock fail as well in two sets of block runs outside the sign-off, on the netlists of c98bd56: at ss, 1.14 V and -40 C, a crossing of the stated ranges, the VCO's top trim code reaches 0.59 V against the detector's 0.70 V, so calibration, which waits for amp_ok at the top code, ends in cal_fail and the PLL does not lock there (the VCO bench ran at that crossing, the loop did not), and the duty cycle without mismatch is out of its limits at 55.8 to 56.3 % (`make crossings`); and codes calibrated at one temperature do not hold across -40 to 125 C: band 6 calibrated at -40 C loses the 6.0 GHz lock window at 125 C, and the trim kept at 27 C gives 0.634 V at -40 C against amp_ok's 0.70 V (`make drift` at tt). Figures marked schematic come from transistor simulations, figures marked model from the real-number model with parameters fitted at the corner. None is from an extracted layout.

The figures are from the sign-off run of `.ci/run` on a fresh clone of commit d72d581 (build/signoff/harcc6/spec/table.md there), unless stated otherwise. Every bench made its own runs at its own corner, with the loads, pushing, varactor load and pump code of that corner.

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| frequency error, last 20 reference cycles (the worst of the window and its two halves) | 20 ppm | 4.2 | 19.7 | 2.0 | schematic: loop bench, settling run (bias, refbuf, pfd, cp, lf and vtmon as transistors); at ss the loop is still settling at 1.2 µs (doc/notes/loop-bench-runtime.md) |
| static phase error, last 10 cycles | 25 ps | 13.1 | 10.6 | 3.7 | same run |
| VCO cycles in each reference cycle | 24 | 24 | 24 | 24 | schematic: loop bench, transistor run of the whole PLL, counted between feedback edges centred between tank edges (doc/notes/loop-count-startup.md) |
| correction of a 50 ps phase step over ten cycles | at least 5 ps | 14.0 | 10.6 | 16.2 | same runs, the step run less the same run held without the step |
| model against transistors on that step | 20 % | 8.6 | 7.0 | 5.9 | model and schematic (doc/notes/model-pump-gain.md) |
| lock band, vtune, Kvco at 250 MHz | | 6, 0.587 V, 235 MHz/V | 4, 0.709 V, 187 MHz/V | 9, 0.671 V, 227 MHz/V | schematic: the loop bench's VCO fit, on the light VCO deck (doc/notes/vco-light-deck.md) |
| varactor load on vtune at lock | | 0.165 pF | 0.105 pF | 0.113 pF | schematic: sim/vco.py vtune_load in the loop bench |
| loop bandwidth over the reference sweep | 1.5 to 4 MHz | 2.48 to 3.43 | 2.09 to 3.01 | 2.88 to 3.64 | model: pump code 2 in every band, the pump's gain near lock fitted at the corner, the tank fitted on the model bench's own VCO points |
| phase margin, worst | 50° | 62.2 | 62.1 | 61.6 | model |
| lock from reset, worst over 245 to 255 MHz and both output modes | 20 µs | 11.7 | 13.5 | 11.7 | model, with the LDO state at 2.0 µs |
| model assertions failed | 0 | 0 | 0 | 0 | model |
| integrated jitter, 10 kHz to 50 MHz, 3 GHz output | 1.5 ps | 0.94 | 1.33 | 1.40 | estimate from ISF and .noise sensitivities (model/budget.py), not a noise simulation; the VCO's supply share takes one figure at every offset: the VCO's frequency modulation from a 10 MHz ripple on the regulators' supply, per volt of the ripple that reaches VDDL (the supply bench's vco_pushing_mhz_per_v). That is not VDDL's own pushing, which rises with frequency and was not measured as a curve, so the share is neither an upper nor a lower bound (doc/notes/supply-jitter.md) |
| VCO figure of merit at 1 MHz (stretch) | -172 dB | -175.2 | | | same estimate |
| supply-induced jitter, 20 mV pp at 10 MHz | 2 ps pp | 1.67 | 3.41 | 1.81 | schematic sensitivities (benches/supply.py) through the fitted loop |
| VCO range over the bands | 5.88 to 6.12 GHz | 5.60 to 6.32 | 5.46 to 6.22 | 5.72 to 6.41 | schematic: `benches/vco.py --rows` on the light deck (trim codes 18, 25, 12) |
| smallest band overlap, 0.4 to 0.8 V | 30 % | 90.9 | 54.6 | 121.2 | same runs (47 % at ss before was read while the regulator still recovered, doc/notes/vco-light-deck.md) |
| reference spur at the 3 GHz output | -42 dBc | -95.1 | -96.4 | -93.4 | schematic: spur bench at pll_ctrl's pump code 2 (sf -96.4, fs -96.5) |
| duty cycle at 3.06 GHz, 12 mismatch samples | 47 to 53 % | 48.9 to 51.6 | 38.6 to 53.8, no output in 2 samples | 48.6 to 50.5 | schematic: duty bench with the kit's mismatch, VDDO from a regulator and the clock through vcobuf (sf 47.95 to 50.7, fs 50.0 to 52.5) |
| total power, 3 GHz mode | 36 mW | 19.2 | | | schematic: the power bench's held transistor run, plus 1.0 mW for the logic |
| logic bench, reset test, flow | 0 failures, 0 unknown, no negative slack | 28 cases, 0 failures; 0 unknown; setup 2.34 ns, hold 0.09 ns, 0 violations | | | Verilator, Icarus, OpenROAD (921 cells after synthesis) |

The lock transient of the settling run at tt is in doc/plots/lock_transient.png, the VCO's conduction in doc/plots/vco_conduction.png and the tuning curves at each corner in doc/plots/tuning_curves.png (plots/tuning_curves.py from the VCO bench's tables); these three come from runs on earlier netlists (before the bias block's slow line filters) and were not made again. The phase noise by source at tt in doc/plots/phase_noise.png (model/budget.py) comes from an earlier model run with the pushing at 40 MHz/V (jitter 0.29 ps there), and was not made again with the measured pushing. A step of the whole transistor PLL takes about 29 ms at tt, so a 1.2 µs settling run on transistors alone would take well over an hour, and the two-run method stands.

## Use

The main job closes the loop at the typical corner, prints each simulation as it starts and ends, prints its figures and writes the lock-transient plot to doc/plots/lock_transient.png (add CORNER=ss or CORNER=ff for the other corners):

    make loop

The tests of the project's own measurement, fit and model code, and the logic's lint (both make targets install the Python packages of requirements.txt first where they are missing):

    make test
    make lint

A block bench at one corner, for example the LDO at ss:

    make bench DECK=benches/ldo.sp CORNER=ss

| target | what it runs |
|---|---|
| `make model CORNER=tt` | the model bench: block fits at the corner, the real-number model over the reference sweep, the phase-noise budget and the supply bench |
| `make duty CORNER=ss` | the duty bench at one corner, without mismatch |
| `make logic` | pll_ctrl's self-checking bench around the real-number model, and its Icarus reset test |
| `make vco CORNER=tt` | the VCO bench's whole table (every band at four tuning points, the centre band at five, the pushing and the starts with no kick); the sign-off runs only the points its rows need (`benches/vco.py --rows`) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (doc/notes/corner-crossings.md) |
| `make drift CORNER=tt` | frozen-code runs: codes calibrated at -40, 27 and 125 C, then held at each of those temperatures (doc/notes/temperature-drift.md) |
| `make bringup` | the loop's bring-up, closing it on behavioural blocks and swapping them to transistors one at a time |

## Sign-off

`signoff` is a tool that the project needs: `signoff run signoff/harcc6.toml` runs every bench of the configuration at its corners and holds each figure to the specification's limits, which are copied unchanged into signoff/harcc6.limits.toml. Only a last line of SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet stand in signoff/pending with their reasons, and `.ci/run` prints that list and the CPU time that the sign-off took. Every bench makes each ngspice run that its rows need, and signoff's fault copies simulate again; no run passes between benches and nothing is stored between runs. The run of `.ci/run` on a fresh clone of 826c753, with nothing beside it and HOME unset, ended SIGNOFF OPEN (only pending rows failed; the three faults caught) and took 2366 s of wall time and 252.7 CPU-minutes on 8 cores (specification 1728 s, faults 613 s). The run on a fresh clone of d72d581 took 5020 s and 528.8 CPU-minutes; the cause of the difference was not looked into. The 60 minutes are met in the run of 826c753, the 200 CPU-minutes that a 2-core machine would need are not (signoff/pending, ci-cpu-time); doc/notes/signoff-time.md gives the CPU time of each bench and corner.

Other tools: ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under $PDK_ROOT, Verilator 5 (the real-number model and the logic's lint), Icarus Verilog (the reset test), Yosys with read_slang, OpenROAD-flow-scripts under $FLOW_HOME (the logic's flow), and Python 3.11 with numpy, matplotlib and pytest (requirements.txt).

## Layout

| folder | contents |
|---|---|
| blocks/ | one subcircuit a file; fbdiv.sp and pll.sp hold only the hierarchy |
| benches/ | block benches (plain ngspice decks) and the sign-off's command benches: vco.py, duty.py, spur.py, corner.py (loop and power), model_bench.py with supply.py, drift.py and bringup.py |
| rtl/ | pll_ctrl, the calibration and lock logic |
| model/ | the real-number model (sv/ and model.py), its fit from block runs (fit.py), the phase-noise budget (budget.py), the loop-filter solution and the bring-up's behavioural stand-ins |
| sim/ | the ngspice runner with its shared core slots, the VCO runs (vco.py), measurements, pll_ctrl's pump table reader, the netlist check, the hand-run launcher and the crossings runner |
| plots/ | the scripts that draw the PNGs in doc/plots/ |
| flow/ | the logic's OpenROAD flow script and constraints |
| doc/ | design review, design notes, the model's parameters, plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the logic's bench and reset test, test inputs (cases/) and planted faults (faults/) |
