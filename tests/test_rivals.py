import re
import subprocess
import sys

import numpy as np
import pytest

from lowrad import netlist, strike
from lowrad.benches import common, double_node, qcrit_rl_high, strikes, write

from test_engine import KIT, settings_at

ROOT = common.ROOT
RIVALS = ROOT / "tests" / "cases" / "rivals"
KIT_CELLS = ROOT / "cells" / "sky130"


def rival_settings(tmp_path, *cells):
    settings = settings_at(tmp_path)
    settings.netlists = [KIT_CELLS / f"{cell}.spice" for cell in cells]
    return settings


# Judging cells with two nodes on each side

@pytest.mark.parametrize("true, complement, value, lost", [
    ([1.8, 1.63], [0.0, 0.17], 1, False),      # every node just inside 10 % of 1.8 V
    ([1.8, 1.61], [0.0, 0.0], 1, True),        # the second stored node just outside
    ([1.61, 1.8], [0.0, 0.0], 1, True),        # the same, first
    ([1.8, 1.8], [0.19, 0.0], 1, True),
    ([1.8, 1.8], [0.0, 0.19], 1, True),
    ([0.0, 0.17], [1.63, 1.8], 0, False),
    ([0.0, 0.19], [1.8, 1.8], 0, True),
    ([0.19, 0.0], [1.8, 1.8], 0, True),
    ([1.8, 0.0], [0.0, 1.8], 1, True),         # the sides overlap
])
def test_upset_judgement_over_every_node(true, complement, value, lost):
    assert strikes.lost(true, complement, value, 1.8) is lost


def test_upset_judgement_without_nodes_fails():
    with pytest.raises(ValueError, match="no data node"):
        strikes.lost([], [0.0], 1, 1.8)


@pytest.mark.parametrize("true, complement, value, least", [
    ([[1.8, 1.0], [1.2, 1.7]], [[0.0, 0.3], [0.1, 0.0]], 1, [1.1, 0.7]),
    ([[1.2, 1.7], [1.8, 1.0]], [[0.1, 0.0], [0.0, 0.3]], 1, [1.1, 0.7]),
    ([[0.2, 0.0], [0.0, 0.5]], [[1.8, 1.1], [1.6, 1.8]], 0, [1.4, 0.6]),
    ([[0.0, 0.5], [0.2, 0.0]], [[1.6, 1.8], [1.8, 1.1]], 0, [1.4, 0.6]),
])
def test_sides_apart_take_the_nearest_pair(true, complement, value, least):
    assert strikes.apart(np.array(true), np.array(complement), value) == pytest.approx(least)


# Data nodes from the access devices

def test_data_nodes_of_each_cell():
    assert netlist.cell_named("ratf1").data_nodes() == (["q"], ["qb"])
    assert netlist.cell_named("dice").data_nodes() == (["x0", "x2"], ["x1", "x3"])
    assert not netlist.cell_named("dice").refreshed
    assert netlist.cell_named("ratf1").refreshed


def test_cell_without_access_to_blb_fails():
    with pytest.raises(netlist.NetlistError, match="no access device from wl to blb"):
        netlist.read_cell(RIVALS / "no_blb_access.spice").data_nodes()


def test_unknown_cell_fails():
    with pytest.raises(netlist.NetlistError, match="no cell 'nokit'"):
        netlist.cell_named("nokit")


@pytest.mark.parametrize("bench", ["strike-rl-low", "strike-margin", "qcrit-rl-high",
                                   "double-node", "retention", "write"])
def test_unknown_cell_option_fails(bench):
    result = subprocess.run([sys.executable, "-m", "lowrad", "bench", bench, "--cell", "nokit"],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert result.returncode == 2
    assert "invalid choice: 'nokit'" in result.stderr


# A rival netlist that lost a storage node

def test_rival_without_a_storage_node_fails(tmp_path):
    text = (KIT_CELLS / "dice.spice").read_text()
    renamed = re.sub(r"\bx3\b", "x3_lost", text)
    assert renamed != text
    path = tmp_path / "dice.spice"
    path.write_text(renamed)
    with pytest.raises(strike.StrikeError, match=r"missing \['x3'\]"):
        strike.wrapper(path, "dice", KIT)


def test_retention_of_a_cell_without_refresh_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lowrad", "bench", "retention", "--cell", "dice",
                             "--workdir", str(tmp_path), "--workers", "1"],
                            capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert result.returncode == 1
    assert "dice has no refresh lines" in result.stderr


# Strike decks of the rivals

