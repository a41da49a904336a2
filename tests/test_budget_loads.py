import math

import pandas as pd
import pytest

from douse.budget import loads
from douse.budget.allocate import BudgetError
from douse.budget.record import flicker_integral

TEMP = 125.0


@pytest.fixture(scope="module")
def single(tmp_path_factory):
    """One 4/4 um nfet_01v8_lvt at 0.78 uA, which the gm/ID tables also hold."""
    group = loads.Group("nfet_01v8_lvt", 4.0, 4.0, 1, 0.78e-6)
    return group, loads.characterise(group, "tt", TEMP, 1.2, tmp_path_factory.mktemp("single"))


def test_single_device_against_the_gm_id_tables(tables, single):
    # Second simulation: the tables' own .noise of the same device and bias
    group, frame = single
    row = frame.iloc[0]
    point = tables.bias(group.device, "tt", TEMP, 4.0, 4.0, group.current, loads.VDS, noise=True)
    assert row.gm == pytest.approx(point["gm"], rel=0.02)
    assert row.white == pytest.approx(point["sid_white"], rel=0.05)
    flicker = flicker_integral(point["sid_flicker_10"], point["sid_flicker_1k"], *loads.BAND)
    assert row.flicker == pytest.approx(flicker, rel=0.05)


def test_pmos_source_against_the_gm_id_tables(tables, tmp_path):
    group = loads.Group("pfet_01v8_lvt", 4.0, 1.0, 1, 0.42e-6)
    row = loads.characterise(group, "tt", TEMP, 1.2, tmp_path).iloc[0]
    point = tables.bias(group.device, "tt", TEMP, 4.0, 1.0, group.current, loads.VDS, noise=True)
    assert row.white == pytest.approx(point["sid_white"], rel=0.05)
    assert row.flicker == pytest.approx(flicker_integral(point["sid_flicker_10"], point["sid_flicker_1k"],
                                                        *loads.BAND), rel=0.05)


def test_a_longer_stack_lowers_gm_and_flicker(single, tmp_path):
    _, frame = single
    stack = loads.characterise(loads.Group("nfet_01v8_lvt", 4.0, 4.0, 4, 0.78e-6), "tt", TEMP, 1.2, tmp_path)
    assert stack.gm.iloc[0] < 0.7 * frame.gm.iloc[0]
    assert stack.flicker.iloc[0] < 0.5 * frame.flicker.iloc[0]


def test_a_current_the_stack_cannot_carry_fails(tmp_path):
    with pytest.raises(BudgetError, match="carries"):
        loads.characterise(loads.Group("pfet_01v8_lvt", 1.0, 4.0, 4, 50e-6), "tt", TEMP, 1.2, tmp_path)


def frame(rows):
    return pd.DataFrame(rows, columns=loads.COLUMNS)


def test_worst_takes_the_most_of_each_figure_per_ampere_in_both_orders():
    rows = [("tt", 1e-6, 0.5, 2e-6, 4e-26, 1e-22), ("ss", 2e-6, 0.6, 3e-6, 6e-26, 5e-22)]
    for order in (rows, rows[::-1]):
        found = loads.Noise.worst(frame(order))
        assert found.white == pytest.approx(4e-20)
        assert found.flicker == pytest.approx(2.5e-16)
        assert found.gm == pytest.approx(2.0)


def test_figures_scale_with_the_current():
    found = loads.Noise(white=4e-20, flicker=2e-16, gm=10.0)
    assert found.at(0.5e-6) == pytest.approx((2e-26, 1e-22, 5e-6))
    assert found.at(0.0) == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("current", [-1e-9, math.nan, "1e-6", True])
def test_a_garbled_current_fails(current):
    with pytest.raises(BudgetError):
        loads.Noise(white=4e-20, flicker=2e-16, gm=10.0).at(current)


@pytest.mark.parametrize("rows", [
    [],
    [("tt", 1e-6, 0.5, 2e-6, math.nan, 1e-22)],
    [("tt", 1e-6, 0.5, 2e-6, 4e-26, 0.0)],
    [("tt", 1e-6, 0.5, 2e-6, "4e-26", 1e-22)],
], ids=["empty", "nan", "zero flicker", "text"])
def test_a_garbled_frame_fails(rows):
    with pytest.raises(BudgetError):
        loads.Noise.worst(frame(rows))


def test_a_frame_without_a_column_fails():
    with pytest.raises(BudgetError, match="flicker"):
        loads.Noise.worst(frame([("tt", 1e-6, 0.5, 2e-6, 4e-26, 1e-22)]).drop(columns="flicker"))


@pytest.mark.parametrize("record", [
    {"device": "nokit_fet", "w": 4.0, "l": 4.0, "series": 4, "current_ua": 0.78},
    {"device": "nfet_01v8_lvt", "w": 4.0, "l": 4.0, "series": 0, "current_ua": 0.78},
    {"device": "nfet_01v8_lvt", "w": 4.0, "l": 4.0, "series": 4.0, "current_ua": 0.78},
    {"device": "nfet_01v8_lvt", "w": 4.0, "l": 4.0, "series": 4},
    {"device": "nfet_01v8_lvt", "w": -4.0, "l": 4.0, "series": 4, "current_ua": 0.78},
    {"device": "nfet_01v8_lvt", "w": 4.0, "l": 4.0, "series": 4, "current_ua": 0.78, "nf": 2},
], ids=["unknown device", "no devices", "fractional count", "no current", "negative width", "unknown key"])
def test_a_garbled_group_fails(record):
    with pytest.raises(BudgetError):
        loads.read_group("[test]", record)


def test_the_record_group_reads():
    found = loads.read_group("[test]", {"device": "nfet_01v8_lvt", "w": 4.0, "l": 4.0, "series": 16,
                                        "current_ua": 0.78})
    assert (found.device, found.w, found.l, found.series) == ("nfet_01v8_lvt", 4.0, 4.0, 16)
    assert found.current == pytest.approx(0.78e-6, rel=1e-12)
