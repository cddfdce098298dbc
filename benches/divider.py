"""Divider chain bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from slotune.ngspice import Corner, SimulationError, cpu_seconds, run  # noqa: E402
from slotune.ring import start_file  # noqa: E402
from slotune.waves import MeasureError, crossings, read_table  # noqa: E402

RATIOS = (6, 7, 8, 9)
BAND_BITS = 8
FINE_LINES = [f"{kind}{i}" for kind in "cwr" for i in range(4)] + ["s0", "s1", "s2"]
VP = 0.35
EDGE = 20e-12
WINDOW = 4e-9
TARGET_GHZ = 4.5
POWER_GHZ = 4.0
POWER_RATIO = 8

# Restart is held for HOLD and HOLD_PERIODS ring periods, since div2 takes up to a ring period to
# reach its held state, and at the start of a run for START_PERIODS more while the ring starts up
HOLD = 0.3e-9
HOLD_PERIODS = 2
START_PERIODS = 3

# Lengths of the probe run at the fastest and slowest codes, and its settling time after each
# code change
PROBE_FAST, PROBE_SLOW, PROBE_SETTLE = 1.2e-9, 4.2e-9, 0.4e-9

# Steps per ring period. The fast run takes 50, enough for the edge times, and the slow run 160.
# Local truncation control still shortens the step at the chain's edges.
FAST_STEPS = 50
SLOW_STEPS = 160
PROBE_STEP = 2e-12
POWER_STEP = 2e-12
RERUN_FACTORS = (1, 2 / 3, 1 / 2)

# Ring periods kept after the last checked fb edge, for its chain delay and the count's margin
TAIL_PERIODS = 4

# A ring edge this close to restart's fall, before or after it, may be taken or not, so the count
# may start at either side of it. Any other first edge is a restart error.
RELEASE_WINDOW = 25e-12

# Feedback edges checked after each restart, and so the reference windows from the release up to
# the last of them. Since the held state lies on the counting cycle, the first edge alone takes the
# counter once round its whole cycle, so the slowest code, whose windows hold only 3 to 6 ring
# periods, checks the windows up to that edge only. The fastest code also checks a second whole
# count, which passes the held state's place in the cycle at speed.
EDGES = {"fast": 2, "slow": 1}


def code_levels(kind, band=0):
    """Band and fine line levels (0 or 1) of a named code."""
    if kind == "slow":
        return {**{f"band{i}": 1 for i in range(BAND_BITS)}, **{name: 1 for name in FINE_LINES}}
    return {**{f"band{i}": (band >> i) & 1 for i in range(BAND_BITS)}, **{name: 0 for name in FINE_LINES}}


def pwl(points):
    return " ".join(f"{time:.5e} {value:.4g}" for time, value in points)


def steps_pwl(levels, starts, vdd):
    """PWL that holds each level from its start time, with real edges."""
    points = [(0.0, levels[0] * vdd)]
    for level, previous, start in zip(levels[1:], levels, starts[1:]):
        if level != previous:
            points += [(start, previous * vdd), (start + EDGE, level * vdd)]
    return pwl(points)


def ring_deck(corner, segments, stop, name, step):
    """Ring at the segments' codes clocking the chain, with a restart pulse at each segment's start.

    Each segment holds its code levels, ratio, start and restart hold time. The operating point is
    skipped (uic), because the held chain leaves stack nodes between two off devices and the DC
    solution does not converge on this kit."""
    vdd = corner.vdd
    starts = [segment["start"] for segment in segments]
    lines = []
    for line in [f"band{i}" for i in range(BAND_BITS)] + FINE_LINES:
        levels = [segment["code"][line] for segment in segments]
        lines += [f"V{line} {line}_source 0 pwl({steps_pwl(levels, starts, vdd)})",
                  f"R{line} {line}_source {line} {{300*rscale}}"]
    for bit in (0, 1):
        levels = [((segment["ratio"] - 6) >> bit) & 1 for segment in segments]
        lines += [f"Vm{bit} m{bit}_source 0 pwl({steps_pwl(levels, starts, vdd)})",
                  f"Rm{bit} m{bit}_source m{bit} {{300*rscale}}"]
    restart, level = [(0.0, vdd)], 1
    ends = starts[1:] + [stop]
    for segment, end in zip(segments, ends):
        if not level:
            restart += [(segment["start"], 0.0), (segment["start"] + EDGE, vdd)]
        release = segment["start"] + segment["hold"]
        level = int(release + EDGE >= end)
        if not level:
            restart += [(release, vdd), (release + EDGE, 0.0)]
    return "\n".join([
        f"* Divider chain, {name}",
        corner.preamble(),
        f'.include "{corner.root / "spice" / "ring.sp"}"',
        "",
        "* Supplies and control voltage",
        f"Vdd_ring vdd_ring 0 {vdd}",
        f"Vdd_div vdd_div 0 {vdd}",
        f"Vdd_load vdd_load 0 {vdd}",
        f"Vvp vp_source 0 {VP}",
        "Rvp vp_source vp {6k*rscale}",
        "Cvp vp 0 {150f*cscale}",
        "",
        "* Code, ratio and restart lines through their drivers' resistance",
        *lines,
        f"Vrestart restart_source 0 pwl({pwl(restart)})",
        "Rrestart restart_source restart {300*rscale}",
        "",
        "* Ring and chain",
        "xring vp " + " ".join(f"band{i}" for i in range(BAND_BITS)) + " " + " ".join(FINE_LINES)
        + " n1 n2 n3 vdd_ring 0 ring",
        "xdiv2 n3 restart clk_half clk_half_b vdd_div 0 div2",
        "xdivm clk_half m0 m1 restart fb vdd_div 0 divm",
        *load_lines(),
        f".ic v(n1)=0 v(n2)={vdd} v(vp)={VP}",
        "",
        f".tran 1p {stop * 1e12:.0f}p 0 {step * 1e12:.2f}p uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(n3) v(restart) v(clk_half) v(fb)",
        ".endc",
        ".end",
        "",
    ])


def load_lines():
    """Input gates of fb's next stages: detector clock pin, sampler input and bridge buffer."""
    return [
        "* Next stages on fb",
        "Nload_pfd_n pfd_in fb 0 0 nmos_rvt l=20n nfin=2",
        "Nload_pfd_p pfd_in fb vdd_load vdd_load pmos_rvt l=20n nfin=2",
        "Nload_sampler_n sampler_in fb 0 0 nmos_rvt l=20n nfin=2",
        "Nload_sampler_p sampler_in fb vdd_load vdd_load pmos_rvt l=20n nfin=2",
        "Nload_pair pair_drain fb pair_tail 0 nmos_rvt l=20n nfin=4",
        "Rload_pair pair_drain vdd_load {6k*rscale}",
        "Rload_tail pair_tail 0 {6k*rscale}",
        "Nload_bridge_n bridge_in fb 0 0 nmos_rvt l=20n nfin=2",
        "Nload_bridge_p bridge_in fb vdd_load vdd_load pmos_rvt l=20n nfin=2",
    ]


