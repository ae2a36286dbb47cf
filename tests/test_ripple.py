import numpy as np
import pytest

from lowrad import engine, strike
from lowrad.benches import strikes

from test_engine import settings_at


def square(time, low, high, period, start=0.0):
    phase = ((time - start) % period) / period
    return np.where(phase < 0.5, high, low)


# Ripple measure, on made-up supplies

def test_ripple_of_a_known_square():
    time = np.linspace(0, 200e-9, 200001)
    pp, period = strikes.ripple_of(time, square(time, 1.75, 1.85, 10e-9, 0.3e-9), 100e-9, 200e-9)
    assert pp == pytest.approx(0.1, rel=1e-6)
    assert period == pytest.approx(10e-9, rel=1e-3)
    # half the swing and twice the period read as such
    pp, period = strikes.ripple_of(time, square(time, 1.775, 1.825, 20e-9), 100e-9, 200e-9)
    assert pp == pytest.approx(0.05, rel=1e-6)
    assert period == pytest.approx(20e-9, rel=1e-3)


def test_ripple_of_a_flat_or_short_supply_fails():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(engine.EngineError, match="rising supply edges"):
        strikes.ripple_of(time, np.full_like(time, 1.8), 100e-9, 200e-9)
    with pytest.raises(engine.EngineError, match="too few"):
        strikes.ripple_of(time, np.full_like(time, 1.8), 300e-9, 400e-9)


def test_the_first_edge_lands_on_the_strike():
    for when in ("early", "late"):
        start = strikes.STRIKES[when]
        delay = strikes.ripple_delay(start)
        assert 0 <= delay < strikes.RIPPLE_PERIOD
        # whole periods from the first edge's 50 % point to the strike
        periods = (start - delay - strikes.RIPPLE_EDGE / 2) / strikes.RIPPLE_PERIOD
        assert periods == pytest.approx(round(periods), abs=1e-6)


def test_the_rail_follows_the_supply():
    # q 0.17 V under a supply at 1.85 V is inside the band, under 1.75 V it is not
    assert not strikes.lost(1.68, 0.0, 1, 1.85)
    assert strikes.lost(1.56, 0.0, 1, 1.75)
    assert not strikes.lost(1.58, 0.0, 1, 1.75)


def test_ripple_cases_repeat_those_of_strike_rl_low_on_both_edges():
    sites = [strike.Site("ratf2", "q", "n+"), strike.Site("ratf2", "xna", "n+")]
    cases = strikes.ripple_cases(sites)
    assert len(cases) == 2 * len(strikes.rl_low_cases(sites))
    assert {case.edge for case in cases} == {"rising", "falling"}
    assert {case.bitlines for case in cases} == {"vdd", "opposite"}
    # zero-charge runs on different edges are different runs
    assert strikes.zero_key(cases[0]) != strikes.zero_key(cases[1])


def made(closest, lost=False, unwritten=False):
    case = strikes.Case(strike.Site("ratf2", "q", "n+"), 1, edge="rising")
    return strikes.Outcome(case, 50.0, 50.0, 1.8, 0.0, lost, closest, unwritten=unwritten)


def test_figures_count_upsets_and_take_the_closest_either_way():
    runs = [made(0.4), made(-0.7, lost=True, unwritten=True), made(0.1)]
    for order in (runs, runs[::-1]):
        lines = dict(strikes.upset_lines("ripple", order))
        assert lines == {"upsets": 1, "runs": 3, "unwritten": 1, "closest_v": "-0.7000"}


# The supply as simulated (second measure of the same waveform)

@pytest.fixture(scope="module")
def ripple_runs(tmp_path_factory):
    settings = settings_at(tmp_path_factory.mktemp("ripple"))
    with strikes.Bench(settings, ["ratf2"], "ripple", "ripple", workers=2, charge=50.0,
                       ripple=True) as bench:
        site = next(site for site in bench.sites if str(site) == "q n+")
        found = {}
        for edge in strikes.EDGES:
            case = strikes.Case(site, 1, "early", "early", edge=edge)
            values = strikes.parameters(case, 50.0, bench.sites)
            request = engine.Request(tuple(values.items()), strikes.analysis(400e-9), 400e-9,
                                     ("v(vdd)", "v(rl)"))
            found[edge] = (case, bench.pool.executor.submit(engine.run_request, request).result())
        outcomes = bench.run([(case, 50.0) for case, _ in found.values()], progress=False)
    return settings, found, outcomes


def test_simulated_ripple_is_100_mv_at_100_mhz(ripple_runs):
    settings, found, outcomes = ripple_runs
    for edge, (case, waveforms) in found.items():
        time, supply = waveforms["time"], waveforms["v(vdd)"]
        window = (time > 100e-9) & (time < 200e-9)
        assert supply[window].max() == pytest.approx(settings.vdd + 0.05, abs=1e-3)
        assert supply[window].min() == pytest.approx(settings.vdd - 0.05, abs=1e-3)
        rising = [t for t in np.arange(100e-9, 200e-9, 1e-12)
                  if np.interp(t, time, supply) < settings.vdd <= np.interp(t + 1e-12, time, supply)]
        assert np.mean(np.diff(rising)) == pytest.approx(10e-9, rel=1e-3)
    for outcome in outcomes:
        assert not outcome.unwritten
        assert outcome.ripple_pp == pytest.approx(0.1, rel=0.01)
        assert outcome.ripple_period == pytest.approx(10e-9, rel=0.005)


def test_strike_starts_on_the_chosen_edge(ripple_runs):
    settings, found, _ = ripple_runs
    for edge, (case, waveforms) in found.items():
        time, supply = waveforms["time"], waveforms["v(vdd)"]
        at = case.strike_time
        assert np.interp(at, time, supply) == pytest.approx(settings.vdd, abs=5e-3)
        slope = np.interp(at + 30e-12, time, supply) - np.interp(at - 30e-12, time, supply)
        assert slope * strikes.EDGES[edge] > 0.04, edge
        # RL is low by then, and its level follows the supply
        assert np.interp(at, time, waveforms["v(rl)"]) < 0.05


def test_rl_rides_on_the_rippling_supply(ripple_runs):
    settings, found, _ = ripple_runs
    _, waveforms = found["rising"]
    time, rl = waveforms["time"], waveforms["v(rl)"]
    window = (time > 120e-9) & (time < 195e-9)
    assert rl[window].max() - rl[window].min() == pytest.approx(0.1, abs=0.01)
