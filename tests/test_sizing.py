import math

import pytest
from optuna.trial import TrialState

from lowrad import kits, netlist, sizing, wiring
from lowrad.benches import qcrit_rl_high

ROOT = sizing.ROOT
CASES = ROOT / "tests" / "cases" / "sizing"
KIT = kits.get("sky130")
BOUNDS = sizing.limits(KIT)
CORNERS = [corner.name for corner in KIT.corners]
COMMITTED = netlist.sizing_data(ROOT / "sizing" / "sky130" / "ratf2.json")["sizes"]
REFERENCE_QCRIT = {corner: {timing: 10.0 for timing in qcrit_rl_high.TIMINGS}
                   for corner in CORNERS}


# Limits and margins

def test_limits_of_the_search():
    assert BOUNDS["area_ratio"] == sizing.Limit("area_ratio", "max", 2.0)
    assert BOUNDS["write_settled"] == sizing.Limit("write_settled", "max", 0.0)
    assert BOUNDS["qcrit_ratio"].sense == "min" and BOUNDS["qcrit_ratio"].value > 1
    assert set(BOUNDS) == set(sizing.ROWS)


@pytest.mark.parametrize("limit, better, worse", [
    (sizing.Limit("qcrit_ratio", "min", 1.3), 1.43, 1.17),
    (sizing.Limit("area_ratio", "max", 2.0), 1.8, 2.2),
])
def test_margin_and_met_by_sense(limit, better, worse):
    assert sizing.met(limit, better) and not sizing.met(limit, worse)
    assert sizing.met(limit, limit.value)
    assert sizing.margin(limit, better) == pytest.approx(0.1)
    assert sizing.margin(limit, worse) == pytest.approx(-0.1)
    assert sizing.margin(limit, better) > sizing.margin(limit, limit.value) \
        > sizing.margin(limit, worse)


def test_a_count_held_at_zero_has_no_graded_margin():
    limit = sizing.Limit("retention", "max", 0.0)
    assert sizing.met(limit, 0) and not sizing.met(limit, 2)
    assert sizing.margin(limit, 0) == 0.0
    assert sizing.margin(limit, 2) == -2.0
    assert sizing.margin(limit, 1) > sizing.margin(limit, 2)


# One trial with made-up figures

PASSING = {"write_settled": 0, "hold_snm": 0.3, "qcrit_ratio": 1.5, "read_stability": 0,
           "retention": 0, "seu_rl_low": 0, "ripple_seu": 0}


class Figures:
    """Stands in for the benches: a figure for every row and corner, and the calls made."""

    def __init__(self, changed=None):
        self.changed = changed or {}
        self.calls = []

    def value(self, row, settings):
        self.calls.append((row, settings.corner))
        return self.changed.get((row, settings.corner), PASSING[row])

    def install(self, monkeypatch):
        monkeypatch.setattr(sizing, "measure_write",
                            lambda settings: (self.value("write_settled", settings), 2))
        monkeypatch.setattr(sizing, "measure_snm",
                            lambda settings: (self.value("hold_snm", settings), 1))
        monkeypatch.setattr(sizing, "measure_qcrit",
                            lambda settings, reference: (self.value("qcrit_ratio", settings), 9))
        monkeypatch.setattr(sizing, "measure_read",
                            lambda settings: (self.value("read_stability", settings), 4, 2e-9))
        monkeypatch.setattr(sizing, "measure_retention",
                            lambda settings: (self.value("retention", settings), 2))
        monkeypatch.setattr(sizing, "measure_strikes", lambda settings, ripple=False: (
            self.value("ripple_seu" if ripple else "seu_rl_low", settings), 8))
        return self


@pytest.fixture(scope="module")
def committed_area(tmp_path_factory):
    folder = tmp_path_factory.mktemp("area")
    capacitors = wiring.read_record(wiring.record_path("sky130", "ratf2"), "ratf2")
    return sizing.trial_netlist(KIT, "ratf2", COMMITTED, folder, capacitors)[1]


def context_for(folder, area, ratio=1.85, **options):
    capacitors = {name: wiring.read_record(wiring.record_path("sky130", name), name)
                  for name in ("ratf2", "sram6t")}
    return sizing.Context("sky130", "ratf2", str(folder), capacitors, REFERENCE_QCRIT,
                          area / ratio, **options)


