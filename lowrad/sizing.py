"""Sizing search of RATF2 on Optuna, with the soft-error benches inside the loop.

Each trial renders the cell from its role sizes, with junctions and tile area
from the layout generator's geometry and the wiring of the last extraction on
every storage node, then runs the rows cheapest first, one engine process at a time. The first
row missed ends the trial. Feasible trials are ranked on tile area, the
worst-corner RL-high critical-charge ratio and the hold leakage.
"""

import json
import math
import os
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import multiprocessing

from lowrad import engine, kits, netlist, search, wiring
from lowrad.benches import common

ROOT = netlist.ROOT
CELL = "ratf2"
REFERENCE = "sram6t"

# The bounding box that signoff measures is the tile pitch with the well
# reaching 0.045 um past each side and the rail and implant overhang of
# 0.175 um at top and bottom (ratf2 2.34 x 5.24 um reads 13.584 um2).
EXTENT_UM = (0.09, 0.35)

# Settled write with its margin: WL at 0.9 VDD must still write
WRITE_LEVEL = 0.9
MARGIN = 0.10
QCRIT_TOP = 200.0
# the own 6T's critical charge by corner and strike timing, kept in the study
REFERENCE_ATTRIBUTE = "reference_qcrit_fc_by_timing"
STRIKE_CHARGE = 50.0
RETENTION_TEMP = 100.0
UNKNOWN_LEAKAGE_NW = 1e6

# Row order, cheapest first. The first corner of each row is its least one
# on the committed cell: hold_snm at fast_hot, qcrit_ratio at fast_cold, the
# settled write at slow_hot. A 50 fC strike run costs a second or so, so the
# search runs the RL-low strikes at the two hot corners and the ripple at
# slow_hot, where a leaking gate node is weakest; sign-off runs all four.
ROWS = ("area_ratio", "write_settled", "hold_snm", "qcrit_ratio", "read_stability",
        "retention", "seu_rl_low", "ripple_seu")
CORNERS = ("slow_hot", "fast_hot", "tt", "fast_cold")
ORDER = (
    ("area_ratio", None),
    ("write_settled", "slow_hot"), ("write_settled", "fast_cold"),
    ("write_settled", "fast_hot"), ("write_settled", "tt"),
    ("hold_snm", "fast_hot"),
    ("qcrit_ratio", "fast_cold"), ("qcrit_ratio", "tt"), ("qcrit_ratio", "slow_hot"),
    ("qcrit_ratio", "fast_hot"),
    ("hold_snm", "tt"), ("hold_snm", "slow_hot"), ("hold_snm", "fast_cold"),
    *(("read_stability", corner) for corner in CORNERS),
    *(("retention", corner) for corner in CORNERS),
    ("seu_rl_low", "slow_hot"), ("seu_rl_low", "fast_hot"),
    ("ripple_seu", "slow_hot"),
)
# Rows whose figure has a graded margin; the others are counts that must be 0
GRADED = ("hold_snm", "qcrit_ratio", "write_settled")


class SizingError(ValueError):
    pass


# Limits, from the specification and our own rows

@dataclass(frozen=True)
class Limit:
    row: str
    sense: str          # min or max
    value: float


def limits(kit):
    """Limits of every row the search judges, read from the signoff files."""
    found = {}
    for path in (ROOT / "signoff" / f"bitcell_{kit.name}.limits.toml",
                 ROOT / "signoff" / f"bitcell_{kit.name}.toml"):
        if not path.is_file():
            raise SizingError(f"limits file not found: {path}")
        data = tomllib.loads(path.read_text())
        for spec in data.get("spec", []):
            for sense in ("min", "max"):
                if sense in spec:
                    found[spec["name"]] = Limit(spec["name"], sense, float(spec[sense]))
        for goal in data.get("goal", []):
            found[goal["figure"]] = Limit(goal["figure"], "max", float(goal["max"]))
    names = {"area_ratio": "area_ratio", "write_settled": "write_settled",
             "hold_snm": "hold_snm_corners", "qcrit_ratio": "qcrit_ratio",
             "seu_rl_low": "seu_rl_low", "read_stability": "read_stability",
             "retention": "retention", "ripple_seu": "ripple_seu"}
    missing = [row for row, name in names.items() if name not in found]
    if missing:
        raise SizingError(f"no limit for {', '.join(missing)} in the signoff files of {kit.name}")
    return {row: Limit(row, found[name].sense, found[name].value) for row, name in names.items()}


def margin(limit, value):
    """Fraction by which value clears its limit; negative where it misses.

    A count held at 0 has no graded margin, so it reads 0 when met.
    """
    if limit.value == 0:
        return 0.0 if value <= 0 else -float(value)
    if limit.sense == "min":
        return (value - limit.value) / abs(limit.value)
    return (limit.value - value) / abs(limit.value)


def met(limit, value):
    return value >= limit.value if limit.sense == "min" else value <= limit.value


