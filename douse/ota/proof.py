"""ngspice proofs of a sized OTA against its sizing record."""

import math
import numbers
import re
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import AAA

from douse.circuits.netlist import Mos, cards, finger_names
from douse.circuits.ota import CORE_PORTS
from douse.kit import model_name
from douse.ota import polezero
from douse.ota.design import BODIES
from douse.ota.errors import OtaError
from douse.spice.run import SpiceError, problems, run

ROLES = ("M0", "M1", "M2", "M3", "M4", "M5", "M6", "M7")
GM_ROLES = ("M1", "M3", "M5")
PROOF_POINT = ("tt", 27.0)
INSTANCE = "xota"

# Limits of the comparison with the record
FIGURE_TOLERANCE = 0.15
PAIR_TOLERANCE = 0.25

# Gain of both bench-only common-mode loops, V/V
LOOP_GAIN = 100.0

# Most the held operating point of the .pz bench may move a first-stage or output node from the loop's, V
LANDING_V = 1e-3

# AC sweep of the open OTA
AC_START_HZ = 0.1
AC_STOP_HZ = 1e9
AC_PER_DECADE = 100

# Feeds the input that .pz drives, so that its DC level is set while its own source stays the only AC path
INPUT_FEED_OHM = 1e12

# A pole that meets a zero to within this share of its magnitude does not reach the differential output
CANCEL_SHARE = 1e-6

# AC sweep of the held bench for the pole fit
FIT_START_HZ = 1.0
FIT_STOP_HZ = 1e9
FIT_PER_DECADE = 100

# AAA fits of that sweep, the even rows at the first tolerance and the odd rows at the second. The second is kept
# five times above a noise of 1e-6 of the magnitude, because below the noise of its data AAA does not settle.
FIT_TOLERANCES = (1e-5, 5e-6)
FIT_TERMS = 40
FIT_LEAST_ROWS = 100

# Most the pairs of the two fits may differ, as a share of the lower
FIT_AGREEMENT = 0.02

# A fitted pole whose own term adds less than this share to the response at its own frequency is a doublet
WEAK_SHARE = 0.05

# Most a fitted real pole may stray off the real axis, and a complex one from its partner's conjugate, as a share
# of its magnitude
CONJUGATE_SHARE = 1e-2

NODES = ("o1p", "o1n", "outp", "outn")

_PZ_LINE = re.compile(r"^\s*(pole|zero)\((\d+)\)\s*=\s*([^,\s]+)\s*,\s*([^,\s]+)\s*$", re.I)
_PZ_START = re.compile(r"^\s*(pole|zero)\s*\(", re.I)
# ngspice reports these on stderr and still prints the roots it had, which are then neither complete nor right
_PZ_GAVE_UP = re.compile(r"pole-zero iteration limit reached|pole-zero converging to numerical aberrations|"
                         r"pole-zero analysis interrupted|input signal is shorted", re.I)
# Starting points of ngspice's search for a complex root (rad/s). A root listed with exactly this imaginary part
# was never converged, which happens without any warning.
_PZ_GUESSES = (1e8, 1e12)
_ROW = re.compile(r"^(\d+)\s+(\S+)\s+(\S+)$")


@dataclass(frozen=True)
class Device:
    role: str
    device: str
    w: float
    l: float
    nf: int
    series: int
    current: float
    body: str


@dataclass(frozen=True)
class Record:
    """What the proofs read from [sizing.NAME] and [allocation.NAME]: loads in F, currents in A, pairs in Hz."""

    name: str
    cell: str
    plain_cell: str
    devices: dict
    predicted: dict
    load: float
    vcm: float
    vdd: float
    pair_hz: float
    plain_pair_hz: float

    def instance(self, role, side="a"):
        """The drain-side device of a role on one side, as ngspice names it inside the bench."""
        device = self.devices[role]
        name = "m0" if role == "M0" else f"{role.lower()}{side}"
        return f"x{name}" + ("_1" if device.series > 1 else "")

    def probes(self, role, key):
        """One probe for each finger of the drain-side device of a role; the role's figure is their sum."""
        device = self.devices[role]
        return [f"@m.{INSTANCE}.x{finger}.m{model_name(device.device)}[{key}]"
                for finger in finger_names(self.instance(role)[1:], device.nf)]

    @property
    def ports(self):
        return list(CORE_PORTS)


