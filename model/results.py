"""Readers of what the model's ngspice decks write. Anything unexpected raises ResultError."""

import math
import re
from pathlib import Path

import numpy as np


class ResultError(Exception):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ResultError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ResultError(f"{where}: {text!r} is not finite")
    return value


def read_table(path, columns):
    """A wrdata table written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ResultError(f"{path}: no rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise ResultError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        rows.append([_number(field, f"{path}:{number}") for field in fields])
    data = np.array(rows)
    table = {}
    for name in columns:
        if name not in names:
            raise ResultError(f"{path}: no column {name}")
        table[name] = data[:, names.index(name)]
    return table


def read_raw(path):
    """An ASCII raw file of one real plot: names and their vectors."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ResultError(f"{path}: not an ASCII raw file") from None
    if "complex" in " ".join(line for line in lines[:start] if line.startswith("Flags:")):
        raise ResultError(f"{path}: complex plot")

    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise ResultError(f"{path}: bad variable line {line!r}")
        names.append(fields[2])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(_number(fields[-1], path))
    if points < 1 or len(numbers) != count * points:
        raise ResultError(f"{path}: {len(numbers)} values, {count * points} expected")
    data = np.array(numbers).reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}


def device_totals(vectors, prefix="onoise_"):
    """Each noise source's total, leaving out the parts listed under a total's name."""
    names = {name for name in vectors if name.startswith(prefix)} - {prefix + "spectrum"}
    totals = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter == "_"]
        if any(name[:index] in names for index in cuts):
            continue
        totals[name[len(prefix):]] = vectors[name]
    if not totals:
        raise ResultError("no device noise in the plot")
    return totals


def subcircuit_devices(netlist, subcircuit):
    """Instances of one subcircuit: name (lower case) to its model, nets and parameters."""
    path = Path(netlist)
    if not path.is_file():
        raise ResultError(f"{path}: missing")
    devices = {}
    inside = False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == subcircuit
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside and keyword.startswith("x"):
            positional = [field for field in fields[1:] if "=" not in field]
            parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            if not positional:
                raise ResultError(f"{path}: instance {fields[0]} has no model")
            devices[keyword] = (positional[-1], [net.lower() for net in positional[:-1]],
                                {key.lower(): value for key, value in parameters.items()})
    if not devices:
        raise ResultError(f"{path}: no instances in {subcircuit}")
    return devices


def spice_number(text):
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise ResultError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def check_log(path):
    """An ngspice batch log that reports an error voids the run."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: missing")
    for line in path.read_text(errors="replace").splitlines():
        lowered = line.lower()
        if (lowered.startswith("error") or "fatal" in lowered or "aborted" in lowered
                or "timestep too small" in lowered or "no such vector" in lowered
                or "could not find" in lowered):
            raise ResultError(f"{path}: {line.strip()}")
