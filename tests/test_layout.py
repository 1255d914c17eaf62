import copy
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from outputtanksizer import core, unit_cell
from outputtanksizer.layout import build, cells, draw, rows
from outputtanksizer.layout import check as layout_check

CELLS = ("gm_ab", "load_ab", "unit_ab")


@pytest.fixture(scope="module")
def unit():
    return core.built_unit()


def write_netlists(cand, folder):
    folder.mkdir(parents=True, exist_ok=True)
    views = {"unit_ab": unit_cell.unit_netlist(cand), "gm_ab": unit_cell.transconductor_netlist(cand),
             "load_ab": unit_cell.load_netlist(cand)}
    for name, text in views.items():
        (folder / f"{name}.spice").write_text(text)


@pytest.fixture(scope="module")
def built(tmp_path_factory, unit):
    folder = tmp_path_factory.mktemp("layout")
    print("drawing the built unit and its cells")
    build.write_all(unit["sizes"], folder / "gds")
    write_netlists(unit, folder / "netlist")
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


def own_activ(layout, cell_name):
    cell = layout.cell(cell_name)
    shapes = cell.shapes(layout.layer(1, 0))
    return shapes, sorted(shapes.each(), key=lambda shape: shape.bbox().area(), reverse=True)


def drop_ring(layout, cell_name):
    """Delete the widest Activ shape drawn in the cell itself: its p+ ring."""
    shapes, found = own_activ(layout, cell_name)
    shapes.erase(found[0])


def drop_well_rings(layout, cell_name):
    """Delete every Activ ring inside the cell's n-wells."""
    shapes, found = own_activ(layout, cell_name)
    wells = db.Region(layout.cell(cell_name).shapes(layout.layer(31, 0)))
    for shape in found[1:]:
        if (db.Region(shape.polygon) - wells).is_empty():
            shapes.erase(shape)


def drop_dummy(layout, end):
    """Delete the dummy at one end of the NMOS row of the transconductor."""
    cell = layout.cell("gm_ab")
    fingers = sorted((instance for instance in cell.each_inst()
                      if layout.cell(instance.cell_index).name.startswith("nmos")), key=lambda i: i.bbox().left)
    (fingers[0] if end == "left" else fingers[-1]).delete()


@pytest.mark.parametrize("name", CELLS)
def test_drawn_cells_pass_the_check(built, name):
    assert layout_check.check(built / "gds" / f"{name}.gds", ports_of(built, name)) == []


def test_unit_places_its_cells(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "unit_ab.gds"))
    counts = {}
    for instance in layout.cell("unit_ab").each_inst():
        name = layout.cell(instance.cell_index).name
        counts[name] = counts.get(name, 0) + 1
    assert counts["gm_ab"] == 2 and counts["load_ab"] == 2 and counts["unit_gate_dummies"] == 2
    assert counts["unit_control"] == 1


SWAP = {"outp": "outn", "outn": "outp", "gnp": "gnn", "gnn": "gnp", "gpp": "gpn", "gpn": "gpp"}


def balanced(slots):
    """Each device's fingers centred on the row's middle; a one-finger device mirrored by its other half."""
    middle = len(slots) - 1
    places = {}
    for index, slot in enumerate(slots):
        places.setdefault(tuple(sorted(slot.nets.items())), []).append(index)
    for key, indices in places.items():
        other = tuple(sorted((terminal, SWAP.get(net, net)) for terminal, net in key))
        mirrored = sorted(middle - index for index in places.get(other, []))
        centred = 2 * sum(indices) == middle * len(indices)
        if not centred and (len(indices) > 1 or mirrored != sorted(indices)):
            return False
    return True


@pytest.mark.parametrize("make", [cells.gm_rows, cells.load_rows])
def test_matched_devices_share_one_centroid(unit, make):
    for row in make(unit["sizes"]):
        assert row.slots[0].dummy and row.slots[-1].dummy
        print(row.name, [slot.nets["d"] + "/" + slot.nets["g"] for slot in row.slots[1:-1]])
        assert balanced(row.slots[1:-1])


def test_centroid_test_sees_an_unbalanced_row(unit):
    slots = cells.gm_rows(unit["sizes"])[0].slots[1:-1]
    slots[1], slots[2] = slots[2], slots[1]
    assert not balanced(slots)


def test_finger_off_the_grid_is_refused(unit):
    sizes = copy.deepcopy(unit["sizes"])
    sizes["gm"]["p"]["w"] = 18.35e-6
    with pytest.raises(draw.LayoutError, match="off the 5 nm grid"):
        cells.gm_ab(draw.new_layout(), sizes)


def test_odd_finger_count_is_refused(unit):
    sizes = copy.deepcopy(unit["sizes"])
    sizes["gm"]["n"]["ng"] = 3
    sizes["gm"]["n"]["w"] = 3 * 3.5e-6
    with pytest.raises(draw.LayoutError, match="no centroid order"):
        cells.gm_ab(draw.new_layout(), sizes)


def pair(index, count):
    """Two one-finger slots of a matched pair, told apart from other pairs by their source net."""
    return (rows.Slot("nmos", 1e-6, 0.28e-6, 1, {"d": "outp", "g": "gnp", "s": f"vss{index}"}),
            rows.Slot("nmos", 1e-6, 0.28e-6, 1, {"d": "outn", "g": "gnn", "s": f"vss{index}"}), count)


