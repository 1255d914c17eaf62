# Benches of the unit cells
from dataclasses import dataclass, field
from pathlib import Path

from . import gmid, netlist, unit_cell

HAND_PROCESS = "tt"
HAND_TEMP = 27.0
F_MEASURE = "1e6"


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    template: str
    cell: str
    figures: tuple
    values: dict = field(default_factory=dict)


BENCHES = {
    "gm_ab": Bench("unit/gm_ab.sp.j2", "gm_ab", ("gm_ms", "gm_err_pct", "idd_ma", "gout_ms", "a0")),
    "gm_ab_offset": Bench("unit/gm_ab_offset.sp.j2", "gm_ab", ("vos_mv", "ioff_ua", "gm_ms")),
    "unit_tank": Bench("unit/unit_tank.sp.j2", "unit_ab", ("f0_mhz", "rp_ohm", "k1", "k2"),
                       values={"f_low": "40e6", "f_high": "400e6", "f_coupling": "125e6"}),
}


def class_ab(cand):
    if cand.get("kind") != "ab":
        raise BenchError(f"the unit benches need a class-AB unit, and {cand.get('name')} is of kind "
                         f"{cand.get('kind')!r}")
    return cand


def hand_gm(cand, process=HAND_PROCESS, temp=HAND_TEMP):
    """gm_n + gm_p of the drawn gm_ab at its design bias, per-metre values of the gm/ID tables times the widths."""
    class_ab(cand)
    sizes, bias, v_node = cand["sizes"]["gm"], cand["bias"], cand["tank"]["v_node"]
    vsg_p, vsd_p = unit_cell.NOMINAL_VDD - bias["vbp"], unit_cell.NOMINAL_VDD - v_node
    nmos = gmid.density("sg13_lv_nmos", process, temp, sizes["n"]["l"], v_node, vgs=bias["vbn"])
    pmos = gmid.density("sg13_lv_pmos", process, temp, sizes["p"]["l"], vsd_p, vgs=vsg_p)
    gm_n, gm_p = nmos["gm"] * sizes["n"]["w"], pmos["gm"] * sizes["p"]["w"]
    return {"process": process, "temp": temp, "w_n": sizes["n"]["w"], "w_p": sizes["p"]["w"],
            "vgs_n": bias["vbn"], "vds_n": v_node, "vsg_p": vsg_p, "vsd_p": vsd_p,
            "gm_n_per_m": nmos["gm"], "gm_p_per_m": pmos["gm"], "gm_n": gm_n, "gm_p": gm_p, "gm": gm_n + gm_p}


def tank_values(cand, inputs=None):
    """Band-1 tank of one unit: C_A and C_B a side and the unit's own capacitance that the bench leaves room for."""
    class_ab(cand)
    c_a = cand.get("c_a") or (inputs or unit_cell.read_inputs())["tank"]["c_a"]
    c_b = c_a * cand["ratio"]
    unit_a, unit_b = cand["tank"]["unit_cap"]
    if unit_a >= c_a or unit_b >= c_b:
        raise BenchError(f"one unit brings {unit_a * 1e15:.1f} and {unit_b * 1e15:.1f} fF, "
                         f"no less than C_A = {c_a * 1e12:.2f} pF or C_B = {c_b * 1e12:.2f} pF")
    return {"c_a": c_a, "c_b": c_b, "unit_a": unit_a, "unit_b": unit_b}


def source():
    """The chosen unit that the benches are rendered from."""
    from . import core
    return class_ab(core.built_unit())


def deck(name, unit=None):
    """A bench without models or cells, as signoff runs it."""
    bench = BENCHES[name]
    unit = unit or source()
    return netlist.render(bench.template, cand=unit, hand=hand_gm(unit), tank=tank_values(unit), f_measure=F_MEASURE,
                          **bench.values)


def circuit(name, unit):
    """The schematic of a bench's cell with every subcircuit that it instantiates."""
    if BENCHES[name].cell == "gm_ab":
        return unit_cell.transconductor_netlist(unit)
    return unit_cell.unit_netlist(unit)


def simulations(name, corners, unit=None):
    """(corner, runnable deck, figures) of one bench on the schematic, a job per corner."""
    bench = BENCHES[name]
    unit = unit or source()
    cells, text = circuit(name, unit), deck(name, unit)
    return [(corner.name, netlist.simulation_deck(f"{name} at {corner.name}", corner, cells, text), bench.figures)
            for corner in corners]


def write(cand, folder=netlist.BUILD / "benches"):
    """The benches of the chosen unit, for signoff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in BENCHES:
        path = folder / f"{name}.sp"
        path.write_text(deck(name, cand))
        paths.append(path)
    return paths
