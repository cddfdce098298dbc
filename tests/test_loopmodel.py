"""Loop model"""

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from slotune import loopmodel  # noqa: E402
from slotune.loopmodel import Loop, ModelError  # noqa: E402

PERIOD = 4e-9


def first_order(fc_hz=1e6, ratio=16):
    """Proportional path alone with its pole far above f_c."""
    r, kv = 6e3, 1e9
    return Loop(ratio=ratio, icp=2 * math.pi * fc_hz * ratio / (r * kv), r=r, cp=1e-18, kv=kv, lsb=400e-6)


def second_order(zeta, gear=16):
    """Both paths, with the pole far away and the integral slow enough that the sampling hardly shows.
    The integral path alone gives omega_i^2 = 2 * 2^(8 - F) / 256 / T^2, and zeta = omega_c / (2 omega_i)."""
    omega_i = math.sqrt(2 * 2.0 ** (8 - gear) / 256) / PERIOD
    loop = first_order(2 * zeta * omega_i / (2 * math.pi))
    return replace(loop, gear=gear), omega_i


def typical(**changes):
    values = dict(ratio=16, icp=200e-6, r=6e3, cp=250e-15, kv=0.8e9, lsb=440e-6)
    values.update(changes)
    return Loop(**values)


# Proportional path

def test_first_order_loop_falls_3_db_at_its_crossover():
    loop = first_order(1e6)
    assert loopmodel.crossover_hz(loop) == pytest.approx(1e6)
    assert loopmodel.bandwidth_hz(loop, ("proportional",)) == pytest.approx(1e6, rel=0.02)
    assert loopmodel.peaking_db(loop, ("proportional",)) < 0.01


def test_doubling_the_pump_current_doubles_the_crossover():
    loop = typical()
    doubled = replace(loop, icp=2 * loop.icp)
    assert loopmodel.crossover_hz(doubled) == pytest.approx(2 * loopmodel.crossover_hz(loop))

    # Find the unity-gain point of the proportional path in the response itself
    def unity(case):
        frequency = np.geomspace(1e5, 1e8, 20000)
        gain = np.abs(loopmodel.open_loop(replace(case, cp=1e-18), frequency, ("proportional",)))
        return frequency[np.argmin(np.abs(gain - 1))]

    assert unity(doubled) / unity(loop) == pytest.approx(2, rel=0.03)


def test_crossover_follows_its_formula():
    loop = typical(icp=210e-6, r=6e3, kv=0.8e9, ratio=16)
    assert loopmodel.crossover_hz(loop) == pytest.approx(210e-6 * 6e3 * 0.8e9 / (2 * math.pi * 16))
    assert loopmodel.pole_hz(loop) == pytest.approx(1 / (2 * math.pi * 6e3 * 250e-15))


def test_filter_pole_widens_the_bandwidth_and_adds_peaking():
    loop = first_order(10e6)
    slow_pole = replace(loop, cp=3e-12)
    assert loopmodel.peaking_db(slow_pole, ("proportional",)) > loopmodel.peaking_db(loop, ("proportional",)) + 0.3


# Integral path

@pytest.mark.parametrize("zeta", [0.5, 0.8])
def test_second_order_loop_peaks_as_its_damping_gives(zeta):
    loop, omega_i = second_order(zeta)
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = 10 * math.log10((1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x))
    assert loopmodel.peaking_db(loop) == pytest.approx(peak, abs=0.05)
    a = 1 + 2 * zeta ** 2
    corner = omega_i * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    assert loopmodel.bandwidth_hz(loop) == pytest.approx(corner, rel=0.02)


def test_gear_sets_the_accumulator_step():
    assert loopmodel.gear_step(typical(gear=8)) == pytest.approx(1 / 256)
    assert loopmodel.gear_step(typical(gear=2)) == pytest.approx(64 / 256)
    assert loopmodel.gear_step(typical(gear=4)) == pytest.approx(16 / 256)


