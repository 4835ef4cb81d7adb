# Model: the pump's gain near lock

The model's pump delivers icp_unit (code + 1) for the width of each up or down pulse. model/fit.py now takes icp_unit from the PFD and pump together, as the charge per unit phase error near zero, and the loop bench compares the model's response to a 50 ps phase step with the transistor run's in the band that the transistor run locks in.

## Cause

The model's correction of the step was 40 to 80 % slower than the transistors' in the sign-off run of 1c9a733. Two faults in the comparison and one in the fit gave that.

The model's step run searched its own band. At tt it locked in band 7 at 0.79 V, where the varactor's slope is about half of that in band 6 at 0.57 V, where the transistor run locked.

The fit took icp_unit from the pump's settled currents (an operating point at each code). In lock, each pump pulse lasts the PFD's reset time plus the phase error, 200 to 270 ps, and the pump's current overshoots in its first 200 to 250 ps while its source nodes recharge. The charge that one more ps of phase error adds is therefore the current at the end of the pulse, not the settled one. benches/pfd_deadzone.sp shows this as gain_ratio, 1.17 at tt and 1.25 at ff at code 3. The extra charge does not scale with the code, so the ratio falls as the code rises: 1.44, 1.37, 1.31 and 1.20 at codes 1, 2, 3 and 7 at ff (build/lead/pfdcode_ff).

The real-number VCO carried the tank's cubic varactor fit up to 1.2 V. The fit's points span 0.3 to 0.9 V, and above about 0.95 V the cubic bends back, so the frequency fell as vtune rose. With the higher pump gain, the ff model overshot past 0.95 V after the loop closed and latched at the rail, and calibration failed.

## Fix

- model/model.py `step_response` takes the band and writes it as a manual band code after reset, and fails if the run ends in another band. The loop bench passes the band of its VCO fit.
- model/fit.py's PFD deck runs nine reference cycles, three at zero phase error for the reset overlap, then ±10 ps, 0.5 ns and 1 ns. icp_unit is the settled unit current times the ratio of the charge slope at ±10 ps to that between 0.5 and 1 ns, measured with the pump at code 2, the code that pll_ctrl's table gives every band. The parameter file keeps the settled unit and the ratio beside it.
- model/sv/vco.sv carries the varactor's capacitance on with its end slope outside 0.3 to 0.9 V, never rising with vtune.
- With the measured gain the model's bandwidth rose above the 4 MHz limit at tt in band 9 and at ff in bands 9 to 12 (4.06 and 4.69 MHz at code 3, from the sign-off run's fitted parameters with the new gain), so pll_ctrl's pump table now gives code 2 to every band. That gives 2.5 to 3.5 MHz at tt, 2.0 to 3.0 MHz at ss and 3.3 to 3.7 MHz at ff in the same calculation. Code 1 would take ss under 1.5 MHz, so code 2 is the only code that keeps every corner inside the limits.

## Results

step_err_pct, the largest difference between the two corrections over the ten cycles in per cent of the model's correction. Transistor runs from the loop bench by hand (schematic); the model step run again on their folders with the fit's pump gain (script in build/lead, not committed).

| corner | sign-off run of 1c9a733 | model in the transistor run's band, settled pump current | with the pump's gain near lock at code 3 | at code 2 | transistor run |
|---|---|---|---|---|---|
| tt | 80.3 % | 19.7 % | 7.6 % | 9.4 % | build/lead/loop4_tt |
| ss | 14.6 % | 15.6 % | 13.8 % | 9.4 % | build/lead/loop4_ss |
| ff | 40.1 % | 52.5 % | 20.0 % | 17.6 % | build/lead/loop5_ff (pump code 2) |

At ff the transistor loop still corrects faster than the model. In the transistor run the VCO runs 0.7 % faster at the precharge voltage than the VCO bench's fit says (6.032 against 5.990 GHz at 0.605 V, against 0.1 % at tt and 0.2 % at ss), so it locks lower on the varactor's curve, and its slope measured from the step and held runs is about 265 MHz/V against the fit's 235 MHz/V.

With the bias block's slow line filters (doc/notes/bias-noise.md), the sign-off run of a1e16e0 gave 11.3, 7.6 and 7.5 % at tt, ss and ff, the loop locking in bands 6, 3 and 9.
