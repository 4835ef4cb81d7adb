#!/usr/bin/env python3
import argparse
import concurrent.futures
import contextlib
import json
import os
import math
import re
import resource
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loopfilter  # noqa: E402

from sim import measure, ngspice  # noqa: E402

REFERENCE_HZ = 250e6
RATIO = 24
TARGET_HZ = RATIO * REFERENCE_HZ
COIL_H = 1.0e-9
TRIM_CODES = 32
TOP_CODE = 31

# Tank points: the trim search's own point, the band that it names for the target at five tuning voltages, and one
# band two away from that one at 0.6 V on the side away from the trim point's band (both sides where that band is
# next to it or the same), so that three bands at least four apart set the band step. The model's sweep over 245
# to 255 MHz stays within them.
TANK_TUNE_POINTS = (0.3, 0.4, 0.6, 0.8, 0.9)
TANK_SIDE_VTUNE = 0.6
TANK_SIDE_BANDS = 2
# frequency step of one band at 6 GHz, for the choice of the band only
TANK_BAND_STEP = 0.008
TANK_TOLERANCE = 2e-3
TANK_TOP_V = 0.9

# amplitude runs besides the trim search's, and the codes measured when the search fails
AMP_CODES = (0,)
AMP_CODES_UNTRIMMED = (0, 16, 24)
AMP_TOLERANCE = 0.05
AMP_FLOOR = 0.02

# start-up run at the top code, as the logic starts the vco, from a kick of about 6 fC
START_KICK_A = 0.1e-3
START_STOP = 26e-9
START_WINDOW = 3e-9
START_TOLERANCE = 0.03
LEVEL_RUN_STOP = 32e-9
LEVEL_RUN_WINDOW = 6e-9

# pkdet: step up, step down, then a ramp across the threshold and back at 1 V/us
PKDET_STEPS = ((10e-9, 0.8), (50e-9, 0.62))
PKDET_RAMP = (90e-9, 0.62, 0.74, 1e6)
PKDET_HOLD_BAND = 5e-3

# vtmon: ramps of 5 mV/us through each threshold
VTMON_RAMP = ((0, 0.35), (2e-6, 0.35), (22e-6, 0.45), (24e-6, 0.75), (44e-6, 0.85), (48e-6, 0.85),
              (68e-6, 0.75), (70e-6, 0.45), (90e-6, 0.35))

CP_CODES = 8
CP_DEFAULT_CODE = 3
CP_VCP = 0.6
CP_LINEARITY = 0.15

LF_VCP = 0.6
LF_BAND = (1e4, 3e8)
LF_TOLERANCE = 0.02

PFD_EDGE = 60e-12
# feedback delay of each reference cycle: three at zero for the reset overlap, then pairs around zero for the
# pump's gain near lock and two long errors for its settled current
PFD_ERRORS = (0.0, 0.0, 0.0, 10e-12, 10e-12, -10e-12, -10e-12, 0.5e-9, 1e-9)
PFD_ZERO_CYCLES = 3
# the pump's overshoot adds a charge that does not scale with the code, so its gain is measured at the code that
# pll_ctrl's table gives every band
PFD_PUMP_CODE = 2
PFD_SMALL = (4, 6)
PFD_LARGE = (7, 8)

LDO_EN_AT = 100e-9
LDO_STOP = 3e-6
LDO_BAND = 0.02

BANDWIDTH_TARGET = 2.5e6
BANDWIDTH_RANGE = (1.5e6, 4.0e6)
MARGIN_MIN = 50.0
WINDOW = (0.4, 0.8)
WINDOW_POINTS = 9
ICP_UNITS = 8


class FitError(RuntimeError):
    pass


# tank

def tank_capacitance(hz, l_h=COIL_H):
    hz = np.asarray(hz, dtype=float)
    return 1.0 / (l_h * (2 * math.pi * hz) ** 2)


def varactor(tank, vtune):
    c0, c1, c2, c3 = tank["c_var_f"]
    vtune = np.asarray(vtune, dtype=float)
    return c0 + vtune * (c1 + vtune * (c2 + vtune * c3))


def tank_frequency(tank, band, vtune):
    total = tank["c_fixed_f"] + band * tank["c_lsb_f"] + varactor(tank, vtune)
    return 1.0 / (2 * math.pi * np.sqrt(tank["l_h"] * total))


def tank_gain(tank, band, vtune):
    """df/dvtune in Hz/V."""
    _, c1, c2, c3 = tank["c_var_f"]
    vtune = np.asarray(vtune, dtype=float)
    total = tank["c_fixed_f"] + band * tank["c_lsb_f"] + varactor(tank, vtune)
    slope = c1 + 2 * c2 * vtune + 3 * c3 * vtune ** 2
    return -0.5 * tank_frequency(tank, band, vtune) * slope / total


def tank_band(trim_hz, trim_band, target=TARGET_HZ, step=TANK_BAND_STEP, bands=16):
    """Band nearest target at the trim point's tuning voltage, from that point's frequency and a nominal band step
    at the target; a higher code adds capacitance."""
    if isinstance(trim_hz, bool) or not (isinstance(trim_hz, (int, float)) and math.isfinite(trim_hz) and trim_hz > 0):
        raise FitError(f"trim point frequency {trim_hz!r} is not a positive number")
    lsb = 2 * step * float(tank_capacitance(TARGET_HZ))
    trim_c = float(tank_capacitance(trim_hz))
    return min(range(bands), key=lambda band: (abs(trim_c + (band - trim_band) * lsb - tank_capacitance(target)), band))


def tank_plan(trim_hz, trim_band, trim_vtune, target=TARGET_HZ, bands=16):
    """{band: tuning voltages} still to run after the trim point (trim_band, trim_vtune at trim_hz). Where the band
    away from the trim band falls off the bank, the one towards it is taken."""
    nearest = tank_band(trim_hz, trim_band, target)
    plan = {nearest: TANK_TUNE_POINTS}
    away = nearest + TANK_SIDE_BANDS * (1 if nearest > trim_band else -1)
    if abs(nearest - trim_band) >= TANK_SIDE_BANDS and 0 <= away < bands:
        sides = [away]
    else:
        sides = [band for band in (nearest - TANK_SIDE_BANDS, nearest + TANK_SIDE_BANDS) if 0 <= band < bands]
    for band in sides:
        plan.setdefault(band, (TANK_SIDE_VTUNE,))
    for band in list(plan):
        plan[band] = tuple(vtune for vtune in plan[band] if (band, vtune) != (trim_band, trim_vtune))
        if not plan[band]:
            del plan[band]
    return plan


