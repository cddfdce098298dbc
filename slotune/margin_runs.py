"""Margin and crossing runs"""

import argparse
import csv
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/slotune.toml"
CORNERS = ("tt", "ss", "ff")

# Every bench that a corner bears on; the settle bench repeats the loop bench's settling run and feeds no row
MARGIN_BENCHES = ("loop", "fine", "model", "osc", "detector", "divider", "decoder", "sampler", "pfd")
DOUBLED_WIRE = "cwire_ff=0.3"

# Each block's shortest bench, the fine bench with its nominal run alone
CROSSING_BENCHES = ("osc", "fine", "divider", "pfd", "sampler", "decoder", "detector")
CROSSINGS = {
    "slow_cold": ("ss at 0.665 V and −40 °C", ["--corner", "ss", "--at", "temp=-40"]),
    "fast_hot": ("ff at 0.665 V and 125 °C", ["--corner", "ff", "--at", "vdd=0.665", "--at", "temp=125"]),
    "slow_passives_low": ("ss with rscale and cscale 0.8", ["--corner", "ss", "--at", "rscale=0.8", "--at", "cscale=0.8"]),
    "fast_passives_high": ("ff with rscale and cscale 1.2", ["--corner", "ff", "--at", "rscale=1.2", "--at", "cscale=1.2"]),
}
CROSSING_ENV = {"SLOTUNE_FINE_SEEDS": "0"}

# Rows that no run prints yet but that the loop as built misses, and what their cells say in place of a figure:
# the loop holds a +2.5% ring step with lock high and the phase error standing
KNOWN_MISSES = {"step_recover": "fails at +2.5%, no figure", "lock_false": "fails at +2.5%, no figure"}

RUN = re.compile(r"^(?P<bench>[a-z]\w*) (?P<where>(?:tt|ss|ff)(?: [a-z]\w*=[-+0-9.eE]+)*): (?P<rest>.*)$")
ROW = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+?)(?:: (?P<detail>.*))?$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>[-+0-9.eE]+|nan|inf)$")
TRUNCATED = re.compile(r"^(?P<name>\w+)=(?P<value>[-+0-9.eE]+|nan|inf) and \d+ more$")
LOGGED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)
FOOTER = re.compile(r"^Not a sign-off\.")


class RunError(RuntimeError):
    """A run folder or log that can't be read into a table."""


def report(text):
    print(f"margin_runs: {text}", file=sys.stderr, flush=True)


# Rows and limits

def rows(config=ROOT / CONFIG):
    """Every specification row of the configuration and its includes, in order, with its bench and figure."""
    found = []
    pending = [Path(config)]
    while pending:
        path = pending.pop(0)
        if not path.is_file():
            raise RunError(f"no configuration {path}")
        data = tomllib.loads(path.read_text())
        if "include" in data:
            pending.insert(0, ROOT / data["include"])
        for spec in data.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            found.append({**spec, "bench": bench, "name_in_bench": figure, "source": path.name})
    locked = [row for row in found if row["source"] != Path(config).name]
    return locked + [row for row in found if row["source"] == Path(config).name]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def worst(row, values):
    """The worst of a row's figures and its corner: the largest under a maximum, the smallest over a minimum."""
    if not values:
        raise RunError(f"row {row['name']} has no figure to judge")
    if "max" in row:
        return max(values.items(), key=lambda item: (item[1], item[0]))
    return min(values.items(), key=lambda item: (item[1], item[0]))


def margin(row, value):
    """Distance from a figure to the row's limit in the row's unit, negative when the limit is missed."""
    room = []
    if "max" in row:
        room.append(row["max"] - value)
    if "min" in row:
        room.append(value - row["min"])
    if not room:
        raise RunError(f"row {row['name']} has no limit")
    return min(room)


# Logs

def parse_log(text):
    """Runs and row verdicts of a signoff sim log: {(bench, where): figures or failure text}, {row: (status,
    detail)}. Any other line fails."""
    runs, verdicts, footer = {}, {}, False
    for line in text.splitlines():
        if not line.strip():
            continue
        if FOOTER.match(line):
            footer = True
            continue
        found = ROW.match(line)
        if found:
            verdicts[found["name"]] = (found["status"], found["detail"] or "")
            continue
        found = RUN.match(line)
        if not found:
            raise RunError(f"a line of the log can't be read: {line[:120]!r}")
        key = (found["bench"], found["where"])
        figures = shown_figures(found["rest"])
        runs[key] = found["rest"] if figures is None else figures
    if not footer:
        raise RunError("the log has no closing line, so signoff sim did not finish")
    if not runs:
        raise RunError("the log holds no run")
    return runs, verdicts