# Space

@dataclass(frozen=True)
class Dimension:
    name: str
    low: float
    high: float
    step: float

    def values(self):
        count = round((self.high - self.low) / self.step)
        return [round(self.low + index * self.step, 4) for index in range(count + 1)]


def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


def read_space(path, kit_name=None):
    """The sizing space: a bounded, stepped range for every size of the cell's roles."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"space file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not a TOML file ({error})") from None
    try:
        cell_name, kit = data["cell"], kits.get(kit_name or data["kit"])
        table = data["sizes"]
    except KeyError as error:
        raise SizingError(f"{path}: no {error.args[0]!r}") from None
    if kit_name and data.get("kit") != kit.name:
        raise SizingError(f"{path}: space for kit {data.get('kit')!r}, not {kit.name}")
    if cell_name == REFERENCE:
        raise SizingError(f"{path}: the own 6T is sized by its rule, never by the search")
    cell = netlist.read_cell(ROOT / "cells" / f"{cell_name}.spice")
    parameters = {name for device in cell.devices for name in (device.width, device.length)}
    unknown = sorted(set(table) - parameters)
    if unknown:
        raise SizingError(f"{path}: {cell_name} has no size {', '.join(unknown)}; its sizes are "
                          f"{', '.join(sorted(parameters))}")
    missing = sorted(parameters - set(table))
    if missing:
        raise SizingError(f"{path}: no range for {', '.join(missing)}")

    dimensions = []
    for name in sorted(table, key=lambda key: (key[2:], key[0])):
        entry = table[name]
        try:
            low, high, step = (float(entry[key]) for key in ("low", "high", "step"))
        except (KeyError, TypeError, ValueError):
            raise SizingError(f"{path}: sizes.{name} needs numbers low, high and step") from None
        least = kit.min_length_um if name.startswith("l_") else kit.min_width_um
        if not (step > 0 and low <= high):
            raise SizingError(f"{path}: sizes.{name}: needs step > 0 and low <= high")
        if low < least - 1e-9:
            raise SizingError(f"{path}: sizes.{name}: low {low} um is below the {kit.name} "
                              f"least {least} um")
        for what, value in (("low", low), ("high", high), ("step", step)):
            if not on_grid(value, kit.grid_um):
                raise SizingError(f"{path}: sizes.{name}.{what} = {value} um is off the "
                                  f"{kit.grid_um} um grid of {kit.name}")
        if not on_grid(high - low, step):
            raise SizingError(f"{path}: sizes.{name}: high - low is not a whole number of steps")
        dimensions.append(Dimension(name, low, high, step))
    return cell_name, kit, dimensions


def check_point(sizes, dimensions, kit):
    """A point of the space, each size inside its range and on its step."""
    for dimension in dimensions:
        value = sizes.get(dimension.name)
        if not netlist.is_size(value):
            raise SizingError(f"size {dimension.name} missing or not a positive number")
        if not dimension.low - 1e-9 <= value <= dimension.high + 1e-9:
            raise SizingError(f"{dimension.name} = {value} um is outside "
                              f"{dimension.low} to {dimension.high} um")
        if not on_grid(value - dimension.low, dimension.step) or not on_grid(value, kit.grid_um):
            raise SizingError(f"{dimension.name} = {value} um is off its {dimension.step} um step")
    extra = sorted(set(sizes) - {dimension.name for dimension in dimensions})
    if extra:
        raise SizingError(f"sizes {', '.join(extra)} are not in the space")


# One trial

@dataclass
class Context:
    kit_name: str
    cell: str
    folder: str
    wiring: dict                 # cell -> capacitors
    reference: dict              # corner -> timing -> sram6t critical charge, fC
    reference_area_um2: float
    full: bool = False           # run every row, without ending at the first miss
    ignore: tuple = ()           # rows whose miss does not end the trial


@dataclass
class Result:
    number: int
    sizes: dict
    figures: dict = field(default_factory=dict)    # row -> corner -> value
    verdict: str = "feasible"
    missed: tuple = None                           # (row, corner, value)
    area_um2: float = None
    transients: int = 0
    seconds: float = 0.0
    notes: list = field(default_factory=list)

    @property
    def feasible(self):
        return self.verdict == "feasible"

    def figure(self, row, corner=None):
        return self.figures.get(row, {}).get(corner or "all")


def tile_area(shapes):
    return (shapes["width_um"] + EXTENT_UM[0]) * (shapes["height_um"] + EXTENT_UM[1])


def trial_netlist(kit, cell_name, sizes, folder, capacitors):
    """Render the trial's cell with its junctions and wiring; returns (path, tile area)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizing_path = folder / f"{cell_name}.json"
    sizing_path.write_text(json.dumps({"cell": cell_name, "kit": kit.name, "sizes": sizes}) + "\n")
    cell = netlist.read_cell(ROOT / "cells" / f"{cell_name}.spice")
    shapes = netlist.geometry(kit, cell_name, sizing_path)
    text = netlist.render(cell, sizes, kit, shapes, [f"trial sizes in {sizing_path.name}"])
    text = wiring.add(text, cell_name, capacitors, f"the wiring record of {cell_name}")
    path = folder / f"{cell_name}.spice"
    path.write_text(text)
    return path, tile_area(shapes)


