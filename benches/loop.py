#!/usr/bin/env python3
"""Whole transistor loop"""

import copy
import json
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import slotune.settling  # noqa: E402
from slotune import lock_window, loopmodel, model_loop, model_step, ngspice, ten_cycles, waves  # noqa: E402
from slotune.ringfit import fit  # noqa: E402
from slotune.ring import start_file  # noqa: E402
from slotune.fine import lines as fine_lines  # noqa: E402
from slotune import loop_start  # noqa: E402
from slotune.loop_start import (COSIM, FIRST_EDGE, PRESET_OFFSET, RATIO,  # noqa: E402
                                REFERENCE_PERIOD, START_TARGET, divider_skew, ps, start_edges)

# The loop runs until it has settled, up to this many compared cycles, at about 30 CPU-seconds a cycle. At the
# controller's own pump code the loop reached the settling gear at cycle 42 and settled at cycle 70, so the cap
# is half as much again.
MOST_CYCLES = 96
VECTORS = ["ref_clk", "fb", "n3", "restart", "enable", "vp", "early", "i(vdd)", "gear",
           *(f"fine{i}" for i in range(6))]
TEN_VECTORS = ["ref_clk", "fb", "n3", "restart", "enable", "vp", "early", "i(vcharge)",
               *(f"fine{i}" for i in range(6))]
FINE_PORTS = [*(f"c{i}" for i in range(4)), *(f"w{i}" for i in range(4)), *(f"r{i}" for i in range(4)),
              *(f"s{i}" for i in range(3))]

# Band and fine code near 4.0 GHz at the typical corner, where the band search for N = 16 ends
BAND = 48
LOCK_GUESS = 39

# The preset pump code is the one that the controller's map gives the band, as a cold start or relock applies
PUMP_CODE = loopmodel.pump_code(BAND)


# The ring's frequency is read at each code over one whole reference period, in which the steps are as short
# as in the loop's windows for the same share of the time. The first code is read after the ring's start-up
# (at tt it still runs 760 ppm fast 2 to 4 ns after the start and within 60 ppm of its settled frequency from
# 8 ns), and the second 4 ns after the lines change (within 10 ppm from 2 ns). The dividers are then
# released, for their skew.
FIRST_READ = (8e-9, 12e-9)
SECOND_READ = (16e-9, 20e-9)
RELEASE_RUN = 4.6e-9

# Steps of at most 2 ps in a window around every reference edge and while the sampler's latch regenerates, and
# 6 ps elsewhere. 8 ps between the windows stopped the loop with a time step too small after the dividers'
# release, and with fb at ref_clk, 4 ps in the windows stopped the runs where the PFD resets. At ff the code deck
# stopped the same way at the dividers' release with 6 ps between the windows, so both decks step at most 4 ps
# there.
WINDOW_STEP = 2e-12
BETWEEN_STEP = 6e-12
BETWEEN_STEP_FF = 4e-12

# Codes that the code deck reads on either side of the lock estimate, and how often it reads again around the
# code on their line when the target lies outside them (at tt with every wire load doubled, near fine 31)
CODE_SPAN = 8
CODE_READS = 2
FINE_TOP = 63


def between_step(corner):
    """Longest step between the windows at this corner."""
    return BETWEEN_STEP_FF if corner.name == "ff" else BETWEEN_STEP


def code_deck(corner, codes, band=BAND):
    """The ring with its loads at two fine codes of a band, the lines driven straight, vp at its divider value,
    and the dividers released after the second code. It steps as the loop does, so the lock code carries the
    same numerical period error as the loop."""
    levels = [fine_lines(code) for code in codes]
    params = " ".join(f"first_{name}={levels[0][name]} second_{name}={levels[1][name]}" for name in FINE_PORTS)
    stop = SECOND_READ[1] + RELEASE_RUN
    between = between_step(corner)
    return ngspice.fill((ROOT / "benches" / "loop_codes.sp").read_text(), {
        "PREAMBLE": corner.preamble(), "ROOT": ROOT, "BAND": band, "RATIO_CODE": RATIO // 2 - 6,
        "DWELL": ps(FIRST_READ[1]), "RELEASE": ps(SECOND_READ[1]), "LEVELS": f".param {params}", "STOP": ps(stop),
        "MAX_STEP": ps(between), "WINDOWS": loop_start.regular_window_lines(stop, WINDOW_STEP, between)})


