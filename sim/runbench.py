#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import ngspice  # noqa: E402

LIMITS = ROOT / "signoff" / "harcc6.limits.toml"
HIERARCHY = ("fbdiv", "pll")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table.get("corner", [])}


def corner_header(name, temp=None, vdd=None, res=None, cap=None):
    known = corners()
    if name not in known:
        raise SystemExit(f"unknown corner {name!r}; the limits file has {', '.join(known)}")
    corner = known[name]
    process = corner["process"]
    res = res or corner.get("res", "typ")
    cap = cap or corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    models = ngspice.pdk_root() / "libs.tech" / "ngspice" / "models"
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process if process in ('tt', 'ss', 'ff') else 'tt'}",
        f".temp {corner['temp'] if temp is None else temp}",
        f".param vdd={corner['vdd'] if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"


def leaf_netlist():
    files = sorted(path for path in (ROOT / "blocks").glob("*.sp") if path.stem not in HIERARCHY)
    if not files:
        raise SystemExit("blocks/ holds no subcircuit")
    return "\n".join(path.read_text() for path in files)


def run_command(command, corner, folder, temp=None, vdd=None, res=None, cap=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corner_header(corner, temp, vdd, res, cap))
    (folder / "cells.spice").write_text(leaf_netlist())
    settings = corners()[corner]
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=settings["process"],
                       SIGNOFF_VDD=str(settings["vdd"] if vdd is None else vdd),
                       SIGNOFF_TEMP=str(settings["temp"] if temp is None else temp))
    raise SystemExit(subprocess.run(command, shell=True, cwd=ROOT, env=environment).returncode)


def run_deck_file(deck_path, header, netlist, folder):
    title, _, body = deck_path.read_text().partition("\n")
    hierarchy = "".join(f".include {ROOT / 'blocks' / name}.sp\n" for name in HIERARCHY
                        if re.search(rf"\b{name}\b", body) and f"{name}.sp" not in body)
    body = body.replace("$ROOT", str(ROOT))
    deck = f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{hierarchy}{body}"
    run = ngspice.run_deck("run", deck, folder)
    figures = [line for line in (run / "ngspice.log").read_text().splitlines() if FIGURE.match(line)]
    if not figures:
        raise SystemExit(f"{deck_path} printed no figure; log in {run / 'ngspice.log'}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="run one block bench deck, or a command bench, at one corner")
    parser.add_argument("deck", type=Path, nargs="?")
    parser.add_argument("--command", help="a command bench, run with the corner's header and cells")
    parser.add_argument("--signoff", action="store_true",
                        help="run the deck as a command bench of signoff, on its header, cells and folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--res", choices=("typ", "bcs", "wcs"), help="resistor corner in place of the corner's own")
    parser.add_argument("--cap", choices=("typ", "bcs", "wcs"), help="capacitor corner in place of the corner's own")
    parser.add_argument("--folder", type=Path)
    arguments = parser.parse_args()
    if arguments.command:
        run_command(arguments.command, arguments.corner,
                    (arguments.folder or ROOT / "build" / "bench" / "command" / arguments.corner).resolve(),
                    arguments.temp, arguments.vdd, arguments.res, arguments.cap)
    if arguments.deck is None or not arguments.deck.is_file():
        raise SystemExit(f"no bench deck {arguments.deck}")
    if arguments.signoff:
        figures = run_deck_file(arguments.deck, ngspice.corner_header(), ngspice.corner_netlist(), ngspice.run_folder())
        print("\n".join(figures))
        return
    label = arguments.corner
    if arguments.temp is not None:
        label += f"_t{arguments.temp:g}"
    if arguments.vdd is not None:
        label += f"_v{arguments.vdd:g}"
    for name in ("res", "cap"):
        if getattr(arguments, name):
            label += f"_{name}{getattr(arguments, name)}"
    folder = arguments.folder or ROOT / "build" / "bench" / arguments.deck.stem / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corner_header(arguments.corner, arguments.temp, arguments.vdd,
                                                      arguments.res, arguments.cap))
    (folder / "cells.spice").write_text(leaf_netlist())
    figures = run_deck_file(arguments.deck, folder / "header.spice", folder / "cells.spice", folder)
    print("\n".join(figures))


if __name__ == "__main__":
    main()