def measured_rows(order):
    return [(row, corner) for row, corner in order if row != "area_ratio"]


def test_a_trial_that_meets_every_row(tmp_path, monkeypatch, committed_area):
    figures = Figures().install(monkeypatch)
    result = sizing.evaluate(context_for(tmp_path, committed_area), 7, COMMITTED)
    assert result.feasible and result.missed is None
    assert figures.calls == measured_rows(sizing.ORDER)
    assert result.figure("area_ratio") == pytest.approx(1.85)
    assert result.figures["leakage_nw"] == {corner: pytest.approx(2.0) for corner in CORNERS}
    assert result.transients == sum(
        {"write_settled": 2, "hold_snm": 1, "qcrit_ratio": 9, "read_stability": 4,
         "retention": 2, "seu_rl_low": 8, "ripple_seu": 8}[row]
        for row, _ in measured_rows(sizing.ORDER))


@pytest.mark.parametrize("unwritten, feasible", [(0, True), (1, False)])
def test_write_level_limit(tmp_path, monkeypatch, committed_area, unwritten, feasible):
    figures = Figures({("write_settled", "slow_hot"): unwritten}).install(monkeypatch)
    result = sizing.evaluate(context_for(tmp_path, committed_area), 1, COMMITTED)
    assert result.feasible is feasible
    if not feasible:
        assert result.verdict == "infeasible: write_settled at slow_hot"
        assert result.missed == ("write_settled", "slow_hot", 1)
        assert figures.calls == [("write_settled", "slow_hot")]


@pytest.mark.parametrize("scale, feasible", [(1 - 1e-6, False), (1 + 1e-6, True)])
def test_critical_charge_limit(tmp_path, monkeypatch, committed_area, scale, feasible):
    ratio = BOUNDS["qcrit_ratio"].value * scale
    figures = Figures({("qcrit_ratio", "fast_cold"): ratio}).install(monkeypatch)
    result = sizing.evaluate(context_for(tmp_path, committed_area), 2, COMMITTED)
    assert result.feasible is feasible
    if not feasible:
        assert result.verdict == "infeasible: qcrit_ratio at fast_cold"
        assert result.missed == ("qcrit_ratio", "fast_cold", ratio)
        assert figures.calls[-1] == ("qcrit_ratio", "fast_cold")
        assert ("qcrit_ratio", "tt") not in figures.calls


@pytest.mark.parametrize("ratio, feasible", [(2.0 + 1e-6, False), (2.0 - 1e-6, True)])
def test_area_ratio_limit(tmp_path, monkeypatch, committed_area, ratio, feasible):
    figures = Figures().install(monkeypatch)
    result = sizing.evaluate(context_for(tmp_path, committed_area, ratio), 3, COMMITTED)
    assert result.feasible is feasible
    assert result.figure("area_ratio") == pytest.approx(ratio, abs=1e-9)
    if feasible:
        assert figures.calls == measured_rows(sizing.ORDER)
    else:
        assert result.verdict == "infeasible: area_ratio"
        assert result.missed[:2] == ("area_ratio", None)
        assert figures.calls == [] and result.transients == 0


def test_a_full_trial_runs_every_row_after_a_miss(tmp_path, monkeypatch, committed_area):
    figures = Figures({("write_settled", "slow_hot"): 1,
                       ("hold_snm", "tt"): 0.1}).install(monkeypatch)
    context = context_for(tmp_path, committed_area, full=True)
    result = sizing.evaluate(context, 4, COMMITTED)
    assert figures.calls == measured_rows(sizing.ORDER)
    assert result.verdict == "infeasible: write_settled at slow_hot"
    assert result.figures["hold_snm"]["tt"] == 0.1


def test_an_ignored_row_does_not_end_the_trial(tmp_path, monkeypatch, committed_area):
    figures = Figures({("qcrit_ratio", "fast_cold"): 1.0,
                       ("hold_snm", "tt"): 0.1}).install(monkeypatch)
    context = context_for(tmp_path, committed_area, ignore=("qcrit_ratio",))
    result = sizing.evaluate(context, 5, COMMITTED)
    assert result.missed == ("qcrit_ratio", "fast_cold", 1.0)
    assert ("qcrit_ratio", "fast_hot") in figures.calls
    assert figures.calls[-1] == ("hold_snm", "tt")


