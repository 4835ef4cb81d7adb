# VCO: no start-up with a small auxiliary pair

## Cause

The first auxiliary pair (8 um, about 0.3 mA) and a main pair gated below threshold gave far less than the 7 mS per device that the loaded tank needs. The loaded tank is about 290 ohm differential at 6 GHz (Q 7.9 with bank, varactors and bias resistors), not the coil's 377 ohm. Transient runs at tt with a 0.5 mA kick decayed at every vbm up to 0.55 V.

## Fix

The auxiliary pair is 128 um wide and starts with about 1.3 mA, which gives roughly twice the critical transconductance at tt. Its gates sit at vba = 1.0 V so that it conducts above the tail node.

## Run

Scratch transient sweeps of vba and vbm at tt, with the admittance check across the tank at the same bias.
