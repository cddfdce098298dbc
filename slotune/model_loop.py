"""Model loop runner"""

import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from slotune import ngspice, waves

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "model_loop.sp"
MODELS = [ROOT / "model" / f"{name}.va" for name in ("ring_decode", "ring_table", "pump_table")]
COSIM = ROOT / "build" / "cosim" / "slotune_cosim.so"

REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
RATIOS = (12, 14, 16, 18)
SETTLE_LIMIT = 10e-12
SETTLE_CYCLES = 20

# Driver scenarios and error codes, as the d_cosim model reads and writes them
SCENARIO_COLD = 1
SCENARIO_RELOCK = 2
ERROR_CALIBRATION = 1

# Controller's timeout after a command, in reference cycles
TIMEOUT_CYCLES = 2048

# Run lengths in model time
COLD_STOP = 3.2e-6
WORKERS = 3
RELOCK_GAP = 0.5e-6
RELOCK_TAIL = 2e-6
FAIL_STOP = 2e-6

# Fine codes by which the ring moves between storing and recalling the codes
RELOCK_MOVE_CODES = 10

# Fastest the ring runs in the unreachable case, as a share of the N = 18 target
FAIL_MARGIN = 0.9

# Table limits
BAND_TOP = 255
FINE_TOP = 63
RING_LOWEST_HZ = 1e8
RING_HIGHEST_HZ = 1e11
RING_AGREEMENT = 0.05
SWEEP_REACH = 0.1
PUMP_REVERSE = 0.05

# Volts beyond the vp sweep to which the vp tables hold their end values
VP_MARGIN = 1.0

# Reference edges: every crossing must fall on a time point, and the edges must agree modulo the period
# within REFERENCE_SPREAD. The ramp ends 1 mV past the bridge's threshold at its corner on the crossing, since
# the bridge takes a level equal to its threshold as low.
REFERENCE_RAMP = 10e-12
REFERENCE_OVER = 1e-3
REFERENCE_SPREAD = 0.5e-12

EVENT_NODES = ["ref_clk", "fb", "early"] + [f"band{i}" for i in range(8)] + [f"fine{i}" for i in range(6)] + \
    [f"pump{i}" for i in range(4)] + ["m0", "m1", "pfd_en", "restart", "lock", "fail", "busy", "marker", "done"] + \
    [f"error{i}" for i in range(3)]


class ModelError(RuntimeError):
    """Tables or a model run that the loop cannot use."""


# Tables

