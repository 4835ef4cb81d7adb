# pkdet comparator lag on an amplitude ramp

The first comparator took its hysteresis from a cross-coupled PMOS load (5 fingers against 4) with a 2 uA tail. On an amplitude ramp of 1 V/us (differential peak) amp_ok rose 30 mV above, and fell 30 mV below, the amplitudes at which the hold node crossed the replica. The load nodes carried about 40 fF and the idle side sat at VDD, so it had to fall about 0.45 V on the small current that the growing overdrive provides before the latch flipped. Shorter load devices (0.2 um) and an 8 uA tail cut this only to about 20 mV.

A version without the cross-coupled pair, with the current comparison output stage kept, was quick but had about 20 mV of systematic offset at the hold node. Its 0.2 um mirrors saw unequal drain voltages, and the preamplifier gain of about 2 did not suppress them.

Fix: a five-transistor amplifier with long mirror devices drives an inverter, and the hysteresis is applied by a 0.25 uA current that amp_ok switches into the replica hold node. The lag fell to about 10 mV on a rising ramp and 2 mV on a falling one, and the step delay to 11 ns.

A second lag came from the detector itself. With 1 uA of droop current the hold node trailed a rising amplitude by about 15 mV (differential), because the extra discharge current needed by a moving hold node raises the followers' gate-source voltage. The droop current is now 4 uA in both the hold and replica branches.

Runs: scratch ramp decks at tt with vamp and ibpk from ideal sources (ramp 0.6 to 0.8 V and back in 200 ns each), then benches/pkdet.sp at tt.
