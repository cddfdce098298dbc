#!/usr/bin/env python3
"""Detector bench"""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from slotune import loopmodel, model_loop, ringfit  # noqa: E402
from slotune.mismatch import vary  # noqa: E402
from slotune.ngspice import Corner, SimulationError, cpu_seconds, fill, run, wire_load_ff  # noqa: E402
from slotune.ring import start_file  # noqa: E402
from slotune.waves import MeasureError, crossings, phase_errors, read_table  # noqa: E402

DECK = ROOT / "benches" / "detector.sp"
STEP_LIMIT = ROOT / "benches" / "step_limit.va"

REFERENCE_PERIOD = 4e-9
RATIO = 16
OUTPUT_HZ = RATIO / REFERENCE_PERIOD

# Eight mismatch seeds, one worker a seed, two workers a corner unless SLOTUNE_DETECTOR_WORKERS says otherwise.
# Seed 0 is the netlist without offsets, for SLOTUNE_DETECTOR_SEEDS only.
SEEDS = tuple(range(1, 9))
SIGMA_V = 0.015
VARIED = ("pfd", "bias", "pump", "sampler")
DEFAULT_WORKERS = 2
CORNERS = ("tt", "ss", "ff")

# Run length in reference cycles: the acquisition's decisions, the settling, then the measured cycles. In lock
# the phase error repeats every 4 cycles, so 4 measured cycles hold whole periods of it.
FIRST_EDGE = 2e-9
ENABLE_LEAD = 1e-9
SETTLE_CYCLES = 3
MEASURED_CYCLES = 4
LAST_READ = 0.8

# Phase that each of the first decisions moves the feedback edge. Every later one moves it by the fitted fine
# LSB over a reference period, the integral path's dither in lock.
ACQUIRE_STEPS = (8e-12, 4e-12)

# Feedback source's delay, which starts the feedback edge a few ps after ref_clk, near the sampler's zero
FEEDBACK_ALIGN = 10e-12

# Steps of at most WINDOW_STEP in windows around every reference edge and around the supply's and the enable's
# rise, of at most SETTLE_STEP for 750 ps after each rising window, of at most LATCH_STEP while the sampler's
# latch regenerates, and of at most MAX_STEP elsewhere. At tt two of three seeds stopped with a time step too
# small at ref_in just after a rising edge with 4 ps steps and ran with 2 ps, and at ff the settling run's PFD
# needs 2 ps. At ss with 20 ps steps right after the rising window most seeds stopped. A latch that samples within
# a picosecond of its zero can stay between the rails for most of a period (800 ps at tt), and a run that steps
# through its late decision at 10 or 20 ps stops with a time step too small, so both latch nodes away from the
# rails hold LATCH_STEP. The rising window ends 300 ps after the edge: at ss one seed stopped at ref_in 261 ps
# after the edge, where the PFD's reset ends, when the step grew from 4 to 10 ps at 250 ps. A crossing run takes
# the finest window step: at ss and -40 C one seed of eight stopped at ref_in at 10.04 ns with 4 ps.
MAX_STEP = 20e-12
WINDOW_STEP = {"tt": 2e-12, "ss": 4e-12, "ff": 2e-12}
SETTLE_STEP = 10e-12
LATCH_STEP = 4e-12
RISE_WINDOW = (80e-12, 300e-12)
FALL_WINDOW = (40e-12, 120e-12)
SETTLE_WINDOW = 1e-9
SUPPLY_WINDOW = 100e-12
ENABLE_WINDOW = (150e-12, 200e-12)
WINDOW_EDGE = 1e-12
LATCH = ("xsampler.ld", "xsampler.lb")
LATCH_RAIL = 0.05

# Lock needs both decisions among the measured cycles
LEAST_SHARE = 0.1


def report(text):
    """Print a line of progress in one write, since runs report from several threads."""
    sys.stderr.write(f"detector: {text}\n")
    sys.stderr.flush()


