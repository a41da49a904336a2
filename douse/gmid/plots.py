"""gm/ID design charts of the swept transistors, one PNG per corner."""

import math

import numpy as np
import pandas as pd
from matplotlib import colormaps
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

TEMP = 27.0
VDS = 0.6
VSB = 0.0
# Below a few pA the drain current is junction and gate leakage, and gm/ID computed from it is noise.
LEAST_CURRENT = 5e-12
COLUMNS = ("device", "w", "l", "temp", "vds", "vsb", "vgs", "id", "gm", "gds", "cgg")
TOLERANCE = 1e-6


class PlotError(ValueError):
    pass


def _on_grid(values, wanted, name):
    for value in values:
        if math.isclose(value, wanted, abs_tol=TOLERANCE):
            return value
    raise PlotError(f"the gm/ID grid has no {name} of {wanted:g}, only {', '.join(f'{value:g}' for value in values)}")


def bias(grid):
    """The temperature, vds, vsb and finger width that the charts are drawn at, all taken from the grid."""
    if not grid.widths:
        raise PlotError("the gm/ID grid has no finger widths")
    if not grid.lengths:
        raise PlotError("the gm/ID grid has no devices")
    return (_on_grid(grid.temps, TEMP, "temperature"), _on_grid(grid.vds, VDS, "vds"),
            _on_grid(grid.vsb, VSB, "vsb"), max(grid.widths))


def _checked(table, corner):
    if not isinstance(table, pd.DataFrame):
        raise PlotError(f"corner {corner}: the gm/ID table is a {type(table).__name__}, not a DataFrame")
    missing = [name for name in COLUMNS if name not in table.columns]
    if missing:
        raise PlotError(f"corner {corner}: the gm/ID table has no column {', '.join(missing)}")
    for name in COLUMNS[1:]:
        if not pd.api.types.is_numeric_dtype(table[name]):
            raise PlotError(f"corner {corner}: column {name} of the gm/ID table is {table[name].dtype}, not numbers")
    return table


def curves(table, grid, corner):
    """{device: {length: DataFrame}} of the points worth drawing, with columns vgs, density, gmid, gain and ft.

    A point is kept when its drain current is above LEAST_CURRENT and its gm/ID is finite. Gain and fT are
    passed on as they are, so the chart can say how many of them a log axis cannot show.
    """
    table = _checked(table, corner)
    temp, vds, vsb, width = bias(grid)

    # Operating point
    rows = table
    for name, value, unit in (("temp", temp, " C"), ("vds", vds, " V"), ("vsb", vsb, " V"), ("w", width, " um")):
        rows = rows[np.isclose(rows[name], value, rtol=0, atol=TOLERANCE)]
        if rows.empty:
            raise PlotError(f"corner {corner}: the gm/ID table has no rows at {name} = {value:g}{unit}"
                            f" (after selecting temp {temp:g} C, vds {vds:g} V, vsb {vsb:g} V, w {width:g} um in turn)")

    result = {}
    for device, lengths in grid.lengths.items():
        chosen = rows[rows["device"] == device]
        if chosen.empty:
            raise PlotError(f"corner {corner}: the gm/ID table has no rows of {device} at the charted bias")
        result[device] = {}
        for length in lengths:
            curve = chosen[np.isclose(chosen["l"], length, rtol=0, atol=TOLERANCE)].sort_values("vgs")
            if curve.empty:
                raise PlotError(f"corner {corner}: the gm/ID table has no rows of {device} at L = {length:g} um")
            if curve["vgs"].duplicated().any():
                raise PlotError(f"corner {corner}: {device} at L = {length:g} um repeats a vgs in the gm/ID table")

            current = curve["id"].to_numpy(dtype=float)
            gm = curve["gm"].to_numpy(dtype=float)
            with np.errstate(divide="ignore", invalid="ignore"):
                gmid = gm / current
                points = pd.DataFrame({
                    "vgs": curve["vgs"].to_numpy(dtype=float),
                    "density": current / width,
                    "gmid": gmid,
                    "gain": gm / curve["gds"].to_numpy(dtype=float),
                    "ft": gm / (2 * math.pi * curve["cgg"].to_numpy(dtype=float)),
                })
            points = points[(current > LEAST_CURRENT) & np.isfinite(gmid)].reset_index(drop=True)
            if points.empty:
                raise PlotError(f"corner {corner}: {device} at L = {length:g} um never draws more than"
                                f" {LEAST_CURRENT:g} A, so it has no gm/ID to chart")
            result[device][length] = points
    return result