def check_tables(tables):
    """Check the model tables against their schema and return the bands in order."""
    required = ("band_hz", "fine_band", "fine_hz", "vp0_v", "icp_a", "r_ohm", "cp_f", "pfd_offset_s",
                "sampler_offset_s", "vdd", "vp_sweep_v", "vp_hold_v", "ring_vp_hz", "pump_vp_a", "fine_hz_by_band")
    missing = [key for key in required if key not in tables]
    if missing:
        raise ModelError(f"model tables lack {', '.join(missing)}")

    def number(key, value):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"model tables: {key} is not a number: {value!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"model tables: {key} is not finite")
        return value

    def numbers(key, values, count):
        if not isinstance(values, (list, tuple)):
            raise ModelError(f"model tables: {key} is not a list")
        if len(values) != count:
            raise ModelError(f"model tables: {key} needs {count} values, has {len(values)}")
        return np.array([number(key, value) for value in values])

    def frequencies(key, values, count):
        values = numbers(key, values, count)
        if not np.all((values > RING_LOWEST_HZ) & (values < RING_HIGHEST_HZ)):
            raise ModelError(f"model tables: {key} holds a value that is not a ring frequency in Hz")
        return values

    def by_code(key, top):
        if not isinstance(tables[key], dict) or not tables[key]:
            raise ModelError(f"model tables: {key} is not a table keyed by code")
        rows = {}
        for name, row in tables[key].items():
            try:
                code = int(name)
            except ValueError:
                raise ModelError(f"model tables: {key} has the key {name!r}, which is not a code") from None
            if not 0 <= code <= top:
                raise ModelError(f"model tables: {key} has code {code}, outside 0 to {top}")
            rows[code] = row
        return rows

    # Check the band table
    if not isinstance(tables["band_hz"], dict):
        raise ModelError("model tables: band_hz is not a table of bands")
    bands = {}
    for key, pair in tables["band_hz"].items():
        try:
            band = int(key)
        except ValueError:
            raise ModelError(f"model tables: band {key!r} is not a number") from None
        if not 0 <= band <= BAND_TOP or not isinstance(pair, (list, tuple)) or len(pair) != 2:
            raise ModelError(f"model tables: band {key!r} needs a band 0 to 255 and two frequencies")
        fast, slow = number(f"band {key}", pair[0]), number(f"band {key}", pair[1])
        if not 0 < slow < fast:
            raise ModelError(f"model tables: band {band} must run slower at fine 63 than at fine 0 ({fast}, {slow})")
        bands[band] = (fast, slow)
    if 0 not in bands or BAND_TOP not in bands:
        raise ModelError("model tables: the band table must hold bands 0 and 255")

    # Check the fine tables
    for key in ("fine_hz", "icp_a"):
        if not isinstance(tables[key], (list, tuple)):
            raise ModelError(f"model tables: {key} is not a list")
    fine = [number("fine_hz", value) for value in tables["fine_hz"]]
    if len(fine) != 64 or min(fine) <= 0:
        raise ModelError(f"model tables: fine_hz needs 64 positive frequencies, has {len(fine)}")
    if fine[63] >= fine[0]:
        raise ModelError("model tables: fine_hz must run slower at code 63 than at code 0")
    for band, row in by_code("fine_hz_by_band", BAND_TOP).items():
        row = frequencies(f"fine_hz_by_band[{band}]", row, FINE_TOP + 1)
        if row[FINE_TOP] >= row[0]:
            raise ModelError(f"model tables: fine_hz_by_band[{band}] must run slower at code 63 than at code 0")

    # Check the filter and offsets
    icp = [number("icp_a", value) for value in tables["icp_a"]]
    if len(icp) != 16 or min(icp) < 0:
        raise ModelError(f"model tables: icp_a needs 16 currents of 0 or more, has {len(icp)}")
    for key in ("r_ohm", "cp_f", "vdd"):
        if number(key, tables[key]) <= 0:
            raise ModelError(f"model tables: {key} must be positive")
    for key in ("pfd_offset_s", "sampler_offset_s"):
        if abs(number(key, tables[key])) > 100e-12:
            raise ModelError(f"model tables: {key} is over 100 ps")
    number("fine_band", tables["fine_band"])

    # Check that the vp sweep runs from rail to rail through the hold point and vp0
    vdd, vp0 = number("vdd", tables["vdd"]), number("vp0_v", tables["vp0_v"])
    hold = number("vp_hold_v", tables["vp_hold_v"])
    if not isinstance(tables["vp_sweep_v"], (list, tuple)) or len(tables["vp_sweep_v"]) < 3:
        raise ModelError("model tables: vp_sweep_v needs a list of three or more voltages")
    sweep = numbers("vp_sweep_v", tables["vp_sweep_v"], len(tables["vp_sweep_v"]))
    if np.any(np.diff(sweep) <= 0):
        raise ModelError("model tables: vp_sweep_v must rise at every point")
    if sweep[0] > SWEEP_REACH * vdd or sweep[-1] < (1 - SWEEP_REACH) * vdd:
        raise ModelError(f"model tables: vp_sweep_v runs from {sweep[0]:.4g} to {sweep[-1]:.4g} V, not from rail to "
                         f"rail of {vdd:.4g} V")
    for key, value in (("vp_hold_v", hold), ("vp0_v", vp0)):
        if not sweep[0] < value < sweep[-1]:
            raise ModelError(f"model tables: {key} of {value:.4g} V lies outside the vp sweep")

    # Check the ring against vp
    # The frequency at the hold point must lie within its band's fine range, which catches a table given in
    # the wrong unit or under the wrong band.
    known = sorted(bands)
    for band, row in by_code("ring_vp_hz", BAND_TOP).items():
        row = frequencies(f"ring_vp_hz[{band}]", row, len(sweep))
        if row[-1] <= row[0]:
            raise ModelError(f"model tables: ring_vp_hz[{band}] must run faster at the top of the vp sweep than at "
                             "its bottom")
        held = np.interp(hold, sweep, row)
        fast = 1 / np.interp(band, known, [1 / bands[code][0] for code in known])
        slow = 1 / np.interp(band, known, [1 / bands[code][1] for code in known])
        if not (1 - RING_AGREEMENT) * slow < held < (1 + RING_AGREEMENT) * fast:
            raise ModelError(f"model tables: ring_vp_hz[{band}] reads {held / 1e9:.4f} GHz at vp_hold_v, outside "
                             f"its band's {slow / 1e9:.4f} to {fast / 1e9:.4f} GHz")

    # Check the pump against vp
    # Each current must fall towards its own rail, which catches swapped up and dn currents.
    for code, row in by_code("pump_vp_a", len(icp) - 1).items():
        if not isinstance(row, dict) or "up" not in row or "dn" not in row:
            raise ModelError(f"model tables: pump_vp_a[{code}] needs an up and a dn list")
        up = numbers(f"pump_vp_a[{code}][up]", row["up"], len(sweep))
        dn = numbers(f"pump_vp_a[{code}][dn]", row["dn"], len(sweep))
        for side, values in (("up", up), ("dn", dn)):
            centre = np.interp(vp0, sweep, values)
            if centre <= 0 or values.min() < -PUMP_REVERSE * centre:
                raise ModelError(f"model tables: pump_vp_a[{code}][{side}] needs a positive current at vp0 and "
                                 "no large reverse current")
        if up[-1] >= np.interp(vp0, sweep, up) or dn[0] >= np.interp(vp0, sweep, dn):
            raise ModelError(f"model tables: pump_vp_a[{code}] must fall towards the supply on up and towards "
                             "ground on dn")
    return [(band, *bands[band]) for band in sorted(bands)]


def fine_shape(fine_hz):
    """Share of the fine period span at each code, 0 at code 0 and 1 at code 63."""
    period = 1 / np.asarray(fine_hz, float)
    return (period - period[0]) / (period[-1] - period[0])


def fine_lsb(fine_hz):
    """Mean relative frequency step of one fine code."""
    return (fine_hz[0] / fine_hz[63]) ** (1 / 63) - 1


def keyed(table):
    """Codes in order and their rows, from a table keyed by code."""
    items = sorted((int(key), row) for key, row in table.items())
    return [code for code, _ in items], [row for _, row in items]


def spread(codes, rows, points):
    """Rows given at some codes, interpolated linearly in code at every point and held beyond the outermost."""
    rows = np.asarray(rows, float)
    return np.stack([np.interp(points, codes, column) for column in rows.T], axis=1)


