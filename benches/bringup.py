#!/usr/bin/env python3
import argparse
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import corner  # noqa: E402

from sim import runbench  # noqa: E402

# the vco and /24 stay behavioural here, with the plan's gain, so that each swap is judged on its own
PLAN_FIT = {"band": 8, "trim": corner.TRIM_CODE, "fnom": corner.REFERENCE_HZ, "v0": 0.6, "vlock": 0.6, "k0": 0.0,
            "k1": 180e6 / corner.RATIO, "k2": 0.0, "k3": 0.0, "cvt": 0.3e-12}
STAGES = (
    ("refbuf, pfd and cp behavioural", ("refbuf", "pfd", "cp")),
    ("refbuf swapped to transistors", ("pfd", "cp")),
    ("pfd swapped to transistors", ("cp",)),
    ("cp swapped to transistors", ()),
)


def main():
    parser = argparse.ArgumentParser(description="close the loop on behavioural blocks and swap them one at a time")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "bringup")
    parser.add_argument("--stages", type=int, default=len(STAGES))
    arguments = parser.parse_args()
    folder = arguments.folder / arguments.corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(runbench.corner_header(arguments.corner))
    netlist.write_text(runbench.leaf_netlist())
    print("| stage | freq_err_ppm | phase_err_ps | start_offset_ps | run |")
    print("|---|---|---|---|---|")
    stages = STAGES[:arguments.stages]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(stages)) as pool:
        futures = [pool.submit(corner.settling_run, header, netlist, folder / f"stage{index}", PLAN_FIT,
                               behavioural, 1) for index, (_, behavioural) in enumerate(stages)]
        for (label, _), future in zip(stages, futures):
            result = future.result()
            phase = "" if result["phase_err_ps"] is None else f"{result['phase_err_ps']:.1f}"
            if result["left_range"]:
                phase += f" (vtune left its range at {result['left_range_us']:.3f} us)"
            print(f"| {label} | {result['freq_err_ppm']:.2f} | {phase} |"
                  f" {result['start_offset_ps']:.0f} | {Path(result['folder']).relative_to(ROOT)} |", flush=True)


if __name__ == "__main__":
    main()
