# Large-signal conductance of the unit
import json
import math
from pathlib import Path

import numpy as np

from . import benches, kit, netlist, passives, spice, targets, unit_cell, waveforms

WORK = netlist.BUILD / "unitdf"
BAND = 7
BANDS = (1, 7)
CORNERS = ("tt", "ss_hot", "ff_cold")
# peak a side at A, V; B swings ratio times as far
AMPLITUDES = (0.010, 0.025, 0.050, 0.075, 0.100, 0.130, 0.160, 0.200, 0.250)
CHANGE_AMPLITUDE = 0.200
# every amplitude is held for SEGMENT periods of the one .tran, the last WINDOW of them measured
SEGMENT_PERIODS = 3
SETTLE_PERIODS = 1
WINDOW_PERIODS = SEGMENT_PERIODS - SETTLE_PERIODS
POINTS = 64
AC_POINTS = 121
# name, cell and driven node pairs of the units under test
DUTS = (("df", "unit_ab", "ab"), ("bare", "unit_ab_bare", "ab"), ("pa", "unit_ab", "a"), ("pb", "unit_ab", "b"))
PREFIXES = {"df": "", "bare": "bare_", "pa": "pair_", "pb": "pair_"}
LINES = ("vbn", "vbpa", "vbpb")


class DescribingError(Exception):
    pass


# measurement


# tank and drive

def tank_capacitance(cand):
    """C_A and C_B a side of the deck's tank: its capacitors and seven units."""
    tank = cand["tank"]
    unit_a, unit_b = tank["unit_cap"]
    return (passives.mim_capacitance(tank["c_a"]) + 7 * unit_a, passives.mim_capacitance(tank["c_b"]) + 7 * unit_b)


def drive_ratio(cand):
    """Swing of B over A at resonance, sqrt(C_A G_1 / (C_B G_2)), with G_1 = G_2 in this unit."""
    c_a, c_b = tank_capacitance(cand)
    return math.sqrt(c_a / c_b)


# decks

def bench(cand, amplitudes=AMPLITUDES, band=BAND):
    """The deck without models or the unit, as signoff runs it."""
    benches.class_ab(cand)
    if CHANGE_AMPLITUDE not in amplitudes:
        raise DescribingError(f"the amplitudes must hold {CHANGE_AMPLITUDE * 1e3:g} mV for the change figures")
    if band not in BANDS:
        raise DescribingError(f"unit_df runs in band {' or '.join(map(str, BANDS))}, not {band!r}")
    return netlist.render("study/unit_df.sp.j2", cand=cand, band=band, trim=True, trim_band=targets.TRIM_BAND,
                          units=unit_cell.unit_instances(cand), lines=LINES, duts=DUTS, prefixes=PREFIXES,
                          ratio=round(drive_ratio(cand), 6), amplitudes=amplitudes,
                          change_amplitude=CHANGE_AMPLITUDE, segment=SEGMENT_PERIODS, settle_periods=SETTLE_PERIODS,
                          window_periods=WINDOW_PERIODS, points=POINTS, ac_points=AC_POINTS)


def deck(cand, corner, amplitudes=AMPLITUDES, band=BAND):
    """A runnable deck on the schematic: models of one corner, the unit and the bench."""
    title = f"unit_df of {cand['name']} at {corner.name}, band {band}"
    return netlist.simulation_deck(title, corner, unit_cell.unit_netlist(cand), bench(cand, amplitudes, band))


# figures

def figure_names(amplitudes=AMPLITUDES):
    """Every figure that a run of the deck prints."""
    names = ["iref_ua", "trim_err_pct", "fbp_mhz", "ratio", "ratio_measured", "phase_measured_deg",
             "quadrature_deg", "drive_hz", "b_delay_s", "ga0_ms", "gb0_ms"]
    names += [f"{line}_drift_uv" for line in LINES]
    names += [f"g{node}_change_{unit}" for node in "ab" for unit in ("ms", "pct")]
    for name, _, driven in DUTS:
        names += [f"{PREFIXES[name]}{part}{node}_ac_ms" for node in driven for part in "gb"]
    for index in range(1, len(amplitudes) + 1):
        names.append(f"amplitude_mv_{index}")
        for name, _, driven in DUTS:
            names += [f"{PREFIXES[name]}{part}{node}_ms_{index}" for node in driven for part in "gb"]
    return tuple(names)


