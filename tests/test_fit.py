import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import fit, loopfilter  # noqa: E402
from model.fit import FitError  # noqa: E402

TANK = {"l_h": 1.0e-9, "c_fixed_f": 0.52e-12, "c_lsb_f": 12e-15, "c_var_f": [0.0, 0.0, 0.0, 0.0]}
VARACTOR = (0.30e-12, -0.42e-12, 0.30e-12, -0.09e-12)
FILTER = {"r1": 14e3, "c1": 25e-12, "c2": 1.0e-12, "r3": 6e3, "c3": 0.35e-12}


def synthetic_points(l_h=1.0e-9, c_fixed=0.52e-12, c_lsb=12e-15, varactor=VARACTOR, points=None):
    points = points or {0: (0.6,), 15: (0.6,), 5: (0.6,), 6: fit.TANK_TUNE_POINTS, 7: (0.6,)}
    table = {}
    for band, vtunes in points.items():
        for vtune in vtunes:
            capacitance = c_fixed + band * c_lsb + np.polyval(varactor[::-1], vtune)
            table[(band, vtune)] = 1 / (2 * math.pi * math.sqrt(l_h * capacitance))
    return table


def test_tank_fit_recovers_capacitances():
    tank = fit.fit_tank(synthetic_points())
    assert tank["c_lsb_f"] == pytest.approx(12e-15, rel=1e-6)
    total = tank["c_fixed_f"] + fit.varactor(tank, 0.6)
    assert total == pytest.approx(0.52e-12 + np.polyval(VARACTOR[::-1], 0.6), rel=1e-6)
    slope = tank["c_var_f"][1] + 2 * 0.6 * tank["c_var_f"][2] + 3 * 0.36 * tank["c_var_f"][3]
    assert slope == pytest.approx(VARACTOR[1] + 1.2 * VARACTOR[2] + 1.08 * VARACTOR[3], rel=1e-6)
    assert fit.varactor(tank, fit.TANK_TOP_V) == pytest.approx(0.0, abs=1e-20)
    assert tank["residual"] < 1e-9


def test_tank_fit_reproduces_every_point_and_sign_of_gain():
    points = synthetic_points()
    tank = fit.fit_tank(points)
    for (band, vtune), hz in points.items():
        assert fit.tank_frequency(tank, band, vtune) == pytest.approx(hz, rel=1e-9)
    assert fit.tank_frequency(tank, 0, 0.6) > fit.tank_frequency(tank, 15, 0.6)
    assert fit.tank_gain(tank, 5, 0.6) > 0


def test_tank_gain_matches_difference():
    tank = fit.fit_tank(synthetic_points())
    step = 1e-5
    expected = (fit.tank_frequency(tank, 7, 0.6 + step) - fit.tank_frequency(tank, 7, 0.6 - step)) / (2 * step)
    assert fit.tank_gain(tank, 7, 0.6) == pytest.approx(expected, rel=1e-5)


def test_tank_fit_scales_with_coil():
    # the same frequencies with twice the coil need half the capacitance
    points = synthetic_points()
    single = fit.fit_tank(points, l_h=1.0e-9)
    double = fit.fit_tank(points, l_h=2.0e-9)
    assert double["c_lsb_f"] == pytest.approx(single["c_lsb_f"] / 2, rel=1e-9)


SPREAD_GRID = {0: (0.3, 0.6, 0.9), 5: (0.3, 0.45, 0.75), 10: (0.45, 0.6, 0.9), 15: (0.3, 0.75, 0.9)}


def test_tank_fit_fails_on_a_bad_point():
    points = synthetic_points(points=SPREAD_GRID)
    points[(10, 0.6)] *= 1.004
    with pytest.raises(FitError, match="band 10"):
        fit.fit_tank(points)


def test_tank_fit_of_the_plan_fails_on_a_bad_neighbour_point():
    # In the plan's points each end band holds one point, which sets the band slope and so cannot miss the fit,
    # and the band near the target holds five tuning points for the cubic's four terms, so a 0.4 % error at 0.3,
    # 0.4, 0.8 or 0.9 V stays under the 0.2 % limit; a bad point at 0.6 V, where three bands meet, is caught.
    points = synthetic_points()
    for key in ((5, 0.6), (6, 0.6), (7, 0.6)):
        bad = dict(points)
        bad[key] *= 1.004
        with pytest.raises(FitError, match=f"band {key[0]}"):
            fit.fit_tank(bad)


