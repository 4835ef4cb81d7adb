# prediv: first divide-by-2 too slow on VDDL

prediv is the current-mode front of the feedback divider. It takes the differential clock of its vcobuf (on VDDL), divides it by 4 in two current-mode (SCL) master-slave stages and converts the result to a full-swing CMOS output q at 1.47 to 1.53 GHz, which clocks div2. It replaced a TSPC first stage that could not reach the VCO rate on VDDL (see Cause).

## Cause

The first TSPC divide-by-2 had to divide 6.5 GHz at tt and about 6.3 GHz at ss with VDDL at 0.98 V. On 1.0 V the lv devices have little overdrive (Vth near 0.5 V), and the stage could not get there. A TSPC toggle has three inverting stages in its loop and must pass two of them (precharged node falls, output rises) in one clock phase. At the failing frequency the divider did not stop. It divided by 3 or 4 instead, which a band count would read as a wrong band.

A plain chain of eight FO1 inverters (1 um / 2 um) shows the limit of the rail itself. It carries a 6.3 GHz square wave at ss on 1.14 V but loses it after six stages at ss on 0.98 V, at 125 C and at 27 C alike. At 5.0 GHz the same chain keeps its full swing.

| chain of FO1 inverters, 6.3 GHz | swing after 6 stages |
|---|---|
| ss, 125 C, 0.98 V | 0.04 V |
| ss, 27 C, 0.98 V | 0.02 V |
| ss, 125 C, 1.14 V | 1.13 V |
| tt, 27 C, 1.0 V (6.5 GHz) | 0.97 V |

Three TSPC attempts were recorded, each run on benches/prediv_speed.sp as it stood then (vcobuf as two CMOS inverter stages, 14 points from 3.0 to 8.0 GHz, edges counted after 24 input cycles).

| attempt | change | f_max, tt 1.0 V | f_max, ss 0.98 V |
|---|---|---|---|
| 1 | classic 9-transistor TSPC, clocked NMOS at the bottom of both stacks | 4.0 GHz | 3.0 GHz |
| 2 | bounded sizing search (60 steps, fixed seed), clocked NMOS moved next to the precharged node, minimum NMOS in the input latch so it does not cut the evaluation short | 5.0 GHz | 4.0 GHz |
| 3 | ratioed input latch (single clocked PMOS pull-up), and clock duty skewed in vcobuf towards a longer high phase | no gain | no gain |

Attempt 2 reached 6.8 GHz at ff (-40 C, 1.02 V), and on a 1.2 V class rail 7.0 GHz at tt and 5.5 GHz at ss (1.14 V, 125 C). The architecture was then changed so that every node at the VCO rate is current-mode (architecture.md, Divider technology).

## Fix

Both divide-by-2 stages are SCL master-slave latch pairs on VDDL with rppd loads. The clock NMOS of each latch is its tail, with its source at vss, and its gate is AC-coupled from the clock through a 74 fF MIM and biased through 21 kohm rppd at the voltage of a diode-connected NMOS (about 0.65 V, 65 uA from an rppd to VDDL). A stacked latch with a separate tail source did not regenerate on 0.98 V (prediv-latch-headroom.md). The latch current follows the diode current, so the latch swing depends mainly on a ratio of rppd values.

| stage | data and hold pairs | clocked tail | load | current (tt / ss / ff) | swing a side, ss, 6.9 GHz |
|---|---|---|---|---|---|
| first, clocked by vcobuf | 3 um / 0.13 um | 6 um, 3 times the diode | 8 um rppd, about 2.2 kohm | 0.62 / 0.48 / 0.77 mA | 0.49 V master, 0.33 V slave |
| second, clocked by the first stage slave | 2.5 um | 2.5 um, 1.25 times the diode | 18.4 um rppd, about 5 kohm | 0.31 / 0.24 / 0.39 mA | 0.45 V |
| converter | NMOS pair 2 um, PMOS mirror 2 um into 3 um, tail 4 um, then one inverter (1 um / 2 um) | | | 0.08 / 0.07 / 0.09 mA | full swing |

The currents are per stage (master and slave together) at 6.12 GHz, from a scratch deck that feeds each stage's loads from its own source (build/frontdiv/pwr4_tt, pwr4_ss, pwr4_ff). The swings are peak to peak with a steady 6.9 GHz tank at ss (build/frontdiv/swing2_ss), where the clock gates of the first stage swing 0.39 to 0.88 V and those of the second 0.49 to 0.78 V. The slave of the first stage swings less than its master because it also drives the second stage's MIM pair. The first stage takes more than the 0.5 mA that a latch pair was first given, because a 2.5 um version divided only to 6.1 GHz at ss (prediv-latch-headroom.md). q is the inverse of the second stage output, which div2 does not mind. The mirror's output PMOS is 1.5 times its diode, which keeps q low for about 55 % of its cycle, because div2's input latch is open while its clock is low and needs that phase (prediv-latch-headroom.md, attempt 8).

## Results

benches/prediv_speed.sp: a tank-like source (0.4 V a side about VDDL through 200 ohm a side, growing from 2 mV over about six cycles) drives vcobuf on VDDL, vcobuf clocks prediv, and prediv drives div2. Each of 13 points from 5.5 to 10.0 GHz starts from the DC operating point, and edges are counted over 48 input cycles after 48 cycles of settling. A point passes only when q has exactly 12 and div2's output exactly 6 full-swing rising edges, where an edge counts when the output rises through 70 % of VDDL after it last fell through 30 %. f_max_ghz is the highest point up to which every point passes, and 10.0 GHz is the top of the sweep. Schematic of blocks/prediv.sp and blocks/vcobuf.sp as they stand, run with sim/runbench.py.

