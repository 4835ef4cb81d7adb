# odiv and obuf: conversion to CMOS at 3 GHz

The output path converts the current-mode divider output to CMOS through a chain of resistor-loaded stages of rising swing and a first CMOS stage that is AC-coupled and self-biased at its trip point. blocks/odiv.sp and blocks/obuf.sp hold this design. Without mismatch its duty cycle is inside 47 to 53 % at all five corners since obuf's first and last PMOS were rebalanced for ss (note on the duty cycle at ss, obuf-duty-ss.md). The mismatch samples have not been run on that netlist, and the mode bench still shows pulses shorter than 150 ps (note on the mode change, odiv-mode-change.md).

## Design

The divider core is the twisted ring of two current-mode flops described in the note on the current-mode select (output flop `m1`, `s1`, second flop `m2`, `s2`, branch selects `sel2`, `sel4`, `self`). Every output edge is a falling VCO clock edge. Its output latch swings only about 0.3 V at ss (0.58 to 0.87 V), as a near-sine, so the path after it is built to raise the swing before the first CMOS gate.

| stage | circuit | nodes |
|---|---|---|
| buffer 1 | NMOS pair 4 um, rppd loads of 1.5 kohm, tail mirror about 0.3 mA | `e1p`, `e1n` |
| buffer 2 | NMOS pair 8 um, 1.5 kohm, tail about 0.5 mA | `e2p`, `e2n` |
| buffers 3 and 4 | pseudo-differential: one 16 um NMOS a side with its source at vss and a 0.6 kohm rppd load. The NMOS pulls down hard and the resistor pulls up with a time constant near 15 ps, so these stages swing from about 0.13 V to 0.95 V at ss | `e3p`, `e3n`, `e4p`, `e4n` |
| first CMOS stage | 6/13.8 um inverter a side, its gate coupled from `e4p` (`e4n`) through 10 x 10 um MIM, and about 6 kohm of rppd from its output back to its gate | `ga0`, `gb0` into `o`, `ob` |
| merge | 2/4.6 um cross-coupled inverters between `o` and `ob`, and a dummy of obuf's first stage on `ob` | `o`, `ob` |
| obuf | PMOS clamp on `in` (on while `stopped` is high), then five inverters of 4.5/9.2, 7/12.6, 11/19.8, 17/30.6 and 28/41.4 um | `y1` to `y4`, `out` |

Buffers 3 and 4 are identical, so the slow rising edge of one and the fast falling edge of the other add to the same total on both edges. The feedback resistor of the first CMOS stage holds the mean of `o` at the inverter's trip point. A skew in the duty cycle of `e4p` therefore shifts the bias of `ga0` rather than the output, and the corner spread of the duty cycle fell from about 7 % (DC-coupled stage) to about 2 %. The PMOS width of this stage sets the trip point and so the duty cycle. At fs with seed 9, 13 um gave 53.3 %, 13.4 um 53.1 % and 16 um 48.6 %, and 13.8 um was kept. Two identical resistor-loaded stages and the self-biased inverter also cancel most of the NMOS against PMOS skew, which otherwise differed by up to 5 % between ss and ff. obuf has a fanout near 1.6, because the earlier taper at a fanout of 2.3 shrank the high phase at ss by up to 11 % once its input edges were slower than about 80 ps.

`o` has the inverse polarity of `s1`, and obuf has five stages, so `out` follows `s1` and a stopped divider leaves `o` high and `out` low.

### Stop

The core stops with `s1` low. The `stopped` timer is a weak PMOS that charges node `x` while `en` is low. Every high phase of `e4p` (the output polarity at a DC-coupled node) discharges it, and `stopped` rises once `e4p` has been low for about 0.4 ns at tt. `stopped` then opens a transmission gate in series with each feedback resistor, so the coupled gates keep the levels they had in the last low phase and `o` stays high. Holding the gates at a rail instead (an NMOS from `ga0` to vss) left the bias wrong after a restart, and pulses of 28 to 85 ps followed every restart. obuf's clamp holds `in` high while `stopped` is high.

