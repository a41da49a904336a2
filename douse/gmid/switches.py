"""Transmission-gate on-resistance and device off-leakage, read from the gm/ID tables."""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from matplotlib import colormaps
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from scipy.optimize import minimize_scalar

from douse.gmid.table import TableError

NMOS = "nfet_01v8_lvt"
PMOS = "pfet_01v8_lvt"
LEAKAGE_TEMP = 125.0
# Near mid-rail at ss and -40 C the resistance changes tenfold in 0.1 V, so the curve is sampled every 5 mV and
# the peak is then searched between samples.
STEP = 0.005
PEAK_TOLERANCE = 1e-4
PEAK_ITERATIONS = 50
SIDE_KEYS = ("w", "l", "nf")


class SwitchError(ValueError):
    pass


@dataclass(frozen=True)
class Side:
    """One device of a gate, nf fingers of width w and length l in um."""

    device: str
    w: float
    l: float
    nf: int


@dataclass(frozen=True)
class Gate:
    name: str
    n: Side
    p: Side


@dataclass(frozen=True)
class Peak:
    corner: str
    temp: float
    vsig: float
    r: float


# Records

def _side(where, record, device):
    if not isinstance(record, dict):
        raise SwitchError(f"{where} must be a table of w, l and nf, not {record!r}")
    if unknown := sorted(set(record) - set(SIDE_KEYS)):
        raise SwitchError(f"{where} has unknown keys {', '.join(unknown)}; a side takes only w, l and nf")
    if missing := [key for key in SIDE_KEYS if key not in record]:
        raise SwitchError(f"{where} has no {', '.join(missing)}")
    for key in ("w", "l"):
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SwitchError(f"{where} {key} must be a length above 0 um, not {value!r}")
    nf = record["nf"]
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise SwitchError(f"{where} nf must be a whole number of at least 1, not {nf!r}")
    return Side(device, float(record["w"]), float(record["l"]), nf)


def read_gate(name, record):
    where = f"[switches.{name}]"
    if not isinstance(record, dict):
        raise SwitchError(f"{where} must be a table, not {record!r}")
    if unknown := sorted(set(record) - {"about", "n", "p"}):
        raise SwitchError(f"{where} has unknown keys {', '.join(unknown)}")
    if missing := [key for key in ("n", "p") if key not in record]:
        raise SwitchError(f"{where} has no {' or '.join(missing)} side")
    return Gate(name, _side(f"{where} n", record["n"], NMOS), _side(f"{where} p", record["p"], PMOS))


def gates(spec):
    records = spec.section("switches")
    if not isinstance(records, dict) or not records:
        raise SwitchError(f"{spec.path}: [switches] must hold at least one record")
    return [read_gate(name, record) for name, record in records.items()]


def supply(tables, corner):
    supplies = tables.grid.get("supplies", {})
    if corner not in supplies:
        raise SwitchError(f"unknown corner {corner!r}; the tables give the supplies of {', '.join(supplies)}")
    return supplies[corner]


def _known(tables, device):
    if device not in tables.grid["lengths"]:
        raise SwitchError(f"unknown device {device!r}; the tables hold {', '.join(tables.grid['lengths'])}")


def _corners(tables):
    for corner in tables.corners:
        supply(tables, corner)
    return tables.corners


# Table reads

def _value(tables, side, corner, temp, name, vgs, vds, vsb):
    """One quantity of one finger; asking for it alone keeps the 5 mV sweeps short."""
    _known(tables, side.device)
    return tables.at(side.device, corner, temp, side.w, side.l, vgs, vds, vsb, names=(name,))[name]


# On-resistance

def resistance(tables, gate, corner, temp, vsig):
    """Channel resistance in ohm of the gate with both sides at vsig, its NMOS gate at the corner's supply and its
    PMOS gate at 0 V, each body at its own rail."""
    vdd = supply(tables, corner)
    if isinstance(vsig, bool) or not isinstance(vsig, numbers.Real) or not 0 <= vsig <= vdd:
        raise SwitchError(f"signal {vsig!r} V lies outside 0 to {vdd:g} V, the supply at {corner}")
    n = _value(tables, gate.n, corner, temp, "gds", vdd - vsig, 0.0, vsig)
    p = _value(tables, gate.p, corner, temp, "gds", vsig, 0.0, vdd - vsig)
    conductance = gate.n.nf * n + gate.p.nf * p
    if not conductance > 0:
        raise TableError(f"{gate.name} has no channel conductance at {vsig:g} V, {corner}, {temp:g} C")
    return 1 / conductance


