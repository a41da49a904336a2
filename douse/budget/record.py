"""The [budget] record of a specification: the design choices that the allocation takes as given."""

import math
import numbers
from dataclasses import dataclass

from douse.budget.allocate import BudgetError
from douse.budget.integrator import Device, Stage
from douse.circuits.netlist import CAP_SIDE
from douse.gmid.table import TableError
from douse.model import plan as model_plan
from douse.model.integrator import BOLTZMANN, ModelError

FEMTO = 1e-15
# Drain voltage of the table look-ups, near where every device of the first stage sits
VDS = 0.3
DEVICES = ("input", "cascode", "driver")
STAGE_KEYS = ("step_v", "end_error", "cp_fixed_ff", "cp_per_cs", "load_fixed_ff", "load_integrate_ff",
              "load_hold_ff", "gm1_over_gm3", "nondominant", "nondominant_noise", "cc_min_ff", "cs_min_units",
              "devices", "load", "source")
TOP_KEYS = ("temp_c", "target_db", "report_db", "allowance_v2", "flicker_band_hz", "unit_side_um", "cg_side_um",
            "int1", "int2", "lines", "thesis")


def _budget_error(check):
    """A check of the model's record reader, failing with BudgetError."""
    def checked(*arguments, **options):
        try:
            return check(*arguments, **options)
        except ModelError as error:
            raise BudgetError(str(error)) from None
    return checked


number = _budget_error(lambda *arguments, **options: float(model_plan.number(*arguments, **options)))
table = _budget_error(model_plan.table)
unknown = _budget_error(model_plan.unknown)


@dataclass(frozen=True)
class Group:
    """A device group as the record names it, and what the tables give at the budget temperature."""

    device: str
    l: float
    gm_id: float
    worst_corner: str
    worst_gm_id: float
    noise_factor: float
    id_per_um: float
    cgg_per_um: float
    flicker_per_um: float


def flicker_integral(at_10, at_1k, low, high):
    """Integral from low to high of a density through (10 Hz, at_10) and (1 kHz, at_1k), a power of f."""
    for value in (at_10, at_1k, low, high):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BudgetError(f"a flicker integral needs positive densities and band edges, not "
                              f"{(at_10, at_1k, low, high)!r}")
    if not low < high:
        raise BudgetError(f"a flicker band runs from low to high, not {low!r} to {high!r}")
    slope = math.log(at_10 / at_1k) / math.log(100.0)
    if abs(slope - 1) < 1e-9:
        return at_10 * 10 * math.log(high / low)
    return at_10 * 10 ** slope * (high ** (1 - slope) - low ** (1 - slope)) / (1 - slope)


def group(tables, where, record, temp, band):
    """A device group at its design current density, the one of gm/ID at tt, 27 C, looked up at every corner at
    temp; the corner with the least gm/ID sets the current and the most flicker sets the input pair's area."""
    unknown(where, record, ("device", "l", "gm_id"))
    device = record.get("device")
    if not isinstance(device, str):
        raise BudgetError(f"{where} device must be a name, not {device!r}")
    l = number(where, record, "l", above=0)
    gm_id = number(where, record, "gm_id", above=0)
    width = max(tables.grid["widths"])
    kt = BOLTZMANN * (temp + 273.15)
    try:
        design = tables.lookup(device, "tt", 27.0, gm_id, l, VDS, w=width, noise=False)
        found = []
        for corner in tables.corners:
            point = tables.bias(device, corner, temp, width, l, design["id_w"] * width, VDS, noise=True)
            fl = flicker_integral(point["sid_flicker_10"], point["sid_flicker_1k"], *band)
            found.append((corner, point["gm"] / point["id"], point["sid_white"] / (4 * kt * point["gm"]),
                          point["cgg"] / width, 2 * fl * width / point["gm"] ** 2))
    except TableError as error:
        raise BudgetError(f"{where}: {error}") from None
    worst = min(found, key=lambda item: item[1])
    return Group(device, l, gm_id, worst[0], worst[1], worst[2], design["id_w"], worst[3],
                 max(item[4] for item in found))


