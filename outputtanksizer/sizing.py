# First sizing of the amplifier core
import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import gmid, kit, model, netlist, parasitics, passives, targets, unit_cell

ROOT = netlist.ROOT
WORK = netlist.BUILD / "size"
CORNERS = ("tt", "ss_hot", "ff_cold")
# coupled gates a unit hangs on each node: the NMOS and PMOS gates of one transconductor and the load cell's
GATES_PER_NODE = 3


class SizingError(Exception):
    pass


# common-gate stage

def input_density(choices, process="tt", temp=27.0):
    stage, v_node = choices["input"], choices["unit"]["v_node"]
    v_source = stage["v_source"]
    return gmid.density("sg13_lv_nmos", process, temp, stage["l"], v_node - v_source, v_source,
                        gm_id=stage["gm_id"])


def input_sizes(choices, width, drawn=True):
    """Devices and bias of the common-gate stage for a gate width; drawn=False keeps the widths continuous."""
    stage, v_node = choices["input"], choices["unit"]["v_node"]
    point = input_density(choices)
    current = point["id"] * width
    sink = gmid.density("sg13_lv_nmos", "tt", 27.0, stage["sink_l"], stage["v_source"], gm_id=stage["sink_gm_id"])
    source = gmid.density("sg13_lv_pmos", "tt", 27.0, stage["source_l"], unit_cell.NOMINAL_VDD - v_node,
                          gm_id=stage["source_gm_id"])
    device = unit_cell.device if drawn else (lambda w, l: {"w": w, "l": l, "ng": 1})
    gate = device(width, stage["l"])
    sink_device = device(current / sink["id"], stage["sink_l"])
    source_device = device(current / source["id"], stage["source_l"])
    mirror = stage["mirror"]
    c_gate = point["cgg"] * gate["w"]
    side = unit_cell.mim_side(stage["coupling_over_gate"] * c_gate)
    reference = current / mirror
    if drawn:
        side = round(side / 5e-9) * 5e-9
        # the reference current, an input of the block, is written to 1 nA, because the solved gate width carries
        # the last bits of the least-squares solution, which the BLAS and LAPACK kernels of a processor can move;
        # the stage takes mirror times it
        reference = round(reference, 9)
        current = reference * mirror
    return {
        "gate": gate, "sink": sink_device, "source": source_device,
        "reference": unit_cell.device(sink_device["w"] / mirror, stage["sink_l"]),
        "source_reference": unit_cell.device(source_device["w"] / mirror, stage["source_l"]),
        "coupling": {"w": side, "l": side}, "r_gate": unit_cell.rppd(stage["r_gate"], *unit_cell.GATE_RESISTOR),
    }, {"i_input": current, "ibc": reference, "vcg": stage["v_source"] + point["vgs"]}


def stage_at(choices, sizes, bias, corner, mim=1.0):
    c_c = passives.mim_capacitance(sizes["coupling"]["w"]) * mim
    return model.input_stage(dict(sizes, c_c=c_c), bias, corner.process, corner.temp, corner.vdd,
                             choices["unit"]["v_node"])


# tank

def mim_factor(figures):
    return figures["mim_f"] / passives.mim_capacitance(unit_cell.PROBE_MIM)


def tank_at(core, stage, extra, figures):
    """Per-side tank of the core at one corner from the drawn passives and the probe's corner factors."""
    mim = mim_factor(figures)
    load = figures["r_load"] / unit_cell.PROBE_LOAD
    sense = figures["r_sense"] / core["r_sense"]
    c_a = core["c_a_f"] * mim + stage.c_out
    c_b = core["c_b_f"] * mim
    g_a = 1 / (core["r_load_side"] * load) + 1 / (core["r_sense"] * sense) + extra["g_source"]
    g_b = 1 / (core["r_sense"] * sense)
    return model.Tank(c_a=c_a, c_b=c_b, g_a=g_a, g_b=g_b, idd_fixed=core["idd_fixed"])


def fixed_current(bias, choices, unit_bias):
    """Supply current of the common-gate stage, the references and the two CMFB amplifiers."""
    return 2 * bias["i_input"] + 2 * bias["ibc"] + unit_bias["iref"] + 2 * choices["cmfb"]["tail_current"]


def core_values(c_a, c_b, r_load_side, choices, bias, unit_bias):
    return {"c_a_f": c_a, "c_b_f": c_b, "r_load_side": r_load_side, "r_sense": choices["passives"]["r_sense"],
            "idd_fixed": fixed_current(bias, choices, unit_bias)}


