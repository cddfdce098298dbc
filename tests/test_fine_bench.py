"""Fine bench measurements and mismatch"""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import fine  # noqa: E402
from slotune import fine_sweep, mismatch, ring  # noqa: E402
from slotune import ngspice  # noqa: E402
from slotune.fine import lines  # noqa: E402
from slotune.ngspice import SimulationError  # noqa: E402
from slotune.waves import MeasureError  # noqa: E402

VDD = 0.7
STEP_GHZ = 0.0018


def staircase(step=STEP_GHZ, top=4.06):
    return top - step * np.arange(64)


def cells():
    """The leaf cells that the ring and the decoder use, with the ring, as the bench reads them."""
    names = ["ring_stage", "band_cell", "varactor", "fine_odd", "fine_even", "fine_single", "fine_decoder",
             "out_buf", "ring"]
    return "\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in names)


# Linearity

def test_straight_table_has_no_dnl():
    result = fine.linearity(staircase())
    assert np.max(np.abs(result["dnl"])) == pytest.approx(0, abs=1e-9)
    assert result["reversals"] == 0
    assert result["lsb_ppm"] == pytest.approx(1e6 * STEP_GHZ / (4.06 - 31.5 * STEP_GHZ))
    assert result["span_pct"] == pytest.approx(100 * 63 * STEP_GHZ / (4.06 - 31.5 * STEP_GHZ))


def test_double_step_shows_near_one_lsb():
    ghz = staircase()
    ghz[20:] -= STEP_GHZ
    result = fine.linearity(ghz)
    assert result["dnl"][19] == pytest.approx(2 / (64 / 63) - 1)
    assert result["dnl"][0] == pytest.approx(1 / (64 / 63) - 1)
    assert result["reversals"] == 0


def test_half_step_shows_negative_dnl():
    ghz = staircase()
    ghz[20:] += STEP_GHZ / 2
    result = fine.linearity(ghz)
    assert result["dnl"][19] == pytest.approx(0.5 / (62.5 / 63) - 1)
    assert result["dnl"][19] < 0


def test_reversed_step_counts():
    ghz = staircase()
    ghz[40:] += 2 * STEP_GHZ
    result = fine.linearity(ghz)
    assert result["reversals"] == 1
    assert result["dnl"][39] == pytest.approx(-1 / (61 / 63) - 1)


def test_table_that_rises_fails():
    with pytest.raises(MeasureError, match="no slower"):
        fine.linearity(staircase()[::-1])


@pytest.mark.parametrize("ghz", [staircase()[:63], np.append(staircase()[:63], np.nan), np.zeros(64), []])
def test_short_or_garbled_table_fails(ghz):
    with pytest.raises(MeasureError):
        fine.linearity(ghz)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_seed_in_both_orders(order):
    slight, bent, worst = staircase(), staircase(), staircase()
    slight[10:] -= 0.3 * STEP_GHZ
    bent[30:] -= 0.8 * STEP_GHZ
    worst[50:] -= 1.2 * STEP_GHZ
    given = dict(zip(order, [slight, bent, worst]))
    figures, _ = fine.worst({seed: given[seed] for seed in sorted(given)})
    assert figures["worst_seed"] == order[2]
    assert figures["dnl_max_lsb"] == pytest.approx(2.2 / (64.2 / 63) - 1)
    assert figures["reversals"] == 0


def test_reversals_add_over_seeds():
    one, two = staircase(), staircase()
    one[40:] += 2 * STEP_GHZ
    two[10:] += 2 * STEP_GHZ
    two[20:] += 2 * STEP_GHZ
    figures, _ = fine.worst({0: staircase(), 1: one, 2: two})
    assert figures["reversals"] == 3


def test_worst_of_no_seed_fails():
    with pytest.raises(MeasureError):
        fine.worst({})


# Frequencies and windows

def test_frequency_of_each_window():
    edges = np.concatenate([np.arange(0, 1e-9, 250e-12), 1e-9 + np.arange(0, 1e-9, 200e-12)])
    ghz = fine_sweep.code_frequencies(edges, [(0, 0.99e-9), (1e-9, 1.99e-9)])
    assert ghz == pytest.approx([4.0, 5.0])


def test_short_edge_record_fails():
    edges = np.arange(0, 1e-9, 250e-12)
    with pytest.raises(MeasureError):
        fine_sweep.code_frequencies(edges, [(0, 0.99e-9), (1e-9, 1.99e-9)])


