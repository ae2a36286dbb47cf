"""Hold static noise margin of the RATF2 cell, from DC and transient butterflies."""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lowrad import engine, kits, snm, spice
from lowrad.benches import common

CELL = "ratf2"
PORTS = ("bl", "blb", "wl", "rl", "rlb", "vdd", "vss")
PROBED = ("q", "qb")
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


# Cell subcircuit with q and qb as ports

def probe_subckt(netlist, cell=CELL, name=None):
    """The cell's subcircuit renamed, with q and qb added as ports.

    Returns the text, its ports and the gate nodes found in its body.
    """
    try:
        subckt = spice.read_subckt(netlist, cell)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    netlist = subckt.path
    ports = subckt.ports
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise BenchError(f"{netlist}: subcircuit {cell} lacks port {', '.join(missing)}")
    extra = [port for port in ports if port not in PORTS + PROBED]
    if extra:
        raise BenchError(f"{netlist}: subcircuit {cell} has unknown port {', '.join(extra)}")

    nets = subckt.nets()
    for net in PROBED:
        if net not in nets and net not in ports:
            raise BenchError(f"{netlist}: no net {net} inside subcircuit {cell}")

    new_ports = ports + [net for net in PROBED if net not in ports]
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


def deck(settings, subckt, ports, gates):
    vdd = settings.vdd
    stop = _phase_start(len(EXPERIMENTS) + 1)
    nets = {port: port for port in PORTS}
    nets["vss"] = "0"
    nodes = " ".join(nets.get(port, port) for port in ports)
    step = vdd / (DC_POINTS - 1)
    saved = "v(q) v(qb) " + " ".join(f"v(xcell.{gate})" for gate in gates)
    source_q, control_q = force_points(vdd, "q")
    source_qb, control_qb = force_points(vdd, "qb")
    return f"""\
* hold_snm testbench of {CELL}, generated by lowrad.benches.hold_snm
.include {settings.header.resolve()}
.include {settings.netlist.resolve()}

{subckt}

.temp {settings.temp:g}

* supply and control lines
Vdd vdd 0 {vdd:g}
Vrl rl 0 dc {vdd:g} {_pwl(rl_points(vdd))}
Vrlb rlb 0 dc 0 {_pwl(rl_points(vdd, invert=True))}
Vwl wl 0 dc 0 {_pwl(write_points(vdd, "wl"))}
Vbl bl 0 dc {vdd:g} {_pwl(write_points(vdd, "bl"))}
Vblb blb 0 dc {vdd:g} {_pwl(write_points(vdd, "blb"))}

Xcell {nodes} {CELL}_hold_snm

* forcing sources, each behind an ideal switch
Vforce_q force_q 0 dc 0 {_pwl(source_q)}
Sforce_q force_q q close_q 0 force_switch
Vclose_q close_q 0 dc 0 {_pwl(control_q)}
Vforce_qb force_qb 0 dc {vdd:g} {_pwl(source_qb)}
Sforce_qb force_qb qb close_qb 0 force_switch
Vclose_qb close_qb 0 dc 0 {_pwl(control_qb)}
.model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

alter vclose_q dc = 1
dc vforce_q 0 {vdd:g} {step:.6g}
wrdata dc_q.txt v(q) v(qb)
alter vclose_q dc = 0

alter vclose_qb dc = 1
dc vforce_qb 0 {vdd:g} {step:.6g}
wrdata dc_qb.txt v(q) v(qb)
alter vclose_qb dc = 0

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
    (workdir / "hold_snm.sp").write_text(text)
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


def dc_curves(settings):
    curves = []
    for forced, response in (("q", "qb"), ("qb", "q")):
        path = settings.workdir / f"dc_{forced}.txt"
        table = snm.read_sweep(path)
        x = _vector(table, f"v({forced})", path)
        y = _vector(table, f"v({response})", path)
        if x.size < DC_POINTS - 1 or abs(x[-1] - settings.vdd) > 0.01 * settings.vdd:
            raise BenchError(f"{path}: DC sweep of {forced} stopped at {x[-1]:.4g} V")
        curves.append(snm.transfer_curve(x, y, name=f"DC sweep of {forced}"))
    return curves


def tran_curves(settings, gates):
    path = settings.workdir / "tran.txt"
    table = snm.read_sweep(path)
    time = _vector(table, "time", path) * 1e9
    stop = _phase_start(len(EXPERIMENTS) + 1)
    if time[-1] < stop - 1e-3:
        raise BenchError(f"{path}: transient stopped at {time[-1]:.4g} ns")
    q = _vector(table, "v(q)", path)
    qb = _vector(table, "v(qb)", path)
    vdd = settings.vdd

    curves, levels = {}, {}
    for index, (value, forced) in enumerate(EXPERIMENTS, 1):
        start = _phase_start(index)

        # The write must have flipped the cell before the source joins
        before = start + CONNECT - 0.5
        q_level, qb_level = np.interp(before, time, q), np.interp(before, time, qb)
        if abs(q_level - vdd * value) > 0.1 * vdd or abs(qb_level - vdd * (1 - value)) > 0.1 * vdd:
            raise BenchError(f"write of q = {value} failed at {start:g} ns: "
                             f"q = {q_level:.3f} V, qb = {qb_level:.3f} V")
        for gate in gates:
            trace = _vector(table, f"v(xcell.{gate})", path)
            levels.setdefault((value, gate), float(np.interp(before, time, trace)))

        inside = (time >= start + RAMP_START - 1e-6) & (time <= start + RAMP_END + 1e-6)
        x, y = (q, qb) if forced == "q" else (qb, q)
        x, y = x[inside], y[inside]
        rising = x[-1] > x[0]
        keep = [0]
        for point in range(1, x.size):
            if (x[point] > x[keep[-1]]) == rising and x[point] != x[keep[-1]]:
                keep.append(point)
        name = f"transient sweep of {forced} after writing q = {value}"
        curves[(value, forced)] = snm.transfer_curve(x[keep], y[keep], name=name)
    return curves, levels


def measure(settings):
    subckt, ports, gates = probe_subckt(settings.netlist)
    simulate(settings, deck(settings, subckt, ports, gates))
    dc_b, dc_a = dc_curves(settings)
    tran, levels = tran_curves(settings, gates)

    dc_q0, dc_q1 = snm.lobes(dc_b, dc_a)
    tran_q0 = snm.lobes(tran[(0, "q")], tran[(0, "qb")])[0]
    tran_q1 = snm.lobes(tran[(1, "q")], tran[(1, "qb")])[1]
    squares = {"dc_q0": dc_q0, "dc_q1": dc_q1, "tran_q0": tran_q0, "tran_q1": tran_q1}
    curves = {"dc": (dc_b, dc_a), "tran_q0": (tran[(0, "q")], tran[(0, "qb")]),
              "tran_q1": (tran[(1, "q")], tran[(1, "qb")])}
    return squares, curves, levels


# Butterfly plot

def plot(path, settings, squares, curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(figsize=(6, 6))
    styles = {"dc": ("black", "-"), "tran_q0": ("tab:blue", "--"), "tran_q1": ("tab:red", "--")}
    for key, (curve_b, curve_a) in curves.items():
        color, line = styles[key]
        label = "DC" if key == "dc" else f"transient, q = {key[-1]} written"
        axes.plot(curve_b.forced, curve_b.response, color=color, linestyle=line, label=label)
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
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title(f"{CELL} hold butterfly, VDD = {settings.vdd:g} V, {settings.temp:g} C")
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
        description="Hold static noise margin of ratf2. Under signoff the settings come "
                    "from the SIGNOFF_* variables; options override them.")
    common.add_arguments(parser, CELL, "hold_snm")
    parser.add_argument("--plot", type=Path, help="draw the butterflies and squares to this PNG")
    parser.add_argument("--gates", action="store_true",
                        help="also print the gate-node levels just after each write")
    args = parser.parse_args(argv)
    common.check_arguments(parser, args)
    if args.netlist and len(args.netlist) > 1:
        parser.error("--netlist is given once")
    return args


def resolve(args):
    found = common.resolve(args, CELL, "hold_snm")
    return Settings(found.netlist, found.header, found.vdd, found.temp, found.workdir,
                    args.plot, args.gates)


def main(argv=None):
    args = parse_arguments(sys.argv[1:] if argv is None else argv)
    try:
        settings = resolve(args)
        squares, curves, levels = measure(settings)
        if settings.plot:
            plot(settings.plot, settings, squares, curves)
    except (BenchError, snm.SnmError, kits.KitError, OSError) as error:
        print(f"hold_snm: error: {error}", file=sys.stderr)
        return 1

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
