"""Model bench measurements"""

import json
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import model  # noqa: E402
from slotune import ring, ringfit  # noqa: E402
from slotune.waves import MeasureError  # noqa: E402

VDD = 0.7
STEP = 1e-12


def square(time, frequency, phase=0.0):
    """A ring node at a frequency that may change along the record, as a sine between the rails."""
    return VDD / 2 * (1 + np.sin(2 * np.pi * np.cumsum(frequency) * STEP + phase))


def fake_corner(tmp_path, name="tt"):
    return SimpleNamespace(name=name, vdd=VDD, folder=tmp_path, root=ROOT,
                           preamble=lambda: '.include "header.spice"\n.include "cells.spice"\n.param cwire=0.15f')


# Ring settings

def test_step_frequencies_read_each_window():
    steps = [(40, 0, 0.33, 1e-9, 2e-9), (40, 63, 0.37, 0.3e-9, 2e-9)]
    starts = np.array([0, 3e-9, 5.3e-9])
    time = np.arange(0, 5.3e-9, STEP)
    frequency = np.where(time < 3e-9, 4.2e9, 3.9e9)
    table = {"time": time, "v(n1)": square(time, frequency), "v(vp)": np.where(time < 3e-9, 0.33, 0.37)}
    found = ringfit.step_frequencies(table, steps, starts, VDD)
    assert found[0][0] == pytest.approx(4.2e9, rel=1e-4)
    assert found[1][0] == pytest.approx(3.9e9, rel=1e-4)
    assert found[0][1] == pytest.approx(0.33, abs=1e-3) and found[1][1] == pytest.approx(0.37, abs=1e-3)


def test_step_frequencies_read_vp_over_the_whole_window():
    # A 4 ps record whose points miss the window's ends, as in the 4 ps ring decks
    step = 4e-12
    time = np.arange(0, 3e-9, step)
    ring = VDD / 2 * (1 + np.sin(2 * np.pi * 4.0e9 * time + 0.3))
    table = {"time": time, "v(n1)": ring, "v(vp)": np.full_like(time, 0.35)}
    [(hz, vp)] = ringfit.step_frequencies(table, [(40, 0, 0.35, 0.3e-9, 2.7e-9)], np.array([0, 3e-9]), VDD)
    assert hz == pytest.approx(4.0e9, rel=1e-3)
    assert vp == pytest.approx(0.35, abs=1e-5)


def test_step_frequencies_fail_without_edges():
    time = np.arange(0, 2e-9, STEP)
    table = {"time": time, "v(n1)": np.full_like(time, VDD), "v(vp)": np.full_like(time, 0.35)}
    with pytest.raises(MeasureError):
        ringfit.step_frequencies(table, [(40, 0, 0.35, 0.5e-9, 1.5e-9)], np.array([0, 2e-9]), VDD)


def crossing_times(frequency, duty, start, stop, delay=0.0):
    """Rising and falling crossing times of a ring node of a fixed frequency and duty cycle."""
    period = 1 / frequency
    rises = np.arange(start + delay, stop, period)
    return rises, rises + duty * period


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.7])
def test_edge_fit_reads_the_frequency_of_both_edges(duty):
    rises, falls = crossing_times(4.1e9, duty, 0, 2e-9, delay=0.013e-9)
    hz, first, last = ringfit.edge_fit(rises, falls, 0.2e-9, 0.7e-9)
    assert hz == pytest.approx(4.1e9, rel=1e-9)
    assert 0.2e-9 <= first < last <= 0.7e-9
    assert first == min(t for t in np.concatenate([rises, falls]) if t >= 0.2e-9)


def test_edge_fit_averages_the_error_of_each_edge():
    rises, falls = crossing_times(4.0e9, 0.5, 0, 2e-9)
    rises = rises + 0.2e-12 * np.where(np.arange(len(rises)) % 2, 1, -1)
    falls = falls - 0.2e-12 * np.where(np.arange(len(falls)) % 2, 1, -1)
    hz, *_ = ringfit.edge_fit(rises, falls, 0, 1.2e-9)
    assert hz == pytest.approx(4.0e9, rel=2e-4)


