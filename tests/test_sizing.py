# Sizing, core netlist and core benches
import json
import math
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from outputtanksizer import cli, core, design_file, model, parasitics, sizing, targets, unit_cell

DEFAULT = unit_cell.CHOICES.read_text()


def choices_with(tmp_path, old, new):
    assert old in DEFAULT, old
    path = tmp_path / "sizing.toml"
    path.write_text(DEFAULT.replace(old, new, 1))
    return path


# sizing choices

def test_default_choices_read():
    choices = unit_cell.read_choices()
    assert choices["solve"]["band"] == 4 and choices["solve"]["view"] == "extracted"


@pytest.mark.parametrize("old, new, message", [
    ("[cmfb]", "[cmfb_amplifier]", "unknown section"),
    ("ratio = ", "rate = ", "unknown entry unit.rate"),
    ("mirror = 16", "mirror = 16.5", "whole number"),
    ("gm_id = 14.0", "gm_id = -14.0", "positive number"),
    ("gm_id = 14.0", "gm_id = true", "positive number"),
    ("gm_id = 14.0", 'gm_id = "14"', "positive number"),
    ("gm_id = 14.0", "gm_id = nan", "positive number"),
    ('view = "extracted"', 'view = "drawn"', "solve.view"),
    ('corner = "tt"', 'corner = "nokit_tt"', "solve.corner"),
    ("band = 4", "band = 8", "band"),
    ("[solve]", "[solved]", "unknown section"),
    ("compensation = 2e-12", "", "no entry cmfb.compensation"),
    ("v_node = 0.6", "v_node = [", "cannot read"),
])
def test_bad_choices_fail(tmp_path, old, new, message):
    path = choices_with(tmp_path, old, new)
    with pytest.raises((unit_cell.UnitError, model.ModelError), match=message):
        unit_cell.read_choices(path)


def test_ratio_just_past_one_fails(tmp_path):
    text = re.sub(r"^ratio = \S+", "ratio = 1.0001", DEFAULT, flags=re.M)
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(unit_cell.UnitError, match="ratio"):
        unit_cell.read_choices(path)


def test_missing_choices_fail(tmp_path):
    with pytest.raises(unit_cell.UnitError, match="cannot read"):
        unit_cell.read_choices(tmp_path / "none.toml")


def test_room_at_b_just_past_the_margin():
    sizing.check_room(0.25e-12, 0.25e-12, 1.0)
    with pytest.raises(sizing.SizingError, match="leaves 0.249 pF"):
        sizing.check_room(0.249e-12, 0.25e-12, 1.0)


# parasitic model and measured admittances

def test_missing_parasitic_fit_fails_the_sizing(tmp_path, monkeypatch):
    read = parasitics.read_model
    monkeypatch.setattr(parasitics, "read_model", lambda: read(tmp_path / "none.json"))
    with pytest.raises(sizing.SizingError, match="no parasitic fit"):
        sizing.size(choices=unit_cell.read_choices(), work=tmp_path, report=lambda text: None)


def test_garbled_admittance_file_fails(tmp_path):
    for state in ("on", "off"):
        for drive in ("a", "b"):
            (tmp_path / f"y_{state}_{drive}.txt").write_text("frequency a a b b\n1e8 1 2 3 4\n2e8 1 2 3 4\n")
    figures = {"idd_on": 1e-3, "idd_off": 0.0}
    unit_cell.read_admittances(tmp_path, figures)
    (tmp_path / "y_off_b.txt").write_text("frequency a a b b\n1e8 1 2 3\n2e8 1 2 3\n")
    with pytest.raises(unit_cell.UnitError, match="y_off_b"):
        unit_cell.read_admittances(tmp_path, figures)
    (tmp_path / "y_off_b.txt").unlink()
    with pytest.raises(unit_cell.UnitError, match="cannot read"):
        unit_cell.read_admittances(tmp_path, figures)


# the sized design

# OpenBLAS's kernels for AVX2 processors and for SSE3 ones: numpy takes one of them, or another, by the
# processor it runs on, and their dot products differ in the last bits
KERNELS = ("Haswell", "Prescott")

