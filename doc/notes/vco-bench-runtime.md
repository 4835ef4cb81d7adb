# VCO bench: run time

benches/vco.py first finds the trim code as the logic's TRIM does (the lowest code whose amplitude clears the detector's 0.70 V, plus two), at band 8 and vtune 0.6 V, and runs the kept code there if the search did not. The sign-off runs `benches/vco.py --rows`: every band at the edges of the lock window (0.4 and 0.8 V) for band_overlap, then the lowest band at 0.3 V and the highest at 0.9 V for vco_low and vco_high. The whole table (`make vco`) adds 0.3 and 0.9 V in every band, the band nearest 6.0 GHz at five points for its local Kvco, the pushing and the starts with no kick. Every run is a transient of the VCO with both buffers and the peak detector, started from the operating point with a 2 mA kick. The trim and frequency runs take the light deck, in which the bias block and both regulators are replaced by their operating point behind their output resistance and network (vco-light-deck.md); the starts with no kick and the comparison point of `--rows` take the full blocks. The runs go through sim/ngspice.py, one core slot each.

At a sign-off corner (process, temperature and supply as in the limits file) the trim search starts from the lowest passing code found there before (16 at tt, 23 at ss, 10 at ff, 19 at sf, 14 at fs). Its first round runs that code, the code below it and, where the caller needs the kept code's run (the bench itself and the model fit), the kept code beside them. When the likely code passes and the one below fails, the search ends there, at the code that the search over the whole range gives. Otherwise it goes on as before, from codes 31 and 15, and the likely round has cost one round. At any other corner the search starts from 31 and 15.

A frequency run pauses at its short stop, writes its waveform, and evaluates the settling test in ngspice's control language on the same points as Python. Only a run that fails that test goes on to the repeat's stop and writes a second table. Python then reads the short table and, where it fails there, the long one. A run that Python fails but ngspice did not carry on is repeated from the operating point, as before. ngspice's test uses 0.9 of each tolerance, so that case needs a difference of 10 % between the two tests.

| run | length | judged on | windows |
|---|---|---|---|
| trim | 24 ns, saved from 15 ns (32 ns and 19 ns on the full deck) | amplitude within 2 % | 4 ns (6 ns) |
| frequency (rows) | 22 ns, saved from 15.5 ns | frequency within 5e-4 | 3 ns |
| frequency (whole table, and measure_vco for the loop and spur benches) | 22 ns, saved from 13.5 ns | frequency within 2e-4 (5e-4 in measure_vco), amplitude within 5 % | 4 ns |
| the same run carried on where it failed | to 28 ns (rows), 32 ns (whole table) | the same test | 3 ns, 6 ns |
| start with no kick (whole table, `--start`) | 60 ns, saved from 0 | amplitude within 2 % over the last 6 ns | 1 ns |

The time step is at most 3.6 ps, 43 steps a cycle at 6.46 GHz.

## Cause

The rows variant took 913 to 1832 CPU-seconds a corner (ss to ff), against about 15 CPU-minutes. Its 22 ns frequency runs were needed because the amplitude overshoots after the kick and the regulator's output recovers slowly from it, and at ff 21 of the 34 frequency runs were repeated at 32 ns because the trim landed in a band of codes whose amplitude was still moving.

## Fix

- The trim search tests codes 31 and 15 first, then in each round the code where a straight line through the settled amplitudes at the bracket's ends crosses 0.70 V, and the code below it. When that line falls outside the bracket, or a round does not halve the bracket, the round tests the thirds of the bracket instead. With the kept code's own run the search took 5 runs at tt and 8 at ss and ff. A first version that started at 31 and 23 took 6 runs at ss and 10 at ff on the earlier netlist below.
- The rows' frequency runs are 16 ns long with 3 ns windows, and a run that fails is repeated at 25 ns rather than 32 ns. The other callers keep 22 ns runs, whose tighter test Kvco needs.
- The time step went from 3.3 to 3.6 ps.

That still left the sign-off's VCO bench at 1011, 1110 and 1950 CPU-seconds at tt, ss and ff, and the trim search cost 5 to 8 runs of about 40 s in each of the VCO, spur, model, loop and power benches at every corner. A repeated frequency run spent 16 ns again on a waveform that the first run had already simulated.

- The trim search starts from the corner's likely codes and ends after one round where they bracket the threshold (3 runs with the kept code, against 5 at tt and 8 at ss and ff).
- A frequency run that fails its test is carried on within the same ngspice run to the repeat's stop, so it costs 9 ns more instead of a 25 ns run from the operating point. Its short and long figures are those of the earlier short run and repeat, because the deck, the time step and the tests are unchanged.

