"""Fine bank linearity bench"""

import copy
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent.parent), str(Path(__file__).resolve().parent)]
from osc import BAND_BITS, BAND_TOP, EDGE, FINE_TOP, PERIODS, START_NS, pwl, rough_period, settling, start_file  # noqa: E402
from slotune.fine import lines as fine_lines  # noqa: E402
from slotune.ngspice import Corner, SimulationError, cpu_seconds, run, setting, wire_load  # noqa: E402
from slotune.waves import MeasureError, crossings, frequency, read_table  # noqa: E402

DECK = Path(__file__).resolve().parent / "fine.sp"
RING = Path(__file__).resolve().parent.parent / "spice" / "ring.sp"

# Eight mismatch seeds; seed 0, with no mismatch, gives the model bench its nominal fine table
SEEDS = tuple(range(1, 9))
SIGMA_V = 0.015

# Four workers a corner, since the three corners run beside the other benches in a whole sign-off run;
# SLOTUNE_FINE_WORKERS=8 gives each seed its own worker in a lone run
DEFAULT_WORKERS = 4

# Run the seeds at a lower priority. They are the longest work of a sign-off run but none of them is on its
# critical path, which the single-threaded whole loop is, so they take the cores that the other benches leave.
NICENESS = 10
VARIED = ("ring", "fine_decoder")
CODE_TIME = 1.5e-9
CLOCK_EDGE = 50e-12
CODE_DELAY = 100e-12
SETTLE = 0.4e-9
PROBE_CODE = 32
PROBE_BANDS = (0, 24, 48, 96, 160, 255)
PROBE_NEIGHBOURS = 2
LINES = [f"{kind}{i}" for kind, count in (("c", 4), ("w", 4), ("r", 4), ("s", 3)) for i in range(count)]

# Step at most 2 ps. A fine code moves the period by about 0.1 ps, and against a 1 ps run the integration
# error scatters the measured steps by 0.017 LSB rms at 2 ps and 0.087 at 4 ps. The probes need no such
# accuracy, but at 5 ps the probe at ff stopped with a time step too small at vp.
SWEEP_STEP = 2e-12
PROBE_STEP = 2e-12


def target_ghz():
    """Frequency of the band to measure, 4.0 GHz unless SLOTUNE_FINE_GHZ sets it."""
    value = setting("SLOTUNE_FINE_GHZ", "4.0")
    if not 1 <= value <= 10:
        raise SimulationError(f"SLOTUNE_FINE_GHZ must lie between 1 and 10 GHz, not {value}")
    return value


def workers():
    text = os.environ.get("SLOTUNE_FINE_WORKERS", str(DEFAULT_WORKERS))
    if not text.isdigit() or not 1 <= int(text) <= len(SEEDS):
        raise SimulationError(f"SLOTUNE_FINE_WORKERS must be a whole number from 1 to {len(SEEDS)}, not {text!r}")
    return int(text)


def report(text):
    """Print a line of progress in one write, since runs report from several threads."""
    sys.stderr.write(f"fine: {text}\n")
    sys.stderr.flush()


# Mismatch

