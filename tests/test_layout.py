import copy
import json
from pathlib import Path

import klayout.db as kdb
import pytest

from douse import spec as specification
from douse.circuits.comparator import comparator
from douse.circuits.netlist import NetlistError
from douse.kit import KitError
from douse.layout import comparator as cmp_layout
from douse.layout import primitives as prim
from douse.layout import route
from douse.layout.primitives import Canvas, LayoutError

ROOT = Path(__file__).resolve().parents[1]
N = "nfet_01v8_lvt"


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "specs" / "dsm2.toml")


def gates(canvas):
    return (canvas.region("poly") & canvas.region("diff")).merged()


# transistor limits

def test_length_just_under_minimum_is_refused():
    prim.mos(N, 1.0, 0.35, 1, "d", "g", "s")
    with pytest.raises(LayoutError, match="L = 0.349"):
        prim.mos(N, 1.0, 0.349, 1, "d", "g", "s")


def test_width_just_under_minimum_is_refused():
    prim.mos(N, 0.42, 0.5, 1, "d", "g", "s")
    with pytest.raises(LayoutError, match="W = 0.415"):
        prim.mos(N, 0.415, 0.5, 1, "d", "g", "s")


def test_column_one_grid_step_under_its_rule_is_refused():
    prim.finger_row(N, 1.0, 0.5, ["s", "d", "s"], ["g", "g"], column=0.28)
    with pytest.raises(LayoutError, match="column of 275 nm"):
        prim.finger_row(N, 1.0, 0.5, ["s", "d", "s"], ["g", "g"], column=0.275)


@pytest.mark.parametrize("w, l, nf", [("wide", 0.5, 1), (None, 0.5, 1), (1.0, 0.5001, 1), (1.0, 0.5, 0), (1.0, 0.5, 2.0)])
def test_garbled_transistor_is_refused(w, l, nf):
    with pytest.raises(LayoutError):
        prim.mos(N, w, l, nf, "d", "g", "s")


def test_columns_must_match_gates():
    with pytest.raises(LayoutError, match="need 3 diffusion columns"):
        prim.finger_row(N, 1.0, 0.5, ["s", "d"], ["g", "g"])
    with pytest.raises(LayoutError, match="net name"):
        prim.mos(N, 1.0, 0.5, 1, "", "g", "s")


