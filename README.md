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

The loop locks at tt, ss and ff in the settling run, with a behavioural oscillator and /24 fitted to their transistor benches at each corner, as the specification allows for a run longer than 30 minutes. Ten reference cycles of the whole PLL on transistors then count 24 VCO cycles in every reference cycle and correct a 50 ps phase step with the right sign at all three corners, and the real-number model's correction of the same step agrees within 12 %. pll_ctrl calibrates the real-number model from reset at every reference from 245 to 255 MHz, and its own bench, reset test and flow pass. The rows that miss are in signoff/pending with their figures and reasons: the duty cycle at ss with mismatch and the supply-induced jitter at ss. Figures marked schematic come from transistor simulations, figures marked model from the real-number model with parameters fitted at the corner. None is from an extracted layout.

The figures are from the sign-off run of `.ci/run` on a fresh clone of commit d0bd550 (build/signoff/harcc6/spec/table.md there), unless stated otherwise. The netlists are this commit's.

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| frequency error, last 20 reference cycles (the worst of the window and its two halves) | 20 ppm | 3.9 | 8.5 | 1.3 | schematic: loop bench, settling run (bias, refbuf, pfd, cp, lf and vtmon as transistors) |
| static phase error, last 10 cycles | 25 ps | 13.3 | 16.1 | 5.0 | same run |
| VCO cycles in each reference cycle | 24 | 24 | 24 | 24 | schematic: loop bench, transistor run of the whole PLL, counted between feedback edges centred between tank edges (doc/notes/loop-count-startup.md) |
| correction of a 50 ps phase step over ten cycles | at least 5 ps | 14.0 | 11.1 | 16.2 | same runs, the step run less the same run held without the step |
| model against transistors on that step | 20 % | 11.3 | 7.6 | 7.5 | model and schematic (doc/notes/model-pump-gain.md) |
| lock band, vtune, Kvco at 250 MHz | | 6, 0.579 V, 246 MHz/V | 3, 0.510 V, 214 MHz/V | 9, 0.649 V, 235 MHz/V | schematic: the loop bench's VCO fit |
| loop bandwidth over the reference sweep | 1.5 to 4 MHz | 2.78 to 3.56 | 2.19 to 2.85 | 3.13 to 3.80 | model: pump code 2 in every band, the pump's gain near lock fitted at the corner, the tank fitted on the loop bench's VCO points |
| phase margin, worst | 50° | 62.1 | 62.4 | 62.2 | model |
| lock from reset, worst over 245 to 255 MHz and both output modes | 20 µs | 11.2 | 12.7 | 11.2 | model |
| model assertions failed | 0 | 0 | 0 | 0 | model |
| integrated jitter, 10 kHz to 50 MHz, 3 GHz output | 1.5 ps | 0.29 | 0.37 | 0.25 | estimate from ISF and .noise sensitivities (model/budget.py), not a noise simulation |
| VCO figure of merit at 1 MHz (stretch) | -172 dB | -178.1 | | | same estimate |
| supply-induced jitter, 20 mV pp at 10 MHz | 2 ps pp | 1.81 | 3.41 | 1.61 | schematic sensitivities (benches/supply.py) through the fitted loop |
| VCO range over the bands | 5.88 to 6.12 GHz | 5.60 to 6.32 | 5.46 to 6.22 | 5.72 to 6.41 | schematic: `benches/vco.py --rows` (trim codes 18, 25, 12) |
| smallest band overlap, 0.4 to 0.8 V | 30 % | 90 | 47 | 114 | same runs |
| reference spur at the 3 GHz output | -42 dBc | -92.5 | -92.6 | -92.8 | schematic: spur bench (sf -92.5, fs -92.7) |
| duty cycle at 3.06 GHz, 12 mismatch samples | 47 to 53 % | 48.8 to 51.7 | 36.7 to 58.0, no output in 3 samples | 48.2 to 50.1 | schematic: duty bench with the kit's mismatch (sf 48.0 to 50.8, fs 49.8 to 52.7) |
| total power, 3 GHz mode | 36 mW | 19.2 | | | schematic: the power bench's held transistor run, plus 1.0 mW for the logic |
| logic bench, reset test, flow | 0 failures, 0 unknown, no negative slack | 28 cases, 0 failures; 0 unknown; setup 2.74 ns, hold 0.11 ns, 0 violations | | | Verilator, Icarus, OpenROAD (808 cells) |