def test_edge_fit_fails_with_too_few_crossings():
    rises, falls = crossing_times(4.0e9, 0.5, 0, 2e-9)
    with pytest.raises(MeasureError, match="fewer than two"):
        ringfit.edge_fit(rises, falls, 0.1e-9, 0.35e-9)
    with pytest.raises(MeasureError):
        ringfit.edge_fit(rises, [], 0, 2e-9)
    with pytest.raises(MeasureError):
        ringfit.edge_fit(rises[::-1][:4], falls[::-1][:4], 0, 2e-9)


def test_step_fits_read_each_window():
    steps = [(48, 0, 0.35, 1e-9, 0.5e-9), (48, 1, 0.36, 0.2e-9, 0.5e-9)]
    starts = np.array([0, 1.5e-9, 2.2e-9])
    time = np.arange(0, 2.2e-9, STEP)
    frequency = np.where(time < 1.5e-9, 4.08e9, 4.06e9)
    table = {"time": time, "v(n1)": square(time, frequency), "v(vp)": np.where(time < 1.5e-9, 0.35, 0.36)}
    found = ringfit.step_fits(table, steps, starts, VDD)
    assert found[0][0] == pytest.approx(4.08e9, rel=1e-4)
    assert found[1][0] == pytest.approx(4.06e9, rel=2e-4)
    assert found[0][1] == pytest.approx(0.35, abs=1e-3) and found[1][1] == pytest.approx(0.36, abs=1e-3)


def test_step_fits_fail_without_edges():
    time = np.arange(0, 2e-9, STEP)
    table = {"time": time, "v(n1)": np.full_like(time, VDD), "v(vp)": np.full_like(time, 0.35)}
    with pytest.raises(MeasureError, match="band 40 fine 0"):
        ringfit.step_fits(table, [(40, 0, 0.35, 0.5e-9, 1.5e-9)], np.array([0, 2e-9]), VDD)


def test_window_mean_counts_the_ends_between_points():
    time = np.arange(0, 1e-9, 4e-12)
    value = np.where(time < 0.5e-9, 0.33, 0.37)
    assert ringfit.window_mean(time, value, 0.101e-9, 0.403e-9) == pytest.approx(0.33, abs=1e-9)
    ramp = ringfit.window_mean(time, time * 1e9, 0.1013e-9, 0.7031e-9)
    assert ramp == pytest.approx((0.1013 + 0.7031) / 2, rel=1e-9)
    with pytest.raises(MeasureError):
        ringfit.window_mean(time, value, 0.5e-9, 2e-9)


def test_fine_steps_hold_every_code_two_periods():
    steps = model.fine_steps(48, 250e-12, 4e-9, 0.35)
    assert [fine for _, fine, _, _, _ in steps] == list(range(64))
    assert all(band == 48 and vp == 0.35 for band, _, vp, _, _ in steps)
    assert steps[0][3] == 4e-9 and all(step[3] == model.FINE_SETTLE for step in steps[1:])
    assert all(step[4] == pytest.approx(0.5e-9) for step in steps)


def test_band_steps_keep_the_osc_order_and_add_vp():
    period = lambda band: 1e-10 * band
    steps = model.band_steps([47, 48], period, 3e-9, 0.35)
    assert [(band, fine, vp) for band, fine, vp, _, _ in steps] == [(47, 0, 0.35), (47, 63, 0.35), (48, 63, 0.35),
                                                                     (48, 0, 0.35)]
    assert [step[3:] for step in steps] == [step[2:] for step in ring.settings([47, 48], period, 3e-9)]


def test_kv_steps_go_below_then_above_vp0():
    steps = model.kv_steps([49, 93], lambda band: 250e-12, 4e-9, 0.35)
    assert [(band, vp) for band, _, vp, _, _ in steps] == [(49, pytest.approx(0.33)), (49, pytest.approx(0.37)),
                                                           (93, pytest.approx(0.33)), (93, pytest.approx(0.37))]
    assert all(fine == model.SEARCH_FINE for _, fine, _, _, _ in steps)
    assert steps[0][3] == 4e-9 and steps[2][3] >= ringfit.KV_SETTLE


