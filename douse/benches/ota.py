"""The first OTA's benches ota_ac, pz_compare, ota_startup and ota_noise, and the figures they print."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from douse.benches import noise
from douse.benches.point import BenchError, check_cell, compose
from douse.ota import polezero, proof
from douse.ota.errors import OtaError
from douse.spice.raw import RawError, read
from douse.spice.run import SpiceError, execute, values

BENCHES = Path(__file__).resolve().parents[2] / "benches"
BENCH_NAMES = ("ota_ac", "pz_compare", "ota_startup", "ota_noise")
OTAS = ("ota1", "ota2")
NODES = ("o1p", "o1n", "outp", "outn")

# Start-up: periods simulated, the band both common modes must settle into, and when the nodes are sampled (20 ns
# before each phase ends, where the integrators hand their outputs on)
PERIODS = 20
SETTLED_V = 0.02
SAMPLE_BEFORE_END = 20e-9

# Most the first time point may lie after 0 (uic puts it near 0.1 ns), and the last short of the asked end, as
# shares of a period
START_SHARE = 1e-2
END_SHARE = 1e-6

# ngspice time-out of one run, s, far above the longest run seen
TIMEOUT = 300
# ngspice's .pz on the cells written one instance per finger either gives up by its own trial count or searches for
# many minutes, and no run has found the pair either way, so a .pz run past this is taken as failed
PZ_TIMEOUT = 60


@dataclass(frozen=True)
class Result:
    """Figures to print, and the node voltages (V) they were found at."""

    figures: dict
    nodes: dict


def _log(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise BenchError(f"ngspice left no log in {folder}")
    return path.read_text()


def _run(deck, point, setup, folder, netlists, cell=None, parameters=None, timeout=TIMEOUT):
    text = compose(deck, point, setup, netlists, cell, parameters)
    return execute(text, folder, timeout)


def _nodes(printed, names, where):
    found = values(printed)
    nodes = {}
    for name in names:
        value = found.get(f"v({name})")
        if value is None or not math.isfinite(value):
            raise BenchError(f"{where} printed no voltage of {name}")
        nodes[name] = value
    return nodes


# ota_ac

def ac_figures(text):
    """dc_gain_db, ugf_mhz and pm_deg of the printed differential response."""
    frequencies, response = proof.response_table(text)
    magnitude = np.abs(response)
    if not np.all(magnitude > 0):
        raise BenchError("the open-loop response is zero at some frequency")
    try:
        unity = proof.unity(frequencies, magnitude)
        margins = polezero.margins(frequencies, response)
    except (OtaError, SpiceError) as error:
        raise BenchError(f"open-loop response: {error}") from None
    return {"dc_gain_db": 20 * math.log10(magnitude[0]), "ugf_mhz": unity / 1e6, "pm_deg": margins.smallest}


def common_modes(nodes):
    """First-stage and output common-mode errors against VO1 and VCM, mV."""
    return {"o1_cm_mv": ((nodes["o1p"] + nodes["o1n"]) / 2 - nodes["vo1"]) * 1e3,
            "out_cm_mv": ((nodes["outp"] + nodes["outn"]) / 2 - nodes["vcm"]) * 1e3}


def ota_ac(point, setup, deck=BENCHES / "ota_ac.sp", folder=None):
    check_cell(point.netlist, setup.cell)
    folder = Path(folder or point.folder)
    printed = _run(deck, point, setup, folder, [point.netlist])
    nodes = _nodes(printed, (*NODES, "vo1", "vcm", "cmfb1", "cmfb2"), "ota_ac")
    figures = ac_figures(printed)
    figures |= common_modes(nodes)
    return Result(figures, nodes)


# pz_compare

def pair_of(text):
    """The non-dominant complex pole pair of a .pz print, once the poles met by zeros are dropped."""
    poles, zeros = proof.roots(text)
    kept = proof.differential(poles, zeros)
    try:
        pair = polezero.pair(kept)
    except OtaError as error:
        raise BenchError(f"no pole pair: {error}") from None
    if not pair.complex:
        raise BenchError(f"no complex pole pair; the non-dominant poles are real ({pair.poles[0]:.6g}, "
                         f"{pair.poles[1]:.6g} rad/s)")
    return pair


def pair_figures(modified, plain):
    """pair_mhz, plain_pair_mhz, pair_ratio and modified_higher of two pole pairs."""
    return {"pair_mhz": modified.natural_hz / 1e6, "plain_pair_mhz": plain.natural_hz / 1e6,
            "pair_ratio": modified.natural_hz / plain.natural_hz,
            "modified_higher": 1 if modified.natural_hz > plain.natural_hz else 0}


def pz_compare(point, setup, plain_netlist, deck=BENCHES / "pz_compare.sp", loop_deck=BENCHES / "ota_ac.sp"):
    check_cell(point.netlist, setup.cell)
    check_cell(plain_netlist, setup.plain_cell)
    loop = ota_ac(point, setup, loop_deck, point.folder / "loop")
    held = {"cmfb1_held": loop.nodes["cmfb1"], "cmfb2_held": loop.nodes["cmfb2"]}

    pairs, nodes = {}, {}
    for form, cell, netlists in (("modified", None, [point.netlist]),
                                 ("plain", setup.plain_cell, [plain_netlist])):
        folder = point.folder / form
        try:
            printed = _run(deck, point, setup, folder, netlists, cell, held, PZ_TIMEOUT)
            nodes[form] = _nodes(printed, NODES, f"pz_compare ({form})")
            proof.landed({node: loop.nodes[node] for node in NODES}, nodes[form])
            pairs[form] = pair_of(_log(folder))
        except (SpiceError, BenchError) as error:
            raise BenchError(f"{form} cell: {error}") from None
    return Result(pair_figures(pairs["modified"], pairs["plain"]), nodes)


# ota_startup

@dataclass(frozen=True)
class Startup:
    time: np.ndarray
    out_cm: np.ndarray
    o1_cm: np.ndarray
    nodes: dict


def startup_record(path, period, periods):
    """The start-up transient in a raw file, checked to run from 0 to the end of the last period."""
    try:
        plots = read(path)
    except RawError as error:
        raise BenchError(str(error)) from None
    if len(plots) != 1:
        raise BenchError(f"{path} holds {len(plots)} plots, not one transient")
    plot = plots[0]
    try:
        series = {name: np.asarray(plot[name], dtype=float)
                  for name in ("time", "out_cm", "o1_cm", *(f"v({node})" for node in NODES))}
    except RawError as error:
        raise BenchError(str(error)) from None
    time = series["time"]
    if not all(np.all(np.isfinite(values)) for values in series.values()):
        raise BenchError(f"{path} holds a value that is not finite")
    if time.size < 2 or not 0 <= time[0] <= START_SHARE * period or not np.all(np.diff(time) > 0):
        raise BenchError(f"{path}: time does not rise from the start of the run")
    end = periods * period
    if time[-1] < end - END_SHARE * period:
        raise BenchError(f"{path} ends at {time[-1]:.6g} s, short of {periods} periods ({end:.6g} s)")
    sample = end - SAMPLE_BEFORE_END
    nodes = {node: float(np.interp(sample, time, series[f"v({node})"])) for node in NODES}
    return Startup(time, series["out_cm"], series["o1_cm"], nodes)


def phase_ends(period, periods):
    """Times 20 ns before each phase of every period ends, in s."""
    ends = np.arange(1, 2 * periods + 1) * period / 2
    return ends - SAMPLE_BEFORE_END


def startup_figures(record, period, periods, limit=SETTLED_V):
    """Common-mode errors (mV) at the ends of both phases of the last period, the largest over that whole period
    (switching spikes included, printed and not judged), and the period count after which both stayed within
    limit at every phase end; a count past periods means they never did.

    The phase ends are judged because the integrators hand their outputs on there. Each switch edge moves
    charge between the refresh and sense capacitors, and the first-stage outputs spike for about 100 ns after it."""
    time, out_cm, o1_cm = record.time, record.out_cm, record.o1_cm
    if not (time.shape == out_cm.shape == o1_cm.shape) or time.size < 2:
        raise BenchError("the start-up record needs one value of each common mode at each time")
    end = periods * period
    last = time >= end - period
    if last.sum() < 2:
        raise BenchError("the start-up record has fewer than two points in its last period")
    samples = phase_ends(period, periods)
    out_at, o1_at = (np.interp(samples, time, values) for values in (out_cm, o1_cm))
    outside = np.flatnonzero((np.abs(out_at) > limit) | (np.abs(o1_at) > limit))
    if not outside.size:
        settled = 0.0
    elif outside[-1] == samples.size - 1:
        settled = periods + 1.0
    else:
        settled = samples[outside[-1] + 1] / period
    return {"out_cm_error_mv": float(np.max(np.abs(out_at[-2:]))) * 1e3,
            "o1_cm_error_mv": float(np.max(np.abs(o1_at[-2:]))) * 1e3,
            "out_cm_peak_mv": float(np.max(np.abs(out_cm[last]))) * 1e3,
            "o1_cm_peak_mv": float(np.max(np.abs(o1_cm[last]))) * 1e3,
            "settle_periods": float(settled)}


def ota_startup(point, setup, periods=PERIODS, deck=BENCHES / "ota_startup.sp"):
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise BenchError(f"a start-up runs a whole number of periods of at least 1, not {periods!r}")
    check_cell(point.netlist, setup.cell)
    _run(deck, point, setup, point.folder, [point.netlist], setup.cell, {"periods": periods})
    record = startup_record(point.folder / "startup.raw", 1 / setup.fs, periods)
    return Result(startup_figures(record, 1 / setup.fs, periods), record.nodes)


# ota_noise

def ota_noise(point, setup, capacitors, deck=BENCHES / "ota_noise.sp"):
    """vn_uv, white_nv_rthz and flicker_corner_hz, and the operating point's common-mode errors."""
    check_cell(point.netlist, setup.cell)
    cs1, ci1 = capacitors
    printed = _run(deck, point, setup, point.folder, [point.netlist], parameters={"cs1": cs1, "ci1": ci1})
    found = values(printed)
    for name in ("o1_cm_mv", "out_cm_mv"):
        if name not in found or not math.isfinite(found[name]):
            raise BenchError(f"ota_noise printed no {name}")
    try:
        figures = noise.figures(_log(point.folder))
    except noise.NoiseError as error:
        raise BenchError(f"ota_noise: {error}") from None
    return Result(figures | {name: found[name] for name in ("o1_cm_mv", "out_cm_mv")}, {})


def run(name, point, setup, plain_netlist=None, capacitors=None):
    if name == "ota_ac":
        return ota_ac(point, setup)
    if name == "pz_compare":
        return pz_compare(point, setup, plain_netlist)
    if name == "ota_startup":
        return ota_startup(point, setup)
    if name == "ota_noise":
        return ota_noise(point, setup, capacitors)
    raise BenchError(f"no bench {name!r}; there are {', '.join(BENCH_NAMES)}")
