import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import vco  # noqa: E402
from benches.vco import VcoBenchError  # noqa: E402


def tone(frequency, amplitude, span=20e-9, points_per_cycle=60, growth=None):
    t = np.arange(0, span, 1 / (frequency * points_per_cycle))
    envelope = np.full_like(t, amplitude) if growth is None else amplitude * np.minimum(1, t / growth)
    diff = envelope * np.sin(2 * np.pi * frequency * t)
    return t, 1.0 + diff / 2, 1.0 - diff / 2


def linear_band(centre, slope, vtunes=(0.3, 0.4, 0.6, 0.8, 0.9)):
    return {v: centre + slope * (v - 0.6) for v in vtunes}


def test_settled_oscillation_reads_frequency_and_peak():
    t, p, n = tone(6.0e9, 0.8)
    frequency, amplitude = vco.settled_oscillation(t, p, n)
    assert frequency == pytest.approx(6.0e9, rel=1e-4)
    assert amplitude == pytest.approx(0.8, rel=2e-3)


def test_settled_oscillation_rejects_growing_dead_and_short():
    t, p, n = tone(6.0e9, 0.8, growth=40e-9)
    with pytest.raises(VcoBenchError):
        vco.settled_oscillation(t, p, n)
    t, p, n = tone(6.0e9, 0.01)
    with pytest.raises(VcoBenchError):
        vco.settled_oscillation(t, p, n)
    t, p, n = tone(6.0e9, 0.8, span=8e-9)
    with pytest.raises(VcoBenchError):
        vco.settled_oscillation(t, p, n)
    with pytest.raises(VcoBenchError):
        vco.settled_oscillation([0, 1e-9], [1.0], [1.0, 1.0])


def test_overlap_known_answer_both_band_orders():
    # step 40 MHz, each band tunes 100 MHz/V, so 0.4..0.8 V spans 40 MHz: no overlap
    table = {0: linear_band(6.04e9, 100e6), 1: linear_band(6.00e9, 100e6)}
    assert vco.band_overlaps(table, 0.4, 0.8)[(0, 1)] == pytest.approx(0.0, abs=1e-6)
    # 0.3..0.9 V spans 60 MHz: 20 MHz over a 40 MHz step
    assert vco.band_overlaps(table, 0.3, 0.9)[(0, 1)] == pytest.approx(50.0)
    flipped = {0: table[1], 1: table[0]}
    assert vco.band_overlaps(flipped, 0.3, 0.9)[(0, 1)] == pytest.approx(50.0)


def test_overlap_picks_each_pair_and_flags_gaps():
    table = {0: linear_band(6.08e9, 200e6), 1: linear_band(6.04e9, 200e6), 2: linear_band(5.96e9, 200e6)}
    result = vco.band_overlaps(table, 0.4, 0.8)
    assert result[(0, 1)] == pytest.approx(100.0)
    assert result[(1, 2)] == pytest.approx(0.0, abs=1e-6)
    assert min(result.values()) == result[(1, 2)]
    with pytest.raises(VcoBenchError):
        vco.band_overlaps({0: table[0]}, 0.4, 0.8)
    with pytest.raises(VcoBenchError):
        vco.band_overlaps({0: {0.4: 1.0, 0.8: 2.0}, 1: {0.4: 1.0, 0.8: 2.0}}, 0.4, 0.8)


def test_kvco_local_slope_and_sign():
    table = {0: linear_band(6.0e9, 180e6), 1: linear_band(6.0e9, -90e6)}
    slopes = vco.kvco_table(table)
    assert all(value == pytest.approx(180e6) for value in slopes[0].values())
    assert all(value == pytest.approx(-90e6) for value in slopes[1].values())


def test_deck_sets_band_and_trim_bits():
    text = vco.vco_deck("h.sp", "n.sp", band=9, vtune=0.4, trim=5)
    assert "vb0 b0 0 {vdd}" in text and "vb1 b1 0 {0}" in text and "vb3 b3 0 {vdd}" in text
    assert "vt0 t0 0 {vdd}" in text and "vt1 t1 0 {0}" in text and "vt2 t2 0 {vdd}" in text
    assert "vtsrc vtsrc 0 0.4" in text
    assert "xldol" in text
    assert "xldol" not in vco.vco_deck("h.sp", "n.sp", band=0, vtune=0.6, trim=0, vddl=1.05)


def threshold_passes(lowest, log):
    def passes(codes):
        log.append(list(codes))
        return {code: code >= lowest for code in codes}
    return passes


@pytest.mark.parametrize("lowest", [0, 1, 7, 15, 16, 22, 30, 31])
def test_trim_search_finds_lowest_passing_code(lowest):
    log = []
    assert vco.trim_search(threshold_passes(lowest, log)) == lowest
    assert log[0] == [31, 15]
    assert len(log) <= 1 + vco.TRIM_ROUNDS
    assert all(len(round_) <= 2 for round_ in log)


def test_trim_search_needs_the_top_code():
    with pytest.raises(VcoBenchError):
        vco.trim_search(threshold_passes(32, []))


def test_trim_search_reports_an_unfinished_search():
    with pytest.raises(VcoBenchError):
        vco.trim_search(threshold_passes(9, []), rounds=1)
