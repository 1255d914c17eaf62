# Benches of the chosen unit
import copy
import json
import math
import re

import pytest

from outputtanksizer import benches, cli, core, gmid, kit, netlist, spice, study, unit_cell

NEW = ("gm_ab", "gm_ab_offset", "unit_tank")


@pytest.fixture(scope="module")
def cand():
    return core.built_unit()


def within(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


def gm_deck(cand, control=None):
    """The gm_ab bench at tt, with its control block replaced when one is given."""
    deck = benches.simulations("gm_ab", [kit.corner("tt")], cand)[0][1]
    if control is None:
        return deck
    return deck.split(".control", 1)[0] + ".control\n" + control + "\n.endc\n.end\n"


# rendered decks

def test_only_the_chosen_unit_benches_are_written(cand, tmp_path):
    assert tuple(benches.BENCHES) == NEW
    paths = benches.write(cand, tmp_path)
    assert sorted(path.name for path in paths) == sorted(f"{name}.sp" for name in NEW)


def test_decks_hold_their_figures_and_no_models_or_cells(cand):
    for name in NEW:
        deck = benches.deck(name, cand)
        print(f"{name}: {len(deck.splitlines())} lines")
        assert deck.startswith("* ")
        assert "Vdd vdd 0 {vdd}" in deck
        assert ".lib" not in deck and ".subckt" not in deck
        for figure in benches.BENCHES[name].figures:
            assert f'echo "{figure} = ' in deck, (name, figure)


def test_gm_deck_holds_the_hand_value_and_its_derivation(cand):
    hand = benches.hand_gm(cand)
    deck = benches.deck("gm_ab", cand)
    assert f"gdiff / {hand['gm']:.6e} - 1" in deck
    assert f"G_m = gm_n + gm_p = {hand['gm'] * 1e3:.4f} mS" in deck
    assert f"NMOS {hand['w_n'] * 1e6:.3f} um" in deck and f"PMOS {hand['w_p'] * 1e6:.3f} um" in deck
    # the widths are the drawn ones, not the sizing target
    assert hand["w_n"] == cand["sizes"]["gm"]["n"]["w"] and hand["w_p"] == cand["sizes"]["gm"]["p"]["w"]


def test_tank_deck_leaves_room_for_the_unit(cand):
    unit_a, unit_b = cand["tank"]["unit_cap"]
    deck = benches.deck("unit_tank", cand)
    values = dict(re.findall(r"^(C[AB]\w+) \w+ 0 (\S+)$", deck, re.M))
    assert set(values) == {"CAap", "CAan", "CBbp", "CBbn"}
    c_a = cand["c_a"]
    assert float(values["CAap"]) == pytest.approx(c_a - unit_a, rel=1e-6)
    assert float(values["CBbn"]) == pytest.approx(c_a * cand["ratio"] - unit_b, rel=1e-6)
    assert "Xdut ap an bp bn vbn vbpa vbpb en pd vdd vss unit_ab" in deck
    assert f"Iref vddb vbn {cand['bias']['iref']}" in deck


def test_load_cell_is_written_with_the_unit(cand, tmp_path):
    study.write_views(cand, tmp_path / "netlist", tmp_path / "benches")
    text = (tmp_path / "netlist" / "load_ab.spice").read_text()
    assert re.search(r"^\.subckt load_ab gnp gnn gpp gpn outp outn vdd vss$", text, re.M)
    assert ".subckt load_ab" in (tmp_path / "netlist" / "unit_ab.spice").read_text()
    assert sorted(path.name for path in (tmp_path / "netlist").iterdir()) == ["gm_ab.spice", "load_ab.spice",
                                                                               "unit_ab.spice"]


# inputs

def test_tank_refuses_a_unit_just_past_c_b(cand):
    c_b = cand["c_a"] * cand["ratio"]
    just_short = copy.deepcopy(cand)
    just_short["tank"]["unit_cap"] = (0.3e-12, c_b * (1 - 1e-6))
    assert benches.tank_values(just_short)["unit_b"] < c_b
    just_past = copy.deepcopy(cand)
    just_past["tank"]["unit_cap"] = (0.3e-12, c_b)
    with pytest.raises(benches.BenchError, match="no less than"):
        benches.tank_values(just_past)


def test_benches_refuse_a_unit_that_is_not_class_ab(cand):
    with pytest.raises(benches.BenchError, match="class-AB"):
        benches.deck("gm_ab", dict(cand, kind="nokit"))


@pytest.mark.parametrize("record, message", [
    (None, "no chosen unit"),
    ('{"chosen": "ab_050_share", "unit_cap_f": ', "does not name"),
    ('{"chosen": "ab_050_share", "unit_cap_f": {"a": 3e-13}}', "does not name"),
    ('{"chosen": "ab_050_share", "unit_cap_f": {"a": "3e-13", "b": 3e-13}}', "number of farads"),
    ('{"chosen": "ab_050_share", "unit_cap_f": {"a": -3e-13, "b": 3e-13}}', "number of farads"),
    ('{"chosen": ["ab_050_share"], "unit_cap_f": {"a": 3e-13, "b": 3e-13}}', "names no candidate"),
    ('{"chosen": "ab_999", "unit_cap_f": {"a": 3e-13, "b": 3e-13}}', "unknown candidate"),
])
def test_a_garbled_or_missing_choice_fails(tmp_path, record, message):
    path = tmp_path / "study.json"
    if record is not None:
        path.write_text(record)
    with pytest.raises(study.StudyError, match=message):
        study.chosen(path)


def test_bench_command_fails_on_a_garbled_design(tmp_path, monkeypatch, capsys):
    path = tmp_path / "bpamp.json"
    path.write_text(json.dumps({"unit": {"candidate": "ab_050_share"}}))
    original = core.built_unit
    monkeypatch.setattr(core, "built_unit", lambda: original(path))
    assert cli.main(["bench", "gm_ab", "--corner", "tt"]) == 1
    assert "section" in capsys.readouterr().err
    assert cli.main(["netlist"]) == 1


def test_hand_calculation_outside_the_tables_fails(cand):
    with pytest.raises(gmid.TableError):
        benches.hand_gm(cand, temp=50.0)


# against ngspice

def test_hand_calculation_against_the_operating_point(cand, tmp_path):
    lines = ["op"]
    for key, device in (("gm_n", "xmn1.nsg13_lv_nmos"), ("gm_p", "xmp1.nsg13_lv_pmos")):
        lines += [f"let {key} = @n.xdut.{device}[gm]", f'echo "{key} = $&{key}"']
    point = spice.run(gm_deck(cand, "\n".join(lines)), tmp_path, ("gm_n", "gm_p"))
    simulated = point["gm_n"] + point["gm_p"]
    hand = benches.hand_gm(cand)
    print(f"hand {hand['gm'] * 1e3:.4f} mS, operating point {simulated * 1e3:.4f} mS")
    assert within(hand["gm"], simulated, 0.02)

    # a factor of 2 in either width must fail a 10 % comparison
    for device, factor in (("n", 0.5), ("n", 2.0), ("p", 0.5), ("p", 2.0)):
        wrong = copy.deepcopy(cand)
        wrong["sizes"]["gm"][device]["w"] *= factor
        value = benches.hand_gm(wrong)["gm"]
        print(f"{device} width x {factor}: hand {value * 1e3:.4f} mS")
        assert not within(value, simulated, 0.10)


def test_gm_bench_figures_against_the_operating_point(cand, tmp_path):
    lines = ["op"]
    for key, device in (("gds_n", "xmn1.nsg13_lv_nmos"), ("gds_p", "xmp1.nsg13_lv_pmos")):
        lines += [f"let {key} = @n.xdut.{device}[gds]", f'echo "{key} = $&{key}"']
    bench = benches.deck("gm_ab", cand).split(".control", 1)[1].split(".endc", 1)[0]
    figures = spice.run(gm_deck(cand, "\n".join(lines) + bench.replace("op\n", "", 1)), tmp_path,
                        ("gds_n", "gds_p") + benches.BENCHES["gm_ab"].figures)
    print(f"G_m {figures['gm_ms']:.4f} mS, g_out {figures['gout_ms']:.4f} mS, A0 {figures['a0']:.2f}")
    assert figures["gm_err_pct"] == pytest.approx((figures["gm_ms"] / (benches.hand_gm(cand)["gm"] * 1e3) - 1) * 100,
                                                  abs=0.01)
    assert figures["gout_ms"] == pytest.approx((figures["gds_n"] + figures["gds_p"]) * 1e3, rel=0.02)
    assert figures["a0"] == pytest.approx(figures["gm_ms"] / figures["gout_ms"], rel=1e-3)
    # two PMOS of the p ratio's current, one a side
    assert figures["idd_ma"] == pytest.approx(2 * cand["bias"]["iref"] * 1e3, rel=0.05)


@pytest.mark.parametrize("planted_mv", [2.0, -3.0])
def test_offset_bench_reads_a_planted_offset(cand, tmp_path, planted_mv):
    """A DC step on both gates of the p side reads back as an offset of the same sign, in mV."""
    deck = benches.simulations("gm_ab_offset", [kit.corner("tt")], cand)[0][1]
    for gate in ("Vgnp gnp 0 dc ", "Vgpp gpp 0 dc "):
        line = re.search(rf"^{gate}(\S+) ac 0.5$", deck, re.M)
        rest = line.group(1).strip("{}")
        deck = deck.replace(line.group(0), f"{gate}{{{rest}{planted_mv:+g}e-3}} ac 0.5")
    figures = spice.run(deck, tmp_path, benches.BENCHES["gm_ab_offset"].figures)
    print(f"planted {planted_mv} mV, read {figures['vos_mv']:.4f} mV")
    assert figures["vos_mv"] == pytest.approx(planted_mv, rel=0.05)


def load_deck(cand):
    """load_ab at its design bias with each gate moving with the output it loads, as the coupling makes it."""
    b, v_node = cand["bias"], cand["tank"]["v_node"]
    bench = ["* load_ab conductances", "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vop outp 0 dc {v_node} ac 0.5", f"Von outn 0 dc {v_node} ac -0.5"]
    for gate, line in (("gnp", b["vbn"]), ("gnn", b["vbn"]), ("gpp", b["vbp"]), ("gpn", b["vbp"])):
        output = "outp" if gate.endswith("p") else "outn"
        bench.append(f"B{gate} {gate} 0 V = {line} + v({output}) - {v_node}")
    bench.append("Xdut gnp gnn gpp gpn outp outn vdd vss load_ab")

    # op figures of the devices on outp, then the differential and common-mode conductance a side
    bench += [".control", "op"]
    diode, cross = (("xmd1", "nmos"), ("xmd2", "pmos")), (("xmc3", "nmos"), ("xmc4", "pmos"))
    for key, value, devices in (("gm_diode", "gm", diode), ("gm_cross", "gm", cross), ("g_out", "gds", diode + cross)):
        terms = " + ".join(f"@n.xdut.{device}.nsg13_lv_{kind}[{value}]" for device, kind in devices)
        bench += [f"let {key} = {terms}", f'echo "{key} = $&{key}"']
    bench += ["ac lin 1 1e6 1e6", "let g_dm = real(i(von) - i(vop))", 'echo "g_dm = $&g_dm"',
              "alter @von[acmag] = 0.5", "ac lin 1 1e6 1e6", "let g_cm = real(-i(vop) - i(von))",
              'echo "g_cm = $&g_cm"', ".endc", ".end"]
    return netlist.simulation_deck("load_ab at tt", kit.corner("tt"), unit_cell.load_netlist(cand),
                                   "\n".join(bench) + "\n")


def test_load_cell_conductances_against_its_operating_point(cand, tmp_path):
    figures = spice.run(load_deck(cand), tmp_path, ("gm_diode", "gm_cross", "g_out", "g_dm", "g_cm"))
    print(f"g_dm {figures['g_dm'] * 1e3:.4f} mS, g_cm {figures['g_cm'] * 1e3:.4f} mS, "
          f"diode {figures['gm_diode'] * 1e3:.4f} mS, cross {figures['gm_cross'] * 1e3:.4f} mS")
    assert figures["g_dm"] == pytest.approx(figures["gm_diode"] - figures["gm_cross"] + figures["g_out"], rel=0.01)
    assert figures["g_cm"] == pytest.approx(figures["gm_diode"] + figures["gm_cross"] + figures["g_out"], rel=0.01)


def test_unit_tank_resonance_against_the_gyrator_equation(cand, tmp_path):
    # f = sqrt(G1 G2 / (C_A C_B)) / 2 pi with G the unit's measured transadmittance and C the bench's
    # capacitors plus the unit's capacitance measured in the same kind of run
    tt = kit.corner("tt")
    jobs = [("unit", study.study_deck("capacitance", cand, tt), ("ca_on", "cb_on", "y1_on_ms", "y2_on_ms")),
            benches.simulations("unit_tank", [tt], cand)[0]]
    results = spice.run_many(jobs, tmp_path)
    unit, tank = results["unit"], results["tt"]
    unit_a, unit_b = cand["tank"]["unit_cap"]
    c_a = cand["c_a"] - unit_a + unit["ca_on"] * 1e-15
    c_b = cand["c_a"] * cand["ratio"] - unit_b + unit["cb_on"] * 1e-15
    predicted = math.sqrt(unit["y1_on_ms"] * unit["y2_on_ms"] * 1e-6 / (c_a * c_b)) / (2 * math.pi) / 1e6
    print(f"f0 {tank['f0_mhz']:.2f} MHz, equation {predicted:.2f} MHz, k1 {tank['k1']:.3f}, k2 {tank['k2']:.3f}")
    assert within(tank["f0_mhz"], predicted, 0.05)
    assert 40 < tank["f0_mhz"] < 400
