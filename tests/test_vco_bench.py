import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import vco  # noqa: E402
from sim.vco import VcoBenchError  # noqa: E402


def tone(frequency, amplitude, span=20e-9, points_per_cycle=60, growth=None):
    t = np.arange(0, span, 1 / (frequency * points_per_cycle))
    envelope = np.full_like(t, amplitude) if growth is None else amplitude * np.minimum(1, t / growth)
    diff = envelope * np.sin(2 * np.pi * frequency * t)
    return t, 1.0 + diff / 2, 1.0 - diff / 2


def two_part_tone(first, second, amplitudes=(0.8, 0.8), span=4.4e-9, split=2.4e-9, step=3e-12):
    # frequency and amplitude change at split, with the phase kept continuous
    t = np.arange(0, span, step)
    frequency = np.where(t < split, first, second)
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(frequency[:-1] * np.diff(t))])
    diff = np.where(t < split, amplitudes[0], amplitudes[1]) * np.sin(phase)
    return t, 1.0 + diff / 2, 1.0 - diff / 2


def linear_band(centre, slope, vtunes=(0.3, 0.4, 0.6, 0.8, 0.9)):
    return {v: centre + slope * (v - 0.6) for v in vtunes}


def test_settled_oscillation_reads_frequency_and_peak():
    t, p, n = tone(6.0e9, 0.8)
    frequency, amplitude = vco.settled_oscillation(t, p, n)
    assert frequency == pytest.approx(6.0e9, rel=1e-4)
    assert amplitude == pytest.approx(0.8, rel=2e-3)


def test_settled_oscillation_rejects_growing_dead_and_short():
    t, p, n = tone(6.0e9, 0.8, growth=40e-9)
    with pytest.raises(VcoBenchError):
        vco.settled_oscillation(t, p, n)
    t, p, n = tone(6.0e9, 0.01)
    with pytest.raises(VcoBenchError):
        vco.settled_oscillation(t, p, n)
    t, p, n = tone(6.0e9, 0.8, span=8e-9)
    with pytest.raises(VcoBenchError):
        vco.settled_oscillation(t, p, n)
    with pytest.raises(VcoBenchError):
        vco.settled_oscillation([0, 1e-9], [1.0], [1.0, 1.0])


def test_windows_give_last_and_previous_window_in_order():
    t, p, n = two_part_tone(6.0e9, 6.3e9, amplitudes=(0.6, 0.9))
    f_last, amp_last, f_before, amp_before = vco.oscillation_windows(t, p, n, window=2e-9)
    assert f_last == pytest.approx(6.3e9, rel=2e-3)
    assert f_before == pytest.approx(6.0e9, rel=2e-3)
    assert amp_last == pytest.approx(0.9, rel=5e-3)
    assert amp_before == pytest.approx(0.6, rel=5e-3)
    t, p, n = two_part_tone(6.3e9, 6.0e9, amplitudes=(0.9, 0.6))
    f_last, amp_last, f_before, amp_before = vco.oscillation_windows(t, p, n, window=2e-9)
    assert f_last == pytest.approx(6.0e9, rel=2e-3)
    assert f_before == pytest.approx(6.3e9, rel=2e-3)
    assert amp_last == pytest.approx(0.6, rel=5e-3)


def test_windows_reject_garbled_waveforms():
    t, p, n = tone(6.0e9, 0.8, span=5e-9)
    p = p.copy()
    p[100] = np.nan
    with pytest.raises(VcoBenchError):
        vco.oscillation_windows(t, p, n, window=2e-9)
    with pytest.raises(VcoBenchError):
        vco.oscillation_windows(t[:-1], p, n, window=2e-9)
    with pytest.raises(VcoBenchError):
        vco.oscillation_windows(t, p, n, window=3e-9)


def test_frequency_settling_catches_a_small_drift():
    # 0.1 % between the windows: passes on amplitude alone, fails the 2e-4 frequency test
    t, p, n = two_part_tone(6.000e9, 6.006e9)
    frequency, amplitude = vco.settled_oscillation(t, p, n, window=2e-9, tolerance=0.05)
    assert frequency == pytest.approx(6.006e9, rel=2e-4)
    with pytest.raises(VcoBenchError, match="frequency still moving"):
        vco.settled_oscillation(t, p, n, window=2e-9, tolerance=0.05, frequency_tolerance=2e-4)
    t, p, n = two_part_tone(6.006e9, 6.000e9)
    with pytest.raises(VcoBenchError, match="frequency still moving"):
        vco.settled_oscillation(t, p, n, window=2e-9, tolerance=0.05, frequency_tolerance=2e-4)
    t, p, n = two_part_tone(6.0e9, 6.0e9)
    frequency, _ = vco.settled_oscillation(t, p, n, window=2e-9, tolerance=0.05, frequency_tolerance=2e-4)
    assert frequency == pytest.approx(6.0e9, rel=5e-5)


