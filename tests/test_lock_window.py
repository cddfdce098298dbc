"""Lock reading of the closed-loop runs"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from slotune import lock_window, loop_start  # noqa: E402
from slotune.waves import MeasureError  # noqa: E402


def run(errors, codes=None, geared=None):
    errors = np.asarray(errors, float)
    codes = np.full(len(errors), 40) if codes is None else np.asarray(codes)
    geared = np.full(len(errors), True) if geared is None else np.asarray(geared)
    return lock_window.reading(errors, codes, geared)


def test_a_settled_run_reads_the_mean_magnitude_of_its_last_window():
    found = run([70e-12] * 10 + [-5e-12, 7e-12] * 10 + [-4e-12, 6e-12] * 10)
    assert found["figure"] == pytest.approx(5e-12)
    assert found["before"] == pytest.approx(5.5e-12)
    assert found["signed"] == pytest.approx(1e-12)
    assert found["settled"] and found["cycles"] == 50


def test_a_ringing_loop_reads_its_swing_not_its_mean():
    found = run([0.0] * 10 + [20e-12, -20e-12] * 10)
    assert found["figure"] == pytest.approx(20e-12) and found["signed"] == pytest.approx(0.0)


@pytest.mark.parametrize("later, earlier", [(4e-12, 9e-12), (9e-12, 4e-12)])
def test_windows_that_differ_by_more_than_two_ps_have_not_settled(later, earlier):
    found = run([earlier] * 20 + [later] * 20)
    assert found["figure"] == pytest.approx(later) and found["before"] == pytest.approx((earlier + later) / 2)
    assert not found["settled"]
    assert not run([earlier] * 10 + [later] * 20)["settled"]
    assert run([later] * 30)["settled"]
    assert run([earlier] * 16 + [later] * 24)["settled"], "windows 1.75 ps apart agree"


def test_the_fine_code_must_stay_within_two_codes_in_the_window():
    codes = [40] * 10 + [39, 41] * 10
    assert run([5e-12] * 30, codes)["settled"]
    codes[-1] = 42
    found = run([5e-12] * 30, codes)
    assert found["spread"] == 3 and not found["settled"]
    codes = [44] * 10 + [41] * 20
    assert run([5e-12] * 30, codes)["settled"], "a move before the window does not count"


def test_the_controller_must_track_at_the_settling_gear_through_the_window():
    geared = [False] * 10 + [True] * 20
    assert run([5e-12] * 30, geared=geared)["settled"]
    geared[15] = False
    found = run([5e-12] * 30, geared=geared)
    assert not found["geared"] and not found["settled"]


def test_a_missing_feedback_edge_in_either_window_reads_inf():
    errors = [5e-12] * 30
    errors[25] = math.nan
    found = run(errors)
    assert found["figure"] == math.inf and not found["settled"]
    errors = [5e-12] * 30
    errors[5] = math.nan
    assert run(errors)["before"] == math.inf


def test_too_few_cycles_or_unequal_inputs_fail():
    with pytest.raises(MeasureError):
        run([5e-12] * 29)
    with pytest.raises(MeasureError):
        lock_window.reading([5e-12] * 30, [40] * 29, [True] * 30)
    with pytest.raises(MeasureError):
        lock_window.mean_magnitude([])


def test_checks_every_five_cycles_to_the_end():
    assert lock_window.check_counts(64) == [30, 35, 40, 45, 50, 55, 60, 64]
    assert lock_window.check_counts(120)[-2:] == [115, 120]
    with pytest.raises(ValueError):
        lock_window.check_counts(25)


# Running until settled

class FakeSession:
    def __init__(self):
        self.sent = []

    def send(self, *commands):
        self.sent.append(commands)
        return ""


@pytest.mark.parametrize("settles_at, expected", [(50, (50, 6)), (None, (64, 9)), (30, (30, 2))])
def test_run_until_settled_resumes_to_each_check_and_stops_once_settled(settles_at, expected):
    session, reads = FakeSession(), []

    def read(cycles, time):
        reads.append((cycles, time))
        return {"settled": cycles == settles_at, "cycles": cycles}

    found, pauses = loop_start.run_until_settled(session, read, 64)
    assert (found["cycles"], pauses) == expected
    closing, period = loop_start.closing_edge(), loop_start.REFERENCE_PERIOD
    assert [time for _, time in reads] == pytest.approx([closing + (cycles + 0.75) * period for cycles, _ in reads])
    assert len(session.sent) == len(reads) - 1
    for (cycles, _), commands in zip(reads[1:], session.sent):
        assert commands == ("delete all", f"stop when time > {closing + (cycles + 0.75) * period:.6e}", "resume")


def test_the_first_check_is_set_at_the_placement_and_the_run_outlasts_the_last():
    lines = loop_start.placement_lines(1.9e-9, 0.7, most=64).split("\n")
    assert lines[-3:] == ["delete all", f"stop when time > {loop_start.check_time(30):.6e}", "resume"]
    assert loop_start.run_stop(64) > loop_start.check_time(64)