def reference_netlist(kit, folder, capacitors):
    """The committed own 6T with the same wiring treatment."""
    text = (ROOT / "cells" / kit.name / f"{REFERENCE}.spice").read_text()
    text = wiring.add(text, REFERENCE, capacitors, f"the wiring record of {REFERENCE}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{REFERENCE}.spice"
    path.write_text(text)
    return path


def settings_for(kit, corner_name, netlists, folder, temp=None):
    from lowrad.benches import common

    corner = kit.corner(corner_name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / f"header_{corner.name}.spice"
    if not header.is_file():
        header.write_text("\n".join([f"* {kit.name} models, corner {corner.name}"]
                                    + kit.model_lines(corner.process)) + "\n")
    return common.Settings([Path(path) for path in netlists], header, corner.vdd,
                           corner.temp if temp is None else temp, folder / corner.name, kit,
                           corner.name)


# Row measurements, each returning (figure, transients)

def measure_write(settings):
    from lowrad.benches import write

    unwritten = write.settled_writes(settings, [CELL], WRITE_LEVEL * settings.vdd, workers=1)
    return unwritten[CELL], 2


def measure_snm(settings):
    from lowrad.benches import hold_snm

    own = hold_snm.Settings(settings.netlist, settings.header, settings.vdd, settings.temp,
                            settings.workdir / "hold_snm", kit=settings.kit)
    squares, _, _ = hold_snm.measure(own)
    return min(square.side for square in squares.values()) / settings.vdd, 1


def critical_charge(settings, cell):
    """The least critical charge of a cell at each strike timing of qcrit_rl_high."""
    from lowrad.benches import qcrit_rl_high, strikes

    with strikes.Bench(settings, [cell], f"qcrit_{cell}", "qcrit_rl_high", 1,
                       charge=QCRIT_TOP, when="high") as bench:
        return {timing: search.least_critical_charge(
                    qcrit_rl_high.cases(bench.sites, cell, timing), bench.upsets_many,
                    QCRIT_TOP, strikes.zero_key)
                for timing in qcrit_rl_high.TIMINGS}


def measure_qcrit(settings, reference):
    """The least ratio to the 6T over the timings, as qcrit_rl_high takes it."""
    found = critical_charge(settings, CELL)
    ratio = min(least.charge / reference[settings.corner][timing]
                for timing, least in found.items())
    return ratio, sum(least.runs for least in found.values())


def first_upsets(bench, cases, chunk=8):
    """Upsets of the cases at 50 fC, ending at the first chunk with one."""
    upsets, runs = 0, 0
    for start in range(0, len(cases), chunk):
        outcomes = bench.run([(case, STRIKE_CHARGE) for case in cases[start:start + chunk]],
                             progress=False)
        runs += len(outcomes)
        upsets += sum(outcome.lost or bool(outcome.unwritten) for outcome in outcomes)
        if upsets:
            break
    return upsets, runs


def measure_strikes(settings, ripple=False):
    from lowrad.benches import strikes

    name = "ripple" if ripple else "strike_rl_low"
    with strikes.Bench(settings, [CELL], name, name, 1, charge=STRIKE_CHARGE,
                       ripple=ripple) as bench:
        cases = (strikes.ripple_cases if ripple else strikes.rl_low_cases)(bench.sites)
        return first_upsets(bench, cases)


def measure_read(settings):
    from lowrad.benches import read, write

    subckts = {CELL: write.read_cell(settings, CELL)}
    text = read.render(settings, subckts)
    tasks = [read.Task(case, settings.vdd, (CELL,)) for case in read.cases()]
    with engine.Pool(text, settings.workdir / "read", read.measure, 1, name="read",
                     startup=settings.kit.startup) as pool:
        reads = [found for result in pool.map(tasks, progress=False) for found in result]
    return sum(found.lost for found in reads), len(tasks), read.worst_leakage(reads, CELL)


def measure_retention(settings):
    from lowrad.benches import retention

    lines = dict(retention.run(settings, 1))
    return int(lines["upsets"]), int(lines["runs"])


def evaluate(context, number, sizes):
    """Every row of one trial in order, up to the first miss unless context.full."""
    began = time.monotonic()
    kit = kits.get(context.kit_name)
    bounds = limits(kit)
    folder = Path(context.folder) / f"trial_{number:04d}"
    result = Result(number, dict(sizes))
    path, result.area_um2 = trial_netlist(kit, context.cell, sizes, folder,
                                          context.wiring[context.cell])

    def settings(corner, temp=None):
        return settings_for(kit, corner, [path], folder, temp)

    for row, corner in ORDER:
        try:
            if row == "area_ratio":
                value, runs = result.area_um2 / context.reference_area_um2, 0
            elif row == "write_settled":
                value, runs = measure_write(settings(corner))
            elif row == "hold_snm":
                value, runs = measure_snm(settings(corner))
            elif row == "qcrit_ratio":
                value, runs = measure_qcrit(settings(corner), context.reference)
            elif row in ("seu_rl_low", "ripple_seu"):
                value, runs = measure_strikes(settings(corner), ripple=row == "ripple_seu")
            elif row == "read_stability":
                value, runs, leakage = measure_read(settings(corner))
                result.figures.setdefault("leakage_nw", {})[corner] = leakage * 1e9
            else:
                value, runs = measure_retention(settings(corner, RETENTION_TEMP))
        except common.BenchError as error:
            # A bench that cannot judge the cell (one a write at VDD leaves
            # unwritten, say) gives no figure, and the row counts as missed.
            value, runs = math.nan, 0
            result.notes.append(f"{row} at {corner}: {error}")
        result.transients += runs
        result.figures.setdefault(row, {})[corner or "all"] = value
        if not met(bounds[row], value):
            if result.missed is None:
                result.missed = (row, corner, value)
                result.verdict = f"infeasible: {row}" + (f" at {corner}" if corner else "")
            if not context.full and row not in context.ignore:
                break
    result.seconds = time.monotonic() - began
    return result


# Objectives and the choice

def ran_every_row(result):
    return all(row in result.figures for row in ROWS) and len(
        result.figures["qcrit_ratio"]) == len(CORNERS)


def worst(result, row):
    """Least figure of a row over its corners; NaN (not measurable) wins."""
    values = list(result.figures.get(row, {}).values())
    if any(math.isnan(value) for value in values):
        return math.nan
    return min(values) if values else None


def objectives(result):
    """Tile area (least), worst-corner critical-charge ratio (greatest), hold leakage (least)."""
    ratio = worst(result, "qcrit_ratio")
    leakage = result.figures.get("leakage_nw", {})
    leakages = [value for value in leakage.values() if not math.isnan(value)]
    return [result.area_um2, ratio if ratio is not None and not math.isnan(ratio) else 0.0,
            max(leakages) if leakages and len(leakages) == len(leakage) else UNKNOWN_LEAKAGE_NW]


def violations(result, bounds):
    """One entry a row, positive where the row was missed, for Optuna's constraints."""
    found = []
    for row in ROWS:
        values = result.figures.get(row, {}).values()
        found.append(max([1.0 if math.isnan(value) else -margin(bounds[row], value)
                          for value in values], default=0.0))
    return found


def least_margin(result, bounds):
    """The least margin over the graded rows and their corners.

    The settled write is judged at 0.9 VDD, so a write that takes there keeps
    its 10 % margin.
    """
    margins = []
    for row in GRADED:
        for value in result.figures.get(row, {}).values():
            if math.isnan(value):
                margins.append(-math.inf)
            else:
                margins.append(MARGIN if row == "write_settled" and value == 0
                               else margin(bounds[row], value))
    return min(margins) if margins else -math.inf


def choose(results, bounds):
    """The least area that keeps 10 % margin on every graded row, else the largest least margin."""
    feasible = [result for result in results if result.feasible]
    if not feasible:
        return None, "no trial met every row"
    safe = [result for result in feasible if least_margin(result, bounds) >= MARGIN - 1e-9]
    if safe:
        chosen = min(safe, key=lambda result: (result.area_um2, -least_margin(result, bounds),
                                               result.number))
        return chosen, (f"the least tile area of the {len(safe)} feasible trials that keep at "
                        f"least {MARGIN:.0%} margin on every graded row at every corner")
    chosen = max(feasible, key=lambda result: (least_margin(result, bounds), -result.area_um2,
                                               -result.number))
    return chosen, (f"no feasible trial keeps {MARGIN:.0%} margin on every graded row, so the "
                    f"largest least margin of the {len(feasible)} feasible trials")


# Worker processes

def _start_worker(folder):
    folder = Path(folder) / f"worker_{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    sys.stderr = open(folder / "worker.log", "a", buffering=1)
    # each bench of a trial runs its deck on one engine process of its own
    os.environ["LOWRAD_WORKERS"] = "1"


def _evaluate(context, number, sizes):
    try:
        return evaluate(context, number, sizes)
    except Exception as error:
        raise SizingError(f"trial {number}: {type(error).__name__}: {error}") from None


def _reference(context, corner):
    kit = kits.get(context.kit_name)
    folder = Path(context.folder) / "reference"
    path = reference_netlist(kit, folder, context.wiring[REFERENCE])
    found = critical_charge(settings_for(kit, corner, [path], folder), REFERENCE)
    return corner, {timing: least.charge for timing, least in found.items()}


def executor(workers, folder):
    return ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("spawn"),
                               initializer=_start_worker, initargs=(str(folder),))


# The study

def result_of(trial):
    data = trial.user_attrs.get("result")
    if data is None:
        return None
    data = dict(data)
    data["missed"] = tuple(data["missed"]) if data.get("missed") else None
    return Result(**data)


def record(trial_or_study, result):
    data = {key: getattr(result, key) for key in Result.__dataclass_fields__}
    trial_or_study.set_user_attr("result", json.loads(json.dumps(data)))


def default_storage(cell_name, kit):
    folder = ROOT / "build" / "sizing"
    folder.mkdir(parents=True, exist_ok=True)
    return f"sqlite:///{folder / f'{cell_name}_{kit.name}.db'}"


def progress_line(result, best):
    ratio = worst(result, "qcrit_ratio")
    leakage = result.figures.get("leakage_nw", {})
    text = (f"trial {result.number:4d}  {result.verdict:34s} area {result.area_um2:7.3f} um2  "
            f"qcrit ratio {'-' if ratio is None else f'{ratio:.3f}':>6}  "
            f"leakage {f'{max(leakage.values()):.2f} nW' if leakage else '-':>10}  "
            f"{result.transients:4d} runs {result.seconds:6.0f} s  best: ")
    if best is None:
        return text + "none feasible yet"
    return text + (f"trial {best.number} ({best.area_um2:.3f} um2, "
                   f"ratio {worst(best, 'qcrit_ratio'):.3f})")


def study_for(cell_name, kit, seed, storage, bounds):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)

    # each trial stores its row violations with set_constraint, which the sampler reads
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, n_startup_trials=8)
    name = f"{cell_name}-{kit.name}-seed{seed}"
    study = optuna.create_study(study_name=name, storage=storage, sampler=sampler,
                                directions=["minimize", "maximize", "minimize"],
                                load_if_exists=True)
    return study


