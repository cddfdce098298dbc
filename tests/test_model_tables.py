"""Model loop tables over vp and band"""

import re
import shutil
import subprocess

import numpy as np
import pytest

from slotune import fine, model_loop

VDD = 0.7
HOLD = 0.35
SWEEP = [0.0, 0.05, 0.2, 0.35, 0.5, 0.65, 0.7]


def band_period(band):
    return 150e-12 + 2e-12 * band


def cell_share():
    """Fine shape with a large step at every cell."""
    steps = [1.5 if code % 4 == 0 else 1.0 for code in range(1, 64)]
    return np.concatenate(([0.0], np.cumsum(steps))) / sum(steps)


def fine_row(band, share):
    return list(1 / (band_period(band) * (1 + 0.03 * share)))


def pump_row(current, knee=0.08):
    """Up and dn currents that fall linearly to zero within knee of their own rails."""
    sweep = np.array(SWEEP)
    return {"up": list(current * np.clip((VDD - sweep) / knee, 0, 1)),
            "dn": list(current * np.clip(sweep / knee, 0, 1))}


def tables(bands=(0, 100, 255)):
    """Small model tables: period linear in band, one fine shape at band 100, a ring 20 %/V over vp and a
    pump with linear knees."""
    f32 = 1 / (band_period(100) * (1 + 0.03 * cell_share()[32]))
    return {
        "band_hz": {str(band): [1 / band_period(band), 1 / (band_period(band) * 1.03)] for band in bands},
        "fine_band": 100,
        "fine_hz": fine_row(100, cell_share()),
        "fine_hz_by_band": {"100": fine_row(100, cell_share())},
        "vp0_v": 0.35, "vdd": VDD, "icp_a": [30e-6 * code for code in range(16)],
        "r_ohm": 6e3, "cp_f": 2e-13, "pfd_offset_s": 5e-12, "sampler_offset_s": 5.4e-12,
        "vp_sweep_v": list(SWEEP), "vp_hold_v": HOLD,
        "ring_vp_hz": {"100": [f32 * (1 + 0.2 * (vp - HOLD)) for vp in SWEEP]},
        "pump_vp_a": {"8": pump_row(240e-6)},
    }


def table_rows(text):
    """Axes and values of a table2d file."""
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    columns, rows = int(lines[0]), int(lines[1])
    values = np.array([[float(value) for value in line.split()] for line in lines[4:]])
    assert values.shape == (rows, columns)
    return np.array(lines[2].split(), float), np.array(lines[3].split(), float), values


# Checks

def test_tables_pass_their_check():
    assert [row[0] for row in model_loop.check_tables(tables())] == [0, 100, 255]


@pytest.mark.parametrize("key", ["vp_sweep_v", "vp_hold_v", "ring_vp_hz", "pump_vp_a", "fine_hz_by_band", "vdd",
                                 "band_hz", "fine_hz", "icp_a", "r_ohm", "sampler_offset_s"])
def test_tables_missing_a_key_fail(key):
    broken = tables()
    del broken[key]
    with pytest.raises(model_loop.ModelError, match=f"lack {key}"):
        model_loop.check_tables(broken)


def test_tables_without_an_end_band_fail():
    with pytest.raises(model_loop.ModelError):
        model_loop.check_tables(tables(bands=(0, 100)))


def test_tables_with_a_short_fine_table_fail():
    broken = tables()
    broken["fine_hz"] = broken["fine_hz"][:63]
    with pytest.raises(model_loop.ModelError):
        model_loop.check_tables(broken)


def test_tables_with_a_garbled_number_fail():
    broken = tables()
    broken["r_ohm"] = "six k"
    with pytest.raises(model_loop.ModelError):
        model_loop.check_tables(broken)


def test_tables_with_band_ends_swapped_fail():
    broken = tables()
    broken["band_hz"]["100"] = broken["band_hz"]["100"][::-1]
    with pytest.raises(model_loop.ModelError):
        model_loop.check_tables(broken)


