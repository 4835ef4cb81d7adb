import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import spur  # noqa: E402
from benches.spur import SpurError  # noqa: E402

F0 = 250e6


def ripple(first=1e-3, second=0.4e-3, drift=2e3, cycles=12, points=3001):
    t = np.linspace(0, cycles / F0, points)
    v = 0.6 + drift * t + first * np.sin(2 * np.pi * F0 * t + 0.3) + second * np.cos(4 * np.pi * F0 * t)
    return t, v


def test_harmonics_of_known_ripple():
    t, v = ripple()
    amplitudes = spur.harmonic_amplitudes(t, v, F0, 8, 3)
    assert amplitudes[0] == pytest.approx(1e-3, rel=0.01)
    assert amplitudes[1] == pytest.approx(0.4e-3, rel=0.01)
    assert amplitudes[2] < 2e-5


def test_harmonics_keep_their_order():
    t, v = ripple(first=0.2e-3, second=1.5e-3)
    amplitudes = spur.harmonic_amplitudes(t, v, F0, 8, 2)
    assert amplitudes[0] == pytest.approx(0.2e-3, rel=0.02)
    assert amplitudes[1] == pytest.approx(1.5e-3, rel=0.01)


def test_sideband_of_known_index():
    # 1 mV at 250 MHz with 180 MHz/V: index 0.72e-3, sideband -68.9 dBc at the vco, 6 dB less after the divide
    level = spur.sideband_dbc([1e-3], 180e6, F0)
    assert level[0] == pytest.approx(20 * math.log10(0.36e-3) - 20 * math.log10(2), abs=0.01)
    assert level[0] == pytest.approx(-74.9, abs=0.1)


def test_second_harmonic_counts_half_the_index():
    levels = spur.sideband_dbc([1e-3, 1e-3], 180e6, F0)
    assert levels[1] == pytest.approx(levels[0] - 20 * math.log10(2), abs=0.01)


def test_divide_by_four_lowers_spur():
    assert spur.sideband_dbc([1e-3], 180e6, F0, divide=4)[0] < spur.sideband_dbc([1e-3], 180e6, F0)[0] - 5.9


def test_net_charge_of_pulses():
    period = 1 / F0
    t = np.linspace(0, 10 * period, 20001)
    phase = (t % period) / period
    current = np.where(phase < 0.1, 100e-6, 0.0) - np.where((phase >= 0.1) & (phase < 0.15), 100e-6, 0.0)
    charge = spur.net_charge(t, current, period, 6)
    assert charge == pytest.approx(100e-6 * 0.05 * period, rel=0.01)
    assert spur.net_charge(t, -current, period, 6) == pytest.approx(-charge)


def test_zero_crossing_uses_closest_points():
    points = [(-20e-12, -3e-15), (20e-12, 5e-15), (0.0, 1e-15)]
    assert spur.zero_crossing(points) == pytest.approx(-5e-12)
    assert spur.zero_crossing(list(reversed(points))) == pytest.approx(-5e-12)


def test_vtune_load_sets_capacitor():
    deck = spur.lock_deck("header.spice", "cells.spice", 0.0, 0.6, False, load=0.3e-12)
    assert "Xload vtune 0 cap_cmim w=14.14u l=14.14u" in deck
    assert "Vanchor anchor 0 0.6000" in deck
    held = spur.lock_deck("header.spice", "cells.spice", 10e-12, 0.55, True)
    assert "Vhold vcp 0 0.5500" in held and "Xlf" not in held


@pytest.mark.parametrize("t, v", [
    (np.array([0.0, 1e-9]), np.array([0.0, 1.0])),
    (np.linspace(0, 40e-9, 100), np.full(100, np.nan)),
    (np.linspace(40e-9, 0, 100), np.zeros(100)),
    (np.linspace(0, 10e-9, 100), np.zeros(100)),
])
def test_garbled_waveform_raises(t, v):
    with pytest.raises(SpurError):
        spur.harmonic_amplitudes(t, v, F0, 8)


@pytest.mark.parametrize("amplitudes, gain", [([], 180e6), ([1e-3], 0.0), ([float("nan")], 180e6), ([-1e-3], 180e6)])
def test_garbled_sideband_input_raises(amplitudes, gain):
    with pytest.raises(SpurError):
        spur.sideband_dbc(amplitudes, gain, F0)


def test_flat_charge_raises():
    with pytest.raises(SpurError):
        spur.zero_crossing([(0.0, 1e-15), (1e-12, 1e-15)])


