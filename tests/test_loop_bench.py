"""Loop bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from slotune import loop_start  # noqa: E402
from slotune import ngspice  # noqa: E402
from slotune.fine import lines as fine_lines  # noqa: E402
from slotune.waves import MeasureError  # noqa: E402

PERIOD = 250e-12
LEAD = 1.93e-9


class FakeCorner:
    name, vdd = "tt", 0.7

    def __init__(self, folder=None, name="tt"):
        self.folder, self.name = folder, name

    def preamble(self):
        return '.include "header.spice"\n.include "cells.spice"\n.param cwire=0.15f'

    def crossed(self):
        return False


def test_lock_code_on_the_line():
    code, frequency_at = loop.lock_code_between((36, 52), (4.0160e9, 3.9840e9), 4.0e9)
    assert code == pytest.approx(44.0)
    assert frequency_at(36) == pytest.approx(4.0160e9)
    assert frequency_at(40) == pytest.approx(4.0080e9)


def test_lock_code_near_one_end():
    code, _ = loop.lock_code_between((36, 52), (4.0020e9, 3.9700e9), 4.0e9)
    assert code == pytest.approx(37.0)


def test_code_on_line_reaches_past_either_code():
    assert loop.code_on_line((31, 47), (3.9997e9, 3.9702e9), 4.0e9) == pytest.approx(31 - 0.3e6 * 16 / 29.5e6)
    assert loop.code_on_line((31, 47), (4.0300e9, 4.0100e9), 4.0e9) == pytest.approx(47 + 8)
    assert loop.code_on_line((36, 52), (4.0160e9, 3.9840e9), 4.0e9) == pytest.approx(44.0)


def test_code_on_line_stays_in_the_bank():
    assert loop.code_on_line((2, 18), (3.90e9, 3.89e9), 4.0e9) == 0
    assert loop.code_on_line((47, 63), (4.20e9, 4.19e9), 4.0e9) == 63


@pytest.mark.parametrize("codes, frequencies", [((36, 52), (3.98e9, 4.02e9)), ((52, 36), (4.02e9, 3.98e9))])
def test_code_on_a_rising_line_fails(codes, frequencies):
    with pytest.raises(MeasureError, match="not slower"):
        loop.code_on_line(codes, frequencies, 4.0e9)


@pytest.mark.parametrize("codes, frequencies", [
    ((36, 52), (3.99e9, 3.98e9)),
    ((36, 52), (4.02e9, 4.01e9)),
    ((36, 52), (3.98e9, 4.02e9)),
    ((52, 36), (4.02e9, 3.98e9)),
])
def test_target_outside_or_reversed_fails(codes, frequencies):
    with pytest.raises(MeasureError):
        loop.lock_code_between(codes, frequencies, 4.0e9)


# Deck filling

def test_fill_keeps_ngspice_expressions():
    text = ngspice.fill("vdd vdd 0 {vdd}\nc1 a 0 {50f*cscale}\n.param band={BAND}", {"BAND": 49})
    assert text == "vdd vdd 0 {vdd}\nc1 a 0 {50f*cscale}\n.param band=49"


@pytest.mark.parametrize("values", [{}, {"BAND": 49, "EXTRA": 1}])
def test_fill_refuses_a_missing_or_unused_value(values):
    with pytest.raises(ValueError):
        ngspice.fill(".param band={BAND}", values)


def test_loop_deck_sets_codes_and_the_placed_reference():
    deck = loop.loop_deck(FakeCorner(Path("/run")), 36, 1.93e-9, 210e-9)
    assert not re.search(r"\{[A-Z][A-Z0-9_]*\}", deck)
    assert deck.startswith("* ")
    assert ".param band=48 fine=36 pump_code=6 ratio_code=2" in deck
    assert 'simulation="/run/slotune_cosim.so" delay=1p' in deck
    assert "tran 1p 210000.0p 0 6.0p" in deck
    assert ".model step_limit step_limit inside=2e-12 outside=6e-12" in deck
    assert ".model latch_limit step_limit inside=2e-12 outside=6e-12" in deck
    assert "alter @vwindow_rise[pulse]" in deck
    assert "vref ref_early 0 pwl(0.0p 0 975.0p 0 1025.0p {vdd}" in deck
    assert "vref_late ref_src ref_early pulse(0 0 40200.0p 50.0p 50.0p 1950.0p 4000.0p)" in deck
    assert "rref ref_src ref_in" in deck
    assert "stop when time > 39500.0p\ntran 1p 210000.0p 0 6.0p\nmeas tran place_arrival" in deck
    assert "let place = place_fall + 1.930000e-09 - (place_arrival - 3.700000e-08)" in deck
    assert f"\ndelete all\nstop when time > {loop_start.check_time(30):.6e}\nresume\n" in deck
    assert deck.rstrip().endswith("echo SYNC\n.endc\n.end")
    assert "agear [marker_d] [gear] logic_out" in deck
    assert "m=" not in deck


def test_code_deck_steps_the_lines_between_two_codes_and_then_releases_the_dividers():
    deck = loop.code_deck(FakeCorner(), (36, 52))
    assert not re.search(r"\{[A-Z][A-Z0-9_]*\}", deck)
    for name, level in fine_lines(36).items():
        assert re.search(rf"\bfirst_{name}={level}\b", deck)
    for name, level in fine_lines(52).items():
        assert re.search(rf"\bsecond_{name}={level}\b", deck)
    assert "dwell=12000.0p release=20000.0p" in deck
    assert "vrestart restart 0 pwl(0 {vdd} {release} {vdd} {release+20p} 0)" in deck
    assert "tran 1p 24600.0p 0 6.0p" in deck
    assert ".model step_limit step_limit inside=2e-12 outside=6e-12" in deck
    assert "wrdata ring.txt n1 n3 fb restart" in deck


@pytest.mark.parametrize("estimate, codes", [(38.74, (31, 47)), (3.2, (0, 11)), (60.6, (53, 63)), (40.6, (33, 49))])
def test_code_pair_lies_around_the_estimate_within_the_bank(estimate, codes):
    assert loop.code_pair(estimate) == codes


def test_code_deck_at_ff_reads_the_given_band_and_steps_4_ps_between_the_windows():
    deck = loop.code_deck(FakeCorner(name="ff"), (31, 47), band=141)
    assert ".param band=141 ratio_code=2" in deck
    assert "tran 1p 24600.0p 0 4.0p" in deck
    assert ".model step_limit step_limit inside=2e-12 outside=4e-12" in deck
    assert "rshunt=1e10" in deck


def test_each_code_is_read_over_one_whole_reference_period_after_the_start_up():
    for start, end in (loop.FIRST_READ, loop.SECOND_READ):
        assert end - start == pytest.approx(loop_start.REFERENCE_PERIOD)
    assert loop.FIRST_READ[0] >= 8e-9 and loop.SECOND_READ[0] - loop.FIRST_READ[1] >= 4e-9


# Start of the loop

def clock(time, edges, vdd=0.7, edge=20e-12, high=2e-9):
    """A clock with rising edges whose 50% points fall at the given times."""
    value = np.zeros_like(time)
    for rise in edges:
        value += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - high) / edge + 0.5, 0, 1)
    return vdd * value


def level(time, at, rising, vdd=0.7, edge=20e-12):
    """A step through half supply at the given time."""
    up = vdd * np.clip((time - at) / edge + 0.5, 0, 1)
    return up if rising else vdd - up


def start_record(feedback_after, release=37.05e-9, enable=37.06e-9):
    time = np.arange(0, 42e-9, 1e-12)
    reference = 1e-9 + np.arange(11) * 4e-9
    feedback = [41e-9 + feedback_after, 45e-9 + feedback_after]
    return (time, clock(time, reference), level(time, release, False), level(time, enable, True),
            clock(time, feedback))


@pytest.mark.parametrize("after", [70e-12, -95e-12])
def test_start_edges_of_a_known_start(after):
    closing, compared, feedback = loop_start.start_edges(*start_record(after), 0.7)
    assert closing == pytest.approx(37e-9, abs=1e-14)
    assert compared == pytest.approx(41e-9, abs=1e-14)
    assert feedback - compared == pytest.approx(after, abs=1e-14)


def test_start_edges_refuse_a_restart_that_never_falls():
    time, reference, _, enable, feedback = start_record(70e-12)
    with pytest.raises(MeasureError):
        loop_start.start_edges(time, reference, np.full_like(time, 0.7), enable, feedback, 0.7)


def test_start_edges_refuse_a_late_enable():
    with pytest.raises(MeasureError):
        loop_start.start_edges(*start_record(70e-12, enable=41.5e-9), 0.7)


# Loop measurement

def write_loop(folder, errors, code=40, current=-5e-3, geared_from=0):
    """A loop record that closes on the reference edge at the closing time, with fb high from the reset until
    2 ns before its first edge, feedback edges that trail the compared reference edges by the given errors,
    and ends just after one more reference edge; and the placement that such a run prints."""
    closing = loop_start.closing_edge()
    stop = closing + (len(errors) + 1) * loop_start.REFERENCE_PERIOD + 50e-12
    time = np.arange(0, stop + 1e-12, 2e-12)
    reference = closing + np.arange(len(errors) + 2) * loop_start.REFERENCE_PERIOD
    feedback = reference[1:-1] + np.asarray(errors)
    fell = feedback[0] - 2e-9
    columns = {"ref_clk": clock(time, reference), "fb": clock(time, feedback) + level(time, fell, False) * (time < fell + 1e-9),
               "restart": level(time, closing + 50e-12, False), "enable": level(time, closing + 50e-12, True),
               "vp": np.full_like(time, 0.35), "i(vdd)": np.full_like(time, current),
               "gear": 0.7 * (time > reference[1] + geared_from * loop_start.REFERENCE_PERIOD - 1e-9)}
    columns.update({f"fine{i}": np.full_like(time, 0.7 * ((code >> i) & 1)) for i in range(6)})
    rows = np.column_stack([time, *columns.values()])
    with open(folder / "loop.txt", "w") as file:
        file.write(" ".join(["time", *columns]) + "\n")
        np.savetxt(file, rows, fmt="%.9e")
    return stop, {"place_arrival": closing, "place_fall": fell, "place": fell + LEAD}


def test_measure_reads_start_power_code_and_gear(tmp_path):
    errors = [70e-12, 40e-12, 20e-12] + [6e-12, 4e-12] * 10
    stop, placed = write_loop(tmp_path, errors, geared_from=5)
    result = loop.measure(FakeCorner(tmp_path), stop, placed, LEAD)
    assert result["start"] == pytest.approx(70e-12, abs=0.05e-12)
    assert result["errors"][-20:] == pytest.approx([6e-12, 4e-12] * 10, abs=0.05e-12)
    assert result["power"] == pytest.approx(3.5e-3, rel=1e-3)
    assert result["history"] == [40] * len(errors)
    assert list(result["geared"]) == [False] * 5 + [True] * (len(errors) - 5)


def test_measure_keeps_the_sign_of_an_early_start(tmp_path):
    errors = [-65e-12, -30e-12] + [-3e-12] * 20
    stop, placed = write_loop(tmp_path, errors, code=37)
    result = loop.measure(FakeCorner(tmp_path), stop, placed, LEAD)
    assert result["start"] == pytest.approx(-65e-12, abs=0.05e-12)
    assert result["errors"][-1] == pytest.approx(-3e-12, abs=0.05e-12)
    assert result["history"][0] == 37


def test_measure_refuses_a_short_or_missing_record(tmp_path):
    stop, placed = write_loop(tmp_path, [70e-12] + [5e-12] * 21)
    with pytest.raises(MeasureError):
        loop.measure(FakeCorner(tmp_path), stop + 1e-9, placed, LEAD)
    (tmp_path / "loop.txt").unlink()
    with pytest.raises(MeasureError):
        loop.measure(FakeCorner(tmp_path), stop, placed, LEAD)


def test_measure_refuses_a_missing_first_feedback_edge(tmp_path):
    stop, placed = write_loop(tmp_path, [2.5e-9] + [5e-12] * 21)
    with pytest.raises(MeasureError):
        loop.measure(FakeCorner(tmp_path), stop, placed, LEAD)


# Main, with stand-ins for its runs

def run_main(tmp_path, corner, fail=""):
    """Run the loop bench's main with stand-ins; it needs the controller model that make build makes."""
    environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="header.spice",
                       SIGNOFF_NETLIST="cells.spice", SIGNOFF_VDD="0.7", SIGNOFF_TEMP="27", STUB_FAIL=fail)
    return subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "loop_main_stub.py")], env=environment,
                          capture_output=True, text=True)


