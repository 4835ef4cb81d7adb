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
