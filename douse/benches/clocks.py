"""The clock generator's bench clocks: the gaps between the phases, each phase against its delayed copy, the strobe
against phase 1, and the supply current running and stopped."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from douse.benches.point import BenchError
from douse.circuits import clkgen
from douse.circuits.netlist import NetlistError
from douse.spice.raw import RawError, read
from douse.spice.run import SpiceError, body, execute, values

BENCHES = Path(__file__).resolve().parents[2] / "benches"
DECK = BENCHES / "clocks.sp"

# Periods simulated; the first is start-up, and the edges of the others are measured
PERIODS = 4
SETTLING_PERIODS = 1
CLOCK_EDGE = 2e-9
TIMEOUT = 300

# Switch-opening and switch-closing edges of each phase: the phase, its complement, its delayed copy and that
# copy's complement. A phase opens its switches as P falls and PB rises, and closes them the other way round.
FAMILY = {1: ("p1", "p1b", "p1d", "p1db"), 2: ("p2", "p2b", "p2d", "p2db")}
COMPLEMENT = ("p1b", "p1db", "p2b", "p2db")
SIGNALS = ("clk", *FAMILY[1], *FAMILY[2], "strobe")


@dataclass(frozen=True)
class Edge:
    signal: str
    rising: bool
    time: float


def crossings(time, wave, level):
    """Times at which wave crosses level, with their sense (True rising), linearly interpolated."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.ndim != 1 or len(time) < 2:
        raise BenchError("a waveform must be one vector of at least two points on its own time axis")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise BenchError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("the time axis does not rise")
    above = wave > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), bool(above[index + 1])))
    return found


def one_edge(edges, signal, rising, start, end):
    """The single crossing of signal in the given sense between start and end; none or more than one is an error."""
    found = [edge for edge in edges.get(signal, []) if edge.rising == rising and start <= edge.time < end]
    sense = "rising" if rising else "falling"
    if not found:
        raise BenchError(f"{signal} has no {sense} edge between {start * 1e9:.1f} ns and {end * 1e9:.1f} ns")
    if len(found) > 1:
        raise BenchError(f"{signal} has {len(found)} {sense} edges between {start * 1e9:.1f} ns and {end * 1e9:.1f} ns")
    return found[0].time


def opening(edges, phase, start, end):
    """{signal: time} of the edges with which phase opens its switches in the window."""
    return {signal: one_edge(edges, signal, signal in COMPLEMENT, start, end) for signal in FAMILY[phase]}


def closing(edges, phase, start, end):
    """{signal: time} of the edges with which phase closes its switches in the window."""
    return {signal: one_edge(edges, signal, signal not in COMPLEMENT, start, end) for signal in FAMILY[phase]}


def transitions(edges, period, first, last):
    """For each half period after a CLK edge from first to last (s): which phase hands over, the time at which the
    last switch of the phase ending opens and the first switch of the next one closes, and each edge's time."""
    found = []
    for clock in edges.get("clk", []):
        if not first <= clock.time < last:
            continue
        ending, starting = (2, 1) if clock.rising else (1, 2)
        window = (clock.time, clock.time + period / 2)
        opened = opening(edges, ending, *window)
        closed = closing(edges, starting, *window)
        found.append({"from": ending, "to": starting, "clock": clock.time, "opened": opened, "closed": closed,
                      "gap": min(closed.values()) - max(opened.values())})
    if not any(item["from"] == 1 for item in found) or not any(item["from"] == 2 for item in found):
        raise BenchError("the measured periods hold no handover in one of the two directions")
    return found


