"""Model loop on the transistors' phase step"""

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from copy import copy
from pathlib import Path

import numpy as np

from slotune import loop_start, loopmodel, model_inputs, model_loop, ngspice, ringfit, sampler_loop, settling, waves

REFERENCE_PERIOD = model_loop.REFERENCE_PERIOD
TARGET_HZ = ringfit.TARGET_HZ
CYCLES = 10
WORKERS = 3

# The model's first compared error must land within START_TOLERANCE of the transistors'. The model is
# deterministic, so a probe run gives where the first feedback edge falls, and the placed run moves every
# reference edge from the first compared one on; a further run corrects what the moved breakpoints changed.
START_TOLERANCE = 1e-12
PLACE_RUNS = 3

# Regular reference edges of the probe, enough to pass the preset relock's closing edge
PROBE_CYCLES = 16

# The preset relock acquires at F = 2 and moves to F = 4 on the second turn of the fine code's integer part
ACQUIRE_GEAR = 2
SETTLE_GEAR = 4
SETTLE_TURNS = 2

RECORD_KEYS = ("band", "lock_code", "preset", "pump_code", "start_s", "errors_s", "fine", "fitted")
FITTED_KEYS = ("band", "codes", "hz", "gain", "vp0", "c_varactor")


class StepError(RuntimeError):
    """A transistor record or a model run that the comparison can't use."""


def report(text):
    sys.stderr.write(f"model step: {text}\n")
    sys.stderr.flush()


# Agreement

def agreement_pct(model_errors, transistor_errors):
    """Worst |model - transistor| phase error over the cycles after the first, as a percentage of the
    transistors' first error."""
    model_errors = np.asarray(model_errors, float)
    transistor_errors = np.asarray(transistor_errors, float)
    if model_errors.ndim != 1 or model_errors.shape != transistor_errors.shape:
        raise StepError(f"{model_errors.size} model errors against {transistor_errors.size} transistor errors")
    if len(model_errors) < 2:
        raise StepError("the agreement needs the first error and at least one cycle after it")
    if not np.all(np.isfinite(model_errors)) or not np.all(np.isfinite(transistor_errors)):
        raise StepError("a phase error is missing or not finite")
    first = abs(transistor_errors[0])
    if not first > 0:
        raise StepError("the transistors' first error is zero, so the agreement has no scale")
    return float(np.max(np.abs(model_errors[1:] - transistor_errors[1:])) / first * 100)


# Transistor record

def check_record(transistor):
    """The transistor run's record, checked for every field the comparison uses."""
    if not isinstance(transistor, dict):
        raise StepError("the transistor record is not a dict")
    missing = [key for key in RECORD_KEYS if key not in transistor]
    if missing:
        raise StepError(f"the transistor record lacks {', '.join(missing)}")
    fitted = transistor["fitted"]
    if not isinstance(fitted, dict) or any(key not in fitted for key in FITTED_KEYS):
        raise StepError(f"the transistor record's fit needs {', '.join(FITTED_KEYS)}")
    errors = np.asarray(transistor["errors_s"], float)
    if errors.shape != (CYCLES + 1,) or not np.all(np.isfinite(errors)):
        raise StepError(f"the transistor record needs {CYCLES + 1} finite errors, has {errors.size}")
    if abs(errors[0] - transistor["start_s"]) > 0.01e-12:
        raise StepError("the transistor record's first error is not its start")
    for key in ("band", "preset", "pump_code"):
        if not isinstance(transistor[key], int) or isinstance(transistor[key], bool):
            raise StepError(f"the transistor record's {key} is not a whole number")
    if transistor["band"] != fitted["band"]:
        raise StepError(f"the run's band {transistor['band']} is not the fitted band {fitted['band']}")
    if not 0 <= transistor["preset"] <= model_loop.FINE_TOP or not 0 <= transistor["pump_code"] <= 15:
        raise StepError("the preset fine code or the pump code lies outside its range")
    codes = fitted["codes"]
    if not codes[0] <= transistor["lock_code"] <= codes[-1]:
        raise StepError(f"lock code {transistor['lock_code']} lies outside the fitted codes {codes[0]} to {codes[-1]}")
    loop_start.check_start(transistor["start_s"])
    return transistor


