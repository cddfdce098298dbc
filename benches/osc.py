"""Oscillator tuning bench"""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from slotune.ngspice import Corner, SimulationError, cpu_seconds, run  # noqa: E402
from slotune.ring import BAND_BITS, BAND_TOP, FINE_TOP, START_NS, code_lines, pwl, rough_period, settings, start_file, timing_corner  # noqa: E402
from slotune.waves import MeasureError, crossings, frequency, read_table, supply_power  # noqa: E402

LOW_GHZ, HIGH_GHZ, TARGET_GHZ = 3.0, 4.5, 4.0
VP = 0.35

# Two runs a pass, since each run's start-up of 3 to 8 ns takes as long as two to four bands
WORKERS = 2

# Wait 0.15 ns after a fine step within a band. Against the 0.3 ns that the other benches wait, the frequencies
# of the coarse pass at tt moved by at most 130 ppm, under half a percent of the fine span.
FINE_STEP_SETTLE = 0.15e-9
COARSE_STEP = 16
MARGIN = 4

# Step at most 2 ps. At 4 ps the run at ss took half the CPU with the same figures, but at tt and ff the kit's
# MOS capacitors of the fine bank stopped the sweep with a singular matrix at their internal drain nodes.
MAX_STEP = 2e-12

# Measure every band that reaches into 3.0 to 4.5 GHz, with MARGIN bands more on each side, so that
# every adjacent pair in range is measured. A coarse pass over every 16th band finds them. An error in
# a low bit's capacitor shows only at that bit's own carries, so no pair can stand for another.


def measured_period(results):
    """Period of each band in seconds at fine code 63, interpolated between the measured bands."""
    points = sorted((band, 1e-9 / ghz) for (band, fine), (ghz, _) in results.items() if fine == FINE_TOP)
    bands, periods = zip(*points)
    return lambda band: float(np.interp(band, bands, periods))


def chunks(bands, weights, count=WORKERS):
    """Consecutive runs of the bands with about equal total weight, at most count of them."""
    weights = np.asarray(weights, float)
    if not len(bands):
        return []
    if len(bands) != len(weights) or np.any(weights <= 0):
        raise SimulationError("every band needs a positive weight")
    middle = np.cumsum(weights) - weights / 2
    index = np.minimum((count * middle / weights.sum()).astype(int), count - 1)
    return [[band for band, owner in zip(bands, index) if owner == k] for k in range(count) if k in index]


def coarse_bands():
    return sorted(set(range(0, BAND_TOP + 1, COARSE_STEP)) | {BAND_TOP})


def sweep_bands(results):
    """Bands to measure after the coarse pass: those that may reach into the range, with a margin,
    less those already measured."""
    fast = {band: ghz for (band, fine), (ghz, _) in results.items() if fine == 0}
    slow = {band: ghz for (band, fine), (ghz, _) in results.items() if fine == FINE_TOP}
    known = sorted(set(fast) & set(slow))
    if len(known) < 2:
        raise MeasureError("the coarse pass needs two or more bands at both fine codes")

    # Interpolate the period, which is close to linear in the band code
    every = np.arange(BAND_TOP + 1)
    fastest = 1 / np.interp(every, known, [1 / fast[band] for band in known])
    slowest = 1 / np.interp(every, known, [1 / slow[band] for band in known])
    reaching = every[(slowest <= HIGH_GHZ) & (fastest >= LOW_GHZ)]
    if len(reaching) == 0:
        raise MeasureError(f"no band of the coarse pass comes near {LOW_GHZ} to {HIGH_GHZ} GHz")
    first, last = max(0, reaching[0] - MARGIN), min(BAND_TOP, reaching[-1] + MARGIN)
    return [band for band in range(first, last + 1) if band not in known]


def load_lines(corner):
    """Next stages on n2 and n3: the output buffer and the divider."""
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", Path(corner.netlist).read_text(),
                                                     re.I | re.M)}
    lines = []
    if "out_buf" not in defined:
        raise SimulationError("the netlist has no out_buf to load n2")

    # Include the divider by path while it is not one of this bench's cells
    if "div2" not in defined:
        divider = corner.root / "spice" / "div2.sp"
        if not divider.is_file():
            raise SimulationError(f"no div2 in the netlist and no {divider} to load n3")
        lines.append(f'.include "{divider}"')
    lines += ["xout_buf n2 clk_out vdd_load 0 out_buf",
              "Vrestart restart 0 0",
              "xdiv2 n3 restart div_q div_qb vdd_load 0 div2"]
    return lines


