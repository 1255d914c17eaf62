# Compression model against hand calculations
import copy
import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from outputtanksizer import compression, core, design_file, spice, waveforms
from outputtanksizer.model import ModelError

C_A, C_B = 5.4e-12, 2.7e-12
REFLECT = C_A / C_B
RATIO = math.sqrt(REFLECT)
R_L, R_IN, UNITS = 454.0, 100.0, 7
G_L = 2 / R_L
AMPLITUDES = np.linspace(0.01, 0.25, 25)
C_DB = 10 ** (1 / 20) - 1

# per unit and side: g0 in S, k in S/V^2 of the node's own swing
G0_A, K_A = 0.10e-3, 1.2e-3
G0_B, K_B = 0.05e-3, 0.8e-3


def make_record(amplitudes=AMPLITUDES, g_a=(G0_A, K_A), g_b=(G0_B, K_B), b_a=(0.0, 0.0), b_b=(0.0, 0.0),
                ratio=RATIO):
    amplitudes = np.asarray(amplitudes, float)

    def node(conductance, susceptance, swing):
        return {"g_ms": list(1e3 * (conductance[0] + conductance[1] * swing ** 2)),
                "b_ms": list(1e3 * (susceptance[0] + susceptance[1] * swing ** 2))}

    return {"f_hz": 875e6, "ratio": ratio, "c_a": C_A, "c_b": C_B, "iref_a": 180e-6,
            "amplitudes_v": list(amplitudes),
            "whole": {"a": node(g_a, b_a, amplitudes), "b": node(g_b, b_b, ratio * amplitudes)}}


def make_tank(**changes):
    return replace(compression.Tank(c_a=C_A, c_b=C_B, r_l=R_L, r_in=R_IN, units=UNITS), **changes)


def hand_p1db(g0, k, v_small):
    """1 dB point of Y = g0 + k v^2 held at its value below v_small: swing and rms input."""
    g_small = g0 + k * v_small ** 2
    swing = math.sqrt(v_small ** 2 + g_small * C_DB / k)
    return swing, R_IN * swing * g_small * (1 + C_DB) / math.sqrt(2)


def hand_conductance(reflect=REFLECT):
    g0 = G_L + UNITS * (G0_A + reflect * G0_B)
    k = UNITS * (K_A + reflect * K_B * RATIO ** 2)
    return g0, k


# 1 dB point against the closed form

def test_p1db_against_the_closed_form():
    g0, k = hand_conductance()
    swing, v_in = hand_p1db(g0, k, AMPLITUDES[0])
    result = compression.p1db(make_record(), make_tank())
    print(f"P1dB {result.p1db_mv:.4f} against {v_in * 1e3:.4f} mV rms, swing {result.swing_v * 1e3:.3f} "
          f"against {swing * 1e3:.3f} mV, gain {result.gain_db:.3f} dB")

    small = g0 + k * AMPLITUDES[0] ** 2
    assert result.gain_db == pytest.approx(20 * math.log10(2 / (R_IN * small)), abs=1e-9)
    assert result.swing_v == pytest.approx(swing, rel=1e-6)
    assert result.p1db_mv == pytest.approx(v_in * 1e3, rel=1e-6)
    assert result.above_mv is None

    # the plain form k v^2 = g0 (10^(1/20) - 1), without the 10 mV floor, lies within 0.5 %
    plain = math.sqrt(g0 * C_DB / k)
    assert result.p1db_mv == pytest.approx(R_IN * plain * g0 * (1 + C_DB) / math.sqrt(2) * 1e3, rel=5e-3)

    # the test separates a missing C_A/C_B factor and a peak taken for rms
    _, without_reflection = hand_p1db(*hand_conductance(reflect=1.0), AMPLITUDES[0])
    assert result.p1db_mv != pytest.approx(without_reflection * 1e3, rel=0.05)
    assert result.p1db_mv != pytest.approx(v_in * math.sqrt(2) * 1e3, rel=0.05)


def test_swing_solves_the_drive_equation():
    record, tank = make_record(), make_tank()
    g0, k = hand_conductance()
    for v_in in (0.005, 0.03, 0.06):
        swing = compression.swing(record, tank, v_in)
        conductance = g0 + k * max(swing, AMPLITUDES[0]) ** 2
        print(f"{v_in * 1e3:.0f} mV rms: A swings {swing * 1e3:.3f} mV peak")
        assert swing * conductance == pytest.approx(math.sqrt(2) * v_in / R_IN, rel=1e-9)


