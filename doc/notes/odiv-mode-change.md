# odiv: mode change and stop (open)

benches/odiv_mode.sp changes divide-by-2 to divide-by-4 and back, and stops and restarts the output, at ten phases of the output, and no output pulse may be shorter than 150 ps. A divide-by-2 half period at 6.12 GHz is 163 ps, so the whole output path may shorten a pulse by at most 13 ps after any change. The netlist in blocks/odiv.sp still has the asynchronous selects and the stop of the note on the current-mode select, and it misses the row at every corner run. This note records what limits the shortest pulse and the attempts made, none of which is in the netlist.

| corner | shortest pulse, present netlist | run | wall, CPU | with the earlier obuf | run |
|---|---|---|---|---|---|
| tt | 120.28 ps, 257 crossings | build/odiv/mode_tt | 109 s, 108 s | 121.17 ps | build/odiv/base_mode_tt |
| ff | 122.14 ps, 279 crossings | build/odiv/mode_ff | 109 s, 108 s | 122.70 ps | build/odiv/base_mode_ff |
| ss | error, 128 output crossings | build/odiv/mode_ss | 107 s, 105 s | error, 122 crossings | build/odiv/base_mode_ss |

## What limits the shortest pulse

Schematic, tt unless stated. The figures come from the bench itself, from the bench with the nodes saved (build/odiv/dev/mode_w0.sp), or from a short copy of its stimulus with the cases of phases 8, 3 and 0 (build/odiv/dev/ms_*.sp, written by build/odiv/genmode.py). The runs named w0 had the earlier obuf, whose two changed widths move the shortest pulse by about 1 ps.

### The first pulse after a long phase

After a stop or a divide-by-4 phase the first divide-by-2 pulse is short already at the output latch: `s1` gives 142 to 145 ps, then 170 ps. The output latch carries buffer 1's 4 um pair with its Miller capacitance on a 3.3 kohm load, so its levels never settle within a VCO period, and a transition that starts from a fully settled level crosses late. Buffers 1 to 4 add about 17 ps (`e4` 128 ps) and obuf shrinks the pulse further (out 92 to 109 ps with a DC-coupled first CMOS stage, run dc0_mse_tt). With a 2.5 um pair in buffer 1 the first pulse at `s1` is 150.6 to 153 ps (run r7_msd_tt), but at ss buffer 1 then swings only 0.25 V differential.

### Memory of the AC-coupled first CMOS stage

The 6 kohm feedback moves the coupled gate within each phase, by 0.1 V over a divide-by-4 low phase (0.20 to 0.30 V, run r8b_msd_tt). After a return to divide-by-2 the gate bias takes about 1 ns to settle, and the output pulses are 124 to 143 ps meanwhile. At a restart the feedback closes when en rises, but the ring restarts only 0.62 ns later (run w0_msd_tt), and the gate drifts by more than 0.1 V in that time. The bench starts each case 1.2 ns after the previous restart, so the shortest pulse that the bench reports (121 ps, at the first divide-by-4 low phase) is the tail of that restart: `o` gave pulses of 268, 10, 254 and 108 ps there and out lost edges (run w0_tt). Over the whole bench at tt, out makes 257 crossings against 298 at `s1` after 7 ns, so about 20 output pulses are lost after the restarts, which the bench's shortest-pulse figure does not show. `e4p` itself is not at 50 % as a single-ended signal (45.6 % at tt), which the feedback corrects only in steady state.

### Asynchronous selects

At one of the five clock phases at tt the change to divide-by-4 gave ring phases of 207 and 450 ps, a partial write of the second flop's master while its select switched. At tt this lengthens a pulse rather than shortening it.

### Divide-by-4 at ss

At ss the core misses clock edges in divide-by-4 mode. With the present netlist most divide-by-4 phases at `s1` are 477 to 487 ps, three VCO periods instead of two, the first pulses after the return to divide-by-2 are 73 to 131 ps already at `s1`, and out keeps only 10 to 17 of the 24 to 26 edges of `s1` in each case (run w1_ss, the bench with the nodes saved). The retimed selects gave phases of 400 to 470 ps (run r3_ms_ss) and the ring latches 1.5 times stronger 358 to 458 ps (run r4_ms_ss). The coupling capacitors and the switch gates divide vcobuf's output, so the clock at the switch gates swings 0.39 to 0.80 V at ss in the present netlist (run w0_duty_ss) and only 0.47 to 0.71 V with the larger switches and the retiming flops of r4, and every latch of the ring runs as a near-sine.

## Attempts

Short deck at tt unless stated. Run folders are under build/odiv, netlists under build/odiv/dev.