def fine_shapes(tables):
    """Fine shape at every band code: each measured band's own, interpolated in band code between the
    measured bands and held beyond the outermost."""
    bands, rows = keyed(tables["fine_hz_by_band"])
    return spread(bands, [fine_shape(row) for row in rows], np.arange(BAND_TOP + 1))


def period_table(tables):
    """Period in ns at every band code and fine count, as rows of band codes 0 to 255."""
    bands = check_tables(tables)
    numbers = np.array([row[0] for row in bands], float)
    fast = np.interp(np.arange(BAND_TOP + 1), numbers, [1e9 / row[1] for row in bands])
    slow = np.interp(np.arange(BAND_TOP + 1), numbers, [1e9 / row[2] for row in bands])
    return fast[:, None] + fine_shapes(tables) * (slow - fast)[:, None]


def vp_scale(tables):
    """The vp sweep, and the ring frequency at each of its points as a share of that at vp_hold_v, as rows of
    band codes 0 to 255. Between measured bands the shares are interpolated in band code."""
    check_tables(tables)
    sweep, hold = np.array(tables["vp_sweep_v"], float), float(tables["vp_hold_v"])
    bands, rows = keyed(tables["ring_vp_hz"])
    shares = [np.asarray(row, float) / np.interp(hold, sweep, row) for row in rows]
    return sweep, spread(bands, shares, np.arange(BAND_TOP + 1))


def pump_currents(tables):
    """The vp sweep, and the source (up) and sink (dn) currents in A at each of its points, as rows of pump
    codes 0 to 15. Each row has the shape of the measured codes, interpolated in code, scaled to the code's
    current at vp0."""
    check_tables(tables)
    return pump_shapes(tables["vp_sweep_v"], tables["vp0_v"], tables["pump_vp_a"], tables["icp_a"])


def pump_shapes(sweep, vp0, pump_vp, icp):
    """The vp sweep, and the up and dn currents at each of its points as rows of pump codes 0 to 15, from the
    swept codes' currents (pump_vp_a) and every code's current at vp0 (icp_a)."""
    sweep, vp0 = np.array(sweep, float), float(vp0)
    codes, rows = keyed(pump_vp)
    icp = np.array(icp, float)
    currents = {}
    for side in ("up", "dn"):
        shapes = [np.asarray(row[side], float) / np.interp(vp0, sweep, row[side]) for row in rows]
        currents[side] = icp[:, None] * spread(codes, shapes, np.arange(len(icp)))
    return sweep, currents


def table_text(title, columns, rows, values, digits=9):
    """A table2d file, with one line of values for each row point."""
    lines = [f"* {title}", str(len(columns)), str(len(rows)), " ".join(f"{point:.9g}" for point in columns),
             " ".join(f"{point:.9g}" for point in rows)]
    lines += [" ".join(f"{value:.{digits}g}" for value in line) for line in values]
    return "\n".join(lines) + "\n"


def code_axis(values, axis):
    """Codes 0 to the last, and one more that repeats the last. The table model reads the point after its
    input even when the input sits on the last point, so every code axis is padded."""
    values = np.asarray(values, float)
    return np.arange(values.shape[axis] + 1), np.concatenate([values, np.take(values, [-1], axis=axis)], axis=axis)


def vp_axis(sweep, values):
    """The vp sweep with a point VP_MARGIN beyond each end that holds the end value, since the table model gives
    no output outside its range."""
    points = np.concatenate(([sweep[0] - VP_MARGIN], sweep, [sweep[-1] + VP_MARGIN]))
    return points, np.concatenate([values[:, :1], values, values[:, -1:]], axis=1)


def table_files(tables, corner_name):
    """The run's table files for the table2d models of the ring and the pump."""
    source = tables.get("source", "measured")
    fines, periods = code_axis(period_table(tables), 1)
    bands, periods = code_axis(periods, 0)
    sweep, shares = vp_scale(tables)
    points, shares = vp_axis(sweep, shares)
    _, shares = code_axis(shares, 0)
    files = {
        "ring_period.tbl": table_text(f"Ring period in ns at {corner_name} ({source}), fine count across, band code "
                                      "down", fines, bands, periods),
        "ring_vp.tbl": table_text(f"Ring frequency as a share of that at {float(tables['vp_hold_v']):.4g} V, at "
                                  f"{corner_name} ({source}), vp across, band code down", points, bands, shares, 7),
    }
    files.update(pump_files(*pump_currents(tables), corner_name, source))
    return files


def pump_files(sweep, currents, corner_name, source="measured"):
    """The table files of the pump's source and sink currents over the vp sweep and the pump codes."""
    files = {}
    for name, side in (("source", "up"), ("sink", "dn")):
        codes, values = code_axis(1e6 * currents[side], 0)
        points, values = vp_axis(np.asarray(sweep, float), values)
        files[f"pump_{name}.tbl"] = table_text(f"Pump {name} current in uA at {corner_name} ({source}), vp across, "
                                               "pump code down", points, codes, values, 7)
    return files


def ring_hz(tables, band, code, vp=None):
    """The model ring's frequency at a band and fine code, with vp at vp_hold_v unless it is given."""
    frequency = 1e9 / period_table(tables)[band, code]
    if vp is None:
        return frequency
    sweep, shares = vp_scale(tables)
    return frequency * float(np.interp(vp, sweep, shares[band]))


def unreachable_shift(tables, vdd):
    """Relative step of the ring table that leaves 4.5 GHz out of reach of band 0 at fine 0, even with vp at
    the supply."""
    return FAIL_MARGIN * RATIOS[-1] * REFERENCE_HZ / ring_hz(tables, 0, 0, vp=vdd) - 1


