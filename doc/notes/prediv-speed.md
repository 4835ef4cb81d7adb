# prediv: first divide-by-2 too slow on VDDL

## Cause

The first TSPC divide-by-2 must divide 6.5 GHz at tt and about 6.3 GHz at ss with VDDL at 0.98 V. On 1.0 V the lv devices have little overdrive (Vth near 0.45 V), and the stage cannot get there. A TSPC toggle has three inverting stages in its loop and must pass two of them (precharged node falls, output rises) in one clock phase. At the failing frequency the divider does not stop. It divides by 3 or 4 instead, which a band count would read as a wrong band.

A plain chain of eight FO1 inverters (1 um / 2 um) shows the limit of the rail itself. It carries a 6.3 GHz square wave at ss on 1.14 V but loses it after six stages at ss on 0.98 V, at 125 C and at 27 C alike. At 5.0 GHz the same chain keeps its full swing.

| chain of FO1 inverters, 6.3 GHz | swing after 6 stages |
|---|---|
| ss, 125 C, 0.98 V | 0.04 V |
| ss, 27 C, 0.98 V | 0.02 V |
| ss, 125 C, 1.14 V | 1.13 V |
| tt, 27 C, 1.0 V (6.5 GHz) | 0.97 V |

## Attempts

| attempt | change | f_max, tt 1.0 V | f_max, ss 0.98 V |
|---|---|---|---|
| 1 | classic 9-transistor TSPC, clocked NMOS at the bottom of both stacks | 4.0 GHz | 3.0 GHz |
| 2 | bounded sizing search (60 steps, fixed seed), clocked NMOS moved next to the precharged node, minimum NMOS in the input latch so it does not cut the evaluation short | 5.0 GHz | 4.0 GHz |
| 3 | ratioed input latch (single clocked PMOS pull-up), and clock duty skewed in vcobuf towards a longer high phase | no gain | no gain |

Attempt 2 is the schematic in blocks/prediv.sp. As a reference for the plan, the same schematic on a 1.2 V class rail divides correctly up to 7.0 GHz at tt (1.2 V, highest point tried) and 5.5 GHz at ss (1.14 V, 125 C). The row stays unmet on VDDL.

## Results

benches/prediv_speed.sp, hand runs with the corner header in front. VDDL follows vdd as 1.0 V + (vdd - 1.2 V)/3.

| corner | VDDL | f_max_ghz | failure above f_max |
|---|---|---|---|
| ss, 125 C | 0.98 V | 4.0 | first stage divides by about 2.7 at 4.5 GHz |
| tt, 27 C | 1.00 V | 5.0 | second stage drops edges at 5.5 GHz, first stage divides by 3.4 at 5.8 GHz |
| ff, -40 C | 1.02 V | 6.8 | first stage divides by about 2.7 at 7.5 GHz |

One sweep of 14 frequencies takes 43 s (about 1 ms a time step, 40 steps a cycle, 48 cycles a point).

## Start-up

No stage has a reset. A divide-by-2 has only the two states of its toggle, so it starts dividing on the first full clock cycle whatever the power-up levels of its dynamic nodes. The benches start from the DC operating point and count edges only after 24 (prediv_speed) or 72 (fbdiv) input cycles.

## Fix

Not fixed on VDDL. The first divide-by-2 and its vcobuf need a supply of about 1.14 V or more at ss (VDD, or a VDDL set higher) to reach 6.3 GHz. That is an architecture change, because the specification puts the first divider on the 1.0 V LDO.
