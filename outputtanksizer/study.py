# Large-signal study of the unit transconductor
import json
import math
import tomllib
from pathlib import Path

import numpy as np

from . import gmid, kit, netlist, spice, units

ROOT = netlist.ROOT
INPUTS = ROOT / "design" / "study.toml"
WORK = netlist.BUILD / "study"
RETIRED_KINDS = {"a": "class-A", "mixed": "mixed"}
BANDS = (1, 7)
TRIM_BAND = 4
CORNERS = ("tt", "ss_hot", "ff_cold")
SAMPLES = 10
FINGER = 5e-6
NOMINAL_VDD = 1.2

# differential input amplitudes of the tank's compression run, mV rms
TANK_AMPLITUDES = (10, 25, 40, 55, 70, 85, 100, 120)
# differential peak amplitudes of the quasi-static transfer, V
LINEARITY_AMPLITUDES = (0.002, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6)
# the G_m deviation that detunes f_BP by the budget at the compression swing
GM_LIMIT = 0.035
COMPRESSION_DB = 1.0
# the kick bench's pulses start at 2 ns and end by 2.34 ns
KICK_START = 2e-9
KICK_END = 2.5e-9


class StudyError(Exception):
    pass


def read_inputs(path=INPUTS):
    try:
        inputs = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    for section in ("tank", "coupling", "class_ab", "candidate"):
        if section not in inputs:
            raise StudyError(f"{path} has no [{section}] section")
    for name, candidate in inputs["candidate"].items():
        kind = candidate.get("kind")
        if kind in RETIRED_KINDS:
            raise StudyError(f"candidate {name}: the {RETIRED_KINDS[kind]} unit (kind {kind!r}) is retired, "
                             f"kind must be 'ab'")
        if kind != "ab":
            raise StudyError(f"candidate {name}: kind must be 'ab', not {kind!r}")
        ratio = candidate.get("ratio")
        if not isinstance(ratio, (int, float)) or not 0 < ratio <= 1:
            raise StudyError(f"candidate {name}: ratio C_B/C_A must lie in (0, 1]")
    return inputs


# sizes

def fingers(width):
    """Finger count for fingers of at most 5 um, even above one finger."""
    count = math.ceil(width / FINGER - 1e-9)
    return max(1, count if count == 1 else count + count % 2)


def device(width, length):
    """A device of width rounded to 50 nm, then to whole fingers on the 5 nm grid."""
    width = round(width / 0.05e-6) * 0.05e-6
    count = fingers(width)

    # move to the nearest multiple of count x 5 nm, ties up; integers keep float noise out of the choice
    nanometres, step = round(width * 1e9), 5 * count
    if nanometres % step:
        nanometres = (2 * nanometres + step) // (2 * step) * step
        width = nanometres * 1e-9
    return {"w": width, "l": length, "ng": count}


def balanced_pmos(process, temp, length, vds, current_per_metre):
    """PMOS VSG whose current per metre matches a given one, from the tables."""
    low, high = 0.2, 1.3
    for _ in range(50):
        middle = (low + high) / 2
        current = gmid.density("sg13_lv_pmos", process, temp, length, vds, vgs=middle)["id"]
        low, high = (middle, high) if current < current_per_metre else (low, middle)
    return gmid.density("sg13_lv_pmos", process, temp, length, vds, vgs=(low + high) / 2)


def inverter_density(ab, v_node, process="tt", temp=27.0):
    """gm_n + gm_p and current per metre of NMOS width of a balanced complementary half."""
    length = ab["l"]
    nmos = gmid.density("sg13_lv_nmos", process, temp, length, v_node, vgs=ab["v_gate_n"])
    pmos = balanced_pmos(process, temp, length, v_node, nmos["id"] / ab["p_ratio"])
    return {"g": nmos["gm"] + ab["p_ratio"] * pmos["gm"], "id": nmos["id"],
            "vgs_n": ab["v_gate_n"], "vsg_p": pmos["vgs"], "gm_n": nmos["gm"], "gm_p": pmos["gm"],
            "cgg_n": nmos["cgg"], "cgg_p": pmos["cgg"], "cgd_n": nmos["cgd"], "cgd_p": pmos["cgd"]}


def coupling(inputs):
    c = inputs["coupling"]
    return {"w": c["side"], "l": c["side"],
            "r": {"w": c["r_width"], "l": units.rppd_length(c["r_bias"], c["r_width"], c["r_bends"]),
                  "b": c["r_bends"]}}


def switch(ab):
    return {"n": device(ab["switch_w"], ab["switch_l"]), "p": device(2 * ab["switch_w"], ab["switch_l"])}