def test_dice_runs_without_refresh_ports(tmp_path):
    settings = rival_settings(tmp_path, "dice")
    with strikes.Bench(settings, ["dice"], "strike_rl_low", "strike_rl_low", workers=1,
                       charge=50.0) as bench:
        cases = strikes.rl_low_cases(bench.sites, refreshed=bench.wrappers["dice"].refreshed)
        deck = (tmp_path / "strike_rl_low.sp").read_text()
    assert "Xdice bl blb wl vdd 0 dice_strike" in deck
    assert ".nodeset v(xdice.x0)={vdd*(1-value)} v(xdice.x2)={vdd*(1-value)} " \
           "v(xdice.x1)={vdd*value} v(xdice.x3)={vdd*value}" in deck
    # 4 nodes with both diffusions, 2 values, 2 bit-line levels, struck after the write
    assert len(cases) == 4 * 2 * 2 * 2
    assert {case.strike for case in cases} == {"high"}


def test_ratf1_keeps_every_rl_low_timing(tmp_path):
    settings = rival_settings(tmp_path, "ratf1")
    with strikes.Bench(settings, ["ratf1"], "strike_rl_low", "strike_rl_low", workers=1,
                       charge=50.0) as bench:
        sites = sorted(str(site) for site in bench.sites)
        cases = strikes.rl_low_cases(bench.sites, refreshed=bench.wrappers["ratf1"].refreshed)
    assert sites == ["q n+", "q p+", "qb n+", "qb p+", "xnb n+", "xpb p+"]
    assert len(cases) == 6 * 2 * 4 * 2


def test_short_double_node_cases():
    sites = [strike.Site("dice", f"x{index}", kind) for index in range(4) for kind in ("n+", "p+")]
    full = strikes.double_cases(sites, refreshed=False)
    short = strikes.double_cases(sites, refreshed=False, shares=double_node.SHORT_SHARES)
    # pairs on two different nodes, 2 values, 2 bit-line levels
    assert len(short) == 24 * 2 * 2
    assert len(full) == 3 * len(short)


@pytest.fixture(scope="module")
def dice_qcrit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dice_qcrit")
    result = subprocess.run(
        [sys.executable, "-m", "lowrad", "bench", "qcrit-rl-high", "--cell", "dice",
         "--netlist", str(KIT_CELLS / "dice.spice"), "--netlist", str(KIT_CELLS / "sram6t.spice"),
         "--workdir", str(folder), "--workers", "2"],
        capture_output=True, text=True, cwd=ROOT, timeout=600)
    return result, folder


def test_dice_qcrit_over_every_node_and_value(dice_qcrit):
    result, folder = dice_qcrit
    assert result.returncode == 0, result.stderr[-2000:]
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert float(found["qcrit_dice_fc"]) == pytest.approx(200.0)
    for timing in qcrit_rl_high.TIMINGS:
        assert f"dice {timing}: 200.00 fC, nothing upsets at 200 fC" in result.stderr
    rows = (folder / "qcrit_rl_high.csv").read_text().splitlines()
    searched = {tuple(row.split(",")[1:4]) for row in rows[1:] if row.startswith("dice,")}
    assert len(searched) == 4 * 2 * 2, searched
    assert float(found["ratio_to_6t"]) == pytest.approx(200.0 / float(found["qcrit_sram6t_fc"]),
                                                        rel=1e-3)


def test_dice_qcrit_against_a_plain_ngspice_sweep(dice_qcrit):
    # The deck as written strikes x0 n+ on a stored 1; plain ngspice swept
    # at 100 and 400 fC, either side of the top, must leave every node on its
    # rail, as the bench says.
    _, folder = dice_qcrit
    deck = (folder / "qcrit_rl_high.sp").read_text()
    assert "q_dice_x0_n=200" in deck
    parameter = "q_dice_x0_n"
    control = re.search(r"\.control\n(.*?)\.endc", deck, re.DOTALL)
    analysis = next(line for line in control.group(1).splitlines() if line.startswith("tran "))
    sweep = "\n".join(
        [f"alterparam {parameter}={charge}\nreset\n{{analysis}}\n"
         + "\n".join(f"meas tran {node}_at_{charge} find v(xdice.{node}) at=199.8n"
                     for node in ("x0", "x1", "x2", "x3"))
         for charge in (100, 400)]).replace("{analysis}", analysis)
    deck = deck.replace(control.group(0), f".control\nset num_threads=1\nsave all\n{sweep}\n.endc")
    (folder / "sweep.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    found = {name: float(value) for name, value in
             re.findall(r"^(x\d_at_\d+)\s*=\s*(\S+)", result.stdout, re.MULTILINE)}
    assert len(found) == 4 * 2, result.stdout[-2000:]
    for charge in (100, 400):
        levels = [found[f"{node}_at_{charge}"] for node in ("x0", "x2")], \
                 [found[f"{node}_at_{charge}"] for node in ("x1", "x3")]
        assert not strikes.lost(*levels, 1, 1.8), (charge, levels)


# Writes of the rivals

