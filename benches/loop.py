#!/usr/bin/env python3
"""Whole transistor loop"""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from slotune import ngspice, waves  # noqa: E402
from slotune.fine import lines as fine_lines  # noqa: E402

REFERENCE_PERIOD = 4e-9
FIRST_EDGE = 1e-9
RATIO = 16
CYCLES = 40
GEAR = 2
PUMP_CODE = 7
PRESET_OFFSET = -4
RESTART_LEAD = 60e-12
TIE = "100"

# Band and fine code near 4.0 GHz at the typical corner, from the osc bench
BAND = 49
LOCK_GUESS = 44


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def ties(names, values):
    """Static inputs, each through a resistor from a rail."""
    return "\n".join(f"rtie_{name} {name} {'vdd' if value else '0'} {TIE}" for name, value in zip(names, values))


def ps(seconds):
    return f"{seconds * 1e12:.1f}p"


FINE_PORTS = " ".join([*(f"c{i}" for i in range(4)), *(f"w{i}" for i in range(4)), *(f"r{i}" for i in range(4)),
                       *(f"s{i}" for i in range(3))])
RING_BODY = """\
xring vp {bands} {fine_ports} n1 n2 n3 vdd 0 ring
xout n2 clk_out vdd 0 out_buf
cspine clk_out 0 {{50f*cscale}}
xdiv2 n3 restart clk_half clk_half_b vdd 0 div2
xdivm clk_half m0 m1 restart fb vdd 0 divm
"""


def lock_code_deck(corner, codes, dwell):
    """The ring with its loads at two fine codes, the lines driven straight, vp at its divider value."""
    band_names = [f"band{i}" for i in range(8)]
    sources = []
    for name in FINE_PORTS.split():
        points = []
        for index, code in enumerate(codes):
            level = corner.vdd * fine_lines(code)[name]
            start = index * dwell
            points += [f"{ps(start + 10e-12)} {level}", f"{ps(start + dwell)} {level}"]
        sources.append(f"vline_{name} {name}_src 0 pwl(0 {corner.vdd * fine_lines(codes[0])[name]} {' '.join(points)})")
        sources.append(f"rline_{name} {name}_src {name} {TIE}")
    stop = dwell * len(codes)
    return f"""* Ring frequency at two fine codes
{corner.preamble()}
.include "{ROOT / 'spice' / 'ring.sp'}"
.options method=trap
vdd vdd 0 {{vdd}}
{ties(band_names, bits(BAND, 8))}
{ties(['m0', 'm1'], bits(RATIO // 2 - 6, 2))}
vrestart restart 0 {{vdd}}
{chr(10).join(sources)}
{RING_BODY.format(bands=' '.join(band_names), fine_ports=FINE_PORTS)}
xfilter vp vdd 0 prop_filter
.ic v(n1)=0 v(n2)={{vdd}}
.control
tran 1p {ps(stop)} 0 2p
set wr_singlescale
set wr_vecnames
wrdata ring.txt n1
.endc
.end
"""


def find_lock_code(corner):
    """Fine code, with a fraction, at which the ring runs at exactly N times the reference."""
    codes, dwell = (LOCK_GUESS - 8, LOCK_GUESS + 8), 3e-9
    ngspice.run(lock_code_deck(corner, codes, dwell), corner.folder, "ring_codes")
    table = waves.read_table(corner.folder / "ring.txt", ["n1"], stop=dwell * len(codes))
    edges = waves.crossings(table["time"], table["n1"], corner.vdd / 2)
    found = [waves.frequency(edges, index * dwell + 1e-9, (index + 1) * dwell) for index in range(len(codes))]
    print(f"loop: ring at fine {codes[0]} {found[0] / 1e9:.4f} GHz, fine {codes[1]} {found[1] / 1e9:.4f} GHz",
          file=sys.stderr, flush=True)
    return lock_code_between(codes, found, RATIO / REFERENCE_PERIOD)


def lock_code_between(codes, frequencies, target):
    """Fine code at the target frequency, and the frequency at any code, on the line through two codes.
    A higher code must give a lower frequency, and the target must lie between the two."""
    (low, high), (fast, slow) = codes, frequencies
    if not (high > low and slow < target < fast):
        raise waves.MeasureError(f"{target / 1e9:.4f} GHz is not between fine {low} ({fast / 1e9:.4f} GHz) "
                                 f"and fine {high} ({slow / 1e9:.4f} GHz)")
    slope = (slow - fast) / (high - low)
    return low + (target - fast) / slope, lambda code: fast + slope * (code - low)


