import copy
import json
from collections import defaultdict
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from douse import spec as specification
from douse.circuits import clkgen as clkgen_circuit
from douse.circuits.clkgen import clkgen
from douse.circuits.comparator import comparator
from douse.circuits.netlist import END_STRIP_UM, INNER_STRIP_UM, NetlistError
from douse.kit import KitError
from douse.layout import clkgen as clk_layout
from douse.layout import comparator as cmp_layout
from douse.layout import primitives as prim
from douse.layout import route, rules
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


# clock generator

@pytest.fixture(scope="module")
def clock_plan(spec):
    return clk_layout.build(spec)


def changed_clock(spec, change):
    table = copy.deepcopy(spec.table)
    change(table)
    return specification.Spec(spec.path, table)


def gate_sizes(canvas):
    found = []
    for polygon in gates(canvas).each():
        box = polygon.bbox()
        assert polygon.area() == box.area()
        found.append((box.height(), box.width()))
    return sorted(found)


def test_clock_generator_draws_every_device_once(spec, clock_plan):
    devices = clkgen(spec).devices
    assert gates(clock_plan.canvas).count() == len(devices)
    assert gate_sizes(clock_plan.canvas) == sorted((round(one.w * 1000), round(one.l * 1000)) for one in devices)


@pytest.mark.parametrize("delayed, gap", [(2, 4), (4, 8)])
def test_clock_generator_follows_the_stage_counts(spec, delayed, gap):
    other = changed_clock(spec, lambda table: table["clkgen"].update(delayed_stages=delayed, gap_stages=gap))
    plan = clk_layout.build(other)
    assert gates(plan.canvas).count() == len(clkgen(other).devices)


def test_clock_generator_labels_every_port_on_metal(clock_plan):
    canvas = clock_plan.canvas
    labelled = {}
    for metal in prim.METALS:
        for text in kdb.Texts(canvas.cell.begin_shapes_rec(canvas.index(f"{metal}_label"))).each():
            labelled.setdefault(text.string, []).append((metal, text))
    assert sorted(labelled) == sorted(clkgen_circuit.PORTS)
    for port, found in labelled.items():
        for metal, text in found:
            probe = kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            assert not (canvas.region(metal) & probe).is_empty(), port


def test_clock_generator_has_no_met3(spec, tmp_path):
    layout = kdb.Layout()
    layout.read(str(clk_layout.write(spec, tmp_path)))
    top = layout.top_cell()
    assert top.name == "dsm2_clkgen"
    assert gates_in(layout, top).count() == len(clkgen(spec).devices)
    for name in ("via2", "met3", "met3_label", "met3_pin"):
        assert top.begin_shapes_rec(layout.layer(*rules.LAYERS[name])).at_end(), name


def gates_in(layout, top):
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS["poly"])))
    return (poly & kdb.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS["diff"])))).merged()


def test_every_clock_generator_diffusion_lies_near_a_tap_of_its_row(clock_plan):
    rows = [item for item in clock_plan.stack if isinstance(item, route.Row)]
    assert len(rows) == 6
    for row in rows:
        taps = [(x, x + one.length) for one, x in row.placed if isinstance(one, prim.Tap)]
        kind = {(one.polarity, one.net) for one, _ in row.placed if isinstance(one, prim.Tap)}
        assert kind == ({("n", "VDD")} if row.well == "n" else {("p", "VSS")}), row.name
        for one, x in row.placed:
            if isinstance(one, prim.FingerRow):
                assert one.polarity == ("p" if row.well == "n" else "n"), row.name
                assert reach(x, x + one.length, taps) <= clk_layout.TAP_REACH, (row.name, x)


