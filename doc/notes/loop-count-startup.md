# Loop bench: a reference cycle of 23 VCO cycles after start-up

The loop bench's transistor run counts the VCO's rising differential crossings between consecutive feedback edges, from two reference cycles before the loop closes to the end of the run. Each transistor deck starts from its operating point, so the VCO, the regulators' load and the dividers settle during its first tens of nanoseconds.

## Cause

With the VCO whose auxiliary pair starts the tank without a kick, and the regulator with the added output decoupling, the runs at tt and ff each hold one reference cycle with 23 VCO cycles: at tt the third cycle of the held and the step runs (10.1 to 14.1 ns, 3.984 ns long), at ff the fifth (18.0 to 21.9 ns, 3.888 ns long), where the reference period is 4.0 ns. The VCO period in those cycles is even (165 to 166 ps), so the short cycle comes from the feedback edge moving by most of a VCO period while the run settles, not from a missed crossing in the count. At ff the first cycle of the run (2.0 to 6.1 ns, before the counted window) holds 25. At ss every counted cycle holds 24. The supply rails were not saved in these runs, so the part that the regulators' settling plays was not measured.

## Fix

Not made. The count must be taken once the rails and the dividers have settled, which needs either a longer probe before the close or decks that start from a settled state (an .ic taken from the probe run). Both lengthen or change the transistor runs, and both were left for the next round, so divide_count stays in signoff/pending with these figures.

## Results

Loop bench by hand at each corner (`python3 sim/runbench.py --command "python3 model/corner.py loop"`, schematic, runs build/lead/loop3_CORNER).

| corner | fewest, most VCO cycles in a reference cycle | correction of the 50 ps step over ten cycles |
|---|---|---|
| tt | 23, 24 | 14.1 ps |
| ss | 24, 24 | 11.0 ps |
| ff | 23, 24 | 24.1 ps |

The sign-off run of `.ci/run` on commit 1c9a733, whose VCO bench had changed its run criteria since the hand runs, gave 23 as the fewest at tt, ss and ff, 25 as the most at ss (24 at tt and ff), and corrections of 14.1, 10.6 and 24.1 ps.
