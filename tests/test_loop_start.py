"""Reference and start placement of the closed-loop runs"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from slotune import loop_start  # noqa: E402
from slotune.waves import MeasureError, crossings  # noqa: E402

VDD = 0.7
PERIOD = loop_start.REFERENCE_PERIOD
CLOSING = loop_start.closing_edge()


def source_line(text, name):
    """One element's line of a deck."""
    return next(line for line in text.split("\n") if line.startswith(name + " "))


def number(word):
    """A SPICE number with a p suffix or none."""
    return float(word[:-1]) * 1e-12 if word.endswith("p") else float(word)


def pwl_value(line, time):
    """A PWL source's value over time, from its deck line."""
    body = line[line.index("pwl(") + 4:line.rindex(")")].replace("{vdd}", str(VDD))
    words = body.split()
    return np.interp(time, [number(word) for word in words[0::2]], [float(word) for word in words[1::2]])


def pulse_value(values, time):
    """A pulse source's value over time, from its values V1 V2 TD TR TF PW PER."""
    low, high, delay, rise, fall, width, period = values
    phase = np.where(time < delay, -1.0, (time - delay) % period)
    level = np.interp(phase, [0, rise, rise + width, rise + width + fall], [0, 1, 1, 0], left=0, right=0)
    return low + (high - low) * level


def pulse_values(text, placed=None):
    """The numbers of a pulse, from a deck line or an alter line, with $& vectors given."""
    body = text[text.index("= [") + 3:text.rindex("]")] if "= [" in text else text[text.index("pulse(") + 6:text.rindex(")")]
    words = [str(placed[word[2:]]) if word.startswith("$&") else word for word in body.split()]
    return [number(word) for word in words]


def control_vectors(lines, measured):
    """The control lines' let vectors, worked out from the measured values as nutmeg does."""
    found = dict(measured)
    for line in lines.split("\n"):
        if line.startswith("let "):
            name, expression = line[4:].split(" = ")
            found[name] = eval(expression, {}, dict(found))
    return found


def test_reference_has_its_edges_to_the_closing_edge_and_a_flat_pulse_from_the_anchor():
    text = loop_start.reference_lines()
    time = np.arange(0, 60e-9, 1e-12)
    early = pwl_value(source_line(text, "vref"), time)
    assert crossings(time, early, VDD / 2) == pytest.approx(1e-9 + PERIOD * np.arange(10), abs=1e-15)
    assert crossings(time, early, VDD / 2, "fall")[-1] == pytest.approx(CLOSING + PERIOD / 2, abs=1e-15)
    assert np.all(early[time > CLOSING + PERIOD / 2 + 30e-12] == 0)
    late = source_line(text, "vref_late")
    assert late.startswith("vref_late ref_src ref_early pulse(")
    values = pulse_values(late)
    assert values[:3] == pytest.approx([0, 0, CLOSING + loop_start.ANCHOR], abs=1e-16)


@pytest.mark.parametrize("fall, arrival, lead", [(1.95e-9, 26e-12, 1.93e-9), (2.18e-9, 31e-12, 2.05e-9)])
def test_placed_edges_come_lead_after_the_fall_at_the_detector(fall, arrival, lead):
    """The placed edge at the source is the fall plus lead, less the closing edge's delay to ref_clk."""
    lines = loop_start.placement_lines(lead, VDD)
    placed = control_vectors(lines, {"place_arrival": CLOSING + arrival, "place_fall": CLOSING + fall})
    first = CLOSING + fall + lead - arrival
    assert placed["place"] == pytest.approx(first, abs=1e-18)
    alter = next(line for line in lines.split("\n") if line.startswith("alter @vref_late[pulse]"))
    time = np.arange(CLOSING + loop_start.ANCHOR, CLOSING + 6 * PERIOD, 0.5e-12)
    value = pulse_value(pulse_values(alter, placed), time)
    rises = crossings(time, value, VDD / 2)
    assert rises == pytest.approx(first + PERIOD * np.arange(len(rises)), abs=0.01e-12)
    assert len(rises) >= 4
    assert crossings(time, value, VDD / 2, "fall")[0] == pytest.approx(first + PERIOD / 2, abs=0.01e-12)
    # Its edges rise from 10 to 90% in 40 ps, as the regular edges do
    assert crossings(time, value, 0.9 * VDD)[0] - crossings(time, value, 0.1 * VDD)[0] == pytest.approx(40e-12, abs=0.1e-12)
    assert lines.split("\n")[-2:] == ["delete all", "resume"]
    assert "vwindow" not in lines