def reach(start, end, taps):
    """How far the farthest point of [start, end] lies from the nearest tap."""
    points = {start, end}
    for (_, left), (right, _) in zip(taps, taps[1:]):
        middle = (left + right) / 2
        if start <= middle <= end:
            points.add(middle)
    return max(min(max(0, a - point, point - b) for a, b in taps) for point in points)


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("clkgen"), r"no \[clkgen\] sizing record"),
    (lambda table: table["clkgen"].pop("delay"), "delay must be a table"),
    (lambda table: table["clkgen"]["driver"].update(p_w="wide"), "driver p_w must be a length"),
    (lambda table: table["clkgen"]["nor"].update(n_w=-0.5), "nor n_w must be a length"),
    (lambda table: table["clkgen"].update(gap_stages=5), "gap_stages must be an even whole number"),
])
def test_clock_generator_refuses_a_garbled_or_missing_record(spec, change, message):
    with pytest.raises(NetlistError, match=message):
        clk_layout.build(changed_clock(spec, change))


# clock generator placement helpers

SPACE = rules.DIFF_SPACE


def test_farthest_diffusion_is_the_same_in_both_orders():
    # the middle falls in the longer element
    assert clk_layout.farthest([1000, 5000]) == clk_layout.farthest([5000, 1000]) == (6000 + 3 * SPACE) / 2
    # the middle falls between two elements
    assert clk_layout.farthest([1000, 1000]) == 1000 + SPACE


def test_element_just_past_the_tap_reach_is_refused():
    # a lone element lies half its length and one space from the taps at its ends
    longest = 2 * clk_layout.TAP_REACH - 2 * SPACE
    assert clk_layout.tap_cuts("r", [longest]) == []
    with pytest.raises(LayoutError, match="more than 10000 nm from a tap"):
        clk_layout.tap_cuts("r", [longest + rules.GRID])


def test_run_just_past_the_tap_reach_takes_a_tap_between():
    # a run of 2 * TAP_REACH whose middle falls in the second element
    longest = 2 * clk_layout.TAP_REACH - 1000 - 3 * SPACE
    assert clk_layout.tap_cuts("r", [1000, longest]) == []
    assert clk_layout.tap_cuts("r", [1000, longest + rules.GRID]) == [1]
    assert clk_layout.tap_cuts("r", [longest + rules.GRID, 1000]) == [1]
    with pytest.raises(LayoutError, match="no elements"):
        clk_layout.tap_cuts("r", [])


def test_tap_goes_where_the_farthest_diffusion_is_nearest_in_both_orders():
    # Taken from the long end, a greedy pass would tap before the last short element, 9.4 um from the farthest.
    lengths = [1000] * 6 + [12000]
    assert clk_layout.tap_cuts("r", lengths) == [6]
    assert clk_layout.tap_cuts("r", lengths[::-1]) == [1]


@pytest.mark.parametrize("swap", [False, True])
def test_rows_line_up_on_the_longer_element_of_each_unit(swap):
    short, long = prim.mos(N, 0.5, 0.35, 1, "y", "a", "VSS"), prim.mos("pfet_01v8_lvt", 1.5, 1.0, 1, "y", "a", "VDD")
    wide, narrow = prim.mos(N, 0.5, 2.0, 1, "z", "y", "VSS"), prim.mos("pfet_01v8_lvt", 0.42, 1.0, 1, "z", "y", "VDD")
    strips = [[short, wide], [long, narrow]]
    (first, second), taps = clk_layout.line_up("r", strips[::-1] if swap else strips)
    if swap:
        first, second = second, first
    assert first[0] + short.length / 2 == pytest.approx(second[0] + long.length / 2, abs=rules.GRID)
    assert first[1] + wide.length / 2 == pytest.approx(second[1] + narrow.length / 2, abs=rules.GRID)
    assert second[0] - taps[0] == prim.TAP_WIDTH + SPACE
    assert first[1] - (second[0] + long.length) == SPACE
    assert taps[-1] - (first[1] + wide.length) == SPACE
    assert abs(taps[0] + taps[-1] + prim.TAP_WIDTH) <= rules.GRID
    with pytest.raises(LayoutError, match="not one count"):
        clk_layout.line_up("r", [[short, wide], [long]])


