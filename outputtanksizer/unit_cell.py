# Unit cell: sizing rules, netlists and admittances
import copy
import math
import tomllib
from pathlib import Path

import numpy as np

from . import gmid, kit, model, netlist, passives, spice

ROOT = netlist.ROOT
CORNERS = ("tt", "ss_hot", "ff_cold")
VIEWS = ("schematic", "extracted")


class UnitError(Exception):
    pass


INPUTS = ROOT / "design" / "study.toml"
RETIRED_KINDS = {"a": "class-A", "mixed": "mixed"}
FINGER = 5e-6
NOMINAL_VDD = 1.2


def read_inputs(path=INPUTS):
    try:
        inputs = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise UnitError(f"cannot read {path}: {error}") from None
    for section in ("tank", "coupling", "class_ab", "candidate"):
        if section not in inputs:
            raise UnitError(f"{path} has no [{section}] section")
    for name, candidate in inputs["candidate"].items():
        kind = candidate.get("kind")
        if kind in RETIRED_KINDS:
            raise UnitError(f"candidate {name}: the {RETIRED_KINDS[kind]} unit (kind {kind!r}) is retired, "
                            f"kind must be 'ab'")
        if kind != "ab":
            raise UnitError(f"candidate {name}: kind must be 'ab', not {kind!r}")
        ratio = candidate.get("ratio")
        if not isinstance(ratio, (int, float)) or not 0 < ratio <= 1:
            raise UnitError(f"candidate {name}: ratio C_B/C_A must lie in (0, 1]")
    return inputs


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
            "r": {"w": c["r_width"], "l": passives.rppd_length(c["r_bias"], c["r_width"], c["r_bends"]),
                  "b": c["r_bends"]}}


def switch(ab):
    return {"n": device(ab["switch_w"], ab["switch_l"]), "p": device(2 * ab["switch_w"], ab["switch_l"])}


def mim_side(capacitance):
    """Side of a square cap_cmim, the inverse of passives.mim_capacitance."""
    a, b = passives.MIM_AREA, 4 * passives.MIM_EDGE
    return (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a) * 1e-6