def workers():
    text = os.environ.get("SLOTUNE_DETECTOR_WORKERS", str(DEFAULT_WORKERS))
    if not text.isdigit() or not 1 <= int(text) <= len(SEEDS):
        raise SimulationError(f"SLOTUNE_DETECTOR_WORKERS must be a whole number from 1 to {len(SEEDS)}, not {text!r}")
    return int(text)


def ps(seconds):
    return f"{seconds * 1e12:.1f}p"


# Deck

def window_source(inside, first_edge=FIRST_EDGE, period=REFERENCE_PERIOD):
    """The step limits: a source of 1 V in windows after the supply's rise, around the enable's rise and around
    every rising and falling reference edge, repeating every period, 0 V elsewhere, a source of 1 V from the end
    of each rising window to SETTLE_WINDOW after its edge, and a source that rises to 1 V while both of the
    sampler's latch nodes lie away from the rails."""
    enable = first_edge - ENABLE_LEAD
    start = first_edge - RISE_WINDOW[0]
    fall = first_edge + period / 2
    rise_end = first_edge + RISE_WINDOW[1]
    settle_end = first_edge + SETTLE_WINDOW
    points = [(0.0, 1.0), (SUPPLY_WINDOW, 1.0), (SUPPLY_WINDOW + WINDOW_EDGE, 0.0),
              (enable - ENABLE_WINDOW[0], 0.0), (enable - ENABLE_WINDOW[0] + WINDOW_EDGE, 1.0),
              (enable + ENABLE_WINDOW[1], 1.0), (enable + ENABLE_WINDOW[1] + WINDOW_EDGE, 0.0),
              (start - WINDOW_EDGE, 0.0), (start, 1.0), (rise_end, 1.0), (rise_end + WINDOW_EDGE, 0.0),
              (fall - FALL_WINDOW[0], 0.0), (fall - FALL_WINDOW[0] + WINDOW_EDGE, 1.0),
              (fall + FALL_WINDOW[1], 1.0), (fall + FALL_WINDOW[1] + WINDOW_EDGE, 0.0),
              (start + period - WINDOW_EDGE, 0.0), (start + period, 1.0)]
    settle = [(0.0, 0.0), (start, 0.0), (rise_end, 0.0), (rise_end + WINDOW_EDGE, 1.0), (settle_end, 1.0),
              (settle_end + WINDOW_EDGE, 0.0), (start + period, 0.0)]
    for wave in (points, settle):
        times = [time for time, _ in wave]
        if any(later <= earlier for earlier, later in zip(times, times[1:])) or start <= 0:
            raise ValueError("the step windows overlap")
    if not settle_end + WINDOW_EDGE < fall - FALL_WINDOW[0]:
        raise ValueError("the settling window reaches the falling edge's")
    pairs, settle_pairs = (" ".join(f"{ps(time)} {level:g}" for time, level in wave) for wave in (points, settle))

    # Raise the latch's source from 0 with a node at 5% of the supply from a rail to 1 at 10%
    low, high = (f"{name}(v({LATCH[0]}), v({LATCH[1]}))" for name in ("min", "max"))
    rail = f"({LATCH_RAIL:g}*vdd)"
    latch = f"min(1, max(0, {low}/{rail} - 1)) * min(1, max(0, {1 / LATCH_RAIL - 1:g} - {high}/{rail}))"
    return "\n".join([f"vwindow window 0 pwl({pairs}) r={ps(start)}", "nlimit window step_limit",
                      f".model step_limit step_limit inside={inside:g} outside={MAX_STEP:g}",
                      f"vsettle settle 0 pwl({settle_pairs}) r={ps(start)}", "nsettle settle settle_limit",
                      f".model settle_limit step_limit inside={SETTLE_STEP:g} outside={MAX_STEP:g}",
                      f"blatch latch 0 v={latch}", "nlatch latch latch_limit",
                      f".model latch_limit step_limit inside={LATCH_STEP:g} outside={MAX_STEP:g}"])


def dither_step(lsb, period=REFERENCE_PERIOD):
    """Phase that one decision moves the feedback edge in lock: one fine LSB, as a share of the frequency,
    held over a reference period."""
    if not 0 < lsb < 0.01:
        raise MeasureError(f"a fine LSB of {lsb * 1e6:.4g} ppm is not a ring's")
    return lsb * period