CANARY = """
import json
import numpy as np
rng = np.random.default_rng(1)
print(json.dumps([float(np.dot(rng.standard_normal(8), rng.standard_normal(8))) for _ in range(50)]))
"""

SIZE = """
import sys
from pathlib import Path
from outputtanksizer import design_file, sizing
work = Path(sys.argv[1])
design_file.write(sizing.size(work=work, report=lambda line: None), work / "bpamp.json")
"""


def under_kernel(kernel, script, *args):
    env = {**os.environ, "OPENBLAS_CORETYPE": kernel}
    run = subprocess.run([sys.executable, "-c", script, *map(str, args)], cwd=ROOT, env=env, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stderr[-3000:]
    return run.stdout


def test_size_gives_the_same_design_under_two_blas_kernels(tmp_path):
    # design/bpamp.json as it stands, committed or written again by the build, against a sizing under each kernel;
    # the two kernels must differ, or the comparison shows nothing
    dots = {kernel: json.loads(under_kernel(kernel, CANARY)) for kernel in KERNELS}
    assert dots[KERNELS[0]] != dots[KERNELS[1]], "OPENBLAS_CORETYPE did not change numpy's BLAS kernel"
    for kernel in KERNELS:
        print(f"sizing the default target table with OpenBLAS's {kernel} kernel")
        work = tmp_path / kernel
        work.mkdir()
        under_kernel(kernel, SIZE, work)
        assert (work / "bpamp.json").read_text() == design_file.DESIGN.read_text(), kernel


def test_size_writes_nothing_for_a_bad_target_table(tmp_path):
    bad = tmp_path / "targets.toml"
    bad.write_text(targets.TARGETS.read_text().replace("gain_db = 13.5", "gain_db = 11.5"))
    output = tmp_path / "bpamp.json"
    assert cli.main(["size", str(bad), "--output", str(output)]) == 1
    assert not output.exists()


def test_design_records_its_generator_and_every_band():
    design = design_file.load()
    assert design["generator"].startswith("outputtanksizer size")
    for view in unit_cell.VIEWS:
        for corner in sizing.CORNERS:
            assert sorted(design["prediction"][view][corner]) == [str(band) for band in targets.BANDS]


def test_design_prediction_meets_the_targets_in_the_solved_band():
    design = design_file.load()
    choices = unit_cell.read_choices()
    row = design["prediction"][choices["solve"]["view"]][choices["solve"]["corner"]][str(choices["solve"]["band"])]
    nominal = targets.read().nominal
    assert row["gain_db"] == pytest.approx(nominal.gain_db, abs=0.1)
    assert row["bw_mhz"] == pytest.approx(nominal.bandwidth_hz / 1e6, rel=0.01)
    assert row["rin_ohm"] == pytest.approx(nominal.input_resistance_ohm, rel=0.01)
    assert abs(row["fbp_err_pct"]) < 0.5


# core netlist and benches

def test_core_holds_seven_units_in_cells_of_one_two_and_four():
    text = core.cells(design_file.load())
    units = re.findall(r"^Xu\d+ .* (en\d) pd vdd vss unit_ab$", text, re.M)
    assert units == ["en1", "en2", "en2", "en4", "en4", "en4", "en4"]
    assert ".subckt bpamp inp inn outp outn en1 en2 en4 pd ibu ibc vcg vcm vdd vss" in text
    assert " m=" not in text


@pytest.mark.parametrize("band", list(targets.BANDS))
def test_enables_follow_the_bits_of_the_band(band):
    deck = core.bench(design_file.load(), "ac")
    expressions = dict(re.findall(r"^Ven(\d) en\d 0 \{vdd \* (.+)\}$", deck, re.M))
    assert sorted(expressions) == ["1", "2", "4"]
    for bit, expression in expressions.items():
        value = eval(expression.replace("floor", "math.floor"), {"math": math, "band": band})
        assert value == (band // int(bit)) % 2


def test_predict_deck_holds_the_model_in_band_order():
    design = design_file.load()
    deck = core.bench(design, "predict")
    values = re.search(r"^compose model_gain_db values (.+)$", deck, re.M).group(1).split()
    expected = [design["prediction"][core.PREDICT_VIEW]["tt"][str(band)]["gain_db"] for band in targets.BANDS]
    assert [float(value) for value in values] == expected
    for figure in core.PREDICT_FIGURES:
        assert f'echo "{figure} = ' in deck


def test_ac_deck_searches_only_near_the_band():
    deck = core.bench(design_file.load(), "ac")
    assert f"let f_from = {model.WINDOW[0]} * f_centre" in deck
    assert f"let f_to = {model.WINDOW[1]} * f_centre" in deck
    assert "meas ac fbp when phase=0 fall=1 from=$&f_from to=$&f_to" in deck


# the model against ngspice

def test_model_agrees_with_the_schematic_at_tt(tmp_path):
    design = design_file.load()
    print("running the predict bench in seven bands at tt")
    results = core.run(design, ["tt"], work=tmp_path, name="predict")
    print(core.table(design, results, "tt"))
    assert core.disagreements(design, results, 15) == []
    for band in targets.BANDS:
        figures = results[f"predict_tt_b{band}"]
        for key in ("fbp_err_pct", "gain_err_pct", "bw_err_pct", "rin_err_pct"):
            assert abs(figures[key]) <= 15, (band, key)


def test_disagreements_just_past_the_limit():
    design = {"prediction": {core.PREDICT_VIEW: {"tt": {"4": {"fbp_mhz": 115.1, "gain_db": 10.0, "bw_mhz": 100.0,
                                                             "rin_ohm": 100.0}}}}}
    inside = {"ac_tt_b4": {"fbp_mhz": 100.0, "gain_db": 10.0, "bw_mhz": 86.97, "rin_ohm": 115.0}}
    outside = core.disagreements(design, inside, 15.0)
    assert [line.split(":")[0] for line in outside] == ["tt band 4 fbp_mhz"]
    # a gain 1.214 dB high is just past 15 % on the linear scale, 1.213 dB just inside
    for offset, count in ((1.214, 1), (1.213, 0)):
        simulated = {"ac_tt_b4": {"fbp_mhz": 115.1, "gain_db": 10.0 - offset, "bw_mhz": 100.0, "rin_ohm": 100.0}}
        assert len(core.disagreements(design, simulated, 15.0)) == count


def test_disagreements_fail_on_a_missing_or_failed_run():
    design = {"prediction": {core.PREDICT_VIEW: {"tt": {"1": {"fbp_mhz": 1.0, "gain_db": 1.0, "bw_mhz": 1.0,
                                                             "rin_ohm": 1.0}}}}}
    with pytest.raises(core.CoreError, match="no runs"):
        core.disagreements(design, {}, 15.0)
    with pytest.raises(core.CoreError, match="no bw_mhz"):
        core.disagreements(design, {"ac_tt_b1": {"fbp_mhz": 1.0, "gain_db": 1.0, "rin_ohm": 1.0}}, 15.0)
    with pytest.raises(core.CoreError, match="did not run"):
        core.disagreements(design, {"ac_tt_b1": {"error": "did not run"}}, 15.0)


def test_worst_cases_in_both_orders():
    low = {"fbp_mhz": 1.0, "gain_db": 11.0, "bw_mhz": 150.0, "rin_ohm": 70.0, "idd_ma": 27.0}
    high = {"fbp_mhz": 1.0, "gain_db": 14.0, "bw_mhz": 120.0, "rin_ohm": 105.0, "idd_ma": 24.0}
    for rows in ({"tt": {"7": high}, "ss_hot": {"7": low}}, {"ss_hot": {"7": low}, "tt": {"7": high}}):
        picks = sizing.worst_cases(rows)
        assert picks["least_gain"]["where"] == "ss_hot band 7"
        assert picks["widest_bandwidth"]["where"] == "ss_hot band 7"
        assert picks["least_rin"]["where"] == "ss_hot band 7"
        assert picks["greatest_rin"]["where"] == "tt band 7"
        assert picks["greatest_current"]["where"] == "ss_hot band 7"


def test_design_names_the_parasitic_fit():
    design = design_file.load()
    assert "design/unit_parasitics.json" in design["generator"]
    assert "extracted_on_this_unit" not in design["unit"]
