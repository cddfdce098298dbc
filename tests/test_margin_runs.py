"""Margin and crossing tables"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from slotune import margin_runs  # noqa: E402
from slotune.margin_runs import RunError  # noqa: E402

LOG = """\
pfd tt cwire_ff=0.3: overlap_ps=16.91, up_current_ua=180.1, cpu_s=44.7
pfd ss cwire_ff=0.3: overlap_ps=23.26, up_current_ua=170.2, cpu_s=46.0
pfd ff cwire_ff=0.3: overlap_ps=12.54, up_current_ua=190.3, cpu_s=40.2
osc tt cwire_ff=0.3: fmin_ghz=1.42, fmax_ghz=6.74, overlap_min_pct=63.0, cpu_s=450.0
osc ss cwire_ff=0.3: the command of bench osc exited with 1: osc: no band reaches 4.5 GHz; see /x/command.log
osc ff cwire_ff=0.3: fmin_ghz=3.1, fmax_ghz=8.99, overlap_min_pct=77.3, cpu_s=640.0
row pfd_overlap, met on the schematic: 23.26 ps (at most 30) at ss cwire_ff=0.3
row range_low, missed on the schematic: 3.1 GHz (at most 3) at ff cwire_ff=0.3; 2 values from 1.42 to 3.1, 1 outside
row range_high, not measured: 1 of 3 runs gave no value: at ss cwire_ff=0.3, the command of bench osc exited with 1
Not a sign-off. Schematic of pfd, osc; runs in /x/spec
"""

PFD = {"name": "pfd_overlap", "max": 30, "unit": "ps", "bench": "pfd", "name_in_bench": "overlap_ps"}
HIGH = {"name": "range_high", "min": 4.5, "unit": "GHz", "bench": "osc", "name_in_bench": "fmax_ghz"}


def folder_with(path, log=LOG, status="0", skip=(), extra=None):
    """A run folder with its files and, for every run that printed figures, its own log with them and extra."""
    files = {"signoff.log": log, "command": "signoff sim signoff/slotune.toml pfd osc --corner tt,ss,ff",
             "commit": "0123456789abcdef", "started": "1000", "ended": "1600", "status": status}
    path.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        if name not in skip:
            (path / name).write_text(text + "\n")
    runs, _ = margin_runs.parse_log(log)
    for (bench, where), result in runs.items():
        if isinstance(result, dict) and "logs" not in skip:
            run = path / "sim" / "spec" / bench / where.replace(" ", "_").replace("=", "_")
            run.mkdir(parents=True, exist_ok=True)
            lines = [f"{name} = {value}" for name, value in {**result, **(extra or {})}.items()]
            (run / "command.log").write_text(f"{bench}: progress = line\n" + "\n".join(lines) + "\n")
    return path


def test_log_gives_figures_failures_and_verdicts():
    runs, verdicts = margin_runs.parse_log(LOG)
    assert runs[("pfd", "ss cwire_ff=0.3")]["overlap_ps"] == pytest.approx(23.26)
    assert runs[("osc", "ss cwire_ff=0.3")].startswith("the command of bench osc exited with 1")
    assert verdicts["range_low"][0] == "missed on the schematic"
    assert verdicts["pfd_overlap"][0] == "met on the schematic"


@pytest.mark.parametrize("bad", ["pfd: overlap_ps=3\n", "some other line\n"])
def test_unread_line_fails(bad):
    with pytest.raises(RunError, match="can't be read"):
        margin_runs.parse_log(bad + LOG)


def test_log_without_closing_line_fails():
    with pytest.raises(RunError, match="closing line"):
        margin_runs.parse_log(LOG.rsplit("Not a sign-off", 1)[0])


def test_row_values_by_corner_and_failure():
    runs, _ = margin_runs.parse_log(LOG)
    values, failures = margin_runs.row_values(HIGH, runs)
    assert values == {"tt": 6.74, "ff": 8.99}
    assert list(failures) == ["ss"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_under_a_maximum_and_over_a_minimum_in_both_orders(order):
    figures = {"a": 12.0, "b": 23.0}
    values = {key: figures[key] for key in order}
    assert margin_runs.worst(PFD, values) == ("b", 23.0)
    assert margin_runs.worst(HIGH, values) == ("a", 12.0)


def test_margin_sign():
    assert margin_runs.margin(PFD, 23.26) == pytest.approx(6.74)
    assert margin_runs.margin(PFD, 31.0) == pytest.approx(-1.0)
    assert margin_runs.margin(HIGH, 4.97) == pytest.approx(0.47)
    assert margin_runs.margin(HIGH, 4.0) == pytest.approx(-0.5)
    spur = {"name": "ref_spur", "max": -32}
    assert margin_runs.margin(spur, -40.38) == pytest.approx(8.38)


def test_worst_of_nothing_fails():
    with pytest.raises(RunError, match="no figure"):
        margin_runs.worst(PFD, {})


def test_margin_table_lines(tmp_path):
    text = margin_runs.margin_table(folder_with(tmp_path / "margins"))
    assert "| pfd_overlap | at most 30 ps | 16.91 | 23.26 | 12.54 | 6.74 | met on the schematic |" in text
    assert "| range_high | at least 4.5 GHz | 6.74 | run failed | 8.99 | 2.24 | not measured |" in text
    assert "| range_low | at most 3 GHz | 1.42 | run failed | 3.1 | -0.1 | missed on the schematic |" in text
    assert "| osc | ss cwire_ff=0.3 | | failed: the command of bench osc exited with 1: osc: no band" in text
    assert "commit 0123456, which" in text and "took 10 minutes" in text


@pytest.mark.parametrize("missing", ["signoff.log", "status", "commit"])
def test_folder_missing_a_file_fails(tmp_path, missing):
    with pytest.raises(RunError, match=missing):
        margin_runs.read_folder(folder_with(tmp_path / "margins", skip=(missing,)))


def test_failed_signoff_sim_is_recorded(tmp_path):
    text = margin_runs.margin_table(folder_with(tmp_path / "margins", status="1"))
    assert "signoff sim exited with 1, since a run failed or a row missed" in text
    assert "signoff sim exited with 0" in margin_runs.margin_table(folder_with(tmp_path / "passed"))


def test_garbled_status_fails(tmp_path):
    with pytest.raises(RunError, match="no exit status"):
        margin_runs.read_folder(folder_with(tmp_path / "margins", status="killed"))


def test_crossing_table_takes_one_column_a_case(tmp_path):
    for k, name in enumerate(margin_runs.CROSSINGS):
        log = f"pfd ss temp=-40.0: overlap_ps={20 + k}, cpu_s=40\nNot a sign-off.\n"
        folder_with(tmp_path / name, log=log)
    text = margin_runs.crossing_table(tmp_path)
    assert "| pfd_overlap | at most 30 ps | 20 | 21 | 22 | 23 | 7 |" in text


def test_each_crossing_names_its_commit(tmp_path):
    for name in margin_runs.CROSSINGS:
        folder_with(tmp_path / name, log="pfd ss: overlap_ps=20, cpu_s=40\nNot a sign-off.\n")
    (tmp_path / "fast_hot" / "commit").write_text("fedcba9\n")
    text = margin_runs.crossing_table(tmp_path)
    assert "| fast_hot | ff at 0.665 V and 125 °C | fedcba9 |" in text
    assert "| slow_cold | ss at 0.665 V and −40 °C | 0123456 |" in text


def test_unknown_crossing_case_fails(tmp_path):
    with pytest.raises(RunError, match="no crossing case typical_cold"):
        margin_runs.run_crossings(tmp_path, ["typical_cold"])


def test_signoff_values_by_row_and_corner(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\npfd_overlap,tt,16.91,ps,schematic\n"
                                     "pfd_overlap,ss,23.26,ps,schematic\n")
    with pytest.raises(RunError, match="not inside a clone"):
        margin_runs.signoff_values(tmp_path)
    git = ["git", "-C", str(tmp_path), "-c", "user.name=bench", "-c", "user.email=bench@localhost"]
    subprocess.run(git[:3] + ["init", "-q"], check=True)
    subprocess.run(git + ["commit", "-q", "--allow-empty", "-m", "run"], check=True)
    values, commit = margin_runs.signoff_values(tmp_path)
    assert values == {"pfd_overlap": {"tt": 16.91, "ss": 23.26}}
    assert len(commit) == 40


def test_garbled_values_fail(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,value\npfd_overlap,16.91\n")
    with pytest.raises(RunError, match="columns"):
        margin_runs.signoff_values(tmp_path)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\npfd_overlap,tt,fast,ps,schematic\n")
    with pytest.raises(RunError, match="can't be read"):
        margin_runs.signoff_values(tmp_path)


def test_section_is_replaced_up_to_the_next_heading():
    text = "# Sheet\n\n## Rows\n\nold\n\n### Inner\n\nold too\n\n## Power\n\nkept\n"
    once = margin_runs.replace_section(text, "## Rows", "new\n")
    assert once == "# Sheet\n\n## Rows\n\nnew\n\n## Power\n\nkept\n"
    assert margin_runs.replace_section(once, "## Rows", "new\n") == once


def test_missing_section_fails():
    with pytest.raises(RunError, match="no heading"):
        margin_runs.replace_section("# Sheet\n", "## Rows", "new\n")


CONFIG = """
[[spec]]
name = "pfd_overlap"
figure = "pfd.overlap_ps"
max = 30
unit = "ps"
about = "time both up and dn are high"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "failed checks"
"""


def signoff_folder(tmp_path, pfd_values):
    """A rows configuration and a sign-off run's folder, a git checkout, with the PFD row at tt, ss and ff."""
    config = tmp_path / "rows.toml"
    config.write_text(CONFIG)
    run = tmp_path / "signoff"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" +
        "".join(f"pfd_overlap,{corner},{value},ps,schematic\n"
                for corner, value in zip(("tt", "ss", "ff"), pfd_values)) +
        "logic_bench,tt,0.0,,configured\n")
    git = ["git", "-C", str(run), "-c", "user.name=bench", "-c", "user.email=bench@localhost"]
    subprocess.run(git[:3] + ["init", "-q"], check=True)
    subprocess.run(git + ["commit", "-q", "--allow-empty", "-m", "run"], check=True)
    return config, run