@dataclass(frozen=True)
class Operating:
    """The loop bench's operating point (gm in S, currents in A, voltages in V) and its open-loop sweep."""

    gm: dict
    current: dict
    nodes: dict
    cmfb: dict
    frequencies: np.ndarray
    gains: np.ndarray

    @property
    def unity_hz(self):
        return unity(self.frequencies, self.gains)

    @property
    def dc_gain_db(self):
        return 20 * math.log10(self.gains[0])


@dataclass(frozen=True)
class PoleZero:
    """Roots in rad/s as .pz gave them, the poles that reach the differential output, and their pair."""

    poles: np.ndarray
    zeros: np.ndarray
    differential: np.ndarray
    pair: polezero.Pair
    nodes: dict


@dataclass(frozen=True)
class Fit:
    """One AAA fit of the open-loop response: the rows it saw, its tolerance, every pole it placed (rad/s) with its
    weight, the poles kept, and their pair."""

    rows: str
    tolerance: float
    terms: int
    poles: np.ndarray
    weights: np.ndarray
    kept: np.ndarray
    pair: polezero.Pair


@dataclass(frozen=True)
class Fitted:
    """Both fits of one response, how far their pairs lie apart (a share of the lower), and the pair of the tighter
    fit."""

    fits: tuple
    spread: float
    pair: polezero.Pair
    nodes: dict = None
    response: tuple = None


# Record

def record_number(where, table, key, positive=True):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
            or (positive and value <= 0):
        raise OtaError(f"{where} {key} must be a {'positive ' if positive else ''}number, not {value!r}")
    return float(value)


def record_whole(where, table, key):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise OtaError(f"{where} {key} must be a whole number of at least 1, not {value!r}")
    return value


def record_table(table, *keys):
    for key in keys:
        table = table.get(key) if isinstance(table, dict) else None
    return table if isinstance(table, dict) else None


def devices(spec, name="ota1"):
    """(sizing table, its place, {role: Device}) of [sizing.NAME], with the cell names checked."""
    sizing = record_table(spec.table, "sizing", name)
    where = f"{spec.path} [sizing.{name}]"
    if sizing is None:
        raise OtaError(f"{spec.path}: no sizing record [sizing.{name}]")
    for key in ("cell", "plain_cell"):
        if not isinstance(sizing.get(key), str):
            raise OtaError(f"{where} {key} must be a name, not {sizing.get(key)!r}")

    entries = record_table(sizing, "devices")
    if entries is None:
        raise OtaError(f"{where} has no devices table")
    if missing := [role for role in ROLES if role not in entries]:
        raise OtaError(f"{where} devices has no {', '.join(missing)}")
    found = {}
    for role in ROLES:
        entry = entries[role]
        place = f"{where} devices {role}"
        if not isinstance(entry, dict) or not isinstance(entry.get("device"), str):
            raise OtaError(f"{place} must be a table with a device name, not {entry!r}")
        if entry.get("body") not in BODIES:
            raise OtaError(f"{place} body must be one of {', '.join(BODIES)}, not {entry.get('body')!r}")
        found[role] = Device(role, entry["device"], record_number(place, entry, "w"), record_number(place, entry, "l"),
                             record_whole(place, entry, "nf"), record_whole(place, entry, "series"),
                             record_number(place, entry, "current_ua") * 1e-6, entry["body"])
    return sizing, where, found


