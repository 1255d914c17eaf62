import json
import re

import pytest

from outputtanksizer import benches, netlist


def devices(text):
    """Instance name -> (nets, parameters) of one netlist."""
    found = {}
    for line in text.splitlines():
        if line[:1].upper() == "X":
            words = line.split()
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found[words[0]] = (nets, params)
    return found


def ports(text, cell):
    return re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split()


def test_um_formats_on_the_grid():
    assert netlist.um(120e-6) == "120u"
    assert netlist.um(0.15e-6) == "0.15u"
    assert netlist.um(28.524e-6) == "28.525u"


def test_gm_unit_has_its_ports_and_sizes(design):
    text = netlist.cell_netlist("gm_unit", design)
    assert ports(text, "gm_unit") == ["inp", "inn", "outp", "outn", "vbn", "en", "vdd", "vss"]
    found = devices(text)
    sizes = design["sizes"]["gm_unit"]
    for name, device in (("XM1", "pair"), ("XM2", "pair"), ("XM3", "degeneration"), ("XM5", "tail")):
        params = found[name][1]
        assert params["w"] == netlist.um(sizes[device]["w"])
        assert params["l"] == netlist.um(sizes[device]["l"])
        assert int(params["ng"]) == sizes[device]["ng"]
    # pair drains on the outputs, degeneration between the sources, gates on the inputs
    assert found["XM1"][0][:4] == ["outp", "inp", "sp", "vss"]
    assert found["XM3"][0][:4] == ["sp", "inp", "sm", "vss"]
    assert found["XM4"][0][:4] == ["sn", "inn", "sm", "vss"]
    assert found["XM5"][0][:4] == ["sp", "tg", "vss", "vss"]
    # tail gate switched between the bias line and ground
    assert found["XM7"][0][:3] == ["tg", "en", "vbn"]
    assert found["XM8"][0][:3] == ["tg", "enb", "vss"]
    assert found["XM10"][0][4] == "sg13_lv_pmos"
    assert " m=" not in text


def test_ai_unit_is_a_gyrator(design):
    text = netlist.cell_netlist("ai_unit", design)
    assert ports(text, "ai_unit") == ["ap", "an", "bp", "bn", "vg1", "vg2", "vbn", "en", "vdd", "vss"]
    found = devices(text)
    # G_m1 reads A through its coupling caps and drives B crossed; G_m2 reads B and drives A straight
    assert found["Xgm1"][0][:4] == ["g1p", "g1n", "bn", "bp"]
    assert found["Xgm2"][0][:4] == ["g2p", "g2n", "ap", "an"]
    assert found["XC1"][0][:2] == ["g1p", "ap"]
    assert found["XC3"][0][:2] == ["g2p", "bp"]
    assert found["XR1"][0][:3] == ["g1p", "vg1", "vss"]
    assert found["XR3"][0][:3] == ["g2p", "vg2", "vss"]
    resistor = design["sizes"]["ai_unit"]["bias_resistor"]
    assert found["XR1"][1] == {"w": netlist.um(resistor["w"]), "l": netlist.um(resistor["l"]), "b": str(resistor["b"])}
    assert ".subckt gm_unit" in text


def test_unknown_cell_fails(design):
    with pytest.raises(netlist.DesignError, match="unknown cell"):
        netlist.cell_netlist("nokit_cell", design)


def test_missing_design_fails(tmp_path):
    with pytest.raises(netlist.DesignError, match="no design"):
        netlist.load_design(tmp_path / "none.json")


def test_garbled_design_fails(tmp_path):
    bad = tmp_path / "units.json"
    bad.write_text('{"sizes": ')
    with pytest.raises(netlist.DesignError, match="not valid JSON"):
        netlist.load_design(bad)


def test_design_without_sizes_fails(tmp_path):
    bad = tmp_path / "units.json"
    bad.write_text(json.dumps({"bias": {}, "prediction": {}}))
    with pytest.raises(netlist.DesignError, match="sizes"):
        netlist.load_design(bad)


def test_class_a_bench_feeds_from_vdd_and_prints_its_figures(design):
    deck = benches.deck("gm_unit", design)
    assert deck.startswith("* ")
    assert "Vdd vdd 0 {vdd}" in deck
    for figure in benches.BENCHES["gm_unit"].figures:
        assert f'echo "{figure} = ' in deck