def decision_source(dither, first_edge=FIRST_EDGE, period=REFERENCE_PERIOD):
    """The deck's source of the phase step a decision makes, in ps. The retiming flip-flop puts each
    decision out at the falling reference edge, so the step of edge k holds from its falling edge to the next,
    and no step is made before the first decision."""
    steps = (0.0,) + ACQUIRE_STEPS + (dither,)
    points = [(0.0, 0.0)]
    for index in range(1, len(steps)):
        change = first_edge + (index - 0.5) * period
        points += [(change - WINDOW_EDGE, steps[index - 1]), (change, steps[index])]
    pairs = " ".join(f"{ps(time)} {step * 1e12:.4g}" for time, step in points)
    return f"vdecision decision_step 0 pwl({pairs})"


def stop_time():
    """End of the run, just after the last measured edge's decision is read."""
    last = len(ACQUIRE_STEPS) + SETTLE_CYCLES + MEASURED_CYCLES - 1
    return FIRST_EDGE + (last + LAST_READ) * REFERENCE_PERIOD


def deck(corner, netlist, output, ring, pump):
    """The detector deck of one seed, with its own varied netlist, the ring fitted at this corner and the
    pump code. The fitted varactor capacitance already holds the corner's oxide and is not scaled again."""
    preamble = corner.preamble().replace(f'.include "{corner.netlist}"', f'.include "{netlist}"')
    if f'.include "{netlist}"' not in preamble:
        raise SimulationError("the corner's preamble does not include its netlist")
    return fill(DECK.read_text(), {
        "PREAMBLE": preamble, "FIRST_EDGE": ps(FIRST_EDGE), "ENABLE_LEAD": ps(ENABLE_LEAD),
        "RING_GAIN": f"{ring['gain']:.6g}",
        "PUMP_CODE": pump, "DECISIONS": decision_source(dither_step(ring["lsb"])),
        "FB_ALIGN": ps(FEEDBACK_ALIGN), "C_VARACTOR": f"{ring['c_varactor'] * 1e15:.4g}f",
        "WINDOWS": window_source(corner.pick(WINDOW_STEP, min)), "STOP": ps(stop_time()), "MAX_STEP": ps(MAX_STEP),
        "OUTPUT": output})


# Ring

def fine_lsb(codes, frequencies, target=OUTPUT_HZ):
    """Mean fine step over consecutive measured codes, as a share of the target frequency. A higher code
    must be slower."""
    codes, frequencies = np.asarray(codes), np.asarray(frequencies, float)
    if len(codes) < 2 or len(codes) != len(frequencies) or np.any(np.diff(codes) != 1):
        raise MeasureError(f"the fine codes {list(codes)} are not consecutive or do not match the frequencies")
    if not np.all(np.isfinite(frequencies)) or not frequencies[0] > frequencies[-1]:
        raise MeasureError("the fine table does not slow down from its first code to its last")
    return float((frequencies[0] - frequencies[-1]) / (codes[-1] - codes[0]) / target)


def ring_fit(corner, folder):
    """Band, fine table, lock code, varactor gain, vp0 and varactor capacitance of the transistor ring at this
    corner, from the settling run's fit, with the fine LSB and the fit's CPU time."""
    before = cpu_seconds()
    fitted = ringfit.fit(corner, folder)
    fitted["lsb"] = fine_lsb(fitted["codes"], fitted["hz"])
    fitted["cpu"] = cpu_seconds() - before
    return fitted


def pump_choice(band):
    """Pump code of the band from the controller's map, or SLOTUNE_DETECTOR_PUMP."""
    text = os.environ.get("SLOTUNE_DETECTOR_PUMP")
    if text is None:
        return loopmodel.pump_code(band)
    if not text.isdigit() or not 1 <= int(text) <= 15:
        raise SimulationError(f"SLOTUNE_DETECTOR_PUMP must be a pump code from 1 to 15, not {text!r}")
    return int(text)


