"""Headroom with and without a native NMOS at each place of the [native] record, from the gm/ID tables."""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from douse.gmid.table import TableError
from douse.kit import DEVICES, least_length

NATIVE = "nfet_03v3_nvt"
CHOICES = ("lvt", "native")
# First-stage stack, each side listed from its rail inwards
PMOS_SIDE = ("tail", "input", "cascode")
NMOS_SIDE = ("load", "load_cascode")
ROLES = {**dict.fromkeys(PMOS_SIDE, "p"), **dict.fromkeys(NMOS_SIDE, "n"), "driver": "n"}
BODIES = ("rail", "source")
KINDS = ("stack", "switch")
PLACE_KEYS = {"stack": {"about", "kind", "role", "native"},
              "switch": {"about", "kind", "lvt", "native", "node", "off", "capacitor_pf", "droop_limit_uv"}}
# Drain voltage of the first lookup, before each device moves to its own saturation voltage plus the margin
FIRST_DRAIN = 0.2
PASSES = 6
COLUMNS = ("place", "corner", "temp", "choice", "device", "vdd", "output", "vcmi_low", "vcmi_high",
           "window_slack", "stack_slack", "overdrive", "headroom", "off_current", "droop")


class NativeError(Exception):
    pass


@dataclass(frozen=True)
class Part:
    device: str
    w: float
    l: float
    nf: int
    current: float = 0.0
    body: str = "rail"


@dataclass(frozen=True)
class Place:
    name: str
    about: str
    kind: str = ""
    role: str = ""
    native: Part = None
    lvt: Part = None
    node: float = 0.0
    off: tuple = ()
    capacitor: float = 0.0
    droop_limit: float = 0.0
    reason: str = ""


@dataclass(frozen=True)
class Record:
    margin: float
    vdd: dict
    temps: tuple
    vcm: float
    phase: float
    stack: dict
    places: tuple


# Reading the record

def _number(where, value, low=None, high=None):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise NativeError(f"{where} must be a number, not {value!r}")
    if low is not None and high is not None and not low <= value <= high:
        raise NativeError(f"{where} is {value:g}, outside {low:g} to {high:g}")
    if low is not None and value < low:
        raise NativeError(f"{where} is {value:g}, below {low:g}")
    return float(value)


def _table(where, value):
    if not isinstance(value, dict):
        raise NativeError(f"{where} must be a table, not {value!r}")
    return value


def _part(where, value, device=None, current=False):
    value = _table(where, value)
    allowed = {"w", "l", "nf", "body"} | ({"current_ua"} if current else set())
    allowed |= {"device"} if device is None else set()
    if extra := sorted(set(value) - allowed):
        raise NativeError(f"{where} has unknown keys {', '.join(extra)}")
    device = device or value.get("device")
    if device not in DEVICES:
        raise NativeError(f"{where} names device {device!r}, not one of {', '.join(DEVICES)}")
    for key in ("w", "l", "nf") + (("current_ua",) if current else ()):
        if key not in value:
            raise NativeError(f"{where} has no {key}")
    nf = value["nf"]
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise NativeError(f"{where} nf must be a whole number of fingers, not {nf!r}")
    length = _number(f"{where} l", value["l"], 0.0)
    if length < least_length(device):
        raise NativeError(f"{where} l is {length:g} um, under the {least_length(device):g} um of {device}")
    body = value.get("body", "rail")
    if body not in BODIES:
        raise NativeError(f"{where} body must be one of {', '.join(BODIES)}, not {body!r}")
    amps = _number(f"{where} current_ua", value["current_ua"], 0.0) * 1e-6 if current else 0.0
    if current and not amps > 0:
        raise NativeError(f"{where} current_ua must be above 0")
    width = _number(f"{where} w", value["w"], 0.0)
    if not width > 0:
        raise NativeError(f"{where} w must be above 0")
    return Part(device, width, length, nf, amps, body)


