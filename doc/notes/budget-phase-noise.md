# Jitter budget: phase noise by source

model/budget.py estimates the locked loop's phase noise by source and integrates it from 10 kHz to 50 MHz at the 3 GHz output. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure is an estimate from simulated sensitivities and device noise.

The VCO runs with the bias block, both regulators, both buffers and the peak detector at the band, vtune and trim code of lock taken from the model parameters. A 32 ns settling run saves every node. Each later run restarts from that state (`.ic` on every node, with a source in series with each coil inductor that holds the inductor's voltage through the operating point and drops to zero at once). Seven runs inject 4 fC into the tank over half a period and are compared with an unkicked restart, and the half-period symmetry gives the other half. The noise comes from .noise at 16 instants of the cycle, with every node of the VCO and its loads held at its voltage through a 1 MH inductor and the tank held by sources whose currents give the noise current into it. Harmonic n of the ISF times each device's noise envelope, with the device's PSD near n f0 (at the offset for n = 0), gives its phase noise.

| source | how it reaches the output |
|---|---|
| tank, main pair, auxiliary pair with its source resistor, tail and limiter, bank, gate and varactor bias resistors, loads | ISF and .noise at the 16 instants, then (1 - H) of the loop |
| varactor bias resistors, low frequency | noise at each varactor gate times Kvco times its share of the varactor width |
| vbv line | bias block's .noise on vbv, through the vbv-fed share of Kvco and the gate's RC |
| vbm and vba lines | bias block's .noise, times the frequency shift of a restarted run with the line stepped by 10 mV (and the gate nodes behind its resistors moved with it) |
| VDDL | regulator's .noise at the VCO's current plus the feedback path's, times the pushing. In the model bench both come from the supply bench at the corner (its vco_pushing_mhz_per_v at 10 MHz, which supply-jitter.md defines, and its loads run); a hand run of budget.py takes the parameters' pushing, else the 40 MHz/V limit, and 2.2 mA |
| pump | .noise of cp at vcp 0.6 V with up and dn on, scaled by the on-time fraction (pfd reset time times the reference) |
| R1, R3 | 4kTR through the filter's transfer to vtune |
| refbuf, pfd, feedback divider | each stage's noise current at its output crossing, integrated over its transition and divided by its charging current |

## Cause

Four versions did not work.

1. The bias lines' frequency gain was first taken from the small-signal admittance of each line into the tank at the held instants (its conductance and the charge it moves over the cycle). It gave -44 GHz/V for vbm at tt. At 100 kHz the held analysis lets the tail and the gate nodes follow the line, while within a cycle the tail and gate capacitors hold them.
2. The phase after a kick keeps moving for tens of nanoseconds after the tank's amplitude has recovered, because the amplitude limiter and the regulator respond slowly. An exponential fitted over 1 to 4 ns after the kick converged (3.8 ns) with the earlier regulator, but failed at its 20 ns bound once the regulator's output capacitance was doubled.
3. The edge stages were first held through inductors, like the VCO. High-impedance neighbours (dynamic nodes and keepers) then passed their low-frequency noise into the observed stage, and div2's output read 1.14 ps a reference edge. Holding the neighbours by sources brought it to 0.20 ps, but the vcobuf output then read 10.9 ps, because the source on the internal node of prediv's input mim shorted that capacitor's 55 mohm series resistor across the observed node.
4. The pushing was taken from a restarted run with VDDL stepped by 10 mV through a source at the regulator's output, with the tank, the centre tap and the vddl-fed varactor gates moved with it. It read 1.7, 77 and 90 MHz/V at tt, ss and ff over 5 to 10 ns, 172, 166 and 140 MHz/V over 14 to 24 ns, and 526 MHz/V at tt once the mim plates on those nets were moved as well. Two runs from the operating point at VDDL offsets of -25 and +25 mV gave 6 to 37 MHz/V at tt over four 4 ns windows from 24 to 40 ns, with the amplitude still ringing. Too many slow nodes follow VDDL (mim plates, the limiter's divider and its 12 ns coupling, the bias mirrors) for a restarted step to start near the new steady state.

## Fix

1. The vbm and vba gains come from two more restarted runs, each with its line stepped by 10 mV from the start and the gate nodes behind its resistors moved with it, measured from 5 to 10 ns against the reference run: -99 and -17 MHz/V at tt.
2. The ISF is the phase shift at 1 ns after each kick, from a line fitted over 1 to 3.5 ns. Two kicks at tt followed for 36 ns show that the slow part rings with the limiter's 12 ns period and dies out: the kick at the zero crossing read Gamma 1.028 at 1.5 ns, 1.074 at 6 ns and 1.052 from 25 ns on, and the kick near the peak read -0.119 at 1.5 ns, +0.104 at 6 ns and 0.000 from 25 ns on. The ISF is therefore within about 0.1 of its settled value at every phase, against an rms of 0.72. budget.json gives the fitted slope as the drift over 10 ns relative to the rms shift.
3. Every neighbour of an edge stage is held by a source, except the kit devices' own nodes (the mim's series-resistor node and the resistor's thermal node), which stay free: vcobuf output 45 fs, div2 output 199 fs at tt.
4. The VDDL share uses the pushing from the model parameters when they hold one (`vco.pushing_hz_per_v`), else the architecture's 40 MHz/V limit, which covers the 6 to 37 MHz/V of the runs from the operating point. The stepped vbm and vba runs are not affected in the same way: their nets reach only the gate resistors, and a 30 ns vbm step at ff read -174 MHz/V over 5 to 10 ns and -154 to -167 MHz/V from 10 to 30 ns.

