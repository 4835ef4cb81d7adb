import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import spur  # noqa: E402
from benches.spur import SpurError  # noqa: E402

F0 = 250e6
PUMP = dict(vlock=0.6, code=2, vddl=1.0, bias=None)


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
    deck = spur.lock_deck("header.spice", "cells.spice", 0.0, 0.6, False, 0.3e-12, 2)
    assert "Xload vtune 0 cap_cmim w=14.14u l=14.14u" in deck
    assert "Vanchor anchor 0 0.6000" in deck
    held = spur.lock_deck("header.spice", "cells.spice", 10e-12, 0.55, True, 0.0, 2)
    assert "Vhold vcp 0 0.5500" in held and "Xlf" not in held


def test_ripple_deck_needs_a_load():
    with pytest.raises(SpurError):
        spur.lock_deck("header.spice", "cells.spice", 0.0, 0.6, False, 0.0, 2)


@pytest.mark.parametrize("code, bits", [(2, "low high low"), (3, "high high low"), (4, "low low high"),
                                        (1, "high low low")])
def test_pump_code_sets_the_bits(code, bits):
    deck = spur.lock_deck("header.spice", "cells.spice", 0.0, 0.6, True, 0.0, code)
    assert f"Xcp vdd 0 up upb dn dnb ibcp {bits} high vcp cp" in deck


@pytest.mark.parametrize("code", [-1, 8])
def test_pump_code_out_of_range_raises(code):
    with pytest.raises(SpurError):
        spur.lock_deck("header.spice", "cells.spice", 0.0, 0.6, True, 0.0, code)


def test_pump_code_follows_the_table(monkeypatch):
    from sim import rtl

    table = [2] * 16
    table[5] = 4
    monkeypatch.setattr(rtl, "icp_table", lambda: table)
    assert spur.pump_code(5) == 4
    assert spur.pump_code(6) == 2
    with pytest.raises(SpurError):
        spur.pump_code(16)


def test_pump_code_of_the_logic():
    from sim import rtl

    assert [spur.pump_code(band) for band in range(16)] == rtl.icp_table()


def test_deck_steps():
    deck = spur.lock_deck("header.spice", "cells.spice", 0.0, 0.6, True, 0.0, 2)
    stop = spur.SEARCH_CYCLES / spur.REFERENCE_HZ
    assert f"tran {spur.STEP:.3g} {stop:.6g} 0 {spur.MAX_STEP:.3g}" in deck
    assert spur.SEARCH_MEASURED % 2 == 0 and spur.RIPPLE_MEASURED % 2 == 0
    assert spur.SEARCH_MEASURED < spur.SEARCH_CYCLES and spur.RIPPLE_MEASURED < spur.RIPPLE_CYCLES


def header_file(tmp_path, process, temp, vdd):
    path = tmp_path / "header.spice"
    path.write_text(f".lib /kit/cornerMOSlv.lib mos_{process}\n.temp {temp}\n.param vdd={vdd}\n")
    return path


def test_likely_lock_by_corner(tmp_path):
    assert spur.likely_lock(header_file(tmp_path, "ss", 125, 1.14))[:2] == (3, (0.4, 0.5))
    assert spur.likely_lock(header_file(tmp_path, "tt", 27, 1.2))[:2] == (6, (0.5, 0.7))
    assert spur.likely_lock(header_file(tmp_path, "tt", 125, 1.2)) is None
    assert spur.likely_lock(tmp_path / "missing.spice") is None
    for band, points, zero in spur.LIKELY_LOCK.values():
        assert 0 <= band < spur.BANDS and set(points) <= set(spur.TUNE_POINTS) and points[0] < points[1]
        assert 50e-12 < zero < 250e-12


def test_first_skews_by_corner(tmp_path):
    low, high = spur.first_skews(header_file(tmp_path, "ff", -40, 1.26))
    assert low == pytest.approx(121.2e-12 - spur.FIRST_SPAN) and high == pytest.approx(121.2e-12 + spur.FIRST_SPAN)
    assert spur.first_skews(header_file(tmp_path, "ff", 27, 1.26)) == spur.FIRST_SKEWS
    # a first pair that brackets its zero always leaves the chord within the spread
    assert spur.FIRST_SPAN ** 2 < spur.BRACKET_SPREAD


