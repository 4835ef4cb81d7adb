# Block benches at the crossings

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow: slow transistors cold (ss at -40 C, 1.14 V, rppd and MIM at their worst case), fast transistors hot at low supply (ff at 125 C, 1.14 V, passives at their best case), and typical transistors with the passives at each end (tt at 27 C and 1.2 V, rppd and MIM both wcs or both bcs). `make crossings` runs them (sim/crossings.py) into build/crossings/, four benches at a time, one ngspice run each. Every figure is from a schematic run.

The table is from `make crossings` on the netlists of commit c98bd56 (the bias block with its slow line filters and the resized obuf), run on 2026-12-21. The first run, on the netlists of 1c9a733, gave the same figures within a few per cent except where the notes under the table say otherwise.

## Results

| block, bench | figure | ss, -40 C | ff, 125 C, 1.14 V | tt, passives wcs | tt, passives bcs | needed |
|---|---|---|---|---|---|---|
| bias, bias_trim.sp | vref; vbm at codes 0 and 31; vref start-up | 0.499 V; 0.150, 0.546 V; 1.10 us | 0.503 V; 0.151, 0.554 V; 1.51 us | 0.499 V; 0.150, 0.549 V; 1.14 us | 0.502 V; 0.151, 0.551 V; 0.82 us | 0.5 V ± 2 % |
| vco, vco.py --start | start with no kick at code 0 and code 31: time, differential peak | 6 ns, 0.32 V; 3 ns, 0.59 V | 5 ns, 0.62 V; 2 ns, 1.17 V | 7 ns, 0.36 V; 2 ns, 0.78 V | 4 ns, 0.53 V; 2 ns, 0.90 V | starts; code 31 above 0.70 V |
| cp, cp_match.sp | largest up/down mismatch, vcp 0.3 to 0.9 V | 0.18 % | 2.01 % | 0.40 % | 0.40 % | 3 % |
| cp, cp_dump.sp | charge dumped at the hand-back after a late error | -0.12 fC | -1.19 fC | -0.76 fC | -0.65 fC | |
| pfd, pfd_deadzone.sp | dead zone; charge at zero error | 0 ps; 0.40 fC | 0 ps; 0.72 fC | 0 ps; 0.00 fC | 0 ps; 0.07 fC | no dead zone |
| lf, lf_precharge.sp | vtune less vmid 2 us after pre; vmid dip | -5.0 mV; 6.1 mV | 0.3 mV; 10.9 mV | -1.2 mV; 7.2 mV | -0.5 mV; 8.9 mV | 5 mV; 20 mV |
| div2, div2_hold.sp | state held through 20 us stops; highest clock | held; 2.5 GHz | held; 4.5 GHz | held; 3.5 GHz | held; 3.5 GHz | 1.53 GHz |
| prediv, prediv_speed.sp | highest input dividing by exactly 4 | 8.1 GHz | 10.0 GHz | 10.0 GHz | 8.5 GHz | 6.9 GHz |
| fbdiv, fbdiv.sp | ratio at 6.0 GHz | 24.00 | 24.00 | 24.00 | 24.00 | 24 |
| ldo, ldo.sp | rejection at 10 MHz, VDDL and VDDO | -26.3, -25.9 dB | -22.9, -23.9 dB | -23.9, -23.5 dB | -31.5, -31.3 dB | -18, -20 dB |
| ldo, ldo.sp | output at 15 mA in the supply trough; start-up | 1.005 V; 1.12 us | 1.003 V; 1.52 us | 0.998 V; 1.15 us | 1.004 V; 0.84 us | 1.0 V ± 2 %; 1.5 us |
| vtmon, vtmon.sp | vlo, vhi trip points | 0.397, 0.795 V | 0.402, 0.804 V | 0.398, 0.797 V | 0.402, 0.804 V | 0.4, 0.8 V |
| pkdet, pkdet.sp | amp_ok threshold; hold settling | 0.675 V; 21.7 ns | 0.682 V; 18.3 ns | 0.663 V; 23.2 ns | 0.689 V; 16.3 ns | settles in 0.3 us |
| odiv and obuf, duty.sp | duty at 3.06 GHz, no mismatch | 55.8 to 56.3 % | 48.6 % | 50.7 % | 49.9 % | 47 to 53 % |
| odiv, odiv_mode.sp | shortest pulse over the mode changes and disables | no output | 117 ps | 81 ps | 9.9 ps | 150 ps |

## Failures met

The VCO starts by itself at both codes at every crossing, but at the slow and cold crossing the top code reaches only 0.59 V differential peak against the 0.70 V detector threshold, so TRIM would end in cal_fail there (START waits for amp_ok at the top code). The tail reference is shaped for the coil's loss over temperature, and at -40 C with slow devices it falls short; the split of that shortfall between the tail current and the main pair's threshold was not measured. This is listed in signoff/pending under corner-crossings. At the fast, hot crossing the top code swings 1.17 V, which the trim search does not keep (it keeps the lowest passing code plus two).

The output path fails at the slow and cold crossing. With the resized obuf the duty bench now gives an output there, but its duty is 55.8 to 56.3 %, outside 47 to 53 % (the first run gave no output at all); the mode bench still gives no output there and stops on a measurement out of interval. The mode bench's shortest pulse misses 150 ps at every crossing that runs (117 ps, 81 ps and 9.9 ps; the first run gave 54, 42 and 50 ps), as at tt. These are open with duty_low, duty_high and odiv-mode-change in signoff/pending, and doc/notes/odiv-converter.md records the attempts.

The regulator's start-up at the fast, hot, low-supply crossing now takes 1.52 us (1.50 us in the first run), past the architecture's 1.5 us allocation for the LDO state, and the bias block's vref takes 1.51 us there. The logic's LDO state counted a fixed 1.5 us, so at this crossing the regulator was 20 ns short of its final value when the state ended. pll_ctrl now holds the LDO state for 250 clk cycles (2.0 us at 125 MHz, 1.96 us at the top of the reference range), 0.44 us past the slowest start measured here. That moves every lock from reset 0.5 us later against the 20 us limit (the model bench's lock_us prints it).

The loop filter's precharge leaves vtune 5.0 mV short of vmid 2 us after pre at the slow and cold crossing, at the edge of the 5 mV aim. BAND lasts 4.5 us, so vtune is 2.8 mV short when the loop closes there.
