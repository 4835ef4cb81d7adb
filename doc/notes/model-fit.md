# Model parameter fit

model/fit.py measures every parameter of the loop model at one corner and writes them to params.json in the run folder. Each parameter comes from a transistor run on the corner's header and leaf cells, so a change to a block's netlist moves it. The runs share the fit's jobs through one set of slots, so that no more than jobs simulations are in flight, and each run also takes a machine-wide core slot through sim/ngspice.py. The command line entry reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, takes its folder relative to $SIGNOFF_DIR and prints every parameter as `name = number`:

    python3 sim/runbench.py --command "python3 model/fit.py --folder ." --corner tt --folder build/fit/tt

## Runs and parameters

| parameter | run | derivation |
|---|---|---|
| vco c_fixed_f, c_lsb_f, c_var_f | measure_vco of sim/vco.py: the trim search's point (band 8 at 0.6 V), the band that it names for 6.0 GHz (a nominal band step of 0.8 %) at 0.3, 0.4, 0.6, 0.8 and 0.9 V, and a band two away from that one at 0.6 V, on the side away from band 8 (both sides where the named band is next to band 8). Until the run store was removed the points were the loop bench's (bands 0 and 15 at 0.6 V, the band that these two name at five points and its neighbours), and until c98bd56 bands 0, 5, 10 and 15 at three of 0.3, 0.45, 0.6, 0.75 and 0.9 V each | least squares of 1/(L (2πf)²) against band and a cubic in vtune, with L = 1.0 nH. The cubic's constant is set so that c_var is zero at 0.9 V. The fit fails if any point is missed by more than 0.2 % in frequency |
| vco amp_v | the trim search's settled runs, plus a 32 ns run at code 0 from the bench's 2 mA kick | linear between the measured codes, held beyond them. A run whose amplitude is still moving is left out and named in a comment line |
| vco amp_tau_s, start_s | one 26 ns run at the top code from a 0.1 mA, 60 ps kick (about 6 fC) | the envelope a (1 - exp(-(t - start)/τ)) through the measured envelope at 10 % and 90 % of its settled value |
| pkdet threshold_v, settle_s | pkdet with the bias block, from a 6 GHz tank stand-in through 200 Ω a side: a step from 0 to 0.8 V, a step down to 0.62 V, then a ramp to 0.74 V and back at 1 V/µs | threshold at the middle of the rising and falling trips of amp_ok (hysteresis_v beside it). settle_s is the longest of the two amp_ok delays and the two hold node settling times (5 mV) |
| vtmon vlo, vhi | vtmon with the bias block, ramps of 5 mV/µs through each threshold from 6 kΩ | middle of each flag's two trips |
| cp icp_unit_a, mismatch | operating points of the pump with the bias block's ibcp, vcp held at 0.6 V, up alone and down alone at every code | unit current through the origin over the eight codes (the fit fails beyond 15 % from linear), and 2 (up - down)/(up + down) at code 3 |
| lf r1, c1, c2, r3, c3 | AC of lf.sp with vtmon and the varactors' load on vtune (sim.vco.vtune_load at the named band, the kept trim code and 0.6 V, at the corner), pre low, 1 A into vcp, 10 kHz to 300 MHz | the pole R3·C3 from the transfer to vtune, then C1, C2 and C3 by linear least squares of the admittance at vcp for each zero time constant, searched over. c3 holds the varactor load, wire and vtmon. The fit fails beyond 2 % |
| pfd reset_s | pfd loaded by the pump at code 2, biased from the bias block's ibcp, both inputs from identical sources with 60 ps edges through 100 Ω, nine reference cycles | shortest time with up and dn both above VDD/2, after the first cycle |
| ldo start_s | bias and both regulators from en, 1 mA on VDDL and 5 mA on VDDO | from en at VDD/2 until both outputs stay within 2 % of their final values |
| icp_table | the fitted tank, filter and pump unit through model/loopfilter.py | see below |

A band's lock point is where the fitted tank gives 6.0 GHz inside 0.4 to 0.8 V, and the window's middle (0.6 V, where the band search leaves vtune) for a band that does not reach 6.0 GHz there. For each code from 0 to 7 (Icp = icp_unit (code + 1)) the loop is solved at the lock point's Kvco and at nine Kvco values from 0.4 to 0.8 V. Among the codes that keep 1.5 to 4 MHz and at least 50° at all nine, the one nearest 2.5 MHz at the lock point is taken. A band where no code holds gets the code that misses by the smallest fraction and is listed in icp_misses.

