"""Switched-capacitor common-mode feedback of an OTA: capacitor sides and switch sizes from the designer's choices,
and what they give (load on the sensed nodes, correction per period, start-up slew, switch settling)."""

import math
import numbers
from dataclasses import dataclass

from douse.budget.allocate import BudgetError
from douse.budget.record import unit_capacitance
from douse.gmid import switches
from douse.gmid.table import TableError
from douse.ota.errors import OtaError

LOOPS = {"first": "M7", "output": "M6"}
# The node each loop senses and the node it drives, as the headroom check names them
LEVELS = {"first": ("o1", "cmfb1"), "output": ("out", "cmfb2")}
LOOP_KEYS = ("sense_um", "refresh_um")
SWITCH_KEYS = ("n_w", "n_l", "p_w", "p_l")
# The gate on the sensed and target side of a refresh capacitor, and the gate on its control and bias side
GATES = ("switch", "control")
# Time constants a refresh capacitor must settle within one phase (0.1 %)
SETTLE_TAUS = math.log(1000)
# Gap between the phases that the plan allows at most, s
GAP = 40e-9
# Start-up case of finding R1: a control node this far off its target must come within the error in the periods
START_ERROR_V = 0.6
TARGET_ERROR_V = 0.02


@dataclass(frozen=True)
class Loop:
    """One loop, capacitances a side in F."""

    name: str
    control: str
    sense_side: float
    refresh_side: float
    sense: float
    refresh: float
    gates: float

    @property
    def share(self):
        """Share of the sense capacitors' error that one refresh removes while the amplifier follows."""
        return self.refresh / (self.sense + self.refresh)

    @property
    def periods(self):
        """Periods for an error of START_ERROR_V to fall under TARGET_ERROR_V at share per period."""
        return math.ceil(math.log(TARGET_ERROR_V / START_ERROR_V) / math.log(1 - self.share))

    def step(self, vdd):
        """Most a refresh moves the control node (V) while the sensed nodes sit at a rail and cannot follow."""
        return 2 * self.refresh * vdd / (self.gates + 2 * (self.sense + self.refresh))


@dataclass(frozen=True)
class Slowest:
    """Where one loop's refresh capacitor settles slowest: the point, the two gates' resistance in series (ohm) and
    the 0.1 % settling time (s)."""

    label: str
    resistance: float
    settle: float


@dataclass(frozen=True)
class Feedback:
    loops: dict
    gates: dict
    slowest: dict
    phase: float


def _number(where, record, key):
    value = record.get(key) if isinstance(record, dict) else None
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise OtaError(f"{where} {key} must be a number above 0, not {value!r}")
    return float(value)


def _table(where, record, key):
    value = record.get(key) if isinstance(record, dict) else None
    if not isinstance(value, dict):
        raise OtaError(f"{where} has no {key} table")
    if extra := sorted(set(value) - set(LOOP_KEYS if key in LOOPS else SWITCH_KEYS)):
        raise OtaError(f"{where} {key} has unknown keys {', '.join(extra)}")
    return value


def choices(spec, name):
    """[ota.NAME.feedback] as ({loop: (sense side, refresh side)}, {"switch": Gate, "control": Gate}), sides in
    um."""
    where = f"{spec.path} [ota.{name}.feedback]"
    record = spec.table.get("ota", {}).get(name, {}).get("feedback")
    if not isinstance(record, dict):
        raise OtaError(f"{where} is missing")
    if extra := sorted(set(record) - set(LOOPS) - set(GATES)):
        raise OtaError(f"{where} has unknown keys {', '.join(extra)}")
    sides = {loop: tuple(_number(f"{where} {loop}", _table(where, record, loop), key) for key in LOOP_KEYS)
             for loop in LOOPS}
    gates = {}
    for kind in GATES:
        sizes = {key: _number(f"{where} {kind}", _table(where, record, kind), key) for key in SWITCH_KEYS}
        gates[kind] = switches.Gate(f"{name} feedback {kind}",
                                    switches.Side(switches.NMOS, sizes["n_w"], sizes["n_l"], 1),
                                    switches.Side(switches.PMOS, sizes["p_w"], sizes["p_l"], 1))
    return sides, gates