def test_main_runs_all_three_at_tt_and_the_settling_and_ten_cycle_runs_elsewhere(tmp_path):
    done = run_main(tmp_path, "tt")
    assert done.returncode == 0, done.stderr
    assert "lock_error_ps = 6.000" in done.stdout and "settle_error_ps = 8.250" in done.stdout
    assert "settle_signed_mean_ps = -8.250" in done.stdout and "settle_start_ps = 70.500" in done.stdout
    assert "count_errors = 0" in done.stdout and "correction_sign = 1" in done.stdout
    assert "agreement_pct = 9.500" in done.stdout
    assert re.search(r"^cpu_s = ", done.stdout, re.M)
    done = run_main(tmp_path, "ss")
    assert done.returncode == 0, done.stderr
    assert "settle_error_ps = 8.250" in done.stdout and "lock_error_ps" not in done.stdout
    assert "count_errors = 0" in done.stdout and "ten_start_ps = 70.100" in done.stdout
    assert "agreement_pct = 9.500" in done.stdout


@pytest.mark.parametrize("fail, kept, lost", [
    ("settle", ["lock_error_ps = 6.000", "count_errors = 0"], "settle_error_ps"),
    ("whole", ["settle_error_ps = 8.250", "correction_sign = 1"], "lock_error_ps"),
    ("ten", ["lock_error_ps = 6.000", "settle_error_ps = 8.250"], "count_errors"),
    ("ten", ["lock_error_ps = 6.000", "settle_error_ps = 8.250"], "agreement_pct"),
    ("step", ["lock_error_ps = 6.000", "settle_error_ps = 8.250", "count_errors = 0"], "agreement_pct"),
    ("fit", ["lock_error_ps = 6.000"], "settle_error_ps"),
])
def test_main_fails_when_any_run_fails_and_prints_the_others(tmp_path, fail, kept, lost):
    done = run_main(tmp_path, "tt", fail)
    assert done.returncode != 0
    assert "stand-in failure" in done.stderr
    for figure in kept:
        assert figure in done.stdout
    assert lost not in done.stdout


