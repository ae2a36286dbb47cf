import os
import re
import subprocess

import pytest

from lowrad import engine, kits
from lowrad.benches import common, strikes

ROOT = common.ROOT
KIT = kits.get("sky130")


def settings_at(tmp_path, corner="tt"):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* sky130 models for the engine test"]
                                + KIT.model_lines(KIT.corner(corner).process)) + "\n")
    chosen = KIT.corner(corner)
    return common.Settings([ROOT / "cells" / "sky130" / "ratf2.spice"], header, chosen.vdd,
                           chosen.temp, tmp_path, KIT, corner)


# The same deck through the engine and through ngspice -b at a 10 ps step

def test_engine_agrees_with_plain_ngspice(tmp_path):
    settings = settings_at(tmp_path)
    with strikes.Bench(settings, ["ratf2"], "strike_rl_low", "strike_rl_low", workers=1,
                       charge=50.0) as bench:
        case = strikes.Case(bench.sites[0], 1)
        assert str(case.site) == "q n+"
        request = engine.Request(
            tuple(strikes.parameters(case, 50.0, bench.sites).items()),
            strikes.analysis(case.stop), case.stop, ("v(xratf2.q)",),
            strikes.saved_vectors(bench.wrappers))
        waveforms = bench.pool.executor.submit(engine.run_request, request).result()
    time, q = waveforms["time"], waveforms["v(xratf2.q)"]
    window = (time >= case.strike_time) & (time <= case.strike_time + 5e-9)
    engine_minimum = float(q[window].min())

    deck = (tmp_path / "strike_rl_low.sp").read_text()
    deck = re.sub(r"^tran .*$", "tran 10p 1.2e-06 0 10p", deck, flags=re.MULTILINE)
    start = case.strike_time
    deck = deck.replace(".endc", f"meas tran q_min min v(xratf2.q) from={start:.6g} "
                                 f"to={start + 5e-9:.6g}\n.endc")
    (tmp_path / "reference.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    match = re.search(r"^q_min\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert match, result.stdout[-2000:]
    reference = float(match.group(1))
    # the strike takes q well below ground (design review, finding 1)
    assert reference < -0.5
    assert engine_minimum == pytest.approx(reference, abs=0.02)


# Failures

SMALL = """* two resistors
.param level=1
V1 a 0 {level}
R1 a b 1k
R2 b 0 1k
.end
"""


def small_run(tmp_path, deck, request):
    with engine.Pool(deck, tmp_path, engine.waveforms, workers=1) as pool:
        return pool.map([request], progress=False)[0]


def test_small_deck_runs(tmp_path):
    found = small_run(tmp_path, SMALL, engine.Request((("level", 2),), "tran 1n 10n", 10e-9,
                                                      ("v(b)",)))
    assert found["v(b)"][-1] == pytest.approx(1.0)


# A mismatch sample keeps its draw from one case to the next in a worker, as
# the sample rows need: two devices of one size, one case run twice around another

def mismatch_deck(seed):
    models = KIT.root() / "sky130A" / "libs.tech" / "combined"
    lines = ["* two nfets under the kit's mismatch models",
             ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0",
             ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {models / 'continuous' / name}.spice" for name in
              ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
               "models_fet")]
    lines += [f".include {models / 'corners' / 'tt.spice'}", f".option seed={seed}",
              ".param gate=0.9", "Vg g 0 {gate}", "Va a 0 0.1", "Vb b 0 0.1",
              "X1 a g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
              "X2 b g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", ".end"]
    return "\n".join(lines) + "\n"


