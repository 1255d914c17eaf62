# Levers of band-7 compression
import copy
import datetime
import json
import math
import tomllib
from pathlib import Path

from . import core, describing, design_file, kit, netlist, passives, spice, study, unit_cell, waveforms

ROOT = netlist.ROOT
LEVERS = ROOT / "design" / "levers.toml"
WORK = netlist.BUILD / "levers"
CORNERS = ("tt", "ss_hot", "ff_cold")
BANDS = (1, 7)
KICK_CORNERS = ("ss_hot", "ff_cold")
KICK_BAND = 7
UNITS = 7
GAIN_FLOOR_DB = 12.0
# the band-7 1 dB point goes as the tank conductance to this power at one corner
CONDUCTANCE_POWER = 1.5
BASELINE = "baseline"
LEVER_KEYS = ("note", "class_ab", "v_node", "failing", "kick")
CLASS_AB_EXTRA = ("cross_p_ratio", "split") + unit_cell.CROSS_LINE_KEYS + unit_cell.CM_SENSE_KEYS
FLAGS = ("neutralization", "cross_lines", "cm_sense")
V_NODE_RANGE = (0.4, 0.8)
MIN_EXTERNAL = 0.1e-12


class LeverError(Exception):
    pass


def read_levers(path=LEVERS, inputs=None):
    """The levers of a levers table, by name, each checked against the keys of [class_ab]."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LeverError(f"cannot read {path}: {error}") from None
    levers = table.get("lever")
    if set(table) != {"lever"} or not isinstance(levers, dict) or not levers:
        raise LeverError(f"{path} must hold [lever.NAME] tables and nothing else")
    if BASELINE not in levers:
        raise LeverError(f"{path} has no [lever.{BASELINE}]")
    known = set((inputs or unit_cell.read_inputs())["class_ab"]) | set(CLASS_AB_EXTRA)
    for name, lever in levers.items():
        check_lever(name, lever, known)
    if levers[BASELINE].get("class_ab") or "v_node" in levers[BASELINE]:
        raise LeverError(f"[lever.{BASELINE}] must change nothing")
    return levers


def check_lever(name, lever, known):
    if not isinstance(lever, dict):
        raise LeverError(f"lever {name}: must be a table")
    extra = sorted(set(lever) - set(LEVER_KEYS))
    if extra:
        raise LeverError(f"lever {name}: unknown key {extra[0]!r}")
    overrides = lever.get("class_ab", {})
    if not isinstance(overrides, dict):
        raise LeverError(f"lever {name}: class_ab must be a table")
    for key, value in overrides.items():
        if key not in known:
            raise LeverError(f"lever {name}: class_ab has no key {key!r}")
        if key in FLAGS:
            if not isinstance(value, bool):
                raise LeverError(f"lever {name}: class_ab.{key} must be true or false")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise LeverError(f"lever {name}: class_ab.{key} must be a positive number, not {value!r}")
    if "v_node" in lever:
        value = lever["v_node"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not V_NODE_RANGE[0] <= value <= V_NODE_RANGE[1]:
            raise LeverError(f"lever {name}: v_node must lie within {V_NODE_RANGE[0]} to {V_NODE_RANGE[1]} V")
    for key in ("failing", "kick"):
        if key in lever and not isinstance(lever[key], bool):
            raise LeverError(f"lever {name}: {key} must be true or false")


def lever_of(levers, name):
    if name not in levers:
        raise LeverError(f"unknown lever {name!r}; the table has {', '.join(levers)}")
    return levers[name]


# variants

def lever_inputs(design, lever, inputs=None):
    """Study inputs with the lever's overrides on the design's candidate."""
    inputs = copy.deepcopy(inputs or unit_cell.read_inputs())
    name = design["unit"]["candidate"]
    if name not in inputs["candidate"]:
        raise LeverError(f"the study inputs have no candidate {name!r}")
    entry = inputs["candidate"][name]

    # put overrides on [class_ab] and on the candidate, whose own keys win in unit_cell.candidate
    for key, value in lever.get("class_ab", {}).items():
        inputs["class_ab"][key] = value
        if key in entry:
            entry[key] = value
    if "v_node" in lever:
        inputs["tank"]["v_node"] = lever["v_node"]
    return inputs


def unit_candidate(design, lever, inputs=None, unit_cap=None):
    """The variant unit as unit_cell.unit_netlist renders it, with the study inputs that made it."""
    inputs = lever_inputs(design, lever, inputs)
    unit = design["unit"]
    cap = unit_cap if unit_cap is not None else (unit["cap_a_ff"] * 1e-15, unit["cap_b_ff"] * 1e-15)
    try:
        cand = unit_cell.unit_candidate(unit["candidate"], unit["ratio"], unit["c_a"], cap, inputs=inputs)
    except unit_cell.UnitError as error:
        raise LeverError(str(error)) from None
    return cand, inputs


def external_side(side, unit_before, unit_after, name):
    """Side of the external cap_cmim that keeps a node's total when each of seven units changes."""
    capacitance = passives.mim_capacitance(side) - UNITS * (unit_after - unit_before)
    if capacitance < MIN_EXTERNAL:
        raise LeverError(f"lever {name}: seven units add {UNITS * (unit_after - unit_before) * 1e15:.0f} fF, "
                         f"which leaves {capacitance * 1e15:.0f} fF of the "
                         f"{passives.mim_capacitance(side) * 1e15:.0f} fF external capacitor, less than "
                         f"{MIN_EXTERNAL * 1e15:.0f} fF")
    return round(unit_cell.mim_side(capacitance) / 5e-9) * 5e-9


