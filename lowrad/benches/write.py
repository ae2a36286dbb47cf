"""Write delay of ratf2 and the own 6T with RL high, and its ratio."""

import csv
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from lowrad import engine, spice
from lowrad.benches import common, strikes

CELLS = ("ratf2", "sram6t")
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

number = strikes._number

# The first write follows a long hold, the second one a write 15 ns earlier
WRITES = (("hold", FIRST_WRITE, SECOND_WRITE - SETTLE),
          ("write", SECOND_WRITE, STOP - SETTLE))

# deck net of each cell port, RL high
NETS = {"bl": "bl_{cell}", "blb": "blb_{cell}", "wl": "wl_{cell}",
        "rl": "vdd", "rlb": "0", "vdd": "vdd", "vss": "0"}
PORTS = {"ratf2": {"bl", "blb", "wl", "rl", "rlb", "vdd", "vss"},
         "sram6t": {"bl", "blb", "wl", "vdd", "vss"}}


# Cells

def read_cell(settings, cell):
    """The cell's subcircuit, checked for its ports, devices and data nodes."""
    path = strikes.netlist_for(settings, cell)
    try:
        subckt = spice.read_subckt(path, cell)
        models = {model: kind for kind, model in settings.kit.devices.items()}
        spice.transistors(subckt, models)
    except spice.SpiceError as error:
        raise common.BenchError(str(error)) from None

    expected = PORTS.get(cell)
    if expected is None:
        raise common.BenchError(f"no write set-up for cell {cell}")
    missing = sorted(expected - set(subckt.ports))
    extra = sorted(set(subckt.ports) - expected)
    if missing or extra:
        raise common.BenchError(f"{path}: ports of {cell} are {' '.join(subckt.ports)} "
                                f"(missing {missing}, unexpected {extra})")
    nets = subckt.nets()
    for node in ("q", "qb"):
        if node not in nets:
            raise common.BenchError(f"{path}: no net {node} inside subcircuit {cell}")
    return subckt


def node(cell, name):
    return f"v(x{cell}.{name})"


def word_line(cell):
    return f"v(wl_{cell})"


def instance(cell, subckt):
    nets = [NETS[port].format(cell=cell) for port in subckt.ports]
    return "\n".join([
        f"* {cell} with its own drivers and bit lines",
        f"Xwl_{cell} wl_in wl_{cell} vdd 0 line_driver",
        f"Xbl_{cell} bl_in bl_{cell} vdd 0 line_driver",
        f"Xblb_{cell} blb_in blb_{cell} vdd 0 line_driver",
        f"Cbl_{cell} bl_{cell} 0 {BITLINE_LOAD}",
        f"Cblb_{cell} blb_{cell} 0 {BITLINE_LOAD}",
        f"X{cell} {' '.join(nets)} {subckt.name}",
    ])


# Deck

def analysis(step=MAX_STEP):
    return f"tran {number(step)} {number(STOP)} 0 {number(step)}"


def control(cells, value, vdd, step=MAX_STEP):
    lines = [f"* q = {value} written after q = {1 - value}", analysis(step)]
    for cell in cells:
        lines.append(f"let cross_{cell} = {node(cell, 'q')} - {node(cell, 'qb')}")
        for after, start, _ in WRITES:
            name = f"delay_{cell}" if after == "write" else f"delay_{cell}_held"
            begin = number(start - LEAD)
            lines.append(f"meas tran {name} trig {word_line(cell)} val={number(vdd / 2)} "
                         f"td={begin} rise=1 targ cross_{cell} val=0 td={begin} cross=1")
    return "\n".join(lines)


def render(settings, subckts, value=1, step=MAX_STEP):
    """The deck text, running value alone at the given maximum step."""
    cells = "\n\n".join(f"* {cell} from {subckt.path}\n{subckt.text()}"
                        for cell, subckt in subckts.items())
    return Template(TEMPLATE.read_text()).substitute(
        title=f"write testbench of {', '.join(subckts)}",
        header=settings.header.resolve(),
        cells=cells,
        driver=strikes.driver(settings.kit),
        temp=f"{settings.temp:g}",
        vdd=f"{settings.vdd:g}",
        value=value,
        first_write=number(FIRST_WRITE),
        second_write=number(SECOND_WRITE),
        pulse=number(PULSE),
        setup=number(SETUP),
        instances="\n\n".join(instance(cell, subckt) for cell, subckt in subckts.items()),
        control=control(subckts, value, settings.vdd, step),
    )


# Judging the writes of one run

@dataclass
class Write:
    cell: str
    value: int
    after: str              # hold or write
    word_line: float        # WL through VDD/2, s
    crossing: float         # q and qb cross, s
    q_after: float
    qb_after: float

    @property
    def delay(self):
        return self.crossing - self.word_line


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


