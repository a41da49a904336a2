import copy
import math
import shutil
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from douse import spec as specification
from douse.budget import build, integrator, record, transfer
from douse.budget.allocate import BudgetError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "dsm2.toml"
LIMITS = ROOT / "signoff" / "dsm2.limits.toml"

# Cg coefficient near the optimum for OSR 128 and c2 = 0.5
G = 4e-4


@pytest.fixture(scope="module")
def allocation(tables):
    return build.setup(specification.load(SPEC), tables)


def with_budget(allocation, **changes):
    return replace(allocation, budget={**allocation.budget, **changes})


def stage_record(allocation, name, edit):
    budget = copy.deepcopy(allocation.budget)
    edit(budget[name])
    return budget


def delay(plan, frequency):
    return np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / plan.fs)


# Flicker integral

def test_flicker_integral_of_one_over_f():
    level = 3e-12
    found = record.flicker_integral(level / 10, level / 1000, 10.0, 1000.0)
    assert found == pytest.approx(level * math.log(100.0), rel=1e-12)


def test_flicker_integral_of_a_shallower_density():
    level, slope = 3e-12, 0.8
    found = record.flicker_integral(level * 10 ** -slope, level * 1000 ** -slope, 10.0, 1000.0)
    expected = level * (1000.0 ** (1 - slope) - 10.0 ** (1 - slope)) / (1 - slope)
    assert found == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("slope", [1 - 2e-9, 1 + 2e-9])
def test_flicker_integral_just_off_one_over_f(slope):
    # Just past the switch to the logarithm the power-law form must still give the same integral
    level = 3e-12
    found = record.flicker_integral(level * 10 ** -slope, level * 1000 ** -slope, 10.0, 1000.0)
    assert found == pytest.approx(level * math.log(100.0), rel=1e-6)


@pytest.mark.parametrize("at_10, at_1k", [(3e-13, 0.0), (3e-13, -3e-15), (math.nan, 3e-15)],
                         ids=["zero", "negative", "NaN"])
def test_flicker_integral_of_a_garbled_density_fails(at_10, at_1k):
    with pytest.raises(BudgetError):
        record.flicker_integral(at_10, at_1k, 10.0, 1000.0)


# Capacitors

def test_unit_capacitance_of_a_2_um_square():
    # (2.0 x 1.975^2 + 0.19 x 4 x 1.975) fF with the kit's camimc, cpmimc and m3_dw
    assert record.unit_capacitance(2.0) == pytest.approx(9.30e-15, rel=0.01)


@pytest.mark.parametrize("side", [0.0, math.nan])
def test_unit_capacitance_of_a_garbled_side_fails(side):
    with pytest.raises(BudgetError):
        record.unit_capacitance(side)


def test_ratio_sigma_in_both_orders():
    assert record.ratio_sigma(5.0, 4, 16) == pytest.approx(record.ratio_sigma(5.0, 16, 4), rel=1e-15)
    assert record.ratio_sigma(5.0, 4, 16) == pytest.approx(0.028 / 5.0 * math.sqrt(1 / 4 + 1 / 16), rel=1e-12)


@pytest.mark.parametrize("units", [(0, 16), (-4, 16)])
def test_ratio_sigma_of_a_garbled_count_fails(units):
    with pytest.raises(BudgetError):
        record.ratio_sigma(5.0, *units)


# Device groups

class StandInTables:
    """Two corners whose gm/ID and flicker disagree on which is worst."""

    grid = {"widths": [4.0]}
    points = {
        "slow": {"gm": 9e-6, "id": 5e-7, "sid_white": 1e-26, "cgg": 8e-15, "sid_flicker_10": 1e-22,
                 "sid_flicker_1k": 1e-24},
        "fast": {"gm": 1e-5, "id": 5e-7, "sid_white": 1e-26, "cgg": 8e-15, "sid_flicker_10": 4e-22,
                 "sid_flicker_1k": 4e-24},
    }

    def __init__(self, corners):
        self.corners = corners

    def lookup(self, device, corner, temp, gm_id, l, vds, w=None, noise=True):
        return {"id_w": 1.25e-7}

    def bias(self, device, corner, temp, w, l, current, vds, noise=False):
        return self.points[corner]


