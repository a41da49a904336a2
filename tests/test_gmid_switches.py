import json
import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from douse import spec as specification
from douse.circuits.netlist import Mos, cards
from douse.gmid.switches import (NMOS, PMOS, Gate, Peak, SwitchError, curve, gates, largest, leakage, peak, resistance,
                                 supply, worst_leakage, worst_peak, worst_resistance, write)
from douse.gmid.sweep import COLUMNS
from douse.gmid.table import MANIFEST, TableError, digest, load
from douse.spec import SpecError
from douse.spice.run import run

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"
CASE = ROOT / "tests" / "cases" / "switches.toml"
PNG = b"\x89PNG\r\n\x1a\n"

# With its NMOS and PMOS sizes exchanged the minimum gate reads about half the resistance at this point (148 against
# 290 kOhm from the tables), and a factor of two is off by 50 % or 100 %, so 10 % catches both.
RESISTANCE_TOLERANCE = 0.10
# Three fingers written as the netlist writer writes them read within 1e-5 of the single finger that is tabulated
# (as one instance of 12 um with nf = 3 they read 2.7 % less). 10 % still catches another corner (fs leaks 1.7 times
# as much), a 2 um finger (25 % more per um) and a figure taken per um of the whole width.
LEAKAGE_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "specs" / "dsm2.toml")


def named(spec, name):
    return next(one for one in gates(spec) if one.name == name)


def card(name, device, d, g, s, b, w, l, nf):
    return "\n".join(cards(Mos(name, device, d, g, s, b, w, l, nf)))


# Synthetic tables

VGS = [round(-0.3 + 0.025 * index, 9) for index in range(64)]
GRID = {"lengths": {NMOS: [0.35, 1.0], PMOS: [0.35, 1.0]}, "widths": [2.0, 4.0], "vgs": VGS,
        "vds": [0.0, 0.6, 1.14, 1.2, 1.26], "vsb": [0.0, 0.6, 1.26], "temps": [-40.0, 125.0],
        "supplies": {"tt": 1.2, "ss": 1.14, "ff": 1.26, "sf": 1.2, "fs": 1.2}}