def search_study(cell_name, kit, dimensions, trials, workers, seed, storage, folder, starts=()):
    """Run trials until the study holds the given count, resuming where it stopped.

    A new study first runs the points in starts, then those of the sampler.
    """
    from optuna.trial import TrialState

    bounds = limits(kit)
    study = study_for(cell_name, kit, seed, storage, bounds)
    if not study.trials:
        for sizes in starts:
            check_point(sizes, dimensions, kit)
            study.enqueue_trial(sizes)
    for trial in study.get_trials(deepcopy=False, states=(TrialState.RUNNING,)):
        study._storage.set_trial_user_attr(trial._trial_id, "interrupted", True)
        study.tell(trial.number, state=TrialState.FAIL)
    counted = [trial for trial in study.get_trials(deepcopy=False)
               if not trial.user_attrs.get("interrupted")]
    queued = sum(trial.state == TrialState.WAITING for trial in counted)
    todo = trials - (len(counted) - queued)
    print(f"lowrad size: study {study.study_name} in {storage} holds {len(counted) - queued} "
          f"trials and {queued} queued; {max(todo, 0)} more to run on {workers} workers",
          flush=True)

    records = {name: wiring.read_record(wiring.record_path(kit.name, name), name)
               for name in (cell_name, REFERENCE)}
    reference_shapes = netlist.geometry(kit, REFERENCE, ROOT / "sizing" / kit.name
                                        / f"{REFERENCE}.json")
    context = Context(kit.name, cell_name, str(folder), records, {},
                      tile_area(reference_shapes))
    results = [result for result in map(result_of, counted) if result is not None]
    best = choose(results, bounds)[0]

    with executor(workers, folder) as pool:
        reference = study.user_attrs.get(REFERENCE_ATTRIBUTE)
        if reference is None:
            began = time.monotonic()
            found = list(pool.map(_reference, [context] * len(kit.corners),
                                  [corner.name for corner in kit.corners]))
            reference = dict(found)
            study.set_user_attr(REFERENCE_ATTRIBUTE, reference)
            print(f"lowrad size: sram6t critical charge {reference} fC "
                  f"({time.monotonic() - began:.0f} s)", flush=True)
        context.reference = reference

        running = {}
        while todo > 0 or running:
            while todo > 0 and len(running) < workers:
                trial = study.ask()
                sizes = {dimension.name: round(trial.suggest_float(
                    dimension.name, dimension.low, dimension.high, step=dimension.step), 4)
                    for dimension in dimensions}
                check_point(sizes, dimensions, kit)
                running[pool.submit(_evaluate, context, trial.number, sizes)] = trial
                todo -= 1
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                trial = running.pop(future)
                try:
                    result = future.result()
                except SizingError as error:
                    trial.set_user_attr("error", str(error))
                    study.tell(trial, state=TrialState.FAIL)
                    print(f"trial {trial.number:4d}  error: {error}", flush=True)
                    continue
                record(trial, result)
                for row, value in zip(ROWS, violations(result, bounds)):
                    trial.set_constraint(row, value)
                study.tell(trial, objectives(result))
                results.append(result)
                best = choose(results, bounds)[0]
                print(progress_line(result, best), flush=True)
    return study, results, context