def code_pair(estimate):
    """The two codes that the code deck reads, CODE_SPAN either side of a lock estimate and within the bank."""
    centre = int(round(estimate))
    return max(0, centre - CODE_SPAN), min(FINE_TOP, centre + CODE_SPAN)


def find_lock_code(corner, band=BAND, estimate=LOCK_GUESS):
    """Fine code, with a fraction, at which the ring runs at exactly N times the reference on a band, the
    ring's frequency at any code, and the dividers' skew."""
    target = RATIO / REFERENCE_PERIOD
    for attempt in range(1, CODE_READS + 1):
        codes = code_pair(estimate)
        # At normal priority, as the closed-loop run that waits for it
        ngspice.run(code_deck(corner, codes, band), corner.folder, "ring_codes" if attempt == 1 else f"ring_codes{attempt}",
                    niceness=0)
        table = waves.read_table(corner.folder / "ring.txt", ["n1", "n3", "fb", "restart"],
                                 stop=SECOND_READ[1] + RELEASE_RUN)
        edges = waves.crossings(table["time"], table["n1"], corner.vdd / 2)
        found = [waves.frequency(edges, *FIRST_READ), waves.frequency(edges, *SECOND_READ)]
        released = table["time"] >= SECOND_READ[1] - 1e-9
        skew = divider_skew(*(table[name][released] for name in ("time", "restart", "fb", "n3")), corner.vdd)
        print(f"loop: ring at fine {codes[0]} {found[0] / 1e9:.5f} GHz, fine {codes[1]} {found[1] / 1e9:.5f} GHz; "
              f"dividers' skew {skew * 1e12:.1f} ps", file=sys.stderr, flush=True)
        estimate = code_on_line(codes, found, target)
        if found[1] < target < found[0] or attempt == CODE_READS:
            break
        print(f"loop: the target lies outside the two codes, so codes around fine {estimate:.1f} are read",
              file=sys.stderr, flush=True)
    code, frequency_at = lock_code_between(codes, found, target)
    return code, frequency_at, skew


def code_on_line(codes, frequencies, target):
    """Fine code at the target on the line through two codes, kept within the bank; a higher code must give a
    lower frequency."""
    (low, high), (fast, slow) = codes, frequencies
    if not (high > low and slow < fast):
        raise waves.MeasureError(f"fine {high} ({slow / 1e9:.4f} GHz) is not slower than fine {low} "
                                 f"({fast / 1e9:.4f} GHz)")
    return min(FINE_TOP, max(0.0, low + (target - fast) * (high - low) / (slow - fast)))


def lock_code_between(codes, frequencies, target):
    """Fine code at the target frequency, and the frequency at any code, on the line through two codes.
    A higher code must give a lower frequency, and the target must lie between the two."""
    (low, high), (fast, slow) = codes, frequencies
    if not (high > low and slow < target < fast):
        raise waves.MeasureError(f"{target / 1e9:.4f} GHz is not between fine {low} ({fast / 1e9:.4f} GHz) "
                                 f"and fine {high} ({slow / 1e9:.4f} GHz)")
    slope = (slow - fast) / (high - low)
    return low + (target - fast) / slope, lambda code: fast + slope * (code - low)


def start_lead(frequency_at, preset, skew):
    """Time from fb's first fall to the first placed reference edge: the first feedback edge rises RATIO/2 ring
    periods at the preset code and the dividers' skew after that fall, and must come START_TARGET late."""
    return RATIO // 2 / frequency_at(preset) + skew - START_TARGET


