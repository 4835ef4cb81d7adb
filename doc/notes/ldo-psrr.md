# LDO supply rejection at 10 MHz

The first cut reached -9.5 dB at 10 MHz and 15 mA at ss, against -12 dB.

Cause: at ss the pass device has only 140 mV across it at 15 mA and is near triode, so its output conductance (about 40 mS) couples the supply straight to the output. Only loop gain at 10 MHz can remove it, and the first cut's compensation left the loop crossover near 16 MHz at ss. Three smaller paths added to it:
1. The tail current came from a resistor to vdd. Its ripple cost about 1.5 dB at ss.
2. Four regulators shared one vref filtered by 20 kohm and 3.75 pF. The input pairs' gate-drain capacitance fed the gate ripple back onto vref, which cost 5 dB at tt once the input pair was enlarged.
3. Centring the output on 1.0 V took 10 mV of headroom from the pass device at ss, which cost 1.3 dB.

Fix: the gate network described in ldo-compensation.md raises the 10 MHz loop gain at heavy load while keeping the light-load margin. The amplifier tail is now a rppd from the tail node through an enable switch, so it carries no supply ripple and rises when hot, where the input pair's gm per ampere is lowest. The bias block gives vref its own 40 uA branch into 12 kohm with 17 pF, which also absorbs the regulators' kickback.

Result (benches/ldo.sp with the bias block): at 15 mA -14.0 dB (ss), -20.2 dB (tt), -25.1 dB (ff), -14.7 dB (ff 125 C at 1.14 V), -17.6 dB (ss -40 C). At 5 mA, the output path's load, -16.9 dB (ss), -21.8 dB (tt), -26.2 dB (ff). The -20 dB aim for the VDDO instance is met at tt and ff but not at ss.