def garble(path, value):
    """Tables with one entry replaced, the path given as keys."""
    broken = tables()
    place = broken
    for key in path[:-1]:
        place = place[key]
    place[path[-1]] = value(place[path[-1]]) if callable(value) else value
    return broken


@pytest.mark.parametrize("path, value, message", [
    (["vp_sweep_v"], [0.0, 0.5, 0.2, 0.35, 0.4, 0.65, 0.7], "rise at every point"),
    (["vp_sweep_v"], [0.0, 0.7], "three or more"),
    (["vp_sweep_v"], "0 to 0.7", "three or more"),
    (["vp_sweep_v"], [0.1, 0.15, 0.2, 0.35, 0.5, 0.65, 0.7], "rail to rail"),
    (["vp_sweep_v"], [0.0, 0.05, 0.2, 0.35, 0.5, 0.55, 0.6], "rail to rail"),
    (["vp_sweep_v"], [0.0, 0.05, 0.2, "x", 0.5, 0.65, 0.7], "not a number"),
    (["vp_hold_v"], 0.75, "vp_hold_v .* outside the vp sweep"),
    (["vp0_v"], -0.1, "vp0_v .* outside the vp sweep"),
    (["vp_hold_v"], float("nan"), "not finite"),
    (["ring_vp_hz"], {}, "keyed by code"),
    (["ring_vp_hz"], [4e9] * 7, "keyed by code"),
    (["ring_vp_hz", "100"], lambda row: row[:6], "needs 7 values"),
    (["ring_vp_hz", "100"], lambda row: [value / 1e9 for value in row], "not a ring frequency"),
    (["ring_vp_hz", "100"], lambda row: row[::-1], "faster at the top"),
    (["ring_vp_hz", "100"], lambda row: [value * 1.2 for value in row], "outside its band"),
    (["ring_vp_hz", "100"], lambda row: [value * 0.8 for value in row], "outside its band"),
    (["ring_vp_hz", "1x"], [4e9] * 7, "not a code"),
    (["ring_vp_hz", "256"], [4e9] * 7, "outside 0 to 255"),
    (["fine_hz_by_band", "100"], lambda row: row[:63], "needs 64 values"),
    (["fine_hz_by_band", "100"], lambda row: row[::-1], "slower at code 63"),
    (["fine_hz_by_band", "100"], lambda row: row[:10] + ["fast"] + row[11:], "not a number"),
    (["fine_hz_by_band", "-1"], fine_row(0, cell_share()), "outside 0 to 255"),
    (["pump_vp_a", "8"], lambda row: {"up": row["dn"], "dn": row["up"]}, "fall towards"),
    (["pump_vp_a", "8"], lambda row: {"up": row["up"]}, "an up and a dn"),
    (["pump_vp_a", "8", "dn"], lambda row: row[:6], "needs 7 values"),
    (["pump_vp_a", "8", "up"], lambda row: [-value for value in row], "positive current at vp0"),
    (["pump_vp_a", "8", "up"], lambda row: row[:-1] + [-30e-6], "reverse current"),
    (["pump_vp_a", "16"], pump_row(240e-6), "outside 0 to 15"),
])
def test_garbled_tables_fail(path, value, message):
    with pytest.raises(model_loop.ModelError, match=message):
        model_loop.check_tables(garble(path, value))


# Ring over vp and band

def test_ring_that_doubles_from_hold_to_supply_doubles_in_the_model():
    model = tables()
    f32 = model["ring_vp_hz"]["100"][SWEEP.index(HOLD)]
    model["ring_vp_hz"]["100"] = [f32 * 2 ** ((vp - HOLD) / (VDD - HOLD)) for vp in SWEEP]
    sweep, shares = model_loop.vp_scale(model)
    assert list(sweep) == SWEEP
    assert shares[100, -1] == 2 and shares[100, SWEEP.index(HOLD)] == 1
    assert model_loop.ring_hz(model, 100, 10, vp=VDD) == pytest.approx(2 * model_loop.ring_hz(model, 100, 10),
                                                                         rel=1e-12)
    assert model_loop.ring_hz(model, 100, 10, vp=0.0) == pytest.approx(0.5 * model_loop.ring_hz(model, 100, 10),
                                                                         rel=1e-12)


