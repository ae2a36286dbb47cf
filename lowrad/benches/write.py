"""Write delay, unwritten cells and least word-line level of a cell (ratf2 unless --cell) and the own 6T with RL high."""

import csv
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from lowrad import engine, netlist, spice
from lowrad.benches import common, strikes

CELLS = ("ratf2", "sram6t")
REFERENCE = "sram6t"
TEMPLATE = Path(__file__).with_name("write.sp")

# WL input rises at these times and stays high for PULSE, with the data on
# the bit lines SETUP ahead. The operating point holds the value under test.
FIRST_WRITE = 5e-9
SECOND_WRITE = 30e-9
PULSE = 10e-9
SETUP = 2e-9
STOP = 45e-9
MAX_STEP = 5e-12

# WL and the data nodes are searched for their crossings from LEAD ahead of
# each write. The stored value is judged SETTLE ahead of each change.
LEAD = 1e-9
SETTLE = 0.2e-9
BITLINE_LOAD = "20f"

# WL levels searched for the least one that writes, as fractions of VDD,
# and the width at which the search stops, V. Below half VDD the kit
# inverters of the WL driver no longer bring WL to its level within the
# pulse at slow_hot, so the search starts there.
LEVEL_BOTTOM = 0.5
LEVEL_TOP = 1.2
RESOLUTION = 5e-3

number = strikes._number

# The first write follows a long hold, the second one a write 15 ns earlier
WRITES = (("hold", FIRST_WRITE, SECOND_WRITE - SETTLE),
          ("write", SECOND_WRITE, STOP - SETTLE))

# deck net of each cell port, RL high
NETS = {"bl": "bl_{cell}", "blb": "blb_{cell}", "wl": "wl_{cell}",
        "rl": "vdd", "rlb": "0", "vdd": "vdd", "vss": "0"}


# Cells

def cells_of(cell):
    if cell == REFERENCE:
        raise common.BenchError(f"{REFERENCE} is the reference, so it is not the cell under test")
    return (cell, REFERENCE)


def neutral(cell):
    try:
        return netlist.cell_named(cell)
    except netlist.NetlistError as error:
        raise common.BenchError(f"no write set-up for cell {cell}: {error}") from None


def data_nodes(cell):
    """Nodes at the stored value and at its complement, from the kit-neutral netlist."""
    return neutral(cell).data_nodes()

def read_cell(settings, cell):
    """The cell's subcircuit, checked for its ports, devices and data nodes."""
    path = strikes.netlist_for(settings, cell)
    try:
        subckt = spice.read_subckt(path, cell)
        models = {model: kind for kind, model in settings.kit.devices.items()}
        spice.transistors(subckt, models)
    except spice.SpiceError as error:
        raise common.BenchError(str(error)) from None

    expected = set(neutral(cell).ports)
    missing = sorted(expected - set(subckt.ports))
    extra = sorted(set(subckt.ports) - expected)
    if missing or extra:
        raise common.BenchError(f"{path}: ports of {cell} are {' '.join(subckt.ports)} "
                                f"(missing {missing}, unexpected {extra})")
    nets = subckt.nets()
    true, complement = data_nodes(cell)
    for node in true + complement:
        if node not in nets:
            raise common.BenchError(f"{path}: no net {node} inside subcircuit {cell}, "
                                    f"a data node of cells/{cell}.spice")
    return subckt


def read_cells(settings, cells):
    if not cells:
        raise common.BenchError("no cell to write")
    return {cell: read_cell(settings, cell) for cell in cells}


def node(cell, name):
    return f"v(x{cell}.{name})"


def word_line(cell):
    return f"v(wl_{cell})"


def instance(cell, subckt):
    nets = [NETS[port].format(cell=cell) for port in subckt.ports]
    return "\n".join([
        f"* {cell} with its own drivers and bit lines",
        f"Xwl_{cell} wl_in wl_{cell} wl_supply 0 line_driver",
        f"Xbl_{cell} bl_in bl_{cell} vdd 0 line_driver",
        f"Xblb_{cell} blb_in blb_{cell} vdd 0 line_driver",
        f"Cbl_{cell} bl_{cell} 0 {BITLINE_LOAD}",
        f"Cblb_{cell} blb_{cell} 0 {BITLINE_LOAD}",
        f"X{cell} {' '.join(nets)} {subckt.name}",
    ])


def start(cell):
    true, complement = data_nodes(cell)
    return ".nodeset " + " ".join([f"{node(cell, name)}={{vdd*value}}" for name in true]
                                  + [f"{node(cell, name)}={{vdd*(1-value)}}" for name in complement])


