"""ngspice runs for the command benches: decks, batch runs, printed values and wrdata tables."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

_ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|^undefined parameter|unable to open input file|"
                    r"too (few|many) parameters for subcircuit|could not find a valid modelname", re.I)
_VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    pass


def environment():
    """SIGNOFF_* settings that a command bench is started with; every one is required."""
    names = ["HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP"]
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SimulationError("not started by signoff: missing " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    settings = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    settings["vdd"] = float(settings["vdd"])
    settings["temp"] = float(settings["temp"])
    settings["seed"] = int(os.environ.get("SIGNOFF_SEED") or 0)
    return settings


def header(path, temp=None):
    """The corner's model header, with its temperature replaced where asked."""
    text = Path(path).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        if count != 1:
            raise SimulationError(f"{path}: expected one .temp line, found {count}")
    return text


def deck(title, header_text, netlist, body):
    """A whole deck: title, models, the cells' netlists, pa60's SPICE levels and the bench body."""
    lines = [f"* {title}", header_text.rstrip(), f".include {netlist}",
             f".include {ROOT / 'spice' / 'pa60.spice'}", body.rstrip(), ".end", ""]
    return "\n".join(lines)


def run(text, folder, name, timeout=600):
    """Run one deck in batch mode and return its log; any error line fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: no result after {timeout} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{path}: exit {done.returncode}; " + "; ".join(errors[:5]))
    return log


def run_first(texts, folder, name, timeout=600):
    """Run the decks in turn until one passes; returns its log and how many failed before it."""
    failures = []
    for text in texts:
        try:
            return run(text, folder, name, timeout), len(failures)
        except SimulationError as error:
            failures.append(str(error))
    raise SimulationError(f"{name}: every start failed; last: {failures[-1] if failures else 'no deck'}")


def values(log, names):
    """The last printed value of each name; a name that is missing or not a finite number fails."""
    found = {}
    for line in log.splitlines():
        match = _VALUE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    result = {}
    for name in names:
        text = found.get(name.lower())
        if text is None:
            raise SimulationError(f"no value printed for {name}")
        try:
            number = float(text)
        except ValueError as error:
            raise SimulationError(f"{name} = {text} is not a number") from error
        if not math.isfinite(number):
            raise SimulationError(f"{name} = {text} is not finite")
        result[name] = number
    return result


def table(path, names):
    """Columns of a wrdata file (time and value pairs), as lists by name; the time column comes once."""
    import numpy as np

    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 2 * len(names) or rows.shape[0] < 2:
        raise SimulationError(f"{path}: {rows.shape[1]} columns and {rows.shape[0]} rows for {len(names)} vectors")
    if not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path}: values that are not finite")
    columns = {"time": rows[:, 0]}
    for index, name in enumerate(names):
        columns[name] = rows[:, 2 * index + 1]
    return columns