def ps(seconds):
    """A time in picoseconds, for a deck."""
    return f"{seconds * 1e12:.3f}p"


def grid_stop(stop):
    """The end of a run as the deck's value, on the 1 ns grid on which vp is written, at or after stop. A run
    that ended between grid points wrote its last vp point before its end."""
    return f"{math.ceil(round(stop * 1e9, 6)) * 1e-3:.3f}u"


def reference_lines():
    """The reference source: each edge two ramps of REFERENCE_RAMP in series, so that the corner between them,
    where ngspice puts a time point, sits on the crossing that the bridge acts on."""
    ramp, over = ps(REFERENCE_RAMP), f"{REFERENCE_OVER:g}"
    return "\n".join([
        f"vref_lead ref_in ref_mid pulse(0 {{vsupply/2+{over}}} {{first_edge-{ramp}}} {ramp} {ramp} "
        f"{{tref/2-{ramp}}} {{tref}})",
        f"vref_tail ref_mid 0 pulse(0 {{vsupply/2-{over}}} {{first_edge}} {ramp} {ramp} {{tref/2-{ramp}}} {{tref}})"])


def deck_values(corner, tables, folder, scenario, ratio, stop, shift_base=0.0, shift_step=0.0, preset=None,
                reference=None):
    """The placeholders of the model loop deck for one run. preset gives the band, fine and pump codes of a
    preset relock, and reference the reference source's lines where they are not the regular edges."""
    vp0 = float(tables["vp0_v"])
    if not 0 < vp0 < corner.vdd:
        raise ModelError(f"vp0 of {vp0} V lies outside the supply")
    resistance, capacitance = float(tables["r_ohm"]), float(tables["cp_f"])
    pfd, sampler = float(tables["pfd_offset_s"]), float(tables["sampler_offset_s"])
    frequency = ratio * REFERENCE_HZ
    return {
        "ROOT": ROOT,
        "COSIM": Path(folder) / COSIM.name,
        "VDD": f"{corner.vdd:g}",
        "RSCALE": f"{corner.rscale:g}",
        "CSCALE": f"{corner.cscale:g}",
        "F_TARGET": f"{frequency:g}",
        # The tables hold values measured at this corner, so they enter divided by the corner's spread.
        "R_TOP": f"{resistance * corner.vdd / vp0 / corner.rscale:.6g}",
        "R_BOTTOM": f"{resistance * corner.vdd / (corner.vdd - vp0) / corner.rscale:.6g}",
        "CP_TOTAL": f"{capacitance / corner.cscale:.6g}",
        "PFD_REF_DELAY": ps(1e-12 + max(pfd, 0.0)),
        "PFD_FB_DELAY": ps(1e-12 + max(-pfd, 0.0)),
        "SAMPLER_CLK_DELAY": ps(1e-12 + max(sampler, 0.0)),
        "SAMPLER_D_DELAY": ps(1e-12 + max(-sampler, 0.0)),
        "SCENARIO": scenario,
        "RATIO_CODE": (ratio - 12) // 2,
        "SHIFT_BASE": f"{shift_base:.6g}",
        "SHIFT_STEP": f"{shift_step:.6g}",
        "PRESET": 0 if preset is None else 1,
        "PRESET_BAND": 0 if preset is None else preset["band"],
        "PRESET_FINE": 0 if preset is None else preset["fine"],
        "PRESET_PUMP": 0 if preset is None else preset["pump"],
        "REFERENCE": reference or reference_lines(),
        # eprvcd writes its times in femtoseconds below a step of 1 ns, and truncated to whole picoseconds from it
        "TSTEP": "0.5n",
        "STOP": grid_stop(stop),
        # The ring model ends a step just past each crossing of n3, so the deck's own bound only covers
        # the start.
        "MAXSTEP": "200p",
    }


# Events

