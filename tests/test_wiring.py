import pytest

from lowrad import netlist, wiring

ROOT = netlist.ROOT
CASES = ROOT / "tests" / "cases" / "wiring"
RENDERED = ROOT / "cells" / "sky130"


# Capacitors of an extracted cell

def test_capacitors_on_storage_nodes():
    found = wiring.extract(CASES / "sram6t.spice", "sram6t")
    assert [entry[:2] for entry in found] == [
        ["q", "vss"], ["vss", "qb"], ["bl", "q"], ["q", "qb"], ["qb", "wl"], ["qb", "vdd"]]
    assert [entry[2] for entry in found] == pytest.approx(
        [0.29e-15, 2.5e-16, 44e-18, 1.5e-16, 0.088e-15, 0.2e-15])


@pytest.mark.parametrize("text, value", [
    ("0.29f", 0.29e-15), ("44a", 44e-18), ("1.5e-4p", 1.5e-16), ("0.088fF", 0.088e-15),
    ("0.2F", 0.2e-15), ("3.1P", 3.1e-12), ("2.5e-16", 2.5e-16), ("0.01n", 1e-11),
])
def test_capacitance_suffixes(text, value):
    assert wiring.farads(text, "here") == pytest.approx(value)


@pytest.mark.parametrize("text, message", [
    ("0f", "not positive"), ("-0.29f", "not positive"), ("1.2u", "cannot read"),
    ("fF", "cannot read"), ("0.2ff1", "cannot read"),
])
def test_bad_capacitance_fails(text, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.farads(text, "here")


@pytest.mark.parametrize("name, message", [
    ("sram6t_bare_qb", "no wiring capacitance on qb of sram6t"),
    ("sram6t_garbled", "cannot read capacitor: C2 bl q"),
    ("sram6t_zero", "capacitance 0f is not positive"),
    ("sram6t_negative", "capacitance -0.29f is not positive"),
    ("missing", "netlist not found"),
])
def test_bad_extraction_fails(name, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.extract(CASES / f"{name}.spice", "sram6t")


def test_extraction_without_the_cell_fails():
    with pytest.raises(wiring.WiringError, match="no .subckt ratf2"):
        wiring.extract(CASES / "sram6t.spice", "ratf2")


# Records

def test_record_round_trip(tmp_path):
    found = wiring.extract(CASES / "sram6t.spice", "sram6t")
    out = tmp_path / "sram6t.wiring.json"
    wiring.write_record(out, "sram6t", "sky130", "tests/cases/wiring/sram6t.spice", found,
                        "a hand-written case")
    assert wiring.read_record(out, "sram6t") == found


@pytest.mark.parametrize("name, cell, message", [
    ("garbled", "sram6t", "not a wiring record"),
    ("ratf2_for_sram6t", "sram6t", "wiring of 'ratf2', not sram6t"),
    ("short_entry", "sram6t", "not a wiring record"),
    ("negative", "sram6t", "not a wiring record"),
    ("no_capacitors", "sram6t", "not a wiring record"),
    ("missing", "sram6t", "wiring record not found"),
])
def test_bad_record_fails(name, cell, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.read_record(CASES / f"{name}.wiring.json", cell)


@pytest.mark.parametrize("cell", ["ratf2", "sram6t"])
def test_committed_record_covers_every_storage_node(cell):
    capacitors = wiring.read_record(wiring.record_path("sky130", cell), cell)
    touched = {net for first, second, _ in capacitors for net in (first, second)}
    assert set(wiring.storage_nodes(cell)) <= touched
    assert all(0 < value < 1e-15 for _, _, value in capacitors)


# Capacitors in a rendered netlist

CAPACITORS = [["q", "vss", 2.9e-16], ["qb", "wl", 8.8e-17]]


def test_capacitors_go_before_the_ends():
    text = (RENDERED / "sram6t.spice").read_text()
    lines = wiring.add(text, "sram6t", CAPACITORS, "a test").splitlines()
    end = lines.index(".ends sram6t")
    assert lines[end - 2:end] == ["Cwire0 q vss 2.9e-16", "Cwire1 qb wl 8.8e-17"]
    assert lines[end - 3].startswith("* wiring capacitance")
    assert lines[:end - 3] == text.splitlines()[:end - 3]


def test_capacitors_go_into_the_named_subcircuit():
    both = (RENDERED / "ratf2.spice").read_text() + (RENDERED / "sram6t.spice").read_text()
    lines = wiring.add(both, "sram6t", CAPACITORS, "a test").splitlines()
    assert lines.index("Cwire1 qb wl 8.8e-17") == lines.index(".ends sram6t") - 1
    assert lines.index(".ends ratf2") < lines.index("Cwire0 q vss 2.9e-16")


def test_a_missing_subcircuit_fails():
    text = (RENDERED / "sram6t.spice").read_text()
    with pytest.raises(wiring.WiringError, match="expected one .subckt ratf2"):
        wiring.add(text, "ratf2", CAPACITORS, "a test")


def test_a_net_the_netlist_lacks_fails():
    text = (RENDERED / "sram6t.spice").read_text()
    with pytest.raises(wiring.WiringError, match="names net xpa"):
        wiring.add(text, "sram6t", [["xpa", "vdd", 1e-16]], "a test")
