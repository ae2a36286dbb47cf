"""The strike testbench shared by strike_rl_low, strike_read, strike_margin and qcrit_rl_high.

One deck, lowrad/benches/strike.sp, holds the refresh line, the write and
read stimulus, and every cell of the bench in a wrapper with a strike
source on each storage node. Each case is a set of .param values, so a
worker parses the models once and then runs case after case.
"""

import argparse
import csv
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from lowrad import engine, kits, netlist, spice, strike
from lowrad.benches import common

TEMPLATE = Path(__file__).with_name("strike.sp")

# Refresh line, from the d_pwm: RL high 0 to 200 ns, low to 1000 ns, high to 1200 ns
RL_FALL = 200e-9
RL_RISE = 1000e-9
RL_NEXT_FALL = 1200e-9
SETTLE = 0.2e-9

# Second write: WL high from tw to tw + 10 ns (50 % points 50 ps later). The
# late one has WL falling 2 ns before RL falls. The bit lines let go of the
# written data at tw + 12 ns, or as WL falls for a precharge right after it.
WRITES = {"early": 25e-9, "late": RL_FALL - 12e-9}
WL_FALL = 10.05e-9
RELEASES = {"held": 12e-9, "precharged": 10e-9}

# RL-low strikes start 2 ns after RL falls, or end (1 ns after their start)
# 1 ns before RL rises. RL-high strikes land 1 ns after WL falls.
STRIKES = {
    "early": RL_FALL + 2e-9,
    "late": RL_RISE - 1e-9 - strike.WINDOW,
    "high": WRITES["early"] + WL_FALL + 1e-9,
}
# Supply ripple: 100 mV peak to peak at 100 MHz with 100 ps edges
RIPPLE = 0.1
RIPPLE_PERIOD = 10e-9
RIPPLE_EDGE = 100e-12
EDGES = {"rising": 1, "falling": -1}

READ_DELAY = 10e-9
READ_SENSE = 50e-3
NO_READ = 10e-6
MAX_STEP = 1e-9
RAIL_BAND = 0.1


@dataclass(frozen=True)
class Case:
    site: strike.Site
    value: int
    write: str = "early"
    strike: str = "early"
    bitlines: str = "vdd"
    read: bool = False
    delay: float = 0.0
    second: object = None   # a strike.Site
    share: tuple = (1, 0)
    edge: str = None
    release: str = "held"

    @property
    def cell(self):
        return self.site.cell

    @property
    def strike_time(self):
        return STRIKES[self.strike] + self.delay

    @property
    def read_time(self):
        return self.strike_time + READ_DELAY if self.read else NO_READ

    @property
    def stop(self):
        return RL_FALL if self.strike == "high" else RL_NEXT_FALL

    @property
    def judged_at(self):
        return self.stop - SETTLE

    def charges(self, total):
        """Charge of each struck site, in fC."""
        first, second = self.share
        if self.second is None:
            return {self.site: total}
        return {self.site: total * first / (first + second),
                self.second: total * second / (first + second)}

    def label(self):
        where = str(self.site)
        if self.second is not None:
            where += f" + {self.second} at {self.share[0]}:{self.share[1]}"
        text = (f"{self.cell} {where} q={self.value} write={self.write} "
                f"strike={self.strike} bitlines={self.bitlines}")
        if self.edge:
            text += f" supply={self.edge}"
        if self.release != "held":
            text += f" release={self.release}"
        return text + (f" delay={self.delay * 1e9:g}ns" if self.delay else "")


def timings(refreshed=True, short=False):
    """Write and strike timings: both of each while RL is low, or one strike after the
    write for a cell without refresh lines, which holds the same at any time. The
    short form of the stretch benches keeps the late write with the late strike."""
    if refreshed:
        if short:
            return [("late", "late")]
        return [(write, when) for write in WRITES for when in ("early", "late")]
    return [("early", "high")]


