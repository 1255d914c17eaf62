# Large-signal study: measurement code and one-point checks of its benches
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from outputtanksizer import core, kit, passives, spice, study, unit_cell, waveforms


# describing function

def tanh_transfer(limit=0.4, points=4001):
    voltage = np.linspace(-1.0, 1.0, points)
    return voltage, 1e-3 * np.tanh(voltage / limit)


def test_describing_gm_of_a_cubic_is_exact():
    # i = g1 v - g3 v^3 has the fundamental g1 - 3/4 g3 V^2
    g1, g3 = 4e-3, 2e-3
    voltage = np.linspace(-1.0, 1.0, 20001)
    gm = waveforms.describing_gm(voltage, g1 * voltage - g3 * voltage ** 3, [0.1, 0.5])
    assert gm == pytest.approx([g1 - 0.75 * g3 * 0.01, g1 - 0.75 * g3 * 0.25], rel=1e-5, abs=0)


def test_cubic_deviation_point_in_closed_form():
    g1, g3 = 4e-3, 2e-3
    voltage = np.linspace(-1.0, 1.0, 20001)
    amplitudes = np.linspace(0.01, 1.0, 400)
    gm = waveforms.describing_gm(voltage, g1 * voltage - g3 * voltage ** 3, amplitudes)
    swing, sense = waveforms.deviation_point(amplitudes, gm)
    assert sense == "drop"
    assert swing == pytest.approx(math.sqrt(4 * waveforms.GM_LIMIT * g1 / (3 * g3)), rel=2e-3, abs=0)


def test_tanh_deviation_point_against_quadrature():
    limit = 0.4
    voltage, current = tanh_transfer(limit)
    amplitudes = np.linspace(0.01, 0.9, 300)
    swing, sense = waveforms.deviation_point(amplitudes, waveforms.describing_gm(voltage, current, amplitudes))

    # the same fundamental by quadrature of the closed-form transfer
    def fundamental(amplitude):
        value, _ = integrate.quad(lambda theta: 1e-3 * math.tanh(amplitude * math.sin(theta) / limit)
                                  * math.sin(theta), 0, 2 * math.pi, limit=200)
        return value / (math.pi * amplitude)

    small = 1e-3 / limit
    assert sense == "drop"
    assert fundamental(swing) / small - 1 == pytest.approx(-waveforms.GM_LIMIT, abs=5e-4)
    # and the small-signal series V = 2 V0 sqrt(limit) within its own error
    assert swing == pytest.approx(2 * limit * math.sqrt(waveforms.GM_LIMIT), rel=0.05, abs=0)


def test_deviation_point_finds_a_rise_and_a_curve_that_stays_inside():
    amplitudes = [0.1, 0.2, 0.3, 0.4]
    assert waveforms.deviation_point(amplitudes, [1.0, 1.01, 1.03, 1.05]) == (pytest.approx(0.325), "rise")
    assert waveforms.deviation_point(amplitudes, [1.0, 0.99, 0.975, 0.966]) == (None, None)


def test_deviation_point_just_past_and_just_short_of_the_limit():
    past = waveforms.deviation_point([0.1, 0.2], [1.0, 1 - waveforms.GM_LIMIT - 1e-6])
    short = waveforms.deviation_point([0.1, 0.2], [1.0, 1 - waveforms.GM_LIMIT + 1e-6])
    assert past[0] == pytest.approx(0.2, abs=1e-3) and short == (None, None)


@pytest.mark.parametrize("voltage, current", [
    ([0.0, 0.1], [0.0, 1.0]),
    ([0.0, 0.2, 0.1], [0.0, 1.0, 2.0]),
    ([0.0, 0.1, 0.2], [0.0, float("nan"), 2.0]),
    ([0.0, 0.1, 0.2], [0.0, 1.0]),
])
def test_describing_gm_refuses_a_garbled_transfer(voltage, current):
    with pytest.raises(waveforms.WaveformError):
        waveforms.describing_gm(voltage, current, [0.05])


def test_describing_gm_refuses_an_amplitude_outside_the_transfer():
    voltage, current = tanh_transfer()
    with pytest.raises(waveforms.WaveformError, match="outside"):
        waveforms.describing_gm(voltage, current, [1.2])