# Objectives and the choice

def made(number, area, qcrit=1.5, snm=0.3, leakage=1.0, verdict="feasible"):
    """A trial result; qcrit, snm and leakage are one value or one a corner."""
    def spread(value):
        return dict(zip(CORNERS, value)) if isinstance(value, tuple) else \
            {corner: value for corner in CORNERS}

    figures = {"area_ratio": {"all": area / 7.35}, "write_settled": spread(0),
               "hold_snm": spread(snm), "qcrit_ratio": spread(qcrit), "leakage_nw": spread(leakage)}
    return sizing.Result(number, {}, figures, verdict, None if verdict == "feasible"
                         else ("hold_snm", "tt", 0.1), area)


def both_orders(results):
    return [results, results[::-1]]


@pytest.mark.parametrize("results", both_orders([
    made(0, 14.0), made(1, 13.5), made(2, 12.0, qcrit=1.35), made(3, 11.0, verdict="infeasible"),
    made(4, 13.8, snm=(0.3, 0.21, 0.3, 0.3))]))
def test_least_area_of_the_safe_trials(results):
    chosen, reason = sizing.choose(results, BOUNDS)
    assert chosen.number == 1
    assert "least tile area of the 2 feasible trials" in reason


@pytest.mark.parametrize("results", both_orders([
    made(0, 12.0, qcrit=1.35), made(1, 13.0, qcrit=1.40), made(2, 11.0, snm=0.205),
    made(3, 10.0, qcrit=2.0, verdict="infeasible")]))
def test_largest_least_margin_when_none_is_safe(results):
    chosen, reason = sizing.choose(results, BOUNDS)
    assert chosen.number == 1
    assert "largest least margin of the 3 feasible trials" in reason


@pytest.mark.parametrize("results, number", [
    *[(order, 1) for order in both_orders([made(3, 13.0, qcrit=1.45), made(1, 13.0, qcrit=1.6)])],
    *[(order, 0) for order in both_orders([made(0, 12.5, qcrit=1.35), made(1, 13.0, qcrit=1.35)])],
    *[(order, 3) for order in both_orders([made(4, 13.0, qcrit=1.35), made(3, 13.0, qcrit=1.35)])],
])
def test_ties(results, number):
    assert sizing.choose(results, BOUNDS)[0].number == number


def test_no_choice_without_a_feasible_trial():
    assert sizing.choose([made(0, 12.0, verdict="infeasible")], BOUNDS) == (
        None, "no trial met every row")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_and_least_margin(order):
    qcrit = (1.5, 1.4, 1.6, 1.45)[::order]
    snm = (0.3, 0.21, 0.28, 0.4)[::order]
    result = made(0, 12.0, qcrit=qcrit, snm=snm, leakage=(1.0, 3.0, 0.5, 2.0)[::order])
    assert sizing.worst(result, "qcrit_ratio") == 1.4
    assert sizing.least_margin(result, BOUNDS) == pytest.approx(0.21 / 0.2 - 1)
    assert sizing.objectives(result) == [12.0, 1.4, 3.0]


def test_violations_are_positive_where_missed():
    result = made(0, 12.0, qcrit=(1.5, 1.17, 1.6, 1.3), verdict="infeasible")
    result.figures["retention"] = {"slow_hot": 2}
    found = dict(zip(sizing.ROWS, sizing.violations(result, BOUNDS)))
    assert found["qcrit_ratio"] == pytest.approx(0.1)
    assert found["retention"] == 2.0
    assert found["hold_snm"] < 0 and found["seu_rl_low"] == 0.0


@pytest.mark.parametrize("results", both_orders([
    made(0, 12.0, qcrit=1.5, leakage=1.0), made(1, 13.0, qcrit=1.6, leakage=1.0),
    made(2, 13.0, qcrit=1.5, leakage=1.0), made(3, 11.0, qcrit=1.7, leakage=0.5,
                                                 verdict="infeasible"),
    made(4, 12.0, qcrit=1.4, leakage=0.8), made(5, 12.0, qcrit=1.4, leakage=0.9)]))
def test_front_of_the_feasible_trials(results):
    assert [result.number for result in sizing.front(results)] == [0, 4, 1]