def test_datasheet_rows_join_the_three_runs(tmp_path):
    config, run = signoff_folder(tmp_path, (16.91, 23.26, 12.54))
    folder_with(tmp_path / "margins")
    for k, name in enumerate(margin_runs.CROSSINGS):
        log = (f"pfd ss temp=-40.0: overlap_ps={31 if k == 2 else 20 + k}, cpu_s=40\n"
               "Not a sign-off.\n")
        folder_with(tmp_path / "crossings" / name, log=log)
    text = margin_runs.rows_section(run, tmp_path / "margins", tmp_path / "crossings", config)
    assert ("| pfd_overlap | at most 30 ps | 16.91 | 23.26 | 12.54 | 6.74 | 23.26 (ss, margin 6.74) | "
            "31 (slow_passives_low, margin -1) | schematic, pfd bench |") in text
    assert "| logic_bench | at most 0 | 0 |  |  | 0 | not run | not run |" in text
    assert "| pfd_overlap | pfd.overlap_ps | time both up and dn are high |" in text


def test_figures_that_signoff_leaves_out_come_from_the_runs_log(tmp_path):
    log = ("pfd tt cwire_ff=0.3: up_current_ua=180.1, cpu_s=44.7 and 1 more\n"
           "Not a sign-off.\n")
    found = margin_runs.read_folder(folder_with(tmp_path / "margins", log=log, extra={"overlap_ps": 16.91}))
    assert found["runs"][("pfd", "tt cwire_ff=0.3")]["overlap_ps"] == pytest.approx(16.91)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(RunError, match="no .*command.log"):
        margin_runs.read_folder(folder_with(tmp_path / "margins", skip=("logs",)))


