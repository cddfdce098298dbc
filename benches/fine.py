"""Fine bank linearity bench"""

import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from slotune.fine_sweep import CODE_TIME, PROBE_CODE, RING, SETTLE, find_band, report, sweep  # noqa: E402
from slotune.mismatch import SIGMA_V, vary  # noqa: E402
from slotune.ngspice import BULK_PRIORITY, Corner, SimulationError, cpu_seconds, setting, wire_load  # noqa: E402
from slotune.ring import FINE_TOP, START_NS  # noqa: E402
from slotune.waves import MeasureError  # noqa: E402

# Eight mismatch seeds with the fine lines from the decoded table, and the nominal run (seed 0, no mismatch)
# with the decoder
SEEDS = tuple(range(1, 9))
NOMINAL = 0

# A worker for each run, the nominal run and every seed, so that the runs of a corner end together; fewer
# (SLOTUNE_FINE_WORKERS) change only the wall-clock time
DEFAULT_WORKERS = len(SEEDS) + 1

# Run the seeds at the lowest priority. They are the longest work of a sign-off run but none of them is on its
# critical path, which the single-threaded whole loop is, so they take the cores that the other benches leave.
NICENESS = BULK_PRIORITY


def target_ghz():
    """Frequency of the band to measure, 4.0 GHz unless SLOTUNE_FINE_GHZ sets it."""
    value = setting("SLOTUNE_FINE_GHZ", "4.0")
    if not 1 <= value <= 10:
        raise SimulationError(f"SLOTUNE_FINE_GHZ must lie between 1 and 10 GHz, not {value}")
    return value


def dwell():
    """Dwell of the long-dwell comparison on the filter, in code times, or 0 for the bench's own runs."""
    text = os.environ.get("SLOTUNE_FINE_DWELL", "0")
    if not text.isdigit() or int(text) == 1 or int(text) > 10:
        raise SimulationError(f"SLOTUNE_FINE_DWELL must be 0 or a whole number from 2 to 10, not {text!r}")
    return int(text)


def seed_count():
    """Mismatch seeds to run beside the nominal run, all eight unless SLOTUNE_FINE_SEEDS sets fewer (0 for the
    nominal run alone, as the crossing runs do)."""
    text = os.environ.get("SLOTUNE_FINE_SEEDS", str(len(SEEDS)))
    if not text.isdigit() or int(text) > len(SEEDS):
        raise SimulationError(f"SLOTUNE_FINE_SEEDS must be a whole number from 0 to {len(SEEDS)}, not {text!r}")
    return int(text)


def workers():
    text = os.environ.get("SLOTUNE_FINE_WORKERS", str(DEFAULT_WORKERS))
    if not text.isdigit() or not 1 <= int(text) <= len(SEEDS) + 1:
        raise SimulationError(f"SLOTUNE_FINE_WORKERS must be a whole number from 1 to {len(SEEDS) + 1}, not {text!r}")
    return int(text)


# Measurements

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


def smoothness(held, filtered):
    """Shift of the frequency from one fine table to another, in ppm of the second, with the straight line
    that fits it over the code (offset and gain), its largest departure from that line and its largest step
    from one code to the next less the line's gain, both in LSB of the first table."""
    held, filtered = np.asarray(held, float), np.asarray(filtered, float)
    if held.shape != filtered.shape or held.shape != (FINE_TOP + 1,):
        raise MeasureError("the two fine tables must each hold 64 frequencies")
    lsb_ppm = linearity(held)["lsb_ppm"]
    linearity(filtered)
    shift = 1e6 * (held / filtered - 1)
    codes = np.arange(FINE_TOP + 1)
    gain, offset = np.polyfit(codes, shift, 1)
    return {"shift_ppm": shift, "offset_ppm": offset, "gain_ppm": gain,
            "departure_lsb": float(np.max(np.abs(shift - (offset + gain * codes)))) / lsb_ppm,
            "step_lsb": float(np.max(np.abs(np.diff(shift) - gain))) / lsb_ppm}


def print_run(label, result):
    code = int(np.argmax(np.abs(result["dnl"]))) + 1
    report(f"{label}: LSB {result['lsb_ppm']:.1f} ppm, span {result['span_pct']:.3f}%, worst DNL "
           f"{result['dnl'][code - 1]:+.3f} LSB at the step to code {code}, {result['reversals']} reversals")


