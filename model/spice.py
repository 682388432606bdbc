import os
import re
import subprocess
from pathlib import Path

import numpy as np

FAULTS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|Unable to open|no such vector|singular matrix")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(Exception):
    pass


def inputs():
    """The corner's header and the cells' netlist that signoff hands to a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run the model through signoff") from None


def corner(name):
    """A number that signoff sets for the corner, such as VDD, TEMP or VREFP."""
    try:
        return float(os.environ[f"SIGNOFF_{name}"])
    except (KeyError, ValueError):
        raise SimulationError(f"SIGNOFF_{name} is not set to a number") from None


def run(folder, name, text):
    """Write the deck, run ngspice in batch mode in the folder and return its log, or fail on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice stopped with exit code {done.returncode}; see {log}")
    if fault := FAULTS.search(text):
        raise SimulationError(f"ngspice reported '{fault[0].strip()}'; see {log}")
    return text


def values(log, names):
    """The last value printed as 'name = number' for each name; every name must be there."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log)
        if not matches:
            raise SimulationError(f"ngspice printed no value of {name}")
        value = float(matches[-1])
        if not np.isfinite(value):
            raise SimulationError(f"{name} is {value}")
        found[name] = value
    return found


def table(path, columns):
    """The first column and the named columns of an ngspice wrdata file, which repeats the scale before each vector."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"{path} is missing or empty")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}:{number} is not a row of numbers: {line[:80]!r}") from None
        if len(row) != 2 * len(columns):
            raise SimulationError(f"{path}:{number} has {len(row)} numbers, not {2 * len(columns)}")
        rows.append(row)
    data = np.array(rows)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} has fewer than two rows or a value that is not finite")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}
