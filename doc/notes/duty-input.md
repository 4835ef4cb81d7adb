# Duty bench: input and VDDO at the corner

The duty rows (duty_low, duty_high) come from `benches/duty.py`, a command bench around the deck `benches/duty.sp`. It clocks vcobuf, odiv and obuf into the 150 fF sampling switch from a tank at the VCO's amplitude and common mode, and powers all three from an instance of the regulator (blocks/ldo.sp) at the corner's supply. Earlier the deck drove vcobuf from an ideal 0.4 V source about 1.0 V and set VDDO by a formula (0.98 V at ss, 1.02 V at ff).

## Bench

Each run, one corner and one mismatch sample, makes two ngspice runs:

1. An operating point of the bias block and the VDDL regulator, with the pump and detector diodes on the bias block's current outputs. It gives vref, vref's output resistance (ngspice's `tf`) and VDDL. The bench fails if vref lies outside 0.45 to 0.55 V (the bias block's low-current state gives about 0.19 V), VDDL outside 0.9 to 1.1 V or the resistance outside 1 kohm to 1 Mohm.
2. The duty deck. vref enters the VDDO regulator from a source at its operating point through its output resistance, with the bias block's output capacitor (75 um by 75 um MIM) on vref. The tank is 1 nH in parallel with the capacitance that tunes it to 6.12 GHz, driven from each side through 200 ohm (the tank's parallel resistance) by a sine about VDDL.

`benches/duty.py --full-bias` keeps the bias block and the VDDL regulator in the duty deck instead, and the deck run alone (`sim/runbench.py benches/duty.sp`) does the same.

The output path draws about 1.4 mA (ss) to 2.1 mA (tt) more once it is clocked than at the operating point. Left to itself, the regulator takes over 40 ns to recover from that step, and the duty cycle at ss follows VDDO by about 0.08 % per mV. Two 5 ns passes therefore size a start-up load (a resistor behind a kit NMOS switch, rsink and xsink) that carries that difference at the operating point, and time its release to the step that would draw the same charge as the path. Both run at steps of at most 10 ps. The second runs with the load in place, because VDDO sags by about 10 mV without it and the path then draws about 0.1 mA less. The load is off before the duty is measured.

The measured run lasts 14 ns plus 9 output cycles at steps of at most 3.2 ps (51 a VCO cycle). The duty cycle is taken at VDDO/2 over two windows of 4 output cycles each. duty_min_pct and duty_max_pct come from the second window, and duty_drift_pct is the mean of the second less the mean of the first.

