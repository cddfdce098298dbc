#!/usr/bin/env python3
"""Ring tables of the logic bench from the model bench's measurements"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from slotune import model_loop  # noqa: E402

BANDS = 256
CODES = 64
STEP_HIGH = 60
STEP_LOW = 3
CORNERS = ("tt", "ss", "ff")
RATIOS = 4
NUMBERS = ["vdd", "vp0_v", "r_ohm", "cp_f", "pfd_offset_s", "sampler_offset_s"]


class TableError(ValueError):
    """A model_tables.json that can't give the ring's tables."""


def number(data, name):
    value = data.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{name} is missing or not a number: {value!r}")
    return float(value)


def frequencies(values, name, count):
    if not isinstance(values, list) or len(values) != count:
        raise TableError(f"{name} must hold {count} frequencies")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 1e8 < value < 1e11:
            raise TableError(f"{name} holds {value!r}, which is not a ring frequency in Hz")
    return [float(value) for value in values]


def band_periods(data):
    """Periods at fine 0 and 63 of every band, interpolated linearly in band between measured bands."""
    table = data.get("band_hz")
    if not isinstance(table, dict) or not table:
        raise TableError("band_hz is missing")
    measured = {}
    for key, pair in table.items():
        try:
            band = int(key)
        except ValueError:
            raise TableError(f"band_hz has the key {key!r}, which is not a band code") from None
        if not 0 <= band < BANDS:
            raise TableError(f"band_hz has band {band}, outside 0 to {BANDS - 1}")
        fast, slow = frequencies(pair, f"band_hz[{key}]", 2)
        if slow >= fast:
            raise TableError(f"band {band} is not slower at fine 63 ({slow:.4g} Hz) than at fine 0 ({fast:.4g} Hz)")
        measured[band] = (1 / fast, 1 / slow)

    # Require both end bands, which the end-band cases depend on
    for end in (0, BANDS - 1):
        if end not in measured:
            raise TableError(f"band_hz lacks band {end}")

    known = sorted(measured)
    periods = []
    for band in range(BANDS):
        upper = next(b for b in known if b >= band)
        lower = max(b for b in known if b <= band)
        if upper == lower:
            periods.append(measured[band])
            continue
        weight = (band - lower) / (upper - lower)
        periods.append(tuple((1 - weight) * measured[lower][i] + weight * measured[upper][i] for i in range(2)))
    return periods


def fine_shares(data):
    """Share of the fine span at each code, from the fine table's periods."""
    fine = frequencies(data.get("fine_hz"), "fine_hz", CODES)
    periods = [1 / f for f in fine]
    span = periods[-1] - periods[0]
    if span <= 0:
        raise TableError("fine_hz is not slower at code 63 than at code 0")
    return [(p - periods[0]) / span for p in periods], fine


def landing_code(periods, shares, band, period):
    """Fractional fine code at which a band runs at the given period, linear in period between codes."""
    fast, slow = periods[band]
    codes = [fast + (slow - fast) * share for share in shares]
    for code in range(CODES - 1):
        if codes[code] <= period <= codes[code + 1]:
            return code + (period - codes[code]) / (codes[code + 1] - codes[code])
    raise TableError(f"band {band} does not reach a period of {period * 1e12:.3f} ps within its fine range")


def band_step_codes(periods, shares, band):
    """Fine codes that a band step moves at the same frequency, up from fine 60 and down from fine 3.

    The sequencer steps the band up when the fine code reaches 60 and down when it reaches 3, and moves the
    fine code by GAIN's fine codes per band step, so these are the values that keep the ring's frequency.
    """
    if not 0 < band < BANDS - 1:
        raise TableError(f"band {band} has no band on either side")

    def period(code_band, code):
        fast, slow = periods[code_band]
        return fast + (slow - fast) * shares[code]

    up = STEP_HIGH - landing_code(periods, shares, band + 1, period(band, STEP_HIGH))
    down = landing_code(periods, shares, band - 1, period(band, STEP_LOW)) - STEP_LOW
    return up, down


def fine_step(periods, shares, band):
    """GAIN's fine codes per band step at a band: the mean of the steps up and down, rounded."""
    up, down = band_step_codes(periods, shares, band)
    return round((up + down) / 2)


def vp_tables(data):
    """The vp sweep, the ring's frequency over it as a share of that at vp_hold_v at each measured band, and
    the pump's up and dn currents over it at every code, as the model loop takes them."""
    try:
        model_loop.check_tables(data)
    except model_loop.ModelError as error:
        raise TableError(str(error)) from None
    sweep = np.array(data["vp_sweep_v"], float)
    hold = float(data["vp_hold_v"])
    bands, rows = model_loop.keyed(data["ring_vp_hz"])
    if len(bands) != RATIOS:
        raise TableError(f"ring_vp_hz holds {len(bands)} bands, not the {RATIOS} search ends")
    shares = [list(np.asarray(row, float) / np.interp(hold, sweep, row)) for row in rows]
    _, currents = model_loop.pump_shapes(sweep, data["vp0_v"], data["pump_vp_a"], data["icp_a"])
    return list(sweep), bands, shares, [list(row) for row in currents["up"]], [list(row) for row in currents["dn"]]