def mim_side(capacitance):
    """Side of a square cap_cmim, the inverse of units.mim_capacitance."""
    a, b = units.MIM_AREA, 4 * units.MIM_EDGE
    return (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a) * 1e-6


def rppd(resistance, width, bends=0):
    return {"w": width, "l": units.rppd_length(resistance, width, bends), "b": bends}


def transconductor(g_raw, ab, density):
    wn = g_raw / density["g"]
    n, p = device(wn, ab["l"]), device(ab["p_ratio"] * wn, ab["l"])
    if not ab.get("neutralization", True):
        return {"n": n, "p": p, "neutral_n": None, "neutral_p": None}
    return {"n": n, "p": p, "neutral_n": device(n["w"] / 2, ab["l"]), "neutral_p": device(p["w"] / 2, ab["l"])}


def size_ab(inputs, ratio, omega):
    """Sizes of the complementary unit for C_B/C_A = ratio."""
    ab, tank = inputs["class_ab"], inputs["tank"]
    density = inverter_density(ab, tank["v_node"])
    g = omega * tank["c_a"] * math.sqrt(ratio)
    gm = transconductor(g / ab["coupling_gain"], ab, density)
    load_total = ab["load_cm"] * g / ab["coupling_gain"] / density["g"]
    diode, cross = ab["load_diode_share"] * load_total, (1 - ab["load_diode_share"]) * load_total
    load = {"diode_n": device(diode, ab["l"]), "diode_p": device(ab["p_ratio"] * diode, ab["l"])}
    unknown = sorted(set(ab) & set(CROSS_LINE_KEYS) - {"cross_lines"}) if not ab.get("cross_lines") else []
    if unknown:
        raise StudyError(f"class_ab.{unknown[0]} applies only with cross_lines = true")
    unknown = sorted(set(ab) & set(CM_SENSE_KEYS) - {"cm_sense"}) if not ab.get("cm_sense") else []
    if unknown:
        raise StudyError(f"class_ab.{unknown[0]} applies only with cm_sense = true")
    if ab.get("cm_sense"):
        mixed = [key for key in ("split", "cross_lines", "cross_p_ratio") if ab.get(key)]
        if mixed:
            raise StudyError(f"class_ab.cm_sense and {mixed[0]} cannot be combined")
        return cm_sense_sizes(inputs, ratio, omega, density, gm)
    if ab.get("cross_lines"):
        if "split" in ab:
            raise StudyError("class_ab.split and cross_lines cannot be combined")
        return cross_line_sizes(inputs, ratio, omega, density, gm, load, cross * density["g"])
    if "split" in ab:
        return split_sizes(inputs, ratio, omega, density)
    load.update(cross_devices(ab, density, cross))
    area = ab["dummy_area"]
    dummy = {"on_n": device(area * (gm["n"]["w"] + load["diode_n"]["w"] + load["cross_n"]["w"]), ab["l"]),
             "on_p": device(area * gm["p"]["w"], ab["l"]),
             "on_load_p": device(area * (load["diode_p"]["w"] + load["cross_p"]["w"]), ab["l"])}
    sizes = {"gm": gm, "load": load, "dummy": dummy, "coupling": coupling(inputs), "switch": switch(ab)}
    bias = {"iref": density["id"] * gm["n"]["w"], "reference": gm["n"], "vbn": density["vgs_n"],
            "vbp": NOMINAL_VDD - density["vsg_p"], "g_target": g / ab["coupling_gain"]}
    return sizes, bias


def cross_devices(ab, density, cross):
    """Cross-coupled devices for an NMOS width at the main density; cross_p_ratio keeps their gm."""
    if "cross_p_ratio" not in ab:
        return {"cross_n": device(cross, ab["l"]), "cross_p": device(ab["p_ratio"] * cross, ab["l"])}
    width = cross * density["g"] / (density["gm_n"] + ab["cross_p_ratio"] * density["gm_p"])
    return {"cross_n": device(width, ab["l"]), "cross_p": device(ab["cross_p_ratio"] * width, ab["l"])}


