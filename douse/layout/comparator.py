"""Placement and wiring of the comparator, on a floorplan of device rows and met1 channels."""

import json
from collections import defaultdict

from douse.circuits.comparator import comparator
from douse.circuits.netlist import NetlistError
from douse.layout import rules
from douse.layout.primitives import (
    GATE_TOP, LINE_END, LINE_PITCH, LINE_WIDTH, RING_CLEARANCE, TAP_WIDTH, TRACK_END, TRACK_PITCH, TRACK_WIDTH,
    Canvas, LayoutError, Tap, common_centroid, even, finger_row, guard_ring, label, mos, snap, tap,
)

# room below the diffusion for poly end caps, and the shortest track that meets m1.6
ROW_BOTTOM = 200
SHORTEST_TRACK = even(-(-rules.MET1_AREA // TRACK_WIDTH) + rules.GRID)
# matched rows keep their met2 landings over the diffusion, and their tracks this far inside the ring
RING_MARGIN = 250
# nets whose wiring is mirrored about x = 0
MIRROR = {"x1": "x2", "outn": "outp", "qb": "q", "na1": "na2", "DOUT": "DOUTB", "INP": "INN"}


def um(value):
    return round(value * rules.DBU_UM, 3)


def um_box(box):
    return [um(value) for value in box]


class Channel:
    """Horizontal met1 tracks between rows, one net a track segment."""

    def __init__(self, name, allowed=None, fixed=None):
        self.name = name
        self.allowed = allowed
        self.fixed = fixed
        self.terminals = []
        self.landings = {}
        self.tracks = {}
        self.count = 0
        self.mirror = {}
        self.y = None
        self.order = None

    @property
    def height(self):
        return self.count * TRACK_PITCH

    def nets(self):
        found = {terminal.net for terminal in self.terminals}
        if self.fixed:
            found.add(self.fixed["net"])
        return found

    def assign(self):
        """Left-edge packing of track segments; a mirrored pair shares one span, mirrored, and one track where it can."""
        if self.fixed:
            return
        points = defaultdict(list)
        for terminal in self.terminals:
            points[terminal.net].append(terminal.x)
        for net, x in self.landings.items():
            points[net].append(x)
        spans = {}
        for net, xs in points.items():
            x0, x1 = min(xs) - TRACK_END, max(xs) + TRACK_END
            short = SHORTEST_TRACK - (x1 - x0)
            if short > 0:
                x0 -= snap(short // 2) + rules.GRID
                x1 += snap(short // 2) + rules.GRID
            spans[net] = (x0, x1)
        groups = []
        for net in sorted(spans):
            partner = self.mirror.get(net)
            if partner in spans:
                if net < partner:
                    (a0, a1), (b0, b1) = spans[net], spans[partner]
                    x0, x1 = min(a0, -b1), max(a1, -b0)
                    spans[net], spans[partner] = (x0, x1), (-x1, -x0)
                    groups.append((net, partner))
            else:
                groups.append((net,))
        groups.sort(key=lambda group: (min(spans[net][0] for net in group), group))
        used = []

        def fits(index, span):
            return index >= len(used) or all(span[0] - end >= rules.MET1_SPACE or start - span[1] >= rules.MET1_SPACE
                                              for start, end in used[index])

        def take(index, net):
            while len(used) <= index:
                used.append([])
            used[index].append(spans[net])
            self.tracks[net] = (index, *spans[net])

        for group in groups:
            first = group[0]
            if len(group) == 1:
                index = next(k for k in range(len(used) + 1) if fits(k, spans[first]))
                take(index, first)
                continue
            second = group[1]
            apart = (spans[first][1] + rules.MET1_SPACE <= spans[second][0]
                     or spans[second][1] + rules.MET1_SPACE <= spans[first][0])
            for index in range(len(used) + 2):
                if apart and fits(index, spans[first]) and fits(index, spans[second]):
                    take(index, first)
                    take(index, second)
                    break
                if not apart and fits(index, spans[first]) and fits(index + 1, spans[second]):
                    take(index, first)
                    take(index + 1, second)
                    break
        self.count = len(used)

    def track_y(self, net):
        if self.fixed:
            return self.fixed["y"]
        return self.y + TRACK_PITCH // 2 + self.tracks[net][0] * TRACK_PITCH


class Spacer:
    def __init__(self, height, channel=None):
        self.height = height
        self.channel = channel
        self.y = None
        self.order = None


class Row:
    """Elements (FingerRow or Tap) left to right, each with its diffusion's left x."""

    def __init__(self, name, placed, below, above, well=None):
        self.name = name
        self.placed = placed
        self.below = below
        self.above = above
        self.well = well
        self.tallest = max(element.height for element, _ in placed)
        self.height = ROW_BOTTOM + self.tallest + GATE_TOP
        self.y = None
        self.order = None

    @property
    def diffusion_y(self):
        return self.y + ROW_BOTTOM

    def distribute(self):
        """Terminals into the channels; only x is known before the stack is placed."""
        for element, x in self.placed:
            for terminal in element.terminals(x, 0):
                (self.below if terminal.side == "below" else self.above).terminals.append(terminal)

    def draw(self, canvas):
        y = self.diffusion_y
        for element, x in self.placed:
            element.draw(canvas, x, y)

        # implants in runs, split halfway between elements of opposite type
        top = y + self.tallest + rules.IMPLANT_ENCLOSURE
        bottom = y - rules.IMPLANT_ENCLOSURE
        kinds = [implant(element) for element, _ in self.placed]
        for index, (element, x) in enumerate(self.placed):
            left = x - rules.IMPLANT_ENCLOSURE
            right = x + element.length + rules.IMPLANT_ENCLOSURE
            if index > 0:
                before, start = self.placed[index - 1]
                left = snap((start + before.length + x) // 2)
            if index + 1 < len(self.placed):
                after, start = self.placed[index + 1]
                right = snap((x + element.length + start) // 2)
            canvas.box(kinds[index], left, bottom, right, top)

        if self.well == "n":
            _, start = self.placed[0]
            last, end = self.placed[-1]
            canvas.well(start, y, end + last.length, y + self.tallest)


def candidates(preferred):
    step = 10 * rules.GRID
    for k in range(4000):
        offset = (k + 1) // 2 * step
        yield preferred + offset if k % 2 else preferred - offset


def implant(element):
    if isinstance(element, Tap):
        return "psdm" if element.polarity == "p" else "nsdm"
    return "nsdm" if element.polarity == "n" else "psdm"


class Floorplan:
    """Rows stacked bottom to top, each between a channel below (sources, drains, taps) and one above (gates).

    li straps run from the devices to their net's met1 track, and a net found in more than one
    channel gets one vertical met2 line through all of them. A matched pair sits in a guard ring
    together with its two channels.
    """

    def __init__(self, name, kit, mirror=None):
        self.canvas = Canvas(name, kit)
        self.kit = kit
        self.mirror = dict(mirror or {})
        self.mirror.update({partner: net for net, partner in list(self.mirror.items())})
        self.stack = []
        self.rings = []
        self.matched = []

    def add(self, item):
        for channel in (item, getattr(item, "channel", None)):
            if isinstance(channel, Channel):
                channel.mirror = self.mirror
        item.order = len(self.stack)
        self.stack.append(item)
        return item

    def channels(self):
        found = []
        for item in self.stack:
            if isinstance(item, Channel):
                found.append(item)
            elif isinstance(item, Spacer) and item.channel:
                found.append(item.channel)
        return found

    def device_row(self, name, elements, well=None):
        """A row centred on x = 0 with its own channels below and above."""
        length = sum(element.length for element in elements) + rules.DIFF_SPACE * (len(elements) - 1)
        x = -snap(length // 2)
        placed = []
        for element in elements:
            placed.append((element, x))
            x += element.length + rules.DIFF_SPACE
        below = self.add(Channel(f"{name}_below"))
        row = self.add(Row(name, placed, below, None, well))
        row.above = self.add(Channel(f"{name}_above"))
        row.distribute()
        return row

    # routing

    def route(self):
        """met2 columns for every net in more than one channel: unpaired nets near x = 0, mirrored pairs at +x and -x."""
        members = defaultdict(list)
        for channel in self.channels():
            for net in channel.nets():
                members[net].append(channel)
        spanning = {net: channels for net, channels in members.items() if len(channels) > 1}
        occupied = []
        chosen = {}
        mirror = self.mirror
        singles = sorted(net for net in spanning if mirror.get(net) not in spanning)
        pairs = sorted(net for net in spanning if mirror.get(net) in spanning and net < mirror[net])
        for net in singles:
            low, high, lo, hi = self.reach(net, spanning[net])
            x = self.free_column(0 if lo <= 0 <= hi else snap((lo + hi) // 2), lo, hi, low, high, occupied, net)
            chosen[net] = x
            occupied.append((x, low, high))
        for net in pairs:
            partner = mirror[net]
            one, other = self.reach(net, spanning[net]), self.reach(partner, spanning[partner])
            xs = [terminal.x for channel in spanning[net] for terminal in channel.terminals if terminal.net == net]
            preferred = snap(sum(xs) // len(xs)) if xs else 0
            x = self.free_pair(preferred, one, other, occupied, net)
            chosen[net], chosen[partner] = x, -x
            occupied.append((x, one[0], one[1]))
            occupied.append((-x, other[0], other[1]))
        for net, x in chosen.items():
            for channel in spanning[net]:
                channel.landings[net] = x
        for channel in self.channels():
            channel.assign()
        return chosen

    def reach(self, net, channels):
        """Stack positions spanned and the x range that every channel allows."""
        low = min(self.position(channel) for channel in channels)
        high = max(self.position(channel) for channel in channels)
        lo, hi = -10**9, 10**9
        for channel in channels:
            if channel.allowed:
                lo, hi = max(lo, channel.allowed[0]), min(hi, channel.allowed[1])
        if lo > hi:
            raise LayoutError(f"net {net} has no x that all of its channels allow")
        return low, high, lo, hi

    @staticmethod
    def clear(x, low, high, occupied):
        return all(abs(x - other) >= LINE_PITCH for other, a, b in occupied if a <= high and low <= b)

    def free_column(self, preferred, lo, hi, low, high, occupied, net):
        for x in candidates(preferred):
            if lo <= x <= hi and self.clear(x, low, high, occupied):
                return x
        raise LayoutError(f"no free met2 column for net {net}")

    def free_pair(self, preferred, one, other, occupied, net):
        for x in candidates(preferred):
            if not (one[2] <= x <= one[3] and other[2] <= -x <= other[3]):
                continue
            if one[0] <= other[1] and other[0] <= one[1] and abs(2 * x) < LINE_PITCH:
                continue
            if self.clear(x, one[0], one[1], occupied) and self.clear(-x, other[0], other[1], occupied):
                return x
        raise LayoutError(f"no free pair of met2 columns for net {net} and {self.mirror[net]}")

    def position(self, channel):
        for item in self.stack:
            if item is channel or (isinstance(item, Spacer) and item.channel is channel):
                return item.order
        raise LayoutError(f"channel {channel.name} is not in the floorplan")

    # drawing

    def place(self):
        y = 0
        for item in self.stack:
            item.y = y
            y += item.height
            if isinstance(item, Spacer) and item.channel and item.channel.fixed:
                item.channel.fixed["y"] = item.y + item.channel.fixed["offset"]

    def draw(self):
        canvas = self.canvas
        for item in self.stack:
            if isinstance(item, Row):
                item.draw(canvas)
        half = TRACK_WIDTH // 2
        rows = {item.order: item for item in self.stack if isinstance(item, Row)}
        for channel in self.channels():
            if not channel.fixed:
                for net, (index, x0, x1) in channel.tracks.items():
                    yc = channel.track_y(net)
                    canvas.box("met1", x0, yc - half, x1, yc + half)
            for terminal in channel.terminals:
                self.strap(channel, terminal, rows)
        for net, x in self.lines().items():
            ys = [channel.track_y(net) for channel in self.channels() if net in channel.landings]
            for yc in ys:
                canvas.square("via", x, yc, rules.VIA)
            canvas.box("met2", x - LINE_WIDTH // 2, min(ys) - LINE_END, x + LINE_WIDTH - LINE_WIDTH // 2,
                       max(ys) + LINE_END)
        for ring in self.rings:
            ring.draw(canvas)
        self.merge_wells()

    def lines(self):
        found = {}
        for channel in self.channels():
            found.update(channel.landings)
        return found

    def strap(self, channel, terminal, rows):
        """li from an element's strap end to its track, with an mcon on the track."""
        canvas = self.canvas
        half = rules.LI_WIDTH // 2
        yc = channel.track_y(terminal.net)
        row = next(row for row in rows.values() if channel in (row.below, row.above))
        end = row.diffusion_y + terminal.y
        if terminal.side == "below":
            canvas.box("li", terminal.x - half, yc - rules.MCON // 2, terminal.x + half, end + rules.LI_WIDTH)
        else:
            canvas.box("li", terminal.x - half, end - rules.LI_WIDTH, terminal.x + half, yc + rules.MCON // 2)
        canvas.square("mcon", terminal.x, yc, rules.MCON)

    def merge_wells(self):
        """n-wells closer than nwell.2a are joined into one."""
        wells = self.canvas.region("nwell")
        grow = rules.NWELL_SPACE // 2
        self.canvas.replace("nwell", wells.sized(grow).sized(-grow).merged())

    def label_ports(self, ports):
        for port in ports:
            for channel in self.channels():
                if port in channel.tracks and not channel.fixed:
                    index, x0, x1 = channel.tracks[port]
                    label(self.canvas, "met1", port, snap((x0 + x1) // 2), channel.track_y(port))
                    break
            else:
                raise LayoutError(f"port {port} reaches no met1 track")


def matched_row(plan, name, first, second, dummies, ring_net):
    """A common-centroid pair with an end dummy each side, in a closed guard ring, with its own channels.

    first and second are the pair's Mos records; dummies the two Mos records of the dummies.
    """
    for one in (first, second):
        if (one.device, one.w, one.l, one.nf, one.s) != (first.device, first.w, first.l, first.nf, first.s):
            raise LayoutError(f"{first.name} and {second.name} differ in device, size or source, so they can't be matched")
    if len(dummies) != 2:
        raise LayoutError(f"a matched row takes 2 dummies, not {len(dummies)}")
    for dummy in dummies:
        if {dummy.d, dummy.g, dummy.s} != {first.s} or (dummy.w, dummy.l, dummy.device) != (first.w, first.l, first.device):
            raise LayoutError(f"dummy {dummy.name} must be one finger of {first.name}'s size, shorted to {first.s}")
    columns, gates, owners = common_centroid(first.nf, first.s, (first.d, second.d), (first.g, second.g))
    row = finger_row(first.device, first.w, first.l, columns, gates, kit=plan.kit)
    x = -snap(row.length // 2)
    lo, hi = x, x + row.length
    width = TAP_WIDTH
    skirt = width + RING_CLEARANCE

    plan.add(Spacer(skirt))
    below = plan.add(Channel(f"{name}_below", allowed=(lo, hi)))
    placed = plan.add(Row(name, [(row, x)], below, None, well=None))
    placed.above = plan.add(Channel(f"{name}_above", allowed=(lo, hi)))
    placed.distribute()
    edge = Channel(f"{name}_ring", allowed=(lo, hi), fixed={"net": ring_net, "offset": skirt - width // 2})
    plan.add(Spacer(skirt, edge))
    plan.matched.append({
        "name": name, "devices": [first.name, second.name], "dummies": [one.name for one in dummies],
        "row": placed, "finger": row, "owners": owners, "x": x, "ring_net": ring_net,
        "inner_x": (lo - RING_MARGIN, hi + RING_MARGIN), "below": below, "above": placed.above,
    })
    return placed


def finish_rings(plan):
    """Rings go in once the channels inside them have their height."""
    for record in plan.matched:
        x0, x1 = record["inner_x"]
        inner = (x0, record["below"].y, x1, record["above"].y + record["above"].height)
        tie = "p" if record["finger"].polarity == "n" else "n"
        ring = guard_ring(tie, record["ring_net"], inner)
        record["ring"] = ring
        plan.rings.append(ring)


def placement(plan):
    """Where each matched row, its dummies and its ring lie, in um."""
    found = []
    for record in plan.matched:
        finger, x, y = record["finger"], record["x"], record["row"].diffusion_y
        gates = []
        for index, owner in enumerate(record["owners"]):
            left = x + finger.gate_left(index)
            device = {"A": record["devices"][0], "B": record["devices"][1]}.get(owner)
            if owner == "dummy":
                device = record["dummies"][0 if index == 0 else 1]
            gates.append({"device": device, "owner": owner, "gate": um_box((left, y, left + finger.l, y + finger.w))})
        ring = record["ring"]
        found.append({
            "name": record["name"],
            "devices": record["devices"],
            "polarity": finger.polarity,
            "order": record["owners"],
            "row": um_box((x, y, x + finger.length, y + finger.w)),
            "gates": gates,
            "dummies": [gate for gate in gates if gate["owner"] == "dummy"],
            "ring": {"net": ring.net, "polarity": ring.polarity, "outer": um_box(ring.outer),
                     "inner": um_box(ring.tap_inner), "width": um(ring.width)},
        })
    return found


# comparator rows, left to right; a trailing * mirrors the device
NMOS_ROW = ["tap", "MINV1N", "MNA1N2", "MNA1N1", "MLN1", "MTAIL",
            "MLN2*", "MNA2N1*", "MNA2N2*", "MINV2N*", "tap"]
PMOS_ROWS = [
    ["tap", "MPRE3", "MPRE1", "MLP1", "tap", "MLP2*", "MPRE2*", "MPRE4*", "tap"],
    ["tap", "MINV1P", "MNA1Q", "MNA1P", "tap", "MNA2P*", "MNA2Q*", "MINV2P*", "tap"],
]


def transistor(one, kit):
    return mos(one.device, one.w, one.l, one.nf, one.d, one.g, one.s, kit=kit)


def build(spec):
    """The comparator's drawn Floorplan, placed, routed and labelled."""
    subckt = comparator(spec)
    plan = Floorplan(subckt.name, spec.kit, MIRROR)
    try:
        first, second = subckt.device("MIN1"), subckt.device("MIN2")
    except NetlistError as error:
        raise LayoutError(str(error)) from None
    dummies = [one for one in subckt.devices if one.dummy]
    matched_row(plan, "input", first, second, dummies, ring_net="VSS")

    used = {first.name, second.name, *(one.name for one in dummies)}
    for name, layout, polarity in [("nmos", NMOS_ROW, "n")] + [(f"pmos{k}", row, "p") for k, row in enumerate(PMOS_ROWS)]:
        devices = [subckt.device(entry.rstrip("*")) for entry in layout if entry != "tap"]
        for one in devices:
            if one.name in used:
                raise LayoutError(f"{one.name} is placed twice")
            if one.polarity != polarity:
                raise LayoutError(f"{one.name} is not {polarity}-type and can't sit in row {name}")
            used.add(one.name)
        tallest = max(one.w for one in devices)
        elements = []
        for entry in layout:
            if entry == "tap":
                elements.append(tap("p" if polarity == "n" else "n", "VSS" if polarity == "n" else "VDD",
                                    height=max(tallest, 0.25)))
                continue
            element = transistor(subckt.device(entry.rstrip("*")), spec.kit)
            elements.append(element.flipped() if entry.endswith("*") else element)
        plan.device_row(name, elements, well="n" if polarity == "p" else None)
    missing = [one.name for one in subckt.devices if one.name not in used]
    if missing:
        raise LayoutError(f"{subckt.name}: no place for {', '.join(missing)}")

    plan.route()
    plan.place()
    finish_rings(plan)
    plan.draw()
    plan.label_ports(subckt.ports)
    return plan


def write(spec, out):
    plan = build(spec)
    gds = out / f"{plan.canvas.cell.name}.gds"
    plan.canvas.write(gds)
    (out / f"{plan.canvas.cell.name}.placement.json").write_text(
        json.dumps({"cell": plan.canvas.cell.name, "matched": placement(plan)}, indent=2) + "\n")
    return gds
