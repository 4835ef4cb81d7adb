# Loop and power benches: run time

The loop bench (benches/corner.py loop) makes, at each corner, the trim search and the two end bands, its own tuning curve of the estimated band at five points with its neighbours at 0.6 V, the varactors' load on vtune (sim.vco.vtune_load), and then the settling run. The whole PLL's probe, held and step runs and the model's step comparison follow only when the settling run stays inside the tuning range. The power bench makes the trim search, the end bands, the probe and one held run that ends 6.2 feedback periods after the close.

## Profile

Loop bench at tt before the change, schematic, build/loop/before_tt (ngspice time of each run, machine shared with other benches):

| run | simulated | steps | ngspice time | per step | elements |
|---|---|---|---|---|---|
| trim search (codes 15, 16, 16 long) | | | 412 s | | VCO deck |
| end bands, tuning curve, neighbours (9 runs) | | | 844 s | | VCO deck |
| settling | 1.2 us | 50841 | 888 s | 17.5 ms | 267 MOS, 2 PNP, 59 rppd, 28 MIM, 42 C, behavioural VCO and /24 |
| whole PLL probe | 40 ns | 10283 | 330 s | 32 ms | 579 MOS, 2 PNP, 150 rppd, 195 MIM, 167 C, coil |
| whole PLL held, step | 80.8 ns | 20676, 20656 | 604 s, 610 s | 29 ms | as the probe |
| settling probe, pump, filter and PFD block runs | | | 170 s | | |

The bench took 64.3 minutes of ngspice time in all.

In the settling run 39 % of the steps sat at the 40 ps step limit, about 60 in each 4 ns reference cycle. The others cluster at the reference's PWL corners (four breakpoints on each edge, after each of which ngspice restarts from a small step) and at the feedback, PFD and pump edges. In the whole PLL 87 % of the steps sit at the 4 ps limit, about 42 in each tank cycle, so the tank sets the step count there.

## Changes

- The settling run stops when vtune leaves 0.3 to 0.9 V (`stop when` in the deck). Its freq_err_ppm is then the larger of the error over its last feedback cycles and the fitted VCO's error at the end of the range, which is where the behavioural VCO holds its frequency, so a loop that leaves its range always fails the lock rows. The whole PLL's runs and the model's step are then not made.
- The tuning curve's five points and the neighbour bands run side by side instead of one after the other, which shortens the wall time only.
- cvt, the varactors' load in the settling run and in the filter's block run of the step comparison, is measured at the corner by sim.vco.vtune_load instead of the constant 0.15 pF (0.165 pF at tt, 0.105 pF at ss).
- The power bench's held run ends 6.2 feedback periods after the close instead of 13.2, and power is read over its last four feedback periods as before.
- The held and step runs still start the whole PLL from its operating point. A restart from the probe's state was tried and does not reproduce it (doc/notes/loop-restart.md).

## Comparisons

Loop bench at tt, schematic, before (build/loop/before_tt) and after (build/loop/after_tt, commit c119a9a, with its settling deck rerun at the 40 ps limit in build/loop/profile/tt_max40). Between the two, sim/vco.py moved the VCO runs to a lighter deck and gained vtune_load, so the tuning curve (kvco 245.6 against 235.2 MHz/V, vtune in lock 0.579 against 0.587 V) and cvt (0.15 against 0.165 pF) changed as inputs as well.

| figure | last sign-off | before | after | tenth of the margin |
|---|---|---|---|---|
| freq_err_ppm | 3.9 | 3.923 | 4.559 | 1.6 |
| phase_err_ps | 13.3 | 13.320 | 13.038 | 1.17 |
| vco_per_ref_min, max | 24 | 24, 24 | 24, 24 | |
| pull_in_ps | 14.0 | 13.97 | 13.97 | 0.9 |
| step_err_pct | 11.3 | 11.31 | 8.60 | 0.87 |
| total_mw (power bench, build/loop/power_tt) | 19.252 | 19.252 | 19.237 | 1.67 |

Loop bench at ss after the change (build/loop/after_ss, band 4, vtune in lock 0.709 V, kvco 187.3 MHz/V, cvt 0.105 pF), with the settling figures of its deck rerun at the 40 ps limit (build/loop/profile/ss_max40):

| figure | last sign-off | after | tenth of the margin |
|---|---|---|---|
| freq_err_ppm | 8.5 | 19.164 | 1.15 |
| phase_err_ps | 16.1 | 10.690 | 0.89 |
| vco_per_ref_min, max | 24 | 24, 24 | |
| pull_in_ps | 11.1 | 10.60 | 0.61 |
| step_err_pct | 7.6 | 7.01 | 1.24 |

