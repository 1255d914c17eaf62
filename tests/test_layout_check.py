# Layout check on small drawn cells
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from outputtanksizer import cli
from outputtanksizer.layout import check, draw

METAL1 = check.METALS[0]
PORTS = ("gate", "vdd", "vss")
NMOS_X = (0, 1300, 2600)       # dummy, device, dummy
PMOS_X = (6000, 7300, 8600)
WELL_RING = db.Box(5400, -1000, 10010, 1800)
GUARD_RING = db.Box(-1000, -2600, 13000, 3600)
RING_WIDTH = 400


def ring(canvas, inner, implant=None, well=None, gap=0, contacts=True):
    """Activ ring around a box, with Metal1 and contacts on its bottom side."""
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    activ = db.Region(outer) - db.Region(inner)
    if gap:
        activ -= db.Region(db.Box(inner.center().x, inner.top - 10, inner.center().x + gap, outer.top + 10))
    canvas.region(check.ACTIV, activ)
    if implant:
        canvas.region(implant, activ)
    if well:
        canvas.box(check.NWELL, *edges(outer.enlarged(well, well)))
    canvas.box(METAL1, outer.left, outer.bottom, outer.right, inner.bottom)
    if contacts:
        middle = (outer.bottom + inner.bottom) // 2
        for x in range(outer.left + 300, outer.right - 300, 500):
            canvas.box(check.CONT, x - 80, middle - 80, x + 80, middle + 80)
    return outer


def edges(box):
    return box.left, box.bottom, box.right, box.top


def gate_contact(canvas, x):
    """Poly pad below the finger of a one-finger PCell placed at x, with a contact and Metal1."""
    canvas.box(check.GATPOLY, x + 255, -560, x + 555, -170)
    canvas.box(check.CONT, x + 325, -480, x + 485, -320)
    canvas.box(METAL1, x + 255, -530, x + 555, -270)


def tie(canvas, x, down_to):
    """Gate, source and drain of the dummy at x joined and run down to a ring's Metal1."""
    gate_contact(canvas, x)
    canvas.box(METAL1, x + 70, -530, x + 740, -270)
    canvas.box(METAL1, x + 70, -270, x + 230, 10)
    canvas.box(METAL1, x + 580, -270, x + 740, 10)
    canvas.box(METAL1, x + 330, down_to, x + 480, -530)


def tile(folder, guard=True, guard_gap=0, guard_contacts=True, well_ring=True, well_gap=0, well_contacts=True,
         stray_pmos=False, drop=None, ports=PORTS, parent=None):
    """A row of NMOS and a row of PMOS, each ending in tied dummies, inside their rings; written to folder.

    With a parent name the tile is placed in a parent cell of that name with a p+ ring of its own.
    """
    layout = draw.new_layout()
    canvas = draw.Canvas(layout, "tile")
    nmos = canvas.pcell("nmos", w="1u", l="0.13u", ng=1)
    pmos = canvas.pcell("pmos", w="1u", l="0.13u", ng=1)

    # place the rows, without the dropped dummy
    rows = (("nmos", nmos, NMOS_X, GUARD_RING.bottom - 100), ("pmos", pmos, PMOS_X, WELL_RING.bottom - 100))
    for kind, device, xs, down_to in rows:
        for end, x in zip(("left", None, "right"), xs):
            if end is None:
                canvas.place(device, x, 0)
                gate_contact(canvas, x)
            elif drop != (kind, end):
                canvas.place(device, x, 0)
                tie(canvas, x, down_to)

    # add a PMOS outside the n+ ring whose own n-well overlaps the ring's by 10 nm
    if stray_pmos:
        well_edge = WELL_RING.right + RING_WIDTH + 400
        canvas.place(pmos, well_edge + 310 - 10, 2000)

    # draw the rings
    if well_ring:
        ring(canvas, WELL_RING, well=400, gap=well_gap, contacts=well_contacts)
    else:
        canvas.box(check.NWELL, *edges(WELL_RING.enlarged(800, 800)))
    if guard:
        ring(canvas, GUARD_RING, implant=check.PSD, gap=guard_gap, contacts=guard_contacts)

    # place the tile in its parent
    if parent:
        child = canvas.cell
        canvas = draw.Canvas(layout, parent)
        canvas.place(child, 0, 0)
        ring(canvas, child.bbox().enlarged(1000, 1000), implant=check.PSD)

    # label the ports on Metal1
    places = {"gate": (NMOS_X[1] + 405, -400), "vdd": (WELL_RING.center().x, WELL_RING.bottom - 200),
              "vss": (GUARD_RING.center().x, GUARD_RING.bottom - 200)}
    for port in ports:
        canvas.label(1, port, *places[port])

    name = canvas.cell.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(f".subckt {name} gate vdd vss\n.ends {name}\n")
    return canvas.write(folder / f"{name}.gds")


