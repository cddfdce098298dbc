"""Fine sweep runs"""

import copy
import math
import re
import sys
from pathlib import Path

import numpy as np

from slotune.fine import lines as fine_lines
from slotune.mismatch import VARIED, logical_lines, subcircuits, vary
from slotune.ngspice import LOW_PRIORITY, SimulationError, run
from slotune.ring import BAND_BITS, BAND_TOP, FINE_TOP, PERIODS, START_NS, pwl, rough_period, settling, start_file, timing_corner
from slotune.waves import MeasureError, crossings, frequency, read_table

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "fine.sp"
RING = ROOT / "spice" / "ring.sp"
CLOCK_EDGE = 50e-12
CODE_DELAY = 100e-12
PROBE_CODE = 32
PROBE_BANDS = (0, 24, 48, 96, 160, 255)
PROBE_NEIGHBOURS = 2
LINES = [f"{kind}{i}" for kind, count in (("c", 4), ("w", 4), ("r", 4), ("s", 3)) for i in range(count)]

# Step at most 2 ps. A fine code moves the period by about 0.1 ps, and against a 1 ps run the integration
# error scatters the measured steps by 0.017 LSB rms at 2 ps and 0.087 at 4 ps. The probes need no such
# accuracy, but at 5 ps the probe at ff stopped with a time step too small at vp.
SWEEP_STEP = 2e-12
PROBE_STEP = 2e-12

# One code each 1.2 ns, measured from 0.2 ns after its lines change. A window of 1.0 ns holds three rising
# edges down to 3.0 GHz, whereas windows of 0.8 ns held only two in the slowest seed at ss (3.64 GHz). With vp
# held through 300 ohm the ring settles to a new code within a period: in a run of 2 ns a code at tt, windows
# that open 0.2 and 0.5 ns after the change read steps within 0.007 LSB of each other (0.023 LSB at 0.1 ns).
CODE_TIME = 1.2e-9
SETTLE = 0.2e-9

# The nominal run drives the fine lines from the decoder, and the mismatch seeds from the decoded table,
# since the lines are static within a code and the decoder has its own bench
DRIVES = ("decoder", "lines")
VARIED_ROOTS = {"decoder": VARIED, "lines": ("ring",)}