Two ways of starting a run from a settled tank were tried and dropped. Restarting from a saved state (`.ic` on all 698 saved nodes with `uic`, the coil currents set with `alter`) let the oscillation collapse within 2 ns at ss, because the kit's OSDI devices keep internal nodes that `.ic` cannot set. Stepping the band bits within one run (16 bands, 12 ns each) left errors of 13 to 25 MHz against single runs of 40 ns at ss, band 7, 8 and 15.

With an ideal 1.0 V supply in place of the regulator the frequency of band 0 at 0.9 V is within 1e-4 of its final value after 16 ns; with the regulator it is within 6e-4 after 16 ns and 2e-4 after 24 ns (ss, code 25). The regulator's output dips by 24 mV after the kick and recovers over about 16 ns. The error at 16 ns is about 3 MHz, 5 % of a band step, and every band moves the same way, so the overlap moves by less.

## Results

| corner | trim code | runs | repeated | ngspice CPU | wall, 2 runs at a time | f_low | f_high | overlap | run |
|---|---|---|---|---|---|---|---|---|---|
| tt | 18 | 39 | 0 | 856 s | 457 s | 5.6002 GHz | 6.3252 GHz | 89.0 % | build/vco2/final_rows_tt |
| ss | 25 | 43 | 1, at 32 ns | 933 s | 506 s | 5.4659 GHz | 6.2226 GHz | 49.1 % | build/vco2/final_rows_ss |
| ff | 12 | 63 | 21, at 25 ns | 1477 s | 942 s | 5.7216 GHz | 6.4140 GHz | 122.7 % | build/vco2/final_rows_ff2 |

The runs count the trim search with the kept code's run (5 at tt, 8 at ss and ff), the 34 frequency runs and their repeats. tt and ss stay within about 15 CPU-minutes. ff does not: at its kept code (12) the auxiliary and the main pair share the tank, the amplitude of bands 0 to 8 is still building at 16 ns, and 21 of the 34 frequency runs are repeated. The same corner with repeats at 32 ns took 1786 s (build/vco2/final_rows_ff). The ss run was made before the rows' repeat was shortened.

With the likely codes and the carried-on runs, on the same netlist:

| corner | trim runs | carried on | ngspice runs | CPU, sum of runs | f_low | f_high | overlap | run |
|---|---|---|---|---|---|---|---|---|
| tt | 3 (15, 16, 18) | 2, both settled at 16 ns | 37 | 968 s (1011 s before) | 5.6002 GHz | 6.3252 GHz | 89.0 % | build/citime/vco_tt_after |
| ss | 3 (22, 23, 25) | 2, one of them settled at 16 ns | 37 | 830 s (1110 s before) | 5.4659 GHz | 6.2208 GHz | 49.1 % | build/citime/vco_ss_after |
| ff | 3 (9, 10, 12) | 21 | 37 | 1086 s (1950 s before) | 5.7216 GHz | 6.4140 GHz | 122.7 % | build/citime/vco_ff_after |

The rows did not move, and the runs taken at 25 ns are those that were repeated before (none at tt, band 0 at 0.9 V at ss, 21 at ff). The 32 short runs common to both tt runs took 4 % longer in the second, which ran with the machine full, so tt gains about 90 CPU-seconds from the two trim runs and nothing else: its 34 frequency runs of about 23 s each are 80 % of the bench and every one of them feeds a row. At ff the 21 carried-on runs took 683 s against 1317 s for their short runs and repeats before. The two runs carried on at tt moved by 4.5e-4 and 4.9e-4 between their windows, between ngspice's 4.5e-4 and Python's 5e-4, and were taken at 16 ns. vco_power_mw moved by 0.1 % (3.674 to 3.678 mW at tt) because a paused run holds one point past 16 ns, which changes the plain mean of the supply current over the window. amp_top_v is no longer printed at these corners, and drain_peak_v loses the top code's run (1.437 to 1.411 V at ff, 1.414 V at tt before and after).

An earlier netlist (vba 0.8 V, kept code 24 at ss and 10 at ff) gave 752 s at ss and 1522 s at ff (build/vco2/rows_ss1 and rows_ff1), with that first version of the search.

## Run

benches/vco.py --rows through sim/runbench.py with HARCC6_JOBS=2 and `/usr/bin/time -v`, schematic. The CPU figures are the bench's own ngspice_cpu_s, the children's user and system time. The second table ran with HARCC6_JOBS=1 at tt and ff and 3 at ss, and its CPU is the sum of the runs' "ended after" lines, the figures before it from the sign-off run of 1c9a733 in the same way. The supply and restart comparisons are in build/vco2/real_k_ss, real_kv_ss, snap and step_a_ss.