def test_windows_follow_each_write_and_never_overlap():
    steps, windows, stop = fine_sweep.sweep_times(6e-9)
    assert len(steps) == len(windows) == 64
    for step, (start, end) in zip(steps, windows):
        assert start >= step + fine_sweep.CODE_TIME / 2 + fine_sweep.SETTLE - fine_sweep.CODE_DELAY - 1e-15
        assert end - start == pytest.approx(fine_sweep.CODE_TIME - fine_sweep.SETTLE)
    assert all(later[0] > earlier[1] for earlier, later in zip(windows, windows[1:]))
    assert stop > windows[-1][1]


def test_sweep_must_start_on_a_clock_edge():
    with pytest.raises(SimulationError):
        fine_sweep.sweep_times(4.5 * fine_sweep.CODE_TIME)


def test_half_sweep_has_half_the_windows_and_ends_sooner():
    _, whole, whole_stop = fine_sweep.sweep_times(6e-9)
    steps, half, stop = fine_sweep.sweep_times(6e-9, 32)
    assert len(steps) == len(half) == 32
    assert half == whole[:32]
    assert stop == pytest.approx(whole_stop - 32 * fine_sweep.CODE_TIME)


def test_sweep_of_no_code_fails():
    with pytest.raises(SimulationError):
        fine_sweep.sweep_times(6e-9, 0)


@pytest.mark.parametrize("codes", [[], [3, 5], [5, 4], [-1, 0], [63, 64]])
def test_sweep_of_codes_out_of_order_or_range_fails(codes):
    with pytest.raises(SimulationError):
        fine_sweep.sweep(None, "", 48, 0, codes=codes)


def line_table(codes, windows):
    time = np.array([moment for window in windows for moment in (window[0] - 1e-12, window[1] + 1e-12)])
    table = {"time": time}
    for name in fine_sweep.LINES:
        table[f"v({name})"] = np.array([VDD * lines(code)[name] for code in codes for _ in range(2)])
    return table


def test_lines_that_show_their_code_pass():
    windows = [(1e-9, 2e-9), (3e-9, 4e-9)]
    fine_sweep.check_lines(line_table([15, 16], windows), windows, [15, 16], VDD)


def test_a_wrong_line_fails():
    windows = [(1e-9, 2e-9), (3e-9, 4e-9)]
    with pytest.raises(MeasureError, match="16"):
        fine_sweep.check_lines(line_table([15, 15], windows), windows, [15, 16], VDD)


# Band search

def test_interpolated_band_meets_the_target():
    found = {0: 6.0, 100: 3.0}
    band = fine_sweep.interpolated_band(found, 4.0)
    assert band == 50


def test_target_outside_the_probed_bands_fails():
    with pytest.raises(MeasureError):
        fine_sweep.interpolated_band({0: 6.0, 100: 3.0}, 2.5)


def test_nearest_band_and_its_edge():
    found = {48: 4.08, 49: 4.04, 50: 4.00, 51: 3.97, 52: 3.93}
    assert fine_sweep.nearest_band(found, 4.01) == 50
    with pytest.raises(MeasureError):
        fine_sweep.nearest_band(found, 3.80)
    assert fine_sweep.nearest_band({0: 5.1, 1: 5.05, 2: 5.0}, 6.0) == 0


def test_target_comes_from_the_environment(monkeypatch):
    monkeypatch.setenv("SLOTUNE_FINE_GHZ", "4.5")
    assert fine.target_ghz() == 4.5
    monkeypatch.setenv("SLOTUNE_FINE_GHZ", "fast")
    with pytest.raises(SimulationError):
        fine.target_ghz()


# Mismatch

def test_two_instances_of_one_cell_get_different_offsets():
    found = mismatch.offsets(mismatch.vary(cells(), 1))
    first, second = found["ring_stage__xstage1", "nmn"], found["ring_stage__xstage2", "nmn"]
    assert first != second
    assert found["fine_odd__xfine0_0", "ncap0"] != found["fine_odd__xfine0_1", "ncap0"]


def test_every_device_of_the_ring_and_decoder_varies_once():
    text = cells()
    found = mismatch.offsets(mismatch.vary(text, 1))
    devices = sum(1 for line in (ROOT / "spice" / "fine_decoder.sp").read_text().split("\n") if line[:1] == "N")
    per_cell = {name: sum(1 for line in (ROOT / "spice" / f"{name}.sp").read_text().split("\n") if line[:1] == "N")
                for name in ("ring_stage", "band_cell", "varactor", "fine_odd", "fine_even", "fine_single")}
    expected = (devices + 3 * per_cell["ring_stage"] + 24 * per_cell["band_cell"] + 3 * per_cell["varactor"]
                + 8 * per_cell["fine_odd"] + 7 * per_cell["fine_even"] + 3 * per_cell["fine_single"])
    assert len(found) == expected
    assert not any(name.startswith("out_buf") for name, _ in found)


