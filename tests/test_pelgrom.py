import math
import os
import random
import re
from pathlib import Path

import pytest

from douse.circuits import mismatch
from douse.kit import KitError
from douse.spice.run import SpiceError

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
GLOBALS = KIT / "continuous" / "models_global.spice"
FETS = KIT / "continuous" / "models_fet.spice"
DEVICES = list(mismatch.DEFAULT_SIZES)
DRAW = "*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"


def standard(count, seed):
    """count values with mean 0 and sample spread exactly 1."""
    draw = random.Random(seed)
    values = [draw.gauss(0, 1) for _ in range(count)]
    mean, scale = sum(values) / count, mismatch.spread(values)
    return [(value - mean) / scale for value in values]


def fake_run(coefficient, calls=None):
    """A stand-in for ngspice that prints gate voltages spread by coefficient / sqrt(W L) at each size."""
    def run(deck, folder, corner, temp, seed, timeout):
        assert (corner, temp) == ("tt", 27)
        if calls is not None:
            calls.append(seed)
        sizes = re.findall(r"^Xg(\d+)_0 .* L=(\S+) W=(\S+) nf=1 ", deck, re.M)
        count = len(re.findall(r"^Xg0_\d+ ", deck, re.M))
        figures = {}
        for size, l, w in sizes:
            sigma = coefficient / math.sqrt(float(w) * float(l))
            for index, value in enumerate(standard(count, seed * 100 + int(size))):
                figures[f"v(g{size}_{index})"] = 0.5 + sigma * value
        return figures
    return run


# fit

def test_fit_recovers_the_coefficient():
    sizes = [(1.0, 1.0), (4.0, 1.0), (0.42, 0.35)]
    assert mismatch.fit(sizes, [5e-3 / math.sqrt(w * l) for w, l in sizes]) == pytest.approx(5e-3)


@pytest.mark.parametrize("device", DEVICES)
def test_fit_recovers_the_coefficient_at_the_default_sizes(device):
    sizes = mismatch.DEFAULT_SIZES[device]
    assert mismatch.fit(sizes, [9e-3 / math.sqrt(w * l) for w, l in sizes]) == pytest.approx(9e-3)

    # Spreads 10 % high and low in turn, so that the fit lands between them
    sigmas = [9e-3 * (1.1 if index % 2 else 0.9) / math.sqrt(w * l) for index, (w, l) in enumerate(sizes)]
    assert 9e-3 * 0.9 < mismatch.fit(sizes, sigmas) < 9e-3 * 1.1


def test_fit_of_width_scaled_spreads_weights_each_size_by_its_relative_error():
    sizes = mismatch.DEFAULT_SIZES["nfet_03v3_nvt"]
    scales = [1.37 * (0.26 / w + 0.974) for w, _ in sizes]
    sigmas = [6e-3 * scale / math.sqrt(w * l) for scale, (w, l) in zip(scales, sizes)]
    expected = 6e-3 * sum(1 / scale for scale in scales) / sum(1 / scale ** 2 for scale in scales)
    assert mismatch.fit(sizes, sigmas) == pytest.approx(expected)


def test_fit_refuses_a_zero_spread():
    with pytest.raises(ValueError, match="above zero"):
        mismatch.fit([(1.0, 1.0), (2.0, 1.0)], [5e-3, 0.0])


def test_fit_refuses_unpaired_spreads():
    with pytest.raises(ValueError, match="one spread"):
        mismatch.fit([(1.0, 1.0), (2.0, 1.0)], [5e-3])


