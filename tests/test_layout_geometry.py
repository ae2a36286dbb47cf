import json
import shutil
import subprocess

import pytest

from lowrad import netlist

ROOT = netlist.ROOT
LAYOUT = ROOT / "layout" / "sky130"
SIZING = ROOT / "sizing" / "sky130"
# the override tests start from a fixed sizing, which a new search leaves alone
EARLIER = ROOT / "tests" / "cases" / "sizing" / "ratf2_earlier.json"
CELLS = ["ratf2", "sram6t", "ratf1", "dice"]

def run(cell, sizing):
    return subprocess.run(["tclsh", str(LAYOUT / f"{cell}.tcl"), "--geometry", str(sizing)],
                          capture_output=True, text=True, timeout=60, cwd=ROOT)


def geometry(cell, sizing):
    result = run(cell, sizing)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def resized(tmp_path, cell, **changes):
    data = json.loads((SIZING / f"{cell}.json").read_text())
    for key, step in changes.items():
        data["sizes"][key] = round(data["sizes"][key] + step, 4)
    path = tmp_path / f"{cell}.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("cell_name", CELLS)
def test_every_device_has_junctions(cell_name):
    shapes = geometry(cell_name, SIZING / f"{cell_name}.json")
    cell = netlist.read_cell(ROOT / "cells" / f"{cell_name}.spice")
    assert shapes["cell"] == cell_name
    assert shapes["width_um"] > 0 and shapes["height_um"] > 0
    area = shapes["width_um"] * shapes["height_um"]
    tie_free = shapes["tie_free_width_um"] * shapes["tie_free_height_um"]
    assert 0 < tie_free <= area
    assert shapes["ties_um2"] == pytest.approx(area - tie_free, abs=1e-4)
    assert set(shapes["devices"]) == {device.name for device in cell.devices}
    for name, values in shapes["devices"].items():
        for key in ("ad", "as", "pd", "ps"):
            assert values[key] > 0, f"{name}.{key}"


def test_ties_add_no_area():
    # every tile folds its taps into bands it needs anyway
    for cell in CELLS:
        shapes = geometry(cell, SIZING / f"{cell}.json")
        assert shapes["ties_um2"] == 0, cell
        assert shapes["tie_free_width_um"] == shapes["width_um"]


ROLES = {
    "w_inv_n": {"na", "nb", "n0", "n1", "n2", "n3"},
    "w_inv_p": {"pa", "pb", "p0", "p1", "p2", "p3"},
    "w_access": {"al", "ar", "a0", "a1", "a2", "a3"},
    "w_sw_n": {"sna", "snb"},
    "w_sw_p": {"spa", "spb"},
}


CASES = [(cell, size) for cell in ("ratf2", "ratf1") for size in sorted(ROLES)] + \
    [(cell, size) for cell in ("sram6t", "dice") for size in ("w_access", "w_inv_n", "w_inv_p")]


def test_tclsh_is_there():
    assert shutil.which("tclsh"), "tclsh is needed by the layout generators"


@pytest.mark.parametrize("cell_name,size", CASES)
def test_width_moves_its_junctions(cell_name, size, tmp_path):
    base_sizing = SIZING / f"{cell_name}.json"
    base = geometry(cell_name, base_sizing)["devices"]
    grown = geometry(cell_name, resized(tmp_path, cell_name, **{size: 0.5}))["devices"]
    for name in base:
        before = base[name]["ad"] + base[name]["as"]
        after = grown[name]["ad"] + grown[name]["as"]
        if name in ROLES[size]:
            assert after > before, name
    # the other row's devices keep their junctions
    others = {"w_inv_n": ("pa", "p0"), "w_inv_p": ("na", "n0"), "w_access": ("pa", "p0"),
              "w_sw_n": ("na",), "w_sw_p": ("na",)}
    other = next(name for name in others[size] if name in base)
    assert grown[other]["ad"] == pytest.approx(base[other]["ad"])
    assert grown[other]["as"] == pytest.approx(base[other]["as"])


def test_node_totals_match_the_drawn_diffusion():
    shapes = geometry("sram6t", SIZING / "sram6t.json")["devices"]
    sizes = json.loads((SIZING / "sram6t.json").read_text())["sizes"]

    # vss column between na and nb: contact plus 55 nm to each gate, full nfet width
    column = 2 * 0.055 + 0.17
    assert shapes["na"]["as"] + shapes["nb"]["as"] == pytest.approx(column * sizes["w_inv_n"], abs=1e-4)
    assert shapes["na"]["ps"] + shapes["nb"]["ps"] == pytest.approx(2 * column, abs=1e-4)

    # q: nfet column with a width step 250 nm from the wider gate, plus the end of the pfet row
    step_column = 0.33
    n_area = 0.25 * sizes["w_inv_n"] + (step_column - 0.25) * sizes["w_access"]
    p_area = (0.125 + step_column / 2) * sizes["w_inv_p"]
    drawn = shapes["al"]["as"] + shapes["na"]["ad"] + shapes["pa"]["ad"]
    assert drawn == pytest.approx(n_area + p_area, abs=2e-4)


