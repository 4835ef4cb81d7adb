# Block benches at the crossings

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow: slow transistors cold (ss at -40 C, 1.14 V, rppd and MIM at their worst case), fast transistors hot at low supply (ff at 125 C, 1.14 V, passives at their best case), and typical transistors with the passives at each end (tt at 27 C and 1.2 V, rppd and MIM both wcs or both bcs). `make crossings` runs them (sim/crossings.py) into build/crossings/, four benches at a time, one ngspice run each. Every figure is from a schematic run.

## Results

| block, bench | figure | ss, -40 C | ff, 125 C, 1.14 V | tt, passives wcs | tt, passives bcs | needed |
|---|---|---|---|---|---|---|
| bias, bias_trim.sp | vref; vbm at codes 0 and 31; vref start-up | 0.499 V; 0.150, 0.546 V; 1.09 us | 0.503 V; 0.151, 0.554 V; 1.48 us | 0.499 V; 0.150, 0.549 V; 1.13 us | 0.502 V; 0.151, 0.551 V; 0.82 us | 0.5 V ± 2 % |
| vco, vco.py --start | start with no kick at code 0 and code 31: time, differential peak | 6 ns, 0.32 V; 3 ns, 0.59 V | 5 ns, 0.62 V; 2 ns, 1.17 V | 6 ns, 0.36 V; 2 ns, 0.78 V | 4 ns, 0.53 V; 2 ns, 0.90 V | starts; code 31 above 0.70 V |
| cp, cp_match.sp | largest up/down mismatch, vcp 0.3 to 0.9 V | 0.18 % | 2.01 % | 0.40 % | 0.40 % | 3 % |
| cp, cp_dump.sp | charge dumped at the hand-back after a late error | -0.07 fC | -1.19 fC | -0.76 fC | -0.65 fC | |
| pfd, pfd_deadzone.sp | dead zone; charge at zero error | 0 ps; 0.40 fC | 0 ps; 0.72 fC | 0 ps; 0.00 fC | 0 ps; 0.07 fC | no dead zone |
| lf, lf_precharge.sp | vtune less vmid 2 us after pre; vmid dip | -5.0 mV; 6.1 mV | 0.3 mV; 10.9 mV | -1.2 mV; 7.2 mV | -0.5 mV; 8.9 mV | 5 mV; 20 mV |
| div2, div2_hold.sp | state held through 20 us stops; highest clock | held; 2.5 GHz | held; 4.5 GHz | held; 3.5 GHz | held; 3.5 GHz | 1.53 GHz |
| prediv, prediv_speed.sp | highest input dividing by exactly 4 | 8.1 GHz | 10.0 GHz | 10.0 GHz | 8.5 GHz | 6.9 GHz |
| fbdiv, fbdiv.sp | ratio at 6.0 GHz | 24.00 | 24.00 | 24.00 | 24.00 | 24 |
| ldo, ldo.sp | rejection at 10 MHz, VDDL and VDDO | -25.4, -24.6 dB | -26.9, -28.2 dB | -22.1, -21.7 dB | -29.5, -28.5 dB | -18, -20 dB |
| ldo, ldo.sp | output at 15 mA in the supply trough; start-up | 1.005 V; 1.11 us | 1.003 V; 1.50 us | 0.998 V; 1.16 us | 1.004 V; 0.83 us | 1.0 V ± 2 %; 1.5 us |
| vtmon, vtmon.sp | vlo, vhi trip points | 0.397, 0.795 V | 0.402, 0.804 V | 0.398, 0.797 V | 0.402, 0.804 V | 0.4, 0.8 V |
| pkdet, pkdet.sp | amp_ok threshold; hold settling | 0.675 V; 21.7 ns | 0.682 V; 18.3 ns | 0.663 V; 23.2 ns | 0.689 V; 16.3 ns | settles in 0.3 us |
| odiv and obuf, duty.sp | duty at 3.06 GHz, no mismatch | no output | 48.5 % | 50.5 % | 49.7 % | 47 to 53 % |
| odiv, odiv_mode.sp | shortest pulse over the mode changes and disables | no output | 54 ps | 42 ps | 50 ps | 150 ps |

## Failures met

The VCO starts by itself at both codes at every crossing, but at the slow and cold crossing the top code reaches only 0.59 V differential peak against the 0.70 V detector threshold, so TRIM would end in cal_fail there (START waits for amp_ok at the top code). The tail reference is shaped for the coil's loss over temperature, and at -40 C with slow devices it falls short; the split of that shortfall between the tail current and the main pair's threshold was not measured. This is listed in signoff/pending under corner-crossings. At the fast, hot crossing the top code swings 1.17 V, which the trim search does not keep (it keeps the lowest passing code plus two).

The output path fails at the slow and cold crossing as it does at ss: odiv gives no output, so the duty and mode benches stop on a measurement out of interval. The mode bench's shortest pulse misses 150 ps at every crossing that runs, as at tt. Both are open with duty_low, duty_high and odiv-mode-change in signoff/pending, and doc/notes/odiv-converter.md records the attempts.

The regulator's start-up at the fast, hot, low-supply crossing takes 1.50 us, at the architecture's 1.5 us allocation for the LDO state. The logic's LDO state counts a fixed 1.5 us, so this crossing leaves no margin there. It is listed in signoff/pending under corner-crossings.

The loop filter's precharge leaves vtune 5.0 mV short of vmid 2 us after pre at the slow and cold crossing, at the edge of the 5 mV aim. BAND lasts 4.5 us, so vtune is 2.8 mV short when the loop closes at ss and 125 C, and the same order here.
