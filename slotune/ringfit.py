"""Ring and filter fits on transistors"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from slotune import loop_start, ngspice, pfd_charge, ring, waves
from slotune.ngspice import fill, run
from slotune.waves import MeasureError, crossings, read_table

ROOT = Path(__file__).resolve().parents[1]
SEARCH_FINE = 32
FINE_TOP = 63
BAND_TOP = 255
WORKERS = 2
TARGET_HZ = loop_start.RATIO / loop_start.REFERENCE_PERIOD
FILTER_STEP = 0.02
FILTER_SETTLE = 2e-9
FILTER_HOLD = 4e-9
FIT_SKIP = 0.1e-9

# Ramps of vp at 150 mV/ns, read through the periods within 50 mV of each point. The current leads by the rate
# times a capacitance a little under that on vp at the slow corner, and each ramp ends RAMP_OVER beyond its last
# point and holds there for RAMP_HOLD. The filter can't pull vp's mean much below 5 mV, because the ripple on vp
# then forward-biases the varactors' junctions, so a point may lie up to 15 mV beyond the samples.
RAMP_RATE = 0.15e9
RAMP_REACH = 0.05
RAMP_LEAST = 3
RAMP_BEYOND = 0.015
RAMP_HOLD = 1e-9
RAMP_CAPACITANCE = 100e-15
RAMP_OVER = 0.1

# Measure the ring's tables at a 4 ps step. Against a 2 ps run it scatters each fine step by about 0.1 LSB rms,
# far below what the loop resolves, and reads the ring about 450 ppm slow at tt. The whole loop's own steps (2 ps
# around the reference edges, 6 ps elsewhere) read the ring about 1,000 ppm slow.
MAX_STEP = "4p"

# Swing of the ramp around the divider value that reads the varactor gain
KV_SWING = 0.08

# Band probe: consecutive bands at fine 32 around a guess, with the fine span at the guess
PROBE_SIDE = 3
PROBE_PASSES = 3
ROUGH_MARGIN = 1.25

# Fine table around the lock code, and the varactor gain at the lock code
CODES_BELOW = 10
CODES_ABOVE = 8
CODE_PERIODS = 4

# Proportional filter's divider and its own capacitor, as in its netlist
FILTER_OHM = 6e3
FILTER_CAPACITANCE = 5e-15


def report(text):
    """Print a line of progress in one write, since runs report from several threads."""
    sys.stderr.write(f"fit: {text}\n")
    sys.stderr.flush()


# Ring runs

def idle_pump_lines():
    """Inverter stages that hold the idle pump's up and dn inputs low."""
    return [line.replace("idle_drive", "0") for line in pfd_charge.stage("idle_up", "idle_drive", "idle_up")
            + pfd_charge.stage("idle_dn", "idle_drive", "idle_dn")]


def vp_current(steps, starts, holder):
    """PWL points of the current into vp through the settings (band, fine, vp, settle, hold). A setting with vp
    None leaves vp to the filter. One with a level holds the filter's current for that level from its start, and
    one with a pair of levels ramps that current from the first level's to the second's over the whole setting.
    holder gives the filter's divider value and resistance."""
    divider, resistance = holder
    points = []
    for (_, _, vp, _, _), start, stop in zip(steps, starts[:-1], starts[1:]):
        if vp is None:
            first = last = 0.0
        elif isinstance(vp, tuple):
            # Lead the ramp by the current that the capacitance on vp takes, so that vp lags it less
            lead = RAMP_CAPACITANCE * (vp[1] - vp[0]) / (stop - start)
            first, last = (vp[0] - divider) / resistance + lead, (vp[1] - divider) / resistance + lead
        else:
            first = last = (vp - divider) / resistance
        if not points:
            points.append((0.0, first))
        elif first != points[-1][1]:
            points.append((start + ring.EDGE, first))
        points.append((stop, last))
    return " ".join(f"{time:.4e} {value:.6g}" for time, value in points)


