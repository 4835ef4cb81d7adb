#!/usr/bin/env python3
import argparse
import concurrent.futures
import contextlib
import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loopfilter  # noqa: E402

from sim import measure, ngspice  # noqa: E402

SOURCES = ROOT / "model" / "sv"
MODELS = ("ldo", "vco", "pkdet", "vtmon", "fbdiv", "div2", "pfd", "cp", "lf", "odiv", "pll_model")
REFERENCE_RANGE = (245e6, 255e6)
SWEEP_STEP = 0.0025
RESET_US = 0.2
LOCK_BOUND_US = 30.0
HOLD_US = 2.0
STEP_SETTLE_US = 8.0
LINE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$")


class ModelError(RuntimeError):
    pass


# parameter file

SCHEMA = {
    "vco": ("l_h", "c_fixed_f", "c_lsb_f", "c_var_f", "amp_v", "amp_tau_s", "start_s"),
    "pkdet": ("threshold_v", "settle_s"),
    "vtmon": ("vlo", "vhi"),
    "cp": ("icp_unit_a", "mismatch"),
    "lf": ("r1", "c1", "c2", "r3", "c3"),
    "pfd": ("reset_s",),
    "ldo": ("start_s",),
}
LENGTHS = {"c_var_f": 4, "amp_v": 32}


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {name} must be a finite number, got {value!r}")
    return float(value)


def check_params(params):
    if not isinstance(params, dict):
        raise ModelError("the parameter file must hold one object")
    for group, keys in SCHEMA.items():
        block = params.get(group)
        if not isinstance(block, dict):
            raise ModelError(f"parameter group {group} is missing")
        for key in keys:
            if key not in block:
                raise ModelError(f"parameter {group}.{key} is missing")
            value = block[key]
            if key in LENGTHS:
                if not isinstance(value, list) or len(value) != LENGTHS[key]:
                    raise ModelError(f"parameter {group}.{key} must be a list of {LENGTHS[key]} numbers")
                for index, item in enumerate(value):
                    _number(item, f"{group}.{key}[{index}]")
            else:
                _number(value, f"{group}.{key}")
    for key in ("l_h", "amp_tau_s"):
        if params["vco"][key] <= 0:
            raise ModelError(f"parameter vco.{key} must be positive")
    for key in SCHEMA["lf"]:
        if params["lf"][key] <= 0:
            raise ModelError(f"parameter lf.{key} must be positive")
    if params["cp"]["icp_unit_a"] <= 0:
        raise ModelError("parameter cp.icp_unit_a must be positive")
    if not params["vtmon"]["vlo"] < params["vtmon"]["vhi"]:
        raise ModelError("parameter vtmon.vlo must lie below vtmon.vhi")
    table = params.get("icp_table")
    if (not isinstance(table, list) or len(table) != 16
            or any(isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 7 for code in table)):
        raise ModelError("parameter icp_table must be a list of 16 codes from 0 to 7")
    ratio = params.get("ratio", 24)
    if ratio != 24:
        raise ModelError(f"the model divides by 24, the parameter file asks for {ratio}")
    return params


def load_params(path):
    try:
        return check_params(json.loads(Path(path).read_text()))
    except json.JSONDecodeError as problem:
        raise ModelError(f"{path}: not JSON ({problem})") from None


def plusargs(params):
    arguments = []
    for group, keys in SCHEMA.items():
        for key in keys:
            value = params[group][key]
            if isinstance(value, list):
                arguments += [f"+{group}.{key}.{index}={float(item):.10g}" for index, item in enumerate(value)]
            else:
                arguments.append(f"+{group}.{key}={float(value):.10g}")
    return arguments


def icp_literal(table):
    value = 0
    for band, code in enumerate(table):
        value |= code << (3 * band)
    return f"48'h{value:012x}"


# tank and loop

def tank_frequency(params, band, vtune):
    vco = params["vco"]
    v = np.clip(np.asarray(vtune, dtype=float), 0.0, 1.2)
    c0, c1, c2, c3 = vco["c_var_f"]
    capacitance = vco["c_fixed_f"] + band * vco["c_lsb_f"] + c0 + v * (c1 + v * (c2 + v * c3))
    return 1.0 / (2 * math.pi * np.sqrt(vco["l_h"] * capacitance))


