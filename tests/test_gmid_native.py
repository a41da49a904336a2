import copy
import csv
import json
import tomllib
from pathlib import Path

import pytest

from douse import spec as specification
from douse.gmid.native import (NATIVE, NativeError, Part, Place, conclude, leakiest, read, slacks, stack_points,
                               switch_point, worst, write)
from douse.gmid.table import TableError, load
from douse.spec import Spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "build" / "gmid"
MARGIN = 0.05


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "specs" / "dsm2.toml")


@pytest.fixture(scope="module")
def written(tables, spec, tmp_path_factory):
    paths = write(tables, spec, tmp_path_factory.mktemp("native"))
    with open(paths[0], newline="") as handle:
        found = list(csv.DictReader(handle))
    return paths, found, paths[1].read_text()


def pick(found, place, corner, temp, choice):
    matches = [row for row in found if (row["place"], row["corner"], float(row["temp"]), row["choice"])
               == (place, corner, temp, choice)]
    assert len(matches) == 1
    return {key: float(value) if key not in ("place", "corner", "choice", "device") and value else value
            for key, value in matches[0].items()}


def with_record(spec, edit):
    table = copy.deepcopy(spec.table)
    edit(table["native"])
    return Spec(spec.path, table)


# Built tables

def test_one_row_per_place_corner_temperature_and_choice(written, spec):
    paths, found, text = written
    assert [path.name for path in paths] == ["native.csv", "native.md"]
    record = read(spec)
    worked = [place.name for place in record.places if place.kind]
    assert len(found) == len(worked) * 5 * 3 * 2
    assert {row["device"] for row in found if row["choice"] == "native"} == {"nfet_03v3_nvt"}
    for place in record.places:
        assert place.about in text
        if place.reason:
            assert place.reason in text


def test_vcmi_window_against_the_plan(written):
    # The plan gives these to 10 mV, from single-device operating points at drain voltages and body ties it does
    # not state. Drain voltages between 0.1 V and 0.3 V move the edges by up to 13 mV, and the plan's upper edge
    # at ss fits an input device with its body at its source, 26 mV from ours with the body at VDD. We allow
    # 40 mV, which a lost pair of margins (100 mV), a doubled window or swapped edges still exceed.
    cold = pick(written[1], "driver", "ss", -40.0, "lvt")
    hot = pick(written[1], "driver", "fs", 125.0, "lvt")
    assert cold["vdd"] == 1.14 and hot["vdd"] == 1.2
    assert cold["vcmi_low"] == pytest.approx(0.15, abs=0.04)
    assert cold["vcmi_high"] == pytest.approx(0.46, abs=0.04)
    assert hot["vcmi_low"] == pytest.approx(0.66, abs=0.04)
    assert cold["window_slack"] == pytest.approx(cold["vcmi_high"] - cold["vcmi_low"], abs=2e-6)


def test_native_driver_lowers_the_output(written):
    for corner, temp in (("ss", -40.0), ("fs", 125.0)):
        lvt = pick(written[1], "driver", corner, temp, "lvt")
        native = pick(written[1], "driver", corner, temp, "native")
        assert native["output"] < lvt["output"] - 0.2
        assert native["vcmi_low"] < lvt["vcmi_low"]
        assert native["stack_slack"] < lvt["stack_slack"]
        assert native["headroom"] == min(native["window_slack"], native["stack_slack"])


def test_native_off_current_against_the_plan(written):
    # Every bias of this case is a grid point, so the table gives the kit model's own figure; the plan gives
    # two digits.
    assert pick(written[1], "sampling", "tt", 27.0, "native")["off_current"] == pytest.approx(72e-9, rel=0.02)
    assert pick(written[1], "sampling", "ff", 125.0, "native")["off_current"] == pytest.approx(3.7e-6, rel=0.02)
    assert pick(written[1], "sampling", "ff", 125.0, "lvt")["off_current"] < 1e-9


def test_conclusions_follow_the_figures(written):
    text = written[2]
    sections = {part.split("\n", 1)[0]: part for part in text.split("\n## ")[1:]}
    driver = sections["M5, the second-stage driver, whose gate-source voltage sets the first-stage output"]
    sampling = sections["NMOS of a sampling transmission gate"]
    assert "does not buy headroom" in driver
    assert "leaks too much to be a switch" in sampling
    assert "does not buy headroom" in sections["M3, the NMOS load cascode"]


# Slacks from given operating points

def points(driver, cascode_vgs=0.4):
    return {"tail": {"vgs": 0.5, "vdsat": 0.05}, "input": {"vgs": 0.5, "vdsat": 0.05},
            "cascode": {"vgs": cascode_vgs, "vdsat": 0.05}, "load": {"vgs": 0.6, "vdsat": 0.1},
            "load_cascode": {"vgs": 0.4, "vdsat": 0.05}, "driver": {"vgs": driver, "vdsat": 0.05}}


