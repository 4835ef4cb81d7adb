# Loop bench: counting VCO cycles per reference cycle

The loop bench's transistor runs count the VCO's rising differential crossings between consecutive feedback edges, from two reference cycles before the loop closes to the end of the run. Each transistor deck starts from its operating point with a small tank imbalance, so the VCO's amplitude, the regulators' load and the dividers settle during the first tens of nanoseconds. The loop closes half a feedback period after the first feedback edge that follows the probe run's settling time.

## Cause

Two effects gave counts of 23 and 25 in runs whose divider divides by exactly 24.

The feedback edge sits a fixed delay after the VCO edge that made it, through prediv, div2, div3 and the converter. At tt and ss that delay is within a few ps of a whole number of VCO periods (the feedback edge fell 0.96 to 0.03 of a VCO period after a tank crossing in the sign-off run of 1c9a733). A drift of a few ps in the divider's delay then moves a tank crossing from one interval into the next, and a count of 23 follows, or a pair of 25 and 23 (ss, cycles 10 and 11). The VCO period stayed at 166.3 to 167.1 ps through those cycles, so no cycle was lost.

At ff the tank's amplitude dips from 0.64 to 0.42 V (differential peak) between 8 and 16 ns and recovers to 0.55 V by 24 ns, and the supply current moves from 8.9 to 18 mA and back to 15.5 mA over the first 30 ns. The feedback path's delay follows the amplitude at vcobuf's input, and it moved by 0.3 to 0.5 of a VCO period from one reference cycle to the next until about 22 ns. The loop closed at 12 ns, inside that transient, and the reference period was taken from feedback edges that were still moving.

## Fix

The count now moves every feedback edge by one delay, chosen so that the edges sit half a VCO period from the tank crossings on average (sim/measure.py `count_centred`, with its tests in tests/test_measure.py). A drift of the divider's delay then moves a count only once it exceeds half a VCO period (83 ps), and a cycle that the divider really drops still counts 23. The bench prints the largest distance of a feedback edge from that mean as count_spread, in VCO periods. The probe run is 40 ns long instead of 32 ns, and the loop closes after the first feedback edge past 24 ns instead of 10 ns, so that the ff transient has passed before the reference is aligned and the loop closes. The held and step runs are about 12 ns longer. To keep the bench's wall time, the transistor runs now start as soon as the trim search and the end bands have named the band, beside the tuning-curve fit and the settling run, and they are made again in the fit's band on the rare occasion that the fit picks a neighbour.

## Results

Loop bench by hand (`python3 sim/runbench.py --command "python3 benches/corner.py loop"`, schematic). The first two columns re-count the sign-off run of 1c9a733 (build/signoff/harcc6/spec/loop/CORNER) from its saved waveforms, the other columns come from the runs named.

| corner | 1c9a733, plain count | 1c9a733, centred count from the same cycles | fewest, most, centred, closing after 24 ns | count_spread | run |
|---|---|---|---|---|---|
| tt | 23, 24 | 24, 24 (spread 0.13) | 24, 24 | 0.014 | build/lead/loop4_tt |
| ss | 23, 25 | 24, 24 (spread 0.33) | 24, 24 | 0.029 | build/lead/loop4_ss |
| ff | 23, 25 | 23, 25 (spread 0.39) | 24, 24 | 0.217 | build/lead/loop4_ff (pump code 3), build/lead/loop5_ff (code 2) |

At ff the centred count of the old runs still shows 23 and 25, because the delay moved by more than half a period while the loop was closing. Counted from 22 ns, the same old waveforms give 24 in every cycle with a spread of 0.085.

With the bias block's slow line filters (doc/notes/bias-noise.md) the loop bench by hand gave 24 in every counted cycle at ss (band 3, count_spread 0.032, build/lead/v7_loop_ss) and ff (band 9, 0.329, build/lead/v7_loop_ff).
