import dataclasses
import sys

import pytest

from lowrad import kits, netlist, shrink

NOKIT = dataclasses.replace(kits.SG13G2, name="nokit")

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


def test_width_ladder_sg13g2():
    assert shrink.widths(0.32, kits.SG13G2) == [0.32, 0.25, 0.2, 0.15]
    assert shrink.widths(0.3, kits.SG13G2) == [0.3, 0.25, 0.2, 0.15]
    assert shrink.widths(0.155, kits.SG13G2) == [0.155, 0.15]
    assert shrink.widths(0.15, kits.SG13G2) == [0.15]


def test_kit_without_a_ladder_fails():
    with pytest.raises(shrink.ShrinkError, match="no width ladder for kit nokit"):
        shrink.widths(0.3, NOKIT)
    with pytest.raises(shrink.ShrinkError, match="no length ladder for kit nokit"):
        shrink.lengths(0.3, NOKIT)


def test_width_sweep_points_of_the_committed_sg13g2_sizing():
    points = shrink.sweep_points(netlist.ROOT / "sizing" / "sg13g2" / "ratf2.json",
                                 kits.SG13G2, shrink.SWITCHES)
    found = [(device.name, width, length) for device, width, length in points]
    assert found == [(name, width, 0.155) for name in ("sna", "snb") for width in (0.3, 0.25, 0.2, 0.15)] \
        + [(name, width, 0.155) for name in ("spa", "spb") for width in (0.32, 0.25, 0.2, 0.15)]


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


def test_length_ladder():
    assert shrink.lengths(0.21, kits.SKY130) == [0.21, 0.5, 1.0, 2.0, 3.0, 4.0, 8.0, 13.0]
    assert shrink.lengths(0.15, kits.SKY130) == [0.15, 0.5, 1.0, 2.0, 3.0, 4.0, 8.0, 13.0]
    assert shrink.lengths(1.0, kits.SKY130) == [1.0, 2.0, 3.0, 4.0, 8.0, 13.0]
    assert shrink.lengths(13.0, kits.SKY130) == [13.0]


def test_length_ladder_sg13g2():
    assert shrink.lengths(0.18, kits.SG13G2) == [0.18, 0.5, 1.0, 2.0, 3.0, 4.0, 8.0, 13.0, 18.0]
    assert shrink.lengths(0.13, kits.SG13G2)[:2] == [0.13, 0.5]
    assert shrink.lengths(13.0, kits.SG13G2) == [13.0, 18.0]
    assert shrink.lengths(18.0, kits.SG13G2) == [18.0]


@pytest.mark.parametrize("kit,committed,message", [
    (kits.SKY130, 0.145, "below the 0.15 um minimum"),
    (kits.SKY130, 13.005, r"past the top of the length ladder \(13 um\)"),
    (kits.SG13G2, 0.125, "below the 0.13 um minimum"),
    (kits.SG13G2, 18.005, r"past the top of the length ladder \(18 um\)"),
])
def test_length_past_either_end_of_the_ladder_fails(kit, committed, message):
    with pytest.raises(shrink.ShrinkError, match=message):
        shrink.lengths(committed, kit)


def test_length_sweep_points_of_the_committed_sizing():
    points = shrink.sweep_points(netlist.ROOT / "sizing" / "sky130" / "ratf2.json",
                                 kits.SKY130, ["spb"], "l")
    assert {device.name for device, width, length in points} == {"spb"}
    assert {width for device, width, length in points} == {0.54}
    assert [length for device, width, length in points] == [0.21, 0.5, 1.0, 2.0, 3.0, 4.0, 8.0, 13.0]
    with pytest.raises(shrink.ShrinkError, match="no sweep along"):
        shrink.sweep_points(netlist.ROOT / "sizing" / "sky130" / "ratf2.json",
                            kits.SKY130, ["spb"], "area")


def test_length_sweep_takes_one_switch(capsys):
    for argv in (["--length"], ["--length", "--switch", "spa", "--switch", "spb"]):
        with pytest.raises(SystemExit):
            shrink.main(argv)
        assert "exactly one --switch" in capsys.readouterr().err


