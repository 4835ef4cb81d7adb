import json
import math
from pathlib import Path

import numpy as np
import pytest

from benches import supply
from model.loopfilter import Loop, closed_loop

F = supply.RIPPLE_HZ
PARAMS = Path(__file__).parent / "cases" / "model_params_tt.json"


def loop():
    return Loop(icp=100e-6, kvco=264e6, n=24, r1=14e3, c1=25e-12, c2=1e-12, r3=6e3, c3=0.5e-12)


# ripple phasor

def test_phasor_of_known_modulation_with_drift():
    t = np.linspace(20e-9, 105e-9, 4000)
    y = 0.3e-12 * np.cos(2 * np.pi * F * t) + 0.2e-12 * np.sin(2 * np.pi * F * t) + 1e-12 + 2e-5 * t
    phasor = supply.ripple_phasor(t, y)
    assert phasor.real == pytest.approx(0.3e-12, rel=1e-3)
    assert phasor.imag == pytest.approx(-0.2e-12, rel=1e-3)
    assert 2 * abs(phasor) == pytest.approx(2 * math.hypot(0.3e-12, 0.2e-12), rel=1e-3)


def test_phasor_sign_follows_the_modulation():
    t = np.linspace(0, 100e-9, 2000)
    up = supply.ripple_phasor(t, np.sin(2 * np.pi * F * t))
    down = supply.ripple_phasor(t, -np.sin(2 * np.pi * F * t))
    assert up == pytest.approx(-1j, abs=1e-6)
    assert down == pytest.approx(1j, abs=1e-6)


def test_phasor_rejects_short_garbled_or_mismatched_input():
    t = np.linspace(0, 30e-9, 500)
    with pytest.raises(supply.SupplyError):
        supply.ripple_phasor(t, np.sin(2 * np.pi * F * t))
    t = np.linspace(0, 100e-9, 500)
    y = np.sin(2 * np.pi * F * t)
    y[10] = np.nan
    with pytest.raises(supply.SupplyError):
        supply.ripple_phasor(t, y)
    with pytest.raises(supply.SupplyError):
        supply.ripple_phasor(t, y[:-1])
    with pytest.raises(supply.SupplyError):
        supply.ripple_phasor(t[:5], y[:5])


# edge deviation and stage delays

def test_edge_deviation_recovers_a_known_shift_and_its_sign():
    period = 1 / 6e9
    clean = np.arange(600) * period + 10e-9
    shift = 1e-12 * np.sin(2 * np.pi * F * clean)
    times, deviation = supply.edge_deviation(clean + shift, clean, period / 4)
    assert np.allclose(deviation, 1e-12 * np.sin(2 * np.pi * F * times), atol=1e-15)
    _, reverse = supply.edge_deviation(clean, clean + shift, period / 4)
    assert np.allclose(reverse, -deviation, atol=1e-15)


def test_edge_deviation_takes_off_whole_input_periods():
    period = 1 / 6e9
    clean = np.arange(10, 200, 4) * period
    late = clean + 3 * period + 0.5e-12
    _, deviation = supply.edge_deviation(late, clean, period / 4, wrap=period)
    assert np.allclose(deviation, 0.5e-12, atol=1e-16)
    _, early = supply.edge_deviation(clean, late, period / 4, wrap=period)
    assert np.allclose(early, -0.5e-12, atol=1e-16)
    with pytest.raises(supply.SupplyError):
        supply.edge_deviation(late, clean, period / 4)
    with pytest.raises(supply.SupplyError):
        supply.edge_deviation(late, clean, period / 4, wrap=0)


def test_edge_deviation_rejects_unpaired_or_garbled_edges():
    period = 1 / 6e9
    clean = np.arange(100) * period
    with pytest.raises(supply.SupplyError):
        supply.edge_deviation(clean + period / 2, clean, period / 4)
    with pytest.raises(supply.SupplyError):
        supply.edge_deviation(clean[::-1], clean, period / 4)
    with pytest.raises(supply.SupplyError):
        supply.edge_deviation(clean[:1], clean, period / 4)
    with pytest.raises(supply.SupplyError):
        supply.edge_deviation(clean, clean, 0)