def shown_figures(text):
    """The figures of a run's line, of which signoff shows the first few and counts the rest, or None for a
    failure's text."""
    items = [item.strip() for item in text.split(",")]
    found = {}
    for k, item in enumerate(items):
        match = FIGURE.match(item) or (TRUNCATED.match(item) if k == len(items) - 1 else None)
        if not match:
            return None
        found[match["name"]] = float(match["value"])
    return found


def logged_figures(folder, bench, where, shown):
    """Every figure that a run's own log printed, checked against those that signoff's line showed."""
    path = Path(folder) / "sim" / "spec" / bench / where.replace(" ", "_").replace("=", "_") / "command.log"
    if not path.is_file():
        raise RunError(f"no {path} for the run of {bench} at {where}")
    figures = {name: float(value) for name, value in LOGGED.findall(path.read_text(errors="replace"))}
    # signoff rounds what it shows to four or five significant digits
    for name, value in shown.items():
        if name not in figures or not abs(figures[name] - value) <= 1e-3 * max(abs(value), abs(figures[name])):
            raise RunError(f"{path} does not print {name} = {value:g} as signoff showed it")
    return figures


def corner_of(where):
    return where.split()[0]


def row_values(row, runs):
    """A row's figure at each of its corners in the runs, and the failure text of each run that gave none."""
    values, failures = {}, {}
    for (bench, where), result in runs.items():
        if bench != row["bench"] or corner_of(where) not in row.get("corners", CORNERS):
            continue
        if isinstance(result, str):
            failures[corner_of(where)] = result
        elif row["name_in_bench"] in result:
            values[corner_of(where)] = result[row["name_in_bench"]]
    return values, failures


def read_folder(folder):
    """The log, command, commit and times of one run folder."""
    folder = Path(folder)
    needed = ["signoff.log", "command", "commit", "started", "ended", "status"]
    missing = [name for name in needed if not (folder / name).is_file()]
    if missing:
        raise RunError(f"{folder} lacks {', '.join(missing)}")
    read = {name: (folder / name).read_text().strip() for name in needed}
    runs, verdicts = parse_log(read["signoff.log"])
    runs = {(bench, where): result if isinstance(result, str) else logged_figures(folder, bench, where, result)
            for (bench, where), result in runs.items()}
    if not read["status"].isdigit():
        raise RunError(f"{folder / 'status'} holds no exit status: {read['status']!r}")
    return {"runs": runs, "verdicts": verdicts, "command": read["command"], "commit": read["commit"],
            "status": int(read["status"]), "minutes": (float(read["ended"]) - float(read["started"])) / 60}


def exit_text(found):
    """How signoff sim ended: it exits with 1 when a run fails or a row misses."""
    if found["status"] == 0:
        return "signoff sim exited with 0"
    return f"signoff sim exited with {found['status']}, since a run failed or a row missed"


# Tables

def paragraph(*parts):
    """Sentences joined and wrapped as one paragraph of a generated document."""
    return textwrap.wrap(" ".join(parts), 115)


def number(value):
    return f"{value:.4g}"


