# LDO compensation and output capacitor

The first cut put 118 pF of cap_cmim behind a 50 ohm rppd, so that the resistor's zero held the phase margin at light load. That zero also set the load step: a 1 to 15 mA step in 1 ns drooped by about 250 mV, and with an amplifier gain of only 25 to 30 the loop could not be made stronger without losing the margin.

Cause: the output node is the dominant pole at light load and the gate node is the dominant pole at heavy load. With the five-transistor amplifier driving the gate directly, any amplifier gain high enough for regulation puts the gate pole inside the light-load crossover, and the light-load case becomes a two-integrator loop unless a large series resistor is added at the output.

Fix: the amplifier output now sees 3.6 kohm in series with 34 pF (XRC, XCC) to vdd. Below 1.3 MHz the amplifier integrates and keeps its full gain. Above it the gain is flat at gm x 3.6 kohm, so at light load the output capacitor alone sets the slope at the crossover. The capacitor to vdd also holds the gate to the supply at 10 MHz. The output capacitor is 400 pF in three groups behind 7 ohm in total (and 17 pF straight on vout, below), whose zero supports the heavy-load crossover near 50 to 90 MHz, and a 3 pF feedforward capacitor across the upper divider resistor cancels the input pair's capacitance at fb.

A gate network of 100 pF and 2 kohm was tried first. It gave more margin at light load but left a 0.5 us tail after a load step, because the integrating capacitor recovers through the resistor. 34 pF and 3.6 kohm keep at least 64 degrees at light load and recover within about 0.3 us.

Result (loop broken at fb with 1 TH and 1 TF, resistive and current-sink loads at 0, 0.3, 1, 2.5, 5, 10 and 15 mA): phase margin at least 50 degrees and gain margin at least 23 dB at tt, ss, ff, ss at 1.13 V, ss at -40 C and ff at 125 C. The worst case is ff with a 10 to 15 mA current-sink load (50 degrees, crossover 92 MHz). The 1 to 15 mA step in 1 ns now droops by 104 to 141 mV, settles within 5 mV in 185 to 410 ns, and the release overshoots by 75 to 91 mV.

Runs: scratch loop-gain sweeps on the block at every corner above, benches/ldo.sp at tt, ss, ff, ss -40 C, ff 125 C at 1.14 V, tt -40 C and tt 125 C.

## Decoupling for the output path

With the output path (vcobuf, odiv, obuf into 150 fF) on VDDO and the 7 ohm in series with every output capacitor, the path's own 3 GHz current pulses rang VDDO by about +/- 10 mV around 0.995 V at tt. odiv's select then dropped from divide-by-2 into a divide-by-4 pattern with gaps after about 10 ns, in both polarities of the supply ripple. The same path on an ideal 1.0 V or 0.99 V rail divided by 2 cleanly, so the rail's fast ringing, not its level, upset it.

Fix: 17 pF of cap_cmim straight on vout (XCD1, XCD2), with no series resistor. Its pole with the 7 ohm lies above 1 GHz. VDDO now rings by +/- 3 to 4 mV and odiv divides by 2 through the whole 30 ns run in both polarities. The loop's phase margin at ff falls from 53.0 to 51.6 degrees at 5 mA and from 52.6 to 51.0 degrees at 15 mA (resistive loads, loop broken at the input pair's gate with 1 TH and 1 TF). At ss it stays at 61 degrees or more.

| corner | 0 mA | 5 mA | 15 mA |
|---|---|---|---|
| ss, margin (crossover) | 61.3 deg (1.9 MHz) | 61.8 deg (30 MHz) | 67.1 deg (35 MHz) |
| ff, margin (crossover) | 62.3 deg (5.2 MHz) | 51.6 deg (57 MHz) | 51.0 deg (75 MHz) |
| ff, current-sink load, margin (crossover) | 62.3 deg (5.2 MHz) | 49.7 deg (59 MHz) | 47.7 deg (78 MHz) |

With current-sink loads at ff the supply feedforward (ldo-psrr.md) and these capacitors together take the margin from 52.9 to 49.7 degrees at 5 mA and from 50.4 to 47.7 degrees at 15 mA, below the 50 degrees of the first cut. The 1 to 15 mA step of benches/ldo.sp at ff gives the same figures with and without XCD1 and XCD2 (106 mV droop, settled within 5 mV in 184 ns, 78 mV overshoot on release), and at ss 139 mV, 406 ns and 83 mV.

Runs: scratch loop-gain deck at ss and ff (build/supply/ldox, lg_b_d2_*, and lgi_b_final_ff and lgi_b_v0_ff for the current sinks), and the output path deck of benches/supply.py at tt with the ldo with and without XCD1 and XCD2 (build/supply/speed/tt, out_sink, out_d2p, out_d2m, out_ideal600 and out_ideal099).