def curve(tables, gate, corner, temp, step=STEP):
    """(vsig, R) from 0 to the corner's supply, both ends included."""
    vdd = supply(tables, corner)
    count = math.ceil(round(vdd / step, 9)) + 1
    vsig = np.linspace(0.0, vdd, count)
    vsig[-1] = vdd
    return vsig, np.array([resistance(tables, gate, corner, temp, value) for value in vsig])


def peak(tables, gate, corner, temp, vsig, r):
    """The largest R of a sampled curve, searched between the samples on either side of the largest sample."""
    if not np.all(np.isfinite(r)):
        raise SwitchError(f"{gate.name} at {corner}, {temp:g} C has a resistance that is not finite")
    index = int(np.argmax(r))
    low, high = vsig[max(index - 1, 0)], vsig[min(index + 1, len(vsig) - 1)]
    found = minimize_scalar(lambda value: -resistance(tables, gate, corner, temp, value), bounds=(low, high),
                            method="bounded", options={"xatol": PEAK_TOLERANCE, "maxiter": PEAK_ITERATIONS})
    if -found.fun > r[index]:
        return Peak(corner, temp, float(found.x), float(-found.fun))
    return Peak(corner, temp, float(vsig[index]), float(r[index]))


def profiles(tables, gate):
    """{(corner, temp): (vsig, R, Peak)} over every corner and temperature of the tables."""
    found = {}
    for corner in _corners(tables):
        for temp in tables.grid["temps"]:
            vsig, r = curve(tables, gate, corner, temp)
            found[corner, temp] = vsig, r, peak(tables, gate, corner, temp, vsig, r)
    return found


def largest(items, what):
    """The (key, value) with the largest value, the first on a tie. A value that is not finite is refused."""
    items = list(items)
    if not items:
        raise SwitchError(f"no {what} to pick the largest from")
    for key, value in items:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise SwitchError(f"{what} at {key} is {value!r}, not a finite number")
    return max(items, key=lambda item: item[1])


def worst_peak(peaks, what="on-resistance"):
    return largest(((one, one.r) for one in peaks), what)[0]


def worst_resistance(tables, gate):
    """The Peak of the corner and temperature where the gate's on-resistance is largest."""
    return worst_peak([found for _, _, found in profiles(tables, gate).values()], f"on-resistance of {gate.name}")


def sweep(tables, gates):
    """Every curve, every peak and the worst peak of each gate, as (curves, peaks, {name: Peak})."""
    curves, peaks, worst = [], [], {}
    for one in gates:
        found = profiles(tables, one)
        for (corner, temp), (vsig, r, top) in found.items():
            vdd = supply(tables, corner)
            curves.append(pd.DataFrame({"switch": one.name, "corner": corner, "temp_c": temp, "vdd_v": vdd,
                                        "vsig_v": vsig, "r_ohm": r}))
            peaks.append({"switch": one.name, "corner": corner, "temp_c": temp, "vdd_v": vdd, "r_max_ohm": top.r,
                          "vsig_at_max_v": top.vsig, "r_at_0_ohm": r[0], "r_at_vdd_ohm": r[-1]})
        worst[one.name] = worst_peak([top for _, _, top in found.values()], f"on-resistance of {one.name}")
    return pd.concat(curves, ignore_index=True), pd.DataFrame(peaks), worst


# Off-leakage

def leakage(tables, device, corner, w, l):
    """Drain current per um of width (A/um) of one off finger at 125 C, with its gate and body at the source and its
    drain at the corner's supply."""
    vdd = supply(tables, corner)
    current = _value(tables, Side(device, w, l, 1), corner, LEAKAGE_TEMP, "id", 0.0, vdd, 0.0)
    return current / w


def worst_leakage(tables, device, w, l, nf=1):
    """(corner, current in A) of the corner where a device of nf fingers of w by l leaks most."""
    _known(tables, device)
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise SwitchError(f"nf must be a whole number of at least 1, not {nf!r}")
    per_um = [(corner, leakage(tables, device, corner, w, l)) for corner in _corners(tables)]
    corner, value = largest(per_um, f"leakage of {device} {w:g}/{l:g} um")
    return corner, value * w * nf


