"""Tile floors from the rule tables of each kit's layout document, against the drawn tiles."""

import csv
import math
import re
from pathlib import Path

from lowrad import kits, netlist

DOCS = {"sky130": netlist.ROOT / "doc" / "layout.rst",
        "sg13g2": netlist.ROOT / "doc" / "layout_sg13g2.rst"}
DOC = DOCS["sky130"]
CELLS = {"sky130": ("ratf2", "sram6t", "ratf1", "dice"), "sg13g2": ("ratf2", "sram6t")}
COLUMNS = ("Dimension", "Rule", "Used for", "Value (um)", "Count")
RULE_COLUMNS = ("Rule", "Meaning", "Value (um)")
# a contact centred on the 5 nm grid
GRID = 0.005


class FloorError(Exception):
    pass


def read_tables(path=DOC):
    """Every csv-table of an rst file, by its title, as lists of row dicts."""
    path = Path(path)
    if not path.is_file():
        raise FloorError(f"floor document not found: {path}")
    lines = path.read_text().splitlines()
    tables = {}
    index = 0
    while index < len(lines):
        match = re.match(r"\.\. csv-table:: (.+)$", lines[index])
        index += 1
        if not match:
            continue
        title = match.group(1).strip()
        header = None
        rows = []
        while index < len(lines) and (lines[index].startswith("   ") or not lines[index].strip()):
            text = lines[index].strip()
            index += 1
            if not text:
                if rows:
                    break
                continue
            if text.startswith(":header:"):
                header = next(csv.reader([text[len(":header:"):].strip()], skipinitialspace=True))
            elif text.startswith(":"):
                continue
            else:
                rows.append(next(csv.reader([text], skipinitialspace=True)))
        if header is None:
            raise FloorError(f"{path}: table {title} has no :header:")
        for row in rows:
            if len(row) != len(header):
                raise FloorError(f"{path}: table {title}: row {row} has {len(row)} fields, "
                                 f"the header {len(header)}")
        if title in tables:
            raise FloorError(f"{path}: two tables named {title}")
        tables[title] = [dict(zip(header, row)) for row in rows]
    return tables


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FloorError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FloorError(f"{where}: {text!r} is not finite")
    return value


def rule_values(tables):
    if "Rules" not in tables:
        raise FloorError("no table named Rules")
    values = {}
    for row in tables["Rules"]:
        if tuple(row) != RULE_COLUMNS:
            raise FloorError(f"Rules: columns must be {RULE_COLUMNS}")
        value = number(row["Value (um)"], f"Rules {row['Rule']}")
        if value <= 0:
            raise FloorError(f"Rules {row['Rule']}: value must be positive")
        values[row["Rule"]] = value
    return values


def floor(tables, cell, sizes):
    """Width and height of a cell's floor, in um, checked against the rule
    table and the sizing file."""
    title = f"{cell} floor"
    if title not in tables:
        raise FloorError(f"no table named {title}")
    rules = rule_values(tables)
    sums = {"width": 0.0, "height": 0.0}
    for row in tables[title]:
        if tuple(row) != COLUMNS:
            raise FloorError(f"{title}: columns must be {COLUMNS}")
        where = f"{title}, {row['Rule']} ({row['Used for']})"
        dimension = row["Dimension"]
        if dimension not in sums:
            raise FloorError(f"{where}: dimension must be width or height, not {dimension!r}")
        value = number(row["Value (um)"], where)
        count = number(row["Count"], where)
        if count <= 0:
            raise FloorError(f"{where}: count must be positive")
        name = row["Rule"]
        if name.startswith("size "):
            key = name[len("size "):]
            if key not in sizes:
                raise FloorError(f"{where}: the sizing file has no {key}")
            expected = float(sizes[key])
        elif name == "grid":
            expected = GRID
        elif name in rules:
            expected = rules[name]
        else:
            raise FloorError(f"{where}: {name} is not in the Rules table")
        if abs(value - expected) > 1e-9:
            raise FloorError(f"{where}: value {value} but {name} is {expected}")
        sums[dimension] += value * count
    if sums["width"] <= 0 or sums["height"] <= 0:
        raise FloorError(f"{title}: width and height both need rows")
    return round(sums["width"], 6), round(sums["height"], 6)


def excess(drawn_area, floor_area):
    """How far the drawn tie-free area exceeds the floor, as a fraction. A
    tile drawn under its floor breaks a rule or the table, so it fails."""
    for value in (drawn_area, floor_area):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise FloorError(f"areas must be finite and positive: {drawn_area}, {floor_area}")
    if drawn_area < floor_area * (1 - 1e-9):
        raise FloorError(f"drawn area {drawn_area} is under its floor {floor_area}")
    return max(0.0, drawn_area / floor_area - 1)


def equal_terms(excess_reference, excess_cell):
    """The reference may not be drawn looser than the cell it is compared with."""
    return excess_reference <= excess_cell + 1e-12


def document(kit_name):
    """The layout document that holds a kit's floor tables."""
    kit = kits.get(kit_name)
    if kit.name not in DOCS:
        raise FloorError(f"no layout document for kit {kit.name}")
    return DOCS[kit.name]


def report(kit_name="sky130", cells=None, doc=None):
    """Floor, drawn size and excess of each cell, from the committed sizing."""
    kit = kits.get(kit_name)
    tables = read_tables(doc or document(kit.name))
    cells = cells or CELLS[kit.name]
    rows = {}
    for cell in cells:
        sizing = netlist.ROOT / "sizing" / kit.name / f"{cell}.json"
        sizes = netlist.read_sizing(sizing, netlist.read_cell(netlist.ROOT / "cells" / f"{cell}.spice"))
        shapes = netlist.geometry(kit, cell, sizing)
        width, height = floor(tables, cell, sizes)
        drawn = shapes["tie_free_width_um"] * shapes["tie_free_height_um"]
        rows[cell] = {
            "floor_width_um": width, "floor_height_um": height, "floor_um2": width * height,
            "width_um": shapes["width_um"], "height_um": shapes["height_um"],
            "area_um2": shapes["width_um"] * shapes["height_um"],
            "tie_free_width_um": shapes["tie_free_width_um"],
            "tie_free_height_um": shapes["tie_free_height_um"],
            "tie_free_um2": drawn, "excess": excess(drawn, width * height),
        }
    return rows
