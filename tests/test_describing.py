# Describing-function bench of the unit: measurement code, parse and one run at tt
import math
import re

import numpy as np
import pytest

from conftest import ROOT
from outputtanksizer import benches, cli, describing, kit, passives, spice, study, unit_cell, waveforms

FIXTURE = ROOT / "tests" / "cases" / "unit_df_tt.txt"
FREQUENCY = 876.3e6


@pytest.fixture(scope="module")
def cand():
    return benches.source()


def samples(periods=2, points=64, start=1.0, frequency=FREQUENCY):
    """A uniform window of whole periods from start periods on, both ends included."""
    return (start + np.arange(periods * points + 1) / points) / frequency


def current(time, in_phase, quadrature, frequency=FREQUENCY):
    phase = 2 * np.pi * frequency * time
    # a DC part and harmonics, which the fundamental must ignore
    return (3e-6 + in_phase * np.sin(phase) + quadrature * np.cos(phase) + 0.4e-6 * np.sin(2 * phase)
            - 0.2e-6 * np.cos(3 * phase))


# fundamental

@pytest.mark.parametrize("in_phase, quadrature", [(1.5e-6, -4e-6), (-1.5e-6, 4e-6), (4e-6, 1.5e-6)])
def test_fundamental_of_a_known_current(in_phase, quadrature):
    time = samples()
    result = waveforms.fundamental(time, current(time, in_phase, quadrature), FREQUENCY)
    print(f"in phase {result[0]:.4e} for {in_phase:.4e}, quadrature {result[1]:.4e} for {quadrature:.4e}")
    assert result == pytest.approx((in_phase, quadrature), rel=1e-9, abs=1e-16)


def test_fundamental_over_one_and_over_five_periods_agree():
    one, five = samples(periods=1, points=32), samples(periods=5, points=64, start=3.0)
    assert waveforms.fundamental(one, current(one, 2e-6, 1e-6), FREQUENCY) == \
        pytest.approx(waveforms.fundamental(five, current(five, 2e-6, 1e-6), FREQUENCY), rel=1e-9)


def test_fundamental_window_just_inside_and_just_past_whole_periods():
    time = samples()
    for factor, fails in ((1 + 0.9e-3 / 2, False), (1 + 1.1e-3 / 2, True), (1 - 1.1e-3 / 2, True)):
        stretched = time[0] + (time - time[0]) * factor
        if fails:
            with pytest.raises(waveforms.WaveformError, match="whole number"):
                waveforms.fundamental(stretched, current(stretched, 1e-6, 0), FREQUENCY)
        else:
            waveforms.fundamental(stretched, current(stretched, 1e-6, 0), FREQUENCY)


def test_fundamental_refuses_short_garbled_or_mismatched_input():
    time = samples()
    value = current(time, 1e-6, 1e-6)
    with pytest.raises(waveforms.WaveformError, match="too few"):
        waveforms.fundamental(time[:15], value[:15], FREQUENCY)
    with pytest.raises(waveforms.WaveformError, match="too few"):
        short = samples(periods=2, points=7)
        waveforms.fundamental(short, current(short, 1e-6, 0), FREQUENCY)
    with pytest.raises(waveforms.WaveformError, match="one length"):
        waveforms.fundamental(time, value[:-1], FREQUENCY)
    with pytest.raises(waveforms.WaveformError, match="one length"):
        waveforms.fundamental(time, np.column_stack([value, value]), FREQUENCY)
    garbled = value.copy()
    garbled[40] = np.nan
    with pytest.raises(waveforms.WaveformError, match="not a number"):
        waveforms.fundamental(time, garbled, FREQUENCY)
    uneven = time.copy()
    uneven[40] += 0.1 * (time[1] - time[0])
    with pytest.raises(waveforms.WaveformError, match="uniform"):
        waveforms.fundamental(uneven, value, FREQUENCY)
    with pytest.raises(waveforms.WaveformError, match="uniform"):
        waveforms.fundamental(time[::-1], value, FREQUENCY)
    for frequency in (0.0, -FREQUENCY, math.nan):
        with pytest.raises(waveforms.WaveformError, match="frequency"):
            waveforms.fundamental(time, value, frequency)


def test_against_a_delayed_drive_in_both_senses():
    time = samples(periods=4)
    for shift in (-90.0, 90.0):
        drive = np.sin(2 * np.pi * FREQUENCY * time + math.radians(shift))
        lead = np.cos(2 * np.pi * FREQUENCY * time + math.radians(shift))
        value = 2e-6 * drive - 5e-6 * lead
        parts = waveforms.against(*waveforms.fundamental(time, value, FREQUENCY), shift)
        assert parts == pytest.approx((2e-6, -5e-6), rel=1e-9)
    # a swapped sense turns the conductance over
    drive = np.sin(2 * np.pi * FREQUENCY * time - math.pi / 2)
    parts = waveforms.against(*waveforms.fundamental(time, 2e-6 * drive, FREQUENCY), 90.0)
    assert parts == pytest.approx((-2e-6, 0), abs=1e-15)


