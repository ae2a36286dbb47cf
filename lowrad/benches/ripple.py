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

    upsets = [outcome for outcome in outcomes if outcome.lost]
    for outcome in upsets:
        strikes.note("ripple", f"upset: {outcome.case.label()} "
                     f"(q {outcome.q:.3f} V, qb {outcome.qb:.3f} V at the end)")
    unwritten = [outcome for outcome in outcomes if outcome.unwritten]
    for outcome in unwritten:
        strikes.note("ripple", f"not written before the strike: {outcome.case.label()}")
    closest = min(outcomes, key=lambda outcome: outcome.closest)
    strikes.note("ripple", f"closest: {closest.case.label()}, data nodes "
                 f"{closest.closest:.3f} V apart in the stored sense at the least")

    # the supply as simulated, over the 100 ns before RL falls, in every run
    swings = [outcome.ripple_pp for outcome in outcomes]
    periods = [outcome.ripple_period for outcome in outcomes]
    return [("upsets", len(upsets)), ("runs", len(outcomes)), ("unwritten", len(unwritten)),
            ("closest_v", f"{closest.closest:.4f}"),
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