def leakages(tables):
    rows = []
    for device, lengths in tables.grid["lengths"].items():
        for corner in _corners(tables):
            for l in lengths:
                for w in tables.grid["widths"]:
                    per_um = leakage(tables, device, corner, w, l)
                    rows.append({"device": device, "corner": corner, "temp_c": LEAKAGE_TEMP,
                                 "vds_v": supply(tables, corner), "l_um": l, "w_um": w, "id_a": per_um * w,
                                 "id_per_um_a": per_um})
    return pd.DataFrame(rows)


# Files

def _ohms(value):
    for scale, unit in ((1e6, "MOhm"), (1e3, "kOhm")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Ohm"


def _figure(gates, curves, worst):
    figure = Figure(figsize=(6 * len(gates) + 1.5, 5), layout="constrained")
    FigureCanvasAgg(figure)
    figure.suptitle("Transmission-gate on-resistance from the gm/ID tables, both sides at vsig")
    corners = list(dict.fromkeys(curves["corner"]))
    temps = list(dict.fromkeys(curves["temp_c"]))
    colours = {corner: colormaps["tab10"](index) for index, corner in enumerate(corners)}
    styles = dict(zip(temps, ("--", "-", ":", "-.")))
    panels = figure.subplots(1, len(gates), squeeze=False)[0]
    for axes, one in zip(panels, gates):
        for (corner, temp), points in curves[curves["switch"] == one.name].groupby(["corner", "temp_c"], sort=False):
            axes.plot(points["vsig_v"], points["r_ohm"], color=colours[corner], linestyle=styles.get(temp, "-"),
                      linewidth=1.2, label=f"{corner}, {temp:g} C")

        # Worst point
        top = worst[one.name]
        axes.plot(top.vsig, top.r, "k.", markersize=8)
        axes.annotate(f"{_ohms(top.r)} at {top.vsig:.3f} V\n{top.corner}, {top.temp:g} C", (top.vsig, top.r),
                      textcoords="offset points", xytext=(8, -4), fontsize=8, va="top")

        axes.set_yscale("log")
        axes.set_title(f"{one.name}: NMOS {one.n.nf} x {one.n.w:g}/{one.n.l:g} um, "
                       f"PMOS {one.p.nf} x {one.p.w:g}/{one.p.l:g} um", fontsize=10)
        axes.set_xlabel("vsig (V)")
        axes.set_ylabel("R (ohm)")
        axes.grid(True, which="major", alpha=0.4)
        axes.grid(True, which="minor", alpha=0.15)
    panels[-1].legend(loc="center left", bbox_to_anchor=(1.02, 0.5), fontsize=8)
    return figure


def write(tables, spec, folder):
    """Write the switch and leakage files under folder and return their paths."""
    chosen = gates(spec)
    limits = spec.section("supply")
    for corner in _corners(tables):
        if not limits["vdd_min"] <= supply(tables, corner) <= limits["vdd_max"]:
            raise SwitchError(f"the supply of {corner}, {supply(tables, corner):g} V, lies outside the "
                              f"{limits['vdd_min']:g} V "
                              f"to {limits['vdd_max']:g} V of {spec.path}")

    # Everything is computed before the first file is written, to leave no partial set behind.
    curves, peaks, worst = sweep(tables, chosen)
    leaks = leakages(tables)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = [folder / name for name in ("switches.csv", "switch_curves.csv", "switches.png", "leakage.csv")]
    peaks.to_csv(paths[0], index=False, float_format="%.6g")
    curves.to_csv(paths[1], index=False, float_format="%.6g")
    _figure(chosen, curves, worst).savefig(paths[2], dpi=100)
    leaks.to_csv(paths[3], index=False, float_format="%.6g")
    return paths


def main(argv=None):
    from douse import spec as specification
    from douse.gmid.table import load

    parser = argparse.ArgumentParser(prog="python3 -m douse.gmid.switches")
    parser.add_argument("spec", type=Path)
    parser.add_argument("--tables", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        paths = write(load(args.tables), specification.load(args.spec), args.out)
    except (ValueError, TableError, specification.SpecError) as error:
        print(f"switches: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
