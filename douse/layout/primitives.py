"""Drawn SKY130 primitives in klayout.db: transistor fingers, taps, guard rings, vias and labels."""

import math
from dataclasses import dataclass

import klayout.db as kdb

from douse.kit import DEVICES, KITS, KitError, least_length
from douse.layout import rules


class LayoutError(Exception):
    pass


DRAWN = ("nfet_01v8_lvt", "pfet_01v8_lvt")
METALS = ("li", "met1", "met2", "met3")

# derived pitches
END_COLUMN = rules.LICON_GATE_SPACE + rules.LICON + rules.LICON_DIFF_ENCLOSURE_END
INNER_COLUMN = rules.LICON + 2 * rules.LICON_GATE_SPACE
LICON_PITCH = rules.LICON + rules.LICON_SPACE
# The gate contact sits this far above the diffusion so that its li pad clears the source and drain straps.
GATE_CONTACT_GAP = max(
    rules.POLY_LICON_DIFF_SPACE,
    rules.POLY_LICON_PDIFF_SPACE,
    -rules.LICON_DIFF_ENCLOSURE + 2 * rules.LI_ENCLOSURE_END + rules.LI_SPACE,
)
GATE_TOP = GATE_CONTACT_GAP + rules.LICON + max(rules.LICON_POLY_ENCLOSURE_END, rules.NPC_ENCLOSURE)
TAP_WIDTH = rules.LICON + 2 * rules.LICON_TAP_ENCLOSURE
TAP_MIN_HEIGHT = rules.LICON + 2 * rules.LICON_DIFF_ENCLOSURE
RING_CLEARANCE = rules.DIFF_SPACE