# tank and deck

def test_drive_ratio_by_hand(cand):
    unit_a, unit_b = cand["tank"]["unit_cap"]
    side_a, side_b = cand["tank"]["c_a"] * 1e6, cand["tank"]["c_b"] * 1e6
    c_a = 1.5e-15 * side_a ** 2 + 40e-18 * 4 * side_a + 7 * unit_a
    c_b = 1.5e-15 * side_b ** 2 + 40e-18 * 4 * side_b + 7 * unit_b
    assert describing.tank_capacitance(cand) == pytest.approx((c_a, c_b), rel=1e-12)
    assert describing.drive_ratio(cand) == pytest.approx(math.sqrt(c_a / c_b), rel=1e-12)
    print(f"C_A {c_a * 1e12:.4f} pF, C_B {c_b * 1e12:.4f} pF, r {describing.drive_ratio(cand):.4f}")


def test_bench_holds_the_bare_unit_and_no_library_cell(cand):
    text = describing.bench(cand)
    assert text.startswith("* describing-function conductance")
    assert ".lib" not in text
    for cell in ("unit_ab", "gm_ab", "load_ab"):
        assert not re.search(rf"^\.subckt {cell} ", text, re.M), cell
    bare = text.split(".subckt unit_ab_bare ", 1)[1].split(".ends unit_ab_bare", 1)[0]
    assert "Xg1 " in bare and "gm_ab_bare" in bare
    assert "Xla " not in bare and "Xlb " not in bare and "load_ab" not in bare
    assert "Xdf df_ap df_an df_bp df_bn vbn vbpa vbpb endut pd vdd vss unit_ab" in text
    assert "Xbare bare_ap bare_an bare_bp bare_bn vbn vbpa vbpb endut pd vdd vss unit_ab_bare" in text
    assert text.count("\ntran ") == 1
    # every amplitude step of every driven node is a sine of its own, in series
    assert text.count("\nVdf_ap") == len(describing.AMPLITUDES)
    assert text.count("\nVpa_bp") == 1
    for figure in ("ga0_ms", "gb0_ms", "ga_change_pct", "gb_change_pct", "ratio_measured", "iref_ua"):
        assert f'echo "{figure} = ' in text, figure


def test_the_bare_unit_comes_from_the_unit_template(cand):
    unit = unit_cell.unit_netlist(cand)
    whole = unit.split(".subckt unit_ab ", 1)[1].split(".ends unit_ab", 1)[0]
    bare = describing.bench(cand).split(".subckt unit_ab_bare ", 1)[1].split(".ends unit_ab_bare", 1)[0]
    kept = [line for line in whole.splitlines() if not line.startswith(("Xla ", "Xlb ", "* load cells"))]
    assert bare.replace("gm_ab_bare", "gm_ab").splitlines() == kept


def test_bench_needs_the_change_amplitude(cand):
    with pytest.raises(describing.DescribingError, match="200 mV"):
        describing.bench(cand, amplitudes=(0.01, 0.1, 0.25))


def test_views_hold_the_bench(cand, tmp_path):
    paths = study.write_views(cand, tmp_path / "netlist", tmp_path / "benches")
    assert tmp_path / "benches" / "unit_df.sp" in paths
    assert (tmp_path / "benches" / "unit_df.sp").read_text() == describing.bench(cand)


def test_command_refuses_an_unknown_corner():
    with pytest.raises(SystemExit):
        cli.main(["unitdf", "--corner", "nokit"])


# parse of a run's log

def fixture_text():
    return FIXTURE.read_text()