def parse(text, amplitudes=AMPLITUDES):
    """The figures of a run's log; a missing, garbled or unexpected one fails."""
    try:
        figures = spice.parse_log(text, figure_names(amplitudes))
    except spice.SimulationError as error:
        raise DescribingError(str(error)) from None
    for index, amplitude in enumerate(amplitudes, 1):
        printed = figures[f"amplitude_mv_{index}"]
        if abs(printed - amplitude * 1e3) > 1e-6:
            raise DescribingError(f"step {index} of the log ran at {printed:g} mV, not {amplitude * 1e3:g} mV")
    if figures["quadrature_deg"] not in (90.0, -90.0):
        raise DescribingError(f"B must lie 90 degrees from A, not {figures['quadrature_deg']:g}")
    if figures["quadrature_deg"] * figures["phase_measured_deg"] <= 0:
        raise DescribingError(f"the drive puts B at {figures['quadrature_deg']:+g} degrees, and the tank at "
                              f"{figures['phase_measured_deg']:+.2f}")
    return figures


def curves(figures, prefix, driven, amplitudes=AMPLITUDES):
    count = len(amplitudes)
    return {node: {f"{part}_ms": [figures[f"{prefix}{part}{node}_ms_{index}"] for index in range(1, count + 1)]
                   for part in "gb"}
            for node in driven}


def entry(figures, cand, amplitudes=AMPLITUDES):
    """One corner of results.json from the figures of its run."""
    c_a, c_b = tank_capacitance(cand)
    whole, bare = curves(figures, "", "ab", amplitudes), curves(figures, "bare_", "ab", amplitudes)
    one_pair = curves(figures, "pair_", "ab", amplitudes)
    small = {kind: {node: {f"{part}_ms": figures[f"{prefix}{part}{node}_ac_ms"] for part in "gb"} for node in "ab"}
             for kind, prefix in (("whole", ""), ("bare", "bare_"), ("one_pair", "pair_"))}
    return {"f_hz": figures["drive_hz"], "ratio": figures["ratio"], "ratio_measured": figures["ratio_measured"],
            "phase_measured_deg": figures["phase_measured_deg"], "quadrature_deg": figures["quadrature_deg"],
            "c_a": c_a, "c_b": c_b, "iref_a": figures["iref_ua"] * 1e-6, "trim_err_pct": figures["trim_err_pct"],
            "line_drift_uv": {line: figures[f"{line}_drift_uv"] for line in LINES},
            "amplitudes_v": list(amplitudes), "whole": whole, "bare": bare, "one_pair": one_pair, "ac": small}


def windows(count):
    """First and last sample of each amplitude's window in the .tran, both included."""
    return [(((index - 1) * SEGMENT_PERIODS + SETTLE_PERIODS) * POINTS, index * SEGMENT_PERIODS * POINTS)
            for index in range(1, count + 1)]


