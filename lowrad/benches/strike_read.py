"""Reads 10 ns after each 50 fC strike of strike_rl_low, and the data nodes when RL rises."""

import sys

from lowrad.benches import strikes

CELL = "ratf2"
CHARGE = 50.0


def run(settings, workers=None, short=False):
    with strikes.Bench(settings, [CELL], "strike_read", "strike_read", workers,
                       charge=CHARGE, read=True) as bench:
        cases = strikes.rl_low_cases(bench.sites, read=True, short=short)
        if short:
            strikes.note("strike_read", f"short form: {len(cases)} cases, late write and strike")
        outcomes = bench.run([(case, CHARGE) for case in cases])
    strikes.write_table(settings.workdir / "strike_read.csv", outcomes)

    wrong = [outcome for outcome in outcomes if outcome.read_wrong or outcome.low_end_off]
    for outcome in wrong:
        reasons = []
        if outcome.read_wrong:
            reasons.append(f"read {outcome.read * 1e3:.0f} mV in the stored sense")
        if outcome.low_end_off:
            reasons.append("a data node off its rail when RL rises")
        strikes.note("strike_read", f"wrong: {outcome.case.label()} ({', '.join(reasons)})")
    weakest = min(outcomes, key=lambda outcome: outcome.read)
    strikes.note("strike_read", f"weakest read: {weakest.case.label()}, "
                 f"{weakest.read * 1e3:.0f} mV in the stored sense")
    return [("wrong_reads", len(wrong)),
            ("wrong_sense", sum(1 for outcome in outcomes if outcome.read_wrong)),
            ("off_rail_at_refresh", sum(1 for outcome in outcomes if outcome.low_end_off)),
            ("upsets_after_read", sum(1 for outcome in outcomes if outcome.lost)),
            ("least_read_mv", f"{weakest.read * 1e3:.1f}"),
            ("runs", len(outcomes))]


def main(argv=None):
    return strikes.main(run, argv, "lowrad bench strike-read",
                        "Reads of ratf2 on floating bit lines 10 ns after each 50 fC strike of "
                        "strike_rl_low, and its data nodes at the end of the RL-low phase; "
                        "--short takes the late write and strike alone.",
                        CELL, "strike_read", options=strikes.short_option)


if __name__ == "__main__":
    sys.exit(main())
