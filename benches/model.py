#!/usr/bin/env python3
"""Model bench"""

import json
import math
import os
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from copy import copy
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from slotune import jitter, loopmodel, model_loop, pfd_charge, ring, sampler_deck, step_bound  # noqa: E402
from slotune.noise import NoiseError  # noqa: E402
from slotune.ngspice import Corner, SimulationError, cpu_seconds, fill, run, values, wire_load, wire_load_ff  # noqa: E402
from slotune.ringfit import KV_HOLD, KV_SETTLE, KV_STEP, filter_run, ring_run, step_fits  # noqa: E402
from slotune.waves import MeasureError, crossings, read_table  # noqa: E402

REFERENCE_HZ = 250e6
RATIOS = (12, 14, 16, 18)
BAND_TOP = 255
FINE_TOP = 63
SEARCH_FINE = 32
NEIGHBOURS = 3
COARSE_BANDS = list(range(0, BAND_TOP + 1, 32)) + [BAND_TOP]
SEARCH_PASSES = 3
WORKERS = 3
TEST_CURRENT = 1e-6

# Measure the coarse bands in one run and the search's bands in two, since each run spends its first
# nanoseconds on the ring's start-up
COARSE_RUNS = 1
SEARCH_RUNS = 2

# Hold each fine code for two periods from 0.2 ns after its lines step, in one run with the lines and vp
# through 300 ohm. A line through both edges of n1 reads the steps to 0.12 LSB rms against a 2 ps run, close to
# the 0.10 of the fine bench's decoder sweep at 4 ps and 1.5 ns a code, in a third of its time.
FINE_SETTLE = 0.2e-9
FINE_PERIODS = 2.0
SAMPLER_STEP = 0.5e-12
SAMPLER_POINTS = 5
SAMPLER_COARSE = [step * 1e-12 for step in range(-20, 21, 4)]


def report(text):
    """Print a line of progress in one write, since runs report from several threads."""
    sys.stderr.write(f"model: {text}\n")
    sys.stderr.flush()


# Ring runs

def band_steps(bands, period, start, vp):
    """Fine 0 and 63 of each band, in the oscillator bench's order and with its waits."""
    return [(band, fine, vp, settle, hold) for band, fine, settle, hold in ring.settings(bands, period, start)]


def kv_steps(bands, period, start, vp0):
    """Each band at fine 32, first with vp below vp0 and then above."""
    steps, previous = [], None
    for band in bands:
        first = start if previous is None else max(ring.settling(previous, band), KV_SETTLE)
        steps.append((band, SEARCH_FINE, vp0 - KV_STEP, first, max(KV_HOLD, 3 * period(band))))
        steps.append((band, SEARCH_FINE, vp0 + KV_STEP, KV_SETTLE, max(KV_HOLD, 3 * period(band))))
        previous = band
    return steps


# Band table and search

def period_between(table, band, fine, shape=None):
    """Period in seconds at a band and fine code from the fine-0 and fine-63 periods of the measured bands,
    interpolated in period between bands, and in the fine table's shape between the fine ends."""
    known = sorted(table)
    if not known:
        raise MeasureError("no band measured")
    if not known[0] <= band <= known[-1]:
        raise MeasureError(f"band {band} lies outside the measured bands {known[0]} to {known[-1]}")
    fast = np.interp(band, known, [1 / table[b][0] for b in known])
    slow = np.interp(band, known, [1 / table[b][1] for b in known])
    share = fine / FINE_TOP if shape is None else shape[fine]
    return fast + share * (slow - fast)


def fine_shape(fine_hz):
    """Share of the fine-0 to fine-63 period span at each code."""
    periods = 1 / np.asarray(fine_hz, float)
    if len(periods) != FINE_TOP + 1 or not np.all(np.isfinite(periods)):
        raise MeasureError(f"a fine table needs {FINE_TOP + 1} finite frequencies")
    span = periods[-1] - periods[0]
    if span <= 0:
        raise MeasureError("fine code 63 is not slower than fine code 0")
    return list((periods - periods[0]) / span)


