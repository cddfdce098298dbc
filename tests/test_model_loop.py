"""Model loop measurements and blocks"""

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from slotune import fine, model_loop, waves

PERIOD = model_loop.REFERENCE_PERIOD


def vcd(signals, timescale="1 fs"):
    """An eprvcd-style record from {name: [(time in s, value), ...]}, with the first values in $dumpvars."""
    codes = {name: chr(33 + index) for index, name in enumerate(signals)}
    unit = {"1 fs": 1e-15, "1 ps": 1e-12}[timescale]
    lines = ["$date today $end", "$version ngspice 45 $end", f"$timescale {timescale} $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in signals]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"{events[0][1]}{codes[name]}" for name, events in signals.items()]
    lines.append("$end")
    later = sorted((round(time / unit), value, codes[name]) for name, events in signals.items()
                   for time, value in events[1:])
    for tick, value, code in later:
        lines += [f"#{tick}", f"{value}{code}"]
    return "\n".join(lines) + "\n"


def clock(edges, high=PERIOD / 2):
    """Events of a clock with rising edges at the given times."""
    events = [(0.0, 0)]
    for edge in edges:
        events += [(edge, 1), (edge + high, 0)]
    return events


def write(tmp_path, text):
    path = tmp_path / "events.vcd"
    path.write_text(text)
    return path


# Event records

def test_vcd_reads_times_and_values(tmp_path):
    path = write(tmp_path, vcd({"lock": [(0.0, 0), (1.25e-6, 1)], "fb": [(0.0, 1), (3e-9, 0), (7e-9, 1)]}))
    events = model_loop.read_vcd(path)
    assert events["lock"][0] == pytest.approx([0.0, 1.25e-6])
    assert list(events["fb"][1]) == [1, 0, 1]


def test_vcd_reads_picosecond_timescale(tmp_path):
    path = write(tmp_path, vcd({"lock": [(0.0, 0), (2e-9, 1)]}, timescale="1 ps"))
    assert model_loop.read_vcd(path)["lock"][0][1] == pytest.approx(2e-9)


def test_vcd_unknown_value_is_nan(tmp_path):
    text = vcd({"lock": [(0.0, 0), (1e-9, 1)]}).replace("0!", "x!", 1)
    values = model_loop.read_vcd(write(tmp_path, text))["lock"][1]
    assert math.isnan(values[0]) and values[1] == 1


def test_vcd_missing_file_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        model_loop.read_vcd(tmp_path / "none.vcd")


def test_vcd_garbled_event_fails(tmp_path):
    text = vcd({"lock": [(0.0, 0), (1e-9, 1)]}).replace("#1000000", "#1e6")
    with pytest.raises(waves.MeasureError):
        model_loop.read_vcd(write(tmp_path, text))


def test_vcd_without_definitions_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        model_loop.read_vcd(write(tmp_path, "$timescale 1 fs $end\n#5\n1!\n"))


# Flags and codes

def test_lock_time_from_flag_record(tmp_path):
    events = model_loop.read_vcd(write(tmp_path, vcd({
        "busy": [(0.0, 0), (0.5e-6, 1), (2.9e-6, 0)], "lock": [(0.0, 0), (2.9e-6, 1)]})))
    start = model_loop.rising_edges(events["busy"])[0]
    assert model_loop.flag_time(events["lock"], start) == pytest.approx(2.4e-6)


def test_lock_before_start_is_not_counted(tmp_path):
    events = model_loop.read_vcd(write(tmp_path, vcd({"lock": [(0.0, 0), (0.1e-6, 1), (0.2e-6, 0), (1.1e-6, 1)]})))
    assert model_loop.flag_time(events["lock"], 0.5e-6) == pytest.approx(0.6e-6)


def test_flag_that_never_rises_gives_none(tmp_path):
    events = model_loop.read_vcd(write(tmp_path, vcd({"lock": [(0.0, 0), (1e-6, 0)]})))
    assert model_loop.flag_time(events["lock"], 0.0) is None


def test_bus_reads_bits_in_order(tmp_path):
    events = model_loop.read_vcd(write(tmp_path, vcd({
        "fine0": [(0.0, 1), (2e-9, 0)], "fine1": [(0.0, 0)], "fine2": [(0.0, 0)], "fine3": [(0.0, 0)],
        "fine4": [(0.0, 0)], "fine5": [(0.0, 1)]})))
    assert list(model_loop.bus_at(events, "fine", 6, np.array([1e-9, 3e-9]))) == [33, 32]


def test_bus_with_missing_bit_fails(tmp_path):
    events = model_loop.read_vcd(write(tmp_path, vcd({"fine0": [(0.0, 1)]})))
    with pytest.raises(waves.MeasureError):
        model_loop.bus_at(events, "fine", 6, np.array([1e-9]))


def test_worst_picks_the_longest_in_both_orders():
    assert model_loop.worst({12: 1.0e-6, 18: 2.5e-6}) == (18, 2.5e-6)
    assert model_loop.worst({12: 2.5e-6, 18: 1.0e-6}) == (12, 2.5e-6)


def test_worst_takes_a_ratio_that_never_locked():
    assert model_loop.worst({12: 2.5e-6, 14: None, 16: 1.0e-6}) == (14, None)
    assert model_loop.worst({12: None, 14: 2.5e-6, 16: 1.0e-6}) == (12, None)


def loop_events(reference, offset, drop=()):
    """An event record of a locked loop with the controller's outputs constant."""
    signals = {"ref_clk": clock(reference), "fb": clock(reference + offset, high=2e-9)}
    levels = {f"band{bit}": 49 >> bit & 1 for bit in range(8)}
    levels.update({f"fine{bit}": 40 >> bit & 1 for bit in range(6)})
    levels.update({f"pump{bit}": 5 >> bit & 1 for bit in range(4)})
    levels.update({"early": 0, "m0": 0, "m1": 1, "pfd_en": 1, "restart": 0, "lock": 1, "fail": 0, "busy": 0, "marker": 0,
                   "done": 1, "error0": 0, "error1": 0, "error2": 0})
    signals.update({name: [(0.0, level)] for name, level in levels.items() if name not in drop})
    return signals


def test_history_reads_codes_and_errors(tmp_path):
    reference = 1e-9 + PERIOD * np.arange(60)
    events = model_loop.read_vcd(write(tmp_path, vcd(loop_events(reference, -6e-12))))
    edges, errors, columns = model_loop.history(events)
    assert len(edges) == 60 and errors == pytest.approx(-6e-12, abs=1e-15)
    assert set(columns["band"]) == {49} and set(columns["fine"]) == {40} and set(columns["m"]) == {2}
    model_loop.write_history(tmp_path / "history.txt", edges, errors, columns)
    rows = (tmp_path / "history.txt").read_text().split("\n")
    assert rows[0].split()[:4] == ["time_us", "phase_error_ps", "band", "fine"]
    assert rows[1].split()[1:4] == ["-6.00", "49", "40"]


def test_history_without_a_code_bit_fails(tmp_path):
    reference = 1e-9 + PERIOD * np.arange(60)
    events = model_loop.read_vcd(write(tmp_path, vcd(loop_events(reference, 0.0, drop=("fine3",)))))
    with pytest.raises(waves.MeasureError):
        model_loop.history(events)


def test_history_without_a_flag_fails(tmp_path):
    reference = 1e-9 + PERIOD * np.arange(60)
    events = model_loop.read_vcd(write(tmp_path, vcd(loop_events(reference, 0.0, drop=("lock",)))))
    with pytest.raises(waves.MeasureError):
        model_loop.history(events)


def test_history_of_a_short_record_fails(tmp_path):
    reference = 1e-9 + PERIOD * np.arange(10)
    events = model_loop.read_vcd(write(tmp_path, vcd(loop_events(reference, 0.0))))
    with pytest.raises(waves.MeasureError):
        model_loop.history(events)


# Phase error and settling

def record(errors):
    """Reference edges every period and the phase error of each."""
    edges = 1e-6 + PERIOD * np.arange(len(errors))
    return edges, np.array(errors, float)


def test_phase_error_sign_from_events(tmp_path):
    reference = 1e-9 + PERIOD * np.arange(60)
    for offset in (7e-12, -7e-12):
        text = vcd({"ref_clk": clock(reference), "fb": clock(reference + offset, high=2e-9)})
        events = model_loop.read_vcd(write(tmp_path, text))
        edges = model_loop.rising_edges(events["ref_clk"])
        errors = waves.phase_errors(edges, model_loop.rising_edges(events["fb"]), PERIOD)
        assert errors == pytest.approx(offset, abs=1e-15)


def test_settling_of_a_step_record():
    # 30 cycles at 100 ps, then none: the first window with at most one cycle of 100 ps ends at cycle 48
    edges, errors = record([100e-12] * 30 + [0.0] * 70)
    assert model_loop.settling_time(edges, errors, edges[0]) == pytest.approx(48 * PERIOD)


def test_settling_is_the_same_for_early_and_late_feedback():
    edges, late = record([100e-12] * 30 + [0.0] * 70)
    assert model_loop.settling_time(edges, -late, edges[0]) == model_loop.settling_time(edges, late, edges[0])


def test_settling_counts_from_the_start_time():
    edges, errors = record([100e-12] * 30 + [0.0] * 70)
    assert model_loop.settling_time(edges, errors, edges[10]) == pytest.approx(38 * PERIOD)


def test_settling_of_a_decaying_error():
    # Error 300 ps times 0.9 each cycle: the window mean falls under 10 ps at a known cycle
    errors = 300e-12 * 0.9 ** np.arange(200)
    edges, errors = record(errors)
    means = np.convolve(errors, np.ones(20) / 20, mode="valid")
    first = int(np.nonzero(means < 10e-12)[0][0])
    assert model_loop.settling_time(edges, errors, edges[0]) == pytest.approx((first + 19) * PERIOD)
    assert model_loop.settling_time(edges, 2 * errors, edges[0]) > (first + 19 + 5) * PERIOD


def test_a_late_excursion_restarts_the_settling():
    errors = [100e-12] * 30 + [0.0] * 30 + [400e-12] + [0.0] * 60
    edges, errors = record(errors)
    assert model_loop.settling_time(edges, errors, edges[0]) == pytest.approx(80 * PERIOD)


def test_a_missing_feedback_edge_keeps_its_windows_outside():
    errors = [0.0] * 40 + [math.nan] + [0.0] * 60
    edges, errors = record(errors)
    assert model_loop.settling_time(edges, errors, edges[0]) == pytest.approx(60 * PERIOD)


def test_a_record_that_never_settles_gives_none():
    edges, errors = record([50e-12] * 100)
    assert model_loop.settling_time(edges, errors, edges[0]) is None


def test_a_record_too_short_to_show_settling_fails():
    edges, errors = record([100e-12] * 30 + [0.0] * 25)
    with pytest.raises(waves.MeasureError):
        model_loop.settling_time(edges, errors, edges[0])


def test_settling_with_unequal_lengths_fails():
    edges, errors = record([0.0] * 100)
    with pytest.raises(waves.MeasureError):
        model_loop.settling_time(edges[:-1], errors, edges[0])


def test_window_of_alternating_errors_reads_their_magnitude():
    windows = model_loop.window_errors([20e-12, -20e-12] * 10)
    assert len(windows) == 1 and windows[0] == pytest.approx(20e-12, abs=1e-18)


def test_window_of_mixed_errors_reads_their_mean_magnitude():
    windows = model_loop.window_errors([12e-12] * 10 + [-4e-12] * 10)
    assert windows[0] == pytest.approx(8e-12, abs=1e-18)


def test_window_with_a_missing_feedback_edge_is_nan():
    windows = model_loop.window_errors([0.0] * 10 + [math.nan] + [0.0] * 10)
    assert math.isnan(windows[0]) and math.isnan(windows[1])


def test_window_of_too_few_errors_fails():
    with pytest.raises(waves.MeasureError):
        model_loop.window_errors([0.0] * 19)


def test_a_loop_ringing_about_zero_never_settles():
    edges, errors = record([20e-12, -20e-12] * 50)
    assert model_loop.settling_time(edges, errors, edges[0]) is None


def test_ringing_that_dies_settles_like_a_step():
    # 30 cycles of +-100 ps, then none: the same windows as the step record's 100 ps
    edges, errors = record([100e-12, -100e-12] * 15 + [0.0] * 70)
    assert model_loop.settling_time(edges, errors, edges[0]) == pytest.approx(48 * PERIOD)


def test_magnitude_just_over_the_limit_stays_outside():
    # 80 cycles of +-10.5 ps, then +-9.5 ps: the first window with at most 9 of the larger ends at cycle 90
    edges, errors = record([10.5e-12, -10.5e-12] * 40 + [9.5e-12, -9.5e-12] * 30)
    assert model_loop.settling_time(edges, errors, edges[0]) == pytest.approx(90 * PERIOD)


# Lock flag held

def flag_events(tmp_path, lock, fail=((0.0, 0),), busy=((0.0, 0), (0.03e-6, 1)), marker=((0.0, 0),), drop=()):
    """An event record of the controller's flags, with every signal given as (time, value) pairs."""
    signals = {"lock": list(lock), "fail": list(fail), "busy": list(busy), "marker": list(marker)}
    return model_loop.read_vcd(write(tmp_path, vcd({name: events for name, events in signals.items()
                                                    if name not in drop})))


EDGES = PERIOD * np.arange(1, 801)
QUIET = np.full(800, 2e-12)


def test_cold_lock_that_holds_gives_its_time(tmp_path):
    events = flag_events(tmp_path, [(0.0, 0), (1.73e-6, 1), (3.2e-6, 1)])
    assert model_loop.cold_lock(events, EDGES, QUIET) == (pytest.approx(1.70e-6), "")


def test_cold_lock_that_falls_again_gives_none(tmp_path):
    events = flag_events(tmp_path, [(0.0, 0), (1.2e-6, 1), (2.2e-6, 0)])
    time, reason = model_loop.cold_lock(events, EDGES, QUIET)
    assert time is None and "fell 2.170 us" in reason


def test_cold_lock_that_falls_and_rises_again_gives_none(tmp_path):
    events = flag_events(tmp_path, [(0.0, 0), (1.2e-6, 1), (1.5e-6, 0), (1.9e-6, 1)])
    time, reason = model_loop.cold_lock(events, EDGES, QUIET)
    assert time is None and "rose after 1.170 us" in reason


def test_cold_lock_that_turns_unknown_gives_none(tmp_path):
    events = flag_events(tmp_path, [(0.0, 0), (1.2e-6, 1), (2.0e-6, "x")])
    assert model_loop.cold_lock(events, EDGES, QUIET)[0] is None


def test_cold_lock_with_the_fail_flag_raised_gives_none(tmp_path):
    events = flag_events(tmp_path, [(0.0, 0), (1.2e-6, 1)], fail=[(0.0, 0), (2.5e-6, 1)])
    time, reason = model_loop.cold_lock(events, EDGES, QUIET)
    assert time is None and "fail flag" in reason


def test_cold_lock_with_the_fail_flag_raised_before_lock_gives_none(tmp_path):
    events = flag_events(tmp_path, [(0.0, 0), (1.2e-6, 1)], fail=[(0.0, 0), (0.5e-6, 1), (0.6e-6, 0)])
    assert model_loop.cold_lock(events, EDGES, QUIET)[0] is None


def test_cold_lock_that_never_rises_gives_none(tmp_path):
    events = flag_events(tmp_path, [(0.0, 0), (3.2e-6, 0)])
    assert model_loop.cold_lock(events, EDGES, QUIET) == (None, "lock never rose")


def test_cold_lock_without_busy_rising_gives_none(tmp_path):
    events = flag_events(tmp_path, [(0.0, 0), (1.2e-6, 1)], busy=[(0.0, 0)])
    assert model_loop.cold_lock(events, EDGES, QUIET)[0] is None


@pytest.mark.parametrize("flag", ["lock", "fail", "busy"])
def test_cold_lock_without_a_flag_fails(tmp_path, flag):
    events = flag_events(tmp_path, [(0.0, 0), (1.2e-6, 1)], drop=(flag,))
    with pytest.raises(waves.MeasureError):
        model_loop.cold_lock(events, EDGES, QUIET)


def test_cold_lock_from_a_garbled_record_fails(tmp_path):
    text = vcd({"lock": [(0.0, 0), (1.2e-6, 1)], "fail": [(0.0, 0)], "busy": [(0.0, 0), (0.03e-6, 1)]})
    with pytest.raises(waves.MeasureError):
        model_loop.read_vcd(write(tmp_path, text.replace("#30000000", "#3e7")))


def test_worst_cold_lock_takes_a_lock_that_fell_in_both_orders(tmp_path):
    (tmp_path / "held").mkdir()
    (tmp_path / "fell").mkdir()
    held = model_loop.cold_lock(flag_events(tmp_path / "held", [(0.0, 0), (1.73e-6, 1)]), EDGES, QUIET)[0]
    fell = model_loop.cold_lock(flag_events(tmp_path / "fell", [(0.0, 0), (1.2e-6, 1), (2.2e-6, 0)]), EDGES,
                                QUIET)[0]
    assert model_loop.worst({12: held, 14: fell}) == (14, None)
    assert model_loop.worst({12: fell, 14: held}) == (12, None)


def test_cold_lock_with_a_late_excursion_after_lock_gives_none(tmp_path):
    events = flag_events(tmp_path, [(0.0, 0), (1.73e-6, 1)])
    errors = QUIET.copy()
    errors[600:620] = 15e-12
    time, reason = model_loop.cold_lock(events, EDGES, errors)
    assert time is None and "15.00 ps" in reason


def test_cold_lock_ringing_about_zero_after_lock_gives_none(tmp_path):
    events = flag_events(tmp_path, [(0.0, 0), (1.73e-6, 1)])
    ringing = np.where(np.arange(800) % 2, 12e-12, -12e-12)
    assert model_loop.cold_lock(events, EDGES, ringing)[0] is None


def test_cold_lock_ringing_within_the_limit_holds(tmp_path):
    events = flag_events(tmp_path, [(0.0, 0), (1.73e-6, 1)])
    ringing = np.where(np.arange(800) % 2, 9e-12, -9e-12)
    assert model_loop.cold_lock(events, EDGES, ringing)[0] == pytest.approx(1.70e-6)


def test_cold_lock_error_before_lock_does_not_count(tmp_path):
    events = flag_events(tmp_path, [(0.0, 0), (1.73e-6, 1)])
    errors = QUIET.copy()
    errors[:400] = 200e-12
    assert model_loop.cold_lock(events, EDGES, errors)[0] == pytest.approx(1.70e-6)


def test_cold_lock_with_a_missing_feedback_edge_after_lock_gives_none(tmp_path):
    events = flag_events(tmp_path, [(0.0, 0), (1.73e-6, 1)])
    errors = QUIET.copy()
    errors[700] = math.nan
    assert model_loop.cold_lock(events, EDGES, errors)[0] is None


def test_cold_lock_too_near_the_end_to_show_the_error_gives_none(tmp_path):
    events = flag_events(tmp_path, [(0.0, 0), (3.16e-6, 1)])
    time, reason = model_loop.cold_lock(events, EDGES, QUIET)
    assert time is None and "fewer than one window" in reason


def test_cold_lock_with_unequal_edges_and_errors_fails(tmp_path):
    events = flag_events(tmp_path, [(0.0, 0), (1.73e-6, 1)])
    with pytest.raises(waves.MeasureError):
        model_loop.cold_lock(events, EDGES, QUIET[:-1])


# Relock with the lock flag

def relock_record(tmp_path, lock, fail=((0.0, 0),), marker=((0.0, 0), (2.998e-6, 1))):
    """Flags of a relock run and its phase errors: the marker half a cycle before the edge at 3 us, 100 ps
    for 30 cycles from that edge, then none."""
    events = flag_events(tmp_path, lock, fail=fail, marker=marker)
    edges = 2.0e-6 + PERIOD * np.arange(1000)
    errors = np.zeros(1000)
    errors[250:280] = 100e-12
    return events, edges, errors


LOCK_AGAIN = [(0.0, 0), (1.7e-6, 1), (3.01e-6, 0), (3.5e-6, 1)]


def test_relock_that_locks_again_gives_the_settling_time(tmp_path):
    events, edges, errors = relock_record(tmp_path, LOCK_AGAIN)
    time, reason = model_loop.relock_time(events, edges, errors)
    assert time == pytest.approx(48.5 * PERIOD) and "after 0.502 us" in reason


def test_relock_without_a_new_rise_of_lock_gives_none(tmp_path):
    events, edges, errors = relock_record(tmp_path, [(0.0, 0), (1.7e-6, 1)])
    time, reason = model_loop.relock_time(events, edges, errors)
    assert time is None and "lock never rose" in reason


def test_relock_whose_lock_falls_again_gives_none(tmp_path):
    events, edges, errors = relock_record(tmp_path, LOCK_AGAIN + [(5.0e-6, 0)])
    assert model_loop.relock_time(events, edges, errors)[0] is None


def test_relock_with_the_fail_flag_raised_gives_none(tmp_path):
    events, edges, errors = relock_record(tmp_path, LOCK_AGAIN, fail=[(0.0, 0), (4.0e-6, 1)])
    time, reason = model_loop.relock_time(events, edges, errors)
    assert time is None and "fail flag" in reason


def test_relock_that_never_settles_gives_none(tmp_path):
    events, edges, _ = relock_record(tmp_path, LOCK_AGAIN)
    ringing = np.where(np.arange(1000) % 2, 20e-12, -20e-12)
    assert model_loop.relock_time(events, edges, ringing)[0] is None


def test_relock_with_an_excursion_after_lock_again_gives_none(tmp_path):
    events, edges, errors = relock_record(tmp_path, LOCK_AGAIN)
    errors[500:520] = 11e-12
    time, reason = model_loop.relock_time(events, edges, errors)
    assert time is None and "11.00 ps" in reason


def test_relock_without_the_marker_rising_gives_none(tmp_path):
    events, edges, errors = relock_record(tmp_path, LOCK_AGAIN, marker=[(0.0, 0)])
    assert model_loop.relock_time(events, edges, errors)[0] is None


def test_relock_without_a_marker_record_fails(tmp_path):
    events, edges, errors = relock_record(tmp_path, LOCK_AGAIN)
    del events["marker"]
    with pytest.raises(waves.MeasureError):
        model_loop.relock_time(events, edges, errors)


# Tables

def test_tables_from_a_garbled_file_fail(tmp_path):
    path = tmp_path / "model_tables.json"
    path.write_text("{\"band_hz\": ")
    with pytest.raises(model_loop.ModelError):
        model_loop.load_tables(path)


def test_fine_shape_keeps_the_cell_steps():
    steps = [1.5 if code % 4 == 0 else 1.0 for code in range(1, 64)]
    share = np.concatenate(([0.0], np.cumsum(steps))) / sum(steps)
    shape = model_loop.fine_shape(list(1 / (248e-12 * (1 + 0.03 * share))))
    steps = np.diff(shape)
    assert shape[0] == 0 and shape[-1] == pytest.approx(1)
    assert steps[3] / steps[2] == pytest.approx(1.5, rel=1e-3)
    assert steps[4] / steps[2] == pytest.approx(1.0, rel=1e-3)


# Blocks in ngspice

def needs(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not found")


def simulate(folder, text, osdi=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    (folder / "test.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


@pytest.mark.parametrize("ratio", [6, 7, 8, 9])
def test_divider_counts_and_fb_high_time(tmp_path, ratio):
    needs("ngspice")
    ring = 250e-12
    release = 10.1e-9
    simulate(tmp_path, f"""* Divider check
.include "{model_loop.ROOT / 'benches' / 'model_loop_blocks.sp'}"
.param vsupply=0.7 rscale=1 cscale=1
vdd vdd 0 0.7
vclock clock 0 pulse(0 0.7 1n 10p 10p {ring / 2 - 10e-12} {ring})
vrestart restart_a 0 pwl(0 0.7 {release} 0.7 {release + 1e-12} 0)
vm0 m0_a 0 {0.7 * (ratio - 6 & 1)}
vm1 m1_a 0 {0.7 * (ratio - 6 >> 1)}
apins [restart_a m0_a m1_a] [restart m0 m1] model_in
xdiv2 clock restart clk_half vdd 0 div2_model
xdivm clk_half m0 m1 restart fb vdd 0 divm_model
.control
tran 10p 60n 0 1p
eprvcd fb restart > events.vcd
.endc
.end
""")
    events = model_loop.read_vcd(tmp_path / "events.vcd")
    rises = model_loop.rising_edges(events["fb"])
    times, values = events["fb"]
    falls = times[1:][(values[1:] == 0) & (values[:-1] == 1)]
    # Count the first clock crossing after the release as edge 1; bridges and flops add a few ps
    first_clock = 1e-9 + 5e-12 + math.ceil((release - 1e-9 - 5e-12) / ring) * ring
    assert rises[0] - first_clock == pytest.approx((2 * ratio - 1) * ring, abs=8e-12)
    assert np.diff(rises) == pytest.approx(2 * ratio * ring, abs=2e-12)
    highs = falls[falls > rises[0]][:len(rises) - 1] - rises[:-1]
    assert highs == pytest.approx(2 * (ratio // 2) * ring, abs=2e-12)


def test_analysis_seconds_reads_the_last_rusage_line():
    log = "Total analysis time (seconds) = 1.5\nmore\nTotal analysis time (seconds) = 42.6501\n"
    assert model_loop.analysis_seconds(log) == pytest.approx(42.6501)


@pytest.mark.parametrize("log", ["", "Total analysis time (seconds) = \n", "Total elapsed time (seconds) = 3.0\n"])
def test_analysis_seconds_fails_without_the_line(log):
    with pytest.raises(waves.MeasureError):
        model_loop.analysis_seconds(log)


def test_compile_models_refuses_a_source_that_does_not_compile(tmp_path):
    source = tmp_path / "broken.va"
    source.write_text("module broken(;\n")
    with pytest.raises(model_loop.ModelError):
        model_loop.compile_models(tmp_path / "run", [source])


@pytest.mark.parametrize("stop, text", [(6.28401e-6, "6.285u"), (6.284e-6, "6.284u"), (3.2e-6, "3.200u"),
                                        (2.0000000001e-6, "2.000u")])
def test_runs_end_on_the_grid_of_the_vp_record(stop, text):
    assert model_loop.grid_stop(stop) == text


# Failure by the end-band count

def failure_events(tmp_path, band, fine, fail=((0.0, 0), (1.37e-6, 1)), pfd_en=((0.0, 0),),
                   busy=((0.0, 0), (0.03e-6, 1), (1.37e-6, 0)), drop=()):
    """Flags and codes of a failing cold start, with the codes set from the start."""
    signals = {"busy": list(busy), "fail": list(fail), "pfd_en": list(pfd_en)}
    signals.update({f"band{bit}": [(0.0, (band >> bit) & 1)] for bit in range(8)})
    signals.update({f"fine{bit}": [(0.0, (fine >> bit) & 1)] for bit in range(6)})
    return model_loop.read_vcd(write(tmp_path, vcd({name: events for name, events in signals.items()
                                                    if name not in drop})))


@pytest.mark.parametrize("band, fine", [(0, 0), (255, 63)])
def test_end_band_failure_at_either_end(tmp_path, band, fine):
    time, reason = model_loop.end_band_failure(failure_events(tmp_path, band, fine))
    assert time == pytest.approx(1.34e-6) and f"band {band}, fine {fine}" in reason


@pytest.mark.parametrize("band, fine", [(0, 63), (255, 0), (1, 0), (254, 63), (0, 1)])
def test_failure_away_from_an_end_code_is_not_the_end_band(tmp_path, band, fine):
    time, reason = model_loop.end_band_failure(failure_events(tmp_path, band, fine))
    assert time is None and "not at an end band" in reason


def test_failure_after_the_loop_closed_is_not_the_end_band(tmp_path):
    events = failure_events(tmp_path, 0, 0, pfd_en=[(0.0, 0), (1.0e-6, 1), (1.2e-6, 0)])
    time, reason = model_loop.end_band_failure(events)
    assert time is None and "loop had closed" in reason


def test_failure_at_the_timeout_is_not_the_end_band(tmp_path):
    timeout = 0.03e-6 + model_loop.TIMEOUT_CYCLES * PERIOD
    events = failure_events(tmp_path, 0, 0, fail=[(0.0, 0), (timeout + PERIOD, 1)])
    time, reason = model_loop.end_band_failure(events)
    assert time is None and "timeout" in reason


def test_failure_that_falls_again_is_not_held(tmp_path):
    events = failure_events(tmp_path, 255, 63, fail=[(0.0, 0), (1.37e-6, 1), (1.6e-6, 0)])
    assert model_loop.end_band_failure(events)[0] is None


def test_no_failure_gives_none(tmp_path):
    time, reason = model_loop.end_band_failure(failure_events(tmp_path, 0, 0, fail=[(0.0, 0)]))
    assert time is None and reason == "fail never rose"


@pytest.mark.parametrize("name", ["busy", "fail", "pfd_en", "band3"])
def test_end_band_failure_without_a_signal_fails(tmp_path, name):
    with pytest.raises(waves.MeasureError):
        model_loop.end_band_failure(failure_events(tmp_path, 0, 0, drop=(name,)))


# Reference edges on time points

def test_phase_spread_of_edges_on_one_grid():
    edges = 1e-9 + PERIOD * np.arange(50) + 1e-12
    assert model_loop.phase_spread(edges) < 1e-18


def test_phase_spread_reads_the_widest_offset():
    edges = 1e-9 + PERIOD * np.arange(6) + np.array([0, 3, 11, 1, 7, 2]) * 1e-12
    assert model_loop.phase_spread(edges) == pytest.approx(11e-12, abs=1e-18)


def test_phase_spread_across_the_wrap_of_the_period():
    edges = PERIOD * np.arange(1, 5) + np.array([-0.2e-12, 0.2e-12, -0.1e-12, 0.0])
    assert model_loop.phase_spread(edges) == pytest.approx(0.4e-12, abs=1e-18)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, math.nan]])
def test_phase_spread_of_too_few_or_unknown_edges_fails(edges):
    with pytest.raises(waves.MeasureError):
        model_loop.phase_spread(edges)


def reference_events(tmp_path, late):
    """A ref_clk record whose rising edges come late by the given offsets."""
    edges = 1e-9 + PERIOD * np.arange(len(late)) + np.asarray(late)
    return model_loop.read_vcd(write(tmp_path, vcd({"ref_clk": clock(edges)})))


def test_reference_on_time_points_passes(tmp_path):
    assert model_loop.check_reference(reference_events(tmp_path, [1e-12] * 20)) < 1e-15


@pytest.mark.parametrize("late", [[1e-12] * 10 + [1.5e-12] + [1e-12] * 9, [1e-12] * 19 + [11e-12],
                                  [11e-12] + [1e-12] * 19])
def test_reference_spread_of_half_a_picosecond_fails(tmp_path, late):
    with pytest.raises(model_loop.ModelError):
        model_loop.check_reference(reference_events(tmp_path, late))


def test_reference_spread_counts_only_from_the_first_time(tmp_path):
    events = reference_events(tmp_path, [7e-12] + [1e-12] * 19)
    assert model_loop.check_reference(events, first=4e-9) < 1e-15


def test_reference_check_without_ref_clk_fails(tmp_path):
    events = model_loop.read_vcd(write(tmp_path, vcd({"fb": clock([1e-9, 5e-9])})))
    with pytest.raises(waves.MeasureError):
        model_loop.check_reference(events)


def test_reference_source_puts_a_time_point_on_every_crossing(tmp_path):
    needs("ngspice")
    lines = model_loop.reference_lines()
    simulate(tmp_path, f"""* Reference check
.include "{model_loop.ROOT / 'benches' / 'model_loop_blocks.sp'}"
.param vsupply=0.7 rscale=1 cscale=1 tref=4n first_edge=1n
vdd vdd 0 0.7
{lines}
xref ref_in ref_clk vdd 0 ref_buf_model
vslow slow 0 sin(0 0.3 0.37g)
rslow slow 0 1k
.control
tran 0.5n 60n 0 7p
eprvcd ref_clk > events.vcd
.endc
.end
""")
    events = model_loop.read_vcd(tmp_path / "events.vcd")
    rises = model_loop.rising_edges(events["ref_clk"])
    assert len(rises) == 15
    assert rises - (1e-9 + PERIOD * np.arange(15)) == pytest.approx(1e-12, abs=0.05e-12)
    assert model_loop.check_reference(events) < 0.05e-12
