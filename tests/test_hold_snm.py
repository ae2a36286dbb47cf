import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lowrad import kits
from lowrad.benches import hold_snm

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "sky130" / "ratf2.spice"
CASES = ROOT / "tests" / "cases" / "hold_snm"
RIVALS = ROOT / "tests" / "cases" / "rivals"
KIT_CELLS = ROOT / "cells" / "sky130"
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)$")
NAMES = {"snm_dc_q0_v", "snm_dc_q1_v", "snm_tran_q0_v", "snm_tran_q1_v", "snm_per_vdd"}


def run_bench(tmp_path, netlist, cell=None):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* sky130 tt models for the hold_snm test"]
                                + kits.get("sky130").model_lines("tt")) + "\n")
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    chosen = ["--cell", cell] if cell else []
    return subprocess.run(
        [sys.executable, "-m", "lowrad", "bench", "hold-snm", "--netlist", str(netlist),
         "--header", str(header), "--vdd", "1.8", "--temp", "25",
         "--workdir", str(tmp_path / "run"), *chosen],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def test_schematic_netlist_at_tt(tmp_path):
    result = run_bench(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == NAMES
    for name in ("snm_dc_q0_v", "snm_dc_q1_v", "snm_tran_q0_v", "snm_tran_q1_v"):
        assert 0.3 < found[name] < 0.85, name
    least = min(value for name, value in found.items() if name.endswith("_v"))
    assert found["snm_per_vdd"] == pytest.approx(least / 1.8, abs=2e-4)
    assert 0.2 < found["snm_per_vdd"] < 0.45


# Rivals, on schematic netlists with made-up junctions

@pytest.mark.parametrize("cell", ["ratf1", "dice"])
def test_rival_at_tt(tmp_path, cell):
    result = run_bench(tmp_path, KIT_CELLS / f"{cell}.spice", cell)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == NAMES
    for name in NAMES - {"snm_per_vdd"}:
        assert 0.3 < found[name] < 0.85, name
    assert 0.2 < found["snm_per_vdd"] < 0.45
    deck = (tmp_path / "run" / "hold_snm.sp").read_text()
    assert f"hold_snm testbench of {cell}" in deck
    assert ("Vrl " in deck) is (cell == "ratf1")
    if cell == "dice":
        assert "responding nodes at most" in result.stderr


def test_unknown_cell_fails(tmp_path):
    result = run_bench(tmp_path, KIT_CELLS / "dice.spice", "nokit")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "invalid choice: 'nokit'" in result.stderr


def test_rival_without_a_data_node_fails(tmp_path):
    result = run_bench(tmp_path, RIVALS / "dice_no_x2.spice", "dice")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "no net x2 inside subcircuit dice" in result.stderr


def test_truncated_netlist_fails(tmp_path):
    result = run_bench(tmp_path, CASES / "ratf2_truncated.spice")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "no .ends" in result.stderr


# Parsing of the cell subcircuit, without ngspice

def garbled(tmp_path, old, new):
    path = tmp_path / "ratf2.spice"
    text = NETLIST.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_subcircuit_gets_probe_ports():
    text, ports, gates = hold_snm.probe_subckt(NETLIST)
    assert text.splitlines()[0] == ".subckt ratf2_hold_snm bl blb wl rl rlb vdd vss q qb"
    assert text.splitlines()[-1] == ".ends ratf2_hold_snm"
    assert ports == ["bl", "blb", "wl", "rl", "rlb", "vdd", "vss", "q", "qb"]
    assert gates == ["xna", "xnb", "xpa", "xpb"]


def test_dice_gets_its_four_nodes_as_ports():
    text, ports, gates = hold_snm.probe_subckt(KIT_CELLS / "dice.spice", "dice")
    assert text.splitlines()[0] == ".subckt dice_hold_snm bl blb wl vdd vss x0 x2 x1 x3"
    assert gates == []


def test_dice_deck_forces_both_nodes_of_a_side(tmp_path):
    settings = hold_snm.Settings(KIT_CELLS / "dice.spice", tmp_path / "header.spice", 1.8, 25.0,
                                 tmp_path, cell="dice")
    deck = hold_snm.deck(settings, *hold_snm.probe_subckt(settings.netlist, "dice"))
    for node, side in (("x0", "q"), ("x2", "q"), ("x1", "qb"), ("x3", "qb")):
        assert f"Sforce_{node} force_{side} {node} close_{side} 0 force_switch" in deck
    assert "Xcell bl blb wl vdd 0 x0 x2 x1 x3 dice_hold_snm" in deck
    assert "rl" not in deck.split()


def test_continued_header_and_other_port_order(tmp_path):
    path = tmp_path / "ratf2.spice"
    path.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n"
                    ".subckt RATF2 vdd vss bl blb\n+ wl rl rlb\n"
                    "X1 q qb vdd vss inv\nX2 qb q vdd vss inv\n.ends\n")
    text, ports, gates = hold_snm.probe_subckt(path)
    assert ports == ["vdd", "vss", "bl", "blb", "wl", "rl", "rlb", "q", "qb"]
    assert "R1" not in text
    assert gates == []


@pytest.mark.parametrize("old, new, message", [
    (".subckt ratf2", ".subckt ratf3", "no .subckt ratf2"),
    (".ends ratf2", "", "no .ends"),
    (" rlb vdd vss\n", " vdd vss\n", "lacks port rlb"),
    (" vss\n", " vss extra\n", "unknown port extra"),
])
def test_garbled_subcircuit_fails(tmp_path, old, new, message):
    with pytest.raises(hold_snm.BenchError, match=message):
        hold_snm.probe_subckt(garbled(tmp_path, old, new))


def test_missing_storage_net_fails(tmp_path):
    text = NETLIST.read_text()
    path = tmp_path / "ratf2.spice"
    path.write_text(re.sub(r"(?m)(?<= )qb(?= )", "qbar", text))
    with pytest.raises(hold_snm.BenchError, match="no net qb"):
        hold_snm.probe_subckt(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(hold_snm.BenchError, match="not found"):
        hold_snm.probe_subckt(tmp_path / "ratf2.spice")


# Stimulus

def test_forcing_sources_start_at_the_written_level():
    for node in ("q", "qb"):
        source, control = hold_snm.force_points(1.8, node)
        for index, (value, forced) in enumerate(hold_snm.EXPERIMENTS, 1):
            if forced != node:
                continue
            start = index * hold_snm.PERIOD
            written = 1.8 * (value if node == "q" else 1 - value)
            times = [time for time, _ in source]
            level = source[times.index(start + hold_snm.RAMP_START)][1]
            assert level == pytest.approx(written)
    assert hold_snm.RAMP_END < hold_snm.RELEASE < hold_snm.RL_HIGH
    assert hold_snm.DATA_OFF < hold_snm.CONNECT < hold_snm.RAMP_START
