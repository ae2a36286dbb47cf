"""The reference paper's comparison rebuilt for ratf2, its rivals and the own 6T.

Table 1 (power, area, write and read delay, power-delay product) is read
from a finished sign-off run. Table 2 (critical charge of each storage node
with RL high) and Figure 10 (double-node curve of the worst pair) are
simulated here on the same extracted netlists at every corner, because
sign-off runs only the least of each. The figures go to a JSON record and
to doc/rivals_sky130_tables.rst, which doc/rivals_sky130.rst includes.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lowrad import engine, kits, netlist, report, search, spice, strike
from lowrad.benches import common, double_node, qcrit_rl_high, strikes

ROOT = common.ROOT
CELLS = ("ratf2", "ratf1", "dice")
REFERENCE = "sram6t"
SIGNOFF = ROOT / "build" / "signoff" / "bitcell_sky130"
OUT = ROOT / "build" / "rivals"
TABLES = ROOT / "doc" / "rivals_sky130_tables.rst"
PLOT = ROOT / "doc" / "rivals_sky130.png"
RECORD = ROOT / "doc" / "rivals_sky130.json"

# "Single event multiple upset-tolerant SRAM cell designs for nano-scale CMOS
# technology", Table 1 and Table 2, each over the 6T
PAPER_TABLE1 = {
    "ratf1": {"power": 1.03, "area": 1.19, "write": 1.88, "read": 1.10, "pdp": 1.53},
    "ratf2": {"power": 1.13, "area": 1.82, "write": 2.76, "read": 2.39, "pdp": 2.91},
    "dice": {"power": 3.27, "area": 1.88, "write": 1.61, "read": 1.50, "pdp": 5.08},
}
PAPER_TABLE2 = {"ratf1": {"q": 1.54, "qb": 1.68}, "ratf2": {"q": 1.76, "qb": 1.73}}
COLUMNS = ("power", "area", "write", "read", "pdp")
DIFFERENCE = 0.2
# RL is high for 200 ns of every 1 us
RL_DUTY = 0.2

# bench entry of each cell in the sign-off configuration
ENTRIES = {"ratf2": "{bench}", "ratf1": "{bench}_ratf1", "dice": "{bench}_dice"}


class RivalsError(RuntimeError):
    pass


# Table 1 from the sign-off run

def bench_lines(folder, bench, corner):
    """The name = value lines that a bench printed under sign-off at one corner."""
    path = folder / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise RivalsError(f"no sign-off output of {bench} at {corner}: {path} (run make signoff)")
    found = dict(re.findall(r"^(\w+) = (\S+)\s*$", path.read_text(), re.MULTILINE))
    if not found:
        raise RivalsError(f"{path}: no figures")
    return found


def number(lines, name, where):
    if name not in lines:
        raise RivalsError(f"{where}: no figure {name}")
    try:
        return float(lines[name])
    except ValueError:
        raise RivalsError(f"{where}: {name} is not a number: {lines[name]!r}") from None


def power_nw(lines, cell, where):
    """Hold power over a refresh period: the RL-high and RL-low windows by their duty."""
    high = number(lines, f"leakage_{cell}_rl_high_nw", where)
    low = number(lines, f"leakage_{cell}_rl_low_nw", where)
    return RL_DUTY * high + (1 - RL_DUTY) * low


def write_ps(lines, cell, where):
    """Mean of the writes of 1 and 0 from the settled hold."""
    return (number(lines, f"delay_{cell}_held_q1_ps", where)
            + number(lines, f"delay_{cell}_held_q0_ps", where)) / 2


def table_one(folder, corners):
    """Each cell's column figures and their ratios to the 6T of the same run, at every corner."""
    path = folder / "report.json"
    if not path.is_file():
        raise RivalsError(f"no sign-off report: {path} (run make signoff)")
    figures = json.loads(path.read_text()).get("figures", {})
    areas = {}
    for cell in CELLS + (REFERENCE,):
        if f"{cell}.area_um2" not in figures:
            raise RivalsError(f"{path}: no {cell}.area_um2")
        areas[cell] = float(figures[f"{cell}.area_um2"])

    table = {}
    for cell in CELLS:
        for corner in corners:
            writes = bench_lines(folder, ENTRIES[cell].format(bench="write"), corner)
            reads = bench_lines(folder, ENTRIES[cell].format(bench="read"), corner)
            where = f"{cell} at {corner}"
            own = {"power": power_nw(reads, cell, where), "area": areas[cell],
                   "write": write_ps(writes, cell, where),
                   "read": number(reads, f"delay_{cell}_ps", where)}
            base = {"power": power_nw(reads, REFERENCE, where), "area": areas[REFERENCE],
                    "write": write_ps(writes, REFERENCE, where),
                    "read": number(reads, f"delay_{REFERENCE}_ps", where)}
            own["pdp"] = own["power"] * (own["write"] + own["read"]) / 2
            base["pdp"] = base["power"] * (base["write"] + base["read"]) / 2
            ratios = {}
            for column in COLUMNS:
                if not base[column] > 0:
                    raise RivalsError(f"{where}: the 6T's {column} is {base[column]:.4g}, "
                                      "so there is no ratio")
                ratios[column] = own[column] / base[column]
            table[cell, corner] = {"own": own, "reference": base, "ratio": ratios}
    return table


