"""Waveform measurements"""

import math

import numpy as np
import pytest

from slotune import waves


def square(frequency, duty=0.5, delay=0.0, stop=10e-9, step=1e-13, vdd=0.7, edge=10e-12):
    """A trapezoidal clock with known edges."""
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    period = 1 / frequency
    rise, high = edge / period, duty
    value = np.where(phase < rise, phase / rise, np.where(phase < high, 1.0, np.where(phase < high + rise, 1 - (phase - high) / rise, 0.0)))
    return time, vdd * value


def test_frequency_of_known_clock():
    time, value = square(4e9)
    edges = waves.crossings(time, value, 0.35)
    assert waves.frequency(edges) == pytest.approx(4e9, rel=1e-4)


def test_frequency_tells_two_clocks_apart():
    time, slow = square(2e9)
    _, fast = square(4e9)
    assert waves.frequency(waves.crossings(time, fast, 0.35)) / waves.frequency(waves.crossings(time, slow, 0.35)) == pytest.approx(2, rel=1e-4)


def test_rising_and_falling_edges_differ_by_the_high_time():
    time, value = square(1e9, duty=0.3)
    rises = waves.crossings(time, value, 0.35, "rise")
    falls = waves.crossings(time, value, 0.35, "fall")
    assert falls[0] - rises[0] == pytest.approx(0.3e-9, abs=1e-13)
    assert waves.pulse_widths(time, value, 0.35) == pytest.approx(0.3e-9, abs=1e-13)


def test_unknown_edge_fails():
    time, value = square(1e9)
    with pytest.raises(waves.MeasureError):
        waves.crossings(time, value, 0.35, "both")


def test_phase_error_sign_and_size():
    reference = np.arange(10) * 4e-9
    late = reference + 30e-12
    early = reference - 45e-12
    assert waves.phase_errors(reference, late, 4e-9) == pytest.approx(30e-12)
    assert waves.phase_errors(reference, early, 4e-9) == pytest.approx(-45e-12)


def test_phase_error_far_edge_is_not_a_number():
    errors = waves.phase_errors([0.0, 4e-9], [4.5e-9], 4e-9)
    assert math.isnan(errors[0]) and errors[1] == pytest.approx(0.5e-9)


def test_too_few_edges_fail():
    with pytest.raises(waves.MeasureError):
        waves.frequency([1e-9, 2e-9])
    with pytest.raises(waves.MeasureError):
        waves.phase_errors([], [1e-9], 4e-9)


def test_table_reads_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n 2e-9 0.5 0.6\n")
    table = waves.read_table(path, ["v(a)", "v(b)"], stop=2e-9)
    assert list(table["v(b)"]) == [0.2, 0.4, 0.6]
    assert table["time"][-1] == 2e-9


@pytest.mark.parametrize("text, reason", [
    (" time v(a)\n 0 0.1\n 1e-9 0.3\n", "no column"),
    (" time v(a) v(b)\n 0 0.1 0.2\n 1e-9 x 0.4\n", "unreadable"),
    (" time v(a) v(b)\n 0 0.1 0.2\n 1e-9 0.3\n", "values for"),
    (" time v(a) v(b)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n", "short of"),
    ("", "empty"),
    (" time v(a) v(b)\n 2e-9 0.1 0.2\n 1e-9 0.3 0.4\n 3e-9 0.3 0.4\n", "backwards"),
])
def test_garbled_table_fails(tmp_path, text, reason):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(waves.MeasureError, match=reason):
        waves.read_table(path, ["v(a)", "v(b)"], stop=2e-9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="no waveform"):
        waves.read_table(tmp_path / "none.txt", ["v(a)"])


def test_settled_error_takes_the_last_cycles():
    reference = np.arange(48) * 4e-9
    feedback = reference + np.where(np.arange(48) < 28, 80e-12, 3e-12)
    assert waves.settled_error(reference, feedback, 4e-9) == pytest.approx(3e-12)
    assert waves.settled_error(reference, feedback, 4e-9, cycles=21) == pytest.approx((80e-12 + 20 * 3e-12) / 21)


def test_settled_error_keeps_the_sign():
    reference = np.arange(30) * 4e-9
    assert waves.settled_error(reference, reference - 6e-12, 4e-9) == pytest.approx(-6e-12)


