"""Reference and start of the closed-loop runs"""

from pathlib import Path

from slotune import waves

ROOT = Path(__file__).resolve().parents[1]

REFERENCE_PERIOD = 4e-9
REFERENCE_EDGE = 50e-12
FIRST_EDGE = 1e-9
RATIO = 16
PRESET_OFFSET = -4
MAX_STEP = 4e-12
COSIM = ROOT / "build" / "cosim" / "slotune_cosim.so"

# The driver's preset relock closes the loop on the ninth reference edge after the reset release, which
# follows edge 0, so the detector first compares edge 10
FIRST_COMPARED = 10

# First feedback edge against its reference edge at the start of the run (late is positive)
START_TARGET = 70e-12


def ps(seconds):
    return f"{seconds * 1e12:.1f}p"


def reference_points(first_edge, step_edge, step, stop):
    """Points of a 250 MHz reference whose edges after the rising edge step_edge come step later, and the time
    from which its last period repeats."""
    half, ramp = REFERENCE_PERIOD / 2, REFERENCE_EDGE / 2
    points = [(0.0, 0)]
    for index in range(step_edge + 2):
        rise = first_edge + index * REFERENCE_PERIOD + (step if index > step_edge else 0.0)
        fall = rise + half + (step if index == step_edge else 0.0)
        points += [(rise - ramp, 0), (rise + ramp, 1), (fall - ramp, 1), (fall + ramp, 0)]
    repeat = points[-4][0]
    points.append((repeat + REFERENCE_PERIOD, 0))
    if repeat + REFERENCE_PERIOD > stop or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError(f"a phase step of {step * 1e12:.1f} ps after edge {step_edge} leaves no regular reference")
    return " ".join(f"{ps(time)} {'{vdd}' if level else 0}" for time, level in points), ps(repeat)


def start_edges(time, reference, restart, enable, feedback, vdd):
    """The reference edge on which restart falls, the first compared reference edge and the first feedback
    edge after the release, from a record of the loop's first cycles."""
    half = vdd / 2
    references = waves.crossings(time, reference, half)
    released = waves.crossings(time, restart, half, "fall")
    enabled = waves.crossings(time, enable, half)
    feedbacks = waves.crossings(time, feedback, half)
    if len(released) != 1 or len(enabled) != 1:
        raise waves.MeasureError(f"restart fell {len(released)} times and enable rose {len(enabled)} times, not once each")
    closing = references[references < released[0]]
    compared = references[references > enabled[0]]
    first = feedbacks[feedbacks > released[0]]
    if not len(closing) or not len(compared) or not len(first):
        raise waves.MeasureError("no reference edge before the release, or no reference or feedback edge after it")
    if compared[0] - closing[-1] > 1.5 * REFERENCE_PERIOD:
        raise waves.MeasureError("the first compared reference edge is not the one after the release")
    return closing[-1], compared[0], first[0]