def test_stage_delays_take_the_last_input_edge():
    inputs = np.array([1.0, 2.0, 3.0, 4.0])
    outputs = np.array([0.5, 1.25, 3.5, 4.75])
    times, delays = supply.stage_delays(inputs, outputs)
    assert np.allclose(times, [1.25, 3.5, 4.75])
    assert np.allclose(delays, [0.25, 0.5, 0.75])
    with pytest.raises(supply.SupplyError):
        supply.stage_delays(inputs[::-1], outputs)
    with pytest.raises(supply.SupplyError):
        supply.stage_delays([], outputs)


# fit spread

def test_fit_spread_is_small_for_a_clean_ripple_and_large_for_a_slow_transient():
    t = np.linspace(25e-9, 105e-9, 3000)
    clean = 1e-12 * np.sin(2 * np.pi * F * t) + 2e-5 * t
    assert supply.fit_spread(t, clean) < 1e-3
    slow = clean + 5e-12 * np.exp(-t / 30e-9)
    assert supply.fit_spread(t, slow) > 0.05
    with pytest.raises(supply.SupplyError):
        supply.fit_spread(t, np.zeros_like(t))


# through the loop

def test_paths_take_their_own_transfer():
    closed = complex(closed_loop(loop(), F))
    paths = {"vco": 1e-12, "bias": 0.5e-12, "feedback": 2e-12, "output": 0.25e-12}
    result = supply.through_loop(paths, loop())
    assert result["vco"] == pytest.approx(1e-12 * (1 - closed))
    assert result["bias"] == pytest.approx(0.5e-12 * (1 - closed))
    assert result["feedback"] == pytest.approx(-2e-12 * closed)
    assert result["output"] == pytest.approx(0.25e-12)
    # at 10 MHz the loop passes little of the feedback delay and most of the vco's modulation
    assert 0.05 < abs(closed) < 0.3
    assert abs(1 - closed) > 0.9


def test_feedback_delay_opposes_an_equal_output_delay():
    closed = complex(closed_loop(loop(), F))
    summary = supply.jitter_summary(supply.through_loop({"vco": 0, "bias": 0, "feedback": 1e-12, "output": 1e-12},
                                                        loop()))
    assert summary["dj_output_ps"] == pytest.approx(2.0)
    assert summary["dj_feedback_ps"] == pytest.approx(2 * abs(closed))
    assert summary["supply_dj_ps"] == pytest.approx(2.0 + 2 * abs(closed))
    assert summary["supply_dj_phased_ps"] == pytest.approx(2 * abs(1 - closed))


def test_worst_phase_total_is_the_sum_in_either_order():
    for first, second in ((0.1e-12, 0.7e-12), (0.7e-12, 0.1e-12)):
        summary = supply.jitter_summary({"vco": first, "output": -second})
        assert summary["supply_dj_ps"] == pytest.approx(2 * (first + second) * 1e12)
        assert summary["supply_dj_phased_ps"] == pytest.approx(2 * abs(first - second) * 1e12)


def test_through_loop_rejects_missing_unknown_or_bad_paths():
    good = {"vco": 1e-12, "bias": 0, "feedback": 0, "output": 0}
    with pytest.raises(supply.SupplyError):
        supply.through_loop({key: value for key, value in good.items() if key != "output"}, loop())
    with pytest.raises(supply.SupplyError):
        supply.through_loop({**good, "reference": 1e-12}, loop())
    with pytest.raises(supply.SupplyError):
        supply.through_loop({**good, "vco": float("nan")}, loop())


# lock point from the parameter file

