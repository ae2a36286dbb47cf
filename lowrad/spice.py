"""Reading cell subcircuits out of SPICE netlists, schematic or extracted."""

import re
from dataclasses import dataclass
from pathlib import Path


class SpiceError(ValueError):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    parameters: list
    body: list
    path: Path

    def nets(self):
        """Every net that an element line of the body names."""
        found = set()
        for line in self.body:
            words = words_of(line)
            if words and words[0][0].isalpha():
                found.update(word.lower() for word in words[1:] if "=" not in word)
        return found

    def text(self, name=None, ports=None):
        """The subcircuit again, renamed and with other ports if given."""
        name = name or self.name
        header = " ".join([name] + list(ports or self.ports) + self.parameters)
        return "\n".join([f".subckt {header}"] + self.body + [f".ends {name}"])


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def words_of(line):
    line = re.split(r"\s[;$]", line, maxsplit=1)[0]
    return line.split()


def read_subckt(path, cell):
    """The subcircuit named cell in a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"netlist not found: {path}")
    lines = logical_lines(path.read_text(errors="replace"))

    start = None
    for index, line in enumerate(lines):
        words = words_of(line)
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            start = index
            break
    if start is None:
        raise SpiceError(f"{path}: no .subckt {cell}")

    depth, end = 0, None
    for index in range(start, len(lines)):
        words = words_of(lines[index])
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
            if depth == 0:
                end = index
                break
    if end is None:
        raise SpiceError(f"{path}: subcircuit {cell} has no .ends (truncated netlist?)")

    ports, parameters = [], []
    for word in words_of(lines[start])[2:]:
        if parameters or "=" in word or word.lower() == "params:":
            parameters.append(word)
        else:
            ports.append(word.lower())
    return Subckt(cell, ports, parameters, lines[start + 1:end], path)


def transistors(subckt, models):
    """The MOS devices of a flat subcircuit, by the kit's model names.

    models maps each kit model name to a kind (nlv or plv). Any line that
    is neither such a device, a capacitor, a resistor nor a comment fails,
    so a garbled netlist never passes as one with fewer devices.
    """
    models = {name.lower(): kind for name, kind in models.items()}
    found = []
    for line in subckt.body:
        words = words_of(line)
        if not words or words[0].startswith("*"):
            continue
        letter = words[0][0].lower()
        if letter in "cr":
            if len(words) < 4:
                raise SpiceError(f"{subckt.path}: cannot read line in {subckt.name}: {line}")
            continue
        if letter in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) == 5 and nodes[4].lower() in models:
                drain, gate, source, body = (node.lower() for node in nodes[:4])
                found.append(Transistor(words[0], drain, gate, source, body,
                                        models[nodes[4].lower()]))
                continue
        raise SpiceError(f"{subckt.path}: cannot read line in {subckt.name}: {line}")
    if not found:
        raise SpiceError(f"{subckt.path}: subcircuit {subckt.name} has no transistors")
    return found


def diffusions(devices, ports):
    """Inner nets that touch a drain or source, with the diffusion kinds on each."""
    kinds = {}
    for device in devices:
        kind = "n+" if device.model == "nlv" else "p+"
        for net in (device.drain, device.source):
            if net not in ports:
                kinds.setdefault(net, set()).add(kind)
    return {net: sorted(found) for net, found in sorted(kinds.items())}
