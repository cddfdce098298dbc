"""Jitter estimate"""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from slotune import loopmodel, noise
from slotune.ngspice import Corner, SimulationError, cpu_seconds, fill, run, wire_load
from slotune.pfd_charge import code_lines, stage
from slotune.ring import held_code_sources, start_file
from slotune.waves import MeasureError, crossings, pulse_widths, read_table

ROOT = Path(__file__).resolve().parents[1]

RATIO = 16
FINE = 32
NODES = 3
WORKERS = 2

# Kick each node in turn, a little over two periods apart, so that the 14 kicks of a node step through its
# cycle in fourteenths. A 5 fC kick is under 2% of a node's charge swing and moves an edge by at most 1 ps.
KICKS = 42
KICK_CHARGE = 5e-15
KICK_EDGE = 2e-12
KICK_SPACING = 2 + 1 / KICKS
SETTLE = 1.0
START = 3e-9

# Step at most 2 ps. Both rings share every step, so the step's error cancels in each kick's shift: at tt the
# ISF's rms and mean and the jitter moved by 0.3% at most between 4 ps and 2 ps. 4 ps took half the CPU time,
# but at ff with the pump's diode halved it stopped with a time step too small at vp (a singular varactor
# drain node), and 2 ps ran.
MAX_STEP = "2p"

# Freeze the ring at this many points of one cycle, and take .noise at one point a decade
NOISE_POINTS = 24
SHUNT_OHM = 1e9
NOISE_LOWEST, NOISE_HIGHEST = 1e4, 1e8

SOURCES = ("ring", "resistor", "pump", "bias", "sigma_delta", "sampler")

# Integrate the sampler's phase error up to half the reference, since it samples once a cycle. The ring noise
# that folds from above is left out, which reads sigma about 1% low and so the gain's top about 1% high.
SAMPLER_HIGHEST_HZ = 0.5 / loopmodel.REFERENCE_PERIOD
NOTE = ("jitter is an estimate from simulated sensitivities (ISF from charge kicks) and device .noise, "
        "not from a noise transient: ngspice's devices are silent in transient")


def report(text):
    sys.stderr.write(f"noise: {text}\n")
    sys.stderr.flush()


# Impulse sensitivity

def kick_schedule(period, start=START, count=KICKS):
    """Node (1 to 3) and centre time of each kick."""
    return [(k % NODES + 1, start + k * KICK_SPACING * period) for k in range(count)]


def kick_sources(kicks, charge=KICK_CHARGE, edge=KICK_EDGE):
    """One current source a node, with a triangular pulse of the given charge at each of its kicks."""
    peak = charge / edge
    lines = []
    for node in range(1, NODES + 1):
        points = ["0 0"]
        for _, time in [kick for kick in kicks if kick[0] == node]:
            points += [f"{(time - edge) * 1e12:.3f}p 0", f"{time * 1e12:.3f}p {peak:.6g}",
                       f"{(time + edge) * 1e12:.3f}p 0"]
        lines.append(f"ikick{node} 0 n{node} pwl({' '.join(points)})")
    return "\n".join(lines)


def isf_deck(corner, band, vp, kicks, stop):
    return fill((ROOT / "benches" / "ring_isf.sp").read_text(), {
        "PREAMBLE": corner.preamble(), "ROOT": ROOT, "VP": f"{vp:.5g}",
        "LINES": "\n".join(held_code_sources(corner.vdd, band, FINE)),
        "KICKS": kick_sources(kicks), "STOP": f"{stop * 1e12:.0f}p", "MAXSTEP": MAX_STEP})


