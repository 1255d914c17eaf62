# Parasitic model of the drawn unit
import copy
import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from outputtanksizer import benches, cli, core, kit, model, parasitics, spice, study, unit_cell
from outputtanksizer.parasitics import ParasiticError

SIZES_TEXT = parasitics.SIZES.read_text()
FIT_TEXT = parasitics.FIT.read_text()
WORKERS = min(2, spice.cores())


# synthetic fit: wiring in fF on (1, width_um, plate_um2, fingers), diffusion on (1, n fingers, p fingers)
WIRING_LAW = {"an|ap": (2.0, 0.05, 0.01, 0.02), "ap|gnd": (10.0, 0.2, -0.004, 0.1),
              "ap|xa_lp": (-0.5, 0.0, 0.003, -0.01)}
DIFFUSION_LAW = {"ap|n": {"area": (0.5, 1.2, 0.1), "perimeter": (3.0, 0.9, -0.05)},
                 "ap|p": {"area": (-0.2, 0.3, 1.1), "perimeter": (1.0, 0.1, 1.4)}}
FEATURE_POINTS = {"s1": (200.0, 110.0, 400.0, 180.0), "s2": (400.0, 126.0, 784.0, 390.0),
                  "s3": (370.0, 118.0, 576.0, 420.0), "s4": (240.0, 118.0, 576.0, 190.0),
                  "s5": (300.0, 120.0, 700.0, 230.0), "s6": (260.0, 114.0, 484.0, 300.0)}
FINGER_POINTS = {"s1": ((1.0, 6.0), (2.0, 9.0)), "s2": ((3.0, 12.0), (1.5, 7.0)), "s3": ((2.0, 8.0), (4.0, 15.0)),
                 "s4": ((5.0, 20.0), (2.5, 11.0)), "s5": ((1.5, 7.5), (3.5, 13.0)), "s6": ((2.5, 9.0), (3.0, 12.5))}
HAND_UNIT = """\
.subckt unit_ab ap an vdd vss
XN ap g vss vss sg13_lv_nmos w=4u l=0.2u ng=2
XP ap g vdd vdd sg13_lv_pmos w=6u l=0.2u ng=3
.ends unit_ab
"""


def law(coefficients, row):
    return float(np.dot(coefficients, row))


def features_of(width, height, plate, fingers):
    return {"width_um": width, "height_um": height, "plate_um2": plate, "fingers": fingers}


def synthetic_point(features, fingers):
    row = [1.0, features["width_um"], features["plate_um2"], features["fingers"]]
    wiring = {key: law(values, row) * 1e-15 for key, values in WIRING_LAW.items()}
    defaults = {"ap|n": fingers[0], "ap|p": fingers[1], "vss|n": (9.0, 30.0)}
    diffusion = {"vss|n": (11.0, 31.0)}
    for key, entry in DIFFUSION_LAW.items():
        diffusion[key] = tuple(law(entry[quantity], [1.0, fingers[0][index], fingers[1][index]])
                               for index, quantity in enumerate(("area", "perimeter")))
    return features, wiring, diffusion, defaults


def synthetic_points(names=FEATURE_POINTS):
    return {name: synthetic_point(features_of(*FEATURE_POINTS[name]), FINGER_POINTS[name]) for name in names}


def test_fit_finds_a_known_linear_law():
    model = parasitics.fit(synthetic_points())
    print("fitted pairs", model["pairs"])
    assert model["basis"] == list(parasitics.BASIS)
    assert set(model["pairs"]) == set(WIRING_LAW)
    for key, values in WIRING_LAW.items():
        assert model["pairs"][key] == pytest.approx(values, abs=1e-6)
        assert model["residual_ff"][key] < 1e-6
    assert set(model["diffusion"]) == set(DIFFUSION_LAW)
    for key, entry in DIFFUSION_LAW.items():
        for quantity in ("area", "perimeter"):
            assert model["diffusion"][key][quantity] == pytest.approx(entry[quantity], abs=1e-6)
    assert model["range"]["width_um"] == [200.0, 400.0]
    assert model["range"]["plate_um2"] == [400.0, 784.0]


def test_predict_gives_the_law_at_a_new_size():
    model = parasitics.fit(synthetic_points())
    model["length_range"] = [0.13e-6, 0.5e-6]
    point = features_of(280.0, 115.0, 500.0, 250.0)
    sizes = {"gm": {"n": {"w": 4e-6, "l": 0.2e-6, "ng": 2}}}
    wiring, scale = parasitics.predict(model, sizes, HAND_UNIT, point)
    for key, values in WIRING_LAW.items():
        assert wiring[key] == pytest.approx(law(values, [1.0, 280.0, 500.0, 250.0]) * 1e-15, rel=1e-6)

    # single fingers of the hand unit: two of 2 um (n) and three of 2 um (p) on ap
    defaults = {"ap|n": (2 * 2 * 0.34, 2 * 2 * (2 + 0.34)), "ap|p": (3 * 2 * 0.34, 3 * 2 * (2 + 0.34))}
    for key, entry in DIFFUSION_LAW.items():
        expected = [law(entry[quantity], [1.0, defaults["ap|n"][index], defaults["ap|p"][index]])
                    / defaults[key][index] for index, quantity in enumerate(("area", "perimeter"))]
        assert scale[key] == pytest.approx(expected, rel=1e-6)


