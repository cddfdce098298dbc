"""Reference and start of the closed-loop runs"""

from pathlib import Path

import numpy as np

from slotune import lock_window, waves

ROOT = Path(__file__).resolve().parents[1]

REFERENCE_PERIOD = 4e-9
REFERENCE_EDGE = 50e-12
FIRST_EDGE = 1e-9
RATIO = 16
# The preset fine code lies 4 LSB on the slow side of lock, so that the ring's offset adds to the late start
PRESET_OFFSET = 4
MAX_STEP = 4e-12
COSIM = ROOT / "build" / "cosim" / "slotune_cosim.so"

# The driver's preset relock closes the loop on the ninth reference edge after the reset release, which
# follows edge 0, so the detector first compares edge 10
FIRST_COMPARED = 10

# First feedback edge against its reference edge at the start of the run (late is positive), and the window
# it must land in, so that the late edge and the slow preset add
START_TARGET = 70e-12
START_WINDOW = (60e-12, 80e-12)

# The start is placed in the run. It pauses PAUSE after the closing edge, when the closing edge has reached
# ref_clk (about 26 ps after the source's edge) and fb has made its first fall after the release (1.9 to 2.2
# ns after it). The later reference edges are then placed so that the first feedback edge, which rises RATIO/2
# ring periods and the dividers' skew after that fall, comes START_TARGET after its reference edge at the
# detector, and the run resumes. The first placed edge comes 3.7 ns or more after the closing edge.
# The placed edges come from a pulse source in series with the regular edges, flat until the pause and altered
# there. ngspice sets a source's next corner as a breakpoint once the run reaches the corner it set before, so
# the flat pulse starts at ANCHOR after the closing edge, after the pause and before any placed corner, and the
# placed corners are breakpoints from it on. A PWL altered at the pause takes too many values for one alter.
PAUSE = 2.5e-9
ANCHOR = 3.2e-9

# Windows of short steps around each rising and falling reference edge
RISE_WINDOW = (150e-12, 450e-12)
FALL_WINDOW = (150e-12, 300e-12)
WINDOW_EDGE = 1e-12


def ps(seconds):
    return f"{seconds * 1e12:.1f}p"


def closing_edge():
    """The reference edge on which the preset relock closes the loop, at the source."""
    return FIRST_EDGE + (FIRST_COMPARED - 1) * REFERENCE_PERIOD


def early_points():
    """Points of the regular reference edges from edge 0 to the closing edge and its fall, low after it."""
    half, ramp = REFERENCE_PERIOD / 2, REFERENCE_EDGE / 2
    points = [(0.0, 0)]
    for index in range(FIRST_COMPARED):
        rise = FIRST_EDGE + index * REFERENCE_PERIOD
        points += [(rise - ramp, 0), (rise + ramp, 1), (rise + half - ramp, 1), (rise + half + ramp, 0)]
    return points


def pwl_text(points, vdd):
    return " ".join(f"{ps(time)} {vdd if level else 0}" for time, level in points)


def reference_lines():
    """The reference sources as the run starts: regular edges to the closing edge, and in series with them a
    pulse source that stays flat from ANCHOR after the closing edge until the pause places its edges."""
    return "\n".join([f"vref ref_early 0 pwl({pwl_text(early_points(), '{vdd}')})",
                      f"vref_late ref_src ref_early pulse({late_pulse(0, closing_edge() + ANCHOR)})"])


def late_pulse(high, delay):
    """Pulse values of the placed edges: 50 ps ramps, high for half the period, the first ramp from delay."""
    ramp, delay = REFERENCE_EDGE, ps(delay) if isinstance(delay, float) else delay
    return (f"0 {high} {delay} {ps(ramp)} {ps(ramp)} {ps(REFERENCE_PERIOD / 2 - ramp)} "
            f"{ps(REFERENCE_PERIOD)}")


def window_spans(count=FIRST_COMPARED):
    """The start-up and a window around each of the first count regular edges, to the closing edge unless
    told."""
    spans = [(0.0, FIRST_EDGE - RISE_WINDOW[0])]
    for index in range(count):
        rise = FIRST_EDGE + index * REFERENCE_PERIOD
        fall = rise + REFERENCE_PERIOD / 2
        spans += [(rise - RISE_WINDOW[0], rise + RISE_WINDOW[1]), (fall - FALL_WINDOW[0], fall + FALL_WINDOW[1])]
    return spans


