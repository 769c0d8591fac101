import math

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
    "met4.label": (71, 5),
}

# FET GEOMETRY
CONTACT = 0.17
END = 0.29            # diffusion beyond the outer gate, contact included
COLUMN = 0.15         # first contact column centre from the diffusion edge
GAP = 0.28            # diffusion between two gates, contact included
ENDCAP = 0.13
BAR_OFFSET = 0.25     # gate bar above the diffusion
BAR = 0.33

# ROUTING
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.26
TRUNK_WIDTH = 0.4


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.index[layer + ".label"]).insert(db.DText(text, snap(x), snap(y)))

    def merge(self, layer):
        region = db.Region(self.cell.shapes(self.index[layer]))
        region.merge()
        self.cell.shapes(self.index[layer]).clear()
        self.cell.shapes(self.index[layer]).insert(region)

    def write(self, path):
        for layer in ("nwell", "nsdm", "psdm", "lvtn", "npc", "rpm"):
            self.merge(layer)
        self.layout.write(path)

    # VIAS
    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.box("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


class Terminal:

    def __init__(self, x, y, net, up):
        self.x = snap(x)
        self.y = snap(y)
        self.net = net
        self.up = up


def contact_column(drawing, x, bottom, top):
    count = max(1, int((top - bottom - 0.12 - CONTACT) / 0.34 + 1e-6) + 1)
    span = CONTACT + (count - 1) * 0.34
    start = snap_down(bottom + (top - bottom - span) / 2)
    for k in range(count):
        y = start + k * 0.34
        drawing.box("licon", x - 0.085, y, x + 0.085, y + CONTACT)
    vias = max(1, int((span - CONTACT) / 0.36 + 1e-6) + 1)
    via_start = snap_down(start + (span - CONTACT - (vias - 1) * 0.36) / 2)
    for k in range(vias):
        y = via_start + k * 0.36
        drawing.box("mcon", x - 0.085, y, x + 0.085, y + CONTACT)
    drawing.box("li1", x - 0.085, start - 0.08, x + 0.085, start + span + 0.08)
    top = max(start + span + 0.06, start - 0.06 + 0.37)
    drawing.box("met1", x - 0.115, start - 0.06, x + 0.115, top)
    return top


def fet_width(fingers, length):
    return snap(2 * COLUMN + fingers * (length + GAP))


def fet(drawing, x0, y0, kind, width, length, columns, gates, lvt=False):
    """Draw a multi-finger FET. columns: the net of each source or drain column, left to
    right. gates: one net for every finger, or (first, last, net) groups of fingers that
    share a gate bar. Returns the terminals and the diffusion box."""
    fingers = len(columns) - 1
    pitch = length + GAP
    right = x0 + fet_width(fingers, length)
    top = y0 + width
    drawing.box("diff", x0, y0, right, top)
    drawing.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
    if lvt:
        drawing.box("lvtn", x0 - 0.18, y0 - 0.18, right + 0.18, top + 0.18)

    terminals = []
    for index, net in enumerate(columns):
        x = x0 + COLUMN + index * pitch
        terminals.append(Terminal(x, contact_column(drawing, x, y0, top), net, False))

    if isinstance(gates, str):
        gates = [(0, fingers - 1, gates)]
    bar_bottom = top + BAR_OFFSET
    bar_top = bar_bottom + BAR
    for first, last, net in gates:
        left = x0 + END + first * pitch
        finger_right = x0 + END + last * pitch + length
        for finger in range(first, last + 1):
            gate_left = x0 + END + finger * pitch
            drawing.box("poly", gate_left, y0 - ENDCAP, gate_left + length, bar_bottom)
        centre = snap((left + finger_right) / 2)
        drawing.box("poly", min(left, centre - 0.165), bar_bottom, max(finger_right, centre + 0.165), bar_top)
        y = (bar_bottom + bar_top) / 2
        drawing.square("licon", centre, y, CONTACT)
        drawing.square("mcon", centre, y, CONTACT)
        drawing.box("li1", centre - 0.085, bar_bottom, centre + 0.085, bar_top)
        drawing.box("met1", centre - 0.115, y - 0.145, centre + 0.115, y + 0.145)
        drawing.box("npc", centre - 0.185, y - 0.185, centre + 0.185, y + 0.185)
        terminals.append(Terminal(centre, y + 0.145, net, True))
    return terminals, (x0, y0, right, top)


def tap(drawing, x0, y0, kind, height, net):
    """A substrate (kind n, in a row of nfets) or well (kind p) tap column."""
    right = x0 + 0.41
    drawing.box("tap", x0, y0, right, y0 + height)
    drawing.box("nsdm" if kind == "p" else "psdm", x0 - 0.125, y0 - 0.125, right + 0.125, y0 + height + 0.125)
    top = contact_column(drawing, x0 + 0.205, y0, y0 + height)
    return [Terminal(x0 + 0.205, top, net, False)], (x0, y0, right, y0 + height)


def resistor(drawing, x0, yc, length, nets):
    head = 2.1
    end = x0 + 2 * head + length
    drawing.box("poly", x0, yc - 0.175, end, yc + 0.175)
    drawing.box("polyres", x0 + head, yc - 0.175, end - head, yc + 0.175)
    drawing.box("npc", x0 - 0.095, yc - 0.27, end + 0.095, yc + 0.27)
    drawing.box("psdm", x0 - 0.11, yc - 0.285, end + 0.11, yc + 0.285)
    drawing.box("rpm", x0 - 0.2, yc - 0.635, end + 0.2, yc + 0.635)
    terminals = []
    for left, net in ((x0, nets[0]), (end - 2.16, nets[1])):
        drawing.box("licon", left + 0.08, yc - 0.095, left + 2.08, yc + 0.095)
        drawing.box("li1", left, yc - 0.175, left + 2.16, yc + 0.175)
        for k in range(5):
            drawing.square("mcon", left + 0.36 + k * 0.36, yc, CONTACT)
        drawing.box("met1", left + 0.245, yc - 0.145, left + 1.915, yc + 0.145)
        terminals.append(Terminal(left + 1.08, yc + 0.145, net, True))
    return terminals, (x0, yc - 0.175, end, yc + 0.175)


def mim(drawing, x0, y0, size):
    """A cap_mim_m3_1 top plate with its via3 field and met4; the met3 plate is drawn apart."""
    drawing.box("capm", x0, y0, x0 + size, y0 + size)
    drawing.box("met4", x0 + 0.2, y0 + 0.2, x0 + size - 0.2, y0 + size - 0.2)
    count = int((size - 1.0) / 1.0) + 1
    for i in range(count):
        for j in range(count):
            drawing.square("via3", x0 + 0.5 + i * 1.0 + 0.1, y0 + 0.5 + j * 1.0 + 0.1, 0.2)


# ROUTING
# Each row of devices sends its sources and drains down, and its gates up, on met1 stubs
# into horizontal met2 tracks. Nets that leave a channel climb on vertical met3 trunks.

class Channel:
    def __init__(self, tracks):
        self.tracks = [entry if isinstance(entry, list) else [entry] for entry in tracks]
        self.terminals = []
        self.bottom = None

    def height(self):
        return len(self.tracks) * TRACK_PITCH + 0.6

    def nets(self):
        return [net for entry in self.tracks for net in entry]

    def track_y(self, net):
        for index, entry in enumerate(self.tracks):
            if net in entry:
                return snap(self.bottom + 0.3 + TRACK_PITCH / 2 + index * TRACK_PITCH)
        raise KeyError(f"net {net} has no track in this channel")


def route(drawing, channels, trunks, extents):
    """Stubs, tracks and trunks. trunks gives each climbing net its met3 x; extents stretch
    a trunk beyond its channels (to reach a capacitor plate)."""
    spans = {}
    for channel in channels:
        ranges = {}
        for terminal in channel.terminals:
            y = channel.track_y(terminal.net)
            drawing.box("met1", terminal.x - 0.115, terminal.y, terminal.x + 0.115, y)
            drawing.via1(terminal.x, y)
            ranges.setdefault(terminal.net, []).append(terminal.x)
        for net in channel.nets():
            if net not in ranges and net not in trunks:
                raise ValueError(f"track {net} is empty")
            xs = list(ranges.get(net, []))
            y = channel.track_y(net)
            if net in trunks:
                xs.append(trunks[net])
                drawing.via2(trunks[net], y)
                spans.setdefault(net, []).append(y)
            ranges[net] = (min(xs) - 0.2, max(xs) + 0.2)
            drawing.box("met2", ranges[net][0], y - TRACK_WIDTH / 2, ranges[net][1], y + TRACK_WIDTH / 2)
        for entry in channel.tracks:
            pieces = sorted(ranges[net] for net in entry)
            for (_, first_right), (second_left, _) in zip(pieces, pieces[1:]):
                if second_left - first_right < 0.5:
                    raise ValueError(f"shared track {entry} overlaps")
    for net, ys in spans.items():
        low, high = min(ys), max(ys)
        if net in extents:
            low, high = min(low, extents[net][0]), max(high, extents[net][1])
        if len(ys) < 2 and net not in extents:
            continue
        x = trunks[net]
        drawing.box("met3", x - TRUNK_WIDTH / 2, low - 0.2, x + TRUNK_WIDTH / 2, high + 0.2)
    return spans


# ROWS

def fet_spec(width, length, columns, gates, lvt=False):
    return {"width": width, "length": length, "columns": columns, "gates": gates, "lvt": lvt}


def spec_width(spec):
    if "tap" in spec:
        return 0.41
    return fet_width(len(spec["columns"]) - 1, spec["length"])


class Row:
    def __init__(self, kind, items, bottom=None, top=None):
        self.kind = kind
        self.items = items          # (x, spec) pairs
        self.bottom = bottom
        self.top = top
        self.boxes = []

    def height(self):
        return max(spec.get("width", 0.0) for _, spec in self.items)

    def draw(self, drawing, y0):
        terminals = []
        height = self.height()
        for x, spec in self.items:
            if "tap" in spec:
                found, box = tap(drawing, x, y0, self.kind, min(height, 2.0), spec["tap"])
            else:
                found, box = fet(drawing, x, y0, self.kind, spec["width"], spec["length"],
                                 spec["columns"], spec["gates"], spec["lvt"])
            terminals += found
            self.boxes.append(box)
        if self.kind == "p":
            drawing.box("nwell", min(b[0] for b in self.boxes) - 0.25, y0 - 0.25,
                        max(b[2] for b in self.boxes) + 0.25, y0 + max(height, 0.5) + 0.25)
        for terminal in terminals:
            channel = self.top if terminal.up else self.bottom
            channel.terminals.append(terminal)
        return y0 + height + BAR_OFFSET + BAR


def sequence(x0, specs, gap=1.0):
    """Place specs left to right from x0; returns (x, spec) pairs and the right edge."""
    items = []
    x = x0
    for spec in specs:
        items.append((snap(x), spec))
        x += spec_width(spec) + gap
    return items, x - gap


def stack(drawing, rows, y0):
    """Stack rows and their channels upwards from y0; returns the top."""
    y = y0
    for row in rows:
        if row.bottom is not None and row.bottom.bottom is None:
            row.bottom.bottom = snap(y)
            y += row.bottom.height()
        y = row.draw(drawing, snap(y + 0.6)) + 0.4
        if row.top is not None and row.top.bottom is None:
            row.top.bottom = snap(y)
            y += row.top.height()
    return y
