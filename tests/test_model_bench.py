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
from slotune import model_inputs, ring, ringfit  # noqa: E402
from slotune.waves import MeasureError  # noqa: E402

VDD = 0.7
STEP = 1e-12


def square(time, frequency, phase=0.0):
    """A ring node at a frequency that may change along the record, as a sine between the rails."""
    return VDD / 2 * (1 + np.sin(2 * np.pi * np.cumsum(frequency) * STEP + phase))


def fake_corner(tmp_path, name="tt"):
    return SimpleNamespace(name=name, vdd=VDD, folder=tmp_path, root=ROOT, crossed=lambda: False,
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
    steps = model.fine_steps(48, 250e-12, 4e-9)
    assert [fine for _, fine, _, _, _ in steps] == list(range(64))
    assert all(band == 48 and vp is None for band, _, vp, _, _ in steps)
    assert steps[0][3] == 4e-9 and all(step[3] == model.FINE_SETTLE for step in steps[1:])
    assert all(step[4] == pytest.approx(0.5e-9) for step in steps)


def test_band_steps_keep_the_osc_order_and_leave_vp_to_the_filter():
    period = lambda band: 1e-10 * band
    steps = model.band_steps([47, 48], period, 3e-9)
    assert [(band, fine, vp) for band, fine, vp, _, _ in steps] == [(47, 0, None), (47, 63, None), (48, 63, None),
                                                                     (48, 0, None)]
    assert [step[3:] for step in steps] == [step[2:] for step in ring.settings([47, 48], period, 3e-9)]


def test_ring_deck_fills_every_placeholder(tmp_path):
    steps = model.band_steps([40, 41], lambda band: 250e-12, 4e-9)
    steps += ringfit.ramp_legs(41, 32, 0.35, -0.08, 0.78, 0.2e-9, rate=0.1e9)
    text, starts = ringfit.ring_deck(fake_corner(tmp_path), steps, 0.35, (0.35, 6e3))
    assert text.startswith("* Model bench")
    assert '.include "header.spice"' in text and f'{ROOT}/spice/ring.sp' in text
    assert not [name for name in ("PREAMBLE", "LINES", "VP_CURRENT", "VP_START") if "{" + name + "}" in text]
    assert "vband0 band0_source 0 pwl(" in text and "ivp 0 vp pwl(" in text
    assert "xfilter vp vdd 0 prop_filter" in text and "rusage time" in text
    assert starts[-1] == pytest.approx(sum(settle + hold for *_, settle, hold in steps))


# vp tables

@pytest.mark.parametrize("vdd", [0.665, 0.7, 0.735])
def test_vp_points_run_rail_to_rail_with_the_knees(vdd):
    points = model_inputs.vp_points(vdd)
    assert points[0] == 0 and points[-1] == pytest.approx(vdd)
    assert points[1] == pytest.approx(0.01) and points[-2] == pytest.approx(vdd - 0.01)
    assert np.all(np.diff(points) > 0.004) and np.all(np.diff(points) <= 0.025 + 1e-9)
    assert 0.35 in points and 0.1 in points
    # Every point lies on the pump sweep's 5 mV steps
    assert np.allclose(np.round(np.array(points) / 0.005) * 0.005, points, atol=1e-9)


def test_held_moves_a_reading_by_the_gain():
    # 20 %/V and 2 mV below the hold reads 0.04% slow
    assert model.held(4.0e9, 0.348, 0.2, 0.35) == pytest.approx(4.0e9 * 1.0004)
    assert model.held(4.0e9, 0.352, 0.2, 0.35) == pytest.approx(4.0e9 * 0.9996)
    assert model.held(4.0e9, 0.35, 0.2, 0.35) == 4.0e9


def test_band_shares_interpolate_and_hold_beyond():
    shares = {35: 0.25, 87: 0.17}
    assert model.band_shares(shares, 61) == pytest.approx(0.21)
    assert model.band_shares(shares, 10) == 0.25 and model.band_shares(shares, 200) == 0.17
    assert model.band_shares(model.NOMINAL_SHARE, 130) == 0.2


def test_held_bands_move_both_ends():
    readings = {48: [(4.08e9, 0.348), (3.97e9, 0.349)], 96: [(2.9e9, 0.35), (2.8e9, 0.347)]}
    found = model.held_bands(readings, {48: 0.2}, 0.35)
    assert found[48] == [pytest.approx(4.08e9 * 1.0004), pytest.approx(3.97e9 * 1.0002)]
    assert found[96] == [pytest.approx(2.9e9), pytest.approx(2.8e9 * 1.0006)]


def sweep_files(folder, codes, vdd, scale=1.0, top=None):
    """Pump sweep files of a pump whose source current falls over the last 100 mV and whose sink current rises
    over the first 100 mV, written as the deck writes them (sink current negative)."""
    swept = np.arange(0, (top or vdd) + 1e-9, 0.005)
    for code in codes:
        up = 30e-6 * code * np.clip((vdd - swept) / 0.1, 0, 1)
        dn = -29e-6 * code * np.clip(swept / 0.1, 0, 1) * scale
        for side, current in (("up", up), ("dn", dn)):
            rows = "\n".join(f" {v:.6e} {i:.6e}" for v, i in zip(swept, current))
            (folder / f"pump_{side}{code}.txt").write_text(" v-sweep i(vsense)\n" + rows + "\n")


def test_pump_sweeps_read_each_code_at_the_points(tmp_path):
    sweep_files(tmp_path, [4, 15], VDD)
    points = model_inputs.vp_points(VDD)
    found = model_inputs.pump_sweeps(tmp_path, [4, 15], points, VDD)
    assert found[15]["up"][points.index(0.35)] == pytest.approx(450e-6)
    assert found[15]["up"][points.index(0.65)] == pytest.approx(225e-6)
    assert found[4]["dn"][points.index(0.025)] == pytest.approx(29e-6, rel=1e-6)
    assert found[4]["dn"][0] == 0 and found[4]["up"][-1] == 0
    up = [30e-6 * code for code in range(16)]
    dn = [29e-6 * code for code in range(16)]
    model_inputs.check_pump_sweeps(found, points, up, dn, 0.35)


def test_pump_sweeps_fail_on_a_missing_short_or_wrong_sweep(tmp_path):
    points = model_inputs.vp_points(VDD)
    with pytest.raises(MeasureError):
        model_inputs.pump_sweeps(tmp_path, [4], points, VDD)
    sweep_files(tmp_path, [4], VDD, top=0.6)
    with pytest.raises(MeasureError, match="sweep runs"):
        model_inputs.pump_sweeps(tmp_path, [4], points, VDD)
    sweep_files(tmp_path, [4], VDD, scale=-1.0)
    found = model_inputs.pump_sweeps(tmp_path, [4], points, VDD)
    with pytest.raises(MeasureError, match="code 4 dn"):
        model_inputs.check_pump_sweeps(found, points, [30e-6 * c for c in range(16)], [29e-6 * c for c in range(16)], 0.35)
    sweep_files(tmp_path, [4], VDD, scale=2.0)
    found = model_inputs.pump_sweeps(tmp_path, [4], points, VDD)
    with pytest.raises(MeasureError):
        model_inputs.check_pump_sweeps(found, points, [30e-6 * c for c in range(16)], [29e-6 * c for c in range(16)], 0.35)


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
    assert set(range(0, 5)) <= set(needed) and set(range(88, 93)) <= set(needed)
    assert 87 not in needed and 93 not in needed and -1 not in needed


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
    figures = model_inputs.pump_figures(pump_prints(), 1e-6)
    assert figures["r_ohm"] == pytest.approx(6e3)
    assert figures["vp0_v"] == pytest.approx(0.35)
    assert figures["icp_a"][7] == pytest.approx(7 * 29.5e-6, rel=1e-4)
    assert len(figures["icp_a"]) == 16


def test_pump_figures_fail_on_a_missing_or_wrong_print():
    found = pump_prints()
    del found["dn9"]
    with pytest.raises(MeasureError, match="dn9"):
        model_inputs.pump_figures(found, 1e-6)
    found = pump_prints()
    found["up5"], found["up6"] = found["up6"], found["up5"]
    with pytest.raises(MeasureError):
        model_inputs.pump_figures(found, 1e-6)
    with pytest.raises(MeasureError):
        model_inputs.pump_figures(pump_prints(resistance=-6e3), 1e-6)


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
    assert model_inputs.charge_zero(offsets, charges) == pytest.approx(5e-12)


def test_charge_zero_fails_on_a_swapped_sign_or_no_crossing():
    offsets = np.array([0, 2e-12, 4e-12, 6e-12])
    with pytest.raises(MeasureError):
        model_inputs.charge_zero(offsets, -(offsets - 3e-12))
    with pytest.raises(MeasureError):
        model_inputs.charge_zero(offsets, offsets + 1e-12)
    with pytest.raises(MeasureError):
        model_inputs.charge_zero(offsets, [-1, 1, -1, 1])
    with pytest.raises(MeasureError):
        model_inputs.charge_zero(offsets, [-1, np.nan, 1, 2])


# Tables

def test_write_tables_gives_string_keys(tmp_path):
    tables = {"band_hz": {49: [4.1e9, 4.0e9], 3: [6.0e9, 5.9e9]}, "fine_band": np.int64(49), "kv": np.float64(1.0)}
    written = model.write_tables(tables, tmp_path)
    assert written["band_hz"] == {"3": [6.0e9, 5.9e9], "49": [4.1e9, 4.0e9]}
    assert json.loads((tmp_path / "model_tables.json").read_text())["fine_band"] == 49
    assert math.isclose(written["kv"], 1.0)


def test_pump_deck_fills_every_placeholder(tmp_path):
    text = model_inputs.pump_deck(fake_corner(tmp_path), 1e-6, [4, 15])
    assert text.startswith("* Model bench")
    assert not [name for name in ("PREAMBLE", "STAGES", "CODE_STEPS", "TEST_CURRENT") if "{" + name + "}" in text]
    assert text.count("\nop\n") == 2 + 32
    assert "print up15" in text and "print dn0" in text
    assert text.count(f"dc vforce 0 {VDD} 0.005") == 4
    assert "wrdata pump_up4.txt i(vsense)" in text and "wrdata pump_dn15.txt i(vsense)" in text
    assert text.index("set wr_vecnames") < text.index("dc vforce")


class DoneRuns:
    """Runs whose ring results are known at once."""

    def __init__(self, results):
        self.corner = SimpleNamespace(name="tt", vdd=VDD, crossed=lambda: False)
        self.holder = (0.35, 6e3)
        self.results = results
        self.submitted = []

    def ring(self, name, steps, measure=None):
        from concurrent.futures import Future
        self.submitted.append((name, steps, measure))
        future = Future()
        future.set_result(self.results)
        return future


def ramp_samples(frequency, low, high, lag=0.0, count=80):
    """Period samples of a ring whose frequency is a function of vp, on a ramp from low to high at 150 mV/ns,
    read lag volts behind vp as a ramp does."""
    means = np.linspace(low, high, count)
    sign = np.sign(high - low)
    return means, np.array([frequency(vp - lag * sign) for vp in means]), np.full(count, sign * 0.15e9)


def curved(vp):
    """A ring that runs 4 GHz at 0.35 V, rises 25 %/V there and flattens towards the top rail."""
    return 4.0e9 * (1 + 0.25 * (vp - 0.35) - 0.2 * (vp - 0.35) ** 2)


def ramp_legs(frequency, rest=0.35, low=-0.03, high=0.73, lag=0.0):
    return [ramp_samples(frequency, rest, high, lag), ramp_samples(frequency, high, low, lag),
            ramp_samples(frequency, low, rest, lag)]


def test_band_run_reads_the_fine_table_and_the_ramp():
    fine = [(4.08e9 - 1.9e6 * code, 0.348) for code in range(64)]
    runs = DoneRuns(fine + ramp_legs(curved))
    points = model_inputs.vp_points(VDD)
    found = model.band_run(runs, 48, 250e-12, points)()
    assert found["fine"][0][0] == pytest.approx(4.08e9) and found["fine"][63][0] == pytest.approx(4.08e9 - 63 * 1.9e6)
    assert found["vp_hz"][points.index(0.35)] == pytest.approx(4.0e9, rel=1e-4)
    assert found["vp_slope"][points.index(0.35)] == pytest.approx(1.0e9, rel=1e-3)
    assert len(found["vp_hz"]) == len(points)
    name, steps, measure = runs.submitted[0]
    assert name == "band48" and measure is ringfit.step_fits and len(steps) == 64 + 5
    assert steps[0][3] == 1e-9 * ring.START_NS["tt"]
    top, bottom = VDD + ringfit.RAMP_OVER, -ringfit.RAMP_OVER
    assert [step[2] for step in steps[64:]] == [(0.35, top), (top, top), (top, bottom), (bottom, bottom),
                                                (bottom, 0.35 + ringfit.RAMP_OVER)]


def test_hold_gain_is_the_slope_at_the_hold():
    value, slope = model.hold_gain(ramp_legs(curved), 0.45)
    assert value == pytest.approx(curved(0.45), rel=1e-4)
    assert slope == pytest.approx(4.0e9 * (0.25 - 0.4 * 0.1), rel=2e-3)


class BandRuns(model.Runs):
    """Runs that give each band setting a made-up frequency at once."""

    def __init__(self):
        super().__init__(SimpleNamespace(name="tt", crossed=lambda: False), (0.35, 6e3))
        self.submitted = []

    def ring(self, name, steps, measure=None):
        from concurrent.futures import Future
        self.submitted.append(name)
        future = Future()
        future.set_result([(5e9 - 1e7 * band - 1e6 * fine, 0.348) for band, fine, *_ in steps])
        return future


@pytest.mark.parametrize("count", [1, 2, 3])
def test_bands_split_into_the_runs_asked_for(count):
    with BandRuns() as runs:
        readings = runs.bands("coarse", model.COARSE_BANDS, lambda band: 250e-12, count)()
    assert runs.submitted == [f"coarse_{k + 1}" for k in range(count)]
    assert sorted(readings) == model.COARSE_BANDS
    assert readings[64] == [(pytest.approx(5e9 - 64e7), 0.348), (pytest.approx(5e9 - 64e7 - 63e6), 0.348)]
    assert model.frequencies(readings)[64] == [pytest.approx(5e9 - 64e7), pytest.approx(5e9 - 64e7 - 63e6)]


def test_searches_give_every_ratio_a_path():
    paths = model.searches(band_table())
    assert sorted(paths) == [12, 14, 16, 18]
    assert paths[12]["band"] > paths[14]["band"] > paths[16]["band"] > paths[18]["band"]
    assert all(path["path"][0] == 128 for path in paths.values())
