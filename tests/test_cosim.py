"""The controller's d_cosim model in ngspice"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from slotune.waves import crossings, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARY = ROOT / "build" / "cosim" / "slotune_cosim.so"
HALF = 0.35
REFERENCE_PERIOD = 4e-9
FIRST_EDGE = 1e-9
RELEASE = 23e-9
COLUMNS = ["v(vb7)", "v(vb0)", "v(vf5)", "v(vp3)", "v(vm1)", "v(vm0)", "v(vpfd)", "v(vrestart)", "v(vlock)",
           "v(vfail)", "v(vbusy)", "v(vdone)", "v(ve2)", "v(ve1)", "v(ve0)"]
PRESET_COLUMNS = [f"v(vb{bit})" for bit in range(8)] + [f"v(vp{bit})" for bit in range(4)] + [
    "v(vm1)", "v(vm0)", "v(vpfd)", "v(vrestart)", "v(vfail)", "v(vdone)"]


@pytest.fixture(scope="module")
def library():
    print("cosim: building the model with make cosim")
    subprocess.run(["make", "-s", "cosim"], cwd=ROOT, check=True)
    return LIBRARY


def run_deck(library, folder, name, columns, stop):
    """Run one deck of tests/cases beside the model, and read its waveforms."""
    os.symlink(library, folder / library.name)
    shutil.copy(CASES / f"{name}.sp", folder / f"{name}.sp")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"cosim: running ngspice on {name}.sp")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert "d_cosim failed" not in log and "Cannot open" not in log, log[-2000:]
    assert "mismatched" not in log, "the deck and the model differ in their vectors"
    data = read_table(folder / f"{name}.txt", columns)
    assert data["time"][-1] >= stop * 0.999, "the run stopped early"
    return data


@pytest.fixture(scope="module")
def table(library, tmp_path_factory):
    return run_deck(library, tmp_path_factory.mktemp("cosim_reset"), "cosim_reset", COLUMNS, 2.4e-6)


@pytest.fixture(scope="module")
def preset(library, tmp_path_factory):
    return run_deck(library, tmp_path_factory.mktemp("cosim_preset"), "cosim_preset", PRESET_COLUMNS, 200e-9)


def level(data, name, time):
    return data[name][np.searchsorted(data["time"], time)] > HALF


def test_reset_values(table):
    during = 15e-9
    assert level(table, "v(vrestart)", during)
    assert level(table, "v(vb7)", during) and not level(table, "v(vb0)", during)
    assert level(table, "v(vf5)", during)
    assert not level(table, "v(vpfd)", during)
    assert not level(table, "v(vdone)", during)


def test_search_runs_after_release(table):
    falls = crossings(table["time"], table["v(vrestart)"], HALF, "fall")
    assert len(falls) == 9, "8 trials and the recount of band 0"
    assert falls[0] > RELEASE
    assert level(table, "v(vbusy)", 100e-9)
    assert level(table, "v(vm1)", 100e-9) and not level(table, "v(vm0)", 100e-9)


def test_restart_falls_on_reference_edges(table):
    falls = crossings(table["time"], table["v(vrestart)"], HALF, "fall")
    after_edge = (falls - FIRST_EDGE) % REFERENCE_PERIOD
    assert np.all(after_edge < 50e-12), after_edge


def test_unreachable_target_ends_in_failure(table):
    end = 2.39e-6
    assert level(table, "v(vfail)", end) and not level(table, "v(vlock)", end)
    assert level(table, "v(vdone)", end)
    assert [level(table, f"v(ve{bit})", end) for bit in (2, 1, 0)] == [False, False, True], "calibration error 1"
    assert not level(table, "v(vb7)", end) and not level(table, "v(vb0)", end)
    assert not level(table, "v(vf5)", end)
    assert not level(table, "v(vpfd)", end) and level(table, "v(vrestart)", end)


def code(data, prefix, bits, time):
    return sum(level(data, f"v({prefix}{bit})", time) << bit for bit in range(bits))


def test_preset_relock_loads_the_codes(preset):
    before, after = 40e-9, 100e-9
    assert code(preset, "vb", 8, before) == 128, "reset band before the preset"
    assert code(preset, "vb", 8, after) == 49 and code(preset, "vp", 4, after) == 7
    assert level(preset, "v(vm1)", after) and not level(preset, "v(vm0)", after)
    falls = crossings(preset["time"], preset["v(vrestart)"], HALF, "fall")
    assert len(falls) == 1, "a relock runs no band search"
    closing = FIRST_EDGE + 14 * REFERENCE_PERIOD
    assert 0 <= falls[0] - closing < 50e-12, "the loop closes on the ninth reference edge after the release"
    assert level(preset, "v(vpfd)", after) and not level(preset, "v(vfail)", after)
    assert not level(preset, "v(vdone)", 199e-9), "the driver still polls STATUS"