# compression

def soft_gain(amplitudes, corner=60.0, gain=15.0):
    amplitudes = np.asarray(amplitudes, float)
    return gain - 10 * np.log10(1 + (amplitudes / corner) ** 2)


def test_compression_point_of_a_known_curve():
    # 10 log10(1 + (A/A0)^2) = 1 dB at A = A0 sqrt(10^0.1 - 1)
    amplitudes = np.geomspace(1, 200, 200)
    known = 60.0 * math.sqrt(10 ** 0.1 - 1)
    assert waveforms.compression_point(amplitudes, soft_gain(amplitudes)) == pytest.approx(known, rel=2e-3, abs=0)


def test_compression_point_on_the_bench_grid():
    amplitudes = study.TANK_AMPLITUDES
    found = waveforms.compression_point(amplitudes, soft_gain(amplitudes))
    assert found == pytest.approx(60.0 * math.sqrt(10 ** 0.1 - 1), rel=0.03, abs=0)


def test_compression_point_just_short_and_just_past_one_db():
    assert waveforms.compression_point([10, 20], [12.0, 11.0 + 1e-6]) is None
    assert waveforms.compression_point([10, 20], [12.0, 11.0 - 1e-6]) == pytest.approx(20, rel=1e-4)


def test_compression_point_ignores_expansion_and_refuses_garbled_curves():
    assert waveforms.compression_point([10, 20, 40], [12.0, 13.0, 14.0]) is None
    for amplitudes, gains in (([10], [12.0]), ([20, 10], [12.0, 11.0]), ([0, 10], [12.0, 11.0]),
                              ([10, 20], [12.0, float("inf")]), ([10, 20, 30], [12.0, 11.0])):
        with pytest.raises(waveforms.WaveformError):
            waveforms.compression_point(amplitudes, gains)


# kick response

def ringing(rate, frequency=125e6, stop=80e-9, start=2e-9):
    time = np.linspace(0, stop, 8001)
    after = np.clip(time - start, 0, None)
    value = 0.6 + np.where(time >= start, 0.05 * np.exp(rate * after) * np.sin(2 * np.pi * frequency * after), 0)
    return time, value


def test_decay_classifier_on_a_decaying_and_a_growing_sinusoid():
    decaying = waveforms.decay(*ringing(-2e8), start=2e-9)
    growing = waveforms.decay(*ringing(+0.5e8), start=2e-9)
    sustained = waveforms.decay(*ringing(0.0), start=2e-9)
    assert decaying["verdict"] == "decays" and decaying["ratio"] < 1e-3
    assert growing["verdict"] == "grows" and growing["ratio"] > 10
    assert sustained["verdict"] == "sustained"


def test_decay_classifier_ratio_follows_the_rate():
    # four windows of 19.5 ns: the last over the first is about exp(rate * 58.5 ns)
    result = waveforms.decay(*ringing(-2e7), start=2e-9)
    assert result["ratio"] == pytest.approx(math.exp(-2e7 * 58.5e-9), rel=0.1, abs=0)


def test_decay_classifier_refuses_garbled_records():
    time, value = ringing(-2e8)
    for args in ((time[:10], value[:10]), (time, value[:-1]), (time[::-1], value),
                 (time, np.where(time > 4e-8, np.nan, value))):
        with pytest.raises(waveforms.WaveformError):
            waveforms.decay(*args, start=2e-9)
    with pytest.raises(waveforms.WaveformError, match="before the kick"):
        waveforms.decay(time, value, start=0.0)
    with pytest.raises(waveforms.WaveformError, match="moved nothing"):
        waveforms.decay(time, np.full_like(time, 0.6), start=2e-9)


# inputs

