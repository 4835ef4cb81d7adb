# pkdet threshold drift with temperature

With the replica followers sized and biased like the signal followers (same current density), the threshold on the bench moved from 0.681 V differential peak at -40 C to 0.737 V at 125 C (tt). The difference between vamp and vr held within 1 mV over temperature, so the drift came from the detector. The followers conduct only near the troughs, and the extra gate-source voltage that their peak current needs grows with temperature.

Fix: the replica runs at three times the followers' current density (two 1 um fingers at 6 uA against four fingers at 4 uA), so its gate-source voltage rises with temperature by about as much as the followers' extra drop. vr was lowered to keep the threshold at 0.7 V. A density of four overcompensated (0.698 V at -40 C, 0.676 V at 125 C with ideal vamp and ibpk).

| replica density | -40 C | 27 C | 125 C |
|---|---|---|---|
| 1 (bench, bias block) | 0.681 V | 0.704 V | 0.737 V |
| 3 (bench, bias block) | 0.701 V | 0.702 V | 0.705 V |

Runs: benches/pkdet.sp at tt, -40 C and 125 C before and after, and scratch ramp decks with ideal vamp and ibpk for densities 3 and 4.
