#!/usr/bin/env python3
import argparse
import math
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import ngspice  # noqa: E402

DECK = ROOT / "benches" / "duty.sp"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
OUTPUT_IMPEDANCE = re.compile(r"^\s*output_impedance_at_v\(vref\)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)

# sanity bounds of the operating point: a bias block caught in its low-current state gives vref near 0.19 V
POINT_RANGES = {"vref_op": (0.45, 0.55), "vref_ohm": (1e3, 1e6), "vddl_op": (0.9, 1.1)}
FIGURES = ("duty_min_pct", "duty_max_pct", "duty_drift_pct", "cmos_delay_ps", "out_rise_ps", "vddo_v", "vddl_v",
           "tank_peak_v", "sink_ma", "power_vcobuf_mw", "power_odiv_mw", "power_obuf_mw")
REQUIRED = ("duty_min_pct", "duty_max_pct", "duty_drift_pct")


class DutyError(RuntimeError):
    pass


def bias_deck(header, netlist):
    return f"""operating point of the bias block and the vddl regulator for the duty bench
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}

vdd vdd 0 {{vdd}}
ron vdd on 1k
xbias vdd 0 on on on on on on vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xmcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpk ibpk ibpk 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldol vdd 0 on vref vddl ldo

.option rshunt=1e12
.control
set num_threads = 1
op
let vref_op = v(vref)
let vddl_op = v(vddl)
echo "vref_op = $&vref_op"
echo "vddl_op = $&vddl_op"
tf v(vref) vdd
print all
.endc
.end
"""


def _number(name, text):
    try:
        return float(text)
    except ValueError:
        raise DutyError(f"{name} is not a number: {text!r}") from None


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = _number(match.group(1), match.group(2))
            if not math.isfinite(value):
                raise DutyError(f"figure {match.group(1)} is not finite")
            figures[match.group(1)] = value
    return figures


def operating_point(log):
    figures = read_figures(log)
    impedance = OUTPUT_IMPEDANCE.findall(log)
    if len(impedance) != 1:
        raise DutyError(f"expected one output impedance at vref in the operating-point log, found {len(impedance)}")
    point = {"vref_op": figures.get("vref_op"), "vddl_op": figures.get("vddl_op"), "vref_ohm": _number("vref_ohm", impedance[0])}
    for name, (low, high) in POINT_RANGES.items():
        value = point[name]
        if value is None:
            raise DutyError(f"operating point has no {name}")
        if not (math.isfinite(value) and low <= value <= high):
            raise DutyError(f"{name} = {value:g} lies outside {low:g} to {high:g}")
    return point


def duty_deck(template, point):
    values = {"full_bias": 0 if point else 1, **(point or {})}
    text = template
    for name, value in values.items():
        pattern = re.compile(rf"^\.param {name} = \S+$", re.MULTILINE)
        text, count = pattern.subn(f".param {name} = {value:.6g}", text)
        if count != 1:
            raise DutyError(f"the duty deck sets {name} {count} times, expected once")
    return text


def duty_figures(log):
    figures = read_figures(log)
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise DutyError(f"the duty run printed no {', '.join(missing)}")
    return {name: figures[name] for name in FIGURES if name in figures}


def main():
    parser = argparse.ArgumentParser(description="duty cycle at the 3 GHz output, input and vddo at the corner")
    parser.add_argument("--full-bias", action="store_true",
                        help="keep the bias block and the vddl regulator in the duty deck (comparison run)")
    arguments = parser.parse_args()
    started = time.time()
    header = ngspice.corner_header()
    netlist = ngspice.corner_netlist()
    folder = ngspice.run_folder()

    point = None
    if not arguments.full_bias:
        run = ngspice.run_deck("bias", bias_deck(header, netlist), folder)
        point = operating_point((run / "ngspice.log").read_text(errors="replace"))

    title, _, body = DECK.read_text().partition("\n")
    deck = f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{body}"
    run = ngspice.run_deck("duty", duty_deck(deck, point), folder)
    figures = duty_figures((run / "ngspice.log").read_text(errors="replace"))

    if point:
        print("# vref and vddl from the bias block's operating point, schematic")
        print(f"vref_op_v = {point['vref_op']:.5f}")
        print(f"vref_ohm = {point['vref_ohm']:.0f}")
    else:
        print("# bias block and vddl regulator in the duty deck, schematic")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DutyError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