# Inputs measured at the corner

def measure_inputs(corner, folder, band):
    """The pump's tables, the filter and the detectors' offsets at this corner, each in its own folder."""
    local = copy(corner)
    local.folder = Path(folder)
    local.folder.mkdir(parents=True, exist_ok=True)
    before = ngspice.cpu_seconds()

    # Measure the pump first, since the filter's step needs its divider value and resistance
    with ThreadPoolExecutor(WORKERS) as pool:
        detectors = [pool.submit(model_inputs.pfd_offset, local), pool.submit(model_inputs.sampler_offset, local)]
        pump = model_inputs.pump_tables(local, local.folder / "pump")
        step = pool.submit(ringfit.filter_run, local, band, pump["vp0_v"], pump["r_ohm"], local.folder / "filter")
        inputs = {**pump, **step.result(), "pfd_offset_s": detectors[0].result(),
                  "sampler_offset_s": detectors[1].result()}
    inputs["cpu_s"] = ngspice.cpu_seconds() - before
    report(f"vp0 {inputs['vp0_v']:.4f} V, {inputs['r_ohm'] / 1e3:.3f} kOhm, {inputs['cp_f'] * 1e15:.1f} fF on vp, "
           f"PFD offset {inputs['pfd_offset_s'] * 1e12:.2f} ps, sampler offset "
           f"{inputs['sampler_offset_s'] * 1e12:.2f} ps, {inputs['cpu_s']:.0f} s of CPU")
    return inputs


# Model ring

def model_hz(fitted, code):
    """The model ring's frequency at a fine code, with a fraction, and vp at the fit's vp0: the period
    interpolated linearly between the fitted codes, as the table model does."""
    codes, periods = np.asarray(fitted["codes"], float), 1 / np.asarray(fitted["hz"], float)
    if not codes[0] <= code <= codes[-1]:
        raise StepError(f"fine code {code} lies outside the fitted codes")
    return 1 / float(np.interp(code, codes, periods))


def lock_shift(fitted, lock_code, vp):
    """The ring table's relative shift that puts the model's lock at lock_code with vp at the filter's divider
    value."""
    share = 1 + fitted["gain"] * (vp - fitted["vp0"])
    return TARGET_HZ / (model_hz(fitted, lock_code) * share) - 1


def lsb(fitted, code):
    """Relative frequency step of one fine code around a code."""
    low = min(max(int(math.floor(code)), fitted["codes"][0]), fitted["codes"][-1] - 1)
    return model_hz(fitted, low) / model_hz(fitted, low + 1) - 1


# Reference with placed edges

