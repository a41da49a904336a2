import math

import numpy as np
import pandas as pd
import pytest

from douse.gmid.grid import Grid
from douse.gmid.plots import LEAST_CURRENT, PlotError, bias, curves, write
from douse.gmid.sweep import COLUMNS

PNG = b"\x89PNG\r\n\x1a\n"
LENGTHS = {"nfet_01v8_lvt": (0.35, 1.0, 4.0), "pfet_01v8_lvt": (0.35, 1.0), "nfet_03v3_nvt": (0.5, 0.9)}


def small_grid(**changes):
    fields = dict(lengths=LENGTHS, widths=(1.0, 2.0), vgs_min=0.0, vgs_step=0.05, vgs_max=1.2, vds=(0.0, 0.6),
                  vsb=(0.0, 0.3), temps=(27.0,), corners=("tt", "ss"), supplies={"tt": 1.2, "ss": 1.14})
    fields.update(changes)
    return Grid(**fields)


def toy(grid, shift=0.0):
    """A smooth weak-to-strong inversion device with a narrow-width threshold, in the sweep's columns."""
    thermal = 0.02585
    slope = 1.3
    rows = []
    for device, length, width in grid.devices():
        threshold = (0.45 if device == "nfet_03v3_nvt" else 0.4) + shift + 0.02 / width
        for temp in grid.temps:
            for vds in grid.vds:
                for vsb in grid.vsb:
                    vgs = np.array(grid.vgs)
                    x = (vgs - threshold - 0.1 * vsb) / (2 * slope * thermal)
                    soft = np.logaddexp(0, x)
                    current = 1e-6 * width / length * soft ** 2 * (1 - math.exp(-max(vds, 1e-3) / thermal))
                    gm = current * 2 / soft / (1 + np.exp(-x)) / (2 * slope * thermal)
                    frame = pd.DataFrame({"vgs": vgs, "id": current, "gm": gm})
                    frame["device"], frame["w"], frame["l"] = device, width, length
                    frame["temp"], frame["vds"], frame["vsb"] = temp, vds, vsb
                    frame["gds"] = current * 0.05 / length + 1e-12
                    frame["gmb"] = 0.2 * gm
                    frame["cgg"] = 8e-15 * width * length + 0.3e-15 * width
                    frame["cgs"] = 0.7 * frame["cgg"]
                    frame["cgd"] = 0.1 * frame["cgg"]
                    frame["cdd"] = 0.2 * frame["cgg"]
                    frame["vth"] = threshold
                    frame["vdsat"] = 0.1
                    for name in ("sid_white", "sid_flicker_10", "sid_flicker_1k"):
                        frame[name] = np.nan
                    rows.append(frame)
    return pd.concat(rows, ignore_index=True)[list(COLUMNS)]


@pytest.fixture(scope="module")
def grid():
    return small_grid()


@pytest.fixture(scope="module")
def tables(grid):
    return {"tt": toy(grid), "ss": toy(grid, shift=0.05)}


def charted(table, device="nfet_01v8_lvt", length=1.0, width=2.0):
    return table.index[(table["device"] == device) & (table["l"] == length) & (table["w"] == width)
                       & (table["vds"] == 0.6) & (table["vsb"] == 0) & (table["temp"] == 27)]


def test_one_png_per_corner(tables, grid, tmp_path):
    paths = write(tables, grid, tmp_path / "charts")
    assert paths == [tmp_path / "charts" / "gmid_tt.png", tmp_path / "charts" / "gmid_ss.png"]
    for path in paths:
        content = path.read_bytes()
        assert content[:8] == PNG
        assert len(content) > 50_000


def test_every_length_is_a_curve(tables, grid):
    chart = curves(tables["tt"], grid, "tt")
    assert list(chart) == list(LENGTHS)
    for device, lengths in LENGTHS.items():
        assert list(chart[device]) == list(lengths)
    weak = chart["nfet_01v8_lvt"][1.0]["gmid"].max()
    assert 25 < weak < 1 / (1.3 * 0.02585) + 0.1


def test_shorter_length_has_higher_ft(tables, grid):
    chart = curves(tables["tt"], grid, "tt")["nfet_01v8_lvt"]
    assert chart[0.35]["ft"].max() > chart[1.0]["ft"].max() > chart[4.0]["ft"].max()


@pytest.mark.parametrize("widths", [(1.0, 2.0), (2.0, 1.0)])
def test_widest_finger_is_charted(tables, widths):
    grid = small_grid(widths=widths)
    assert bias(grid)[3] == 2.0
    table = tables["tt"]
    expected = table.loc[charted(table)].sort_values("vgs")
    expected = expected[expected["id"] > LEAST_CURRENT]
    points = curves(table, grid, "tt")["nfet_01v8_lvt"][1.0]
    assert np.allclose(points["density"], expected["id"] / 2.0)
    assert np.allclose(points["vgs"], expected["vgs"])


