"""Both OTAs with their switched-capacitor common-mode feedback, from their sizing records, and the plain-cascode
twin of each for comparison."""

import math
import numbers

from douse.circuits.netlist import Capacitor, Instance, Mos, NetlistError, Subckt, check
from douse.kit import DEVICES

# CMFB1 drives the M7 gates (first-stage loop, which senses O1P and O1N) and CMFB2 the M6 gates (output loop)
CORE_PORTS = ["INP", "INN", "OUTP", "OUTN", "O1P", "O1N", "CMFB1", "CMFB2", "VBP0", "VBP2", "VBN3", "VBN4", "VDD",
              "VSS"]
# VO1 and VCM are the loops' targets, VBP7 and VBP6 their refresh biases
PORTS = CORE_PORTS[:8] + ["VCM", "VO1"] + CORE_PORTS[8:12] + ["VBP6", "VBP7", "P1", "P1B", "P2", "P2B", "VDD", "VSS"]
LOOP_PORTS = ["SP", "SN", "CTRL", "TARGET", "BIAS", "P1", "P1B", "P2", "P2B", "VDD", "VSS"]
GATE_PORTS = ["A", "B", "ON", "OFF", "VDD", "VSS"]
ROLES = ("M0", "M1", "M2", "M3", "M4", "M5", "M6", "M7")
LOOPS = ("first", "output")
GATES = ("switch", "control")
DEVICE_KEYS = ("device", "w", "l", "nf", "series", "current_ua", "body")
FORMS = ("modified", "plain")


def _positive(where, record, key):
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise NetlistError(f"{where} {key} must be a number above 0, not {value!r}")
    return float(value)


def _whole(where, record, key):
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise NetlistError(f"{where} {key} must be a whole number of at least 1, not {value!r}")
    return value


def record(spec, name):
    """(cell, plain cell, {role: device record}, (count, side)) of [sizing.NAME]."""
    sizing = spec.table.get("sizing")
    entry = sizing.get(name) if isinstance(sizing, dict) else None
    where = f"{spec.path} [sizing.{name}]"
    if not isinstance(entry, dict):
        raise NetlistError(f"{spec.path}: no sizing record [sizing.{name}]; write it with make sizing")
    for key in ("cell", "plain_cell"):
        if not isinstance(entry.get(key), str):
            raise NetlistError(f"{where} {key} must be a name, not {entry.get(key)!r}")
    devices = entry.get("devices")
    if not isinstance(devices, dict):
        raise NetlistError(f"{where} has no devices table")
    if missing := [role for role in ROLES if role not in devices]:
        raise NetlistError(f"{where} devices has no {', '.join(missing)}")
    if extra := sorted(set(devices) - set(ROLES)):
        raise NetlistError(f"{where} devices has unknown roles {', '.join(extra)}")
    found = {}
    for role, item in devices.items():
        place = f"{where} devices {role}"
        if not isinstance(item, dict) or sorted(item) != sorted(DEVICE_KEYS):
            raise NetlistError(f"{place} must be a table of {', '.join(DEVICE_KEYS)}, not {item!r}")
        if item["device"] not in DEVICES:
            raise NetlistError(f"{place} device must be one of {', '.join(DEVICES)}, not {item['device']!r}")
        if item["body"] not in ("rail", "source"):
            raise NetlistError(f"{place} body must be rail or source, not {item['body']!r}")
        found[role] = {"device": item["device"], "w": _positive(place, item, "w"), "l": _positive(place, item, "l"),
                       "nf": _whole(place, item, "nf"), "series": _whole(place, item, "series"),
                       "body": item["body"]}
    cc = entry.get("cc")
    if not isinstance(cc, dict):
        raise NetlistError(f"{where} has no cc")
    return entry["cell"], entry["plain_cell"], found, (_whole(f"{where} cc", cc, "count"),
                                                       _positive(f"{where} cc", cc, "side_um"))


def feedback_record(spec, name):
    """({loop: (sense side, refresh side)}, {gate: {"n": (w, l), "p": (w, l)}}) of [sizing.NAME.feedback], in um,
    for the gate on the sensed side (switch) and on the control side (control) of each refresh capacitor."""
    where = f"{spec.path} [sizing.{name}.feedback]"
    entry = spec.table.get("sizing", {}).get(name, {}).get("feedback")
    if not isinstance(entry, dict):
        raise NetlistError(f"{where} is missing; write it with make sizing")
    sides = {}
    for loop in LOOPS:
        item = entry.get(loop)
        if not isinstance(item, dict):
            raise NetlistError(f"{where} has no {loop} loop")
        sides[loop] = (_positive(f"{where} {loop}", item, "sense_um"), _positive(f"{where} {loop}", item, "refresh_um"))
    gates = {}
    for kind in GATES:
        sizes = entry.get(kind)
        if not isinstance(sizes, dict):
            raise NetlistError(f"{where} has no {kind} gate")
        gates[kind] = {side: (_positive(f"{where} {kind}", sizes, f"{side}_w"),
                              _positive(f"{where} {kind}", sizes, f"{side}_l")) for side in ("n", "p")}
    return sides, gates


def _stack(role, item, top, gate, bottom, body):
    """A device, or a stack of them from top (drain side) to bottom, as Mos records."""
    count = item["series"]
    nodes = [top] + [f"{role.lower()}_{index}" for index in range(1, count)] + [bottom]
    names = [role] if count == 1 else [f"{role}_{index + 1}" for index in range(count)]
    return [Mos(names[index], item["device"], nodes[index], gate, nodes[index + 1], body, item["w"], item["l"],
                item["nf"], role) for index in range(count)]


