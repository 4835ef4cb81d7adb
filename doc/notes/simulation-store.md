# Sign-off CPU time: runs made twice

## Cause

`.ci/run` on a fresh clone of a1e16e0 took 354 CPU-minutes and 3404 s on 8 cores. The next run, on a fresh clone of c98bd56, was stopped after 51 minutes with the loop benches not yet started: on this machine (Intel Xeon at 2.0 GHz, 8 cores) each ngspice run takes about twice as long as it did in the run of a1e16e0. One VCO trim run (tt, band 8, code 16, 32 ns) takes 85 s alone on an idle core, and the model bench's runs added up to 57 to 66 minutes a corner against 28 to 32 before.

Its run folders showed where the time goes. Each of the VCO, model, spur, loop and power benches ran the same trim search at a corner (codes 15, 16 and 18 for 32 ns, code 16 again for 64 ns: about 7 minutes), the loop, power and spur benches the same two end bands at 0.6 V, and the power bench the same whole-loop probe run as the loop bench. In the model bench at tt the supply bench took 27 minutes (two path runs of 6.5 minutes and three VCO runs of 4.1 to 4.8 minutes), the tank fit's twelve VCO runs 15 minutes, the trim search 7, the 14 ISF kicks 4.5. The loop bench at tt by hand (build/lead/loop_tt) took 56 minutes: the settling run 808 s, the whole-loop held and step runs 651 s and 624 s, the probe 300 s, the trim search and end bands 6 minutes, its own VCO fit 7 runs of 50 to 84 s.

## Fix

- sim/ngspice.py keeps a store of runs. A run's key is its deck's own lines, the lines outside subcircuits of every file that the deck names, each definition of every subcircuit that its instances reach, the kit's model files by path, size and time, the .spiceinit and the ngspice binary. A later run with the same key waits for the first and copies its output. Because the key takes only the subcircuits reached, a VCO run in the model bench, whose netlist file holds every cell, has the key of the same run in the VCO bench, whose file holds six. The store is build/simcache, or the folder that HARCC6_CACHE names; `.ci/run` makes a new one for each run and removes it at the end, so a clean clone starts with none, and signoff's fault copies share it. tests/test_ngspice.py checks that a repeated deck takes the stored output without running ngspice, that a changed value, a changed included file or a changed reached subcircuit is a new run, that a change to a cell the deck does not reach is not, that a failed run is stored as failed, and that a run ended by a signal (killed from outside) is not stored.
- The power bench's held run has the loop bench's length (13.2 reference periods after the close instead of 6.2), so at tt the power bench takes every run from the loop bench's. Power is read over the same last four feedback periods: 18.252 mW either way (build/lead/power_tt against build/lead/loop_tt).
- The model's tank fit takes the loop bench's points: the end bands at 0.6 V, the band that their estimate names at 0.3, 0.4, 0.6, 0.8 and 0.9 V and its neighbours at 0.6 V, besides the trim search's point. The loop and model benches then make these runs once a corner. The earlier grid (bands 0, 5, 10 and 15 at three tuning voltages each) spread its points over the whole bank, where the model's sweep over 245 to 255 MHz uses only the bands next to the target. With the new points each end band holds one point, which sets the band slope and so cannot miss the fit, and a single 0.4 % error at 0.3, 0.4, 0.8 or 0.9 V in the band near the target stays under the fit's 0.2 % limit; an error at 0.6 V, where three bands meet, is caught (tests/test_fit.py).

## Tried and dropped

- The settling run at reltol 1e-3 instead of 1e-4 took 403 s instead of 808 s at tt, but moved phase_err_ps from 13.32 to 4.93 ps and freq_err_ppm from 3.92 to 2.97 ppm (build/lead/settle_rt against build/lead/loop_tt/settling), so the pump's charge per cycle is not resolved at 1e-3 and the run keeps 1e-4.
- KLU in the VCO runs: the trim run above took 100 s with KLU against 85 s without.

## Results

`.ci/run` on a fresh clone of d0bd550, on the same machine as the stopped run: SIGNOFF OPEN, exit 0, 4821 s of wall time (spec 3847 s, faults 943 s) and 502.9 CPU-minutes. The benches took a run from the store 88 times. The ngspice time of each bench, in minutes, with the runs it took from the store:

| bench | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| vco | 26.6 (3) | 30.0 | 38.9 | | |
| model | 48.4 (4) | 42.3 (5) | 45.2 (3) | | |
| spur | 15.3 (2) | 11.2 (2) | 9.4 (4) | 20.7 | 14.3 |
| loop | 23.8 (17) | 38.1 (14) | 41.1 (14) | | |
| power | 16.2 (5) | | | | |
| duty, 12 samples | 4.8 | 5.9 | 5.1 | 5.4 | 6.5 |
| up/down fault, loop | 40.7 (15) | | | | |

At tt the power bench ran the whole loop's probe and held runs first and the loop bench took them. The figures are those of the hand runs with the same code (model bench at tt, ss and ff, power at tt) to the last printed digit. Against the 66 minutes of the model bench at tt in the stopped run, the store and the shared tank points saved 18; the loop bench at tt fell from 56 minutes by hand to 24.

The sign-off still misses both aims on this machine: 80 minutes of wall time against 60, and 503 CPU-minutes against about 200. What is left is in the runs that no other bench makes: the supply bench in the model bench, the settling and whole-loop runs of the loop bench and of the up/down fault, and the VCO bench's 34 band runs a corner.

## Removed

The store was later removed, because a run that one bench makes must not stand in for another bench's run or for a fault copy's. sim/ngspice.py now runs every deck, `.ci/run` sets no store, the power bench's held run has its own length again and the model bench fits the tank on its own points. doc/notes/signoff-time.md gives the CPU time without the store.
