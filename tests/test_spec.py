from pathlib import Path

import pytest

from douse import spec
from douse.kit import KitError, open_kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_worked_example_loads():
    loaded = spec.load(ROOT / "specs" / "dsm2.toml")
    assert loaded.name == "dsm2"
    assert loaded.cell("cmp") == "dsm2_cmp"
    assert loaded.section("modulator")["osr"] == 128


def test_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="no specification"):
        spec.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("case, words", [
    ("garbled.toml", "not valid TOML"),
    ("nokit.toml", "unknown kit 'nokit'"),
    ("no_modulator.toml", r"no \[modulator\] section"),
    ("osr_text.toml", "osr must be int"),
    ("vdd_outside.toml", "outside 1.14 to 1.26"),
    ("unknown_corner.toml", "unknown corners"),
])
def test_bad_specification_fails(case, words):
    with pytest.raises(spec.SpecError, match=words):
        spec.load(CASES / case)


def test_supply_at_range_end_passes():
    assert spec.load(CASES / "vdd_at_max.toml").section("supply")["vdd"] == 1.26


def test_unknown_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        open_kit("nokit")


def test_kit_without_models_fails(tmp_path):
    with pytest.raises(KitError, match="not installed"):
        open_kit("sky130", tmp_path)


def test_unknown_corner_fails():
    with pytest.raises(KitError, match="unknown corner"):
        open_kit().model_lines("xx")


def test_own_length_floor_lies_above_the_kit_minimum():
    from douse.kit import DEVICES, least_length

    assert DEVICES["nfet_01v8_lvt"]["min_l"] == 0.15
    assert least_length("nfet_01v8_lvt") == 0.35
    assert least_length("nfet_03v3_nvt") == 0.5


def test_length_floor_of_an_unknown_device_fails():
    from douse.kit import least_length

    with pytest.raises(KitError, match="unknown device"):
        least_length("nokit_nfet")


def test_worked_example_gives_a_supply_for_every_corner():
    loaded = spec.load(ROOT / "specs" / "dsm2.toml")
    assert loaded.corner_vdd == {"tt": 1.2, "ss": 1.14, "ff": 1.26, "sf": 1.2, "fs": 1.2}


@pytest.mark.parametrize("supplies, words", [
    ("{tt = 1.2, ss = 1.14}", "must give the supply of each corner"),
    ("{tt = 1.2, ss = 1.14, ff = 1.26, sf = 1.2, fs = 1.2, xx = 1.2}", "must give the supply of each corner"),
    ("{tt = 1.2, ss = 1.13, ff = 1.26, sf = 1.2, fs = 1.2}", "corner_vdd.ss = 1.13 lies outside"),
    ("{tt = 1.2, ss = 1.14, ff = 1.27, sf = 1.2, fs = 1.2}", "corner_vdd.ff = 1.27 lies outside"),
    ("{tt = 1.2, ss = 1.14, ff = 1.26, sf = \"1.2\", fs = 1.2}", "corner_vdd.sf"),
])
def test_bad_corner_supply_fails(tmp_path, supplies, words):
    text = (ROOT / "specs" / "dsm2.toml").read_text()
    old = "corner_vdd = {tt = 1.2, ss = 1.14, ff = 1.26, sf = 1.2, fs = 1.2}"
    assert old in text
    path = tmp_path / "dsm2.toml"
    path.write_text(text.replace(old, f"corner_vdd = {supplies}"))
    with pytest.raises(spec.SpecError, match=words):
        spec.load(path)


def test_corner_supply_at_the_range_ends_passes(tmp_path):
    text = (ROOT / "specs" / "dsm2.toml").read_text()
    path = tmp_path / "dsm2.toml"
    path.write_text(text.replace("sf = 1.2, fs = 1.2}", "sf = 1.14, fs = 1.26}"))
    assert spec.load(path).corner_vdd["fs"] == 1.26


def test_missing_corner_supply_fails_where_it_is_read():
    with pytest.raises(spec.SpecError, match="no corner_vdd"):
        spec.load(CASES / "vdd_at_max.toml").corner_vdd