def test_inputs_refuse_a_wrong_kind_and_ratio(tmp_path):
    text = unit_cell.INPUTS.read_text()
    wrong = tmp_path / "kind.toml"
    wrong.write_text(text.replace('kind = "ab"\nratio = 0.35', 'kind = "nokit"\nratio = 0.35'))
    with pytest.raises(unit_cell.UnitError, match="kind must be 'ab', not 'nokit'"):
        unit_cell.read_inputs(wrong)
    wrong.write_text(text.replace("ratio = 0.35", "ratio = 1.5"))
    with pytest.raises(unit_cell.UnitError, match="ratio"):
        unit_cell.read_inputs(wrong)
    with pytest.raises(unit_cell.UnitError, match="cannot read"):
        unit_cell.read_inputs(tmp_path / "missing.toml")


@pytest.mark.parametrize("kind, unit", [("a", "class-A"), ("mixed", "mixed")])
def test_inputs_refuse_a_retired_kind(tmp_path, kind, unit):
    path = tmp_path / "retired.toml"
    path.write_text(unit_cell.INPUTS.read_text() + f'\n[candidate.old]\nkind = "{kind}"\nratio = 0.5\n')
    with pytest.raises(unit_cell.UnitError, match=f"candidate old: the {unit} unit .* is retired"):
        unit_cell.read_inputs(path)


def test_a_candidate_whose_units_outweigh_c_b_is_refused():
    with pytest.raises(unit_cell.UnitError, match="more than C_B"):
        unit_cell.candidate("ab_050", unit_cap=(0.2e-12, 0.4e-12))


# device sizes

def nanometres(size):
    return round(size["w"] * 1e9)


def sized_devices(node):
    if isinstance(node, dict):
        if "ng" in node:
            yield node
            return
        for value in node.values():
            yield from sized_devices(value)


def test_every_finger_of_every_candidate_is_on_the_grid():
    inputs = unit_cell.read_inputs()
    for name in inputs["candidate"]:
        devices = list(sized_devices(unit_cell.candidate(name, inputs)["sizes"]))
        print(f"{name}: {len(devices)} devices")
        for size in devices:
            assert size["w"] * 1e9 == pytest.approx(nanometres(size), abs=1e-6)
            assert nanometres(size) % (5 * size["ng"]) == 0, (name, size)
            assert nanometres(size) <= size["ng"] * 5000


def test_a_width_on_the_grid_is_kept():
    # 18.30 um in four fingers of 4.575 um, 12 um in four of 3 um
    for width in (18.30e-6, 12e-6):
        size = unit_cell.device(width, 0.28e-6)
        assert size["ng"] == 4 and nanometres(size) == round(width * 1e9)


def test_a_tie_rounds_up_whatever_the_float_noise():
    # 18.35 um lies halfway between 18.34 and 18.36 um, the multiples of four fingers of 5 nm
    for width in (18.35e-6, 18.35e-6 * (1 - 1e-12), 18.35e-6 * (1 + 1e-12)):
        size = unit_cell.device(width, 0.28e-6)
        assert (size["ng"], nanometres(size)) == (4, 18360)


def test_widths_either_side_of_a_tie_go_to_the_nearer_multiple():
    # eight fingers: the multiples of 40 nm round 36.10 um up as a tie, 36.05 um down and 36.15 um up
    expected = {36.05e-6: 36040, 36.10e-6: 36120, 36.15e-6: 36160}
    for width, result in expected.items():
        size = unit_cell.device(width, 0.28e-6)
        assert (size["ng"], nanometres(size)) == (8, result)


# one-point checks against ngspice

def test_class_ab_quasi_static_gm_against_its_operating_point(tmp_path):
    cand = unit_cell.candidate("ab_050")
    figures = spice.run(study.study_deck("linearity", cand, kit.corner("tt")), tmp_path, ("gm_ms_1", "gm_op_ms"))
    assert figures["gm_ms_1"] == pytest.approx(figures["gm_op_ms"], rel=0.01)
    assert figures["gm_ms_1"] == pytest.approx(cand["bias"]["g_target"] * 1e3, rel=0.01)


def unit_figures(cand, folder):
    deck = study.study_deck("capacitance", cand, kit.corner("tt"))
    return spice.run(deck, folder, study.FIGURES["capacitance"] + ("y1_on_ms", "y2_on_ms"))


