# Bias line noise and filters

vbm, vba and vbv leave the bias block through single RC sections with corners of 27 to 53 kHz, well below the loop bandwidth, so the bandgap core's noise and vtop's noise reach the VCO only where the loop suppresses them. Each line has 20 to 29 pF to vss, which also holds it against the VCO's coupling of VDDL at 10 MHz. A slow filter cannot follow the trim search, so it is bypassed while hold is high.

| line | filter | corner | bypass while hold is high |
|---|---|---|---|
| vbm | XRFM 200 kohm, XCFM1 to XCFM4 29 pF | 27 kHz | trim buffer drives vbm from dac |
| vba | XRFA 150 kohm, XCFA1 and XCFA2 20 pF | 53 kHz | XMPA and XRHA (10 kohm) from vtop |
| vbv | XRFV 150 kohm, XCFV1 and XCFV2 20 pF | 53 kHz | XMPV and XRHV (10 kohm) from vtop |
| vref | XRREF with XCFR1, then XRVS 12 kohm with XCFR2 (8.5 pF each) | 1.6 and 0.8 MHz | XMN79 across XRVS |

hold is high while fast is high and for about 0.45 us after fast falls (XRH with XCH, 0.40 us at ff to 0.59 us at ss). pll_ctrl applies the final trim code, with its 2-LSB margin, on the same clock edge on which fast falls, so that code must settle on the buffer before the filter takes over. A start timer (XRU with XCU) also holds hold high for about 1.5 us after en, so that vref, vba and vbv charge through their bypasses during the LDO state.

The trim buffer is a five-transistor amplifier with a PMOS pair (XMB2, XMB3) on about 80 uA. While hold is high its output (XMB7, XMB8) and its sense input (XMB10, XMB11) both connect to vbm, so the loop closes at vbm and a code settles on the 29 pF within a trim step. While hold is low both switches are open, and a third switch (XMB12, XMB13) closes the buffer on its own output, so that it keeps following dac at its operating point. Its gain is only about 30, which leaves a systematic offset of about -30 mV per volt of vbm from 0.37 V (about +2.5 mV at code 10, -2 mV at code 19, -3 mV at code 24 and -6 mV at code 31, tt). vbm moves by this offset with the filter's 6 us time constant once hold has fallen.

## Cause

In the earlier block vbm, vba and vbv each left through two 80 ns sections (corners near 2 MHz), and only vbm's were bypassed, by fast. The model bench at tt gave 1.94 ps of integrated jitter, of which vbm gave 1.66 ps, vba 0.76 ps and vbv 0.53 ps. At 1 MHz, about 80 % of vbm's 116 nV/rtHz came from the bandgap core (XMP1, XMP2, XR1, the pnps) through the DAC mirrors and XRDAC, and 15 % from the two filter resistors (.noise of the budget's lines deck at tt, by device). vbm moves the VCO by -665 MHz/V, 2.7 times Kvco, so a filter with its corner near the loop bandwidth could not remove this.

The same lines carried most of the supply-induced jitter. At 10 MHz the VCO moved by 664 MHz per volt of the ripple that reached VDDL, with the ripple on the regulators' supply (benches/supply.py at tt; not VDDL's own pushing, which is -23 MHz/V at DC). With the bias block's supply quiet, vbm still rippled by 1.20 mV pp for 1.39 mV pp on VDDL, vba by 0.96 mV and vbv by 0.60 mV. The tank's common mode is VDDL, and each main-pair gate sees it through XC1 or XC2 (2.4 pF) against its 4 kohm gate resistor, while vbm's filter ended in 0.5 pF, 32 kohm at 10 MHz. vbm therefore followed VDDL at 0.86 of its ripple, which at -665 MHz/V gave 800 of the 920 kHz pp of modulation. vba and vbv were coupled in the same way through XC3, XC4 and XC7, XC8. The bias block's own share, 397 kHz pp, came mostly through vref: the mirror's supply ripple reached vref at -39 dB, and both regulators doubled it onto their outputs.

## Fix

1. vbm, vba and vbv got the single slow sections of the table.
2. A trim buffer drives vbm while hold is high, since the DAC's 12.9 kohm output would charge 29 pF with a 375 ns time constant.
3. vref got a second section. It also raised the regulators' own rejection at tt and ff (ldo-psrr.md).

Four versions of the buffer failed before this one (benches/bias_trim.sp):
1. Output straight on vbm: the idle pair with its floating tail well drew about 0.1 uA from vbm at 125 C, a 20 mV drop across XRFM at ss.
2. Output through a switch, sense on vbm, buffer turned off from a slow hold edge: it pulled vbm through the half-open switch, 0.34 LSB at tt and 0.48 LSB at ss once hold had fallen.
3. As 2 with the idle tail pulled to vss: the falling tail pulled vbm down through the pair's 1 pF of gate capacitance, 1.5 LSB.
4. Sense also through a switch, buffer turned off: the falling tail kicked dac by 0.57 V through XMB2's gate, and the floating sense node, pulled to -0.2 V, leaked into vbm through its switch, 0.57 LSB at ss.
The buffer now stays on, and hold switches within 0.1 ns after three inverter stages.

An ideal 50 pF on each line in a scratch copy took the VCO's modulation through VDDL from 922 to 543 kHz pp. What remains is inside the VCO, where the main-pair gates see VDDL through XC1 and XC2 even with vbm held.

## Results

