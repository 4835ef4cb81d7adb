# VCO: auxiliary current did not fall as the amplitude built

## Cause

In the first design the auxiliary pair's cycle-average current stayed at 1.34 to 1.35 mA from start-up to steady state (tt, band 8, trim 25). Its gates sat at vba = 1.0 V with three quarters of the swing on them, and its 300 ohm source resistor returned to a tail that sat near 0.14 V, at the edge of the sink's triode region. As the amplitude grew, the pair's common source rose with the peaks of its own gates about as fast as the tail rose with the main pair's pulses, so the current through the resistor did not change.

A second problem showed once the pair was tied more tightly to the tail. With 40 ohm to the tail and gates at 0.75 V, the current fell by a third at the top vbm code, but the auxiliary pair alone then held 0.64 V (tt) to 0.79 V (ff) at the lowest codes. The trim, which keeps the lowest code that holds amp_ok, would have stopped where the auxiliary pair carried most of the current and the main pair hardly conducted.

Attempts, all at vba = 0.75 V with the shared tail:

| source resistor | gate coupling | auxiliary pair alone | fall of the auxiliary average, tt |
|---|---|---|---|
| 40 ohm | 0.3 pF | holds 0.64 to 0.79 V | 19 % at vbm 0.45 V, 35 % at 0.55 V |
| 150 ohm | 0.6 pF | holds 0.19 to 0.48 V | none (1.36 to 1.35 mA at 0.45 V) |
| 150 ohm | 0.15 pF | does not oscillate | 24 % at 0.45 V, 44 % at 0.55 V, 59 % at 0.65 V |

## Fix

The auxiliary gates are biased at vba = 0.75 V and take about a third of the swing through 0.15 pF, and the pair's sources return through 150 ohm to the main pair's tail, whose sink is shared. The light coupling keeps the pair's common source from following the peaks, so the tail's rise with the main pair's pulses throttles the auxiliary current. On its own the pair cannot sustain oscillation, so the trim always lands where the main pair carries the tank. At tt and the trimmed code (16), the auxiliary cycle average falls from 1.35 mA at start-up to 0.99 mA while the main pair's rises from 0.71 to 2.39 mA, in pulses of 5.2 mA at the voltage peaks (doc/plots/vco_conduction.png). The pair still starts the tank at the top vbm code, together with the main pair, which conducts at DC there.

## Run

Scratch transient sweeps of vbm (0.25 to 0.65 V) at tt, ss and ff, band 8, vtune 0.6 V, with ideal vbm, vba and vbv behind the bias block's filter resistance and the real buffers and detector as loads. The cycle averages came from meters in series with each drain. model/plot_conduction.py then made doc/plots/vco_conduction.png from the final circuit.
