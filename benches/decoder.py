#!/usr/bin/env python3
"""Fine decoder and clock buffer bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from slotune.ngspice import Corner, SimulationError, cpu_seconds, run  # noqa: E402
from slotune.fine import lines as expected_lines  # noqa: E402
from slotune.waves import MeasureError, crossings, edge_durations, read_table, supply_power  # noqa: E402

REFERENCE_PERIOD = 4e-9
FIRST_REFERENCE_EDGE = 1e-9
LOGIC_DELAY = 80e-12
DATA_EDGE = 30e-12
REFERENCE_EDGE = 50e-12
OUT_EDGE_FREQUENCY = 4.5e9
OUT_POWER_FREQUENCY = 4.0e9
MARK_SPACING = 20e-12
MARK_WINDOW = 300e-12
BUFFER_STOP = 6e-9
BUFFER_SETTLE = 0.5e-9
CODES = list(range(64)) + list(range(62, -1, -1))
LINES = ["c0", "c1", "c2", "c3", "w0", "w1", "w2", "w3", "r0", "r1", "r2", "r3", "s0", "s1", "s2"]


def spiceinit(folder):
    """Write the run folder's ngspice start-up file."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def code_waveforms(vdd):
    """PWL points of fine0 to fine5, one code a reference period, changing just after the rising edge."""
    points = [[(0.0, vdd * ((CODES[0] >> bit) & 1))] for bit in range(6)]
    for k in range(1, len(CODES)):
        change = FIRST_REFERENCE_EDGE + k * REFERENCE_PERIOD + LOGIC_DELAY
        for bit in range(6):
            old, new = (CODES[k - 1] >> bit) & 1, (CODES[k] >> bit) & 1
            if old != new:
                points[bit] += [(change, vdd * old), (change + DATA_EDGE, vdd * new)]
    return [" ".join(f"{t:.6e} {v:.4f}" for t, v in bit) for bit in points]


def time_marks(stop):
    """A source whose corners are breakpoints every 20 ps near each reference edge.

    Each breakpoint restarts the step small, so the step stays under 10 ps while the decoder switches and
    grows to 200 ps between edges. Left to the truncation-error control, the step reaches 20 ps in the
    middle of an edge on this kit and Newton then fails for good.
    """
    marks = []
    for k in range(int(stop / REFERENCE_PERIOD) + 1):
        rise = FIRST_REFERENCE_EDGE + k * REFERENCE_PERIOD
        for centre in (rise, rise + REFERENCE_PERIOD / 2):
            marks += list(np.arange(centre - 20e-12, centre + MARK_WINDOW, MARK_SPACING))
    points = " ".join(f"{mark:.6e} 0" for mark in sorted(marks) if 0 < mark < stop)
    return f"Vmarks marks 0 PWL(0 0 {points})\nRmarks marks 0 {{6k*rscale}}"


def clock_source(name, node, vdd):
    """A 250 MHz reference with 50 ps edges behind a source resistance."""
    width = REFERENCE_PERIOD / 2 - REFERENCE_EDGE
    return "\n".join([
        f"V{name} {name}_source 0 PULSE(0 {vdd} {FIRST_REFERENCE_EDGE - REFERENCE_EDGE / 2:.4e} "
        f"{REFERENCE_EDGE:.4e} {REFERENCE_EDGE:.4e} {width:.4e} {REFERENCE_PERIOD:.4e})",
        f"R{name} {name}_source {node} {{200*rscale}}",
        f"C{name} {node} vss {{10f*cscale}}",
    ])


def reference_loads(count):
    """Kit inverter inputs on ref_clk, standing for the other blocks that it clocks."""
    lines = ["xclock vss vdd ref_clk clk INVx1_ASAP7_75t_R"]
    for i in range(1, count):
        lines.append(f"xload{i} vss vdd ref_clk load{i} INVx1_ASAP7_75t_R")
        lines.append(f"Cw_load{i} load{i} vss {{cwire}}")
    return "\n".join(lines)


BENCH_CELLS = """
* Logic-side buffer with the drive of a kit BUFx2
.subckt logic_buffer in out vdd vss
Nfirst_n mid in vss vss nmos_rvt l=20n nfin=2
Nfirst_p mid in vdd vdd pmos_rvt l=20n nfin=2
Nsecond_n out mid vss vss nmos_rvt l=20n nfin=6
Nsecond_p out mid vdd vdd pmos_rvt l=20n nfin=6
Cw_mid mid vss {cwire}
.ends

* Four NAND2-size gate inputs of the fine cells, their plates and the line's wire
.subckt line_load line vdd vss
Ngate_n plate line vss vss nmos_rvt l=20n nfin=12
Ngate_p plate line vdd vdd pmos_rvt l=20n nfin=8
Cplate plate vss {5f*cscale}
Cwire line vss {1f*cscale}
.ends
"""


