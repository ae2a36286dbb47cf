"""Sizing search benchmark: rows cheapest first against every row, and one worker against many."""

import argparse
import csv
import random
import sys
import time
from concurrent.futures import as_completed
from pathlib import Path

from lowrad import engine, kits, netlist, sizing, wiring

OUT = sizing.ROOT / "build" / "bench_size"

# Uniform draws land mostly over the area goal, where a trial ends with no
# transient at all, so by default we keep drawing until the points are under it.
DRAW_LIMIT = 200


class BenchSizeError(ValueError):
    pass


def context_for(kit, folder, cell_name=sizing.CELL, full=False):
    """A trial context as search_study builds it, with no reference charges yet."""
    records = {name: wiring.read_record(wiring.record_path(kit.name, name), name)
               for name in (cell_name, sizing.REFERENCE)}
    shapes = netlist.geometry(kit, sizing.REFERENCE,
                              sizing.ROOT / "sizing" / kit.name / f"{sizing.REFERENCE}.json")
    return sizing.Context(kit.name, cell_name, str(folder), records, {}, sizing.tile_area(shapes),
                          full=full)


def reference_charges(context, workers):
    """The own 6T critical charge at every corner, one corner a worker."""
    corners = [corner.name for corner in kits.get(context.kit_name).corners]
    with sizing.executor(min(workers, len(corners)), context.folder) as pool:
        return dict(pool.map(sizing._reference, [context] * len(corners), corners))


def draw_points(dimensions, count, seed, under=None):
    """Points on the space's grid; with under(sizes), only those it accepts, in draw order."""
    chooser = random.Random(seed)
    points, draws = [], 0
    while len(points) < count:
        if draws >= DRAW_LIMIT * count:
            raise BenchSizeError(f"{draws} draws gave only {len(points)} points under the area "
                                 "goal")
        sizes = {dimension.name: chooser.choice(dimension.values()) for dimension in dimensions}
        draws += 1
        if under is None or under(sizes):
            points.append(sizes)
    return points, draws


def run_trials(context, points, workers, label):
    """Every point through the worker executor; returns (results by number, wall seconds)."""
    began = time.monotonic()
    results = {}
    with sizing.executor(workers, context.folder) as pool:
        futures = {pool.submit(sizing._evaluate, context, number, sizes): number
                   for number, sizes in enumerate(points)}
        for future in as_completed(futures):
            number = futures[future]
            try:
                result = future.result()
            except sizing.SizingError as error:
                result = sizing.Result(number, points[number], verdict=f"error: {error}")
            results[number] = result
            if result.area_um2 is None:
                print(f"{label}: point {number}  {result.verdict}", flush=True)
                continue
            print(f"{label}: point {number}  {result.verdict:34s} "
                  f"area {result.area_um2:7.3f} um2  {result.transients:4d} runs  "
                  f"{result.seconds:5.0f} s", flush=True)
    return [results[number] for number in range(len(points))], time.monotonic() - began


def missed_row(result):
    return None if result.missed is None else tuple(result.missed[:2])


def check_agreement(cheapest, full):
    """Verdicts and missed rows of the cheapest-first trials against the full ones."""
    faults = []
    for first, every in zip(cheapest, full):
        if first.verdict != every.verdict or missed_row(first) != missed_row(every):
            faults.append(f"point {first.number}: cheapest first {first.verdict}, "
                          f"full {every.verdict}")
    return faults


def per_minute(count, seconds):
    return count * 60.0 / seconds if seconds > 0 else float("inf")


def ratio(top, bottom):
    return top / bottom if bottom > 0 else float("inf")


def write_report(folder, points, cheapest, many, full, names):
    path = Path(folder) / "trials.csv"
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["point", *names, "area_um2", "verdict_cheapest", "verdict_full",
                        "transients_cheapest", "transients_full", "seconds_cheapest_1",
                        "seconds_cheapest_many", "seconds_full"])
        for index, sizes in enumerate(points):
            first, every = cheapest[index], full[index]
            area = first.area_um2 if first.area_um2 is not None else every.area_um2
            table.writerow([index, *(sizes[name] for name in names),
                            "" if area is None else f"{area:.4f}", first.verdict, every.verdict,
                            first.transients, every.transients, f"{first.seconds:.1f}",
                            f"{many[index].seconds:.1f}", f"{every.seconds:.1f}"])
    return path


