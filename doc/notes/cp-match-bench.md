# Matching measured with both sides on

The first cp_match bench swept vcp with the up side on and then the down side on. With one side on, the other side's current goes into the dummy branch, which the amplifier cannot hold, so the dummy node rails. At 125 C the off dummy switch then leaks about 1.4 uA into the active source, and the sweep read the down current 1.4 % high.

The bench now takes the mismatch from the net output current with both sides on, when the dummy branch carries nothing and stays at vcp, divided by the mean of the single-side currents. The single-side sweeps are kept only for the printed currents and the divisor.

Since the dummy amplifier's tails are boosted while exactly one side is on (cp-handback.md), the dummy node no longer rails in the single-side sweeps either. The mismatch is still taken with both sides on.
