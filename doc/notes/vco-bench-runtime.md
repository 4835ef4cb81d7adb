# VCO bench: run time

benches/vco.py first finds the trim code as the logic's TRIM does (the lowest code whose amplitude clears the detector's 0.70 V, plus two), at band 8 and vtune 0.6 V. It then measures every band at the ends of the tuning range and at the edges of the lock window, and the band nearest 6.0 GHz at five points for its local Kvco. Every run is a transient of the VCO with the bias block, both regulators, both buffers and the peak detector, started from the operating point with a 2 mA kick.

## Cause

The first bench made 89 runs of 32 ns a corner, about 80 CPU-minutes, so it was left out of the CI configuration. It ran every band at 0.3, 0.4, 0.6, 0.8 and 0.9 V, started the trim search at codes 31 and 15, and gave every run the 32 ns that the trim decision needs.

A run from rest cannot be much shorter. Near the trim code the amplitude overshoots to about 1.1 V within 4 ns of the kick and then rings with a period of about 12 ns, and the frequency follows it by up to 2 MHz. The varactor gate nodes (30 kohm with 0.4 pF, and 60 kohm with 0.2 pF) have a time constant of about 14 ns, which rules out stepping vtune within one run and, as the attempt below shows, spoils a start from another point's settled state.

## Fix

The band table holds only the points the rows use. Every band is run at 0.3 and 0.9 V (vco_low, vco_high) and at 0.4 and 0.8 V (band_overlap), and the band nearest 6.0 GHz is also run at 0.6 V, which gives 65 points. The band step in the overlap is the mean of the steps at 0.4 and 0.8 V instead of the step at 0.6 V.

The frequency runs are 22 ns long and judged on frequency. The frequency over the last 4 ns must be within 2e-4 of the 4 ns before, and the amplitude within 5 %. A run that fails is repeated at 32 ns with 6 ns windows and the same test, and a failure there stops the bench. The trim runs keep their 32 ns and the 2 % amplitude test, because the lowest passing code at tt clears the detector threshold by only 0.7 % (code 26, 0.705 V). The trim search starts at codes 31 and 23, since the lowest passing code lies in the top quarter, which saves one round.

The trim search fails when the top code misses the threshold, and also when a code below the result failed only because its amplitude was still moving above the threshold, since the lowest passing code is then not known. When the search fails, the bench measures the band table at the top code, prints its amplitude as amp_top_v and a comment line saying that the trim search failed, and does not print trim_code. When the top code's amplitude is still moving at 32 ns, that run is repeated once at 64 ns. If it still moves, amp_top_v is not printed and the bench exits non-zero after printing the other figures.

Attempts at tt, trim code 28 (the second column is the share of short runs that passed the frequency test):

| frequency run | passed | cause of failures |
|---|---|---|
| 12 ns, 2 ns windows | 0 of 24 | amplitude still rising by 5 to 8 %, frequency moving by 1e-4 to 7e-4 |
| 14 ns, 2 ns windows | 4 of 8 | the amplitude ringing moved the frequency by 2.3e-4 to 3.0e-4 at 0.3 and 0.4 V |
| 18 ns, 3 ns windows | 4 of 6 | 2.2e-4 to 2.5e-4 at 0.8 and 0.9 V, same cause |
| 22 ns, 4 ns windows | 67 of 67 | none |

Starting from a settled state was tried as well (with the earlier single-ended vcobuf), with `.ic` on the limiter's hold node, the tail, the regulator's gate and integrator and vddl, taken from a settled run at band 8, and a kick of 11 mA that starts the tank at its running amplitude. At ff (band 8, code 28) the amplitude after 6 ns then stayed between 0.78 and 0.86 V instead of 0.61 to 0.91 V, but at tt the frequency at band 8 itself drifted by 4.3 MHz over 15 ns, because the varactor gate nodes, which cannot be set from a cycle average, relaxed with their 14 ns time constant. It was dropped.

## Results

