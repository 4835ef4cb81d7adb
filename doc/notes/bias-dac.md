# vbm DAC switches

The DAC sets vbm = 0.55 V x (23 + 2 x code) / 85: an offset of 23 units of 0.5 uA and 2 units a code into XRDAC, 0.149 to 0.549 V in steps of 12.9 mV, the range the architecture gives. With the VCO running on the line, the vco bench read vbm = 0.463 V at code 25 at ss (0.472 V nominal) and 0.303 V at code 12 at ff (0.304 V nominal), as the mean over the last 3 ns of its band 8, 0.4 V run (benches/vco.py --rows, build/vco2/final_rows_ss and final_rows_ff2).

NMOS series switches gated by trim lost about 0.5 V of drain headroom at ss and 125 C (body effect with the source at 0.5 V), so the MSB current source fell into triode and vbm at code 31 read 0.509 V instead of 0.545 V. The switches are now PMOS, driven by local inverters.

Switching a bit off then let its current source drain rise to VDD, and the Cgd step kicked the shared mirror gate pg. With fast high, vbm undershot by 0.84 LSB at 100 ns and was still 0.25 LSB low at 400 ns. Every bit current is now steered to vss when unused, so pg sees no step. The residual with fast high became 0.3 LSB at 100 ns and 0.03 LSB at 400 ns (tt).

Run: benches/bias_trim.sp at tt and ss.

## vbm filter

The single 175 kohm, 1.8 pF filter settled 1.8 us after en at ss, past the start of the START state. It was replaced by two 80 ns sections (80 kohm with 1 pF, 160 kohm with 0.5 pF) with a transmission gate across each resistor while fast was high, which settled a trim step to 0.003 LSB in 400 ns. Those sections passed the bandgap core's noise near the loop bandwidth and let VDDL couple into vbm at 10 MHz, so vbm now leaves through one 200 kohm, 29 pF section and a trim buffer drives it while the logic trims (bias-noise.md). The DAC mirrors moved to the 2u/4u unit with the rest of pg, and XRDAC was scaled to keep 0.55 V at code 31 (0.546 to 0.554 V over the corners).
