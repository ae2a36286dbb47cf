"""Retention of a cell (ratf2 unless --cell) over three refresh periods at 100 C, with the bit lines held at the opposite data."""

import sys
from dataclasses import dataclass

import numpy as np

from lowrad.benches import strikes

CELL = "ratf2"
TEMP = 100.0

# RL-low phases of the d_pwm after the write; the cell is read 10 ns before the last ends
PERIOD = 1e-6
PHASES = tuple((strikes.RL_FALL + index * PERIOD, strikes.RL_RISE + index * PERIOD)
               for index in range(3))
STOP = PHASES[-1][1]
READ_AT = STOP - 10e-9
# drift is taken once the RL edge and its charge injection have settled
DRIFT_START = 5e-9
NO_STRIKE = 10e-6
# The floating gate nodes move on pA. With ngspice's default abstol of 1 pA
# and reltol of 1e-3, xnb at fast_hot drifted -8 mV in one phase against
# -1.1 mV at reltol 1e-5, which 1e-6 repeats to 0.01 mV.
OPTIONS = ".options reltol=1e-5 abstol=1e-15 vntol=1e-9"
DATA = ("q", "qb")


@dataclass(frozen=True)
class Hold:
    value: int
    write: str
    cell: str = CELL

    def label(self):
        return f"{self.cell} q={self.value} write={self.write}"


@dataclass
class Held:
    hold: Hold
    ends: list           # (q, qb) at the end of each RL-low phase
    lost_at: list        # phases whose end found a data node off its rail
    read: float          # bl - blb in the stored sense at the end of the read
    drift: dict          # gate node -> drift over each phase, V
    starts: dict         # gate node -> level where each drift starts, V

    @property
    def read_wrong(self):
        return self.read < strikes.READ_SENSE

    @property
    def upset(self):
        return bool(self.lost_at) or self.read_wrong


@dataclass(frozen=True)
class Task:
    hold: Hold
    vdd: float
    sites: tuple
    gates: tuple


def cases(cell=CELL):
    return [Hold(value, write, cell) for value in (1, 0) for write in strikes.WRITES]


def parameters(hold, sites):
    values = {"value": hold.value, "tw": strikes._number(strikes.WRITES[hold.write]), "hold": 1,
              "ts": strikes._number(NO_STRIKE), "tr": strikes._number(READ_AT)}
    for site in sites:
        values[site.parameter] = "0"
    return values


def node(name, cell=CELL):
    return f"v(x{cell}.{name})"


def judge(time, traces, value, vdd, gates, cell=CELL):
    """Phase ends, read and drift from the waveforms of one run."""
    def at(vector, moment):
        return float(np.interp(moment, time, traces[vector]))

    ends, lost_at = [], []
    for index, (_, rise) in enumerate(PHASES):
        moment = rise - strikes.SETTLE
        q, qb = at(node("q", cell), moment), at(node("qb", cell), moment)
        ends.append((q, qb))
        if strikes.lost(q, qb, value, vdd):
            lost_at.append(index)
    sense = 1 if value else -1
    sensed = READ_AT + 2.05e-9
    read = (at("v(bl)", sensed) - at("v(blb)", sensed)) * sense
    starts = {gate: [at(node(gate, cell), fall + DRIFT_START) for fall, _ in PHASES]
              for gate in gates}
    drift = {gate: [at(node(gate, cell), rise - strikes.SETTLE) - start
                    for (_, rise), start in zip(PHASES, starts[gate])] for gate in gates}
    return ends, lost_at, read, drift, starts


def measure(worker, task):
    hold = task.hold
    vectors = [node(name, hold.cell) for name in DATA + task.gates] + ["v(bl)", "v(blb)"]
    found = worker.run(parameters(hold, task.sites), strikes.analysis(STOP), STOP, vectors)
    ends, lost_at, read, drift, starts = judge(found["time"], found, hold.value, task.vdd,
                                               task.gates, hold.cell)
    return Held(hold, ends, lost_at, read, drift, starts)


def gate_nodes(sites):
    return tuple(sorted({site.node for site in sites} - set(DATA)))


def worst_drift(results, gate):
    """The drift of gate with the largest magnitude over every run and phase."""
    return max((value for held in results for value in held.drift[gate]), key=abs)


def run(settings, workers=None, cell=CELL):
    with strikes.Bench(settings, [cell], "retention", "retention", workers,
                       measure=measure, options=OPTIONS) as bench:
        if not bench.wrappers[cell].refreshed or bench.wrappers[cell].data != (["q"], ["qb"]):
            raise strikes.common.BenchError(f"{cell} has no refresh lines or no q and qb, "
                                            "so it has nothing to retain over a refresh")
        gates = gate_nodes(bench.sites)
        if not gates:
            raise strikes.common.BenchError(f"{cell} has no gate nodes besides q and qb")
        tasks = [Task(hold, settings.vdd, bench.sites, gates) for hold in cases(cell)]
        strikes.note("retention", f"{len(tasks)} runs of {STOP * 1e9:g} ns at "
                     f"{settings.temp:g} C")
        results = bench.pool.map(tasks, progress=False)
    write_table(settings.workdir / "retention.csv", results, gates)

    for held in results:
        if held.upset:
            where = ", ".join(f"phase {index + 1}" for index in held.lost_at) or "no phase end"
            strikes.note("retention", f"upset: {held.hold.label()} (off its rail at {where}; "
                         f"read {held.read * 1e3:.1f} mV)")
    lines = [("upsets", sum(held.upset for held in results)), ("runs", len(results))]
    worst = {gate: worst_drift(results, gate) for gate in gates}
    for gate in gates:
        lines.append((f"drift_{gate}_mv", f"{worst[gate] * 1e3:.3f}"))
    largest = max(gates, key=lambda gate: abs(worst[gate]))
    strikes.note("retention", f"largest drift: {largest}, {worst[largest] * 1e3:.3f} mV over "
                 f"one RL-low phase")
    lines.append(("drift_max_mv", f"{abs(worst[largest]) * 1e3:.3f}"))
    lines.append(("read_min_mv", f"{min(held.read for held in results) * 1e3:.1f}"))
    return lines


def write_table(path, results, gates):
    import csv

    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["value", "write", "phase", "q_end", "qb_end", "lost", "read_mv"]
                        + [f"drift_{gate}_mv" for gate in gates]
                        + [f"start_{gate}_v" for gate in gates])
        for held in results:
            for index, (q, qb) in enumerate(held.ends):
                writer.writerow([held.hold.value, held.hold.write, index + 1, f"{q:.4f}",
                                 f"{qb:.4f}", int(index in held.lost_at),
                                 f"{held.read * 1e3:.2f}" if index == len(held.ends) - 1 else "",
                                 *(f"{held.drift[gate][index] * 1e3:.4f}" for gate in gates),
                                 *(f"{held.starts[gate][index]:.5f}" for gate in gates)])


def main(argv=None):
    return strikes.main(run, argv, "lowrad bench retention",
                        "Retention of ratf2 or the --cell over three refresh periods with WL low "
                        "and the bit lines at the opposite data, at 100 C unless --temp says "
                        "otherwise.", CELL, "retention", temp=TEMP, cells=lambda cell: [cell])


if __name__ == "__main__":
    sys.exit(main())
