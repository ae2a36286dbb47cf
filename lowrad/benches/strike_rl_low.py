"""Upsets of a cell (ratf2 unless --cell) from 50 fC strikes while RL is low."""

import sys

from lowrad.benches import strikes

CELL = "ratf2"
CHARGE = 50.0


def run(settings, workers=None, cell=CELL):
    with strikes.Bench(settings, [cell], "strike_rl_low", "strike_rl_low", workers,
                       charge=CHARGE) as bench:
        cases = strikes.rl_low_cases(bench.sites, refreshed=bench.wrappers[cell].refreshed)
        outcomes = bench.run([(case, CHARGE) for case in cases])
    strikes.write_table(settings.workdir / "strike_rl_low.csv", outcomes)

    return strikes.upset_lines("strike_rl_low", outcomes)


def main(argv=None):
    return strikes.main(run, argv, "lowrad bench strike-rl-low",
                        "Upsets of ratf2 or the --cell from 50 fC strikes while RL is low, at the "
                        "end of the following RL-high phase; a cell without RL is struck once "
                        "after its write.", CELL, "strike_rl_low", cells=lambda cell: [cell])


if __name__ == "__main__":
    sys.exit(main())
