"""The behavioural loop's record of a specification: coefficients, capacitors, OTA figures and the sndr run set."""

import math
import numbers
from dataclasses import dataclass

from douse.model.integrator import Integrator, ModelError, Ota

# Ratios of the capacitors must give the coefficients of [modulator] to this share
RATIO_TOLERANCE = 1e-6
# Largest |g| of the Cg feedback that the record takes, some 25 times the optimum at OSR 128
G_LIMIT = 0.01


@dataclass(frozen=True)
class Plan:
    fs: float
    osr: int
    band: float
    c1: float
    c2: float
    b2: float
    vref: float
    vcm: float
    vcmi: float
    phase: float
    periods: int
    seed: int
    amplitude: float
    tones_hz: tuple
    int1: Integrator
    int2: Integrator
    cdac2: float
    switches: dict
    g: float = 0.0

    @property
    def count(self):
        return 2 ** self.periods


def number(where, record, key, low=None, high=None, above=None, whole=False):
    if key not in record:
        raise ModelError(f"{where} has no {key}")
    value = record[key]
    kind = numbers.Integral if whole else numbers.Real
    if isinstance(value, bool) or not isinstance(value, kind) or not math.isfinite(value):
        raise ModelError(f"{where} {key} must be a {'whole ' if whole else ''}number, not {value!r}")
    if low is not None and value < low or high is not None and value > high or above is not None and value <= above:
        bounds = [f"above {above:g}" if above is not None else None, f"at least {low:g}" if low is not None else None,
                  f"at most {high:g}" if high is not None else None]
        raise ModelError(f"{where} {key} = {value!r} must be {' and '.join(filter(None, bounds))}")
    return value


def table(where, parent, key):
    record = parent.get(key)
    if not isinstance(record, dict):
        raise ModelError(f"{where}: no [{key}] table" if record is None else f"{where} must be a table, not {record!r}")
    return record


def unknown(where, record, keys):
    if extra := sorted(set(record) - set(keys) - {"about"}):
        raise ModelError(f"{where} has unknown keys {', '.join(extra)}")


OTA_KEYS = ("dc_gain_db", "unity_mhz", "gm1_over_gm3", "slew_v_per_us", "white_nv_rthz", "flicker_corner_khz",
            "noise_bandwidth_mhz")


@dataclass(frozen=True)
class InputRange:
    """The input pins' range: the largest specified input in dBFS, the overload the loop must survive (of full
    scale) and the periods it may take to recover."""

    largest_dbfs: float
    overload: float
    recovery_periods: int


def input_range(spec):
    """The pin table's [pins.input]; a missing or garbled record raises ModelError."""
    pins = table(str(spec.path), spec.table, "pins")
    where = f"{spec.path} [pins.input]"
    found = table(f"{spec.path} [pins]", pins, "input")
    unknown(where, found, ("largest_dbfs", "overload", "recovery_periods"))
    return InputRange(largest_dbfs=float(number(where, found, "largest_dbfs", low=-40, high=0)),
                      overload=float(number(where, found, "overload", low=1, high=2)),
                      recovery_periods=number(where, found, "recovery_periods", low=1, whole=True))


def read_ota(where, record):
    unknown(where, record, OTA_KEYS)
    white = number(where, record, "white_nv_rthz", low=0) * 1e-9
    unity = number(where, record, "unity_mhz", above=0) * 1e6
    bandwidth = number(where, record, "noise_bandwidth_mhz", above=0) * 1e6
    return Ota(dc_gain_db=number(where, record, "dc_gain_db", above=0),
               unity_hz=unity,
               gm1_over_gm3=number(where, record, "gm1_over_gm3", low=0, high=10),
               slew_v_per_s=number(where, record, "slew_v_per_us", above=0) * 1e6,
               white_v2_per_hz=white ** 2,
               flicker_corner_hz=number(where, record, "flicker_corner_khz", low=0) * 1e3,
               noise_bandwidth_hz=bandwidth)


def _gate(where, record, key, switches):
    name = record.get(key)
    if not isinstance(name, str) or name not in switches:
        raise ModelError(f"{where} {key} must name a record of [switches] ({', '.join(switches)}), not {name!r}")
    return name


