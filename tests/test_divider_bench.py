"""Divider bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
from slotune.waves import MeasureError  # noqa: E402

VDD = 0.7
EDGE = 10e-12


def waveform(time, changes, initial):
    """Logic levels with linear edges at the given (time, level) changes."""
    value = np.full(len(time), initial * VDD)
    level = initial
    for at, new in sorted(changes):
        value += (new - level) * VDD * np.clip((time - at) / EDGE, 0, 1)
        level = new
    return value


def chain_table(ratio, period=200e-12, release=1e-9, stop=9e-9, offset=0.4, rises=None, skip=0, step=1e-12):
    """Ring, restart, clk_half and fb of a chain released at a known time.

    Ring edges are numbered from 1 at the first one after the release. clk_half toggles at every
    edge from number 1 + skip, rising at the second, and fb rises at the given numbers (every 2M by
    default) and stays high for 2 floor(M/2) ring periods."""
    time = np.arange(0, stop, step)
    numbers = np.arange(-int(release / period) + 1, int((stop - release) / period) + 1)
    ring = release + (offset + numbers - 1) * period
    ring = ring[ring > EDGE]

    def at(number):
        return release + (offset + number - 1) * period

    count = int((stop - release) / period)
    rises = list(range(2 * ratio, count, 2 * ratio)) if rises is None else rises
    high = 2 * (ratio // 2)
    fb_changes = [(at(high) + 30e-12, 0)]
    for number in rises:
        fb_changes += [(at(number) + 30e-12, 1), (at(number + high) + 30e-12, 0)]
    return {
        "time": time,
        "v(n3)": waveform(time, [(edge, 1) for edge in ring] + [(edge + period / 2, 0) for edge in ring], 0),
        "v(restart)": waveform(time, [(release, 0)], 1),
        "v(clk_half)": waveform(time, [(at(number) + 15e-12, (number - skip) % 2 == 0)
                                                  for number in range(1 + skip, count)], 1),
        "v(fb)": waveform(time, [change for change in fb_changes if change[0] < stop], 1),
    }


def segment(ratio, period=200e-12, start=0.0):
    return {"ratio": ratio, "start": start, "period": period}


def test_period_between_gives_the_edge_spacing():
    edges = np.arange(40) * 250e-12
    assert divider.period_between(edges, 1e-9, 8e-9) == pytest.approx(250e-12, rel=1e-9)


def test_period_between_uses_only_edges_inside_the_window():
    edges = np.concatenate([np.arange(10) * 100e-12, 1e-9 + np.arange(1, 11) * 300e-12])
    assert divider.period_between(edges, 1.05e-9, 5e-9) == pytest.approx(300e-12, rel=1e-9)


def test_period_between_fails_with_too_few_edges():
    with pytest.raises(MeasureError):
        divider.period_between(np.array([1e-9, 2e-9, 3e-9]), 0, 4e-9)
    with pytest.raises(MeasureError):
        divider.period_between(np.array([np.nan] * 8), 0, 4e-9)


def test_causes_gives_the_last_edge_before():
    edges = np.array([1.0, 2.0, 3.0])
    assert list(divider.causes(edges, [1.5, 3.5, 0.5, 2.9])) == [0, 2, -1, 1]


def test_causes_fails_on_unordered_edges():
    with pytest.raises(MeasureError):
        divider.causes([1.0, 3.0, 2.0], [2.5])


@pytest.mark.parametrize("ratio", divider.RATIOS)
def test_check_segment_passes_a_right_count(ratio):
    table = chain_table(ratio)
    windows, restart_error, feedback = divider.check_segment(table, VDD, segment(ratio), 9e-9)
    assert (windows, restart_error) == (0, 0)
    assert len(feedback) == int((9e-9 - 1e-9) / 200e-12 / (2 * ratio))


def test_check_segment_counts_a_late_second_edge_once():
    # Move the second fb edge one clk_half period late, inside the second window
    table = chain_table(7, rises=[14, 30])
    assert divider.check_segment(table, VDD, segment(7), 9e-9)[:2] == (1, 0)


def test_check_segment_finds_an_early_first_edge():
    table = chain_table(8, rises=[14, 30])
    windows, restart_error, _ = divider.check_segment(table, VDD, segment(8), 9e-9)
    assert restart_error == 1 and windows == 2


def test_check_segment_finds_a_missing_fb():
    table = chain_table(6, rises=[])
    windows, restart_error, feedback = divider.check_segment(table, VDD, segment(6), 9e-9)
    assert restart_error == 1 and windows >= 1 and len(feedback) == 0


def test_check_segment_accepts_an_edge_at_the_release():
    # The first ring edge lands 10 ps after the release, so the count may start at the next one
    table = chain_table(9, offset=0.05, rises=[19, 37], skip=1)
    assert divider.check_segment(table, VDD, segment(9), 9e-9)[:2] == (0, 0)


def test_check_segment_rejects_a_late_start_away_from_the_release():
    table = chain_table(9, offset=0.5, rises=[19, 37], skip=1)
    windows, restart_error, _ = divider.check_segment(table, VDD, segment(9), 9e-9)
    assert restart_error == 1 and windows == 2


def test_check_segment_fails_without_one_release():
    table = chain_table(6)
    table["v(restart)"] = np.full(len(table["time"]), VDD)
    with pytest.raises(MeasureError):
        divider.check_segment(table, VDD, segment(6), 9e-9)
    table["v(restart)"] = waveform(table["time"], [(1e-9, 0), (2e-9, 1), (3e-9, 0)], 1)
    with pytest.raises(MeasureError):
        divider.check_segment(table, VDD, segment(6), 9e-9)


def test_check_segment_fails_on_a_missing_column():
    table = chain_table(6)
    del table["v(clk_half)"]
    with pytest.raises(KeyError):
        divider.check_segment(table, VDD, segment(6), 9e-9)


def test_fb_widths_measures_high_not_low_time():
    time = np.arange(0, 10e-9, 1e-12)
    table = {"time": time, "v(fb)": waveform(time, [(1e-9, 1), (1.9e-9, 0), (4e-9, 1), (5.1e-9, 0), (8e-9, 1)], 0)}
    assert divider.fb_widths(table, VDD, 0, 10e-9) == pytest.approx([0.9e-9, 1.1e-9], abs=1e-13)
    assert divider.fb_widths(table, VDD, 2e-9, 10e-9) == pytest.approx([1.1e-9], abs=1e-13)
    assert len(divider.fb_widths(table, VDD, 0, 5e-9)) == 1


def test_fb_widths_fails_on_a_garbled_record():
    with pytest.raises(MeasureError):
        divider.fb_widths({"time": np.array([0.0]), "v(fb)": np.array([0.0])}, VDD, 0, 1e-9)


def test_target_band_interpolates_between_end_codes():
    assert divider.target_band(100e-12, 355e-12) == 122
    assert divider.target_band(150e-12, 700e-12) == round(255 * (1e-9 / 4.5 - 150e-12) / 550e-12)


def test_target_band_is_none_outside_the_range():
    assert divider.target_band(230e-12, 700e-12) is None
    assert divider.target_band(100e-12, 200e-12) is None


def test_target_band_fails_on_swapped_periods():
    with pytest.raises(MeasureError):
        divider.target_band(355e-12, 100e-12)
    with pytest.raises(MeasureError):
        divider.target_band(0.0, 100e-12)


def test_plan_lengths_and_starts():
    period = 200e-12
    segments, stop = divider.plan("fast", {}, period, (6, 9), 2)
    first, second = segments
    assert first["hold"] == pytest.approx(divider.HOLD + 5 * period)
    assert second["hold"] == pytest.approx(divider.HOLD + 2 * period)
    assert first["length"] == pytest.approx(first["hold"] + (24 + 4) * period)
    assert second["length"] == pytest.approx(second["hold"] + (36 + 4) * period)
    assert second["start"] == pytest.approx(first["length"])
    assert stop == pytest.approx(first["length"] + second["length"], abs=1e-12)
    assert stop >= first["length"] + second["length"]


def test_plan_keeps_a_whole_pulse_after_a_single_edge():
    period = 1e-9 / 4.5
    (target,), stop = divider.plan("target", {}, period, (9,), 1, start=10e-9, pulse=True)
    assert target["start"] == 10e-9
    assert target["length"] == pytest.approx(target["hold"] + (18 + 8 + 4) * period)
    (plain,), _ = divider.plan("slow", {}, period, (9,), 1)
    assert plain["length"] == pytest.approx(plain["hold"] + (18 + 4) * period)


def test_plan_fails_on_a_bad_request():
    with pytest.raises(MeasureError):
        divider.plan("fast", {}, -1e-10, (6,), 2)
    with pytest.raises(MeasureError):
        divider.plan("fast", {}, 1e-10, (), 2)
    with pytest.raises(MeasureError):
        divider.plan("fast", {}, 1e-10, (6,), 0)


def test_planned_segments_pass_the_check():
    period = 200e-12
    segments, stop = divider.plan("slow", {}, period, (7,), 1)
    release = segments[0]["start"] + segments[0]["hold"]
    table = chain_table(7, period=period, release=release, stop=stop)
    assert divider.check_segment(table, VDD, segments[0], stop)[:2] == (0, 0)


@pytest.mark.parametrize("widths", [[1.70e-9, 1.80e-9], [1.80e-9, 1.70e-9]])
def test_fb_high_figures_take_the_shortest_and_scale_it(widths):
    period = 1e-9 / 4.717
    scaled, periods = divider.fb_high_figures(widths, period)
    assert scaled == pytest.approx(1.70e-9 * 4.717 / 4.5, rel=1e-9)
    assert periods == round(1.70e-9 / period, 3)


def test_fb_high_figures_at_the_target_are_unscaled():
    scaled, periods = divider.fb_high_figures([8 / 4.5e9], 1 / 4.5e9)
    assert scaled == pytest.approx(8 / 4.5e9) and periods == 8.0


def test_fb_high_figures_fail_without_a_pulse():
    with pytest.raises(MeasureError):
        divider.fb_high_figures([], 2e-10)
    with pytest.raises(MeasureError):
        divider.fb_high_figures([1e-9], 0.0)
    with pytest.raises(MeasureError):
        divider.fb_high_figures([-1e-9], 2e-10)


@pytest.mark.parametrize("order", [1, -1])
def test_totals_add_every_restart(order):
    results = [{"windows": 0, "restart_error": 1}, {"windows": 2, "restart_error": 0}][::order]
    assert divider.totals(results) == (2, 1)


def test_totals_fail_without_results():
    with pytest.raises(MeasureError):
        divider.totals([])


def test_chain_power_is_positive_for_drawn_current():
    time = np.arange(0, 4e-9, 1e-12)
    fb = waveform(time, [(1e-9, 1), (1.5e-9, 0), (2e-9, 1), (2.5e-9, 0), (3e-9, 1)], 0)
    current = np.where((time > 2.2e-9) & (time < 2.7e-9), -20e-6, 0.0)
    table = {"time": time, "v(fb)": fb, "i(vdd_div)": current}
    assert divider.chain_power(table, VDD, 0.5e-9) == pytest.approx(20e-6 * 0.5 * VDD, rel=1e-2)


def test_chain_power_fails_with_one_fb_edge():
    time = np.arange(0, 4e-9, 1e-12)
    table = {"time": time, "v(fb)": waveform(time, [(1e-9, 1)], 0), "i(vdd_div)": np.zeros(len(time))}
    with pytest.raises(MeasureError):
        divider.chain_power(table, VDD, 0.5e-9)


def test_code_levels_of_named_codes():
    slow = divider.code_levels("slow")
    fast = divider.code_levels("fast", 5)
    assert all(slow[name] == 1 for name in slow)
    assert [fast[f"band{i}"] for i in range(8)] == [1, 0, 1, 0, 0, 0, 0, 0]
    assert all(fast[name] == 0 for name in divider.FINE_LINES)


class Stop(Exception):
    """Ends a chain run after its ngspice runs."""


def failing_runs(monkeypatch, tmp_path, failures, message="Timestep too small; time = 2.2e-09"):
    """Patch the chain run's deck, ngspice and reader: the first runs fail with the message in their log."""
    steps = []

    def deck(corner, segments, stop, name, step):
        steps.append(step)
        return "deck"

    def run(text, folder, name):
        if len(steps) <= failures:
            (folder / f"{name}.log").write_text(message + "\n")
            raise divider.SimulationError(f"{name}: ngspice stopped")

    def read_table(*arguments, **options):
        raise Stop

    monkeypatch.setattr(divider, "ring_deck", deck)
    monkeypatch.setattr(divider, "run", run)
    monkeypatch.setattr(divider, "read_table", read_table)
    return steps


@pytest.mark.parametrize("failures", [0, 1, 2])
def test_chain_run_reruns_at_two_thirds_and_half_the_step(monkeypatch, tmp_path, failures):
    steps = failing_runs(monkeypatch, tmp_path, failures)
    with pytest.raises(Stop):
        divider.chain_run(None, tmp_path, "fast", [], 30e-9, 3e-12)
    assert steps == pytest.approx([3e-12, 2e-12, 1.5e-12][:failures + 1])


def test_chain_run_gives_up_after_the_last_step_or_another_failure(monkeypatch, tmp_path):
    steps = failing_runs(monkeypatch, tmp_path, 3)
    with pytest.raises(divider.SimulationError):
        divider.chain_run(None, tmp_path, "fast", [], 30e-9, 3e-12)
    assert len(steps) == 3
    steps = failing_runs(monkeypatch, tmp_path, 1, "Error: unknown subckt")
    with pytest.raises(divider.SimulationError):
        divider.chain_run(None, tmp_path, "fast", [], 30e-9, 3e-12)
    assert len(steps) == 1