def bare(folder, name, draw_shapes):
    """A cell of plain shapes, without PCells; draw_shapes(canvas) fills it."""
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = draw.Canvas(layout, name)
    draw_shapes(canvas)
    return canvas.write(folder / f"{name}.gds")


def faults_of(path):
    faults = check.check(path, path.with_suffix(".spice"))
    print("\n".join(faults) or "no faults")
    return faults


def test_clean_tile_passes(tmp_path):
    assert faults_of(tile(tmp_path)) == []


def test_clean_tile_in_a_parent_passes(tmp_path):
    assert faults_of(tile(tmp_path, parent="block")) == []


def test_missing_rings_of_a_placed_tile_are_named_after_it(tmp_path):
    faults = faults_of(tile(tmp_path, guard=False, well_ring=False, parent="block"))
    rings = sorted(fault.split(" (")[0] for fault in faults if "ring" in fault)
    assert rings == ["tile: guard ring missing", "tile: n-well ring missing"]


def test_missing_guard_ring_fails(tmp_path):
    faults = faults_of(tile(tmp_path, guard=False))
    assert any(fault.startswith("tile: guard ring missing") for fault in faults)


def test_guard_ring_without_contacts_fails(tmp_path):
    faults = faults_of(tile(tmp_path, guard_contacts=False))
    print(faults)
    assert any(fault.startswith("tile: guard ring missing (the p+ ring has no contact to Metal1)") for fault in faults)


def test_guard_ring_with_a_gap_fails(tmp_path):
    rings = [fault for fault in faults_of(tile(tmp_path, guard_gap=10)) if "ring" in fault]
    assert len(rings) == 1
    assert rings[0].startswith("tile: guard ring missing (no p+ ring around all")


@pytest.mark.parametrize("reach, faults", [(0, 0), (10, 1)])
def test_guard_ring_must_hold_every_device(tmp_path, reach, faults):
    """A bare gate with the ring's hole flush with its top, then 10 nm short of it."""
    def shapes(canvas):
        canvas.box(check.GATPOLY, 0, 0, 130, 1000)
        hole = db.Box(-1000, -1000, 1130, 1000 - reach)
        canvas.region(check.ACTIV, db.Region(hole.enlarged(400, 400)) - db.Region(hole))
        canvas.region(check.PSD, db.Region(hole.enlarged(400, 400)) - db.Region(hole))
        canvas.box(check.CONT, -1280, -80, -1120, 80)
        canvas.box(check.METALS[0], -1330, -130, -1070, 130)
    # a ring over the gate also makes it a finger without dummies, so keep the ring faults only
    found = [fault for fault in check.check(bare(tmp_path, "gate", shapes)) if "ring" in fault]
    print(found)
    assert len(found) == faults
    assert all("gate: guard ring missing" in fault for fault in found)


def test_missing_well_ring_fails(tmp_path):
    faults = faults_of(tile(tmp_path, well_ring=False))
    assert any(fault.startswith("tile: n-well ring missing (no n+ ring around all 3 PMOS gates of the n-well at")
               for fault in faults)