def fit_tank(points, l_h=COIL_H, tolerance=TANK_TOLERANCE, top=TANK_TOP_V):
    """Tank capacitances from {(band, vtune): Hz}: c_fixed + band c_lsb + c_var(vtune), c_var a cubic that is zero
    at the top of the tuning range. Fails when a point misses the fit by more than tolerance in frequency."""
    if not isinstance(points, dict) or len(points) < 6:
        raise FitError(f"tank fit needs at least six points, got {points!r}")
    keys = sorted(points)
    bands = np.array([float(band) for band, _ in keys])
    vtunes = np.array([float(vtune) for _, vtune in keys])
    try:
        hz = np.array([float(points[key]) for key in keys])
    except (TypeError, ValueError):
        raise FitError("tank points must be numbers") from None
    if not (np.all(np.isfinite(hz)) and np.all(hz > 0)):
        raise FitError("tank frequencies must be finite and positive")
    if np.unique(bands).size < 2 or np.unique(vtunes).size < 4:
        raise FitError("tank fit needs two bands and four tuning voltages")
    capacitance = tank_capacitance(hz, l_h) * 1e12
    design = np.column_stack([np.ones_like(bands), bands, vtunes, vtunes ** 2, vtunes ** 3])
    solution, _, rank, _ = np.linalg.lstsq(design, capacitance, rcond=None)
    if rank < design.shape[1]:
        raise FitError("tank points do not determine the fit")
    constant, lsb, c1, c2, c3 = (float(value) * 1e-12 for value in solution)
    c0 = -(c1 * top + c2 * top ** 2 + c3 * top ** 3)
    tank = {"l_h": l_h, "c_fixed_f": constant - c0, "c_lsb_f": lsb, "c_var_f": [c0, c1, c2, c3]}
    if tank["c_fixed_f"] <= 0 or lsb <= 0:
        raise FitError(f"tank fit gives c_fixed {tank['c_fixed_f']:.4e} F and c_lsb {lsb:.4e} F")
    residual = tank_frequency(tank, bands, vtunes) / hz - 1
    worst = int(np.argmax(np.abs(residual)))
    if abs(residual[worst]) > tolerance:
        band, vtune = keys[worst]
        raise FitError(f"tank fit misses band {band} at {vtune} V by {100 * residual[worst]:.3f} %"
                       f" (limit {100 * tolerance:.2f} %)")
    tank["residual"] = float(np.max(np.abs(residual)))
    return tank


def lock_point(tank, band, target=TARGET_HZ, low=WINDOW[0], high=WINDOW[1], count=801):
    """vtune in low..high where the band meets target, and whether the band reaches it there; otherwise the
    middle of the window, where the band search leaves vtune."""
    grid = np.linspace(low, high, count)
    error = tank_frequency(tank, band, grid) - target
    change = np.nonzero(np.sign(error[:-1]) * np.sign(error[1:]) <= 0)[0]
    if change.size:
        index = change[0]
        e0, e1 = error[index], error[index + 1]
        vtune = grid[index] if e1 == e0 else grid[index] - e0 * (grid[index + 1] - grid[index]) / (e1 - e0)
        return float(vtune), True
    return 0.5 * (low + high), False


# amplitude

def amplitude_table(samples, codes=TRIM_CODES):
    """Amplitude at every trim code, linear between the measured codes and held beyond them."""
    if not isinstance(samples, dict) or len(samples) < 2:
        raise FitError("amplitude table needs at least two measured codes")
    measured = sorted(samples)
    if any(not isinstance(code, (int, np.integer)) or not 0 <= code < codes for code in measured):
        raise FitError(f"trim codes must be integers in 0..{codes - 1}")
    values = np.array([samples[code] for code in measured], dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values >= 0)):
        raise FitError("amplitudes must be finite and not negative")
    return [float(value) for value in np.interp(np.arange(codes), measured, values)]


