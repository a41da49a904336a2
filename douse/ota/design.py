"""What the OTA sizing reads from a specification: the targets of the budget record and the design choices."""

import math
import numbers
from dataclasses import dataclass

from douse.budget import loads
from douse.budget.allocate import BudgetError
from douse.kit import DEVICES
from douse.ota.errors import OtaError

MICRO, PICO = 1e-6, 1e-12
# Keys of [allocation.NAME] that the sizing reads, with their unit
TARGETS = {"gm1_us": MICRO, "gm3_us": MICRO, "gm5_us": MICRO, "cc_pf": PICO, "unity_mhz": 1e6,
           "beta_integrate": 1.0, "load_integrate_pf": PICO, "beta_hold": 1.0, "load_hold_pf": PICO,
           "slew_v_per_us": 1e6, "input_side_ua": MICRO, "extra_side_ua": MICRO, "second_side_ua": MICRO,
           "input_pair_w_um": 1.0, "input_pair_l_um": 1.0}
GROUPS = ("tail", "input", "cascode_p", "cascode_n", "driver", "source_2")
BODIES = ("rail", "source")
OTA_KEYS = ("budget", "cell", "plain_cell", "feedback") + GROUPS
TOP_KEYS = ("margin", "vcmi_max", "pair_drop", "finger_um", "least_width_um", "phase_margin_deg", "fast_hot", "ota1",
            "ota2")


@dataclass(frozen=True)
class Targets:
    """One OTA's targets from the budget record, in SI units."""

    gm1: float
    gm3: float
    gm5: float
    cc: float
    unity: float
    beta_integrate: float
    load_integrate: float
    beta_hold: float
    load_hold: float
    slew: float
    input_side: float
    extra_side: float
    second_side: float
    input_w: float
    input_l: float


@dataclass(frozen=True)
class Choice:
    """A device group as the designer chose it: gm/ID at tt, 27 C sets its current density where given."""

    device: str
    l: float = 0.0
    gm_id: float = 0.0
    body: str = "rail"



@dataclass(frozen=True)
class Choices:
    name: str
    cell: str
    plain_cell: str
    budget: str
    groups: dict
    load: loads.Group
    source: loads.Group


@dataclass(frozen=True)
class Rules:
    margin: float
    vcmi_max: float
    pair_drop: float
    finger: float
    least_width: float
    phase_margin_integrate: float
    phase_margin_hold: float
    fast_hot: tuple


def _number(where, record, key, above=None, low=None, high=None):
    if not isinstance(record, dict) or key not in record:
        raise OtaError(f"{where} has no {key}")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise OtaError(f"{where} {key} must be a number, not {value!r}")
    if above is not None and value <= above or low is not None and value < low or high is not None and value > high:
        raise OtaError(f"{where} {key} = {value!r} lies outside its range")
    return float(value)


def _table(where, parent, key):
    record = parent.get(key) if isinstance(parent, dict) else None
    if not isinstance(record, dict):
        raise OtaError(f"{where} has no [{key}] table" if record is None else f"{where} {key} must be a table, "
                       f"not {record!r}")
    return record


def _unknown(where, record, keys):
    if extra := sorted(set(record) - set(keys) - {"about"}):
        raise OtaError(f"{where} has unknown keys {', '.join(extra)}")


def targets(spec, name):
    """[allocation.NAME] of the budget record, which `make allocation` writes."""
    allocation = spec.table.get("allocation")
    if not isinstance(allocation, dict):
        raise OtaError(f"{spec.path}: no budget record ([allocation]); write it with make allocation")
    record = _table(f"{spec.path} [allocation]", allocation, name)
    where = f"{spec.path} [allocation.{name}]"
    found = {key: _number(where, record, key, above=0) * unit for key, unit in TARGETS.items()}
    for key in ("beta_integrate", "beta_hold"):
        if found[key] > 1:
            raise OtaError(f"{where} {key} = {found[key]:g} is a feedback factor and cannot exceed 1")
    return Targets(found["gm1_us"], found["gm3_us"], found["gm5_us"], found["cc_pf"], found["unity_mhz"],
                   found["beta_integrate"], found["load_integrate_pf"], found["beta_hold"], found["load_hold_pf"],
                   found["slew_v_per_us"], found["input_side_ua"], found["extra_side_ua"], found["second_side_ua"],
                   found["input_pair_w_um"], found["input_pair_l_um"])


def _choice(where, record, needs_length=True):
    _unknown(where, record, ("device", "l", "gm_id", "body"))
    device = record.get("device")
    if device not in DEVICES:
        raise OtaError(f"{where} device must be one of {', '.join(DEVICES)}, not {device!r}")
    body = record.get("body", "rail")
    if body not in BODIES:
        raise OtaError(f"{where} body must be one of {', '.join(BODIES)}, not {body!r}")
    length = _number(where, record, "l", above=0) if needs_length or "l" in record else 0.0
    gm_id = _number(where, record, "gm_id", above=0, high=40) if "gm_id" in record else 0.0
    return Choice(device, length, gm_id, body)


def _stack(where, record):
    """A drawn stack as the budget reads it."""
    try:
        return loads.read_group(where, record)
    except BudgetError as error:
        raise OtaError(str(error)) from None


def choices(spec, name):
    """[ota.NAME] and the budget's load and source stacks of the integrator it serves."""
    top = _table(str(spec.path), spec.table, "ota")
    record = _table(f"{spec.path} [ota]", top, name)
    where = f"{spec.path} [ota.{name}]"
    _unknown(where, record, OTA_KEYS)
    for key in ("budget", "cell", "plain_cell"):
        if not isinstance(record.get(key), str):
            raise OtaError(f"{where} {key} must be a name, not {record.get(key)!r}")
    groups = {}
    for group in GROUPS:
        # The input pair's width and length are the budget's, set by its flicker share
        groups[group] = _choice(f"{where} {group}", _table(where, record, group), needs_length=group != "input")
    budget = _table(str(spec.path), spec.table, "budget")
    integrator = _table(f"{spec.path} [budget]", budget, record["budget"])
    stage_where = f"{spec.path} [budget.{record['budget']}]"
    return Choices(name, record["cell"], record["plain_cell"], record["budget"], groups,
                   _stack(f"{stage_where} load", _table(stage_where, integrator, "load")),
                   _stack(f"{stage_where} source", _table(stage_where, integrator, "source")))


def rules(spec):
    top = _table(str(spec.path), spec.table, "ota")
    where = f"{spec.path} [ota]"
    _unknown(where, top, TOP_KEYS)
    margins = _table(where, top, "phase_margin_deg")
    _unknown(f"{where} phase_margin_deg", margins, ("integrate", "hold"))
    fast_hot = top.get("fast_hot")
    if not isinstance(fast_hot, list) or not fast_hot or not all(
            isinstance(item, list) and len(item) == 2 and isinstance(item[0], str) for item in fast_hot):
        raise OtaError(f"{where} fast_hot must list [corner, temperature] pairs, not {fast_hot!r}")
    return Rules(_number(where, top, "margin", low=0, high=0.3), _number(where, top, "vcmi_max", above=0, high=1.3),
                 _number(where, top, "pair_drop", above=0, high=1.0), _number(where, top, "finger_um", above=0),
                 _number(where, top, "least_width_um", above=0),
                 _number(f"{where} phase_margin_deg", margins, "integrate", above=0, high=90),
                 _number(f"{where} phase_margin_deg", margins, "hold", above=0, high=90),
                 tuple((corner, float(temp)) for corner, temp in fast_hot))
