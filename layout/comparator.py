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
BAR_OFFSET = 0.2      # gate bar above the diffusion
BAR = 0.33

# TRACKS AND TRUNKS
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.26
TRUNK_WIDTH = 0.3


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


def fet(drawing, x0, y0, kind, width, length, columns, gates, lvt=False, contacts=True, inner=0):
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
        if inner:
            # contact at the end of the bar that faces the axis (inner = +1 or -1)
            centre = snap(left + 0.165) if inner > 0 else snap(finger_right - 0.165)
        drawing.box("poly", min(left, centre - 0.165), bar_bottom, max(finger_right, centre + 0.165), bar_top)
        y = (bar_bottom + bar_top) / 2
        if not contacts:
            continue
        drawing.square("licon", centre, y, CONTACT)
        drawing.square("mcon", centre, y, CONTACT)
        drawing.box("li1", centre - 0.085, bar_bottom, centre + 0.085, bar_top)
        drawing.box("met1", centre - 0.115, y - 0.185, centre + 0.115, y + 0.185)
        drawing.box("npc", centre - 0.185, y - 0.185, centre + 0.185, y + 0.185)
        terminals.append(Terminal(centre, y + 0.185, net, True))
    return terminals, (x0, y0, right, top)


def tap(drawing, x0, y0, kind, height, net):
    """A substrate (kind n, in a row of nfets) or well (kind p) tap column."""
    right = x0 + 0.41
    drawing.box("tap", x0, y0, right, y0 + height)
    drawing.box("nsdm" if kind == "p" else "psdm", x0 - 0.125, y0 - 0.125, right + 0.125, y0 + height + 0.125)
    top = contact_column(drawing, x0 + 0.205, y0, y0 + height)
    return [Terminal(x0 + 0.205, top, net, False)], (x0, y0, right, y0 + height)


def resistor(drawing, x0, yc, length, nets, width=0.35, up=True):
    """A horizontal res_high_po. Magic takes its length from the marker (66/13), so the
    marker is exactly the drawn length and the contact heads lie outside it."""
    head = 2.1
    half = width / 2
    end = x0 + 2 * head + length
    drawing.box("poly", x0, yc - half, end, yc + half)
    drawing.box("polyres", x0 + head, yc - half, end - head, yc + half)
    drawing.box("npc", x0 - 0.095, yc - half - 0.095, end + 0.095, yc + half + 0.095)
    drawing.box("psdm", x0 - 0.11, yc - half - 0.11, end + 0.11, yc + half + 0.11)
    drawing.box("rpm", x0 - 0.2, yc - max(half + 0.2, 0.635), end + 0.2, yc + max(half + 0.2, 0.635))
    terminals = []
    for left, net in ((x0, nets[0]), (end - 2.16, nets[1])):
        drawing.box("licon", left + 0.08, yc - 0.095, left + 2.08, yc + 0.095)
        drawing.box("li1", left, yc - max(half, 0.175), left + 2.16, yc + max(half, 0.175))
        for k in range(5):
            drawing.square("mcon", left + 0.36 + k * 0.36, yc, CONTACT)
        drawing.box("met1", left + 0.245, yc - 0.145, left + 1.915, yc + 0.145)
        terminals.append(Terminal(left + 1.08, yc + (0.145 if up else -0.145), net, up))
    return terminals, (x0, yc - half, end, yc + half)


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

STUBS = {}


