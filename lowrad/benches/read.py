"""Read stability, delay, current and leakage of a cell (ratf2 unless --cell) and the own 6T."""

import csv
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template
from types import SimpleNamespace

import numpy as np

from lowrad import engine, strike
from lowrad.benches import common, strikes, write

CELLS = ("ratf2", "sram6t")
REFERENCE = "sram6t"
PLAIN = (["q"], ["qb"])
TEMPLATE = Path(__file__).with_name("read.sp")

# WL of the read rises at the source at tr and stays high for WL_PULSE. The
# cell is judged SETTLE before RL falls at the end of the RL-high phase that
# follows the read. RL rises at 1000 ns, so "rise" has WL rising 1 ns ahead.
PHASES = {
    "high": (60e-9, strikes.RL_FALL),
    "low": (strikes.RL_FALL + 100e-9, strikes.RL_NEXT_FALL),
    "rise": (strikes.RL_RISE - 1e-9, strikes.RL_NEXT_FALL),
}
BITLINES = ("released", "clamped")
WL_PULSE = 5e-9
RELEASE = 1e-9
SETTLE = strikes.SETTLE
LEAD = 1e-9

# a read is right when the bit lines are 100 mV apart in the stored sense
# 2 ns after WL rises; the current is taken at the same moment
READ_SENSE = 0.1
SENSED_AFTER = 2e-9
PACE = 2.5e-9
MAX_STEP = 0.5e-9

# supply current averaged over these windows of the hold, RL high and RL low
LEAKAGE = {"rl_high": (150e-9, 190e-9), "rl_low": (900e-9, 990e-9)}

NETS = {"bl": "bl_{cell}", "blb": "blb_{cell}", "wl": "wl_{cell}", "rl": "rl", "rlb": "rlb",
        "vdd": "vdd_{cell}", "vss": "0"}

number = strikes._number


@dataclass(frozen=True)
class Case:
    value: int
    phase: str
    bitlines: str

    @property
    def read_time(self):
        return PHASES[self.phase][0]

    @property
    def stop(self):
        return PHASES[self.phase][1]

    @property
    def judged_at(self):
        return self.stop - SETTLE

    @property
    def clamp(self):
        return 1 if self.bitlines == "clamped" else 0

    def windows(self):
        return {name: window for name, window in LEAKAGE.items() if window[1] < self.stop}

    def label(self):
        return f"q={self.value} phase={self.phase} bitlines={self.bitlines}"


def cases():
    return [Case(value, phase, bitlines)
            for phase in PHASES for value in (1, 0) for bitlines in BITLINES]


# Cells, as the write bench reads them

cells_of = write.cells_of
data_of = write.data_nodes
read_cell = write.read_cell


# Deck

def supply(cell):
    return f"vdd_{cell}#branch"


def sense_source(cell, line):
    return f"vsense_{line}_{cell}"


def vectors(cell, data=PLAIN):
    """Vectors of one cell, its data nodes under their own names."""
    lines = {"wl": f"v(wl_{cell})", "bl": f"v(bl_{cell})", "blb": f"v(blb_{cell})"}
    nodes = {node: write.node(cell, node) for node in data[0] + data[1]}
    return lines | nodes | {
        "i_bl": f"{sense_source(cell, 'bl')}#branch",
        "i_blb": f"{sense_source(cell, 'blb')}#branch",
        "i_vdd": supply(cell),
    }


def instance(cell, subckt):
    nets = [NETS[port].format(cell=cell) for port in subckt.ports]
    lines = [f"* {cell} with its own supply, word-line driver and bit lines",
             f"Vdd_{cell} vdd_{cell} 0 {{vdd}}",
             f"Xwl_{cell} wl_in wl_{cell} vdd 0 line_driver"]
    for line in ("bl", "blb"):
        lines += [f"{sense_source(cell, line).capitalize()} {line}_data {line}_switch_{cell} 0",
                  f"S{line}_{cell} {line}_switch_{cell} {line}_{cell} connect 0 bitline_switch",
                  f"C{line}_{cell} {line}_{cell} 0 {write.BITLINE_LOAD}"]
    lines.append(f"X{cell} {' '.join(nets)} {subckt.name}")
    return "\n".join(lines)