def test_amplitude_tolerance_is_relative_and_two_sided():
    for amplitudes in ((0.76, 0.80), (0.80, 0.76)):
        t, p, n = two_part_tone(6.0e9, 6.0e9, amplitudes=amplitudes)
        vco.settled_oscillation(t, p, n, window=2e-9, tolerance=0.06)
        with pytest.raises(VcoBenchError, match="amplitude still moving"):
            vco.settled_oscillation(t, p, n, window=2e-9, tolerance=0.04)


def write_run(folder, t, p, n, supply=1.0, current=3.5e-3):
    folder.mkdir(parents=True, exist_ok=True)
    columns = [p, n, np.full_like(t, current), np.full_like(t, supply), np.full_like(t, 0.5),
               np.full_like(t, 1.0), np.full_like(t, 1.0)]
    rows = [" ".join(f"{t[i]:.6e} {column[i]:.6e}" for column in columns) for i in range(t.size)]
    (folder / "out.txt").write_text("\n".join(rows) + "\n")
    return folder


def test_measure_reads_a_run_and_flags_an_unsettled_one(tmp_path):
    t, p, n = two_part_tone(6.1e9, 6.1e9, amplitudes=(0.8, 0.8))
    run = vco._measure(write_run(tmp_path / "steady", t, p, n), 2e-9, 0.05, 2e-4)
    assert run["settled"] and run["hz"] == pytest.approx(6.1e9, rel=5e-5)
    assert run["amp"] == pytest.approx(0.8, rel=5e-3)
    assert run["power_w"] == pytest.approx(3.5e-3)
    t, p, n = two_part_tone(6.1e9, 6.11e9)
    folder = write_run(tmp_path / "drifting", t, p, n)
    run = vco._measure(folder, 2e-9, 0.05, 2e-4, required=False)
    assert not run["settled"] and "frequency" in run["problem"] and run["hz"] is None
    with pytest.raises(VcoBenchError):
        vco._measure(folder, 2e-9, 0.05, 2e-4)
    (tmp_path / "garbled").mkdir()
    (tmp_path / "garbled" / "out.txt").write_text("0 1 2\n1 nan 2\n")
    with pytest.raises((VcoBenchError, RuntimeError)):
        vco._measure(tmp_path / "garbled", 2e-9, 0.05, 2e-4, required=False)
    with pytest.raises(RuntimeError):
        vco._measure(tmp_path / "missing", 2e-9, 0.05, 2e-4, required=False)


def test_unsettled_short_runs_are_repeated_long(monkeypatch, tmp_path):
    made = []

    def run_decks(decks, folder, jobs=None):
        made.append(sorted(decks))
        return {name: Path(folder) / name for name in decks}

    def measure(folder, window, tolerance, frequency_tolerance=None, required=True):
        name = Path(folder).name
        settled = name not in ("slow", "bad", "bad_long")
        if not settled and required:
            raise VcoBenchError(f"{name} not settled")
        return dict(hz=6.0e9 if name.endswith("_long") else 5.9e9, amp=0.8, settled=settled, window=window)

    monkeypatch.setattr(vco.ngspice, "run_decks", run_decks)
    monkeypatch.setattr(vco, "_measure", measure)
    cases = {name: dict(band=8, vtune=0.6, trim=29) for name in ("fast", "slow")}
    runs, count = vco.frequency_runs("h.sp", "n.sp", tmp_path, cases)
    assert count == 3
    assert made == [["fast", "slow"], ["slow_long"]]
    assert runs["fast"]["hz"] == 5.9e9 and runs["fast"]["window"] == vco.SHORT_MEASURE
    assert runs["slow"]["hz"] == 6.0e9 and runs["slow"]["window"] == vco.MEASURE and runs["slow"]["long"]
    with pytest.raises(VcoBenchError):
        vco.frequency_runs("h.sp", "n.sp", tmp_path, {"bad": dict(band=8, vtune=0.6, trim=29)})
    made.clear()
    runs, count = vco.frequency_runs("h.sp", "n.sp", tmp_path, cases, repeat=vco.ROWS_REPEAT, short=vco.ROWS_SHORT)
    assert count == 3 and runs["slow"]["window"] == vco.ROWS_REPEAT["window"]
    assert runs["fast"]["window"] == vco.ROWS_SHORT["window"]


def test_overlap_known_answer_both_band_orders():
    # step 40 MHz, each band tunes 100 MHz/V, so 0.4..0.8 V spans 40 MHz: no overlap
    table = {0: linear_band(6.04e9, 100e6), 1: linear_band(6.00e9, 100e6)}
    assert vco.band_overlaps(table, 0.4, 0.8)[(0, 1)] == pytest.approx(0.0, abs=1e-6)
    # 0.3..0.9 V spans 60 MHz: 20 MHz over a 40 MHz step
    assert vco.band_overlaps(table, 0.3, 0.9)[(0, 1)] == pytest.approx(50.0)
    flipped = {0: table[1], 1: table[0]}
    assert vco.band_overlaps(flipped, 0.3, 0.9)[(0, 1)] == pytest.approx(50.0)


