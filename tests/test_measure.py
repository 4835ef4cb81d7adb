import numpy as np
import pytest

from sim import measure
from sim.measure import MeasureError


def square(frequency, duty, cycles, points_per_cycle=400, delay=0.0, rise=None):
    t = np.linspace(0, cycles / frequency, cycles * points_per_cycle + 1)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, 1.0, 0.0)


def test_crossings_interpolate_both_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(measure.crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(t, v, 0.25, "fall"), [1.75])


def test_crossings_reject_bad_edge_and_garbage():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([], [], 0.5)


def test_frequency_of_a_known_sine():
    t = np.linspace(0, 10e-9, 20001)
    v = np.sin(2 * np.pi * 6.0e9 * t)
    assert measure.frequency(t, v, 0.0) == pytest.approx(6.0e9, rel=1e-4)
    assert measure.frequency(t, v, 0.0, cycles=20) == pytest.approx(6.0e9, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, 0.0, cycles=100)


def test_frequency_of_flat_input_fails():
    with pytest.raises(MeasureError):
        measure.frequency(np.linspace(0, 1, 10), np.zeros(10), 0.5)


def test_duty_cycle_distinguishes_high_from_low():
    t, v = square(3.0e9, 0.45, 12)
    duties = measure.duty_cycles(t, v, 0.5)
    assert np.allclose(duties, 45.0, atol=0.5)
    duties = measure.duty_cycles(t, 1.0 - v, 0.5)
    assert np.allclose(duties, 55.0, atol=0.5)


def test_duty_cycle_shows_a_glitch_as_a_short_cycle():
    t, v = square(1.0, 0.5, 4)
    v = v.copy()
    v[100:103] = 0.0
    duties = measure.duty_cycles(t, v, 0.5)
    assert duties.min() < 40.0
    assert np.allclose(duties[1:], 50.0, atol=0.5)


def test_duty_cycle_needs_two_rising_edges():
    t, v = square(1.0, 0.5, 1)
    with pytest.raises(MeasureError):
        measure.duty_cycles(t[:150], v[:150], 0.5)


def test_periods_and_missing_edges():
    assert np.allclose(measure.periods([1.0, 3.0, 6.0]), [2.0, 3.0])
    with pytest.raises(MeasureError):
        measure.periods([1.0])
    with pytest.raises(MeasureError):
        measure.periods([2.0, 1.0])


def test_edge_offsets_sign_follows_feedback_minus_reference():
    ref = np.arange(10) * 4e-9
    late = ref + 50e-12
    early = ref[1:] - 30e-12
    assert np.allclose(measure.edge_offsets(ref, late), 50e-12)
    assert np.allclose(measure.edge_offsets(ref, early), -30e-12)


def test_count_between_counts_each_interval():
    bounds = np.array([0.0, 24.0, 48.0, 71.0])
    events = np.arange(0.5, 72, 1.0)
    assert list(measure.count_between(events, bounds)) == [24, 24, 23]
    with pytest.raises(MeasureError):
        measure.count_between(events, [1.0])


def divided_edges(clock, ratio, delays, skip_at=None):
    """Bounds of a divider by ratio, each a given delay in periods after its clock edge; skip_at makes one
    interval a period short."""
    index = ratio * (np.arange(len(delays)) + 1)
    if skip_at is not None:
        index[skip_at:] -= 1
    return clock[index] + np.asarray(delays) * (clock[1] - clock[0])


def test_count_centred_ignores_a_delay_that_wanders_across_an_edge():
    clock = np.arange(400) * 166e-12
    delays = [0.02, -0.01, 0.03, -0.02, 0.01, -0.03, 0.02, -0.01, 0.04, -0.02]
    bounds = divided_edges(clock, 24, delays)
    assert {23, 25} <= set(measure.count_between(clock, bounds))
    counts, spread = measure.count_centred(clock, bounds)
    assert list(counts) == [24] * 9
    assert spread == pytest.approx(0.036, abs=0.004)


def test_count_centred_keeps_a_true_short_cycle_and_the_ratio():
    clock = np.arange(400) * 166e-12
    delays = [0.6, 0.62, 0.61, 0.63, 0.6, 0.62]
    counts, _ = measure.count_centred(clock, divided_edges(clock, 24, delays, skip_at=3))
    assert list(counts) == [24, 24, 23, 24, 24]
    counts, _ = measure.count_centred(clock, divided_edges(clock, 12, delays))
    assert list(counts) == [12] * 5


def test_count_centred_reports_the_wider_spread_in_either_order():
    clock = np.arange(400) * 166e-12
    narrow = divided_edges(clock, 24, [0.5, 0.52, 0.48, 0.5])
    wide = divided_edges(clock, 24, [0.5, 0.7, 0.3, 0.5])
    assert measure.count_centred(clock, narrow)[1] < measure.count_centred(clock, wide)[1]
    assert measure.count_centred(clock, wide)[1] == pytest.approx(0.2, abs=0.01)


def test_count_centred_refuses_bounds_outside_the_clock_or_out_of_order():
    clock = np.arange(100) * 166e-12
    with pytest.raises(MeasureError):
        measure.count_centred(clock, [-1e-9, 2e-9, 6e-9])
    with pytest.raises(MeasureError):
        measure.count_centred(clock, [6e-9, 2e-9])
    with pytest.raises(MeasureError):
        measure.count_centred(clock[:1], [0.1e-9, 0.2e-9])


def test_local_slope_of_a_parabola_in_both_orders():
    x = np.array([0.3, 0.4, 0.6, 0.8, 0.9])
    y = 100 * x ** 2
    slope = measure.local_slope(x, y, [0.6])
    assert slope[0] == pytest.approx(120.0, rel=0.05)
    reverse = measure.local_slope(x[::-1], y[::-1], [0.4, 0.8])
    assert reverse[0] < reverse[1]
    assert reverse[1] == pytest.approx(160.0, rel=0.1)
    falling = measure.local_slope(x, -y, [0.6])
    assert falling[0] == pytest.approx(-120.0, rel=0.05)


def test_local_slope_refuses_outside_and_repeated_points():
    with pytest.raises(MeasureError):
        measure.local_slope([0.3, 0.9], [1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        measure.local_slope([0.3, 0.3], [1.0, 2.0], [0.3])