def test_fit_needs_five_sizes():
    with pytest.raises(ParasiticError, match="4 drawn sizes, at least 5 needed"):
        parasitics.fit(synthetic_points(["s1", "s2", "s3", "s4"]))


@pytest.mark.parametrize("change", [
    lambda width, height, plate, fingers: (width, height, 2.0 * width, fingers),
    lambda width, height, plate, fingers: (300.0, height, plate, fingers),
    lambda width, height, plate, fingers: (width, height, plate, width + 0.5 * plate),
], ids=["plate_follows_width", "width_fixed", "fingers_follow_width_and_plate"])
def test_fit_refuses_sizes_that_do_not_vary_each_feature(change):
    points = {name: synthetic_point(features_of(*change(*FEATURE_POINTS[name])), FINGER_POINTS[name])
              for name in FEATURE_POINTS}
    with pytest.raises(ParasiticError, match="do not vary every feature"):
        parasitics.fit(points)


# range of the committed fit

@pytest.fixture(scope="module")
def committed():
    return parasitics.read_model()


@pytest.fixture(scope="module")
def held_out_size():
    record = parasitics.read_sizes()
    size = next(size for size in record["sizes"] if size.role == "held_out")
    return size, parasitics.candidate(size, record["base"])


def with_length(sizes, length):
    changed = copy.deepcopy(sizes)
    changed["gm"]["n"]["l"] = length
    return changed


def test_held_out_size_lies_in_the_range(committed, held_out_size):
    size, cand = held_out_size
    point = committed["sizes"][size.name]["features"]
    parasitics.check_range(committed, point, cand["sizes"])
    assert len(parasitics.lengths(cand["sizes"])) > 5


@pytest.mark.parametrize("feature", parasitics.FEATURES)
@pytest.mark.parametrize("end", [0, 1])
def test_feature_just_past_the_range_is_refused(committed, held_out_size, feature, end):
    size, cand = held_out_size
    bound = committed["range"][feature][end]
    step = 0.005 if end else -0.005
    point = dict(committed["sizes"][size.name]["features"])
    point[feature] = bound * (1 - step)
    parasitics.check_range(committed, point, cand["sizes"])
    point[feature] = bound * (1 + step)
    with pytest.raises(ParasiticError, match=f"unit's {feature} of .* lies outside .* does not extrapolate"):
        parasitics.check_range(committed, point, cand["sizes"])


@pytest.mark.parametrize("end", [0, 1])
def test_channel_length_just_past_the_range_is_refused(committed, held_out_size, end):
    size, cand = held_out_size
    bound = committed["length_range"][end]
    step = 0.005 if end else -0.005
    point = committed["sizes"][size.name]["features"]
    parasitics.check_range(committed, point, with_length(cand["sizes"], bound * (1 - step)))
    with pytest.raises(ParasiticError, match="channel length of .* lies outside .* does not extrapolate"):
        parasitics.check_range(committed, point, with_length(cand["sizes"], bound * (1 + step)))


# acceptance limits

FIGURE_LIMITS = [("gm1_b7_ms", 0.05), ("c_a_on_ff", 0.05), ("re_bb_ms", 0.10), ("k_xa_np", 0.003)]


@pytest.mark.parametrize("name, limit", FIGURE_LIMITS)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("extracted", [0.8, -0.8])
def test_figure_just_inside_its_limit_passes_and_just_past_misses(name, limit, sign, extracted):
    for factor, missed in ((0.99, False), (1.01, True)):
        guess = extracted + sign * limit * factor * abs(extracted)
        errors, misses = parasitics.compare({"tt": {name: guess}}, {"tt": {name: extracted}})
        assert errors["tt"][name] == pytest.approx(sign * limit * factor)
        assert bool(misses) == missed, (factor, misses)
    assert misses[0].startswith(f"tt {name}:") and f"limit {limit * 100:g} %" in misses[0]


@pytest.mark.parametrize("guess", [0.0, 0.5])
def test_zero_extracted_figure_misses(guess):
    errors, misses = parasitics.compare({"tt": {"k_xa_np": guess}}, {"tt": {"k_xa_np": 0.0}})
    assert len(misses) == 1 and errors["tt"]["k_xa_np"] == math.inf


def test_nan_figure_misses():
    _, misses = parasitics.compare({"tt": {"gm1_b1_ms": math.nan}}, {"tt": {"gm1_b1_ms": 4.3}})
    assert len(misses) == 1


@pytest.mark.parametrize("predicted, extracted", [
    ({"tt": {"gm1_b1_ms": 4.3}}, {"tt": {"gm1_b1_ms": 4.3, "k_xa_np": 0.77}}),
    ({"tt": {"gm1_b1_ms": 4.3, "k_xa_np": 0.77}}, {"tt": {"gm1_b1_ms": 4.3}}),
    ({"tt": {"gm1_b1_ms": 4.3}, "ss_hot": {"gm1_b1_ms": 4.0}}, {"tt": {"gm1_b1_ms": 4.3}}),
], ids=["predicted_short", "extracted_short", "corner_short"])
def test_unmatched_figures_fail(predicted, extracted):
    with pytest.raises(ParasiticError, match="predicted"):
        parasitics.compare(predicted, extracted)


@pytest.mark.parametrize("order", [1, -1])
def test_report_names_the_worst_figure_of_each_kind(order, capsys):
    errors = dict(list({"k_xa_np": 0.001, "k_xb_pp": -0.002}.items())[::order])
    results = {"unit_fit5": {"errors": {"tt": errors}, "misses": []}}
    assert cli.report_held_out(results) == 0
    out = capsys.readouterr().out
    assert "k_xb_pp -0.20 %" in out and "k_xa_np" not in out