def decoder_deck(corner):
    """Every code up and back down, clocked by ref_buf as in the loop."""
    stop = FIRST_REFERENCE_EDGE + len(CODES) * REFERENCE_PERIOD + REFERENCE_PERIOD / 2
    sources = []
    for bit, points in enumerate(code_waveforms(corner.vdd)):
        sources.append(f"Vlogic{bit} logic{bit} 0 PWL({points})")
        sources.append(f"xbuffer{bit} logic{bit} fine{bit} vdd vss logic_buffer")
        sources.append(f"Cw_fine{bit} fine{bit} vss {{cwire}}")
    loads = "\n".join(f"xload_{line} {line} vdd vss line_load" for line in LINES)
    ports = " ".join(f"fine{bit}" for bit in range(6)) + " ref_clk " + " ".join(LINES)
    probes = " ".join(["v(ref_clk)", "i(vdecoder)"] + [f"v({line})" for line in LINES])
    deck = f"""* Fine decoder over every code
{corner.preamble()}
{BENCH_CELLS}
Vdd vdd 0 {{vdd}}
Vdecoder vdd_decoder 0 {{vdd}}
Vss vss 0 0

{clock_source("ref", "ref_in", corner.vdd)}
xref_buf ref_in ref_clk vdd vss ref_buf
{reference_loads(1)}
Cw_clk clk vss {{cwire}}

{chr(10).join(sources)}
xdut {ports} vdd_decoder vss fine_decoder
{loads}
{time_marks(stop)}

* Integrate with gear, because trap rings on the kit cells' parasitic networks and fails within 127 cycles
* Shunt every node with 10 Gohm, because the operating point of a latch fails at -40 C without it
.options method=gear maxord=2 rshunt=1e10
.tran 1p {stop:.6e} 0 200p
.control
run
set wr_singlescale
set wr_vecnames
wrdata decoder.txt {probes}
.endc
.end
"""
    return deck, stop


def buffer_deck(corner):
    """ref_buf into its six inverter loads, and out_buf from a ring-node swing at 4.5 and 4 GHz."""
    half = corner.vdd / 2
    deck = f"""* Reference and output buffers
{corner.preamble()}
Vdd vdd 0 {{vdd}}
Vedge vdd_edge 0 {{vdd}}
Vpower vdd_power 0 {{vdd}}
Vss vss 0 0

{clock_source("ref", "ref_in", corner.vdd)}
xref_buf ref_in ref_clk vdd vss ref_buf
{reference_loads(6)}
Cw_clk clk vss {{cwire}}

* A rail-to-rail sine stands for the ring node
Vring_edge ring_edge_source 0 SIN({half} {half} {OUT_EDGE_FREQUENCY:.4e})
Rring_edge ring_edge_source ring_edge {{100*rscale}}
xout_edge ring_edge clk_out_edge vdd_edge vss out_buf
Cspine_edge clk_out_edge vss {{50f*cscale}}
Vring_power ring_power_source 0 SIN({half} {half} {OUT_POWER_FREQUENCY:.4e})
Rring_power ring_power_source ring_power {{100*rscale}}
xout_power ring_power clk_out_power vdd_power vss out_buf
Cspine_power clk_out_power vss {{50f*cscale}}

.options method=trap
.tran 0.2p {BUFFER_STOP:.4e} 0 0.5p
.control
run
set wr_singlescale
set wr_vecnames
wrdata buffers.txt v(ref_clk) v(clk_out_edge) i(vpower) i(vring_power)
.endc
.end
"""
    return deck


