"""Kit-neutral cell netlists and their rendering for one kit."""

import json
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from lowrad import kits, spice

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ("vdd", "vss")


class NetlistError(ValueError):
    pass


@dataclass
class Device(spice.Transistor):
    width: str
    length: str

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.body)


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    path: Path

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise NetlistError(f"{self.name}: no device {name}")

    def storage_nodes(self):
        """Inner nets that touch a diffusion, with the diffusion kinds on each."""
        return spice.diffusions(self.devices, self.ports)

    @property
    def refreshed(self):
        """The cell has the refresh lines rl and rlb."""
        return "rl" in self.ports and "rlb" in self.ports

    def data_nodes(self):
        """The nodes that the word line connects to bl (stored value) and to blb (its complement)."""
        found = {"bl": [], "blb": []}
        for device in self.devices:
            if device.gate != "wl":
                continue
            for line, node in ((device.drain, device.source), (device.source, device.drain)):
                if line in found and node not in self.ports:
                    found[line].append(node)
        if not found["bl"] or not found["blb"]:
            raise NetlistError(f"{self.path}: {self.name} has no access device from wl to "
                               f"{'bl' if not found['bl'] else 'blb'}")
        return sorted(found["bl"]), sorted(found["blb"])


DEVICE = re.compile(
    r"^M(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(nlv|plv)\s+"
    r"w=\{(\w+)\}\s+l=\{(\w+)\}\s*$", re.IGNORECASE)


def read_cell(path):
    """Parse a kit-neutral netlist: one .subckt of nlv/plv devices."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    name, ports, devices, ended = None, None, [], False
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"{path}:{number}: second .subckt")
            if len(words) < 3:
                raise NetlistError(f"{path}:{number}: .subckt without ports")
            name, ports = words[1], words[2:]
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(f"{path}:{number}: .ends before .subckt")
            ended = True
        elif line[0] in "Mm":
            match = DEVICE.match(line)
            if not match or name is None or ended:
                raise NetlistError(f"{path}:{number}: cannot read device line: {raw}")
            devices.append(Device(*match.groups()))
        else:
            raise NetlistError(f"{path}:{number}: unexpected line: {raw}")
    if name is None or not ended:
        raise NetlistError(f"{path}: no complete .subckt ... .ends")
    if not devices:
        raise NetlistError(f"{path}: no devices")
    names = [d.name for d in devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{path}: repeated device names")
    for supply in SUPPLIES:
        if supply not in ports:
            raise NetlistError(f"{path}: port {supply} missing")
    return Cell(name, ports, devices, path)


def cell_named(name):
    """The kit-neutral netlist of a cell, by name."""
    path = ROOT / "cells" / f"{name}.spice"
    if not path.is_file():
        known = ", ".join(sorted(p.stem for p in (ROOT / "cells").glob("*.spice")))
        raise NetlistError(f"no cell {name!r}: cells/{name}.spice not found (cells are {known})")
    return read_cell(path)


def read_sizing(path, cell):
    """Role sizes of a sizing file, keyed by the netlist's size parameters."""
    data = sizing_data(path)
    sizes = data["sizes"]
    if data.get("cell") != cell.name:
        raise NetlistError(f"{path}: sizes for {data.get('cell')!r}, not {cell.name}")
    for device in cell.devices:
        for parameter in (device.width, device.length):
            if not is_size(sizes.get(parameter)):
                raise NetlistError(f"{path}: size {parameter} missing or not a positive number")
    return sizes


def read_overrides(path, cell):
    """Devices sized apart from their role, as {"spa": {"w": 0.64}}."""
    data = sizing_data(path)
    overrides = data.get("devices", {})
    if not isinstance(overrides, dict):
        raise NetlistError(f'{path}: "devices" is not an object')
    names = [device.name for device in cell.devices]
    for name, entry in overrides.items():
        if name not in names:
            hint = " (names go without the leading M)" if name[:1] in "Mm" and name[1:] in names else ""
            raise NetlistError(f"{path}: devices.{name}: {cell.name} has no device {name}{hint}; "
                               f"devices are {', '.join(names)}")
        if not isinstance(entry, dict) or not entry:
            raise NetlistError(f"{path}: devices.{name} is not an object with w or l")
        for key, value in entry.items():
            if key not in ("w", "l"):
                raise NetlistError(f"{path}: devices.{name}: unknown key {key!r} (only w and l, in um)")
            if not is_size(value):
                raise NetlistError(f"{path}: devices.{name}.{key} is {value!r}, not a positive number")
    return overrides


