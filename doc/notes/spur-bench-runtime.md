# Spur bench: run time

benches/spur.py finds the lock point of the corner on the VCO, then the pump's lock state on the PFD, pump and filter, and takes the spur from the vtune ripple and the local Kvco. It runs, in order:

| step | runs | MOS devices | what it gives |
|---|---|---|---|
| trim search (`find_trim` of sim/vco.py) | an operating point and a 24 ns light run for each of the corner's two likely codes | 173 (operating point), 71 (light) | the kept trim code |
| lock band | operating point of the kept code, then the corner's likely band at its likely pair of tuning points (`measure_vco`, 22 ns light runs); the outer point and the next band only where the pair misses 6.0 GHz | 173, 71 | vtune at lock, the local Kvco and VDDL |
| varactor load (`vtune_load` of sim/vco.py) | operating point and one AC point of the whole VCO deck at the lock point | 173 | the load on vtune |
| bias point | operating point and one AC point of the ripple deck with the whole bias block | 293 | the mirror gate (pg), vmid and vmid's output resistance |
| skew search | held vtune, 6 reference cycles each, the charge over the last 4: first a pair 8 ps either side of the corner's likely zero, then the secant's zero only until the chord's zero lies within 100 ps² of the bracket's ends | 193 | the source skew of zero net pump charge |
| ripple | filter free at that skew, 6 reference cycles, the ripple over the last 4 | 207 | the vtune ripple and the spur |

The pump runs at pll_ctrl's code for the lock band (`sim.rtl.icp_table()`, code 2 in every band), the filter carries the varactors' small-signal load measured at the lock point, and the level shifter and the feedback source run on the VDDL of the lock band's VCO runs. The hold and ripple runs replace the bias block by its operating point: ibcp comes from its own 48-unit mirror device with the gate held at pg, and vmid from a source behind the ladder's output resistance. `benches/spur.py --full-bias` runs both with the whole bias block instead.

The logic clock and the feedback counter each divide a PFD input by two, so the pump's charge alternates between odd and even reference cycles by about 0.2 fC. Every measured span holds an even count of cycles.

## Cause

