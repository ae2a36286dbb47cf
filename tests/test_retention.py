import re
import subprocess
import sys

import numpy as np
import pytest

from lowrad import spice
from lowrad.benches import retention, strikes

from test_engine import settings_at

ROOT = retention.strikes.common.ROOT
CASES = ROOT / "tests" / "cases"
GATES = ("xna", "xnb", "xpa", "xpb")


# Judgement of one run, on made-up waveforms

def traces(value, vdd=1.8, q_ends=None, read=0.5, drift=None):
    """Flat waveforms over the three phases, with chosen phase-end levels."""
    time = np.linspace(0, retention.STOP, 30001)
    high, low = (vdd, 0.0) if value else (0.0, vdd)
    found = {"time": time, "v(bl)": np.full_like(time, 0.5 * vdd + read / 2),
             "v(blb)": np.full_like(time, 0.5 * vdd - read / 2)}
    if not value:
        found["v(bl)"], found["v(blb)"] = found["v(blb)"], found["v(bl)"]
    q = np.full_like(time, high)
    for index, level in (q_ends or {}).items():
        rise = retention.PHASES[index][1]
        q[(time > rise - 5e-9) & (time < rise)] = level
    found[retention.node("q")] = q
    found[retention.node("qb")] = np.full_like(time, low)
    for gate in GATES:
        found[retention.node(gate)] = np.full_like(time, 0.3) + (drift or {}).get(gate, 0) \
            * (time / retention.STOP)
    return found


def judged(found, value=1, vdd=1.8):
    return retention.judge(found["time"], found, value, vdd, GATES)


def test_a_data_node_just_outside_its_band_is_an_upset():
    # 10 % of 1.8 V is 0.18 V
    ends, lost_at, read, drift, starts = judged(traces(1, q_ends={1: 1.61}))
    assert lost_at == [1]
    assert ends[1][0] == pytest.approx(1.61)
    _, lost_at, _, _, _ = judged(traces(1, q_ends={1: 1.63, 2: 1.63}))
    assert lost_at == []


def test_a_read_just_under_50_mv_is_wrong():
    for value in (1, 0):
        _, _, read, _, _ = judged(traces(value, read=0.049), value)
        assert read == pytest.approx(0.049)
        held = retention.Held(retention.Hold(value, "early"), [], [], read, {}, {})
        assert held.read_wrong and held.upset
        _, _, read, _, _ = judged(traces(value, read=0.051), value)
        assert not retention.Held(retention.Hold(value, "early"), [], [], read, {}, {}).upset


def test_the_worst_drift_is_the_largest_either_way():
    def held(values):
        return retention.Held(None, [], [], 1.0, {"xna": values}, {})

    assert retention.worst_drift([held([0.002, -0.005]), held([0.004, 0.001])], "xna") == -0.005
    assert retention.worst_drift([held([0.004, 0.001]), held([0.002, -0.005])], "xna") == -0.005
    assert retention.worst_drift([held([-0.003, 0.001]), held([0.006, 0.001])], "xna") == 0.006
    assert retention.worst_drift([held([0.006, 0.001]), held([-0.003, 0.001])], "xna") == 0.006


def test_drift_is_taken_over_each_phase():
    _, _, _, drift, starts = judged(traces(1, drift={"xnb": -0.03}))
    span = (retention.PHASES[0][1] - strikes.SETTLE - retention.PHASES[0][0]
            - retention.DRIFT_START) / retention.STOP
    assert drift["xnb"][0] == pytest.approx(-0.03 * span, rel=1e-3)
    assert drift["xna"] == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)
    assert starts["xnb"][2] < starts["xnb"][0]


# Bench on broken netlists

@pytest.mark.parametrize("name, says", [("ratf2_truncated.spice", "no .ends"),
                                        ("ratf2_garbled.spice", "")])