def split_sizes(inputs, ratio, omega, density):
    """Sizes of a unit whose G_m1 over G_m2 is class_ab.split at the same product, each node's load cells
    sized for the G_m that drives that node."""
    ab, split = inputs["class_ab"], inputs["class_ab"]["split"]
    if not 0 < split <= 1:
        raise StudyError(f"class_ab.split must lie in (0, 1], not {split!r}")
    g = omega * inputs["tank"]["c_a"] * math.sqrt(ratio)
    g_1, g_2 = g * math.sqrt(split), g / math.sqrt(split)
    gm_1 = transconductor(g_1 / ab["coupling_gain"], ab, density)
    gm_2 = transconductor(g_2 / ab["coupling_gain"], ab, density)
    area = ab["dummy_area"]
    cells, dummies = {}, {}

    # load cells at A take G_m2's current and those at B G_m1's
    for node, driving, reading in (("a", g_2, gm_1), ("b", g_1, gm_2)):
        total = ab["load_cm"] * driving / ab["coupling_gain"] / density["g"]
        diode, cross = ab["load_diode_share"] * total, (1 - ab["load_diode_share"]) * total
        load = {"diode_n": device(diode, ab["l"]), "diode_p": device(ab["p_ratio"] * diode, ab["l"]),
                **cross_devices(ab, density, cross)}
        cells[node] = load
        dummies[node] = {"on_n": device(area * (reading["n"]["w"] + load["diode_n"]["w"] + load["cross_n"]["w"]),
                                        ab["l"]),
                         "on_p": device(area * reading["p"]["w"], ab["l"]),
                         "on_load_p": device(area * (load["diode_p"]["w"] + load["cross_p"]["w"]), ab["l"])}
    sizes = {"gm": gm_1, "gm2": gm_2, "load": cells["a"], "load_b": cells["b"], "dummy": dummies["a"],
             "dummy_b": dummies["b"], "coupling": coupling(inputs), "switch": switch(ab)}
    bias = {"iref": density["id"] * gm_1["n"]["w"], "reference": gm_1["n"], "vbn": density["vgs_n"],
            "vbp": NOMINAL_VDD - density["vsg_p"], "g_target": g / ab["coupling_gain"]}
    return sizes, bias


# keys of [class_ab] for the cross-coupled part on its own gate lines
CROSS_LINE_KEYS = ("cross_lines", "cross_gate_n", "cross_l", "cross_coupling", "cross_current", "cross_trim_n",
                   "cross_trim_p")
# area and edge capacitance of rppd (cax, cpx of the kit's model), half of it at the gate end
RPPD_AREA_CAP = 90e-18
RPPD_EDGE_CAP = 25e-18
RPPD_HEAD_LENGTH = 0.86e-6


def resistor_end(resistor):
    """Capacitance of a coupled gate's bias rppd at its gate end, from the kit model's area and perimeter."""
    width, bends = resistor["w"], resistor["b"]
    weff = width + units.RPPD_DELTA_W
    length = (bends + 1) * resistor["l"] + (2 / units.RPPD_KAPPA * weff + units.RPPD_POLY_SPACE) * bends
    area = 0.5 * (length + RPPD_HEAD_LENGTH) * width * 1e12
    perimeter = (length + RPPD_HEAD_LENGTH + width) * 1e6
    return RPPD_AREA_CAP * area + RPPD_EDGE_CAP * perimeter


def off_gate(model, process, temp, length, width, vg, vs):
    """Gate capacitance of an off device with drain and source together, scaled from a 10 um table device."""
    return gmid.lookup_off(model, process, temp, "cgg", length, 10e-6, vg, vs) * width / 10e-6