def variant(design, name, levers, caps, inputs=None):
    """A deep copy of the design with the lever's unit, bias and external tank capacitors, and its unit.

    caps holds each unit's schematic capacitance a side at A and B in fF (ca_on, cb_on of the study's
    capacitance bench at tt) for the baseline and for the lever.
    """
    lever = lever_of(levers, name)
    for key in (BASELINE, name):
        if key not in caps or not all(isinstance(caps[key].get(node), (int, float)) for node in ("ca_on", "cb_on")):
            raise LeverError(f"no unit capacitance of {key} to keep the tank's total")
    cand, lever_study = unit_candidate(design, lever, inputs)
    result = copy.deepcopy(design)
    before, after = caps[BASELINE], caps[name]

    # external capacitors take up the units' change
    result_core = result["core"]
    for node, key in (("a", "c_a"), ("b", "c_b")):
        side = external_side(design["core"][key]["w"], before[f"c{node}_on"] * 1e-15, after[f"c{node}_on"] * 1e-15,
                             name)
        result_core[key] = {"w": side, "l": side}

    # unit, its reference line and the bench bias
    result["study_inputs"] = lever_study
    result["unit"]["sizes"] = json.loads(json.dumps(cand["sizes"]))
    result["unit"]["bias"] = unit_cell.plain_bias(cand["bias"])
    result_core["bias"] = {"unit_reference": cand["bias"]["reference"]}
    if "cross" in cand["bias"]:
        result_core["bias"]["cross"] = cand["bias"]["cross"]
    result["bias"]["ibu"] = cand["bias"]["iref"]
    result["bias"]["vcm"] = lever_study["tank"]["v_node"]
    result["lever"] = name
    cand["c_a"] = design["unit"]["c_a"]
    return result, cand


def totals(design):
    """External plus seven schematic units' capacitance at A and B, pF, from the stored unit capacitance."""
    caps = design.get("unit_caps_ff")
    if caps is None:
        raise LeverError("the design holds no measured unit capacitance")
    return tuple((passives.mim_capacitance(design["core"][key]["w"]) + UNITS * caps[node] * 1e-15) * 1e12
                 for key, node in (("c_a", "ca_on"), ("c_b", "cb_on")))


# figures