def margin_table(folder, config=ROOT / CONFIG):
    """The doubled-wire-load table of a margin run folder, as Markdown."""
    found = read_folder(folder)
    runs, verdicts = found["runs"], found["verdicts"]
    lines = [
        "# Margins at doubled wire loads",
        "",
        *paragraph(f"Generated by slotune/margin_runs.py from the run of `make margins` on commit",
                   f"{found['commit'][:7]}, which took {found['minutes']:.0f} minutes of wall-clock",
                   f"({exit_text(found)}). Every net of every block carries 0.3 fF of wire in place of 0.15 fF.",
                   "The command was:"),
        "",
        f"    {found['command']}",
        "",
        *paragraph("Figures are from the schematic (transistors), or from the model fitted to the schematic for",
                   "the model bench's rows. The margin is the distance from the worst corner's figure to the limit,",
                   "in the row's unit, and is negative where the limit is missed. The verdict is signoff's own for",
                   "the run. signoff sim judges every row at the three corners named on its command line, so a row",
                   "that the specification takes at one corner alone reads not measured where its bench prints no",
                   "such figure at the others."),
        "",
        "| Row | Limit | tt | ss | ff | Margin | Verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows(config):
        if row["bench"] not in MARGIN_BENCHES:
            continue
        values, failures = row_values(row, runs)
        cells = []
        for corner in CORNERS:
            if corner in values:
                cells.append(number(values[corner]))
            elif corner in failures:
                cells.append("run failed")
            else:
                cells.append("")
        least = number(margin(row, worst(row, values)[1])) if values else ""
        status = verdicts.get(row["name"], ("no verdict", ""))[0]
        lines.append(f"| {row['name']} | {limit_text(row)} | {' | '.join(cells)} | {least} | {status} |")
    lines += ["", "## Runs", "", "| Bench | Corner | CPU (s) | Result |", "|---|---|---|---|"]
    lines += run_lines(runs)
    left = sorted({row["bench"] for row in rows(config)} - set(MARGIN_BENCHES))
    lines += ["", f"Not run here: {', '.join(left)}. The logic bench has no wire, and the flow is not built yet."
              if left else ""]
    return "\n".join(lines).rstrip() + "\n"


def run_lines(runs):
    lines = []
    for (bench, where), result in sorted(runs.items()):
        if isinstance(result, str):
            text = re.sub(r"; see \S+", "", result)
            lines.append(f"| {bench} | {where} | | failed: {text} |")
        else:
            cpu = result.get("cpu_s")
            lines.append(f"| {bench} | {where} | {'' if cpu is None else f'{cpu:.0f}'} | ran |")
    return lines


def crossing_table(folder, config=ROOT / CONFIG):
    """The crossing table of a crossing run folder with one subfolder a case, as Markdown."""
    folder = Path(folder)
    cases = {name: read_folder(folder / name) for name in CROSSINGS}
    names = list(CROSSINGS)
    lines = [
        "# Crossings",
        "",
        *paragraph("Generated by slotune/margin_runs.py from the runs of `make crossings`, each on the commit in",
                   "the table. Each block's shortest bench ran at four crossings of process, supply, temperature",
                   "and passives that the three corners leave out, with 0.15 fF of wire, on the schematic. The fine",
                   "bench ran its nominal run alone (SLOTUNE_FINE_SEEDS=0), so its rows here carry no mismatch.",
                   "The margin is the distance from the worst case's figure to the limit, negative where it is",
                   "missed."),
        "",
        "| Case | Conditions | Commit | Command | Minutes | Exit |",
        "|---|---|---|---|---|---|",
    ]
    for name in names:
        found = cases[name]
        lines.append(f"| {name} | {CROSSINGS[name][0]} | {found['commit'][:7]} | `{found['command']}` "
                     f"| {found['minutes']:.0f} | {found['status']} |")
    lines += ["", f"| Row | Limit | {' | '.join(names)} | Margin |", "|---|---|" + "---|" * (len(names) + 1)]
    for row in rows(config):
        if row["bench"] not in CROSSING_BENCHES:
            continue
        figures, cells = {}, []
        for name in names:
            values, failures = row_values(row, cases[name]["runs"])
            if values:
                figures[name] = next(iter(values.values()))
                cells.append(number(figures[name]))
            else:
                cells.append("run failed" if failures else "")
        least = number(margin(row, worst(row, figures)[1])) if figures else ""
        lines.append(f"| {row['name']} | {limit_text(row)} | {' | '.join(cells)} | {least} |")
    lines += ["", "## Runs", "", "| Bench | Where | CPU (s) | Result |", "|---|---|---|---|"]
    for name in names:
        lines += run_lines(cases[name]["runs"])
    return "\n".join(lines) + "\n"


# Datasheet

def signoff_values(folder):
    """Every row's figure at each corner from a whole sign-off run's folder (build/signoff/slotune), and the
    commit of the clone it ran in."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"no {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise RunError(f"{path} has the columns {reader.fieldnames}")
        for line in reader:
            try:
                values.setdefault(line["row"], {})[corner_of(line["where"])] = float(line["value"])
            except (ValueError, AttributeError, IndexError):
                raise RunError(f"{path} has a line that can't be read: {line}") from None
    if not values:
        raise RunError(f"{path} holds no figure")
    done = subprocess.run(["git", "-C", str(folder), "rev-parse", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"{folder} is not inside a clone: {done.stderr.strip()}")
    return values, done.stdout.strip()


def source(row):
    """What made a row's figure."""
    if row["name"] == "model_agreement":
        return "model loop against the schematic, loop bench"
    if row["name"].startswith("jitter"):
        return "estimate from simulated sensitivities and device noise, model bench"
    if row["name"].startswith(("bandwidth", "peaking")):
        return "Python loop model on the model bench's tables"
    return {"model": "model loop, model bench", "logic": "logic bench (Verilator and Icarus)",
            "flow": "OpenROAD flow"}.get(row["bench"], f"schematic, {row['bench']} bench")


def rows_section(signoff_folder, margins_folder, crossings_folder, config=ROOT / CONFIG, kept=None):
    """The datasheet's table of every row, with its figure at each corner, its margin, its worst figure at
    doubled wire loads and at the crossings, and the run of each. With kept (from kept_columns), those two
    columns and their runs' commits are taken from the datasheet's present table, and no run folder but the
    sign-off run's is read."""
    values, ci_commit = signoff_values(signoff_folder)
    if kept:
        margins, cases = {"commit": kept["margins_commit"]}, {}
        crossing_commits = kept["crossing_commits"]
    else:
        margins = read_folder(margins_folder)
        cases = {name: read_folder(Path(crossings_folder) / name) for name in CROSSINGS}
        crossing_commits = ", ".join(sorted({case["commit"][:7] for case in cases.values()}))
    lines = [
        *paragraph("Generated by slotune/margin_runs.py (`make datasheet`) from three runs. The corners' figures",
                   "come from the sign-off run (`signoff run`) of a clean-clone continuous-integration run on commit",
                   f"{ci_commit[:7]}, with 0.15 fF of wire on every net. The doubled-wire-load column is the worst",
                   f"corner of `make margins` on commit {margins['commit'][:7]} (0.3 fF on every net), and the",
                   f"crossings column the worst of the four cases of `make crossings` (on {crossing_commits}). The",
                   "margin is the distance from the worst corner's figure to the limit in the row's unit, negative",
                   "where the limit is missed. The margin runs are in the document Margins at doubled wire loads,",
                   "and the crossing runs in the document Crossings."),
        "",
        "| Row | Limit | tt | ss | ff | Margin | Doubled wire loads | Crossings | Run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows(config):
        found = values.get(row["name"], {})
        missing = KNOWN_MISSES.get(row["name"], "not measured")
        cells = [number(found[corner]) if corner in found else
                 (missing if corner in row.get("corners", CORNERS) else "") for corner in CORNERS]
        least = number(margin(row, worst(row, found)[1])) if found else ""
        if kept:
            doubled, crossing = kept["rows"].get(row["name"], ("not run", "not run"))
        else:
            doubled = extreme(row, row_values(row, margins["runs"])) if row["bench"] in MARGIN_BENCHES else "not run"
            crossed, failed = {}, {}
            for case, found in cases.items():
                figures, failures = row_values(row, found["runs"])
                crossed.update({case: value for value in figures.values()})
                failed.update({case: text for text in failures.values()})
            crossing = extreme(row, (crossed, failed)) if row["bench"] in CROSSING_BENCHES else "not run"
        name = f"{row['name']} (stretch)" if row.get("stretch") else row["name"]
        lines.append(f"| {name} | {limit_text(row)} | {' | '.join(cells)} | {least} | {doubled} | {crossing} "
                     f"| {source(row)} |")
    lines += ["", "What each row measures:", "", "| Row | Figure | Measures |", "|---|---|---|"]
    lines += [f"| {row['name']} | {row['figure']} | {row.get('about', '')} |" for row in rows(config)]
    return "\n".join(lines) + "\n"


def kept_columns(text):
    """The doubled-wire-load and crossings cells of the datasheet's row table by row, and the commits of the
    runs that made them, as the paragraph above the table names them."""
    lines = text.split("\n")
    start, end = section_bounds(lines, "## Specification rows")
    body = lines[start + 1:end]
    header = "| Row | Limit | tt | ss | ff | Margin | Doubled wire loads | Crossings | Run |"
    if header not in body:
        raise RunError("the datasheet's row table has no header with the doubled-wire-load and crossings columns")
    words = " ".join(body[:body.index(header)])
    margins = re.search(r"`make margins` on commit ([0-9a-f]{7,40})\b", words)
    crossings = re.search(r"`make crossings` \(on ([0-9a-f, ]+)\)", words)
    if not margins or not crossings:
        raise RunError("the paragraph above the datasheet's row table names no margin or crossing run")
    rows = {}
    for line in body[body.index(header) + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 9:
            raise RunError(f"the datasheet's row table has a line of {len(cells)} cells, not 9: {line!r}")
        name = cells[0].removesuffix(" (stretch)")
        if name in rows:
            raise RunError(f"the datasheet's row table lists {name} twice")
        rows[name] = (cells[6], cells[7])
    if not rows:
        raise RunError("the datasheet's row table is empty")
    return {"rows": rows, "margins_commit": margins.group(1), "crossing_commits": crossings.group(1)}


def extreme(row, found):
    """A row's worst figure over runs, with where, and the runs that failed."""
    values, failures = found
    parts = []
    if values:
        where, value = worst(row, values)
        parts.append(f"{number(value)} ({where}, margin {number(margin(row, value))})")
    if failures:
        parts.append(f"failed at {', '.join(sorted(failures))}")
    return "; ".join(parts) or "no figure"


def crossings_section(crossings_folder, config=ROOT / CONFIG):
    """The datasheet's crossing cases, each with the runs that failed and the rows missed there."""
    cases = {name: read_folder(Path(crossings_folder) / name) for name in CROSSINGS}
    checked = [row for row in rows(config) if row["bench"] in CROSSING_BENCHES]
    lines = [
        *paragraph("Each block's shortest bench (osc, the fine bench's nominal run, divider, PFD, sampler, decoder",
                   "and detector) was run once outside the sign-off run at four crossings that the three corners",
                   "leave out. The table of every row lists the worst figure over them, and the document Crossings",
                   "gives each case's."),
        "",
        "| Case | Conditions | Runs that failed | Rows missed |",
        "|---|---|---|---|",
    ]
    trouble = False
    for name, case in cases.items():
        failed = sorted(bench for (bench, _), result in case["runs"].items() if isinstance(result, str))
        missed = sorted(row["name"] for row in checked
                        if any(margin(row, value) < 0 for value in row_values(row, case["runs"])[0].values()))
        trouble = trouble or bool(failed or missed)
        lines.append(f"| {name} | {CROSSINGS[name][0]} | {', '.join(failed) or 'none'} | {', '.join(missed) or 'none'} |")
    lines += ["", *paragraph(
        "A run that failed or a row missed at a crossing is mended, and the case is kept as a row of the project's own"
        " configuration, or listed in the pending list." if trouble else
        "Every block works at every crossing and meets each of its rows there, so no crossing is kept as a row of its"
        " own. The benches' own stops on the way are in the design failures, section Margin and crossing runs.")]
    return "\n".join(lines) + "\n"


def section_bounds(lines, heading):
    """The index of a heading's line and of the next heading of the same or a higher level (or the end)."""
    try:
        start = lines.index(heading)
    except ValueError:
        raise RunError(f"the datasheet has no heading {heading!r}") from None
    level = len(heading) - len(heading.lstrip("#"))
    end = next((k for k in range(start + 1, len(lines))
                if lines[k].startswith("#") and len(lines[k]) - len(lines[k].lstrip("#")) <= level), len(lines))
    return start, end


def replace_section(text, heading, body):
    """A Markdown text with the body of the section under heading replaced, up to the next heading of the
    same or a higher level."""
    lines = text.split("\n")
    start, end = section_bounds(lines, heading)
    return "\n".join(lines[:start + 1] + ["", body.rstrip("\n"), ""] + lines[end:])


# Runs

def commit():
    done = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"git rev-parse failed: {done.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if changed else "")


def run_case(folder, arguments, environment=None, cores=8):
    """One signoff sim into folder, with its command, commit, times and exit status beside its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("ended", "status"):
        (folder / name).unlink(missing_ok=True)
    command = ["signoff", "sim", CONFIG, *arguments, "-j", str(cores), "--out", str(folder / "sim")]
    shown = " ".join(f"{name}={value}" for name, value in (environment or {}).items())
    (folder / "command").write_text(f"{shown} {' '.join(command)}".strip() + "\n")
    (folder / "commit").write_text(commit() + "\n")
    (folder / "started").write_text(f"{time.time():.0f}\n")
    report(f"started {' '.join(command)}")
    with open(folder / "signoff.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                              env={**os.environ, **(environment or {})})
    (folder / "ended").write_text(f"{time.time():.0f}\n")
    (folder / "status").write_text(f"{done.returncode}\n")
    report(f"ended with {done.returncode}: {folder}")


def run_margins(folder):
    run_case(folder, [*MARGIN_BENCHES, "--corner", ",".join(CORNERS), "--at", DOUBLED_WIRE])


def run_crossings(folder, names=None):
    """The named crossing cases, or all of them, side by side on the machine's eight cores."""
    names = names or list(CROSSINGS)
    unknown = sorted(set(names) - set(CROSSINGS))
    if unknown:
        raise RunError(f"no crossing case {', '.join(unknown)}; the cases are {', '.join(CROSSINGS)}")
    with ThreadPoolExecutor(len(names)) as pool:
        list(pool.map(lambda name: run_case(Path(folder) / name, [*CROSSING_BENCHES, *CROSSINGS[name][1]],
                                            CROSSING_ENV, cores=8 // len(names)), names))


def main(argv=None):
    parser = argparse.ArgumentParser(description="margin and crossing runs, and their tables")
    parser.add_argument("action", choices=["run", "table", "datasheet"])
    parser.add_argument("kind", nargs="?", choices=["margins", "crossings"])
    parser.add_argument("folder", nargs="?", type=Path)
    parser.add_argument("--out", type=Path, help="the table's file (default: standard output)")
    parser.add_argument("--signoff", type=Path, help="a whole sign-off run's folder, for the datasheet")
    parser.add_argument("--margins", type=Path, default=Path("build/margins"))
    parser.add_argument("--crossings", type=Path, default=Path("build/crossings"))
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.md")
    parser.add_argument("--case", action="append", help="a crossing case to run again, the others kept")
    parser.add_argument("--keep-margins", action="store_true",
                        help="renew the corners' figures only, keeping the doubled-wire-load and crossings columns")
    arguments = parser.parse_args(argv)
    if arguments.action == "datasheet":
        if not arguments.signoff:
            parser.error("datasheet needs --signoff FOLDER")
        text = arguments.datasheet.read_text()
        if arguments.keep_margins:
            kept = kept_columns(text)
            text = replace_section(text, "## Specification rows", rows_section(arguments.signoff, None, None,
                                                                              kept=kept))
            arguments.datasheet.write_text(text)
            report(f"wrote the rows of {arguments.datasheet}, keeping its margin and crossing columns")
            return
        text = replace_section(text, "## Specification rows",
                               rows_section(arguments.signoff, arguments.margins, arguments.crossings))
        text = replace_section(text, "## Crossings", crossings_section(arguments.crossings))
        arguments.datasheet.write_text(text)
        report(f"wrote the rows and crossings of {arguments.datasheet}")
        return
    if not arguments.kind or not arguments.folder:
        parser.error(f"{arguments.action} needs a kind and a folder")
    if arguments.case and not (arguments.action == "run" and arguments.kind == "crossings"):
        parser.error("--case goes with run crossings only")
    if arguments.action == "run":
        if arguments.kind == "margins":
            run_margins(arguments.folder)
        else:
            run_crossings(arguments.folder, arguments.case)
    text = (margin_table if arguments.kind == "margins" else crossing_table)(arguments.folder)
    if arguments.out:
        arguments.out.write_text(text)
        report(f"wrote {arguments.out}")
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"margin_runs: {error}", file=sys.stderr)
        sys.exit(1)