def judge(cell, value, vdd, time, wl, q, qb):
    """Both writes of one run, the first one of the opposite value; a failed write raises."""
    time, wl, q, qb = (np.asarray(trace, dtype=float) for trace in (time, wl, q, qb))

    def held(at, stored, source):
        q_at, qb_at = float(np.interp(at, time, q)), float(np.interp(at, time, qb))
        if strikes.lost(q_at, qb_at, stored, vdd):
            raise common.BenchError(f"{cell}: q = {stored} not {source} (q {q_at:.3f} V, "
                                    f"qb {qb_at:.3f} V at {at * 1e9:g} ns)")
        return q_at, qb_at

    held(FIRST_WRITE - SETUP - SETTLE, value, "set by the operating point")
    writes = []
    for (after, start, judged), written in zip(WRITES, (1 - value, value)):
        begin = start - LEAD
        rise = rising_through(time, wl, vdd / 2, begin, judged)
        if rise is None:
            raise common.BenchError(f"{cell}: WL never rises through VDD/2 between "
                                    f"{begin * 1e9:g} and {judged * 1e9:g} ns")
        difference = (q - qb) * (1 if written else -1)
        if np.interp(rise, time, difference) >= 0:
            raise common.BenchError(f"{cell}: q and qb crossed before WL reached VDD/2 at "
                                    f"{rise * 1e9:.4g} ns")
        crossing = rising_through(time, difference, 0.0, rise, judged)
        if crossing is None:
            raise common.BenchError(f"{cell}: q = {written} not written: q and qb never cross "
                                    f"after WL rises at {rise * 1e9:.4g} ns")
        q_after, qb_after = held(judged, written, f"held after its write at {start * 1e9:g} ns")
        writes.append(Write(cell, written, after, rise, crossing, q_after, qb_after))
    return writes


@dataclass(frozen=True)
class Task:
    value: int
    vdd: float
    cells: tuple


def measure(worker, task):
    vectors = [name for cell in task.cells
               for name in (word_line(cell), node(cell, "q"), node(cell, "qb"))]
    found = worker.run({"value": task.value}, analysis(), STOP, vectors)
    return [write for cell in task.cells
            for write in judge(cell, task.value, task.vdd, found["time"], found[word_line(cell)],
                               found[node(cell, "q")], found[node(cell, "qb")])]


# Figures

def delays(writes, cell, after="write"):
    """Delay of each written value of a cell, both values required."""
    found = {write.value: write.delay for write in writes
             if write.cell == cell and write.after == after}
    if set(found) != {0, 1}:
        raise common.BenchError(f"{cell}: writes of q = 0 and q = 1 after a {after} are needed, "
                                f"found {sorted(found)}")
    return found


def worst(writes, cell, after=None):
    """The slower value after one kind of write, or the slowest write of all."""
    kinds = [after] if after else [kind for kind, _, _ in WRITES]
    return max(max(delays(writes, cell, kind).values()) for kind in kinds)


def ratio_to_6t(writes, after=None):
    slowest = worst(writes, "sram6t", after)
    if not slowest > 0:
        raise common.BenchError(f"sram6t write delay is {slowest * 1e12:.1f} ps, so there is "
                                "no ratio")
    return worst(writes, "ratf2", after) / slowest


def figures(writes):
    lines = []
    for after, tag in (("write", ""), ("hold", "_held")):
        for cell in CELLS:
            found = delays(writes, cell, after)
            for value in (1, 0):
                lines.append((f"delay_{cell}{tag}_q{value}_ps", f"{found[value] * 1e12:.2f}"))
            lines.append((f"delay_{cell}{tag}_ps", f"{max(found.values()) * 1e12:.2f}"))
    # a cell that has held its value is the slower write of ratf2, so it counts
    lines.append(("ratio_after_write_to_6t", f"{ratio_to_6t(writes, 'write'):.4f}"))
    lines.append(("ratio_to_6t", f"{ratio_to_6t(writes):.4f}"))
    return lines


def write_table(path, writes):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cell", "value", "after", "wl_ns", "crossing_ns", "delay_ps",
                        "q_after", "qb_after"])
        for write in writes:
            table.writerow([write.cell, write.value, write.after,
                            f"{write.word_line * 1e9:.5f}", f"{write.crossing * 1e9:.5f}",
                            f"{write.delay * 1e12:.2f}", f"{write.q_after:.4f}",
                            f"{write.qb_after:.4f}"])


# Bench

def run(settings, workers=None):
    subckts = {cell: read_cell(settings, cell) for cell in CELLS}
    text = render(settings, subckts)
    settings.workdir.mkdir(parents=True, exist_ok=True)
    (settings.workdir / "write.sp").write_text(text)

    tasks = [Task(value, settings.vdd, CELLS) for value in (1, 0)]
    with engine.Pool(text, settings.workdir / "run", measure, workers, tasks=len(tasks),
                     name="write") as pool:
        strikes.note("write", f"{len(tasks)} transients on {pool.count} workers")
        writes = [write for found in pool.map(tasks, progress=False) for write in found]
    write_table(settings.workdir / "write.csv", writes)
    return figures(writes)


def main(argv=None):
    return strikes.main(run, argv, "lowrad bench write",
                        "Write delay of ratf2 and sram6t with RL high, from WL at VDD/2 to the "
                        "crossing of q and qb, and the ratio of the slowest writes.",
                        CELLS, "write")


if __name__ == "__main__":
    sys.exit(main())
