"""In-band noise of the first OTA at its own input: the hand sum from the gm/ID tables, and the budget's figure."""

import math
import numbers
from dataclasses import dataclass

from douse.budget.allocate import BudgetError
from douse.budget.record import flicker_integral
from douse.gmid.table import TableError
from douse.ota import design, headroom, proof
from douse.ota.errors import OtaError
from douse.ota.sizing import Device, Sizing

BAND_HZ = (10.0, 1000.0)
ROLES = ("M1", "M4", "M7")
# A simulated and a predicted amplitude agree when their ratio lies within 1.35 either way, so that a factor of 2
# in power (1.41 in amplitude) fails on both sides
TOLERANCE = 0.35


@dataclass(frozen=True)
class Part:
    """One device role of both halves, at the OTA's differential input: white density in V2/Hz and in-band
    flicker in V2."""

    role: str
    white: float
    flicker: float
    band: tuple = BAND_HZ

    @property
    def in_band(self):
        return self.white * (self.band[1] - self.band[0]) + self.flicker


@dataclass(frozen=True)
class Sum:
    corner: str
    temp: float
    vdd: float
    gm1: float
    parts: dict

    @property
    def white(self):
        return sum(part.white for part in self.parts.values())

    @property
    def flicker(self):
        return sum(part.flicker for part in self.parts.values())

    @property
    def in_band(self):
        return sum(part.in_band for part in self.parts.values())

    @property
    def vn_uv(self):
        return math.sqrt(self.in_band) * 1e6