# Settled hold power from a plain operating point

def hold_power_op(settings, cell):
    """Supply power of a cell holding each value with RL high, WL low and the bit lines at
    VDD, from the operating point, nW; the larger of the two values."""
    path = strikes.netlist_for(settings, cell)
    subckt = spice.read_subckt(path, cell)
    true, complement = netlist.cell_named(cell).data_nodes()
    nets = {"bl": "vdd", "blb": "vdd", "wl": "0", "rl": "vdd", "rlb": "0", "vdd": "vdd_cell",
            "vss": "0"}
    unknown = [port for port in subckt.ports if port not in nets]
    if unknown:
        raise RivalsError(f"{path}: {cell} has ports {unknown} that the hold deck does not drive")
    found = []
    for value in (1, 0):
        levels = [f"v(x{cell}.{node})={settings.vdd * value:g}" for node in true]
        levels += [f"v(x{cell}.{node})={settings.vdd * (1 - value):g}" for node in complement]
        deck = "\n".join([
            f"* hold power of {cell} storing {value}, generated by lowrad.rivals",
            f".include {settings.header.resolve()}",
            subckt.text(),
            f".temp {settings.temp:g}",
            f"Vdd vdd 0 {settings.vdd:g}",
            f"Vdd_cell vdd_cell 0 {settings.vdd:g}",
            f"X{cell} {' '.join(nets[port] for port in subckt.ports)} {cell}",
            ".nodeset " + " ".join(levels),
            ".control", "set num_threads=1", *settings.kit.init_lines(), "op",
            f"let power = -i(vdd_cell) * {settings.vdd:g}",
            "print power",
            *(f"print v(x{cell}.{node})" for node in true + complement),
            ".endc", ".end", ""])
        name = f"hold_{cell}_{value}.sp"
        common.save_deck(settings, name, deck)
        result = subprocess.run(["ngspice", "-b", name], cwd=settings.workdir,
                                env=dict(os.environ, OMP_NUM_THREADS="1"),
                                capture_output=True, text=True, timeout=300)
        printed = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE))
        if result.returncode != 0 or "power" not in printed:
            raise RivalsError(f"{settings.workdir / name}: ngspice failed: "
                              f"{(result.stderr or result.stdout)[-500:]}")
        stored = [float(printed[f"v(x{cell}.{node})"]) for node in true]
        other = [float(printed[f"v(x{cell}.{node})"]) for node in complement]
        if strikes.lost(stored, other, value, settings.vdd):
            raise RivalsError(f"{settings.workdir / name}: the operating point does not hold "
                              f"{value} (stored side {stored}, other side {other})")
        found.append(float(printed["power"]) * 1e9)
    return max(found)


# Table 2 and Figure 10, simulated

def settings_for(netlists, kit, corner, workdir):
    chosen = kit.corner(corner)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text("\n".join([f"* generated by lowrad.rivals: {kit.name} models, corner "
                                 f"{chosen.name}"] + kit.model_lines(chosen.process)) + "\n")
    return common.Settings(netlists, header, chosen.vdd, chosen.temp, workdir, kit, corner)