The settling figures at ss moved with the inputs, not with the run: the same deck at both step limits differs by 2.5 ppm and 0.09 ps, while the tuning curve from the lighter VCO deck and the measured cvt give the loop a different settling path. The loop at ss is still settling at 1.2 us (freq_err_ppm 22.8, 23.4 and 19.2 over the windows ending at 1.0, 1.1 and 1.2 us), so lock_corners holds at ss by 0.8 ppm only.

The whole PLL's decks are unchanged, so pull_in_ps and the transistor offsets are the same to the last digit. step_err_pct moved with the model's side alone: its filter now carries the measured cvt and its tank comes from the lighter VCO deck's points, and the model's offsets ten cycles after the step went from 34.50 to 35.20 ps against the transistor run's 36.04 ps. The power bench's held run now ends 6.2 feedback periods after the close and reads its last four (34.08 to 50.06 ns), where the run of 13.2 periods read four periods seven cycles later. It gives 18.237 mW against 18.252 mW.

## Tried and dropped

- A longer step limit in the settling run. With every other line of the deck unchanged (runs in build/loop/profile):

| corner, deck | step limit | steps | ngspice time | freq_err_ppm | phase_err_ps |
|---|---|---|---|---|---|
| tt, build/loop/before_tt/settling | 40 ps | 50841 | 888 s | 3.923 | 13.320 |
| tt | 100 ps | 40136 | 753 s | 4.215 | 13.076 |
| tt | 200 ps | 36627 | 690 s | 3.644 | 13.041 |
| tt, build/loop/after_tt/settling | 200 ps | 36607 | 649 s | 2.827 | 12.750 |
| tt | 40 ps | 50841 | 860 s | 4.559 | 13.038 |
| ss, build/loop/after_ss/settling | 200 ps | 35089 | 660 s | 16.661 | 10.598 |
| ss | 40 ps | 47665 | 837 s | 19.164 | 10.690 |

At tt the figures stay within a tenth of their margins on both decks, but at ss the loop is still settling at 1.2 us (freq_err_ppm of the windows ending at 1.0, 1.1 and 1.2 us: 22.0, 25.5 and 16.7 with 200 ps) and freq_err_ppm moved by 2.5 ppm, so the limit stays at 40 ps. The tolerance also stays at reltol 1e-4, because 1e-3 moved phase_err_ps by 8.4 ps (doc/notes/simulation-store.md).

- An 8 ps step limit in the whole PLL's runs. The probe at tt took 9137 steps instead of 10283 but 39231 Newton iterations instead of 35434, and 378 s against 325 s (build/loop/step8_tt against build/loop/after_tt/transistor_probe), so the tank's own truncation error holds the step near 4 ps.

## Results

ngspice time of the benches, in minutes, on this machine shared with other benches (each run on one core, so close to CPU time):

| bench, corner | before | after |
|---|---|---|
| loop, tt | 64.3 (build/loop/before_tt) | 46.9 (build/loop/after_tt, settling at 200 ps); about 51 with the 40 ps limit |
| loop, ss | 38.1 in the sign-off run with 14 runs from the store | 48.0 (build/loop/after_ss, settling at 200 ps); about 51 with the 40 ps limit |
| power, tt | 16.2 in the sign-off run with 5 runs from the store; about 17 without them | 14.0 (build/loop/power_tt) |
| up/down fault, loop at tt | 40.7 in the sign-off run with 15 runs from the store | 9.0 (7.4 with the 200 ps limit) |

Most of the loop bench's saving at tt is in sim/vco.py's lighter VCO runs (21 minutes of trim search, end bands and tuning curve before, 5 after). What is left is the whole PLL's three runs (about 27 minutes, the held and step runs 689 s and 702 s under load) and the settling run (11 to 15 minutes), so the loop bench stays well above 20 minutes a corner and the power bench above 8.

The up/down fault's loop bench, on a copy of the tree at d8a9e37 with tests/faults/pll_up_down_swapped.patch applied, made the VCO runs (6 minutes), the settling probe and a settling run that stopped at 0.179 us with vtune at 0.3000 V after 174 s (10379 steps). It printed freq_err_ppm = 9859.6, from the VCO's error at 0.3 V, and no whole-PLL figure, so lock_typical fails.
