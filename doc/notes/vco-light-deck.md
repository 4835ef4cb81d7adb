# VCO: light deck for frequency and trim runs

Most VCO runs of the benches judge the tank's frequency or its settled amplitude, which depend on the DC levels of the bias lines and of the two regulators but not on how those blocks move within a run. sim/vco.py therefore builds a light deck (`vco_deck(..., lines=...)`) in which the bias block and both regulators are replaced by their own operating point at the corner. The VCO, the coil, both vcobufs, the peak detector and the loop filter's output network on vtune are unchanged.

| line | in the full deck | in the light deck |
|---|---|---|
| vddl, vddo | ldo.sp (pass device, error amplifier, output capacitor) | DC source at the operating point plus the load current times the output resistance, behind that resistance, then the regulator's output network copied from ldo.sp (three groups of 16 mims behind their rppd, two mims and the wire on vout) |
| vbm | bias.sp, trim DAC and 200 kohm filter | DC source at the operating point, behind the bias block's own filter rppd and its four mims and wire |
| vba, vbv | bias.sp, regulated vtop and 150 kohm filters | the same, with their filter rppd and two mims each |
| vamp | bias.sp ladder tap and filter | the same, with its rppd and mim |
| ibpk | mirror device XMP11 on pg | the same device (2u/4u, 10 units) with its gate at the operating point's pg |

`operating_point()` runs the full deck once a trim code (band 8, 0.6 V), reads every line's voltage, the regulators' load currents and pg, and reads both regulators' output resistance from one AC run at 1 Hz with a 1 A probe on each output (the bias lines are not probed because they would move the VCO current). At tt the resistances are 0.19 ohm (vddl) and 0.46 ohm (vddo). At ff the regulator's DC output resistance comes out at -0.04 ohm, because its load regulation is cancelled from the gate; a negative resistor in series with the output capacitor would oscillate, so the light deck takes at least 0.01 ohm. The error this leaves in vddl is the resistance times the rise of the VCO current at start, tens of microvolts.

The light deck has 71 transistors (the VCO's 42, 4 in each vcobuf, 20 in the peak detector and the mirror device) and 883 circuit equations, against 173 transistors (with the stand-in for the pump's input diode) and 1610 equations in the full deck. Its operating-point run takes about 4 s of CPU.

| run, tt | deck | steps | time per step | run folder |
|---|---|---|---|---|
| trim, band 8, code 16, 32 ns | full | 8920 | 10.9 ms | build/vco/profile_full_tt/trim16 |
| rows frequency, band 8 at 0.4 V, code 18, 16 ns | full | 4502 | 8.1 ms | build/vco/profile_full_tt/b8_v0.40 |
| band 8 at 0.8 V, code 18, 40 ns, 8 runs on the machine | full | 11144 | 12.0 ms | build/vco/light_try_tt/full_v0.80 |
| the same | light | 11155 | 4.9 ms | build/vco/light_try_tt/light_v0.80 |
| trim, codes 15 and 16, 32 ns, 8 runs on the machine | full | 8920 | 11.3 ms | build/vco/trim_try_tt/full15, full16 |
| trim, codes 15, 16 and 18, 32 ns, the same load | light | 8920 to 8985 | 4.6 to 5.0 ms | build/vco/trim_try_tt/light15, 16, 18 |

The first two rows ran while the machine was still filling, the others with every core busy. A step of the light deck costs 0.4 of a step of the full deck under the same load.

## Load on vtune

`vtune_load()` gives the small-signal capacitance that the VCO presents on vtune at a band, trim code and tuning voltage, from the full deck at its operating point at the corner with vtune driven straight from a source and one AC point at 1 MHz. The tank is not oscillating there, so the varactors' gates sit at their DC bias. At tt, band 8, code 18 it gives 0.283, 0.152 and 0.099 pF at 0.3, 0.6 and 0.9 V (build/vco/load_try_tt, 6 s a run), the values that VTUNE_LOAD_F (0.15 pF) was taken from.

## Trim search on the light deck

The trim search, and with it `measure_vco` for every bench, runs the light deck at each code's own operating point. Without the regulator's recovery the amplitude settles sooner: at tt codes 15, 16 and 18 are within 0.2 % of their 32 ns value at 24 ns, where the full deck's code 16 still moved by 2 % between 26 and 32 ns (0.725 to 0.711 V). The light trim runs are therefore 24 ns long and judged over two 4 ns windows. Codes 15 and 16 at tt gave 0.674 and 0.708 V (full deck at 32 ns 0.682 and 0.711 V, both still moving), so the lowest passing code stays 16 and the kept code 18. At ss the search ended at the likely codes (22 fails with 0.686 V, 23 passes with 0.708 V, kept 25) and at ff likewise (9 fails with 0.690 V, 10 passes with 0.729 V, kept 12), the codes that the full deck gave.

## Frequency on the full deck at 16 ns

The full deck's frequency figures were read while the regulator was still recovering from the kick. At ss, band 0 at 0.9 V, vddl dips by 25 mV and is still 3.3 mV below its operating point at 80 ns, and the frequency is 12 MHz low at 16 ns, 4 MHz low at 25 ns and settles only after about 40 ns. The static pushing is small (-23 MHz/V at tt) because the varactor gates' bias from vddl cancels the drain junctions, but the gates follow vddl through a 13 MHz pole, so during the recovery the cancellation fails. The error differs between 0.4 and 0.8 V and between bands, so it moves the overlap as well.