def node_charges(settings, cell, workers):
    """Critical charge of every site and value with RL high, as qcrit_rl_high strikes it."""
    with strikes.Bench(settings, [cell], f"nodes_{cell}", "rivals", workers,
                       charge=qcrit_rl_high.TOP, when="high") as bench:
        cases = qcrit_rl_high.cases(bench.sites, cell)

        def one(case):
            def upsets(charge):
                return bench.upsets_many([(case, charge)])[0]
            return search.critical_charge(upsets, qcrit_rl_high.TOP, case)

        with ThreadPoolExecutor(max(1, bench.pool.count)) as threads:
            found = list(threads.map(one, cases))
    return [{"node": each.case.site.node, "kind": each.case.site.kind, "value": each.case.value,
             "charge_fc": round(each.charge, 3), "bound": each.bound} for each in found]


def least_per_node(rows):
    """The least critical charge of each node over its diffusions and values."""
    least = {}
    for row in rows:
        if row["node"] not in least or row["charge_fc"] < least[row["node"]]["charge_fc"]:
            least[row["node"]] = row
    return least


def curve_of(settings, cell, workers):
    """The full double-node search and the curve of the worst pair."""
    lines = dict(double_node.run(settings, workers, cell=cell))
    path = settings.workdir / "double_node_curve.csv"
    rows = report.read_curve(path) if path.is_file() else []
    return {"min_total_fc": float(lines["min_total_fc"]),
            "points": [{"share": row["share"], "bound": row["bound"], "first": row["first"],
                        "second": row["second"], "value": int(row["value"]),
                        "first_fc": row["first_fc"], "second_fc": row["second_fc"],
                        "total_fc": row["total_fc"]} for row in rows]}


def simulate(netlists_folder, corners, workers, out):
    kit = kits.SKY130
    netlists = []
    for cell in CELLS + (REFERENCE,):
        path = netlists_folder / f"{cell}.spice"
        if not path.is_file():
            raise RivalsError(f"no extracted netlist {path} (run make signoff)")
        netlists.append(path)
    found = {}
    for corner in corners:
        for cell in (REFERENCE,) + CELLS:
            print(f"rivals: {cell} at {corner}: critical charge of every node", flush=True)
            settings = settings_for(netlists, kit, corner, out / corner / cell / "nodes")
            nodes = node_charges(settings, cell, workers)
            print(f"rivals: {cell} at {corner}: double-node search and curve", flush=True)
            settings = settings_for(netlists, kit, corner, out / corner / cell / "double_node")
            curve = curve_of(settings, cell, workers)
            settings = settings_for(netlists, kit, corner, out / corner / cell / "hold")
            found[f"{cell}/{corner}"] = {"nodes": nodes, "double_node": curve,
                                         "hold_power_op_nw": hold_power_op(settings, cell)}
    return found


# Document

def worst_corner(values, higher_is_worse):
    pick = max if higher_is_worse else min
    return pick(values, key=values.get)


def differs(ours, paper):
    return abs(ours - paper) > DIFFERENCE * paper