def test_ring_scale_is_one_at_a_hold_point_between_sweep_points():
    model = tables()
    model["vp_hold_v"] = 0.3
    sweep, shares = model_loop.vp_scale(model)
    assert np.interp(0.3, sweep, shares[100]) == pytest.approx(1, abs=1e-12)
    assert shares[100, -1] == pytest.approx((1 + 0.2 * 0.35) / (1 + 0.2 * -0.05), rel=1e-12)


def test_ring_scale_between_bands_is_the_mean_at_the_midpoint_and_held_beyond():
    model = tables()
    low = [4.0e9 * (1 + 0.1 * (vp - HOLD)) for vp in SWEEP]
    high = [3.0e9 * (1 + 0.3 * (vp - HOLD)) for vp in SWEEP]
    model["band_hz"].update({"60": [4.1e9, 3.9e9], "140": [3.1e9, 2.9e9]})
    model["ring_vp_hz"] = {"60": low, "140": high}
    _, shares = model_loop.vp_scale(model)
    assert shares[100] == pytest.approx(1 + 0.2 * (np.array(SWEEP) - HOLD), rel=1e-12)
    assert shares[80] == pytest.approx(1 + 0.15 * (np.array(SWEEP) - HOLD), rel=1e-12)
    assert shares[0] == pytest.approx(shares[60], rel=0) and shares[255] == pytest.approx(shares[140], rel=0)


def test_band_between_two_fine_shapes_gets_their_mean_at_the_midpoint():
    model = tables()
    straight = np.arange(64) / 63
    bowed = straight ** 2
    model["fine_hz_by_band"] = {"60": fine_row(60, straight), "140": fine_row(140, bowed)}
    shapes = model_loop.fine_shapes(model)
    assert shapes[100] == pytest.approx((straight + bowed) / 2, abs=1e-12)
    assert shapes[60] == pytest.approx(straight, abs=1e-12) and shapes[140] == pytest.approx(bowed, abs=1e-12)
    assert shapes[0] == pytest.approx(straight, abs=1e-12) and shapes[255] == pytest.approx(bowed, abs=1e-12)


def test_each_measured_band_keeps_its_own_fine_shape_over_the_band_span():
    model = tables()
    bowed = (np.arange(64) / 63) ** 2
    model["fine_hz_by_band"] = {"60": fine_row(60, cell_share()), "140": fine_row(140, bowed)}
    periods = model_loop.period_table(model)
    fast, slow = band_period(140) * 1e9, band_period(140) * 1.03e9
    assert periods[140] == pytest.approx(fast + bowed * (slow - fast), rel=1e-12)
    steps = np.diff(periods[60])
    assert steps[3] / steps[2] == pytest.approx(1.5, rel=1e-3) and steps[4] / steps[2] == pytest.approx(1, rel=1e-3)


def test_ring_frequency_interpolates_in_period():
    model = tables()
    assert 1 / model_loop.ring_hz(model, 50, 0) == pytest.approx(250e-12)
    assert 1 / model_loop.ring_hz(model, 50, 63) == pytest.approx(250e-12 * 1.03)


def test_unreachable_shift_leaves_the_target_out_of_reach_with_vp_at_the_supply():
    model = tables()
    shift = model_loop.unreachable_shift(model, VDD)
    fastest = (1 + shift) / band_period(0) * (1 + 0.2 * (VDD - HOLD))
    assert fastest == pytest.approx(0.9 * 4.5e9, rel=1e-12)


# Pump over vp and code

