# vcobuf: no gain at 6 GHz on 1.0 V

## Cause

The first version had an input inverter of 1 um / 2 um, a second stage of 2 um / 4 um with a cross-coupled pair of 0.5 um / 1 um inverters between the two sides, and an output stage of 3 um / 6 um. At tt, 6 GHz, with 0.73 V peak-to-peak at the gate, the input inverter gave only 0.39 V peak-to-peak. The self-biased inverter sits at its trip point near 0.5 V, where the lv devices are hardly above threshold. The cross-coupled pair then held the second stage latched and the output stayed near 1.0 V.

Run: vcobuf alone into 10 fF, 6 GHz differential sine of 0.4 V a side through 200 ohm, tt, VDDL 1.0 V.

## Fix

The cross-coupled pair was removed. The chain was cut to two stages at a fanout of 1 (3 um / 6 um each), so the large input swing drives the output stage directly. Into the prediv clock it now swings 0 to 1.0 V at 6.5 GHz at tt, and in benches/prediv_speed.sp its output rises through 70 % of VDDL on every cycle up to 8 GHz at ss (0.98 V, 125 C). The input load is 12 fF with 8.7 kohm in parallel at 6 GHz (tt), 13 fF and 7.1 kohm at ff, 125 C.