def normalised(p1db_mv, gain_db, floor_db=GAIN_FLOOR_DB, power=CONDUCTANCE_POWER):
    """Compression moved to the gain floor, scaled as the tank conductance to the given power."""
    for label, value in (("compression", p1db_mv), ("gain", gain_db)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LeverError(f"the {label} must be a number, not {value!r}")
    if p1db_mv <= 0:
        raise LeverError(f"the compression must be positive, not {p1db_mv}")
    return p1db_mv * 10 ** (power * (gain_db - floor_db) / 20)


def share(p1db_12_lever, p1db_12_base):
    """The lever's factor on the amplitude dependence per unit of G_m, as the square of the compression ratio."""
    for label, value in (("lever", p1db_12_lever), ("baseline", p1db_12_base)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LeverError(f"the {label}'s normalised compression must be a positive number, not {value!r}")
    return (p1db_12_lever / p1db_12_base) ** 2


def worst_corner(rows, figure="p1db_12", sense="min"):
    """Corner of the least (or greatest) figure over the rows of one lever; a row without it fails."""
    if not rows:
        raise LeverError("no corners to compare")
    if sense not in ("min", "max"):
        raise LeverError(f"sense must be min or max, not {sense!r}")
    values = {}
    for corner, row in rows.items():
        value = row.get(figure) if isinstance(row, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LeverError(f"{corner} has no {figure}")
        values[corner] = value
    pick = min if sense == "min" else max
    return pick(values, key=values.get)


def band_row(figures):
    """Band figures of one core tran run; a failed or incomplete run raises."""
    if not isinstance(figures, dict):
        raise LeverError("no tran figures")
    if "error" in figures:
        raise LeverError(figures["error"])
    keys = ("p1db_mv", "p1db_bound", "gain_db", "idd_ma", "iref_ua", "fbp_mhz")
    missing = [key for key in keys if key not in figures]
    if missing:
        raise LeverError(f"the tran run has no {', '.join(missing)}")
    return {key: figures[key] for key in keys}


def summarize(entry):
    """Rows of one lever: per corner the band figures, the 12 dB compression, the loop ratio and the kick."""
    rows = {}
    for corner, bands in entry.get("tran", {}).items():
        row = {}
        for band, figures in bands.items():
            try:
                row[f"b{band}"] = band_row(figures)
            except LeverError as error:
                row[f"b{band}"] = {"error": str(error)}
        seven = row.get(f"b{BANDS[-1]}", {})
        if "error" not in seven and seven:
            row["p1db_12"] = normalised(seven["p1db_mv"], seven["gain_db"])
        if entry.get("cm_ratio", {}).get(corner) is not None:
            row["cm_ratio"] = entry["cm_ratio"][corner]
        if corner in entry.get("kick", {}):
            row["kick"] = entry["kick"][corner]
        rows[corner] = row
    return rows


def shares(results, corner="ss_hot"):
    """Each lever's share of the missing factor at one corner, against the baseline."""
    base = results.get(BASELINE, {}).get("rows", {}).get(corner, {}).get("p1db_12")
    if base is None:
        raise LeverError(f"no baseline compression at {corner}")
    found = {}
    for name, entry in results.items():
        value = entry.get("rows", {}).get(corner, {}).get("p1db_12")
        found[name] = None if value is None else share(value, base)
    return found


def table(results, corners=("ss_hot", "tt", "ff_cold")):
    """The lever table as text."""
    try:
        factors = shares(results)
    except LeverError:
        factors = {}
    lines = [f"{'lever':20s} {'corner':8s} {'P1dB b7':>8s} {'gain b7':>8s} {'I b7 mA':>8s} {'P1dB b1':>8s} "
             f"{'I_ref uA':>8s} {'P1dB@12':>8s} {'share':>6s} {'cm loop':>8s} {'kick cm':>8s}"]
    for name, entry in results.items():
        rows = entry.get("rows", {})
        for corner in corners:
            row = rows.get(corner)
            if row is None:
                continue
            seven, one = row.get("b7", {}), row.get("b1", {})
            if "error" in seven:
                lines.append(f"{name:20s} {corner:8s} band 7 failed: {seven['error'][:80]}")
                continue
            bound7 = ">" if seven.get("p1db_bound") else " "
            bound1 = ">" if one.get("p1db_bound") else " "
            first = f"{one['p1db_mv']:7.1f}" if "p1db_mv" in one else f"{'fail':>7s}"
            factor = factors.get(name) if corner == "ss_hot" else None
            kick = row.get("kick", {})
            lines.append(
                f"{name:20s} {corner:8s} {bound7}{seven['p1db_mv']:7.1f} {seven['gain_db']:8.2f} "
                f"{seven['idd_ma']:8.2f} {bound1}{first} {seven['iref_ua']:8.1f} {row['p1db_12']:8.1f} "
                + (f"{factor:6.2f}" if factor is not None else f"{'':6s}")
                + (f" {row['cm_ratio']:8.3f}" if "cm_ratio" in row else f" {'':8s}")
                + (f" {kick['cm_decay']:8.3g}" if "cm_decay" in kick else
                   f" {'fail':>8s}" if kick else ""))
        picks = worst_of(rows)
        if picks:
            lines.append(f"{'':20s} least P1dB@12 at {picks['p1db_12']}, most band-7 current at {picks['idd_ma']}")
    return "\n".join(lines)


def worst_of(rows):
    """Corner of the least normalised compression and of the highest band-7 current; none if a row failed."""
    try:
        flat = {corner: {"p1db_12": row.get("p1db_12"), "idd_ma": row.get("b7", {}).get("idd_ma")}
                for corner, row in rows.items()}
        return {"p1db_12": worst_corner(flat, "p1db_12", "min"), "idd_ma": worst_corner(flat, "idd_ma", "max")}
    except LeverError:
        return None


# coupled gates of the cross-line unit

GATE_PROBE = """ac lin 1 {frequency} {frequency}
let drive = mag(v(ap) - v(an))
{lines}
"""
GATE_PAIRS = {"main_n": "xa_np", "main_p": "xa_lp", "cross_n": "xa_qnp", "cross_p": "xa_qpp"}
GATE_FIGURES = tuple(GATE_PAIRS)
PROBE_FREQUENCY = 125e6


def gate_probe_deck(cand, corner="tt", frequency=PROBE_FREQUENCY):
    """The study's capacitance bench with the differential ratio of each coupled gate pair to A printed first."""
    if "cross_lines" not in cand["sizes"]:
        raise LeverError("the gate probe needs a unit with cross_lines")
    deck = study.study_deck("capacitance", cand, kit.corner(corner))
    anchor = 'echo "idd_ma = $&idd_ma"\n'
    if deck.count(anchor) != 1:
        raise LeverError("the capacitance bench no longer prints idd_ma once; the gate probe has no anchor")
    lines = []
    for name, gate in GATE_PAIRS.items():
        other = gate[:-1] + "n"
        lines.append(f"let {name} = mag(v(xu1.{gate}) - v(xu1.{other})) / drive")
        lines.append(f'echo "{name} = $&{name}"')
    return deck.replace(anchor, anchor + GATE_PROBE.format(frequency=frequency, lines="\n".join(lines)))


def coupling_trims(ratios, factor=1.0):
    """Factors on the cross gates' coupling capacitors that bring their measured ratio to the main gates', or
    with factor to that of a capacitor factor times the matched one (k / (1 - k) is C_c over the gate load)."""
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or factor <= 0:
        raise LeverError(f"the coupling factor must be a positive number, not {factor!r}")
    trims = {}
    for side in ("n", "p"):
        main, cross = ratios.get(f"main_{side}"), ratios.get(f"cross_{side}")
        for value in (main, cross):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1:
                raise LeverError(f"a coupling ratio must lie between 0 and 1, not {value!r}")
        trims[side] = factor * (main / (1 - main)) / (cross / (1 - cross))
    return trims


def trimmed(lever, trims):
    """The lever with its cross coupling capacitors corrected by the trims."""
    result = copy.deepcopy(lever)
    overrides = result.setdefault("class_ab", {})
    for side in ("n", "p"):
        key = f"cross_trim_{side}"
        overrides[key] = overrides.get(key, 1.0) * trims[side]
    return result


def failing_holds(kick, decaying=0.5):
    """True when a failing case's common-mode kick does not decay at some corner; missing figures raise."""
    if not kick:
        raise LeverError("the failing case has no kick figures")
    ratios = []
    for corner, figures in kick.items():
        value = figures.get("cm_decay") if isinstance(figures, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LeverError(f"the failing case's kick at {corner} gives no common-mode decay")
        ratios.append(value)
    return max(ratios) >= decaying


# runs

def capacitance_jobs(cands, corners=CORNERS):
    jobs = []
    for name, cand in cands.items():
        for corner in corners:
            deck = study.study_deck("capacitance", cand, kit.corner(corner))
            jobs.append((f"cap_{name}_{corner}", deck, study.FIGURES["capacitance"]))
    return jobs


def kick_jobs(cands, corners=KICK_CORNERS, band=KICK_BAND):
    return [(f"kick_{name}_{corner}", study.study_deck("kick", cand, kit.corner(corner), band), ())
            for name, cand in cands.items() for corner in corners]


def wants_kick(name, lever):
    return lever.get("kick", name == BASELINE or "load_cm" in lever.get("class_ab", {}))


def prepare(names, work, workers, path, report):
    """The design and the levers, the cross gates trimmed to the main gates' coupling, and the capacitance and loop
    ratio of every variant unit."""
    design = design_file.load()
    levers = read_levers(path)
    names = list(names or levers)
    for name in names:
        lever_of(levers, name)
    wanted = [BASELINE] + [name for name in names if name != BASELINE]

    # cross gates matched to the main gates' measured coupling ratio, then measured again
    levers = dict(levers)
    probes = {}
    lined = [name for name in wanted if levers[name].get("class_ab", {}).get("cross_lines")]
    for attempt in ("first", "trimmed"):
        if not lined:
            break
        jobs = [(f"gates_{name}_{attempt}", gate_probe_deck(unit_candidate(design, levers[name])[0]), GATE_FIGURES)
                for name in lined]
        report(f"coupled-gate ratios of {len(jobs)} cross-line units at tt ({attempt})")
        figures = spice.run_many(jobs, work / "gates", workers)
        for name in lined:
            ratios = {key: figures[f"gates_{name}_{attempt}"][key] for key in GATE_FIGURES}
            probes.setdefault(name, {})[attempt] = ratios
            if attempt == "first":
                factor = levers[name]["class_ab"].get("cross_coupling", 1.0)
                levers[name] = trimmed(levers[name], coupling_trims(ratios, factor))

    # unit capacitance and loop ratio of every variant unit
    cands = {name: unit_candidate(design, levers[name])[0] for name in wanted}
    report(f"unit capacitance and common-mode loop of {len(cands)} units at {', '.join(CORNERS)}")
    caps = spice.run_many(capacitance_jobs(cands), work / "capacitance", workers, keep_errors=True)
    failed = {key: figures["error"] for key, figures in caps.items() if "error" in figures}
    unit_caps = {}
    for name in wanted:
        figures = caps[f"cap_{name}_tt"]
        if "error" in figures:
            raise LeverError(f"the capacitance bench of {name} failed: {figures['error']}")
        unit_caps[name] = {key: figures[key] for key in ("ca_on", "cb_on", "ca_off", "cb_off")}
    return design, names, levers, probes, caps, failed, unit_caps


def run(names=None, corners=CORNERS, workers=None, work=WORK, path=LEVERS, report=print):
    """Unit capacitance and loop ratio, kicks and the core tran of each lever; results merge into results.json."""
    work = Path(work)
    design, names, levers, probes, caps, failed, unit_caps = prepare(names, work, workers, path, report)

    # variants, their kicks in the study's tank and their core tran
    results = load_results(work)
    date = datetime.date.today().isoformat()
    variants, kicks = {}, {}
    for name in names:
        entry = {"lever": levers[name], "date": date, "unit_caps_ff": unit_caps[name],
                 "cm_ratio": {corner: caps[f"cap_{name}_{corner}"].get("cm_ratio") for corner in CORNERS},
                 "cm_figures": {corner: caps[f"cap_{name}_{corner}"] for corner in CORNERS}}
        if name in probes:
            entry["gate_ratios"] = probes[name]
        try:
            variant_design, cand = variant(design, name, levers, unit_caps)
        except LeverError as error:
            entry["error"] = str(error)
            report(f"{name}: {error}")
            results[name] = entry
            continue
        variant_design["unit_caps_ff"] = unit_caps[name]
        entry["totals_pf"] = totals(variant_design)
        entry["external_pf"] = {key: passives.mim_capacitance(variant_design["core"][key]["w"]) * 1e12
                                for key in ("c_a", "c_b")}
        entry["bias"] = variant_design["bias"]
        variants[name] = (variant_design, entry)
        if wants_kick(name, levers[name]):
            tank_cand = unit_candidate(design, levers[name],
                                       unit_cap=(unit_caps[name]["ca_on"] * 1e-15,
                                                 unit_caps[name]["cb_on"] * 1e-15))[0]
            kicks[name] = tank_cand
        results[name] = entry
    if kicks:
        report(f"kicks of {len(kicks)} levers at {', '.join(KICK_CORNERS)}, band {KICK_BAND}")
        figures = spice.run_many(kick_jobs(kicks), work / "kick", workers, keep_errors=True)
        for name in kicks:
            results[name]["kick"] = {}
            for corner in KICK_CORNERS:
                key = f"kick_{name}_{corner}"
                result = figures[key]
                if "error" not in result:
                    try:
                        result = study.kick_figures(work / "kick" / key)
                    except (study.StudyError, waveforms.WaveformError) as error:
                        result = {"error": str(error)}
                results[name]["kick"][corner] = result
            if levers[name].get("failing"):
                try:
                    holds = failing_holds(results[name]["kick"])
                except LeverError as error:
                    results[name]["error"] = str(error)
                    continue
                if not holds:
                    results[name]["error"] = "the failing case's common-mode kick decays at every corner"
    for name, (variant_design, entry) in variants.items():
        report(f"{name}: core tran at {', '.join(corners)}, bands {BANDS[0]} and {BANDS[-1]}")
        tran = core.run(variant_design, list(corners), work=work / name, workers=workers, name="tran", bands=BANDS)
        entry["tran"] = {corner: {str(band): tran[f"tran_{corner}_b{band}"] for band in BANDS} for corner in corners}
        entry["rows"] = summarize(entry)
    for name in names:
        if failed and any(key.startswith(f"cap_{name}_") for key in failed):
            results[name]["cap_errors"] = {key: value for key, value in failed.items() if key.startswith(f"cap_{name}_")}
    write_results(results, work)
    return results


def describe(names, corners=CORNERS, workers=None, work=WORK, path=LEVERS, report=print):
    """The unit_df bench on each lever's unit in its own tank; the records merge into results.json."""
    work = Path(work)
    design, names, levers, _, _, _, unit_caps = prepare(names, work, workers, path, report)
    results = load_results(work)
    for name in names:
        try:
            variant_design, cand = variant(design, name, levers, unit_caps)
        except LeverError as error:
            report(f"{name}: {error}")
            continue
        cand["name"] = name
        try:
            records = describing.run(list(corners), workers=workers, work=work / "unitdf" / name,
                                     cand=core.in_tank(variant_design, copy.deepcopy(cand)),
                                     report=report)
        except (describing.DescribingError, waveforms.WaveformError) as error:
            raise LeverError(f"unit_df of {name}: {error}") from None
        results.setdefault(name, {})["unitdf"] = records
    write_results(results, work)
    return results


def load_results(work=WORK):
    path = Path(work) / "results.json"
    if not path.exists():
        return {}
    try:
        record = json.loads(path.read_text())
        return record["levers"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise LeverError(f"{path} does not hold lever results: {error}") from None


def write_results(results, work=WORK):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    ordered = dict(sorted(results.items(), key=lambda item: item[0] != BASELINE))
    record = {"generator": "outputtanksizer levers (design/bpamp.json, design/levers.toml, core tran bench)",
              "levers": ordered}
    (work / "results.json").write_text(json.dumps(record, indent=1, default=str) + "\n")
    text = table(ordered)
    (work / "table.txt").write_text("# lever table, written by outputtanksizer levers\n" + text + "\n")
    return work / "results.json"


# product views

def product_views(design):
    """The product's core netlist, its tran bench and the study benches that the lever templates touch."""
    cand = core.unit(design)
    return {"bpamp.spice": core.cells(design), "tran.sp": core.bench(design, "tran"),
            "capacitance.sp": study.bench_deck("capacitance", cand), "kick_b7.sp": study.bench_deck("kick", cand, 7),
            "load_ab.spice": unit_cell.load_netlist(cand)}


def write_product_views(path, design=None):
    views = product_views(design or design_file.load())
    record = {"generator": "outputtanksizer.levers.write_product_views (design/bpamp.json, product templates)",
              "views": views}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")
    return Path(path)