# extracted netlists

EXTRACTED = """\
* unit_fit5, extracted by Magic
.subckt unit_fit5 ap an vdd vss
X0 ap g vss vss sg13_lv_nmos ad=1p pd=4u as=0.5p ps=3u w=1u l=0.35u pre_layout=0
X1 ap g vdd vdd sg13_lv_pmos ad=2p pd=6u as=2p ps=6u w=2u l=0.35u pre_layout=0
Cw0 an ap 1.5e-14
Cw1 ap vdd 2e-15
Cw2 ap net_1 1e-15
Cw3 vdd vss 4e-15
Rfloat0 net_1 0 1e15
.ends unit_fit5
"""


def write_extraction(tmp_path, old="", new=""):
    assert old in EXTRACTED, old
    path = tmp_path / "unit_fit5.spice"
    path.write_text(EXTRACTED.replace(old, new, 1))
    return path


def test_extracted_wiring_and_diffusion_read(tmp_path):
    path = write_extraction(tmp_path)
    wiring = parasitics.read_wiring(path, "unit_fit5")
    assert wiring == pytest.approx({"an|ap": 1.5e-14, "ap|gnd": 3e-15})
    junctions = parasitics.read_junctions(path, "unit_fit5")
    expected = {"ap|n": (1.0, 4.0), "vss|n": (0.5, 3.0), "ap|p": (2.0, 6.0), "vdd|p": (2.0, 6.0)}
    assert set(junctions) == set(expected)
    for key, values in expected.items():
        assert junctions[key] == pytest.approx(values)


def test_blank_line_in_an_extraction_reads(tmp_path):
    path = write_extraction(tmp_path, "Cw1 ap vdd 2e-15\n", "Cw1 ap vdd 2e-15\n\n")
    assert parasitics.read_wiring(path, "unit_fit5") == pytest.approx({"an|ap": 1.5e-14, "ap|gnd": 3e-15})


@pytest.mark.parametrize("old, new, message", [
    (".subckt unit_fit5", ".subckt unit_fit6", "holds no subcircuit unit_fit5"),
    ("Cw0 an ap 1.5e-14", "Cw0 an ap 15f", "cannot read the capacitor line"),
    ("Cw0 an ap 1.5e-14", "Cw0 an ap", "cannot read the capacitor line"),
    ("Cw0 an ap 1.5e-14", "Cw0 an ap -1.5e-14", "is no capacitance"),
    ("Cw0 an ap 1.5e-14", "Cw0 an ap 1.5e-1.4", "is no capacitance"),
    ("Rfloat0 net_1 0 1e15", "Rfloat0 net_1 vss 1e15", "cannot read the floating-net line"),
    ("Cw0 an ap 1.5e-14\nCw1 ap vdd 2e-15\nCw2 ap net_1 1e-15\nCw3 vdd vss 4e-15\n", "", "no wiring capacitance"),
])
def test_bad_extraction_fails_the_wiring(tmp_path, old, new, message):
    with pytest.raises(ParasiticError, match=message):
        parasitics.read_wiring(write_extraction(tmp_path, old, new), "unit_fit5")


@pytest.mark.parametrize("old, new, message", [
    ("ad=1p pd=4u ", "pd=4u ", "has no 'ad'"),
    ("ad=1p", "ad=1x", "cannot read the value"),
    ("ad=1p", "ad", "cannot read the device parameter"),
    ("X0 ap g vss vss", "X0 ap g vss", "cannot read the device line"),
    (".subckt unit_fit5", ".subckt unit_fit6", "holds no subcircuit unit_fit5"),
])
def test_bad_extraction_fails_the_diffusion(tmp_path, old, new, message):
    with pytest.raises(ParasiticError, match=message):
        parasitics.read_junctions(write_extraction(tmp_path, old, new), "unit_fit5")


def test_extraction_without_devices_fails(tmp_path):
    text = "".join(line + "\n" for line in EXTRACTED.splitlines() if "sg13_lv" not in line)
    path = tmp_path / "unit_fit5.spice"
    path.write_text(text)
    with pytest.raises(ParasiticError, match="holds no MOSFET"):
        parasitics.read_junctions(path, "unit_fit5")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(ParasiticError, match="cannot read the extracted unit"):
        parasitics.read_wiring(tmp_path / "none.spice", "unit_fit5")
    with pytest.raises(ParasiticError, match="cannot read the extracted unit"):
        parasitics.read_junctions(tmp_path / "none.spice", "unit_fit5")


