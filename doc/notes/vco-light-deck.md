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

The light deck has 71 transistors (the VCO's 42, 4 in each vcobuf, 20 in the peak detector and the mirror device) and 883 circuit equations, against 173 transistors and 1610 equations in the full deck. Its operating-point run takes about 4 s of CPU.

| run, tt | deck | steps | time per step | run folder |
|---|---|---|---|---|
| trim, band 8, code 16, 32 ns | full | 8920 | 10.9 ms | build/vco/profile_full_tt/trim16 |
| rows frequency, band 8 at 0.4 V, code 18, 16 ns | full | 4502 | 8.1 ms | build/vco/profile_full_tt/b8_v0.40 |
| band 8 at 0.8 V, code 18, 40 ns, 8 runs on the machine | full | 11144 | 12.0 ms | build/vco/light_try_tt/full_v0.80 |
| the same | light | 11155 | 4.9 ms | build/vco/light_try_tt/light_v0.80 |
| trim, codes 15 and 16, 32 ns, 8 runs on the machine | full | 8920 | 11.3 ms | build/vco/trim_try_tt/full15, full16 |
| trim, codes 15, 16 and 18, 32 ns, the same load | light | 8920 to 8985 | 4.6 to 5.0 ms | build/vco/trim_try_tt/light15, 16, 18 |

The first two rows were run with two runs on the machine, the others with every core busy. A step of the light deck costs 0.4 of a step of the full deck under the same load.

## Trim search on the light deck

The trim search, and with it `measure_vco` for every bench, runs the light deck at each code's own operating point. Without the regulator's recovery the amplitude settles sooner: at tt codes 15, 16 and 18 are within 0.2 % of their 32 ns value at 24 ns, where the full deck's code 16 still moved by 2 % between 26 and 32 ns (0.725 to 0.711 V). The light trim runs are therefore 24 ns long and judged over two 4 ns windows. Codes 15 and 16 at tt gave 0.674 and 0.708 V (full deck at 32 ns 0.682 and 0.711 V, both still moving), so the lowest passing code stays 16 and the kept code 18. At ss the search ended at the likely codes (22 fails with 0.686 V, 23 passes with 0.708 V, kept 25) and at ff likewise (9 fails with 0.690 V, 10 passes with 0.729 V, kept 12), the codes that the full deck gave.

## Frequency on the full deck at 16 ns

The full deck's frequency figures were read while the regulator was still recovering from the kick. At ss, band 0 at 0.9 V, vddl dips by 25 mV and is still 3.3 mV below its operating point at 80 ns, and the frequency is 9 MHz low at 16 ns, 4 MHz low at 25 ns and settles only after about 40 ns. The static pushing is small (-23 MHz/V at tt) because the varactor gates' bias from vddl cancels the drain junctions, but the gates follow vddl through a 13 MHz pole, so during the recovery the cancellation fails. The error differs between 0.4 and 0.8 V and between bands, so it moves the overlap as well.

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

`benches/vco.py --rows` runs band 0 at 0.8 V at the kept code on the full deck beside the light table, with the same length and test, and prints both frequencies and amplitudes (compare_light_ghz, compare_full_ghz, compare_light_amp_v, compare_full_amp_v, compare_shift_mhz). This is a figure, not a gate. Because the full deck at that length still carries the regulator's recovery, the shift it prints is of the size of the table above (4.05 MHz at ss and -5.52 MHz at ff with the 16 ns runs, build/vco/rows_ss and rows_ff).
