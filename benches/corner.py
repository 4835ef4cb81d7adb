#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import measure, ngspice, rtl  # noqa: E402

RATIO = 24


class LoopMeasureError(RuntimeError):
    pass

REFERENCE_HZ = 250e6
REFERENCE_RANGE = (245e6, 255e6)
REFERENCE_EDGE = 187.5e-12
PHASE_ERROR = 200e-12
PHASE_STEP = 50e-12
TRIM_CODE = 24
LOGIC_HIGH = 1.2
LOGIC_ALLOCATION_MW = 1.0
SETTLING_TIME = 1.2e-6
# 200 ps moved freq_err_ppm at ss from 19.16 to 16.66 (doc/notes/loop-bench-runtime.md)
SETTLING_MAX_STEP = 40e-12
FREQUENCY_CYCLES = 20
PHASE_CYCLES = 10
STEP_CYCLES = 10
LOOP_NODES = ("refck", "fb", "vtune")
VCO_TUNE_POINTS = (0.3, 0.4, 0.6, 0.8, 0.9)
TUNING_RANGE = (0.3, 0.9)
STEP_TEMPLATE = ROOT / "tests" / "cases" / "model_params_tt.json"


def codes(band, trim=TRIM_CODE, icp=None):
    if icp is None:
        icp = rtl.icp_table()[band]
    levels = {}
    for bit in range(4):
        levels[f"b{bit}"] = LOGIC_HIGH * ((band >> bit) & 1)
    for bit in range(5):
        levels[f"trim{bit}"] = LOGIC_HIGH * ((trim >> bit) & 1)
    for bit in range(3):
        levels[f"i{bit}"] = LOGIC_HIGH * ((icp >> bit) & 1)
    return levels


def code_sources(levels):
    lines = []
    for name, level in levels.items():
        lines.append(f"V{name} {name}_drive 0 {level}")
        lines.append(f"R{name} {name}_drive {name} 1k")
    return "\n".join(lines)


def reference_pwl(edges, period, stop):
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + period / 2
        if rise - REFERENCE_EDGE / 2 <= points[-1][0] or fall > stop:
            continue
        points += [(rise - REFERENCE_EDGE / 2, 0.0), (rise + REFERENCE_EDGE / 2, LOGIC_HIGH),
                   (fall - REFERENCE_EDGE / 2, LOGIC_HIGH), (fall + REFERENCE_EDGE / 2, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def reference_fixture(pwl):
    return "\n".join([
        f"Vreference source 0 pwl({pwl})",
        "Rsource source refin 50",
        "Cpad refin 0 0.5p",
    ])


def header_lines(header, netlist, *extra):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines)


def capacitor_nodes(block):
    text = (ROOT / "blocks" / f"{block}.sp").read_text()
    ports = None
    nodes = set()
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0].upper().startswith("X") and "cap_cmim" in fields:
            nodes.update(fields[1:3])
    if ports is None:
        raise RuntimeError(f"blocks/{block}.sp holds no subcircuit")
    return sorted(nodes - set(ports) - {"0"}), ports


def filter_initial(instance, voltage):
    inner, ports = capacitor_nodes("lf")
    lines = [f".ic v({instance}.{node})={voltage}" for node in inner]
    return "\n".join(lines)


# settling run: behavioural vco and dividers, every other loop block as transistors

# settling run: the pll's own wiring of the loop blocks, with a behavioural vco and /24

LOOP_INSTANCES = ("Xbias", "Xrefbuf", "Xpfd", "Xcp", "Xlf", "Xvtmon")
STAND_INS = {"refbuf": "brefbuf", "pfd": "bpfd", "cp": "bcp"}


def pll_instances():
    lines = []
    for raw in (ROOT / "blocks" / "pll.sp").read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    instances = {}
    for line in lines:
        fields = line.split()
        if fields[0].upper().startswith("X"):
            instances[fields[0]] = ["0" if field == "vss" else field for field in fields]
    missing = [name for name in LOOP_INSTANCES if name not in instances]
    if missing:
        raise RuntimeError(f"blocks/pll.sp lacks {', '.join(missing)}")
    return instances