@pytest.mark.parametrize("cell", ["ratf1", "dice"])
def test_rival_writes_from_its_settled_hold(cell, tmp_path):
    settings = rival_settings(tmp_path, cell, "sram6t")
    lines = dict(write.run(settings, workers=2, levels=False, cell=cell))
    assert lines["unwritten"] == 0
    assert lines["unwritten_sram6t"] == 0
    assert 1.0 < float(lines["ratio_to_6t"]) < 5.0
    assert f"delay_{cell}_ps" in lines
    deck = (tmp_path / "write.sp").read_text()
    for node in write.data_nodes(cell)[0]:
        assert f"v(x{cell}.{node})={{vdd*value}}" in deck


def test_reference_is_not_a_cell_under_test(tmp_path):
    with pytest.raises(common.BenchError, match="reference"):
        write.run(rival_settings(tmp_path, "sram6t"), workers=1, cell="sram6t")


# The rebuilt comparison: picks, limits and inputs

from lowrad import rivals  # noqa: E402


@pytest.mark.parametrize("values, higher, worst", [
    ({"tt": 1.0, "slow_hot": 2.0}, True, "slow_hot"),
    ({"slow_hot": 2.0, "tt": 1.0}, True, "slow_hot"),
    ({"tt": 1.0, "slow_hot": 2.0}, False, "tt"),
    ({"slow_hot": 2.0, "tt": 1.0}, False, "tt"),
])
def test_worst_corner_in_both_orders(values, higher, worst):
    assert rivals.worst_corner(values, higher) == worst


@pytest.mark.parametrize("ours, paper, off", [
    (1.199, 1.0, False), (1.201, 1.0, True), (0.801, 1.0, False), (0.799, 1.0, True),
])
def test_difference_just_either_side_of_20_percent(ours, paper, off):
    assert rivals.differs(ours, paper) is off


@pytest.mark.parametrize("rows", [
    [{"node": "q", "charge_fc": 30.0}, {"node": "q", "charge_fc": 20.0}],
    [{"node": "q", "charge_fc": 20.0}, {"node": "q", "charge_fc": 30.0}],
])
def test_least_per_node_in_both_orders(rows):
    assert rivals.least_per_node(rows)["q"]["charge_fc"] == 20.0


def test_power_weights_the_refresh_duty():
    lines = {"leakage_ratf1_rl_high_nw": "10", "leakage_ratf1_rl_low_nw": "1"}
    assert rivals.power_nw(lines, "ratf1", "here") == pytest.approx(0.2 * 10 + 0.8 * 1)


def sign_off_folder(tmp_path, log_text="delay_ratf2_ps = 20\n"):
    for bench in ("write", "read", "write_ratf1", "read_ratf1", "write_dice", "read_dice"):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log_text)
    return tmp_path


def test_missing_sign_off_output_fails(tmp_path):
    with pytest.raises(rivals.RivalsError, match="no sign-off output of write at tt"):
        rivals.bench_lines(tmp_path, "write", "tt")


def test_garbled_sign_off_output_fails(tmp_path):
    folder = sign_off_folder(tmp_path, "write: 2 transients\nnot a figure\n")
    with pytest.raises(rivals.RivalsError, match="no figures"):
        rivals.bench_lines(folder, "write", "tt")
    lines = {"delay_ratf2_ps": "n/a"}
    with pytest.raises(rivals.RivalsError, match="not a number"):
        rivals.number(lines, "delay_ratf2_ps", "here")
    with pytest.raises(rivals.RivalsError, match="no figure delay_dice_ps"):
        rivals.number(lines, "delay_dice_ps", "here")


def test_missing_report_fails(tmp_path):
    with pytest.raises(rivals.RivalsError, match="no sign-off report"):
        rivals.table_one(sign_off_folder(tmp_path), ["tt"])


def test_hold_power_of_the_6t_from_its_operating_point(tmp_path):
    settings = rival_settings(tmp_path, "sram6t")
    power = rivals.hold_power_op(settings, "sram6t")
    # picoamperes of subthreshold leakage at tt, 25 C
    assert 1e-3 < power < 1.0


@pytest.mark.parametrize("first, second", [(12.0, 10.0), (10.0, 12.0)])
def test_least_on_the_curve_in_both_orders(first, second):
    points = [{"share": "4:1", "bound": "bisected", "total_fc": first},
              {"share": "2:1", "bound": "bisected", "total_fc": second},
              {"share": "0:1", "bound": "above", "total_fc": 1.0}]
    simulated = {"ratf1/tt": {"double_node": {"points": points}}}
    share = "4:1" if first < second else "2:1"
    assert rivals.curve_least(simulated, "ratf1", "tt") == f"10.00 at {share}"


@pytest.mark.parametrize("text", ["", "{not json", '{"generated": "by someone else"}'])
def test_garbled_record_fails(tmp_path, monkeypatch, text):
    record = tmp_path / "rivals.json"
    record.write_text(text)
    monkeypatch.setattr(rivals, "RECORD", record)
    monkeypatch.setattr(rivals, "TABLES", tmp_path / "tables.rst")
    assert rivals.main(["--from-record"]) == 1
    assert not (tmp_path / "tables.rst").exists()
