# Transistor run: the phase step hidden by the close

The loop bench's transistor run starts the whole PLL with the filter held at vmid (pre high) and the pump off, measures the feedback period in a 32 ns probe, and then runs the same deck with the reference following the probe's own feedback edges. The loop is closed half a cycle after the first settled edge, and two cycles later the reference steps 50 ps earlier.

## Cause

With the current-mode dividers in place the run at tt counted 24 VCO cycles in every reference cycle, but the offset after the step grew from 52.2 to 66.7 ps over five cycles before it turned, and the run gave a pull-in of -2.4 ps against the row's 5 ps (schematic, `make loop` at tt). The offsets before the step were within 0.4 ps of zero, so the loop did start in lock. Averaged over 4 ns, vtune fell from 0.604 V at the close to 0.589 V at the step and 0.579 V six cycles later, and rose again from there. Opening the precharge switches and enabling the pump moves vtune, and the loop, whose settling time is several hundred nanoseconds, was still pulling that in when the step came. Sampled vtune values at the feedback edges are misleading here, because the varactors put a ripple of about 20 mV at the VCO rate on vtune.

Starting the closed run with the precharge switches open and the filter nodes set to the probe's mean vtune by `.ic` was tried first. The VCO's start-up then moved the floating filter, and the feedback was 665 ps off the reference by the close.

## Fix

The step run is compared with a second run that is the same in every respect but the step. Both are deterministic and identical up to the step, so the close moves them alike, and the difference of their offsets is the loop's response to the step alone. pull_in_ps is the reduction of that difference over ten cycles, and the bench also prints the step run's own figure as raw_pull_in_ps. The run held without the step also gives the power figure, so the extra cost is one run of 64 ns (about 270 s at tt).

## Results

benches/corner.py transistor run at tt, band 6, trim 29, schematic, run by hand with the corner bench's code; the loop bench in the sign-off run of .ci/run gave the same figures.

| figure | value |
|---|---|
| VCO cycles in each reference cycle, both runs | 24 |
| offset after the step, step run less held run | 50.0 ps |
| the same ten cycles later | 31.1 ps |
| pull_in_ps | 18.9 ps |
| raw_pull_in_ps | -2.4 ps |
| supply power, held run | 14.05 mW |