When the trim search fails, the tank is fitted at the top code and amp_v comes from runs at codes 0, 16, 24 and 31, each 32 ns from the 2 mA kick.

At a sign-off corner the trim search usually ends after its first round (doc/notes/vco-bench-runtime.md), so amp_v is linear between code 0, the lowest passing code and the code below it, the kept code, and the top code from the 26 ns start run. The search over the whole range also measured codes between those and the top code itself, which moved amp_v at tt by at most 0.4 % (code 17) and the top code by 0.4 % (0.8394 V from the start run against 0.8425 V from a trim run).

On the model bench at tt (`python3 benches/model_bench.py`, build/citime/model_tt_after, against the sign-off run of 1c9a733) the trim search took 3 runs instead of 5, and one tank point (band 5 at 0.45 V) moved by 44 kHz because its run now pauses one time step past 22 ns. bw_mhz went from 3.219 to 3.218 MHz at the high end of the sweep, jitter_ps from 1.8989 to 1.8995 ps and supply_dj_ps from 4.8581 to 4.8579 ps. pm_deg (61.37°), lock_us (13.020 µs), assert_failures (0) and vco_fom_db (-176.87 dB) did not move.

## Cause

The first overlap measurement of the PFD took the product of up and dn as a logic signal. Its edges fell on the 2 ps time steps, so it read 198.0 ps. The overlap is now the intersection of the up and dn pulses, each timed by interpolation at VDD/2 (197.7 ps on the same run).

Bands that do not reach 6.0 GHz inside the lock window first took the Kvco at the nearer end of the window. At tt, bands 0 to 5 were chosen on the steepest slope and bands 8 to 15 on the flattest. They now take the window's middle.

At ss, a band with no holding code first got the code nearest 2.5 MHz at its lock point. Band 10 then got code 2, which drops to 1.17 MHz at 0.8 V, while code 3 reaches 1.499 MHz there. Such bands now take the code with the smallest shortfall.

The first run at ff stopped with "fit stopped after a failed run", which hid the cause. The code 24 amplitude at ff was still ringing between 0.27 and 1.06 V at 32 ns. The fit now raises the first failure, and an amplitude that is still moving is left out of amp_v with a comment line, since the run cannot give its settled value.

The command line first took `--folder .` as the repository root, because runbench starts a command bench there. The folder is now relative to $SIGNOFF_DIR.

## Results

Schematic, from the fit runs in build/fit/tt2, ss2 and ff2 (each folder holds the header and cells it ran on). The pump and PFD cells changed while these runs were made, and ff2 ran on the pump before its dummy amplifier's bias was raised (XM74, XM79), so its cp and pfd rows are from that version.

| parameter | tt | ss | ff |
|---|---|---|---|
| trim code used | 30 | 31, search failed | 31, search failed |
| c_fixed_f | 627.4 fF | 652.2 fF | 607.7 fF |
| c_lsb_f | 10.42 fF | 11.69 fF | 9.16 fF |
| c_var_f (c0, c1, c2, c3) | 18.8 fF, 107.5 fF/V, -306.9 fF/V², 182.6 fF/V³ | 9.1, 161.6, -405.0, 238.0 | 22.3, 82.5, -248.4, 143.5 |
| worst tank point | 0.074 % | 0.089 % | 0.066 % |
| amplitude at codes 0, 26, 27, 28, 31 | 0, 0.681, 0.698, 0.713, 0.749 V | 0 at 0, 16 and 24, 0.630 V at 31 | 0 at 0 and 16, 0.827 V at 31, 24 still moving |
| amp_tau_s, start_s | 0.696 ns, 1.244 ns | 0.947 ns, 1.511 ns | 0.681 ns, 1.230 ns |
| pkdet threshold, hysteresis, settle | 0.6753 V, 32.7 mV, 16.4 ns | 0.6707 V, 40.5 mV, 21.4 ns | 0.6711 V, 27.7 mV, 12.4 ns |
| vtmon vlo, vhi | 0.4001, 0.8002 V | 0.3971, 0.7943 V | 0.4020, 0.8041 V |
| icp_unit_a, mismatch at code 3 | 25.62 µA, +0.055 % | 22.29 µA, +0.044 % | 29.53 µA, +0.127 % |
| r1, c1, c2 | 14.00 kΩ, 25.01 pF, 1.037 pF | 15.69 kΩ, 27.51 pF, 1.138 pF | 12.49 kΩ, 22.51 pF, 0.937 pF |
| r3, c3 | 5.99 kΩ, 0.368 pF | 6.70 kΩ, 0.389 pF | 5.36 kΩ, 0.348 pF |
| pfd reset_s | 260.6 ps | 372.6 ps | 194.5 ps |
| ldo start_s | 0.989 µs | 1.426 µs | 0.749 µs |
| icp_table, bands 0 to 15 | 2 2 2 2 2 2 2 3 2 3 3 3 3 3 3 3 | 2 3 3 3 3 3 3 3 3 3 3 3 4 4 4 4 | 1 1 1 1 1 2 2 2 2 2 3 2 2 2 2 2 |
| bands that miss | none | 0, 1, 2, 11, 12 | none |
| ngspice CPU, wall | 695 s, 751 s (one run at a time) | 618 s, 633 s (one) | 1483 s, 859 s (two) |

