"""Wiring capacitance of an extracted cell, kept beside its sizing and added to schematic netlists."""

import json
import re
from pathlib import Path

from lowrad import netlist, spice

CAPACITOR = re.compile(r"^C(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


class WiringError(ValueError):
    pass


def farads(text, where):
    match = re.fullmatch(r"([-+0-9.eE]+)([fapn]?)f?", text, re.IGNORECASE)
    try:
        value = float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)
    except (AttributeError, ValueError):
        raise WiringError(f"{where}: cannot read capacitance {text!r}") from None
    if not value > 0:
        raise WiringError(f"{where}: capacitance {text} is not positive")
    return value


def storage_nodes(cell_name):
    """Inner nets of the kit-neutral netlist that touch a diffusion."""
    return sorted(netlist.read_cell(netlist.ROOT / "cells" / f"{cell_name}.spice").storage_nodes())


def extract(path, cell_name):
    """Capacitors of an extracted subcircuit that touch a storage node, as [a, b, farads]."""
    path = Path(path)
    try:
        subckt = spice.read_subckt(path, cell_name)
    except spice.SpiceError as error:
        raise WiringError(str(error)) from None
    nodes = set(storage_nodes(cell_name))
    found = []
    for number, line in enumerate(subckt.body, 1):
        if not line.startswith(("C", "c")):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise WiringError(f"{path}: {cell_name} line {number}: cannot read capacitor: {line}")
        _, first, second, value = match.groups()
        if first in nodes or second in nodes:
            found.append([first, second, farads(value, f"{path}: {cell_name} line {number}")])
    missing = sorted(node for node in nodes
                     if not any(node in (first, second) for first, second, _ in found))
    if missing:
        raise WiringError(f"{path}: no wiring capacitance on {', '.join(missing)} of {cell_name}")
    return found


def write_record(out, cell_name, kit_name, source, capacitors, run):
    head = {
        "cell": cell_name,
        "kit": kit_name,
        "generated": f"by lowrad wiring from {source} ({run}); do not edit",
    }
    lines = [f"  {json.dumps(key)}: {json.dumps(value)}," for key, value in head.items()]
    entries = [f"    {json.dumps(entry)}" for entry in capacitors]
    text = "\n".join(["{"] + lines + ['  "capacitors": ['] + [",\n".join(entries)] + ["  ]", "}"])
    Path(out).write_text(text + "\n")


def read_record(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"wiring record not found: {path} (make it with lowrad wiring)")
    try:
        record = json.loads(path.read_text())
        capacitors = record["capacitors"]
        if record["cell"] != cell_name:
            raise WiringError(f"{path}: wiring of {record['cell']!r}, not {cell_name}")
        for first, second, value in capacitors:
            if not (isinstance(first, str) and isinstance(second, str)
                    and netlist.is_size(value)):
                raise TypeError(f"bad entry {[first, second, value]}")
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        if isinstance(error, WiringError):
            raise
        raise WiringError(f"{path}: not a wiring record ({error})") from None
    return capacitors


def record_path(kit_name, cell_name):
    return netlist.ROOT / "sizing" / kit_name / f"{cell_name}.wiring.json"


def add(text, cell_name, capacitors, source):
    """A rendered netlist with the wiring capacitors inside its subcircuit."""
    lines = text.rstrip("\n").splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell_name.lower()]]
    if len(starts) != 1:
        raise WiringError(f"{cell_name}: expected one .subckt {cell_name} in the rendered netlist")
    ends = [index for index in range(starts[0] + 1, len(lines))
            if lines[index].strip().lower().startswith(".ends")]
    if not ends:
        raise WiringError(f"{cell_name}: no .ends after .subckt {cell_name} in the rendered netlist")
    nets = set(lines[starts[0]].split()[2:])
    for line in lines[starts[0] + 1:ends[0]]:
        words = line.split()
        if words and words[0][:1] in "XxMm":
            nets.update(words[1:5])
    added = [f"* wiring capacitance of the last extraction, from {source}"]
    for index, (first, second, value) in enumerate(capacitors):
        for net in (first, second):
            if net not in nets:
                raise WiringError(f"{cell_name}: wiring names net {net}, which the netlist lacks")
        added.append(f"Cwire{index} {first} {second} {value:.5g}")
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"
