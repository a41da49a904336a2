import math
import tomllib
from pathlib import Path

import pytest

from douse import spec as specification
from douse.circuits.netlist import Mos, cards
from douse.gmid.grid import grid
from douse.kit import DEVICES, model_name
from douse.spice.run import run

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "gmid_accuracy.toml").read_text())
RUNS = [(corner, temp) for corner in CASES["corners"] for temp in CASES["temps"]]
ROUND_TRIPS = [(case, index) for case in CASES["lookup"] for index in range(len(case["gm_id"]))]
SIZE = ("device", "w", "nf", "l", "vgs", "vds", "vsb")
TABULATED = specification.load(ROOT / "specs" / "dsm2.toml").section("gmid")["lengths"]
UNDER_UM = 0.01
LENGTHS = [(device, l) for device, lengths in TABULATED.items()
           for l in sorted({*lengths, *(round(length - UNDER_UM, 6) for length in lengths[1:])})]

# The tables hold single fingers, and the direct runs build each device from single fingers as the netlist writer
# and extraction do, so only interpolation is left: the worst case measured 2.5 mV (gm of a native device in strong
# inversion, 0.3 %), and every id and gm lay within 2 %. A factor of 2 is at least 15 mV even at 44 /V, the highest
# gm/ID of these devices.
LIMIT_MV = 4.0


def offset_mv(predicted, direct, gm_id):
    """The gate-voltage step in mV that would move the direct value as far as the prediction misses it."""
    if not all(math.isfinite(value) and value > 0 for value in (predicted, direct, gm_id)):
        return math.inf
    return 1000 * abs(math.log(predicted / direct)) / gm_id


def probe(name, device):
    return f"@m.x{name}.m{model_name(device)}"


def deck(transistors, form="written"):
    """One operating point of every transistor, each with its own bias sources and its source at ground.

    form "written" puts each device as the netlist writer's cards. "fingers" puts nf transistors of W = w and
    nf = 1, written here, as extraction gives them. "instance" puts one instance of W = nf w with nf fingers, as
    the writer did before it wrote fingers.
    """
    lines = ["gm/ID accuracy: direct operating points"]
    probes = {}
    for name, (device, w, nf, l, vgs, vds, vsb) in transistors.items():
        # PMOS biases are mirrored as in the sweep: gate and drain below the source, body above it.
        sign = 1 if DEVICES[device]["polarity"] == "n" else -1
        lines += [f"vg_{name} g_{name} 0 dc {sign * vgs:.9g}",
                  f"vd_{name} d_{name} 0 dc {sign * vds:.9g}",
                  f"vb_{name} b_{name} 0 dc {-sign * vsb:.9g}"]
        terminals = f"d_{name} g_{name} 0 b_{name} {model_name(device)}"
        if form == "written":
            one = Mos(name, device, f"d_{name}", f"g_{name}", "0", f"b_{name}", w, l, nf)
            lines += cards(one)
            parts = one.names()
        elif form == "fingers":
            parts = [f"{name}_f{finger}" for finger in range(nf)]
            lines += [f"x{part} {terminals} L={l:g} W={w:g} nf=1" for part in parts]
        elif form == "instance":
            parts = [name]
            lines.append(f"x{name} {terminals} L={l:g} W={w * nf:g} nf={nf}")
        else:
            raise ValueError(f"unknown form {form!r}")
        probes[name] = [probe(part, device) for part in parts]
    printed = [f"{each}[{quantity}]" for group in probes.values() for each in group for quantity in ("id", "gm")]
    lines += [".control", "op"]
    lines += ["print " + " ".join(printed[start:start + 8]) for start in range(0, len(printed), 8)]
    lines += [".endc"]
    return "\n".join(lines) + "\n", probes


def length_name(device, l):
    return f"{device}_{l:g}".replace(".", "p")


