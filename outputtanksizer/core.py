# Netlist and benches of the amplifier core
import dataclasses
import hashlib
import math
from pathlib import Path

from . import design_file, kit, model, netlist, parasitics, spice, targets, unit_cell, waveforms

BENCHES = ("ac", "predict", "tran", "startup")
FIGURES = ("idd_ma", "fbp_mhz", "gain_db", "bw_mhz", "rin_ohm", "fbp_err_pct")
TRAN_FIGURES = ("iref_ua", "trim_runs", "trim_err_pct", "idd_ma", "fbp_mhz", "gain_db", "rin_ohm", "gain_db_1",
                "gain_db_2")
PREDICT_FIGURES = FIGURES + ("model_fbp_mhz", "model_gain_db", "model_bw_mhz", "model_rin_ohm", "gain_err_pct",
                             "bw_err_pct", "rin_err_pct")
# signoff judges the schematic of bpamp until its layout exists, so the predict bench holds the model's
# figures on the schematic units
PREDICT_VIEW = "schematic"
AC_POINTS = 400
# tran drive: 50 ohm and a coupling capacitor a pin, whose time constant stays below the units' gate coupling
TRAN_SOURCE_OHM = 50.0
TRAN_COUPLING_F = 1e-9
# differential rms at the pins of the small-signal reference and of the first estimate, mV
TRAN_REFERENCE_MV = 2.0
TRAN_FIRST_MV = 12.0
TRAN_LARGEST_MV = 200.0
# the judged steps close in on the 1 dB point until two of them bracket it within the search's ratio, which
# leaves room for the measured amplitudes within the bracket that the post step accepts
TRAN_BRACKET = 1.15
TRAN_SEARCH_BRACKET = 1.13
TRAN_MAX_STEPS = 6
# times of a run: the CMFB lines are held while the tank builds up, then each window spans whole periods
TRAN_HOLD = 12e-9
TRAN_RAMP_PERIODS = 3
TRAN_RELEASE = 8e-9
TRAN_WINDOW = 5e-9
TRAN_MIN_PERIODS = 2
TRAN_SHORT_START = 10e-9
# short runs that refine the state before an estimate and before a judged step
TRAN_ESTIMATE_RUNS = 1
TRAN_JUDGED_RUNS = 2
# sweep of the slow time constants
TRAN_CORNER_SWEEP = (1e4, 3e7)
# a step is settled when its two windows, one slow time constant apart, agree within these
TRAN_DRIFT_DB = 0.01
TRAN_DRIFT_MV = 5.0
TRAN_REFERENCE_DB = 0.02

# start-up bench: power-up ramps, a band change from band 1 and a common-mode step at the source
STARTUP_RAMPS = ({"time": 20e-9, "label": "20 ns", "figure": "powerup_mv", "band7_only": False},
                 {"time": 20e-6, "label": "20 us", "figure": "powerup_slow_mv", "band7_only": True})
STARTUP_SETTLE = 8e-6
STARTUP_CM_SETTLE = 4e-6
STARTUP_CM_STEP = 0.05
STARTUP_EVENT = 0.1e-6
STARTUP_RISE = 1e-9
STARTUP_MARGIN = 0.1e-6
STARTUP_FIGURES = ("powerup_mv", "powerup_slow_mv", "band_switch_mv", "cm_step_mv")
# what every band prints; the slow ramp and the band change run in band 7 alone
STARTUP_EXPECTED = ("iref_ua", "trim_err_pct", "idd_ma", "op_a_mv", "op_b_mv", "op_la_mv", "powerup_mv",
                    "cm_step_mv")


class CoreError(Exception):
    pass


