#!/usr/bin/env python3
import argparse
import json
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import ngspice  # noqa: E402
from sim.vco import (BANDS, CENTRE_HZ, ENDS, KVCO_POINTS, LIGHT_TRIM, PUSH_VDDL, ROWS_AMPLITUDE_TOLERANCE,  # noqa: E402
                     ROWS_FREQUENCY_TOLERANCE, ROWS_REPEAT, ROWS_SHORT, START_STOP, TOP_CODE, TRIM_BAND, TRIM_VTUNE,
                     VTUNE_LOAD_F, VTUNES, WINDOW, _measure, aux_figures, end_bands, band_overlaps, band_runs,
                     frequency_runs, kept_lines, kvco_table, nearest_band, search_trim, settled_trials, start_runs,
                     vco_deck, window_slopes)

# the light deck's comparison with the full blocks, at the highest band's high end of the lock window
COMPARE_POINT = (0, WINDOW[1])


def print_starts(starts):
    for code, (ok, seconds, amplitude) in sorted(starts.items()):
        print(f"start_ok_code{code} = {int(ok)}")
        if ok:
            print(f"start_ns_code{code} = {seconds * 1e9:.1f}")
        else:
            print(f"# code {code} has not started and settled by {START_STOP * 1e9:.0f} ns ({amplitude:.3f} V)")
        print(f"start_amp_code{code}_v = {amplitude:.3f}")


def print_aux(run, code):
    share, throttle = aux_figures(run)
    print(f"# auxiliary pair at code {code}, band {TRIM_BAND}, {TRIM_VTUNE} V: trim run, operating point and last"
          f" {LIGHT_TRIM['window'] * 1e9:.0f} ns")
    print(f"aux_start_ma = {run['aux_start_a'] * 1e3:.3f}")
    print(f"aux_steady_ma = {run['aux_a'] * 1e3:.3f}")
    print(f"vco_current_ma = {run['vco_a'] * 1e3:.3f}")
    print(f"aux_share_pct = {share:.1f}")
    print(f"aux_throttle = {throttle:.3f}")


def ngspice_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def rows_table(header, netlist, folder, code, jobs, known, lines):
    """The points that the sign-off rows need, on the light deck: every band at the edges of the lock window, then
    the ends of the tuning range in the lowest and the highest band. The comparison point runs beside them on the
    full deck. Returns the runs, the full deck's run, the count simulated and the two end bands."""
    cases = {f"b{band}_v{vtune:.2f}": dict(band=band, vtune=vtune, trim=code, lines=lines)
             for band in BANDS for vtune in WINDOW if (band, vtune) not in known}
    band, vtune = COMPARE_POINT
    cases["compare_full"] = dict(band=band, vtune=vtune, trim=code)
    found, simulated = frequency_runs(header, netlist, folder, cases, jobs, ROWS_FREQUENCY_TOLERANCE,
                                      ROWS_AMPLITUDE_TOLERANCE, ROWS_REPEAT, ROWS_SHORT)
    full = found.pop("compare_full")
    runs = dict(known)
    runs.update({(case["band"], case["vtune"]): found[name] for name, case in cases.items() if name in found})
    lowest, highest = end_bands({band: {vtune: runs[(band, vtune)]["hz"] for vtune in WINDOW} for band in BANDS})
    more, count = band_runs(header, netlist, folder, [(lowest, ENDS[0]), (highest, ENDS[1])], code, jobs, runs,
                            ROWS_FREQUENCY_TOLERANCE, ROWS_AMPLITUDE_TOLERANCE, ROWS_REPEAT, ROWS_SHORT, lines)
    runs.update(more)
    return runs, full, simulated + count, lowest, highest