@pytest.mark.parametrize("corners", [("slow", "fast"), ("fast", "slow")])
def test_group_takes_the_least_gm_id_and_the_most_flicker(corners):
    found = record.group(StandInTables(corners), "[test]", {"device": "pfet_01v8_lvt", "l": 1.0, "gm_id": 20.0},
                         125.0, (10.0, 1000.0))
    assert found.worst_corner == "slow"
    assert found.worst_gm_id == pytest.approx(18.0, rel=1e-12)
    fast = StandInTables.points["fast"]
    flicker = 2 * record.flicker_integral(4e-22, 4e-24, 10.0, 1000.0) * 4.0 / fast["gm"] ** 2
    assert found.flicker_per_um == pytest.approx(flicker, rel=1e-12)


def test_group_from_the_tables(allocation):
    tables, device = allocation.tables, "pfet_01v8_lvt"
    found = record.group(tables, "[test]", {"device": device, "l": 1.0, "gm_id": 20.0}, allocation.temp,
                         allocation.band)

    # Every corner at 125 C, at the current density of gm/ID = 20 at tt, 27 C
    width = max(tables.grid["widths"])
    density = tables.lookup(device, "tt", 27.0, 20.0, 1.0, record.VDS, w=width, noise=False)["id_w"]
    gm_ids = {corner: point["gm"] / point["id"] for corner, point in (
        (corner, tables.bias(device, corner, allocation.temp, width, 1.0, density * width, record.VDS))
        for corner in tables.corners)}
    assert found.worst_corner == min(gm_ids, key=gm_ids.get)
    assert found.worst_gm_id == pytest.approx(min(gm_ids.values()), rel=1e-12)
    assert found.id_per_um == pytest.approx(density, rel=1e-12)
    assert found.flicker_per_um > 0


@pytest.mark.parametrize("entry", [
    {"device": "nokit_fet", "l": 1.0, "gm_id": 20.0},
    {"l": 1.0, "gm_id": 20.0},
    {"device": "pfet_01v8_lvt", "l": 1.0, "gm_id": "20"},
    {"device": "pfet_01v8_lvt", "l": 1.0, "gm_id": -20.0},
    {"device": "pfet_01v8_lvt", "l": 1.0, "gm_id": 0.0},
    {"device": "pfet_01v8_lvt", "l": 1.0},
    {"device": "pfet_01v8_lvt", "l": 1.0, "gm_id": 20.0, "gmid": 20.0},
], ids=["unknown device", "no device", "string gm_id", "negative gm_id", "zero gm_id", "no gm_id", "unknown key"])
def test_group_of_a_garbled_entry_fails(allocation, entry):
    with pytest.raises(BudgetError):
        record.group(allocation.tables, "[test]", entry, allocation.temp, allocation.band)


# Stage record

def stage(allocation, budget, name, groups=None):
    drawn = allocation.stages["int1"]
    return record.stage(allocation.plan, budget, name, groups or allocation.groups[name], allocation.unit,
                        drawn.loads, drawn.sources)


def test_stage_of_the_record(allocation):
    found = stage(allocation, allocation.budget, "int2")
    assert found.coefficient == allocation.plan.c2
    assert found.dac_share == pytest.approx(0.5, rel=1e-12)
    assert found.cs_min == pytest.approx(8 * allocation.unit, rel=1e-12)
    assert found.step_v == 0.36


@pytest.mark.parametrize("edit", [
    lambda entry: entry.pop("step_v"),
    lambda entry: entry.update(stepv=0.3),
    lambda entry: entry.update(step_v="0.3"),
    lambda entry: entry.update(end_error=math.nan),
    lambda entry: entry.update(nondominant_noise=True),
], ids=["missing key", "unknown key", "string value", "NaN value", "boolean value"])
def test_stage_of_a_garbled_record_fails(allocation, edit):
    budget = stage_record(allocation, "int1", edit)
    with pytest.raises(BudgetError):
        stage(allocation, budget, "int1")


@pytest.mark.parametrize("key, inside, outside", [
    ("end_error", 0.5, 0.5 + 1e-9),
    ("step_v", 1e-12, 0.0),
    ("cp_per_cs", 1.0, 1.0 + 1e-9),
    ("gm1_over_gm3", 10.0, 10.0 + 1e-9),
    ("cc_min_ff", 1e-9, 0.0),
    ("cs_min_units", 1e-9, 0.0),
    ("nondominant_noise", 2.0, 2.0 - 1e-9),
])
def test_stage_limits(allocation, key, inside, outside):
    def build_stage(value):
        budget = stage_record(allocation, "int1", lambda entry: entry.update({key: value}))
        return stage(allocation, budget, "int1")

    build_stage(inside)
    with pytest.raises(BudgetError):
        build_stage(outside)