def test_placement_measures_the_closing_edge_and_the_fall_after_the_release():
    lines = loop_start.placement_lines(1.93e-9, VDD).split("\n")
    assert lines[0] == f"meas tran place_arrival when v(ref_clk)=0.35 rise=1 td={CLOSING - PERIOD / 4:.6e}"
    assert lines[1] == f"meas tran place_released when v(restart)=0.35 fall=1 td={CLOSING - PERIOD / 2:.6e}"
    assert lines[2] == "meas tran place_fall when v(fb)=0.35 fall=1 td=$&place_released"
    assert "print place_arrival place_fall place" in lines


def test_windows_cover_the_regular_edges_and_follow_the_placed_ones():
    lead, fall, arrival = 1.93e-9, 2.0e-9, 26e-12
    text = loop_start.window_lines(4e-12, 6e-12)
    assert text.split("\n")[-1] == ".model step_limit step_limit inside=4e-12 outside=6e-12"
    lines = loop_start.placement_lines(lead, VDD, windows=True)
    placed = control_vectors(lines, {"place_arrival": CLOSING + arrival, "place_fall": CLOSING + fall})
    alters = {line.split("[")[0].split("@")[1]: line for line in lines.split("\n") if line.startswith("alter @vwindow")}
    first = CLOSING + fall + lead - arrival
    inside = [0.5e-9, 1e-9 - 140e-12, 1e-9 + 440e-12, 3e-9 - 140e-12, 3e-9 + 290e-12, CLOSING,
              first - 140e-12, first + 440e-12, first + PERIOD / 2 + 290e-12, first + 3 * PERIOD]
    outside = [1e-9 + 460e-12, 2e-9, 3e-9 + 310e-12, CLOSING + 1e-9, CLOSING + loop_start.ANCHOR + 10e-12,
               first - 160e-12, first + 460e-12, first + 1.5e-9, first + PERIOD / 2 + 310e-12]
    for moments, expected in ((inside, 1.0), (outside, 0.0)):
        time = np.array(moments)
        before = pwl_value(source_line(text, "vwindow"), time)
        for name in ("vwindow_rise", "vwindow_fall"):
            assert pulse_values(source_line(text, name))[:3] == pytest.approx([0, 0, CLOSING + loop_start.ANCHOR], abs=1e-16)
            before = before + pulse_value(pulse_values(alters[name], placed), time)
        assert list(before) == [expected] * len(moments), moments


def test_windows_refuse_rising_and_falling_windows_that_overlap(monkeypatch):
    monkeypatch.setattr(loop_start, "FALL_WINDOW", (2.5e-9, 300e-12))
    with pytest.raises(ValueError, match="overlap"):
        loop_start.window_lines(4e-12, 6e-12)


# Records of a start

def edge_wave(time, rises, falls, ramp=10e-12):
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / ramp + 0.5, 0, 1)
    for fall in falls:
        value -= np.clip((time - fall) / ramp + 0.5, 0, 1)
    return value * VDD


def start_record(arrival=26e-12, fall=2.0e-9, second_fall=None):
    """The closing edge reaching ref_clk arrival after its source edge, restart falling 50 ps after it, and fb
    falling fall after it, and again at second_fall."""
    time = np.arange(CLOSING - 3e-9, CLOSING + 6e-9, 1e-12)
    falls = [CLOSING + fall] + ([CLOSING + second_fall] if second_fall else [])
    rises = [time[0] - 1e-9] + ([CLOSING + second_fall - 0.2e-9] if second_fall else [])
    return {"time": time,
            "ref_clk": edge_wave(time, [time[0] - 1e-9, CLOSING + arrival], [CLOSING - PERIOD / 2 + arrival]),
            "restart": edge_wave(time, [time[0] - 1e-9], [CLOSING + 50e-12]),
            "fb": edge_wave(time, rises, falls)}


def printed(arrival=26e-12, fall=2.0e-9, lead=1.93e-9):
    return {"place_arrival": CLOSING + arrival, "place_fall": CLOSING + fall, "place": CLOSING + fall + lead - arrival}