@pytest.mark.parametrize("points", [
    {},
    {(0, 0.3): 6e9, (0, 0.6): 6.1e9},
    {(band, 0.6): 6e9 - band * 5e7 for band in range(8)},
    {**synthetic_points(), (5, 0.3): float("nan")},
    {**synthetic_points(), (5, 0.3): -6e9},
    {**synthetic_points(), (5, 0.3): "garbled"},
])
def test_tank_fit_rejects_missing_or_garbled_points(points):
    with pytest.raises(FitError):
        fit.fit_tank(points)


def test_lock_point_finds_target_and_flags_a_miss():
    tank = fit.fit_tank(synthetic_points())
    target = float(fit.tank_frequency(tank, 6, 0.55))
    vtune, reached = fit.lock_point(tank, 6, target)
    assert reached and vtune == pytest.approx(0.55, abs=1e-4)
    vtune, reached = fit.lock_point(tank, 6, 1.2 * target)
    assert not reached and vtune == pytest.approx(0.5 * sum(fit.WINDOW))


def test_amplitude_table_interpolates_and_holds_ends():
    table = fit.amplitude_table({0: 0.0, 23: 0.46, 31: 0.78})
    assert len(table) == 32
    assert table[0] == 0.0 and table[23] == pytest.approx(0.46) and table[31] == pytest.approx(0.78)
    assert table[27] == pytest.approx(0.62)
    assert table[10] == pytest.approx(0.2)
    assert fit.amplitude_table({31: 0.8, 20: 0.5})[5] == pytest.approx(0.5)


@pytest.mark.parametrize("samples", [{}, {31: 0.8}, {31: 0.8, 40: 0.9}, {31: 0.8, 20: float("nan")},
                                     {31: 0.8, 20: -0.1}, {31.5: 0.8, 20: 0.5}])
def test_amplitude_table_rejects_bad_samples(samples):
    with pytest.raises(FitError):
        fit.amplitude_table(samples)


def growing_tone(amplitude=0.75, tau=0.8e-9, start=1.5e-9, frequency=6e9, span=20e-9, step=3e-12):
    t = np.arange(0, span, step)
    level = amplitude * np.clip(1 - np.exp(-(t - start) / tau), 0, None)
    return t, level * np.sin(2 * np.pi * frequency * t)


def test_start_figures_recover_delay_and_time_constant():
    t, diff = growing_tone()
    amplitude, tau, start = fit.start_figures(t, diff)
    assert amplitude == pytest.approx(0.75, rel=5e-3)
    assert tau == pytest.approx(0.8e-9, rel=0.05)
    assert start == pytest.approx(1.5e-9, abs=0.08e-9)
    slow = fit.start_figures(*growing_tone(tau=1.6e-9, start=3e-9, span=30e-9))
    assert slow[1] == pytest.approx(1.6e-9, rel=0.05) and slow[2] == pytest.approx(3e-9, abs=0.1e-9)


def test_start_figures_fail_unsettled_dead_or_short():
    with pytest.raises(FitError):
        fit.start_figures(*growing_tone(tau=8e-9, span=20e-9))
    with pytest.raises(FitError):
        fit.start_figures(*growing_tone(amplitude=0.01))
    with pytest.raises(FitError):
        fit.start_figures(*growing_tone(span=4e-9))
    with pytest.raises(FitError):
        fit.start_figures([0, 1e-9, 2e-9], [0.0, 0.1])


def test_level_amplitude_reads_zero_for_a_dead_tank():
    t = np.arange(0, 32e-9, 3e-12)
    decay = 0.2 * np.exp(-t / 1e-9) * np.sin(2 * np.pi * 6e9 * t)
    assert fit.level_amplitude(t, decay, 6e-9, 0.05) == 0.0
    t, diff = growing_tone(span=32e-9)
    assert fit.level_amplitude(t, diff, 6e-9, 0.05) == pytest.approx(0.75, rel=5e-3)