# Deck

def analysis(step=MAX_STEP):
    return f"tran {number(step)} {number(STOP)} 0 {number(step)}"


def control(cells, value, level, step=MAX_STEP):
    """Delays and data nodes of the case as written, for a run of the deck alone."""
    lines = [f"* q = {value} held, then q = {1 - value} and q = {value} written, "
             f"WL at {level:g} V", analysis(step)]
    for cell in cells:
        # the first node of each side stands for it here; the bench judges every node
        true, complement = (nodes[0] for nodes in data_nodes(cell))
        lines.append(f"let cross_{cell} = {node(cell, true)} - {node(cell, complement)}")
        lines += [f"meas tran q_start_{cell} find {node(cell, true)} at=0",
                  f"meas tran qb_start_{cell} find {node(cell, complement)} at=0"]
        for after, scheduled, judged in WRITES:
            tag = f"{cell}_held" if after == "hold" else cell
            begin = number(scheduled - LEAD)
            lines += [
                f"meas tran delay_{tag} trig {word_line(cell)} val={number(level / 2)} "
                f"td={begin} rise=1 targ cross_{cell} val=0 td={begin} cross=1",
                f"meas tran q_{tag} find {node(cell, true)} at={number(judged)}",
                f"meas tran qb_{tag} find {node(cell, complement)} at={number(judged)}",
            ]
    return "\n".join(lines)


def render(settings, subckts, value=1, step=MAX_STEP, level=None):
    """The deck text, running value alone with WL at level (default VDD) and the given maximum step."""
    level = settings.vdd if level is None else level
    cells = "\n\n".join(f"* {cell} from {subckt.path}\n{subckt.text()}"
                        for cell, subckt in subckts.items())
    return Template(TEMPLATE.read_text()).substitute(
        title=f"write testbench of {', '.join(subckts)}",
        header=settings.header.resolve(),
        cells=cells,
        driver=strikes.driver(settings.kit),
        init=strikes.init(settings.kit),
        temp=f"{settings.temp:g}",
        vdd=f"{settings.vdd:g}",
        value=value,
        first_write=number(FIRST_WRITE),
        second_write=number(SECOND_WRITE),
        pulse=number(PULSE),
        setup=number(SETUP),
        level=number(level),
        start="\n".join(start(cell) for cell in subckts),
        instances="\n\n".join(instance(cell, subckt) for cell, subckt in subckts.items()),
        control=control(subckts, value, level, step),
    )


# Judging the writes of one run

@dataclass
class Write:
    cell: str
    value: int
    after: str              # hold or write
    word_line: float        # WL through half its level, s
    crossing: float         # q and qb cross, s, or None
    q_after: float
    qb_after: float
    taken: bool = True
    reason: str = ""        # why it did not take

    @property
    def delay(self):
        if not self.taken:
            return None
        return self.crossing - self.word_line

    def label(self):
        return f"{self.cell} q = {self.value} after a {self.after}"


def rising_through(time, trace, level, after, before=np.inf):
    """First time between after and before at which trace rises through level, or None."""
    above = trace >= level
    found = np.flatnonzero(~above[:-1] & above[1:] & (time[1:] > after) & (time[:-1] < before))
    if found.size == 0:
        return None
    index = found[0]
    fraction = (level - trace[index]) / (trace[index + 1] - trace[index])
    crossed = float(time[index] + fraction * (time[index + 1] - time[index]))
    return crossed if after <= crossed <= before else None