def loop_deck(corner, preset, lead, stop, band=BAND, pump_code=PUMP_CODE, most=MOST_CYCLES):
    """The whole loop deck, every block in transistors and the controller with its driver in d_cosim, preset to
    a band, fine code and pump code, with the reference's later edges lead after fb's first fall. With most
    None the run goes on from the placement to its end without a check."""
    between = between_step(corner)
    return ngspice.fill((ROOT / "benches" / "loop.sp").read_text(), {
        "PREAMBLE": corner.preamble(), "ROOT": ROOT, "BAND": band, "FINE": preset, "PUMP_CODE": pump_code,
        "RATIO_CODE": RATIO // 2 - 6, "FIRST_EDGE": ps(FIRST_EDGE), "REFERENCE": loop_start.reference_lines(),
        "COSIM": corner.folder / COSIM.name, "STOP": ps(stop), "MAX_STEP": ps(between),
        "WINDOWS": loop_start.window_lines(WINDOW_STEP, between) + "\n" +
        loop_start.latch_lines(WINDOW_STEP, between),
        "PAUSE": ps(loop_start.closing_edge() + loop_start.PAUSE),
        "PLACE": loop_start.placement_lines(lead, corner.vdd, windows=True, most=most)})


def measure(corner, stop, placed, lead):
    """The run's phase errors, start, power over the last window, fine code and gear at every compared cycle,
    after checking the start that the run placed and printed."""
    names = ["ref_clk", "fb", "restart", "enable", "vp", "i(vdd)", "gear"] + [f"fine{i}" for i in range(6)]
    table = waves.read_table(corner.folder / "loop.txt", names, stop=stop)
    time, half = table["time"], corner.vdd / 2
    _, first, _ = start_edges(time, table["ref_clk"], table["restart"], table["enable"], table["fb"], corner.vdd)
    loop_start.check_placement(table, placed, lead, corner.vdd)
    reference = waves.crossings(time, table["ref_clk"], half)
    feedback = waves.crossings(time, table["fb"], half)
    compared = reference[(reference >= first) & (reference < stop - REFERENCE_PERIOD / 2)]
    errors = waves.phase_errors(compared, feedback, REFERENCE_PERIOD)
    if np.isnan(errors[0]):
        raise waves.MeasureError("the first compared reference edge has no feedback edge within half a period")
    if len(compared) < lock_window.WINDOW + 1:
        raise waves.MeasureError(f"{len(compared)} compared reference edges, fewer than {lock_window.WINDOW + 1}")
    window = compared[-lock_window.WINDOW - 1], compared[-1]
    power = waves.supply_power(time, table["i(vdd)"], corner.vdd, *window)
    code = sum((table[f"fine{i}"] > half) * (1 << i) for i in range(6))
    middle = compared + REFERENCE_PERIOD / 4
    history = [int(value) for value in np.interp(middle, time, code)]
    geared = np.interp(middle, time, table["gear"]) > half
    return {"errors": errors, "start": errors[0], "power": power, "history": history, "geared": geared,
            "time": time, "vp": table["vp"], "compared": compared}