def test_overlap_picks_each_pair_and_flags_gaps():
    table = {0: linear_band(6.08e9, 200e6), 1: linear_band(6.04e9, 200e6), 2: linear_band(5.96e9, 200e6)}
    result = vco.band_overlaps(table, 0.4, 0.8)
    assert result[(0, 1)] == pytest.approx(100.0)
    assert result[(1, 2)] == pytest.approx(0.0, abs=1e-6)
    assert min(result.values()) == result[(1, 2)]
    with pytest.raises(VcoBenchError):
        vco.band_overlaps({0: table[0]}, 0.4, 0.8)
    with pytest.raises(VcoBenchError):
        vco.band_overlaps({0: {0.4: 1.0, 0.8: 2.0}, 1: {0.4: 1.0, 0.8: 2.0}}, 0.4, 0.8)
    with pytest.raises(VcoBenchError):
        vco.band_overlaps({0: {0.4: 2.0, 0.8: 3.0}, 1: {0.4: 1.0}}, 0.4, 0.8)


def test_overlap_step_is_the_mean_of_the_window_ends():
    # steps of 30 MHz at 0.4 V and 50 MHz at 0.8 V, so 40 MHz; band 1 spans 0.4..0.8 V over 40 MHz
    table = {0: {0.4: 6.030e9, 0.8: 6.090e9}, 1: {0.4: 6.000e9, 0.8: 6.040e9}}
    assert vco.band_overlaps(table, 0.4, 0.8)[(0, 1)] == pytest.approx(25.0)
    flipped = {0: table[1], 1: table[0]}
    assert vco.band_overlaps(flipped, 0.4, 0.8)[(0, 1)] == pytest.approx(25.0)
    wide = {band: {**row, 0.3: row[0.4] - 10e6, 0.9: row[0.8] + 10e6} for band, row in table.items()}
    assert vco.band_overlaps(wide, 0.3, 0.9, step_at=(0.4, 0.8))[(0, 1)] == pytest.approx(75.0)


def test_kvco_local_slope_and_sign():
    table = {0: linear_band(6.0e9, 180e6), 1: linear_band(6.0e9, -90e6)}
    slopes = vco.kvco_table(table)
    assert all(value == pytest.approx(180e6) for value in slopes[0].values())
    assert all(value == pytest.approx(-90e6) for value in slopes[1].values())


def test_window_slopes_known_answer_and_sign():
    table = {0: linear_band(6.0e9, 180e6), 1: linear_band(6.0e9, -90e6)}
    slopes = vco.window_slopes(table)
    assert slopes[0] == pytest.approx(180e6)
    assert slopes[1] == pytest.approx(-90e6)
    with pytest.raises(VcoBenchError):
        vco.window_slopes({0: {0.4: 6.0e9}})


def test_nearest_band_both_orders():
    table = {0: linear_band(6.10e9, 150e6), 1: linear_band(6.03e9, 150e6), 2: linear_band(5.95e9, 150e6)}
    assert vco.nearest_band(table, 6.0e9) == 1
    reverse = {0: table[2], 1: table[1], 2: table[0]}
    assert vco.nearest_band(reverse, 6.0e9) == 1
    assert vco.nearest_band(table, 5.97e9) == 2
    assert vco.nearest_band(reverse, 5.97e9) == 0
    with pytest.raises(VcoBenchError):
        vco.nearest_band({}, 6.0e9)
    with pytest.raises(VcoBenchError):
        vco.nearest_band({0: {0.4: 6.0e9}}, 6.0e9)


def test_top_code_failure_reasons():
    assert vco.top_code_failure(None) is None
    assert vco.top_code_failure(dict(settled=True, amp=0.76, problem=None)) is None
    low = vco.top_code_failure(dict(settled=True, amp=0.65, problem=None))
    assert "0.650" in low and "0.70" in low
    moving = vco.top_code_failure(dict(settled=False, amp=0.88, problem="amplitude still moving: 0.891 then 0.867 V"))
    assert "not settled" in moving and "0.867" in moving


