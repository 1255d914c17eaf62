# Large-signal study of the unit transconductor
import json
import math
from pathlib import Path

import numpy as np

from . import kit, netlist, spice, targets, unit_cell, waveforms

ROOT = netlist.ROOT
WORK = netlist.BUILD / "study"
BANDS = (1, 7)
CORNERS = ("tt", "ss_hot", "ff_cold")
SAMPLES = 10

# differential input amplitudes of the tank's compression run, mV rms
TANK_AMPLITUDES = (10, 25, 40, 55, 70, 85, 100, 120)
# differential peak amplitudes of the quasi-static transfer, V
LINEARITY_AMPLITUDES = (0.002, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6)
# the kick bench's pulses start at 2 ns and end by 2.34 ns
KICK_START = 2e-9
KICK_END = 2.5e-9


class StudyError(Exception):
    pass


# sizes


# netlists and decks


def bench_deck(bench, cand, band=targets.TRIM_BAND, detail=False, trim=True, amplitudes=TANK_AMPLITUDES, settle=None):
    """A study bench without models: signoff or the study adds them. settle replaces the tank's 30 ns."""
    values = dict(cand=cand, band=band, trim=trim, trim_band=targets.TRIM_BAND, detail=detail, amplitudes=amplitudes,
                  stop_db=waveforms.COMPRESSION_DB, linearity_amplitudes=LINEARITY_AMPLITUDES,
                  units=unit_cell.unit_instances(cand))
    if settle is not None:
        values["settle"] = settle
    return netlist.render(f"study/{bench}.sp.j2", **values)


def study_deck(bench, cand, corner, band=targets.TRIM_BAND, seed=None, trim=True, amplitudes=TANK_AMPLITUDES,
               settle=None):
    """A runnable study deck: models of one corner, the unit and the bench."""
    header = kit.header(corner, seed=seed)
    if bench == "linearity":
        cells = unit_cell.transconductor_netlist(cand)
    elif bench == "capacitance":
        cells = unit_cell.unit_netlist(cand)
        title = f"unit of {cand['name']} at {corner.name}"
        return netlist.simulation_deck(title, corner, cells, bench_deck(bench, cand), header=header)
    else:
        cells = unit_cell.unit_netlist(cand)
    title = f"{bench} of {cand['name']} at {corner.name}, band {band}"
    return netlist.simulation_deck(title, corner, cells, bench_deck(bench, cand, band, detail=True, trim=trim,
                                                                       amplitudes=amplitudes, settle=settle),
                                   header=header)


TANK_CHECK_TIMEOUT_S = 7200