def ring_deck(corner, steps, vp_start, holder, max_step=MAX_STEP):
    """The ring deck with one source for each band and fine line and the current into the filter on vp,
    stepped through the settings (band, fine, vp, settle, hold) in order."""
    starts = np.round(np.cumsum([0.0] + [settle + hold for *_, settle, hold in steps]) * 1e12) / 1e12
    levels = [ring.code_lines(band, fine) for band, fine, *_ in steps]
    lines = []
    for name in levels[0]:
        wave = ring.pwl([level[name] for level in levels], starts, corner.vdd)
        lines += [f"v{name} {name}_source 0 pwl({wave})", f"r{name} {name}_source {name} {{300*rscale}}"]
    text = fill((ROOT / "benches" / "model_ring.sp").read_text(), {
        "PREAMBLE": corner.preamble(), "ROOT": ROOT, "STOP": f"{starts[-1] * 1e12:.0f}p",
        "VP_START": f"{vp_start:.5g}", "MAXSTEP": max_step,
        "VP_CURRENT": vp_current(steps, starts, holder), "LINES": "\n".join(lines)})
    return text, starts


def analysis_seconds(log):
    """CPU time of a run's analysis, from the line that rusage prints."""
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if len(found) != 1:
        raise MeasureError(f"the run's log gives its analysis time {len(found)} times, not once")
    return float(found[0])


def ring_run(corner, name, steps, vp_start, holder, folder=None, max_step=MAX_STEP, measure=None):
    """Run the ring through the settings and return the mean frequency and vp of each, in order, as
    step_frequencies or the measure given reads them."""
    folder = (folder or corner.folder) / name
    ring.start_file(folder)
    text, starts = ring_deck(corner, steps, vp_start, holder, max_step)
    report(f"{name}: {len(steps)} settings, {starts[-1] * 1e9:.1f} ns")
    seconds = analysis_seconds(run(text, folder, name))
    report(f"{name}: {seconds:.0f} s of analysis")
    table = read_table(folder / "ring.txt", ["v(n1)", "v(vp)"], stop=starts[-1])
    return (measure or step_frequencies)(table, steps, starts, corner.vdd)


def step_frequencies(table, steps, starts, vdd):
    """Mean frequency over the whole periods after each setting's wait, and the mean vp over them."""
    edges = crossings(table["time"], table["v(n1)"], vdd / 2, "rise")
    found = []
    for (band, fine, _, settle, _), start, stop in zip(steps, starts[:-1], starts[1:]):
        inside = edges[(edges >= start + settle) & (edges <= stop)]
        if len(inside) < 2:
            raise MeasureError(f"band {band} fine {fine}: {len(inside)} ring edges in its window")
        hz = (len(inside) - 1) / (inside[-1] - inside[0])
        found.append((hz, window_mean(table["time"], table["v(vp)"], inside[0], inside[-1])))
    return found


def edge_fit(rises, falls, start, stop):
    """Frequency of the least-squares line through the rising and falling crossings inside a window, each
    kind with its own offset, and the span of those crossings."""
    rises = np.asarray(rises, float)
    falls = np.asarray(falls, float)
    rises = rises[(rises >= start) & (rises <= stop)]
    falls = falls[(falls >= start) & (falls <= stop)]
    if len(rises) < 2 or len(falls) < 2:
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling crossings between {start:.4g} s and "
                           f"{stop:.4g} s, fewer than two of each")
    times = np.concatenate([rises, falls])
    basis = np.column_stack([np.concatenate([np.arange(len(rises)), np.arange(len(falls))]),
                             np.concatenate([np.ones(len(rises)), np.zeros(len(falls))]),
                             np.concatenate([np.zeros(len(rises)), np.ones(len(falls))])])
    period = np.linalg.lstsq(basis, times, rcond=None)[0][0]
    if not period > 0:
        raise MeasureError(f"the crossings between {start:.4g} s and {stop:.4g} s give no period")
    return 1 / period, float(times.min()), float(times.max())