| corner | VDDL | f_max_ghz | first failure | run folder | wall time |
|---|---|---|---|---|---|
| tt, 27 C | 1.00 V | 10.0 | none up to 10.0 GHz | build/frontdiv/final7_speed_tt | 71 s |
| ss, 125 C, rppd wcs | 0.98 V | 9.0 | 10.0 GHz: 10 edges of q and 5 of div2 in place of 12 and 6 | build/frontdiv/final7_speed_ss | 68 s |
| ff, -40 C, rppd bcs | 1.02 V | 10.0 | none up to 10.0 GHz | build/frontdiv/final7_speed_ff | 62 s |
| tt, -40 C | 1.00 V | 10.0 | none up to 10.0 GHz | build/frontdiv/final7_speed_tt_m40 | 64 s |
| tt, 125 C | 1.00 V | 10.0 | none up to 10.0 GHz | build/frontdiv/final7_speed_tt_125 | 59 s |
| ss, -40 C | 0.98 V | 9.0 | 10.0 GHz: 12 edges of q but 1 of div2 | build/frontdiv/final7_speed_ss_m40 | 61 s |
| ff, 125 C | 1.02 V | 10.0 | none up to 10.0 GHz | build/frontdiv/final7_speed_ff_125 | 68 s |
| sf, 27 C | 1.00 V | 10.0 | none up to 10.0 GHz | build/frontdiv/final7_speed_sf | 70 s |
| fs, 27 C | 1.00 V | 10.0 | none up to 10.0 GHz | build/frontdiv/final7_speed_fs | 77 s |

benches/fbdiv.sp runs the whole divide-by-24 chain (tank source, vcobuf, fbdiv, and the PFD's fb input as load) at 6.0 and 6.3 GHz. The ratio is the time of three fb periods after 72 input cycles over three times the input period, and the bench stops with an error unless fb makes exactly 4 full swings (counted as in prediv_speed) in the 96 input cycles that follow. The delay runs from the tank crossing to the fb edge it causes, traced back stage by stage, and prediv's share runs from the vcobuf crossing to q.

| corner | ratio at 6.0 / 6.3 GHz | delay, 6.0 / 6.3 GHz | prediv delay, 6.0 GHz | VDDL power of the divider, 6.0 GHz | VDDL power of vcobuf | run folder | wall time |
|---|---|---|---|---|---|---|---|
| tt | 24.00 / 24.00 | 712 / 712 ps | 279 ps | 1.16 mW | 1.04 mW | build/frontdiv/final7_fbdiv_tt | 42 s |
| ss | 24.00 / 24.00 | 890 / 888 ps | 324 ps | 0.90 mW | 0.84 mW | build/frontdiv/final7_fbdiv_ss | 41 s |
| ff | 24.00 / 24.00 | 570 / 570 ps | 238 ps | 1.44 mW | 1.26 mW | build/frontdiv/final7_fbdiv_ff | 43 s |

The divider's VDDL power holds prediv, div2, div3 and the VDDL side of lvlsh, and lvlsh takes 8 to 9 uW from VDD. The ratio is printed to four decimals (23.9995 to 23.9999), which is the resolution of the edge timing. Wall times are with the machine shared by other runs, one thread each.

## Start-up

No stage has a reset, and a divide-by-2 has only the two states of its toggle. The symmetric DC operating point is the one state from which a perfectly matched SCL stage would never leave, so each master latch has one load resistor 3 % longer than its twin, which keeps the latch off its balance point once the clock starts. Every point of both benches starts from the DC operating point with a tank that grows from a 2 mV imbalance. At 7.5 GHz at ss the first stage's differential output stays under 20 mV for twelve input cycles and reaches full swing after about 18, and q and div2 give their first full-swing edges after 26 and 27 input cycles (build/frontdiv/one3_ss), so both benches count only after 48 or 72 cycles. With VDDL ramped from 0 V over 2 ns under a running 6.9 GHz tank, q and div2 divide by 4 and 8 (3.996 to 4.000 and 7.992 to 7.997 from edge times) from 6 ns on at tt, ss and ff (scratch deck build/frontdiv/ramp.sp, runs ramp3_tt, ramp3_ss, ramp3_ff). Below the range, the speed bench's counting passes at 3.0, 4.0, 4.5, 5.0 and 5.5 GHz at ss and ff (scratch deck build/frontdiv/low.sp, runs low2_ss and low2_ff).

## Testbench counting

Two earlier forms of the count failed clean points at the edge of the counting window. The first compared separate counts of the 30 % and 70 % crossings, and it failed 8.1 GHz at ss, -40 C (13 crossings at 30 % against 12 at 70 %, build/frontdiv/final2_speed_ss_m40), because one edge's 30 % and 70 % crossings straddled the start of the window (48.2 and 48.6 input cycles against a start at 48.25, build/frontdiv/g81). The second was the full-swing count with its state taken from the first sample of the window, and it lost an edge whenever the window began between an edge's 50 % and 70 % crossings (11 edges at 7.8 GHz at ss and at 9.0 GHz at tt, build/frontdiv/final4_speed_ss and final4_speed_tt). The count now tracks its state from one div2 period (one fb period in benches/fbdiv.sp) before the window.