def ramp_table(rise_at, fall_at, hold=None):
    # a stimulus up from 0.6 to 0.8 and back, a flag that switches at the given stimulus values
    t = np.linspace(0, 2e-6, 4001)
    stimulus = np.where(t < 1e-6, 0.6 + 0.2 * t / 1e-6, 0.8 - 0.2 * (t - 1e-6) / 1e-6)
    rising = t < 1e-6
    flag = np.where(rising, stimulus >= rise_at, stimulus > fall_at) * 1.2
    columns = [t, stimulus, t, flag]
    if hold is not None:
        columns += [t, hold]
    return np.column_stack(columns)


def test_value_at_edge_reads_stimulus_in_each_direction():
    table = ramp_table(0.71, 0.69)
    t, stimulus, flag = fit.table_columns(table, 3)
    rise, when = fit.value_at_edge(t, stimulus, flag, 0.6, "rise")
    fall, later = fit.value_at_edge(t, stimulus, flag, 0.6, "fall", 1e-6)
    assert rise == pytest.approx(0.71, abs=2e-4) and fall == pytest.approx(0.69, abs=2e-4)
    assert later > when
    with pytest.raises(FitError):
        fit.value_at_edge(t, stimulus, np.zeros_like(t), 0.6, "rise")


def test_vtmon_figures_take_midpoints_of_each_flag():
    t = np.linspace(0, 90e-6, 9001)
    vtune = np.interp(t, [0, 45e-6, 90e-6], [0.3, 0.9, 0.3])
    up = t <= 45e-6
    low = np.where(up, vtune < 0.406, vtune < 0.394) * 1.2
    high = np.where(up, vtune > 0.804, vtune > 0.796) * 1.2
    figures = fit.vtmon_figures(np.column_stack([t, vtune, t, low, t, high]), 1.2)
    assert figures["vlo"] == pytest.approx(0.400, abs=1e-3)
    assert figures["vhi"] == pytest.approx(0.800, abs=1e-3)
    assert figures["hysteresis_lo_v"] == pytest.approx(0.012, abs=1e-3)
    assert figures["hysteresis_hi_v"] == pytest.approx(0.008, abs=1e-3)
    with pytest.raises(FitError):
        fit.vtmon_figures(np.column_stack([t, vtune, t, high, t, low]), 1.2)


def pulses(t, starts, width, edge=20e-12):
    wave = np.zeros_like(t)
    for start in starts:
        wave = np.maximum(wave, np.clip((t - start) / edge, 0, 1) * np.clip((start + width - t) / edge + 1, 0, 1))
    return 1.2 * wave


@pytest.mark.parametrize("up_widths, down_widths, expected", [
    ((200, 200, 150, 200, 200), (200, 200, 200, 200, 200), 140),
    ((200, 200, 200, 200, 200), (200, 200, 200, 160, 200), 160),
    ((200, 150, 200, 200, 200), (200, 200, 200, 170, 200), 140),
    ((200, 200, 200, 160, 200), (200, 140, 200, 200, 200), 140),
])
def test_pfd_overlap_takes_the_shortest(up_widths, down_widths, expected):
    t = np.arange(0, 22e-9, 1e-12)
    starts = 1e-9 + 4e-9 * np.arange(5)
    up = sum(pulses(t, [start], width * 1e-12) for start, width in zip(starts, up_widths))
    down = sum(pulses(t, [start + 10e-12], width * 1e-12) for start, width in zip(starts, down_widths))
    width = fit.pfd_overlap(np.column_stack([t, up, t, down]), 1.2, after=0.5e-9)
    assert width == pytest.approx(expected * 1e-12, abs=1e-12)


def pump_current(t, errors, reset=200e-12, unit=100e-6, boost=0.3, boost_time=250e-12, first=1e-9, period=4e-9):
    """Up pulses of reset plus each error (down pulses of reset alone for a negative error), each carrying
    unit (1 + boost) for its first boost_time and unit after."""
    current = np.zeros_like(t)
    for index, error in enumerate(errors):
        start = first + index * period
        for sign, width in ((1, reset + max(error, 0)), (-1, reset + max(-error, 0))):
            inside = (t >= start) & (t < start + width)
            current += sign * unit * inside * np.where(t - start < boost_time, 1 + boost, 1)
    return current


