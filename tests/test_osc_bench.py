"""Oscillator bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import osc  # noqa: E402
from slotune import ring  # noqa: E402
from slotune.fine import lines  # noqa: E402
from slotune.ngspice import SimulationError  # noqa: E402
from slotune.waves import MeasureError  # noqa: E402

VDD = 0.7


def test_code_lines_hold_band_bits_and_fine_lines():
    levels = ring.code_lines(0b10100101, 37)
    assert [levels[f"band{i}"] for i in range(8)] == [1, 0, 1, 0, 0, 1, 0, 1]
    assert {name: level for name, level in levels.items() if not name.startswith("band")} == lines(37)


def test_settling_grows_with_the_weight_turned_off():
    assert ring.settling(48, 49) == ring.FINE_SETTLE
    assert ring.settling(49, 50) == pytest.approx(0.5e-9)
    assert ring.settling(47, 48) == pytest.approx(1.2e-9)
    assert ring.settling(63, 64) == pytest.approx(1.8e-9)
    assert ring.settling(64, 63) == pytest.approx(1.8e-9)


def test_settings_meet_each_band_at_the_fine_code_it_left():
    steps = ring.settings([47, 48, 49], lambda band: 1e-10 * band, 3e-9)
    assert [(band, fine) for band, fine, _, _ in steps] == [(47, 0), (47, 63), (48, 63), (48, 0), (49, 0),
                                                           (49, 63)]
    assert [settle for _, _, settle, _ in steps] == pytest.approx(
        [3e-9, ring.FINE_SETTLE, 1.2e-9, ring.FINE_SETTLE, ring.FINE_SETTLE, ring.FINE_SETTLE])
    assert [hold for _, _, _, hold in steps] == pytest.approx([ring.PERIODS * 1e-10 * band
                                                              for band in (47, 47, 48, 48, 49, 49)])


def test_rough_period_runs_between_its_end_points():
    period = ring.rough_period("tt")
    first, last = ring.ROUGH_PERIOD_NS["tt"]
    assert period(0) == pytest.approx(first * 1e-9)
    assert period(255) == pytest.approx(last * 1e-9)
    assert period(0) < period(100) < period(255)


def test_unknown_corner_has_no_rough_period():
    with pytest.raises(SimulationError):
        ring.rough_period("sf")


def test_coarse_pass_holds_both_ends():
    bands = osc.coarse_bands()
    assert bands[0] == 0 and bands[-1] == 255
    assert bands[1:-1] == list(range(16, 255, 16))


@pytest.mark.parametrize("count, weights", [(37, None), (120, None), (1, None), (60, "rising")])
def test_chunks_cover_every_band_once(count, weights):
    bands = list(range(40, 40 + count))
    weights = [1.0] * count if weights is None else list(np.linspace(1, 3, count))
    groups = osc.chunks(bands, weights)
    assert 1 <= len(groups) <= osc.WORKERS
    assert [band for group in groups for band in group] == bands
    assert all(group for group in groups)
    if count >= osc.WORKERS:
        shares = [sum(weights[bands.index(band)] for band in group) for group in groups]
        assert len(groups) == osc.WORKERS
        assert max(shares) < 1.3 * min(shares)


def test_chunks_refuse_a_bad_weight():
    with pytest.raises(SimulationError):
        osc.chunks([1, 2, 3], [1.0, 0.0, 1.0])


def ring_table(plan, step=1e-12):
    """n1 and the ring supply current for settings held one after another at known frequency and power."""
    starts = np.concatenate(([0.0], np.cumsum([dwell for _, dwell, _ in plan])))
    time = np.arange(0, starts[-1] + step / 2, step)
    index = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, len(plan) - 1)
    hertz = np.array([ghz * 1e9 for ghz, _, _ in plan])[index]
    watts = np.array([mw * 1e-3 for _, _, mw in plan])[index]
    phase = np.concatenate(([0.0], np.cumsum(hertz[1:] * step)))
    swing = np.clip(0.5 + 4 * np.sin(2 * np.pi * phase), 0, 1)
    return {"time": time, "v(n1)": VDD * swing, "i(vdd_ring)": -watts / VDD}, starts


def test_measure_gives_frequency_and_power_of_each_setting():
    steps = [(0, 0, 1e-9, 2e-9), (0, 63, 0.3e-9, 2.7e-9), (255, 0, 0.3e-9, 2.7e-9)]
    plan = [(4.0, 3e-9, 2.0), (3.0, 3e-9, 6.0), (5.0, 3e-9, 1.0)]
    table, starts = ring_table(plan)
    results = osc.measure(table, steps, starts, VDD)
    assert results[0, 0] == pytest.approx((4.0, 2.0), rel=1e-3)
    assert results[0, 63] == pytest.approx((3.0, 6.0), rel=1e-3)
    assert results[255, 0] == pytest.approx((5.0, 1.0), rel=1e-3)


def test_measure_skips_the_settling_time():
    steps = [(0, 0, 1e-9, 2e-9), (0, 63, 1.5e-9, 1.5e-9)]
    plan = [(4.0, 3e-9, 2.0), (2.0, 1.5e-9, 2.0), (3.0, 1.5e-9, 2.0)]
    table, _ = ring_table(plan)
    results = osc.measure(table, steps, np.array([0.0, 3e-9, 6e-9]), VDD)
    assert results[0, 63][0] == pytest.approx(3.0, rel=1e-3)


def test_measure_fails_on_a_stopped_ring():
    steps = [(0, 0, 0.3e-9, 2.7e-9), (0, 63, 0.3e-9, 2.7e-9)]
    table, starts = ring_table([(4.0, 3e-9, 2.0), (4.0, 3e-9, 2.0)])
    table["v(n1)"][table["time"] > 3.2e-9] = VDD
    with pytest.raises(MeasureError):
        osc.measure(table, steps, starts, VDD)


def band_results(ranges):
    """Results with fine code 0 and 63 of each band at the given frequencies, 4 mW throughout."""
    results = {}
    for band, (fast, slow) in ranges.items():
        results[band, 0] = fast, 4.0
        results[band, 63] = slow, 4.0
    return results


def ladder(first, last, top=4.86, step=0.1, span=0.2):
    """Bands first to last, each 0.1 GHz below the one before and 0.2 GHz wide, so every overlap is 50%."""
    return {band: (top - step * (band - first), top - step * (band - first) - span)
            for band in range(first, last + 1)}


# Ends outside 3.0 to 4.5 GHz
ENDS = {0: (6.8, 6.6), 255: (1.5, 1.42)}

# Bands 40 to 60 run from 4.86 down to 2.86 GHz at fine 0, and bands 42 to 58 reach into the range
LADDER = {**ENDS, **ladder(40, 60)}


def test_figures_of_a_known_sweep():
    numbers = osc.figures(band_results(LADDER))
    assert numbers["fmin_ghz"] == 1.42
    assert numbers["fmax_ghz"] == 6.8
    assert numbers["overlap_min_pct"] == pytest.approx(50.0)
    assert numbers["pairs"] == 18
    assert numbers["band_step_ratio"] == pytest.approx(0.5)
    assert numbers["middle_band"] == 48
    assert numbers["lsb_ppm"] == pytest.approx(1e6 * 0.2 / 63 / 3.96)
    assert numbers["span_pct"] == pytest.approx(100 * 0.2 / 3.96)
    assert numbers["power_mw"] == pytest.approx(4.0)


def test_overlap_is_positive_for_overlap_and_negative_for_a_gap():
    overlapping, gap = dict(LADDER), dict(LADDER)
    overlapping[50] = (overlapping[50][0] + 0.05, overlapping[50][1] + 0.05)
    gap[51] = (gap[50][1] - 0.05, gap[50][1] - 0.25)
    assert osc.figures(band_results(overlapping))["overlap_min_pct"] == pytest.approx(25.0)
    numbers = osc.figures(band_results(gap))
    assert numbers["overlap_min_pct"] == pytest.approx(-25.0)
    assert numbers["worst_pair_band"] == 50


def shifted(band, low_bits_error):
    """The ladder with the bands above a carry at band moved down by low_bits_error of the span."""
    ranges = dict(LADDER)
    for other in range(band + 1, 61):
        fast, slow = ranges[other]
        ranges[other] = fast - 0.2 * low_bits_error, slow - 0.2 * low_bits_error
    return ranges


@pytest.mark.parametrize("first, second", [(45, 55), (55, 45)])
def test_worst_pair_is_found_in_either_order(first, second):
    ranges = shifted(first, 0.3)
    for other in range(second + 1, 61):
        fast, slow = ranges[other]
        ranges[other] = fast - 0.2 * 0.1, slow - 0.2 * 0.1
    numbers = osc.figures(band_results(ranges))
    assert numbers["overlap_min_pct"] == pytest.approx(20.0)
    assert numbers["worst_pair_band"] == first
    assert numbers["band_step_ratio"] == pytest.approx(0.8)


def test_a_worse_pair_away_from_the_carries_is_found():
    ranges = shifted(55, 0.2)
    numbers = osc.figures(band_results(ranges))
    assert numbers["worst_pair_band"] == 55
    assert numbers["overlap_min_pct"] == pytest.approx(30.0)


def test_pairs_outside_the_range_are_left_out():
    ranges = dict(LADDER)
    ranges[40] = (5.4, 5.3)
    ranges[60] = (2.5, 2.49)
    assert osc.figures(band_results(ranges))["overlap_min_pct"] == pytest.approx(50.0)
    assert osc.figures(band_results(ranges))["pairs"] == 18


def test_pair_with_one_band_in_range_counts():
    ranges = dict(LADDER)
    ranges[42] = (4.7, 4.55)
    ranges[43] = (4.4, 4.25)
    assert osc.figures(band_results(ranges))["overlap_min_pct"] == pytest.approx(-100.0)
    assert osc.figures(band_results(ranges))["worst_pair_band"] == 42


@pytest.mark.parametrize("drop, reason", [
    (range(40, 43), "bracket"),
    (range(59, 61), "bracket"),
    ([50], "not measured"),
])
def test_a_sweep_that_misses_the_range_fails(drop, reason):
    ranges = dict(LADDER)
    for band in drop:
        del ranges[band]
    with pytest.raises(MeasureError, match=reason):
        osc.figures(band_results(ranges))


@pytest.mark.parametrize("ranges, reason", [
    ({0: (4.4, 4.3), 255: (1.5, 1.42), **ladder(1, 20, top=4.4)}, "bracket"),
    ({**ENDS, 15: (5.2, 5.0), 16: (5.1, 4.9)}, "no measured band"),
    ({**LADDER, 50: (4.0, 4.2)}, "not slower"),
])
def test_bad_sweep_fails(ranges, reason):
    with pytest.raises(MeasureError, match=reason):
        osc.figures(band_results(ranges))


@pytest.mark.parametrize("key", [(0, 0), (255, 63)])
def test_missing_end_code_fails(key):
    results = band_results(LADDER)
    del results[key]
    with pytest.raises(MeasureError):
        osc.figures(results)


def coarse_results(corner_top, corner_step):
    """Coarse pass over every 16th band of a ring whose period grows linearly with the band."""
    results = {}
    for band in osc.coarse_bands():
        fast = 1 / (1 / corner_top + corner_step * band)
        results[band, 0] = fast, 4.0
        results[band, 63] = fast * 0.98, 4.0
    return results


def test_sweep_bands_cover_the_range_with_a_margin():
    results = coarse_results(6.8, 0.004)
    bands = osc.sweep_bands(results)
    every = sorted(set(bands) | {band for band, _ in results})

    # Find the true bands in range of the same ring
    reaching = [band for band in range(256) if 0.98 / (1 / 6.8 + 0.004 * band) <= 4.5
                and 1 / (1 / 6.8 + 0.004 * band) >= 3.0]
    first, last = reaching[0] - osc.MARGIN, reaching[-1] + osc.MARGIN
    assert all(band in every for band in range(first, last + 1))
    assert not set(bands) & {band for band, _ in results}
    assert min(bands) >= first - 1 and max(bands) <= last + 1


def test_sweep_bands_fail_when_no_band_comes_near():
    with pytest.raises(MeasureError):
        osc.sweep_bands(coarse_results(2.5, 0.004))


def test_measured_period_interpolates_fine_code_63():
    period = osc.measured_period(band_results({0: (5.0, 4.0), 16: (3.0, 2.0)}))
    assert period(0) == pytest.approx(0.25e-9)
    assert period(8) == pytest.approx(0.375e-9)


def test_pwl_holds_each_level_from_its_start():
    points = [float(word) for word in ring.pwl([0, 1, 1, 0], [0.0, 1e-9, 2e-9, 3e-9], VDD).split()]
    expected = [0.0, 0.0, 1e-9, 0.0, 1e-9 + ring.EDGE, VDD, 3e-9, VDD, 3e-9 + ring.EDGE, 0.0]
    assert points == pytest.approx(expected, rel=1e-4, abs=1e-15)


def test_held_code_sources_hold_each_line_at_its_level():
    held = ring.held_code_sources(0.7, 3, 0)
    assert "vband0 band0_source 0 0.7" in held and "vband1 band1_source 0 0.7" in held
    assert "vband2 band2_source 0 0" in held
    assert "rband0 band0_source band0 {300*rscale}" in held
    assert len(held) == 2 * len(ring.code_lines(3, 0))


def test_settings_wait_the_fine_settle_given_within_a_band():
    steps = ring.settings([47, 48], lambda band: 1e-10, 3e-9, 0.15e-9)
    assert [settle for _, _, settle, _ in steps] == pytest.approx([3e-9, 0.15e-9, 1.2e-9, 0.15e-9])
    assert ring.settings([47, 48], lambda band: 1e-10, 3e-9) == ring.settings([47, 48], lambda band: 1e-10, 3e-9,
                                                                              ring.FINE_SETTLE)