def test_run_log_that_disagrees_with_signoff_fails(tmp_path):
    with pytest.raises(RunError, match="does not print overlap_ps"):
        margin_runs.read_folder(folder_with(tmp_path / "margins", extra={"overlap_ps": 12.0}))


def test_row_takes_only_its_own_corners():
    runs, _ = margin_runs.parse_log(LOG)
    values, _ = margin_runs.row_values({**HIGH, "corners": ["ff"]}, runs)
    assert values == {"ff": 8.99}


def test_crossing_section_lists_failures_and_misses(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text(CONFIG)
    for k, name in enumerate(margin_runs.CROSSINGS):
        log = f"pfd ss temp=-40.0: overlap_ps={31 if k == 2 else 20}, cpu_s=40\nNot a sign-off.\n"
        folder_with(tmp_path / name, log=log)
    text = margin_runs.crossings_section(tmp_path, config)
    assert "| slow_passives_low | ss with rscale and cscale 0.8 | none | pfd_overlap |" in text
    assert "| slow_cold | ss at 0.665 V and −40 °C | none | none |" in text
    assert "is mended" in text


KEPT = """# Datasheet

## Specification rows

Generated from three runs. The doubled-wire-load column is the worst corner of `make margins` on commit
d89a835 (0.3 fF), and the crossings column the worst of the four cases of `make crossings` (on 87502c0,
d89a835).

| Row | Limit | tt | ss | ff | Margin | Doubled wire loads | Crossings | Run |
|---|---|---|---|---|---|---|---|---|
| pfd_overlap | at most 30 ps | 16 | 23 | 12 | 7 | 25.77 (ss, margin 4.23) | 26 (slow_cold, margin 4) | schematic, pfd bench |
| logic_bench | at most 0 | 0 |  |  | 0 | not run | not run | logic bench (Verilator and Icarus) |

What each row measures:

## Crossings
"""


def test_kept_columns_by_row_with_their_commits():
    kept = margin_runs.kept_columns(KEPT)
    assert kept["rows"] == {"pfd_overlap": ("25.77 (ss, margin 4.23)", "26 (slow_cold, margin 4)"),
                            "logic_bench": ("not run", "not run")}
    assert kept["margins_commit"] == "d89a835"
    assert kept["crossing_commits"] == "87502c0, d89a835"


@pytest.mark.parametrize("old, new, message", [
    ("## Specification rows", "## Rows", "no heading"),
    ("| Doubled wire loads | Crossings |", "| Doubled |", "no header"),
    ("on commit\nd89a835", "on\nd89a835", "names no margin or crossing run"),
    ("| 16 | 23 | 12 |", "| 16 | 23 |", "8 cells, not 9"),
    ("| logic_bench |", "| pfd_overlap |", "twice"),
])
def test_garbled_kept_table_fails(old, new, message):
    assert old in KEPT
    with pytest.raises(RunError, match=message):
        margin_runs.kept_columns(KEPT.replace(old, new))


def test_datasheet_rows_keep_the_margin_columns(tmp_path):
    config, run = signoff_folder(tmp_path, (17.5, 24.5, 13.5))
    text = margin_runs.rows_section(run, None, None, config, kept=margin_runs.kept_columns(KEPT))
    assert ("| pfd_overlap | at most 30 ps | 17.5 | 24.5 | 13.5 | 5.5 | 25.77 (ss, margin 4.23) | "
            "26 (slow_cold, margin 4) | schematic, pfd bench |") in text
    assert "`make margins` on commit d89a835" in " ".join(text.split("\n"))
    renewed = margin_runs.kept_columns("## Specification rows\n\n" + text)
    assert renewed["rows"] == margin_runs.kept_columns(KEPT)["rows"]


def test_row_with_no_figure_reads_as_known_miss_or_not_measured(tmp_path):
    config, run = signoff_folder(tmp_path, (17.5, 24.5, 13.5))
    config.write_text(CONFIG + """
[[spec]]
name = "step_recover"
figure = "model.step_recover_us"
max = 2
unit = "us"

[[spec]]
name = "cold_start"
figure = "model.cold_start_us"
max = 3
unit = "us"
""")
    text = margin_runs.rows_section(run, None, None, config, kept=margin_runs.kept_columns(KEPT))
    miss = "fails at +2.5%, no figure"
    assert f"| step_recover | at most 2 us | {miss} | {miss} | {miss} |  | not run | not run |" in text
    assert "| cold_start | at most 3 us | not measured | not measured | not measured |  | not run | not run |" in text
    assert "| pfd_overlap | at most 30 ps | 17.5 | 24.5 | 13.5 |" in text