def test_offsets_have_the_stated_sigma():
    values = np.array(list(mismatch.offsets(mismatch.vary(cells(), 5)).values()))
    assert np.mean(values) == pytest.approx(0, abs=0.004)
    assert np.std(values) == pytest.approx(mismatch.SIGMA_V, rel=0.15)


def test_a_seed_repeats_and_another_differs():
    text = cells()
    assert mismatch.vary(text, 3) == mismatch.vary(text, 3)
    assert mismatch.offsets(mismatch.vary(text, 3)) != mismatch.offsets(mismatch.vary(text, 4))


def test_band_weights_stay_on_their_instances():
    varied = mismatch.vary(cells(), 2)
    assert "xband2_5 n2 band5 vdd vss band_cell__xband2_5 weight=32" in varied
    assert ".subckt band_cell__xband2_5 node bit vdd vss weight=1" in varied


def test_missing_root_fails():
    with pytest.raises(SimulationError, match="fine_decoder"):
        mismatch.vary((ROOT / "spice" / "ring_stage.sp").read_text() + (ROOT / "spice" / "ring.sp").read_text(), 1)


def test_unclosed_subcircuit_fails():
    with pytest.raises(SimulationError):
        mismatch.vary(".subckt ring a b\nNm a b 0 0 nmos_rvt\n", 1)


DEVICE = """Threshold offset
.include "{model}"
Vd d 0 0.7
Vg g 0 0.45
Vd1 d1 0 0.7
N1 d g 0 0 nmos_rvt l=20n nfin=2
N2 d1 g 0 0 nmos_rvt l=20n nfin=2 delvtrand=0.05
.control
op
let plain = -i(vd)
let offset = -i(vd1)
print plain offset
.endc
.end
"""


