"""The sweep grid of the gm/ID tables, read from the [gmid] record of a specification."""

import math
from dataclasses import dataclass

from douse.kit import DEVICES, KitError, least_length

# Noise is read at these two frequencies; the drain thermal noise is white, so either serves for it.
FREQUENCIES = (10.0, 1000.0)


class GridError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    """Finger widths and lengths in um, biases in V. PMOS biases are magnitudes (source above gate, drain, body)."""

    lengths: dict
    widths: tuple
    vgs_min: float
    vgs_step: float
    vgs_max: float
    vds: tuple
    vsb: tuple
    temps: tuple
    corners: tuple
    supplies: dict

    @property
    def vgs(self):
        count = round((self.vgs_max - self.vgs_min) / self.vgs_step) + 1
        return tuple(round(self.vgs_min + index * self.vgs_step, 9) for index in range(count))

    def devices(self):
        """(device, L, W) of every tabulated transistor, in deck order."""
        return [(device, length, width) for device, lengths in self.lengths.items()
                for length in lengths for width in self.widths]

    @property
    def noise_vds(self):
        # The drain current noise is tabulated with the body at the source and the drain off the source.
        return tuple(value for value in self.vds if value > 0)


def _numbers(where, values, least=0.0):
    if not isinstance(values, list) or not values:
        raise GridError(f"{where} must be a list of numbers, not {values!r}")
    for value in values:
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise GridError(f"{where} holds {value!r}, which is no number")
        if value < least:
            raise GridError(f"{where} holds {value}, under {least}")
    if sorted(values) != values or len(set(values)) != len(values):
        raise GridError(f"{where} must rise strictly")
    return tuple(float(value) for value in values)


def grid(spec):
    record = spec.section("gmid")
    supply = spec.section("supply")
    lengths = record.get("lengths")
    if not isinstance(lengths, dict) or not lengths:
        raise GridError(f"{spec.path}: [gmid.lengths] must name each device with its lengths")
    table = {}
    for device, values in lengths.items():
        if device not in DEVICES:
            raise KitError(f"{spec.path}: [gmid.lengths] names unknown device {device!r}; Douse draws {', '.join(DEVICES)}")
        table[device] = _numbers(f"{spec.path}: [gmid.lengths] {device}", values, least_length(device))
        if len(table[device]) < 2:
            raise GridError(f"{spec.path}: [gmid.lengths] {device} needs at least two lengths to interpolate between")
    widths = _numbers(f"{spec.path}: [gmid] widths", record.get("widths"), 0.42)
    bottom, step, top = record.get("vgs_min"), record.get("vgs_step"), record.get("vgs_max")
    for name, value in (("vgs_min", bottom), ("vgs_step", step), ("vgs_max", top)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise GridError(f"{spec.path}: [gmid] {name} must be a voltage, not {value!r}")
    if not step > 0 or not bottom <= 0 < top:
        raise GridError(f"{spec.path}: [gmid] the gate sweep must run from vgs_min at or below 0 up to vgs_max "
                        f"in steps above 0, not {bottom} to {top} in {step}")
    steps = (top - bottom) / step
    if abs(steps - round(steps)) > 1e-6 or abs(bottom / step - round(bottom / step)) > 1e-6:
        raise GridError(f"{spec.path}: [gmid] vgs_min {bottom} and vgs_max {top} must lie on 0 plus whole steps of {step}")
    vds = _numbers(f"{spec.path}: [gmid] vds", record.get("vds"))
    vsb = _numbers(f"{spec.path}: [gmid] vsb", record.get("vsb"))
    if vsb[0] != 0:
        raise GridError(f"{spec.path}: [gmid] vsb must start at 0, where the noise is tabulated")
    if not any(value > 0 for value in vds):
        raise GridError(f"{spec.path}: [gmid] vds needs a value above 0 for the noise")
    high = supply["vdd_max"]
    for name, values in (("vds", vds), ("vsb", vsb), ("vgs", (top,))):
        if values[-1] < high - 1e-9:
            raise GridError(f"{spec.path}: [gmid] {name} must reach the highest supply, {high} V")
    return Grid(table, widths, float(bottom), float(step), float(top), vds, vsb,
                tuple(float(value) for value in supply["temps"]), tuple(supply["corners"]),
                {corner: float(value) for corner, value in spec.corner_vdd.items()})
