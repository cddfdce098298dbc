"""Sampler sweep decks"""

import re
from pathlib import Path

import numpy as np

from slotune import step_bound
from slotune.ngspice import run
from slotune.waves import crossings, read_table

PERIOD = 4e-9
FIRST_EDGE = 2.5e-9
HIGH_TIME = 1.8e-9
RAMP = 20e-12
LARGE = 1e-9
CLEAN = 0.1

# ngspice lets the step double through the latch's regeneration and then fails to converge at ff,
# so the step is held to a picosecond
MAX_STEP = "1p"

# Windows of steps of at most WINDOW_STEP, the same as MAX_STEP, when a deck bounds its steps
WINDOW_STEP = 1e-12
START_WINDOW = 1e-9
RISE_WINDOW = (50e-12, 400e-12)
EDGE_WINDOW = (50e-12, 150e-12)
# Steps of at most 4 ps in clk's high phase away from the edges of clk and d, and of at most 20 ps in its low
# phase. A decision a tenth of a ps from the aperture can flip a nanosecond after the edge, and a flip met
# with 10 ps steps stopped the run with a time step too small.
STEPS = (4e-12, 20e-12)
DRIVER = "INVx2_ASAP7_75t_R"
LOAD = "INVx1_ASAP7_75t_R"


class BenchError(RuntimeError):
    """A figure that can't be measured."""


def check_cells(corner):
    """Fail early when the netlist lacks the kit inverters that drive and load the cell."""
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", Path(corner.netlist).read_text(),
                                                   re.I | re.M)}
    missing = [name for name in (DRIVER, LOAD, "sampler") if name.lower() not in defined]
    if missing:
        raise BenchError(f"the netlist has no {', '.join(missing)}; the bench's cell list must name them")


def source_wave(offsets, vdd):
    """PWL of the source ahead of the d driver: it falls where d must rise."""
    points = [(0.0, vdd)]
    for cycle, offset in enumerate(offsets, 1):
        rise = FIRST_EDGE + cycle * PERIOD + offset
        fall = rise + HIGH_TIME
        points += [(rise, vdd), (rise + RAMP, 0.0), (fall, 0.0), (fall + RAMP, vdd)]
    return " ".join(f"{time * 1e12:.4f}p {level:g}" for time, level in points)


def step_bounds(offsets, high_step, quiet_step):
    """Largest step at each time of a run, as (start, step) in order: WINDOW_STEP through the start-up and in
    a window around every edge of clk and d, high_step through the rest of clk's high phase, where a decision
    near the aperture can flip late, and quiet_step elsewhere, where every node of the cell holds."""
    stop = FIRST_EDGE + (len(offsets) + 1) * PERIOD + PERIOD / 2
    windows = [(0.0, START_WINDOW, WINDOW_STEP)]
    for cycle in range(len(offsets) + 2):
        rise = FIRST_EDGE + cycle * PERIOD
        fall = rise + PERIOD / 2
        windows += [(rise - RISE_WINDOW[0], rise + RISE_WINDOW[1], WINDOW_STEP), (rise, fall, high_step),
                    (fall - EDGE_WINDOW[0], fall + EDGE_WINDOW[1], WINDOW_STEP)]
    for cycle, offset in enumerate(offsets, 1):
        rise = FIRST_EDGE + cycle * PERIOD + offset
        windows += [(edge - EDGE_WINDOW[0], edge + EDGE_WINDOW[1], WINDOW_STEP) for edge in (rise, rise + HIGH_TIME)]
    return step_bound.merged(windows, stop, quiet_step)


def deck(corner, offsets, name, steps=None):
    """One transient: a settling cycle, a cycle for each offset, and a cycle to read the last decision. With
    steps (high, quiet), the step grows to them as step_bounds gives, which needs step_bound.prepare's
    start-up file."""
    stop = FIRST_EDGE + (len(offsets) + 1) * PERIOD + PERIOD / 2
    vdd = corner.vdd
    limit, max_step = "", MAX_STEP
    if steps is not None:
        limit = "\n* Step bound\n" + step_bound.lines(step_bounds(offsets, *steps)) + "\n"
        max_step = f"{max(steps) * 1e12:g}p"
    return f"""* Sampler {name}
{corner.preamble()}

.options method=trap

* Supplies
vbench bench 0 {vdd}
vcell cell 0 {vdd}

* Drive clk and d through kit inverters
* An INVx1 here stalls ngspice when the cell's kickback pushes its output past a rail, so INVx2 drives
vclk clk_source 0 pulse(0 {vdd} {FIRST_EDGE - PERIOD / 2} {RAMP} {RAMP} {PERIOD / 2 - RAMP} {PERIOD})
xclk 0 bench clk_source clk {DRIVER}
vd d_source 0 pwl({source_wave(offsets, vdd)})
xd 0 bench d_source d {DRIVER}

* Cell under test and its load
xdut clk d early cell 0 sampler
xload 0 bench early early_load {LOAD}
Cw_clk clk 0 {{cwire}}
Cw_d d 0 {{cwire}}
Cw_early_load early_load 0 {{cwire}}
{limit}
* Start from zero, since the operating point of the precharged latch fails at ff
.tran 1p {stop * 1e9:.4f}n 0 {max_step} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(clk) v(d) v(early) v(xdut.earlyq) v(xdut.lateq) i(vcell)
.endc
.end
"""


