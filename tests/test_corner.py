import numpy as np
import pytest

from benches import corner

PERIOD = 4e-9


def test_lock_figures_of_a_known_offset():
    ref = np.arange(40) * PERIOD
    fb = ref * (1 + 50e-6) + 10e-12
    ppm, phase = corner.lock_figures(ref, fb, 1 / PERIOD)
    assert ppm == pytest.approx(50.0 / (1 + 50e-6), rel=1e-3)
    assert phase == pytest.approx(10 + 50e-6 * np.mean(ref[-10:]) * 1e12, rel=1e-3)


def test_lock_figures_fast_and_slow_feedback_both_count():
    ref = np.arange(40) * PERIOD
    slow = corner.lock_figures(ref, ref * (1 + 30e-6), 1 / PERIOD)[0]
    fast = corner.lock_figures(ref, ref * (1 - 30e-6), 1 / PERIOD)[0]
    assert slow == pytest.approx(30.0, rel=0.01)
    assert fast == pytest.approx(30.0, rel=0.01)


def test_lock_figures_need_twenty_cycles():
    ref = np.arange(10) * PERIOD
    with pytest.raises(RuntimeError):
        corner.lock_figures(ref, ref, 1 / PERIOD)


def test_pull_in_is_positive_for_a_correction_and_negative_for_a_runaway():
    ref = np.arange(30) * PERIOD
    step = 5 * PERIOD + PERIOD / 2
    decaying = ref + np.where(ref > step, 50e-12 * np.exp(-(ref - step) / (20 * PERIOD)), 0.0)
    offsets, pull_in = corner.pull_in_figure(ref, decaying, step)
    assert offsets[0] == pytest.approx(50e-12 * np.exp(-0.5 / 20), rel=1e-6)
    assert pull_in == pytest.approx(offsets[0] - offsets[-1], rel=1e-9)
    assert pull_in > 0
    growing = ref + np.where(ref > step, -50e-12 * np.exp((ref - step) / (20 * PERIOD)), 0.0)
    _, runaway = corner.pull_in_figure(ref, growing, step)
    assert runaway < 0


def test_pull_in_needs_ten_cycles_after_the_step():
    ref = np.arange(12) * PERIOD
    with pytest.raises(RuntimeError):
        corner.pull_in_figure(ref, ref + 10e-12, 5 * PERIOD)


def test_reference_pwl_edges_cross_mid_rail_at_the_given_times():
    edges = np.array([1e-9, 5e-9, 9e-9])
    text = corner.reference_pwl(edges, PERIOD, 12e-9)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    from sim import measure
    rises = measure.crossings(values[:, 0], values[:, 1], 0.6, "rise")
    falls = measure.crossings(values[:, 0], values[:, 1], 0.6, "fall")
    assert np.allclose(rises, edges)
    assert np.allclose(falls, edges + PERIOD / 2)


def test_codes_are_binary_lsb_first():
    levels = corner.codes(band=9, trim=18, icp=3)
    assert [levels[f"b{bit}"] > 0 for bit in range(4)] == [True, False, False, True]
    assert [levels[f"trim{bit}"] > 0 for bit in range(5)] == [False, True, False, False, True]
    assert [levels[f"i{bit}"] > 0 for bit in range(3)] == [True, True, False]


def test_pull_in_against_a_held_run_removes_a_common_drift():
    ref = np.arange(30) * PERIOD
    step = 5 * PERIOD + PERIOD / 2
    drift = np.where(ref > 3 * PERIOD, 2e-12 * (ref - 3 * PERIOD) / PERIOD, 0.0)
    correction = np.where(ref > step, 50e-12 * np.exp(-(ref - step) / (20 * PERIOD)), 0.0)
    stepped = ref + drift + correction
    held = ref + drift
    _, raw = corner.pull_in_figure(ref, stepped, step)
    assert raw < 0
    offsets, pull_in = corner.pull_in_figure(ref, stepped, step, held=(ref, held))
    assert offsets[0] == pytest.approx(50e-12 * np.exp(-0.5 / 20), rel=1e-6)
    assert pull_in == pytest.approx(50e-12 * (np.exp(-0.5 / 20) - np.exp(-10.5 / 20)), rel=1e-6)
    _, reversed_sign = corner.pull_in_figure(ref, held, step, held=(ref, stepped))
    assert reversed_sign == pytest.approx(pull_in, rel=1e-6)


def test_pull_in_needs_ten_cycles_in_the_held_run_too():
    ref = np.arange(30) * PERIOD
    step = 5 * PERIOD + PERIOD / 2
    with pytest.raises(RuntimeError):
        corner.pull_in_figure(ref, ref + 10e-12, step, held=(ref, ref[:10]))