def test_pump_gain_of_an_overshooting_pump():
    t = np.arange(0, 38e-9, 0.1e-12)
    errors = fit.PFD_ERRORS
    gain = fit.pump_gain(t, pump_current(t, errors), errors, 1e-9, 4e-9)
    assert gain["gain_large_a"] == pytest.approx(100e-6, rel=0.01)
    assert gain["gain_small_a"] == pytest.approx(130e-6, rel=0.02)
    assert gain["gain_ratio"] == pytest.approx(1.3, rel=0.02)
    flat = fit.pump_gain(t, pump_current(t, errors, boost=0.0), errors, 1e-9, 4e-9)
    assert flat["gain_ratio"] == pytest.approx(1.0, rel=0.01)


def test_pump_gain_refuses_a_reversed_pump_and_a_short_run():
    t = np.arange(0, 38e-9, 0.5e-12)
    errors = fit.PFD_ERRORS
    with pytest.raises(FitError):
        fit.pump_gain(t, -pump_current(t, errors), errors, 1e-9, 4e-9)
    with pytest.raises(FitError):
        fit.pump_gain(t[t < 20e-9], pump_current(t, errors)[t < 20e-9], errors, 1e-9, 4e-9)
    with pytest.raises(FitError):
        fit.pump_gain(t, pump_current(t, errors), errors, 1e-9, 4e-9, small=(4, 3))


def test_clock_pwl_moves_each_edge_by_its_delay():
    text = fit.clock_pwl(1.2, [0.0, 10e-12], period=4e-9, first=1e-9, edge=60e-12)
    times = [float(value) for value in text[4:-1].split()[::2]]
    assert times[1] == pytest.approx(0.97e-9)
    assert times[5] == pytest.approx(5.01e-9 - 30e-12)
    assert times == sorted(times)


def test_pfd_overlap_needs_pulses():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(FitError):
        fit.pfd_overlap(np.column_stack([t, np.zeros_like(t), t, np.zeros_like(t)]), 1.2)


def test_ldo_start_takes_the_slower_output():
    t = np.arange(0, 3e-6, 1e-9)
    en = 1.2 * (t > 100e-9)
    fast = 1.0 * (1 - np.exp(-np.clip(t - 100e-9, 0, None) / 100e-9))
    slow = 1.0 * (1 - np.exp(-np.clip(t - 100e-9, 0, None) / 200e-9))
    expected = 200e-9 * math.log(50)
    for pair in ((fast, slow), (slow, fast)):
        start = fit.ldo_start(np.column_stack([t, en, t, pair[0], t, pair[1]]), 1.2)
        assert start == pytest.approx(expected, rel=0.02)
    with pytest.raises(FitError):
        fit.ldo_start(np.column_stack([t, en, t, fast, t, np.zeros_like(t)]), 1.2)


def test_pump_figures_unit_and_mismatch_sign():
    currents = {code: (26e-6 * (code + 1), 25e-6 * (code + 1)) for code in range(8)}
    figures = fit.pump_figures(currents)
    assert figures["icp_unit_a"] == pytest.approx(25.5e-6, rel=1e-9)
    assert figures["mismatch"] == pytest.approx(2 * 1 / 51, rel=1e-9)
    swapped = fit.pump_figures({code: (down, up) for code, (up, down) in currents.items()})
    assert swapped["mismatch"] == pytest.approx(-figures["mismatch"])


@pytest.mark.parametrize("currents", [{}, {3: (1e-4, 1e-4)}, {0: (25e-6, 25e-6), 1: (50e-6, 50e-6)},
                                      {0: (25e-6, -25e-6), 3: (1e-4, 1e-4)},
                                      {0: (25e-6, 25e-6), 3: (1e-4, float("nan"))},
                                      {0: (25e-6, 25e-6), 3: (2e-4, 2e-4)}])
def test_pump_figures_reject_bad_currents(currents):
    with pytest.raises(FitError):
        fit.pump_figures(currents)


def filter_response(values=FILTER, f=None):
    f = np.logspace(3, 9, 121) if f is None else f
    impedance = 1 / fit.filter_admittance(values, f)
    s = 2j * np.pi * f
    transfer = 1 / (1 + s * values["r3"] * values["c3"])
    return f, impedance, transfer


def test_filter_fit_recovers_network():
    recovered = fit.fit_filter(*filter_response())
    for name, value in FILTER.items():
        assert recovered[name] == pytest.approx(value, rel=1e-4)
    other = dict(FILTER, r1=7e3, r3=12e3)
    recovered = fit.fit_filter(*filter_response(other))
    assert recovered["r1"] == pytest.approx(7e3, rel=1e-4) and recovered["r3"] == pytest.approx(12e3, rel=1e-4)