def test_parse_of_a_real_log(cand):
    figures = describing.parse(fixture_text())
    print(f"{len(figures)} figures, f_BP {figures['fbp_mhz']} MHz, ga0 {figures['ga0_ms']} mS")
    assert figures["quadrature_deg"] == -90 and figures["phase_measured_deg"] < 0
    assert figures["ga0_ms"] == figures["ga_ms_1"] and figures["gb0_ms"] == figures["gb_ms_1"]
    change = (figures["ga_ms_8"] / figures["ga_ms_1"] - 1) * 100
    assert figures["ga_change_pct"] == pytest.approx(change, rel=1e-4)
    row = describing.entry(figures, cand)
    assert row["f_hz"] == figures["drive_hz"] and row["iref_a"] == pytest.approx(figures["iref_ua"] * 1e-6)
    assert row["whole"]["a"]["g_ms"][0] == figures["ga_ms_1"]
    assert row["bare"]["b"]["b_ms"][-1] == figures["bare_bb_ms_9"]
    assert row["one_pair"]["b"]["g_ms"][2] == figures["pair_gb_ms_3"]
    assert row["ac"]["whole"]["a"]["g_ms"] == figures["ga_ac_ms"]
    assert len(row["whole"]["b"]["g_ms"]) == len(row["amplitudes_v"]) == len(describing.AMPLITUDES)
    text = describing.table({"tt": row})
    assert text.startswith("tt: f_BP") and len(text.splitlines()) == len(describing.AMPLITUDES) + 3


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^gb_ms_4 = .*\n", "", text, flags=re.M), "gb_ms_4"),
    (lambda text: re.sub(r"^bare_ga_ac_ms = .*$", "bare_ga_ac_ms = nan", text, flags=re.M), "nan"),
    (lambda text: re.sub(r"^pair_ba_ms_2 = .*$", "pair_ba_ms_2 = -", text, flags=re.M), "not a number"),
    (lambda text: re.sub(r"^ga0_ms = .*$", "ga0_ms = ", text, flags=re.M), "ga0_ms"),
    (lambda text: re.sub(r"^amplitude_mv_3 = .*$", "amplitude_mv_3 = 60.0", text, flags=re.M), "60 mV"),
    (lambda text: re.sub(r"^quadrature_deg = .*$", "quadrature_deg = 90", text, flags=re.M), "tank"),
    (lambda text: re.sub(r"^quadrature_deg = .*$", "quadrature_deg = 0", text, flags=re.M), "90 degrees"),
    (lambda text: text + "Error: RHS invalid\n", "reported"),
])
def test_parse_fails_on_a_missing_or_garbled_figure(edit, message):
    with pytest.raises(describing.DescribingError, match=message):
        describing.parse(edit(fixture_text()))


# the deck's sums against the fundamental of the currents that it wrote

