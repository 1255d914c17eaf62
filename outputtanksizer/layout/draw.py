# Drawing primitives on SG13G2 with the SG13_dev PCells
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from .. import kit

# layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}

# rules used here, in dbu (1 nm)
CONT_SIZE = 160
CONT_SPACE = 180
CONT_IN_ACTIV = 70
CONT_IN_POLY = 70
VIA_SIZE = 190
VIA_SPACE = 220
VIA_END = 50           # metal past a via on two opposite sides
TOPVIA_SIZE = 420
TOPVIA_IN_M5 = 100
TOPVIA_IN_TM1 = 420
TM1_WIDTH = 1640
TRACK = 300            # Metal2 to Metal5 wire width
M1_WIDTH = 160


class LayoutError(Exception):
    pass


def load_pcells():
    """Register the kit's SG13_dev library with this process's klayout.db."""
    if db.Library.library_by_name("SG13_dev") is not None:
        return
    python = kit.pdk_root() / "libs.tech" / "klayout" / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    # The kit writes each preprocessed PCell module under a fixed name in the temp folder and
    # deletes it after the import, so parallel builds must each import from a folder of their own.
    shared = tempfile.tempdir
    private = tempfile.mkdtemp(prefix="sg13_dev_")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    except (ImportError, SystemExit) as error:
        raise LayoutError(f"the kit's SG13_dev PCell library failed to load ({error!r})") from None
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)
    if db.Library.library_by_name("SG13_dev") is None:
        raise LayoutError("the kit's SG13_dev PCell library did not register")


def new_layout():
    load_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def microns(value):
    """A length in metres as a PCell string."""
    return f"{round(value * 1e9) / 1000:g}u"


class Canvas:
    """One cell and the shapes drawn into it."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, left, bottom, right, top):
        box = db.Box(int(min(left, right)), int(min(bottom, top)), int(max(left, right)), int(max(bottom, top)))
        if box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"empty box on {spec}: {box}")
        self.cell.shapes(self.layer(spec)).insert(box)
        return box

    def region(self, spec, region):
        self.cell.shapes(self.layer(spec)).insert(region)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layer(LABEL[metal])).insert(db.Text(text, db.Trans(int(x), int(y))))

    def place(self, child, x, y, mirror=False):
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, int(x), int(y))
        return self.cell.insert(db.CellInstArray(child.cell_index(), trans))

    def pcell(self, name, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise LayoutError(f"the kit has no PCell {name}")
        return cell

    def via(self, lower, x, y, long=0):
        """One via from Metal{lower} to the metal above, with end enclosure both ways."""
        half = VIA_SIZE // 2
        pad = half + VIA_END
        self.box(VIA[lower], x - half, y - half, x + half, y + half)
        self.box(METAL[lower], x - pad, y - pad - long, x + pad, y + pad + long)
        self.box(METAL[lower + 1], x - pad, y - pad - long, x + pad, y + pad + long)

    def via_stack(self, lower, upper, x, y):
        # pads of a bare stack are stretched to the minimum metal area
        for metal in range(lower, upper):
            self.via(metal, x, y, long=140)

    def top_via(self, x, y):
        """TopVia1 from Metal5 to TopMetal1."""
        half = TOPVIA_SIZE // 2
        self.box(VIA[5], x - half, y - half, x + half, y + half)
        self.box(METAL[5], x - half - TOPVIA_IN_M5, y - half - TOPVIA_IN_M5, x + half + TOPVIA_IN_M5,
                 y + half + TOPVIA_IN_M5)
        edge = max(half + TOPVIA_IN_TM1, TM1_WIDTH // 2)
        self.box(METAL[6], x - edge, y - edge, x + edge, y + edge)

    def contacts(self, box, pitch=CONT_SIZE + CONT_SPACE + 20):
        """A row or column of contacts along the long side of a box."""
        # centres on a 10 nm grid keep the 160 nm contacts on the 5 nm drawing grid
        half = CONT_SIZE // 2
        if box.width() >= box.height():
            count = max(1, (box.width() - 2 * CONT_IN_ACTIV - CONT_SIZE) // pitch + 1)
            start = _grid(box.center().x - (count - 1) * pitch / 2)
            for index in range(count):
                x = start + index * pitch
                self.box(CONT, x - half, box.center().y - half, x + half, box.center().y + half)
        else:
            count = max(1, (box.height() - 2 * CONT_IN_ACTIV - CONT_SIZE) // pitch + 1)
            start = _grid(box.center().y - (count - 1) * pitch / 2)
            for index in range(count):
                y = start + index * pitch
                self.box(CONT, box.center().x - half, y - half, box.center().x + half, y + half)

    def ring(self, inner, width, implant=None, well=None, metal_sides="all"):
        """A tap ring of Activ around a box, contacted on the chosen sides."""
        outer = inner.enlarged(width, width)
        sides = {
            "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top": db.Box(outer.left, inner.top, outer.right, outer.top),
            "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        }
        self.region(ACTIV, db.Region(outer) - db.Region(inner))
        if implant:
            self.region(implant, db.Region(outer.enlarged(30, 30)) - db.Region(inner.enlarged(-30, -30)))
        if well:
            self.box(NWELL, *_edges(outer.enlarged(well, well)))
        chosen = sides if metal_sides == "all" else {name: sides[name] for name in metal_sides}
        for name, side in chosen.items():
            self.box(METAL[1], *_edges(side))
            trimmed = side if name in ("bottom", "top") else side.enlarged(0, -200)
            self.contacts(trimmed.enlarged(-150 if name in ("bottom", "top") else 0, 0))
        return outer

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.cell.write(str(path))
        return path


def _grid(value, step=10):
    return int(round(value / step)) * step


def _edges(box):
    return box.left, box.bottom, box.right, box.top


def shapes_of(cell, layout, spec):
    """Boxes of one layer in a cell, without its pin and text copies, sorted left to right."""
    found = set()
    for shape in cell.shapes(layout.layer(*spec)).each():
        if shape.is_box():
            found.add((shape.box.left, shape.box.bottom, shape.box.right, shape.box.top))
    return [db.Box(*edges) for edges in sorted(found)]



