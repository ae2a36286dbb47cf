import os
import re
import subprocess
import sys

import numpy as np
import pytest

from lowrad.benches import common, write

from test_engine import settings_at

ROOT = common.ROOT
RENDERED = ROOT / "cells" / "sky130"
CASES = ROOT / "tests" / "cases"
VDD = 1.8
FINE_STEP = 0.5e-12
MEASURED = re.compile(r"^(delay_\w+)\s*=\s*(\S+)", re.MULTILINE)


def plain_ngspice(folder, deck):
    return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)


def measured(process):
    stdout, stderr = process.communicate(timeout=600)
    assert process.returncode == 0, stderr[-2000:]
    return {name: float(value) for name, value in MEASURED.findall(stdout)}


# The bench at tt, and two plain ngspice runs of its deck

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    settings = settings_at(tmp_path_factory.mktemp("write"))
    settings.netlists.append(RENDERED / "sram6t.spice")
    subckts = {cell: write.read_cell(settings, cell) for cell in write.CELLS}

    # q = 1 at a tenth of the step, beside the bench
    (settings.workdir / "fine.sp").write_text(
        write.render(settings, subckts, value=1, step=FINE_STEP))
    fine = plain_ngspice(settings.workdir, "fine.sp")
    try:
        lines = write.run(settings, workers=2)
    except BaseException:
        fine.kill()
        fine.wait()
        raise

    # the deck as written runs q = 1 at the bench's step
    written = plain_ngspice(settings.workdir, "write.sp")
    figures = {name: float(value) for name, value in lines}
    return figures, measured(fine), measured(written)


def test_figures_at_tt(bench):
    figures, _, _ = bench
    for tag in ("", "_held"):
        for cell in write.CELLS:
            each = [figures[f"delay_{cell}{tag}_q{value}_ps"] for value in (1, 0)]
            assert figures[f"delay_{cell}{tag}_ps"] == max(each)
    assert 10 < figures["delay_sram6t_ps"] < 200
    assert figures["delay_ratf2_ps"] > figures["delay_sram6t_ps"]
    assert figures["ratio_after_write_to_6t"] == pytest.approx(
        figures["delay_ratf2_ps"] / figures["delay_sram6t_ps"], abs=1e-3)
    slowest = {cell: max(figures[f"delay_{cell}_ps"], figures[f"delay_{cell}_held_ps"])
               for cell in write.CELLS}
    assert figures["ratio_to_6t"] == pytest.approx(slowest["ratf2"] / slowest["sram6t"],
                                                   rel=1e-3)


def test_opposite_edge_at_a_finer_step(bench):
    # the bench's q = 0 write against plain ngspice writing q = 1, and the
    # other way round for the first write, which follows the operating point
    figures, fine, _ = bench
    for cell in write.CELLS:
        assert fine[f"delay_{cell}"] * 1e12 == pytest.approx(
            figures[f"delay_{cell}_q0_ps"], rel=0.1)
        assert fine[f"delay_{cell}_held"] * 1e12 == pytest.approx(
            figures[f"delay_{cell}_held_q1_ps"], rel=0.1)


def test_measure_agrees_with_interpolation(bench):
    figures, _, written = bench
    for cell in write.CELLS:
        assert written[f"delay_{cell}"] * 1e12 == pytest.approx(
            figures[f"delay_{cell}_q1_ps"], abs=0.5)
        assert written[f"delay_{cell}_held"] * 1e12 == pytest.approx(
            figures[f"delay_{cell}_held_q0_ps"], abs=0.5)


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
    lines = dict(write.figures(writes))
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


def waveforms(value, flips=(7e-9, 30.3e-9)):
    """WL as the deck drives it, and q crossing qb at each flip (None: no flip)."""
    time = np.arange(0, write.STOP + STEP / 2, STEP)
    wl = 0.0
    for rise in (write.FIRST_WRITE + 0.1e-9, write.SECOND_WRITE + 0.1e-9):
        fall = rise + write.PULSE
        wl = wl + np.interp(time, [rise, rise + EDGE, fall, fall + EDGE], [0, VDD, VDD, 0])
    corners, levels, level = [0.0], [value], value
    for flip in flips:
        if flip is not None:
            corners += [flip - 50e-12, flip + 50e-12]
            levels += [level, 1 - level]
            level = 1 - level
    q = VDD * np.interp(time, corners, levels)
    return time, wl, q, VDD - q


@pytest.mark.parametrize("value", [1, 0])
def test_delays_of_made_up_writes(value):
    held, later = write.judge("ratf2", value, VDD, *waveforms(value))
    assert (held.value, held.after, later.value, later.after) == (1 - value, "hold", value, "write")
    assert held.delay == pytest.approx(7e-9 - 5.11e-9, abs=0.1e-12)
    assert later.delay == pytest.approx(30.3e-9 - 30.11e-9, abs=0.1e-12)


@pytest.mark.parametrize("value, flips, message", [
    (1, (7e-9, None), "q = 1 not written: q and qb never cross"),
    (0, (None, None), "q = 1 not written: q and qb never cross"),
    (1, (7e-9, 30.05e-9), "crossed before WL"),
    (1, (7e-9, 30.3e-9, 35e-9), "q = 1 not held after its write at 30 ns"),
    (1, (2e-9, 7e-9, 30.3e-9), "q = 1 not set by the operating point"),
])
def test_failed_writes_raise(value, flips, message):
    with pytest.raises(common.BenchError, match=message):
        write.judge("ratf2", value, VDD, *waveforms(value, flips))


def test_crossing_is_searched_inside_its_window():
    time = np.linspace(0, 10, 11)
    trace = time - 5.5
    assert write.rising_through(time, trace, 0.0, 1.0) == pytest.approx(5.5)
    assert write.rising_through(time, trace, 0.0, 1.0, 5.0) is None
    assert write.rising_through(time, trace, 0.0, 6.0) is None
    assert write.rising_through(time, -trace, 0.0, 0.0) is None


# Failures through the command line

def run_bench(tmp_path, *netlists, bench="write"):
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    options = [word for path in netlists for word in ("--netlist", str(path))]
    return subprocess.run(
        [sys.executable, "-m", "lowrad", "bench", bench, "--kit", "sky130", "--workers", "2",
         "--workdir", str(tmp_path)] + options,
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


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


def test_a_cell_that_is_never_written_fails(tmp_path):
    result = run_bench(tmp_path, CASES / "write" / "ratf2_one_access.spice",
                       RENDERED / "sram6t.spice")
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert re.search(r"ratf2: q = [01] not written: q and qb never cross", result.stderr), \
        result.stderr


# Listed miss (signoff/pending, misses:write_after_hold): at slow_hot the
# 1.02 um pull-ups hold a settled ratf2 against the 0.42 um access devices

@pytest.mark.xfail(strict=True, reason="misses:write_after_hold: ratf2 is not written at "
                   "slow_hot once it has held its value")
def test_ratf2_is_written_at_slow_hot_after_a_hold(tmp_path):
    settings = settings_at(tmp_path, "slow_hot")
    settings.netlists.append(RENDERED / "sram6t.spice")
    lines = dict(write.run(settings, workers=2))
    assert float(lines["delay_ratf2_held_ps"]) < 1000
