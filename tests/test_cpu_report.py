"""CPU report of a sign-off run"""

import os

import pytest

from slotune.cpu_report import ReportError, critical_path, main, runs, spans, table


def write_log(folder, relative, text):
    path = folder / relative / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_reads_last_cpu_of_each_run(tmp_path):
    write_log(tmp_path, "spec/fine/tt", "ring: 1\ncpu_s = 12.5\ncpu_s = 4000.0\n")
    write_log(tmp_path, "spec/pfd/ss", "overlap_ps = 23.3\ncpu_s = 126.0\n")
    found = runs(tmp_path)
    assert found == {"spec/fine/tt": 4000.0, "spec/pfd/ss": 126.0}
    lines = table(found)
    assert lines[-1].split() == ["total", "4126"]
    assert lines[0].split() == ["spec/fine/tt", "4000"]


def test_fit_cpu_is_not_the_run_cpu(tmp_path):
    write_log(tmp_path, "spec/detector/tt", "fit_cpu_s = 300.0\ncpu_s = 900.0\n")
    assert runs(tmp_path) == {"spec/detector/tt": 900.0}


def test_log_without_cpu_fails(tmp_path):
    write_log(tmp_path, "spec/osc/tt", "fmin_ghz = 1.42\n")
    with pytest.raises(ReportError, match="prints no cpu_s"):
        runs(tmp_path)


def test_garbled_cpu_fails(tmp_path):
    write_log(tmp_path, "spec/osc/tt", "cpu_s = twelve\n")
    with pytest.raises(ReportError):
        runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ReportError, match="no bench log"):
        runs(tmp_path)
    assert main(["cpu_report", str(tmp_path)]) == 1


# Wall-clock and critical path

def timed_log(folder, relative, cpu, start, end):
    """A run's log and command file, with the command written at start and the log at end."""
    write_log(folder, relative, f"cpu_s = {cpu}\n")
    command = folder / relative / "command.log.cmd"
    command.write_text("cd . && python3 benches/x.py\n")
    os.utime(command, (start, start))
    os.utime(folder / relative / "command.log", (end, end))


def test_spans_and_critical_path_of_known_runs(tmp_path):
    timed_log(tmp_path, "spec/loop/tt", 3000.0, 1000.0, 3600.0)
    timed_log(tmp_path, "spec/fine/ss", 2400.0, 1010.0, 1700.0)
    timed_log(tmp_path, "faults/pump/run/spec/model/tt", 900.0, 3700.0, 4500.0)
    timed_log(tmp_path, "faults/pfd/run/spec/pfd/ff", 50.0, 3650.0, 3710.0)
    found, timed = runs(tmp_path), spans(tmp_path)
    assert timed["spec/fine/ss"] == pytest.approx((1010.0, 1700.0))
    lines = critical_path(found, timed)
    assert lines[0] == "longest bench run: spec/loop/tt, 2600 s of wall-clock, 3000 s of CPU"
    assert lines[1].startswith("bench phase: 2600 s")
    assert lines[2].startswith("fault phase: 850 s")
    assert table(found, timed)[2].split() == ["spec/fine/ss", "2400", "690"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_longest_run_is_found_in_either_order(tmp_path, order):
    names = ["spec/osc/tt", "spec/detector/tt"]
    walls = [500.0, 800.0]
    for k in order:
        timed_log(tmp_path, names[k], 100.0 * (k + 1), 0.0, walls[k])
    lines = critical_path(runs(tmp_path), spans(tmp_path))
    assert lines[0].startswith("longest bench run: spec/detector/tt, 800 s")
    assert lines[2] == "fault phase: no fault rerun"


def test_run_without_its_command_file_fails(tmp_path):
    write_log(tmp_path, "spec/osc/tt", "cpu_s = 10\n")
    with pytest.raises(ReportError, match="start is unknown"):
        spans(tmp_path)
    assert main(["cpu_report", str(tmp_path)]) == 1


def test_log_older_than_its_command_fails(tmp_path):
    timed_log(tmp_path, "spec/osc/tt", 10.0, 2000.0, 1000.0)
    with pytest.raises(ReportError, match="before its run started"):
        spans(tmp_path)


def test_only_fault_runs_fail(tmp_path):
    timed_log(tmp_path, "faults/pfd/run/spec/pfd/tt", 10.0, 0.0, 10.0)
    with pytest.raises(ReportError, match="no bench run"):
        critical_path(runs(tmp_path), spans(tmp_path))
