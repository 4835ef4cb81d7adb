import copy
import json
import math
import sys
from pathlib import Path

import pytest

from model import model
from model.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))
import logic_bench  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"

GOOD_OUTPUT = """# assert out_pulse at 1.0000 us: high pulse of 80.0 ps
assert.out_pulse = 1
assert_failures = 1
lock_us = 11.25
final.vtune_v = 0.530000
final.band = 6
final.icp = 3
final.locked = 1
sim_time_us = 13.5
- pll_model.sv:10: Verilog $finish
"""


def params():
    return model.load_params(PARAMS)


# output parsing

def test_parse_reads_figures():
    figures = model.parse_output(GOOD_OUTPUT)
    assert figures["lock_us"] == 11.25
    assert figures["assert_failures"] == 1
    assert figures["final.band"] == 6


@pytest.mark.parametrize("bad", [
    "lock_us = 11.2 us",
    "lock_us=11.2",
    "lock_us = eleven",
    "lock_us = nan",
    "lock_us = inf",
    "Error: something broke",
    "lock_us = 11.2\nlock_us = 11.3",
])
def test_parse_rejects_garbled_output(bad):
    with pytest.raises(ModelError):
        model.parse_output(GOOD_OUTPUT + bad + "\n")


@pytest.mark.parametrize("missing", ["assert_failures", "sim_time_us", "final.vtune_v", "final.band"])
def test_parse_rejects_missing_lines(missing):
    text = "\n".join(line for line in GOOD_OUTPUT.splitlines() if not line.startswith(missing + " "))
    with pytest.raises(ModelError):
        model.parse_output(text)


def test_trace_parse():
    events = model.parse_trace("0.200000 rst_n 1\n11.402000 locked 1\n")
    assert events == [(0.2, "rst_n", 1), (11.402, "locked", 1)]
    for bad in ("0.2 rst_n\n", "0.2 rst_n high\n", "zero rst_n 1\n"):
        with pytest.raises(ModelError):
            model.parse_trace(bad)


# parameter file

def test_hand_written_file_matches_the_tt_figures():
    values = params()
    assert model.tank_frequency(values, 6, 0.531) == pytest.approx(6.0e9, rel=1e-3)
    assert model.kvco(values, 6, 0.531) == pytest.approx(264e6, rel=0.01)
    assert model.band_step(values) == pytest.approx(0.011, rel=0.05)
    assert logic_bench.expected_trim(values) == 24


@pytest.mark.parametrize("edit", [
    lambda p: p["vco"].pop("l_h"),
    lambda p: p.pop("lf"),
    lambda p: p["vco"]["amp_v"].pop(),
    lambda p: p["vco"]["c_var_f"].append(0.0),
    lambda p: p["lf"].__setitem__("r1", "14k"),
    lambda p: p["lf"].__setitem__("c1", 0.0),
    lambda p: p["cp"].__setitem__("mismatch", float("nan")),
    lambda p: p["pkdet"].__setitem__("settle_s", True),
    lambda p: p["icp_table"].__setitem__(3, 8),
    lambda p: p["icp_table"].pop(),
    lambda p: p.__setitem__("ratio", 32),
    lambda p: p["vtmon"].__setitem__("vlo", 0.9),
])
def test_bad_parameters_raise(edit):
    values = copy.deepcopy(params())
    edit(values)
    with pytest.raises(ModelError):
        model.check_params(values)


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(PARAMS.read_text()[:-40])
    with pytest.raises(ModelError):
        model.load_params(path)


def test_plusargs_carry_every_value():
    arguments = model.plusargs(params())
    assert "+lf.r1=14000" in arguments
    assert sum(argument.startswith("+vco.amp_v.") for argument in arguments) == 32
    assert int(model.icp_literal([3] * 16)[4:], 16) == sum(3 << (3 * band) for band in range(16))
    assert int(model.icp_literal([1] + [0] * 15)[4:], 16) == 1
    assert int(model.icp_literal([0] * 15 + [7])[4:], 16) == 7 << 45


# tank and loop

def linear_tank(c1=-60e-15):
    values = copy.deepcopy(params())
    values["vco"]["c_var_f"] = [100e-15, c1, 0.0, 0.0]
    return values


def test_kvco_of_a_linear_varactor():
    values = linear_tank()
    vco = values["vco"]
    capacitance = vco["c_fixed_f"] + 6 * vco["c_lsb_f"] + 100e-15 - 60e-15 * 0.5
    f = 1 / (2 * math.pi * math.sqrt(vco["l_h"] * capacitance))
    assert model.tank_frequency(values, 6, 0.5) == pytest.approx(f, rel=1e-12)
    assert model.kvco(values, 6, 0.5) == pytest.approx(f * 60e-15 / (2 * capacitance), rel=1e-5)
    assert model.kvco(linear_tank(c1=60e-15), 6, 0.5) < 0


def second_order(icp, kvco, n, r1, c1):
    a = icp * kvco / (n * c1)
    tau = r1 * c1
    wc = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    wn = math.sqrt(a)
    zeta = tau * wn / 2
    w3 = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    return w3 / (2 * math.pi), math.degrees(math.atan(wc * tau))