def core(spec, name, form="modified"):
    """The amplifier with Cc to the source of M3 (modified cascode) or to the source of M2 (plain)."""
    if form not in FORMS:
        raise NetlistError(f"unknown compensation {form!r}; the writer knows {', '.join(FORMS)}")
    cell, plain_cell, devices, (count, side) = record(spec, name)
    devices_out = []
    devices_out += _stack("M0", devices["M0"], "tail", "VBP0", "VDD", "VDD")
    for side_name, inp, out, o1 in (("a", "INP", "OUTP", "O1P"), ("b", "INN", "OUTN", "O1N")):
        x, y = f"x{side_name}", f"y{side_name}"

        def body(role, node, rail):
            return node if devices[role]["body"] == "source" else rail

        # Two inverting stages, so INP drives the OUTP side
        devices_out += _stack(f"M1{side_name}", devices["M1"], x, inp, "tail", body("M1", "tail", "VDD"))
        devices_out += _stack(f"M2{side_name}", devices["M2"], o1, "VBP2", x, body("M2", x, "VDD"))
        devices_out += _stack(f"M3{side_name}", devices["M3"], o1, "VBN3", y, body("M3", y, "VSS"))
        devices_out += _stack(f"M4{side_name}", devices["M4"], y, "VBN4", "VSS", "VSS")
        devices_out += _stack(f"M7{side_name}", devices["M7"], o1, "CMFB1", "VDD", "VDD")
        devices_out += _stack(f"M5{side_name}", devices["M5"], out, o1, "VSS", "VSS")
        devices_out += _stack(f"M6{side_name}", devices["M6"], out, "CMFB2", "VDD", "VDD")
        returned = y if form == "modified" else x
        devices_out += [Capacitor(f"CC{side_name}_{index + 1}", out, returned, side, side) for index in range(count)]
    subckt = Subckt(f"{cell if form == 'modified' else plain_cell}_core", list(CORE_PORTS), devices_out)
    check(subckt)
    return subckt


def gate(name, sizes):
    """A transmission gate: ON high and OFF low join A and B."""
    (n_w, n_l), (p_w, p_l) = sizes["n"], sizes["p"]
    subckt = Subckt(name, list(GATE_PORTS), [
        Mos("MN", "nfet_01v8_lvt", "A", "ON", "B", "VSS", n_w, n_l),
        Mos("MP", "pfet_01v8_lvt", "A", "OFF", "B", "VDD", p_w, p_l)])
    check(subckt)
    return subckt


def loop(prefix, index, sense, refresh, switch, control):
    """One common-mode loop: sense capacitors from SP and SN to CTRL, and refresh capacitors charged between TARGET
    and BIAS in phase 1 and put across the sense capacitors in phase 2. The gates on the BIAS and CTRL side are
    control, the others switch."""
    devices = [Capacitor("CSP", "SP", "CTRL", sense, sense), Capacitor("CSN", "SN", "CTRL", sense, sense),
               Capacitor("CRP", "rp_top", "rp_bottom", refresh, refresh),
               Capacitor("CRN", "rn_top", "rn_bottom", refresh, refresh)]
    joins = [("T1", "rp_top", "TARGET", 1), ("T2", "rp_bottom", "BIAS", 1), ("T3", "rn_top", "TARGET", 1),
             ("T4", "rn_bottom", "BIAS", 1), ("T5", "rp_top", "SP", 2), ("T6", "rp_bottom", "CTRL", 2),
             ("T7", "rn_top", "SN", 2), ("T8", "rn_bottom", "CTRL", 2)]
    for name, a, b, phase in joins:
        placed = control if b in ("BIAS", "CTRL") else switch
        devices.append(Instance(name, placed, (a, b, f"P{phase}", f"P{phase}B", "VDD", "VSS")))
    subckt = Subckt(f"{prefix}_cm{index}", list(LOOP_PORTS), devices)
    check(subckt)
    return subckt


def cell(spec, name, form="modified"):
    """The OTA with both common-mode loops: the first-stage loop holds O1P and O1N at VO1 through the M7 gates, the
    output loop holds OUTP and OUTN at VCM through the M6 gates."""
    amplifier = core(spec, name, form)
    top = amplifier.name.removesuffix("_core")
    sides, sizes = feedback_record(spec, name)
    switch, control = gate(f"{top}_tg", sizes["switch"]), gate(f"{top}_tg_control", sizes["control"])
    first = loop(top, 1, *sides["first"], switch, control)
    output = loop(top, 2, *sides["output"], switch, control)
    clocks = ("P1", "P1B", "P2", "P2B", "VDD", "VSS")
    subckt = Subckt(top, list(PORTS), [
        Instance("CORE", amplifier, tuple(CORE_PORTS)),
        Instance("CM1", first, ("O1P", "O1N", "CMFB1", "VO1", "VBP7") + clocks),
        Instance("CM2", output, ("OUTP", "OUTN", "CMFB2", "VCM", "VBP6") + clocks)])
    check(subckt)
    return subckt


def cells(spec):
    return [cell(spec, "ota1"), cell(spec, "ota2"), cell(spec, "ota1", "plain")]