# vp is held through 300 ohm at the divider value, or by prop_filter itself for the long-dwell comparison
HOLDS = ("source", "filter")
VALUE = re.compile(r"^\{?\s*([0-9.]+(?:e[-+]?[0-9]+)?)\s*(meg|[tgkmunpf])?", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def report(text):
    """Print a line of progress in one write, since runs report from several threads."""
    sys.stderr.write(f"fine: {text}\n")
    sys.stderr.flush()


# Sources and windows

def resistance(text):
    """Value of a resistor as a netlist writes it, such as 12k or {12k*rscale}, without the scale."""
    match = VALUE.match(text.strip())
    if not match:
        raise SimulationError(f"unreadable resistance {text!r}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1)


def divider_ratio(netlist):
    """Share of the supply at which prop_filter's divider holds vp, from the two resistors between its
    ports (one half for its equal 12 kohm resistors)."""
    found = subcircuits(logical_lines(netlist)).get("prop_filter")
    if found is None:
        raise SimulationError("the netlist has no prop_filter to give the divider value of vp")
    header, body = found
    vp, vdd, vss = (word.lower() for word in header.split()[2:5])
    top = bottom = None
    for line in body:
        words = line.split()
        if len(words) < 4 or words[0][0] not in "rR":
            continue
        nodes = {words[1].lower(), words[2].lower()}
        if nodes == {vdd, vp}:
            top = resistance(words[3])
        elif nodes == {vp, vss}:
            bottom = resistance(words[3])
    if top is None or bottom is None:
        raise SimulationError("prop_filter has no resistor from vp to each rail")
    return bottom / (top + bottom)


def clock_source(vdd, code_time=CODE_TIME):
    """Reference clock that rises at every multiple of the code time."""
    high = code_time / 2 - CLOCK_EDGE
    return (f"Vref ref_source 0 pulse(0 {vdd:.4g} 0 {CLOCK_EDGE * 1e12:.0f}p {CLOCK_EDGE * 1e12:.0f}p "
            f"{high * 1e12:.0f}p {code_time * 1e12:.0f}p)")


def sources(vdd, bands, band_starts, codes, code_starts, stop, step, title, *, ratio, drive="decoder",
            vp="source", code_time=CODE_TIME):
    """The sources file of a run: vp, band and fine lines or the decoder's inputs and clock, the initial
    state and the run length. The fine sources step at the code starts, which are the decoder's inputs or,
    with drive "lines", its lines."""
    if drive not in DRIVES:
        raise SimulationError(f"the fine lines are driven by {' or '.join(DRIVES)}, not {drive!r}")
    if vp not in HOLDS:
        raise SimulationError(f"vp is held by {' or '.join(HOLDS)}, not {vp!r}")
    level = ratio * vdd
    lines = [f"* {title}",
             f".param lines_driven={int(drive == 'lines')} vp_filter={int(vp == 'filter')}",
             f"Vvp vp_source 0 {level:.4g}"]
    for bit in range(BAND_BITS):
        levels = [(band >> bit) & 1 for band in bands]
        lines.append(f"Vband{bit} band{bit}_source 0 pwl({pwl(levels, band_starts, vdd)})")
    if drive == "lines":
        decoded = [fine_lines(code) for code in codes]
        for name in LINES:
            lines.append(f"V{name} {name}_source 0 pwl({pwl([code[name] for code in decoded], code_starts, vdd)})")
    else:
        for bit in range(6):
            levels = [(code >> bit) & 1 for code in codes]
            lines.append(f"Vfine{bit} fine{bit}_source 0 pwl({pwl(levels, code_starts, vdd)})")
        lines.append(clock_source(vdd, code_time))
    lines += [f".ic v(n1)=0 v(n2)={vdd:.4g} v(vp)={level:.4g}",
              f".tran 1p {math.ceil(stop * 1e12)}p 0 {step * 1e12:.0f}p uic",
              ""]
    return "\n".join(lines)


def sweep_times(start, count=FINE_TOP + 1, code_time=CODE_TIME, settle=SETTLE):
    """Times at which the decoder's inputs step to each of count codes, and the window in which each code is
    measured. The decoder writes its lines after the falling clock edge, half a code time later."""
    if start < code_time or abs(start / code_time - round(start / code_time)) > 1e-9:
        raise SimulationError("the sweep must start on a later rising clock edge")
    if count < 1:
        raise SimulationError("a sweep needs at least one code")
    edges = start + code_time * np.arange(count + 1)
    steps = edges[:-1] + CODE_DELAY
    windows = [(edge + code_time / 2 + settle, later + code_time / 2) for edge, later in zip(edges[:-1], edges[1:])]
    return steps, windows, edges[-1] + code_time / 2 + CLOCK_EDGE


def probe_times(bands, period, start):
    """Times at which each probed band starts, and its window, at the fine code of the probe."""
    starts, windows, now, previous = [], [], 0.0, None
    for band in bands:
        wait = start if previous is None else settling(previous, band)
        starts.append(now)
        windows.append((now + wait, now + wait + PERIODS * period(band)))
        now = windows[-1][1]
        previous = band
    return starts, windows, now


# Measurements

def check_lines(table, windows, codes, vdd):
    """Check that the decoded lines show each code at both ends of its window."""
    time = table["time"]
    for (start, stop), code in zip(windows, codes):
        expected = fine_lines(code)
        for moment in (start, stop):
            seen = {name: int(np.interp(moment, time, table[f"v({name})"]) > vdd / 2) for name in LINES}
            wrong = [name for name in LINES if seen[name] != expected[name]]
            if wrong:
                raise MeasureError(f"fine code {code}: lines {', '.join(wrong)} are wrong at {moment * 1e9:.3f} ns")


def edge_times(time, value, level):
    """Rising crossings of level, each found on the cubic through the two points on either side. Linear
    interpolation between points 2 ps apart shifts an edge by a few femtoseconds, which scatters the
    frequency of a window of three periods by several hundredths of an LSB."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    linear = crossings(time, value, level, "rise")
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    found = []
    for i, guess in zip(index, linear):
        if i < 1 or i + 2 >= len(time):
            found.append(guess)
            continue

        # Solve the cubic by Newton's method from the linear crossing, in units of the step before it
        unit = time[i + 1] - time[i]
        x = (time[i - 1:i + 3] - time[i]) / unit
        cubic = np.polyfit(x, value[i - 1:i + 3] - level, 3)
        slope = np.polyder(cubic)
        root = (guess - time[i]) / unit
        for _ in range(8):
            root -= np.polyval(cubic, root) / np.polyval(slope, root)
        if not 0 <= root <= 1 or abs(np.polyval(cubic, root)) > 1e-9:
            raise MeasureError(f"no crossing of {level:.4g} V on the cubic about {guess:.6g} s")
        found.append(time[i] + root * unit)
    return np.array(found)


def code_frequencies(edges, windows, least=3):
    """Mean frequency of the ring in each window, in GHz."""
    return np.array([frequency(edges, start, stop, least=least) / 1e9 for start, stop in windows])


# Runs

def prepare(corner, folder, netlist_text, sources_text):
    """Write a run folder: its start-up file, the corner with this seed's cells, the sources and the deck."""
    start_file(folder)
    (folder / "cells.sp").write_text(netlist_text)
    seeded = copy.copy(corner)
    seeded.netlist = str(folder / "cells.sp")
    (folder / "corner.sp").write_text(seeded.preamble() + "\n")
    (folder / "sources.sp").write_text(sources_text)
    return DECK.read_text()


def simulate(corner, folder, name, netlist_text, sources_text, stop, niceness=LOW_PRIORITY):
    deck = prepare(corner, folder, netlist_text, sources_text)
    run(deck, folder, name, niceness)
    return read_table(folder / "fine.txt", ["v(n1)"] + [f"v({line})" for line in LINES], stop=stop)


def probe(corner, cells, bands, period, name):
    """Frequency of each band at the probe's fine code, in GHz, with the fine lines held."""
    start = 1e-9 * START_NS[timing_corner(corner)]
    starts, windows, stop = probe_times(bands, period, start)
    text = sources(corner.vdd, bands, starts, [PROBE_CODE], [0.0], stop, PROBE_STEP, f"Band probe {name}",
                   ratio=divider_ratio(cells), drive="lines")
    report(f"{name}, bands {', '.join(map(str, bands))}, {stop * 1e9:.1f} ns")
    table = simulate(corner, corner.folder / name, name, cells, text, stop)
    check_lines(table, windows, [PROBE_CODE] * len(bands), corner.vdd)
    edges = edge_times(table["time"], table["v(n1)"], corner.vdd / 2)
    ghz = code_frequencies(edges, windows, least=2)
    for band, value in zip(bands, ghz):
        report(f"{name}: band {band} at fine {PROBE_CODE}: {value:.4f} GHz")
    return dict(zip(bands, ghz))


def interpolated_band(found, target):
    """Band whose period at the probe's fine code meets the target, interpolated linearly in the period."""
    bands = sorted(found)
    periods = [1 / found[band] for band in bands]
    if np.any(np.diff(periods) <= 0):
        raise MeasureError(f"the probed periods do not grow with the band code: {dict(zip(bands, periods))}")
    if not periods[0] <= 1 / target <= periods[-1]:
        raise MeasureError(f"no band reaches {target} GHz at fine {PROBE_CODE}: bands {bands[0]} to "
                           f"{bands[-1]} run at {found[bands[0]]:.3f} to {found[bands[-1]]:.3f} GHz")
    return int(round(float(np.interp(1 / target, periods, bands))))


def nearest_band(found, target):
    """Probed band nearest the target at the probe's fine code, which must not be an outer one unless it
    is the first or last band."""
    bands = sorted(found)
    band = min(bands, key=lambda band: (abs(found[band] - target), band))
    if band in (bands[0], bands[-1]) and band not in (0, BAND_TOP):
        raise MeasureError(f"band {band}, at the edge of the bands probed, is nearest {target} GHz")
    return band


def find_band(corner, cells, target):
    """Band of this corner nearest the target at fine code 32, from two short probe runs."""
    found = probe(corner, cells, list(PROBE_BANDS), rough_period(timing_corner(corner)), "probe1")
    middle = interpolated_band(found, target)
    bands = list(range(max(0, middle - PROBE_NEIGHBOURS), min(BAND_TOP, middle + PROBE_NEIGHBOURS) + 1))
    known = sorted(found)
    period = lambda band: float(np.interp(band, known, [1 / found[band] for band in known])) * 1e-9
    return nearest_band(probe(corner, cells, bands, period, "probe2"), target)


def sweep(corner, netlist, band, seed, step=SWEEP_STEP, niceness=LOW_PRIORITY, codes=None, name=None, drive="decoder",
          vp="source", code_time=CODE_TIME, settle=SETTLE):
    """Frequency of each fine code from 0 to 63, or of the consecutive codes given, at one band, with this
    seed's mismatch; seed 0 has none. The fine lines come from the decoder (drive "decoder") or through
    300 ohm from the decoded table (drive "lines"), and vp is held through 300 ohm at the divider value
    (vp "source") or by prop_filter (vp "filter")."""
    codes = list(range(FINE_TOP + 1)) if codes is None else list(codes)
    if not codes or np.any(np.diff(codes) != 1) or codes[0] < 0 or codes[-1] > FINE_TOP:
        raise SimulationError(f"a sweep steps through consecutive fine codes, not {codes}")
    if drive not in DRIVES:
        raise SimulationError(f"the fine lines are driven by {' or '.join(DRIVES)}, not {drive!r}")
    name = name or f"seed{seed}"
    folder = corner.folder / name
    cells = netlist if seed == 0 else vary(netlist, seed, VARIED_ROOTS[drive])
    start = code_time * np.ceil(1e-9 * START_NS[timing_corner(corner)] / code_time)
    steps, windows, stop = sweep_times(start, len(codes), code_time, settle)

    # Step the lines themselves when the decoder would write them
    if drive == "lines":
        steps = steps - CODE_DELAY + code_time / 2

    # Start at the first code, so that its window follows no jump of the code
    text = sources(corner.vdd, [band], [0.0], codes[:1] + codes, np.concatenate(([0.0], steps)), stop, step,
                   f"Fine sweep of seed {seed} at band {band}, codes {codes[0]} to {codes[-1]}",
                   ratio=divider_ratio(netlist), drive=drive, vp=vp, code_time=code_time)
    report(f"{name}: band {band}, codes {codes[0]} to {codes[-1]}, lines from the {'table' if drive == 'lines' else 'decoder'}, "
           f"vp held by the {vp}, {stop * 1e9:.1f} ns")
    table = simulate(corner, folder, name, cells, text, stop, niceness)
    check_lines(table, windows, codes, corner.vdd)
    edges = edge_times(table["time"], table["v(n1)"], corner.vdd / 2)
    return code_frequencies(edges, windows)
