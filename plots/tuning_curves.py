#!/usr/bin/env python3
import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    record = json.loads(Path(path).read_text())
    for key in ("bands", "vtunes", "f_hz"):
        if key not in record:
            raise SystemExit(f"{path} has no {key}: not a VCO bench table")
    return record


def main():
    parser = argparse.ArgumentParser(description="tuning curves of every band from VCO bench tables")
    parser.add_argument("tables", nargs="+", help="CORNER=path/to/vco_table.json")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args()
    pairs = []
    for item in arguments.tables:
        corner, _, path = item.partition("=")
        if not path:
            raise SystemExit(f"expected CORNER=PATH, got {item!r}")
        pairs.append((corner, read_table(path)))

    figure, axes = plt.subplots(1, len(pairs), figsize=(3.2 * len(pairs), 3.4), sharey=True, squeeze=False)
    for axis, (corner, record) in zip(axes[0], pairs):
        vtunes = record["vtunes"]
        for band, row in zip(record["bands"], record["f_hz"]):
            points = sorted((vtune, hz) for vtune, hz in zip(vtunes, row) if hz is not None)
            if points:
                axis.plot([vtune for vtune, _ in points], [hz / 1e9 for _, hz in points], marker=".", linewidth=0.8)
        axis.axhspan(5.88, 6.12, color="0.85", zorder=0)
        axis.set_title(f"{corner}, trim {record.get('trim_code')}")
        axis.set_xlabel("vtune (V)")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("VCO frequency (GHz)")
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    main()