def test_stage_that_the_record_lacks_fails(allocation):
    with pytest.raises(BudgetError):
        stage(allocation, allocation.budget, "int3", allocation.groups["int1"])


def test_unknown_flags_extra_keys_and_allows_about():
    record.unknown("[test]", {"step_v": 0.3, "about": "first integrator"}, ("step_v",))
    with pytest.raises(BudgetError, match="stepv"):
        record.unknown("[test]", {"step_v": 0.3, "stepv": 0.3}, ("step_v",))


# Noise transfer

def test_quantizer_response_of_the_plain_loop(allocation):
    plan = allocation.plan
    frequencies = [100.0, 1000.0, 50e3]
    found = transfer.response(plan, "quantizer", frequencies)
    assert np.allclose(found, (1 - delay(plan, frequencies)) ** 2, rtol=0, atol=1e-9)


def test_input_response_is_two_delays(allocation):
    plan = allocation.plan
    frequencies = [100.0, 1000.0, 50e3]
    found = transfer.response(plan, "input", frequencies)
    assert np.allclose(np.abs(found), 1.0, rtol=0, atol=1e-9)
    assert np.allclose(found, delay(plan, frequencies) ** 2, rtol=0, atol=1e-9)


def test_weight_of_the_second_integrator(allocation):
    # First-order shaped, divided by the gain c1 ahead of it
    plan = allocation.plan
    expected = math.pi ** 2 / (3 * plan.osr ** 3) / plan.c1 ** 2
    assert transfer.weight(plan, "int2") == pytest.approx(expected, rel=0.01)


def test_weight_of_the_first_integrator(allocation):
    plan = allocation.plan
    assert transfer.weight(plan, "int1") == pytest.approx(1 / plan.osr, rel=1e-3)


def test_unknown_source_fails(allocation):
    with pytest.raises(BudgetError, match="nokit"):
        transfer.response(allocation.plan, "nokit", [100.0])


def test_cg_loop_moves_the_zero_off_dc(allocation):
    plain = allocation.plan
    cg = replace(plain, g=G)
    assert abs(transfer.response(plain, "quantizer", [0.0])[0]) < 1e-12
    at_dc = abs(transfer.response(cg, "quantizer", [0.0])[0])
    assert at_dc > 1e-5

    # The zeros sit near fs sqrt(g c2) / (2 pi), some 580 Hz
    zero = plain.fs * math.sqrt(G * plain.c2) / (2 * math.pi)
    assert abs(transfer.response(cg, "quantizer", [zero])[0]) < 0.1 * at_dc
    assert np.allclose(transfer.response(plain, "quantizer", [zero], g=G), transfer.response(cg, "quantizer", [zero]))


# Whole units

def units_of(allocation, cs1_units, cs2_units):
    first = SimpleNamespace(cs=cs1_units * allocation.unit)
    second = SimpleNamespace(cs=cs2_units * allocation.unit)
    return build.whole_units(allocation, first, second)