def judge(cell, value, vdd, time, wl, q, qb, level=None):
    """Both writes of one run, the first one of the opposite value, each marked taken or not.

    A run that cannot be judged raises: the operating point does not hold
    the value, WL never rises, or q and qb cross before WL rises. q and qb
    are traces, or rows of traces for a cell with more than one node on a
    side; the sides cross where the nearest pair across them does.
    """
    level = vdd if level is None else level
    time, wl = np.asarray(time, dtype=float), np.asarray(wl, dtype=float)
    q, qb = np.atleast_2d(np.asarray(q, dtype=float)), np.atleast_2d(np.asarray(qb, dtype=float))

    def at(moment):
        return ([float(np.interp(moment, time, trace)) for trace in q],
                [float(np.interp(moment, time, trace)) for trace in qb])

    def shown(levels):
        return ", ".join(f"{level:.3f}" for level in levels)

    for moment in (time[0], FIRST_WRITE - SETUP - SETTLE):
        q_at, qb_at = at(moment)
        if strikes.lost(q_at, qb_at, value, vdd):
            raise common.BenchError(f"{cell}: q = {value} not set by the operating point "
                                    f"(q {shown(q_at)} V, qb {shown(qb_at)} V at "
                                    f"{moment * 1e9:g} ns)")

    writes = []
    for (after, scheduled, judged), written in zip(WRITES, (1 - value, value)):
        begin = scheduled - LEAD
        rise = rising_through(time, wl, level / 2, begin, judged)
        if rise is None:
            raise common.BenchError(f"{cell}: WL never rises through {level / 2:.3f} V between "
                                    f"{begin * 1e9:g} and {judged * 1e9:g} ns")
        difference = strikes.apart(q, qb, written)
        q_after, qb_after = at(judged)

        # a cell still holding the value that the write before should have
        # replaced has nothing to flip, so this write did not take either
        if np.interp(rise, time, difference) >= 0:
            if all(write.taken for write in writes):
                raise common.BenchError(f"{cell}: q and qb crossed before WL reached "
                                        f"{level / 2:.3f} V at {rise * 1e9:.4g} ns")
            writes.append(Write(cell, written, after, rise, None, q_after[0], qb_after[0], False,
                                "the write before it did not take"))
            continue

        crossing = rising_through(time, difference, 0.0, rise, judged)
        if crossing is None:
            reason = "q and qb never cross"
        elif strikes.lost(q_after, qb_after, written, vdd):
            reason = (f"q and qb cross, but the value is not held at {judged * 1e9:g} ns "
                      f"(q {shown(q_after)} V, qb {shown(qb_after)} V)")
        else:
            reason = ""
        writes.append(Write(cell, written, after, rise, crossing, q_after[0], qb_after[0],
                            not reason, reason))
    return writes


@dataclass(frozen=True)
class Task:
    value: int
    vdd: float
    level: float
    cells: tuple


def measure(worker, task):
    sides = {cell: data_nodes(cell) for cell in task.cells}
    vectors = [word_line(cell) for cell in task.cells]
    vectors += [node(cell, name) for cell in task.cells for side in sides[cell] for name in side]
    found = worker.run({"value": task.value, "wl_level": number(task.level)}, analysis(), STOP,
                       vectors)

    def traces(cell, side):
        return np.vstack([found[node(cell, name)] for name in side])

    return [write for cell in task.cells
            for write in judge(cell, task.value, task.vdd, found["time"], found[word_line(cell)],
                               traces(cell, sides[cell][0]), traces(cell, sides[cell][1]),
                               task.level)]


def pool_for(settings, text, workers, tasks):
    return engine.Pool(text, settings.workdir / "run", measure, workers, tasks=tasks,
                       name="write", startup=settings.kit.startup)


def unwritten(writes, cell):
    return sum(1 for write in writes if write.cell == cell and not write.taken)


# Delay figures

def delays(writes, cell, after="write"):
    """Delay of each written value of a cell, both values required and taken."""
    found = {write.value: write for write in writes
             if write.cell == cell and write.after == after}
    if set(found) != {0, 1}:
        raise common.BenchError(f"{cell}: writes of q = 0 and q = 1 after a {after} are needed, "
                                f"found {sorted(found)}")
    for write in found.values():
        if not write.taken:
            raise common.BenchError(f"{write.label()} did not take, so it has no delay")
    return {value: write.delay for value, write in found.items()}


def worst(writes, cell, after=None):
    """The slower value after one kind of write, or the slowest write of all."""
    kinds = [after] if after else [kind for kind, _, _ in WRITES]
    return max(max(delays(writes, cell, kind).values()) for kind in kinds)


def ratio_to_6t(writes, after=None, cell=CELLS[0]):
    slowest = worst(writes, REFERENCE, after)
    if not slowest > 0:
        raise common.BenchError(f"sram6t write delay is {slowest * 1e12:.1f} ps, so there is "
                                "no ratio")
    return worst(writes, cell, after) / slowest