def isf_measure(table, kicks, vdd, charge=KICK_CHARGE):
    """ISF (rad/C) of each node as Fourier coefficients over the node's own phase, and the reference's period."""
    level = vdd / 2
    rises = {node: crossings(table["time"], table[f"v(m{node})"], level, "rise") for node in range(1, NODES + 1)}
    if min(len(edges) for edges in rises.values()) < 4:
        raise MeasureError("the reference ring made fewer than four cycles")
    period = float(np.mean(np.diff(rises[1][len(rises[1]) // 2:])))
    pairs = [(crossings(table["time"], table[f"v(n{node})"], level, edge),
              crossings(table["time"], table[f"v(m{node})"], level, edge))
             for node in range(1, NODES + 1) for edge in ("rise", "fall")]
    times = np.array([time for _, time in kicks])
    shifts = noise.kick_shifts(pairs, times, period, SETTLE * period)
    found = {}
    for node in range(1, NODES + 1):
        mine = np.array([k for k, (owner, _) in enumerate(kicks) if owner == node])
        phases = noise.kick_phases(times[mine], rises[node], period)
        isf = shifts[mine] / charge
        found[node] = {"phases": phases, "isf": isf, "coefficients": noise.fourier_fit(phases, isf)}
        report(f"node n{node}: ISF rms {noise.isf_rms(found[node]['coefficients']) * 1e-15:.4f} rad/fC, "
               f"dc {noise.isf_dc(found[node]['coefficients']) * 1e-15:+.4f} rad/fC from {len(mine)} kicks")
    return found, period, rises


def freeze_points(table, rises, period, count=NOISE_POINTS):
    """Node voltages of the reference ring at count points spread over its last whole cycle, and the phase of
    n1 at each."""
    last = rises[1][-1]
    times = last - period + period * np.arange(count) / count
    voltages = [[float(np.interp(time, table["time"], table[f"v(m{node})"])) for node in range(1, NODES + 1)]
                for time in times]
    return voltages, noise.kick_phases(times, rises[1], period)


# Device noise

def ring_noise_deck(corner, band, vp, voltages, first):
    # Shunt every node with 1 GOhm, since at ff (-40 C) the fine capacitors' inner nodes leave the frozen ring
    # without an operating point and each point fails after 50 s. Its noise lies seven decades under a node's.
    steps = [f"option rshunt={SHUNT_OHM:g}"]
    for k, held in enumerate(voltages, first):
        steps += [f"alter vhold{node} dc = {value:.6f}" for node, value in enumerate(held, 1)]
        steps += [f"noise v(sense1) vhold1 dec 1 {NOISE_LOWEST:g} {NOISE_HIGHEST:g} 1", "setplot previous",
                  f"wrdata point{k}.txt onoise_spectrum onoise_n.xring.xstage1.nmn onoise_n.xring.xstage1.nmp",
                  "destroy all"]
    return fill((ROOT / "benches" / "ring_noise.sp").read_text(), {
        "PREAMBLE": corner.preamble(), "ROOT": ROOT, "VP": f"{vp:.5g}",
        "LINES": "\n".join(held_code_sources(corner.vdd, band, FINE)),
        "POINTS": "\n".join(steps)})


def read_spectra(path):
    """Frequency and each named density of an ngspice wrdata file of a noise plot; a name that appears twice
    keeps its first column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no noise file")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 4:
        raise MeasureError(f"{path}: fewer than three frequencies")
    header = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a row that is not numbers") from None
    if rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[1]} values for {len(header)} names")
    spectra = {}
    for k, name in enumerate(header):
        if name != "frequency":
            spectra.setdefault(name, rows[:, k])
    if "frequency" not in header or "onoise_spectrum" not in spectra:
        raise MeasureError(f"{path}: no frequency or onoise_spectrum column")
    return rows[:, header.index("frequency")], spectra


def device_totals(spectra):
    """Each device's own density: a name whose components (name_id, name_1overf, name_thermal, ...) follow it."""
    names = [name for name in spectra if name.startswith("onoise_") and name != "onoise_spectrum"]
    return {name[len("onoise_"):]: spectra[name] for name in names
            if any(other.startswith(name + "_") for other in names)}


def group_power(totals, prefixes):
    """Summed noise power of the devices whose names begin with one of the prefixes."""
    chosen = [power ** 2 for name, power in totals.items() if name.startswith(prefixes)]
    if not chosen:
        raise MeasureError(f"no device begins with {', '.join(prefixes)}")
    return np.sum(chosen, axis=0)


def ring_point(path):
    """White level and flicker coefficient of the NMOS, the PMOS and the rest at n1 at one frozen point."""
    frequency, spectra = read_spectra(path)
    names = {"nmos": "onoise_n.xring.xstage1.nmn", "pmos": "onoise_n.xring.xstage1.nmp"}
    missing = [name for name in names.values() if name not in spectra]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    rest = spectra["onoise_spectrum"] ** 2 - sum(spectra[name] ** 2 for name in names.values())
    parts = {kind: noise.split_spectrum(frequency, spectra[name]) for kind, name in names.items()}
    parts["rest"] = noise.split_spectrum(frequency, np.sqrt(np.maximum(rest, 1e-60)))
    return parts


def pump_deck(corner, vp, code):
    return fill((ROOT / "benches" / "pump_noise.sp").read_text(), {
        "PREAMBLE": corner.preamble(), "VP": f"{vp:.5g}", "VDD": f"{corner.vdd:g}",
        "STAGES": "\n".join(stage("up", "up_drive", "up") + stage("dn", "dn_drive", "dn")),
        "CODE_SOURCES": "\n".join(code_lines(code)),
        "LOWEST": f"{NOISE_LOWEST:g}", "HIGHEST": f"{NOISE_HIGHEST:g}"})


def pump_levels(folder):
    """White level and flicker coefficient of the noise current into vp: the filter's resistors, and the pump's
    own devices and its bias with the pump on and off."""
    levels = {}
    frequency, spectra = read_spectra(folder / "filter_noise.txt")
    levels["resistor"] = noise.split_spectrum(frequency, np.sqrt(group_power(device_totals(spectra), ("r.xfilter.",))))
    for state in ("on", "off"):
        frequency, spectra = read_spectra(folder / f"pump_{state}_noise.txt")
        totals = device_totals(spectra)
        bias = group_power(totals, ("n.xbias.", "r.xbias."))
        pump = np.maximum(spectra["onoise_spectrum"] ** 2 - bias, 1e-60)
        levels[f"pump_{state}"] = noise.split_spectrum(frequency, np.sqrt(pump))
        levels[f"bias_{state}"] = noise.split_spectrum(frequency, np.sqrt(np.maximum(bias, 1e-60)))
    return levels


def on_time(record, vdd):
    """Time that up and dn each conduct in lock: the shortest pulse of each in the PFD's charge record, which is
    the reset overlap, averaged over the two."""
    table = read_table(record, ["v(up)", "v(dn)"])
    shortest = []
    for name in ("v(up)", "v(dn)"):
        widths = pulse_widths(table["time"], table[name], vdd / 2)
        if len(widths) < 3:
            raise MeasureError(f"{record}: {len(widths)} whole {name} pulses, fewer than 3")
        shortest.append(float(np.min(widths)))
    if min(shortest) <= 0:
        raise MeasureError(f"{record}: a pulse of no width")
    return sum(shortest) / 2


# Loop model

def spectra_by_source(loop, frequency, ring, levels, duty):
    """Output phase noise S_phi (rad^2/Hz) of each source at the frequencies given."""
    highpass = np.abs(noise.highpass(loop, frequency)) ** 2
    through_vp = np.abs(noise.vp_phase(loop, frequency)) ** 2 * highpass

    def current(name):
        white, flicker = levels[name]
        return white + flicker / frequency

    def gated(name):
        on = noise.duty_weighted(*levels[f"{name}_on"], duty)
        off = noise.duty_weighted(*levels[f"{name}_off"], 1 - duty)
        return on[0] + off[0] + (on[1] + off[1]) / frequency

    return {
        "ring": noise.free_running(frequency, *ring) * highpass,
        "resistor": current("resistor") * through_vp,
        "pump": gated("pump") * through_vp,
        "bias": gated("bias") * through_vp,
        "sigma_delta": noise.sigma_delta_phase(loop, frequency) * highpass,
        "sampler": noise.sampler_phase(loop, frequency),
    }


def ring_terms(isf, points, phases):
    """White and flicker terms of the ring summed over its nodes and devices. Every stage is the same cell, so
    node m's sources at its own phase x are taken as those of n1 at x."""
    white, flicker = 0.0, 0.0
    for node in range(1, NODES + 1):
        gamma = noise.fourier_value(isf[node]["coefficients"], phases)
        for kind in ("nmos", "pmos", "rest"):
            levels = np.array([point[kind] for point in points])
            terms = noise.cycle_source(gamma, levels[:, 0], levels[:, 1])
            white, flicker = white + terms[0], flicker + terms[1]
    return white, flicker


def plot(frequency, phase_noise, corner_name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4))
    for name, values in phase_noise.items():
        axes.semilogx(frequency, noise.ssb_dbc(values), linewidth=2 if name == "total" else 1,
                      color="black" if name == "total" else None, label=name.replace("_", "-"))
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at 4 GHz by source, corner {corner_name} (estimate)")
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -200))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


# Runs

def estimate(corner, tables, folder, pfd_record=None, plot_path=None):
    """Integrated jitter at 4 GHz from 10 kHz to 100 MHz by source, and the rms phase error at the sampler,
    from this corner's tables. Both are taken in the loop at the sampler's nominal gain, whose bandwidth
    shapes the noise that sets the gain's other end."""
    folder = Path(folder)
    begun = cpu_seconds()
    os.environ["OMP_NUM_THREADS"] = "1"
    entry = loopmodel.ratio_loops(tables)[RATIO]
    loop, band, code = entry["loop"], entry["band"], entry["pump"]
    vp = loopmodel.need(tables, "vp0_v")
    fine_hz = loopmodel.need(tables, "fine_hz")
    if tables.get("fine_band") != band or len(fine_hz) <= FINE:
        raise MeasureError(f"the fine table is of band {tables.get('fine_band')}, not N = {RATIO}'s band {band}")
    period = 1 / fine_hz[FINE]
    record = Path(pfd_record or corner.folder / "pfd" / "pfd_charge.txt")
    duty = on_time(record, corner.vdd) / loop.period
    report(f"N = {RATIO}: band {band}, fine {FINE}, {fine_hz[FINE] / 1e9:.4f} GHz, pump code {code}, "
           f"vp {vp:.4f} V, pump on {duty * loop.period * 1e12:.2f} ps a cycle, wire load {wire_load()}")

    # Kick the ring, and take the pump, bias and filter noise meanwhile
    kicks = kick_schedule(period)
    stop = round((kicks[-1][1] + (1 + SETTLE) * KICK_SPACING * period) * 1e12) * 1e-12
    for name in ("isf", "pump_noise", "ring_noise_1", "ring_noise_2"):
        start_file(folder / name)
    with ThreadPoolExecutor(WORKERS) as pool:
        report(f"isf: {len(kicks)} kicks of {KICK_CHARGE * 1e15:g} fC, {stop * 1e9:.1f} ns")
        isf_run = pool.submit(run, isf_deck(corner, band, vp, kicks, stop), folder / "isf", "isf")
        pump_run = pool.submit(run, pump_deck(corner, vp, code), folder / "pump_noise", "pump_noise")
        pump_run.result()
        isf_run.result()
        table = read_table(folder / "isf" / "isf.txt", [f"v({kind}{node})" for kind in "nm" for node in (1, 2, 3)],
                           stop=stop)
        isf, ring_period, rises = isf_measure(table, kicks, corner.vdd)

        # Freeze the ring at points of its cycle, half the points a worker
        voltages, phases = freeze_points(table, rises, ring_period)
        half = len(voltages) // 2
        runs = [pool.submit(run, ring_noise_deck(corner, band, vp, part, first), folder / f"ring_noise_{k + 1}",
                            f"ring_noise_{k + 1}")
                for k, (first, part) in enumerate(((0, voltages[:half]), (half, voltages[half:])))]
        for future in runs:
            future.result()
    points = [ring_point(folder / f"ring_noise_{1 if k < half else 2}" / f"point{k}.txt")
              for k in range(len(voltages))]
    levels = pump_levels(folder / "pump_noise")
    expected = noise.resistor_current(loop.r, corner.temp + 273.15)
    report(f"filter noise {levels['resistor'][0]:.3e} A^2/Hz, 4kT/R of the measured R {expected:.3e} A^2/Hz")

    # Shape each source by its transfer and integrate
    ring = ring_terms(isf, points, phases)
    frequency = noise.band()
    output_hz = RATIO / loop.period
    phase_noise = spectra_by_source(loop, frequency, ring, levels, duty)
    jitters = {name: noise.jitter_s(frequency, values, output_hz) for name, values in phase_noise.items()}
    phase_noise["total"] = sum(phase_noise.values())
    at_sampler = noise.band(noise.LOWEST_HZ, SAMPLER_HIGHEST_HZ)
    sigma = noise.sampler_sigma_s(at_sampler, spectra_by_source(loop, at_sampler, ring, levels, duty), output_hz)
    report(f"sampler: {sigma * 1e12:.4f} ps rms of random phase error up to {SAMPLER_HIGHEST_HZ / 1e6:g} MHz, "
           f"gain {loopmodel.nominal_gain(loop) * 1e-12:.3f} to {loopmodel.noise_gain(sigma) * 1e-12:.3f} /ps")
    if plot_path:
        plot(frequency, phase_noise, corner.name, Path(plot_path))

    free = noise.free_running(np.array([1e6]), *ring)[0]
    figures = {"jitter_ps": noise.total_s(jitters.values()) * 1e12}
    figures.update({f"jitter_{name}_ps": value * 1e12 for name, value in jitters.items()})
    figures.update({
        "sampler_sigma_ps": sigma * 1e12,
        "ring_free_1mhz_dbc": float(noise.ssb_dbc(free)),
        "ring_flicker_corner_hz": ring[1] / ring[0] if ring[0] > 0 else 0.0,
        "isf_rms_rad_per_fc": float(np.mean([noise.isf_rms(isf[n]["coefficients"]) for n in isf])) * 1e-15,
        "isf_dc_rad_per_fc": float(np.mean([noise.isf_dc(isf[n]["coefficients"]) for n in isf])) * 1e-15,
        "ring_period_ps": ring_period * 1e12,
        "pump_on_ps": duty * loop.period * 1e12,
        "dither_ps": loopmodel.dither_s(loop) * 1e12,
        "noise_cpu_s": cpu_seconds() - begun,
    })
    return figures


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("give the model bench's model_tables.json of this corner")
    path = Path(arguments[0])
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    corner = Corner()
    tables = json.loads(path.read_text())
    if tables.get("corner") != corner.name:
        raise MeasureError(f"{path} holds corner {tables.get('corner')}, not {corner.name}")
    corner.folder.mkdir(parents=True, exist_ok=True)
    start_file(corner.folder)
    figures = estimate(corner, tables, corner.folder, path.parent / "pfd" / "pfd_charge.txt",
                       corner.folder / f"phase_noise_{corner.name}.png")
    print(f"note: {NOTE}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, MeasureError, noise.NoiseError, loopmodel.ModelError, json.JSONDecodeError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