def write_tables(path, table, simulated, corners, runs):
    lines = [f".. generated by lowrad.rivals ({runs}); do not edit", ""]

    # Table 1
    lines += [".. csv-table:: Table 1 rebuilt: each figure over the own 6T of the same run, "
              "at tt and at the cell's worst corner for that figure",
              "   :header: Cell, Figure, Paper, tt, Worst corner, Worst, Off by more than 20 %",
              ""]

    def settled_ratio(cell, corner):
        return (simulated[f"{cell}/{corner}"]["hold_power_op_nw"]
                / simulated[f"{REFERENCE}/{corner}"]["hold_power_op_nw"])

    # the settled figure is the cell's own leakage with RL high; the charge that the
    # refresh lines take at every refresh is not in it
    leakage = "leakage, RL high"
    for cell in CELLS:
        for column in COLUMNS + (leakage,):
            if column == leakage:
                ratios = {corner: settled_ratio(cell, corner) for corner in corners}
                paper = PAPER_TABLE1[cell]["power"]
            else:
                ratios = {corner: table[cell, corner]["ratio"][column] for corner in corners}
                paper = PAPER_TABLE1[cell][column]
            worst = worst_corner(ratios, True)
            off = [name for name in dict.fromkeys(("tt", worst)) if differs(ratios[name], paper)]
            lines.append(f"   {cell}, \"{column}\", {paper:.2f}, {ratios['tt']:.2f}, {worst}, "
                         f"{ratios[worst]:.2f}, {' and '.join(off) or 'no'}")
    lines.append("")

    lines += [".. csv-table:: Table 1 figures of each cell and of the own 6T in the same run, at "
              "tt, with the leakage with RL high from a plain operating point beside the power "
              "after a write (neither includes the charge of the refresh lines)",
              "   :header: Cell, Power (nW), Leakage RL high (nW), 6T power (nW), 6T leakage (nW), "
              "Write (ps), 6T write (ps), Read (ps), 6T read (ps), Area (um²), 6T area (um²)",
              ""]
    for cell in CELLS:
        own, base = table[cell, "tt"]["own"], table[cell, "tt"]["reference"]
        settled = simulated[f"{cell}/tt"]["hold_power_op_nw"]
        settled_base = simulated[f"{REFERENCE}/tt"]["hold_power_op_nw"]
        lines.append(f"   {cell}, {own['power']:.4f}, {settled:.4f}, {base['power']:.4f}, "
                     f"{settled_base:.4f}, {own['write']:.2f}, {base['write']:.2f}, "
                     f"{own['read']:.2f}, {base['read']:.2f}, {own['area']:.4f}, "
                     f"{base['area']:.4f}")
    lines.append("")

    # Table 2
    lines += [".. csv-table:: Table 2 rebuilt: least critical charge of each storage node with "
              "RL high, over the 6T's least at the same corner (fC in brackets; > is no upset "
              "up to the search top)",
              "   :header: Cell, Node, Paper, tt, Worst corner, Worst", ""]
    for cell in CELLS + (REFERENCE,):
        per_corner = {corner: least_per_node(simulated[f"{cell}/{corner}"]["nodes"])
                      for corner in corners}
        base = {corner: min(row["charge_fc"] for row in
                            simulated[f"{REFERENCE}/{corner}"]["nodes"]) for corner in corners}
        for node in sorted(per_corner["tt"]):
            ratios = {corner: per_corner[corner][node]["charge_fc"] / base[corner]
                      for corner in corners}
            worst = worst_corner(ratios, False)

            def shown(corner):
                row = per_corner[corner][node]
                mark = ">" if row["bound"] == "above" else ""
                return f"{mark}{ratios[corner]:.2f} ({mark}{row['charge_fc']:.1f})"

            paper = PAPER_TABLE2.get(cell, {}).get(node)
            paper_text = f"{paper:.2f}" if paper else ("1.00" if cell == REFERENCE else "")
            lines.append(f"   {cell}, {node}, {paper_text}, \"{shown('tt')}\", {worst}, "
                         f"\"{shown(worst)}\"")
    lines.append("")

    # Figure 10
    lines += [".. csv-table:: Figure 10 rebuilt: least total charge on the worst node pair, "
              "over every pair, value and split 1:1, 2:1, 1:2, and the least on that pair's "
              "curve, which also takes 4:1 and 1:4",
              "   :header: Cell, tt (fC), Pair at tt, Least on the curve at tt (fC), "
              "Worst corner, Worst (fC), Least on the curve there (fC)", ""]
    for cell in CELLS + (REFERENCE,):
        totals = {corner: simulated[f"{cell}/{corner}"]["double_node"]["min_total_fc"]
                  for corner in corners}
        worst = worst_corner(totals, False)
        points = simulated[f"{cell}/tt"]["double_node"]["points"]
        pair = f"{points[0]['first']} with {points[0]['second']}" if points else "none"
        lines.append(f"   {cell}, {totals['tt']:.2f}, {pair}, {curve_least(simulated, cell, 'tt')}, "
                     f"{worst}, {totals[worst]:.2f}, {curve_least(simulated, cell, worst)}")
    lines.append("")
    path.write_text("\n".join(lines))


def curve_least(simulated, cell, corner):
    """Least total charge on the curve of the worst pair, with its split, as text."""
    points = [point for point in simulated[f"{cell}/{corner}"]["double_node"]["points"]
              if point["bound"] != "above"]
    if not points:
        return "none"
    least = min(points, key=lambda point: point["total_fc"])
    return f"{least['total_fc']:.2f} at {least['share']}"


