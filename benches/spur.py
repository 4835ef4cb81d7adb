#!/usr/bin/env python3
import argparse
import math
import re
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
EDGE_LEVEL = 0.6
REFERENCE_EDGE = 150e-12 / 0.8
FEEDBACK_EDGE = 60e-12
STEP = 10e-12
MAX_STEP = 10e-12

# The logic clock and the feedback counter are each a /2 of a pfd input, so the pump's charge alternates from one
# reference cycle to the next, and every measured span holds an even count of cycles.
SEARCH_CYCLES = 6
SEARCH_MEASURED = 4
RIPPLE_CYCLES = 6
RIPPLE_MEASURED = 4

# At code 2 the zero of the net charge lies between 121 and 147 ps at the sign-off corners. The first pair lies
# 8 ps either side of the corner's likely zero, close enough for the chord, and a pair that misses the zero is
# followed by the secant's zero, carried a little past it.
FIRST_SKEWS = (125e-12, 145e-12)
FIRST_SPAN = 8e-12
SEARCH_ROUNDS = 4
SKEW_LIMIT = 300e-12
OVERSHOOT = 2e-12
# The chord's error in the zero grows with the product of its distances to the bracket's ends: at tt the charge's
# bend is 2.4e-3 of its slope per ps, so 100 ps^2 leaves 0.25 ps.
BRACKET_SPREAD = 100e-24
NUDGE = 1e-12

TUNE_POINTS = (0.4, 0.5, 0.7, 0.8)
# inner points first, then the outer point on the side of the target where they miss it
INNER_POINTS = (0.5, 0.7)
BANDS = 16
END_VTUNE = 0.6
# the bank adds capacitance as the band code rises
FALLING_BANDS = True

# Band that the end bands' estimate named at each sign-off corner (process, temperature, supply), the pair of tuning
# points that bracketed the target there, and the skew of zero net charge at code 2. The bench runs that pair first
# and goes on as after the estimate where it misses; at any other corner the end bands are run.
LIKELY_LOCK = {("tt", 27.0, 1.2): (6, (0.5, 0.7), 133.7e-12), ("ss", 125.0, 1.14): (3, (0.4, 0.5), 146.6e-12),
               ("ff", -40.0, 1.26): (9, (0.5, 0.7), 121.2e-12), ("sf", 27.0, 1.2): (6, (0.5, 0.7), 139.1e-12),
               ("fs", 27.0, 1.2): (5, (0.5, 0.7), 132.8e-12)}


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


def likely_lock(header):
    """(band, tuning points, skew of zero charge) of LIKELY_LOCK at the header's corner, or None."""
    from sim import vco as vcobench

    return vcobench.corner_entry(header, LIKELY_LOCK)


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


def next_band(band, row, target, falling=FALLING_BANDS):
    """The neighbouring band towards the target, or None past either end."""
    higher = target > max(row.values())
    band += -1 if higher == falling else 1
    return band if 0 <= band < BANDS else None


def vco_lock(header, netlist, folder, jobs):
    from sim import vco as vcobench

    target = RATIO * REFERENCE_HZ
    try:
        trim, _ = vcobench.find_trim(header, netlist, folder / "vco_trim", jobs)
    except vcobench.VcoBenchError as problem:
        raise SpurError(str(problem)) from None

    likely = likely_lock(header)
    falling = FALLING_BANDS
    if likely is None:
        ends = vcobench.measure_vco(header, netlist, folder / "vco_ends", [0, BANDS - 1], [END_VTUNE], jobs,
                                    trim=trim)
        ends = {code: row[END_VTUNE] for code, row in ends.items()}
        falling = ends[BANDS - 1] < ends[0]
        band, points = band_estimate(ends, target), INNER_POINTS
    else:
        band, points = likely[:2]

    found = None
    for attempt in range(3):
        run = folder / f"vco_lock{attempt}"
        details = {}
        row = vcobench.measure_vco(header, netlist, run, [band], list(points), jobs, trim=trim,
                                   details=details)[band]
        supplies = [point["vddl"] for point in details["runs"].values()]
        found = lock_point(row, target)
        if found is None:
            outer = outer_point(row, target)
            row.update(vcobench.measure_vco(header, netlist, run, [band], [outer], jobs, trim=trim,
                                            details=details)[band])
            supplies += [point["vddl"] for point in details["runs"].values()]
            found = lock_point(row, target)
        if found is not None:
            break
        band, points = next_band(band, row, target, falling), INNER_POINTS
        if band is None:
            break
    if found is None:
        raise SpurError(f"no band reaches {target / 1e9:.4f} GHz within {TUNE_POINTS[0]} to {TUNE_POINTS[-1]} V")
    kvco, vlock = found
    vddl = float(np.mean(supplies))
    if not 0.8 < vddl < 1.2:
        raise SpurError(f"the VCO runs give VDDL {vddl:.3f} V")
    return dict(band=int(band), trim=int(trim), kvco=abs(kvco), vlock=vlock, vddl=vddl)


