import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import duty  # noqa: E402
from benches.duty import DutyError  # noqa: E402

BIAS_LOG = """Circuit: operating point of the bias block
vref_op = 4.986123e-01
vddl_op = 1.005712e+00
transfer_function = 1.234000e-03
output_impedance_at_v(vref) = 2.412000e+04
vdd#input_impedance = 1.500000e+02
"""

TEMPLATE = """duty title
.param full_bias = 1
.param vref_op = 0.5
.param vref_ohm = 24k
.param vddl_op = 1.0
.param amp = 0.375
"""


def test_operating_point_reads_vref_its_resistance_and_vddl():
    point = duty.operating_point(BIAS_LOG)
    assert point["vref_op"] == pytest.approx(0.4986123)
    assert point["vddl_op"] == pytest.approx(1.005712)
    assert point["vref_ohm"] == pytest.approx(24120)


def test_operating_point_keeps_vref_and_vddl_apart():
    swapped = BIAS_LOG.replace("vref_op = 4.986123e-01", "vref_op = 1.005712e+00").replace(
        "vddl_op = 1.005712e+00", "vddl_op = 4.986123e-01")
    with pytest.raises(DutyError, match="vref_op"):
        duty.operating_point(swapped)


def test_operating_point_fails_for_a_bias_block_in_its_low_state():
    with pytest.raises(DutyError, match="vref_op"):
        duty.operating_point(BIAS_LOG.replace("4.986123e-01", "1.9e-01"))


@pytest.mark.parametrize("line", ["vddl_op = 1.005712e+00\n", "output_impedance_at_v(vref) = 2.412000e+04\n"])
def test_operating_point_fails_when_a_value_is_missing(line):
    with pytest.raises(DutyError):
        duty.operating_point(BIAS_LOG.replace(line, ""))


def test_operating_point_fails_on_a_garbled_value():
    with pytest.raises(DutyError):
        duty.operating_point(BIAS_LOG.replace("2.412000e+04", "nan"))
    with pytest.raises(DutyError):
        duty.operating_point(BIAS_LOG.replace("vddl_op = 1.005712e+00", "vddl_op = 1.0.0"))


def test_deck_takes_the_operating_point_and_drops_the_bias_block():
    deck = duty.duty_deck(TEMPLATE, {"vref_op": 0.4986, "vddl_op": 1.0057, "vref_ohm": 24120.0})
    assert ".param full_bias = 0\n" in deck
    assert ".param vref_op = 0.4986\n" in deck
    assert ".param vref_ohm = 24120\n" in deck
    assert ".param vddl_op = 1.0057\n" in deck
    assert ".param amp = 0.375\n" in deck


def test_deck_keeps_the_bias_block_without_an_operating_point():
    deck = duty.duty_deck(TEMPLATE, None)
    assert ".param full_bias = 1\n" in deck
    assert ".param vref_op = 0.5\n" in deck


def test_deck_fails_when_a_parameter_line_is_missing_or_repeated():
    with pytest.raises(DutyError, match="vref_ohm"):
        duty.duty_deck(TEMPLATE.replace(".param vref_ohm = 24k\n", ""), {"vref_ohm": 1.0})
    with pytest.raises(DutyError, match="full_bias"):
        duty.duty_deck(TEMPLATE + ".param full_bias = 1\n", None)


def test_duty_figures_need_the_duty_and_its_drift():
    log = "trise = 1e-9\nduty_min_pct = 48.5\nduty_max_pct = 51.2\nduty_drift_pct = -0.02\nout_rise_ps = 51.3\n"
    figures = duty.duty_figures(log)
    assert figures == {"duty_min_pct": 48.5, "duty_max_pct": 51.2, "duty_drift_pct": -0.02, "out_rise_ps": 51.3}
    with pytest.raises(DutyError, match="duty_drift_pct"):
        duty.duty_figures(log.replace("duty_drift_pct = -0.02\n", ""))
    with pytest.raises(DutyError, match="duty_min_pct"):
        duty.duty_figures("error: fewer than 9 output rising edges after settling, duty not measured\n")