def read(spec):
    """The [native] record of spec, checked."""
    record = spec.table.get("native")
    if not isinstance(record, dict):
        raise NativeError(f"{spec.path}: no [native] record")
    where = f"{spec.path}: [native]"
    supply, levels, modulator = spec.section("supply"), spec.section("levels"), spec.section("modulator")
    if extra := sorted(set(record) - {"margin", "stack", "places"}):
        raise NativeError(f"{where} has unknown keys {', '.join(extra)}")
    margin = _number(f"{where} margin", record.get("margin"), 0.0, 0.5)
    vdd = {corner: float(spec.corner_vdd[corner]) for corner in supply["corners"]}

    stack = _table(f"{where} stack", record.get("stack"))
    if missing := [role for role in ROLES if role not in stack]:
        raise NativeError(f"{where}.stack has no {', '.join(missing)}")
    if extra := sorted(set(stack) - set(ROLES)):
        raise NativeError(f"{where}.stack has unknown roles {', '.join(extra)}")
    parts = {role: _part(f"{where}.stack {role}", stack[role], current=True) for role in ROLES}
    for role, polarity in ROLES.items():
        if DEVICES[parts[role].device]["polarity"] != polarity:
            raise NativeError(f"{where}.stack {role} must be a {polarity.upper()}MOS, not {parts[role].device}")

    places = _table(f"{where} places", record.get("places"))
    if not places:
        raise NativeError(f"{where}.places names no place")
    found = tuple(_place(f"{where}.places.{name}", name, value) for name, value in places.items())
    if not any(place.kind for place in found):
        raise NativeError(f"{where}.places has no place to work out, only reasons")
    return Record(margin, vdd, tuple(float(temp) for temp in supply["temps"]),
                  _number(f"{spec.path}: [levels] vcm", levels.get("vcm"), 0.0),
                  0.5 / _number(f"{spec.path}: [modulator] fs_hz", modulator.get("fs_hz"), 1.0), parts, found)


def _place(where, name, value):
    value = _table(where, value)
    about = value.get("about")
    if not isinstance(about, str) or not about:
        raise NativeError(f"{where} needs an about line")
    if "reason" in value:
        if set(value) != {"about", "reason"} or not isinstance(value["reason"], str) or not value["reason"]:
            raise NativeError(f"{where} gives a reason, so it takes about and reason only, as text")
        return Place(name, about, reason=value["reason"])
    kind = value.get("kind")
    if kind not in KINDS:
        raise NativeError(f"{where} kind must be one of {', '.join(KINDS)}, or the place needs a reason; not {kind!r}")
    if extra := sorted(set(value) - PLACE_KEYS[kind]):
        raise NativeError(f"{where} has unknown keys {', '.join(extra)}")
    if missing := sorted(PLACE_KEYS[kind] - set(value)):
        raise NativeError(f"{where} has no {', '.join(missing)}")
    native = _part(f"{where} native", value["native"], device=NATIVE)
    if kind == "stack":
        role = value["role"]
        if ROLES.get(role) != "n":
            raise NativeError(f"{where} role must be an NMOS of the stack "
                              f"({', '.join(key for key, polarity in ROLES.items() if polarity == 'n')}), not {role!r}")
        return Place(name, about, kind, role=role, native=native)

    lvt = _part(f"{where} lvt", value["lvt"])
    if DEVICES[lvt.device]["polarity"] != "n":
        raise NativeError(f"{where} lvt must be an NMOS, not {lvt.device}")
    off = _table(f"{where} off", value["off"])
    if set(off) != {"vgs", "vds", "vsb"}:
        raise NativeError(f"{where} off must give exactly vgs, vds and vsb")
    off = tuple(_number(f"{where} off.{key}", off[key]) for key in ("vgs", "vds", "vsb"))
    capacitor = _number(f"{where} capacitor_pf", value["capacitor_pf"], 0.0) * 1e-12
    limit = _number(f"{where} droop_limit_uv", value["droop_limit_uv"], 0.0) * 1e-6
    if not capacitor > 0 or not limit > 0:
        raise NativeError(f"{where} capacitor_pf and droop_limit_uv must be above 0")
    return Place(name, about, kind, native=native, lvt=lvt, node=_number(f"{where} node", value["node"], 0.0),
                 off=off, capacitor=capacitor, droop_limit=limit)


