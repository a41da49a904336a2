"""Largest integrator states against the output range of the OTA's second stage."""

import math
import numbers
from dataclasses import dataclass

from douse.gmid import switches
from douse.model.integrator import ModelError

# The OTA whose outputs carry the states, and the keys of its rows in the sizing record
OTA = "ota1"
ROW_KEYS = ("corner", "temp", "out_low", "out_high")


@dataclass(frozen=True)
class Range:
    """Output range of one OTA at one point: each output between low and high, the common mode at vcm."""

    corner: str
    temp: float
    low: float
    high: float
    vcm: float

    @property
    def differential(self):
        """Largest differential output, V, with both outputs inside the range."""
        return 2 * min(self.high - self.vcm, self.vcm - self.low)


def _voltage(where, row, key):
    value = row.get(key)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"{where} {key} must be a voltage, not {value!r}")
    return float(value)


def _rows(spec, ota):
    sizing = spec.table.get("sizing")
    rows = sizing.get(ota, {}).get("points") if isinstance(sizing, dict) and isinstance(sizing.get(ota), dict) \
        else None
    if not isinstance(rows, list) or not rows:
        raise ModelError(f"{spec.path}: no [[sizing.{ota}.points]] rows of the OTA's headroom check; write them "
                         f"with make sizing")
    where = f"{spec.path} [[sizing.{ota}.points]]"
    for row in rows:
        if not isinstance(row, dict) or any(key not in row for key in ROW_KEYS):
            raise ModelError(f"{where} row {row!r} lacks one of {', '.join(ROW_KEYS)}")
    return where, rows


def points(spec, ota=OTA):
    """(corner, temp) of every row of an OTA's headroom check, in the record's order."""
    where, rows = _rows(spec, ota)
    return [(row["corner"], _voltage(where, row, "temp")) for row in rows]


def output_range(spec, corner, temp, ota=OTA):
    """Range of an OTA's outputs at a point, from the headroom check's rows in the sizing record: M5 and M6 each
    keep their saturation voltage plus the margin."""
    where, rows = _rows(spec, ota)
    found = [row for row in rows if row["corner"] == corner and math.isclose(_voltage(where, row, "temp"), temp)]
    if len(found) != 1:
        raise ModelError(f"{where} holds {len(found)} rows for {corner}, {temp:g} C, not one")
    low, high = _voltage(where, found[0], "out_low"), _voltage(where, found[0], "out_high")
    vcm = spec.section("levels")["vcm"]
    if not 0 <= low < vcm < high:
        raise ModelError(f"{where} at {corner}, {temp:g} C: the range {low:g} V to {high:g} V does not hold the "
                         f"common mode {vcm:g} V")
    return Range(corner, float(temp), low, high, vcm)


def largest(items, what="state"):
    """(key, value) with the largest value, the first on a tie; a value that is not finite is refused."""
    try:
        return switches.largest(items, what)
    except switches.SwitchError as error:
        raise ModelError(str(error)) from None


def check(states, limit):
    """Misses of {key: largest |state| in V} against a differential range in V; a state at the range passes."""
    if isinstance(limit, bool) or not isinstance(limit, numbers.Real) or not limit > 0:
        raise ModelError(f"an output range is a voltage above 0, not {limit!r}")
    largest(states.items())
    return [f"{key}: {value:.3f} V reaches past the {limit:.3f} V range" for key, value in states.items()
            if value > limit]
