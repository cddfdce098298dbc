"""Ten-cycle run"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from slotune import loop_start, ten_cycles  # noqa: E402
from slotune.waves import MeasureError  # noqa: E402

PERIOD = loop_start.REFERENCE_PERIOD
RING = PERIOD / loop_start.RATIO
VDD = 0.7
LEAD = 1.93e-9


def edges_wave(time, rises, high, edge=10e-12):
    """A clock through VDD/2 at each rise, high for the given time."""
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - high) / edge + 0.5, 0, 1)
    return VDD * value


def step(time, at, rising):
    up = VDD * np.clip((time - at) / 20e-12 + 0.5, 0, 1)
    return up if rising else VDD - up


def record(errors, codes=None, early_high=False, pulse=(300e-6, 70e-12), dropped=None):
    """A record of a preset relock and its compared cycles: feedback edges that trail the compared reference
    edges by the errors, a ring of RATIO edges a cycle (less one where dropped names a cycle), the pump's
    current as one pulse after the first compared edge, the sampler's first decision, passed on the falling
    edge after it with the opposite level before, and the fine code of each cycle; and the placement that such
    a run prints."""
    closing = loop_start.closing_edge()
    count = len(errors)
    stop = closing + (count + 0.75) * PERIOD
    time = np.arange(0, stop + 1e-12, 1e-12)
    reference = closing + np.arange(count + 1) * PERIOD
    feedback = reference[1:] + np.asarray(errors)
    fell = feedback[0] - 2e-9

    # Ring edges on a grid 100 ps before each feedback edge's slot
    ring = feedback[0] - 100e-12 + RING * np.arange(-120, (count + 1) * loop_start.RATIO)
    ring = ring[ring > 0.5e-9]
    if dropped is not None:
        slot = feedback[0] + dropped * PERIOD + 1e-9
        ring = np.delete(ring, np.argmin(np.abs(ring - slot)))

    # Fine code of each cycle, written half a period after its reference edge
    codes = codes if codes is not None else [38] * count
    code_wave = np.full_like(time, codes[0])
    for k, code in enumerate(codes):
        code_wave[time >= reference[k + 1] + PERIOD / 8] = code
    current = np.where((time >= reference[1]) & (time < reference[1] + pulse[1]), pulse[0], 0.0)
    decided = step(time, reference[1] + PERIOD / 2 + 20e-12, early_high)
    table = {"time": time, "ref_clk": edges_wave(time, reference, PERIOD / 2),
             "fb": edges_wave(time, feedback, PERIOD / 2) + step(time, fell, False) * (time < fell + 1e-9),
             "n3": edges_wave(time, ring, RING / 2), "restart": step(time, closing + 50e-12, False),
             "enable": step(time, closing + 50e-12, True), "early": decided, "i(vcharge)": current}
    table.update({f"fine{i}": VDD * ((code_wave.astype(int) >> i) & 1) for i in range(6)})
    return table, stop, {"place_arrival": closing, "place_fall": fell, "place": fell + LEAD}


LATE = [70e-12, 52e-12, 38e-12, 25e-12, 16e-12, 9e-12, 4e-12, 1e-12, -1e-12, -2e-12, -1e-12]


# Ring count

def test_counts_of_a_steady_ring():
    edges = 1e-9 + PERIOD * np.arange(11)
    ring = 0.9e-9 + RING * np.arange(200)
    assert ten_cycles.cycle_counts(ring, edges) == [16] * 10


def test_counts_see_a_dropped_and_an_extra_edge():
    edges = 1e-9 + PERIOD * np.arange(4)
    ring = 0.9e-9 + RING * np.arange(60)
    ring = np.sort(np.concatenate([np.delete(ring, 10), [7.0e-9 + RING / 2]]))
    assert ten_cycles.cycle_counts(ring, edges) == [15, 17, 16]


@pytest.mark.parametrize("counts, wrong", [([16] * 10, 0), ([16, 17] + [16] * 8, 1), ([16] * 8 + [17, 16], 1),
                                           ([15, 16, 32] + [16] * 7, 2), ([8] * 10, 10)])
def test_count_errors_in_any_order(counts, wrong):
    assert ten_cycles.count_errors(counts) == wrong


def test_counts_refuse_unordered_uncovered_or_missing_edges():
    ring = 0.9e-9 + RING * np.arange(60)
    with pytest.raises(MeasureError):
        ten_cycles.cycle_counts(ring, [5e-9, 1e-9, 9e-9])
    with pytest.raises(MeasureError):
        ten_cycles.cycle_counts(ring, [1e-9, 5e-9, 30e-9])
    with pytest.raises(MeasureError):
        ten_cycles.cycle_counts([], [1e-9, 5e-9])
    with pytest.raises(MeasureError):
        ten_cycles.count_errors([])


# Charge and levels

def test_charge_of_a_known_pulse_and_its_sign():
    time = np.arange(0, 4e-9, 1e-12)
    current = np.where((time >= 1e-9) & (time < 1.07e-9), 300e-6, 0.0)
    assert ten_cycles.net_charge(time, current, 0.5e-9, 3e-9) == pytest.approx(21e-15, rel=0.02)
    assert ten_cycles.net_charge(time, -current, 0.5e-9, 3e-9) == pytest.approx(-21e-15, rel=0.02)
    assert ten_cycles.net_charge(time, current, 1.2e-9, 3e-9) == 0


def test_charge_refuses_a_window_outside_or_a_garbled_current():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(MeasureError):
        ten_cycles.net_charge(time, np.zeros_like(time), 3e-9, 5e-9)
    with pytest.raises(MeasureError):
        ten_cycles.net_charge(time, np.full_like(time, np.nan), 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        ten_cycles.net_charge(time, np.zeros(10), 1e-9, 2e-9)


def test_level_reads_low_and_high_and_refuses_between():
    time = np.array([0, 1e-9, 2e-9])
    assert ten_cycles.level_at(time, [0, 0.7, 0.7], 1.5e-9, VDD) == 1
    assert ten_cycles.level_at(time, [0.7, 0.02, 0], 1.5e-9, VDD) == 0
    with pytest.raises(MeasureError):
        ten_cycles.level_at(time, [0, 0.35, 0.35], 1.5e-9, VDD)


# Directions

@pytest.mark.parametrize("error, charge, gain, right", [
    (70e-12, 20e-15, 0.18, True), (70e-12, -20e-15, 0.18, False), (70e-12, -20e-15, -0.18, True),
    (-70e-12, -20e-15, 0.18, True), (-70e-12, 20e-15, 0.18, False), (70e-12, 0.0, 0.18, False)])
def test_pump_direction(error, charge, gain, right):
    assert ten_cycles.pump_corrects(error, charge, gain) is right


@pytest.mark.parametrize("error, early, right", [(70e-12, 0, True), (70e-12, 1, False), (-70e-12, 1, True),
                                                 (-70e-12, 0, False)])
def test_sampler_direction(error, early, right):
    assert ten_cycles.sampler_corrects(error, early) is right


@pytest.mark.parametrize("error, move, slope, right", [
    (70e-12, -1, -1.6e6, True), (70e-12, 1, -1.6e6, False), (70e-12, 1, 1.6e6, True), (-70e-12, 2, -1.6e6, True),
    (70e-12, 0, -1.6e6, False)])
def test_integrator_direction(error, move, slope, right):
    assert ten_cycles.integrator_corrects(error, move, slope) is right


def test_directions_refuse_what_has_no_sign():
    with pytest.raises(MeasureError):
        ten_cycles.pump_corrects(70e-12, 20e-15, 0.0)
    with pytest.raises(MeasureError):
        ten_cycles.pump_corrects(0.0, 20e-15, 0.18)
    with pytest.raises(MeasureError):
        ten_cycles.sampler_corrects(70e-12, 0.5)
    with pytest.raises(MeasureError):
        ten_cycles.integrator_corrects(70e-12, 1, float("nan"))


# Whole record

def test_measure_known_record():
    codes = [38, 38, 37, 37, 37, 38, 37, 37, 37, 37, 37]
    table, stop, placed = record(LATE, codes)
    print("ten-cycle record: known errors, counts, charge, decision and codes")
    result = ten_cycles.measure(table, VDD, stop, placed, LEAD)
    assert result["errors"] == pytest.approx(LATE, abs=0.05e-12)
    assert result["counts"] == [16] * 10
    assert result["charge"] == pytest.approx(21e-15, rel=0.02)
    assert result["early"] == 0
    assert result["fine"] == codes
    found = ten_cycles.figures(result, 0.18, -1.6e6, 38)
    assert (found["count_errors"], found["correction_sign"], found["integrator_sign"], found["move"]) == (0, 1, 1, -1)


def test_measure_counts_a_dropped_ring_edge():
    table, stop, placed = record(LATE, dropped=6)
    result = ten_cycles.measure(table, VDD, stop, placed, LEAD)
    assert result["counts"] == [16] * 6 + [15] + [16] * 3
    assert ten_cycles.figures(result, 0.18, -1.6e6, 38)["count_errors"] == 1


@pytest.mark.parametrize("early_high, pulse, gain", [(True, (300e-6, 70e-12), 0.18), (False, (-300e-6, 70e-12), 0.18),
                                                     (False, (300e-6, 70e-12), -0.18)])
def test_a_wrong_way_pump_or_sampler_clears_the_sign(early_high, pulse, gain):
    table, stop, placed = record(LATE, early_high=early_high, pulse=pulse)
    result = ten_cycles.measure(table, VDD, stop, placed, LEAD)
    assert ten_cycles.figures(result, gain, -1.6e6, 38)["correction_sign"] == 0


def test_an_early_start_corrects_the_other_way():
    table, stop, placed = record([-value for value in LATE], codes=[38] * 10 + [39], early_high=True,
                                 pulse=(-300e-6, 70e-12))
    result = ten_cycles.measure(table, VDD, stop, placed, LEAD)
    found = ten_cycles.figures(result, 0.18, -1.6e6, 38)
    assert result["errors"][0] == pytest.approx(-70e-12, abs=0.05e-12)
    assert (found["correction_sign"], found["integrator_sign"]) == (1, 1)


def test_measure_refuses_a_short_or_garbled_record():
    table, stop, placed = record(LATE[:8])
    with pytest.raises(MeasureError):
        ten_cycles.measure(table, VDD, stop, placed, LEAD)
    table, stop, placed = record(LATE)
    del table["i(vcharge)"]
    with pytest.raises(MeasureError):
        ten_cycles.measure(table, VDD, stop, placed, LEAD)
    table, stop, placed = record(LATE)
    table["early"] = np.full_like(table["time"], VDD / 2)
    with pytest.raises(MeasureError):
        ten_cycles.measure(table, VDD, stop, placed, LEAD)


def test_measure_refuses_a_missing_feedback_edge_or_a_misplaced_start():
    table, stop, placed = record(LATE)
    reference = loop_start.closing_edge() + 4 * PERIOD
    table["fb"] = np.where(np.abs(table["time"] - reference - 0.5e-9) < 2e-9, 0.0, table["fb"])
    with pytest.raises(MeasureError):
        ten_cycles.measure(table, VDD, stop, placed, LEAD)
    table, stop, placed = record(LATE)
    with pytest.raises(MeasureError):
        ten_cycles.measure(table, VDD, stop, dict(placed, place=placed["place"] + 5e-12), LEAD)