def _signal(t, v):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise FitError("waveform must be numbers") from None
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise FitError("waveform must be two vectors of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise FitError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise FitError("time does not increase")
    return t, v


def envelope(t, diff, period, samples=40):
    """Peak of |diff| over one period centred on each point of a uniform grid (grid, envelope)."""
    t, diff = _signal(t, diff)
    step = period / samples
    grid = np.arange(t[0], t[-1], step)
    if grid.size < 2 * samples:
        raise FitError("waveform shorter than two periods")
    magnitude = np.abs(np.interp(grid, t, diff))
    peaks = np.lib.stride_tricks.sliding_window_view(magnitude, samples + 1).max(axis=1)
    return grid[samples // 2: samples // 2 + peaks.size], peaks


def oscillation_period(t, diff, window):
    t, diff = _signal(t, diff)
    last = t >= t[-1] - window
    edges = measure.crossings(t[last], diff[last], 0.0, "rise")
    if edges.size < 5:
        raise FitError(f"only {edges.size} rising zero crossings in the last {window * 1e9:.1f} ns")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def settled_amplitude(t, diff, window, tolerance, floor=AMP_FLOOR):
    """Envelope over the last window, checked against the window before it, and the oscillation period."""
    t, diff = _signal(t, diff)
    if t[-1] - t[0] < 2 * window:
        raise FitError(f"waveform spans {(t[-1] - t[0]) * 1e9:.2f} ns, less than two windows")
    period = oscillation_period(t, diff, window)
    grid, peaks = envelope(t, diff, period)
    last = peaks[grid >= t[-1] - window]
    before = peaks[(grid >= t[-1] - 2 * window) & (grid < t[-1] - window)]
    if last.size == 0 or before.size == 0:
        raise FitError("envelope leaves no window to compare")
    amplitude, previous = float(np.mean(last)), float(np.mean(before))
    if abs(amplitude - previous) > tolerance * max(amplitude, floor):
        raise FitError(f"amplitude still moving: {previous:.3f} then {amplitude:.3f} V")
    return amplitude, period, grid, peaks


def level_amplitude(t, diff, window, tolerance, floor=AMP_FLOOR):
    """Settled amplitude of a run, zero where the oscillation has died over the last two windows."""
    t, diff = _signal(t, diff)
    if t[-1] - t[0] < 2 * window:
        raise FitError(f"waveform spans {(t[-1] - t[0]) * 1e9:.2f} ns, less than two windows")
    if np.max(np.abs(diff[t >= t[-1] - 2 * window])) < floor:
        return 0.0
    return settled_amplitude(t, diff, window, tolerance, floor)[0]


def start_figures(t, diff, window=START_WINDOW, tolerance=START_TOLERANCE):
    """Settled amplitude, first-order time constant and start delay of a growing oscillation: the envelope
    a (1 - exp(-(t - start) / tau)) meets the measured one at 10 % and 90 % of its settled value."""
    amplitude, _, grid, peaks = settled_amplitude(t, diff, window, tolerance)
    if amplitude < 0.05:
        raise FitError(f"no oscillation (differential amplitude {amplitude:.3f} V)")
    times = []
    for fraction in (0.1, 0.9):
        level = fraction * amplitude
        above = np.nonzero(peaks >= level)[0]
        if above.size == 0 or above[0] == 0:
            raise FitError(f"envelope does not rise through {100 * fraction:.0f} % of its settled value")
        index = above[0]
        g0, g1, p0, p1 = grid[index - 1], grid[index], peaks[index - 1], peaks[index]
        times.append(g1 if p1 == p0 else g0 + (level - p0) * (g1 - g0) / (p1 - p0))
    t10, t90 = times
    if t90 <= t10:
        raise FitError("envelope reaches 90 % before 10 %")
    tau = (t90 - t10) / math.log(9)
    return amplitude, float(tau), float(t10 - tau * math.log(10 / 9))


# block waveforms

def value_at_edge(t, stimulus, flag, level, edge, after=0.0):
    """The stimulus where the flag first crosses level in the given direction after a time."""
    t, stimulus = _signal(t, stimulus)
    _, flag = _signal(t, flag)
    part = t >= after
    try:
        edges = measure.crossings(t[part], flag[part], level, edge)
    except measure.MeasureError as problem:
        raise FitError(str(problem)) from None
    if edges.size == 0:
        raise FitError(f"no {edge} of the flag through {level:g} after {after:.3e} s")
    return float(np.interp(edges[0], t, stimulus)), float(edges[0])


def settle_time(t, v, start, stop, band):
    """Time from start until v stays within band of its mean over the last fifth of start..stop."""
    t, v = _signal(t, v)
    part = (t >= start) & (t <= stop)
    if np.count_nonzero(part) < 10:
        raise FitError(f"too few points between {start:.3e} and {stop:.3e} s")
    tp, vp = t[part], v[part]
    final = float(np.mean(vp[tp >= stop - 0.2 * (stop - start)]))
    outside = np.nonzero(np.abs(vp - final) > band)[0]
    if outside.size == 0:
        return 0.0
    if tp[outside[-1]] >= stop - 0.2 * (stop - start):
        raise FitError(f"not settled within {band:g} by {stop:.3e} s")
    return float(tp[outside[-1] + 1] - start)


def pkdet_figures(table, vdd):
    """Threshold, hysteresis and settling of the detector from columns time, amplitude, amp_ok, hold node."""
    t, amplitude, ok, hold = table_columns(table, 4)
    level = vdd / 2
    (up_at, _), (down_at, _) = PKDET_STEPS
    ramp_start, ramp_low, ramp_high, slope = PKDET_RAMP
    ramp_top = ramp_start + (ramp_high - ramp_low) / slope
    _, ok_up = value_at_edge(t, amplitude, ok, level, "rise", up_at)
    _, ok_down = value_at_edge(t, amplitude, ok, level, "fall", down_at)
    if not (up_at < ok_up < down_at and down_at < ok_down < ramp_start):
        raise FitError("amp_ok does not follow the amplitude steps")
    hold_up = settle_time(t, hold, up_at, down_at, PKDET_HOLD_BAND)
    hold_down = settle_time(t, hold, down_at, ramp_start, PKDET_HOLD_BAND)
    rise, _ = value_at_edge(t, amplitude, ok, level, "rise", ramp_start)
    fall, _ = value_at_edge(t, amplitude, ok, level, "fall", ramp_top)
    if rise < fall:
        raise FitError(f"amp_ok rises at {rise:.3f} V, below its fall at {fall:.3f} V")
    settle = max(ok_up - up_at, ok_down - down_at, hold_up, hold_down)
    return {"threshold_v": 0.5 * (rise + fall), "hysteresis_v": rise - fall, "settle_s": settle}


def vtmon_figures(table, vdd):
    """Trip points from columns time, vtune, vt_lo, vt_hi on a ramp up and back down."""
    t, vtune, low, high = table_columns(table, 4)
    level = vdd / 2
    top = t[np.argmax(vtune)]
    lo_clear, _ = value_at_edge(t, vtune, low, level, "fall")
    hi_set, _ = value_at_edge(t, vtune, high, level, "rise")
    hi_clear, _ = value_at_edge(t, vtune, high, level, "fall", top)
    lo_set, _ = value_at_edge(t, vtune, low, level, "rise", top)
    if not (lo_set <= lo_clear < hi_clear <= hi_set):
        raise FitError(f"vtmon trips out of order: vt_lo {lo_set:.3f}/{lo_clear:.3f} V,"
                       f" vt_hi {hi_clear:.3f}/{hi_set:.3f} V")
    return {"vlo": 0.5 * (lo_set + lo_clear), "vhi": 0.5 * (hi_set + hi_clear),
            "hysteresis_lo_v": lo_clear - lo_set, "hysteresis_hi_v": hi_set - hi_clear}


def high_intervals(t, v, level):
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    if v[0] > level:
        rises = np.concatenate([[t[0]], rises])
    if v[-1] > level:
        falls = np.concatenate([falls, [t[-1]]])
    if rises.size != falls.size or np.any(falls < rises):
        raise FitError("pulse edges do not pair")
    return list(zip(rises, falls))


def pfd_overlap(table, vdd, after=0.0, before=None):
    """Shortest time with up and dn both high, over every overlap that starts after a time and ends before
    another (by default, the end of the run)."""
    t, up, down = table_columns(table, 3)
    level = vdd / 2
    before = t[-1] if before is None else before
    widths = []
    for up_rise, up_fall in high_intervals(t, up, level):
        for down_rise, down_fall in high_intervals(t, down, level):
            start, end = max(up_rise, down_rise), min(up_fall, down_fall)
            if end > start and start > after and end < min(before, t[-1]):
                widths.append(end - start)
    if len(widths) < 2:
        raise FitError(f"only {len(widths)} whole up/dn overlaps")
    return float(min(widths))


def ldo_start(table, vdd, band=LDO_BAND):
    """Time from en rising to both outputs staying within band of their final values, columns time, en, outputs."""
    t, en, *outputs = table_columns(table, 4)
    _, enabled = value_at_edge(t, en, en, vdd / 2, "rise")
    times = []
    for output in outputs:
        final = float(np.mean(output[t >= t[-1] - 0.05 * (t[-1] - t[0])]))
        if final <= 0.1:
            raise FitError(f"regulator output ends at {final:.3f} V")
        times.append(settle_time(t, output / final, enabled, t[-1], band))
    return max(times)


def cycle_charges(t, current, first, period, indices):
    """Charge of the reference cycles k given, each centred on first + k period."""
    charges = {}
    for index in indices:
        start = first + (index - 0.5) * period
        window = (t >= start) & (t <= start + period)
        if start < t[0] or start + period > t[-1] or np.count_nonzero(window) < 10:
            raise FitError(f"reference cycle {index} is not inside the run")
        charges[index] = float(np.trapezoid(current[window], t[window]))
    return charges


def pump_gain(t, current, errors, first, period, small=PFD_SMALL, large=PFD_LARGE):
    """Charge per second of phase error near zero, from two cycles at opposite small errors, and far from it,
    from two cycles at long errors; the pump's current shows in the second only."""
    errors = np.asarray(errors, dtype=float)
    if max(*small, *large) >= errors.size:
        raise FitError(f"{errors.size} cycle errors given, cycles {small} and {large} asked")
    charges = cycle_charges(t, np.asarray(current, dtype=float), first, period, (*small, *large))
    pairs = {}
    for name, (one, other) in (("small", small), ("large", large)):
        if errors[one] == errors[other]:
            raise FitError(f"the {name}-error cycles {one} and {other} have one error")
        pairs[name] = (charges[one] - charges[other]) / (errors[one] - errors[other])
    if pairs["small"] <= 0 or pairs["large"] <= 0:
        raise FitError(f"the pump's charge does not rise with phase error ({pairs['small']:.3e},"
                       f" {pairs['large']:.3e} A)")
    return {"gain_small_a": float(pairs["small"]), "gain_large_a": float(pairs["large"]),
            "gain_ratio": float(pairs["small"] / pairs["large"])}


def pump_figures(currents, default=CP_DEFAULT_CODE, linearity=CP_LINEARITY):
    """Unit current through the origin over every code and the up/down mismatch at the default code, from
    {code: (up, down)} in amperes."""
    if not isinstance(currents, dict) or len(currents) < 2 or default not in currents:
        raise FitError(f"pump currents need at least two codes including {default}")
    codes = np.array(sorted(currents), dtype=float)
    pairs = np.array([currents[int(code)] for code in codes], dtype=float)
    if pairs.shape != (codes.size, 2) or not np.all(np.isfinite(pairs)) or np.any(pairs <= 0):
        raise FitError("pump currents must be positive pairs")
    mean = pairs.mean(axis=1)
    units = codes + 1
    unit = float(np.sum(mean * units) / np.sum(units ** 2))
    spread = float(np.max(np.abs(mean / (unit * units) - 1)))
    if spread > linearity:
        raise FitError(f"pump current departs from unit x (code + 1) by {100 * spread:.1f} %")
    up, down = currents[default]
    return {"icp_unit_a": unit, "mismatch": float(2 * (up - down) / (up + down)), "linearity": spread}


# loop filter

def filter_admittance(parameters, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    r1, c1, c2, r3, c3 = (parameters[name] for name in ("r1", "c1", "c2", "r3", "c3"))
    return s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)


def fit_filter(f, impedance, transfer, band=LF_BAND, tolerance=LF_TOLERANCE):
    """R1, C1, C2, R3 and C3 from the impedance at vcp and the transfer from vcp to vtune."""
    try:
        f = np.asarray(f, dtype=float)
        impedance = np.asarray(impedance, dtype=complex)
        transfer = np.asarray(transfer, dtype=complex)
    except (TypeError, ValueError):
        raise FitError("filter response must be numbers") from None
    if f.ndim != 1 or f.shape != impedance.shape or f.shape != transfer.shape:
        raise FitError("filter response must be vectors of one length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(impedance)) and np.all(np.isfinite(transfer))):
        raise FitError("filter response holds a value that is not finite")
    use = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(use) < 10 or np.any(impedance[use] == 0) or np.any(transfer[use] == 0):
        raise FitError("too few filter points in the fitted band")
    f, impedance, transfer = f[use], impedance[use], transfer[use]
    omega = 2 * np.pi * f

    # the vtune pole from the transfer, 1 / H - 1 = j w R3 C3
    excess = 1 / transfer - 1
    tau3 = float(np.sum(excess.imag * omega) / np.sum(omega ** 2))
    if tau3 <= 0:
        raise FitError("no pole in the transfer to vtune")

    # for a given zero time constant the admittance is linear in C1, C2, C3
    admittance = 1 / impedance
    weight = 1 / np.abs(admittance)

    def solve(tau1):
        s = 1j * omega
        columns = np.column_stack([s / (1 + s * tau1), s, s / (1 + s * tau3)]) * weight[:, None]
        target = admittance * weight
        design = np.vstack([columns.real, columns.imag])
        values, *_ = np.linalg.lstsq(design, np.concatenate([target.real, target.imag]), rcond=None)
        misfit = np.linalg.norm(design @ values - np.concatenate([target.real, target.imag]))
        return misfit, values

    grid = np.logspace(-10, -4, 121)
    misfits = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(misfits))
    low, high = math.log(grid[max(best - 1, 0)]), math.log(grid[min(best + 1, grid.size - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        a, b = high - ratio * (high - low), low + ratio * (high - low)
        if solve(math.exp(a))[0] < solve(math.exp(b))[0]:
            high = b
        else:
            low = a
    tau1 = math.exp(0.5 * (low + high))
    _, (c1, c2, c3) = solve(tau1)
    if min(c1, c2, c3) <= 0:
        raise FitError(f"filter fit gives C1 {c1:.3e}, C2 {c2:.3e}, C3 {c3:.3e} F")
    parameters = {"r1": tau1 / c1, "c1": float(c1), "c2": float(c2), "r3": tau3 / c3, "c3": float(c3)}
    misfit = np.abs(1 / filter_admittance(parameters, f) / impedance - 1)
    pole = np.abs((1 / (1 + 1j * omega * tau3)) / transfer - 1)
    worst = float(max(misfit.max(), pole.max()))
    if worst > tolerance:
        raise FitError(f"filter fit misses the response by {100 * worst:.2f} % (limit {100 * tolerance:.1f} %)")
    parameters["residual"] = worst
    return parameters


# pump table

def loop_at(filter_values, icp, kvco):
    return loopfilter.Loop(icp=icp, kvco=kvco, n=RATIO, r1=filter_values["r1"], c1=filter_values["c1"],
                           c2=filter_values["c2"], r3=filter_values["r3"], c3=filter_values["c3"])


def loop_figures(filter_values, icp, kvco):
    """Bandwidth (Hz) and phase margin (degrees), or None where the loop has no solution."""
    try:
        loop = loop_at(filter_values, icp, kvco)
        return loopfilter.bandwidth(loop), loopfilter.phase_margin(loop)
    except loopfilter.LoopError:
        return None


def violation(row, bandwidth=BANDWIDTH_RANGE, margin=MARGIN_MIN):
    """Largest relative shortfall of a code's window figures against the bandwidth range and margin."""
    if row["bw_low"] is None:
        return math.inf
    return max(bandwidth[0] / row["bw_low"] - 1, row["bw_high"] / bandwidth[1] - 1, (margin - row["pm_low"]) / margin,
               0.0)


def pick_code(filter_values, icp_unit, lock_kvco, window_kvcos, target=BANDWIDTH_TARGET, bandwidth=BANDWIDTH_RANGE,
              margin=MARGIN_MIN, units=ICP_UNITS):
    """Pump code whose bandwidth at the lock gain is nearest target among those that hold the bandwidth range
    and margin at every window gain; when none holds, the one that misses by the least, marked as a miss."""
    rows = []
    for code in range(units):
        icp = icp_unit * (code + 1)
        lock = loop_figures(filter_values, icp, lock_kvco)
        spread = [loop_figures(filter_values, icp, kvco) for kvco in window_kvcos]
        solved = [figure for figure in spread if figure is not None]
        row = dict(code=code, lock=lock, bw_low=min((bw for bw, _ in solved), default=None),
                   bw_high=max((bw for bw, _ in solved), default=None),
                   pm_low=min((pm for _, pm in solved), default=None))
        row["holds"] = lock is not None and len(solved) == len(spread) and violation(row, bandwidth, margin) == 0
        rows.append(row)
    candidates = [row for row in rows if row["lock"] is not None]
    if not candidates:
        raise FitError(f"no pump code gives a loop at {lock_kvco / 1e6:.1f} MHz/V")
    holding = [row for row in candidates if row["holds"]]
    if holding:
        return min(holding, key=lambda row: (abs(row["lock"][0] - target), row["code"])), True
    return min(candidates, key=lambda row: (violation(row, bandwidth, margin), abs(row["lock"][0] - target))), False


def icp_table(tank, filter_values, icp_unit, bands=16, window=WINDOW, points=WINDOW_POINTS):
    codes, detail, misses = [], [], []
    grid = np.linspace(window[0], window[1], points)
    for band in range(bands):
        vlock, reached = lock_point(tank, band, TARGET_HZ, *window)
        kvco = float(tank_gain(tank, band, vlock))
        window_kvcos = [float(value) for value in tank_gain(tank, band, grid)]
        if kvco <= 0:
            raise FitError(f"band {band} falls with vtune at {vlock:.3f} V")
        chosen, holds = pick_code(filter_values, icp_unit, kvco, window_kvcos)
        codes.append(chosen["code"])
        if not holds:
            misses.append(band)
        detail.append({"band": band, "code": chosen["code"], "vlock": vlock, "reaches_target": reached,
                       "kvco_hz_per_v": kvco, "kvco_window_hz_per_v": [min(window_kvcos), max(window_kvcos)],
                       "bw_lock_hz": chosen["lock"][0], "pm_lock_deg": chosen["lock"][1],
                       "bw_window_hz": [chosen["bw_low"], chosen["bw_high"]], "pm_window_deg": chosen["pm_low"],
                       "holds": holds})
    return codes, misses, detail


# simulation output

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def log_figures(text, names):
    """Named figures from ngspice's echo lines; fails on a missing or unreadable one."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise FitError(f"simulation printed no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise FitError(f"simulation printed {name} = {found[name]!r}") from None
        if not math.isfinite(value):
            raise FitError(f"simulation printed {name} = {found[name]!r}")
        figures[name] = value
    return figures


def table_columns(table, count):
    """Time and count - 1 signals from a wrdata table of real vectors (time, value pairs)."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] < 2 * (count - 1) or table.shape[0] < 4:
        raise FitError(f"expected {count - 1} saved vectors, got a table of shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise FitError("table holds a value that is not finite")
    return [table[:, 0]] + [table[:, 2 * index + 1] for index in range(count - 1)]


def ac_columns(table, count):
    """Frequency and count complex vectors from a wrdata table of AC vectors (frequency, real, imaginary)."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] < 3 * count or table.shape[0] < 4:
        raise FitError(f"expected {count} complex vectors, got a table of shape {table.shape}")
    return [table[:, 0]] + [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count)]


def header_vdd(header):
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise FitError(f"{header} sets no vdd")
    return float(found.group(1))


# decks

def _includes(header, netlist):
    return f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def pkdet_deck(header, netlist):
    (up_at, high), (down_at, low) = PKDET_STEPS
    ramp_start, ramp_low, ramp_high, slope = PKDET_RAMP
    ramp_top = ramp_start + (ramp_high - ramp_low) / slope
    stop = ramp_top + (ramp_high - ramp_low) / slope
    amplitude = pwl([(0, 0), (up_at, 0), (up_at + 0.1e-9, high), (down_at, high), (down_at + 0.1e-9, low),
                     (ramp_start, ramp_low), (ramp_top, ramp_high), (stop, ramp_low)])
    return f"""pkdet fit: steps and a ramp of the tank amplitude
{_includes(header, netlist)}
* the bias ladder's resistors leave singular matrices in gmin stepping without a shunt to ground
.option rshunt=1e12
vsup vdd 0 dc {{vdd}}
xbias vdd 0 vdd vdd vdd vdd vdd vdd vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tank stand-in at 6 GHz around 1.0 V through 200 ohm a side, differential peak amplitude v(am)
vam am 0 {amplitude}
bp sp 0 v = 1.0 + 0.5*v(am)*sin(2*pi*6e9*time)
bn sn 0 v = 1.0 - 0.5*v(am)*sin(2*pi*6e9*time)
rp sp inp 200
rn sn inn 200
xpk vdd 0 inp inn vamp ibpk amp_ok pkdet
cok amp_ok 0 5f

.control
tran 5p {stop:.6e} 0 10p
wrdata pkdet.txt v(am) v(amp_ok) v(xpk.hs)
.endc
.end
"""


def vtmon_deck(header, netlist):
    stop = VTMON_RAMP[-1][0]
    return f"""vtmon fit: trip points on slow ramps
{_includes(header, netlist)}
* the bias ladder's resistors leave singular matrices in gmin stepping without a shunt to ground
.option rshunt=1e12
vsup vdd 0 dc {{vdd}}
xbias vdd 0 vdd vdd vdd vdd vdd vdd vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk ibpk ibpk 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ramp through the filter's 6k, flags into synchroniser inputs
vramp ramp 0 {pwl(VTMON_RAMP)}
rramp ramp vtune 6k
xmon vdd 0 vtune vlo vhi vt_lo vt_hi vtmon
clo vt_lo 0 5f
chi vt_hi 0 5f

.control
tran 20n {stop:.6e} 0 50n
wrdata vtmon.txt v(vtune) v(vt_lo) v(vt_hi)
.endc
.end
"""


def pump_levels(code, up, down, vdd):
    levels = {"up": up, "upb": not up, "dn": down, "dnb": not down, "en": True}
    levels.update({f"i{bit}": bool((code >> bit) & 1) for bit in range(3)})
    return [f"alter v{name} dc={vdd if high else 0:g}" for name, high in levels.items()]


def cp_deck(header, netlist, vdd):
    sources = "\n".join(f"v{name} {name} 0 0" for name in ("up", "upb", "dn", "dnb", "i0", "i1", "i2", "en"))
    control = []
    for code in range(CP_CODES):
        for side, up, down, sign in (("up", True, False, ""), ("dn", False, True, "-")):
            control += pump_levels(code, up, down, vdd)
            control += ["op", f"let current = {sign}i(vhold)", f'echo "{side}{code} = $&current"']
    body = "\n".join(control)
    return f"""pump fit: up and down currents at every code
{_includes(header, netlist)}
* the bias ladder's resistors leave singular matrices in gmin stepping without a shunt to ground
.option rshunt=1e12
vsup vdd 0 dc {{vdd}}
xbias vdd 0 vdd vdd vdd vdd vdd vdd vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xpk ibpk ibpk 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
{sources}
vhold vcp 0 {CP_VCP}
xpump vdd 0 up upb dn dnb ibcp i0 i1 i2 en vcp cp

.control
{body}
.endc
.end
"""


def lf_deck(header, netlist, load):
    return f"""filter fit: impedance at vcp and transfer to vtune
{_includes(header, netlist)}
vsup vdd 0 dc {{vdd}}
vmid vmid 0 {LF_VCP}
vpre pre 0 0
vlo vlo 0 0.4
vhi vhi 0 0.8

* unit current into vcp, with a 1 G bleed that sets the operating point
iin 0 vcp dc 0 ac 1
vanchor anchor 0 {LF_VCP}
ranchor anchor vcp 1g
xlf vdd 0 vcp vtune vmid pre lf
xmon vdd 0 vtune vlo vhi vt_lo vt_hi vtmon
clo vt_lo 0 5f
chi vt_hi 0 5f
* varactors' small-signal load on vtune
cvar vtune 0 {load:.4e}

.control
ac dec 20 1k 1g
wrdata lf.txt v(vcp) v(vtune)
.endc
.end
"""


def clock_pwl(vdd, delays, period=1 / REFERENCE_HZ, first=1e-9, edge=PFD_EDGE):
    points = [(0.0, 0.0)]
    for index, delay in enumerate(delays):
        rise = first + index * period + delay
        fall = rise + period / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def pfd_code_pins(code=PFD_PUMP_CODE):
    return " ".join("high" if (code >> bit) & 1 else "0" for bit in range(3))


def pfd_deck(header, netlist, vdd):
    period = 1 / REFERENCE_HZ
    stop = (len(PFD_ERRORS) + 0.5) * period
    return f"""pfd fit: up and dn at zero phase error, pump charge against phase error
{_includes(header, netlist)}
* the bias ladder's resistors leave singular matrices in gmin stepping without a shunt to ground
.option rshunt=1e12
vsup vdd 0 {{vdd}}

* identical sources, the feedback delayed by each cycle's error
vref refsrc 0 {clock_pwl(vdd, [0.0] * len(PFD_ERRORS))}
rref refsrc ref 100
vfb fbsrc 0 {clock_pwl(vdd, PFD_ERRORS)}
rfb fbsrc fb 100
xpfd vdd 0 ref fb up upb dn dnb pfd

* pump at the table's code as the load, vcp held, biased from the bias block as in the pll
xbias vdd 0 vdd vdd vdd vdd vdd vdd vbg ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xpk ibpk ibpk 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vhigh high 0 {{vdd}}
xcp vdd 0 up upb dn dnb ibcp {pfd_code_pins()} high vcp cp
vhold vcp 0 0.6

.control
tran 2p {stop:.6e} 0 2p
wrdata pfd.txt v(up) v(dn) i(vhold)
.endc
.end
"""


def ldo_deck(header, netlist):
    return f"""ldo fit: start-up of both regulators from en
{_includes(header, netlist)}
vsup vdd 0 dc {{vdd}}
ven enp 0 pulse(0 {{vdd}} {LDO_EN_AT:g} 100p 100p 20u 40u)
ren enp en 200

* bias with its current outputs into the pump and pkdet diodes
xbias vdd 0 en vdd vdd vdd vdd vdd vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpk ibpk ibpk 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 1 mA on VDDL, 5 mA on VDDO
xvddl vdd 0 en vref vddl ldo
rvddl vddl 0 1k
xvddo vdd 0 en vref vddo ldo
rvddo vddo 0 200

.control
tran 0.5n {LDO_STOP:.6e} 0 0.5n
wrdata ldo.txt v(en) v(vddl) v(vddo)
.endc
.end
"""


# runs

class Slots:
    """At most count ngspice runs in flight across the fit's threads."""

    def __init__(self, count):
        self.count = count
        self.free = count
        self.stopped = False
        self.condition = threading.Condition()

    @contextlib.contextmanager
    def take(self, wanted=1):
        wanted = max(1, min(wanted, self.count))
        with self.condition:
            self.condition.wait_for(lambda: self.stopped or self.free >= wanted)
            if self.stopped:
                raise FitError("fit stopped after a failed run")
            self.free -= wanted
        try:
            yield wanted
        finally:
            with self.condition:
                self.free += wanted
                self.condition.notify_all()

    def stop(self):
        with self.condition:
            self.stopped = True
            self.condition.notify_all()


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def loop_block_figures(runs, vdd):
    """Pump, filter and PFD reset from the run folders of cp_deck, lf_deck and pfd_deck (keys cp, lf, pfd)."""
    log = (runs["cp"] / "ngspice.log").read_text(errors="replace")
    names = [f"{side}{code}" for code in range(CP_CODES) for side in ("up", "dn")]
    values = log_figures(log, names)
    pump = pump_figures({code: (values[f"up{code}"], values[f"dn{code}"]) for code in range(CP_CODES)})
    f, z_vcp, v_tune = ac_columns(ngspice.read_table(runs["lf"] / "lf.txt"), 2)
    lf = fit_filter(f, z_vcp, v_tune / z_vcp)
    period = 1 / REFERENCE_HZ
    t, up, down, current = table_columns(ngspice.read_table(runs["pfd"] / "pfd.txt"), 4)
    reset = pfd_overlap(np.column_stack([t, up, t, down]), vdd, after=1e-9 + 0.5 * period,
                        before=1e-9 + (PFD_ZERO_CYCLES - 0.5) * period)
    gain = pump_gain(t, current, PFD_ERRORS, 1e-9, period)
    pump.update(gain, icp_unit_dc_a=pump["icp_unit_a"], icp_unit_a=pump["icp_unit_a"] * gain["gain_ratio"])
    return pump, lf, reset


def fit(header, netlist, folder, jobs):
    from sim import vco as vcobench

    header, netlist, folder = Path(header), Path(netlist), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = max(1, int(jobs)) if jobs else ngspice.jobs_default()
    vdd = header_vdd(header)
    started, cpu_start = time.time(), cpu_seconds()
    slots = Slots(jobs)
    trim_band, trim_vtune = vcobench.TRIM_BAND, vcobench.TRIM_VTUNE

    failures = []

    def guarded(function):
        def run(*arguments):
            try:
                return function(*arguments)
            except BaseException as problem:
                failures.append(problem)
                slots.stop()
                raise
        return run

    def spice(name, text):
        with slots.take(1):
            return ngspice.run_decks({name: text}, folder, 1)[name]

    def vco_wave(name, text):
        table = ngspice.read_table(spice(name, text) / "out.txt")
        t, outp, outn = table_columns(table, 3)
        return t, outp - outn

    def trim_search():
        details = {}
        with slots.take(2) as width:
            try:
                table = vcobench.measure_vco(header, netlist, folder / "vco_trim", [trim_band], [trim_vtune], width,
                                             details=details)
            except vcobench.VcoBenchError as problem:
                if "trim search failed" not in str(problem):
                    raise
                return None, {}, str(problem)
        return table, details, None

    def band_points(band, vtunes, code):
        details = {}
        with slots.take(len(vtunes)) as width:
            table = vcobench.measure_vco(header, netlist, folder / f"vco_b{band}", [band], list(vtunes), width,
                                         trim=code, details=details)
        return table[band], details["runs"]

    def varactor_load(band, code):
        with slots.take(1):
            return vcobench.vtune_load(header, netlist, folder / "vtune_load", band, code, TANK_SIDE_VTUNE, 1)

    def filter_run(band, code):
        load = varactor_load(band, code)
        return load, spice("lf", lf_deck(header, netlist, load))

    # The start and level runs take the light deck, whose bias block and regulators stand at their operating point
    # at this code behind their output resistance and network; doc/notes/model-bench-runtime.md compares them.
    def light_lines(code):
        with slots.take(1):
            return vcobench.operating_point(header, netlist, folder / "vco_op", [code], 1)[code]

    def level_run(code):
        deck = vcobench.vco_deck(header, netlist, trim_band, trim_vtune, code, stop=LEVEL_RUN_STOP,
                                 save_from=LEVEL_RUN_STOP - 2 * LEVEL_RUN_WINDOW - 1e-9, lines=light_lines(code))
        t, diff = vco_wave(f"vco_code{code}", deck)
        try:
            return level_amplitude(t, diff, LEVEL_RUN_WINDOW, AMP_TOLERANCE), None
        except FitError as problem:
            if "still moving" not in str(problem):
                raise FitError(f"code {code}: {problem}") from None
            return None, str(problem)

    def start_run():
        deck = vcobench.vco_deck(header, netlist, trim_band, trim_vtune, TOP_CODE, stop=START_STOP, save_from=0,
                                 kick=START_KICK_A, lines=light_lines(TOP_CODE))
        return start_figures(*vco_wave("vco_start", deck))

    decks = {"pkdet": pkdet_deck(header, netlist), "vtmon": vtmon_deck(header, netlist),
             "cp": cp_deck(header, netlist, vdd), "pfd": pfd_deck(header, netlist, vdd), "ldo": ldo_deck(header, netlist)}

    unsettled = {}
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks) + len(TANK_TUNE_POINTS) + 10) as pool:
            trim_future = pool.submit(guarded(trim_search))
            start_future = pool.submit(guarded(start_run))
            block_futures = {name: pool.submit(guarded(spice), name, text) for name, text in decks.items()}
            level_futures = {code: pool.submit(guarded(level_run), code) for code in AMP_CODES}

            trim_table, details, trim_failure = trim_future.result()
            if trim_failure is None:
                trim = int(details["trim"])
                tank_points = {(trim_band, trim_vtune): trim_table[trim_band][trim_vtune]}
                amplitudes = {}
                for code, run in details.get("trials", {}).items():
                    if run["settled"]:
                        amplitudes[int(code)] = run["amp"]
                    else:
                        unsettled[int(code)] = f"trim search run: {run['problem']}"
            else:
                trim = TOP_CODE
                tank_points, amplitudes = {}, {}
                level_futures.update({code: pool.submit(guarded(level_run), code)
                                      for code in (*AMP_CODES_UNTRIMMED, TOP_CODE) if code not in level_futures})
            vco_runs = dict(details.get("runs", {}))

            # a band's tuning points go to one call, which may run them in one deck
            def measure_points(plan):
                futures = {band: pool.submit(guarded(band_points), band, vtunes, trim) for band, vtunes in plan.items()}
                for band, future in futures.items():
                    table, point_runs = future.result()
                    tank_points.update({(band, vtune): table[vtune] for vtune in plan[band]})
                    vco_runs.update(point_runs)

            if not tank_points:
                measure_points({trim_band: (trim_vtune,)})
            trim_hz = tank_points[(trim_band, trim_vtune)]
            lock_band = tank_band(trim_hz, trim_band)
            filter_future = pool.submit(guarded(filter_run), lock_band, trim)
            measure_points(tank_plan(trim_hz, trim_band, trim_vtune))
            for code, future in level_futures.items():
                amplitude, problem = future.result()
                if problem is None:
                    amplitudes[code] = amplitude
                else:
                    unsettled[code] = problem
            start_amplitude, amp_tau, start_delay = start_future.result()
            runs = {name: future.result() for name, future in block_futures.items()}
            varactor_f, runs["lf"] = filter_future.result()
    except BaseException:
        if failures:
            raise failures[0] from None
        raise

    tank = fit_tank(tank_points)
    supply_run = vco_runs.get((lock_band, TANK_SIDE_VTUNE))
    if supply_run is None or not supply_run.get("vco_a", 0) > 0:
        raise FitError(f"no vco supply current measured at band {lock_band}, {TANK_SIDE_VTUNE} V")
    amplitudes.setdefault(TOP_CODE, start_amplitude)
    pkdet = pkdet_figures(ngspice.read_table(runs["pkdet"] / "pkdet.txt"), vdd)
    vtmon = vtmon_figures(ngspice.read_table(runs["vtmon"] / "vtmon.txt"), vdd)
    pump, lf, reset = loop_block_figures(runs, vdd)
    ldo = ldo_start(ngspice.read_table(runs["ldo"] / "ldo.txt"), vdd)
    codes, misses, detail = icp_table(tank, lf, pump["icp_unit_a"])

    params = {
        "corner": os.environ.get("SIGNOFF_CORNER") or header.read_text().splitlines()[0].lstrip("* ").strip(),
        "reference_hz": REFERENCE_HZ, "ratio": RATIO,
        "vco": {"l_h": tank["l_h"], "c_fixed_f": tank["c_fixed_f"], "c_lsb_f": tank["c_lsb_f"],
                "c_var_f": tank["c_var_f"], "amp_v": amplitude_table(amplitudes),
                "amp_tau_s": amp_tau, "start_s": start_delay},
        "pkdet": {"threshold_v": pkdet["threshold_v"], "settle_s": pkdet["settle_s"],
                  "hysteresis_v": pkdet["hysteresis_v"]},
        "vtmon": vtmon,
        "cp": {"icp_unit_a": pump["icp_unit_a"], "mismatch": pump["mismatch"], "icp_unit_dc_a": pump["icp_unit_dc_a"],
               "gain_ratio": pump["gain_ratio"]},
        "lf": {name: lf[name] for name in ("r1", "c1", "c2", "r3", "c3")},
        "pfd": {"reset_s": reset},
        "ldo": {"start_s": ldo},
        "icp_table": codes,
        "icp_misses": misses,
        "fit": {
            "trim": trim, "trim_failure": trim_failure, "vdd": vdd,
            "tank_residual": tank["residual"],
            "tank_points": [[band, vtune, hz] for (band, vtune), hz in sorted(tank_points.items())],
            "amplitude_codes": {str(code): value for code, value in sorted(amplitudes.items())},
            "amplitude_unsettled": {str(code): problem for code, problem in sorted(unsettled.items())},
            "start_amplitude_v": start_amplitude, "start_kick_a": START_KICK_A,
            "varactor_load_f": varactor_f, "varactor_load_point": [lock_band, trim, TANK_SIDE_VTUNE],
            "vco_supply_a": supply_run["vco_a"], "vco_supply_band": lock_band, "lf_residual": lf["residual"],
            "cp_linearity": pump["linearity"], "icp_bands": detail,
            "ngspice_cpu_s": cpu_seconds() - cpu_start, "wall_s": time.time() - started,
        },
    }
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    return params


def flat_figures(params):
    rows = []
    vco = params["vco"]
    for name in ("l_h", "c_fixed_f", "c_lsb_f"):
        rows.append((f"vco_{name}", vco[name]))
    rows += [(f"vco_c_var_f_{index}", value) for index, value in enumerate(vco["c_var_f"])]
    rows += [(f"vco_amp_v_{code}", value) for code, value in enumerate(vco["amp_v"])]
    rows += [("vco_amp_tau_s", vco["amp_tau_s"]), ("vco_start_s", vco["start_s"])]
    for block in ("pkdet", "vtmon", "cp", "lf", "pfd", "ldo"):
        rows += [(f"{block}_{name}", value) for name, value in params[block].items()]
    rows += [(f"icp_table_{band}", code) for band, code in enumerate(params["icp_table"])]
    rows += [("icp_misses", len(params["icp_misses"])), ("trim_code", params["fit"]["trim"]),
             ("tank_residual_pct", 100 * params["fit"]["tank_residual"]),
             ("ngspice_cpu_s", params["fit"]["ngspice_cpu_s"]), ("wall_s", params["fit"]["wall_s"])]
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description="fit the loop model's parameters at the corner of $SIGNOFF_HEADER")
    parser.add_argument("--folder", type=Path, default=Path("."),
                        help="run folder, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--jobs", type=int, default=None)
    options = parser.parse_args(arguments)
    header = ngspice.corner_header()
    netlist = ngspice.corner_netlist()
    folder = (ngspice.run_folder() / options.folder).resolve()
    params = fit(header, netlist, folder, options.jobs or ngspice.jobs_default())
    if params["fit"]["trim_failure"]:
        print(f"# {params['fit']['trim_failure']}; the tank is fitted at the top code {TOP_CODE}")
    for code, problem in params["fit"]["amplitude_unsettled"].items():
        print(f"# trim code {code} is left out of amp_v, its amplitude is not settled ({problem})")
    if params["icp_misses"]:
        print(f"# bands {', '.join(map(str, params['icp_misses']))} miss {BANDWIDTH_RANGE[0] / 1e6:g} to"
              f" {BANDWIDTH_RANGE[1] / 1e6:g} MHz or {MARGIN_MIN:g} degrees somewhere in"
              f" {WINDOW[0]} to {WINDOW[1]} V at every pump code")
    for name, value in flat_figures(params):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
