"""Detector bench measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import detector  # noqa: E402
from slotune import ringfit  # noqa: E402
from slotune.ngspice import SimulationError  # noqa: E402
from slotune.waves import MeasureError, read_table  # noqa: E402

PERIOD = detector.REFERENCE_PERIOD
CASES = ROOT / "tests" / "cases"


def square_ripple(times, amplitude):
    """A sine ripple at the reference rate on a 0.35 V mean."""
    return 0.35 + amplitude * np.sin(2 * np.pi * times / PERIOD + 0.3)


# Static phase

def test_static_phase_is_late_positive():
    print("static phase: feedback 3 ps late on average")
    reference = 1e-9 + PERIOD * np.arange(8)
    feedback = reference + np.array([2, 4, 2, 4, 2, 4, 2, 4]) * 1e-12
    assert detector.static_phase(reference, feedback) == pytest.approx(3e-12, abs=1e-15)
    assert detector.static_phase(feedback, reference) == pytest.approx(-3e-12, abs=1e-15)


def test_static_phase_missing_feedback_fails():
    print("static phase: a reference edge without its feedback edge")
    reference = 1e-9 + PERIOD * np.arange(4)
    with pytest.raises(MeasureError):
        detector.static_phase(reference, reference[:2] + 1e-12)
    with pytest.raises(MeasureError):
        detector.static_phase(reference, [])


# Window of whole cycles

def test_measured_window_takes_the_last_cycles():
    print("window: the last three whole cycles before the end")
    reference = 1e-9 + PERIOD * np.arange(10)
    edges, start, stop = detector.measured_window(reference, reference[-1] + PERIOD / 4, 3)
    assert list(edges) == pytest.approx(list(reference[-4:-1]))
    assert start == pytest.approx(reference[-4] - PERIOD / 2)
    assert stop - start == pytest.approx(3 * PERIOD)


def test_measured_window_too_short_fails():
    print("window: fewer edges than cycles, and edges not a period apart")
    with pytest.raises(MeasureError):
        detector.measured_window(1e-9 + PERIOD * np.arange(3), 20e-9, 5)
    with pytest.raises(MeasureError):
        detector.measured_window(np.array([1e-9, 5e-9, 8e-9, 13e-9]), 20e-9, 3)


# Ripple and spur

def test_fundamental_known_amplitude():
    print("ripple: 5 mV sine at 250 MHz on a mean, with a 750 MHz harmonic beside it")
    times = np.linspace(0, 8 * PERIOD, 8001)
    wave = square_ripple(times, 5e-3) + 2e-3 * np.sin(6 * np.pi * times / PERIOD)
    assert detector.fundamental(times, wave, 2 * PERIOD, 6 * PERIOD, 1 / PERIOD) == pytest.approx(5e-3, rel=1e-3)


def test_fundamental_of_pulse_train():
    print("ripple: narrow 1 ps pulses of area A a period give 2*A/T at the fundamental")
    times = np.linspace(0, 4 * PERIOD, 400001)
    area = 1e-12 * 0.1
    wave = np.where((times % PERIOD) < 1e-12, 0.1, 0.0)
    assert detector.fundamental(times, wave, 0.0, 4 * PERIOD, 1 / PERIOD) == pytest.approx(
        2 * area / PERIOD, rel=0.02)


def test_fundamental_needs_whole_periods():
    print("ripple: a window of 2.5 periods fails")
    times = np.linspace(0, 4 * PERIOD, 401)
    with pytest.raises(MeasureError):
        detector.fundamental(times, square_ripple(times, 1e-3), 0.0, 2.5 * PERIOD, 1 / PERIOD)


def test_spur_narrowband_fm():
    print("spur: 1 GHz/V and 1 mV at 250 MHz give 20*log10(0.002)")
    assert detector.spur_dbc(1e9, 1e-3, 250e6) == pytest.approx(20 * math.log10(0.002), abs=1e-9)
    assert detector.spur_dbc(1e9, 2e-3, 250e6) - detector.spur_dbc(1e9, 1e-3, 250e6) == pytest.approx(
        20 * math.log10(2), abs=1e-9)


def test_spur_without_ripple_fails():
    print("spur: zero ripple or negative gain")
    with pytest.raises(MeasureError):
        detector.spur_dbc(1e9, 0.0, 250e6)
    with pytest.raises(MeasureError):
        detector.spur_dbc(-1e9, 1e-3, 250e6)


# Mean and charge

def test_mean_value_of_uneven_samples():
    print("mean: a ramp from 0.3 to 0.4 V on uneven time points")
    times = np.sort(np.concatenate([np.linspace(0, 1e-9, 11), [0.123e-9, 0.777e-9]]))
    assert detector.mean_value(times, 0.3 + 0.1 * times / 1e-9, 0.0, 1e-9) == pytest.approx(0.35, abs=1e-9)


def test_charge_per_cycle_sign_and_size():
    print("charge: a 100 uA pulse of 30 ps every cycle is +3 fC a cycle, and a sink is negative")
    times = np.linspace(0, 4 * PERIOD, 160001)
    pulse = np.where((times % PERIOD) < 30e-12, 100e-6, 0.0)
    assert detector.charge_per_cycle(times, pulse, 0.0, 4 * PERIOD) == pytest.approx(3e-15, rel=0.01)
    assert detector.charge_per_cycle(times, -pulse, 0.0, 4 * PERIOD) == pytest.approx(-3e-15, rel=0.01)


def test_charge_outside_the_record_fails():
    print("charge: a window past the record, and a window of part of a period")
    times = np.linspace(0, 2 * PERIOD, 101)
    with pytest.raises(MeasureError):
        detector.charge_per_cycle(times, np.zeros(101), 0.0, 3 * PERIOD)
    with pytest.raises(MeasureError):
        detector.charge_per_cycle(times, np.zeros(101), 0.0, 1.5 * PERIOD)


def test_garbled_wave_fails():
    print("mean: a wave with a value that is not finite, and one of unequal length")
    times = np.linspace(0, PERIOD, 11)
    wave = np.full(11, 0.35)
    wave[4] = np.nan
    with pytest.raises(MeasureError):
        detector.mean_value(times, wave, 0.0, PERIOD)
    with pytest.raises(MeasureError):
        detector.mean_value(times, wave[:5], 0.0, PERIOD)


# Decisions

def test_early_share_reads_after_the_falling_edge():
    print("decisions: early high in the second half of cycles 0 and 2 only")
    reference = 1e-9 + PERIOD * np.arange(4)
    times = np.linspace(0, 1e-9 + 5 * PERIOD, 20001)
    early = np.zeros_like(times)
    for edge in reference[[0, 2]]:
        early[(times > edge + PERIOD / 2) & (times < edge + 1.5 * PERIOD)] = 0.7
    assert detector.early_share(times, early, reference, 0.7) == pytest.approx(0.5)


def test_early_share_past_the_record_fails():
    print("decisions: a decision read after the record ends")
    times = np.linspace(0, 2 * PERIOD, 101)
    with pytest.raises(MeasureError):
        detector.early_share(times, np.zeros(101), [1.8 * PERIOD], 0.7)


# Fine codes from vp

def test_code_offset_sign_and_size():
    print("codes: vp 4.4 mV low at 22 %/V and 476 ppm an LSB is about 2 codes down")
    assert detector.code_offset(-4.4e-3, 0.22, 476e-6) == pytest.approx(-2.034, abs=1e-3)
    assert detector.code_offset(4.4e-3, 0.22, 476e-6) == pytest.approx(2.034, abs=1e-3)
    with pytest.raises(MeasureError):
        detector.code_offset(1e-3, 0.22, 0.0)


# Worst seed

def test_worst_spur_in_both_orders():
    print("worst: the highest spur wins, whichever seed comes first")
    first = {1: {"spur_dbc": -40.0}, 2: {"spur_dbc": -35.0}}
    second = {1: {"spur_dbc": -35.0}, 2: {"spur_dbc": -40.0}}
    assert detector.worst(first, "spur_dbc") == (2, -35.0)
    assert detector.worst(second, "spur_dbc") == (1, -35.0)


def test_worst_phase_by_magnitude_in_both_orders():
    print("worst: the largest magnitude of static phase wins, negative included")
    first = {3: {"static_phase": 4e-12}, 5: {"static_phase": -6e-12}}
    second = {3: {"static_phase": -6e-12}, 5: {"static_phase": 4e-12}}
    assert detector.worst(first, "static_phase", largest_magnitude=True) == (5, -6e-12)
    assert detector.worst(second, "static_phase", largest_magnitude=True) == (3, -6e-12)


def test_worst_of_nothing_fails():
    print("worst: no seeds")
    with pytest.raises(MeasureError):
        detector.worst({}, "spur_dbc")


# Whole record

def test_measure_known_record():
    print("record: feedback 5 ps late, 2 mV of ripple, dithering decisions, +2 fC a cycle")
    vdd, stop = 0.7, 1e-9 + 10 * PERIOD
    times = np.linspace(0, stop, 380001)
    reference = 1e-9 + PERIOD * np.arange(10)
    feedback = reference + 5e-12

    def clock(edges):
        phase = (times[:, None] - edges[None, :])
        return vdd * np.clip(np.max((phase >= 0) & (phase < PERIOD / 2), axis=1), 0, 1).astype(float)

    early = np.where(((times - 1e-9 + PERIOD / 2) // PERIOD) % 2 == 1, vdd, 0.0)
    current = np.where(((times - 1e-9) % PERIOD) < 20e-12, 100e-6, 0.0)
    table = {"time": times, "ref_clk": clock(reference), "fb": clock(feedback), "vp": square_ripple(times, 2e-3),
             "early": early, "i(vsense)": current}
    found = detector.measure(table, vdd, stop, 1e9)
    assert found["static_phase"] == pytest.approx(5e-12, abs=0.05e-12)
    assert found["ripple"] == pytest.approx(2e-3, rel=0.01)
    assert found["spur_dbc"] == pytest.approx(20 * math.log10(1e9 * 2e-3 / 500e6), abs=0.1)
    assert found["vp_mean"] == pytest.approx(0.35, abs=1e-5)
    assert found["charge"] == pytest.approx(2e-15, rel=0.02)
    assert 0.3 < found["early_share"] < 0.7


def test_measure_out_of_lock_fails():
    print("record: the sampler decides early on every edge")
    vdd, stop = 0.7, 1e-9 + 10 * PERIOD
    times = np.linspace(0, stop, 38001)
    wave = np.where(((times - 1e-9) % PERIOD) < PERIOD / 2, vdd, 0.0)
    table = {"time": times, "ref_clk": wave, "fb": wave, "vp": square_ripple(times, 1e-3),
             "early": np.full_like(times, vdd), "i(vsense)": np.zeros_like(times)}
    with pytest.raises(MeasureError):
        detector.measure(table, vdd, stop, 1e9)


def test_garbled_record_fails():
    print("record: a truncated waveform file")
    with pytest.raises(MeasureError):
        read_table(CASES / "detector_truncated.txt", ["ref_clk", "fb", "vp", "early", "lag", "i(vsense)"])


# Deck

def test_decision_source_halves_then_dithers():
    print("deck: no step before the first decision, then 8 and 4 ps, then the dither of 1.9 ps")
    text = detector.decision_source(1.9e-12)
    levels = [float(word) for word in text.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert levels[0] == 0 and levels[-1] == pytest.approx(1.9)
    assert sorted(set(levels), reverse=True) == [8, 4, 1.9, 0]


def test_decision_steps_change_at_falling_edges():
    print("deck: each step takes over at the falling edge of its decision's reference edge")
    text = detector.decision_source(2e-12)
    pairs = text.split("pwl(")[1].rstrip(")").split()
    times = [float(word.rstrip("p")) * 1e-12 for word in pairs[::2]]
    changes = times[2::2]
    expected = [detector.FIRST_EDGE + (k + 0.5) * PERIOD for k in range(len(detector.ACQUIRE_STEPS) + 1)]
    assert changes == pytest.approx(expected, abs=1e-15)


def test_dither_is_one_lsb_over_a_period():
    print("dither: 476 ppm over 4 ns is 1.904 ps, and a garbled LSB fails")
    assert detector.dither_step(476e-6) == pytest.approx(1.904e-12, rel=1e-9)
    assert detector.dither_step(238e-6) == pytest.approx(0.952e-12, rel=1e-9)
    for lsb in (0.0, -476e-6, 0.476, math.nan):
        with pytest.raises(MeasureError):
            detector.dither_step(lsb)


def test_stop_time_reads_the_last_decision():
    print("run: the last measured edge's decision is read before the run ends")
    stop = detector.stop_time()
    last = detector.FIRST_EDGE + (len(detector.ACQUIRE_STEPS) + detector.SETTLE_CYCLES +
                                  detector.MEASURED_CYCLES - 1) * PERIOD
    assert last + 3 * PERIOD / 4 < stop < last + PERIOD
    reference = detector.FIRST_EDGE + 15e-12 + PERIOD * np.arange(20)
    edges, _, _ = detector.measured_window(reference[reference < stop], stop, detector.MEASURED_CYCLES)
    assert edges[-1] == pytest.approx(last + 15e-12)


# Ring

def test_fine_lsb_of_a_known_table():
    print("ring: 19 codes falling 1.904 MHz a code at 4 GHz are 476 ppm")
    codes = list(range(30, 49))
    hz = [4.02e9 - 1.904e6 * k for k in range(19)]
    assert detector.fine_lsb(codes, hz) == pytest.approx(476e-6, rel=1e-9)
    assert detector.fine_lsb(codes[:10], hz[:10]) == pytest.approx(476e-6, rel=1e-9)


def test_fine_lsb_garbled_table_fails():
    print("ring: a table that speeds up, skips a code, is short, or holds a value that is not finite")
    with pytest.raises(MeasureError):
        detector.fine_lsb([30, 31, 32], [3.99e9, 4.0e9, 4.01e9])
    with pytest.raises(MeasureError):
        detector.fine_lsb([30, 32, 33], [4.01e9, 4.0e9, 3.99e9])
    with pytest.raises(MeasureError):
        detector.fine_lsb([30], [4.0e9])
    with pytest.raises(MeasureError):
        detector.fine_lsb([30, 31, 32], [4.01e9, math.nan, 3.99e9])
    with pytest.raises(MeasureError):
        detector.fine_lsb([30, 31, 32], [4.01e9, 4.0e9])


def test_vp_inside_the_gain_span():
    print("ring: vp 49 mV from vp0 passes, 51 mV either way fails")
    assert ringfit.RAMP_REACH == pytest.approx(0.05)
    assert detector.within_gain_span(0.35 + 0.049, 0.35) == pytest.approx(0.399)
    assert detector.within_gain_span(0.35 - 0.049, 0.35) == pytest.approx(0.301)
    for vp in (0.35 + 0.051, 0.35 - 0.051, math.nan):
        with pytest.raises(MeasureError):
            detector.within_gain_span(vp, 0.35)


def test_seed_and_pump_settings(monkeypatch):
    print("settings: the default seeds, a list, and garbled lists and pump codes")
    monkeypatch.delenv("SLOTUNE_DETECTOR_SEEDS", raising=False)
    monkeypatch.delenv("SLOTUNE_DETECTOR_PUMP", raising=False)
    assert detector.seed_choice() == tuple(range(1, 9))
    assert detector.pump_choice(48) == 6
    monkeypatch.setenv("SLOTUNE_DETECTOR_SEEDS", "0, 3")
    assert detector.seed_choice() == (0, 3)
    monkeypatch.setenv("SLOTUNE_DETECTOR_PUMP", "7")
    assert detector.pump_choice(48) == 7
    for text in ("", "1,1", "a", "-1"):
        monkeypatch.setenv("SLOTUNE_DETECTOR_SEEDS", text)
        with pytest.raises(SimulationError):
            detector.seed_choice()
    for text in ("0", "16", "x"):
        monkeypatch.setenv("SLOTUNE_DETECTOR_PUMP", text)
        with pytest.raises(SimulationError):
            detector.pump_choice(48)


def test_window_source_repeats_every_period():
    print("deck: the window source repeats from a point it holds")
    text = detector.window_source(4e-12)
    pairs = text.split("pwl(")[1].split(")")[0].split()
    times = [float(word.rstrip("p")) for word in pairs[::2]]
    repeat = float(text.split("r=")[1].split("p")[0])
    assert repeat in times
    assert times[-1] - repeat == pytest.approx(PERIOD * 1e12)


def window_levels(text, source="vwindow"):
    """Times in s and levels of one of the step limits' sources."""
    line = next(line for line in text.split("\n") if line.startswith(source + " "))
    pairs = line.split("pwl(")[1].split(")")[0].split()
    return [float(word.rstrip("p")) * 1e-12 for word in pairs[::2]], [float(word) for word in pairs[1::2]]