def search(target_hz, frequency):
    """Trial bands and final band of the binary band search: from band 128 at fine 32, each bit is kept while
    the ring runs fast of the target."""
    band, trials = 0, []
    for bit in reversed(range(8)):
        trial = band | 1 << bit
        trials.append(trial)
        if frequency(trial) > target_hz:
            band = trial
    return trials, band


def searches(table, shape=None):
    """Search path and final band of each ratio from the band table."""
    found = {}
    for ratio in RATIOS:
        trials, band = search(ratio * REFERENCE_HZ, lambda b: 1 / period_between(table, b, SEARCH_FINE, shape))
        found[ratio] = {"path": trials, "band": band}
    return found


def needed_bands(paths):
    """Bands 0 and 255, each trial band, and the bands around each final band."""
    needed = {0, BAND_TOP}
    for path in paths.values():
        needed |= set(path["path"])
        needed |= {b for b in range(path["band"] - NEIGHBOURS, path["band"] + NEIGHBOURS + 1) if 0 <= b <= BAND_TOP}
    return sorted(needed)


def interpolated(table):
    """Fine-0 and fine-63 frequencies of every band not measured, interpolated in period."""
    return {band: [1 / period_between(table, band, 0), 1 / period_between(table, band, FINE_TOP)]
            for band in range(BAND_TOP + 1) if band not in table}


def split(items, count):
    """Consecutive groups of about equal size, at most count of them."""
    size = math.ceil(len(items) / count) if items else 0
    return [items[k:k + size] for k in range(0, len(items), size)] if size else []


# Pump

def pump_deck(corner, test_current):
    """Divider value and the filter's resistance with the pump off, then the up and dn currents of each code
    with the pump's output held at the divider value."""
    steps = []
    for code in range(16):
        steps += [f"alter vcode{bit} dc = {corner.vdd if code >> bit & 1 else 0}" for bit in range(4)]
        steps += [f"alter vup_source dc = {corner.vdd}", "op", f"let up{code} = i(vsense)", f"print up{code}",
                  "alter vup_source dc = 0", f"alter vdn_source dc = {corner.vdd}", "op",
                  f"let dn{code} = -i(vsense)", f"print dn{code}", "alter vdn_source dc = 0"]
    idle = [line.replace("idle_drive", "0") for line in pfd_charge.stage("idle_up", "idle_drive", "idle_up")
            + pfd_charge.stage("idle_dn", "idle_drive", "idle_dn")]
    return fill((ROOT / "benches" / "model_pump.sp").read_text(), {
        "PREAMBLE": corner.preamble(), "IDLE_STAGES": "\n".join(idle), "TEST_CURRENT": f"{test_current:g}",
        "STAGES": "\n".join(["vup_source up_drive 0 dc 0", "vdn_source dn_drive 0 dc 0",
                             *pfd_charge.stage("up", "up_drive", "up"), *pfd_charge.stage("dn", "dn_drive", "dn")]),
        "CODE_SOURCES": "\n".join(pfd_charge.code_lines(0)), "CODE_STEPS": "\n".join(steps)})


def pump_figures(found, test_current):
    """Divider value, Thevenin resistance and the 16 up, dn and mean pump currents from the pump deck's prints."""
    names = ["vp0", "vp_pushed"] + [f"{side}{code}" for code in range(16) for side in ("up", "dn")]
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasureError(f"the pump deck printed no {', '.join(missing[:4])}")
    resistance = (found["vp_pushed"] - found["vp0"]) / test_current
    if not resistance > 0:
        raise MeasureError(f"a current into vp moved it by {found['vp_pushed'] - found['vp0']:.4g} V")
    up = [found[f"up{code}"] for code in range(16)]
    dn = [found[f"dn{code}"] for code in range(16)]
    if not all(a > 0 and b > 0 for a, b in zip(up[1:], dn[1:])):
        raise MeasureError("a pump code above 0 gives no up or dn current")
    if any(later <= earlier for earlier, later in zip(up[1:], up[2:])):
        raise MeasureError("the up current does not rise with the pump code")
    return {"vp0_v": found["vp0"], "r_ohm": resistance, "icp_up_a": up, "icp_dn_a": dn,
            "icp_a": [(a + b) / 2 for a, b in zip(up, dn)]}


