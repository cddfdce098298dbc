"""Ten reference cycles on transistors"""

import numpy as np

from slotune import loop_start, waves

CYCLES = 10
REFERENCE_PERIOD = loop_start.REFERENCE_PERIOD
COLUMNS = ["time", "ref_clk", "fb", "n3", "restart", "enable", "early", "i(vcharge)", *(f"fine{i}" for i in range(6))]

# A logic line reads as a level only outside this share of the supply
UNDECIDED = (0.3, 0.7)

# The sampler's output flip-flop passes a decision on the falling reference edge after it, so the decision is
# read three quarters of a period after its rising edge; a quarter of a period after it early still holds the
# one before.
DECIDED = 0.75


def cycle_counts(ring, edges):
    """Ring rising edges in each cycle from one feedback edge to the next, counting each cycle's start and not
    its end, for the feedback edges given in order."""
    edges, ring = np.asarray(edges, float), np.asarray(ring, float)
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise waves.MeasureError("the feedback edges of the cycles must be two or more and in order")
    if not len(ring) or ring[0] > edges[0] or ring[-1] < edges[-1]:
        raise waves.MeasureError("the ring's edges do not cover the feedback edges")
    return [int(np.count_nonzero((ring >= start) & (ring < end))) for start, end in zip(edges[:-1], edges[1:])]


def count_errors(counts, ratio=loop_start.RATIO):
    """Cycles whose ring count is not the ratio."""
    if not len(counts):
        raise waves.MeasureError("no cycle counts")
    return sum(1 for count in counts if count != ratio)


def net_charge(time, current, start, stop):
    """Charge that a current delivers between two times, with the points at both ends interpolated."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if len(time) < 2 or len(current) != len(time) or not np.all(np.isfinite(current)):
        raise waves.MeasureError("a charge needs two or more finite points of equal-length time and current")
    if not time[0] <= start < stop <= time[-1]:
        raise waves.MeasureError(f"the charge window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, current), points))


def level_at(time, value, at, vdd):
    """A logic line read as 0 or 1 at a time; a line between the levels fails."""
    found = float(np.interp(at, np.asarray(time, float), np.asarray(value, float)))
    if UNDECIDED[0] * vdd < found < UNDECIDED[1] * vdd:
        raise waves.MeasureError(f"the line is at {found:.3f} V at {at * 1e9:.4f} ns, neither low nor high")
    return int(found >= UNDECIDED[1] * vdd)


def direction(value, name):
    """The sign of a value that must not be zero."""
    if not np.isfinite(value) or value == 0:
        raise waves.MeasureError(f"the {name} is {value}, which has no sign")
    return 1 if value > 0 else -1


def pump_corrects(error, charge, gain):
    """Whether the charge into vp moves the ring against a phase error. A late feedback edge (positive error)
    needs a faster ring, and the varactor gain's sign gives the way vp must move for that."""
    if charge == 0:
        return False
    return direction(charge, "charge") * direction(gain, "varactor gain") == direction(error, "phase error")


def sampler_corrects(error, early):
    """Whether the sampler's decision opposes a phase error: early (1) after an early feedback edge, late (0)
    after a late one."""
    if early not in (0, 1):
        raise waves.MeasureError(f"the sampler's decision is {early!r}, not 0 or 1")
    return early == (1 if direction(error, "phase error") < 0 else 0)


def integrator_corrects(error, move, slope):
    """Whether the fine code's net move changes the ring's frequency against a phase error; slope is the
    frequency's change a code. A code that has not moved does not correct."""
    if move == 0:
        return False
    return direction(move, "code move") * direction(slope, "fine slope") == direction(error, "phase error")


def measure(table, vdd, stop, placed, lead):
    """The first compared reference edge and the CYCLES after it, with their phase errors, the ring count of
    each cycle, the pump's net charge over the first, the sampler's first decision and the fine code of every
    cycle, after checking the start that the run placed and printed."""
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise waves.MeasureError(f"the record has no {', '.join(missing)}")
    time, half = table["time"], vdd / 2
    _, first, _ = loop_start.start_edges(time, table["ref_clk"], table["restart"], table["enable"], table["fb"], vdd)
    loop_start.check_placement(table, placed, lead, vdd)

    # Pick the compared edges and their feedback edges
    reference = waves.crossings(time, table["ref_clk"], half)
    feedback = waves.crossings(time, table["fb"], half)
    compared = reference[reference >= first][:CYCLES + 1]
    if len(compared) < CYCLES + 1 or compared[-1] > stop - REFERENCE_PERIOD / 2:
        raise waves.MeasureError(f"{len(compared)} compared reference edges with their cycles in the record, "
                                 f"fewer than {CYCLES + 1}")
    errors = waves.phase_errors(compared, feedback, REFERENCE_PERIOD)
    if np.any(np.isnan(errors)):
        raise waves.MeasureError("a compared reference edge has no feedback edge within half a period")
    edges = compared + errors

    # Count the ring's edges, and read the first cycle's charge and decision
    counts = cycle_counts(waves.crossings(time, table["n3"], half), edges)
    charge = net_charge(time, table["i(vcharge)"], compared[0] - REFERENCE_PERIOD / 2,
                        compared[0] + REFERENCE_PERIOD / 2)
    early = level_at(time, table["early"], compared[0] + DECIDED * REFERENCE_PERIOD, vdd)
    fine = [sum(level_at(time, table[f"fine{i}"], at, vdd) << i for i in range(6))
            for at in compared + REFERENCE_PERIOD / 4]
    return {"compared": compared, "errors": errors, "counts": counts, "charge": charge, "early": early,
            "fine": fine}


def figures(result, gain, slope, preset):
    """count_errors, correction_sign and integrator_sign of a measured run, the code's move counted from the
    preset."""
    start = result["errors"][0]
    pump = pump_corrects(start, result["charge"], gain)
    sampler = sampler_corrects(start, result["early"])
    move = result["fine"][-1] - preset
    return {"count_errors": count_errors(result["counts"]), "correction_sign": int(pump and sampler),
            "integrator_sign": int(integrator_corrects(start, move, slope)), "pump_corrects": pump,
            "sampler_corrects": sampler, "move": move}
