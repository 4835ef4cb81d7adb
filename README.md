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

The loop locks at the typical corner on transistors with a behavioural oscillator and divider in the settling run, as the specification allows for a run longer than 30 minutes. The other rows are either pending (signoff/pending lists each with its reason) or met on block benches only. Every figure below is from a schematic simulation; none is from an extracted layout or from the real-number model, which is not built yet.

| figure | limit | value | run |
|---|---|---|---|
| frequency error, last 20 reference cycles, tt | 20 ppm | 2.85 ppm | loop bench at tt in `signoff run`, settling run of 1.2 us (schematic: bias, refbuf, pfd, cp, lf, vtmon as transistors, vco and /24 behavioural, fitted at tt) |
| static phase error, last 10 cycles, tt | 25 ps | 4.4 ps | same run |
| lock band and vtune at 250 MHz, tt | | band 7, 0.590 V | the same bench's VCO fit at tt (schematic VCO with bias, LDO and real loads) |
| Kvco at lock, tt | | 263 MHz/V (local slope 100 to 235 MHz/V over 0.3 to 0.9 V in an earlier fit of the same band) | same fit |
| loop bandwidth and margin at that Kvco | 1.5 to 4 MHz, 50° | 3.53 MHz, 63° | model/loopfilter.py, the filter solved as one network with the measured varactor load |
| zero-charge phase offset of pfd and cp | | -5.7 to +1.6 ps over tt, ss, ff, sf, fs | benches/spur.py lock search (schematic) |
| LDO output, 0 to 15 mA | 1.0 V ± 2 % | 0.994 to 1.006 V over tt, ss, ff | benches/ldo.sp (schematic) |
| first ÷2 of the feedback divider | 6.3 GHz at ss, VDDL 0.98 V | 4.0 GHz (first cut) | benches/prediv_speed.sp (schematic) |

The lock transient of a 1.6 us settling run at tt (model/corner.py settling, same blocks) is in doc/plots/lock_transient.png, and the VCO's conduction in doc/plots/vco_conduction.png. CI prints the whole sign-off table, and `signoff run` writes it to build/signoff/harcc6/spec/table.md.

## Use

The main job closes the loop at the typical corner, prints its figures and writes the lock-transient plot to doc/plots/lock_transient.png:

    make loop

The tests of the project's own measurement and netlist code:

    make test

A block bench at one corner, for example the LDO at ss:

    make bench DECK=benches/ldo.sp CORNER=ss

`make bringup` repeats the loop's bring-up, closing it on behavioural blocks and swapping them to transistors one at a time.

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
