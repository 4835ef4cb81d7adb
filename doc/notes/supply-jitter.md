# Supply-induced deterministic jitter

benches/supply.py puts a 20 mV peak-to-peak, 10 MHz ripple on the 1.2 V supply and gives the deterministic jitter at the output, peak to peak, for each of four paths and in total. `supply_jitter(header, netlist, folder, params, jobs)` is the model bench's entry, and `python3 benches/supply.py --params FILE --folder DIR` runs it alone on $SIGNOFF_HEADER and $SIGNOFF_NETLIST (`--trim` sets another VCO trim code). A path that cannot be measured, for example an output path that gives no output, stops the bench with SupplyError after the other paths' figures are printed, and supply_dj_ps is then not given.

## Paths

| path | modulated quantity | reaches the output through |
|---|---|---|
| vco | VCO frequency, through the regulators' supply: VDDL, and in these runs also VDDO, ldo_en and the band bits | the loop's high pass, 1 / (1 + G) |
| bias | VCO frequency, through vbm, vba, vbv (and vref into both regulators) | the loop's high pass |
| feedback | delay of vcobuf, prediv, div2, div3 (VDDL) and lvlsh (1.2 V) | the loop's low pass, -G / (1 + G) |
| output | delay of vcobuf, odiv and obuf into 150 fF (VDDO) | directly |

G is the open-loop gain of model/loopfilter.py at 10 MHz, built from the parameter file: the lock band is the one whose lock vtune lies nearest 0.6 V, Kvco is the slope of the fitted tuning curve there, Icp comes from the band's pump code, and the filter is lf (r1, c1, c2, r3, c3, where c3 already holds the varactor load). The trim code is the lowest whose amplitude in the file clears the detector threshold, plus two, as the logic's TRIM sets it, or 31 when none does.

Each path's modulation is a complex amplitude referred to the ripple, so the bench prints two totals. supply_dj_ps is the sum of the four peak-to-peak figures, as if every path met the ripple in its worst phase, and this is the figure held against the 2 ps limit. supply_dj_phased_ps adds the paths with the phases that the runs show.

## Runs

Every figure is half the difference between two runs with the ripple in opposite polarities. That takes off the start-up of the VCO and the dividers, which moves the frequency by megahertz in the first 20 ns, and every even-order term.

| run | circuit | ripple |
|---|---|---|
| vco_pp, vco_mm | bias block, both regulators, VCO with its tank and vtune fixture (r3 with c3 less the varactor load), vcobuf on each rail with the divider and odiv clock inputs as 20 fF, resistors for the current of the divider and of odiv with obuf, from the loads run | both supplies +, both - |
| vco_pm | the same | regulators +, bias block - |
| path_p, path_m | bias block, both regulators, a resistor for the VCO's current (the model fit's VCO run at the named band and the kept trim code), a clean 6.0 GHz tank-like drive (0.4 V a side through 200 ohm into 1 nH), the whole feedback divider into 5 fF and the whole output path (divide by 2) into 150 fF | +, - |

The bias block has a supply of its own in the VCO runs, so (vco_pp less vco_pm) is its share and (vco_pm less vco_mm) the regulators'. The load currents are measured at the corner. A 12 ns loads run of the path deck without ripple, with each vcobuf metered apart from the divider behind it, gives the divider's and odiv's clocked currents (mean from 4 to 12 ns) and each path's clocked less static current. The path runs start the regulators at the clocked load with a sink that carries that difference for the first 2 ns, because a regulator takes 200 to 400 ns to recover from that step. The loads run itself starts with the tt sinks (0.34 mA on VDDL, 1.36 mA on VDDO). What the sink misses at another corner or with another odiv recovers in the same way in both polarities and cancels in the difference. lvlsh, on the 1.2 V supply, belongs to the feedback path; its share is the difference between the shifts of fb and of div3's output.

The ripple is a cosine whose amplitude ramps in over 10 ns, from an operating point at the supply's mean. The regulators still ring for 20 to 40 ns after the ramp (1.3 mV at 20 ns against a steady 0.6 mV peak, longest at ss). A complex amplitude, with a straight line for drift, is therefore fitted to the edge shifts from 40 to 125 ns: the VCO's rising tank crossings (about 500), the feedback edges (21) and the output's rising edges (255). Whole input periods are taken off the path runs' shifts, since a divider may start on another input edge in each run. fit_spread_pct gives the largest change of a fitted amplitude when the polynomial gains an order. The time step is 5 ps (33 steps a VCO cycle) in every run. The two polarities see the same step errors, which cancel in the difference.

## Cause and fix of the first versions

A first version started the ripple as a sine from the supply's mean and fitted from 25 ns on. Its first half cycle has a net area, which starts the regulator's 1.3 MHz integrator and the bias block's filters (below 1 MHz). Their slow decay then set most of the fit, and the figures changed by a factor of up to 5 with the order of the drift polynomial. A cosine leaves those poles almost unexcited, and the amplitudes now agree within the spread given in the results.

A second version measured the delay paths in 30 to 45 ns runs and took their slope against the rail in the same run, to save CPU time. The output path's delay (with the earlier odiv) followed VDDO with several ns of lag, as odiv's bias nodes are RC filtered from VDDO, so the slope came out with the wrong sign (+0.29 ps/mV). A third version ran each delay path once and took the clean clock's own grid as reference. The regulator's recovery from the path's start-up then drifted the rail by a few mV over the run and made the fit depend on the polynomial's order (0.96 against 5.1 ps for the output path). Both were replaced by the paired runs above.