def full_evaluations(study, results, context, workers, count=None):
    """With no feasible trial, the trials with the best critical-charge ratio run every row.

    Most trials end at the first qcrit corner, so the best of them on that
    corner may be worse at another. One trial runs on each worker (at least 4).
    Each full evaluation is kept in the study, so a resumed run reuses it.
    """
    count = count or max(4, workers)
    bounds = limits(kits.get(context.kit_name))
    near = [result for result in results
            if result.missed and result.missed[0] == "qcrit_ratio"]
    near.sort(key=lambda result: (-(worst(result, "qcrit_ratio") or 0), result.number))
    near = near[:count]
    kept = study.user_attrs.get("full_evaluations", {})
    found = [Result(**{**kept[str(result.number)], "missed": tuple(
        kept[str(result.number)]["missed"]) if kept[str(result.number)]["missed"] else None})
             for result in near if str(result.number) in kept]
    todo = [result for result in near if str(result.number) not in kept]
    if todo:
        full = Context(**{**context.__dict__, "ignore": ("qcrit_ratio",)})
        with executor(min(workers, len(todo)), context.folder) as pool:
            for result in pool.map(_evaluate, [full] * len(todo),
                                   [result.number for result in todo],
                                   [result.sizes for result in todo]):
                print(progress_line(result, None) + " (every row, qcrit_ratio ending nothing)",
                      flush=True)
                kept[str(result.number)] = json.loads(json.dumps(
                    {key: getattr(result, key) for key in Result.__dataclass_fields__}))
                study.set_user_attr("full_evaluations", kept)
                found.append(result)
    else:
        print(f"lowrad size: {len(found)} full evaluations kept in the study", flush=True)
    found.sort(key=lambda result: result.number)
    return found, [result for result in found
                   if all(met(bounds[row], value) for row in ROWS if row != "qcrit_ratio"
                          for value in result.figures.get(row, {}).values())]


