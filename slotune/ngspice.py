"""ngspice runs for the command benches"""

import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|Timestep too small|doAnalyses: .*|"
                   r"no such command|is not a valid .* line|^Undefined parameter|Unable to open|"
                   r"Too (few|many) parameters for subcircuit|unknown subckt|Could not find|cannot open file", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!", re.I | re.M)
PAUSED = re.compile(r"condition met: stop", re.I)
VALUE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)", re.M)
LIMITS = "signoff/slotune.limits.toml"

# Niceness of the simulations. A sign-off run starts every bench run at once. The closed-loop runs are the longest
# single-threaded work and run at normal priority, with a weight of 1024. Every other run is at LOW_PRIORITY (a
# weight of 110), but the fine bench's seeds, the one large body of runs that don't wait for one another, are at
# BULK_PRIORITY (a weight of 15): they take the cores that all the others leave, so that benches whose runs follow
# one another are not stretched among them.
LOW_PRIORITY = 10
BULK_PRIORITY = 19


class SimulationError(RuntimeError):
    """An ngspice run whose results can't be used."""


def setting(name, default):
    """A number from the environment variable name, or the default when it is unset."""
    text = os.environ.get(name, default)
    try:
        return float(text)
    except ValueError:
        raise SimulationError(f"{name} is not a number: {text!r}") from None


def wire_load_ff():
    """Wire capacitance on every net in fF: 0.15, or the run's parameter cwire_ff, which signoff hands over as
    SIGNOFF_CWIRE_FF (signoff sim ... --at cwire_ff=0.3 for the margin run). The parameter is not called cwire,
    because signoff also writes it into the corner's header as a .param without a unit, which ngspice reads in
    farads."""
    value = setting("SIGNOFF_CWIRE_FF", "0.15")
    if not 0 < value < 10:
        raise SimulationError(f"SIGNOFF_CWIRE_FF must lie between 0 and 10 fF, not {value}")
    return value


def wire_load():
    """Wire capacitance on every net, as a deck's value."""
    return f"{wire_load_ff():g}f"


class Corner:
    """The corner that signoff hands a command bench."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset "
                                  "(use 'signoff sim signoff/slotune.toml BENCH --corner tt')")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.rscale = float(os.environ.get("SIGNOFF_RSCALE", "1"))
        self.cscale = float(os.environ.get("SIGNOFF_CSCALE", "1"))
        self.root = Path.cwd()

    def crossed(self):
        """True when the run's supply, temperature or passives are not its corner's own in the locked limits, as
        in a crossing run (signoff sim ... --at temp=-40)."""
        path = self.root / LIMITS
        if not path.is_file():
            raise SimulationError(f"no {path} to read the corner {self.name} from")
        entry = next((entry for entry in tomllib.loads(path.read_text()).get("corner", [])
                      if entry.get("name") == self.name), None)
        if entry is None:
            raise SimulationError(f"{path} has no corner {self.name}")
        params = entry.get("params", {})
        own = (entry["vdd"], entry["temp"], params.get("rscale", 1.0), params.get("cscale", 1.0))
        return any(abs(value - nominal) > 1e-9 for value, nominal in
                   zip((self.vdd, self.temp, self.rscale, self.cscale), own))

    def pick(self, table, safest):
        """The corner's own entry of a table keyed by corner, or safest of every entry in a crossing run (max
        for a wait, min for a time step)."""
        if self.name not in table:
            raise SimulationError(f"no entry for corner {self.name} in {sorted(table)}")
        return safest(table.values()) if self.crossed() else table[self.name]

    def preamble(self, cwire=None):
        """The lines that every deck of this corner starts with, after its title."""
        return "\n".join([
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f".param cwire={cwire or wire_load()}",
        ])


def fill(template, values):
    """Replace every {NAME} placeholder of a deck; ngspice's own {expressions} are lower case and stay."""
    names = set(re.findall(r"\{([A-Z][A-Z0-9_]*)\}", template))
    missing, unused = names - set(values), set(values) - names
    if missing or unused:
        raise ValueError(f"placeholders without a value: {sorted(missing)}, values without a placeholder: {sorted(unused)}")
    return re.sub(r"\{([A-Z][A-Z0-9_]*)\}", lambda match: str(values[match[1]]), template)