def plot(corner, result, lock_code):
    """Phase error, fine code and vp through the run."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 7), sharex=False)
    cycles = np.arange(len(result["errors"]))
    top.plot(cycles, result["errors"] * 1e12, "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Whole transistor loop, {RATIO * 0.25:.1f} GHz, corner {corner.name}, schematic")
    middle.step(cycles, result["history"], where="post")
    middle.axhline(lock_code, color="grey", linestyle="--", linewidth=0.8)
    middle.set_ylabel("fine code")
    middle.set_xlabel("reference cycle")
    bottom.plot(result["time"] * 1e9, result["vp"], linewidth=0.6)
    bottom.set_ylabel("vp (V)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(corner.folder / "lock.png", dpi=80)


def whole_loop(corner):
    """Run the whole transistor loop from its preset until it has settled, and return its figures."""
    lock_code, frequency_at, skew = find_lock_code(corner)
    preset = int(round(lock_code)) + PRESET_OFFSET
    offset_ppm = (frequency_at(preset) * REFERENCE_PERIOD / RATIO - 1) * 1e6
    lead = start_lead(frequency_at, preset, skew)
    print(f"loop: lock at fine {lock_code:.2f}, preset {preset} ({offset_ppm:+.0f} ppm); the reference's later "
          f"edges come {lead * 1e12:.1f} ps after fb's first fall", file=sys.stderr, flush=True)

    # Run the loop until it has settled
    before = ngspice.cpu_seconds()
    state = {}
    with ngspice.Session(loop_deck(corner, preset, lead, loop_start.run_stop(MOST_CYCLES)), corner.folder, "loop") as session:

        def read(cycles, stop):
            session.send(f"wrdata loop.txt {' '.join(VECTORS)}")
            state["result"] = measure(corner, stop, ngspice.values(session.text()), lead)
            loop_start.check_start(state["result"]["start"])
            found = lock_window.reading(state["result"]["errors"], state["result"]["history"], state["result"]["geared"])
            print(f"loop: {lock_window.describe(found)}", file=sys.stderr, flush=True)
            return found

        found, pauses = loop_start.run_until_settled(session, read, MOST_CYCLES)
        session.send("rusage everything")
        session.close(pauses)
    loop_cpu = ngspice.cpu_seconds() - before

    result = state["result"]
    plot(corner, result, lock_code)
    print("loop: phase error by cycle, ps: " + " ".join(f"{value * 1e12:.1f}" for value in result["errors"]), file=sys.stderr)
    print("loop: fine code by cycle: " + " ".join(map(str, result["history"])), file=sys.stderr)
    print("loop: settling or tracking gear by cycle: " + "".join("1" if value else "0" for value in result["geared"]),
          file=sys.stderr)
    if not found["settled"]:
        print(f"loop: the loop had not settled after {MOST_CYCLES} cycles, so its lock error is printed as inf",
              file=sys.stderr)
    return {
        "lock_error_ps": f"{found['figure'] * 1e12:.3f}" if found["settled"] else "inf",
        "lock_window_ps": f"{found['figure'] * 1e12:.3f}",
        "lock_window_before_ps": f"{found['before'] * 1e12:.3f}",
        "lock_signed_mean_ps": f"{found['signed'] * 1e12:.3f}",
        "lock_cycles": found["cycles"],
        "start_error_ps": f"{abs(result['start']) * 1e12:.3f}",
        "start_planned_ps": f"{START_TARGET * 1e12:.3f}",
        "start_signed_ps": f"{result['start'] * 1e12:.3f}",
        "start_offset_ppm": f"{offset_ppm:.1f}",
        "start_lead_ps": f"{lead * 1e12:.3f}",
        "divider_skew_ps": f"{skew * 1e12:.3f}",
        "power_mw": f"{result['power'] * 1e3:.4f}",
        "lock_code": f"{lock_code:.3f}",
        "preset_code": preset,
        "loop_cpu_s": f"{loop_cpu:.1f}",
    }


def prepare(folder):
    """Write the run folder's start-up file with the kit's model and the step limit, compiled into the folder."""
    start_file(folder)
    lines = model_loop.compile_models(folder, [ROOT / "benches" / "step_limit.va"])
    (folder / ".spiceinit").write_text((folder / ".spiceinit").read_text() + "\n".join(lines) + "\n")


def fit_ring(corner):
    """Fit the ring on transistors at this corner for the settling and ten-cycle runs, with the fit's CPU."""
    before = ngspice.cpu_seconds()
    fitted = fit(corner, corner.folder / "fits")
    return fitted, ngspice.cpu_seconds() - before