def test_pump_between_codes_takes_the_mean_shape_scaled_to_its_current():
    model = tables()
    model["pump_vp_a"] = {"4": pump_row(100e-6, knee=0.04), "12": pump_row(400e-6, knee=0.12)}
    sweep, currents = model_loop.pump_currents(model)
    near = SWEEP.index(0.65)
    assert currents["up"][8, near] == pytest.approx(240e-6 * (1 + 0.05 / 0.12) / 2, rel=1e-12)
    assert currents["dn"][8, 1] == pytest.approx(240e-6 * (1 + 0.05 / 0.12) / 2, rel=1e-12)
    assert currents["up"][15, near] == pytest.approx(450e-6 * 0.05 / 0.12, rel=1e-12)
    assert currents["dn"][2, 1] == pytest.approx(60e-6, rel=1e-12)
    centre = SWEEP.index(0.35)
    for side in ("up", "dn"):
        assert currents[side][:, centre] == pytest.approx(model["icp_a"], rel=1e-12)
        assert currents[side][5, -1 if side == "up" else 0] == 0


def test_pump_scales_to_the_current_at_vp0_not_to_the_table():
    model = tables()
    model["pump_vp_a"]["8"] = {side: [value * 1.3 for value in row] for side, row in pump_row(240e-6).items()}
    _, currents = model_loop.pump_currents(model)
    assert currents["up"][8, SWEEP.index(0.35)] == pytest.approx(240e-6, rel=1e-12)


# Table files

def test_table_files_pad_every_axis():
    model = tables()
    files = model_loop.table_files(model, "test")
    assert set(files) == {"ring_period.tbl", "ring_vp.tbl", "pump_source.tbl", "pump_sink.tbl"}
    fines, bands, periods = table_rows(files["ring_period.tbl"])
    assert list(fines) == list(range(65)) and list(bands) == list(range(257))
    assert periods[256] == pytest.approx(periods[255]) and periods[:, 64] == pytest.approx(periods[:, 63])
    points, bands, shares = table_rows(files["ring_vp.tbl"])
    assert points[0] == -1 and points[-1] == VDD + 1 and list(points[1:-1]) == SWEEP
    assert shares[100, 0] == shares[100, 1] and shares[100, -1] == shares[100, -2]
    assert shares[100, 1 + SWEEP.index(HOLD)] == 1
    points, codes, source = table_rows(files["pump_source.tbl"])
    assert list(codes) == list(range(17)) and source[16] == pytest.approx(source[15])
    assert source[8, 1 + SWEEP.index(0.35)] == pytest.approx(240)


# Models in ngspice