def operating_points(tables, corner, temp, folder):
    """Direct op of every sizing, length case and gm/ID round trip at one corner and temperature, in one deck."""
    transistors = {case["name"]: tuple(case[key] for key in SIZE) for case in CASES["sizing"]}
    for device, l in LENGTHS:
        case = CASES["lengths"][device]
        transistors[length_name(device, l)] = (device, case["w"], 1, l, case["vgs"], case["vds"], 0.0)
    lookups = {}
    for case in CASES["lookup"]:
        for index, gm_id in enumerate(case["gm_id"]):
            name = f"{case['name']}_{index}"
            lookups[name] = tables.lookup(case["device"], corner, temp, gm_id, case["l"], case["vds"], case["vsb"],
                                          w=case["w"], noise=False)
            transistors[name] = tuple(lookups[name]["vgs"] if key == "vgs" else case[key] for key in SIZE)

    return simulate(transistors, folder, corner, temp), lookups


def simulate(transistors, folder, corner, temp, form="written"):
    text, probes = deck(transistors, form)
    figures = run(text, folder, corner=corner, temp=temp, want=[f"{each}[id]" for group in probes.values() for each in group])
    return {name: {quantity: sum(figures[f"{each}[{quantity}]".lower()] for each in group) for quantity in ("id", "gm")}
            for name, group in probes.items()}


@pytest.fixture(scope="module")
def direct(tables, tmp_path_factory):
    done = {}

    def simulate(corner, temp):
        if (corner, temp) not in done:
            folder = tmp_path_factory.mktemp(f"op_{corner}_{temp}")
            done[corner, temp] = operating_points(tables, corner, temp, folder)
        return done[corner, temp]

    return simulate


# the inputs

def test_cases_cover_every_device():
    sweep = grid(specification.load(ROOT / "specs" / "dsm2.toml"))
    for device in DEVICES:
        sizings = [case for case in CASES["sizing"] if case["device"] == device]
        assert len(sizings) >= 4, device
        assert any(case["l"] in sweep.lengths[device] for case in sizings), device
        assert any(case["l"] not in sweep.lengths[device] for case in sizings), device
        assert {case["w"] for case in sizings} <= set(sweep.widths), device
        assert any(case["nf"] > 1 for case in sizings), device
        if DEVICES[device]["polarity"] == "n":
            assert any(case["vsb"] > 0 for case in sizings), device
        assert sum(len(case["gm_id"]) for case in CASES["lookup"] if case["device"] == device) == 2, device
        assert CASES["lengths"][device]["w"] in sweep.widths, device
    assert len(CASES["corners"]) == 2 and len(CASES["temps"]) == 2


def test_length_cases_reach_every_tabulated_length_and_under_each():
    for device, lengths in TABULATED.items():
        cases = [l for name, l in LENGTHS if name == device]
        assert set(lengths) <= set(cases), device
        assert len(cases) == 2 * len(lengths) - 1, device
        assert min(cases) == lengths[0] and max(cases) == lengths[-1], device


# the measure of a miss

@pytest.mark.parametrize("ratio", [2.0, 0.5])
def test_a_factor_of_two_fails_at_the_highest_gm_id(ratio):
    assert offset_mv(ratio * 1e-6, 1e-6, 44.0) > LIMIT_MV


@pytest.mark.parametrize("ratio", [1.005, 1 / 1.005])
def test_a_small_miss_in_strong_inversion_passes(ratio):
    assert offset_mv(ratio * 1e-4, 1e-4, 2.0) < LIMIT_MV


@pytest.mark.parametrize("sign", [1, -1])
def test_limit_holds_on_both_sides(sign):
    gm_id = 20.0
    inside = 1e-6 * math.exp(sign * gm_id * (LIMIT_MV - 0.1) / 1000)
    outside = 1e-6 * math.exp(sign * gm_id * (LIMIT_MV + 0.1) / 1000)
    assert offset_mv(inside, 1e-6, gm_id) <= LIMIT_MV
    assert offset_mv(outside, 1e-6, gm_id) > LIMIT_MV


