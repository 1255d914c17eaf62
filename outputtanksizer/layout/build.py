# GDS of every cell
from pathlib import Path

from .. import netlist
from . import cells, draw

GDS = netlist.BUILD / "gds"
GENERATORS = {"gm_unit": cells.gm_unit, "ai_unit": cells.ai_unit}


def write_all(design, folder=GDS):
    paths = []
    for name, generator in GENERATORS.items():
        layout = draw.new_layout()
        drawn = generator(layout, design["sizes"])
        paths.append(drawn.canvas.write(Path(folder) / f"{name}.gds"))
    return paths
