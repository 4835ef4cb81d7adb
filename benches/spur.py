#!/usr/bin/env python3
import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import measure, ngspice  # noqa: E402

REFERENCE_HZ = 250e6
RATIO = 24
OUTPUT_DIVIDE = 2
HARMONICS = 5
VTUNE_LOAD_F = 0.1e-12
EDGE_LEVEL = 0.6
REFERENCE_EDGE = 150e-12 / 0.8
FEEDBACK_EDGE = 60e-12
SEARCH_CYCLES = 16
RIPPLE_CYCLES = 24
MEASURED_CYCLES = 8
# The zero of the net charge lies between 117 and 135 ps at every corner, so the inner pair of skews is run first
# and the outer pair only where the inner one does not bracket it.
FIRST_SKEWS = (90e-12, 140e-12)
OUTER_SKEWS = (40e-12, 190e-12)
SEARCH_ROUNDS = 3
SKEW_LIMIT = 300e-12
STEP = 10e-12
TUNE_POINTS = (0.4, 0.5, 0.7, 0.8)
# inner points first, then the outer point on the side of the target where they miss it
INNER_POINTS = (0.5, 0.7)
BANDS = 16


class SpurError(ValueError):
    pass


# spur arithmetic

def uniform_periods(t, v, period, cycles):
    """Last whole periods of a waveform, resampled on a uniform grid (samples, time step)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise SpurError("waveform must be two vectors of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SpurError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise SpurError("time must increase")
    if period <= 0 or cycles < 1:
        raise SpurError("need a positive period and at least one cycle")
    start = t[-1] - cycles * period
    if start < t[0]:
        raise SpurError(f"waveform spans {t[-1] - t[0]:.3e} s, shorter than {cycles} periods")
    points = 256 * cycles
    grid = start + np.arange(points) * (cycles * period / points)
    return np.interp(grid, t, v), cycles * period / points


def harmonic_amplitudes(t, v, fundamental, cycles, count=HARMONICS):
    """Peak amplitude of harmonics 1..count over the last whole cycles, after a straight-line detrend."""
    samples, step = uniform_periods(t, v, 1 / fundamental, cycles)
    time_axis = np.arange(samples.size) * step
    slope, offset = np.polyfit(time_axis, samples, 1)
    ripple = samples - (slope * time_axis + offset)
    if count < 1 or count * 2 >= samples.size // cycles:
        raise SpurError("too many harmonics for the sampling")
    spectrum = np.fft.rfft(ripple) * 2 / samples.size
    return np.abs(spectrum[[cycles * k for k in range(1, count + 1)]])


def sideband_dbc(amplitudes, kvco_hz_per_v, fundamental, divide=OUTPUT_DIVIDE):
    """Narrowband FM sideband of each harmonic of the tuning ripple, at the divided output."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size == 0 or not np.all(np.isfinite(amplitudes)):
        raise SpurError("ripple amplitudes must be a finite vector")
    if np.any(amplitudes < 0) or kvco_hz_per_v <= 0 or fundamental <= 0 or divide < 1:
        raise SpurError("amplitudes, gain, frequency and divide ratio must be positive")
    harmonic = np.arange(1, amplitudes.size + 1)
    index = kvco_hz_per_v * amplitudes / (harmonic * fundamental)
    floor = np.finfo(float).tiny
    return 20 * np.log10(np.maximum(index / 2, floor)) - 20 * math.log10(divide)


def net_charge(t, i, period, cycles):
    """Mean charge per cycle over the last whole cycles, C."""
    samples, step = uniform_periods(t, i, period, cycles)
    return float(np.sum(samples) * step / cycles)


def zero_crossing(points, target=0.0):
    """Secant estimate where the measured charge crosses target, from (skew, charge) pairs.

    A bracketing pair is preferred, so a bent curve far from the crossing does not throw the estimate.
    """
    if len(points) < 2:
        raise SpurError("need two points")
    ordered = sorted(points)
    pairs = [(a, b) for a, b in zip(ordered[:-1], ordered[1:]) if (a[1] - target) * (b[1] - target) <= 0]
    if pairs:
        (x0, y0), (x1, y1) = min(pairs, key=lambda pair: abs(pair[1][0] - pair[0][0]))
    else:
        (x0, y0), (x1, y1) = sorted(points, key=lambda pair: abs(pair[1] - target))[:2]
    if y1 == y0:
        raise SpurError("charge does not move with skew")
    return x0 + (target - y0) * (x1 - x0) / (y1 - y0)


def input_offset(t, ref, fb, cycles, level=EDGE_LEVEL):
    """Mean feedback-minus-reference rising-edge offset at the pfd inputs over the last cycles, s."""
    try:
        ref_edges = measure.crossings(t, ref, level, "rise")
        fb_edges = measure.crossings(t, fb, level, "rise")
        if fb_edges.size < cycles or ref_edges.size < cycles:
            raise SpurError(f"only {ref_edges.size} reference and {fb_edges.size} feedback edges")
        return float(np.mean(measure.edge_offsets(ref_edges, fb_edges[-cycles:])))
    except measure.MeasureError as problem:
        raise SpurError(str(problem)) from None


