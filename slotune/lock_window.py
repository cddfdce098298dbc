"""Lock reading of the closed-loop transistor runs"""

import math

import numpy as np

from slotune import waves

# The figure is the mean magnitude of the phase error over the last WINDOW cycles. A run has settled once the
# controller has tracked at the settling gear or finer through that window, the fine code has stayed within
# SPREAD codes in it, and its figure agrees within AGREE with that of the window LAG cycles earlier.
WINDOW = 20
LAG = 10
AGREE = 2e-12
SPREAD = 2

# The run is read every CHECK_EVERY compared cycles, from the first count that holds both windows. Five, so that
# the whole loop at about a CPU-minute a cycle ends within five cycles of settling; a reading costs seconds.
CHECK_EVERY = 5


def mean_magnitude(errors):
    """Mean of the magnitude of the phase errors; a missing feedback edge fails."""
    errors = np.asarray(errors, float)
    if not len(errors) or np.any(np.isnan(errors)):
        raise waves.MeasureError("a window of phase errors is empty or misses a feedback edge")
    return float(np.mean(np.abs(errors)))


def reading(errors, codes, tracking):
    """The lock reading of a run's compared cycles: its figure over the last window, the figure of the window
    LAG cycles earlier, the fine code's spread and the gear through the last window, and whether it settled."""
    errors, codes, tracking = np.asarray(errors, float), np.asarray(codes), np.asarray(tracking, bool)
    if not len(errors) == len(codes) == len(tracking):
        raise waves.MeasureError("the lock reading needs one fine code and one gear for each phase error")
    if len(errors) < WINDOW + LAG:
        raise waves.MeasureError(f"{len(errors)} compared cycles, fewer than the {WINDOW + LAG} of two windows")
    last, earlier = errors[-WINDOW:], errors[-WINDOW - LAG:-LAG]
    complete = not np.any(np.isnan(last)) and not np.any(np.isnan(earlier))
    figure = mean_magnitude(last) if complete else math.inf
    before = mean_magnitude(earlier) if complete else math.inf
    spread = int(np.max(codes[-WINDOW:]) - np.min(codes[-WINDOW:]))
    geared = bool(np.all(tracking[-WINDOW:]))
    settled = complete and geared and spread <= SPREAD and abs(figure - before) <= AGREE
    return {"figure": figure, "before": before, "spread": spread, "geared": geared, "settled": settled,
            "signed": float(np.mean(last)) if complete else math.nan, "cycles": len(errors)}


def check_counts(most):
    """The counts of compared cycles at which a run is read, up to most."""
    if most < WINDOW + LAG:
        raise ValueError(f"a run of {most} cycles can't hold two windows")
    counts = list(range(WINDOW + LAG, most + 1, CHECK_EVERY))
    return counts if counts[-1] == most else counts + [most]


def describe(found):
    """One line on a reading, for the bench's log."""
    state = "settled" if found["settled"] else "not settled"
    return (f"{state} after {found['cycles']} cycles: {found['figure'] * 1e12:.2f} ps over the last {WINDOW}, "
            f"{found['before'] * 1e12:.2f} ps {LAG} cycles before, fine code spread {found['spread']}, "
            f"{'settling or tracking gear' if found['geared'] else 'acquisition gear'} in the window")