def step_fits(table, steps, starts, vdd):
    """Frequency of each setting from a line through both crossings of n1 after its wait, and the mean vp
    between the first and last of them. Every crossing counts, so a window of two periods reads about as well
    as three periods of rising edges alone. A setting that ramps vp gives the samples of period_samples
    instead."""
    rises = crossings(table["time"], table["v(n1)"], vdd / 2, "rise")
    falls = crossings(table["time"], table["v(n1)"], vdd / 2, "fall")
    found = []
    for (band, fine, vp, settle, _), start, stop in zip(steps, starts[:-1], starts[1:]):
        try:
            if isinstance(vp, tuple):
                found.append(period_samples(table["time"], table["v(vp)"], rises, falls, start + settle, stop))
                continue
            hz, first, last = edge_fit(rises, falls, start + settle, stop)
        except MeasureError as error:
            raise MeasureError(f"band {band} fine {fine}: {error}") from None
        found.append((hz, window_mean(table["time"], table["v(vp)"], first, last)))
    return found


def period_samples(time, vp, rises, falls, start, stop):
    """The mean vp, the frequency and the rate of change of vp of every whole period between two times, from
    each rising crossing of n1 to the next and from each falling crossing to the next."""
    means, frequencies, rates = [], [], []
    for edges in (np.asarray(rises, float), np.asarray(falls, float)):
        edges = edges[(edges >= start) & (edges <= stop)]
        for first, last in zip(edges[:-1], edges[1:]):
            means.append(window_mean(time, vp, first, last))
            frequencies.append(1 / (last - first))
            rates.append((np.interp(last, time, vp) - np.interp(first, time, vp)) / (last - first))
    if len(means) < 2:
        raise MeasureError(f"{len(means)} whole periods between {start:.4g} s and {stop:.4g} s, fewer than two")
    order = np.argsort(means)
    return np.asarray(means)[order], np.asarray(frequencies)[order], np.asarray(rates)[order]


def window_mean(time, value, start, stop):
    """Mean of a wave between two times, with the points at both ends interpolated, so that no part of the
    window between a time point and its end is lost."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, value), points) / (stop - start))


def ramp_legs(band, fine, rest, low, high, settle, rate=RAMP_RATE):
    """Settings that ramp vp at one code from rest up to high, hold it there, ramp it down to low, hold it
    there and ramp it back up to RAMP_OVER above rest, the first after settle, so that both directions pass
    every level between low and high."""
    if not low < rest < high:
        raise MeasureError(f"a ramp from {rest:.3f} V needs a lower and a higher level, not {low:.3f} and {high:.3f} V")
    end = min(high, rest + RAMP_OVER)
    return [(band, fine, (rest, high), settle, (high - rest) / rate), (band, fine, (high, high), 0.0, RAMP_HOLD),
            (band, fine, (high, low), 0.0, (high - low) / rate), (band, fine, (low, low), 0.0, RAMP_HOLD),
            (band, fine, (low, end), 0.0, (end - low) / rate)]


def ramp_table(legs, points, reach=RAMP_REACH, least=RAMP_LEAST, beyond=RAMP_BEYOND):
    """Frequency and its slope against vp at each point, from the period samples of the settings of ramp_legs.
    The ring's frequency lags vp on a ramp, which reads a rising ramp slow and a falling one as much fast (about
    0.06% each at 100 mV/ns at tt). The lag is taken in proportion to vp's rate of change, its factor the median
    of those that quadratics through the samples give every half reach where each direction has least samples
    within reach. Each point then takes a least-squares quadratic through the samples within reach of it, with
    the lag removed, and may lie up to beyond outside them."""
    if not legs:
        raise MeasureError("a ramp needs its legs")
    means, frequencies, rates = (np.concatenate([leg[k] for leg in legs]) for k in range(3))
    if not len(means) == len(frequencies) == len(rates) or not np.all(np.isfinite(np.concatenate(
            [means, frequencies, rates]))):
        raise MeasureError("the ramp's samples are of unequal length or not finite")

    # Find the lag's factor where both directions pass
    factors = []
    for point in np.arange(means.min(), means.max(), reach / 2):
        near = np.abs(means - point) <= reach
        if min(np.count_nonzero(near & (rates > 0)), np.count_nonzero(near & (rates < 0))) >= least:
            offset = means[near] - point
            basis = np.column_stack([np.ones_like(offset), offset, offset ** 2, rates[near]])
            factors.append(np.linalg.lstsq(basis, frequencies[near], rcond=None)[0][3])
    if not factors:
        raise MeasureError(f"no level has {least} samples of each direction within {reach * 1e3:.0f} mV")
    held = frequencies - float(np.median(factors)) * rates

    # Read each point
    values, slopes = [], []
    for point in points:
        near = np.abs(means - point) <= reach
        if np.count_nonzero(near) <= least or not means[near].min() - beyond <= point <= means[near].max() + beyond:
            raise MeasureError(f"{np.count_nonzero(near)} samples within {reach * 1e3:.0f} mV of vp = {point:.4f} V, "
                               f"no more than {least} or none within {beyond * 1e3:.0f} mV of it")
        offset = means[near] - point
        solution = np.polyfit(offset, held[near], 2)
        values.append(float(solution[2]))
        slopes.append(float(solution[1]))
    return values, slopes


# Filter

def cycle_means(time, value, edges):
    """Mean of a wave over each whole period between successive edges, at the period's middle."""
    middles, means = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        window = (time >= start) & (time <= stop)
        if np.count_nonzero(window) < 3:
            raise MeasureError(f"too few points between {start:.4g} s and {stop:.4g} s")
        middles.append((start + stop) / 2)
        means.append(np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))
    return np.array(middles), np.array(means)


