# VCO: coil halves coupled the wrong way

## Cause

The first coil model had both halves written from the outer terminal towards the centre tap, so a differential current ran through them in opposite directions and the mutual inductance subtracted. The differential inductance came out at 0.38 nH instead of 1.0 nH, and the tank resonated near 8 to 12 GHz.

## Fix

The second half is written from the centre-tap side towards `n`, so differential current aids the coupling (2 x (0.345 + 0.155) nH = 1.0 nH).

## Run

Small-signal admittance across `p` and `n` of the coil alone at 4 to 8 GHz (scratch deck, tt). After the fix it reads 1.03 nH and Q 9.1 at 6 GHz, the Q including the substrate branches.
