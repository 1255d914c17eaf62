# gm/ID tables and their lookup
import dataclasses
import json
import math
import shutil

import jinja2
import numpy as np
import pytest

from conftest import ROOT
from outputtanksizer import cli, gmid, kit, netlist, spice

NMOS, PMOS = gmid.DEVICES
BOLTZMANN, CHARGE = 1.380649e-23, 1.602176634e-19
FINGERS = 6
WIDTH = FINGERS * gmid.GRID.finger

# off the grid in L, VGS, VDS and VSB
POINT = {"l": 0.3e-6, "vgs": 0.555, "vds": 0.47, "vsb": 0.13}
TOLERANCES = {"id": 0.03, "gm": 0.03, "gmb": 0.03, "gds": 0.05, "cgg": 0.02, "cgs": 0.02, "cgd": 0.03,
              "cdd": 0.03, "vth": 0.01, "vdsat": 0.02, "ft": 0.02, "sid": 0.03}

# a grid small enough to sweep in a test
SMALL = gmid.Grid(lengths=(0.13e-6, 0.2e-6), vgs_points=34, vds=(0.1, 0.6), vsb_points=2, vsb_stop=0.4,
                  off_gate_points=12, off_channel_points=12)
ONE = {"devices": (NMOS,), "processes": ("tt",), "temperatures": (27,), "grid": SMALL}


@pytest.fixture(scope="session")
def tables():
    gmid.build(report=print)
    return gmid.TABLES


@pytest.fixture(scope="module")
def small_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    gmid.build(folder, report=print, **ONE)
    return gmid.table_path(NMOS, "tt", 27, folder)


def small_copy(small_table, folder):
    shutil.copy(small_table, gmid.table_path(NMOS, "tt", 27, folder))
    return gmid.table_path(NMOS, "tt", 27, folder)


def looked_up(device, process="tt", temp=27, fingers=FINGERS, **bias):
    bias = dict(POINT, **bias)
    width = fingers * gmid.GRID.finger
    return gmid.device_point(device, process, temp, bias.pop("l"), width, bias.pop("vds"), bias.pop("vsb"), **bias)


def direct(device, folder, process="tt", temp=27, extra=(), fingers=FINGERS, **bias):
    bias = dict(POINT, **bias)
    return gmid.operating_point(device, process, temp, bias["l"], fingers * gmid.GRID.finger, fingers, bias["vgs"],
                                bias["vds"], bias["vsb"], folder, extra)


def case_deck(name, device, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "tests" / "cases"),
                                     undefined=jinja2.StrictUndefined)
    environment.filters["um"] = netlist.um
    bias = dict(POINT)
    return environment.get_template(name).render(
        device=device, temp=27, models=gmid.mos_models("tt", 27, name), w=WIDTH, l=bias["l"], ng=FINGERS,
        **gmid.terminal_voltages(device, bias["vgs"], bias["vds"], bias["vsb"]), **values)


def rising(values):
    return all(low < high for low, high in zip(values, values[1:]))


# lookups against ngspice