## Results

Schematic, model/budget.py through sim/runbench.py with two ngspice runs at a time. tt uses tests/cases/model_params_tt.json. ss and ff use parameter files made from the VCO bench's band tables at those corners (build/noise/model_params_ss.json, model_params_ff.json), with the top trim code, because neither corner's trim search passes.

| figure | tt | ss | ff |
|---|---|---|---|
| band, trim code, vtune | 6, 24, 0.53 V | 4, 31, 0.61 V | 9, 31, 0.58 V |
| VCO in the runs | 6.006 GHz, 0.635 V, 3.68 mW | 5.981 GHz, 0.696 V, 4.27 mW | 6.000 GHz, 0.824 V, 3.52 mW |
| loop bandwidth, margin | 3.63 MHz, 60.6 deg | 3.57 MHz, 62.6 deg | 3.37 MHz, 62.8 deg |
| ISF rms (Gamma) | 0.75 | 0.72 | 0.71 |
| vbm, vba, vbv gain (MHz/V) | -99, -17, 88 | -154, -4, 88 | -171, -9, 83 |
| VCO phase noise at 1 MHz, 6 GHz | -109.4 dBc/Hz | -108.3 dBc/Hz | -111.5 dBc/Hz |
| VCO figure of merit | -179.3 dB | -177.6 dB | -181.6 dB |
| auxiliary pair's share of the VCO's phase noise at 1 MHz | 24 % | 13 % | 13 % |
| auxiliary pair's share of the jitter variance | 1.1 % | 0.6 % | 0.3 % |
| jitter, 10 kHz to 50 MHz at 3 GHz | 0.570 ps | 0.607 ps | 0.676 ps |
| ngspice CPU, wall | 191 s, 124 s | 227 s, 168 s | 274 s, 156 s |

The VCO figures cover its own devices (tank, pairs, tail and limiter, bank, varactors and their bias resistors, loads), not the bias lines or VDDL. The CPU time depends on the machine's load: the same tt run took 316 to 389 s while other benches shared the cores.

Jitter by source (ps rms at the 3 GHz output):

| source | tt | ss | ff |
|---|---|---|---|
| bias_vbv | 0.423 | 0.375 | 0.415 |
| bias_vbm | 0.221 | 0.372 | 0.459 |
| ldo_vddl (40 MHz/V) | 0.174 | 0.156 | 0.181 |
| pump | 0.160 | 0.122 | 0.137 |
| filter_r1 | 0.087 | 0.100 | 0.074 |
| bias_vba | 0.083 | 0.016 | 0.047 |
| dividers | 0.083 | 0.121 | 0.056 |
| vco_varactor_bias | 0.081 | 0.095 | 0.065 |
| filter_r3 | 0.062 | 0.072 | 0.053 |
| vco_aux_pair | 0.061 | 0.049 | 0.034 |
| vco_coil | 0.047 | 0.052 | 0.027 |
| vco_main_pair | 0.037 | 0.047 | 0.024 |
| pfd | 0.035 | 0.058 | 0.020 |
| reference | 0.019 | 0.027 | 0.014 |
| vco_tail | 0.010 | 0.017 | 0.036 |
| other vco groups (gate bias, bank, varactors, loads, mims) | 0.022 | 0.020 | 0.016 |

Jitter by allocation (ps rms):

| group | allocation | tt | ss | ff |
|---|---|---|---|---|
| VCO | 0.35 | 0.121 | 0.130 | 0.091 |
| PFD and pump | 0.45 | 0.163 | 0.136 | 0.138 |
| reference path | 0.35 | 0.019 | 0.027 | 0.014 |
| dividers | 0.25 | 0.083 | 0.121 | 0.056 |
| filter resistors | 0.15 | 0.107 | 0.123 | 0.091 |
| LDOs and bias | 0.2 | 0.515 | 0.550 | 0.647 |
| output path | 0.15 | not estimated | not estimated | not estimated |

The bias lines set the budget. vbv reaches a third of the varactor width with the full tuning gain (0.42 ps at tt), and vbm moves the frequency through the main pair's conduction and the amplitude (0.22 ps at tt, 0.46 ps at ff), so the LDOs and bias exceed their 0.2 ps at every corner while the total stays under 1.5 ps. The edge jitter a reference cycle is 70, 86, 95 and 260 fs at tt for the reference path, the up and down edges and the divider chain, which makes the reference path, PFD and dividers small after the loop's low-pass. The divider chain omits prediv's internal latches and the TSPC stages' internal nodes, since only each stage's output crossing is held.

## Run

build/noise/tt, ss and ff (`python3 sim/runbench.py --command "python3 model/budget.py --params FILE --folder ." --corner C --folder build/noise/C` with HARCC6_JOBS=2). The figures of the versions above are from build/noise/tt_first and tt_ownparams, scratch runs at tt (scratch/edges, edges3), the 36 ns kicks in scratch/long_kicks, the stepped VDDL runs in prev2_*, prev3_* and prev4_tt, the 30 ns steps at ff in scratch/long_steps_ff and the runs from the operating point in scratch/push_check_tt.
