"""Transistor mismatch"""

import re

import numpy as np

from slotune.ngspice import SimulationError

SIGMA_V = 0.015
VARIED = ("ring", "fine_decoder")


def logical_lines(text):
    """Lines of a netlist with continuation lines joined."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(lines):
    """Body lines of every subcircuit, keyed by lower-case name, with its header line."""
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise SimulationError(f"subcircuit {words[1]} starts inside {name}")
            name = words[1].lower()
            found[name] = (line, [])
        elif keyword == ".ends":
            if name is None:
                raise SimulationError("an .ends outside any subcircuit")
            name = None
        elif name is not None:
            found[name][1].append(line)
    if name is not None:
        raise SimulationError(f"subcircuit {name} has no .ends")
    return found


def instance_cell(words):
    """Index of the subcircuit name in the words of an X line, before its parameters and comment."""
    end = next((i for i, word in enumerate(words) if word.startswith("$") or word.startswith(";")), len(words))
    names = [i for i in range(1, end) if "=" not in words[i]]
    if len(names) < 2:
        raise SimulationError(f"instance line without a subcircuit: {' '.join(words)}")
    return names[-1]


def vary(text, seed, roots=VARIED, sigma=SIGMA_V):
    """The netlist with every transistor below the roots given its own threshold offset, drawn from a
    normal distribution for this seed. Each instance below a root gets its own copy of its subcircuit
    with literal offsets, so every draw stands in the text and repeats with its seed."""
    lines = logical_lines(text)
    cells = subcircuits(lines)
    missing = [root for root in roots if root not in cells]
    if missing:
        raise SimulationError(f"the netlist has no {', '.join(missing)} to give mismatch")
    random = np.random.default_rng(seed)
    memo = {}

    def varies(name):
        if name not in cells:
            return False
        if name not in memo:
            memo[name] = False
            for line in cells[name][1]:
                words = line.split()
                if words and words[0][0] in "nN":
                    memo[name] = True
                elif words and words[0][0] in "xX":
                    memo[name] = memo[name] or varies(words[instance_cell(words)].lower())
        return memo[name]

    copies = []

    def rewrite(body, path):
        result = []
        for line in body:
            words = line.split()
            if words and words[0][0] in "nN":
                code, _, comment = line.partition(" $")
                result.append(f"{code.rstrip()} delvtrand={random.normal(0, sigma):.6g}"
                              + (f" ${comment}" if comment else ""))
            elif words and words[0][0] in "xX" and varies(words[instance_cell(words)].lower()):
                index = instance_cell(words)
                child = words[index].lower()
                name = f"{child}__{path}{words[0].lower()}"
                header = cells[child][0].split()
                header[1] = name
                copies.append((" ".join(header), rewrite(cells[child][1], f"{path}{words[0].lower()}__")))
                words[index] = name
                result.append(" ".join(words))
            else:
                result.append(line)
        return result

    # Rewrite each root in place, and append the copies below it
    output, name = [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1].lower() in roots:
            name = words[1].lower()
            output.append(line)
            output += rewrite(cells[name][1], "")
        elif name is not None:
            if keyword == ".ends":
                output.append(line)
                name = None
        else:
            output.append(line)
    for header, body in copies:
        output += [header, *body, ".ends"]
    return "\n".join(output) + "\n"


def offsets(text):
    """Threshold offset of every transistor in a varied netlist, keyed by subcircuit and device."""
    found = {}
    for name, (_, body) in subcircuits(logical_lines(text)).items():
        for line in body:
            match = re.search(r"\bdelvtrand=(\S+)", line)
            if match:
                found[name, line.split()[0].lower()] = float(match.group(1))
    return found