def test_next_band_moves_towards_the_target():
    row = {0.5: 5.98e9, 0.7: 6.02e9}
    assert spur.next_band(6, row, 6.1e9) == 5
    assert spur.next_band(6, row, 5.9e9) == 7
    assert spur.next_band(6, row, 6.1e9, falling=False) == 7
    assert spur.next_band(0, row, 6.1e9) is None
    assert spur.next_band(15, row, 5.9e9) is None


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


def linear_charge(asked, zero, gain=130e-6 * 4e-9, bend=0.0):
    def charge_at(header, netlist, folder, skews, pump, jobs):
        asked.append(tuple(skews))
        return [(skew, gain * (skew - zero) + bend * (skew - zero) ** 2, skew - 3e-12) for skew in skews]
    return charge_at


@pytest.mark.parametrize("zero, count", [(134e-12, 2), (126e-12, 2), (60e-12, 4), (170e-12, 3)])
def test_lock_skew_extends_the_search_only_when_needed(monkeypatch, tmp_path, zero, count):
    asked = []
    monkeypatch.setattr(spur, "charge_at", linear_charge(asked, zero))
    lock = spur.lock_skew("h.sp", "n.sp", tmp_path, PUMP, 1, spur.FIRST_SKEWS)
    assert asked[0] == spur.FIRST_SKEWS
    assert sum(len(trial) for trial in asked) == count
    assert lock["skew"] == pytest.approx(zero, abs=1e-15)
    assert lock["gain"] == pytest.approx(130e-6 * 4e-9)
    assert lock["offset"] == pytest.approx(zero - 3e-12, abs=1e-15)


@pytest.mark.parametrize("zero", [100e-12, 127e-12, 135e-12, 143e-12, 160e-12])
def test_lock_skew_brackets_the_zero_between_runs(monkeypatch, tmp_path, zero):
    asked = []
    # the bend of the tt runs, 2.4e-3 of the slope per ps
    monkeypatch.setattr(spur, "charge_at", linear_charge(asked, zero, bend=-130e-6 * 4e-9 * 2.4e-3 / 1e-12))
    lock = spur.lock_skew("h.sp", "n.sp", tmp_path, PUMP, 1)
    skews = sorted(skew for trial in asked for skew in trial)
    assert len(skews) <= 4
    below = [skew for skew in skews if skew < zero]
    above = [skew for skew in skews if skew > zero]
    assert below and above
    assert max(below) <= lock["skew"] <= min(above)
    assert lock["skew"] == pytest.approx(zero, abs=0.25e-12)


def test_lock_skew_of_inverted_pump_sign(monkeypatch, tmp_path):
    asked = []
    monkeypatch.setattr(spur, "charge_at", linear_charge(asked, 118e-12, gain=-130e-6 * 4e-9))
    lock = spur.lock_skew("h.sp", "n.sp", tmp_path, PUMP, 1)
    assert lock["skew"] == pytest.approx(118e-12, abs=1e-15)
    assert lock["gain"] < 0


def test_lock_skew_without_a_sign_change_raises(monkeypatch, tmp_path):
    def charge_at(header, netlist, folder, skews, pump, jobs):
        return [(skew, 1e-15 + 1e-6 * skew, 0.0) for skew in skews]

    monkeypatch.setattr(spur, "charge_at", charge_at)
    with pytest.raises(SpurError):
        spur.lock_skew("h.sp", "n.sp", tmp_path, PUMP, 1)


def test_bracket_takes_the_narrowest_sign_change():
    runs = [(140e-12, 2e-15), (90e-12, -4e-15), (125e-12, 0.1e-15), (120e-12, -0.5e-15)]
    assert spur.bracket(runs) == ((120e-12, -0.5e-15), (125e-12, 0.1e-15))
    assert spur.bracket(list(reversed(runs))) == ((120e-12, -0.5e-15), (125e-12, 0.1e-15))
    assert spur.bracket([(90e-12, 1e-15), (140e-12, 2e-15)]) is None


