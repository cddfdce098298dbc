#!/usr/bin/env python3
"""Model bench"""

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from slotune import jitter, loopmodel, model_inputs, model_loop, ring, sampler_deck, table_source  # noqa: E402
from slotune.noise import NoiseError  # noqa: E402
from slotune.ngspice import Corner, SimulationError, cpu_seconds, wire_load, wire_load_ff  # noqa: E402
from slotune.ringfit import RAMP_OVER, filter_run, ramp_legs, ramp_table, ring_run, step_fits  # noqa: E402
from slotune.waves import MeasureError  # noqa: E402

REFERENCE_HZ = 250e6
RATIOS = (12, 14, 16, 18)
BAND_TOP = 255
FINE_TOP = 63
SEARCH_FINE = 32
NEIGHBOURS = 2
COARSE_BANDS = list(range(0, BAND_TOP + 1, 32)) + [BAND_TOP]
SEARCH_PASSES = 3

# Bands whose fine table may be measured for N = 16's end: its first guess and one next to it, where the target
# lies on the boundary of two bands (at tt with every wire load doubled, bands 48 and 47)
FINE_BAND_PASSES = 2
WORKERS = 4

# Measure the coarse bands in one run and the search's bands in two, since each run spends its first
# nanoseconds on the ring's start-up
COARSE_RUNS = 1
SEARCH_RUNS = 2

# Hold each fine code for two periods from 0.2 ns after its lines step, in one run with the lines and vp
# through 300 ohm. A line through both edges of n1 reads the steps to 0.12 LSB rms against a 2 ps run, close to
# the 0.10 of the fine bench's decoder sweep at 4 ps and 1.5 ns a code, in a third of its time.
FINE_SETTLE = 0.2e-9
FINE_PERIODS = 2.0

# The ring's vp table at fine 32 must agree with its fine table there
HOLD_AGREEMENT = 1e-3

# Varactor gain as a share of the frequency per volt, near that of every end band at tt, with which the first
# search moves its readings to vp0 before the bands' own gains are measured
NOMINAL_SHARE = {0: 0.2}


def report(text):
    """Print a line of progress in one write, since runs report from several threads."""
    sys.stderr.write(f"model: {text}\n")
    sys.stderr.flush()


VP_HOLD_NOTE = ("The loop holds vp at the filter's divider value in lock. The ring was read where the filter holds vp "
                "with the ring running (vp_rest_v), and each reading was moved to vp_hold_v with its "
                "band's varactor gain there.")


# Ring runs

def band_steps(bands, period, start):
    """Fine 0 and 63 of each band, in the oscillator bench's order and with its waits, with vp left to the
    filter."""
    return [(band, fine, None, settle, hold) for band, fine, settle, hold in ring.settings(bands, period, start)]


def held(frequency, vp, share, vp_hold):
    """A frequency read at vp, moved to vp_hold with the varactor gain as a share of the frequency per volt."""
    return frequency * (1 + share * (vp_hold - vp))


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


# Parallel runs

class Runs:
    """At most WORKERS ngspice runs at a time, each in its own folder, with vp held by the filter whose divider
    value and resistance holder gives."""

    def __init__(self, corner, holder):
        self.corner = corner
        self.holder = holder
        self.pool = ThreadPoolExecutor(WORKERS)

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        # Drop the runs still queued when one has failed, since the pool would otherwise run them at exit
        self.pool.shutdown(wait=True, cancel_futures=True)

    def ring(self, name, steps, measure=None):
        return self.pool.submit(ring_run, self.corner, name, steps, self.holder[0], self.holder, measure=measure)

    def bands(self, name, bands, period, count=WORKERS):
        """Submit the band runs, at most count of them, and return a function that waits for them and gives
        the frequency and vp of fine 0 and 63 at each band."""
        start = 1e-9 * ring.START_NS[ring.timing_corner(self.corner)]
        groups = [band_steps(group, period, start) for group in split(sorted(bands), count)]
        futures = [self.ring(f"{name}_{k + 1}", steps) for k, steps in enumerate(groups)]

        def collect():
            readings = {}
            for steps, future in zip(groups, futures):
                for (band, fine, *_), reading in zip(steps, future.result()):
                    readings.setdefault(band, [None, None])[0 if fine == 0 else 1] = reading
            return readings
        return collect

    def call(self, function, *arguments):
        return self.pool.submit(function, *arguments)


