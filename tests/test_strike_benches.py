import re
import subprocess
import sys

import pytest

from lowrad import engine, search, strike
from lowrad.benches import common, qcrit_rl_high, strikes

from test_engine import settings_at

ROOT = common.ROOT
CASES = ROOT / "tests" / "cases" / "strike"


# Upset and read judgements

@pytest.mark.parametrize("q, qb, value, lost", [
    (1.8, 0.0, 1, False),
    (1.63, 0.17, 1, False),      # both just inside 10 % of 1.8 V
    (1.61, 0.0, 1, True),        # q just outside
    (1.8, 0.19, 1, True),        # qb just outside
    (0.0, 1.8, 1, True),         # wrong sign
    (0.17, 1.63, 0, False),
    (0.19, 1.8, 0, True),
    (0.0, 1.61, 0, True),
    (1.8, 0.0, 0, True),
])
def test_upset_judgement(q, qb, value, lost):
    assert strikes.lost(q, qb, value, 1.8) is lost


def test_timing_of_the_cases():
    assert strikes.STRIKES["early"] == pytest.approx(202e-9)
    # the late strike ends, 1 ns after its start, 1 ns before RL rises
    assert strikes.STRIKES["late"] + 1e-9 == pytest.approx(strikes.RL_RISE - 1e-9)
    # WL of the late write falls 2 ns before RL falls
    assert strikes.WRITES["late"] + strikes.WL_FALL == pytest.approx(strikes.RL_FALL - 1.95e-9)
    assert strikes.STRIKES["high"] == pytest.approx(strikes.WRITES["early"] + strikes.WL_FALL + 1e-9)
    assert len(strikes.rl_low_cases(["a", "b"])) == 2 * 2 * 2 * 2 * 2


def test_short_form_keeps_the_late_timing():
    full = strikes.rl_low_cases(["a", "b"], read=True)
    short = strikes.rl_low_cases(["a", "b"], read=True, short=True)
    assert short == [case for case in full if case.write == "late" and case.strike == "late"]
    assert len(short) == len(full) // 4
    # a cell without refresh lines has one timing, short or not
    assert strikes.rl_low_cases(["a"], refreshed=False, short=True) == \
        strikes.rl_low_cases(["a"], refreshed=False)


# Design review, finding 2: a 50 fC n+ strike on q storing 1 while RL is low

@pytest.fixture(scope="module")
def finding_two(tmp_path_factory):
    settings = settings_at(tmp_path_factory.mktemp("finding_two"))
    with strikes.Bench(settings, ["ratf2"], "strike_read", "strike_read", workers=2,
                       charge=50.0, read=True) as bench:
        site = next(site for site in bench.sites if str(site) == "q n+")
        stored = strikes.Case(site, 1)
        read = strikes.Case(site, 1, read=True)
        return bench.run([(stored, 50.0), (read, 50.0)], progress=False) + [settings]


def test_finding_two_keeps_its_value_after_the_refresh(finding_two):
    outcome = finding_two[0]
    assert outcome.delivered == pytest.approx(50.0, rel=0.02)
    # the data nodes cross while RL is low, and the refresh restores them
    assert outcome.closest < 0
    assert not outcome.lost


def test_finding_two_reads_right_but_leaves_qb_off_its_rail(finding_two):
    outcome = finding_two[1]
    assert not outcome.read_wrong
    assert outcome.read < 0.5, "the floating qb gives a weak read"
    assert outcome.low_end_off, "qb floats off its rail until the refresh"
    assert not outcome.lost