def test_bench_on_a_broken_netlist_fails(tmp_path, name, says):
    result = subprocess.run(
        [sys.executable, "-m", "lowrad", "bench", "retention", "--kit", "sky130",
         "--netlist", str(CASES / "strike" / name), "--workdir", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "upsets" not in result.stdout
    assert says in result.stderr


def test_bench_without_a_netlist_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "lowrad", "bench", "retention", "--kit", "sky130",
         "--netlist", str(tmp_path / "none.spice"), "--workdir", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "upsets" not in result.stdout


# Drift against leakage current and node capacitance (second simulation)

HELD = """* ratf2 with its gate nodes held, RL low
.include {header}
.temp {temp}
{options}
{subckt}
Vdd vdd 0 {vdd}
Vrl rl 0 0
Vrlb rlb 0 {vdd}
Vwl wl 0 0
Vbl bl 0 {bl}
Vblb blb 0 {blb}
{sources}
Xheld bl blb wl rl rlb vdd 0 {gates} ratf2_held
.control
set num_threads=1
{control}
.endc
.end
"""


def leakage_and_capacitance(settings, starts, value, folder):
    """I(V) of each gate node around its start level, and its capacitance at 1 MHz."""
    cell = spice.read_subckt(settings.netlist, "ratf2")
    subckt = cell.text("ratf2_held", list(cell.ports) + list(GATES))
    sources = "\n".join(f"V{gate} {gate} 0 dc {starts[gate]:.6f} ac 0" for gate in GATES)
    control = []
    for gate in GATES:
        control += [f"alter v{gate} ac=1", "ac lin 1 1e6 1e6",
                    f"let c_{gate} = -imag(i(v{gate}))/(2*pi*1e6)", f"print c_{gate}",
                    f"alter v{gate} ac=0"]
    for gate in GATES:
        low, high = starts[gate] - 0.3, starts[gate] + 0.3
        control += [f"dc v{gate} {low:.6f} {high:.6f} 0.005", f"wrdata {gate}.txt i(v{gate})"]
    vdd = settings.vdd
    deck = HELD.format(header=settings.header, temp=settings.temp, options=retention.OPTIONS,
                       subckt=subckt, vdd=vdd, bl=vdd * (1 - value), blb=vdd * value,
                       sources=sources, gates=" ".join(GATES), control="\n".join(control))
    (folder / "held.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "held.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    capacitance = {gate: float(re.search(rf"^c_{gate}\s*=\s*(\S+)", result.stdout,
                                         re.MULTILINE).group(1)) for gate in GATES}
    leakage = {}
    for gate in GATES:
        table = np.loadtxt(folder / f"{gate}.txt")
        # the current into the node from the cell is the source's own current
        leakage[gate] = (table[:, 0], table[:, 1])
    return leakage, capacitance


def predicted_drift(start, leakage, capacitance, span, steps=20000):
    """dV/dt = I(V)/C from the start level over the phase, by Euler steps."""
    levels, currents = leakage
    level, step = start, span / steps
    for _ in range(steps):
        level += np.interp(level, levels, currents) / capacitance * step
    return level - start


@pytest.fixture(scope="module")
def fast_hot(tmp_path_factory):
    folder = tmp_path_factory.mktemp("retention")
    settings = settings_at(folder, "fast_hot")
    lines = dict(retention.run(settings, workers=2))
    return settings, lines, folder


def test_bench_holds_and_prints_its_drift(fast_hot):
    _, lines, _ = fast_hot
    assert lines["upsets"] == 0
    assert lines["runs"] == 4
    assert float(lines["drift_max_mv"]) == max(abs(float(lines[f"drift_{gate}_mv"]))
                                               for gate in GATES)


def test_drift_agrees_with_leakage_over_capacitance(fast_hot):
    settings, _, folder = fast_hot
    rows = list(__import__("csv").DictReader(open(folder / "retention.csv")))
    row = next(row for row in rows if row["value"] == "1" and row["write"] == "early"
               and row["phase"] == "2")
    starts = {gate: float(row[f"start_{gate}_v"]) for gate in GATES}
    leakage, capacitance = leakage_and_capacitance(settings, starts, 1, folder)
    fall, rise = retention.PHASES[1]
    span = rise - strikes.SETTLE - fall - retention.DRIFT_START
    for gate in GATES:
        simulated = float(row[f"drift_{gate}_mv"]) * 1e-3
        assert 0.5e-15 < capacitance[gate] < 5e-15
        expected = predicted_drift(starts[gate], leakage[gate], capacitance[gate], span)
        assert simulated == pytest.approx(expected, rel=0.1, abs=0.3e-3), gate