def load(spec, name="ota1"):
    """The Record of one OTA from a loaded specification."""
    sizing, where, found = devices(spec, name)

    predicted = record_table(sizing, "predicted")
    if predicted is None:
        raise OtaError(f"{where} has no predicted table")
    keys = ["gm1_us", "gm3_us", "gm5_us", "open_unity_mhz", "open_peak_mhz", "dc_gain_db", "vcmi_v", "out_v",
            "vbp0_v", "vbp2_v", "vbn3_v", "vbn4_v", "cmfb1_v", "cmfb2_v", "pair_mhz", "plain_pair_mhz"]
    figures = {key: record_number(f"{where} predicted", predicted, key) for key in keys}
    figures["open_peak_db"] = record_number(f"{where} predicted", predicted, "open_peak_db", positive=False)

    rows = [row for row in sizing.get("points", []) if isinstance(row, dict) and row.get("corner") == PROOF_POINT[0]
            and isinstance(row.get("temp"), numbers.Real) and math.isclose(row["temp"], PROOF_POINT[1])]
    if len(rows) != 1:
        raise OtaError(f"{where} has {len(rows)} points at {PROOF_POINT[0]}, {PROOF_POINT[1]:g} C, not one")
    row = rows[0]

    allocation = record_table(spec.table, "allocation", name)
    if allocation is None:
        raise OtaError(f"{spec.path}: no budget record [allocation.{name}]")
    return Record(name, sizing["cell"], sizing["plain_cell"], found, figures,
                  record_number(f"{spec.path} [allocation.{name}]", allocation, "load_integrate_pf") * 1e-12,
                  record_number(f"{spec.path} [levels]", record_table(spec.table, "levels"), "vcm"),
                  record_number(f"{where} points", row, "vdd"),
                  figures["pair_mhz"] * 1e6, figures["plain_pair_mhz"] * 1e6)


# Decks

def _bias(record):
    predicted = record.predicted
    lines = ["VDD vdd 0 {vdd}", "VSS vss 0 0"]
    lines += [f"{port} {port.lower()} 0 {predicted[port.lower() + '_v']:.6g}"
              for port in ("VBP0", "VBP2", "VBN3", "VBN4")]
    return lines


def _core(record, cell):
    return [f"{INSTANCE} {' '.join(port.lower() for port in record.ports)} {cell}_core",
            f"CLOADP outp 0 {record.load:.6g}", f"CLOADN outn 0 {record.load:.6g}"]


def _replica(record):
    """A diode-connected copy of M5 fed with M5's current; its gate is where the first stage's outputs belong."""
    m5 = record.devices["M5"]
    nodes = ["replica"] + [f"replica_{index}" for index in range(1, m5.series)] + ["vss"]
    lines = []
    for index in range(m5.series):
        lines += cards(Mos(f"REPLICA_{index + 1}", m5.device, nodes[index], "replica", nodes[index + 1], "vss",
                           m5.w, m5.l, m5.nf))
    lines.append(f"IREPLICA vdd replica {m5.current:.6g}")
    return lines