@pytest.mark.parametrize("predicted, direct, gm_id", [(0.0, 1e-6, 20.0), (-1e-6, 1e-6, 20.0), (1e-6, -1e-6, 20.0),
                                                      (math.nan, 1e-6, 20.0), (1e-6, 1e-6, math.nan),
                                                      (1e-6, 1e-6, 0.0)])
def test_a_value_that_is_not_positive_never_passes(predicted, direct, gm_id):
    assert offset_mv(predicted, direct, gm_id) == math.inf


def test_deck_mirrors_the_pmos_and_takes_the_written_cards():
    sizes = {"a": ("nfet_01v8_lvt", 2, 4, 0.6, 0.5, 0.4, 0.2), "b": ("pfet_01v8_lvt", 1, 3, 1.0, 0.6, 0.3, 0.1)}
    text, probes = deck(sizes)
    lines = text.split("\n")
    assert "vg_a g_a 0 dc 0.5" in lines and "vd_a d_a 0 dc 0.4" in lines and "vb_a b_a 0 dc -0.2" in lines
    assert "vg_b g_b 0 dc -0.6" in lines and "vd_b d_b 0 dc -0.3" in lines and "vb_b b_b 0 dc 0.1" in lines
    written = cards(Mos("a", "nfet_01v8_lvt", "d_a", "g_a", "0", "b_a", 2, 0.6, 4))
    assert len(written) == 4 and all(line in lines for line in written)
    assert probes["b"] == [f"@m.xb_{finger}.msky130_fd_pr__pfet_01v8_lvt" for finger in range(3)]

    text, probes = deck(sizes, "fingers")
    for finger in range(4):
        assert f"xa_f{finger} d_a g_a 0 b_a sky130_fd_pr__nfet_01v8_lvt L=0.6 W=2 nf=1" in text.split("\n")
    assert probes["b"] == [f"@m.xb_f{finger}.msky130_fd_pr__pfet_01v8_lvt" for finger in range(3)]

    text, probes = deck(sizes, "instance")
    assert "xa d_a g_a 0 b_a sky130_fd_pr__nfet_01v8_lvt L=0.6 W=8 nf=4" in text.split("\n")
    assert probes == {"a": ["@m.xa.msky130_fd_pr__nfet_01v8_lvt"], "b": ["@m.xb.msky130_fd_pr__pfet_01v8_lvt"]}
    with pytest.raises(ValueError, match="unknown form"):
        deck(sizes, "merged")


# tables against the direct operating point

@pytest.mark.spice
@pytest.mark.parametrize("corner, temp", RUNS)
@pytest.mark.parametrize("case", CASES["sizing"], ids=lambda case: case["name"])
def test_tables_predict_the_device(tables, direct, corner, temp, case):
    predicted = tables.at(case["device"], corner, temp, case["w"], case["l"], case["vgs"], case["vds"], case["vsb"])
    found = direct(corner, temp)[0][case["name"]]
    gm_id = found["gm"] / found["id"]
    misses = {quantity: offset_mv(predicted[quantity] * case["nf"], found[quantity], gm_id)
              for quantity in ("id", "gm")}
    assert max(misses.values()) <= LIMIT_MV, (
        f"{case['name']} ({case['device']}, {case['nf']} x {case['w']:g}/{case['l']:g} um) at {corner}, {temp} C: "
        f"the tables give id {predicted['id'] * case['nf']:.4g} A and gm {predicted['gm'] * case['nf']:.4g} S, "
        f"{misses['id']:.1f} and {misses['gm']:.1f} mV off the direct operating point "
        f"({found['id']:.4g} A, {found['gm']:.4g} S; limit {LIMIT_MV:g} mV)")