@pytest.mark.parametrize("fingers", [2, 12])
@pytest.mark.parametrize("device", gmid.DEVICES)
def test_lookup_matches_a_direct_operating_point_off_the_grid(tables, tmp_path, device, fingers):
    looked, simulated = looked_up(device, fingers=fingers), direct(device, tmp_path, fingers=fingers)
    print(device, fingers, " ".join(f"{name} {looked[name] / simulated[name] - 1:+.2%}" for name in TOLERANCES))
    for name, tolerance in TOLERANCES.items():
        assert looked[name] == pytest.approx(simulated[name], rel=tolerance, abs=0), name
    assert looked["gm_gds"] > 5


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_gm_id_lookup_lands_on_its_own_bias(tables, tmp_path, device):
    looked = looked_up(device, vgs=None, gm_id=12.0)
    simulated = direct(device, tmp_path, vgs=looked["vgs"])
    assert simulated["gm_id"] == pytest.approx(12.0, rel=0.01, abs=0)
    assert looked["id"] == pytest.approx(simulated["id"], rel=0.02, abs=0)
    assert looked["gds"] == pytest.approx(simulated["gds"], rel=0.04, abs=0)


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_capacitances_match_the_ac_currents(tables, tmp_path, device):
    figures = spice.run(case_deck("capacitance_ac.sp.j2", device, frequency="1e6"), tmp_path,
                        ("cgg_ac", "cdd_ac", "cgd_ac"), "ac")
    looked = looked_up(device)
    print(device, " ".join(f"{name} {looked[name] / figures[f'{name}_ac'] - 1:+.2%}" for name in ("cgg", "cdd", "cgd")))
    for name in ("cgg", "cdd", "cgd"):
        assert looked[name] == pytest.approx(figures[f"{name}_ac"], rel=0.04, abs=0), name


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_thermal_noise_matches_a_noise_analysis(tables, tmp_path, device):
    figures = spice.run(case_deck("drain_noise.sp.j2", device, frequency="1e9"), tmp_path, ("sid_noise",), "noise")
    looked = looked_up(device)["sid"]
    print(f"{device} S_id {looked:.4g} A^2/Hz, .noise {figures['sid_noise']:.4g} A^2/Hz")
    assert looked == pytest.approx(figures["sid_noise"], rel=0.05, abs=0)


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_off_state_capacitance_matches_a_direct_operating_point(tables, tmp_path, device):
    # gate at 0.55 V and channel pulled up to 1.07 V, both from the bulk
    looked = gmid.lookup_off(device, "tt", 27, "cgg", POINT["l"], WIDTH, 0.55, 1.07)
    simulated = direct(device, tmp_path, vgs=0.55 - 1.07, vds=0.0, vsb=1.07)
    assert looked == pytest.approx(simulated["cgg"], rel=0.03, abs=0)
    on = gmid.lookup_off(device, "tt", 27, "cgg", POINT["l"], WIDTH, 1.2, 0.0)
    assert looked < 0.8 * on


# hand calculations and corner order

