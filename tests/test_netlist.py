from outputtanksizer import netlist


def test_um_formats_on_the_grid():
    assert netlist.um(120e-6) == "120u"
    assert netlist.um(0.15e-6) == "0.15u"
    assert netlist.um(28.524e-6) == "28.525u"
