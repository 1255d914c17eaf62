import math

import pytest

from outputtanksizer import benches, kit, netlist, spice, units


def synthetic_points():
    """Reference points with round numbers, per 10 um unit."""
    return {
        "pair": {"ids": 100e-6, "gm": 1.0e-3, "gmb": 0.1e-3, "gds": 0.1e-3, "cgg": 5e-15, "vgate": 0.8},
        "tail": {"ids": 200e-6, "gm": 2.0e-3, "gmb": 0.2e-3, "gds": 0.05e-3, "cgg": 40e-15, "vgate": 0.5},
        "triode": {"ids": 1e-6, "gm": 1e-5, "gmb": 1e-6, "gds": 1.0e-3, "cgg": 10e-15, "vgate": 0.8},
    }


def test_hand_calculation_arithmetic():
    inputs = units.read_inputs()
    inputs["target"].update(f_bp1=125e6, c_node=5.4e-12, degeneration=3.0)
    design = units.size(inputs, synthetic_points())
    prediction, sizes = design["prediction"], design["sizes"]["gm_unit"]
    target = 2 * math.pi * 125e6 * 5.4e-12
    assert prediction["gm_target_s"] == pytest.approx(target)
    # 3 x 4.24 mS at 1 mS a unit is 12.7 units, rounded to an even 12
    assert sizes["pair"]["units"] == 12
    assert prediction["gm1_s"] == pytest.approx(12e-3)
    assert prediction["drain_current_a"] == pytest.approx(1.2e-3)
    # 1.2 mA at 200 uA a unit is 6 tail units; gds5 = 0.25 mS/mA x 1.2 mA
    assert sizes["tail"]["units"] == 6
    assert prediction["gds5_s"] == pytest.approx(0.3e-3)
    # g_deg = 12 mS x 1.2 / 2 = 7.2 mS, less gds5 is 6.9 mS, rounded to 6 triode units
    assert sizes["degeneration"]["units"] == 6
    g_source = 6e-3 + 0.3e-3
    assert prediction["gm_s"] == pytest.approx(12e-3 * g_source / (12e-3 * 1.2 + g_source))
    assert design["bias"]["i_reference"] == pytest.approx(0.2e-3)


def test_degeneration_of_one_fails():
    inputs = units.read_inputs()
    inputs["target"]["degeneration"] = 1.0
    with pytest.raises(units.HandCalcError, match="above 1"):
        units.size(inputs, synthetic_points())


def test_tail_that_degenerates_too_much_fails():
    inputs = units.read_inputs()
    points = synthetic_points()
    points["tail"]["gds"] = 5e-3
    with pytest.raises(units.HandCalcError, match="tail alone"):
        units.size(inputs, points)


def test_even_units_rounds_in_both_directions():
    assert units.even_units(11.1e-6, 1e-6) == 12
    assert units.even_units(12.9e-6, 1e-6) == 12
    assert units.even_units(0.2e-6, 1e-6) == 2


def test_bias_resistor_length_against_the_kit_model(tmp_path, design):
    """The rppd length of the hand calculation, simulated: 120 kohm at res_typ within 2 %."""
    resistor = design["sizes"]["ai_unit"]["bias_resistor"]
    deck = "* rppd check\n" + kit.header(kit.corner("tt")) + (
        f"V1 a 0 1\nXR1 a 0 0 rppd w={netlist.um(resistor['w'])} l={netlist.um(resistor['l'])} b={resistor['b']}\n"
        ".control\nop\nlet r = -1 / i(v1)\necho \"r = $&r\"\n.endc\n.end\n")
    resistance = spice.run(deck, tmp_path, ["r"])["r"]
    assert resistance == pytest.approx(units.read_inputs()["coupling"]["r_bias"], rel=0.02)


def gm_deck(design, extra=""):
    """The gm_unit bench at tt, with its control block replaced when extra is given."""
    deck = benches.simulations("gm_unit", [kit.corner("tt")], design)[0][1]
    body, control = deck.split(".control", 1)
    return body + ".control" + (extra or control)


def test_simulated_gm_matches_the_hand_calculation(tmp_path, design):
    figures = spice.run(gm_deck(design), tmp_path, ["gm_ms", "gm_err_pct", "itail_ma"])
    hand = design["prediction"]["gm_s"] * 1e3
    assert figures["gm_ms"] > 0
    assert figures["gm_ms"] == pytest.approx(hand, rel=0.10)
    assert figures["gm_err_pct"] == pytest.approx((figures["gm_ms"] / hand - 1) * 100, abs=0.01)
    assert figures["itail_ma"] == pytest.approx(design["prediction"]["drain_current_a"] * 1e3, rel=0.15)


