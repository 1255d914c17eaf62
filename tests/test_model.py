# Amplifier model against hand calculations and a second simulation
import math

import numpy as np
import pytest

from outputtanksizer import model, spice

G_UNIT = 2e-3
C_NODE = 5e-12
F_BP1 = G_UNIT / (2 * math.pi * C_NODE)


def ideal_core(g_a=4e-3, gm=20e-3):
    unit = model.ideal_unit(G_UNIT, G_UNIT, freq=(1e6, 1e11))
    tank = model.Tank(c_a=C_NODE, c_b=C_NODE, g_a=g_a, g_b=0.0)
    return tank, unit, model.InputStage(gm=gm, gmb=0.0, gds=0.0)


# ideal gyrator tank

@pytest.mark.parametrize("band", [1, 4, 7])
def test_ideal_tank_against_the_hand_calculation(band):
    tank, unit, stage = ideal_core()
    figures = model.band_figures(tank, unit, stage, band, F_BP1)

    # f_BP = n G / (2 pi C), B = g_A / (2 pi C_A), gain g_m / g_A and R_IN = 2 / g_m
    f_bp = band * G_UNIT / (2 * math.pi * C_NODE)
    print(f"band {band}: f_BP {figures['fbp_mhz']:.3f} against {f_bp / 1e6:.3f} MHz, B {figures['bw_mhz']:.3f} MHz")
    assert figures["fbp_mhz"] == pytest.approx(f_bp / 1e6, rel=2e-3)
    assert figures["bw_mhz"] == pytest.approx(4e-3 / (2 * math.pi * C_NODE) / 1e6, rel=2e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(20e-3 / 4e-3), abs=0.02)
    assert figures["rin_ohm"] == pytest.approx(2 / 20e-3, rel=2e-3)


def test_hand_calculation_catches_a_factor_of_two():
    tank, unit, stage = ideal_core(g_a=8e-3, gm=10e-3)
    figures = model.band_figures(tank, unit, stage, 2, F_BP1)
    assert figures["gain_db"] != pytest.approx(20 * math.log10(20e-3 / 4e-3), abs=1.0)
    assert figures["bw_mhz"] != pytest.approx(4e-3 / (2 * math.pi * C_NODE) / 1e6, rel=0.2)
    assert figures["rin_ohm"] != pytest.approx(100, rel=0.2)


def test_output_conductance_of_the_common_gate_device_loads_a():
    # with r_o, gain = (g_m + g_ds) / (g_A + g_ds) and R_IN per side = (r_o + R) / (1 + g_m r_o)
    g_a, gm, gds = 4e-3, 20e-3, 1e-3
    tank, unit, _ = ideal_core(g_a=g_a)
    stage = model.InputStage(gm=gm, gmb=0.0, gds=gds)
    figures = model.band_figures(tank, unit, stage, 3, F_BP1)
    assert figures["gain_db"] == pytest.approx(20 * math.log10((gm + gds) / (g_a + gds)), abs=0.02)
    r_o, r = 1 / gds, 1 / g_a
    assert figures["rin_ohm"] == pytest.approx(2 * (r_o + r) / (1 + gm * r_o), rel=2e-3)
    assert figures["bw_mhz"] == pytest.approx((g_a + gds) / (2 * math.pi * C_NODE) / 1e6, rel=2e-3)


def test_cross_coupled_gate_adds_its_share_of_g_m():
    # a gate driven from the opposite pin through c_c alone swings -v, so the device sees 2 v
    tank, unit, _ = ideal_core()
    stage = model.InputStage(gm=10e-3, gmb=0.0, gds=0.0, c_c=1e-12)
    figures = model.band_figures(tank, unit, stage, 5, F_BP1)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(20e-3 / 4e-3), abs=0.02)


def test_off_units_count_only_their_capacitance():
    on = model.ideal_unit(G_UNIT, G_UNIT, c_a=0.1e-12, c_b=0.1e-12, off_fraction=1.0)
    tank = model.Tank(c_a=C_NODE - 7 * 0.1e-12, c_b=C_NODE - 7 * 0.1e-12, g_a=4e-3, g_b=0.0)
    stage = model.InputStage(gm=20e-3, gmb=0.0, gds=0.0)
    for band in (1, 7):
        figures = model.band_figures(tank, on, stage, band, F_BP1)
        assert figures["fbp_mhz"] == pytest.approx(band * F_BP1 / 1e6, rel=2e-3)


# coupling high-pass against an .ac run of ideal elements