def tank_check(cand, corner_name="tt", band=7, work=WORK / "tank_check", workers=None, settle=4e-6,
               fractions=(0.62, 0.7, 0.78, 0.86), reference_mv=2.0):
    """The tank bench's 1 dB point against long runs of the same tank from t = 0.

    The bench settles 30 ns and takes its 10 mV step as the reference. Each long run settles for settle, at the
    reference and at the bench's point times each fraction, and the point is interpolated between them.
    """
    corner = kit.corner(corner_name)
    deck = study_deck("tank", cand, corner, band)
    bench = spice.run(deck, Path(work) / "bench", ("gain_db_1", "gain_db_2"), "bench")
    amplitudes, gains, _ = waveforms.tank_steps(bench, TANK_AMPLITUDES)
    point = waveforms.compression_point(amplitudes, gains)
    if point is None:
        raise StudyError("the tank bench does not compress by 1 dB")
    drives = [reference_mv] + [round(point * fraction, 3) for fraction in fractions]
    jobs = [(f"long_{drive:.3f}mv", study_deck("tank", cand, corner, band, amplitudes=(drive,), settle=settle),
             ("gain_db_1", "phase_deg_1")) for drive in drives]
    # one drive again with three quarters of the settling, to show how far the long runs still move
    middle = drives[len(drives) // 2]
    jobs.append((f"shorter_{middle:.3f}mv", study_deck("tank", cand, corner, band, amplitudes=(middle,),
                                                        settle=0.75 * settle), ("gain_db_1",)))
    # a long run of 4 us takes about 15 minutes of one core
    longs = spice.run_many(jobs, Path(work), workers, timeout=TANK_CHECK_TIMEOUT_S)
    long_gains = [longs[name]["gain_db_1"] for name, _, _ in jobs[:-1]]
    return {"corner": corner_name, "band": band, "settle_s": settle, "bench_mv": point,
            "bench_steps": [[amplitude, gain] for amplitude, gain in zip(amplitudes, gains)],
            "long_steps": [[drive, gain] for drive, gain in zip(drives, long_gains)],
            "long_mv": waveforms.compression_point(drives, long_gains),
            "settling": {"drive_mv": middle, "gain_db": longs[jobs[len(drives) // 2][0]]["gain_db_1"],
                         "shorter_gain_db": longs[jobs[-1][0]]["gain_db_1"]}}


# measurement


# runs

FIGURES = {
    "capacitance": ("ca_on", "cb_on", "ca_off", "cb_off", "cm_ratio", "gcm_a_ms", "gcm_b_ms", "g1cm_ms", "g2cm_ms"),
    "linearity": ("idd_ma",) + tuple(f"gm_ms_{index}" for index in range(1, len(LINEARITY_AMPLITUDES) + 1)),
    "tank": ("iref_ua", "idd_ma", "fbp_mhz", "gain_db", "bw_mhz")
            + ("gain_db_1", "gain_db_2", "phase_deg_1", "phase_deg_2"),
    "kick": (),
    "offset_b": ("vb_offset_mv", "va_offset_mv"),
}


def unit_caps(names, work, workers=None, inputs=None, variants=()):
    """One unit's capacitance at A and B and its common-mode loop, at tt; variants are (name, load_cm)."""
    corner = kit.corner("tt")
    entries = [(name, name, None) for name in names] + [(f"{name}_load{load:g}", name, load) for name, load in variants]
    jobs = [(key, study_deck("capacitance", unit_cell.candidate(name, inputs, load_cm=load), corner),
             FIGURES["capacitance"])
            for key, name, load in entries]
    return spice.run_many(jobs, Path(work) / "capacitance", workers)


def jobs_for(cand, corners=CORNERS, samples=SAMPLES):
    name = cand["name"]
    jobs = []
    for corner_name in corners:
        corner = kit.corner(corner_name)
        jobs.append(("linearity", f"{name}_{corner_name}_g2", study_deck("linearity", cand, corner),
                     FIGURES["linearity"]))
        for band in BANDS:
            for bench in ("tank", "kick"):
                jobs.append((bench, f"{name}_{corner_name}_b{band}", study_deck(bench, cand, corner, band),
                             FIGURES[bench]))
    tt = kit.corner("tt")
    for band in BANDS:
        for seed in range(1, samples + 1):
            jobs.append(("offset_b", f"{name}_tt_b{band}_s{seed}", study_deck("offset_b", cand, tt, band, seed=seed),
                         FIGURES["offset_b"]))
    return jobs


def run(names=None, work=WORK, workers=None, corners=CORNERS, samples=SAMPLES, check_loads=(0.85, 1.05),
        report=print):
    """The whole study: unit capacitance first, then every bench of every candidate, then the kick check."""
    inputs = unit_cell.read_inputs()
    names = list(names or inputs["candidate"])
    work = Path(work)
    variants = [("ab_050", load) for load in check_loads] if "ab_050" in names else []
    report(f"unit capacitance and common-mode loop of {len(names) + len(variants)} units at tt")
    caps = unit_caps(names, work, workers, inputs, variants)
    results = {"capacitance": caps, "candidates": {}, "inputs": inputs}
    jobs, owners = [], {}
    for name in names:
        figures = caps[name]
        try:
            cand = unit_cell.candidate(name, inputs, unit_cap=(figures["ca_on"] * 1e-15, figures["cb_on"] * 1e-15))
        except unit_cell.UnitError as error:
            results["candidates"][name] = {"infeasible": str(error)}
            report(f"{name}: {error}")
            continue
        results["candidates"][name] = {"tank": cand["tank"], "bias": unit_cell.plain_bias(cand["bias"]),
                                       "sizes": cand["sizes"]}
        for bench, key, deck, expected in jobs_for(cand, corners, samples):
            jobs.append((f"{bench}/{key}", deck, expected))
            owners[f"{bench}/{key}"] = (name, bench, key)
    for name, load in variants:
        key = f"{name}_load{load:g}"
        figures = caps[key]
        cand = unit_cell.candidate(name, inputs, unit_cap=(figures["ca_on"] * 1e-15, figures["cb_on"] * 1e-15),
                                   load_cm=load)
        cand["name"] = key
        jobs.append((f"kick/{key}_tt_b7", study_deck("kick", cand, kit.corner("tt"), 7), FIGURES["kick"]))
        owners[f"kick/{key}_tt_b7"] = (key, "kick", f"{key}_tt_b7")
    report(f"{len(jobs)} study runs on {workers or spice.cores()} workers")
    flat = [(key.replace("/", "__"), deck, expected) for key, deck, expected in jobs]
    figures = spice.run_many(flat, work / "runs", workers, keep_errors=True)
    for key, (name, bench, run_key) in owners.items():
        folder = key.replace("/", "__")
        result = figures[folder]
        if "error" not in result and bench == "kick":
            try:
                result.update(kick_figures(work / "runs" / folder))
            except (StudyError, waveforms.WaveformError) as error:
                result = {"error": str(error)}
        if "error" in result:
            report(f"{folder}: {result['error']}")
        entry = results["candidates"].setdefault(name, {})
        entry.setdefault(bench, {})[run_key] = result
    results["summary"] = summarize(results, corners)
    (work / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True, default=str) + "\n")
    return results


def summarize(results, corners=CORNERS):
    """Per candidate and corner: the figures of the study's table; a failed run leaves its error."""
    summary = {}
    for name, entry in results["candidates"].items():
        if "infeasible" in entry or "linearity" not in entry:
            continue
        rows = {}
        for corner_name in corners:
            row = {}
            figures = entry["linearity"][f"{name}_{corner_name}_g2"]
            if "error" in figures:
                row["g2"] = {"error": figures["error"]}
            else:
                gm = [figures[f"gm_ms_{index}"] for index in range(1, len(LINEARITY_AMPLITUDES) + 1)]
                swing, sense = waveforms.deviation_point(LINEARITY_AMPLITUDES, gm)
                row["g2"] = {"gm_ms": gm[0], "gm_per_ma": gm[0] / figures["idd_ma"],
                             "swing_mv": None if swing is None else swing * 1e3, "sense": sense,
                             "change_400mv_pct": (gm[LINEARITY_AMPLITUDES.index(0.4)] / gm[0] - 1) * 100}
            for band in BANDS:
                tank = entry["tank"][f"{name}_{corner_name}_b{band}"]
                kick = entry["kick"][f"{name}_{corner_name}_b{band}"]
                cell = {}
                if "error" in tank:
                    cell["error"] = tank["error"]
                else:
                    amplitudes, gains, phases = waveforms.tank_steps(tank, TANK_AMPLITUDES)
                    cell.update(p1db_mv=waveforms.compression_point(amplitudes, gains), idd_ma=tank["idd_ma"],
                                phase_shift_deg=phases[-1] - phases[0],
                                iload_ma=tank.get("iload_ma"), fbp_mhz=tank["fbp_mhz"], gain_db=tank["gain_db"],
                                bw_mhz=tank["bw_mhz"], gains=gains)
                if "error" in kick:
                    cell["kick_error"] = kick["error"]
                else:
                    cell.update(cm_decay=kick["cm_decay"], dm_decay=kick["dm_decay"])
                row[f"b{band}"] = cell
            if "fbp_mhz" in row["b1"] and "fbp_mhz" in row["b7"]:
                row["band_ratio"] = row["b7"]["fbp_mhz"] / row["b1"]["fbp_mhz"]
            rows[corner_name] = row
        offsets = {}
        for band in BANDS:
            values = [figures["vb_offset_mv"] for key, figures in entry.get("offset_b", {}).items()
                      if key.startswith(f"{name}_tt_b{band}_") and "error" not in figures]
            if len(values) > 1:
                offsets[f"b{band}"] = {"sigma_mv": float(np.std(values, ddof=1)), "mean_mv": float(np.mean(values)),
                                       "samples": len(values)}
        summary[name] = {"corners": rows, "offset_b": offsets}
    checks = {}
    for name, entry in results["candidates"].items():
        if "_load" in name and "kick" in entry:
            kick = entry["kick"][f"{name}_tt_b7"]
            checks[name] = {"cm_ratio": results["capacitance"][name]["cm_ratio"], **kick}
    summary["load_check"] = checks
    return summary


def _number(value, digits=1, missing="-"):
    return missing if value is None else f"{value:.{digits}f}"


def weakest(stages):
    """The stage that leaves 3.5 % at the smallest swing (None when none does), and the least G_m per mA."""
    if not stages:
        raise StudyError("no transconductor figures to compare")
    leaving = [stage for stage in stages if stage["swing_mv"] is not None]
    weak = min(leaving, key=lambda stage: stage["swing_mv"]) if leaving else None
    return weak, min(stage["gm_per_ma"] for stage in stages)


def report(summary, candidates=None):
    """The study's table as text, a line per candidate and corner."""
    lines = [f"{'candidate':14s} {'corner':8s} {'G/mA':>6s} {'3.5%':>8s} {'p1dB b7':>8s} {'p1dB b1':>8s} "
             f"{'I b7':>6s} {'I load':>6s} {'cm b7':>8s} {'dm b7':>8s} {'cm b1':>8s} {'f7/f1':>6s} "
             f"{'gain b1/b7':>11s} {'bw b1/b7':>9s}"]
    for name, entry in summary.items():
        if name == "load_check":
            continue
        for corner_name, row in entry["corners"].items():
            stages = [row[stage] for stage in ("g1", "g2") if stage in row]
            if any("error" in stage for stage in stages):
                lines.append(f"{name:14s} {corner_name:8s} linearity run failed")
                continue
            weak, per_ma = weakest(stages)
            swing = "none" if weak is None else f"{weak['swing_mv']:.0f} {weak['sense'][0]}"
            b1, b7 = row["b1"], row["b7"]
            text = [f"{name:14s} {corner_name:8s} {per_ma:6.2f} {swing:>8s}"]
            for cell in (b7, b1):
                text.append(f"{_number(cell.get('p1db_mv'), 1, '>120' if 'gains' in cell else 'fail'):>8s}")
            text.append(f"{_number(b7.get('idd_ma'), 2):>6s} {_number(b7.get('iload_ma'), 2):>6s}")
            for cell, key in ((b7, "cm_decay"), (b7, "dm_decay"), (b1, "cm_decay")):
                text.append(f"{cell[key]:8.2g}" if key in cell else f"{'fail':>8s}")
            text.append(f"{_number(row.get('band_ratio'), 3):>6s}")
            text.append(f"{_number(b1.get('gain_db'), 1):>5s}/{_number(b7.get('gain_db'), 1):<5s}")
            text.append(f"{_number(b1.get('bw_mhz'), 0):>4s}/{_number(b7.get('bw_mhz'), 0):<4s}")
            lines.append(" ".join(text))
        for band, offset in entry["offset_b"].items():
            lines.append(f"{name:14s} tt       node-B offset {band}: sigma {offset['sigma_mv']:.1f} mV, "
                         f"mean {offset['mean_mv']:.1f} mV over {offset['samples']} samples")
    for name, check in summary.get("load_check", {}).items():
        lines.append(f"{name:14s} kick check: cm_ratio {check['cm_ratio']:.2f}, "
                     + (f"cm_decay {check['cm_decay']:.3g}" if "cm_decay" in check else f"failed: {check['error']}"))
    for name, entry in (candidates or {}).items():
        if "infeasible" in entry:
            lines.append(f"{name:14s} infeasible: {entry['infeasible']}")
    return "\n".join(lines)


# views of the chosen unit

CHOICE = ROOT / "design" / "study.json"
SIGNOFF_BENCHES = {"study_linearity": ("linearity", targets.TRIM_BAND), "study_tank_b1": ("tank", 1),
                   "study_tank_b7": ("tank", 7), "study_kick_b1": ("kick", 1), "study_kick_b7": ("kick", 7),
                   "study_offset_b1": ("offset_b", 1), "study_offset_b7": ("offset_b", 7),
                   "unit_capacitance": ("capacitance", targets.TRIM_BAND)}


def chosen(path=CHOICE):
    """The chosen candidate with the unit capacitance that its study run measured."""
    try:
        record = json.loads(Path(path).read_text())
        name, caps = record["chosen"], (record["unit_cap_f"]["a"], record["unit_cap_f"]["b"])
    except FileNotFoundError:
        raise StudyError(f"no chosen unit at {path}; run 'outputtanksizer study --choose NAME'") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"{path} does not name a chosen unit and its capacitance: {error}") from None
    if not isinstance(name, str):
        raise StudyError(f"{path} names no candidate: {name!r}")
    for cap in caps:
        if isinstance(cap, bool) or not isinstance(cap, (int, float)) or not (math.isfinite(cap) and cap >= 0):
            raise StudyError(f"{path}: a unit capacitance must be a number of farads, not {cap!r}")
    try:
        return unit_cell.candidate(name, unit_cap=caps)
    except unit_cell.UnitError as error:
        raise StudyError(f"{path}: {error}") from None


def write_choice(results, name, path=CHOICE):
    caps = results["capacitance"].get(name)
    if caps is None or name not in results["summary"]:
        raise StudyError(f"the study run holds no figures of {name}")
    record = {"generator": "outputtanksizer study --choose (design/study.toml, unit capacitance at tt)",
              "chosen": name, "unit_cap_f": {"a": caps["ca_on"] * 1e-15, "b": caps["cb_on"] * 1e-15}}
    Path(path).write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
    return path


def write_views(cand, cells=netlist.BUILD / "netlist", benches=netlist.BUILD / "benches"):
    """The chosen unit's netlist and the study benches that signoff runs on it."""
    paths = []
    Path(cells).mkdir(parents=True, exist_ok=True)
    views = [("unit_ab", unit_cell.unit_netlist(cand)), ("gm_ab", unit_cell.transconductor_netlist(cand)),
             ("load_ab", unit_cell.load_netlist(cand))]
    for name, text in views:
        path = Path(cells) / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    Path(benches).mkdir(parents=True, exist_ok=True)
    for name, (bench, band) in SIGNOFF_BENCHES.items():
        path = Path(benches) / f"{name}.sp"
        path.write_text(bench_deck(bench, cand, band))
        paths.append(path)

    # the describing-function bench has its own module, which imports this one
    from . import describing
    path = Path(benches) / "unit_df.sp"
    path.write_text(describing.bench(cand))
    paths.append(path)
    return paths


def kick_figures(folder):
    """Decay of the common-mode and differential kicks on A from the waveforms that the kick bench wrote."""
    figures = {}
    for mode in ("cm", "dm"):
        path = Path(folder) / f"kick_{mode}.txt"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise StudyError(f"cannot read the kick response {path}: {error}") from None
        if data.shape[1] != 4:
            raise StudyError(f"{path} holds {data.shape[1]} columns, not time and the responses of A and B")
        figures[f"{mode}_decay"] = waveforms.decay(data[:, 0], data[:, 1], start=KICK_END, kick=KICK_START)["ratio"]
    return figures


def post(bench, folder):
    """Figures that signoff's post step adds to a study run, from the run's log or waveforms."""
    if bench == "kick":
        return kick_figures(folder)
    log = Path(folder) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise StudyError(f"cannot read {log}: {error}") from None
    figures = spice.parse_log(text)
    if bench != "tank":
        raise StudyError(f"no post step for bench {bench!r}")
    try:
        amplitudes, gains, _ = waveforms.tank_steps(figures, TANK_AMPLITUDES)
    except waveforms.WaveformError as error:
        raise StudyError(f"{log}: {error}") from None
    point = waveforms.compression_point(amplitudes, gains)
    if point is None:
        raise StudyError(f"the gain does not fall by 1 dB up to {TANK_AMPLITUDES[-1]} mV rms")
    return {"p1db_mv": point}
