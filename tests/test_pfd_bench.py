"""PFD bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import pfd  # noqa: E402
from slotune import pfd_charge  # noqa: E402
from slotune.waves import MeasureError  # noqa: E402

STEP = 0.1e-12
VDD = 0.7


def pulse(time, rise, fall, edge=5e-12):
    """A trapezoid from 0 to VDD that crosses VDD/2 exactly at rise and fall."""
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((fall - time) / edge + 0.5, 0, 1)
    return VDD * np.minimum(up, down)


def timeline(stop=400e-12):
    return np.arange(0, stop, STEP)


# Charge

def test_cycle_charge_of_a_known_pulse():
    time = timeline()
    current = np.where((time >= 100e-12) & (time < 120e-12), 200e-6, 0.0)
    assert pfd_charge.cycle_charge(time, current, 50e-12, 300e-12) == pytest.approx(4e-15, rel=0.01)


def test_cycle_charge_keeps_sign_and_window():
    time = timeline()
    current = np.where((time >= 100e-12) & (time < 120e-12), -200e-6, 0.0)
    assert pfd_charge.cycle_charge(time, current, 50e-12, 300e-12) == pytest.approx(-4e-15, rel=0.01)
    assert pfd_charge.cycle_charge(time, current, 150e-12, 300e-12) == 0.0


def test_cycle_charge_fails_on_empty_or_garbled_input():
    time = timeline()
    current = np.zeros_like(time)
    with pytest.raises(MeasureError):
        pfd_charge.cycle_charge(time, current, 500e-12, 600e-12)
    current[10] = np.nan
    with pytest.raises(MeasureError):
        pfd_charge.cycle_charge(time, current, 0, 300e-12)
    with pytest.raises(MeasureError):
        pfd_charge.cycle_charge(time, current[:-5], 0, 300e-12)


# Overlap

@pytest.mark.parametrize("up_rise, dn_rise", [(100e-12, 110e-12), (110e-12, 100e-12)])
def test_overlap_takes_later_rise_and_earlier_fall(up_rise, dn_rise):
    time = timeline()
    up = pulse(time, up_rise, 140e-12 if up_rise < dn_rise else 135e-12)
    dn = pulse(time, dn_rise, 135e-12 if up_rise < dn_rise else 140e-12)
    assert pfd.overlap(time, up, dn, VDD / 2, 0, 300e-12) == pytest.approx(25e-12, abs=0.2e-12)


def test_overlap_of_separate_pulses_is_zero():
    time = timeline()
    up, dn = pulse(time, 50e-12, 80e-12), pulse(time, 150e-12, 180e-12)
    assert pfd.overlap(time, up, dn, VDD / 2, 0, 300e-12) == 0.0


def test_overlap_fails_without_a_whole_pulse():
    time = timeline()
    up, dn = pulse(time, 100e-12, 140e-12), pulse(time, 100e-12, 1e-9)
    with pytest.raises(MeasureError):
        pfd.overlap(time, up, dn, VDD / 2, 0, 300e-12)
    with pytest.raises(MeasureError):
        pfd.overlap(time, up, np.zeros_like(time), VDD / 2, 0, 300e-12)
    with pytest.raises(MeasureError):
        pfd.overlap(time, up, up[:-1], VDD / 2, 0, 300e-12)


# Linear range

ICP = 200e-6
SIZES = [2e-12, 5e-12, 10e-12, 20e-12]


def sweep(charge_of):
    offsets = [0.0] + [sign * size for size in SIZES for sign in (1, -1)]
    return offsets, offsets, [charge_of(offset) for offset in offsets]


def test_linear_from_of_an_ideal_pump_is_the_smallest_offset():
    offsets, measured, charges = sweep(lambda offset: ICP * offset)
    assert pfd.linear_from(offsets, measured, charges, ICP) == 2e-12


def test_linear_from_finds_a_gain_error_near_zero():
    offsets, measured, charges = sweep(lambda offset: ICP * offset + np.sign(offset) * 0.3e-15)
    assert pfd.linear_from(offsets, measured, charges, ICP) == 10e-12


@pytest.mark.parametrize("bad", [5e-12, -5e-12])
def test_linear_from_fails_on_either_sign(bad):
    offsets, measured, charges = sweep(lambda offset: ICP * offset * (0.5 if offset == bad else 1))
    assert pfd.linear_from(offsets, measured, charges, ICP) == 10e-12
    assert pfd.linear_from(offsets[::-1], measured[::-1], charges[::-1], ICP) == 10e-12


def test_linear_from_rejects_a_swapped_sign():
    offsets, measured, charges = sweep(lambda offset: -ICP * offset)
    with pytest.raises(MeasureError):
        pfd.linear_from(offsets, measured, charges, ICP)


def test_linear_from_takes_the_offset_at_the_flip_flops():
    offsets, _, _ = sweep(lambda offset: 0.0)
    measured = [offset + 1e-12 for offset in offsets]
    charges = [ICP * offset for offset in offsets]
    assert pfd.linear_from(offsets, measured, charges, ICP) == 10e-12


def test_linear_from_fails_on_garbled_input():
    offsets, measured, charges = sweep(lambda offset: ICP * offset)
    with pytest.raises(MeasureError):
        pfd.linear_from(offsets, measured, charges[:-1], ICP)
    charges[3] = np.nan
    with pytest.raises(MeasureError):
        pfd.linear_from(offsets, measured, charges, ICP)


# Replica delay and mismatch

def test_edge_delay_is_the_mean_delay():
    early = np.array([1e-9, 5e-9, 9e-9])
    assert pfd.edge_delay(early, early + [8e-12, 9e-12, 10e-12], 3) == pytest.approx(9e-12)


def test_edge_delay_fails_on_swapped_or_missing_edges():
    early = np.array([1e-9, 5e-9, 9e-9])
    with pytest.raises(MeasureError):
        pfd.edge_delay(early + 9e-12, early, 3)
    with pytest.raises(MeasureError):
        pfd.edge_delay(early, early[:2] + 9e-12, 3)


def test_mismatch_keeps_its_sign():
    assert pfd.mismatch(206e-6, 194e-6) == pytest.approx(6.0)
    assert pfd.mismatch(194e-6, 206e-6) == pytest.approx(-6.0)


@pytest.mark.parametrize("up, dn", [(0.0, 200e-6), (200e-6, -1e-6), (float("nan"), 200e-6)])
def test_mismatch_fails_on_a_dead_pump(up, dn):
    with pytest.raises(MeasureError):
        pfd.mismatch(up, dn)