@pytest.mark.parametrize("cs1_units, cs2_units, cs1, cs2", [
    (3.0, 6.0, 3, 6),
    (3.001, 6.01, 4, 8),
    (3.2, 5.1, 4, 6),
    (0.3, 0.3, 1, 2),
])
def test_whole_units(allocation, cs1_units, cs2_units, cs1, cs2):
    plan = allocation.plan
    found = units_of(allocation, cs1_units, cs2_units)
    assert found == {"cs1": cs1, "ci1": 4 * cs1, "cs2": cs2, "cdac2": cs2 // 2, "ci2": 2 * cs2}
    assert found["cs2"] % 2 == 0
    assert found["cs1"] / found["ci1"] == pytest.approx(plan.c1, rel=1e-12)
    assert found["cs2"] / found["ci2"] == pytest.approx(plan.c2, rel=1e-12)
    assert found["cdac2"] / found["ci2"] == pytest.approx(plan.b2, rel=1e-12)


def test_whole_units_from_a_real_design(allocation):
    first = integrator.design(allocation.stages["int1"], 1e-8, allocation.temp, allocation.plan.phase)
    second = integrator.design(allocation.stages["int2"], 1e-7, allocation.temp, allocation.plan.phase)
    found = build.whole_units(allocation, replace(first, cs=12.5 * allocation.unit), second)
    assert found["cs1"] == 13
    assert found["cs2"] >= second.cs / allocation.unit


@pytest.mark.parametrize("cs", [0.0, -3.0, math.nan], ids=["zero", "negative", "NaN"])
def test_whole_units_of_a_garbled_capacitor_fail(allocation, cs):
    with pytest.raises(BudgetError):
        units_of(allocation, cs, 6.0)
    with pytest.raises(BudgetError):
        units_of(allocation, 3.0, cs)


# Cg

def test_cg_size_picks_the_nearest_side(allocation):
    side = 1.5
    ci1 = record.unit_capacitance(side) / G
    for target in (G * 0.999, G * 1.001):
        assert build.cg_size(allocation, ci1, target) == (side, pytest.approx(record.unit_capacitance(side)))

    # Just either side of the middle between two neighbouring sides
    middle = (record.unit_capacitance(side) + record.unit_capacitance(side + 0.05)) / 2 / ci1
    assert build.cg_size(allocation, ci1, middle * (1 - 1e-6))[0] == side
    assert build.cg_size(allocation, ci1, middle * (1 + 1e-6))[0] == pytest.approx(side + 0.05, abs=1e-9)


def test_cg_size_starts_at_the_record_side(allocation):
    # A g just under the smallest square's, within the tolerance, takes the smallest square
    ci1 = 16e-12
    for side in (allocation.budget["cg_side_um"], 2.0):
        below = 0.95 * record.unit_capacitance(side) / ci1
        assert build.cg_size(with_budget(allocation, cg_side_um=side), ci1, below)[0] == side


@pytest.mark.parametrize("side", [0.2, record.CAP_SIDE[0] - 1e-3, record.CAP_SIDE[1] + 1e-3, "1.0", math.nan])
def test_cg_side_outside_the_kit_rules_fails(allocation, side):
    with pytest.raises(BudgetError):
        build.cg_size(with_budget(allocation, cg_side_um=side), 16e-12, G)


@pytest.mark.parametrize("side", record.CAP_SIDE)
def test_cg_side_at_the_kit_rules_passes(allocation, side):
    target = record.unit_capacitance(side) / 16e-12
    assert build.cg_size(with_budget(allocation, cg_side_um=side), 16e-12, target)[0] == side


def test_cg_side_missing_fails(allocation):
    budget = dict(allocation.budget)
    budget.pop("cg_side_um")
    with pytest.raises(BudgetError):
        build.cg_size(replace(allocation, budget=budget), 16e-12, G)


@pytest.mark.parametrize("smallest", [1.0, 19.0])
def test_cg_size_out_of_reach_fails(allocation, smallest):
    # Twice the largest square that capm.6 allows, so no drawn Cg may reach this g
    ci1 = 16e-12
    target = 2 * record.unit_capacitance(record.CAP_SIDE[1]) / ci1
    with pytest.raises(BudgetError):
        build.cg_size(with_budget(allocation, cg_side_um=smallest), ci1, target)


@pytest.mark.parametrize("ci1", [0.0, math.nan])
def test_cg_size_of_a_garbled_ci1_fails(allocation, ci1):
    with pytest.raises(BudgetError):
        build.cg_size(allocation, ci1, G)


# Least current for a target

def trade_frame(rows):
    return pd.DataFrame(rows, columns=["sndr_db", "ota_current_ua"])


ROWS = [(79.0, 1.0), (80.0, 10.0), (81.0, 8.0), (82.0, 12.0)]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]], ids=["rising", "falling"])
def test_least_for_takes_the_least_current_that_meets_the_target(rows):
    found = build.least_for(trade_frame(rows), 80.5)
    assert (found.sndr_db, found.ota_current_ua) == (81.0, 8.0)
    found = build.least_for(trade_frame(rows), 82.0)
    assert (found.sndr_db, found.ota_current_ua) == (82.0, 12.0)


@pytest.mark.parametrize("rows", [[(80.0, 9.0), (81.0, 8.0)], [(81.0, 8.0), (80.0, 9.0)]])
def test_least_for_between_unequal_currents_in_both_orders(rows):
    assert build.least_for(trade_frame(rows), 79.0).ota_current_ua == 8.0


def test_least_for_a_target_past_the_last_row_is_none():
    assert build.least_for(trade_frame(ROWS), 82.0 + 1e-6) is None
    assert build.least_for(trade_frame(ROWS), 90.0) is None
    assert build.least_for(trade_frame([]), 80.0) is None