def test_well_ring_with_a_gap_fails(tmp_path):
    faults = faults_of(tile(tmp_path, well_gap=10))
    assert [fault for fault in faults if "ring" in fault] == [
        "tile: n-well ring missing (no n+ ring around all 3 PMOS gates of the n-well at (4.60, -1.80) to "
        "(10.81, 2.60))"]


def test_well_ring_without_contacts_fails(tmp_path):
    faults = faults_of(tile(tmp_path, well_contacts=False))
    assert ("tile: n-well ring missing (the n+ ring of the n-well at (4.60, -1.80) to (10.81, 2.60) has no contact "
            "to Metal1)") in faults


def test_well_ring_must_hold_a_pmos_whose_well_just_merges(tmp_path):
    faults = faults_of(tile(tmp_path, stray_pmos=True))
    wells = [fault for fault in faults if "n-well ring missing" in fault]
    assert len(wells) == 1
    assert "around all 4 PMOS gates" in wells[0]


@pytest.mark.parametrize("poke, faults", [(0, 0), (10, 1)])
def test_well_ring_must_lie_inside_its_well(tmp_path, poke, faults):
    """A bare PMOS gate whose n+ ring is flush with the n-well's edge, then 10 nm past it."""
    def shapes(canvas):
        canvas.box(check.ACTIV, 0, 0, 810, 1000)
        canvas.box(check.GATPOLY, 340, -180, 470, 1180)
        canvas.box(check.PSD, -180, -300, 990, 1300)
        hole = db.Box(-600, -600, 1410, 1600)
        outer = hole.enlarged(400, 400)
        canvas.region(check.ACTIV, db.Region(outer) - db.Region(hole))
        canvas.box(check.NWELL, outer.left + poke, outer.bottom, outer.right, outer.top)
        canvas.box(check.CONT, -900, -900, -740, -740)
        canvas.box(METAL1, -950, -950, -690, -690)
    layout = db.Layout()
    layout.read(str(bare(tmp_path, "well", shapes)))
    found = check.well_ring_faults(layout, layout.top_cell())
    print(found)
    assert len(found) == faults
    assert all(fault.startswith("well: n-well ring missing") for fault in found)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_fails(tmp_path, kind, end):
    faults = faults_of(tile(tmp_path, drop=(kind, end)))
    assert len(faults) == 1
    assert faults[0].startswith(f"tile: dummy missing at the {end} end of the row at")


def test_floating_dummies_of_a_placed_tile_fail(tmp_path):
    faults = faults_of(tile(tmp_path, guard=False, parent="block"))
    dummies = [fault for fault in faults if "dummy" in fault]
    assert len(dummies) == 2


@pytest.mark.parametrize("gap, rows", [(check.ROW_JOIN - 10, 1), (check.ROW_JOIN + 10, 2)])
def test_fingers_join_a_row_up_to_the_limit(tmp_path, gap, rows):
    """Bare fingers, none of them tied, so every row reports both of its ends."""
    def shapes(canvas):
        x = 0
        for index in range(4):
            if index == 2:
                x += gap - 1300
            canvas.box(check.ACTIV, x, 0, x + 1000, 2000)
            canvas.box(check.GATPOLY, x + 400, -200, x + 600, 2200)
            x += 1500
    found = [fault for fault in check.check(bare(tmp_path, "fingers", shapes)) if "dummy" in fault]
    print(found)
    assert len(found) == 2 * rows


@pytest.mark.parametrize("heights, rows", [((2000, 2300), 1), ((2000, 2000), 1), ((2000, -2100), 2)])
def test_fingers_of_unequal_width_share_a_row(tmp_path, heights, rows):
    """Fingers from one Activ bottom form one row whatever their widths; a finger wholly above them starts another."""
    def shapes(canvas):
        for index in range(4):
            height = heights[index % 2]
            bottom, top = (0, height) if height > 0 else (2100, 2100 - height)
            x = 1500 * index
            canvas.box(check.ACTIV, x, bottom, x + 1000, top)
            canvas.box(check.GATPOLY, x + 400, bottom - 200, x + 600, top + 200)
    found = [fault for fault in check.check(bare(tmp_path, "fingers", shapes)) if "dummy" in fault]
    print(found)
    assert len(found) == 2 * rows