@pytest.mark.parametrize("results", both_orders([
    made(6, 13.0, qcrit=1.6, leakage=2.0), made(2, 13.0, qcrit=1.5, leakage=1.0)]))
def test_front_order_with_equal_areas(results):
    assert [result.number for result in sizing.front(results)] == [2, 6]


def test_document_names_the_choice_and_the_misses():
    chosen = made(1, 13.5)
    missed = made(2, 15.0, verdict="infeasible")
    results = [made(0, 14.0), chosen, missed]
    text = sizing.document("ratf2", KIT, results, chosen, "least area", "lowrad size ratf2",
                           "ratf2-sky130-seed1", {corner: 1.2 for corner in CORNERS}, BOUNDS,
                           "sizing_sky130.png")
    assert "Trial 1 was chosen: least area." in text
    assert "2 trials met every row" in text and "hold_snm 1" in text
    assert "The least graded margin is 10.0%." in text


def test_document_without_a_feasible_trial():
    text = sizing.document("ratf2", KIT, [made(0, 15.0, verdict="infeasible")], None,
                           "no trial met every row", "lowrad size ratf2", "ratf2-sky130-seed1",
                           {}, BOUNDS, "sizing_sky130.png")
    assert "no trial met every row." in text
    assert "No trial met every row, so there is no front." in text


# Space and points

