# Jinja2 netlists of the cells and benches
from pathlib import Path

import jinja2

from . import kit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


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


def simulation_deck(title, corner, circuit, bench, header=None):
    """A runnable deck: models of one corner, the circuit under test and a bench without its title line."""
    return f"* {title}\n" + (header or kit.header(corner)) + circuit + bench.split("\n", 1)[1]

