# vbm DAC switches

NMOS series switches gated by trim lost about 0.5 V of drain headroom at ss and 125 C (body effect with the source at 0.5 V), so the MSB current source fell into triode and vbm at code 31 read 0.509 V instead of 0.545 V. The switches are now PMOS, driven by local inverters.

Switching a bit off then let its current source drain rise to VDD, and the Cgd step kicked the shared mirror gate pg. With fast high, vbm undershot by 0.84 LSB at 100 ns and was still 0.25 LSB low at 400 ns. Every bit current is now steered to vss when unused, so pg sees no step. The residual with fast high became 0.3 LSB at 100 ns and 0.03 LSB at 400 ns (tt).

Run: benches/bias_trim.sp at tt and ss.