def subcircuits(text):
    """Ports and element lines of every .subckt of a netlist, in lower case."""
    found, current = {}, None
    for number, line in enumerate(text.lower().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise CoreError(f"netlist line {number}: a .subckt inside another or without a name")
            current = words[1]
            found[current] = {"ports": words[2:], "elements": []}
        elif words[0] == ".ends":
            if current is None:
                raise CoreError(f"netlist line {number}: .ends without .subckt")
            current = None
        elif current is not None:
            found[current]["elements"].append(words)
    if current is not None:
        raise CoreError(f"the netlist ends inside .subckt {current}")
    return found


def coupled_gates(text, top="bpamp", instance="xdut"):
    """(gate, line, drive) of every AC-coupled gate under the instance of top, named as a bench probes them.

    A coupled gate is the first node of a resistor XR<node> <node> <line> <body> rppd that also carries a cap_cmim;
    its line is the resistor's other end and its drive the capacitor's other end.
    """
    cells = subcircuits(text)
    if top not in cells:
        raise CoreError(f"the netlist has no .subckt {top}")
    gates = []

    def walk(name, path, nets):
        elements = cells[name]["elements"]
        drives = {}
        for words in elements:
            if len(words) > 3 and words[3] == "cap_cmim":
                drives.setdefault(words[1], words[2])
                drives.setdefault(words[2], words[1])

        def net(node):
            return nets.get(node, f"{path}.{node}")
        for words in elements:
            if len(words) > 4 and words[4] == "rppd" and words[0] == "xr" + words[1] and words[1] in drives:
                gates.append((net(words[1]), net(words[2]), net(drives[words[1]])))
        for words in elements:
            child = words[-1]
            if words[0].startswith("x") and child in cells:
                ports = cells[child]["ports"]
                if len(words) - 2 != len(ports):
                    raise CoreError(f"{words[0]} in {name} connects {len(words) - 2} nodes to the "
                                    f"{len(ports)} ports of {child}")
                walk(child, f"{path}.{words[0]}", {port: net(node) for port, node in zip(ports, words[1:-1])})
    walk(top, instance, {port: port for port in cells[top]["ports"]})
    if not gates:
        raise CoreError(f"{top} has no coupled gate")
    return gates


def unit(design):
    """The unit of the design with the capacitance a side that its tank leaves room for."""
    return design_file.design_unit(design, unit_cap=(design["unit"]["cap_a_ff"] * 1e-15,
                                                design["unit"]["cap_b_ff"] * 1e-15))


def cells(design, units="schematic"):
    """bpamp with every subcircuit that it instantiates; units "extracted" takes unit_ab from signoff extract."""
    if units == "schematic":
        unit_cells = unit_cell.unit_netlist(unit(design))
    elif units == "extracted":
        path = parasitics.extract(["unit_ab"])[0]
        unit_cells = parasitics.as_unit_ab(parasitics.read_text(path), "unit_ab")
    else:
        raise CoreError(f"unknown view of the units {units!r}")
    return netlist.render("core/bpamp.spice.j2", core=design["core"], unit_cells=unit_cells)


def bench(design, name, f_bp1=125e6):
    if name not in BENCHES:
        raise CoreError(f"unknown core bench {name!r}")
    if name == "tran":
        return tran_bench(design, f_bp1)
    if name == "startup":
        return startup_bench(design, f_bp1)
    prediction = design["prediction"][PREDICT_VIEW]["tt"] if name == "predict" else None
    return netlist.render("core/ac.sp.j2", name=name, design=design, f_bp1=f_bp1, sweep=model.SWEEP,
                          window=model.WINDOW, points=AC_POINTS, prediction=prediction, view=PREDICT_VIEW,
                          bands=targets.BANDS)


# vectors of the tran bench's control script that live across its analyses
TRAN_SCALARS = ("f_bp", "pins_ratio", "tau_gate", "tau_pin", "tau_gate_ns", "tau_pin_ns", "gap", "gap_ns", "period",
                "omega", "tstep", "tmax", "window_periods", "window_points", "gap_periods", "gap_points",
                "short_start", "short_end", "relax_time", "judged_start", "judged_end", "steps", "amp", "amp_next",
                "amp_first", "amp_low", "amp_high", "drop", "drop_first", "drop_low", "drop_high", "power", "share",
                "ratio", "ramp_time", "ramp_ns", "drive_ghz", "hold_time", "long_end_ns", "gain_reference",
                "drift_mv", "drift_db", "first", "last") + tuple(
    f"{run}_{figure}" for run in ("short", "early", "late") for figure in ("gain", "vin", "phase"))


def slow_nodes(design):
    """Nodes that the tran bench starts from the charge balance of a step, by kind."""
    pairs = [{"p": {"id": "ap", "net": "outp"}, "n": {"id": "an", "net": "outn"}},
             {"p": {"id": "bp", "net": "xdut.bp"}, "n": {"id": "bn", "net": "xdut.bn"}}]
    pins = {"p": {"id": "pp", "net": "inp"}, "n": {"id": "pn", "net": "inn"}}
    held = [{"id": "la", "net": "xdut.vbpa"}, {"id": "lb", "net": "xdut.vbpb"}]
    others = [pair[side] for pair in pairs for side in ("p", "n")] + held + [pins["p"], pins["n"]]
    ids = {node["net"]: node["id"] for node in others}
    gates = []
    for index, (gate, line, drive) in enumerate(coupled_gates(cells(design))):
        if drive not in ids:
            raise CoreError(f"the coupled gate {gate} is driven from {drive}, which the tran bench does not "
                            f"start from a charge balance")
        gates.append({"id": f"g{index}", "net": gate, "line": line, "drive": drive, "drive_id": ids[drive]})
    return {"gates": gates, "pairs": pairs, "pins": pins, "held": held, "others": others,
            "slow": [{"id": gate["id"], "net": gate["net"]} for gate in gates] + others, "injected": others}


def tran_bench(design, f_bp1=125e6, fixed=(), report=False, long=None):
    """The tran bench; fixed amplitudes in place of the search, every slow node reported, or one long run from t = 0.

    long is a dict of mv and duration (s).
    """
    nodes = slow_nodes(design)
    saved = {"v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(sp)", "v(sn)", "v(cp)", "v(cn)", "i(vdd)", "i(vinp)",
             "i(vinn)"}
    saved.update(f"v({node['net']})" for node in nodes["slow"])
    saved.update(f"v({gate[key]})" for gate in nodes["gates"] for key in ("line", "drive"))
    saved.update(f"i(vf{node['id']})" for node in nodes["injected"])
    return netlist.render(
        "core/tran.sp.j2", name="tran", design=design, f_bp1=f_bp1, sweep=model.SWEEP, window=model.WINDOW,
        points=AC_POINTS, trim=True, trim_band=targets.TRIM_BAND, stop_db=waveforms.COMPRESSION_DB,
        source={"ohm": TRAN_SOURCE_OHM, "coupling": TRAN_COUPLING_F}, reference_mv=TRAN_REFERENCE_MV,
        first_mv=TRAN_FIRST_MV, largest_mv=TRAN_LARGEST_MV, bracket=TRAN_SEARCH_BRACKET, max_steps=TRAN_MAX_STEPS,
        hold=TRAN_HOLD, release=TRAN_RELEASE, window_time=TRAN_WINDOW, min_periods=TRAN_MIN_PERIODS,
        short_start=TRAN_SHORT_START, estimate_runs=TRAN_ESTIMATE_RUNS, judged_runs=TRAN_JUDGED_RUNS,
        ramp_periods=TRAN_RAMP_PERIODS, corner_sweep=TRAN_CORNER_SWEEP, scalars=TRAN_SCALARS, fixed=list(fixed),
        report=report, long=long,
        saved=sorted(saved), **nodes)


def write(design, cells_folder=netlist.BUILD / "netlist", benches=netlist.BUILD / "benches"):
    paths = []
    Path(cells_folder).mkdir(parents=True, exist_ok=True)
    path = Path(cells_folder) / "bpamp.spice"
    path.write_text(cells(design))
    paths.append(path)
    Path(benches).mkdir(parents=True, exist_ok=True)
    for name in BENCHES:
        path = Path(benches) / f"{name}.sp"
        path.write_text(bench(design, name))
        paths.append(path)
    return paths


def simulations(design, corners, bands=targets.BANDS, name="ac", units="schematic"):
    """(key, runnable deck, figures) of a core bench on the schematic, a job per corner and band."""
    circuit, text = cells(design, units), bench(design, name)
    expected = {"predict": PREDICT_FIGURES, "tran": TRAN_FIGURES, "startup": STARTUP_EXPECTED}.get(name, FIGURES)
    jobs = []
    for corner in corners:
        for band in bands:
            header = kit.header(corner) + f".param band={band}\n"
            deck = netlist.simulation_deck(f"{name} at {corner.name}, band {band}", corner, circuit, text, header)
            jobs.append((f"{name}_{corner.name}_b{band}", deck, expected))
    return jobs


def run(design, corners, work=netlist.BUILD / "core", workers=None, name="ac", bands=targets.BANDS, temp=None,
        units="schematic"):
    """Runs of a core bench by corner and band; temp replaces every corner's temperature."""
    chosen = [kit.corner(corner) for corner in corners]
    if temp is not None:
        chosen = [dataclasses.replace(corner, temp=temp) for corner in chosen]
    jobs = simulations(design, chosen, bands=bands, name=name, units=units)
    results = spice.run_many(jobs, Path(work), workers, keep_errors=True)
    if name == "tran":
        for figures in results.values():
            if "error" not in figures:
                try:
                    figures.update(compression(figures))
                except CoreError as error:
                    figures["error"] = str(error)
    return results


def tran_table(results, corner, bands=targets.BANDS):
    """Trimmed current, band, gain, 1 dB compression and the output's phase there, every band at one corner."""
    lines = [f"{'band':>4s} {'I_ref uA':>9s} {'I mA':>7s} {'f_BP MHz':>9s} {'gain dB':>8s} {'P1dB mV':>8s} "
             f"{'phase deg':>9s} {'steps':>5s}"]
    for band in bands:
        figures = results.get(f"tran_{corner}_b{band}") or {"error": "no result"}
        if "error" in figures:
            lines.append(f"{band:4d} simulation failed: {figures['error']}")
            continue
        bound = ">" if figures["p1db_bound"] else " "
        lines.append(f"{band:4d} {figures['iref_ua']:9.2f} {figures['idd_ma']:7.2f} {figures['fbp_mhz']:9.1f} "
                     f"{figures['gain_db']:8.2f} {bound}{figures['p1db_mv']:7.2f} {figures['p1db_phase_deg']:9.2f} "
                     f"{figures['tran_steps']:5.0f}")
    return "\n".join(lines)


def startup_table(results, corner, bands=targets.BANDS):
    """Trimmed current and the worst distance from the operating point after each event, every band at one corner."""
    lines = [f"{'band':>4s} {'I_ref uA':>9s} {'I mA':>7s} {'A mV':>7s} {'B mV':>7s} {'vbpa mV':>8s} "
             f"{'power-up mV':>11s} {'slow ramp mV':>12s} {'band change mV':>14s} {'cm step mV':>10s}"]
    for band in bands:
        figures = results.get(f"startup_{corner}_b{band}") or {"error": "no result"}
        if "error" in figures:
            lines.append(f"{band:4d} simulation failed: {figures['error']}")
            continue
        optional = [f"{figures[name]:{width}.3f}" if name in figures else f"{'-':>{width}s}"
                    for name, width in (("powerup_slow_mv", 12), ("band_switch_mv", 14))]
        lines.append(f"{band:4d} {figures['iref_ua']:9.2f} {figures['idd_ma']:7.2f} {figures['op_a_mv']:7.1f} "
                     f"{figures['op_b_mv']:7.1f} {figures['op_la_mv']:8.1f} {figures['powerup_mv']:11.3f} "
                     f"{optional[0]} {optional[1]} {figures['cm_step_mv']:10.3f}")
    return "\n".join(lines)


STEP_FIGURES = ("vin_mv", "gain_db", "phase_deg", "drift_db", "drift_mv")


def tran_steps(figures):
    """The judged steps of a tran run in the order run, each a dict of STEP_FIGURES; the first is the reference."""
    steps = []
    while f"gain_db_{len(steps) + 1}" in figures:
        index = len(steps) + 1
        missing = [name for name in STEP_FIGURES if f"{name}_{index}" not in figures]
        if missing:
            raise CoreError(f"step {index} of the tran run has no {', '.join(missing)}")
        steps.append({name: figures[f"{name}_{index}"] for name in STEP_FIGURES})
    if len(steps) < 2:
        raise CoreError(f"the tran run gives {len(steps)} judged steps, too few for a 1 dB point")
    for index, step in enumerate(steps, 1):
        if step["vin_mv"] <= 0:
            raise CoreError(f"step {index} of the tran run drove {step['vin_mv']} mV")
    return steps


def unsettled(steps, drift_db=TRAN_DRIFT_DB, drift_mv=TRAN_DRIFT_MV):
    """Each step whose two windows differ by more than drift_db in gain or drift_mv on a slow node, as text."""
    found = []
    for index, step in enumerate(steps, 1):
        if abs(step["drift_db"]) > drift_db or step["drift_mv"] > drift_mv:
            found.append(f"step {index} at {step['vin_mv']:.2f} mV has not settled: its gain moved "
                         f"{step['drift_db']:+.4f} dB and a slow node {step['drift_mv']:.3f} mV between its windows")
    return found


def compression(figures, step_db=waveforms.COMPRESSION_DB, bracket=TRAN_BRACKET, reference_db=TRAN_REFERENCE_DB,
                largest_mv=TRAN_LARGEST_MV):
    """1 dB compression point of a tran run in mV rms at the pins, and the output's phase there.

    The first step is the small-signal reference and must lie within reference_db of the run's .ac gain. Every step
    must have settled, and two steps must bracket the point within bracket times. A run whose steps reach
    largest_mv (less the tenth that a compressed input resistance can take off the pins) without falling step_db
    gives that step as a bound.
    """
    steps = tran_steps(figures)
    if "gain_db" not in figures:
        raise CoreError("the tran run has no .ac gain to check its reference step against")
    reference = steps[0]
    error = reference["gain_db"] - figures["gain_db"]
    if abs(error) > reference_db:
        raise CoreError(f"the reference step at {reference['vin_mv']:.2f} mV lies {error:+.4f} dB off the "
                        f".ac gain, more than {reference_db} dB")
    moving = unsettled(steps)
    if moving:
        raise CoreError("; ".join(moving))
    ordered = sorted(steps[1:], key=lambda step: step["vin_mv"])
    drops = [reference["gain_db"] - step["gain_db"] for step in ordered]
    result = {"reference_err_db": error, "tran_steps": float(len(steps))}
    above = [index for index, drop in enumerate(drops) if drop >= step_db]
    if not above:
        if ordered[-1]["vin_mv"] < largest_mv * 0.9:
            raise CoreError(f"no step of the tran run up to {ordered[-1]['vin_mv']:.2f} mV is "
                            f"{step_db:g} dB down")
        return {**result, "p1db_mv": ordered[-1]["vin_mv"], "p1db_bound": 1.0,
                "p1db_phase_deg": ordered[-1]["phase_deg"]}
    index = above[0]
    if index == 0:
        raise CoreError(f"the smallest step of the tran run, {ordered[0]['vin_mv']:.2f} mV, is already "
                        f"{drops[0]:.3f} dB down, so no step brackets the point from below")
    low, high = ordered[index - 1], ordered[index]
    if high["vin_mv"] / low["vin_mv"] > bracket:
        raise CoreError(f"the steps around the 1 dB point, {low['vin_mv']:.2f} and {high['vin_mv']:.2f} mV, "
                        f"lie more than {bracket} times apart")
    share = (step_db - drops[index - 1]) / (drops[index] - drops[index - 1])
    logs = math.log(low["vin_mv"]), math.log(high["vin_mv"])
    phase = low["phase_deg"] + share * (high["phase_deg"] - low["phase_deg"])
    return {**result, "p1db_mv": math.exp(logs[0] + share * (logs[1] - logs[0])), "p1db_bound": 0.0,
            "p1db_phase_deg": phase}


def post(folder):
    """Figures that signoff's post step adds to a tran run, from the run's log."""
    log = Path(folder) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise CoreError(f"cannot read {log}: {error}") from None
    try:
        return compression(spice.parse_log(text, ("gain_db", "gain_db_1")))
    except (CoreError, spice.SimulationError) as error:
        raise CoreError(f"{log}: {error}") from None


# second simulation of the tran bench: long runs from t = 0

STEADY_DURATION = 4e-6
STEADY_TIMEOUT_S = 7200
STEADY_SPREAD = 1.04
STEADY_CASES = netlist.ROOT / "tests" / "cases"


def tran_digest(design):
    """A digest of the core netlist and its tran bench, which ties a record to the deck that made it.

    Comment lines and blank lines are left out, so that a reworded comment keeps the record.
    """
    lines = [line for line in (cells(design) + tran_bench(design)).splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def long_jobs(design, corner, band, amplitudes, duration=STEADY_DURATION, report=True):
    """(key, deck, figures) of one long run from t = 0 at each amplitude, mV rms between the pins."""
    circuit = cells(design)
    header = kit.header(corner) + f".param band={band}\n"
    jobs = []
    for amplitude in amplitudes:
        text = tran_bench(design, long={"mv": float(amplitude), "duration": float(duration)}, report=report)
        deck = netlist.simulation_deck(f"long run at {corner.name}, band {band}, {amplitude:g} mV", corner, circuit,
                                       text, header)
        jobs.append((f"long_{corner.name}_b{band}_{amplitude:.3f}mv", deck, ("gain_db", "gain_db_1", "drift_mv_1")))
    return jobs


def slow_figures(figures, step, when="late"):
    """Mean voltage of every slow node in a judged step or a long run, mV, by node id."""
    prefix, suffix = f"{when}_", f"_{step}"
    return {name[len(prefix):-len(suffix)]: value * 1e3 for name, value in figures.items()
            if name.startswith(prefix) and name.endswith(suffix)}


def steady_jobs(design, corner_name, band, point, duration=STEADY_DURATION, spread=STEADY_SPREAD):
    """The fixed-step bench and the long runs around the bench's 1 dB point: (key, deck, figures) each."""
    corner = kit.corner(corner_name)
    amplitudes = [round(value, 4) for value in (TRAN_REFERENCE_MV, point / spread, point, point * spread)]
    header = kit.header(corner) + f".param band={band}\n"
    fixed_text = tran_bench(design, fixed=amplitudes[1:], report=True)
    jobs = [(f"fixed_{corner_name}_b{band}", netlist.simulation_deck(
        f"tran with fixed steps at {corner_name}, band {band}", corner, cells(design), fixed_text, header),
        ("gain_db", "gain_db_4"))]
    return jobs + long_jobs(design, corner, band, amplitudes, duration)


def steady(design, corner_name, band, work, workers=None, duration=STEADY_DURATION, spread=STEADY_SPREAD):
    """The bench against long runs at one corner and band: its 1 dB point and the slow nodes of a step there.

    The bench runs as in signoff; then the long runs and a bench with fixed steps, reporting its slow nodes, run at
    the reference and at its 1 dB point times 1/spread, 1 and spread. Returns the record and the bench's log.
    """
    work = Path(work)
    key = f"tran_{corner_name}_b{band}"
    searched = run(design, [corner_name], work=work / "bench", workers=workers, name="tran", bands=(band,))
    if "error" in searched[key]:
        raise CoreError(f"the tran bench at {corner_name}, band {band}: {searched[key]['error']}")
    jobs = steady_jobs(design, corner_name, band, searched[key]["p1db_mv"], duration, spread)
    # a long run in band 7 takes about 20 minutes of one core
    results = spice.run_many(jobs, work, workers, keep_errors=True, timeout=STEADY_TIMEOUT_S)
    failed = {name: figures["error"] for name, figures in results.items() if "error" in figures}
    if failed:
        raise CoreError("; ".join(f"{name}: {error}" for name, error in failed.items()))
    return steady_record(design, corner_name, band, work, [name for name, _, _ in jobs], duration)


def steady_record(design, corner_name, band, work, names, duration=STEADY_DURATION):
    """The record of a steady run from the logs in its folder: the bench's, the fixed bench's and the long runs'."""
    work = Path(work)
    key = f"tran_{corner_name}_b{band}"

    def figures(folder, name, expected=()):
        path = work / folder / name / f"{name}.log"
        try:
            return spice.parse_log(path.read_text(), expected)
        except OSError as error:
            raise CoreError(f"cannot read {path}: {error}") from None
    log = (work / "bench" / key / f"{key}.log").read_text()
    bench = figures("bench", key, ("gain_db", "gain_db_1"))
    bench_point = compression(bench)
    fixed = figures(".", names[0], ("gain_db", "gain_db_4"))
    longs = [figures(".", name, ("gain_db", "gain_db_1", "drift_mv_1")) for name in names[1:]]

    # the long runs as the steps of one run, their reference checked against their own .ac
    stepped = {"gain_db": longs[0]["gain_db"]}
    for index, run_figures in enumerate(longs, 1):
        for name in STEP_FIGURES:
            stepped[f"{name}_{index}"] = run_figures[f"{name}_1"]
    long_point = compression(stepped)
    nodes = {"bench_early": slow_figures(fixed, 3, "early"), "bench_late": slow_figures(fixed, 3, "late"),
             "long": slow_figures(longs[2], 1, "late")}
    return {
        "generator": "outputtanksizer steady (design/bpamp.json, the core tran bench and its long runs from t = 0)",
        "deck": tran_digest(design), "corner": corner_name, "band": band, "duration_s": duration,
        "bench": {"figures": bench, "p1db_mv": bench_point["p1db_mv"],
                  "p1db_phase_deg": bench_point["p1db_phase_deg"], "steps": int(bench_point["tran_steps"])},
        "long": {"p1db_mv": long_point["p1db_mv"], "p1db_phase_deg": long_point["p1db_phase_deg"],
                 "steps": [{name: run_figures[f"{name}_1"] for name in STEP_FIGURES} for run_figures in longs],
                 "gain_db": longs[0]["gain_db"]},
        "fixed": {"steps": tran_steps(fixed)},
        "nodes": nodes,
    }, log


def steady_differences(record):
    """Largest difference of the fixed bench's step at the 1 dB point from the long run there: gain in dB and the
    slow nodes in mV, at the step's first and last window."""
    long_step = record["long"]["steps"][2]
    bench_step = record["fixed"]["steps"][2]
    result = {"gain_db": bench_step["gain_db"] - long_step["gain_db"]}
    long_nodes = record["nodes"]["long"]
    for when in ("early", "late"):
        bench_nodes = record["nodes"][f"bench_{when}"]
        if set(bench_nodes) != set(long_nodes) or not long_nodes:
            raise CoreError("the record's bench and long run report other slow nodes")
        worst = max(long_nodes, key=lambda node: abs(bench_nodes[node] - long_nodes[node]))
        result[f"{when}_mv"] = bench_nodes[worst] - long_nodes[worst]
        result[f"{when}_node"] = worst
    return result


def errors(predicted, simulated):
    """Model over simulation less one, in %, for f_BP, gain (on the linear scale), bandwidth and Re(Z_IN)."""
    result = {}
    for key in ("fbp_mhz", "gain_db", "bw_mhz", "rin_ohm"):
        if key not in simulated or key not in predicted:
            raise CoreError(f"no {key} to compare")
        if key == "gain_db":
            result[key] = (10 ** ((predicted[key] - simulated[key]) / 20) - 1) * 100
        else:
            result[key] = (predicted[key] / simulated[key] - 1) * 100
    return result


def disagreements(design, results, limit, view=PREDICT_VIEW):
    """Every figure of every run whose model error lies outside +-limit %, as text."""
    outside = []
    if not results:
        raise CoreError("no runs to compare")
    for key, figures in sorted(results.items()):
        name, corner, band = key.split("_", 1)[0], key.split("_", 1)[1].rsplit("_b", 1)[0], key.rsplit("_b", 1)[1]
        if "error" in figures:
            raise CoreError(f"{key}: {figures['error']}")
        predicted = design["prediction"][view][corner][band]
        for figure, error in errors(predicted, figures).items():
            if abs(error) > limit:
                outside.append(f"{corner} band {band} {figure}: model {predicted[figure]:.3f}, ngspice "
                               f"{figures[figure]:.3f}, {error:+.1f} %")
    return outside


def table(design, results, corner, view=PREDICT_VIEW):
    """Predicted against simulated figures of every band at one corner, as text."""
    predicted = design["prediction"][view][corner]
    lines = [f"{'band':>4s} " + " ".join(f"{label:>27s}" for label in
                                         ("f_BP MHz (model/sim/err%)", "gain dB (model/sim/err%)",
                                          "bandwidth MHz (model/sim/err%)", "Re(Z_IN) ohm (model/sim/err%)"))
             + f" {'I mA (model/sim)':>17s}"]
    for band in targets.BANDS:
        figures = results.get(f"ac_{corner}_b{band}") or results.get(f"predict_{corner}_b{band}") or {}
        row = predicted[str(band)]
        if "error" in figures or not figures:
            lines.append(f"{band:4d} simulation failed: {figures.get('error', 'no result')}")
            continue
        cells = []
        for key, error in errors(row, figures).items():
            cells.append(f"{row[key]:9.2f} {figures[key]:9.2f} {error:+7.1f}")
        lines.append(f"{band:4d} " + " ".join(f"{cell:>27s}" for cell in cells)
                     + f" {row['idd_ma']:8.2f} {figures['idd_ma']:8.2f}")
    return "\n".join(lines)


def built_unit(path=design_file.DESIGN):
    """The unit that the build draws: the sized design's, in the design's own tank."""
    design = design_file.load(path)
    cand = unit(design)
    cand["c_a"] = design["unit"]["c_a"]
    return in_tank(design, cand)


def in_tank(design, cand):
    """A unit in the tank of a design: its external capacitors, R_L and R_IN."""
    core = design["core"]
    cand["tank"] = {**cand["tank"], "c_a": core["c_a"]["w"], "c_b": core["c_b"]["w"], "r_load": core["r_load"],
                    "r_in": design["target_r_in"]}
    return cand


def startup_bench(design, f_bp1=125e6):
    nodes = [{"id": "a", "expression": "(v(outp) + v(outn)) / 2"},
             {"id": "b", "expression": "(v(xdut.bp) + v(xdut.bn)) / 2"},
             {"id": "la", "expression": "v(xdut.vbpa)"},
             {"id": "lb", "expression": "v(xdut.vbpb)"}]
    levels = [("vdd", "vdd_level"), ("iibu", "ibu_level"), ("iibc", "ibc_level"), ("vvcg", "vcg_level"),
              ("vvcm", "vcm_level"), ("ven1", "en1_level"), ("ven2", "en2_level"), ("ven4", "en4_level")]
    saved = ["v(outp)", "v(outn)", "v(xdut.bp)", "v(xdut.bn)", "v(xdut.vbpa)", "v(xdut.vbpb)", "v(inp)", "v(inn)",
             "i(vdd)"]
    return netlist.render(
        "core/startup.sp.j2", name="startup", design=design, f_bp1=f_bp1, trim=True, trim_band=targets.TRIM_BAND,
        waves=True,
        source={"ohm": TRAN_SOURCE_OHM, "coupling": TRAN_COUPLING_F}, judged=nodes, judged_nodes=nodes[:2],
        levels=levels, saved=saved, figures=STARTUP_FIGURES, ramps=STARTUP_RAMPS, settle=STARTUP_SETTLE,
        cm_settle=STARTUP_CM_SETTLE, cm_step=STARTUP_CM_STEP, event=STARTUP_EVENT, rise=STARTUP_RISE,
        margin=STARTUP_MARGIN, tstep=1e-9, tmax=10e-9)
