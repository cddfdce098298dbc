"""Ring codes and settings"""

import os

from slotune.fine import lines as fine_lines
from slotune.ngspice import SimulationError

EDGE = 20e-12
BAND_BITS = 8
BAND_TOP = 255
FINE_TOP = 63
FINE_SETTLE = 0.3e-9
PERIODS = 2.2

# Start-up time of each run in ns. At the slow corner the ring runs 0.07% slow for several ns after
# start-up while the floating band plates leak to their level.
START_NS = {"tt": 4, "ss": 8, "ff": 3}
SLOWEST = "ss"

# Periods of bands 0 and 255 in ns, a quarter above those measured, to size the coarse pass
ROUGH_PERIOD_NS = {"tt": (0.18, 0.88), "ss": (0.25, 1.61), "ff": (0.14, 0.46)}


def code_lines(band, fine):
    lines = {f"band{i}": (band >> i) & 1 for i in range(BAND_BITS)}
    lines.update(fine_lines(fine))
    return lines


def held_code_sources(vdd, band, fine):
    """Deck lines that hold the band and fine lines at one code, each through 300 ohm."""
    lines = []
    for name, level in code_lines(band, fine).items():
        lines += [f"v{name} {name}_source 0 {level * vdd:g}", f"r{name} {name}_source {name} {{300*rscale}}"]
    return lines


def settling(previous, band):
    """Wait after a band step, in seconds."""
    # A band switch that turns off leaves its plate floating, and the ring runs a few tenths of a percent
    # fast until the plate's charge settles, which takes about a nanosecond for the larger weights.
    turned_off = previous & ~band
    if turned_off >= 32:
        return 1.8e-9
    if turned_off >= 8:
        return 1.2e-9
    if turned_off:
        return 0.5e-9
    return FINE_SETTLE


def settings(bands, period, start, fine_settle=FINE_SETTLE):
    """Band and fine codes of one run in order, each with its settling time and its time to measure, and
    fine_settle after a fine step within a band."""
    steps, previous = [], None
    for index, band in enumerate(bands):
        # Alternate the fine order so that consecutive bands meet at the same fine code
        for fine in (0, FINE_TOP) if index % 2 == 0 else (FINE_TOP, 0):
            if previous is None:
                settle = start
            elif previous == band:
                settle = fine_settle
            else:
                settle = settling(previous, band)
            steps.append((band, fine, settle, PERIODS * period(band)))
            previous = band
    return steps


def timing_corner(corner):
    """The corner whose start-up time and rough periods a run takes: its own, or the slowest corner's when its
    supply, temperature or passives are not its corner's (a crossing run), since a longer wait costs only time."""
    return SLOWEST if corner.crossed() else corner.name


def rough_period(corner_name):
    """Period of each band in seconds, from the corner's rough end points."""
    if corner_name not in ROUGH_PERIOD_NS:
        raise SimulationError(f"no rough periods for corner {corner_name}")
    first, last = ROUGH_PERIOD_NS[corner_name]
    return lambda band: 1e-9 * (first + (last - first) * band / BAND_TOP)


def pwl(levels, starts, vdd):
    """PWL points that hold each level from its start time, with real edges."""
    points = [(0.0, levels[0] * vdd)]
    for level, previous, start in zip(levels[1:], levels, starts[1:]):
        if level != previous:
            points += [(start, previous * vdd), (start + EDGE, level * vdd)]
    return " ".join(f"{time:.4e} {value:.4g}" for time, value in points)


def start_file(folder):
    """Write a run folder's ngspice start-up file, which keeps each run to one thread. ngspice runs in the
    folder and reads the start-up file of its working folder before that of SPICE_USERINIT_DIR or HOME."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is unset, so the kit's OSDI model can't be loaded")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