def test_spread_of_a_bracket():
    assert spur.spread(((90e-12, -4e-15), (140e-12, 1e-15))) == pytest.approx(40e-12 * 10e-12)
    assert spur.spread(((90e-12, 4e-15), (140e-12, -1e-15))) == pytest.approx(40e-12 * 10e-12)


def test_next_skew_stays_inside_the_bracket():
    runs = [(90e-12, -4e-15), (140e-12, 1e-18)]
    assert spur.next_skew(runs) == pytest.approx(140e-12 - spur.NUDGE)
    runs = [(90e-12, -4e-15), (140e-12, 1e-15)]
    assert spur.next_skew(runs) == pytest.approx(130e-12)


def test_next_skew_past_an_unbracketed_zero():
    below = [(125e-12, -2e-15), (145e-12, -1e-15)]
    assert spur.next_skew(below) == pytest.approx(165e-12 + spur.OVERSHOOT)
    above = [(125e-12, 1e-15), (145e-12, 3e-15)]
    assert spur.next_skew(above) == pytest.approx(115e-12 - spur.OVERSHOOT)
    assert spur.next_skew(list(reversed(above))) == pytest.approx(115e-12 - spur.OVERSHOOT)
    far = [(125e-12, -2e-15), (145e-12, -1.99e-15)]
    assert spur.next_skew(far) == spur.SKEW_LIMIT


def test_next_skew_takes_the_two_runs_nearest_zero():
    # a bent curve: the bracket's secant would land at 138.3 ps again, the nearest pair at 137 ps
    runs = [(90e-12, -4.7e-15), (140e-12, 0.3e-15), (138e-12, 0.1e-15)]
    assert spur.next_skew(runs) == pytest.approx(137e-12)
    assert spur.next_skew(list(reversed(runs))) == pytest.approx(137e-12)
    with pytest.raises(SpurError):
        spur.next_skew([(90e-12, 1e-15), (140e-12, 1e-15)])


def bias_log(pg="0.512", vmid="0.6012", ohm="31200"):
    return f"Circuit: pfd\nbias pg = {pg}\nbias vmid = {vmid}\nbias vmid_ohm = {ohm}\nDone\n"


def test_read_bias_of_a_log():
    assert spur.read_bias(bias_log()) == dict(pg=0.512, vmid=0.6012, vmid_ohm=31200.0)
    assert spur.read_bias(bias_log(pg="5.12e-01"))["pg"] == pytest.approx(0.512)


@pytest.mark.parametrize("text", [
    "",
    bias_log().replace("bias vmid_ohm = 31200\n", ""),
    bias_log(ohm="-31200"),
    bias_log(pg="nan"),
    bias_log(vmid="7.5"),
])
def test_read_bias_of_a_garbled_log_raises(text):
    with pytest.raises(SpurError):
        spur.read_bias(text)


def test_light_deck_holds_the_mirror_and_the_ladder():
    bias = dict(pg=0.512, vmid=0.6012, vmid_ohm=31200.0)
    deck = spur.lock_deck("header.spice", "cells.spice", 0.0, 0.6, False, 0.15e-12, 2, 0.98, bias)
    assert "Xbias" not in deck
    assert "Vpg pg 0 0.512\n" in deck
    assert "Xmirror ibcp pg vdd vdd sg13_lv_pmos" in deck and "m=48" in deck
    assert "Vladder ladder 0 0.6012\nRladder ladder vmid 31200\n" in deck
    assert "Vlow vddl 0 0.9800" in deck and "Vfb fbsrc 0 pulse(0 0.9800 " in deck
    full = spur.lock_deck("header.spice", "cells.spice", 0.0, 0.6, False, 0.15e-12, 2, 0.98)
    assert "Xbias vdd 0 " in full and "Vpg" not in full


