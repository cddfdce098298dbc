"""Loop model"""

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REFERENCE_PERIOD = 4e-9
RATIOS = (12, 14, 16, 18)
FRACTION_BITS = 8
TRACKING_GEAR = 8
FINE_TOP = 63

# The early decision is retimed on the falling edge and read by the accumulator on the next rising edge,
# and the decoder latches the new code after the falling edge that follows
REGISTER_CYCLES = 1
DECODER_DELAY = 0.5

# Pump map of the controller: pump = clamp(offset + ((slope * band) >> 5), 4, 15)
PUMP_OFFSET = 5
PUMP_SLOPE = 1
PUMP_LOWEST, PUMP_HIGHEST = 4, 15

BANDWIDTH_LIMITS_HZ = (7e6, 21e6)
PEAKING_LIMIT_DB = 2.0
SWEEP_POINTS = 4000
LOWEST_HZ = 1e4


class ModelError(ValueError):
    """Loop parameters or tables that the model can't use."""


@dataclass(frozen=True)
class Loop:
    """One ratio's loop: pump current (A), filter Thevenin resistance (ohm) and total capacitance on vp (F),
    oscillator gain (Hz/V), fine LSB as a share of the output frequency, and the accumulator gear."""
    ratio: float
    icp: float
    r: float
    cp: float
    kv: float
    lsb: float
    gear: int = TRACKING_GEAR
    period: float = REFERENCE_PERIOD
    registers: int = REGISTER_CYCLES
    decoder_delay: float = DECODER_DELAY

    def __post_init__(self):
        for name in ("ratio", "icp", "r", "cp", "kv", "lsb", "period"):
            value = getattr(self, name)
            if value is None or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be a positive number, not {value!r}")
        if not isinstance(self.gear, int) or self.gear < 0:
            raise ModelError(f"gear must be a whole number of at least 0, not {self.gear!r}")
        if not isinstance(self.registers, int) or self.registers < 0:
            raise ModelError(f"registers must be a whole number of at least 0, not {self.registers!r}")
        if not 0 <= self.decoder_delay < 1:
            raise ModelError(f"the decoder delay is a share of a cycle, not {self.decoder_delay!r}")


# Proportional path

def crossover_hz(loop):
    """Unity-gain frequency of the proportional path alone: f_c = Icp R Kv / (2 pi N)."""
    return loop.icp * loop.r * loop.kv / (2 * math.pi * loop.ratio)


def pole_hz(loop):
    return 1 / (2 * math.pi * loop.r * loop.cp)


def proportional(loop, z):
    """Mean frequency change over a reference cycle for each second of phase error, from the charge
    Icp times the error put on R parallel to Cp at the cycle's start."""
    decay = math.exp(-loop.period / (loop.r * loop.cp))
    return loop.kv * loop.icp * loop.r * (1 - decay) / loop.period / (1 - decay / z)


# Integral path

def dither_s(loop):
    """Peak-to-peak phase that the sigma-delta's LSB toggle gives the sampler in a noiseless run."""
    return loop.lsb * loop.period


def sampler_gain(loop):
    """Mean decision for each second of phase error, with the dither's phase taken as uniform."""
    return 2 / dither_s(loop)


def gear_step(loop):
    """Fine codes that one decision moves the accumulator."""
    return 2.0 ** (FRACTION_BITS - loop.gear) / 2 ** FRACTION_BITS


def integral_gain(loop):
    """Frequency change per reference cycle for each second of phase error (Hz/s)."""
    return loop.lsb * loop.ratio / loop.period * gear_step(loop) * sampler_gain(loop)


def integral(loop, z):
    """Mean frequency change over a reference cycle for each second of phase error, with the code updated
    registers plus the decoder's share of a cycle after its decision."""
    late = loop.decoder_delay
    return integral_gain(loop) * z ** -loop.registers * (late / z + 1 - late) / (1 - 1 / z)


# Loop response

