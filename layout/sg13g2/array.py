# Mirrored 2x2 array of a bitcell tile for SG13G2: CELL_2x2.gds

import argparse
import importlib
import re
import sys
from pathlib import Path

from common import LAYERS, ROOT, LayoutError

KIT = "sg13g2"


def read_array(path, name, tile):
    """Ports and instances of the array netlist that lowrad array typed out,
    so that layout and schematic name the same nets and instances."""
    if not path.is_file():
        raise LayoutError(f"array netlist not found: {path}")
    ports, instances = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1 and words[1] == name:
            ports = words[2:]
        elif first.startswith("x"):
            if words[-1] != tile:
                raise LayoutError(f"{path}: {words[0]} is no {tile}")
            match = re.fullmatch(r"X?r(\d+)c(\d+)", words[0])
            if not match:
                raise LayoutError(f"{path}: instance {words[0]} is not named Xr<row>c<column>")
            instances.append((words[0], int(match.group(1)), int(match.group(2)), words[1:-1]))
    if not ports or not instances:
        raise LayoutError(f"{path}: no .subckt {name} with instances of {tile}")
    return ports, instances


def tile_ports(tile):
    """Port order of the tile, from its kit netlist."""
    path = ROOT / "cells" / KIT / f"{tile}.spice"
    if not path.is_file():
        raise LayoutError(f"tile netlist not found: {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == tile:
            return words[2:]
    raise LayoutError(f"{path}: no .subckt {tile}")


def place(index, size, value):
    # an odd index is mirrored, so each tile abuts its mirror image across every shared edge
    if index % 2:
        return (index + 1) * size - value
    return index * size + value


def build(tile_name, sizing, out):
    import klayout.db as db

    generator = importlib.import_module(tile_name)
    tile, (width, height) = generator.build(sizing)
    top = f"{tile_name}_2x2"
    ports, instances = read_array(ROOT / "cells" / KIT / f"{top}.spice", top, tile_name)
    order = tile_ports(tile_name)
    labels = {text: (layer, x, y, pin) for text, layer, x, y, pin in tile.labels if pin}
    missing = [name for name in order if name not in labels]
    if missing:
        raise LayoutError(f"{tile_name}: no port label for {', '.join(missing)}")

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(tile_name)
    tile.draw_into(layout, cell)
    array = layout.create_cell(top)
    rows = columns = 0
    for name, row, column, nets in instances:
        if len(nets) != len(order):
            raise LayoutError(f"{name} has {len(nets)} nets, {tile_name} has {len(order)} ports")
        # x mirrored is a half turn after a flip about the x axis
        turn, flip = [(0, False), (2, True), (0, True), (2, False)][column % 2 + 2 * (row % 2)]
        trans = db.Trans(turn, flip, place(column, width, 0), place(row, height, 0))
        array.insert(db.CellInstArray(cell.cell_index(), trans))
        rows, columns = max(rows, row + 1), max(columns, column + 1)

    # Port labels in netlist order. A bit line runs unbroken down its
    # column and takes one label; rails and tracks take one in every row,
    # because the rows turn their vss rails outwards.
    for port in ports:
        pieces = []
        for name, row, column, nets in instances:
            if port in nets:
                pieces.append((row, column, order[nets.index(port)]))
        if not pieces:
            raise LayoutError(f"port {port} reaches no tile")
        if len({column for _, column, _ in pieces}) == 1:
            pieces = pieces[:1]
        done = set()
        for row, column, name in pieces:
            if row in done:
                continue
            done.add(row)
            layer, x, y, pin = labels[name]
            xs = sorted(place(column, width, value) for value in (pin[0], pin[2]))
            ys = sorted(place(row, height, value) for value in (pin[1], pin[3]))
            number, datatype = LAYERS[layer + "_pin"]
            array.shapes(layout.layer(number, datatype)).insert(db.Box(xs[0], ys[0], xs[1], ys[1]))
            number, datatype = LAYERS[layer + "_text"]
            text = db.Text(port, db.Trans(place(column, width, x), place(row, height, y)))
            array.shapes(layout.layer(number, datatype)).insert(text)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    layout.write(str(out / f"{top}.gds"))
    return f"{top}, {rows} x {columns} {tile_name} tiles of {width / 1000:.3f} x {height / 1000:.3f} um"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="array.py", description="mirrored 2x2 array of a tile")
    parser.add_argument("cell")
    parser.add_argument("sizing", help="sizing file of the tile")
    parser.add_argument("--out", required=True, help="folder for CELL_2x2.gds")
    args = parser.parse_args(argv)
    if not (Path(__file__).resolve().parent / f"{args.cell}.py").is_file():
        print(f"array.py: no generator for cell {args.cell}", file=sys.stderr)
        return 1
    try:
        message = build(args.cell, args.sizing, args.out)
    except LayoutError as error:
        print(f"array.py: {error}", file=sys.stderr)
        return 1
    print(f"array.py: {message}, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
