"""Device sizes of one OTA from the budget's targets and the gm/ID tables."""

import math
from dataclasses import dataclass, replace

from scipy.optimize import brentq

from douse.budget.allocate import BudgetError
from douse.budget.record import CAP_SIDE, unit_capacitance
from douse.gmid.table import TableError
from douse.ota.errors import OtaError

# Drain voltage of the look-ups that set widths; the headroom check then reads every device at its own bias
VDS = 0.3
# Most fingers a device may take before a gm target counts as out of reach
MAX_FINGERS = 400


@dataclass(frozen=True)
class Device:
    """One device of a half circuit (M0 is the shared tail). w is a finger's width in um, series counts devices
    in series with their gates tied, and current (A) is what the whole device carries."""

    role: str
    device: str
    w: float
    l: float
    nf: int
    current: float
    series: int = 1
    body: str = "rail"

    @property
    def width(self):
        return self.w * self.nf

    @property
    def equivalent_current(self):
        """Current of one finger of the single device that stands for the stack: a stack of N devices of W/L acts
        as one of W/(N L), which runs at the inversion level of W/L at N times the current."""
        return self.series * self.current / self.nf


@dataclass(frozen=True)
class Capacitor:
    """Cc of one side as squares of cap_mim_m3_1 in parallel."""

    count: int
    side: float

    @property
    def value(self):
        return self.count * unit_capacitance(self.side)


@dataclass(frozen=True)
class Sizing:
    name: str
    devices: dict
    cc: Capacitor
    targets: object
    choices: object

    def device(self, role):
        if role not in self.devices:
            raise OtaError(f"{self.name} has no device {role}")
        return self.devices[role]

    def with_device(self, role, **changes):
        devices = dict(self.devices)
        devices[role] = replace(self.device(role), **changes)
        return replace(self, devices=devices)


def points(tables):
    """(corner, temperature, supply) of every corner and temperature in the tables."""
    supplies = tables.grid.get("supplies", {})
    found = []
    for corner in tables.corners:
        if corner not in supplies:
            raise OtaError(f"the tables give no supply for corner {corner}")
        found += [(corner, float(temp), float(supplies[corner])) for temp in tables.grid["temps"]]
    return found


def drawn(tables, least):
    """The tabulated finger widths an amplifier device may take, from least um up."""
    widths = sorted(value for value in tables.grid["widths"] if value >= least - 1e-9)
    if not widths:
        raise OtaError(f"the tables hold no finger width of {least:g} um or more; they hold {tables.grid['widths']}")
    return widths


def _table_width(tables, width, least):
    """Finger width of the tables for a device of width um drawn as one finger: the least drawn width that
    covers it."""
    widths = drawn(tables, least)
    for value in widths:
        if value >= width - 1e-9:
            return value
    return widths[-1]


def _fingers(tables, width, finger, least):
    """(finger width, fingers) for a device at least width um wide."""
    if width <= finger + 1e-9:
        return _table_width(tables, width, least), 1
    return finger, math.ceil(width / finger - 1e-9)


def density(tables, choice, finger, where):
    """Current per um of width at the choice's gm/ID at tt, 27 C."""
    try:
        return tables.lookup(choice.device, "tt", 27.0, choice.gm_id, choice.l, VDS, w=finger, noise=False)["id_w"]
    except TableError as error:
        raise OtaError(f"{where}: {error}") from None


def gm(tables, device, corner, temp):
    try:
        found = tables.bias(device.device, corner, temp, device.w, device.l, device.equivalent_current, VDS)
    except TableError as error:
        raise OtaError(f"{device.role}: {error}") from None
    return found["gm"] * device.nf / device.series


def candidates(tables, finger, width, least):
    """(finger width, fingers) from the least that covers width um upward: one finger of each drawn width, then
    whole fingers of the finger width."""
    for value in drawn(tables, least):
        if width - 1e-9 <= value <= finger:
            yield value, 1
    for nf in range(max(2, math.ceil(width / finger - 1e-9)), MAX_FINGERS + 1):
        yield finger, nf


