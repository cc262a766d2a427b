#!/usr/bin/env python3
"""Draws the bgr_core cell of the reference: the PTAT generator and the voltage duplicator."""

import argparse
import dataclasses
import pathlib
import statistics
import sys

import klayout.db as db

CELL = "bgr_core"
PORTS = ["VDD", "VSS", "PB", "V1", "TRIM2", "TRIM1", "TRIM0", "VREF1"]
ROOT = pathlib.Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "hvi": (75, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvntm": (125, 20), "boundary": (235, 4),
}
LABELS = {"met3": (70, 5)}
GRID = 0.005

# a finger is a gate between two strips of diffusion, with a poly leg on its left that carries the
# gate past the near strip to its contact
STRIP = 0.5
LEG_LEFT, LEG_RIGHT = -0.45, -0.15
ENDCAP = 0.13
FINGER_GAP = 0.8
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.5
CHANNEL_MARGIN = 0.7
RING_CLEARANCE = 0.45
STUB_WIDTH = 0.26
STUB_CLEARANCE = 0.42

TAP_WIDTH = 0.41
RING_METAL = 0.34
LEFT_MARGIN, RIGHT_MARGIN = 0.75, 0.45
FAR_GAP = {"p": 0.3, "n": 0.4}
IMPLANT_OVERLAP = 0.125
WELL_OVERLAP = 0.33
TIP_IMPLANT = 0.185
WELL_SPACING = 2.0
PTAP_TO_WELL = 0.5
# the thick-oxide marker reaches this far past every diffusion and tap (the kit's rule diff/tap.22), and the
# cell's boundary and its met3 ports follow the marker's edge
HVI_ENCLOSURE = 0.18

SPINE_WIDTH = 0.4
# met3's minimum area is 0.24 um2, 0.6 um of a spine; a shorter spine is drawn 0.7 um long, clear of it on the grid
MET3_MIN_AREA = 0.24
SHORT_SPINE = 0.7
SPINE_PITCH = 0.8
STRAP_WIDTH = 0.4
STRAP_PITCH = 0.8

PFET, NFET = "p", "n"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.labels = {key: self.layout.layer(*pair) for key, pair in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layers[layer]).insert(db.DBox(left, bottom, right, top))

    def region(self, layer, region):
        self.cell.shapes(self.layers[layer]).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.labels[layer]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        self.layout.write(str(path), options)


def to_region(boxes):
    region = db.Region()
    for left, bottom, right, top in boxes:
        region.insert(db.Box(*(round(snap(value) * 1000) for value in (left, bottom, right, top))))
    return region.merged()


def grown(region, by):
    return region.sized(round(by * 1000))


def contact_row(start, end, pitch):
    """Left edges of the square cuts that fit between start and end, centred."""
    count = int((end - start - CONTACT) / pitch + 1e-9) + 1
    first = snap(start + (end - start - CONTACT - (count - 1) * pitch) / 2)
    return [snap(first + n * pitch) for n in range(count)]


@dataclasses.dataclass
class Finger:
    width: float
    length: float
    near: str
    far: str
    gate: str

    @property
    def height(self):
        return self.length + 2 * STRIP

    @property
    def is_dummy(self):
        return self.near == self.far == self.gate


def dummy_finger(length, net, width=1.0):
    return Finger(width, length, net, net, net)


@dataclasses.dataclass
class Pin:
    net: str
    x: float
    y: float
    direction: int


@dataclasses.dataclass
class Row:
    """Fingers side by side, their gate contacts on the near side, which faces up when facing is +1."""

    fingers: list
    facing: int
    x: float = 0.0
    y: float = 0.0

    @property
    def height(self):
        return max(finger.height for finger in self.fingers)

    @property
    def width(self):
        return sum(finger.width for finger in self.fingers) + FINGER_GAP * (len(self.fingers) - 1)

    def places(self):
        x = self.x
        for finger in self.fingers:
            yield finger, x
            x += finger.width + FINGER_GAP