def exponential_fit(time, value, start):
    """Final value, step and time constant of value = final + step * exp(-(time - start) / tau), least squares."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 6 or len(time) != len(value) or not np.all(np.isfinite(value)):
        raise MeasureError("an exponential fit needs six or more finite points")

    def solve(tau):
        basis = np.column_stack([np.ones_like(time), np.exp(-(time - start) / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
        return float(np.sum((basis @ coefficients - value) ** 2)), coefficients

    # Scan the time constant, then narrow it by golden sections
    span = time[-1] - start
    taus = np.geomspace(span / 300, span * 3, 240)
    errors = [solve(tau)[0] for tau in taus]
    k = int(np.argmin(errors))
    if k in (0, len(taus) - 1):
        raise MeasureError("the time constant lies outside the record's reach")
    low, high = np.log(taus[k - 1]), np.log(taus[k + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(math.exp(left))[0] < solve(math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    (final, step) = solve(tau)[1]
    return float(final), float(step), tau


def step_wave(current, rise, fall):
    return f"0 0 {rise * 1e12:.1f}p 0 {(rise + 20e-12) * 1e12:.1f}p {current:.4g} " \
           f"{fall * 1e12:.1f}p {current:.4g} {(fall + 20e-12) * 1e12:.1f}p 0"


def filter_run(corner, band, vp0, resistance, folder=None):
    """Time constant of vp with the ring running, from a current step into vp and back."""
    folder = Path(folder or corner.folder / "filter")
    ring.start_file(folder)
    current = FILTER_STEP / resistance
    rise = 1e-9 * ring.START_NS[ring.timing_corner(corner)] + FILTER_SETTLE
    fall = rise + FILTER_HOLD
    stop = fall + FILTER_HOLD
    lines = ring.held_code_sources(corner.vdd, band, SEARCH_FINE)
    text = fill((ROOT / "benches" / "model_filter.sp").read_text(), {
        "PREAMBLE": corner.preamble(), "ROOT": ROOT, "STOP": f"{stop * 1e12:.0f}p", "VP_START": f"{vp0:.5g}",
        "LINES": "\n".join(lines), "IDLE_STAGES": "\n".join(idle_pump_lines()),
        "STEP_WAVE": step_wave(current, rise, fall),
        "MAXSTEP": MAX_STEP})
    report(f"filter: band {band}, {current * 1e6:.2f} uA step, {stop * 1e9:.1f} ns")
    run(text, folder, "filter")
    table = read_table(folder / "filter.txt", ["v(n1)", "v(vp)"], stop=stop)
    return filter_figures(table, corner.vdd, current, rise, fall, stop)


def filter_figures(table, vdd, current, rise, fall, stop):
    """Resistance and capacitance on vp from the period means of vp after the step's two edges."""
    edges = crossings(table["time"], table["v(n1)"], vdd / 2, "rise")
    middles, means = cycle_means(table["time"], table["v(vp)"], edges)
    fits = []
    for start, end in ((rise, fall), (fall, stop)):
        inside = (middles > start + FIT_SKIP) & (middles < end)
        fits.append(exponential_fit(middles[inside], means[inside], start))
    (high, _, tau_up), (low, _, tau_down) = fits
    resistance = (high - low) / current
    if not resistance > 0:
        raise MeasureError(f"the current step moved vp by {high - low:.4g} V")
    tau = (tau_up + tau_down) / 2
    return {"r_step_ohm": resistance, "tau_s": tau, "tau_rise_s": tau_up, "tau_fall_s": tau_down,
            "cp_f": tau / resistance}


