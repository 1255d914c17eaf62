# Layout of the unit transconductor and the unit active-inductor cell
from dataclasses import dataclass, field

import klayout.db as db

from . import draw
from .rows import PAD, Row, Slot, draw_trunks, trunks

RING_WIDTH = 600
RING_MARGIN = 1200
ROW_GAP = 800
GM_PORTS = ("inp", "inn", "outp", "outn", "vbn", "en", "vdd", "vss")
GM_NETS = ("outp", "outn", "inp", "inn", "sp", "sn", "sm", "tg", "vbn", "en", "enb", "vdd", "vss")


@dataclass
class Drawn:
    canvas: draw.Canvas
    trunks: dict = field(default_factory=dict)      # net -> x of its trunk
    trunk_top: dict = field(default_factory=dict)   # net -> y of its trunk's top end
    ring: db.Box = None
    rows: list = field(default_factory=list)


def centroid_pattern(count):
    """A and B units in ABBA order, so both sides share one centroid."""
    if count % 2:
        raise draw.LayoutError(f"a common-centroid row needs an even unit count, not {count}")
    return ["a" if index % 4 in (0, 3) else "b" for index in range(2 * count)]


def pair_row(name, device, nets_a, nets_b, up, down):
    """Both halves of a pair in one row, with a dummy finger at each end."""
    finger = device["w"] / device["ng"]
    unit_w = 2 * finger
    slots = [Slot("nmos", finger, device["l"], 1, dummy=True)]
    for side in centroid_pattern(device["units"]):
        slots.append(Slot("nmos", unit_w, device["l"], 2, dict(nets_a if side == "a" else nets_b)))
    slots.append(Slot("nmos", finger, device["l"], 1, dummy=True))
    return Row(name, slots, up, down)


def gm_rows(sizes):
    unit = sizes["gm_unit"]
    switch, inverter = unit["switch"], unit["inverter"]
    finger_n = min(switch["w"], inverter["wn"]) / 2
    finger_p = inverter["wp"] / 2
    control = Row("control", [
        Slot("nmos", finger_n, switch["l"], 1, dummy=True),
        Slot("nmos", switch["w"], switch["l"], 2, {"d": "tg", "g": "en", "s": "vbn"}),
        Slot("nmos", switch["w"], switch["l"], 2, {"d": "tg", "g": "enb", "s": "vss"}),
        Slot("nmos", inverter["wn"], inverter["l"], 2, {"d": "enb", "g": "en", "s": "vss"}),
        Slot("nmos", finger_n, switch["l"], 1, dummy=True),
        Slot("pmos", finger_p, inverter["l"], 1, {"tie": "vdd"}, dummy=True, gap_before=3500, well="vdd"),
        Slot("pmos", inverter["wp"], inverter["l"], 2, {"d": "enb", "g": "en", "s": "vdd"}, well="vdd"),
        Slot("pmos", finger_p, inverter["l"], 1, {"tie": "vdd"}, dummy=True, well="vdd"),
    ], up=["tg", "enb"], down=["en", "enb", "vbn", "vss", "vdd"])
    tail = pair_row("tail", unit["tail"], {"d": "sp", "g": "tg", "s": "vss"}, {"d": "sn", "g": "tg", "s": "vss"},
                    up=["sp", "sn"], down=["tg", "vss"])
    degeneration = pair_row("degeneration", unit["degeneration"], {"d": "sp", "g": "inp", "s": "sm"},
                            {"d": "sn", "g": "inn", "s": "sm"}, up=["sp", "sn"], down=["inp", "inn", "sm", "vss"])
    pair = pair_row("pair", unit["pair"], {"d": "outp", "g": "inp", "s": "sp"}, {"d": "outn", "g": "inn", "s": "sn"},
                    up=["outp", "outn"], down=["inp", "inn", "sp", "sn", "vss"])
    return [control, tail, degeneration, pair]