def seed_choice():
    """Seeds to run: SEEDS, or the comma-separated list of SLOTUNE_DETECTOR_SEEDS."""
    text = os.environ.get("SLOTUNE_DETECTOR_SEEDS")
    if text is None:
        return SEEDS
    words = [word.strip() for word in text.split(",")]
    if not words or not all(word.isdigit() for word in words) or len(set(words)) != len(words):
        raise SimulationError(f"SLOTUNE_DETECTOR_SEEDS must list distinct whole numbers, not {text!r}")
    return tuple(int(word) for word in words)


# Measurements

def measured_window(reference, stop, cycles, period=REFERENCE_PERIOD):
    """The last whole cycles of a run whose decisions are in the record: the reference edges measured, and the
    window of exactly that many periods that starts half a period before the first of them."""
    reference = np.asarray(reference, float)
    inside = reference[reference <= stop - 3 * period / 4]
    if len(inside) < cycles:
        raise MeasureError(f"{len(inside)} reference edges, fewer than the {cycles} to measure")
    edges = inside[-cycles:]
    if np.any(np.abs(np.diff(edges) - period) > period / 100):
        raise MeasureError("the measured reference edges are not one period apart")
    start = edges[0] - period / 2
    return edges, start, start + cycles * period


def static_phase(reference, feedback, period=REFERENCE_PERIOD):
    """Mean time of each feedback edge after its nearest reference edge (late is positive)."""
    errors = phase_errors(np.asarray(reference, float), np.asarray(feedback, float), period)
    if np.any(np.isnan(errors)):
        raise MeasureError("a measured reference edge has no feedback edge within half a period")
    return float(np.mean(errors))


def inside(time, value, start, stop):
    """The samples of a wave between two times, with both ends interpolated in."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or len(time) < 2 or not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise MeasureError("a wave of unequal length, with too few points, or not finite")
    if start < time[0] or stop > time[-1] or not stop > start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    keep = (time > start) & (time < stop)
    times = np.concatenate([[start], time[keep], [stop]])
    values = np.concatenate([[np.interp(start, time, value)], value[keep], [np.interp(stop, time, value)]])
    return times, values


def mean_value(time, value, start, stop):
    """Time average of a wave over a window."""
    times, values = inside(time, value, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def charge_per_cycle(time, current, start, stop, period=REFERENCE_PERIOD):
    """Charge of a current over a window of whole periods, per period."""
    cycles = (stop - start) / period
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"the window holds {cycles:.3f} periods, not a whole number")
    times, values = inside(time, current, start, stop)
    return float(np.trapezoid(values, times) / round(cycles))


def fundamental(time, value, start, stop, frequency):
    """Amplitude of a wave's component at a frequency, over a window of whole periods of it."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"the window holds {cycles:.3f} periods, not a whole number")
    times, values = inside(time, value, start, stop)
    phase = 2 * np.pi * frequency * (times - start)
    real = np.trapezoid(values * np.cos(phase), times)
    imaginary = np.trapezoid(values * np.sin(phase), times)
    return float(2 * math.hypot(real, imaginary) / (stop - start))


def spur_dbc(gain_hz_per_volt, amplitude, reference_hz):
    """Reference spur of narrowband FM, each sideband beta/2 with beta the peak deviation over the rate."""
    if not gain_hz_per_volt > 0 or not amplitude > 0 or not reference_hz > 0:
        raise MeasureError(f"a spur needs a positive gain, ripple and rate ({gain_hz_per_volt:.4g} Hz/V, "
                           f"{amplitude:.4g} V, {reference_hz:.4g} Hz)")
    return 20 * math.log10(gain_hz_per_volt * amplitude / (2 * reference_hz))


def early_share(time, early, reference, vdd, period=REFERENCE_PERIOD):
    """Share of the reference edges that the sampler decided early. The retiming flip-flop puts each
    decision out at the falling reference edge, so it is read three quarters of a period after its edge."""
    time, early = np.asarray(time, float), np.asarray(early, float)
    moments = np.asarray(reference, float) + 3 * period / 4
    if len(moments) == 0 or moments[-1] > time[-1]:
        raise MeasureError("a decision is read after the end of the record")
    return float(np.mean(np.interp(moments, time, early) > vdd / 2))


