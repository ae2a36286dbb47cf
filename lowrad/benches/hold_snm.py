"""Hold static noise margin of a cell (ratf2 unless --cell), from DC and transient butterflies."""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lowrad import engine, kits, netlist, snm, spice
from lowrad.benches import common

CELL = "ratf2"
SIDES = ("q", "qb")
GATES = ("xpa", "xna", "xpb", "xnb")
DC_POINTS = 901
NGSPICE_TIMEOUT = 600

# Timing of one RL period of the transient, in ns from RL rising
PERIOD = 220.0
RL_HIGH = 200.0
EDGE = 0.1
DATA_ON, WL_ON, WL_OFF, DATA_OFF = 2.0, 4.0, 12.0, 14.0
CONNECT = 20.0
# The switch closes with its source at the written level and the ramp starts
# 1 ns later. The ramp must end before RL falls at 200 ns, since the switches
# then open and the gate nodes float. We take the longest ramp that fits with
# some room, because a faster one reads high: a gate node that follows the
# forced node through a weak switch lags behind it and keeps its inverter
# strong. At tt the transient margin reads 1 mV above the DC one with a
# 560 ns ramp, 8 mV with 160 ns and 18 mV with 80 ns.
RAMP_START, RAMP_END = 21.0, 181.0
RELEASE = 190.0
MAX_STEP = 0.5

# Written value and forced node of each RL period after the first, which only
# writes q = 1. Each transient sweep follows its own write through the bit
# lines, so the gate nodes start from their after-write levels, a threshold
# off the rail. Every ramp ends in the opposite state, so every write flips
# the cell.
EXPERIMENTS = (
    (0, "q"),
    (0, "qb"),
    (1, "q"),
    (1, "qb"),
)

FAILURE = engine.FAILURE


BenchError = common.BenchError


@dataclass
class Settings:
    netlist: Path
    header: Path
    vdd: float
    temp: float
    workdir: Path
    plot: Path = None
    gates: bool = False
    cell: str = CELL
    kit: kits.Kit = kits.SKY130


# Cell subcircuit with its data nodes as ports

def layout_of(cell):
    """Ports and data nodes of the kit-neutral cell: (ports, {"q": nodes, "qb": nodes})."""
    try:
        neutral = netlist.cell_named(cell)
        true, complement = neutral.data_nodes()
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    return tuple(neutral.ports), dict(zip(SIDES, (true, complement)))


def probed(sides):
    return [node for side in SIDES for node in sides[side]]


def probe_subckt(path, cell=CELL, name=None):
    """The cell's subcircuit renamed, with its data nodes added as ports.

    Returns the text, its ports and the gate nodes found in its body.
    """
    expected, sides = layout_of(cell)
    nodes = probed(sides)
    try:
        subckt = spice.read_subckt(path, cell)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    path = subckt.path
    ports = subckt.ports
    missing = [port for port in expected if port not in ports]
    if missing:
        raise BenchError(f"{path}: subcircuit {cell} lacks port {', '.join(missing)}")
    extra = [port for port in ports if port not in expected + tuple(nodes)]
    if extra:
        raise BenchError(f"{path}: subcircuit {cell} has unknown port {', '.join(extra)}")

    nets = subckt.nets()
    for net in nodes:
        if net not in nets and net not in ports:
            raise BenchError(f"{path}: no net {net} inside subcircuit {cell}")

    new_ports = ports + [net for net in nodes if net not in ports]
    text = subckt.text(name or f"{cell}_hold_snm", new_ports)
    return text, new_ports, sorted(nets & set(GATES))


# Stimulus

def _pwl(points):
    text = " ".join(f"{time:.4f}n {value:.6g}" for time, value in points)
    return f"pwl({text})"


def _phase_start(index):
    return index * PERIOD


def rl_points(vdd, invert=False):
    high, low = (0.0, vdd) if invert else (vdd, 0.0)
    points = [(0.0, high)]
    for index in range(len(EXPERIMENTS) + 1):
        start = _phase_start(index)
        if index:
            points += [(start, low), (start + EDGE, high)]
        points += [(start + RL_HIGH, high), (start + RL_HIGH + EDGE, low)]
    return points


def written_values():
    return [1] + [value for value, _ in EXPERIMENTS]