def test_unknown_kit_and_device_are_refused():
    with pytest.raises(KitError, match="nokit"):
        prim.mos(N, 1.0, 0.5, 1, "d", "g", "s", kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        Canvas("top", kit="nokit")
    with pytest.raises(KitError, match="nfet_03v3_nvt"):
        prim.mos("nfet_03v3_nvt", 1.0, 0.5, 1, "d", "g", "s")
    with pytest.raises(KitError, match="nfet_bogus"):
        prim.mos("nfet_bogus", 1.0, 0.5, 1, "d", "g", "s")


@pytest.mark.parametrize("device, w, l, nf", [(N, 1.0, 0.5, 3), ("pfet_01v8_lvt", 0.42, 0.35, 1), (N, 0.455, 1.0, 2)])
def test_drawn_gate_area_is_w_times_l(device, w, l, nf):
    canvas = Canvas("top")
    prim.mos(device, w, l, nf, "d", "g", "s").draw(canvas, 0, 0)
    found = gates(canvas)
    assert found.count() == nf
    assert found.area() == round(w * 1000) * round(l * 1000) * nf


def test_narrow_pmos_well_is_padded_to_minimum_width():
    canvas = Canvas("top")
    prim.mos("pfet_01v8_lvt", 0.42, 0.35, 1, "d", "g", "s").draw(canvas, 0, 0)
    well = canvas.region("nwell").bbox()
    assert min(well.width(), well.height()) >= 840


# taps, rings, vias and labels

def test_tap_limits():
    prim.tap("p", "VSS", width=0.41)
    with pytest.raises(LayoutError, match="405 nm wide"):
        prim.tap("p", "VSS", width=0.405)
    with pytest.raises(LayoutError, match="245 nm high"):
        prim.tap("n", "VDD", height=0.245)
    with pytest.raises(LayoutError):
        prim.tap("x", "VDD")


def test_ring_limits():
    inner = (0, 0, 5000, 3000)
    prim.guard_ring("p", "VSS", inner, clearance=0.27)
    with pytest.raises(LayoutError, match="265 nm"):
        prim.guard_ring("p", "VSS", inner, clearance=0.265)
    with pytest.raises(LayoutError, match="405 nm wide"):
        prim.guard_ring("p", "VSS", inner, width=0.405)
    with pytest.raises(LayoutError, match="empty"):
        prim.guard_ring("p", "VSS", (0, 0, 0, 3000))
    with pytest.raises(LayoutError):
        prim.guard_ring("p", "VSS", "somewhere")


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_guard_ring_is_one_closed_ring(polarity):
    canvas = Canvas("top")
    prim.guard_ring(polarity, "VSS", (0, 0, 5000, 3000)).draw(canvas)
    for layer in ("tap", "li", "met1"):
        region = canvas.region(layer)
        assert region.count() == 1, layer
        polygon = next(iter(region.each()))
        assert polygon.holes() == 1, layer
    assert canvas.region("licon").count() > 20
    assert canvas.region("mcon").count() > 20


def test_via_stack_and_label():
    canvas = Canvas("top")
    prim.via_stack(canvas, 0, 0, "li", "met3")
    for layer in ("mcon", "via", "via2"):
        assert canvas.region(layer).count() == 1
    with pytest.raises(LayoutError, match="goes nowhere"):
        prim.via_stack(canvas, 0, 0, "met2", "met1")
    with pytest.raises(LayoutError):
        prim.via_stack(canvas, 0, 0, "poly", "met1")
    prim.label(canvas, "met1", "VSS", 0, 0)
    with pytest.raises(LayoutError, match="lies on no met1"):
        prim.label(canvas, "met1", "VSS", 5000, 5000)


def test_common_centroid_order():
    columns, gate_nets, owners = prim.common_centroid(4, "tail", ("x1", "x2"), ("INP", "INN"))
    assert owners == ["dummy"] + list("AABBBBAA") + ["dummy"]
    assert gate_nets == ["tail"] + ["INP"] * 2 + ["INN"] * 4 + ["INP"] * 2 + ["tail"]
    assert columns == ["tail", "tail", "x1", "tail", "x2", "tail", "x2", "tail", "x1", "tail", "tail"]
    with pytest.raises(LayoutError, match="multiple of 4"):
        prim.common_centroid(6, "tail", ("x1", "x2"), ("INP", "INN"))


# comparator

def test_comparator_has_one_gate_per_finger(spec):
    plan = cmp_layout.build(spec)
    fingers = sum(one.nf for one in comparator(spec).devices)
    assert gates(plan.canvas).count() == fingers


def test_comparator_records_matched_row(spec, tmp_path):
    cmp_layout.write(spec, tmp_path)
    record = json.loads((tmp_path / "dsm2_cmp.placement.json").read_text())["matched"][0]
    assert record["devices"] == ["MIN1", "MIN2"]
    assert [gate["owner"] for gate in record["dummies"]] == ["dummy", "dummy"]
    outer, inner = record["ring"]["outer"], record["ring"]["inner"]
    row = record["row"]
    assert outer[0] < inner[0] < row[0] and row[2] < inner[2] < outer[2]
    layout = kdb.Layout()
    layout.read(str(tmp_path / "dsm2_cmp.gds"))
    assert layout.top_cell().name == "dsm2_cmp"


def test_comparator_refuses_unmatchable_pair(spec):
    table = copy.deepcopy(spec.table)
    table["comparator"]["input"]["nf"] = 6
    with pytest.raises((LayoutError, NetlistError), match="multiple of 4"):
        cmp_layout.build(specification.Spec(spec.path, table))


def test_comparator_refuses_missing_sizing(spec):
    table = copy.deepcopy(spec.table)
    del table["comparator"]["latch_p"]
    with pytest.raises(NetlistError, match="latch_p"):
        cmp_layout.build(specification.Spec(spec.path, table))


# comparator wiring

def test_comparator_wiring_is_mirrored(spec):
    plan = cmp_layout.build(spec)
    mirror = plan.mirror
    clear = route.BRIDGE + route.TRACK_END

    def outside(pieces, flip=False):
        found = set()
        for index, x0, x1 in pieces:
            if flip:
                x0, x1 = -x1, -x0
            for start, stop in ((x0, min(x1, -clear)), (max(x0, clear), x1)):
                if start < stop:
                    found.add((index, start, stop))
        return found

    for found in plan.channels():
        for net, pieces in found.pieces.items():
            partner = mirror.get(net, net)
            assert outside(pieces) == outside(found.pieces[partner], flip=True), (found.name, net)
    lines = plan.lines()
    for net, xs in lines.items():
        assert sorted(-x for x in xs) == sorted(lines[mirror.get(net, net)]), net
        assert all(abs(x) >= route.CENTRE_CLEAR for x in xs), net
