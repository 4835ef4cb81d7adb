# VCO: amplitude short at ss, 125 C

## Cause

At ss (125 C, cap and rppd wcs) the first design reached only 0.43 V differential peak at the top code (vbm 0.543 V, band 8, vtune 0.6 V), against the detector's 0.70 V. The coil's series resistance is 29 % higher at 125 C, the slow devices at 125 C give less peak current for the same gate drive, and the buffers and the detector take a few percent more of the tank's Q. The VCO drew only 2.6 mW there. Its tail sat at 0.15 V, in the triode region of the sink, so the main pair lacked both gate drive and current.

## Fix

Three changes together:

- the tail current is PTAT, about 4.2 mA at ss, 125 C against 3.3 mA at ff, -40 C;
- the tail device is 900 um wide, so it still sinks its current at a 0.15 to 0.2 V tail;
- the vbm range is raised to 0.25 to 0.65 V (12.9 mV a code), which the bias block's DAC gets from an offset of 39 units instead of 23.

The top code then gives 0.76 V at ss, 125 C, and the trim settles about two codes above the detector threshold there. The margin over the threshold stays near 8 %, because the limiter that protects the fast, cold corner already leaks a little current at ss.

## Run

benches/vco.py decks at ss with a copy of the bias block (vba 0.75 V, vbv 1.0 V, DAC offset 39), codes 15 to 31; earlier, scratch vbm sweeps at 0.45 to 0.65 V.
