#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, outside CI.

The results go to build/crossings/<bench>/<crossing>/ and one summary table; a bench that stops or prints no
figure is listed as failed with the tail of its output."""
import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# name: (corner, temperature, supply, resistor corner, capacitor corner)
CROSSINGS = {
    "ss_cold": ("ss", -40.0, 1.14, None, None),
    "ff_hot_low": ("ff", 125.0, 1.14, None, None),
    "tt_passives_wcs": ("tt", None, None, "wcs", "wcs"),
    "tt_passives_bcs": ("tt", None, None, "bcs", "bcs"),
}

# block benches, shortest first; a .sp is a deck, anything else a command bench
BENCHES = {
    "bias": "benches/bias_trim.sp",
    "ldo": "benches/ldo.sp",
    "pkdet": "benches/pkdet.sp",
    "vtmon": "benches/vtmon.sp",
    "cp": "benches/cp_match.sp",
    "cp_dump": "benches/cp_dump.sp",
    "pfd": "benches/pfd_deadzone.sp",
    "lf": "benches/lf_precharge.sp",
    "div2": "benches/div2_hold.sp",
    "prediv": "benches/prediv_speed.sp",
    "fbdiv": "benches/fbdiv.sp",
    "odiv": "benches/odiv_mode.sp",
    "duty": "python3 benches/duty.py",
    "vco": "python3 benches/vco.py --start",
}


def command_line(bench, crossing, folder):
    corner, temp, vdd, res, cap = CROSSINGS[crossing]
    line = [sys.executable, str(ROOT / "sim" / "runbench.py")]
    target = BENCHES[bench]
    if target.endswith(".sp"):
        line.append(str(ROOT / target))
    else:
        line += ["--command", target]
    line += ["--corner", corner, "--folder", str(folder)]
    for flag, value in (("--temp", temp), ("--vdd", vdd), ("--res", res), ("--cap", cap)):
        if value is not None:
            line += [flag, str(value)]
    return line


def run_one(bench, crossing, root):
    folder = root / bench / crossing
    folder.mkdir(parents=True, exist_ok=True)
    if BENCHES[bench].endswith(".sp") and not (ROOT / BENCHES[bench]).is_file():
        return bench, crossing, False, [f"no bench {BENCHES[bench]}"]
    environment = dict(os.environ, HARCC6_JOBS="1")
    done = subprocess.run(command_line(bench, crossing, folder), cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / "output.txt").write_text(done.stdout + done.stderr)
    lines = [line for line in done.stdout.splitlines() if "=" in line and not line.startswith("#")]
    if done.returncode != 0 or not lines:
        return bench, crossing, False, (done.stdout + done.stderr).strip().splitlines()[-3:]
    return bench, crossing, True, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES), help="default: every bench")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS), help="default: every crossing")
    parser.add_argument("--jobs", type=int, default=2, help="benches run at once, one ngspice run each")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "crossings")
    arguments = parser.parse_args()
    benches = arguments.bench or list(BENCHES)
    crossings = arguments.crossing or list(CROSSINGS)

    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(run_one, bench, crossing, arguments.folder) for bench in benches for crossing in crossings]
        for future in concurrent.futures.as_completed(futures):
            bench, crossing, ran, lines = future.result()
            results.append((bench, crossing, ran, lines))
            print(f"# {bench} at {crossing}: {'ran' if ran else 'FAILED'}", file=sys.stderr, flush=True)

    summary = []
    for bench, crossing, ran, lines in sorted(results):
        summary.append(f"## {bench} at {crossing}: {'ran' if ran else 'failed to run'}")
        summary += [f"    {line}" for line in lines]
    text = "\n".join(summary) + "\n"
    (arguments.folder / "summary.txt").write_text(text)
    print(text)
    return 0 if all(ran for _, _, ran, _ in results) else 1


if __name__ == "__main__":
    raise SystemExit(main())
