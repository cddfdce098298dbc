"""CPU report of a sign-off run"""

import pytest

from slotune.cpu_report import ReportError, main, runs, table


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
