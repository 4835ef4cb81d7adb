#!/usr/bin/env python3
"""Frozen-code temperature runs: codes calibrated at one end of the range, held while the die moves to the other.

For each calibration temperature the trim search and the band choice for 6.0 GHz run as the logic would, and the
VCO then runs with those codes frozen at every temperature of the range. Lock holds where 6.0 GHz stays inside the
band's 0.4 to 0.8 V window, and amp_ok where the amplitude stays above the detector's threshold. Schematic runs."""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import vco as vcobench  # noqa: E402
from sim import ngspice, runbench  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 125.0)
TARGET_HZ = 6.0e9
CALIBRATION_VTUNE = 0.6


def corner_files(folder, corner, temp):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(runbench.corner_header(corner, temp))
    netlist.write_text(runbench.leaf_netlist())
    return header, netlist


def calibrate(corner, temp, folder, jobs):
    header, netlist = corner_files(folder, corner, temp)
    details = {}
    ends = vcobench.measure_vco(header, netlist, folder / "ends", [0, 15], [CALIBRATION_VTUNE], jobs,
                                details=details)
    trim = details["trim"]
    guess = vcobench.band_estimate({band: ends[band][CALIBRATION_VTUNE] for band in ends}, TARGET_HZ)
    near = [band for band in (guess - 1, guess, guess + 1) if 0 <= band <= 15]
    table = vcobench.measure_vco(header, netlist, folder / "near", near, [CALIBRATION_VTUNE], jobs, trim=trim)
    band = min(table, key=lambda code: abs(table[code][CALIBRATION_VTUNE] - TARGET_HZ))
    return band, trim


def frozen_run(corner, temp, band, trim, folder, jobs):
    header, netlist = corner_files(folder, corner, temp)
    low, high = vcobench.WINDOW
    details = {}
    table = vcobench.measure_vco(header, netlist, folder, [band], [low, high], jobs, trim=trim, details=details)
    amplitude = min(run["amp"] for run in details["runs"].values())
    f_low, f_high = sorted((table[band][low], table[band][high]))
    return {"f_low_ghz": float(f_low) / 1e9, "f_high_ghz": float(f_high) / 1e9, "amp_v": float(amplitude),
            "lock_holds": bool(f_low <= TARGET_HZ <= f_high), "amp_ok": bool(amplitude >= vcobench.AMP_OK_V)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "drift")
    arguments = parser.parse_args()
    folder = arguments.folder / arguments.corner

    results, failures = [], 0
    for cal in TEMPERATURES:
        band, trim = calibrate(arguments.corner, cal, folder / f"cal{cal:g}", arguments.jobs)
        print(f"# calibrated at {cal:g} C: band {band}, trim {trim}", flush=True)
        for temp in TEMPERATURES:
            run = frozen_run(arguments.corner, temp, band, trim, folder / f"cal{cal:g}" / f"run{temp:g}",
                             arguments.jobs)
            run.update(calibrated_c=cal, run_c=temp, band=band, trim=trim)
            results.append(run)
            failures += not (run["lock_holds"] and run["amp_ok"])
            print(f"cal {cal:6.1f} C  run {temp:6.1f} C  band {band:2d}  trim {trim:2d}  "
                  f"window {run['f_low_ghz']:.4f} to {run['f_high_ghz']:.4f} GHz  amp {run['amp_v']:.3f} V  "
                  f"lock {'holds' if run['lock_holds'] else 'LOST'}  amp_ok {'high' if run['amp_ok'] else 'LOW'}",
                  flush=True)
    (folder / "drift.json").write_text(json.dumps(results, indent=1))
    print(f"drift_failures = {failures}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