def print_comparison(light, full):
    band, vtune = COMPARE_POINT
    print(f"# band {band} at {vtune} V and the kept code: light deck (bias and regulators at their operating point)"
          f" against the full blocks")
    print(f"compare_light_ghz = {light['hz'] / 1e9:.5f}")
    print(f"compare_full_ghz = {full['hz'] / 1e9:.5f}")
    print(f"compare_light_amp_v = {light['amp']:.4f}")
    print(f"compare_full_amp_v = {full['amp']:.4f}")
    print(f"compare_shift_mhz = {(light['hz'] - full['hz']) / 1e6:.2f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="VCO bench: band table, overlap, Kvco and pushing")
    parser.add_argument("--rows", action="store_true",
                        help="only the points that the sign-off rows need; the whole table runs without it")
    parser.add_argument("--start", action="store_true",
                        help="only the starts with no kick at the lowest and the top code, part of the whole table")
    options = parser.parse_args(arguments)
    header = ngspice.corner_header()
    netlist = ngspice.corner_netlist()
    folder = ngspice.run_folder()
    jobs = ngspice.jobs_default()
    started = time.time()
    cpu_start = ngspice_cpu_seconds()

    if options.start:
        starts = start_runs(header, netlist, folder, jobs)
        print_starts(starts)
        print(f"runs = {len(starts)}")
        print(f"ngspice_cpu_s = {ngspice_cpu_seconds() - cpu_start:.0f}")
        print(f"wall_s = {time.time() - started:.0f}")
        return 0

    # trim search, else the top code
    trim, trials, failure = search_trim(header, netlist, folder, jobs, keep=not options.rows)
    code = TOP_CODE if trim is None else trim
    lines = kept_lines(header, netlist, folder, code, trials, jobs)
    if code not in trials and not options.rows:
        # the kept code's own run, for its amplitude and the auxiliary pair's figures
        name = f"trim{code}"
        deck = vco_deck(header, netlist, TRIM_BAND, TRIM_VTUNE, code, stop=LIGHT_TRIM["stop"],
                        save_from=LIGHT_TRIM["save_from"], lines=lines)
        trials[code] = _measure(ngspice.run_decks({name: deck}, folder, jobs)[name], LIGHT_TRIM["window"],
                                required=False)
    top = trials.get(TOP_CODE)
    known = settled_trials(trials, code)

    if options.rows:
        runs, full, simulated, lowest, highest = rows_table(header, netlist, folder, code, jobs, known, lines)
        vtunes = list(WINDOW)
        table = {band: {vtune: runs[(band, vtune)]["hz"] for vtune in vtunes} for band in BANDS}
        ends = [runs[(lowest, ENDS[0])]["hz"], runs[(highest, ENDS[1])]["hz"]]
        point = runs[(TRIM_BAND, WINDOW[0])]
        record = {"lowest_band": lowest, "highest_band": highest, "end_f_hz": ends,
                  "compare_point": list(COMPARE_POINT), "compare_light": [runs[COMPARE_POINT]["hz"], runs[COMPARE_POINT]["amp"]],
                  "compare_full": [full["hz"], full["amp"]]}
    else:
        # band ends and window
        points = [(band, vtune) for band in BANDS for vtune in VTUNES]
        runs, simulated = band_runs(header, netlist, folder, points, code, jobs, known, lines=lines)
        vtunes = VTUNES
        table = {band: {vtune: runs[(band, vtune)]["hz"] for vtune in VTUNES} for band in BANDS}

        # centre band at five points, and pushing on a plain supply
        # The regulator's output network changes the tank's common-mode current and would add its own shift to a
        # comparison with the regulated run, so both pushing runs use a plain supply.
        centre = nearest_band(table, CENTRE_HZ)
        more, count = band_runs(header, netlist, folder, [(centre, vtune) for vtune in KVCO_POINTS], code, jobs, runs,
                                lines=lines)
        runs.update(more)
        simulated += count
        pushes = {f"push{index}": dict(band=TRIM_BAND, vtune=TRIM_VTUNE, trim=code, vddl=level, lines=lines)
                  for index, level in enumerate(PUSH_VDDL)}
        pushed, count = frequency_runs(header, netlist, folder, pushes, jobs)
        simulated += count
        low, high = pushed["push0"], pushed["push1"]
        pushing = (high["hz"] - low["hz"]) / (high["vddl"] - low["vddl"])

        kvco = kvco_table({centre: {vtune: runs[(centre, vtune)]["hz"] for vtune in KVCO_POINTS}})[centre]
        slopes = window_slopes(table)
        ends = [table[band][vtune] for band in BANDS for vtune in ENDS]
        overlap_wide = band_overlaps(table, *ENDS, step_at=WINDOW)
        middle = {band: 0.5 * (table[band][WINDOW[0]] + table[band][WINDOW[1]]) for band in BANDS}
        highest = max(BANDS, key=lambda band: middle[band])
        rising = all(table[band][0.3] < table[band][0.4] < table[band][0.8] < table[band][0.9] for band in BANDS)
        point = runs[(centre, TRIM_VTUNE)]
        record = {
            "centre_band": centre, "centre_vtunes": KVCO_POINTS,
            "centre_f_hz": [runs[(centre, vtune)]["hz"] for vtune in KVCO_POINTS],
            "centre_kvco_hz_per_v": [float(kvco[vtune]) for vtune in KVCO_POINTS],
            "highest_band": highest, "frequency_rises_with_vtune": rising, "pushing_hz_per_v": pushing,
        }

    starts = {}
    if not options.rows:
        starts = start_runs(header, netlist, folder, jobs)
        simulated += len(starts)

    overlap = band_overlaps(table, *WINDOW)
    amplitudes = [run["amp"] for run in runs.values()]
    peaks = [run["peak_v"] for run in runs.values()] + [run["peak_v"] for run in trials.values() if run["settled"]]
    count = len(trials) + simulated + (1 if top is not None and top.get("long") else 0)
    kept = trials.get(code)
    cpu = ngspice_cpu_seconds() - cpu_start

    record.update({
        "unit": "Hz", "trim_code": trim, "measured_at_code": code, "trim_failure": failure,
        "bands": BANDS, "vtunes": vtunes,
        "f_hz": [[table[band][vtune] for vtune in vtunes] for band in BANDS],
        "amp_diff_v": [[runs[(band, vtune)]["amp"] for vtune in vtunes] for band in BANDS],
        "vddl_v": point["vddl"], "vbm_v": point["vbm"], "vba_v": point["vba"], "vbv_v": point["vbv"],
        "vtune_load_f": VTUNE_LOAD_F,
        "trial_amp_diff_v": {str(trial): run["amp"] for trial, run in sorted(trials.items())},
        "long_runs": sorted(f"b{band}_v{vtune:.2f}" for (band, vtune), run in runs.items() if run.get("long")),
        "runs": count, "ngspice_cpu_s": cpu,
        "starts": {str(code): list(start) for code, start in starts.items()},
    })
    (folder / "vco_table.json").write_text(json.dumps(record, indent=1) + "\n")

    if failure:
        print(f"# trim search failed: {failure}; every frequency figure is at the top code {TOP_CODE}")
    if options.rows:
        print(f"# f_low_ghz and f_high_ghz from band {lowest} at {ENDS[0]} V and band {highest} at {ENDS[1]} V,"
              f" the lowest and highest bands of the {WINDOW[0]} to {WINDOW[1]} V table, on the light deck")
        print_comparison(runs[COMPARE_POINT], full)
    print(f"f_low_ghz = {min(ends) / 1e9:.4f}")
    print(f"f_high_ghz = {max(ends) / 1e9:.4f}")
    print(f"overlap_pct = {min(overlap.values()):.1f}")
    if not options.rows:
        print(f"overlap_wide_pct = {min(overlap_wide.values()):.1f}")
        print(f"centre_band = {centre}")
        print(f"kvco_min_mhz_per_v = {min(kvco.values()) / 1e6:.1f}")
        print(f"kvco_max_mhz_per_v = {max(kvco.values()) / 1e6:.1f}")
        print(f"kvco_window_min_mhz_per_v = {min(slopes.values()) / 1e6:.1f}")
        print(f"kvco_window_max_mhz_per_v = {max(slopes.values()) / 1e6:.1f}")
        print(f"pushing_mhz_per_v = {pushing / 1e6:.1f}")
    print(f"vco_power_mw = {point['power_w'] * 1e3:.3f}")
    print(f"amp_diff_v = {point['amp']:.3f}")
    print(f"amp_min_v = {min(amplitudes):.3f}")
    print(f"amp_max_v = {max(amplitudes):.3f}")
    if top is None:
        print("# amp_top_v is not given: the trim search ended at the corner's likely codes without the top code")
    elif top["settled"]:
        print(f"amp_top_v = {top['amp']:.3f}")
    else:
        print(f"# amp_top_v is not given: the top code's amplitude is not settled ({top['problem']})")
    print(f"drain_peak_v = {max(peaks):.3f}")
    if trim is not None:
        print(f"trim_code = {trim}")
    if kept is not None and kept["settled"]:
        print(f"amp_kept_v = {kept['amp']:.3f}")
        print_aux(kept, code)
    elif kept is None:
        print(f"# amp_kept_v and the auxiliary pair's figures are not given: the rows make no run at code {code}")
    else:
        print(f"# amp_kept_v and the auxiliary pair's figures are not given: the run at code {code} did not settle")
    if starts:
        print_starts(starts)
    print(f"highest_band = {highest}")
    print(f"runs = {count}")
    print(f"ngspice_cpu_s = {cpu:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0 if trim is not None or top["settled"] else 1


if __name__ == "__main__":
    sys.exit(main())
