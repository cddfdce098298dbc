#!/usr/bin/env python3
"""Sampler bench"""

import random
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from slotune.ngspice import Corner, SimulationError, cpu_seconds, run  # noqa: E402
from slotune.waves import MeasureError, crossings, read_table, supply_power  # noqa: E402

PERIOD = 4e-9
FIRST_EDGE = 2.5e-9
HIGH_TIME = 1.8e-9
RAMP = 20e-12
LARGE = 1e-9
MARGIN = 3e-12
CLEAN = 0.1
FINE_STEP = 0.1e-12
FINE_POINTS = 12
# ngspice lets the step double through the latch's regeneration and then fails to converge at ff,
# so the step is held to a picosecond
MAX_STEP = "1p"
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


def deck(corner, offsets, name):
    """One transient: a settling cycle, a cycle for each offset, and a cycle to read the last decision."""
    stop = FIRST_EDGE + (len(offsets) + 1) * PERIOD + PERIOD / 2
    vdd = corner.vdd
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

* Start from zero, since the operating point of the precharged latch fails at ff
.tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(clk) v(d) v(early) v(xdut.earlyq) v(xdut.lateq) i(vcell)
.endc
.end
"""


def simulate(corner, offsets, name):
    """Run one sweep and return its waveforms with the clk edges of its cycles."""
    run(deck(corner, offsets, name), corner.folder, name)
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


def wrong(rows, aperture):
    """Unclean decisions, and wrong ones farther than the margin from the aperture."""
    return sum(not row["clean"] or (abs(row["offset"] - aperture) > MARGIN
                                    and row["early"] != (row["offset"] < aperture)) for row in rows)


def power(corner, table, clk_rises):
    """Mean power from the cell's own supply over the sweep cycles."""
    if len(clk_rises) < 3:
        raise BenchError("power needs the sweep's clk edges")
    watts = supply_power(table["time"], table["i(vcell)"], corner.vdd, clk_rises[1], clk_rises[-1])
    if not watts > 0:
        raise BenchError(f"the cell's supply delivers {watts:.4g} W, so its current is garbled")
    return watts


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


def settling(pair, aperture):
    """Slower settling of a pair of decisions on either side of the aperture, or None when one is wrong."""
    if len(pair) != 2:
        raise BenchError(f"{len(pair)} decisions in a pair")
    if not all(row["early"] == (row["offset"] < aperture) for row in pair):
        return None
    if not all(np.isfinite(row["settled"]) for row in pair):
        raise BenchError("the set-reset latch did not settle after a decision")
    return max(row["settled"] for row in pair)


def main():
    corner = Corner()
    print(f"sampler bench at {corner.name}: {corner.vdd} V, {corner.temp} C", file=sys.stderr, flush=True)
    check_cells(corner)
    shuffle = random.Random(7)

    # Sweep coarsely with large offsets mixed in
    coarse = [step * 1e-12 for step in range(-20, 21)] + [-LARGE, LARGE, -LARGE, LARGE]
    shuffle.shuffle(coarse)
    table, clk_rises = simulate(corner, [-LARGE] + coarse, "coarse")
    rows = decisions(corner, table, clk_rises, "coarse")[1:]
    skew = pin_skew(rows, coarse)
    rows = place(rows, coarse, skew)
    first = flip_point(rows)
    errors = wrong(rows, first)
    watts = power(corner, table, clk_rises)
    print(f"coarse sweep: flip at {first * 1e12:.3f} ps, {errors} errors, pin skew {skew * 1e12:.3f} ps",
          file=sys.stderr, flush=True)

    # Sweep finely up from an early decision and back down from a late one
    # A decision near the aperture follows the one before it, so each direction gives its own flip point.
    rising = [first + step * FINE_STEP for step in range(-FINE_POINTS, FINE_POINTS + 1)]
    fine = [-LARGE + skew] + rising + [LARGE + skew] + rising[::-1]
    table, clk_rises = simulate(corner, [-LARGE] + [offset - skew for offset in fine], "fine")
    fine_rows = place(decisions(corner, table, clk_rises, "fine")[1:], fine, 0.0)
    after_early, after_late = two_way(fine_rows, len(rising))
    aperture = (after_early + after_late) / 2
    errors += wrong(fine_rows, aperture)
    shift = max(abs(row["pin"] - row["offset"]) for row in fine_rows if abs(row["offset"]) < LARGE / 2)
    print(f"fine sweep: flip at {after_early * 1e12:.3f} ps after an early decision, {after_late * 1e12:.3f} ps "
          f"after a late one; kickback moves d's crossing by up to {shift * 1e12:.3f} ps", file=sys.stderr, flush=True)

    # Time decisions near the aperture, each after an opposite large offset
    near = [1e-12, 0.1e-12]
    timed = []
    for distance in near:
        timed += [LARGE + skew, aperture - distance, -LARGE + skew, aperture + distance]
    table, clk_rises = simulate(corner, [-LARGE] + [offset - skew for offset in timed], "timed")
    timed_rows = place(decisions(corner, table, clk_rises, "timed")[1:], timed, 0.0)
    errors += sum(not row["clean"] for row in timed_rows)
    settle = {}
    for index, distance in enumerate(near):
        slowest = settling([timed_rows[4 * index + 1], timed_rows[4 * index + 3]], aperture)
        if slowest is None and distance >= 1e-12:
            raise BenchError(f"a decision {distance * 1e12:.1f} ps from the aperture is wrong")
        if slowest is None:
            print(f"a decision {distance * 1e12:.1f} ps from the aperture follows the one before it",
                  file=sys.stderr, flush=True)
            continue
        settle[distance] = slowest
        print(f"decision {distance * 1e12:.1f} ps from the aperture settles in {settle[distance] * 1e12:.1f} ps",
              file=sys.stderr, flush=True)

    print(f"aperture_ps = {aperture * 1e12:.4f}")
    print(f"hysteresis_ps = {(after_early - after_late) * 1e12:.4f}")
    print(f"errors = {errors}")
    print(f"decision_ps = {settle[near[0]] * 1e12:.2f}")
    if near[1] in settle:
        print(f"decision_tenth_ps = {settle[near[1]] * 1e12:.2f}")
    print(f"power_uw = {watts * 1e6:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, BenchError) as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
