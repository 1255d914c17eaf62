# Device rows, their Metal2 tracks and the Metal3 trunks
from dataclasses import dataclass, field

import klayout.db as db

from . import draw

TRACK_PITCH = 700
TRUNK_PITCH = 800
UNIT_GAP = 500         # Activ to Activ between PCells
POLY_BAR = 350         # gate strap below the fingers
POLY_END = 180         # the PCell's gate past Activ
CONTACT_HALF = 150     # poly bar around a lone gate contact
PAD = draw.VIA_SIZE // 2 + draw.VIA_END
MIN_WIRE = 600         # a 300 nm wire this long clears the 0.144 um2 minimum area
GRID = 5               # nm


@dataclass
class Slot:
    """One PCell in a row: its nets by terminal, or a dummy whose every terminal is on its tie net."""
    kind: str
    w: float
    l: float
    ng: int
    nets: dict = field(default_factory=dict)
    dummy: bool = False


def finger(kind, size, nets):
    """One finger of a device of the sizing, as a PCell of its own."""
    return Slot(kind, size["w"] / size["ng"], size["l"], 1, dict(nets))


def whole(kind, size, nets):
    """A device of the sizing as one multi-finger PCell."""
    return Slot(kind, size["w"], size["l"], size["ng"], dict(nets))


def dummy(kind, width, length, tie):
    return Slot(kind, width, length, 1, {"tie": tie}, dummy=True)


@dataclass
class Stub:
    net: str
    x: int
    y: int
    up: bool


@dataclass
class RowResult:
    tracks: dict        # net -> y of its Metal2 tracks, one per side
    left: int
    right: int