def frequencies(readings):
    """Fine-0 and fine-63 frequencies of each band from its readings."""
    return {band: [hz for hz, _ in pair] for band, pair in readings.items()}


# Tables and figures

def search_tables(runs, readings, shape, label, hold=None):
    """Measure every band that the search paths and the bands around their ends need, pass by pass. The paths
    are searched on the readings as they are, or moved to vp_hold by hold(readings)."""
    band_table = (hold or frequencies)(readings)
    for attempt in range(1, SEARCH_PASSES + 1):
        paths = searches(band_table, shape)
        missing = [band for band in needed_bands(paths) if band not in band_table]
        if not missing:
            return paths
        report(f"{label}{attempt}: {len(missing)} bands to measure: {missing}")
        readings.update(runs.bands(f"{label}{attempt}", missing,
                                   lambda band: period_between(band_table, band, FINE_TOP), SEARCH_RUNS)())
        band_table = (hold or frequencies)(readings)
    paths = searches(band_table, shape)
    missing = [band for band in needed_bands(paths) if band not in band_table]
    if missing:
        raise MeasureError(f"after {SEARCH_PASSES} passes the search still needs bands {missing}")
    return paths


def fine_steps(band, period, start):
    """Every fine code of one band in order, the first after the ring's start-up, with vp left to the filter."""
    hold = FINE_PERIODS * period
    return [(band, fine, None, start if fine == 0 else FINE_SETTLE, hold) for fine in range(FINE_TOP + 1)]


def band_run(runs, band, period, points):
    """Submit the run of one band: every fine code with vp left to the filter, then fine 32 with vp ramped
    past either rail and back. Returns a function that waits for it and gives the 64 fine readings (frequency
    and vp), the ring's frequency and slope at each point, and the legs' samples."""
    corner, vp0 = runs.corner, runs.holder[0]
    steps = fine_steps(band, period, 1e-9 * ring.START_NS[ring.timing_corner(corner)])
    steps += ramp_legs(band, SEARCH_FINE, vp0, -RAMP_OVER, corner.vdd + RAMP_OVER, FINE_SETTLE)
    future = runs.ring(f"band{band}", steps, step_fits)

    def collect():
        found = future.result()
        legs = found[FINE_TOP + 1:]
        values, slopes = ramp_table(legs, points)
        return {"fine": found[:FINE_TOP + 1], "vp_hz": values, "vp_slope": slopes, "legs": legs}
    return collect


def hold_gain(legs, vp_hold):
    """Frequency and slope of the ring at vp_hold, from the legs of its ramp."""
    (value,), (slope,) = ramp_table(legs, [vp_hold])
    return value, slope


def band_shares(gains, band):
    """Varactor gain as a share of the frequency per volt at a band, interpolated between the bands whose
    ramps were measured and held beyond them."""
    known = sorted(gains)
    return float(np.interp(band, known, [gains[b] for b in known]))