@pytest.mark.parametrize("arrival, fall, lead", [(26e-12, 2.0e-9, 1.93e-9), (31e-12, 1.9e-9, 2.05e-9)])
def test_check_placement_passes_the_edge_its_record_gives(arrival, fall, lead):
    placed = loop_start.check_placement(start_record(arrival, fall), printed(arrival, fall, lead), lead, VDD)
    assert placed == pytest.approx(CLOSING + fall + lead - arrival, abs=1e-18)


@pytest.mark.parametrize("name, shift", [("place_arrival", 2e-12), ("place_fall", -2e-12), ("place", 2e-12),
                                         ("place", -2e-12)])
def test_check_placement_refuses_a_run_that_read_its_record_otherwise(name, shift):
    values = printed()
    values[name] += shift
    with pytest.raises(MeasureError, match="record gives"):
        loop_start.check_placement(start_record(), values, 1.93e-9, VDD)


def test_check_placement_refuses_an_edge_before_the_anchor_or_a_missing_value():
    with pytest.raises(MeasureError, match="anchor"):
        loop_start.check_placement(start_record(), printed(lead=1.0e-9), 1.0e-9, VDD)
    values = printed()
    del values["place_fall"]
    with pytest.raises(MeasureError, match="place_fall"):
        loop_start.check_placement(start_record(), values, 1.93e-9, VDD)


def test_check_placement_refuses_a_missing_or_doubled_fall():
    record = start_record()
    record["fb"] = np.full_like(record["time"], VDD)
    with pytest.raises(MeasureError):
        loop_start.check_placement(record, printed(), 1.93e-9, VDD)
    with pytest.raises(MeasureError):
        loop_start.check_placement(start_record(second_fall=2.4e-9), printed(), 1.93e-9, VDD)


# Dividers' skew

def divider_record(skew, period=250e-12, release=2e-9):
    """A ring of the given period and fb falling on its rise after the release, rising RATIO/2 periods later
    plus the skew."""
    time = np.arange(0, release + 6e-9, 0.5e-12)
    ring_rises = np.arange(0.1e-9, time[-1], period)
    fall = ring_rises[ring_rises > release][1] + 20e-12
    rise = fall + loop_start.RATIO // 2 * period + skew
    return (time, edge_wave(time, [-1.0], [release]), edge_wave(time, [-1.0, rise], [fall]),
            edge_wave(time, ring_rises, ring_rises + period / 2))


@pytest.mark.parametrize("skew", [-4e-12, 7e-12])
def test_divider_skew_of_a_known_record(skew):
    assert loop_start.divider_skew(*divider_record(skew), VDD) == pytest.approx(skew, abs=0.05e-12)


def test_divider_skew_refuses_a_wrong_count_or_a_missing_edge():
    with pytest.raises(MeasureError, match="ring periods"):
        loop_start.divider_skew(*divider_record(250e-12), VDD)
    time, restart, feedback, ring = divider_record(0.0)
    with pytest.raises(MeasureError):
        loop_start.divider_skew(time, restart, np.full_like(time, VDD), ring, VDD)
    with pytest.raises(MeasureError):
        loop_start.divider_skew(time, np.full_like(time, VDD), feedback, ring, VDD)


def test_latch_limit_holds_while_both_latch_nodes_lie_away_from_the_rails():
    lines = loop_start.latch_lines(2e-12, 6e-12).split("\n")
    assert lines[1:] == ["nlatch latch latch_limit", ".model latch_limit step_limit inside=2e-12 outside=6e-12"]
    expression = lines[0].split("v=", 1)[1].replace("{vdd}", str(VDD))

    def level(ld, lb):
        text = expression.replace("v(xsampler.ld)", repr(ld)).replace("v(xsampler.lb)", repr(lb))
        return eval(text, {"min": min, "max": max})

    assert level(0.35, 0.30) == 1, "both nodes mid-supply"
    assert level(0.0, 0.7) == 0 and level(0.7, 0.7) == 0 and level(0.0, 0.35) == 0, "a node at a rail"
    assert level(0.0525, 0.35) == pytest.approx(0.5) and level(0.35, 0.6475) == pytest.approx(0.5)


@pytest.mark.parametrize("start", [60e-12, 70e-12, 80e-12])
def test_start_inside_its_late_window_passes(start):
    assert loop_start.check_start(start) == start


@pytest.mark.parametrize("start", [-70e-12, -55e-12, 55e-12, 59e-12, 81e-12, 140e-12, float("nan")])
def test_start_early_or_outside_its_window_fails(start):
    with pytest.raises(MeasureError):
        loop_start.check_start(start)