The lock transient of the settling run at tt is in doc/plots/lock_transient.png, the VCO's conduction in doc/plots/vco_conduction.png and the tuning curves at each corner in doc/plots/tuning_curves.png (sim/plot_tuning.py from the VCO bench's tables); these three come from runs on earlier netlists (before the bias block's slow line filters) and were not made again. The phase noise by source at tt is in doc/plots/phase_noise.png (model/budget.py, from the model bench's run in build/lead/v7_model_tt on this commit's netlists, with the tank fitted on the earlier spread points; jitter 0.29 ps there and here). A step of the whole transistor PLL takes about 16 ms at tt (KLU), so a 1.2 µs settling run on transistors alone would take well over an hour, and the two-run method stands.

## Use

The main job closes the loop at the typical corner, prints each simulation as it starts and ends, prints its figures and writes the lock-transient plot to doc/plots/lock_transient.png (add CORNER=ss or CORNER=ff for the other corners):

    make loop

The tests of the project's own measurement, fit and model code, and the logic's lint:

    make test
    make lint

A block bench at one corner, for example the LDO at ss:

    make bench DECK=benches/ldo.sp CORNER=ss

| target | what it runs |
|---|---|
| `make model CORNER=tt` | the model bench: block fits at the corner, the real-number model over the reference sweep, the phase-noise budget and the supply bench |
| `make logic` | pll_ctrl's self-checking bench around the real-number model, and its Icarus reset test |
| `make vco CORNER=tt` | the VCO bench's whole table (every band at five tuning points, the local Kvco, the pushing and the starts with no kick), about an hour of CPU a corner; the sign-off runs only the points its rows need (`benches/vco.py --rows`) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (doc/notes/corner-crossings.md) |
| `make drift CORNER=tt` | frozen-code runs: codes calibrated at -40, 27 and 125 C, then held at each of those temperatures (doc/notes/temperature-drift.md) |
| `make bringup` | the loop's bring-up, closing it on behavioural blocks and swapping them to transistors one at a time |

## Sign-off

`signoff` is a tool that the project needs: `signoff run signoff/harcc6.toml` runs every bench of the configuration at its corners and holds each figure to the specification's limits, which are copied unchanged into signoff/harcc6.limits.toml. Only a last line of SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet stand in signoff/pending with their reasons, and `.ci/run` prints that list and the CPU time that the sign-off took. The run of `.ci/run` on a fresh clone of d0bd550 ended SIGNOFF OPEN (only pending rows failed; both faults caught) and took 4821 s of wall time and 502.9 CPU-minutes on 8 cores of a machine that runs each simulation about twice as slowly as the one of the earlier run of a1e16e0 (3404 s, 354 CPU-minutes). Neither the 60 minutes nor the 200 CPU-minutes that a 2-core machine would need are reached yet (signoff/pending, ci-cpu-time). Benches at one corner that make the same ngspice run share it through a store of runs that `.ci/run` makes new for each run (sim/ngspice.py, doc/notes/simulation-store.md).

Other tools: ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under $PDK_ROOT, Verilator 5 (the real-number model and the logic's lint), Icarus Verilog (the reset test), Yosys with read_slang, OpenROAD-flow-scripts under $FLOW_HOME (the logic's flow), and Python 3.11 with numpy, matplotlib and pytest (requirements.txt).

## Layout

| folder | contents |
|---|---|
| blocks/ | one subcircuit a file; fbdiv.sp and pll.sp hold only the hierarchy |
| benches/ | block and sign-off benches, plain ngspice decks or Python command benches |
| rtl/ | pll_ctrl, the calibration and lock logic |
| model/ | the real-number model (sv/ and model.py), its fit from block benches (fit.py), the phase-noise budget (budget.py), the corner bench (corner.py: model, loop and power), the loop-filter solution and the bring-up's behavioural stand-ins |
| sim/ | the ngspice runner with its shared core slots, measurements, the netlist check, the hand-run launcher, the crossings runner and plot scripts |
| flow/ | the logic's OpenROAD flow script and constraints |
| doc/ | design review, design notes, the model's parameters, plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the logic's bench and reset test, test inputs (cases/) and planted faults (faults/) |