def code_offset(vp_shift, gain, lsb):
    """Fine codes by which the integral path must sit away from the lock code to hold the frequency when vp's
    mean moves by vp_shift. A higher code is slower, so a vp that runs the ring fast needs a higher code."""
    if not lsb > 0:
        raise MeasureError(f"the fine LSB must be positive, not {lsb}")
    return gain * vp_shift / lsb


def within_gain_span(vp_mean, vp0, span=ringfit.RAMP_REACH):
    """vp's mean in lock, which must lie inside the span around vp0 over which the varactor gain was fitted."""
    if not abs(vp_mean - vp0) <= span:
        raise MeasureError(f"vp's mean in lock, {vp_mean:.4f} V, lies more than {span * 1e3:.0f} mV from the "
                           f"{vp0:.4f} V at which the varactor gain was fitted")
    return vp_mean


def worst(results, key, largest_magnitude=False):
    """Seed with the worst figure: the highest value, or the largest magnitude, and that figure."""
    if not results:
        raise MeasureError("no seed has a result")
    rank = (lambda seed: abs(results[seed][key])) if largest_magnitude else (lambda seed: results[seed][key])
    seed = max(sorted(results), key=rank)
    return seed, results[seed][key]


def measure(table, vdd, stop, gain_hz_per_volt):
    """Figures of one seed from its record."""
    time = table["time"]
    reference = crossings(time, table["ref_clk"], vdd / 2)
    feedback = crossings(time, table["fb"], vdd / 2)
    edges, start, end = measured_window(reference, stop, MEASURED_CYCLES)
    share = early_share(time, table["early"], edges, vdd)
    if not LEAST_SHARE <= share <= 1 - LEAST_SHARE:
        raise MeasureError(f"the sampler decided early on {share * 100:.0f}% of the measured edges, so the "
                           "loop is not in lock")
    ripple = fundamental(time, table["vp"], start, end, 1 / REFERENCE_PERIOD)
    return {"static_phase": static_phase(edges, feedback), "ripple": ripple,
            "spur_dbc": spur_dbc(gain_hz_per_volt, ripple, 1 / REFERENCE_PERIOD),
            "vp_mean": mean_value(time, table["vp"], start, end),
            "charge": charge_per_cycle(time, table["i(vsense)"], start, end), "early_share": share}


# Runs

def prepare(folder):
    """Compile the step limit into the run folder, and return the .spiceinit that loads it with the kit's
    model."""
    start_file(folder)
    return (folder / ".spiceinit").read_text() + "\n".join(model_loop.compile_models(folder, [STEP_LIMIT])) + "\n"


def tighter(text):
    """A deck with reltol=1e-4 on its options line."""
    options = ".options method=trap rshunt=1e10\n"
    if options not in text:
        raise SimulationError("the detector deck has no options line to tighten")
    return text.replace(options, options.rstrip("\n") + " reltol=1e-4\n")


def run_seed(corner, folder, seed, spiceinit, netlist_text, ring, pump):
    """One seed in its own folder: its varied netlist, the deck, the run and its figures. Seed 0 keeps the
    netlist without offsets."""
    folder = folder / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    netlist = folder / "netlist.spice"
    netlist.write_text(vary(netlist_text, seed, VARIED, SIGMA_V) if seed else netlist_text)
    stop = stop_time()
    text = deck(corner, netlist, "detector.txt", ring, pump)
    try:
        run(text, folder, f"detector_seed{seed}")
    except SimulationError:
        if "Timestep too small" not in (folder / f"detector_seed{seed}.log").read_text():
            raise

        # Rerun with a tighter tolerance, as the decoder bench does
        report(f"seed {seed}: step failure, rerun with reltol=1e-4")
        run(tighter(text), folder, f"detector_seed{seed}_tight")
    table = read_table(folder / "detector.txt", ["ref_clk", "fb", "vp", "early", "lag", "i(vsense)"], stop=stop)
    found = measure(table, corner.vdd, stop, ring["gain"] * OUTPUT_HZ)
    within_gain_span(found["vp_mean"], ring["vp0"])
    report(f"seed {seed}: static phase {found['static_phase'] * 1e12:+.2f} ps, spur {found['spur_dbc']:.1f} dBc "
           f"({found['ripple'] * 1e3:.3f} mV at 250 MHz), vp {found['vp_mean']:.5f} V, "
           f"{found['charge'] * 1e15:+.3f} fC a cycle, early on {found['early_share'] * 100:.0f}% of edges")
    return found


