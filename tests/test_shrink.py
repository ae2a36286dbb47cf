import sys

import pytest

from lowrad import kits, netlist, shrink

GOOD = "# retention at fast_hot\nupsets = 0\ndrift_max_mv = 2.31\nruns = 12\n"


def test_bench_figures_are_read():
    assert shrink.read_bench(0, GOOD, "") == (0, 2.31)
    assert shrink.read_bench(0, GOOD.replace("upsets = 0", "upsets = 3"), "") == (3, 2.31)


@pytest.mark.parametrize("stdout,message", [
    ("", "no upsets line"),
    ("upsets: 0\ndrift_max_mv = 2.3\n", "no upsets line"),
    ("upsets = many\ndrift_max_mv = 2.3\n", "not a count"),
    ("upsets = -1\ndrift_max_mv = 2.3\n", "not a count"),
    ("upsets = 0.5\ndrift_max_mv = 2.3\n", "not a count"),
    ("upsets = 0\n", "no drift_max_mv line"),
    ("upsets = 0\ndrift_max_mv = nan\n", "not a number"),
    ("upsets = 0\ndrift_max_mv = 2.3 mV\n", "not a number"),
    ("upsets = 0\nupsets = 2\ndrift_max_mv = 2.3\n", "printed upsets twice"),
    ("upsets = 0\ndrift_max_mv = 2.3\x00\x07\xff", "not a number"),
])
def test_garbled_bench_output_fails(stdout, message):
    with pytest.raises(shrink.ShrinkError, match=message):
        shrink.read_bench(0, stdout, "")


def test_failed_bench_fails_whatever_it_printed():
    with pytest.raises(shrink.ShrinkError, match="exited with 1"):
        shrink.read_bench(1, GOOD, "ngspice: timestep too small")


def test_bench_command_gets_the_point(tmp_path):
    # a stand-in bench that checks its arguments and echoes the corner as its drift
    code = ("import sys; a = sys.argv[1:]; assert a[a.index('--temp') + 1] == '100'; "
            "assert a[a.index('--workers') + 1] == '4'; "
            "print('upsets = 0'); print('drift_max_mv =', len(a[a.index('--corner') + 1]))")
    command = [sys.executable, "-c", code]
    assert shrink.bench(command, kits.SKY130, "fast_hot", tmp_path / "x.spice", tmp_path, 4) == (0, 8.0)
    with pytest.raises(shrink.ShrinkError, match="exited with 3"):
        shrink.bench([sys.executable, "-c", "import sys; print('upsets = 0'); sys.exit(3)"],
                     kits.SKY130, "tt", tmp_path / "x.spice", tmp_path, 4)


def test_width_ladder():
    assert shrink.widths(1.02, kits.SKY130) == [1.02, 0.84, 0.64, 0.42]
    assert shrink.widths(0.42, kits.SKY130) == [0.42]
    assert shrink.widths(0.5, kits.SKY130) == [0.5, 0.42]


def test_sweep_points_of_the_earlier_sizing():
    points = shrink.sweep_points(netlist.ROOT / "tests" / "cases" / "sizing" / "ratf2_earlier.json",
                                 kits.SKY130, shrink.SWITCHES)
    found = [(device.name, width) for device, width, length in points]
    assert found == [("sna", 0.42), ("snb", 0.42), ("spa", 1.02), ("spa", 0.84), ("spa", 0.64),
                     ("spa", 0.42), ("spb", 1.02), ("spb", 0.84), ("spb", 0.64), ("spb", 0.42)]


EXTRACTED = """* ratf2, extracted by Magic
.subckt ratf2 bl blb wl rl rlb vdd vss
X0 vdd xpa q vdd sky130_fd_pr__pfet_01v8 ad=0.1428 pd=1.3 as=0.1443 ps=1.35 w=1.02 l=0.15
X1 q rlb xpb vdd sky130_fd_pr__pfet_01v8 ad=0.1443 pd=1.35 as=0.1113 ps=1.37 w=0.42 l=0.15
X2 xpa rlb qb vdd sky130_fd_pr__pfet_01v8 ad=0.1696 pd=1.81 as=0.1531 ps=1.35 w=0.64 l=0.15
X9 xna rl qb vss sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1218 ps=1.42 w=0.42 l=0.15
.ends ratf2
"""


def test_extracted_width(tmp_path):
    cell = netlist.read_cell(netlist.ROOT / "cells" / "ratf2.spice")
    path = tmp_path / "ratf2.spice"
    path.write_text(EXTRACTED)
    assert shrink.extracted_width(path, cell.device("spa"), kits.SKY130) == 0.64
    assert shrink.extracted_width(path, cell.device("spb"), kits.SKY130) == 0.42
    assert shrink.extracted_width(path, cell.device("sna"), kits.SKY130) == 0.42
    with pytest.raises(shrink.ShrinkError, match="0 transistors"):
        shrink.extracted_width(path, cell.device("snb"), kits.SKY130)
    path.write_text(EXTRACTED.replace("X9 ", "X8 xpa rlb qb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15\nX9 "))
    with pytest.raises(shrink.ShrinkError, match="2 transistors"):
        shrink.extracted_width(path, cell.device("spa"), kits.SKY130)