def test_settled_error_needs_every_edge():
    reference = np.arange(30) * 4e-9
    feedback = np.delete(reference + 1e-12, 25)
    with pytest.raises(waves.MeasureError, match="no feedback edge"):
        waves.settled_error(reference, feedback, 4e-9)
    with pytest.raises(waves.MeasureError, match="fewer than"):
        waves.settled_error(reference[:10], reference[:10], 4e-9)


def test_supply_power_window_ends_between_samples():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    assert waves.supply_power(time, current, 1.0, 0.5e-9, 2.5e-9) == pytest.approx(2.0e-3, rel=1e-9)
    assert waves.supply_power(time, current, 1.0, 2.25e-9, 2.75e-9) == pytest.approx(3.0e-3, rel=1e-9)


@pytest.mark.parametrize("time, current", [([], []), ([0.0], [-1e-3]), ([0.0, 1e-9], [-1e-3])])
def test_supply_power_needs_a_whole_record(time, current):
    with pytest.raises(waves.MeasureError, match="two or more points"):
        waves.supply_power(time, current, 0.7, 0.0, 1e-9)


def test_supply_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert waves.supply_power(time, current, 0.7, 5e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-2)
    assert waves.supply_power(time, current, 0.7, 0, 4.9e-9) == pytest.approx(0.7e-3, rel=1e-2)
    with pytest.raises(waves.MeasureError):
        waves.supply_power(time, current, 0.7, 5e-9, 11e-9)


def clock_edges(rise, fall, period=1e-9, stop=5e-9, vdd=0.7, delay=0.2e-9):
    """A clock with separate rise and fall times, as exact corner points."""
    points = []
    for start in np.arange(delay, stop - period, period):
        points += [(start, 0.0), (start + rise, vdd), (start + period / 2, vdd), (start + period / 2 + fall, 0.0)]
    time = np.concatenate(([0.0], [t for t, _ in points], [stop]))
    value = np.concatenate(([0.0], [v for _, v in points], [0.0]))
    return time, value


@pytest.mark.parametrize("rise, fall", [(10e-12, 30e-12), (30e-12, 10e-12)])
def test_edge_durations_of_known_edges(rise, fall):
    time, value = clock_edges(rise, fall)
    durations = waves.edge_durations(time, value, 0.7)
    assert len(durations) == 8
    assert durations[:4] == pytest.approx(0.6 * rise, abs=1e-16)
    assert durations[4:] == pytest.approx(0.6 * fall, abs=1e-16)
    assert durations.max() == pytest.approx(0.6 * max(rise, fall), abs=1e-16)


def test_edge_durations_skip_an_edge_cut_by_the_record():
    time, value = clock_edges(40e-12, 40e-12)
    cut = time >= 0.2e-9 + 20e-12
    durations = waves.edge_durations(time[cut], value[cut], 0.7)
    assert len(durations) == 7
    assert durations == pytest.approx(24e-12, abs=1e-16)


def test_edge_durations_follow_the_swing():
    time, value = clock_edges(20e-12, 20e-12, vdd=0.7)
    assert waves.edge_durations(time, value, 0.7) == pytest.approx(12e-12, abs=1e-16)
    assert waves.edge_durations(time, 2 * value, 1.4) == pytest.approx(12e-12, abs=1e-16)


def test_edge_durations_without_edges_fail():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(waves.MeasureError, match="no whole edge"):
        waves.edge_durations(time, np.full(101, 0.35), 0.7)
    with pytest.raises(waves.MeasureError, match="no whole edge"):
        waves.edge_durations(time, 0.3 * time / 1e-9, 0.7)
    with pytest.raises(waves.MeasureError):
        waves.edge_durations(time, np.zeros(50), 0.7)


def test_supply_power_takes_the_sign_of_the_source_current():
    time = np.linspace(0, 4e-9, 401)
    current = -2e-3 * (1 + np.sin(2 * np.pi * 1e9 * time))
    assert waves.supply_power(time, current, 0.7, 1e-9, 3e-9) == pytest.approx(1.4e-3, rel=1e-3)
    assert waves.supply_power(time, -current, 0.7, 1e-9, 3e-9) == pytest.approx(-1.4e-3, rel=1e-3)
    with pytest.raises(waves.MeasureError):
        waves.supply_power(time, current, 0.7, 3e-9, 1e-9)
