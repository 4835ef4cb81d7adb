import math

import numpy as np
import pytest

from model import budget, loopfilter

GRID = 48
F0 = 6e9


def flat(level):
    def spectrum(frequencies):
        return np.full((GRID, np.size(frequencies)), level)
    return spectrum


def phase_grid():
    return 2 * np.pi * np.arange(GRID) / GRID


# ISF to phase noise

def test_sine_isf_white_noise_gives_hajimiri_level():
    q_max = 0.5e-12
    gamma_peak = 1.0
    current_psd = 1e-23
    offsets = np.array([1e5, 1e6, 1e7])
    sensitivity = gamma_peak * np.sin(phase_grid()) / q_max
    ssb = budget.cyclostationary_phase_noise(sensitivity, flat(current_psd), F0, offsets, 8)
    gamma_rms = gamma_peak / math.sqrt(2)
    expected = gamma_rms ** 2 * current_psd / (2 * q_max ** 2 * (2 * np.pi * offsets) ** 2)
    assert np.allclose(ssb, expected, rtol=1e-9)
    assert 10 * math.log10(ssb[1]) == pytest.approx(10 * math.log10(expected[1]), abs=0.01)


def test_noise_on_half_the_cycle_halves_the_white_level():
    sensitivity = np.sin(phase_grid()) / 1e-12
    gate = (np.cos(phase_grid()) > 0).astype(float)

    def gated(frequencies):
        return np.outer(gate, np.ones(np.size(frequencies))) * 1e-23

    offsets = np.array([1e6])
    full = budget.cyclostationary_phase_noise(sensitivity, flat(1e-23), F0, offsets, 20)
    half = budget.cyclostationary_phase_noise(sensitivity, gated, F0, offsets, 20)
    assert half[0] == pytest.approx(0.5 * full[0], rel=0.03)


def test_dc_isf_turns_flicker_into_the_close_in_slope():
    sensitivity = np.full(GRID, 2e11)
    corner = 1e6

    def flicker(frequencies):
        return np.outer(np.ones(GRID), 1e-22 * corner / np.asarray(frequencies, dtype=float))

    offsets = np.array([1e4, 1e5])
    ssb = budget.cyclostationary_phase_noise(sensitivity, flicker, F0, offsets, 4)
    expected = (2e11) ** 2 * 1e-22 * corner / offsets / (2 * (2 * np.pi * offsets) ** 2)
    assert np.allclose(ssb, expected, rtol=1e-9)
    assert 10 * math.log10(ssb[0] / ssb[1]) == pytest.approx(30, abs=0.01)


def test_spectrum_of_the_wrong_shape_fails():
    with pytest.raises(budget.BudgetError):
        budget.cyclostationary_phase_noise(np.ones(GRID), lambda f: np.ones((GRID - 1, np.size(f))), F0, [1e6], 2)


def test_fm_noise_of_a_tuning_gain():
    ssb = budget.fm_phase_noise(100e6, 1e-16, np.array([1e6]))
    assert ssb[0] == pytest.approx(0.5 * (100e6) ** 2 * 1e-16 / 1e12)


# integration

def test_flat_phase_noise_integrates_to_known_jitter():
    offsets = np.geomspace(1e4, 5e7, 101)
    level = 10 ** (-120 / 10)
    carrier = 3e9
    jitter = budget.rms_jitter(offsets, np.full(offsets.size, level), carrier)
    expected = math.sqrt(2 * level * (5e7 - 1e4)) / (2 * math.pi * carrier)
    assert jitter == pytest.approx(expected, rel=1e-9)


def test_band_edges_are_held():
    offsets = np.geomspace(1e3, 1e8, 201)
    level = np.full(offsets.size, 1e-12)
    assert budget.integrate(offsets, level) == pytest.approx(1e-12 * (5e7 - 1e4), rel=1e-9)
    with pytest.raises(budget.BudgetError):
        budget.integrate(np.geomspace(2e4, 5e7, 11), np.ones(11))
    with pytest.raises(budget.BudgetError):
        budget.integrate(np.geomspace(1e4, 2.5e7, 11), np.ones(11))


def test_power_law_segments_integrate_exactly():
    offsets = np.array([1e4, 1e6, 5e7])
    values = 1e-8 / (offsets / 1e4) ** 2
    expected = 1e-8 * 1e8 * (1 / 1e4 - 1 / 5e7)
    assert budget.integrate(offsets, values) == pytest.approx(expected, rel=1e-9)


