"""Upsets of ratf2 from 50 fC strikes while RL is low."""

import sys

from lowrad.benches import strikes

CELL = "ratf2"
CHARGE = 50.0


def run(settings, workers=None):
    with strikes.Bench(settings, [CELL], "strike_rl_low", "strike_rl_low", workers,
                       charge=CHARGE) as bench:
        cases = strikes.rl_low_cases(bench.sites)
        outcomes = bench.run([(case, CHARGE) for case in cases])
    strikes.write_table(settings.workdir / "strike_rl_low.csv", outcomes)

    upsets = [outcome for outcome in outcomes if outcome.lost]
    for outcome in upsets:
        strikes.note("strike_rl_low", f"upset: {outcome.case.label()} "
                     f"(q {outcome.q:.3f} V, qb {outcome.qb:.3f} V at the end)")
    unwritten = [outcome for outcome in outcomes if outcome.unwritten]
    for outcome in unwritten:
        strikes.note("strike_rl_low", f"not written before the strike: {outcome.case.label()}")
    closest = min(outcomes, key=lambda outcome: outcome.closest)
    strikes.note("strike_rl_low", f"closest: {closest.case.label()}, data nodes "
                 f"{closest.closest:.3f} V apart in the stored sense at the least")
    return [("upsets", len(upsets)), ("runs", len(outcomes)), ("unwritten", len(unwritten)),
            ("closest_v", f"{closest.closest:.4f}")]


def main(argv=None):
    return strikes.main(run, argv, "lowrad bench strike-rl-low",
                        "Upsets of ratf2 from 50 fC strikes while RL is low, at the end of the "
                        "following RL-high phase.", CELL, "strike_rl_low")


if __name__ == "__main__":
    sys.exit(main())