While building the path deck, the earlier odiv on the regulator's VDDO left divide-by-2 for a divide-by-4 pattern with gaps. The cause and the fix (17 pF straight on the regulator's output) are in ldo-compensation.md.

## Results

Schematic, benches/supply.py through sim/runbench.py on the blocks of the working tree at 04:23 (odiv and obuf as rebuilt at 04:10). At tt the parameters are tests/cases/model_params_tt.json. At ss and ff they are the model fit's own files for those corners (copied to build/supply/model_params_ss.json and model_params_ff.json), so each corner runs its own lock band, Kvco, pump current and trim code.

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| supply_dj_ps, worst phase | 2 ps | 2.08 | 3.06 | 2.35 |
| supply_dj_phased_ps | | 1.17 | 1.74 | 0.80 |
| dj_vco_ps | 0.27 | 0.78 | 1.18 | 0.77 |
| dj_feedback_ps | 0.22 | 0.21 | 0.34 | 0.16 |
| dj_bias_ps | 0.2 | 0.26 | 0.21 | 0.74 |
| dj_output_ps | 1.1 | 0.83 | 1.33 | 0.68 |
| lock band, vtune, Kvco, Icp | | 6, 0.530 V, 264 MHz/V, 100 uA | 4, 0.672 V, 253 MHz/V, 89 uA | 9, 0.599 V, 258 MHz/V, 89 uA |
| trim code, VCO frequency, amplitude | | 24, 6.012 GHz, 0.64 V | 31, 6.001 GHz, 0.71 V | 31, 5.968 GHz, 0.90 V |
| \|1 / (1 + G)\|, \|G / (1 + G)\| at 10 MHz | | 1.137, 0.159 | 1.125, 0.140 | 1.108, 0.141 |
| VDDL ripple in the VCO runs, mV pp (rejection) | | 1.39 (-23.2 dB) | 1.72 (-21.3 dB) | 1.29 (-23.8 dB) |
| VDDO ripple in the path runs, mV pp (rejection) | | 1.05 (-25.6 dB) | 1.41 (-23.0 dB) | 1.01 (-26.0 dB) |
| VCO modulation from the regulators' supply, kHz pp (MHz per V of the VDDL ripple) | | 259 (186) | 396 (230) | 260 (202) |
| vbm, vba, vbv ripple, uV pp | | 388, 227, 211 | 256, 200, 141 | 572, 466, 277 |
| feedback delay modulation before the loop, ps pp | | 1.30 | 2.40 | 1.12 |
| lvlsh's share of it, ps pp (lvlsh delay) | | 0.24 (86 ps) | 0.76 (111 ps) | 0.13 (69 ps) |
| obuf delay, odiv's output to the 150 fF load | | 213 ps | 263 ps | 172 ps |
| fit_spread_pct | | 10.9 | 11.1 | 45.3 (vco) |
| ngspice CPU (wall, two runs at a time) | 360 s | 528 s (314 s) | 582 s (342 s) | 771 s (447 s) |

Runs: build/supply/run_tt, run_ss and run_ff.

The limit of 2 ps is missed at every corner. At ff the VCO's amplitude loop has not settled by 40 ns (top trim code, 0.90 V), the two polarities do not cancel its wander, and the VCO and bias figures there move by up to 45 % with the fit's order, so they are known only to about that. The bias block also passes more ripple to vbm and vba at ff (572 and 466 uV pp), and the bias path reaches 0.74 ps there. The VCO path is 2.9 times its budget at tt and 4.4 times at ss. At 10 MHz the VCO moves by 186 to 230 MHz per volt of the ripple that reaches VDDL. That figure (vco_pushing_mhz_per_v) is the VCO's frequency modulation from the ripple on the regulators' supply, which in the VCO runs also moves VDDO, ldo_en and the band bits, divided by the ripple on VDDL alone; it is not VDDL's own pushing. The model bench's jitter estimate takes it as the gain of its VDDL share at every offset, so that share is neither an upper nor a lower bound. VDDL's own pushing is -22.6 MHz/V at DC (vco-pushing.md) and rises with frequency; it was not measured as a curve. The DC figure rests on two thirds of the varactor width taking its gate bias from VDDL through 30 kohm, and that branch's pole near 13 MHz leaves the cancellation well out of phase at 10 MHz. The output path is within its budget at tt and 0.23 ps over it at ss, where obuf alone takes 263 ps. The output path moves by 0.79 (tt) and 0.94 ps (ss) per mV of VDDO, about twice what obuf's delay at 1.8 % per 10 mV accounts for, so odiv's resistor-loaded stages and its first CMOS stage carry about half of it. The feedback path is at its budget at tt and 0.12 ps over at ss, where lvlsh on the 1.2 V supply gives a third of the delay modulation. The bias lines are 0.01 to 0.06 ps over their budget at tt and ss.

## Run time

Each corner makes five runs. The two path runs take 140 to 180 s of CPU each and the three VCO runs 80 to 130 s each, depending on the machine's load, for 9 to 13 CPU-minutes a corner and 5 to 7.5 minutes of wall time with two runs at a time. This is over the 6 CPU-minutes a corner that the model bench allows for it. With the earlier odiv (206 devices) the path runs took 260 to 280 s each.