A repeat at tt with two runs at a time (build/fit/tt3, on later cells of the output path) gave the same figures, with the PFD overlap at 260.4 ps, in 609 s of ngspice CPU and 370 s of wall time.

The misses at ss are small: the Kvco of each band falls by a factor of 2.2 from 0.4 to 0.8 V, against the factor 2.67 that 1.5 to 4 MHz allows, and the 25 µA code steps do not always land inside. Band 0 reaches 1.46 to 3.21 MHz at code 2, bands 1 and 2 reach 4.18 and 4.07 MHz at code 3, band 11 1.48 MHz at code 3 and band 12 4.03 MHz at code 4, each with at least 59.5°.

Halving R1 in a copy of the tt cells (l = 27.1 µm) gives r1 = 7.03 kΩ with the other four values unchanged within 0.2 % (build/fit/lfcheck). Between the runs in build/fit/tt and tt2 the pump's dummy amplifier grew, and the PFD overlap at tt moved from 197.7 to 260.6 ps.

More than 90 % of the CPU time is in the VCO runs of benches/vco.py: five trim runs of 32 ns and thirteen frequency runs of 22 ns at tt. At ff six trim runs and the top code's repeat at 64 ns preceded the failed search, and all twelve frequency runs were repeated at 32 ns because their amplitude was still moving. The block runs take about 90 s together (pkdet 50 to 60 s, pfd 18 s, ldo 8 to 13 s, vtmon 5 s, cp 4 s, lf 1 s). The fit stays above its 6 CPU-minute allowance at every corner until the VCO runs get shorter. Fitting nine tank points instead of thirteen would save about a quarter of the VCO time, but on the tt points it moves the fitted Kvco by up to 7 %, so thirteen are kept.

The code 0 runs show that the tank does not oscillate at the lowest trim codes: at tt the amplitude after the 2 mA kick falls below 2 mV within 6 ns, and codes 16 and 24 at ss and code 16 at ff also die out.

## Tank points shared with the loop bench

The tank fit now takes the loop bench's points (the end bands at 0.6 V, the band that they name at five tuning voltages and its neighbours at 0.6 V) instead of bands 0, 5, 10 and 15 at three voltages each, so that the run store makes them once a corner (doc/notes/simulation-store.md). The model bench by hand at each corner on c98bd56's netlists with this change (build/lead/model_tt, model_ss and model_ff) against the sign-off run of a1e16e0:

| figure | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| bw_mhz over the sweep | 2.68 to 3.69, 2.78 to 3.56 | 1.75 to 3.14, 2.19 to 2.85 | 3.45 to 3.93, 3.13 to 3.80 |
| pm_deg | 61.9, 62.1 | 61.9, 62.4 | 62.2, 62.2 |
| lock_us | 11.2, 11.2 | 11.8, 12.7 | 11.2, 11.2 |
| jitter_ps | 0.29, 0.29 | 0.37, 0.37 | 0.25, 0.25 |
| supply_dj_ps | 1.83, 1.81 | 3.47, 3.41 | 1.78, 1.61 |

The bandwidth moves most: the spread grid fitted one cubic in vtune to points from four bands, and the band nearest the target (6 at tt, 3 at ss, 9 at ff) now sets it with five points of its own, the same runs from which the loop bench takes its Kvco at lock (246, 214 and 235 MHz/V in the sign-off run of a1e16e0), so the model's slope near lock now rests on runs in that band rather than on a cubic shared with bands 0 to 15.