def rl_low_cases(sites, read=False, refreshed=True, short=False):
    """Every site, stored value, write timing, strike timing and bit-line level."""
    return [Case(site, value, write, when, bitlines, read)
            for site in sites for value in (1, 0) for write, when in timings(refreshed, short)
            for bitlines in ("vdd", "opposite")]


def short_option(parser):
    parser.add_argument("--short", action="store_true",
                        help="the late write and the late strike alone, as sign-off runs "
                             "this stretch bench")
    return ["short"]


def ripple_cases(sites):
    """The cases of strike_rl_low, each with the strike on a rising and on a falling supply edge."""
    return [Case(case.site, case.value, case.write, case.strike, case.bitlines, edge=edge)
            for case in rl_low_cases(sites) for edge in EDGES]


SHARES = ((1, 1), (2, 1), (1, 2))


def double_cases(sites, refreshed=True, shares=SHARES, short=False):
    """Every pair of sites on two different nodes, at each charge ratio, with the RL-low timings.

    The order only sets how many runs the least-first search takes. Pairs of
    gate nodes, late writes and late strikes come first, because two gate
    nodes struck just before the refresh leave both data nodes floating when
    the switches close, and the search then starts near the least.
    """
    data = {"q", "qb"}
    pairs = [(first, second) for index, first in enumerate(sites) for second in sites[index + 1:]
             if first.node != second.node]
    pairs.sort(key=lambda pair: sum(site.node in data for site in pair))
    order = [(write, when) for write in ("late", "early") for when in ("late", "early")]
    if short:
        order = timings(refreshed, short)
    if not refreshed:
        order = timings(False)
    return [Case(first, value, write, when, bitlines, second=second, share=share)
            for write, when in order for first, second in pairs for value in (1, 0)
            for share in shares for bitlines in ("vdd", "opposite")]


def zero_key(case):
    """Runs with no charge differ only in their stimulus, not in the site or strike time."""
    return (case.cell, case.value, case.write, case.bitlines, case.strike == "high", case.read,
            case.edge, case.strike if case.edge else None, case.release)


# Deck

def _number(value):
    return f"{value:.6g}"


def ripple_delay(time):
    """Delay of the ripple source that puts the 50 % point of its first edge kind at time."""
    return (time - RIPPLE_EDGE / 2) % RIPPLE_PERIOD


def supply(ripple=False):
    if not ripple:
        return "Vdd vdd 0 {vdd}"
    half, edge, period = RIPPLE / 2, RIPPLE_EDGE, RIPPLE_PERIOD
    return "\n".join([
        "* 100 mV square ripple at 100 MHz, 100 ps edges; the first edge is rising for",
        "* rsign = 1 and falling for rsign = -1, and starts at tripple",
        ".param rsign=1 tripple=0",
        f"Vdd vdd 0 pulse({{vdd-rsign*{half:g}}} {{vdd+rsign*{half:g}}} {{tripple}} {edge:g} {edge:g} "
        f"{period / 2 - edge:g} {period:g})",
    ])


def parameters(case, charge, sites):
    values = {
        "value": case.value,
        "tw": _number(WRITES[case.write]),
        "trel": _number(RELEASES[case.release]),
        "hold": 1 if case.bitlines == "opposite" else 0,
        "ts": _number(case.strike_time),
        "tr": _number(case.read_time),
    }
    struck = case.charges(charge)
    for site in sites:
        values[site.parameter] = _number(struck.get(site, 0.0))
    if case.edge:
        values["rsign"] = EDGES[case.edge]
        values["tripple"] = _number(ripple_delay(case.strike_time))
    return values


def refresh(vdd):
    """RL and RLB from the XSPICE d_pwm, each through a kit buffer: high 0 to 200 ns of every 1 us."""
    return "\n".join([
        ".model refresh d_pwm(cntl_array=[0 1] dc_array=[0.2 0.2] frequency=1e6 init_phase=288)",
        ".model invert d_inverter(rise_delay=1e-11 fall_delay=1e-11)",
        f".model bridge dac_bridge(out_low=0 out_high={vdd:g} t_rise=1e-10 t_fall=1e-10)",
        "Vduty duty 0 0.5",
        "Arefresh duty rl_digital refresh",
        "Ainvert rl_digital rlb_digital invert",
        "Abridge [rl_digital rlb_digital] [rl_bridge rlb_bridge] bridge",
        "Xrl rl_bridge rl vdd 0 line_driver",
        "Xrlb rlb_bridge rlb vdd 0 line_driver",
    ])


