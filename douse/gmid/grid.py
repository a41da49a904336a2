"""The sweep grid of the gm/ID tables, read from the [gmid] record of a specification."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from douse.kit import DEVICES, KitError, least_length, model_name, open_kit
from douse.spice.run import section

# Noise is read at these two frequencies; the drain thermal noise is white, so either serves for it.
FREQUENCIES = (10.0, 1000.0)

# ngspice takes the upper model bin at a length on the edge between two, and the kit's bins need not meet there
# (nfet_03v3_nvt steps by 13 % to 78 % in current at 0.6 um). Each edge is swept on the edge and this far under it in
# um, so that no length is interpolated across an edge.
BELOW_EDGE = 1e-5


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
    edges: dict = field(default_factory=dict)

    @property
    def vgs(self):
        count = round((self.vgs_max - self.vgs_min) / self.vgs_step) + 1
        return tuple(round(self.vgs_min + index * self.vgs_step, 9) for index in range(count))

    def swept(self, device):
        return swept_lengths(self.lengths[device], self.edges.get(device, ()))

    def devices(self):
        """(device, L, W) of every swept transistor, in deck order."""
        return [(device, length, width) for device in self.lengths
                for length in self.swept(device) for width in self.widths]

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


def swept_lengths(lengths, edges):
    """Every length a device is swept at: its grid lengths, and each model bin edge with a point just under it."""
    points = set(lengths)
    for edge in edges:
        points.add(edge)
        below = round(edge - BELOW_EDGE, 9)
        if below > lengths[0]:
            points.add(below)
    return tuple(sorted(points))


def model_cards(kit, corners):
    """Every card of the kit's model library at the given corners, with continuation lines joined, each file once."""
    cards, read = [], set()
    for corner in corners:
        lines = section(kit.models, corner)
        cards += join_cards(line for line in lines if not line.lower().startswith(".include"))
        for line in lines:
            if line.lower().startswith(".include"):
                path = Path(line.split(None, 1)[1].strip().strip("\"'"))
                if path not in read:
                    read.add(path)
                    if not path.is_file():
                        raise KitError(f"the kit's model library includes {path}, which is missing")
                    cards += join_cards(path.read_text(errors="replace").split("\n"))
    return cards


def join_cards(lines):
    """SPICE cards with their continuation lines joined and comment lines left out."""
    cards = []
    for line in lines:
        text = line.strip()
        if text.startswith("+") and cards:
            cards[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            cards.append(text)
    return cards


def bin_edges(cards, device):
    """Lengths in um at which ngspice passes device from one model bin to the next, from the bins' lmin and lmax."""
    name = model_name(device)
    inside, model = False, None
    for card in cards:
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0] in "mM" and len(words) > 5:
            model = words[5]
            break
    if model is None:
        raise KitError(f"the kit's model library has no subcircuit {name} with a transistor in it")

    edges, found = set(), 0
    for card in cards:
        words = card.split()
        if words[0].lower() != ".model" or len(words) < 2 or not (words[1] == model or words[1].startswith(model + ".")):
            continue
        found += 1
        for key in ("lmin", "lmax"):
            match = re.search(rf"\b{key}\s*=\s*([^\s=]+)", card, re.I)
            if match is None:
                continue
            try:
                value = float(match[1])
            except ValueError:
                raise KitError(f"{key} of model {words[1]} is {match[1]!r}, which is no number") from None
            if not math.isfinite(value) or value <= 0:
                raise KitError(f"{key} of model {words[1]} is {match[1]}, which is no length")
            edges.add(round(value * 1e6, 6))
    if not found:
        raise KitError(f"the kit's model library has no model card {model} for {name}")
    return tuple(sorted(edges))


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

    cards = model_cards(open_kit(spec.kit), supply["corners"])
    edges = {device: tuple(edge for edge in bin_edges(cards, device) if lengths[0] < edge <= lengths[-1])
             for device, lengths in table.items()}
    return Grid(table, widths, float(bottom), float(step), float(top), vds, vsb,
                tuple(float(value) for value in supply["temps"]), tuple(supply["corners"]),
                {corner: float(value) for corner, value in spec.corner_vdd.items()}, edges)
