"""Our channel router: device rows stacked between met1 channels, joined by met2 lines."""

from collections import defaultdict

from douse.layout import rules
from douse.layout.primitives import (
    GATE_TOP, LINE_END, LINE_PITCH, LINE_WIDTH, RING_CLEARANCE, TAP_WIDTH, TRACK_END, TRACK_PITCH, TRACK_WIDTH,
    Canvas, LayoutError, Tap, even, guard_ring, label, snap,
)

# room below the diffusion for poly end caps, and the shortest track that meets m1.6
ROW_BOTTOM = 200
SHORTEST_TRACK = even(-(-rules.MET1_AREA // TRACK_WIDTH) + rules.GRID)
# ringed rows keep their met2 landings over the diffusion, and their tracks this far inside the ring
RING_MARGIN = 250

# crossover of a twisted pair at x = 0
# The lower net changes track through a met1 jog on the centre line, and the upper net
# through a met2 bridge with its vias this far either side.
JOG = TRACK_WIDTH // 2
BRIDGE = JOG + rules.MET1_SPACE + TRACK_END
BRIDGE_PAD = rules.VIA // 2 + rules.VIA_MET2_ENCLOSURE_END
# Every met2 line keeps a pitch more than the spacing from the bridges, since a line at minimum
# space from one bridge couples to one net of the pair only. A net that is its own mirror image
# therefore gets a pair of lines at +x and -x.
CENTRE_CLEAR = BRIDGE + BRIDGE_PAD + rules.MET2_SPACE + LINE_WIDTH // 2 + LINE_PITCH

# met2 column search
COLUMN_STEP = 10 * rules.GRID
COLUMN_TRIES = 4000


def tracks_within(height):
    """How many tracks a channel at most height nm tall holds."""
    if isinstance(height, bool) or not isinstance(height, int) or height < 0:
        raise LayoutError(f"a channel height is a whole number of nm, not {height!r}")
    return height // TRACK_PITCH


class Channel:
    """Horizontal met1 tracks between rows.

    A net's track is one or more pieces (index, x0, x1). On a plain floorplan a net's track spans
    its own terminals and landings. On a symmetric one a net that is its own mirror image gets a
    span centred on x = 0, a mirrored pair gets mirrored spans on one track where they stay apart,
    and a pair whose spans cross x = 0 is twisted over two tracks: the lower net runs left on
    track k and right on k + 1, its partner the other way round.
    """

    def __init__(self, name, allowed=None, fixed=None, side="above", tracks=None):
        if tracks is not None and (isinstance(tracks, bool) or not isinstance(tracks, int) or tracks < 0):
            raise LayoutError(f"channel {name}: a limit is a whole number of tracks, not {tracks!r}")
        self.name = name
        self.allowed = allowed
        self.fixed = fixed
        self.side = side
        self.tracks = tracks
        self.terminals = []
        self.landings = defaultdict(list)
        self.pieces = {}
        self.crossings = []
        self.count = 0
        self.mirror = {}
        self.symmetric = False
        self.turns = defaultdict(int)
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

    def points(self):
        found = defaultdict(list)
        for terminal in self.terminals:
            found[terminal.net].append(terminal.x)
        for net, xs in self.landings.items():
            found[net].extend(xs)
        return found

    def check_allowed(self):
        if not self.allowed:
            return
        lo, hi = self.allowed
        for terminal in self.terminals:
            if not lo <= terminal.x <= hi:
                raise LayoutError(f"net {terminal.net}: terminal at x = {terminal.x} nm lies outside {lo} nm to {hi} nm,"
                                  f" the x range that channel {self.name} allows")

    def spans(self, points):
        spans = {}
        for net, xs in points.items():
            x0, x1 = min(xs) - TRACK_END, max(xs) + TRACK_END
            short = SHORTEST_TRACK - (x1 - x0)
            if short > 0:
                x0 -= snap(short // 2) + rules.GRID
                x1 += snap(short // 2) + rules.GRID
            if self.symmetric and net not in self.mirror:
                reach = max(-x0, x1)
                x0, x1 = -reach, reach
            spans[net] = (x0, x1)
        return spans

    def groups(self, spans):
        """The order in which nets take tracks.

        A plain channel goes by left edge, which packs the nets in as few tracks as their widest
        overlap needs. A symmetric one takes nets that are their own mirror image first, then
        pairs, widest first.
        """
        if not self.symmetric:
            return [(net,) for net in sorted(spans, key=lambda net: (*spans[net], net))]

        singles, pairs = [], []
        for net in sorted(spans):
            partner = self.mirror.get(net)
            if partner is None or partner not in spans:
                singles.append((net,))
            elif net < partner:
                (a0, a1), (b0, b1) = spans[net], spans[partner]
                x0, x1 = min(a0, -b1), max(a1, -b0)
                if -x0 + rules.MET1_SPACE > x0 and x1 + rules.MET1_SPACE > -x1:
                    reach = max(-x0, x1, BRIDGE - TRACK_END + SHORTEST_TRACK)
                    x0, x1 = -reach, reach
                spans[net], spans[partner] = (x0, x1), (-x1, -x0)
                pairs.append((net, partner))

        def width(group):
            x0, x1 = spans[group[0]]
            return -(x1 - x0), group

        return sorted(singles, key=width) + sorted(pairs, key=width)

    def assign(self):
        """Packs each group on the free track nearest the row."""
        if self.fixed:
            return
        points = self.points()
        spans = self.spans(points)
        used = []
        placed = []

        def fits(rank, span):
            return rank >= len(used) or all(span[0] - end >= rules.MET1_SPACE or start - span[1] >= rules.MET1_SPACE
                                            for start, end in used[rank])

        def take(rank, span):
            while len(used) <= rank:
                used.append([])
            used[rank].append(span)

        for group in self.groups(spans):
            first = group[0]
            twisted = len(group) == 2 and spans[first][0] < 0 < spans[first][1]
            for rank in range(len(used) + 2):
                if twisted and fits(rank, spans[first]) and fits(rank + 1, spans[first]):
                    take(rank, spans[first])
                    take(rank + 1, spans[first])
                    placed.append((group, rank, True))
                    break
                if not twisted and all(fits(rank, spans[net]) for net in group):
                    for net in group:
                        take(rank, spans[net])
                    placed.append((group, rank, False))
                    break
        self.count = len(used)
        if self.tracks is not None and self.count > self.tracks:
            raise LayoutError(f"channel {self.name} needs {self.count} tracks but holds {self.tracks}"
                              f" ({self.tracks * TRACK_PITCH} nm at a {TRACK_PITCH} nm pitch)")

        for group, rank, twisted in placed:
            index = rank if self.side == "above" else self.count - 1 - rank
            if not twisted:
                for net in group:
                    self.pieces[net] = [(index, *spans[net])]
                continue
            if self.side != "above":
                index -= 1
            low, high = self.roles(group, points)
            reach = spans[low][1]
            self.pieces[low] = [(index, -reach, JOG), (index + 1, -JOG, reach)]
            self.pieces[high] = [(index + 1, -reach, TRACK_END - BRIDGE), (index, BRIDGE - TRACK_END, reach)]
            self.crossings.append((low, high, index))

    def roles(self, pair, points):
        """Which net of a twisted pair takes the met1 jog; the bridge's net needs every landing clear of it.

        Where both could take either, the pair alternates from one crossover to the next, so neither net
        carries every bridge.
        """
        bridged = [net for net in pair if all(abs(x) >= BRIDGE for x in points[net])]
        if not bridged:
            raise LayoutError(f"{self.name}: {pair[0]} and {pair[1]} both land within {BRIDGE} nm of the centre"
                              " line, so neither can cross over the other there")
        key = tuple(sorted(pair))
        if len(bridged) == 2:
            high = key[self.turns[key] % 2]
            self.turns[key] += 1
        else:
            high = bridged[0]
        low = pair[1] if high == pair[0] else pair[0]
        return low, high

    def piece(self, net, x):
        """The piece of the net's track that an mcon or via at x lands on."""
        best = max(self.pieces[net], key=lambda piece: min(x - piece[1], piece[2] - x))
        if min(x - best[1], best[2] - x) < rules.MCON // 2 + rules.MCON_MET1_ENCLOSURE:
            raise LayoutError(f"{self.name}: {net} at x = {x} nm lands on none of its met1")
        return best

    def track_y(self, net, x=0):
        if self.fixed:
            return self.fixed["y"]
        return self.index_y(self.piece(net, x)[0])

    def index_y(self, index):
        return self.y + TRACK_PITCH // 2 + index * TRACK_PITCH


class Spacer:
    def __init__(self, height, channel=None):
        self.height = height
        self.channel = channel
        self.y = None
        self.order = None


class Row:
    """Elements (FingerRow or Tap) left to right, each with its diffusion's left x."""

    def __init__(self, name, placed, below, above, well=None):
        if not placed:
            raise LayoutError(f"row {name} has no elements")
        self.name = name
        self.placed = placed
        self.below = below
        self.above = above
        self.well = well
        self.ring = None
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
    for k in range(COLUMN_TRIES):
        offset = (k + 1) // 2 * COLUMN_STEP
        yield preferred + offset if k % 2 else preferred - offset


def implant(element):
    if isinstance(element, Tap):
        return "psdm" if element.polarity == "p" else "nsdm"
    return "nsdm" if element.polarity == "n" else "psdm"


def check_x(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value % rules.GRID:
        raise LayoutError(f"{what} must be a whole number of nm on the {rules.GRID} nm grid, not {value!r}")


class Floorplan:
    """Rows stacked bottom to top, each between a channel below (sources, drains, taps) and one above (gates).

    li straps run from the devices to their net's met1 track, and a net found in more than one
    channel gets met2 through all of them. A plain floorplan gives such a net one met2 line near
    its terminals. A symmetric one (symmetric=True, with a mirror map of net pairs) mirrors the
    wiring about x = 0: a pair's lines sit at +x and -x, a net that is its own mirror image gets
    a line each side, and pairs whose tracks cross the centre are twisted there.
    """

    def __init__(self, name, kit, mirror=None, symmetric=False):
        if not isinstance(symmetric, bool):
            raise LayoutError(f"{name}: symmetric is True or False, not {symmetric!r}")
        if mirror and not symmetric:
            raise LayoutError(f"{name}: a mirror map needs a symmetric floorplan")
        self.canvas = Canvas(name, kit)
        self.kit = kit
        self.symmetric = symmetric
        self.mirror = dict(mirror or {})
        self.mirror.update({partner: net for net, partner in list(self.mirror.items())})
        self.stack = []
        self.ringed = []
        self.rings = []
        self.turns = defaultdict(int)
        self.claimed = set()

    def add(self, item):
        for channel in (item, getattr(item, "channel", None)):
            if isinstance(channel, Channel):
                channel.mirror = self.mirror
                channel.symmetric = self.symmetric
                channel.turns = self.turns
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

    def device_row(self, name, elements, well=None, left=None, below_tracks=None, above_tracks=None, xs=None):
        """A row with its own channels below and above, centred on x = 0 unless left gives its first diffusion's x.

        xs instead gives every element's diffusion x, left to right, to line elements up with another row's.
        below_tracks and above_tracks limit the channels' tracks (tracks_within turns a height into tracks).
        """
        if not elements:
            raise LayoutError(f"row {name} has no elements")
        if xs is not None:
            if left is not None:
                raise LayoutError(f"row {name}: give left or xs, not both")
            placed = self.spaced(name, elements, xs)
        else:
            if left is None:
                length = sum(element.length for element in elements) + rules.DIFF_SPACE * (len(elements) - 1)
                x = -snap(length // 2)
            else:
                check_x(left, f"row {name}: left")
                x = left
            placed = []
            for element in elements:
                placed.append((element, x))
                x += element.length + rules.DIFF_SPACE
        below = self.add(Channel(f"{name}_below", side="below", tracks=below_tracks))
        row = self.add(Row(name, placed, below, None, well))
        row.above = self.add(Channel(f"{name}_above", tracks=above_tracks))
        row.distribute()
        return row

    @staticmethod
    def spaced(name, elements, xs):
        xs = list(xs)
        if len(xs) != len(elements):
            raise LayoutError(f"row {name}: {len(elements)} elements need {len(elements)} x positions, not {len(xs)}")
        placed = []
        for index, (element, x) in enumerate(zip(elements, xs)):
            check_x(x, f"row {name}: x of element {index}")
            if placed:
                before, start = placed[-1]
                if x < start + before.length + rules.DIFF_SPACE:
                    raise LayoutError(f"row {name}: element {index} at x = {x} nm lies within {rules.DIFF_SPACE} nm"
                                      " of the one before (difftap.3)")
            placed.append((element, x))
        return placed

    def ringed_row(self, name, element, ring_net):
        """One element centred on x = 0 in a closed guard ring, together with its two channels.

        The ring ties to the substrate under an NMOS element and to the well under a PMOS one.
        """
        x = -snap(element.length // 2)
        lo, hi = x, x + element.length
        width = TAP_WIDTH
        skirt = width + RING_CLEARANCE

        self.add(Spacer(skirt))
        below = self.add(Channel(f"{name}_below", allowed=(lo, hi), side="below"))
        row = self.add(Row(name, [(element, x)], below, None, well=None))
        row.above = self.add(Channel(f"{name}_above", allowed=(lo, hi)))
        row.distribute()
        edge = Channel(f"{name}_ring", allowed=(lo, hi), fixed={"net": ring_net, "offset": skirt - width // 2})
        self.add(Spacer(skirt, edge))
        self.ringed.append((row, ring_net, (lo - RING_MARGIN, hi + RING_MARGIN)))
        return row

    # routing

    def route(self):
        """met2 lines for every net in more than one channel, then the tracks of every channel."""
        members = defaultdict(list)
        for channel in self.channels():
            channel.check_allowed()
            for net in channel.nets():
                members[net].append(channel)
        spanning = {net: channels for net, channels in members.items() if len(channels) > 1}
        chosen = self.mirrored_lines(spanning) if self.symmetric else self.plain_lines(spanning)
        for net, xs in chosen.items():
            for channel in spanning[net]:
                channel.landings[net].extend(xs)
        for channel in self.channels():
            channel.assign()
        return chosen

    def plain_lines(self, spanning):
        """One line per net, where it adds least met1 to the net's tracks.

        The x nearest every channel's run of terminals is a median of the runs' ends.
        """
        occupied = []
        chosen = {}
        for net in sorted(spanning):
            one = self.reach(net, spanning[net])
            ends = []
            for channel in spanning[net]:
                xs = [terminal.x for terminal in channel.terminals if terminal.net == net]
                if xs:
                    ends += [min(xs), max(xs)]
            ends.sort()
            preferred = snap(ends[(len(ends) - 1) // 2]) if ends else 0
            x = self.free_column(min(max(preferred, one[2]), one[3]), one, occupied, net)
            chosen[net] = [x]
            occupied.append((x, one[0], one[1]))
        return chosen

    def mirrored_lines(self, spanning):
        """Lines mirrored about x = 0 and clear of the centre.

        A net that is its own mirror image gets a line each side; a pair's lines sit at +x and -x.
        """
        occupied = []
        chosen = {}
        mirror = self.mirror
        singles = sorted(net for net in spanning if mirror.get(net) not in spanning)
        pairs = sorted(net for net in spanning if mirror.get(net) in spanning and net < mirror[net])
        for net in singles:
            one = self.reach(net, spanning[net])
            x = self.free_pair(CENTRE_CLEAR, one, one, occupied, net)
            chosen[net] = [-x, x]
            occupied.append((x, one[0], one[1]))
            occupied.append((-x, one[0], one[1]))
        for net in pairs:
            partner = mirror[net]
            one, other = self.reach(net, spanning[net]), self.reach(partner, spanning[partner])
            xs = [terminal.x for channel in spanning[net] for terminal in channel.terminals if terminal.net == net]
            preferred = snap(sum(xs) // len(xs)) if xs else 0
            x = self.free_pair(preferred, one, other, occupied, net)
            chosen[net], chosen[partner] = [x], [-x]
            occupied.append((x, one[0], one[1]))
            occupied.append((-x, other[0], other[1]))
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
            ranges = ", ".join(f"{channel.name} {channel.allowed[0]} nm to {channel.allowed[1]} nm"
                               for channel in channels if channel.allowed)
            raise LayoutError(f"net {net} has no x that all of its channels allow ({ranges})")
        return low, high, lo, hi

    @staticmethod
    def clear(x, low, high, occupied):
        return all(abs(x - other) >= LINE_PITCH for other, a, b in occupied if a <= high and low <= b)

    def free_column(self, preferred, one, occupied, net):
        for x in candidates(preferred):
            if one[2] <= x <= one[3] and self.clear(x, one[0], one[1], occupied):
                return x
        names = [channel.name for channel in self.channels() if net in channel.nets()]
        raise LayoutError(f"net {net}: no free met2 column within {COLUMN_TRIES // 2 * COLUMN_STEP} nm of"
                          f" x = {preferred} nm that channels {', '.join(names)} all allow")

    def free_pair(self, preferred, one, other, occupied, net):
        for x in candidates(preferred):
            if abs(x) < CENTRE_CLEAR or not (one[2] <= x <= one[3] and other[2] <= -x <= other[3]):
                continue
            if self.clear(x, one[0], one[1], occupied) and self.clear(-x, other[0], other[1], occupied):
                return x
        raise LayoutError(f"no free pair of met2 columns for net {net} and {self.mirror.get(net, net)}")

    def position(self, channel):
        for item in self.stack:
            if item is channel or (isinstance(item, Spacer) and item.channel is channel):
                return item.order
        raise LayoutError(f"channel {channel.name} is not in the floorplan")

    # drawing

    def place(self):
        """Stacks the items bottom to top.

        The guard rings are made here because only now do the channels inside them have a height.
        """
        y = 0
        for item in self.stack:
            item.y = y
            y += item.height
            if isinstance(item, Spacer) and item.channel and item.channel.fixed:
                item.channel.fixed["y"] = item.y + item.channel.fixed["offset"]
        for row, net, (x0, x1) in self.ringed:
            inner = (x0, row.below.y, x1, row.above.y + row.above.height)
            element, _ = row.placed[0]
            row.ring = guard_ring("p" if element.polarity == "n" else "n", net, inner)
            self.rings.append(row.ring)

    def draw(self):
        canvas = self.canvas
        for item in self.stack:
            if isinstance(item, Row):
                item.draw(canvas)
        half = TRACK_WIDTH // 2
        rows = {item.order: item for item in self.stack if isinstance(item, Row)}
        for channel in self.channels():
            if not channel.fixed:
                for net, pieces in channel.pieces.items():
                    for index, x0, x1 in pieces:
                        yc = channel.index_y(index)
                        canvas.box("met1", x0, yc - half, x1, yc + half)
                for _, _, index in channel.crossings:
                    self.crossover(channel.index_y(index), channel.index_y(index + 1))
            for terminal in channel.terminals:
                self.strap(channel, terminal, rows)
        for net, xs in self.lines().items():
            for x in xs:
                ys = [channel.track_y(net, x) for channel in self.channels() if x in channel.landings.get(net, ())]
                for yc in ys:
                    canvas.square("via", x, yc, rules.VIA)
                canvas.box("met2", x - LINE_WIDTH // 2, min(ys) - LINE_END, x + LINE_WIDTH - LINE_WIDTH // 2,
                           max(ys) + LINE_END)
        for ring in self.rings:
            ring.draw(canvas)
        self.merge_wells()

    def crossover(self, lower, upper):
        """The met1 jog of the lower net and the met2 bridge of the upper one between tracks at lower and upper."""
        canvas = self.canvas
        half = TRACK_WIDTH // 2
        canvas.box("met1", -JOG, lower - half, JOG, upper + half)
        canvas.square("via", -BRIDGE, upper, rules.VIA)
        canvas.square("via", BRIDGE, lower, rules.VIA)
        band = LINE_WIDTH // 2
        canvas.box("met2", -BRIDGE - BRIDGE_PAD, lower - band, -BRIDGE + BRIDGE_PAD, upper + band)
        canvas.box("met2", -BRIDGE - BRIDGE_PAD, lower - band, BRIDGE + BRIDGE_PAD, lower + band)

    def lines(self):
        found = defaultdict(list)
        for channel in self.channels():
            for net, xs in channel.landings.items():
                found[net].extend(x for x in xs if x not in found[net])
        return found

    def strap(self, channel, terminal, rows):
        """li from an element's strap end to its track, with an mcon on the track."""
        canvas = self.canvas
        half = rules.LI_WIDTH // 2
        yc = channel.track_y(terminal.net, terminal.x)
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
                if port in channel.pieces and not channel.fixed:
                    index, x0, x1 = channel.pieces[port][0]
                    label(self.canvas, "met1", port, snap((x0 + x1) // 2), channel.index_y(index))
                    break
            else:
                raise LayoutError(f"port {port} reaches no met1 track")

    def claim(self, devices, polarity, row):
        """Marks devices as placed in row, which holds one polarity."""
        for one in devices:
            if one.name in self.claimed:
                raise LayoutError(f"{one.name} is placed twice")
            if one.polarity != polarity:
                raise LayoutError(f"{one.name} is not {polarity}-type and can't sit in row {row}")
            self.claimed.add(one.name)

    def finish(self, subckt):
        """Routes, places, draws and labels the cell once every device of subckt is claimed."""
        missing = [one.name for one in subckt.devices if one.name not in self.claimed]
        if missing:
            raise LayoutError(f"{subckt.name}: no place for {', '.join(missing)}")
        self.route()
        self.place()
        self.draw()
        self.label_ports(subckt.ports)
        return self