def init(kit):
    """Lines of the .control block that load the kit's compiled models."""
    return "\n".join(kit.init_lines())


def driver(kit):
    n, p = kit.devices["nlv"], kit.devices["plv"]
    size = kit.size
    length = size(kit.min_length_um)
    return "\n".join([
        f"{kit.prefix}p1 mid in vdd vdd {p} w={size(0.84)} l={length}",
        f"{kit.prefix}n1 mid in vss vss {n} w={size(0.42)} l={length}",
        f"{kit.prefix}p2 out mid vdd vdd {p} w={size(1.68)} l={length}",
        f"{kit.prefix}n2 out mid vss vss {n} w={size(0.84)} l={length}",
    ])


def instance(cell, wrapper):
    nets = {port: port for port in wrapper.ports}
    nets["vss"] = "0"
    return f"X{cell} {' '.join(nets[port] for port in wrapper.ports)} {wrapper.name}"


def settled_start(wrappers):
    """Nodesets that hold each cell at the opposite of the value under test."""
    lines = []
    for cell, wrapper in wrappers.items():
        true, complement = wrapper.data
        levels = [f"v(x{cell}.{node})={{vdd*(1-value)}}" for node in true]
        levels += [f"v(x{cell}.{node})={{vdd*value}}" for node in complement]
        lines.append(".nodeset " + " ".join(levels))
    return "\n".join(lines)


def current_of(site):
    return f"@i.x{site.cell}.{site.source}[current]"


def current_vector(case):
    return current_of(case.site)


def node_vector(case, node):
    return f"v(x{case.cell}.{node})"


def saved_vectors(wrappers):
    return tuple(current_of(site) for wrapper in wrappers.values() for site in wrapper.sites)


def analysis(stop):
    return f"tran 0.1n {_number(stop)} 0 {_number(MAX_STEP)}"


def control(case, charge, wrappers):
    judged = _number(case.judged_at)
    true, complement = wrappers[case.cell].data
    lines = [
        f"* {case.label()}, {charge:g} fC",
        "save all " + " ".join(saved_vectors(wrappers)),
        analysis(case.stop),
    ]
    lines += [f"meas tran {node}_end find {node_vector(case, node)} at={judged}"
              for node in true + complement]
    lines += [
        f"let strike_current = {current_vector(case)}",
        "meas tran strike_charge integ strike_current from=0 to=" + _number(case.stop),
    ]
    if case.read:
        sensed = _number(case.read_time + 2.05e-9)
        lines += [f"meas tran bl_read find v(bl) at={sensed}",
                  f"meas tran blb_read find v(blb) at={sensed}"]
    return "\n".join(lines)


def render(settings, wrappers, case, charge, module, ripple=False, options=""):
    """The deck text, with case at charge (fC) as its own case."""
    sites = [site for wrapper in wrappers.values() for site in wrapper.sites]
    values = parameters(case, charge, sites)
    charges = " ".join(f"{site.parameter}={values[site.parameter]}" for site in sites)
    return Template(TEMPLATE.read_text()).substitute(
        title=f"strike testbench of {', '.join(wrappers)}",
        module=module,
        header=settings.header.resolve(),
        wrappers="\n\n".join(wrapper.text for wrapper in wrappers.values()),
        driver=driver(settings.kit),
        init=init(settings.kit),
        temp=f"{settings.temp:g}",
        vdd=f"{settings.vdd:g}",
        value=values["value"], tw=values["tw"], trel=values["trel"], hold=values["hold"],
        ts=values["ts"], tr=values["tr"],
        charges=charges,
        supply=supply(ripple),
        refresh=refresh(settings.vdd),
        options=options,
        pace=strike.pace_line(),
        instances="\n".join(instance(cell, wrapper) for cell, wrapper in wrappers.items()),
        start=settled_start(wrappers),
        control=control(case, charge, wrappers),
    )