def test_deck_sets_band_and_trim_bits():
    text = vco.vco_deck("h.sp", "n.sp", band=9, vtune=0.4, trim=5)
    assert "vb0 b0 0 {vdd}" in text and "vb1 b1 0 {0}" in text and "vb3 b3 0 {vdd}" in text
    assert "vt0 t0 0 {vdd}" in text and "vt1 t1 0 {0}" in text and "vt2 t2 0 {vdd}" in text
    assert "vtsrc vtsrc 0 0.4" in text
    assert "xldol" in text
    assert "xldol" not in vco.vco_deck("h.sp", "n.sp", band=0, vtune=0.6, trim=0, vddl=1.05)
    assert "xbufl vddl 0 outp outn cklp ckln vcobuf" in text
    assert f"tran {vco.MAX_STEP:g} {vco.SHORT_STOP:g} {vco.SHORT_SAVE_FROM:g}" in vco.vco_deck(
        "h.sp", "n.sp", 0, 0.6, 0, stop=vco.SHORT_STOP, save_from=vco.SHORT_SAVE_FROM)
    # the pair currents come after any extra vectors, so those keep their columns
    saved = [line for line in vco.vco_deck("h.sp", "n.sp", 0, 0.6, 0, extra_save="v(xvco.tail)").splitlines()
             if line.startswith("wrdata")][0].split()[2:]
    assert saved[:8] == ["v(outp)", "v(outn)", "i(vmeas)", "v(vcosup)", "v(vbm)", "v(vba)", "v(vbv)", "v(xvco.tail)"]
    assert saved[8:] == list(vco.PAIR_CURRENTS)


def threshold_passes(lowest, log):
    def passes(codes):
        log.append(list(codes))
        return {code: code >= lowest for code in codes}
    return passes


@pytest.mark.parametrize("lowest", [0, 1, 7, 15, 16, 22, 30, 31])
def test_trim_search_finds_lowest_passing_code(lowest):
    log = []
    assert vco.trim_search(threshold_passes(lowest, log)) == lowest
    assert log[0] == [31, 15]
    assert len(log) <= 1 + vco.TRIM_ROUNDS
    assert all(len(round_) <= 2 for round_ in log)


def test_trim_search_needs_the_top_code():
    with pytest.raises(VcoBenchError):
        vco.trim_search(threshold_passes(32, []))


def test_trim_search_reports_an_unfinished_search():
    with pytest.raises(VcoBenchError):
        vco.trim_search(threshold_passes(9, []), rounds=1)


def fake_trim_runs(monkeypatch, amplitudes, moving=()):
    made = []

    def run_decks(decks, folder, jobs=None):
        made.extend(sorted(decks))
        return {name: Path(folder) / name for name in decks}

    def measure(folder, window=vco.MEASURE, tolerance=vco.SETTLE_TOLERANCE, frequency_tolerance=None, required=True):
        name = Path(folder).name
        code = int(name[4:].split("_")[0])
        settled = name not in moving
        return dict(hz=6.0e9, amp=amplitudes(code), settled=settled, problem=None if settled else "amplitude still moving")

    def operating_point(header, netlist, folder, codes, jobs=None):
        made.extend(f"op{code}" for code in codes)
        return {code: vco.read_lines(operating_log(vbm=0.3 + 0.002 * code)) for code in codes}

    monkeypatch.setattr(vco.ngspice, "run_decks", run_decks)
    monkeypatch.setattr(vco, "_measure", measure)
    monkeypatch.setattr(vco, "operating_point", operating_point)
    return made


def test_search_trim_adds_the_margin(monkeypatch, tmp_path):
    fake_trim_runs(monkeypatch, lambda code: 0.60 + 0.005 * code)
    code, trials, failure = vco.search_trim("h.sp", "n.sp", tmp_path)
    assert failure is None
    assert min(trial for trial, run in trials.items() if run["amp"] >= vco.AMP_OK_V) == 20
    assert code == 22


def test_search_trim_reports_a_low_top_code(monkeypatch, tmp_path):
    fake_trim_runs(monkeypatch, lambda code: 0.65 * code / 31)
    code, trials, failure = vco.search_trim("h.sp", "n.sp", tmp_path)
    assert code is None
    assert "0.650" in failure
    assert trials[31]["amp"] == pytest.approx(0.65)


def test_search_trim_repeats_a_moving_top_code_once(monkeypatch, tmp_path):
    made = fake_trim_runs(monkeypatch, lambda code: 0.9 if code == 31 else 0.0, moving=("trim31",))
    code, trials, failure = vco.search_trim("h.sp", "n.sp", tmp_path)
    assert made.count("trim31_long") == 1
    assert trials[31]["long"] and trials[31]["settled"]
    assert code == 31 and failure is None
    made = fake_trim_runs(monkeypatch, lambda code: 0.9, moving=("trim31", "trim31_long"))
    code, trials, failure = vco.search_trim("h.sp", "n.sp", tmp_path)
    assert made.count("trim31_long") == 1
    assert code is None and "not settled" in failure


def test_search_trim_will_not_pass_over_moving_codes(monkeypatch, tmp_path):
    # every code below 31 is still moving, some of them above the threshold, as at ff, even at twice the length
    fake_trim_runs(monkeypatch, lambda code: 0.80 if code >= 26 else 0.65,
                   moving=tuple(f"trim{code}{tail}" for code in range(31) for tail in ("", "_long")))
    code, trials, failure = vco.search_trim("h.sp", "n.sp", tmp_path)
    assert code is None
    assert "not known" in failure and "26" in failure
    # the same codes settled at twice the length: the search stands on the long runs
    made = fake_trim_runs(monkeypatch, lambda code: 0.80 if code >= 26 else 0.65,
                          moving=tuple(f"trim{code}" for code in range(31)))
    code, trials, failure = vco.search_trim("h.sp", "n.sp", tmp_path)
    assert failure is None and code == 28
    assert "trim26_long" in made and "trim25_long" not in made
    # moving below the threshold only: the search stands
    fake_trim_runs(monkeypatch, lambda code: 0.75 if code >= 26 else 0.65,
                   moving=tuple(f"trim{code}" for code in range(26)))
    code, trials, failure = vco.search_trim("h.sp", "n.sp", tmp_path)
    assert failure is None and code == 28


