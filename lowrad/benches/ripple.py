"""Upsets of ratf2 from 50 fC strikes while RL is low, with a square ripple on VDD."""

import sys

from lowrad.benches import strikes

CELL = "ratf2"
CHARGE = 50.0


def run(settings, workers=None):
    with strikes.Bench(settings, [CELL], "ripple", "ripple", workers, charge=CHARGE,
                       ripple=True) as bench:
        cases = strikes.ripple_cases(bench.sites)
        outcomes = bench.run([(case, CHARGE) for case in cases])
    strikes.write_table(settings.workdir / "ripple.csv", outcomes)

    # the supply as simulated, over the 100 ns before RL falls, in every run
    swings = [outcome.ripple_pp for outcome in outcomes]
    periods = [outcome.ripple_period for outcome in outcomes]
    return strikes.upset_lines("ripple", outcomes) + [
        ("ripple_pp_min_mv", f"{min(swings) * 1e3:.2f}"),
        ("ripple_pp_max_mv", f"{max(swings) * 1e3:.2f}"),
        ("ripple_period_ns", f"{sum(periods) / len(periods) * 1e9:.4f}")]


def main(argv=None):
    return strikes.main(run, argv, "lowrad bench ripple",
                        "Upsets of ratf2 from 50 fC strikes while RL is low, with a 100 mV square "
                        "ripple at 100 MHz on VDD and the strike on a rising or a falling supply "
                        "edge.", CELL, "ripple")


if __name__ == "__main__":
    sys.exit(main())