def fake_signoff(monkeypatch, tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "signoff"
    fake.write_text("#!/bin/sh\n" + script + "\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_extract_writes_into_the_folder_given(monkeypatch, tmp_path):
    # write where the last two arguments say, if they are --to and a folder
    fake_signoff(monkeypatch, tmp_path, 'name=$3\nwhile [ $# -gt 2 ]; do shift; done\n'
                                        '[ "$1" = --to ] && mkdir -p "$2" && echo "* $name" > "$2/$name.spice"')
    paths = parasitics.extract(["unit_fit5"], folder=tmp_path / "out")
    assert paths == [tmp_path / "out" / "unit_fit5.spice"] and paths[0].read_text() == "* unit_fit5\n"


@pytest.mark.parametrize("script", ["echo magic crashed; exit 1", "exit 0"], ids=["exit_1", "no_netlist"])
def test_failed_extract_fails(monkeypatch, tmp_path, script):
    (tmp_path / "out").mkdir()
    fake_signoff(monkeypatch, tmp_path, script)
    with pytest.raises(ParasiticError, match="signoff extract failed for unit_fit5"):
        parasitics.extract(["unit_fit5"], folder=tmp_path / "out")


# fit file

def fit_with(tmp_path, change):
    model = json.loads(FIT_TEXT)
    change(model)
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(model))
    return path


def test_committed_fit_reads():
    model = parasitics.read_model()
    assert len(model["pairs"]) > 100 and model["length_range"] == [0.13e-6, 0.5e-6]


@pytest.mark.parametrize("change, message", [
    (lambda model: model.update(basis=["1", "width_um", "height_um"]), "basis"),
    (lambda model: model["range"].update(width_um=[403.0, 212.0]), "range of width_um is no interval"),
    (lambda model: model["range"].update(plate_um2=["400", 784.0]), "range of plate_um2 is no interval"),
    (lambda model: model["range"].update(height_um=[110.0]), "does not hold a parasitic fit"),
    (lambda model: model.update(length_range=[0.5e-6, 0.13e-6]), "length range is no interval"),
    (lambda model: model.update(pairs={}), "no wiring pairs"),
    (lambda model: model["pairs"].update({"an|ap": [1.0, 0.1]}), "pair 'an|ap' has no 4 coefficients"),
    (lambda model: model["pairs"].update({"an|ap": [1.0, 0.1, 0.0, math.nan]}), "pair 'an|ap' has no 4"),
    (lambda model: model["pairs"].update({"an": [1.0, 0.1, 0.0]}), "pair 'an' has no 4"),
    (lambda model: model.pop("range"), "does not hold a parasitic fit"),
])
def test_bad_fit_file_fails(tmp_path, change, message):
    with pytest.raises(ParasiticError, match=message):
        parasitics.read_model(fit_with(tmp_path, change))


def test_unreadable_fit_file_fails(tmp_path):
    with pytest.raises(ParasiticError, match="no parasitic fit at"):
        parasitics.read_model(tmp_path / "none.json")
    path = tmp_path / "fit.json"
    path.write_text(FIT_TEXT[:-200])
    with pytest.raises(ParasiticError, match="cannot read the parasitic fit"):
        parasitics.read_model(path)


# sizes file

def test_committed_sizes_read():
    record = parasitics.read_sizes()
    roles = [size.role for size in record["sizes"]]
    assert roles.count("fit") == 8 and roles.count("held_out") == 1


BAD_SIZES = [
    ("c_a = 4.5e-12\n", "c_a = 4.5e-12\nwidth = 1e-6\n", 1, "unit_fit1 has an unknown key width"),
    ("side = 20e-6\n", "", 1, "unit_fit1 has no side"),
    ("l = 0.13e-6", "l = 0.129e-6", 1, "unit_fit1: l = 1.29e-07 lies outside"),
    ("l = 0.5e-6", "l = 0.501e-6", 1, "unit_fit2: l = 5.01e-07 lies outside"),
    ("c_a = 4.5e-12", "c_a = -4.5e-12", 1, "c_a must be a positive number"),
    ('role = "fit"', 'role = "held_out"', 4, "4 sizes to fit, at least 5 needed"),
    ('role = "held_out"', 'role = "fit"', 1, "no size is held out"),
    ('role = "held_out"', 'role = "check"', 1, "unit_fit5 needs a role of fit or held_out"),
    ('candidate = "ab_050_share"', "", 1, "must give a candidate"),
    ("[size.unit_fit1]", "[size.Unit-1]", 1, "is no cell name"),
    ("[base]", "[base", 1, "cannot read"),
    ("[size.unit_fit1]\nrole = \"fit\"\n", "[size]\nunit_fit1 = 3\n[size.unit_fit1x]\nrole = \"fit\"\n", 1,
     "size unit_fit1 is no table"),
]


def sizes_with(tmp_path, old, new, count):
    assert SIZES_TEXT.count(old) >= count, old
    path = tmp_path / "unit_fit.toml"
    path.write_text(SIZES_TEXT.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, count, message", BAD_SIZES)
def test_bad_sizes_fail_and_write_no_fit(tmp_path, old, new, count, message):
    path = sizes_with(tmp_path, old, new, count)
    with pytest.raises(ParasiticError, match=message):
        parasitics.read_sizes(path)
    out = tmp_path / "out.json"
    with pytest.raises(ParasiticError, match=message):
        parasitics.make_fit(sizes_path=path, out=out, folder=tmp_path / "extracted")
    assert not out.exists()


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(ParasiticError, match="cannot read"):
        parasitics.read_sizes(tmp_path / "none.toml")


def test_garbled_extraction_writes_no_fit(monkeypatch, tmp_path):
    def garbled(names, folder):
        paths = []
        for name in names:
            path = folder / f"{name}.spice"
            path.write_text(EXTRACTED.replace("unit_fit5", name).replace("2e-15", "2f"))
            paths.append(path)
        return paths
    monkeypatch.setattr(parasitics, "extract", garbled)
    out = tmp_path / "out.json"
    with pytest.raises(ParasiticError, match="cannot read the capacitor line 'Cw1 ap vdd 2f'"):
        parasitics.make_fit(out=out, folder=tmp_path, report=print)
    assert not out.exists()


# the schematic as drawn

HIERARCHY = """\
* hand unit
.subckt unit_ab ap an vdd vss
XM1 ap g vss vss sg13_lv_nmos w=4u l=0.13u ng=4
Xhalf an g2 vdd vss half
XC ap an cap_cmim w=10u l=10u
.ends unit_ab
.subckt half out in vdd vss
XP out in inner vdd sg13_lv_pmos w=2u l=0.2u ng=1
XQ inner in vdd vdd sg13_lv_pmos w=2u l=0.2u
.ends half
"""


def device_lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if "sg13_lv_" in line}


def test_dot_rounds_once_and_refuses_unequal_lengths():
    # 1e16 + 1 - 1e16 by hand is 1; summed term by term in floating point it is 0
    assert parasitics.dot([1e16, 1.0, -1e16], [1.0, 1.0, 1.0]) == 1.0
    assert parasitics.dot([1.0, 2.0, 3.0], [4.0, 5.0, 6.0]) == 32.0
    with pytest.raises(parasitics.ParasiticError, match="3 terms against 4 coefficients"):
        parasitics.dot([1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0])


def test_as_drawn_splits_fingers_with_post_layout_diffusion():
    text = parasitics.as_drawn(HIERARCHY)
    print(text)
    lines = text.splitlines()
    assert lines[0] == ".subckt unit_ab ap an vdd vss" and lines[-1] == ".ends unit_ab"
    devices = device_lines(text)
    fingers = [devices[f"XM1_f{index}"] for index in range(1, 5)]
    for words in fingers:
        assert words[1:6] == ["ap", "g", "vss", "vss", "sg13_lv_nmos"]
        assert words[6:] == ["w=1u", "l=0.13u", "ng=1", "ad=0.34p", "pd=2.68u", "as=0.34p", "ps=2.68u",
                             "pre_layout=0"]
    assert "XM1" not in devices
    assert "XC ap an cap_cmim w=10u l=10u" in lines


def test_as_drawn_flattens_a_subcircuit_with_its_nets():
    devices = device_lines(parasitics.as_drawn(HIERARCHY))
    assert devices["XXhalf_XP"][1:6] == ["an", "g2", "Xhalf_inner", "vdd", "sg13_lv_pmos"]
    assert devices["XXhalf_XQ"][1:6] == ["Xhalf_inner", "g2", "vdd", "vdd", "sg13_lv_pmos"]
    assert "ad=0.68p" in devices["XXhalf_XP"] and "pd=4.68u" in devices["XXhalf_XP"]


def test_as_drawn_scales_the_diffusion_of_a_net():
    devices = device_lines(parasitics.as_drawn(HIERARCHY, {"ap|n": (2.0, 0.5)}))
    assert devices["XM1_f1"][9:13] == ["ad=0.68p", "pd=1.34u", "as=0.34p", "ps=2.68u"]


def test_wiring_is_added_inside_the_cell():
    text = parasitics.with_wiring(HIERARCHY, {"an|ap": 1.5e-15, "ap|gnd": 2e-15})
    lines = text.splitlines()
    assert lines[-3:] == ["Cw0 an ap 1.5e-15", "Cw1 ap vss 2e-15", ".ends unit_ab"]


@pytest.mark.parametrize("old, new, message", [
    ("XM1 ap g vss vss", "XM1 ap g vss", "cannot read the device line"),
    ("ng=4", "ng", "cannot read the device parameter"),
    ("w=4u", "w=4x", "cannot read the value"),
    ("ng=4", "ng=four", "cannot read the size of the device line"),
    ("ng=4", "ng=0", "cannot read the size of the device line"),
    ("Xhalf an g2 vdd vss half", "Xhalf an g2 vss half", "has 3 nets for half"),
    (".subckt unit_ab", ".subckt unit_cd", "no subcircuit unit_ab"),
])
def test_unreadable_schematic_fails(old, new, message):
    assert old in HIERARCHY
    with pytest.raises(ParasiticError, match=message):
        parasitics.as_drawn(HIERARCHY.replace(old, new, 1))


# gate ratio against the tank bench

def test_gate_ratio_agrees_with_the_tank_bench(tmp_path):
    cand = core.built_unit()
    print("unit admittance bench with gate voltages, schematic, tt")
    measured = parasitics.measure(unit_cell.unit_netlist(cand), cand, ("tt",), tmp_path, "schematic")["tt"]
    print("unit_tank bench, schematic, tt")
    tank = spice.run_many(benches.simulations("unit_tank", [kit.corner("tt")], cand), tmp_path / "tank",
                          WORKERS)["tt"]
    print(f"k_xa_np {measured['k_xa_np']:.5f} k1 {tank['k1']:.5f}  k_xb_np {measured['k_xb_np']:.5f} "
          f"k2 {tank['k2']:.5f}  k_xa_pp {measured['k_xa_pp']:.5f}")

    # the gate ratio is flat from 125 to 875 MHz, so the two frequencies compare directly
    assert measured["k_xa_np"] == pytest.approx(tank["k1"], rel=0.002)
    assert measured["k_xb_np"] == pytest.approx(tank["k2"], rel=0.002)
    assert measured["k_xa_pp"] != pytest.approx(tank["k1"], rel=0.002)

    # C at A and G_m1 against the study's capacitance bench, which biases its lines its own way
    print("study capacitance bench, schematic, tt")
    deck = study.study_deck("capacitance", cand, kit.corner("tt"))
    unit = spice.run(deck, tmp_path / "capacitance", ("ca_on", "y1_on_ms"), "capacitance")
    print(f"C_A {measured['c_a_on_ff']:.2f} against {unit['ca_on']:.2f} fF, G_m1 {measured['gm1_b1_ms']:.4f} "
          f"against {unit['y1_on_ms']:.4f} mS")
    assert measured["c_a_on_ff"] == pytest.approx(unit["ca_on"], rel=0.01)
    assert measured["gm1_b1_ms"] == pytest.approx(unit["y1_on_ms"], rel=0.02)


# a planted one-lane change against the committed fit

def project_copy(root, patch=None):
    for name in ("outputtanksizer", "design", "signoff", "targets"):
        shutil.copytree(ROOT / name, root / name, ignore=shutil.ignore_patterns("__pycache__"))
    (root / "build").mkdir()
    (root / "build" / "gmid").symlink_to(ROOT / "build" / "gmid")
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=root, check=True, capture_output=True)
    return root


