# Settling run: the behavioural oscillator started at a random phase

## Cause

The first settling run at tt started with 1471 ps between reference and feedback instead of the intended 200 ps. The behavioural VCO integrates its frequency deviation on a 1 F node with a 1 TΩ leak. At the operating point, any residue of vtune against the fit's centre is multiplied by that leak into an arbitrary phase, so the probe run and the settling run did not agree on where the feedback edges fall.

## Fix

The deviation node is held at zero with .ic through the operating point, in the probe run and the settling run alike. The next run started 198.7 ps apart. The oscillator's frequency is also held at the ends of its fitted vtune range, so that a loop driven away from lock (the up/down fault) still gives edges that can be measured.

## Run

benches/corner.py settling runs at tt with the behavioural refbuf, pfd and cp, then with all three as transistors.