def test_lock_figures_see_a_loop_that_slips_in_either_half():
    ref = np.arange(60) * PERIOD
    # the feedback runs 1 % slow for the first half of the window and 1 % fast for the second, so the window's
    # average is on frequency
    periods = np.where(np.arange(59) < 49, PERIOD * 1.01, PERIOD * 0.99)
    periods[:39] = PERIOD
    fb = np.concatenate([[0.0], np.cumsum(periods)])
    ppm, _ = corner.lock_figures(ref, fb, 1 / PERIOD)
    assert ppm == pytest.approx(1 / 0.99 * 1e4, rel=1e-3)
    swapped = np.concatenate([periods[:39], periods[49:], periods[39:49]])
    ppm_reversed, _ = corner.lock_figures(ref, np.concatenate([[0.0], np.cumsum(swapped)]), 1 / PERIOD)
    assert ppm_reversed == pytest.approx(1 / 0.99 * 1e4, rel=1e-3)


FIT = {"fnom": 250e6, "v0": 0.6, "k0": 0.0, "k1": 1e6, "k2": 1e6, "k3": 0.0}


def test_range_error_at_either_end():
    # 0.3 V above v0 gives 0.3 + 0.09 MHz, 0.3 V below gives -0.3 + 0.09 MHz, at the feedback's 250 MHz
    assert corner.range_error_ppm(FIT, 0.95) == pytest.approx(0.39e6 / 250e6 * 1e6)
    assert corner.range_error_ppm(FIT, 0.2) == pytest.approx(0.21e6 / 250e6 * 1e6)
    assert corner.range_error_ppm(FIT, 0.6) == pytest.approx(0.0)


def test_a_loop_that_left_its_range_takes_the_larger_error():
    ref = np.arange(12) * PERIOD
    fb = ref * (1 + 0.01) + 5e-12
    time = np.array([0.0, fb[-1] + 1e-10])
    far = corner.left_range_figures(FIT, time, np.array([0.6, 0.91]), ref, fb)
    assert far["freq_err_ppm"] == pytest.approx((1 - 1 / 1.01) * 1e6, rel=1e-6)
    near = corner.left_range_figures(FIT, time, np.array([0.6, 0.91]), ref, ref * (1 + 1e-4))
    assert near["freq_err_ppm"] == pytest.approx(0.39e6 / 250e6 * 1e6, rel=1e-6)
    low = corner.left_range_figures(FIT, time, np.array([0.6, 0.29]), ref, ref * (1 + 1e-4))
    assert low["freq_err_ppm"] == pytest.approx(0.21e6 / 250e6 * 1e6, rel=1e-6)
    assert far["left_range_us"] == pytest.approx(time[-1] * 1e6)


def test_a_loop_that_left_its_range_at_once_still_fails():
    ref = np.array([1e-9])
    short = corner.left_range_figures(FIT, np.array([0.0, 2e-9]), np.array([0.6, 0.95]), ref, np.array([1.5e-9]))
    assert short["freq_err_ppm"] > 20
    assert short["phase_err_ps"] == pytest.approx(500.0)


def test_settling_deck_stops_outside_the_tuning_range(tmp_path, monkeypatch):
    monkeypatch.setattr(corner, "pll_instances", lambda: {name: [name, "a", "b", name.lower()[1:]]
                                                          for name in corner.LOOP_INSTANCES})
    monkeypatch.setattr(corner, "filter_initial", lambda instance, voltage: "")
    fit = dict(FIT, band=6, trim=20, vlock=0.6, cvt=0.15e-12)
    deck = corner.settling_deck(tmp_path / "h", tmp_path / "n", fit, (), "0 0", 0.0, 1e-6)
    assert "stop when v(vtune) < 0.3" in deck and "stop when v(vtune) > 0.9" in deck
    assert deck.index("stop when") < deck.index("tran ")


def test_power_run_is_shorter_than_the_step_runs(tmp_path, monkeypatch):
    period = 1 / 249.9e6
    fb = 1e-9 + period * np.arange(10)
    decks = {}

    def run_decks(batch, folder, jobs=None):
        if "transistor_probe" in batch:
            return {"transistor_probe": tmp_path}
        decks.update(batch)
        raise corner.LoopMeasureError("the decks are only written")

    monkeypatch.setattr(corner.ngspice, "run_decks", run_decks)
    monkeypatch.setattr(corner, "transistor_waveforms", lambda folder: (None, {"xpll.fb": None}, fb + 0.3e-9, fb))
    monkeypatch.setattr(corner, "edge_time", lambda time, wave, near: 30e-12)
    stops = {}
    for step in (True, False):
        decks.clear()
        with pytest.raises(corner.LoopMeasureError):
            corner.transistor_run(tmp_path / "h", tmp_path / "n", tmp_path, 6, 20, step=step)
        assert sorted(decks) == (["transistor_held", "transistor_step"] if step else ["transistor_held"])
        tran = [line for line in decks["transistor_held"].splitlines() if line.startswith("tran ")][0]
        stops[step] = float(tran.split()[2])
    # the first settled edge is the seventh; the power run ends 6.2 periods after the close half a period later
    anchor = fb[fb > corner.PROBE_SETTLE][0]
    assert stops[False] == pytest.approx(anchor + (0.5 + corner.POWER_CYCLES + 2.2) * period, rel=1e-6)
    assert stops[True] - stops[False] == pytest.approx((corner.STEP_CYCLES - corner.POWER_CYCLES + 1) * period,
                                                      rel=1e-4)
