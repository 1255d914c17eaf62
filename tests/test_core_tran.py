# Core tran bench: judged steps, 1 dB point, post step and the slow nodes of the deck
import json
import math
from pathlib import Path

import pytest

from outputtanksizer import core, design_file, kit, netlist, passives, spice

CASES = Path(__file__).resolve().parent / "cases"
FIXTURE = CASES / "tran_tt_b7.log"


@pytest.fixture(scope="module")
def design():
    return design_file.load()


def steps(points, ac_gain=14.0):
    """Figures of a run: (vin mV, gain dB) pairs, the first the reference, settled and at zero phase."""
    figures = {"gain_db": ac_gain}
    for index, (vin, gain) in enumerate(points, 1):
        figures.update({f"vin_mv_{index}": vin, f"gain_db_{index}": gain, f"phase_deg_{index}": 0.0,
                        f"drift_db_{index}": 0.0, f"drift_mv_{index}": 0.0})
    return figures


# 1 dB point

def test_one_db_point_by_hand():
    # drops of 0.8 and 1.2 dB at 20 and 22 mV put the point halfway on the log scale, at sqrt(20 x 22)
    result = core.compression(steps([(2.0, 14.0), (20.0, 13.2), (22.0, 12.8)]))
    assert result["p1db_bound"] == 0.0
    assert result["p1db_mv"] == pytest.approx(math.sqrt(20 * 22), rel=1e-12)


def test_phase_at_the_point_by_hand():
    figures = steps([(2.0, 14.0), (20.0, 13.2), (22.0, 12.8)])
    figures["phase_deg_2"], figures["phase_deg_3"] = 10.0, 14.0
    assert core.compression(figures)["p1db_phase_deg"] == pytest.approx(12.0, rel=1e-12)


def test_steps_in_either_order_give_one_point():
    forward = core.compression(steps([(2.0, 14.0), (20.0, 13.2), (22.0, 12.8)]))
    backward = core.compression(steps([(2.0, 14.0), (22.0, 12.8), (20.0, 13.2)]))
    assert forward == backward


def test_the_first_crossing_counts():
    # a gain that falls past 1 dB, rises back and falls again: the smallest drive 1 dB down brackets the point
    result = core.compression(steps([(2.0, 14.0), (20.0, 13.1), (22.0, 12.95), (30.0, 13.5), (33.0, 12.0)]))
    assert 20.0 < result["p1db_mv"] < 22.0
    result = core.compression(steps([(2.0, 14.0), (33.0, 12.0), (30.0, 13.5), (22.0, 12.95), (20.0, 13.1)]))
    assert 20.0 < result["p1db_mv"] < 22.0


def test_drop_just_past_one_db_is_a_point():
    result = core.compression(steps([(2.0, 14.0), (20.0, 13.2), (22.0, 14.0 - 1.001)]))
    assert result["p1db_bound"] == 0.0 and 21.9 < result["p1db_mv"] < 22.0


def test_drop_just_short_of_one_db_is_no_point():
    with pytest.raises(core.CoreError, match="1 dB down"):
        core.compression(steps([(2.0, 14.0), (20.0, 13.2), (22.0, 14.0 - 0.999)]))


def test_no_drop_up_to_the_largest_drive_is_a_bound():
    result = core.compression(steps([(2.0, 14.0), (150.0, 13.5), (core.TRAN_LARGEST_MV, 13.2)]))
    assert result["p1db_bound"] == 1.0 and result["p1db_mv"] == core.TRAN_LARGEST_MV


def test_a_point_below_every_step_is_not_bracketed():
    with pytest.raises(core.CoreError, match="already"):
        core.compression(steps([(2.0, 14.0), (20.0, 12.9), (22.0, 12.5)]))


def test_bracket_just_within_and_just_past_its_limit():
    low = 20.0
    inside = core.compression(steps([(2.0, 14.0), (low, 13.2), (low * 1.1499, 12.8)]))
    assert low < inside["p1db_mv"] < low * 1.15
    with pytest.raises(core.CoreError, match="more than 1.15 times apart"):
        core.compression(steps([(2.0, 14.0), (low, 13.2), (low * 1.1501, 12.8)]))


# reference and settling

@pytest.mark.parametrize("offset", [0.0199, -0.0199])
def test_reference_just_within_the_ac_gain_passes(offset):
    assert core.compression(steps([(2.0, 14.0 + offset), (20.0, 13.2 + offset), (22.0, 12.8 + offset)]))


@pytest.mark.parametrize("offset", [0.0201, -0.0201])
def test_reference_off_the_ac_gain_fails(offset):
    with pytest.raises(core.CoreError, match="off the .ac gain"):
        core.compression(steps([(2.0, 14.0 + offset), (20.0, 13.2 + offset), (22.0, 12.8 + offset)]))


@pytest.mark.parametrize("figure, value", [("drift_db_2", 0.0099), ("drift_db_2", -0.0099), ("drift_mv_3", 4.99)])
def test_settled_just_within_the_limits(figure, value):
    figures = steps([(2.0, 14.0), (20.0, 13.2), (22.0, 12.8)])
    figures[figure] = value
    assert core.compression(figures)["p1db_bound"] == 0.0