def groups(tables, budget, name, temp, band):
    where = f"[budget.{name}.devices]"
    devices = table(f"[budget.{name}]", budget[name], "devices")
    unknown(where, devices, DEVICES)
    return {key: group(tables, f"{where} {key}", table(where, devices, key), temp, band) for key in DEVICES}


def stage(plan, budget, name, found, unit, loads, sources, flicker_weight=0.0):
    where = f"[budget.{name}]"
    record = table("[budget]", budget, name)
    unknown(where, record, STAGE_KEYS)
    if name == "int1":
        coefficient, dac_share = plan.c1, 0.0
    else:
        coefficient, dac_share = plan.c2, plan.b2 / plan.c2

    if number(where, record, "nondominant_noise", above=0) < number(where, record, "nondominant", above=0):
        raise BudgetError(f"{where} nondominant_noise, the most the non-dominant poles may lie above the unity-gain "
                          f"frequency, is under nondominant, the least")

    def device(item):
        return Device(item.worst_gm_id, item.noise_factor, item.id_per_um, item.cgg_per_um)

    return Stage(name=name, coefficient=coefficient, dac_share=dac_share,
                 step_v=number(where, record, "step_v", above=0),
                 end_error=number(where, record, "end_error", above=0, high=0.5),
                 cp_fixed=number(where, record, "cp_fixed_ff", low=0) * FEMTO,
                 cp_per_cs=number(where, record, "cp_per_cs", low=0, high=1),
                 load_fixed=number(where, record, "load_fixed_ff", low=0) * FEMTO,
                 load_integrate=number(where, record, "load_integrate_ff", low=0) * FEMTO,
                 load_hold=number(where, record, "load_hold_ff", low=0) * FEMTO,
                 gm1_over_gm3=number(where, record, "gm1_over_gm3", above=0, high=10),
                 nondominant=number(where, record, "nondominant", above=0),
                 nondominant_noise=number(where, record, "nondominant_noise", above=0),
                 cc_min=number(where, record, "cc_min_ff", above=0) * FEMTO,
                 cs_min=number(where, record, "cs_min_units", above=0) * unit,
                 input=device(found["input"]), cascode=device(found["cascode"]), driver=device(found["driver"]),
                 loads=loads, sources=sources, flicker_weight=flicker_weight)


# cap_mim_m3_1 at typical (kit model parameters camimc, cpmimc and m3_dw), fF/um2, fF/um and um
CAP_AREA = 2.0
CAP_PERIMETER = 0.19
CAP_WIDTH_CHANGE = -0.025
# Relative sigma of one capacitor, 1 % times this over the square root of its area in um2 (kit model)
CAP_MISMATCH = 2.8


def unit_capacitance(side_um):
    """Capacitance of a square cap_mim_m3_1 of side_um at typical: area and perimeter terms of the kit model."""
    if isinstance(side_um, bool) or not isinstance(side_um, (int, float)) or \
            not CAP_SIDE[0] <= side_um <= CAP_SIDE[1]:
        raise BudgetError(f"a cap_mim_m3_1 side lies from {CAP_SIDE[0]:g} um to {CAP_SIDE[1]:g} um, not {side_um!r}")
    side = side_um + CAP_WIDTH_CHANGE
    return (CAP_AREA * side ** 2 + CAP_PERIMETER * 4 * side) * FEMTO


def unit_sigma(side_um):
    return 0.01 * CAP_MISMATCH / side_um


def ratio_sigma(side_um, first_units, second_units):
    """Relative sigma of the ratio of two arrays of whole units."""
    for count in (first_units, second_units):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise BudgetError(f"an array holds a whole number of units, at least 1, not {count!r}")
    return unit_sigma(side_um) * math.sqrt(1 / first_units + 1 / second_units)


def as_list(where, record, key, count=None):
    values = record.get(key)
    if not isinstance(values, list) or not values or (count is not None and len(values) != count):
        raise BudgetError(f"{where} {key} must be a list{f' of {count}' if count else ''}, not {values!r}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise BudgetError(f"{where} {key} holds {value!r}, not a number")
    return [float(value) for value in values]

