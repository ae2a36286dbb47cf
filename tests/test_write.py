import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from lowrad import netlist
from lowrad.benches import common, strikes, write

from test_engine import settings_at

ROOT = common.ROOT
RENDERED = ROOT / "cells" / "sky130"
CASES = ROOT / "tests" / "cases"
VDD = 1.8
FINE_STEP = 1e-12
MEASURED = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def plain_ngspice(folder, deck):
    return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)


def measured(process):
    stdout, stderr = process.communicate(timeout=600)
    assert process.returncode == 0, stderr[-2000:]
    return {name: float(value) for name, value in MEASURED.findall(stdout)}


def both_cells(settings):
    settings.netlists.append(RENDERED / "sram6t.spice")
    return write.read_cells(settings, write.CELLS)


# The bench at tt, and two plain ngspice runs of its deck

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    settings = settings_at(tmp_path_factory.mktemp("write"))
    subckts = both_cells(settings)

    # q = 1 at a fifth of the step, beside the bench
    (settings.workdir / "fine.sp").write_text(
        write.render(settings, subckts, value=1, step=FINE_STEP))
    fine = plain_ngspice(settings.workdir, "fine.sp")
    try:
        lines = write.run(settings, workers=3)
    except BaseException:
        fine.kill()
        fine.wait()
        raise

    # the deck as written runs q = 1 at the bench's step
    written = plain_ngspice(settings.workdir, "write.sp")
    figures = {name: float(value) for name, value in lines}
    return settings, figures, measured(fine), measured(written)


def test_figures_at_tt(bench):
    _, figures, _, _ = bench
    for tag in ("", "_held"):
        for cell in write.CELLS:
            each = [figures[f"delay_{cell}{tag}_q{value}_ps"] for value in (1, 0)]
            assert figures[f"delay_{cell}{tag}_ps"] == max(each)
    assert 10 < figures["delay_sram6t_ps"] < 200
    assert figures["delay_ratf2_held_ps"] > figures["delay_ratf2_ps"]
    assert figures["ratio_after_write_to_6t"] == pytest.approx(
        figures["delay_ratf2_ps"] / figures["delay_sram6t_ps"], abs=1e-3)
    slowest = {cell: max(figures[f"delay_{cell}_ps"], figures[f"delay_{cell}_held_ps"])
               for cell in write.CELLS}
    assert figures["ratio_to_6t"] == pytest.approx(slowest["ratf2"] / slowest["sram6t"],
                                                   rel=1e-3)
    assert figures["unwritten"] == 0
    assert figures["unwritten_sram6t"] == 0
    for name in ("wl_min_v", "wl_min_v_sram6t"):
        assert write.LEVEL_BOTTOM * VDD < figures[name] <= write.LEVEL_TOP * VDD


def test_operating_point_holds_the_value(bench):
    _, _, fine, written = bench
    for found in (fine, written):
        for cell in write.CELLS:
            assert found[f"q_start_{cell}"] == pytest.approx(VDD, abs=1e-3)
            assert found[f"qb_start_{cell}"] == pytest.approx(0, abs=1e-3)


def test_opposite_edge_at_a_finer_step(bench):
    # the bench's q = 0 write against plain ngspice writing q = 1, and the
    # other way round for the first write, which follows the hold
    _, figures, fine, _ = bench
    for cell in write.CELLS:
        assert fine[f"delay_{cell}"] * 1e12 == pytest.approx(
            figures[f"delay_{cell}_q0_ps"], rel=0.1)
        assert fine[f"delay_{cell}_held"] * 1e12 == pytest.approx(
            figures[f"delay_{cell}_held_q1_ps"], rel=0.1)


def test_measure_agrees_with_interpolation(bench):
    _, figures, _, written = bench
    for cell in write.CELLS:
        assert written[f"delay_{cell}"] * 1e12 == pytest.approx(
            figures[f"delay_{cell}_q1_ps"], abs=0.5)
        assert written[f"delay_{cell}_held"] * 1e12 == pytest.approx(
            figures[f"delay_{cell}_held_q0_ps"], abs=0.5)


