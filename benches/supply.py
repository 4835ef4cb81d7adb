#!/usr/bin/env python3
import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import ngspice  # noqa: E402
from model.loopfilter import Loop, closed_loop, open_loop  # noqa: E402
from sim.measure import crossings  # noqa: E402

RIPPLE_HZ = 10e6
RIPPLE_PEAK = 10e-3
# The ripple is a cosine from the operating point at the supply's mean, its amplitude ramped in over 10 ns. A
# cosine leaves the slow poles of the regulator (1.3 MHz) and the bias filters (below 1 MHz) almost unexcited,
# where a sine would start them with the net area of its first half cycle, and the ramp spares the regulator's
# fast loop a 10 mV step. The regulators still ring for 20 to 40 ns after it (longest at ss), so the fit
# starts at 40 ns.
RIPPLE_RAMP = 10e-9
FIT_FROM = 40e-9
FIT_ORDER = 1

LOGIC_HIGH = 1.2
TRIM_MARGIN = 2
LOCK_WINDOW = (0.4, 0.8)
TUNE_RANGE = (0.3, 0.9)
KICK_A = 2e-3

# The decks leave blocks out and stand in for their supply current. The vco's comes from the model fit's vco run
# at the lock band, and each path's from a short run of the path deck without ripple (the buffers metered apart from
# the dividers behind them), both at this corner.
LOADS_STOP = 12e-9
LOADS_FROM = 4e-9
CLOCK_LOAD_F = 20e-15
ADC_LOAD_F = 150e-15
PFD_LOAD_F = 5e-15

# Every figure is half the difference of two runs with the ripple in opposite polarities, which takes off the
# start-up of the vco and the dividers and every even-order term. The vco runs pair (+, +) with (-, -) for the
# whole vco and (+, -) with each to split the regulators from the bias block.
STOP = 125e-9
VCO_STEP = 5e-12
VCO_SAVE_FROM = 10e-9
VCO_RUNS = {"vco_pp": (1, 1), "vco_mm": (-1, -1), "vco_pm": (1, -1)}

# the feedback and output paths run in one deck, clocked from a clean tank-like source
PATH_STEP = 5e-12
PATH_SAVE_FROM = 4e-9
PATH_RUNS = {"path_p": 1, "path_m": -1}
OUTPUT_ENABLE = 1.5e-9
DRIVE_PEAK = 0.4
DRIVE_OHM = 200
PATH_VECTORS = ["by24", "fb", "o", "out", "vddl", "vddo"]
METERS = ("fbpath", "fbbuf", "outpath", "outbuf")
# start sinks of the loads run alone, where the clocked currents are not yet known (tt, band 6, trim 28); they only
# hold the rails while the clock builds up, before the window that is averaged
LOADS_START_A = (0.34e-3, 1.36e-3)
START_LOAD_HOLD = 1.0e-9
START_LOAD_RAMP = 1.0e-9


class SupplyError(RuntimeError):
    def __init__(self, message, partial=None):
        super().__init__(message)
        self.partial = partial or {}


# lock point from the model parameters