def cross_line_sizes(inputs, ratio, omega, density, gm, load, cross_g):
    """Sizes and bias of a unit whose cross-coupled devices sit on their own gates and lines."""
    ab, tank = inputs["class_ab"], inputs["tank"]
    v_node = tank["v_node"]
    length = ab.get("cross_l", ab["l"])
    p_ratio = ab.get("cross_p_ratio", ab["p_ratio"])
    cross_density = inverter_density({**ab, "l": length, "p_ratio": p_ratio,
                                      "v_gate_n": ab.get("cross_gate_n", ab["v_gate_n"])}, v_node)
    main = coupling(inputs)
    c_main = units.mim_capacitance(main["w"])

    # gates that stay on the main coupled nodes: G_m1 or G_m2, the diode part and the off neutralization device;
    # a drain on the own node takes Miller charge off its gate, one on the opposite node adds it
    resistor = resistor_end(main["r"])
    neutral = 0.0
    if gm["neutral_n"]:
        neutral = off_gate("sg13_lv_nmos", "tt", 27.0, ab["l"], gm["neutral_n"]["w"], density["vgs_n"], v_node)
    ratio_n = ratio_p = ab["coupling_gain"]
    for _ in range(6):
        gate_n = (density["cgg_n"] * (gm["n"]["w"] + load["diode_n"]["w"])
                  - density["cgd_n"] * load["diode_n"]["w"] / ratio_n + neutral * (1 + 1 / ratio_n) + resistor)
        gate_p = (density["cgg_p"] - density["cgd_p"] / ratio_p) * load["diode_p"]["w"] + resistor
        ratio_n, ratio_p = c_main / (c_main + gate_n), c_main / (c_main + gate_p)

    # cross gates coupled by the same ratio, then by cross_coupling times that capacitor with wider devices;
    # cross_trim_n and cross_trim_p correct the capacitors by a measured ratio
    factor = ab.get("cross_coupling", 1.0)
    scale = 1.0
    for _ in range(6):
        width = cross_g / cross_density["g"] * scale
        load_n = (cross_density["cgg_n"] + cross_density["cgd_n"] / ratio_n) * width + resistor
        load_p = (cross_density["cgg_p"] + cross_density["cgd_p"] / ratio_p) * p_ratio * width + resistor
        cap_n = factor * c_main * load_n / gate_n
        cap_p = factor * c_main * load_p / gate_p
        coupled_n = cap_n / (cap_n + load_n)
        coupled_p = cap_p / (cap_p + load_p)
        scale = (ratio_n + ratio_p) / (coupled_n + coupled_p)
    cap_n *= ab.get("cross_trim_n", 1.0)
    cap_p *= ab.get("cross_trim_p", 1.0)
    load.update(cross_n=device(width, length), cross_p=device(p_ratio * width, length))
    sides = {name: round(mim_side(cap) / 5e-9) * 5e-9 for name, cap in (("n", cap_n), ("p", cap_p))}

    area = ab["dummy_area"]
    dummy = {"on_n": device(area * (gm["n"]["w"] + load["diode_n"]["w"]), ab["l"]),
             "on_p": device(area * gm["p"]["w"], ab["l"]),
             "on_load_p": device(area * load["diode_p"]["w"], ab["l"]),
             "on_cross_n": device(area * load["cross_n"]["w"], length),
             "on_cross_p": device(area * load["cross_p"]["w"], length)}
    lines = {name: {"w": side, "l": side, "r": main["r"]} for name, side in sides.items()}
    sizes = {"gm": gm, "load": load, "dummy": dummy, "coupling": main, "switch": switch(ab), "cross_lines": lines}
    g = omega * tank["c_a"] * math.sqrt(ratio)
    current = cross_density["id"] * load["cross_n"]["w"] * ab.get("cross_current", 1.0)
    bias = {"iref": density["id"] * gm["n"]["w"], "reference": gm["n"], "vbn": density["vgs_n"],
            "vbp": NOMINAL_VDD - density["vsg_p"], "g_target": g / ab["coupling_gain"],
            "cross": {"iqn": current, "iqp": current, "reference_n": load["cross_n"],
                      "reference_p": load["cross_p"], "vqn": cross_density["vgs_n"],
                      "vqp": NOMINAL_VDD - cross_density["vsg_p"],
                      "ratio_n": coupled_n, "ratio_p": coupled_p, "main_ratio_n": ratio_n,
                      "main_ratio_p": ratio_p}}
    return sizes, bias


# keys of [class_ab] for load inverters on a capacitive sense of the pair's common mode
CM_SENSE_KEYS = ("cm_sense", "cm_sense_cap", "cm_size", "cm_cross", "cm_sense_tau")
CM_SENSE_CAP = 0.3e-12
CM_SIZE_LIMIT = 20.0


def main_resistance(inputs):
    return inputs["coupling"]["r_bias"]


def sense_ratio(sense_cap, size, gate):
    """Common-mode ratio of a sense node: C_s plus the inverters' C_gd over C_s plus their whole gate.

    gate holds cgg and cgd in F per unit of size and the fixed load of the bias resistors.
    """
    coupled = sense_cap + size * gate["cgd"]
    return coupled / (sense_cap + size * gate["cgg"] + gate["fixed"])


def sense_size(need, sense_cap, gate, limit=CM_SIZE_LIMIT):
    """Inverter size x whose x times the sense ratio reaches need; raises where the divider cannot."""
    if isinstance(need, bool) or not isinstance(need, (int, float)) or not 0 < need < math.inf:
        raise StudyError(f"the load inverters must add a positive common-mode conductance, not {need!r}")
    values = [sense_cap] + [gate.get(key) for key in ("cgg", "cgd", "fixed")]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < math.inf
           for value in values) or not sense_cap > 0:
        raise StudyError(f"the sense needs a positive capacitor and the gate's cgg, cgd and fixed load, not {values}")
    if limit * sense_ratio(sense_cap, limit, gate) < need:
        raise StudyError(f"a sense of {sense_cap * 1e15:.0f} fF a node cannot reach {need:.2f} of the unit's "
                         f"G_m with inverters up to {limit:g} times the main size")
    low, high = 0.0, limit
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if middle * sense_ratio(sense_cap, middle, gate) < need else (low, middle)
    return (low + high) / 2


