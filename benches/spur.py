#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ngspice  # noqa: E402

REFERENCE_HZ = 250e6
RATIO = 24
OUTPUT_DIVIDE = 2
HARMONICS = 5
VTUNE_LOAD_F = 0.3e-12
SEARCH_CYCLES = 16
RIPPLE_CYCLES = 40
MEASURED_CYCLES = 8
SEARCH_STEPS = 4
SKEW_LIMIT = 150e-12
STEP = 10e-12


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
    time = np.arange(samples.size) * step
    slope, offset = np.polyfit(time, samples, 1)
    ripple = samples - (slope * time + offset)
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
    """Secant estimate where the measured charge crosses target, from (skew, charge) pairs."""
    if len(points) < 2:
        raise SpurError("need two points")
    (x0, y0), (x1, y1) = sorted(points, key=lambda pair: abs(pair[1] - target))[:2]
    if y1 == y0:
        raise SpurError("charge does not move with skew")
    return x0 + (target - y0) * (x1 - x0) / (y1 - y0)


# vco gain at this corner

def vco_lock(header, netlist, folder, jobs):
    from benches import vco as vcobench

    target = RATIO * REFERENCE_HZ
    middle = vcobench.measure_vco(header, netlist, folder / "vco_bands", range(16), [0.6], jobs)
    band = min(middle, key=lambda code: abs(middle[code][0.6] - target))
    points = [0.5, 0.7]
    table = vcobench.measure_vco(header, netlist, folder / "vco_slope", [band], points, jobs)[band]
    low, high = table[points[0]], table[points[1]]
    kvco = (high - low) / (points[1] - points[0])
    if kvco == 0:
        raise RuntimeError(f"band {band} does not tune between {points[0]} and {points[1]} V")
    vlock = min(0.9, max(0.3, points[0] + (target - low) / kvco))
    load = getattr(vcobench, "VTUNE_LOAD_F", VTUNE_LOAD_F)
    return dict(band=int(band), kvco=abs(kvco), vlock=vlock, load=load)


# decks

def lock_deck(header, netlist, skew, vlock, hold, load=VTUNE_LOAD_F):
    period = 1 / REFERENCE_HZ
    cycles = SEARCH_CYCLES if hold else RIPPLE_CYCLES
    stop = cycles * period
    edge = 150e-12 / 0.8
    width = period / 2 - edge
    side = math.sqrt(load / 1.5e-15) if load > 0 else 0.0
    lines = [
        "pfd, pump and filter in lock",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        ".options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7",
        "Vsupply vdd 0 {vdd}",
        "Vlow vddl 0 1.0",
        "",
        "* reference through 50 ohm and the pad, feedback as the divider's last stage drives it",
        f"Vref refsrc 0 pulse(0 {{vdd}} 0.5n {edge:.4g} {edge:.4g} {width:.6g} {period:.6g})",
        "Rref refsrc pad 50",
        "Cpad pad 0 0.5p",
        f"Vfb fbsrc 0 pulse(0 1.0 {0.5e-9 + skew:.6g} {edge:.4g} {edge:.4g} {width:.6g} {period:.6g})",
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
            ".control",
            f"tran {STEP:.3g} {stop:.6g}",
            "wrdata charge.txt i(Vhold)",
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
            ".control",
            f"tran {STEP:.3g} {stop:.6g}",
            "wrdata ripple.txt v(vtune) v(vcp)",
            ".endc",
        ]
    return "\n".join(lines + [".end", ""])


def charge_at(header, netlist, folder, skews, vlock, jobs):
    decks = {f"skew_{index}": lock_deck(header, netlist, skew, vlock, True) for index, skew in enumerate(skews)}
    runs = ngspice.run_decks(decks, folder, jobs)
    period = 1 / REFERENCE_HZ
    result = []
    for index, skew in enumerate(skews):
        table = ngspice.read_table(runs[f"skew_{index}"] / "charge.txt")
        result.append((skew, net_charge(table[:, 0], table[:, 1], period, MEASURED_CYCLES)))
    return result


def lock_skew(header, netlist, folder, vlock, jobs):
    points = charge_at(header, netlist, folder / "search0", [-20e-12, 20e-12], vlock, jobs)
    for step in range(SEARCH_STEPS):
        skew = max(-SKEW_LIMIT, min(SKEW_LIMIT, zero_crossing(points)))
        points += charge_at(header, netlist, folder / f"search{step + 1}", [skew], vlock, jobs)
        if abs(points[-1][1]) < 5e-17:
            break
    skew, charge = min(points, key=lambda pair: abs(pair[1]))
    return skew, charge


def main():
    header = ngspice.corner_header()
    netlist = ngspice.corner_netlist()
    folder = ngspice.run_folder()
    jobs = ngspice.jobs_default()

    vco = vco_lock(header, netlist, folder, jobs)
    skew, charge = lock_skew(header, netlist, folder, vco["vlock"], jobs)
    run = ngspice.run_decks({"ripple": lock_deck(header, netlist, skew, vco["vlock"], False, vco["load"])},
                            folder, jobs)["ripple"]
    table = ngspice.read_table(run / "ripple.txt")
    amplitudes = harmonic_amplitudes(table[:, 0], table[:, 1], REFERENCE_HZ, MEASURED_CYCLES)
    spurs = sideband_dbc(amplitudes, vco["kvco"], REFERENCE_HZ)
    worst = int(np.argmax(spurs))

    print(f"# reference spur at the 3 GHz output from the vtune ripple, band {vco['band']},"
          f" vtune {vco['vlock']:.3f} V, schematic")
    print(f"ref_spur_dbc = {spurs[worst]:.2f}")
    print(f"ref_spur_harmonic = {worst + 1}")
    print(f"ref_spur_first_dbc = {spurs[0]:.2f}")
    print(f"vtune_ripple_mv = {1e3 * amplitudes[0]:.4f}")
    print(f"kvco_mhz_per_v = {vco['kvco'] / 1e6:.2f}")
    print(f"lock_skew_ps = {skew * 1e12:.2f}")
    print(f"residual_charge_fc = {charge * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