@pytest.mark.parametrize("counts", [(1,), (2,), (6,), (8,), (1, 4), (2, 4), (4, 6), (6, 6), (1, 1), (1, 2, 6)])
def test_centred_orders_balance_any_count(counts):
    slots = cells.centred([pair(index, count) for index, count in enumerate(counts)])
    print(counts, [slot.nets["s"][3:] + slot.nets["d"][-1] for slot in slots])
    assert len(slots) == 2 * sum(counts)
    assert balanced(slots)


@pytest.mark.parametrize("count", [1, 2, 4])
def test_neutralization_is_split_between_the_ends(unit, count):
    sizes = copy.deepcopy(unit["sizes"])
    for key in ("neutral_n", "neutral_p"):
        sizes["gm"][key] = {**sizes["gm"][key], "ng": count, "w": count * 3.5e-6}
    for row in cells.gm_rows(sizes):
        inner = row.slots[1:-1]
        ends = inner[:count] + inner[-count:]
        assert all(slot.nets["s"] == slot.nets["d"] for slot in ends)
        assert all(slot.nets["s"] != slot.nets["d"] for slot in inner[count:-count])
        assert balanced(inner)


@pytest.mark.parametrize("ratio", [0.7, 1.0])
def test_unit_sizes_of_other_ratios_draw_and_pass_the_check(tmp_path, ratio):
    cand = unit_cell.unit_candidate("ab_050_share", ratio, 6.5e-12)
    counts = {f"{group}.{key}": size["ng"] for group in ("gm", "load") for key, size in cand["sizes"][group].items()}
    print(f"drawing the unit at C_B/C_A = {ratio} with fingers {counts}")
    paths = build.write_all(cand["sizes"], folder=tmp_path / "gds")
    write_netlists(cand, tmp_path / "netlist")
    run = subprocess.run([sys.executable, "-m", "outputtanksizer", "check", *map(str, paths),
                          "--netlists", str(tmp_path / "netlist")], cwd=ROOT, capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.count("PASS") == len(CELLS)


def test_crossing_straps_are_refused():
    channel = cells.Channel(("one", "two"), 0)
    canvas = draw.Canvas(draw.new_layout(), "straps")
    channel.strap(canvas, 3, "one", 0, -5000)
    with pytest.raises(draw.LayoutError, match="runs into another"):
        channel.strap(canvas, 3, "two", 500, -5000)
    channel.strap(canvas, 3, "two", cells.STRAP_CLEAR, -5000)


def test_missing_ring_is_found(built, tmp_path):
    path = copy_with(built, tmp_path, "gm_ab", lambda layout: drop_ring(layout, "gm_ab"))
    faults = layout_check.check(path, ports_of(built, "gm_ab"))
    assert any("gm_ab: guard ring missing" in fault for fault in faults)


def test_missing_ring_of_a_placed_load_cell_is_found(built, tmp_path):
    path = copy_with(built, tmp_path, "unit_ab", lambda layout: drop_ring(layout, "load_ab"))
    faults = layout_check.check(path, ports_of(built, "unit_ab"))
    assert any("load_ab: guard ring missing" in fault for fault in faults)


def test_missing_outer_ring_of_the_unit_is_found(built, tmp_path):
    path = copy_with(built, tmp_path, "unit_ab", lambda layout: drop_ring(layout, "unit_ab"))
    faults = layout_check.check(path, ports_of(built, "unit_ab"))
    assert any(fault.startswith("unit_ab: guard ring missing") for fault in faults)


def test_missing_well_ring_is_found(built, tmp_path):
    path = copy_with(built, tmp_path, "gm_ab", lambda layout: drop_well_rings(layout, "gm_ab"))
    faults = layout_check.check(path, ports_of(built, "gm_ab"))
    assert any("gm_ab: n-well ring missing" in fault for fault in faults)


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_is_found_at_either_end(built, tmp_path, end):
    path = copy_with(built, tmp_path, "gm_ab", lambda layout: drop_dummy(layout, end))
    faults = layout_check.check(path, ports_of(built, "gm_ab"))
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
                if shape.is_text() and shape.text.string == "pd":
                    top.shapes(index).erase(shape)
    path = copy_with(built, tmp_path, "unit_ab", drop_label)
    assert layout_check.check(path, ports_of(built, "unit_ab")) == [
        "unit_ab: port pd has no label on metal in the top cell"]


def test_command_line_fails_without_a_netlist(built, tmp_path, capsys):
    code = layout_check.main([str(built / "gds" / "gm_ab.gds"), "--netlists", str(tmp_path)])
    assert code == 1
    assert "no netlist" in capsys.readouterr().out


def test_rows_refuse_a_contact_with_no_rising_strip():
    row = rows.Row("trial", [rows.Slot("nmos", 1e-6, 0.13e-6, 1, {"d": "a", "g": "g", "s": "b"})], up=[],
                   down=["a", "b", "g"])
    with pytest.raises(draw.LayoutError, match="no room for its gate contact"):
        row.draw(draw.Canvas(draw.new_layout(), "trial"), 0, 0, {"a": 10000, "b": 10000, "g": 10000})