def test_main_fails_at_ss_when_the_ten_cycle_run_fails(tmp_path):
    done = run_main(tmp_path, "ss", "ten")
    assert done.returncode != 0
    assert "ten-cycle run: stand-in failure" in done.stderr
    assert "settle_error_ps = 8.250" in done.stdout and "count_errors" not in done.stdout


def test_whole_loop_runs_its_deck_in_one_session_with_the_lead_and_a_slow_preset(tmp_path, monkeypatch):
    sessions = []

    class Recorded:
        def __init__(self, deck, folder, name, niceness=0):
            sessions.append((name, niceness, deck))
            raise ngspice.SimulationError("recorded")

    # A ring of 3.9936 GHz at the preset (-1600 ppm), and dividers 5 ps late, lead the placed edge 1938.2 ps after
    # the fall
    monkeypatch.setattr(loop, "find_lock_code", lambda corner: (37.7, lambda code: 3.9936e9, 5e-12))
    monkeypatch.setattr(ngspice, "Session", Recorded)
    with pytest.raises(ngspice.SimulationError, match="recorded"):
        loop.whole_loop(FakeCorner(tmp_path))
    assert [run[:2] for run in sessions] == [("loop", 0)]
    assert ".param band=48 fine=42 " in sessions[0][2], "preset 4 LSB slow of lock"
    assert "let place = place_fall + 1.938205e-09 " in sessions[0][2]