def test_ring_deck_fills_every_placeholder(tmp_path):
    steps = model.band_steps([40, 41], lambda band: 250e-12, 4e-9, 0.35)
    text, starts = ringfit.ring_deck(fake_corner(tmp_path), steps, 0.35)
    assert text.startswith("* Model bench")
    assert '.include "header.spice"' in text and f'{ROOT}/spice/ring.sp' in text
    assert "{PREAMBLE}" not in text and "{LINES}" not in text
    assert "vband0 band0_source 0 pwl(" in text and "vvp vp_source 0 pwl(" in text
    assert starts[-1] == pytest.approx(sum(settle + hold for *_, settle, hold in steps))


# Band table and search

def band_table(bands=range(0, 256, 16), top=6.8e9, spread=3.8, span=0.028):
    """Bands whose period rises linearly with the code, with the fine span a share of each band."""
    table = {}
    for band in list(bands) + [255]:
        fast = top / (1 + (spread - 1) * band / 255)
        table[band] = [fast, fast * (1 - span)]
    return table


def test_period_between_interpolates_in_period():
    table = {0: [5e9, 4.8e9], 10: [2.5e9, 2.4e9]}
    assert model.period_between(table, 5, 0) == pytest.approx((0.2e-9 + 0.4e-9) / 2)
    assert model.period_between(table, 0, 63) == pytest.approx(1 / 4.8e9)
    shape = [0.0] * 32 + [1.0] * 32
    assert model.period_between(table, 0, 31, shape) == pytest.approx(0.2e-9)
    with pytest.raises(MeasureError):
        model.period_between(table, 11, 0)


def test_fine_shape_keeps_single_cell_steps():
    periods = 1e-9 * (0.25 + 0.0001 * np.arange(64) + 0.00005 * (np.arange(64) % 4 == 3))
    shape = model.fine_shape(1 / periods)
    assert shape[0] == pytest.approx(0) and shape[63] == pytest.approx(1)
    steps = np.diff(shape)
    assert steps[2] > 1.4 * steps[1]


def test_fine_shape_fails_on_a_short_or_reversed_table():
    with pytest.raises(MeasureError):
        model.fine_shape([4e9] * 63)
    with pytest.raises(MeasureError):
        model.fine_shape(np.linspace(3.9e9, 4.0e9, 64))


def test_search_follows_the_binary_path():
    frequency = lambda band: 6.8e9 / (1 + 2.8 * band / 255)
    trials, band = model.search(4e9, frequency)
    assert trials[0] == 128 and len(trials) == 8
    assert frequency(band) > 4e9 >= frequency(band + 1)
    assert trials[1] == 64 and trials[2] == 32
    assert all(trials[k + 1] & ~((1 << (7 - k)) - 1) in (trials[k], trials[k] & ~(1 << (7 - k)))
               for k in range(7))


def test_search_ends_at_the_rails():
    assert model.search(10e9, lambda band: 5e9)[1] == 0
    assert model.search(1e9, lambda band: 5e9)[1] == 255


def test_needed_bands_hold_the_rails_paths_and_neighbours():
    paths = {12: {"path": [128, 64, 96], "band": 2}, 16: {"path": [128, 64], "band": 90}}
    needed = model.needed_bands(paths)
    assert {0, 255, 128, 64, 96} <= set(needed)
    assert set(range(0, 6)) <= set(needed) and set(range(87, 94)) <= set(needed)
    assert 94 not in needed and -1 not in needed


def test_interpolated_fills_only_the_bands_not_measured():
    table = band_table(bands=range(0, 256, 32))
    found = model.interpolated(table)
    assert set(found) == set(range(256)) - set(table)
    assert 1 / found[16][0] == pytest.approx((1 / table[0][0] + 1 / table[32][0]) / 2)


def test_split_covers_every_item_once():
    for count in (1, 7, 31):
        groups = model.split(list(range(count)), 2)
        assert [item for group in groups for item in group] == list(range(count))
        assert len(groups) <= 2
    assert model.split([], 2) == []


# Pump and filter

def pump_prints(resistance=6e3):
    found = {"vp0": 0.35, "vp_pushed": 0.35 + resistance * 1e-6}
    for code in range(16):
        found[f"up{code}"] = 30e-6 * code + 1e-10
        found[f"dn{code}"] = 29e-6 * code + 1e-10
    return found


