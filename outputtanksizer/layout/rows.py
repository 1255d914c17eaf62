# Device rows, their Metal2 tracks and the Metal3 trunks
from dataclasses import dataclass, field

import klayout.db as db

from . import draw

TRACK_PITCH = 700
TRUNK_PITCH = 800
UNIT_GAP = 500         # Activ to Activ between units
POLY_BAR = 350         # gate strap below the fingers
POLY_END = 180         # the PCell's gate past Activ
PAD = draw.VIA_SIZE // 2 + draw.VIA_END
MIN_WIRE = 600         # a 300 nm wire this long clears the 0.144 um2 minimum area


@dataclass
class Slot:
    """One PCell in a row: its nets by terminal, or a dummy tied to the substrate net."""
    kind: str
    w: float
    l: float
    ng: int
    nets: dict = field(default_factory=dict)
    dummy: bool = False
    gap_before: int = 0
    well: str = ""      # net of the n-well and n+ ring around this slot's group


@dataclass
class Stub:
    net: str
    x: int
    y: int
    up: bool


@dataclass
class RowResult:
    tracks: dict        # net -> y of its Metal2 tracks, one per side
    right: int


class Row:
    def __init__(self, name, slots, up, down, substrate="vss"):
        self.name = name
        self.slots = slots
        self.up = list(up)
        self.down = list(down)
        self.substrate = substrate

    def depth_below(self):
        return POLY_BAR + POLY_END + 600 + TRACK_PITCH * len(self.down)

    def height_above(self, finger):
        return finger + 600 + TRACK_PITCH * len(self.up)

    def draw(self, canvas, x0, y0, track_right):
        """Place the slots from x0 with Activ starting at y0 and wire every terminal to its track."""
        finger = max(round(slot.w / slot.ng * 1e9) for slot in self.slots)
        up_y = {net: y0 + finger + 750 + TRACK_PITCH * index for index, net in enumerate(self.up)}
        down_y = {net: y0 - POLY_BAR - POLY_END - 600 - TRACK_PITCH * index for index, net in enumerate(self.down)}
        stubs, x = [], x0
        wells = {}
        for slot in self.slots:
            x += slot.gap_before
            device = canvas.pcell(slot.kind, w=draw.microns(slot.w), l=draw.microns(slot.l), ng=slot.ng)
            activ = draw.shapes_of(device, canvas.layout, draw.ACTIV)
            body = max(activ, key=lambda box: box.area())
            canvas.place(device, x - body.left, y0 - body.bottom)
            shift = db.Vector(x - body.left, y0 - body.bottom)
            strips = [box.moved(shift) for box in draw.shapes_of(device, canvas.layout, draw.METAL[1])
                      if box.height() >= body.height() - 10]
            fingers = [box.moved(shift) for box in draw.shapes_of(device, canvas.layout, draw.GATPOLY)
                       if box.height() > body.height()]
            stubs += self._terminals(canvas, slot, strips, fingers, y0)
            if slot.well:
                placed = body.moved(shift)
                wells[slot.well] = wells[slot.well] + placed if slot.well in wells else placed
            x += body.width() + UNIT_GAP
        for net, box in wells.items():
            stubs.append(self._well_ring(canvas, box, net))
        right = x - UNIT_GAP
        tracks = {}
        for stub in stubs:
            y = up_y[stub.net] if stub.up else down_y[stub.net]
            canvas.box(draw.METAL[1], stub.x - draw.M1_WIDTH // 2, stub.y, stub.x + draw.M1_WIDTH // 2, y)
            canvas.via(1, stub.x, y)
        for up, side in ((True, up_y), (False, down_y)):
            for net, y in side.items():
                xs = [stub.x for stub in stubs if stub.net == net and stub.up == up]
                left = min(xs + [track_right[net] - MIN_WIRE]) - PAD
                canvas.box(draw.METAL[2], left, y - draw.TRACK // 2, track_right[net] + PAD, y + draw.TRACK // 2)
                tracks.setdefault(net, []).append(y)
        return RowResult(tracks, right)

    def _terminals(self, canvas, slot, strips, fingers, y0):
        """Gate strap and contact below the fingers, and a stub for each terminal."""
        bar_top = y0 - POLY_END
        bar_bottom = bar_top - POLY_BAR
        left = min(box.left for box in fingers)
        right = max(box.right for box in fingers)
        if slot.ng == 1:
            centre = fingers[0].center().x
            left, right = centre - 150, centre + 150
        canvas.box(draw.GATPOLY, left, bar_bottom, right, bar_top)
        contact_x = (left + right) // 2
        contact_y = (bar_top + bar_bottom) // 2
        half = draw.CONT_SIZE // 2
        canvas.box(draw.CONT, contact_x - half, contact_y - half, contact_x + half, contact_y + half)
        pad_left, pad_right = contact_x - half - draw.VIA_END, contact_x + half + draw.VIA_END
        canvas.box(draw.METAL[1], pad_left, contact_y - half - 20, pad_right, contact_y + half + 20)
        stubs = []
        if slot.dummy:
            # every terminal of a dummy joins the substrate net below the row
            low = contact_y - half - 20
            for strip in strips:
                canvas.box(draw.METAL[1], strip.left, low, strip.right, strip.bottom)
            canvas.box(draw.METAL[1], strips[0].left, low, strips[-1].right, contact_y + half + 20)
            stubs.append(Stub(slot.nets.get("tie", self.substrate), contact_x, low, False))
            return stubs
        stubs.append(Stub(slot.nets["g"], contact_x, contact_y - half - 20, False))
        for index, strip in enumerate(strips):
            if index % 2 == 0:
                stubs.append(Stub(slot.nets["s"], strip.center().x, strip.bottom, False))
            else:
                stubs.append(Stub(slot.nets["d"], strip.center().x, strip.top, True))
        return stubs

    def _well_ring(self, canvas, body, net):
        """N-well with an n+ ring around PMOS devices; its left side goes down to the well net's track."""
        # one p+ implant over the group closes the notches between the PCells' own
        canvas.box(draw.PSD, body.left - 180, body.bottom - 300, body.right + 180, body.top + 300)
        inner = db.Box(body.left - 900, body.bottom - POLY_BAR - POLY_END - 500, body.right + 900, body.top + 900)
        outer = canvas.ring(inner, 400, well=400, metal_sides=("left", "right"))
        return Stub(net, (outer.left + inner.left) // 2, inner.bottom + 200, False)


def trunks(nets, x0):
    """x of the vertical Metal3 trunks, one a net, from x0 to the right."""
    return {net: x0 + TRUNK_PITCH * index for index, net in enumerate(nets)}


def draw_trunks(canvas, positions, results):
    """Metal3 trunks over the span of each net's tracks, with a Via2 on every track."""
    for net, x in positions.items():
        ys = [y for result in results for y in result.tracks.get(net, [])]
        if not ys:
            continue
        low, high = min(ys) - PAD, max(max(ys) + PAD, min(ys) - PAD + MIN_WIRE)
        canvas.box(draw.METAL[3], x - draw.TRACK // 2, low, x + draw.TRACK // 2, high)
        for result in results:
            for y in result.tracks.get(net, []):
                canvas.via(2, x, y)