# met1 tracks and met2 lines carry mcon and via1 landings
TRACK_WIDTH = max(rules.MCON + 2 * rules.MCON_MET1_ENCLOSURE, rules.VIA + 2 * rules.VIA_MET1_ENCLOSURE)
TRACK_END = max(rules.MCON // 2 + rules.MCON_MET1_ENCLOSURE_END, rules.VIA // 2 + rules.VIA_MET1_ENCLOSURE_END)
TRACK_PITCH = TRACK_WIDTH + rules.MET1_SPACE
LINE_WIDTH = rules.VIA + 2 * rules.VIA_MET2_ENCLOSURE
LINE_END = rules.VIA // 2 + rules.VIA_MET2_ENCLOSURE_END
LINE_PITCH = LINE_WIDTH + rules.MET2_SPACE


def nm(value, what):
    """um to whole nm on the manufacturing grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LayoutError(f"{what} must be a length in um, not {value!r}")
    exact = value * 1000
    whole = round(exact)
    if abs(exact - whole) > 1e-6 or whole % rules.GRID:
        raise LayoutError(f"{what} = {value} um is off the {rules.GRID} nm grid")
    return whole


def snap(value):
    return value // rules.GRID * rules.GRID


def check_kit(kit):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; Douse draws for {', '.join(KITS)}")


def check_device(device):
    if device not in DRAWN:
        raise KitError(f"unknown device {device!r}; Douse draws {', '.join(DRAWN)}")
    return DEVICES[device]["polarity"]


def check_net(net, what):
    if not isinstance(net, str) or not net or any(character.isspace() for character in net):
        raise LayoutError(f"{what} needs a net name, not {net!r}")


class Canvas:
    """One flat cell at 1 nm per database unit."""

    def __init__(self, name, kit="sky130"):
        check_kit(kit)
        check_net(name, "the cell")
        self.layout = kdb.Layout()
        self.layout.dbu = rules.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in rules.LAYERS.items()}

    def index(self, layer):
        if layer not in self.layers:
            raise LayoutError(f"unknown layer {layer!r}")
        return self.layers[layer]

    def box(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if not isinstance(value, int) or value % rules.GRID:
                raise LayoutError(f"{layer} box ({x0}, {y0}, {x1}, {y1}) is off the {rules.GRID} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{layer} box ({x0}, {y0}, {x1}, {y1}) is empty")
        self.cell.shapes(self.index(layer)).insert(kdb.Box(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        """A size x size box centred on (x, y)."""
        self.box(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)

    def well(self, x0, y0, x1, y1):
        """An n-well around the box, grown by its enclosure and to at least nwell.1 across."""
        grow = rules.NWELL_ENCLOSURE
        x0, y0, x1, y1 = x0 - grow, y0 - grow, x1 + grow, y1 + grow
        wide = max(0, rules.NWELL_WIDTH - (x1 - x0))
        high = max(0, rules.NWELL_WIDTH - (y1 - y0))
        pad_x, pad_y = even(wide) // 2, even(high) // 2
        self.box("nwell", x0 - pad_x, y0 - pad_y, x1 + pad_x, y1 + pad_y)

    def region(self, layer):
        return kdb.Region(self.cell.begin_shapes_rec(self.index(layer))).merged()

    def replace(self, layer, region):
        shapes = self.cell.shapes(self.index(layer))
        shapes.clear()
        shapes.insert(region)

    def text(self, layer, string, x, y):
        self.cell.shapes(self.index(layer)).insert(kdb.Text(string, kdb.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))


def licon_rows(height, enclosure):
    """Centres of the licons in a column of the given height, at least enclosure from either end."""
    count = (height - 2 * enclosure - rules.LICON) // LICON_PITCH + 1
    if count < 1:
        raise LayoutError(f"a contact column {height} nm high holds no licon")
    span = rules.LICON + (count - 1) * LICON_PITCH
    start = snap((height - span) // 2)
    return [start + rules.LICON // 2 + k * LICON_PITCH for k in range(count)]


@dataclass(frozen=True)
class Terminal:
    """Where a strap leaves an element: side "below" for source/drain and taps, "above" for gates."""

    net: str
    x: int
    y: int
    side: str


@dataclass(frozen=True)
class FingerRow:
    """Gates across one strip of diffusion, with sources and drains shared between fingers.

    columns names the net of each diffusion column from left to right, gates the net of each gate.
    Lengths are nm, w is one finger's width.
    """

    device: str
    w: int
    l: int
    columns: tuple
    gates: tuple
    column: int = INNER_COLUMN

    @property
    def polarity(self):
        return DEVICES[self.device]["polarity"]

    @property
    def fingers(self):
        return len(self.gates)

    @property
    def length(self):
        return 2 * END_COLUMN + self.fingers * self.l + (self.fingers - 1) * self.column

    @property
    def height(self):
        return self.w

    def gate_left(self, index):
        return END_COLUMN + index * (self.l + self.column)

    def column_x(self, index):
        if index == 0:
            return END_COLUMN - rules.LICON_GATE_SPACE - rules.LICON // 2
        if index == self.fingers:
            return self.length - self.column_x(0)
        return self.gate_left(index) - self.column // 2

    def gate_contact_x(self, index):
        return self.gate_left(index) + snap((self.l - rules.LICON) // 2) + rules.LICON // 2

    @property
    def gate_contact_y(self):
        return self.w + GATE_CONTACT_GAP + rules.LICON // 2

    def flipped(self):
        return FingerRow(self.device, self.w, self.l, self.columns[::-1], self.gates[::-1], self.column)

    def terminals(self, x, y):
        found = []
        bottom = licon_rows(self.w, rules.LICON_DIFF_ENCLOSURE)[0] - rules.LICON // 2 - rules.LI_ENCLOSURE_END - rules.GRID
        for index, net in enumerate(self.columns):
            found.append(Terminal(net, x + self.column_x(index), y + bottom, "below"))
        top = self.gate_contact_y + rules.LICON // 2 + rules.LI_ENCLOSURE_END
        for index, net in enumerate(self.gates):
            found.append(Terminal(net, x + self.gate_contact_x(index), y + top, "above"))
        return found

    def draw(self, canvas, x, y):
        """Draws with the diffusion's lower left corner at (x, y)."""
        w, l = self.w, self.l
        half = rules.LICON // 2
        canvas.box("diff", x, y, x + self.length, y + w)

        # source and drain columns
        rows = licon_rows(w, rules.LICON_DIFF_ENCLOSURE)
        for index in range(len(self.columns)):
            cx = x + self.column_x(index)
            for cy in rows:
                canvas.square("licon", cx, y + cy, rules.LICON)
            canvas.box("li", cx - half, y + rows[0] - half - rules.LI_ENCLOSURE_END - rules.GRID,
                       cx + half, y + rows[-1] + half + rules.LI_ENCLOSURE_END)

        # gates with their contacts
        contact_y = y + self.gate_contact_y
        for index in range(self.fingers):
            left = x + self.gate_left(index)
            canvas.box("poly", left, y - rules.POLY_ENDCAP, left + l,
                       contact_y + half + rules.LICON_POLY_ENCLOSURE_END)
            cx = x + self.gate_contact_x(index)
            canvas.square("licon", cx, contact_y, rules.LICON)
            canvas.box("li", cx - half, contact_y - half - rules.LI_ENCLOSURE_END,
                       cx + half, contact_y + half + rules.LI_ENCLOSURE_END + rules.GRID)
        # one npc strip over every contact, since neighbouring npc boxes would sit under npc.2
        canvas.box("npc", x + self.gate_contact_x(0) - half - rules.NPC_ENCLOSURE,
                   contact_y - half - rules.NPC_ENCLOSURE,
                   x + self.gate_contact_x(self.fingers - 1) + half + rules.NPC_ENCLOSURE,
                   contact_y + half + rules.NPC_ENCLOSURE)

        # implant, threshold and well
        implant = "nsdm" if self.polarity == "n" else "psdm"
        grow = rules.IMPLANT_ENCLOSURE
        canvas.box(implant, x - grow, y - grow, x + self.length + grow, y + w + grow)
        grow = rules.LVTN_ENCLOSURE
        canvas.box("lvtn", x - grow, y - grow, x + self.length + grow, y + w + grow)
        if self.polarity == "p":
            canvas.well(x, y, x + self.length, y + w)


def finger_row(device, w, l, columns, gates, column=None, kit="sky130"):
    """A FingerRow from um sizes, refused where the kit or the contact pitch forbids it."""
    check_kit(kit)
    check_device(device)
    limits = DEVICES[device]
    if isinstance(w, (int, float)) and not isinstance(w, bool) and w < limits["min_w"] - 1e-9:
        raise LayoutError(f"{device}: W = {w} um is under the kit's minimum {limits['min_w']} um")
    if isinstance(l, (int, float)) and not isinstance(l, bool) and l < least_length(device) - 1e-9:
        raise LayoutError(f"{device}: L = {l} um is under the minimum {least_length(device)} um")
    width, length = nm(w, f"{device} W"), nm(l, f"{device} L")
    if column is None:
        spacing = INNER_COLUMN
    else:
        spacing = nm(column, "the source/drain column")
        if spacing < INNER_COLUMN:
            raise LayoutError(f"a source/drain column of {spacing} nm is under the {INNER_COLUMN} nm"
                              " that a licon with its gate spacing needs")
        if spacing % (2 * rules.GRID):
            raise LayoutError(f"a source/drain column of {spacing} nm does not centre its licon on the grid")
    columns, gates = tuple(columns), tuple(gates)
    if not gates:
        raise LayoutError(f"{device}: no gates")
    if len(columns) != len(gates) + 1:
        raise LayoutError(f"{device}: {len(gates)} gates need {len(gates) + 1} diffusion columns, not {len(columns)}")
    for net in columns + gates:
        check_net(net, device)
    return FingerRow(device, width, length, columns, gates, spacing)


def mos(device, w, l, nf, d, g, s, kit="sky130"):
    """nf fingers of one transistor, sources and drains alternating with a source at the left end."""
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise LayoutError(f"{device}: nf must be a whole number of at least 1, not {nf!r}")
    columns = [s if index % 2 == 0 else d for index in range(nf + 1)]
    return finger_row(device, w, l, columns, [g] * nf, kit=kit)


def common_centroid(fingers, source, drains, gates):
    """Column and gate nets for a matched pair A..A B..B B..B A..A with a shorted dummy at each end.

    fingers is each device's finger count, a multiple of 4, and drains and gates name device A then B.
    Returns the column nets, the gate nets and the owner of each gate ("A", "B" or "dummy").
    """
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 4 or fingers % 4:
        raise LayoutError(f"a common-centroid pair needs a multiple of 4 fingers, not {fingers!r}")
    owners = ["dummy"] + ["A"] * (fingers // 2) + ["B"] * fingers + ["A"] * (fingers // 2) + ["dummy"]
    gate_nets = [source if owner == "dummy" else gates[owner == "B"] for owner in owners]
    columns = [source]
    for index in range(1, len(owners)):
        if index % 2 == 1:
            columns.append(source)
        else:
            columns.append(drains[owners[index] == "B"])
    columns.append(source)
    return columns, gate_nets, owners


@dataclass(frozen=True)
class Tap:
    """A contacted substrate tap (polarity "p", p+ in the substrate) or well tap ("n", n+ in an n-well)."""

    polarity: str
    net: str
    width: int = TAP_WIDTH
    height: int = TAP_MIN_HEIGHT

    @property
    def length(self):
        return self.width

    def terminals(self, x, y):
        bottom = licon_rows(self.height, rules.LICON_DIFF_ENCLOSURE)[0] - rules.LICON // 2 - rules.LI_ENCLOSURE_END - rules.GRID
        return [Terminal(self.net, x + self.width // 2, y + bottom, "below")]

    def draw(self, canvas, x, y):
        half = rules.LICON // 2
        canvas.box("tap", x, y, x + self.width, y + self.height)
        rows = licon_rows(self.height, rules.LICON_DIFF_ENCLOSURE)
        cx = x + self.width // 2
        for cy in rows:
            canvas.square("licon", cx, y + cy, rules.LICON)
        canvas.box("li", cx - half, y + rows[0] - half - rules.LI_ENCLOSURE_END - rules.GRID,
                   cx + half, y + rows[-1] + half + rules.LI_ENCLOSURE_END)
        grow = rules.IMPLANT_ENCLOSURE
        canvas.box("psdm" if self.polarity == "p" else "nsdm",
                   x - grow, y - grow, x + self.width + grow, y + self.height + grow)
        if self.polarity == "n":
            canvas.well(x, y, x + self.width, y + self.height)


def tap_band(kind, polarity, net, width):
    """Checks shared by taps and rings: the polarity, the net and the band's width in nm."""
    if polarity not in ("n", "p"):
        raise LayoutError(f"a {kind} is 'p' (substrate) or 'n' (n-well), not {polarity!r}")
    check_net(net, f"a {kind}")
    width = TAP_WIDTH if width is None else nm(width, f"{kind} width")
    if width < TAP_WIDTH:
        raise LayoutError(f"a {kind} {width} nm wide is under the {TAP_WIDTH} nm that licon.7 needs")
    if width % (2 * rules.GRID):
        raise LayoutError(f"a {kind} {width} nm wide does not centre its contacts on the grid")
    return width


def tap(polarity, net, width=None, height=None):
    width = tap_band("tap", polarity, net, width)
    height = TAP_MIN_HEIGHT if height is None else nm(height, "tap height")
    if height < TAP_MIN_HEIGHT:
        raise LayoutError(f"a tap {height} nm high is under the {TAP_MIN_HEIGHT} nm that licon.5a needs")
    return Tap(polarity, net, width, height)


@dataclass(frozen=True)
class GuardRing:
    """A closed tap ring around the box inner, contacted to li and met1 all round."""

    polarity: str
    net: str
    inner: tuple
    clearance: int = RING_CLEARANCE
    width: int = TAP_WIDTH

    @property
    def tap_inner(self):
        x0, y0, x1, y1 = self.inner
        c = self.clearance
        return (x0 - c, y0 - c, x1 + c, y1 + c)

    @property
    def outer(self):
        x0, y0, x1, y1 = self.tap_inner
        w = self.width
        return (x0 - w, y0 - w, x1 + w, y1 + w)

    @property
    def centre_line(self):
        x0, y0, x1, y1 = self.tap_inner
        h = self.width // 2
        return (x0 - h, y0 - h, x1 + h, y1 + h)

    def frame(self, canvas, layer, band):
        """Four boxes, band nm wide, centred on the ring's centre line."""
        x0, y0, x1, y1 = self.centre_line
        h = band // 2
        canvas.box(layer, x0 - h, y0 - h, x1 + h, y0 + band - h)
        canvas.box(layer, x0 - h, y1 - h, x1 + h, y1 + band - h)
        canvas.box(layer, x0 - h, y0 - h, x0 + band - h, y1 + band - h)
        canvas.box(layer, x1 - h, y0 - h, x1 + band - h, y1 + band - h)

    def draw(self, canvas):
        self.frame(canvas, "tap", self.width)
        self.frame(canvas, "li", rules.LI_WIDTH)
        self.frame(canvas, "met1", TRACK_WIDTH)
        self.frame(canvas, "psdm" if self.polarity == "p" else "nsdm",
                   self.width + 2 * rules.IMPLANT_ENCLOSURE)
        if self.polarity == "n":
            canvas.well(*self.outer)

        # licons and mcons along every side, the vertical sides stopping short of the corners
        x0, y0, x1, y1 = self.centre_line
        corner = self.width // 2 + rules.LICON_SPACE + rules.LICON // 2
        for cut, pitch in (("licon", LICON_PITCH), ("mcon", rules.MCON + rules.MCON_SPACE)):
            size = rules.LICON if cut == "licon" else rules.MCON
            for position in spread(x0, x1, pitch):
                canvas.square(cut, position, y0, size)
                canvas.square(cut, position, y1, size)
            for position in spread(y0 + corner, y1 - corner, pitch):
                canvas.square(cut, x0, position, size)
                canvas.square(cut, x1, position, size)


def spread(start, stop, pitch):
    """Cut centres from start to stop at no less than pitch, on the grid."""
    if stop < start:
        return []
    count = (stop - start) // pitch + 1
    first = start + snap((stop - start - (count - 1) * pitch) // 2)
    return [first + k * pitch for k in range(count)]


def guard_ring(polarity, net, inner, clearance=None, width=None):
    """inner is the box (x0, y0, x1, y1) in nm that every enclosed shape keeps within."""
    width = tap_band("guard ring", polarity, net, width)
    if len(inner) != 4 or not all(isinstance(value, int) and value % rules.GRID == 0 for value in inner):
        raise LayoutError(f"a guard ring needs an inner box of four grid points, not {inner!r}")
    if inner[2] <= inner[0] or inner[3] <= inner[1]:
        raise LayoutError(f"a guard ring's inner box {inner} is empty")
    clearance = RING_CLEARANCE if clearance is None else nm(clearance, "ring clearance")
    if clearance < RING_CLEARANCE:
        raise LayoutError(f"a ring clearance of {clearance} nm is under the {RING_CLEARANCE} nm difftap.3 spacing")
    return GuardRing(polarity, net, tuple(inner), clearance, width)


# cut and landing sizes of a via stack, each layer's pad (width, height)
STACK = {
    "mcon": (("li", "met1"), rules.MCON),
    "via": (("met1", "met2"), rules.VIA),
    "via2": (("met2", "met3"), rules.VIA2),
}


def pad(width, *heights, area=0):
    """A landing pad's (width, height): tall enough for every cut's enclosure and for the layer's area rule."""
    return width, even(max(*heights, -(-area // width) + rules.GRID))


def side(*sizes, area=0):
    return even(max(*sizes, math.isqrt(area) + rules.GRID))


def even(value):
    """Rounded up to twice the grid, so that a centred box stays on the grid."""
    step = 2 * rules.GRID
    return -(-value // step) * step


PADS = {
    "li": pad(rules.LI_WIDTH, rules.MCON, area=rules.LI_AREA),
    "met1": pad(TRACK_WIDTH, rules.MCON + 2 * rules.MCON_MET1_ENCLOSURE_END,
                rules.VIA + 2 * rules.VIA_MET1_ENCLOSURE_END, area=rules.MET1_AREA),
    "met2": pad(max(LINE_WIDTH, rules.VIA2 + 2 * rules.VIA2_MET2_ENCLOSURE),
                rules.VIA + 2 * rules.VIA_MET2_ENCLOSURE_END, rules.VIA2 + 2 * rules.VIA2_MET2_ENCLOSURE_END,
                area=rules.MET2_AREA),
    "met3": (side(rules.VIA2 + 2 * rules.VIA2_MET3_ENCLOSURE, rules.MET3_WIDTH, area=rules.MET3_AREA),) * 2,
}


def via_stack(canvas, x, y, bottom="li", top="met2"):
    """Cuts and pads from bottom to top metal, centred on (x, y)."""
    if bottom not in METALS or top not in METALS:
        raise LayoutError(f"a via stack runs between {', '.join(METALS)}, not {bottom!r} to {top!r}")
    low, high = METALS.index(bottom), METALS.index(top)
    if high <= low:
        raise LayoutError(f"a via stack from {bottom} to {top} goes nowhere")
    if x % rules.GRID or y % rules.GRID:
        raise LayoutError(f"a via stack at ({x}, {y}) is off the grid")
    for metal in METALS[low:high + 1]:
        width, height = PADS[metal]
        canvas.box(metal, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)
    for cut, ((lower, _), size) in STACK.items():
        if low <= METALS.index(lower) < high:
            canvas.square(cut, x, y, size)


def label(canvas, metal, net, x, y):
    """A port label on the metal's pin purpose, refused where no metal lies under it."""
    if metal not in METALS:
        raise LayoutError(f"labels go on {', '.join(METALS)}, not {metal!r}")
    check_net(net, "a label")
    probe = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
    if (canvas.region(metal) & probe).is_empty():
        raise LayoutError(f"label {net} at ({x}, {y}) nm lies on no {metal}")
    canvas.box(f"{metal}_pin", x - 70, y - 70, x + 70, y + 70)
    canvas.text(f"{metal}_pin", net, x, y)
    canvas.text(f"{metal}_label", net, x, y)