def held_bands(readings, shares, vp_hold):
    """The band table's fine-0 and fine-63 frequencies moved from the vp at which each was read to vp_hold."""
    return {band: [held(hz, vp, band_shares(shares, band), vp_hold) for hz, vp in pair]
            for band, pair in readings.items()}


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
    table_source.stamp(tables)

    # Measure the divider value and the pump currents, and the map's codes over vp
    sweep_codes = list(model_inputs.PUMP_SWEEP_CODES)
    pump = model_inputs.pump_tables(corner, corner.folder, sweep_codes)
    points, pump_vp = pump.pop("vp_sweep_v"), pump.pop("pump_vp_a")
    tables.update(pump)
    vp0 = tables["vp0_v"]
    report(f"vp0 {vp0:.4f} V, filter {tables['r_ohm'] / 1e3:.3f} kOhm, {len(points)} vp points")
    for code in (sweep_codes[0], sweep_codes[-1]):
        report(f"pump code {code}, uA from 0 to {corner.vdd} V: up " +
               " ".join(f"{value * 1e6:.1f}" for value in pump_vp[code]["up"]) + ", dn " +
               " ".join(f"{value * 1e6:.1f}" for value in pump_vp[code]["dn"]))

    with Runs(corner, (vp0, tables["r_ohm"])) as runs:
        # Measure the coarse bands, then the search paths, with vp where the filter holds it
        coarse = runs.bands("coarse", COARSE_BANDS, ring.rough_period(ring.timing_corner(corner)), COARSE_RUNS)
        detectors = [runs.call(model_inputs.pfd_offset, corner), runs.call(model_inputs.sampler_offset, corner)]
        readings = coarse()
        report("coarse, GHz at fine 0 and 63: " + ", ".join(f"band {band} {hz[0] / 1e9:.3f}/{hz[1] / 1e9:.3f}"
                                                             for band, hz in sorted(frequencies(readings).items())))
        paths = search_tables(runs, readings, None, "search", lambda found: held_bands(found, NOMINAL_SHARE, vp0))
        fine_band = paths[16]["band"]

        # Measure the fine table and vp ramp of N = 16's end band, and the filter
        # The other end bands follow the recheck with this band's shape, since a target at the boundary of two
        # bands can move its end, and a band measured before the recheck could then go unused.
        def submit(bands):
            return {band: band_run(runs, band, 1 / readings[band][1][0], points) for band in bands}

        band_done = submit([fine_band])
        filter_done = runs.call(filter_run, corner, fine_band, vp0, tables["r_ohm"])
        tables["pfd_offset_s"] = detectors[0].result()
        tables["sampler_offset_s"] = detectors[1].result()
        measured = {band: done() for band, done in band_done.items()}
        tables.update(filter_done.result())

        # Move every reading to the divider value, where the loop holds vp in lock
        vp_hold = vp0

        def gains():
            return {band: hold_gain(found["legs"], vp_hold) for band, found in measured.items()}

        def shares():
            return {band: slope / value for band, (value, slope) in gains().items()}

        def fine_tables():
            return {band: [held(hz, vp, shares()[band], vp_hold) for hz, vp in found["fine"]]
                    for band, found in measured.items()}

        # Check the paths with the held tables and the fine table's shape. Where the shape moves N = 16's end to
        # a band not yet measured, measure that band and its filter in its place and check again.
        for attempt in range(1, FINE_BAND_PASSES + 1):
            shape = fine_shape(fine_tables()[fine_band])
            paths = search_tables(runs, readings, shape, "recheck", lambda found: held_bands(found, shares(), vp_hold))
            moved = paths[16]["band"]
            if moved == fine_band:
                break
            if attempt == FINE_BAND_PASSES or moved in measured:
                raise MeasureError(f"with the fine table's shape N = 16 ends at band {moved}, not {fine_band}")
            report(f"with band {fine_band}'s fine table N = 16 ends at band {moved}, which is measured in its place")
            fine_band = moved
            band_done = submit([fine_band])
            filter_done = runs.call(filter_run, corner, fine_band, vp0, tables["r_ohm"])
            measured.update({band: done() for band, done in band_done.items()})
            tables.update(filter_done.result())

        # Measure the other end bands
        missing = sorted({path["band"] for path in paths.values() if path["band"] not in measured})
        report(f"with the held tables the searches end at bands {sorted(path['band'] for path in paths.values())}, "
               f"of which {missing} follow")
        measured.update({band: done() for band, done in submit(missing).items()})

    # Check each ramp against its fine table at fine 32
    fine_by_band, kv = fine_tables(), {band: slope for band, (_, slope) in gains().items()}
    for band, (value, slope) in sorted(gains().items()):
        rest = float(np.mean([vp for _, vp in measured[band]["fine"]]))
        apart = value / fine_by_band[band][SEARCH_FINE] - 1
        report(f"band {band}: {value / 1e9:.5f} GHz at {vp_hold:.4f} V on the ramp, {apart * 1e6:+.0f} ppm from the "
               f"fine table; gain {slope / 1e6:.1f} MHz/V ({slope / value * 100:.2f} %/V); filter holds vp at "
               f"{rest:.4f} V")
        if abs(apart) > HOLD_AGREEMENT:
            raise MeasureError(f"band {band}: the ramp and the fine table differ by {apart * 1e6:.0f} ppm at fine "
                               f"{SEARCH_FINE}")
    rest = float(np.mean([vp for found in measured.values() for _, vp in found["fine"]]))

    # Write the tables
    band_table = held_bands(readings, shares(), vp_hold)
    fine_hz = fine_by_band[fine_band]
    tables.update({
        "band_hz": band_table, "band_measured": sorted(band_table), "band_hz_interpolated": interpolated(band_table),
        "fine_band": fine_band, "fine_hz": fine_hz, "kv_hz_per_v": kv[fine_band], "kv_by_band_hz_per_v": kv,
        "search": {ratio: path for ratio, path in paths.items()},
        "pump_map": {"offset": loopmodel.PUMP_OFFSET, "slope": loopmodel.PUMP_SLOPE},
        "vp_sweep_v": points, "ring_vp_hz": {band: found["vp_hz"] for band, found in measured.items()},
        "pump_vp_a": pump_vp, "fine_hz_by_band": fine_by_band, "vp_hold_v": vp_hold, "vp_rest_v": rest,
        "vp_hold_note": VP_HOLD_NOTE})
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
    print(f"vp_rest_v = {rest:.4f}")
    print(f"r_kohm = {tables['r_ohm'] / 1e3:.4f}")
    print(f"cp_ff = {tables['cp_f'] * 1e15:.1f}")
    print(f"tau_ns = {tables['tau_s'] * 1e9:.3f}")
    print(f"pfd_offset_ps = {tables['pfd_offset_s'] * 1e12:.2f}")
    print(f"sampler_offset_ps = {tables['sampler_offset_s'] * 1e12:.2f}")
    print(f"tables_cpu_s = {cpu_seconds():.1f}")

    # Run the behavioural loop
    for name, value in model_loop.run(corner, tables, corner.folder).items():
        print(f"{name} = {value}")

    # Estimate the jitter and the sampler's phase error from the ring's impulse sensitivity and the device noise
    found = jitter.estimate(corner, tables, corner.folder / "noise",
                            plot_path=corner.folder / f"phase_noise_{corner.name}.png")
    print(f"note: {jitter.NOTE}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    tables["sampler_sigma_s"] = found["sampler_sigma_ps"] * 1e-12
    tables = write_tables(tables, corner.folder)

    # Run the loop model at each ratio over the sampler's gain range
    loops = loopmodel.ratio_loops(tables)
    rows, summary = loopmodel.figures(loops, loopmodel.sampler_sigma(tables))
    print(f"tracking_gear = {loopmodel.TRACKING_GEAR}")
    for ratio, row in rows.items():
        loop = loops[ratio]["loop"]
        print(f"band_n{ratio} = {row['band']}")
        print(f"pump_n{ratio} = {row['pump']}")
        print(f"icp_n{ratio}_ua = {loop.icp * 1e6:.2f}")
        print(f"kv_n{ratio}_mhz_per_v = {loop.kv / 1e6:.1f}")
        print(f"lsb_n{ratio}_ppm = {loop.lsb * 1e6:.1f}")
        print(f"fc_n{ratio}_mhz = {row['fc_hz'] / 1e6:.3f}")
        print(f"gain_n{ratio}_low_per_ps = {row['gains'][0] * 1e-12:.4f}")
        print(f"gain_n{ratio}_high_per_ps = {row['gains'][-1] * 1e-12:.4f}")
        print(f"bw_n{ratio}_mhz = {row['bw_hz'][0] / 1e6:.3f}")
        print(f"bw_n{ratio}_high_gain_mhz = {row['bw_hz'][-1] / 1e6:.3f}")
        print(f"peaking_n{ratio}_db = {row['peaking_db'][0]:.3f}")
        print(f"peaking_n{ratio}_high_gain_db = {row['peaking_db'][-1]:.3f}")
    for name, (value, ratio, gain) in summary.items():
        print(f"{name} = {value:.3f}")
        print(f"{name.rsplit('_', 1)[0]}_ratio = {ratio}")
        print(f"{name.rsplit('_', 1)[0]}_gain_per_ps = {gain * 1e-12:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, sampler_deck.BenchError, loopmodel.ModelError, model_loop.ModelError,
            NoiseError, table_source.TableSourceError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
