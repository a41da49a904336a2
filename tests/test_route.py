import klayout.db as kdb
import pytest

from douse.layout import primitives as prim
from douse.layout import route, rules
from douse.layout.primitives import LayoutError, Terminal
from douse.layout.route import Channel, Floorplan

N, P = "nfet_01v8_lvt", "pfet_01v8_lvt"
END = route.TRACK_END
SPACE = rules.MET1_SPACE


def channel(terminals, plan=None, name="c", **options):
    plan = plan or Floorplan("top", "sky130")
    found = plan.add(Channel(name, **options))
    found.terminals = [Terminal(net, x, 0, "below") for net, x in terminals]
    found.assign()
    return found


def symmetric(terminals, plan=None, name="c"):
    plan = plan or Floorplan("top", "sky130", mirror={"a": "b"}, symmetric=True)
    return channel(terminals, plan, name)


def tracks_by_span(found):
    return {tuple(piece[1:]): piece[0] for pieces in found.pieces.values() for piece in pieces}


# track packing

def test_overlapping_nets_take_different_tracks():
    found = channel([("a", 0), ("a", 2000), ("b", 1000), ("b", 3000)])
    assert found.count == 2
    assert found.pieces["a"][0][0] != found.pieces["b"][0][0]


@pytest.mark.parametrize("gap, count", [(SPACE, 1), (SPACE - rules.GRID, 2)])
@pytest.mark.parametrize("reverse", [False, True])
def test_nets_at_met1_space_share_a_track(gap, count, reverse):
    start = 2000 + 2 * END + gap
    terminals = [("a", 0), ("a", 2000), ("b", start), ("b", start + 3000)]
    found = channel(terminals[::-1] if reverse else terminals)
    assert found.count == count
    assert found.pieces["b"][0][1] - found.pieces["a"][0][2] == gap


@pytest.mark.parametrize("names", ["abcd", "dcba", "cadb"])
@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_spans_pack_the_same_in_any_order(names, reverse):
    # Taking the widest span first would need three tracks here.
    runs = [(9500, 16500), (0, 6500), (7000, 10000), (3500, 9000)]
    terminals = [(net, x) for net, run in zip(names, runs) for x in run]
    found = channel(terminals[::-1] if reverse else terminals)
    assert found.count == 2
    expected = channel([(net, x) for net, run in zip("abcd", runs) for x in run])
    assert tracks_by_span(found) == tracks_by_span(expected)


def test_plain_span_follows_its_terminals():
    found = channel([("a", 1000), ("a", 3000), ("b", 6000)])
    assert found.pieces["a"] == [(0, 1000 - END, 3000 + END)]
    (_, x0, x1), = found.pieces["b"]
    assert x0 < 6000 < x1 and x1 - x0 >= route.SHORTEST_TRACK and x0 > 3000


def test_symmetric_span_of_an_unpaired_net_is_centred():
    plan = Floorplan("top", "sky130", symmetric=True)
    found = channel([("a", 1000), ("a", 3000)], plan)
    assert found.pieces["a"] == [(0, -3000 - END, 3000 + END)]


# channel limits

@pytest.mark.parametrize("limit", [2, route.tracks_within(2 * route.TRACK_PITCH)])
def test_channel_at_its_need_is_taken(limit):
    found = channel([("a", 0), ("a", 2000), ("b", 1000), ("b", 3000)], tracks=limit)
    assert found.count == 2 and found.height == 2 * route.TRACK_PITCH


@pytest.mark.parametrize("limit", [1, route.tracks_within(2 * route.TRACK_PITCH - rules.GRID)])
def test_channel_one_track_short_is_refused(limit):
    with pytest.raises(LayoutError, match="channel c needs 2 tracks but holds 1"):
        channel([("a", 0), ("a", 2000), ("b", 1000), ("b", 3000)], tracks=limit)


