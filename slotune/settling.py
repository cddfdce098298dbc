"""Settling run"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from slotune import lock_window, loop_start, loopmodel, model_loop, ngspice, waves
from slotune.ringfit import TARGET_HZ

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_PERIOD = loop_start.REFERENCE_PERIOD
FINE_TOP = 63
BAND_TOP = 255
# The run goes on until the loop has settled, up to this many compared cycles. At ss the error still held the
# integral path's overshoot (a +13 ps peak at cycle 33) in the last 20 of 48 cycles.
MOST_CYCLES = 120
VECTORS = ["ref_clk", "fb", "n3", "restart", "enable", "vp", "early", "gear", *(f"fine{i}" for i in range(6)),
           *(f"band{i}" for i in range(8))]

# The run starts from zero volts, and edges before this time are start-up, not logic
START_SKIP = 0.5e-9

# Steps of at most 4 ps through the start-up, in a window around every reference edge, where the detector,
# pump, decoder and buffers switch, and while the sampler's latch regenerates, and of at most 10 ps elsewhere.
# The kit's cells stop the run with a time step too small when a step of 10 ps meets an edge during start-up,
# and at ss when steps of 16 ps or more meet a thermal node of the PFD's flip-flops between the edges. At ff the
# PFD's flip-flops stop it at 4 ps while fb falls, and at tt, with fb at ref_clk, 4 ps stopped it where the PFD
# resets, so the windows step at most 2 ps there. Between the windows every corner steps at most 10 ps; at ff
# 20 ps there stopped the run with fb at ref_clk, about 0.7 ns after a reference edge. A source's corners can't
# set the windows themselves, because ngspice shortens the step after every corner.
MAX_STEP = 10e-12
WINDOW_STEP = {"tt": 2e-12, "ss": 4e-12, "ff": 2e-12}
STEP_LIMIT = ROOT / "benches" / "step_limit.va"


def report(text):
    sys.stderr.write(f"settle: {text}\n")
    sys.stderr.flush()


# Model ring tables

def table_files(fitted, corner_name):
    """Period and vp tables of the model ring. Every band row holds the fitted band's periods,
    because the run must end on that band and fails if it leaves it. Codes beyond the measured ones continue
    at the measured mean step, and the run fails if the fine code reaches one."""
    codes, periods = np.array(fitted["codes"]), 1e9 / np.asarray(fitted["hz"], float)
    step = (periods[-1] - periods[0]) / (codes[-1] - codes[0])
    row = np.interp(np.arange(FINE_TOP + 1), codes, periods)
    row = np.where(np.arange(FINE_TOP + 1) < codes[0], periods[0] + step * (np.arange(FINE_TOP + 1) - codes[0]), row)
    row = np.where(np.arange(FINE_TOP + 1) > codes[-1], periods[-1] + step * (np.arange(FINE_TOP + 1) - codes[-1]), row)
    axes = ["64", "256", " ".join(str(code) for code in range(FINE_TOP + 1)),
            " ".join(str(band) for band in range(BAND_TOP + 1))]
    ring = [f"* Ring period in ns at {corner_name}, band {fitted['band']} fitted, fine count across, band code down",
            *axes, *[" ".join(f"{value:.9g}" for value in row)] * (BAND_TOP + 1)]

    # Scale with vp at the fitted gain
    # Two vp points beyond the rails carry the linear gain, and the band axis has one row more than the codes,
    # because the table model reads the point after its input even on the last point.
    points = np.array([-1.0, 2.0])
    shares = np.tile(1 + fitted["gain"] * (points - fitted["vp0"]), (BAND_TOP + 2, 1))
    scale = model_loop.table_text(f"Ring frequency as a share of that at {fitted['vp0']:.4g} V at {corner_name}, "
                                  "vp across, band code down", points, np.arange(BAND_TOP + 2), shares)
    return {"ring_period.tbl": "\n".join(ring) + "\n", "ring_vp.tbl": scale}


# Settling run

def deck(corner, folder, fitted, preset, lead, stop):
    """The settling deck with the fitted band, the preset fine code and the reference's later edges lead after
    fb's first fall."""
    return ngspice.fill((ROOT / "benches" / "settle.sp").read_text(), {
        "PREAMBLE": corner.preamble(), "ROOT": ROOT, "BAND": fitted["band"], "FINE": preset,
        "PUMP_CODE": loopmodel.pump_code(fitted["band"]), "RATIO_CODE": loop_start.RATIO // 2 - 6,
        "FIRST_EDGE": loop_start.ps(loop_start.FIRST_EDGE), "REFERENCE": loop_start.reference_lines(),
        "COSIM": folder / loop_start.COSIM.name, "F_TARGET": f"{TARGET_HZ:g}",
        "C_VARACTOR": f"{fitted['c_varactor']:.6g}", "STOP": loop_start.ps(stop), "MAX_STEP": loop_start.ps(MAX_STEP),
        "WINDOWS": loop_start.window_lines(WINDOW_STEP[corner.name], MAX_STEP) + "\n" +
        loop_start.latch_lines(WINDOW_STEP[corner.name], MAX_STEP),
        "PAUSE": loop_start.ps(loop_start.closing_edge() + loop_start.PAUSE),
        "PLACE": loop_start.placement_lines(lead, corner.vdd, windows=True, most=MOST_CYCLES)})


