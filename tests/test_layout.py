import klayout.db as db
import pytest

import layout_check
from outputtanksizer import netlist
from outputtanksizer.layout import build


@pytest.fixture(scope="module")
def built(tmp_path_factory, design):
    folder = tmp_path_factory.mktemp("layout")
    build.write_all(design, folder / "gds")
    netlist.write_cells(design, folder / "netlist")
    return folder


def copy_with(built, tmp_path, name, change):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    change(layout)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def ports_of(built, name):
    return built / "netlist" / f"{name}.spice"


def drop_ring(layout, cell_name):
    """Delete the widest Activ shape drawn in the cell itself: its p+ ring."""
    cell = layout.cell(cell_name)
    shapes = cell.shapes(layout.layer(1, 0))
    widest = max(shapes.each(), key=lambda shape: shape.bbox().area())
    shapes.erase(widest)


def one_finger_instances(layout, cell):
    found = []
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        gates = db.Region(child.shapes(layout.layer(5, 0))) & db.Region(child.shapes(layout.layer(1, 0)))
        if child.name.startswith("nmos") and gates.count() == 1:
            found.append(instance)
    return found


def drop_dummy(layout, end):
    """Delete the dummy at one end of the top row of the transconductor."""
    cell = layout.cell("gm_unit")
    dummies = one_finger_instances(layout, cell)
    top = max(instance.bbox().top for instance in dummies)
    row = sorted((instance for instance in dummies if instance.bbox().top == top), key=lambda i: i.bbox().left)
    (row[0] if end == "left" else row[-1]).delete()


@pytest.mark.parametrize("name", ["gm_unit", "ai_unit"])
def test_drawn_cells_pass_the_check(built, name):
    assert layout_check.check(built / "gds" / f"{name}.gds", ports_of(built, name)) == []


@pytest.mark.parametrize("name", ["gm_unit", "ai_unit"])
def test_every_port_is_labelled_on_metal(built, name):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    labels = {}
    for spec in layout_check.LABELS:
        index = layout.find_layer(*spec)
        if index is not None:
            labels.update({shape.text.string: spec for shape in top.shapes(index).each() if shape.is_text()})
    ports = layout_check.subckt_ports(ports_of(built, name), name)
    assert set(ports) <= set(labels)


def test_rows_end_in_dummies(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "gm_unit.gds"))
    # four rows of NMOS with two dummies each, and the PMOS group with two
    assert len(one_finger_instances(layout, layout.cell("gm_unit"))) == 8


def test_missing_ring_is_found(built, tmp_path):
    path = copy_with(built, tmp_path, "gm_unit", lambda layout: drop_ring(layout, "gm_unit"))
    faults = layout_check.check(path, ports_of(built, "gm_unit"))
    assert any("gm_unit: guard ring missing" in fault for fault in faults)


def test_missing_ring_of_a_placed_transconductor_is_found(built, tmp_path):
    path = copy_with(built, tmp_path, "ai_unit", lambda layout: drop_ring(layout, "gm_unit"))
    faults = layout_check.check(path, ports_of(built, "ai_unit"))
    assert any("gm_unit: guard ring missing" in fault for fault in faults)


def test_missing_outer_ring_of_the_gyrator_is_found(built, tmp_path):
    path = copy_with(built, tmp_path, "ai_unit", lambda layout: drop_ring(layout, "ai_unit"))
    faults = layout_check.check(path, ports_of(built, "ai_unit"))
    assert any(fault.startswith("ai_unit: guard ring missing") for fault in faults)


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_is_found_at_either_end(built, tmp_path, end):
    path = copy_with(built, tmp_path, "gm_unit", lambda layout: drop_dummy(layout, end))
    faults = layout_check.check(path, ports_of(built, "gm_unit"))
    assert len(faults) == 1
    assert f"dummy missing at the {end} end" in faults[0]


def test_missing_label_is_found(built, tmp_path):
    def drop_label(layout):
        top = layout.top_cell()
        for spec in layout_check.LABELS:
            index = layout.find_layer(*spec)
            if index is None:
                continue
            for shape in list(top.shapes(index).each()):
                if shape.is_text() and shape.text.string == "en":
                    top.shapes(index).erase(shape)
    path = copy_with(built, tmp_path, "gm_unit", drop_label)
    assert layout_check.check(path, ports_of(built, "gm_unit")) == ["gm_unit: port en has no label on metal in the top cell"]


def test_garbled_gds_fails(tmp_path):
    bad = tmp_path / "gm_unit.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(layout_check.CheckError):
        layout_check.check(bad)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(layout_check.CheckError):
        layout_check.check(tmp_path / "none.gds")


def test_command_line_fails_without_a_netlist(built, tmp_path, capsys):
    code = layout_check.main([str(built / "gds" / "gm_unit.gds"), "--netlists", str(tmp_path)])
    assert code == 1
    assert "no netlist" in capsys.readouterr().out


@pytest.mark.parametrize("gap, rows", [(layout_check.ROW_JOIN - 10, 1), (layout_check.ROW_JOIN + 10, 2)])
def test_fingers_join_a_row_up_to_the_limit(tmp_path, gap, rows):
    """Bare fingers, none of them tied: every row reports both of its ends."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fingers")
    activ, poly = layout.layer(1, 0), layout.layer(5, 0)
    x = 0
    for index in range(4):
        if index == 2:
            x += gap - 1300  # gate-to-gate gap between the two groups
        top.shapes(activ).insert(db.Box(x, 0, x + 1000, 2000))
        top.shapes(poly).insert(db.Box(x + 400, -200, x + 600, 2200))
        x += 1500
    path = tmp_path / "fingers.gds"
    layout.write(str(path))
    faults = [fault for fault in layout_check.check(path) if "dummy" in fault]
    assert len(faults) == 2 * rows