def test_bias_deck_probes_vmid():
    deck = spur.bias_deck("header.spice", "cells.spice", 0.6, 0.15e-12, 2, 1.0)
    assert "Xbias vdd 0 " in deck and "Xlf vdd 0 vcp vtune vmid low lf" in deck
    assert "Iprobe vmid 0 dc 0 ac 1" in deck and "Vhold" not in deck and "tran" not in deck
    assert deck.index("op\n") < deck.index("ac lin 1 1 1")


def fake_vco(monkeypatch, lock_vtune, band_step=40e6, kvco=220e6, lock_band=6, vddl=0.99):
    from sim import vco

    calls = []

    def frequency(band, vtune):
        return 6.0e9 - band_step * (band - lock_band) + kvco * (vtune - lock_vtune)

    def measure_vco(header, netlist, folder, bands, vtunes, jobs=None, trim=None, details=None, **options):
        calls.append((tuple(bands), tuple(vtunes)))
        if details is not None:
            details["runs"] = {(band, vtune): dict(vddl=vddl) for band in bands for vtune in vtunes}
        return {band: {vtune: frequency(band, vtune) for vtune in vtunes} for band in bands}

    monkeypatch.setattr(vco, "find_trim", lambda header, netlist, folder, jobs=None: (18, {}))
    monkeypatch.setattr(vco, "measure_vco", measure_vco)
    return calls


def test_vco_lock_runs_the_likely_pair(monkeypatch, tmp_path):
    calls = fake_vco(monkeypatch, 0.58)
    lock = spur.vco_lock(header_file(tmp_path, "tt", 27, 1.2), "n.sp", tmp_path, 1)
    assert calls == [((6,), (0.5, 0.7))]
    assert lock["band"] == 6 and lock["trim"] == 18
    assert lock["kvco"] == pytest.approx(220e6) and lock["vlock"] == pytest.approx(0.58)
    assert lock["vddl"] == pytest.approx(0.99)


def test_vco_lock_adds_the_outer_point_where_the_pair_misses(monkeypatch, tmp_path):
    calls = fake_vco(monkeypatch, 0.45)
    lock = spur.vco_lock(header_file(tmp_path, "tt", 27, 1.2), "n.sp", tmp_path, 1)
    assert calls == [((6,), (0.5, 0.7)), ((6,), (0.4,))]
    assert lock["vlock"] == pytest.approx(0.45)


def test_vco_lock_moves_to_the_next_band(monkeypatch, tmp_path):
    # the lock lies in band 5 at 0.6 V, above band 6's reach over 0.4 to 0.8 V
    calls = fake_vco(monkeypatch, 0.6, band_step=120e6, lock_band=5)
    lock = spur.vco_lock(header_file(tmp_path, "tt", 27, 1.2), "n.sp", tmp_path, 1)
    assert calls[-1] == ((5,), spur.INNER_POINTS)
    assert lock["band"] == 5 and lock["vlock"] == pytest.approx(0.6)


def test_vco_lock_runs_the_end_bands_at_another_corner(monkeypatch, tmp_path):
    calls = fake_vco(monkeypatch, 0.62, band_step=40e6, lock_band=7)
    lock = spur.vco_lock(header_file(tmp_path, "tt", 85, 1.2), "n.sp", tmp_path, 1)
    assert calls[0] == ((0, spur.BANDS - 1), (spur.END_VTUNE,))
    assert calls[1][1] == spur.INNER_POINTS
    # 1/f^2 is not linear in this made-up bank, so the estimate names band 6 and its lock lies at 0.438 V
    assert lock["band"] == 6 and lock["vlock"] == pytest.approx(0.62 - 40e6 / 220e6)


def test_vco_lock_rejects_a_supply_out_of_range(monkeypatch, tmp_path):
    fake_vco(monkeypatch, 0.58, vddl=0.0)
    with pytest.raises(SpurError):
        spur.vco_lock(header_file(tmp_path, "tt", 27, 1.2), "n.sp", tmp_path, 1)