def test_extracted_length(tmp_path):
    cell = netlist.read_cell(netlist.ROOT / "cells" / "ratf2.spice")
    path = tmp_path / "ratf2.spice"
    path.write_text(EXTRACTED.replace("w=0.42 l=0.15\nX2", "w=0.42 l=13\nX2"))
    assert shrink.extracted_length(path, cell.device("spb"), kits.SKY130) == 13.0
    assert shrink.extracted_length(path, cell.device("spa"), kits.SKY130) == 0.15
    assert shrink.extracted_width(path, cell.device("spb"), kits.SKY130) == 0.42


@pytest.mark.parametrize("new,key,message", [
    ("w=0.42\nX2", "l", "has no l"),
    ("w=0.42 l=long\nX2", "l", "has l = long"),
    ("w=0.42 l=-1\nX2", "l", "has l = -1"),
    ("w=nan l=0.15\nX2", "w", "has w = nan"),
])
def test_garbled_extracted_size_fails(tmp_path, new, key, message):
    cell = netlist.read_cell(netlist.ROOT / "cells" / "ratf2.spice")
    path = tmp_path / "ratf2.spice"
    path.write_text(EXTRACTED.replace("w=0.42 l=0.15\nX2", new))
    with pytest.raises(shrink.ShrinkError, match=message):
        shrink.extracted_size(path, cell.device("spb"), kits.SKY130, key)


MODELS = """* two bins of a made-up pfet
.subckt  nokit_pfet  d g s b  mult=1
.param  l = 1 w = 1
Mnokit_pfet  d g s b pbin_model l = {l} w = {w}
.ends nokit_pfet

.model pbin_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1.0E-6 wmin = 4.2E-7
+ wmax = 1.0E-6 version = 4.5
+ vth0 = -0.4
.model pbin_model.2 pmos
+ level = 54 lmin = 1.0E-6 lmax = 2.02E-5 wmin = 4.2E-7 wmax = 1.0E-6
.model other_model.1 pmos
+ lmin = 0 lmax = 1 wmin = 0 wmax = 1
"""