def read(spec):
    """The Plan of a loaded specification; a missing or garbled record raises ModelError."""
    where = str(spec.path)
    modulator = spec.section("modulator")
    if modulator.get("order") != 2 or modulator.get("bits") != 1:
        raise ModelError(f"{where}: the behavioural loop is second order with a 1-bit quantizer, not order "
                         f"{modulator.get('order')!r} with {modulator.get('bits')!r} bits")
    coefficients = {key: number(f"{where} [modulator]", modulator, key, above=0, high=1) for key in ("c1", "c2", "b2")}
    if not math.isclose(coefficients["b2"], 2 * coefficients["c1"] * coefficients["c2"], rel_tol=RATIO_TOLERANCE):
        raise ModelError(f"{where} [modulator] b2 = {coefficients['b2']:g} must be 2 c1 c2 = "
                         f"{2 * coefficients['c1'] * coefficients['c2']:g} for the noise transfer (1 - 1/z)^2")
    levels = spec.section("levels")
    vrefp = number(f"{where} [levels]", levels, "vrefp")
    vrefn = number(f"{where} [levels]", levels, "vrefn")
    if not vrefp > vrefn:
        raise ModelError(f"{where} [levels] vrefp {vrefp:g} V must lie above vrefn {vrefn:g} V")
    switches = spec.table.get("switches", {})

    model = table(where, spec.table, "model")
    unknown(f"{where} [model]", model, ("periods_log2", "seed", "amplitude", "tones_hz", "nonoverlap_ns",
                                         "vcmi", "int1", "int2", "ota1", "ota2", "cascade", "overload", "g"))
    at = f"{where} [model]"
    periods = number(at, model, "periods_log2", low=10, high=22, whole=True)
    # No g is the plain loop, with both NTF zeros at DC
    g = float(number(at, model, "g", low=-G_LIMIT, high=G_LIMIT)) if "g" in model else 0.0
    tones = model.get("tones_hz")
    if not isinstance(tones, list) or not tones:
        raise ModelError(f"{at} tones_hz must be a list of frequencies, not {tones!r}")
    band = number(f"{where} [modulator]", modulator, "band_hz", above=0)
    for tone in tones:
        if isinstance(tone, bool) or not isinstance(tone, numbers.Real) or not 0 < tone < band:
            raise ModelError(f"{at} tone {tone!r} Hz must lie inside the band, 0 to {band:g} Hz")
    fs = number(f"{where} [modulator]", modulator, "fs_hz", above=0)
    nonoverlap = number(at, model, "nonoverlap_ns", low=0, high=0.25e9 / fs) * 1e-9

    # Integrators
    stages = {}
    for name, ota_name in (("int1", "ota1"), ("int2", "ota2")):
        record = table(f"{at}.{name}", model, name)
        place = f"{at}.{name}"
        keys = ("cs_pf", "ci_pf", "cp_pf", "input_switch", "vcmi_switch") + (("cdac_pf",) if name == "int2" else ())
        unknown(place, record, keys)
        capacitors = {key: number(place, record, key, above=0) * 1e-12 for key in ("cs_pf", "ci_pf")}
        capacitors["cp_pf"] = number(place, record, "cp_pf", low=0) * 1e-12
        if name == "int2":
            capacitors["cdac_pf"] = number(place, record, "cdac_pf", above=0) * 1e-12
        ota = read_ota(f"{at}.{ota_name}", table(f"{at}.{ota_name}", model, ota_name))
        gates = {key: _gate(place, record, key, switches) for key in ("input_switch", "vcmi_switch")}
        stages[name] = capacitors, ota, gates

    (int1, ota1, gates1), (int2, ota2, gates2) = stages["int1"], stages["int2"]
    # The summing node of the second integrator also carries its DAC capacitor in phase 2
    first = Integrator(int1["cs_pf"], int1["ci_pf"], int1["cp_pf"], ota1)
    second = Integrator(int2["cs_pf"], int2["ci_pf"], int2["cp_pf"] + int2["cdac_pf"], ota2)
    ratios = {"c1": int1["cs_pf"] / int1["ci_pf"], "c2": int2["cs_pf"] / int2["ci_pf"],
              "b2": int2["cdac_pf"] / int2["ci_pf"]}
    for key, ratio in ratios.items():
        if not math.isclose(ratio, coefficients[key], rel_tol=RATIO_TOLERANCE):
            raise ModelError(f"{at}: the capacitors give {key} = {ratio:.6g}, not the {coefficients[key]:g} of "
                             f"[modulator]")

    return Plan(fs=fs, osr=number(f"{where} [modulator]", modulator, "osr", low=1, whole=True), band=band,
                c1=coefficients["c1"], c2=coefficients["c2"], b2=coefficients["b2"],
                vref=vrefp - vrefn, vcm=number(f"{where} [levels]", levels, "vcm"),
                vcmi=number(at, model, "vcmi", low=0, high=spec.section("supply")["vdd"]),
                phase=0.5 / fs - nonoverlap, periods=periods,
                seed=number(at, model, "seed", low=1, whole=True),
                amplitude=number(at, model, "amplitude", above=0, high=1),
                tones_hz=tuple(float(tone) for tone in tones), int1=first, int2=second, cdac2=int2["cdac_pf"],
                switches={"int1": gates1, "int2": gates2}, g=g)
