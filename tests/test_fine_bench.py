"""Fine bench measurements and mismatch"""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import fine  # noqa: E402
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
    ghz = fine.code_frequencies(edges, [(0, 0.99e-9), (1e-9, 1.99e-9)])
    assert ghz == pytest.approx([4.0, 5.0])


def test_short_edge_record_fails():
    edges = np.arange(0, 1e-9, 250e-12)
    with pytest.raises(MeasureError):
        fine.code_frequencies(edges, [(0, 0.99e-9), (1e-9, 1.99e-9)])


def test_windows_follow_each_write_and_never_overlap():
    steps, windows, stop = fine.sweep_times(6e-9)
    assert len(steps) == len(windows) == 64
    for step, (start, end) in zip(steps, windows):
        assert start >= step + fine.CODE_TIME / 2 + fine.SETTLE - fine.CODE_DELAY - 1e-15
        assert end - start == pytest.approx(fine.CODE_TIME - fine.SETTLE)
    assert all(later[0] > earlier[1] for earlier, later in zip(windows, windows[1:]))
    assert stop > windows[-1][1]


def test_sweep_must_start_on_a_clock_edge():
    with pytest.raises(SimulationError):
        fine.sweep_times(4e-9)


def test_half_sweep_has_half_the_windows_and_ends_sooner():
    _, whole, whole_stop = fine.sweep_times(6e-9)
    steps, half, stop = fine.sweep_times(6e-9, 32)
    assert len(steps) == len(half) == 32
    assert half == whole[:32]
    assert stop == pytest.approx(whole_stop - 32 * fine.CODE_TIME)


def test_sweep_of_no_code_fails():
    with pytest.raises(SimulationError):
        fine.sweep_times(6e-9, 0)


@pytest.mark.parametrize("codes", [[], [3, 5], [5, 4], [-1, 0], [63, 64]])
def test_sweep_of_codes_out_of_order_or_range_fails(codes):
    with pytest.raises(SimulationError):
        fine.sweep(None, "", 48, 0, codes=codes)


def line_table(codes, windows):
    time = np.array([moment for window in windows for moment in (window[0] - 1e-12, window[1] + 1e-12)])
    table = {"time": time}
    for name in fine.LINES:
        table[f"v({name})"] = np.array([VDD * lines(code)[name] for code in codes for _ in range(2)])
    return table


def test_lines_that_show_their_code_pass():
    windows = [(1e-9, 2e-9), (3e-9, 4e-9)]
    fine.check_lines(line_table([15, 16], windows), windows, [15, 16], VDD)


def test_a_wrong_line_fails():
    windows = [(1e-9, 2e-9), (3e-9, 4e-9)]
    with pytest.raises(MeasureError, match="16"):
        fine.check_lines(line_table([15, 15], windows), windows, [15, 16], VDD)


# Band search

def test_interpolated_band_meets_the_target():
    found = {0: 6.0, 100: 3.0}
    band = fine.interpolated_band(found, 4.0)
    assert band == 50


def test_target_outside_the_probed_bands_fails():
    with pytest.raises(MeasureError):
        fine.interpolated_band({0: 6.0, 100: 3.0}, 2.5)


def test_nearest_band_and_its_edge():
    found = {48: 4.08, 49: 4.04, 50: 4.00, 51: 3.97, 52: 3.93}
    assert fine.nearest_band(found, 4.01) == 50
    with pytest.raises(MeasureError):
        fine.nearest_band(found, 3.80)
    assert fine.nearest_band({0: 5.1, 1: 5.05, 2: 5.0}, 6.0) == 0


def test_target_comes_from_the_environment(monkeypatch):
    monkeypatch.setenv("SLOTUNE_FINE_GHZ", "4.5")
    assert fine.target_ghz() == 4.5
    monkeypatch.setenv("SLOTUNE_FINE_GHZ", "fast")
    with pytest.raises(SimulationError):
        fine.target_ghz()


# Mismatch

def test_two_instances_of_one_cell_get_different_offsets():
    found = fine.offsets(fine.vary(cells(), 1))
    first, second = found["ring_stage__xstage1", "nmn"], found["ring_stage__xstage2", "nmn"]
    assert first != second
    assert found["fine_odd__xfine0_0", "ncap0"] != found["fine_odd__xfine0_1", "ncap0"]


def test_every_device_of_the_ring_and_decoder_varies_once():
    text = cells()
    found = fine.offsets(fine.vary(text, 1))
    devices = sum(1 for line in (ROOT / "spice" / "fine_decoder.sp").read_text().split("\n") if line[:1] == "N")
    per_cell = {name: sum(1 for line in (ROOT / "spice" / f"{name}.sp").read_text().split("\n") if line[:1] == "N")
                for name in ("ring_stage", "band_cell", "varactor", "fine_odd", "fine_even", "fine_single")}
    expected = (devices + 3 * per_cell["ring_stage"] + 24 * per_cell["band_cell"] + 3 * per_cell["varactor"]
                + 8 * per_cell["fine_odd"] + 7 * per_cell["fine_even"] + 3 * per_cell["fine_single"])
    assert len(found) == expected
    assert not any(name.startswith("out_buf") for name, _ in found)


def test_offsets_have_the_stated_sigma():
    values = np.array(list(fine.offsets(fine.vary(cells(), 5)).values()))
    assert np.mean(values) == pytest.approx(0, abs=0.004)
    assert np.std(values) == pytest.approx(fine.SIGMA_V, rel=0.15)


def test_a_seed_repeats_and_another_differs():
    text = cells()
    assert fine.vary(text, 3) == fine.vary(text, 3)
    assert fine.offsets(fine.vary(text, 3)) != fine.offsets(fine.vary(text, 4))


def test_band_weights_stay_on_their_instances():
    varied = fine.vary(cells(), 2)
    assert "xband2_5 n2 band5 vdd vss band_cell__xband2_5 weight=32" in varied
    assert ".subckt band_cell__xband2_5 node bit vdd vss weight=1" in varied


def test_missing_root_fails():
    with pytest.raises(SimulationError, match="fine_decoder"):
        fine.vary((ROOT / "spice" / "ring_stage.sp").read_text() + (ROOT / "spice" / "ring.sp").read_text(), 1)


def test_unclosed_subcircuit_fails():
    with pytest.raises(SimulationError):
        fine.vary(".subckt ring a b\nNm a b 0 0 nmos_rvt\n", 1)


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
    fine.start_file(tmp_path)
    log = ngspice.run(DEVICE.format(model=f"{pdk}/asap7/models/ngspice/7nm_TT.pm"), tmp_path, "device")
    found = ngspice.values(log)
    assert abs(np.log(found["offset"] / found["plain"])) > np.log(1.3)


def test_run_covers_a_stop_between_picoseconds():
    text = fine.sources(VDD, [48], [0.0], [32], [0.0], 9.0474e-9, fine.PROBE_STEP, "probe")
    tran = next(line for line in text.split("\n") if line.startswith(".tran"))
    assert float(tran.split()[2].rstrip("p")) * 1e-12 >= 9.0474e-9
    assert f"{fine.PROBE_STEP * 1e12:.0f}p" in tran