# Operating points

def _saturated(tables, part, corner, temp, vsb, margin):
    """One finger of part carrying its share of the current, at a drain voltage of its vdsat plus the margin."""
    drain = FIRST_DRAIN
    for _ in range(PASSES):
        found = tables.bias(part.device, corner, temp, part.w, part.l, part.current / part.nf, drain, vsb)
        settled = found["vdsat"] + margin
        if abs(settled - drain) < 1e-4:
            return {**found, "vds": drain}
        drain = settled
    raise NativeError(f"{part.device} of {part.w:g}/{part.l:g} um at {corner}, {temp:g} C finds no drain voltage "
                      f"of its vdsat plus the margin in {PASSES} passes")


def slacks(points, vdd, margin):
    """VCMI window and NMOS room of the first stage, from each role's vgs and vdsat (PMOS as magnitudes).

    The first-stage output sits at the driver's vgs. Every slack is rounded to 1 uV, so a stack exactly on
    its margin reads 0 and not a rounding error below it (and never -0).
    """
    room = {role: points[role]["vdsat"] + margin for role in PMOS_SIDE + NMOS_SIDE}
    vgs = {role: points[role]["vgs"] for role in points}
    output = vgs["driver"]

    # VCMI window of the PMOS side
    high = vdd - room["tail"] - vgs["input"]
    low_stack = output + room["input"] + room["cascode"] - vgs["input"]
    # The cascode gate cannot go below VSS, even when the input sits on its own margin
    low_gate = vgs["cascode"] + room["input"] - vgs["input"]
    low, high = max(low_stack, low_gate, 0.0), min(high, vdd)
    window = round(high - low, 6) + 0.0

    # NMOS room under the output, with the load cascode gate at or above VSS
    load = max(room["load"], -vgs["load_cascode"])
    stack = round(output - room["load_cascode"] - load, 6) + 0.0

    return {"output": output, "vcmi_low": low, "vcmi_high": high, "window_slack": window, "stack_slack": stack,
            "headroom": min(window, stack), "binding": "window" if window < stack else "NMOS stack"}


def stack_points(tables, parts, corner, temp, margin, vcm, memo=None):
    """Each role's operating point. memo keeps points already found, since most places share most devices."""
    memo = {} if memo is None else memo
    points = {}
    for side in (PMOS_SIDE, NMOS_SIDE):
        from_rail = 0.0
        for role in side:
            part = parts[role]
            vsb = from_rail if part.body == "rail" else 0.0
            key = (part, corner, temp, vsb, margin)
            if key not in memo:
                memo[key] = _saturated(tables, part, corner, temp, vsb, margin)
            points[role] = memo[key]
            from_rail += points[role]["vds"]
    driver = parts["driver"]
    key = (driver, corner, temp, vcm)
    if key not in memo:
        memo[key] = tables.bias(driver.device, corner, temp, driver.w, driver.l, driver.current / driver.nf, vcm)
    points["driver"] = memo[key]
    return points


def switch_point(tables, part, corner, temp, vdd, place, phase):
    """Overdrive of an on switch at the place's node with its gate at VDD, and its off current and droop."""
    on = tables.at(part.device, corner, temp, part.w, part.l, vdd - place.node, 0.0, place.node)
    vgs, vds, vsb = place.off
    off = tables.at(part.device, corner, temp, part.w, part.l, vgs, vds, vsb)["id"] * part.nf
    overdrive = round(vdd - place.node - on["vth"], 6) + 0.0
    return {"overdrive": overdrive, "headroom": overdrive, "off_current": off,
            "droop": round(off * phase / place.capacitor, 9)}