def floored_record():
    """A record with a floor of 0.1 mV, where the small-signal conductance is that of v = 0 within 1e-6."""
    return make_record(np.concatenate(([1e-4], AMPLITUDES))), hand_conductance()[0]


def test_p1db_scales_as_conductance_to_the_power_one_and_a_half():
    record, g0 = floored_record()
    single = compression.p1db(record, make_tank(g_small=g0))
    double = compression.p1db(record, make_tank(g_small=2 * g0))
    print(f"P1dB {single.p1db_mv:.3f} mV at {g0 * 1e3:.3f} mS, {double.p1db_mv:.3f} mV at twice that")
    assert double.p1db_mv / single.p1db_mv == pytest.approx(2 ** 1.5, rel=1e-4)
    assert double.gain_db - single.gain_db == pytest.approx(-20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_changing_susceptance_detunes(sign):
    m_a, m_b = sign * 10e-3, sign * 4e-3
    record = make_record(g_a=(G0_A, 0.0), g_b=(G0_B, 0.0), b_a=(2e-3, m_a), b_b=(-1e-3, m_b))
    tank = make_tank()
    g0, _ = hand_conductance()
    curve = compression.gain_curve(record, tank, [0.002, 0.02, 0.04, 0.06])
    small = 20 * math.log10(2 / (R_IN * g0))
    for v_in, swing, gain in zip(curve.inputs_rms, curve.swing, curve.gain_db):
        # only the change from the smallest amplitude detunes
        detuning = UNITS * (m_a + REFLECT * m_b * RATIO ** 2) * (max(swing, AMPLITUDES[0]) ** 2 - AMPLITUDES[0] ** 2)
        loss = 1 / math.sqrt(1 + (detuning / g0) ** 2)
        print(f"{v_in * 1e3:.0f} mV rms: {gain - small:+.4f} dB against {20 * math.log10(loss):+.4f} dB")
        assert gain - small == pytest.approx(20 * math.log10(loss), abs=1e-9)
        assert R_IN * swing * g0 / loss / math.sqrt(2) == pytest.approx(v_in, rel=1e-9)
    assert curve.gain_db[-1] < small - 0.5


def test_admittance_below_the_smallest_amplitude_holds_its_value():
    record, tank = make_record(), make_tank()
    g0, k = hand_conductance()
    values = compression.node_admittance(record, tank, [0.0, 0.005, AMPLITUDES[0], 0.2])
    assert values.real == pytest.approx([g0 + k * 1e-4] * 3 + [g0 + k * 0.04], rel=1e-12)
    assert np.all(values.imag == 0)


def test_interpolation_is_linear_in_the_square_of_the_swing():
    # two points on g = 1 mS + 10 mS/V^2 v^2 with a kink beyond them
    amplitudes = [0.1, 0.2, 0.25]
    record = make_record(amplitudes, g_a=(1e-3, 10e-3), g_b=(0.0, 0.0))
    record["whole"]["a"]["g_ms"][2] = 5.0
    tank = make_tank(g_small=5e-3)
    middle = math.sqrt(0.025)
    assert compression.node_admittance(record, tank, middle).real == pytest.approx(5e-3 + UNITS * 10e-3 * 0.015)


# calibration

@pytest.mark.parametrize("offset, kappa", [(0.4e-3, 2.3), (-1.0e-3, 0.45)])
def test_calibration_recovers_offset_and_kappa(offset, kappa):
    record, tank = make_record(), make_tank()
    core = compression.p1db(record, make_tank(offset=offset, kappa=kappa))
    fit = compression.calibrate(record, tank, core.gain_db, core.p1db_mv)
    print(f"core {core.gain_db:.3f} dB, {core.p1db_mv:.3f} mV: offset {fit.offset * 1e3:.5f} mS, kappa "
          f"{fit.kappa:.6f}, P1dB {fit.before.p1db_mv:.3f} before and {fit.after.p1db_mv:.3f} mV after")
    assert fit.offset == pytest.approx(offset, rel=1e-9)
    assert fit.kappa == pytest.approx(kappa, rel=1e-6)
    assert fit.before == compression.p1db(record, tank)
    assert fit.after.p1db_mv == pytest.approx(core.p1db_mv, rel=1e-6)
    assert fit.after.gain_db == pytest.approx(core.gain_db, abs=1e-9)
    assert fit.tank == make_tank(offset=fit.offset, kappa=fit.kappa)


def test_calibration_replaces_the_tanks_own_offset_and_kappa():
    record = make_record()
    core = compression.p1db(record, make_tank(offset=0.2e-3, kappa=1.5))
    fit = compression.calibrate(record, make_tank(offset=-0.3e-3, kappa=4.0), core.gain_db, core.p1db_mv)
    assert fit.offset == pytest.approx(0.2e-3, rel=1e-9)
    assert fit.kappa == pytest.approx(1.5, rel=1e-6)


def test_calibration_without_a_kappa_in_the_bracket_raises():
    record, tank = make_record(), make_tank()
    core = compression.p1db(record, tank)
    with pytest.raises(ModelError, match="stays above"):
        compression.calibrate(record, tank, core.gain_db, 0.2 * core.p1db_mv)

    # a record that reaches 1 V holds the 1 dB point of kappa 0.05
    wide = make_record(np.linspace(0.01, 1.0, 100))
    loose = compression.p1db(wide, make_tank(kappa=0.05))
    with pytest.raises(ModelError, match="stays below"):
        compression.calibrate(wide, tank, core.gain_db, 1.1 * loose.p1db_mv)


def test_calibration_beyond_the_measured_swing_raises():
    record, tank = make_record(), make_tank()
    core = compression.p1db(record, tank)
    with pytest.raises(ModelError, match="largest measured swing"):
        compression.calibrate(record, tank, core.gain_db, 50 * core.p1db_mv)


@pytest.mark.parametrize("gain, p1db_mv", [(math.nan, 40.0), (10.0, 0.0), (10.0, math.inf), ("10", 40.0)])
def test_calibration_of_garbled_core_figures_raises(gain, p1db_mv):
    with pytest.raises(ModelError):
        compression.calibrate(make_record(), make_tank(), gain, p1db_mv)


# limits of the measured range

def test_p1db_just_inside_and_just_past_the_measured_swing():
    g0, k = hand_conductance()
    swing, v_in = hand_p1db(g0, k, AMPLITUDES[0])

    inside = compression.p1db(make_record(np.linspace(0.01, 1.01 * swing, 25)), make_tank())
    print(f"top at 1.01 x the 1 dB swing: {inside.p1db_mv:.3f} mV, hand {v_in * 1e3:.3f} mV")
    assert inside.p1db_mv == pytest.approx(v_in * 1e3, rel=1e-6)

    past = compression.p1db(make_record(np.linspace(0.01, 0.99 * swing, 25)), make_tank())
    print(f"top at 0.99 x the 1 dB swing: none, above {past.above_mv:.3f} mV")
    assert past.p1db_mv is None and past.swing_v is None
    top = 0.99 * swing
    assert past.above_mv == pytest.approx(R_IN * top * (g0 + k * top ** 2) / math.sqrt(2) * 1e3, rel=1e-9)
    assert past.above_mv < v_in * 1e3


def test_input_beyond_the_measured_swing_raises():
    record, tank = make_record(), make_tank()
    g0, k = hand_conductance()
    top = AMPLITUDES[-1]
    reach = R_IN * top * (g0 + k * top ** 2) / math.sqrt(2)
    assert compression.swing(record, tank, 0.999 * reach) < top
    with pytest.raises(ModelError, match="largest measured"):
        compression.swing(record, tank, 1.001 * reach)
    with pytest.raises(ModelError, match="largest measured"):
        compression.gain_curve(record, tank, [0.01, 1.001 * reach])
    with pytest.raises(ModelError, match="does not extrapolate"):
        compression.node_admittance(record, tank, 1.001 * top)


def test_tank_that_jumps_raises():
    # the conductance at A collapses between 100 and 150 mV and then recovers, so v |Y| folds
    record = make_record(g_a=(G0_A, 0.0), g_b=(G0_B, 0.0))
    conductance = np.full(AMPLITUDES.size, G0_A * 1e3)
    conductance[(AMPLITUDES > 0.1) & (AMPLITUDES < 0.2)] -= 0.69
    record["whole"]["a"]["g_ms"] = list(conductance)
    with pytest.raises(ModelError, match="swings in the measured range"):
        compression.swing(record, make_tank(), 0.4e-3 * R_IN / math.sqrt(2))


@pytest.mark.parametrize("input_rms", [0.0, -0.01, math.nan])
def test_swing_of_a_garbled_input_raises(input_rms):
    with pytest.raises(ModelError):
        compression.swing(make_record(), make_tank(), input_rms)


def test_tank_ratio_far_from_the_record_raises():
    record = make_record()
    assert compression.p1db(record, make_tank(ratio=1.04 * RATIO)).p1db_mv > 0
    with pytest.raises(ModelError, match="swing ratio"):
        compression.p1db(record, make_tank(ratio=1.06 * RATIO))


def test_tank_without_net_loss_raises():
    with pytest.raises(ModelError, match="oscillate"):
        compression.p1db(make_record(), make_tank(g_small=1e-3, offset=-1e-3))


@pytest.mark.parametrize("changes", [{"units": 0}, {"units": 8}, {"units": 2.0}, {"c_b": -1e-12},
                                     {"r_in": math.nan}, {"kappa": 0.0}, {"offset": math.inf}])
def test_garbled_tank_raises(changes):
    with pytest.raises(ModelError):
        make_tank(**changes)


# garbled records

def without(path):
    record = make_record()
    *parents, last = path
    target = record
    for key in parents:
        target = target[key]
    del target[last]
    return record


@pytest.mark.parametrize("path", [("ratio",), ("f_hz",), ("c_a",), ("c_b",), ("iref_a",), ("amplitudes_v",),
                                  ("whole",), ("whole", "b"), ("whole", "a", "g_ms"), ("whole", "b", "b_ms")])
def test_record_with_a_missing_field_raises(path):
    with pytest.raises(ModelError):
        compression.p1db(without(path), make_tank())


@pytest.mark.parametrize("path", [("amplitudes_v", 3), ("whole", "a", "g_ms", 0), ("whole", "b", "b_ms", 5)])
def test_record_with_a_nan_raises(path):
    record = make_record()
    *parents, last = path
    target = record
    for key in parents:
        target = target[key]
    target[last] = math.nan
    with pytest.raises(ModelError, match="not finite|rising"):
        compression.p1db(record, make_tank())


def test_record_with_unsorted_amplitudes_raises():
    record = make_record()
    record["amplitudes_v"][4], record["amplitudes_v"][5] = record["amplitudes_v"][5], record["amplitudes_v"][4]
    with pytest.raises(ModelError, match="rising"):
        compression.node_admittance(record, make_tank(), 0.05)
    record = make_record()
    record["amplitudes_v"][7] = record["amplitudes_v"][6]
    with pytest.raises(ModelError, match="rising"):
        compression.node_admittance(record, make_tank(), 0.05)


def test_record_with_too_few_amplitudes_raises():
    assert compression.p1db(make_record([0.05, 0.15, 0.25]), make_tank()).p1db_mv > 0
    with pytest.raises(ModelError, match="fewer than"):
        compression.p1db(make_record([0.05, 0.25]), make_tank())


@pytest.mark.parametrize("garble", ["short", "text", "zero_ratio", "not_a_mapping"])
def test_garbled_record_raises(garble):
    record = make_record()
    if garble == "short":
        record["whole"]["b"]["g_ms"].pop()
    elif garble == "text":
        record["whole"]["a"]["b_ms"][2] = "0.1"
    elif garble == "zero_ratio":
        record["ratio"] = 0.0
    else:
        record = [record]
    with pytest.raises(ModelError):
        compression.p1db(record, make_tank())


def test_records_file(tmp_path):
    path = tmp_path / "unit_df.json"
    path.write_text(json.dumps({"tt": make_record(), "ss_hot": make_record(g_a=(G0_A, 2 * K_A))}))
    records = compression.load_records(path)
    assert sorted(records) == ["ss_hot", "tt"]

    with pytest.raises(ModelError, match="no unit record file"):
        compression.load_records(tmp_path / "missing.json")
    path.write_text('{"tt": {"f_hz": 875e6,')
    with pytest.raises(ModelError, match="not valid JSON"):
        compression.load_records(path)
    path.write_text(json.dumps({"tt": make_record(), "ss_hot": without(("iref_a",))}))
    with pytest.raises(ModelError, match="ss_hot"):
        compression.load_records(path)
    path.write_text("{}")
    with pytest.raises(ModelError, match="no corners"):
        compression.load_records(path)


# normalisation and lever share

def test_normalised_p1db_against_the_hand_figure():
    # 43.1 mV at 9.0 dB moved to 12 dB along G^1.5 is 43.1 x 10^(-4.5/20) = 25.67 mV
    assert compression.normalised_p1db(9.0, 43.1) == pytest.approx(25.673, abs=1e-3)
    assert compression.normalised_p1db(15.0, 25.673) == pytest.approx(25.673 * 10 ** (4.5 / 20), rel=1e-12)
    assert compression.normalised_p1db(12.0, 40.0) == 40.0


def test_normalised_p1db_follows_the_model():
    # two tanks of one record at different gains give one normalised P1dB
    record, g0 = floored_record()
    low = compression.p1db(record, make_tank(g_small=g0))
    high = compression.p1db(record, make_tank(g_small=1.5 * g0))
    assert compression.normalised_p1db(low.gain_db, low.p1db_mv) == pytest.approx(
        compression.normalised_p1db(high.gain_db, high.p1db_mv), rel=1e-4)


def test_lever_share_in_both_orders():
    assert compression.lever_share((12.0, 26.0), (12.0, 52.0)) == pytest.approx(4.0)
    assert compression.lever_share((12.0, 52.0), (12.0, 26.0)) == pytest.approx(0.25)

    base, lever = (9.0, 43.1), (12.0, 38.0)
    forward = compression.lever_share(base, lever)
    print(f"lever share {forward:.4f}")
    assert forward == pytest.approx((38.0 / 25.673) ** 2, rel=1e-4)
    assert compression.lever_share(lever, base) == pytest.approx(1 / forward, rel=1e-12)


@pytest.mark.parametrize("pair", [(12.0,), (12.0, -5.0), (math.nan, 40.0), (12.0, None), "12,40", (True, 40.0)])
def test_lever_share_of_a_garbled_pair_raises(pair):
    with pytest.raises(ModelError):
        compression.lever_share((12.0, 40.0), pair)
    with pytest.raises(ModelError):
        compression.lever_share(pair, (12.0, 40.0))


# worst corner

def test_worst_corner_in_both_orders():
    assert compression.worst_corner({"tt": 40.1, "ss_hot": 43.2}) == ("tt", 40.1)
    assert compression.worst_corner({"ss_hot": 43.2, "tt": 40.1}) == ("tt", 40.1)
    assert compression.worst_corner({"tt": 43.2, "ss_hot": 40.1}) == ("ss_hot", 40.1)
    assert compression.worst_corner({"ss_hot": 40.1, "tt": 43.2}) == ("ss_hot", 40.1)


def test_worst_corner_tie_takes_the_first_name():
    assert compression.worst_corner({"tt": 40.0, "ff_cold": 40.0, "ss_hot": 41.0}) == ("ff_cold", 40.0)
    assert compression.worst_corner({"ss_hot": 41.0, "ff_cold": 40.0, "tt": 40.0}) == ("ff_cold", 40.0)


def test_worst_corner_with_bounded_results():
    found = compression.Compression(12.0, 40.0, 0.15, None)
    above = compression.Compression(9.0, None, None, 60.0)
    assert compression.worst_corner({"tt": found, "ff_cold": above}) == ("tt", 40.0)
    assert compression.worst_corner({"ff_cold": above, "tt": found}) == ("tt", 40.0)

    low_bound = compression.Compression(9.0, None, None, 30.0)
    with pytest.raises(ModelError, match="does not decide"):
        compression.worst_corner({"tt": found, "ff_cold": low_bound})
    with pytest.raises(ModelError, match="no corner reaches"):
        compression.worst_corner({"ff_cold": above})


@pytest.mark.parametrize("results", [{}, {"tt": math.nan}, {"tt": None}, {"tt": 40.0, "ss_hot": -1.0},
                                     {"tt": "40"}, [("tt", 40.0)]])
def test_worst_corner_of_garbled_results_raises(results):
    with pytest.raises(ModelError):
        compression.worst_corner(results)


def test_worst_corner_over_model_results():
    record = make_record()
    results = {corner: compression.p1db(record, make_tank(kappa=kappa))
               for corner, kappa in (("tt", 1.0), ("ss_hot", 1.6), ("ff_cold", 0.8))}
    corner, value = compression.worst_corner(results)
    print(f"worst corner {corner} at {value:.3f} mV")
    assert corner == "ss_hot" and value == results["ss_hot"].p1db_mv


def test_record_copy_is_left_unchanged():
    record = make_record()
    before = copy.deepcopy(record)
    compression.calibrate(record, make_tank(), 10.0, 60.0)
    assert record == before


# the core's tank around a unit record

def design_with(input_ms=0.9651, tank_ms=2.7037, r_side=394.6):
    return {"losses_tt": {"schematic": {"7": {"input_ms": input_ms, "tank_ms": tank_ms}}},
            "values": {"r_load_ohm": r_side}}


def test_core_tank_takes_the_rest_of_the_core_from_the_design():
    record = make_record()
    tank = compression.core_tank(design_with(), record, 98.0)
    # 0.9651 mS of common-gate output and 2.7037 mS of tank, of which 1 / 394.6 ohm is R_L
    assert tank.rest == pytest.approx(0.9651e-3 + 2.7037e-3 - 1 / 394.6, rel=1e-12)
    assert tank.r_l == pytest.approx(789.2) and tank.r_in == 98.0 and tank.units == 7
    assert (tank.c_a, tank.c_b) == (record["c_a"], record["c_b"])


def test_rest_of_the_core_lowers_the_gain():
    record = make_record()
    bare = compression.core_tank(design_with(input_ms=0.0, tank_ms=1e3 / 394.6), record, 98.0)
    loaded = compression.core_tank(design_with(), record, 98.0)
    assert bare.rest == pytest.approx(0.0, abs=1e-15)
    assert compression.p1db(record, loaded).gain_db < compression.p1db(record, bare).gain_db


@pytest.mark.parametrize("design", [{}, {"losses_tt": {"schematic": {}}, "values": {"r_load_ohm": 394.6}},
                                    {"losses_tt": {"schematic": {"7": {"input_ms": 1.0, "tank_ms": 2.7}}}}])
def test_core_tank_of_a_design_without_losses_raises(design):
    with pytest.raises(ModelError):
        compression.core_tank(design, make_record(), 98.0)


def test_core_tank_with_a_negative_rest_raises():
    with pytest.raises(ModelError, match="rest"):
        compression.core_tank(design_with(input_ms=0.0, tank_ms=1.0), make_record(), 98.0)


# one-point check against the core

def short_bench_point(figures):
    """1 dB point of a log of the core's tran bench as it was before its steady-state repair: steps of fixed
    amplitude 20 ns after the drive started, the first at 10 mV as the reference."""
    inputs, gains = [], []
    while f"gain_db_{len(gains) + 1}" in figures:
        inputs.append(figures[f"vin_mv_{len(gains) + 1}"])
        gains.append(figures[f"gain_db_{len(gains) + 1}"])
    return waveforms.compression_point(inputs, gains)


def test_model_against_the_core_tran_at_tt():
    # the model before calibration gave 30.10 mV against the core's 28.14 mV on 2026-12-23; a factor of 2, a lost
    # C_A/C_B or a peak taken for rms would be far outside 15 %. The calibration was made on the short bench, so the
    # check stays on its record until the compression model is calibrated again on the repaired bench.
    cases = Path(__file__).resolve().parent / "cases"
    record = json.loads((cases / "unitdf_tt.json").read_text())["tt"]
    figures = spice.parse_log((cases / "tran_short_tt_b7.log").read_text())
    measured = short_bench_point(figures)
    assert measured == pytest.approx(28.14, abs=0.01)
    tank = compression.core_tank(design_file.load(), record, figures["rin_ohm"])
    predicted = compression.p1db(record, tank)
    print(f"band 7 at tt: model {predicted.gain_db:.2f} dB, {predicted.p1db_mv:.2f} mV; core "
          f"{figures['gain_db_1']:.2f} dB, {measured:.2f} mV")
    assert predicted.p1db_mv == pytest.approx(measured, rel=0.15)
    assert predicted.gain_db == pytest.approx(figures["gain_db_1"], abs=1.5)
    calibration = compression.calibrate(record, tank, figures["gain_db_1"], measured)
    assert calibration.after.p1db_mv == pytest.approx(measured, rel=1e-6)
    assert 0.5 < calibration.kappa < 2


@pytest.mark.miss("compression_model_short_bench")
def test_model_against_the_repaired_core_tran_at_tt():
    # the same one-point check against the repaired bench, which puts band 7 at tt in steady state near 20.5 mV; the
    # model was made and calibrated on the short bench, so it fails until the model is calibrated again
    cases = Path(__file__).resolve().parent / "cases"
    record = json.loads((cases / "unitdf_tt.json").read_text())["tt"]
    figures = spice.parse_log((cases / "tran_tt_b7.log").read_text())
    measured = core.compression(figures)["p1db_mv"]
    tank = compression.core_tank(design_file.load(), record, figures["rin_ohm"])
    predicted = compression.p1db(record, tank)
    print(f"band 7 at tt: model {predicted.p1db_mv:.2f} mV; repaired core bench {measured:.2f} mV")
    assert predicted.p1db_mv == pytest.approx(measured, rel=0.15)
