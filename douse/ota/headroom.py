"""Node voltages of a sized OTA at every corner and temperature of the tables, and the check that every device keeps
its saturation voltage plus a margin.

The bias scheme is the one the bias cell must build. The first stage's loop holds its outputs (o1) at the
gate-source voltage of an M5 replica. The VCMI replica puts the tail a fixed drop (pair_drop) above o1, so VCMI is
o1 + pair_drop less the input device's source-gate voltage, and the input device and its cascode share that drop at
every point. Each cascode gate puts its source at the middle of the room it has, and a gate that would have to sit
below 0 V is held at 0 V.
"""

import math
from dataclasses import dataclass

from douse.gmid.table import TableError
from douse.ota.errors import OtaError
from douse.ota.sizing import points

class HeadroomError(OtaError):
    pass


@dataclass(frozen=True)
class Bias:
    """One device at one point: voltages in V, conductances in S and capacitances in F for the whole device."""

    role: str
    vgs: float
    vds: float
    vsb: float
    vdsat: float
    margin: float
    current: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgs: float
    cgd: float
    cdd: float


@dataclass(frozen=True)
class Operating:
    corner: str
    temp: float
    vdd: float
    nodes: dict
    devices: dict
    window: tuple
    output: tuple
    misses: tuple

    @property
    def label(self):
        return f"{self.corner}, {self.temp:g} C, {self.vdd:g} V"

    @property
    def worst(self):
        """The device with the least margin: (role, margin in V)."""
        role = min(self.devices, key=lambda name: self.devices[name].margin)
        return role, self.devices[role].margin


def fast_hot(rules, corner, temp):
    return any(corner == hot and math.isclose(temp, hot_temp) for hot, hot_temp in rules.fast_hot)


def bias(tables, device, corner, temp, vds, vsb, margin):
    """device at a drain voltage; a stack is read as its single equivalent device."""
    vsb = 0.0 if device.body == "source" else max(vsb, 0.0)
    # A stack's inner devices share its drain voltage, so the equivalent device sees the whole of it
    try:
        found = tables.bias(device.device, corner, temp, device.w, device.l, device.equivalent_current,
                            min(max(vds, 0.0), tables.grid["vds"][-1]), min(vsb, tables.grid["vsb"][-1]))
    except TableError as error:
        raise HeadroomError(f"{device.role} at {corner}, {temp:g} C: {error}") from None
    scale = device.nf / device.series
    # A stack of N acts as one device of N times the length: gm falls as 1/N at the same gm/ID, gds as 1/N^2
    values = {"gm": found["gm"] * scale, "gds": found["gds"] * scale / device.series,
              "gmb": 0.0 if device.body == "source" else found["gmb"] * scale,
              "cgg": found["cgg"] * device.nf * device.series, "cgs": found["cgs"] * device.nf,
              "cgd": found["cgd"] * device.nf, "cdd": found["cdd"] * device.nf}
    return Bias(device.role, found["vgs"], vds, vsb, found["vdsat"], vds - found["vdsat"] - margin, device.current,
                **values)


