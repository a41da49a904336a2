"""Overlap and junction capacitances of the drawn devices, which the gm/ID tables leave out: their cgg, cgs and
cgd are the intrinsic charges only. One ngspice operating point holds every device at its own bias."""

import math
from dataclasses import dataclass

from douse.circuits.netlist import Mos, cards
from douse.kit import DEVICES, model_name
from douse.ota.errors import OtaError
from douse.spice.run import SpiceError, run

NAMES = ("cgdo", "cgso", "capbd", "capbs")


@dataclass(frozen=True)
class Extrinsic:
    """Whole-device capacitances in F: gate-drain and gate-source overlap, drain and source junction. A stack is
    its drain-side device, the one whose drain the circuit sees."""

    cgdo: float
    cgso: float
    capbd: float
    capbs: float


def deck(sizing, point):
    """The deck and, for each role, its probes: one list for each of NAMES, with a probe for each finger."""
    lines = [f"overlap and junction capacitances of {sizing.name} at {point.label}"]
    probes = {}
    for index, (role, device) in enumerate(sizing.devices.items()):
        bias = point.devices[role]
        mos = Mos(role, device.device, f"d{index}", f"g{index}", "0", f"b{index}", device.w, device.l, device.nf)
        sign = 1 if DEVICES[device.device]["polarity"] == "n" else -1
        # A stack's drain-side device sees about the stack's gate drive across a drain voltage of its own
        drain = bias.vds if device.series == 1 else min(bias.vds, 0.1)
        lines += [f"vg{index} g{index} 0 {sign * bias.vgs:.6f}", f"vd{index} d{index} 0 {sign * drain:.6f}",
                  f"vb{index} b{index} 0 {-sign * bias.vsb:.6f}", *cards(mos)]
        probes[role] = [[f"@m.x{name}.m{model_name(device.device)}[{key}]" for name in mos.names()] for key in NAMES]
    printed = [probe for groups in probes.values() for group in groups for probe in group]
    lines += [".control", "op", *(f"print {probe}" for probe in printed), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def extrinsic(sizing, point, folder, kit=None):
    """{role: Extrinsic} at one operating point."""
    text, probes = deck(sizing, point)
    try:
        found = run(text, folder, point.corner, point.temp, point.vdd,
                    want=[probe for groups in probes.values() for group in groups for probe in group], kit=kit)
    except SpiceError as error:
        raise OtaError(str(error)) from None
    result = {}
    for role in sizing.devices:
        values = [sum(abs(found[probe.lower()]) for probe in group) for group in probes[role]]
        if not all(math.isfinite(value) for value in values):
            raise OtaError(f"{folder}: a capacitance of {role} is not a number")
        result[role] = Extrinsic(*values)
    return result
