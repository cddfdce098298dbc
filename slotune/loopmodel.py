"""Loop model"""

import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

REFERENCE_PERIOD = 4e-9
RATIOS = (12, 14, 16, 18)
FRACTION_BITS = 10
TRACKING_GEAR = 10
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

GAIN_POINTS = 5

# Keep a fifth of each allowance at the tracking gear over the whole gain range, because the sampler's noise
# is estimated at N = 16 alone and applied to every ratio
GEAR_MARGIN = 0.2


class ModelError(ValueError):
    """Loop parameters or tables that the model can't use."""


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


@dataclass(frozen=True)
class Loop:
    """One ratio's loop: pump current (A), filter Thevenin resistance (ohm) and total capacitance on vp (F),
    oscillator gain (Hz/V), fine LSB as a share of the output frequency, the accumulator gear, and the sampler's
    gain (mean decision for each second of phase error) where it is not the dither's."""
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
    gain: float = None

    def __post_init__(self):
        for name in ("ratio", "icp", "r", "cp", "kv", "lsb", "period") + (() if self.gain is None else ("gain",)):
            value = getattr(self, name)
            if not positive(value):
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


def nominal_gain(loop):
    """Mean decision for each second of phase error, with the dither's phase taken as uniform."""
    return 2 / dither_s(loop)


def noise_gain(sigma):
    """Mean decision for each second of phase error, with Gaussian phase noise of rms sigma (s) at the
    sampler and no dither."""
    if not positive(sigma):
        raise ModelError(f"the sampler's rms phase error must be a positive number, not {sigma!r}")
    return math.sqrt(2 / math.pi) / sigma


def gain_range(loop, sigma):
    """Lowest and highest sampler gain: the dither's and the noise's, in either order."""
    ends = nominal_gain(loop), noise_gain(sigma)
    return min(ends), max(ends)


def sampler_gain(loop):
    """The loop's own sampler gain where it has one, else the dither's."""
    return nominal_gain(loop) if loop.gain is None else loop.gain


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


def levels_db(loop, paths=("proportional", "integral")):
    """Closed-loop response in dB over the sweep, once the poles are checked inside the unit circle."""
    if np.any(np.abs(poles(loop, paths)) >= 1):
        raise ModelError(f"the loop at N = {loop.ratio:g} is unstable")
    frequency = sweep(loop)
    return frequency, 20 * np.log10(np.abs(closed_loop(loop, frequency, paths)))


def crossing_hz(loop, frequency, level):
    """First frequency above the peak at which the response falls 3 dB below its value at DC."""
    top = int(np.argmax(level))
    below = np.nonzero(level[top:] < -3)[0]
    if not len(below):
        raise ModelError(f"the response at N = {loop.ratio:g} stays within 3 dB up to half the reference")
    k = top + below[0]
    share = (-3 - level[k - 1]) / (level[k] - level[k - 1])
    return float(np.exp(np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1])))


def bandwidth_hz(loop, paths=("proportional", "integral")):
    return crossing_hz(loop, *levels_db(loop, paths))


def peaking_db(loop, paths=("proportional", "integral")):
    return max(0.0, float(np.max(levels_db(loop, paths)[1])))


def response(loop):
    """Bandwidth and peaking from one sweep."""
    frequency, level = levels_db(loop)
    return crossing_hz(loop, frequency, level), max(0.0, float(np.max(level)))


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


def sampler_sigma(tables):
    """The rms phase error at the sampler (s) that the jitter estimate wrote into the tables."""
    sigma = need(tables, "sampler_sigma_s")
    if not positive(sigma):
        raise ModelError(f"sampler_sigma_s must be a positive number, not {sigma!r}")
    return sigma


def gains(loop, sigma, points=GAIN_POINTS):
    """Sampler gains spread evenly in log over the gain range, both ends included."""
    low, high = gain_range(loop, sigma)
    return list(np.geomspace(low, high, points)) if high > low else [low]