def test_window_source_covers_start_up_and_edges():
    print("deck: short steps after the supply and enable rise and around both reference edges, long between")
    times, levels = window_levels(detector.window_source(2e-12))
    first = detector.FIRST_EDGE
    inside = [50e-12, first - 1e-9 + 10e-12, first - 20e-12, first + 200e-12, first + PERIOD / 2 + 100e-12]
    outside = [500e-12, first - 500e-12, first + 500e-12, first + PERIOD / 2 - 100e-12, first + PERIOD / 2 + 500e-12]
    assert all(np.interp(time, times, levels) == 1 for time in inside)
    assert all(np.interp(time, times, levels) == 0 for time in outside)


def test_settle_window_follows_each_rising_window():
    print("deck: 10 ps steps from the end of each rising window to 1 ns after its edge, 20 ps beyond")
    text = detector.window_source(2e-12)
    times, levels = window_levels(text, "vsettle")
    first = detector.FIRST_EDGE
    assert "settle_limit step_limit inside=1e-11 outside=2e-11" in text
    assert all(np.interp(time, times, levels) == 1 for time in (first + 350e-12, first + 900e-12))
    assert all(np.interp(time, times, levels) == 0 for time in (first + 100e-12, first + 1.2e-9, first - 500e-12))
    repeat = float(text.split("vsettle")[1].split("r=")[1].split("p")[0])
    assert repeat in [time * 1e12 for time in times] and times[-1] * 1e12 - repeat == pytest.approx(PERIOD * 1e12)