def after_start(table):
    """The rows of a record from START_SKIP on."""
    keep = table["time"] >= START_SKIP
    if np.count_nonzero(keep) < 2:
        raise waves.MeasureError(f"the record ends before {START_SKIP * 1e9:.1f} ns")
    return {name: values[keep] for name, values in table.items()}


def start_lead(fitted, preset):
    """Time from fb's first fall to the first placed reference edge at the detector: the first feedback edge
    rises RATIO/2 periods of the fitted ring at the preset code after that fall. The model dividers' rise and
    fall differ by a few ps, which is left out; where the start lands is read from the run, and must lie in
    the planned window."""
    hz = np.interp(preset, fitted["codes"], fitted["hz"])
    return loop_start.RATIO // 2 / hz - loop_start.START_TARGET


def code_at(table, prefix, width, times, vdd):
    """A bus of analog lines read as a code at each time."""
    total = np.zeros(len(times), int)
    for bit in range(width):
        total += (np.interp(times, table["time"], table[f"{prefix}{bit}"]) > vdd / 2).astype(int) << bit
    return total


def measure(table, vdd, stop, placed, lead):
    """Phase errors from the first compared reference edge, and the band, fine code and gear of every cycle,
    after checking the start that the run placed and printed."""
    time = table["time"]
    _, first, _ = loop_start.start_edges(time, table["ref_clk"], table["restart"], table["enable"], table["fb"], vdd)
    loop_start.check_placement(table, placed, lead, vdd)
    reference = waves.crossings(time, table["ref_clk"], vdd / 2)
    feedback = waves.crossings(time, table["fb"], vdd / 2)
    compared = reference[(reference >= first) & (reference < stop - REFERENCE_PERIOD / 2)]
    errors = waves.phase_errors(compared, feedback, REFERENCE_PERIOD)
    if np.isnan(errors[0]):
        raise waves.MeasureError("the first compared reference edge has no feedback edge within half a period")
    middle = compared + REFERENCE_PERIOD / 4
    return {"errors": errors, "start": float(errors[0]), "fine": code_at(table, "fine", 6, middle, vdd),
            "band": code_at(table, "band", 8, middle, vdd), "geared": np.interp(middle, time, table["gear"]) > vdd / 2}