def logic_lines(preset, gear):
    """The integrator in d_cosim, with a kit buffer on the analog side of every bridge. Preset and gear are
    constant in this run, so they enter as digital constants and need no bridge."""
    inputs = ["clk", "rst", "early"]
    fines = [f"fine{i}" for i in reversed(range(6))]
    constants = [(f"preset{i}", bit) for i, bit in reversed(list(enumerate(bits(preset, 6))))]
    constants += [(f"gear{i}", bit) for i, bit in reversed(list(enumerate(bits(gear, 4))))]
    lines = ["* Logic, bridges and bridge buffers",
             ".model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
             ".model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p)",
             '.model integrator d_cosim simulation="ivlng" sim_args=["integrator.vvp"] delay=1p',
             ".model logic_one d_pullup (load=1f)",
             ".model logic_zero d_pulldown (load=1f)",
             "xin_clk ref_clk clk_in vdd_logic 0 bridge_buf",
             "xin_rst rst_n rst_in vdd_logic 0 bridge_buf",
             "xin_early early early_in vdd_logic 0 bridge_buf",
             f"ain [{' '.join(name + '_in' for name in inputs)}] [{' '.join(name + '_d' for name in inputs)}] logic_in"]
    lines += [f"a{name} {name}_d {'logic_one' if bit else 'logic_zero'}" for name, bit in constants]
    lines.append(f"alogic [{' '.join(name + '_d' for name in inputs + [name for name, _ in constants])}] "
                 f"[{' '.join(name + '_d' for name in fines)}] integrator")
    lines.append(f"aout [{' '.join(name + '_d' for name in fines)}] [{' '.join(name + '_out' for name in fines)}] logic_out")
    lines += [f"xout_{name} {name}_out {name} vdd_logic 0 bridge_buf" for name in fines]
    return "\n".join(lines)


def loop_deck(corner, preset, ring_period):
    """The whole loop: every block in transistors, the integrator in d_cosim."""
    stop = FIRST_EDGE + (CYCLES + 2) * REFERENCE_PERIOD
    band_names = [f"band{i}" for i in range(8)]
    # Release restart about N ring periods before the first compared reference edge. Where the first feedback
    # edge then lands depends on where the ring's edges fall against the release, so the start error is measured.
    first_compare = FIRST_EDGE + 2 * REFERENCE_PERIOD
    restart_end = first_compare + RESTART_LEAD - RATIO * ring_period
    enable_at = first_compare - REFERENCE_PERIOD / 2
    reset_end = FIRST_EDGE + REFERENCE_PERIOD + 1e-9
    logic = logic_lines(preset, GEAR)
    return f"""* Slotune loop at {RATIO * 250} MHz
{corner.preamble()}
.include "{ROOT / 'spice' / 'ring.sp'}"
* A 10 GOhm shunt on every node lets the operating point of the held dividers and latches solve
.options method=trap rshunt=1e10

* Supplies
vdd vdd 0 {{vdd}}
vlogic vdd_logic 0 {{vdd}}

* Reference, 250 MHz with 50 ps edges
vref ref_src 0 pulse(0 {{vdd}} {ps(FIRST_EDGE - 25e-12)} 50p 50p {ps(REFERENCE_PERIOD / 2 - 50e-12)} {ps(REFERENCE_PERIOD)})
rref ref_src ref_in 50

* Settings from the logic
{ties(band_names, bits(BAND, 8))}
{ties(['m0', 'm1'], bits(RATIO // 2 - 6, 2))}
{ties([f'code{i}' for i in range(4)], bits(PUMP_CODE, 4))}
vrestart restart_src 0 pwl(0 {{vdd}} {ps(restart_end)} {{vdd}} {ps(restart_end + 20e-12)} 0)
rrestart restart_src restart {TIE}
venable enable_src 0 pwl(0 0 {ps(enable_at)} 0 {ps(enable_at + 20e-12)} {{vdd}})
renable enable_src enable {TIE}
vreset reset_src 0 pwl(0 0 {ps(reset_end)} 0 {ps(reset_end + 20e-12)} {{vdd}})
rreset reset_src rst_n {TIE}

{logic}
* Blocks
xref ref_in ref_clk vdd 0 ref_buf
xdecoder {' '.join(f'fine{i}' for i in range(6))} ref_clk {FINE_PORTS} vdd 0 fine_decoder
{RING_BODY.format(bands=' '.join(band_names), fine_ports=FINE_PORTS)}
xpfd ref_clk fb enable up dn vdd 0 pfd
xbias ibias ibias_p vdd 0 bias
rbias_p ibias_p 0 {TIE}
xpump up dn {' '.join(f'code{i}' for i in range(4))} ibias vp vdd 0 pump
xfilter vp vdd 0 prop_filter
xsampler ref_clk fb early vdd 0 sampler
.ic v(n1)=0 v(n2)={{vdd}}

.control
tran 1p {ps(stop)} 0 3p
rusage everything
set wr_singlescale
set wr_vecnames
wrdata loop.txt ref_clk fb vp early i(vdd) {' '.join(f'fine{i}' for i in range(6))}
.endc
.end
"""


