"""Sampler gain in a cycle-by-cycle loop"""

import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from slotune import loopmodel, sampler_loop  # noqa: E402
from slotune.loopmodel import Loop, ModelError  # noqa: E402

CYCLES = 1 << 16


def typical(**changes):
    values = dict(ratio=16, icp=173e-6, r=6e3, cp=129e-15, kv=0.894e9, lsb=472e-6)
    values.update(changes)
    return Loop(**values)


def gain(loop, sigma, lock_point, share=0.3, cycles=CYCLES, seed=5):
    decisions, errors = sampler_loop.simulate(loop, sigma, lock_point, share * sigma, cycles, seed=seed)
    return sampler_loop.effective_gain(decisions, errors)


# Known answers

def test_noise_alone_gives_the_gaussian_gain():
    loop = typical(lsb=1e-7)
    found, angle = gain(loop, 0.5e-12, 0.3)
    assert found == pytest.approx(math.sqrt(2 / math.pi) / 0.5e-12, rel=0.08)
    assert abs(angle) < 10


def test_twice_the_noise_halves_the_gain():
    loop = typical(lsb=1e-7)
    assert gain(loop, 1e-12, 0.3)[0] / gain(loop, 0.5e-12, 0.3)[0] == pytest.approx(0.5, rel=0.1)


def test_wide_noise_hides_the_dither():
    found, _ = gain(typical(), 3e-12, 0.3)
    assert found == pytest.approx(loopmodel.noise_gain(3e-12), rel=0.1)


def test_effective_gain_of_a_known_sampler():
    errors = [1e-12 * math.sin(2 * math.pi * k / 29.3) for k in range(4000)]
    decisions = [2e12 * error for error in errors]
    found, angle = sampler_loop.effective_gain(decisions, errors)
    assert found == pytest.approx(2e12, rel=1e-9) and angle == pytest.approx(0, abs=1e-6)

    # Turn the phase half a cycle when the decision's sign is swapped
    found, angle = sampler_loop.effective_gain([-decision for decision in decisions], errors)
    assert found == pytest.approx(2e12, rel=1e-9) and abs(angle) == pytest.approx(180, abs=1e-6)


# Loop

@pytest.mark.parametrize("lock_point", [0.0, 0.3, 0.7])
def test_noiseless_loop_holds_its_phase_within_the_dither(lock_point):
    loop = typical()
    decisions, errors = sampler_loop.simulate(loop, 0.0, lock_point, 0.0, 1 << 13)
    assert max(abs(error) for error in errors) < loopmodel.dither_s(loop)
    assert abs(sum(decisions)) / len(decisions) < 0.05


def test_a_late_feedback_edge_reads_positive():
    decisions, errors = sampler_loop.simulate(typical(), 0.0, 0.4, 2e-12, 400, settle=0)
    assert all(decision == (1 if error > 0 else -1) for decision, error in zip(decisions, errors))
    assert min(errors) < -0.5e-12 and max(errors) > 0.5e-12


@pytest.mark.xfail(strict=True, reason="listed miss: with the tt tables read on the loop's filter, 2^15 cycles at "
                   "sigma 0.4 ps and a lock point half a code in read 2.10 /ps, 5% over sqrt(2/pi)/sigma, while "
                   "2^17 cycles read 1.899 /ps")
def test_the_tt_tables_give_gains_within_the_range():
    tables = json.loads((ROOT / "tests" / "cases" / "model_tables_tt.json").read_text())
    loop = loopmodel.ratio_loops(tables)[16]["loop"]
    low, high = loopmodel.gain_range(loop, 0.4e-12)
    for lock_point in (0.01, 0.3, 0.5):
        found, _ = sampler_loop.measure(loop, 0.4e-12, lock_point, cycles=1 << 15)
        assert 0.9 * low < found < 1.05 * high


def test_tracking_gear_steps_one_code_in_1024():
    loop = typical()
    assert sampler_loop.step_units(loop) == 1 and sampler_loop.step_units(replace(loop, gear=8)) == 4
    assert sampler_loop.step_units(loop) / 1024 == loopmodel.gear_step(loop)
    start = 32 << 10
    accumulator, remainder, code = sampler_loop.accumulate(start, 0, 1, sampler_loop.step_units(loop))
    assert accumulator - start == 1 and code == 32
    accumulator, _, _ = sampler_loop.accumulate(start, 0, -1, sampler_loop.step_units(replace(loop, gear=8)))
    assert accumulator - start == -4


@pytest.mark.parametrize("fraction", [0.25, 0.5, 0.75])
def test_sigma_delta_carries_the_fraction_into_the_code(fraction):
    accumulator, remainder, codes = (32 << 10) + round(fraction * 1024), 0, []
    for _ in range(64):
        accumulator, remainder, code = sampler_loop.accumulate(accumulator, remainder, 0, 1)
        codes.append(code)
    assert set(codes) == {32, 33} and sum(codes) / len(codes) == pytest.approx(32 + fraction)


def test_gear_sets_the_step_of_the_accumulator():
    # A coarser step lets the noiseless loop's phase wander further
    loop = typical()
    fine = max(abs(error) for error in sampler_loop.simulate(loop, 0.0, 0.3, 0.0, 1 << 12)[1])
    coarse = max(abs(error) for error in sampler_loop.simulate(replace(loop, gear=4), 0.0, 0.3, 0.0, 1 << 12)[1])
    assert coarse > fine


# Inputs

@pytest.mark.parametrize("lock_point, sigma", [(1.5, 0.3e-12), (-0.1, 0.3e-12), (0.3, -1e-12), (0.3, float("nan"))])
def test_garbled_settings_fail(lock_point, sigma):
    with pytest.raises(ModelError):
        sampler_loop.simulate(typical(), sigma, lock_point, 0.0, 100)


def test_a_gear_finer_than_the_accumulator_fails():
    with pytest.raises(ModelError, match="fraction bits"):
        sampler_loop.simulate(typical(gear=11), 0.3e-12, 0.3, 0.0, 100)


def test_short_or_unequal_records_fail():
    with pytest.raises(ModelError):
        sampler_loop.effective_gain([1, -1, 1], [1e-12, -1e-12])
    with pytest.raises(ModelError):
        sampler_loop.effective_gain([1] * 40, [1e-12] * 40)
    with pytest.raises(ModelError):
        sampler_loop.effective_gain([1] * 400, [0.0] * 400)


def test_main_needs_a_readable_tables_file(tmp_path):
    with pytest.raises(ModelError):
        sampler_loop.main([])
    with pytest.raises(ModelError):
        sampler_loop.main([str(tmp_path / "none.json")])
    broken = tmp_path / "model_tables.json"
    broken.write_text("{\"icp_a\": [")
    with pytest.raises(json.JSONDecodeError):
        sampler_loop.main([str(broken)])
    broken.write_text("{}")
    with pytest.raises(ModelError):
        sampler_loop.main([str(broken)])
