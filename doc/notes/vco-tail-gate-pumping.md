# VCO: tail mirror gate pumped by the tail ripple

## Cause

The mirror's gate was filtered through 100 kohm. The tail node carries a second-harmonic ripple, and the gate-drain capacitance of the 320 um device rectified it onto the gate, which settled 20 mV above the reference diode. The tail current came out 40 % above its ratio and the amplitude reached 1.1 V at a mid trim code.

## Fix

A 5 kohm resistor from the diode with 2.7 pF on the gate. The gate now stays within a millivolt of the diode.

## Run

Scratch transient at tt, band 8, vbm 0.47 V, comparing the mean of the gate with the diode voltage.
