"""Writes full_evaluations.json: every row of the three fixed points of tests/test_sizing_slow.py.

Run from the project root as `make full-evaluations` after a change to a bench, the wiring
records or the sizing space; the test compares cheapest-first trials with this record.
"""

import json
import subprocess
import sys
from pathlib import Path

from lowrad import engine, kits, netlist, sizing, wiring
from lowrad.bench_size import context_for

KIT = kits.SKY130
HERE = Path(__file__).resolve().parent
RECORD = HERE / "full_evaluations.json"

# earlier sizing: misses the settled write at slow_hot; over_area: far over the
# area goal; writes: narrow pull-ups and switches with wider access devices
EARLIER = netlist.sizing_data(HERE / "ratf2_earlier.json")["sizes"]
POINTS = {
    "earlier": dict(EARLIER),
    "over_area": dict(EARLIER, w_inv_n=1.02, w_inv_p=1.20, w_sw_p=1.20, w_access=0.90,
                      l_inv_p=0.24, l_sw_p=0.21),
    "writes": dict(EARLIER, w_inv_p=0.60, w_sw_p=0.42, w_access=0.60),
}


def wiring_sources():
    return {name: json.loads(wiring.record_path(KIT.name, name).read_text())["generated"]
            for name in (sizing.CELL, sizing.REFERENCE)}


def result_data(result):
    return {key: getattr(result, key) for key in sizing.Result.__dataclass_fields__}


def main():
    folder = sizing.ROOT / "build" / "full_evaluations"
    workers = engine.worker_count()
    context = context_for(KIT, folder, full=True)
    corners = [corner.name for corner in KIT.corners]
    with sizing.executor(workers, folder) as pool:
        context.reference = dict(pool.map(sizing._reference, [context] * len(corners), corners))
        print(f"full evaluations: sram6t critical charge {context.reference} fC", flush=True)
        results = dict(zip(POINTS, pool.map(sizing._evaluate, [context] * len(POINTS),
                                            range(len(POINTS)), POINTS.values())))
    for name, result in results.items():
        print(f"full evaluations: {name}: {result.verdict}, {result.transients} transients, "
              f"{result.seconds:.0f} s", flush=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, cwd=sizing.ROOT).stdout.strip() or "unknown"
    record = {
        "generated": f"by tests/cases/sizing/full_evaluations.py (make full-evaluations) on "
                     f"commit {commit}; do not edit",
        "wiring": wiring_sources(),
        "reference_qcrit_fc": context.reference,
        "points": POINTS,
        "results": {name: result_data(result) for name, result in results.items()},
    }
    RECORD.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {netlist.relative(RECORD)}")


if __name__ == "__main__":
    sys.exit(main())