def test_division_by_two_is_six_db_and_keeps_the_time_jitter():
    assert budget.output_ssb(1.0) == pytest.approx(0.25)
    offsets = np.geomspace(1e4, 5e7, 11)
    vco = np.full(offsets.size, 1e-12)
    at_vco = budget.rms_jitter(offsets, vco, 6e9)
    at_output = budget.rms_jitter(offsets, budget.output_ssb(vco), 3e9)
    assert at_output == pytest.approx(at_vco, rel=1e-12)


def test_edge_jitter_spreads_over_half_the_rate():
    rate = 250e6
    jitter = 100e-15
    offsets = np.array([1e4, 1e6])
    ssb = budget.edge_phase_noise(jitter, rate, 0.0, offsets)
    variance = 2 * ssb[0] * rate / 2
    assert variance == pytest.approx((2 * math.pi * rate * jitter) ** 2, rel=1e-12)


def test_bad_spectra_fail():
    offsets = np.geomspace(1e4, 5e7, 5)
    for values in (np.array([1, 1, -1, 1, 1.0]), np.array([1, 1, np.nan, 1, 1.0]), np.ones(4)):
        with pytest.raises(budget.BudgetError):
            budget.integrate(offsets, values)


# loop shaping

def plan_loop():
    return loopfilter.Loop(icp=100e-6, kvco=250e6, n=24, r1=14e3, c1=25e-12, c2=1e-12, r3=6e3, c3=0.35e-12)


def test_reference_noise_is_multiplied_by_n_in_band_and_filtered_above():
    loop = plan_loop()
    inside = budget.reference_shaping(loop, np.array([1e3]))[0]
    assert inside == pytest.approx(24 ** 2, rel=0.01)
    outside = budget.reference_shaping(loop, np.array([200e6]))[0]
    assert outside < 1e-3 * 24 ** 2


def test_vco_noise_is_suppressed_in_band_and_kept_above():
    loop = plan_loop()
    assert budget.vco_shaping(loop, np.array([1e3]))[0] < 1e-4
    assert budget.vco_shaping(loop, np.array([500e6]))[0] == pytest.approx(1.0, rel=0.01)
    offsets = np.geomspace(1e3, 1e9, 50)
    both = loopfilter.closed_loop(loop, offsets) + (1 - loopfilter.closed_loop(loop, offsets))
    assert np.allclose(both, 1.0)


def test_pump_current_maps_through_two_pi_n_over_icp():
    loop = plan_loop()
    shaping = budget.pump_shaping(loop, np.array([1e3]))[0]
    assert shaping == pytest.approx((2 * math.pi * 24 / 100e-6) ** 2, rel=0.01)


def test_filter_resistor_noise_follows_its_transfer():
    loop = plan_loop()
    f = np.array([3e6])
    s = 2j * np.pi * f
    to_vtune = loopfilter.impedance(loop, f) / (loop.r1 + 1 / (s * loop.c1))
    expected = np.abs(to_vtune * loop.kvco / f) ** 2 * budget.vco_shaping(loop, f)
    assert budget.filter_resistor_shaping(loop, f, "r1")[0] == pytest.approx(expected[0], rel=1e-12)
    assert budget.filter_resistor_shaping(loop, f, "r3")[0] > 0
    with pytest.raises(budget.BudgetError):
        budget.filter_resistor_shaping(loop, f, "r2")


# operating point

def tank(c_lsb=10e-15):
    return {"l_h": 1e-9, "c_fixed_f": 0.0, "c_lsb_f": c_lsb, "c_var_f": [0.64e-12, 0.08e-12, -0.25e-12, 0.15e-12],
            "amp_v": [0.5] * 24 + [0.66, 0.69, 0.705, 0.72, 0.73, 0.74, 0.75, 0.76]}


def test_lock_point_picks_the_nearest_band_and_the_trim_margin():
    params = {"ratio": 24, "reference_hz": 250e6, "vco": tank(), "pkdet": {"threshold_v": 0.70}}
    lock = budget.lock_point(params)
    errors = {band: abs(budget.tank_frequency(params["vco"], band, 0.6) - 6e9) for band in range(16)}
    assert lock["band"] == min(errors, key=errors.get)
    assert budget.tank_frequency(params["vco"], lock["band"], lock["vtune"]) == pytest.approx(6e9, rel=2e-4)
    assert lock["kvco_hz_per_v"] > 0
    assert lock["trim"] == 28