def written_alone(found, cell, value, vdd):
    """Both writes of a plain run taken, from its printed data nodes."""
    return not (strikes.lost(found[f"q_{cell}_held"], found[f"qb_{cell}_held"], 1 - value, vdd)
                or strikes.lost(found[f"q_{cell}"], found[f"qb_{cell}"], value, vdd))


def test_least_level_against_a_plain_sweep(bench):
    # ratf2 in plain ngspice at fixed WL levels either side of the bench's
    # figure: 10 mV under it one value must fail, 5 mV over it both must take
    settings, figures, _, _ = bench
    folder = settings.workdir / "sweep"
    folder.mkdir()
    # ratf2 alone, so that each plain run is about half the deck
    subckts = write.read_cells(settings, ["ratf2"])
    levels = [round(figures["wl_min_v"] - 0.010, 4), round(figures["wl_min_v"] + 0.005, 4)]
    runs = []
    for level in levels:
        for value in (1, 0):
            name = f"level_{level:.3f}_q{value}.sp"
            (folder / name).write_text(write.render(settings, subckts, value, level=level))
            runs.append((level, value, name))

    def one(run):
        return measured(plain_ngspice(folder, run[2]))

    with ThreadPoolExecutor(4) as threads:
        found = list(threads.map(one, runs))
    writes = {level: True for level in levels}
    for (level, value, _), printed in zip(runs, found):
        assert printed["q_start_ratf2"] == pytest.approx(VDD * value, abs=1e-3)
        writes[level] &= written_alone(printed, "ratf2", value, VDD)
    assert not writes[levels[0]] and writes[levels[1]], writes


# Worst delay and ratio

def made(cell, value, delay, after="write"):
    return write.Write(cell, value, after, 30e-9, 30e-9 + delay, 0.0, 0.0)


