"""Phase noise and jitter model"""

import math

import numpy as np

from slotune import loopmodel

BOLTZMANN = 1.380649e-23
LOWEST_HZ = 1e4
HIGHEST_HZ = 1e8
POINTS = 600
HARMONICS = 4

# Leave the sigma-delta and the decisions out of the sampler's phase error, because they are the loop's own
# quantization, which the sampler's nominal gain already stands for
RANDOM_SOURCES = ("ring", "resistor", "pump", "bias")

# A bang-bang decision is +1 or -1. With the uniform dither of one LSB step at its input, the part that follows
# the phase is 2/dither times it and carries a third of the decision's power, so two thirds are noise.
DECISION_NOISE = 2 / 3


class NoiseError(ValueError):
    """Measurements or spectra that the noise model can't use."""


def finite(name, values, positive=False):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} is empty or holds a value that is not finite")
    if positive and np.any(values <= 0):
        raise NoiseError(f"{name} holds a value that is not positive")
    return values


# Impulse sensitivity

def kick_shifts(pairs, kicks, period, settle):
    """Phase shift in radians that each kick gave, from pairs of crossing times (kicked ring, unkicked reference)
    of the same node and edge: the mean edge displacement in the window after each kick less that in the window
    before it. An earlier edge is a phase advance, which counts as positive."""
    kicks = finite("kick times", kicks)
    if np.any(np.diff(kicks) <= settle):
        raise NoiseError("the kicks must be in order and further apart than the settling wait")
    times, delays = [], []
    for kicked, reference in pairs:
        kicked, reference = finite("kicked crossings", kicked), finite("reference crossings", reference)
        count = min(len(kicked), len(reference))
        if abs(len(kicked) - len(reference)) > 1:
            raise NoiseError(f"{len(kicked)} kicked and {len(reference)} reference crossings do not pair up")
        shift = kicked[:count] - reference[:count]
        if np.any(np.abs(shift) > period / 4):
            raise NoiseError("a kicked crossing lies more than a quarter period from its reference")
        times.append(reference[:count])
        delays.append(shift)
    times, delays = np.concatenate(times), np.concatenate(delays)

    # Average the displacement between kicks
    edges = np.concatenate(([-math.inf], kicks, [math.inf]))
    means = []
    for k in range(len(kicks) + 1):
        start = edges[k] + (settle if k else 0)
        inside = (times >= start) & (times < edges[k + 1])
        if not np.any(inside):
            raise NoiseError(f"no crossing between {start:.4g} s and {edges[k + 1]:.4g} s")
        means.append(np.mean(delays[inside]))
    return -2 * math.pi / period * np.diff(means)


def kick_phases(kicks, rises, period):
    """Phase in cycles of each kick after the last rising crossing of its node before it."""
    kicks, rises = finite("kick times", kicks), finite("rising crossings", rises)
    index = np.searchsorted(rises, kicks, side="right") - 1
    if np.any(index < 0):
        raise NoiseError("a kick comes before the first rising crossing of its node")
    return np.mod((kicks - rises[index]) / period, 1.0)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients [a0, a1, b1, a2, b2, ...] of the periodic function a0 + sum(an cos 2 pi n x + bn sin 2 pi n x)
    that fits values at phases (cycles) by least squares."""
    phases, values = finite("phases", phases), finite("values", values)
    if len(phases) != len(values) or len(phases) < 2 * harmonics + 3:
        raise NoiseError(f"{len(values)} values at {len(phases)} phases are too few for {harmonics} harmonics")
    return np.linalg.lstsq(fourier_basis(phases, harmonics), values, rcond=None)[0]


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * n * phases), np.sin(2 * math.pi * n * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(np.asarray(phases, float), harmonics) @ coefficients


def isf_dc(coefficients):
    return float(coefficients[0])


def isf_rms(coefficients):
    return float(math.sqrt(coefficients[0] ** 2 + np.sum(np.asarray(coefficients[1:]) ** 2) / 2))


# Device noise

def split_spectrum(frequency, density):
    """White level (A^2/Hz) and flicker coefficient (A^2, the flicker part being that over f) of a noise current
    given as a density in A/sqrt(Hz), by least squares in relative error."""
    frequency = finite("frequencies", frequency, positive=True)
    power = finite("noise densities", density) ** 2
    if len(frequency) != len(power) or len(frequency) < 3:
        raise NoiseError("a noise spectrum needs three or more frequencies and as many densities")
    if not np.all(power > 0):
        raise NoiseError("a noise density is zero")
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def cycle_source(isf, white, flicker):
    """White and flicker terms of one noise source whose level changes over the cycle, from the ISF (rad/C), the
    white level (A^2/Hz) and the flicker coefficient (A^2) at points spread evenly over one cycle. White noise
    mixes down from every harmonic, so its term is the mean of ISF^2 times the level. Flicker noise is slow, so
    only the mean of the ISF times its modulated amplitude reaches the phase."""
    isf, white, flicker = finite("ISF", isf), finite("white levels", white), finite("flicker coefficients", flicker)
    if not len(isf) == len(white) == len(flicker):
        raise NoiseError("the ISF, white and flicker points differ in number")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a noise level is negative")
    return float(np.mean(isf ** 2 * white)), float(np.mean(isf * np.sqrt(flicker)) ** 2)


def free_running(frequency, white_term, flicker_term):
    """Free-running phase noise S_phi (rad^2/Hz, one-sided) of an oscillator whose phase moves at ISF times the
    noise current: the white term (rad^2/s) over (2 pi f)^2 and the flicker term over f (2 pi f)^2."""
    frequency = finite("frequencies", frequency, positive=True)
    return (white_term + flicker_term / frequency) / (2 * math.pi * frequency) ** 2


def duty_weighted(white, flicker, duty):
    """Levels of a noise current that flows only for a share duty of each reference cycle: white noise keeps
    duty of its power, and flicker noise, slow against the cycle, keeps duty of its amplitude."""
    if not 0 < duty <= 1:
        raise NoiseError(f"a duty is a share of the cycle, not {duty!r}")
    return white * duty, flicker * duty ** 2


def resistor_current(resistance, kelvin):
    """Thermal noise current of a resistor (A^2/Hz)."""
    return 4 * BOLTZMANN * kelvin / resistance


# Transfers

def highpass(loop, frequency):
    """Output phase for each unit of phase that arises in the oscillator, 1/(1 + G)."""
    return 1 / (1 + loopmodel.open_loop(loop, frequency))


def integral_lowpass(loop, frequency):
    """Output phase for each unit of phase error that enters with the sampler's decisions, G_I/(1 + G)."""
    return loopmodel.open_loop(loop, frequency, ("integral",)) / (1 + loopmodel.open_loop(loop, frequency))