class Channel:
    """Horizontal met2 tracks between two rows, with a supply track at each edge so that
    no net couples into the next channel. The two nets of a mirrored pair share a track
    where their spans allow, with an empty slot each side. Where they overlap, they are
    stacked about a supply track. Beside mirrored rows every other signal track lies
    between two supply tracks."""

    def __init__(self, terminals, trunks, mirrors):
        self.terminals = terminals
        self.bottom = None
        spans = {}
        for terminal in terminals:
            spans.setdefault(terminal.net, []).append(terminal.x)
        for supply in ("vss", "vdd"):
            spans.setdefault(supply, [])
        for net, xs in spans.items():
            xs += places(trunks, net)
        self.ranges = {net: (min(xs) - 0.2, max(xs) + 0.2) for net, xs in spans.items()}

        shared, stacked, central, loose = [], [], [], []
        placed = {"vss", "vdd"}
        for net in spans:
            if net in placed:
                continue
            partner = mirrors.get(net)
            if partner in spans:
                first, second = sorted((self.ranges[net], self.ranges[partner]))
                if second[0] - first[1] >= 0.5:
                    shared.append([net, partner])
                else:
                    stacked.append((net, partner))
                placed.update((net, partner))
            else:
                left, right = self.ranges[net]
                (central if abs(left + right) < 0.6 else loose).append([net])
                placed.add(net)
        # Of a stacked pair, the net with more stub metal so far takes the slot nearer
        # the row, so that both end with about the same.
        upward = any(terminal.up for terminal in terminals)
        lower, upper = [], []
        for first, second in stacked:
            near, far = (first, second) if STUBS.get(first, 0) >= STUBS.get(second, 0) else (second, first)
            STUBS[far] = STUBS.get(far, 0) + sum(t.net == far for t in terminals)
            low, high = far, near
            lower.insert(0, [low])
            upper.append([high])
        if mirrors and shared and not (loose or central or stacked):
            # Only pairs that share tracks: the neighbouring channels' edge tracks
            # shield them, and a supply gets a track only if a device needs it.
            used = {terminal.net for terminal in terminals}
            self.tracks = [[net] for net in ("vss", "vdd") if net in used]
            for entry in shared:
                self.tracks += [entry, []]
            self.tracks.pop()
            self.face(upward)
            return
        supplies = iter([["vss"], ["vdd"]] * 64)
        self.tracks = [next(supplies)]
        if not mirrors:
            self.tracks += loose + central + [next(supplies)]
            self.face(upward)
            return
        for entry in loose + central:
            self.tracks += [entry, next(supplies)]
        if stacked:
            self.tracks += lower + [next(supplies)] + upper + [next(supplies)]
        if shared:
            self.tracks += [track for entry in shared for track in ([], entry)] + [[], next(supplies)]
        self.face(upward)

    def face(self, upward):
        """Gates come from below: turn the order so that pairs lie nearest their row."""
        if upward:
            self.tracks.reverse()

    def height(self):
        return len(self.tracks) * TRACK_PITCH + 0.6

    def track_index_y(self, index):
        return snap(self.bottom + 0.3 + TRACK_PITCH / 2 + index * TRACK_PITCH)

    def track_y(self, net):
        for index, entry in enumerate(self.tracks):
            if net in entry:
                return self.track_index_y(index)
        raise KeyError(f"net {net} has no track in this channel")


def places(trunks, net):
    """A net may climb on one trunk or on a symmetric set of them."""
    where = trunks.get(net, ())
    return list(where) if isinstance(where, (tuple, list)) else [where]


