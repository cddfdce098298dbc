"""CPU time and critical path of a sign-off run"""

import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s\s*=\s*([0-9.]+)\s*$", re.M)

# signoff writes a run's command beside its log as the run starts, and the log last as it ends
COMMAND = "command.log.cmd"


class ReportError(RuntimeError):
    """A bench run whose log gives no CPU time or no start."""


def logs(folder):
    """Every bench log below folder, keyed by its folder relative to it."""
    folder = Path(folder)
    found = sorted(folder.rglob("command.log"))
    if not found:
        raise ReportError(f"no bench log below {folder}")
    return {str(log.parent.relative_to(folder)): log for log in found}


def runs(folder):
    """CPU seconds of every bench run below folder, keyed by the log's folder relative to it."""
    found = {}
    for name, log in logs(folder).items():
        values = CPU.findall(log.read_text(errors="replace"))
        if not values:
            raise ReportError(f"{log} prints no cpu_s")
        found[name] = float(values[-1])
    return found


def spans(folder):
    """Start and end of every bench run below folder, in seconds since the epoch."""
    found = {}
    for name, log in logs(folder).items():
        command = log.with_name(COMMAND)
        if not command.is_file():
            raise ReportError(f"{log} has no {COMMAND} beside it, so its start is unknown")
        start, end = command.stat().st_mtime, log.stat().st_mtime
        if end < start:
            raise ReportError(f"{log} was last written before its run started")
        found[name] = (start, end)
    return found


def is_fault(name):
    """A fault's reruns lie below faults/ in the run folder."""
    return name.split("/")[0] == "faults"


def table(found, timed=None):
    """Lines of a plain table, one run a line with its CPU and, where timed, its wall-clock, the total last."""
    width = max(len(name) for name in found)
    lines = []
    for name, seconds in sorted(found.items()):
        wall = f"  {timed[name][1] - timed[name][0]:8.0f}" if timed else ""
        lines.append(f"{name:<{width}}  {seconds:8.0f}{wall}")
    lines.append(f"{'total':<{width}}  {sum(found.values()):8.0f}")
    return lines


def phase(timed, faults):
    """First start to last end of the bench runs (faults False) or of the fault reruns (faults True), or None
    where there are none."""
    chosen = [span for name, span in timed.items() if is_fault(name) == faults]
    if not chosen:
        return None
    return max(end for _, end in chosen) - min(start for start, _ in chosen)


def critical_path(found, timed):
    """Lines on the run that bounds the bench phase, the bench phase and the fault phase."""
    benches = {name: timed[name][1] - timed[name][0] for name in timed if not is_fault(name)}
    if not benches:
        raise ReportError("no bench run outside the faults")
    longest = max(benches, key=benches.get)
    faults = phase(timed, True)
    return [f"longest bench run: {longest}, {benches[longest]:.0f} s of wall-clock, {found[longest]:.0f} s of CPU",
            f"bench phase: {phase(timed, False):.0f} s from the first bench run's start to the last one's end",
            "fault phase: no fault rerun" if faults is None else
            f"fault phase: {faults:.0f} s from the first fault rerun's start to the last one's end"]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m slotune.cpu_report SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    try:
        found, timed = runs(argv[1]), spans(argv[1])
        lines = ["CPU and wall-clock seconds by bench run", *table(found, timed), "Critical path",
                 *critical_path(found, timed)]
    except ReportError as error:
        print(f"cpu report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
