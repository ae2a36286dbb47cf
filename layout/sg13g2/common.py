# Shared drawing rules and helpers for the SG13G2 bitcell generators

import argparse
import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

# GDS layer and datatype
LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "m1": (8, 0),
    "m1_pin": (8, 2),
    "m1_text": (8, 25),
    "via1": (19, 0),
    "m2": (10, 0),
    "m2_pin": (10, 2),
    "m2_text": (10, 25),
}

# SG13G2 logic rules used by the tiles, in nm
RULE = {
    "activ_width": 150,     # Act.a
    "activ_space": 210,     # Act.b
    "sd_ext": 230,          # Act.c
    "poly_space": 180,      # Gat.b
    "endcap": 180,          # Gat.c
    "poly_activ": 70,       # Gat.d
    "cut": 160,             # Cnt.a
    "cut_activ": 70,        # Cnt.c
    "cut_poly": 70,         # Cnt.d
    "pc_activ": 140,        # Cnt.e
    "cut_gate": 110,        # Cnt.f
    "psd_cut": 90,          # Cnt.g1
    "m1_space": 180,        # M1.b
    "m1_end": 50,           # M1.c1
    "m1_area": 90000,       # M1.d, nm2
    "via": 190,             # V1.a
    "via_m1": 10,           # V1.c
    "via_m1_end": 50,       # V1.c1
    "via_m2": 5,            # M2.c
    "via_m2_end": 50,       # M2.c1
    "m2_width": 200,        # M2.a
    "m2_space": 210,        # M2.b
    "well_pdiff": 310,      # NW.c
    "well_ndiff": 310,      # NW.d
    "well_ntap": 240,       # NW.e
    "psd_pgate": 300,       # pSD.i
    "psd_ngate": 300,       # pSD.j
    "psd_pdiff": 180,       # pSD.c
    "psd_ndiff": 180,       # pSD.d
    "psd_ptap": 30,         # pSD.c1
    "psd_width": 310,       # pSD.a
    "psd_area": 250000,     # pSD.k, nm2
    "tie_run": 300,         # pSD.e and pSD.f
    "track": 160,           # M1.a
}
# rails and tracks at the least Metal1 width, the rails centred on the edges
RULE["rail_half"] = RULE["track"] // 2
CUT_REGION = 2 * RULE["cut_activ"] + RULE["cut"]
MIN_WIDTH = 150
MIN_LENGTH = 130
GRID = 5


class LayoutError(Exception):
    pass


def snap(value):
    """Down to the 5 nm grid."""
    return GRID * math.floor(value / GRID)


# Sizing file

def nm(value):
    return int(round(value * 1000))


