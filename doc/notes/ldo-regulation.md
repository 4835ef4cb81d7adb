# LDO load regulation

The first cut moved by 32 mV (tt) and 51 mV (ss) from 0 to 15 mA, against 1.0 V +/- 2 %.

Cause: the pass gate must swing about 0.25 V from the 125 uA divider load to 15 mA, and the output error is that swing divided by half the amplifier gain. The NMOS input pair sets the gain. The lv NMOS reaches only 30 to 45 for gm/gds at 2 to 4 um length, and at heavy load the gate sits 0.25 V above the tail, so the input device on the gate side is close to triode and the gain falls to about 23 (ss). The first cut also had no margin left for the bandgap, which varied by +/- 0.9 % over the corners.

Three attempts that did not reach the target:
1. Longer input pairs (3, 4 and 6 um). The spread at ss fell only from 23 to 19 mV, and the larger gate capacitance at fb cost 20 to 50 degrees of phase margin.
2. A larger pass device (4000 to 8000 um) to lift the gate at heavy load. The spread improved by 2 mV, but the larger gate capacitance cost 1 to 3 dB of supply rejection at 10 MHz.
3. A PMOS load matched to the pass device's threshold, to centre dia in the gate's swing. This changed the offset between corners but not the spread.

Fix: a 55 kohm rppd (XRX) from the pass gate to fb. The gate falls as the load rises, which pulls fb down and raises the output by about the amount that the finite gain lost. It feeds 1/27 of the gate swing back into fb, against 1.3 to 10 through the pass device and divider, so the overall feedback stays negative. A switch (XMN6) opens it while disabled, because the pulled-up gate would otherwise drive 20 uA into the divider. The divider was then centred (XRD1 4.14 kohm, XRD2 4 kohm) on the middle of the tt, ss and ff results.

Result (benches/ldo.sp, with the bias block): 0.994 to 1.006 V from 0 to 15 mA at tt, ss (including 1.13 V) and ff, and 0.997 to 1.016 V at the crossings ss -40 C and ff 125 C at 1.14 V. Under the fixed-seed mismatch models at tt (20 seeds) the regulator alone adds 2.2 mV (sigma) and the bandgap 6.5 mV (sigma at the output).
