#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import corner  # noqa: E402

from sim import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the settling run of the loop bench")
    parser.add_argument("run", type=Path, help="the loop bench's run folder")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    found = [path for path in (arguments.run / "loop_summary.json", arguments.run / "settling_summary.json")
             if path.is_file()]
    if not found:
        raise SystemExit(f"{arguments.run} holds no summary of a loop or settling run")
    summary = json.loads(found[0].read_text())
    settling = Path(summary["settling"]["folder"])
    time, signals, ref, fb = corner.loop_edges(settling)
    offsets = measure.edge_offsets(ref, fb)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot(time * 1e6, signals["vtune"], linewidth=0.8)
    upper.set_ylabel("vtune (V)")
    upper.grid(alpha=0.3)
    lower.plot(fb * 1e6, offsets * 1e12, ".-", markersize=2, linewidth=0.6)
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    fit = summary["fit"]
    upper.set_title(f"settling run at {summary['corner']}, band {fit['band']}: behavioural vco and /24 fitted,"
                    " other blocks transistors", fontsize=8)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=90)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
