"""Placement of the clock generator's rows, wired by our channel router."""

from douse.circuits.clkgen import clkgen, record
from douse.circuits.netlist import NetlistError
from douse.layout import rules
from douse.layout.primitives import TAP_MIN_HEIGHT, TAP_WIDTH, LayoutError, finger_row, mos, snap, tap
from douse.layout.route import Floorplan

NORS = ("NA1", "NA2", "NO1", "NO2")

# farthest that any diffusion may lie from a tap of its own row, nm
TAP_REACH = 10_000


def line(k, stages):
    """Gate names of phase k's delayed line and gap line, in signal order."""
    return ([f"DL{k}{index}" for index in range(1, stages["delayed_stages"] + 1)]
            + [f"GL{k}{index}" for index in range(1, stages["gap_stages"] + 1)])


def pairs(names):
    return [tuple(names[index:index + 2]) for index in range(0, len(names), 2)]


def rows(stages):
    """(name, polarities bottom to top, units, flipped) of each pair of rows, bottom to top.

    A unit is one or two gates whose transistors of each polarity share a strip of diffusion.
    Phase 1's lines run left to right along the bottom pair from its NOR, and phase 2's right to
    left along the top pair, so that each line ends next to the other phase's NOR. The middle pair
    holds the predrivers and drivers, phase 1's on the left and phase 2's on the right.
    """
    first = [("PS",), ("NA1",), ("NO1",)] + pairs(line(1, stages))
    middle = [("DS",), ("PD1", "PE1"), ("DPDB1", "DPD1"), ("PA1", "PB1"), ("DP1", "DPB1"), ("IN1", "IN2"),
              ("DPB2", "DP2"), ("PB2", "PA2"), ("DPD2", "DPDB2"), ("PE2", "PD2")]
    second = list(reversed(pairs(line(2, stages)))) + [("NO2",), ("NA2",)]
    return [
        ("line1", "np", first, False),
        ("drive", "np", middle, False),
        ("line2", "pn", second, True),
    ]


def side(units, polarity):
    """Transistor names of one polarity: inverter X has MXN and MXP, NOR X has MXNA, MXNB, MXPA and MXPB."""
    letter = polarity.upper()
    found = []
    for unit in units:
        names = []
        for gate in unit:
            names += [f"M{gate}{letter}A", f"M{gate}{letter}B"] if gate in NORS else [f"M{gate}{letter}"]
        found.append(tuple(names))
    return found


def element(devices, kit):
    """One transistor, or two of one size on one strip of diffusion with a shared drain or source between them."""
    if len(devices) == 1:
        one, = devices
        return mos(one.device, one.w, one.l, one.nf, one.d, one.g, one.s, kit=kit)
    if len(devices) != 2:
        raise LayoutError(f"a strip holds one or two transistors, not {len(devices)}")
    first, second = devices
    if (first.device, first.w, first.l, first.nf) != (second.device, second.w, second.l, 1):
        raise LayoutError(f"{first.name} and {second.name} differ in device or size, so they can't share a strip")

    # a shared drain first, so that a common output is one column
    shared = [net for net in (first.d, first.s) if net in (second.d, second.s)]
    if not shared:
        raise LayoutError(f"{first.name} and {second.name} share no drain or source")
    net = shared[0]
    columns = (first.s if net == first.d else first.d, net, second.s if net == second.d else second.d)
    return finger_row(first.device, first.w, first.l, columns, (first.g, second.g), kit=kit)


def farthest(lengths):
    """How far the farthest diffusion lies from the nearer tap, for elements of these lengths between two taps."""
    span = sum(lengths) + rules.DIFF_SPACE * (len(lengths) + 1)
    worst = 0
    x = rules.DIFF_SPACE
    for length in lengths:
        start, end = x, x + length
        if start <= span / 2 <= end:
            worst = max(worst, span / 2)
        else:
            worst = max(worst, min(start, span - start), min(end, span - end))
        x = end + rules.DIFF_SPACE
    return worst