def test_coupling_conductance_against_ngspice(tmp_path):
    g1 = g2 = 3e-3
    c_a, c_b, c_c, r_bias, f = 5e-12, 4e-12, 1e-12, 79.577e3, 200e6
    f_hp = 1 / (2 * math.pi * r_bias * c_c)
    deck = f"""* gyrator with AC-coupled transconductor inputs
Va a 0 dc 0 ac 1
Cb b 0 {c_b}
Rdc b 0 1e9
Cc1 a ga {c_c}
Rb1 ga 0 {r_bias}
Cc2 b gb {c_c}
Rb2 gb 0 {r_bias}
G1 b 0 ga 0 {g1}
G2 0 a gb 0 {g2}
.control
ac lin 1 {f} {f}
let y = -i(va)
let g_ms = real(y) * 1e3
echo "g_ms = $&g_ms"
.endc
.end
"""
    simulated = spice.run(deck, tmp_path, ("g_ms",))["g_ms"] * 1e-3
    predicted = float(model.coupling_conductance(f, c_a, c_b, g1, g2, c_c, r_bias))
    print(f"f_hp {f_hp / 1e6:.2f} MHz: model {predicted * 1e3:.4f} mS, ngspice {simulated * 1e3:.4f} mS")
    assert predicted == pytest.approx(simulated, rel=0.03)
    assert simulated > 0


def test_coupling_conductance_at_resonance_by_hand():
    # at resonance: 4 pi f_hp C_A from the lead, 1 / R at A and C_A / C_B times 1 / R at B
    c_a, c_b, g, c_c, r_bias = 5.4e-12, 2.7e-12, 3e-3, 1e-12, 120e3
    f_hp = 1 / (2 * math.pi * r_bias * c_c)
    f = math.sqrt(g * g / (c_a * c_b)) / (2 * math.pi)
    value = model.coupling_conductance(f, c_a, c_b, g, g, c_c, r_bias)
    hand = 4 * math.pi * f_hp * c_a + (1 + c_a / c_b) / r_bias
    print(f"model {value * 1e3:.4f} mS, hand {hand * 1e3:.4f} mS")
    assert value == pytest.approx(hand, rel=0.05)


# picks and bad inputs

def test_worst_in_both_orders():
    assert model.worst({"tt": 12.5, "ss_hot": 10.1}, "min") == "ss_hot"
    assert model.worst({"ss_hot": 10.1, "tt": 12.5}, "min") == "ss_hot"
    assert model.worst({"tt": 20.1, "ss_hot": 24.0}, "max") == "ss_hot"
    assert model.worst({"ss_hot": 24.0, "tt": 20.1}, "max") == "ss_hot"


@pytest.mark.parametrize("values, sense", [({}, "min"), ({"tt": float("nan")}, "min"), ({"tt": "12"}, "max"),
                                           ({"tt": 1.0}, "least")])
def test_worst_refuses_bad_input(values, sense):
    with pytest.raises(model.ModelError):
        model.worst(values, sense)


@pytest.mark.parametrize("band", [0, 8, 2.0, True])
def test_bands_outside_one_to_seven_fail(band):
    with pytest.raises(model.ModelError):
        model.units_on(band)


def test_a_sweep_without_a_resonance_fails():
    f = np.geomspace(100e6, 1e9, 50)
    with pytest.raises(model.ModelError, match="phase"):
        model.figures_from_sweep(f, np.ones_like(f, complex), np.ones_like(f, complex), 300e6)


def test_a_garbled_sweep_fails():
    f = np.geomspace(100e6, 1e9, 50)
    gain = np.ones_like(f, complex)
    gain[10] = np.nan
    with pytest.raises(model.ModelError, match="not a number"):
        model.figures_from_sweep(f, gain, np.ones_like(f, complex), 300e6)
    with pytest.raises(model.ModelError):
        model.figures_from_sweep(f, gain[:-1], np.ones_like(f, complex), 300e6)


def test_unit_admittances_must_match_their_frequencies():
    freq = np.array([1e8, 2e8, 3e8])
    good = {key: np.ones(3, complex) for key in ("aa", "ab", "ba", "bb")}
    model.UnitAdmittance(freq, good, good, 1e-3, 0.0)
    short = dict(good, ab=np.ones(2, complex))
    with pytest.raises(model.ModelError, match="y_ab"):
        model.UnitAdmittance(freq, short, good, 1e-3, 0.0)
    with pytest.raises(model.ModelError, match="rising"):
        model.UnitAdmittance(freq[::-1], good, good, 1e-3, 0.0)
    unit = model.UnitAdmittance(freq, good, good, 1e-3, 0.0)
    with pytest.raises(model.ModelError, match="outside"):
        unit.at("on", "aa", 5e8)


def test_supply_current_counts_on_and_off_units():
    unit = model.ideal_unit(G_UNIT, G_UNIT)
    unit = model.UnitAdmittance(unit.freq, unit.on, unit.off, 3e-3, 1e-6)
    tank = model.Tank(c_a=C_NODE, c_b=C_NODE, g_a=4e-3, g_b=0.0, idd_fixed=2e-3)
    assert model.supply_current(tank, unit, 7) == pytest.approx(2e-3 + 7 * 3e-3)
    assert model.supply_current(tank, unit, 1) == pytest.approx(2e-3 + 3e-3 + 6e-6)