# Fits for the closed-loop runs

def fit_run(corner, folder, name, steps, holder):
    """Run the model bench's ring deck at a 4 ps step through the settings (band, fine, vp, settle, hold), from vp
    at the filter's divider value, and return what step_fits reads of each, in order."""
    return ring_run(corner, name, steps, holder[0], holder, folder, loop_start.ps(loop_start.MAX_STEP), step_fits)


def rough_band(corner_name, target):
    """Band whose rough period at fine 32 meets the target."""
    first, last = (period / ROUGH_MARGIN for period in ring.ROUGH_PERIOD_NS[corner_name])
    share = (1e9 / target - first) / (last - first)
    return int(min(BAND_TOP, max(0, round(share * BAND_TOP))))


def probe_steps(bands, guess, corner):
    """Each band at fine 32 in order, then the guessed band at fine 0 and 63 for the fine span, with vp left to
    the filter."""
    settings = [(band, SEARCH_FINE) for band in bands] + [(guess, 0), (guess, FINE_TOP)]
    steps, previous = [], None
    for band, fine in settings:
        if previous is None:
            settle = 1e-9 * ring.START_NS[ring.timing_corner(corner)]
        elif previous == band:
            settle = ring.FINE_SETTLE
        else:
            settle = ring.settling(previous, band)
        steps.append((band, fine, None, settle, CODE_PERIODS / TARGET_HZ))
        previous = band
    return steps


def search_end(found, target):
    """Band on which the binary search at fine 32 ends, the highest band that runs faster than the target,
    from the frequencies of consecutive bands. Returns None when the target lies beyond them."""
    bands = sorted(found)
    if bands != list(range(bands[0], bands[-1] + 1)):
        raise waves.MeasureError(f"the probed bands {bands} are not consecutive")
    frequencies = np.array([found[band] for band in bands])
    if np.any(np.diff(frequencies) >= 0):
        raise waves.MeasureError("the probed bands do not slow down with the band code: " +
                                 ", ".join(f"{band} {found[band] / 1e9:.4f} GHz" for band in bands))
    fast = [band for band in bands if found[band] > target]
    if not fast or fast[-1] == bands[-1]:
        return None
    if fast[-1] in (0, BAND_TOP):
        raise waves.MeasureError(f"the search ends at the end band {fast[-1]}, which this run does not cover")
    return fast[-1]


def next_guess(found, target):
    """Band at which the period, on the line through the probed bands, meets the target."""
    bands = sorted(found)
    slope, offset = np.polyfit(bands, [1 / found[band] for band in bands], 1)
    if not slope > 0:
        raise waves.MeasureError("the probed periods do not grow with the band code")
    return int(min(BAND_TOP - 1, max(1, round((1 / target - offset) / slope))))


def lock_code(codes, frequencies, target):
    """Fine code, with a fraction, at which the ring runs at the target, between the two measured codes
    around it. The target must be crossed once, by a frequency that falls with the code."""
    codes, frequencies = np.asarray(codes), np.asarray(frequencies, float)
    if len(codes) < 2 or np.any(np.diff(codes) != 1):
        raise waves.MeasureError(f"the fine codes {list(codes)} are not consecutive")
    above = frequencies > target
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if len(changes) != 1 or not above[changes[0]]:
        raise waves.MeasureError(f"the fine table crosses {target / 1e9:.4f} GHz {len(changes)} times, "
                                 "not once from fast to slow")
    k = changes[0]
    return float(codes[k] + (frequencies[k] - target) / (frequencies[k] - frequencies[k + 1]))


