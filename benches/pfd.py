"""Detector and pump bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from slotune.ngspice import Corner, SimulationError, cpu_seconds, run  # noqa: E402
from slotune.pfd_charge import DISABLED_CYCLES, PERIOD, SETTLE_CYCLES, charge_deck, cycle_charge, finite, schedule, setup  # noqa: E402
from slotune.waves import MeasureError, crossings, read_table  # noqa: E402

TOLERANCE = 0.2


def overlap(time, up, dn, level, start, stop):
    """Time that up and dn are both above the level, for the first pulse of each inside a window."""
    time, up, dn = finite(time, up, dn)
    inside = (time >= start) & (time <= stop)
    pulses = []
    for wave, name in ((up, "up"), (dn, "dn")):
        rises = crossings(time[inside], wave[inside], level, "rise")
        falls = crossings(time[inside], wave[inside], level, "fall")
        if len(rises) == 0 or not np.any(falls > rises[0]):
            raise MeasureError(f"{name} has no whole pulse above {level:.3g} V between {start:.4g} s and {stop:.4g} s")
        pulses.append((rises[0], falls[falls > rises[0]][0]))
    return max(0.0, min(pulses[0][1], pulses[1][1]) - max(pulses[0][0], pulses[1][0]))


def linear_from(offsets, measured, charges, current):
    """Smallest offset from which every larger one gives the right sign within the tolerance."""
    offsets, measured, charges = finite(offsets, measured, charges)
    good = {}
    for offset, actual, charge in zip(offsets, measured, charges):
        if offset == 0:
            continue
        ideal = current * actual
        good.setdefault(abs(offset), []).append(np.sign(charge) == np.sign(ideal)
                                                and abs(charge - ideal) <= TOLERANCE * abs(ideal))
    passing = None
    for size in sorted(good, reverse=True):
        if not all(good[size]):
            break
        passing = size
    if passing is None:
        raise MeasureError("no offset gives a charge within tolerance")
    return passing


def edge_delay(early, late, count):
    """Mean delay from each early edge to its late edge, with exactly count edges of each."""
    early, late = np.asarray(early, float), np.asarray(late, float)
    if not len(early) == len(late) == count or not np.all(np.isfinite(late - early)):
        raise MeasureError(f"{len(early)} and {len(late)} edges for {count} cycles")
    delays = late - early
    if np.any(delays <= 0):
        raise MeasureError("a late edge comes before its early edge")
    return float(np.mean(delays))


def mismatch(up_current, dn_current):
    """Difference of the pump currents in percent of their mean."""
    if not min(up_current, dn_current) > 0:
        raise MeasureError(f"pump currents {up_current:.3g} A and {dn_current:.3g} A are not both positive")
    return 100 * (up_current - dn_current) / ((up_current + dn_current) / 2)


def main():
    corner = Corner()
    level = corner.vdd / 2

    # Measure pump currents and the replica
    print(f"pfd bench at {corner.name}: pump currents and replica", file=sys.stderr, flush=True)
    found = setup(corner)
    up_current, dn_current = found["up_current"], found["dn_current"]
    replica = found["replica_delay"]
    mismatch_pct = mismatch(up_current, dn_current)
    icp = (up_current + dn_current) / 2

    # Run the offset sequence
    offsets, reference, feedback = schedule(replica)
    stop = PERIOD * len(offsets)
    print(f"pfd bench at {corner.name}: {len(offsets)} reference cycles", file=sys.stderr, flush=True)
    run(charge_deck(corner, reference, feedback, stop, found["divider_value"]), corner.folder, "pfd_charge")
    table = read_table(corner.folder / "pfd_charge.txt",
                       ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vsense)", "v(xpfd.ref_clk)"], stop=stop)
    time = table["time"]
    current = table["i(vsense)"]

    # Measure each cycle
    # Skip the start-up edges of a run without an operating point
    ref_edges = crossings(time, table["v(xpfd.ref_clk)"], level, "rise")
    fb_edges = crossings(time, table["v(fb)"], level, "rise")
    pin_edges = crossings(time, table["v(ref)"], level, "rise")
    ref_edges, fb_edges = ref_edges[ref_edges > PERIOD / 4], fb_edges[fb_edges > PERIOD / 4]
    pin_edges = pin_edges[pin_edges > PERIOD / 4]
    replica = edge_delay(pin_edges, ref_edges, len(offsets))
    if len(fb_edges) != len(offsets):
        raise MeasureError(f"{len(fb_edges)} feedback edges for {len(offsets)} cycles")
    measured = fb_edges - ref_edges
    charges = [cycle_charge(time, current, edge - PERIOD / 8, edge + 7 * PERIOD / 8) for edge in reference]
    enabled = slice(DISABLED_CYCLES + SETTLE_CYCLES, None)
    zero = DISABLED_CYCLES + SETTLE_CYCLES
    for offset, actual, charge in zip(offsets[enabled], measured[enabled], charges[enabled]):
        print(f"  offset {offset * 1e12:6.1f} ps (at the flip-flops {actual * 1e12:6.1f} ps): "
              f"{charge * 1e15:7.2f} fC, ideal {icp * actual * 1e15:7.2f} fC", file=sys.stderr, flush=True)
    both_high = overlap(time, table["v(up)"], table["v(dn)"], level,
                        reference[zero] - PERIOD / 4, reference[zero] + PERIOD / 4)
    leak = sum(charges[:DISABLED_CYCLES])
    linear = linear_from(offsets[enabled], measured[enabled], charges[enabled], icp)

    print(f"overlap_ps = {both_high * 1e12:.2f}")
    # Report where the charge turns linear, because near zero the charge departs from Icp times the offset
    # by gain and offset error, not by a dead zone
    print(f"linear_from_ps = {linear * 1e12:.2f}")
    print(f"up_current_ua = {up_current * 1e6:.2f}")
    print(f"dn_current_ua = {dn_current * 1e6:.2f}")
    print(f"mismatch_pct = {mismatch_pct:.2f}")
    print(f"enable_leak_fc = {leak * 1e15:.3f}")
    print(f"replica_ps = {replica * 1e12:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
