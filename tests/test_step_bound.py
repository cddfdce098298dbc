"""Time step bound of a deck"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from slotune import step_bound  # noqa: E402
from slotune.ngspice import SimulationError  # noqa: E402


def test_lines_hold_each_step_in_ps_with_a_ps_long_change():
    text = step_bound.lines([(0.0, 1e-12), (1e-9, 20e-12), (2e-9, 4e-12)])
    first, *rest = text.split("\n")
    assert first == "vbound bound 0 pwl(0.000p 1 1000.000p 1 1001.000p 20 2000.000p 20 2001.000p 4)"
    assert rest == ["nbound bound step_bound", ".model step_bound step_bound"]


def test_lines_wrap_long_sources():
    bounds = [(k * 10e-12, (1 + k % 2) * 1e-12) for k in range(20)]
    text = step_bound.lines(bounds).split("\n")
    assert text[0].startswith("vbound bound 0 pwl(0.000p 1 ")
    assert all(line.startswith("+ ") for line in text[1:-2])
    assert text[-3].endswith(")")
    assert sum(line.count("p ") for line in text[:-2]) == 2 * len(bounds) - 1


@pytest.mark.parametrize("bounds", [[], [(1e-12, 1e-12)], [(0.0, 1e-12), (1e-12, 2e-12)],
                                    [(0.0, 1e-12), (5e-12, 2e-12), (4e-12, 1e-12)]])
def test_lines_refuse_bounds_that_do_not_start_at_zero_or_crowd(bounds):
    with pytest.raises(SimulationError):
        step_bound.lines(bounds)


def test_merged_takes_the_smallest_step_and_the_default_elsewhere():
    windows = [(1e-9, 3e-9, 4e-12), (2e-9, 2.5e-9, 1e-12), (5e-9, 6e-9, 2e-12)]
    assert step_bound.merged(windows, 8e-9, 10e-12) == [
        (0.0, 10e-12), (1e-9, 4e-12), (2e-9, 1e-12), (2.5e-9, 4e-12), (3e-9, 10e-12), (5e-9, 2e-12),
        (6e-9, 10e-12)]
    assert step_bound.merged(list(reversed(windows)), 8e-9, 10e-12) == step_bound.merged(windows, 8e-9, 10e-12)


def test_merged_joins_short_stretches_to_the_finer_step():
    windows = [(1e-9, 2e-9, 4e-12), (2.0005e-9, 3e-9, 1e-12)]
    found = step_bound.merged(windows, 4e-9, 10e-12)
    assert found == [(0.0, 10e-12), (1e-9, 4e-12), (2e-9, 1e-12), (3e-9, 10e-12)]
    step_bound.lines(found)


def test_prepare_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        step_bound.prepare(tmp_path / "run")
