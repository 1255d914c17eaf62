# Layout of the class-AB unit, its transconductor and its load cell
import math
from dataclasses import dataclass, field

import klayout.db as db

from . import draw
from .rows import PAD, Row, draw_trunks, dummy, finger, trunks, whole

RING_WIDTH = 600
RING_MARGIN = 1200
ROW_GAP = 800
TRUNK_OFFSET = 2000
# trunks of one sign side by side, an empty pitch between the gates and any other net
CELL_PORTS = ("gnp", "gpp", "vdd", "gpn", "gnn", "vss", "outp", "outn")
CELL_TRUNKS = ("gnp", "gpp", None, "vdd", None, "gpn", "gnn", None, "vss", "outp", None, "outn")


@dataclass
class Drawn:
    canvas: draw.Canvas
    trunks: dict = field(default_factory=dict)   # net -> x of its Metal3 trunk
    spans: dict = field(default_factory=dict)    # net -> lowest and highest y of that trunk
    ring: db.Box = None


def block(layout, name, rows, nets, ports):
    """Rows bottom to top, one Metal3 trunk a net at their right, a p+ ring and the port labels on the trunks."""
    canvas = draw.Canvas(layout, name)
    extents = [row.extent() for row in rows]
    probe = draw.Canvas(draw.new_layout(), "probe")
    far = {net: 10 ** 8 for net in nets if net is not None}
    right = max(row.draw(probe, 0, 0, far).right for row in rows)
    positions = trunks(nets, right + TRUNK_OFFSET)

    # rows bottom to top
    results, y = [], 0
    for row, (below, above) in zip(rows, extents):
        y += below
        results.append(row.draw(canvas, 0, y, positions))
        y += above + ROW_GAP
    spans = draw_trunks(canvas, positions, results)

    # substrate ring, tied to the vss trunk
    inner = canvas.cell.bbox().enlarged(RING_MARGIN, RING_MARGIN)
    outer = canvas.ring(inner, RING_WIDTH, implant=draw.PSD)
    ring_y = (outer.bottom + inner.bottom) // 2
    vss_x = positions["vss"]
    canvas.box(draw.METAL[3], vss_x - draw.TRACK // 2, ring_y - PAD, vss_x + draw.TRACK // 2, spans["vss"][0])
    canvas.via_stack(1, 3, vss_x, ring_y)
    spans["vss"] = (ring_y - PAD, spans["vss"][1])

    for port in ports:
        if port not in spans:
            raise draw.LayoutError(f"{name}: port {port} has no track")
        canvas.label(3, port, positions[port], spans[port][1] - PAD)
    return Drawn(canvas, {net: positions[net] for net in spans}, spans, outer)


def end_dummies(kind, slots, tie):
    """A dummy finger at each end of a row, as wide as its neighbour."""
    left = slots[0].w / slots[0].ng
    right = slots[-1].w / slots[-1].ng
    return [dummy(kind, left, slots[0].l, tie)] + slots + [dummy(kind, right, slots[-1].l, tie)]


def centred(pairs):
    """Fingers of matched pairs (first, second, count) in a mirror-symmetric order, all devices on one centroid."""
    single = [pair for pair in pairs if pair[2] == 1]
    even = [pair for pair in pairs if pair[2] != 1]
    if any(count % 2 for _, _, count in even):
        raise draw.LayoutError(f"no centroid order for finger counts {[count for _, _, count in pairs]}")

    # half a palindrome with the pairs spread evenly, repeated as often as the counts allow
    repeats = math.gcd(*(count // 2 for _, _, count in even)) if even else 1
    units = []
    for rank, (first, second, count) in enumerate(even):
        share = count // (2 * repeats)
        units += [((index + 0.5) / share, rank, [first, second]) for index in range(share)]
    half = [slot for _, _, unit in sorted(units, key=lambda unit: unit[:2]) for slot in unit]
    left = (half + half[::-1]) * (repeats // 2) + half * (repeats % 2)

    # one-finger pairs as mirror images in the middle
    middle = [first for first, _, _ in single] + [second for _, second, _ in reversed(single)]
    return left + middle + left[::-1]


def split_ends(first, second, count):
    """A matched pair split between the two ends of a row, mirrored: the fingers at the left and at the right."""
    if count == 1:
        return [first], [second]
    if count % 2:
        raise draw.LayoutError(f"no split of {count} fingers between the row ends")
    left = [first, second] * (count // 2)
    return left, left[::-1]


def gm_rows(sizes):
    gm = sizes["gm"]
    n1 = finger("nmos", gm["n"], {"d": "outp", "g": "gnp", "s": "vss"})
    n2 = finger("nmos", gm["n"], {"d": "outn", "g": "gnn", "s": "vss"})
    p1 = finger("pmos", gm["p"], {"d": "outp", "g": "gpp", "s": "vdd"})
    p2 = finger("pmos", gm["p"], {"d": "outn", "g": "gpn", "s": "vdd"})

    # pairs in common centroid, neutralization devices split between the ends
    nmos = centred([(n1, n2, gm["n"]["ng"])])
    pmos = centred([(p1, p2, gm["p"]["ng"])])
    if gm["neutral_n"]:
        n3 = finger("nmos", gm["neutral_n"], {"d": "outn", "g": "gnp", "s": "outn"})
        n4 = finger("nmos", gm["neutral_n"], {"d": "outp", "g": "gnn", "s": "outp"})
        p3 = finger("pmos", gm["neutral_p"], {"d": "outn", "g": "gpp", "s": "outn"})
        p4 = finger("pmos", gm["neutral_p"], {"d": "outp", "g": "gpn", "s": "outp"})
        left, right = split_ends(n3, n4, gm["neutral_n"]["ng"])
        nmos = left + nmos + right
        left, right = split_ends(p3, p4, gm["neutral_p"]["ng"])
        pmos = left + pmos + right
    return [Row("nmos", end_dummies("nmos", nmos, "vss"), up=["outp", None, "outn"], down=["gnp", None, "vss", None, "gnn"]),
            Row("pmos", end_dummies("pmos", pmos, "vdd"), up=["outp", None, "outn"], down=["gpp", None, "vdd", None, "gpn"], well="vdd")]


def load_rows(sizes):
    load = sizes["load"]
    d1 = finger("nmos", load["diode_n"], {"d": "outp", "g": "gnp", "s": "vss"})
    d3 = finger("nmos", load["diode_n"], {"d": "outn", "g": "gnn", "s": "vss"})
    c1 = finger("nmos", load["cross_n"], {"d": "outn", "g": "gnp", "s": "vss"})
    c3 = finger("nmos", load["cross_n"], {"d": "outp", "g": "gnn", "s": "vss"})
    d2 = finger("pmos", load["diode_p"], {"d": "outp", "g": "gpp", "s": "vdd"})
    d4 = finger("pmos", load["diode_p"], {"d": "outn", "g": "gpn", "s": "vdd"})
    c2 = finger("pmos", load["cross_p"], {"d": "outn", "g": "gpp", "s": "vdd"})
    c4 = finger("pmos", load["cross_p"], {"d": "outp", "g": "gpn", "s": "vdd"})

    # diode and cross-coupled pairs in one centroid
    nmos = centred([(d1, d3, load["diode_n"]["ng"]), (c1, c3, load["cross_n"]["ng"])])
    pmos = centred([(d2, d4, load["diode_p"]["ng"]), (c2, c4, load["cross_p"]["ng"])])
    return [Row("nmos", end_dummies("nmos", nmos, "vss"), up=["outp", None, "outn"], down=["gnp", None, "vss", None, "gnn"]),
            Row("pmos", end_dummies("pmos", pmos, "vdd"), up=["outp", None, "outn"], down=["gpp", None, "vdd", None, "gpn"], well="vdd")]


def gm_ab(layout, sizes, name="gm_ab"):
    return block(layout, name, gm_rows(sizes), CELL_TRUNKS, CELL_PORTS)


def load_ab(layout, sizes, name="load_ab"):
    return block(layout, name, load_rows(sizes), CELL_TRUNKS, CELL_PORTS)


GATE_PORTS = ("gnp", "gpp", "glp", "vdd", "gln", "gpn", "gnn", "vss", "on", "off")
GATE_TRUNKS = ("gnp", "gpp", "glp", None, "vdd", None, "gln", "gpn", "gnn", None, "vss", "on", "off")


def gate_dummies(layout, sizes, name="unit_gate_dummies"):
    """The gate capacitance that stands in for an off unit's, on the six coupled gates of one node pair."""
    dummy_sizes = sizes["dummy"]
    z1 = whole("nmos", dummy_sizes["on_p"], {"d": "on", "g": "gpp", "s": "on"})
    z2 = whole("nmos", dummy_sizes["on_p"], {"d": "on", "g": "gpn", "s": "on"})
    w1 = whole("nmos", dummy_sizes["on_load_p"], {"d": "on", "g": "glp", "s": "on"})
    w2 = whole("nmos", dummy_sizes["on_load_p"], {"d": "on", "g": "gln", "s": "on"})
    y1 = whole("pmos", dummy_sizes["on_n"], {"d": "off", "g": "gnp", "s": "off"})
    y2 = whole("pmos", dummy_sizes["on_n"], {"d": "off", "g": "gnn", "s": "off"})
    rows = [Row("nmos", end_dummies("nmos", [w1, z1, z2, w2], "vss"), up=["on"],
                down=["gpp", "glp", "vss", "gln", "gpn"]),
            Row("pmos", end_dummies("pmos", [y1, y2], "vdd"), up=["off"], down=["gnp", "vdd", "gnn"], well="vdd")]
    return block(layout, name, rows, GATE_TRUNKS, GATE_PORTS)


CONTROL_PORTS = ("en", "pd", "vbn", "vbpa", "vbpb", "ln", "lpa", "lpb", "on", "off", "vdd", "vss")


def control(layout, sizes, name="unit_control"):
    """on = en and not pd, and the switches of the unit's own bias lines."""
    switch = sizes["switch"]
    n, p = switch["n"], switch["p"]

    def nmos(d, g, s):
        return whole("nmos", n, {"d": d, "g": g, "s": s})

    def pmos(d, g, s):
        return whole("pmos", p, {"d": d, "g": g, "s": s})

    # each line's transmission gate has its NMOS in the lower row and its PMOS in the upper
    lower = [nmos("enb", "en", "vss"), nmos("on", "enb", "vss"), nmos("on", "pd", "vss"), nmos("off", "on", "vss"),
             nmos("ln", "on", "vbn"), nmos("ln", "off", "vss"), nmos("lpa", "on", "vbpa"), nmos("lpb", "on", "vbpb")]
    upper = [pmos("enb", "en", "vdd"), pmos("on", "enb", "nor"), pmos("nor", "pd", "vdd"), pmos("off", "on", "vdd"),
             pmos("ln", "off", "vbn"), pmos("lpa", "off", "vbpa"), pmos("lpa", "on", "vdd"), pmos("lpb", "off", "vbpb"),
             pmos("lpb", "on", "vdd")]
    rows = [Row("nmos", end_dummies("nmos", lower, "vss"), up=["enb", "on", "off", "ln", "lpa", "lpb"],
                down=["en", "enb", "pd", "on", "off", "vbn", "vbpa", "vbpb", "vss"]),
            Row("pmos", end_dummies("pmos", upper, "vdd"), up=["enb", "on", "nor", "off", "ln", "lpa", "lpb"],
                down=["en", "enb", "pd", "on", "off", "nor", "vbn", "vbpa", "vbpb", "vdd"], well="vdd")]
    nets = ("en", "enb", "pd", "nor", "on", "off", "vbn", "vbpa", "vbpb", "ln", "lpa", "lpb", "vdd", "vss")
    return block(layout, name, rows, nets, CONTROL_PORTS)


# unit: cells below a channel of Metal4 lanes, gate dummies and bias resistors above it, capacitors over both
UNIT_PORTS = ("ap", "an", "bp", "bn", "vbn", "vbpa", "vbpb", "en", "pd", "vdd", "vss")
# each side's coupled gates next to lanes of the same sign; None leaves a lane empty
LANES = ("vbn", "vbpa", "vbpb", "en", "pd", "ln", "lpa", "lpb", "on", "off", "vdd", None,
         "xa_np", "xa_pp", "xa_lp", "ap", None, "an", "xa_ln", "xa_pn", "xa_nn", None, "vss", None,
         "xb_nn", "xb_pn", "xb_ln", "bn", None, "bp", "xb_lp", "xb_pp", "xb_np")
LANE_PITCH = 800
CELL_GAP = 2500
RESISTOR_GAP = 1200
TIER_GAP = 2500
STRAP_CLEAR = 800
CAP_ROW_GAP = 3000
TOP_STRAP_PITCH = 1500
SIGN_GAP = 1500        # between the top-plate straps of the two signs
CAP_GAP = 2 * 1200 + 5 * TOP_STRAP_PITCH + SIGN_GAP
PLATE_STRAP = 2000


class Channel:
    """Horizontal Metal4 lanes, one a net, that vertical straps from above and below land on."""

    def __init__(self, lanes, bottom):
        self.y = {net: bottom + LANE_PITCH * index for index, net in enumerate(lanes) if net}
        self.taps = {net: [] for net in self.y}
        self.vias = {net: {3: [], 4: []} for net in self.y}
        self.straps = []
        self.bottom = bottom - draw.TRACK // 2
        self.top = bottom + LANE_PITCH * (len(lanes) - 1) + draw.TRACK // 2

    def land(self, canvas, metal, net, x):
        # a strap beside another of its net on the same metal shares that one's via, since two vias so close
        # break the via rules; Metal3 and Metal5 straps land through different vias, so they never share one
        level = 3 if metal == 3 else 4
        if not any(abs(x - other) < draw.VIA_SIZE + draw.VIA_SPACE for other in self.vias[net][level]):
            canvas.via(level, x, self.y[net])
            self.vias[net][level].append(x)
        self.taps[net].append(x)

    def strap(self, canvas, metal, net, x, y_from):
        """A vertical strap on Metal3 or Metal5 from y_from to the net's lane."""
        if not self.clear(metal, net, x, y_from):
            raise draw.LayoutError(f"unit_ab: the Metal{metal} strap of {net} at x={x} runs into another")
        y = self.y[net]
        low, high = min(y, y_from) - PAD, max(y, y_from) + PAD
        for other in self.straps:
            # join a strap of the same net that runs too close for the spacing rule
            if other[0] == metal and other[1] == net and 0 < abs(other[2] - x) < draw.TRACK + 300:
                bottom, top = max(low, other[3]), min(high, other[4])
                if top > bottom:
                    canvas.box(draw.METAL[metal], min(x, other[2]), bottom, max(x, other[2]), top)
        self.straps.append((metal, net, x, low, high))
        canvas.box(draw.METAL[metal], x - draw.TRACK // 2, low, x + draw.TRACK // 2, high)
        self.land(canvas, metal, net, x)

    def clear(self, metal, net, x, y_from):
        """True where a strap of net from y_from keeps its distance from every strap of another net beside it."""
        y = self.y[net]
        low, high = min(y, y_from) - PAD, max(y, y_from) + PAD
        return not any(other[0] == metal and other[1] != net and abs(other[2] - x) < STRAP_CLEAR
                       and other[3] < high + STRAP_CLEAR and low - STRAP_CLEAR < other[4] for other in self.straps)

    def draw(self, canvas, extend_left=None):
        for net, xs in self.taps.items():
            if not xs:
                continue
            left = min(xs) if extend_left is None or net != "vss" else extend_left
            right = max(max(xs), left + 600)
            canvas.box(draw.METAL[4], left - PAD, self.y[net] - draw.TRACK // 2, right + PAD,
                       self.y[net] + draw.TRACK // 2)


def side_nets(side):
    """Nets of one node pair's reading side: G_m1 and the load at A, or G_m2 and the load at B."""
    prefix = f"x{side}_"
    gate = {"gnp": prefix + "np", "gnn": prefix + "nn"}
    if side == "a":
        gm = {**gate, "gpp": "xa_pp", "gpn": "xa_pn", "outp": "bn", "outn": "bp"}
        load = {**gate, "gpp": "xa_lp", "gpn": "xa_ln", "outp": "ap", "outn": "an"}
    else:
        gm = {**gate, "gpp": "xb_pp", "gpn": "xb_pn", "outp": "ap", "outn": "an"}
        load = {**gate, "gpp": "xb_lp", "gpn": "xb_ln", "outp": "bp", "outn": "bn"}
    supplies = {"vdd": "vdd", "vss": "vss"}
    gates = {**gate, "gpp": prefix + "pp", "gpn": prefix + "pn", "glp": prefix + "lp", "gln": prefix + "ln",
             "on": "on", "off": "off", **supplies}
    return {**gm, **supplies}, {**load, **supplies}, gates


# resistors and their lines; the capacitor plates of each gate, p halves in the left column
LINES = {"a": {"np": "ln", "nn": "ln", "pp": "lpb", "pn": "lpb", "lp": "lpa", "ln": "lpa"},
         "b": {"np": "ln", "nn": "ln", "pp": "lpa", "pn": "lpa", "lp": "lpb", "ln": "lpb"}}
CAP_ROWS = (("lp", "ln"), ("pp", "pn"), ("np", "nn"))


def place(canvas, drawn, x, y):
    """Place a block with its bounding box at (x, y); the offset of its own coordinates."""
    box = drawn.canvas.cell.bbox()
    dx, dy = x - box.left, y - box.bottom
    canvas.place(drawn.canvas.cell, dx, dy)
    return dx, dy


def unit_ab(layout, sizes, name="unit_ab"):
    canvas = draw.Canvas(layout, name)
    gm, load = gm_ab(layout, sizes), load_ab(layout, sizes)
    gates, switches = gate_dummies(layout, sizes), control(layout, sizes)
    nets = {side: side_nets(side) for side in "ab"}

    # cells below the channel: load and G_m of side A, the control, G_m and load of side B
    lower = [(load, nets["a"][1]), (gm, nets["a"][0]), (switches, {port: port for port in CONTROL_PORTS}),
             (gm, nets["b"][0]), (load, nets["b"][1])]
    x, placed = 0, []
    for drawn, mapping in lower:
        offset = place(canvas, drawn, x, 0)
        placed.append((drawn, mapping, offset))
        x += drawn.canvas.cell.bbox().width() + CELL_GAP
    side_a = (0, placed[1][2][0] + gm.canvas.cell.bbox().right)
    side_b = (placed[3][2][0] + gm.canvas.cell.bbox().left, x - CELL_GAP)
    tier_top = max(drawn.canvas.cell.bbox().height() for drawn, _, _ in placed)
    channel = Channel(LANES, tier_top + TIER_GAP + draw.TRACK // 2)
    for drawn, mapping, (dx, dy) in placed:
        for port, net in mapping.items():
            channel.strap(canvas, 3, net, drawn.trunks[port] + dx, drawn.spans[port][1] + dy)

    # bias resistors and gate dummies above the channel
    coupling = sizes["coupling"]
    resistor = coupling["r"]
    bias = canvas.pcell("rppd", w=draw.microns(resistor["w"]), l=draw.microns(resistor["l"]), b=resistor["b"])
    pins = sorted(draw.shapes_of(bias, layout, draw.METAL[1]), key=lambda box: box.left)
    if len(pins) != 2:
        raise draw.LayoutError(f"the rppd PCell gave {len(pins)} Metal1 pins")
    bias_box = bias.bbox()
    tier = channel.top + TIER_GAP
    resistor_y = tier - bias_box.bottom
    # gate dummies on both sides of the middle, the resistors of each side outward from them
    middle = (side_a[1] + side_b[0]) // 2
    width = gates.canvas.cell.bbox().width()
    gate_boxes = []
    for side, (left, right) in (("a", side_a), ("b", side_b)):
        step = -1 if side == "a" else 1
        gate_x = middle - CELL_GAP // 2 - width if side == "a" else middle + CELL_GAP // 2
        dx, dy = place(canvas, gates, _clear_block(channel, gates, nets[side][2], gate_x, tier, step), tier)
        for port, net in nets[side][2].items():
            channel.strap(canvas, 3, net, gates.trunks[port] + dx, gates.spans[port][0] + dy)
        gate_box = gates.canvas.cell.bbox().moved(db.Vector(dx, dy))
        gate_boxes.append(gate_box)
        x = gate_box.left - CELL_GAP - bias_box.width() if side == "a" else gate_box.right + CELL_GAP
        for half in ("np", "nn", "pp", "pn", "lp", "ln"):
            while not all(channel.clear(3, net, x - bias_box.left + pin.center().x, resistor_y + pin.center().y)
                          for pin, net in zip(pins, (f"x{side}_{half}", LINES[side][half]))):
                x += 100 * step
            if x < left or x + bias_box.width() > right:
                raise draw.LayoutError(f"unit_ab: the bias resistors of side {side} run past its cells")
            canvas.place(bias, x - bias_box.left, resistor_y)
            for pin, net in zip(pins, (f"x{side}_{half}", LINES[side][half])):
                px, py = x - bias_box.left + pin.center().x, resistor_y + pin.center().y
                canvas.via_stack(1, 3, px, py)
                channel.strap(canvas, 3, net, px, py)
            x += (bias_box.width() + RESISTOR_GAP) * step
    if gate_boxes[1].left - gate_boxes[0].right < CELL_GAP:
        raise draw.LayoutError("unit_ab: the gate dummies of the two sides overlap")

    # coupling capacitors over the cells, two columns a side, the top-plate straps in the gap between them
    cap_side = round(coupling["w"] * 1e9)
    cap = canvas.pcell("cmim", w=draw.microns(coupling["w"]), l=draw.microns(coupling["l"]))
    # the lowest row over the cells below the channel, the others above it, so that no plate covers the lanes
    pitch = cap_side + 1200 + CAP_ROW_GAP
    upper = max(channel.top + CAP_ROW_GAP + 600, 600 + pitch)
    rows_y = [600] + [upper + pitch * index for index in range(len(CAP_ROWS) - 1)]
    if rows_y[0] + cap_side + 600 + CAP_ROW_GAP > channel.bottom:
        raise draw.LayoutError("unit_ab: the lowest capacitor row runs into the channel")
    for side, (left, right) in (("a", side_a), ("b", side_b)):
        columns = (left + 600, right - 600 - cap_side)
        gap_left = columns[0] + cap_side + 600
        if columns[1] - 600 - gap_left < CAP_GAP:
            raise draw.LayoutError(f"unit_ab: side {side} is too narrow for the capacitor columns and their straps")
        plus, minus = ("ap", "an") if side == "a" else ("bp", "bn")
        top = rows_y[-1] + cap_side + 600

        # bottom plates joined along the outer edge and dropped onto the lanes below
        for column, plate in zip(columns, (plus, minus)):
            strap_x = column - 600 + PLATE_STRAP // 2 if plate == plus else column + cap_side + 600 - PLATE_STRAP // 2
            canvas.box(draw.METAL[5], strap_x - PLATE_STRAP // 2, rows_y[0] - 600, strap_x + PLATE_STRAP // 2, top)
            channel.land(canvas, 5, plate, strap_x - 400)
            channel.land(canvas, 5, plate, strap_x + 400)
        for row, halves in enumerate(CAP_ROWS):
            y = rows_y[row]
            for index, (column, half) in enumerate(zip(columns, halves)):
                canvas.place(cap, column, y)
                slot = 2 - row if index == 0 else 3 + row
                strap_x = gap_left + 1200 + TOP_STRAP_PITCH * slot + (SIGN_GAP if slot > 2 else 0)
                band = y + (17000 if index == 0 else 8000)
                plate_edge = column + cap_side - 1000 if index == 0 else column + 1000
                canvas.box(draw.METAL[6], min(plate_edge, strap_x - draw.TM1_WIDTH // 2), band,
                           max(plate_edge, strap_x + draw.TM1_WIDTH // 2), band + draw.TM1_WIDTH)
                landing = band + draw.TM1_WIDTH // 2
                canvas.top_via(strap_x, landing)
                channel.strap(canvas, 5, f"x{side}_{half}", strap_x, landing)

    # substrate ring, tied to the vss lane on its left side
    inner = canvas.cell.bbox().enlarged(RING_MARGIN, RING_MARGIN)
    outer = canvas.ring(inner, RING_WIDTH, implant=draw.PSD)
    ring_x = (outer.left + inner.left) // 2
    channel.draw(canvas, extend_left=ring_x)
    canvas.via_stack(1, 4, ring_x, channel.y["vss"])

    for net in UNIT_PORTS:
        canvas.label(4, net, min(channel.taps[net]), channel.y[net])
    return Drawn(canvas, ring=outer)


def _clear_block(channel, drawn, nets, x, y_from, step):
    """Move a block along x, first in the direction of step, until none of its trunks lands near a strap below."""
    for move in range(400):
        shift = (move + 1) // 2 * 100 * (step if move % 2 else -step)
        if all(channel.clear(3, nets[port], x + shift + drawn.trunks[port] - drawn.canvas.cell.bbox().left,
                             y_from + drawn.spans[port][0] - drawn.canvas.cell.bbox().bottom) for port in nets):
            return x + shift
    raise draw.LayoutError(f"no place for {drawn.canvas.cell.name} clear of the straps below it")