def test_mismatch_draw_holds_across_cases(tmp_path):
    cases = [engine.Request((("gate", gate),), "tran 1n 10n", 10e-9, ("i(va)", "i(vb)"))
             for gate in (0.9, 0.8, 0.9)]
    with engine.Pool(mismatch_deck(1), tmp_path, engine.waveforms, workers=1) as pool:
        first, other, again = (found for found in pool.map(cases, progress=False))
    assert again["i(va)"][-1] == first["i(va)"][-1]
    assert again["i(vb)"][-1] == first["i(vb)"][-1]
    assert other["i(va)"][-1] != pytest.approx(first["i(va)"][-1], rel=0.05)
    # the two devices differ, so mismatch is on at all
    assert first["i(va)"][-1] != pytest.approx(first["i(vb)"][-1], rel=0.05)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(engine.EngineError, match="no parameter"):
        small_run(tmp_path, SMALL, engine.Request((("nosuch", 2),), "tran 1n 10n", 10e-9, ()))


def test_missing_vector_fails(tmp_path):
    with pytest.raises(engine.EngineError, match="no vector"):
        small_run(tmp_path, SMALL, engine.Request((), "tran 1n 10n", 10e-9, ("v(nosuch)",)))


def test_short_analysis_fails(tmp_path):
    with pytest.raises(engine.EngineError, match="stopped at"):
        small_run(tmp_path, SMALL, engine.Request((), "tran 1n 10n", 20e-9, ()))


def test_singular_circuit_fails(tmp_path):
    deck = "* two sources on one node\nV1 a 0 1\nV2 a 0 2\nR1 a 0 1k\n.end\n"
    with pytest.raises(engine.EngineError):
        small_run(tmp_path, deck, engine.Request((), "tran 1n 10n", 10e-9, ()))


def test_unknown_model_fails(tmp_path):
    deck = "* a transistor with no model\nV1 a 0 1\nM1 a a 0 0 nokit_nfet w=1u l=1u\n.end\n"
    with pytest.raises(engine.EngineError):
        small_run(tmp_path, deck, engine.Request((), "tran 1n 10n", 10e-9, ()))


def test_open_control_block_fails():
    with pytest.raises(engine.EngineError):
        engine.strip_control("* deck\n.control\ntran 1n 10n\n.end\n")


def test_parameter_names():
    names = engine.parameter_names(".param a=1 b = {a*2}\n.PARAM c_d=3\n* .param e=1\n")
    assert names == {"a", "b", "c_d"}


# Worker count

def test_workers_follow_affinity_request_and_work(monkeypatch):
    allowed = len(os.sched_getaffinity(0))
    monkeypatch.delenv("LOWRAD_WORKERS", raising=False)
    assert engine.worker_count() == allowed
    assert engine.worker_count(allowed + 5) == allowed
    assert engine.worker_count(None, 1) == 1
    monkeypatch.setenv("LOWRAD_WORKERS", "1")
    assert engine.worker_count() == 1


def test_garbled_worker_setting_fails(monkeypatch):
    monkeypatch.setenv("LOWRAD_WORKERS", "many")
    with pytest.raises(engine.EngineError):
        engine.worker_count()
    monkeypatch.setenv("LOWRAD_WORKERS", "0")
    with pytest.raises(engine.EngineError):
        engine.worker_count()



# Compiled models of SG13G2

SG13G2 = kits.get("sg13g2")


