# VCO: further tuning points from a settled tank

A band's second tuning point could start from the tank already settled at the first one instead of from the operating point and the kick. For the trial, vco_deck took a list of (time, volts) steps of the loop filter's output voltage during a run; that option was removed again once the trial showed no saving. Because vtune reaches the varactors through the filter's 6 kohm, about 2.5 ns a time constant, a plain step left vtune 0.6 mV short after 24 ns, so the 6 kohm is shorted for the first nanosecond after each step by a switch of 50 ohm (1 Tohm open, so it is out of every measuring window). vtune then lands within 0.1 mV.

The tank does not follow the step quietly. Its amplitude rises by 9 % within 2 ns of the step (0.736 to 0.806 V at tt) and relaxes over the same 10 to 15 ns as after the kick, and the frequency follows it.

| tt, band 8, code 18, light deck | 8 ns after the step | 16 ns after the step | own run from the kick, 16 ns |
|---|---|---|---|
| 0.4 V for 16 ns, then 0.8 V | 5.9497 GHz (-1.0e-3) | | 5.9565 GHz (+1.7e-4) |
| then 0.9 V at 24 ns | 5.9642 GHz (-2.7e-4) | | 5.9662 GHz (+1.4e-4) |

The errors are against the run of that point alone at 32 to 40 ns (5.9560 and 5.9658 GHz; build/vco/step_try_tt/light_seq, light_v0.90 and build/vco/light_try_tt/light_v0.80). A point reached by a step is no closer to its settled frequency 8 ns later than a run from the kick is after 16 ns, so a step saves nothing and the benches do not use it.

Restarting from a saved state with `.ic` and no `uic` cannot help either. ngspice then solves an operating point with the given node voltages held, in which the coil is a short. The coil's currents come out of that solution rather than from the saved state (with the tank's voltages held at a peak, about 0.2 A through each 1.9 ohm half), so the tank's energy is lost. With `uic` the kit's OSDI devices keep internal nodes that `.ic` cannot set (vco-bench-runtime.md).