def deck(corner, steps):
    starts = np.round(np.cumsum([0.0] + [settle + hold for _, _, settle, hold in steps]) * 1e12) / 1e12
    stop = starts[-1]
    codes = [code_lines(band, fine) for band, fine, _, _ in steps]
    sources = []
    for name in codes[0]:
        levels = [code[name] for code in codes]
        sources += [f"V{name} {name}_source 0 pwl({pwl(levels, starts, corner.vdd)})",
                    f"R{name} {name}_source {name} {{300*rscale}}"]
    return "\n".join([
        "* Oscillator tuning",
        corner.preamble(),
        f'.include "{corner.root / "spice" / "ring.sp"}"',
        "",
        "* Supplies and control voltage",
        f"Vdd_ring vdd_ring 0 {corner.vdd}",
        f"Vdd_load vdd_load 0 {corner.vdd}",
        f"Vvp vp_source 0 {VP}",
        "Rvp vp_source vp {300*rscale}",
        "Cvp vp 0 {150f*cscale}",
        "",
        "* Code lines through their drivers' resistance",
        *sources,
        "",
        "* Ring and its loads",
        "xring vp " + " ".join(f"band{i}" for i in range(BAND_BITS)) + " "
        + " ".join(f"{kind}{i}" for kind in "cwr" for i in range(4)) + " s0 s1 s2 n1 n2 n3 vdd_ring 0 ring",
        *load_lines(corner),
        f".ic v(n1)=0 v(n2)={corner.vdd} v(vp)={VP}",
        "",
        f".tran 1p {stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:.0f}p uic",
        ".save v(n1) i(vdd_ring)",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata osc.txt v(n1) i(vdd_ring)",
        ".endc",
        ".end",
        "",
    ]), starts, stop


def measure(table, steps, starts, vdd):
    """Frequency and ring power of every setting, keyed by (band, fine)."""
    edges = crossings(table["time"], table["v(n1)"], vdd / 2, "rise")
    results = {}
    for (band, fine, settle, _), start, stop in zip(steps, starts[:-1], starts[1:]):
        ghz = frequency(edges, start + settle, stop, least=2) / 1e9
        inside = edges[(edges >= start + settle) & (edges <= stop)]
        watts = supply_power(table["time"], table["i(vdd_ring)"], vdd, inside[0], inside[-1])
        results[band, fine] = ghz, watts * 1e3
    return results


def report(text):
    """Print a line of progress in one write, since runs report from several threads."""
    sys.stderr.write(f"osc: {text}\n")
    sys.stderr.flush()


def sweep(corner, name, bands, period):
    """Measure fine codes 0 and 63 of each band, in runs of consecutive bands, WORKERS at a time."""
    if corner.name not in START_NS:
        raise SimulationError(f"no start-up time for corner {corner.name}")
    groups = chunks(bands, [period(band) for band in bands])
    report(f"{name}, {len(bands)} bands in {len(groups)} runs")

    def one(number, group):
        folder = corner.folder / f"{name}{number}"
        start_file(folder)
        steps = settings(group, period, 1e-9 * START_NS[timing_corner(corner)], FINE_STEP_SETTLE)
        text, starts, stop = deck(corner, steps)
        report(f"{name}{number}, bands {group[0]} to {group[-1]}, {len(steps)} settings, {stop * 1e9:.1f} ns")
        begun = time.time()
        run(text, folder, f"{name}{number}")
        wall = time.time() - begun
        table = read_table(folder / "osc.txt", ["v(n1)", "i(vdd_ring)"], stop=stop)
        return measure(table, steps, starts, corner.vdd), wall

    with ThreadPoolExecutor(WORKERS) as pool:
        done = list(pool.map(one, range(1, len(groups) + 1), groups))
    results = {}
    for measured, _ in done:
        results.update(measured)
    return results, sum(wall for _, wall in done)