def sg13g2_inverter(init=True):
    lines = ["* sg13g2 inverter at mid-rail input"]
    lines += SG13G2.model_lines("tt")
    lines += [".param vin=0.6", "Vdd vdd 0 1.2", "Vin in 0 {vin}",
              "Xn out in 0 0 sg13_lv_nmos w=0.3u l=0.13u",
              "Xp out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u",
              "Cl out 0 1f",
              ".control", "set num_threads=1"]
    lines += SG13G2.init_lines() if init else []
    lines += ["tran 10p 1n", "meas tran out_end find v(out) at=1n", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_sg13g2_engine_agrees_with_plain_ngspice(tmp_path):
    deck = sg13g2_inverter()
    request = engine.Request((("vin", 0.6),), "tran 10p 1n", 1e-9, ("v(out)",))
    found = small_run(tmp_path, deck, request)["v(out)"][-1]
    (tmp_path / "plain.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    reference = float(re.search(r"^out_end\s*=\s*(\S+)", result.stdout, re.MULTILINE).group(1))
    # an inverter at mid-rail sits between the rails, off both
    assert 0.05 < reference < 1.15
    assert found == pytest.approx(reference, abs=1e-3)


def test_sg13g2_without_compiled_models_fails(tmp_path):
    request = engine.Request((), "tran 10p 1n", 1e-9, ("v(out)",))
    with pytest.raises(engine.EngineError, match="(?i)unknown model"):
        small_run(tmp_path, sg13g2_inverter(init=False), request)


def test_preloads():
    deck = ".control\npre_osdi '/a/b.osdi'\nop\n.endc\npre_osdi /not/control.osdi\n"
    assert engine.preloads(deck) == ["/a/b.osdi"]
    with pytest.raises(engine.EngineError, match="one file"):
        engine.preloads(".control\npre_osdi a.osdi b.osdi\n.endc\n")


def test_missing_compiled_model_fails(tmp_path):
    deck = SMALL.replace(".end", ".control\npre_osdi /nonexistent/nokit.osdi\n.endc\n.end")
    with pytest.raises(engine.EngineError, match="not found"):
        small_run(tmp_path, deck, engine.Request((), "tran 1n 10n", 10e-9, ()))


# Kit of a bench under signoff

def resolved(tmp_path, monkeypatch, pdk, argv=()):
    import argparse
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if pdk is None:
        monkeypatch.delenv("PDK", raising=False)
    else:
        monkeypatch.setenv("PDK", pdk)
    parser = argparse.ArgumentParser()
    common.add_arguments(parser, "ratf2", "test")
    return common.resolve(parser.parse_args(list(argv)), "ratf2", "test")


def test_kit_under_signoff_follows_pdk(tmp_path, monkeypatch):
    assert resolved(tmp_path, monkeypatch, "ihp-sg13g2").kit is kits.SG13G2
    assert resolved(tmp_path, monkeypatch, "sky130A").kit is kits.SKY130
    assert resolved(tmp_path, monkeypatch, "ihp-sg13g2", ["--kit", "sky130"]).kit is kits.SKY130
    with pytest.raises(kits.KitError, match="nokit"):
        resolved(tmp_path, monkeypatch, "nokit")
    with pytest.raises(common.BenchError, match=r"\$PDK"):
        resolved(tmp_path, monkeypatch, None)


# The kit's simulator mode: SKY130's start-up file sets ngbehavior=hsa, under
# which pfet_01v8 at ff and -40 C drives about 4 % more than in ngspice's own mode

PFET = """* pfet_01v8 0.78/0.18 at ff, -40 C, |VGS| = |VDS| = 1.98 V
{models}
.temp -40
.param gate=0
Vs s 0 1.98
Vg g 0 {{gate}}
Vd d 0 0
Xp d g s s sky130_fd_pr__pfet_01v8 w=0.78 l=0.18
.control
set num_threads=1
op
print i(vd)
.endc
.end
"""


def pfet_deck(models=None):
    return PFET.format(models="\n".join(models or KIT.model_lines("ff")))


def plain_pfet_current(folder, startup, deck=None):
    folder.mkdir()
    (folder / "pfet.sp").write_text(deck or pfet_deck())
    if startup is not None:
        (folder / ".spiceinit").write_text(startup)
    result = subprocess.run(["ngspice", "-b", "pfet.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, HOME=str(folder)))
    assert result.returncode == 0, result.stdout[-2000:]
    return float(re.search(r"^i\(vd\)\s*=\s*(\S+)", result.stdout, re.MULTILINE).group(1))


def engine_pfet_current(tmp_path, startup):
    request = engine.Request((("gate", 0),), "tran 1n 2n", 2e-9, ("i(vd)",))
    with engine.Pool(pfet_deck(), tmp_path, engine.waveforms, workers=1,
                     startup=startup) as pool:
        return pool.map([request], progress=False)[0]["i(vd)"][-1]


def test_engine_runs_in_the_kit_mode(tmp_path):
    kit_file = (KIT.root() / KIT.startup_file).read_text()
    under_kit = plain_pfet_current(tmp_path / "kit", kit_file)
    default = plain_pfet_current(tmp_path / "default", None)
    # the mode moves this current by more than the comparison's tolerance
    assert abs(under_kit / default - 1) > 0.02
    assert abs(under_kit) == pytest.approx(171.5e-6, rel=0.01)
    assert engine_pfet_current(tmp_path / "engine", KIT.startup) == pytest.approx(under_kit,
                                                                                  rel=1e-4)
    assert engine_pfet_current(tmp_path / "off", ()) == pytest.approx(default, rel=1e-4)


def test_a_bench_deck_folder_runs_in_the_kit_mode(tmp_path):
    settings = settings_at(tmp_path)
    common.save_deck(settings, "pfet.sp", pfet_deck())
    assert (tmp_path / ".spiceinit").read_text() == KIT.startup_text()
    under_kit = plain_pfet_current(tmp_path / "kit", (tmp_path / ".spiceinit").read_text())
    assert abs(under_kit) == pytest.approx(171.5e-6, rel=0.01)


def test_one_engine_drops_a_mode_between_decks(tmp_path):
    # a second deck without the kit's lines runs in ngspice's own mode again
    worker = engine.Engine(tmp_path)
    request = engine.Request((("gate", 0),), "tran 1n 2n", 2e-9, ("i(vd)",))
    worker.load(pfet_deck(), KIT.startup)
    hsa = engine.waveforms(worker, request)["i(vd)"][-1]
    worker.load(pfet_deck())
    default = engine.waveforms(worker, request)["i(vd)"][-1]
    assert abs(hsa / default - 1) > 0.02


def startup_sets(kit):
    """The set lines of a kit's own ngspice start-up file."""
    text = (kit.root() / kit.startup_file).read_text()
    return tuple(" ".join(line.split()) for line in text.splitlines()
                 if line.split()[:1] == ["set"])


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_kit_startup_follows_the_kit_file(name):
    kit = kits.get(name)
    assert kit.startup == startup_sets(kit)


def test_sky130_startup_sets_hsa():
    assert "set ngbehavior=hsa" in KIT.startup
    assert not any("ngbehavior" in line for line in SG13G2.startup)


def test_startup_line_that_is_no_set_command_fails(tmp_path):
    with pytest.raises(engine.EngineError, match="not a set command"):
        small_run_with(tmp_path, ("ngbehavior=hsa",))


def small_run_with(tmp_path, startup):
    request = engine.Request((), "tran 1n 10n", 10e-9, ("v(b)",))
    with engine.Pool(SMALL, tmp_path, engine.waveforms, workers=1, startup=startup) as pool:
        return pool.map([request], progress=False)[0]


# The model lines of a SKY130 corner are the section's own cards, which must
# give what .lib of the same section gives

def test_section_lines_agree_with_lib(tmp_path):
    library = KIT.root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    startup = KIT.startup_text()
    by_lib = plain_pfet_current(tmp_path / "lib", startup,
                                pfet_deck([f".lib {library} ff"]))
    by_lines = plain_pfet_current(tmp_path / "lines", startup, pfet_deck(KIT.model_lines("ff")))
    assert by_lines == pytest.approx(by_lib, rel=1e-9)
    assert abs(by_lib) == pytest.approx(171.5e-6, rel=0.01)


CASES = ROOT / "tests" / "cases" / "kits"


@pytest.mark.parametrize("section, says", [
    ("nosuch", "no section nosuch"),
    ("garbled", "cannot read section garbled"),
    ("open", "section open has no .endl"),
])
def test_section_lines_fail_on_a_bad_library(section, says):
    with pytest.raises(kits.KitError, match=says):
        kits.section_lines(CASES / "sections.lib", section)


def test_section_lines_of_a_good_section():
    lines = kits.section_lines(CASES / "sections.lib", "good")
    assert lines == [".param corner_factor=1", f".include {CASES / 'models.spice'}",
                     f".include {CASES / 'inner.spice'}"]
