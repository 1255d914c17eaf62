# Levers of band-7 compression: variants, figures and the product netlists
import json
import math

import pytest

from outputtanksizer import core, design_file, kit, levers, passives, spice, study, unit_cell

from conftest import ROOT

CAPS = {"baseline": {"ca_on": 480.0, "cb_on": 480.0}, "lever": {"ca_on": 500.0, "cb_on": 470.0}}


@pytest.fixture(scope="module")
def design():
    return design_file.load()


def table_of(**entries):
    return {"baseline": {}, **entries}


# variant builder

def test_margin_override_lands_in_the_load_sizes(design):
    base, _ = levers.unit_candidate(design, {})
    lower, inputs = levers.unit_candidate(design, {"class_ab": {"load_cm": 1.15}})
    assert inputs["class_ab"]["load_cm"] == 1.15
    for key in ("diode_n", "cross_n", "cross_p"):
        assert lower["sizes"]["load"][key]["w"] / base["sizes"]["load"][key]["w"] == pytest.approx(1.15 / 1.5,
                                                                                                   rel=0.02)
    assert lower["sizes"]["gm"] == base["sizes"]["gm"]


def test_candidate_key_is_overridden_where_the_candidate_holds_it(design):
    name = design["unit"]["candidate"]
    held = sorted(set(unit_cell.read_inputs()["candidate"][name]) - {"kind", "ratio"})
    assert held, "the design's candidate overrides no [class_ab] key"
    key = held[0]
    _, inputs = levers.unit_candidate(design, {"class_ab": {key: 0.49}})
    assert inputs["candidate"][name][key] == 0.49
    assert inputs["class_ab"][key] == 0.49


def test_cross_ratio_changes_the_cross_part_alone(design):
    base, _ = levers.unit_candidate(design, {})
    cand, _ = levers.unit_candidate(design, {"class_ab": {"cross_p_ratio": 3.0}})
    load = cand["sizes"]["load"]
    assert load["cross_p"]["w"] / load["cross_n"]["w"] == pytest.approx(3.0, rel=0.02)
    assert load["diode_n"] == base["sizes"]["load"]["diode_n"]
    assert load["diode_p"] == base["sizes"]["load"]["diode_p"]


def test_split_sizes_each_node_for_its_own_drive(design):
    base, _ = levers.unit_candidate(design, {})
    cand, _ = levers.unit_candidate(design, {"class_ab": {"split": 0.5}})
    sizes = cand["sizes"]
    assert sizes["gm2"]["n"]["w"] / sizes["gm"]["n"]["w"] == pytest.approx(2.0, rel=0.02)
    assert sizes["gm"]["n"]["w"] * sizes["gm2"]["n"]["w"] == pytest.approx(base["sizes"]["gm"]["n"]["w"] ** 2,
                                                                            rel=0.02)
    assert sizes["load"]["cross_n"]["w"] / sizes["load_b"]["cross_n"]["w"] == pytest.approx(2.0, rel=0.02)
    text = unit_cell.unit_netlist(cand)
    assert "Xg2 xb_np xb_nn xb_pp xb_pn ap an vdd vss gm_ab2" in text
    assert "Xlb xb_np xb_nn xb_lp xb_ln bp bn vdd vss load_ab_b" in text
    with pytest.raises(levers.LeverError, match="split"):
        levers.unit_candidate(design, {"class_ab": {"split": 1.5}})


def test_node_level_lands_in_the_bias_and_the_tank(design):
    table = table_of(low={"v_node": 0.54})
    variant, cand = levers.variant(design, "low", table, {"baseline": CAPS["baseline"], "low": CAPS["baseline"]})
    assert variant["bias"]["vcm"] == 0.54
    assert cand["tank"]["v_node"] == 0.54
    assert variant["bias"]["ibu"] == cand["bias"]["iref"]
    assert variant["core"]["bias"]["unit_reference"] == cand["bias"]["reference"]
    assert design["bias"]["vcm"] == 0.6, "the variant must not change the design it was copied from"


