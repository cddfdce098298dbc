"""Measured inputs of the model loop"""

import math
import random
import sys
from copy import copy
from pathlib import Path

import numpy as np

from slotune import pfd_charge, ring, sampler_deck, step_bound
from slotune.ngspice import fill, run, values
from slotune.waves import MeasureError, crossings, read_table

ROOT = Path(__file__).resolve().parents[1]
TEST_CURRENT = 1e-6

# Points of the vp tables: every 25 mV from 0, and 10 mV inside either rail and the rail itself, where the pump's
# output devices leave saturation. The pump is swept in steps of 5 mV, on which every point lies.
VP_SPACING = 0.025
VP_INSIDE = 0.01
PUMP_SWEEP_STEP = 0.005

# Sweep the pump at the map's lowest and highest codes and every second code between
PUMP_SWEEP_CODES = (4, 6, 8, 10, 12, 15)

SAMPLER_STEP = 0.5e-12
SAMPLER_POINTS = 5
SAMPLER_COARSE = [step * 1e-12 for step in range(-20, 21, 4)]


def report(text):
    """Print a line of progress in one write, since runs report from several threads."""
    sys.stderr.write(f"model: {text}\n")
    sys.stderr.flush()


# vp points

def vp_points(vdd):
    """Points of the vp tables from 0 to the supply."""
    points = [round(k * VP_SPACING, 4) for k in range(int((vdd - VP_INSIDE) / VP_SPACING) + 1)
              if k * VP_SPACING < vdd - VP_INSIDE - 1e-9]
    return sorted(set(points + [VP_INSIDE, round(vdd - VP_INSIDE, 4), round(vdd, 4)]))


# Pump

def pump_deck(corner, test_current, sweep_codes):
    """Divider value and the filter's resistance with the pump off, then the up and dn currents of each code
    with the pump's output held at the divider value, and of the sweep codes with the output swept from 0 to the
    supply."""
    steps = []
    for code in range(16):
        steps += [f"alter vcode{bit} dc = {corner.vdd if code >> bit & 1 else 0}" for bit in range(4)]
        steps += [f"alter vup_source dc = {corner.vdd}", "op", f"let up{code} = i(vsense)", f"print up{code}",
                  "alter vup_source dc = 0", f"alter vdn_source dc = {corner.vdd}", "op",
                  f"let dn{code} = -i(vsense)", f"print dn{code}", "alter vdn_source dc = 0"]
    for code in sweep_codes:
        steps += [f"alter vcode{bit} dc = {corner.vdd if code >> bit & 1 else 0}" for bit in range(4)]
        for side in ("up", "dn"):
            steps += [f"alter v{side}_source dc = {corner.vdd}", f"dc vforce 0 {corner.vdd} {PUMP_SWEEP_STEP}",
                      f"wrdata pump_{side}{code}.txt i(vsense)", f"alter v{side}_source dc = 0"]
    idle = [line.replace("idle_drive", "0") for line in pfd_charge.stage("idle_up", "idle_drive", "idle_up")
            + pfd_charge.stage("idle_dn", "idle_drive", "idle_dn")]
    return fill((ROOT / "benches" / "model_pump.sp").read_text(), {
        "PREAMBLE": corner.preamble(), "IDLE_STAGES": "\n".join(idle), "TEST_CURRENT": f"{test_current:g}",
        "STAGES": "\n".join(["vup_source up_drive 0 dc 0", "vdn_source dn_drive 0 dc 0",
                             *pfd_charge.stage("up", "up_drive", "up"), *pfd_charge.stage("dn", "dn_drive", "dn")]),
        "CODE_SOURCES": "\n".join(pfd_charge.code_lines(0)), "CODE_STEPS": "\n".join(steps)})


