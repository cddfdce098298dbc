"""Flow report parsers"""

import json
from pathlib import Path

import pytest

from slotune.flow_report import (FlowError, corner_figures, design_figures, read_metrics, read_text,
                                 route_violations, total_power_mw, worst_slacks)

CASES = Path(__file__).parent / "cases"


def slow_log():
    return read_text(CASES / "flow_sta_slow.log")


def fast_log():
    return read_text(CASES / "flow_sta_fast.log")


# Known answers
def test_slow_corner_figures():
    figures = corner_figures("slow", slow_log(), power=True)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.8125)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.04125)
    assert figures["clear_slack_slow_ns"] == pytest.approx(2.69)
    assert figures["power_mw"] == pytest.approx(0.484)


def test_fast_corner_figures_with_hold_listed_first():
    figures = corner_figures("fast", fast_log())
    assert figures == pytest.approx({"setup_slack_fast_ns": 2.125, "hold_slack_fast_ns": 0.0175,
                                     "clear_slack_fast_ns": 3.3105})


def test_slacks_in_a_nanosecond_report():
    text = slow_log().replace("time 1ps", "time 1ns")
    assert worst_slacks(text) == pytest.approx((812.5, 41.25))


def test_route_violations():
    assert route_violations(read_metrics(CASES / "flow_route.json")) == 3


def test_design_figures_leave_out_taps():
    figures = design_figures(read_metrics(CASES / "flow_final.json"))
    assert figures == {"die_area_um2": 952.216, "core_area_um2": 708.705, "cell_area_um2": 390.5,
                       "cell_count": 3154}


# Missing and garbled inputs
def test_missing_file():
    with pytest.raises(FlowError):
        read_metrics(CASES / "no_such_report.json")


@pytest.mark.parametrize("old, new", [
    ("worst slack min 41.250", ""),
    ("worst slack max 812.500", "worst slack max 8l2.500"),
    ("worst slack min 41.250", "worst slack min 41.250\nworst slack min 40.000"),
    (" time 1ps", " time 10ps"),
    ("corner clear_path = ref_clk ref_clk 2690.000", ""),
    ("corner clear_path = ref_clk ref_clk", "corner clear_path = other ref_clk"),
    ("corner clear_path = ref_clk ref_clk", "corner clear_path = ref_clk fb"),
    ("corner clear_pins = 30", "corner clear_pins = 0"),
    ("corner restart_registers = 1", "corner restart_registers = 2"),
    ("Total                3.050000e-04", "Total                3.0500x0e-04"),
    ("4.840000e-04 100.0%", "4.840000e-03 100.0%"),
    ("Power (Watts)", "Power"),
])
def test_garbled_corner_log(old, new):
    text = slow_log()
    assert old in text
    with pytest.raises(FlowError):
        corner_figures("slow", text.replace(old, new), power=True)


def test_power_missing_from_a_log_without_it():
    with pytest.raises(FlowError):
        total_power_mw(fast_log())


@pytest.mark.parametrize("key, value", [
    ("detailedroute__route__drc_errors", None),
    ("detailedroute__route__drc_errors", "3"),
    ("detailedroute__route__drc_errors", 2.5),
])
def test_garbled_route_metrics(tmp_path, key, value):
    metrics = json.loads((CASES / "flow_route.json").read_text())
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    path = tmp_path / "route.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(FlowError):
        route_violations(read_metrics(path))


def test_truncated_metrics(tmp_path):
    path = tmp_path / "final.json"
    path.write_text((CASES / "flow_final.json").read_text()[:120])
    with pytest.raises(FlowError):
        read_metrics(path)


def test_final_metrics_whose_classes_miss_the_count():
    metrics = read_metrics(CASES / "flow_final.json")
    metrics["finish__design__instance__count__class:inverter"] = 700
    with pytest.raises(FlowError):
        design_figures(metrics)


def test_final_metrics_without_tap_count():
    metrics = read_metrics(CASES / "flow_final.json")
    del metrics["finish__design__instance__count__class:tap_cell"]
    with pytest.raises(FlowError):
        design_figures(metrics)
