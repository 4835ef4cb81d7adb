# vtmon hysteresis load

The first cut set the hysteresis with a cross-coupled PMOS load 1.16 um wide against a 1.0 um diode, a ratio of 1.16. The high comparator showed no latch at all: a DC sweep of vtune moved both load nodes smoothly through the threshold, and the ramp gave 0.36 mV of hysteresis. Width-dependent threshold shifts between the two device widths, together with the output conductance on the load nodes, left the positive-feedback loop gain at or below one.

Fix: the ratio is now set by counting equal 0.5 um fingers. A 6:5 ratio latched, but the low comparator fell to 4.8 mV at 125 C because its loop gain was still marginal. Both comparators now use 5 cross fingers against 4 diode fingers, which gives 7 to 13 mV over the corners and both temperature ends.

Runs: scratch DC sweep of vtune from 0.78 to 0.82 V at tt, then benches/vtmon.sp at tt, ss, ff, and tt at -40 C and 125 C.
