# Target table and its reader
import re
import tomllib
from pathlib import Path

import pytest

from outputtanksizer import targets
from outputtanksizer.targets import TargetError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "targets"


def edit(text, section, key, value):
    """Replace one entry of a section in the text of a table."""
    pattern = re.compile(rf"(^\[{section}\]$.*?^){key} = [^\n]*", re.M | re.S)
    edited, count = pattern.subn(rf"\g<1>{key} = {value}", text, count=1)
    assert count == 1, f"{section}.{key} not found"
    return edited


def test_default_table_reads():
    table = targets.read()
    assert table.name == "bpamp"
    assert table.bands == 7
    assert table.centres_hz == tuple(band * 125e6 for band in range(1, 8))
    assert table.nominal.gain_db == 13.5


def test_default_limits_follow_the_signoff_rows():
    rows = tomllib.loads((ROOT / "signoff" / "bpamp.limits.toml").read_text())
    spec = {row["name"]: row for row in rows["spec"]}
    limits = targets.read().limits

    # Compare row by row
    assert (spec["fbp_error"]["min"], spec["fbp_error"]["max"]) == (-limits.fbp_error_pct, limits.fbp_error_pct)
    assert spec["gain"]["min"] == limits.gain_min_db
    assert spec["bandwidth"]["max"] * 1e6 == limits.bandwidth_max_hz
    assert spec["input_resistance"]["min"] == limits.input_resistance_min_ohm
    assert spec["input_resistance"]["max"] == limits.input_resistance_max_ohm
    assert spec["input_compression"]["min"] == limits.compression_min_mv
    assert spec["supply_current"]["max"] == limits.supply_current_max_ma


@pytest.mark.parametrize("case, entry", [
    ("missing_key", "limits.gain_min_db"),
    ("missing_section", "nominal"),
    ("unknown_key", "nominal.noise_figure_db"),
    ("unknown_section", "stretch"),
    ("unknown_top_key", "kit"),
    ("section_as_value", "bands"),
    ("garbled", "not a valid TOML"),
    ("empty_name", "name"),
    ("bool_value", "limits.gain_min_db"),
    ("string_number", "nominal.bandwidth_hz"),
    ("negative", "bands.f_bp1_hz"),
    ("nan", "limits.supply_current_max_ma"),
    ("gain_below_limit", "nominal.gain_db"),
    ("bandwidth_above_limit", "nominal.bandwidth_hz"),
    ("resistance_outside", "nominal.input_resistance_ohm"),
    ("resistance_limits_swapped", "limits.input_resistance_min_ohm"),
    ("count_zero", "bands.count"),
    ("count_eight", "bands.count"),
    ("count_float", "bands.count"),
])
def test_bad_table_fails(case, entry):
    path = CASES / f"{case}.toml"
    with pytest.raises(TargetError, match=re.escape(entry)) as failure:
        targets.read(path)
    assert str(path) in str(failure.value)


@pytest.mark.parametrize("key, value, passes", [
    ("gain_db", "11.99", False),
    ("gain_db", "12.0", True),
    ("bandwidth_hz", "160.01e6", False),
    ("bandwidth_hz", "160e6", True),
    ("input_resistance_ohm", "59.99", False),
    ("input_resistance_ohm", "60.0", True),
    ("input_resistance_ohm", "110.0", True),
    ("input_resistance_ohm", "110.01", False),
    ("compression_mv", "49.99", False),
    ("compression_mv", "50.0", True),
    ("supply_current_ma", "25.01", False),
    ("supply_current_ma", "25.0", True),
    ("fbp_error_pct", "5.01", False),
    ("fbp_error_pct", "5.0", True),
])
def test_nominal_target_at_its_limit(tmp_path, key, value, passes):
    path = tmp_path / "bpamp.toml"
    path.write_text(edit(targets.TARGETS.read_text(), "nominal", key, value))
    if passes:
        assert getattr(targets.read(path).nominal, key) == float(value)
    else:
        with pytest.raises(TargetError, match=f"nominal.{key}"):
            targets.read(path)


def test_one_band_reads(tmp_path):
    path = tmp_path / "bpamp.toml"
    path.write_text(edit(targets.TARGETS.read_text(), "bands", "count", "1"))
    assert targets.read(path).centres_hz == (125e6,)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "nothing.toml"
    with pytest.raises(TargetError, match=re.escape(f"{path}: cannot read")):
        targets.read(path)


def test_directory_fails(tmp_path):
    with pytest.raises(TargetError, match="cannot read"):
        targets.read(tmp_path)