def smallest(tmp_path, cell):
    data = json.loads((SIZING / f"{cell}.json").read_text())
    for key in data["sizes"]:
        data["sizes"][key] = 0.42 if key.startswith("w_") else 0.15
    path = tmp_path / f"{cell}_smallest.json"
    path.write_text(json.dumps(data))
    return path


SIZES = [(cell, key) for cell in CELLS
         for key in json.loads((SIZING / f"{cell}.json").read_text())["sizes"]]


@pytest.mark.parametrize("cell_name,size", SIZES)
def test_growing_a_size_never_shrinks_the_tile(cell_name, size, tmp_path):
    # the generators fall back to looser contact placements where the tight
    # ones no longer fit, and each fallback must cost area, not save it
    for start in (SIZING / f"{cell_name}.json", smallest(tmp_path, cell_name)):
        data = json.loads(start.read_text())
        areas = []
        for step in (0, 0.05, 0.5):
            grown = dict(data, sizes=dict(data["sizes"], **{size: round(data["sizes"][size] + step, 4)}))
            path = tmp_path / f"{cell_name}_{step}.json"
            path.write_text(json.dumps(grown))
            shapes = geometry(cell_name, path)
            areas.append(shapes["width_um"] * shapes["height_um"])
        assert areas == sorted(areas), (start.name, areas)


@pytest.mark.parametrize("cell_name", CELLS)
def test_bad_sizing_fails(cell_name, tmp_path):
    missing = run(cell_name, tmp_path / "none.json")
    assert missing.returncode != 0 and "not found" in missing.stderr and not missing.stdout

    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "x", "sizes": {')
    result = run(cell_name, garbled)
    assert result.returncode != 0 and result.stderr and not result.stdout

    data = json.loads((SIZING / f"{cell_name}.json").read_text())
    del data["sizes"]["l_inv_p"]
    short = tmp_path / "short.json"
    short.write_text(json.dumps(data))
    result = run(cell_name, short)
    assert result.returncode != 0 and "l_inv_p" in result.stderr and not result.stdout


SWITCHES = {"spa": "w_sw_p", "spb": "w_sw_p", "sna": "w_sw_n", "snb": "w_sw_n"}


def sized_alone(tmp_path, overrides):
    data = json.loads(EARLIER.read_text())
    data["devices"] = overrides
    path = tmp_path / "ratf2_alone.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("switch", sorted(SWITCHES))
def test_override_at_the_role_size_draws_the_same(switch, tmp_path):
    sizes = json.loads(EARLIER.read_text())["sizes"]
    alone = sized_alone(tmp_path, {switch: {"w": sizes[SWITCHES[switch]]}})
    assert run("ratf2", alone).stdout == run("ratf2", EARLIER).stdout


def test_one_pmos_switch_narrower(tmp_path):
    base = geometry("ratf2", EARLIER)
    alone = geometry("ratf2", sized_alone(tmp_path, {"spa": {"w": 0.64}, "spb": {"w": 0.42}}))
    assert (alone["width_um"], alone["height_um"]) == (base["width_um"], base["height_um"])
    for switch in ("spa", "spb"):
        assert alone["devices"][switch]["as"] < base["devices"][switch]["as"]
    assert alone["devices"]["spb"]["as"] < alone["devices"]["spa"]["as"]
    for name in ("na", "nb", "al", "ar", "sna", "snb"):
        assert alone["devices"][name] == base["devices"][name], name


def test_nmos_switch_wider_than_its_twin(tmp_path):
    base = geometry("ratf2", EARLIER)
    alone = geometry("ratf2", sized_alone(tmp_path, {"sna": {"w": 0.6}}))
    assert alone["devices"]["sna"]["as"] > base["devices"]["sna"]["as"]
    assert alone["devices"]["snb"]["as"] == pytest.approx(base["devices"]["snb"]["as"])


@pytest.mark.parametrize("overrides,message", [
    ({"xyz": {"w": 0.64}}, "only sna, snb, spa, spb"),
    ({"pa": {"w": 0.84}}, "only sna, snb, spa, spb"),
    ({"spa": {"width": 0.64}}, "unknown key width"),
    ({"spa": {"w": 0}}, "not a positive number"),
    ({"spa": {"w": "wide"}}, "not a positive number"),
    ({"spa": {}}, "not an object with w or l"),
])
def test_bad_override_fails(overrides, message, tmp_path):
    result = run("ratf2", sized_alone(tmp_path, overrides))
    assert result.returncode != 0 and message in result.stderr and not result.stdout