@pytest.mark.parametrize("name, message", [
    ("garbled", "not a TOML file"),
    ("no_step", "sizes.w_access needs numbers low, high and step"),
    ("uneven", "sizes.w_access: high - low is not a whole number of steps"),
    ("off_grid", "sizes.w_access.high = 0.482 um is off the 0.005 um grid of sky130"),
    ("unknown_size", "ratf2 has no size w_keeper"),
    ("sram6t", "the own 6T is sized by its rule"),
    ("missing", "space file not found"),
])
def test_bad_space_fails(name, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_space(CASES / f"{name}.space.toml")


def test_unknown_kit_is_named():
    with pytest.raises(kits.KitError, match="nokit"):
        sizing.read_space(CASES / "nokit.space.toml")
    with pytest.raises(sizing.SizingError, match="space for kit 'nokit', not sky130"):
        sizing.read_space(CASES / "nokit.space.toml", "sky130")
    with pytest.raises(kits.KitError, match="nokit"):
        sizing.run("ratf2", "nokit", 1, 1, 1)


def test_run_needs_a_trial():
    with pytest.raises(sizing.SizingError, match="at least 1"):
        sizing.run("ratf2", "sky130", 0, 1, 1)


def test_committed_space_holds_the_committed_sizing():
    cell, kit, dimensions = sizing.read_space(ROOT / "sizing" / "sky130" / "ratf2.space.toml")
    assert (cell, kit) == ("ratf2", KIT)
    sizing.check_point(COMMITTED, dimensions, KIT)
    for point in sizing.starting_points("ratf2", KIT):
        sizing.check_point(point, dimensions, KIT)


@pytest.fixture(scope="module")
def tiny():
    return sizing.read_space(CASES / "tiny.space.toml", "sky130")


def test_tiny_space(tiny):
    cell, _, dimensions = tiny
    steps = {dimension.name: dimension.values() for dimension in dimensions}
    assert cell == "ratf2" and len(steps) == 10
    assert steps["w_inv_p"] == [1.14, 1.2] and steps["l_inv_n"] == [0.15]


@pytest.mark.parametrize("changed, message", [
    ({"w_inv_p": 1.17}, "w_inv_p = 1.17 um is off its 0.06 um step"),
    ({"w_inv_p": 1.26}, "w_inv_p = 1.26 um is outside 1.14 to 1.2 um"),
    ({"l_inv_p": 0.18}, "l_inv_p = 0.18 um is outside"),
    ({"w_inv_p": None}, "size w_inv_p missing"),
    ({"w_keeper": 0.42}, "sizes w_keeper are not in the space"),
])
def test_bad_point_fails(tiny, changed, message):
    _, kit, dimensions = tiny
    sizes = {dimension.name: dimension.low for dimension in dimensions}
    sizes.update(changed)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check_point({name: value for name, value in sizes.items() if value is not None},
                           dimensions, kit)


# A study on the tiny space, where every trial misses the area goal

def new_study(folder, seed=3):
    storage = f"sqlite:///{folder / 'study.db'}"
    study = sizing.study_for("ratf2", KIT, seed, storage, BOUNDS)
    study.set_user_attr(sizing.REFERENCE_ATTRIBUTE, REFERENCE_QCRIT)
    return storage, study


def search(tiny, folder, storage, trials, starts=(), seed=3):
    _, kit, dimensions = tiny
    return sizing.search_study("ratf2", kit, dimensions, trials, 2, seed, storage,
                               folder / "build", starts)


def check_geometry_only(results):
    for result in results:
        assert result.missed[0] == "area_ratio" and result.transients == 0
        assert result.seconds < 5


def test_a_resumed_study_continues_its_count(tiny, tmp_path, capsys):
    storage, _ = new_study(tmp_path)
    study, results, _ = search(tiny, tmp_path, storage, 3)
    assert [trial.number for trial in study.trials] == [0, 1, 2]
    study, results, _ = search(tiny, tmp_path, storage, 5)
    assert "sram6t critical charge" not in capsys.readouterr().out
    assert [trial.number for trial in study.trials] == [0, 1, 2, 3, 4]
    assert all(trial.state == TrialState.COMPLETE for trial in study.trials)
    assert sorted(result.number for result in results) == [0, 1, 2, 3, 4]
    check_geometry_only(results)


def test_an_interrupted_trial_is_not_counted(tiny, tmp_path):
    storage, _ = new_study(tmp_path)
    search(tiny, tmp_path, storage, 3)
    _, study = new_study(tmp_path)
    left = study.ask()
    study, results, _ = search(tiny, tmp_path, storage, 5)
    interrupted = study.trials[left.number]
    assert interrupted.state == TrialState.FAIL and interrupted.user_attrs["interrupted"]
    counted = [trial.number for trial in study.trials if trial.state == TrialState.COMPLETE]
    assert counted == [0, 1, 2, 4, 5]
    assert sorted(result.number for result in results) == counted


def test_a_new_study_runs_its_starts_first(tiny, tmp_path):
    _, _, dimensions = tiny
    starts = [{dimension.name: dimension.low for dimension in dimensions},
              {dimension.name: dimension.high for dimension in dimensions}]
    storage, _ = new_study(tmp_path)
    study, results, _ = search(tiny, tmp_path, storage, 3, starts)
    assert len(study.trials) == 3 and len(results) == 3
    assert [study.trials[number].params for number in (0, 1)] == starts
    check_geometry_only(results)


# A bench that cannot judge the cell

def test_a_row_the_bench_cannot_judge_is_missed(tmp_path, monkeypatch, committed_area):
    from lowrad.benches import common

    figures = Figures().install(monkeypatch)

    def unwritten(settings):
        figures.calls.append(("hold_snm", settings.corner))
        raise common.BenchError("write of q = 0 failed at 220 ns")

    monkeypatch.setattr(sizing, "measure_snm", unwritten)
    result = sizing.evaluate(context_for(tmp_path, committed_area), 6, COMMITTED)
    assert result.verdict == "infeasible: hold_snm at fast_hot"
    assert math.isnan(result.figures["hold_snm"]["fast_hot"])
    assert "write of q = 0 failed" in result.notes[0]
    assert "qcrit_ratio" not in result.figures

    full = sizing.evaluate(context_for(tmp_path / "full", committed_area, full=True), 7,
                           COMMITTED)
    assert full.missed[0] == "hold_snm"
    assert all(math.isnan(value) for value in full.figures["hold_snm"].values())
    assert set(full.figures["ripple_seu"]) == {"slow_hot"}


@pytest.mark.parametrize("values", [[math.nan, 1.4], [1.4, math.nan]])
def test_a_figure_not_measured_is_the_worst_in_either_order(values):
    result = sizing.Result(1, dict(COMMITTED), area_um2=14.0)
    result.figures["qcrit_ratio"] = dict(zip(("tt", "fast_cold"), values))
    assert math.isnan(sizing.worst(result, "qcrit_ratio"))
    assert sizing.least_margin(result, BOUNDS) == -math.inf
    assert sizing.violations(result, BOUNDS)[sizing.ROWS.index("qcrit_ratio")] == 1.0
    assert sizing.objectives(result)[1] == 0.0
