# vba and vbv at 1.0 V

The VCO needs vba and vbv near 1.0 V, which a mirror from pg cannot feed at ss (0.13 to 0.14 V of headroom). Both now leave the node vtop, held at 1.25 times vhi by a PMOS pass device (XMP17) in a loop with an NMOS-pair error amplifier that compares the 0.8 V tap of a 20-unit string with vhi. The pass device may sit in triode at the 1.13 V trough because the loop sets its gate. Taps s17, s18, s19 and vtop give 0.85, 0.90, 0.95 and 1.0 V for XRFA and XRFV. Both filters take vtop. The VCO's auxiliary pair no longer takes its current from vba but from its own PTAT limit, and vba at 1.0 V keeps that limit's device in saturation (vco-aux-throttle.md). With the VCO running, the vco bench read vba = 0.988 V and vbv = 0.988 V at ss and 1.009 V and 1.004 V at ff (benches/vco.py --rows, build/vco2/final_rows_ss and final_rows_ff2, band 8, 0.4 V run, last 3 ns).

## Error amplifier in triode at ss

With 2u/2u PMOS loads and a 6 uA tail, the loads needed 0.64 V of gate drive at ss, 1.13 V and 125 C. da fell to 0.49 V, only 17 mV above the pair's sources, and the pair went into triode. The loop lost its gain and vtop sat at 1.09 V. The loads are now 8u/2u and the pass device 24u/2u at the same current density, so da is 0.66 V and vtop is 0.992 V at that point.

Run: scratch DC deck (bias alone) at ss, 1.13 V.

## Slow start-up through the compensation capacitor

The first loop had a 2 uA tail and 4.8 pF from gp to vdd. gp starts at vdd (XMP42 holds it there while en is low) and had to slew 0.47 V at 0.4 V/us, so vba settled 2.14 us after en at ss (1.70 us at tt), and vtop overshot to 1.03 V. The tail is now 6 uA and the capacitor 2.4 pF, which slews 0.5 V in 0.2 us. vba and vbv now settle in 0.76 to 1.36 us, no later than vref.

Run: benches/bias_trim.sp at tt and ss, scratch start-up deck at ss.

## Phase margin at ff

The faster loop had 54 degrees of phase margin at ff (unity gain at 16 MHz). A 3.3 kohm resistor (XRZ) in series with the capacitor adds a zero near 20 MHz. The margin is now 82 to 85 degrees at tt, ss (1.13 V) and ff, with the loop broken at the pair's gate. Supply rejection at vba dropped by about 4 dB at ff and is still 37 dB at 10 MHz.

Run: scratch loop-gain deck (voltage injection at XMN13's gate) at tt, ff and ss at 1.13 V.

## Results

| case | vba, vbv (V) | 10 MHz from VDD (dB) | DC, mV per 100 mV of VDD | start-up (us) |
|---|---|---|---|---|
| tt | 1.0002 | -43.1 | 1.1 | 0.99 |
| ss, 1.14 V, 125 C | 0.9923 | -41.4 | 3.1 | 1.36 |
| ss, 1.13 V, 125 C | 0.9917 | -40.3 | 3.1 | 1.36 |
| ss, -40 C | 0.9930 | -42.7 | -1.3 | 1.16 |
| ff, 1.26 V, -40 C | 1.0051 | -37.1 | -1.8 | 0.76 |
| ff, 125 C | 1.0080 | -43.0 | 3.1 | 1.10 |

The DC sensitivity is taken from 1.13 to 1.26 V. At ss most of it is vhi itself, which moves 2.0 mV per 100 mV there. The branch adds 17 uA (tt). The pair's offset reaches vtop with a gain of 1.25 and was not simulated with the mismatch models.

Run: benches/bias_trim.sp at each case above.