def test_strip_of_two_shares_their_common_net():
    cell = clkgen(specification.load(ROOT / "specs" / "dsm2.toml"))
    nor_n = clk_layout.element([cell.device("MNA1NA"), cell.device("MNA1NB")], "sky130")
    assert nor_n.columns == ("VSS", "a1", "VSS") and nor_n.gates == ("clkb", "f2")
    nor_p = clk_layout.element([cell.device("MNA1PA"), cell.device("MNA1PB")], "sky130")
    assert nor_p.columns == ("VDD", "na1_s", "a1") and nor_p.gates == ("clkb", "f2")
    line = clk_layout.element([cell.device("MDL11N"), cell.device("MDL12N")], "sky130")
    assert line.columns == ("dl1_1", "VSS", "d1") and line.gates == ("a1", "dl1_1")
    with pytest.raises(LayoutError, match="differ in device or size"):
        clk_layout.element([cell.device("MDL11N"), cell.device("MPA1N")], "sky130")
    with pytest.raises(LayoutError, match="share no drain or source"):
        clk_layout.element([cell.device("MNA1PB"), cell.device("MNO1PB")], "sky130")


# junctions against the drawn strips

def drawn_strips(plan):
    """{net: [area um2, perimeter um]} of every source and drain strip that plan draws."""
    found = defaultdict(lambda: [0.0, 0.0])
    for row in plan.stack:
        for element, _ in getattr(row, "placed", []):
            if isinstance(element, prim.FingerRow):
                for index, net in enumerate(element.columns):
                    width = prim.END_COLUMN if index in (0, element.fingers) else element.column
                    found[net][0] += element.w * width * 1e-6
                    found[net][1] += 2 * (element.w + width) * 1e-3
    return found


def written_strips(cell):
    found = defaultdict(lambda: [0.0, 0.0])
    for one in cell.devices:
        for _, ad, as_, pd, ps in one.fingers():
            found[one.d][0] += ad
            found[one.d][1] += pd
            found[one.s][0] += as_
            found[one.s][1] += ps
    return found


# The clock generator draws pairs of inverters on one strip with their supply column shared, which its netlist
# does not know. A strip at its body's potential carries no junction charge or current, so the rails are left out.
@pytest.mark.parametrize("name", ["comparator", "clock generator"])
def test_written_junctions_are_the_drawn_strips(spec, name, clock_plan):
    cell, plan = (comparator(spec), cmp_layout.build(spec)) if name == "comparator" else (clkgen(spec), clock_plan)
    drawn, written = drawn_strips(plan), written_strips(cell)
    signals = sorted(set(drawn) - {"VDD", "VSS"})
    assert signals == sorted(set(written) - {"VDD", "VSS"})
    for net in signals:
        assert drawn[net] == pytest.approx(written[net], rel=1e-9), net
    if name == "comparator":
        for net in ("VDD", "VSS"):
            assert drawn[net] == pytest.approx(written[net], rel=1e-9), net


def test_a_missed_shared_strip_shows_on_its_net(spec, clock_plan):
    cell = clkgen(spec)
    one = cell.device("MNA1NA")
    cell.devices = [replace(one, shared=()) if other is one else other for other in cell.devices]
    drawn, written = drawn_strips(clock_plan), written_strips(cell)
    assert one.d == "a1"
    assert written["a1"][0] - drawn["a1"][0] == pytest.approx(one.w * (END_STRIP_UM - INNER_STRIP_UM / 2), rel=1e-9)


# pictures

def test_picture_of_a_cell(spec, tmp_path):
    from douse.layout import picture

    gds = cmp_layout.write(spec, tmp_path)
    png = picture.render(gds)
    assert png == tmp_path / "dsm2_cmp.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(LayoutError, match="no GDS"):
        picture.render(tmp_path / "missing.gds")


def test_picture_size_keeps_within_its_bounds():
    from douse.layout import picture

    assert picture.size(30.0, 15.0) == (1200, 600)
    assert picture.size(10.0, 5.0) == (800, 400)
    assert picture.size(200.0, 100.0) == (4000, 2000)
    with pytest.raises(LayoutError, match="nothing to draw"):
        picture.size(0.0, 0.0)