def test_variant_keeps_the_total_capacitance(design):
    table = table_of(lever={"class_ab": {"load_cm": 1.15}})
    variant, _ = levers.variant(design, "lever", table, CAPS)
    for key, node in (("c_a", "ca_on"), ("c_b", "cb_on")):
        before = passives.mim_capacitance(design["core"][key]["w"]) + 7 * CAPS["baseline"][node] * 1e-15
        after = passives.mim_capacitance(variant["core"][key]["w"]) + 7 * CAPS["lever"][node] * 1e-15
        # one 5 nm step of a 15 to 35 um side moves a cap_cmim by less than 0.6 fF
        assert after == pytest.approx(before, abs=0.6e-15)
    assert passives.mim_capacitance(variant["core"]["c_a"]["w"]) < passives.mim_capacitance(design["core"]["c_a"]["w"])
    assert passives.mim_capacitance(variant["core"]["c_b"]["w"]) > passives.mim_capacitance(design["core"]["c_b"]["w"])


def test_variant_returns_the_unit_that_renders(design):
    table = table_of(lines={"class_ab": {"cross_lines": True}})
    variant, cand = levers.variant(design, "lines", table, {"baseline": CAPS["baseline"], "lines": CAPS["baseline"]})
    assert unit_cell.unit_netlist(cand) in core.cells(variant)
    assert json.loads(json.dumps(cand["sizes"])) == variant["unit"]["sizes"]


def test_cross_lines_add_ports_to_the_variant_only(design):
    table = table_of(lines={"class_ab": {"cross_lines": True}})
    variant, cand = levers.variant(design, "lines", table, {"baseline": CAPS["baseline"], "lines": CAPS["baseline"]})
    text = core.cells(variant)
    assert ".subckt bpamp inp inn outp outn en1 en2 en4 pd ibu iqn iqp ibc" in text
    assert "vbpb vqn vqp en pd vdd vss" in text
    bench = core.bench(variant, "tran")
    assert "Fiqn vdd iqn Vibu" in bench and "Fiqp iqp 0 Vibu" in bench
    assert "iqn" not in core.cells(design) and "Fiqn" not in core.bench(design, "tran")

    # the cross gates are coupled by the main gates' ratio, so the compensation holds
    cross = cand["bias"]["cross"]
    assert cross["ratio_n"] == pytest.approx(cross["main_ratio_n"], rel=1e-9)
    assert cross["ratio_p"] == pytest.approx(cross["main_ratio_p"], rel=1e-9)


def test_too_much_unit_capacitance_raises(design):
    table = table_of(big={"class_ab": {"load_cm": 1.15}})
    caps = {"baseline": CAPS["baseline"], "big": {"ca_on": 480.0, "cb_on": 480.0 + 50.0}}
    with pytest.raises(levers.LeverError, match="external capacitor"):
        levers.variant(design, "big", table, caps)


def test_missing_capacitance_raises(design):
    table = table_of(lever={"class_ab": {"load_cm": 1.15}})
    with pytest.raises(levers.LeverError, match="no unit capacitance of lever"):
        levers.variant(design, "lever", table, {"baseline": CAPS["baseline"]})
    with pytest.raises(levers.LeverError, match="no unit capacitance of baseline"):
        levers.variant(design, "lever", table, {"lever": {"ca_on": 1.0}})


def test_unknown_lever_name_raises(design):
    with pytest.raises(levers.LeverError, match="unknown lever 'nolever'"):
        levers.variant(design, "nolever", table_of(), CAPS)


def test_cross_line_keys_without_their_lines_raise(design):
    with pytest.raises(levers.LeverError, match="cross_lines = true"):
        levers.unit_candidate(design, {"class_ab": {"cross_l": 0.5e-6}})