def write_points(vdd, line):
    """WL, or a bit line that is pulled low to write its value."""
    points = [(0.0, 0.0 if line == "wl" else vdd)]
    for index, value in enumerate(written_values()):
        start = _phase_start(index)
        if line == "wl":
            on, off, level = WL_ON, WL_OFF, vdd
        else:
            pulled = (line == "bl" and value == 0) or (line == "blb" and value == 1)
            if not pulled:
                continue
            on, off, level = DATA_ON, DATA_OFF, 0.0
        rest = points[-1][1]
        points += [(start + on, rest), (start + on + EDGE, level),
                   (start + off, level), (start + off + EDGE, rest)]
    return points


def force_points(vdd, node):
    """Level of the forcing source on node, and the control of its switch."""
    level = 0.0 if node == "q" else vdd
    source, control = [(0.0, level)], [(0.0, 0.0)]
    for index, (value, forced) in enumerate(EXPERIMENTS, 1):
        if forced != node:
            continue
        start = _phase_start(index)
        written = vdd * (value if node == "q" else 1 - value)
        if abs(written - level) > 1e-9:
            raise BenchError("forcing source does not start at the written level")
        level = vdd - written
        source += [(start + RAMP_START, written), (start + RAMP_END, level)]
        control += [(start + CONNECT, 0.0), (start + CONNECT + EDGE, 1.0),
                    (start + RELEASE, 1.0), (start + RELEASE + EDGE, 0.0)]
    return source, control


def forcing(vdd, side, nodes):
    """Forcing source of one side, with an ideal switch to each of its nodes."""
    source, control = force_points(vdd, side)
    start = 0 if side == "q" else f"{vdd:g}"
    lines = [f"Vforce_{side} force_{side} 0 dc {start} {_pwl(source)}"]
    lines += [f"Sforce_{node} force_{side} {node} close_{side} 0 force_switch" for node in nodes]
    lines.append(f"Vclose_{side} close_{side} 0 dc 0 {_pwl(control)}")
    return "\n".join(lines)


def deck(settings, subckt, ports, gates):
    vdd, cell = settings.vdd, settings.cell
    _, sides = layout_of(cell)
    nodes = probed(sides)
    stop = _phase_start(len(EXPERIMENTS) + 1)
    nets = {port: port for port in ports}
    nets["vss"] = "0"
    instance = " ".join(nets[port] for port in ports)
    step = vdd / (DC_POINTS - 1)
    data = " ".join(f"v({node})" for node in nodes)
    saved = data + " " + " ".join(f"v(xcell.{gate})" for gate in gates)
    init = "".join(line + "\n" for line in settings.kit.init_lines())
    refresh = ""
    if "rl" in ports:
        refresh = (f"Vrl rl 0 dc {vdd:g} {_pwl(rl_points(vdd))}\n"
                   f"Vrlb rlb 0 dc 0 {_pwl(rl_points(vdd, invert=True))}\n")
    sweeps = "\n".join(f"""\
alter vclose_{side} dc = 1
dc vforce_{side} 0 {vdd:g} {step:.6g}
wrdata dc_{side}.txt {data}
alter vclose_{side} dc = 0
""" for side in SIDES)
    return f"""\
* hold_snm testbench of {cell}, generated by lowrad.benches.hold_snm
.include {settings.header.resolve()}
.include {settings.netlist.resolve()}

{subckt}

.temp {settings.temp:g}

* supply and control lines
Vdd vdd 0 {vdd:g}
{refresh}Vwl wl 0 dc 0 {_pwl(write_points(vdd, "wl"))}
Vbl bl 0 dc {vdd:g} {_pwl(write_points(vdd, "bl"))}
Vblb blb 0 dc {vdd:g} {_pwl(write_points(vdd, "blb"))}

Xcell {instance} {cell}_hold_snm

* forcing sources, each behind an ideal switch
{forcing(vdd, "q", sides["q"])}
{forcing(vdd, "qb", sides["qb"])}
.model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
{init}set wr_singlescale
set wr_vecnames
set numdgt=10

{sweeps}
tran 0.1n {stop:g}n 0 {MAX_STEP}n
wrdata tran.txt {saved}
quit
.endc
.end
"""


# Simulation

