# LDO compensation and output capacitor

The first cut put 118 pF of cap_cmim behind a 50 ohm rppd, so that the resistor's zero held the phase margin at light load. That zero also set the load step: a 1 to 15 mA step in 1 ns drooped by about 250 mV, and with an amplifier gain of only 25 to 30 the loop could not be made stronger without losing the margin.

Cause: the output node is the dominant pole at light load and the gate node is the dominant pole at heavy load. With the five-transistor amplifier driving the gate directly, any amplifier gain high enough for regulation puts the gate pole inside the light-load crossover, and the light-load case becomes a two-integrator loop unless a large series resistor is added at the output.

Fix: the amplifier output now sees 3.6 kohm in series with 34 pF (XRC, XCC) to vdd. Below 1.3 MHz the amplifier integrates and keeps its full gain. Above it the gain is flat at gm x 3.6 kohm, so at light load the output capacitor alone sets the slope at the crossover. The capacitor to vdd also holds the gate to the supply at 10 MHz. The output capacitor is 400 pF in three groups behind 7 ohm in total, whose zero supports the heavy-load crossover near 50 to 90 MHz, and a 3 pF feedforward capacitor across the upper divider resistor cancels the input pair's capacitance at fb.

A gate network of 100 pF and 2 kohm was tried first. It gave more margin at light load but left a 0.5 us tail after a load step, because the integrating capacitor recovers through the resistor. 34 pF and 3.6 kohm keep at least 64 degrees at light load and recover within about 0.3 us.

Result (loop broken at fb with 1 TH and 1 TF, resistive and current-sink loads at 0, 0.3, 1, 2.5, 5, 10 and 15 mA): phase margin at least 50 degrees and gain margin at least 23 dB at tt, ss, ff, ss at 1.13 V, ss at -40 C and ff at 125 C. The worst case is ff with a 10 to 15 mA current-sink load (50 degrees, crossover 92 MHz). The 1 to 15 mA step in 1 ns now droops by 104 to 141 mV, settles within 5 mV in 185 to 410 ns, and the release overshoots by 75 to 91 mV.

Runs: scratch loop-gain sweeps on the block at every corner above, benches/ldo.sp at tt, ss, ff, ss -40 C, ff 125 C at 1.14 V, tt -40 C and tt 125 C.