def parameters(case):
    return {"value": case.value, "tr": number(case.read_time), "clamp": case.clamp}


def analysis(case):
    return f"tran 0.1n {number(case.stop)} 0 {number(MAX_STEP)}"


def control(case, data, vdd):
    """ngspice measures of the case as written, for a run of the deck alone."""
    sense = 1 if case.value else -1
    begin = number(case.read_time - LEAD)
    judged = number(case.judged_at)
    lines = [f"* {case.label()}", analysis(case)]
    for cell, nodes in data.items():
        names = vectors(cell, nodes)
        lines += [
            f"let sensed_{cell} = ({names['bl']} - {names['blb']}) * {sense}",
            f"meas tran wl_rise_{cell} when {names['wl']}={number(vdd / 2)} rise=1 td={begin}",
            f"meas tran delay_{cell} trig {names['wl']} val={number(vdd / 2)} td={begin} rise=1 "
            f"targ sensed_{cell} val={READ_SENSE:g} td={begin} rise=1",
            f"let at_{cell} = wl_rise_{cell} + {SENSED_AFTER:g}",
            f"meas tran read_{cell} find sensed_{cell} at=$&at_{cell}",
        ]
        lines += [f"meas tran {node}_end_{cell} find {names[node]} at={judged}"
                  for node in nodes[0] + nodes[1]]
        for name, (start, stop) in case.windows().items():
            lines.append(f"meas tran supply_{cell}_{name} avg {names['i_vdd']} "
                         f"from={number(start)} to={number(stop)}")
    return "\n".join(lines)


def render(settings, subckts, case=None):
    """The deck text, running case (q = 1 read with RL high on released bit lines) alone."""
    case = case or Case(1, "high", "released")
    data = {cell: data_of(cell) for cell in subckts}
    cells = "\n\n".join(f"* {cell} from {subckt.path}\n{subckt.text()}"
                        for cell, subckt in subckts.items())
    values = parameters(case)
    return Template(TEMPLATE.read_text()).substitute(
        title=f"read testbench of {', '.join(subckts)}",
        header=settings.header.resolve(),
        cells=cells,
        driver=strikes.driver(settings.kit),
        init=strikes.init(settings.kit),
        temp=f"{settings.temp:g}",
        vdd=f"{settings.vdd:g}",
        value=values["value"], tr=values["tr"], clamp=values["clamp"],
        refresh=strikes.refresh(settings.vdd),
        pace=strike.pace_line("tr", window=PACE),
        instances="\n\n".join(instance(cell, subckt) for cell, subckt in subckts.items()),
        start=strikes.settled_start({cell: SimpleNamespace(data=nodes)
                                     for cell, nodes in data.items()}),
        control=control(case, data, settings.vdd),
    )


# Judging one cell in one run

@dataclass
class Read:
    cell: str
    case: Case
    word_line: float        # WL through VDD/2, s
    sensed: float           # bl - blb in the stored sense, SENSED_AFTER later, V
    delay: float            # WL at VDD/2 to READ_SENSE of differential, s, or None
    current: float          # into the bit line on the low side, SENSED_AFTER later, A
    q_end: float            # the weakest node of each side for dice
    qb_end: float
    lost: bool
    leakage: dict           # window name: supply power, W
    disturb: float          # peak of the low data node while WL is high, V

    @property
    def wrong(self):
        return wrong_read(self.sensed)


def wrong_read(sensed):
    return not sensed >= READ_SENSE


