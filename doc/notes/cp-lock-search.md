# Lock search of the spur bench

## Cause

The spur bench looks for the source skew at which the pump's net charge per cycle is zero, with vcp held at the lock voltage. The first search started at ±20 ps and reported a lock skew of 44 ps. That skew is between the two sources, and the reference passes 50 Ω into 0.5 pF and refbuf while the feedback passes lvlsh, so it holds the difference of the two path delays and says little about the phase offset at the PFD. With the feedback source given 60 ps edges, like the divider's last stage, the path difference is 129 ps at tt. The zero then lay far outside the first two points, the secant steps extrapolated, and a trial search ended 1.3 fC (about 10 ps) away from the zero.

## Fix

The bench now records both PFD inputs in every search run and reports the offset there (fb minus ref at 0.6 V) as lock_offset_ps, next to the source skew. The first round spans 40 to 190 ps in four runs, which brackets the zero at tt, ss and ff. One more round of two runs at ±5 ps around the secant estimate follows, and a third only if those two do not bracket the zero. The estimate takes the closest bracketing pair. pump_gain_ua is the local slope of charge against skew from the two runs nearest the zero, which shows a dead zone if there is one.

The search keeps 10 ps steps. At tt the same search with 2 ps steps moved the offset by 0.8 ps and took four times as long.

## Run

benches/spur.py lock search at tt, ss and ff with vcp held at 0.6 V (scratch runs with the search steps printed), and the tt search repeated with 2 ps steps.