def drawn(c_a, c_b, r_load_side, choices):
    """MIM sides and the R_L rppd of the solved values, and the values that they give."""
    side_a, side_b = round(unit_cell.mim_side(c_a) / 5e-9) * 5e-9, round(unit_cell.mim_side(c_b) / 5e-9) * 5e-9
    r_load = unit_cell.rppd(2 * r_load_side, choices["passives"]["r_load_width"])
    return {"c_a": {"w": side_a, "l": side_a}, "c_b": {"w": side_b, "l": side_b}, "r_load": r_load}, (
        passives.mim_capacitance(side_a), passives.mim_capacitance(side_b))


# solve

def analytic_start(tgt, choices):
    """C_A, the gate width and R_eff from the target gain, bandwidth and R_IN, the units left out."""
    gain = 10 ** (tgt.nominal.gain_db / 20)
    r_in_side = tgt.nominal.input_resistance_ohm / 2
    g_a = 1 / (gain * r_in_side)
    point = input_density(choices)
    k = choices["input"]["coupling_over_gate"] / (1 + choices["input"]["coupling_over_gate"])
    g_per_m = point["gm"] * (1 + k) + point["gmb"] + point["gds"]
    width = g_a / (g_per_m * g_a * r_in_side - point["gds"])
    if width <= 0:
        raise SizingError("the common-gate device's output conductance leaves no R_IN at the target gain")
    g_total = g_a + point["gds"] * width
    return {"c_a": g_total / (2 * math.pi * tgt.nominal.bandwidth_hz), "width": width, "g_a": g_a}


def predicted_units(cand, choices, work, fit):
    """Admittances of the unit that the parasitic model predicts after extraction, at each corner."""
    try:
        cells = parasitics.predicted_cells(cand, fit)
    except parasitics.ParasiticError as error:
        raise SizingError(f"unit {cand['name']}: {error}") from None
    return unit_cell.measure_units(cand, choices, work, cells=cells, tag="predicted")


