import json
import subprocess
from pathlib import Path

import pytest

from lowrad import netlist

ROOT = netlist.ROOT
LAYOUT = ROOT / "layout" / "sg13g2"
SIZING = ROOT / "sizing" / "sg13g2"
CASES = ROOT / "tests" / "cases" / "layout_sg13g2"
CELLS = ["ratf2", "sram6t"]
SETS = [(cell, SIZING / f"{cell}.json") for cell in CELLS] + \
    [(path.stem.split("_")[0], path) for path in sorted(CASES.glob("*.json"))]


def python():
    # the generators need klayout.db only to write GDS, but they run under
    # the same Python as in make views
    chosen = Path(netlist.layout_python())
    assert chosen.is_file(), f"no Python for the KLayout generators: {chosen}"
    return str(chosen)


def run(cell, *arguments):
    return subprocess.run([python(), str(LAYOUT / f"{cell}.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120, cwd=ROOT)


def geometry(cell, sizing):
    result = run(cell, "--geometry", sizing)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def resized(tmp_path, cell, base, **changes):
    data = json.loads(Path(base).read_text())
    for key, value in changes.items():
        data["sizes"][key] = value
    path = tmp_path / f"{cell}_{'_'.join(changes)}.json"
    path.write_text(json.dumps(data))
    return path


def test_size_sets_cover_both_cells():
    assert {cell for cell, _ in SETS} == set(CELLS)
    assert len(SETS) >= 2 * len(CELLS) + 2


@pytest.mark.parametrize("cell_name,sizing", SETS, ids=[path.stem for _, path in SETS])
def test_every_device_has_junctions(cell_name, sizing):
    shapes = geometry(cell_name, sizing)
    cell = netlist.read_cell(ROOT / "cells" / f"{cell_name}.spice")
    assert shapes["cell"] == cell_name
    assert set(shapes["devices"]) == {device.name for device in cell.devices}
    for name, values in shapes["devices"].items():
        for key in ("ad", "as", "pd", "ps"):
            assert values[key] > 0, f"{name}.{key}"
    # the ties sit under the rails and add no area
    assert shapes["ties_um2"] == 0
    assert (shapes["tie_free_width_um"], shapes["tie_free_height_um"]) == \
        (shapes["width_um"], shapes["height_um"])


ROLES = {
    "w_inv_n": {"na", "nb"},
    "w_inv_p": {"pa", "pb"},
    "w_access": {"al", "ar"},
    "w_sw_n": {"sna", "snb"},
    "w_sw_p": {"spa", "spb"},
}
CASES_WIDTH = [("ratf2", size) for size in sorted(ROLES)] + \
    [("sram6t", size) for size in ("w_access", "w_inv_n", "w_inv_p")]


@pytest.mark.parametrize("cell_name,size", CASES_WIDTH)
def test_width_moves_its_junctions(cell_name, size, tmp_path):
    base_sizing = SIZING / f"{cell_name}.json"
    sizes = json.loads(base_sizing.read_text())["sizes"]
    base = geometry(cell_name, base_sizing)
    grown = geometry(cell_name, resized(tmp_path, cell_name, base_sizing, **{size: round(sizes[size] + 0.5, 4)}))
    for name in ROLES[size]:
        before = base["devices"][name]["ad"] + base["devices"][name]["as"]
        after = grown["devices"][name]["ad"] + grown["devices"][name]["as"]
        assert after > before, name
    assert grown["width_um"] * grown["height_um"] > base["width_um"] * base["height_um"]


def test_other_row_keeps_its_junctions(tmp_path):
    base_sizing = SIZING / "ratf2.json"
    sizes = json.loads(base_sizing.read_text())["sizes"]
    base = geometry("ratf2", base_sizing)["devices"]
    grown = geometry("ratf2", resized(tmp_path, "ratf2", base_sizing, w_inv_n=sizes["w_inv_n"] + 0.5))["devices"]
    for name in ("pa", "pb", "spa", "spb"):
        assert grown[name] == base[name], name


def test_node_totals_match_the_drawn_diffusion():
    shapes = geometry("sram6t", SIZING / "sram6t.json")["devices"]
    sizes = json.loads((SIZING / "sram6t.json").read_text())["sizes"]
    # the vss column: Gat.d, the 0.15 um stem and Gat.d between the pull-down
    # gates, the full pull-down width, and the n+ part of the stem (pSD.j
    # under the row)
    column = 2 * 0.07 + 0.15
    expected = column * sizes["w_inv_n"] + 0.15 * 0.3
    assert shapes["na"]["as"] + shapes["nb"]["as"] == pytest.approx(expected, abs=1e-4)


SIZES = [(cell, key) for cell in CELLS for key in json.loads((SIZING / f"{cell}.json").read_text())["sizes"]]
SQUARE = 0.3  # a contact's own diffusion square


def steps(value, key):
    """Larger values that stay on the same side of the contact square."""
    if key.startswith("w_") and value < SQUARE:
        return [value, round(min(value + 0.05, SQUARE - 0.005), 4), round(SQUARE - 0.005, 4)]
    return [value, round(value + 0.05, 4), round(value + 0.5, 4)]


@pytest.mark.parametrize("cell_name,size", SIZES)
def test_growing_a_size_never_shrinks_the_tile(cell_name, size, tmp_path):
    for start in (SIZING / f"{cell_name}.json", CASES / f"{cell_name}_least.json",
                  CASES / f"{cell_name}_wide.json"):
        value = json.loads(start.read_text())["sizes"][size]
        areas = []
        for grown in steps(value, size):
            shapes = geometry(cell_name, resized(tmp_path, cell_name, start, **{size: grown}))
            areas.append(shapes["width_um"] * shapes["height_um"])
        assert areas == sorted(areas), (start.name, areas)


@pytest.mark.parametrize("cell_name", CELLS)
def test_a_pull_down_as_wide_as_the_contact_square_saves_its_steps(cell_name, tmp_path):
    # Under 0.3 um the pull-down gates keep Gat.d from the q and qb contact
    # squares (0.07 + 0.07 um); at 0.3 um the contacts sit in the device's
    # own diffusion at Cnt.f (0.11 um), so the tile is 0.06 um narrower.
    start = SIZING / f"{cell_name}.json"
    narrow = geometry(cell_name, resized(tmp_path, cell_name, start, w_inv_n=SQUARE - 0.005))
    square = geometry(cell_name, resized(tmp_path, cell_name, start, w_inv_n=SQUARE))
    assert narrow["width_um"] - square["width_um"] == pytest.approx(2 * (0.07 + 0.07 - 0.11))
    assert square["height_um"] >= narrow["height_um"]


def bad(tmp_path, cell, change):
    data = json.loads((SIZING / f"{cell}.json").read_text())
    change(data)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    return path


BAD = [
    (lambda data: data["sizes"].pop("l_inv_p"), "size l_inv_p missing"),
    (lambda data: data["sizes"].update(w_access=0.145), "under the least width of 0.15 um"),
    (lambda data: data["sizes"].update(l_inv_n=0.125), "under the least length of 0.13 um"),
    (lambda data: data["sizes"].update(w_inv_n=0.3525), "off the 5 nm grid"),
    (lambda data: data["sizes"].update(w_inv_p="wide"), "not a positive number"),
    (lambda data: data["sizes"].update(w_inv_p=-0.2), "not a positive number"),
    (lambda data: data.pop("sizes"), 'no "sizes" object'),
]


@pytest.mark.parametrize("cell_name", CELLS)
@pytest.mark.parametrize("change,says", BAD)
def test_bad_sizing_fails(cell_name, change, says, tmp_path):
    result = run(cell_name, "--geometry", bad(tmp_path, cell_name, change))
    assert result.returncode != 0 and says in result.stderr and not result.stdout


@pytest.mark.parametrize("cell_name", CELLS)
def test_missing_or_garbled_file_fails(cell_name, tmp_path):
    missing = run(cell_name, "--geometry", tmp_path / "none.json")
    assert missing.returncode != 0 and "not found" in missing.stderr and not missing.stdout
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "x", "sizes": {')
    result = run(cell_name, "--geometry", garbled)
    assert result.returncode != 0 and "not valid JSON" in result.stderr and not result.stdout
    result = run(cell_name, SIZING / f"{cell_name}.json")
    assert result.returncode != 0 and not result.stdout


def test_sizes_just_at_the_limits_draw(tmp_path):
    # the least width and length of the kit are legal; one grid step under fails (BAD)
    assert geometry("ratf2", CASES / "ratf2_least.json")["width_um"] > 0


def alone(tmp_path, overrides):
    data = json.loads((SIZING / "ratf2.json").read_text())
    data["devices"] = overrides
    path = tmp_path / "ratf2_alone.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("switch,role", [("spa", "w_sw_p"), ("spb", "w_sw_p"), ("sna", "w_sw_n"), ("snb", "w_sw_n")])
def test_override_at_the_role_size_draws_the_same(switch, role, tmp_path):
    sizes = json.loads((SIZING / "ratf2.json").read_text())["sizes"]
    result = run("ratf2", "--geometry", alone(tmp_path, {switch: {"w": sizes[role]}}))
    assert result.stdout == run("ratf2", "--geometry", SIZING / "ratf2.json").stdout


def test_switch_sized_alone_moves_only_its_junctions(tmp_path):
    base = geometry("ratf2", SIZING / "ratf2.json")["devices"]
    grown = geometry("ratf2", alone(tmp_path, {"sna": {"w": 0.4}}))["devices"]
    assert grown["sna"]["as"] > base["sna"]["as"]
    assert grown["snb"] == base["snb"]


@pytest.mark.parametrize("overrides,says", [
    ({"pa": {"w": 0.5}}, "only sna, snb, spa, spb"),
    ({"spa": {"width": 0.5}}, "unknown key width"),
    ({"spa": {"w": 0.14}}, "under the least width"),
    ({"spa": {}}, "not an object with w or l"),
])
def test_bad_override_fails(overrides, says, tmp_path):
    result = run("ratf2", "--geometry", alone(tmp_path, overrides))
    assert result.returncode != 0 and says in result.stderr and not result.stdout
    result = run("sram6t", "--geometry", alone(tmp_path, {"al": {"w": 0.5}}))
    assert result.returncode != 0 and "no device of this cell can be sized alone" in result.stderr


READ_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
texts = sorted(shape.text_string for index in layout.layer_indexes()
               for shape in top.shapes(index).each() if shape.is_text())
print(top.name, len(list(top.each_inst())), " ".join(texts))
"""


@pytest.mark.parametrize("cell_name", CELLS)
def test_tile_and_array_gds(cell_name, tmp_path):
    result = run(cell_name, "--out", tmp_path, SIZING / f"{cell_name}.json")
    assert result.returncode == 0, result.stderr
    read = subprocess.run([python(), "-c", READ_GDS, str(tmp_path / f"{cell_name}.gds")],
                          capture_output=True, text=True, timeout=60)
    name, instances, *texts = read.stdout.split()
    assert (name, instances) == (cell_name, "0")
    cell = netlist.read_cell(ROOT / "cells" / f"{cell_name}.spice")
    assert set(cell.ports) | set(cell.storage_nodes()) <= set(texts)

    result = subprocess.run([python(), str(LAYOUT / "array.py"), cell_name, str(SIZING / f"{cell_name}.json"),
                             "--out", str(tmp_path)], capture_output=True, text=True, timeout=120, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    read = subprocess.run([python(), "-c", READ_GDS, str(tmp_path / f"{cell_name}_2x2.gds")],
                          capture_output=True, text=True, timeout=60)
    name, instances, *texts = read.stdout.split()
    ports = (ROOT / "cells" / "sg13g2" / f"{cell_name}_2x2.spice").read_text().splitlines()[1].split()[2:]
    assert (name, instances) == (f"{cell_name}_2x2", "4")
    assert set(ports) == set(texts)


def test_array_of_unknown_cell_fails(tmp_path):
    result = subprocess.run([python(), str(LAYOUT / "array.py"), "nocell", str(SIZING / "ratf2.json"),
                             "--out", str(tmp_path)], capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert result.returncode != 0 and "no generator for cell nocell" in result.stderr