def test_pump_figures_give_currents_and_resistance():
    figures = model.pump_figures(pump_prints(), 1e-6)
    assert figures["r_ohm"] == pytest.approx(6e3)
    assert figures["vp0_v"] == pytest.approx(0.35)
    assert figures["icp_a"][7] == pytest.approx(7 * 29.5e-6, rel=1e-4)
    assert len(figures["icp_a"]) == 16


def test_pump_figures_fail_on_a_missing_or_wrong_print():
    found = pump_prints()
    del found["dn9"]
    with pytest.raises(MeasureError, match="dn9"):
        model.pump_figures(found, 1e-6)
    found = pump_prints()
    found["up5"], found["up6"] = found["up6"], found["up5"]
    with pytest.raises(MeasureError):
        model.pump_figures(found, 1e-6)
    with pytest.raises(MeasureError):
        model.pump_figures(pump_prints(resistance=-6e3), 1e-6)


def test_cycle_means_remove_the_ripple():
    time = np.arange(0, 3e-9, STEP)
    edges = np.arange(0.1e-9, 3e-9, 0.25e-9)
    value = 0.35 + 0.04 * np.sin(2 * np.pi * 4e9 * (time - 0.1e-9))
    middles, means = ringfit.cycle_means(time, value, edges)
    assert np.allclose(means, 0.35, atol=2e-4)
    assert middles[0] == pytest.approx(0.225e-9)


def test_exponential_fit_finds_a_known_time_constant():
    time = np.linspace(1e-9, 6e-9, 40)
    value = 0.37 - 0.02 * np.exp(-(time - 1e-9) / 0.8e-9)
    final, step, tau = ringfit.exponential_fit(time, value, 1e-9)
    assert final == pytest.approx(0.37, abs=1e-6)
    assert step == pytest.approx(-0.02, rel=1e-3)
    assert tau == pytest.approx(0.8e-9, rel=1e-3)


def test_exponential_fit_fails_on_garbled_data():
    time = np.linspace(1e-9, 6e-9, 40)
    with pytest.raises(MeasureError):
        ringfit.exponential_fit(time, np.full_like(time, np.nan), 1e-9)
    with pytest.raises(MeasureError):
        ringfit.exponential_fit(time[:4], time[:4], 1e-9)


def test_filter_figures_from_a_known_step():
    resistance, capacitance, current = 6e3, 130e-15, 3.3e-6
    tau = resistance * capacitance
    rise, fall, stop = 4e-9, 8e-9, 12e-9
    time = np.arange(0, stop, STEP)
    shift = resistance * current
    vp = 0.35 + np.where(time < rise, 0, shift * (1 - np.exp(-(time - rise) / tau)))
    vp = vp - np.where(time < fall, 0, shift * (1 - np.exp(-(time - fall) / tau)) * (1 - np.exp(-(fall - rise) / tau)))
    vp = vp + 0.04 * np.sin(2 * np.pi * 4e9 * time)
    table = {"time": time, "v(n1)": square(time, np.full_like(time, 4e9), -np.pi / 2), "v(vp)": vp}
    found = ringfit.filter_figures(table, VDD, current, rise, fall, stop)
    assert found["tau_s"] == pytest.approx(tau, rel=0.02)
    assert found["r_step_ohm"] == pytest.approx(resistance, rel=0.03)
    assert found["cp_f"] == pytest.approx(capacitance, rel=0.04)


# Detector offsets

@pytest.mark.parametrize("order", [1, -1])
def test_charge_zero_interpolates_in_either_order(order):
    offsets = np.array([-2e-12, 2e-12, 4e-12, 6e-12, 8e-12])[::order]
    charges = 0.3e-15 * (offsets - 5e-12) / 1e-12
    assert model.charge_zero(offsets, charges) == pytest.approx(5e-12)


def test_charge_zero_fails_on_a_swapped_sign_or_no_crossing():
    offsets = np.array([0, 2e-12, 4e-12, 6e-12])
    with pytest.raises(MeasureError):
        model.charge_zero(offsets, -(offsets - 3e-12))
    with pytest.raises(MeasureError):
        model.charge_zero(offsets, offsets + 1e-12)
    with pytest.raises(MeasureError):
        model.charge_zero(offsets, [-1, 1, -1, 1])
    with pytest.raises(MeasureError):
        model.charge_zero(offsets, [-1, np.nan, 1, 2])