| corner | trim code | runs | repeated at 32 ns | ngspice CPU | wall, 2 runs at a time | f_low | f_high | overlap, 0.4 to 0.8 V |
|---|---|---|---|---|---|---|---|---|
| tt | 28 | 73 | 0 | 1990 s | 1032 s | 5.6088 GHz | 6.3890 GHz | 92.8 % |
| ss | none, top code 31 used | 69 | 0 | 2001 s | 1029 s | 5.4615 GHz | 6.2607 GHz | 72.7 % |
| ff | none, top code 31 used | 123 | 49 | 4441 s | 2326 s | 5.7244 GHz | 6.4580 GHz | 113.9 % |

At ss the top code reaches only 0.653 V against the 0.70 V threshold. At ff the amplitude of every code run below the top code (23, 26, 28, 29 and 30) was still moving at 32 ns, by 3 to 12 %, with 0.83 to 1.01 V in the last window, and the top code settled only in its 64 ns run (0.838 V). The ff run printed trim_code = 31, because it started before the search treated such codes as undecided. The same trial runs now give a failed search, and the band table is at code 31 either way. At ff 46 of the 64 band points, the centre band's 0.6 V point and both pushing runs also needed the 32 ns repeat, which doubles the corner's run time.

The loop bench's VCO fit (model/corner.py fit_vco, which calls measure_vco) gives the same result with the old and the new bench code on the same blocks at tt, each run with one simulation at a time:

| bench code | runs | band | trim code | vlock | Kvco at lock | CPU |
|---|---|---|---|---|---|---|
| old, 32 ns runs | 16 | 7 | 28 | 0.6279 V | 256.2 MHz/V | 614 s |
| new, 22 ns frequency runs | 15 | 7 | 28 | 0.6276 V | 256.0 MHz/V | 510 s |

The five points of band 7 agree within 0.13 MHz.

The CPU time was measured on the shared machine while other benches ran, where a 32 ns trim run took 35 to 45 s. The bench stays above the 15 CPU-minutes a corner that CI allows for it. The start-up transient sets the length of each of the 65 frequency runs, so a further cut needs either a better damped amplitude loop in the VCO or runs that start from a saved transient state rather than from the operating point.

## Run

benches/vco.py through model/runbench.py with HARCC6_JOBS=2, folders build/vcobench/tt, ss and ff (schematic, blocks of the working tree with the differential vcobuf). The attempts are in build/vcobench/tt_12ns_stopped, tt_14ns_stopped and tt_18ns_stopped, the fits in build/vcobench/fit_old and fit_new, and the settled-state and 60 ns runs in build/vcobench/scratch.

## Sign-off variant

The whole table above still cost 33 CPU-minutes a corner at tt and ss and 74 at ff, over the 15 that CI allows, so the sign-off runs `benches/vco.py --rows`. It keeps the trim search and measures every band at 0.4 and 0.8 V for the overlap, then the lowest band at 0.3 V and the highest at 0.9 V for f_low and f_high. The frequency runs there are judged on frequency alone, to within 5e-4 between the last two 4 ns windows, because the rows need no amplitude and no Kvco. The whole table, with Kvco and pushing, stays `make vco`.

| corner | runs | ngspice CPU | f_low | f_high | overlap |
|---|---|---|---|---|---|
| tt | 39 | 1061 s | 5.5915 GHz | 6.3648 GHz | 93.1 % |
| ss | 36 | 1081 s | 5.4471 GHz | 6.2418 GHz | 74.0 % |
| ff | 61 | 2059 s | 5.7275 GHz | 6.4629 GHz | 114.4 % |

These are the vco bench's runs in one sign-off run of `.ci/run` on 8 cores, before the amplitude test was dropped from the rows' frequency runs. At ff 21 of the 34 short runs were then repeated at 32 ns, 11 of them for an amplitude still moving by 5 to 10 % while the frequency held.

With the rows' frequency runs judged on frequency alone, the next sign-off run gave the same figures at tt and ss and 5.7270 GHz, 6.4629 GHz and 115.0 % at ff, from 54 runs and 1832 s of ngspice CPU at ff (913 s at ss, 1063 s at tt).
