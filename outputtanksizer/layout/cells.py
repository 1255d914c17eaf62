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
    control = Row("control", [
        Slot("nmos", switch["w"], switch["l"], 2, {"d": "tg", "g": "en", "s": "vbn"}),
        Slot("nmos", switch["w"], switch["l"], 2, {"d": "tg", "g": "enb", "s": "vss"}),
        Slot("nmos", inverter["wn"], inverter["l"], 2, {"d": "enb", "g": "en", "s": "vss"}),
        Slot("pmos", inverter["wp"], inverter["l"], 2, {"d": "enb", "g": "en", "s": "vdd", "b": "vdd"},
             gap_before=3500, well_ring=True),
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
    positions = trunks(canvas, GM_NETS, max(widths) + 2000, 0, 0)
    results, y = [], 0
    for row in rows:
        finger = max(round(slot.w / slot.ng * 1e9) for slot in row.slots)
        y += row.depth_below()
        results.append(row.draw(canvas, 0, y, positions))
        y += row.height_above(finger) + ROW_GAP
    draw_trunks(canvas, positions, {}, results)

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