def test_stack_exactly_on_its_margin_is_zero():
    found = slacks(points(0.25), 1.2, MARGIN)
    assert found["stack_slack"] == 0
    assert str(found["stack_slack"]) == "0.0"
    assert found["headroom"] == 0


def test_stack_just_past_its_margin_is_negative():
    found = slacks(points(0.249), 1.2, MARGIN)
    assert found["stack_slack"] == pytest.approx(-0.001, abs=1e-9)
    assert found["headroom"] == found["stack_slack"]


def test_stack_is_the_smaller_slack():
    found = slacks(points(0.3), 1.2, MARGIN)
    assert found["stack_slack"] == pytest.approx(0.05)
    assert found["window_slack"] == pytest.approx(0.6)
    assert (found["headroom"], found["binding"]) == (found["stack_slack"], "NMOS stack")


def test_window_is_the_smaller_slack():
    found = slacks(points(0.75), 1.14, MARGIN)
    assert found["stack_slack"] == pytest.approx(0.5)
    assert found["vcmi_low"] == pytest.approx(0.45)
    assert found["vcmi_high"] == pytest.approx(0.54)
    assert (found["headroom"], found["binding"]) == (found["window_slack"], "window")


def test_cascode_gate_bounds_the_window():
    found = slacks(points(0.1, cascode_vgs=0.6), 1.2, MARGIN)
    assert found["vcmi_low"] == pytest.approx(0.2)


def test_load_cascode_gate_stays_above_ground():
    deep = points(0.5)
    deep["load_cascode"]["vgs"] = -0.3
    assert slacks(deep, 1.2, MARGIN)["stack_slack"] == pytest.approx(0.5 - 0.1 - 0.3)


# Switch figures from a stand-in table

class Flat:
    def at(self, device, corner, temp, w, l, vgs, vds, vsb):
        return {"id": 1e-9, "vth": 0.2 + 0.1 * vsb}


def test_switch_point_scales_with_fingers_and_sees_its_body():
    gate = Place("sampling", "gate", "switch", node=0.6, off=(-0.3, 0.6, 0.3), capacitor=1e-12, droop_limit=1e-5)
    found = switch_point(Flat(), Part(NATIVE, 2.0, 0.5, 4), "tt", 27.0, 1.2, gate, 2e-6)
    assert found["overdrive"] == pytest.approx(1.2 - 0.6 - 0.26)
    assert found["off_current"] == pytest.approx(4e-9)
    assert found["droop"] == pytest.approx(8e-3)


class Seesaw:
    def bias(self, device, corner, temp, w, l, current, vds, vsb=0.0):
        return {"vgs": 0.5, "vdsat": 0.3 - vds}


def test_drain_voltage_that_never_settles_fails(spec):
    with pytest.raises(NativeError, match="finds no drain voltage of its vdsat plus the margin in 6 passes"):
        stack_points(Seesaw(), read(spec).stack, "tt", 27.0, MARGIN, 0.6)


# Conclusions from given rows

def row(headroom, corner="tt", temp=27.0, droop=0.0):
    return {"headroom": headroom, "corner": corner, "temp": temp, "droop": droop, "off_current": droop * 1e-6}


