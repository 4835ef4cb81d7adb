#!/usr/bin/env python3
import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ngspice  # noqa: E402
from model.measure import crossings, local_slope  # noqa: E402

BANDS = list(range(16))
VTUNES = [0.3, 0.4, 0.6, 0.8, 0.9]
WINDOW = (0.4, 0.8)
WIDE = (0.3, 0.9)
KVCO_POINTS = [0.3, 0.4, 0.6, 0.8, 0.9]

TRIM_BAND = 8
TRIM_VTUNE = 0.6
TOP_CODE = 31
AMP_OK_V = 0.70
TRIM_MARGIN = 2
TRIM_ROUNDS = 5
PUSH_VDDL = (0.975, 1.025)

# varactor load on vtune at 0.6 V, small signal at tt (0.28 pF at 0.3 V, 0.10 pF at 0.9 V)
VTUNE_LOAD_F = 0.15e-12

STOP = 32e-9
SAVE_FROM = 19e-9
MAX_STEP = 3.3e-12
MEASURE = 6e-9
SETTLE_TOLERANCE = 0.02
KICK_A = 2e-3


class VcoBenchError(ValueError):
    pass


# decks

def vco_deck(header, netlist, band, vtune, trim, vddl=None, stop=STOP, save_from=SAVE_FROM, extra_save="", kick=KICK_A):
    bits = "\n".join(f"vb{k} b{k} 0 {{{'vdd' if (band >> k) & 1 else 0}}}" for k in range(4))
    trims = "\n".join(f"vt{k} t{k} 0 {{{'vdd' if (trim >> k) & 1 else 0}}}" for k in range(5))
    if vddl is None:
        supply = "xldol vdd 0 en vref vddl ldo"
    else:
        supply = f"vddl vddl 0 {vddl}"
    return f"""vco bench band {band} vtune {vtune} trim {trim}
* The bias ladder leaves a singular matrix in the first gmin steps at 125 C without a shunt to ground.
.option rshunt=1e12
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}

vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
{trims}
{bits}

* bias and both regulators
xbias vdd 0 en t0 t1 t2 t3 t4 vref ibcp ibpk vamp vbm vba vbv vmid vlo vhi 0 bias
xmcp ibcp ibcp 0 0 sg13_lv_nmos w=4u l=1u ng=1 ; stands in for the pump's input diode
{supply}
xldoo vdd 0 en vref vddo ldo

* vco, its supply measured alone
vmeas vddl vcosup 0
xvco vcosup 0 outp outn vtune vbm vba vbv b0 b1 b2 b3 vco

* loop filter output as seen from vtune
vtsrc vtsrc 0 {vtune}
rtune vtsrc vtune 6k
ctune vtune 0 0.2p

* real loads: feedback and output buffers, peak detector
xbufl vddl 0 outp outn ckl vcobuf
xbufo vddo 0 outp outn cko vcobuf
xpk vdd 0 outp outn vamp ibpk ampok pkdet
cckl ckl 0 8f ; prediv clock input
ccko cko 0 8f ; odiv clock input
cok ampok 0 2f

* The kick sets the tank near its running amplitude. The logic starts the VCO at the top code and trims it while it
* runs, so a slow or hard start from noise near the trim code is not the case to measure here.
ikick outp outn pwl(0 0 100p 0 110p {kick:g} 160p {kick:g} 170p 0)
{".save all " + extra_save if extra_save else ""}

.control
set num_threads=1
tran {MAX_STEP} {stop} {save_from} {MAX_STEP}
wrdata out.txt v(outp) v(outn) i(vmeas) v(vcosup) v(vbm) v(vba) v(vbv) {extra_save}
.endc
.end
"""


# measurements

def settled_oscillation(t, outp, outn, window=MEASURE, tolerance=SETTLE_TOLERANCE):
    """Frequency (Hz) and differential peak amplitude over the last window, after checking the
    amplitude has settled against the window before it."""
    t = np.asarray(t, dtype=float)
    diff = np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float)
    if t.ndim != 1 or t.shape != diff.shape or t.size < 4:
        raise VcoBenchError("waveform must be vectors of one length")
    if t[-1] - t[0] < 2 * window:
        raise VcoBenchError(f"waveform spans {t[-1] - t[0]:.3e} s, less than two windows")
    last = t >= t[-1] - window
    before = (t >= t[-1] - 2 * window) & ~last
    amplitude = 0.5 * (diff[last].max() - diff[last].min())
    previous = 0.5 * (diff[before].max() - diff[before].min())
    if amplitude < 0.05:
        raise VcoBenchError(f"no oscillation (differential amplitude {amplitude:.3f} V)")
    if abs(amplitude - previous) > tolerance * amplitude:
        raise VcoBenchError(f"amplitude still moving: {previous:.3f} then {amplitude:.3f} V")
    edges = crossings(t[last], diff[last], 0.0, "rise")
    if edges.size < 10:
        raise VcoBenchError(f"only {edges.size} cycles in the window")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    return frequency, amplitude


