"""Largest integrator states against the output range of the OTA's second stage."""

import math
import numbers
from dataclasses import dataclass

from douse.gmid import switches
from douse.gmid.switches import supply
from douse.model.integrator import ModelError

DEVICE_KEYS = ("device", "w", "l", "nf", "current_ua")
# Drain voltage at which each saturation voltage is read
VDS = 0.3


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


def _device(where, record):
    if not isinstance(record, dict):
        raise ModelError(f"{where} must be a table of {', '.join(DEVICE_KEYS)}, not {record!r}")
    if missing := [key for key in DEVICE_KEYS if key not in record]:
        raise ModelError(f"{where} has no {', '.join(missing)}")
    for key in ("w", "l", "current_ua"):
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{where} {key} must be a number above 0, not {value!r}")
    if isinstance(record["nf"], bool) or not isinstance(record["nf"], int) or record["nf"] < 1:
        raise ModelError(f"{where} nf must be a whole number of at least 1, not {record['nf']!r}")
    return record


def output_range(tables, spec, corner, temp):
    """Range of the first OTA's outputs from the saturation voltages of M5 and M6 in the tables, each kept
    [native] margin clear, as the headroom rule asks."""
    model = spec.section("model")
    stage = model.get("output_stage")
    if not isinstance(stage, dict):
        raise ModelError(f"{spec.path}: no [model.output_stage] table")
    driver = _device(f"{spec.path} [model.output_stage] driver", stage.get("driver"))
    source = _device(f"{spec.path} [model.output_stage] source", stage.get("source"))
    margin = spec.section("native").get("margin")
    if isinstance(margin, bool) or not isinstance(margin, numbers.Real) or not margin >= 0:
        raise ModelError(f"{spec.path}: [native] margin must be a voltage of at least 0, not {margin!r}")
    vdd = supply(tables, corner)
    saturation = {}
    for name, record in (("driver", driver), ("source", source)):
        found = tables.bias(record["device"], corner, temp, record["w"], record["l"],
                            record["current_ua"] * 1e-6 / record["nf"], VDS)
        saturation[name] = found["vdsat"]
    return Range(corner, temp, saturation["driver"] + margin, vdd - saturation["source"] - margin,
                 spec.section("levels")["vcm"])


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