def test_spread_needs_three_values():
    assert mismatch.spread([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(ValueError, match="three"):
        mismatch.spread([1.0, 2.0])


def test_neighbour_correlation_sign():
    assert mismatch.neighbour_correlation([[1.0, 2.0, 3.0, 4.0, 5.0]]) > 0
    assert mismatch.neighbour_correlation([[1.0, -1.0, 1.0, -1.0, 1.0]]) < 0


# decks

def test_mismatch_deck_names_every_device():
    text = mismatch.deck(sizes=((1.0, 1.0), (2.0, 0.5)), count=3)
    assert text.count("sky130_fd_pr__nfet_01v8_lvt") == 6
    assert "L=0.5 W=2 nf=1" in text
    assert "v(g1_2)" in text


def test_nmos_deck_feeds_a_plain_diode():
    text = mismatch.deck(((1.0, 0.5),), 3, "nfet_01v8_lvt")
    assert "ig0_1 0 g0_1 0.4u\nXg0_1 g0_1 g0_1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 " in text


def test_pmos_deck_draws_current_out_of_the_node():
    text = mismatch.deck(((2.0, 1.0),), 3, "pfet_01v8_lvt")
    assert "ig0_2 g0_2 0 0.4u\nXg0_2 g0_2 g0_2 0 0 sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 " in text
    assert "nfet" not in text


def test_native_deck_holds_the_gate_below_the_drain():
    text = mismatch.deck(((1.0, 0.5),), 3, "nfet_03v3_nvt")
    assert ("ig0_0 0 dg0_0 0.4u\nvg0_0 dg0_0 g0_0 1\n"
            "Xg0_0 dg0_0 g0_0 0 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ") in text


# refusals ahead of ngspice

@pytest.fixture
def no_spice(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("ngspice was run")
    monkeypatch.setattr(mismatch, "run", refuse)


def test_unknown_device_is_refused(no_spice, tmp_path):
    with pytest.raises(KitError, match="unknown device 'nokit_fet'"):
        mismatch.coefficient("nokit_fet", tmp_path / "run")
    with pytest.raises(KitError, match="nokit_fet"):
        mismatch.coefficient("nokit_fet", tmp_path / "run", sizes=((1.0, 1.0),))
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("device, size, word", [
    ("nfet_01v8_lvt", (1.0, 0.34), "L from 0.35 um"),
    ("nfet_01v8_lvt", (1.0, 20.2), "up to 20.2 um"),
    ("nfet_01v8_lvt", (0.41, 1.0), "W from 0.42 um"),
    ("nfet_01v8_lvt", (1010.0, 1.0), "up to 1010 um"),
    ("pfet_01v8_lvt", (1.0, 0.34), "L from 0.35 um"),
    ("pfet_01v8_lvt", (0.41, 1.0), "W from 0.42 um"),
    ("nfet_03v3_nvt", (1.0, 0.49), "L from 0.5 um"),
    ("nfet_03v3_nvt", (1.0, 0.908), "up to 0.908 um"),
    ("nfet_03v3_nvt", (0.41, 0.5), "W from 0.42 um"),
    ("nfet_03v3_nvt", (101.0, 0.5), "up to 101 um"),
])
def test_size_just_outside_the_model_is_refused(no_spice, tmp_path, device, size, word):
    with pytest.raises(ValueError, match=f"{device} is modelled for .*{word}"):
        mismatch.coefficient(device, tmp_path / "run", count=3, sizes=(size,))
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("device, sizes", [
    ("nfet_01v8_lvt", ((0.42, 0.35), (1009.0, 20.1))),
    ("pfet_01v8_lvt", ((0.42, 0.35), (1009.0, 20.1))),
    ("nfet_03v3_nvt", ((0.42, 0.5), (100.0, 0.907))),
])
def test_size_at_the_model_edges_is_taken(device, sizes):
    assert mismatch.deck(sizes, 3, device).count(mismatch.model_name(device)) == 6


@pytest.mark.parametrize("sizes, count, word", [
    ((), 3, "at least one size"),
    (((1.0,),), 3, "a W and an L"),
    (((1.0, 1.0),), 2, "three devices"),
    (((1.0, 1.0),), 3.0, "three devices"),
])
def test_garbled_request_is_refused(no_spice, tmp_path, sizes, count, word):
    with pytest.raises(ValueError, match=word):
        mismatch.coefficient("nfet_01v8_lvt", tmp_path / "run", count=count, sizes=sizes)


# results

@pytest.mark.parametrize("device", DEVICES)
def test_coefficient_reports_the_fit_of_its_run(monkeypatch, tmp_path, device):
    calls = []
    monkeypatch.setattr(mismatch, "run", fake_run(8e-3, calls))
    record = mismatch.coefficient(device, tmp_path, seed=5, count=20)
    sizes = mismatch.DEFAULT_SIZES[device]
    assert record == {"device": device, "single_mv_um": 8.0, "avt_mv_um": round(8 * math.sqrt(2), 3),
                      "samples": 20 * len(sizes), "count": 20, "sizes": [list(size) for size in sizes], "seed": 5}
    assert calls == [5]


@pytest.mark.parametrize("figure, value, word", [
    ("v(g1_2)", None, "printed no v\\(g1_2\\)"),
    ("v(g0_0)", math.nan, "printed no v\\(g0_0\\)"),
])
def test_missing_gate_voltage_is_refused(monkeypatch, tmp_path, figure, value, word):
    stand_in = fake_run(8e-3)

    def run(*args, **kwargs):
        figures = stand_in(*args, **kwargs)
        if value is None:
            del figures[figure]
        else:
            figures[figure] = value
        return figures
    monkeypatch.setattr(mismatch, "run", run)
    with pytest.raises(SpiceError, match=word):
        mismatch.coefficient("nfet_01v8_lvt", tmp_path, count=3, sizes=((1.0, 1.0), (2.0, 1.0)))


def test_command_prints_the_fit_of_the_chosen_device(monkeypatch, tmp_path, capsys):
    calls = []
    monkeypatch.setattr(mismatch, "run", fake_run(9e-3, calls))
    assert mismatch.main(["--device", "pfet_01v8_lvt", "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "pfet_01v8_lvt, tt, 27 C, 200 devices of each size, seed 11"
    assert "single device    A = 9.000 mV um" in lines
    assert "same seed repeats: True, next seed differs: True" in lines
    assert calls == [11, 11, 12]


def test_command_refuses_an_unknown_device(capsys):
    with pytest.raises(SystemExit):
        mismatch.main(["--device", "nokit_fet"])
    assert "nokit_fet" in capsys.readouterr().err


# against the kit

def kit_parameter(name):
    match = re.search(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__{name}\s*=\s*(\S+)", GLOBALS.read_text(), re.M)
    assert match, f"{GLOBALS} has no threshold mismatch parameter for {name}"
    return float(match[1])


def mismatch_factor():
    match = re.search(r"(?ms)^\.lib tt_mm\s*$(.*?)^\.endl", (KIT / "sky130.lib.spice").read_text())
    assert match, "the kit library has no tt_mm section"
    factor = re.search(r"^\.param mismatch_factor\s*=\s*(\S+)", match[1], re.M)
    assert factor, "the tt_mm section sets no mismatch_factor"
    return float(factor[1])


def subcircuit(device):
    match = re.search(rf"(?ms)^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.model", FETS.read_text())
    assert match, f"{FETS} has no subcircuit for {device}"
    return match[0]


def kit_coefficient(device, sizes):
    """The coefficient that the fit must return from the kit's own threshold draw, in mV um."""
    text = subcircuit(device)
    if device == "nfet_03v3_nvt":
        # swx_vth carries the draw of nfet_01v8_nat, and delvto = c + 1.37 swx_vth (0.026 * 10 / W + 0.974) + d / W
        assert "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat" + DRAW in text
        found = re.search(r"delvto = \{[-+\d.]+\+([\d.]+)\*swx_vth\*\(([\d.]+)\*([\d.]+)/w\+([\d.]+)\)", text)
        assert found, "the native device's delvto has changed its form"
        gain, slope, width, base = map(float, found.groups())
        scales = [gain * (slope * width / w + base) for w, _ in sizes]
        single = kit_parameter("nfet_01v8_nat")
    else:
        assert f"sw_mm_vth0_sky130_fd_pr__{device}" + DRAW in text
        scales = [1.0 for _ in sizes]
        single = kit_parameter(device)
    # With sigma = k A / sqrt(W L) at each size, the fit (each size weighted by its relative error) returns
    # A sum(1/k) / sum(1/k^2).
    return single * mismatch_factor() * 1e3 * sum(1 / k for k in scales) / sum(1 / k ** 2 for k in scales)


def test_kit_coefficients_by_hand():
    assert kit_coefficient("nfet_01v8_lvt", mismatch.SIZES) == pytest.approx(5.456)
    assert kit_coefficient("pfet_01v8_lvt", mismatch.SIZES) == pytest.approx(10.89)
    # At W = 1 um alone the native device draws 1.37 * 1.234 * 6 mV um
    assert kit_coefficient("nfet_03v3_nvt", ((1.0, 0.5), (1.0, 0.9))) == pytest.approx(1.37 * 1.234 * 6.0)


# Gate voltage over the kit's draw, from runs at seeds 1 to 20 with 100 devices a size. The fit came out at 0.97,
# 0.85 and 0.99 of the kit's coefficient, with 4 % spread from seed to seed. The pfet's gate follows only 0.8 to 0.9
# of its threshold draw (from the gate voltage regressed on the instance's delvto), even with the drain held.
GATE_GAIN = {"nfet_01v8_lvt": 0.97, "pfet_01v8_lvt": 0.85, "nfet_03v3_nvt": 0.99}


# A band of 12 % is three seed-to-seed spreads, so a kit or simulator update that keeps the draw passes. A factor
# of 2 lands 50 % out. A hand calculation that dropped the native device's width scaling would expect 6 mV um
# instead of 9.2 and land over 50 % out. A run of nfet_01v8_lvt (5.3 mV um) in place of either other device lands
# over 40 % out, and the pfet in place of it lands over 70 % out. The pfet and the native device come
# out within 3 % of each other at the native sizes, so for that swap the test relies on the model names in the deck.
@pytest.mark.spice
@pytest.mark.parametrize("device", DEVICES)
def test_coefficient_matches_the_kit_draw(tmp_path, device):
    record = mismatch.coefficient(device, tmp_path, count=mismatch.SHORT_COUNT)
    expected = GATE_GAIN[device] * kit_coefficient(device, mismatch.DEFAULT_SIZES[device])

    assert record["samples"] == mismatch.SHORT_COUNT * len(mismatch.DEFAULT_SIZES[device])
    assert abs(record["single_mv_um"] / expected - 1) < 0.12, (record, expected)
    assert record["avt_mv_um"] == pytest.approx(record["single_mv_um"] * math.sqrt(2), abs=1e-3)
    assert set(re.findall(r"sky130_fd_pr__\w+", (tmp_path / "run.sp").read_text())) == {f"sky130_fd_pr__{device}"}


@pytest.mark.spice
def test_run_without_a_gate_voltage_is_refused(monkeypatch, tmp_path):
    full = mismatch.deck

    def deck(*args):
        return full(*args).replace(" v(g1_2)", "")
    monkeypatch.setattr(mismatch, "deck", deck)
    with pytest.raises(SpiceError, match="printed no v\\(g1_2\\)"):
        mismatch.coefficient("pfet_01v8_lvt", tmp_path, count=3, sizes=((1.0, 1.0), (2.0, 1.0)))