def least_for_gm(tables, device, target, where, finger, least):
    """device at the least width, from its own up, whose gm reaches target at every point of the tables."""
    worst = None
    for w, nf in candidates(tables, finger, device.width, least):
        trial = replace(device, w=w, nf=nf)
        found = [(gm(tables, trial, corner, temp), corner, temp) for corner, temp, _ in points(tables)]
        worst = min(found)
        if worst[0] >= target:
            return trial
    raise OtaError(f"{where}: a gm of {target * 1e6:.3g} uS lies outside the tables' range for {device.device} at "
                   f"L = {device.l:g} um and {device.current * 1e6:.3g} uA; the most found is "
                   f"{worst[0] * 1e6:.3g} uS at {worst[1]}, {worst[2]:g} C")


def capacitor(value, side_limit=CAP_SIDE[1]):
    """The fewest squares of cap_mim_m3_1, all alike, that make value (F)."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise OtaError(f"a capacitance must be a positive number, not {value!r}")
    try:
        largest = unit_capacitance(side_limit)
        count = max(1, math.ceil(value / largest - 1e-9))
        if count * unit_capacitance(CAP_SIDE[0]) > value:
            raise OtaError(f"{value * 1e15:.3g} fF is under the smallest square of cap_mim_m3_1")
        side = brentq(lambda s: count * unit_capacitance(s) - value, CAP_SIDE[0], side_limit, xtol=1e-6)
    except BudgetError as error:
        raise OtaError(str(error)) from None
    # Sides on the 5 nm grid, rounded up
    return Capacitor(count, math.ceil(side * 200 - 1e-6) / 200)


def _stack_device(tables, role, stack, current, finger, least, body="rail"):
    width = stack.w * current / stack.current
    w, nf = _fingers(tables, width, finger, least)
    return Device(role, stack.device, w, stack.l, nf, current, stack.series, body)


def size(tables, targets, choices, rules):
    """Sizes of one OTA. Currents are the budget's; widths follow each group's current density, and where a gm is
    targeted, the least width that reaches it at the corner and temperature that needs the most."""
    finger, narrowest = rules.finger, rules.least_width
    if not any(math.isclose(finger, value) for value in tables.grid["widths"]):
        raise OtaError(f"the finger width {finger:g} um is not one of the tables' widths {tables.grid['widths']}")
    groups = choices.groups
    where = f"[ota.{choices.name}]"
    first = targets.input_side
    cascode = first + targets.extra_side
    second = targets.second_side

    def by_density(role, group, current):
        choice = groups[group]
        if not choice.gm_id:
            raise OtaError(f"{where} {group} needs a gm_id, which sets its width")
        w, nf = _fingers(tables, current / density(tables, choice, finger, f"{where} {group}"), finger, narrowest)
        return Device(role, choice.device, w, choice.l, nf, current, 1, choice.body)

    def least(role, group, current, target):
        choice = groups[group]
        if choice.gm_id:
            start = by_density(role, group, current)
        else:
            start = Device(role, choice.device, drawn(tables, narrowest)[0], choice.l, 1, current, 1, choice.body)
        return least_for_gm(tables, start, target, f"{where} {group}", finger, narrowest)

    # The input pair is drawn in pairs of fingers for its common-centroid row
    choice = groups["input"]
    w, nf = _fingers(tables, targets.input_w, finger, narrowest)
    nf += nf % 2
    pair = Device("M1", choice.device, w, targets.input_l, nf, first, 1, choice.body)
    pair = least_for_gm(tables, pair, targets.gm1, f"{where} input", finger, narrowest)
    if pair.nf % 2:
        pair = replace(pair, nf=pair.nf + 1)

    devices = {"M0": by_density("M0", "tail", 2 * first),
               "M1": pair,
               "M2": by_density("M2", "cascode_p", first),
               "M3": least("M3", "cascode_n", cascode, targets.gm3),
               "M4": _stack_device(tables, "M4", choices.load, cascode, finger, narrowest),
               "M5": least("M5", "driver", second, targets.gm5),
               "M6": by_density("M6", "source_2", second)}
    if targets.extra_side > 0:
        devices["M7"] = _stack_device(tables, "M7", choices.source, targets.extra_side, finger, narrowest)
    return Sizing(choices.name, devices, capacitor(targets.cc), targets, choices)
