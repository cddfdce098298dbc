"""Ring tables of the logic bench"""

import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tests" / "cases")]

import make_ring_tables as tables  # noqa: E402

MEASURED = json.loads((ROOT / "tests" / "cases" / "model_tables_tt.json").read_text())
CORNER_FILES = [ROOT / "tests" / "cases" / f"model_tables_{corner}.json" for corner in tables.CORNERS]


def fit_vp_rows(data):
    """The vp rows of the measured bands scaled into the bands' own fine ranges, as the model bench reads them."""
    known = sorted(int(band) for band in data["band_hz"])
    for key, row in data["ring_vp_hz"].items():
        fast = 1 / np.interp(int(key), known, [1 / data["band_hz"][str(band)][0] for band in known])
        slow = 1 / np.interp(int(key), known, [1 / data["band_hz"][str(band)][1] for band in known])
        held = np.interp(data["vp_hold_v"], data["vp_sweep_v"], row)
        data["ring_vp_hz"][key] = [value * (fast + slow) / 2 / held for value in row]
    return data


def small_tables():
    """Three measured bands and a fine table whose periods are a straight line in code."""
    data = copy.deepcopy(MEASURED)
    data["band_hz"] = {"0": [6.0e9, 5.0e9], "100": [4.0e9, 3.5e9], "255": [2.0e9, 1.8e9]}
    data["fine_band"] = 100
    data["fine_hz"] = [1 / (250e-12 + k * 1e-13) for k in range(64)]
    return fit_vp_rows(data)


def test_interpolates_period_between_measured_bands():
    entries = dict(tables.build(small_tables()))
    fast = 1 / ((0.5 / 6.0e9) + (0.5 / 4.0e9))
    assert entries["RING_FAST_HZ"][50] == pytest.approx(fast, rel=1e-12)
    assert entries["RING_FAST_HZ"][0] == pytest.approx(6.0e9) and entries["RING_SLOW_HZ"][255] == pytest.approx(1.8e9)
    assert entries["RING_FAST_HZ"][100] == pytest.approx(4.0e9)


def test_fine_shares_follow_the_period():
    entries = dict(tables.build(small_tables()))
    shares = entries["RING_FINE_SHARE"]
    assert shares[0] == 0 and shares[63] == pytest.approx(1)
    assert shares[21] == pytest.approx(21 / 63)


def stepped_tables(up, down):
    """Bands 99 to 101 with band 100's span, band 101 up codes slower and band 99 down codes faster."""
    data = small_tables()
    fast, slow = 1 / 4.0e9, 1 / 3.5e9
    unit = (slow - fast) / 63
    data["band_hz"]["101"] = [1 / (fast + up * unit), 1 / (slow + up * unit)]
    data["band_hz"]["99"] = [1 / (fast - down * unit), 1 / (slow - down * unit)]
    return fit_vp_rows(data)


def test_fine_step_in_codes():
    entries = dict(tables.build(stepped_tables(16, 16)))
    assert entries["RING_FINE_STEP"] == 16


def steps(data, band=100):
    return tables.band_step_codes(tables.band_periods(data), tables.fine_shares(data)[0], band)


def test_steps_up_and_down_are_told_apart():
    assert steps(stepped_tables(20, 12)) == (pytest.approx(20), pytest.approx(12))
    assert steps(stepped_tables(12, 20)) == (pytest.approx(12), pytest.approx(20))
    assert dict(tables.build(stepped_tables(20, 14)))["RING_FINE_STEP"] == 17


def test_step_follows_the_fine_table_shares():
    data = stepped_tables(16, 16)
    data["fine_hz"] = [1 / (250e-12 + (k + k * k / 63) * 1e-13) for k in range(64)]
    up, down = steps(data)

    # With shares growing faster at the top, 16 linear codes of offset are fewer codes near fine 60
    assert up < 15 and down > 17


def test_model_tables_give_19_at_band_48():
    up, down = steps(MEASURED, 48)
    assert up == pytest.approx(19.23, abs=0.01) and down == pytest.approx(19.22, abs=0.01)
    assert tables.fine_step(tables.band_periods(MEASURED), tables.fine_shares(MEASURED)[0], 48) == 19


def test_step_beyond_the_next_band_fails():
    data = stepped_tables(70, 16)
    with pytest.raises(tables.TableError, match="does not reach"):
        tables.build(data)


def test_vp_shares_are_one_at_the_hold_point():
    entries = dict(tables.build(MEASURED))
    sweep = entries["VP_SWEEP_V"]
    assert entries["RING_VP_BAND"] == [35, 48, 65, 87]
    for row in entries["RING_VP_SHARE"]:
        assert len(row) == len(sweep) == entries["VP_POINTS"]
        assert np.interp(MEASURED["vp_hold_v"], sweep, row) == pytest.approx(1, abs=1e-12)

        # vp raises the ring's frequency, so the share climbs from the bottom of the sweep to the top
        assert row[0] < 0.95 < 1.01 < row[-1]