def test_settle_window_into_the_falling_edge_fails(monkeypatch):
    print("deck: a settling window that runs into the falling edge's window")
    monkeypatch.setattr(detector, "SETTLE_WINDOW", 1.99e-9)
    with pytest.raises(ValueError):
        detector.window_source(2e-12)


def test_window_source_overlapping_start_up_fails():
    print("deck: a first edge so early that the enable's window starts before zero")
    with pytest.raises(ValueError):
        detector.window_source(2e-12, first_edge=1.05e-9)


def latch_window(text, ld, lb, vdd=0.7):
    """The step limit's window from the latch alone, with the deck's expression evaluated in Python."""
    line = next(line for line in text.split("\n") if line.startswith("blatch"))
    expression = line.split("v=", 1)[1]
    for name, value in (("v(xsampler.ld)", ld), ("v(xsampler.lb)", lb), ("vdd", vdd)):
        expression = expression.replace(name, repr(value))
    return eval(expression, {"min": min, "max": max})


def test_latch_holds_the_window_while_it_regenerates():
    print("deck: window raised with both latch nodes between the rails, low when precharged or decided")
    text = detector.window_source(2e-12)
    assert "nlimit window step_limit" in text and "nlatch latch latch_limit" in text
    assert "latch_limit step_limit inside=4e-12 outside=2e-11" in text
    assert latch_window(text, 0.56, 0.33) == pytest.approx(1)
    assert latch_window(text, 0.33, 0.56) == pytest.approx(1)
    assert latch_window(text, 0.7, 0.7) == pytest.approx(0)
    assert latch_window(text, 0.0, 0.7) == pytest.approx(0)
    assert latch_window(text, 0.7, 0.0) == pytest.approx(0)
    assert latch_window(text, 0.0525, 0.4) == pytest.approx(0.5)
    assert latch_window(text, 0.4, 0.6475) == pytest.approx(0.5)