def draw_finger(canvas, finger, x, row):
    """Draw one finger of row at x (canvas None draws nothing), and return its pins."""
    height = finger.height

    def y_of(local):
        if row.facing > 0:
            return row.y + row.height - height + local
        return row.y + height - local

    def put(layer, left, bottom, right, top):
        if canvas:
            canvas.box(layer, x + left, y_of(bottom), x + right, y_of(top))

    width = finger.width
    put("diff", 0, 0, width, height)
    put("poly", LEG_LEFT, STRIP, width + ENDCAP, STRIP + finger.length)
    put("poly", LEG_LEFT, STRIP + finger.length, LEG_RIGHT, height + 0.5)

    # gate contact
    gate_x = (LEG_LEFT + LEG_RIGHT) / 2
    cut = gate_x - CONTACT / 2
    put("licon", cut, height + 0.25, cut + CONTACT, height + 0.42)
    put("npc", cut - 0.1, height + 0.15, cut + CONTACT + 0.1, height + 0.52)
    put("li", cut - 0.015, height + 0.17, cut + CONTACT + 0.015, height + 0.5)
    put("mcon", cut, height + 0.25, cut + CONTACT, height + 0.42)
    put("met1", gate_x - STUB_WIDTH / 2, height + 0.19, gate_x + STUB_WIDTH / 2, height + 0.48)

    # strip contacts
    for middle in (STRIP / 2, height - STRIP / 2):
        cuts = contact_row(0.06, width - 0.06, CONTACT_PITCH)
        low, high = cuts[0] - 0.08, cuts[-1] + CONTACT + 0.08
        for left in cuts:
            put("licon", left, middle - CONTACT / 2, left + CONTACT, middle + CONTACT / 2)
        put("li", low, middle - CONTACT / 2, high, middle + CONTACT / 2)
        vias = contact_row(low, high, MCON_PITCH)
        for left in vias:
            put("mcon", left, middle - CONTACT / 2, left + CONTACT, middle + CONTACT / 2)
        put("met1", vias[0] - 0.06, middle - 0.115, vias[-1] + CONTACT + 0.06, middle + 0.115)

    centre = x + width / 2
    far = Pin(finger.far, centre, y_of(STRIP / 2), -row.facing)
    if finger.is_dummy:
        # the dummy's strips and gate are tied together on its own metal, so that LVS drops it
        put("met1", gate_x - STUB_WIDTH / 2, STRIP / 2 - 0.115, min(width, width / 2 + 0.3), height + 0.48)
        return [far]
    return [far, Pin(finger.near, centre, y_of(height - STRIP / 2), row.facing),
            Pin(finger.gate, x + gate_x, y_of(height + 0.19), row.facing)]


def row_pins(canvas, row):
    return [pin for finger, x in row.places() for pin in draw_finger(canvas, finger, x, row)]


@dataclasses.dataclass
class Channel:
    """The tracks between two levels of a block. sides maps +1 (above) or -1 (below) to the ring net there."""

    pins: list
    sides: dict
    left: float = 0.0
    right: float = 0.0
    bottom: float = 0.0
    top: float = 0.0
    tracks: dict = dataclasses.field(default_factory=dict)
    spans: dict = dataclasses.field(default_factory=dict)

    @property
    def through(self):
        return [pin for pin in self.pins if self.sides.get(pin.direction) == pin.net]

    @property
    def routed(self):
        return [pin for pin in self.pins if self.sides.get(pin.direction) != pin.net]

    def nets(self):
        found = {}
        for pin in self.routed:
            found.setdefault(pin.net, []).append(pin)
        return found

    def plan(self, spine_x):
        """Give each net a track; spine_x maps the nets that leave on a spine to its x."""
        nets = self.nets()
        for net, members in nets.items():
            xs = [pin.x for pin in members] + ([spine_x[net]] if net in spine_x else [])
            self.spans[net] = (min(xs) - 0.2, max(xs) + 0.2)
        # order of the tracks
        below = {net: set() for net in nets}
        for lower in self.routed:
            for upper in self.routed:
                if lower.direction > 0 > upper.direction and lower.net != upper.net and abs(lower.x - upper.x) < STUB_CLEARANCE:
                    below[upper.net].add(lower.net)
        waiting = dict(below)
        while waiting:
            ready = sorted((net for net, lower in waiting.items() if lower <= set(self.tracks)), key=lambda net: self.spans[net])
            if not ready:
                raise RuntimeError(f"stubs cross in a channel among {sorted(waiting)}")
            for net in ready:
                level = max((self.tracks[other] + 1 for other in below[net]), default=0)
                while any(self.tracks[other] == level and self.overlap(net, other) for other in self.tracks):
                    level += 1
                self.tracks[net] = level
                del waiting[net]

    def overlap(self, one, other):
        return self.spans[one][0] < self.spans[other][1] + 0.2 and self.spans[other][0] < self.spans[one][1] + 0.2

    @property
    def count(self):
        return max(self.tracks.values(), default=-1) + 1

    def margins(self):
        return tuple(RING_CLEARANCE if side in self.sides else CHANNEL_MARGIN for side in (-1, 1))

    @property
    def height(self):
        low, high = self.margins()
        return low + high + max(self.count - 1, 0) * TRACK_PITCH

    def track_y(self, net):
        return self.bottom + self.margins()[0] + self.tracks[net] * TRACK_PITCH