def test_missing_label_fails(tmp_path):
    assert faults_of(tile(tmp_path, ports=("gate", "vss"))) == ["tile: port vdd has no label on metal in the top cell"]


def test_netlist_without_the_cell_fails(tmp_path):
    path = tile(tmp_path)
    other = tmp_path / "other.spice"
    other.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(check.CheckError, match="no subcircuit tile"):
        check.check(path, other)


def test_missing_file_fails(tmp_path):
    with pytest.raises(check.CheckError, match="cannot read GDS"):
        check.check(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "tile.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(check.CheckError, match="cannot read GDS"):
        check.check(path)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*check.ACTIV)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "one.gds"
    layout.write(str(path))
    with pytest.raises(check.CheckError, match="expected one top cell, found 2"):
        check.check(path)


def run_cli(capsys, *arguments):
    code = cli.main(["check", *map(str, arguments)])
    output = capsys.readouterr()
    print(output.out, output.err)
    return code, output.out


def test_command_line_passes_a_clean_tile(tmp_path, capsys):
    path = tile(tmp_path)
    code, output = run_cli(capsys, path, "--netlists", tmp_path)
    assert code == 0
    assert output == f"PASS  {path}: 0 layout faults\n"


@pytest.mark.parametrize("change", [dict(guard=False), dict(guard_gap=10), dict(well_ring=False),
                                    dict(well_gap=10), dict(stray_pmos=True), dict(drop=("nmos", "left")),
                                    dict(drop=("pmos", "right")), dict(ports=("gate", "vdd"))],
                         ids=["guard", "guard_gap", "well_ring", "well_gap", "stray_pmos", "nmos_left", "pmos_right",
                              "label"])
def test_command_line_fails_on_every_fault(tmp_path, capsys, change):
    path = tile(tmp_path, **change)
    code, output = run_cli(capsys, path, "--netlists", tmp_path)
    assert code == 1
    assert output.splitlines()[0].startswith("FAIL  tile: ")
    assert output.splitlines()[-1].startswith(f"FAIL  {path}: ")


def test_command_line_fails_without_a_netlist(tmp_path, capsys):
    path = tile(tmp_path / "gds")
    code, output = run_cli(capsys, path, "--netlists", tmp_path / "none")
    assert code == 1
    assert output.startswith("ERROR no netlist ")


def two_top_cells(path):
    layout = db.Layout()
    for name in ("bad", "other"):
        layout.create_cell(name).shapes(layout.layer(*check.ACTIV)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))


@pytest.mark.parametrize("spoil, error", [(lambda path: None, "cannot read GDS"),
                                          (lambda path: path.write_bytes(b"garbage"), "cannot read GDS"),
                                          (two_top_cells, "expected one top cell, found 2")],
                         ids=["missing", "garbled", "two_tops"])
def test_command_line_fails_on_an_unreadable_file_among_clean_ones(tmp_path, capsys, spoil, error):
    clean = tile(tmp_path)
    bad = tmp_path / "bad.gds"
    spoil(bad)
    (tmp_path / "bad.spice").write_text(".subckt bad a\n.ends bad\n")
    code, output = run_cli(capsys, clean, bad, "--netlists", tmp_path)
    assert code == 1
    lines = output.splitlines()
    assert len(lines) == 2
    assert lines[0] == f"PASS  {clean}: 0 layout faults"
    assert lines[1].startswith(f"ERROR {bad}: {error}")


def test_module_entry_fails_on_a_fault(tmp_path):
    path = tile(tmp_path, well_ring=False)
    result = subprocess.run([sys.executable, "-m", "outputtanksizer.layout.check", str(path), "--netlists",
                             str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "n-well ring missing" in result.stdout
