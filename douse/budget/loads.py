"""Drain-current noise of the first stage's loads (M4) and sources (M7), drawn as devices in series, from ngspice
.noise at the budget temperature. The gm/ID tables hold single devices up to L = 4 um only.

A group is run at its own current, and a design that needs another current is taken to draw it wider at the same
current density, so that every figure scales with the current."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from douse.budget.allocate import BudgetError
from douse.circuits.netlist import Mos, cards
from douse.kit import DEVICES
from douse.spice.raw import RawError, read
from douse.spice.run import SpiceError, execute, header

# Gate sweep of the first run, V. The second runs .noise from the bottom of the flicker band to the top of the
# white band in points a decade. A long stack's noise rises again above a few hundred kHz, where its inner nodes
# stop degenerating the upper devices, so the white density is the mean over the band where the sampled noise is
# gathered, and the flicker is what lies above the plateau between the two bands.
GATE = (0.0, 1.26, 0.002)
BAND = (10.0, 1000.0)
WHITE = (1e5, 2e6)
POINTS = 10
# Drain-source voltage across the whole stack
VDS = 0.3
COLUMNS = ("corner", "current", "vgs", "gm", "white", "flicker")


@dataclass(frozen=True)
class Group:
    """Devices in series, each w by l um, with the gates tied, carrying current (A)."""

    device: str
    w: float
    l: float
    series: int
    current: float

    @property
    def polarity(self):
        return DEVICES[self.device]["polarity"]


def read_group(where, record):
    from douse.budget.record import number, unknown

    unknown(where, record, ("device", "w", "l", "series", "current_ua"))
    device = record.get("device")
    if device not in DEVICES:
        raise BudgetError(f"{where} device must be one of {', '.join(DEVICES)}, not {device!r}")
    series = record.get("series")
    if isinstance(series, bool) or not isinstance(series, int) or not 1 <= series <= 16:
        raise BudgetError(f"{where} series must be a whole number from 1 to 16, not {series!r}")
    return Group(device, number(where, record, "w", above=0), number(where, record, "l", above=0), series,
                 number(where, record, "current_ua", above=0) * 1e-6)


def _lines(group):
    """The stack between d and s, mirrored for a PMOS as the gm/ID sweep mirrors it."""
    d, g = ("d", "g") if group.polarity == "n" else ("dp", "gp")
    nodes = [d] + [f"n{index}" for index in range(1, group.series)] + ["s"]
    lines = []
    for index in range(group.series):
        lines += cards(Mos(f"{index + 1}", group.device, nodes[index], g, nodes[index + 1], "s", group.w, group.l))
    return lines


def _deck(group, corner, temp, vdd, control):
    lines = [f"noise of {group.series} x {group.device} {group.w:g}/{group.l:g} in series", *header(corner, temp, vdd),
             "vg g 0 dc 0 ac 1", f"vd d 0 dc {VDS:g}",
             # The channel noise returns through vs, so a 1 ohm transresistance reads it in A/sqrt(Hz)
             "vs s 0 dc 0", "hsense out 0 vs 1", "egate gp 0 g 0 -1", "edrain dp 0 d 0 -1",
             *_lines(group), ".control", "set filetype=binary", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _raw(path):
    try:
        return read(path)
    except RawError as error:
        raise BudgetError(str(error)) from None


def characterise(group, corner, temp, vdd, folder):
    """One row at the group's current: the gate voltage that carries it, gm, the white density (A2/Hz) and the
    in-band flicker integral (A2) from 10 Hz to 1 kHz."""
    folder = Path(folder)
    for stale in (folder / "dc" / "dc.raw", folder / "noise" / "noise.raw"):
        stale.unlink(missing_ok=True)
    try:
        execute(_deck(group, corner, temp, vdd, ["save i(vs)", f"dc vg {GATE[0]:g} {GATE[1]:g} {GATE[2]:g}",
                                                 "write dc.raw"]), folder / "dc", timeout=120)
        sweep = _raw(folder / "dc" / "dc.raw")[0]
        gate, drain = sweep["v(v-sweep)"], np.abs(sweep["i(vs)"])
        if not np.all(np.diff(drain) > 0):
            raise BudgetError(f"{folder / 'dc'}: the stack's current does not rise with its gate")
        if not drain[0] < group.current < drain[-1]:
            raise BudgetError(f"{folder / 'dc'}: the stack carries {drain[0]:.3g} A to {drain[-1]:.3g} A, not its "
                              f"{group.current:.3g} A")
        bias = float(np.interp(math.log(group.current), np.log(drain), gate))
        gm = float(np.interp(bias, gate, np.gradient(np.log(drain), gate))) * group.current
        execute(_deck(group, corner, temp, vdd, [f"alter vg dc={bias:.6f}",
                                                 f"noise v(out) vg dec {POINTS} {BAND[0]:g} {WHITE[1]:g} 1",
                                                 "setplot noise1", "write noise.raw"]), folder / "noise", timeout=120)
    except SpiceError as error:
        raise BudgetError(str(error)) from None

    plots = [plot for plot in _raw(folder / "noise" / "noise.raw") if "onoise_spectrum" in plot.names]
    if len(plots) != 1:
        raise BudgetError(f"{folder / 'noise'}: {len(plots)} noise spectra, not one")
    frequency = np.real(plots[0]["frequency"])
    spectrum = np.abs(plots[0]["onoise_spectrum"]) ** 2
    if not (np.isclose(frequency[0], BAND[0]) and np.isclose(frequency[-1], WHITE[1], rtol=0.01)) or \
            not np.all(np.isfinite(spectrum)) or not np.all(spectrum > 0):
        raise BudgetError(f"{folder / 'noise'}: the spectrum is not a positive density from {BAND[0]:g} Hz to "
                          f"{WHITE[1]:g} Hz")
    top = frequency >= WHITE[0] * (1 - 1e-9)
    white = float(np.trapezoid(spectrum[top], frequency[top]) / (frequency[top][-1] - frequency[top][0]))
    plateau = float(spectrum[(frequency >= BAND[1] * (1 - 1e-9)) & (frequency <= WHITE[0] * (1 + 1e-9))].min())
    inside = frequency <= BAND[1] * (1 + 1e-9)
    flicker = float(np.trapezoid(np.clip(spectrum[inside] - plateau, 0, None), frequency[inside]))
    if not flicker > 0:
        raise BudgetError(f"{folder / 'noise'}: the spectrum has no flicker part below {BAND[1]:g} Hz")
    return pd.DataFrame([{"corner": corner, "current": group.current, "vgs": bias, "gm": gm, "white": white,
                          "flicker": flicker}], columns=COLUMNS)


@dataclass(frozen=True)
class Noise:
    """The most of each figure over the corners, per ampere of side current at the group's density."""

    white: float
    flicker: float
    gm: float

    @classmethod
    def worst(cls, frame):
        if missing := [column for column in COLUMNS if column not in getattr(frame, "columns", ())]:
            raise BudgetError(f"the load noise has no column {', '.join(missing)}")
        columns = ["current", "white", "flicker", "gm"]
        if not all(pd.api.types.is_numeric_dtype(frame[column]) for column in columns):
            raise BudgetError("the load noise holds a value that is not a number")
        values = frame[columns].to_numpy(dtype=float)
        if not len(values) or not np.all(np.isfinite(values)) or not np.all(values > 0):
            raise BudgetError("the load noise needs one or more rows of positive figures")
        per_ampere = values[:, 1:] / values[:, :1]
        return cls(*(float(value) for value in per_ampere.max(axis=0)))

    def at(self, current):
        """(white A2/Hz, flicker A2 in band, gm) at a side current."""
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not current >= 0 or \
                not math.isfinite(current):
            raise BudgetError(f"a side current is a number of at least 0 A, not {current!r}")
        return self.white * current, self.flicker * current, self.gm * current


def characterise_all(group, corners, temp, vdds, folder):
    frames = [characterise(group, corner, temp, vdds[corner], Path(folder) / corner) for corner in corners]
    return pd.concat(frames, ignore_index=True)