def test_pump_tables_follow_the_measured_codes():
    entries = dict(tables.build(MEASURED))
    sweep, vp0 = entries["VP_SWEEP_V"], MEASURED["vp0_v"]
    up, dn = entries["PUMP_UP_A"], entries["PUMP_DN_A"]
    assert len(up) == len(dn) == 16

    # Every code's current at vp0 is its measured current, and a swept code keeps its own shape
    for code in range(16):
        assert np.interp(vp0, sweep, up[code]) == pytest.approx(MEASURED["icp_a"][code], rel=1e-9)
        assert np.interp(vp0, sweep, dn[code]) == pytest.approx(MEASURED["icp_a"][code], rel=1e-9)
    measured = MEASURED["pump_vp_a"]["8"]
    scale = MEASURED["icp_a"][8] / np.interp(vp0, sweep, measured["up"])
    assert up[8][-1] == pytest.approx(measured["up"][-1] * scale, abs=1e-9)

    # The source current dies at the supply and the sink current at ground
    assert up[8][-1] < 0.05 * up[8][0] and dn[8][0] < 0.05 * dn[8][-1]


def test_rows_are_padded_to_the_longest_sweep():
    short = tables.build(MEASURED)
    longer = copy.deepcopy(MEASURED)
    longer["vp_sweep_v"] = longer["vp_sweep_v"] + [0.71]
    for row in longer["ring_vp_hz"].values():
        row.append(row[-1])
    for row in longer["pump_vp_a"].values():
        row["up"].append(row["up"][-1])
        row["dn"].append(row["dn"][-1])
    combined = dict(tables.combine([short, tables.build(longer)]))
    points = len(MEASURED["vp_sweep_v"])
    assert combined["VP_POINTS"] == [points, points + 1]
    assert combined["VP_SWEEP_V"][0][-2:] == [0.7, 0.7] and combined["VP_SWEEP_V"][1][-1] == 0.71
    assert len(combined["PUMP_UP_A"][0][15]) == points + 1
    assert combined["RING_VP_SHARE"][0][1][-1] == combined["RING_VP_SHARE"][0][1][-2]


def test_render_indexes_every_table_by_corner():
    text = tables.render([("RING_FINE_BAND", [48, 13, 90]), ("VP_SWEEP_V", [[0.0, 0.7], [0.0, 0.665]]),
                          ("PUMP_UP_A", [[[1.0, 2.0]], [[3.0, 4.0]]]), ("LONG", [[float(i) for i in range(8)]])],
                         ["a.json", "b.json"])
    assert text.startswith("// Generated by tests/cases/make_ring_tables.py from a.json, b.json; do not edit.\n")
    assert "localparam int RING_FINE_BAND [3] = '{48, 13, 90};\n" in text
    assert ("localparam real VP_SWEEP_V [2][2] = '{\n  '{0.000000000e+00, 7.000000000e-01},\n"
            "  '{0.000000000e+00, 6.650000000e-01}\n};\n") in text
    assert "localparam real PUMP_UP_A [2][1][2] = '{\n  '{\n    '{1.000000000e+00, 2.000000000e+00}\n  },\n" in text

    # Rows of more than six numbers wrap
    assert "5.000000000e+00,\n    6.000000000e+00, 7.000000000e+00\n  }\n};\n" in text


@pytest.mark.parametrize("garble, message", [
    (lambda data: data["band_hz"].pop("255"), "lacks band 255"),
    (lambda data: data["band_hz"].pop("0"), "lacks band 0"),
    (lambda data: data["band_hz"].update({"12x": [4e9, 3.9e9]}), "not a band code"),
    (lambda data: data["band_hz"].update({"300": [4e9, 3.9e9]}), "outside"),
    (lambda data: data["band_hz"].update({"100": [3.5e9, 4.0e9]}), "not slower"),
    (lambda data: data["fine_hz"].pop(), "64 frequencies"),
    (lambda data: data["fine_hz"].reverse(), "not slower at code 63"),
    (lambda data: data.pop("vp0_v"), "vp0_v"),
    (lambda data: data["vp_sweep_v"].reverse(), "vp_sweep_v must rise"),
    (lambda data: data["ring_vp_hz"].pop("35"), "3 bands"),
    (lambda data: data["pump_vp_a"]["8"].update(up=data["pump_vp_a"]["8"]["dn"], dn=data["pump_vp_a"]["8"]["up"]),
     "must fall towards the supply"),
    (lambda data: data.update({"r_ohm": "6k"}), "r_ohm"),
    (lambda data: data.update({"icp_a": [30e-6] * 15}), "icp_a"),
    (lambda data: data.update({"fine_band": 255}), "fine_band"),
    (lambda data: data.update({"fine_band": 0}), "fine_band"),
])
def test_garbled_tables_fail(garble, message):
    data = small_tables()
    garble(data)
    with pytest.raises(tables.TableError, match=message):
        tables.build(data)


def test_committed_tables_match_their_generator(tmp_path):
    output = tmp_path / "ring.svh"
    assert tables.main([*map(str, CORNER_FILES), str(output)]) == 0
    committed = (ROOT / "tests" / "cases" / "ring_tables.svh").read_text()
    assert committed.splitlines()[0].startswith("// Generated by tests/cases/make_ring_tables.py")
    assert output.read_text() == committed


def test_corners_out_of_order_fail(tmp_path, capsys):
    swapped = [CORNER_FILES[1], CORNER_FILES[0], CORNER_FILES[2]]
    assert tables.main([*map(str, swapped), str(tmp_path / "ring.svh")]) == 1
    assert "of corner 'ss', not tt" in capsys.readouterr().err
    assert not (tmp_path / "ring.svh").exists()


def test_unreadable_file_fails(tmp_path):
    broken = tmp_path / "model_tables.json"
    broken.write_text("{\"band_hz\": ")
    assert tables.main([str(broken), *map(str, CORNER_FILES[1:]), str(tmp_path / "ring.svh")]) == 1
    assert not (tmp_path / "ring.svh").exists()