def test_kit_model_takes_the_offset(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is unset"
    ring.start_file(tmp_path)
    log = ngspice.run(DEVICE.format(model=f"{pdk}/asap7/models/ngspice/7nm_TT.pm"), tmp_path, "device")
    found = ngspice.values(log)
    assert abs(np.log(found["offset"] / found["plain"])) > np.log(1.3)


def test_run_covers_a_stop_between_picoseconds():
    text = fine_sweep.sources(VDD, [48], [0.0], [32], [0.0], 9.0474e-9, fine_sweep.PROBE_STEP, "probe", ratio=0.5)
    tran = next(line for line in text.split("\n") if line.startswith(".tran"))
    assert float(tran.split()[2].rstrip("p")) * 1e-12 >= 9.0474e-9
    assert f"{fine_sweep.PROBE_STEP * 1e12:.0f}p" in tran


# Drive of the fine lines and of vp

def pwl_level(text, name, moment):
    """Level of a PWL source of a sources file at a moment."""
    line = next(line for line in text.split("\n") if line.startswith(f"V{name} "))
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return float(np.interp(moment, values[0::2], values[1::2]))


def test_lines_carry_the_decoded_levels_of_each_code():
    text = fine_sweep.sources(VDD, [48], [0.0], [20, 21], [0.0, 5e-9], 10e-9, 2e-12, "lines", ratio=0.5,
                              drive="lines")
    for name in fine_sweep.LINES:
        assert pwl_level(text, name, 4e-9) == pytest.approx(VDD * lines(20)[name])
        assert pwl_level(text, name, 6e-9) == pytest.approx(VDD * lines(21)[name])
    assert "lines_driven=1" in text
    assert "Vfine" not in text and "Vref" not in text


def test_decoder_run_carries_its_inputs_and_clock():
    text = fine_sweep.sources(VDD, [48], [0.0], [20, 21], [0.0, 5e-9], 10e-9, 2e-12, "decoder", ratio=0.5)
    assert pwl_level(text, "fine0", 4e-9) == 0 and pwl_level(text, "fine0", 6e-9) == pytest.approx(VDD)
    assert "lines_driven=0" in text and "Vref ref_source" in text
    assert not any(line.startswith(f"V{name} ") for line in text.split("\n") for name in fine_sweep.LINES)


def deck_branches():
    """Element lines of the fine deck inside the lines branch and inside the decoder branch."""
    branches, branch = {"lines": [], "decoder": []}, None
    for line in fine_sweep.DECK.read_text().split("\n"):
        if line.startswith(".if (lines_driven == 1)"):
            branch = "lines"
        elif line.startswith(".else") and branch == "lines":
            branch = "decoder"
        elif line.startswith(".endif") and branch:
            branch = None
        elif branch and line[:1].isalpha():
            branches[branch].append(line.split()[0].lower())
    return branches


def test_deck_with_lines_driven_has_no_decoder():
    branches = deck_branches()
    assert sorted(branches["lines"]) == sorted(f"r{name}" for name in fine_sweep.LINES)
    assert "xdecoder" in branches["decoder"] and "xref_buf" in branches["decoder"]
    outside = [line.split()[0].lower() for line in fine_sweep.DECK.read_text().split("\n") if line.lower().startswith("x")]
    assert outside.count("xdecoder") == 1


@pytest.mark.parametrize("vdd", [0.665, 0.7, 0.735])
def test_vp_source_follows_vdd(vdd):
    text = fine_sweep.sources(vdd, [48], [0.0], [32], [0.0], 10e-9, 2e-12, "vp", ratio=0.5, drive="lines")
    source = next(line for line in text.split("\n") if line.startswith("Vvp "))
    assert float(source.split()[3]) == pytest.approx(vdd / 2, abs=1e-4)
    assert f"v(vp)={vdd / 2:.4g}" in text
    assert "vp_filter=0" in text


def test_filter_hold_is_flagged():
    text = fine_sweep.sources(VDD, [48], [0.0], [32], [0.0], 10e-9, 2e-12, "vp", ratio=0.5, vp="filter")
    assert "vp_filter=1" in text


def test_divider_ratio_of_the_filter():
    assert fine_sweep.divider_ratio((ROOT / "spice" / "prop_filter.sp").read_text()) == pytest.approx(0.5)
    unequal = ".subckt prop_filter vp vdd vss\nRtop vdd vp {10k*rscale}\nRbottom vss vp 30k\n.ends\n"
    assert fine_sweep.divider_ratio(unequal) == pytest.approx(0.75)
    swapped = ".subckt prop_filter vp vdd vss\nRtop vp vdd 30k\nRbottom vp vss {10k*rscale}\n.ends\n"
    assert fine_sweep.divider_ratio(swapped) == pytest.approx(0.25)


@pytest.mark.parametrize("netlist", [
    (ROOT / "spice" / "ring_stage.sp").read_text(),
    ".subckt prop_filter vp vdd vss\nRtop vdd vp 12k\nCripple vp vss 5f\n.ends\n",
    ".subckt prop_filter vp vdd vss\nRtop vdd vp twelve\nRbottom vp vss 12k\n.ends\n",
])
def test_missing_or_garbled_divider_fails(netlist):
    with pytest.raises(SimulationError):
        fine_sweep.divider_ratio(netlist)


@pytest.mark.parametrize("keyword", [{"drive": "table"}, {"vp": "nokit"}])
def test_unknown_drive_or_hold_fails(keyword):
    with pytest.raises(SimulationError):
        fine_sweep.sources(VDD, [48], [0.0], [32], [0.0], 10e-9, 2e-12, "bad", ratio=0.5, **keyword)


def test_sweep_with_unknown_drive_fails():
    with pytest.raises(SimulationError):
        fine_sweep.sweep(None, "", 48, 0, drive="table")


def test_code_outside_the_table_fails():
    with pytest.raises(ValueError):
        fine_sweep.sources(VDD, [48], [0.0], [63, 64], [0.0, 5e-9], 10e-9, 2e-12, "bad", ratio=0.5, drive="lines")


def test_missing_waveform_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        fine_sweep.read_table(tmp_path / "fine.txt", ["v(n1)"])


def test_seeds_with_lines_vary_the_ring_only():
    assert fine_sweep.VARIED_ROOTS["lines"] == ("ring",)
    found = mismatch.offsets(mismatch.vary(cells(), 1, fine_sweep.VARIED_ROOTS["lines"]))
    assert found and not any(name.startswith("fine_decoder") for name, _ in found)
    assert any(name.startswith("fine_odd") for name, _ in found)
    decoded = mismatch.offsets(mismatch.vary(cells(), 1, fine_sweep.VARIED_ROOTS["decoder"]))
    assert any(name.startswith("fine_decoder") for name, _ in decoded)


def test_each_run_settles_before_its_window():
    steps, windows, _ = fine_sweep.sweep_times(4 * fine_sweep.CODE_TIME)
    writes = steps - fine_sweep.CODE_DELAY + fine_sweep.CODE_TIME / 2
    assert [start - write for write, (start, _) in zip(writes, windows)] == pytest.approx([fine_sweep.SETTLE] * 64)
    long_steps, long_windows, _ = fine_sweep.sweep_times(3 * 4 * fine_sweep.CODE_TIME, 64, 3 * fine_sweep.CODE_TIME,
                                                         3 * fine_sweep.SETTLE)
    assert long_windows[1][1] - long_windows[1][0] == pytest.approx(3 * (fine_sweep.CODE_TIME - fine_sweep.SETTLE))


# Edges

def test_cubic_edges_meet_a_sine_where_straight_lines_miss():
    frequency = 4e9
    time = np.cumsum(np.r_[0, np.tile([2e-12, 1.3e-12, 2e-12, 0.7e-12], 400)])
    value = 0.35 + 0.35 * np.sin(2 * np.pi * frequency * time - 1)
    exact = (np.arange(5) + 1 / (2 * np.pi)) / frequency
    cubic = fine_sweep.edge_times(time, value, 0.35)[:5]
    straight = fine_sweep.crossings(time, value, 0.35, "rise")[:5]
    assert np.max(np.abs(cubic - exact)) < 0.2e-15
    assert np.max(np.abs(straight - exact)) > 10 * np.max(np.abs(cubic - exact))


def test_cubic_edges_take_rising_edges_only():
    time = np.arange(0, 2e-9, 2e-12)
    value = 0.35 - 0.35 * np.sin(2 * np.pi * 4e9 * time)
    edges = fine_sweep.edge_times(time, value, 0.35)
    assert edges[0] == pytest.approx(0.125e-9, abs=1e-15)
    assert np.diff(edges) == pytest.approx(0.25e-9, abs=1e-15)


def test_edges_of_garbled_wave_fail():
    with pytest.raises(MeasureError):
        fine_sweep.edge_times(np.arange(5.0), np.arange(4.0), 0.35)


# Long-dwell comparison

def test_straight_shift_is_offset_and_gain():
    held = staircase()
    filtered = held / (1 + 1e-6 * (2000 - 3 * np.arange(64)))
    found = fine.smoothness(held, filtered)
    assert found["offset_ppm"] == pytest.approx(2000, abs=0.5)
    assert found["gain_ppm"] == pytest.approx(-3, abs=0.01)
    assert found["departure_lsb"] == pytest.approx(0, abs=2e-3)
    assert found["step_lsb"] == pytest.approx(0, abs=2e-3)


@pytest.mark.parametrize("order", ["held first", "filtered first"])
def test_one_bent_step_shows_in_the_shift(order):
    held, filtered = staircase(), staircase()
    filtered[30:] -= STEP_GHZ / 2
    first, second = (held, filtered) if order == "held first" else (filtered, held)
    found = fine.smoothness(first, second)
    assert found["step_lsb"] == pytest.approx(0.5, abs=0.05)
    assert found["shift_ppm"][40] * (1 if order == "held first" else -1) > 0


def test_short_table_in_the_comparison_fails():
    with pytest.raises(MeasureError):
        fine.smoothness(staircase(), staircase()[:63])
    with pytest.raises(MeasureError):
        fine.smoothness(staircase(), np.append(staircase()[:63], np.nan))


def test_dwell_comes_from_the_environment(monkeypatch):
    monkeypatch.delenv("SLOTUNE_FINE_DWELL", raising=False)
    assert fine.dwell() == 0
    monkeypatch.setenv("SLOTUNE_FINE_DWELL", "3")
    assert fine.dwell() == 3
    for text in ("1", "long", "11"):
        monkeypatch.setenv("SLOTUNE_FINE_DWELL", text)
        with pytest.raises(SimulationError):
            fine.dwell()


def test_seed_count_defaults_to_all_eight(monkeypatch):
    monkeypatch.delenv("SLOTUNE_FINE_SEEDS", raising=False)
    assert fine.seed_count() == 8
    monkeypatch.setenv("SLOTUNE_FINE_SEEDS", "0")
    assert fine.seed_count() == 0


@pytest.mark.parametrize("text", ["", "9", "-1", "two", "1.5"])
def test_garbled_seed_count_fails(monkeypatch, text):
    monkeypatch.setenv("SLOTUNE_FINE_SEEDS", text)
    with pytest.raises(SimulationError, match="SLOTUNE_FINE_SEEDS"):
        fine.seed_count()
