"""Least total charge on a pair of storage nodes of a cell (ratf2 unless --cell) that upsets it while RL is low."""

import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

from lowrad import search
from lowrad.benches import strikes

CELL = "ratf2"
TOP = 1000.0
# the curve of the worst pair runs from all charge on its first node to all on its second
CURVE = ((1, 0), (4, 1), (2, 1), (1, 1), (1, 2), (1, 4), (0, 1))
# the curve is searched up to this many times the least first, for a finer step
CURVE_SPAN = 16
# the short form that sign-off runs: the even split, the late write and strike, no curve
SHORT_SHARES = ((1, 1),)


def curve(bench, case, top=TOP, least=None):
    """Critical total charge of case at each split of CURVE, one search each.

    With least given, each split is first searched up to CURVE_SPAN times
    least, and only a split that does not upset there is searched up to top.
    """
    near = min(top, CURVE_SPAN * least) if least else top

    def search_share(share):
        shared = replace(case, share=share)

        def upsets(charge):
            return bench.upsets_many([(shared, charge)])[0]

        found = search.critical_charge(upsets, near, shared)
        if found.bound == "above" and near < top:
            found = search.critical_charge(upsets, top, shared, known=found.seen)
            found.runs = len(found.seen)
        return found

    with ThreadPoolExecutor(len(CURVE)) as threads:
        return list(threads.map(search_share, CURVE))


def write_curve(path, settings, found):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vdd", "temp", "cell", "first", "second", "value", "write",
                         "strike", "bitlines", "share", "bound", "total_fc", "first_fc",
                         "second_fc", "runs"])
        for each in found:
            case = each.case
            charges = case.charges(each.charge)
            writer.writerow([settings.corner, f"{settings.vdd:g}", f"{settings.temp:g}",
                             case.cell, case.site, case.second, case.value, case.write,
                             case.strike, case.bitlines, f"{case.share[0]}:{case.share[1]}",
                             each.bound, f"{each.charge:.4f}", f"{charges[case.site]:.4f}",
                             f"{charges[case.second]:.4f}", each.runs])


def run(settings, workers=None, cell=CELL, short=False):
    shares = SHORT_SHARES if short else strikes.SHARES
    with strikes.Bench(settings, [cell], "double_node", "double_node", workers,
                       charge=TOP) as bench:
        cases = strikes.double_cases(bench.sites, refreshed=bench.wrappers[cell].refreshed,
                                     shares=shares, short=short)
        ratios = ", ".join(f"{first}:{second}" for first, second in shares)
        strikes.note("double_node", f"{len(cases)} cases, each pair of nodes at {ratios}, "
                     f"searched up to {TOP:g} fC in total"
                     + (", the late write and strike alone, no curve" if short else ""))
        least = search.least_critical_charge(cases, bench.upsets_many, TOP, strikes.zero_key,
                                             batch=bench.pool.count)
        shape = []
        if least.case is not None and not short:
            shape = curve(bench, least.case, least=least.charge)
    strikes.write_search(settings.workdir / "double_node.csv", least)

    runs = least.runs + sum(each.runs for each in shape)
    if least.case is None:
        strikes.note("double_node", f"no pair upset at {TOP:g} fC in total")
        pair = "none"
    else:
        case = least.case
        pair = f"{case.site.node}_{case.second.node}"
        strikes.note("double_node", f"least: {case.label()} at {least.charge:.2f} fC in total")
        if least.charge == 0:
            strikes.note("double_node", "the cell loses its value with no strike at all: "
                         "the write did not take or the cell does not hold it")
    if shape:
        write_curve(settings.workdir / "double_node_curve.csv", settings, shape)
        points = ", ".join(f"{each.case.share[0]}:{each.case.share[1]} "
                           f"{'>' if each.bound == 'above' else ''}{each.charge:.2f}"
                           for each in shape)
        strikes.note("double_node", f"curve of {pair} (fC in total): {points}")
    return [("min_total_fc", f"{least.charge:.2f}"), ("transients", runs),
            ("cases", len(cases))]


def short_option(parser):
    parser.add_argument("--short", action="store_true",
                        help="the 1:1 charge split and the late write and strike alone, and no curve, "
                             "as sign-off runs it")
    return ["short"]


def main(argv=None):
    return strikes.main(run, argv, "lowrad bench double-node",
                        "Least total charge that upsets ratf2 or the --cell while RL is low (a "
                        "cell without RL: after its write), over every pair of "
                        "storage nodes, both values and the charge ratios 1:1, 2:1 and 1:2, searched "
                        "up to 1000 fC, and the critical curve of the worst pair; --short takes "
                        "1:1 and the late write and strike alone and draws no curve.", CELL,
                        "double_node", cells=lambda cell: [cell], options=short_option)


if __name__ == "__main__":
    sys.exit(main())
