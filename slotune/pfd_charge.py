"""PFD and pump charge decks"""

import numpy as np

from slotune.ngspice import run, values
from slotune.waves import MeasureError

PERIOD = 4e-9
EDGE = 15e-12
CODE = 7
VARACTORS = "240f"
DISABLED_OFFSET = 50e-12
OFFSETS = [0, 2e-12, -2e-12, 5e-12, -5e-12, 10e-12, -10e-12, 20e-12, -20e-12, 50e-12, -50e-12]
DISABLED_CYCLES = 2
SETTLE_CYCLES = 1


def code_lines(code):
    """Tie the pump code bits to the rails."""
    return [f"vcode{bit} code{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(4)]


def stage(name, drive, node):
    """Buffer a source through two inverters so the block sees real edges.

    The inverters are written out with the fins of the kit's INVx1 and INVx2, because the bench's
    netlist holds only the kit cells that its blocks use.
    """
    return [f"Nmn_{name}_a {name}_mid {drive} 0 0 nmos_rvt l=20n nfin=3",
            f"Nmp_{name}_a {name}_mid {drive} vdd vdd pmos_rvt l=20n nfin=3",
            f"Nmn_{name}_b {node} {name}_mid 0 0 nmos_rvt l=20n nfin=6",
            f"Nmp_{name}_b {node} {name}_mid vdd vdd pmos_rvt l=20n nfin=6",
            f"Cw_{name}_mid {name}_mid 0 {{cwire}}"]


def setup_deck(corner):
    """Pump currents with vp held at the divider value."""
    return "\n".join([
        "* Pump currents and replica delay", corner.preamble(), ".options method=trap",
        "vsupply vdd 0 {vdd}",
        "vup_source up_drive 0 dc 0",
        "vdn_source dn_drive 0 dc 0",
        *stage("up", "up_drive", "up"), *stage("dn", "dn_drive", "dn"),
        "xbias ibias_n ibias_p vdd 0 bias",
        "vbias_p ibias_p 0 dc {vdd/2}",
        *code_lines(CODE),
        "xpump up dn code0 code1 code2 code3 ibias_n vp_pump vdd 0 pump",
        "vsense vp_pump vforce 0",
        "vforce vforce 0 dc {vdd/2}",
        "xdivider divider vdd 0 prop_filter",
        ".control",
        "op",
        "let divider_value = v(divider)",
        "print divider_value",
        "alter vforce dc = divider_value",
        f"alter vup_source dc = {corner.vdd}",
        "op",
        "let up_current = i(vsense)",
        "print up_current",
        "alter vup_source dc = 0",
        f"alter vdn_source dc = {corner.vdd}",
        "op",
        "let dn_current = -i(vsense)",
        "print dn_current",
        ".endc", ".end", ""])


def replica_deck(corner):
    """One reference edge into the PFD, started without an operating point."""
    half = corner.vdd / 2
    return "\n".join([
        "* Replica delay", corner.preamble(), ".options method=trap",
        "vsupply vdd 0 {vdd}",
        f"vref_source ref_drive 0 pwl(0 0 300p 0 {300e-12 + EDGE:.6g} {{vdd}})",
        "vfb_source fb 0 dc 0",
        "ven_source enable 0 dc 0",
        *stage("ref", "ref_drive", "ref"),
        "xpfd ref fb enable up dn vdd 0 pfd",
        "cup up 0 1f",
        "cdn dn 0 1f",
        ".tran 0.5p 600p uic",
        ".control",
        "run",
        f"meas tran replica_delay trig v(ref) val={half} td=250p rise=1 targ v(xpfd.ref_clk) val={half} td=250p rise=1",
        ".endc", ".end", ""])


def setup(corner):
    """Run the setup deck and return the pump currents, the divider value and the replica delay."""
    found = values(run(setup_deck(corner), corner.folder, "pfd_setup"))
    found |= values(run(replica_deck(corner), corner.folder, "pfd_replica"))
    for name in ("divider_value", "up_current", "dn_current", "replica_delay"):
        if name not in found or not np.isfinite(found[name]):
            raise MeasureError(f"pfd_setup printed no {name}")
    return found


def schedule(replica):
    """Edge times of the reference and feedback sources, one offset a cycle."""
    offsets = [DISABLED_OFFSET] * DISABLED_CYCLES + [0.0] * SETTLE_CYCLES + OFFSETS
    reference = [PERIOD * (k + 0.5) for k in range(len(offsets))]
    feedback = [edge + replica + offset for edge, offset in zip(reference, offsets)]
    return offsets, reference, feedback


def clock_pwl(rises, high):
    """A PWL clock with the given rising edges, each high for the given time."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, None), (rise + high, None), (rise + high + EDGE, 0.0)]
    return " ".join(f"{time:.6g} {'{vdd}' if level is None else 0}" for time, level in points)


def charge_deck(corner, reference, feedback, stop, divider):
    """PFD into the pump and the filter, with the enable low for the first cycles.

    The kit's resettable flip-flop has no DC solution in ngspice below about 0 C, so the run starts
    from initial conditions instead of an operating point.
    """
    enable_rise = reference[DISABLED_CYCLES] - PERIOD / 10
    return "\n".join([
        "* PFD and pump charge", corner.preamble(), ".options method=trap",
        "vsupply vdd 0 {vdd}",
        f"vref_source ref_drive 0 pwl({clock_pwl(reference, PERIOD / 2)})",
        f"vfb_source fb_drive 0 pwl({clock_pwl(feedback, PERIOD / 2)})",
        f"ven_source enable_drive 0 pwl(0 0 {enable_rise:.6g} 0 {enable_rise + EDGE:.6g} {{vdd}})",
        *stage("ref", "ref_drive", "ref"), *stage("fb", "fb_drive", "fb"), *stage("enable", "enable_drive", "enable"),
        "xpfd ref fb enable up dn vdd 0 pfd",
        "xbias ibias_n ibias_p vdd 0 bias",
        "vbias_p ibias_p 0 dc {vdd/2}",
        *code_lines(CODE),
        "xpump up dn code0 code1 code2 code3 ibias_n vp_pump vdd 0 pump",
        "vsense vp_pump vp 0",
        "xfilter vp vdd 0 prop_filter",
        f"cvaractor vp 0 {VARACTORS}",
        f".ic v(vp)={divider:.6g}",
        f".tran 1p {stop:.6g} 0 4p uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pfd_charge.txt v(ref) v(fb) v(up) v(dn) i(vsense) v(xpfd.ref_clk) v(vp)",
        ".endc", ".end", ""])


def finite(*waves):
    """The waves as float arrays of one length, with every value finite."""
    arrays = [np.asarray(wave, float) for wave in waves]
    if len({len(array) for array in arrays}) != 1 or not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("waves of unequal length, or a value that is not finite")
    return arrays


def cycle_charge(time, current, start, stop):
    """Charge that the pump put into vp between two times."""
    time, current = finite(time, current)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"too few points between {start:.4g} s and {stop:.4g} s")
    return np.trapezoid(current[inside], time[inside])