@pytest.mark.parametrize("text, message", [
    ("[lever.baseline]\n[lever.a]\nclass_ab = { load_dm = 1.2 }\n", "no key 'load_dm'"),
    ("[lever.baseline]\n[lever.a]\nmargin = 1.2\n", "unknown key 'margin'"),
    ("[lever.baseline]\n[lever.a]\nclass_ab = { load_cm = -1.0 }\n", "positive number"),
    ("[lever.baseline]\n[lever.a]\nclass_ab = { load_cm = true }\n", "positive number"),
    ("[lever.baseline]\n[lever.a]\nclass_ab = { cross_lines = 1 }\n", "true or false"),
    ("[lever.baseline]\n[lever.a]\nv_node = 0.95\n", "v_node must lie"),
    ("[lever.baseline]\n[lever.a]\nv_node = 0.39\n", "v_node must lie"),
    ("[lever.a]\nv_node = 0.54\n", "no \\[lever.baseline\\]"),
    ("[lever.baseline]\nv_node = 0.54\n", "must change nothing"),
    ("[levers.baseline]\n", "must hold"),
    ("[lever.baseline\n", "cannot read"),
])
def test_garbled_lever_tables_raise(tmp_path, text, message):
    path = tmp_path / "levers.toml"
    path.write_text(text)
    with pytest.raises(levers.LeverError, match=message):
        levers.read_levers(path)


def test_node_level_at_both_ends_of_its_range_is_read(tmp_path):
    path = tmp_path / "levers.toml"
    path.write_text("[lever.baseline]\n[lever.low]\nv_node = 0.4\n[lever.high]\nv_node = 0.8\n")
    assert levers.read_levers(path)["low"]["v_node"] == 0.4


def test_project_lever_table_reads():
    table = levers.read_levers()
    assert "baseline" in table and any(lever.get("failing") for lever in table.values())


# figures

def test_normalised_compression_by_hand():
    # 31.3 mV at 13.9 dB: 31.3 x 10^(1.5 x 1.9 / 20) = 43.46 mV at 12 dB
    assert levers.normalised(31.3, 13.9) == pytest.approx(43.46, abs=0.01)
    assert levers.normalised(40.0, 12.0) == 40.0
    assert levers.normalised(40.0, 10.0) == pytest.approx(40.0 * 10 ** -0.15, rel=1e-12)


def test_share_in_both_orders():
    assert levers.share(40.0, 20.0) == pytest.approx(4.0)
    assert levers.share(20.0, 40.0) == pytest.approx(0.25)


@pytest.mark.parametrize("values", [(0.0, 20.0), (20.0, 0.0), (None, 20.0), (20.0, math.nan), (True, 20.0)])
def test_share_of_garbled_compression_raises(values):
    with pytest.raises(levers.LeverError):
        levers.share(*values)


@pytest.mark.parametrize("values", [(None, 13.0), (30.0, None), (math.inf, 13.0), (30.0, math.nan), (-3.0, 13.0),
                                    (0.0, 13.0)])
def test_normalising_garbled_figures_raises(values):
    with pytest.raises(levers.LeverError):
        levers.normalised(*values)


def test_worst_corner_in_both_orders():
    assert levers.worst_corner({"tt": {"p1db_12": 40.0}, "ss_hot": {"p1db_12": 30.0}}) == "ss_hot"
    assert levers.worst_corner({"tt": {"p1db_12": 30.0}, "ss_hot": {"p1db_12": 40.0}}) == "tt"
    rows = {"tt": {"idd_ma": 16.0}, "ss_hot": {"idd_ma": 20.0}}
    assert levers.worst_corner(rows, "idd_ma", "max") == "ss_hot"
    rows = {"tt": {"idd_ma": 20.0}, "ss_hot": {"idd_ma": 16.0}}
    assert levers.worst_corner(rows, "idd_ma", "max") == "tt"