def window_points(spans):
    """Points of a source that is 1 V inside the spans, merged where they touch, and 0 V outside. A first span
    that starts at zero starts high."""
    if RISE_WINDOW[1] + FALL_WINDOW[0] >= REFERENCE_PERIOD / 2 or FALL_WINDOW[1] + RISE_WINDOW[0] >= REFERENCE_PERIOD / 2:
        raise ValueError("the step windows of the rising and falling edges overlap")
    merged = [list(spans[0])]
    for start, end in spans[1:]:
        if start <= merged[-1][1] + 2 * WINDOW_EDGE:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    points = []
    for start, end in merged:
        points += [(end, 1), (end + WINDOW_EDGE, 0)] if start == 0 else \
            [(start, 0), (start + WINDOW_EDGE, 1), (end, 1), (end + WINDOW_EDGE, 0)]
    if merged[0][0] == 0:
        points.insert(0, (0.0, 1))
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise ValueError("the step windows are out of order")
    return points


def window_lines(inside, outside):
    """The deck's lines for the step limit: a source that is 1 V inside each window around the regular edges
    to the closing edge, and in series with it two pulse sources, flat from the anchor until the pause places
    the windows of the placed rising and falling edges."""
    closing = closing_edge()
    return "\n".join([
        f"vwindow window_early 0 pwl({pwl_text(window_points(window_spans()), 1)})",
        f"vwindow_rise window_rise window_early pulse({window_pulse(0, closing + ANCHOR, RISE_WINDOW)})",
        f"vwindow_fall window window_rise pulse({window_pulse(0, closing + ANCHOR, FALL_WINDOW)})",
        "nlimit window step_limit", f".model step_limit step_limit inside={inside:g} outside={outside:g}"])


def regular_window_lines(stop, inside, outside):
    """The deck's lines for the step limit of a run with no placed edges: a window around every regular edge to
    the end of the run."""
    count = int((stop - FIRST_EDGE) / REFERENCE_PERIOD) + 2
    return "\n".join([f"vwindow window 0 pwl({pwl_text(window_points(window_spans(count)), 1)})",
                      "nlimit window step_limit", f".model step_limit step_limit inside={inside:g} outside={outside:g}"])


def latch_lines(inside, outside, rail=0.05):
    """The deck's lines for a step limit that holds inside while both of the sampler's latch nodes lie away from
    the rails: a decision within a picosecond of the sampler's zero regenerates for hundreds of ps, and longer
    steps through it stopped the runs with a time step too small. Its source rises from 0 with a node at rail
    of the supply from a rail to 1 at twice that."""
    low, high = (f"{name}(v(xsampler.ld), v(xsampler.lb))" for name in ("min", "max"))
    band = f"({rail:g}*{{vdd}})"
    level = f"min(1, max(0, {low}/{band} - 1)) * min(1, max(0, {1 / rail - 1:g} - {high}/{band}))"
    return "\n".join([f"blatch latch 0 v={level}", "nlatch latch latch_limit",
                      f".model latch_limit step_limit inside={inside:g} outside={outside:g}"])


def window_pulse(high, delay, window):
    """Pulse values of one window a period, WINDOW_EDGE ramps, open for the window's whole span."""
    delay = ps(delay) if isinstance(delay, float) else delay
    return (f"0 {high} {delay} {ps(WINDOW_EDGE)} {ps(WINDOW_EDGE)} {ps(sum(window) - WINDOW_EDGE)} "
            f"{ps(REFERENCE_PERIOD)}")


def check_time(cycles):
    """When a run is paused to read it after cycles compared cycles. The first compared edge comes within 0.3
    ns of one period after the closing edge, so three quarters of a period later every one of them has its
    feedback edge, and the next compared edge is still a quarter of a period away."""
    return closing_edge() + (cycles + 0.75) * REFERENCE_PERIOD


def run_stop(most):
    """The end of a run that may go on for most compared cycles."""
    return check_time(most) + REFERENCE_PERIOD


def run_until_settled(session, read, most):
    """Read a paused run at each check count until it has settled or has run most compared cycles, resuming it
    between. read(cycles, time) writes the record up to the pause and returns its lock reading. Returns the
    last reading and the number of pauses: the placement's and one a check."""
    counts = lock_window.check_counts(most)
    for index, cycles in enumerate(counts):
        found = read(cycles, check_time(cycles))
        if found["settled"] or index == len(counts) - 1:
            return found, index + 2
        session.send("delete all", f"stop when time > {check_time(counts[index + 1]):.6e}", "resume")
    raise AssertionError("unreachable")