def figures(writes, cells=CELLS):
    """Figure lines, and a note for each write that did not take naming the lines left out."""
    kinds = [kind for kind, _, _ in WRITES]
    table = {}
    for write in writes:
        table[write.cell, write.after, write.value] = write
    for cell in cells:
        for after in kinds:
            absent = [value for value in (1, 0) if (cell, after, value) not in table]
            if absent:
                raise common.BenchError(f"{cell}: writes of q = 0 and q = 1 after a {after} are "
                                        f"needed, missing q = {absent}")

    wanted = []
    for after, tag in (("write", ""), ("hold", "_held")):
        for cell in cells:
            for value in (1, 0):
                wanted.append((f"delay_{cell}{tag}_q{value}_ps", [(cell, after, value)],
                               lambda cell=cell, after=after, value=value:
                               f"{table[cell, after, value].delay * 1e12:.2f}"))
            wanted.append((f"delay_{cell}{tag}_ps", [(cell, after, 1), (cell, after, 0)],
                           lambda cell=cell, after=after:
                           f"{worst(writes, cell, after) * 1e12:.2f}"))
    # a cell that has held its value is the slower write of ratf2, so it counts
    wanted.append(("ratio_after_write_to_6t",
                   [(cell, "write", value) for cell in cells for value in (1, 0)],
                   lambda: f"{ratio_to_6t(writes, 'write', cells[0]):.4f}"))
    wanted.append(("ratio_to_6t", list(table), lambda: f"{ratio_to_6t(writes, None, cells[0]):.4f}"))

    lines, left_out = [], {}
    for name, keys, value in wanted:
        missing = [key for key in keys if not table[key].taken]
        for key in missing:
            left_out.setdefault(key, []).append(name)
        if not missing:
            lines.append((name, value()))
    lines.append(("unwritten", unwritten(writes, cells[0])))
    lines.append(("unwritten_sram6t", unwritten(writes, REFERENCE)))
    notes = [f"{table[key].label()} not written ({table[key].reason}), "
             f"so no {', '.join(names)}" for key, names in left_out.items()]
    return lines, notes


def write_table(path, writes):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cell", "value", "after", "taken", "wl_ns", "crossing_ns", "delay_ps",
                        "q_after", "qb_after", "reason"])
        for write in writes:
            table.writerow([write.cell, write.value, write.after, int(write.taken),
                            f"{write.word_line * 1e9:.5f}",
                            "" if write.crossing is None else f"{write.crossing * 1e9:.5f}",
                            "" if write.delay is None else f"{write.delay * 1e12:.2f}",
                            f"{write.q_after:.4f}", f"{write.qb_after:.4f}", write.reason])


# Least WL level that writes

@dataclass(frozen=True)
class Bracket:
    written: float          # lowest level tried that wrote, V, or None
    unwritten: float        # highest level tried below it that did not, V, or None


def bisect(trial, keys, bottom, top, resolution):
    """Lowest level in [bottom, top] at which each key writes, all keys a step side by side.

    trial takes a list of (key, level) pairs and returns a bool for each,
    True when the key writes at that level.
    """
    if not 0 < resolution < top - bottom:
        raise common.BenchError(f"no bisection of {bottom:g} to {top:g} V to {resolution:g} V")
    keys = list(keys)

    def run(pairs):
        results = list(trial(pairs))
        if len(results) != len(pairs):
            raise common.BenchError(f"{len(results)} results for {len(pairs)} levels")
        for (key, level), result in zip(pairs, results):
            if not isinstance(result, bool):
                raise common.BenchError(f"{key} at {level:.4f} V: {result!r} is not a bool")
        return results

    ends = run([(key, top) for key in keys] + [(key, bottom) for key in keys])
    found, open_keys = {}, {}
    for key, at_top, at_bottom in zip(keys, ends[:len(keys)], ends[len(keys):]):
        if not at_top:
            found[key] = Bracket(None, top)
        elif at_bottom:
            found[key] = Bracket(bottom, None)
        else:
            open_keys[key] = (bottom, top)

    while open_keys:
        pairs = [(key, (low + high) / 2) for key, (low, high) in open_keys.items()]
        for (key, level), writes in zip(pairs, run(pairs)):
            low, high = open_keys[key]
            low, high = (low, level) if writes else (level, high)
            if high - low <= resolution:
                found[key] = Bracket(high, low)
                del open_keys[key]
            else:
                open_keys[key] = (low, high)
    return {key: found[key] for key in keys}


def cell_levels(brackets, cells):
    """The bracket of the value that needs the higher level, for each cell.

    A cell with a value not written even at the top gets that value's bracket,
    whose written level is None.
    """
    chosen = {}
    for cell in cells:
        found = [brackets[cell, value] for value in (1, 0)]
        failed = [bracket for bracket in found if bracket.written is None]
        chosen[cell] = failed[0] if failed else max(found, key=lambda bracket: bracket.written)
    return chosen


