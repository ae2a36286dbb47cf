import json
import re

import pytest

from lowrad import floor, kits, netlist

ROOT = netlist.ROOT
SIZING = ROOT / "sizing" / "sky130"

RULES = """\
.. csv-table:: Rules
   :header: Rule, Meaning, Value (um)

   poly.1a, width of poly, 0.15
   licon.1, width of licon, 0.17
"""

CELL = """\
.. csv-table:: cell floor
   :header: Dimension, Rule, Used for, Value (um), Count

   width, poly.1a, gates, 0.15, 2
   width, licon.1, contacts, 0.17, 3
   height, size w_inv_n, row, 0.84, 1
   height, licon.1, "contact, half", 0.17, 0.5
"""


def write(tmp_path, text):
    path = tmp_path / "layout.rst"
    path.write_text("Title\n=====\n\n" + text)
    return path


def cell_floor(tmp_path, text, sizes=None):
    tables = floor.read_tables(write(tmp_path, RULES + "\n" + text))
    return floor.floor(tables, "cell", sizes or {"w_inv_n": 0.84})


def test_sums_values_times_counts(tmp_path):
    assert cell_floor(tmp_path, CELL) == (pytest.approx(0.81), pytest.approx(0.925))


@pytest.mark.parametrize("old,new,says", [
    ("0.15, 2", "0.16, 2", "poly.1a is 0.15"),
    ("0.15, 2", "wide, 2", "not a number"),
    ("poly.1a, gates", "poly.99, gates", "not in the Rules table"),
    ("size w_inv_n", "size w_inv_q", "no w_inv_q"),
    ("height, size w_inv_n, row, 0.84", "height, size w_inv_n, row, 0.85", "w_inv_n is 0.84"),
    ("width, licon.1", "depth, licon.1", "width or height"),
    ("contacts, 0.17, 3", "contacts, 0.17, 0", "count must be positive"),
    ("contacts, 0.17, 3", "contacts, 0.17", "fields"),
])
def test_garbled_rows_fail(tmp_path, old, new, says):
    with pytest.raises(floor.FloorError, match=says):
        cell_floor(tmp_path, CELL.replace(old, new))


def test_missing_tables_fail(tmp_path):
    with pytest.raises(floor.FloorError, match="no table named cell floor"):
        floor.floor(floor.read_tables(write(tmp_path, RULES)), "cell", {})
    with pytest.raises(floor.FloorError, match="no table named Rules"):
        floor.floor(floor.read_tables(write(tmp_path, CELL)), "cell", {"w_inv_n": 0.84})
    with pytest.raises(floor.FloorError, match="not found"):
        floor.read_tables(tmp_path / "none.rst")
    with pytest.raises(floor.FloorError, match="header"):
        floor.read_tables(write(tmp_path, CELL.replace("   :header: Dimension, Rule, Used for, Value (um), Count\n", "")))


def test_one_dimension_alone_fails(tmp_path):
    text = "\n".join(line for line in CELL.splitlines() if not line.strip().startswith("height"))
    with pytest.raises(floor.FloorError, match="width and height"):
        cell_floor(tmp_path, text + "\n")


def test_excess_and_a_tile_under_its_floor():
    assert floor.excess(1.1, 1.0) == pytest.approx(0.1)
    assert floor.excess(1.0, 1.0) == 0
    with pytest.raises(floor.FloorError, match="under its floor"):
        floor.excess(0.999, 1.0)
    for bad in (0.0, -1.0, float("nan"), None):
        with pytest.raises(floor.FloorError):
            floor.excess(bad, 1.0)


def test_equal_terms_just_past_in_both_orders():
    assert floor.equal_terms(0.0100, 0.0101)
    assert floor.equal_terms(0.01, 0.01)
    assert not floor.equal_terms(0.0101, 0.0100)
    assert not floor.equal_terms(0.05, 0.0)
    assert floor.equal_terms(0.0, 0.05)


def test_committed_tiles_against_their_floors():
    # the own 6T may not exceed its floor by a larger fraction than ratf2 does
    rows = floor.report("sky130")
    for cell, row in rows.items():
        assert row["excess"] < 0.10, (cell, row)
    assert floor.equal_terms(rows["sram6t"]["excess"], rows["ratf2"]["excess"]), rows


def test_floor_tables_hold_the_committed_sizing():
    # the tables are written for the committed sizes; another sizing fails
    sizes = json.loads((SIZING / "sram6t.json").read_text())["sizes"]
    tables = floor.read_tables()
    floor.floor(tables, "sram6t", sizes)
    with pytest.raises(floor.FloorError, match="w_inv_n is 1.0"):
        floor.floor(tables, "sram6t", dict(sizes, w_inv_n=1.0))


def test_each_kit_reads_its_own_document():
    assert floor.document("sky130") == floor.DOC
    assert floor.document("sg13g2").name == "layout_sg13g2.rst"
    with pytest.raises(kits.KitError, match="nokit"):
        floor.document("nokit")


def test_sg13g2_tiles_are_drawn_at_their_floors():
    rows = floor.report("sg13g2")
    assert set(rows) == {"ratf2", "sram6t"}
    for cell, row in rows.items():
        assert row["excess"] == pytest.approx(0, abs=1e-9), (cell, row)
        assert (row["floor_width_um"], row["floor_height_um"]) == (row["width_um"], row["height_um"]), cell
    assert floor.equal_terms(rows["sram6t"]["excess"], rows["ratf2"]["excess"])


def test_sg13g2_floor_tables_hold_the_committed_sizing():
    tables = floor.read_tables(floor.document("sg13g2"))
    for cell in ("ratf2", "sram6t"):
        sizes = json.loads((ROOT / "sizing" / "sg13g2" / f"{cell}.json").read_text())["sizes"]
        floor.floor(tables, cell, sizes)
        wider = round(sizes["w_inv_n"] + 0.05, 3)
        with pytest.raises(floor.FloorError, match=f"w_inv_n is {wider}"):
            floor.floor(tables, cell, dict(sizes, w_inv_n=wider))


def test_sg13g2_rules_table_gives_the_generators_values():
    # every rule of the table is one the generators name beside its value
    source = (ROOT / "layout" / "sg13g2" / "common.py").read_text()
    drawn = {name: int(value) / 1000 for value, name in re.findall(r'": (\d+),\s+# ([\w.]+)$', source, re.M)}
    rules = floor.rule_values(floor.read_tables(floor.document("sg13g2")))
    assert rules and set(rules) <= set(drawn), set(rules) - set(drawn)
    for name, value in rules.items():
        assert value == pytest.approx(drawn[name]), name