def mean_over(time, trace, start, stop):
    """Time average of trace from start to stop, trapezoids over the accepted points."""
    if time[0] > start or time[-1] < stop:
        raise common.BenchError(f"the run does not cover {start * 1e9:g} to {stop * 1e9:g} ns")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, trace)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def sides_at(moment, time, trace, data):
    return tuple([float(np.interp(moment, time, trace[node])) for node in nodes]
                 for nodes in data)


def weakest(levels, value, vdd):
    """The level of one side farthest from its rail."""
    return max(levels, key=lambda level: abs(level - vdd * value))


def judge(cell, case, vdd, found, data=PLAIN):
    """One cell's read from the run's waveforms; a cell that was never written raises.

    data gives the nodes at the stored value and at its complement; every one
    of them is judged.
    """
    names = vectors(cell, data)
    missing = [vector for vector in ("time", *names.values()) if vector not in found]
    if missing:
        raise common.BenchError(f"{cell}: no {', '.join(missing)} in the run")
    time = np.asarray(found["time"], dtype=float)
    trace = {name: np.asarray(found[vector], dtype=float) for name, vector in names.items()}
    sense = 1 if case.value else -1

    before = case.read_time - RELEASE - SETTLE
    true, complement = sides_at(before, time, trace, data)
    if strikes.lost(true, complement, case.value, vdd):
        levels = ", ".join(f"{node} {level:.3f} V" for node, level
                           in zip(data[0] + data[1], true + complement))
        raise common.BenchError(f"{cell}: q = {case.value} not written before the read "
                                f"({case.label()}: {levels} at {before * 1e9:g} ns)")

    begin = case.read_time - LEAD
    fall = case.read_time + WL_PULSE
    rise = write.rising_through(time, trace["wl"], vdd / 2, begin, fall)
    if rise is None:
        raise common.BenchError(f"{cell}: WL never rises through VDD/2 between "
                                f"{begin * 1e9:g} and {fall * 1e9:g} ns")
    sensed_at = rise + SENSED_AFTER
    difference = (trace["bl"] - trace["blb"]) * sense
    sensed = float(np.interp(sensed_at, time, difference))
    crossed = write.rising_through(time, difference, READ_SENSE, rise, fall)
    low_side = trace["i_blb"] if case.value else trace["i_bl"]
    during = (time >= rise) & (time <= fall)
    low_nodes = data[1] if case.value else data[0]
    disturb = max(float(np.max(trace[node][during])) for node in low_nodes)

    true, complement = sides_at(case.judged_at, time, trace, data)
    leakage = {name: -mean_over(time, trace["i_vdd"], start, stop) * vdd
               for name, (start, stop) in case.windows().items()}
    return Read(cell, case, rise, sensed, None if crossed is None else crossed - rise,
                float(np.interp(sensed_at, time, low_side)),
                weakest(true, case.value, vdd), weakest(complement, 1 - case.value, vdd),
                strikes.lost(true, complement, case.value, vdd), leakage, disturb)


@dataclass(frozen=True)
class Task:
    case: Case
    vdd: float
    cells: tuple
    data: dict = None       # cell: (nodes at the value, nodes at its complement), else q and qb

    def nodes(self, cell):
        return PLAIN if self.data is None else self.data[cell]


def measure(worker, task):
    names = [vector for cell in task.cells for vector in vectors(cell, task.nodes(cell)).values()]
    found = worker.run(parameters(task.case), analysis(task.case), task.case.stop,
                       names + ["v(rl)"])
    reads = [judge(cell, task.case, task.vdd, found, task.nodes(cell)) for cell in task.cells]
    if task.case.phase == "rise":
        check_rise(reads, np.asarray(found["time"]), np.asarray(found["v(rl)"]), task.vdd)
    return reads