def size(tgt=None, choices=None, work=WORK, report=print, fit=None):
    tgt = tgt or targets.read()
    choices = choices or unit_cell.read_choices()
    try:
        fit = fit if fit is not None else parasitics.read_model()
    except parasitics.ParasiticError as error:
        raise SizingError(str(error)) from None
    unit_choice, solve = choices["unit"], choices["solve"]
    start = analytic_start(tgt, choices)
    report(f"C_A {start['c_a'] * 1e12:.3f} pF a side from the gain, bandwidth and R_IN targets")

    cand = unit_cell.unit_candidate(unit_choice["candidate"], unit_choice["ratio"], start["c_a"])
    report(f"unit {cand['name']} at C_B/C_A = {unit_choice['ratio']:g}: measuring its admittances at "
           f"{', '.join(CORNERS)}")
    measured = unit_cell.measure_units(cand, choices, Path(work) / "units")
    views = {"schematic": {name: entry["unit"] for name, entry in measured.items()}}
    report("the extracted view of the unit from the parasitic model (design/unit_parasitics.json)")
    predicted = predicted_units(cand, choices, Path(work) / "predicted", fit)
    views["extracted"] = {name: entry["unit"] for name, entry in predicted.items()}
    band, corner = solve["band"], kit.corner(solve["corner"])
    unit = views[solve["view"]][corner.name]
    figures = measured[corner.name]["figures"]
    f_centre = band * tgt.f_bp1_hz

    def evaluate(c_a, c_b, r_load_side, width):
        sizes, bias = input_sizes(choices, width, drawn=False)
        stage, extra = stage_at(choices, sizes, bias, corner, mim_factor(figures))
        core = core_values(c_a, c_b, r_load_side, choices, bias, cand["bias"])
        tank = tank_at(core, stage, extra, figures)
        return model.band_figures(tank, unit, stage, band, tgt.f_bp1_hz)

    goal = (tgt.nominal.gain_db, tgt.nominal.bandwidth_hz / 1e6, tgt.nominal.input_resistance_ohm)

    def residuals(x):
        c_a, c_b, r_load_side, width = np.exp(x)
        try:
            result = evaluate(c_a, c_b, r_load_side, width)
        except model.ModelError:
            return np.full(4, 10.0)
        return np.array([result["fbp_mhz"] * 1e6 / f_centre - 1, (result["gain_db"] - goal[0]) / 20,
                         result["bw_mhz"] / goal[1] - 1, result["rin_ohm"] / goal[2] - 1])

    c_unit_a = unit.at("on", "aa", 1e9).imag / (2 * math.pi * 1e9)
    c_unit_b = unit.at("on", "bb", 1e9).imag / (2 * math.pi * 1e9)
    c_a0 = max(start["c_a"] - model.UNITS * c_unit_a, 0.2e-12)
    c_b0 = max(unit_choice["ratio"] * start["c_a"] - model.UNITS * c_unit_b, 0.1e-12)
    x0 = np.log([c_a0, c_b0, 1 / start["g_a"], start["width"]])
    solution = least_squares(residuals, x0, diff_step=1e-5, xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=400)
    c_a, c_b, r_load_side, width = np.exp(solution.x)
    check_room(c_b, unit_choice["margin_b"], unit_choice["ratio"])
    if np.max(np.abs(solution.fun)) > 1e-3:
        raise SizingError(f"the model does not reach the targets in band {band}: residuals "
                          + ", ".join(f"{value:.3g}" for value in solution.fun))
    report(f"solved at band {band}, {corner.name}, {solve['view']} units: C_A {c_a * 1e12:.3f} pF and C_B "
           f"{c_b * 1e12:.3f} pF beside the units, R_L {r_load_side:.1f} ohm a side, gate {width * 1e6:.1f} um")

    # predictions with the drawn values
    drawn_parts, (c_a_drawn, c_b_drawn) = drawn(c_a, c_b, r_load_side, choices)
    r_load_drawn = passives.rppd_resistance(drawn_parts["r_load"]) / 2
    sizes, bias = input_sizes(choices, width)
    core = core_values(c_a_drawn, c_b_drawn, r_load_drawn, choices, bias, cand["bias"])
    prediction, operating, breakdown = {}, {}, {}
    coupling_c = passives.mim_capacitance(cand["sizes"]["coupling"]["w"])
    coupling_r = passives.rppd_resistance(cand["sizes"]["coupling"]["r"])
    for view, per_corner in views.items():
        prediction[view] = {}
        for name in CORNERS:
            corner_name = kit.corner(name)
            stage, extra = stage_at(choices, sizes, bias, corner_name, mim_factor(measured[name]["figures"]))
            operating[name] = {key: round(value, 6) for key, value in extra.items()}
            tank = tank_at(core, stage, extra, measured[name]["figures"])
            rows = {}
            for number in targets.BANDS:
                row = model.band_figures(tank, per_corner[name], stage, number, tgt.f_bp1_hz)
                row["idd_ma"] = model.supply_current(tank, per_corner[name], number) * 1e3
                rows[str(number)] = {key: round(value, 4) for key, value in row.items()}
            prediction[view][name] = rows
            if view == solve["view"]:
                operating[name]["headroom"] = headroom(extra, rows[str(model.UNITS)]["gain_db"],
                                                       tgt.limits.compression_min_mv, corner_name.vdd,
                                                       unit_choice["v_node"])
            if name == "tt":
                breakdown.setdefault(view, {})
                for number in targets.BANDS:
                    f_bp = rows[str(number)]["fbp_mhz"] * 1e6
                    parts = model.losses(tank, per_corner[name], stage, number, f_bp)
                    g_unit = abs(per_corner[name].at("on", "ba", f_bp))
                    y_a, y_b, _, _ = model.node_admittances(tank, per_corner[name], number, f_bp)
                    omega = 2 * math.pi * f_bp
                    parts["coupling_ms"] = float(model.coupling_conductance(
                        f_bp, float(np.imag(y_a)) / omega, float(np.imag(y_b)) / omega, number * g_unit,
                        number * g_unit, coupling_c, coupling_r, gates=number * GATES_PER_NODE)) * 1e3
                    breakdown[view][str(number)] = {key: round(value, 4) for key, value in parts.items()}

    check_headroom(operating)
    c_a_total = c_a_drawn + model.UNITS * c_unit_a
    c_b_total = c_b_drawn + model.UNITS * c_unit_b
    cmfb = choices["cmfb"]
    tail = unit_cell.device(sizes["reference"]["w"] * cmfb["tail_current"] / bias["ibc"], choices["input"]["sink_l"])
    compensation = round(unit_cell.mim_side(cmfb["compensation"]) / 5e-9) * 5e-9
    design = {
        "generator": "outputtanksizer size (targets/bpamp.toml, design/sizing.toml, design/study.toml, "
                     "design/unit_parasitics.json, unit admittances from ngspice)",
        "target_r_in": tgt.nominal.input_resistance_ohm,
        "unit": {"candidate": cand["name"], "ratio": unit_choice["ratio"], "c_a": start["c_a"],
                 "sizes": json.loads(json.dumps(cand["sizes"])), "bias": unit_cell.plain_bias(cand["bias"]),
                 "cap_a_ff": round(c_unit_a * 1e15, 2), "cap_b_ff": round(c_unit_b * 1e15, 2),
                 "view": solve["view"]},
        "core": {
            **drawn_parts,
            "input": {key: sizes[key] for key in ("gate", "sink", "source", "reference", "source_reference",
                                                  "coupling", "r_gate")},
            "bias": {"unit_reference": cand["bias"]["reference"]},
            "cmfb": {"sense": unit_cell.rppd(choices["passives"]["r_sense"], choices["passives"]["r_sense_width"],
                                         choices["passives"]["r_sense_bends"]),
                     "pair": unit_cell.device(cmfb["pair_w"], cmfb["pair_l"]),
                     "load": unit_cell.device(cmfb["load_w"], cmfb["load_l"]),
                     "tail": tail, "comp": {"w": compensation, "l": compensation}},
        },
        "values": {"c_a_ext_pf": round(c_a_drawn * 1e12, 4), "c_b_ext_pf": round(c_b_drawn * 1e12, 4),
                   "c_a_total_pf": round(c_a_total * 1e12, 4), "c_b_total_pf": round(c_b_total * 1e12, 4),
                   "ratio": round(c_b_total / c_a_total, 4), "r_load_ohm": round(r_load_drawn, 2)},
        "bias": {"ibu": cand["bias"]["iref"], "ibc": bias["ibc"], "vcg": round(bias["vcg"], 6),
                 "vcm": unit_choice["v_node"], "i_input": bias["i_input"]},
        "operating_point": operating,
        "prediction": prediction,
        "losses_tt": breakdown,
        "worst": {view: worst_cases(rows) for view, rows in prediction.items()},
    }
    return design