def netlist_for(settings, cell):
    for path in settings.netlists:
        try:
            spice.read_subckt(path, cell)
        except spice.SpiceError as error:
            if "no .subckt" in str(error):
                continue
            raise common.BenchError(str(error)) from None
        return path
    names = ", ".join(str(path) for path in settings.netlists)
    raise common.BenchError(f"no .subckt {cell} in {names}")


# One run, in the worker

@dataclass
class Outcome:
    case: Case
    charge: float
    delivered: float
    q: float
    qb: float
    lost: bool
    closest: float          # least (q - qb) in the stored sense after the strike
    read: float = None      # bl - blb in the stored sense, at the end of the read
    read_wrong: bool = None
    low_end_off: bool = None
    ripple_pp: float = None
    ripple_period: float = None
    unwritten: bool = None  # the value was not there just before the strike


@dataclass(frozen=True)
class Task:
    case: Case
    charge: float
    vdd: float
    sites: tuple
    data: dict = None     # cell -> (nodes at the value, nodes at its complement)

    def nodes(self):
        if self.data is None:
            return ("q",), ("qb",)
        return self.data[self.case.cell]


def lost(q, qb, value, vdd):
    """The stored value is gone: wrong sign, or a data node off its rail.

    q and qb are levels, or sequences of them for a cell with more than one
    node on each side (dice); every pair across the two sides is judged.
    """
    true, complement = np.atleast_1d(q), np.atleast_1d(qb)
    if true.size == 0 or complement.size == 0:
        raise ValueError("no data node to judge")
    if value:
        apart = true.min() - complement.max()
    else:
        apart = complement.min() - true.max()
    if apart <= 0:
        return True
    band = RAIL_BAND * vdd
    return bool(np.any(np.abs(true - vdd * value) > band)
                or np.any(np.abs(complement - vdd * (1 - value)) > band))


def apart(true, complement, value):
    """Least distance between the two sides in the stored sense, point by point."""
    true, complement = np.atleast_2d(true), np.atleast_2d(complement)
    if value:
        return true.min(axis=0) - complement.max(axis=0)
    return complement.min(axis=0) - true.max(axis=0)


def ripple_of(time, supply_trace, start, stop):
    """Peak-to-peak and period of the supply between start and stop.

    The period is the mean spacing of the rising crossings of the middle level.
    """
    inside = (time >= start) & (time <= stop)
    values, times = supply_trace[inside], time[inside]
    if values.size < 3:
        raise engine.EngineError("too few supply points to measure the ripple")
    middle = (values.max() + values.min()) / 2
    above = values >= middle
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if rising.size < 2:
        raise engine.EngineError("fewer than two rising supply edges to measure the ripple period")
    crossings = [times[i] + (middle - values[i]) * (times[i + 1] - times[i])
                 / (values[i + 1] - values[i]) for i in rising]
    return float(values.max() - values.min()), float(np.mean(np.diff(crossings)))