def check_codes(result, fitted):
    """The run stays on the fitted band and among the measured fine codes, where the model ring is fitted."""
    bands = sorted(set(result["band"].tolist()))
    if bands != [fitted["band"]]:
        raise waves.MeasureError(f"the loop left the fitted band {fitted['band']} for bands {bands}")
    outside = sorted(set(result["fine"].tolist()) - set(fitted["codes"]))
    if outside:
        raise waves.MeasureError(f"the fine code reached {outside}, outside the measured codes "
                                 f"{fitted['codes'][0]} to {fitted['codes'][-1]}")
    loop_start.check_start(result["start"])


def run(corner, folder, fitted):
    """Preset the codes 4 LSB slow of lock on the model ring of the fit, place the start, and run the loop until
    it has settled. Returns the figures, the phase errors and the fine code of every cycle."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    before = ngspice.cpu_seconds()
    preset = int(round(fitted["lock"])) + loop_start.PRESET_OFFSET
    report(f"band {fitted['band']}, lock at fine {fitted['lock']:.2f}, preset {preset}, pump "
           f"{loopmodel.pump_code(fitted['band'])}, varactor gain {fitted['gain'] * 100:.2f} %/V at "
           f"vp {fitted['vp0']:.4f} V (the filter alone holds it at {fitted['vp_rest']:.4f} V)")

    # Compile the model ring and copy the controller into the run folder
    spiceinit = model_loop.build(folder, [STEP_LIMIT])
    spiceinit += f"osdi {Path(os.environ['PDK_ROOT']) / 'asap7/models/osdi/bsimcmg.osdi'}\n"
    (folder / ".spiceinit").write_text(spiceinit)
    for name, text in table_files(fitted, corner.name).items():
        (folder / name).write_text(text)

    # Run the loop, with its start placed in the run, until it has settled
    lead = start_lead(fitted, preset)
    hz = np.interp(preset, fitted["codes"], fitted["hz"])
    offset_ppm = (hz / TARGET_HZ - 1) * 1e6
    state = {}
    names = ["ref_clk", "fb", "restart", "enable", "gear"] + [f"fine{i}" for i in range(6)] + \
        [f"band{i}" for i in range(8)]
    with ngspice.Session(deck(corner, folder, fitted, preset, lead, loop_start.run_stop(MOST_CYCLES)), folder,
                         "settle") as session:

        def read(cycles, stop):
            session.send(f"wrdata settle.txt {' '.join(VECTORS)}")
            table = after_start(waves.read_table(folder / "settle.txt", names, stop=stop))
            state["result"] = measure(table, corner.vdd, stop, ngspice.values(session.text()), lead)
            check_codes(state["result"], fitted)
            found = lock_window.reading(state["result"]["errors"], state["result"]["fine"], state["result"]["geared"])
            report(lock_window.describe(found))
            return found

        found, pauses = loop_start.run_until_settled(session, read, MOST_CYCLES)
        session.send("rusage everything")
        session.close(pauses)
    result = state["result"]
    report("phase error by cycle, ps: " + " ".join(f"{value * 1e12:.1f}" for value in result["errors"]))
    report("fine code by cycle: " + " ".join(map(str, result["fine"])))
    report(f"the start landed at {result['start'] * 1e12:.1f} ps ({offset_ppm:+.0f} ppm), planned "
           f"{loop_start.START_TARGET * 1e12:.0f} ps")
    if not found["settled"]:
        report(f"the loop had not settled after {MOST_CYCLES} cycles, so its error is printed as inf")
    return {"settle_error_ps": found["figure"] * 1e12 if found["settled"] else math.inf,
            "window_ps": found["figure"] * 1e12, "window_before_ps": found["before"] * 1e12,
            "signed_mean_ps": found["signed"] * 1e12, "cycles": found["cycles"],
            "start_ps": result["start"] * 1e12, "offset_ppm": offset_ppm, "errors_ps": result["errors"] * 1e12,
            "fine": result["fine"].tolist(), "band": fitted["band"], "lock_code": fitted["lock"], "preset": preset,
            "cpu_s": ngspice.cpu_seconds() - before}