def test_tank_resonance_against_the_gyrator_equation(tmp_path):
    # one unit on at its design bias: f = sqrt(G1 G2 / (C_A C_B)) / 2 pi with G the unit's measured
    # transadmittance (G_m times the coupling ratio) and C the tank's capacitors plus seven units
    cand = unit_cell.candidate("ab_050")
    unit = unit_figures(cand, tmp_path / "unit")
    cand = unit_cell.candidate("ab_050", unit_cap=(unit["ca_on"] * 1e-15, unit["cb_on"] * 1e-15))
    deck = study.study_deck("tank", cand, kit.corner("tt"), band=1, trim=False, amplitudes=())
    tank = spice.run(deck, tmp_path / "tank", ("fbp_mhz",))
    c_a = 5.4e-12 + 6 * (unit["ca_off"] - unit["ca_on"]) * 1e-15
    c_b = 2.7e-12 + 6 * (unit["cb_off"] - unit["cb_on"]) * 1e-15
    predicted = math.sqrt(unit["y1_on_ms"] * unit["y2_on_ms"] * 1e-6 / (c_a * c_b)) / (2 * math.pi) / 1e6
    print(f"f_BP {tank['fbp_mhz']:.1f} MHz, equation {predicted:.1f} MHz")
    assert tank["fbp_mhz"] == pytest.approx(predicted, rel=0.04)


def test_kick_fails_below_the_common_mode_condition_and_passes_above(tmp_path):
    jobs, ratios = [], {}
    for load in (0.85, 1.05):
        cand = unit_cell.candidate("ab_050", load_cm=load)
        unit = unit_figures(cand, tmp_path / f"unit{load}")
        ratios[load] = unit["cm_ratio"]
        cand = unit_cell.candidate("ab_050", unit_cap=(unit["ca_on"] * 1e-15, unit["cb_on"] * 1e-15), load_cm=load)
        jobs.append((f"kick{load}", study.study_deck("kick", cand, kit.corner("tt"), 7), ()))
    spice.run_many(jobs, tmp_path)
    figures = {name: study.kick_figures(tmp_path / name) for name, _, _ in jobs}
    print(f"g_cmA g_cmB / (G1 G2): {ratios}; cm_decay: "
          f"{ {name: result['cm_decay'] for name, result in figures.items()} }")
    assert ratios[0.85] < 1 < ratios[1.05]
    assert figures["kick0.85"]["cm_decay"] > 0.5
    assert figures["kick1.05"]["cm_decay"] < 0.5


def test_offset_bench_reads_no_offset_without_mismatch(tmp_path):
    # The unit and the bench are symmetric without mismatch. An offset here points at the netlist.
    cand = core.built_unit()
    deck = study.study_deck("offset_b", cand, kit.corner("tt"), band=1)
    figures = spice.run(deck, tmp_path, study.FIGURES["offset_b"] + ("trim_err_pct",))
    print(f"B {figures['vb_offset_mv']:.2g} mV, A {figures['va_offset_mv']:.2g} mV, "
          f"trim {figures['trim_err_pct']:.3f} %")
    assert abs(figures["vb_offset_mv"]) < 1e-3 and abs(figures["va_offset_mv"]) < 1e-3
    assert abs(figures["trim_err_pct"]) < 0.05


def test_trim_lands_on_one_current_from_above_and_below(tmp_path):
    # Start the band-4 search at 1.5 and 0.75 times the design current
    cand = core.built_unit()
    landed = []
    for factor in (1.5, 0.75):
        start = {**cand, "bias": {**cand["bias"], "iref": factor * cand["bias"]["iref"]}}
        deck = study.study_deck("offset_b", start, kit.corner("tt"), band=1)
        figures = spice.run(deck, tmp_path / f"start{factor}", ("iref_ua", "trim_runs", "trim_err_pct"))
        print(f"from {factor} times: trim {figures['trim_err_pct']:.4f} % after {figures['trim_runs']:.0f} runs "
              f"at {figures['iref_ua']:.2f} uA")
        assert abs(figures["trim_err_pct"]) < 0.05
        assert figures["trim_runs"] < 8
        landed.append(figures["iref_ua"])
    assert landed[0] == pytest.approx(landed[1], rel=2e-3)


# signoff's post step and the chosen unit

