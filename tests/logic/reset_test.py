#!/usr/bin/env python3
"""Icarus reset test of pll_ctrl: prints reset_unknown = N, the outputs seen unknown around reset."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "tests/logic/reset_tb.sv", ROOT / "rtl/pll_ctrl.sv"]


def unknown_count(text):
    """Count from the bench's unknown_count line; None when it is missing or garbled."""
    found = re.findall(r"^unknown_count (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        return None
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="work folder (default $SIGNOFF_DIR or build/logic/reset)")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/reset").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"

    image.unlink(missing_ok=True)
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in SOURCES],
                                  capture_output=True, text=True)
    except FileNotFoundError:
        sys.stderr.write("reset test: iverilog is not installed\n")
        return 1
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        sys.stderr.write(compiled.stdout + compiled.stderr)
        sys.stderr.write("reset test: compilation failed\n")
        return 1

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=300)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    count = unknown_count(run.stdout)
    if run.returncode != 0 or count is None:
        sys.stderr.write(run.stdout + run.stderr)
        sys.stderr.write("reset test: the bench gave no count\n")
        return 1

    for line in run.stdout.splitlines():
        if line.startswith("unknown:"):
            print(line)
    print(f"reset_unknown = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