def measure(corner, stop):
    names = ["ref_clk", "fb", "vp", "i(vdd)"] + [f"fine{i}" for i in range(6)]
    table = waves.read_table(corner.folder / "loop.txt", names, stop=stop)
    time, half = table["time"], corner.vdd / 2
    reference = waves.crossings(time, table["ref_clk"], half)
    feedback = waves.crossings(time, table["fb"], half)
    compared = reference[reference > FIRST_EDGE + 1.5 * REFERENCE_PERIOD]
    errors = waves.phase_errors(compared, feedback, REFERENCE_PERIOD)
    if np.isnan(errors[0]):
        raise waves.MeasureError("the first compared reference edge has no feedback edge within half a period")
    lock = waves.settled_error(compared, feedback, REFERENCE_PERIOD)
    window = compared[-21], compared[-1]
    power = waves.supply_power(time, table["i(vdd)"], corner.vdd, *window)
    code = sum((table[f"fine{i}"] > half) * (1 << i) for i in range(6))
    history = [int(np.interp(edge + REFERENCE_PERIOD / 4, time, code)) for edge in compared]
    return {"errors": errors, "lock": lock, "start": errors[0], "power": power, "history": history,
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


def main():
    corner = ngspice.Corner()
    # Stop at the other corners: the whole loop runs at the typical corner only, and the settling run and
    # ten-cycle run that stand for it elsewhere are not built yet
    if corner.name != "tt":
        sys.exit(f"loop: corner {corner.name} needs the settling run and the ten-cycle run, which are not built yet")
    print(f"loop: corner {corner.name}, N = {RATIO}, band {BAND}, gear {GEAR}", file=sys.stderr, flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(corner.folder / "integrator.vvp"),
                    str(ROOT / "rtl" / "slotune_integrator.sv"), str(ROOT / "rtl" / "integrator_cosim.sv")], check=True)

    lock_code, frequency_at = find_lock_code(corner)
    preset = int(round(lock_code)) + PRESET_OFFSET
    ring_period = 1 / frequency_at(preset)
    print(f"loop: lock at fine {lock_code:.2f}, preset {preset}", file=sys.stderr, flush=True)

    stop = FIRST_EDGE + (CYCLES + 2) * REFERENCE_PERIOD
    before = ngspice.cpu_seconds()
    ngspice.run(loop_deck(corner, preset, ring_period), corner.folder, "loop")
    loop_cpu = ngspice.cpu_seconds() - before

    result = measure(corner, stop)
    plot(corner, result, lock_code)
    print("loop: phase error by cycle, ps: " + " ".join(f"{value * 1e12:.1f}" for value in result["errors"]), file=sys.stderr)
    print("loop: fine code by cycle: " + " ".join(map(str, result["history"])), file=sys.stderr)
    print(f"lock_error_ps = {abs(result['lock']) * 1e12:.3f}")
    print(f"lock_error_signed_ps = {result['lock'] * 1e12:.3f}")
    print(f"start_error_ps = {abs(result['start']) * 1e12:.3f}")
    print(f"power_mw = {result['power'] * 1e3:.4f}")
    print(f"lock_code = {lock_code:.3f}")
    print(f"preset_code = {preset}")
    print(f"cpu_s = {loop_cpu:.1f}")


if __name__ == "__main__":
    main()
