import os
import stat

import pytest

from outputtanksizer import kit, spice


def test_spec_corners_follow_the_limits():
    corners = kit.spec_corners()
    assert list(corners) == ["tt", "ss_hot", "ff_cold"]
    assert corners["ss_hot"] == kit.Corner("ss_hot", "ss", 1.08, 85, "wcs", "wcs")


def test_unknown_corner_name_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corner("nokit")


def test_unknown_process_section_fails():
    with pytest.raises(kit.KitError, match="mos_nokit"):
        kit.model_lines(kit.Corner("nokit", "nokit", 1.2, 27))


def test_unknown_passive_corner_fails():
    with pytest.raises(kit.KitError, match="res_nokit"):
        kit.model_lines(kit.Corner("tt", "tt", 1.2, 27, res="nokit"))


def test_model_lines_name_every_section():
    lines = kit.model_lines(kit.corner("ff_cold"))
    assert [line.split()[-1] for line in lines] == ["mos_ff", "res_bcs", "cap_bcs"]
    assert all(os.path.isfile(line.split()[1]) for line in lines)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.pdk_root()


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not installed"):
        kit.pdk_root()


def test_garbled_limits_file_fails(tmp_path):
    bad = tmp_path / "limits.toml"
    bad.write_text("[[corner]\nname = tt")
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.spec_corners(bad)


def test_limits_without_corners_fail(tmp_path):
    empty = tmp_path / "limits.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(kit.KitError, match="no corner"):
        kit.spec_corners(empty)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="not on PATH"):
        spice.run("* empty\n.end\n", tmp_path / "run")


def fake_ngspice(monkeypatch, tmp_path, script):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    monkeypatch.setattr(spice.KitNgspice, "spice_exe", [str(fake)])


def test_ngspice_that_crashes_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, "exit 3")
    with pytest.raises(spice.SimulationError, match="no log|exited with 3"):
        spice.run("* empty\n.end\n", tmp_path / "run", ["x"])


def test_figures_are_read():
    assert spice.parse_log("gm_ms = 4.25\nitail_ma=-0.9\n", ["gm_ms"]) == {"gm_ms": 4.25, "itail_ma": -0.9}


@pytest.mark.parametrize("log, message", [
    ("gm_ms = four\n", "not a number"),
    ("gm_ms = nan\n", "nan"),
    ("Error on line 3: could not find a valid modelname\ngm_ms = 1\n", "ngspice reported"),
    ("itail_ma = 1\n", "no figure gm_ms"),
    ("", "no figure gm_ms"),
])
def test_garbled_logs_fail(log, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.parse_log(log, ["gm_ms"])


def test_deck_error_fails(tmp_path):
    deck = "* bad device\n" + kit.header(kit.corner("tt")) + "XM1 d g 0 0 nokit_nmos w=1u l=0.13u\n.op\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path / "run", ["gm"])


def test_each_run_has_its_own_folder_and_one_thread(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n"
    results = spice.run_many([("one", deck, ["vb"]), ("two", deck, ["vb"])], tmp_path, workers=2)
    assert results["one"]["vb"] == pytest.approx(0.75)
    assert (tmp_path / "one" / "one.log").is_file() and (tmp_path / "two" / "two.log").is_file()
    assert "set num_threads=1" in (tmp_path / "one" / ".spiceinit").read_text()


def test_failed_run_stops_the_batch_unless_errors_are_kept(tmp_path):
    good = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n"
    bad = good.replace("echo", "* no figure\n*")
    jobs = [("good", good, ["vb"]), ("bad", bad, ["vb"])]
    with pytest.raises(spice.SimulationError, match="no figure vb"):
        spice.run_many(jobs, tmp_path / "strict", workers=2)
    results = spice.run_many(jobs, tmp_path / "kept", workers=2, keep_errors=True)
    assert results["good"]["vb"] == pytest.approx(0.75)
    assert set(results["bad"]) == {"error"} and "no figure vb" in results["bad"]["error"]


def test_hung_ngspice_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, "sleep 5")
    monkeypatch.setattr(spice, "RUN_TIMEOUT_S", 0.5)
    with pytest.raises(spice.SimulationError, match="did not finish"):
        spice.run("* empty\n.end\n", tmp_path / "run", ["x"])


def test_header_with_a_seed_loads_the_mismatch_sections():
    plain = kit.header(kit.corner("ss_hot"))
    seeded = kit.header(kit.corner("ss_hot"), seed=7)
    assert "mos_ss_mismatch" in seeded and "res_wcs_mismatch" in seeded and "cap_wcs_mismatch" in seeded
    assert ".option seed=7" in seeded
    assert "mismatch" not in plain and "seed" not in plain