def test_table_names_the_worst_corners_in_both_orders():
    rows = {"tt": {"p1db_12": 40.0, "b7": {"idd_ma": 16.0}}, "ss_hot": {"p1db_12": 30.0, "b7": {"idd_ma": 20.0}}}
    assert levers.worst_of(rows) == {"p1db_12": "ss_hot", "idd_ma": "ss_hot"}
    rows = {"tt": {"p1db_12": 30.0, "b7": {"idd_ma": 20.0}}, "ss_hot": {"p1db_12": 40.0, "b7": {"idd_ma": 16.0}}}
    assert levers.worst_of(rows) == {"p1db_12": "tt", "idd_ma": "tt"}
    assert levers.worst_of({"tt": {"p1db_12": 30.0, "b7": {"error": "crash"}}}) is None


@pytest.mark.parametrize("rows", [{}, {"tt": {"p1db_12": 30.0}, "ss_hot": {}}, {"tt": {"p1db_12": "30"}},
                                  {"tt": None}])
def test_worst_corner_of_missing_figures_raises(rows):
    with pytest.raises(levers.LeverError):
        levers.worst_corner(rows)


def test_worst_corner_refuses_a_wrong_sense():
    with pytest.raises(levers.LeverError, match="sense"):
        levers.worst_corner({"tt": {"p1db_12": 1.0}}, sense="least")


def tran(p1db, gain, idd=20.0):
    return {"p1db_mv": p1db, "p1db_bound": 0.0, "gain_db": gain, "idd_ma": idd, "iref_ua": 250.0, "fbp_mhz": 875.0}


def test_rows_and_shares_from_tran_figures():
    results = {
        "baseline": {"tran": {"ss_hot": {"1": tran(53.0, 14.2), "7": tran(31.3, 13.9)}}, "cm_ratio": {"ss_hot": 2.5}},
        "lever": {"tran": {"ss_hot": {"1": tran(55.0, 14.2), "7": tran(40.0, 12.0)}}},
    }
    for entry in results.values():
        entry["rows"] = levers.summarize(entry)
    assert results["baseline"]["rows"]["ss_hot"]["cm_ratio"] == 2.5
    factors = levers.shares(results)
    assert factors["baseline"] == pytest.approx(1.0)
    assert factors["lever"] == pytest.approx((40.0 / 43.46) ** 2, rel=1e-3)
    text = levers.table(results)
    assert "lever" in text and "0.85" in text


def test_failed_tran_run_is_kept_as_an_error():
    rows = levers.summarize({"tran": {"tt": {"1": tran(53.0, 14.0), "7": {"error": "ngspice exited with 1"}}}})
    assert rows["tt"]["b7"] == {"error": "ngspice exited with 1"}
    assert "p1db_12" not in rows["tt"]
    with pytest.raises(levers.LeverError, match="no p1db_mv"):
        levers.band_row({"gain_db": 13.0})


def test_shares_without_a_baseline_raise():
    with pytest.raises(levers.LeverError, match="no baseline"):
        levers.shares({"lever": {"rows": {"ss_hot": {"p1db_12": 40.0}}}})


def test_failing_case_must_not_decay():
    assert levers.failing_holds({"ss_hot": {"cm_decay": 1.9}, "ff_cold": {"cm_decay": 0.003}})
    assert levers.failing_holds({"ss_hot": {"cm_decay": 0.003}, "ff_cold": {"cm_decay": 1.9}})
    assert levers.failing_holds({"ss_hot": {"cm_decay": 0.5}})
    assert not levers.failing_holds({"ss_hot": {"cm_decay": 0.49}, "ff_cold": {"cm_decay": 0.01}})
    for kick in ({}, {"ss_hot": {"error": "crash"}}, {"ss_hot": {"cm_decay": math.nan}}, None):
        with pytest.raises(levers.LeverError):
            levers.failing_holds(kick)


# product netlists

