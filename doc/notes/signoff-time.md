# Sign-off time

Every bench of the sign-off makes each ngspice run that its rows need, at its own corner, and each fault copy simulates again. No run passes from one bench to another and nothing is stored between runs. A bench may restart from a state settled earlier in its own runs, or reuse a trim code that it found itself. The store of runs that did otherwise was removed from sim/ngspice.py and from `.ci/run`.

## CPU by bench and corner

ngspice minutes, the sum of each run's time on its core (the runner's "ended after" lines in the bench's log). Before is the sign-off run of d0bd550, which took runs from the store of runs (their count in brackets), so that each of those runs was simulated once for several benches. After is the sign-off run of `.ci/run` on a fresh clone of d72d581 on this machine (8 cores, no other load), with no store.

| bench | tt | ss | ff | sf | fs | all, before | all, after |
|---|---|---|---|---|---|---|---|
| vco, before | 26.6 (3) | 30.0 | 38.9 | | | 95.5 | |
| vco, after | 15.1 | 15.3 | 16.1 | | | | 46.5 |
| model, before | 48.4 (4) | 42.3 (5) | 45.2 (3) | | | 135.9 | |
| model, after | 47.7 | 44.4 | 44.6 | | | | 136.7 |
| spur, before | 15.3 (2) | 11.2 (2) | 9.4 (4) | 20.7 | 14.3 | 70.9 | |
| spur, after | 3.4 | 3.0 | 3.7 | 3.5 | 3.2 | | 16.8 |
| loop, before | 23.8 (17) | 38.1 (14) | 41.1 (14) | | | 103.0 | |
| loop, after | 44.4 | 43.6 | 45.0 | | | | 133.0 |
| power, before | 16.2 (5) | | | | | 16.2 | |
| power, after | 12.2 | | | | | | 12.2 |
| duty, 12 samples, before | 4.8 | 5.9 | 5.1 | 5.4 | 6.5 | 27.7 | |
| duty, 12 samples, after | 6.7 | 7.8 | 7.1 | 6.0 | 7.0 | | 34.6 |
| up/down fault, loop at tt, before | 40.7 (15) | | | | | 40.7 | |
| up/down fault, after | 7.6 | | | | | | 7.6 |
| filter fault, model, after | 45.0 | 42.9 | 37.4 | | | | 125.3 |

The 88 runs taken from the store in the run of d0bd550 would each have been simulated again without it; hand runs without the store gave 64.3 minutes for the loop bench at tt (build/loop/before_tt) and 21.7 for the spur bench at tt (build/spur/before_tt).

Most of the saving is in the VCO runs. Every bench that needs the VCO now runs it on a light deck (doc/notes/vco-light-deck.md), the VCO bench's rows drop the kept code's own run, and the spur bench runs shorter holds and a tighter skew search with the bias block at its operating point (doc/notes/spur-bench-runtime.md). The settling run stops once vtune leaves 0.3 to 0.9 V, so the up/down fault's loop bench no longer runs the whole PLL (doc/notes/loop-bench-runtime.md). The model bench fits the tank on its own points and runs 7 ISF kicks instead of 14, but it also makes every input of the corner that was a tt value before (doc/notes/model-bench-runtime.md), and its supply bench keeps its length, so it stays at about 45 minutes a corner. The loop bench made 17, 14 and 14 of its runs through the store before, and now makes them all. The filter fault is new, and its rerun of the model bench at three corners adds 125 CPU-minutes; without it the benches and faults took about 390 minutes against 490 before.

## Time per step

Schematic runs. The time per step was taken with other runs on every core, which costs up to 1.3 times a step on a quiet machine.

| run | devices | simulated | steps | per step | run time |
|---|---|---|---|---|---|
| VCO, full deck (bias block, both regulators), trim run | 173 MOS, 1610 equations | 32 ns | 8920 | 10.9 ms | 97 s |
| VCO, light deck | 71 MOS, 883 equations | 40 ns | 11155 | 4.9 ms (full deck 12.0 ms in the same load) | 55 s |
| settling (behavioural VCO and ÷24) | 267 MOS, 2 PNP, 59 rppd, 28 MIM, 42 C | 1.2 µs | 50841 | 17.5 ms | 888 s |
| whole PLL, probe | 579 MOS, 2 PNP, 150 rppd, 195 MIM, 167 C, coil | 40 ns | 10283 | 32 ms | 330 s |
| whole PLL, held or step run | as the probe | 80.8 ns | 20.7 k | 29 ms | 604 to 610 s |
| pump hold (spur bench, bias block at its operating point) | 193 MOS | 24 ns | | | 18 to 23 s |
| duty (vcobuf, odiv, obuf, regulator) | 104 MOS, 665 equations | | 6374 to 6864 | 5 to 6 ms | 31 to 43 s |
| supply bench, path run | 288 MOS | 125 ns at 5 ps | | 15 ms | 366 to 379 s |
| supply bench, VCO run | 154 MOS | 125 ns at 5 ps | | 11 ms | 271 to 290 s |

The profiles are from build/vco/profile_full_tt, build/vco/light_try_tt, build/loop/before_tt, build/spur/after_tt, the duty bench's runs in doc/notes/duty-input.md and the model bench's run at tt in the sign-off.

## Wall time

In this run the sign-off started up to eight bench runs at once and took them in the order of the rows in the limits file (as their start times show), so the loop bench started last, once the duty samples are done. Its own chain (trim search, tuning curve, settling run, probe, then the held and step runs) takes about 35 minutes on a quiet machine, and it set the end of the specification phase. The three faults ran side by side after it, and the filter fault's three model benches set their length.

| phase | after |
|---|---|
| specification | 3609 s |
| faults | 1382 s |
| `.ci/run` in all | 5020 s, 528.8 CPU-minutes |

`.ci/run` on a fresh clone of 826c753, which differs from d72d581 in documents and in the code clean-up of a3d70a4 and e94f1c3, took 1728 s for the specification, 613 s for the faults and 2366 s with 252.7 CPU-minutes in all, SIGNOFF OPEN with the same three pending rows failing. The loop bench's whole-PLL held and step runs there took 293 to 297 s at tt against 604 to 610 s in the profile above. The cause of the difference was not looked into; the split by bench and corner above is from d72d581's run.

Neither the 60 minutes of wall time nor the 250 CPU-minutes is met. What is left is the model bench (its supply bench alone is 27 minutes a corner, and the filter fault runs it again at three corners) and the loop bench's whole-PLL runs (about 27 minutes a corner). A restart of the held and step runs from the probe's state does not work in ngspice with this kit (doc/notes/loop-restart.md), and shortening the supply bench's runs moved the VCO's share by far more than a tenth of its margin (doc/notes/model-bench-runtime.md). A larger step limit in the supply bench's runs, 8 ps against 5 ps with the parameters of the model bench's run at tt, took 319 to 354 s a run against 296 to 414 s (both on a busy machine) and moved the VCO's share from 0.67 to 1.22 ps with the fit's spread at 134 %, so the limit stays at 5 ps.