def rppd(resistance, width, bends=0):
    return {"w": width, "l": passives.rppd_length(resistance, width, bends), "b": bends}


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
        raise UnitError(f"class_ab.{unknown[0]} applies only with cross_lines = true")
    unknown = sorted(set(ab) & set(CM_SENSE_KEYS) - {"cm_sense"}) if not ab.get("cm_sense") else []
    if unknown:
        raise UnitError(f"class_ab.{unknown[0]} applies only with cm_sense = true")
    if ab.get("cm_sense"):
        mixed = [key for key in ("split", "cross_lines", "cross_p_ratio") if ab.get(key)]
        if mixed:
            raise UnitError(f"class_ab.cm_sense and {mixed[0]} cannot be combined")
        return cm_sense_sizes(inputs, ratio, omega, density, gm)
    if ab.get("cross_lines"):
        if "split" in ab:
            raise UnitError("class_ab.split and cross_lines cannot be combined")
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
        raise UnitError(f"class_ab.split must lie in (0, 1], not {split!r}")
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
    weff = width + passives.RPPD_DELTA_W
    length = (bends + 1) * resistor["l"] + (2 / passives.RPPD_KAPPA * weff + passives.RPPD_POLY_SPACE) * bends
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
    c_main = passives.mim_capacitance(main["w"])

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
        raise UnitError(f"the load inverters must add a positive common-mode conductance, not {need!r}")
    values = [sense_cap] + [gate.get(key) for key in ("cgg", "cgd", "fixed")]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < math.inf
           for value in values) or not sense_cap > 0:
        raise UnitError(f"the sense needs a positive capacitor and the gate's cgg, cgd and fixed load, not {values}")
    if limit * sense_ratio(sense_cap, limit, gate) < need:
        raise UnitError(f"a sense of {sense_cap * 1e15:.0f} fF a node cannot reach {need:.2f} of the unit's "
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
        raise UnitError(f"class_ab.cm_sense_cap must lie between 0 and 2 pF a node, not {sense_cap!r}")

    # the sense's corner must not lie above the main coupled gates', so its rppd grows as its node shrinks
    width_main = gm["n"]["w"]
    widest = max(density["cgg_n"] * width_main, density["cgg_p"] * gm["p"]["w"])
    time_constant = ab.get("cm_sense_tau", 1.0) * main_resistance(inputs) * (
        passives.mim_capacitance(main["w"]) + widest + resistor)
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
                raise UnitError(f"class_ab.{key} must come out positive, not {value!r}")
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
        raise UnitError(f"unknown candidate {name!r}; design/study.toml has {', '.join(inputs['candidate'])}")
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
        raise UnitError(f"candidate {name}: seven units bring {7 * unit_cap[1] * 1e12:.2f} pF to B, "
                        f"more than C_B = {c_a * ratio * 1e12:.2f} pF")
    tank_values = {"c_a": mim_side(c_a_external), "c_b": mim_side(c_b_external), "unit_cap": unit_cap,
                   "r_load": rppd(2 * tank["r_load"], 4e-6),
                   "r_in": tank["r_in"], "v_node": tank["v_node"], "f_bp1": tank["f_bp1"]}
    return {"name": name, "kind": kind, "ratio": ratio, "sizes": sizes, "bias": bias, "tank": tank_values}


def unit_netlist(cand):
    return netlist.render("study/unit_ab.spice.j2", sizes=cand["sizes"])


def unit_instances(cand):
    """Instance lines of the seven units, grouped as the cells of 1, 2 and 4."""
    lines = []
    cross = " vqn vqp" if "cross_lines" in cand["sizes"] else ""
    for number in range(1, 8):
        enable = "en1" if number == 1 else "en2" if number < 4 else "en4"
        lines.append(f"Xu{number} ap an bp bn vbn vbpa vbpb{cross} {enable} pd vdd vss unit_ab")
    return lines


def transconductor_netlist(cand):
    return netlist.render("study/cells.spice.j2", sizes=cand["sizes"])


def load_netlist(cand):
    return netlist.render("study/load_ab.spice.j2", sizes=cand["sizes"])


CHOICES = ROOT / "design" / "sizing.toml"
# unit admittances from 25 MHz to 4 GHz, which covers 0.25 x band 1 to 4 x band 7
F_LOW, F_HIGH, POINTS = 25e6, 4e9, 40
PROBE_MIM = 40e-6
PROBE_LOAD = 500.0
GATE_RESISTOR = (0.5e-6, 7)
SECTIONS = {
    "unit": ("candidate", "ratio", "margin_b", "v_node"),
    "input": ("gm_id", "l", "v_source", "coupling_over_gate", "r_gate", "mirror", "sink_gm_id", "sink_l",
              "source_gm_id", "source_l"),
    "passives": ("r_load_width", "r_sense", "r_sense_width", "r_sense_bends"),
    "cmfb": ("pair_w", "pair_l", "load_w", "load_l", "tail_current", "compensation"),
    "solve": ("band", "corner", "view"),
}
WORDS = {("unit", "candidate"), ("solve", "corner"), ("solve", "view")}
COUNTS = {("passives", "r_sense_bends"), ("solve", "band"), ("input", "mirror")}


def read_choices(path=CHOICES):
    path = Path(path)
    try:
        choices = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise UnitError(f"cannot read {path}: {error}") from None
    unknown = sorted(set(choices) - set(SECTIONS))
    if unknown:
        raise UnitError(f"{path}: unknown section [{unknown[0]}]")
    for section, keys in SECTIONS.items():
        entries = choices.get(section)
        if not isinstance(entries, dict):
            raise UnitError(f"{path}: no [{section}] section")
        extra = sorted(set(entries) - set(keys))
        if extra:
            raise UnitError(f"{path}: unknown entry {section}.{extra[0]}")
        for key in keys:
            if key not in entries:
                raise UnitError(f"{path}: no entry {section}.{key}")
            value = entries[key]
            if (section, key) in WORDS:
                if not isinstance(value, str) or not value:
                    raise UnitError(f"{path}: {section}.{key} must be a name")
            elif (section, key) in COUNTS:
                if isinstance(value, bool) or not isinstance(value, int) or value < (0 if key == "r_sense_bends" else 1):
                    raise UnitError(f"{path}: {section}.{key} must be a whole number, not {value!r}")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise UnitError(f"{path}: {section}.{key} must be a positive number, not {value!r}")
    if not 0 < choices["unit"]["ratio"] <= 1:
        raise UnitError(f"{path}: unit.ratio C_B/C_A must lie in (0, 1]")
    if choices["solve"]["view"] not in VIEWS:
        raise UnitError(f"{path}: solve.view must be one of {', '.join(VIEWS)}")
    if choices["solve"]["corner"] not in CORNERS:
        raise UnitError(f"{path}: solve.corner must be one of {', '.join(CORNERS)}")
    model.units_on(choices["solve"]["band"])
    return choices


def unit_candidate(name, ratio, c_a, unit_cap=(0.0, 0.0), inputs=None):
    """The study's candidate with its C_A and C_B/C_A set by the sizing."""
    inputs = copy.deepcopy(inputs or read_inputs())
    if name not in inputs["candidate"]:
        raise UnitError(f"design/study.toml has no candidate {name!r}")
    inputs["tank"]["c_a"] = c_a
    inputs["candidate"][name]["ratio"] = ratio
    return candidate(name, inputs, unit_cap=unit_cap)


def probe(choices):
    drawn, inputs = choices["passives"], choices["input"]
    return {"mim": PROBE_MIM,
            "rppd": {"load": rppd(PROBE_LOAD, drawn["r_load_width"]),
                     "sense": rppd(drawn["r_sense"], drawn["r_sense_width"], drawn["r_sense_bends"]),
                     "gate": rppd(inputs["r_gate"], *GATE_RESISTOR)}}


def unit_deck(cand, corner, choices, cells, gates=()):
    text = netlist.render("core/unit_y.sp.j2", cand=cand, v_node=choices["unit"]["v_node"], probe=probe(choices),
                          vdd_max=corner.vdd, points=POINTS, f_low=F_LOW, f_high=F_HIGH, gates=list(gates))
    return netlist.simulation_deck(f"unit admittances at {corner.name}", corner, cells, text)


UNIT_FIGURES = ("vbpa", "vbpb", "mim_f", "r_load", "r_sense", "r_gate", "idd_on", "idd_off")


def read_admittances(folder, figures):
    folder = Path(folder)
    states = {}
    freq = None
    for state in ("on", "off"):
        values = {}
        for drive, other in (("a", "b"), ("b", "a")):
            path = folder / f"y_{state}_{drive}.txt"
            try:
                data = np.loadtxt(path, skiprows=1, ndmin=2)
            except (OSError, ValueError) as error:
                raise UnitError(f"cannot read the unit admittances {path}: {error}") from None
            if data.shape[1] != 5 or data.shape[0] < 2:
                raise UnitError(f"{path} holds {data.shape[1]} columns, not frequency and two complex values")
            if freq is None:
                freq = data[:, 0]
            elif data.shape[0] != freq.size or not np.allclose(data[:, 0], freq):
                raise UnitError(f"{path} is not on the frequencies of the other sweeps")
            values[drive + drive] = data[:, 1] + 1j * data[:, 2]
            values[other + drive] = data[:, 3] + 1j * data[:, 4]
        states[state] = values
    return model.UnitAdmittance(freq, states["on"], states["off"], figures["idd_on"], figures["idd_off"])


def measure_units(cand, choices, work, corners=CORNERS, cells=None, tag="schematic"):
    """Admittances of one unit at each corner, and the kit's passives there."""
    cells = cells if cells is not None else unit_netlist(cand)
    jobs = [(f"{tag}_{name}", unit_deck(cand, kit.corner(name), choices, cells), UNIT_FIGURES) for name in corners]
    results = spice.run_many(jobs, Path(work), min(len(jobs), spice.cores()))
    measured = {}
    for name in corners:
        figures = results[f"{tag}_{name}"]
        measured[name] = {"unit": read_admittances(Path(work) / f"{tag}_{name}", figures), "figures": figures}
    return measured


def plain_bias(values):
    """The bias of a candidate without its nested tables, as the design records it."""
    return {key: value for key, value in values.items() if not isinstance(value, dict)}