def _number(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SupplyError(f"parameter {where}{key} is missing or not a number")
    return float(value)


def vco_hz(params, band, vtune):
    vco = params["vco"]
    c_var = np.polyval(list(reversed(vco["c_var_f"])), vtune)
    total = vco["c_fixed_f"] + band * vco["c_lsb_f"] + c_var
    if total <= 0:
        raise SupplyError(f"tank capacitance is not positive at band {band}, vtune {vtune}")
    return 1.0 / (2 * math.pi * math.sqrt(vco["l_h"] * total))


def lock_point(params):
    """Band whose lock vtune lies nearest the middle of the window, that vtune, and Kvco there (Hz/V)."""
    for key in ("l_h", "c_fixed_f", "c_lsb_f"):
        _number(params.get("vco"), key, "vco.")
    if len(params["vco"].get("c_var_f", [])) != 4:
        raise SupplyError("parameter vco.c_var_f must hold four coefficients")
    target = _number(params, "reference_hz", "") * _number(params, "ratio", "")
    middle = 0.5 * sum(LOCK_WINDOW)
    best = None
    for band in range(16):
        low, high = TUNE_RANGE
        f_low, f_high = vco_hz(params, band, low) - target, vco_hz(params, band, high) - target
        if f_low * f_high > 0:
            continue
        for _ in range(60):
            mid = 0.5 * (low + high)
            f_mid = vco_hz(params, band, mid) - target
            if f_mid * f_low > 0:
                low, f_low = mid, f_mid
            else:
                high = mid
        vtune = 0.5 * (low + high)
        if best is None or abs(vtune - middle) < abs(best[1] - middle):
            best = (band, vtune)
    if best is None:
        raise SupplyError(f"no band reaches {target / 1e9:.4f} GHz within {TUNE_RANGE[0]} to {TUNE_RANGE[1]} V")
    band, vtune = best
    kvco = (vco_hz(params, band, vtune + 1e-3) - vco_hz(params, band, vtune - 1e-3)) / 2e-3
    return band, vtune, kvco


def trim_code(params):
    amplitudes = params["vco"].get("amp_v")
    if not isinstance(amplitudes, list) or len(amplitudes) != 32:
        raise SupplyError("parameter vco.amp_v must hold 32 amplitudes")
    threshold = _number(params.get("pkdet"), "threshold_v", "pkdet.")
    passing = [code for code, amplitude in enumerate(amplitudes) if amplitude >= threshold]
    if not passing:
        return 31
    return min(passing[0] + TRIM_MARGIN, 31)


def loop_from_params(params):
    band, vtune, kvco = lock_point(params)
    filter_values = {key: _number(params.get("lf"), key, "lf.") for key in ("r1", "c1", "c2", "r3", "c3")}
    table = params.get("icp_table")
    if not isinstance(table, list) or len(table) != 16:
        raise SupplyError("parameter icp_table must hold 16 codes")
    icp = _number(params.get("cp"), "icp_unit_a", "cp.") * (table[band] + 1)
    # c3 already holds the varactors' load on vtune
    loop = Loop(icp=icp, kvco=kvco, n=_number(params, "ratio", ""), cload=0.0, **filter_values)
    return loop, dict(band=band, vtune=vtune, kvco=kvco, icp=icp, trim=trim_code(params))


# measurements

def edge_deviation(times, reference, max_shift, wrap=None):
    """Shift of each edge in times against the nearest edge of reference, for edges that pair within max_shift.
    With wrap, whole periods of the clock that launched both are taken off first. Returns the edge times and
    their shifts (positive when late)."""
    times = np.asarray(times, dtype=float)
    reference = np.asarray(reference, dtype=float)
    for name, edges in (("edges", times), ("reference edges", reference)):
        if edges.ndim != 1 or edges.size < 2:
            raise SupplyError(f"{name}: need at least two edges")
        if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise SupplyError(f"{name}: edge times must be finite and increasing")
    if not max_shift > 0:
        raise SupplyError("max_shift must be positive")
    index = np.clip(np.searchsorted(reference, times), 1, reference.size - 1)
    left, right = reference[index - 1], reference[index]
    nearest = np.where(np.abs(times - left) <= np.abs(times - right), left, right)
    shift = times - nearest
    if wrap is not None:
        if not wrap > 0:
            raise SupplyError("wrap must be positive")
        shift = shift - wrap * np.round(shift / wrap)
    paired = np.abs(shift) <= max_shift
    if np.count_nonzero(paired) < 0.9 * min(times.size, reference.size):
        raise SupplyError(f"only {np.count_nonzero(paired)} of {times.size} edges pair with the reference"
                          f" within {max_shift:.3e} s")
    return times[paired], shift[paired]


def ripple_phasor(t, y, frequency=RIPPLE_HZ, order=FIT_ORDER):
    """Complex amplitude P of the component at frequency, y = Re(P exp(j 2 pi f t)) plus a polynomial of the
    given order that takes up drift. Needs most of a ripple period of samples."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise SupplyError("time and value must be vectors of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise SupplyError("samples hold a value that is not finite")
    if t.size < order + 6:
        raise SupplyError(f"{t.size} samples are too few for a fit")
    span = t.max() - t.min()
    if span * frequency < 0.6:
        raise SupplyError(f"samples span {span * frequency:.2f} of a ripple period, at least 0.6 needed")
    omega = 2 * np.pi * frequency
    scaled = (t - t.mean()) / span
    columns = [scaled ** power for power in range(order + 1)] + [np.cos(omega * t), np.sin(omega * t)]
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    cosine, sine = solution[-2:]
    return complex(cosine, -sine)


def fit_spread(t, y, frequency=RIPPLE_HZ):
    """Relative change of the fitted amplitude when the drift polynomial gains an order; a large value means the
    run's slow transients are not separated from the ripple."""
    used = ripple_phasor(t, y, frequency, order=FIT_ORDER)
    higher = ripple_phasor(t, y, frequency, order=FIT_ORDER + 1)
    if used == 0:
        raise SupplyError("the fit found no ripple component")
    return abs(higher - used) / abs(used)


def stage_delays(inputs, outputs):
    """Delay from the last input edge before each output edge (s); output edges with no input before are dropped."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or outputs.ndim != 1 or inputs.size < 1 or outputs.size < 1:
        raise SupplyError("stage delays need input and output edges")
    if np.any(np.diff(inputs) <= 0) or np.any(np.diff(outputs) <= 0):
        raise SupplyError("edge times must be increasing")
    index = np.searchsorted(inputs, outputs) - 1
    keep = index >= 0
    return outputs[keep], outputs[keep] - inputs[index[keep]]


def through_loop(paths, loop, frequency=RIPPLE_HZ):
    """Output time deviation of each path (complex amplitude, seconds) through the closed loop.

    vco and bias modulate the free-running oscillator and reach the output through the loop's high pass;
    feedback delays the divided edge, which the loop follows with the opposite sign through its low pass;
    output adds its delay directly."""
    closed = complex(closed_loop(loop, frequency))
    high_pass = 1.0 - closed
    weights = {"vco": high_pass, "bias": high_pass, "feedback": -closed, "output": 1.0}
    unknown = set(paths) - set(weights)
    if unknown:
        raise SupplyError(f"unknown path {', '.join(sorted(unknown))}")
    missing = set(weights) - set(paths)
    if missing:
        raise SupplyError(f"missing path {', '.join(sorted(missing))}")
    result = {}
    for name, phasor in paths.items():
        if not np.isfinite(complex(phasor)):
            raise SupplyError(f"path {name} is not finite")
        result[name] = complex(phasor) * weights[name]
    return result


def jitter_summary(output_phasors):
    """Peak-to-peak figures in ps: each path, the total with every path in its worst phase (their sum) and the
    total with the phases as simulated."""
    summary = {f"dj_{name}_ps": 2 * abs(phasor) * 1e12 for name, phasor in output_phasors.items()}
    summary["supply_dj_ps"] = sum(summary.values())
    summary["supply_dj_phased_ps"] = 2 * abs(sum(output_phasors.values())) * 1e12
    return summary


# decks

def _source_levels(prefix, bits, value, supply):
    return "\n".join(f"r{prefix}{bit} {prefix}{bit} {supply if (value >> bit) & 1 else 0} 1k"
                     for bit in range(bits))


def _ripple(name, node, sign):
    omega = 2 * math.pi * RIPPLE_HZ
    return (f"b{name} {node} 0 v = {{vdd}} + {sign * RIPPLE_PEAK:g} * cos({omega:.6e} * time)"
            f" * min(time / {RIPPLE_RAMP:g}, 1)")


def _header(title, header, netlist, hierarchy=False):
    lines = [title,
             "* The bias ladder leaves a singular matrix in the first gmin steps at 125 C without a shunt to ground.",
             ".option rshunt=1e12 method=trap",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}"]
    if hierarchy:
        lines.append(f".include {ROOT / 'blocks' / 'fbdiv.sp'}")
    return "\n".join(lines)


def vco_deck(header, netlist, point, loop, main_sign, bias_sign, loads, stop=None):
    tune_c = max(loop.c3 - point['varactor_f'], 0.05e-12)
    return f"""{_header(f"supply ripple through the vco, regulators {main_sign:+d}, bias block {bias_sign:+d}", header, netlist)}

* 10 mV peak at 10 MHz; the bias block has a supply of its own so that its share can be split off
{_ripple('sup', 'vdd', main_sign)}
{_ripple('bsup', 'vddb', bias_sign)}

* logic outputs through 1 kohm
ren en vdd 1k
renb enb vddb 1k
{_source_levels('t', 5, point['trim'], 'vddb')}
{_source_levels('b', 4, point['band'], 'vdd')}

xbias vddb 0 enb t0 t1 t2 t3 t4 vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xmcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk ibpk ibpk 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldol vdd 0 en vref vddl ldo
xldoo vdd 0 en vref vddo ldo

xvco vddl 0 tankp tankn vtune vbm vba vbv b0 b1 b2 b3 vco
vtsrc vtsrc 0 {point['vtune']:.4f}
rtune vtsrc vtune {loop.r3:.1f}
ctune vtune 0 {tune_c:.4e} ; the filter's c3 less the varactor load

* buffers on both rails; the divider, odiv and obuf run in the path deck and stand here as their clock inputs
* and their supply current
xbufl vddl 0 tankp tankn fbckp fbckn vcobuf
cfbckp fbckp 0 {CLOCK_LOAD_F:.0e}
cfbckn fbckn 0 {CLOCK_LOAD_F:.0e}
rfbdiv vddl 0 {loads['vddl_v'] / loads['feedback_a']:.1f}
xbufo vddo 0 tankp tankn ockp ockn vcobuf
cockp ockp 0 {CLOCK_LOAD_F:.0e}
cockn ockn 0 {CLOCK_LOAD_F:.0e}
rodiv vddo 0 {loads['vddo_v'] / loads['output_a']:.1f}

ikick tankp tankn pwl(0 0 100p 0 110p {KICK_A:g} 160p {KICK_A:g} 170p 0)
.save v(tankp) v(tankn) v(vddl) v(vddo) v(vbm) v(vba) v(vbv)

.control
set num_threads=1
tran {VCO_STEP:.3e} {stop or STOP:.3e} {VCO_SAVE_FROM:.3e} {VCO_STEP:.3e}
let tank = v(tankp) - v(tankn)
wrdata vco.txt tank v(vddl) v(vddo) v(vbm) v(vba) v(vbv)
.endc
.end
"""


def _start_load(rail, path, extra):
    return f"""vm{path} {rail} {path} 0
isink{path} {rail} 0 pwl(0 {extra:.4e} {START_LOAD_HOLD:.3e} {extra:.4e} {START_LOAD_HOLD + START_LOAD_RAMP:.3e} 0)"""


def path_deck(header, netlist, frequency, sign, loads, stop=None, save_from=PATH_SAVE_FROM):
    ctank = 1.0 / ((2 * math.pi * frequency) ** 2 * 1e-9)
    saved = "v(xfbdiv.by24) v(fb) v(o) v(out) v(vddl) v(vddo) " + " ".join(f"i(vm{name})" for name in METERS)
    return f"""{_header(f"supply ripple through the feedback and output paths, supply {sign:+d}", header, netlist, hierarchy=True)}

{_ripple('sup', 'vdd', sign)}
ren en vdd 1k
xbias vdd 0 en 0 0 0 0 0 vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xmcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk ibpk ibpk 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldol vdd 0 en vref vddl ldo
xldoo vdd 0 en vref vddo ldo
rvco vddl 0 {loads['vddl_v'] / loads['vco_a']:.1f} ; the vco's supply current

* clean tank-like drive at the lock frequency, 200 ohm a side
vtp sp 0 sin(1.0 {DRIVE_PEAK} {frequency:.6e})
vtn sn 0 sin(1.0 {-DRIVE_PEAK} {frequency:.6e})
rtp sp tp {DRIVE_OHM}
rtn sn tn {DRIVE_OHM}
lt tp tn 1n
ct tp tn {ctank:.4e}

* Each path draws more when clocked than at the operating point, and its regulator would take a few hundred ns
* to recover from that step. A sink carries the difference until the clock has built up.
{_start_load('vddl', 'fbpath', loads['feedback_start_a'])}
{_start_load('vddo', 'outpath', loads['output_start_a'])}

* feedback path, its buffer metered apart
vmfbbuf fbpath fbbuf 0
xbufl fbbuf 0 tp tn fbckp fbckn vcobuf
xfbdiv fbpath vdd 0 fbckp fbckn fb fbdiv
cfb fb 0 {PFD_LOAD_F:.0e}

* output path, divide by 2, enabled once the selects have settled
rmode mode 0 1k
voen oens 0 pwl(0 0 {OUTPUT_ENABLE:.3e} 0 {OUTPUT_ENABLE + 50e-12:.3e} {LOGIC_HIGH})
roen oens oen 1k
vmoutbuf outpath outbuf 0
xbufo outbuf 0 tp tn ockp ockn vcobuf
xodiv outpath 0 ockp ockn mode oen o stopped odiv
xobuf outpath 0 o stopped out obuf
cadc out 0 {ADC_LOAD_F:.0e}
.save {saved}

.control
set num_threads=1
tran {PATH_STEP:.3e} {stop or STOP:.3e} {save_from:.3e} {PATH_STEP:.3e}
wrdata path.txt {saved}
.endc
.end
"""


def path_loads(folder, vco_a, start=LOADS_FROM):
    """Supply currents of the paths from a loads run: each path clocked (mean after start) and at the operating
    point (the first point), the buffers apart, and the rails' mean."""
    time_axis, signals = _columns(Path(folder) / "path.txt", PATH_VECTORS + [f"i_{name}" for name in METERS])
    late = time_axis >= start
    if np.count_nonzero(late) < 10:
        raise SupplyError(f"{folder}: the loads run holds too few points after {start * 1e9:.0f} ns")
    clocked = {name: float(np.mean(signals[f"i_{name}"][late])) for name in METERS}
    static = {name: float(signals[f"i_{name}"][0]) for name in METERS}
    for name, value in {**clocked, **{f"{key} at the operating point": value for key, value in static.items()}}.items():
        if not value > 0:
            raise SupplyError(f"{folder}: path current {name} is {value:.3g} A, not a load")
    return {"vco_a": float(vco_a), "vddl_v": float(np.mean(signals["vddl"][late])),
            "vddo_v": float(np.mean(signals["vddo"][late])),
            "feedback_a": clocked["fbpath"] - clocked["fbbuf"], "output_a": clocked["outpath"] - clocked["outbuf"],
            "feedback_path_a": clocked["fbpath"], "output_path_a": clocked["outpath"],
            "feedback_start_a": clocked["fbpath"] - static["fbpath"],
            "output_start_a": clocked["outpath"] - static["outpath"]}


# reading runs

def _columns(path, names):
    table = ngspice.read_table(path)
    if table.shape[1] != 2 * len(names):
        raise SupplyError(f"{path}: expected {len(names)} saved vectors, found {table.shape[1] // 2}")
    return table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def _vco_run(folder):
    time_axis, signals = _columns(folder / "vco.txt", ["tank", "vddl", "vddo", "vbm", "vba", "vbv"])
    amplitude = 0.5 * np.ptp(signals["tank"][time_axis > time_axis[-1] - 5e-9])
    if amplitude < 0.05:
        raise SupplyError(f"{folder}: the vco does not oscillate ({amplitude:.3g} V differential peak)")
    tank = crossings(time_axis, signals["tank"], 0.0, "rise")
    return dict(time=time_axis, signals=signals, tank=tank, amplitude=float(amplitude))


def _path_run(folder):
    time_axis, signals = _columns(folder / "path.txt", PATH_VECTORS + [f"i_{name}" for name in METERS])
    # obuf inverts, so the output's rising edge follows odiv's falling one
    run = dict(time=time_axis, signals=signals,
               by24=crossings(time_axis, signals["by24"], 0.5, "rise"),
               fb=crossings(time_axis, signals["fb"], LOGIC_HIGH / 2, "rise"),
               o=crossings(time_axis, signals["o"], 0.5, "fall"),
               out=crossings(time_axis, signals["out"], 0.5, "rise"))
    return run


def _half_difference(first, second, key, start, max_shift, wrap=None):
    times, shift = edge_deviation(first[key], second[key], max_shift, wrap)
    keep = times >= start
    return times[keep], 0.5 * shift[keep]


def _rail_phasor(first, second, name, start):
    time_axis = first["time"]
    keep = time_axis >= start
    other = np.interp(time_axis[keep], second["time"], second["signals"][name])
    return ripple_phasor(time_axis[keep], 0.5 * (first["signals"][name][keep] - other))


def vco_paths(runs, period):
    """Open-loop time deviation phasors of the vco's edges (s) and the rails' ripple (V), for the whole ripple and
    split into the regulators' supply and the bias block's."""
    pairs = {"total": ("vco_pp", "vco_mm"), "main": ("vco_pm", "vco_mm"), "bias": ("vco_pp", "vco_pm")}
    result = {}
    for share, (first, second) in pairs.items():
        a, b = runs[first], runs[second]
        times, shift = _half_difference(a, b, "tank", FIT_FROM, period / 4)
        result[share] = dict(vco=ripple_phasor(times, shift), spread=fit_spread(times, shift))
        for name in ("vddl", "vddo", "vbm", "vba", "vbv"):
            result[share][name] = _rail_phasor(a, b, name, FIT_FROM)
    return result


def delay_paths(runs, frequency):
    """Delay modulation phasors (s) of the feedback edge, of its level shifter alone and of the output's rising
    edge, with the fits' spread, the rails' ripple (V) and the delays of the level shifter and of obuf."""
    plus, minus = runs["path_p"], runs["path_m"]
    period = 1 / frequency
    result = {"failures": {}}
    for name in ("vddl", "vddo"):
        result[name] = _rail_phasor(plus, minus, name, FIT_FROM)
    least = {"fb": 15, "by24": 15, "out": 150}
    for key in ("fb", "by24", "out"):
        try:
            for run in (plus, minus):
                count = np.count_nonzero(run[key] >= FIT_FROM)
                if count < least[key]:
                    raise SupplyError(f"{count} {key} edges after {FIT_FROM * 1e9:.0f} ns, {least[key]} needed")
            # a divider may start on another input edge in each run, so whole input periods are taken off
            times, shift = _half_difference(plus, minus, key, FIT_FROM, period / 4, wrap=period)
            result[key] = ripple_phasor(times, shift)
            result[f"{key}_spread"] = fit_spread(times, shift)
            result[f"{key}_edges"] = int(times.size)
        except SupplyError as problem:
            result["failures"][key] = str(problem)
    if "fb" in result and "by24" in result:
        _, shifter = stage_delays(plus["by24"], plus["fb"])
        result["shifter_delay"] = float(np.median(shifter))
    if "out" in result:
        _, obuf = stage_delays(plus["o"], plus["out"][plus["out"] >= FIT_FROM])
        result["obuf_delay"] = float(np.median(obuf))
    return result


def supply_jitter(header, netlist, folder, params, jobs, trim=None, stop=None):
    """Figures of the supply bench; a path that cannot be measured raises SupplyError, with the other figures in
    its partial attribute."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    loop, point = loop_from_params(params)
    if trim is not None:
        point["trim"] = int(trim)
    frequency = params["reference_hz"] * params["ratio"]
    vco_a = _number(params.get("fit"), "vco_supply_a", "fit.")
    point["varactor_f"] = _number(params.get("fit"), "varactor_load_f", "fit.")
    started = time.monotonic()

    # the paths' currents at this corner, without ripple
    guess = dict(vco_a=vco_a, vddl_v=1.0, vddo_v=1.0, feedback_start_a=LOADS_START_A[0],
                 output_start_a=LOADS_START_A[1])
    deck = path_deck(header, netlist, frequency, 0, guess, stop=LOADS_STOP, save_from=0)
    loads = path_loads(ngspice.run_decks({"loads": deck}, folder, jobs)["loads"], vco_a)

    # longest runs first, so that two slots finish together
    decks = {name: path_deck(header, netlist, frequency, sign, loads, stop) for name, sign in PATH_RUNS.items()}
    decks.update({name: vco_deck(header, netlist, point, loop, *signs, loads, stop) for name, signs in VCO_RUNS.items()})
    folders = ngspice.run_decks(decks, folder, jobs)
    wall = time.monotonic() - started

    vco_runs = {name: _vco_run(folders[name]) for name in VCO_RUNS}
    vco_period = float(np.median(np.diff(vco_runs["vco_mm"]["tank"])))
    vco = vco_paths(vco_runs, vco_period)
    delays = delay_paths({name: _path_run(folders[name]) for name in PATH_RUNS}, frequency)

    main, bias = vco["main"], vco["bias"]
    open_loop_paths = {"vco": main["vco"], "bias": bias["vco"], "feedback": delays.get("fb", 0j),
                       "output": delays.get("out", 0j)}
    result = jitter_summary(through_loop(open_loop_paths, loop))
    missing = {"fb": "feedback", "out": "output"}
    for key, path in missing.items():
        if key in delays["failures"]:
            result.pop(f"dj_{path}_ps")
    if delays["failures"]:
        result.pop("supply_dj_ps")
        result.pop("supply_dj_phased_ps")
    gain = complex(open_loop(loop, RIPPLE_HZ))
    fm_scale = 2 * 2 * math.pi * RIPPLE_HZ / vco_period * 1e-3
    result.update({
        "band": point["band"], "vtune_v": point["vtune"], "trim": point["trim"],
        "kvco_mhz_per_v": point["kvco"] / 1e6, "icp_ua": point["icp"] * 1e6,
        "high_pass_10mhz": abs(1 / (1 + gain)), "closed_loop_10mhz": abs(gain / (1 + gain)),
        "vco_ghz": 1e-9 / vco_period, "vco_amp_v": vco_runs["vco_mm"]["amplitude"],
        "vddl_ripple_mv_pp": 2e3 * abs(main["vddl"]),
        "vddo_ripple_mv_pp": 2e3 * abs(delays["vddo"]),
        "vddl_rejection_db": 20 * math.log10(abs(main["vddl"]) / RIPPLE_PEAK),
        "vddo_rejection_db": 20 * math.log10(abs(delays["vddo"]) / RIPPLE_PEAK),
        "vco_fm_khz_pp": fm_scale * abs(main["vco"]),
        "bias_fm_khz_pp": fm_scale * abs(bias["vco"]),
        "vco_pushing_mhz_per_v": fm_scale * abs(main["vco"]) / (2e3 * abs(main["vddl"])),
        "vco_open_dj_ps": 2e12 * abs(main["vco"]),
        "bias_open_dj_ps": 2e12 * abs(bias["vco"]),
        "vco_whole_open_dj_ps": 2e12 * abs(vco["total"]["vco"]),
        "vbm_ripple_uv_pp": 2e6 * abs(bias["vbm"]),
        "vba_ripple_uv_pp": 2e6 * abs(bias["vba"]),
        "vbv_ripple_uv_pp": 2e6 * abs(bias["vbv"]),
        "feedback_vddl_ripple_mv_pp": 2e3 * abs(delays["vddl"]),
        "loads_a": {name: value for name, value in loads.items() if name.endswith("_a")},
        "wall_s": wall,
    })
    if "fb" in delays:
        result.update(feedback_open_dj_ps=2e12 * abs(delays["fb"]), feedback_edges=delays["fb_edges"])
    if "shifter_delay" in delays:
        result.update(shifter_open_dj_ps=2e12 * abs(delays["fb"] - delays["by24"]),
                      shifter_delay_ps=delays["shifter_delay"] * 1e12)
    if "out" in delays:
        result.update(output_open_dj_ps=2e12 * abs(delays["out"]), obuf_delay_ps=delays["obuf_delay"] * 1e12,
                      output_edges=delays["out_edges"])
    spreads = [main["spread"], bias["spread"]] + [delays[f"{key}_spread"] for key in ("fb", "out") if key in delays]
    result["fit_spread_pct"] = 100 * max(spreads)
    (folder / "supply.json").write_text(json.dumps({**result, "failures": delays["failures"]}, indent=1))
    if delays["failures"]:
        detail = "; ".join(f"{missing[key] if key in missing else key}: {text}"
                           for key, text in delays["failures"].items())
        raise SupplyError(f"path not measured ({detail})", partial=result)
    return result


def _order(result):
    first = ["supply_dj_ps", "dj_vco_ps", "dj_feedback_ps", "dj_output_ps", "dj_bias_ps", "supply_dj_phased_ps"]
    return [key for key in first if key in result] + [key for key in result if key not in first]


def _print(result):
    for key in _order(result):
        value = result[key]
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")


def main():
    parser = argparse.ArgumentParser(description="supply-induced deterministic jitter through the loop")
    parser.add_argument("--params", type=Path, required=True,
                        help="params.json of a model fit at the same corner (it holds the vco current and varactor load)")
    parser.add_argument("--folder", type=Path, help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--trim", type=int, help="vco trim code instead of the one the parameters give")
    arguments = parser.parse_args()
    if not arguments.params.is_file():
        raise SystemExit(f"no model parameter file {arguments.params}")
    params = json.loads(arguments.params.read_text())
    folder = arguments.folder or ngspice.run_folder()
    try:
        result = supply_jitter(ngspice.corner_header(), ngspice.corner_netlist(), folder, params,
                               ngspice.jobs_default(), trim=arguments.trim)
    except SupplyError as problem:
        if problem.partial:
            print("# figures of the paths that were measured; supply_dj_ps is not given")
            _print(problem.partial)
        print(f"supply bench failed: {problem}", file=sys.stderr)
        return 1
    except RuntimeError as problem:
        print(f"supply bench failed: {problem}", file=sys.stderr)
        return 1
    print(f"# ripple {2 * RIPPLE_PEAK * 1e3:.0f} mV pp at {RIPPLE_HZ / 1e6:.0f} MHz on the 1.2 V supply;"
          f" params {arguments.params}")
    _print(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
