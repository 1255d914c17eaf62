# Jinja2 netlists of the cells and benches
import json
from pathlib import Path

import jinja2

from . import kit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
DESIGN = ROOT / "design" / "units.json"
# class-A cells of design/units.json, which the build no longer writes
CELLS = ("gm_unit", "ai_unit")


class DesignError(Exception):
    pass


def um(value):
    """A length in metres as ngspice microns, on the 5 nm grid."""
    return f"{round(float(value) * 1e6 / 0.005) * 0.005:.3f}".rstrip("0").rstrip(".") + "u"


def environment():
    env = jinja2.Environment(loader=jinja2.PackageLoader("outputtanksizer", "templates"),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             trim_blocks=True, lstrip_blocks=True)
    env.filters["um"] = um
    return env


def render(template, **values):
    return environment().get_template(template).render(**values)


def load_design(path=DESIGN):
    try:
        design = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DesignError(f"no design at {path}; run 'outputtanksizer handcalc' first") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"{path} is not valid JSON: {error}") from None
    for key in ("sizes", "bias", "prediction"):
        if key not in design:
            raise DesignError(f"{path} has no '{key}' section")
    return design


def cell_netlist(cell, design):
    if cell not in CELLS:
        raise DesignError(f"unknown cell {cell!r}")
    text = render(f"{cell}.spice.j2", sizes=design["sizes"])
    if cell == "ai_unit":
        text = render("gm_unit.spice.j2", sizes=design["sizes"]) + "\n" + text
    return text


def write_cells(design, folder=BUILD / "netlist"):
    return _write(folder, {f"{cell}.spice": cell_netlist(cell, design) for cell in CELLS})


def simulation_deck(title, corner, circuit, bench, header=None):
    """A runnable deck: models of one corner, the circuit under test and a bench without its title line."""
    return f"* {title}\n" + (header or kit.header(corner)) + circuit + bench.split("\n", 1)[1]


def _write(folder, texts):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = folder / name
        path.write_text(text)
        paths.append(path)
    return paths