@pytest.mark.parametrize("frame", [
    pd.DataFrame({"sndr_db": [80.0, 81.0]}),
    pd.DataFrame({"ota_current_ua": [8.0, 9.0]}),
    pd.DataFrame({"sndr_db": [80.0, 81.0], "ota_current_ua": [math.nan, math.nan]}),
], ids=["no current", "no sndr", "NaN currents"])
def test_least_for_a_garbled_frame_fails(frame):
    with pytest.raises(BudgetError):
        build.least_for(frame, 80.0)


# Departure notes

def departure_frame(order):
    rows = [(1e-9, -1.0, True, "non-dominant pole", 0.01), (2e-9, -0.98, True, "non-dominant pole", 0.02),
            (4e-9, -0.6, False, "cs floor", 0.30), (8e-9, -0.2, False, "cs floor", 0.45)]
    rows = [rows[index] for index in order]
    return pd.DataFrame([{"integrator": "int2", "noise_v2": noise, "slope": slope, "inverse": inverse,
                          "binding": binding, "fixed_share": fixed} for noise, slope, inverse, binding, fixed in rows])


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 1, 0, 2)], ids=["sorted", "shuffled"])
def test_departure_notes_give_one_line_a_stretch(order):
    notes = build.departure_notes(departure_frame(order))
    assert len(notes) == 2
    assert notes[0].startswith("int2: 1e-09 to 2e-09 V2") and "inversely proportional" in notes[0]
    assert "-1.00 to -0.98" in notes[0]
    assert notes[1].startswith("int2: 4e-09 to 8e-09 V2") and "bound by cs floor" in notes[1]
    assert "30 % to 45 %" in notes[1]


def test_departure_notes_of_a_garbled_frame_fail():
    with pytest.raises(BudgetError):
        build.departure_notes(departure_frame((0, 1, 2, 3)).drop(columns="binding"))


# Generated record in the specification

BLOCK = f"{build.GENERATED}\n[allocation]\nloop = \"plain\"\n{build.END}\n"
OTHER = f"{build.GENERATED}\n[allocation]\nloop = \"cg\"\n{build.END}\n"


def test_replace_record_appends_where_none_is():
    text = "name = \"dsm2\"\n\n[levels]\nvcm = 0.6\n\n"
    assert build.replace_record(text, BLOCK) == "name = \"dsm2\"\n\n[levels]\nvcm = 0.6\n\n" + BLOCK
    assert build.committed_record(text) is None


def test_replace_record_keeps_the_text_around_the_block():
    before, after = "name = \"dsm2\"\n\n", "\n[levels]\nvcm = 0.6\n"
    found = build.replace_record(before + BLOCK + after, OTHER)
    assert found == before + OTHER + after
    assert build.committed_record(found) == OTHER


def test_replace_record_without_the_end_marker_fails():
    text = f"name = \"dsm2\"\n\n{build.GENERATED}\n[allocation]\nloop = \"plain\"\n"
    with pytest.raises(BudgetError, match="end marker"):
        build.replace_record(text, BLOCK)


def test_committed_record_without_the_end_marker_fails():
    text = f"name = \"dsm2\"\n\n{build.GENERATED}\n[allocation]\nloop = \"plain\"\n"
    with pytest.raises(BudgetError):
        build.committed_record(text)


def outside(text):
    return text.replace(build.committed_record(text) or "", "").rstrip("\n")


def test_refresh_writes_the_record_once(tmp_path):
    spec, written = tmp_path / "dsm2.toml", tmp_path / "allocation.toml"
    shutil.copy(SPEC, spec)
    written.write_text(BLOCK)
    build.refresh(spec, written)
    once = spec.read_text()
    build.refresh(spec, written)
    assert spec.read_text() == once
    assert once.count(build.GENERATED) == 1
    assert build.committed_record(once) == BLOCK
    assert outside(once) == outside(SPEC.read_text())


def test_record_without_its_last_newline_keeps_the_next_line(tmp_path):
    spec, written = tmp_path / "dsm2.toml", tmp_path / "allocation.toml"
    spec.write_text(f"name = \"dsm2\"\n\n{BLOCK}[levels]\nvcm = 0.6\n")
    written.write_text(OTHER.rstrip("\n"))
    build.refresh(spec, written)
    assert tomllib.loads(spec.read_text())["levels"] == {"vcm": 0.6}


@pytest.mark.parametrize("block", [BLOCK.replace(build.END + "\n", ""), "\n" + BLOCK,
                                   BLOCK.replace(build.GENERATED, ""), ""],
                         ids=["no end", "leading line", "no start", "empty"])