def tap_cuts(name, lengths, reach=TAP_REACH):
    """Indices into lengths before which a tap goes, besides the taps at both ends.

    These are the fewest taps that keep every diffusion within reach nm of one, split so that the
    farthest diffusion lies as near as that many taps allow.
    """
    if not lengths:
        raise LayoutError(f"row {name} has no elements")
    for length in lengths:
        if farthest([length]) > reach:
            raise LayoutError(f"row {name}: an element {length} nm long lies more than {reach} nm from a tap")

    # fewest runs by a greedy pass
    runs = 1
    start = 0
    for index in range(1, len(lengths) + 1):
        if farthest(lengths[start:index]) > reach:
            runs += 1
            start = index - 1

    # best split into that many
    count = len(lengths)
    best = {(0, 0): (0, [])}
    for used in range(1, runs + 1):
        for end in range(1, count + 1):
            options = [(max(best[(begin, used - 1)][0], farthest(lengths[begin:end])), best[(begin, used - 1)][1] + [end])
                       for begin in range(end) if (begin, used - 1) in best]
            if options:
                best[(end, used)] = min(options)
    _, cuts = best[(count, runs)]
    return cuts[:-1]


def line_up(name, strips, reach=TAP_REACH):
    """x of every element of rows that share their units, on rows centred on x = 0, and the x of every tap.

    strips holds each row's elements, one per unit. Each unit gets a slot as long as its longest
    element, every row takes the same slots and taps, and each element is centred in its slot.
    Returns ([each row's element xs], tap xs).
    """
    if len({len(row) for row in strips}) != 1:
        raise LayoutError(f"rows {name} hold {', '.join(str(len(row)) for row in strips)} units, not one count")
    lengths = [max(row[index].length for row in strips) for index in range(len(strips[0]))]
    cuts = tap_cuts(name, lengths, reach)

    slots, taps = [], []
    x = 0
    begin = 0
    for end in cuts + [len(lengths)]:
        taps.append(x)
        x += TAP_WIDTH + rules.DIFF_SPACE
        for length in lengths[begin:end]:
            slots.append(x)
            x += length + rules.DIFF_SPACE
        begin = end
    taps.append(x)
    shift = snap((x + TAP_WIDTH) // 2)

    found = [[start - shift + snap((length - one.length) // 2) for one, start, length in zip(row, slots, lengths)]
             for row in strips]
    return found, [start - shift for start in taps]


def build(spec):
    """The clock generator's drawn Floorplan, placed, routed and labelled."""
    subckt = clkgen(spec)
    _, stages = record(spec)
    plan = Floorplan(subckt.name, spec.kit)
    for name, polarities, units, flipped in rows(stages):
        strips = []
        for polarity in polarities:
            row = []
            for unit in side(units, polarity):
                try:
                    devices = [subckt.device(one) for one in unit]
                except NetlistError as error:
                    raise LayoutError(str(error)) from None
                plan.claim(devices, polarity, f"{name}_{polarity}")
                drawn = element(devices, spec.kit)
                row.append(drawn.flipped() if flipped else drawn)
            strips.append(row)

        places, taps = line_up(name, strips)
        for polarity, row, xs in zip(polarities, strips, places):
            height = round(max(TAP_MIN_HEIGHT, *(one.height for one in row)) * rules.DBU_UM, 3)
            supply = tap("p", "VSS", height=height) if polarity == "n" else tap("n", "VDD", height=height)
            placed = sorted([*zip(xs, row), *((x, supply) for x in taps)], key=lambda pair: pair[0])
            plan.device_row(f"{name}_{polarity}", [one for _, one in placed], xs=[x for x, _ in placed],
                            well="n" if polarity == "p" else None)
    return plan.finish(subckt)


def write(spec, out):
    plan = build(spec)
    gds = out / f"{plan.canvas.cell.name}.gds"
    plan.canvas.write(gds)
    return gds