def bench(record, cell, gain=LOOP_GAIN):
    """Operating point and open-loop sweep of cell, with both common-mode gates held by ideal loops."""
    if not (isinstance(gain, numbers.Real) and math.isfinite(gain) and gain > 0):
        raise OtaError(f"a common-mode loop needs a gain above 0 to restore, not {gain!r}")
    predicted = record.predicted
    probes = [probe for role in record.devices for probe in record.probes(role, "id")]
    probes += [probe for role in GM_ROLES for probe in record.probes(role, "gm")]
    lines = [f"{cell}: operating point and open-loop response at {PROOF_POINT[0]}, {PROOF_POINT[1]:g} C",
             "", "* supplies and bias", *_bias(record),
             "", "* differential drive at the input common mode",
             f"VINP inp 0 DC {predicted['vcmi_v']:.6g} AC 0.5 0",
             f"VINN inn 0 DC {predicted['vcmi_v']:.6g} AC 0.5 180",
             "", *_core(record, cell),
             "",
             "* Common-mode loops of this bench only, continuous-time copies of the cell's switched-capacitor loops",
             "* with the same connections and signs: the output loop raises the M6 gates when the outputs sit high,",
             "* and the first-stage loop raises the M7 gates when O1P and O1N sit above the gate of an M5 replica.",
             f"* Each is a memoryless gain of {gain:g} V/V with no filter, because an operating point needs none and a",
             "* differential drive leaves both loops idle.",
             *_replica(record),
             f"BCMFB1 cmfb1 0 V = {predicted['cmfb1_v']:.6g} + {gain:g} * ((v(o1p) + v(o1n)) / 2 - v(replica))",
             f"BCMFB2 cmfb2 0 V = {predicted['cmfb2_v']:.6g} + {gain:g} * ((v(outp) + v(outn)) / 2 - "
             f"{record.vcm:.6g})",
             "",
             ".control", "op",
             "print v(cmfb1) v(cmfb2) v(replica) " + " ".join(f"v({node})" for node in NODES),
             *(f"print {probe}" for probe in probes),
             f"ac dec {AC_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
             "let gain = mag(v(outp) - v(outn))",
             "set nobreak",
             "print gain",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def pole_zero_deck(record, cell, held):
    """.pz of cell from the input pair to the outputs, with both common-mode gates held at held (V)."""
    predicted = record.predicted
    lines = [f"{cell}: poles and zeros at {PROOF_POINT[0]}, {PROOF_POINT[1]:g} C",
             "", "* supplies and bias", *_bias(record),
             "",
             "* .pz puts its own source between INP and INN, so INP is fed only through a large resistor. Two",
             "* sources to ground would short that source and spoil every root.",
             f"VINN inn 0 {predicted['vcmi_v']:.6g}",
             f"RINP inn inp {INPUT_FEED_OHM:g}",
             "", *_core(record, cell),
             "",
             "* Both common-mode gates are held where the loop bench settled, so the loops add no poles. The",
             "* amplifier's own common-mode poles still appear, each met by a zero of the differential transfer,",
             "* and those pairs are dropped before the pair is taken.",
             f"VCMFB1 cmfb1 0 {held['cmfb1']:.10e}",
             f"VCMFB2 cmfb2 0 {held['cmfb2']:.10e}",
             "",
             ".control", "op",
             "print " + " ".join(f"v({node})" for node in NODES),
             "pz inp inn outp outn vol pz",
             "print all",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def response_deck(record, cell, held):
    """AC sweep of cell from the input pair to the outputs, on the .pz bench with the .pz source made an AC one."""
    predicted = record.predicted
    lines = [f"{cell}: open-loop response for the pole fit at {PROOF_POINT[0]}, {PROOF_POINT[1]:g} C",
             "", "* supplies and bias", *_bias(record),
             "", "* differential drive between the inputs, which sit at the input common mode",
             f"VINN inn 0 {predicted['vcmi_v']:.6g}",
             "VDRIVE inp inn DC 0 AC 1",
             "", *_core(record, cell),
             "", "* common-mode gates held where the loop bench settled",
             f"VCMFB1 cmfb1 0 {held['cmfb1']:.10e}",
             f"VCMFB2 cmfb2 0 {held['cmfb2']:.10e}",
             "",
             ".control", "op",
             "print " + " ".join(f"v({node})" for node in NODES),
             f"ac dec {FIT_PER_DECADE} {FIT_START_HZ:g} {FIT_STOP_HZ:g}",
             "let gain_re = real(v(outp) - v(outn))",
             "let gain_im = imag(v(outp) - v(outn))",
             "set nobreak",
             "print gain_re",
             "print gain_im",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Runs

def _log(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise SpiceError(f"ngspice left no log in {folder}")
    return path.read_text()


def operate(record, cell, netlist, folder, gain=LOOP_GAIN, kit=None):
    text, probes = bench(record, cell, gain)
    names = ["v(cmfb1)", "v(cmfb2)", "v(replica)", *(f"v({node})" for node in NODES), *probes]
    found = run(text, folder, *PROOF_POINT, vdd=record.vdd, netlists=[netlist], want=names, kit=kit)
    frequencies, gains = ac_table(_log(folder), "gain")

    def total(role, key):
        return sum(found[probe.lower()] for probe in record.probes(role, key))

    return Operating(gm={role: total(role, "gm") for role in GM_ROLES},
                     current={role: total(role, "id") for role in record.devices},
                     nodes={node: found[f"v({node})"] for node in (*NODES, "replica")},
                     cmfb={name: found[f"v({name})"] for name in ("cmfb1", "cmfb2")},
                     frequencies=frequencies, gains=gains)


def _held(text, record, netlist, folder, loop, kit):
    """Run a deck whose common-mode gates are held, and check that it lands where the loop bench settled."""
    found = run(text, folder, *PROOF_POINT, vdd=record.vdd, netlists=[netlist],
                want=[f"v({node})" for node in NODES], kit=kit)
    nodes = {node: found[f"v({node})"] for node in NODES}
    landed(loop.nodes, nodes)
    return nodes


def pole_zero(record, cell, netlist, folder, loop, kit=None):
    """.pz of cell at the common-mode gate voltages of the loop bench's Operating loop."""
    nodes = _held(pole_zero_deck(record, cell, loop.cmfb), record, netlist, folder, loop, kit)
    poles, zeros = roots(_log(folder))
    kept = differential(poles, zeros)
    return PoleZero(poles, zeros, kept, polezero.pair(kept), nodes)


def fitted(record, cell, netlist, folder, loop, kit=None):
    """Poles and pair of cell from fits of its open-loop response, at the loop bench's common-mode gate voltages."""
    nodes = _held(response_deck(record, cell, loop.cmfb), record, netlist, folder, loop, kit)
    response = response_table(_log(folder))
    result = fit_pair(*response)
    return Fitted(result.fits, result.spread, result.pair, nodes, response)


def peak(frequencies, gains, above):
    """(dB, Hz) of the largest |gain| at or above the frequency above, the first on a tie."""
    frequencies, gains = np.asarray(frequencies), np.asarray(gains)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or not len(frequencies) \
            or not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(gains)) \
            or not np.all(np.diff(frequencies) > 0):
        raise OtaError("a response is rising frequencies with a finite gain at each")
    inside = frequencies >= above
    if inside.sum() < 2 or frequencies[-1] < 2 * above:
        raise OtaError(f"the response does not reach far enough above {above:g} Hz to find its peak")
    magnitude = np.abs(gains[inside])
    index = int(np.argmax(magnitude))
    if index == len(magnitude) - 1:
        raise OtaError("the response still rises at the top of its sweep, so its peak is not found")
    return 20 * math.log10(magnitude[index]), float(frequencies[inside][index])


# Post-processing

def ac_table(text, name, signed=False):
    """(frequencies in Hz, values) of an ngspice print of one real vector over an AC sweep; values below 0 are
    refused unless signed."""
    header = re.compile(rf"^Index\s+frequency\s+{re.escape(name)}$", re.I)
    lines = [line.strip() for line in text.split("\n")]
    starts = [index for index, line in enumerate(lines) if header.match(line)]
    if not starts:
        raise SpiceError(f"ngspice printed no AC table of {name}")

    frequencies, values = [], []
    for line in lines[starts[0] + 1:]:
        if not line or set(line) == {"-"} or header.match(line):
            continue
        if not line[0].isdigit():
            break
        match = _ROW.match(line)
        try:
            index, frequency, value = int(match[1]), float(match[2]), float(match[3])
        except (TypeError, ValueError):
            raise SpiceError(f"unreadable row in the AC table of {name}: {line!r}") from None
        if index != len(frequencies):
            raise SpiceError(f"the AC table of {name} jumps from row {len(frequencies) - 1} to row {index}")
        if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(value) and (signed or value >= 0)):
            raise SpiceError(f"the AC table of {name} holds {frequency!r} Hz, {value!r} at row {index}")
        if frequencies and frequency <= frequencies[-1]:
            raise SpiceError(f"the AC table of {name} does not rise in frequency at row {index}")
        frequencies.append(frequency)
        values.append(value)
    if len(frequencies) < 2:
        raise SpiceError(f"the AC table of {name} has {len(frequencies)} rows")
    return np.array(frequencies), np.array(values)


def response_table(text):
    """(frequencies in Hz, complex gain) of the response deck's print."""
    frequencies, real = ac_table(text, "gain_re", signed=True)
    others, imaginary = ac_table(text, "gain_im", signed=True)
    if others.shape != frequencies.shape or not np.array_equal(others, frequencies):
        raise SpiceError("the real and imaginary tables of the response do not share their frequencies")
    return frequencies, real + 1j * imaginary


def unity(frequencies, gains):
    """The first frequency (Hz) where the gain falls through 1, interpolated in log gain against log frequency."""
    frequencies, gains = np.asarray(frequencies, dtype=float), np.asarray(gains, dtype=float)
    if frequencies.shape != gains.shape or frequencies.size < 2 or not np.all(gains > 0):
        raise SpiceError("a unity crossing needs at least two points of gain above 0")
    falls = np.flatnonzero((gains[:-1] >= 1) & (gains[1:] < 1))
    if gains[0] < 1 or not falls.size:
        raise SpiceError(f"the gain does not fall through 1 between {frequencies[0]:g} Hz and "
                         f"{frequencies[-1]:g} Hz")
    index = falls[0]
    share = math.log(gains[index]) / (math.log(gains[index]) - math.log(gains[index + 1]))
    return float(math.exp(math.log(frequencies[index])
                          + share * (math.log(frequencies[index + 1]) - math.log(frequencies[index]))))


def roots(text):
    """(poles, zeros) in rad/s of an ngspice .pz print. A failed or abandoned .pz, an unreadable root line, or
    fewer than three poles raises SpiceError."""
    found = problems(text)
    found += [line.strip() for line in text.split("\n") if _PZ_GAVE_UP.search(line)]
    if found:
        count = sum(1 for line in text.split("\n") if line.lstrip().lower().startswith("pole("))
        raise SpiceError("pz failed: " + "; ".join(dict.fromkeys(found)) + f" ({count} poles listed)")

    listed = {"pole": [], "zero": []}
    for line in text.split("\n"):
        if not _PZ_START.match(line):
            continue
        match = _PZ_LINE.match(line)
        try:
            kind, index, value = match[1].lower(), int(match[2]), complex(float(match[3]), float(match[4]))
        except (TypeError, ValueError):
            raise SpiceError(f"unreadable .pz line {line.strip()!r}") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise SpiceError(f".pz gave a root that is not finite: {line.strip()!r}")
        if abs(value.imag) in _PZ_GUESSES:
            raise SpiceError(f".pz listed a starting guess as a root: {line.strip()!r}")
        if index != len(listed[kind]) + 1:
            raise SpiceError(f".pz lists {kind}({index}) after {kind}({len(listed[kind])})")
        listed[kind].append(value)
    if not listed["pole"]:
        raise SpiceError("ngspice printed no pole list")
    if len(listed["pole"]) < 3:
        raise SpiceError(f".pz found {len(listed['pole'])} poles; a pole pair needs at least three")
    return np.array(listed["pole"]), np.array(listed["zero"], dtype=complex)


def differential(poles, zeros, share=CANCEL_SHARE):
    """The poles left once each pole met by a zero within share of its magnitude is dropped with that zero.

    By symmetry a common-mode pole moves both outputs alike, so the differential transfer has a zero on it.
    Every pole must lie in the left half plane; the bench's open OTA is stable, so one that does not means .pz
    went astray.
    """
    poles, zeros = np.asarray(poles, dtype=complex), list(np.asarray(zeros, dtype=complex))
    if unstable := [pole for pole in poles if not pole.real < 0]:
        raise SpiceError(f".pz gave poles outside the left half plane: {unstable}")
    kept = []
    for pole in sorted(poles, key=abs):
        distances = [abs(zero - pole) for zero in zeros]
        if distances and min(distances) <= share * abs(pole):
            zeros.pop(int(np.argmin(distances)))
        else:
            kept.append(pole)
    return np.array(kept)


def landed(loop, held, limit=LANDING_V):
    """Raise SpiceError unless every node of held lies within limit (V) of the same node of loop."""
    if missing := sorted(set(held) - set(loop)):
        raise SpiceError(f"the loop bench has no voltage of {', '.join(missing)} to compare with")
    far = {node: held[node] - loop[node] for node in held if not abs(held[node] - loop[node]) <= limit}
    if far:
        moved = ", ".join(f"{node} by {shift * 1e3:+.3f} mV" for node, shift in far.items())
        raise SpiceError(f"the held operating point left the loop's: {moved} (limit {limit * 1e3:g} mV)")


def ratio(predicted, simulated):
    if isinstance(predicted, bool) or not isinstance(predicted, numbers.Real) or not predicted > 0 \
            or not math.isfinite(predicted):
        raise OtaError(f"a predicted figure is a finite number above 0, not {predicted!r}")
    if isinstance(simulated, bool) or not isinstance(simulated, numbers.Real) or not math.isfinite(simulated):
        raise SpiceError(f"a simulated figure is a finite number, not {simulated!r}")
    return simulated / predicted


def within(predicted, simulated, tolerance):
    """True when simulated lies within tolerance (a share) of predicted, on either side."""
    if isinstance(tolerance, bool) or not isinstance(tolerance, numbers.Real) or not 0 < tolerance < 1:
        raise OtaError(f"a tolerance is a share between 0 and 1, not {tolerance!r}")
    return abs(ratio(predicted, simulated) - 1) <= tolerance


def higher(pairs):
    """The name of the Pair with the higher natural frequency in {name: Pair}; a tie decides nothing."""
    if len(pairs) != 2:
        raise OtaError(f"two pairs are compared, not {len(pairs)}")
    (first, one), (second, other) = pairs.items()
    if one.natural_hz == other.natural_hz:
        raise SpiceError(f"{first} and {second} have the same pair frequency, {one.natural_hz:g} Hz")
    return first if one.natural_hz > other.natural_hz else second


# Pole fit

def aaa(frequencies, values, tolerance, terms=FIT_TERMS):
    """(poles, residues, terms) of an AAA fit of s H(s) to the response values H (complex, at frequencies in Hz),
    poles in rad/s.

    We fit s H(s) rather than H(s). Above the dominant pole its magnitude stays near the gain-bandwidth product
    instead of falling with frequency, so one sup-norm tolerance holds the non-dominant poles about as firmly as DC,
    and the extra zero at s = 0 moves no pole. The sweep is mirrored to negative frequencies, because the response
    of a real circuit is conjugate-symmetric and a fit of one half alone places poles without partners.
    """
    frequencies, values = _sweep(frequencies, values)
    if not (isinstance(tolerance, numbers.Real) and 0 < tolerance < 1):
        raise OtaError(f"a fit tolerance is a share between 0 and 1, not {tolerance!r}")

    scale = 2 * math.pi * math.sqrt(frequencies[0] * frequencies[-1])
    s = 2j * math.pi * frequencies
    points = np.concatenate([s, s.conj()]) / scale
    targets = np.concatenate([s * values, (s * values).conj()])
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        try:
            fit = AAA(points, targets, rtol=tolerance, max_terms=terms)
            poles, residues = fit.poles() * scale, fit.residues() * scale
        except (ValueError, np.linalg.LinAlgError) as error:
            raise SpiceError(f"the AAA fit at tolerance {tolerance:g} failed: {error}") from None
    if caught:
        raise SpiceError(f"the AAA fit at tolerance {tolerance:g} did not settle in {terms} terms: "
                         + "; ".join(dict.fromkeys(str(warning.message) for warning in caught)))
    if not (np.all(np.isfinite(poles)) and np.all(np.isfinite(residues))):
        raise SpiceError(f"the AAA fit at tolerance {tolerance:g} placed poles that are not finite")
    return poles, residues, int(fit.support_points.size)


def _sweep(frequencies, values):
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != values.shape:
        raise SpiceError(f"a fit needs one value a frequency, not shapes {frequencies.shape} and {values.shape}")
    if frequencies.size < FIT_LEAST_ROWS:
        raise SpiceError(f"a fit needs at least {FIT_LEAST_ROWS} rows, not {frequencies.size}")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0) and np.all(np.diff(frequencies) > 0)):
        raise SpiceError("the frequencies of a fit must be finite, above 0 and rising")
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise SpiceError("every value of a fit must be finite and non-zero")
    return frequencies, values


