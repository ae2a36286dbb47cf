"""Command line: lowrad netlist, array, bench, floor, size, wiring and report."""

import argparse
import importlib
import sys
from pathlib import Path

from lowrad import array, engine, floor, kits, netlist, report, sizing, wiring

BENCHES = {
    "hold-snm": "lowrad.benches.hold_snm",
    "strike-rl-low": "lowrad.benches.strike_rl_low",
    "strike-read": "lowrad.benches.strike_read",
    "strike-margin": "lowrad.benches.strike_margin",
    "qcrit-rl-high": "lowrad.benches.qcrit_rl_high",
    "retention": "lowrad.benches.retention",
    "ripple": "lowrad.benches.ripple",
    "double-node": "lowrad.benches.double_node",
    "write": "lowrad.benches.write",
    "read": "lowrad.benches.read",
}
CELLS = ("ratf2", "sram6t")


def write_netlist(args, name, text):
    out = Path(args.out_dir or netlist.ROOT / "cells" / args.kit) / f"{name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {netlist.relative(out)}")


def command_netlist(args):
    for cell in args.cells:
        write_netlist(args, cell, netlist.render_cell(args.kit, cell, args.sizing))
    return 0


def command_array(args):
    for tile in args.tiles:
        write_netlist(args, array.array_name(tile), array.render(args.kit, tile))
    return 0


def command_bench(args, rest):
    module = importlib.import_module(BENCHES[args.bench])
    return module.main(rest)


def command_size(args):
    command = (f"lowrad size {args.cell} --kit {args.kit} --trials {args.trials} "
               f"--seed {args.seed}" + (f" --workers {args.workers}" if args.workers else ""))
    chosen = sizing.run(args.cell, args.kit, args.trials, args.workers, args.seed,
                        args.storage, args.space, args.out_dir, command)
    return 0 if chosen is not None else 1


def command_wiring(args):
    kit = kits.get(args.kit)
    for cell in args.cells:
        source = Path(args.extracted) / f"{cell}.spice"
        capacitors = wiring.extract(source, cell)
        out = Path(args.out_dir or netlist.ROOT / "sizing" / kit.name) / f"{cell}.wiring.json"
        wiring.write_record(out, cell, kit.name, netlist.relative(source), capacitors, args.run)
        total = sum(value for _, _, value in capacitors)
        print(f"wrote {netlist.relative(out)}: {len(capacitors)} capacitors, {total * 1e15:.3f} fF")
    return 0


def command_floor(args):
    rows = floor.report(args.kit)
    print(f"{'cell':8} {'floor um':>13} {'tie-free um':>13} {'floor um2':>9} {'tie-free um2':>12} "
          f"{'excess':>7} {'drawn um':>13} {'um2':>7}")
    for cell, row in rows.items():
        print(f"{cell:8} {row['floor_width_um']:5.3f} x {row['floor_height_um']:5.3f} "
              f"{row['tie_free_width_um']:5.3f} x {row['tie_free_height_um']:5.3f} "
              f"{row['floor_um2']:9.4f} {row['tie_free_um2']:12.4f} {row['excess']:7.2%} "
              f"{row['width_um']:5.3f} x {row['height_um']:5.3f} {row['area_um2']:7.4f}")
    fair = floor.equal_terms(rows["sram6t"]["excess"], rows["ratf2"]["excess"])
    print("equal terms: " + ("sram6t is drawn no looser than ratf2" if fair
                             else "sram6t is drawn looser than ratf2"))
    return 0 if fair else 1


def command_report(args):
    draw = report.double_node if args.plot == "double-node" else report.read
    out = draw(args.csv, args.out)
    print(f"wrote {out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lowrad", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    render = commands.add_parser("netlist", help="render kit netlists from cells/ and sizing/")
    render.add_argument("cells", nargs="*", default=list(CELLS))
    render.add_argument("--kit", required=True)
    render.add_argument("--sizing", help="sizing file (default sizing/KIT/CELL.json)")
    render.add_argument("--out-dir", help="folder for the rendered netlists (default cells/KIT)")

    tiled = commands.add_parser("array", help="type out the mirrored 2x2 array netlist of each tile")
    tiled.add_argument("tiles", nargs="*", default=list(CELLS))
    tiled.add_argument("--kit", required=True)
    tiled.add_argument("--out-dir", help="folder for the array netlists (default cells/KIT)")

    bench = commands.add_parser("bench", help="run one testbench, printing name = value lines")
    bench.add_argument("bench", choices=sorted(BENCHES))

    size = commands.add_parser("size", help="sizing search of a cell on Optuna, soft-error "
                                            "benches in the loop")
    size.add_argument("cell", choices=["ratf2"])
    size.add_argument("--kit", required=True)
    size.add_argument("--trials", type=int, required=True, help="trials the study holds at the end")
    size.add_argument("--workers", type=int,
                      help="trials run at once (default: the CPUs this process may use)")
    size.add_argument("--seed", type=int, required=True, help="seed of the sampler")
    size.add_argument("--storage", help="Optuna storage URL (default an SQLite file under "
                                        "build/sizing/)")
    size.add_argument("--space", help="space file (default sizing/KIT/CELL.space.toml)")
    size.add_argument("--out-dir", help="folder for the chosen sizing, the document and the plot "
                                        "(default sizing/KIT/ and doc/)")

    extracted = commands.add_parser("wiring", help="record the wiring capacitance of extracted "
                                                   "cells for the sizing search")
    extracted.add_argument("cells", nargs="*", default=list(CELLS))
    extracted.add_argument("--kit", required=True)
    extracted.add_argument("--extracted", required=True,
                           help="folder of the extracted netlists (signoff's netlists/)")
    extracted.add_argument("--run", required=True, help="the run that extracted them, for the record")
    extracted.add_argument("--out-dir", help="folder for the records (default sizing/KIT)")

    tiles = commands.add_parser("floor", help="tile floors from the kit's layout document beside the "
                                               "drawn tiles")
    tiles.add_argument("--kit", default="sky130")

    plot = commands.add_parser("report", help="draw a datasheet plot from a bench's CSV")
    plot.add_argument("plot", choices=["double-node", "read"])
    plot.add_argument("csv", help="double_node_curve.csv of the double-node bench, or "
                                  "read_hardest.csv of the read bench")
    plot.add_argument("--out", required=True, help="PNG to write")

    args, rest = parser.parse_known_args(argv)
    try:
        if args.command == "bench":
            return command_bench(args, rest)
        if rest:
            parser.error(f"unknown arguments: {' '.join(rest)}")
        if args.command == "netlist":
            if args.sizing and len(args.cells) != 1:
                parser.error("--sizing takes one cell")
            return command_netlist(args)
        if args.command == "array":
            return command_array(args)
        if args.command == "report":
            return command_report(args)
        if args.command == "floor":
            return command_floor(args)
        if args.command == "wiring":
            return command_wiring(args)
        return command_size(args)
    except (netlist.NetlistError, kits.KitError, report.ReportError, floor.FloorError,
            sizing.SizingError, wiring.WiringError, engine.EngineError) as error:
        print(f"lowrad: error: {error}", file=sys.stderr)
        return 2