def figures(results):
    fast = {band: ghz for (band, fine), (ghz, _) in results.items() if fine == 0}
    slow = {band: ghz for (band, fine), (ghz, _) in results.items() if fine == FINE_TOP}
    bands = set(fast) & set(slow)

    # Check both end codes
    missing = [key for key in ((0, 0), (BAND_TOP, FINE_TOP)) if key not in results]
    if missing:
        raise MeasureError(f"no result for the end codes {missing} (band, fine)")

    def reaches(band):
        return slow[band] <= HIGH_GHZ and fast[band] >= LOW_GHZ

    # Find the unbroken run of measured bands around those in range
    reaching = sorted(band for band in bands if reaches(band))
    if not reaching:
        raise MeasureError(f"no measured band reaches into {LOW_GHZ} to {HIGH_GHZ} GHz")
    gaps = [band for band in range(reaching[0], reaching[-1]) if band not in bands]
    if gaps:
        raise MeasureError(f"bands {gaps[:8]} between bands in range were not measured")
    first, last = reaching[0], reaching[-1]
    while first - 1 in bands:
        first -= 1
    while last + 1 in bands:
        last += 1

    # Check that the run brackets the range
    if reaches(first) or slow[first] <= HIGH_GHZ or reaches(last) or fast[last] >= LOW_GHZ:
        raise MeasureError(f"bands {first} to {last} do not bracket {LOW_GHZ} to {HIGH_GHZ} GHz "
                           f"({fast[first]:.3f} and {slow[last]:.3f} GHz at their ends)")

    # Overlap and step of every adjacent pair in range
    overlaps, ratios = {}, []
    for band in range(first, last):
        if reaches(band) or reaches(band + 1):
            span = fast[band] - slow[band]
            if span <= 0:
                raise MeasureError(f"band {band}: fine code {FINE_TOP} is not slower than fine code 0")
            overlaps[band] = 100 * (fast[band + 1] - slow[band]) / span
            ratios.append((fast[band] - fast[band + 1]) / span)
    worst = min(overlaps, key=lambda band: (overlaps[band], band))

    # Fine bank and power at the band nearest 4 GHz
    middle = min(sorted(bands), key=lambda band: abs((fast[band] + slow[band]) / 2 - TARGET_GHZ))
    centre = (fast[middle] + slow[middle]) / 2
    span = fast[middle] - slow[middle]
    power = (results[middle, 0][1] + results[middle, FINE_TOP][1]) / 2
    return {
        "fmin_ghz": results[BAND_TOP, FINE_TOP][0],
        "fmax_ghz": results[0, 0][0],
        "overlap_min_pct": overlaps[worst],
        "pairs": len(overlaps),
        "worst_pair_band": worst,
        "lsb_ppm": 1e6 * span / FINE_TOP / centre,
        "span_pct": 100 * span / centre,
        "band_step_ratio": max(ratios),
        "power_mw": power,
        "middle_band": middle,
    }


def plot(results, corner_name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for fine, style in ((0, "o-"), (FINE_TOP, "s-")):
        points = sorted((band, ghz) for (band, code), (ghz, _) in results.items() if code == fine)
        axes.plot([band for band, _ in points], [ghz for _, ghz in points], style, markersize=2,
                  label=f"fine {fine}")
    for level in (LOW_GHZ, HIGH_GHZ):
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning, corner {corner_name}")
    axes.legend()
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main():
    corner = Corner()
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    begun = time.time()

    # Keep every ngspice to one thread, since several run at once
    os.environ["OMP_NUM_THREADS"] = "1"

    # Find the bands in range from every 16th band
    results, walls = sweep(corner, "coarse", coarse_bands(), rough_period(timing_corner(corner)))

    # Measure every band near the range
    bands = sweep_bands(results)
    found, wall = sweep(corner, "sweep", bands, measured_period(results))
    results.update(found)
    walls += wall

    # Check that no run took more than one core
    cpu = cpu_seconds()
    report(f"{cpu:.0f} s of CPU in {walls:.0f} s of run time, {time.time() - begun:.0f} s of wall time")
    if cpu > 1.2 * walls:
        raise SimulationError("the runs took more CPU than run time, so ngspice ran on more than one thread")

    # Print each setting
    for (band, fine), (ghz, mw) in sorted(results.items()):
        report(f"band {band:3d} fine {fine:2d}: {ghz:.4f} GHz, {mw:.2f} mW")
    numbers = figures(results)
    plot(results, corner.name, folder / "tuning.png")

    report(f"band nearest {TARGET_GHZ} GHz is {numbers.pop('middle_band')}")
    for name, value in numbers.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