def power_deck(corner, name):
    """Chain alone at POWER_GHZ from a pulse through two inverters, ratio POWER_RATIO."""
    vdd = corner.vdd
    period = 1e-9 / POWER_GHZ
    stop = np.ceil((HOLD + 2 * (2 * POWER_RATIO * period) + 0.3e-9) / 1e-12) * 1e-12
    bits = POWER_RATIO - 6
    return "\n".join([
        f"* Divider chain, {name}",
        corner.preamble(),
        "",
        f"Vdd_div vdd_div 0 {vdd}",
        f"Vdd_drive vdd_drive 0 {vdd}",
        f"Vdd_load vdd_load 0 {vdd}",
        f"Vclock clock_source 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {period / 2 - EDGE:.5e} {period:.5e})",
        "Nclock1n clock_b clock_source 0 0 nmos_rvt l=20n nfin=4",
        "Nclock1p clock_b clock_source vdd_drive vdd_drive pmos_rvt l=20n nfin=4",
        "Nclock2n clock clock_b 0 0 nmos_rvt l=20n nfin=4",
        "Nclock2p clock clock_b vdd_drive vdd_drive pmos_rvt l=20n nfin=4",
        f"Vrestart restart 0 pwl(0 {vdd} {HOLD:.5e} {vdd} {HOLD + EDGE:.5e} 0)",
        f"Vm0 m0 0 {vdd * (bits & 1)}",
        f"Vm1 m1 0 {vdd * (bits >> 1)}",
        "xdiv2 clock restart clk_half clk_half_b vdd_div 0 div2",
        "xdivm clk_half m0 m1 restart fb vdd_div 0 divm",
        *load_lines(),
        "",
        f".tran 1p {stop * 1e12:.0f}p 0 {POWER_STEP * 1e12:.2f}p uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(clock) v(fb) i(vdd_div)",
        ".endc",
        ".end",
        "",
    ]), stop