def test_undecided_codes_lists_only_moving_codes_above_threshold_below_the_result():
    runs = {20: dict(settled=False, amp=0.80), 22: dict(settled=False, amp=0.60), 24: dict(settled=True, amp=0.69),
            26: dict(settled=True, amp=0.71), 28: dict(settled=False, amp=0.90)}
    assert vco.undecided_codes(runs, 26) == [20]
    assert vco.undecided_codes(runs, 20) == []


def test_end_bands_in_both_orders():
    falling = {band: {0.4: 6.5e9 - band * 60e6, 0.8: 6.55e9 - band * 60e6} for band in range(16)}
    rising = {band: {0.4: 5.6e9 + band * 60e6, 0.8: 5.65e9 + band * 60e6} for band in range(16)}
    assert vco.end_bands(falling) == (15, 0)
    assert vco.end_bands(rising) == (0, 15)


def test_end_bands_refuses_a_missing_point():
    with pytest.raises(vco.VcoBenchError):
        vco.end_bands({0: {0.4: 6.0e9}})
    with pytest.raises(vco.VcoBenchError):
        vco.end_bands({})


def test_frequency_alone_passes_a_moving_amplitude_but_not_a_moving_frequency():
    t, p, n = two_part_tone(6.0e9, 6.0e9, amplitudes=(0.6, 0.9))
    with pytest.raises(VcoBenchError):
        vco.settled_oscillation(t, p, n, window=2e-9, frequency_tolerance=5e-4)
    frequency, amplitude = vco.settled_oscillation(t, p, n, window=2e-9, tolerance=None, frequency_tolerance=5e-4)
    assert frequency == pytest.approx(6.0e9, rel=2e-3)
    assert amplitude == pytest.approx(0.9, rel=5e-3)
    t, p, n = two_part_tone(6.0e9, 6.03e9)
    with pytest.raises(VcoBenchError):
        vco.settled_oscillation(t, p, n, window=2e-9, tolerance=None, frequency_tolerance=5e-4)


def growing_tone(frequency, amplitude, rise, span=60e-9, step=4e-12):
    t = np.arange(0, span, step)
    diff = amplitude * (1 - np.exp(-t / rise)) * np.sin(2 * np.pi * frequency * t)
    return t, 1.0 + diff / 2, 1.0 - diff / 2


def test_start_figures_time_to_ninety_percent_in_both_orders():
    fast = vco.start_figures(*growing_tone(6.0e9, 0.5, 2e-9))
    slow = vco.start_figures(*growing_tone(6.0e9, 0.5, 8e-9))
    for started, seconds, amplitude in (fast, slow):
        assert started and amplitude == pytest.approx(0.5, rel=0.01)
    # 90 % of the final envelope at rise x ln 10, read at the end of 1 ns windows
    assert fast[1] == pytest.approx(2e-9 * np.log(10), abs=1.1e-9)
    assert slow[1] == pytest.approx(8e-9 * np.log(10), abs=1.1e-9)
    assert fast[1] < slow[1]


def test_start_figures_report_a_dead_or_still_growing_tank():
    started, seconds, amplitude = vco.start_figures(*tone(6.0e9, 0.01, span=60e-9))
    assert not started and seconds is None
    started, seconds, amplitude = vco.start_figures(*growing_tone(6.0e9, 0.5, 40e-9))
    assert not started and seconds is None and amplitude < 0.5
    t, p, n = growing_tone(6.0e9, 0.5, 2e-9)
    p = p.copy()
    p[500] = np.inf
    with pytest.raises(VcoBenchError):
        vco.start_figures(t, p, n)


def write_pair_run(folder, aux, main, aux_start, main_start, current=4.0e-3, log=True):
    t, p, n = two_part_tone(6.1e9, 6.1e9, span=14e-9, split=7e-9)
    folder.mkdir(parents=True, exist_ok=True)
    columns = [p, n, np.full_like(t, current), np.full_like(t, 1.0), np.full_like(t, 0.5), np.full_like(t, 0.8),
               np.full_like(t, 1.0), np.full_like(t, aux / 2), np.full_like(t, aux / 2), np.full_like(t, main / 2),
               np.full_like(t, main / 2)]
    rows = [" ".join(f"{t[i]:.6e} {column[i]:.6e}" for column in columns) for i in range(t.size)]
    (folder / "out.txt").write_text("\n".join(rows) + "\n")
    if log:
        (folder / "ngspice.log").write_text(f"op_aux_a = {aux_start:.6e}\nop_main_a = {main_start:.6e}\n")
    return folder