def test_loop_figures_of_a_second_order_loop():
    values = linear_tank()
    values["lf"] = {"r1": 14e3, "c1": 25e-12, "c2": 0.0, "r3": 0.0, "c3": 0.0}
    gain = model.kvco(values, 6, 0.5)
    bw, pm = model.loop_figures(values, 6, 0.5, icp_code=3)
    f3, margin = second_order(100e-6, gain, 24, 14e3, 25e-12)
    assert bw == pytest.approx(f3 / 1e6, rel=2e-3)
    assert pm == pytest.approx(margin, abs=0.05)
    doubled, _ = model.loop_figures(values, 6, 0.5, icp_code=7)
    assert doubled == pytest.approx(second_order(200e-6, gain, 24, 14e3, 25e-12)[0] / 1e6, rel=2e-3)


def test_loop_figures_at_the_design_point():
    bw, pm = model.loop_figures(params(), 6, 0.531, icp_code=3)
    assert 3.0 < bw < 4.0
    assert 55 < pm < 65


def test_sweep_steps_under_a_quarter_band():
    values = params()
    points = model.sweep_references(values)
    assert points[0] == 245e6 and points[-1] == 255e6
    steps = [b / a - 1 for a, b in zip(points, points[1:])]
    assert max(steps) <= min(0.0025, model.band_step(values) / 4)
    assert len(points) >= 17


def figures(lock_us, band, vtune, failures=0, locked=1):
    result = {"assert_failures": failures, "final.band": band, "final.vtune_v": vtune, "final.icp": 3,
              "final.locked": locked}
    if lock_us is not None:
        result["lock_us"] = lock_us
    return result


def test_summary_takes_the_worst_in_either_order():
    values = params()
    slow = figures(14.0, 6, 0.45, failures=2)
    fast = figures(11.0, 5, 0.60)
    forward = model.summarise(values, {"a": slow, "b": fast})
    backward = model.summarise(values, {"b": fast, "a": slow})
    for summary in (forward, backward):
        assert summary["lock_us"] == 14.0
        assert summary["assert_failures"] == 2
        assert summary["cases"] == 2
    assert forward["bw_mhz_low"] == backward["bw_mhz_low"] < forward["bw_mhz_high"] == backward["bw_mhz_high"]
    assert forward["pm_deg"] == backward["pm_deg"]
    bw_a, pm_a = model.loop_figures(values, 6, 0.45, 3)
    bw_b, pm_b = model.loop_figures(values, 5, 0.60, 3)
    assert forward["bw_mhz_low"] == min(bw_a, bw_b)
    assert forward["pm_deg"] == min(pm_a, pm_b)


def test_summary_counts_a_case_that_never_locks_at_the_bound():
    summary = model.summarise(params(), {"a": figures(11.0, 6, 0.5), "b": figures(None, 8, 0.0, locked=0)})
    assert summary["lock_us"] == model.LOCK_BOUND_US
    assert summary["unlocked"] == ["b"]
    with pytest.raises(ModelError):
        model.summarise(params(), {"b": figures(None, 8, 0.0, locked=0)})


# step response

def step_figures(step=50e-12, settle=4e-12, cycles=16):
    period = 4e-9
    values = {"step.time_us": (6.5 * period) * 1e6}
    for index in range(cycles):
        ref = index * period - (step if index >= 7 else 0.0)
        values[f"edge.ref.{cycles - index}"] = ref * 1e12
        values[f"edge.fb.{cycles - index}"] = (index * period - settle) * 1e12
    return values


def test_step_offsets_sign_and_baseline():
    offsets = model.step_offsets(step_figures(), cycles=5, before=4)
    assert offsets == pytest.approx([50e-12] * 5, abs=1e-16)
    assert model.step_offsets(step_figures(step=-50e-12), cycles=5, before=4)[0] == pytest.approx(-50e-12)
    with pytest.raises(ModelError):
        model.step_offsets(step_figures(cycles=9), cycles=5, before=4)


# logic bench expectations

@pytest.mark.parametrize("band", [-1, 16, 6.5])
def test_step_refuses_a_band_that_is_not_a_code(tmp_path, band):
    with pytest.raises(model.ModelError):
        model.step_response({}, tmp_path, band=band)


def test_expected_trim_keeps_two_codes_of_margin():
    values = params()
    assert logic_bench.expected_trim(values) == 24
    assert logic_bench.expected_trim(values, scale=0.9) == 28
    assert logic_bench.expected_trim(values, scale=0.5) is None
    values["vco"]["amp_v"] = [0.0] * 30 + [0.71, 0.8]
    assert logic_bench.expected_trim(values) == 31


def test_band_expectations():
    values = params()
    assert logic_bench.lock_bands(values, 250e6) == [6, 7]
    assert logic_bench.search_band(values, 250e6) == 7
    assert logic_bench.search_band(values, 300e6) == 0
    assert logic_bench.search_band(values, 200e6) == 15
    boundaries = logic_bench.boundary_references(values)
    assert all(245e6 <= point <= 255e6 for point in boundaries) and len(boundaries) == 4


def test_parameter_file_is_json_with_its_note():
    text = json.loads(PARAMS.read_text())
    assert "hand-written" in text["comment"]
