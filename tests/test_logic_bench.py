"""Logic bench log parsing"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import logic  # noqa: E402

KNOWN = (ROOT / "tests" / "cases" / "logic_known.log").read_text()
CASES = ["cold_n16", "end_band_255", "bus_misuse"]
MISSES = {"end_band_255: no failure flag": "the recount at band 255"}


def test_known_log():
    checks = logic.parse_bench(KNOWN)
    assert len(checks) == 6
    assert checks[2] == (False, "cold_n16", "phase error within 10 ps",
                         "12.40 ps over 20 cycles, ring 4.0000 GHz for 4.0000 GHz")
    assert checks[5] == (True, "bus_misuse", "unknown register refused", "error 4")


def test_listed_miss_is_not_counted():
    failures, missed, passing = logic.count_failures(logic.parse_bench(KNOWN), CASES, MISSES)
    assert failures == ["cold_n16: phase error within 10 ps"]
    assert missed == ["end_band_255: no failure flag"]
    assert passing == []


def test_unlisted_failures_are_counted():
    failures, missed, _ = logic.count_failures(logic.parse_bench(KNOWN), CASES, {})
    assert failures == ["cold_n16: phase error within 10 ps", "end_band_255: no failure flag"]
    assert missed == []


def test_listed_miss_that_passes_is_reported():
    misses = {"bus_misuse: unknown register refused": "refused"}
    failures, missed, passing = logic.count_failures(logic.parse_bench(KNOWN), CASES, misses)
    assert len(failures) == 2 and missed == []
    assert passing == ["bus_misuse: unknown register refused"]


def test_case_without_checks_fails():
    with pytest.raises(logic.BenchError, match="relock"):
        logic.count_failures(logic.parse_bench(KNOWN), CASES + ["relock"], MISSES)


@pytest.mark.parametrize("garble, message", [
    (lambda log: log.replace("pass  bus_misuse: unknown register refused  (error 4)",
                             "pass  bus_misuse: unknown register refu"), "unparsed"),
    (lambda log: log.replace("failures = 2\n", ""), "no failures line"),
    (lambda log: log.replace("checks = 6\nfailures = 2\n", ""), "no checks line"),
    (lambda log: log.replace("checks = 6", "checks = 7"), "counted 7 checks"),
    (lambda log: log.replace("failures = 2", "failures = 1"), "counted 1 failures"),
    (lambda log: log + "failures = 2\n", "twice"),
    (lambda log: log.replace("FAIL  cold_n16", "pass  cold_n16"), "counted 2 failures"),
    (lambda log: "", "no checks line"),
])
def test_garbled_log_fails(garble, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.parse_bench(garble(KNOWN))


def test_reset_figure():
    assert logic.parse_reset("reset test: running\nreset_unknown = 3\nreset test: failed\n") == 3
    assert logic.parse_reset("reset_unknown = 0\n") == 0


@pytest.mark.parametrize("log", ["reset test: running\n", "reset_unknown = \n", "reset_unknown = 1\nreset_unknown = 1\n",
                                 "reset_unknown = -1\n", "reset_unknown = 3 bits\n"])
def test_missing_reset_figure_fails(log):
    with pytest.raises(logic.BenchError, match="reset_unknown"):
        logic.parse_reset(log)


def run_reset_copy(folder, patch=None):
    """Run the reset test on a copy of rtl/, with a fault patch applied when given."""
    for tool in ("iverilog", "vvp", "patch"):
        assert shutil.which(tool), f"{tool} is missing, so the reset test cannot run"
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    shutil.copytree(ROOT / "tests" / "logic", folder / "tests" / "logic")
    if patch:
        print(f"reset fault: applying {patch} to a copy of rtl/")
        subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(ROOT / patch)], cwd=folder, check=True)
    print(f"reset fault: running the reset test in {folder}")
    done = subprocess.run(["sh", str(folder / "tests/logic/reset.sh"), str(folder / "build")],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_reset_test_passes_on_the_copy(tmp_path):
    status, log = run_reset_copy(tmp_path)
    assert status == 0, log[-2000:]
    assert logic.parse_reset(log) == 0


def test_reset_test_catches_a_synchronous_reset(tmp_path):
    status, log = run_reset_copy(tmp_path, "tests/faults/reset_sync_flop.patch")
    assert "always_ff @(posedge clk) begin" in (tmp_path / "rtl/slotune_regs.sv").read_text(), "patch not applied"
    assert status == 1, log[-2000:]
    assert logic.parse_reset(log) > 0


def test_failed_build_exits_nonzero(monkeypatch, tmp_path, capsys):
    def broken(folder):
        raise logic.BenchError("verilator build failed with exit status 1")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "build", broken)
    assert logic.main() == 1
    assert "failures =" not in capsys.readouterr().out


def test_tables_from_other_sources_stop_the_build(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.table_source, "digest", lambda root=None: "0" * 64)
    with pytest.raises(logic.BenchError, match="other netlists or decks"):
        logic.build(tmp_path / "bench")
    assert not (tmp_path / "bench" / "obj").exists()