def test_row_channel_limit_is_kept():
    plan = Floorplan("top", "sky130")
    inverter = prim.mos(N, 1.0, 0.5, 2, "y", "a", "VSS")
    plan.device_row("n", [inverter], left=0, below_tracks=1)
    with pytest.raises(LayoutError, match="channel n_below needs 2 tracks but holds 1"):
        plan.route()


@pytest.mark.parametrize("limit", [-1, 1.5, True, "2"])
def test_garbled_channel_limit_is_refused(limit):
    with pytest.raises(LayoutError, match="whole number of tracks"):
        Channel("c", tracks=limit)


@pytest.mark.parametrize("height", [-5, 1000.0, None])
def test_garbled_channel_height_is_refused(height):
    with pytest.raises(LayoutError, match="whole number of nm"):
        route.tracks_within(height)


# unroutable nets

def stacked(*channels):
    plan = Floorplan("top", "sky130")
    for found, terminals in channels:
        plan.add(found).terminals = [Terminal(net, x, 0, "below") for net, x in terminals]
    return plan


def test_terminal_outside_its_channel_is_refused():
    plan = stacked((Channel("inner", allowed=(0, 2000)), [("a", 500), ("a", 2005)]))
    with pytest.raises(LayoutError, match=r"net a: terminal at x = 2005 nm lies outside 0 nm to 2000 nm.*channel inner"):
        plan.route()


def test_net_whose_channels_share_no_x_is_refused():
    plan = stacked((Channel("low", allowed=(0, 2000)), [("a", 500)]),
                   (Channel("high", allowed=(3000, 5000)), [("a", 4000)]))
    with pytest.raises(LayoutError, match=r"net a has no x that all of its channels allow \(low 0 nm to 2000 nm, high"):
        plan.route()


def test_net_with_no_free_met2_column_is_refused():
    narrow = (0, route.LINE_PITCH - rules.GRID)
    plan = stacked((Channel("low", allowed=narrow), [("a", 0), ("b", 300)]),
                   (Channel("high", allowed=narrow), [("a", 0), ("b", 300)]))
    with pytest.raises(LayoutError, match="net b: no free met2 column .* channels low, high all allow"):
        plan.route()
    wide = (0, route.LINE_PITCH)
    plan = stacked((Channel("low", allowed=wide), [("a", 0), ("b", 300)]),
                   (Channel("high", allowed=wide), [("a", 0), ("b", 300)]))
    assert plan.route() == {"a": [0], "b": [route.LINE_PITCH]}


# floorplan options

def test_mirror_map_needs_symmetry():
    with pytest.raises(LayoutError, match="mirror map needs a symmetric floorplan"):
        Floorplan("top", "sky130", mirror={"a": "b"})
    with pytest.raises(LayoutError, match="True or False"):
        Floorplan("top", "sky130", symmetric="yes")


def test_row_placement():
    plan = Floorplan("top", "sky130")
    one, two = prim.mos(N, 1.0, 0.5, 1, "y", "a", "VSS"), prim.mos(N, 1.0, 0.5, 1, "z", "y", "VSS")
    row = plan.device_row("left", [one, two], left=1000)
    assert [x for _, x in row.placed] == [1000, 1000 + one.length + rules.DIFF_SPACE]
    row = plan.device_row("centred", [one, two])
    assert row.placed[0][1] == -(row.placed[1][1] + two.length)
    with pytest.raises(LayoutError, match="grid"):
        plan.device_row("off", [one], left=1002)
    with pytest.raises(LayoutError, match="no elements"):
        plan.device_row("empty", [])


@pytest.mark.parametrize("gap, fits", [(rules.DIFF_SPACE, True), (rules.DIFF_SPACE - rules.GRID, False)])
def test_row_at_given_places(gap, fits):
    plan = Floorplan("top", "sky130")
    one, two = prim.mos(N, 1.0, 0.5, 1, "y", "a", "VSS"), prim.mos(N, 0.5, 0.35, 1, "z", "y", "VSS")
    xs = [-3000, -3000 + one.length + gap]
    if fits:
        row = plan.device_row("placed", [one, two], xs=xs)
        assert [x for _, x in row.placed] == xs
    else:
        with pytest.raises(LayoutError, match="element 1 at x = .* lies within 270 nm of the one before"):
            plan.device_row("placed", [one, two], xs=xs)