# Outputs

def front(results):
    """Feasible trials that no other feasible trial beats on all three objectives."""
    feasible = [result for result in results if result.feasible]

    def beats(first, second):
        a, b = objectives(first), objectives(second)
        better = (a[0] <= b[0], a[1] >= b[1], a[2] <= b[2])
        strictly = (a[0] < b[0], a[1] > b[1], a[2] < b[2])
        return all(better) and any(strictly)

    return sorted((result for result in feasible
                   if not any(beats(other, result) for other in feasible)),
                  key=lambda result: (result.area_um2, result.number))


def sizing_record(cell_name, kit, chosen, reason, command, study_name, storage, levels,
                  reference, wiring_source):
    figures = {row: chosen.figures[row] for row in ROWS if row in chosen.figures}
    figures["leakage_nw"] = chosen.figures.get("leakage_nw", {})
    figures["wl_min_v"] = levels
    return {
        "cell": cell_name,
        "kit": kit.name,
        "generated": (f"by {command}, study {study_name} in {storage}, trial {chosen.number}; "
                      "do not edit"),
        "chosen": reason,
        "sizes": chosen.sizes,
        "area_um2": round(chosen.area_um2, 4),
        "figures": figures,
        "reference_qcrit_fc": reference,
        "wiring": wiring_source,
    }


def table(rows, header):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return lines + [rule]


