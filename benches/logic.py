#!/usr/bin/env python3
"""Logic bench: the controller around the behavioural loop, and its reset test"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from slotune import table_source  # noqa: E402

# Checks that fail on the present design, each with its reason, printed but not counted
EXPECTED_MISSES = {}

CASES = ["cold_n12", "cold_n14", "cold_n16", "cold_n18", "lowest_gain", "relock", "end_band_0",
         "end_band_255", "unreachable", "unreachable_255", "loss_of_lock", "bus_misuse", "relock_refused",
         "store_with_write", "bus_error_cleared", "gain_limits", "code_range", "held_fine", "fraction_bits",
         "relock_all", "relearn", "deadbeat_cold", "deadbeat_relock", "driver_timeout",
         "relearn_narrow", "relearn_wide", "slip_fast", "slip_slow", "slip_small", "relock_in_search",
         "ratio_in_relock", "store_command", "reset_in_search",
         *(f"moved_{corner}_{factor}" for corner in ("tt", "ss", "ff") for factor in ("097", "095", "0806"))]

CHECK = re.compile(r"^(pass|FAIL)  (\w+): (.+?)  \((.*)\)$")
TOTALS = re.compile(r"^(checks|failures) = (\d+)$", re.M)
RESET = re.compile(r"^reset_unknown = (\d+)$", re.M)
FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$")

VERILATOR_JOBS = "2"


class BenchError(RuntimeError):
    """A build, run or log of the logic bench that gives no figure."""


def parse_bench(log):
    """Every check of a testbench log as (passed, case, name, detail), checked against its totals."""
    checks = []
    for line in log.splitlines():
        if line.startswith(("pass ", "FAIL ")):
            found = CHECK.match(line)
            if not found:
                raise BenchError(f"unparsed check line: {line!r}")
            checks.append((found.group(1) == "pass", found.group(2), found.group(3), found.group(4)))
    totals = {}
    for name, number in TOTALS.findall(log):
        if name in totals:
            raise BenchError(f"the testbench printed {name} twice")
        totals[name] = int(number)
    for name in ("checks", "failures"):
        if name not in totals:
            raise BenchError(f"the testbench printed no {name} line, so it did not finish")
    if totals["checks"] != len(checks):
        raise BenchError(f"the testbench counted {totals['checks']} checks, the log holds {len(checks)}")
    failed = sum(1 for check in checks if not check[0])
    if totals["failures"] != failed:
        raise BenchError(f"the testbench counted {totals['failures']} failures, the log holds {failed}")
    return checks


def count_failures(checks, cases=CASES, misses=EXPECTED_MISSES):
    """Failed checks that are not listed misses, the listed misses met, and the listed misses that pass."""
    ran = {check[1] for check in checks}
    missing = [case for case in cases if case not in ran]
    if missing:
        raise BenchError(f"no check of the case {', '.join(missing)}")
    names = [f"{case}: {name}" for _, case, name, _ in checks]
    if len(set(names)) != len(names):
        raise BenchError("two checks have the same name")
    failures, missed, passing = [], [], []
    for (passed, case, name, _), full in zip(checks, names):
        if not passed and full in misses:
            missed.append(full)
        elif not passed:
            failures.append(full)
        elif full in misses:
            passing.append(full)
    return failures, missed, passing


def parse_reset(log):
    """The reset test's count of outputs still unknown after reset."""
    found = RESET.findall(log)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} reset_unknown lines, not 1")
    return int(found[0])


def command(arguments, folder, name):
    """Run one build or simulation step, keep its log, and stop the bench if it fails."""
    print(f"logic: {name}", flush=True)
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name.replace(' ', '_')}.log").write_text(log)
    if done.returncode != 0:
        print(log[-4000:], file=sys.stderr)
        raise BenchError(f"{name} failed with exit status {done.returncode}")
    return log


def controller_sources():
    sources = sorted((ROOT / "rtl").glob("slotune_*.sv"))
    if not any(source.name == "slotune_ctrl.sv" for source in sources):
        raise BenchError("rtl/slotune_ctrl.sv is missing")
    return [str(source) for source in sources]