def written_run(folder, figures, amplitudes=(0.01, 0.2)):
    """Currents of a made-up run with known conductances, and the figures that the deck would print."""
    frequency, delay, ratio = figures["drive_hz"], figures["b_delay_s"], figures["ratio"]
    period_samples = describing.SEGMENT_PERIODS * describing.POINTS
    time = np.arange(len(amplitudes) * period_samples + 1) / (describing.POINTS * frequency)
    # a sample at the end of a step still belongs to it
    segment = np.clip((np.arange(time.size) - 1) // period_samples, 0, len(amplitudes) - 1)
    columns = [(name, node) for name, _, driven in describing.DUTS for node in driven]
    data = []
    for number, (name, node) in enumerate(columns):
        g = (number + 1) * 0.01e-3 * (1 + segment)
        b = -(number + 2) * 0.3e-3 * np.ones(time.size)
        peak = np.asarray(amplitudes)[segment] * (1 if node == "a" else ratio)
        shift = 0 if node == "a" else -2 * np.pi * frequency * delay + (np.pi if figures["quadrature_deg"] > 0 else 0)
        phase = 2 * np.pi * frequency * time + shift
        data += [time, peak * (g * np.sin(phase) + b * np.cos(phase))]
        for index in range(1, len(amplitudes) + 1):
            label = f"{describing.PREFIXES[name]}{{}}{node}_ms_{index}"
            figures[label.format("g")] = float(f"{(number + 1) * 0.01 * index:.6g}")
            figures[label.format("b")] = float(f"{-(number + 2) * 0.3:.6g}")
    np.savetxt(folder / "unit_df.txt", np.column_stack(data))
    return figures


def test_windows_lie_on_the_settled_periods_of_each_step():
    points, segment = describing.POINTS, describing.SEGMENT_PERIODS
    assert describing.windows(2) == [(describing.SETTLE_PERIODS * points, segment * points),
                                     ((segment + describing.SETTLE_PERIODS) * points, 2 * segment * points)]


@pytest.mark.parametrize("quadrature", [-90, 90])
def test_check_waveforms_passes_the_deck_and_fails_a_wrong_figure(tmp_path, quadrature):
    base = {"drive_hz": FREQUENCY, "b_delay_s": 0.25 / FREQUENCY, "ratio": 1.1129, "quadrature_deg": quadrature}
    figures = written_run(tmp_path, dict(base))
    assert describing.check_waveforms(tmp_path, figures, (0.01, 0.2)) < 1e-5
    for name, scale in (("pair_gb_ms_2", 1.01), ("ga_ms_1", -1), ("bare_ba_ms_1", 1.001)):
        wrong = {**figures, name: figures[name] * scale}
        with pytest.raises(describing.DescribingError, match=name):
            describing.check_waveforms(tmp_path, wrong, (0.01, 0.2))

    # B in the other sense, or half a period late, turns its conductance over
    for change in ({"quadrature_deg": -quadrature}, {"b_delay_s": 0.75 / FREQUENCY}):
        with pytest.raises(describing.DescribingError, match="gb_ms_1"):
            describing.check_waveforms(tmp_path, {**figures, **change}, (0.01, 0.2))


def test_check_waveforms_fails_on_missing_short_or_garbled_files(tmp_path):
    base = {"drive_hz": FREQUENCY, "b_delay_s": 0.25 / FREQUENCY, "ratio": 1.1129, "quadrature_deg": -90}
    figures = written_run(tmp_path, dict(base))
    with pytest.raises(describing.DescribingError, match="fewer"):
        describing.check_waveforms(tmp_path, figures, (0.01, 0.2, 0.25))
    data = np.loadtxt(tmp_path / "unit_df.txt")
    np.savetxt(tmp_path / "unit_df.txt", data[:, :-2])
    with pytest.raises(describing.DescribingError, match="columns"):
        describing.check_waveforms(tmp_path, figures, (0.01, 0.2))
    (tmp_path / "unit_df.txt").write_text("0 1e-6 x\n")
    with pytest.raises(describing.DescribingError, match="cannot read"):
        describing.check_waveforms(tmp_path, figures, (0.01, 0.2))
    (tmp_path / "unit_df.txt").unlink()
    with pytest.raises(describing.DescribingError, match="cannot read"):
        describing.check_waveforms(tmp_path, figures, (0.01, 0.2))


# one run at tt against a second simulation

def test_deck_at_tt_against_the_ac_admittance_and_the_tank(cand, tmp_path):
    corner = kit.corner("tt")
    print("running unit_df at tt; about 30 s on one core")
    log = spice.run(describing.deck(cand, corner), tmp_path / "df", (), "run")
    figures = describing.parse((tmp_path / "df" / "run.log").read_text())
    assert set(log) <= set(figures) | {"fbp", "swing_at_fbp", "phase_at_fbp", "ftrim", "trim_runs"}
    worst = describing.check_waveforms(tmp_path / "df", figures)
    print(f"deck's sums against the written currents: {worst:.1e} of |Y|")

    # the 10 mV describing function against the .ac admittance of the same units at the same bias
    for prefix, node in (("", "a"), ("bare_", "a"), ("bare_", "b"), ("pair_", "a"), ("pair_", "b"), ("", "b")):
        g, b = figures[f"{prefix}g{node}_ms_1"], figures[f"{prefix}b{node}_ms_1"]
        g_ac, b_ac = figures[f"{prefix}g{node}_ac_ms"], figures[f"{prefix}b{node}_ac_ms"]
        print(f"{prefix or 'whole_'}{node}: {g:.5f} / {g_ac:.5f} mS in phase, {b:.4f} / {b_ac:.4f} mS quadrature")
        assert b == pytest.approx(b_ac, rel=0.01)
        if (prefix, node) == ("", "b"):
            # the whole unit's conductance at B nearly cancels, so it is held to 1 % of its admittance
            assert abs(g - g_ac) < 0.01 * math.hypot(g_ac, b_ac)
        else:
            assert g == pytest.approx(g_ac, rel=0.03)

    # the tank's swing ratio against the capacitors and the schematic unit's own capacitance
    caps = spice.run(study.study_deck("capacitance", cand, corner), tmp_path / "cap", ("ca_on", "cb_on"))
    c_a = passives.mim_capacitance(cand["tank"]["c_a"]) + 7 * caps["ca_on"] * 1e-15
    c_b = passives.mim_capacitance(cand["tank"]["c_b"]) + 7 * caps["cb_on"] * 1e-15
    print(f"B/A {figures['ratio_measured']:.4f} at {figures['phase_measured_deg']:+.3f} deg; "
          f"sqrt(C_A/C_B) {math.sqrt(c_a / c_b):.4f} with the schematic unit, drive {figures['ratio']:.4f}")
    assert figures["ratio_measured"] == pytest.approx(math.sqrt(c_a / c_b), rel=0.02)
    assert figures["ratio_measured"] == pytest.approx(figures["ratio"], rel=0.08)
    assert figures["ratio"] == pytest.approx(describing.drive_ratio(cand), rel=1e-5)
    assert abs(abs(figures["phase_measured_deg"]) - 90) < 1
    assert math.copysign(90, figures["phase_measured_deg"]) == figures["quadrature_deg"]
    assert figures["b_delay_s"] * figures["drive_hz"] == pytest.approx(0.25, rel=1e-4)
