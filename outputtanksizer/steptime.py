# Transient step cost on the extracted unit
import re
from pathlib import Path

from . import benches, core, kit, netlist, spice

STATISTICS = {
    "seconds": re.compile(r"^Transient analysis time\s*=\s*(\S+)", re.M),
    "points": re.compile(r"^Transient timepoints\s*=\s*(\S+)", re.M),
    "iterations": re.compile(r"^Transient iterations\s*=\s*(\S+)", re.M),
}
FREQUENCY = 125e6
POINTS_PER_PERIOD = 40
DRIVE = "20u"          # A peak, about 100 mV across A at the tank's peak impedance


def deck(extracted, cand, cycles):
    period = 1 / FREQUENCY
    bench = netlist.render("unit/steptime.sp.j2", cand=cand, tank=benches.tank_values(cand), i_drive=DRIVE,
                           frequency=f"{FREQUENCY:g}", step=f"{period / POINTS_PER_PERIOD:.4g}",
                           stop=f"{cycles * period:.4g}")
    text = Path(extracted).read_text()
    if ".subckt unit_ab" not in text.lower():
        raise spice.SimulationError(f"{extracted} holds no subcircuit unit_ab")
    return netlist.simulation_deck("unit_ab step cost", kit.corner("tt"), text, bench)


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
        raise spice.SimulationError(f"no extracted netlist {extracted}; run 'signoff extract signoff/bpamp.toml unit_ab'")
    spice.run(deck(extracted, benches.class_ab(core.built_unit()), cycles), folder, (), "steptime")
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