def pump_figures(found, test_current):
    """Divider value, Thevenin resistance and the 16 up, dn and mean pump currents from the pump deck's prints."""
    names = ["vp0", "vp_pushed"] + [f"{side}{code}" for code in range(16) for side in ("up", "dn")]
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasureError(f"the pump deck printed no {', '.join(missing[:4])}")
    resistance = (found["vp_pushed"] - found["vp0"]) / test_current
    if not resistance > 0:
        raise MeasureError(f"a current into vp moved it by {found['vp_pushed'] - found['vp0']:.4g} V")
    up = [found[f"up{code}"] for code in range(16)]
    dn = [found[f"dn{code}"] for code in range(16)]
    if not all(a > 0 and b > 0 for a, b in zip(up[1:], dn[1:])):
        raise MeasureError("a pump code above 0 gives no up or dn current")
    if any(later <= earlier for earlier, later in zip(up[1:], up[2:])):
        raise MeasureError("the up current does not rise with the pump code")
    return {"vp0_v": found["vp0"], "r_ohm": resistance, "icp_up_a": up, "icp_dn_a": dn,
            "icp_a": [(a + b) / 2 for a, b in zip(up, dn)]}


def pump_sweeps(folder, codes, points, vdd):
    """Up (source) and dn (sink) currents of each code at each point, from the pump deck's sweeps of its
    output."""
    found = {}
    for code in codes:
        found[code] = {}
        for side, sign in (("up", 1), ("dn", -1)):
            table = read_table(Path(folder) / f"pump_{side}{code}.txt", ["i(vsense)"])
            swept = table["time"]
            if abs(swept[0]) > 1e-9 or abs(swept[-1] - vdd) > 1e-6 or np.any(np.diff(swept) <= 0):
                raise MeasureError(f"pump code {code} {side}: the sweep runs from {swept[0]:.4g} to {swept[-1]:.4g} V, "
                                   f"not from 0 to {vdd} V")
            found[code][side] = [sign * float(np.interp(point, swept, table["i(vsense)"])) for point in points]
    return found


def check_pump_sweeps(sweeps, points, up, dn, vp0, tolerance=0.02):
    """Each swept code must give at vp0 the current that its own operating point gave."""
    for code, sides in sweeps.items():
        for side, held_currents in (("up", up), ("dn", dn)):
            swept = float(np.interp(vp0, points, sides[side]))
            if not abs(swept - held_currents[code]) <= tolerance * abs(held_currents[code]):
                raise MeasureError(f"pump code {code} {side}: the sweep gives {swept * 1e6:.2f} uA at {vp0:.4f} V, "
                                   f"the operating point {held_currents[code] * 1e6:.2f} uA")


def pump_tables(corner, folder, sweep_codes=PUMP_SWEEP_CODES, test_current=TEST_CURRENT):
    """Run the pump deck in folder and return the divider value, the filter's resistance, the pump's currents
    at every code, the vp points and the swept codes' currents over them, checked against the operating points."""
    points = vp_points(corner.vdd)
    ring.start_file(Path(folder))
    log = run(pump_deck(corner, test_current, list(sweep_codes)), folder, "pump")
    found = pump_figures(values(log), test_current)
    swept = pump_sweeps(folder, list(sweep_codes), points, corner.vdd)
    check_pump_sweeps(swept, points, found["icp_up_a"], found["icp_dn_a"], found["vp0_v"])
    return {**found, "vp_sweep_v": points, "pump_vp_a": swept}


# Detector offsets

