import numpy as np
import pytest

from lowrad import engine, kits, strike

ROOT = strike.netlist.ROOT
RENDERED = ROOT / "cells" / "sky130" / "ratf2.spice"
CASES = ROOT / "tests" / "cases" / "strike"
KIT = kits.get("sky130")
CHARGE = 50e-15
STOP = 3e-9


# The waveform itself

def test_peak_time():
    assert strike.peak_time() == pytest.approx(85.4e-12, abs=0.05e-12)


def test_waveform_integral_and_peak():
    time = np.linspace(0, 5e-9, 200001)
    trace = strike.current(time, CHARGE)
    assert strike.charge_of(time, trace) == pytest.approx(CHARGE, rel=1e-4, abs=0)
    assert time[np.argmax(trace)] == pytest.approx(85.4e-12, abs=0.1e-12)
    assert trace.max() == pytest.approx(strike.peak_current(CHARGE)
                                        * (np.exp(-85.44 / 164) - np.exp(-85.44 / 50)), rel=1e-3)


# Charge check of every run

@pytest.mark.parametrize("ratio, fails", [(1.019, False), (0.981, False), (1.021, True),
                                          (0.979, True)])
def test_charge_check_at_the_limit(ratio, fails):
    if fails:
        with pytest.raises(strike.StrikeError):
            strike.check_charge(CHARGE * ratio, CHARGE)
    else:
        strike.check_charge(CHARGE * ratio, CHARGE)


def test_charge_check_of_a_zero_strike():
    strike.check_charge(0.0, 0.0)
    with pytest.raises(strike.StrikeError):
        strike.check_charge(1e-16, 0.0)


def test_charge_of_unequal_traces_fails():
    with pytest.raises(strike.StrikeError):
        strike.charge_of([0, 1e-9, 2e-9], [0, 1e-6])
    with pytest.raises(strike.StrikeError):
        strike.charge_of([], [])


# The rendered source in ngspice, on a lone 10 fF capacitor

def lone_capacitor(kind):
    site = strike.Site("lone", "n", kind)
    return site, "\n".join([
        "* lone capacitor struck by the rendered source",
        f".param ts=1n {site.parameter}=50",
        "Vdd vdd 0 1",
        "Cnode n 0 10f",
        "* a DC path for the operating point, 10 s on 10 fF",
        "Rleak n 0 1e12",
        strike.source_line(site, vdd="vdd", vss="0"),
        strike.pace_line(),
        ".end",
    ])


@pytest.fixture(scope="module")
def struck(tmp_path_factory):
    found = {}
    for kind in ("n+", "p+"):
        site, deck = lone_capacitor(kind)
        vector = f"@{site.source}[current]"
        request = engine.Request((), f"tran 1p {STOP:g} 0 100p", STOP, ("v(n)", vector),
                                 (vector,))
        with engine.Pool(deck, tmp_path_factory.mktemp(kind.replace("+", "p")),
                         engine.waveforms, workers=1) as pool:
            found[kind] = pool.map([request], progress=False)[0], vector
    return found


@pytest.mark.parametrize("kind", ["n+", "p+"])
def test_rendered_source_delivers_its_charge(struck, kind):
    waveforms, vector = struck[kind]
    time = waveforms["time"]
    charge = strike.charge_of(time, waveforms[vector])
    assert abs(charge - CHARGE) < 0.01 * CHARGE, f"strike charge {charge * 1e15:.2f} fC"


@pytest.mark.parametrize("kind", ["n+", "p+"])
def test_rendered_source_peaks_at_85_ps(struck, kind):
    waveforms, vector = struck[kind]
    time, trace = waveforms["time"], waveforms[vector]
    assert time[np.argmax(trace)] - 1e-9 == pytest.approx(85.4e-12, abs=5e-12)
    # 50 fC / 114 ps (exp(-85.44/164) - exp(-85.44/50)), worked out on paper
    assert trace.max() == pytest.approx(0.1811e-3, rel=0.01), "strike peak current"


@pytest.mark.parametrize("kind, sign", [("n+", -1), ("p+", 1)])
def test_capacitor_step_is_q_over_c(struck, kind, sign):
    waveforms, _ = struck[kind]
    step = waveforms["v(n)"][-1] - waveforms["v(n)"][0]
    assert step == pytest.approx(sign * CHARGE / 10e-15, rel=0.01), "strike step on 10 fF"


def test_step_is_held_over_the_strike(struck):
    time = struck["n+"][0]["time"]
    window = time[(time >= 1e-9) & (time <= 2e-9)]
    assert np.diff(window).max() <= strike.PACE_STEP * 1.001


# Wrapper

def test_wrapper_of_the_rendered_cell():
    found = strike.wrapper(RENDERED, "ratf2", KIT)
    assert found.ports == ["bl", "blb", "wl", "rl", "rlb", "vdd", "vss"]
    assert [str(site) for site in found.sites] == [
        "q n+", "q p+", "qb n+", "qb p+", "xna n+", "xnb n+", "xpa p+", "xpb p+"]
    lines = found.text.splitlines()
    assert lines[0] == ".subckt ratf2_strike bl blb wl rl rlb vdd vss"
    assert "Istrike_q_n q vss dc 0 exp(" in found.text
    assert "Istrike_xpa_p vdd xpa dc 0 exp(" in found.text
    assert lines[-1] == ".ends ratf2_strike"


def test_wrapper_of_an_extracted_style_cell():
    found = strike.wrapper(CASES / "ratf2_flat.spice", "ratf2", KIT)
    assert len(found.sites) == 8


@pytest.mark.parametrize("name, message", [
    ("ratf2_truncated.spice", "no .ends"),
    ("ratf2_garbled.spice", "cannot read line"),
    ("ratf2_lost_label.spice", "differ"),
])
def test_bad_subcircuits_fail(name, message):
    with pytest.raises(strike.StrikeError, match=message):
        strike.wrapper(CASES / name, "ratf2", KIT)


def test_unknown_kind_fails():
    with pytest.raises(strike.StrikeError):
        strike.source_line(strike.Site("ratf2", "q", "x+"))
