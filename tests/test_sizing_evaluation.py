"""The sizing search's trial evaluation against slower ones."""

import json
import shutil
import sys

import pytest

from lowrad import engine, kits, netlist, sizing
from lowrad.bench_size import context_for

sys.path.insert(0, str(sizing.ROOT / "tests" / "cases" / "sizing"))
from full_evaluations import POINTS, wiring_sources  # noqa: E402

KIT = kits.SKY130
ROOT = sizing.ROOT
COMMITTED = netlist.sizing_data(ROOT / "sizing" / KIT.name / "ratf2.json")["sizes"]
EXTRACTED = ROOT / "build" / "signoff" / f"bitcell_{KIT.name}" / "netlists" / "ratf2.spice"

# Cheapest first against every row, at three fixed points. A full
# evaluation takes about 8 minutes of one core a point, so it is recorded by
# tests/cases/sizing/full_evaluations.py (make full-evaluations) and the
# cheapest-first trials run here against that record.

RECORD = ROOT / "tests" / "cases" / "sizing" / "full_evaluations.json"


def load_record():
    if not RECORD.is_file():
        pytest.fail(f"{netlist.relative(RECORD)} not found (make full-evaluations writes it)")
    record = json.loads(RECORD.read_text())
    if record["wiring"] != wiring_sources() or record["points"] != POINTS:
        pytest.fail(f"{netlist.relative(RECORD)} was written with other wiring records or "
                    "points; run make full-evaluations again")
    return record


def full_result(data):
    data = dict(data)
    data["missed"] = tuple(data["missed"]) if data["missed"] else None
    return sizing.Result(**data)


@pytest.fixture(scope="module")
def evaluations(tmp_path_factory):
    record = load_record()
    points = record["points"]
    _, _, dimensions = sizing.read_space(ROOT / "sizing" / KIT.name / "ratf2.space.toml",
                                         KIT.name)
    for sizes in points.values():
        sizing.check_point(sizes, dimensions, KIT)
    folder = tmp_path_factory.mktemp("sizing")
    cheapest = context_for(KIT, folder / "cheapest")
    cheapest.reference = record["reference_qcrit_fc"]
    with sizing.executor(engine.worker_count(), folder) as pool:
        found = dict(zip(points, pool.map(sizing._evaluate, [cheapest] * len(points),
                                          range(len(points)), points.values())))
    for name, result in found.items():
        print(f"\n{name}, cheapest first: {result.verdict}, {result.transients} transients, "
              f"{result.seconds:.0f} s")
    return {name: (found[name], full_result(record["results"][name])) for name in points}


def both(evaluations, name):
    return evaluations[name]


def test_points_land_where_stated(evaluations):
    earlier = evaluations["earlier"][0]
    assert earlier.missed[:2] == ("write_settled", "slow_hot")
    over = evaluations["over_area"][0]
    assert over.missed[:2] == ("area_ratio", None)
    assert over.transients == 0
    writes = evaluations["writes"][0]
    assert writes.figure("area_ratio") == pytest.approx(1.77, abs=0.005)
    assert all(value == 0 for value in writes.figures["write_settled"].values())
    assert len(writes.figures["write_settled"]) == len(KIT.corners)


FULL = ["earlier", "over_area", "writes"]


@pytest.mark.parametrize("name", FULL)
def test_cheapest_first_verdict_is_the_first_full_miss(evaluations, name):
    cheapest, full = both(evaluations, name)
    assert cheapest.verdict == full.verdict
    assert cheapest.missed == full.missed
    rows = [(row, corner or "all") for row, corner in sizing.ORDER]
    missed = [(row, corner) for row, corner in rows
              if not sizing.met(sizing.limits(KIT)[row], full.figures[row][corner])]
    if missed:
        assert (full.missed[0], full.missed[1] or "all") == missed[0]
    else:
        assert full.missed is None and full.feasible


@pytest.mark.parametrize("name", FULL)
def test_figures_measured_by_both_are_equal(evaluations, name):
    cheapest, full = both(evaluations, name)
    assert cheapest.area_um2 == pytest.approx(full.area_um2, rel=1e-12)
    for row, values in cheapest.figures.items():
        for corner, value in values.items():
            assert full.figures[row][corner] == pytest.approx(value, rel=1e-9), (row, corner)
    every = {(row, corner or "all") for row, corner in sizing.ORDER}
    assert every <= {(row, corner) for row, values in full.figures.items() for corner in values}
    assert full.transients > cheapest.transients or (full.transients == cheapest.transients
                                                     and full.missed is None)


# Schematic with wiring against the extracted netlist

def fast_cold_charge(path, folder):
    settings = sizing.settings_for(KIT, "fast_cold", [path], folder)
    found = sizing.critical_charge(settings, "ratf2")
    return min(found.values(), key=lambda least: least.charge)


def schematic_charge(folder):
    capacitors = context_for(KIT, folder).wiring["ratf2"]
    path, _ = sizing.trial_netlist(KIT, "ratf2", COMMITTED, folder / "netlist", capacitors)
    return fast_cold_charge(path, folder)


@pytest.mark.extracted
def test_schematic_with_wiring_matches_the_extracted_critical_charge(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"extracted netlist not found: {netlist.relative(EXTRACTED)} "
                    "(run make signoff first, which extracts it)")
    copy = tmp_path / "extracted" / "ratf2.spice"
    copy.parent.mkdir()
    shutil.copy(EXTRACTED, copy)
    with sizing.executor(min(2, engine.worker_count()), tmp_path) as pool:
        schematic = pool.submit(schematic_charge, tmp_path / "schematic")
        extracted = pool.submit(fast_cold_charge, copy, tmp_path / "extracted")
        schematic, extracted = schematic.result(), extracted.result()
    print(f"\nfast_cold RL-high critical charge: schematic with wiring {schematic.charge:.2f} fC, "
          f"extracted {extracted.charge:.2f} fC")
    assert extracted.case is not None and schematic.case is not None
    assert 0 < extracted.charge < sizing.QCRIT_TOP
    assert schematic.charge == pytest.approx(extracted.charge, rel=0.05)
