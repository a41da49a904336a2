"""Placement of the comparator's rows, wired by our channel router."""

import json

from douse.circuits.comparator import comparator
from douse.circuits.netlist import NetlistError
from douse.layout import rules
from douse.layout.primitives import LayoutError, common_centroid, finger_row, mos, tap
from douse.layout.route import Floorplan

# nets whose wiring is mirrored about x = 0
MIRROR = {"x1": "x2", "outn": "outp", "qb": "q", "na1": "na2", "DOUT": "DOUTB", "INP": "INN"}


def um(value):
    return round(value * rules.DBU_UM, 3)


def um_box(box):
    return [um(value) for value in box]


def matched_row(plan, name, first, second, dummies, ring_net):
    """A common-centroid pair with an end dummy each side, in a closed guard ring, with its own channels.

    first and second are the pair's Mos records; dummies the two Mos records of the dummies.
    Returns the pair's record for the placement report.
    """
    for one in (first, second):
        if (one.device, one.w, one.l, one.nf, one.s) != (first.device, first.w, first.l, first.nf, first.s):
            raise LayoutError(f"{first.name} and {second.name} differ in device, size or source, so they can't be matched")
    if len(dummies) != 2:
        raise LayoutError(f"a matched row takes 2 dummies, not {len(dummies)}")
    for dummy in dummies:
        if {dummy.d, dummy.g, dummy.s} != {first.s} or (dummy.w, dummy.l, dummy.device) != (first.w, first.l, first.device):
            raise LayoutError(f"dummy {dummy.name} must be one finger of {first.name}'s size, shorted to {first.s}")
    columns, gates, owners = common_centroid(first.nf, first.s, (first.d, second.d), (first.g, second.g))
    finger = finger_row(first.device, first.w, first.l, columns, gates, kit=plan.kit)
    row = plan.ringed_row(name, finger, ring_net)
    return {"name": name, "devices": [first.name, second.name], "dummies": [one.name for one in dummies],
            "row": row, "owners": owners}


def placement(matched):
    """Where each matched row, its dummies and its ring lie, in um."""
    found = []
    for record in matched:
        row = record["row"]
        (finger, x), = row.placed
        y = row.diffusion_y
        gates = []
        for index, owner in enumerate(record["owners"]):
            left = x + finger.gate_left(index)
            device = {"A": record["devices"][0], "B": record["devices"][1]}.get(owner)
            if owner == "dummy":
                device = record["dummies"][0 if index == 0 else 1]
            gates.append({"device": device, "owner": owner, "gate": um_box((left, y, left + finger.l, y + finger.w))})
        ring = row.ring
        found.append({
            "name": record["name"],
            "devices": record["devices"],
            "polarity": finger.polarity,
            "order": record["owners"],
            "row": um_box((x, y, x + finger.length, y + finger.w)),
            "gates": gates,
            "dummies": [gate for gate in gates if gate["owner"] == "dummy"],
            "ring": {"net": ring.net, "polarity": ring.polarity, "outer": um_box(ring.outer),
                     "inner": um_box(ring.tap_inner), "width": um(ring.width)},
        })
    return found


# comparator rows, left to right; a trailing * mirrors the device
NMOS_ROW = ["tap", "MINV1N", "MNA1N2", "MNA1N1", "MLN1", "MTAIL",
            "MLN2*", "MNA2N1*", "MNA2N2*", "MINV2N*", "tap"]
PMOS_ROWS = [
    ["tap", "MPRE3", "MPRE1", "MLP1", "tap", "MLP2*", "MPRE2*", "MPRE4*", "tap"],
    ["tap", "MINV1P", "MNA1Q", "MNA1P", "tap", "MNA2P*", "MNA2Q*", "MINV2P*", "tap"],
]


def transistor(one, kit):
    return mos(one.device, one.w, one.l, one.nf, one.d, one.g, one.s, kit=kit)


def build(spec):
    """The comparator's drawn Floorplan, placed, routed and labelled."""
    subckt = comparator(spec)
    plan = Floorplan(subckt.name, spec.kit, MIRROR, symmetric=True)
    try:
        first, second = subckt.device("MIN1"), subckt.device("MIN2")
    except NetlistError as error:
        raise LayoutError(str(error)) from None
    dummies = [one for one in subckt.devices if one.dummy]
    plan.matched = [matched_row(plan, "input", first, second, dummies, ring_net="VSS")]

    plan.claim([first, second, *dummies], first.polarity, "input")
    for name, layout, polarity in [("nmos", NMOS_ROW, "n")] + [(f"pmos{k}", row, "p") for k, row in enumerate(PMOS_ROWS)]:
        devices = [subckt.device(entry.rstrip("*")) for entry in layout if entry != "tap"]
        plan.claim(devices, polarity, name)
        tallest = max(one.w for one in devices)
        elements = []
        for entry in layout:
            if entry == "tap":
                elements.append(tap("p" if polarity == "n" else "n", "VSS" if polarity == "n" else "VDD",
                                    height=max(tallest, 0.25)))
                continue
            element = transistor(subckt.device(entry.rstrip("*")), spec.kit)
            elements.append(element.flipped() if entry.endswith("*") else element)
        plan.device_row(name, elements, well="n" if polarity == "p" else None)
    return plan.finish(subckt)


def write(spec, out):
    plan = build(spec)
    gds = out / f"{plan.canvas.cell.name}.gds"
    plan.canvas.write(gds)
    (out / f"{plan.canvas.cell.name}.placement.json").write_text(
        json.dumps({"cell": plan.canvas.cell.name, "matched": placement(plan.matched)}, indent=2) + "\n")
    return gds