def _positive(what, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise OtaError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def _band(band):
    try:
        low, high = (_positive("a band edge", edge) for edge in band)
    except (TypeError, ValueError):
        raise OtaError(f"a band is a pair of frequencies, not {band!r}") from None
    if not low < high:
        raise OtaError(f"a band runs from low to high, not {low:g} Hz to {high:g} Hz")
    return low, high


# Sizing record

def devices(spec, name="ota1"):
    """[sizing.NAME.devices] as sizing Devices."""
    _, _, found = proof.devices(spec, name)
    return {role: Device(role, one.device, one.w, one.l, one.nf, one.current, one.series, one.body)
            for role, one in found.items()}


# Hand sum

def drain_noise(tables, device, bias, corner, temp):
    """(white A2/Hz, flicker A2/Hz at 10 Hz, at 1 kHz) of the whole device at bias.

    A stack of N is read as one device N times as long, which runs at the inversion level of one finger at N times
    the current (as the headroom model reads it). Its gm and white noise are then 1/N of the finger's, and its
    flicker 1/N^3, since the gate-referred flicker also falls with the N times larger gate.
    """
    try:
        found = tables.bias(device.device, corner, temp, device.w, device.l, device.equivalent_current,
                            min(max(bias.vds, 0.0), tables.grid["vds"][-1]), 0.0, noise=True)
    except TableError as error:
        raise OtaError(f"{device.role} at {corner}, {temp:g} C: {error}") from None
    white = found["sid_white"] * device.nf / device.series
    flicker = [found[key] * device.nf / device.series ** 3 for key in ("sid_flicker_10", "sid_flicker_1k")]
    # The tables hold noise with the body at the source only. A device whose body sits elsewhere keeps the
    # gate-referred densities of the same device at the same current with its body at the source.
    if not math.isclose(bias.vsb, 0.0, abs_tol=1e-12):
        scale = (bias.gm / (found["gm"] * device.nf / device.series)) ** 2
        white, flicker = white * scale, [value * scale for value in flicker]
    return white, *flicker


def referred(role, white, at_10, at_1k, gm1, band=BAND_HZ):
    """Part of one role from one side's drain-current densities: twice each over gm1 squared, the flicker
    integrated over band as a power of f through its 10 Hz and 1 kHz values."""
    band = _band(band)
    gm1 = _positive("gm1", gm1)
    for what, value in (("white density", white), ("flicker density at 10 Hz", at_10),
                        ("flicker density at 1 kHz", at_1k)):
        _positive(f"the {role} {what}", value)
    try:
        flicker = flicker_integral(float(at_10), float(at_1k), *band)
    except BudgetError as error:
        raise OtaError(f"{role}: {error}") from None
    return Part(role, 2 * white / gm1 ** 2, 2 * flicker / gm1 ** 2, band)


def total(tables, found, operating, band=BAND_HZ):
    """Sum of M1, M4 and M7 (where the OTA has M7) at the operating point from headroom.operating().

    The cascodes, the tail and the second stage are left out. In the ngspice bench at tt, 27 C they add about 2 %
    of the in-band power, and the tail's noise is common mode.
    """
    gm1 = operating.devices["M1"].gm
    parts = {}
    for role in ROLES:
        if role not in found:
            if role == "M7":
                continue
            raise OtaError(f"the hand sum needs {role}, which the sizing record lacks")
        if role not in operating.devices:
            raise OtaError(f"the operating point has no bias for {role}")
        densities = drain_noise(tables, found[role], operating.devices[role], operating.corner, operating.temp)
        parts[role] = referred(role, *densities, gm1, band)
    return Sum(operating.corner, operating.temp, operating.vdd, gm1, parts)


def point(tables, spec, corner, temp, vdd, name="ota1", band=BAND_HZ):
    """Hand sum of one OTA of spec at one corner, temperature and supply."""
    found = devices(spec, name)
    rules = design.rules(spec)
    levels = spec.table.get("levels", {})
    vcm = _positive(f"{spec.path} [levels] vcm", levels.get("vcm") if isinstance(levels, dict) else None)
    sizing = Sizing(name, found, None, None, None)
    operating = headroom.operating(tables, sizing, rules, corner, temp, vdd, vcm)
    return total(tables, found, operating, band)


# Budget

def booked(spec, name="ota1", band=BAND_HZ):
    """The budget's in-band noise of the OTA at its own input (V2): the white density of the record over band, and
    its flicker.

    The record's flicker_v2 is referred to the integrator's input, through the square of the spread s = 1 + Cp/Cs,
    while white_nv_rthz is the OTA's own. s^2 is recovered from ota1_thermal_in_band, which the budget books as
    s^2 times the white density over the modulator's band.
    """
    low, high = _band(band)
    where = f"{spec.path} [allocation.{name}]"
    allocation = spec.table.get("allocation")
    record = allocation.get(name) if isinstance(allocation, dict) else None
    noise = allocation.get("noise_v2") if isinstance(allocation, dict) else None
    modulator = spec.table.get("modulator")
    if not isinstance(record, dict) or not isinstance(noise, dict):
        raise OtaError(f"{spec.path}: no budget record [allocation.{name}] with [allocation.noise_v2]")
    white = (_positive(f"{where} white_nv_rthz", record.get("white_nv_rthz")) * 1e-9) ** 2
    flicker = _positive(f"{where} flicker_v2", record.get("flicker_v2"))
    thermal = _positive(f"{spec.path} [allocation.noise_v2] {name}_thermal_in_band",
                        noise.get(f"{name}_thermal_in_band"))
    modulator_band = _positive(f"{spec.path} [modulator] band_hz",
                               modulator.get("band_hz") if isinstance(modulator, dict) else None)
    spread = thermal / (white * modulator_band)
    if not spread >= 1:
        raise OtaError(f"{where}: the booked thermal noise gives a spread s^2 of {spread:.4g}, which cannot lie "
                       f"below 1")
    return {"white": white * (high - low), "flicker": flicker / spread, "spread_squared": spread}


def agrees(predicted, simulated, tolerance=TOLERANCE):
    """True when simulated lies within a factor 1 + tolerance of predicted, on either side."""
    predicted = _positive("a predicted figure", predicted)
    simulated = _positive("a simulated figure", simulated)
    if isinstance(tolerance, bool) or not isinstance(tolerance, numbers.Real) or not 0 < tolerance < 1:
        raise OtaError(f"a tolerance is a share between 0 and 1, not {tolerance!r}")
    return max(simulated / predicted, predicted / simulated) <= 1 + tolerance