@pytest.mark.parametrize("figure, value", [("drift_db_2", 0.0101), ("drift_db_3", -0.0101), ("drift_mv_1", 5.01)])
def test_a_step_that_has_not_settled_fails(figure, value):
    figures = steps([(2.0, 14.0), (20.0, 13.2), (22.0, 12.8)])
    figures[figure] = value
    with pytest.raises(core.CoreError, match="has not settled"):
        core.compression(figures)


# garbled and incomplete runs

def test_a_reference_alone_is_too_few():
    with pytest.raises(core.CoreError, match="too few"):
        core.compression(steps([(2.0, 14.0)]))


def test_one_step_at_the_largest_drive_is_a_bound():
    result = core.compression(steps([(2.0, 14.0), (core.TRAN_LARGEST_MV, 13.5)]))
    assert result == {"reference_err_db": 0.0, "tran_steps": 2.0, "p1db_mv": core.TRAN_LARGEST_MV,
                      "p1db_bound": 1.0, "p1db_phase_deg": 0.0}


@pytest.mark.parametrize("missing", ["drift_mv_2", "phase_deg_3", "vin_mv_1", "gain_db"])
def test_a_missing_figure_fails(missing):
    figures = steps([(2.0, 14.0), (20.0, 13.2), (22.0, 12.8)])
    del figures[missing]
    with pytest.raises(core.CoreError):
        core.compression(figures)


def test_a_step_without_drive_fails():
    with pytest.raises(core.CoreError, match="drove 0"):
        core.compression(steps([(2.0, 14.0), (0.0, 13.2), (22.0, 12.8)]))


# post step on a log

def test_post_reads_a_real_run():
    # a band-7 run at tt on the schematic, made by core.run and committed with its deck's generator
    figures = spice.parse_log(FIXTURE.read_text())
    result = core.compression(figures)
    print(result)
    assert result["p1db_bound"] == 0.0
    assert 15 < result["p1db_mv"] < 30
    # the reference's gain against the same run's .ac gain: a factor of 2 would be 6 dB
    assert figures["gain_db_1"] == pytest.approx(figures["gain_db"], abs=core.TRAN_REFERENCE_DB)


def test_post_on_a_folder(tmp_path):
    (tmp_path / "run.log").write_text(FIXTURE.read_text())
    assert core.post(tmp_path) == core.compression(spice.parse_log(FIXTURE.read_text()))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("gain_db_2 = ", "gain_db_2 = x"), "not a number"),
    (lambda text: text.replace("gain_db_1 = ", "gain_one = "), "gain_db_1"),
    (lambda text: text + "Error: measure failed\n", "ngspice reported"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("drift_mv_3")), "drift_mv"),
    # parse_log reads a figure as one token, so a value with spaces is not read and the step lacks the figure
    (lambda text: text.replace("drift_db_2 = ", "drift_db_2 = 0.5 + 0 * "), "step 2 of the tran run has no drift_db"),
])
def test_post_fails_on_a_garbled_log(tmp_path, change, message):
    (tmp_path / "run.log").write_text(change(FIXTURE.read_text()))
    with pytest.raises(core.CoreError, match=message):
        core.post(tmp_path)


def test_post_fails_on_a_run_that_has_not_settled(tmp_path):
    text = FIXTURE.read_text()
    line = next(line for line in text.splitlines() if line.startswith("drift_db_2 = "))
    (tmp_path / "run.log").write_text(text.replace(line, "drift_db_2 = 0.05"))
    with pytest.raises(core.CoreError, match="step 2 .* has not settled"):
        core.post(tmp_path)


def test_post_fails_without_a_log(tmp_path):
    with pytest.raises(core.CoreError, match="cannot read"):
        core.post(tmp_path)


# coupled gates of a netlist

NETLIST = """* two levels
.subckt leaf a b line vdd vss
XCga ga a cap_cmim w=10u l=10u
XRga ga line vss rppd w=0.5u l=10u b=0
XM1 b ga vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XRs a b vss rppd w=0.5u l=10u b=0
.ends leaf
.subckt top p n bias vdd vss
XCg g n cap_cmim w=10u l=10u
XRg g bias vss rppd w=0.5u l=10u b=0
X1 p n x1line vdd vss leaf
X2 n p bias vdd vss leaf
.ends top
"""


def test_coupled_gates_across_the_hierarchy():
    found = core.coupled_gates(NETLIST, top="top", instance="xd")
    assert found == [("xd.g", "bias", "n"), ("xd.x1.ga", "xd.x1line", "p"), ("xd.x2.ga", "bias", "n")]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt top", ".subckt other").replace(".ends top", ".ends other"), "no .subckt top"),
    (lambda text: text.replace("X2 n p bias vdd vss leaf", "X2 n p bias vdd leaf"), "connects 4 nodes"),
    (lambda text: text.replace(".ends leaf\n", ""), "inside another"),
    (lambda text: text.replace("cap_cmim", "cap_other"), "no coupled gate"),
])
def test_coupled_gates_of_a_garbled_netlist_fail(change, message):
    with pytest.raises(core.CoreError, match=message):
        core.coupled_gates(change(NETLIST), top="top", instance="xd")