def weights(poles, residues, frequencies, values):
    """The share that each pole's own term r / (s - p) adds to the response at its own frequency.

    The term is taken at s = j|p| on the pole's side of the real axis and set against |s H(s)| of the sweep at |p|,
    interpolated in log magnitude against log frequency (and held at the sweep's ends).
    """
    frequencies, values = _sweep(frequencies, values)
    poles = np.asarray(poles, dtype=complex)
    residues = np.asarray(residues, dtype=complex)
    if poles.shape != residues.shape:
        raise SpiceError(f"{poles.size} poles come with {residues.size} residues")
    magnitudes = np.abs(2j * np.pi * frequencies * values)
    found = np.exp(np.interp(np.log(np.abs(poles) / (2 * np.pi)), np.log(frequencies), np.log(magnitudes)))
    distances = np.abs(-poles.real + 1j * (np.abs(poles) - np.abs(poles.imag)))
    return np.abs(residues) / distances / found


def conjugates(poles, share=CONJUGATE_SHARE):
    """The poles with each near-real one put on the real axis and each complex one paired with the pole nearest its
    conjugate, both then set to exact conjugates. A pole that is neither fails."""
    poles = np.asarray(poles, dtype=complex)
    partners = [int(np.argmin(np.abs(poles - np.conj(pole)))) for pole in poles]
    settled = poles.copy()
    for index, (pole, partner) in enumerate(zip(poles, partners)):
        if partner == index:
            if not abs(pole.imag) <= share * abs(pole):
                raise SpiceError(f"the fitted pole {pole:.6g} has no conjugate partner")
            settled[index] = pole.real
        elif partners[partner] != index or not abs(poles[partner] - np.conj(pole)) <= share * abs(pole):
            raise SpiceError(f"the fitted pole {pole:.6g} has no conjugate partner; the nearest is "
                             f"{poles[partner]:.6g}")
        else:
            settled[index] = (pole + np.conj(poles[partner])) / 2
    return settled


