# VCO: amplitude short at ss, 125 C

The vbm DAC spans 0.15 to 0.55 V (offset 23 units, 2 units a code, 12.9 mV a code), the range the architecture gives. The trim at ss now lands at code 24, with the lowest passing code at 22.

## Cause

At ss (125 C, 1.14 V, rppd and cmim at their worst case) the top code reached only 0.639 V differential peak against the detector's 0.70 V (band 8, vtune 0.6 V), so the trim search failed there. The tail sink gave 4.2 mA, and the sink, not vbm, set the amplitude: at 125 C the main pair already conducts at DC at the top codes, and in a light deck of the VCO with its loads, ideal supplies and biases, raising vbm from 0.55 to 0.65 V added only 0.04 V. The auxiliary pair took 1.7 mA of the tail current at the top code (the same deck, build/vco2/b1). The notes of an earlier version described a DAC offset of 39 units (0.25 to 0.65 V), which the bias block never had.

## Fix

More tail current at ss, 125 C and less at ff, -40 C:

- the tail device is 1240 um (124:1 to the diode XMR) instead of 900 um;
- a 45 kohm rppd from the mirror's gate to ground (XRST) takes Vgs/R from the diode's 48 uA, an eighth at 125 C, a fifth at 27 C and about a third at -40 C, which steepens the PTAT core's temperature slope;
- the auxiliary pair is held to about 2.7 mA at ss, 125 C by a PTAT limit (vco-aux-throttle.md), so it starts the tank alone there.

The DAC stays at 0.15 to 0.55 V.

## Results

| corner | top code (31) | kept code | lowest passing | amplitude at the kept code | run |
|---|---|---|---|---|---|
| ss, 125 C | 0.812 V | 24 | 22 | 0.744 V | benches/vco.py --rows, build/vco2/rows_ss1 |

Band 8, vtune 0.6 V, schematic. The first design's figures (0.43 V at the top code) came from scratch vbm sweeps, and the 0.639 V from the sign-off run of the vco bench before this change.
