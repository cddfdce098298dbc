"""Fine decoder bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import decoder  # noqa: E402
from slotune.fine import lines  # noqa: E402
from slotune.waves import MeasureError  # noqa: E402

VDD = 0.7
PERIOD = 1e-9
FIRST_FALL = 0.5e-9
EDGE = 20e-12
DELAY = 90e-12


def ramp(points, at, old, new):
    """Add a linear edge from old to new centred on a time."""
    points += [(at - EDGE / 2, old), (at + EDGE / 2, new)]


def decoder_table(delays=None, wrong=(), glitches=(), skip_clock=None):
    """Decoder waveforms over the bench's codes, with lines that follow each falling ref_clk edge after a delay.

    wrong holds (window, line) whose level is inverted, glitches holds (window, line, height) bumps in the
    middle of a window, and skip_clock is a window whose falling clock edge is left out.
    """
    delays = delays or {}
    count = len(decoder.CODES)
    falls = FIRST_FALL + PERIOD * np.arange(count)
    stop = falls[-1] + PERIOD
    clock = [(0.0, VDD)]
    for k, fall in enumerate(falls):
        if k == skip_clock:
            continue
        ramp(clock, fall, VDD, 0.0)
        ramp(clock, fall + PERIOD / 2, 0.0, VDD)
    clock.append((stop, VDD))
    columns = {"v(ref_clk)": clock}
    for line in decoder.LINES:
        levels = [lines(code)[line] for code in decoder.CODES]
        for k, name in wrong:
            if name == line:
                levels[k] = 1 - levels[k]
        points = [(0.0, VDD * levels[0])]
        for k in range(1, count):
            if levels[k] != levels[k - 1]:
                ramp(points, falls[k] + delays.get(line, DELAY), VDD * levels[k - 1], VDD * levels[k])
            for window, name, height in glitches:
                if window == k and name == line:
                    middle, rail = falls[k] + PERIOD / 2, VDD * levels[k]
                    bump = rail - height if levels[k] else rail + height
                    points += [(middle - 2 * EDGE, rail), (middle - EDGE, bump), (middle + EDGE, bump),
                               (middle + 2 * EDGE, rail)]
        points.append((stop, VDD * levels[-1]))
        columns[f"v({line})"] = points
    corners = np.concatenate([[time for time, _ in points] for points in columns.values()])
    time = np.unique(np.concatenate((corners, np.arange(0, stop, 10e-12), [stop])))
    table = {"time": time}
    for name, points in columns.items():
        table[name] = np.interp(time, [t for t, _ in points], [v for _, v in points])
    return table


def test_codes_sweep_up_and_back_one_step_at_a_time():
    assert decoder.CODES[0] == 0 and decoder.CODES[63] == 63 and decoder.CODES[-1] == 0
    assert all(abs(after - before) == 1 for before, after in zip(decoder.CODES, decoder.CODES[1:]))


def test_expected_lines_are_the_fine_decode():
    assert all(decoder.expected_lines(code) == lines(code) for code in range(64))


def test_clean_decoder_passes_with_its_delay():
    errors, delay, glitch = decoder.check_decoder(decoder_table(), VDD)
    assert errors == 0
    assert delay == pytest.approx(DELAY, abs=0.1e-12)
    assert glitch == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("slow_line", ["c0", "s2"])
def test_slowest_line_sets_the_delay_in_either_order(slow_line):
    errors, delay, _ = decoder.check_decoder(decoder_table(delays={slow_line: 150e-12}), VDD)
    assert errors == 0
    assert delay == pytest.approx(150e-12, abs=0.1e-12)


def test_wrong_line_is_caught():
    # Invert r1 for code 21 alone, which shows as a wrong level and then as an unexpected edge
    assert decoder.CODES[21] == 21
    assert lines(20)["r1"] == lines(21)["r1"] == lines(22)["r1"]
    errors, _, _ = decoder.check_decoder(decoder_table(wrong=[(21, "r1")]), VDD)
    assert errors == 2


def test_glitch_through_mid_rail_is_an_error():
    errors, _, _ = decoder.check_decoder(decoder_table(glitches=[(40, "w2", 0.5)]), VDD)
    assert errors == 1


@pytest.mark.parametrize("glitches", [[(40, "w2", 0.12), (90, "c0", 0.03)], [(40, "w2", 0.03), (90, "c0", 0.12)]])
def test_largest_glitch_under_mid_rail_is_measured(glitches):
    errors, _, glitch = decoder.check_decoder(decoder_table(glitches=glitches), VDD)
    assert errors == 0
    assert glitch == pytest.approx(0.12, abs=1e-6)


def test_line_that_never_moves_is_caught():
    table = decoder_table()
    table["v(s0)"] = np.zeros_like(table["time"])
    levels = [lines(code)["s0"] for code in decoder.CODES]
    falls = sum(before > after for before, after in zip(levels, levels[1:]))
    errors, _, _ = decoder.check_decoder(table, VDD)
    assert errors == sum(levels) + falls


def test_missing_clock_edge_fails():
    with pytest.raises(MeasureError, match="falling ref_clk edges"):
        decoder.check_decoder(decoder_table(skip_clock=50), VDD)


def test_decoder_that_never_switches_fails():
    table = decoder_table()
    for line in decoder.LINES:
        table[f"v({line})"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="no line changed"):
        decoder.check_decoder(table, VDD)


def test_missing_line_fails():
    table = decoder_table()
    del table["v(r3)"]
    with pytest.raises(MeasureError, match=r"no column v\(r3\)"):
        decoder.check_decoder(table, VDD)


def test_code_waveforms_carry_each_code_for_a_reference_period():
    waveforms = decoder.code_waveforms(VDD)
    middles = (decoder.FIRST_REFERENCE_EDGE + decoder.REFERENCE_PERIOD * (np.arange(len(decoder.CODES)) + 0.5))
    codes = np.zeros(len(middles), int)
    for bit, text in enumerate(waveforms):
        numbers = [float(word) for word in text.split()]
        level = np.interp(middles, numbers[::2], numbers[1::2])
        codes += (level > VDD / 2).astype(int) << bit
    assert list(codes) == decoder.CODES
