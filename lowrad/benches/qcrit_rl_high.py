"""Critical charge with RL high, 1 ns after the write, of a cell (ratf2 unless --cell) and the own 6T."""

import sys
from concurrent.futures import ThreadPoolExecutor

from lowrad import search
from lowrad.benches import strikes

CELLS = ("ratf2", "sram6t")
REFERENCE = "sram6t"
TOP = 200.0


def cells_of(cell):
    if cell == REFERENCE:
        raise strikes.common.BenchError(f"{REFERENCE} is the reference, so it is not the cell under test")
    return [cell, REFERENCE]


def cases(sites, cell, delay=0.0):
    return [strikes.Case(site, value, "early", "high", "vdd", delay=delay)
            for site in sites if site.cell == cell for value in (1, 0)]


def run(settings, workers=None, delay=0.0, cell=CELLS[0]):
    cells = cells_of(cell)
    with strikes.Bench(settings, cells, "qcrit_rl_high", "qcrit_rl_high", workers,
                       charge=TOP, when="high") as bench:
        # the two searches share the workers, each mostly one bisection step at a time
        with ThreadPoolExecutor(len(cells)) as threads:
            searches = {name: threads.submit(search.least_critical_charge,
                                             cases(bench.sites, name, delay), bench.upsets_many,
                                             TOP, strikes.zero_key, batch=bench.pool.count)
                        for name in cells}
            results = {name: future.result() for name, future in searches.items()}
    strikes.write_search(settings.workdir / "qcrit_rl_high.csv",
                         *(results[name] for name in cells))

    lines = []
    for cell in cells:
        least = results[cell]
        where = least.case.label() if least.case else f"nothing upsets at {TOP:g} fC"
        strikes.note("qcrit_rl_high", f"{cell}: {least.charge:.2f} fC, {where}, "
                     f"{least.runs} transients")
        if least.charge == 0:
            strikes.note("qcrit_rl_high", f"{cell} loses its value with no strike at all: "
                         "the write did not take or the cell does not hold it")
        lines += [(f"qcrit_{cell}_fc", f"{least.charge:.3f}"), (f"transients_{cell}", least.runs)]
    if results[REFERENCE].charge <= 0:
        raise strikes.common.BenchError("the own 6T upsets with no charge, so there is no ratio")
    ratio = results[cells[0]].charge / results[REFERENCE].charge
    return lines + [("ratio_to_6t", f"{ratio:.4f}")]


def main(argv=None):
    return strikes.main(run, argv, "lowrad bench qcrit-rl-high",
                        "Least critical charge of ratf2 (or the --cell) and sram6t with RL high, "
                        "over every storage node, diffusion and value, the strike 1 ns after WL "
                        "falls in the phase that wrote the cell, and their ratio.",
                        CELLS, "qcrit_rl_high", cells=cells_of)


if __name__ == "__main__":
    sys.exit(main())