def read_vcd(path):
    """Scalar signals of an ngspice eprvcd file: name to (times in s, values), with x and z as NaN."""
    path = Path(path)
    if not path.is_file():
        raise waves.MeasureError(f"{path}: no event file")
    text = path.read_text()
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|s)\s+\$end", text)
    if not scale:
        raise waves.MeasureError(f"{path}: no timescale")
    unit = int(scale[1]) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "s": 1.0}[scale[2]]
    codes = dict(re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    if not codes or "$enddefinitions" not in text:
        raise waves.MeasureError(f"{path}: no signal definitions")
    events = {code: ([], []) for code in codes}
    now = 0.0
    for number, line in enumerate(text.split("$enddefinitions", 1)[1].split("\n"), 1):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            try:
                now = int(line[1:]) * unit
            except ValueError:
                raise waves.MeasureError(f"{path}: unreadable time {line!r}") from None
            continue
        value, code = line[0], line[1:]
        if value not in "01xXzZ" or code not in events:
            raise waves.MeasureError(f"{path}: unreadable event {line!r}")
        events[code][0].append(now)
        events[code][1].append(float(value) if value in "01" else math.nan)
    return {name: (np.array(events[code][0]), np.array(events[code][1])) for code, name in codes.items()}


def rising_edges(signal):
    """Times at which a signal goes from 0 to 1."""
    times, values = signal
    if len(times) == 0:
        return np.array([])
    before = np.concatenate(([math.nan], values[:-1]))
    return times[(values == 1) & (before == 0)]


def level_at(signal, time):
    """A signal's value at a time, NaN before its first event."""
    times, values = signal
    index = np.searchsorted(times, time, side="right") - 1
    return np.where(index >= 0, values[np.maximum(index, 0)], math.nan)


def bus_at(events, prefix, width, times):
    """A bus's value at each time, NaN where a bit is unknown."""
    total = np.zeros(len(times))
    for bit in range(width):
        name = f"{prefix}{bit}"
        if name not in events:
            raise waves.MeasureError(f"no signal {name} in the event record")
        total += level_at(events[name], times) * (1 << bit)
    return total


def flag_time(signal, start):
    """Time from start to the first rise of a flag at or after it, or None if it never rises."""
    rises = rising_edges(signal)
    later = rises[rises >= start]
    return float(later[0] - start) if len(later) else None


def held_lock(events, start, reference, errors):
    """Time from start to the first rise of lock at or after it, when lock then stays high, fail stays low
    from start to the end of the record, and every 20-cycle window of the phase error from the rise onward
    has a mean magnitude under the settling limit. Returns the time, or None and the reason. An unknown level
    counts as neither high nor low."""
    for flag in ("lock", "fail"):
        if flag not in events or len(events[flag][0]) != len(events[flag][1]):
            raise waves.MeasureError(f"no readable {flag} flag in the event record")
    reference, errors = np.asarray(reference, float), np.asarray(errors, float)
    if len(reference) != len(errors):
        raise waves.MeasureError("the lock check needs one phase error for each reference edge")

    # Check that fail stays low
    times, values = events["fail"]
    later = times > start
    checked = np.concatenate(([start], times[later]))
    levels = np.concatenate(([level_at(events["fail"], start)], values[later]))
    raised = checked[levels != 0]
    if len(raised):
        return None, f"fail flag not low {(raised[0] - start) * 1e6:.3f} us after the start"

    # Check that lock rises and holds
    rise = flag_time(events["lock"], start)
    if rise is None:
        return None, "lock never rose"
    times, values = events["lock"]
    later = times > start + rise
    dropped = times[later][values[later] != 1]
    if len(dropped):
        return None, f"lock rose after {rise * 1e6:.3f} us and fell {(dropped[0] - start) * 1e6:.3f} us after the start"

    # Check the phase error from the rise to the end
    held = errors[reference >= start + rise]
    if len(held) < SETTLE_CYCLES:
        return None, (f"lock rose after {rise * 1e6:.3f} us with {len(held)} reference edges left in the run, "
                      f"fewer than one window of {SETTLE_CYCLES}")
    worst = float(np.max(np.nan_to_num(window_errors(held), nan=math.inf)))
    if not worst < SETTLE_LIMIT:
        return None, (f"lock rose after {rise * 1e6:.3f} us but a later 20-cycle window reads "
                      f"{worst * 1e12:.2f} ps, not under {SETTLE_LIMIT * 1e12:g} ps")
    return rise, ""


def window_errors(errors, cycles=SETTLE_CYCLES):
    """Mean magnitude of the phase error over each window of cycles, NaN where a feedback edge is missing."""
    errors = np.asarray(errors, float)
    if len(errors) < cycles:
        raise waves.MeasureError(f"{len(errors)} phase errors, fewer than one window of {cycles}")
    return np.convolve(np.abs(errors), np.ones(cycles) / cycles, mode="valid")


def settling_time(edges, errors, start, limit=SETTLE_LIMIT, cycles=SETTLE_CYCLES):
    """Time from start to the reference edge that ends the first window of cycles whose mean phase error
    magnitude, and that of every later window, lies within limit; None if the last window is still outside
    it. A window with a missing feedback edge counts as outside."""
    edges, errors = np.asarray(edges, float), np.asarray(errors, float)
    if len(edges) != len(errors):
        raise waves.MeasureError("settling needs one phase error for each reference edge")
    after = edges >= start
    edges, errors = edges[after], errors[after]
    if len(errors) < 2 * cycles:
        raise waves.MeasureError(f"{len(errors)} reference edges after the start, fewer than {2 * cycles}")
    inside = np.nan_to_num(window_errors(errors, cycles), nan=math.inf) < limit
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    first = outside[-1] + 1 if len(outside) else 0
    if len(inside) - first < cycles:
        raise waves.MeasureError(f"only {len(inside) - first} windows after settling, fewer than {cycles} to show "
                                 "that the error stays settled")
    return float(edges[first + cycles - 1] - start)


def cold_lock(events, reference, errors):
    """Cold-start time from the first rise of busy to the rise of lock that holds, or None and the reason."""
    if "busy" not in events:
        raise waves.MeasureError("no busy flag in the event record")
    starts = rising_edges(events["busy"])
    if len(starts) == 0:
        return None, "busy never rose, so the cold start never began"
    return held_lock(events, starts[0], reference, errors)


def relock_time(events, reference, errors):
    """Time from the driver's marker (the relock write) to the settled phase error, when lock rises again
    after the marker and holds with fail low; None and the reason otherwise."""
    if "marker" not in events:
        raise waves.MeasureError("no marker in the event record")
    marks = rising_edges(events["marker"])
    if len(marks) == 0:
        return None, "the driver never wrote the relock, so its cold starts did not both lock"
    held, reason = held_lock(events, marks[0], reference, errors)
    if held is None:
        return None, f"{reason}, counted from the relock write"
    settle = settling_time(reference, errors, marks[0])
    if settle is None:
        return None, "the phase error never settled"
    return settle, f"lock again after {held * 1e6:.3f} us and held"


def end_band_failure(events):
    """Whether the failure flag rose from the end-band count: the loop never closed (pfd_en low from the
    first rise of busy), the codes at the rise are band 0 fine 0 or band 255 fine 63, the rise comes before
    the controller's timeout, and fail then stays high. Returns the time from busy to fail, or None, and the
    reason."""
    for name in ("busy", "fail", "pfd_en"):
        if name not in events or len(events[name][0]) != len(events[name][1]):
            raise waves.MeasureError(f"no readable {name} in the event record")
    starts = rising_edges(events["busy"])
    if len(starts) == 0:
        return None, "busy never rose, so the cold start never began"
    start = starts[0]
    rises = rising_edges(events["fail"])
    rises = rises[rises >= start]
    if len(rises) == 0:
        return None, "fail never rose"
    failed = rises[0]

    # Check that the loop stayed open until the failure
    times, values = events["pfd_en"]
    inside = (times >= start) & (times <= failed)
    levels = np.concatenate(([level_at(events["pfd_en"], start)], values[inside]))
    if np.any(levels != 0):
        return None, (f"pfd_en was not low from the start to the failure {(failed - start) * 1e6:.3f} us later, "
                      "so the loop had closed and the failure came from saturation or the timeout")

    # Check the codes, the time and the flag after it
    after = np.array([failed + REFERENCE_PERIOD / 2])
    codes = (float(bus_at(events, "band", 8, after)[0]), float(bus_at(events, "fine", 6, after)[0]))
    if codes not in ((0.0, 0.0), (255.0, 63.0)):
        return None, f"fail rose at band {codes[0]:g}, fine {codes[1]:g}, not at an end band's end code"
    if failed - start >= TIMEOUT_CYCLES * REFERENCE_PERIOD:
        return None, f"fail rose {(failed - start) * 1e6:.3f} us after the start, at or after the timeout"
    times, values = events["fail"]
    if np.any(values[times > failed] != 1):
        return None, "fail fell again before the end of the run"
    return float(failed - start), f"fail rose at band {codes[0]:g}, fine {codes[1]:g}"


def phase_spread(edges, period=REFERENCE_PERIOD):
    """The shortest span, modulo the period, that holds every edge time."""
    edges = np.asarray(edges, float)
    if len(edges) < 2 or not np.all(np.isfinite(edges)):
        raise waves.MeasureError(f"the spread of edges needs two or more finite times, has {len(edges)}")
    phases = np.sort(np.mod(edges, period))
    gaps = np.diff(np.concatenate([phases, [phases[0] + period]]))
    return float(period - gaps.max())


def check_reference(events, first=0.0, last=math.inf, limit=REFERENCE_SPREAD):
    """Spread of the rising and of the falling ref_clk edges from first to before last, modulo the reference
    period. A run whose reference edges spread by limit or more did not put a time point on every crossing, and
    fails."""
    if "ref_clk" not in events:
        raise waves.MeasureError("no ref_clk in the event record")
    times, values = events["ref_clk"]
    before = np.concatenate(([math.nan], values[:-1]))
    spreads = {}
    for name, edges in (("rising", times[(values == 1) & (before == 0)]), ("falling", times[(values == 0) & (before == 1)])):
        spreads[name] = phase_spread(edges[(edges >= first) & (edges < last)])
        if not spreads[name] < limit:
            raise ModelError(f"the {name} ref_clk edges spread by {spreads[name] * 1e12:.3f} ps modulo the period, "
                             f"not under {limit * 1e12:g} ps, so a reference crossing fell between time points")
    return max(spreads.values())


def worst(figures):
    """The largest figure and its key, with None (never reached) worst of all."""
    if not figures:
        raise waves.MeasureError("no figures to pick the worst from")
    key = max(figures, key=lambda name: math.inf if figures[name] is None else figures[name])
    return key, figures[key]


# Runs

def compile_models(folder, sources):
    """Compile Verilog-A sources into the run folder, and return the .spiceinit lines that load them."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf not found")
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for source in sources:
        target = folder / f"{source.stem}.osdi"
        done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
        if done.returncode != 0:
            raise ModelError(f"openvaf failed on {source}: {done.stderr.strip()[-400:]}")
        lines.append(f"osdi {target}")
    return lines


def build(folder, extra=()):
    """Compile the Verilog-A models, and any extra sources, into the run folder and copy the controller model
    beside them, so that a rebuild during the runs can't change it. Returns the .spiceinit lines that load them."""
    if shutil.which("ngspice") is None:
        raise ModelError("ngspice not found")
    if not COSIM.is_file():
        raise ModelError(f"{COSIM} is not built; run 'make cosim'")
    lines = ["set num_threads=1", "set ng_nomodcheck", *compile_models(folder, [*MODELS, *extra])]
    shutil.copyfile(COSIM, folder / COSIM.name)
    return "\n".join(lines) + "\n"


def analysis_seconds(log):
    """CPU time of the transient, from the log's rusage line; runs side by side can't be told apart by the
    CPU time of this process's children."""
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not found:
        raise waves.MeasureError("the run's log has no analysis time")
    return float(found[-1])


def simulate(name, values, tables, corner_name, folder, spiceinit, files=None):
    """Run one scenario in its own folder and return its event record, vp record and CPU time. files gives the
    table files where they are not the model tables'."""
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / ".spiceinit").write_text(spiceinit)
    for file_name, text in (files or table_files(tables, corner_name)).items():
        (run_folder / file_name).write_text(text)
    for stale in ("events.vcd", "vp.txt"):
        (run_folder / stale).unlink(missing_ok=True)
    cpu = analysis_seconds(ngspice.run(ngspice.fill(DECK.read_text(), values), run_folder, name))
    events = read_vcd(run_folder / "events.vcd")
    if values["REFERENCE"] == reference_lines():
        report(name, f"reference edges within {check_reference(events) * 1e15:.0f} fs of each other modulo the period")
    stop = float(values["STOP"][:-1]) * 1e-6
    vp = waves.read_table(run_folder / "vp.txt", ["v(vp)"], stop=stop)
    return events, vp, cpu


