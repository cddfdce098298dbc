#!/usr/bin/env python3
"""Sampler bench"""

import random
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from slotune import step_bound  # noqa: E402
from slotune.ngspice import Corner, SimulationError, cpu_seconds  # noqa: E402
from slotune.sampler_deck import LARGE, STEPS, BenchError, check_cells, decisions, flip_point, pin_skew, place, simulate, two_way  # noqa: E402
from slotune.waves import MeasureError, supply_power  # noqa: E402

MARGIN = 3e-12
FINE_STEP = 0.1e-12
FINE_POINTS = 12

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
    step_bound.prepare(corner.folder)
    shuffle = random.Random(7)

    # Sweep coarsely with large offsets mixed in
    coarse = [step * 1e-12 for step in range(-20, 21)] + [-LARGE, LARGE, -LARGE, LARGE]
    shuffle.shuffle(coarse)
    table, clk_rises = simulate(corner, [-LARGE] + coarse, "coarse", STEPS)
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
    table, clk_rises = simulate(corner, [-LARGE] + [offset - skew for offset in fine], "fine", STEPS)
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
    table, clk_rises = simulate(corner, [-LARGE] + [offset - skew for offset in timed], "timed", STEPS)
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
