#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import ngspice, runbench  # noqa: E402

PORTS = {
    "bias": "vdd vss en trim0 trim1 trim2 trim3 trim4 vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi fast",
    "ldo": "vdd vss en vref vout",
    "vco": "vddl vss outp outn vtune vbm vba vbv b0 b1 b2 b3",
    "coil": "p n ct",
    "vcobuf": "vdd vss inp inn outp outn",
    "pkdet": "vdd vss inp inn vamp ibpk amp_ok",
    "vtmon": "vdd vss vtune vlo vhi vt_lo vt_hi",
    "refbuf": "vdd vss pad ck",
    "pfd": "vdd vss ref fb up upb dn dnb",
    "cp": "vdd vss up upb dn dnb ibcp i0 i1 i2 en vcp",
    "lf": "vdd vss vcp vtune vmid pre",
    "prediv": "vddl vss ckp ckn q",
    "div2": "vdd vss ck q",
    "div3": "vdd vss ck q",
    "lvlsh": "vddl vdd vss in out",
    "odiv": "vddo vss ckp ckn mode en o stopped",
    "obuf": "vddo vss in stopped out",
    "fbdiv": "vddl vdd vss ckp ckn fb",
    "pll": "vdd vss refin out ldo_en cp_en pre fast trim0 trim1 trim2 trim3 trim4 b0 b1 b2 b3 i0 i1 i2"
           " out_mode out_en clk fb_cnt amp_ok vt_lo vt_hi",
}
HIERARCHY = ("fbdiv", "pll")
MODELS = ("coil",)
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "pnpmpa"}
JUNCTIONS = ("as", "ad", "ps", "pd")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the file")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    found = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current:
                raise ValueError(f"subcircuit {current[0]} is not closed before {fields[1]}")
            current = (fields[1].lower(), [field for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            if not current:
                raise ValueError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
        else:
            raise ValueError(f"a line outside any subcircuit: {line}")
    if current:
        raise ValueError(f"subcircuit {current[0]} is not closed")
    return found


def parameters(fields):
    return {field.split("=", 1)[0].lower(): field.split("=", 1)[1] for field in fields if "=" in field}


def check_block(name, ports, body, own):
    faults = []
    expected = PORTS.get(name)
    if expected is None:
        faults.append(f"{name}: not a block of the architecture")
    elif ports != expected.split():
        faults.append(f"{name}: ports {' '.join(ports)} differ from {expected}")
    for line in body:
        fields = line.split()
        element = fields[0][0].upper()
        if element == "X":
            positional = [field for field in fields[1:] if "=" not in field]
            model = positional[-1].lower()
            values = parameters(fields[1:])
            if model in own:
                if "m" in values:
                    faults.append(f"{name}: {fields[0]} puts m= on the project's own subcircuit {model}")
            elif model not in KIT_DEVICES:
                faults.append(f"{name}: {fields[0]} uses {model}, neither a kit device nor a block")
            elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                missing = [key for key in JUNCTIONS if key not in values]
                if missing:
                    faults.append(f"{name}: {fields[0]} lacks junction {', '.join(missing)}")
        elif element == "C":
            if name not in MODELS and not fields[0].upper().startswith("CW"):
                faults.append(f"{name}: {fields[0]} is a plain capacitor that is not a wire load (Cw...)")
        elif element in "RLK":
            if name not in MODELS:
                kind = {"R": "resistor", "L": "inductor", "K": "coupling"}[element]
                faults.append(f"{name}: {fields[0]} is a plain {kind}")
        elif element == "." and fields[0].lower() in (".include", ".lib", ".param", ".model"):
            faults.append(f"{name}: {fields[0]} inside a block")
        else:
            faults.append(f"{name}: {fields[0]} is not a kit device, block or wire load")
    return faults


def check_tree(folder):
    faults = []
    blocks = {}
    for path in sorted(folder.glob("*.sp")):
        try:
            found = subcircuits(path.read_text())
        except ValueError as problem:
            faults.append(f"{path.name}: {problem}")
            continue
        if list(found) != [path.stem]:
            faults.append(f"{path.name}: holds {', '.join(found) or 'nothing'}, not exactly subcircuit {path.stem}")
        blocks.update(found)
    for name in PORTS:
        if name not in blocks:
            faults.append(f"{name}: missing")
    for name, (ports, body) in blocks.items():
        faults += check_block(name, ports, body, set(blocks))
    return faults, blocks


def elaborate(folder):
    ports = PORTS["pll"].split()
    sources = [f"V{port} {port} 0 0" for port in ports if port not in ("vdd", "vss", "refin", "out")]
    deck = "\n".join([
        "harcc6 netlist elaboration",
        runbench.corner_header("tt"),
        runbench.leaf_netlist(),
        *(f".include {ROOT / 'blocks' / name}.sp" for name in HIERARCHY),
        "Vdd vdd 0 1.2",
        "Vrefin refin 0 0",
        *[line for line in sources if not line.startswith(("Vclk", "Vfb_cnt", "Vamp_ok", "Vvt_lo", "Vvt_hi"))],
        f"Xpll {' '.join(ports).replace('vss', '0', 1)} pll",
        ".control",
        "op",
        "print v(xpll.vddl) v(xpll.vddo) v(xpll.vref)",
        ".endc",
        ".end",
    ]) + "\n"
    return ngspice.run_deck("elaborate", deck, folder)


def main():
    parser = argparse.ArgumentParser(description="check the block netlists and elaborate the pll")
    parser.add_argument("--blocks", type=Path, default=ROOT / "blocks")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "netlist")
    parser.add_argument("--no-elaborate", action="store_true")
    arguments = parser.parse_args()
    faults, blocks = check_tree(arguments.blocks)
    for fault in faults:
        print(f"fault: {fault}")
    if faults:
        raise SystemExit(f"{len(faults)} netlist faults")
    devices = sum(1 for ports, body in blocks.values() for line in body if "sg13_lv_" in line)
    print(f"blocks = {len(blocks)}")
    print(f"transistor_lines = {devices}")
    if not arguments.no_elaborate:
        arguments.folder.mkdir(parents=True, exist_ok=True)
        run = elaborate(arguments.folder)
        print(f"elaborated at tt in {run}")


if __name__ == "__main__":
    main()