def kvco(params, band, vtune, delta=2e-3):
    """Local slope of the tank frequency at vtune, Hz/V."""
    return float((tank_frequency(params, band, vtune + delta) - tank_frequency(params, band, vtune - delta))
                 / (2 * delta))


def band_step(params, vtune=0.6):
    middle = tank_frequency(params, 7, vtune)
    return float(middle / tank_frequency(params, 8, vtune) - 1.0)


def loop_figures(params, band, vtune, icp_code):
    """Closed-loop -3 dB bandwidth (MHz) and phase margin (degrees) of the linear loop at a lock point."""
    lf = params["lf"]
    loop = loopfilter.Loop(icp=params["cp"]["icp_unit_a"] * (icp_code + 1), kvco=kvco(params, band, vtune),
                           n=params.get("ratio", 24), r1=lf["r1"], c1=lf["c1"], c2=lf["c2"], r3=lf["r3"],
                           c3=lf["c3"])
    return loopfilter.bandwidth(loop) / 1e6, loopfilter.phase_margin(loop)


def sweep_references(params, low=REFERENCE_RANGE[0], high=REFERENCE_RANGE[1]):
    """Reference points from low to high, no step wider than a quarter band step or 0.25 %."""
    step = min(SWEEP_STEP, band_step(params) / 4)
    count = math.ceil((high - low) / (low * step)) + 1
    return [float(value) for value in np.linspace(low, high, count)]


# simulator output

def parse_output(text):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#") or line.startswith("- "):
            continue
        match = LINE.match(line)
        if not match:
            raise ModelError(f"line {number} of the model output is garbled: {line!r}")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise ModelError(f"line {number} of the model output is not a number: {line!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"line {number} of the model output is not finite: {line!r}")
        if name in figures:
            raise ModelError(f"line {number} repeats {name}")
        figures[name] = value
    for name in ("assert_failures", "sim_time_us", "final.vtune_v", "final.band"):
        if name not in figures:
            raise ModelError(f"the model output has no {name}")
    return figures


def parse_trace(text):
    events = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise ModelError(f"trace line {number} is garbled: {line!r}")
        try:
            events.append((float(fields[0]), fields[1], int(fields[2])))
        except ValueError:
            raise ModelError(f"trace line {number} is garbled: {line!r}") from None
    return events


# build and run

def control_source():
    return Path(os.environ.get("HARCC6_PLL_CTRL") or ROOT / "rtl" / "pll_ctrl.sv")


def _stamp(params):
    digest = hashlib.sha256()
    for path in [*(SOURCES / f"{name}.sv" for name in MODELS), control_source()]:
        digest.update(path.read_bytes())
    digest.update(icp_literal(params["icp_table"]).encode())
    return digest.hexdigest()


@contextlib.contextmanager
def _folder_lock(folder):
    with open(folder / "build.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def build(params, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    control = control_source()
    if not control.is_file():
        raise ModelError(f"the controller {control} is missing")
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on PATH")
    binary = folder / "obj" / "pll_model"
    with _folder_lock(folder):
        stamp = _stamp(params)
        stamp_file = folder / "obj" / "stamp"
        if binary.is_file() and stamp_file.is_file() and stamp_file.read_text() == stamp:
            return binary
        shutil.rmtree(folder / "obj", ignore_errors=True)
        command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   "-Wno-ZERODLY", "--top-module", "pll_model", f"-GICP_TABLE={icp_literal(params['icp_table'])}",
                   "--Mdir", str(folder / "obj"), "-o", "pll_model",
                   *(str(SOURCES / f"{name}.sv") for name in MODELS), str(control)]
        with ngspice.core_slot(), open(folder / "build.log", "w") as log:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder)
        if result.returncode != 0 or not binary.is_file():
            tail = (folder / "build.log").read_text(errors="replace").splitlines()[-15:]
            raise ModelError("verilator build failed:\n" + "\n".join(tail))
        stamp_file.write_text(stamp)
    return binary