def settling(corner, fitted):
    """Run the settling run in its own folder on the fitted ring, and return its figures."""
    result = slotune.settling.run(corner, corner.folder / "settle", fitted)
    return {
        "settle_error_ps": f"{result['settle_error_ps']:.3f}",
        "settle_window_ps": f"{result['window_ps']:.3f}",
        "settle_window_before_ps": f"{result['window_before_ps']:.3f}",
        "settle_signed_mean_ps": f"{result['signed_mean_ps']:.3f}",
        "settle_cycles": result["cycles"],
        "settle_start_ps": f"{abs(result['start_ps']):.3f}",
        "settle_start_offset_ppm": f"{result['offset_ppm']:.1f}",
        "settle_band": result["band"],
        "settle_lock_code": f"{result['lock_code']:.3f}",
        "settle_preset_code": result["preset"],
        "settle_cpu_s": f"{result['cpu_s']:.1f}",
    }


def json_safe(value):
    """A fit's value with numpy's numbers and arrays as plain ones."""
    if isinstance(value, dict):
        return {key: json_safe(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [json_safe(item) for item in value]
    if isinstance(value, np.integer):
        return int(value)
    if isinstance(value, np.floating):
        return float(value)
    return value


def ten_cycle_run(corner, fitted):
    """Ten reference cycles of the whole loop on the fitted band, started in lock from a preset relock at the
    lock code with the first compared feedback edge placed late. Writes the record to ten_cycles.json and
    returns the figures."""
    before = ngspice.cpu_seconds()
    local = copy.copy(corner)
    local.folder = corner.folder / "ten"
    local.folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(corner.folder / COSIM.name, local.folder / COSIM.name)
    prepare(local.folder)

    # Read the lock code on the fitted band at the loop's own steps
    band = fitted["band"]
    lock_code, frequency_at, skew = find_lock_code(local, band, fitted["lock"])
    preset = int(round(lock_code))
    pump_code = loopmodel.pump_code(band)
    slope = frequency_at(preset + 1) - frequency_at(preset)
    lead = start_lead(frequency_at, preset, skew)
    print(f"ten: band {band}, lock at fine {lock_code:.2f} (the fit gave {fitted['lock']:.2f}), preset {preset}, "
          f"pump {pump_code}; the reference's later edges come {lead * 1e12:.1f} ps after fb's first fall",
          file=sys.stderr, flush=True)

    # Run the relock and ten compared cycles in one session
    stop = loop_start.check_time(ten_cycles.CYCLES + 1)
    deck = loop_deck(local, preset, lead, stop, band=band, pump_code=pump_code, most=None)
    with ngspice.Session(deck, local.folder, "ten") as session:
        session.send(f"wrdata ten.txt {' '.join(TEN_VECTORS)}")
        placed = ngspice.values(session.text())
        session.send("rusage everything")
        session.close(1)
    table = waves.read_table(local.folder / "ten.txt", ten_cycles.COLUMNS[1:], stop=stop)
    result = ten_cycles.measure(table, corner.vdd, stop, placed, lead)
    start = loop_start.check_start(float(result["errors"][0]))
    found = ten_cycles.figures(result, fitted["gain"], slope, preset)
    cpu = ngspice.cpu_seconds() - before

    # Log the cycles and keep the record
    print("ten: phase error by cycle, ps: " + " ".join(f"{value * 1e12:.1f}" for value in result["errors"]),
          file=sys.stderr)
    print("ten: fine code by cycle: " + " ".join(map(str, result["fine"])), file=sys.stderr)
    print("ten: ring periods by cycle: " + " ".join(map(str, result["counts"])), file=sys.stderr)
    print(f"ten: pump {'with' if found['pump_corrects'] else 'against'} the correction "
          f"({result['charge'] * 1e15:.2f} fC, varactor gain {fitted['gain'] * 100:.2f} %/V), sampler "
          f"{'with' if found['sampler_corrects'] else 'against'} it (early = {result['early']}), fine code moved "
          f"{found['move']:+d} ({slope / 1e6:+.3f} MHz a code)", file=sys.stderr, flush=True)
    record = {"band": band, "lock_code": lock_code, "preset": preset, "pump_code": pump_code, "lead_s": lead,
              "start_s": start, "errors_s": [float(value) for value in result["errors"]], "fine": result["fine"],
              "fitted": json_safe(fitted)}
    (local.folder / "ten_cycles.json").write_text(json.dumps(record, indent=1) + "\n")
    return record, {
        "count_errors": found["count_errors"],
        "correction_sign": found["correction_sign"],
        "integrator_sign": found["integrator_sign"],
        "ten_start_ps": f"{start * 1e12:.3f}",
        "ten_band": band,
        "ten_lock_code": f"{lock_code:.3f}",
        "ten_preset_code": preset,
        "ten_pump_code": pump_code,
        "ten_charge_fc": f"{result['charge'] * 1e15:.3f}",
        "ten_early": result["early"],
        "ten_cpu_s": f"{cpu:.1f}",
    }


def model_step_run(corner, record):
    """The model loop on the ten-cycle run's phase step, measured and compared at this corner, with the Python
    loop model's step beside it on one plot. Returns the figures."""
    model, python = model_step.compare(corner, corner.folder / "model_step", record,
                                       corner.folder / f"phase_step_{corner.name}.png")
    return {
        "agreement_pct": f"{model['agreement_pct']:.3f}",
        "python_agreement_pct": f"{model_step.agreement_pct(python, record['errors_s']):.3f}",
        "step_model_start_ps": f"{model['errors_s'][0] * 1e12:.3f}",
        "step_inputs_cpu_s": f"{model['inputs_cpu_s']:.1f}",
        "step_cpu_s": f"{model['cpu_s']:.1f}",
    }


def closed_loop_runs(corner, pool):
    """Fit the ring, then run the settling run beside the ten-cycle run and the model loop on its phase step, in
    the pool's processes. Returns the figures and the failures."""
    figures, failed = {}, []
    try:
        fitted, fit_cpu = pool.submit(fit_ring, corner).result()
    except Exception as error:  # noqa: BLE001, a failed fit fails both runs
        return figures, [f"ring fit: {error}"]
    figures["fit_cpu_s"] = f"{fit_cpu:.1f}"
    runs = {"settling run": pool.submit(settling, corner, fitted)}
    try:
        record, found = pool.submit(ten_cycle_run, corner, fitted).result()
        figures.update(found)
        runs["model step"] = pool.submit(model_step_run, corner, record)
    except Exception as error:  # noqa: BLE001, a failed ten-cycle run leaves the model step no record
        failed.append(f"ten-cycle run: {error}")
    for name, future in runs.items():
        try:
            figures.update(future.result())
        except Exception as error:  # noqa: BLE001, every failure of any run fails the bench
            failed.append(f"{name}: {error}")
    return figures, failed


def main():
    corner = ngspice.Corner()
    print(f"loop: corner {corner.name}, N = {RATIO}", file=sys.stderr, flush=True)

    # Copy the controller model, so that a rebuild during the run cannot change it
    if not COSIM.is_file():
        sys.exit(f"loop: {COSIM} is missing; build it with 'make cosim'")
    corner.folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(COSIM, corner.folder / COSIM.name)
    prepare(corner.folder)

    # Fit the ring, then run the settling and ten-cycle runs in processes of their own, so that each run's CPU
    # time counts its own simulations only; the whole loop at tt runs from the start in this process
    # The pool forks its workers on its first task, here before any thread or session has started, so that no
    # worker inherits a held lock or an ngspice pipe.
    failed, figures = [], {}
    with ProcessPoolExecutor(2) as pool, ThreadPoolExecutor(1) as runner:
        pool.submit(int).result()
        closed = runner.submit(closed_loop_runs, corner, pool)
        if corner.name == "tt":
            try:
                figures.update(whole_loop(corner))
            except Exception as error:  # noqa: BLE001, every failure of any run fails the bench
                failed.append(f"whole loop: {error}")
        found, missed = closed.result()
        figures.update(found)
        failed += missed
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    if failed:
        sys.exit("loop: " + "; ".join(failed))


if __name__ == "__main__":
    main()