def rows(tables, record):
    """One row per worked place, corner, temperature and device choice."""
    found = []
    memo = {}
    for place in record.places:
        if not place.kind:
            continue
        for corner, vdd in record.vdd.items():
            for temp in record.temps:
                for choice in CHOICES:
                    try:
                        if place.kind == "stack":
                            parts = dict(record.stack)
                            if choice == "native":
                                parts[place.role] = Part(NATIVE, place.native.w, place.native.l, place.native.nf,
                                                         parts[place.role].current)
                            part = parts[place.role]
                            device = part.device
                            points = stack_points(tables, parts, corner, temp, record.margin, record.vcm, memo)
                            values = slacks(points, vdd, record.margin)
                            # With its gate at its source and the whole supply across it
                            values["off_current"] = part.nf * tables.at(device, corner, temp, part.w, part.l, 0.0,
                                                                        vdd, 0.0)["id"]
                        else:
                            part = place.native if choice == "native" else place.lvt
                            device = part.device
                            values = switch_point(tables, part, corner, temp, vdd, place, record.phase)
                    except TableError as error:
                        raise NativeError(f"place {place.name} with the {choice} device at {corner}, {temp:g} C: "
                                          f"{error}") from None
                    found.append({"place": place.name, "corner": corner, "temp": temp, "choice": choice,
                                  "device": device, "vdd": vdd, **values})
    return found


# Conclusions

def worst(points):
    """The row with the least headroom."""
    return min(points, key=lambda row: row["headroom"])


def leakiest(points):
    return max(points, key=lambda row: row["droop"])


def conclude(place, lvt_rows, native_rows, margin):
    """One line on whether the native device buys headroom, from the worst rows of each choice."""
    lvt, native = worst(lvt_rows), worst(native_rows)
    gain = round(native["headroom"] - lvt["headroom"], 6)
    if native["headroom"] < 0:
        return (f"The native device does not buy headroom here: its headroom falls to {_mv(native['headroom'])} "
                f"at {_where(native)}, while the lvt device keeps {_mv(lvt['headroom'])} at worst.")
    if lvt["headroom"] >= 0 and gain < margin:
        return (f"The native device does not buy headroom here: its worst case is {_mv(native['headroom'])}, "
                f"against {_mv(lvt['headroom'])} with the lvt device, and we count only a gain of at least the "
                f"{_mv(margin)} margin.")
    if place.kind == "switch" and (leak := leakiest(native_rows))["droop"] > place.droop_limit:
        return (f"The native device buys {_mv(gain)} of overdrive but leaks too much to be a switch: "
                f"{_amps(leak['off_current'])} at {_where(leak)} would move {place.capacitor * 1e12:g} pF by "
                f"{_volts(leak['droop'])} in one phase, against {_volts(place.droop_limit)}.")
    return (f"The native device buys headroom here: its worst case is {_mv(native['headroom'])} "
            f"against {_mv(lvt['headroom'])} with the lvt device.")


def _mv(value):
    return f"{value * 1e3:.0f} mV"


def _where(row):
    return f"{row['corner']}, {row['temp']:g} C"


def _volts(value):
    for scale, unit in ((1, "V"), (1e-3, "mV"), (1e-6, "uV"), (1e-9, "nV")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value * 1e12:.3g} pV"


def _amps(value):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value * 1e15:.3g} fA"


# Report

def _size(part):
    return f"{part.nf} x {part.w:g}/{part.l:g} um"


def _stack_cell(row):
    return f"{_mv(row['headroom'])} ({row['binding']}, {row['temp']:g} C)"