STACK = Place("driver", "M5", "stack", role="driver")
SWITCH = Place("sampling", "gate", "switch", capacitor=1e-12, droop_limit=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_headroom(order):
    found = [row(0.2, "ss"), row(0.1, "fs")][::order]
    assert worst(found)["corner"] == "fs"


@pytest.mark.parametrize("order", [1, -1])
def test_leakiest_is_the_largest_droop(order):
    found = [row(0.2, "tt", droop=1e-6), row(0.2, "ff", droop=2e-6)][::order]
    assert leakiest(found)["corner"] == "ff"


def test_native_just_below_zero_buys_nothing():
    assert "does not buy" in conclude(STACK, [row(-0.2)], [row(-1e-6)], MARGIN)
    assert "buys headroom here" in conclude(STACK, [row(-0.2)], [row(0.0)], MARGIN)


def test_gain_must_reach_the_margin():
    assert "buys headroom here" in conclude(STACK, [row(0.1)], [row(0.15)], MARGIN)
    assert "does not buy" in conclude(STACK, [row(0.1)], [row(0.149)], MARGIN)


def test_switch_droop_limit():
    assert "buys headroom here" in conclude(SWITCH, [row(-0.1)], [row(0.5, droop=1e-5)], MARGIN)
    assert "leaks too much" in conclude(SWITCH, [row(-0.1)], [row(0.5, droop=1.01e-5)], MARGIN)


# Records and tables that must fail

def drop(key):
    return lambda record: record.pop(key)


def place(name, key, value):
    return lambda record: record["places"][name].__setitem__(key, value)


def stack(role, key, value):
    return lambda record: record["stack"][role].__setitem__(key, value)


@pytest.mark.parametrize("edit, words", [
    (drop("margin"), "margin must be a number"),
    (lambda record: record.__setitem__("vdd", {"tt": 1.2}), "unknown keys vdd"),
    (lambda record: record["stack"].pop("load"), "stack has no load"),
    (stack("input", "device", "nfet_01v8_lvt"), "stack input must be a PMOS"),
    (stack("tail", "nf", "10"), "nf must be a whole number"),
    (stack("load", "current_ua", 0), "current_ua must be above 0"),
    (stack("load", "w", -1.0), "stack load w is -1, below 0"),
    (stack("load", "l", "4"), "stack load l must be a number"),
    (stack("cascode", "body", "well"), "body must be one of rail, source"),
    (lambda record: record["stack"]["driver"].pop("current_ua"), "stack driver has no current_ua"),
    (place("driver", "kind", "mirror"), "kind must be one of stack, switch"),
    (place("driver", "role", "input"), "role must be an NMOS of the stack"),
    (place("driver", "native", {"w": 1.0, "l": 0.35, "nf": 1}), "under the 0.5 um of nfet_03v3_nvt"),
    (place("driver", "native", {"w": 1.0, "l": 0.9, "nf": 1, "device": "nfet_01v8_lvt"}), "unknown keys device"),
    (place("sampling", "off", {"vgs": -0.3, "vds": 0.6}), "off must give exactly vgs, vds and vsb"),
    (place("sampling", "capacitor_pf", 0.0), "capacitor_pf and droop_limit_uv must be above 0"),
    (place("load", "kind", "stack"), "takes about and reason only"),
    (lambda record: record["places"]["sampling"].pop("node"), "sampling has no node"),
    (lambda record: record.__setitem__("places", {}), "names no place"),
])
def test_malformed_record_fails(spec, tmp_path, edit, words):
    with pytest.raises(NativeError, match=words):
        write(None, with_record(spec, edit), tmp_path)
    assert not list(tmp_path.iterdir())


def test_missing_record_fails(spec, tmp_path):
    table = {key: value for key, value in spec.table.items() if key != "native"}
    with pytest.raises(NativeError, match=r"no \[native\] record"):
        write(None, Spec(spec.path, table), tmp_path)


def test_place_outside_the_tables_fails(tables, spec, tmp_path):
    record = tomllib.loads((CASES / "native_wide_driver.toml").read_text())["native"]
    with pytest.raises(NativeError, match=r"place driver with the native device at \w+, 125 C: .*lies outside"):
        write(tables, Spec(spec.path, {**spec.table, "native": record}), tmp_path)
    assert not list(tmp_path.iterdir())


def test_untabulated_width_fails(tables, spec, tmp_path):
    edited = with_record(spec, place("driver", "native", {"w": 3.0, "l": 0.9, "nf": 1}))
    with pytest.raises(NativeError, match="place driver .* finger width 3 um is not tabulated"):
        write(tables, edited, tmp_path)


def test_absent_tables_fail(tmp_path):
    with pytest.raises(TableError, match="no gm/ID tables"):
        load(tmp_path)


def test_tables_without_a_corner_fail(tables, spec, tmp_path):
    manifest = json.loads((TABLES / "manifest.json").read_text())
    manifest["corners"] = {"tt": manifest["corners"]["tt"]}
    folder = tmp_path / "gmid"
    folder.mkdir()
    (folder / "manifest.json").write_text(json.dumps(manifest))
    (folder / "tt.pkl").symlink_to(TABLES / "tt.pkl")
    with pytest.raises(NativeError, match="no table for corner 'ss'"):
        write(load(folder), spec, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_tables_missing_a_file_fail(tables, tmp_path):
    folder = tmp_path / "gmid"
    folder.mkdir()
    (folder / "manifest.json").write_text((TABLES / "manifest.json").read_text())
    (folder / "tt.pkl").symlink_to(TABLES / "tt.pkl")
    with pytest.raises(TableError, match="ss.pkl is missing from the tables"):
        load(folder)


def test_stack_places_give_the_off_current_of_each_choice(written, tables):
    # Hand reference from the lookup itself: the planned M5, five 2/0.5 um fingers, gate at source, 1.2 V across.
    lvt = pick(written[1], "driver", "fs", 125.0, "lvt")
    finger = tables.at("nfet_01v8_lvt", "fs", 125, 2.0, 0.5, 0.0, 1.2, 0.0)["id"]
    assert lvt["off_current"] == pytest.approx(5 * finger, rel=1e-6)
    for place in ("driver", "load_cascode"):
        native = pick(written[1], place, "fs", 125.0, "native")
        assert native["off_current"] > 100 * pick(written[1], place, "fs", 125.0, "lvt")["off_current"]
    assert "| lvt off current | native off current |" in written[2]