def measure(worker, task):
    case, vdd = task.case, task.vdd
    struck = case.charges(task.charge)
    true, complement = task.nodes()
    vectors = [node_vector(case, node) for node in true + complement]
    vectors += [current_of(site) for site in struck]
    if case.read:
        vectors += ["v(bl)", "v(blb)"]
    if case.edge:
        vectors.append("v(vdd)")
    saved = tuple(current_of(site) for site in task.sites)
    found = worker.run(parameters(case, task.charge, task.sites),
                       analysis(case.stop), case.stop, vectors, saved)
    time = found["time"]
    delivered = 0.0
    for site, charge in struck.items():
        part = strike.charge_of(time, found[current_of(site)])
        try:
            strike.check_charge(part, charge * 1e-15)
        except strike.StrikeError as error:
            raise engine.EngineError(f"{case.label()}: {site}: {error}") from None
        delivered += part

    traces = [np.asarray(found[node_vector(case, node)]) for node in true + complement]
    stored, opposite = np.vstack(traces[:len(true)]), np.vstack(traces[len(true):])

    def levels(moment):
        return ([float(np.interp(moment, time, trace)) for trace in stored],
                [float(np.interp(moment, time, trace)) for trace in opposite])

    def rail(moment):
        return float(np.interp(moment, time, found["v(vdd)"])) if case.edge else vdd

    sense = 1 if case.value else -1
    at = case.judged_at
    ends = levels(at)
    after = time >= case.strike_time
    outcome = Outcome(case, task.charge, delivered * 1e15, ends[0][0], ends[1][0],
                      lost(*ends, case.value, rail(at)),
                      float(np.min(apart(stored[:, after], opposite[:, after], case.value))))
    before = case.strike_time - SETTLE
    outcome.unwritten = lost(*levels(before), case.value, rail(before))
    if case.edge:
        outcome.ripple_pp, outcome.ripple_period = ripple_of(
            time, found["v(vdd)"], RL_FALL - 100e-9, RL_FALL)
    if case.read:
        sensed = case.read_time + 2.05e-9
        difference = float(np.interp(sensed, time, found["v(bl)"])
                           - np.interp(sensed, time, found["v(blb)"])) * sense
        outcome.read = difference
        outcome.read_wrong = difference < READ_SENSE
        outcome.low_end_off = lost(*levels(RL_RISE - SETTLE), case.value, vdd)
    return outcome


# Bench frame

class Bench:
    """A loaded deck in a pool of workers, for one bench at one corner."""

    def __init__(self, settings, cells, name, module, workers=None, charge=0.0, read=False,
                 when="early", ripple=False, measure=measure, options=""):
        self.settings = settings
        self.name = name
        wrappers = {}
        for cell in cells:
            try:
                wrappers[cell] = strike.wrapper(netlist_for(settings, cell), cell, settings.kit)
            except strike.StrikeError as error:
                raise common.BenchError(str(error)) from None
        self.wrappers = wrappers
        self.sites = tuple(site for wrapper in wrappers.values() for site in wrapper.sites)
        self.data = {cell: wrapper.data for cell, wrapper in wrappers.items()}
        # the deck as written runs the first site's case alone
        # a deck of cells without refresh lines runs the strike after the write alone
        if not all(wrapper.refreshed for wrapper in wrappers.values()):
            when = "high"
        first = Case(self.sites[0], 1, strike=when, read=read,
                      edge="falling" if ripple else None)
        text = render(settings, wrappers, first, charge, module, ripple, options)
        common.save_deck(settings, f"{name}.sp", text)
        self.pool = engine.Pool(text, settings.workdir / "run", measure, workers, name=name,
                                startup=settings.kit.startup)

    def run(self, pairs, progress=True):
        tasks = [Task(case, float(charge), self.settings.vdd, self.sites, self.data)
                 for case, charge in pairs]
        return self.pool.map(tasks, progress)

    def upsets_many(self, pairs):
        return [outcome.lost for outcome in self.run(pairs, progress=False)]

    def close(self):
        self.pool.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def pair_columns(case):
    if case.second is None:
        return ["", ""]
    return [str(case.second), f"{case.share[0]}:{case.share[1]}"]