def settling_deck(header, netlist, fit, behavioural, pwl, phase0, stop, enable=True):
    instances = pll_instances()
    loop = []
    for name in LOOP_INSTANCES:
        fields = list(instances[name])
        if fields[-1] in behavioural:
            fields[-1] = STAND_INS[fields[-1]]
        loop.append(" ".join(fields))
    lines = [
        "harcc6 settling run",
        header_lines(header, netlist, ROOT / "model" / "behavioural.sp"),
        ".option reltol=1e-4 method=trap",
        "Vdd vdd 0 {vdd}",
        reference_fixture(pwl),
        code_sources({**codes(fit["band"], fit["trim"]), "cp_en": LOGIC_HIGH if enable else 0.0,
                      "ldo_en": LOGIC_HIGH, "pre": 0.0, "fast": 0.0}),
        *loop,
        "* the peak detector's input diode, as a resistor, since the tank is behavioural here",
        "Rpeak ibpk 0 20k",
        f"Xvco vdd 0 vtune fb bfbdiv fnom={fit['fnom']:.9e} v0={fit['v0']:.6f} k0={fit['k0']:.6e}"
        f" k1={fit['k1']:.6e} k2={fit['k2']:.6e} k3={fit['k3']:.6e} phase0={phase0:.9f} cvt={fit['cvt']:.4e}",
        f".ic v(vtune)={fit['vlock']:.6f} v(vcp)={fit['vlock']:.6f} v(xvco.deviation)=0",
        filter_initial("xlf", f"{fit['vlock']:.6f}"),
        ".control",
        f"stop when v(vtune) < {TUNING_RANGE[0]}",
        f"stop when v(vtune) > {TUNING_RANGE[1]}",
        f"tran 2p {stop:.6e} 0 {SETTLING_MAX_STEP:.0e}",
        "rusage totanalysis tranpoints traniter",
        f"wrdata settling.txt {' '.join(f'v({node})' for node in LOOP_NODES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def loop_edges(folder):
    table = ngspice.read_table(folder / "settling.txt")
    time = table[:, 0]
    signals = {node: table[:, 2 * index + 1] for index, node in enumerate(LOOP_NODES)}
    ref = measure.crossings(time, signals["refck"], LOGIC_HIGH / 2, "rise")
    fb = measure.crossings(time, signals["fb"], LOGIC_HIGH / 2, "rise")
    return time, signals, ref, fb


def frequency_error_ppm(edges, reference_hz):
    """Error of the mean frequency of a run of edges against the reference, in ppm."""
    return abs((edges.size - 1) / (edges[-1] - edges[0]) / reference_hz - 1.0) * 1e6


def lock_figures(ref, fb, reference_hz):
    if fb.size < FREQUENCY_CYCLES + 1 or ref.size < FREQUENCY_CYCLES + 1:
        raise LoopMeasureError(f"too few edges to judge lock ({ref.size} reference, {fb.size} feedback)")
    # A loop that slips cycles can average to almost no error over the window, so each half counts as well.
    last = fb[-(FREQUENCY_CYCLES + 1):]
    half = FREQUENCY_CYCLES // 2
    windows = (last, last[:half + 1], last[half:])
    freq_err_ppm = max(frequency_error_ppm(edges, reference_hz) for edges in windows)
    offsets = measure.edge_offsets(ref, fb[-PHASE_CYCLES:])
    return freq_err_ppm, abs(float(np.mean(offsets))) * 1e12


def range_error_ppm(fit, vtune):
    """The behavioural vco's frequency error at the end of the tuning range nearest vtune, where it is held."""
    edge = min(max(vtune, TUNING_RANGE[0]), TUNING_RANGE[1])
    offset = edge - fit["v0"]
    deviation = fit["k0"] + fit["k1"] * offset + fit["k2"] * offset ** 2 + fit["k3"] * offset ** 3
    return abs((fit["fnom"] + deviation) / REFERENCE_HZ - 1.0) * 1e6


def left_range_figures(fit, time, vtune, ref, fb):
    """Figures of a settling run that stopped when vtune left the tuning range: the frequency error is the larger
    of the last feedback cycles' own and the vco's at the end of its range, so it can only overstate the error."""
    figures = {"left_range_us": float(time[-1] * 1e6), "vtune_final_v": float(vtune[-1]),
               "range_error_ppm": range_error_ppm(fit, float(vtune[-1]))}
    measured = 0.0
    last = fb[-(FREQUENCY_CYCLES + 1):]
    if last.size >= 3:
        measured = frequency_error_ppm(last, REFERENCE_HZ)
    figures["freq_err_ppm"] = max(measured, figures["range_error_ppm"])
    after = fb[fb > ref[0]] if ref.size else fb[:0]
    figures["phase_err_ps"] = (abs(float(np.mean(measure.edge_offsets(ref, after[-PHASE_CYCLES:])))) * 1e12
                               if after.size else None)
    return figures


def settling_run(header, netlist, folder, fit, behavioural=(), jobs=None):
    period = 1.0 / REFERENCE_HZ
    stop = SETTLING_TIME
    edges = 1e-9 + period * np.arange(int(stop / period) + 1)
    pwl = reference_pwl(edges, period, stop)

    probe = settling_deck(header, netlist, fit, behavioural, pwl, 0.0, 12e-9, enable=False)
    probe_folder = ngspice.run_decks({"settling_probe": probe}, folder, jobs)["settling_probe"]
    _, _, ref, fb = loop_edges(probe_folder)
    first_ref = ref[0]
    first_fb = fb[fb > first_ref][0]
    shift = first_ref + PHASE_ERROR - first_fb
    phase0 = (-shift * fit["fnom"]) % 1.0

    deck = settling_deck(header, netlist, fit, behavioural, pwl, phase0, stop)
    run = ngspice.run_decks({"settling": deck}, folder, jobs)["settling"]
    time, signals, ref, fb = loop_edges(run)
    start_offset = measure.edge_offsets(ref, fb[:1])[0]
    result = {"start_offset_ps": start_offset * 1e12, "vtune_final_v": float(signals["vtune"][-1]),
              "folder": str(run)}
    final = signals["vtune"][-1]
    result["left_range"] = bool(time[-1] < stop - 1e-12 or not TUNING_RANGE[0] <= final <= TUNING_RANGE[1])
    if result["left_range"]:
        result.update(left_range_figures(fit, time, signals["vtune"], ref, fb))
    else:
        result["freq_err_ppm"], result["phase_err_ps"] = lock_figures(ref, fb, REFERENCE_HZ)
    return result


# transistor run: the whole pll, started in lock, then a phase step

TRANSISTOR_NODES = ("xpll.refck", "xpll.fb", "xpll.tankp", "xpll.tankn", "xpll.vtune")
PROBE_TIME = 40e-9
PROBE_SETTLE = 24e-9
CLOSE_CYCLES = 2
POWER_CYCLES = 4


def control_pwl(initial, final, when):
    return f"pwl(0 {initial} {when - 50e-12:.6e} {initial} {when + 50e-12:.6e} {final})"


def transistor_deck(header, netlist, band, trim, pwl, stop, close=None):
    levels = {**codes(band, trim), "ldo_en": LOGIC_HIGH, "fast": 0.0, "out_mode": 0.0, "out_en": LOGIC_HIGH}
    if close is None:
        controls = ["Vcp_en cp_en_drive 0 0", f"Vpre pre_drive 0 {LOGIC_HIGH}"]
    else:
        controls = [f"Vcp_en cp_en_drive 0 {control_pwl(0, LOGIC_HIGH, close)}",
                    f"Vpre pre_drive 0 {control_pwl(LOGIC_HIGH, 0, close)}"]
    controls += ["Rcp_en cp_en_drive cp_en 1k", "Rpre pre_drive pre 1k"]
    saved = " ".join(f"v({node})" for node in TRANSISTOR_NODES) + " i(vdd)"
    lines = [
        "harcc6 transistor loop",
        header_lines(header, netlist, ROOT / "blocks" / "fbdiv.sp", ROOT / "blocks" / "pll.sp"),
        "* edge times are taken relative to the probe run of the same deck, so the default tolerance serves",
        "* the whole pll's operating point fails without a small shunt on every node (0.1 nA at 1 V)",
        ".option reltol=1e-3 method=trap klu rshunt=1e10",
        "Vdd vdd 0 {vdd}",
        reference_fixture(pwl),
        code_sources(levels),
        *controls,
        "Xpll vdd 0 refin out ldo_en cp_en pre fast trim0 trim1 trim2 trim3 trim4 b0 b1 b2 b3 i0 i1 i2"
        " out_mode out_en clk fb_cnt amp_ok vt_lo vt_hi pll",
        "Cadc out 0 150f",
        "* a small tank imbalance starts the vco",
        ".ic v(xpll.tankp)=1.02 v(xpll.tankn)=0.98",
        ".control",
        f"save {saved}",
        f"tran 1p {stop:.6e} 0 4p",
        "rusage totanalysis tranpoints traniter",
        f"wrdata transistor.txt {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transistor_waveforms(folder):
    table = ngspice.read_table(folder / "transistor.txt")
    time = table[:, 0]
    names = [*TRANSISTOR_NODES, "supply"]
    signals = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    ref = measure.crossings(time, signals["xpll.refck"], LOGIC_HIGH / 2, "rise")
    fb = measure.crossings(time, signals["xpll.fb"], LOGIC_HIGH / 2, "rise")
    return time, signals, ref, fb


def transistor_run(header, netlist, folder, band, trim, jobs=None, step=True):
    period = 1.0 / REFERENCE_HZ
    source_edges = 1e-9 + period * np.arange(int(PROBE_TIME / period) + 1)
    probe = transistor_deck(header, netlist, band, trim, reference_pwl(source_edges, period, PROBE_TIME), PROBE_TIME)
    probe_folder = ngspice.run_decks({"transistor_probe": probe}, folder, jobs)["transistor_probe"]
    time, signals, ref, fb = transistor_waveforms(probe_folder)
    settled = fb[fb > PROBE_SETTLE]
    if settled.size < 3:
        raise LoopMeasureError(f"only {settled.size} feedback edges after {PROBE_SETTLE * 1e9:.0f} ns of the probe run,"
                               f" {fb.size} in all")
    fb_period = float(np.mean(np.diff(settled[-4:])))
    if not REFERENCE_RANGE[0] <= 1.0 / fb_period <= REFERENCE_RANGE[1]:
        raise LoopMeasureError(f"the probe's feedback runs at {1e-6 / fb_period:.1f} MHz, so no reference in"
                               f" {REFERENCE_RANGE[0] / 1e6:.0f} to {REFERENCE_RANGE[1] / 1e6:.0f} MHz can lock it;"
                               " the divider does not divide by 24")
    refbuf_delay = float(np.median(ref - source_edges[:ref.size]))
    fb_rise = edge_time(time, signals["xpll.fb"], fb[-1])

    # The reference follows the probe's own feedback edges, then runs on at their period. Opening the precharge
    # switches at the close moves vtune (by about 15 mV over the two cycles before the step at tt), and the loop
    # is still pulling that in when the step comes, so the step run is compared with the same run held without it.
    anchor = settled[0]
    close = anchor + fb_period / 2
    step_time = anchor + (CLOSE_CYCLES + 0.5) * fb_period
    # the power bench's held run ends a little after its four feedback periods of supply current
    if step:
        stop = step_time + (STEP_CYCLES + 1.2) * fb_period
    else:
        stop = close + (POWER_CYCLES + 2.2) * fb_period
    before = settled[0] - fb_period * np.arange(1, int(settled[0] / fb_period) + 1)[::-1]
    after = settled[-1] + fb_period * np.arange(1, int((stop - settled[-1]) / fb_period) + 2)
    edges = np.concatenate([before, settled, after]) - refbuf_delay
    edges = edges[edges > REFERENCE_EDGE]
    decks = {"transistor_held": transistor_deck(header, netlist, band, trim, reference_pwl(edges, fb_period, stop),
                                                stop, close=close)}
    if step:
        stepped = np.where(edges > step_time - refbuf_delay, edges - PHASE_STEP, edges)
        decks["transistor_step"] = transistor_deck(header, netlist, band, trim,
                                                   reference_pwl(stepped, fb_period, stop), stop, close=close)
    runs = ngspice.run_decks(decks, folder, jobs)

    counts, spreads = [], []
    for name in decks:
        time, signals, ref, fb = transistor_waveforms(runs[name])
        tank = signals["xpll.tankp"] - signals["xpll.tankn"]
        vco_edges = measure.crossings(time, tank, 0.0, "rise")
        count, spread = measure.count_centred(vco_edges, fb[fb > close - CLOSE_CYCLES * fb_period])
        counts.append(count)
        spreads.append(spread)
    per_ref = np.concatenate(counts)

    time, signals, ref, fb = transistor_waveforms(runs["transistor_held"])
    if fb[fb > close].size < POWER_CYCLES + 1:
        raise LoopMeasureError(f"only {fb[fb > close].size} feedback edges after the close, {POWER_CYCLES + 1}"
                               " needed for power")
    first, last = fb[-(POWER_CYCLES + 1)], fb[-1]
    window = (time >= first) & (time <= last)
    supply = -np.trapezoid(signals["supply"][window], time[window]) / (last - first)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    result = {
        "vco_per_ref_min": int(per_ref.min()),
        "vco_per_ref_max": int(per_ref.max()),
        "count_spread": max(spreads),
        "reference_hz": 1.0 / fb_period,
        "refbuf_delay_ps": refbuf_delay * 1e12,
        "fb_rise_ps": fb_rise * 1e12,
        "close_ns": close * 1e9,
        "power_window_ns": [first * 1e9, last * 1e9],
        "total_mw": supply * vdd * 1e3,
        "folder": str(runs["transistor_held"]),
    }
    if step:
        _, _, ref_step, fb_step = transistor_waveforms(runs["transistor_step"])
        offsets, pull_in = pull_in_figure(ref_step, fb_step, step_time, held=(ref, fb))
        raw, raw_pull_in = pull_in_figure(ref_step, fb_step, step_time)
        result.update({"pull_in_ps": float(pull_in * 1e12), "step_offset_ps": float(offsets[0] * 1e12),
                       "raw_pull_in_ps": float(raw_pull_in * 1e12),
                       "offsets_ps": [float(value * 1e12) for value in offsets],
                       "raw_offsets_ps": [float(value * 1e12) for value in raw],
                       "folder": str(runs["transistor_step"])})
    return result


def pull_in_figure(ref, fb, step_time, cycles=STEP_CYCLES, held=None):
    """Offsets of the feedback edges after the step, less those of a run held without it where one is given, and
    their reduction over the cycles (positive when the loop corrects the step)."""
    def offsets_after(ref, fb):
        after = np.asarray(fb)[np.asarray(fb) > step_time][:cycles + 1]
        if after.size < cycles + 1:
            raise LoopMeasureError(f"only {after.size} feedback edges after the phase step, {cycles + 1} needed")
        return measure.edge_offsets(ref, after)

    offsets = offsets_after(ref, fb)
    if held is not None:
        offsets = offsets - offsets_after(*held)
    if offsets[0] == 0:
        raise LoopMeasureError("the phase step left no offset to correct")
    return offsets, float((offsets[0] - offsets[-1]) * np.sign(offsets[0]))


def edge_time(time, wave, near):
    low = measure.crossings(time, wave, 0.2 * LOGIC_HIGH, "rise")
    high = measure.crossings(time, wave, 0.8 * LOGIC_HIGH, "rise")
    low = low[np.argmin(np.abs(low - near))]
    high = high[np.argmin(np.abs(high - near))]
    if high <= low:
        raise RuntimeError("feedback edge has no clean 20 to 80 % rise")
    return high - low


# vco fit: the band nearest the target, then a cubic in vtune through five points

def end_bands(header, netlist, folder, jobs=None):
    """Trim code and the band that the end bands' estimate names for the target."""
    from sim import vco as vcobench

    details = {}
    ends = vcobench.measure_vco(header, netlist, folder / "vco_ends", [0, 15], [0.6], jobs, details=details)
    guess = vcobench.band_estimate({band: ends[band][0.6] for band in ends}, RATIO * REFERENCE_HZ)
    return details["trim"], ends, guess


def fit_vco(header, netlist, folder, jobs=None, start=None):
    """Tuning curve of the band nearest the target; start is end_bands' answer where it has been run."""
    from sim import vco as vcobench

    target = RATIO * REFERENCE_HZ
    trim, ends, guess = start or end_bands(header, netlist, folder, jobs)
    neighbours = [band for band in (guess - 1, guess + 1) if 0 <= band <= 15]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        curve = pool.submit(vcobench.measure_vco, header, netlist, folder / "vco_fit", [guess], VCO_TUNE_POINTS, jobs,
                            trim=trim)
        near = pool.submit(vcobench.measure_vco, header, netlist, folder / "vco_near", neighbours, [0.6], jobs,
                           trim=trim)
        table = curve.result()
        table.update(near.result())
    band = min(table, key=lambda code: abs(table[code][0.6] - target))
    if band != guess:
        table.update(vcobench.measure_vco(header, netlist, folder / "vco_refit", [band], VCO_TUNE_POINTS, jobs,
                                          trim=trim))
    points = table[band]
    every = sorted({(int(code), float(point), float(hz)) for source in (ends, table) for code, row in source.items()
                    for point, hz in row.items()})
    vtune = np.array(sorted(points))
    vco_hz = np.array([points[point] for point in vtune])
    if not (vco_hz.min() < target < vco_hz.max()):
        raise RuntimeError(f"band {band} spans {vco_hz.min() / 1e9:.4f} to {vco_hz.max() / 1e9:.4f} GHz,"
                           f" missing {target / 1e9:.4f} GHz")
    fine = np.linspace(vtune[0], vtune[-1], 2001)
    curve = np.polyfit(vtune, vco_hz, 3)
    vlock = float(fine[np.argmin(np.abs(np.polyval(curve, fine) - target))])
    shifted = np.polyfit(vtune - vlock, (vco_hz - target) / RATIO, 3)
    k3, k2, k1, k0 = (float(value) for value in shifted)
    return {
        "band": int(band), "trim": int(trim), "fnom": REFERENCE_HZ, "v0": vlock, "vlock": vlock,
        "k0": k0, "k1": k1, "k2": k2, "k3": k3,
        "kvco_mhz_per_v": k1 * RATIO / 1e6,
        "kvco_local_mhz_per_v": {f"{point:.2f}": float(value) / 1e6 for point, value
                                 in zip(vtune, measure.local_slope(vtune, vco_hz, vtune))},
        "cvt": vcobench.VTUNE_LOAD_F,
        "table": {f"{point:.2f}": float(points[point]) for point in vtune},
        "points": every,
    }


def step_params(header, netlist, folder, fit, jobs=None):
    """Model parameters for the phase-step comparison: the tank from the loop's own VCO fit, pump, filter and PFD
    from their block runs at this corner, and the pump code of the transistor run in every band. Start-up
    figures come from the tt file, because the step is applied in lock."""
    from model import fit as fitting

    vdd = fitting.header_vdd(Path(header))
    decks = {"step_cp": fitting.cp_deck(header, netlist, vdd),
             "step_lf": fitting.lf_deck(header, netlist, fit["cvt"]),
             "step_pfd": fitting.pfd_deck(header, netlist, vdd)}
    runs = ngspice.run_decks(decks, folder, jobs)
    pump, lf, reset = fitting.loop_block_figures({name: runs[f"step_{name}"] for name in ("cp", "lf", "pfd")}, vdd)
    tank = fitting.fit_tank({(band, vtune): hz for band, vtune, hz in fit["points"]})
    params = json.loads(STEP_TEMPLATE.read_text())
    params.update(corner=os.environ.get("SIGNOFF_CORNER", "unknown"), icp_table=rtl.icp_table(),
                  cp={"icp_unit_a": pump["icp_unit_a"], "mismatch": pump["mismatch"]},
                  lf={name: lf[name] for name in ("r1", "c1", "c2", "r3", "c3")}, pfd={"reset_s": reset})
    params["vco"].update({name: tank[name] for name in ("l_h", "c_fixed_f", "c_lsb_f", "c_var_f")})
    return params


def model_step_run(header, netlist, folder, fit, jobs=None):
    from model import model as realmodel

    params = step_params(header, netlist, folder, fit, jobs)
    (folder / "step_params.json").write_text(json.dumps(params, indent=1))
    offsets = realmodel.step_response(params, folder / "model_step", step_s=PHASE_STEP, cycles=STEP_CYCLES + 1,
                                      band=fit["band"])
    return [value * 1e12 for value in offsets]


def step_error(transistor_ps, model_ps):
    """Largest difference between the two corrections of the phase step over the cycles, in per cent of the
    model's whole correction. Each correction is the offset's fall from the first cycle after the step."""
    transistor = np.asarray(transistor_ps, dtype=float)
    model = np.asarray(model_ps, dtype=float)
    count = min(transistor.size, model.size)
    if count < 3:
        raise LoopMeasureError(f"the step comparison needs three cycles, got {transistor.size} and {model.size}")
    transistor, model = transistor[:count], model[:count]
    correction_transistor = (transistor[0] - transistor) * np.sign(transistor[0])
    correction_model = (model[0] - model) * np.sign(model[0])
    if correction_model[-1] <= 0:
        raise LoopMeasureError("the model does not correct the phase step")
    return float(100 * np.max(np.abs(correction_transistor - correction_model)) / correction_model[-1])


def tuning_load(header, netlist, folder, fit, jobs=None):
    """The varactors' load on vtune at this corner, in the fitted band at the lock point, and where it came from."""
    from sim import vco as vcobench

    load = float(vcobench.vtune_load(header, netlist, folder / "vtune_load", fit["band"], fit["trim"], fit["vlock"],
                                     jobs))
    if not 0 < load < 10e-12:
        raise LoopMeasureError(f"the varactors' load on vtune comes out at {load:.3e} F")
    return load, f"measured at this corner in band {fit['band']} at {fit['vlock']:.3f} V"


def print_settling(settled):
    print(f"# freq_err_ppm, phase_err_ps: settling run, behavioural vco and dividers fitted at this corner,"
          f" every other loop block as transistors, {settled['folder']}; freq_err_ppm is the worst of the last"
          f" {FREQUENCY_CYCLES} reference cycles and of each half of them")
    if settled["left_range"]:
        print(f"# the settling run stopped at {settled['left_range_us']:.3f} us with vtune at"
              f" {settled['vtune_final_v']:.4f} V, outside the tuning range of {TUNING_RANGE[0]} to"
              f" {TUNING_RANGE[1]} V, so the loop does not lock; freq_err_ppm is the larger of its last feedback"
              f" cycles' and the vco's at the end of the range ({settled['range_error_ppm']:.0f} ppm)")
    print(f"freq_err_ppm = {settled['freq_err_ppm']:.3f}")
    if settled["phase_err_ps"] is None:
        print("# phase_err_ps is not given: no feedback edge followed a reference edge before the stop")
    else:
        print(f"phase_err_ps = {settled['phase_err_ps']:.3f}")
    print(f"start_offset_ps = {settled['start_offset_ps']:.1f}")


def print_transistor(bench, locked, model_ps, vlock=None):
    names = "vco_per_ref, pull_in_ps, total_mw" if bench == "loop" else "total_mw"
    print(f"# {names}: transistor run of the whole pll, {locked['folder']}; loop closed at {locked['close_ns']:.2f} ns")
    if bench == "loop":
        print(f"vco_per_ref_min = {locked['vco_per_ref_min']}")
        print(f"vco_per_ref_max = {locked['vco_per_ref_max']}")
        print("# vco_per_ref counts tank cycles between feedback edges moved by one delay to sit midway between"
              " tank edges; count_spread is the largest wander of the feedback edges from that point, in tank"
              " periods (0.5 would make a count ambiguous)")
        print(f"count_spread = {locked['count_spread']:.3f}")
        print(f"pull_in_ps = {locked['pull_in_ps']:.2f}")
        print(f"step_offset_ps = {locked['step_offset_ps']:.2f}")
        print("# pull_in_ps and step_offset_ps are the step run's offsets less those of the held run;"
              " raw_pull_in_ps is the step run's own")
        print(f"raw_pull_in_ps = {locked['raw_pull_in_ps']:.2f}")
        print("# step_err_pct: the transistor run's correction of the step against the real-number model's,"
              " largest difference over the cycles in per cent of the model's correction")
        thresholds = json.loads(STEP_TEMPLATE.read_text())["vtmon"]
        print("# the model takes tank, pump, filter and pfd from this corner; pkdet, ldo start, the amplitude table"
              " and vtmon's thresholds stay at tt, because the step is applied in lock, where they do not act"
              f" (vtune {vlock:.3f} V in lock, vtmon at {thresholds['vlo']} and {thresholds['vhi']} V)")
        print("# model offsets, ps: " + " ".join(f"{value:.2f}" for value in model_ps))
        print(f"step_err_pct = {step_error(locked['offsets_ps'], model_ps):.2f}")
    print(f"# transistor_mw: supply power over the held run's feedback periods from"
          f" {locked['power_window_ns'][0]:.2f} to {locked['power_window_ns'][1]:.2f} ns, after the close")
    print(f"transistor_mw = {locked['total_mw']:.3f}")
    print(f"# total_mw adds the logic's allocation of {LOGIC_ALLOCATION_MW} mW from the power budget,"
          " because the transistor deck holds no logic and pll_ctrl's own power is not simulated")
    print(f"total_mw = {locked['total_mw'] + LOGIC_ALLOCATION_MW:.3f}")


def run_bench(bench, header, netlist, folder, behavioural, jobs=None):
    summary = {"corner": os.environ.get("SIGNOFF_CORNER", "unknown")}
    start = end_bands(header, netlist, folder, jobs)
    trim, _, guess = start

    if bench == "power":
        # the supply current hardly depends on where in its band the vco runs, so no tuning curve is fitted
        print("# band_code: the end bands' estimate, with no tuning curve")
        print(f"band_code = {guess}")
        summary["fit"] = {"band": guess, "trim": trim}
        try:
            locked = transistor_run(header, netlist, folder, guess, trim, jobs, step=False)
        except (LoopMeasureError, measure.MeasureError) as problem:
            print(f"# transistor runs give no figure: {problem}")
            print("# total_mw is not given")
            locked = None
        if locked is not None:
            summary["transistor"] = locked
            print_transistor(bench, locked, None)
        (folder / f"{bench}_summary.json").write_text(json.dumps(summary, indent=1))
        return 0

    fit = fit_vco(header, netlist, folder, jobs, start=start)
    fit["cvt"], load_source = tuning_load(header, netlist, folder, fit, jobs)
    summary["fit"] = fit
    print(f"vtune_lock_v = {fit['vlock']:.4f}")
    print(f"kvco_lock_mhz_per_v = {fit['kvco_mhz_per_v']:.2f}")
    print(f"band_code = {fit['band']}")
    print(f"# cvt, the varactors' load on vtune in the settling run and the filter's run: {load_source}")
    print(f"cvt_pf = {fit['cvt'] * 1e12:.4f}")

    settled = settling_run(header, netlist, folder, fit, behavioural, jobs)
    summary["settling"] = settled
    print_settling(settled)
    if bench == "loop" and settled["left_range"]:
        print("# vco_per_ref, pull_in_ps, step_err_pct and total_mw are not given: the whole pll's runs and the"
              " model's step are made only for a loop that stays inside its tuning range")
    elif bench == "loop":
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            transistor = pool.submit(transistor_run, header, netlist, folder, fit["band"], fit["trim"], jobs)
            model_step = pool.submit(model_step_run, header, netlist, folder, fit, jobs)
            try:
                locked = transistor.result()
            except (LoopMeasureError, measure.MeasureError) as problem:
                print(f"# transistor runs give no figure: {problem}")
                print("# vco_per_ref, pull_in_ps, step_err_pct and total_mw are not given")
                locked = None
            model_ps = model_step.result()
        summary["model_step_ps"] = model_ps
        if locked is not None:
            summary["transistor"] = locked
            print_transistor(bench, locked, model_ps, fit["vlock"])

    (folder / f"{bench}_summary.json").write_text(json.dumps(summary, indent=1))
    return 0


def main():
    parser = argparse.ArgumentParser(description="harcc6 corner bench")
    parser.add_argument("bench", choices=["loop", "power", "settling"])
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to run behavioural")
    arguments = parser.parse_args()
    header = ngspice.corner_header()
    netlist = ngspice.corner_netlist()
    folder = ngspice.run_folder()
    behavioural = [name for name in arguments.behavioural.split(",") if name]
    raise SystemExit(run_bench(arguments.bench, header, netlist, folder, behavioural))


if __name__ == "__main__":
    main()