def fit(corner, folder):
    """Band, fine table around the lock code, varactor gain and capacitance of the ring on transistors at this
    corner, with vp held by the filter as in the loop. The codes are read where the filter
    holds vp with the ring running, and moved with the varactor gain to the divider value, where the loop holds
    vp in lock."""
    divider = corner.vdd / 2
    holder = (divider, FILTER_OHM * corner.rscale)

    # Probe consecutive bands at fine 32 until the search's end band lies among them
    found, guess = {}, rough_band(corner.name, TARGET_HZ)
    for attempt in range(1, PROBE_PASSES + 1):
        bands = list(range(max(1, guess - PROBE_SIDE), min(BAND_TOP - 1, guess + PROBE_SIDE) + 1))
        results = fit_run(corner, folder, f"probe{attempt}", probe_steps(bands, guess, corner), holder)
        probed = {band: hz for band, (hz, _) in zip(bands, results)}
        found.update(probed)
        span = results[-2][0], results[-1][0]
        report(f"probe{attempt}: " + ", ".join(f"band {band} {hz / 1e9:.4f} GHz" for band, hz in probed.items()) +
               f"; band {guess} spans {span[0] / 1e9:.4f} to {span[1] / 1e9:.4f} GHz")
        band = search_end(probed, TARGET_HZ)
        if band is not None:
            break
        guess = next_guess(found, TARGET_HZ)
    else:
        raise waves.MeasureError(f"after {PROBE_PASSES} probes the search's end band is still not among them")

    # Estimate the lock code from the span of the guessed band
    period = 1 / TARGET_HZ
    estimate = SEARCH_FINE + (period - 1 / found[band]) / ((1 / span[1] - 1 / span[0]) / FINE_TOP)
    centre = int(min(FINE_TOP, max(0, round(estimate))))
    codes = list(range(max(0, centre - CODES_BELOW), min(FINE_TOP, centre + CODES_ABOVE) + 1))
    report(f"band {band}, lock near fine {estimate:.1f}: codes {codes[0]} to {codes[-1]} and the varactor gain "
           f"at fine {centre}")

    # Measure the codes in two runs, and ramp vp around the divider value after the first half
    halves = [codes[:len(codes) // 2], codes[len(codes) // 2:]]
    start = 1e-9 * ring.START_NS[ring.timing_corner(corner)]
    runs = [[(band, code, None, start if k == 0 else ring.FINE_SETTLE, CODE_PERIODS * period)
             for k, code in enumerate(half)] for half in halves]
    legs = ramp_legs(band, centre, divider, divider - KV_SWING, divider + KV_SWING, ring.FINE_SETTLE)
    runs[0] += legs
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(fit_run, corner, folder, f"fine{k + 1}", steps, holder) for k, steps in enumerate(runs)]
        first, second = [future.result() for future in futures]
    (value,), (slope,) = ramp_table(first[-len(legs):], [divider])
    gain = slope / value
    measured = first[:len(halves[0])] + second
    rest = float(np.mean([vp for _, vp in measured]))
    hz = [value * (1 + gain * (divider - vp)) for value, vp in measured]
    for code, (value, vp), moved in zip(codes, measured, hz):
        report(f"band {band} fine {code}: {value / 1e9:.5f} GHz at {vp:.4f} V, {moved / 1e9:.5f} GHz at {divider:.4f} V")

    # Take the varactors' capacitance from the time constant of vp with the ring running
    # The filter's own capacitors are in the deck, so they come off. The idle pump's output, under a
    # femtofarad, stays in both.
    filtered = filter_run(corner, band, divider, holder[1], Path(folder) / "filter")
    total = filtered["cp_f"]
    c_varactor = total - (FILTER_CAPACITANCE * corner.cscale + ngspice.wire_load_ff() * 1e-15)
    report(f"band {band}: {total * 1e15:.1f} fF on vp, {c_varactor * 1e15:.1f} fF of it the varactors'")
    if not c_varactor > 0:
        raise waves.MeasureError(f"the capacitance on vp, {total * 1e15:.1f} fF, is not above the filter's own")
    return {"band": band, "codes": codes, "hz": hz, "gain": gain, "vp0": divider, "vp_rest": rest,
            "lock": lock_code(codes, hz, TARGET_HZ), "c_varactor": c_varactor}