# Detector offsets

def charge_zero(offsets, charges):
    """Offset at which the net charge of a cycle crosses zero, interpolated between the two offsets around it."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if len(offsets) < 2 or len(offsets) != len(charges) or not np.all(np.isfinite(offsets + charges)):
        raise MeasureError("the charge zero needs two or more finite offsets and charges")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    signs = np.sign(charges)
    if signs[0] >= 0 or signs[-1] <= 0:
        raise MeasureError("a late feedback edge must give positive charge and an early one negative")
    changes = np.nonzero(np.diff(signs) != 0)[0]
    if len(changes) != 1:
        raise MeasureError(f"the charge changes sign {len(changes)} times over the offsets")
    k = changes[0]
    return float(offsets[k] - charges[k] * (offsets[k + 1] - offsets[k]) / (charges[k + 1] - charges[k]))


def pfd_offset(corner):
    """Feedback less reference, at the PFD's pins, at which the pump's net charge of a cycle is zero."""
    local = copy(corner)
    local.folder = corner.folder / "pfd"
    ring.start_file(local.folder)
    found = pfd_charge.setup(local)

    # Run the PFD bench's own offset sequence, since ngspice loses the time step at ff on some others
    offsets, reference, feedback = pfd_charge.schedule(found["replica_delay"])
    leading = pfd_charge.DISABLED_CYCLES + pfd_charge.SETTLE_CYCLES
    stop = pfd_charge.PERIOD * len(offsets)
    report(f"pfd: replica {found['replica_delay'] * 1e12:.2f} ps, {len(offsets)} cycles")
    run(pfd_charge.charge_deck(local, reference, feedback, stop, found["divider_value"]), local.folder, "pfd_charge")
    table = read_table(local.folder / "pfd_charge.txt", ["v(ref)", "v(fb)", "i(vsense)"], stop=stop)
    level = corner.vdd / 2
    pins = crossings(table["time"], table["v(ref)"], level, "rise")
    backs = crossings(table["time"], table["v(fb)"], level, "rise")
    pins, backs = pins[pins > pfd_charge.PERIOD / 4], backs[backs > pfd_charge.PERIOD / 4]
    if not len(pins) == len(backs) == len(offsets):
        raise MeasureError(f"{len(pins)} reference and {len(backs)} feedback edges for {len(offsets)} cycles")
    measured = (backs - pins)[leading:]
    charges = [pfd_charge.cycle_charge(table["time"], table["i(vsense)"], edge - pfd_charge.PERIOD / 8, edge + 7 * pfd_charge.PERIOD / 8)
               for edge in reference[leading:]]
    for offset, charge in zip(measured, charges):
        report(f"pfd: feedback {offset * 1e12:6.2f} ps after reference, {charge * 1e15:7.3f} fC")
    return charge_zero(measured, charges)


def sampler_offset(corner):
    """Aperture of the sampler: a coarse sweep with large offsets mixed in, then a fine sweep up from an early
    decision and back down from a late one, as the sampler bench does with fewer points."""
    local = copy(corner)
    local.folder = corner.folder / "sampler"
    sampler_deck.check_cells(local)
    step_bound.prepare(local.folder)
    coarse = SAMPLER_COARSE + [-sampler_deck.LARGE, sampler_deck.LARGE]
    random.Random(7).shuffle(coarse)
    table, clk_rises = sampler_deck.simulate(local, [-sampler_deck.LARGE] + coarse, "coarse", sampler_deck.STEPS)
    rows = sampler_deck.decisions(local, table, clk_rises, "coarse")[1:]
    skew = sampler_deck.pin_skew(rows, coarse)
    first = sampler_deck.flip_point(sampler_deck.place(rows, coarse, skew))
    rising = [first + step * SAMPLER_STEP for step in range(-SAMPLER_POINTS, SAMPLER_POINTS + 1)]
    fine = [-sampler_deck.LARGE + skew] + rising + [sampler_deck.LARGE + skew] + rising[::-1]
    table, clk_rises = sampler_deck.simulate(local, [-sampler_deck.LARGE] + [offset - skew for offset in fine], "fine",
                                             sampler_deck.STEPS)
    rows = sampler_deck.place(sampler_deck.decisions(local, table, clk_rises, "fine")[1:], fine, 0.0)
    after_early, after_late = sampler_deck.two_way(rows, len(rising))
    report(f"sampler: flip at {after_early * 1e12:.2f} ps after an early decision, "
           f"{after_late * 1e12:.2f} ps after a late one")
    return (after_early + after_late) / 2


# Parallel runs

class Runs:
    """At most WORKERS ngspice runs at a time, each in its own folder."""

    def __init__(self, corner):
        self.corner = corner
        self.pool = ThreadPoolExecutor(WORKERS)

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        # Drop the runs still queued when one has failed, since the pool would otherwise run them at exit
        self.pool.shutdown(wait=True, cancel_futures=True)

    def ring(self, name, steps, vp, measure=None):
        return self.pool.submit(ring_run, self.corner, name, steps, vp, measure=measure)

    def bands(self, name, bands, period, vp, count=WORKERS):
        """Submit the band runs, at most count of them, and return a function that waits for them and gives
        the table."""
        start = 1e-9 * ring.START_NS[self.corner.name]
        groups = [band_steps(group, period, start, vp) for group in split(sorted(bands), count)]
        futures = [self.ring(f"{name}_{k + 1}", steps, vp) for k, steps in enumerate(groups)]

        def collect():
            table = {}
            for steps, future in zip(groups, futures):
                for (band, fine, *_), (hz, _) in zip(steps, future.result()):
                    table.setdefault(band, [None, None])[0 if fine == 0 else 1] = hz
            return table
        return collect

    def call(self, function, *arguments):
        return self.pool.submit(function, *arguments)


# Tables and figures

def search_tables(runs, band_table, shape, vp0, label):
    """Measure every band that the search paths and the bands around their ends need, pass by pass."""
    for attempt in range(1, SEARCH_PASSES + 1):
        paths = searches(band_table, shape)
        missing = [band for band in needed_bands(paths) if band not in band_table]
        if not missing:
            return paths
        report(f"{label}{attempt}: {len(missing)} bands to measure: {missing}")
        band_table.update(runs.bands(f"{label}{attempt}", missing,
                                     lambda band: period_between(band_table, band, FINE_TOP), vp0, SEARCH_RUNS)())
    paths = searches(band_table, shape)
    missing = [band for band in needed_bands(paths) if band not in band_table]
    if missing:
        raise MeasureError(f"after {SEARCH_PASSES} passes the search still needs bands {missing}")
    return paths


def fine_steps(band, period, start, vp):
    """Every fine code of one band in order, the first after the ring's start-up."""
    hold = FINE_PERIODS * period
    return [(band, fine, vp, start if fine == 0 else FINE_SETTLE, hold) for fine in range(FINE_TOP + 1)]


