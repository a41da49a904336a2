"""Transistor-level netlists: kit devices in our own subcircuits, written as SPICE."""

from dataclasses import dataclass, field

from douse.kit import DEVICES, LOGIC_PMOS_MIN_L, KitError, least_length, model_name

# Sides of a cap_mim_m3_1 square between the kit's rules capm.1 and capm.6, um
CAP_SIDE = (1.0, 20.0)
# Contacted diffusion strips as our rows draw them (END_COLUMN and INNER_COLUMN in douse.layout.primitives), um
END_STRIP_UM = 0.285
INNER_STRIP_UM = 0.28
TERMINALS = ("d", "s")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    """One kit transistor of nf fingers, each w um wide, drawn as our rows draw them: one strip of diffusion with
    sources and drains alternating from a source at the left end. shared names the terminals ("d", "s") whose strip
    at an end of the device is shared with a neighbouring device in the same diffusion."""

    name: str
    device: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    nf: int = 1
    group: str = ""
    dummy: bool = False
    shared: tuple = ()

    @property
    def polarity(self):
        return DEVICES[self.device]["polarity"]

    def names(self):
        return finger_names(self.name, self.nf)

    def fingers(self):
        """(name, ad, as, pd, ps) of each finger, as Magic extracts them from the drawn strips.

        A strip at an end of the diffusion belongs to its one finger. A strip between two gates is split between
        them, half of its area and half of its perimeter each.
        """
        right = "s" if self.nf % 2 == 0 else "d"
        between = {0: "s" in self.shared, self.nf: right in self.shared}

        def strip(column):
            if between.get(column, True):
                return self.w * INNER_STRIP_UM / 2, self.w + INNER_STRIP_UM
            return self.w * END_STRIP_UM, 2 * (self.w + END_STRIP_UM)

        found = []
        for index, name in enumerate(self.names()):
            source, drain = (index, index + 1) if index % 2 == 0 else (index + 1, index)
            (ad, pd), (as_, ps) = strip(drain), strip(source)
            found.append((name, ad, as_, pd, ps))
        return found


def finger_names(name, nf):
    """The instance name of each finger: the device's own for one finger, else NAME_0 to NAME_{nf - 1}."""
    return [name] if nf == 1 else [f"{name}_{index}" for index in range(nf)]


def cards(one):
    """The SPICE cards of a Mos, one instance of nf = 1 for each finger as extraction gives it.

    ngspice bins an instance on its whole W, and the kit's threshold shift reads the whole W too, so one instance
    of nf fingers is not the device that the layout holds.
    """
    model = model_name(one.device)
    return [f"X{name} {one.d} {one.g} {one.s} {one.b} {model} L={one.l:.9g} W={one.w:.9g} nf=1 "
            f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}" for name, ad, as_, pd, ps in one.fingers()]


@dataclass(frozen=True)
class Capacitor:
    """One square of cap_mim_m3_1, w by l um, between a and b."""

    name: str
    a: str
    b: str
    w: float
    l: float
    device: str = "cap_mim_m3_1"


@dataclass(frozen=True)
class Instance:
    """One of our own subcircuits, placed with its nets in the order of its ports."""

    name: str
    cell: "Subckt"
    nets: tuple


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def device(self, name):
        for one in self.devices:
            if one.name == name:
                return one
        raise NetlistError(f"{self.name} has no device {name}")

    def nets(self):
        return sorted({net for one in self.devices for net in _terminals(one)})


def _terminals(one):
    if isinstance(one, Instance):
        return one.nets
    return (one.a, one.b) if isinstance(one, Capacitor) else (one.d, one.g, one.s, one.b)