@pytest.mark.parametrize("factor, kept", [(1.01, True), (1.0, False), (0.99, False)])
def test_current_floor(tables, grid, factor, kept):
    table = tables["tt"].copy()
    row = charted(table)[0]
    table.loc[row, "id"] = LEAST_CURRENT * factor
    table.loc[row, "gm"] = 25 * LEAST_CURRENT * factor
    points = curves(table, grid, "tt")["nfet_01v8_lvt"][1.0]
    assert (table.loc[row, "vgs"] in set(points["vgs"])) == kept


def test_non_finite_gmid_is_dropped(tables, grid):
    table = tables["tt"].copy()
    row = charted(table)[-1]
    table.loc[row, "gm"] = np.nan
    points = curves(table, grid, "tt")["nfet_01v8_lvt"][1.0]
    assert table.loc[row, "vgs"] not in set(points["vgs"])


def test_gain_below_zero_is_kept_for_the_chart_to_count(tables, grid, tmp_path):
    table = tables["tt"].copy()
    row = charted(table)[-1]
    table.loc[row, "gds"] = -1e-6
    points = curves(table, grid, "tt")["nfet_01v8_lvt"][1.0]
    assert (points["gain"] < 0).sum() == 1
    assert write({"tt": table}, grid, tmp_path)[0].read_bytes()[:8] == PNG


def test_missing_column_fails(tables, grid, tmp_path):
    with pytest.raises(PlotError, match="corner tt: the gm/ID table has no column cgg"):
        write({"tt": tables["tt"].drop(columns="cgg")}, grid, tmp_path)
    assert not list(tmp_path.iterdir())


def test_text_column_fails(tables, grid, tmp_path):
    table = tables["tt"].copy()
    table["gm"] = table["gm"].astype(str)
    with pytest.raises(PlotError, match="column gm of the gm/ID table is .*, not numbers"):
        write({"tt": table}, grid, tmp_path)


def test_vds_absent_from_grid_fails(tables, tmp_path):
    with pytest.raises(PlotError, match="the gm/ID grid has no vds of 0.6, only 0, 0.45, 0.9"):
        write(tables, small_grid(vds=(0.0, 0.45, 0.9)), tmp_path)


def test_temperature_absent_from_grid_fails(tables, tmp_path):
    with pytest.raises(PlotError, match="no temperature of 27"):
        write(tables, small_grid(temps=(-40.0, 125.0)), tmp_path)


@pytest.mark.parametrize("column, value, words", [
    ("vds", 0.45, "no rows at vds = 0.6 V"),
    ("temp", 25.0, "no rows at temp = 27 C"),
    ("vsb", 0.3, "no rows at vsb = 0 V"),
    ("w", 1.0, "no rows at w = 2 um"),
])
def test_no_rows_at_the_charted_bias_fails(tables, grid, tmp_path, column, value, words):
    table = tables["tt"].copy()
    table[column] = value
    with pytest.raises(PlotError, match=f"corner ss: .*{words}"):
        write({"tt": tables["tt"], "ss": table}, grid, tmp_path)
    assert not list(tmp_path.iterdir())


def test_missing_device_fails(tables, grid, tmp_path):
    table = tables["tt"][tables["tt"]["device"] != "pfet_01v8_lvt"]
    with pytest.raises(PlotError, match="no rows of pfet_01v8_lvt"):
        write({"tt": table}, grid, tmp_path)


def test_missing_length_fails(tables, grid, tmp_path):
    table = tables["tt"][tables["tt"]["l"] != 0.9]
    with pytest.raises(PlotError, match="no rows of nfet_03v3_nvt at L = 0.9 um"):
        write({"tt": table}, grid, tmp_path)


def test_repeated_vgs_fails(tables, grid, tmp_path):
    table = tables["tt"]
    table = pd.concat([table, table.loc[charted(table)[:1]]], ignore_index=True)
    with pytest.raises(PlotError, match="repeats a vgs"):
        write({"tt": table}, grid, tmp_path)


def test_curve_without_current_fails(tables, grid, tmp_path):
    table = tables["tt"].copy()
    table.loc[charted(table), "id"] = LEAST_CURRENT
    with pytest.raises(PlotError, match="never draws more than"):
        write({"tt": table}, grid, tmp_path)


def test_empty_dict_fails(grid, tmp_path):
    with pytest.raises(PlotError, match="no gm/ID tables"):
        write({}, grid, tmp_path)


def test_unknown_corner_fails(tables, grid, tmp_path):
    with pytest.raises(PlotError, match="corner ff is not among the corners of the grid"):
        write({"ff": tables["tt"]}, grid, tmp_path)


def test_table_that_is_no_frame_fails(grid, tmp_path):
    with pytest.raises(PlotError, match="is a dict, not a DataFrame"):
        write({"tt": {"id": [1e-6]}}, grid, tmp_path)


def test_plot_error_is_a_value_error():
    assert issubclass(PlotError, ValueError)