def logical_lines(text):
    """Lines of a netlist with continuation lines joined."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(lines):
    """Body lines of every subcircuit, keyed by lower-case name, with its header line."""
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise SimulationError(f"subcircuit {words[1]} starts inside {name}")
            name = words[1].lower()
            found[name] = (line, [])
        elif keyword == ".ends":
            if name is None:
                raise SimulationError("an .ends outside any subcircuit")
            name = None
        elif name is not None:
            found[name][1].append(line)
    if name is not None:
        raise SimulationError(f"subcircuit {name} has no .ends")
    return found


def instance_cell(words):
    """Index of the subcircuit name in the words of an X line, before its parameters and comment."""
    end = next((i for i, word in enumerate(words) if word.startswith("$") or word.startswith(";")), len(words))
    names = [i for i in range(1, end) if "=" not in words[i]]
    if len(names) < 2:
        raise SimulationError(f"instance line without a subcircuit: {' '.join(words)}")
    return names[-1]


def vary(text, seed, roots=VARIED, sigma=SIGMA_V):
    """The netlist with every transistor below the roots given its own threshold offset, drawn from a
    normal distribution for this seed. Each instance below a root gets its own copy of its subcircuit
    with literal offsets, so every draw stands in the text and repeats with its seed."""
    lines = logical_lines(text)
    cells = subcircuits(lines)
    missing = [root for root in roots if root not in cells]
    if missing:
        raise SimulationError(f"the netlist has no {', '.join(missing)} to give mismatch")
    random = np.random.default_rng(seed)
    memo = {}

    def varies(name):
        if name not in cells:
            return False
        if name not in memo:
            memo[name] = False
            for line in cells[name][1]:
                words = line.split()
                if words and words[0][0] in "nN":
                    memo[name] = True
                elif words and words[0][0] in "xX":
                    memo[name] = memo[name] or varies(words[instance_cell(words)].lower())
        return memo[name]

    copies = []

    def rewrite(body, path):
        result = []
        for line in body:
            words = line.split()
            if words and words[0][0] in "nN":
                code, _, comment = line.partition(" $")
                result.append(f"{code.rstrip()} delvtrand={random.normal(0, sigma):.6g}"
                              + (f" ${comment}" if comment else ""))
            elif words and words[0][0] in "xX" and varies(words[instance_cell(words)].lower()):
                index = instance_cell(words)
                child = words[index].lower()
                name = f"{child}__{path}{words[0].lower()}"
                header = cells[child][0].split()
                header[1] = name
                copies.append((" ".join(header), rewrite(cells[child][1], f"{path}{words[0].lower()}__")))
                words[index] = name
                result.append(" ".join(words))
            else:
                result.append(line)
        return result

    # Rewrite each root in place, and append the copies below it
    output, name = [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1].lower() in roots:
            name = words[1].lower()
            output.append(line)
            output += rewrite(cells[name][1], "")
        elif name is not None:
            if keyword == ".ends":
                output.append(line)
                name = None
        else:
            output.append(line)
    for header, body in copies:
        output += [header, *body, ".ends"]
    return "\n".join(output) + "\n"


def offsets(text):
    """Threshold offset of every transistor in a varied netlist, keyed by subcircuit and device."""
    found = {}
    for name, (_, body) in subcircuits(logical_lines(text)).items():
        for line in body:
            match = re.search(r"\bdelvtrand=(\S+)", line)
            if match:
                found[name, line.split()[0].lower()] = float(match.group(1))
    return found


# Sources and windows

def clock_source(vdd):
    """Reference clock that rises at every multiple of the code time."""
    high = CODE_TIME / 2 - CLOCK_EDGE
    return (f"Vref ref_source 0 pulse(0 {vdd:.4g} 0 {CLOCK_EDGE * 1e12:.0f}p {CLOCK_EDGE * 1e12:.0f}p "
            f"{high * 1e12:.0f}p {CODE_TIME * 1e12:.0f}p)")


def sources(vdd, bands, band_starts, codes, code_starts, stop, step, title):
    """The sources file of a run: band and fine lines, the clock, the initial state and the run length."""
    lines = [f"* {title}"]
    for bit in range(BAND_BITS):
        levels = [(band >> bit) & 1 for band in bands]
        lines.append(f"Vband{bit} band{bit}_source 0 pwl({pwl(levels, band_starts, vdd)})")
    for bit in range(6):
        levels = [(code >> bit) & 1 for code in codes]
        lines.append(f"Vfine{bit} fine{bit}_source 0 pwl({pwl(levels, code_starts, vdd)})")
    lines += [clock_source(vdd),
              f".ic v(n1)=0 v(n2)={vdd:.4g} v(vp)={vdd / 2:.4g}",
              f".tran 1p {math.ceil(stop * 1e12)}p 0 {step * 1e12:.0f}p uic",
              ""]
    return "\n".join(lines)


def sweep_times(start, count=FINE_TOP + 1):
    """Times at which the fine sources step to each of count codes, and the window in which each code is
    measured. The decoder writes its lines after the falling clock edge, half a code time later."""
    if start < CODE_TIME or abs(start / CODE_TIME - round(start / CODE_TIME)) > 1e-9:
        raise SimulationError("the sweep must start on a later rising clock edge")
    if count < 1:
        raise SimulationError("a sweep needs at least one code")
    edges = start + CODE_TIME * np.arange(count + 1)
    steps = edges[:-1] + CODE_DELAY
    windows = [(edge + CODE_TIME / 2 + SETTLE, later + CODE_TIME / 2) for edge, later in zip(edges[:-1], edges[1:])]
    return steps, windows, edges[-1] + CODE_TIME / 2 + CLOCK_EDGE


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


def code_frequencies(edges, windows, least=3):
    """Mean frequency of the ring in each window, in GHz."""
    return np.array([frequency(edges, start, stop, least=least) / 1e9 for start, stop in windows])


def linearity(ghz):
    """DNL of every step in LSB, reversed steps, LSB in ppm and span in % of a fine table of 64 codes."""
    ghz = np.asarray(ghz, float)
    if ghz.shape != (FINE_TOP + 1,) or not np.all(np.isfinite(ghz)) or np.any(ghz <= 0):
        raise MeasureError(f"a fine table needs {FINE_TOP + 1} positive frequencies, not {ghz.shape[0] if ghz.ndim else 0}")
    steps = np.diff(ghz)
    mean = steps.mean()
    if mean >= 0:
        raise MeasureError("the ring runs no slower at fine code 63 than at fine code 0")
    centre = (ghz[0] + ghz[-1]) / 2
    return {
        "dnl": steps / mean - 1,
        "reversals": int(np.sum(steps > 0)),
        "lsb_ppm": 1e6 * -mean / centre,
        "span_pct": 100 * (ghz[0] - ghz[-1]) / centre,
    }


def worst(tables):
    """Worst DNL over the seeds, the seed that gave it, and the reversals of every seed together."""
    if not tables:
        raise MeasureError("no seed has a fine table")
    results = {seed: linearity(ghz) for seed, ghz in tables.items()}
    dnl = {seed: float(np.max(np.abs(result["dnl"]))) for seed, result in results.items()}
    seed = max(sorted(dnl), key=lambda seed: dnl[seed])
    return {"dnl_max_lsb": dnl[seed], "worst_seed": seed,
            "reversals": sum(result["reversals"] for result in results.values())}, results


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


def simulate(corner, folder, name, netlist_text, sources_text, stop, niceness=0):
    deck = prepare(corner, folder, netlist_text, sources_text)
    run(deck, folder, name, niceness)
    return read_table(folder / "fine.txt", ["v(n1)", "v(ref_clk)"] + [f"v({line})" for line in LINES], stop=stop)


def probe(corner, cells, bands, period, name):
    """Frequency of each band at the probe's fine code, in GHz."""
    start = 1e-9 * START_NS[corner.name]
    starts, windows, stop = probe_times(bands, period, start)
    text = sources(corner.vdd, bands, starts, [PROBE_CODE], [0.0], stop, PROBE_STEP, f"Band probe {name}")
    report(f"{name}, bands {', '.join(map(str, bands))}, {stop * 1e9:.1f} ns")
    table = simulate(corner, corner.folder / name, name, cells, text, stop)
    check_lines(table, windows, [PROBE_CODE] * len(bands), corner.vdd)
    edges = crossings(table["time"], table["v(n1)"], corner.vdd / 2, "rise")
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
    found = probe(corner, cells, list(PROBE_BANDS), rough_period(corner.name), "probe1")
    middle = interpolated_band(found, target)
    bands = list(range(max(0, middle - PROBE_NEIGHBOURS), min(BAND_TOP, middle + PROBE_NEIGHBOURS) + 1))
    known = sorted(found)
    period = lambda band: float(np.interp(band, known, [1 / found[band] for band in known])) * 1e-9
    return nearest_band(probe(corner, cells, bands, period, "probe2"), target)