class StandIn:
    """A corner with the fields that the deck reads."""
    name = "tt"
    netlist = "/cells.spice"
    vdd = 0.7
    cscale = 1.0

    def preamble(self):
        return '.include "/header.spice"\n.include "/cells.spice"\n.param cwire=0.15f'

    def pick(self, table, safest):
        return table[self.name]


def test_deck_takes_the_fitted_ring():
    print("deck: the fitted gain, varactors and dither, the pump code and the seed's netlist")
    ring = {"gain": 0.2186, "c_varactor": 123.9e-15, "lsb": 476e-6}
    text = detector.deck(StandIn(), "/seed3/netlist.spice", "detector.txt", ring, 7)
    assert "reltol=1e-4" in detector.tighter(text)
    assert ".param ring_gain=0.2186 " in text and "pump_code=7" in text
    assert "cvaractor vp 0 123.9f" in text
    assert ".include \"/seed3/netlist.spice\"" in text and ".include \"/cells.spice\"" not in text
    decisions = next(line for line in text.split("\n") if line.startswith("vdecision"))
    assert decisions.rstrip(")").split()[-1] == "1.904"
    assert "{" + "C_VARACTOR" + "}" not in text
    assert "enable_rise={first_edge-1000.0p}" in text


def test_prepare_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError):
        detector.prepare(tmp_path / "run")


def test_prepare_loads_the_kit_and_the_step_limit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = detector.prepare(tmp_path / "run")
    lines = text.splitlines()
    assert lines[:3] == ["set num_threads=1", "set ng_nomodcheck", "osdi /kit/asap7/models/osdi/bsimcmg.osdi"]
    assert lines[3] == f"osdi {tmp_path / 'run' / 'step_limit.osdi'}"
    assert (tmp_path / "run" / "step_limit.osdi").is_file()


def test_tighter_deck_sets_reltol_once():
    text = "* deck\n.options method=trap rshunt=1e10\nvdd vdd 0 0.7\n"
    assert detector.tighter(text) == "* deck\n.options method=trap rshunt=1e10 reltol=1e-4\nvdd vdd 0 0.7\n"
    with pytest.raises(SimulationError, match="no options line"):
        detector.tighter("* deck\nvdd vdd 0 0.7\n")
