"""Sampler gain in a cycle-by-cycle loop"""

import json
import math
import random
import sys
from pathlib import Path

from slotune import loopmodel

RATIO = 16
CENTRE_CODE = 32
CYCLES = 1 << 17
SETTLE_CYCLES = 4096

# Inject the sine at the reference near the loop's bandwidth, on a period of no whole number of cycles, so
# that it beats with no sigma-delta pattern
MODULATION_CYCLES = 29.3
AMPLITUDE_SHARE = 0.2

SIGMAS = (0.1e-12, 0.2e-12, 0.4e-12, 0.6e-12, 1.0e-12)
LOCK_POINTS = (0.01, 0.1, 0.2, 0.3, 0.4, 0.5)
SEED = 11


def report(text):
    sys.stderr.write(f"sampler_loop: {text}\n")
    sys.stderr.flush()


def step_units(loop, fraction_bits=loopmodel.FRACTION_BITS):
    """The accumulator's step at the loop's gear, in units of 2^-fraction_bits codes."""
    if loop.gear > fraction_bits:
        raise loopmodel.ModelError(f"gear {loop.gear} is finer than the accumulator's {fraction_bits} fraction bits")
    return 1 << (fraction_bits - loop.gear)


def accumulate(accumulator, remainder, decision, step, fraction_bits=loopmodel.FRACTION_BITS):
    """Accumulator and sigma-delta remainder (both in units of 2^-fraction_bits codes) after one decision,
    with the fine code that the remainder's carry gives."""
    mask = (1 << fraction_bits) - 1
    accumulator += step * decision
    remainder += accumulator & mask
    carry, remainder = remainder >> fraction_bits, remainder & mask
    return accumulator, remainder, (accumulator >> fraction_bits) + carry


def simulate(loop, sigma, lock_point, amplitude, cycles=CYCLES, settle=SETTLE_CYCLES, seed=SEED,
             modulation_cycles=MODULATION_CYCLES, fraction_bits=loopmodel.FRACTION_BITS):
    """Decisions and sampler phase errors (s, feedback late positive) of every cycle after the settling
    cycles, with the reference's edges moved by a sine of the given amplitude (s)."""
    if not 0 <= lock_point < 1:
        raise loopmodel.ModelError(f"the lock point is a share of one fine code, not {lock_point!r}")
    if not (sigma >= 0 and amplitude >= 0 and cycles >= 1 and settle >= 0):
        raise loopmodel.ModelError("sigma, amplitude and cycle counts must be numbers of at least 0")
    noise = random.Random(seed)
    period = loop.period
    decay = math.exp(-period / (loop.r * loop.cp))
    output_hz = loop.ratio / period
    proportional = loop.kv * loop.icp * loop.r * (1 - decay) / (period * output_hz)
    late = loop.decoder_delay
    one = 1 << fraction_bits
    step = step_units(loop, fraction_bits)
    target = CENTRE_CODE + lock_point
    omega = 2 * math.pi / modulation_cycles

    # Start on the target with the codes already written
    accumulator = round(target * one)
    remainder = 0
    codes = [accumulator >> fraction_bits] * (loop.registers + 2)
    phase = vp_share = 0.0
    decisions, errors = [], []
    for k in range(settle + cycles):
        error = phase - amplitude * math.sin(omega * k)

        # Add the noise at the decision alone, new each cycle, so that without dither the gain is exactly
        # sqrt(2/pi)/sigma
        decision = 1 if error + noise.gauss(0.0, sigma) > 0 else -1
        if k >= settle:
            decisions.append(decision)
            errors.append(error)

        # Move the accumulator and carry its fraction into the fine code
        accumulator, remainder, code = accumulate(accumulator, remainder, decision, step, fraction_bits)
        codes.append(code)
        codes.pop(0)

        # Run the ring for one cycle on the written code and the pump's charge
        vp_share = decay * vp_share + proportional * error
        written = (1 - late) * codes[-1 - loop.registers] + late * codes[-2 - loop.registers]
        phase -= period * (loop.lsb * (written - target) + vp_share)
    return decisions, errors


def component(values, modulation_cycles=MODULATION_CYCLES):
    """Complex amplitude of the sine of the modulation's period in a sequence."""
    omega = 2 * math.pi / modulation_cycles
    total = sum(value * complex(math.cos(omega * k), -math.sin(omega * k)) for k, value in enumerate(values))
    return 2 * total / len(values)


def effective_gain(decisions, errors, modulation_cycles=MODULATION_CYCLES):
    """Mean decision for each second of phase error at the modulation's frequency, and the phase of the ratio
    in degrees, which is near zero for a sampler without memory."""
    if len(decisions) != len(errors) or len(errors) < 4 * modulation_cycles:
        raise loopmodel.ModelError(f"{len(decisions)} decisions and {len(errors)} errors are too few or unequal")
    seen = component(errors, modulation_cycles)
    if abs(seen) == 0:
        raise loopmodel.ModelError("the sampler saw none of the injected sine")
    ratio = component(decisions, modulation_cycles) / seen
    return abs(ratio), math.degrees(math.atan2(ratio.imag, ratio.real))


def measure(loop, sigma, lock_point, cycles=CYCLES, seed=SEED):
    """Effective gain of the sampler at one noise level and lock point, with a sine of a share of the larger of
    the noise and the dither."""
    amplitude = AMPLITUDE_SHARE * max(sigma, loopmodel.dither_s(loop) / math.sqrt(12))
    decisions, errors = simulate(loop, sigma, lock_point, amplitude, cycles, seed=seed)
    return effective_gain(decisions, errors)


def main(arguments):
    """Measure the sampler's effective gain at N = 16 from a model_tables.json file, at each noise level and
    lock point, against the dither's and the noise's gains."""
    if len(arguments) != 1:
        raise loopmodel.ModelError("give a model_tables.json")
    path = Path(arguments[0])
    if not path.is_file():
        raise loopmodel.ModelError(f"{path}: no such file")
    tables = json.loads(path.read_text())
    loop = loopmodel.ratio_loops(tables)[RATIO]["loop"]
    nominal = loopmodel.nominal_gain(loop)
    report(f"{tables.get('corner')} N = {RATIO}: LSB {loop.lsb * 1e6:.1f} ppm, "
           f"dither {loopmodel.dither_s(loop) * 1e12:.3f} ps, gear {loop.gear}, {CYCLES} cycles a point after "
           f"{SETTLE_CYCLES}, seed {SEED}")
    print(f"nominal gain 2/(LSB T) = {nominal * 1e-12:.3f} /ps")
    for sigma in SIGMAS:
        found = []
        for lock_point in LOCK_POINTS:
            gain, angle = measure(loop, sigma, lock_point)
            found.append(gain)
            report(f"sigma {sigma * 1e12:.2f} ps, lock point {lock_point:.2f} code: {gain * 1e-12:.3f} /ps, "
                   f"phase {angle:+.1f} degrees")
        print(f"sigma {sigma * 1e12:.2f} ps: gain {min(found) * 1e-12:.3f} to {max(found) * 1e-12:.3f} /ps, "
              f"sqrt(2/pi)/sigma = {loopmodel.noise_gain(sigma) * 1e-12:.3f} /ps, "
              + ", ".join(f"{point:g}: {gain * 1e-12:.3f}" for point, gain in zip(LOCK_POINTS, found)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (loopmodel.ModelError, json.JSONDecodeError) as error:
        print(f"sampler_loop: {error}", file=sys.stderr)
        sys.exit(1)