def test_refresh_refuses_a_part_record(tmp_path, block):
    spec, written = tmp_path / "dsm2.toml", tmp_path / "allocation.toml"
    shutil.copy(SPEC, spec)
    written.write_text(block)
    with pytest.raises(BudgetError):
        build.refresh(spec, written)
    assert spec.read_text() == SPEC.read_text()


# Rows of the specification

def spec_copy(tmp_path, limits=None):
    (tmp_path / "specs").mkdir()
    path = tmp_path / "specs" / "dsm2.toml"
    shutil.copy(SPEC, path)
    if limits is not None:
        (tmp_path / "signoff").mkdir()
        (tmp_path / "signoff" / "dsm2.limits.toml").write_text(limits)
    return specification.load(path)


def test_limits_of_the_repository():
    found = build.limits(specification.load(SPEC))
    assert found["sndr"][0] == 80
    assert found["supply_current"][1] == 30


def test_limits_without_a_file_beside_the_spec_fail(tmp_path):
    with pytest.raises(BudgetError, match="cannot be read"):
        build.limits(spec_copy(tmp_path))


@pytest.mark.parametrize("old, new, count", [
    ('name = "sndr"\n', 'name = "nosndr"\n', 1),
    ("min = 80\n", 'min = "80"\n', 1),
    ("min = 80\n", "min = true\n", 1),
    ("[[spec]]", "[[spek]]", -1),
    ('name = "sndr"\n', 'name = "sndr\n', 1),
], ids=["no sndr row", "string least value", "boolean least value", "no rows", "garbled TOML"])
def test_limits_with_a_garbled_file_fail(tmp_path, old, new, count):
    text = LIMITS.read_text()
    assert old in text
    with pytest.raises(BudgetError):
        build.limits(spec_copy(tmp_path, text.replace(old, new, count)))


@pytest.mark.parametrize("predicted", [80.0, 80.01])
def test_check_sndr_at_the_row_passes(predicted):
    assert build.check_sndr(predicted, 80.0) == predicted


@pytest.mark.parametrize("predicted", [79.99, math.nan])
def test_check_sndr_under_the_row_fails(predicted):
    with pytest.raises(BudgetError, match="sndr row"):
        build.check_sndr(predicted, 80.0)


def test_room_for_leaves_the_noise_past_quantization_and_allowance(allocation):
    allowance = allocation.budget["allowance_v2"]
    allowed = allocation.signal / 10 ** 9.0
    quantization = allowed - allowance
    assert build.room_for(allocation, 90.0, quantization * (1 - 1e-6)) == pytest.approx(quantization * 1e-6,
                                                                                         rel=1e-3)
    with pytest.raises(BudgetError) as raised:
        build.room_for(allocation, 90.0, quantization * (1 + 1e-6))
    message = str(raised.value)
    assert f"{quantization * (1 + 1e-6):.3g}" in message
    assert f"{allowance:.3g}" in message


# Lines of the current budget

FIRST = SimpleNamespace(current=12e-6, input_side=1.5e-6, second_side=4e-6)
SECOND = SimpleNamespace(current=3e-6)


def test_lines(allocation):
    found = build.lines(allocation, FIRST, SECOND, 4e-12, 1e-12)
    # Both halves, 2 x 256 kHz x 5 pF x 0.6 V
    assert found["reference_charge"] == pytest.approx(1.536e-6, rel=1e-12)
    assert found["bias_and_replicas"] == pytest.approx(1e-6 + 1.5e-6 + 0.25 * 4e-6, rel=1e-12)
    assert (found["ota1"], found["ota2"]) == (12e-6, 3e-6)
    assert found["comparator"] == pytest.approx(0.3e-6) and found["clock_generator"] == pytest.approx(0.5e-6)
    assert found["leakage"] > 0


@pytest.mark.parametrize("leakage", [
    [{"device": "pfet_01v8_lvt", "l": 1.0}],
    [{"device": "pfet_01v8_lvt", "w": "50", "l": 1.0}],
    [{"device": "nokit_fet", "w": 50.0, "l": 1.0}],
    [],
    "pfet_01v8_lvt",
], ids=["no width", "string width", "unknown device", "empty", "not a list"])
def test_lines_with_a_garbled_leakage_record_fail(allocation, leakage):
    garbled = with_budget(allocation, lines={**allocation.budget["lines"], "leakage": leakage})
    with pytest.raises(BudgetError):
        build.lines(garbled, FIRST, SECOND, 4e-12, 1e-12)