def charge_zero(offsets, charges):
    """Offset at which the net charge of a cycle crosses zero, interpolated between the two offsets around it."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if len(offsets) < 2 or len(offsets) != len(charges) or not np.all(np.isfinite(offsets + charges)):
        raise MeasureError("the charge zero needs two or more finite offsets and charges")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    signs = np.sign(charges)
    if signs[0] >= 0 or signs[-1] <= 0:
        raise MeasureError("a late feedback edge must give positive charge and an early one negative")
    changes = np.nonzero(np.diff(signs) != 0)[0]
    if len(changes) != 1:
        raise MeasureError(f"the charge changes sign {len(changes)} times over the offsets")
    k = changes[0]
    return float(offsets[k] - charges[k] * (offsets[k + 1] - offsets[k]) / (charges[k + 1] - charges[k]))


def pfd_offset(corner):
    """Feedback less reference, at the PFD's pins, at which the pump's net charge of a cycle is zero."""
    local = copy(corner)
    local.folder = corner.folder / "pfd"
    ring.start_file(local.folder)
    found = pfd_charge.setup(local)

    # Run the PFD bench's own offset sequence, since ngspice loses the time step at ff on some others
    offsets, reference, feedback = pfd_charge.schedule(found["replica_delay"])
    leading = pfd_charge.DISABLED_CYCLES + pfd_charge.SETTLE_CYCLES
    stop = pfd_charge.PERIOD * len(offsets)
    report(f"pfd: replica {found['replica_delay'] * 1e12:.2f} ps, {len(offsets)} cycles")
    run(pfd_charge.charge_deck(local, reference, feedback, stop, found["divider_value"]), local.folder, "pfd_charge")
    table = read_table(local.folder / "pfd_charge.txt", ["v(ref)", "v(fb)", "i(vsense)"], stop=stop)
    level = corner.vdd / 2
    pins = crossings(table["time"], table["v(ref)"], level, "rise")
    backs = crossings(table["time"], table["v(fb)"], level, "rise")
    pins, backs = pins[pins > pfd_charge.PERIOD / 4], backs[backs > pfd_charge.PERIOD / 4]
    if not len(pins) == len(backs) == len(offsets):
        raise MeasureError(f"{len(pins)} reference and {len(backs)} feedback edges for {len(offsets)} cycles")
    measured = (backs - pins)[leading:]
    charges = [pfd_charge.cycle_charge(table["time"], table["i(vsense)"], edge - pfd_charge.PERIOD / 8, edge + 7 * pfd_charge.PERIOD / 8)
               for edge in reference[leading:]]
    for offset, charge in zip(measured, charges):
        report(f"pfd: feedback {offset * 1e12:6.2f} ps after reference, {charge * 1e15:7.3f} fC")
    return charge_zero(measured, charges)


def sampler_offset(corner):
    """Aperture of the sampler: a coarse sweep with large offsets mixed in, then a fine sweep up from an early
    decision and back down from a late one, as the sampler bench does with fewer points."""
    local = copy(corner)
    local.folder = corner.folder / "sampler"
    sampler_deck.check_cells(local)
    step_bound.prepare(local.folder)
    coarse = SAMPLER_COARSE + [-sampler_deck.LARGE, sampler_deck.LARGE]
    random.Random(7).shuffle(coarse)
    table, clk_rises = sampler_deck.simulate(local, [-sampler_deck.LARGE] + coarse, "coarse", sampler_deck.STEPS)
    rows = sampler_deck.decisions(local, table, clk_rises, "coarse")[1:]
    skew = sampler_deck.pin_skew(rows, coarse)
    first = sampler_deck.flip_point(sampler_deck.place(rows, coarse, skew))
    rising = [first + step * SAMPLER_STEP for step in range(-SAMPLER_POINTS, SAMPLER_POINTS + 1)]
    fine = [-sampler_deck.LARGE + skew] + rising + [sampler_deck.LARGE + skew] + rising[::-1]
    table, clk_rises = sampler_deck.simulate(local, [-sampler_deck.LARGE] + [offset - skew for offset in fine], "fine",
                                             sampler_deck.STEPS)
    rows = sampler_deck.place(sampler_deck.decisions(local, table, clk_rises, "fine")[1:], fine, 0.0)
    after_early, after_late = sampler_deck.two_way(rows, len(rising))
    report(f"sampler: flip at {after_early * 1e12:.2f} ps after an early decision, "
           f"{after_late * 1e12:.2f} ps after a late one")
    return (after_early + after_late) / 2
