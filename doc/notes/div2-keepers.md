# div2 keepers

div2 is a TSPC divide-by-2: an input latch open while ck is low (x), a precharged stage that evaluates while ck is high (y) and an output latch (qb), with q = NOT qb. Its dynamic nodes each carry a weak keeper, so that the stage holds its state while its clock is stopped (a lost reference, standby).

| node | floats when | keeper | active while |
|---|---|---|---|
| qb | ck low | pull-up and pull-down from qk, a small inverter of qb | pull-up while ck is low, pull-down while y is high |
| y | ck high, high or low | pull-up from yk, a small inverter of y, and a pull-down from yk through the clock device | pull-down while ck is high |
| x | ck high and qb low, x low | pull-down from xk, a small inverter of x, in series with a ck device | ck high |

Every keeper device is 0.15 µm / 0.5 µm and each inverter 0.15 µm / 0.13 µm. A keeper is driven from its own node's inverter, so it stops fighting a transition as soon as the node crosses, and the keepers of x and qb are also gated off while their node is driven the other way.

## Cause

Without keepers, qb floats while the clock is stopped low, and y, and in one state x, float while it is stopped high. With the clock stopped for 20 µs at 125 C, the floating nodes moved by up to 465 mV at ff and 343 mV at ss before their leakage balanced. q stayed within 33 mV of its rail and no spurious edge appeared at ss, ff, sf or fs at 125 C, but the margin rests on the balance of leakages of unlike devices.

The first keepers were driven from q and from qb. At ss on 0.98 V the stage then divided only to 2.5 GHz against 3.5 GHz without keepers. A keeper fights each transition of its node until its gate has switched, and q, under its load, switches late. An ungated keeper on x also slowed x rising in the open latch, and at 2.75 GHz x reached only 0.5 V before the clock rose.

## Fix

The keepers take their gates from small inverters of their own nodes and are gated by ck (x and the qb pull-up) or by y (the qb pull-down), as in the table above. The feedback stage then divides to 2.75 GHz at ss on 0.98 V against the 1.53 GHz it needs. The steps, each from a scratch sweep of the feedback stage at ss over 2.5, 2.75, 3.0, 3.25 and 3.5 GHz:

| keepers | highest frequency dividing (GHz) |
|---|---|
| none | 3.5 or more |
| qb from q, y from qb, x from its own inverter | 2.5 |
| the same without the qb keeper | 2.5 |
| the same without the y keepers | 2.5 |
| the same without the x keeper | 2.75 |
| all from their own inverters | 2.5 |
| the same with the x keeper gated by ck | 2.75 |
| the same without the qb keeper | 3.0 |
| the same with the qb keepers gated by ck and y (present) | 2.75 |

The very first keepers, qb from q, y from qb and x pulled down through q and ck, gave 2.5 GHz in the bench's own list (3.0 GHz failed).

## Results

benches/div2_hold.sp runs two div2 stages. The feedback stage is on VDDL (1.0 V, 0.98 V at ss, 1.02 V at ff), clocked at 1.53 GHz through 200 Ω with 40 ps edges and loaded by div3. The logic-clock stage is on VDD, clocked at 127.5 MHz with 150 ps edges and loaded by four inverters. Each clock stops for 20 µs after 72 and 6 cycles, low in the first run and high in the second, then resumes for 72 and 6 cycles. hold_ok is 1 when q keeps its level through the stop (no 30/70 % crossing, within 10 % of its rail) and gives exactly one transition for each rising clock edge before and after the stop. f_max is the highest of 1.53, 2, 2.5, 3, 3.5, 4, 4.5, 5 and 6 GHz up to which the feedback stage toggles on every edge of a 72-cycle burst.

| corner | hold_ok | largest dynamic-node move through the stop, without keepers (mV) | with keepers (mV) | f_max, feedback stage (GHz) |
|---|---|---|---|---|
| tt | 1 | | 30 | 3.5 |
| ss, 125 C, VDDL 0.98 V | 1 | 343 | 49 | 2.5 |
| ff, -40 C | 1 | | 42 | 4.5 |
| ff, 125 C | 1 | 465 | 33 | 4.5 |

The largest move with keepers is in the logic-clock stage stopped high at every corner, -40 C included, so it is not leakage. q moves 22 to 31 mV there at every corner with or without keepers. Without keepers, f_max at ss was 3.5 GHz. A bench run takes 150 to 195 s of wall time per corner, of which the 20 µs stops take about 20 s, since the steps grow to 2 ns while the clock is stopped.

benches/fbdiv.sp (vcobuf, prediv, div2, div3 and lvlsh) still counts 24 with the keepers: ratio 24.00 at 6.0 GHz and 6.3 GHz at tt, ss and ff.
