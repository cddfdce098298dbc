"""Model loop on the transistors' phase step"""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from slotune import model_loop, model_step

PERIOD = model_step.REFERENCE_PERIOD


def fitted():
    """A fit of band 48 whose codes 26 to 44 step 0.05% each from 4.018 GHz."""
    codes = list(range(26, 45))
    return {"band": 48, "codes": codes, "hz": [4.018e9 / 1.0005 ** (code - 26) for code in codes], "gain": 0.22,
            "vp0": 0.35, "vp_rest": 0.348, "lock": 35.8, "c_varactor": 124e-15}


def record(**changes):
    errors = [70e-12 * 0.7 ** k for k in range(11)]
    found = {"band": 48, "lock_code": 36.2, "preset": 36, "pump_code": 6, "start_s": errors[0], "errors_s": errors,
             "fine": [36] * 11, "fitted": fitted()}
    found.update(changes)
    return found


def inputs(**changes):
    found = {"icp_a": [29e-6 * code for code in range(16)], "r_ohm": 6e3, "cp_f": 130e-15, "vp0_v": 0.35,
             "pfd_offset_s": 0.0, "sampler_offset_s": 0.0}
    found.update(changes)
    return found


# Agreement

def test_agreement_of_a_known_difference():
    transistor = [70e-12, 50e-12, 30e-12, 10e-12]
    model = [70e-12, 43e-12, 30e-12, 10e-12]
    assert model_step.agreement_pct(model, transistor) == pytest.approx(10.0)


def test_agreement_ignores_the_first_cycle():
    assert model_step.agreement_pct([20e-12, 50e-12], [70e-12, 50e-12]) == pytest.approx(0.0)


@pytest.mark.parametrize("model", [[70e-12, 57e-12, 26e-12], [70e-12, 54e-12, 19e-12]])
def test_agreement_takes_the_worst_of_two_unequal_differences_in_either_order(model):
    transistor = [70e-12, 50e-12, 30e-12]
    worst = max(abs(model[1] - 50e-12), abs(model[2] - 30e-12))
    assert model_step.agreement_pct(model, transistor) == pytest.approx(worst / 70e-12 * 100)
    assert model_step.agreement_pct(model, transistor) == pytest.approx(10.0 if model[1] == 57e-12 else 15.71, abs=0.01)


def test_agreement_catches_a_model_twice_the_transistors():
    transistor = np.array([70e-12, 40e-12, 20e-12])
    assert model_step.agreement_pct(2 * transistor, transistor) == pytest.approx(40 / 70 * 100)
    assert model_step.agreement_pct(2 * transistor, transistor) > 20


def test_agreement_catches_a_swapped_sign():
    transistor = [70e-12, 40e-12, -20e-12]
    assert model_step.agreement_pct([70e-12, 40e-12, 20e-12], transistor) == pytest.approx(40 / 70 * 100)


def test_agreement_is_a_share_of_a_negative_first_error_too():
    assert model_step.agreement_pct([-70e-12, -43e-12], [-70e-12, -50e-12]) == pytest.approx(10.0)


@pytest.mark.parametrize("model, transistor", [
    ([70e-12, 50e-12], [70e-12, 50e-12, 30e-12]),
    ([70e-12, math.nan], [70e-12, 50e-12]),
    ([70e-12, 50e-12], [70e-12, math.inf]),
    ([0.0, 50e-12], [0.0, 50e-12]),
    ([70e-12], [70e-12]),
    ([], [])])
def test_agreement_of_unequal_missing_or_unscaled_records_fails(model, transistor):
    with pytest.raises(model_step.StepError):
        model_step.agreement_pct(model, transistor)


# Transistor record

def test_a_whole_record_passes():
    assert model_step.check_record(record())["band"] == 48


@pytest.mark.parametrize("changes", [
    {"errors_s": [70e-12] * 10}, {"start_s": 71e-12}, {"band": 47}, {"preset": 64}, {"pump_code": 16},
    {"lock_code": 45.0}, {"preset": 36.0}, {"start_s": 50e-12, "errors_s": [50e-12] + [0.0] * 10},
    {"errors_s": [70e-12] + [math.nan] * 10}])
def test_a_garbled_record_fails(changes):
    with pytest.raises((model_step.StepError, model_step.waves.MeasureError)):
        model_step.check_record(record(**changes))


@pytest.mark.parametrize("key", ["band", "fitted", "errors_s", "lock_code"])
def test_a_record_without_a_field_fails(key):
    found = record()
    del found[key]
    with pytest.raises(model_step.StepError):
        model_step.check_record(found)


# Model ring

def test_lock_shift_puts_the_lock_code_on_the_target():
    fit = fitted()
    shift = model_step.lock_shift(fit, 36.2, 0.35)
    assert model_step.model_hz(fit, 36.2) * (1 + shift) == pytest.approx(model_step.TARGET_HZ, rel=1e-12)


def test_lock_shift_counts_vp_away_from_the_fit():
    fit = fitted()
    shift = model_step.lock_shift(fit, 36.2, 0.36)
    assert model_step.model_hz(fit, 36.2) * (1 + 0.22 * 0.01) * (1 + shift) == pytest.approx(model_step.TARGET_HZ)


def test_model_frequency_interpolates_in_period_and_falls_with_the_code():
    fit = fitted()
    middle = 1 / (0.5 / fit["hz"][10] + 0.5 / fit["hz"][11])
    assert model_step.model_hz(fit, 36.5) == pytest.approx(middle, rel=1e-12)
    assert model_step.lsb(fit, 36.2) == pytest.approx(0.0005, rel=1e-9)
    with pytest.raises(model_step.StepError):
        model_step.model_hz(fit, 45.0)


