import pytest

from outputtanksizer import kit, netlist, passives, spice, unit_cell


def test_bias_resistor_length_against_the_kit_model(tmp_path):
    """The rppd length of the coupling's bias resistor, simulated: 120 kohm at res_typ within 2 %."""
    inputs = unit_cell.read_inputs()
    resistor = unit_cell.coupling(inputs)["r"]
    deck = "* rppd check\n" + kit.header(kit.corner("tt")) + (
        f"V1 a 0 1\nXR1 a 0 0 rppd w={netlist.um(resistor['w'])} l={netlist.um(resistor['l'])} b={resistor['b']}\n"
        ".control\nop\nlet r = -1 / i(v1)\necho \"r = $&r\"\n.endc\n.end\n")
    resistance = spice.run(deck, tmp_path, ["r"])["r"]
    print(f"rppd of {resistor['b']} bends: {resistance / 1e3:.2f} kohm")
    assert resistance == pytest.approx(inputs["coupling"]["r_bias"], rel=0.02)


@pytest.mark.parametrize("resistance, width, bends", [(500.0, 4e-6, 0), (20e3, 0.5e-6, 3), (120e3, 0.5e-6, 7)])
def test_rppd_resistance_inverts_the_length(resistance, width, bends):
    drawn = {"w": width, "l": passives.rppd_length(resistance, width, bends), "b": bends}
    assert passives.rppd_resistance(drawn) == pytest.approx(resistance, rel=2e-3)
    doubled = dict(drawn, l=2 * drawn["l"])
    assert passives.rppd_resistance(doubled) > 1.5 * resistance