def test_filter_fit_matches_loopfilter_impedance():
    # the loop's transimpedance is the vcp impedance through the vtune pole, with c3 holding the load
    loop = fit.loop_at(FILTER, 100e-6, 180e6)
    f, impedance, transfer = filter_response(f=np.logspace(4, 8, 9))
    assert np.allclose(impedance * transfer, loopfilter.impedance(loop, f), rtol=1e-9)


def test_filter_fit_rejects_garbled_response():
    f, impedance, transfer = filter_response()
    with pytest.raises(FitError):
        fit.fit_filter(f[:5], impedance[:5], transfer[:5])
    bad = impedance.copy()
    bad[40] = np.nan
    with pytest.raises(FitError):
        fit.fit_filter(f, bad, transfer)
    with pytest.raises(FitError):
        fit.fit_filter(f, impedance * (1 + 0.2 * np.sin(np.arange(f.size))), transfer)
    with pytest.raises(FitError):
        fit.fit_filter(f, impedance, np.ones_like(transfer))


def test_pick_code_for_known_gains():
    # the plan's filter gives 2.5 MHz at 100 uA and 180 MHz/V, so twice the gain wants half the current
    plan = {name: loopfilter.NOMINAL[name] for name in ("r1", "c1", "c2", "r3")}
    plan["c3"] = loopfilter.NOMINAL["c3"] + loopfilter.NOMINAL["cload"]
    expected = {180e6: 3, 360e6: 1, 90e6: 7}
    for kvco, code in expected.items():
        chosen, holds = fit.pick_code(plan, 25e-6, kvco, [0.9 * kvco, kvco, 1.1 * kvco])
        assert chosen["code"] == code and holds
    chosen, holds = fit.pick_code(plan, 25e-6, 180e6, [180e6, 900e6])
    assert not holds


def test_pick_code_misses_by_the_least():
    # a window gain spread of 3 cannot hold 1.5 to 4 MHz; the pick must be the code nearest to holding
    plan = {name: loopfilter.NOMINAL[name] for name in ("r1", "c1", "c2", "r3")}
    plan["c3"] = loopfilter.NOMINAL["c3"] + loopfilter.NOMINAL["cload"]
    window = [100e6, 300e6]
    chosen, holds = fit.pick_code(plan, 25e-6, 100e6, window)
    assert not holds
    shortfalls = []
    for code in range(8):
        figures = [fit.loop_figures(plan, 25e-6 * (code + 1), kvco) for kvco in window]
        low, high = figures[0][0], figures[1][0]
        shortfalls.append(max(1.5e6 / low - 1, high / 4e6 - 1, 0))
    assert chosen["code"] == int(np.argmin(shortfalls))
    assert 0 < min(shortfalls) < 0.5


def test_icp_table_lists_bands_that_cannot_hold():
    tank = fit.fit_tank(synthetic_points())
    codes, misses, detail = fit.icp_table(tank, FILTER, 25e-6, bands=6)
    assert len(codes) == 6 and all(0 <= code < 8 for code in codes)
    for row in detail:
        assert row["holds"] == (row["band"] not in misses)
        if row["holds"]:
            low, high = row["bw_window_hz"]
            assert 1.5e6 <= low <= high <= 4e6 and row["pm_window_deg"] >= 50


def test_log_figures_read_names_and_fail_on_missing_or_garbled():
    text = "noise\nup0 = 2.5e-05\ndn0 = 2.6e-05\n"
    assert fit.log_figures(text, ["up0", "dn0"]) == {"up0": 2.5e-05, "dn0": 2.6e-05}
    with pytest.raises(FitError):
        fit.log_figures(text, ["up1"])
    with pytest.raises(FitError):
        fit.log_figures("up0 = abc\n", ["up0"])
    with pytest.raises(FitError):
        fit.log_figures("up0 = nan\n", ["up0"])


def test_tables_reject_short_or_garbled_output():
    with pytest.raises(FitError):
        fit.table_columns(np.ones((10, 3)), 3)
    with pytest.raises(FitError):
        fit.table_columns(np.full((10, 4), np.nan), 3)
    with pytest.raises(FitError):
        fit.ac_columns(np.ones((10, 5)), 2)