def test_trim_takes_the_first_passing_code_whichever_way_the_table_runs():
    params = {"ratio": 24, "reference_hz": 250e6, "vco": tank(), "pkdet": {"threshold_v": 0.70}}
    params["vco"]["amp_v"] = [0.8] + [0.5] * 31
    assert budget.lock_point(params)["trim"] == 2


# simulation outputs

def write_raw(path, names, rows, count=None):
    lines = ["Title: t", "Date: d", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count if count is not None else len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_noise_raw_is_read_with_device_totals(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_n.xvco.xm1.nsg13_lv_nmos", "onoise_n.xvco.xm1.nsg13_lv_nmos_flicker",
             "onoise_r.xvco.xcoil.rp", "onoise_spectrum"]
    write_raw(tmp_path / "tank.raw", names, [[1e4, 1, 2e-12, 1e-12, 3e-12, 4e-12], [1e5, 1, 2e-12, 1e-12, 3e-12, 4e-12]])
    frequency, devices, total = budget.noise_table(tmp_path / "tank.raw")
    assert set(devices) == {"n.xvco.xm1.nsg13_lv_nmos", "r.xvco.xcoil.rp"}
    assert devices["r.xvco.xcoil.rp"][0] == pytest.approx(9e-24)
    assert budget.device_instance("n.xvco.xm1.nsg13_lv_nmos") == "xvco.xm1"


def test_missing_or_garbled_simulation_output_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_raw(tmp_path / "absent.raw")
    names = ["frequency", "onoise_spectrum"]
    write_raw(tmp_path / "short.raw", names, [[1e4, 1e-9]], count=3)
    with pytest.raises(budget.BudgetError):
        budget.read_raw(tmp_path / "short.raw")
    write_raw(tmp_path / "text.raw", names, [[1e4, "nan?"], [1e5, 1e-9]])
    with pytest.raises(budget.BudgetError):
        budget.read_raw(tmp_path / "text.raw")
    (tmp_path / "plain.raw").write_text("ngspice stopped before writing\n")
    with pytest.raises(budget.BudgetError):
        budget.read_raw(tmp_path / "plain.raw")
    write_raw(tmp_path / "time.raw", ["time", "v(outp)"], [[0, 1], [1e-12, 1.1]])
    with pytest.raises(budget.BudgetError):
        budget.noise_table(tmp_path / "time.raw")
    (tmp_path / "frozen").mkdir()
    (tmp_path / "frozen" / "ngspice.log").write_text("no figure here\n")
    with pytest.raises(budget.BudgetError):
        budget.charging_current(tmp_path / "frozen" / "ngspice.log")


def test_kicked_run_that_loses_its_edges_fails():
    t = np.linspace(0, 2e-9, 4001)
    reference = (t, np.sin(2 * np.pi * 6e9 * t))
    shifted = (t, np.sin(2 * np.pi * 6e9 * t + 2.0))
    with pytest.raises(budget.BudgetError):
        budget.shift_track(reference, shifted, 0.2e-9, 6e9)
    small = (t, np.sin(2 * np.pi * 6e9 * t + 0.01))
    times, shift = budget.shift_track(reference, small, 0.2e-9, 6e9)
    assert np.allclose(shift, 0.01, atol=2e-4)


def test_settled_shift_is_taken_at_the_window_start_and_a_ragged_one_fails():
    elapsed = np.linspace(1e-9, 4e-9, 40)
    tracks = [(elapsed, final + 1e6 * final * (elapsed - 1e-9)) for final in (0.01, -0.004)]
    finals, drifts, misfit = budget.settled_shifts(tracks, 1e-9)
    assert finals == pytest.approx([0.01, -0.004], rel=1e-6)
    assert drifts == pytest.approx([1e4, -4e3], rel=1e-6)
    ragged = [(elapsed, 0.01 * np.where(np.arange(40) % 2, 1, -1)), (elapsed, np.full(40, 0.01))]
    with pytest.raises(budget.BudgetError):
        budget.settled_shifts(ragged, 1e-9)
    with pytest.raises(budget.BudgetError):
        budget.settled_shifts([(elapsed[:3], np.zeros(3))], 1e-9)


# netlists

SMALL = """.subckt coil p n ct
Lp p tp 0.3n
Ln tn n 0.3n
Kpn Lp Ln 0.4
Rp tp ct 1.9
Rn ct tn 1.9
Cpn p n 5f
.ends
.subckt vco vddl vss outp outn vtune vbm vba vbv b0 b1 b2 b3
Xcoil outp outn vddl coil
XM1 outp gp tail vss sg13_lv_nmos w=10u l=0.13u ng=2
XM2 outn gn tail vss sg13_lv_nmos w=10u l=0.13u ng=2
XR1 gp vbm vss rppd w=0.5u l=7u b=0
XR2 gn vbm vss rppd w=0.5u l=7u b=0
XM3 outp ap asrc vss sg13_lv_nmos w=4u l=0.13u ng=2
XM4 outn an asrc vss sg13_lv_nmos w=4u l=0.13u ng=2
XR3 ap vba vss rppd w=0.5u l=7u b=0
XR4 an vba vss rppd w=0.5u l=7u b=0
XRS asrc tail vss rppd w=1u l=5u b=0
XMV1 vtune vp vtune vss sg13_lv_nmos w=20u l=0.25u ng=20 rfmode=1
XMV2 vtune wp vtune vss sg13_lv_nmos w=10u l=0.25u ng=10 rfmode=1
XR5 vp vddl vss rppd w=0.5u l=50u b=0
XR7 wp vbv vss rppd w=0.5u l=90u b=0
XRD dp vdiv vss rppd w=0.5u l=9u b=0
XRV vddl vdiv vss rppd w=0.5u l=9u b=0
XRW vdiv vss vss rppd w=0.5u l=9u b=0
XMT tail ref vss vss sg13_lv_nmos w=90u l=0.5u ng=18
XMS x b0 y vss sg13_lv_nmos w=20u l=0.13u ng=10
XRB x nb vss rppd w=0.5u l=30u b=0
XMI nb b0 vbv vbv sg13_lv_pmos w=1u l=0.13u ng=1
Cwoutp outp vss 10f
.ends
"""


def test_coil_inductors_get_holding_sources():
    text, inductors = budget.restartable(SMALL)
    assert inductors == [("lp", "p", "tp"), ("ln", "tn", "n")]
    assert "Lp p lp_held 0.3n" in text
    assert "Vlp_held lp_held tp pwl(0 {hold_lp} 10f 0)" in text
    assert "Kpn Lp Ln 0.4" in text
    with pytest.raises(budget.BudgetError):
        budget.restartable(SMALL.replace(".subckt coil", ".subckt spiral"))


def test_vco_devices_are_grouped_by_their_connections():
    roles, varactors = budget.vco_roles(SMALL)
    assert roles["xcoil"] == "coil"
    assert roles["xm1"] == roles["xm2"] == "main_pair"
    assert roles["xm3"] == roles["xm4"] == roles["xrs"] == "aux_pair"
    assert roles["xr1"] == roles["xr3"] == "gate_bias"
    assert roles["xr5"] == roles["xr7"] == "varactor_bias"
    assert roles["xmt"] == "tail"
    assert roles["xms"] == roles["xmi"] == roles["xrb"] == "bank"
    assert varactors == [("xmv1", "vp", 20.0, "vddl"), ("xmv2", "wp", 10.0, "vbv")]


def test_stepped_lines_move_only_nodes_tied_to_them_alone():
    assert budget.line_neighbours(SMALL, "vbm") == ["xvco.gn", "xvco.gp"]
    assert budget.line_neighbours(SMALL, "vddl") == ["xvco.vp"]
    assert budget.line_neighbours(SMALL, "vba") == ["xvco.an", "xvco.ap"]


def test_supply_inputs_read_pushing_and_path_loads():
    figures = {"vco_pushing_mhz_per_v": 12.5, "loads_a": {"feedback_path_a": 2.1e-3, "output_path_a": 4.6e-3}}
    inputs = budget.supply_inputs(figures)
    assert inputs == {"pushing_hz_per_v": 12.5e6, "vddl_other_a": 2.1e-3, "vddo_load_a": 4.6e-3}
    with pytest.raises(budget.BudgetError):
        budget.supply_inputs({"loads_a": figures["loads_a"]})
    with pytest.raises(budget.BudgetError):
        budget.supply_inputs({**figures, "vco_pushing_mhz_per_v": "garbled"})
    with pytest.raises(budget.BudgetError):
        budget.supply_inputs({**figures, "loads_a": {"feedback_path_a": 2.1e-3, "output_path_a": float("nan")}})