def search(pool, vdd, cells, log=None):
    """Brackets of each cell and value, with each level tried one transient per cell and value."""
    def trial(pairs):
        tasks = [Task(value, vdd, level, (cell,)) for (cell, value), level in pairs]
        results = []
        for ((cell, value), level), found in zip(pairs, pool.map(tasks, progress=False)):
            taken = all(write.taken for write in found)
            if log is not None:
                log.append((cell, value, level, taken))
            results.append(taken)
        return results

    keys = [(cell, value) for cell in cells for value in (1, 0)]
    return bisect(trial, keys, LEVEL_BOTTOM * vdd, LEVEL_TOP * vdd, RESOLUTION)


def level_lines(levels, cell_under_test=CELLS[0]):
    """wl_min_v lines, and notes on a cell not written at the top or written at the bottom."""
    lines, notes = [], []
    for cell, bracket in levels.items():
        name = "wl_min_v" if cell == cell_under_test else f"wl_min_v_{cell}"
        if bracket.written is None:
            notes.append(f"{cell} is not written even with WL at {bracket.unwritten:.3f} V, "
                         f"so no {name}")
            continue
        if bracket.unwritten is None:
            notes.append(f"{cell} is written with WL at the lowest level searched, so {name} "
                         "is an upper bound")
        lines.append((name, f"{bracket.written:.4f}"))
    return lines, notes


def write_levels(path, log):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cell", "value", "wl_level_v", "written"])
        for cell, value, level, taken in log:
            table.writerow([cell, value, f"{level:.5f}", int(taken)])


# Calls for the sizing search

def settled_writes(settings, cells, level, workers=None):
    """Writes of each cell that did not take, over both values, with WL at level."""
    cells = list(cells)
    text = render(settings, read_cells(settings, cells), level=level)
    tasks = [Task(value, settings.vdd, level, tuple(cells)) for value in (1, 0)]
    with pool_for(settings, text, workers, len(tasks)) as pool:
        writes = [write for found in pool.map(tasks, progress=False) for write in found]
    return {cell: unwritten(writes, cell) for cell in cells}


def lowest_levels(settings, cells, workers=None):
    """Least WL level that writes each cell for both values, V, or None where the top does not."""
    cells = list(cells)
    text = render(settings, read_cells(settings, cells))
    with pool_for(settings, text, workers, 4 * len(cells)) as pool:
        levels = cell_levels(search(pool, settings.vdd, cells), cells)
    for line in level_lines(levels)[1]:
        strikes.note("write", line)
    return {cell: bracket.written for cell, bracket in levels.items()}


# Bench

def run(settings, workers=None, levels=None, cell=CELLS[0]):
    """Writes at VDD and, unless levels is False, the WL level search.

    levels defaults to False in a mismatch sample of signoff ($SIGNOFF_SEED
    set): the sample rows judge write.unwritten alone, and the level search
    would add about 40 transients to each of the 30 samples.
    """
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    if levels is None:
        levels = not sample
    cells = cells_of(cell)
    subckts = read_cells(settings, cells)
    text = render(settings, subckts)
    common.save_deck(settings, "write.sp", text)

    tasks = [Task(value, settings.vdd, settings.vdd, cells) for value in (1, 0)]
    log = []
    if levels:
        plan = ", then the WL level search"
    else:
        plan = "; mismatch sample, so no WL level search" if sample else "; no WL level search"
    with pool_for(settings, text, workers, 4 * len(cells)) as pool:
        strikes.note("write", f"{len(tasks)} transients on {pool.count} workers" + plan)
        writes = [write for found in pool.map(tasks, progress=False) for write in found]
        write_table(settings.workdir / "write.csv", writes)
        found_levels = cell_levels(search(pool, settings.vdd, cells, log), cells) if levels else {}
    lines, notes = figures(writes, cells)
    more = []
    if levels:
        write_levels(settings.workdir / "write_levels.csv", log)
        found, more = level_lines(found_levels, cell)
        lines += found
    for line in notes + more:
        strikes.note("write", line)
    return lines


def levels_option(parser):
    parser.add_argument("--no-levels", dest="levels", action="store_false", default=None,
                        help="leave out the WL level search (wl_min_v), as sign-off does for "
                             "the rivals, whose rows do not use it")
    return ["levels"]


def main(argv=None):
    return strikes.main(run, argv, "lowrad bench write",
                        "Write delay of ratf2 (or the --cell) and sram6t with RL high from the "
                        "settled hold, "
                        "from WL at half its level to the crossing of q and qb, the ratio of "
                        "the slowest writes, the writes that did not take, and the least WL "
                        "level that writes each cell.",
                        CELLS, "write", cells=cells_of, options=levels_option)


if __name__ == "__main__":
    sys.exit(main())
