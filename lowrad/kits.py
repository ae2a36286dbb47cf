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
            library = self.root() / "sky130A/libs.tech/combined/sky130.lib.spice"
            if not library.is_file():
                raise KitError(f"model library not found: {library}")
            return [f".lib {library} {process}"]
        raise KitError(f"no model set-up for kit {self.name}")

    def size(self, value_um):
        """A width or length in the rendered netlist's unit."""
        text = f"{value_um:.4f}".rstrip("0").rstrip(".")
        return text + ("u" if self.unit == "m" else "")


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
)

# SG13G2 (sg13_lv_nmos, sg13_lv_pmos at 1.2 V, sizes in metres) is added with its layouts
KITS = {"sky130": SKY130}


def get(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit {name!r} (known: {known})") from None
