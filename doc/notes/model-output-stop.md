# Model output divider at a stop

The output divider retimes its select and its stop on a VCO edge where both stages are low. Two versions of the model could not show whether that works.

## Cause

The first VCO model stopped its edges the moment vco_en fell. In standby the controller lowers out_en and vco_en on the same clk edge, so the divider saw no further VCO edge, never reached the state where it stops, and left stopped low with the output frozen wherever it was.

The first divider model toggled both stages on the VCO edge itself. A mode change made in any state then gives pulses of whole VCO periods only, so a select that changed on any edge could not fail the 0.9 VCO period check. R8's short pulse comes from the /4 stage switching a delay after the /2 stage.

## Fix

The VCO now rings down once disabled, at the coil's Q of 10, and its edges stop when the amplitude falls below 50 mV (about nine cycles from 0.75 V), so the divider stops within four of them. The stages have 20 ps and 30 ps clock-to-output delays. Because in lock every clk edge meets the divider in one state, the logic bench starts the divider in each of its four states (`+odiv.start`).

## Results

| model | logic bench |
|---|---|
| VCO edges stop at once | standby_wake, standby_wake_drift, standby_wake_retrim and disable fail with the output not stopped in standby |
| ring-down, no stage delays, select taken on any VCO edge | mode_change and disable (the only output cases then) pass, so the slip is not seen |
| ring-down and stage delays, select taken on any VCO edge | 7 of 26 cases fail, six of them among the eight mode and disable cases |
| ring-down and stage delays, as in model/sv | 0 of 26 fail |

Runs: tests/logic/logic_bench.py with the default parameter file, build/model/bench, and copies of the sources with the select changed under build/model/glitch.
