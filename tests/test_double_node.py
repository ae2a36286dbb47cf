from dataclasses import replace

import pytest

from lowrad import report, search, strike
from lowrad.benches import double_node, strikes

from test_engine import settings_at

CASES = strikes.common.ROOT / "tests" / "cases" / "double_node"
SITES = [strike.Site("ratf2", node, kind) for node, kind in
         (("q", "n+"), ("q", "p+"), ("qb", "n+"), ("qb", "p+"),
          ("xna", "n+"), ("xnb", "n+"), ("xpa", "p+"), ("xpb", "p+"))]


# Cases and charge split

def test_shares_split_the_total():
    first, second = SITES[4], SITES[7]
    case = strikes.Case(first, 0, second=second, share=(2, 1))
    assert case.charges(9.0) == {first: 6.0, second: 3.0}
    assert replace(case, share=(1, 2)).charges(9.0) == {first: 3.0, second: 6.0}
    assert replace(case, share=(1, 0)).charges(9.0) == {first: 9.0, second: 0.0}
    assert strikes.Case(first, 0).charges(9.0) == {first: 9.0}
    values = strikes.parameters(case, 9.0, SITES)
    assert float(values[first.parameter]) == 6.0
    assert float(values[second.parameter]) == 3.0
    assert all(float(values[site.parameter]) == 0.0 for site in SITES if site not in (first, second))


def test_every_pair_of_two_nodes():
    cases = strikes.double_cases(SITES)
    pairs = {(case.site, case.second) for case in cases}
    assert len(pairs) == 28 - 2      # q and qb each carry two kinds
    assert all(first.node != second.node for first, second in pairs)
    assert len(cases) == len(pairs) * 2 * 3 * 2 * 2 * 2
    assert {case.share for case in cases} == {(1, 1), (2, 1), (1, 2)}
    assert {case.strike for case in cases} == {"early", "late"}


def test_short_form_keeps_late_timing_and_even_split():
    full = strikes.double_cases(SITES)
    short = strikes.double_cases(SITES, shares=((1, 1),), short=True)
    assert set(short) == {case for case in full if case.share == (1, 1) and case.write == "late"
                          and case.strike == "late"}
    assert len(short) == 26 * 2 * 2


class Threshold:
    """A stand-in bench that upsets when both nodes get more than their share."""

    def __init__(self, first_needs, second_needs):
        self.needs = (first_needs, second_needs)

    def upsets_many(self, pairs):
        hits = []
        for case, total in pairs:
            charges = case.charges(total)
            hits.append(charges[case.site] > self.needs[0] and charges[case.second] > self.needs[1])
        return hits


@pytest.mark.parametrize("least", [None, 3.0])
@pytest.mark.parametrize("needs", [(2.0, 5.0), (5.0, 2.0)])
def test_curve_follows_each_split(needs, least):
    case = strikes.Case(SITES[4], 0, second=SITES[7], share=(1, 1))
    found = double_node.curve(Threshold(*needs), case, top=100.0, least=least)
    assert [each.case.share for each in found] == list(double_node.CURVE)
    for each in found:
        first, second = each.case.share
        if first == 0 or second == 0:
            assert each.bound == "above"
            assert each.charge == 100.0
            continue
        expected = max(needs[0] * (first + second) / first, needs[1] * (first + second) / second)
        assert each.charge == pytest.approx(expected, abs=2 * 100.0 / search.RESOLUTION)


# One share zero against the single-node critical charge (RL high)

@pytest.fixture(scope="module")
def high_bench(tmp_path_factory):
    settings = settings_at(tmp_path_factory.mktemp("double_high"))
    with strikes.Bench(settings, ["ratf2"], "double_node", "double_node", workers=2,
                       charge=200.0, when="high") as bench:
        yield bench


def test_one_share_zero_is_the_single_node_charge(high_bench):
    sites = {str(site): site for site in high_bench.sites}
    single = strikes.Case(sites["xna n+"], 0, strike="high")
    first = replace(single, second=sites["xpb p+"], share=(1, 0))
    last = strikes.Case(sites["xpb p+"], 0, strike="high", second=sites["xna n+"], share=(0, 1))
    found = [search.critical_charge(lambda charge, case=case:
                                    high_bench.upsets_many([(case, charge)])[0], 200.0, case)
             for case in (single, first, last)]
    assert found[0].bound == "bisected"
    assert 10 < found[0].charge < 100
    step = 200.0 / search.RESOLUTION
    assert found[1].charge == pytest.approx(found[0].charge, abs=step)
    assert found[2].charge == pytest.approx(found[0].charge, abs=step)


# Datasheet plot

def test_curve_plot_is_written(tmp_path):
    out = report.double_node(CASES / "curve.csv", tmp_path / "curve.png")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("name, message", [
    ("garbled.csv", "total_fc is not a number"),
    ("no_bound.csv", "not a double-node curve"),
    ("empty.csv", "no points"),
    ("two_pairs.csv", "more than one node pair"),
    ("missing.csv", "not found"),
])
def test_bad_curve_file_fails(tmp_path, name, message):
    with pytest.raises(report.ReportError, match=message):
        report.double_node(CASES / name, tmp_path / "curve.png")