Note that a quiet time of 0.4 ns at tt is only a little longer than a divide-by-4 low phase (327 ps), so a disable in divide-by-4 mode at ff might raise `stopped` between the last two pulses. The mode bench disables only in divide-by-2 mode. A scratch copy of its stimulus with the disables in divide-by-4 mode, at five output phases at tt and ff (build/odiv/dev/md4.sp, runs build/odiv/md4_tt and md4_ff), showed no such case. The last pulses were whole divide-by-4 phases of 311 to 338 ps, `out` stayed below 0.02 mV in the last 0.3 ns of each disable, and `stopped` rose 146 ps (ff) and 225 ps (tt) after the last fall of `out`. At tt, though, `stopped` rose only 0.90 to 0.99 ns after en fell and reached 0.86 to 0.97 V by the end of the 1.2 ns disable. At one phase the asynchronous stop left a runt at `s1` that reached `e4p` but not `out` and restarted the timer.

## Attempts

Each attempt was judged at ss first, with the scratch duty deck (the duty bench's tank and vcobuf, 150 fF, 6.12 GHz, divide by 2, en high from the start, 7 ns) and the levels from 5 to 7 ns.

| attempt | change | result at ss | run |
|---|---|---|---|
| 1a | two buffers, the second 16 um with 1 kohm loads and about 0.7 mA, driving inverters directly | latch 0.57 to 0.87 V, buffers 0.60 to 0.85 V and 0.33 to 0.86 V, all near-sines. The inverters sat off their trip point and `out` was static | a1_ss, a2_ss |
| 2a | attempt 1a, then AC-coupled inverters with a feedback resistor, 1/2.5 um into 2/5 um | gate 0.26 to 0.76 V, first inverter output only 0.41 to 0.85 V, `out` static | b1_ss, b2_ss |
| 2b | the same chain at a fanout of 1.5 | first inverter 0.46 to 0.73 V, a gain near 0.5 at 3 GHz | e1_ss, e2_ss |
| 1b | three current-mode buffers, the last with 1.2 kohm and about 0.8 mA | last buffer 0.26 to 0.97 V, inverters after it still below full swing | g1_ss, g2_ss |
| 1c | the last buffer pseudo-differential (sources at vss, 0.8 kohm) | 0.19 to 0.96 V, first inverter -0.01 to 0.70 V, merge stuck high | h1_ss, h2_ss |
| 1d | a second pseudo-differential stage (0.5 kohm, 20 um) | `e4p` 0.15 to 0.98 V, `o` rail to rail with 80 ps edges, obuf's first stage stalled at 0.23 to 1.03 V | i1_ss to i5_ss |
| 1e | both pseudo-differential stages 0.6 kohm, 16 um | first output edges, 41 to 43 % | j3_ss |
| 3a | obuf of five stages at a fanout near 1.6 | 52.2 to 53.2 %, but 46.2 % at tt | k1_ss, k1_tt |
| 3b | stronger merge and obuf ratios tuned at ss and tt | spread between ss and ff of 6 to 11 % (ss 52.0 to 62.6 %, tt 47.0 to 51.1 %, ff 46.0 %) | k2 to k9 |
| 2c | first CMOS stage AC-coupled and self-biased, 31 kohm feedback | tt 51.3 %, ff 51.1 to 51.5 %, sf 50.7 to 50.9 %, ss still settling at 7 ns | m1 |
| 2d | feedback 6 kohm | tt 50.5 to 51 %, ff 50.2 %, sf 50.5 %, fs 50.7 %, ss 48 % after 6.4 ns | m5 |

The scratch netlists were written by build/outpath3/gen/og2.py and og.py, run by build/outpath3/go.sh, and kept in build/outpath3/dev. Their run folders are build/outpath3/runs/NAME_CORNER.

A 1/2.5 um inverter at ss on 0.98 V has its trip point at 0.51 V and draws about 5 uA there (build/outpath3/runs/inv), so its small-signal unity-gain frequency at a fanout of 1 is about 4.5 GHz. That is why every near-sine at 3 GHz passed the CMOS stages with a gain near one, and why the swing has to reach nearly rail to rail in resistor-loaded stages, whose speed does not depend on the threshold.

## Failures met

### Offset through DC-coupled stages at ss

Cause: with mismatch at ss, the core output and the tail bias shift the common mode of `e2p` and `e2n` by up to 0.1 V, and the pseudo-differential stages slice it at an NMOS threshold, so one side of `e3` stays high (seed 1, `e3n` 0.64 to 0.98 V). Seeds 1, 5 and 6 give no output, seed 12 gives 19 to 26 % without reaching full swing, and the others give 28 to 53 %. A larger tail bias diode (8/0.5 um) and a current-source tail on buffer 3 did not change seed 1 (runs p2_ss_s1, p3_ss_s1). AC coupling with a feedback resistor at buffer 1 or buffer 3 removed the offset, but the divider and the two coupled stages had not settled after 7 ns at ss (runs p1_ss, p4_ss_s1). Fix: not found. The next step is AC coupling at buffer 1 with a separate bias, and a longer settling time in the duty bench.

### Pulse shrink in slow CMOS stages

Cause: at ss every CMOS node in the chain has edges of about 100 ps against a half period of 163 ps, so a small change of trip point or of the input waveform moves the duty cycle by several percent. With mismatch seed 10 at ss, `o` was at 49.8 % and `out` at 38 %. Fix: the fanout of 1.6, and obuf's first PMOS widened and last PMOS narrowed so that the nominal duty cycle at ss is 49.5 % (obuf-duty-ss.md). obuf still amplifies an error at its input about 2.4 times at ss. The CMOS part takes 285 ps at tt and 360 ps at ss, above the 300 ps budget.

### Short pulses at a mode change

Cause: the first pulse after every long phase (a stop or divide-by-4) is 142 to 145 ps already at `s1` at tt, and the buffers and obuf shorten it further. The coupled gates of the first CMOS stage keep a memory of about 1 ns, so after a return to divide-by-2 and after a restart the pulses stay short for about 1 ns, and the shortest pulse that the bench reports (about 120 ps, at the first divide-by-4 low phase) is the tail of the previous case's restart. Fix: not found. The analysis and the attempts are in odiv-mode-change.md.

### Stop timer

Cause: the timer, discharged by `ob`, never let `stopped` rise, because `ob` drifted toward its trip point during the stop and kept discharging it. With the 1.5 um PMOS the quiet time was about 0.9 ns at tt, longer than the 1.2 ns disable of the mode bench allows. Fix: the timer is discharged by `e4p`, the charging PMOS is 0.45 um long and the first timer inverter trips low.

## Status

| item | state |
|---|---|
| duty cycle, no mismatch | 49.3 to 51.3 % at all five corners (49.5 to 49.7 % at ss) |
| duty cycle, 12 seeds | not run with the rebalanced obuf. With the earlier obuf inside 47 to 53 % at tt, ff, sf and fs, and failing at ss |
| mode bench, tt and ff | runs through all cases, out held low and stopped rising in every disable, shortest pulse 120.3 ps at tt and 122.1 ps at ff; about 20 output pulses are lost after the restarts (odiv-mode-change.md) |
| mode bench, ss | error, 128 output crossings against the 200 the bench needs. The core misses clock edges in divide-by-4 mode at ss |
| power at tt | odiv 5.24 mW, 4.0 mW over its 1.2 mW allocation; obuf 1.87 mW, 0.6 mW under its 2.5 mW; the output path 3.4 mW over in all |
| CMOS delay (`ga0` to `out`) | 285 ps at tt, 360 ps at ss |

## Results

Schematic. The duty bench lets the path settle for 10 ns (en rises at 0.5 ns), then measures six output cycles and the delay from `ga0` to `out` at VDDO/2 (cmos_delay_ps). Nominal duty runs: `python3 sim/runbench.py benches/duty.sp --corner C --folder build/outpath3/runs/duty3_C`. Mismatch runs use build/outpath3/run.py with `--seed N` (cornerMOSlv.lib mos_C_mismatch, cornerRES.lib and cornerCAP.lib mismatch sections, `.option seed=N`), folders build/outpath3/runs/mm3_C_sN. Each duty run takes 13 to 20 s of wall time (12.3 ns simulated), against about 50 s before. Each mode run takes about 80 to 110 s, against about 300 s before.

With the rebalanced obuf (present netlist), run folders under build/odiv, each run a single ngspice process:

| bench | corner | figures | run folder | wall, CPU |
|---|---|---|---|---|
| duty.sp | tt | 50.26 to 50.28 %; CMOS delay 285 ps; out rise 51.3 ps; vcobuf 1.06, odiv 5.24, obuf 1.87 mW | duty_tt | 18 s, 17 s |
| duty.sp | ss | 49.51 to 49.66 %, still rising by about 0.03 % a cycle; CMOS delay 360 ps; out rise 68.2 ps; vcobuf 0.85, odiv 4.19, obuf 1.67 mW | duty_ss | 19 s, 19 s |
| duty.sp | ff | 49.27 %; CMOS delay 221 ps; out rise 37.5 ps; vcobuf 1.28, odiv 6.31, obuf 2.00 mW | duty_ff | 20 s, 20 s |
| duty.sp | sf | 49.41 to 49.42 %; CMOS delay 282 ps; out rise 46.2 ps; odiv 5.05, obuf 1.87 mW | duty_sf | 21 s, 21 s |
| duty.sp | fs | 51.27 to 51.28 %; CMOS delay 290 ps; out rise 56.9 ps; odiv 5.42, obuf 1.86 mW | duty_fs | 21 s, 21 s |
| odiv_mode.sp | tt | 257 crossings; shortest pulse 120.28 ps; out at most 0.05 uV and stopped at least 0.52 V in the last 0.3 ns of every disable | mode_tt | 109 s, 108 s |
| odiv_mode.sp | ff | 279 crossings; shortest pulse 122.14 ps; stopped at least 0.77 V | mode_ff | 109 s, 108 s |
| odiv_mode.sp | ss | error, 128 output crossings | mode_ss | 107 s, 105 s |

With the earlier obuf:

| bench | corner | figures | run folder |
|---|---|---|---|
| duty.sp | ss | 46.6 to 46.7 %, still rising by about 0.03 % a cycle from 10 to 12 ns; CMOS delay 362 ps; out rise 60 ps; vcobuf 0.85, odiv 4.19, obuf 1.71 mW | duty3_ss |
| duty.sp | tt | 50.1 %; CMOS delay 287 ps; out rise 45.7 ps; vcobuf 1.06, odiv 5.23, obuf 1.93 mW | duty3_tt |
| duty.sp | ff | 49.1 %; CMOS delay 223 ps; out rise 33.7 ps; vcobuf 1.28, odiv 6.30, obuf 2.07 mW | duty3_ff |
| duty.sp | sf | 49.0 to 49.1 %; CMOS delay 284 ps; out rise 41.7 ps; odiv 5.04, obuf 1.93 mW | duty3_sf |
| duty.sp | fs | 51.2 %; CMOS delay 292 ps; out rise 50.2 ps; odiv 5.41, obuf 1.92 mW | duty3_fs |
| duty.sp, seeds 1 to 12 | tt | 48.5 to 51.6 %; CMOS delay 284 to 289 ps | mm3_tt_s1 to s12 |
| duty.sp, seeds 1 to 12 | ff | 48.0 to 50.1 %; CMOS delay 220 to 225 ps | mm3_ff_s1 to s12 |
| duty.sp, seeds 1 to 12 | sf | 47.5 to 50.6 %; CMOS delay 281 to 286 ps | mm3_sf_s1 to s12 |
| duty.sp, seeds 1 to 12 | fs | 49.6 to 52.8 %; CMOS delay 288 to 294 ps | mm3_fs_s1 to s12 |
| duty.sp, seeds 1 to 12 | ss | seeds 1, 5 and 6 no output; seed 12 18.7 to 26.4 % and out short of 90 % of VDDO (error); the others 27.7 to 52.8 % (seeds 3, 4 and 9 inside 47 to 53 %); CMOS delay 358 to 379 ps | mm3_ss_s1 to s12 |
| odiv_mode.sp | tt | 257 output crossings, all ten cases run; out at most 0.06 mV and stopped at least 0.52 V in the last 0.3 ns of every disable; shortest pulse 121 ps, at the first divide-by-4 low phase | mode3_tt |
| odiv_mode.sp | ss | error, 120 output crossings against the 200 the bench needs (not analysed further) | mode_final_ss (PMOS of the first CMOS stage 13 um) |
| odiv_mode.sp, odiv as now | tt, ff, ss | shortest pulse 121.17 ps at tt and 122.7 ps at ff; error with 122 output crossings at ss | build/odiv/base_mode_tt, base_mode_ff, base_mode_ss |
| duty.sp with 8 ns of settling, first CMOS stage PMOS 13 um, seeds 1 to 12 | tt, ff, sf, fs | 48.9 to 52.1 %, 48.4 to 50.5 %, 47.9 to 51.1 %, 50.1 to 53.3 % (fs seed 9 over the limit) | mm_C_sN |

Run folders of this second table are under build/outpath3/runs unless stated. Without mismatch the earlier netlist gave 48.4 to 52.2 % at tt and 47.8 to 49.5 % at ff, and no output at ss and sf, so this netlist is better at every corner run. With the 12 seeds the earlier netlist gave no output at most samples.