| figure | meaning |
|---|---|
| duty_min_pct, duty_max_pct | lowest and highest duty cycle of out in the second window |
| duty_drift_pct | change of the mean duty cycle from the first window to the second |
| cmos_delay_ps | delay from xdiv.ga0 to out, mean of three rising and three falling edges |
| out_rise_ps | 10 to 90 % rise of out |
| vddo_v, vddl_v | VDDO over the second window, VDDL (the tank's common mode) |
| tank_peak_v | differential peak of the tank in the second window |
| sink_ma | clocked less static current of the path, carried by the start-up load |
| power_vcobuf_mw, power_odiv_mw, power_obuf_mw | power of each block from VDDO |
| vref_op_v, vref_ohm | vref and its output resistance from the operating point |

## Results

Schematic, without mismatch. Before: the earlier deck (`sim/runbench.py build/duty/before.sp`, the committed deck with `rusage` added). After: `sim/runbench.py --command "python3 benches/duty.py"`.

| corner | before | after | VDDO before, after | run folders (build/duty/) |
|---|---|---|---|---|
| tt | 50.26 to 50.28 % | 50.43 % | 1.000 V, 1.000 V | before_tt, v3_tt |
| ss | 49.51 to 49.66 % | 50.30 to 50.31 % | 0.980 V, 0.996 V | before_ss, v3_ss |
| ff | 49.27 % | 49.66 % | 1.020 V, 0.998 V | before_ff, v3_ff |
| sf | 49.41 to 49.42 % | 49.60 to 49.61 % | 1.000 V, 0.998 V | before_sf, v3_sf |
| fs | 51.27 to 51.28 % | 51.39 % | 1.000 V, 1.001 V | before_fs, v3_fs |

The mismatch samples, the profiles and the checks below were run with the second sizing pass at 5 ps. At 10 ps, as committed, the nominal figures are 50.43 % at tt and 50.30 to 50.31 % at ss (v4_tt, v4_ss), within 0.003 % of v3_tt and v3_ss.

The duty cycle at ss moves by 0.7 % because the regulator holds VDDO at 0.996 V there, where the formula gave 0.980 V, and at ff by 0.4 % because it holds 0.998 V where the formula gave 1.020 V. These are the figures of the corner's input, not errors of the new bench. The smaller moves at tt, sf and fs (0.1 to 0.2 %) were not split between the drive, the regulator's output impedance and the longer settling.

With the kit's mismatch, seeds 1 to 12: `benches/duty.py` with a corner header whose MOS, resistor, capacitor and HBT sections are the kit's mismatch sections, followed by `.option seed=N`, in build/duty/mm3. The output path's instances come first in the deck, so that a seed gives its devices the same draws as in the earlier deck:

| seed | tt | ss | fs |
|---|---|---|---|
| 1 | 51.34 % (1.011 V) | no output edge after settling | 52.08 % (1.012 V) |
| 2 | 49.31 % (1.000 V) | 44.62 to 44.65 % (0.997 V) | 50.43 % (1.002 V) |
| 3 | 51.21 % (0.998 V) | 51.39 to 51.40 % (0.995 V) | 51.96 % (1.000 V) |
| 4 | 49.43 to 49.44 % (0.995 V) | 50.87 to 50.89 % (0.991 V) | 50.53 to 50.54 % (0.997 V) |
| 5 | 50.09 to 50.10 % (0.999 V) | 40.00 to 40.14 % (0.991 V) | 51.14 % (1.001 V) |
| 6 | 48.94 % (0.993 V) | no output edge after settling | 50.02 to 50.03 % (0.995 V) |
| 7 | 51.08 % (0.995 V) | 52.65 to 52.66 % (0.991 V) | 51.85 % (0.996 V) |
| 8 | 50.30 % (1.014 V) | 52.07 % (1.010 V) | 51.16 % (1.016 V) |
| 9 | 51.56 % (1.015 V) | 53.82 to 53.83 % (1.010 V) | 52.46 % (1.017 V) |
| 10 | 50.60 % (1.007 V) | 48.53 to 48.55 % (1.002 V) | 51.54 % (1.009 V) |
| 11 | 49.50 to 49.51 % (1.000 V) | 49.12 to 49.13 % (0.996 V) | 50.49 to 50.50 % (1.002 V) |
| 12 | 49.79 to 49.80 % (0.993 V) | 42.11 to 42.21 % (0.986 V) | 50.96 % (0.995 V) |

VDDO of each sample in parentheses. At tt every sample lies inside 47 to 53 % (48.94 to 51.56 %), and at fs as well (50.02 to 52.46 %). At ss samples 1 and 6 give no output, and the others 40.00 to 53.83 %.

Before, the sign-off run of d0bd550 gave 48.8 to 51.7 % at tt, 49.8 to 52.7 % at fs, and 36.7 to 58.0 % with no output in samples 1, 5 and 6 at ss. Each sample now also carries its own mismatch of the regulator and the bias block, and VDDO spreads from 0.993 to 1.015 V at tt, 0.986 to 1.010 V at ss and 0.995 to 1.017 V at fs between samples.

## Checks of the input

| check | corner | runs | result |
|---|---|---|---|
| bias block and VDDL regulator in the deck against vref from the operating point | ss | v3_ss_full, v3_ss | 50.30 to 50.31 % both, VDDO 0.9963 V both, 81 s of ngspice against 33 s |
| settling: the figure against the same bench run to 30 ns and to 200 ns | ss | explore/two_ss, explore/long200_ss | 50.34 % at 30 ns, 50.35 % at 200 ns, against 50.30 to 50.31 % |
| the same | tt | explore/two_tt, explore/long200_tt | 50.43 % at 30 ns and at 200 ns |
| time step of 1.6, 2.4 and 3.2 ps (12 ns settling) | ss | explore/s16_ss, s24_ss, s32_ss | 50.248 to 50.263, 50.243 to 50.263, 50.245 to 50.260 % |
| drive of 0.35, 0.375 and 0.44 V a side (tank 0.67, 0.72 and 0.85 V differential peak) | ss | explore/amp0.35_ss, s32_ss, amp0.44_ss | 50.21 to 50.22, 50.24 to 50.26, 50.30 to 50.32 % |

The runs under explore/ are copies of the deck at stages of this change. two_ss and two_tt are the deck with both sizing passes at 5 ps and 30 ns of settling. long200_ss and long200_tt size the load in one pass and run at 1.6 ps, and VDDO still rose by about 0.1 mV in every 20 ns at their end. The step and drive comparisons size the load in one pass, settle for 12 ns and differ only in the value shown. The figure at ss lies 0.04 % under the 200 ns value, against a tenth of its margin to the specification's 53 % of 0.26 %.

The VCO's amplitude at the kept trim code is 0.738 to 0.781 V differential peak over tt, ss and ff (doc/notes/vco-amplitude-control.md), and a span from below the detector's 0.70 V to 0.85 V moves the duty cycle at ss by 0.09 %. The drive therefore stays fixed at 0.39 V a side, which gives 0.75 V on the loaded tank, rather than coming from a VCO run in every sample. The tank's common mode is VDDL from the operating point, and it reaches vcobuf only through the 74 fF coupling capacitors.

## Cost

Profiles of single runs, schematic, with `rusage` added to a copy of each deck. Both tt runs were made within four minutes of each other, with every core of the machine running ngspice, so the times compare. The ss runs were made at other times.

| run | devices | steps (iterations) | ngspice time | time a step | run folder (build/duty/) |
|---|---|---|---|---|---|
| before, tt | 95 MOS, 28 rppd, 8 MIM; 522 equations | 7702 (23054) | 24 s | 3.0 ms | before2_tt |
| before, ss | the same | 7702 (23040) | 39 s | 4.7 ms | before_ss |
| after, operating point, every corner | 96 MOS, 4 pnp, 61 rppd, 72 MIM | | 1 to 5 s | | mm3/\*/bias |
| after, duty deck, tt | 104 MOS, 36 rppd, 65 MIM; 665 equations | 6864 (21150) | 31 s | 3.9 ms | profile4_tt |
| after, duty deck, ss | the same | 6855 (20936) | 40 s | 5.2 ms | profile3_ss |
| after, duty deck, tt, second pass at 10 ps as committed | the same | 6374 (19989) | 43 s | 5.9 ms | profile5_tt |
| after, duty deck with `--full-bias`, ss | 200 MOS, 4 pnp, 97 rppd, 136 MIM; about 1420 equations | | 81 s | | v3_ss_full |

The steps are the two sizing passes (5 ns each, at 10 and 5 ps in all but the last of these profiles) and the measured run (16.9 ns at 3.2 ps). The last profile ran half an hour later, when the machine was busier, so only its counts compare: 490 fewer steps and 5 % fewer iterations. The regulator adds about 30 % to each step, and the coarser step of the measured run takes back most of it. The bias block costs about twice the rest of the deck in every step, which is why the sign-off takes vref from its operating point.

The 12 samples took 7.7 CPU-minutes at tt, 7.8 at ss and 9.0 at fs (build/duty/mm3, both ngspice runs of every sample, on the same loaded machine), against 4.8 to 6.5 CPU-minutes a corner for the earlier deck in the sign-off run of d0bd550.

At fs, seed 10, the first attempt of the duty deck stopped at an operating point after 18 s, and the runner's retry with a shunt of 10 Gohm on every node went through (mm3/fs_s10). That retry accounts for 0.3 of the 9.0 CPU-minutes at fs.
