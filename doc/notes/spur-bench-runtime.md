# Spur bench: run time

benches/spur.py finds the corner's lock point on the VCO bench and then the pump's lock state on the PFD, pump and filter. It runs, in order:

| step | runs | what it gives |
|---|---|---|
| trim search (measure_vco of benches/vco.py) | the corner's two likely codes, more where they do not bracket the threshold | the kept trim code |
| end bands | bands 0 and 15 at 0.6 V, 22 ns each | the band nearest 6.0 GHz, from 1/f² linear in the code |
| lock band | 0.5 and 0.7 V, then 0.4 or 0.8 V only where those two miss 6.0 GHz on that side | vtune at lock and the local Kvco, from the pair of points that brackets 6.0 GHz |
| skew search | held vtune, 16 reference cycles each: 90 and 140 ps, then 40 and 190 ps only where the first two do not bracket zero charge, then pairs 10 ps apart around the secant's zero | the source skew of zero net pump charge and the pump's charge gain |
| ripple | the filter free, 24 reference cycles at that skew | the vtune ripple and the spur |

The hold and ripple decks save only the vectors that the bench reads.

## Cause

The sign-off run of 1c9a733 took 798 to 1010 CPU-seconds a corner (tt to ff) on the spur bench, 4396 s over its five corners. The trim search took 5 to 8 runs, the lock band four runs where two of them set the figures, and the skew search opened with four skews where the zero lay between the middle two at every corner (117.6 to 134.7 ps).

## Fix

The trim search starts from the corner's likely codes (doc/notes/vco-bench-runtime.md). The lock band and the skew search run the inner points first and the outer ones only where the inner ones miss. Each result is the one the full set gives: lock_point and zero_crossing take the bracketing pair, and the outer points are run exactly when no inner pair brackets. Only lock_offset_ps moves, because it averages the offset over every skew run.

## Results

Schematic, tt, benches/spur.py through sim/runbench.py with HARCC6_JOBS=1. The figures before are from the sign-off run of 1c9a733, the CPU as the sum of the runs' "ended after" lines.

| figure | before | after |
|---|---|---|
| ref_spur_dbc | -93.08 dBc | -93.08 dBc |
| ref_spur_first_dbc, harmonic | -93.08 dBc, 1 | -93.08 dBc, 1 |
| vtune_ripple_mv | 0.0981 | 0.0981 |
| kvco_mhz_per_v, vtune_lock_v | 226.09, 0.5747 V | 226.09, 0.5747 V |
| lock_skew_ps, pump_gain_ua, residual_charge_fc | 125.72, 132.70, 0.5310 | 125.72, 132.70, 0.5310 |
| lock_offset_ps | -2.27 | -2.30 |
| band, trim | 6, 18 | 6, 18 |
| ngspice runs | 18 | 11 |
| CPU | 798 s | 401 s |
| wall | 1396 s, 8 cores shared | 400 s, one run at a time |

The run is in build/citime/spur_tt_after. The ss, ff, sf and fs corners were not run. In the sign-off run of 1c9a733 their trim searches took 8, 7, 8 and 6 runs, and their skew zeros lay between 90 and 140 ps.