# Tables

def test_write_tables_gives_string_keys(tmp_path):
    tables = {"band_hz": {49: [4.1e9, 4.0e9], 3: [6.0e9, 5.9e9]}, "fine_band": np.int64(49), "kv": np.float64(1.0)}
    written = model.write_tables(tables, tmp_path)
    assert written["band_hz"] == {"3": [6.0e9, 5.9e9], "49": [4.1e9, 4.0e9]}
    assert json.loads((tmp_path / "model_tables.json").read_text())["fine_band"] == 49
    assert math.isclose(written["kv"], 1.0)


def test_pump_deck_fills_every_placeholder(tmp_path):
    text = model.pump_deck(fake_corner(tmp_path), 1e-6)
    assert text.startswith("* Model bench")
    assert not [name for name in ("PREAMBLE", "STAGES", "CODE_STEPS", "TEST_CURRENT") if "{" + name + "}" in text]
    assert text.count("\nop\n") == 2 + 32
    assert "print up15" in text and "print dn0" in text


class DoneRuns:
    """Runs whose ring results are known at once."""

    def __init__(self, results):
        self.corner = SimpleNamespace(name="tt")
        self.results = results
        self.submitted = []

    def ring(self, name, steps, vp, measure=None):
        from concurrent.futures import Future
        self.submitted.append((name, steps, vp, measure))
        future = Future()
        future.set_result(self.results)
        return future


def test_fine_table_reads_one_run_with_both_edges():
    runs = DoneRuns([(4.08e9 - 1.9e6 * code, 0.35) for code in range(64)])
    fine_hz = model.fine_table(runs, 48, 250e-12, 0.35)()
    assert fine_hz[0] == pytest.approx(4.08e9) and fine_hz[63] == pytest.approx(4.08e9 - 63 * 1.9e6)
    assert len(runs.submitted) == 1
    name, steps, vp, measure = runs.submitted[0]
    assert measure is ringfit.step_fits and len(steps) == 64 and vp == 0.35
    assert steps[0][3] == 1e-9 * ring.START_NS["tt"]


class BandRuns(model.Runs):
    """Runs that give each band setting a made-up frequency at once."""

    def __init__(self):
        super().__init__(SimpleNamespace(name="tt"))
        self.submitted = []

    def ring(self, name, steps, vp, measure=None):
        from concurrent.futures import Future
        self.submitted.append(name)
        future = Future()
        future.set_result([(5e9 - 1e7 * band - 1e6 * fine, vp) for band, fine, *_ in steps])
        return future


@pytest.mark.parametrize("count", [1, 2, 3])
def test_bands_split_into_the_runs_asked_for(count):
    with BandRuns() as runs:
        table = runs.bands("coarse", model.COARSE_BANDS, lambda band: 250e-12, 0.35, count)()
    assert runs.submitted == [f"coarse_{k + 1}" for k in range(count)]
    assert sorted(table) == model.COARSE_BANDS
    assert table[64] == [pytest.approx(5e9 - 64e7), pytest.approx(5e9 - 64e7 - 63e6)]


def test_kv_table_takes_the_slope_of_each_band():
    runs = DoneRuns([(3.99e9, 0.33), (4.03e9, 0.37), (2.99e9, 0.33), (3.01e9, 0.37)])
    gains = model.kv_table(runs, [48, 87], lambda band: 250e-12, 0.35)()
    assert gains[48] == pytest.approx(1.0e9)
    assert gains[87] == pytest.approx(0.5e9)
    assert runs.submitted[0][3] is ringfit.step_fits


def test_kv_table_fails_when_vp_does_not_follow():
    runs = DoneRuns([(3.99e9, 0.35), (4.03e9, 0.35)])
    with pytest.raises(MeasureError):
        model.kv_table(runs, [48], lambda band: 250e-12, 0.35)()


def test_searches_give_every_ratio_a_path():
    paths = model.searches(band_table())
    assert sorted(paths) == [12, 14, 16, 18]
    assert paths[12]["band"] > paths[14]["band"] > paths[16]["band"] > paths[18]["band"]
    assert all(path["path"][0] == 128 for path in paths.values())