def check(subckt, off_pmos=()):
    """Refuse sizes that the kit or our own rules forbid. off_pmos names the PMOS that sit off with gate at source."""
    names = [one.name for one in subckt.devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{subckt.name}: device names repeat")
    instances = [name for one in subckt.devices for name in (one.names() if isinstance(one, Mos) else [one.name])]
    if repeated := sorted({name for name in instances if instances.count(name) > 1}):
        raise NetlistError(f"{subckt.name}: instance names {', '.join(repeated)} repeat among the fingers")
    for one in subckt.devices:
        if isinstance(one, Instance):
            if len(one.nets) != len(one.cell.ports):
                raise NetlistError(f"{subckt.name}/{one.name}: {len(one.nets)} nets for the {len(one.cell.ports)} "
                                   f"ports of {one.cell.name}")
            continue
        if isinstance(one, Capacitor):
            if one.device != "cap_mim_m3_1" or not (CAP_SIDE[0] - 1e-9 <= min(one.w, one.l)
                                                     and max(one.w, one.l) <= CAP_SIDE[1] + 1e-9):
                raise NetlistError(f"{subckt.name}/{one.name}: a cap_mim_m3_1 side lies from {CAP_SIDE[0]:g} um to "
                                   f"{CAP_SIDE[1]:g} um, not {one.w:g} by {one.l:g} um")
            continue
        if one.device not in DEVICES:
            raise KitError(f"{subckt.name}/{one.name}: unknown device {one.device!r}")
        limits = DEVICES[one.device]
        least_l = least_length(one.device)
        if one.l < least_l - 1e-9:
            raise NetlistError(f"{subckt.name}/{one.name}: L = {one.l} um is under the minimum {least_l} um")
        if one.w < limits["min_w"] - 1e-9:
            raise NetlistError(f"{subckt.name}/{one.name}: W = {one.w} um is under the minimum {limits['min_w']} um")
        if not isinstance(one.nf, int) or isinstance(one.nf, bool) or one.nf < 1:
            raise NetlistError(f"{subckt.name}/{one.name}: nf must be a whole number of at least 1")
        if not isinstance(one.shared, tuple) or not set(one.shared) <= set(TERMINALS):
            raise NetlistError(f"{subckt.name}/{one.name}: shared names terminals d and s, not {one.shared!r}")
        if one.name in off_pmos and one.polarity != "p":
            raise NetlistError(f"{subckt.name}/{one.name}: listed as an off PMOS but is {one.device}")
        if one.name in off_pmos and one.l < LOGIC_PMOS_MIN_L - 1e-9:
            raise NetlistError(f"{subckt.name}/{one.name}: a PMOS that sits off needs L of at least {LOGIC_PMOS_MIN_L} um")
    if unknown := sorted(set(off_pmos) - set(names)):
        raise NetlistError(f"{subckt.name}: no device {', '.join(unknown)} among the off PMOS")
    missing = [port for port in subckt.ports if port not in subckt.nets()]
    if missing:
        raise NetlistError(f"{subckt.name}: ports {missing} reach no device")


def spice(subckt, header):
    """subckt as SPICE, after the subcircuits its instances place, each written once."""
    lines = [f"* {line}" for line in header]
    for inner in _placed(subckt):
        lines += _cards(inner)
    lines += _cards(subckt)
    return "\n".join(lines) + "\n"


def _placed(subckt, seen=None):
    """Subcircuits placed under subckt, deepest first, each once."""
    seen = [] if seen is None else seen
    for one in subckt.devices:
        if isinstance(one, Instance) and one.cell.name not in [known.name for known in seen]:
            _placed(one.cell, seen)
            seen.append(one.cell)
    return seen


def _cards(subckt):
    lines = []
    lines.append(f".subckt {subckt.name} {' '.join(subckt.ports)}")
    for one in subckt.devices:
        if isinstance(one, Instance):
            lines.append(f"X{one.name} {' '.join(one.nets)} {one.cell.name}")
            continue
        if isinstance(one, Capacitor):
            lines.append(f"X{one.name} {one.a} {one.b} sky130_fd_pr__{one.device} W={one.w:g} L={one.l:g}")
            continue
        lines += cards(one)
    lines.append(f".ends {subckt.name}")
    return lines
