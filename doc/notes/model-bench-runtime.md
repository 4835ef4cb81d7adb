# Model bench: run time and inputs at the corner

benches/model_bench.py fits the real-number model at one corner (model/fit.py), then runs the model over the reference sweep, the phase-noise budget (model/budget.py) and the supply bench (benches/supply.py) side by side. Every figure comes from runs that the bench makes itself at that corner. No run is shared with another bench.

## Profile

The bench at ss on d9d7d64 (build/model/before_ss, a copy of that commit's tree, on this machine while other benches ran beside it) gave the sign-off run's figures to the last printed digit. The fit took 1425 s of ngspice CPU. The table gives each kind of run with its wall time, summed over the runs, which on this loaded machine is about 1.1 times their CPU time.

| runs | count | length | transistors | wall, s |
|---|---|---|---|---|
| supply bench, feedback and output paths | 2 | 125 ns at 5 ps | 288 | 732 |
| supply bench, VCO | 3 | 125 ns at 5 ps | 154 | 814 |
| tank points (measure_vco) | 9 | 16 to 25 ns at 3.6 ps | 173 | 804 |
| trim search | 3 | 32 ns | 173 | 306 |
| VCO start and code 0 | 2 | 26 and 32 ns | 173 | 164 |
| pkdet, pfd, cp, ldo, vtmon, lf | 6 | | 107, 134, 167, 104, 50, 14 | 317 |
| budget: settling, edges, reference and stepped-line restarts, pump, 16 held instants, lines, frozen edges | 33 | | 70 to 363 | 337 |
| budget: ISF kicks | 14 | 4 ns restarts at 2.5 ps | 173 | 220 |
| all | 72 | | | 3694 |

The supply bench is 42 % of the bench and the VCO runs of the fit another 35 %.

## Changes

- The tank is fitted on its own points. The trim search's point (band 8, 0.6 V) names the band nearest 6.0 GHz from a nominal band step of 0.8 % (0.79 % fitted at ss), and that band is run at 0.3, 0.4, 0.6, 0.8 and 0.9 V. One more band, two away on the side away from band 8 (both sides where the named band is next to band 8), is run at 0.6 V. The end bands and their estimate are no longer run, so the fit makes 6 or 7 tank runs instead of 9, in one step instead of two, and the five points of a band go to measure_vco in one call.
- The start run (top code) and the code 0 level run take sim/vco.py's light deck, whose bias block and regulators stand at their operating point at that code behind their output resistance and network. At ss against the full deck (build/model/light_ss against build/model/before_ss/fit): start amplitude 0.7903 against 0.7918 V, amp_tau_s 0.398 against 0.400 ns, start_s 0.708 ns in both, code 0 amplitude 0.2917 against 0.2920 V, in 25 to 27 s of wall time against 80 to 84 s.
- The ISF takes 7 kicks over half a period instead of 14 (14 points a period instead of 28).
- The supply bench's run lengths are unchanged (see below). A 12 ns loads run is added.

## Inputs at the corner

| input | was | now |
|---|---|---|
| VCO supply current in the path runs | 3.75 mA (tt, band 6, trim 28) | the fit's run at the named band, 0.6 V and the kept trim code |
| divider and odiv with obuf currents in the VCO runs, the path runs' start sinks | 1.14, 3.51, 0.34 and 1.36 mA (tt) | a 12 ns loads run of the path deck without ripple (buffers metered apart from the dividers), mean from 4 to 12 ns against the operating point |
| gain of the budget's VDDL share | 40 MHz/V (the architecture's limit) | the supply bench's vco_pushing_mhz_per_v, not VDDL's own pushing (Results below) |
| regulator loads of the budget's lines run | 2.2 mA on VDDL besides the VCO, 4.0 mA on VDDO | the loads run's feedback path and output path currents |
| varactor load on vtune in the filter fit | 0.15 pF (tt) | sim.vco.vtune_load at the named band, kept trim code and 0.6 V |
| pump bias in the PFD run | an ideal 25 µA | the bias block's ibcp |

The loads run itself starts its rails with the tt start sinks (0.34 and 1.36 mA). They carry only the first 2 ns, before the averaged window.

## Supply bench run length

The supply bench's runs were cut short offline, on the waveforms of build/model/before_ss/supply (build/model/truncate.py), to see what a shorter run would give. A shorter run moves the VCO share by far more than a tenth of any margin. The VCO share's fit already changes by 28 % (fit_spread_pct) when its drift polynomial gains an order at 125 ns, so it is not converged in shorter runs.

| run length, fit from | dj_vco_ps | dj_output_ps | supply_dj_ps |
|---|---|---|---|
| 125 ns, 40 ns (as run) | 1.473 | 1.511 | 3.411 |
| 115 ns, 40 ns | 1.363 | 1.505 | 3.286 |
| 105 ns, 40 ns | 1.208 | 1.489 | 3.098 |
| 105 ns, 30 ns | 1.353 | 1.455 | 3.201 |
| 100 ns, 30 ns | 1.352 | 1.383 | 3.096 |