@pytest.mark.parametrize("xs, message", [
    ([0], "2 elements need 2 x positions, not 1"),
    ([0, 5002], "grid"),
    ([0, "5000"], "grid"),
    ([5000, 0], "within 270 nm of the one before"),
])
def test_row_with_garbled_places_is_refused(xs, message):
    plan = Floorplan("top", "sky130")
    one, two = prim.mos(N, 1.0, 0.5, 1, "y", "a", "VSS"), prim.mos(N, 0.5, 0.35, 1, "z", "y", "VSS")
    with pytest.raises(LayoutError, match=message):
        plan.device_row("placed", [one, two], xs=xs)
    with pytest.raises(LayoutError, match="left or xs, not both"):
        plan.device_row("placed", [one, two], left=0, xs=[0, 5000])


# plain wiring of a small logic cell

def chain(symmetric):
    """Two inverters in one NMOS and one PMOS row, left-aligned on a plain floorplan."""
    plan = Floorplan("chain", "sky130", symmetric=symmetric)
    left = None if symmetric else 0
    nmos = [prim.tap("p", "VSS"), prim.mos(N, 0.42, 0.5, 1, "ab", "A", "VSS"), prim.mos(N, 0.84, 0.5, 2, "Y", "ab", "VSS")]
    pmos = [prim.tap("n", "VDD"), prim.mos(P, 0.84, 0.5, 1, "ab", "A", "VDD"), prim.mos(P, 1.68, 0.5, 2, "Y", "ab", "VDD")]
    plan.device_row("n", nmos, left=left)
    plan.device_row("p", pmos, left=left, well="n")
    plan.route()
    plan.place()
    plan.draw()
    plan.label_ports(["A", "Y", "VDD", "VSS"])
    return plan


def terminals_by_net(plan):
    found = {}
    for one in plan.channels():
        for terminal in one.terminals:
            found.setdefault(terminal.net, []).append((one, terminal))
    return found


def test_plain_net_gets_one_met2_line_near_its_terminals():
    plan = chain(symmetric=False)
    lines = plan.lines()
    assert set(lines) == {"A", "ab", "Y"}
    for net, found in terminals_by_net(plan).items():
        xs = [terminal.x for _, terminal in found]
        if net in lines:
            (x,), = [lines[net]]
            assert min(xs) <= x <= max(xs), net
        for one in {channel for channel, _ in found}:
            ends = [terminal.x for channel, terminal in found if channel is one] + list(one.landings.get(net, []))
            (_, x0, x1), = one.pieces[net]
            low, high = min(ends) - END, max(ends) + END
            if high - low >= route.SHORTEST_TRACK:
                assert (x0, x1) == (low, high), (one.name, net)
            else:
                assert x0 < low and high < x1 and x1 - x0 <= route.SHORTEST_TRACK + 2 * rules.GRID, (one.name, net)


def test_symmetric_floorplan_gives_lines_each_side():
    plan = chain(symmetric=True)
    for net, xs in plan.lines().items():
        assert len(xs) == 2 and xs[0] == -xs[1], net