def kept_poles(poles, weighted, band, share=WEAK_SHARE):
    """The fitted poles that model the circuit, with exact conjugates. A pole outside band (rad/s, low to high) is
    dropped, and so is one whose weight (from weights()) lies below share.

    A Froissart doublet of the fit has a residue near zero, and so has a pole-zero doublet of the circuit itself
    (the fits of both netlists place several between 1 MHz and 100 MHz). The model has neither, so both are dropped
    before the pair is taken. A pole left in the right half plane fails, because the open OTA is stable.
    """
    low, high = band
    poles = np.asarray(poles, dtype=complex)
    weighted = np.asarray(weighted, dtype=float)
    if poles.shape != weighted.shape:
        raise SpiceError(f"{poles.size} poles come with {weighted.size} weights")
    inside = (np.abs(poles) >= low) & (np.abs(poles) <= high)
    kept = poles[inside & ~(weighted < share)]
    kept = kept[np.argsort(np.abs(kept), kind="stable")]
    if unstable := [pole for pole in kept if not pole.real < 0]:
        raise SpiceError(f"the fit left poles outside the left half plane: {unstable}")
    return conjugates(kept)


def fit_pair(frequencies, values, tolerances=FIT_TOLERANCES, agreement=FIT_AGREEMENT):
    """Both fits of a response, the even rows at the first tolerance and the odd rows at the second, and their
    pair. Pairs more than agreement apart fail, because then the fit and not the circuit set them."""
    if len(tolerances) != 2:
        raise OtaError(f"a pair is fitted twice, so it takes two tolerances, not {tolerances!r}")
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != values.shape:
        raise SpiceError(f"a response needs one value a frequency, not shapes {frequencies.shape} and "
                         f"{values.shape}")

    fits = []
    for rows, start, tolerance in zip(("even", "odd"), (0, 1), tolerances):
        sweep = frequencies[start::2], values[start::2]
        poles, residues, terms = aaa(*sweep, tolerance)
        weighted = weights(poles, residues, *sweep)
        kept = kept_poles(poles, weighted, (2 * math.pi * sweep[0][0], 2 * math.pi * sweep[0][-1]))
        try:
            pair = polezero.pair(kept)
        except OtaError as error:
            raise SpiceError(f"the fit of the {rows} rows gives no pair: {error}") from None
        fits.append(Fit(rows, tolerance, terms, poles, weighted, kept, pair))

    low, high = sorted(fit.pair.natural_hz for fit in fits)
    spread = high / low - 1
    if not spread <= agreement:
        raise SpiceError(f"the two fits disagree: pairs at {fits[0].pair.natural_hz:.6g} Hz and "
                         f"{fits[1].pair.natural_hz:.6g} Hz lie {spread:.2%} apart (limit {agreement:.0%})")
    return Fitted(tuple(fits), spread, fits[1].pair)