def test_lock_point_of_the_tt_parameters():
    params = json.loads(PARAMS.read_text())
    band, vtune, kvco = supply.lock_point(params)
    assert supply.vco_hz(params, band, vtune) == pytest.approx(6e9, rel=1e-9)
    assert 0.4 <= vtune <= 0.8
    assert kvco > 0
    slope = (supply.vco_hz(params, band, vtune + 0.01) - supply.vco_hz(params, band, vtune - 0.01)) / 0.02
    assert kvco == pytest.approx(slope, rel=1e-3)
    built, point = supply.loop_from_params(params)
    assert built.icp == pytest.approx(params["cp"]["icp_unit_a"] * (params["icp_table"][band] + 1))
    assert point["trim"] == min(31, next(code for code, amp in enumerate(params["vco"]["amp_v"])
                                          if amp >= params["pkdet"]["threshold_v"]) + 2)


def test_garbled_parameters_fail():
    params = json.loads(PARAMS.read_text())
    del params["lf"]["r1"]
    with pytest.raises(supply.SupplyError):
        supply.loop_from_params(params)
    params = json.loads(PARAMS.read_text())
    params["vco"]["c_var_f"] = [1e-13]
    with pytest.raises(supply.SupplyError):
        supply.lock_point(params)
    params = json.loads(PARAMS.read_text())
    params["reference_hz"] = 1e9
    with pytest.raises(supply.SupplyError):
        supply.lock_point(params)


# loads run

def loads_table(path, fbpath=2.2e-3, fbbuf=1.0e-3, outpath=4.5e-3, outbuf=1.0e-3, static=(1.8e-3, 3.2e-3)):
    t = np.linspace(0, 12e-9, 121)
    clocked = t >= 1e-9
    columns = [np.zeros_like(t) for _ in supply.PATH_VECTORS]
    columns[4][:] = 1.0
    columns[5][:] = 0.99
    meters = {"fbpath": np.where(clocked, fbpath, static[0]), "fbbuf": np.full_like(t, fbbuf),
              "outpath": np.where(clocked, outpath, static[1]), "outbuf": np.full_like(t, outbuf)}
    columns += [meters[name] for name in supply.METERS]
    rows = np.column_stack([value for column in columns for value in (t, column)])
    path.mkdir(parents=True, exist_ok=True)
    np.savetxt(path / "path.txt", rows)
    return path


def test_path_loads_take_the_dividers_apart_from_their_buffers(tmp_path):
    loads = supply.path_loads(loads_table(tmp_path / "a"), 3.7e-3)
    assert loads["feedback_a"] == pytest.approx(1.2e-3) and loads["output_a"] == pytest.approx(3.5e-3)
    assert loads["feedback_start_a"] == pytest.approx(0.4e-3) and loads["output_start_a"] == pytest.approx(1.3e-3)
    assert loads["vco_a"] == 3.7e-3 and loads["vddo_v"] == pytest.approx(0.99)
    # the two paths are not swapped
    other = supply.path_loads(loads_table(tmp_path / "b", fbpath=4.5e-3, outpath=2.2e-3, static=(3.2e-3, 1.8e-3)),
                              3.7e-3)
    assert other["feedback_a"] == pytest.approx(3.5e-3) and other["output_a"] == pytest.approx(1.2e-3)


def test_path_loads_fail_on_a_missing_short_or_reversed_run(tmp_path):
    with pytest.raises(RuntimeError):
        supply.path_loads(tmp_path / "none", 3.7e-3)
    with pytest.raises(supply.SupplyError):
        supply.path_loads(loads_table(tmp_path / "a", fbpath=-2.2e-3), 3.7e-3)
    table = loads_table(tmp_path / "b")
    rows = np.loadtxt(table / "path.txt")
    np.savetxt(table / "path.txt", rows[:, :-2])
    with pytest.raises(supply.SupplyError):
        supply.path_loads(table, 3.7e-3)
