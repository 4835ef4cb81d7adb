#!/usr/bin/env python3
import concurrent.futures
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import supply as supplybench  # noqa: E402
from model import budget as noise, fit as fitting, model as realmodel  # noqa: E402
from sim import ngspice, rtl  # noqa: E402


def model_bench(header, netlist, folder, jobs=None):
    params = fitting.fit(header, netlist, folder / "fit", jobs)
    print("# pump codes that centre each band's bandwidth at this corner: "
          + " ".join(str(code) for code in params["icp_table"]))
    params["icp_table"] = rtl.icp_table()
    print("# the model runs pll_ctrl's own table: " + " ".join(str(code) for code in params["icp_table"]))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    plot = ROOT / "doc" / "plots" / "phase_noise.png" if corner == "tt" and os.environ.get("HARCC6_PLOTS") else None
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        model_run = pool.submit(realmodel.run_model, params, folder / "model")
        supply_run = pool.submit(supplybench.supply_jitter, header, netlist, folder / "supply", params, jobs)
        noise_run = pool.submit(noise.budget, header, netlist, folder / "budget", params, jobs, plot=plot,
                                supply=supply_run.result)
        model_figures, noise_figures, supply_figures = model_run.result(), noise_run.result(), supply_run.result()

    print("# bw_mhz and pm_deg: the linear loop with the gains fitted at this corner, at the lock point of each"
          " reference in the model's sweep; bw_mhz is printed at both ends of the sweep")
    print(f"bw_mhz = {model_figures['bw_mhz_low']:.3f}")
    print(f"bw_mhz = {model_figures['bw_mhz_high']:.3f}")
    print(f"pm_deg = {model_figures['pm_deg']:.2f}")
    print("# lock_us and assert_failures: real-number model from reset over the reference sweep, both output modes")
    print(f"lock_us = {model_figures['lock_us']:.3f}")
    print(f"assert_failures = {int(model_figures['assert_failures'])}")
    print(f"model_cases = {int(model_figures['cases'])}")
    print("# jitter_ps and vco_fom_db: an estimate from ISF and .noise sensitivities, not a noise simulation")
    for name, value in sorted(noise_figures["sources"].items()):
        print(f"jitter_{name}_ps = {value:.4f}")
    loads = noise_figures["regulator_loads_a"]
    print(f"# pushing {noise_figures['pushing_hz_per_v'] / 1e6:.1f} MHz/V at 10 MHz and regulator loads besides the vco"
          f" of {loads['vddl_other'] * 1e3:.2f} mA (vddl) and {loads['vddo'] * 1e3:.2f} mA (vddo) from the supply"
          f" bench at this corner; varactor load {params['fit']['varactor_load_f'] * 1e12:.3f} pF on vtune at band"
          f" {params['fit']['varactor_load_point'][0]}, trim {params['fit']['varactor_load_point'][1]}, 0.6 V")
    print(f"jitter_ps = {noise_figures['jitter_ps']:.4f}")
    print(f"vco_pn_dbc_1mhz = {noise_figures['vco_pn_dbc_1mhz']:.2f}")
    print(f"vco_fom_db = {noise_figures['vco_fom_db']:.2f}")
    print("# supply_dj_ps: transistor supply bench, each path's sensitivity through the fitted loop; the blocks that"
          " a deck leaves out stand as their supply currents at this corner: vco"
          f" {params['fit']['vco_supply_a'] * 1e3:.2f} mA (model fit, band {params['fit']['vco_supply_band']}),"
          f" feedback divider {supply_figures['loads_a']['feedback_a'] * 1e3:.2f} mA, odiv and obuf"
          f" {supply_figures['loads_a']['output_a'] * 1e3:.2f} mA (loads run)")
    for name in ("vco", "feedback", "output", "bias"):
        print(f"dj_{name}_ps = {supply_figures[f'dj_{name}_ps']:.4f}")
    print(f"supply_dj_ps = {supply_figures['supply_dj_ps']:.4f}")
    summary = {"corner": corner, "params": params, "model": model_figures, "budget": noise_figures,
               "supply": supply_figures}
    (folder / "model_summary.json").write_text(json.dumps(summary, indent=1, default=str))
    return 0


def main():
    raise SystemExit(model_bench(ngspice.corner_header(), ngspice.corner_netlist(), ngspice.run_folder()))


if __name__ == "__main__":
    main()