def document(cell_name, kit, results, chosen, reason, command, study_name, levels, bounds,
             plot_name):
    corners = [corner.name for corner in kit.corners]
    feasible = [result for result in results if result.feasible]
    misses = {}
    for result in results:
        if result.missed:
            misses[result.missed[0]] = misses.get(result.missed[0], 0) + 1
    names = [dimension for dimension in chosen.sizes] if chosen else []
    title = f"{cell_name.upper()} sizing on {kit.name.upper()}"
    lines = [
        f".. generated by {command} (lowrad/sizing.py); do not edit",
        "",
        "=" * len(title), title, "=" * len(title), "",
        f"The sizing search ran {len(results)} trials of study {study_name}. Each trial renders "
        f"{cell_name} with its junctions and tile area from the layout generator, adds the wiring "
        "capacitance of the last extraction to every storage node, and runs the rows cheapest "
        "first: area ratio, settled write with WL at 0.9 VDD, hold noise margin, RL-high "
        "critical-charge ratio, 50 fC strikes with RL low, read stability, retention at 100 C "
        "and supply ripple. The first row missed ends the trial, so most trials that reach the "
        "critical charge have it at fast_cold alone, and the plot shows each trial's least "
        "ratio over the corners it ran.",
        "",
        f"{len(feasible)} trials met every row. The misses of the others, by the row that ended "
        "them: " + (", ".join(f"{row} {count}" for row, count in sorted(misses.items()))
                    or "none") + ".",
        "",
        "Choice", "------", "",
    ]
    if chosen is None:
        lines += [reason + ".", ""]
    else:
        lines += [f"Trial {chosen.number} was chosen: {reason}. Its sizes (um):", ""]
        lines += table([[name, f"{chosen.sizes[name]:g}"] for name in names], ["size", "um"])
        lines += ["", "Its figures at every corner, on the schematic netlist with wiring:", ""]
        rows = [["area ratio", f"{chosen.figure('area_ratio'):.4f}"] + [""] * (len(corners) - 1)]
        for row in ROWS[1:]:
            values = chosen.figures.get(row, {})
            rows.append([row] + [f"{values[corner]:.4g}" if corner in values else "not run"
                                 for corner in corners])
        leakage = chosen.figures.get("leakage_nw", {})
        rows.append(["leakage (nW)"] + [f"{leakage[corner]:.4g}" if corner in leakage else ""
                                        for corner in corners])
        rows.append(["wl_min_v"] + [f"{levels[corner]:.3f}" if levels.get(corner) else "none"
                                    for corner in corners])
        lines += table(rows, ["row"] + corners)
        lines += ["", f"The least graded margin is {least_margin(chosen, bounds):.1%}.", ""]
    evaluated = sorted((result for result in results if ran_every_row(result)),
                       key=lambda result: (-(worst(result, "qcrit_ratio") or 0), result.number))
    if evaluated and not feasible:
        lines += ["Trials that ran every row", "-------------------------", "",
                  "No trial met every row, so the trials with the best ratio at their first "
                  "qcrit corner ran every row, a qcrit_ratio miss ending nothing. Their "
                  "critical-charge ratio at each corner, hold leakage at the worst corner "
                  "and sizes (W/L in um):", ""]
        roles = sorted({name[2:] for name in evaluated[0].sizes})
        header = (["trial", "area ratio"] + [f"qcrit {corner}" for corner in corners]
                  + ["leakage nW", "other rows"] + roles)
        rows = []
        for result in evaluated:
            ratios = result.figures["qcrit_ratio"]
            others = [row for row in ROWS if row != "qcrit_ratio"
                      and not all(met(bounds[row], value)
                                  for value in result.figures[row].values())]
            rows.append([result.number, f"{result.figure('area_ratio'):.4f}"]
                        + [f"{ratios[corner]:.3f}" for corner in corners]
                        + [f"{objectives(result)[2]:.3g}", ", ".join(others) or "met"]
                        + [f"{result.sizes['w_' + role]:g}/{result.sizes['l_' + role]:g}"
                           for role in roles])
        lines += table(rows, header) + [""]
    lines += ["Front of the feasible trials", "----------------------------", ""]
    found = front(results)
    if found:
        header = ["trial", "area um2", "qcrit ratio", "leakage nW"] + names
        lines += table([[result.number, f"{result.area_um2:.3f}",
                         f"{worst(result, 'qcrit_ratio'):.3f}",
                         f"{objectives(result)[2]:.3g}"]
                        + [f"{result.sizes[name]:g}" for name in names] for result in found],
                       header)
    else:
        lines += ["No trial met every row, so there is no front."]
    lines += ["", f".. image:: {plot_name}", "   :width: 90%", ""]
    return "\n".join(lines)


def plot(path, results, chosen, bounds, reference_area):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import LogNorm

    figure, axes = plt.subplots(figsize=(7, 4.5))
    measured = [result for result in results if worst(result, "qcrit_ratio") is not None]
    missed = [result for result in measured if not result.feasible and not ran_every_row(result)]
    axes.scatter([result.area_um2 for result in missed],
                 [worst(result, "qcrit_ratio") for result in missed],
                 facecolors="none", edgecolors="grey", label="ended at a missed row")
    feasible = [result for result in measured if result.feasible or ran_every_row(result)]
    if feasible:
        leakage = [objectives(result)[2] for result in feasible]
        label = "met every row" if any(result.feasible for result in feasible) else "ran every row"
        points = axes.scatter([result.area_um2 for result in feasible],
                              [worst(result, "qcrit_ratio") for result in feasible],
                              c=leakage, cmap="viridis", norm=LogNorm(), label=label)
        figure.colorbar(points, label="hold leakage at the worst corner (nW)")
    if chosen is not None and worst(chosen, "qcrit_ratio") is not None:
        axes.scatter([chosen.area_um2], [worst(chosen, "qcrit_ratio")], marker="*", s=200,
                     facecolors="none", edgecolors="red", label=f"chosen, trial {chosen.number}")
    axes.axhline(bounds["qcrit_ratio"].value, color="red", linestyle="--", linewidth=0.8,
                 label="qcrit_ratio limit")
    axes.axvline(bounds["area_ratio"].value * reference_area, color="red", linestyle=":",
                 linewidth=0.8, label="area goal")
    axes.set_xlabel("tile area (um2)")
    axes.set_ylabel("least RL-high critical-charge ratio\nover the corners run")
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