@pytest.mark.spice
@pytest.mark.parametrize("corner, temp", RUNS)
@pytest.mark.parametrize("device, l", LENGTHS, ids=lambda value: f"{value:g}" if isinstance(value, float) else value)
def test_tables_hold_every_length(tables, direct, corner, temp, device, l):
    case = CASES["lengths"][device]
    predicted = tables.at(device, corner, temp, case["w"], l, case["vgs"], case["vds"])
    found = direct(corner, temp)[0][length_name(device, l)]
    gm_id = found["gm"] / found["id"]
    misses = {quantity: offset_mv(predicted[quantity], found[quantity], gm_id) for quantity in ("id", "gm")}
    assert max(misses.values()) <= LIMIT_MV, (
        f"{device} {case['w']:g}/{l:g} um at vgs {case['vgs']:g} V, vds {case['vds']:g} V, {corner}, {temp} C: the "
        f"tables give id {predicted['id']:.4g} A and gm {predicted['gm']:.4g} S, {misses['id']:.1f} and "
        f"{misses['gm']:.1f} mV off the direct operating point ({found['id']:.4g} A, {found['gm']:.4g} S; "
        f"limit {LIMIT_MV:g} mV)")


@pytest.mark.spice
@pytest.mark.parametrize("corner, temp", RUNS)
@pytest.mark.parametrize("case, index", ROUND_TRIPS,
                         ids=lambda value: value["name"] if isinstance(value, dict) else None)
def test_gm_id_lookup_round_trip(direct, corner, temp, case, index):
    points, lookups = direct(corner, temp)
    name = f"{case['name']}_{index}"
    found, looked = points[name], lookups[name]
    asked = case["gm_id"][index]
    gm_id = found["gm"] / found["id"]
    current = looked["id_w"] * case["w"] * case["nf"]
    misses = {"gm/ID": offset_mv(asked, gm_id, gm_id), "id": offset_mv(current, found["id"], gm_id)}
    assert max(misses.values()) <= LIMIT_MV, (
        f"{name} ({case['device']}, {case['nf']} x {case['w']:g}/{case['l']:g} um) at {corner}, {temp} C: "
        f"the lookup of gm/ID {asked:g} /V gave vgs {looked['vgs']:.4f} V and id {current:.4g} A, where the direct "
        f"operating point has gm/ID {gm_id:.3f} /V and id {found['id']:.4g} A, {misses['gm/ID']:.1f} and "
        f"{misses['id']:.1f} mV off the direct operating point (limit {LIMIT_MV:g} mV)")


# The writer's cards against nf fingers written here, as extraction gives them. Both must be the same device in
# ngspice, model bin and threshold shift included.
@pytest.mark.spice
@pytest.mark.parametrize("corner", ["ss", "sf"])
def test_written_cards_match_the_fingers(tmp_path, corner):
    transistors = {case["name"]: tuple(case[key] for key in SIZE) for case in CASES["sizing"] if case["nf"] > 1}
    fingers = simulate(transistors, tmp_path / "fingers", corner, 27, "fingers")
    written = simulate(transistors, tmp_path / "written", corner, 27, "written")
    misses = {name: offset_mv(written[name]["id"], fingers[name]["id"], fingers[name]["gm"] / fingers[name]["id"])
              for name in transistors}
    assert max(misses.values()) <= LIMIT_MV, {name: round(miss, 1) for name, miss in misses.items()}


# One instance of W = nf w is another device: ngspice picks the model bin of a multi-finger instance by its whole W,
# unless wnflag is set, and the kit's threshold shift reads the whole W as well. Over these sizings at 27 C it missed
# the fingers by up to 6.6 mV at ss and 8.2 mV at sf, which is why the writer puts each finger on its own.
@pytest.mark.spice
@pytest.mark.parametrize("corner", ["ss", "sf"])
def test_one_instance_of_the_whole_width_is_another_device(tmp_path, corner):
    transistors = {case["name"]: tuple(case[key] for key in SIZE) for case in CASES["sizing"] if case["nf"] > 1}
    fingers = simulate(transistors, tmp_path / "fingers", corner, 27, "fingers")
    instances = simulate(transistors, tmp_path / "instances", corner, 27, "instance")
    misses = {name: offset_mv(instances[name]["id"], fingers[name]["id"], fingers[name]["gm"] / fingers[name]["id"])
              for name in transistors}
    assert max(misses.values()) > LIMIT_MV, {name: round(miss, 1) for name, miss in misses.items()}