def report(record, found):
    lines = ["# Native devices", "",
             "We put nfet_03v3_nvt only where it buys headroom. Each place below is worked out from the gm/ID "
             "tables at every corner and temperature, once with the planned lvt device and once with a native "
             f"device in its place. Stack devices are looked up at their own saturation voltage plus the "
             f"{_mv(record.margin)} margin, with their bodies on the rails unless the record says otherwise. "
             "Every figure below is the worst over the temperatures of its corner, and native.csv holds each "
             "temperature.", ""]
    for place in record.places:
        if not place.kind:
            continue
        mine = [row for row in found if row["place"] == place.name]
        planned = record.stack[place.role] if place.kind == "stack" else place.lvt
        lines += [f"## {place.about}", "",
                  f"The native device is {_size(place.native)} in place of the planned {_size(planned)} "
                  f"{planned.device}.", ""]
        if place.kind == "stack":
            lines += ["Headroom is the smaller of two slacks. The window is the room for VCMI over the PMOS tail, "
                      "input and cascode (with the cascode gate no lower than VSS), and the NMOS stack is the "
                      "room for M3 and M4 under the first-stage output, which sits at the gate-source voltage of "
                      "M5. The off current flows with the gate at the source and the supply across the device.",
                      "",
                      "| corner | VDD | lvt | native | lvt off current | native off current |",
                      "| --- | --- | --- | --- | --- | --- |"]
        else:
            lines += [f"Headroom is the overdrive of the on switch at {place.node:g} V with its gate at VDD. The off "
                      f"current flows with the gate {-place.off[0]:g} V below the source and {place.off[1]:g} V "
                      f"across the switch, and the droop is how far that current would move "
                      f"{place.capacitor * 1e12:g} pF in one phase.", "",
                      "| corner | VDD | lvt overdrive | native overdrive | lvt off current | native off current "
                      "| native droop |", "| --- | --- | --- | --- | --- | --- | --- |"]
        for corner, vdd in record.vdd.items():
            pair = {choice: [row for row in mine if row["corner"] == corner and row["choice"] == choice]
                    for choice in CHOICES}
            lvt, native = worst(pair["lvt"]), worst(pair["native"])
            if place.kind == "stack":
                leak_lvt, leak = (max(pair[choice], key=lambda row: row["off_current"]) for choice in CHOICES)
                lines.append(f"| {corner} | {vdd:g} V | {_stack_cell(lvt)} | {_stack_cell(native)} "
                             f"| {_amps(leak_lvt['off_current'])} ({leak_lvt['temp']:g} C) "
                             f"| {_amps(leak['off_current'])} ({leak['temp']:g} C) |")
            else:
                leak, leak_lvt = leakiest(pair["native"]), leakiest(pair["lvt"])
                lines.append(f"| {corner} | {vdd:g} V | {_mv(lvt['headroom'])} ({lvt['temp']:g} C) "
                             f"| {_mv(native['headroom'])} ({native['temp']:g} C) "
                             f"| {_amps(leak_lvt['off_current'])} ({leak_lvt['temp']:g} C) "
                             f"| {_amps(leak['off_current'])} ({leak['temp']:g} C) | {_volts(leak['droop'])} |")
        lines += ["", conclude(place, [row for row in mine if row["choice"] == "lvt"],
                               [row for row in mine if row["choice"] == "native"], record.margin), ""]

    ruled = [place for place in record.places if not place.kind]
    if ruled:
        lines += ["## Places without figures", "", "| place | why no native device |", "| --- | --- |"]
        lines += [f"| {place.about} | {place.reason} |" for place in ruled]
        lines.append("")
    return "\n".join(lines)


def write(tables, spec, folder):
    """Write native.csv and native.md into folder and return their paths. Nothing is written on an error."""
    record = read(spec)
    found = rows(tables, record)
    text = report(record, found)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "native.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in found:
            writer.writerow({key: _cell(row.get(key)) for key in COLUMNS})
    summary = folder / "native.md"
    summary.write_text(text)
    return [table, summary]


def _cell(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.6g}"
    return value