def test_tracking_gear_steps_one_code_in_1024():
    assert loopmodel.FRACTION_BITS == 10 and loopmodel.TRACKING_GEAR == 10
    assert loopmodel.gear_step(typical()) == pytest.approx(1 / 1024)
    assert loopmodel.integral_gain(typical()) == pytest.approx(loopmodel.integral_gain(typical(gear=8)) / 4)


def test_sampler_gain_comes_from_the_dither_of_one_lsb():
    loop = typical(lsb=440e-6)
    assert loopmodel.dither_s(loop) == pytest.approx(440e-6 * PERIOD)
    assert loopmodel.sampler_gain(loop) == pytest.approx(2 / (440e-6 * PERIOD))
    assert loopmodel.sampler_gain(typical(lsb=880e-6)) == pytest.approx(loopmodel.sampler_gain(loop) / 2)


def test_loop_takes_its_own_sampler_gain():
    loop = typical(gain=3e12)
    assert loopmodel.sampler_gain(loop) == 3e12
    assert loopmodel.integral_gain(loop) == pytest.approx(loopmodel.integral_gain(typical()) * 3e12
                                                          / loopmodel.nominal_gain(typical()))


def test_gain_range_runs_from_the_dither_to_the_noise():
    loop = typical(lsb=440e-6)
    low, high = loopmodel.gain_range(loop, 0.3e-12)
    assert low == pytest.approx(2 / (440e-6 * PERIOD))
    assert high == math.sqrt(2 / math.pi) / 0.3e-12
    assert loopmodel.noise_gain(0.6e-12) == pytest.approx(loopmodel.noise_gain(0.3e-12) / 2)

    # Put the noise's end below the dither's when the noise is wide
    low, high = loopmodel.gain_range(loop, 2e-12)
    assert low == pytest.approx(math.sqrt(2 / math.pi) / 2e-12) and high == pytest.approx(2 / (440e-6 * PERIOD))


def test_gains_spread_over_the_range_with_both_ends():
    loop = typical()
    spread = loopmodel.gains(loop, 0.3e-12, 5)
    assert len(spread) == 5
    assert spread[0] == pytest.approx(loopmodel.nominal_gain(loop)) and spread[-1] == pytest.approx(2.6596e12, rel=1e-4)
    assert np.all(np.diff(np.log(spread)) == pytest.approx(math.log(spread[-1] / spread[0]) / 4))


def test_higher_sampler_gain_peaks_more():
    loop = typical()
    nominal = loopmodel.peaking_db(loop)
    assert loopmodel.peaking_db(replace(loop, gain=2 * loopmodel.nominal_gain(loop))) > nominal + 0.2
    assert loopmodel.peaking_db(replace(loop, gain=loopmodel.nominal_gain(loop) / 2)) < nominal


def test_faster_gear_peaks_more():
    tracking = loopmodel.peaking_db(typical(gear=8))
    assert tracking < 1.2
    assert loopmodel.peaking_db(typical(gear=6)) > tracking + 1


def test_register_delay_adds_peaking():
    loop = typical(gear=6)
    assert loopmodel.peaking_db(replace(loop, registers=2)) > loopmodel.peaking_db(loop) + 0.3
    assert loopmodel.peaking_db(replace(loop, registers=0, decoder_delay=0)) < loopmodel.peaking_db(loop)


def test_unstable_loop_fails():
    with pytest.raises(ModelError, match="unstable"):
        loopmodel.bandwidth_hz(typical(gear=0))


def test_poles_agree_with_the_response():
    loop = typical(gear=6)
    frequency = loopmodel.sweep(loop)
    level = np.abs(loopmodel.closed_loop(loop, frequency))
    assert np.all(np.abs(loopmodel.poles(loop)) < 1)
    assert level[0] == pytest.approx(1, abs=1e-3)


# Inputs

@pytest.mark.parametrize("name, value", [("icp", -200e-6), ("r", 0.0), ("cp", None), ("kv", float("nan")),
                                         ("lsb", -1e-4), ("ratio", 0)])