class Row:
    """PCells side by side with Activ from one height; up nets go to tracks above, the rest below; None skips a track."""

    def __init__(self, name, slots, up, down, well=None):
        self.name = name
        self.slots = slots
        self.up = list(up)
        self.down = list(down)
        self.well = well    # net of the n-well and n+ ring around the row

    def finger_height(self):
        heights = []
        for slot in self.slots:
            width = round(slot.w / slot.ng * 1e9)
            if width % GRID:
                raise draw.LayoutError(f"row {self.name}: a finger of {width} nm is off the {GRID} nm grid")
            heights.append(width)
        return max(heights)

    def extent(self):
        """Depth below and height above the Activ bottom, from a trial drawing."""
        probe = draw.Canvas(draw.new_layout(), "probe")
        far = {net: 10 ** 8 for net in self.up + self.down if net}
        self.draw(probe, 0, 0, far)
        box = probe.cell.bbox()
        return -box.bottom, box.top

    def draw(self, canvas, x0, y0, track_right):
        """Place the slots from x0 with Activ starting at y0 and wire every terminal to its track."""
        finger = self.finger_height()
        up_y = {net: y0 + finger + 750 + TRACK_PITCH * index for index, net in enumerate(self.up) if net}
        down_y = {net: y0 - POLY_BAR - POLY_END - 600 - TRACK_PITCH * index for index, net in enumerate(self.down)
                  if net}
        stubs, bodies, x = [], db.Region(), x0
        for slot in self.slots:
            device = canvas.pcell(slot.kind, w=draw.microns(slot.w), l=draw.microns(slot.l), ng=slot.ng)
            activ = draw.shapes_of(device, canvas.layout, draw.ACTIV)
            body = max(activ, key=lambda box: box.area())
            shift = db.Vector(x - body.left, y0 - body.bottom)
            canvas.place(device, shift.x, shift.y)
            strips = sorted((box.moved(shift) for box in draw.shapes_of(device, canvas.layout, draw.METAL[1])
                             if box.height() >= body.height() - 10), key=lambda box: box.left)
            fingers = sorted((box.moved(shift) for box in draw.shapes_of(device, canvas.layout, draw.GATPOLY)
                              if box.height() > body.height()), key=lambda box: box.left)
            if len(strips) != slot.ng + 1 or len(fingers) != slot.ng:
                raise draw.LayoutError(f"row {self.name}: the {slot.kind} PCell gave {len(strips)} strips and "
                                       f"{len(fingers)} fingers for ng={slot.ng}")
            stubs += self._terminals(canvas, slot, strips, fingers, y0)
            bodies.insert(body.moved(shift))
            x += body.width() + UNIT_GAP
        if self.well:
            stubs.append(self._well_ring(canvas, bodies.bbox(), self.well, min(down_y.values()), max(up_y.values())))
        tracks = {}
        for stub in stubs:
            sides = up_y if stub.up else down_y
            if stub.net not in sides:
                raise draw.LayoutError(f"row {self.name}: net {stub.net} has no track {'above' if stub.up else 'below'}")
            y = sides[stub.net]
            canvas.box(draw.METAL[1], stub.x - draw.M1_WIDTH // 2, stub.y, stub.x + draw.M1_WIDTH // 2, y)
            canvas.via(1, stub.x, y)
        for up, side in ((True, up_y), (False, down_y)):
            for net, y in side.items():
                xs = [stub.x for stub in stubs if stub.net == net and stub.up == up]
                if not xs:
                    continue
                left = min(xs + [track_right[net] - MIN_WIRE]) - PAD
                canvas.box(draw.METAL[2], left, y - draw.TRACK // 2, track_right[net] + PAD, y + draw.TRACK // 2)
                tracks.setdefault(net, []).append(y)
        return RowResult(tracks, x0, x - UNIT_GAP)

    def _direction(self, net):
        if net in self.up:
            return True
        if net in self.down:
            return False
        raise draw.LayoutError(f"row {self.name}: net {net} is on neither side")

    def _terminals(self, canvas, slot, strips, fingers, y0):
        """Gate strap and contact below the fingers, and a stub for each terminal."""
        bar_top = y0 - POLY_END
        bar_bottom = bar_top - POLY_BAR
        contact_y = (bar_top + bar_bottom) // 2
        half = draw.CONT_SIZE // 2
        if slot.dummy:
            contact_x = fingers[0].center().x
        else:
            # the contact sits under a strip whose stub goes up, so no stub below crosses it
            rising = [strip for index, strip in enumerate(strips)
                      if self._direction(slot.nets["s" if index % 2 == 0 else "d"])]
            if not rising:
                raise draw.LayoutError(f"row {self.name}: a {slot.kind} with source and drain below has no room "
                                       f"for its gate contact")
            middle = (fingers[0].left + fingers[-1].right) // 2
            contact_x = min(rising, key=lambda strip: abs(strip.center().x - middle)).center().x
        left = min(fingers[0].left, contact_x - CONTACT_HALF)
        right = max(fingers[-1].right, contact_x + CONTACT_HALF)
        canvas.box(draw.GATPOLY, left, bar_bottom, right, bar_top)
        canvas.box(draw.CONT, contact_x - half, contact_y - half, contact_x + half, contact_y + half)
        pad_left, pad_right = contact_x - half - draw.VIA_END, contact_x + half + draw.VIA_END
        canvas.box(draw.METAL[1], pad_left, contact_y - half - 20, pad_right, contact_y + half + 20)
        if slot.dummy:
            # every terminal of a dummy joins its tie net below the row
            low = contact_y - half - 20
            for strip in strips:
                canvas.box(draw.METAL[1], strip.left, low, strip.right, strip.bottom)
            canvas.box(draw.METAL[1], strips[0].left, low, strips[-1].right, contact_y + half + 20)
            return [Stub(slot.nets["tie"], contact_x, low, False)]
        stubs = [Stub(slot.nets["g"], contact_x, contact_y - half - 20, False)]
        for index, strip in enumerate(strips):
            net = slot.nets["s" if index % 2 == 0 else "d"]
            if self._direction(net):
                stubs.append(Stub(net, strip.center().x, strip.top, True))
            else:
                stubs.append(Stub(net, strip.center().x, strip.bottom, False))
        return stubs

    def _well_ring(self, canvas, body, net, lowest, highest):
        """N-well with an n+ ring around the row and its tracks, contacted all round and tied to the well net's track."""
        # one p+ implant over the row closes the notches between the PCells' own
        canvas.box(draw.PSD, body.left - 180, body.bottom - 300, body.right + 180, body.top + 300)
        inner = db.Box(body.left - 900, lowest - PAD - 500, body.right + 900, highest + PAD + 500)
        outer = canvas.ring(inner, 400, well=400)
        return Stub(net, (outer.left + inner.left) // 2, lowest + 300 if net in self.down else highest - 300,
                    net not in self.down)


def trunks(nets, x0):
    """x of the vertical Metal3 trunks, one a net, from x0 to the right; None leaves a pitch empty."""
    return {net: x0 + TRUNK_PITCH * index for index, net in enumerate(nets) if net is not None}


def draw_trunks(canvas, positions, results):
    """Metal3 trunks over the span of each net's tracks, with a Via2 on every track; the span of each trunk."""
    spans = {}
    for net, x in positions.items():
        ys = [y for result in results for y in result.tracks.get(net, [])]
        if not ys:
            continue
        low, high = min(ys) - PAD, max(max(ys) + PAD, min(ys) - PAD + MIN_WIRE)
        canvas.box(draw.METAL[3], x - draw.TRACK // 2, low, x + draw.TRACK // 2, high)
        for result in results:
            for y in result.tracks.get(net, []):
                canvas.via(2, x, y)
        spans[net] = (low, high)
    return spans