def pump_code(band):
    from sim import rtl

    codes = rtl.icp_table()
    if not 0 <= band < len(codes):
        raise SpurError(f"band {band} is outside pll_ctrl's pump table")
    return codes[band]


def vtune_load(header, netlist, folder, band, trim, vlock, jobs):
    """The varactors' small-signal load on vtune at the lock point, F."""
    from sim import vco as vcobench

    try:
        load = vcobench.vtune_load(header, netlist, folder / "vtune_load", band, trim, vlock, jobs=jobs)
    except vcobench.VcoBenchError as problem:
        raise SpurError(str(problem)) from None
    if not (np.isfinite(load) and 0 < load < 5e-12):
        raise SpurError(f"varactor load {load!r} F on vtune is not a capacitance")
    return float(load)


# decks

def bias_lines(bias):
    """The bias block and its loads, or, with bias (bias_point's answer), the pump's reference current from its own
    mirror device with the gate held at the operating point, and vmid behind the ladder's resistance."""
    if bias is None:
        return [
            "* bias block for ibcp and vmid, pkdet input diode on ibpk",
            "Xbias vdd 0 high low low low low high vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi low bias",
            "Xpkdiode ibpk ibpk 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        ]
    return [
        "* bias block at its operating point: ibcp from its own 48-unit mirror, vmid behind the ladder",
        f"Vpg pg 0 {bias['pg']:.7g}",
        "Xmirror ibcp pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=48",
        "Cwibcp ibcp 0 10f",
        f"Vladder ladder 0 {bias['vmid']:.7g}",
        f"Rladder ladder vmid {bias['vmid_ohm']:.6g}",
        "Cwvmid vmid 0 10f",
    ]


def lock_deck(header, netlist, skew, vlock, hold, load, code, vddl=1.0, bias=None):
    if not 0 <= code < 8:
        raise SpurError(f"pump code {code} is not a 3-bit code")
    period = 1 / REFERENCE_HZ
    cycles = SEARCH_CYCLES if hold else RIPPLE_CYCLES
    stop = cycles * period
    width = period / 2 - REFERENCE_EDGE
    fb_width = period / 2 - FEEDBACK_EDGE
    bits = " ".join("high" if (code >> bit) & 1 else "low" for bit in range(3))
    transient = f"tran {STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}"
    lines = [
        "pfd, pump and filter in lock",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        ".options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7",
        "Vsupply vdd 0 {vdd}",
        f"Vlow vddl 0 {vddl:.4f}",
        "",
        "* reference through 50 ohm and the pad, feedback with the edges of the divider's last stage",
        f"Vref refsrc 0 pulse(0 {{vdd}} 0.5n {REFERENCE_EDGE:.4g} {REFERENCE_EDGE:.4g} {width:.6g} {period:.6g})",
        "Rref refsrc pad 50",
        "Cpad pad 0 0.5p",
        f"Vfb fbsrc 0 pulse(0 {vddl:.4f} {0.5e-9 + skew:.6g} {FEEDBACK_EDGE:.4g} {FEEDBACK_EDGE:.4g} {fb_width:.6g}"
        f" {period:.6g})",
        "Rfb fbsrc fbin 50",
        "Xrefbuf vdd 0 pad refck refbuf",
        "Xlvlsh vddl vdd 0 fbin fb lvlsh",
        "Xclock vdd 0 refck clk div2",
        "Xcount vdd 0 fb fbcnt div2",
        "",
        *bias_lines(bias),
        "",
        f"* pump at code {code}, enabled",
        "Rhigh vdd high 1k",
        "Rlow low 0 1k",
        "Xpfd vdd 0 refck fb up upb dn dnb pfd",
        f"Xcp vdd 0 up upb dn dnb ibcp {bits} high vcp cp",
    ]
    if hold:
        lines += [
            f"Vhold vcp 0 {vlock:.4f}",
            ".save i(Vhold) v(refck) v(fb)",
            ".control",
            transient,
            "wrdata charge.txt i(Vhold) v(refck) v(fb)",
            ".endc",
        ]
    else:
        lines += filter_lines(vlock, load)
        lines += [
            ".save v(vtune) v(vcp)",
            ".control",
            transient,
            "wrdata ripple.txt v(vtune) v(vcp)",
            ".endc",
        ]
    return "\n".join(lines + [".end", ""])


def filter_lines(vlock, load):
    if not load > 0:
        raise SpurError(f"the ripple run needs the varactors' load on vtune, got {load!r} F")
    side = math.sqrt(load / 1.5e-15)
    # .ic on the floating filter failed the operating point, and ngspice then started without it
    return [
        "* filter with the varactors' load on vtune",
        "Xlf vdd 0 vcp vtune vmid low lf",
        f"Xload vtune 0 cap_cmim w={side:.2f}u l={side:.2f}u",
        "* 10 meg bleed sets the floating filter's operating point",
        f"Vanchor anchor 0 {vlock:.4f}",
        "Ranchor anchor vcp 10meg",
    ]


def bias_deck(header, netlist, vlock, load, code, vddl):
    """The ripple run's deck with the whole bias block at its operating point, echoing the mirror gate and vmid,
    and vmid's output resistance from an AC probe at 1 Hz."""
    deck = lock_deck(header, netlist, 0.0, vlock, True, load, code, vddl)
    netlist_part = deck[:deck.index("Vhold vcp 0")]
    return "\n".join([
        netlist_part.rstrip("\n"),
        *filter_lines(vlock, load),
        "Iprobe vmid 0 dc 0 ac 1",
        ".control",
        "op",
        "let bias_pg = v(xbias.pg)",
        "let bias_vmid = v(vmid)",
        'echo "bias pg = $&bias_pg"',
        'echo "bias vmid = $&bias_vmid"',
        "ac lin 1 1 1",
        "let bias_vmid_ohm = -real(v(vmid))",
        'echo "bias vmid_ohm = $&bias_vmid_ohm"',
        ".endc",
        ".end",
        "",
    ])


def read_bias(text):
    """{pg, vmid, vmid_ohm} from the log of bias_deck's run."""
    found = {name: float(value) for name, value in re.findall(r"^bias (\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}
    missing = [name for name in ("pg", "vmid", "vmid_ohm") if name not in found]
    if missing:
        raise SpurError(f"the bias operating point lacks {', '.join(missing)}")
    if not all(np.isfinite(value) for value in found.values()):
        raise SpurError(f"the bias operating point holds a value that is not finite: {found}")
    if not (0 < found["pg"] < 1.5 and 0 < found["vmid"] < 1.5 and found["vmid_ohm"] > 0):
        raise SpurError(f"the bias operating point is out of range: {found}")
    return {name: found[name] for name in ("pg", "vmid", "vmid_ohm")}


def bias_point(header, netlist, folder, vlock, load, code, vddl, jobs):
    run = ngspice.run_decks({"bias": bias_deck(header, netlist, vlock, load, code, vddl)}, folder, jobs)["bias"]
    return read_bias((run / "ngspice.log").read_text(errors="replace"))


def charge_at(header, netlist, folder, skews, pump, jobs):
    """(skew, charge per cycle, offset at the pfd inputs) for each source skew, with pump holding lock_deck's
    vlock, code, vddl and bias."""
    decks = {f"skew_{index}": lock_deck(header, netlist, skew, hold=True, load=0.0, **pump)
             for index, skew in enumerate(skews)}
    runs = ngspice.run_decks(decks, folder, jobs)
    period = 1 / REFERENCE_HZ
    result = []
    for index, skew in enumerate(skews):
        table = ngspice.read_table(runs[f"skew_{index}"] / "charge.txt")
        if table.shape[1] < 6:
            raise SpurError(f"{runs[f'skew_{index}']}: expected three saved vectors")
        charge = net_charge(table[:, 0], table[:, 1], period, SEARCH_MEASURED)
        offset = input_offset(table[:, 0], table[:, 3], table[:, 5], SEARCH_MEASURED)
        result.append((skew, charge, offset))
    return result


def bracket(runs):
    """The narrowest pair of runs, (skew, charge, ...), whose charges differ in sign, or None."""
    ordered = sorted(runs)
    pairs = [(a, b) for a, b in zip(ordered[:-1], ordered[1:]) if a[1] * b[1] <= 0]
    if not pairs:
        return None
    return min(pairs, key=lambda pair: pair[1][0] - pair[0][0])


def spread(pair):
    """Product of the chord zero's distances to the ends of a bracketing pair, s^2."""
    zero = zero_crossing([run[:2] for run in pair])
    return (zero - pair[0][0]) * (pair[1][0] - zero)


def next_skew(runs):
    """The next skew to run: the secant's zero through the two runs of least charge, kept inside the bracket and off
    its ends, or, without a bracket, carried past the zero by the overshoot."""
    nearest = sorted(runs, key=lambda run: abs(run[1]))[:2]
    estimate = zero_crossing([run[:2] for run in nearest])
    pair = bracket(runs)
    if pair is None:
        estimate += math.copysign(OVERSHOOT, estimate - nearest[0][0])
        return max(-SKEW_LIMIT, min(SKEW_LIMIT, estimate))
    low, high = pair[0][0], pair[1][0]
    return min(max(estimate, low + NUDGE), high - NUDGE)


def first_skews(header):
    likely = likely_lock(header)
    if likely is None:
        return FIRST_SKEWS
    return likely[2] - FIRST_SPAN, likely[2] + FIRST_SPAN


def lock_skew(header, netlist, folder, pump, jobs, first=FIRST_SKEWS):
    """Source skew of zero net pump charge, the pfd input offset there, and the pump's charge gain (A)."""
    runs = charge_at(header, netlist, folder / "search0", first, pump, jobs)
    for step in range(1, SEARCH_ROUNDS + 1):
        pair = bracket(runs)
        if pair is not None and spread(pair) <= BRACKET_SPREAD:
            break
        runs += charge_at(header, netlist, folder / f"search{step}", [next_skew(runs)], pump, jobs)
    pair = bracket(runs)
    if pair is None:
        span = ", ".join(f"{run[0] * 1e12:.1f} ps: {run[1] * 1e15:+.3f} fC" for run in sorted(runs))
        raise SpurError(f"the pump's net charge does not change sign over the skews run ({span})")
    skew = zero_crossing([run[:2] for run in pair])
    gain = (pair[1][1] - pair[0][1]) / (pair[1][0] - pair[0][0])
    path = float(np.mean([run[2] - run[0] for run in runs]))
    charge = min(runs, key=lambda run: abs(run[1]))[1]
    return dict(skew=skew, offset=skew + path, gain=gain, charge=charge, runs=runs)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="reference spur from the pump's ripple in lock")
    parser.add_argument("--full-bias", action="store_true",
                        help="run the pump with the whole bias block, not with its operating point")
    options = parser.parse_args(arguments)
    started = time.time()
    header = ngspice.corner_header()
    netlist = ngspice.corner_netlist()
    folder = ngspice.run_folder()
    jobs = ngspice.jobs_default()

    vco = vco_lock(header, netlist, folder, jobs)
    code = pump_code(vco["band"])
    load = vtune_load(header, netlist, folder, vco["band"], vco["trim"], vco["vlock"], jobs)
    pump = dict(vlock=vco["vlock"], code=code, vddl=vco["vddl"], bias=None)
    if not options.full_bias:
        pump["bias"] = bias_point(header, netlist, folder, vco["vlock"], load, code, vco["vddl"], jobs)
    lock = lock_skew(header, netlist, folder, pump, jobs, first_skews(header))
    deck = lock_deck(header, netlist, lock["skew"], hold=False, load=load, **pump)
    run = ngspice.run_decks({"ripple": deck}, folder, jobs)["ripple"]
    table = ngspice.read_table(run / "ripple.txt")
    amplitudes = harmonic_amplitudes(table[:, 0], table[:, 1], REFERENCE_HZ, RIPPLE_MEASURED)
    spurs = sideband_dbc(amplitudes, vco["kvco"], REFERENCE_HZ)
    worst = int(np.argmax(spurs))

    bias = "the whole bias block" if pump["bias"] is None else "the bias block's operating point"
    print(f"# reference spur at the 3 GHz output from the vtune ripple, band {vco['band']}, trim {vco['trim']},"
          f" vtune {vco['vlock']:.3f} V, pump code {code} from pll_ctrl's table, {bias}, schematic")
    print(f"ref_spur_dbc = {spurs[worst]:.2f}")
    print(f"ref_spur_harmonic = {worst + 1}")
    print(f"ref_spur_first_dbc = {spurs[0]:.2f}")
    print(f"vtune_ripple_mv = {1e3 * amplitudes[0]:.4f}")
    print(f"kvco_mhz_per_v = {vco['kvco'] / 1e6:.2f}")
    print(f"vtune_lock_v = {vco['vlock']:.4f}")
    print(f"pump_code = {code}")
    print("# varactors' small-signal load on vtune at the lock point, and VDDL of the lock band's runs")
    print(f"vtune_load_pf = {load * 1e12:.4f}")
    print(f"vddl_v = {vco['vddl']:.4f}")
    if pump["bias"] is not None:
        print(f"bias_pg_v = {pump['bias']['pg']:.4f}")
        print(f"bias_vmid_v = {pump['bias']['vmid']:.4f}")
    print("# static offset at the pfd inputs (fb minus ref at 0.6 V) where the pump's net charge is zero")
    print(f"lock_offset_ps = {lock['offset'] * 1e12:.2f}")
    print(f"lock_skew_ps = {lock['skew'] * 1e12:.2f}")
    print(f"pump_gain_ua = {lock['gain'] * 1e6:.2f}")
    print(f"residual_charge_fc = {lock['charge'] * 1e15:.4f}")
    print(f"skew_runs = {len(lock['runs'])}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