def simulate(settings, text):
    workdir = settings.workdir
    workdir.mkdir(parents=True, exist_ok=True)
    for name in ("dc_q.txt", "dc_qb.txt", "tran.txt"):
        (workdir / name).unlink(missing_ok=True)
    common.save_deck(settings, "hold_snm.sp", text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "hold_snm.sp"], cwd=workdir, env=environment,
            capture_output=True, text=True, timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise BenchError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran longer than {NGSPICE_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (workdir / "hold_snm.log").write_text(log)
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed: {reason} (see {workdir / 'hold_snm.log'})")


def _vector(table, name, path):
    if name not in table:
        raise BenchError(f"{path}: vector {name} missing")
    return table[name]


def named(nodes):
    return ", ".join(nodes)


def spread(traces):
    """Largest difference among the nodes of one side, over the sweep, V."""
    stacked = np.vstack(list(traces))
    return float(np.max(stacked.max(axis=0) - stacked.min(axis=0)))


def dc_curves(settings, sides):
    """The curves of both DC sweeps, by forced side and responding node, and the spread
    of each sweep's responses."""
    curves, spreads = {}, {}
    for forced, response in (("q", "qb"), ("qb", "q")):
        path = settings.workdir / f"dc_{forced}.txt"
        table = snm.read_sweep(path)
        x = _vector(table, f"v({sides[forced][0]})", path)
        if x.size < DC_POINTS - 1 or abs(x[-1] - settings.vdd) > 0.01 * settings.vdd:
            raise BenchError(f"{path}: DC sweep of {named(sides[forced])} stopped at {x[-1]:.4g} V")
        found = {node: _vector(table, f"v({node})", path) for node in sides[response]}
        name = f"DC sweep of {named(sides[forced])}"
        curves[forced] = {node: snm.transfer_curve(x, y, name=name) for node, y in found.items()}
        spreads[name] = spread(found.values())
    return curves, spreads


def tran_curves(settings, sides, gates):
    path = settings.workdir / "tran.txt"
    table = snm.read_sweep(path)
    time = _vector(table, "time", path) * 1e9
    stop = _phase_start(len(EXPERIMENTS) + 1)
    if time[-1] < stop - 1e-3:
        raise BenchError(f"{path}: transient stopped at {time[-1]:.4g} ns")
    traces = {node: _vector(table, f"v({node})", path) for node in probed(sides)}
    vdd = settings.vdd

    curves, levels, spreads = {}, {}, {}
    for index, (value, forced) in enumerate(EXPERIMENTS, 1):
        start = _phase_start(index)

        # The write must have flipped the cell before the source joins
        before = start + CONNECT - 0.5
        written = {node: vdd * (value if side == "q" else 1 - value)
                   for side in SIDES for node in sides[side]}
        found = {node: float(np.interp(before, time, traces[node])) for node in written}
        if any(abs(found[node] - level) > 0.1 * vdd for node, level in written.items()):
            text = ", ".join(f"{node} = {level:.3f} V" for node, level in found.items())
            raise BenchError(f"write of q = {value} failed at {start:g} ns: {text}")
        for gate in gates:
            trace = _vector(table, f"v(xcell.{gate})", path)
            levels.setdefault((value, gate), float(np.interp(before, time, trace)))

        inside = (time >= start + RAMP_START - 1e-6) & (time <= start + RAMP_END + 1e-6)
        response = "qb" if forced == "q" else "q"
        x = traces[sides[forced][0]][inside]
        rising = x[-1] > x[0]
        keep = [0]
        for point in range(1, x.size):
            if (x[point] > x[keep[-1]]) == rising and x[point] != x[keep[-1]]:
                keep.append(point)
        name = f"transient sweep of {named(sides[forced])} after writing q = {value}"
        curves[(value, forced)] = {
            node: snm.transfer_curve(x[keep], traces[node][inside][keep], name=name)
            for node in sides[response]}
        spreads[name] = spread(traces[node][inside] for node in sides[response])
    return curves, levels, spreads


def worst_squares(curves_b, curves_a):
    """The least square of each lobe over every pair of responding nodes, with that pair.

    curves_b are the responses with the q side forced, curves_a those with the
    qb side forced, each by node. With one node a side there is one pair.
    """
    least = [None, None]
    for node_b, curve_b in curves_b.items():
        for node_a, curve_a in curves_a.items():
            for lobe, square in enumerate(snm.lobes(curve_b, curve_a)):
                if least[lobe] is None or square.side < least[lobe][0].side:
                    least[lobe] = (square, node_b, node_a)
    return least


def measure(settings, notes=None):
    """Squares, curves and gate levels of the cell; notes, when a list, gets a line on
    which nodes set each square of a cell with more than one node a side."""
    subckt, ports, gates = probe_subckt(settings.netlist, settings.cell)
    _, sides = layout_of(settings.cell)
    simulate(settings, deck(settings, subckt, ports, gates))
    dc, spreads = dc_curves(settings, sides)
    tran, levels, tran_spreads = tran_curves(settings, sides, gates)
    spreads.update(tran_spreads)

    dc_q0, dc_q1 = worst_squares(dc["q"], dc["qb"])
    picked = {"dc_q0": dc_q0, "dc_q1": dc_q1,
              "tran_q0": worst_squares(tran[(0, "q")], tran[(0, "qb")])[0],
              "tran_q1": worst_squares(tran[(1, "q")], tran[(1, "qb")])[1]}
    squares = {key: found[0] for key, found in picked.items()}
    curves = {"dc": (dc["q"], dc["qb"]), "tran_q0": (tran[(0, "q")], tran[(0, "qb")]),
              "tran_q1": (tran[(1, "q")], tran[(1, "qb")])}

    if notes is not None and any(len(nodes) > 1 for nodes in sides.values()):
        for key, (square, node_b, node_a) in picked.items():
            notes.append(f"{key}: {square.side:.4f} V, the worse pair reads {node_b} with "
                         f"{named(sides['q'])} forced and {node_a} with "
                         f"{named(sides['qb'])} forced")
        for name, width in spreads.items():
            notes.append(f"{name}: responding nodes at most {width * 1e3:.1f} mV apart")
    return squares, curves, levels


# Butterfly plot

def plot(path, settings, squares, curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    _, sides = layout_of(settings.cell)
    figure, axes = plt.subplots(figsize=(6, 6))
    styles = {"dc": ("black", "-"), "tran_q0": ("tab:blue", "--"), "tran_q1": ("tab:red", "--")}
    for key, (curves_b, curves_a) in curves.items():
        color, line = styles[key]
        label = "DC" if key == "dc" else f"transient, q = {key[-1]} written"
        for curve_b in curves_b.values():
            axes.plot(curve_b.forced, curve_b.response, color=color, linestyle=line, label=label)
            label = None
        for curve_a in curves_a.values():
            axes.plot(curve_a.response, curve_a.forced, color=color, linestyle=line)
    notes = []
    for key, square in squares.items():
        color = styles["dc" if key.startswith("dc") else key][0]
        axes.add_patch(Rectangle(square.corner, square.side, square.side, fill=False,
                                 edgecolor=color, linewidth=1.2))
        notes.append(f"{key.replace('_', ' ')}: {square.side * 1e3:.0f} mV")
    axes.text(0.03, 0.03, "\n".join(notes), transform=axes.transAxes, fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})
    axes.set_xlim(0, settings.vdd)
    axes.set_ylim(0, settings.vdd)
    axes.set_aspect("equal")
    axes.set_xlabel(f"{named(sides['q'])} (V)")
    axes.set_ylabel(f"{named(sides['qb'])} (V)")
    axes.set_title(f"{settings.cell} hold butterfly, VDD = {settings.vdd:g} V, {settings.temp:g} C")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120, bbox_inches="tight")
    plt.close(figure)


