# Bias reference accuracy

The regulators' output accuracy rests on vref. The first cut varied from 0.4969 V (ss) to 0.5060 V (ff), which with the regulator's own spread left no margin against +/- 2 %.

Three causes were found:
1. The bandgap's PTAT share was too small, so vref fell by 0.7 % from -40 to 125 C (tt) and the process shift added to it at ss. XR1 went from 110.3 um to 100 um.
2. Mirrors of different geometry (1u/2u against 2u/4u) changed their ratio by up to 2 % between corners, although W/L was equal. Every pg mirror now uses the same 2u/4u unit, and the reference resistor has the same 1 um width as the core resistors. A 2 um wide reference resistor had shifted vref by 1 % between corners through its contact share.
3. The core amplifier's offset adds to the 54 mV PTAT voltage and moves vref by about 7 mV per mV. A 4u/1u pair gave 2 % of vref (sigma) under the mismatch models. The pair is now 40u/4u with 48u/4u loads.

Result: vref is 0.4986 to 0.5006 V at tt, ss and ff, 0.4987 to 0.5028 V with the crossings and the temperature ends (benches/bias_trim.sp). Under the fixed-seed mismatch models at tt (30 seeds) vref has a sigma of 3.4 mV (0.7 %), mostly from the mirrors and the amplifier. Meeting +/- 2 % at the regulator output at three sigma would need a trim or a core about four times larger.

Runs: scratch DC decks over seven corner and temperature cases, 12 to 30 seed mismatch runs (mos_tt_mismatch, res_typ_mismatch, hbt_typ_mismatch) at tt.
