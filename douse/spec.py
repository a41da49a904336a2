"""The modulator specification, read from specs/NAME.toml."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from douse.kit import CORNERS, KITS


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Spec:
    path: Path
    table: dict

    @property
    def name(self):
        return self.table["name"]

    @property
    def kit(self):
        return self.table["kit"]

    def section(self, name):
        if name not in self.table:
            raise SpecError(f"{self.path}: no [{name}] section")
        return self.table[name]

    @property
    def corner_vdd(self):
        """Supply of each process corner at sign-off, {corner: V}."""
        found = self.section("supply").get("corner_vdd")
        if found is None:
            raise SpecError(f"{self.path}: [supply] has no corner_vdd")
        return dict(found)

    def cell(self, role):
        cells = self.section("cells")
        if role not in cells:
            raise SpecError(f"{self.path}: [cells] names no {role}")
        return cells[role]


REQUIRED = {
    "modulator": {"order": int, "bits": int, "fs_hz": float, "osr": int, "band_hz": float},
    "supply": {"vdd": float, "vdd_min": float, "vdd_max": float, "temps": list, "corners": list},
    "cells": {"top": str, "cmp": str},
}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"no specification at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path} is not valid TOML: {error}") from None
    for key in ("name", "kit"):
        if not isinstance(table.get(key), str):
            raise SpecError(f"{path}: '{key}' must be a string")
    if table["kit"] not in KITS:
        raise SpecError(f"{path}: unknown kit {table['kit']!r}; Douse knows {', '.join(KITS)}")
    for section, keys in REQUIRED.items():
        entries = table.get(section)
        if not isinstance(entries, dict):
            raise SpecError(f"{path}: no [{section}] section")
        for key, kind in keys.items():
            value = entries.get(key)
            ok = isinstance(value, (int, float)) and not isinstance(value, bool) if kind is float else isinstance(value, kind)
            if not ok:
                raise SpecError(f"{path}: [{section}] {key} must be {kind.__name__}, not {value!r}")
    supply = table["supply"]
    if not supply["vdd_min"] <= supply["vdd"] <= supply["vdd_max"]:
        raise SpecError(f"{path}: vdd {supply['vdd']} lies outside {supply['vdd_min']} to {supply['vdd_max']}")
    if unknown := [corner for corner in supply["corners"] if corner not in CORNERS]:
        raise SpecError(f"{path}: unknown corners {unknown}")
    if "corner_vdd" in supply:
        supplies = supply["corner_vdd"]
        if not isinstance(supplies, dict) or sorted(supplies) != sorted(supply["corners"]):
            raise SpecError(f"{path}: [supply] corner_vdd must give the supply of each corner, "
                            f"{', '.join(supply['corners'])}, not {supplies!r}")
        for corner, value in supplies.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not supply["vdd_min"] <= value <= supply["vdd_max"]:
                raise SpecError(f"{path}: [supply] corner_vdd.{corner} = {value!r} lies outside "
                                f"{supply['vdd_min']} to {supply['vdd_max']}")
    return Spec(path, table)