def check_rise(reads, time, rl, vdd):
    """Across RL's rise, WL must be up before RL is."""
    rl_rise = write.rising_through(time, rl, vdd / 2, strikes.RL_RISE - 5e-9,
                                   strikes.RL_RISE + 5e-9)
    if rl_rise is None:
        raise common.BenchError("RL does not rise through VDD/2 within 5 ns of "
                                f"{strikes.RL_RISE * 1e9:g} ns")
    for read in reads:
        if not read.word_line < rl_rise:
            raise common.BenchError(f"{read.cell}: WL rises at {read.word_line * 1e9:.3f} ns, "
                                    f"not ahead of RL at {rl_rise * 1e9:.3f} ns")


# Figures

def of(reads, cell, bitlines=None):
    found = [read for read in reads if read.cell == cell
             and (bitlines is None or read.case.bitlines == bitlines)]
    if not found:
        raise common.BenchError(f"no {bitlines or ''} reads of {cell}".replace("  ", " "))
    return found


def worst_delay(reads, cell):
    """Slowest read on released bit lines; None when one never reaches READ_SENSE."""
    delays = [read.delay for read in of(reads, cell, "released")]
    return None if any(delay is None for delay in delays) else max(delays)


def least_current(reads, cell):
    return min(read.current for read in of(reads, cell, "clamped"))


def worst_leakage(reads, cell, window=None):
    powers = [power for read in of(reads, cell) for name, power in read.leakage.items()
              if window is None or name == window]
    if not powers:
        raise common.BenchError(f"no leakage window of {cell}" + (f" {window}" if window else ""))
    return max(powers)


def ratio(numerator, denominator, what):
    if not denominator > 0:
        raise common.BenchError(f"{REFERENCE} {what} is {denominator:.4g}, so there is no ratio")
    return numerator / denominator


def figures(reads, cells=CELLS):
    """Figures of the cell under test, cells[0], and of the own 6T, whose counts are tagged."""
    tested = cells[0]
    lines = []
    for cell in cells:
        tag = "" if cell == tested else f"_{cell}"
        lines += [(f"upsets{tag}", sum(read.lost for read in of(reads, cell))),
                  (f"wrong_reads{tag}", sum(read.wrong for read in of(reads, cell, "released")))]
    for cell in cells:
        weakest = min(read.sensed for read in of(reads, cell, "released"))
        lines.append((f"least_read_{cell}_mv", f"{weakest * 1e3:.1f}"))
    for cell in cells:
        highest = max(read.disturb for read in of(reads, cell))
        lines.append((f"disturb_{cell}_mv", f"{highest * 1e3:.1f}"))
    delays = {cell: worst_delay(reads, cell) for cell in cells}
    for cell in cells:
        if delays[cell] is not None:
            lines.append((f"delay_{cell}_ps", f"{delays[cell] * 1e12:.2f}"))
    if None not in delays.values():
        lines.append(("delay_ratio", f"{ratio(delays[tested], delays[REFERENCE], 'delay'):.4f}"))
    for cell in cells:
        lines.append((f"current_{cell}_ua", f"{least_current(reads, cell) * 1e6:.3f}"))
    for cell in cells:
        for window in LEAKAGE:
            lines.append((f"leakage_{cell}_{window}_nw",
                          f"{worst_leakage(reads, cell, window) * 1e9:.4f}"))
        lines.append((f"leakage_{cell}_nw", f"{worst_leakage(reads, cell) * 1e9:.4f}"))
    leakage_ratio = ratio(worst_leakage(reads, tested), worst_leakage(reads, REFERENCE),
                          "leakage")
    lines += [("leakage_ratio", f"{leakage_ratio:.4f}"), ("runs", len(reads) // len(cells))]
    return lines


def notes(reads):
    for read in reads:
        if read.lost:
            strikes.note("read", f"upset: {read.cell} {read.case.label()} "
                         f"(q {read.q_end:.3f} V, qb {read.qb_end:.3f} V at the end)")
        if read.case.bitlines == "released" and read.wrong:
            strikes.note("read", f"wrong read: {read.cell} {read.case.label()}, "
                         f"{read.sensed * 1e3:.0f} mV in the stored sense")
        if read.case.bitlines == "released" and read.delay is None:
            strikes.note("read", f"no delay: {read.cell} {read.case.label()} never reaches "
                         f"{READ_SENSE * 1e3:g} mV while WL is high")


def write_table(path, reads):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cell", "value", "phase", "bitlines", "wl_ns", "sensed_mv", "delay_ps",
                        "current_ua", "disturb_mv", "q_end", "qb_end", "lost",
                        *(f"leakage_{name}_nw" for name in LEAKAGE)])
        for read in reads:
            case = read.case
            table.writerow([read.cell, case.value, case.phase, case.bitlines,
                            f"{read.word_line * 1e9:.5f}", f"{read.sensed * 1e3:.2f}",
                            "" if read.delay is None else f"{read.delay * 1e12:.2f}",
                            f"{read.current * 1e6:.4f}", f"{read.disturb * 1e3:.2f}",
                            f"{read.q_end:.4f}",
                            f"{read.qb_end:.4f}", int(read.lost),
                            *("" if name not in read.leakage else f"{read.leakage[name] * 1e9:.5f}"
                              for name in LEAKAGE)])


