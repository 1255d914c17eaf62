# Core tran bench: amplitude steps, 1 dB point and post step
import math
from pathlib import Path

import pytest

from outputtanksizer import core, kit, sizing, spice, study

FIXTURE = Path(__file__).resolve().parent / "cases" / "tran_ss_hot_b7.log"


def steps(gains, amplitudes=core.TRAN_AMPLITUDES):
    figures = {}
    for index, gain in enumerate(gains, 1):
        figures[f"vin_mv_{index}"] = float(amplitudes[index - 1])
        figures[f"gain_db_{index}"] = gain
    return figures


# amplitude steps and 1 dB point

def test_one_db_point_by_hand():
    # drops of 0.4 and 1.2 dB at 20 and 30 mV put the point at 20 x 1.5^0.75 on the log scale
    result = core.compression(steps([14.0, 13.6, 12.8]))
    assert result["p1db_bound"] == 0.0
    assert result["p1db_mv"] == pytest.approx(20 * 1.5 ** 0.75, rel=1e-9)


def test_steps_stop_at_the_first_gain_one_db_down():
    inputs, gains, compressed = core.compression_steps(steps([14.0, 13.5, 12.9, 12.0]))
    assert compressed and inputs == [10, 20, 30] and gains == [14.0, 13.5, 12.9]


def test_drop_just_short_of_one_db_is_not_a_point():
    gains = [14.0] + [14.0 - 0.999] * (len(core.TRAN_AMPLITUDES) - 1)
    result = core.compression(steps(gains))
    assert result == {"p1db_mv": float(core.TRAN_AMPLITUDES[-1]), "p1db_bound": 1.0}


def test_drop_just_past_one_db_is_a_point():
    result = core.compression(steps([14.0, 13.5, 14.0 - 1.001]))
    assert result["p1db_bound"] == 0.0
    assert 20 < result["p1db_mv"] < 30


def test_a_gain_that_rises_is_no_compression():
    gains = [14.0 + 0.1 * index for index in range(len(core.TRAN_AMPLITUDES))]
    assert core.compression(steps(gains))["p1db_bound"] == 1.0


def test_run_that_stops_early_without_compression_fails():
    with pytest.raises(sizing.SizingError, match="without a gain"):
        core.compression(steps([14.0, 13.8, 13.5]))


def test_single_step_fails():
    with pytest.raises(sizing.SizingError, match="too few"):
        core.compression(steps([14.0]))


def test_step_with_another_drive_fails():
    figures = steps([14.0, 13.5, 12.8])
    figures["vin_mv_2"] = 25.0
    with pytest.raises(sizing.SizingError, match="drove 25"):
        core.compression(figures)
    del figures["vin_mv_2"]
    with pytest.raises(sizing.SizingError, match="drove None"):
        core.compression(figures)


# post step on a log

def test_post_reads_a_real_run():
    # a band-7 run at ss_hot on the schematic: 13.79 dB at 10 mV, 1.52 dB down at 40 mV
    figures = spice.parse_log(FIXTURE.read_text())
    inputs, gains, compressed = core.compression_steps(figures)
    assert compressed and inputs == [10, 20, 30, 40]
    assert core.compression(figures)["p1db_mv"] == pytest.approx(31.26, abs=0.01)
    # the fundamental's gain at 10 mV against the same run's .ac gain at f_BP: a factor of 2 would be 6 dB
    assert figures["gain_db_1"] == pytest.approx(figures["gain_db"], abs=0.3)


def test_post_on_a_folder(tmp_path):
    (tmp_path / "run.log").write_text(FIXTURE.read_text())
    assert core.post(tmp_path)["p1db_mv"] == pytest.approx(31.26, abs=0.01)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("gain_db_2 = ", "gain_db_2 = x"), "not a number"),
    (lambda text: text.replace("gain_db_1 = ", "gain_one = "), "gain_db_1"),
    (lambda text: text + "Error: measure failed\n", "ngspice reported"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("gain_db_4")), "without"),
])
def test_post_fails_on_a_garbled_log(tmp_path, change, message):
    (tmp_path / "run.log").write_text(change(FIXTURE.read_text()))
    with pytest.raises(sizing.SizingError, match=message):
        core.post(tmp_path)


def test_post_fails_without_a_log(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        core.post(tmp_path)


# the deck

def test_tran_deck_drives_through_the_common_gate_stage():
    deck = core.bench(sizing.load(), "tran")
    assert "Xdut inp inn outp outn en1 en2 en4 pd ibu ibc vcg vcm vdd vss bpamp" in deck
    assert "alter @iibu[dc] = $&current" in deck
    assert "alter @vinn[sin]" in deck
    for index, amplitude in enumerate(core.TRAN_AMPLITUDES, 1):
        assert f'echo "vin_mv_{index} = {amplitude}"' in deck


def test_tran_table_marks_a_bound_and_a_failed_run():
    results = {"tran_tt_b7": {"iref_ua": 190.0, "idd_ma": 16.0, "fbp_mhz": 877.0, "gain_db": 16.0,
                              "p1db_mv": 200.0, "p1db_bound": 1.0},
               "tran_tt_b1": {"error": "did not converge"}}
    text = core.tran_table(results, "tt", bands=(1, 7))
    assert "simulation failed: did not converge" in text
    assert ">  200.0" in text


def test_tran_at_tt_band_7(tmp_path):
    design = sizing.load()
    results = core.run(design, ["tt"], work=tmp_path, name="tran", bands=(7,))
    figures = results["tran_tt_b7"]
    assert "error" not in figures, figures.get("error")
    print(core.tran_table(results, "tt", bands=(7,)))
    assert abs(figures["trim_err_pct"]) < 0.05
    assert figures["fbp_mhz"] == pytest.approx(875, rel=0.05)
    assert figures["gain_db_1"] == pytest.approx(figures["gain_db"], abs=0.3)
    assert 10 < figures["p1db_mv"] < 200 and figures["p1db_bound"] == 0.0
