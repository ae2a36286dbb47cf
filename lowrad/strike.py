"""Strike current sources and the cell wrapper that carries them."""

import math
from dataclasses import dataclass
from pathlib import Path

from lowrad import netlist, spice

# double exponential, collection and funnel
TF = 164e-12
TR = 50e-12
# the step is held at 10 ps or less over this window from the strike's start
WINDOW = 1e-9
PACE_STEP = 10e-12
CHARGE_TOLERANCE = 0.02
SUFFIX = {"n+": "n", "p+": "p"}


class StrikeError(ValueError):
    pass


def peak_current(charge):
    """Peak of Q/(tf - tr) (exp(-t/tf) - exp(-t/tr)), whose integral is Q."""
    return charge / (TF - TR)


def current(time, charge, start=0.0):
    """The strike current at the given times, zero before start."""
    import numpy as np

    elapsed = np.asarray(time, dtype=float) - start
    shape = np.exp(-np.clip(elapsed, 0, None) / TF) - np.exp(-np.clip(elapsed, 0, None) / TR)
    return np.where(elapsed > 0, peak_current(charge) * shape, 0.0)


def peak_time():
    return TR * TF / (TF - TR) * math.log(TF / TR)


@dataclass(frozen=True)
class Site:
    """A storage node of a cell and one diffusion kind on it."""
    cell: str
    node: str
    kind: str

    @property
    def tag(self):
        return f"{self.node}_{SUFFIX[self.kind]}"

    @property
    def source(self):
        return f"istrike_{self.tag}"

    @property
    def parameter(self):
        """Charge of this site's strike, in fC."""
        return f"q_{self.cell}_{self.tag}"

    def __str__(self):
        return f"{self.node} {self.kind}"


def source_line(site, vdd="vdd", vss="vss", start="ts"):
    """A strike source whose charge in fC is the site's .param.

    An n+ drain collects electrons, so the current leaves the node for vss.
    A p+ drain in the n-well collects holes, so the current comes from vdd.
    ngspice's exp() with both delays equal is exactly the double exponential.
    """
    if site.kind not in SUFFIX:
        raise StrikeError(f"unknown diffusion kind {site.kind!r} on {site.node}")
    plus, minus = (site.node, vss) if site.kind == "n+" else (vdd, site.node)
    peak = f"{{{site.parameter}*1e-15/({TF:g}-{TR:g})}}"
    return (f"{site.source.capitalize()} {plus} {minus} dc 0 "
            f"exp(0 {peak} {{{start}}} {TR:g} {{{start}}} {TF:g})")


def pace_line(start="ts", name="Vpace", window=WINDOW):
    """A source with a corner every 10 ps over the window from start.

    Every PWL corner is a breakpoint, so the transient cannot step across the
    strike even with a large maximum step elsewhere.
    """
    points = round(window / PACE_STEP)
    corners = ["0 0"] + [f"{{{start}+{index * PACE_STEP:g}}} 0" for index in range(points + 1)]
    return f"{name} pace 0 pwl({' '.join(corners)})\nRpace pace 0 1k"


def charge_of(time, current_trace):
    """Charge of a current over the accepted time points (trapezoids)."""
    import numpy as np

    time = np.asarray(time, dtype=float)
    current_trace = np.asarray(current_trace, dtype=float)
    if time.size < 2 or time.size != current_trace.size:
        raise StrikeError("strike current and time differ in length or are empty")
    return float(np.sum((current_trace[1:] + current_trace[:-1]) * np.diff(time)) / 2)


def check_charge(delivered, charge):
    """Fails when the delivered charge is more than 2 % off the asked one."""
    if charge == 0:
        if abs(delivered) > 1e-18:
            raise StrikeError(f"a zero strike delivered {delivered * 1e15:.4g} fC")
        return
    error = abs(delivered - charge) / abs(charge)
    if error > CHARGE_TOLERANCE:
        raise StrikeError(f"strike delivered {delivered * 1e15:.4g} fC of {charge * 1e15:.4g} fC "
                          f"({error * 100:.1f} % off, limit {CHARGE_TOLERANCE * 100:g} %)")


@dataclass
class Wrapper:
    name: str
    text: str
    ports: list
    sites: list
    data: tuple     # nodes at the stored value, nodes at its complement

    @property
    def refreshed(self):
        return "rl" in self.ports and "rlb" in self.ports


def wrapper(netlist_path, cell, kit, name=None):
    """The cell's subcircuit, copied, with a strike source on each site.

    The storage nodes and their diffusion kinds are read from the devices of
    the netlist itself and must equal those of the kit-neutral netlist, so a
    label lost in the layout or a garbled device line fails here.
    """
    try:
        subckt = spice.read_subckt(netlist_path, cell)
        models = {model: kind for kind, model in kit.devices.items()}
        devices = spice.transistors(subckt, models)
    except spice.SpiceError as error:
        raise StrikeError(str(error)) from None
    for supply in ("vdd", "vss"):
        if supply not in subckt.ports:
            raise StrikeError(f"{subckt.path}: subcircuit {cell} lacks port {supply}")
    found = spice.diffusions(devices, subckt.ports)

    source = netlist.ROOT / "cells" / f"{cell}.spice"
    try:
        neutral = netlist.read_cell(source)
        expected = neutral.storage_nodes()
        data = neutral.data_nodes()
    except netlist.NetlistError as error:
        raise StrikeError(str(error)) from None
    if found != expected:
        missing = sorted(set(expected) - set(found))
        extra = sorted(set(found) - set(expected))
        changed = sorted(net for net in set(found) & set(expected) if found[net] != expected[net])
        raise StrikeError(
            f"{Path(netlist_path)}: storage nodes of {cell} differ from {netlist.relative(source)}"
            f" (missing {missing}, unexpected {extra}, other diffusion on {changed})")

    sites = [Site(cell, node, kind) for node, kinds in found.items() for kind in kinds]
    name = name or f"{cell}_strike"
    lines = subckt.text(name).splitlines()
    body = lines[:-1] + ["* strike sources"] + [source_line(site) for site in sites] + lines[-1:]
    return Wrapper(name, "\n".join(body), subckt.ports, sites, data)