def _capacitance(side):
    try:
        return unit_capacitance(side)
    except BudgetError as error:
        raise OtaError(str(error)) from None


def design(tables, spec, sizing, point, extrinsic, fs, points):
    """The feedback of one OTA. point is the sizing's operating point at tt, 27 C, whose control devices' gate
    capacitance (intrinsic from the tables, overlap from extrinsic) the start-up step is taken against. Each
    refresh capacitor must settle to 0.1 % within one phase through its two gates in series, at every one of
    points with the levels of that point."""
    name = sizing.name
    sides, gates = choices(spec, name)
    loops = {}
    for loop, role in LOOPS.items():
        device, outer = point.devices[role], extrinsic[role]
        # Both sides' gates, with the overlaps of every device of a stack
        control_gates = 2 * (device.cgg + (outer.cgdo + outer.cgso) * sizing.device(role).series)
        sense, refresh = (_capacitance(side) for side in sides[loop])
        loops[loop] = Loop(loop, role, *sides[loop], sense, refresh, control_gates)

    slowest = {loop: slowest_refresh(tables, gates, loops[loop].refresh, levels, points, fs, f"{name} {loop} loop")
               for loop, levels in LEVELS.items()}
    phase = 1 / (2 * fs) - GAP
    return Feedback(loops, gates, slowest, phase)


def slowest_refresh(tables, gates, refresh, levels, points, fs, where):
    """The Slowest of one refresh capacitor over points: at each, the switch gate at the level of the sensed node
    and the control gate at the level of the control node, in series. A point where it cannot settle is refused."""
    sensed, control = levels
    found = []
    for one in points:
        try:
            resistance = (switches.resistance(tables, gates["switch"], one.corner, one.temp, one.nodes[sensed])
                          + switches.resistance(tables, gates["control"], one.corner, one.temp, one.nodes[control]))
        except KeyError as error:
            raise OtaError(f"{where} at {one.label}: no level of node {error}") from None
        except (TableError, switches.SwitchError) as error:
            raise OtaError(f"{where} at {one.label}: {error}") from None
        settle, _ = settling(resistance, refresh, fs, f"{where} at {one.label}")
        found.append(Slowest(one.label, resistance, settle))
    if not found:
        raise OtaError(f"{where}: no point to settle the refresh capacitors at")
    return max(found, key=lambda item: item.settle)


def settling(resistance, refresh, fs, where):
    """(settle, phase) in s: the time a refresh capacitor takes to settle to 0.1 % through its switch, and the
    phase it has. A switch too weak for its capacitor is refused."""
    for name, value in (("resistance", resistance), ("refresh capacitance", refresh), ("clock", fs)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise OtaError(f"{where}: the switch {name} must be a number above 0, not {value!r}")
    phase = 1 / (2 * fs) - GAP
    settle = SETTLE_TAUS * resistance * refresh
    if not settle <= phase:
        raise OtaError(f"{where}: the feedback's refresh switches settle in {settle * 1e9:.0f} ns, over the "
                       f"{phase * 1e9:.0f} ns phase")
    return settle, phase


def record(feedback, vdd):
    """The [sizing.NAME.feedback] tables: sides and gates that the netlist writer reads, and what they give."""
    found = {}
    for name, loop in feedback.loops.items():
        slowest = feedback.slowest[name]
        found[name] = {"sense_um": loop.sense_side, "refresh_um": loop.refresh_side, "sense_ff": loop.sense * 1e15,
                       "refresh_ff": loop.refresh * 1e15, "control": loop.control, "gates_ff": loop.gates * 1e15,
                       "load_integrate_ff": (loop.sense + loop.refresh) * 1e15, "load_hold_ff": loop.sense * 1e15,
                       "share": loop.share, "periods": loop.periods, "step_mv": loop.step(vdd) * 1e3,
                       "slowest": slowest.label, "resistance_kohm": slowest.resistance / 1e3,
                       "settle_ns": slowest.settle * 1e9, "phase_ns": feedback.phase * 1e9}
    for kind, gate in feedback.gates.items():
        found[kind] = {"n_w": gate.n.w, "n_l": gate.n.l, "p_w": gate.p.w, "p_l": gate.p.l}
    return found
