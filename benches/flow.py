#!/usr/bin/env python3
"""Flow bench: the controller through OpenROAD-flow-scripts on ASAP7"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from slotune.flow_report import (FlowError, corner_figures, design_figures, read_metrics, read_text,  # noqa: E402
                                 route_violations)
from slotune.ngspice import LOW_PRIORITY  # noqa: E402

DESIGN = "slotune_ctrl"
PLATFORM = "asap7"
VARIANT = "base"

# Liberty of each corner, as the platform lists them for CORNER = WC and BC
CORNER_LISTS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}

# Lines of the flow's log that show its progress
PROGRESS = ("Running ", "Elapsed time", "[INFO DRT-0199]", "Error", "ERROR")


def flow_home():
    home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not (Path(home) / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile in {home}")
    return Path(home)


def flow_environment(folder, home):
    environment = dict(os.environ)
    environment.update({
        "FLOW_HOME": str(home), "WORK_HOME": str(folder), "FLOW_VARIANT": VARIANT,
        "SLOTUNE_ROOT": str(ROOT), "TMPDIR": "/tmp", "TERM": "xterm",
    })
    return environment


def make(home, folder, environment, arguments, log_name):
    """Run the flow's Makefile in folder, keep its log, and stop the bench if it fails."""
    command = ["nice", "-n", str(LOW_PRIORITY), "make", "-f", str(home / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", *arguments]
    log_path = folder / log_name
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith(PROGRESS):
                print(f"flow: {line.rstrip()}", flush=True)
        status = process.wait()
    if status != 0:
        print("".join(read_text(log_path).splitlines(True)[-40:]), file=sys.stderr)
        raise FlowError(f"make {' '.join(arguments)} failed with exit status {status}")
    return read_text(log_path)


def corner_libraries(home, folder, environment):
    """Each corner's Liberty files, as the platform's configuration expands them."""
    libraries = {}
    for corner, variable in CORNER_LISTS.items():
        log = make(home, folder, environment, [f"print-{variable}"], f"{corner}_libraries.log")
        lines = [line for line in log.splitlines() if line.startswith(f"{variable}: ")]
        if len(lines) != 1:
            raise FlowError(f"the flow printed {len(lines)} lists of {variable}")
        files = lines[0].split(": ", 1)[1].split()
        missing = [name for name in files if not Path(name).is_file()]
        if not files or missing:
            raise FlowError(f"{variable} lists no files or missing ones: {missing}")
        libraries[corner] = files
    return libraries


def time_corner(corner, libraries, results, folder, power):
    """Run OpenSTA on the routed design with one corner's Liberty alone."""
    print(f"flow: timing the routed design at the {corner} corner", flush=True)
    environment = dict(os.environ)
    environment.update({
        "SLOTUNE_LIBS": " ".join(libraries), "SLOTUNE_ODB": str(results / "6_final.odb"),
        "SLOTUNE_SPEF": str(results / "6_final.spef"), "SLOTUNE_SDC": str(ROOT / "flow/constraint.sdc"),
        "SLOTUNE_POWER": "1" if power else "0",
    })
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing")
    done = subprocess.run(["nice", "-n", str(LOW_PRIORITY), "openroad", "-no_init", "-no_splash", "-exit",
                           str(ROOT / "flow/corner.tcl")],
                          cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"sta_{corner}.log").write_text(log)
    if done.returncode != 0 or "Error:" in log:
        print(log[-3000:], file=sys.stderr)
        raise FlowError(f"OpenSTA at the {corner} corner failed with exit status {done.returncode}")
    return log


def run(folder):
    home = flow_home()
    environment = flow_environment(folder, home)

    # Start from an empty run folder
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)

    # Run the flow to the final report, without the merged GDS
    libraries = corner_libraries(home, folder, environment)
    logs = folder / "logs" / PLATFORM / DESIGN / VARIANT
    results = folder / "results" / PLATFORM / DESIGN / VARIANT
    make(home, folder, environment, [str(logs / "6_report.log"), str(results / "6_final.sdc")], "flow.log")

    figures = {"route_violations": route_violations(read_metrics(logs / "5_2_route.json"))}
    figures.update(design_figures(read_metrics(logs / "6_report.json")))

    # Time each corner alone
    for corner in ("slow", "fast"):
        log = time_corner(corner, libraries[corner], results, folder, corner == "slow")
        figures.update(corner_figures(corner, log, power=corner == "slow"))
        print(f"flow: restart through the Gray registers' clear to the sampling registers is timed ref_clk to "
              f"ref_clk, slack {figures[f'clear_slack_{corner}_ns']:.3f} ns at the {corner} corner")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    begun, started = time.process_time(), time.monotonic()
    try:
        figures = run(folder)
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    usage = os.times()
    cpu = time.process_time() - begun + usage.children_user + usage.children_system

    print("flow: power in lock at the slow corner (ss, 0.63 V, 100 C Liberty) with OpenSTA's default activity, "
          "ref_clk and fb at 250 MHz")
    print(f"flow: cell_count counts the standard cells other than tap and fill cells; wall-clock "
          f"{time.monotonic() - started:.0f} s")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"die_area_um2 = {figures['die_area_um2']:.2f}")
    print(f"core_area_um2 = {figures['core_area_um2']:.2f}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.2f}")
    print(f"cell_count = {figures['cell_count']}")
    print(f"power_mw = {figures['power_mw']:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