# Command

def starting_points(cell_name, kit):
    """The committed sizing, and the design review's probe direction held to the space.

    The probe (pull-ups 1.50 um, access 0.84 um, pull-downs 1.68 um) lies
    outside the space; its point here keeps the committed pull-ups at 0.84 um
    and takes access and pull-downs to their widest, 0.90 and 1.02 um.
    """
    committed = netlist.sizing_data(ROOT / "sizing" / kit.name / f"{cell_name}.json")["sizes"]
    probe = dict(committed, w_inv_p=0.84, w_access=0.90, w_inv_n=1.02)
    return [committed, probe]


def write_levels(context, chosen, workers):
    """Lowest WL level that writes the chosen cell, at every corner."""
    kit = kits.get(context.kit_name)
    folder = Path(context.folder) / f"chosen_{chosen.number:04d}"
    path, _ = trial_netlist(kit, context.cell, chosen.sizes, folder, context.wiring[context.cell])
    with executor(min(workers, len(kit.corners)), context.folder) as pool:
        found = pool.map(_levels, [str(path)] * len(kit.corners),
                         [context.kit_name] * len(kit.corners),
                         [corner.name for corner in kit.corners], [str(folder)] * len(kit.corners))
        return dict(found)


def _levels(path, kit_name, corner, folder):
    from lowrad.benches import write

    kit = kits.get(kit_name)
    settings = settings_for(kit, corner, [path], Path(folder) / "levels")
    return corner, write.lowest_levels(settings, [CELL], workers=1)[CELL]


def run(cell_name, kit_name, trials, workers, seed, storage=None, space=None, out_dir=None,
        command=None):
    kit = kits.get(kit_name)
    space = Path(space or ROOT / "sizing" / kit.name / f"{cell_name}.space.toml")
    found_cell, kit, dimensions = read_space(space, kit.name)
    if found_cell != cell_name:
        raise SizingError(f"{space}: space of {found_cell}, not {cell_name}")
    if trials < 1:
        raise SizingError("--trials must be at least 1")
    workers = engine.worker_count(workers)
    storage = storage or default_storage(cell_name, kit)
    folder = ROOT / "build" / "sizing" / f"{cell_name}_{kit.name}_seed{seed}"
    command = command or (f"lowrad size {cell_name} --kit {kit.name} --trials {trials} "
                          f"--seed {seed}")
    bounds = limits(kit)

    study, results, context = search_study(cell_name, kit, dimensions, trials, workers, seed,
                                           storage, folder, starting_points(cell_name, kit))
    chosen, reason = choose(results, bounds)
    if chosen is None:
        print("lowrad size: no trial met every row; the trials nearest on qcrit_ratio run "
              "every other row", flush=True)
        evaluated, candidates = full_evaluations(study, results, context, workers)
        numbers = {result.number for result in evaluated}
        results = [result for result in results if result.number not in numbers] + evaluated
        if candidates:
            chosen = max(candidates, key=lambda result: (worst(result, "qcrit_ratio"),
                                                         -result.area_um2, -result.number))
            reason = (f"no trial met qcrit_ratio, so of the {len(evaluated)} trials with the "
                      "best ratio at their first qcrit corner, which then ran every row, the "
                      "greatest worst-corner critical-charge ratio among those meeting every "
                      "other row")
    if chosen is None:
        print(f"lowrad size: {reason}; nothing chosen", file=sys.stderr)
        return None

    print(f"lowrad size: chose trial {chosen.number}: {reason}", flush=True)
    levels = write_levels(context, chosen, workers)
    out_dir = Path(out_dir) if out_dir else None
    sizing_path = (out_dir or ROOT / "sizing" / kit.name) / f"{cell_name}.json"
    doc_path = (out_dir or ROOT / "doc") / f"sizing_{kit.name}.rst"
    plot_path = doc_path.with_suffix(".png")
    sizing_path.parent.mkdir(parents=True, exist_ok=True)
    doc_path.parent.mkdir(parents=True, exist_ok=True)
    wiring_source = {netlist.relative(wiring.record_path(kit.name, name)):
                     json.loads(wiring.record_path(kit.name, name).read_text())["generated"]
                     for name in (cell_name, REFERENCE)}
    if storage.startswith("sqlite:///"):
        storage = "sqlite:///" + netlist.relative(Path(storage[len("sqlite:///"):]))
    record_data = sizing_record(cell_name, kit, chosen, reason, command, study.study_name,
                                storage, levels, context.reference, wiring_source)
    sizing_path.write_text(json.dumps(record_data, indent=2) + "\n")
    doc_path.write_text(document(cell_name, kit, results, chosen, reason, command,
                                 study.study_name, levels, bounds, plot_path.name))
    plot(plot_path, results, chosen, bounds, context.reference_area_um2)
    for path in (sizing_path, doc_path, plot_path):
        print(f"wrote {netlist.relative(path)}")
    return chosen