def test_missing_or_negative_input_fails(name, value):
    with pytest.raises(ModelError):
        typical(**{name: value})


def test_gear_and_delay_must_be_in_range():
    with pytest.raises(ModelError):
        typical(gear=-1)
    with pytest.raises(ModelError):
        typical(decoder_delay=1.5)


@pytest.mark.parametrize("sigma", [None, 0.0, -1e-12, float("nan"), "0.3p", True])
def test_missing_or_garbled_sigma_fails(sigma):
    with pytest.raises(ModelError):
        loopmodel.noise_gain(sigma)
    with pytest.raises(ModelError):
        loopmodel.figures({16: {"band": 50, "pump": 7, "loop": typical()}}, sigma)
    if sigma is not None:
        with pytest.raises(ModelError):
            typical(gain=sigma)
    with pytest.raises(ModelError):
        loopmodel.sampler_sigma({"sampler_sigma_s": sigma})


def test_tables_without_sigma_fail():
    with pytest.raises(ModelError, match="sampler_sigma_s"):
        loopmodel.sampler_sigma({})
    broken = tables()
    del broken["sampler_sigma_s"]
    with pytest.raises(ModelError, match="sampler_sigma_s"):
        loopmodel.choose_gear([tables(), broken])


# Tables

def tables(bands=(90, 70, 50, 35), kv=(0.5e9, 0.65e9, 0.8e9, 1.0e9)):
    """Tables as the model bench writes them, with a pump of 25 uA a unit."""
    searches, gains, spans = {}, {}, {}
    for ratio, band, gain in zip(loopmodel.RATIOS, bands, kv):
        target = ratio * 250e6
        searches[str(ratio)] = {"path": [128], "band": band}
        gains[str(band)] = gain
        spans[str(band)] = [target * 1.014, target * 0.986]
    return {"icp_a": [25e-6 * code for code in range(16)], "r_ohm": 6e3, "cp_f": 250e-15, "search": searches,
            "kv_by_band_hz_per_v": gains, "band_hz": spans, "sampler_sigma_s": 0.3e-12}


def test_pump_code_follows_the_map_and_clamps():
    assert loopmodel.pump_code(64, offset=4, slope=2) == 8
    assert loopmodel.pump_code(0, offset=0, slope=0) == 4
    assert loopmodel.pump_code(255, offset=15, slope=15) == 15
    assert loopmodel.pump_code(100, offset=3, slope=3) == 3 + (300 >> 5)
    with pytest.raises(ModelError):
        loopmodel.pump_code(256)


def test_ratio_loops_take_each_band_and_its_pump_code():
    loops = loopmodel.ratio_loops(tables(), offset=4, slope=2)
    assert loops[12]["band"] == 90 and loops[12]["pump"] == 4 + (180 >> 5)
    assert loops[12]["loop"].icp == pytest.approx(25e-6 * loops[12]["pump"])
    assert loops[18]["loop"].kv == pytest.approx(1.0e9)
    assert loops[16]["loop"].lsb == pytest.approx(0.028 / 63)


def test_missing_table_entry_fails():
    broken = tables()
    del broken["cp_f"]
    with pytest.raises(ModelError, match="cp_f"):
        loopmodel.ratio_loops(broken)
    short = tables()
    short["icp_a"] = short["icp_a"][:15]
    with pytest.raises(ModelError):
        loopmodel.ratio_loops(short)
    unmeasured = tables()
    del unmeasured["kv_by_band_hz_per_v"]["50"]
    with pytest.raises(ModelError, match="band 50"):
        loopmodel.ratio_loops(unmeasured)