def run(kit_name, points_count, workers, seed, out=OUT, any_area=False):
    if points_count < 1:
        raise BenchSizeError(f"--points must be at least 1, not {points_count}")
    if workers < 1:
        raise BenchSizeError(f"--workers must be at least 1, not {workers}")
    kit = kits.get(kit_name)
    space = sizing.ROOT / "sizing" / kit.name / f"{sizing.CELL}.space.toml"
    _, kit, dimensions = sizing.read_space(space, kit.name)
    workers = engine.worker_count(workers)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    bounds = sizing.limits(kit)
    base = context_for(kit, out)

    def under(sizes):
        folder = out / "draws"
        folder.mkdir(exist_ok=True)
        _, area = sizing.trial_netlist(kit, sizing.CELL, sizes, folder,
                                       base.wiring[sizing.CELL])
        return sizing.met(bounds["area_ratio"], area / base.reference_area_um2)

    points, draws = draw_points(dimensions, points_count, seed, None if any_area else under)
    for sizes in points:
        sizing.check_point(sizes, dimensions, kit)
    if not any_area:
        print(f"bench-size: {points_count} points under the area goal of "
              f"{bounds['area_ratio'].value:g} in {draws} draws", flush=True)

    # reference charges, once for every run
    began = time.monotonic()
    reference = reference_charges(base, workers)
    print(f"bench-size: sram6t critical charge "
          + ", ".join(f"{corner} {charge:.2f} fC" for corner, charge in reference.items())
          + f" ({time.monotonic() - began:.0f} s)", flush=True)

    def context(name, full=False):
        found = context_for(kit, out / name, full=full)
        found.reference = reference
        return found

    print(f"bench-size: {points_count} points of seed {seed}, cheapest first on 1 worker",
          flush=True)
    cheapest, seconds_one = run_trials(context("one"), points, 1, "1 worker")
    print(f"bench-size: the same points cheapest first on {workers} workers", flush=True)
    many, seconds_many = run_trials(context("many"), points, workers, f"{workers} workers")
    print(f"bench-size: the same points, every row, on {workers} workers", flush=True)
    full, _ = run_trials(context("full", full=True), points, workers, "full")

    faults = check_agreement(cheapest, full) + check_agreement(cheapest, many)
    names = [dimension.name for dimension in dimensions]
    report = write_report(out, points, cheapest, many, full, names)

    # a trial that raised has no transient count, so the ratio leaves it out
    ran = [(first, every) for first, every in zip(cheapest, full)
           if first.area_um2 is not None and every.area_um2 is not None]
    transients_first = sum(first.transients for first, _ in ran)
    transients_full = sum(every.transients for _, every in ran)
    transients_ratio = ratio(transients_full, transients_first)
    speedup = ratio(seconds_one, seconds_many)
    lines = [
        f"points {points_count}, seed {seed}, kit {kit.name}, "
        + ("any area" if any_area else f"under the area goal, {draws} draws"),
        *(f"point {first.number}: cheapest first {first.verdict} "
          f"({first.transients} transients), full {every.verdict} "
          f"({every.transients} transients)" for first, every in zip(cheapest, full)),
        f"transients over the {len(ran)} points that ran both ways: cheapest first "
        f"{transients_first}, full {transients_full}",
        f"1 worker {seconds_one:.0f} s, {per_minute(points_count, seconds_one):.2f} trials/min",
        f"{workers} workers {seconds_many:.0f} s, "
        f"{per_minute(points_count, seconds_many):.2f} trials/min",
        f"transients full / cheapest first: {transients_ratio:.2f}",
        f"trials per minute {workers} workers / 1 worker: {speedup:.2f}",
    ]
    (out / "report.txt").write_text("\n".join(lines + faults) + "\n")
    print(f"wrote {netlist.relative(report)} and {netlist.relative(out / 'report.txt')}")
    print("\n".join(lines), flush=True)
    if faults:
        raise BenchSizeError("verdicts disagree: " + "; ".join(faults))
    return transients_ratio, speedup


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lowrad.bench_size",
                                     description="Transients per trial with the rows cheapest "
                                                 "first against every row, and trials per minute "
                                                 "on many workers against one.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--points", type=int, default=8, help="points drawn on the space's grid")
    parser.add_argument("--workers", type=int, default=8,
                        help="workers of the second run (capped at the CPUs this process may use)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--any-area", action="store_true",
                        help="keep points over the area goal too")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the runs and the report")
    args = parser.parse_args(argv)
    try:
        run(args.kit, args.points, args.workers, args.seed, args.out, args.any_area)
    except (BenchSizeError, kits.KitError, sizing.SizingError, wiring.WiringError,
            engine.EngineError, netlist.NetlistError) as error:
        print(f"bench-size: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
