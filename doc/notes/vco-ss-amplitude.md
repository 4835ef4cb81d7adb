# VCO: amplitude short at ss, 125 C

## Cause

At ss (125 C, cap and rppd wcs) the trim reaches only 0.43 V differential peak at the top code (vbm 0.543 V, band 8, vtune 0.6 V), against the 0.75 V that the bench's trim emulation asks for. The coil's series resistance is 29 % higher at 125 C, the slow devices at 125 C give less peak current for the same gate drive, and the real loads (two vcobuf inputs and pkdet, about 3 kohm a side) take a further few percent of the tank's Q. The VCO draws only 2.6 mW there, so the tail limit (3.2 mA) is not what holds it back: the main pair needs more gate bias than the DAC's 0.55 V.

## Fix

Not done. Two ways out are open: a vbm range that reaches about 0.65 V (a change in the bias block's DAC offset), or a wider main pair with a smaller fixed capacitor to keep the band plan. The first costs nothing at tt and ff, where the trim settles at 0.47 V and lower.

## Run

benches/vco.py decks at ss with the bias block's vba and vbv held at 1.0 V in a scratch copy, trim codes 27, 29 and 31.