def write_table(path, outcomes):
    fields = ["cell", "node", "kind", "value", "write", "strike", "bitlines", "delay_ns",
              "second", "share", "supply", "charge_fc", "delivered_fc", "q_end", "qb_end", "lost",
              "closest", "unwritten", "read", "read_wrong", "low_end_off", "release"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        for outcome in outcomes:
            case = outcome.case
            writer.writerow([case.cell, case.site.node, case.site.kind, case.value, case.write,
                             case.strike, case.bitlines, f"{case.delay * 1e9:g}",
                             *pair_columns(case), case.edge or "",
                             f"{outcome.charge:.4f}", f"{outcome.delivered:.4f}",
                             f"{outcome.q:.4f}", f"{outcome.qb:.4f}", int(outcome.lost),
                             f"{outcome.closest:.4f}", int(bool(outcome.unwritten)),
                             "" if outcome.read is None else f"{outcome.read:.4f}",
                             "" if outcome.read_wrong is None else int(outcome.read_wrong),
                             "" if outcome.low_end_off is None else int(outcome.low_end_off),
                             case.release])


def write_search(path, *searches):
    fields = ["cell", "node", "kind", "value", "write", "strike", "bitlines", "delay_ns",
              "second", "share", "supply", "bound", "charge_fc", "safe_fc", "upset_fc", "runs",
              "release"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        for least in searches:
            for found in least.found:
                case = found.case
                writer.writerow([case.cell, case.site.node, case.site.kind, case.value,
                                 case.write, case.strike, case.bitlines,
                                 f"{case.delay * 1e9:g}", *pair_columns(case), case.edge or "",
                                 found.bound, f"{found.charge:.4f}",
                                 f"{found.safe:.4f}",
                                 "" if found.upset is None else f"{found.upset:.4f}",
                                 found.runs, case.release])


def note(name, text):
    print(f"{name}: {text}", file=sys.stderr, flush=True)


def upset_lines(name, outcomes):
    """Upsets, unwritten runs and the closest run, noted and as figures."""
    upsets = [outcome for outcome in outcomes if outcome.lost]
    for outcome in upsets:
        note(name, f"upset: {outcome.case.label()} "
             f"(q {outcome.q:.3f} V, qb {outcome.qb:.3f} V at the end)")
    unwritten = [outcome for outcome in outcomes if outcome.unwritten]
    for outcome in unwritten:
        note(name, f"not written before the strike: {outcome.case.label()}")
    closest = min(outcomes, key=lambda outcome: outcome.closest)
    note(name, f"closest: {closest.case.label()}, data nodes "
         f"{closest.closest:.3f} V apart in the stored sense at the least")
    return [("upsets", len(upsets)), ("runs", len(outcomes)), ("unwritten", len(unwritten)),
            ("closest_v", f"{closest.closest:.4f}")]


def parse(argv, prog, description, cell, bench, choose=False, options=None):
    parser = argparse.ArgumentParser(prog=prog, description=description)
    common.add_arguments(parser, cell, bench)
    if choose:
        common.add_cell_argument(parser)
    if options:
        options(parser)
    parser.add_argument("--workers", type=int,
                        help="worker processes (default: the CPUs this process may use)")
    args = parser.parse_args(argv)
    common.check_arguments(parser, args)
    if args.workers is not None and args.workers < 1:
        parser.error("--workers must be at least 1")
    return args


def main(run, argv, prog, description, cell, bench, temp=None, cells=None, options=None):
    """Command-line frame: settings, the bench itself, and its exit status.

    temp, when given, replaces the corner's temperature unless --temp or
    $SIGNOFF_TEMP sets one. cells, when given, turns on --cell and gives the
    cells of the deck for the cell under test; run then takes cell=. options,
    when given, adds the bench's own arguments and names those that run takes.
    """
    args = parse(sys.argv[1:] if argv is None else argv, prog, description, cell, bench,
                 choose=cells is not None, options=options)
    extra = {}
    if options:
        extra = {name: getattr(args, name) for name in options(argparse.ArgumentParser())}
    if temp is not None and args.temp is None and (args.kit or args.corner
                                                   or not os.environ.get("SIGNOFF_TEMP")):
        args.temp = temp
    try:
        if cells is None:
            settings = common.resolve(args, cell, bench)
            lines = run(settings, args.workers, **extra)
        else:
            settings = common.resolve(args, cells(args.cell), common.folder(bench, args.cell))
            lines = run(settings, args.workers, cell=args.cell, **extra)
    except (common.BenchError, engine.EngineError, strike.StrikeError, kits.KitError,
            netlist.NetlistError, OSError) as error:
        print(f"{bench}: error: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0