def band_overlaps(table, low, high, middle=0.6):
    """Overlap of each pair of adjacent bands over low..high volts, as % of their step at middle.
    table[band][vtune] holds Hz; band order may run either way in frequency."""
    bands = sorted(table)
    if len(bands) < 2:
        raise VcoBenchError("need two bands for an overlap")
    result = {}
    for upper, lower in zip(bands[:-1], bands[1:]):
        a, b = table[upper], table[lower]
        for row in (a, b):
            for point in (low, high, middle):
                if point not in row:
                    raise VcoBenchError(f"band table lacks vtune {point}")
        step = a[middle] - b[middle]
        if step == 0:
            raise VcoBenchError(f"bands {upper} and {lower} have no step")
        if step > 0:
            overlap = b[high] - a[low]
        else:
            overlap = a[high] - b[low]
        result[(upper, lower)] = 100.0 * overlap / abs(step)
    return result


def kvco_table(table, points=KVCO_POINTS):
    """Local slope in Hz/V of every band at each point."""
    slopes = {}
    for band, row in table.items():
        vtune = np.array(sorted(row))
        hz = np.array([row[v] for v in vtune])
        slopes[band] = dict(zip(points, local_slope(vtune, hz, points)))
    return slopes


# runs

def _measure(folder, required=True):
    data = ngspice.read_table(Path(folder) / "out.txt")
    if data.shape[1] < 14:
        raise VcoBenchError(f"{folder}: expected 7 saved vectors")
    t = data[:, 0]
    last = t >= t[-1] - MEASURE
    settled = True
    try:
        frequency, amplitude = settled_oscillation(t, data[:, 1], data[:, 3])
    except VcoBenchError:
        if required:
            raise
        diff = data[last, 1] - data[last, 3]
        frequency, amplitude, settled = None, 0.5 * float(diff.max() - diff.min()), False
    current = np.mean(data[last, 5])
    supply = np.mean(data[last, 7])
    peak = max(data[last, 1].max(), data[last, 3].max())
    return dict(hz=frequency, amp=amplitude, settled=settled, power_w=current * supply, vddl=supply, peak_v=float(peak),
                vbm=float(np.mean(data[last, 9])), vba=float(np.mean(data[last, 11])),
                vbv=float(np.mean(data[last, 13])))