def needs(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not found")


def simulate(folder, text, models, model):
    """Compile the Verilog-A models, write the tables and run a deck."""
    needs("ngspice", "openvaf")
    osdi = []
    for name in models:
        osdi.append(folder / f"{name}.osdi")
        subprocess.run(["openvaf", str(model_loop.ROOT / "model" / f"{name}.va"), "-o", str(osdi[-1])],
                       check=True, capture_output=True)
    for name, table in model_loop.table_files(model, "test").items():
        (folder / name).write_text(table)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    (folder / "test.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def ring_frequency(folder, model, band, code, vp, expected):
    """Frequency of the ring model with its lines tied to a band and fine code, over 60 cycles."""
    ties = "\n".join(f"v{name} {name} 0 {VDD * level}" for name, level in fine.lines(code).items())
    ties += "\n" + "\n".join(f"vband{bit} band{bit} 0 {VDD * (band >> bit & 1)}" for bit in range(8))
    order = [f"{kind}{index}" for kind, count in (("c", 4), ("w", 4), ("r", 4), ("s", 3)) for index in range(count)]
    ports = " ".join(f"band{bit}" for bit in range(8)) + " " + " ".join(order)
    output = simulate(folder, f"""* Ring model check
.include "{model_loop.ROOT / 'model' / 'ring_model.sp'}"
vdd vdd 0 {VDD}
vp vp 0 {vp}
vshift shift 0 0
{ties}
xring vp {ports} n1 n2 n3 shift vdd 0 ring_model f0=4e9
.control
tran 10p {70 / expected:.4g} 0 5p
meas tran first when v(n1)=0.35 rise=5
meas tran last when v(n1)=0.35 rise=65
.endc
.end
""", ("ring_table", "ring_decode"), model)
    values = {name: float(number) for name, number in re.findall(r"^(first|last)\s*=\s*(\S+)", output, re.M)}
    assert set(values) == {"first", "last"}, output[-1500:]
    return 60 / (values["last"] - values["first"])


@pytest.mark.parametrize("band, code, vp", [(100, 0, HOLD), (100, 3, HOLD), (100, 4, HOLD), (100, 63, HOLD),
                                            (50, 17, HOLD), (255, 63, HOLD), (100, 35, VDD), (100, 10, 0.1),
                                            (100, 10, 0.02), (200, 40, 0.6)])
def test_ring_model_frequency_at_a_code_and_vp(tmp_path, band, code, vp):
    model = tables()
    model["ring_vp_hz"]["100"] = [value * (1 + 0.5 * vp ** 2) for value, vp in zip(model["ring_vp_hz"]["100"], SWEEP)]
    expected = model_loop.ring_hz(model, band, code, vp=vp)
    assert ring_frequency(tmp_path, model, band, code, vp, expected) == pytest.approx(expected, rel=2e-5)


@pytest.mark.parametrize("code, vp", [(0, 0.35), (5, 0.35), (11, 0.35), (15, 0.35), (8, 0.68), (8, 0.03),
                                      (12, 0.1)])
def test_pump_model_current_and_sign(tmp_path, code, vp):
    model = tables()
    model["icp_a"] = [25e-6 * index + 1e-6 * index ** 2 for index in range(16)]
    model["pump_vp_a"] = {"4": pump_row(100e-6, knee=0.04), "12": pump_row(400e-6, knee=0.12)}
    sweep, currents = model_loop.pump_currents(model)
    bits = "\n".join(f"vcode{bit} code{bit}_a 0 {VDD * (code >> bit & 1)}" for bit in range(4))
    output = simulate(tmp_path, f"""* Pump model check
.include "{model_loop.ROOT / 'benches' / 'model_loop_blocks.sp'}"
.param vsupply={VDD} rscale=1 cscale=1
vdd vdd 0 {VDD}
vhold vp 0 {vp}
vup up_a 0 pwl(0 0 1n 0 1.001n {VDD} 2n {VDD} 2.001n 0)
vdn dn_a 0 pwl(0 0 3n 0 3.001n {VDD} 4n {VDD} 4.001n 0)
{bits}
apins [up_a dn_a code0_a code1_a code2_a code3_a] [up dn code0 code1 code2 code3] model_in
xpump up dn code0 code1 code2 code3 vp vdd 0 pump_model
.control
tran 10p 5n 0 10p
meas tran source find i(vhold) at=1.5n
meas tran sink find i(vhold) at=3.5n
meas tran idle find i(vhold) at=4.5n
.endc
.end
""", ("pump_table",), model)
    values = {name: float(number) for name, number in re.findall(r"^(source|sink|idle)\s*=\s*(\S+)", output, re.M)}
    assert set(values) == {"source", "sink", "idle"}, output[-1500:]

    # Current leaving the pump into vp flows into the holding source's + node
    assert values["source"] == pytest.approx(np.interp(vp, sweep, currents["up"][code]), abs=1e-9)
    assert values["sink"] == pytest.approx(-np.interp(vp, sweep, currents["dn"][code]), abs=1e-9)
    assert values["idle"] == pytest.approx(0, abs=1e-9)
    if vp == 0.35:
        assert values["source"] == pytest.approx(model["icp_a"][code], abs=1e-9)