def run_case(binary, params, folder, name, script, stop_us, extra=()):
    """Runs one command script from reset, bounded by stop_us of simulated time."""
    case = Path(folder).resolve() / "cases" / name
    case.mkdir(parents=True, exist_ok=True)
    (case / "script.txt").write_text("\n".join(script) + "\n")
    command = [str(binary), f"+script={case / 'script.txt'}", f"+trace={case / 'trace.txt'}",
               f"+stop_us={stop_us:g}", *plusargs(params), *extra]
    with ngspice.core_slot():
        started = time.process_time()
        result = subprocess.run(command, capture_output=True, text=True, cwd=case)
        cpu = time.process_time() - started
    (case / "output.txt").write_text(result.stdout)
    (case / "stderr.txt").write_text(result.stderr)
    if result.returncode != 0:
        detail = (result.stderr.strip() or result.stdout.strip()).splitlines()[-3:]
        raise ModelError(f"model case {name} exited with {result.returncode}: {' | '.join(detail)}")
    figures = parse_output(result.stdout)
    figures["_trace"] = parse_trace((case / "trace.txt").read_text())
    figures["_comments"] = [line for line in result.stdout.splitlines() if line.startswith("# ")]
    figures["_cpu_s"] = cpu
    return figures


def lock_script(reference_hz, mode):
    script = [f"ref {reference_hz:.6f}", f"delay {RESET_US}", "rst 1"]
    if mode:
        script.append("write 0 4")
    script += [f"wait lock_wait_us locked 1 {LOCK_BOUND_US}", f"delay {HOLD_US}", "end"]
    return script