def check_waveforms(folder, figures, amplitudes=AMPLITUDES, tolerance=1e-4):
    """Recompute every printed conductance from the currents that the run wrote, and fail on a disagreement.

    The allowance is tolerance times the admittance's magnitude, plus the last printed digit. Returns the
    largest disagreement over that magnitude.
    """
    columns = [(name, node) for name, _, driven in DUTS for node in driven]
    path = Path(folder) / "unit_df.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DescribingError(f"cannot read the currents {path}: {error}") from None
    if data.shape[1] != 2 * len(columns):
        raise DescribingError(f"{path} holds {data.shape[1]} columns, not time and current of {len(columns)}")
    spans = windows(len(amplitudes))
    if data.shape[0] <= spans[-1][1]:
        raise DescribingError(f"{path} holds {data.shape[0]} samples, fewer than the {spans[-1][1] + 1} of the run")

    # B is sin(w (t - delay)), turned over when it leads A
    frequency = figures["drive_hz"]
    shift = -360 * frequency * figures["b_delay_s"] + (180 if figures["quadrature_deg"] > 0 else 0)
    worst = 0.0
    for index, (amplitude, (first, last)) in enumerate(zip(amplitudes, spans), 1):
        for column, (name, node) in enumerate(columns):
            window = data[first:last + 1, 2 * column:2 * column + 2]
            in_phase, quadrature = waveforms.fundamental(window[:, 0], window[:, 1], frequency)
            if node == "b":
                in_phase, quadrature = waveforms.against(in_phase, quadrature, shift)
            peak = amplitude * (1 if node == "a" else figures["ratio"])
            label = f"{PREFIXES[name]}{{}}{node}_ms_{index}"
            printed = (figures[label.format("g")], figures[label.format("b")])
            ours = (in_phase / peak * 1e3, quadrature / peak * 1e3)
            size = math.hypot(*ours)
            for mine, theirs, part in zip(ours, printed, "gb"):
                digit = 1e-5 * max(abs(theirs), 1e-3)
                if abs(mine - theirs) > tolerance * size + digit:
                    raise DescribingError(f"{label.format(part)}: the deck printed {theirs:.6g} mS, the "
                                          f"fundamental of {path.name} gives {mine:.6g} mS")
                worst = max(worst, abs(mine - theirs) / size)
    return worst


# runs

def run(corners=CORNERS, workers=None, work=WORK, cand=None, report=print, band=BAND):
    """The deck at every corner on the schematic; writes results.json and returns it."""
    cand = cand or benches.source()
    work = Path(work)
    jobs = [(name, deck(cand, kit.corner(name), band=band), figure_names()) for name in corners]
    report(f"unit_df of {cand['name']} in band {band} at {', '.join(corners)} on {workers or spice.cores()} workers")
    try:
        spice.run_many(jobs, work, workers)
    except spice.SimulationError as error:
        raise DescribingError(str(error)) from None
    results = {}
    for name in corners:
        figures = parse((work / name / f"{name}.log").read_text(errors="replace"))
        worst = check_waveforms(work / name, figures)
        report(f"{name}: every printed conductance lies within {worst:.1e} |Y| of the written currents' fundamental")
        results[name] = entry(figures, cand)
    (work / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    return results


def table(results):
    """Conductance a side against amplitude at A and at B, per corner, as text."""
    lines = []
    for corner, row in results.items():
        lines.append(f"{corner}: f_BP {row['f_hz'] / 1e6:.2f} MHz, B/A {row['ratio']:.4f} driven, "
                     f"{row['ratio_measured']:.4f} at {row['phase_measured_deg']:+.2f} deg in the tank, "
                     f"I_ref {row['iref_a'] * 1e6:.1f} uA")
        lines.append(f"{'mV at A':>8s} {'whole A':>9s} {'whole B':>9s} {'bare A':>9s} {'bare B':>9s} "
                     f"{'pair A':>9s} {'pair B':>9s}   mS a side, in phase")
        for index, amplitude in enumerate(row["amplitudes_v"]):
            values = [row[kind][node]["g_ms"][index] for kind in ("whole", "bare", "one_pair") for node in "ab"]
            lines.append(f"{amplitude * 1e3:8.0f} " + " ".join(f"{value:9.4f}" for value in values))
        values = [row["ac"][kind][node]["g_ms"] for kind in ("whole", "bare", "one_pair") for node in "ab"]
        lines.append(f"{'.ac':>8s} " + " ".join(f"{value:9.4f}" for value in values))
        lines.append("")
    return "\n".join(lines).rstrip()
