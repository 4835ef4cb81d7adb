# LDO compensation and supply rejection

With 118 pF of cap_cmim directly on the output, the five-transistor amplifier and the pass device gave two low poles at light load. The loop-gain run (scratch deck, loop broken at the divider tap with a 1 TH inductor and 1 TF injection) showed 24 degrees of phase margin at 0.1 mA and 33 degrees at no load. A Miller capacitor from the gate to the output fixed the margin but cost 6 dB of PSRR at 10 MHz.

Fix: a 50 ohm rppd in series with the output capacitor adds a zero near the crossover at light load, and the divider was lowered to 2 x 10 kohm so that at least 50 uA flows. Phase margin is now at least 48 degrees from 0 to 15 mA at tt and ss (pass 1500 um, amplifier tail about 180 uA).

Note that the series resistor makes a 1 to 15 mA step in 1 ns droop by about 250 mV, because the capacitor cannot deliver the step through 50 ohm. The VCO and divider loads do not step like this.

The regulator alone reached -17 dB at 10 MHz and 15 mA (tt), but with the bias block in the bench it fell to -9.3 dB once the vref capacitor was removed. Ripple on vref, doubled by the divider, dominated. vref now leaves the ladder through 20 kohm and 3.75 pF, which puts it 47 dB below the supply at 10 MHz.

A 3.75 pF capacitor placed directly on the ladder tap had slowed vref to a 0.8 us time constant because the tap is fed by a current source. The separate RC and a ladder current raised to 10 uA brought the ladder back, but start-up is still above 1.5 us at tt and ss (see the open items in the report).

Runs: scratch loop-gain sweeps at tt and ss, benches/ldo.sp at tt, ss and ff.