# vco gain at this corner

def band_estimate(ends, target):
    from sim import vco as vcobench

    try:
        return vcobench.band_estimate(ends, target)
    except vcobench.VcoBenchError as problem:
        raise SpurError(str(problem)) from None


def outer_point(row, target, points=TUNE_POINTS):
    """The tuning point beyond the inner one whose frequency is nearer the target."""
    inner = min(row, key=lambda vtune: (abs(row[vtune] - target), vtune))
    outside = [vtune for vtune in points if vtune not in row]
    if not outside:
        raise SpurError("no tuning point left to run")
    return min(outside, key=lambda vtune: (abs(vtune - inner), vtune))


def lock_point(row, target):
    """Local tuning slope (Hz/V) and the vtune that meets the target, from the pair of points that brackets it
    in one band's {vtune: Hz}; None when the band misses the target over those points."""
    points = sorted(row)
    if len(points) < 2:
        raise SpurError("need two tuning points")
    for low, high in zip(points[:-1], points[1:]):
        f_low, f_high = row[low], row[high]
        if f_low != f_high and min(f_low, f_high) <= target <= max(f_low, f_high):
            kvco = (f_high - f_low) / (high - low)
            return kvco, low + (target - f_low) / kvco
    return None


def vco_lock(header, netlist, folder, jobs):
    from sim import vco as vcobench

    target = RATIO * REFERENCE_HZ
    details = {}
    ends = vcobench.measure_vco(header, netlist, folder / "vco_ends", [0, BANDS - 1], [0.6], jobs, details=details)
    trim = details["trim"]
    rising = ends[BANDS - 1][0.6] > ends[0][0.6]
    band = band_estimate({code: row[0.6] for code, row in ends.items()}, target)
    for attempt in range(3):
        row = vcobench.measure_vco(header, netlist, folder / f"vco_lock{attempt}", [band], INNER_POINTS, jobs,
                                   trim=trim)[band]
        found = lock_point(row, target)
        if found is None:
            outer = outer_point(row, target)
            row.update(vcobench.measure_vco(header, netlist, folder / f"vco_lock{attempt}", [band], [outer], jobs,
                                            trim=trim)[band])
            found = lock_point(row, target)
        if found is not None:
            break
        higher = target > max(row.values())
        band += 1 if higher == rising else -1
        if not 0 <= band < BANDS:
            break
    if found is None:
        raise SpurError(f"no band reaches {target / 1e9:.4f} GHz within {TUNE_POINTS[0]} to {TUNE_POINTS[-1]} V")
    kvco, vlock = found
    return dict(band=int(band), trim=int(trim), kvco=abs(kvco), vlock=vlock, load=vcobench.VTUNE_LOAD_F)


# decks

def lock_deck(header, netlist, skew, vlock, hold, load=VTUNE_LOAD_F):
    period = 1 / REFERENCE_HZ
    cycles = SEARCH_CYCLES if hold else RIPPLE_CYCLES
    stop = cycles * period
    width = period / 2 - REFERENCE_EDGE
    fb_width = period / 2 - FEEDBACK_EDGE
    side = math.sqrt(load / 1.5e-15) if load > 0 else 0.0
    lines = [
        "pfd, pump and filter in lock",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        ".options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7",
        "Vsupply vdd 0 {vdd}",
        "Vlow vddl 0 1.0",
        "",
        "* reference through 50 ohm and the pad, feedback with the edges of the divider's last stage",
        f"Vref refsrc 0 pulse(0 {{vdd}} 0.5n {REFERENCE_EDGE:.4g} {REFERENCE_EDGE:.4g} {width:.6g} {period:.6g})",
        "Rref refsrc pad 50",
        "Cpad pad 0 0.5p",
        f"Vfb fbsrc 0 pulse(0 1.0 {0.5e-9 + skew:.6g} {FEEDBACK_EDGE:.4g} {FEEDBACK_EDGE:.4g} {fb_width:.6g}"
        f" {period:.6g})",
        "Rfb fbsrc fbin 50",
        "Xrefbuf vdd 0 pad refck refbuf",
        "Xlvlsh vddl vdd 0 fbin fb lvlsh",
        "Xclock vdd 0 refck clk div2",
        "Xcount vdd 0 fb fbcnt div2",
        "",
        "* bias block for ibcp and vmid, pkdet input diode on ibpk",
        "Rhigh vdd high 1k",
        "Rtrim low 0 1k",
        "Xbias vdd 0 high low low low low high vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi low bias",
        "Xpkdiode ibpk ibpk 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "",
        "* pump at code 3, enabled",
        "Xpfd vdd 0 refck fb up upb dn dnb pfd",
        "Xcp vdd 0 up upb dn dnb ibcp high high low high vcp cp",
    ]
    if hold:
        lines += [
            f"Vhold vcp 0 {vlock:.4f}",
            ".save i(Vhold) v(refck) v(fb)",
            ".control",
            f"tran {STEP:.3g} {stop:.6g}",
            "wrdata charge.txt i(Vhold) v(refck) v(fb)",
            ".endc",
        ]
    else:
        # .ic on the floating filter failed the operating point, and ngspice then started without it
        lines += [
            "* filter with the varactors' load on vtune",
            "Xlf vdd 0 vcp vtune vmid low lf",
        ]
        if side >= 7:
            lines.append(f"Xload vtune 0 cap_cmim w={side:.2f}u l={side:.2f}u")
        lines += [
            "* 10 meg bleed sets the floating filter's operating point",
            f"Vanchor anchor 0 {vlock:.4f}",
            "Ranchor anchor vcp 10meg",
            ".save v(vtune) v(vcp)",
            ".control",
            f"tran {STEP:.3g} {stop:.6g}",
            "wrdata ripple.txt v(vtune) v(vcp)",
            ".endc",
        ]
    return "\n".join(lines + [".end", ""])


