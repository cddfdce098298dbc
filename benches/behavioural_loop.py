#!/usr/bin/env python3
"""Behavioural loop at 4 GHz"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from slotune import ngspice, waves  # noqa: E402
from loop import logic_lines  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
KIT_NETLIST = PDK / "netlist" / "asap7sc7p5t_28_R.sp"
MODELS = PDK / "models" / "ngspice" / "7nm_TT.pm"
BSIMCMG = PDK / "models" / "osdi" / "bsimcmg.osdi"
KIT_CELLS = ["BUFx2_ASAP7_75t_R"]

VDD = 0.7
REFERENCE_PERIOD = 4e-9
FIRST_EDGE = 0.5e-9
CYCLES = 48
PRESET = 28
GEAR = 2
# The first reference edge loads the preset and the decoder latches it on the falling edge.
# The dividers restart after the second edge, the detector is enabled just after it, and the
# integrator leaves its preset just after the third, when the first decision is in.
RESTART_END = FIRST_EDGE + REFERENCE_PERIOD + 0.1e-9
ENABLE = FIRST_EDGE + REFERENCE_PERIOD + 0.5e-9
RESET_END = FIRST_EDGE + 2 * REFERENCE_PERIOD + 1e-9
# Sets the ring's start phase so that the first feedback edge comes about 53 ps ahead of the
# third reference edge.
PHASE0 = 0.12
MAXSTEP = "1p"


def kit_cells(names):
    """Kit cells and their parasitic subcircuits, renamed for the OSDI models."""
    text = KIT_NETLIST.read_text()
    parts = {}
    for part in re.split(r"(?im)^\.subckt\s+", text)[1:]:
        parts[part.split(None, 1)[0].lower()] = ".subckt " + part.split("\n.ends")[0].split("\n.ENDS")[0]
    written, out = set(), []

    def add(name):
        key = name.lower()
        if key in written:
            return
        written.add(key)
        lines = []
        for line in parts[key].replace("\n+", " ").split("\n"):
            words = line.split()
            if words and words[0][0] in "xX" and words[-1].lower() in parts:
                add(words[-1])
            if words and words[0][0] in "mM":
                line = "N" + re.sub(r"\s[wW]=\S+", "", line)
            lines.append(line)
        out.append("\n".join(lines) + "\n.ends\n")

    for name in names:
        add(name)
    return "\n".join(out)


def build(folder):
    """Compile the ring model and the logic, and write the kit cells, into the run folder."""
    print("behavioural loop: compiling the ring model", flush=True)
    subprocess.run(["openvaf", str(ROOT / "model" / "ring_phase.va"), "-o", str(folder / "ring_phase.osdi")],
                   check=True, capture_output=True)
    print("behavioural loop: compiling the integrator", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "integrator.vvp"),
                    str(ROOT / "rtl" / "slotune_integrator.sv"), str(ROOT / "rtl" / "integrator_cosim.sv")],
                   check=True)
    (folder / "kit_cells.sp").write_text(kit_cells(KIT_CELLS))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {BSIMCMG}\n"
                                       f"osdi {folder / 'ring_phase.osdi'}\n")


def ps(seconds):
    """A time in whole picoseconds, for a source line."""
    return f"{seconds * 1e12:.0f}p"


def deck():
    """The loop deck, with the logic part apart from the blocks."""
    stop = FIRST_EDGE + (CYCLES + 2) * REFERENCE_PERIOD
    level = lambda bit: f"{VDD if bit else 0}"
    bands = "\n".join(f"vband{i} band{i} 0 {level(i == 7)}" for i in range(8))
    lines = " ".join(f"c{i}" for i in range(4)) + " " + " ".join(f"w{i}" for i in range(4)) + " " + \
        " ".join(f"r{i}" for i in range(4)) + " s0 s1 s2"
    fines = " ".join(f"fine{i}" for i in range(6))
    return f"""* Behavioural loop at 4 GHz
.include "{MODELS}"
.include "kit_cells.sp"
.include "{ROOT / 'spice' / 'bridge_buf.sp'}"
.include "{ROOT / 'benches' / 'behavioural_blocks.sp'}"
.param cwire=0.15f rscale=1 cscale=1 vdd={VDD} vsupply={VDD} pump_current=200u
* The kit cells' 10 uOhm parasitic resistors fail Newton's current test on rounding at the default abstol
.options method=trap abstol=1e-9