def gm_unit(layout, sizes, name="gm_unit"):
    canvas = draw.Canvas(layout, name)
    rows = gm_rows(sizes)

    # rows bottom to top, trunks to the right of the widest row
    probe = draw.Canvas(draw.new_layout(), "probe")
    far = {net: 10 ** 7 for net in GM_NETS}
    widths = [row.draw(probe, 0, 0, far).right for row in rows]
    positions = trunks(GM_NETS, max(widths) + 2000)
    results, y = [], 0
    for row in rows:
        finger = max(round(slot.w / slot.ng * 1e9) for slot in row.slots)
        y += row.depth_below()
        results.append(row.draw(canvas, 0, y, positions))
        y += row.height_above(finger) + ROW_GAP
    draw_trunks(canvas, positions, results)

    # substrate ring, tied to the vss trunk
    inner = canvas.cell.bbox().enlarged(RING_MARGIN, RING_MARGIN)
    outer = canvas.ring(inner, RING_WIDTH, implant=draw.PSD)
    ring_y = (outer.bottom + inner.bottom) // 2
    vss_x = positions["vss"]
    lowest = min(y for result in results for y in result.tracks.get("vss", []))
    canvas.box(draw.METAL[3], vss_x - draw.TRACK // 2, ring_y - PAD, vss_x + draw.TRACK // 2, lowest)
    canvas.via_stack(1, 3, vss_x, ring_y)

    # port labels at the top of each trunk
    drawn = Drawn(canvas, positions, {}, outer, results)
    for net in GM_NETS:
        ys = [y for result in results for y in result.tracks.get(net, [])]
        drawn.trunk_top[net] = max(ys) + PAD
        if net in GM_PORTS:
            canvas.label(3, net, positions[net], max(ys))
    return drawn


AI_PORTS = ("ap", "an", "bp", "bn", "vg1", "vg2", "vbn", "en", "vdd", "vss")
AI_BUSES = ("ap", "an", "bp", "bn", "g1p", "g1n", "g2p", "g2n", "vg1", "vg2", "vbn", "en", "vdd", "vss")
# G_m1 reads A and drives B crossed; G_m2 reads B and drives A straight
GM1_NETS = {"inp": "g1p", "inn": "g1n", "outp": "bn", "outn": "bp", "vbn": "vbn", "en": "en", "vdd": "vdd", "vss": "vss"}
GM2_NETS = {"inp": "g2p", "inn": "g2n", "outp": "ap", "outn": "an", "vbn": "vbn", "en": "en", "vdd": "vdd", "vss": "vss"}
BUS_PITCH = 800
GM_GAP = 3000
CAP_GAP = 3000
TOP_PLATE_DROP = 2500


class Channel:
    """Horizontal Metal4 buses that vertical straps from above and below drop onto."""

    def __init__(self, nets, bottom):
        self.y = {net: bottom + BUS_PITCH * index for index, net in enumerate(nets)}
        self.taps = {net: [] for net in nets}
        self.top = bottom + BUS_PITCH * (len(nets) - 1) + draw.TRACK // 2

    def strap(self, canvas, metal, net, x, y_from):
        """A vertical strap on Metal3 or Metal5 from y_from to the net's bus."""
        y = self.y[net]
        canvas.box(draw.METAL[metal], x - draw.TRACK // 2, min(y, y_from) - PAD, x + draw.TRACK // 2,
                   max(y, y_from) + PAD)
        canvas.via(3 if metal == 3 else 4, x, y)
        self.taps[net].append(x)

    def draw(self, canvas, extend_left=None):
        for net, y in self.y.items():
            if not self.taps[net]:
                continue
            left = min(self.taps[net]) if extend_left is None or net != "vss" else extend_left
            right = max(max(self.taps[net]), left + 600)
            canvas.box(draw.METAL[4], left - PAD, y - draw.TRACK // 2, right + PAD, y + draw.TRACK // 2)


def cap_straps(canvas, channel, cap, x, y, side, plus, minus):
    """Place one cap_cmim; its bottom plate drops on Metal5, its top plate through a TopVia1 landing."""
    canvas.place(cap, x, y)
    plate_bottom = y - 600
    channel.strap(canvas, 5, minus, x + 1500, plate_bottom)
    landing_x = x + side - 1800
    landing_y = plate_bottom - TOP_PLATE_DROP
    canvas.box(draw.METAL[6], landing_x - draw.TM1_WIDTH // 2, landing_y, landing_x + draw.TM1_WIDTH // 2, y + 1000)
    canvas.top_via(landing_x, landing_y)
    channel.strap(canvas, 5, plus, landing_x, landing_y)


def ai_unit(layout, sizes, name="ai_unit"):
    canvas = draw.Canvas(layout, name)
    gm = gm_unit(layout, sizes)
    gm_box = gm.canvas.cell.bbox()
    offsets = [(-gm_box.left, -gm_box.bottom), (-gm_box.left + gm_box.width() + GM_GAP, -gm_box.bottom)]
    for dx, dy in offsets:
        canvas.place(gm.canvas.cell, dx, dy)
    channel = Channel(AI_BUSES, gm_box.height() + 1500)

    # transconductor ports up to the channel
    used = set()
    for (dx, dy), nets in zip(offsets, (GM1_NETS, GM2_NETS)):
        for port, net in nets.items():
            x = gm.trunks[port] + dx
            channel.strap(canvas, 3, net, x, gm.trunk_top[port] + dy)
            used.add(x)

    # coupling caps and bias resistors above the channel
    coupling, resistor = sizes["ai_unit"]["coupling"], sizes["ai_unit"]["bias_resistor"]
    side = round(coupling["w"] * 1e9)
    cap = canvas.pcell("cmim", w=draw.microns(coupling["w"]), l=draw.microns(coupling["l"]))
    bias = canvas.pcell("rppd", w=draw.microns(resistor["w"]), l=draw.microns(resistor["l"]), b=resistor["b"])
    pins = draw.shapes_of(bias, layout, draw.METAL[1])
    cap_y = channel.top + 1500 + draw.TM1_WIDTH // 2 + TOP_PLATE_DROP + 600
    x = 1200
    groups = (("g1p", "ap", "g1n", "an", "vg1"), ("g2p", "bp", "g2n", "bn", "vg2"))
    for plus_p, minus_p, plus_n, minus_n, line in groups:
        for plus, minus in ((plus_p, minus_p), (plus_n, minus_n)):
            cap_straps(canvas, channel, cap, x, cap_y, side, plus, minus)
            x += side + CAP_GAP
        for gate in (plus_p, plus_n):
            x = _clear_of(x, pins, used)
            y = channel.top + 2500
            canvas.place(bias, x, y)
            for pin, net in zip(pins, (gate, line)):
                px, py = x + pin.center().x, y + pin.center().y
                canvas.via_stack(1, 3, px, py)
                channel.strap(canvas, 3, net, px, py)
            x += bias.bbox().width() + CAP_GAP

    # substrate ring, tied to the vss bus on its left side
    inner = canvas.cell.bbox().enlarged(RING_MARGIN, RING_MARGIN)
    outer = canvas.ring(inner, RING_WIDTH, implant=draw.PSD)
    ring_x = (outer.left + inner.left) // 2
    channel.draw(canvas, extend_left=ring_x)
    canvas.via_stack(1, 4, ring_x, channel.y["vss"])

    for net in AI_PORTS:
        canvas.label(4, net, min(channel.taps[net]), channel.y[net])
    return Drawn(canvas, ring=outer)


def _clear_of(x, pins, used, keep=1200):
    """Move a resistor right until none of its pin straps lands near a transconductor strap."""
    while any(abs(x + pin.center().x - other) < keep for pin in pins for other in used):
        x += 200
    return x