@pytest.mark.parametrize("q1, q0", [(80e-12, 95e-12), (95e-12, 80e-12)])
def test_worst_is_the_slower_value(q1, q0):
    writes = [made("ratf2", 1, q1), made("ratf2", 0, q0)]
    assert write.worst(writes, "ratf2", "write") == pytest.approx(95e-12)
    assert write.worst(writes[::-1], "ratf2", "write") == pytest.approx(95e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_of_the_slower_writes(order):
    writes = [made("ratf2", 1, 80e-12), made("ratf2", 0, 95e-12),
              made("sram6t", 1, 38e-12), made("sram6t", 0, 40e-12),
              made("ratf2", 1, 3e-9, "hold"), made("ratf2", 0, 2e-9, "hold"),
              made("sram6t", 1, 40e-12, "hold"), made("sram6t", 0, 41e-12, "hold")][::order]
    assert write.ratio_to_6t(writes, "write") == pytest.approx(95 / 40)
    assert write.ratio_to_6t(writes) == pytest.approx(3000 / 41)
    lines = dict(write.figures(writes)[0])
    assert lines["ratio_after_write_to_6t"] == "2.3750"
    assert lines["ratio_to_6t"] == "73.1707"
    assert lines["delay_ratf2_ps"] == "95.00"
    assert lines["delay_sram6t_q1_ps"] == "38.00"
    assert lines["delay_ratf2_held_ps"] == "3000.00"


def test_a_missing_value_fails():
    writes = [made("ratf2", 1, 80e-12), made("sram6t", 1, 38e-12), made("sram6t", 0, 40e-12),
              made("ratf2", 0, 90e-12, "hold")]
    with pytest.raises(common.BenchError, match="q = 0 and q = 1"):
        write.ratio_to_6t(writes)


def test_no_ratio_on_a_zero_delay():
    writes = [made("ratf2", 1, 80e-12), made("ratf2", 0, 80e-12),
              made("sram6t", 1, 0.0), made("sram6t", 0, 0.0)]
    with pytest.raises(common.BenchError, match="no ratio"):
        write.ratio_to_6t(writes, "write")


# Judging made-up waveforms

STEP = 5e-12
EDGE = 20e-12


def waveforms(value, flips=(7e-9, 30.3e-9), level=VDD):
    """WL as the deck drives it, and q crossing qb at each flip (None: no flip)."""
    time = np.arange(0, write.STOP + STEP / 2, STEP)
    wl = 0.0
    for rise in (write.FIRST_WRITE + 0.1e-9, write.SECOND_WRITE + 0.1e-9):
        fall = rise + write.PULSE
        wl = wl + np.interp(time, [rise, rise + EDGE, fall, fall + EDGE], [0, level, level, 0])
    corners, levels, stored = [0.0], [value], value
    for flip in flips:
        if flip is not None:
            corners += [flip - 50e-12, flip + 50e-12]
            levels += [stored, 1 - stored]
            stored = 1 - stored
    q = VDD * np.interp(time, corners, levels)
    return time, wl, q, VDD - q


@pytest.mark.parametrize("value", [1, 0])
def test_delays_of_made_up_writes(value):
    held, later = write.judge("ratf2", value, VDD, *waveforms(value))
    assert (held.value, held.after, later.value, later.after) == (1 - value, "hold", value, "write")
    assert held.taken and later.taken
    assert held.delay == pytest.approx(7e-9 - 5.11e-9, abs=0.1e-12)
    assert later.delay == pytest.approx(30.3e-9 - 30.11e-9, abs=0.1e-12)


def test_word_line_is_timed_at_half_its_level():
    # WL at 0.8 V never reaches VDD/2, so it is timed at half its own level
    made = waveforms(1, level=0.8)
    with pytest.raises(common.BenchError, match="WL never rises through 0.900 V"):
        write.judge("ratf2", 1, VDD, *made)
    held, later = write.judge("ratf2", 1, VDD, *made, level=0.8)
    assert held.word_line == pytest.approx(5.11e-9, abs=0.1e-12)
    assert later.delay == pytest.approx(30.3e-9 - 30.11e-9, abs=0.1e-12)


@pytest.mark.parametrize("value, flips, taken, reason", [
    (1, (7e-9, None), [True, False], "q and qb never cross"),
    (0, (None, None), [False, False], "the write before it did not take"),
    (1, (None, 31e-9), [False, False], "the write before it did not take"),
    (1, (7e-9, 30.3e-9, 35e-9), [True, False], "the value is not held at 44.8 ns"),
    (0, (7e-9, 12e-9, 30.3e-9), [False, False], "the value is not held at 29.8 ns"),
])
def test_writes_that_do_not_take_are_flagged(value, flips, taken, reason):
    writes = write.judge("ratf2", value, VDD, *waveforms(value, flips))
    assert [found.taken for found in writes] == taken
    assert reason in writes[-1].reason or reason in writes[0].reason
    for found in writes:
        assert (found.delay is None) == (not found.taken)


@pytest.mark.parametrize("value, flips, message", [
    (1, (7e-9, 30.05e-9), "crossed before WL"),
    (1, (2e-9, 7e-9, 30.3e-9), "q = 1 not set by the operating point .* at 2.8 ns"),
])
def test_runs_that_cannot_be_judged_raise(value, flips, message):
    with pytest.raises(common.BenchError, match=message):
        write.judge("ratf2", value, VDD, *waveforms(value, flips))


def test_operating_point_with_the_wrong_value_raises():
    time, wl, q, qb = waveforms(0)
    with pytest.raises(common.BenchError, match="q = 1 not set by the operating point .* at 0 ns"):
        write.judge("ratf2", 1, VDD, time, wl, q, qb)


def test_a_word_line_that_never_rises_raises():
    time, wl, q, qb = waveforms(1)
    with pytest.raises(common.BenchError, match="WL never rises"):
        write.judge("ratf2", 1, VDD, time, np.zeros_like(wl), q, qb)


def test_crossing_is_searched_inside_its_window():
    time = np.linspace(0, 10, 11)
    trace = time - 5.5
    assert write.rising_through(time, trace, 0.0, 1.0) == pytest.approx(5.5)
    assert write.rising_through(time, trace, 0.0, 1.0, 5.0) is None
    assert write.rising_through(time, trace, 0.0, 6.0) is None
    assert write.rising_through(time, -trace, 0.0, 0.0) is None


# Figures with writes that did not take

def every_write(failed=(), cell="ratf2"):
    writes = [made(name, value, 50e-12 if after == "write" else 2e-9, after)
              for name in write.CELLS for after in ("write", "hold") for value in (1, 0)]
    for found in writes:
        if found.cell == cell and (found.after, found.value) in failed:
            found.taken, found.reason = False, "q and qb never cross"
    return writes


def test_every_write_taken_gives_every_line():
    lines, notes = write.figures(every_write())
    names = [name for name, _ in lines]
    assert len(names) == 16 and not notes
    assert dict(lines)["unwritten"] == 0 and dict(lines)["unwritten_sram6t"] == 0


def test_a_settled_write_that_did_not_take_leaves_its_lines_out():
    lines, notes = write.figures(every_write([("hold", 0)]))
    found = dict(lines)
    for name in ("delay_ratf2_held_q0_ps", "delay_ratf2_held_ps", "ratio_to_6t"):
        assert name not in found
    assert found["delay_ratf2_held_q1_ps"] == "2000.00"
    assert found["ratio_after_write_to_6t"] == "1.0000"
    assert found["unwritten"] == 1 and found["unwritten_sram6t"] == 0
    assert notes == ["ratf2 q = 0 after a hold not written (q and qb never cross), so no "
                     "delay_ratf2_held_q0_ps, delay_ratf2_held_ps, ratio_to_6t"]


def test_a_6t_write_that_did_not_take_leaves_both_ratios_out():
    lines, notes = write.figures(every_write([("write", 1)], "sram6t"))
    found = dict(lines)
    for name in ("delay_sram6t_q1_ps", "delay_sram6t_ps", "ratio_after_write_to_6t",
                 "ratio_to_6t"):
        assert name not in found
    assert found["delay_ratf2_ps"] == "50.00"
    assert found["unwritten"] == 0 and found["unwritten_sram6t"] == 1
    assert len(notes) == 1 and notes[0].startswith("sram6t q = 1 after a write not written")


def test_a_write_that_did_not_take_has_no_delay():
    writes = every_write([("write", 0)])
    with pytest.raises(common.BenchError, match="ratf2 q = 0 after a write did not take"):
        write.ratio_to_6t(writes, "write")


def test_a_missing_write_fails_the_figures():
    with pytest.raises(common.BenchError, match="missing q = \\[1\\]"):
        write.figures(every_write()[1:])


# Least WL level

def thresholds(limits, log=None):
    """A trial for bisect: each key writes from its own limit up."""
    def trial(pairs):
        if log is not None:
            log.append(list(pairs))
        return [level >= limits[key] for key, level in pairs]
    return trial


def test_bisection_finds_known_thresholds():
    limits = {"a": 1.2345, "b": 0.7771}
    log = []
    found = write.bisect(thresholds(limits, log), limits, 0.5, 2.0, 0.005)
    for key, limit in limits.items():
        assert found[key].unwritten < limit <= found[key].written
        assert found[key].written - found[key].unwritten <= 0.005
    # both keys side by side, one level each a step after both ends
    assert len(log) == 1 + 9
    assert [len(pairs) for pairs in log] == [4] + [2] * 9


@pytest.mark.parametrize("limit, bracket", [
    (2.0, None),
    (2.0 + 1e-6, write.Bracket(None, 2.0)),
    (0.5, write.Bracket(0.5, None)),
    (0.4, write.Bracket(0.5, None)),
    (3.0, write.Bracket(None, 2.0)),
])
def test_bisection_at_the_ends(limit, bracket):
    found = write.bisect(thresholds({"a": limit}), ["a"], 0.5, 2.0, 0.005)["a"]
    if bracket is None:
        assert 2.0 - 0.005 <= found.unwritten < 2.0 == found.written
    else:
        assert found == bracket


def test_bisection_just_above_the_bottom():
    found = write.bisect(thresholds({"a": 0.5 + 1e-6}), ["a"], 0.5, 2.0, 0.005)["a"]
    assert found.unwritten == 0.5 and found.written - found.unwritten <= 0.005


@pytest.mark.parametrize("result", [1, None, np.True_, "yes"])
def test_a_result_that_is_not_a_bool_fails(result):
    with pytest.raises(common.BenchError, match="is not a bool"):
        write.bisect(lambda pairs: [result] * len(pairs), ["a"], 0.5, 2.0, 0.005)


def test_a_short_trial_fails():
    with pytest.raises(common.BenchError, match="1 results for 2 levels"):
        write.bisect(lambda pairs: [True], ["a"], 0.5, 2.0, 0.005)


@pytest.mark.parametrize("bottom, top, resolution", [(2.0, 0.5, 0.005), (0.5, 2.0, 0.0),
                                                     (0.5, 0.504, 0.005)])
def test_a_bracket_that_cannot_be_bisected_fails(bottom, top, resolution):
    with pytest.raises(common.BenchError, match="no bisection"):
        write.bisect(thresholds({"a": 1.0}), ["a"], bottom, top, resolution)


@pytest.mark.parametrize("order", [1, -1])
def test_the_higher_value_sets_the_level(order):
    limits = dict([(("ratf2", 1), 1.5), (("ratf2", 0), 1.2), (("sram6t", 1), 1.1),
                   (("sram6t", 0), 1.15)][::order])
    found = write.bisect(thresholds(limits), list(limits), 0.9, 2.16, 0.005)
    levels = write.cell_levels(found, write.CELLS)
    assert levels["ratf2"] is found["ratf2", 1]
    assert levels["sram6t"] is found["sram6t", 0]
    assert 1.5 <= levels["ratf2"].written < 1.505
    assert 1.15 <= levels["sram6t"].written < 1.155


@pytest.mark.parametrize("order", [1, -1])
def test_a_value_unwritten_at_the_top_leaves_no_level(order):
    brackets = dict([(("ratf2", 1), write.Bracket(None, 2.16)),
                     (("ratf2", 0), write.Bracket(1.2, 1.197))][::order])
    assert write.cell_levels(brackets, ["ratf2"])["ratf2"].written is None


def test_level_lines():
    lines, notes = write.level_lines({"ratf2": write.Bracket(None, 2.16),
                                      "sram6t": write.Bracket(1.17563, 1.17070)})
    assert lines == [("wl_min_v_sram6t", "1.1756")]
    assert notes == ["ratf2 is not written even with WL at 2.160 V, so no wl_min_v"]
    lines, notes = write.level_lines({"ratf2": write.Bracket(0.9, None)})
    assert lines == [("wl_min_v", "0.9000")]
    assert notes == ["ratf2 is written with WL at the lowest level searched, so wl_min_v is "
                     "an upper bound"]


# The deck

def test_deck_starts_from_the_hold(tmp_path):
    settings = settings_at(tmp_path)
    text = write.render(settings, both_cells(settings), value=0, level=1.5)
    assert ".param wl_level=1.5\n" in text
    assert ".param value=0\n" in text
    assert ".nodeset v(xratf2.q)={vdd*value} v(xratf2.qb)={vdd*(1-value)}" in text
    assert ".nodeset v(xsram6t.q)={vdd*value} v(xsram6t.qb)={vdd*(1-value)}" in text
    assert ".ic" not in text
    for cell in write.CELLS:
        assert f"Xwl_{cell} wl_in wl_{cell} wl_supply 0 line_driver" in text
        assert f"Xbl_{cell} bl_in bl_{cell} vdd 0 line_driver" in text
        assert f"Xblb_{cell} blb_in blb_{cell} vdd 0 line_driver" in text
    assert "val=0.75 " in text
    default = write.render(settings, both_cells(settings))
    assert ".param wl_level=1.8\n" in default


# Calls for the sizing search

def test_no_write_takes_with_a_low_word_line(tmp_path):
    settings = settings_at(tmp_path)
    settings.netlists.append(RENDERED / "sram6t.spice")
    assert write.settled_writes(settings, list(write.CELLS), 0.9, workers=2) == {
        "ratf2": 4, "sram6t": 4}


def test_a_cell_that_is_never_written_is_counted(tmp_path, capsys):
    settings = settings_at(tmp_path)
    settings.netlists = [CASES / "write" / "ratf2_one_access.spice"]
    assert write.settled_writes(settings, ["ratf2"], VDD, workers=2) == {"ratf2": 4}
    assert write.lowest_levels(settings, ["ratf2"], workers=4) == {"ratf2": None}
    assert "ratf2 is not written even with WL at 2.160 V" in capsys.readouterr().err


def test_settled_writes_needs_a_cell(tmp_path):
    with pytest.raises(common.BenchError, match="no cell"):
        write.settled_writes(settings_at(tmp_path), [], VDD)


# Failures through the command line

def run_bench(tmp_path, *netlists, bench="write", corner=None):
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    options = [word for path in netlists for word in ("--netlist", str(path))]
    if corner:
        options += ["--corner", corner]
    return subprocess.run(
        [sys.executable, "-m", "lowrad", "bench", bench, "--kit", "sky130", "--workers", "4",
         "--workdir", str(tmp_path)] + options,
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("netlist, message", [
    (CASES / "strike" / "ratf2_truncated.spice", "no .ends"),
    (CASES / "strike" / "ratf2_garbled.spice", "cannot read line"),
    (CASES / "write" / "missing.spice", "netlist not found"),
])
def test_bad_netlist_fails(tmp_path, netlist, message):
    result = run_bench(tmp_path, netlist, RENDERED / "sram6t.spice")
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert message in result.stderr


def test_missing_cell_fails(tmp_path):
    result = run_bench(tmp_path, RENDERED / "ratf2.spice")
    assert result.returncode == 1
    assert "no .subckt sram6t" in result.stderr


# The sizing set before the search (1.02 um pull-ups, 0.42 um access) is not
# written at slow_hot once it has held its value. The bench must count that
# and carry on, and the deck it wrote must show the same in plain ngspice.

def earlier_ratf2(folder):
    path = folder / "ratf2_earlier.spice"
    path.write_text(netlist.render_cell("sky130", "ratf2", CASES / "sizing" / "ratf2_earlier.json"))
    return path


def test_settled_ratf2_is_counted_unwritten_at_slow_hot(tmp_path):
    result = run_bench(tmp_path, earlier_ratf2(tmp_path), RENDERED / "sram6t.spice",
                       corner="slow_hot")
    assert result.returncode == 0, result.stderr
    lines = dict(MEASURED.findall(result.stdout))
    assert int(lines["unwritten"]) > 0
    assert int(lines["unwritten_sram6t"]) == 0
    assert "delay_ratf2_held_ps" not in lines and "ratio_to_6t" not in lines
    assert float(lines["delay_sram6t_held_ps"]) > 0
    assert "ratf2 q = 0 after a hold not written" in result.stderr

    printed = measured(plain_ngspice(tmp_path, "write.sp"))
    assert not written_alone(printed, "ratf2", 1, 1.62)
    assert written_alone(printed, "sram6t", 1, 1.62)


# The level search is left out of a signoff mismatch sample

class MadeUpPool:
    count = 2

    def __init__(self, writes):
        self.writes = writes

    def __enter__(self):
        return self

    def __exit__(self, *error):
        return False

    def map(self, tasks, progress=True):
        return [[found for found in self.writes if found.value == task.value] for task in tasks]


@pytest.mark.parametrize("seed", ["3", ""])
def test_level_search_only_outside_a_mismatch_sample(tmp_path, monkeypatch, capsys, seed):
    searched = []

    def search(pool, vdd, cells, log=None):
        if seed:
            raise AssertionError("level search in a mismatch sample")
        searched.append(list(cells))
        return {(cell, value): write.Bracket(1.2, 1.19) for cell in cells for value in (1, 0)}

    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setattr(write, "search", search)
    monkeypatch.setattr(write, "pool_for",
                        lambda settings, text, workers, tasks: MadeUpPool(every_write()))
    settings = settings_at(tmp_path)
    settings.netlists.append(RENDERED / "sram6t.spice")
    names = [name for name, _ in write.run(settings, workers=2)]

    assert "unwritten" in names and "ratio_to_6t" in names
    if seed:
        assert not [name for name in names if name.startswith("wl_min_v")]
        assert "mismatch sample, so no WL level search" in capsys.readouterr().err
        assert not (tmp_path / "write_levels.csv").exists()
    else:
        assert searched == [list(write.CELLS)]
        assert {"wl_min_v", "wl_min_v_sram6t"} <= set(names)