# Reference with placed edges

def test_placed_reference_has_a_corner_past_the_threshold_on_each_crossing():
    text = model_step.reference_pwl([1e-9, 5e-9 - 30e-12], 0.7)
    values = [float(item.rstrip("p")) for item in text.split("pwl(")[1].rstrip(")").replace("+", " ").split()]
    times, levels = np.array(values[0::2]) * 1e-12, np.array(values[1::2])
    assert levels[times == pytest.approx(1e-9)] == pytest.approx(0.351)
    assert levels[np.isclose(times, 4.97e-9, atol=1e-16)] == pytest.approx(0.351)
    assert levels[np.isclose(times, 3e-9, atol=1e-16)] == pytest.approx(0.349)


def test_placed_reference_with_overlapping_edges_fails():
    with pytest.raises(model_step.StepError):
        model_step.reference_pwl([1e-9, 1.005e-9], 0.7)


def events(signals):
    return {name: (np.array([time for time, _ in pairs]), np.array([float(level) for _, level in pairs]))
            for name, pairs in signals.items()}


def clock(edges):
    pairs = [(0.0, 0)]
    for edge in edges:
        pairs += [(edge, 1), (edge + PERIOD / 2, 0)]
    return pairs


def test_first_compared_edge_and_feedback_from_the_flags():
    found = events({"ref_clk": clock(1e-9 + PERIOD * np.arange(14)), "restart": [(0.0, 1), (41.05e-9, 0)],
                    "pfd_en": [(0.0, 0), (41.05e-9, 1)], "fb": clock([45.07e-9, 49.06e-9])})
    assert model_step.first_compared(found) == pytest.approx((45e-9, 45.07e-9))


def test_first_compared_without_a_release_fails():
    found = events({"ref_clk": clock([1e-9, 5e-9]), "restart": [(0.0, 1)], "pfd_en": [(0.0, 0)],
                    "fb": clock([5e-9])})
    with pytest.raises(model_step.StepError):
        model_step.first_compared(found)


def test_step_errors_read_eleven_cycles_with_their_sign():
    reference = 45e-9 + PERIOD * np.arange(12)
    late = np.array([70, 52, 31, 12, -3, -8, -5, -2, 0, 1, 0, 0]) * 1e-12
    signals = {"ref_clk": clock(reference), "fb": clock(reference + late)}
    signals.update({f"fine{bit}": [(0.0, (36 >> bit) & 1)] for bit in range(6)})
    errors, fine = model_step.step_errors(events(signals), 45e-9)
    assert errors == pytest.approx(late[:11], abs=1e-18)
    assert list(fine) == [36] * 11


def test_step_errors_with_too_few_cycles_fail():
    reference = 45e-9 + PERIOD * np.arange(6)
    signals = {"ref_clk": clock(reference), "fb": clock(reference + 5e-12)}
    signals.update({f"fine{bit}": [(0.0, 0)] for bit in range(6)})
    with pytest.raises(model_step.StepError):
        model_step.step_errors(events(signals), 45e-9)


# Python loop model

def test_python_step_starts_on_the_first_error_and_pulls_it_in():
    errors = model_step.python_step(record(), inputs())
    assert len(errors) == 11 and errors[0] == 70e-12
    assert abs(errors[-1]) < 0.5 * errors[0]


def test_python_step_of_a_late_start_moves_the_error_down_first():
    errors = model_step.python_step(record(), inputs())
    assert errors[1] < errors[0]


def test_python_step_with_more_pump_current_pulls_in_faster():
    weak = model_step.python_step(record(), inputs(icp_a=[15e-6 * code for code in range(16)]))
    strong = model_step.python_step(record(), inputs(icp_a=[30e-6 * code for code in range(16)]))
    assert strong[1] < weak[1]


def test_python_step_without_an_input_fails():
    found = inputs()
    del found["cp_f"]
    with pytest.raises(model_step.StepError):
        model_step.python_step(record(), found)


# Plot

def test_plot_draws_three_records(tmp_path):
    path = model_step.plot(tmp_path / "step.png", "tt", record(), {"errors_s": record()["errors_s"]},
                           model_step.python_step(record(), inputs()))
    assert path.is_file() and path.stat().st_size > 1000


def test_plot_of_unequal_records_fails(tmp_path):
    with pytest.raises(model_step.StepError):
        model_step.plot(tmp_path / "step.png", "tt", record(), {"errors_s": [70e-12] * 10}, [70e-12] * 11)


def test_placed_reference_deck_fills_the_model_deck(tmp_path):
    corner = SimpleNamespace(name="tt", vdd=0.7, rscale=1.0, cscale=1.0)
    tables = {"vp0_v": 0.35, "r_ohm": 6e3, "cp_f": 130e-15, "pfd_offset_s": 1e-12, "sampler_offset_s": -1e-12}
    values = model_loop.deck_values(corner, tables, tmp_path, model_loop.SCENARIO_COLD, 16, 60e-9, shift_base=0.001,
                                    preset={"band": 48, "fine": 36, "pump": 6},
                                    reference=model_step.reference_pwl([1e-9, 5e-9], 0.7))
    text = model_loop.ngspice.fill(model_loop.DECK.read_text(), values)
    assert "preset_band=48 preset_fine=36 preset_pump=6" in text.replace("{", "").replace("}", "")
    assert "vref ref_in 0 pwl(" in text