def fine_table(runs, band, period, vp):
    """Submit the fine table's run, and return a function that waits for it and gives the 64 frequencies in
    Hz."""
    steps = fine_steps(band, period, 1e-9 * ring.START_NS[runs.corner.name], vp)
    future = runs.ring("fine_table", steps, vp, step_fits)
    return lambda: [hz for hz, _ in future.result()]


def kv_table(runs, bands, period, vp0, name="kv"):
    """Submit the Kv run, and return a function that waits for it and gives Kv of each band."""
    steps = kv_steps(bands, period, 1e-9 * ring.START_NS[runs.corner.name], vp0)

    # Read vp over exactly the span of the crossings. A mean over the time points inside it alone, divided by
    # the whole span, read vp up to 5 mV low and moved Kv by up to 8%.
    future = runs.ring(name, steps, vp0, step_fits)

    def collect():
        found = future.result()
        gains = {}
        for k, band in enumerate(bands):
            (low_hz, low_vp), (high_hz, high_vp) = found[2 * k], found[2 * k + 1]
            if not high_vp > low_vp:
                raise MeasureError(f"band {band}: vp did not follow its source ({low_vp:.4f} V, {high_vp:.4f} V)")
            gains[band] = (high_hz - low_hz) / (high_vp - low_vp)
            report(f"kv: band {band}, {low_hz / 1e9:.4f} GHz at {low_vp:.4f} V, "
                   f"{high_hz / 1e9:.4f} GHz at {high_vp:.4f} V")
        return gains
    return collect


