"""Sampler bench measurements"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sampler  # noqa: E402
from slotune import sampler_deck  # noqa: E402

VDD = 0.7
PS = 1e-12
CORNER = SimpleNamespace(vdd=VDD)


def pwl(points, time):
    """Sample a piecewise-linear wave given as (time, value) pairs."""
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def record(offsets, early, settle=(30 * PS, 30 * PS), current=-1e-3, stuck=None):
    """Waveforms of a sweep with known offsets, decisions and latch settling times.

    settle gives the times for the rising and the falling latch output to come within a tenth of
    their rails; stuck names a cycle whose latch is still moving when the flip-flop samples it.
    """
    ramp, edges = 10 * PS, sampler_deck.FIRST_EDGE + sampler_deck.PERIOD * np.arange(len(offsets) + 2)
    stop = edges[-1] + sampler_deck.PERIOD / 2
    clk, d = [(0.0, 0.0)], [(0.0, 0.0)]
    for edge in edges:
        fall = edge + sampler_deck.PERIOD / 2
        clk += [(edge - ramp / 2, 0.0), (edge + ramp / 2, VDD), (fall - ramp / 2, VDD), (fall + ramp / 2, 0.0)]
    for edge, offset in zip(edges[1:], offsets):
        rise = edge + offset
        d += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD),
              (rise + sampler_deck.HIGH_TIME - ramp / 2, VDD), (rise + sampler_deck.HIGH_TIME + ramp / 2, 0.0)]
    state = not early[0]
    high = [(0.0, VDD if state else 0.0)]
    low = [(0.0, 0.0 if state else VDD)]
    out = [(0.0, VDD if state else 0.0)]
    for cycle, (edge, decision) in enumerate(zip(edges[1:], early), 1):
        if decision == state:
            continue
        rise_time, fall_time = (3e-9, 3e-9) if cycle == stuck else settle
        rising, falling = (high, low) if decision else (low, high)
        rising += [(edge, 0.0), (edge + rise_time / 0.9, VDD)]
        falling += [(edge, VDD), (edge + fall_time / 0.9, 0.0)]
        sample = edge + sampler_deck.PERIOD / 2 + 20 * PS
        out += [(sample, VDD if state else 0.0), (sample + ramp, VDD if decision else 0.0)]
        state = decision
    for wave in (clk, d, high, low, out):
        wave.append((stop, wave[-1][1]))
    corners = [point for wave in (clk, d, high, low, out) for point, _ in wave]
    time = np.union1d(np.arange(0.0, stop, 2 * PS), corners)
    table = {"time": time, "v(clk)": pwl(clk, time), "v(d)": pwl(d, time), "v(early)": pwl(out, time),
             "v(xdut.earlyq)": pwl(high, time), "v(xdut.lateq)": pwl(low, time),
             "i(vcell)": np.full_like(time, current)}
    return table, edges


def rows_of(pairs):
    return [{"offset": offset * PS, "early": early, "clean": True, "settled": 30 * PS} for offset, early in pairs]


# Stimulus
def test_source_falls_where_d_must_rise():
    points = [float(word.rstrip("p")) for word in sampler_deck.source_wave([7 * PS, -3 * PS], VDD).split()]
    times, levels = points[0::2], points[1::2]
    falls = [(times[i - 1] + times[i]) / 2 for i in range(1, len(levels)) if levels[i - 1] == VDD and levels[i] == 0.0]
    first = (sampler_deck.FIRST_EDGE + sampler_deck.PERIOD + sampler_deck.RAMP / 2) / PS
    assert falls == pytest.approx([first + 7, first + sampler_deck.PERIOD / PS - 3], abs=1e-3)


# Decisions
def test_decisions_give_offsets_and_signs():
    offsets, early = [-5 * PS, 7 * PS, -2 * PS, 0.5 * PS], [True, False, True, False]
    table, edges = record(offsets, early)
    rows = sampler_deck.decisions(CORNER, table, edges, "test")
    assert [row["offset"] for row in rows] == pytest.approx(offsets, abs=1e-15)
    assert [row["early"] for row in rows] == early
    assert all(row["clean"] for row in rows)


@pytest.mark.parametrize("settle", [(30 * PS, 50 * PS), (50 * PS, 30 * PS)])
def test_decisions_time_the_slower_latch_output(settle):
    table, edges = record([-5 * PS, 5 * PS], [True, False], settle=settle)
    rows = sampler_deck.decisions(CORNER, table, edges, "test")
    assert [row["settled"] for row in rows] == pytest.approx([50 * PS, 50 * PS], abs=0.01 * PS)


def test_decision_that_repeats_has_no_settling_time():
    table, edges = record([-5 * PS, -4 * PS], [True, True])
    rows = sampler_deck.decisions(CORNER, table, edges, "test")
    assert np.isfinite(rows[0]["settled"]) and np.isnan(rows[1]["settled"])


def test_latch_still_moving_at_the_sample_is_not_clean():
    table, edges = record([-5 * PS, 5 * PS, -5 * PS], [True, False, True], stuck=2)
    rows = sampler_deck.decisions(CORNER, table, edges, "test")
    assert [row["clean"] for row in rows] == [True, False, True]
    assert np.isnan(rows[1]["settled"])


def test_decisions_fail_without_a_d_edge():
    table, edges = record([-5 * PS, 5 * PS], [True, False])
    table["v(d)"] = np.where(table["time"] > edges[2] - sampler_deck.PERIOD / 2, 0.0, table["v(d)"])
    with pytest.raises(sampler_deck.BenchError):
        sampler_deck.decisions(CORNER, table, edges, "test")


def test_decisions_fail_without_a_latch_column():
    table, edges = record([-5 * PS], [True])
    del table["v(xdut.lateq)"]
    with pytest.raises(KeyError):
        sampler_deck.decisions(CORNER, table, edges, "test")


def test_level_at_interpolates_and_refuses_times_outside():
    table = {"time": np.array([0.0, 1e-9, 2e-9]), "v(d)": np.array([0.0, 0.7, 0.1])}
    assert sampler_deck.level_at(table, "v(d)", 0.5e-9) == pytest.approx(0.35)
    assert sampler_deck.level_at(table, "v(d)", 1.5e-9) == pytest.approx(0.4)
    with pytest.raises(sampler_deck.BenchError):
        sampler_deck.level_at(table, "v(d)", 2.5e-9)


# Clock edges
def test_clock_edges_of_a_sweep():
    table, edges = record([-5 * PS, 5 * PS], [True, False])
    assert sampler_deck.clock_edges(table, VDD, 2, "test") == pytest.approx(edges, abs=1e-15)
    with pytest.raises(sampler_deck.BenchError):
        sampler_deck.clock_edges(table, VDD, 3, "test")


# Flip points
def test_flip_point_lies_between_the_last_early_and_first_late():
    pairs = [(3, False), (-3, True), (1, False), (0, True), (-1, True), (2, False), (-2, True)]
    assert sampler_deck.flip_point(rows_of(pairs)) == pytest.approx(0.5 * PS, abs=1e-16)
    assert sampler_deck.flip_point(rows_of(pairs[::-1])) == pytest.approx(0.5 * PS, abs=1e-16)


@pytest.mark.parametrize("pairs", [
    [(-3, True), (-1, True), (1, True), (3, True)],
    [(-3, False), (-1, False), (1, False), (3, False)],
    [(-3, False), (-1, False), (1, True), (3, True)],
    [(-1000, True), (600, False), (1000, False)],
    [],
])
def test_flip_point_refuses_sweeps_without_a_clear_flip(pairs):
    with pytest.raises(sampler_deck.BenchError):
        sampler_deck.flip_point(rows_of(pairs))


@pytest.mark.parametrize("early_flip, late_flip", [(4.85, 4.45), (4.45, 4.85)])
def test_two_way_keeps_each_direction_apart(early_flip, late_flip):
    rising = [step * 0.1 + 4.0 for step in range(13)]
    big = sampler_deck.LARGE / PS
    pairs = ([(-big, True)] + [(offset, offset < early_flip) for offset in rising]
             + [(big, False)] + [(offset, offset < late_flip) for offset in rising[::-1]])
    after_early, after_late = sampler_deck.two_way(rows_of(pairs), len(rising))
    assert after_early == pytest.approx(early_flip * PS, abs=1e-16)
    assert after_late == pytest.approx(late_flip * PS, abs=1e-16)


def test_two_way_refuses_a_wrong_lead_or_length():
    big = sampler_deck.LARGE / PS
    pairs = [(-big, False), (0, True), (1, False), (big, False), (1, False), (0, True)]
    with pytest.raises(sampler_deck.BenchError):
        sampler_deck.two_way(rows_of(pairs), 2)
    pairs[0] = (-big, True)
    assert sampler_deck.two_way(rows_of(pairs), 2) == pytest.approx((0.5 * PS, 0.5 * PS), abs=1e-16)
    with pytest.raises(sampler_deck.BenchError):
        sampler_deck.two_way(rows_of(pairs), 3)


def test_wrong_counts_far_errors_and_unclean_decisions():
    rows = rows_of([(-10, True), (-5, False), (-2, False), (2, True), (6, True), (10, False)])
    assert sampler.wrong(rows, 0.0) == 2
    rows[0]["clean"] = False
    assert sampler.wrong(rows, 0.0) == 3
    assert sampler.wrong(rows, -8 * PS) == 3


# Offsets at the pins
def test_place_and_pin_skew():
    big = sampler_deck.LARGE
    rows = rows_of([(-1001, True), (4.3, True), (999, False), (6.0, False)])
    planned = [-big, 5 * PS, big, 5 * PS]
    assert sampler_deck.pin_skew(rows, planned) == pytest.approx(-1 * PS, abs=1e-16)
    placed = sampler_deck.place(rows, planned, -1 * PS)
    assert [row["offset"] for row in placed] == pytest.approx([-big - PS, 4 * PS, big - PS, 4 * PS], abs=1e-16)
    assert [row["pin"] for row in placed] == pytest.approx([-1001 * PS, 4.3 * PS, 999 * PS, 6 * PS], abs=1e-16)


def test_place_and_pin_skew_refuse_garbled_input():
    rows = rows_of([(1, True), (2, False)])
    with pytest.raises(sampler_deck.BenchError):
        sampler_deck.place(rows, [1 * PS], 0.0)
    with pytest.raises(sampler_deck.BenchError):
        sampler_deck.pin_skew(rows, [1 * PS, 2 * PS])


# Settling
@pytest.mark.parametrize("times", [(40, 70), (70, 40)])
def test_settling_takes_the_slower_of_a_pair(times):
    pair = rows_of([(-1, True), (1, False)])
    for row, time in zip(pair, times):
        row["settled"] = time * PS
    assert sampler.settling(pair, 0.0) == pytest.approx(70 * PS)


def test_settling_of_a_wrong_or_unsettled_pair():
    pair = rows_of([(-1, False), (1, False)])
    assert sampler.settling(pair, 0.0) is None
    pair = rows_of([(-1, True), (1, False)])
    pair[1]["settled"] = np.nan
    with pytest.raises(sampler_deck.BenchError):
        sampler.settling(pair, 0.0)
    with pytest.raises(sampler_deck.BenchError):
        sampler.settling(pair[:1], 0.0)


# Power
def test_power_from_the_cell_supply():
    table, edges = record([-5 * PS, 5 * PS, -5 * PS], [True, False, True], current=-2e-3)
    corner = SimpleNamespace(vdd=VDD)
    assert sampler.power(corner, table, edges) == pytest.approx(1.4e-3, rel=1e-6)

    # Ignore current outside the sweep cycles
    table["i(vcell)"] = np.where(table["time"] < edges[1], -1.0, table["i(vcell)"])
    assert sampler.power(corner, table, edges) == pytest.approx(1.4e-3, rel=1e-3)


def test_power_refuses_a_reversed_current_or_missing_edges():
    table, edges = record([-5 * PS, 5 * PS], [True, False], current=2e-3)
    with pytest.raises(sampler_deck.BenchError):
        sampler.power(CORNER, table, edges)
    table["i(vcell)"] = -table["i(vcell)"]
    with pytest.raises(sampler_deck.BenchError):
        sampler.power(CORNER, table, edges[:2])


# Netlist
def test_check_cells_names_the_missing_inverter(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sampler clk d early vdd vss\n.ends\n.SUBCKT INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n")
    corner = SimpleNamespace(netlist=str(netlist))
    with pytest.raises(sampler_deck.BenchError, match="INVx2"):
        sampler_deck.check_cells(corner)
    netlist.write_text(netlist.read_text() + ".subckt INVx2_ASAP7_75t_R VSS VDD A Y\n.ends\n")
    sampler_deck.check_cells(corner)


def step_at(bounds, time):
    """Largest step at a time from the (start, step) list of a run."""
    return [step for start, step in bounds if start <= time][-1]


def test_step_bounds_are_fine_at_every_edge_and_coarse_between():
    offsets = [-sampler_deck.LARGE, 0.0, sampler_deck.LARGE]
    bounds = sampler_deck.step_bounds(offsets, 4e-12, 20e-12)
    window, first = sampler_deck.WINDOW_STEP, sampler_deck.FIRST_EDGE
    print("step bounds:", [(round(start * 1e12), step * 1e12) for start, step in bounds])
    assert step_at(bounds, 0.5e-9) == window
    for cycle in range(len(offsets) + 2):
        rise = first + cycle * sampler_deck.PERIOD
        assert step_at(bounds, rise - 10e-12) == window
        assert step_at(bounds, rise + 300e-12) == window
        assert step_at(bounds, rise + 1.2e-9) == 4e-12
        assert step_at(bounds, rise + 2.1e-9) == window
        if 1 <= cycle <= len(offsets):
            assert step_at(bounds, rise + 3e-9) == 20e-12

    # A d edge a nanosecond ahead of its clk edge falls in the low phase, and still gets fine steps
    assert step_at(bounds, first + sampler_deck.PERIOD - 1e-9) == window
    assert step_at(bounds, first + sampler_deck.PERIOD - 1.2e-9) == 20e-12
    starts = [start for start, _ in bounds]
    assert starts[0] == 0 and all(later - earlier >= 2e-12 for earlier, later in zip(starts, starts[1:]))
    assert all(a[1] != b[1] for a, b in zip(bounds, bounds[1:]))


def test_bound_source_steps_in_ps_and_deck_takes_the_largest_step():
    corner = SimpleNamespace(vdd=VDD, preamble=lambda: "* corner")
    offsets = [0.0, 1e-12, -0.5e-12]
    text = sampler_deck.deck(corner, offsets, "sweep", (4e-12, 20e-12))
    assert "nbound bound step_bound" in text and ".model step_bound step_bound" in text
    assert ".tran 1p 20.5000n 0 20p uic" in text
    pairs = " ".join(line.lstrip("+") for line in text.split("\n") if line.startswith(("vbound", "+")))
    words = pairs.split("pwl(")[1].rstrip(")").split()
    times = [float(word[:-1]) for word in words[::2]]
    levels = [float(word) for word in words[1::2]]
    assert set(levels) == {1.0, 4.0, 20.0} and times == sorted(times)
    plain = sampler_deck.deck(corner, offsets, "sweep")
    assert "bound" not in plain and ".tran 1p 20.5000n 0 1p uic" in plain