def test_bench_figures_against_the_cell_operating_point(tmp_path, design):
    """Second method: the degenerated-pair formulas with the simulated cell's own operating point."""
    names = {"gm1": "xm1", "gmb1": "xm1", "gds1": "xm1", "g3": "xm3", "gds5": "xm5"}
    params = {"gm1": "gm", "gmb1": "gmb", "gds1": "gds", "g3": "gds", "gds5": "gds"}
    lines = ["\nop"]
    for key, device in names.items():
        lines += [f"let {key} = @n.xdut.{device}.nsg13_lv_nmos[{params[key]}]", f'echo "{key} = $&{key}"']
    bench = benches.deck("gm_unit", design).split(".control", 1)[1]
    figures = spice.run(gm_deck(design, extra="\n".join(lines) + bench.replace("op\n", "", 1)), tmp_path,
                        ["gm1", "g3", "gm_ms", "gout_ms", "a0"])
    g_source = figures["g3"] + figures["gds5"]
    gm_formula = figures["gm1"] * g_source / (figures["gm1"] + figures["gmb1"] + figures["gds1"] + g_source)
    assert figures["gm_ms"] == pytest.approx(gm_formula * 1e3, rel=0.03)
    # drain resistance raised by the source degeneration; the midpoint of the triode pair is at rest
    r_ds, r_source = 1 / figures["gds1"], 1 / g_source
    r_out = r_ds + r_source + (figures["gm1"] + figures["gmb1"]) * r_ds * r_source
    assert figures["gout_ms"] == pytest.approx(1e3 / r_out, rel=0.10)
    assert figures["a0"] == pytest.approx(figures["gm_ms"] / figures["gout_ms"], rel=1e-3)


@pytest.mark.parametrize("planted_mv", [2.0, -3.0])
def test_offset_bench_reads_a_planted_input_offset(tmp_path, design, planted_mv):
    """A known DC step on one input must read back as the opposite input offset, in mV."""
    bench = benches.deck("gm_offset", design)
    assert "Vip inp cm dc 0 ac 0.5" in bench
    bench = bench.replace("Vip inp cm dc 0 ac 0.5", f"Vip inp cm dc {planted_mv}m ac 0.5")
    deck = netlist.simulation_deck("offset", kit.corner("tt"), netlist.cell_netlist("gm_unit", design), bench)
    figures = spice.run(deck, tmp_path, ["vos_mv", "ioff_ua"])
    assert figures["vos_mv"] == pytest.approx(-planted_mv, rel=0.05)


def test_tank_resonance_against_the_hand_calculation(tmp_path, design):
    """f0 = k G_m / (2 pi C) of the gyrator, within 25 %: catches a factor of 2 in G_m, C or the divider."""
    deck = benches.simulations("ai_tank", [kit.corner("tt")], design)[0][1]
    figures = spice.run(deck, tmp_path, ["f0_mhz", "rp_ohm", "k1", "k2"])
    prediction = design["prediction"]
    for ratio in ("k1", "k2"):
        assert figures[ratio] == pytest.approx(prediction["coupling_gain"], rel=0.10)
    hand = prediction["coupling_gain"] * prediction["gm_s"] / (2 * math.pi * 5.4e-12) / 1e6
    assert figures["f0_mhz"] == pytest.approx(hand, rel=0.25)
    assert 40 < figures["f0_mhz"] < 400


def test_enable_low_turns_the_tails_off(tmp_path, design):
    deck = gm_deck(design)
    assert "Ven en 0 {vdd}" in deck
    figures = spice.run(deck.replace("Ven en 0 {vdd}", "Ven en 0 0"), tmp_path, ["gm_ms", "itail_ma"])
    assert abs(figures["itail_ma"]) < 1e-3
    assert abs(figures["gm_ms"]) < 1e-3 * design["prediction"]["gm_s"] * 1e3


@pytest.mark.parametrize("resistance, width, bends", [(500.0, 4e-6, 0), (20e3, 0.5e-6, 3), (120e3, 0.5e-6, 7)])
def test_rppd_resistance_inverts_the_length(resistance, width, bends):
    drawn = {"w": width, "l": units.rppd_length(resistance, width, bends), "b": bends}
    assert units.rppd_resistance(drawn) == pytest.approx(resistance, rel=2e-3)
    doubled = dict(drawn, l=2 * drawn["l"])
    assert units.rppd_resistance(doubled) > 1.5 * resistance