# Ten-cycle run

def test_ten_cycle_deck_runs_to_its_end_after_the_placement():
    stop = loop_start.check_time(11)
    deck = loop.loop_deck(FakeCorner(Path("/run"), "ff"), 38, LEAD, stop, band=141, pump_code=9, most=None)
    assert ".param band=141 fine=38 pump_code=9 ratio_code=2" in deck
    assert f"tran 1p {stop * 1e12:.1f}p 0 4.0p" in deck
    assert ".model latch_limit step_limit inside=2e-12 outside=4e-12" in deck
    assert "vcharge pump_out vp 0" in deck and "ibias pump_out vdd 0 pump" in deck
    assert "alter @vwindow_fall[pulse]" in deck
    assert "\ndelete all\nresume\n" in deck


def test_ten_cycle_run_presets_the_lock_code_and_the_band_s_pump_code(tmp_path, monkeypatch):
    sessions, asked = [], []

    class Recorded:
        def __init__(self, deck, folder, name, niceness=0):
            sessions.append((name, niceness, folder, deck))
            raise ngspice.SimulationError("recorded")

    # A ring of 4.0 GHz less 1.6 MHz a code from the lock code 38.3, and dividers 1.7 ps early, lead the placed
    # edge 1928.06 ps after the fall
    def lock(corner, band, estimate):
        asked.append((corner.folder, band, estimate))
        return 38.3, lambda code: 4.0e9 - 1.6e6 * (code - 38.3), -1.7e-12

    (tmp_path / loop_start.COSIM.name).write_text("")
    monkeypatch.setattr(loop, "find_lock_code", lock)
    monkeypatch.setattr(loop, "prepare", lambda folder: None)
    monkeypatch.setattr(ngspice, "Session", Recorded)
    with pytest.raises(ngspice.SimulationError, match="recorded"):
        loop.ten_cycle_run(FakeCorner(tmp_path, "ff"), {"band": 141, "lock": 38.74, "gain": 0.18})
    assert asked == [(tmp_path / "ten", 141, 38.74)]
    assert [run[:3] for run in sessions] == [("ten", 0, tmp_path / "ten")]
    assert ".param band=141 fine=38 pump_code=9 " in sessions[0][3], "preset at the lock code, no offset"
    assert "let place = place_fall + 1.928060e-09 " in sessions[0][3]


def test_the_record_takes_the_fit_as_plain_numbers():
    fitted = {"band": np.int64(141), "codes": np.arange(28, 31), "hz": [np.float64(4.01e9)], "gain": np.float64(0.18)}
    safe = loop.json_safe(fitted)
    assert safe == {"band": 141, "codes": [28, 29, 30], "hz": [4.01e9], "gain": 0.18}
    assert type(safe["band"]) is int and type(safe["codes"][0]) is int and type(safe["gain"]) is float