WAVEFORM_FIELDS = ("time_ns", "wl", "rl", "q", "qb", "bl", "blb")


def hardest(reads, cell="ratf2"):
    """The clamped read whose low data node rose highest."""
    return max(of(reads, cell, "clamped"), key=lambda read: read.disturb)


def write_waveform(path, pool, read, corner, data=PLAIN):
    """Waveforms of one read, from 1 ns before WL rises to 7 ns after, for the datasheet plot.

    A cell with more than one node a side gives the first node of each as q and qb.
    """
    case, names = read.case, vectors(read.cell, data)
    true, complement = data[0][0], data[1][0]
    wanted = (names["wl"], "v(rl)", names[true], names[complement], names["bl"], names["blb"])
    title = f"# {read.cell} {case.label()} at {corner}"
    if (true, complement) != ("q", "qb"):
        title += f" (q is {true} and qb is {complement})"
    request = engine.Request(tuple(parameters(case).items()), analysis(case), case.stop, wanted)
    found = pool.executor.submit(engine.run_request, request).result()
    time = found["time"]
    inside = (time >= case.read_time - 1e-9) & (time <= case.read_time + 7e-9)
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow([title])
        table.writerow(WAVEFORM_FIELDS)
        for index in np.flatnonzero(inside):
            table.writerow([f"{time[index] * 1e9:.5f}"]
                           + [f"{found[vector][index]:.5f}" for vector in wanted])


# Bench

def run(settings, workers=None, cell=CELLS[0]):
    cells = cells_of(cell)
    subckts = {name: read_cell(settings, name) for name in cells}
    data = {name: data_of(name) for name in cells}
    text = render(settings, subckts)
    common.save_deck(settings, "read.sp", text)

    # a cell without RL runs every case too, the deck's RL only reaching the others
    tasks = [Task(case, settings.vdd, cells, data) for case in cases()]
    with engine.Pool(text, settings.workdir / "run", measure, workers, tasks=len(tasks),
                     name="read", startup=settings.kit.startup) as pool:
        strikes.note("read", f"{len(tasks)} transients on {pool.count} workers")
        reads = [read for found in pool.map(tasks) for read in found]
        write_waveform(settings.workdir / "read_hardest.csv", pool, hardest(reads, cell),
                       settings.corner, data[cell])
    write_table(settings.workdir / "read.csv", reads)
    notes(reads)
    return figures(reads, cells)


def main(argv=None):
    return strikes.main(run, argv, "lowrad bench read",
                        "Reads of ratf2 (or the --cell) and sram6t with RL high, RL low and "
                        "across RL's rise, on released and on clamped bit lines: upsets, wrong "
                        "reads, read delay and current, and the hold leakage. A cell without RL "
                        "runs every case as well, and every data node of a cell is judged.",
                        CELLS, "read", cells=cells_of)


if __name__ == "__main__":
    sys.exit(main())