def route(drawing, channels, trunks, extents):
    """Stubs, tracks and trunks. trunks gives each climbing net its met3 x; extents stretch
    a trunk beyond its channels (to reach a capacitor plate)."""
    spans = {}
    for channel in channels:
        for terminal in channel.terminals:
            y = channel.track_y(terminal.net)
            drawing.box("met1", terminal.x - 0.115, terminal.y, terminal.x + 0.115, y)
            drawing.via1(terminal.x, y)
        for index, entry in enumerate(channel.tracks):
            y = channel.track_index_y(index)
            for net in entry:
                left, right = channel.ranges[net]
                drawing.box("met2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
                for x in places(trunks, net):
                    drawing.via2(x, y)
                    spans.setdefault((net, x), []).append(y)
    for key, ys in spans.items():
        low, high = min(ys), max(ys)
        if key[0] in extents:
            low, high = min(low, extents[key[0]][0]), max(high, extents[key[0]][1])
        spans[key] = (low - 0.2, high + 0.2)

    # mirrored trunks are drawn over the same height
    for (net, x), (low, high) in list(spans.items()):
        partner = (MIRRORS.get(net), -x)
        if partner in spans:
            other = spans[partner]
            spans[(net, x)] = (min(low, other[0]), max(high, other[1]))
    for (net, x), (low, high) in spans.items():
        for (other, other_x), (other_low, other_high) in spans.items():
            if other != net and abs(x - other_x) < 0.8 and low < other_high and other_low < high:
                raise ValueError(f"trunks {net} and {other} collide")
        drawing.box("met3", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
    return spans


# ROWS

def fet_spec(width, length, columns, gates, lvt=False):
    return {"width": width, "length": length, "columns": columns, "gates": gates, "lvt": lvt}


def resistor_spec(length, width, nets):
    return {"resistor": nets, "length": length, "bar": width}


def spec_width(spec):
    if "tap" in spec:
        return 0.41
    if "resistor" in spec:
        return 4.2 + spec["length"]
    return fet_width(len(spec["columns"]) - 1, spec["length"])


class Row:
    def __init__(self, kind, items, matched=False, joined=()):
        self.kind = kind
        self.items = items          # (x, spec) pairs
        self.joined = joined        # gate nets whose bars are joined along each half
        self.matched = matched      # mirrored halves, whose channels keep pairs symmetric
        self.boxes = []

    def height(self):
        return max(1.3 if "resistor" in spec else spec.get("width", 0.0) for _, spec in self.items)

    def draw(self, drawing, y0):
        terminals = []
        height = self.height()
        self.boxes = []
        nearest = []
        for net in self.joined:
            for side in (-1, 1):
                found = [(x, spec) for x, spec in self.items
                         if spec.get("gates") == net and (x + spec_width(spec) / 2) * side > 0]
                if found:
                    nearest.append(min(found, key=lambda item: abs(item[0] + spec_width(item[1]) / 2)))
        for x, spec in self.items:
            if "tap" in spec:
                found, box = tap(drawing, x, y0, self.kind, min(max(height, 0.42), 2.0), spec["tap"])
            elif "resistor" in spec:
                found, box = resistor(drawing, x, y0 + 0.65, spec["length"], spec["resistor"],
                                      spec["bar"], up=False)
            else:
                joined = spec["gates"] in self.joined
                inner = (1 if x > 0 else -1) if joined else 0
                found, box = fet(drawing, x, y0, self.kind, spec["width"], spec["length"],
                                 spec["columns"], spec["gates"], spec["lvt"],
                                 contacts=not joined or (x, spec) in nearest, inner=inner)
            terminals += found
            self.boxes.append(box)
        if self.kind == "p":
            drawing.box("nwell", min(b[0] for b in self.boxes) - 0.25, y0 - 0.25,
                        max(b[2] for b in self.boxes) + 0.25, y0 + max(height, 0.5) + 0.25)

        # In each half, the gate bars of the joined nets run on as one poly strip, and
        # only the contact nearest the axis is wired.
        for net in self.joined:
            for side in (-1, 1):
                found = [(x, spec) for x, spec in self.items
                         if spec.get("gates") == net and (x + spec_width(spec) / 2) * side > 0]
                if len(found) < 2:
                    continue
                bar_bottom = y0 + found[0][1]["width"] + BAR_OFFSET
                drawing.box("poly", min(x for x, _ in found) + END, bar_bottom,
                            max(x + spec_width(spec) for x, spec in found) - END, bar_bottom + BAR)
        return terminals

    def top(self, y0):
        return y0 + self.height() + BAR_OFFSET + BAR


def sequence(x0, specs, gap=1.0):
    """Place specs left to right from x0; returns (x, spec) pairs and the right edge."""
    items = []
    x = x0
    for spec in specs:
        items.append((snap(x), spec))
        x += spec_width(spec) + gap
    return items, x - gap


def stack(drawing, rows, y0, trunks, mirrors):
    """Stack rows with a channel below (sources and drains) and above (gates) each."""
    channels = []
    y = y0
    for index, row in enumerate(rows):
        scratch = Drawing("scratch")
        terminals = row.draw(scratch, 0.0)
        down = [t for t in terminals if not t.up]
        up = [t for t in terminals if t.up]
        pairs = mirrors if row.matched else {}
        below = Channel(down, trunks, pairs)
        below.bottom = snap(y)
        y += below.height()
        y0_row = snap(y + 0.6)
        found = row.draw(drawing, y0_row)
        below.terminals = [t for t in found if not t.up]
        above = Channel(up, trunks, pairs)
        above.terminals = [t for t in found if t.up]
        y = row.top(y0_row) + 0.4
        above.bottom = snap(y)
        y += above.height()
        channels += [below, above]
    return channels, y


# SYMMETRY
# The left half carries outp and its own nets, the right half their partners. Right-half
# devices are drawn once and mirrored, so that both outputs see the same parasitics.

PAIRS = [("outp", "outn"), ("dp", "dn"), ("sourcep", "sourcen"), ("sp_s", "sn_s"), ("latchn", "latchp"),
         ("set", "reset"), ("qb", "qi"), ("mid2", "mid1"), ("comp", "qdummy"), ("inp", "inn"),
         ("stackp1", "stackn1"), ("stackp2", "stackn2")]
PAIRS += [(f"sp{bit}", f"sn{bit}") for bit in range(6)]
MIRRORS = dict(PAIRS + [(right, left) for left, right in PAIRS])


def mirrored(spec):
    if "tap" in spec:
        return spec
    if "resistor" in spec:
        return dict(spec, resistor=tuple(MIRRORS.get(net, net) for net in reversed(spec["resistor"])))
    columns = spec.get("twin") or [MIRRORS.get(net, net) for net in reversed(spec["columns"])]
    fingers = len(columns) - 1
    gates = spec["gates"]
    if isinstance(gates, str):
        gates = MIRRORS.get(gates, gates)
    else:
        gates = [(fingers - 1 - last, fingers - 1 - first, MIRRORS.get(net, net)) for first, last, net in gates]
    return dict(spec, columns=columns, gates=gates)


def with_taps(specs, supply, reach=13.0, gap=1.0):
    """Insert taps so that no diffusion lies further than reach from one (latch-up rule)."""
    result = []
    run = 0.0
    for spec in specs:
        width = spec_width(spec) + gap
        if run + width > reach:
            result.append({"tap": supply})
            run = 0.0
        result.append(spec)
        run += width
    return result


def symmetric(kind, centre=(), right=(), right_extra=(), left_extra=(), gap=1.0, extra_gap=2.0,
              joined=()):
    """Centre devices about x = 0, right-half devices mirrored to the left, then the
    unpaired devices and a tap at each end."""
    supply = "vdd" if kind == "p" else "vss"
    right = with_taps(right, supply)
    width = sum(spec_width(spec) for spec in centre) + gap * (len(centre) - 1)
    items, edge = sequence(-snap(width / 2), centre, gap) if centre else ([], -0.5)
    halves, edge = sequence(edge + gap, right, gap) if right else ([], edge)
    items += halves
    items += [(snap(-x - spec_width(spec)), mirrored(spec)) for x, spec in halves]
    items.append((snap(edge + gap), {"tap": supply}))
    items.append((snap(-edge - gap - 0.41), {"tap": supply}))
    edge += gap + 0.41
    if right_extra:
        extra, _ = sequence(edge + extra_gap, list(right_extra) + [{"tap": supply}], gap)
        items += extra
    x = -edge - extra_gap
    for spec in (list(left_extra) + [{"tap": supply}]) if left_extra else []:
        x -= spec_width(spec)
        items.append((snap(x), spec))
        x -= gap
    return Row(kind, items, matched=True, joined=joined)


def plain(kind, specs, gap=1.0):
    supply = "vdd" if kind == "p" else "vss"
    specs = [{"tap": supply}] + with_taps(specs, supply) + [{"tap": supply}]
    width = sum(spec_width(spec) for spec in specs) + gap * (len(specs) - 1)
    items, _ = sequence(-snap(width / 2), specs, gap)
    return Row(kind, items)


# COMPARATOR
# Every finger has the width of one schematic device, because the models are binned by
# width: the tail drawn as 4 um fingers against its 2 um bias diode ran about 20 % low.

def bias_rows():
    m1 = fet_spec(8.0, 1.0, ["vss", "ny"] * 4 + ["vss"], "nx", lvt=True)   # each 64 um device as 8 fingers
    m2 = fet_spec(4.0, 1.0, ["vbp", "nx"], "ny")
    m6 = fet_spec(4.0, 0.5, ["nstart", "vss"], "nx", lvt=True)
    m7 = fet_spec(1.0, 0.5, ["vdd", "ny"], "nstart")
    m3 = fet_spec(2.0, 1.0, ["vdd", "vbp"], "vbp")
    m4 = fet_spec(2.0, 1.0, ["ny", "vdd"], "vbp")
    m5 = fet_spec(0.42, 4.0, ["vdd", "nstart"], "ny")
    return [plain("n", [m1, m1, m2, m6, m7, m1, m1]), plain("p", [m3, m4, m5])]


DRIVERS = [(f"t{bit}", f"bitb{bit}", f"sn{bit}", f"sp{bit}", size)
           for bit, size in zip(range(5, -1, -1), (8, 4, 2, 1, 1, 1))]
DRIVERS.append(("search", "bitb_search", "search_on", "search_off", 1))


def driver_rows():
    nfets, pfets = [], []
    for bit, inverted, on, off, size in DRIVERS:
        nfets.append(fet_spec(0.65, 0.15, ["vss", inverted], bit))
        pfets.append(fet_spec(1.0, 0.15, ["vdd", inverted], bit))
        for output, gate in ((on, inverted), (off, on)):
            nfets.append(fet_spec(snap(0.65 * size), 0.15, ["vss", output], gate))
            pfets.append(fet_spec(size, 0.15, ["vdd", output], gate))
    return [plain("n", nfets), plain("p", pfets)]


def preamp_rows():
    tail_units = fet_spec(2.0, 1.0, ["tailsrc", "vdd"] * 4 + ["tailsrc"], "vbp")   # 8 of the 32 units
    switch = fet_spec(8.0, 0.15, ["tailsrc", "tail"], "gate")
    inverter_p = fet_spec(2.0, 0.15, ["vdd", "clkb"], "clkc")
    gate_latch_p = fet_spec(0.5, 0.15, ["vdd", "gate"], "latchp")
    gate_clock_p = fet_spec(1.0, 0.15, ["vdd", "gate"], "clkc")
    tail_row = symmetric("p", centre=[switch], right=[gate_latch_p, tail_units, tail_units],
                         right_extra=[inverter_p, gate_clock_p])

    # tail and drain resets with the source degeneration
    tail_reset = fet_spec(0.42, 0.15, ["tail", "vss"], "clkb")
    degeneration = resistor_spec(0.52, 0.57, ("tail", "sourcen"))
    drain_reset = fet_spec(0.42, 0.15, ["dn", "vss"], "clkb")
    inverter_n = fet_spec(1.3, 0.15, ["vss", "clkb"], "clkc")

    # tail gate stacks, one each side with the latch inputs in mirrored order
    stack = [fet_spec(1.0, 0.15, ["gate", "stackp1"], "latchp"),
             fet_spec(1.0, 0.15, ["stackp1", "stackp2"], "latchn"),
             fet_spec(2.0, 0.15, ["stackp2", "vss"], "clkc")]
    source_row = symmetric("n", centre=[tail_reset], right=[degeneration, drain_reset] + stack,
                           right_extra=[inverter_n])

    # common-centroid pair ABBA (A: inn to dp from sourcep, B: inp to dn from sourcen).
    # The two sides have their own sources, so each letter pair is its own diffusion.
    # The end dummies sit wholly on vdd, because a dummy on a source put 70 fF on it.
    outer = fet_spec(13.7, 0.35, ["sourcep", "dp", "sourcep"], "inn", lvt=True)
    inner = fet_spec(13.7, 0.35, ["sourcen", "dn", "sourcen", "dn", "sourcen"], "inp", lvt=True)
    dummy = fet_spec(13.7, 0.35, ["vdd", "vdd"], "vdd", lvt=True)
    pair_row = symmetric("p", centre=[dummy, outer, inner, outer, dummy])

    cascode = fet_spec(6.0, 0.15, ["dn", "outn"], "vss")
    integration = fet_spec(2.0, 2.0, ["vdd"] * 6, "outn", lvt=True)
    integration_fine = fet_spec(2.0, 1.45, ["vdd", "vdd"], "outn", lvt=True)
    cascode_row = symmetric("p", right=[cascode, integration, integration_fine], joined=("outp", "outn"))

    unit = lambda count, bit: fet_spec(0.42, 0.35, [f"sn{bit}"] * (count + 1), "outn", lvt=True)
    trim_large = symmetric("p", right=[unit(16, 5), unit(16, 5)], joined=("outp", "outn"))   # 32 units in two halves
    # The search unit's twin on outn is tied off, so that both outputs carry one more unit.
    search = dict(fet_spec(0.42, 0.35, ["vss", "vss"], "outn", lvt=True), twin=["search_on", "search_on"])
    trim_small = symmetric("p", right=[unit(16, 4), unit(8, 3), unit(4, 2), unit(2, 1), unit(1, 0), search],
                           joined=("outp", "outn"))

    return [tail_row, source_row, pair_row, cascode_row, trim_large, trim_small]


def latch_rows():
    # The preamp's output resets and the SR latch's input inverters share the StrongARM's
    # rows, which keeps the output and latch trunks short.
    pair = fet_spec(4.0, 0.5, ["sp_s", "tail_s", "sn_s"], [(0, 0, "outp"), (1, 1, "outn")], lvt=True)
    cross_n = fet_spec(1.0, 0.3, ["latchp", "sn_s"], "latchn")
    output_reset = fet_spec(0.5, 0.15, ["outn", "vss"], "clkb")
    input_n = fet_spec(0.65, 0.15, ["reset", "vss"], "latchp")
    tail = fet_spec(2.0, 0.15, ["vss", "tail_s"], "clk_s")
    clock_n = [fet_spec(1.0, 0.15, ["clk_s", "vss"], "clkb_s"), fet_spec(0.65, 0.15, ["clkb_s", "vss"], "clkc")]
    strongarm_n = symmetric("n", centre=[pair], right=[cross_n, output_reset, input_n], right_extra=[tail])

    cross_p = fet_spec(1.0, 0.3, ["latchp", "vdd"], "latchn")
    reset_out = fet_spec(0.5, 0.15, ["latchp", "vdd"], "clk_s")
    reset_node = fet_spec(0.5, 0.15, ["sn_s", "vdd"], "clk_s")
    input_p = fet_spec(1.0, 0.15, ["reset", "vdd"], "latchp")
    clock_p = [fet_spec(2.0, 0.15, ["vdd", "clk_s"], "clkb_s"), fet_spec(1.0, 0.15, ["vdd", "clkb_s"], "clkc")]
    strongarm_p = symmetric("p", right=[cross_p, reset_out, reset_node, input_p])

    # SR latch: latchp resets through the right half, latchn sets through the left
    # The StrongARM's clock inverters sit in the SR latch's rows, which keeps the clock
    # tracks out of the channels that the latch nodes cross.
    sr_n = symmetric("n", left_extra=clock_n, right=[fet_spec(1.3, 0.15, ["qi", "vss"], "reset"),
                                 fet_spec(1.3, 0.15, ["qi", "vss"], "qb"),
                                 fet_spec(1.0, 0.15, ["qdummy", "vss"], "qi")])
    sr_p = symmetric("p", right_extra=clock_p, right=[fet_spec(4.0, 0.15, ["mid1", "vdd"], "reset"),
                                 fet_spec(4.0, 0.15, ["qi", "mid1"], "qb"),
                                 fet_spec(2.0, 0.15, ["qdummy", "vdd"], "qi")])
    return [strongarm_n, strongarm_p, sr_n, sr_p]


# Trunks of the two outputs and of the latch nodes stay near the axis. A clock that
# passes the trim rows climbs on a trunk each side, since a trunk on one side crosses
# only one output's tracks. Clock trunks stay apart from each other, since two clocks of
# opposite phase side by side double their load.
TRUNKS = {
    "outp": -4, "latchn": -7, "outn": 4, "latchp": 7,
    "clkb": (-9, 9), "clk_s": 11, "clkb_s": -11, "clkc": (-15, 15),
    "vbp": 39, "vdd": (-40, 40), "vss": (-41, 41),
    "tail": 0, "dp": -2, "dn": 2, "gate": (-17, 17), "sourcep": -6, "sourcen": 6,
    "nx": -10, "ny": -11, "nstart": -12,
    "sp_s": -5.5, "sn_s": 5.5,
    "set": -13, "reset": 13, "qb": -14, "qi": 14, "comp": -16, "qdummy": 16,
}
TRUNKS.update({f"sp{bit}": -30 - (5 - bit) for bit in range(6)})
TRUNKS.update({f"sn{bit}": 30 + (5 - bit) for bit in range(6)})
TRUNKS.update({"search_on": -36, "search_off": -37})

PORTS = ["inp", "inn", "clkc", "search", "t5", "t4", "t3", "t2", "t1", "t0", "comp", "vdd", "vss",
         "outp", "outn", "latchp", "latchn"]


def draw(path):
    drawing = Drawing("comparator")

    # DECOUPLING ON VBP
    size = 20.0
    for index in range(4):
        mim(drawing, -42 + index * 21.2, 0.5, size)
    drawing.box("met3", -42.5, 0.0, 42.1, 21.0)
    drawing.box("met4", -41.8, 0.7, 41.4, 20.3)
    drawing.box("met4", 38.6, 20.0, 39.4, 23.0)
    drawing.via3(39.0, 22.7)

    # THRESHOLD RESISTOR
    terminals = []
    for index, (x0, nets) in enumerate(((-54, ("nx", "nr1")), (-52, ("nr2", "nr1")), (-50, ("nr2", "vss")))):
        found, _ = resistor(drawing, x0, 23.5 + 1.2 * index, 100.0, nets)
        terminals += found
    rows = bias_rows() + driver_rows() + preamp_rows() + latch_rows()

    # local trunks of the trim drivers sit over their own devices
    trunks = dict(TRUNKS)
    drivers = rows[2].items
    for bit, inverted, _, _, _ in DRIVERS:
        x = next(x for x, spec in drivers if spec.get("gates") == bit)
        trunks[bit] = snap(x)
        trunks[inverted] = snap(x + 1.0)

    resistor_channel = Channel(terminals, trunks, MIRRORS)
    resistor_channel.bottom = 26.5
    channels, top = stack(drawing, rows, 26.5 + resistor_channel.height(), trunks, MIRRORS)
    channels.insert(0, resistor_channel)
    spans = route(drawing, channels, trunks, {"vbp": (22.7, 22.7), "vss": (10.0, 10.0)})

    # PORTS
    for port in PORTS:
        x = (places(trunks, port) or [None])[-1]
        if (port, x) in spans:
            low, high = spans[(port, x)]
            drawing.label("met3", x, (low + high) / 2, port)
            continue
        channel = next(c for c in channels if port in c.ranges)
        left, right = channel.ranges[port]
        drawing.label("met2", (left + right) / 2, channel.track_y(port), port)
    drawing.write(path)
    return drawing


if __name__ == "__main__":
    import sys
    draw(sys.argv[1])
