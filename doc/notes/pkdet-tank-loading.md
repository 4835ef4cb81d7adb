# pkdet loading of the tank

The followers are AC-coupled through 7 um cap_cmim capacitors, and their gates are biased from vamp through rppd resistors. The loss of those resistors appears across the tank. Taken from the 6 GHz fundamental of the drive current at 0.8 V differential peak, the input per side was:

| gate resistor | capacitance | parallel resistance |
|---|---|---|
| l = 20 um (about 10k) | 6.9 fF | 11.4 k |
| l = 60 um (about 30k) | 8.5 fF | 34.7 k |
| l = 120 um (about 60k) | 10.9 fF | 63.1 k |
| l = 200 um (about 100k) | 13.9 fF | 71.3 k |

A short resistor dissipates the gate swing directly, and a long one couples the gate to the substrate through its own distributed capacitance. The 60 um resistor is used. Per side, 35 k against the loaded tank's 145 ohm costs about 0.4 % of its Q.

The first estimate of these figures interpolated the raw, unevenly spaced transient points and gave a parallel resistance three times too low (11.2 k instead of 34.7 k at 60 um). The bench now projects the linearized waveform onto the 6 GHz fundamental inside ngspice, and a plain 10 k and 10 fF load in its place reads 10.0 k and 10.1 fF.

Runs: scratch deck at tt with vamp and ibpk from ideal sources, amplitude steps from 0 to 0.8 to 0.6 V. The check load used the same deck.