def build(folder):
    """Compile the driver with gcc and the testbench with Verilator."""
    folder.mkdir(parents=True, exist_ok=True)

    # Require tables measured from this tree's netlists and decks
    paths = [ROOT / table_source.TABLES[corner] for corner in table_source.CORNERS]
    for path in paths:
        try:
            measured = table_source.load(path)
            table_source.check(measured, ROOT)
        except table_source.TableSourceError as error:
            raise BenchError(f"{path.relative_to(ROOT)}: {error}") from None
        print(f"logic: ring tables of corner {measured.get('corner')} at {measured.get('vdd')} V and "
              f"{measured.get('temp')} C, from {path.relative_to(ROOT)}"
              + (f" ({measured['source']})" if "source" in measured else ""))

    # Regenerate the ring tables and require the committed copy to match
    tables = folder / table_source.RING_TABLES.name
    command([sys.executable, str(ROOT / "tests/cases/make_ring_tables.py"), *map(str, paths), str(tables)],
            folder, "ring tables")
    if tables.read_text() != (ROOT / table_source.RING_TABLES).read_text():
        raise BenchError(f"{table_source.RING_TABLES} differs from its generator's output; run make ring-tables")

    objects = []
    for name in ("slotune_driver", "slotune_dpi"):
        target = folder / f"{name}.o"
        command(["gcc", "-std=c11", "-O2", "-Wall", "-Wextra", "-Werror", "-fPIC", "-c",
                 str(ROOT / "driver" / f"{name}.c"), "-o", str(target)], folder, f"gcc {name}")
        objects.append(str(target))

    sources = [str(ROOT / "driver/slotune_driver_pkg.sv"), str(ROOT / "driver/slotune_master.sv"),
               *controller_sources(), str(ROOT / "benches/logic_loop.sv"), str(ROOT / "benches/logic_tb.sv")]
    command(["verilator", "--binary", "--timing", "-j", VERILATOR_JOBS, "--Mdir", str(folder / "obj"),
             "--top-module", "logic_tb", "-o", "logic_tb", f"-I{folder}", *sources, *objects],
            folder, "verilator build")
    binary = folder / "obj" / "logic_tb"
    if not binary.exists():
        raise BenchError(f"Verilator wrote no {binary}")
    return binary


def run_bench(binary, folder):
    log = command([str(binary)], folder, "testbench run")
    for line in log.splitlines():
        if not FIGURE.match(line) and not line.startswith("- "):
            print(line)
    checks = parse_bench(log)
    failed = sum(1 for check in checks if not check[0])
    print(f"logic: {len(checks)} checks, {failed} failed before the listed misses are set aside")
    return checks


def run_reset(folder):
    """Run the controller's Icarus reset test; its exit status 2 means that it could not run."""
    print("logic: reset test", flush=True)
    done = subprocess.run(["sh", str(ROOT / "tests/logic/reset.sh"), str(folder / "reset")], cwd=ROOT,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "reset_test.log").write_text(log)
    for line in log.splitlines():
        if not FIGURE.match(line):
            print(f"reset: {line}")
    if done.returncode not in (0, 1):
        raise BenchError(f"the reset test could not run (exit status {done.returncode})")
    unknown = parse_reset(log)
    if (unknown == 0) != (done.returncode == 0):
        raise BenchError(f"the reset test exited with {done.returncode} but counted {unknown} unknown bits")
    return unknown


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    begun = time.process_time()
    try:
        binary = build(folder)
        checks = run_bench(binary, folder)
        failures, missed, passing = count_failures(checks)
        unknown = run_reset(folder)
    except (BenchError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Report the misses and the figures
    for name in missed:
        print(f"listed miss: {name} ({EXPECTED_MISSES[name]})")
    for name in passing:
        print(f"listed miss now passes: {name}")
    for name in failures:
        print(f"failed: {name}")
    usage = os.times()
    cpu = time.process_time() - begun + usage.children_user + usage.children_system
    print(f"failures = {len(failures)}")
    print(f"reset_unknown = {unknown}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
