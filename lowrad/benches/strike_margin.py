"""Least critical charge of a cell (ratf2 unless --cell) while RL is low, over the cases of strike_rl_low."""

import sys

from lowrad import search
from lowrad.benches import strikes

CELL = "ratf2"
TOP = 1000.0


def run(settings, workers=None, cell=CELL, short=False):
    with strikes.Bench(settings, [cell], "strike_margin", "strike_margin", workers,
                       charge=TOP) as bench:
        cases = strikes.rl_low_cases(bench.sites, refreshed=bench.wrappers[cell].refreshed,
                                     short=short)
        if short:
            strikes.note("strike_margin", f"short form: {len(cases)} cases, late write and strike")
        least = search.least_critical_charge(cases, bench.upsets_many, TOP,
                                             strikes.zero_key, batch=bench.pool.count)
    strikes.write_search(settings.workdir / "strike_margin.csv", least)
    if least.case is None:
        strikes.note("strike_margin", f"no case upset at {TOP:g} fC")
    else:
        strikes.note("strike_margin", f"least: {least.case.label()} at {least.charge:.2f} fC")
        if least.charge == 0:
            strikes.note("strike_margin", "the cell loses its value with no strike at all: "
                         "the write did not take or the cell does not hold it")
    return [("qcrit_min_fc", f"{least.charge:.2f}"), ("transients", least.runs)]


def main(argv=None):
    return strikes.main(run, argv, "lowrad bench strike-margin",
                        "Least critical charge of ratf2 or the --cell while RL is low, searched "
                        "up to 1000 fC over the cases of strike_rl_low; --short takes the late "
                        "write and strike alone.", CELL, "strike_margin",
                        cells=lambda cell: [cell], options=strikes.short_option)


if __name__ == "__main__":
    sys.exit(main())
