"""One sign-off point of an OTA bench: where it runs, what the sizing record gives it, and the deck it runs."""

import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

from douse.circuits.netlist import Mos, cards
from douse.ota.errors import OtaError
from douse.ota.proof import devices, record_number, record_table
from douse.spice.run import body, header

# Ports of the OTA cell with its common-mode feedback, in order
PORTS = ("INP", "INN", "OUTP", "OUTN", "O1P", "O1N", "CMFB1", "CMFB2", "VCM", "VO1", "VBP0", "VBP2", "VBN3", "VBN4",
         "VBP6", "VBP7", "P1", "P1B", "P2", "P2B", "VDD", "VSS")

# Bench-only bias: the node each replica sets, the device it copies, and the rail its current comes from
REPLICAS = (("vbp0", "M0"), ("vbn4", "M4"), ("vo1", "M5"), ("vbp6", "M6"), ("vbp7", "M7"))
ROW_KEYS = ("vcmi", "vbp2", "vbn3")

INSTANCE = "xdut"

# Most a point's temperature or supply may differ from a sizing row's and still be its row
MATCH_TEMP = 1e-6
MATCH_VDD = 1e-6

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
               "SIGNOFF_TEMP")

_TEMP = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.I | re.M)
_VDD = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.I | re.M)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """A corner at one temperature and supply, the model header that sets them, the cells' netlist and the run
    folder."""

    corner: str
    process: str
    temp: float
    vdd: float
    header: str
    netlist: Path
    folder: Path

    def __str__(self):
        return f"{self.corner} ({self.process}), {self.temp:g} C, {self.vdd:g} V"


@dataclass(frozen=True)
class Setup:
    """What the benches read from the sizing and budget records at one point: currents in A, load in F, levels in
    V, clock rate in Hz."""

    cell: str
    plain_cell: str
    devices: dict
    load: float
    vcm: float
    fs: float
    vcmi: float
    vbp2: float
    vbn3: float


# Point

def _number(text, name):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{name} must be a number, not {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} must be finite, not {text!r}")
    return value


def _check_header(text, temp, vdd, where):
    temps, supplies = _TEMP.findall(text), _VDD.findall(text)
    if not temps or not supplies:
        raise BenchError(f"{where} sets no {'.temp' if not temps else 'vdd parameter'}")
    found_temp, found_vdd = _number(temps[-1], f"{where} .temp"), _number(supplies[-1], f"{where} vdd")
    if abs(found_temp - temp) > MATCH_TEMP or abs(found_vdd - vdd) > MATCH_VDD:
        raise BenchError(f"{where} sets {found_temp:g} C and {found_vdd:g} V, not the point's {temp:g} C and {vdd:g} V")


def from_environment(environment):
    """The Point that signoff describes in its SIGNOFF_ variables."""
    if missing := [name for name in ENVIRONMENT if not environment.get(name)]:
        raise BenchError(f"signoff did not set {', '.join(missing)}")
    temp = _number(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    vdd = _number(environment["SIGNOFF_VDD"], "SIGNOFF_VDD")
    path, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    for name, file in (("SIGNOFF_HEADER", path), ("SIGNOFF_NETLIST", netlist)):
        if not file.is_file():
            raise BenchError(f"{name} names no file: {file}")
    text = path.read_text()
    _check_header(text, temp, vdd, f"the header {path}")
    return Point(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"], temp, vdd, text, netlist.resolve(),
                 Path(environment["SIGNOFF_DIR"]).resolve())


def at(process, temp, vdd, netlist, folder, kit=None):
    """A Point outside signoff, with the project's own model header for the corner."""
    text = "\n".join(header(process, temp, vdd, kit=kit)) + "\n"
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"no netlist at {netlist}")
    return Point(process, process, float(temp), float(vdd), text, netlist.resolve(), Path(folder).resolve())


# Records

def _value(table, key, where, positive=True):
    try:
        return record_number(where, table, key, positive)
    except OtaError as error:
        raise BenchError(str(error)) from None