def trim_search(passes, codes=TOP_CODE + 1, rounds=TRIM_ROUNDS):
    """Lowest passing code, for a pass that rises with the code, testing two codes a round.
    passes(list of codes) returns {code: bool}. The top code is tested first and must pass."""
    top = codes - 1
    first = passes([top, top // 2])
    if not first[top]:
        raise VcoBenchError(f"the top code {top} does not reach the amplitude threshold")
    low, high = (-1, top // 2) if first[top // 2] else (top // 2, top)
    for _ in range(rounds):
        if high - low <= 1:
            return high
        step = (high - low) / 3
        trial = sorted({min(high - 1, max(low + 1, round(low + step))), min(high - 1, max(low + 1, round(low + 2 * step)))})
        result = passes(trial)
        for code in trial:
            if result[code]:
                high = min(high, code)
        failing = [code for code in trial if not result[code] and code < high]
        if failing:
            low = max(low, max(failing))
    if high - low > 1:
        raise VcoBenchError(f"trim search left codes {low + 1}..{high} open after {rounds} rounds")
    return high


def find_trim(header, netlist, folder, jobs=None):
    """Trim code as the logic's TRIM sets it in the reset band: the lowest code whose amplitude clears the
    detector threshold, plus the margin. Returns the code and every run by code."""
    results = {}

    def passes(codes):
        decks = {f"trim{code}": vco_deck(header, netlist, TRIM_BAND, TRIM_VTUNE, code)
                 for code in codes if code not in results}
        folders = ngspice.run_decks(decks, folder, jobs) if decks else {}
        for code in codes:
            if code not in results:
                results[code] = _measure(folders[f"trim{code}"], required=False)
        return {code: results[code]["settled"] and results[code]["amp"] >= AMP_OK_V for code in codes}

    lowest = trim_search(passes)
    return min(lowest + TRIM_MARGIN, TOP_CODE), results


def measure_vco(header, netlist, folder, bands, vtunes, jobs=None, trim=None, details=None):
    """f(band, vtune) in Hz as table[band][vtune], with the trim code found first unless given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    known = {}
    if trim is None:
        trim, trials = find_trim(header, netlist, folder, jobs)
        if trim in trials and trials[trim]["settled"]:
            known[(TRIM_BAND, TRIM_VTUNE)] = trials[trim]
        if details is not None:
            details.update(trials=trials)
    decks = {}
    for band in bands:
        for vtune in vtunes:
            if (band, vtune) not in known:
                decks[f"b{band}_v{vtune:.2f}"] = vco_deck(header, netlist, band, vtune, trim)
    folders = ngspice.run_decks(decks, folder, jobs) if decks else {}
    results = dict(known)
    for band in bands:
        for vtune in vtunes:
            if (band, vtune) not in results:
                results[(band, vtune)] = _measure(folders[f"b{band}_v{vtune:.2f}"])
    if details is not None:
        details.update(trim=trim, runs=results, simulated=len(decks))
    return {band: {vtune: results[(band, vtune)]["hz"] for vtune in vtunes} for band in bands}


def main():
    header = ngspice.corner_header()
    netlist = ngspice.corner_netlist()
    folder = ngspice.run_folder()
    jobs = ngspice.jobs_default()

    started = time.time()
    details = {}
    table = measure_vco(header, netlist, folder, BANDS, VTUNES, jobs, details=details)
    trim = details["trim"]
    runs = details["runs"]
    trials = details["trials"]
    start = trials[TOP_CODE]

    centre = runs[(TRIM_BAND, TRIM_VTUNE)]

    # Both pushing runs use a plain supply, because the regulator's output network changes the tank's
    # common-mode current and would add its own shift to a comparison with the regulated run.
    decks = {f"push{index}": vco_deck(header, netlist, TRIM_BAND, TRIM_VTUNE, trim, vddl=level)
             for index, level in enumerate(PUSH_VDDL)}
    pushed = ngspice.run_decks(decks, folder, jobs)
    low, high = (_measure(pushed[f"push{index}"]) for index in range(2))
    pushing = (high["hz"] - low["hz"]) / (high["vddl"] - low["vddl"])

    lows = [table[band][WIDE[0]] for band in BANDS]
    highs = [table[band][WIDE[1]] for band in BANDS]
    overlap = band_overlaps(table, *WINDOW)
    overlap_wide = band_overlaps(table, *WIDE)
    slopes = kvco_table(table)
    kvco = [value for row in slopes.values() for value in row.values()]
    highest = max(BANDS, key=lambda band: table[band][0.6])
    rising = all(table[band][WIDE[1]] > table[band][WIDE[0]] for band in BANDS)
    amplitudes = [run["amp"] for run in runs.values()]
    peaks = [run["peak_v"] for run in list(runs.values()) + list(trials.values())]

    record = {
        "unit": "Hz", "trim_code": trim, "bands": BANDS, "vtunes": VTUNES,
        "f_hz": [[table[band][vtune] for vtune in VTUNES] for band in BANDS],
        "amp_diff_v": [[runs[(band, vtune)]["amp"] for vtune in VTUNES] for band in BANDS],
        "vddl_v": centre["vddl"], "vbm_v": centre["vbm"], "vba_v": centre["vba"], "vbv_v": centre["vbv"],
        "highest_band": highest, "frequency_rises_with_vtune": rising,
        "pushing_hz_per_v": pushing, "vtune_load_f": VTUNE_LOAD_F,
        "trial_amp_diff_v": {str(code): run["amp"] for code, run in sorted(trials.items())},
    }
    (folder / "vco_table.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"f_low_ghz = {min(lows) / 1e9:.4f}")
    print(f"f_high_ghz = {max(highs) / 1e9:.4f}")
    print(f"overlap_pct = {min(overlap.values()):.1f}")
    print(f"overlap_wide_pct = {min(overlap_wide.values()):.1f}")
    print(f"kvco_min_mhz_per_v = {min(kvco) / 1e6:.1f}")
    print(f"kvco_max_mhz_per_v = {max(kvco) / 1e6:.1f}")
    print(f"pushing_mhz_per_v = {pushing / 1e6:.1f}")
    print(f"vco_power_mw = {centre['power_w'] * 1e3:.3f}")
    print(f"amp_diff_v = {centre['amp']:.3f}")
    print(f"amp_min_v = {min(amplitudes):.3f}")
    print(f"amp_max_v = {max(amplitudes):.3f}")
    print(f"amp_top_code_v = {start['amp']:.3f}")
    print(f"drain_peak_v = {max(peaks):.3f}")
    print(f"trim_code = {trim}")
    print(f"highest_band = {highest}")
    print(f"runs = {len(trials) + details['simulated'] + len(PUSH_VDDL)}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