def history(events, vp=None):
    """Phase error, codes and flags at each reference edge, with vp in mV where its record is given."""
    missing = [node for node in EVENT_NODES if node not in events]
    if missing:
        raise waves.MeasureError(f"no events for {', '.join(missing)}")
    reference = rising_edges(events["ref_clk"])
    feedback = rising_edges(events["fb"])
    if len(reference) < 2 * SETTLE_CYCLES:
        raise waves.MeasureError(f"{len(reference)} reference edges, too few for a loop run")
    errors = waves.phase_errors(reference, feedback, REFERENCE_PERIOD) if len(feedback) else \
        np.full(len(reference), math.nan)

    # Read the codes half a cycle after each edge, when the controller's outputs have settled
    middle = reference + REFERENCE_PERIOD / 2
    columns = {
        "band": bus_at(events, "band", 8, middle),
        "fine": bus_at(events, "fine", 6, middle),
        "pump": bus_at(events, "pump", 4, middle),
        "m": bus_at(events, "m", 2, middle),
    }
    for flag in ("pfd_en", "restart", "lock", "fail", "busy", "marker", "done"):
        columns[flag] = level_at(events[flag], middle)
    columns["error"] = bus_at(events, "error", 3, middle)
    if vp is not None:
        columns["vp_mv"] = np.interp(reference, vp["time"], vp["v(vp)"]) * 1e3
    return reference, errors, columns