def cm_sense_sizes(inputs, ratio, omega, density, gm):
    """Sizes and bias of a unit whose load cells are inverters on a capacitive sense of each pair's common mode
    and a small cross-coupled pair on its own lines."""
    ab, tank = inputs["class_ab"], inputs["tank"]
    length, k = ab["l"], ab["coupling_gain"]
    g = omega * tank["c_a"] * math.sqrt(ratio)
    main = coupling(inputs)
    resistor = resistor_end(main["r"])
    sense_cap = ab.get("cm_sense_cap", CM_SENSE_CAP)
    if not 0 < sense_cap < 2e-12:
        raise StudyError(f"class_ab.cm_sense_cap must lie between 0 and 2 pF a node, not {sense_cap!r}")

    # the sense's corner must not lie above the main coupled gates', so its rppd grows as its node shrinks
    width_main = gm["n"]["w"]
    widest = max(density["cgg_n"] * width_main, density["cgg_p"] * gm["p"]["w"])
    time_constant = ab.get("cm_sense_tau", 1.0) * main_resistance(inputs) * (
        units.mim_capacitance(main["w"]) + widest + resistor)
    resistors = {"n": main["r"], "p": main["r"]}
    gain = gmid.density("sg13_lv_nmos", "tt", 27.0, length, tank["v_node"], vgs=density["vgs_n"])["gm_gds"]
    load_cm = ab["load_cm"]
    net = (1 - 2 * ab["load_diode_share"]) * load_cm
    size, cross_share = ab.get("cm_size", load_cm), ab.get("cm_cross", 0.0)
    for _ in range(8):
        ends = {name: resistor_end(value) for name, value in resistors.items()}

        # inverters at the main density; the sense takes C_gd as part of its capacitor, the rest of the gate divides
        per_size = {"cgg": (density["cgg_n"] + ab["p_ratio"] * density["cgg_p"]) * width_main,
                    "cgd": (density["cgd_n"] + ab["p_ratio"] * density["cgd_p"]) * width_main,
                    "fixed": (ends["n"] + ends["p"]) / 2}

        # cross pair for the net differential conductance of the load cells it replaces, plus the output
        # conductance that the inverters add over them; x and the cross share depend on each other
        for _ in range(20):
            if "cm_cross" not in ab:
                cross_share = (net + (size - load_cm) / gain) / (1 - 1 / gain)
            if "cm_size" not in ab:
                size = sense_size((load_cm - cross_share) * k, sense_cap, per_size)
        for key, value in (("cm_size", size), ("cm_cross", cross_share)):
            if not value > 0:
                raise StudyError(f"class_ab.{key} must come out positive, not {value!r}")
        ratio_s = sense_ratio(sense_cap, size, per_size)

        # sense capacitors split between the NMOS and PMOS gates for the same ratio on both; each sense node
        # holds one bias resistor for two gates
        sense = {}
        for name, share in (("n", 1.0), ("p", ab["p_ratio"])):
            whole = density[f"cgg_{name}"] * share * size * width_main + ends[name] / 2
            miller = density[f"cgd_{name}"] * share * size * width_main
            capacitor = (ratio_s * whole - miller) / (1 - ratio_s)
            side = round(mim_side(capacitor) / 5e-9) * 5e-9
            resistance = max(main_resistance(inputs), time_constant / (2 * (capacitor + whole)))
            resistors[name] = rppd(resistance, main["r"]["w"], math.ceil(main["r"]["b"] * resistance
                                                                          / main_resistance(inputs)))
            sense[name] = {"w": side, "l": side, "r": resistors[name]}

    # cross gates coupled by the expected ratio k, with their Miller charge; they keep the main gates' rppd, because
    # a longer one loads the node through its own capacitance more than the pair's small share of the margin is worth
    cross_w = cross_share * g / k / density["g"]
    cross = {"cross_n": device(cross_w, length), "cross_p": device(ab["p_ratio"] * cross_w, length)}
    lines = {}
    for name in ("n", "p"):
        load = (density[f"cgg_{name}"] + density[f"cgd_{name}"] / k) * cross[f"cross_{name}"]["w"] + resistor
        side = round(mim_side(load * k / (1 - k)) / 5e-9) * 5e-9
        lines[name] = {"w": side, "l": side, "r": main["r"]}

    load = {"inverter_n": device(size * width_main, length), "inverter_p": device(size * gm["p"]["w"], length),
            **cross}
    area = ab["dummy_area"]
    dummy = {"on_n": device(area * gm["n"]["w"], length), "on_p": device(area * gm["p"]["w"], length),
             "on_cross_n": device(area * cross["cross_n"]["w"], length),
             "on_cross_p": device(area * cross["cross_p"]["w"], length)}
    sizes = {"gm": gm, "load": load, "dummy": dummy, "coupling": main, "switch": switch(ab), "cross_lines": lines,
             "cm_sense": sense}
    current = density["id"] * cross["cross_n"]["w"]
    bias = {"iref": density["id"] * gm["n"]["w"], "reference": gm["n"], "vbn": density["vgs_n"],
            "vbp": NOMINAL_VDD - density["vsg_p"], "g_target": g / k,
            "cross": {"iqn": current, "iqp": current, "reference_n": cross["cross_n"],
                      "reference_p": cross["cross_p"], "vqn": density["vgs_n"], "vqp": NOMINAL_VDD - density["vsg_p"],
                      "ratio_n": k, "ratio_p": k},
            "sense": {"size": size, "cross_share": cross_share, "sense_ratio": ratio_s, "sense_cap": sense_cap,
                      "time_constant": time_constant,
                      "cm_expected": cross_share + size * ratio_s / k}}
    return sizes, bias