def open_loop(loop, frequency, paths=("proportional", "integral")):
    """Loop gain at each frequency: the feedback edge moves by the period times the mean frequency change
    as a share of the output frequency, once a cycle."""
    z = np.exp(2j * np.pi * np.asarray(frequency, float) * loop.period)
    gain = np.zeros_like(z)
    if "proportional" in paths:
        gain = gain + proportional(loop, z)
    if "integral" in paths:
        gain = gain + integral(loop, z)
    output_hz = loop.ratio / loop.period
    return loop.period / output_hz * gain / (z - 1)


def closed_loop(loop, frequency, paths=("proportional", "integral")):
    """Output phase for each unit of reference phase."""
    gain = open_loop(loop, frequency, paths)
    return gain / (1 + gain)


def poles(loop, paths=("proportional", "integral")):
    """Closed-loop poles in z, from the characteristic polynomial of the cycle-to-cycle loop."""
    decay = math.exp(-loop.period / (loop.r * loop.cp))
    scale = loop.period ** 2 / loop.ratio
    late = loop.decoder_delay
    strength = loop.kv * loop.icp * loop.r * (1 - decay) / loop.period
    shift = np.poly1d([1] + [0] * loop.registers)
    cycle, filter_pole = np.poly1d([1, -1]), np.poly1d([1, -decay])
    if "integral" not in paths:
        return np.roots((cycle * filter_pole + scale * strength * np.poly1d([1, 0])).coeffs)
    polynomial = cycle ** 2 * filter_pole * shift
    polynomial = polynomial + scale * integral_gain(loop) * np.poly1d([1 - late, late]) * filter_pole
    if "proportional" in paths:
        polynomial = polynomial + scale * strength * cycle * np.poly1d([1, 0]) * shift
    return np.roots(polynomial.coeffs)


def sweep(loop):
    return np.geomspace(LOWEST_HZ, 0.5 / loop.period, SWEEP_POINTS)


def bandwidth_hz(loop, paths=("proportional", "integral")):
    """First frequency above the peak at which the closed-loop response falls 3 dB below its value at DC."""
    if np.any(np.abs(poles(loop, paths)) >= 1):
        raise ModelError(f"the loop at N = {loop.ratio:g} is unstable")
    frequency = sweep(loop)
    level = 20 * np.log10(np.abs(closed_loop(loop, frequency, paths)))
    top = int(np.argmax(level))
    below = np.nonzero(level[top:] < -3)[0]
    if not len(below):
        raise ModelError(f"the response at N = {loop.ratio:g} stays within 3 dB up to half the reference")
    k = top + below[0]
    share = (-3 - level[k - 1]) / (level[k] - level[k - 1])
    return float(np.exp(np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1])))


def peaking_db(loop, paths=("proportional", "integral")):
    if np.any(np.abs(poles(loop, paths)) >= 1):
        raise ModelError(f"the loop at N = {loop.ratio:g} is unstable")
    level = 20 * np.log10(np.abs(closed_loop(loop, sweep(loop), paths)))
    return max(0.0, float(np.max(level)))


# Loops from the model bench's tables

def pump_code(band, offset=PUMP_OFFSET, slope=PUMP_SLOPE):
    """The controller's pump code for a band."""
    if not 0 <= band <= 255 or not 0 <= offset <= 15 or not 0 <= slope <= 15:
        raise ModelError(f"band {band}, offset {offset} or slope {slope} is outside its register field")
    return min(PUMP_HIGHEST, max(PUMP_LOWEST, offset + ((slope * band) >> 5)))


def need(tables, key):
    if key not in tables:
        raise ModelError(f"the tables have no {key}")
    return tables[key]