@pytest.mark.parametrize("corner_name", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("device", gmid.DEVICES)
def test_weak_inversion_gm_id_is_one_over_n_ut(tables, tmp_path, device, corner_name):
    corner = kit.corner(corner_name)
    loaded = gmid.table(device, corner.process, corner.temp)
    length, drain = list(loaded.lengths).index(1e-6), list(loaded.vds).index(0.6)
    ratio = loaded.arrays["gm_per_width"][length, :, drain, 0] / loaded.arrays["id_per_width"][length, :, drain, 0]
    peak = int(np.argmax(ratio))
    gm, gmb = (loaded.arrays[f"{name}_per_width"][length, peak, drain, 0] for name in ("gm", "gmb"))

    # slope factor from the body effect and PSP's interface-trap factor at the same bias
    trap = direct(device, tmp_path, corner.process, corner.temp, extra=("lp_ct",), l=1e-6,
                  vgs=float(loaded.vgs[peak]), vds=0.6, vsb=0.0)["lp_ct"]
    slope = 1 + gmb / gm + trap
    thermal = BOLTZMANN * (corner.temp + 273.15) / CHARGE
    print(f"{device} {corner_name}: gm/ID {ratio[peak]:.2f}, n {slope:.3f}, 1/(n U_T) {1 / (slope * thermal):.2f}")
    assert ratio[peak] == pytest.approx(1 / (slope * thermal), rel=0.03, abs=0)
    assert 1.05 < slope < 1.6


@pytest.mark.parametrize("length", [0.13e-6, 0.5e-6])
@pytest.mark.parametrize("device", gmid.DEVICES)
def test_current_rises_from_ss_through_tt_to_ff(tables, device, length):
    current = {process: gmid.lookup(device, process, 27, "id", length, WIDTH, 0.6, vgs=0.6)
               for process in kit.PROCESSES}
    assert rising([current["ss"], current["tt"], current["ff"]])
    assert not rising([current["ff"], current["tt"], current["ss"]])
    # sf is a slow NMOS with a fast PMOS
    slow, fast = ("sf", "fs") if device == NMOS else ("fs", "sf")
    assert rising([current[slow], current["tt"], current[fast]])
    assert not rising([current[fast], current["tt"], current[slow]])


def test_rising_needs_every_step_up():
    assert rising([1.0, 2.0, 3.0])
    assert not rising([3.0, 2.0, 1.0])
    assert not rising([1.0, 3.0, 2.0])
    assert not rising([1.0, 1.0, 2.0])


def test_swapped_corner_tables_are_refused(tables, tmp_path):
    shutil.copy(gmid.table_path(NMOS, "ss", 27), gmid.table_path(NMOS, "ff", 27, tmp_path))
    shutil.copy(gmid.table_path(NMOS, "ff", 27), gmid.table_path(NMOS, "ss", 27, tmp_path))
    for process in ("ss", "ff"):
        with pytest.raises(gmid.TableError, match="holds"):
            gmid.table(NMOS, process, 27, tmp_path)


# bad inputs

def test_grid_spans_what_the_tables_promise():
    grid = gmid.GRID
    assert grid.lengths[0] == 0.13e-6 and grid.lengths[-1] == 1e-6
    assert grid.vgs()[0] == 0 and grid.vgs()[-1] == pytest.approx(1.32) and max(grid.vds) == 1.32
    assert gmid.TEMPERATURES == (-40.0, 27.0, 85.0) and kit.PROCESSES == ("tt", "ss", "ff", "sf", "fs")


EDGES = [
    ({"l": 0.13e-6 * 0.99}, "L = 0.1287 um is outside"),
    ({"l": 1e-6 * 1.01}, "L = 1.01 um is outside"),
    ({"vds": 0.049}, "VDS = 0.049 V is outside"),
    ({"vds": 1.33}, "VDS = 1.33 V is outside"),
    ({"vsb": -0.01}, "VSB = -0.01 V is outside"),
    ({"vsb": 0.61}, "VSB = 0.61 V is outside"),
    ({"vgs": -0.01}, "VGS = -0.01 V is outside"),
    ({"vgs": 1.33}, "VGS = 1.33 V is outside"),
    ({"vgs": None, "gm_id": 45.0}, "gm/ID = 45 /V is outside"),
    ({"vgs": None, "gm_id": 0.5}, "gm/ID = 0.5 /V is outside"),
    ({"gm_id": 10.0}, "exactly one of vgs and gm_id"),
    ({"vgs": None}, "exactly one of vgs and gm_id"),
    ({"vgs": "0.5"}, "VGS = '0.5' is not a number"),
    ({"vds": None}, "VDS = None is not a number"),
    ({"vgs": math.nan}, "VGS = nan is not a number"),
    ({"l": 0.0}, "not a positive length"),
    ({"vgs": None, "gm_id": "ten"}, "is not a number"),
]


@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("change, message", EDGES)
def test_points_off_the_table_are_errors(tables, device, change, message):
    with pytest.raises(gmid.TableError, match=message.replace("(", r"\(")):
        looked_up(device, **change)


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_points_on_the_edges_of_the_table_are_found(tables, device):
    for change in ({"l": 0.13e-6}, {"l": 1e-6}, {"vds": 0.05}, {"vds": 1.32}, {"vsb": 0.0}, {"vsb": 0.6},
                   {"vgs": 1.32}):
        assert looked_up(device, **change)["id"] > 0


@pytest.mark.parametrize("arguments, message", [
    ({"device": "sg13_hv_nmos"}, "unknown device 'sg13_hv_nmos'"),
    ({"process": "nokit"}, "unknown corner 'nokit'"),
    ({"temp": 50}, "no table at 50 C"),
    ({"temp": "hot"}, "temperature 'hot' is not a number"),
    ({"quantity": "gain"}, "unknown quantity 'gain'"),
    ({"w": 0.0}, "width must be a positive number"),
    ({"w": None}, "width must be a positive number"),
    ({"w": -1e-6}, "width must be a positive number"),
    ({"w": 10.5e-6}, "w = 10.5 um is not an even number of 5 um fingers"),
    ({"w": 15e-6}, "w = 15 um is not an even number of 5 um fingers"),
    ({"w": 5e-6}, "w = 5 um is not an even number of 5 um fingers"),
])
def test_bad_lookup_arguments_are_errors(tables, arguments, message):
    values = dict({"device": NMOS, "process": "tt", "temp": 27, "quantity": "gm", "l": 0.3e-6, "w": WIDTH,
                   "vds": 0.6, "vsb": 0.0, "vgs": 0.6}, **arguments)
    with pytest.raises(gmid.TableError, match=message):
        gmid.lookup(**values)


def test_widths_of_an_even_number_of_fingers_are_found(tables):
    for fingers in (2, 4, 40):
        assert gmid.lookup(NMOS, "tt", 27, "gm", 0.3e-6, fingers * gmid.GRID.finger, 0.6, vgs=0.6) > 0


@pytest.mark.parametrize("arguments, message", [
    ({"quantity": "gm"}, "unknown off-state quantity 'gm'"),
    ({"vg": 1.33}, "gate to bulk voltage = 1.33 V is outside"),
    ({"vs": -0.01}, "source to bulk voltage = -0.01 V is outside"),
    ({"process": "nokit"}, "unknown corner 'nokit'"),
])
def test_bad_off_state_arguments_are_errors(tables, arguments, message):
    values = dict({"device": NMOS, "process": "tt", "temp": 27, "quantity": "cgg", "l": 0.3e-6, "w": WIDTH,
                   "vg": 0.6, "vs": 1.2}, **arguments)
    with pytest.raises(gmid.TableError, match=message):
        gmid.lookup_off(**values)


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(gmid.TableError, match="no gm/ID table .* run 'outputtanksizer tables'"):
        gmid.table(NMOS, "tt", 27, tmp_path)


def garble(path, how):
    if how == "bytes":
        path.write_bytes(b"not a table")
    elif how == "truncated":
        path.write_bytes(path.read_bytes()[:5000])
    else:
        with np.load(path) as data:
            arrays = {name: data[name] for name in data.files}
        if how == "missing array":
            del arrays["gds_per_width"]
        elif how == "not a number":
            arrays["gm_per_width"] = arrays["gm_per_width"].copy()
            arrays["gm_per_width"][0, 5, 0, 0] = np.nan
        elif how == "short array":
            arrays["cgg_per_width"] = arrays["cgg_per_width"][:, :-1]
        elif how == "no grid":
            meta = json.loads(str(arrays["meta"]))
            del meta["grid"]
            arrays["meta"] = np.array(json.dumps(meta))
        elif how == "bad meta":
            arrays["meta"] = np.array("{device")
        np.savez(path, **arrays)


@pytest.mark.parametrize("how", ["bytes", "truncated", "missing array", "not a number", "short array", "no grid",
                                 "bad meta"])
def test_garbled_table_is_an_error(small_table, tmp_path, how):
    garble(small_copy(small_table, tmp_path), how)
    with pytest.raises(gmid.TableError):
        gmid.table(NMOS, "tt", 27, tmp_path)


@pytest.fixture(scope="module")
def small_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    spice.run(gmid.sweep_deck(NMOS, "tt", 27.0, SMALL), folder, ("sweeps",), "sweep")
    return folder


def test_raw_files_of_a_sweep_are_read_whole(small_sweep):
    arrays = gmid.collect(small_sweep, NMOS, SMALL)
    assert arrays["gm_per_width"].shape == (2, 34, 2, 2)
    assert arrays["off_cgg_per_width"].shape == (2, 12, 12)


@pytest.mark.parametrize("how", ["truncated", "text", "missing", "other sweep"])
def test_garbled_raw_file_is_an_error(small_sweep, tmp_path, how):
    folder = tmp_path / "sweep"
    shutil.copytree(small_sweep, folder)
    raw = folder / "main1.raw"
    if how == "truncated":
        raw.write_bytes(raw.read_bytes()[:-8])
    elif how == "text":
        raw.write_text("Title: not binary\n")
    elif how == "missing":
        raw.unlink()
    grid = dataclasses.replace(SMALL, vgs_points=35) if how == "other sweep" else SMALL
    with pytest.raises(gmid.TableError):
        gmid.collect(folder, NMOS, grid)


# building

def test_build_skips_tables_already_built_and_sweeps_changed_ones(tmp_path):
    lines = []
    first = gmid.build(tmp_path, report=lines.append, **ONE)
    assert (first["runs"], first["skipped"]) == (1, 0)
    assert "[ 1/1] sg13_lv_nmos mos_tt 27 C swept" in lines[-1]
    meta = gmid.read_meta(gmid.table_path(NMOS, "tt", 27, tmp_path))
    assert meta["ngspice"].startswith("ngspice-") and meta["grid"]["vgs_points"] == 34

    again = gmid.build(tmp_path, report=lines.append, **ONE)
    assert (again["runs"], again["skipped"]) == (0, 1)
    assert "1 up to date, 0 to sweep" in lines[-1]

    finer = gmid.build(tmp_path, report=lines.append, **dict(ONE, grid=dataclasses.replace(SMALL, vgs_points=67)))
    assert finer["runs"] == 1

    gmid.table_path(NMOS, "tt", 27, tmp_path).write_bytes(b"garbled")
    assert gmid.build(tmp_path, report=lines.append, **ONE)["runs"] == 1
    assert gmid.table(NMOS, "tt", 27, tmp_path).meta["grid"]["vgs_points"] == 34


def test_small_table_interpolates_between_its_two_lengths(small_table, tmp_path):
    small_copy(small_table, tmp_path)
    values = [gmid.lookup(NMOS, "tt", 27, "vth", l, WIDTH, 0.6, vgs=0.6, folder=tmp_path)
              for l in (0.13e-6, 0.16e-6, 0.2e-6)]
    assert min(values[0], values[2]) < values[1] < max(values[0], values[2])


def test_unknown_device_or_corner_stops_the_build(tmp_path):
    with pytest.raises(gmid.TableError, match="unknown corner 'nokit'"):
        gmid.build(tmp_path, processes=("nokit",), report=print)
    with pytest.raises(gmid.TableError, match="unknown device"):
        gmid.build(tmp_path, devices=("nmos",), report=print)


def test_command_line_reports_up_to_date_tables_and_writes_the_charts(tables, capsys):
    assert cli.main(["tables", "--plot"]) == 0
    output = capsys.readouterr().out
    assert "30 tables: 0 swept, 30 up to date" in output
    for chart in ("ft", "current_density", "intrinsic_gain", "vdsat"):
        path = tables / "charts" / f"gmid_{chart}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and path.stat().st_size > 20000


# accuracy report

def test_accuracy_points_are_off_the_grid_and_repeat():
    points = gmid.accuracy_points(20)
    assert points == gmid.accuracy_points(20)
    assert points != gmid.accuracy_points(20, seed=2)
    for point in points:
        assert not any(math.isclose(point["l"], length) for length in gmid.GRID.lengths)
        assert not any(math.isclose(point["vds"], value) for value in gmid.GRID.vds)
        assert not any(math.isclose(point["vgs"], value) for value in gmid.GRID.vgs())
        assert round(point["l"] / 5e-9) * 5e-9 == pytest.approx(point["l"])


def test_accuracy_of_one_point_is_small(tables, tmp_path):
    rows = gmid.accuracy([kit.corner("tt")], 1, tmp_path)
    assert len(rows) == 2
    for row in rows:
        assert all(abs(error) < 0.05 for error in row["errors"].values()), row


def test_accuracy_report_finds_the_largest_error_in_either_order():
    point = {"l": 0.3e-6, "vgs": 0.5, "vds": 0.5, "vsb": 0.1, "fingers": 2}
    small = {"corner": "tt", "device": NMOS, "point": point,
             "errors": dict.fromkeys(gmid.ACCURACY_QUANTITIES, 0.01)}
    large = dict(small, errors=dict(small["errors"], gds=-0.03))
    for rows in ([small, large], [large, small]):
        last = gmid.accuracy_report(rows).splitlines()[-1].split()
        assert last[0] == "largest" and last[1 + gmid.ACCURACY_QUANTITIES.index("gds")] == "3.00"
        assert last[1 + gmid.ACCURACY_QUANTITIES.index("id")] == "1.00"


def test_accuracy_without_tables_is_an_error(tmp_path):
    with pytest.raises(gmid.TableError, match="no gm/ID table"):
        gmid.accuracy([kit.corner("tt")], 1, tmp_path / "work", folder=tmp_path)
