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

@RESULTS@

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
