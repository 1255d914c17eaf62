# Transient step cost on the extracted unit active-inductor cell
import re
from pathlib import Path

from . import kit, netlist, spice

STATISTICS = {
    "seconds": re.compile(r"^Transient analysis time\s*=\s*(\S+)", re.M),
    "points": re.compile(r"^Transient timepoints\s*=\s*(\S+)", re.M),
    "iterations": re.compile(r"^Transient iterations\s*=\s*(\S+)", re.M),
}
FREQUENCY = 125e6
POINTS_PER_PERIOD = 40


def deck(extracted, design, cycles):
    period = 1 / FREQUENCY
    bench = netlist.render("steptime.sp.j2", sizes=design["sizes"], bias=design["bias"], c_node="5.4p",
                           loads={"a": 225, "b": "5k"}, i_drive="0.2m", frequency=f"{FREQUENCY:g}",
                           step=f"{period / POINTS_PER_PERIOD:.4g}", stop=f"{cycles * period:.4g}")
    text = Path(extracted).read_text()
    if ".subckt ai_unit" not in text.lower():
        raise spice.SimulationError(f"{extracted} holds no subcircuit ai_unit")
    return netlist.simulation_deck("ai_unit step cost", kit.corner("tt"), text, bench)


def statistics(log):
    found = {}
    for name, pattern in STATISTICS.items():
        match = pattern.search(log)
        if not match:
            raise spice.SimulationError(f"the log has no transient statistic '{name}'")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise spice.SimulationError(f"transient statistic '{name}' is not a number: {match.group(1)!r}") from None
    if found["points"] < 1 or found["seconds"] <= 0:
        raise spice.SimulationError(f"the transient run made {found['points']:g} points in {found['seconds']:g} s")
    return found


def measure(extracted, folder, cycles=20):
    extracted = Path(extracted)
    if not extracted.is_file():
        raise spice.SimulationError(f"no extracted netlist {extracted}; run 'signoff extract signoff/bpamp.toml ai_unit'")
    design = netlist.load_design()
    spice.run(deck(extracted, design, cycles), folder, (), "steptime")
    found = statistics((Path(folder) / "steptime.log").read_text())
    return {
        "netlist": str(extracted),
        "cycles": cycles,
        "points": int(found["points"]),
        "iterations": int(found["iterations"]),
        "seconds": found["seconds"],
        "ms_per_step": 1000 * found["seconds"] / found["points"],
        "points_per_period": found["points"] / cycles,
    }