def test_pair_currents_and_aux_figures(tmp_path):
    run = vco._measure(write_pair_run(tmp_path / "a", 0.6e-3, 3.0e-3, 2.4e-3, 0.2e-3), 6e-9, 0.05)
    assert run["aux_a"] == pytest.approx(0.6e-3) and run["main_a"] == pytest.approx(3.0e-3)
    assert run["aux_start_a"] == pytest.approx(2.4e-3) and run["main_start_a"] == pytest.approx(0.2e-3)
    share, throttle = vco.aux_figures(run)
    assert share == pytest.approx(15.0) and throttle == pytest.approx(0.25)
    # the steady and the start-up current swapped give the inverse throttle
    run = vco._measure(write_pair_run(tmp_path / "b", 2.4e-3, 3.0e-3, 0.6e-3, 0.2e-3), 6e-9, 0.05)
    assert vco.aux_figures(run)[1] == pytest.approx(4.0)


def test_aux_figures_refuse_a_run_without_pair_currents(tmp_path):
    run = vco._measure(write_pair_run(tmp_path / "nolog", 0.6e-3, 3.0e-3, 2.4e-3, 0.2e-3, log=False), 6e-9, 0.05)
    assert "aux_a" not in run
    with pytest.raises(VcoBenchError):
        vco.aux_figures(run)
    run = vco._measure(write_pair_run(tmp_path / "dead", 0.6e-3, 3.0e-3, 0.0, 0.2e-3), 6e-9, 0.05)
    with pytest.raises(VcoBenchError):
        vco.aux_figures(run)


@pytest.mark.parametrize("lowest", [0, 5, 15, 22, 29, 31])
def test_trim_search_with_an_estimate(lowest):
    log = []

    def estimate(low, high):
        # a poor guess, far off and at times outside the bracket, must not stop the search
        return lowest + 7

    assert vco.trim_search(threshold_passes(lowest, log), estimate=estimate) == lowest
    assert log[0] == [31, 15]
    assert len(log) <= 1 + vco.TRIM_ROUNDS
    assert all(len(round_) <= 2 and all(0 <= code <= 31 for code in round_) for round_ in log)
    log = []
    assert vco.trim_search(threshold_passes(lowest, log), estimate=lambda low, high: lowest) == lowest
    assert len(log) <= 2


@pytest.mark.parametrize("likely", [16, 10, 22])
def test_trim_search_starts_at_the_likely_codes(likely):
    log = []
    assert vco.trim_search(threshold_passes(16, log), likely=likely, extra=[likely + 2]) == 16
    assert log[0] == [likely - 1, likely, likely + 2]
    if likely == 16:
        assert len(log) == 1
    else:
        assert log[1] == [31, 15]


def test_trim_search_from_likely_codes_still_needs_the_top_code():
    with pytest.raises(VcoBenchError):
        vco.trim_search(threshold_passes(32, []), likely=16)


def test_likely_lowest_reads_the_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n.temp 125\n"
                      ".param vdd=1.14\n")
    assert vco.corner_of(header) == ("ss", 125.0, 1.14)
    assert vco.likely_lowest(header) == vco.LIKELY_LOWEST[("ss", 125.0, 1.14)]
    header.write_text("* tt cold\n.lib /kit/cornerMOSlv.lib mos_tt\n.temp -40\n.param vdd=1.2\n")
    assert vco.likely_lowest(header) is None
    header.write_text("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.param vdd=1.2\n")
    assert vco.corner_of(header) is None
    assert vco.likely_lowest(tmp_path / "missing.spice") is None


def test_search_trim_runs_the_kept_code_beside_the_likely_ones(monkeypatch, tmp_path):
    made = fake_trim_runs(monkeypatch, lambda code: 0.60 + 0.005 * code)
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.setitem(vco.LIKELY_LOWEST, ("tt", 27.0, 1.2), 20)
    code, trials, failure = vco.search_trim(header, "n.sp", tmp_path, keep=True)
    assert failure is None and code == 22
    assert sorted(made) == ["op19", "op20", "op22", "trim19", "trim20", "trim22"]


def test_search_trim_runs_light_decks_at_each_codes_own_operating_point(monkeypatch, tmp_path):
    made = fake_trim_runs(monkeypatch, lambda code: 0.60 + 0.005 * code)
    texts = {}
    original = vco.ngspice.run_decks

    def run_decks(decks, folder, jobs=None):
        texts.update(decks)
        return original(decks, folder, jobs)

    monkeypatch.setattr(vco.ngspice, "run_decks", run_decks)
    code, trials, failure = vco.search_trim("h.sp", "n.sp", tmp_path)
    assert failure is None and code == 22
    assert made.count("op31") == 1 and made.count("op15") == 1
    for name, text in texts.items():
        trim = int(name[4:].split("_")[0])
        assert text.startswith(f"vco bench light band 8 vtune 0.6 trim {trim}\n") and "xbias" not in text
        assert f"vthvbm thvbm 0 {0.3 + 0.002 * trim:.7g}\n" in text
    made.clear()
    texts.clear()
    vco.search_trim("h.sp", "n.sp", tmp_path, light=False)
    assert not [name for name in made if name.startswith("op")]
    assert all("xbias vdd" in text for text in texts.values())


