import os
import re
import subprocess
import sys

import numpy as np
import pytest

from lowrad import engine, report, rivals
from lowrad.benches import common, read

import test_write
from test_engine import settings_at
from test_strike_benches import QUIET, check_settled, operating_point as plain_op, start_vectors

ROOT = common.ROOT
RENDERED = ROOT / "cells" / "sky130"
CASES = ROOT / "tests" / "cases"
RIVALS = CASES / "rivals"
VDD = 1.8
MEASURED = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def plain_ngspice(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    return {name: float(value) for name, value in MEASURED.findall(result.stdout)}


# The bench at tt on the schematic netlists

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    settings = settings_at(tmp_path_factory.mktemp("read"))
    settings.netlists.append(RENDERED / "sram6t.spice")
    lines = dict(read.run(settings, workers=2))
    rows = {}
    with open(settings.workdir / "read.csv") as handle:
        header = handle.readline().strip().split(",")
        for line in handle:
            row = dict(zip(header, line.strip().split(",")))
            rows[(row["cell"], int(row["value"]), row["phase"], row["bitlines"])] = row
    return settings, lines, rows


def test_no_upsets_or_wrong_reads_at_tt(bench):
    _, lines, rows = bench
    assert len(rows) == 2 * len(read.cases()) == 24
    for name in ("upsets", "upsets_sram6t", "wrong_reads", "wrong_reads_sram6t"):
        assert lines[name] == 0
    assert float(lines["delay_ratio"]) == pytest.approx(
        float(lines["delay_ratf2_ps"]) / float(lines["delay_sram6t_ps"]), rel=1e-3)


# With the sizings of the search the fixed time WL takes from VDD/2 to its
# full level is no longer small beside C dV / I, so the simulated delay at tt
# is more than 30 % over the hand figure: 20.3 against 13.9 ps (46 %) for the
# committed sizing. Listed as misses:read_delay_hand_check until the hand
# calculation takes in the WL edge.
@pytest.mark.xfail(strict=True, reason="C dV / I leaves out the WL edge, more than 30 % under "
                                       "the simulated delay of the searched sizing at tt")
def test_delay_against_c_dv_over_i(bench):
    # hand calculation: 20 fF taken down by 100 mV at the read current of
    # the clamped case in the same phase
    _, _, rows = bench
    current = float(rows[("ratf2", 1, "high", "clamped")]["current_ua"]) * 1e-6
    delay = float(rows[("ratf2", 1, "high", "released")]["delay_ps"]) * 1e-12
    hand = 20e-15 * read.READ_SENSE / current
    assert 10e-6 < current < 1e-3
    assert delay == pytest.approx(hand, rel=0.3)


def test_deck_alone_agrees_with_the_engine(bench):
    settings, _, rows = bench
    found = plain_ngspice(settings.workdir, "read.sp")
    for cell in read.CELLS:
        row = rows[(cell, 1, "high", "released")]
        assert found[f"delay_{cell}"] * 1e12 == pytest.approx(float(row["delay_ps"]), abs=0.5)
        assert found[f"read_{cell}"] * 1e3 == pytest.approx(float(row["sensed_mv"]), abs=1.0)
        assert found[f"q_end_{cell}"] == pytest.approx(float(row["q_end"]), abs=1e-3)
        power = -found[f"supply_{cell}_rl_high"] * VDD * 1e9
        assert power == pytest.approx(float(row["leakage_rl_high_nw"]), rel=0.02)


def operating_point(settings, value):
    """The bench's deck with a DC operating point in place of its transient.

    The refresh line's XSPICE chain gives way to DC sources at its RL-high
    levels, because ngspice's operating point of a deck with event-driven
    models does not honour .nodeset, and the 6T then sits at its metastable point.
    """
    text = (settings.workdir / "read.sp").read_text()
    text = re.sub(r"^\.nodeset .*$", "", text, flags=re.MULTILINE)
    text = re.sub(r"^A\w+ .*$", "", text, flags=re.MULTILINE)
    assert "Vduty duty 0 0.5" in text
    text = text.replace("Vduty duty 0 0.5", f"Vrl_level rl_bridge 0 {VDD}\nVrlb_level rlb_bridge 0 0")
    low, high = (0, VDD) if value else (VDD, 0)
    nodes = " ".join(f"v(x{cell}.qb)={low} v(x{cell}.q)={high}" for cell in read.CELLS)
    currents = " ".join(f"i(vdd_{cell})" for cell in read.CELLS)
    control = f".nodeset {nodes}\n.control\nset num_threads=1\nop\nprint v(rl) v(wl_ratf2) {currents}\n.endc\n.end\n"
    (settings.workdir / "hold_op.sp").write_text(text[:text.index(".control")] + control)
    result = subprocess.run(["ngspice", "-b", "hold_op.sp"], cwd=settings.workdir,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    found = dict(re.findall(r"^(\S+) = (\S+)", result.stdout, re.MULTILINE))
    assert float(found["v(rl)"]) == pytest.approx(VDD, abs=1e-3)
    assert float(found["v(wl_ratf2)"]) == pytest.approx(0, abs=1e-3)
    return {cell: -float(found[f"i(vdd_{cell})"]) * VDD for cell in read.CELLS}


def test_leakage_against_an_operating_point(bench):
    # second simulation: the 6T has settled by the window; ratf2's gate nodes
    # are still settling through the switches, so its transient figure is higher
    settings, _, rows = bench
    dc = operating_point(settings, 1)
    sram6t = float(rows[("sram6t", 1, "high", "clamped")]["leakage_rl_high_nw"]) * 1e-9
    ratf2 = float(rows[("ratf2", 1, "high", "clamped")]["leakage_rl_high_nw"]) * 1e-9
    assert sram6t == pytest.approx(dc["sram6t"], rel=0.05, abs=0)
    assert dc["ratf2"] > 0
    assert ratf2 > dc["ratf2"]


def test_rise_case_has_wl_ahead_of_rl(bench):
    _, _, rows = bench
    for cell in read.CELLS:
        rise = float(rows[(cell, 1, "rise", "released")]["wl_ns"]) * 1e-9
        assert read.strikes.RL_RISE - 1e-9 < rise < read.strikes.RL_RISE - 0.8e-9


@pytest.mark.xfail(strict=True, reason="with the searched sizing the DC operating point of the deck leaves the .nodeset state (ratf2 q near 0 V, sram6t near 0.79 V), misses:settled_start")
def test_deck_starts_settled(tmp_path):
    settings = settings_at(tmp_path)
    settings.netlists.append(RENDERED / "sram6t.spice")
    subckts = {cell: read.write.read_cell(settings, cell) for cell in read.CELLS}
    (tmp_path / "read.sp").write_text(read.render(settings, subckts))
    vectors = start_vectors(read.CELLS)
    requests = [engine.Request(tuple(read.parameters(read.Case(value, "high", "released")).items()),
                               f"tran 0.1n {QUIET:g} 0 0.1n", QUIET, tuple(vectors))
                for value in (0, 1)]
    # one worker, so both values run in one engine, the one not written first
    with engine.Pool((tmp_path / "read.sp").read_text(), tmp_path / "run", engine.waveforms,
                     workers=1) as pool:
        found = pool.map(requests, progress=False)
    for value, run in zip((0, 1), found):
        start = {vector: run[vector][0] for vector in vectors}
        check_settled(start, plain_op(tmp_path, "read.sp", value, vectors), value, read.CELLS,
                      settings.vdd)
        for vector in vectors:
            assert run[vector][-1] == pytest.approx(start[vector], abs=1e-3), vector


# Judging made-up waveforms

STEP = 10e-12


def made_run(case, differential=0.5, q_end=None, qb_end=None, cell="ratf2", drop=None):
    """WL rising 100 ps after tr, the low bit line falling to differential 2 ns later."""
    time = np.arange(0, case.stop + STEP / 2, STEP)
    rise = case.read_time + 0.1e-9
    wl = VDD * np.interp(time, [rise - 10e-12, rise + 10e-12, rise + 5e-9, rise + 5.02e-9],
                         [0, 1, 1, 0])
    falling = np.clip((time - rise) / 2e-9, 0, None) * differential
    high, low = np.full_like(time, VDD), VDD - falling
    bl, blb = (high, low) if case.value else (low, high)
    q_end = VDD * case.value if q_end is None else q_end
    qb_end = VDD * (1 - case.value) if qb_end is None else qb_end
    later = case.read_time + 20e-9
    q = np.interp(time, [0, later, later + 1e-9], [VDD * case.value] * 2 + [q_end])
    qb = np.interp(time, [0, later, later + 1e-9], [VDD * (1 - case.value)] * 2 + [qb_end])
    names = read.vectors(cell)
    found = {"time": time, names["wl"]: wl, names["bl"]: bl, names["blb"]: blb,
             names["q"]: q, names["qb"]: qb, names["i_bl"]: np.full_like(time, 40e-6),
             names["i_blb"]: np.full_like(time, 50e-6), names["i_vdd"]: np.full_like(time, -1e-9)}
    for name in drop or ():
        del found[names[name]]
    return found


HIGH = read.Case(1, "high", "released")


@pytest.mark.parametrize("differential, wrong", [(0.099, True), (0.101, False)])
def test_a_read_just_past_100_mv(differential, wrong):
    outcome = read.judge("ratf2", HIGH, VDD, made_run(HIGH, differential))
    assert outcome.sensed == pytest.approx(differential, abs=1e-6)
    assert outcome.wrong is wrong
    assert not outcome.lost


def test_a_read_of_the_wrong_sign_is_wrong():
    outcome = read.judge("ratf2", HIGH, VDD, made_run(HIGH, -0.5))
    assert outcome.wrong
    assert outcome.delay is None


@pytest.mark.parametrize("value", [1, 0])
@pytest.mark.parametrize("offset, lost", [(-0.001, True), (0.001, False)])
def test_a_data_node_at_10_percent_of_its_rail(value, offset, lost):
    # the high node ends 10 % of VDD below its rail, give or take 1 mV
    case = read.Case(value, "low", "clamped")
    level = 0.9 * VDD + offset
    found = made_run(case, q_end=level if value else None, qb_end=None if value else level)
    assert read.judge("ratf2", case, VDD, found).lost is lost
    # and the low node 10 % above its rail
    level = 0.1 * VDD - offset
    found = made_run(case, q_end=None if value else level, qb_end=level if value else None)
    assert read.judge("ratf2", case, VDD, found).lost is lost


def test_delay_current_and_leakage_of_a_made_up_read():
    outcome = read.judge("ratf2", HIGH, VDD, made_run(HIGH, 0.5))
    # 100 mV of a 0.5 V fall over 2 ns, from WL at its middle
    assert outcome.word_line == pytest.approx(HIGH.read_time + 0.1e-9, abs=1e-13)
    assert outcome.delay == pytest.approx(0.4e-9, abs=1e-13)
    assert outcome.current == pytest.approx(50e-6, rel=1e-9, abs=0)
    assert outcome.leakage == {"rl_high": pytest.approx(1.8e-9, rel=1e-6, abs=0)}
    zero = read.judge("ratf2", read.Case(0, "low", "released"), VDD,
                      made_run(read.Case(0, "low", "released")))
    assert zero.current == pytest.approx(40e-6, rel=1e-9, abs=0)
    assert set(zero.leakage) == {"rl_high", "rl_low"}


def test_a_missing_vector_fails():
    with pytest.raises(common.BenchError, match=r"no v\(blb_ratf2\)"):
        read.judge("ratf2", HIGH, VDD, made_run(HIGH, drop=["blb"]))


def test_a_cell_not_written_before_the_read_fails():
    found = made_run(HIGH)
    found[read.vectors("ratf2")["q"]][:] = 0.0
    with pytest.raises(common.BenchError, match="not written before the read"):
        read.judge("ratf2", HIGH, VDD, found)


def test_mean_over_a_window():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    trace = np.array([0.0, 2.0, 2.0, 0.0])
    assert read.mean_over(time, trace, 0.5, 3.5) == pytest.approx((0.75 + 4 + 0.75) / 3)
    with pytest.raises(common.BenchError, match="does not cover"):
        read.mean_over(time, trace, 0.5, 5.0)


DICE = (["x0", "x2"], ["x1", "x3"])


def made_dice_run(case, twin_end=None):
    """A dice read whose x0 and x2 follow q and x1 and x3 follow qb, x2 ending at twin_end."""
    found = made_run(case, cell="dice")
    q, qb = found.pop(read.write.node("dice", "q")), found.pop(read.write.node("dice", "qb"))
    twin = made_run(case, q_end=twin_end, cell="dice")[read.write.node("dice", "q")]
    for node, trace in zip(("x0", "x2", "x1", "x3"), (q, twin, qb, qb.copy())):
        found[read.write.node("dice", node)] = trace
    return found


@pytest.mark.parametrize("offset, lost", [(-0.001, True), (0.001, False)])
def test_one_dice_node_off_its_rail_is_an_upset(offset, lost):
    # x2 ends 10 % of VDD below its rail, give or take 1 mV, while x0 holds
    case = read.Case(1, "high", "clamped")
    outcome = read.judge("dice", case, VDD, made_dice_run(case, 0.9 * VDD + offset), DICE)
    assert outcome.lost is lost
    assert outcome.q_end == pytest.approx(0.9 * VDD + offset)


def test_a_dice_read_needs_every_data_node():
    found = made_dice_run(HIGH)
    del found[read.write.node("dice", "x3")]
    with pytest.raises(common.BenchError, match=r"no v\(xdice.x3\)"):
        read.judge("dice", HIGH, VDD, found, DICE)


# Worst and least picks

def made(cell, bitlines, delay=100e-12, current=50e-6, leakage=1e-9, value=1):
    case = read.Case(value, "low", bitlines)
    return read.Read(cell, case, 300e-9, 0.5, delay, current, VDD, 0.0, False,
                     {"rl_high": leakage, "rl_low": leakage / 2}, 0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_delay_least_current_and_worst_leakage(order):
    reads = [made("ratf2", "released", delay=80e-12, leakage=3e-9),
             made("ratf2", "released", delay=95e-12, leakage=2e-9, value=0),
             made("ratf2", "clamped", current=60e-6), made("ratf2", "clamped", current=45e-6, value=0),
             made("sram6t", "released", delay=40e-12, leakage=0.1e-9),
             made("sram6t", "released", delay=38e-12, leakage=0.2e-9, value=0),
             made("sram6t", "clamped", current=90e-6, leakage=0.1e-9),
             made("sram6t", "clamped", current=99e-6, leakage=0.1e-9, value=0)][::order]
    exact = {"rel": 1e-9, "abs": 0}
    assert read.worst_delay(reads, "ratf2") == pytest.approx(95e-12, **exact)
    assert read.least_current(reads, "ratf2") == pytest.approx(45e-6, **exact)
    assert read.least_current(reads, "sram6t") == pytest.approx(90e-6, **exact)
    assert read.worst_leakage(reads, "ratf2") == pytest.approx(3e-9, **exact)
    assert read.worst_leakage(reads, "sram6t", "rl_low") == pytest.approx(0.1e-9, **exact)
    lines = dict(read.figures(reads))
    assert lines["delay_ratio"] == "2.3750"
    assert lines["leakage_ratio"] == "15.0000"
    assert lines["current_ratf2_ua"] == "45.000"


def test_no_delay_when_a_read_never_reaches_100_mv():
    reads = [made("ratf2", "released"), made("ratf2", "released", delay=None),
             made("ratf2", "clamped"), made("sram6t", "released"), made("sram6t", "clamped")]
    assert read.worst_delay(reads, "ratf2") is None
    lines = dict(read.figures(reads))
    assert "delay_ratf2_ps" not in lines and "delay_ratio" not in lines
    assert "delay_sram6t_ps" in lines


def names_of(cell):
    reads = [made(name, bitlines) for name in (cell, "sram6t")
             for bitlines in ("released", "clamped")]
    return [name for name, _ in read.figures(reads, (cell, "sram6t"))]


def test_figures_of_a_rival_keep_the_names_of_ratf2():
    assert names_of("dice") == [name.replace("ratf2", "dice") for name in names_of("ratf2")]
    assert "upsets" in names_of("dice") and "upsets_sram6t" in names_of("dice")


def test_no_ratio_on_a_zero_leakage():
    reads = [made("ratf2", "released"), made("ratf2", "clamped"),
             made("sram6t", "released", leakage=0.0), made("sram6t", "clamped", leakage=0.0)]
    with pytest.raises(common.BenchError, match="no ratio"):
        read.figures(reads)


# Failures through the command line

def run_bench(tmp_path, *netlists):
    return test_write.run_bench(tmp_path, *netlists, bench="read")


@pytest.mark.parametrize("netlist, message", [
    (CASES / "strike" / "ratf2_garbled.spice", "cannot read line"),
    (CASES / "read" / "ratf2_unstable.spice", "Timestep too small"),
    (CASES / "write" / "missing.spice", "netlist not found"),
])
def test_bad_netlist_fails(tmp_path, netlist, message):
    result = run_bench(tmp_path, netlist, RENDERED / "sram6t.spice")
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert message in result.stderr


def test_a_cell_that_is_never_written_fails(tmp_path):
    result = run_bench(tmp_path, CASES / "write" / "ratf2_one_access.spice",
                       RENDERED / "sram6t.spice")
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert "not written before the read" in result.stderr


# Rivals with the own 6T, on schematic netlists with made-up junctions

def run_cell(tmp_path, cell, *netlists):
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    options = [word for path in netlists for word in ("--netlist", str(path))]
    return subprocess.run(
        [sys.executable, "-m", "lowrad", "bench", "read", "--kit", "sky130", "--cell", cell,
         "--workers", "2", "--workdir", str(tmp_path)] + options,
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("cell", ["ratf1", "dice"])
def test_rival_at_tt(tmp_path, cell):
    result = run_cell(tmp_path, cell, RENDERED / f"{cell}.spice", RENDERED / "sram6t.spice")
    assert result.returncode == 0, result.stderr[-2000:]
    lines = dict(MEASURED.findall(result.stdout))
    assert list(lines) == names_of(cell)
    for name in ("upsets", "wrong_reads", "upsets_sram6t", "wrong_reads_sram6t"):
        assert lines[name] == "0", name
    assert lines["runs"] == "12"
    assert 5 < float(lines[f"delay_{cell}_ps"]) < 100
    assert 0.3 < float(lines["delay_ratio"]) < 3
    assert 20 < float(lines[f"current_{cell}_ua"]) < 1000
    # the RL-low window of ratf2 reads a few pW, of either sign, so only the worst has a floor
    for window in read.LEAKAGE:
        assert -0.1 < float(lines[f"leakage_{cell}_{window}_nw"]) < 100, window
    assert 0.01 < float(lines[f"leakage_{cell}_nw"]) < 100
    with open(tmp_path / "read.csv") as handle:
        assert sum(line.startswith(f"{cell},") for line in handle) == len(read.cases())
    deck = (tmp_path / "read.sp").read_text()
    ports = "rl rlb " if cell == "ratf1" else ""
    assert f"X{cell} bl_{cell} blb_{cell} wl_{cell} {ports}vdd_{cell} 0 {cell}\n" in deck

    # The power column of the rival tables, against a second simulation: the
    # supply current of a plain operating point with RL high. dice has
    # settled by the window; ratf1's gate nodes still settle through its
    # switches, as ratf2's do, so its transient figure is higher.
    (tmp_path / "op").mkdir()
    settings = settings_at(tmp_path / "op")
    settings.netlists = [RENDERED / f"{cell}.spice"]
    settled = rivals.hold_power_op(settings, cell)
    after_write = float(lines[f"leakage_{cell}_rl_high_nw"])
    if cell == "dice":
        assert after_write == pytest.approx(settled, rel=0.05, abs=0)
    else:
        assert after_write > 2 * settled > 0


@pytest.mark.parametrize("cell, netlist, message", [
    ("nokit", RENDERED / "dice.spice", "invalid choice: 'nokit'"),
    ("sram6t", RENDERED / "sram6t.spice", "sram6t is the reference"),
    ("dice", RIVALS / "dice_no_x2.spice", "no net x2 inside subcircuit dice"),
])
def test_bad_cell_fails(tmp_path, cell, netlist, message):
    result = run_cell(tmp_path, cell, netlist, RENDERED / "sram6t.spice")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert message in result.stderr


# Datasheet plot of the hardest read

def test_plot_of_the_hardest_read(tmp_path):
    title, columns = report.read_waveform(CASES / "read" / "hardest.csv")
    assert title.startswith("ratf2 q=1 phase=rise bitlines=clamped")
    assert len(columns["time_ns"]) > 20
    out = report.read(CASES / "read" / "hardest.csv", tmp_path / "read.png")
    assert out.stat().st_size > 10000


@pytest.mark.parametrize("name, message", [
    ("hardest_garbled.csv", "rl is not a number"),
    ("hardest_no_blb.csv", "not time_ns, wl, rl, q, qb, bl, blb"),
    ("nosuch.csv", "not found"),
])
def test_plot_of_a_bad_waveform_fails(tmp_path, name, message):
    with pytest.raises(report.ReportError, match=message):
        report.read(CASES / "read" / name, tmp_path / "read.png")
