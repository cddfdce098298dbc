#!/usr/bin/env python3
"""Sources of the logic bench's model tables"""

import argparse
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/slotune.toml")
CORNERS = ("tt", "ss", "ff")
TABLES = {corner: Path(f"tests/cases/model_tables_{corner}.json") for corner in CORNERS}
RING_TABLES = Path("tests/cases/ring_tables.svh")
REGISTERS = Path("rtl/slotune_regs.sv")

# Decks whose runs give the tables' figures
DECKS = ("benches/model_ring.sp", "benches/model_filter.sp", "benches/model_pump.sp")


class TableSourceError(ValueError):
    """Model tables that can't be traced to the netlists and decks of this tree."""


def model_cells(root=ROOT):
    """The model bench's cells, split into those with a netlist of the project's and the kit's own."""
    config = tomllib.loads((Path(root) / CONFIG).read_text())
    benches = [bench for bench in config.get("bench", []) if bench.get("name") == "model"]
    if len(benches) != 1:
        raise TableSourceError(f"{CONFIG} has {len(benches)} benches named model, not 1")
    kit = {cell["name"] for cell in config.get("cell", []) if cell.get("schematic") == ""}
    pattern = config.get("library", {}).get("schematic")
    if not pattern or "{cell}" not in pattern:
        raise TableSourceError(f"{CONFIG} gives no schematic pattern with {{cell}} in [library]")
    own = [pattern.format(cell=cell) for cell in benches[0]["cell"] if cell not in kit]
    return sorted(own), sorted(cell for cell in benches[0]["cell"] if cell in kit)


def source_files(root=ROOT):
    """Every file of the tree that the tables' measurements read, as paths from the root."""
    netlists, _ = model_cells(root)
    return sorted(set(netlists) | set(DECKS))


def digest(root=ROOT):
    """SHA-256 over the names and contents of the source files, and the names of the kit's cells."""
    root = Path(root)
    netlists, kit = model_cells(root)
    summary = hashlib.sha256()
    for name in source_files(root):
        path = root / name
        if not path.is_file():
            raise TableSourceError(f"{name} is missing")
        summary.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    for cell in kit:
        summary.update(f"kit cell {cell}\0".encode())
    return summary.hexdigest()


def stamp(tables, root=ROOT):
    """Name the tree's sources in a tables dictionary."""
    tables["inputs"] = {"sha256": digest(root), "files": source_files(root)}
    return tables


def check(tables, root=ROOT):
    """Require tables measured from the netlists and decks of this tree."""
    inputs = tables.get("inputs")
    if not isinstance(inputs, dict) or not isinstance(inputs.get("sha256"), str):
        raise TableSourceError("the tables name no sources (inputs.sha256)")
    now = digest(root)
    if inputs["sha256"] != now:
        raise TableSourceError(f"the tables were measured from other netlists or decks (sha256 {inputs['sha256'][:12]}, "
                               f"this tree {now[:12]}); run make logic-tables from a model-bench run")
    return now


def pump_map_reset(root=ROOT):
    """GAIN's reset pump offset and slope in the controller's RTL."""
    text = (Path(root) / REGISTERS).read_text()
    found = {}
    for name in ("PUMP_OFFSET_RESET", "PUMP_SLOPE_RESET"):
        values = re.findall(rf"localparam\s+logic\s*\[3:0\]\s+{name}\s*=\s*4'd(\d+)\s*;", text)
        if len(values) != 1:
            raise TableSourceError(f"{REGISTERS} gives {name} {len(values)} times, not once")
        found[name] = int(values[0])
    return {"offset": found["PUMP_OFFSET_RESET"], "slope": found["PUMP_SLOPE_RESET"]}


def load(path):
    path = Path(path)
    if path.is_dir():
        path = path / "model_tables.json"
    if not path.is_file():
        raise TableSourceError(f"{path}: no model tables")
    try:
        tables = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableSourceError(f"{path}: not JSON ({error})") from None
    if not isinstance(tables, dict):
        raise TableSourceError(f"{path}: the tables are not a JSON object")
    return tables


def adopt(tables, run, root=ROOT):
    """The committed tables from a model-bench run's tables at one of the corners."""
    if tables.get("corner") not in CORNERS:
        raise TableSourceError(f"the run is of corner {tables.get('corner')!r}, not one of {', '.join(CORNERS)}")
    check(tables, root)
    wanted = pump_map_reset(root)
    if tables.get("pump_map") != wanted:
        raise TableSourceError(f"the run used the pump map {tables.get('pump_map')}, the controller resets to {wanted}")
    for key in ("band_hz", "fine_hz", "search", "sampler_sigma_s"):
        if key not in tables:
            raise TableSourceError(f"the run's tables have no {key}, so the model bench did not finish")
    if not run.strip():
        raise TableSourceError("name the run that made the tables")
    return {**tables, "source": run.strip()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check or regenerate the logic bench's model tables.")
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check", help="require the committed tables to name this tree's sources")
    checking.add_argument("tables", type=Path, nargs="*", default=[ROOT / TABLES[corner] for corner in CORNERS])
    adopting = commands.add_parser("adopt", help="commit the tables of a model-bench run at one corner")
    adopting.add_argument("run_folder", type=Path, help="the model bench's run folder, or its model_tables.json")
    adopting.add_argument("--run", required=True, help="the run that made the tables, as the file will name it")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "check":
            for path in arguments.tables:
                now = check(load(path))
                print(f"table sources: {path} matches this tree (sha256 {now[:12]})")
            return 0
        tables = adopt(load(arguments.run_folder), arguments.run)
    except TableSourceError as error:
        print(f"table sources: {error}", file=sys.stderr)
        return 1

    # Write the corner's tables and the ring tables made from all three
    target = TABLES[tables["corner"]]
    (ROOT / target).write_text(json.dumps(tables, indent=1, sort_keys=True) + "\n")
    print(f"table sources: wrote {target} from {arguments.run_folder} ({tables['source']})")
    done = subprocess.run([sys.executable, str(ROOT / "tests/cases/make_ring_tables.py"),
                           *(str(ROOT / TABLES[corner]) for corner in CORNERS), str(ROOT / RING_TABLES)])
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