@pytest.mark.parametrize("order", [(12, 14, 16, 18), (18, 16, 14, 12)])
def test_figures_name_the_ratio_and_gain_of_each_worst(order):
    loops = {ratio: {"band": 50, "pump": 7, "loop": typical(ratio=ratio, icp=icp)}
             for ratio, icp in zip((12, 14, 16, 18), (150e-6, 200e-6, 250e-6, 300e-6))}
    rows, summary = loopmodel.figures({ratio: loops[ratio] for ratio in order}, 0.3e-12)
    assert summary["bw_min_mhz"][1] == 12 and summary["bw_max_mhz"][1] == 18
    assert summary["bw_min_mhz"][0] < summary["bw_max_mhz"][0]
    assert summary["peaking_max_db"][1] == 12

    # Take the peaking at the top of the gain range and the lowest bandwidth at its bottom
    top, bottom = loopmodel.noise_gain(0.3e-12), loopmodel.nominal_gain(loops[12]["loop"])
    assert summary["peaking_max_db"][2] == pytest.approx(top) and summary["bw_min_mhz"][2] == pytest.approx(bottom)
    assert summary["peaking_max_db"][0] == pytest.approx(loopmodel.peaking_db(typical(ratio=12, icp=150e-6, gain=top)))
    assert summary["bw_min_mhz"][0] == pytest.approx(loopmodel.bandwidth_hz(loops[12]["loop"]) / 1e6)
    assert rows[12]["peaking_db"][-1] > rows[12]["peaking_db"][0]


@pytest.mark.parametrize("reverse", [False, True])
def test_figures_pick_the_worst_gain_in_either_order(reverse, monkeypatch):
    loop = typical()
    low, high = loopmodel.gain_range(loop, 0.3e-12)
    spread = [high, low] if reverse else [low, high]
    monkeypatch.setattr(loopmodel, "gains", lambda *arguments: spread)
    rows, summary = loopmodel.figures({16: {"band": 50, "pump": 7, "loop": loop}}, 0.3e-12)
    assert summary["peaking_max_db"][2] == high and summary["bw_max_mhz"][2] == high
    assert summary["bw_min_mhz"][2] == low


def test_margin_is_negative_when_a_limit_is_missed():
    inside = {"bw_min_mhz": (10.0, 12, 1e12), "bw_max_mhz": (15.0, 18, 2e12), "peaking_max_db": (1.0, 12, 2e12)}
    assert loopmodel.margin(inside) == pytest.approx(min(math.log(10 / 7), math.log(21 / 15)) / math.log(3))
    assert loopmodel.margin({**inside, "peaking_max_db": (1.8, 12, 2e12)}) == pytest.approx(0.1)
    assert loopmodel.margin({**inside, "bw_min_mhz": (6.0, 12, 1e12)}) < 0
    assert loopmodel.margin({**inside, "peaking_max_db": (2.5, 16, 2e12)}) < 0


def test_chosen_pump_map_is_the_best_of_the_grid():
    corner_tables = [tables(), tables(bands=(60, 45, 30, 20))]
    worst, offset, slope = loopmodel.choose_pump_map(corner_tables)
    for other in ((offset, max(0, slope - 1)), (min(15, offset + 1), slope)):
        others = min(loopmodel.margin(loopmodel.figures(loopmodel.ratio_loops(t, *other), 0.3e-12, 2)[1])
                     for t in corner_tables)
        assert worst >= others


@pytest.mark.parametrize("least, gear", [(0.2, 10), (0.32, 9), (0.35, 8)])
def test_chosen_gear_is_the_finest_that_keeps_its_margin(least, gear, monkeypatch):
    # Margins of these tables: 0.365 at F = 8, 0.326 at 9, 0.305 at 10
    corner = tables()
    corner.update(icp_a=[30e-6 * code for code in range(16)], sampler_sigma_s=1e-12)
    monkeypatch.setattr(loopmodel, "GEAR_MARGIN", least)
    chosen, found = loopmodel.choose_gear([corner])
    assert chosen == gear
    summary = loopmodel.figures(loopmodel.ratio_loops(corner, gear=gear), 1e-12)[1]
    assert found == pytest.approx(loopmodel.margin(summary))


def test_no_gear_keeps_its_margin_when_the_pump_is_too_weak():
    weak = tables()
    weak["icp_a"] = [1e-6 * code for code in range(16)]
    with pytest.raises(ModelError, match="no gear"):
        loopmodel.choose_gear([weak])