DRAW_HELD_OUT = """\
from outputtanksizer import netlist, parasitics
record = parasitics.read_sizes()
size = next(size for size in record["sizes"] if size.name == "unit_fit5")
sizes = parasitics.candidate(size, record["base"])["sizes"]
(netlist.BUILD / "netlist").mkdir(parents=True)
(netlist.BUILD / "netlist" / "unit_fit5.spice").write_text(parasitics.cell_netlist("unit_fit5", sizes))
layout, drawn = parasitics.draw_unit(sizes, "unit_fit5")
print("wrote", drawn.canvas.write(netlist.BUILD / "gds" / "unit_fit5.gds"))
"""


def judged_in_copy(tmp_path, committed, held_out_size, patch=None):
    root = project_copy(tmp_path / "project", patch)
    print(f"drawing unit_fit5 in {root}" + (f" with {patch.name}" if patch else ""))
    environment = {**os.environ, "PYTHONPATH": str(root)}
    drawn = subprocess.run([sys.executable, "-c", DRAW_HELD_OUT], cwd=root, env=environment, capture_output=True,
                           text=True)
    assert drawn.returncode == 0, drawn.stderr
    print("signoff extract of unit_fit5")
    extracted = subprocess.run(["signoff", "extract", "signoff/bpamp.toml", "unit_fit5"], cwd=root,
                               capture_output=True, text=True)
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    size, cand = held_out_size
    print("judging the extracted unit against the committed fit at tt")
    result = parasitics.judge(committed, size.name, cand, root / "build" / "extracted" / "unit_fit5.spice",
                              ("tt",), tmp_path / "work")
    for name, error in sorted(result["errors"]["tt"].items(), key=lambda item: -abs(item[1]))[:3]:
        print(f"  {name} {error * 100:+.3f} %")
    return result


