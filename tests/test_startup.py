# Start-up bench: its settling measurement and the unit's line switches
import re

import pytest

from outputtanksizer import core, design_file, kit, netlist, spice, unit_cell


@pytest.fixture(scope="module")
def design():
    return design_file.load()


def judged_deck(levels, operating, judge_time=2e-6, figure="worst_mv"):
    """Sources that reach levels (V) at 1 us, judged against operating (V) at judge_time."""
    nodes = [{"id": f"n{index}", "expression": f"v(n{index})"} for index in range(len(levels))]
    sources = "\n".join(f"V{index} n{index} 0 pwl(0 0 1u {level!r})" for index, level in enumerate(levels))
    setup = "\n".join(f"let op_n{index} = {value!r}" for index, value in enumerate(operating))
    judge = netlist.environment().from_string(
        '{% import "core/settle.sp.j2" as events %}{{ events.judge(figure, after, nodes) }}').render(
        figure=figure, after=judge_time, nodes=nodes)
    return (f"* settling measurement\n{sources}\n.control\n{setup}\nlet judge_time = {judge_time!r}\n"
            f"let probe = 0\nlet distance = 0\nlet {figure} = 0\ntran 10n 3u\n{judge}.endc\n.end\n")


def run(deck, folder, expected=("worst_mv",)):
    return spice.run(deck, folder, expected)


# settling measurement

def test_worst_distance_in_both_orders(tmp_path):
    # 50 mV off on one node and 10 mV on the other, in either order
    first = run(judged_deck([0.5, 0.3], [0.45, 0.31]), tmp_path / "first")
    second = run(judged_deck([0.3, 0.5], [0.31, 0.45]), tmp_path / "second")
    assert first["worst_mv"] == pytest.approx(50.0, abs=1e-6)
    assert second["worst_mv"] == pytest.approx(50.0, abs=1e-6)


def test_distance_below_the_operating_point_counts(tmp_path):
    figures = run(judged_deck([0.2, 0.6], [0.27, 0.6]), tmp_path)
    assert figures["worst_mv"] == pytest.approx(70.0, abs=1e-6)


def test_just_past_the_row_limit_reads_past_it(tmp_path):
    # the start-up rows allow 1 mV; 1.001 mV must not read as 1 or less
    figures = run(judged_deck([0.6], [0.6 - 1.001e-3]), tmp_path)
    assert figures["worst_mv"] == pytest.approx(1.001, abs=1e-6)
    assert figures["worst_mv"] > 1.0


def test_judged_at_its_time_not_at_the_end(tmp_path):
    # the source reaches 0.5 V at 1 us; judged at 0.5 us it stands at 0.25 V, 250 mV from 0.5 V
    figures = run(judged_deck([0.5], [0.5], judge_time=0.5e-6), tmp_path)
    assert figures["worst_mv"] == pytest.approx(250.0, abs=1e-3)


def test_a_missing_node_fails(tmp_path):
    deck = judged_deck([0.5], [0.5]).replace("let wave = v(n0)", "let wave = v(nokit_node)")
    with pytest.raises(spice.SimulationError):
        run(deck, tmp_path)


def test_a_garbled_figure_fails():
    with pytest.raises(spice.SimulationError):
        spice.parse_log("powerup_mv = nan\n", ("powerup_mv",))
    with pytest.raises(spice.SimulationError):
        spice.parse_log("cm_step_mv = 0.2\n", ("powerup_mv",))


# the bench

def test_bench_ramps_from_zero_without_an_operating_point(design):
    deck = core.startup_bench(design)
    ramps = [line for line in deck.splitlines() if line.startswith("tran ") and line.endswith(" uic")]
    assert len(ramps) == 2
    for source in ("vdd", "iibu", "iibc", "vvcg", "vvcm", "ven1", "ven2", "ven4"):
        assert f"alter @{source}[pwl] = [ 0 0 2e-08 $" in deck
        assert f"alter @{source}[pwl] = [ 0 0 2e-05 $" in deck
    # the band change and the step start from the operating point
    assert len([line for line in deck.splitlines() if line.startswith("tran ")]) == 4
    for figure in core.STARTUP_FIGURES:
        assert f'echo "{figure} = $&{figure}"' in deck


def test_bench_judges_the_nodes_and_lines(design):
    deck = core.startup_bench(design)
    for node in ("(v(outp) + v(outn)) / 2", "(v(xdut.bp) + v(xdut.bn)) / 2", "v(xdut.vbpa)", "v(xdut.vbpb)"):
        assert f"let wave = {node}" in deck


def test_bench_runs_by_corner_and_band(design):
    jobs = core.simulations(design, [kit.corner("ss_hot")], bands=(1, 7), name="startup")
    assert [name for name, _, _ in jobs] == ["startup_ss_hot_b1", "startup_ss_hot_b7"]
    assert all(expected == core.STARTUP_EXPECTED for _, _, expected in jobs)


# line switches of the unit

def devices(text, subckt):
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.M | re.S).group(0)
    return {words[0]: words[1:6] for words in (line.split() for line in body.splitlines())
            if words and words[0].upper().startswith("XM")}


def test_every_line_passes_through_a_transmission_gate(design):
    unit = devices(unit_cell.unit_netlist(core.unit(design)), "unit_ab")
    # d g s b model
    for line, source in (("lpa", "vbpa"), ("lpb", "vbpb")):
        assert unit[f"XM{line}1"] == [line, "off", source, "vdd", "sg13_lv_pmos"]
        assert unit[f"XM{line}3"] == [line, "on", source, "vss", "sg13_lv_nmos"]
        assert unit[f"XM{line}2"] == [line, "on", "vdd", "vdd", "sg13_lv_pmos"]
    assert unit["XMln1"] == ["ln", "on", "vbn", "vss", "sg13_lv_nmos"]
    assert unit["XMln3"] == ["ln", "off", "vbn", "vdd", "sg13_lv_pmos"]
    assert unit["XMln2"] == ["ln", "off", "vss", "vss", "sg13_lv_nmos"]


def test_an_unknown_view_of_the_units_fails(design):
    with pytest.raises(core.CoreError):
        core.cells(design, units="nokit")


def test_startup_table_marks_what_a_band_does_not_run():
    figures = {"iref_ua": 250.0, "idd_ma": 5.0, "op_a_mv": 596.0, "op_b_mv": 596.5, "op_la_mv": 424.0,
               "powerup_mv": 0.5, "cm_step_mv": 0.25}
    results = {"startup_ss_hot_b1": figures, "startup_ss_hot_b7": {"error": "ngspice exited with 1"}}
    lines = core.startup_table(results, "ss_hot", bands=(1, 7)).splitlines()
    assert lines[1].split()[-3:] == ["-", "-", "0.250"]
    assert "simulation failed: ngspice exited with 1" in lines[2]