def write_history(path, reference, errors, columns):
    """One row a reference edge: time, phase error and codes, NaN where unknown."""
    names = list(columns)
    lines = ["time_us phase_error_ps " + " ".join(names)]
    for index, edge in enumerate(reference):
        error = "nan" if math.isnan(errors[index]) else f"{errors[index] * 1e12:.2f}"
        codes = " ".join("nan" if math.isnan(columns[name][index]) else f"{columns[name][index]:.1f}"
                         if name == "vp_mv" else f"{columns[name][index]:.0f}" for name in names)
        lines.append(f"{edge * 1e6:.6f} {error} {codes}")
    Path(path).write_text("\n".join(lines) + "\n")


def plot_history(path, title, reference, errors, columns):
    """Phase error, vp, band and fine code against time, with the lock and fail flags' rises marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    panels = [("phase error (ps)", errors * 1e12), ("vp (mV)", columns.get("vp_mv")), ("band", columns["band"]),
              ("fine code", columns["fine"])]
    panels = [(label, values) for label, values in panels if values is not None]
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(8, 2.2 * len(panels)))
    time = reference * 1e6
    for axis, (label, values) in zip(axes, panels):
        if label.startswith("phase"):
            axis.plot(time, values, ".", markersize=2)
            axis.set_ylim(-200, 200)
        else:
            axis.step(time, values, where="post")
        axis.set_ylabel(label)
        for flag, colour in (("lock", "tab:green"), ("fail", "tab:red")):
            for rise in time[np.nonzero(np.diff(np.nan_to_num(columns[flag]), prepend=0) > 0)[0]]:
                axis.axvline(rise, color=colour, linewidth=0.8, label=f"{flag} rises")
        axis.grid(True, alpha=0.3)
    handles, labels = axes[0].get_legend_handles_labels()
    if handles:
        unique = dict(zip(labels, handles))
        axes[0].legend(unique.values(), unique.keys(), loc="upper right", fontsize=8)
    axes[0].set_title(title)
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def report(name, message):
    """Progress to the bench log."""
    print(f"model loop {name}: {message}", file=sys.stderr, flush=True)


def run(corner, tables, folder):
    """Cold starts at every ratio, the relock from stored codes and the unreachable target, at one corner.
    Returns the figures, and writes each run's history to the run folder."""
    folder = Path(folder).resolve()
    check_tables(tables)
    spiceinit = build(folder)
    figures, cpu = {}, {}

    # Start the cold starts at each ratio and the unreachable target, WORKERS at a time
    base = unreachable_shift(tables, corner.vdd)
    pool = ThreadPoolExecutor(WORKERS)
    started = {ratio: pool.submit(simulate, f"cold_n{ratio}",
                                  deck_values(corner, tables, folder, SCENARIO_COLD, ratio, COLD_STOP),
                                  tables, corner.name, folder, spiceinit) for ratio in RATIOS}
    started["unreachable"] = pool.submit(simulate, "unreachable",
                                         deck_values(corner, tables, folder, SCENARIO_COLD, 18, FAIL_STOP, shift_base=base),
                                         tables, corner.name, folder, spiceinit)
    pool.shutdown(wait=True)

    # Cold start at each ratio
    cold, windows = {}, {}
    for ratio in RATIOS:
        name = f"cold_n{ratio}"
        report(name, f"cold start at N = {ratio}, {COLD_STOP * 1e6:g} us")
        events, vp, cpu[name] = started[ratio].result()
        reference, errors, columns = history(events, vp)
        write_history(folder / name / f"{name}_history.txt", reference, errors, columns)
        if ratio == 16:
            plot_history(folder / f"cold_start_n16_{corner.name}.png", f"Cold start at N = 16, {corner.name}, model",
                         reference, errors, columns)
        cold[ratio], reason = cold_lock(events, reference, errors)
        if cold[ratio] is None:
            text = f"no lock that holds ({reason})"
        else:
            held = errors[reference >= rising_edges(events["busy"])[0] + cold[ratio]]
            windows[ratio] = float(np.max(window_errors(held))) * 1e12
            text = f"lock after {cold[ratio] * 1e6:.3f} us and held, worst window error after it {windows[ratio]:.2f} ps"
        report(name, f"{text}, band {columns['band'][-1]:.0f}, fine {columns['fine'][-1]:.0f}, cpu {cpu[name]:.0f} s")
        figures[f"cold_lock_n{ratio}_us"] = math.inf if cold[ratio] is None else cold[ratio] * 1e6
    worst_ratio, worst_time = worst(cold)
    figures["cold_lock_us"] = math.inf if worst_time is None else worst_time * 1e6
    if windows:
        figures["cold_window_ps"] = max(windows.values())
    figures["cold_worst_n"] = worst_ratio

    # Relock from stored codes with the ring moved
    name = "relock"
    shift = -RELOCK_MOVE_CODES * fine_lsb(tables["fine_hz"])
    report(name, f"N = 16, 14, then relock to 16 with the ring {shift * 100:+.3f}% ({RELOCK_MOVE_CODES} fine codes)")
    # Run until both cold starts of the scenario and the relock tail fit, from the lock times measured above
    stop = sum(COLD_STOP if cold[ratio] is None else cold[ratio] for ratio in (16, 14)) + RELOCK_GAP + RELOCK_TAIL
    events, vp, cpu[name] = simulate(name, deck_values(corner, tables, folder, SCENARIO_RELOCK, 16, stop,
                                                       shift_step=shift), tables, corner.name, folder, spiceinit)
    reference, errors, columns = history(events, vp)
    write_history(folder / name / f"{name}_history.txt", reference, errors, columns)
    settle, reason = relock_time(events, reference, errors)
    figures["relock_us"] = math.inf if settle is None else settle * 1e6
    if settle is not None:
        again = rising_edges(events["marker"])[0] + held_lock(events, rising_edges(events["marker"])[0], reference,
                                                               errors)[0]
        figures["relock_window_ps"] = float(np.max(window_errors(errors[reference >= again]))) * 1e12
    marks = rising_edges(events["marker"])
    stored = columns["fine"][(reference < marks[0]) & (columns["m"] == 2) & (columns["lock"] == 1)] if len(marks) \
        else []
    relocked = columns["fine"][-1]
    figures["relock_move_codes"] = float(relocked - stored[-1]) if len(stored) else math.nan
    text = f"no relock ({reason})" if settle is None else f"settled {settle * 1e6:.3f} us after the relock, {reason}"
    report(name, f"{text}, fine code {relocked:.0f} at the end, cpu {cpu[name]:.0f} s")

    # Target that no band reaches
    name = "unreachable"
    report(name, f"cold start at N = 18 with the ring table scaled by {1 + base:.3f}")
    events, vp, cpu[name] = started[name].result()
    reference, errors, columns = history(events, vp)
    write_history(folder / name / f"{name}_history.txt", reference, errors, columns)
    failed, reason = end_band_failure(events)
    ended = rising_edges(events["done"])
    code = bus_at(events, "error", 3, np.array([ended[0] + 1e-12])) if len(ended) else np.array([math.nan])
    figures["fail_flag"] = int(failed is not None and code[0] == ERROR_CALIBRATION)
    if failed is not None:
        figures["fail_us"] = failed * 1e6
    text = f"failed {failed * 1e6:.3f} us after the start ({reason})" if failed is not None else \
        f"no end-band failure ({reason})"
    report(name, f"{text}, driver error code {'none' if math.isnan(code[0]) else int(code[0])}, "
           f"cpu {cpu[name]:.0f} s")

    figures["loop_cpu_s"] = sum(cpu.values())
    for name, seconds in cpu.items():
        figures[f"{name}_cpu_s"] = seconds
    return figures


def load_tables(path):
    """Model tables from a JSON file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no model tables")
    try:
        tables = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(tables, dict):
        raise ModelError(f"{path}: the model tables are not a JSON object")
    return tables


def main():
    import argparse
    from types import SimpleNamespace

    parser = argparse.ArgumentParser(description="Run the model loop on a model_tables.json, outside signoff.")
    parser.add_argument("tables", type=Path, help="model_tables.json of one corner")
    parser.add_argument("folder", type=Path, help="run folder")
    parser.add_argument("--rscale", type=float, default=1.0, help="the corner's resistor scale")
    parser.add_argument("--cscale", type=float, default=1.0, help="the corner's capacitor scale")
    arguments = parser.parse_args()
    tables = load_tables(arguments.tables)
    for key in ("corner", "vdd"):
        if key not in tables:
            raise ModelError(f"{arguments.tables}: no {key}, so the corner is unknown")
    corner = SimpleNamespace(name=str(tables["corner"]), vdd=float(tables["vdd"]),
                             rscale=arguments.rscale, cscale=arguments.cscale)
    print(f"model loop at {corner.name} from {arguments.tables} ({tables.get('source', 'measured')})", flush=True)
    figures = run(corner, tables, arguments.folder)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