def write_tables(tables, folder):
    """Write the tables measured so far, with JSON's string keys."""
    def plain(value):
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in sorted(value.items())}
        if isinstance(value, (list, tuple)):
            return [plain(item) for item in value]
        if isinstance(value, (np.floating, np.integer)):
            return value.item()
        return value
    (folder / "model_tables.json").write_text(json.dumps(plain(tables), indent=1) + "\n")
    return json.loads((folder / "model_tables.json").read_text())


def main():
    corner = Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    os.environ["OMP_NUM_THREADS"] = "1"
    ring.start_file(corner.folder)
    if corner.name not in ring.START_NS:
        raise SimulationError(f"no start-up time for corner {corner.name}")
    report(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, wire load {wire_load()}")
    tables = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "cwire_ff": wire_load_ff()}

    # Measure the divider value and the pump currents
    tables.update(pump_figures(values(run(pump_deck(corner, TEST_CURRENT), corner.folder, "pump")), TEST_CURRENT))
    vp0 = tables["vp0_v"]
    report(f"vp0 {vp0:.4f} V, filter {tables['r_ohm'] / 1e3:.3f} kOhm")

    with Runs(corner) as runs:
        # Measure the coarse bands, then the search paths
        coarse = runs.bands("coarse", COARSE_BANDS, ring.rough_period(corner.name), vp0, COARSE_RUNS)
        detectors = [runs.call(pfd_offset, corner), runs.call(sampler_offset, corner)]
        band_table = coarse()
        report("coarse, GHz at fine 0 and 63: " + ", ".join(f"band {band} {hz[0] / 1e9:.3f}/{hz[1] / 1e9:.3f}"
                                                             for band, hz in sorted(band_table.items())))
        paths = search_tables(runs, band_table, None, vp0, "search")
        fine_band = paths[16]["band"]

        # Measure the fine table, Kv and the filter at the ends of the searches
        period = lambda band: period_between(band_table, band, FINE_TOP)
        fine_done = fine_table(runs, fine_band, 1 / band_table[fine_band][1], vp0)
        kv_bands = sorted({path["band"] for path in paths.values()})
        kv_done = kv_table(runs, kv_bands, period, vp0)
        filter_done = runs.call(filter_run, corner, fine_band, vp0, tables["r_ohm"])
        tables["pfd_offset_s"] = detectors[0].result()
        tables["sampler_offset_s"] = detectors[1].result()
        fine_hz = fine_done()
        kv = kv_done()
        tables.update(filter_done.result())

        # Check the paths with the fine table's shape
        shape = fine_shape(fine_hz)
        paths = search_tables(runs, band_table, shape, vp0, "recheck")
        if paths[16]["band"] != fine_band:
            raise MeasureError(f"with the fine table's shape N = 16 ends at band {paths[16]['band']}, not {fine_band}")

        # Measure Kv where the fine table's shape moves a search's end, as it can when a target lies at the
        # boundary of two bands
        missing = sorted({path["band"] for path in paths.values() if path["band"] not in kv})
        if missing:
            report(f"with the fine table's shape the searches also end at bands {missing}, whose Kv follows")
            kv.update(kv_table(runs, missing, period, vp0, "kv_recheck")())

    # Write the tables
    tables.update({
        "band_hz": band_table, "band_measured": sorted(band_table), "band_hz_interpolated": interpolated(band_table),
        "fine_band": fine_band, "fine_hz": fine_hz, "kv_hz_per_v": kv[fine_band], "kv_by_band_hz_per_v": kv,
        "search": {ratio: path for ratio, path in paths.items()},
        "pump_map": {"offset": loopmodel.PUMP_OFFSET, "slope": loopmodel.PUMP_SLOPE}})
    tables = write_tables(tables, corner.folder)
    report(f"tables written to {corner.folder / 'model_tables.json'}")

    # Print the block figures
    for ratio in RATIOS:
        path = paths[ratio]
        report(f"N = {ratio}: search {path['path']}, band {path['band']}")
    centre = 1 / (1 / fine_hz[0] + shape[SEARCH_FINE] * (1 / fine_hz[-1] - 1 / fine_hz[0]))
    print(f"fine_band = {fine_band}")
    print(f"lsb_ppm = {1e6 * (fine_hz[0] - fine_hz[-1]) / FINE_TOP / centre:.1f}")
    print(f"kv_mhz_per_v = {tables['kv_hz_per_v'] / 1e6:.1f}")
    print(f"vp0_v = {vp0:.4f}")
    print(f"r_kohm = {tables['r_ohm'] / 1e3:.4f}")
    print(f"cp_ff = {tables['cp_f'] * 1e15:.1f}")
    print(f"tau_ns = {tables['tau_s'] * 1e9:.3f}")
    print(f"pfd_offset_ps = {tables['pfd_offset_s'] * 1e12:.2f}")
    print(f"sampler_offset_ps = {tables['sampler_offset_s'] * 1e12:.2f}")

    # Run the loop model at each ratio
    rows, summary = loopmodel.figures(loopmodel.ratio_loops(tables))
    for ratio, row in rows.items():
        loop = loopmodel.ratio_loops(tables)[ratio]["loop"]
        print(f"band_n{ratio} = {row['band']}")
        print(f"pump_n{ratio} = {row['pump']}")
        print(f"icp_n{ratio}_ua = {loop.icp * 1e6:.2f}")
        print(f"kv_n{ratio}_mhz_per_v = {loop.kv / 1e6:.1f}")
        print(f"lsb_n{ratio}_ppm = {loop.lsb * 1e6:.1f}")
        print(f"fc_n{ratio}_mhz = {row['fc_hz'] / 1e6:.3f}")
        print(f"bw_n{ratio}_mhz = {row['bw_hz'] / 1e6:.3f}")
        print(f"peaking_n{ratio}_db = {row['peaking_db']:.3f}")
    for name, (value, ratio) in summary.items():
        print(f"{name} = {value:.3f}")
        print(f"{name.rsplit('_', 1)[0]}_ratio = {ratio}")

    # Run the behavioural loop
    for name, value in model_loop.run(corner, tables, corner.folder).items():
        print(f"{name} = {value}")

    # Estimate the jitter at tt from the ring's impulse sensitivity and the device noise
    if corner.name == "tt":
        found = jitter.estimate(corner, tables, corner.folder / "noise",
                                     plot_path=corner.folder / "phase_noise_tt.png")
        print(f"note: {jitter.NOTE}")
        for name, value in found.items():
            print(f"{name} = {value:.4g}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, sampler_deck.BenchError, loopmodel.ModelError, model_loop.ModelError,
            NoiseError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