def candidate(name, inputs=None, unit_cap=(0.0, 0.0), load_cm=None):
    """Kind, ratio, sizes, bias and tank of one candidate.

    unit_cap holds one unit's capacitance a side at A and at B, which the tank's capacitors leave room for.
    """
    inputs = inputs or read_inputs()
    if load_cm is not None:
        inputs = {**inputs, "class_ab": {**inputs["class_ab"], "load_cm": load_cm}}
    if name not in inputs["candidate"]:
        raise StudyError(f"unknown candidate {name!r}; design/study.toml has {', '.join(inputs['candidate'])}")
    entry = inputs["candidate"][name]
    shared = {key: value for key, value in entry.items() if key in inputs["class_ab"]}
    if shared:
        inputs = {**inputs, "class_ab": {**inputs["class_ab"], **shared}}
    tank = inputs["tank"]
    omega = 2 * math.pi * tank["f_bp1"]
    kind, ratio = entry["kind"], float(entry["ratio"])
    sizes, bias = size_ab(inputs, ratio, omega)
    c_a = tank["c_a"]
    c_a_external, c_b_external = c_a - 7 * unit_cap[0], c_a * ratio - 7 * unit_cap[1]
    if c_b_external < 0.1e-12:
        raise StudyError(f"candidate {name}: seven units bring {7 * unit_cap[1] * 1e12:.2f} pF to B, "
                         f"more than C_B = {c_a * ratio * 1e12:.2f} pF")
    tank_values = {"c_a": mim_side(c_a_external), "c_b": mim_side(c_b_external), "unit_cap": unit_cap, "r_load": rppd(2 * tank["r_load"], 4e-6),
                   "r_in": tank["r_in"], "v_node": tank["v_node"], "f_bp1": tank["f_bp1"]}
    return {"name": name, "kind": kind, "ratio": ratio, "sizes": sizes, "bias": bias, "tank": tank_values}


# netlists and decks

def unit_netlist(cand):
    return netlist.render("study/unit_ab.spice.j2", sizes=cand["sizes"])


def bench_deck(bench, cand, band=TRIM_BAND, detail=False, trim=True, amplitudes=TANK_AMPLITUDES, settle=None):
    """A study bench without models: signoff or the study adds them. settle replaces the tank's 30 ns."""
    values = dict(cand=cand, band=band, trim=trim, trim_band=TRIM_BAND, detail=detail, amplitudes=amplitudes,
                  stop_db=COMPRESSION_DB, linearity_amplitudes=LINEARITY_AMPLITUDES, units=unit_instances(cand))
    if settle is not None:
        values["settle"] = settle
    return netlist.render(f"study/{bench}.sp.j2", **values)


def unit_instances(cand):
    """Instance lines of the seven units, grouped as the cells of 1, 2 and 4."""
    lines = []
    cross = " vqn vqp" if "cross_lines" in cand["sizes"] else ""
    for number in range(1, 8):
        enable = "en1" if number == 1 else "en2" if number < 4 else "en4"
        lines.append(f"Xu{number} ap an bp bn vbn vbpa vbpb{cross} {enable} pd vdd vss unit_ab")
    return lines