def bank(code, rising):
    top, bottom = 6.5e9 ** -2, 5.5e9 ** -2
    share = code / 15 if not rising else 1 - code / 15
    return (top + share * (bottom - top)) ** -0.5


@pytest.mark.parametrize("rising", [False, True])
def test_band_estimate_of_known_bank(rising):
    ends = {0: bank(0, rising), 15: bank(15, rising)}
    assert vco.band_estimate(ends, bank(6, rising)) == 6
    assert vco.band_estimate(ends, bank(11.4, rising)) == 11
    assert vco.band_estimate(ends, 7.0e9) == (15 if rising else 0)
    assert vco.band_estimate(ends, 5.0e9) == (0 if rising else 15)


def test_band_estimate_rejects_bad_ends():
    for ends in ({3: 6e9}, {0: 6e9, 15: 6e9}, {0: 6e9, 15: -1.0}, {0: 6e9, 7: 6.1e9, 15: 6.2e9}):
        with pytest.raises(VcoBenchError):
            vco.band_estimate(ends, 6e9)


def test_carried_on_runs_are_read_from_their_long_table(monkeypatch, tmp_path):
    made = []

    def run_decks(decks, folder, jobs=None):
        made.append(sorted(decks))
        folders = {}
        for name, text in decks.items():
            assert "stop when time > 2.2e-08" in text and "resume" in text and "tran 3.6e-12 2.8e-08 1.55e-08" in text
            folders[name] = Path(folder) / name
            folders[name].mkdir(parents=True, exist_ok=True)
            if name == "slow":
                (folders[name] / "out_long.txt").write_text("")
        return folders

    def measure(folder, window, tolerance, frequency_tolerance=None, required=True, table="out.txt"):
        name = Path(folder).name
        settled = table == "out_long.txt" or name == "fast"
        if not settled and required:
            raise VcoBenchError(f"{name} not settled")
        return dict(hz=6.0e9 if table == "out_long.txt" else 5.9e9, amp=0.8, settled=settled, window=window)

    monkeypatch.setattr(vco.ngspice, "run_decks", run_decks)
    monkeypatch.setattr(vco, "_measure", measure)
    cases = {name: dict(band=8, vtune=0.6, trim=29) for name in ("fast", "slow")}
    runs, count = vco.frequency_runs("h.sp", "n.sp", tmp_path, cases, repeat=vco.ROWS_REPEAT, short=vco.ROWS_SHORT)
    assert made == [["fast", "slow"]] and count == 2
    assert runs["slow"]["hz"] == 6.0e9 and runs["slow"]["long"] and runs["slow"]["window"] == vco.ROWS_REPEAT["window"]
    assert runs["fast"]["hz"] == 5.9e9 and "long" not in runs["fast"]


def extension_deck(source):
    saved = "v(outp) v(outn)"
    control = vco.extension_control(saved, 16e-9, 3e-9, 5e-4, 0.05).replace(
        "{tran}", f"tran {vco.MAX_STEP} 25e-9 9.5e-9 {vco.MAX_STEP}")
    return f"carried-on run\n{source}\nrn outn 0 1k\nvn outn 0 1.0\n.control\n{control}\n.endc\n.end\n"


@pytest.mark.parametrize("source, carried", [
    ("bp outp 0 v = 1.0 + 0.4 * sin(2 * pi * 6e9 * time)", False),
    # 6 GHz at 9.5 ns rising by 4e-3 of itself over 3 ns
    ("bp outp 0 v = 1.0 + 0.4 * sin(2 * pi * (6e9 * time + 4e15 * time * time))", True),
    # amplitude growing by 20 % over 3 ns at a steady frequency
    ("bp outp 0 v = 1.0 + 0.04e9 * time * sin(2 * pi * 6e9 * time)", True),
    ("bp outp 0 v = 1.0 + 0.01 * sin(2 * pi * 6e9 * time)", True),
])
def test_ngspice_carries_on_only_an_unsettled_run(tmp_path, source, carried):
    folder = vco.ngspice.run_decks({"run": extension_deck(source)}, tmp_path, jobs=1)["run"]
    short = vco.ngspice.read_table(folder / "out.txt")
    assert short[-1, 0] == pytest.approx(16e-9, abs=2 * vco.MAX_STEP)
    assert (folder / "out_long.txt").is_file() == carried
    if carried:
        assert vco.ngspice.read_table(folder / "out_long.txt")[-1, 0] == pytest.approx(25e-9)
    else:
        t, p, n = short[:, 0], short[:, 1], short[:, 3]
        vco.settled_oscillation(t, p, n, 3e-9, 0.05, 5e-4)