def figures(edges, period, first, last):
    """The bench's figures, in ns, from the edges between first and last (s)."""
    handovers = transitions(edges, period, first, last)
    gaps = [item["gap"] for item in handovers]
    result = {"nonoverlap_min_ns": min(gaps) * 1e9, "nonoverlap_max_ns": max(gaps) * 1e9}
    for ending, starting in ((1, 2), (2, 1)):
        some = [item["gap"] for item in handovers if item["from"] == ending]
        result[f"gap_{ending}{starting}_min_ns"] = min(some) * 1e9

    # each phase against its delayed copy, on the edges that open the switches
    for phase in (1, 2):
        name = f"p{phase}"
        delays = []
        for item in handovers:
            if item["from"] == phase:
                opened = item["opened"]
                delays += [opened[f"{name}d"] - opened[name], opened[f"{name}db"] - opened[f"{name}b"]]
        result[f"p{phase}d_after_p{phase}_ns"] = min(delays) * 1e9
    result["delayed_ns"] = min(result["p1d_after_p1_ns"], result["p2d_after_p2_ns"])

    # strobe against the start of phase 1 and the end of phase 2
    after_start, after_end = [], []
    for item in handovers:
        if item["to"] == 1:
            strobe = one_edge(edges, "strobe", True, item["clock"], item["clock"] + period / 2)
            after_start.append(strobe - item["closed"]["p1"])
            after_end.append(strobe - max(item["opened"].values()))
    result["strobe_after_p1_ns"] = max(after_start) * 1e9
    result["strobe_after_p2_ns"] = min(after_end) * 1e9
    return result


def edges_of(plot, level):
    found = {}
    for signal in SIGNALS:
        try:
            wave = plot[f"v({signal})"]
        except RawError as error:
            raise BenchError(str(error)) from None
        found[signal] = [Edge(signal, rising, time) for time, rising in crossings(plot["time"], wave, level)]
    return found


def loads(spec):
    """{output: load in F} from the sizing record's estimate."""
    try:
        found = clkgen.loads(spec)
    except NetlistError as error:
        raise BenchError(str(error)) from None
    return {output: value * 1e-15 for output, value in found.items()}


def compose(point, spec, deck=DECK):
    title, cards = body(Path(deck))
    period = 1 / float(spec.section("modulator")["fs_hz"])
    parameters = {"tp": period, "periods": PERIODS, "tedge": CLOCK_EDGE}
    parameters |= {f"c_{output.lower()}": value for output, value in loads(spec).items()}
    lines = [title, point.header.rstrip("\n"), f'.include "{Path(point.netlist).resolve()}"', "", f"* {point}",
             *(f".param {name}={value:.10g}" for name, value in parameters.items())]
    return "\n".join([*lines, "", *cards, ".end"]) + "\n", period


def run(point, spec, deck=DECK, folder=None):
    folder = Path(folder or point.folder)
    text, period = compose(point, spec, deck)
    try:
        printed = execute(text, folder, TIMEOUT)
        plots = read(folder / "clocks.raw")
    except (SpiceError, RawError) as error:
        raise BenchError(str(error)) from None
    transient = [plot for plot in plots if "time" in plot.names]
    if len(transient) != 1:
        raise BenchError(f"clocks.raw holds {len(transient)} transient plots, not one")
    plot = transient[0]
    end = PERIODS * period
    if plot["time"][-1] < end:
        raise BenchError(f"the transient stops at {plot['time'][-1] * 1e6:.3f} us, before {end * 1e6:.3f} us")
    result = figures(edges_of(plot, point.vdd / 2), period, SETTLING_PERIODS * period, end)

    printed = values(printed)
    currents = {}
    for name in ("i_run", "i_low", "i_high"):
        value = printed.get(name)
        if value is None or not math.isfinite(value):
            raise BenchError(f"clocks printed no {name}")
        currents[name] = -value * 1e6
    result["i_avg_ua"] = currents["i_run"]
    result["i_static_low_ua"] = currents["i_low"]
    result["i_static_high_ua"] = currents["i_high"]
    result["i_static_ua"] = max(currents["i_low"], currents["i_high"])
    return result


def report(result):
    """Lines to print: every figure once, and the shortest and the longest gap under the row's name."""
    lines = [f"nonoverlap_ns = {result['nonoverlap_min_ns']:.10g}", f"nonoverlap_ns = {result['nonoverlap_max_ns']:.10g}"]
    lines += [f"{name} = {value:.10g}" for name, value in result.items()]
    return lines