def study_deck(bench, cand, corner, band=TRIM_BAND, seed=None, trim=True, amplitudes=TANK_AMPLITUDES, settle=None):
    """A runnable study deck: models of one corner, the unit and the bench."""
    header = kit.header(corner, seed=seed)
    if bench == "linearity":
        cells = transconductor_netlist(cand)
    elif bench == "capacitance":
        cells = unit_netlist(cand)
        title = f"unit of {cand['name']} at {corner.name}"
        return netlist.simulation_deck(title, corner, cells, bench_deck(bench, cand), header=header)
    else:
        cells = unit_netlist(cand)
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
    amplitudes, gains, _ = tank_steps(bench)
    point = compression_point(amplitudes, gains)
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
            "long_mv": compression_point(drives, long_gains),
            "settling": {"drive_mv": middle, "gain_db": longs[jobs[len(drives) // 2][0]]["gain_db_1"],
                         "shorter_gain_db": longs[jobs[-1][0]]["gain_db_1"]}}


def transconductor_netlist(cand):
    return netlist.render("study/cells.spice.j2", sizes=cand["sizes"])


def load_netlist(cand):
    return netlist.render("study/load_ab.spice.j2", sizes=cand["sizes"])


# measurement

def describing_gm(voltage, current, amplitudes, points=720):
    """Fundamental G_m of a quasi-static odd transfer i(v) for sine inputs of the given peaks."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 3:
        raise StudyError("the transfer needs matching voltage and current vectors of three points or more")
    if not np.all(np.isfinite(voltage)) or not np.all(np.isfinite(current)):
        raise StudyError("the transfer holds a value that is not a number")
    if np.any(np.diff(voltage) <= 0):
        raise StudyError("the transfer's voltages must rise")
    theta = (np.arange(points) + 0.5) * 2 * np.pi / points
    result = []
    for amplitude in amplitudes:
        if amplitude <= 0 or amplitude > max(-voltage[0], voltage[-1]) + 1e-12 or -amplitude < voltage[0] - 1e-12:
            raise StudyError(f"amplitude {amplitude} V lies outside the transfer")
        samples = np.interp(amplitude * np.sin(theta), voltage, current)
        result.append(2 * np.mean(samples * np.sin(theta)) / amplitude)
    return np.array(result)


def deviation_point(amplitudes, gm, limit=GM_LIMIT):
    """First amplitude at which G_m leaves its small-signal value by the limit, and the sense.

    G_m is taken as its first value; the crossing is interpolated linearly. None when the curve stays inside.
    """
    amplitudes, gm = _curve(amplitudes, gm, "G_m")
    change = gm / gm[0] - 1
    for index in range(1, len(change)):
        if abs(change[index]) >= limit:
            sense = "drop" if change[index] < 0 else "rise"
            previous = abs(change[index - 1])
            fraction = (limit - previous) / (abs(change[index]) - previous)
            return amplitudes[index - 1] + fraction * (amplitudes[index] - amplitudes[index - 1]), sense
    return None, None


def compression_point(amplitudes, gain_db, step=COMPRESSION_DB):
    """Input amplitude at which the gain has fallen by step dB from its value at the smallest amplitude.

    Interpolated linearly in the logarithm of the amplitude; None when the gain never falls that far.
    """
    amplitudes, gain_db = _curve(amplitudes, gain_db, "gain")
    drop = gain_db[0] - gain_db
    for index in range(1, len(drop)):
        if drop[index] >= step:
            low, high = math.log(amplitudes[index - 1]), math.log(amplitudes[index])
            fraction = (step - drop[index - 1]) / (drop[index] - drop[index - 1])
            return math.exp(low + fraction * (high - low))
    return None


def tank_steps(figures, amplitudes=TANK_AMPLITUDES, step=COMPRESSION_DB):
    """Amplitudes, gains and phases of a tank run, which stops after the first gain that is step dB down."""
    gains, phases = [], []
    for index in range(1, len(amplitudes) + 1):
        names = (f"gain_db_{index}", f"phase_deg_{index}")
        missing = [name for name in names if name not in figures]
        if missing:
            raise StudyError(f"the tank run has no {', '.join(missing)}")
        gains.append(figures[names[0]])
        phases.append(figures[names[1]])
        if index > 1 and gains[0] - gains[-1] >= step:
            break
    return list(amplitudes[:len(gains)]), gains, phases


def _curve(amplitudes, values, what):
    amplitudes, values = np.asarray(amplitudes, float), np.asarray(values, float)
    if amplitudes.ndim != 1 or amplitudes.shape != values.shape or amplitudes.size < 2:
        raise StudyError(f"the {what} curve needs matching vectors of two points or more")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(values))):
        raise StudyError(f"the {what} curve holds a value that is not a number")
    if amplitudes[0] <= 0 or np.any(np.diff(amplitudes) <= 0):
        raise StudyError(f"the {what} curve's amplitudes must be positive and rise")
    if what == "G_m" and values[0] <= 0:
        raise StudyError("the small-signal G_m must be positive")
    return amplitudes, values


def decay(time, value, start, kick=None, windows=4, decaying=0.5, growing=1.5):
    """Classify the response after a kick from the peak deviation of equal windows after start.

    The deviation is taken from the last value before the kick, which defaults to start. The ratio is the last
    window's peak over the first's: below decaying the response decays, above growing it grows, between it is
    sustained.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 8 * windows:
        raise StudyError("the kick response needs matching time and value vectors of enough points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise StudyError("the kick response holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise StudyError("the kick response's time must rise")
    before = time < (start if kick is None else kick)
    if not before.any() or start >= time[-1]:
        raise StudyError("the kick response must start before the kick and run past it")
    deviation = np.abs(value - value[before][-1])
    edges = np.linspace(start, time[-1], windows + 1)
    peaks = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (time >= low) & (time <= high)
        if not inside.any():
            raise StudyError("a window of the kick response holds no point")
        peaks.append(float(deviation[inside].max()))
    if peaks[0] <= 0:
        raise StudyError("the kick moved nothing")
    ratio = peaks[-1] / peaks[0]
    verdict = "decays" if ratio < decaying else "grows" if ratio > growing else "sustained"
    return {"ratio": ratio, "peaks": peaks, "verdict": verdict}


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
    jobs = [(key, study_deck("capacitance", candidate(name, inputs, load_cm=load), corner), FIGURES["capacitance"])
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
    inputs = read_inputs()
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
            cand = candidate(name, inputs, unit_cap=(figures["ca_on"] * 1e-15, figures["cb_on"] * 1e-15))
        except StudyError as error:
            results["candidates"][name] = {"infeasible": str(error)}
            report(f"{name}: {error}")
            continue
        results["candidates"][name] = {"tank": cand["tank"], "bias": _plain(cand["bias"]), "sizes": cand["sizes"]}
        for bench, key, deck, expected in jobs_for(cand, corners, samples):
            jobs.append((f"{bench}/{key}", deck, expected))
            owners[f"{bench}/{key}"] = (name, bench, key)
    for name, load in variants:
        key = f"{name}_load{load:g}"
        figures = caps[key]
        cand = candidate(name, inputs, unit_cap=(figures["ca_on"] * 1e-15, figures["cb_on"] * 1e-15), load_cm=load)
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
            except StudyError as error:
                result = {"error": str(error)}
        if "error" in result:
            report(f"{folder}: {result['error']}")
        entry = results["candidates"].setdefault(name, {})
        entry.setdefault(bench, {})[run_key] = result
    results["summary"] = summarize(results, corners)
    (work / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True, default=str) + "\n")
    return results


def _plain(values):
    return {key: value for key, value in values.items() if not isinstance(value, dict)}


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
                swing, sense = deviation_point(LINEARITY_AMPLITUDES, gm)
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
                    amplitudes, gains, phases = tank_steps(tank)
                    cell.update(p1db_mv=compression_point(amplitudes, gains), idd_ma=tank["idd_ma"],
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
SIGNOFF_BENCHES = {"study_linearity": ("linearity", TRIM_BAND), "study_tank_b1": ("tank", 1),
                   "study_tank_b7": ("tank", 7), "study_kick_b1": ("kick", 1), "study_kick_b7": ("kick", 7),
                   "study_offset_b1": ("offset_b", 1), "study_offset_b7": ("offset_b", 7),
                   "unit_capacitance": ("capacitance", TRIM_BAND)}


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
    return candidate(name, unit_cap=caps)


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
    views = [("unit_ab", unit_netlist(cand)), ("gm_ab", transconductor_netlist(cand)), ("load_ab", load_netlist(cand))]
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
        figures[f"{mode}_decay"] = decay(data[:, 0], data[:, 1], start=KICK_END, kick=KICK_START)["ratio"]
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
        amplitudes, gains, _ = tank_steps(figures)
    except StudyError as error:
        raise StudyError(f"{log}: {error}") from None
    point = compression_point(amplitudes, gains)
    if point is None:
        raise StudyError(f"the gain does not fall by 1 dB up to {TANK_AMPLITUDES[-1]} mV rms")
    return {"p1db_mv": point}
