"""CPU time of each bench run of a sign-off run"""

import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s\s*=\s*([0-9.]+)\s*$", re.M)


class ReportError(RuntimeError):
    """A bench run whose log gives no CPU time."""


def runs(folder):
    """CPU seconds of every bench run below folder, keyed by the log's folder relative to it."""
    folder = Path(folder)
    logs = sorted(folder.rglob("command.log"))
    if not logs:
        raise ReportError(f"no bench log below {folder}")
    found = {}
    for log in logs:
        values = CPU.findall(log.read_text(errors="replace"))
        if not values:
            raise ReportError(f"{log} prints no cpu_s")
        found[str(log.parent.relative_to(folder))] = float(values[-1])
    return found


def table(found):
    """Lines of a plain table, one run a line, with the total last."""
    width = max(len(name) for name in found)
    lines = [f"{name:<{width}}  {seconds:8.0f}" for name, seconds in sorted(found.items())]
    lines.append(f"{'total':<{width}}  {sum(found.values()):8.0f}")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m slotune.cpu_report SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    try:
        lines = table(runs(argv[1]))
    except ReportError as error:
        print(f"cpu report: {error}", file=sys.stderr)
        return 1
    print("\n".join(["CPU seconds by bench run", *lines]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