| ss, code 25, bands 7 and 8 | band 7, 0.4 V | band 7, 0.8 V | band 8, 0.4 V | band 8, 0.8 V | overlap |
|---|---|---|---|---|---|
| full deck at 16 ns (the rows' old reading) | 5.79802 | 5.87347 | 5.74946 | 5.82174 | 47.3 % |
| full deck at 80 ns | 5.80320 | 5.88220 | 5.75522 | 5.83074 | 55.4 % |
| light deck at 16 ns | 5.80075 | 5.87817 | 5.75262 | 5.82677 | 52.3 % |
| light deck at 22 ns | 5.80256 | 5.88118 | 5.75455 | 5.82973 | 54.6 % |
| light deck at 40 ns | 5.80345 | 5.88267 | 5.75543 | 5.83114 | 55.6 % |

Frequencies in GHz, over the last 3 ns window (build/vco/compare_pair_ss). Bands 7 and 8 are the pair with the smallest overlap at ss. The sign-off's 47 % at ss is therefore the full deck's reading at 16 ns, and the full deck settled gives 55.4 %. The light deck at 22 ns agrees with the settled full deck within 0.8 points, inside the tenth of the margin to the specification's 30 % (1.7 points). The rows' runs on the light deck all run to 22 ns (vco-bench-runtime.md), because a first version that stopped the settled points at 16 ns and carried the others to 25 ns mixed points 2.6 to 3.6 MHz low with points 1 MHz low and gave 59.3 % (build/vco/rows_ss).

The end points at ss compare in the same way (build/vco/compare_long_ss, code 25):

| ss | full, old reading | full, 80 ns | light, 22 ns | light, 40 ns | tenth of the margin |
|---|---|---|---|---|---|
| band 0 at 0.9 V (vco_high) | 6.2180 GHz (carried on to 25 ns) | 6.2218 GHz | 6.2216 GHz | 6.2231 GHz | 10 MHz |
| band 15 at 0.3 V (vco_low) | 5.4639 GHz (16 ns) | 5.4655 GHz | 5.4646 GHz | 5.4651 GHz | 42 MHz |

## Comparison kept in the bench

`benches/vco.py --rows` runs band 0 at 0.8 V at the kept code on the full deck beside the light table, with the same length and test, and prints both frequencies and amplitudes (compare_light_ghz, compare_full_ghz, compare_light_amp_v, compare_full_amp_v, compare_shift_mhz). This is a figure, not a gate. Because the full deck at 22 ns still carries the regulator's recovery, the shift it prints is of the size of the tables above.

| corner | light | full | shift | amplitudes, light and full |
|---|---|---|---|---|
| tt | 6.31121 GHz | 6.31448 GHz | -3.27 MHz | 0.837 and 0.835 V |
| ss | 6.20919 GHz | 6.20348 GHz | +5.71 MHz | 0.840 and 0.845 V |
| ff | 6.39230 GHz | 6.39919 GHz | -6.89 MHz | 0.840 and 0.836 V |

## Results

`benches/vco.py --rows` through sim/runbench.py, schematic, on this commit's netlists. Every core of the machine was busy with other benches during these runs, as in the sign-off, and a step then costs up to 1.3 times what it costs with half the cores busy, so the CPU figures move by that much with the load. The CPU is the bench's own ngspice_cpu_s.

| corner | trim code | frequency runs carried on | ngspice CPU | before | f_low | f_high | overlap | run |
|---|---|---|---|---|---|---|---|---|
| tt | 18 | 0 | 1082 s | 26.6 min | 5.5975 GHz | 6.3244 GHz | 90.9 % | build/vco/rows22_tt |
| ss | 25 | 0 | 934 s | 30.0 min | 5.4646 GHz | 6.2216 GHz | 54.6 % | build/vco/rows22_ss |
| ff | 12 | 2, to 28 ns | 1140 s | 38.9 min | 5.7216 GHz | 6.4075 GHz | 121.2 % | build/vco/rows22_ff |

The figures before are the VCO bench's ngspice time in the sign-off run of d0bd550 (5.60, 5.46 and 5.72 GHz low, 6.32, 6.22 and 6.41 GHz high, 90, 47 and 114 % overlap). Each table holds 37 runs (two trim runs, 34 light frequency runs of 22 ns and the full comparison run) and three operating points. The 34 frequency runs took 812 s at ss and 967 to 1052 s at tt and ff, 24 to 31 s each. The bench misses the 12 minutes aimed at for ss and ff by 3.6 and 7 minutes under this load. With the earlier stops (16 ns, carried on to 25 ns) the same bench took 756, 937 and 1031 s (build/vco/rows_tt, rows_ss, rows_ff) with the overlap error described above.

The trim search with the two end bands at 0.6 V, as the loop, power and spur benches make it through `measure_vco`, took 119 s of ngspice CPU at ss and at ff (build/vco/ends_ss, ends_ff: two trim runs, three operating points and two 22 ns frequency runs), against about 7 minutes for the trim search alone on the full deck.