def plot(path, simulated, corner="tt"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 5.0))
    for cell in CELLS + (REFERENCE,):
        points = simulated[f"{cell}/{corner}"]["double_node"]["points"]
        if not points:
            continue
        found = sorted((point for point in points if point["bound"] != "above"),
                       key=lambda point: point["first_fc"])
        label = f"{cell}: {points[0]['first']} with {points[0]['second']}"
        line, = axes.plot([point["first_fc"] for point in found],
                          [point["second_fc"] for point in found], marker="o", label=label)
        # a split with no upset up to the top is a bound, drawn open and not joined
        above = [point for point in points if point["bound"] == "above"]
        axes.plot([point["first_fc"] for point in above], [point["second_fc"] for point in above],
                  linestyle="none", marker="o", markerfacecolor="none", color=line.get_color())
    axes.set_xscale("symlog", linthresh=1)
    axes.set_yscale("symlog", linthresh=1)
    axes.set_xlabel("charge on the first node (fC)")
    axes.set_ylabel("charge on the second node (fC)")
    axes.set_title(f"Critical curve of the worst node pair, extracted, {corner}\n"
                   "(open: no upset up to the search top)", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    report.save(figure, path)


def shown(path):
    try:
        return str(Path(path).relative_to(ROOT))
    except ValueError:
        return str(path)


def from_record(corners):
    try:
        data = json.loads(RECORD.read_text())
        runs = re.match(r"by lowrad\.rivals \((.*)\); do not edit$", data["generated"]).group(1)
        table = {tuple(key.split("/")): entry for key, entry in data["table_1"].items()}
        simulated = data["simulated"]
        write_tables(TABLES, table, simulated, corners, runs)
        plot(PLOT, simulated)
    except (OSError, ValueError, KeyError, AttributeError) as error:
        print(f"rivals: error: {shown(RECORD)} cannot be read back ({error!r})",
              file=sys.stderr)
        return 1
    print(f"rivals: wrote {shown(TABLES)} and {shown(PLOT)} again from "
          f"{shown(RECORD)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lowrad.rivals",
        description="Table 1 from a finished sign-off run, and Table 2 and Figure 10 of the "
                    "reference paper simulated on its extracted netlists, at every corner.")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF,
                        help=f"sign-off run folder (default {shown(SIGNOFF)})")
    parser.add_argument("--workers", type=int, help="worker processes (default: every CPU)")
    parser.add_argument("--run", default="",
                        help="words naming the run, for the generated files (e.g. 'make "
                             "signoff and make rivals on commit abc1234')")
    parser.add_argument("--out", type=Path, default=OUT, help="work folder")
    parser.add_argument("--from-record", action="store_true",
                        help=f"write the tables and the plot again from {shown(RECORD)} "
                             "without simulating")
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        parser.error("--workers must be at least 1")
    corners = [corner.name for corner in kits.SKY130.corners]
    if args.from_record:
        return from_record(corners)
    try:
        if "tt" not in corners:
            raise RivalsError("the kit has no tt corner")
        table = table_one(args.signoff, corners)
        # sign-off empties its folder on every run, so the netlists are copied first
        netlists = args.out / "netlists"
        if netlists.exists():
            shutil.rmtree(netlists)
        shutil.copytree(args.signoff / "netlists", netlists)
        simulated = simulate(netlists, corners, args.workers, args.out)
    except (RivalsError, common.BenchError, engine.EngineError, strike.StrikeError,
            search.SearchError, report.ReportError, OSError) as error:
        print(f"rivals: error: {error}", file=sys.stderr)
        return 1
    runs = args.run or "run not named"
    RECORD.write_text(json.dumps({"generated": f"by lowrad.rivals ({runs}); do not edit",
                                  "table_1": {f"{cell}/{corner}": entry
                                              for (cell, corner), entry in table.items()},
                                  "simulated": simulated}, indent=1) + "\n")
    write_tables(TABLES, table, simulated, corners, runs)
    plot(PLOT, simulated)
    print(f"rivals: wrote {shown(RECORD)}, {shown(TABLES)} and "
          f"{shown(PLOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
