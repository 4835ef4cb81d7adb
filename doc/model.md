# Real-number model

The model wraps real-number SystemVerilog models of the analog blocks (model/sv/) around pll_ctrl (rtl/pll_ctrl.sv) in Verilator. Its parameters come from block simulations at the corner, made by model/fit.py, and are held in one JSON file.

## Parameter file

| key | fields | meaning |
|---|---|---|
| reference_hz, ratio | | nominal reference (250 MHz) and feedback ratio (24) |
| vco | l_h, c_fixed_f, c_lsb_f, c_var_f[4] | f = 1 / (2 pi sqrt(L (c_fixed + band c_lsb + c_var(vtune)))), with c_var = c0 + c1 v + c2 v^2 + c3 v^3 |
| vco | amp_v[32], amp_tau_s, start_s | settled differential peak amplitude at each trim code, amplitude time constant, start-up delay |
| pkdet | threshold_v, settle_s | amplitude at which amp_ok switches, settling after a vbm step |
| vtmon | vlo, vhi | vtune flags |
| cp | icp_unit_a, mismatch, icp_unit_dc_a, gain_ratio | Icp = icp_unit (code + 1), relative up/down mismatch. icp_unit_a is the pump's gain near lock: the settled unit current (icp_unit_dc_a) times the ratio of the PFD and pump's charge per unit phase error at ±10 ps to that at 0.5 to 1 ns (gain_ratio), because the pump's current overshoots in its first 100 to 200 ps |
| lf | r1, c1, c2, r3, c3 | loop filter, c3 including the varactors' vtune load |
| pfd | reset_s | reset delay |
| ldo | start_s | start-up to 98 % |
| icp_table | 16 codes | pump code for each band |

tests/cases/model_params_tt.json holds hand-written starting values at tt.

## Entry points

Each takes the signoff header and netlist text, a run folder and the number of ngspice runs it may keep in flight (every run takes a machine-wide core slot through sim/ngspice.py).

| function | returns |
|---|---|
| model/fit.py `fit(header, netlist, folder, jobs)` | the parameter file, also written to folder/params.json |
| model/model.py `run_model(params, folder)` | lock_us (worst over the reference sweep and both output modes), assert_failures, bw_mhz_low, bw_mhz_high, pm_deg (worst), cases |
| model/model.py `step_response(params, folder, step_s=50e-12, cycles=10, band=None)` | the feedback-minus-reference edge offset (s) in each of the ten reference cycles after a reference phase step applied in lock; a band given is written as a manual band code, so that the step is taken at the transistor run's operating point |
| model/budget.py `budget(header, netlist, folder, params, jobs, plot=None)` | jitter_ps (10 kHz to 50 MHz at the 3 GHz output), vco_fom_db, vco_pn_dbc_1mhz, sources (name to jitter in ps); an estimate |
| benches/supply.py `supply_jitter(header, netlist, folder, params, jobs)` | supply_dj_ps (peak to peak, through the loop) and dj_vco_ps, dj_feedback_ps, dj_output_ps, dj_bias_ps |