def reference_lowpass(loop, frequency):
    """Output phase for each unit of reference phase, G/(1 + G), in seconds of edge time."""
    return loopmodel.closed_loop(loop, frequency)


def vp_phase(loop, frequency):
    """Free-running output phase (rad) for each ampere of noise current into vp: the current on R parallel to Cp
    moves the frequency by Kv for each volt, and phase is the integral of frequency."""
    frequency = finite("frequencies", frequency, positive=True)
    impedance = loop.r / (1 + 2j * math.pi * frequency * loop.r * loop.cp)
    return loop.kv * impedance / (1j * frequency)


def sigma_delta_phase(loop, frequency):
    """Free-running output phase noise (rad^2/Hz) of the first-order sigma-delta on the fine LSB. Its error is
    shaped by 1 - 1/z and the phase integrates the held frequency, so the edge time carries the white quantizing
    error of one dither step, dither^2/12 each reference cycle, interpolated linearly between cycles."""
    frequency = finite("frequencies", frequency, positive=True)
    output_hz = loop.ratio / loop.period
    shape = np.sinc(frequency * loop.period) ** 4
    return (2 * math.pi * output_hz) ** 2 * loopmodel.dither_s(loop) ** 2 / 12 * 2 * loop.period * shape


def sampler_phase(loop, frequency):
    """Output phase noise (rad^2/Hz) from the sampler's decision noise, referred to its input through its gain at
    the dither and passed by the integral path."""
    frequency = finite("frequencies", frequency, positive=True)
    output_hz = loop.ratio / loop.period
    referred = DECISION_NOISE / loopmodel.sampler_gain(loop) ** 2 * 2 * loop.period
    return (2 * math.pi * output_hz) ** 2 * referred * np.abs(integral_lowpass(loop, frequency)) ** 2


# Integration

def band(lowest=LOWEST_HZ, highest=HIGHEST_HZ, points=POINTS):
    return np.geomspace(lowest, highest, points)


def jitter_s(frequency, phase_noise, output_hz):
    """Rms jitter (s) of a one-sided phase noise S_phi (rad^2/Hz) integrated over the frequencies given."""
    frequency, phase_noise = finite("frequencies", frequency, positive=True), finite("phase noise", phase_noise)
    if len(frequency) != len(phase_noise) or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("integration needs two or more rising frequencies and as many noise levels")
    if np.any(phase_noise < 0):
        raise NoiseError("a phase noise level is negative")
    return math.sqrt(np.trapezoid(phase_noise, frequency)) / (2 * math.pi * output_hz)


def sampler_sigma_s(frequency, phase_noise, output_hz, sources=RANDOM_SOURCES):
    """Rms phase error (s) between the reference and feedback edges from the output phase noise of each random
    source, the reference being clean."""
    missing = [name for name in sources if name not in phase_noise]
    if missing:
        raise NoiseError(f"no phase noise of {', '.join(missing)}")
    return total_s(jitter_s(frequency, phase_noise[name], output_hz) for name in sources)


def ssb_dbc(phase_noise):
    """Single-sideband phase noise L(f) in dBc/Hz of a one-sided S_phi."""
    return 10 * np.log10(np.asarray(phase_noise, float) / 2)


def total_s(parts):
    """Rms sum of uncorrelated jitters."""
    parts = finite("jitters", list(parts))
    if np.any(parts < 0):
        raise NoiseError("a jitter is negative")
    return float(math.sqrt(np.sum(parts ** 2)))

