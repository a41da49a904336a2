import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from douse import cli, spec as specification
from douse.model import build, plan as record, swing
from douse.model.integrator import ModelError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "dsm2.toml"


@pytest.fixture(scope="module")
def checked(tables):
    spec = specification.load(SPEC)
    return build.swing_check(spec, tables, record.read(spec))


def test_range_at_the_swing_point_is_set_by_the_pmos_source():
    found = swing.output_range(specification.load(SPEC), "ss", 125.0)
    # M6 at 3 uA needs about 0.15 V at ss and 125 C, M5 about 0.09 V
    assert found.high - found.vcm < found.vcm - found.low
    assert found.differential == pytest.approx(2 * (found.high - found.vcm))
    assert 0.4 < found.differential < 0.8


def test_states_at_minus_6_dbfs_fit_the_range(checked):
    frame, limit, _ = checked
    chosen = frame[frame.level_dbfs == frame.level_dbfs.min()]
    assert chosen.level_dbfs.iloc[0] == pytest.approx(-6.02, abs=0.01)
    assert (chosen[["y1_max_v", "y2_max_v"]].max(axis=1) <= limit).all()


def test_states_at_the_largest_allowed_input_fit_the_range(checked):
    frame, limit, _ = checked
    largest = record.input_range(specification.load(SPEC)).largest_dbfs
    assert largest == -3.0
    chosen = frame[np.isclose(frame.level_dbfs, largest)]
    assert len(chosen) == 3
    assert (chosen[["y1_max_v", "y2_max_v"]].max(axis=1) <= limit).all()


def test_swing_check_judges_the_plan_amplitude_and_the_largest_allowed_input(checked):
    _, _, misses = checked
    assert misses == []


def test_sweep_runs_on_to_full_scale_where_the_states_do_not_fit(checked):
    frame, limit, _ = checked
    misses = build.swing_misses(frame, limit, (0.0,))
    assert misses and all("0.0 dBFS" in miss for miss in misses)


def test_level_the_sweep_did_not_run_fails(checked):
    frame, limit, _ = checked
    with pytest.raises(ModelError, match="no row at -2.9 dBFS"):
        build.swing_misses(frame, limit, (-2.9,))


def test_largest_allowed_input_is_read_from_the_pin_table(edited):
    spec = edited(SPEC, "largest_dbfs = -3.0", "largest_dbfs = -4.5")
    assert build.judged_levels(spec, record.read(spec)) == pytest.approx((-6.02, -4.5), abs=0.01)


@pytest.mark.parametrize("new, words", [("largest_dbfs = -7.0", "lies under the record's amplitude"),
                                        ("largest_dbfs = 0.5", "at most 0"),
                                        ('largest_dbfs = "-3"', "must be a number")])
def test_garbled_largest_allowed_input_fails(edited, new, words):
    spec = edited(SPEC, "largest_dbfs = -3.0", new)
    with pytest.raises(ModelError, match=words):
        build.judged_levels(spec, record.read(spec))


def test_pin_table_without_the_input_fails(edited):
    spec = edited(SPEC, "[pins.input]", "[pins.inputs]")
    with pytest.raises(ModelError, match="no \\[input\\] table"):
        build.judged_levels(spec, record.read(spec))


def test_state_at_the_range_passes_and_just_past_fails():
    assert swing.check({"y1": 0.581}, 0.581) == []
    assert swing.check({"y1": 0.5811}, 0.581) == ["y1: 0.581 V reaches past the 0.581 V range"]


@pytest.mark.parametrize("order", [("y1", "y2"), ("y2", "y1")])
def test_largest_state_is_found_in_either_order(order):
    values = {"y1": 0.41, "y2": 0.31}
    assert swing.largest([(key, values[key]) for key in order]) == ("y1", 0.41)


def test_state_that_is_not_finite_fails():
    with pytest.raises(ModelError, match="not a finite number"):
        swing.check({"y1": math.inf}, 0.5)


def test_range_of_no_volts_fails():
    with pytest.raises(ModelError, match="above 0"):
        swing.check({"y1": 0.1}, 0.0)


def frame(rows):
    return pd.DataFrame([{"level_dbfs": level, "y1_max_v": first, "y2_max_v": 0.1, "range_v": 0.5}
                         for level, first in rows])


def test_fitting_level_stops_at_the_first_level_that_does_not_fit():
    assert build.fitting_level(frame([(-6, 0.4), (-5, 0.45), (-4, 0.6), (-3, 0.4)])) == -5


def test_fitting_level_reads_levels_in_order_whatever_the_rows():
    assert build.fitting_level(frame([(-4, 0.6), (-5, 0.45), (-6, 0.4)])) == -5


@pytest.mark.parametrize("old, new, words", [
    ("out_high = ", "out_top = ", "lacks one of"),
    ('[[sizing.ota1.points]]\ncorner = "ss"\ntemp = 125', '[[sizing.ota1.points]]\ncorner = "ss"\ntemp = 126',
     "0 rows for ss, 125 C"),
])
def test_garbled_output_range_fails(edited, old, new, words):
    with pytest.raises(ModelError, match=words):
        swing.output_range(edited(SPEC, old, new), "ss", 125.0)


def test_record_without_range_rows_fails(tmp_path):
    copy = tmp_path / "dsm2.toml"
    copy.write_text(SPEC.read_text().replace("[[sizing.ota1.points]]", "[[sizing.ota1.rows]]"))
    with pytest.raises(ModelError, match="no \\[\\[sizing.ota1.points\\]\\] rows"):
        swing.output_range(specification.load(copy), "ss", 125.0)


def _row_edit(key, value):
    """(old, new) that give the ss, 125 C row's key another value."""
    text = SPEC.read_text()
    start = text.index('[[sizing.ota1.points]]\ncorner = "ss"\ntemp = 125')
    at = text.index(f"{key} = ", start)
    return text[start:text.index("\n", at)], text[start:at] + f"{key} = {value}"


@pytest.mark.parametrize("key, value, words", [("out_high", "0.55", "does not hold the common mode"),
                                               ("out_low", '"low"', "must be a voltage")])
def test_range_row_that_is_wrong_fails(edited, key, value, words):
    with pytest.raises(ModelError, match=words):
        swing.output_range(edited(SPEC, *_row_edit(key, value)), "ss", 125.0)


def test_model_command_without_tables_fails(tmp_path, capsys):
    assert cli.main(["model", str(SPEC), "--out", str(tmp_path / "model"), "--tables", str(tmp_path / "none")]) == 2
    assert "no gm/ID tables" in capsys.readouterr().err
