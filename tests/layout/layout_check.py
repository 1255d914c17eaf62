#!/usr/bin/env python3
# Guard rings, dummy fingers and port labels in a GDS
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
LABELS = {(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (8, 2), (10, 2), (30, 2), (50, 2)}
DEVICE_LAYERS = [GATPOLY, (36, 0), (128, 0)]   # gates, MIM, poly resistors
ROW_JOIN = 3000                                # fingers closer than this in x share a row


class CheckError(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def own_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    return db.Region(cell.shapes(index)) if index is not None else db.Region()


def deep_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


def ring_faults(layout, cell):
    """A cell with devices needs its own p+ Activ ring whose hole holds every device."""
    devices = db.Region()
    for spec in DEVICE_LAYERS:
        devices += deep_region(layout, cell, spec)
    if devices.is_empty():
        return []
    taps = (own_region(layout, cell, ACTIV) & own_region(layout, cell, PSD)).merged()
    for polygon in taps.each():
        if polygon.holes() == 0:
            continue
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (devices - inside).is_empty():
                return []
    return [f"{cell.name}: guard ring missing (no p+ ring around all {devices.count()} device shapes)"]


def cells_with_devices(layout, top):
    """The top cell and every cell that places transistors of its own."""
    found = [top]
    for index in top.each_child_cell():
        child = layout.cell(index)
        if child.is_pcell_variant() or child.is_library_cell() or re.match(r"(nmos|pmos|cmim|rppd|via_stack)\b",
                                                                            child.name):
            continue
        found.append(child)
    return found


def connectivity(layout, cell):
    iterator = db.RecursiveShapeIterator(layout, cell, [])
    l2n = db.LayoutToNetlist(iterator)
    layers = {}

    def layer(spec):
        index = layout.find_layer(*spec)
        name = f"l{spec[0]}_{spec[1]}"
        if index is None:
            layers[spec] = l2n.make_layer(name)
        else:
            layers[spec] = l2n.make_layer(index, name)
        return layers[spec]

    activ, poly, cont = (layer(spec) for spec in (ACTIV, GATPOLY, CONT))
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    chain = [diffusion, poly, cont] + [layer(spec) for spec in METALS] + [layer(spec) for spec in VIAS]
    for item in chain:
        l2n.connect(item)
    l2n.connect(diffusion, cont)
    l2n.connect(poly, cont)
    metals = [layers[spec] for spec in METALS]
    vias = [layers[spec] for spec in VIAS]
    l2n.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    l2n.extract_netlist()
    return l2n, diffusion, poly


def dummy_faults(layout, cell):
    """Every row of fingers must end in a dummy whose gate, source and drain share its bulk tap's net."""
    l2n, diffusion, poly = connectivity(layout, cell)
    fingers = deep_region(layout, cell, ACTIV) & deep_region(layout, cell, GATPOLY)
    if fingers.is_empty():
        return []
    wells = deep_region(layout, cell, NWELL)
    taps_p = (deep_region(layout, cell, ACTIV) & deep_region(layout, cell, PSD)) - wells
    taps_n = (deep_region(layout, cell, ACTIV) & wells) - deep_region(layout, cell, PSD)

    def net_at(layer, point):
        net = l2n.probe_net(layer, db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        return net.cluster_id if net is not None else None

    def tap_nets(taps):
        nets = set()
        for polygon in taps.each():
            corner = polygon.bbox().p1
            inside = [db.Point(corner.x + dx, corner.y + dy) for dx in (20, 100) for dy in (20, 100)]
            nets |= {net_at(diffusion, point) for point in inside if polygon.inside(point)}
        return nets - {None}

    bulk_p, bulk_n = tap_nets(taps_p), tap_nets(taps_n)
    rows = defaultdict(list)
    for finger in fingers.each():
        box = finger.bbox()
        in_well = not (db.Region(box) & wells).is_empty()
        rows[(in_well, box.bottom, box.top)].append(box)
    faults = []
    for (in_well, bottom, top), boxes in rows.items():
        boxes.sort(key=lambda box: box.left)
        runs, run = [], [boxes[0]]
        for box in boxes[1:]:
            if box.left - run[-1].right > ROW_JOIN:
                runs.append(run)
                run = [box]
            else:
                run.append(box)
        runs.append(run)
        for run in runs:
            for end, box in (("left", run[0]), ("right", run[-1])):
                mid = box.center()
                nets = {
                    net_at(poly, mid),
                    net_at(diffusion, db.Point(box.left - 100, mid.y)),
                    net_at(diffusion, db.Point(box.right + 100, mid.y)),
                }
                bulk = bulk_n if in_well else bulk_p
                where = f"({mid.x * layout.dbu:.2f}, {mid.y * layout.dbu:.2f})"
                if len(nets) != 1 or None in nets:
                    faults.append(f"{cell.name}: dummy missing at the {end} end of the row at {where}")
                elif not nets <= bulk:
                    faults.append(f"{cell.name}: dummy at the {end} end of the row at {where} is on no tap's net")
    return faults


def label_faults(layout, cell, ports):
    found = set()
    for spec in LABELS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    return [f"{cell.name}: port {port} has no label on metal in the top cell" for port in ports if port not in found]


def subckt_ports(netlist, name):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CheckError(f"{netlist}: no subcircuit {name}")
    return match.group(1).split()


def check(gds, netlist=None):
    layout, top = read(gds)
    faults = []
    for cell in cells_with_devices(layout, top):
        faults += ring_faults(layout, cell)
    faults += dummy_faults(layout, top)
    if netlist:
        faults += label_faults(layout, top, subckt_ports(netlist, top.name))
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="Finds guard rings, dummy fingers and port labels in GDS files.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--netlists", default="build/netlist", help="folder of CELL.spice for the port list")
    args = parser.parse_args(argv)
    failed = False
    for gds in args.gds:
        name = Path(gds).stem
        netlist = Path(args.netlists) / f"{name}.spice"
        try:
            if not netlist.is_file():
                raise CheckError(f"no netlist {netlist} to take the ports of {name} from")
            faults = check(gds, netlist)
        except CheckError as error:
            print(f"ERROR {error}")
            failed = True
            continue
        for fault in faults:
            print(f"FAIL  {fault}")
        print(f"{'FAIL' if faults else 'PASS'}  {gds}: {len(faults)} layout faults")
        failed |= bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
