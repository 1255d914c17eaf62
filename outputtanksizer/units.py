# Hand calculation of the unit transconductor and active-inductor cell
import json
import math
import tomllib
from pathlib import Path

from . import kit, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ROOT / "design" / "units.toml"
FIGURES = ("ids", "gm", "gmb", "gds", "vth", "vdss", "cgg", "vgate")
RPPD_KAPPA = 1.85          # bend factor of the kit's rppd model
RPPD_POLY_SPACE = 0.18e-6  # ps of the rppd PCell
RPPD_HEAD = 35e-6          # ohm m, contact resistance rzspec of rppd
RPPD_SHEET = 260.0         # ohm/sq, rsh_rppd at res_typ
RPPD_DELTA_W = 0.006e-6
MIM_AREA = 1.5e-15         # F/um2 of cap_cmim
MIM_EDGE = 40e-18          # F/um of its perimeter


class HandCalcError(Exception):
    pass


def read_inputs(path=INPUTS):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HandCalcError(f"cannot read {path}: {error}") from None


def reference_width(geometry):
    return 2 * geometry["finger"]


def characterize_deck(title, corner, geometry, vd, vs, vg=None, gm_id=None):
    return netlist.render("characterize.sp.j2", title=title, header=kit.header(corner), w=reference_width(geometry),
                          l=geometry["l"], vd=vd, vs=vs, vg=vg if vg is not None else vs + 0.5,
                          gm_id=gm_id, vdd=corner.vdd)


def characterize(inputs, folder, corner_name="tt"):
    """Operating points of one reference unit of each device, at the cell's own voltages."""
    corner = kit.corner(corner_name)
    bias = inputs["bias"]
    jobs = [
        ("pair", characterize_deck("pair reference unit", corner, inputs["pair"], bias["v_node"], bias["v_source"],
                                   gm_id=bias["gm_id_pair"]), FIGURES),
        ("tail", characterize_deck("tail reference unit", corner, inputs["tail"], bias["v_source"], 0.0,
                                   gm_id=bias["gm_id_tail"]), FIGURES),
    ]
    points = spice.run_many(jobs, folder)
    gate = points["pair"]["vgate"]
    triode = characterize_deck("triode reference unit", corner, inputs["degeneration_device"],
                               bias["v_source"] + bias["v_triode"], bias["v_source"], vg=gate)
    points["triode"] = spice.run(triode, Path(folder) / "triode", FIGURES, "triode")
    return points


def even_units(width, unit_width):
    """Two-finger units, an even number for the common-centroid row."""
    return max(2, 2 * round(width / unit_width / 2))


def rppd_length(resistance, width, bends):
    """Segment length of a bent rppd, from the kit model's effective length."""
    weff = width + RPPD_DELTA_W
    ends = 2 * RPPD_HEAD / width
    leff = (resistance - ends) * weff / RPPD_SHEET
    length = (leff - (2 / RPPD_KAPPA * weff + RPPD_POLY_SPACE) * bends) / (bends + 1)
    return round(length / 0.01e-6) * 0.01e-6


def rppd_resistance(resistor):
    """Resistance of a drawn rppd by the same model that rppd_length inverts."""
    width, bends = resistor["w"], resistor["b"]
    weff = width + RPPD_DELTA_W
    leff = resistor["l"] * (bends + 1) + (2 / RPPD_KAPPA * weff + RPPD_POLY_SPACE) * bends
    return 2 * RPPD_HEAD / width + leff * RPPD_SHEET / weff


def mim_capacitance(side):
    """Capacitance of a square cap_cmim of the given side in metres."""
    return MIM_AREA * (side * 1e6) ** 2 + MIM_EDGE * 4 * side * 1e6


