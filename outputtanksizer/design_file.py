# Design file: design/bpamp.json and the unit of a design
import json
from pathlib import Path

from . import netlist, unit_cell

DESIGN = netlist.ROOT / "design" / "bpamp.json"


class DesignError(Exception):
    pass


def design_unit(design, unit_cap=None):
    """The unit of a sized design, rebuilt from its candidate, C_A and ratio.

    A variant design carries its own study inputs under study_inputs, which replace design/study.toml.
    """
    unit = design["unit"]
    cap = unit_cap if unit_cap is not None else (0.0, 0.0)
    cand = unit_cell.unit_candidate(unit["candidate"], unit["ratio"], unit["c_a"], cap,
                                    inputs=design.get("study_inputs"))
    if json.loads(json.dumps(cand["sizes"])) != unit["sizes"]:
        raise DesignError("the unit sizes of the design differ from those its candidate gives; size again")
    return cand


def write(design, path=DESIGN):
    Path(path).write_text(json.dumps(design, indent=1, sort_keys=True) + "\n")
    return Path(path)


def load(path=DESIGN):
    try:
        design = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DesignError(f"no sized design at {path}; run 'outputtanksizer size' first") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"{path} is not valid JSON: {error}") from None
    for key in ("unit", "core", "bias", "prediction", "values"):
        if key not in design:
            raise DesignError(f"{path} has no '{key}' section")
    return design