@dataclasses.dataclass
class Block:
    """A tap ring (an n-well with its n-tap ring for PMOS) around levels, from the bottom up.

    Each level is a Row, "channel" or "bar"; a bar is a tap across the ring.
    """

    name: str
    kind: str
    net: str
    levels: list
    x: float = 0.0
    y: float = 0.0

    def __post_init__(self):
        self.rows = [level for level in self.levels if isinstance(level, Row)]
        self.inner = max(row.width for row in self.rows)
        self.width = 2 * TAP_WIDTH + LEFT_MARGIN + self.inner + RIGHT_MARGIN
        self.channels = {}
        for at, level in enumerate(self.levels):
            if level == "channel":
                sides = {}
                if at == 0 or self.levels[at - 1] == "bar":
                    sides[-1] = self.net
                if at + 1 == len(self.levels) or self.levels[at + 1] == "bar":
                    sides[1] = self.net
                self.channels[at] = Channel(self.channel_pins(at), sides)

    def channel_pins(self, at):
        pins = []
        if at > 0 and isinstance(self.levels[at - 1], Row):
            pins += [pin for pin in row_pins(None, self.levels[at - 1]) if pin.direction > 0]
        if at + 1 < len(self.levels) and isinstance(self.levels[at + 1], Row):
            pins += [pin for pin in row_pins(None, self.levels[at + 1]) if pin.direction < 0]
        return pins

    @property
    def margin(self):
        return WELL_OVERLAP if self.kind == PFET else 0.0

    @property
    def span(self):
        return self.width + 2 * self.margin

    def footprint(self):
        return (self.x - self.margin, self.y - self.margin, self.x + self.width + self.margin, self.y + self.height + self.margin)

    def place_x(self, x):
        """Put the ring's outer left edge at x; rows are centred."""
        self.x = x
        for row in self.rows:
            row.x = x + TAP_WIDTH + LEFT_MARGIN + (self.inner - row.width) / 2
        for at, channel in self.channels.items():
            channel.left, channel.right = x + TAP_WIDTH + 0.3, x + self.width - TAP_WIDTH - 0.3
            channel.pins = self.channel_pins(at)

    @property
    def height(self):
        return self._stack(0.0, False)

    def place_y(self, y):
        self.y = y
        self._stack(y, True)
        for at, channel in self.channels.items():
            channel.pins = self.channel_pins(at)

    def _stack(self, base, placing):
        """Walk the levels up from base; returns the height of the block."""
        y, previous = base + TAP_WIDTH, "bar"
        self.bars = []
        for at, level in enumerate(self.levels):
            if isinstance(level, Row):
                if previous == "bar":
                    y += FAR_GAP[self.kind]
                if placing:
                    level.y = y
                y += level.height
                previous = "row"
            elif level == "channel":
                channel = self.channels[at]
                if placing:
                    channel.bottom, channel.top = y, y + channel.height
                y += channel.height
                previous = "channel"
            else:
                if previous == "row":
                    y += FAR_GAP[self.kind]
                self.bars.append(y + TAP_WIDTH / 2)
                y += TAP_WIDTH
                previous = "bar"
        if previous == "row":
            y += FAR_GAP[self.kind]
        return y + TAP_WIDTH - base

    def ring_lines(self):
        """The y of the ring metal's centre line at the bottom, at the top and in each bar."""
        half = TAP_WIDTH / 2
        return [self.y + half, self.y + self.height - half, *self.bars]

    def places(self):
        """(level of the channel or None for the ring, the nets there) for the global routing."""
        found = [(None, [self.net])]
        for at, channel in self.channels.items():
            # sorted, not a set: the order of the nets decides ties in the router, and a set of strings
            # iterates in an order that changes with Python's hash seed from one run to the next
            found.append((at, sorted(channel.nets())))
        return found

    def draw(self, canvas, router):
        for row in self.rows:
            pins = row_pins(canvas, row)
            at = self.levels.index(row)
            for side in (-1, 1):
                neighbour = at + side
                if neighbour < 0 or neighbour >= len(self.levels) or self.levels[neighbour] == "bar":
                    ring_y = self.ring_y(at, side)
                    for pin in pins:
                        if pin.direction == side:
                            if pin.net != self.net:
                                raise RuntimeError(f"{self.name}: {pin.net} meets the ring of {self.net}")
                            canvas.box("met1", pin.x - STUB_WIDTH / 2, pin.y, pin.x + STUB_WIDTH / 2, ring_y)
        for at, channel in self.channels.items():
            for pin in channel.through:
                canvas.box("met1", pin.x - STUB_WIDTH / 2, pin.y, pin.x + STUB_WIDTH / 2, self.ring_y(at, pin.direction))
            router.draw_channel(self, at)
        self.draw_ring(canvas)

    def ring_y(self, at, side):
        """The ring metal's centre line next to level at, on side."""
        lines = self.ring_lines()
        above = [line for line in lines if side > 0 and line > self.level_y(at)]
        below = [line for line in lines if side < 0 and line < self.level_y(at)]
        return min(above) if side > 0 else max(below)

    def level_y(self, at):
        level = self.levels[at]
        if isinstance(level, Row):
            return level.y + level.height / 2
        return (self.channels[at].bottom + self.channels[at].top) / 2

    def draw_ring(self, canvas):
        left, bottom, right, top = self.x, self.y, self.x + self.width, self.y + self.height
        half = TAP_WIDTH / 2
        sides = [(left, bottom, right, bottom + TAP_WIDTH), (left, top - TAP_WIDTH, right, top),
                 (left, bottom, left + TAP_WIDTH, top), (right - TAP_WIDTH, bottom, right, top)]
        sides += [(left, line - half, right, line + half) for line in self.bars]
        # taps, implants and well
        taps = to_region(sides)
        canvas.region("tap", taps)
        canvas.region("nsdm" if self.kind == PFET else "psdm", grown(taps, IMPLANT_OVERLAP))
        inside = to_region([(left + TAP_WIDTH, bottom + TAP_WIDTH, right - TAP_WIDTH, top - TAP_WIDTH)])
        canvas.region("psdm" if self.kind == PFET else "nsdm", inside - grown(taps, IMPLANT_OVERLAP))
        if self.kind == PFET:
            canvas.box("nwell", left - WELL_OVERLAP, bottom - WELL_OVERLAP, right + WELL_OVERLAP, top + WELL_OVERLAP)
        else:
            for row in self.rows:
                tip = grown(to_region([(row.x, row.y, row.x + row.width, row.y + row.height)]), TIP_IMPLANT)
                canvas.region("hvntm", tip - grown(taps, TIP_IMPLANT))

        # contacts along each side
        ends = left + TAP_WIDTH + 0.1, right - TAP_WIDTH - 0.1
        for x1, y1, x2, y2 in sides:
            if x2 - x1 > y2 - y1:
                middle = (y1 + y2) / 2
                for cut in contact_row(*ends, CONTACT_PITCH):
                    canvas.box("licon", cut, middle - CONTACT / 2, cut + CONTACT, middle + CONTACT / 2)
                for cut in contact_row(*ends, MCON_PITCH):
                    canvas.box("mcon", cut, middle - CONTACT / 2, cut + CONTACT, middle + CONTACT / 2)
                canvas.box("li", x1 + 0.12, middle - CONTACT / 2, x2 - 0.12, middle + CONTACT / 2)
                canvas.box("met1", x1 + 0.035, middle - RING_METAL / 2, x2 - 0.035, middle + RING_METAL / 2)
            else:
                middle = (x1 + x2) / 2
                for cut in contact_row(y1 + TAP_WIDTH + 0.1, y2 - TAP_WIDTH - 0.1, CONTACT_PITCH):
                    canvas.box("licon", middle - CONTACT / 2, cut, middle + CONTACT / 2, cut + CONTACT)
                for cut in contact_row(y1 + TAP_WIDTH + 0.1, y2 - TAP_WIDTH - 0.1, MCON_PITCH):
                    canvas.box("mcon", middle - CONTACT / 2, cut, middle + CONTACT / 2, cut + CONTACT)
                canvas.box("li", middle - CONTACT / 2, y1 + 0.12, middle + CONTACT / 2, y2 - 0.12)
                canvas.box("met1", middle - RING_METAL / 2, y1 + 0.035, middle + RING_METAL / 2, y2 - 0.035)


