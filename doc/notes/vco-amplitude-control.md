# VCO: amplitude ran away with a resistive tail

## Cause

With the main pair's tail returned through a plain rppd resistor (30 to 80 ohm) and its 2 pF capacitor, the class-C loop has more gain than the resistor's degeneration. The amplitude jumped from 0.3 V to 1.3 V within 50 mV of vbm, about 0.25 V a trim step. The drains then peaked at 1.6 to 1.77 V, beyond the 1.5 V the kit allows, at the top trim code that START uses and at ff even at mid codes. A larger resistor kept the main pair off inside the 0.15 to 0.55 V range of vbm.

## Fix

The tail resistor is replaced by an NMOS current limit, a 320:1 mirror of a 10 uA reference taken from vddl. The amplitude then rises with vbm at about 3 V/V and flattens near the limit (about 1.0 V peak at tt), so the top code stays inside the limits. The auxiliary source resistor returns to the same tail, so the main pair's current squeezes the auxiliary pair out as the amplitude builds.

## Run

Scratch transient sweeps of vbm at tt, ss and ff with the resistive tail (30 to 130 ohm) and then with the mirror.
