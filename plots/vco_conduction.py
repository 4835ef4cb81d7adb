#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import vco as vcobench  # noqa: E402
from sim import ngspice  # noqa: E402

CELLS = ["bias", "ldo", "vco", "coil", "vcobuf", "pkdet"]
DEVICES = ["xm1", "xm2", "xm3", "xm4"]


def typical_header(folder):
    models = ngspice.pdk_root() / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models / 'cornerMOSlv.lib'} mos_tt", f".lib {models / 'cornerRES.lib'} res_typ",
             f".lib {models / 'cornerCAP.lib'} cap_typ", f".lib {models / 'cornerHBT.lib'} hbt_typ",
             ".temp 27", ".param vdd=1.2"]
    path = folder / "header_tt.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def block_netlist(folder):
    path = folder / "netlist.sp"
    path.write_text("\n".join((ROOT / "blocks" / f"{cell}.sp").read_text() for cell in CELLS))
    return path


def cycle_average(t, values, period):
    edges = np.arange(t[0], t[-1] - period, period)
    centres, means = [], []
    for start in edges:
        inside = (t >= start) & (t < start + period)
        centres.append(start + period / 2)
        means.append(np.trapezoid(values[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return np.array(centres), np.array(means)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--trim", type=int, default=20)
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--kick", type=float, default=0.2e-3, help="start-up kick in A, small so the growth shows")
    parser.add_argument("--stop", type=float, default=40e-9)
    parser.add_argument("--netlist", type=Path, help="cell netlist, default the blocks in this tree")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "vco_conduction")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "vco_conduction.png")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    args.folder.mkdir(parents=True, exist_ok=True)
    header = typical_header(args.folder)
    netlist = args.netlist or block_netlist(args.folder)
    probes = " ".join(f"@n.xvco.{device}.nsg13_lv_nmos[ids]" for device in DEVICES)
    # channel currents of the osdi devices are only recorded when they are named in .save
    deck = vcobench.vco_deck(header, netlist, args.band, 0.6, args.trim, stop=args.stop, save_from=0,
                             extra_save=probes, kick=args.kick)
    run = ngspice.run_decks({"conduction": deck}, args.folder, 1)["conduction"]
    data = ngspice.read_table(run / "out.txt")

    t = data[:, 0]
    diff = data[:, 1] - data[:, 3]
    main_pair = data[:, 15] + data[:, 17]
    aux_pair = data[:, 19] + data[:, 21]
    frequency, amplitude = vcobench.settled_oscillation(t, data[:, 1], data[:, 3])
    period = 1 / frequency
    centres, main_mean = cycle_average(t, main_pair, period)
    _, aux_mean = cycle_average(t, aux_pair, period)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.2), dpi=90)
    top.plot(centres * 1e9, aux_mean * 1e3, label="auxiliary pair")
    top.plot(centres * 1e9, main_mean * 1e3, label="main pair")
    top.plot(centres * 1e9, (aux_mean + main_mean) * 1e3, "k:", label="total")
    top.set_xlabel("time (ns)")
    top.set_ylabel("cycle average (mA)")
    top.set_title("start-up, band %d, trim %d, tt" % (args.band, args.trim))
    top.legend(fontsize=8)
    top.grid(alpha=0.3)

    window = t >= t[-1] - 2 * period
    shift = t[window] - t[window][0]
    bottom.plot(shift * 1e12, data[window, 15] * 1e3, label="main M1")
    bottom.plot(shift * 1e12, data[window, 19] * 1e3, label="auxiliary M3")
    bottom.set_xlabel("time (ps)")
    bottom.set_ylabel("drain current (mA)")
    twin = bottom.twinx()
    twin.plot(shift * 1e12, diff[window], "k--", lw=0.8, label="outp - outn")
    twin.set_ylabel("differential (V)")
    bottom.set_title("settled: %.3f GHz, %.2f V peak" % (frequency / 1e9, amplitude))
    bottom.legend(loc="upper left", fontsize=8)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)

    start = aux_mean[1:4].mean()
    print(f"aux_start_ma = {start * 1e3:.3f}")
    print(f"aux_settled_ma = {aux_mean[-5:].mean() * 1e3:.3f}")
    print(f"main_start_ma = {main_mean[1:4].mean() * 1e3:.3f}")
    print(f"main_settled_ma = {main_mean[-5:].mean() * 1e3:.3f}")
    print(f"amp_diff_v = {amplitude:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
