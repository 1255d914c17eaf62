import pytest

from outputtanksizer import core, spice, steptime, unit_cell

LOG = """Initial Transient Solution
Transient analysis time = 2.5
Transient timepoints = 1000
Transient iterations = 3100
"""


def test_statistics_are_read():
    assert steptime.statistics(LOG) == {"seconds": 2.5, "points": 1000.0, "iterations": 3100.0}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("Transient timepoints = 1000\n", ""), "points"),
    (LOG.replace("= 2.5", "= fast"), "not a number"),
    (LOG.replace("= 1000", "= 0"), "made 0 points"),
    ("", "seconds"),
])
def test_garbled_statistics_fail(log, message):
    with pytest.raises(spice.SimulationError, match=message):
        steptime.statistics(log)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="signoff extract"):
        steptime.measure(tmp_path / "unit_ab.spice", tmp_path / "run")


def test_netlist_without_the_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt gm_ab a b\n.ends\n")
    with pytest.raises(spice.SimulationError, match="no subcircuit unit_ab"):
        steptime.deck(other, core.built_unit(), 2)


def test_step_cost_on_the_schematic(tmp_path):
    """A short run on the schematic netlist: 40 points a period, and the cost is seconds over points."""
    schematic = tmp_path / "unit_ab.spice"
    schematic.write_text(unit_cell.unit_netlist(core.built_unit()))
    result = steptime.measure(schematic, tmp_path / "run", cycles=2)
    print(result)
    assert result["points_per_period"] == pytest.approx(steptime.POINTS_PER_PERIOD, rel=0.2)
    assert result["ms_per_step"] == pytest.approx(1000 * result["seconds"] / result["points"])