def read_sizing(path, keys, alone=None):
    """Sizes in nm from a sizing file. alone maps each device that may be
    sized apart from its role to the role's width and length keys, and the
    result then holds w_DEVICE and l_DEVICE for each of them."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"sizing file not found: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError:
        raise LayoutError(f"{path}: not valid JSON") from None
    sizes = data.get("sizes") if isinstance(data, dict) else None
    if not isinstance(sizes, dict):
        raise LayoutError(f'{path}: no "sizes" object')
    result = {}
    for key in keys:
        if key not in sizes:
            raise LayoutError(f"{path}: size {key} missing")
        result[key] = size_nm(path, f"size {key}", sizes[key], key[0])

    alone = alone or {}
    own = data.get("devices", {})
    if not isinstance(own, dict):
        raise LayoutError(f'{path}: "devices" is not an object')
    for device, entry in own.items():
        if device not in alone:
            if not alone:
                raise LayoutError(f"{path}: devices.{device}: no device of this cell can be sized alone")
            raise LayoutError(f"{path}: devices.{device}: only {', '.join(alone)} can be sized alone")
        if not isinstance(entry, dict) or not entry:
            raise LayoutError(f"{path}: devices.{device} is not an object with w or l")
        for key, value in entry.items():
            if key not in ("w", "l"):
                raise LayoutError(f"{path}: devices.{device} has unknown key {key} (only w and l)")
            size_nm(path, f"devices.{device}.{key}", value, key)
    for device, roles in alone.items():
        for key, role in zip(("w", "l"), roles):
            value = result[role]
            if key in own.get(device, {}):
                value = size_nm(path, f"devices.{device}.{key}", own[device][key], key)
            result[f"{key}_{device}"] = value
    return result


def size_nm(path, what, value, kind):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or not 0 < value < 1e3:
        raise LayoutError(f"{path}: {what} is not a positive number")
    if abs(value * 1000 / GRID - round(value * 1000 / GRID)) > 1e-6:
        raise LayoutError(f"{path}: {what} is {value} um, off the {GRID} nm grid")
    least = MIN_WIDTH if kind == "w" else MIN_LENGTH
    if nm(value) < least:
        name = "width" if kind == "w" else "length"
        raise LayoutError(f"{path}: {what} is {value} um, under the least {name} of {least / 1000} um")
    return nm(value)


# Kit-neutral netlist, for drain and source of each device

def read_netlist(cell):
    path = ROOT / "cells" / f"{cell}.spice"
    if not path.is_file():
        raise LayoutError(f"netlist not found: {path}")
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][:1] in "Mm":
            name, drain, gate, source, _body, model = words[:6]
            devices[name[1:]] = {"drain": drain, "gate": gate, "source": source, "model": model}
    if not devices:
        raise LayoutError(f"{path}: no devices")
    return devices


# Junctions

def region(pieces, channels):
    """Area and perimeter of a union of rectangles; edges against a channel
    do not count."""
    xs = sorted({v for shape in pieces + channels for v in (shape[0], shape[2])})
    ys = sorted({v for shape in pieces + channels for v in (shape[1], shape[3])})
    state = {}
    for i in range(len(xs) - 1):
        mx = (xs[i] + xs[i + 1]) / 2
        for j in range(len(ys) - 1):
            my = (ys[j] + ys[j + 1]) / 2
            value = 0
            if any(x0 < mx < x1 and y0 < my < y1 for x0, y0, x1, y1 in channels):
                value = 2
            if any(x0 < mx < x1 and y0 < my < y1 for x0, y0, x1, y1 in pieces):
                value = 1
            state[i, j] = value
    area = 0
    perimeter = 0
    for (i, j), value in state.items():
        if value != 1:
            continue
        width = xs[i + 1] - xs[i]
        height = ys[j + 1] - ys[j]
        area += width * height
        for di, dj, length in ((-1, 0, height), (1, 0, height), (0, -1, width), (0, 1, width)):
            if state.get((i + di, j + dj), 0) == 0:
                perimeter += length
    return area, perimeter


class Tile:
    """Shapes of one tile in nm, with the junctions of its devices."""

    def __init__(self, cell):
        self.cell = cell
        self.netlist = read_netlist(cell)
        self.rects = []
        self.labels = []
        self.junction = {}
        self.gl = {}
        self.placed = {}

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS:
            raise LayoutError(f"unknown layer {layer}")
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} rectangle {x0} {y0} {x1} {y1}")
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise LayoutError(f"{layer} rectangle {x0} {y0} {x1} {y1} is off the grid")
        self.rects.append((layer, x0, y0, x1, y1))

    def label(self, text, layer, x, y, pin=None):
        """Text at x y on metal; pin gives the pin rectangle of a port."""
        self.labels.append((text, layer, x, y, pin))

    # Contacts

    def cut(self, x, y):
        half = RULE["cut"] // 2
        self.rect("cont", x - half, y - half, x + half, y + half)

    def poly_contact(self, x0, y0):
        """Poly contact with its cut at x0 y0 (lower left) and a square poly pad."""
        cut, over = RULE["cut"], RULE["cut_poly"]
        self.rect("cont", x0, y0, x0 + cut, y0 + cut)
        self.rect("poly", x0 - over, y0 - over, x0 + cut + over, y0 + cut + over)

    def track(self, width, y):
        """Horizontal Metal1 track through the whole tile, centred on y."""
        half = RULE["track"] // 2
        self.rect("m1", 0, y - half, width, y + half)

    # Rows of transistors

    def place_columns(self, rows, edge=RULE["activ_space"] // 2):
        """Gate left edges shared by rows, and each row's contact centres.
        A row is a list of ("col", K, NET, KIND) and ("gate", POS, DEVICE, W, L)
        items, alternating, with KIND "cut" for a contact and "stem" for a
        column without one whose diffusion runs out of the row to a tie."""
        longest = {}
        for row in rows:
            check_row(row)
            for item in row[1::2]:
                longest[item[1]] = max(longest.get(item[1], 0), item[4])
        first = min(longest)
        last = max(longest)
        need = {}
        start = edge
        for row in rows:
            gates = row[1::2]
            if gates[0][1] == first:
                start = max(start, edge + RULE["cut_activ"] + RULE["cut"] + side(gates[0][3]))
            for index in range(2, len(row) - 1, 2):
                left, column, right = row[index - 1], row[index], row[index + 1]
                pos = right[1]
                need[pos] = max(need.get(pos, 0), column_gap(column[3], left[3], right[3]))
        self.gl = {first: start}
        for pos in range(first + 1, last + 1):
            if pos not in need:
                raise LayoutError(f"no row has gates {pos - 1} and {pos}")
            self.gl[pos] = self.gl[pos - 1] + longest[pos - 1] + need[pos]
        width = 0
        self.row_cx = []
        for row in rows:
            centres = {}
            for index in range(0, len(row), 2):
                _, column, _, kind = row[index]
                left = row[index - 1] if index > 0 else None
                right = row[index + 1] if index + 1 < len(row) else None
                centres[column] = self.column_centre(kind, left, right)
            self.row_cx.append(centres)
            gate = row[-2]
            end = self.gl[gate[1]] + gate[4] + side(gate[3]) + RULE["cut"] + RULE["cut_activ"] + edge
            width = max(width, end)
        return width

    def column_centre(self, kind, left, right):
        half = RULE["cut"] // 2
        if left and right:
            left_edge = self.gl[left[1]] + left[4]
            right_edge = self.gl[right[1]]
            if kind == "stem":
                return snap((left_edge + right_edge) / 2)
            low = left_edge + side(left[3]) + half
            high = right_edge - side(right[3]) - half
            return snap((low + high) / 2)
        if right:
            return self.gl[right[1]] - side(right[3]) - half
        return self.gl[left[1]] + left[4] + side(left[3]) + half

    def row(self, kind, base, direction, row, centres, stems=None):
        """Draw one diffusion row and its contacts; returns each contacted
        column's contact y. Diffusion grows up or down from base, and every
        contact sits in its own diffusion square at the base. stems maps a
        stem column to the far end of its diffusion out of the row."""
        sign = 1 if direction == "up" else -1
        stems = stems or {}

        def span(height):
            return (base, base + height) if sign > 0 else (base - height, base)

        for item in row[1::2]:
            _, pos, name, width, length = item
            y0, y1 = span(width)
            self.placed[name] = {"kind": kind, "pos": pos, "x": self.gl[pos], "length": length,
                                 "y0": y0, "y1": y1, "width": width}

        contacts = {}
        for index in range(0, len(row), 2):
            _, column, net, column_kind = row[index]
            x = centres[column]
            left = row[index - 1][2] if index > 0 else None
            right = row[index + 1][2] if index + 1 < len(row) else None
            pieces = []
            channels = []
            neighbours = []
            half_region = CUT_REGION // 2
            if left and right:
                lp, rp = self.placed[left], self.placed[right]
                left_edge = lp["x"] + lp["length"]
                right_edge = rp["x"]
                left_end = right_edge - RULE["poly_activ"] if lp["width"] > rp["width"] else right_edge
                right_start = left_edge + RULE["poly_activ"] if rp["width"] > lp["width"] else left_edge
                pieces.append((left_edge, lp["y0"], left_end, lp["y1"]))
                pieces.append((right_start, rp["y0"], right_edge, rp["y1"]))
            elif right:
                rp = self.placed[right]
                pieces.append((x - half_region, rp["y0"], rp["x"], rp["y1"]))
            else:
                lp = self.placed[left]
                pieces.append((lp["x"] + lp["length"], lp["y0"], x + half_region, lp["y1"]))
            if column_kind == "cut":
                y0, y1 = span(CUT_REGION)
                pieces.append((x - half_region, y0, x + half_region, y1))
                contacts[column] = base + sign * half_region
                self.cut(x, contacts[column])
            elif column in stems:
                far = stems[column]
                half_stem = RULE["activ_width"] // 2
                pieces.append((x - half_stem, min(base, far), x + half_stem, max(base, far)))
            for name in (left, right):
                if name:
                    p = self.placed[name]
                    channels.append((p["x"], p["y0"], p["x"] + p["length"], p["y1"]))
                    neighbours.append(name)
            for piece in pieces:
                self.rect("activ", *piece)
            self.share(net, neighbours, pieces, channels)

        # channels under poly, with end caps
        for item in row[1::2]:
            p = self.placed[item[2]]
            self.rect("activ", p["x"], p["y0"], p["x"] + p["length"], p["y1"])
            self.rect("poly", p["x"], p["y0"] - RULE["endcap"], p["x"] + p["length"], p["y1"] + RULE["endcap"])
        return contacts

    def share(self, net, neighbours, pieces, channels):
        area, perimeter = region(pieces, channels)
        for name in neighbours:
            device = self.netlist[name]
            if device["drain"] == net:
                terminal = "d"
            elif device["source"] == net:
                terminal = "s"
            else:
                raise LayoutError(f"device {name} has no terminal on {net}")
            if (name, terminal) in self.junction:
                raise LayoutError(f"device {name}: second diffusion on its {terminal} terminal")
            self.junction[name, terminal] = (area / len(neighbours), perimeter / len(neighbours))

    # Geometry report

    def geometry(self, width, height, tie_free_width=None, tie_free_height=None):
        tie_free_width = width if tie_free_width is None else tie_free_width
        tie_free_height = height if tie_free_height is None else tie_free_height
        devices = {}
        for name in self.netlist:
            for terminal in ("d", "s"):
                if (name, terminal) not in self.junction:
                    raise LayoutError(f"device {name}: no diffusion drawn on its {terminal} terminal")
            ad, pd = self.junction[name, "d"]
            as_, ps = self.junction[name, "s"]
            devices[name] = {"ad": um(ad, 1e-6), "as": um(as_, 1e-6), "pd": um(pd), "ps": um(ps)}
        ties = width * height - tie_free_width * tie_free_height
        return {"cell": self.cell, "width_um": um(width), "height_um": um(height),
                "tie_free_width_um": um(tie_free_width), "tie_free_height_um": um(tie_free_height),
                "ties_um2": um(ties, 1e-6), "devices": devices}

    # GDS

    def write_gds(self, path):
        import klayout.db as db
        layout = db.Layout()
        layout.dbu = 0.001
        self.draw_into(layout, layout.create_cell(self.cell))
        layout.write(str(path))

    def draw_into(self, layout, cell):
        import klayout.db as db
        for layer, (number, datatype) in LAYERS.items():
            boxes = [db.Box(x0, y0, x1, y1) for name, x0, y0, x1, y1 in self.rects if name == layer]
            if boxes:
                merged = db.Region(boxes)
                merged.merge()
                cell.shapes(layout.layer(number, datatype)).insert(merged)
        for text, layer, x, y, pin in self.labels:
            number, datatype = LAYERS[layer + "_text"]
            cell.shapes(layout.layer(number, datatype)).insert(db.Text(text, db.Trans(x, y)))
            if pin:
                number, datatype = LAYERS[layer + "_pin"]
                cell.shapes(layout.layer(number, datatype)).insert(db.Box(*pin))


# Edges, ties and ports

def centred_cut(gate_left, length):
    """Left edge of a cut centred on a gate, on the grid."""
    return gate_left + GRID * ((length - RULE["cut"]) // (2 * GRID))


def bit_line(tile, x, y, height):
    """Bit-line contact at x y with its Metal1 pad, strapped up to a via on
    the Metal2 line; the strap is as long as M1.d needs."""
    half = RULE["cut"] // 2
    end = RULE["m1_end"]
    via = RULE["via"] // 2
    strap_half = via + RULE["via_m1"]
    pad = (RULE["cut"] + 2 * end) * RULE["cut"]
    strap = GRID * -(-(RULE["m1_area"] - pad) // (2 * strap_half * GRID))
    top = y + half + strap
    via_y = top - RULE["via_m1_end"] - via
    tile.rect("m1", x - half - end, y - half, x + half + end, y + half)
    tile.rect("m1", x - strap_half, y - half, x + strap_half, top)
    tile.rect("via1", x - via, via_y - via, x + via, via_y + via)
    tile.rect("m2", x - RULE["m2_width"] // 2, 0, x + RULE["m2_width"] // 2, height)


def block_width(low, high):
    """Width of a Metal1 block from low to high that holds the least
    Metal1 area alone, and at least a via with its endcaps."""
    reach = RULE["via"] // 2 + RULE["via_m1_end"]
    return max(2 * reach, GRID * -(-RULE["m1_area"] // (GRID * (high - low))))


def via_block(tile, x, y, low, high, lean, limit=None):
    """Via1 at x y on a Metal1 block from low to high. The block grows from
    the via's endcap towards lean (+1 right, -1 left), and stops at limit
    if given, where it then grows back the other way."""
    reach = RULE["via"] // 2 + RULE["via_m1_end"]
    width = block_width(low, high)
    if lean > 0:
        right = x - reach + width
        if limit is not None:
            right = max(min(right, limit), x + reach)
        left = right - width
    else:
        left = x + reach - width
        if limit is not None:
            left = min(max(left, limit), x - reach)
        right = left + width
    tile.rect("m1", left, low, right, high)
    via = RULE["via"] // 2
    tile.rect("via1", x - via, y - via, x + via, y + via)
    return left, right


def m2_line(tile, xs, low, high):
    """Metal2 line over the given x positions from low to high."""
    half = RULE["m2_width"] // 2
    tile.rect("m2", min(xs) - half, low, max(xs) + half, high)


def rails(tile, width, height):
    rail = RULE["rail_half"]
    tile.rect("m1", 0, -rail, width, rail)
    tile.rect("m1", 0, height - rail, width, height + rail)


def ptap(tile, x, edge):
    """p-tap under the vss rail, centred on the bottom edge, fed by the vss
    stem, whose diffusion turns p+ at edge."""
    half_region = RULE["cut_activ"] + RULE["cut"] // 2
    half_stem = RULE["activ_width"] // 2
    tile.rect("activ", x - half_region, -half_region, x + half_region, half_region)
    tile.rect("activ", x - half_stem, 0, x + half_stem, edge)
    tile.cut(x, 0)
    # The implant is wider around the tap than along the stem, where it
    # keeps pSD.d from the switch rows in ratf2.
    bottom = -half_region - RULE["psd_ptap"]
    depth = edge - bottom
    half = max(RULE["psd_width"] // 2, GRID * -(-RULE["psd_area"] // (2 * depth * GRID)))
    tap = max(half, half_region + RULE["psd_ptap"], RULE["cut"] // 2 + RULE["psd_cut"])
    tile.rect("psd", x - half, bottom, x + half, edge)
    tile.rect("psd", x - tap, bottom, x + tap, -bottom)


def ntap(tile, x, edge, height):
    """n-tap under the vdd rail, centred on the top edge, fed by the vdd
    stem, whose diffusion turns n+ at edge."""
    half_region = RULE["cut_activ"] + RULE["cut"] // 2
    half_stem = RULE["activ_width"] // 2
    tile.rect("activ", x - half_region, height - half_region, x + half_region, height + half_region)
    tile.rect("activ", x - half_stem, edge, x + half_stem, height)
    tile.cut(x, height)


def ntap_reach():
    return RULE["cut_activ"] + RULE["cut"] // 2 + RULE["well_ntap"]


def ports(tile, width, height, bit_lines, tracks):
    middle = snap(height / 2)
    for name, x in bit_lines.items():
        half = RULE["m2_width"] // 2
        tile.label(name, "m2", x, middle + 100, (x - half, middle, x + half, middle + 200))
    half = RULE["track"] // 2
    for name, y in tracks.items():
        tile.label(name, "m1", snap(width / 2), y, (0, y - half, width, y + half))
    rail = RULE["rail_half"]
    tile.label("vdd", "m1", snap(width / 2), height, (0, height - rail, width, height + rail))
    tile.label("vss", "m1", snap(width / 2), 0, (0, -rail, width, rail))


def check_row(row):
    if len(row) % 2 == 0 or any(item[0] != ("col" if i % 2 == 0 else "gate") for i, item in enumerate(row)):
        raise LayoutError(f"row must alternate columns and gates: {row}")


def side(width):
    """Room from a gate to the contact next to it: the contact's own
    diffusion square fits in a device at least as wide, and a narrower
    device's gate keeps the poly space from that square."""
    if width >= CUT_REGION:
        return RULE["cut_gate"]
    return RULE["poly_activ"] + RULE["cut_activ"]