def compare_dwell(corner, netlist, band, times, count):
    """Run the nominal table as the bench does, and again on prop_filter with times the dwell and settling
    time a code, and keep both tables with the shift between them."""
    runs = {"held": dict(name="dwell_held"),
            "filter": dict(name="dwell_filter", vp="filter", code_time=times * CODE_TIME, settle=times * SETTLE)}
    with ThreadPoolExecutor(min(count, 2)) as pool:
        tables = dict(zip(runs, pool.map(lambda kind: sweep(corner, netlist, band, NOMINAL, niceness=NICENESS,
                                                             **runs[kind]), runs)))
    results = {kind: linearity(tables[kind]) for kind in runs}
    shift = smoothness(tables["held"], tables["filter"])
    print_run("nominal, vp held through 300 ohm", results["held"])
    print_run(f"nominal, vp on the filter, {times} times the dwell", results["filter"])
    report("code, GHz held, GHz on the filter, step held (LSB), step on the filter (LSB), shift (ppm)")
    for code in range(FINE_TOP + 1):
        steps = "" if code == 0 else (f", {results['held']['dnl'][code - 1]:+.3f}, "
                                      f"{results['filter']['dnl'][code - 1]:+.3f}")
        report(f"{code}, {tables['held'][code]:.5f}, {tables['filter'][code]:.5f}{steps or ', , '}, "
               f"{shift['shift_ppm'][code]:.1f}")
    report(f"shift {shift['offset_ppm']:.1f} ppm {shift['gain_ppm']:+.2f} ppm a code, "
           f"{shift['departure_lsb']:.3f} LSB at most from that line, steps {shift['step_lsb']:.3f} LSB at most")
    (corner.folder / "fine_dwell.json").write_text(json.dumps({
        "corner": corner.name, "band": band, "dwell_times": times, "code_time_ns": CODE_TIME * 1e9,
        "settle_ns": SETTLE * 1e9,
        "ghz": {kind: [round(float(value), 6) for value in tables[kind]] for kind in runs},
        "dnl_lsb": {kind: [round(float(value), 4) for value in results[kind]["dnl"]] for kind in runs},
    }, indent=1) + "\n")
    for kind in runs:
        print(f"dwell_{kind}_dnl_max_lsb = {np.max(np.abs(results[kind]['dnl'])):.4g}")
        print(f"dwell_{kind}_reversals = {results[kind]['reversals']}")
        print(f"dwell_{kind}_mean_ghz = {np.mean(tables[kind]):.6g}")
    print(f"dwell_shift_departure_lsb = {shift['departure_lsb']:.4g}")
    print(f"dwell_shift_step_lsb = {shift['step_lsb']:.4g}")


def main():
    corner = Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    if corner.name not in START_NS:
        raise SimulationError(f"no start-up time for corner {corner.name}")
    target = target_ghz()
    count = workers()
    times = dwell()
    begun = time.time()

    # Keep every ngspice to one thread, since several run at once
    os.environ["OMP_NUM_THREADS"] = "1"

    # Read the corner's cells and the ring, and check that they can take mismatch
    netlist = Path(corner.netlist).read_text() + "\n" + RING.read_text()
    vary(netlist, 1)

    # Find the band nearest the target
    band = find_band(corner, netlist, target)
    report(f"band {band} is nearest {target} GHz at fine {PROBE_CODE}")
    probes = cpu_seconds()
    if times:
        compare_dwell(corner, netlist, band, times, count)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return

    # Sweep every code in the nominal run and with each seed, one worker a run
    seeds = SEEDS[:seed_count()]
    drives = {NOMINAL: "decoder", **{seed: "lines" for seed in seeds}}
    with ThreadPoolExecutor(count) as pool:
        tables = dict(zip(drives, pool.map(lambda seed: sweep(corner, netlist, band, seed, niceness=NICENESS,
                                                               drive=drives[seed]), drives)))
    wall = time.time() - begun

    # Check that no run took more than one core
    cpu = cpu_seconds()
    report(f"{cpu:.0f} s of CPU in {wall:.0f} s of wall time on {count} workers")
    report(f"CPU of corner {corner.name}: {probes:.0f} s of probes and {cpu - probes:.0f} s of sweeps, "
           f"{cpu:.0f} s in all")
    if cpu > 1.2 * count * wall:
        raise SimulationError("the runs took more CPU than their workers had, so ngspice ran on more than one thread")

    # Print each run
    figures, results = worst(tables)
    for seed in drives:
        print_run(f"seed {seed}" if seed != NOMINAL else "nominal run (seed 0)", results[seed])

    # Keep every run's table
    (corner.folder / "fine_table.json").write_text(json.dumps({
        "corner": corner.name, "band": band, "target_ghz": target, "cwire": wire_load(),
        "sigma_mv": SIGMA_V * 1e3, "code_time_ns": CODE_TIME * 1e9, "settle_ns": SETTLE * 1e9,
        "drive": {str(seed): drives[seed] for seed in drives},
        "ghz": {str(seed): [round(float(value), 6) for value in tables[seed]] for seed in drives},
    }, indent=1) + "\n")
    lsb = [results[seed]["lsb_ppm"] for seed in seeds or (NOMINAL,)]
    span = [results[seed]["span_pct"] for seed in seeds or (NOMINAL,)]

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