def test_product_netlists_render_unchanged(design):
    record = json.loads((ROOT / "tests" / "cases" / "levers" / "product_views.json").read_text())
    now = levers.product_views(design)
    assert set(now) == set(record["views"])
    for name, text in record["views"].items():
        assert now[name] == text, f"{name} of the product changed"


# one short simulation: the cross gates' coupling ratio against the sizing's hand calculation and its trim

def test_cross_gate_coupling_against_ngspice(design, tmp_path):
    lever = {"class_ab": {"cross_lines": True}}
    cand, _ = levers.unit_candidate(design, lever)
    print("running the gate probe of the cross-line unit at tt")
    first = spice.run(levers.gate_probe_deck(cand), tmp_path / "first", levers.GATE_FIGURES)
    cross = cand["bias"]["cross"]
    print(f"ratios from ngspice {first}; sizing {cross['ratio_n']:.4f}, {cross['ratio_p']:.4f}")
    assert first["main_n"] == pytest.approx(cross["main_ratio_n"], abs=0.02)
    assert first["main_p"] == pytest.approx(cross["main_ratio_p"], abs=0.02)
    assert first["cross_n"] == pytest.approx(cross["ratio_n"], abs=0.02)
    assert first["cross_p"] == pytest.approx(cross["ratio_p"], abs=0.02)

    print("running it again with the coupling capacitors trimmed")
    cand, _ = levers.unit_candidate(design, levers.trimmed(lever, levers.coupling_trims(first)))
    second = spice.run(levers.gate_probe_deck(cand), tmp_path / "second", levers.GATE_FIGURES)
    print(f"ratios after the trim {second}")
    assert second["cross_n"] == pytest.approx(second["main_n"], abs=0.002)
    assert second["cross_p"] == pytest.approx(second["main_p"], abs=0.002)


def test_coupling_trims_by_hand():
    # k / (1 - k) is C_c over the gate load, so the trim is the ratio of the two
    trims = levers.coupling_trims({"main_n": 0.9, "cross_n": 0.8, "main_p": 0.8, "cross_p": 0.9})
    assert trims["n"] == pytest.approx(9 / 4)
    assert trims["p"] == pytest.approx(4 / 9)
    # half the matched capacitor: C_c over the load halves, 0.9 goes to 9/11
    half = levers.coupling_trims({"main_n": 0.9, "cross_n": 0.9, "main_p": 0.8, "cross_p": 0.8}, 0.5)
    assert half == {"n": pytest.approx(0.5), "p": pytest.approx(0.5)}
    with pytest.raises(levers.LeverError, match="factor"):
        levers.coupling_trims({"main_n": 0.9, "cross_n": 0.9, "main_p": 0.8, "cross_p": 0.8}, 0.0)
    lever = levers.trimmed({"class_ab": {"cross_lines": True, "cross_trim_n": 2.0}}, trims)
    assert lever["class_ab"]["cross_trim_n"] == pytest.approx(4.5)
    assert lever["class_ab"]["cross_trim_p"] == pytest.approx(4 / 9)


@pytest.mark.parametrize("ratios", [{"main_n": 0.9, "cross_n": 0.8, "main_p": 0.9}, {"main_n": 1.2, "cross_n": 0.8,
                                    "main_p": 0.9, "cross_p": 0.9}, {"main_n": 0.9, "cross_n": 0.0, "main_p": 0.9,
                                                                     "cross_p": 0.9}])
def test_garbled_coupling_ratios_raise(ratios):
    with pytest.raises(levers.LeverError):
        levers.coupling_trims(ratios)


def test_gate_probe_refuses_a_unit_without_cross_lines(design):
    cand, _ = levers.unit_candidate(design, {})
    with pytest.raises(levers.LeverError, match="cross_lines"):
        levers.gate_probe_deck(cand)


# load inverters on a capacitive sense of the pair

SENSE = {"class_ab": {"cm_sense": True, "cm_sense_cap": 0.2e-12, "load_cm": 1.15}}


