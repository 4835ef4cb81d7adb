# obuf: duty cycle at ss

obuf is five inverters at a fanout near 1.6 from odiv's merged output `o` into the 150 fF sampling switch (the note on the conversion to CMOS has the whole path). With the taper ratio of 1.8 in every stage, the duty cycle at ss was 46.6 % against the specification's 47 to 53 %, while tt, ff, sf and fs were inside.

## Cause

At ss no stage of obuf reaches the rails within a 163 ps half period (`y1` swings 0.02 to 0.89 V on 0.98 V), so every stage shortens the phase that its slow edge ends, and obuf amplifies any duty error at its input. The AC-coupled first CMOS stage holds `o` near 50 % at every corner, and obuf alone moves the duty cycle by -3.6 % at ss against +0.7 % at tt. Duty cycle of each node's high phase, scratch copy of the duty bench with the nodes saved (build/odiv/dev/duty_w.sp), present odiv:

| node | tt | ss | fs | sf |
|---|---|---|---|---|
| `o` | 50.6 | 49.8 | 47.4 | 53.6 |
| `y1` | 49.7 | 48.4 | 50.7 | 48.8 |
| `y2` | 50.6 | 52.3 | 48.1 | 52.8 |
| `y3` | 49.6 | 46.7 | 50.7 | 48.6 |
| `y4` | 50.3 | 53.5 | 47.6 | 52.6 |
| `out` | 50.1 | 46.6 | 51.2 | 49.0 |

Runs build/odiv/w0_duty_tt, w0_duty_ss, w0_duty_fs and w0_duty_sf.

A change at obuf's input moves ss about 2.5 times as far as fs, while a change in the last stage moves every corner by about the same amount. The fix uses both: a wider PMOS in the first stage lifts the high phase at ss most, and a narrower PMOS in the last stage takes the same amount back at every corner.

## Fix

The first stage's PMOS is 9.2 um instead of 8.1 um, and the last stage's PMOS is 41.4 um instead of 50.4 um. The rising edge at the switch is 11 to 14 % slower (68 ps at ss).

| attempt | change | duty cycle, % | run |
|---|---|---|---|
| p1 | first PMOS 10 um | ss 55.4, fs 54.7 | p1_ss, p1_fs |
| y0b | odiv's first CMOS stage 8/18.4 um | ss 54.4, fs 53.7 | y0b_ss, y0b_fs |
| p2 | first PMOS 8.5 um | ss 48.8 to 49.0, fs 52.1, tt 50.8, ff 49.7, sf 49.8 | p2_C, p2b_C |
| mg | p2 with odiv's merge at 4/9.2 um | fs 52.2, sf 50.9, no settled output at ss | mg_C |
| p3 | first PMOS 8.8 um, last PMOS 44 um | ss 48.6 to 48.7, fs 51.2, tt 50.2 | p3_C |
| p4 | first PMOS 8.8 um, last PMOS 40 um | ss 47.3 to 47.4, fs 50.2, tt 49.3 | p4_C |
| p5 | first PMOS 9.2 um, last PMOS 41.4 um | ss 49.5 to 49.7, fs 51.3, sf 49.4, tt 50.3, ff 49.3 | p5_C, p5b_C |
| p6 | first PMOS 9.2 um, last NMOS 31 um | ss 51.1 to 51.3, fs 52.7, tt 51.3 | p6_C |

p5 is in the netlist. Run folders are under build/odiv, each a scratch copy of the duty bench with the nodes saved.

## Mismatch

The mismatch samples were not run with this netlist. Two cases are sensitive to them. At ss obuf amplifies an error at `o` about 2.4 times (with the earlier obuf a shift of `o` by 8.5 % moved `out` by 20 %, runs dc0_ss and dc1_ss), and the rebalanced obuf is alike, so the spread over samples stays wide there, and the offsets that stopped seeds 1, 5 and 6 at ss come from buffer 3's slicing in odiv, which this change does not touch. At fs the nominal duty cycle is 51.3 %, and the samples spread 1.6 % above nominal with the earlier netlist, which leaves little margin to 53 %.

## Results

Schematic, benches/duty.sp without mismatch, `python3 sim/runbench.py benches/duty.sp --corner C --folder build/odiv/duty_C`.

| corner | duty cycle, % | out rise, ps | obuf, mW | odiv, mW | wall, CPU |
|---|---|---|---|---|---|
| tt | 50.26 to 50.28 (50.06 before) | 51.3 (45.7) | 1.87 (1.93) | 5.24 | 18 s, 17 s |
| ss | 49.51 to 49.66 (46.57 to 46.74) | 68.2 (60.1) | 1.67 (1.71) | 4.19 | 19 s, 19 s |
| ff | 49.27 (49.1) | 37.5 (33.7) | 2.00 (2.07) | 6.31 | 20 s, 20 s |
| sf | 49.41 to 49.42 (49.05 to 49.06) | 46.2 (41.7) | 1.87 (1.93) | 5.05 | 21 s, 21 s |
| fs | 51.27 to 51.28 (51.21 to 51.22) | 56.9 (50.2) | 1.86 (1.92) | 5.42 | 21 s, 21 s |

Figures in parentheses are the earlier obuf: ss from benches/duty.sp (build/odiv/base_duty_ss), tt, sf and fs from the scratch copy with the nodes saved (build/odiv/w0_duty_C), ff from the note on the conversion to CMOS. The delay from `ga0` to `out` is 285 ps at tt and 360 ps at ss, as before.
