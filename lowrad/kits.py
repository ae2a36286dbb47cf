"""Process kits known to lowrad."""

import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Kit:
    name: str
    devices: dict
    prefix: str
    unit: str
    vdd: float
    min_width_um: float
    min_length_um: float
    grid_um: float
    corners: tuple = field(default_factory=tuple)
    pdk: str = ""
    layout: str = "tcl"
    # ngspice variables that the kit's own start-up file sets, which change
    # how the models read (ngbehavior) and must be set before a deck is parsed
    startup: tuple = ()
    startup_file: str = ""

    def root(self):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set")
        return Path(pdk_root)

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        known = ", ".join(c.name for c in self.corners)
        raise KitError(f"kit {self.name} has no corner {name!r} (known: {known})")

    def model_lines(self, process):
        """SPICE lines that load the models of one process corner."""
        if self.name == "sky130":
            # the section's own cards: ngspice reads them in about 1 s, and
            # .lib of the same section in about 6 s
            library = self.root() / "sky130A/libs.tech/combined/sky130.lib.spice"
            if not library.is_file():
                raise KitError(f"model library not found: {library}")
            return section_lines(library, process)
        if self.name == "sg13g2":
            library = self.root() / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
            section = f"mos_{process}"
        else:
            raise KitError(f"no model set-up for kit {self.name}")
        if not library.is_file():
            raise KitError(f"model library not found: {library}")
        return [f".lib {library} {section}"]

    def osdi(self):
        """Compiled device models that ngspice must load before the deck."""
        if self.name != "sg13g2":
            return []
        folder = self.root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
        found = sorted(folder.glob("*.osdi"))
        if not found:
            raise KitError(f"no compiled models (*.osdi) in {folder}")
        return found

    def init_lines(self):
        """Lines for a deck's .control block that load the compiled models
        before the circuit is read, for ngspice -b and for lowrad's engine."""
        return [f"pre_osdi {path}" for path in self.osdi()]

    def startup_text(self):
        """A .spiceinit for the kit, so that ngspice -b beside it runs a deck as the engine does."""
        lines = [f"* ngspice start-up for {self.name}, as the kit's {self.startup_file} sets it; "
                 "written by lowrad"]
        return "\n".join(lines + list(self.startup)) + "\n"

    def size(self, value_um):
        """A width or length in the rendered netlist's unit."""
        text = f"{value_um:.4f}".rstrip("0").rstrip(".")
        return text + ("u" if self.unit == "m" else "")


QUOTES = "\"'"


def section_lines(library, section):
    """The .param and .include lines of one section of a model library, with whole paths.

    A .lib line inside the section is written out in the same way. Any other
    card fails, so that a library of another shape is never read half.
    """
    library = Path(library)
    lines, inside, found = [], False, False
    for number, line in enumerate(library.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if not inside:
            if keyword == ".lib" and len(words) == 2 and words[1] == section:
                inside = found = True
            continue
        if keyword == ".endl":
            break
        if keyword == ".param":
            lines.append(line.strip())
        elif keyword == ".include" and len(words) == 2:
            lines.append(f".include {library.parent / words[1].strip(QUOTES)}")
        elif keyword == ".lib" and len(words) == 3:
            lines += section_lines(library.parent / words[1].strip(QUOTES), words[2])
        else:
            raise KitError(f"{library}:{number}: cannot read section {section}: {line.strip()}")
    else:
        if inside:
            raise KitError(f"{library}: section {section} has no .endl")
    if not found:
        raise KitError(f"{library}: no section {section}")
    return lines


SKY130 = Kit(
    name="sky130",
    devices={"nlv": "sky130_fd_pr__nfet_01v8", "plv": "sky130_fd_pr__pfet_01v8"},
    prefix="X",
    unit="um",
    vdd=1.8,
    min_width_um=0.42,
    min_length_um=0.15,
    grid_um=0.005,
    corners=(
        Corner("tt", "tt", 1.8, 25),
        Corner("slow_hot", "ss", 1.62, 100),
        Corner("fast_cold", "ff", 1.98, -40),
        Corner("fast_hot", "ff", 1.98, 100),
    ),
    pdk="sky130A",
    startup=("set ngbehavior=hsa", "set ng_nomodcheck"),
    startup_file="sky130A/libs.tech/ngspice/spinit",
)

SG13G2 = Kit(
    name="sg13g2",
    devices={"nlv": "sg13_lv_nmos", "plv": "sg13_lv_pmos"},
    prefix="X",
    unit="m",
    vdd=1.2,
    min_width_um=0.15,
    min_length_um=0.13,
    grid_um=0.005,
    corners=(
        Corner("tt", "tt", 1.2, 25),
        Corner("slow_hot", "ss", 1.08, 100),
        Corner("fast_cold", "ff", 1.32, -40),
        Corner("fast_hot", "ff", 1.32, 100),
    ),
    pdk="ihp-sg13g2",
    layout="py",
    startup_file="ihp-sg13g2/libs.tech/ngspice/.spiceinit",
)

KITS = {"sky130": SKY130, "sg13g2": SG13G2}


def from_pdk(pdk):
    """The kit of a $PDK value, as signoff sets it for a bench command."""
    for kit in KITS.values():
        if kit.pdk == pdk:
            return kit
    known = ", ".join(sorted(kit.pdk for kit in KITS.values()))
    raise KitError(f"no kit for PDK {pdk!r} (known: {known})")


def get(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit {name!r} (known: {known})") from None