def test_missing_simulation_file_fails(tmp_path):
    from sim import ngspice
    with pytest.raises(RuntimeError):
        ngspice.read_table(tmp_path / "pkdet.txt")
    (tmp_path / "pkdet.txt").write_text("1 2 3\n4 five 6\n")
    with pytest.raises(RuntimeError):
        ngspice.read_table(tmp_path / "pkdet.txt")


def test_header_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=1.14\n")
    assert fit.header_vdd(header) == 1.14
    header.write_text("* ss\n.temp 125\n")
    with pytest.raises(FitError):
        fit.header_vdd(header)


def test_pump_gain_is_measured_at_the_table_code():
    from sim import rtl

    assert set(rtl.icp_table()) == {fit.PFD_PUMP_CODE}
    assert fit.pfd_code_pins(2) == "0 high 0" and fit.pfd_code_pins(3) == "high high 0"


def test_tank_band_follows_the_trim_point():
    # a tank whose band step is near the nominal 0.8 %
    every = synthetic_points(c_lsb=11.5e-15, points={band: (0.6,) for band in range(16)})
    for band in (2, 8, 13):
        assert fit.tank_band(every[(8, 0.6)], 8, target=every[(band, 0.6)]) == band
        assert fit.tank_band(every[(band, 0.6)], band, target=every[(8, 0.6)]) == 8
    # a higher code is lower in frequency: a target above the trim point is at a lower code
    assert fit.tank_band(6.0e9, 8, target=6.0e9 * 1.024) == 5
    assert fit.tank_band(6.0e9, 8, target=6.0e9 / 1.024) == 11
    assert fit.tank_band(6.0e9, 8, target=9e9) == 0 and fit.tank_band(6.0e9, 8, target=3e9) == 15


@pytest.mark.parametrize("value", [None, "6e9", float("nan"), -6e9, 0.0])
def test_tank_band_rejects_a_garbled_trim_point(value):
    with pytest.raises(FitError):
        fit.tank_band(value, 8)


def test_tank_plan_takes_the_named_band_and_one_away_from_the_trim_band():
    # named band 6, two below the trim band: the side band goes below it
    assert fit.tank_plan(6.0e9, 8, 0.6, target=6.0e9 * 1.016) == {4: (0.6,), 6: fit.TANK_TUNE_POINTS}
    # named band 11, above the trim band: the side band goes above it
    assert fit.tank_plan(6.0e9, 8, 0.6, target=6.0e9 / 1.024) == {11: fit.TANK_TUNE_POINTS, 13: (0.6,)}
    # the trim point itself is not run again, and a band next to the trim band gets both sides
    assert fit.tank_plan(6.0e9, 8, 0.6, target=6.0e9) == {8: (0.3, 0.4, 0.8, 0.9), 6: (0.6,), 10: (0.6,)}
    assert fit.tank_plan(6.0e9, 8, 0.6, target=6.0e9 / 1.008) == {9: fit.TANK_TUNE_POINTS, 7: (0.6,), 11: (0.6,)}
    # at the end of the bank the side band is taken towards the trim band
    assert fit.tank_plan(6.0e9, 8, 0.6, target=9e9) == {0: fit.TANK_TUNE_POINTS, 2: (0.6,)}
    assert fit.tank_plan(6.0e9, 8, 0.6, target=6.0e9 * 1.048) == {0: (0.6,), 2: fit.TANK_TUNE_POINTS}


def test_tank_fit_of_the_plan_points_recovers_the_tank():
    every = synthetic_points(points={band: fit.TANK_TUNE_POINTS for band in range(16)})
    trim_hz = every[(8, 0.6)]
    plan = fit.tank_plan(trim_hz, 8, 0.6, target=every[(5, 0.6)])
    points = {(8, 0.6): trim_hz}
    points.update({(band, vtune): every[(band, vtune)] for band, vtunes in plan.items() for vtune in vtunes})
    tank = fit.fit_tank(points)
    assert tank["c_lsb_f"] == pytest.approx(12e-15, rel=1e-6)
    for band in range(16):
        assert float(fit.tank_frequency(tank, band, 0.45)) == pytest.approx(
            1 / (2 * math.pi * math.sqrt(1e-9 * (0.52e-12 + band * 12e-15 + np.polyval(VARACTOR[::-1], 0.45)))),
            rel=1e-6)