def check_decoder(table, vdd):
    """Count wrong or glitching lines per clock window, and find the slowest clk-to-line delay."""
    missing = [name for name in ["time", "v(ref_clk)", *(f"v({line})" for line in LINES)] if name not in table]
    if missing:
        raise MeasureError(f"no column {', '.join(missing)}")
    time = table["time"]
    clock_edges = crossings(time, table["v(ref_clk)"], vdd / 2, "fall")
    if len(clock_edges) != len(CODES):
        raise MeasureError(f"{len(clock_edges)} falling ref_clk edges for {len(CODES)} codes")
    windows = list(zip(clock_edges, list(clock_edges[1:]) + [time[-1]]))
    expected = [expected_lines(code) for code in CODES]
    errors, worst_delay, worst_glitch = 0, 0.0, 0.0
    for line in LINES:
        value = table[f"v({line})"]
        rises = crossings(time, value, vdd / 2, "rise")
        falls = crossings(time, value, vdd / 2, "fall")
        for k, (start, end) in enumerate(windows):
            level = expected[k][line]
            settled = value[np.searchsorted(time, end - 100e-12)]
            if (level and settled < 0.9 * vdd) or (not level and settled > 0.1 * vdd):
                errors += 1
                print(f"  code {CODES[k]}: {line} at {settled:.3f} V, expected {level}", file=sys.stderr)
                continue
            if k == 0:
                continue
            inside_rises = rises[(rises >= start) & (rises < end)]
            inside_falls = falls[(falls >= start) & (falls < end)]
            changed = level != expected[k - 1][line]
            wanted = (1, 0) if changed and level else (0, 1) if changed else (0, 0)
            if (len(inside_rises), len(inside_falls)) != wanted:
                errors += 1
                print(f"  code {CODES[k]}: {line} crossed {len(inside_rises)} up and {len(inside_falls)} down",
                      file=sys.stderr)
                continue
            if changed:
                edge = inside_rises[0] if level else inside_falls[0]
                worst_delay = max(worst_delay, edge - start)
            else:
                inside = (time >= start) & (time < end)
                rail = vdd if level else 0.0
                worst_glitch = max(worst_glitch, float(np.max(np.abs(value[inside] - rail))))
    if worst_delay <= 0:
        raise MeasureError("no line changed after a clk edge")
    return errors, worst_delay, worst_glitch


def main():
    corner = Corner()
    folder = corner.folder / "decoder"
    spiceinit(folder)
    netlist = Path(corner.netlist).read_text()
    if ".subckt invx1_asap7_75t_r " not in netlist.lower():
        raise SimulationError("the netlist holds no kit INVx1 (ref_buf is expected to bring it)")

    # Run the buffers
    print(f"decoder bench at {corner.name}: buffers", file=sys.stderr, flush=True)
    run(buffer_deck(corner), folder, "buffers")
    buffers = read_table(folder / "buffers.txt", ["v(ref_clk)", "v(clk_out_edge)", "i(vpower)", "i(vring_power)"],
                         stop=BUFFER_STOP)
    time = buffers["time"]
    settled = time >= BUFFER_SETTLE
    ref_edges = edge_durations(time[settled], buffers["v(ref_clk)"][settled], corner.vdd)
    out_edges = edge_durations(time[settled], buffers["v(clk_out_edge)"][settled], corner.vdd)
    if len(ref_edges) < 3 or len(out_edges) < 40:
        raise MeasureError(f"{len(ref_edges)} ref_clk edges and {len(out_edges)} clk_out edges found")
    cycles = int((BUFFER_STOP - BUFFER_SETTLE) * OUT_POWER_FREQUENCY)
    power_stop = BUFFER_SETTLE + cycles / OUT_POWER_FREQUENCY
    out_power = supply_power(time, buffers["i(vpower)"], corner.vdd, BUFFER_SETTLE, power_stop)
    inside = (time >= BUFFER_SETTLE) & (time <= power_stop)
    input_charge = np.trapezoid(np.abs(buffers["i(vring_power)"][inside]), time[inside])
    out_input = input_charge / (2 * corner.vdd * cycles)

    # Run the decoder
    print(f"decoder bench at {corner.name}: {len(CODES)} codes", file=sys.stderr, flush=True)
    deck, stop = decoder_deck(corner)
    try:
        run(deck, folder, "decoder")
    except SimulationError:
        if "Timestep too small" not in (folder / "decoder.log").read_text():
            raise

        # Rerun with a tighter tolerance, which costs about three times the CPU
        print(f"decoder bench at {corner.name}: step failure, rerun with reltol=1e-4", file=sys.stderr, flush=True)
        run(deck.replace(" rshunt=1e10\n", " rshunt=1e10 reltol=1e-4\n"), folder, "decoder_tight")
    table = read_table(folder / "decoder.txt", ["v(ref_clk)", "i(vdecoder)"] + [f"v({line})" for line in LINES],
                       stop=stop)
    errors, delay, glitch = check_decoder(table, corner.vdd)
    decoder_power = supply_power(table["time"], table["i(vdecoder)"], corner.vdd,
                                  table["time"][0], table["time"][-1])

    print(f"errors = {errors}")
    print(f"clk_to_line_ps = {delay * 1e12:.2f}")
    print(f"glitch_mv = {glitch * 1e3:.2f}")
    print(f"ref_edge_ps = {ref_edges.max() * 1e12:.2f}")
    print(f"out_edge_ps = {out_edges.max() * 1e12:.2f}")
    print(f"out_power_uw = {out_power * 1e6:.1f}")
    print(f"out_input_ff = {out_input * 1e15:.3f}")
    print(f"decoder_power_uw = {decoder_power * 1e6:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as failure:
        print(f"decoder bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