def sweep(corner, netlist, band, seed, step=SWEEP_STEP, niceness=0, codes=None, name=None):
    """Frequency of each fine code from 0 to 63, or of the consecutive codes given, at one band, with this
    seed's mismatch; seed 0 has none."""
    codes = list(range(FINE_TOP + 1)) if codes is None else list(codes)
    if not codes or np.any(np.diff(codes) != 1) or codes[0] < 0 or codes[-1] > FINE_TOP:
        raise SimulationError(f"a sweep steps through consecutive fine codes, not {codes}")
    name = name or f"seed{seed}"
    folder = corner.folder / name
    cells = netlist if seed == 0 else vary(netlist, seed)
    start = CODE_TIME * np.ceil(1e-9 * START_NS[corner.name] / CODE_TIME)
    steps, windows, stop = sweep_times(start, len(codes))

    # Start at the first code, so that its window follows no jump of the code
    text = sources(corner.vdd, [band], [0.0], codes[:1] + codes, np.concatenate(([0.0], steps)), stop, step,
                   f"Fine sweep of seed {seed} at band {band}, codes {codes[0]} to {codes[-1]}")
    report(f"{name}: band {band}, codes {codes[0]} to {codes[-1]}, {stop * 1e9:.1f} ns")
    table = simulate(corner, folder, name, cells, text, stop, niceness)
    check_lines(table, windows, codes, corner.vdd)
    edges = crossings(table["time"], table["v(n1)"], corner.vdd / 2, "rise")
    return code_frequencies(edges, windows)