def main():
    corner = Corner()
    if corner.name not in CORNERS:
        raise SimulationError(f"no step windows for corner {corner.name}")
    os.environ["OMP_NUM_THREADS"] = "1"
    folder = corner.folder.resolve() / "detector"
    seeds, count = seed_choice(), workers()

    # Fit the ring
    ring = ring_fit(corner, folder / "fits")
    pump = pump_choice(ring["band"])
    dither = dither_step(ring["lsb"])
    report(f"{corner.name}: band {ring['band']}, lock at fine {ring['lock']:.2f}, LSB {ring['lsb'] * 1e6:.0f} ppm "
           f"(dither {dither * 1e12:.2f} ps), varactor gain {ring['gain'] * 100:.2f} %/V at vp "
           f"{ring['vp0']:.4f} V (the filter alone holds it at {ring['vp_rest']:.4f} V), varactors "
           f"{ring['c_varactor'] * 1e15:.1f} fF, {ring['cpu']:.0f} s of CPU")

    # Run the seeds
    spiceinit = prepare(folder)
    netlist_text = Path(corner.netlist).read_text()
    report(f"{len(seeds)} seeds on {count} workers, pump code {pump}, {wire_load_ff():g} fF of wire load")
    with ThreadPoolExecutor(count) as pool:
        futures = {seed: pool.submit(run_seed, corner, folder, seed, spiceinit, netlist_text, ring, pump)
                   for seed in seeds}
        try:
            results = {seed: future.result() for seed, future in futures.items()}
        except BaseException:
            # Drop the seeds still queued when one has failed, since the pool would otherwise run them at exit
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    # Pick the worst seeds
    spur_seed, spur = worst(results, "spur_dbc")
    phase_seed, phase = worst(results, "static_phase", largest_magnitude=True)
    vp_mean = float(np.mean([found["vp_mean"] for found in results.values()]))
    charge = float(np.mean([found["charge"] for found in results.values()]))
    divider = corner.vdd / 2
    offset = code_offset(vp_mean - divider, ring["gain"], ring["lsb"])
    report(f"vp sits {(vp_mean - divider) * 1e3:+.2f} mV from its divider value over the seeds, which the "
           f"integral path meets {offset:+.2f} fine codes from the lock code")

    print(f"spur_dbc = {spur:.2f}")
    print(f"spur_worst_seed = {spur_seed}")
    print(f"static_phase_ps = {abs(phase) * 1e12:.3f}")
    print(f"static_phase_signed_ps = {phase * 1e12:.3f}")
    print(f"static_phase_worst_seed = {phase_seed}")
    print(f"vp_mean_v = {vp_mean:.5f}")
    print(f"vp_shift_mv = {(vp_mean - divider) * 1e3:.3f}")
    print(f"net_charge_fc = {charge * 1e15:.3f}")
    print(f"code_offset = {offset:.3f}")
    print(f"band = {ring['band']}")
    print(f"pump_code = {pump}")
    print(f"lock_code = {ring['lock']:.3f}")
    print(f"lsb_ppm = {ring['lsb'] * 1e6:.1f}")
    print(f"dither_ps = {dither * 1e12:.3f}")
    print(f"kv_mhz_per_v = {ring['gain'] * OUTPUT_HZ / 1e6:.1f}")
    print(f"vp0_v = {ring['vp0']:.5f}")
    print(f"vp_rest_v = {ring['vp_rest']:.5f}")
    print(f"c_varactor_ff = {ring['c_varactor'] * 1e15:.2f}")
    print(f"fit_cpu_s = {ring['cpu']:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, ValueError, model_loop.ModelError) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