def test_model_bins(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(MODELS)
    bins = shrink.model_bins(path, "nokit_pfet")
    assert [value for limits in bins for value in limits] == pytest.approx(
        [0.15, 1.0, 0.42, 1.0, 1.0, 20.2, 0.42, 1.0])
    shrink.check_covered(bins, 0.9, 0.15, "spb")
    shrink.check_covered(bins, 0.9, 1.0, "spb")
    shrink.check_covered(bins, 0.42, 20.195, "spb")


@pytest.mark.parametrize("width,length", [
    (0.9, 0.145), (0.9, 20.2), (0.415, 1.0), (1.0, 1.0),
])
def test_point_past_the_model_bins_fails(tmp_path, width, length):
    path = tmp_path / "models.spice"
    path.write_text(MODELS)
    with pytest.raises(shrink.ShrinkError, match="no model bin holds"):
        shrink.check_covered(shrink.model_bins(path, "nokit_pfet"), width, length, "spb")


@pytest.mark.parametrize("old,new,message", [
    ("lmax = 1.0E-6 wmin", "lmax = many wmin", "no usable lmax"),
    ("lmax = 1.0E-6 wmin", "wmin", "no usable lmax"),
    ("lmin = 1.5E-7", "lmin = 2E-6", "empty bin"),
    (".model pbin_model", ".model qbin_model", "no bins of pbin_model"),
    ("Mnokit_pfet  d g s b pbin_model", "* no device", "no subcircuit nokit_pfet"),
])
def test_garbled_model_file_fails(tmp_path, old, new, message):
    path = tmp_path / "models.spice"
    path.write_text(MODELS.replace(old, new))
    with pytest.raises(shrink.ShrinkError, match=message):
        shrink.model_bins(path, "nokit_pfet")


def test_missing_bin_leaves_a_hole(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(MODELS.replace("pbin_model.1", "qbin_model.1"))
    bins = shrink.model_bins(path, "nokit_pfet")
    shrink.check_covered(bins, 0.9, 1.0, "spb")
    with pytest.raises(shrink.ShrinkError, match="no model bin holds"):
        shrink.check_covered(bins, 0.9, 0.5, "spb")


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(shrink.ShrinkError, match="model file not found"):
        shrink.model_bins(tmp_path / "models.spice", "nokit_pfet")


def test_kit_models_cover_the_length_ladder():
    points = shrink.sweep_points(netlist.ROOT / "sizing" / "sky130" / "ratf2.json",
                                 kits.SKY130, ["spb"], "l")
    shrink.check_models(kits.SKY130, points)
    device, width, length = points[-1]
    with pytest.raises(shrink.ShrinkError, match="no model bin holds"):
        shrink.check_models(kits.SKY130, [(device, width, 20.2)])
    with pytest.raises(shrink.ShrinkError, match="no model check for kit nokit"):
        shrink.check_models(NOKIT, points)


def test_kit_models_cover_the_sky130_width_ladder():
    points = shrink.sweep_points(netlist.ROOT / "sizing" / "sky130" / "ratf2.json",
                                 kits.SKY130, shrink.SWITCHES)
    shrink.check_models(kits.SKY130, points)
    device, width, length = points[-1]
    with pytest.raises(shrink.ShrinkError, match="no model bin holds"):
        shrink.check_models(kits.SKY130, [(device, 0.415, length)])


PSP = """* a made-up wrapper around an unbinned PSP model
.subckt nokit_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 as=0 ad=0 trise=0 z1=0.34e-6 wmin=0.15e-6 rfmode=0
Nnokit_pmos d g s b nokit_pmos_psp w=w l=l
.ends nokit_pmos
.subckt nokit_nmos d g s b
+ w=0.35u l=0.34u wmin=0.2e-6
.ends nokit_nmos
"""


def test_least_width(tmp_path):
    path = tmp_path / "models.lib"
    path.write_text(PSP)
    assert shrink.least_width(path, "nokit_pmos") == pytest.approx(0.15)
    assert shrink.least_width(path, "NOKIT_NMOS") == pytest.approx(0.2)


@pytest.mark.parametrize("old,new,message", [
    ("wmin=0.15e-6", "wmin=narrow", "no usable wmin"),
    ("wmin=0.15e-6", "wmin=-0.15e-6", "no usable wmin"),
    ("wmin=0.15e-6", "", "no usable wmin"),
    (".subckt nokit_pmos", ".subckt other_pmos", "no subcircuit nokit_pmos"),
])
def test_garbled_psp_wrapper_fails(tmp_path, old, new, message):
    path = tmp_path / "models.lib"
    path.write_text(PSP.replace(old, new))
    with pytest.raises(shrink.ShrinkError, match=message):
        shrink.least_width(path, "nokit_pmos")


def test_missing_psp_file_fails(tmp_path):
    with pytest.raises(shrink.ShrinkError, match="model file not found"):
        shrink.least_width(tmp_path / "models.lib", "nokit_pmos")


@pytest.mark.parametrize("width,length,message", [
    (0.145, 0.18, "below the model's wmin of 0.15 um"),
    (0.32, 0.125, "below the 0.13 um minimum of sg13g2"),
])
def test_point_past_the_least_size_fails(width, length, message):
    with pytest.raises(shrink.ShrinkError, match=message):
        shrink.check_least(0.15, kits.SG13G2, width, length, "spb")


def test_least_size_itself_passes():
    shrink.check_least(0.15, kits.SG13G2, 0.15, 0.13, "spb")
    shrink.check_least(0.15, kits.SG13G2, 0.32, 18.0, "spb")


def test_kit_models_cover_the_sg13g2_ladders():
    sizing = netlist.ROOT / "sizing" / "sg13g2" / "ratf2.json"
    points = shrink.sweep_points(sizing, kits.SG13G2, shrink.SWITCHES) \
        + shrink.sweep_points(sizing, kits.SG13G2, ["spb"], "l")
    shrink.check_models(kits.SG13G2, points)
    for name in ("spb", "snb"):
        device = next(device for device, width, length in points if device.name == name)
        with pytest.raises(shrink.ShrinkError, match="below the model's wmin of 0.15 um"):
            shrink.check_models(kits.SG13G2, [(device, 0.145, 0.18)])
