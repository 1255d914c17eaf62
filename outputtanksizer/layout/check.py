# Guard rings, n-well rings, dummy fingers and port labels in a GDS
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
DEVICE_CELL = re.compile(r"(nmos|pmos|cmim|rppd|via_stack)\b")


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


def device_cell(cell):
    return cell.is_pcell_variant() or cell.is_library_cell() or bool(DEVICE_CELL.match(cell.name))


def local_region(layout, cell, spec):
    """Shapes of the cell itself and of the device cells it places, without its checked subcells."""
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    iterator = cell.begin_shapes_rec(index)
    iterator.unselect_cells([child for child in cell.each_child_cell() if not device_cell(layout.cell(child))])
    return db.Region(iterator)


def ring_faults(layout, cell):
    """A cell with devices needs its own p+ Activ ring whose hole holds every device."""
    devices = db.Region()
    for spec in DEVICE_LAYERS:
        devices += deep_region(layout, cell, spec)
    if devices.is_empty():
        return []
    taps = (own_region(layout, cell, ACTIV) & own_region(layout, cell, PSD)).merged()
    contacts = own_region(layout, cell, CONT) & own_region(layout, cell, METALS[0])
    rings = [polygon for polygon in taps.each()
             if any((devices - hole_region(polygon, hole)).is_empty() for hole in range(polygon.holes()))]
    if not rings:
        return [f"{cell.name}: guard ring missing (no p+ ring around all {devices.count()} device shapes)"]
    if all((contacts & db.Region(ring)).is_empty() for ring in rings):
        return [f"{cell.name}: guard ring missing (the p+ ring has no contact to Metal1)"]
    return []


def well_ring_faults(layout, cell):
    """Every n-well with PMOS gates of this cell needs a contacted n+ ring whose hole holds all of them."""
    wells = local_region(layout, cell, NWELL).merged()
    activ = local_region(layout, cell, ACTIV)
    implant = local_region(layout, cell, PSD)
    gates = (activ & local_region(layout, cell, GATPOLY) & implant & wells).merged()
    if gates.is_empty():
        return []
    taps = (activ - implant).merged()
    contacts = local_region(layout, cell, CONT) & local_region(layout, cell, METALS[0])
    faults = []
    for well in wells.each():
        inside_well = db.Region(well)
        held = gates.interacting(inside_well)
        if held.is_empty():
            continue
        box = well.bbox()
        where = (f"({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f}) to "
                 f"({box.right * layout.dbu:.2f}, {box.top * layout.dbu:.2f})")
        rings = [ring for ring in taps.inside(inside_well).each()
                 if any((held - hole_region(ring, hole)).is_empty() for hole in range(ring.holes()))]
        if not rings:
            faults.append(f"{cell.name}: n-well ring missing (no n+ ring around all {held.count()} PMOS gates "
                          f"of the n-well at {where})")
        elif all((contacts & db.Region(ring)).is_empty() for ring in rings):
            faults.append(f"{cell.name}: n-well ring missing (the n+ ring of the n-well at {where} "
                          "has no contact to Metal1)")
    return faults


def hole_region(polygon, hole):
    return db.Region(db.Polygon(list(polygon.each_point_hole(hole))))


def cells_with_devices(layout, top):
    """The top cell and every cell that places transistors of its own."""
    found = [top]
    for index in top.each_child_cell():
        child = layout.cell(index)
        if device_cell(child):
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


def finger_rows(fingers, wells):
    """Fingers grouped into rows: same well, and gate spans that overlap in y, so fingers of unequal width share a row."""
    groups = defaultdict(list)
    for finger in fingers.each():
        box = finger.bbox()
        groups[not (db.Region(box) & wells).is_empty()].append(box)
    rows = []
    for in_well, boxes in groups.items():
        boxes.sort(key=lambda box: (box.bottom, box.top))
        row, top = [boxes[0]], boxes[0].top
        for box in boxes[1:]:
            if box.bottom < top:
                row.append(box)
                top = max(top, box.top)
            else:
                rows.append((in_well, row))
                row, top = [box], box.top
        rows.append((in_well, row))
    return rows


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
        # cluster ids repeat between circuits, so a net is named by its circuit too
        return (net.circuit().name, net.cluster_id) if net is not None else None

    def tap_nets(taps):
        nets = set()
        for polygon in taps.each():
            corner = polygon.bbox().p1
            inside = [db.Point(corner.x + dx, corner.y + dy) for dx in (20, 100) for dy in (20, 100)]
            nets |= {net_at(diffusion, point) for point in inside if polygon.inside(point)}
        return nets - {None}

    bulk_p, bulk_n = tap_nets(taps_p), tap_nets(taps_n)
    faults = []
    for in_well, boxes in finger_rows(fingers, wells):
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
        faults += well_ring_faults(layout, cell)
    faults += dummy_faults(layout, top)
    if netlist:
        faults += label_faults(layout, top, subckt_ports(netlist, top.name))
    return faults


def arguments(parser):
    parser.add_argument("gds", nargs="+", metavar="GDS", help="GDS files, each named after its top cell")
    parser.add_argument("--netlists", default="build/netlist", metavar="FOLDER",
                        help="folder of CELL.spice for the port list (default: build/netlist)")


def run(paths, netlists):
    """Print a line for every fault and one for every file, and return the count of files that failed."""
    failed = 0
    for gds in paths:
        name = Path(gds).stem
        netlist = Path(netlists) / f"{name}.spice"
        try:
            if not netlist.is_file():
                raise CheckError(f"no netlist {netlist} to take the ports of {name} from")
            faults = check(gds, netlist)
        except CheckError as error:
            print(f"ERROR {error}")
            failed += 1
            continue
        for fault in faults:
            print(f"FAIL  {fault}")
        print(f"{'FAIL' if faults else 'PASS'}  {gds}: {len(faults)} layout faults")
        failed += bool(faults)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Finds guard rings, n-well rings, dummy fingers and port labels "
                                                 "in GDS files.")
    arguments(parser)
    args = parser.parse_args(argv)
    return 1 if run(args.gds, args.netlists) else 0


if __name__ == "__main__":
    sys.exit(main())