def placement_lines(lead, vdd, windows=False, most=None):
    """Control lines that run at the pause: they read the closing edge at ref_clk and fb's first fall after
    the release, place the later reference edges (and the windows of the step limit, where the deck has
    them) lead after that fall at the detector, and resume the run up to its first check, when most gives
    the run's length in compared cycles, or to its end. The run prints place_arrival, place_fall and place,
    which the bench checks against its record."""
    closing, half = closing_edge(), vdd / 2
    lines = [
        f"meas tran place_arrival when v(ref_clk)={half:g} rise=1 td={closing - REFERENCE_PERIOD / 4:.6e}",
        f"meas tran place_released when v(restart)={half:g} fall=1 td={closing - REFERENCE_PERIOD / 2:.6e}",
        f"meas tran place_fall when v(fb)={half:g} fall=1 td=$&place_released",
        f"let place = place_fall + {lead:.6e} - (place_arrival - {closing:.6e})",
        f"let place_rise = place - {REFERENCE_EDGE / 2:.6e}",
        "print place_arrival place_fall place",
        f"alter @vref_late[pulse] = [ {late_pulse(vdd, '$&place_rise')} ]",
    ]
    if windows:
        lines += [f"let place_rise_window = place - {RISE_WINDOW[0]:.6e}",
                  f"let place_fall_window = place + {REFERENCE_PERIOD / 2 - FALL_WINDOW[0]:.6e}",
                  f"alter @vwindow_rise[pulse] = [ {window_pulse(1, '$&place_rise_window', RISE_WINDOW)} ]",
                  f"alter @vwindow_fall[pulse] = [ {window_pulse(1, '$&place_fall_window', FALL_WINDOW)} ]"]
    lines.append("delete all")
    if most is not None:
        lines.append(f"stop when time > {check_time(lock_window.check_counts(most)[0]):.6e}")
    return "\n".join(lines + ["resume"])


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


def check_start(start):
    """A run's first compared phase error must lie in its planned late window."""
    if not START_WINDOW[0] <= start <= START_WINDOW[1]:
        raise waves.MeasureError(f"the start landed at {start * 1e12:.1f} ps, outside the planned "
                                 f"{START_WINDOW[0] * 1e12:.0f} to {START_WINDOW[1] * 1e12:.0f} ps late")
    return start


def divider_skew(time, restart, feedback, ring, vdd):
    """The dividers' first rise of fb after a release less its fall and RATIO/2 ring periods, from a record of
    the ring with the dividers released."""
    half = vdd / 2
    released = waves.crossings(time, restart, half, "fall")
    if len(released) != 1:
        raise waves.MeasureError(f"restart fell {len(released)} times, not once")
    fell = waves.crossings(time, feedback, half, "fall")
    fell = fell[fell > released[0]]
    rose = waves.crossings(time, feedback, half)
    rose = rose[rose > fell[0]] if len(fell) else rose[:0]
    if not len(rose):
        raise waves.MeasureError("fb did not fall and rise again after the release")
    period = 1 / waves.frequency(waves.crossings(time, ring, half), fell[0], rose[0])
    skew = rose[0] - fell[0] - RATIO // 2 * period
    if abs(skew) > period / 4:
        raise waves.MeasureError(f"fb rose {(rose[0] - fell[0]) / period:.2f} ring periods after it fell, "
                                 f"not {RATIO // 2}")
    return skew


def check_placement(table, values, lead, vdd):
    """The first placed reference edge at the source, after checking that the run placed it where its own
    record gives it: lead after fb's first fall after the release, less the closing edge's delay to ref_clk,
    and after the anchor."""
    missing = [name for name in ("place_arrival", "place_fall", "place") if name not in values]
    if missing:
        raise waves.MeasureError(f"the run printed no {', '.join(missing)}")
    half, closing, time = vdd / 2, closing_edge(), table["time"]
    rises = waves.crossings(time, table["ref_clk"], half)
    arrived = rises[(rises > closing - REFERENCE_PERIOD / 4) & (rises < closing + PAUSE)]
    released = waves.crossings(time, table["restart"], half, "fall")
    released = released[released > closing - REFERENCE_PERIOD / 2]
    falls = waves.crossings(time, table["fb"], half, "fall")
    falls = falls[(falls > released[0]) & (falls < closing + PAUSE)] if len(released) else falls[:0]
    if len(arrived) != 1 or len(falls) != 1:
        raise waves.MeasureError(f"ref_clk rose {len(arrived)} times near the closing edge and fb fell {len(falls)} "
                                 f"times between the release and the pause, not once each")
    expected = falls[0] + lead - (arrived[0] - closing)
    for name, found, wanted in (("closing edge", values["place_arrival"], arrived[0]),
                                ("fall of fb", values["place_fall"], falls[0]), ("placed edge", values["place"], expected)):
        if abs(found - wanted) > 1e-12:
            raise waves.MeasureError(f"the run read the {name} at {found * 1e9:.5f} ns, where its record gives "
                                     f"{wanted * 1e9:.5f} ns")
    if values["place"] - REFERENCE_EDGE / 2 <= closing + ANCHOR:
        raise waves.MeasureError(f"the placed edge at {values['place'] * 1e9:.4f} ns starts before the anchor at "
                                 f"{(closing + ANCHOR) * 1e9:.4f} ns")
    return values["place"]