def test_held_out_size_drawn_in_a_copy_passes(tmp_path, committed, held_out_size):
    result = judged_in_copy(tmp_path, committed, held_out_size)
    assert result["misses"] == []


def test_one_lane_change_is_rejected(tmp_path, committed, held_out_size):
    result = judged_in_copy(tmp_path, committed, held_out_size, ROOT / "tests" / "faults" / "parasitic_one_lane.patch")
    print("\n".join(result["misses"]))
    assert result["misses"]
    assert any(miss.startswith("tt k_xa_lp:") for miss in result["misses"])


def test_gate_ratio_outside_the_sweep_fails():
    freq = np.array([25e6, 4e9])
    unit = model.UnitAdmittance(freq, {key: np.ones(2, complex) for key in ("aa", "ab", "ba", "bb")},
                                {key: np.ones(2, complex) for key in ("aa", "ab", "ba", "bb")}, 0.0, 0.0)
    gates = (np.array([25e6, 1e9]), {"xa_np": np.full(2, 0.4 + 0j)})
    assert parasitics.figures(unit, gates, 875e6)["k_xa_np"] == pytest.approx(0.8)
    with pytest.raises(ParasiticError, match="1100.0 MHz lies outside"):
        parasitics.figures(unit, gates, 1.1e9)


@pytest.mark.parametrize("key, group", [
    ("ap|gnd", "nodes"), ("an|ap", "nodes"), ("ap|xa_np", "gates"), ("gnd|xb_ln", "gates"),
    ("ln|xa_np", "lines"), ("lpa|lpb", "lines"), ("ap|on", "control"), ("en|ln", "control"),
])
def test_wiring_groups_of_the_split(key, group):
    assert parasitics.group_of(key) == group
    assert parasitics.group_of("|".join(reversed(key.split("|")))) == group


def test_wiring_pair_of_no_group_fails():
    with pytest.raises(ParasiticError, match="belongs to no group"):
        parasitics.group_of("net_1|net_2")


# pre-checks of the held-out check

UNIT_FIT5 = '[size.unit_fit5]\nrole = "held_out"\nl = 0.35e-6\nv_gate_n = 0.52\nc_a = 6.5e-12\nside = 22e-6\n'
UNIT_FIT10 = '\n[size.unit_fit10]\nrole = "{role}"\nl = 0.3e-6\nv_gate_n = 0.5\nc_a = 6e-12\nside = 22e-6\n'


class Refused(Exception):
    pass


