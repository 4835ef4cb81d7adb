# VCO: tail mirror gate pumped by the tail ripple

## Cause

The mirror's gate was filtered through 100 kohm. The tail node carries a second-harmonic ripple, and the gate-drain capacitance of the 320 um device rectified it onto the gate, which settled 20 mV above the reference diode. The tail current came out 40 % above its ratio and the amplitude reached 1.1 V at a mid trim code.

## Fix

A 5 kohm resistor from the diode with 2.7 pF on the gate. The gate now stays within a millivolt of the diode.

The amplitude limiter added later steers current away from the diode and needs the tail to follow within a few ns, so the resistor and the extra capacitance were removed. The tail device is now 1240 um (about 6 pF of gate) and its gate is tied straight to a 10 um diode carrying 48 uA less the 45 kohm resistor's share, about 1 kohm. That pole, near 25 MHz, filters the ripple, and the diode's low impedance keeps the pumped charge small. The gate was not measured again after the device grew from 900 um.

## Run

Scratch transient at tt, band 8, vbm 0.47 V, comparing the mean of the gate with the diode voltage.