def figures(loops, sigma, points=GAIN_POINTS):
    """Bandwidth and peaking of each ratio at each gain of the sampler's range, and the worst of each over the
    ratios and gains, with the ratio and gain that set it."""
    rows, cases = {}, []
    for ratio, entry in loops.items():
        row = {"band": entry["band"], "pump": entry["pump"], "fc_hz": crossover_hz(entry["loop"]),
               "gains": gains(entry["loop"], sigma, points), "bw_hz": [], "peaking_db": []}
        for gain in row["gains"]:
            bandwidth, peaking = response(replace(entry["loop"], gain=gain))
            row["bw_hz"].append(bandwidth)
            row["peaking_db"].append(peaking)
            cases.append((ratio, gain, bandwidth, peaking))
        rows[ratio] = row
    low = min(cases, key=lambda case: (case[2], case[0], case[1]))
    high = max(cases, key=lambda case: (case[2], -case[0], -case[1]))
    peak = max(cases, key=lambda case: (case[3], -case[0], -case[1]))
    return rows, {"bw_min_mhz": (low[2] / 1e6, low[0], low[1]), "bw_max_mhz": (high[2] / 1e6, high[0], high[1]),
                  "peaking_max_db": (peak[3], peak[0], peak[1])}


def margin(summary):
    """Least margin to the bandwidth and peaking limits, each as a share of its allowance: the bandwidth's
    in log frequency over the window from 7 to 21 MHz, and the peaking's over 2 dB. Negative when a limit is
    missed."""
    low, high = BANDWIDTH_LIMITS_HZ
    window = math.log(high / low)
    return min(math.log(summary["bw_min_mhz"][0] * 1e6 / low) / window,
               math.log(high / (summary["bw_max_mhz"][0] * 1e6)) / window,
               (PEAKING_LIMIT_DB - summary["peaking_max_db"][0]) / PEAKING_LIMIT_DB)


def choose_pump_map(corner_tables, gear=TRACKING_GEAR):
    """Offset and slope with the largest least margin over every corner's tables, every ratio and the ends of
    the sampler's gain range."""
    sigmas = [sampler_sigma(tables) for tables in corner_tables]
    best = None
    for offset in range(16):
        for slope in range(16):
            try:
                worst = min(margin(figures(ratio_loops(tables, offset, slope, gear), sigma, 2)[1])
                            for tables, sigma in zip(corner_tables, sigmas))
            except ModelError:
                continue
            if best is None or worst > best[0]:
                best = (worst, offset, slope)
    if best is None:
        raise ModelError("no pump map gives a stable loop at every corner and ratio")
    return best


def choose_gear(corner_tables, offset=PUMP_OFFSET, slope=PUMP_SLOPE):
    """The finest tracking gear whose least margin over every corner, ratio and gain is at least GEAR_MARGIN,
    with that margin."""
    sigmas = [sampler_sigma(tables) for tables in corner_tables]
    for gear in range(FRACTION_BITS, -1, -1):
        try:
            least = min(margin(figures(ratio_loops(tables, offset, slope, gear), sigma)[1])
                        for tables, sigma in zip(corner_tables, sigmas))
        except ModelError:
            continue
        if least >= GEAR_MARGIN:
            return gear, least
    raise ModelError(f"no gear up to {FRACTION_BITS} keeps {100 * GEAR_MARGIN:g}% of the bandwidth and peaking "
                     "allowances")


def main(arguments):
    """Choose the pump map and the tracking gear from model_tables.json files of several corners, each with
    the sampler's rms phase error, and print each corner's figures at the tracking gear and two coarser."""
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
    gear, least = choose_gear(corner_tables)
    print(f"tracking gear: F = {gear} (step 1/{2 ** gear} code), least margin {100 * least:.1f}% of its allowance "
          f"with the pump map offset {PUMP_OFFSET}, slope {PUMP_SLOPE}")
    for shown in range(max(0, gear - 2), gear + 1):
        for tables in corner_tables:
            sigma = sampler_sigma(tables)
            rows, _ = figures(ratio_loops(tables, gear=shown), sigma)
            for ratio, row in rows.items():
                print(f"  F = {shown} {tables.get('corner')} N = {ratio}: gain {row['gains'][0] * 1e-12:.3f} to "
                      f"{row['gains'][-1] * 1e-12:.3f} /ps, bandwidth {min(row['bw_hz']) / 1e6:.2f} to "
                      f"{max(row['bw_hz']) / 1e6:.2f} MHz, peaking {max(row['peaking_db']):.2f} dB")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ModelError, json.JSONDecodeError) as error:
        print(f"loopmodel: {error}", file=sys.stderr)
        sys.exit(1)