The bench at tt took 1302 CPU-seconds in 12 runs on the netlists of d9d7d64 with the VCO decks as they were before the light deck (schematic, build/spur/before_tt, the runs' "ended after" lines):

| step | runs | simulated | MOS devices | CPU |
|---|---|---|---|---|
| trim search | codes 16 and 15, code 16 again | 32, 32, 64 ns | 173 | 82, 88, 211 s |
| end bands | bands 15 and 0 at 0.6 V | 22 ns, 22 carried to 32 ns | 173 | 82, 113 s |
| lock band | band 6 at 0.5 and 0.7 V | 22 ns, 22 carried to 32 ns | 173 | 80, 107 s |
| skew search | 90 and 140 ps, then 119.7 and 129.7 ps | 64 ns each | 279 | 97 to 103 s |
| ripple | 125.7 ps | 96 ns | 293 | 138 s |

A held run took 1.56 CPU-seconds per simulated nanosecond, and the bias block held 86 of its 279 MOS devices. The held runs measured the last 8 of 16 cycles and the ripple run the last 8 of 24, where both are settled after two cycles. The skew search ran a pair 10 ps apart around the secant's zero, and the end bands ran only to name a band that stays the same from run to run at each sign-off corner.

## Fix

- The end bands are run only at a corner outside the sign-off's five. At those five the bench starts from the band and the pair of tuning points that the end bands' estimate and the bracketing pair gave there (tt 6 and 0.5 to 0.7 V, ss 3 and 0.4 to 0.5 V, ff 9, sf 6 and fs 5 at 0.5 to 0.7 V, from build/spur/ends_ss, ends_ff, ends_sf and ends_fs and the lock band's runs), and it goes on as before where that pair misses 6.0 GHz.
- The held runs are 6 cycles long and measure the last 4, the ripple run is 6 cycles long and measures the last 4.
- The skew search starts 8 ps either side of the corner's zero at code 2 and stops once a bracketing pair's chord puts the zero within 100 ps² of its ends (the product of the two distances). At tt the charge bends by 2.4e-3 of its slope per ps, so the chord's zero is within 0.25 ps. The net charge must change sign between two runs, otherwise the bench fails. A pair that misses the zero is followed by the secant's zero carried 2 ps past it.
- The hold and ripple runs take the bias block's operating point (193 and 207 MOS devices instead of 279 and 293).
- The VCO runs are those of sim/vco.py, which now runs them on its light deck.

The time step stays at 10 ps. With 25 ps the ripple rose by 0.5 dB and the charge at 130 ps moved by 0.1 fC (about 1 ps of skew), at tt, code 2 (build/spur/steps_tt). The spur moves by about 0.47 dB per ps of skew near the zero (120, 125 and 130 ps give -88.55, -90.93 and -93.24 dBc at tt, build/spur/light_tt), so the zero is needed to a fraction of a picosecond.

## Inputs of the corner

The bench ran the pump at code 3, and pll_ctrl's table sets code 2 in every band. The varactor load was the tt figure of 0.15 pF at every corner and the level shifter's supply an ideal 1.0 V. All three now come from the corner. At code 2 the zero of the net charge lies between 121 and 147 ps over the five corners and the pump's charge gain is 83 to 135 µA. At tt code 2 gives 134 ps and 103 µA against 126 ps and 133 µA at code 3.

## Results

Schematic, benches/spur.py through sim/runbench.py with HARCC6_JOBS=2, on a machine whose eight cores were busy with other benches throughout. CPU is the sum of the runs' "ended after" lines. The figures before are from the sign-off run of d0bd550 (code 3, 0.15 pF).

| corner | figure before | figure after | band, vtune, Kvco | load | skew runs | CPU before | CPU after | run |
|---|---|---|---|---|---|---|---|---|
| tt | -92.5 dBc | -95.10 dBc | 6, 0.590 V, 226 MHz/V | 0.163 pF | 2 | 1302 s (build/spur/before_tt), 15.3 min with the store | 194 s in 12 runs | build/spur/after_tt |
| ss | -92.6 dBc | -96.37 dBc | 3, 0.489 V, 212 MHz/V | 0.226 pF | 2 | 11.2 min with the store | 196 s in 12 runs | build/spur/final_ss |
| ff | -92.8 dBc | -93.40 dBc | 9, 0.673 V, 232 MHz/V | 0.112 pF | 2 | 9.4 min with the store | 271 s in 12 runs | build/spur/final_ff |
| sf | -92.5 dBc | -96.40 dBc | 6, 0.501 V, 222 MHz/V | 0.217 pF | 2 | 20.7 min | 203 s in 12 runs | build/spur/after_sf |
| fs | -92.7 dBc | -96.51 dBc | 5, 0.538 V, 226 MHz/V | 0.230 pF | 2 | 14.3 min | 239 s in 12 runs | build/spur/after_fs |

The runs at tt, sf and fs were made before the first skew pair and the tuning pair came from the corner, and were not made again with the committed bench. There it moves only the first skew pair (by up to 6 ps), and the chord's zero stays within 0.25 ps of the charge's zero either way. Before that change ff ran three skew runs (build/spur/after_ff, 293 s, -93.40 dBc) and ss the 0.5 and 0.7 V points and 0.4 V after them (build/spur/after_ss, 260 s, -96.38 dBc). build/spur/final_ss and final_ff are the committed bench. At ff both band runs fail the frequency test at 22 ns and are carried on to 32 ns (41 and 43 s), so the VCO runs take 174 s of the 271 s there and the corner stays above 240 s. The same light VCO run took 22 to 42 s depending on how busy the machine was, which accounts for most of the spread between corners. At tt the 194 s were 119 s of VCO runs (two trim runs of 27 and 25 s, two band runs of 24 and 22 s, four operating points of 5 to 6 s, the load's 5 s), 8 s for the bias point, 41 s for two held runs and 25 s for the ripple.

The figure fell by 0.6 to 3.9 dB, with the pump's lower current at code 2 and the measured load (0.11 to 0.23 pF against 0.15 pF).

## Comparisons

The bias block's operating point against the whole block, tt, code 2, vtune 0.577 V, 0.15 pF, the same skews and lengths (build/spur/light_tt against build/spur/steps_tt): the net charge at 120 and 130 ps is -1.4967 and -0.4480 fC against -1.4969 and -0.4462 fC, and the ripple at 125 ps gives -90.93 dBc against -90.94 dBc.

The shorter runs, on the waveforms of build/spur/before_tt (code 3, whole bias block): the ripple over the last 4 of 6 cycles gives -92.49 dBc against -92.47 dBc over the last 8 of 24. The zero from the charge over cycles 2 to 5 of each held run is 125.90 ps against 125.66 ps from the last 8 of 16, which moves the spur by about 0.1 dB.

The whole bench against the earlier lengths and search, at sf, where the figure moved most (3.9 dB): build/spur/tools/reference.py in the same tree runs benches/spur.py with 16 held cycles (last 8), 24 ripple cycles (last 8), a spread of 25 ps² (the earlier pair 10 ps apart), the whole bias block and the end bands. It gave -96.38 dBc (ripple 0.0685 mV, zero 138.93 ps, band 6 at 0.501 V, 221.57 MHz/V) in 15 runs and 602 CPU-seconds (build/spur/reference_sf), against -96.40 dBc (0.0683 mV, 139.08 ps, the same band, vtune and Kvco) in 12 runs and 203 CPU-seconds (build/spur/after_sf). The difference of 0.02 dB is well inside a tenth of the 54 dB margin.