def tank_log(folder, gains, skip=()):
    lines = []
    for index, gain in enumerate(gains, 1):
        if index not in skip:
            lines += [f"gain_db_{index} = {gain}", f"phase_deg_{index} = {-index * 0.5}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_post_gives_the_compression_point_of_a_run(tmp_path):
    gains = soft_gain(study.TANK_AMPLITUDES)
    tank_log(tmp_path, gains)
    expected = waveforms.compression_point(study.TANK_AMPLITUDES, gains)
    assert study.post("tank", tmp_path)["p1db_mv"] == pytest.approx(expected)


def test_post_of_a_run_that_stopped_at_the_first_step_past_one_db(tmp_path):
    # soft_gain falls by 1 dB at 30.5 mV, so the run stops after 40 mV, its third step
    gains = soft_gain(study.TANK_AMPLITUDES)
    tank_log(tmp_path, gains[:3])
    expected = waveforms.compression_point(study.TANK_AMPLITUDES, gains)
    assert study.post("tank", tmp_path)["p1db_mv"] == pytest.approx(expected)
    assert study.post("tank", tmp_path)["p1db_mv"] == pytest.approx(60.0 * math.sqrt(10 ** 0.1 - 1), rel=0.03)


def test_tank_steps_stop_just_past_one_db_and_not_just_short():
    def figures(gains):
        return {name: value for index, gain in enumerate(gains, 1)
                for name, value in ((f"gain_db_{index}", gain), (f"phase_deg_{index}", 0.0))}

    amplitudes, gains, _ = waveforms.tank_steps(figures([12.0, 11.0 - 1e-6]), study.TANK_AMPLITUDES)
    assert amplitudes == [10, 25] and len(gains) == 2
    with pytest.raises(waveforms.WaveformError, match="gain_db_3"):
        waveforms.tank_steps(figures([12.0, 11.0 + 1e-6]), study.TANK_AMPLITUDES)


def test_post_fails_on_a_missing_figure_a_flat_curve_or_no_log(tmp_path):
    tank_log(tmp_path, soft_gain(study.TANK_AMPLITUDES)[:2])
    with pytest.raises(study.StudyError, match="gain_db_3"):
        study.post("tank", tmp_path)
    tank_log(tmp_path, soft_gain(study.TANK_AMPLITUDES), skip=(2,))
    with pytest.raises(study.StudyError, match="gain_db_2"):
        study.post("tank", tmp_path)
    tank_log(tmp_path, [12.0] * len(study.TANK_AMPLITUDES))
    with pytest.raises(study.StudyError, match="does not fall"):
        study.post("tank", tmp_path)
    (tmp_path / "run.log").write_text("gain_db_1 = twelve\n")
    with pytest.raises(spice.SimulationError):
        study.post("tank", tmp_path)
    with pytest.raises(study.StudyError, match="cannot read"):
        study.post("tank", tmp_path / "missing")


def kick_files(folder, rate):
    time, value = ringing(rate, start=study.KICK_START)
    for mode in ("cm", "dm"):
        np.savetxt(folder / f"kick_{mode}.txt", np.column_stack([time, value, time, value]))


def test_kick_post_step_judges_both_waveforms(tmp_path):
    kick_files(tmp_path, -2e8)
    figures = study.post("kick", tmp_path)
    assert set(figures) == {"cm_decay", "dm_decay"} and figures["cm_decay"] < 1e-3
    kick_files(tmp_path, 0.5e8)
    assert study.post("kick", tmp_path)["dm_decay"] > 10


def test_kick_post_step_fails_on_missing_or_garbled_waveforms(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read"):
        study.post("kick", tmp_path)
    kick_files(tmp_path, -2e8)
    (tmp_path / "kick_dm.txt").write_text("0 0.6\n1e-9 0.6\n")
    with pytest.raises(study.StudyError, match="columns"):
        study.post("kick", tmp_path)
    (tmp_path / "kick_dm.txt").write_text("0 0.6 0 x\n")
    with pytest.raises(study.StudyError, match="cannot read"):
        study.post("kick", tmp_path)


def test_chosen_unit_needs_its_record(tmp_path):
    with pytest.raises(study.StudyError, match="no chosen unit"):
        study.chosen(tmp_path / "study.json")
    (tmp_path / "study.json").write_text('{"chosen": "ab_050"}')
    with pytest.raises(study.StudyError, match="capacitance"):
        study.chosen(tmp_path / "study.json")


def test_weakest_stage_in_both_orders():
    first = {"swing_mv": 300.0, "sense": "drop", "gm_per_ma": 1.3}
    second = {"swing_mv": 500.0, "sense": "rise", "gm_per_ma": 7.5}
    for stages in ([first, second], [second, first]):
        assert study.weakest(stages) == (first, 1.3)
    inside = {"swing_mv": None, "sense": None, "gm_per_ma": 6.0}
    assert study.weakest([inside, second]) == (second, 6.0)
    assert study.weakest([inside]) == (None, 6.0)
    with pytest.raises(study.StudyError):
        study.weakest([])


def test_mim_side_inverts_the_capacitance():
    for capacitance in (0.5e-12, 5.4e-12):
        assert passives.mim_capacitance(unit_cell.mim_side(capacitance)) == pytest.approx(capacitance, rel=1e-9, abs=0)


# the tank bench against long runs

def fake_tank(bench_gains, long_gain):
    """Stand-ins for ngspice: the bench's steps and a long run's gain at each drive."""
    def run(deck, folder, expected=(), name="run"):
        figures = {}
        for index, gain in enumerate(bench_gains, 1):
            figures[f"gain_db_{index}"], figures[f"phase_deg_{index}"] = gain, 0.0
        return figures

    def run_many(jobs, root, workers=None, keep_errors=False, timeout=None):
        results = {}
        for name, deck, expected in jobs:
            drive = float(name.split("_")[1][:-2])
            shorter = name.startswith("shorter")
            results[name] = {"gain_db_1": long_gain(drive) + (0.01 if shorter else 0.0), "phase_deg_1": 0.0}
        return results
    return run, run_many


def test_tank_check_interpolates_the_long_runs(monkeypatch, tmp_path):
    # the bench falls 1 dB between 25 and 40 mV; the long runs fall as 1 dB at 25 mV on a quadratic
    run, run_many = fake_tank([15.0, 14.5, 13.8], lambda drive: 15.0 - (drive / 25.0) ** 2)
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "run_many", run_many)
    cand = unit_cell.candidate("ab_050_share")
    result = study.tank_check(cand, work=tmp_path)
    bench = waveforms.compression_point([10, 25, 40], [15.0, 14.5, 13.8])
    assert result["bench_mv"] == pytest.approx(bench, rel=1e-12)
    drives = [2.0] + [round(bench * fraction, 3) for fraction in (0.62, 0.7, 0.78, 0.86)]
    assert [step[0] for step in result["long_steps"]] == drives
    # the point lies between two drives, interpolated in the log of the drive
    assert 0.7 * bench < result["long_mv"] < 0.78 * bench
    assert result["long_mv"] == pytest.approx(25.0, rel=0.02)
    assert result["settling"]["shorter_gain_db"] - result["settling"]["gain_db"] == pytest.approx(0.01)


def test_tank_check_of_a_bench_that_does_not_compress_fails(monkeypatch, tmp_path):
    run, run_many = fake_tank([15.0] * 8, lambda drive: 15.0)
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "run_many", run_many)
    with pytest.raises(study.StudyError, match="does not compress"):
        study.tank_check(unit_cell.candidate("ab_050_share"), work=tmp_path)


@pytest.mark.miss("study_tank_reads_high")
def test_tank_bench_against_its_long_runs_at_tt_band_7():
    # the tank bench takes its 10 mV step as the reference and measures 30 ns after each step started
    record = json.loads((Path(__file__).resolve().parent / "cases" / "study_tank_check_tt_b7.json").read_text())
    print(f"tank bench {record['bench_mv']:.2f} mV, long runs of {record['settle_s'] * 1e6:g} us "
          f"{record['long_mv']:.2f} mV")
    assert record["bench_mv"] == pytest.approx(record["long_mv"], abs=0.5)