def sizing_data(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"sizing file not found: {path}")
    try:
        data = json.loads(path.read_text())
        if not isinstance(data["sizes"], dict):
            raise TypeError('"sizes" is not an object')
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise NetlistError(f"{path}: not a sizing file ({error})") from None
    return data


def is_size(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) \
        and math.isfinite(value) and value > 0


def device_sizes(cell, sizes, overrides=None):
    """Width and length of every device, in um, after the overrides."""
    found = {}
    for device in cell.devices:
        own = (overrides or {}).get(device.name, {})
        found[device.name] = (own.get("w", sizes[device.width]), own.get("l", sizes[device.length]))
    return found


def check_sizes(cell, sizes, kit, overrides=None):
    for name, (width, length) in device_sizes(cell, sizes, overrides).items():
        if width < kit.min_width_um - 1e-9:
            raise NetlistError(
                f"{cell.name}.{name}: width {width} um is below the least "
                f"width with a {kit.name} model ({kit.min_width_um} um)")
        if length < kit.min_length_um - 1e-9:
            raise NetlistError(
                f"{cell.name}.{name}: length {length} um is below the "
                f"{kit.name} minimum ({kit.min_length_um} um)")


def layout_generator(kit, cell_name):
    return ROOT / "layout" / kit.name / f"{cell_name}.{kit.layout}"


def layout_python():
    """The Python with klayout.db that runs the KLayout generators."""
    chosen = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    if not Path(chosen).is_file():
        raise NetlistError(f"no Python for the KLayout generators: {chosen} (set $PYTHON_EXE)")
    return chosen


def generator_command(kit, generator):
    if kit.layout == "tcl":
        return ["tclsh", str(generator)]
    return [layout_python(), str(generator)]


def geometry(kit, cell_name, sizing_path):
    """Junctions and tile size as the layout generator draws them."""
    generator = layout_generator(kit, cell_name)
    if not generator.is_file():
        raise NetlistError(f"layout generator not found: {generator}")
    result = subprocess.run(
        generator_command(kit, generator) + ["--geometry", str(sizing_path)],
        capture_output=True, text=True, timeout=60, cwd=ROOT)
    if result.returncode != 0:
        raise NetlistError(f"{generator} --geometry failed: {result.stderr.strip()}")
    try:
        data = json.loads(result.stdout)
        data["devices"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise NetlistError(f"{generator} --geometry printed no geometry ({error})") from None
    return data


def junctions(cell, shapes):
    found = {}
    for device in cell.devices:
        entry = shapes["devices"].get(device.name)
        if entry is None:
            raise NetlistError(f"layout of {cell.name} has no device {device.name}")
        values = {}
        for key in ("ad", "as", "pd", "ps"):
            value = entry.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise NetlistError(f"layout of {cell.name}: {device.name}.{key} is {value!r}")
            values[key] = value
        found[device.name] = values
    return found


def render(cell, sizes, kit, shapes, sources, overrides=None):
    """Text of the kit netlist."""
    check_sizes(cell, sizes, kit, overrides)
    junction = junctions(cell, shapes)
    drawn = device_sizes(cell, sizes, overrides)
    area_unit = "p" if kit.unit == "m" else ""
    length_unit = "u" if kit.unit == "m" else ""
    lines = [
        f"* {cell.name} for {kit.name}, generated by lowrad netlist from {', '.join(sources)}",
        f".subckt {cell.name} {' '.join(cell.ports)}",
    ]
    for device in cell.devices:
        values = junction[device.name]
        width, length = drawn[device.name]
        lines.append(
            f"{kit.prefix}{device.name} {' '.join(device.terminals)} {kit.devices[device.model]}"
            f" w={kit.size(width)} l={kit.size(length)}"
            f" ad={values['ad']:.4f}{area_unit} as={values['as']:.4f}{area_unit}"
            f" pd={values['pd']:.4f}{length_unit} ps={values['ps']:.4f}{length_unit}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def render_cell(kit_name, cell_name, sizing_path=None):
    kit = kits.get(kit_name)
    source = ROOT / "cells" / f"{cell_name}.spice"
    sizing_path = Path(sizing_path or ROOT / "sizing" / kit.name / f"{cell_name}.json")
    cell = read_cell(source)
    sizes = read_sizing(sizing_path, cell)
    overrides = read_overrides(sizing_path, cell)
    check_sizes(cell, sizes, kit, overrides)
    shapes = geometry(kit, cell_name, sizing_path)
    sources = [relative(source), relative(sizing_path), relative(layout_generator(kit, cell_name))]
    return render(cell, sizes, kit, shapes, sources, overrides)


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)