def run(deck, folder, name, niceness=LOW_PRIORITY, pauses=0):
    """Run one deck in batch mode, and return its log with every printed value checked. There is no
    wall-clock limit here: each run is bounded by its own length and step, and signoff bounds the bench.
    Every run has a lower scheduling priority unless it is given niceness 0, as the closed-loop runs are,
    since they are the longest single-threaded work of a sign-off run. A deck that pauses its run with
    'stop when' must pause exactly as often as it plans; ngspice reports each pause on the line after the
    condition, and that line alone is not read as an error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(deck)
    print(f"{name}: ngspice started", file=sys.stderr, flush=True)
    begun = time.process_time(), time.time()
    command = ["ngspice", "-b", deck_path.name]
    if niceness:
        command = ["nice", "-n", str(niceness)] + command
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    log_path.write_text(log)
    usage = os.times()
    cpu = usage.children_user + usage.children_system
    print(f"{name}: ngspice finished in {time.time() - begun[1]:.0f} s ({cpu:.0f} s of CPU so far)", file=sys.stderr, flush=True)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {log_path}")
    return check_log(log, name, log_path, pauses)


def log_errors(lines):
    """The error lines of a log. ngspice reports each pause on the line after its condition, and that line alone
    is not read as an error."""
    paused = [index for index, line in enumerate(lines) if PAUSED.search(line)]
    reports = {next((k for k in range(index + 1, len(lines)) if lines[k].strip()), None) for index in paused}
    return [line.strip() for index, line in enumerate(lines) if ERROR.search(line) and not FAILED_MEASURE.match(line)
            and "measure" not in line.lower() and index not in reports]


def check_log(log, name, log_path, pauses=0):
    """A run's log, after checking its pauses, errors and measures."""
    lines = log.split("\n")
    paused = [index for index, line in enumerate(lines) if PAUSED.search(line)]
    if len(paused) != pauses:
        raise SimulationError(f"{name}: the run paused {len(paused)} times, not {pauses}; see {log_path}")
    errors = log_errors(lines)
    if errors:
        raise SimulationError(f"{name}: {errors[0]}; see {log_path}")
    failed = FAILED_MEASURE.findall(log)
    if failed:
        raise SimulationError(f"{name}: the measure {', '.join(failed)} found nothing; see {log_path}")
    return log


class Session:
    """One ngspice run in pipe mode, which the bench drives at the run's pauses. The deck's control block
    pauses the run and ends with 'echo SYNC'. Each call sends commands followed by 'echo SYNC' and returns what
    ngspice printed up to it. close() quits and checks the whole log as run() does."""

    def __init__(self, deck, folder, name, niceness=0):
        self.folder, self.name = Path(folder), name
        self.folder.mkdir(parents=True, exist_ok=True)
        deck_path, self.log_path = self.folder / f"{name}.sp", self.folder / f"{name}.log"
        deck_path.write_text(deck)
        print(f"{name}: ngspice started", file=sys.stderr, flush=True)
        self.begun = time.time()
        command = ["ngspice", "-p", deck_path.name]
        if niceness:
            command = ["nice", "-n", str(niceness)] + command
        self.process = subprocess.Popen(command, cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.lines = []
        self.read()

    def read(self):
        """What ngspice prints up to its next SYNC line. An error that ngspice reports on the way ends the run."""
        found = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.abort()
                raise SimulationError(f"{self.name}: ngspice ended with {self.process.returncode} before it "
                                      f"answered; see {self.log_path}")
            line = line.rstrip("\n")
            self.lines.append(line)
            if line.strip() == "SYNC":
                break
            found.append(line)
        errors = log_errors(found)
        if errors:
            self.abort()
            raise SimulationError(f"{self.name}: {errors[0]}; see {self.log_path}")
        return "\n".join(found)

    def abort(self):
        """End the run where it is, and write its log."""
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        self.log_path.write_text("\n".join(self.lines))

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is not None:
            self.abort()
        return False

    def text(self):
        """What ngspice has printed so far."""
        return "\n".join(self.lines)

    def send(self, *commands):
        """Run commands, and return what they printed."""
        self.process.stdin.write("\n".join([*commands, "echo SYNC"]) + "\n")
        self.process.stdin.flush()
        return self.read()

    def close(self, pauses):
        """Quit, and return the whole log after checking it."""
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        rest, _ = self.process.communicate()
        self.lines += rest.split("\n")
        log = "\n".join(self.lines)
        self.log_path.write_text(log)
        usage = os.times()
        print(f"{self.name}: ngspice finished in {time.time() - self.begun:.0f} s "
              f"({usage.children_user + usage.children_system:.0f} s of CPU so far)", file=sys.stderr, flush=True)
        if self.process.returncode != 0:
            raise SimulationError(f"{self.name}: ngspice exited with {self.process.returncode}; see {self.log_path}")
        return check_log(log, self.name, self.log_path, pauses)


def values(log):
    """Every 'name = number' that a deck printed, the last one of each name."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def cpu_seconds():
    """CPU time of the simulations run so far by this process."""
    usage = os.times()
    return usage.children_user + usage.children_system