def test_read_agrees_with_plain_ngspice(finding_two):
    # the deck as written runs this very case alone
    outcome, settings = finding_two[1], finding_two[2]
    result = subprocess.run(["ngspice", "-b", "strike_read.sp"], cwd=settings.workdir,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    assert float(found["strike_charge"]) == pytest.approx(50e-15, rel=0.02, abs=0)
    assert float(found["bl_read"]) - float(found["blb_read"]) == pytest.approx(outcome.read,
                                                                               abs=0.01)
    assert float(found["q_end"]) == pytest.approx(outcome.q, abs=0.01)
    assert float(found["qb_end"]) == pytest.approx(outcome.qb, abs=0.01)


# Critical charge with RL high

@pytest.fixture(scope="module")
def high_bench(tmp_path_factory):
    settings = settings_at(tmp_path_factory.mktemp("qcrit"))
    settings.netlists.append(ROOT / "cells" / "sky130" / "sram6t.spice")
    with strikes.Bench(settings, list(qcrit_rl_high.CELLS), "qcrit_rl_high", "qcrit_rl_high",
                       charge=qcrit_rl_high.TOP, when="high") as bench:
        yield settings, bench


def test_a_later_strike_reads_no_lower(high_bench):
    _, bench = high_bench
    found = {}
    for delay in (0.0, 20e-9):
        cases = qcrit_rl_high.cases(bench.sites, "ratf2", "held", delay)
        found[delay] = search.least_critical_charge(cases, bench.upsets_many, qcrit_rl_high.TOP,
                                                    strikes.zero_key, batch=bench.pool.count)
    step = qcrit_rl_high.TOP / search.RESOLUTION
    assert found[20e-9].charge >= found[0.0].charge - step


def test_strike_timings_after_the_write():
    site = strike.Site("ratf2", "qb", "n+")
    tw = strikes.WRITES["early"]
    wl_falls = tw + strikes.WL_FALL
    held, returning, precharged = (qcrit_rl_high.cases([site], "ratf2", timing)[0]
                                   for timing in ("held", "returning", "precharged"))
    assert held.strike_time == pytest.approx(wl_falls + 1e-9)
    # the bit lines cross VDD/2 50 ps after they start to rise at tw + 12 ns
    assert returning.strike_time == pytest.approx(tw + strikes.RELEASES["held"] + 50e-12)
    assert precharged.strike_time == pytest.approx(wl_falls + 1e-9)
    assert strikes.RELEASES["precharged"] == pytest.approx(strikes.WL_FALL - 50e-12)
    values = strikes.parameters(precharged, 0.0, [site])
    assert float(values["trel"]) == pytest.approx(10e-9)
    assert float(strikes.parameters(held, 0.0, [site])["trel"]) == pytest.approx(12e-9)
    # the precharge changes the stimulus, so its zero-charge run is its own
    assert strikes.zero_key(precharged) != strikes.zero_key(held)
    assert strikes.zero_key(returning) == strikes.zero_key(held)


def leasts(charges):
    return {key: search.Least(charge, None, [], 1) for key, charge in charges.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_takes_the_least_at_one_timing(order):
    timings = list(qcrit_rl_high.TIMINGS)[::order]
    # ratf2's least charge and the 6T's least fall at different timings
    charges = {("ratf2", timings[0]): 40.0, ("sram6t", timings[0]): 35.0,
               ("ratf2", timings[1]): 42.0, ("sram6t", timings[1]): 30.0,
               ("ratf2", timings[2]): 60.0, ("sram6t", timings[2]): 30.0}
    ratio, timing, ratios = qcrit_rl_high.worst_ratio(leasts(charges), "ratf2")
    assert timing == timings[0]
    assert ratio == pytest.approx(40.0 / 35.0)
    assert ratios[timings[1]] == pytest.approx(1.4)


def test_worst_ratio_without_a_6t_charge_fails():
    charges = {(cell, timing): 30.0 for cell in qcrit_rl_high.CELLS
               for timing in qcrit_rl_high.TIMINGS}
    charges["sram6t", "precharged"] = 0.0
    with pytest.raises(common.BenchError, match="precharged"):
        qcrit_rl_high.worst_ratio(leasts(charges), "ratf2")
    del charges["sram6t", "precharged"]
    with pytest.raises(KeyError):
        qcrit_rl_high.worst_ratio(leasts(charges), "ratf2")


def test_bisection_agrees_with_a_linear_sweep(high_bench, tmp_path):
    settings, bench = high_bench
    site = next(site for site in bench.sites if site.cell == "ratf2" and str(site) == "qb n+")
    case = strikes.Case(site, 0, strike="high")
    found = search.critical_charge(lambda charge: bench.upsets_many([(case, charge)])[0],
                                   qcrit_rl_high.TOP, case)
    assert found.bound == "bisected"

    # the same deck, swept in plain ngspice by its own control loop
    step, top = 1.0, 100.0
    deck = strikes.render(settings, bench.wrappers, case, 0.0, "qcrit_rl_high")
    judged = f"{case.judged_at:.6g}"
    loop = "\n".join([
        "let charge = 0",
        f"while charge < {top + step / 2:g}",
        f"  alterparam {site.parameter} = $&charge",
        "  reset",
        f"  {strikes.analysis(case.stop)}",
        f"  meas tran q_end find v(xratf2.q) at={judged}",
        f"  meas tran qb_end find v(xratf2.qb) at={judged}",
        "  echo sweep $&charge $&q_end $&qb_end",
        "  destroy all",
        f"  let charge = charge + {step:g}",
        "end",
    ])
    deck = re.sub(r"\.control\n.*?\.endc", f".control\nset num_threads=1\n{loop}\n.endc", deck, flags=re.DOTALL)
    (tmp_path / "sweep.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=900)
    assert result.returncode == 0, result.stderr[-2000:]
    points = [tuple(float(word) for word in line.split()[1:4])
              for line in result.stdout.splitlines() if line.startswith("sweep ")]
    assert len(points) == int(top / step) + 1
    first = next(charge for charge, q, qb in points if strikes.lost(q, qb, 0, settings.vdd))
    assert abs(found.charge - first) <= step


# Settled start

GATES = ("xpa", "xpb", "xna", "xnb")
QUIET = 4.9e-9      # WL of the first write rises at 5 ns


def start_vectors(cells):
    return [f"v(x{cell}.{node})" for cell in cells for node in ("q", "qb")] + \
        [f"v(xratf2.{gate})" for gate in GATES]


def operating_point(folder, deck, value, vectors):
    """Plain ngspice -b: the DC operating point of a written deck at the given value."""
    text = (folder / deck).read_text()
    text, count = re.subn(r"^(\.param value=)\d", rf"\g<1>{value}", text, flags=re.MULTILINE)
    assert count == 1
    text = text[:text.index(".control")] + f".control\nset num_threads=1\nop\nprint {' '.join(vectors)}\n.endc\n.end\n"
    (folder / f"op_{value}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"op_{value}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    found = dict(re.findall(r"^(\S+) = (\S+)", result.stdout, re.MULTILINE))
    return {vector: float(found[vector]) for vector in vectors}


def check_settled(start, reference, value, cells, vdd):
    """q and qb on the rails of the opposite value, gate nodes at the operating point."""
    held = 1 - value
    for cell in cells:
        assert start[f"v(x{cell}.q)"] == pytest.approx(vdd * held, abs=1e-3), cell
        assert start[f"v(x{cell}.qb)"] == pytest.approx(vdd * value, abs=1e-3), cell
    for vector, level in reference.items():
        assert start[vector] == pytest.approx(level, abs=1e-3), vector

    # with RL high, xpa and xna follow qb, and xpb and xnb follow q; the PMOS
    # switch passes VDD whole and the NMOS switch passes 0 V whole
    gate = {name: start[f"v(xratf2.{name})"] for name in GATES}
    high_p, high_n, low_p, low_n = (("xpa", "xna", "xpb", "xnb") if value
                                    else ("xpb", "xnb", "xpa", "xna"))
    assert gate[high_p] == pytest.approx(vdd, abs=1e-3)
    assert gate[high_n] > vdd / 2
    assert gate[low_n] == pytest.approx(0, abs=1e-3)
    assert gate[low_p] < vdd / 2


@pytest.fixture(scope="module")
def strike_start(tmp_path_factory):
    settings = settings_at(tmp_path_factory.mktemp("settled"))
    settings.netlists.append(ROOT / "cells" / "sky130" / "sram6t.spice")
    cells = list(qcrit_rl_high.CELLS)
    vectors = start_vectors(cells)
    found = {}
    # one worker, so both values run in one engine, the one not written first
    with strikes.Bench(settings, cells, "settled", "strike_rl_low", workers=1) as bench:
        for value in (0, 1):
            case = strikes.Case(bench.sites[0], value)
            request = engine.Request(tuple(strikes.parameters(case, 0.0, bench.sites).items()),
                                     f"tran 0.1n {QUIET:g} 0 0.1n", QUIET, tuple(vectors))
            found[value] = bench.pool.executor.submit(engine.run_request, request).result()
    reference = {value: operating_point(settings.workdir, "settled.sp", value, vectors)
                 for value in (0, 1)}
    return settings, cells, found, reference


@pytest.mark.xfail(strict=True, reason="with the searched sizing the DC operating point of the deck leaves the .nodeset state (ratf2 q near 0 V, sram6t near 0.79 V), misses:settled_start")
@pytest.mark.parametrize("value", [0, 1])
def test_strike_deck_starts_settled(strike_start, value):
    settings, cells, found, reference = strike_start
    start = {vector: trace[0] for vector, trace in found[value].items() if vector != "time"}
    check_settled(start, reference[value], value, cells, settings.vdd)
    # a settled cell does not creep before the first write
    for vector in start:
        assert found[value][vector][-1] == pytest.approx(start[vector], abs=1e-3), vector


# Failures

def test_bench_on_a_truncated_netlist_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "lowrad", "bench", "strike-rl-low", "--kit", "sky130",
         "--netlist", str(CASES / "ratf2_truncated.spice"), "--workdir", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "no .ends" in result.stderr