def column_gap(kind, left, right):
    """Least distance between two gates that share a column."""
    if kind == "cut":
        return side(left) + RULE["cut"] + side(right)
    # A stem keeps the poly space from both gates' end caps
    stem = 2 * RULE["poly_activ"] + RULE["activ_width"]
    if left != right:
        stem = max(stem, RULE["sd_ext"] + RULE["poly_activ"])
    return stem


def um(value, scale=1e-3):
    return round(value * scale, 4)


def main(cell, build, argv=None):
    """Entry of a generator: --geometry SIZING.json prints the geometry,
    --out DIR SIZING.json writes DIR/CELL.gds."""
    parser = argparse.ArgumentParser(prog=f"{cell}.py", description=f"{cell} tile for SG13G2")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--geometry", action="store_true", help="print the tile's geometry as JSON")
    mode.add_argument("--out", help="folder for CELL.gds")
    parser.add_argument("sizing", help="sizing file (JSON)")
    args = parser.parse_args(argv)
    try:
        tile, size = build(args.sizing)
        geometry = tile.geometry(*size)
        if args.out:
            out = Path(args.out)
            out.mkdir(parents=True, exist_ok=True)
            tile.write_gds(out / f"{cell}.gds")
            print(f"{cell}.py: {cell} {geometry['width_um']} x {geometry['height_um']} um, "
                  f"written to {out / (cell + '.gds')}")
        else:
            print(json.dumps(geometry))
    except LayoutError as error:
        print(f"lowrad layout: {error}", file=sys.stderr)
        return 1
    return 0