def refuse_extraction(monkeypatch):
    """Make any extraction fail loudly, so that a check must refuse before it."""
    called = []

    def extract(names, config=parasitics.CONFIG, folder=parasitics.EXTRACTED):
        called.append(list(names))
        raise Refused(names)
    monkeypatch.setattr(parasitics, "extract", extract)
    return called


def test_committed_inputs_pass_every_check_before_extraction(monkeypatch, committed):
    called = refuse_extraction(monkeypatch)
    with pytest.raises(Refused):
        parasitics.held_out(model=committed)
    print("extracted after the checks:", called)
    assert called == [["unit_fit5"]]


# drawn layout against its entry

def size_sizes(name, path=parasitics.SIZES):
    record = parasitics.read_sizes(path)
    size = next(size for size in record["sizes"] if size.name == name)
    return parasitics.candidate(size, record["base"])["sizes"]


def drawn_as(tmp_path, cell, sizes):
    layout, drawn = parasitics.draw_unit(sizes, cell)
    return drawn.canvas.write(tmp_path / f"{cell}.gds")


def edited_layout(tmp_path, spec, box):
    """build/gds/unit_fit5.gds with one box added to its top cell, on the layers given."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / "unit_fit5.gds"))
    cell = layout.cell("unit_fit5")
    bounds = cell.bbox()
    for layer in spec:
        cell.shapes(layout.layer(*layer)).insert(box(bounds))
    path = tmp_path / "unit_fit5.gds"
    layout.write(str(path))
    return path


def test_matching_layout_passes(committed, held_out_size):
    size, cand = held_out_size
    found = parasitics.check_drawn(size.name, cand["sizes"], ROOT / "build" / "gds" / "unit_fit5.gds")
    print("drawn unit_fit5:", found)
    recorded = committed["sizes"]["unit_fit5"]["features"]
    assert found["width_um"] == pytest.approx(recorded["width_um"], abs=1e-3)
    assert found["height_um"] == pytest.approx(recorded["height_um"], abs=1e-3)
    assert found["gates"] > recorded["fingers"]


def test_layout_of_another_size_is_refused(tmp_path, held_out_size):
    size, cand = held_out_size
    path = drawn_as(tmp_path, "unit_fit5", size_sizes("unit_fit6"))
    with pytest.raises(ParasiticError, match=r"size unit_fit5: the width \(um\) of .* is 252\.24, but its entry "
                                             r"in design/unit_fit\.toml draws 267\.84"):
        parasitics.check_drawn(size.name, cand["sizes"], path)


def test_size_edited_after_drawing_is_refused(monkeypatch, tmp_path, committed):
    path = sizes_with(tmp_path, UNIT_FIT5, UNIT_FIT5.replace("side = 22e-6", "side = 23e-6"), 1)
    called = refuse_extraction(monkeypatch)
    with pytest.raises(ParasiticError, match=r"size unit_fit5: the .* of build/gds/unit_fit5\.gds is .*, but its "
                                             r"entry in .*unit_fit\.toml draws"):
        parasitics.held_out(model=committed, sizes_path=path)
    assert called == []


@pytest.mark.parametrize("step, refused", [(0, False), (5, True)])
def test_layout_one_grid_step_wider_is_refused(tmp_path, held_out_size, step, refused):
    import klayout.db as db
    size, cand = held_out_size
    path = edited_layout(tmp_path, [(8, 0)],
                         lambda bounds: db.Box(bounds.right - 500, bounds.top - 500, bounds.right + step, bounds.top))
    if not refused:
        parasitics.check_drawn(size.name, cand["sizes"], path)
        return
    with pytest.raises(ParasiticError, match=r"the width \(um\) of .* is 267\.845, but .* draws 267\.84"):
        parasitics.check_drawn(size.name, cand["sizes"], path)


def test_layout_with_one_more_gate_is_refused(tmp_path, held_out_size):
    import klayout.db as db
    size, cand = held_out_size
    path = edited_layout(tmp_path, [(1, 0), (5, 0)],
                         lambda bounds: db.Box(bounds.left + 2000, bounds.bottom + 2000, bounds.left + 2130,
                                               bounds.bottom + 2500))
    with pytest.raises(ParasiticError, match=r"the gate finger count of .* is 262, but .* draws 261"):
        parasitics.check_drawn(size.name, cand["sizes"], path)


def test_missing_or_garbled_layout_fails(tmp_path, held_out_size):
    size, cand = held_out_size
    with pytest.raises(ParasiticError, match="size unit_fit5 has no layout"):
        parasitics.check_drawn(size.name, cand["sizes"], tmp_path / "unit_fit5.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"no stream data\n" * 10)
    with pytest.raises(ParasiticError, match="cannot read the layout of size unit_fit5"):
        parasitics.check_drawn(size.name, cand["sizes"], garbled)
    other = drawn_as(tmp_path, "unit_fit6", size_sizes("unit_fit6"))
    with pytest.raises(ParasiticError, match="holds no cell unit_fit5"):
        parasitics.check_drawn(size.name, cand["sizes"], other)


# roles against the stored fit

def model_with_role(committed, name, role):
    model = copy.deepcopy(committed)
    if role is None:
        del model["sizes"][name]
    else:
        model["sizes"][name]["role"] = role
    return model


def test_committed_roles_agree(committed):
    parasitics.check_roles(committed, parasitics.read_sizes())


def test_held_out_size_that_was_fitted_is_refused(monkeypatch, tmp_path, committed):
    print("the fit records unit_fit5 as fitted")
    called = refuse_extraction(monkeypatch)
    with pytest.raises(ParasiticError, match="size unit_fit5 is held out in design/unit_fit.toml, but the fit in "
                                             "design/unit_parasitics.json was made on it"):
        parasitics.held_out(model=model_with_role(committed, "unit_fit5", "fit"))
    print("unit_fit.toml holds unit_fit1 out")
    path = sizes_with(tmp_path, 'role = "fit"', 'role = "held_out"', 1)
    with pytest.raises(ParasiticError, match="size unit_fit1 is held out in .*, but the fit in .* was made on it"):
        parasitics.held_out(model=committed, sizes_path=path)
    assert called == []


def test_fitted_size_that_the_fit_held_out_is_refused(monkeypatch, tmp_path, committed):
    print("the fit records unit_fit1 as held out")
    called = refuse_extraction(monkeypatch)
    with pytest.raises(ParasiticError, match=r"size unit_fit1 has the role fit in .*, but the fit in .* was not "
                                             r"made on it \(held out there\)"):
        parasitics.held_out(model=model_with_role(committed, "unit_fit1", "held_out"))
    print("unit_fit.toml adds unit_fit10 to the fit")
    path = sizes_with(tmp_path, SIZES_TEXT, SIZES_TEXT + UNIT_FIT10.format(role="fit"), 1)
    with pytest.raises(ParasiticError, match=r"size unit_fit10 has the role fit .* \(not listed there\)"):
        parasitics.held_out(model=committed, sizes_path=path)
    assert called == []


def test_new_held_out_size_agrees_with_the_fit(tmp_path, committed):
    path = sizes_with(tmp_path, SIZES_TEXT, SIZES_TEXT + UNIT_FIT10.format(role="held_out"), 1)
    parasitics.check_roles(committed, parasitics.read_sizes(path))


@pytest.mark.parametrize("change", [
    lambda model: model.pop("sizes"),
    lambda model: model.update(sizes={}),
    lambda model: model["sizes"]["unit_fit3"].pop("role"),
    lambda model: model["sizes"]["unit_fit3"].update(role="check"),
    lambda model: model["sizes"].update(unit_fit3="fit"),
], ids=["no_sizes", "empty_sizes", "no_role", "unknown_role", "size_no_table"])
def test_fit_file_without_roles_fails(monkeypatch, tmp_path, change):
    path = fit_with(tmp_path, change)
    called = refuse_extraction(monkeypatch)
    with pytest.raises(ParasiticError, match="fit.json records no role of the sizes it was fitted on"):
        parasitics.held_out(fit_path=path)
    assert called == []


# cells that signoff can extract

def signoff_config(tmp_path, text):
    path = tmp_path / "signoff.toml"
    path.write_text(text)
    return str(path)


def test_every_drawn_size_is_listed_for_signoff():
    names = [size.name for size in parasitics.read_sizes()["sizes"]]
    layouts = parasitics.listed(names)
    assert layouts["unit_fit5"] == ROOT / "build" / "gds" / "unit_fit5.gds"


def test_held_out_size_that_signoff_does_not_list_fails(monkeypatch, tmp_path, committed):
    path = sizes_with(tmp_path, SIZES_TEXT, SIZES_TEXT + UNIT_FIT10.format(role="held_out"), 1)
    fake_signoff(monkeypatch, tmp_path, f"touch {tmp_path}/called")
    with pytest.raises(ParasiticError, match="signoff/bpamp.toml does not list the cell unit_fit10, so signoff "
                                             "cannot extract it"):
        parasitics.held_out(model=committed, sizes_path=path)
    with pytest.raises(ParasiticError, match="does not list the cell unit_fit10"):
        parasitics.extract(["unit_fit5", "unit_fit10"], folder=tmp_path / "out")
    assert not (tmp_path / "called").exists()


def test_cell_entries_and_includes_are_listed(tmp_path):
    config = signoff_config(tmp_path, 'include = "signoff/bpamp.toml"\n[[cell]]\nname = "unit_fit10"\n'
                                      f'layout = "{tmp_path}/{{cell}}.gds"\n')
    layouts = parasitics.listed(["unit_fit5", "unit_fit10"], config)
    assert layouts == {"unit_fit5": ROOT / "build" / "gds" / "unit_fit5.gds",
                       "unit_fit10": tmp_path / "unit_fit10.gds"}
    with pytest.raises(ParasiticError, match="gives the cell bpamp no layout"):
        parasitics.listed(["bpamp"], config)
    with pytest.raises(ParasiticError, match="does not list the cell unit_fit11"):
        parasitics.listed(["unit_fit11"], config)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the signoff configuration"),
    ("[library\ncells = []\n", "cannot read the signoff configuration"),
    ('[library]\ncells = "unit_fit5"\n', "library.cells must be a list"),
    ('[library]\ncells = ["unit_fit5"]\n[[cell]]\nlayout = "x.gds"\n', r"cannot read its \[library\]"),
    ('include = 3\n', "cannot follow its include"),
], ids=["missing", "garbled", "cells_no_list", "cell_no_name", "include_no_path"])
def test_unreadable_signoff_configuration_fails(tmp_path, text, message):
    config = str(tmp_path / "none.toml") if text is None else signoff_config(tmp_path, text)
    with pytest.raises(ParasiticError, match=message):
        parasitics.listed(["unit_fit5"], config)
