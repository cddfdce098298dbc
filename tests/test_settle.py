"""Settling run"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from slotune import lock_window, loop_start, ring, ringfit, settling  # noqa: E402
from slotune.waves import MeasureError  # noqa: E402

PERIOD = loop_start.REFERENCE_PERIOD
VDD = 0.7
TARGET = 4.0e9
LEAD = 1.93e-9


class FakeCorner:
    name, vdd = "tt", VDD

    def preamble(self):
        return '.include "header.spice"\n.include "cells.spice"\n.param cwire=0.15f'

    def crossed(self):
        return False


def band_frequencies(bands, boundary):
    """Frequencies at fine 32 that fall 0.9% a band, crossing the target between boundary and boundary + 1."""
    return {band: TARGET * (1 + 0.009 * (boundary + 0.5 - band)) for band in bands}


# Band search

def test_search_ends_on_the_last_fast_band():
    assert ringfit.search_end(band_frequencies(range(45, 52), 48), TARGET) == 48


def test_search_does_not_depend_on_the_probe_order():
    found = band_frequencies(range(45, 52), 46)
    assert ringfit.search_end(dict(reversed(list(found.items()))), TARGET) == 46


@pytest.mark.parametrize("boundary", [44, 51, 60])
def test_search_beyond_the_probed_bands_gives_none(boundary):
    assert ringfit.search_end(band_frequencies(range(45, 52), boundary), TARGET) is None


def test_search_refuses_gaps_and_reversals():
    with pytest.raises(MeasureError):
        ringfit.search_end(band_frequencies([45, 46, 48, 49], 46), TARGET)
    found = band_frequencies(range(45, 52), 48)
    found[47], found[48] = found[48], found[47]
    with pytest.raises(MeasureError):
        ringfit.search_end(found, TARGET)


def test_search_refuses_an_end_band():
    with pytest.raises(MeasureError):
        ringfit.search_end(band_frequencies(range(0, 5), 0), TARGET)


def test_next_guess_on_a_straight_period():
    # Period 200 ps + 1 ps a band reaches 250.4 ps at band 50.4
    found = {band: 1 / (200e-12 + 1e-12 * band) for band in (10, 13, 16)}
    assert ringfit.next_guess(found, 1 / 250.4e-12) == 50
    assert ringfit.next_guess(found, 1 / 229.6e-12) == 30


def test_rough_band_at_each_corner():

    # Band 0 and 255 periods of the rough table, less their quarter of margin
    first, last = (value / 1.25 for value in ring.ROUGH_PERIOD_NS["tt"])
    expected = round((0.25 - first) / (last - first) * 255)
    assert ringfit.rough_band("tt", TARGET) == expected
    assert ringfit.rough_band("ss", TARGET) < ringfit.rough_band("tt", TARGET) < ringfit.rough_band("ff", TARGET)


def test_probe_steps_wait_for_start_up_then_for_each_band():
    steps = ringfit.probe_steps([47, 48], 48, FakeCorner())
    assert [(band, fine, vp) for band, fine, vp, *_ in steps] == [(47, 32, None), (48, 32, None), (48, 0, None),
                                                                  (48, 63, None)]
    settles = [step[3] for step in steps]
    assert settles[0] == pytest.approx(1e-9 * ring.START_NS["tt"])
    assert settles[1] == pytest.approx(ring.settling(47, 48))
    assert settles[2] == settles[3] == pytest.approx(ring.FINE_SETTLE)


def test_fit_deck_steps_codes_and_vp_at_the_loop_step():
    steps = [(48, 32, None, 4e-9, 1e-9), (48, 33, None, 0.3e-9, 1e-9)]
    steps += ringfit.ramp_legs(48, 33, 0.35, 0.27, 0.43, 0.2e-9, rate=0.1e9)
    text, starts = ringfit.ring_deck(FakeCorner(), steps, 0.35, (0.35, 6e3), loop_start.ps(loop_start.MAX_STEP))
    assert list(np.round(np.asarray(starts) * 1e12)) == [0, 5000, 6300, 7300, 8300, 9900, 10900, 12500]
    assert f".tran 1p {{stop}} 0 {loop_start.ps(loop_start.MAX_STEP)} uic" in text
    assert ".param stop=12500p" in text
    # Code 32 to 33 turns on the first single cell, and from 6.3 ns the current into vp ramps 80 mV/ns, with the
    # lead of 100 fF
    line = next(line for line in text.split("\n") if line.startswith("vs0 "))
    assert "5.0000e-09 0" in line and "5.0200e-09 0.7" in line
    current = next(line for line in text.split("\n") if line.startswith("ivp "))
    assert "6.3000e-09 0 6.3200e-09 8e-06 7.3000e-09 2.13333e-05" in current
    assert "xfilter vp vdd 0 prop_filter" in text


# Fine table and varactor

def test_lock_code_between_measured_codes():
    codes = list(range(36, 44))
    hz = [4.004e9 - 1.0e6 * k for k in range(8)]
    assert ringfit.lock_code(codes, hz, TARGET) == pytest.approx(40.0)
    assert ringfit.lock_code(codes, hz, 4.0015e9) == pytest.approx(38.5)


@pytest.mark.parametrize("hz", [
    [4.010e9 - 1.0e6 * k for k in range(8)],
    [3.999e9 - 1.0e6 * k for k in range(8)],
    [3.996e9 + 1.0e6 * k for k in range(8)],
    [4.002e9, 3.999e9, 4.001e9, 3.998e9, 3.997e9, 3.996e9, 3.995e9, 3.994e9],
])
def test_lock_code_refuses_a_missing_reversed_or_repeated_crossing(hz):
    with pytest.raises(MeasureError):
        ringfit.lock_code(list(range(36, 44)), hz, TARGET)


def test_lock_code_refuses_codes_that_skip():
    with pytest.raises(MeasureError):
        ringfit.lock_code([36, 37, 39], [4.002e9, 4.001e9, 3.999e9], TARGET)


# Tables of the model ring

def table_rows(text):
    lines = [line for line in text.split("\n") if line and not line.startswith("*")]
    assert lines[0] == "64" and lines[1] == "256"
    assert lines[2].split() == [str(code) for code in range(64)]
    assert lines[3].split() == [str(band) for band in range(256)]
    return np.array([[float(word) for word in line.split()] for line in lines[4:]])


def test_period_table_holds_the_measured_codes_in_every_band():
    codes = [30, 31, 32, 33]
    hz = [1e9 / 0.2490, 1e9 / 0.2492, 1e9 / 0.2495, 1e9 / 0.2496]
    files = settling.table_files({"band": 48, "codes": codes, "hz": hz, "gain": 0.2, "vp0": 0.35}, "tt")
    rows = table_rows(files["ring_period.tbl"])
    assert rows.shape == (256, 64)
    assert np.allclose(rows[:, 30:34], [0.2490, 0.2492, 0.2495, 0.2496])
    assert np.allclose(rows[0], rows[255])


def test_period_table_continues_at_the_mean_step():
    codes = [30, 31, 32, 33]
    hz = [1e9 / 0.2490, 1e9 / 0.2492, 1e9 / 0.2495, 1e9 / 0.2496]
    row = table_rows(settling.table_files({"band": 48, "codes": codes, "hz": hz, "gain": 0.2, "vp0": 0.35}, "tt")["ring_period.tbl"])[7]
    assert row[29] == pytest.approx(0.2488)
    assert row[0] == pytest.approx(0.2490 - 30 * 0.0002)
    assert row[63] == pytest.approx(0.2496 + 30 * 0.0002)


def vp_share(text, vp, band):
    """The share that a ring_vp.tbl gives at vp in a band, interpolated along vp as the table model does."""
    lines = [line for line in text.split("\n") if line and not line.startswith("*")]
    points = np.array([float(word) for word in lines[2].split()])
    bands = [float(word) for word in lines[3].split()]
    assert lines[0] == str(len(points)) and lines[1] == str(len(bands)) == "257"
    rows = np.array([[float(word) for word in line.split()] for line in lines[4:]])
    assert rows.shape == (257, len(points))
    return float(np.interp(vp, points, rows[bands.index(band)]))


def test_vp_table_is_one_at_the_fitted_vp_and_rises_at_the_fitted_gain():
    fitted = {"band": 48, "codes": [1, 2], "hz": [4.01e9, 4.0e9], "gain": 0.2186, "vp0": 0.35}
    text = settling.table_files(fitted, "tt")["ring_vp.tbl"]
    for band in (0, 48, 255):
        assert vp_share(text, 0.35, band) == pytest.approx(1.0)
        assert vp_share(text, 0.45, band) == pytest.approx(1.02186)
        assert vp_share(text, 0.25, band) == pytest.approx(0.97814)


def test_vp_table_follows_a_negative_gain():
    fitted = {"band": 48, "codes": [1, 2], "hz": [4.01e9, 4.0e9], "gain": -0.1, "vp0": 0.30}
    text = settling.table_files(fitted, "tt")["ring_vp.tbl"]
    assert vp_share(text, 0.40, 48) == pytest.approx(0.99)


# Deck

def test_deck_fills_every_placeholder(tmp_path):
    fitted = {"band": 48, "vp0": 0.3485, "c_varactor": 125.9e-15}
    stop = loop_start.FIRST_EDGE + 20 * PERIOD
    text = settling.deck(FakeCorner(), tmp_path, fitted, 36, 1.93e-9, stop)
    assert "{" not in "".join(line for line in text.split("\n") if "{" in line and "}" not in line)
    assert ".param band=48 fine=36 pump_code=6 ratio_code=2" in text
    assert "vp0=" not in text
    assert f"simulation=\"{tmp_path / 'slotune_cosim.so'}\"" in text
    assert "echo SYNC" in text and "agear [marker_d] [gear] logic_out" in text
    assert "stop when time > 39500.0p" in text and "alter @vwindow_fall[pulse]" in text and "\nresume\n" in text
    assert "cvaractor vp 0 1.259e-13" in text
    assert "nlimit window step_limit" in text
    assert "vref_late ref_src ref_early pulse(" in text and "vwindow_fall window window_rise pulse(" in text


@pytest.mark.parametrize("name, inside", [("tt", 2e-12), ("ss", 4e-12), ("ff", 2e-12)])
def test_steps_in_the_windows_by_corner_and_ten_ps_between(tmp_path, name, inside):
    class Corner(FakeCorner):
        pass

    Corner.name = name
    fitted = {"band": 141, "vp0": 0.3654, "c_varactor": 170e-15}
    text = settling.deck(Corner(), tmp_path, fitted, 37, 1.93e-9, loop_start.FIRST_EDGE + 20 * PERIOD)
    assert "tran 1p 81000.0p 0 10.0p uic" in text
    assert f".model step_limit step_limit inside={inside:g} outside=1e-11" in text
    assert f".model latch_limit step_limit inside={inside:g} outside=1e-11" in text


@pytest.mark.parametrize("codes, hz, preset, lead", [
    ([36, 37, 38], [4.01e9, 4.0e9, 3.99e9], 37, 2e-9 - 70e-12),
    ([36, 37, 38], [4.01e9, 4.0e9, 3.99e9], 36, 8 / 4.01e9 - 70e-12),
])
def test_start_lead_is_half_the_ratio_in_ring_periods_less_the_target(codes, hz, preset, lead):
    assert settling.start_lead({"codes": codes, "hz": hz}, preset) == pytest.approx(lead, abs=1e-16)


# Records of a run

def edge_wave(time, rises, falls, vdd=VDD, ramp=10e-12):
    """A signal that rises at each rise time and falls at each fall time, with linear edges."""
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / ramp + 0.5, 0, 1)
    for fall in falls:
        value -= np.clip((time - fall) / ramp + 0.5, 0, 1)
    return value * vdd


def run_record(errors, closing=9, fine=None, band=48, glitch=False, geared_from=0):
    """A record of a run: reference edges every period from 1 ns, restart falling and enable rising just after
    the closing edge, and a feedback edge at each compared reference edge plus its error."""
    count = closing + 1 + len(errors) + 1
    time = np.arange(0, 1e-9 + count * PERIOD, 2e-12)
    rises = 1e-9 + PERIOD * np.arange(count)
    release = rises[closing] + 60e-12
    compared = rises[closing + 1:closing + 1 + len(errors)]
    feedback = compared + np.asarray(errors)
    table = {"time": time,
             "ref_clk": edge_wave(time, rises, rises + PERIOD / 2),
             "restart": edge_wave(time, [0.0], [release]) if not glitch else
             edge_wave(time, [30e-12, 90e-12], [60e-12, release]),
             "enable": edge_wave(time, [release], []),
             "fb": edge_wave(time, [0.0, *feedback], [feedback[0] - 2e-9, *(feedback + 2e-9)]),
             "gear": edge_wave(time, [compared[geared_from] - PERIOD / 2], [])}
    codes = fine if fine is not None else [36] * len(time)
    for bit in range(6):
        table[f"fine{bit}"] = VDD * ((np.asarray(codes) >> bit) & 1)
    for bit in range(8):
        table[f"band{bit}"] = np.full(len(time), VDD * ((band >> bit) & 1))
    placed = {"place_arrival": rises[closing], "place_fall": feedback[0] - 2e-9, "place": feedback[0] - 2e-9 + LEAD}
    return table, rises[-1] + PERIOD / 2, placed


def test_measure_known_errors_and_codes():
    errors = [70e-12] + [5e-12] * 24 + [-2e-12] * 20
    table, stop, placed = run_record(errors)
    result = settling.measure(table, VDD, stop, placed, LEAD)
    assert result["start"] == pytest.approx(70e-12, abs=0.1e-12)
    assert result["errors"][-20:] == pytest.approx([-2e-12] * 20, abs=0.1e-12)
    assert len(result["errors"]) == len(errors)
    assert set(result["fine"]) == {36} and set(result["band"]) == {48}


def test_measure_keeps_the_sign_of_an_early_feedback_edge():
    table, stop, placed = run_record([-70e-12] + [-8e-12] * 44)
    result = settling.measure(table, VDD, stop, placed, LEAD)
    assert result["start"] == pytest.approx(-70e-12, abs=0.1e-12)
    assert result["errors"][-1] == pytest.approx(-8e-12, abs=0.1e-12)


def test_measure_reads_the_fine_code_a_quarter_period_after_each_edge():
    table, stop, placed = run_record([60e-12] * 30)
    codes = np.where(table["time"] < 1e-9 + 20 * PERIOD, 33, 37)
    table, stop, placed = run_record([60e-12] * 30, fine=codes)
    fine = settling.measure(table, VDD, stop, placed, LEAD)["fine"]
    assert list(fine[:10]) == [33] * 10 and list(fine[-5:]) == [37] * 5


def test_measure_fails_without_a_feedback_edge_at_the_start_or_in_the_window():
    with pytest.raises(MeasureError):
        table, stop, placed = run_record([3e-9] + [0.0] * 30)
        settling.measure(table, VDD, stop, placed, LEAD)
    table, stop, placed = run_record([60e-12] + [0.0] * 30)
    table["fb"] = np.where(table["time"] > stop - 5 * PERIOD, 0.0, table["fb"])
    result = settling.measure(table, VDD, stop, placed, LEAD)
    assert np.isnan(result["errors"][-1]) and not np.isnan(result["errors"][-6])
    found = lock_window.reading(result["errors"], result["fine"], result["geared"])
    assert found["figure"] == np.inf and not found["settled"]


def test_start_up_glitches_are_skipped():
    table, stop, placed = run_record([70e-12] * 30, glitch=True)
    with pytest.raises(MeasureError):
        settling.measure(table, VDD, stop, placed, LEAD)
    assert settling.measure(settling.after_start(table), VDD, stop, placed, LEAD)["start"] == pytest.approx(70e-12, abs=0.1e-12)


def test_after_start_refuses_a_record_that_ends_first():
    with pytest.raises(MeasureError):
        settling.after_start({"time": np.array([0.0, 0.1e-9]), "fb": np.array([0.0, 0.0])})


def test_code_at_reads_lsb_first():
    time = np.array([0.0, 1e-9])
    table = {"time": time, "fine0": np.full(2, VDD), "fine1": np.zeros(2), "fine2": np.full(2, VDD),
             "fine3": np.zeros(2), "fine4": np.zeros(2), "fine5": np.full(2, VDD)}
    assert list(settling.code_at(table, "fine", 6, np.array([0.5e-9]), VDD)) == [37]


# Checks of a run

def fitted_codes():
    return {"band": 48, "codes": list(range(30, 49))}


def test_check_passes_a_run_on_the_fitted_codes():
    settling.check_codes({"band": np.array([48] * 5), "fine": np.array([36, 38, 41, 40, 40]), "start": 70e-12},
                       fitted_codes())


@pytest.mark.parametrize("result", [
    {"band": np.array([48, 48, 49]), "fine": np.array([36, 38, 41]), "start": 70e-12},
    {"band": np.array([48, 48, 48]), "fine": np.array([36, 29, 41]), "start": 70e-12},
    {"band": np.array([48, 48, 48]), "fine": np.array([36, 49, 41]), "start": 70e-12},
    {"band": np.array([48, 48, 48]), "fine": np.array([36, 38, 41]), "start": 45e-12},
    {"band": np.array([48, 48, 48]), "fine": np.array([36, 38, 41]), "start": -45e-12},
    {"band": np.array([48, 48, 48]), "fine": np.array([36, 38, 41]), "start": -70e-12},
    {"band": np.array([48, 48, 48]), "fine": np.array([36, 38, 41]), "start": 85e-12},
])
def test_check_fails_off_band_off_table_or_a_start_outside_its_window(result):
    with pytest.raises(MeasureError):
        settling.check_codes(result, fitted_codes())
