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

The loop locks at the typical corner in the settling run, with a behavioural oscillator and /24 fitted to their transistor benches at that corner, as the specification allows for a run longer than 30 minutes. Ten reference cycles of the whole PLL on transistors then count 24 VCO cycles in every reference cycle and correct a phase step. The slow and fast corners stop at the VCO's trim search, and the other rows are either pending (signoff/pending lists each with its reason) or met on block benches only. Every figure below is from a schematic simulation. None is from an extracted layout or from the real-number model, which is not built yet.

| figure | limit | value | run |
|---|---|---|---|
| frequency error, last 20 reference cycles, tt | 20 ppm | 4.4 ppm | loop bench at tt in the sign-off run of `.ci/run` (model/corner.py): settling run of 1.2 us, bias, refbuf, pfd, cp, lf and vtmon as transistors, VCO and /24 behavioural, fitted at tt |
| static phase error, last 10 cycles, tt | 25 ps | 5.3 ps | same run |
| VCO cycles in each reference cycle, tt | 24 | 24 in every cycle | same bench, transistor run of the whole PLL: a 32 ns probe, then 11 reference cycles started in lock |
| correction of a 50 ps phase step over ten cycles, tt | at least 5 ps | 18.9 ps | same transistor run, the step run less the same run held without the step (doc/notes/loop-transistor-step.md) |
| total power, 3 GHz mode, tt | 36 mW | 15.0 mW | power bench at tt in the same sign-off run, the held transistor run: 14.0 mW from the 1.2 V supply plus 1.0 mW allowed for the logic, which is not built |
| lock band, vtune and Kvco at 250 MHz, tt | | band 6, 0.531 V, 264 MHz/V | the loop bench's VCO fit at tt (transistor VCO with bias, LDO and real loads) |
| VCO range over the bands | 5.88 to 6.12 GHz | 5.59 to 6.36 GHz (tt), 5.45 to 6.24 GHz (ss), 5.73 to 6.46 GHz (ff) | vco bench (`benches/vco.py --rows`) at tt, ss and ff in the same sign-off run |
| smallest band overlap, 0.4 to 0.8 V | 30 % | 93 % (tt), 74 % (ss), 115 % (ff) | same runs |
| loop bandwidth and margin at the measured Kvco | 1.5 to 4 MHz, 50° | 3.53 MHz, 63° | model/loopfilter.py, the filter solved as one network with the measured varactor load, at 262 MHz/V |
| prediv, highest input frequency dividing by exactly 4 | 6.9 GHz | 10.0 GHz (tt, ff, top of the sweep), 9.0 GHz (ss, 125 C, VDDL 0.98 V) | benches/prediv_speed.sp, vcobuf from a tank-like source, loaded by div2 |
| feedback divider ratio at 6.0 and 6.3 GHz | 24 | 24.00 at tt, ss and ff | benches/fbdiv.sp |
| duty cycle at 3.06 GHz | 47 to 53 % | without mismatch 48.4 to 52.2 % (tt) and 47.8 to 49.5 % (ff), fs misses, ss and sf give no output; with 12 mismatch samples ff gives 43.6 to 54.4 % and most samples at the other corners give no output | benches/duty.sp, by hand and in the same sign-off run |
| LDO output, 0 to 15 mA | 1.0 V ± 2 % | 0.994 to 1.006 V over tt, ss, ff | benches/ldo.sp |
| zero-charge phase offset of pfd and cp | | -5.7 to +1.6 ps over tt, ss, ff, sf, fs | benches/spur.py lock search |
| reference spur at the 3 GHz output | -42 dBc | -94.6 dBc (tt), -93.6 dBc (sf), -94.1 dBc (fs); ss and ff stop at the VCO's trim search | spur bench in the same sign-off run |

The bring-up closed the loop on a behavioural reference buffer, PFD and pump first and swapped each for its transistors in turn, keeping lock (doc/notes/loop-bringup.md). The lock transient of the settling run at tt is in doc/plots/lock_transient.png, and the VCO's conduction in doc/plots/vco_conduction.png. A step of the whole transistor PLL takes about 16 ms at tt (KLU), so a 1.2 us settling run on transistors would take well over an hour, and the two-run method stands. CI prints the whole sign-off table, and `signoff run` writes it to build/signoff/harcc6/spec/table.md.

## Use

The main job closes the loop at the typical corner, prints its figures and writes the lock-transient plot to doc/plots/lock_transient.png:

    make loop

The tests of the project's own measurement and netlist code:

    make test

A block bench at one corner, for example the LDO at ss:

    make bench DECK=benches/ldo.sp CORNER=ss

`make bringup` repeats the loop's bring-up, closing it on behavioural blocks and swapping them to transistors one at a time.

`make vco CORNER=tt` runs the VCO bench's whole table (every band at five tuning points, the local Kvco and the pushing), about an hour of CPU a corner. The sign-off runs only the points that its rows need (`benches/vco.py --rows`).

## Sign-off

`signoff` is a tool that the project needs: `signoff run signoff/harcc6.toml` runs every bench of the configuration at its corners and holds each figure to the specification's limits, which are copied unchanged into signoff/harcc6.limits.toml. Only a last line of SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet stand in signoff/pending with their reasons, and `.ci/run` prints that list.

Other tools: ngspice 45 with the kit's OSDI models, the IHP SG13G2 PDK under $PDK_ROOT, and Python 3.11 with numpy, matplotlib and pytest (requirements.txt).

## Layout

| folder | contents |
|---|---|
| blocks/ | one subcircuit a file; fbdiv.sp and pll.sp hold only the hierarchy |
| benches/ | block and sign-off benches, plain ngspice decks or Python command benches |
| model/ | the corner bench (corner.py), behavioural stand-ins for the loop's bring-up, the loop-filter solution, measurements and the ngspice runner |
| doc/ | design review, design notes, plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the project's own code |
