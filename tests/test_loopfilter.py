import math

import numpy as np
import pytest

from model import loopfilter
from model.loopfilter import Loop, LoopError

ICP, KVCO, N, R1, C1 = 100e-6, 180e6, 24, 14e3, 25e-12


def second_order(icp=ICP):
    a = icp * KVCO / (N * C1)
    tau = R1 * C1
    wc = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    wn = math.sqrt(a)
    zeta = tau * wn / 2
    w3 = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    return wc / (2 * math.pi), math.degrees(math.atan(wc * tau)), w3 / (2 * math.pi)


def test_type_two_second_order_matches_closed_form():
    loop = Loop(icp=ICP, kvco=KVCO, n=N, r1=R1, c1=C1)
    fc, pm, f3 = second_order()
    assert loopfilter.crossover(loop) == pytest.approx(fc, rel=1e-4)
    assert loopfilter.phase_margin(loop) == pytest.approx(pm, abs=0.05)
    assert loopfilter.bandwidth(loop) == pytest.approx(f3, rel=2e-3)


def test_pump_current_scales_crossover():
    loop = Loop(icp=2 * ICP, kvco=KVCO, n=N, r1=R1, c1=C1)
    fc, _, _ = second_order(icp=2 * ICP)
    assert loopfilter.crossover(loop) == pytest.approx(fc, rel=1e-4)
    assert fc > 1.8 * second_order()[0]


def test_shunt_capacitor_impedance():
    c2 = 1e-12
    loop = Loop(icp=ICP, kvco=KVCO, n=N, r1=R1, c1=C1, c2=c2)
    f = np.array([1e5, 3e6, 1e8])
    s = 2j * np.pi * f
    expected = (1 + s * R1 * C1) / (s * (C1 + c2) * (1 + s * R1 * C1 * c2 / (C1 + c2)))
    assert np.allclose(loopfilter.impedance(loop, f), expected, rtol=1e-9)


def test_third_pole_divides_vtune():
    loop = Loop(icp=ICP, kvco=KVCO, n=N, r1=R1, c1=C1, c2=1e-12, r3=6e3, c3=0.2e-12, cload=0.3e-12)
    f = 250e6
    s = 2j * np.pi * f
    zero_branch = R1 + 1 / (s * C1)
    tune_branch = 6e3 + 1 / (s * 0.5e-12)
    vcp = 1 / (s * 1e-12 + 1 / zero_branch + 1 / tune_branch)
    expected = vcp / (1 + s * 6e3 * 0.5e-12)
    assert loopfilter.impedance(loop, f) == pytest.approx(expected, rel=1e-9)


def test_extra_poles_cost_margin():
    plain = Loop(icp=ICP, kvco=KVCO, n=N, r1=R1, c1=C1)
    full = Loop(**loopfilter.NOMINAL)
    assert loopfilter.phase_margin(full) < loopfilter.phase_margin(plain) - 10
    heavier = full.scaled(cload=1.5)
    assert loopfilter.phase_margin(heavier) < loopfilter.phase_margin(full)


def test_nominal_design_point():
    result = loopfilter.summary(Loop(**loopfilter.NOMINAL))
    assert 2.0 < result["bw_mhz"] < 3.0
    assert result["pm_deg"] > 55


def test_spread_reports_worst_in_either_order():
    loop = Loop(**loopfilter.NOMINAL)
    forward = loopfilter.spread(loop, kvco_factors=(0.85, 1.3), res_factors=(1.0,), cap_factors=(1.0,))
    backward = loopfilter.spread(loop, kvco_factors=(1.3, 0.85), res_factors=(1.0,), cap_factors=(1.0,))
    assert forward[0]["bw_mhz"] < forward[1]["bw_mhz"]
    assert backward[0]["bw_mhz"] > backward[1]["bw_mhz"]
    assert min(row["pm_deg"] for row in forward) == min(row["pm_deg"] for row in backward)


@pytest.mark.parametrize("bad", [dict(icp="abc"), dict(r1=-1.0), dict(c1=0.0), dict(kvco=float("nan")),
                                 dict(n=True), dict(r3=6e3, c3=0.0, cload=0.0)])
def test_garbled_input_raises(bad):
    values = dict(loopfilter.NOMINAL, **bad)
    with pytest.raises(LoopError):
        Loop(**values)


def test_cli_prints_figures(capsys):
    assert loopfilter.main(["--icp", "100e-6"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["pm_deg"]) > 55


def test_cli_rejects_text():
    with pytest.raises(SystemExit):
        loopfilter.main(["--r1", "fourteen"])
