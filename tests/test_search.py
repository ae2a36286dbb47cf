import pytest

from lowrad import search

TOP = 200.0
STEP = TOP / search.RESOLUTION


def threshold(value):
    return lambda charge: charge >= value


def test_known_threshold():
    found = search.critical_charge(threshold(37.3), TOP)
    assert found.bound == "bisected"
    assert found.charge == pytest.approx(37.3, abs=STEP)
    assert found.safe < 37.3 <= found.upset
    assert found.upset - found.safe <= STEP * 1.0001
    # the top, zero and twelve steps
    assert found.runs == 2 + search.STEPS


def test_threshold_in_a_wider_range():
    found = search.critical_charge(threshold(612.0), 1000.0)
    assert found.charge == pytest.approx(612.0, abs=1000.0 / search.RESOLUTION)


def test_no_upset_at_either_end_is_a_lower_bound():
    found = search.critical_charge(lambda charge: False, TOP)
    assert (found.bound, found.charge, found.upset, found.runs) == ("above", TOP, None, 1)


def test_upset_at_both_ends_is_zero():
    found = search.critical_charge(lambda charge: True, TOP)
    assert (found.bound, found.charge, found.runs) == ("zero", 0.0, 2)


def test_threshold_just_under_and_just_over_the_top():
    under = search.critical_charge(threshold(TOP - STEP / 2), TOP)
    assert under.bound == "bisected"
    assert under.charge == pytest.approx(TOP, abs=STEP)
    over = search.critical_charge(threshold(TOP + STEP / 2), TOP)
    assert over.bound == "above"


def test_upset_test_must_answer_true_or_false():
    with pytest.raises(search.SearchError):
        search.critical_charge(lambda charge: 1, TOP)
    with pytest.raises(search.SearchError):
        search.critical_charge(lambda charge: None, TOP)


def test_range_must_be_positive():
    with pytest.raises(search.SearchError):
        search.critical_charge(threshold(1.0), 0.0)


def many(thresholds):
    calls = []

    def run(pairs):
        calls.append(len(pairs))
        return [charge >= thresholds[case] for case, charge in pairs]
    run.calls = calls
    return run


@pytest.mark.parametrize("order", [("a", "b", "c", "d"), ("d", "c", "b", "a")])
def test_least_of_unequal_cases_in_both_orders(order):
    thresholds = {"a": 80.0, "b": 23.5, "c": 500.0, "d": 41.0}
    least = search.least_critical_charge(order, many(thresholds), TOP)
    assert least.case == "b"
    assert least.charge == pytest.approx(23.5, abs=STEP)


@pytest.mark.parametrize("order", [("x", "y"), ("y", "x")])
def test_least_of_two_close_cases(order):
    thresholds = {"x": 30.0, "y": 30.5}
    least = search.least_critical_charge(order, many(thresholds), TOP)
    assert least.case == "x"


def test_least_first_takes_fewer_runs_than_bisecting_all():
    thresholds = {f"case{index}": 30.0 + 7 * index for index in range(20)}
    least = search.least_critical_charge(list(thresholds), many(thresholds), TOP)
    assert least.case == "case0"
    assert least.runs < 20 * (2 + search.STEPS) / 4


def test_least_where_nothing_upsets_is_the_top():
    least = search.least_critical_charge(["a", "b"], many({"a": 300.0, "b": 250.0}), TOP)
    assert (least.charge, least.case, least.runs) == (TOP, None, 2)


def test_least_stops_at_an_upset_at_zero():
    least = search.least_critical_charge(["a", "b", "c"], many({"a": 40.0, "b": 0.0, "c": 10.0}),
                                         TOP)
    assert (least.charge, least.case) == (0.0, "b")


def test_zero_runs_are_shared_by_key():
    thresholds = {("n", 1): 30.0, ("p", 1): 40.0, ("n", 0): 35.0}
    run = many(thresholds)
    search.least_critical_charge(list(thresholds), run, TOP, zero_key=lambda case: case[1])
    zeros = []

    def counting(pairs):
        zeros.extend(charge for _, charge in pairs if charge == 0.0)
        return run(pairs)
    search.least_critical_charge(list(thresholds), counting, TOP, zero_key=lambda case: case[1])
    assert zeros.count(0.0) <= 2


def test_least_rejects_a_wrong_number_of_results():
    with pytest.raises(search.SearchError):
        search.least_critical_charge(["a", "b"], lambda pairs: [True], TOP, batch=2)
    with pytest.raises(search.SearchError):
        search.least_critical_charge([], many({}), TOP)