def test_sense_overrides_land_in_the_sizes(design):
    cand, inputs = levers.unit_candidate(design, SENSE)
    assert inputs["class_ab"]["cm_sense_cap"] == 0.2e-12
    sense = cand["bias"]["sense"]
    assert sense["cm_expected"] == pytest.approx(1.15, rel=1e-3)
    sides = cand["sizes"]["cm_sense"]
    total = passives.mim_capacitance(sides["n"]["w"]) + passives.mim_capacitance(sides["p"]["w"])
    assert total == pytest.approx(0.2e-12, abs=2e-15)

    # a given size and cross share are taken as they stand
    fixed, _ = levers.unit_candidate(design, {"class_ab": {**SENSE["class_ab"], "cm_size": 3.0, "cm_cross": 0.2}})
    main = fixed["sizes"]["gm"]["n"]["w"]
    assert fixed["sizes"]["load"]["inverter_n"]["w"] == pytest.approx(3.0 * main, rel=0.02)
    assert fixed["bias"]["sense"]["cross_share"] == 0.2
    assert fixed["sizes"]["load"]["cross_n"]["w"] > cand["sizes"]["load"]["cross_n"]["w"]

    # a larger sense capacitor divides less, so smaller inverters reach the same margin
    larger, _ = levers.unit_candidate(design, {"class_ab": {**SENSE["class_ab"], "cm_sense_cap": 0.3e-12}})
    assert larger["bias"]["sense"]["size"] < sense["size"]


def test_sense_unit_holds_the_sense_and_no_diode_part(design):
    base, _ = levers.unit_candidate(design, {})
    cand, _ = levers.unit_candidate(design, SENSE)
    text = unit_cell.unit_netlist(cand)
    for node in ("a", "b"):
        for kind in ("n", "p"):
            sense = f"x{node}_s{kind}"
            assert f"XC{sense}p {sense} {node}p cap_cmim" in text
            assert f"XC{sense}n {sense} {node}n cap_cmim" in text
    assert "XRxa_sp xa_sp lpa vss rppd" in text and "XRxb_sp xb_sp lpb vss rppd" in text
    assert "XRxa_sn xa_sn ln vss rppd" in text
    assert "Xla xa_qnp xa_qnn xa_qpp xa_qpn xa_sn xa_sp ap an vdd vss load_ab" in text
    assert "XMd" not in text and "xa_lp" not in text
    assert "XMi1 outp sn vss vss sg13_lv_nmos" in text

    # the cross pair is left with the net compensation, a small part of the baseline's cross devices
    assert cand["sizes"]["load"]["cross_n"]["w"] < 0.2 * base["sizes"]["load"]["cross_n"]["w"]


def test_sense_variant_keeps_the_product_and_takes_the_iq_ports(design):
    table = table_of(sense={"class_ab": SENSE["class_ab"]})
    variant, cand = levers.variant(design, "sense", table, {"baseline": CAPS["baseline"], "sense": CAPS["baseline"]})
    text = core.cells(variant)
    assert unit_cell.unit_netlist(cand) in text
    assert ".subckt bpamp inp inn outp outn en1 en2 en4 pd ibu iqn iqp ibc" in text
    assert "xa_sn" not in core.cells(design) and "load_sense" not in core.cells(design)
    record = json.loads((ROOT / "tests" / "cases" / "levers" / "product_views.json").read_text())
    assert levers.product_views(design) == record["views"]


@pytest.mark.parametrize("overrides, message", [
    ({"cm_sense_cap": 0.2e-12}, "cm_sense = true"),
    ({"cm_size": 2.0}, "cm_sense = true"),
    ({"cm_sense": True, "split": 0.74}, "cannot be combined"),
    ({"cm_sense": True, "cross_lines": True}, "cannot be combined"),
    ({"cm_sense": True, "cm_sense_cap": 3e-12}, "between 0 and 2 pF"),
    ({"cm_sense": True, "cm_sense_cap": 0.02e-12, "load_cm": 8.0}, "cannot reach"),
])
def test_wrong_sense_keys_raise(design, overrides, message):
    with pytest.raises(levers.LeverError, match=message):
        levers.unit_candidate(design, {"class_ab": overrides})