def simulate(corner, offsets, name, steps=None):
    """Run one sweep and return its waveforms with the clk edges of its cycles."""
    run(deck(corner, offsets, name, steps), corner.folder, name)
    stop = FIRST_EDGE + (len(offsets) + 1) * PERIOD + PERIOD / 2
    table = read_table(corner.folder / f"{name}.txt",
                       ["v(clk)", "v(d)", "v(early)", "v(xdut.earlyq)", "v(xdut.lateq)", "i(vcell)"], stop=stop)
    return table, clock_edges(table, corner.vdd, len(offsets), name)


def clock_edges(table, vdd, cycles, name):
    """Rising clk edges of the sweep, one for each cycle and one on either side."""
    clk_rises = crossings(table["time"], table["v(clk)"], vdd / 2, "rise")
    clk_rises = clk_rises[clk_rises > FIRST_EDGE - PERIOD / 4]
    if len(clk_rises) != cycles + 2:
        raise BenchError(f"{name}: {len(clk_rises)} rising clk edges, expected {cycles + 2}")
    return clk_rises


def level_at(table, name, time):
    """Value of a column at a time inside the record."""
    if not table["time"][0] <= time <= table["time"][-1]:
        raise BenchError(f"{name} is read at {time:.4g} s, outside the record")
    return float(np.interp(time, table["time"], table[name]))


def decisions(corner, table, clk_rises, name):
    """Offset at the pins, decision, clean flag and settling time of every sweep cycle."""
    time, vdd = table["time"], corner.vdd
    d_rises = crossings(time, table["v(d)"], vdd / 2, "rise")
    clk_falls = crossings(time, table["v(clk)"], vdd / 2, "fall")
    rows = []
    for cycle in range(1, len(clk_rises) - 1):
        edge = clk_rises[cycle]
        near = d_rises[np.abs(d_rises - edge) < PERIOD * 0.4]
        if len(near) != 1:
            raise BenchError(f"{name}: cycle {cycle} has {len(near)} rising d edges near its clk edge")
        offset = near[0] - edge
        fall = clk_falls[(clk_falls > edge) & (clk_falls < edge + PERIOD)]
        if len(fall) != 1:
            raise BenchError(f"{name}: cycle {cycle} has no falling clk edge")

        # Read the latch where the flip-flop samples it, and early just before the next rising edge
        held = level_at(table, "v(xdut.earlyq)", fall[0])
        read = level_at(table, "v(early)", clk_rises[cycle + 1] - 0.1e-9)
        clean = min(held, vdd - held) < CLEAN * vdd and min(read, vdd - read) < CLEAN * vdd
        early = read > vdd / 2
        if (held > vdd / 2) != early:
            clean = False

        # Time both latch outputs to within a tenth of their new rails
        settled = np.nan
        if abs(level_at(table, "v(xdut.earlyq)", edge) - held) > vdd / 2:
            window = (time > edge) & (time < fall[0])
            last = []
            for node in ("v(xdut.earlyq)", "v(xdut.lateq)"):
                rising = level_at(table, node, fall[0]) > vdd / 2
                level = (1 - CLEAN) * vdd if rising else CLEAN * vdd
                found = crossings(time[window], table[node][window], level, "rise" if rising else "fall")
                last.append(found[-1] - edge if len(found) else np.nan)
            settled = float(np.max(last))
        rows.append({"offset": offset, "early": early, "clean": clean, "settled": settled})
    return rows


def flip_point(rows):
    """Offset where the decision turns from early to late, from the count of early decisions."""
    ordered = sorted(rows, key=lambda row: row["offset"])
    count = sum(row["early"] for row in ordered)
    if count == 0 or count == len(ordered):
        raise BenchError("every decision is the same, so the aperture is outside the sweep")
    if not ordered[0]["early"] or ordered[-1]["early"]:
        raise BenchError("d far ahead of clk reads late or far behind reads early, so the sign is inverted")
    below, above = ordered[count - 1]["offset"], ordered[count]["offset"]
    if abs(below) > LARGE / 2 or abs(above) > LARGE / 2:
        raise BenchError("the decision flips at a large offset")
    return (below + above) / 2


def two_way(rows, points):
    """Flip points of a rising sweep after an early decision and a falling one after a late decision."""
    if len(rows) != 2 * points + 2:
        raise BenchError(f"{len(rows)} decisions for two sweeps of {points} points and their leading offsets")
    if not rows[0]["early"] or rows[points + 1]["early"]:
        raise BenchError("a large offset ahead of a fine sweep was decided wrongly")
    return flip_point(rows[1:points + 1]), flip_point(rows[points + 2:])


def place(rows, planned, skew):
    """Offsets at the pins from the planned ones, since kickback near the clk edge moves d's own crossing."""
    if len(rows) != len(planned):
        raise BenchError(f"{len(rows)} decisions for {len(planned)} planned offsets")
    for row, offset in zip(rows, planned):
        row["pin"] = row["offset"]
        row["offset"] = offset + skew
    return rows


def pin_skew(rows, planned):
    """Delay from the planned offset to d's crossing at the pin, from the large offsets, which see no kickback."""
    if len(rows) != len(planned):
        raise BenchError(f"{len(rows)} decisions for {len(planned)} planned offsets")
    far = [row["offset"] - offset for row, offset in zip(rows, planned) if abs(offset) >= LARGE]
    if not far:
        raise BenchError("the sweep has no large offsets to find the pin skew from")
    return float(np.median(far))
