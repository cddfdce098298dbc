"""Tests of the model tables' sources"""

import hashlib
import json

import pytest

from slotune import table_source

CONFIG = """
[library]
cells = ["ring_stage", "pump", "unused"]
schematic = "spice/{cell}.sp"

[[cell]]
name = "INVx1_ASAP7_75t_R"
schematic = ""

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["ring_stage", "pump", "INVx1_ASAP7_75t_R"]

[[bench]]
name = "osc"
command = "python3 benches/osc.py"
cell = ["ring_stage"]
"""

REGISTERS = """
  localparam logic [3:0] PUMP_OFFSET_RESET  = 4'd5;
  localparam logic [3:0] PUMP_SLOPE_RESET   = 4'd1;
"""


@pytest.fixture
def tree(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/slotune.toml").write_text(CONFIG)
    (tmp_path / "spice").mkdir()
    for cell in ("ring_stage", "pump", "unused"):
        (tmp_path / f"spice/{cell}.sp").write_text(f".subckt {cell} a b\n.ends\n")
    (tmp_path / "benches").mkdir()
    for deck in table_source.DECKS:
        (tmp_path / deck).write_text(f"{deck}\n.end\n")
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl/slotune_regs.sv").write_text(REGISTERS)
    return tmp_path


def tables(root, **changes):
    found = {"corner": "tt", "pump_map": {"offset": 5, "slope": 1}, "band_hz": {}, "fine_hz": [], "search": {},
             "sampler_sigma_s": 3.7e-13}
    table_source.stamp(found, root)
    found.update(changes)
    return found


def test_files_are_the_model_cells_and_decks(tree):
    assert table_source.source_files(tree) == sorted(["spice/pump.sp", "spice/ring_stage.sp", *table_source.DECKS])


def test_digest_has_a_known_value(tree):
    expected = hashlib.sha256()
    for name in table_source.source_files(tree):
        expected.update(name.encode() + b"\0" + (tree / name).read_bytes() + b"\0")
    expected.update(b"kit cell INVx1_ASAP7_75t_R\0")
    assert table_source.digest(tree) == expected.hexdigest()


def test_digest_follows_netlists_and_decks_only(tree):
    first = table_source.digest(tree)
    (tree / "spice/unused.sp").write_text("changed\n")
    (tree / "benches/osc.sp").write_text("not a model deck\n")
    assert table_source.digest(tree) == first
    (tree / "spice/pump.sp").write_text(".subckt pump a b c\n.ends\n")
    second = table_source.digest(tree)
    assert second != first
    (tree / "benches/model_pump.sp").write_text("changed\n")
    assert table_source.digest(tree) not in (first, second)


def test_a_missing_netlist_fails(tree):
    (tree / "spice/ring_stage.sp").unlink()
    with pytest.raises(table_source.TableSourceError, match="ring_stage.sp is missing"):
        table_source.digest(tree)


def test_a_config_without_one_model_bench_fails(tree):
    (tree / "signoff/slotune.toml").write_text(CONFIG.replace('name = "model"', 'name = "other"'))
    with pytest.raises(table_source.TableSourceError, match="0 benches named model"):
        table_source.source_files(tree)


def test_check_passes_the_same_tree_and_fails_a_changed_one(tree):
    found = tables(tree)
    assert table_source.check(found, tree) == found["inputs"]["sha256"]
    (tree / "spice/pump.sp").write_text("changed\n")
    with pytest.raises(table_source.TableSourceError, match="other netlists or decks"):
        table_source.check(found, tree)


def test_check_fails_tables_without_sources(tree):
    found = tables(tree)
    del found["inputs"]
    with pytest.raises(table_source.TableSourceError, match="name no sources"):
        table_source.check(found, tree)
    with pytest.raises(table_source.TableSourceError, match="name no sources"):
        table_source.check({"inputs": {"sha256": 7}}, tree)


def test_pump_map_reset_is_read_from_the_registers(tree):
    assert table_source.pump_map_reset(tree) == {"offset": 5, "slope": 1}
    (tree / "rtl/slotune_regs.sv").write_text(REGISTERS.replace("4'd5", "4'd7").replace("4'd1", "4'd2"))
    assert table_source.pump_map_reset(tree) == {"offset": 7, "slope": 2}
    (tree / "rtl/slotune_regs.sv").write_text(REGISTERS + REGISTERS)
    with pytest.raises(table_source.TableSourceError, match="2 times"):
        table_source.pump_map_reset(tree)


def test_adopt_names_the_run(tree):
    adopted = table_source.adopt(tables(tree), "  model bench at tt, run of abc1234 ", tree)
    assert adopted["source"] == "model bench at tt, run of abc1234"
    assert adopted["inputs"]["sha256"] == table_source.digest(tree)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_adopt_takes_the_other_corners(tree, corner):
    adopted = table_source.adopt(tables(tree, corner=corner), f"model bench at {corner}", tree)
    assert adopted["corner"] == corner and adopted["source"] == f"model bench at {corner}"


def test_each_corner_has_its_own_file():
    assert [str(table_source.TABLES[corner]) for corner in table_source.CORNERS] == [
        "tests/cases/model_tables_tt.json", "tests/cases/model_tables_ss.json", "tests/cases/model_tables_ff.json"]


@pytest.mark.parametrize("changes, message", [
    ({"corner": "sf"}, "corner 'sf'"),
    ({"corner": None}, "corner None"),
    ({"pump_map": {"offset": 4, "slope": 2}}, "pump map"),
    ({"pump_map": {"offset": 1, "slope": 5}}, "pump map"),
])
def test_adopt_refuses_another_corner_or_pump_map(tree, changes, message):
    with pytest.raises(table_source.TableSourceError, match=message):
        table_source.adopt(tables(tree, **changes), "run", tree)


def test_adopt_refuses_an_unfinished_or_unnamed_run(tree):
    found = tables(tree)
    del found["sampler_sigma_s"]
    with pytest.raises(table_source.TableSourceError, match="sampler_sigma_s"):
        table_source.adopt(found, "run", tree)
    with pytest.raises(table_source.TableSourceError, match="name the run"):
        table_source.adopt(tables(tree), "  ", tree)


def test_load_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(table_source.TableSourceError, match="no model tables"):
        table_source.load(tmp_path / "none.json")
    (tmp_path / "model_tables.json").write_text("{not json")
    with pytest.raises(table_source.TableSourceError, match="not JSON"):
        table_source.load(tmp_path)
    (tmp_path / "model_tables.json").write_text("[1, 2]")
    with pytest.raises(table_source.TableSourceError, match="not a JSON object"):
        table_source.load(tmp_path)
    (tmp_path / "model_tables.json").write_text(json.dumps({"corner": "tt"}))
    assert table_source.load(tmp_path) == {"corner": "tt"}


def test_this_tree_names_its_sources():
    files = table_source.source_files()
    assert "spice/pump.sp" in files and "benches/model_pump.sp" in files
    assert not any("INVx1" in name for name in files)