def _panel(axes, lines, x_name, y_name, y_label):
    """Draw one quantity per length and note any points a log axis had to leave out."""
    left_out = 0
    for length, colour, points in lines:
        x, y = points[x_name].to_numpy(), points[y_name].to_numpy()
        if y_name in ("gain", "ft"):
            shown = np.isfinite(y) & (y > 0)
            left_out += int((~shown).sum())
            x, y = x[shown], y[shown]
        axes.plot(x, y, color=colour, linewidth=1.3, label=f"{length:g}")
    if left_out:
        axes.text(0.02, 0.02, f"{left_out} points with {y_label} not above 0 or not finite are left out",
                  transform=axes.transAxes, fontsize=8, color="firebrick")
    axes.grid(True, which="major", alpha=0.4)
    axes.grid(True, which="minor", alpha=0.15)


def _figure(corner, charts, grid):
    temp, vds, vsb, width = bias(grid)
    figure = Figure(figsize=(16, 4.2 * len(charts)), layout="constrained")
    FigureCanvasAgg(figure)
    figure.suptitle(f"gm/ID charts, {corner} corner\n{temp:g} °C, vds = {vds:g} V, vsb = {vsb:g} V, "
                    f"W = {width:g} um (widest finger in the grid, nf = 1), PMOS biases as magnitudes",
                    fontsize=13)

    grid_axes = figure.subplots(len(charts), 3, squeeze=False)
    for row, (device, by_length) in enumerate(charts.items()):
        # Short lengths are dark and long ones light, so the trend with L reads without the legend.
        colours = [colormaps["viridis"](0.9 * index / max(len(by_length) - 1, 1)) for index in range(len(by_length))]
        lines = [(length, colour, points) for (length, points), colour in zip(by_length.items(), colours)]
        density, gain, ft = grid_axes[row]

        # gm/ID against current density
        _panel(density, lines, "density", "gmid", "gm/ID")
        density.set_xscale("log")
        density.set_xlabel("id/W (A/um)")
        density.set_ylabel(f"{device}\ngm/ID (1/V)")

        # Intrinsic gain
        _panel(gain, lines, "gmid", "gain", "gm/gds")
        gain.set_yscale("log")
        gain.set_xlabel("gm/ID (1/V)")
        gain.set_ylabel("gm/gds (V/V)")

        # Transit frequency
        _panel(ft, lines, "gmid", "ft", "fT")
        ft.set_yscale("log")
        ft.set_xlabel("gm/ID (1/V)")
        ft.set_ylabel("fT = gm/(2π cgg) (Hz)")
        ft.legend(title="L (um)", loc="center left", bbox_to_anchor=(1.02, 0.5), fontsize=9)
    return figure


def write(tables, grid, folder):
    """Write gmid_<corner>.png under folder for every corner in tables and return their paths."""
    if not isinstance(tables, dict):
        raise PlotError(f"the gm/ID tables must come as a dict of corner to DataFrame, not {type(tables).__name__}")
    if not tables:
        raise PlotError("no gm/ID tables to chart")
    unknown = [corner for corner in tables if corner not in grid.corners]
    if unknown:
        raise PlotError(f"corner {', '.join(map(str, unknown))} is not among the corners of the grid"
                        f" ({', '.join(grid.corners)})")

    # Every corner is checked before the first file is written, to leave no partial set behind.
    charts = {corner: curves(table, grid, corner) for corner, table in tables.items()}

    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for corner, chart in charts.items():
        path = folder / f"gmid_{corner}.png"
        _figure(corner, chart, grid).savefig(path, dpi=100)
        paths.append(path)
    return paths
