"""Amplifier cores of both OTAs from their sizing records, and the plain-cascode twin of each for comparison."""

import math
import numbers

from douse.circuits.netlist import Capacitor, Mos, NetlistError, Subckt, check
from douse.kit import DEVICES

# CMFB1 drives the M4 gates (first-stage loop), which senses the first-stage outputs O1P and O1N, and CMFB2 the
# M6 gates (output loop)
PORTS = ["INP", "INN", "OUTP", "OUTN", "O1P", "O1N", "CMFB1", "CMFB2", "VBP0", "VBP2", "VBN3", "VBP7", "VDD", "VSS"]
ROLES = ("M0", "M1", "M2", "M3", "M4", "M5", "M6", "M7")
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
    if missing := [role for role in ROLES[:7] if role not in devices]:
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


def _stack(role, item, top, gate, bottom, body):
    """A device, or a stack of them from top (drain side) to bottom, as Mos records."""
    count = item["series"]
    nodes = [top] + [f"{role.lower()}_{index}" for index in range(1, count)] + [bottom]
    names = [role] if count == 1 else [f"{role}_{index + 1}" for index in range(count)]
    return [Mos(names[index], item["device"], nodes[index], gate, nodes[index + 1], body, item["w"], item["l"],
                item["nf"], role) for index in range(count)]


def core(spec, name, form="modified"):
    """The amplifier core with Cc to the source of M3 (modified cascode) or to the source of M2 (plain)."""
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
        devices_out += _stack(f"M4{side_name}", devices["M4"], y, "CMFB1", "VSS", "VSS")
        if "M7" in devices:
            devices_out += _stack(f"M7{side_name}", devices["M7"], o1, "VBP7", "VDD", "VDD")
        devices_out += _stack(f"M5{side_name}", devices["M5"], out, o1, "VSS", "VSS")
        devices_out += _stack(f"M6{side_name}", devices["M6"], out, "CMFB2", "VDD", "VDD")
        returned = y if form == "modified" else x
        devices_out += [Capacitor(f"CC{side_name}_{index + 1}", out, returned, side, side) for index in range(count)]
    ports = list(PORTS) if "M7" in devices else [port for port in PORTS if port != "VBP7"]
    subckt = Subckt(cell if form == "modified" else plain_cell, ports, devices_out)
    check(subckt)
    return subckt


def cores(spec):
    return [core(spec, "ota1"), core(spec, "ota2"), core(spec, "ota1", "plain")]
