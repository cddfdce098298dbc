"""Time step bound of a deck"""

from pathlib import Path

from slotune.model_loop import compile_models
from slotune.ngspice import SimulationError
from slotune.ring import start_file

MODEL = Path(__file__).resolve().parents[1] / "benches" / "step_bound.va"
EDGE = 1e-12


def lines(bounds):
    """A deck's lines that bound its step: a source whose voltage is the largest step in ps, from a list of
    (start, step) in order, each change a ps long."""
    starts = [start for start, _ in bounds]
    if not starts or starts[0] != 0 or any(later - earlier < 2 * EDGE for earlier, later in zip(starts, starts[1:])):
        raise SimulationError("the step bounds must start at 0 and be at least 2 ps apart")
    points = []
    for start, step in bounds:
        if points:
            points.append((start, points[-1][1]))
        points.append((start + (EDGE if points else 0.0), step * 1e12))
    pairs = [f"{time * 1e12:.3f}p {level:g}" for time, level in points]
    text = ["vbound bound 0 pwl(" + " ".join(pairs[:8])]
    text += ["+ " + " ".join(pairs[k:k + 8]) for k in range(8, len(pairs), 8)]
    text[-1] += ")"
    return "\n".join(text + ["nbound bound step_bound", ".model step_bound step_bound"])


def merged(windows, stop, default):
    """(start, step) list over 0 to stop: the smallest step of the (start, end, step) windows over each
    stretch, default where none lies, with stretches under 2 ps joined to the one before."""
    times = sorted({0.0, stop} | {time for start, end, _ in windows for time in (start, end) if 0 < time < stop})
    bounds = []
    for start, end in zip(times, times[1:]):
        middle = (start + end) / 2
        step = min([default] + [size for first, last, size in windows if first <= middle < last])
        if bounds and start - bounds[-1][0] < 2 * EDGE:
            bounds[-1] = (bounds[-1][0], min(bounds[-1][1], step))
        elif not bounds or bounds[-1][1] != step:
            bounds.append((start, step))
    return [bound for k, bound in enumerate(bounds) if k == 0 or bounds[k - 1][1] != bound[1]]


def prepare(folder):
    """Write a run folder's start-up file, which loads the kit's model and the compiled step bound."""
    start_file(folder)
    with open(folder / ".spiceinit", "a") as spiceinit:
        spiceinit.write("\n".join(compile_models(folder, [MODEL])) + "\n")