def headroom(point, gain_db, compression_mv, vdd, v_node):
    """Saturation margins of the common-gate stack with the band-7 swing at the compression limit."""
    v_in = compression_mv * 1e-3 * math.sqrt(2) / 2
    v_out = v_in * 10 ** (gain_db / 20)
    v_source = point["v_source"]
    return {"sink_v": round(v_source - v_in - point["sink_vdsat"], 4),
            "gate_v": round(v_node - v_source - v_out - point["vdsat"], 4),
            "source_v": round(vdd - v_node - v_out - point["source_vdsat"], 4),
            "swing_mv": round(v_out * 1e3, 1)}


def check_headroom(operating, corner="ss_hot"):
    """Every device of the common-gate stack must stay in saturation at the slow corner under signal."""
    short = {key: value for key, value in operating[corner]["headroom"].items()
             if key.endswith("_v") and value < 0}
    if short:
        raise SizingError(f"at {corner} the band-7 swing leaves " + ", ".join(
                          f"the {key[:-2]} {-value * 1e3:.0f} mV short of saturation" for key, value in short.items()))


def worst_cases(per_corner):
    """Corner and band of the least gain, the widest bandwidth, both ends of Re(Z_IN) and the highest current."""
    flat = {f"{corner} band {band}": row for corner, bands in per_corner.items() for band, row in bands.items()}
    picks = {"least_gain": ("gain_db", "min"), "widest_bandwidth": ("bw_mhz", "max"),
             "least_rin": ("rin_ohm", "min"), "greatest_rin": ("rin_ohm", "max"), "greatest_current": ("idd_ma", "max")}
    result = {}
    for name, (figure, sense) in picks.items():
        key = model.worst({key: row[figure] for key, row in flat.items()}, sense)
        result[name] = {"where": key, "value": flat[key][figure]}
    return result


def check_room(c_b, margin, ratio):
    """C_B beside the units must hold the margin kept for the core's own wiring."""
    if c_b < margin:
        raise SizingError(f"C_B/C_A = {ratio:g} leaves {c_b * 1e12:.3f} pF at B beside the units, "
                          f"less than the {margin * 1e12:.2f} pF kept for the core's wiring")