def ring_edges(table, vdd):
    return crossings(table["time"], table["v(n3)"], vdd / 2, "rise")


def period_between(edges, start, stop, least=4):
    """Mean ring period from the edges inside a window."""
    inside = np.asarray(edges, float)
    inside = inside[(inside > start) & (inside < stop)]
    if len(inside) < least:
        raise MeasureError(f"{len(inside)} ring edges between {start:.4g} s and {stop:.4g} s, fewer than {least}")
    return (inside[-1] - inside[0]) / (len(inside) - 1)


def causes(edges, later):
    """Index of the last edge before each of the later times (-1 where there is none)."""
    edges, later = np.asarray(edges, float), np.asarray(later, float)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must rise strictly")
    return np.searchsorted(edges, later) - 1


def check_segment(table, vdd, segment, end):
    """Count errors of one restart: windows with a wrong or missing fb edge, and whether the
    first edge came after exactly 2M ring edges."""
    ratio = segment["ratio"]
    release = crossings(table["time"], table["v(restart)"], vdd / 2, "fall")
    release = release[(release > segment["start"]) & (release < end)]
    if len(release) != 1:
        raise MeasureError(f"segment at {segment['start']:.4g} s: {len(release)} restart releases, not 1")
    release = release[0]
    ring = ring_edges(table, vdd)
    half = crossings(table["time"], table["v(clk_half)"], vdd / 2, "rise")
    feedback = crossings(table["time"], table["v(fb)"], vdd / 2, "rise")
    half = half[(half > release) & (half < end)]
    feedback = feedback[(feedback > release) & (feedback < end)]

    # Map each fb edge to the clk_half edge before it, and that to the ring edge before it
    owners = causes(half, feedback)
    actual = np.full(len(feedback), -1)
    actual[owners >= 0] = causes(ring, half[owners[owners >= 0]])

    # Expected ring edges of fb, counted from the first ring edge after the release, or from its
    # neighbour where one of them lies within the release window
    first = int(np.searchsorted(ring, release))
    if first >= len(ring):
        raise MeasureError(f"no ring edge after the restart release at {release:.4g} s")
    starts = [first]
    if first > 0 and release - ring[first - 1] < RELEASE_WINDOW:
        starts.append(first - 1)
    if ring[first] - release < RELEASE_WINDOW:
        starts.append(first + 1)
    last_edge = causes(ring, np.array([end - 3 * segment["period"]]))[0]

    def expected(start):
        return set(range(start + 2 * ratio - 1, last_edge + 1, 2 * ratio))

    start = starts[0]
    for other in starts[1:]:
        if len(actual) and actual[0] == other + 2 * ratio - 1:
            start = other
    restart_error = not len(actual) or actual[0] != start + 2 * ratio - 1
    wrong = {index for index in actual.tolist() if index <= last_edge} ^ expected(start)
    windows = {int((ring[index] - release) // WINDOW) for index in wrong if 0 <= index < len(ring)}
    if any(index < 0 or index >= len(ring) for index in wrong):
        windows.add(-1)
    if wrong or restart_error:
        print(f"divider: M = {ratio}, release at {release * 1e9:.4f} ns, first ring edge "
              f"{(ring[first] - release) * 1e12:.1f} ps later; fb edges after ring edge "
              f"{[int(index) - first + 1 for index in actual]}, expected {sorted(index - first + 1 for index in expected(start))}",
              file=sys.stderr, flush=True)
    return len(windows), int(restart_error), feedback


def fb_widths(table, vdd, start, end):
    """High times of the fb pulses that begin and end between two times."""
    rises = crossings(table["time"], table["v(fb)"], vdd / 2, "rise")
    falls = crossings(table["time"], table["v(fb)"], vdd / 2, "fall")
    widths = []
    for rise in rises[(rises > start) & (rises < end)]:
        later = falls[(falls > rise) & (falls < end)]
        if len(later):
            widths.append(later[0] - rise)
    return np.array(widths)


def probe(corner, folder):
    """Ring period at the fastest and slowest codes, chain held in restart."""
    segments = [{"code": code_levels("fast"), "ratio": 9, "hold": PROBE_FAST, "start": 0.0},
                {"code": code_levels("slow"), "ratio": 9, "hold": PROBE_SLOW, "start": PROBE_FAST}]
    stop = np.ceil((PROBE_FAST + PROBE_SLOW) / 1e-12) * 1e-12
    run(ring_deck(corner, segments, stop, "probe", PROBE_STEP), folder, "probe")
    table = read_table(folder / "probe.txt", ["v(n3)", "v(fb)"], stop=stop)
    edges = ring_edges(table, corner.vdd)
    fast = period_between(edges, PROBE_SETTLE, PROBE_FAST, least=3)
    slow = period_between(edges, PROBE_FAST + PROBE_SETTLE, stop, least=3)
    return fast, slow


def target_band(fast, slow):
    """Band code nearest TARGET_GHZ at fine code 0, from a period that is linear in the band code."""
    if not 0 < fast < slow:
        raise MeasureError(f"fastest period {fast:.4g} s is not below the slowest, {slow:.4g} s")
    period = 1e-9 / TARGET_GHZ
    if not fast < period < slow:
        return None
    return int(round(255 * (period - fast) / (slow - fast)))


def plan(label, code, period, ratios, edges, start=0.0, pulse=False):
    """Segments at one named code from a start time: a restart for each ratio, the first held
    longer while the ring settles at the code, each lasting until its last checked fb edge and,
    with pulse, the end of the first fb pulse, then TAIL_PERIODS more."""
    if period <= 0 or edges < 1 or not ratios:
        raise MeasureError(f"no plan for period {period:.4g} s, {edges} edges, ratios {ratios}")
    segments, time = [], start
    for number, ratio in enumerate(ratios):
        hold = HOLD + (HOLD_PERIODS + (START_PERIODS if number == 0 else 0)) * period
        high = 2 * (ratio // 2) if pulse and edges == 1 else 0
        length = hold + (2 * ratio * edges + high + TAIL_PERIODS) * period
        segments.append({"label": label, "code": code, "ratio": ratio, "hold": hold, "start": time,
                         "period": period, "length": length, "pulse": pulse})
        time += length
    return segments, np.ceil(time / 1e-12) * 1e-12


def fb_high_figures(widths, period):
    """Shortest fb high time scaled to a ring at exactly TARGET_GHZ, and in ring periods."""
    widths = np.asarray(widths, float)
    if not len(widths) or period <= 0 or np.any(widths <= 0):
        raise MeasureError(f"no fb high time from widths {widths} at period {period:.4g} s")
    shortest = widths.min()
    return shortest * (1 / period) / (TARGET_GHZ * 1e9), round(shortest / period, 3)


def totals(results):
    """Count and restart errors over every restart."""
    if not results:
        raise MeasureError("no restart was checked")
    return sum(result["windows"] for result in results), sum(result["restart_error"] for result in results)


def chain_power(table, vdd, after):
    """Mean supply power of the chain over its last whole fb period after a time."""
    feedback = crossings(table["time"], table["v(fb)"], vdd / 2, "rise")
    feedback = feedback[feedback > after]
    if len(feedback) < 2:
        raise MeasureError(f"power run: {len(feedback)} fb edges after the restart, fewer than 2")
    inside = (table["time"] >= feedback[-2]) & (table["time"] <= feedback[-1])
    charge = np.trapezoid(table["i(vdd_div)"][inside], table["time"][inside])
    return -charge / (feedback[-1] - feedback[-2]) * vdd


def chain_run(corner, folder, name, segments, stop, step):
    """Run one deck of segments and check every restart in it."""
    print(f"divider: {name} run, {len(segments)} restarts, {stop * 1e9:.1f} ns, step {step * 1e12:.1f} ps",
          file=sys.stderr, flush=True)
    # Rerun at two thirds and then at half the step if Newton stops converging at vp. On this kit that
    # happens now and then at steps from 1/70 to 1/160 of the ring period, at a time no step size predicts.
    # The fast run at ff stopped on the same edge at 2.2 to 2.5 ps and ran through at 1.6 and 1.75 ps, and
    # the slow run at tt, stopped at 4.4 ps, ran through at 2.9 ps.
    for attempt, factor in enumerate(RERUN_FACTORS):
        try:
            run(ring_deck(corner, segments, stop, name, step * factor), folder, name)
            break
        except SimulationError:
            log = folder / f"{name}.log"
            if attempt + 1 == len(RERUN_FACTORS) or not log.is_file() or "Timestep too small" not in log.read_text():
                raise
            print(f"divider: {name} run lost convergence, rerun at {step * RERUN_FACTORS[attempt + 1] * 1e12:.1f} ps",
                  file=sys.stderr, flush=True)
    table = read_table(folder / f"{name}.txt", ["v(n3)", "v(restart)", "v(clk_half)", "v(fb)"], stop=stop)
    vdd = corner.vdd
    ring = ring_edges(table, vdd)
    results = []
    for segment, following in zip(segments, segments[1:] + [None]):
        end = following["start"] if following else stop
        windows, restart_error, feedback = check_segment(table, vdd, segment, end)
        release = segment["start"] + segment["hold"]
        period = period_between(ring, release, end)
        widths = fb_widths(table, vdd, release, end)
        if segment["pulse"] and not len(widths):
            raise MeasureError(f"{name} run, M = {segment['ratio']}: no whole fb pulse")
        high = (f", fb high {widths.min() * 1e9:.3f} ns ({widths.min() / period:.3f} ring periods)"
                if len(widths) else "")
        print(f"divider: {segment['label']} code at {1e-9 / period:.3f} GHz, M = {segment['ratio']}: {len(feedback)} fb edges, "
              f"{windows} windows wrong, restart {'wrong' if restart_error else 'right'}{high}",
              file=sys.stderr, flush=True)
        results.append({"ratio": segment["ratio"], "windows": windows, "restart_error": restart_error,
                        "widths": widths, "period": period, "label": segment["label"]})
    return results


def power_run(corner, folder):
    """Chain power at POWER_GHZ over one whole fb period."""
    text, stop = power_deck(corner, "power")
    print(f"divider: power run at {POWER_GHZ} GHz, M = {POWER_RATIO}", file=sys.stderr, flush=True)
    run(text, folder, "power")
    table = read_table(folder / "power.txt", ["v(clock)", "v(fb)", "i(vdd_div)"], stop=stop)
    return chain_power(table, corner.vdd, HOLD)


def main():
    corner = Corner()
    folder = corner.folder
    start_file(folder)

    # Find the ring's period at both end codes
    fast, slow = probe(corner, folder)
    band = target_band(fast, slow)
    print(f"divider: ring at {1e-9 / fast:.3f} GHz at the fastest code, {1e-9 / slow:.3f} GHz at the slowest,"
          f" band {band} for about {TARGET_GHZ} GHz", file=sys.stderr, flush=True)

    # Run every ratio at the fastest code, then N = 18 near the target
    segments, stop = plan("fast", code_levels("fast"), fast, RATIOS, EDGES["fast"])
    if band is not None:
        target, stop = plan("target", code_levels("fast", band), 1e-9 / TARGET_GHZ, (9,), 1, start=stop, pulse=True)
        segments += target
    results = chain_run(corner, folder, "fast", segments, stop, fast / FAST_STEPS)

    # Run every ratio at the slowest code
    segments, stop = plan("slow", code_levels("slow"), slow, RATIOS, EDGES["slow"])
    results += chain_run(corner, folder, "slow", segments, stop, slow / SLOW_STEPS)
    count_errors, restart_errors = totals(results)

    # Take fb's high time at N = 18 near the target, else at the fastest code
    chosen = ([result for result in results if result["label"] == "target"]
              or [result for result in results if result["ratio"] == 9 and len(result["widths"])])
    fb_high, fb_periods = min(fb_high_figures(result["widths"], result["period"]) for result in chosen)

    power = power_run(corner, folder)

    print(f"count_errors = {count_errors}")
    # Scale fb's high time to a ring at exactly TARGET_GHZ, since the target band only comes near it
    print(f"fb_high_ns = {fb_high * 1e9:.4g}")
    print(f"fb_high_periods = {fb_periods:.3f}")
    print(f"restart_errors = {restart_errors}")
    print(f"power_uw = {power * 1e6:.4g}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