def row(spec, name, process, temp, vdd):
    """The [[sizing.NAME.points]] row of a process corner, temperature and supply."""
    sizing = record_table(spec.table, "sizing", name)
    rows = sizing.get("points") if sizing else None
    if not isinstance(rows, list):
        raise BenchError(f"{spec.path}: [sizing.{name}] has no points")
    found = [entry for entry in rows if isinstance(entry, dict) and entry.get("corner") == process
             and isinstance(entry.get("temp"), numbers.Real) and abs(entry["temp"] - temp) <= MATCH_TEMP
             and isinstance(entry.get("vdd"), numbers.Real) and abs(entry["vdd"] - vdd) <= MATCH_VDD]
    if len(found) != 1:
        raise BenchError(f"{spec.path}: [sizing.{name}] has {len(found)} points at {process}, {temp:g} C, {vdd:g} V, "
                         f"not one")
    return found[0]


def setup(spec, process, temp, vdd, name="ota1"):
    """The Setup of OTA name at one point."""
    try:
        sizing, where, found = devices(spec, name)
    except OtaError as error:
        raise BenchError(str(error)) from None
    replicas = {role: found[role] for _, role in REPLICAS}

    point = row(spec, name, process, temp, vdd)
    place = f"{where} point at {process}, {temp:g} C, {vdd:g} V"
    levels = {key: _value(point, key, place) for key in ROW_KEYS}
    allocation = record_table(spec.table, "allocation", name)
    return Setup(sizing["cell"], sizing["plain_cell"], replicas,
                 _value(allocation, "load_integrate_pf", f"{spec.path} [allocation.{name}]") * 1e-12,
                 _value(record_table(spec.table, "levels"), "vcm", f"{spec.path} [levels]"),
                 _value(record_table(spec.table, "modulator"), "fs_hz", f"{spec.path} [modulator]"), **levels)


# Deck

def replica(device, node):
    """A diode-connected copy of a device, or of its series stack, at node, fed with the device's current."""
    polarity = "p" if device.device.startswith("pfet") else "n"
    rail = "vdd" if polarity == "p" else "0"
    name = f"{node}_replica"
    nodes = [node] + [f"{name}_{index}" for index in range(1, device.series)] + [rail]
    lines = []
    for index in range(device.series):
        source = nodes[index + 1]
        lines += cards(Mos(f"{name}_{index + 1}", device.device, nodes[index], node, source,
                           rail if device.body == "rail" else source, device.w, device.l, device.nf))
    current = f"{device.current:.6g}"
    lines.append(f"I{name} {node} 0 {current}" if polarity == "p" else f"I{name} vdd {node} {current}")
    return lines


def ports(text, cell):
    """The ports of subcircuit cell in a netlist's text, upper case."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    found = [line.split()[2:] for line in lines if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(found) != 1:
        raise BenchError(f"the netlist defines {cell} {len(found)} times, not once")
    return tuple(port.upper() for port in found[0] if "=" not in port)


def check_cell(path, cell):
    if not Path(path).is_file():
        raise BenchError(f"no netlist at {path}")
    found = ports(Path(path).read_text(), cell)
    if found != PORTS:
        raise BenchError(f"{path}: {cell} has the ports {' '.join(found)}, not {' '.join(PORTS)}")


def compose(deck, point, setup, netlists, cell=None, parameters=None):
    """The text of deck at point: its title, the header, the netlists, the point's parameters and bias replicas,
    then its cards. With cell, the bench's instance places that cell in place of the one the deck names."""
    title, cards = body(Path(deck))
    if cell is not None:
        placed = [index for index, card in enumerate(cards) if card.split()[:1] == [INSTANCE]]
        if len(placed) != 1:
            raise BenchError(f"{deck} places {INSTANCE} {len(placed)} times, not once")
        words = cards[placed[0]].split()
        cards = list(cards)
        cards[placed[0]] = " ".join([*words[:-1], cell])
    values = {"vcmi": setup.vcmi, "vbp2": setup.vbp2, "vbn3": setup.vbn3, "vcm": setup.vcm, "cload": setup.load,
              "tp": 1 / setup.fs, **(parameters or {})}
    lines = [title, point.header.rstrip("\n"), *(f'.include "{Path(path).resolve()}"' for path in netlists),
             "", f"* {point}", *(f".param {name}={value:.10g}" for name, value in values.items()),
             "", "* bias replicas of this bench only"]
    for node, role in REPLICAS:
        lines += replica(setup.devices[role], node)
    return "\n".join([*lines, "", *cards, ".end"]) + "\n"