# the deck

def test_every_coupled_gate_of_the_design_is_started(design):
    nodes = core.slow_nodes(design)
    # seven units of twelve coupled gates and the two gates of the common-gate stage
    assert len(nodes["gates"]) == 7 * 12 + 2
    deck = core.bench(design, "tran")
    for node in nodes["slow"]:
        assert f"S{node['id']} {node['net']} f{node['id']} start 0 swforce" in deck
    assert "Xdut inp inn outp outn en1 en2 en4 pd ibu ibc vcg vcm vdd vss bpamp" in deck
    assert f"Rsp sp cp {core.TRAN_SOURCE_OHM}" in deck and f"Cinp cp inp {core.TRAN_COUPLING_F}" in deck
    assert "alter @iibu[dc] = $&current" in deck


def test_gate_time_constant_against_its_resistor_and_capacitors(design, tmp_path):
    # R of the unit's rppd times its coupling capacitor over the coupling ratio k1 of about 0.85 (row unit_coupling):
    # a factor of 2 in the window gap or a corner taken for a time constant would be far outside 15 %
    sizes = design["unit"]["sizes"]["coupling"]
    hand = passives.rppd_resistance(sizes["r"]) * passives.mim_capacitance(sizes["w"]) / 0.85
    print(f"running the tran deck at tt, band 7, up to its time constants; by hand {hand * 1e9:.1f} ns")
    text = core.bench(design, "tran")
    text = text[:text.index("* times of the runs")] + ".endc\n.end\n"
    corner = kit.corner("tt")
    deck = netlist.simulation_deck("time constants at tt", corner, core.cells(design), text,
                                        kit.header(corner) + ".param band=7\n")
    figures = spice.run(deck, tmp_path, ("tau_gate_ns", "tau_pin_ns"))
    print(f"gates {figures['tau_gate_ns']:.1f} ns, pins {figures['tau_pin_ns']:.1f} ns")
    assert figures["tau_gate_ns"] * 1e-9 == pytest.approx(hand, rel=0.15)
    # the pins' 1 nF against 50 ohm and about 1/(g_m + g_mb) of the common-gate device, some 50 ohm more
    assert 60 < figures["tau_pin_ns"] < 150


def test_tran_table_marks_a_bound_and_a_failed_run():
    results = {"tran_tt_b7": {"iref_ua": 190.0, "idd_ma": 16.0, "fbp_mhz": 877.0, "gain_db": 16.0,
                              "p1db_mv": 200.0, "p1db_bound": 1.0, "p1db_phase_deg": 3.0, "tran_steps": 4.0},
               "tran_tt_b1": {"error": "did not converge"}}
    text = core.tran_table(results, "tt", bands=(1, 7))
    assert "simulation failed: did not converge" in text
    assert "> 200.00" in text


# against a second simulation

def test_bench_against_long_runs_at_tt_band_7(design):
    # the bench as signoff runs it against long runs from t = 0, both recorded by outputtanksizer steady
    record = json.loads((CASES / "tran_steady_tt_b7.json").read_text())
    assert record["deck"] == core.tran_digest(design), "the record is of another deck; run outputtanksizer steady"
    result = core.compression(record["bench"]["figures"])
    print(f"bench {result['p1db_mv']:.3f} mV at {result['p1db_phase_deg']:.2f} deg; long runs "
          f"{record['long']['p1db_mv']:.3f} mV at {record['long']['p1db_phase_deg']:.2f} deg")
    assert result["p1db_mv"] == pytest.approx(record["long"]["p1db_mv"], abs=0.5)
    assert result["p1db_phase_deg"] == pytest.approx(record["long"]["p1db_phase_deg"], abs=1.0)


@pytest.mark.parametrize("band", [1, 7])
def test_slow_nodes_of_a_step_against_the_long_run(design, band):
    # a step of the bench with fixed amplitudes, started from its charge balance, against a long run at its drive
    record = json.loads((CASES / f"tran_steady_tt_b{band}.json").read_text())
    assert record["deck"] == core.tran_digest(design), "the record is of another deck; run outputtanksizer steady"
    differences = core.steady_differences(record)
    print(differences)
    assert abs(differences["gain_db"]) <= 0.02
    assert abs(differences["late_mv"]) <= 1.0
    for step in record["long"]["steps"]:
        assert abs(step["drift_db"]) <= core.TRAN_DRIFT_DB and step["drift_mv"] <= core.TRAN_DRIFT_MV


def test_steady_differences_of_a_garbled_record_fail():
    record = {"long": {"steps": [{}, {}, {"gain_db": 15.0}]}, "fixed": {"steps": [{}, {}, {"gain_db": 15.0}]},
              "nodes": {"bench_early": {"g0": 600.0}, "bench_late": {"g0": 600.0}, "long": {"g1": 600.0}}}
    with pytest.raises(core.CoreError, match="other slow nodes"):
        core.steady_differences(record)