def main():
    corner = Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    if corner.name not in START_NS:
        raise SimulationError(f"no start-up time for corner {corner.name}")
    target = target_ghz()
    count = workers()
    begun = time.time()

    # Keep every ngspice to one thread, since several run at once
    os.environ["OMP_NUM_THREADS"] = "1"

    # Read the corner's cells and the ring, and check that they can take mismatch
    netlist = Path(corner.netlist).read_text() + "\n" + RING.read_text()
    vary(netlist, 1)

    # Find the band nearest the target
    band = find_band(corner, netlist, target)
    report(f"band {band} is nearest {target} GHz at fine {PROBE_CODE}")

    # Sweep every code with each seed, one worker a seed
    with ThreadPoolExecutor(count) as pool:
        tables = dict(zip(SEEDS, pool.map(lambda seed: sweep(corner, netlist, band, seed, niceness=NICENESS), SEEDS)))
    wall = time.time() - begun

    # Check that no run took more than one core
    cpu = cpu_seconds()
    report(f"{cpu:.0f} s of CPU in {wall:.0f} s of wall time on {count} workers")
    if cpu > 1.2 * count * wall:
        raise SimulationError("the runs took more CPU than their workers had, so ngspice ran on more than one thread")

    # Print each seed
    figures, results = worst(tables)
    for seed in SEEDS:
        result = results[seed]
        code = int(np.argmax(np.abs(result["dnl"]))) + 1
        report(f"seed {seed}: LSB {result['lsb_ppm']:.1f} ppm, "
               f"span {result['span_pct']:.3f}%, worst DNL {result['dnl'][code - 1]:+.3f} LSB at the step to "
               f"code {code}, {result['reversals']} reversals")

    # Keep every seed's table
    (corner.folder / "fine_table.json").write_text(json.dumps({
        "corner": corner.name, "band": band, "target_ghz": target, "cwire": wire_load(),
        "sigma_mv": SIGMA_V * 1e3, "code_time_ns": CODE_TIME * 1e9,
        "ghz": {str(seed): [round(float(value), 6) for value in tables[seed]] for seed in SEEDS},
    }, indent=1) + "\n")
    lsb = [results[seed]["lsb_ppm"] for seed in SEEDS]
    span = [results[seed]["span_pct"] for seed in SEEDS]

    print(f"dnl_max_lsb = {figures['dnl_max_lsb']:.4g}")
    print(f"reversals = {figures['reversals']}")
    print(f"worst_seed = {figures['worst_seed']}")
    print(f"lsb_ppm = {np.mean(lsb):.4g}")
    print(f"lsb_min_ppm = {min(lsb):.4g}")
    print(f"span_pct = {np.mean(span):.4g}")
    print(f"span_min_pct = {min(span):.4g}")
    print(f"band = {band}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"fine: {error}", file=sys.stderr)
        sys.exit(1)