def close_groups(pins):
    groups = []
    for pin in sorted(pins, key=lambda pin: pin.x):
        if groups and pin.x - groups[-1][-1].x < STUB_CLEARANCE:
            groups[-1].append(pin)
        else:
            groups.append([pin])
    return groups


class Router:
    """Met3 spines up and down from the channels and rings, joined by met4 straps where they must."""

    def __init__(self, canvas, blocks, ports):
        self.canvas, self.blocks, self.ports = canvas, blocks, ports
        self.spine_of = {}
        self.taken = set()

    def plan(self):
        """Choose the spines' x; the blocks are placed in x, not yet in y."""
        places = {}
        for block in self.blocks:
            for at, nets in block.places():
                for net in nets:
                    if at is None:
                        span = (block.x + 1.0, block.x + block.width - 1.0)
                        wanted = block.x + block.width / 2
                    else:
                        channel = block.channels[at]
                        span = (channel.left + 0.3, channel.right - 0.3)
                        wanted = statistics.mean(pin.x for pin in channel.nets()[net])
                    places.setdefault(net, []).append(((block.name, at), span, wanted))
        for net in sorted(places, key=lambda net: min(span[1] - span[0] for _, span, _ in places[net])):
            found = places[net]
            if len(found) < 2 and net not in self.ports:
                continue
            clusters = []
            for place, span, wanted in sorted(found, key=lambda entry: entry[1][1] - entry[1][0]):
                for cluster in clusters:
                    low, high = max(cluster["low"], span[0]), min(cluster["high"], span[1])
                    if low < high:
                        cluster.update(low=low, high=high)
                        cluster["places"].append((place, wanted))
                        break
                else:
                    clusters.append({"low": span[0], "high": span[1], "places": [(place, wanted)]})
            for cluster in clusters:
                x = self.free_x(statistics.mean(wanted for _, wanted in cluster["places"]), cluster["low"], cluster["high"])
                for place, _ in cluster["places"]:
                    self.spine_of[net, place] = x
        for block in self.blocks:
            for at, channel in block.channels.items():
                place = (block.name, at)
                channel.plan({net: self.spine_of[net, place] for net in channel.nets() if (net, place) in self.spine_of})

    def free_x(self, wanted, low, high):
        grid = [snap(low + n * SPINE_PITCH) for n in range(int((high - low) / SPINE_PITCH) + 1)]
        for x in sorted(grid, key=lambda x: abs(x - wanted)):
            if all(abs(x - other) >= SPINE_PITCH - 1e-6 for other in self.taken):
                self.taken.add(x)
                return x
        raise RuntimeError(f"no room for a spine between {low:.2f} and {high:.2f}")

    def point(self, net, place, y):
        self.points.setdefault((net, self.spine_of[net, place]), []).append(y)

    def draw_channel(self, block, at):
        canvas, channel, place = self.canvas, block.channels[at], (block.name, at)
        for net, members in channel.nets().items():
            y = channel.track_y(net)
            left, right = channel.spans[net]
            canvas.box("met2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
            for group in close_groups(members):
                for pin in group:
                    canvas.box("met1", pin.x - STUB_WIDTH / 2, pin.y, pin.x + STUB_WIDTH / 2, y + pin.direction * 0.16)
                # stubs of one net that meet the track from both sides too close for two vias share one
                xs = [pin.x for pin in group]
                canvas.box("met1", min(xs) - STUB_WIDTH / 2, y - 0.16, max(xs) + STUB_WIDTH / 2, y + 0.16)
                canvas.box("via1", xs[0] - 0.075, y - 0.075, xs[0] + 0.075, y + 0.075)
            if (net, place) in self.spine_of:
                x = self.spine_of[net, place]
                canvas.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                self.point(net, place, y)

    def draw(self, bottom, top):
        canvas = self.canvas
        self.points = {}
        for block in self.blocks:
            block.draw(canvas, self)

            # ring tie
            place = (block.name, None)
            if (block.net, place) in self.spine_of:
                x = self.spine_of[block.net, place]
                y = block.ring_lines()[1]
                canvas.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                canvas.box("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
                canvas.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                self.point(block.net, place, y)

        nets = {}
        for (net, x), ys in self.points.items():
            nets.setdefault(net, []).append((x, ys))
        # straps and spines
        straps = []
        for net, spines in sorted(nets.items()):
            ends = {}
            if len(spines) > 1:
                everything = [y for _, ys in spines for y in ys]
                y = self.free_strap(statistics.median(everything), straps)
                xs = [x for x, _ in spines]
                canvas.box("met4", min(xs) - 0.2, y - STRAP_WIDTH / 2, max(xs) + 0.2, y + STRAP_WIDTH / 2)
                for x in xs:
                    canvas.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                ends = {x: y for x in xs}
            for number, (x, ys) in enumerate(spines):
                span = ys + ([ends[x]] if x in ends else [])
                low, high = min(span) - 0.2, max(span) + 0.2
                if net in self.ports and number == 0:
                    if abs(low - bottom) < abs(top - high):
                        low = bottom
                        text_y = bottom + 0.5
                    else:
                        high = top
                        text_y = top - 0.5
                    canvas.label("met3", net, x, text_y)
                # a spine that only joins a strap to one pin would fall under met3's minimum area
                if high - low < MET3_MIN_AREA / SPINE_WIDTH:
                    middle = (low + high) / 2
                    low, high = snap(middle - SHORT_SPINE / 2), snap(middle + SHORT_SPINE / 2)
                canvas.box("met3", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)

    def free_strap(self, wanted, straps):
        y = snap(round(wanted / STRAP_PITCH) * STRAP_PITCH)
        step = 0
        while any(abs(y + step - other) < STRAP_PITCH - 1e-6 for other in straps):
            step = -step if step > 0 else -step + STRAP_PITCH
        straps.append(snap(y + step))
        return straps[-1]


def pmos_pair(well, strong, weak, width, length):
    """A pair in its own n-well, whose ring is the common source, with the strong side's fingers in the middle.

    strong and weak list (drain, gate) for each finger.
    """
    strong = [Finger(width, length, drain, well, gate) for drain, gate in strong]
    weak = [Finger(width, length, drain, well, gate) for drain, gate in weak]
    half = len(weak) // 2
    fingers = [dummy_finger(length, well), *weak[:half], *strong, *weak[half:], dummy_finger(length, well)]
    return Block(well, PFET, well, ["channel", Row(fingers, -1)])


def build_blocks():
    blocks = {}

    # first pair, A B B A
    a = Finger(5, 20, "NA", "SA", "V1")
    b = Finger(5, 20, "VM", "SA", "VM")
    fingers = [dummy_finger(20, "SA"), a, b, dataclasses.replace(b), dataclasses.replace(a), dummy_finger(20, "SA")]
    blocks["SA"] = Block("SA", PFET, "SA", ["channel", Row(fingers, -1)])

    # second pair and duplicator stages
    blocks["SB"] = pmos_pair("SB", [("NBD", "VM")], [("V2", "V2")] * 4, 10, 20)
    blocks["S1"] = pmos_pair("S1", [("VSS", "V1")], [("NG", "V2")] * 8, 10, 20)
    for stage, (sensed, out) in enumerate((("V2", "V3"), ("V3", "V4"), ("V4", "VREF1")), start=2):
        blocks[f"S{stage}"] = pmos_pair(f"S{stage}", [("VSS", sensed)], [(out, out)] * 8, 5, 10)

    # tails
    def unit(near, far="VDD"):
        return Finger(2.5, 20, near, far, "PB")

    def cascode(source, drain):
        return Finger(10, 4, source, drain, "PB")

    # the strings of the first stage tail turn their first unit over, so that each string's middle node
    # stays on the far side and only the cascodes' sources cross to the near side
    units = [unit("t3m"), unit("VDD", "t1a"), unit("t1m", "t1a"), unit("tbma"), unit("tam"), unit("t2m"), unit("tbmb"),
             unit("t1m", "t1c"), unit("VDD", "t1c"), unit("t4m"), unit("ST"), unit("kb")]
    cascodes = [cascode("t3m", "S3"), cascode("tbma", "SB"), cascode("tam", "SA"), cascode("t1m", "S1"),
                cascode("t2m", "S2"), cascode("tbmb", "SB"), cascode("t4m", "S4")]
    cascode_row = Row([dummy_finger(4, "VDD"), *cascodes, dummy_finger(4, "VDD")], 1)
    unit_row = Row([dummy_finger(20, "VDD"), *units, dummy_finger(20, "VDD")], -1)
    blocks["tails"] = Block("tails", PFET, "VDD", ["channel", cascode_row, "channel", unit_row, "channel"])

    # NMOS mirrors
    sides = {"A": ("NA", "NA"), "a": ("VM", "NA"), "B": ("NBD", "NBD"), "b": ("V2", "NBD"), "G": ("NG", "NG"),
             "2": ("V3", "NG"), "3": ("V4", "NG"), "4": ("VREF1", "NG")}
    fingers = [Finger(10, 20, sides[key][0], "VSS", sides[key][1]) for key in "3GABAaAbABA24"]
    mirror_row = Row([dummy_finger(20, "VSS"), *fingers, dummy_finger(20, "VSS")], 1)

    # trim strings and small switches
    trims = []
    for bit, string in [(2, 0), (1, 0), (2, 1), (0, 0), (2, 2), (1, 1), (2, 3)]:
        middle = f"t{bit}{string}"
        trims += [Finger(6.5, 20, middle, f"t{bit}", "NA"), Finger(6.5, 20, middle, "VSS", "NA")]
    switches = [Finger(1, 1, "NA", f"t{bit}", f"TRIM{bit}") for bit in range(3)]
    switches += [Finger(20, 2, "ST", "VSS", "NG"), Finger(1, 4, "V3", "VSS", "ST"), Finger(1, 4, "V4", "VSS", "ST"),
                 Finger(1, 4, "VREF1", "VSS", "ST"), Finger(1, 4, "kb", "NBD", "ST"), Finger(5, 5, "VSS", "VSS", "kb")]
    trim_row = Row([dummy_finger(20, "VSS"), *trims, dummy_finger(20, "VSS"), *switches], -1)
    blocks["nmos"] = Block("nmos", NFET, "VSS", [mirror_row, "channel", "bar", "channel", trim_row, "channel"])
    return blocks


def floorplan(blocks):
    """Each block's x, in the order in which they are stacked: the wells above the NMOS block, the tails at its right."""
    placed = {"nmos": 0.0}
    for names in (["S1", "SA"], ["SB", "S2"], ["tails"], ["S3"], ["S4"]):
        x = blocks["nmos"].width - blocks["tails"].span if names == ["tails"] else 0.0
        for name in names:
            placed[name] = x
            x += blocks[name].span + WELL_SPACING
    for name, x in placed.items():
        blocks[name].place_x(x + blocks[name].margin)
    return list(placed)


def drop(blocks, order):
    """Each block in turn goes down to the highest block under it, in the order given."""
    done = []
    for name in order:
        block = blocks[name]
        left, _, right, _ = block.footprint()
        floor = 0.0
        for other in done:
            other_left, _, other_right, other_top = other.footprint()
            if other_left < right and left < other_right:
                gap = PTAP_TO_WELL if NFET in (block.kind, other.kind) else WELL_SPACING
                floor = max(floor, other_top + gap)
        block.place_y(floor + block.margin)
        done.append(block)


def draw(path):
    canvas = Canvas(CELL)
    blocks = build_blocks()
    order = floorplan(blocks)
    router = Router(canvas, list(blocks.values()), PORTS)
    router.plan()
    drop(blocks, order)

    footprints = [block.footprint() for block in blocks.values()]
    left, bottom = min(box[0] for box in footprints), min(box[1] for box in footprints)
    right, top = max(box[2] for box in footprints), max(box[3] for box in footprints)
    left, bottom, right, top = left - HVI_ENCLOSURE, bottom - HVI_ENCLOSURE, right + HVI_ENCLOSURE, top + HVI_ENCLOSURE
    router.draw(bottom, top)
    canvas.box("hvi", left, bottom, right, top)
    canvas.box("boundary", left, bottom, right, top)
    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(path)
    return right - left, top - bottom


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "gds" / f"{CELL}.gds"), help="the GDS file to write")
    arguments = parser.parse_args()
    width, height = draw(pathlib.Path(arguments.gds))
    print(f"{CELL}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