def reference_pwl(rises, vdd):
    """The reference source with a rising edge at each time given and a fall half a period later. Each edge
    has a corner on its crossing, 1 mV past the bridge's threshold, so that a time point falls there."""
    ramp, over = model_loop.REFERENCE_RAMP, model_loop.REFERENCE_OVER
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + REFERENCE_PERIOD / 2
        points += [(rise - ramp, 0.0), (rise, vdd / 2 + over), (rise + ramp, vdd),
                   (fall - ramp, vdd), (fall, vdd / 2 - over), (fall + ramp, 0.0)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise StepError("the reference edges overlap")
    lines, row = [], []
    for time, level in points:
        row.append(f"{time * 1e12:.4f}p {level:.6g}")
        if len(row) == 6:
            lines.append(" ".join(row))
            row = []
    if row:
        lines.append(" ".join(row))
    return "vref ref_in 0 pwl(" + "\n+ ".join(lines) + ")"


def regular_rises(count):
    return [1e-9 + k * REFERENCE_PERIOD for k in range(count)]


def first_compared(events):
    """The first compared reference edge (the first rise of ref_clk after pfd_en rises) and the first rise of
    fb after restart falls."""
    for name in ("ref_clk", "fb", "restart", "pfd_en"):
        if name not in events:
            raise waves.MeasureError(f"no {name} in the event record")
    times, values = events["restart"]
    falls = times[1:][(values[1:] == 0) & (values[:-1] == 1)]
    enabled = model_loop.rising_edges(events["pfd_en"])
    if len(falls) != 1 or len(enabled) != 1:
        raise StepError(f"restart fell {len(falls)} times and pfd_en rose {len(enabled)} times, not once each")
    reference = model_loop.rising_edges(events["ref_clk"])
    feedback = model_loop.rising_edges(events["fb"])
    compared, first = reference[reference > enabled[0]], feedback[feedback > falls[0]]
    if not len(compared) or not len(first):
        raise StepError("no reference or feedback edge after the loop closed")
    return float(compared[0]), float(first[0])


# Model runs

def model_run(name, corner, folder, spiceinit, files, tables, preset, shift, rises, stop):
    """One preset relock of the model loop with the reference's rising edges at rises."""
    values = model_loop.deck_values(corner, tables, folder, model_loop.SCENARIO_COLD, loop_start.RATIO, stop,
                                    shift_base=shift, preset=preset, reference=reference_pwl(rises, corner.vdd))
    events, _, cpu = model_loop.simulate(name, values, tables, corner.name, folder, spiceinit, files)
    return events, cpu


def step_errors(events, compared, cycles=CYCLES):
    """Phase errors at the first compared reference edge and the cycles after it, and the fine code that the
    controller drives half a cycle after each."""
    reference = model_loop.rising_edges(events["ref_clk"])
    reference = reference[reference >= compared - REFERENCE_PERIOD / 4][:cycles + 1]
    if len(reference) != cycles + 1:
        raise StepError(f"{len(reference)} compared reference edges, not {cycles + 1}")
    errors = waves.phase_errors(reference, model_loop.rising_edges(events["fb"]), REFERENCE_PERIOD)
    if np.any(np.isnan(errors)):
        raise StepError("a compared reference edge has no feedback edge within half a period")
    fine = model_loop.bus_at(events, "fine", 6, reference + REFERENCE_PERIOD / 2)
    return errors, fine


def run(corner, folder, transistor):
    """The model loop on the transistor run's phase step at this corner: measure the pump, filter and detector
    offsets, start the model from the same preset relock and first error, and run ten reference cycles.
    Returns the model's errors, the agreement and the CPU time."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    before = ngspice.cpu_seconds()
    check_record(transistor)
    fitted = transistor["fitted"]

    # Measure the inputs
    inputs = measure_inputs(corner, folder / "inputs", fitted["band"])
    tables = {key: inputs[key] for key in ("vp0_v", "r_ohm", "cp_f", "pfd_offset_s", "sampler_offset_s")}
    sweep, currents = model_loop.pump_shapes(inputs["vp_sweep_v"], inputs["vp0_v"], inputs["pump_vp_a"],
                                             inputs["icp_a"])
    files = {**settling.table_files(fitted, corner.name), **model_loop.pump_files(sweep, currents, corner.name)}

    # Put the model's lock on the transistors' lock code
    shift = lock_shift(fitted, transistor["lock_code"], inputs["vp0_v"])
    preset = {"band": transistor["band"], "fine": transistor["preset"], "pump": transistor["pump_code"]}
    report(f"band {preset['band']}, preset fine {preset['fine']}, pump code {preset['pump']}, lock code "
           f"{transistor['lock_code']:.2f} (fit {fitted.get('lock', math.nan):.2f}), ring shift {shift * 1e6:+.0f} ppm")
    spiceinit = model_loop.build(folder)

    # Probe where the first feedback edge falls against regular reference edges
    rises = regular_rises(PROBE_CYCLES)
    events, cpu = model_run("probe", corner, folder, spiceinit, files, tables, preset, shift, rises, rises[-1])
    compared, feedback = first_compared(events)
    closing = max(rise for rise in rises if rise < compared - REFERENCE_PERIOD / 2)
    model_cpu = cpu

    # Place the compared edge and the ten after it, and correct until the first error matches
    place = feedback - transistor["start_s"]
    for attempt in range(1, PLACE_RUNS + 1):
        placed = [place + k * REFERENCE_PERIOD for k in range(CYCLES + 2)]
        if placed[0] - closing < REFERENCE_PERIOD / 2 + 2 * model_loop.REFERENCE_RAMP:
            raise StepError(f"the first compared edge would come {(placed[0] - closing) * 1e9:.3f} ns after the "
                            "closing edge, before its fall")
        rises = [rise for rise in regular_rises(PROBE_CYCLES) if rise <= closing] + placed
        events, cpu = model_run(f"step{attempt}", corner, folder, spiceinit, files, tables, preset, shift, rises,
                                placed[-1] + REFERENCE_PERIOD / 4)
        model_cpu += cpu
        compared, _ = first_compared(events)
        spread = max(model_loop.check_reference(events, last=compared - REFERENCE_PERIOD / 4),
                     model_loop.check_reference(events, first=compared - REFERENCE_PERIOD / 4))
        errors, fine = step_errors(events, compared)
        report(f"step{attempt}: first error {errors[0] * 1e12:.2f} ps against the transistors' "
               f"{transistor['start_s'] * 1e12:.2f} ps, reference edges within {spread * 1e15:.0f} fs")
        if abs(errors[0] - transistor["start_s"]) < START_TOLERANCE:
            break
        place += errors[0] - transistor["start_s"]
    else:
        raise StepError(f"after {PLACE_RUNS} placed runs the first error is {errors[0] * 1e12:.2f} ps, not within "
                        f"{START_TOLERANCE * 1e12:g} ps of {transistor['start_s'] * 1e12:.2f} ps")

    agreement = agreement_pct(errors, transistor["errors_s"])
    report("model error by cycle, ps: " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    report("transistor error by cycle, ps: " + " ".join(f"{value * 1e12:.1f}" for value in transistor["errors_s"]))
    report(f"fine code by cycle, model: {' '.join(f'{code:.0f}' for code in fine)}; transistors: "
           f"{' '.join(str(code) for code in transistor['fine'])}")
    report(f"agreement {agreement:.1f}% of the first error, model runs {model_cpu:.0f} s of CPU")
    return {"errors_s": [float(value) for value in errors], "agreement_pct": agreement,
            "inputs_cpu_s": inputs["cpu_s"], "cpu_s": ngspice.cpu_seconds() - before, "model_cpu_s": model_cpu,
            "fine": [int(code) for code in fine], "shift": shift, "inputs": inputs}


# Python loop model

def python_step(transistor, inputs, cycles=CYCLES):
    """The Python loop model's phase error at the first compared edge and each cycle after it, from the same
    first error, preset code and pump code, at the gear that the preset relock holds: F = 2 in ACQUIRE, and
    F = 4 from the cycle after the second turn of the fine code's integer part. The sampler decides late when
    the error exceeds its offset, and the pump's charge follows the error less the PFD's offset."""
    check_record(transistor)
    fitted = transistor["fitted"]
    for key in ("icp_a", "r_ohm", "cp_f", "vp0_v", "pfd_offset_s", "sampler_offset_s"):
        if key not in inputs:
            raise StepError(f"the inputs lack {key}")
    loop = loopmodel.Loop(ratio=loop_start.RATIO, icp=inputs["icp_a"][transistor["pump_code"]], r=inputs["r_ohm"],
                          cp=inputs["cp_f"], kv=fitted["gain"] * TARGET_HZ,
                          lsb=lsb(fitted, transistor["lock_code"]), gear=ACQUIRE_GEAR)
    period = loop.period
    decay = math.exp(-period / (loop.r * loop.cp))
    proportional = loop.kv * loop.icp * loop.r * (1 - decay) / (period * TARGET_HZ)
    one = 1 << loopmodel.FRACTION_BITS

    # Start from the preset code with vp at the divider value
    accumulator, remainder = transistor["preset"] * one, 0
    codes = [transistor["preset"]] * (loop.registers + 2)
    gear, turns, direction, previous = ACQUIRE_GEAR, 0, 0, transistor["preset"]
    error, vp_share = transistor["start_s"], 0.0
    errors = []
    for _ in range(cycles + 1):
        errors.append(error)

        # Step the accumulator against the decision; a late edge lowers the code, which speeds the ring
        decision = -1 if error > inputs["sampler_offset_s"] else 1
        step = 1 << (loopmodel.FRACTION_BITS - gear)
        accumulator, remainder, code = sampler_loop.accumulate(accumulator, remainder, decision, step)
        codes.append(code)
        codes.pop(0)

        # Count turns of the integer part
        whole = accumulator >> loopmodel.FRACTION_BITS
        if whole != previous:
            moved = 1 if whole > previous else -1
            if direction and moved != direction:
                turns += 1
                if turns == SETTLE_TURNS:
                    gear = SETTLE_GEAR
            direction, previous = moved, whole

        # Run the ring a cycle on the written code and the pump's charge
        vp_share = decay * vp_share + proportional * (error - inputs["pfd_offset_s"])
        late = loop.decoder_delay
        written = (1 - late) * codes[-1 - loop.registers] + late * codes[-2 - loop.registers]
        error += period * (loop.lsb * (written - transistor["lock_code"]) - vp_share)
    return errors


# Plot

def plot(path, corner_name, transistor, model, python):
    """Phase error against reference cycle for the transistors, the model loop and the Python loop model."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    series = [("transistors", transistor["errors_s"], "o-"), ("model loop", model["errors_s"], "s--"),
              ("Python loop model", python, "^:")]
    lengths = {len(values) for _, values, _ in series}
    if len(lengths) != 1:
        raise StepError(f"the three records hold {sorted(lengths)} cycles, not the same number")
    figure, axis = plt.subplots(figsize=(5, 3))
    for label, values, style in series:
        axis.plot(range(len(values)), np.asarray(values, float) * 1e12, style, markersize=4, label=label)
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("phase error (ps)")
    axis.set_title(f"Phase step at {corner_name}, N = {loop_start.RATIO}, band {transistor['band']}")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return Path(path)