def charge_at(header, netlist, folder, skews, vlock, jobs):
    """(skew, charge per cycle, offset at the pfd inputs) for each source skew."""
    decks = {f"skew_{index}": lock_deck(header, netlist, skew, vlock, True) for index, skew in enumerate(skews)}
    runs = ngspice.run_decks(decks, folder, jobs)
    period = 1 / REFERENCE_HZ
    result = []
    for index, skew in enumerate(skews):
        table = ngspice.read_table(runs[f"skew_{index}"] / "charge.txt")
        if table.shape[1] < 6:
            raise SpurError(f"{runs[f'skew_{index}']}: expected three saved vectors")
        charge = net_charge(table[:, 0], table[:, 1], period, MEASURED_CYCLES)
        offset = input_offset(table[:, 0], table[:, 3], table[:, 5], MEASURED_CYCLES)
        result.append((skew, charge, offset))
    return result


def lock_skew(header, netlist, folder, vlock, jobs):
    """Source skew of zero net pump charge, the pfd input offset there, and the pump's charge gain (A)."""
    runs = charge_at(header, netlist, folder / "search0", FIRST_SKEWS, vlock, jobs)
    if runs[0][1] * runs[1][1] > 0:
        runs += charge_at(header, netlist, folder / "search0_outer", OUTER_SKEWS, vlock, jobs)
    for step in range(1, SEARCH_ROUNDS):
        estimate = max(-SKEW_LIMIT, min(SKEW_LIMIT, zero_crossing([run[:2] for run in runs])))
        runs += charge_at(header, netlist, folder / f"search{step}", [estimate - 5e-12, estimate + 5e-12], vlock,
                          jobs)
        if runs[-2][1] * runs[-1][1] <= 0:
            break
    skew = zero_crossing([run[:2] for run in runs])
    near = sorted(runs, key=lambda run: abs(run[0] - skew))[:2]
    gain = (near[1][1] - near[0][1]) / (near[1][0] - near[0][0])
    path = float(np.mean([run[2] - run[0] for run in runs]))
    charge = min(runs, key=lambda run: abs(run[1]))[1]
    return dict(skew=skew, offset=skew + path, gain=gain, charge=charge, runs=runs)


def main():
    started = time.time()
    header = ngspice.corner_header()
    netlist = ngspice.corner_netlist()
    folder = ngspice.run_folder()
    jobs = ngspice.jobs_default()

    vco = vco_lock(header, netlist, folder, jobs)
    lock = lock_skew(header, netlist, folder, vco["vlock"], jobs)
    run = ngspice.run_decks({"ripple": lock_deck(header, netlist, lock["skew"], vco["vlock"], False, vco["load"])},
                            folder, jobs)["ripple"]
    table = ngspice.read_table(run / "ripple.txt")
    amplitudes = harmonic_amplitudes(table[:, 0], table[:, 1], REFERENCE_HZ, MEASURED_CYCLES)
    spurs = sideband_dbc(amplitudes, vco["kvco"], REFERENCE_HZ)
    worst = int(np.argmax(spurs))

    print(f"# reference spur at the 3 GHz output from the vtune ripple, band {vco['band']}, trim {vco['trim']},"
          f" vtune {vco['vlock']:.3f} V, schematic")
    print(f"ref_spur_dbc = {spurs[worst]:.2f}")
    print(f"ref_spur_harmonic = {worst + 1}")
    print(f"ref_spur_first_dbc = {spurs[0]:.2f}")
    print(f"vtune_ripple_mv = {1e3 * amplitudes[0]:.4f}")
    print(f"kvco_mhz_per_v = {vco['kvco'] / 1e6:.2f}")
    print(f"vtune_lock_v = {vco['vlock']:.4f}")
    print("# static offset at the pfd inputs (fb minus ref at 0.6 V) where the pump's net charge is zero")
    print(f"lock_offset_ps = {lock['offset'] * 1e12:.2f}")
    print(f"lock_skew_ps = {lock['skew'] * 1e12:.2f}")
    print(f"pump_gain_ua = {lock['gain'] * 1e6:.2f}")
    print(f"residual_charge_fc = {lock['charge'] * 1e15:.4f}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