Two other ways were checked on the same waveforms and dropped. The output path measured in one run against the clean drive's own grid, without the opposite polarity, gave 1.029 and 0.978 of the paired figure (+ and - run). The VCO share from two runs ((+, +) and (+, -), each against its own straight line) gave 1.13 of the paired figure, while the bias share agreed within 1e-6. A restart from a settled state does not shorten these runs either, because the fit must wait for the regulators' ring after the ripple's onset (20 to 40 ns), not for the VCO's start, and the two overlap already.

## Results

Schematic and model. before_ss is d9d7d64's tree, after_ss the tree of 9c523dc less the light start and level runs and with the supply bench's vtune fixture still taking 0.15 pF off c3 (the snapshot was taken before those two changes), fault_tt the same tree with tests/faults/lf_zero_resistor_width.patch. CPU is the user and system time of the whole command (ngspice, Verilator and Python) from /usr/bin/time; before_ss was not run under it, and its runs' summed wall time (61.6 minutes) stands beside after_ss's (47.4 minutes) instead.

| figure | before_ss | after_ss | tenth of the margin |
|---|---|---|---|
| bw_mhz, low and high end of the sweep | 2.192, 2.846 | 2.085, 3.013 | 0.069, 0.115 |
| pm_deg | 62.35 | 62.07 | 1.24 |
| lock_us | 12.735 | 13.508 | 0.73 |
| jitter_ps | 0.3735 | 1.3219 | 0.11 |
| vco_pn_dbc_1mhz, vco_fom_db | -106.40, -175.61 | -106.45, -175.65 | |
| supply_dj_ps (dj_vco, dj_feedback, dj_output, dj_bias) | 3.411 (1.473, 0.310, 1.511, 0.117) | 3.377 (1.433, 0.329, 1.510, 0.105) | over the limit |
| fit ngspice CPU | 1425 s | 754 s | |
| whole bench | | 48.0 CPU-minutes, 41 minutes of wall time | |

The bandwidth moved by more than a tenth of its margin. Refitting the tank on subsets of before_ss's own points gives 2.213 to 2.839 MHz for the new selection and 2.192 to 2.846 MHz for all of them, and the pump's gain with the bias block's ibcp (gain ratio 1.2451 against 1.2311 with the ideal 25 µA) gives 2.217 to 2.880 MHz. The rest comes from the tank points themselves: measure_vco's runs now give band 3 at 0.3 to 0.8 V 7 to 9e-4 higher than the full deck did, and at 0.9 V 1.4e-4 higher, which flattens the curve's top. With after_ss's points and everything else from before_ss the sweep gives 2.148 to 2.976 MHz.

lock_us rose by 0.77 µs, 0.5 µs of it the longer LDO state of pll_ctrl (d6f1c30).

jitter_ps rose because the VDDL share now takes the supply bench's vco_pushing_mhz_per_v (298 MHz/V at ss) instead of the 40 MHz/V limit: jitter_ldo_vddl_ps went from 0.176 to 1.281 ps, and every other source moved by less than 0.003 ps. That figure is the VCO's frequency modulation from a 10 MHz ripple on the regulators' supply, per volt of the ripple that reaches VDDL, and the budget applies it at every offset. It is not VDDL's own pushing, which is -22.6 MHz/V at DC (vco-pushing.md), rises with frequency and was not measured as a curve, so the share is neither an upper nor a lower bound at any offset.

The supply bench's loads at ss were 4.47 mA for the VCO (3.75 mA before), 0.97 mA for the divider (1.14 mA) and 6.01 mA for odiv with obuf (3.51 mA). dj_output moved by 0.001 ps and dj_vco by 0.04 ps, within the VCO fit's spread of 27 %.

The fault run at tt gave pm_deg 45.10 (bandwidth 1.610 to 2.025 MHz, r1 fitted at 7.04 kΩ), so the phase margin row fails there. Its jitter_ps was 1.58 ps, with the narrower loop.

At tt the bench on 9c523dc as committed (build/model/after_tt, with sim/vco.py of 8886712) took 65.6 CPU-minutes and 37 minutes of wall time: the supply bench 31.6 minutes of its runs' wall time (the two path runs each failed their first operating point and passed on the first retry), the trim search and tank points 15.8 (4 and 6 runs of the full length), the budget 9.6, the block runs 5.8, the light start and level runs 1.1 and the varactor load 0.8. The same bench with the later sim/vco.py (fault_tt) spent 4.0 minutes on the trim search and tank points. Against the sign-off run of d0bd550 at tt:

| figure | d0bd550 | after_tt |
|---|---|---|
| bw_mhz | 2.78 to 3.56 | 2.641 to 3.578 |
| pm_deg | 62.1 | 62.03 |
| lock_us | 11.2 | 11.688 |
| jitter_ps | 0.29 | 0.965 (vco_pushing_mhz_per_v 262.7, jitter_ldo_vddl_ps 0.932) |
| vco_fom_db | -178.1 | -178.18 |
| supply_dj_ps (dj_vco, dj_output) | 1.81 | 1.760 (0.668, 0.691) |

The loads at tt were 3.61 mA for the VCO, 1.16 mA for the divider and 6.88 mA for odiv with obuf.

The bench stays well above the 10 CPU-minutes a corner that the architecture allows. The supply bench alone is 26 to 32 minutes, and its runs cannot be shortened at the same accuracy (above).