def compare(corner, folder, transistor, plot_path):
    """Run the model loop on the transistor record, then the Python loop model's step, plot the three to
    plot_path and keep the figures in model_step.json in the folder. Returns the model's result and the Python
    loop model's errors."""
    folder = Path(folder)
    model = run(corner, folder, transistor)
    python = python_step(transistor, model["inputs"])
    report("Python model error by cycle, ps: " + " ".join(f"{value * 1e12:.1f}" for value in python))
    plot(plot_path, corner.name, transistor, model, python)
    saved = {key: value for key, value in model.items() if key != "inputs"}
    saved["python_errors_s"] = python
    saved["inputs"] = {key: value for key, value in model["inputs"].items() if key != "pump_vp_a"}
    (folder / "model_step.json").write_text(json.dumps(saved, indent=1, default=float) + "\n")
    return model, python


def main(arguments):
    """Run the comparison on a transistor record (JSON) with the corner that signoff's variables give."""
    if len(arguments) != 2:
        raise StepError("give a transistor record (JSON) and a run folder")
    corner = ngspice.Corner()
    transistor = json.loads(Path(arguments[0]).read_text())
    folder = Path(arguments[1])
    model, _ = compare(corner, folder, transistor, folder / f"phase_step_{corner.name}.png")
    for name in ("agreement_pct", "inputs_cpu_s", "model_cpu_s", "cpu_s"):
        print(f"{name} = {model[name]:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StepError, waves.MeasureError, model_loop.ModelError, ngspice.SimulationError) as error:
        print(f"model step failed: {error}", file=sys.stderr)
        sys.exit(1)