| attempt | change | figure | run |
|---|---|---|---|
| r1 | en and mode retimed by current-mode flops on the VCO clock (master on `kp`, slave on `kn`, loads twice the ring's). The stop moved to the output flop's master as a steering pair, the mode to the second flop's master as a steering pair | full bench 88.4 ps. The retimed mode took four VCO periods to swing from 0.38 to 1.02 V, so it was half switched during several track phases, and the stop device's load on `m1` skewed `s1` to 160 and 167 ps. A restart took 0.58 ns, the feedback gates drifted meanwhile and `o` then swung only 0.35 to 0.74 V | r1_mode_tt, r1_ms_tt |
| r2 | retiming flops at ring size, a dummy for the stop device, feedback gates held open from en low to the first `e4p` pulse after a restart | 90.6 ps, a runt at `s1` at the restart. At ss out made only 17 edges after 7 ns, because the gates stayed at the operating point's 0.86 V until the divider's slow start | r2_ms_tt, r2_ms_ss |
| r3 | r2 with the feedback gates switched by `stopped` as before | 32.2 ps, at the change to divide-by-4 that follows a restart. At ss 82 ps, `s1` at 144 and 182 ps in divide-by-2 and 400 to 470 ps in divide-by-4 | r3_ms_tt, r3_ms_ss |
| r4 | r3 with the ring latches 1.5 times stronger (2.2 kohm, 3 um pairs, 6 um switches) | ss: divide-by-4 phases 358 to 458 ps, shortest pulse 90 ps | r4_ms_ss |
| r5a | present core, feedback gates held open from en low to the first pulse, a weak always-on path (0.3/8 um) so that the operating point biases the gates | 108.5 ps. At ss the duty cycle was still drifting from 52.2 to 54.1 % at 10 to 12 ns in the duty deck, because the feedback now closes only at the first pulse, about 2 ns after en | r5a_msd_tt, r5ap5_ss |
| r5b | r5a with buffer 2 at 1 kohm and 0.75 mA | 120.6 ps. `o` follows from the first pulse of a restart, but that pulse is 121 to 138 ps at out. Out made 95 of the 96 pulses of `s1`, against 83 with the present odiv, which loses pulses for about 1 ns after each restart (run w0_msd_tt). At ss the duty cycle was 45.0 to 45.9 % and still drifting | r5b_msd_tt, r5bp2_ss |
| r6b, r6 | r5b with 0.6 kohm and 89 fF of degeneration in buffer 2; r6 also 12 kohm feedback | 120.3 ps, 87.0 ps | r6b_msd_tt, r6_msd_tt |
| r7 | r5b with buffer 1's pair 2.5 um | 118.9 ps after a return to divide-by-2, while the first pulse at `s1` is 150.6 ps | r7_msd_tt |
| r8b | r7 with buffer 4 loads of 0.45 kohm (`e4p` 48.0 % single-ended) | 124.2 ps; at ss `o` swings 0.15 to 0.83 V and out loses edges in the duty deck | r8b_msd_tt, r8b_ss |
| e1s | present odiv with buffer 1's pair 2.5 um, at ss in the bench with the nodes saved | error, 136 crossings. Divide-by-4 phases still 335 to 473 ps, the first pulses after the return 144 to 154 ps at `s1`, out keeps 12 to 15 of 24 to 26 edges a case. Duty 50.5 % at ss, 52.1 % at tt, 53.0 % at fs with the present obuf | e1s_mode_ss, e1s_C |
| r9 | present odiv, feedback gates on a copy of the stop timer whose en discharge is a 0.3/8 um NMOS, so they close about 1 ns after en or at the first `e4p` pulse | 113.0 ps, 83 output pulses against 98 at `s1`: the gates froze 0.4 ns after the last pulse, at a drooped level. Duty 49.4 % at ss, 50.3 % at tt | r9_msf_tt, r9_ss, r9_tt |
| r9b | r9 with the timer set at once by en low (1 um PMOS) and a faster inverter | 93.2 ps. Out made 95 pulses, but the first pulse after a restart was 93 to 110 ps, the latch's shortfall no longer offset by a drifting gate. Duty 49.4 % at ss | r9b_msf_tt, r9b_ss |
| dc0 | present core, first CMOS stage DC-coupled to `e4p` and `e4n` | 92.0 ps, only the first pulses after long phases are short and nothing wanders; duty 46.0 % at tt, 49.5 % at ss, 46.5 % at fs, 45.8 % at sf | dc0_mse_tt, dc0_tt to dc0b_sf |

## Next steps

The row is not reachable by sizing. It needs an output latch that settles within a VCO period (buffer 1 off the latch or much smaller), a conversion without the slow bias memory (a DC-coupled first stage, whose corner spread then needs its own correction), selects that act only at one state of the ring and settle within half a VCO period, and at ss a larger clock at the switch gates, which takes a change to the coupling of vcobuf. A disable in divide-by-4 mode is not in the bench yet. A scratch deck with such disables at tt and ff is described in the note on the conversion to CMOS.