def size(inputs, points):
    """Sizes and predicted small-signal figures from the reference operating points."""
    target, bias = inputs["target"], inputs["bias"]
    pair, tail, triode = points["pair"], points["tail"], points["triode"]
    degeneration = target["degeneration"]
    if degeneration <= 1:
        raise HandCalcError("the degeneration N must be above 1")

    # transconductance of the band-1 unit
    gm_target = 2 * math.pi * target["f_bp1"] * target["c_node"]
    gm1_needed = degeneration * gm_target

    # input pair at the gm/ID point
    pair_ref = reference_width(inputs["pair"])
    pair_units = even_units(gm1_needed / (pair["gm"] / pair_ref), pair_ref)
    pair_w = pair_units * pair_ref
    scale = pair_w / pair_ref
    gm1, gmb1, gds1, drain_current = (pair[name] * scale for name in ("gm", "gmb", "gds", "ids"))
    loss = (gmb1 + gds1) / gm1

    # tail sink at its gm/ID point, for the same current
    tail_ref = reference_width(inputs["tail"])
    tail_units = even_units(drain_current / (tail["ids"] / tail_ref), tail_ref)
    tail_w = tail_units * tail_ref
    gds5 = tail["gds"] / tail["ids"] * drain_current

    # triode degeneration makes up the rest of N
    g_degeneration = gm1 * (1 + loss) / (degeneration - 1)
    deg_ref = reference_width(inputs["degeneration_device"])
    g3_needed = g_degeneration - gds5
    if g3_needed <= 0:
        raise HandCalcError("the tail alone degenerates the pair more than N asks")
    deg_units = even_units(g3_needed / (triode["gds"] / deg_ref), deg_ref)
    deg_w = deg_units * deg_ref
    g3 = triode["gds"] * deg_w / deg_ref

    # predicted G_m of the drawn sizes
    g_source = g3 + gds5
    gm_predicted = gm1 * g_source / (gm1 * (1 + loss) + g_source)

    coupling = inputs["coupling"]
    r_length = rppd_length(coupling["r_bias"], coupling["r_width"], coupling["r_bends"])
    gate_cap = pair["cgg"] * scale + triode["cgg"] * deg_w / deg_ref
    c_coupling = mim_capacitance(coupling["side"])

    sizes = {
        "gm_unit": {
            "pair": {"w": pair_w, "l": inputs["pair"]["l"], "ng": 2 * pair_units, "units": pair_units},
            "degeneration": {"w": deg_w, "l": inputs["degeneration_device"]["l"], "ng": 2 * deg_units,
                             "units": deg_units},
            "tail": {"w": tail_w, "l": inputs["tail"]["l"], "ng": 2 * tail_units, "units": tail_units},
            "reference": {"w": tail_ref, "l": inputs["tail"]["l"], "ng": 2},
            "switch": dict(inputs["switch"]),
            "inverter": dict(inputs["inverter"]),
        },
        "ai_unit": {
            "coupling": {"w": coupling["side"], "l": coupling["side"]},
            "bias_resistor": {"w": coupling["r_width"], "l": r_length, "b": coupling["r_bends"]},
        },
    }
    prediction = {
        "gm_target_s": gm_target,
        "gm1_needed_s": gm1_needed,
        "gm_s": gm_predicted,
        "gm1_s": gm1,
        "gmb1_s": gmb1,
        "gds1_s": gds1,
        "g3_s": g3,
        "gds5_s": gds5,
        "degeneration": 1 + gm1 * (1 + loss) / g_source,
        "drain_current_a": drain_current,
        "gm_id_pair": gm1 / drain_current,
        "gate_cap_f": gate_cap,
        "coupling_cap_f": c_coupling,
        "coupling_gain": c_coupling / (c_coupling + gate_cap),
        "coupling_corner_hz": 1 / (2 * math.pi * coupling["r_bias"] * (c_coupling + gate_cap)),
    }
    bias_out = {
        "v_node": bias["v_node"],
        "v_gate": pair["vgate"],
        "i_reference": drain_current / tail_units,
        "v_tail_gate": tail["vgate"],
    }
    return {"sizes": sizes, "prediction": prediction, "bias": bias_out}


def handcalc(folder, inputs_path=INPUTS, output=netlist.DESIGN):
    inputs = read_inputs(inputs_path)
    points = characterize(inputs, folder)
    design = size(inputs, points)
    design = {"generator": "outputtanksizer handcalc (design/units.toml, ngspice operating points at tt)",
              "characterization": points, **design}
    Path(output).write_text(json.dumps(design, indent=2, sort_keys=True) + "\n")
    return design