def test_load_capacitance_from_source_current():
    # 0.15 pF at 1 MHz draws -j 0.94 uA from a 1 V source, in ngspice's sign
    current = -2 * np.pi * 1e6 * 0.15e-12
    assert vco.load_capacitance(1e6, 1e-12, current) == pytest.approx(0.15e-12, rel=1e-9)
    assert vco.load_capacitance(10e6, 0.0, 10 * current) == pytest.approx(0.15e-12, rel=1e-9)
    assert vco.load_capacitance(1e6, 0.0, current, volts=2.0) == pytest.approx(0.075e-12, rel=1e-9)
    assert vco.load_capacitance(1e6, 0.0, current / 2) == pytest.approx(0.075e-12, rel=1e-9)


def test_load_capacitance_rejects_inductive_and_garbled():
    current = -2 * np.pi * 1e6 * 0.15e-12
    for arguments in ((1e6, 0.0, -current), (0.0, 0.0, current), (-1e6, 0.0, current), (1e6, 0.0, float("nan")),
                      (1e6, 0.0, None), (1e6, 0.0, "x")):
        with pytest.raises(VcoBenchError):
            vco.load_capacitance(*arguments)


def test_vtune_load_reads_its_own_log():
    log = "load_hz = 1.000000e+06\nload_re = 2.1e-12\nload_im = -1.319469e-06\n"
    assert vco.read_load(log) == pytest.approx(0.21e-12, rel=1e-5)
    with pytest.raises(VcoBenchError):
        vco.read_load("load_hz = 1.000000e+06\nload_re = 2.1e-12\n")
    with pytest.raises(VcoBenchError):
        vco.read_load("load_hz = 1.000000e+06\nload_re = 2.1e-12\nload_im = 1.3e-06\n")


def test_vtune_load_deck_drives_vtune_alone():
    deck = vco.vtune_load_deck("h.sp", "n.sp", 8, 18, 0.45)
    assert "vtsrc vtune 0 dc 0.45 ac 1" in deck and "rtune" not in deck and "ctune" not in deck
    assert "xldol vdd 0 en vref vddl ldo" in deck and "ac lin 1 1e+06 1e+06" in deck


def operating_log(**changes):
    values = dict(vddl=1.0013, vddo=1.0021, vbm=0.3824, vba=1.0002, vbv=1.0001, vamp=0.5001, vddl_a=3.6e-3,
                  vddo_a=0.9e-3, pg=0.715, vddl_ohm=0.19, vddo_ohm=0.46)
    values.update(changes)
    return "".join(f"line {name} = {value}\n" for name, value in values.items() if value is not None)


def test_operating_lines_are_read_and_fed_through_their_resistance():
    lines = vco.read_lines(operating_log())
    assert lines["vbm"] == 0.3824 and lines["vddl_ohm"] == 0.19 and lines["vddo_a"] == 0.9e-3
    deck = vco.vco_deck("h.sp", "n.sp", 8, 0.6, 18, lines=lines)
    # the regulator's source sits above its output by the load current through its own resistance
    assert f"vthvddl thvddl 0 {1.0013 + 0.19 * 3.6e-3:.7g}" in deck and "rthvddl thvddl vddl 0.19" in deck
    assert "vthvbm thvbm 0 0.3824\nxrfvbm thvbm vbm 0 rppd w=0.5u l=372u b=0" in deck
    assert deck.count("cap_cmim w=70u l=70u") == 4 and deck.count("cap_cmim w=82u l=82u") == 4
    assert "xbias" not in deck and "xldol" not in deck and "xldoo" not in deck
    assert deck.count("cap_cmim w=75u l=75u") == 2 * 50 and "m=16" not in deck
    assert "vpg pg 0 0.715" in deck and "xvco vcosup" in deck and "xpk vdd 0 outp outn vamp ibpk" in deck
    negative = vco.read_lines(operating_log(vddl_ohm=-0.036))
    deck = vco.vco_deck("h.sp", "n.sp", 8, 0.6, 18, lines=negative)
    assert f"vthvddl thvddl 0 {1.0013 + 0.01 * 3.6e-3:.7g}" in deck and "rthvddl thvddl vddl 0.01" in deck
    full = vco.vco_deck("h.sp", "n.sp", 8, 0.6, 18)
    assert "xbias vdd" in full and "xldol vdd 0 en vref vddl ldo" in full and "vthvddl" not in full


def test_operating_lines_reject_missing_and_garbled():
    for changes in (dict(vbm=None), dict(vddl_ohm=None), dict(pg=None), dict(vddo_ohm=-500.0), dict(vddl="nan"),
                    dict(vddo_a="x")):
        with pytest.raises(VcoBenchError):
            vco.read_lines(operating_log(**changes))
