"""The process kit: where its files lie, and the devices that Douse may draw."""

import os
from dataclasses import dataclass
from pathlib import Path

KITS = {"sky130": "sky130A"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
DEVICES = {
    "nfet_01v8_lvt": {"polarity": "n", "min_l": 0.15, "min_w": 0.42},
    "pfet_01v8_lvt": {"polarity": "p", "min_l": 0.35, "min_w": 0.42},
    "nfet_03v3_nvt": {"polarity": "n", "min_l": 0.5, "min_w": 0.42},
}
# Our own floor on every L, above the kit's 0.15 um for nfet_01v8_lvt
MIN_L = 0.35
# Every PMOS that sits off with its gate at its source is at least this long, to keep leakage at 125 C low.
LOGIC_PMOS_MIN_L = 1.0


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def models(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    def model_lines(self, corner, mismatch=False):
        if corner not in CORNERS:
            raise KitError(f"unknown corner {corner!r}; the kit has {', '.join(CORNERS)}")
        section = corner + ("_mm" if mismatch else "")
        return [f".lib {self.models} {section}"]


def open_kit(name="sky130", pdk_root=None):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; Douse knows {', '.join(KITS)}")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "")) / KITS[name]
    if not (root / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        raise KitError(f"the kit {name} is not installed under {root.parent} (set PDK_ROOT)")
    return Kit(name, root)


def known(device):
    if device not in DEVICES:
        raise KitError(f"unknown device {device!r}; Douse draws {', '.join(DEVICES)}")


def least_length(device):
    known(device)
    return max(DEVICES[device]["min_l"], MIN_L)


def model_name(device):
    known(device)
    return f"sky130_fd_pr__{device}"
