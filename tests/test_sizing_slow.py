"""The sizing search's trial evaluation against slower ones."""

import shutil
import time

import pytest

from lowrad import engine, kits, netlist, sizing
from lowrad.bench_size import context_for

KIT = kits.SKY130
ROOT = sizing.ROOT
COMMITTED = netlist.sizing_data(ROOT / "sizing" / KIT.name / "ratf2.json")["sizes"]
EXTRACTED = ROOT / "build" / "signoff" / f"bitcell_{KIT.name}" / "netlists" / "ratf2.spice"

# Three fixed points of the space. The earlier sizing, set before the search
# (1.02 um pull-ups, 0.42 um access), misses the settled write at slow_hot.
# The widest point is far over the area goal. The narrow pull-ups and
# switches with a wider access device (area ratio 1.77) write at 0.84 VDD at
# slow_hot, so that trial runs past the write rows.
EARLIER = netlist.sizing_data(ROOT / "tests" / "cases" / "sizing" / "ratf2_earlier.json")["sizes"]
POINTS = {
    "earlier": dict(EARLIER),
    "over_area": dict(EARLIER, w_inv_n=1.02, w_inv_p=1.20, w_sw_p=1.20, w_access=0.90,
                      l_inv_p=0.24, l_sw_p=0.21),
    "writes": dict(EARLIER, w_inv_p=0.60, w_sw_p=0.42, w_access=0.60),
}


# Cheapest first against every row, at three points

FULL = ["earlier", "over_area", "writes"]

@pytest.fixture(scope="module")
def evaluations(tmp_path_factory):
    _, _, dimensions = sizing.read_space(ROOT / "sizing" / KIT.name / "ratf2.space.toml",
                                         KIT.name)
    for sizes in POINTS.values():
        sizing.check_point(sizes, dimensions, KIT)
    folder = tmp_path_factory.mktemp("sizing")
    workers = engine.worker_count()
    began = time.monotonic()
    cheapest = context_for(KIT, folder / "cheapest")
    full = context_for(KIT, folder / "full", full=True)
    with sizing.executor(workers, folder) as pool:
        corners = [corner.name for corner in KIT.corners]
        reference = dict(pool.map(sizing._reference, [cheapest] * len(corners), corners))
        cheapest.reference = full.reference = reference

        # every full evaluation first, since they take longest
        futures = {}
        for context in (full, cheapest):
            for number, (name, sizes) in enumerate(POINTS.items()):
                futures[name, context.full] = pool.submit(sizing._evaluate, context, number,
                                                          sizes)
        results = {}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except sizing.SizingError as error:
                results[key] = error
    seconds = time.monotonic() - began
    print(f"\nsizing evaluations on {workers} workers: {seconds:.0f} s")
    for (name, full_run), found in results.items():
        mode = "full" if full_run else "cheapest first"
        if isinstance(found, Exception):
            print(f"{name}, {mode}: {found}")
            continue
        print(f"{name}, {mode}: {found.verdict}, missed {found.missed}, area ratio "
              f"{found.figure('area_ratio'):.3f}, {found.transients} transients, "
              f"{found.seconds:.0f} s")
        for row, values in found.figures.items():
            print(f"    {row}: " + ", ".join(f"{corner} {value:.4g}"
                                         for corner, value in values.items()))
    return {name: (results[name, False], results[name, True]) for name in POINTS}


def both(evaluations, name):
    """The cheapest-first and the full result of a point; an evaluation that raised raises here."""
    for found in evaluations[name]:
        if isinstance(found, Exception):
            raise found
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
    assert cheapest.area_um2 == full.area_um2
    for row, values in cheapest.figures.items():
        for corner, value in values.items():
            assert full.figures[row][corner] == value, (row, corner)
    every = {(row, corner or "all") for row, corner in sizing.ORDER}
    assert every <= {(row, corner) for row, values in full.figures.items() for corner in values}
    assert full.transients > cheapest.transients or (full.transients == cheapest.transients
                                                     and full.missed is None)


# Schematic with wiring against the extracted netlist

def fast_cold_charge(path, folder):
    settings = sizing.settings_for(KIT, "fast_cold", [path], folder)
    return sizing.critical_charge(settings, "ratf2")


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