* Supplies and settings
vdd vdd 0 {VDD}
vss vss 0 0
vref ref_in 0 pulse(0 {VDD} {ps(FIRST_EDGE - 10e-12)} 20p 20p {ps(REFERENCE_PERIOD / 2 - 20e-12)} {ps(REFERENCE_PERIOD)})
vrestart restart 0 pwl(0 {VDD} {ps(RESTART_END)} {VDD} {ps(RESTART_END + 10e-12)} 0)
venable enable 0 pwl(0 0 {ps(ENABLE)} 0 {ps(ENABLE + 10e-12)} {VDD})
vrst rst_n 0 pwl(0 0 {ps(RESET_END)} 0 {ps(RESET_END + 10e-12)} {VDD})
vm0 m0 0 0
vm1 m1 0 {VDD}
vlogic vdd_logic 0 {VDD}
{bands}

{logic_lines(PRESET, GEAR)}

* Blocks
xref ref_in ref_clk vdd vss ref_buf_model
xdecoder {fines} ref_clk {lines} vdd vss fine_decoder_model
nring vp band0 band1 band2 band3 band4 band5 band6 band7 {lines} n1 n2 n3 vdd vss ring
.model ring ring_phase phase0={PHASE0}
xdiv2 n1 restart clk_half clk_half_b vdd vss div2_model
xdivm clk_half m0 m1 restart fb vdd vss divm_model
xpfd ref_clk fb enable up dn vdd vss pfd_model
xpump up dn vp vdd vss pump_model
xfilter vp vdd vss prop_filter_model
xsampler ref_clk fb early vdd vss sampler_model

.control
tran 1p {ps(stop)} 0 {MAXSTEP}
rusage time
set wr_singlescale
set wr_vecnames
wrdata loop.txt ref_clk fb vp early up dn {fines}
.endc
.end
"""


def measure(folder):
    """Phase errors and the fine code at every reference edge."""
    stop = FIRST_EDGE + (CYCLES + 2) * REFERENCE_PERIOD
    names = ["ref_clk", "fb", "vp"] + [f"fine{i}" for i in range(6)]
    table = waves.read_table(folder / "loop.txt", names, stop=stop)
    time = table["time"]
    reference = waves.crossings(time, table["ref_clk"], VDD / 2, "rise")
    feedback = waves.crossings(time, table["fb"], VDD / 2, "rise")
    errors = waves.phase_errors(reference, feedback, REFERENCE_PERIOD)
    valid = np.nonzero(np.isfinite(errors))[0]
    if len(valid) < 21:
        raise waves.MeasureError(f"{len(valid)} reference edges with a feedback edge, fewer than 21")
    code = sum((table[f"fine{i}"] > VDD / 2) * (1 << i) for i in range(6))
    history = [int(np.interp(edge + REFERENCE_PERIOD / 4, time, code)) for edge in reference]
    last = errors[valid[-20:]]
    if not np.all(np.diff(valid[-20:]) == 1):
        raise waves.MeasureError("a feedback edge is missing in the last 20 reference cycles")
    return {
        "start_error_ps": errors[valid[0]] * 1e12,
        "lock_error_ps": float(np.mean(last)) * 1e12,
        "lock_error_spread_ps": float(np.max(last) - np.min(last)) * 1e12,
        "vp_final": float(np.interp(reference[-1], time, table["vp"])),
        "errors": errors * 1e12,
        "history": history,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder for the deck, logs and waveforms")
    folder = parser.parse_args().folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("ngspice", "openvaf", "iverilog"):
        if shutil.which(tool) is None:
            sys.exit(f"behavioural loop: {tool} not found")

    build(folder)
    print(f"behavioural loop: {CYCLES} reference cycles from fine code {PRESET} at gear {GEAR}", flush=True)
    ngspice.run(deck(), folder, "behavioural_loop")
    cpu = ngspice.cpu_seconds()

    result = measure(folder)
    print("phase error by reference cycle, ps:")
    print(" ".join("-" if math.isnan(value) else f"{value:.1f}" for value in result["errors"]))
    print("fine code by reference cycle:")
    print(" ".join(str(code) for code in result["history"]))
    print(f"start_error_ps = {result['start_error_ps']:.2f}")
    print(f"lock_error_ps = {result['lock_error_ps']:.2f}")
    print(f"lock_error_spread_ps = {result['lock_error_spread_ps']:.2f}")
    print(f"vp_final = {result['vp_final']:.4f}")
    print(f"cpu_seconds = {cpu:.0f}")


if __name__ == "__main__":
    main()