def ratio_loops(tables, offset=PUMP_OFFSET, slope=PUMP_SLOPE, gear=TRACKING_GEAR):
    """The loop at each ratio, at the band where its search ends and the pump code that the map gives it."""
    icp = need(tables, "icp_a")
    if len(icp) != 16:
        raise ModelError(f"icp_a holds {len(icp)} currents, not 16")
    searches, kv_by_band, band_hz = need(tables, "search"), need(tables, "kv_by_band_hz_per_v"), need(tables, "band_hz")
    loops = {}
    for ratio in RATIOS:
        if str(ratio) not in searches:
            raise ModelError(f"the tables have no search for N = {ratio}")
        band = int(searches[str(ratio)]["band"])
        if str(band) not in kv_by_band or str(band) not in band_hz:
            raise ModelError(f"band {band} of N = {ratio} has no measured Kv or fine span")
        fast, slow = band_hz[str(band)]
        code = pump_code(band, offset, slope)
        loops[ratio] = {"band": band, "pump": code, "loop": Loop(
            ratio=ratio, icp=icp[code], r=need(tables, "r_ohm"), cp=need(tables, "cp_f"), kv=kv_by_band[str(band)],
            lsb=(fast - slow) / FINE_TOP / (ratio / REFERENCE_PERIOD), gear=gear)}
    return loops


def figures(loops):
    """Bandwidth and peaking of each ratio, and the worst of each over the ratios with the ratio that sets it."""
    rows = {ratio: {"band": entry["band"], "pump": entry["pump"], "fc_hz": crossover_hz(entry["loop"]),
                    "bw_hz": bandwidth_hz(entry["loop"]), "peaking_db": peaking_db(entry["loop"])}
            for ratio, entry in loops.items()}
    low = min(rows, key=lambda ratio: (rows[ratio]["bw_hz"], ratio))
    high = max(rows, key=lambda ratio: (rows[ratio]["bw_hz"], -ratio))
    peak = max(rows, key=lambda ratio: (rows[ratio]["peaking_db"], -ratio))
    return rows, {"bw_min_mhz": (rows[low]["bw_hz"] / 1e6, low), "bw_max_mhz": (rows[high]["bw_hz"] / 1e6, high),
                  "peaking_max_db": (rows[peak]["peaking_db"], peak)}


def margin(summary):
    """Least margin to the bandwidth and peaking limits, each as a share of its allowance: the bandwidth's
    in log frequency over the window from 7 to 21 MHz, and the peaking's over 2 dB. Negative when a limit is
    missed."""
    low, high = BANDWIDTH_LIMITS_HZ
    window = math.log(high / low)
    return min(math.log(summary["bw_min_mhz"][0] * 1e6 / low) / window,
               math.log(high / (summary["bw_max_mhz"][0] * 1e6)) / window,
               (PEAKING_LIMIT_DB - summary["peaking_max_db"][0]) / PEAKING_LIMIT_DB)


def choose_pump_map(corner_tables):
    """Offset and slope with the largest least margin over every corner's tables and every ratio."""
    best = None
    for offset in range(16):
        for slope in range(16):
            try:
                worst = min(margin(figures(ratio_loops(tables, offset, slope))[1]) for tables in corner_tables)
            except ModelError:
                continue
            if best is None or worst > best[0]:
                best = (worst, offset, slope)
    if best is None:
        raise ModelError("no pump map gives a stable loop at every corner and ratio")
    return best


def main(arguments):
    """Choose the pump map from model_tables.json files of several corners, and print each corner's figures."""
    if not arguments:
        raise ModelError("give the model_tables.json of each corner")
    corner_tables = []
    for name in arguments:
        path = Path(name)
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
        corner_tables.append(json.loads(path.read_text()))
        print(f"loopmodel: read {path} ({corner_tables[-1].get('corner', 'no corner')})", file=sys.stderr)
    worst, offset, slope = choose_pump_map(corner_tables)
    print(f"pump map: offset {offset}, slope {slope}, least margin {100 * worst:.1f}% of its allowance")
    for tables in corner_tables:
        rows, summary = figures(ratio_loops(tables, offset, slope))
        for ratio, row in rows.items():
            print(f"  {tables.get('corner')} N = {ratio}: band {row['band']}, pump {row['pump']}, "
                  f"f_c {row['fc_hz'] / 1e6:.2f} MHz, bandwidth {row['bw_hz'] / 1e6:.2f} MHz, "
                  f"peaking {row['peaking_db']:.2f} dB")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ModelError, json.JSONDecodeError) as error:
        print(f"loopmodel: {error}", file=sys.stderr)
        sys.exit(1)