# Command line

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="lowrad bench hold-snm",
        description="Hold static noise margin of ratf2 or the --cell. Under signoff the "
                    "settings come from the SIGNOFF_* variables; options override them. A cell "
                    "with two nodes a side (dice) has both forced from one source and is judged "
                    "on the worse of the two responding nodes.")
    common.add_arguments(parser, "CELL", "hold_snm")
    common.add_cell_argument(parser)
    parser.add_argument("--plot", type=Path, help="draw the butterflies and squares to this PNG")
    parser.add_argument("--gates", action="store_true",
                        help="also print the gate-node levels just after each write")
    args = parser.parse_args(argv)
    common.check_arguments(parser, args)
    if args.netlist and len(args.netlist) > 1:
        parser.error("--netlist is given once")
    return args


def resolve(args):
    found = common.resolve(args, args.cell, common.folder("hold_snm", args.cell))
    return Settings(found.netlist, found.header, found.vdd, found.temp, found.workdir,
                    args.plot, args.gates, args.cell, found.kit)


def main(argv=None):
    args = parse_arguments(sys.argv[1:] if argv is None else argv)
    try:
        settings = resolve(args)
        notes = []
        squares, curves, levels = measure(settings, notes)
        if settings.plot:
            plot(settings.plot, settings, squares, curves)
    except (BenchError, snm.SnmError, kits.KitError, OSError) as error:
        print(f"hold_snm: error: {error}", file=sys.stderr)
        return 1

    for line in notes:
        print(f"hold_snm: {settings.cell}: {line}", file=sys.stderr)

    if settings.gates:
        for (value, gate), level in sorted(levels.items()):
            print(f"{gate}_after_write_q{value} = {level:.4f}")
    for key, square in squares.items():
        print(f"snm_{key}_v = {square.side:.4f}")
    worst = min(square.side for square in squares.values())
    print(f"snm_per_vdd = {worst / settings.vdd:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