def run_cases(binary, params, folder, cases, jobs):
    """cases: name -> (script, stop_us); returns name -> figures."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(run_case, binary, params, folder, name, script, stop): name
                   for name, (script, stop) in cases.items()}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return {name: results[name] for name in cases}


def run_model(params, folder, jobs=2):
    """Lock from reset over the reference sweep in both output modes, with the linear loop at each lock point."""
    params = check_params(params)
    folder = Path(folder)
    binary = build(params, folder)
    references = sweep_references(params)
    stop = RESET_US + LOCK_BOUND_US + HOLD_US + 0.5
    cases = {}
    for mode in (0, 1):
        for reference in references:
            cases[f"sweep_{'div4' if mode else 'div2'}_{reference / 1e6:.3f}"] = (lock_script(reference, mode), stop)
    results = run_cases(binary, params, folder, cases, jobs)
    summary = summarise(params, results)
    (folder / "run_model.json").write_text(json.dumps(summary, indent=1))
    return summary


def summarise(params, results):
    """Worst lock time, total assertion failures and the extremes of the linear loop over the cases."""
    worst_lock = 0.0
    unlocked = []
    failures = 0
    bandwidths, margins = [], []
    rows = []
    for name, figures in results.items():
        failures += int(figures["assert_failures"])
        if "lock_us" not in figures or not figures["final.locked"]:
            unlocked.append(name)
            worst_lock = max(worst_lock, LOCK_BOUND_US)
            continue
        worst_lock = max(worst_lock, figures["lock_us"])
        band, vtune, code = int(figures["final.band"]), figures["final.vtune_v"], int(figures["final.icp"])
        bw, pm = loop_figures(params, band, vtune, code)
        bandwidths.append(bw)
        margins.append(pm)
        rows.append(dict(case=name, lock_us=figures["lock_us"], band=band, vtune_v=vtune, icp=code,
                         kvco_mhz_per_v=kvco(params, band, vtune) / 1e6, bw_mhz=bw, pm_deg=pm,
                         assert_failures=int(figures["assert_failures"])))
    if not bandwidths:
        raise ModelError("no case locked, so the loop has no lock point")
    return {
        "lock_us": worst_lock,
        "assert_failures": failures,
        "bw_mhz_low": min(bandwidths),
        "bw_mhz_high": max(bandwidths),
        "pm_deg": min(margins),
        "cases": len(results),
        "unlocked": unlocked,
        "rows": rows,
    }


def step_response(params, folder, step_s=50e-12, cycles=10, reference_hz=250e6, band=None):
    """fb-minus-reference edge offsets (s) in each of the cycles after a reference phase step in lock.

    The reference edges move earlier by step_s. Each offset is given less the steady offset of the cycles before
    the step, which is what a run held without the step would show. A band given is written to the band register
    as a manual code once reset has released (after the reset synchroniser), so that the loop locks in that band
    instead of the one its search finds."""
    if band is not None and (int(band) != band or not 0 <= band <= 15):
        raise ModelError(f"band {band} is not a code from 0 to 15")
    params = check_params(params)
    binary = build(params, folder)
    before = 4
    period_us = 1e6 / reference_hz
    script = [f"ref {reference_hz:.6f}", f"delay {RESET_US}", "rst 1"]
    if band is not None:
        script += ["delay 0.05", f"write 1 {16 + int(band)}"]
    script += [f"wait lock_wait_us locked 1 {LOCK_BOUND_US}",
              f"delay {STEP_SETTLE_US}", f"edges {cycles + before + 4}", f"delay {(before + 0.25) * period_us:.6f}",
              f"step {step_s:.6e}", f"delay {(cycles + 4) * period_us:.6f}", "end"]
    stop = RESET_US + LOCK_BOUND_US + STEP_SETTLE_US + 1.0
    figures = run_case(binary, params, folder, "step", script, stop)
    if "step.time_us" not in figures:
        raise ModelError("the step run never applied its step (no lock within the bound)")
    if band is not None and int(figures.get("final.band", -1)) != int(band):
        raise ModelError(f"the step run ended in band {figures.get('final.band')}, not the band {band} written")
    return step_offsets(figures, cycles, before)


def step_offsets(figures, cycles, before):
    """Offsets of the fb edges after step.time_us from the nearest reference edge, less their mean over the
    last `before` fb edges ahead of the step."""
    ref = 1e-12 * np.array(sorted(value for name, value in figures.items() if name.startswith("edge.ref.")))
    fb = 1e-12 * np.array(sorted(value for name, value in figures.items() if name.startswith("edge.fb.")))
    step_time = figures["step.time_us"] * 1e-6
    held = fb[fb < step_time][-before:]
    after = fb[fb > step_time][:cycles]
    if held.size < before or after.size < cycles:
        raise ModelError(f"the step run gave {held.size} edges before and {after.size} after the step")
    steady = float(np.mean(measure.edge_offsets(ref, held)))
    return [float(value) for value in measure.edge_offsets(ref, after) - steady]


def main(argv=None):
    parser = argparse.ArgumentParser(description="real-number model of harcc6 around pll_ctrl")
    parser.add_argument("--params", required=True, help="parameter file (JSON)")
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--step", action="store_true", help="also print the phase-step response")
    arguments = parser.parse_args(argv)
    params = load_params(arguments.params)
    started = time.monotonic()
    summary = run_model(params, Path(arguments.folder), jobs=arguments.jobs)
    for row in summary["rows"]:
        print(f"# {row['case']}: lock {row['lock_us']:.2f} us, band {row['band']}, vtune {row['vtune_v']:.3f} V,"
              f" kvco {row['kvco_mhz_per_v']:.0f} MHz/V, icp {row['icp']}, bw {row['bw_mhz']:.2f} MHz,"
              f" pm {row['pm_deg']:.1f} deg, asserts {row['assert_failures']}")
    for name in summary["unlocked"]:
        print(f"# {name}: no lock within {LOCK_BOUND_US:g} us, counted at the bound")
    print(f"lock_us = {summary['lock_us']:.3f}")
    print(f"assert_failures = {summary['assert_failures']}")
    print(f"bw_mhz_low = {summary['bw_mhz_low']:.3f}")
    print(f"bw_mhz_high = {summary['bw_mhz_high']:.3f}")
    print(f"pm_deg = {summary['pm_deg']:.2f}")
    print(f"cases = {summary['cases']}")
    if arguments.step:
        offsets = step_response(params, Path(arguments.folder))
        for index, value in enumerate(offsets):
            print(f"step_offset_ps_{index} = {value * 1e12:.3f}")
    print(f"# wall time {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, loopfilter.LoopError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(2)