def operating(tables, sizing, rules, corner, temp, vdd, vcm):
    """Every node of one side at one point, and the devices that miss their margin there."""
    margin = rules.margin
    device = sizing.device
    has_source = "M7" in sizing.devices

    def at(role, vds, vsb=0.0):
        return bias(tables, device(role), corner, temp, vds, vsb, margin)

    # Second stage and the first stage's output
    m5 = at("M5", vcm)
    m6 = at("M6", vdd - vcm)
    o1 = m5.vgs
    tail = o1 + rules.pair_drop

    # Input device and PMOS cascode share the pair drop; x sits in the middle of its room
    half = rules.pair_drop / 2
    x = o1 + half
    for _ in range(3):
        m1 = at("M1", tail - x, vdd - tail)
        m2 = at("M2", x - o1, vdd - x)
        x = (o1 + m2.vdsat + margin + tail - m1.vdsat - margin) / 2
    m2 = at("M2", x - o1, vdd - x)
    vbp2 = x - m2.vgs
    if vbp2 < 0:
        # Cascode gate held at 0 V: its source sits at its own source-gate voltage
        for _ in range(5):
            x = at("M2", x - o1, vdd - x).vgs
        vbp2 = 0.0
    m1 = at("M1", tail - x, vdd - tail)
    m2 = at("M2", x - o1, vdd - x)
    vcmi = tail - m1.vgs
    m0 = at("M0", vdd - tail)

    # NMOS cascode and load; y sits in the middle of its room
    y = o1 / 2
    for _ in range(3):
        m3 = at("M3", o1 - y, y)
        m4 = at("M4", y)
        y = (m4.vdsat + margin + o1 - m3.vdsat - margin) / 2
    m3 = at("M3", o1 - y, y)
    m4 = at("M4", y)
    devices = {"M0": m0, "M1": m1, "M2": m2, "M3": m3, "M4": m4, "M5": m5, "M6": m6}
    nodes = {"tail": tail, "x": x, "o1": o1, "y": y, "out": vcm, "vcmi": vcmi, "vbp0": vdd - m0.vgs,
             "vbp2": vbp2, "vbn3": y + m3.vgs, "vbn4": m4.vgs, "cmfb2": vdd - m6.vgs}
    if has_source:
        m7 = at("M7", vdd - o1)
        devices["M7"] = m7
        # The first-stage loop's control, which the refresh bias VBP7 copies
        nodes["cmfb1"] = vdd - m7.vgs

    # Room for VCMI with x placed at its best, and the output range
    low = o1 + m2.vdsat + m1.vdsat + 2 * margin - m1.vgs
    high = vdd - m0.vdsat - margin - m1.vgs
    hot = fast_hot(rules, corner, temp)
    if hot:
        high = min(high, rules.vcmi_max)
    output = (m5.vdsat + margin, vdd - m6.vdsat - margin)

    label = f"{corner}, {temp:g} C, {vdd:g} V"
    misses = [f"{role} at {label}: {one.vds:.3f} V across it against {one.vdsat + margin:.3f} V needed "
              f"(saturation {one.vdsat:.3f} V plus {margin:g} V), {-one.margin * 1e3:.1f} mV short"
              for role, one in devices.items() if one.margin < 0]
    if hot and vcmi > rules.vcmi_max:
        misses.append(f"VCMI at {label} is {vcmi:.3f} V, {(vcmi - rules.vcmi_max) * 1e3:.1f} mV over the "
                      f"{rules.vcmi_max:g} V that the off VCMI switch allows")
    if vcmi < 0:
        misses.append(f"VCMI at {label} would sit at {vcmi:.3f} V, below ground")
    for node in ("vbn3", "vbn4", "cmfb1", "cmfb2", "vbp0"):
        if node in nodes and not 0 <= nodes[node] <= vdd:
            misses.append(f"the gate {node} at {label} would sit at {nodes[node]:.3f} V, outside the rails")
    return Operating(corner, float(temp), vdd, nodes, devices, (low, high), output, tuple(misses))


def check(tables, sizing, rules, vcm):
    """The operating point at every corner and temperature, or HeadroomError naming each device, point and
    shortfall."""
    found = [operating(tables, sizing, rules, corner, temp, vdd, vcm) for corner, temp, vdd in points(tables)]
    misses = [miss for point in found for miss in point.misses]
    if misses:
        raise HeadroomError(f"{sizing.name} refused: " + "; ".join(misses))
    return found


def slack(point, rules):
    """Least room at one point, V: each device's margin, and VCMI's distance from ground and, at a fast hot point,
    from vcmi_max."""
    values = [one.margin for one in point.devices.values()] + [point.nodes["vcmi"]]
    if fast_hot(rules, point.corner, point.temp):
        values.append(rules.vcmi_max - point.nodes["vcmi"])
    return min(values)


def _least_slack(tables, sizing, rules, vcm):
    try:
        return min(slack(operating(tables, sizing, rules, corner, temp, vdd, vcm), rules)
                   for corner, temp, vdd in points(tables))
    except HeadroomError:
        # A width at which some device cannot carry its current at all leaves no room
        return -math.inf


def balance(tables, sizing, rules, vcm, candidates):
    """sizing with the width of M5 among candidates, (w, nf) pairs in rising width, that leaves the most room at
    the point with the least. A wider M5 lowers the first-stage output, which the VCMI ceiling wants and the NMOS
    side does not, so the room rises to one peak; every fourth candidate is tried, then the ones around the best."""
    candidates = list(candidates)
    if not candidates:
        raise OtaError(f"{sizing.name}: no width of M5 to choose from")
    found = {}

    def room(index):
        if index not in found:
            w, nf = candidates[index]
            found[index] = _least_slack(tables, sizing.with_device("M5", w=w, nf=nf), rules, vcm)
        return found[index]

    coarse = max(range(0, len(candidates), 4), key=lambda index: (room(index), -index))
    near = range(max(0, coarse - 3), min(len(candidates), coarse + 4))
    best = max(near, key=lambda index: (room(index), -index))
    if room(best) == -math.inf:
        raise HeadroomError(f"{sizing.name}: at no width of M5 can every device carry its current")
    w, nf = candidates[best]
    return sizing.with_device("M5", w=w, nf=nf)