@pytest.mark.parametrize("symmetric", [False, True])
def test_chain_is_wired_net_for_net(symmetric):
    plan = chain(symmetric)
    canvas = plan.canvas
    for layer, space in (("met1", rules.MET1_SPACE), ("met2", rules.MET2_SPACE), ("li", rules.LI_SPACE)):
        assert canvas.region(layer).space_check(space).is_empty(), layer

    # connectivity from li to met2
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(canvas.layout, canvas.cell, []))
    layers = [l2n.make_layer(canvas.index(name), name) for name in ("li", "mcon", "met1", "via", "met2")]
    for lower, cut, upper in ((layers[0], layers[1], layers[2]), (layers[2], layers[3], layers[4])):
        l2n.connect(lower)
        l2n.connect(cut)
        l2n.connect(upper)
        l2n.connect(lower, cut)
        l2n.connect(cut, upper)
    l2n.extract_netlist()
    rows = [row for row in plan.stack if isinstance(row, route.Row)]
    extracted = {}
    for net, found in terminals_by_net(plan).items():
        for one, terminal in found:
            row, = [row for row in rows if one in (row.below, row.above)]
            probe = l2n.probe_net(layers[0], kdb.Point(terminal.x, row.diffusion_y + terminal.y))
            assert probe is not None, (net, terminal)
            extracted.setdefault(net, set()).add(probe.cluster_id)
    assert all(len(ids) == 1 for ids in extracted.values()), extracted
    assert len({ids.pop() for ids in extracted.values()}) == len(extracted)


# symmetric routing of mirrored pairs

def test_pair_apart_shares_one_track():
    found = symmetric([("a", -3000), ("a", -2000), ("b", 2000), ("b", 3000)])
    assert found.count == 1 and not found.crossings
    (index, x0, x1), = found.pieces["a"]
    assert found.pieces["b"] == [(index, -x1, -x0)]


@pytest.mark.parametrize("near, far", [("a", "b"), ("b", "a")])
def test_terminal_inside_the_bridge_takes_the_jog(near, far):
    bridge = route.BRIDGE
    sign = -1 if near == "a" else 1
    found = symmetric([(near, sign * (bridge - 5)), (near, -sign * 3000), (far, -sign * bridge), (far, sign * 3000)])
    assert found.crossings == [(near, far, 0)]
    found = symmetric([(near, sign * bridge), (near, -sign * 3000), (far, -sign * bridge), (far, sign * 3000)])
    assert len(found.crossings) == 1


def test_pair_takes_turns_on_the_bridge():
    plan = Floorplan("top", "sky130", mirror={"a": "b"}, symmetric=True)
    terminals = [("a", -2000), ("a", 1000), ("b", 2000), ("b", -1000)]
    first = symmetric(terminals, plan, "first")
    second = symmetric(terminals, plan, "second")
    assert {first.crossings[0][1], second.crossings[0][1]} == {"a", "b"}


def test_pair_with_both_nets_inside_the_bridge_is_refused():
    near = route.BRIDGE - 5
    with pytest.raises(LayoutError, match="neither can cross"):
        symmetric([("a", -near), ("a", 3000), ("b", near), ("b", -3000)])


def test_finish_refuses_a_device_left_out():
    from douse.circuits.netlist import Mos, Subckt

    plan = Floorplan("left_out", "sky130")
    plan.device_row("n", [prim.tap("p", "VSS"), prim.mos(N, 0.42, 0.5, 1, "Y", "A", "VSS")], left=0)
    cell = Subckt("left_out", ["A", "Y", "VSS"], [Mos("MN", N, "Y", "A", "VSS", "VSS", 0.42, 0.5),
                                                  Mos("MP", P, "Y", "A", "VDD", "VDD", 0.42, 1.0)])
    plan.claim(cell.devices[:1], "n", "n")
    with pytest.raises(LayoutError, match="left_out: no place for MP"):
        plan.finish(cell)
    assert plan.finish(Subckt("left_out", ["A", "Y", "VSS"], cell.devices[:1])) is plan


def test_claim_refuses_a_device_twice_and_one_of_the_other_type():
    from douse.circuits.netlist import Mos

    plan = Floorplan("claims", "sky130")
    nmos, pmos = Mos("MN", N, "Y", "A", "VSS", "VSS", 0.42, 0.5), Mos("MP", P, "Y", "A", "VDD", "VDD", 0.42, 1.0)
    plan.claim([nmos], "n", "bottom")
    with pytest.raises(LayoutError, match="MN is placed twice"):
        plan.claim([nmos], "n", "top")
    with pytest.raises(LayoutError, match="MP is not n-type and can't sit in row bottom"):
        plan.claim([pmos], "n", "bottom")
    assert plan.claimed == {"MN"}