def square(edges_at, period=1 / F0, cycles=12, points=24001, high=0.5):
    t = np.linspace(0, cycles * period, points)
    phase = ((t - edges_at) % period) / period
    edge = 20e-12 / period
    v = np.clip(np.minimum(phase / edge, (high - phase) / edge + 1), 0, 1) * 1.2
    return t, v


def test_input_offset_sign_and_size():
    t, ref = square(0.3e-9)
    _, fb = square(0.3e-9 + 7e-12, high=0.3)
    assert spur.input_offset(t, ref, fb, 8) == pytest.approx(7e-12, abs=0.2e-12)
    assert spur.input_offset(t, fb, ref, 8) == pytest.approx(-7e-12, abs=0.2e-12)


def test_input_offset_needs_edges():
    t, ref = square(0.3e-9)
    with pytest.raises(SpurError):
        spur.input_offset(t, ref, np.zeros_like(t), 8)
    with pytest.raises(SpurError):
        spur.input_offset(t, ref, np.full_like(t, np.nan), 8)


def test_band_estimate_is_the_vco_bench_one_with_spur_errors():
    from sim import vco

    ends = {0: 6.5e9, 15: 5.5e9}
    assert spur.band_estimate(ends, 6.0e9) == vco.band_estimate(ends, 6.0e9)
    with pytest.raises(SpurError):
        spur.band_estimate({0: 6.0e9}, 6.0e9)


def test_band_estimate_needs_two_bands():
    with pytest.raises(SpurError):
        spur.band_estimate({3: 6e9}, 6e9)
    with pytest.raises(SpurError):
        spur.band_estimate({0: 6e9, 15: 6e9}, 6e9)


def test_lock_point_uses_bracketing_pair():
    row = {0.4: 5.90e9, 0.5: 5.95e9, 0.7: 6.05e9, 0.8: 6.08e9}
    kvco, vlock = spur.lock_point(row, 6.0e9)
    assert kvco == pytest.approx(500e6)
    assert vlock == pytest.approx(0.6)
    kvco, vlock = spur.lock_point(row, 6.065e9)
    assert kvco == pytest.approx(300e6)
    assert vlock == pytest.approx(0.75)


def test_lock_point_of_falling_band_and_miss():
    row = {0.4: 6.08e9, 0.5: 6.05e9, 0.7: 5.95e9, 0.8: 5.90e9}
    kvco, vlock = spur.lock_point(row, 6.0e9)
    assert kvco == pytest.approx(-500e6)
    assert vlock == pytest.approx(0.6)
    assert spur.lock_point(row, 6.2e9) is None
    with pytest.raises(SpurError):
        spur.lock_point({0.5: 6e9}, 6e9)


def test_zero_crossing_prefers_bracketing_pair():
    points = [(0.0, -0.3e-15), (10e-12, -0.2e-15), (20e-12, 5e-15)]
    assert spur.zero_crossing(points) == pytest.approx(10e-12 + 10e-12 * 0.2 / 5.2)
    assert spur.zero_crossing(list(reversed(points))) == pytest.approx(10e-12 + 10e-12 * 0.2 / 5.2)


def test_outer_point_is_beyond_the_nearer_inner_point():
    rising = {0.5: 5.98e9, 0.7: 6.02e9}
    assert spur.outer_point(rising, 5.95e9) == 0.4
    assert spur.outer_point(rising, 6.05e9) == 0.8
    falling = {0.5: 6.02e9, 0.7: 5.98e9}
    assert spur.outer_point(falling, 5.95e9) == 0.8
    assert spur.outer_point(falling, 6.05e9) == 0.4
    with pytest.raises(SpurError):
        spur.outer_point({vtune: 6e9 + vtune for vtune in spur.TUNE_POINTS}, 7e9)


@pytest.mark.parametrize("zero, outer", [(120e-12, False), (60e-12, True), (170e-12, True)])
def test_lock_skew_runs_the_outer_pair_only_when_needed(monkeypatch, tmp_path, zero, outer):
    asked = []

    def charge_at(header, netlist, folder, skews, vlock, jobs):
        asked.append(tuple(skews))
        return [(skew, 130e-6 * (skew - zero) * 4e-9, skew - 3e-12) for skew in skews]

    monkeypatch.setattr(spur, "charge_at", charge_at)
    lock = spur.lock_skew("h.sp", "n.sp", tmp_path, 0.6, 1)
    assert asked[0] == spur.FIRST_SKEWS
    assert (spur.OUTER_SKEWS in asked) == outer
    assert lock["skew"] == pytest.approx(zero, abs=1e-15)
    assert lock["gain"] == pytest.approx(130e-6 * 4e-9)
    assert lock["offset"] == pytest.approx(zero - 3e-12, abs=1e-15)