benches/bias_trim.sp: the trim sequence drives fast high at 0.5 us, steps the code from 31 to 16 at 1.0 us and applies code 19 as fast falls at 1.4 us. Residuals are taken against a second bias instance held at that code. Runs build/biasnoise/trim12_CORNER.

| figure | tt | ss | ff |
|---|---|---|---|
| first step, residual 350 ns after it (LSB) | 0.00 | 0.27 | -0.09 |
| first step, residual 400 ns after it (LSB) | -0.03 | 0.13 | -0.09 |
| final code, 400 ns after fast falls (LSB) | -0.16 | -0.18 | -0.19 |
| hold after fast falls (ns) | 488 | 590 | 399 |
| largest move of vbm once hold has fallen (LSB) | 0.15 | 0.15 | 0.19 |
| vbm, vba from the supply at 10 MHz (dB) | -60.6, -57.3 | -58.7, -53.0 | -59.4, -53.6 |
| vref from the supply at 10 MHz (dB) | -48.2 | -53.1 | -43.4 |
| vref, vba, vbm settled after en (us) | 0.98, 1.10, 0.41 | 1.42, 1.84, 0.70 | 0.74, 0.78, 0.40 |
| bias supply current (uA) | 276 | 244 | 309 |

The earlier block gave -30.8 dB from dac to vbm and -43.0 dB from the supply to vba at 10 MHz (tt). One LSB is 12.9 mV. In the start-up rows fast rises 1.5 us after en, as pll_ctrl leaves its LDO state.

The trim buffer adds about 80 uA to the bias block's current (193 uA before, tt).

Jitter and supply-induced jitter are estimates, as the model bench makes them. At tt they come from the model bench itself (python3 benches/model_bench.py through sim/runbench.py, build/biasnoise/model_tt), run before the last start-up changes (XCU, XMB0 and XMN79) and the wire loads of hold, holdb, ob, vs and vrr, which move no operating point and no filter. At ss and ff they come from the bench's own budget and supply functions on this netlist, called from a scratch script with the parameter files of the earlier netlist's model runs (build/biasnoise/bs_ss and bs_ff2, before those wire loads). At ff the script set rshunt=1e10 in the supply bench's decks, since with its own 1e12 the path decks found no operating point on the current netlist, with the earlier bias block as well. The earlier figures are those model runs.

| figure | limit | earlier, tt | tt | earlier, ss | ss | earlier, ff | ff |
|---|---|---|---|---|---|---|---|
| jitter_ps | 1.5 | 1.94 | 0.38 | 1.92 | 0.42 | 1.52 | 0.27 |
| jitter of vbm, vba, vbv (ps) | | 1.66, 0.76, 0.53 | 0.02, 0.05, 0.06 | 1.59, 0.83, 0.53 | 0.00, 0.05, 0.06 | 1.32, 0.58, 0.38 | 0.03, 0.01, 0.04 |
| supply_dj_ps | 2 | 4.81 | 2.09 | 4.93 | 3.47 | 6.26 | 1.77 |
| dj_vco, dj_bias, dj_output, dj_feedback (ps) | | 2.67, 1.15, 0.85, 0.15 | 1.08, 0.20, 0.69, 0.11 | 2.79, 0.52, 1.40, 0.22 | 1.47, 0.12, 1.61, 0.27 | 3.11, 2.24, 0.71, 0.20 | 0.74, 0.44, 0.48, 0.12 |
| VCO through VDDL at 10 MHz (MHz/V) | | 664 | 425 | 576 | 307 | 813 | 371 |
| VDDL, VDDO rejection in the supply bench (dB) | | -23.2, -25.6 | -27.0, -27.3 | -21.4, -22.9 | -21.6, -21.7 | -23.9, -26.0 | -29.6, -29.5 |

The budget takes the VCO's gain to vbm from a run with vbm stepped by 10 mV between the bias block and the VCO. With 29 pF on the bias side that run now gives +163 MHz/V at tt, -22 MHz/V at ss and +321 MHz/V at ff, against -665, -486 and -858 MHz/V before, when the bias side of the line had 0.5 pF. The cause of the change was not analysed. With the earlier gain the same spectra give 0.10 ps for vbm at tt, and the total stays near 0.39 ps (scratch script, build/biasnoise/noise_r9_tt).

The VCO bench's trim search at tt now leaves code 16 undecided: its amplitude changes from 0.725 to 0.711 V between the last two 6 ns windows, just over the 2 % that the bench accepts, where the earlier block gave 0.720 and 0.708 V (build/biasnoise/vcochk_new_tt and vcochk_base_tt, before the last start-up changes). With vbm held on 29 pF it no longer dips by 2 mV during the 32 ns run. At twice the length code 16 settles at 0.712 V and passes, so the kept code stays 18 as with the earlier block (build/biasnoise/vcolong_tt). The starts with no kick are unchanged (5.0 ns to 0.433 V at code 0, 2.0 ns to 0.843 V at code 31). The model bench's fit takes the top code when the search fails, which moved its tt lock point to band 4 and its supply run to 6.09 GHz. In a supply run at band 6 and 6.03 GHz, with the parameters of the earlier tt model run, the VCO moved by 247 MHz/V of VDDL and dj_vco was 0.63 ps and dj_bias 0.24 ps (build/biasnoise/sup_r8_tt, the three VCO runs of benches/supply.py, vba and vbv then at 10 pF).

The supply limit of 2 ps is met at ff and still missed at tt and ss. What remains is the regulators' own rejection (-21.6 dB at ss), the VCO's own sensitivity to VDDL through its gate capacitors, and the output path through VDDO.
