# VCO: no start-up with a small auxiliary pair

## Cause

The first auxiliary pair (8 um, about 0.3 mA) and a main pair gated below threshold gave far less than the 7 mS per device that the loaded tank needs. The loaded tank is about 290 ohm differential at 6 GHz (Q 7.9 with bank, varactors and bias resistors), not the coil's 377 ohm. Transient runs at tt with a 0.5 mA kick decayed at every vbm up to 0.55 V.

## Fix

The auxiliary pair is 128 um wide and starts with about 1.3 mA. Its gates sit at vba = 1.0 V so that it conducts above the tail node.

Later the auxiliary pair was weakened (gates at 0.75 V, a third of the swing), so that it cannot hold the amplitude alone and the trim lands where the main pair carries the tank (vco-aux-throttle.md). The tank now starts at the top vbm code, where the main pair conducts at DC and adds its own gain. Near the trimmed code a start from a small kick can take over 20 ns or fail to start. That case does not occur in use: the logic always starts at the top code and trims while the tank runs. The bench therefore starts each run with a 2 mA kick (vco-bench-settling.md).

## Run

Scratch transient sweeps of vba and vbm at tt, with the admittance check across the tank at the same bias.