def build(data):
    """Every table and constant of one corner, as (name, value) pairs in writing order."""
    if not isinstance(data, dict):
        raise TableError("model_tables.json must hold a JSON object")
    periods = band_periods(data)
    shares, _ = fine_shares(data)
    values = {name: number(data, name) for name in NUMBERS}
    fine_band = data.get("fine_band")
    if isinstance(fine_band, bool) or not isinstance(fine_band, int) or not 0 < fine_band < BANDS - 1:
        raise TableError(f"fine_band is not a band code from 1 to {BANDS - 2}: {fine_band!r}")
    for name in ("r_ohm", "cp_f", "vdd"):
        if values[name] <= 0:
            raise TableError(f"{name} must be positive")
    sweep, vp_bands, vp_shares, pump_up, pump_dn = vp_tables(data)
    step = fine_step(periods, shares, fine_band)

    return [
        ("RING_FAST_HZ", [1 / p[0] for p in periods]),
        ("RING_SLOW_HZ", [1 / p[1] for p in periods]),
        ("RING_FINE_SHARE", shares),
        ("RING_FINE_BAND", fine_band),
        ("RING_FINE_STEP", step),
        ("RING_VP0_V", values["vp0_v"]),
        ("RING_VDD_V", values["vdd"]),
        ("VP_POINTS", len(sweep)),
        ("VP_SWEEP_V", sweep),
        ("RING_VP_BAND", vp_bands),
        ("RING_VP_SHARE", vp_shares),
        ("PUMP_UP_A", pump_up),
        ("PUMP_DN_A", pump_dn),
        ("FILTER_R_OHM", values["r_ohm"]),
        ("FILTER_CP_F", values["cp_f"]),
        ("PFD_OFFSET_S", values["pfd_offset_s"]),
        ("SAMPLER_OFFSET_S", values["sampler_offset_s"]),
    ]


def padded(value, length):
    """A list, or each row of a list of lists, lengthened to a common length by repeating its last value."""
    if value and isinstance(value[0], list):
        return [padded(row, length) for row in value]
    return list(value) + [value[-1]] * (length - len(value))


def combine(corners):
    """One table per name, indexed by corner first. The vp sweeps may differ in length, so every vp row is
    padded to the longest with its last value, and VP_POINTS gives each corner's own length."""
    names = [name for name, _ in corners[0]]
    tables = [dict(entries) for entries in corners]
    longest = max(table["VP_POINTS"] for table in tables)
    combined = []
    for name in names:
        values = [table[name] for table in tables]
        if name in ("VP_SWEEP_V", "RING_VP_SHARE", "PUMP_UP_A", "PUMP_DN_A"):
            values = [padded(value, longest) for value in values]
        combined.append((name, values))
    return combined


def literal(value, indent="  "):
    """A SystemVerilog array literal, with rows of numbers wrapped six to a line."""
    if not isinstance(value, list):
        return str(value) if isinstance(value, int) else f"{value:.9e}"
    if not isinstance(value[0], list):
        lines = [", ".join(literal(item) for item in value[i:i + 6]) for i in range(0, len(value), 6)]
        if len(lines) == 1:
            return "'{" + lines[0] + "}"
        return "'{\n" + ",\n".join(indent + "  " + line for line in lines) + "\n" + indent + "}"
    inner = ",\n".join(indent + "  " + literal(row, indent + "  ") for row in value)
    return "'{\n" + inner + "\n" + indent + "}"


def dimensions(value):
    sizes = []
    while isinstance(value, list):
        sizes.append(len(value))
        value = value[0]
    return sizes, value


def render(entries, sources):
    lines = [f"// Generated by tests/cases/make_ring_tables.py from {', '.join(sources)}; do not edit.",
             f"// Each table is indexed by corner first: {', '.join(f'{i} {name}' for i, name in enumerate(CORNERS))}.",
             ""]
    for name, value in entries:
        sizes, first = dimensions(value)
        kind = "int" if isinstance(first, int) else "real"
        shape = "".join(f"[{size}]" for size in sizes)
        lines.append(f"localparam {kind} {name} {shape} = {literal(value, '')};")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", type=Path, nargs=len(CORNERS),
                        help="model_tables.json of the model bench at " + ", ".join(CORNERS) + ", in that order")
    parser.add_argument("output", type=Path, help="SystemVerilog include to write")
    args = parser.parse_args(argv)

    corners = []
    sources = []
    for corner, path in zip(CORNERS, args.tables):
        print(f"ring tables: reading {path}")
        try:
            data = json.loads(path.read_text())
            if not isinstance(data, dict) or data.get("corner") != corner:
                raise TableError(f"the tables are of corner {data.get('corner') if isinstance(data, dict) else None!r}, "
                                 f"not {corner}")
            corners.append(build(data))
        except (OSError, json.JSONDecodeError, TableError) as error:
            print(f"ring tables: {path}: {error}", file=sys.stderr)
            return 1
        try:
            sources.append(str(path.resolve().relative_to(ROOT)))
        except ValueError:
            sources.append(str(path))
        step = dict(corners[-1])["RING_FINE_STEP"]
        up, down = band_step_codes(band_periods(data), fine_shares(data)[0], data["fine_band"])
        print(f"ring tables: corner {corner}, band {data['fine_band']} steps {up:.2f} codes up from fine {STEP_HIGH} "
              f"and {down:.2f} down from fine {STEP_LOW} (fine step {step} codes)")
    args.output.write_text(render(combine(corners), sources))
    print(f"ring tables: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