GATE = {"cgg": 100e-15, "cgd": 20e-15, "fixed": 10e-15}


def test_sense_ratio_and_size_by_hand():
    # 200 fF of sense and two sizes of gate: (200 + 40) / (200 + 200 + 10)
    assert unit_cell.sense_ratio(200e-15, 2.0, GATE) == pytest.approx(240 / 410)
    assert unit_cell.sense_size(2.0 * 240 / 410, 200e-15, GATE) == pytest.approx(2.0, rel=1e-9)

    # the product rises towards (C_s + x C_gd) / C_gg times x; just past the limit's reach it raises
    reach = 20.0 * unit_cell.sense_ratio(200e-15, 20.0, GATE)
    assert unit_cell.sense_size(reach * 0.999, 200e-15, GATE) < 20.0
    with pytest.raises(unit_cell.UnitError, match="cannot reach"):
        unit_cell.sense_size(reach * 1.001, 200e-15, GATE)


@pytest.mark.parametrize("need, sense_cap, gate", [
    (0.0, 200e-15, GATE), (math.nan, 200e-15, GATE), (None, 200e-15, GATE), (1.0, 0.0, GATE),
    (1.0, math.nan, GATE), (1.0, 200e-15, {"cgg": 100e-15, "cgd": 20e-15}),
    (1.0, 200e-15, {**GATE, "cgg": -1e-15}), (True, 200e-15, GATE),
])
def test_garbled_sense_inputs_raise(need, sense_cap, gate):
    with pytest.raises(unit_cell.UnitError):
        unit_cell.sense_size(need, sense_cap, gate)


def test_sense_common_mode_against_the_margin_unit(design, tmp_path):
    # the sensed unit is sized for the same common-mode conductance as margin_115's load cells
    decks = []
    for name, lever in (("margin", {"class_ab": {"load_cm": 1.15}}), ("sense", SENSE)):
        cand, _ = levers.unit_candidate(design, lever)
        decks.append((name, study.study_deck("capacitance", cand, kit.corner("tt")), study.FIGURES["capacitance"]))
    print("running the capacitance bench of the margin_115 and sensed units at tt")
    figures = spice.run_many(decks, tmp_path, 2)
    for name, values in figures.items():
        print(f"{name}: gcm_a {values['gcm_a_ms']} mS, G_1cm {values['g1cm_ms']} mS, loop {values['cm_ratio']}")
    # the sense's long rppd hides part of its own capacitance at 20 MHz, so the sensed unit lands about 6 % high
    assert figures["sense"]["gcm_a_ms"] == pytest.approx(figures["margin"]["gcm_a_ms"], rel=0.10)
    assert figures["sense"]["cm_ratio"] == pytest.approx(figures["margin"]["cm_ratio"], rel=0.15)


def test_sense_corner_stays_below_the_main_gates(design):
    cand, _ = levers.unit_candidate(design, SENSE)
    slower, _ = levers.unit_candidate(design, {"class_ab": {**SENSE["class_ab"], "cm_sense_tau": 2.0}})
    main = passives.rppd_resistance(cand["sizes"]["coupling"]["r"])
    for kind in ("n", "p"):
        # a sense node of a few hundred fF needs well over the main gates' 120 kohm for their corner
        resistance = passives.rppd_resistance(cand["sizes"]["cm_sense"][kind]["r"])
        assert resistance > 1.5 * main
        assert passives.rppd_resistance(slower["sizes"]["cm_sense"][kind]["r"]) > 1.6 * resistance
    assert slower["bias"]["sense"]["time_constant"] == pytest.approx(2 * cand["bias"]["sense"]["time_constant"])