def toy(scale):
    """Square-law channels with a soft weak-inversion edge, every current and conductance times scale."""
    frames = []
    vgs = np.array(VGS)
    for device, lengths in GRID["lengths"].items():
        for length in lengths:
            for width in GRID["widths"]:
                for temp in GRID["temps"]:
                    for vds in GRID["vds"]:
                        for vsb in GRID["vsb"]:
                            soft = np.logaddexp(0, (vgs - 0.4 - 0.1 * vsb) / 0.07) ** 2
                            frame = pd.DataFrame({"vgs": vgs, "gds": scale * 1e-5 * width / length * soft + 1e-12,
                                                  "id": scale * 1e-7 * width / length * soft * (1 + vds) + 1e-15})
                            frame["device"], frame["w"], frame["l"] = device, width, length
                            frame["temp"], frame["vds"], frame["vsb"] = temp, vds, vsb
                            for name in ("gm", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat"):
                                frame[name] = 1e-6
                            for name in ("sid_white", "sid_flicker_10", "sid_flicker_1k"):
                                frame[name] = np.nan
                            frames.append(frame)
    return pd.concat(frames, ignore_index=True)[list(COLUMNS)]


def toy_leakage(scale, vds, w, l):
    return (scale * 1e-7 * w / l * np.logaddexp(0, -0.4 / 0.07) ** 2 * (1 + vds) + 1e-15) / w


def synthetic(folder, scales):
    folder.mkdir(parents=True, exist_ok=True)
    manifest = {"grid": GRID, "corners": {}}
    for corner, scale in scales.items():
        path = folder / f"{corner}.pkl"
        frame = toy(scale)
        frame.to_pickle(path)
        manifest["corners"][corner] = {"file": path.name, "rows": len(frame), "sha256": digest(path)}
    (folder / MANIFEST).write_text(json.dumps(manifest))
    return load(folder)


# Second simulation

def test_table_resistance_is_the_fingers_conductance(tables, spec):
    one = named(spec, "input")
    n = tables.at(NMOS, "ss", -40.0, one.n.w, one.n.l, 1.14 - 0.55, 0.0, 0.55)["gds"]
    p = tables.at(PMOS, "ss", -40.0, one.p.w, one.p.l, 0.55, 0.0, 1.14 - 0.55)["gds"]
    assert resistance(tables, one, "ss", -40.0, 0.55) == pytest.approx(1 / (one.n.nf * n + one.p.nf * p), rel=1e-9)


@pytest.mark.spice
def test_minimum_gate_against_ngspice(tables, spec, tmp_path):
    # The first design review quotes about 292 kOhm at this point, the plan's hand reference.
    one = named(spec, "minimum")
    vdd, vsig = 1.14, 0.55
    deck = "\n".join([
        "transmission gate with one side 1 mV above the other",
        f"vsup vdd 0 {vdd:g}", f"va a 0 {vsig:g}", f"vb b 0 {vsig + 1e-3:g}",
        card("n", NMOS, "a", "vdd", "b", "0", one.n.w, one.n.l, one.n.nf),
        card("p", PMOS, "a", "0", "b", "vdd", one.p.w, one.p.l, one.p.nf),
        ".control", "op", "let r_ohm = 1m / -i(vb)", "print r_ohm", ".endc"])
    measured = run(deck, tmp_path, corner="ss", temp=-40, vdd=vdd, want=["r_ohm"])["r_ohm"]

    table = resistance(tables, one, "ss", -40.0, vsig)
    swapped = Gate("swapped", replace(one.n, w=one.p.w), replace(one.p, w=one.n.w))
    assert abs(table / measured - 1) < RESISTANCE_TOLERANCE, (table, measured)
    assert abs(resistance(tables, swapped, "ss", -40.0, vsig) / measured - 1) > RESISTANCE_TOLERANCE


@pytest.mark.spice
def test_pmos_leakage_against_ngspice(tables, tmp_path):
    # The plan's 4.2 uA for a 10/0.35 um device at ff is 0.42 uA/um. The kit's models are binned on finger width and
    # the leakage per um rises as the finger narrows (0.48, 0.60 and 0.71 uA/um for 4, 2 and 1 um in the tables),
    # so three fingers of 4 um leak more per um than one of 10 um.
    w, l, nf, vdd = 4.0, 0.35, 3, 1.26
    deck = "\n".join([
        "off PMOS with its gate and body at its source",
        f"vsup vdd 0 {vdd:g}", "vd d 0 0",
        card("p", PMOS, "d", "vdd", "vdd", "vdd", w, l, nf),
        ".control", "op", "let id_a = i(vd)", "print id_a", ".endc"])
    measured = run(deck, tmp_path, corner="ff", temp=125, vdd=vdd, want=["id_a"])["id_a"]

    table = leakage(tables, PMOS, "ff", w, l) * w * nf
    assert abs(table / measured - 1) < LEAKAGE_TOLERANCE, (table, measured)


def test_peak_lies_between_the_samples(tables, spec):
    one = named(spec, "minimum")
    vsig, r = curve(tables, one, "ss", -40.0)
    top = peak(tables, one, "ss", -40.0, vsig, r)
    assert top.r > r.max()
    assert top.r == pytest.approx(resistance(tables, one, "ss", -40.0, top.vsig), rel=1e-12, abs=0)
    for step in (-5e-4, 5e-4):
        assert top.r > resistance(tables, one, "ss", -40.0, top.vsig + step)


# Worst picks

@pytest.mark.parametrize("scales, most_resistive, leakiest", [
    ({"tt": 1.0, "ss": 4.0}, "tt", "ss"),
    ({"tt": 4.0, "ss": 1.0}, "ss", "tt"),
])
def test_worst_corner_in_both_orders(tmp_path, scales, most_resistive, leakiest, edited):
    tables = synthetic(tmp_path / "tables", scales)
    one = gates(edited(CASE))[0]

    worst = worst_resistance(tables, one)
    assert worst.corner == most_resistive
    other = "ss" if most_resistive == "tt" else "tt"
    assert worst.r > 2 * resistance(tables, one, other, worst.temp, worst.vsig)

    corner, current = worst_leakage(tables, PMOS, 4.0, 0.35, nf=3)
    assert corner == leakiest
    assert current == pytest.approx(12.0 * leakage(tables, PMOS, leakiest, 4.0, 0.35), rel=1e-9, abs=0)
    assert current > 2 * 12.0 * leakage(tables, PMOS, "ss" if leakiest == "tt" else "tt", 4.0, 0.35)


def test_leakage_is_read_at_the_corner_supply(tmp_path):
    tables = synthetic(tmp_path / "tables", {"tt": 1.0, "ss": 1.0})
    for corner in ("tt", "ss"):
        assert leakage(tables, PMOS, corner, 2.0, 1.0) == pytest.approx(toy_leakage(1.0, supply(tables, corner), 2.0, 1.0),
                                                                        rel=1e-6, abs=0)


@pytest.mark.parametrize("values, expected", [((1.0, 2.0), "b"), ((2.0, 1.0), "a")])
def test_largest_in_both_orders(values, expected):
    assert largest(zip("ab", values), "leakage") == (expected, max(values))


def test_worst_peak_in_both_orders():
    low, high = Peak("tt", 27.0, 0.6, 1e4), Peak("ss", -40.0, 0.57, 3e5)
    assert worst_peak([low, high]) is high
    assert worst_peak([high, low]) is high


@pytest.mark.parametrize("value", [math.nan, math.inf, "1e-6", None])
def test_largest_refuses_a_value_that_is_no_finite_number(value):
    with pytest.raises(SwitchError, match="not a finite number"):
        largest([("tt", 1.0), ("ss", value)], "leakage")


def test_largest_of_nothing_fails():
    with pytest.raises(SwitchError, match="no leakage"):
        largest([], "leakage")


# Limits

@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_signal_at_either_rail_passes(tables, spec, corner):
    one = named(spec, "minimum")
    for vsig in (0.0, supply(tables, corner)):
        assert 0 < resistance(tables, one, corner, -40.0, vsig) < 1e4


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_signal_just_outside_the_rails_fails(tables, spec, corner):
    one = named(spec, "minimum")
    for vsig in (-1e-9, supply(tables, corner) + 1e-9):
        with pytest.raises(SwitchError, match=f"outside 0 to {supply(tables, corner):g} V"):
            resistance(tables, one, corner, -40.0, vsig)


def test_signal_that_is_no_number_fails(tables, spec):
    with pytest.raises(SwitchError, match="outside"):
        resistance(tables, named(spec, "minimum"), "ss", -40.0, math.nan)


def test_unknown_corner_fails(tables, spec):
    with pytest.raises(SwitchError, match="unknown corner 'xx'"):
        resistance(tables, named(spec, "minimum"), "xx", -40.0, 0.55)
    with pytest.raises(SwitchError, match="unknown corner 'xx'"):
        leakage(tables, PMOS, "xx", 4.0, 0.35)


def test_unknown_device_fails(tables):
    with pytest.raises(SwitchError, match="unknown device 'nokit_fet'"):
        leakage(tables, "nokit_fet", "ff", 4.0, 0.35)
    with pytest.raises(SwitchError, match="unknown device 'nokit_fet'"):
        worst_leakage(tables, "nokit_fet", 4.0, 0.35)


def test_untabulated_size_fails(tables):
    with pytest.raises(TableError, match="finger width 3 um is not tabulated"):
        leakage(tables, PMOS, "ff", 3.0, 0.35)
    with pytest.raises(TableError, match="L of pfet_01v8_lvt 5 lies outside the table"):
        worst_leakage(tables, PMOS, 4.0, 5.0)


def test_single_finger_passes(edited):
    assert gates(edited(CASE))[0].n.nf == 1


# Missing or garbled input

@pytest.mark.parametrize("old, new, words", [
    ("p = {w = 4.0, l = 0.35, nf = 1}\n", "", r"\[switches.minimum\] has no p side"),
    ("n = {w = 2.0,", "n = {w = 0.0,", r"\[switches.minimum\] n w must be a length above 0 um, not 0.0"),
    ("p = {w = 4.0, l = 0.35,", "p = {w = 4.0, l = -0.35,", r"p l must be a length above 0 um"),
    ("n = {w = 2.0,", "n = {w = \"2\",", r"n w must be a length above 0 um, not '2'"),
    ("p = {w = 4.0, l = 0.35, nf = 1}", "p = {w = 4.0, l = 0.35, nf = 1.5}", r"p nf must be a whole number of at least 1, not 1.5"),
    ("p = {w = 4.0, l = 0.35, nf = 1}", "p = {w = 4.0, l = 0.35, nf = 0}", r"p nf must be a whole number of at least 1, not 0"),
    ("p = {w = 4.0, l = 0.35, nf = 1}", "p = {w = 4.0, l = 0.35}", r"p has no nf"),
    ("p = {w = 4.0, l = 0.35, nf = 1}", "p = {W = 4.0, l = 0.35, nf = 1}", r"p has unknown keys W"),
    ("p = {w = 4.0, l = 0.35, nf = 1}", "p = 4.0", r"p must be a table of w, l and nf"),
    ("about = \"smallest gate\"", "kind = \"tgate\"", r"\[switches.minimum\] has unknown keys kind"),
])
def test_garbled_record_fails(tables, tmp_path, old, new, words, edited):
    spec = edited(CASE, old, new)
    with pytest.raises(SwitchError, match=words):
        write(tables, spec, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_missing_switches_section_fails(tmp_path):
    text = CASE.read_text()
    path = tmp_path / "case.toml"
    path.write_text(text[:text.index("[switches.minimum]")])
    with pytest.raises(SpecError, match=r"no \[switches\] section"):
        gates(specification.load(path))


def damaged(tmp_path, resign):
    folder = tmp_path / "gmid"
    shutil.copytree(TABLES, folder)
    path = folder / "ss.pkl"
    content = path.read_bytes()
    path.write_bytes(content[:len(content) // 2])
    if resign:
        manifest = json.loads((folder / MANIFEST).read_text())
        manifest["corners"]["ss"]["sha256"] = digest(path)
        (folder / MANIFEST).write_text(json.dumps(manifest))
    return load(folder)


@pytest.mark.parametrize("resign, words", [(False, "truncated or altered"), (True, "cannot be read")])
def test_truncated_table_fails(spec, tmp_path, resign, words):
    cut = damaged(tmp_path, resign)
    with pytest.raises(TableError, match=words):
        resistance(cut, named(spec, "minimum"), "ss", -40.0, 0.55)
    with pytest.raises(TableError, match=words):
        worst_leakage(cut, PMOS, 4.0, 0.35)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(TableError, match="make gmid"):
        load(tmp_path / "gmid")


# Files

def test_files_of_the_synthetic_tables(tmp_path, edited):
    tables = synthetic(tmp_path / "tables", {"tt": 1.0, "ss": 0.5})
    spec = edited(CASE)
    paths = write(tables, spec, tmp_path / "out")
    assert [path.name for path in paths] == ["switches.csv", "switch_curves.csv", "switches.png", "leakage.csv"]

    peaks = pd.read_csv(paths[0])
    assert len(peaks) == 4 and set(peaks["corner"]) == {"tt", "ss"}
    curves = pd.read_csv(paths[1])
    for (corner, temp), points in curves.groupby(["corner", "temp_c"]):
        assert points["vsig_v"].iloc[0] == 0 and points["vsig_v"].iloc[-1] == pytest.approx(supply(tables, corner))
        assert np.diff(points["vsig_v"]).max() <= 0.005 + 1e-9
        top = peaks[(peaks["corner"] == corner) & (peaks["temp_c"] == temp)].iloc[0]
        assert top["r_max_ohm"] >= points["r_ohm"].max() * (1 - 1e-5)

    assert paths[2].read_bytes()[:8] == PNG
    leaks = pd.read_csv(paths[3])
    assert len(leaks) == 2 * 2 * 2 * 2
    assert set(leaks["vds_v"]) == {1.2, 1.14}
    assert np.allclose(leaks["id_a"], leaks["id_per_um_a"] * leaks["w_um"])


def test_supply_outside_the_specification_fails(tmp_path, edited):
    tables = synthetic(tmp_path / "tables", {"tt": 1.0, "ss": 0.5})
    spec = edited(CASE, "vdd_min = 1.14", "vdd_min = 1.15")
    with pytest.raises(SwitchError, match="supply of ss, 1.14 V, lies outside"):
        write(tables, spec, tmp_path / "out")
    assert not (tmp_path / "out").exists()
