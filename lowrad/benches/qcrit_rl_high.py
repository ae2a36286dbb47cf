"""Critical charge with RL high, just after the write, of a cell (ratf2 unless --cell) and the own 6T."""

import sys
from concurrent.futures import ThreadPoolExecutor

from lowrad import search
from lowrad.benches import strikes

CELLS = ("ratf2", "sram6t")
REFERENCE = "sram6t"
TOP = 200.0

# Strike times after the early write. The bit lines hold the written data
# until 2 ns after WL falls and then rise to VDD, which kicks the data node
# and the PMOS gate node of the side that holds 0. held strikes 1 ns after WL
# falls, returning as the bit lines cross VDD/2 (2 ns after WL falls), and
# precharged 1 ns after WL falls with the bit lines back at VDD as WL falls.
TIMINGS = {
    "held": (0.0, "held"),
    "returning": (1e-9, "held"),
    "precharged": (0.0, "precharged"),
}


def cells_of(cell):
    if cell == REFERENCE:
        raise strikes.common.BenchError(f"{REFERENCE} is the reference, so it is not the cell under test")
    return [cell, REFERENCE]


def cases(sites, cell, timing="held", delay=0.0):
    """Every site and value of one cell at one strike timing, delay added to its strike."""
    after, release = TIMINGS[timing]
    return [strikes.Case(site, value, "early", "high", "vdd", delay=after + delay, release=release)
            for site in sites if site.cell == cell for value in (1, 0)]


def worst_ratio(results, cell):
    """The least ratio over the timings, and its timing; results maps (cell, timing) to a Least.

    Each ratio takes both cells at the same timing.
    """
    ratios = {}
    for timing in TIMINGS:
        reference = results[REFERENCE, timing].charge
        if reference <= 0:
            raise strikes.common.BenchError(
                f"the own 6T upsets with no charge at timing {timing}, so there is no ratio")
        ratios[timing] = results[cell, timing].charge / reference
    timing = min(ratios, key=ratios.get)
    return ratios[timing], timing, ratios


def run(settings, workers=None, delay=0.0, cell=CELLS[0]):
    cells = cells_of(cell)
    with strikes.Bench(settings, cells, "qcrit_rl_high", "qcrit_rl_high", workers,
                       charge=TOP, when="high") as bench:
        # the searches share the workers, each mostly one bisection step at a time
        keys = [(name, timing) for timing in TIMINGS for name in cells]
        with ThreadPoolExecutor(len(keys)) as threads:
            searches = {key: threads.submit(search.least_critical_charge,
                                            cases(bench.sites, *key, delay), bench.upsets_many,
                                            TOP, strikes.zero_key, batch=bench.pool.count)
                        for key in keys}
            results = {key: future.result() for key, future in searches.items()}
    strikes.write_search(settings.workdir / "qcrit_rl_high.csv", *(results[key] for key in keys))

    for (name, timing), least in results.items():
        where = least.case.label() if least.case else f"nothing upsets at {TOP:g} fC"
        strikes.note("qcrit_rl_high", f"{name} {timing}: {least.charge:.2f} fC, {where}, "
                     f"{least.runs} transients")
        if least.charge == 0:
            strikes.note("qcrit_rl_high", f"{name} loses its value with no strike at all "
                         f"({timing}): the write did not take or the cell does not hold it")
    ratio, timing, ratios = worst_ratio(results, cells[0])
    strikes.note("qcrit_rl_high", f"least ratio at timing {timing}")

    lines = []
    for name in cells:
        least = min((results[name, each] for each in TIMINGS), key=lambda found: found.charge)
        runs = sum(results[name, each].runs for each in TIMINGS)
        lines += [(f"qcrit_{name}_fc", f"{least.charge:.3f}"), (f"transients_{name}", runs)]
    for each in TIMINGS:
        lines += [(f"qcrit_{name}_{each}_fc", f"{results[name, each].charge:.3f}")
                  for name in cells]
        lines.append((f"ratio_{each}", f"{ratios[each]:.4f}"))
    return lines + [("ratio_to_6t", f"{ratio:.4f}")]


def main(argv=None):
    return strikes.main(run, argv, "lowrad bench qcrit-rl-high",
                        "Least critical charge of ratf2 (or the --cell) and sram6t with RL high, "
                        "over every storage node, diffusion and value, struck just after the "
                        "write at three timings (1 ns after WL falls with the bit lines still "
                        "driven, as they return to VDD, and 1 ns after WL falls with the bit "
                        "lines precharged as it falls), and the least ratio of the two cells "
                        "at one timing.",
                        CELLS, "qcrit_rl_high", cells=cells_of)


if __name__ == "__main__":
    sys.exit(main())
