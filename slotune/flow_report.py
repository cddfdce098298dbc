"""Figures of the controller's OpenROAD flow"""

import json
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST = re.compile(rf"^worst slack (max|min) ({NUMBER})\s*$", re.M)
TIME_UNIT = re.compile(r"^\s*time\s+1(ps|ns)\s*$", re.M)
RESTART_REGISTERS = re.compile(r"^corner restart_registers = (\d+)\s*$", re.M)
CLEAR_PINS = re.compile(r"^corner clear_pins = (\d+)\s*$", re.M)
CLEAR_PATH = re.compile(rf"^corner clear_path = (\S+) (\S+) ({NUMBER})\s*$", re.M)
POWER_TOTAL = re.compile(r"^Total\s+(.*)$", re.M)

# Cell classes of OpenROAD's cell usage report that hold no logic
PHYSICAL_CLASSES = ("tap_cell", "endcap_cell", "fill_cell", "antenna_cell")


class FlowError(RuntimeError):
    """A flow report or metric that gives no figure."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def _one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise FlowError(f"{len(found)} {what} lines in the report, not 1")
    return found[0]


def time_scale_ns(text):
    """Nanoseconds in one of the report's time units, from report_units."""
    unit = _one(TIME_UNIT, text, "time unit")
    return {"ps": 1e-3, "ns": 1.0}[unit]


def worst_slacks(text):
    """Worst setup and hold slack of one corner's report, in ns."""
    scale = time_scale_ns(text)
    found = {}
    for kind, value in WORST.findall(text):
        if kind in found:
            raise FlowError(f"the report gives the worst {kind} slack twice")
        found[kind] = float(value) * scale
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"the report gives no worst {kind} slack")
    return found["max"], found["min"]


def clear_path(text):
    """Launch clock, capture clock and slack (ns) of the worst path through the Gray registers' clear."""
    registers = int(_one(RESTART_REGISTERS, text, "restart register count"))
    if registers != 1:
        raise FlowError(f"{registers} registers are named as the sequencer's restart register, not 1")
    pins = int(_one(CLEAR_PINS, text, "clear pin count"))
    if pins == 0:
        raise FlowError("the feedback registers have no clear pin")
    launch, capture, slack = _one(CLEAR_PATH, text, "clear path")
    return launch, capture, float(slack) * time_scale_ns(text)


def total_power_mw(text):
    """Total power of report_power's Total row, in mW."""
    if "Power (Watts)" not in text:
        raise FlowError("the power report gives no unit of Watts")
    row = _one(POWER_TOTAL, text, "power total").split()
    if len(row) != 5 or not row[4].endswith("%"):
        raise FlowError(f"unparsed power total row: {row}")
    try:
        internal, switching, leakage, total = (float(value) for value in row[:4])
    except ValueError as error:
        raise FlowError(f"unparsed power total row: {row}") from error
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-12:
        raise FlowError(f"the power total {total} is not the sum of its parts")
    return total * 1e3


def corner_figures(corner, text, power=False):
    """Named figures of one corner's OpenSTA log: its worst slacks in ns and, where asked, the power in mW.
    The path from restart through the Gray registers' clear must be timed from ref_clk to ref_clk."""
    setup, hold = worst_slacks(text)
    launch, capture, slack = clear_path(text)
    if (launch, capture) != ("ref_clk", "ref_clk"):
        raise FlowError(f"restart through the Gray clear is timed from {launch} to {capture}, not ref_clk")
    figures = {f"setup_slack_{corner}_ns": setup, f"hold_slack_{corner}_ns": hold,
               f"clear_slack_{corner}_ns": slack}
    if power:
        figures["power_mw"] = total_power_mw(text)
    return figures


def read_metrics(path):
    """One stage's metrics JSON as a dictionary."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"the metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} is {value!r}, not a number")
    return value


def route_violations(metrics):
    """Violations that the detailed router left, from the route stage's metrics."""
    value = metric(metrics, "detailedroute__route__drc_errors")
    if value != int(value) or value < 0:
        raise FlowError(f"detailedroute__route__drc_errors is {value}, not a count")
    return int(value)


def design_figures(metrics):
    """Die and core area (um2), standard cell area (um2) and the count of standard cells other than tap cells,
    from the final report's metrics. OpenROAD's standard cell count leaves out the fill cells and holds the tap
    cells, so the cell classes must add up to it without the fill."""
    prefix = "finish__design__instance__count__class:"
    classes = {key[len(prefix):]: metric(metrics, key) for key in metrics if key.startswith(prefix)}
    if "tap_cell" not in classes:
        raise FlowError("the metrics count no tap cells, so the other cells can't be told apart")
    count = metric(metrics, "finish__design__instance__count__stdcell")
    counted = sum(value for name, value in classes.items() if name != "fill_cell")
    if counted != count:
        raise FlowError(f"the cell classes other than fill add up to {counted}, not the {count} standard cells")
    logic = count - sum(classes.get(name, 0) for name in PHYSICAL_CLASSES if name != "fill_cell")
    if logic <= 0:
        raise FlowError(f"{count} standard cells leave {logic} cells other than taps")
    return {
        "die_area_um2": metric(metrics, "finish__design__die__area"),
        "core_area_um2": metric(metrics, "finish__design__core__area"),
        "cell_area_um2": metric(metrics, "finish__design__instance__area__stdcell"),
        "cell_count": int(logic),
    }
