# GDS of every cell
from pathlib import Path

from .. import netlist
from . import cells, draw

GDS = netlist.BUILD / "gds"
GENERATORS = {"gm_ab": cells.gm_ab, "load_ab": cells.load_ab, "unit_ab": cells.unit_ab}


def write_all(sizes, folder=GDS):
    paths = []
    for name, generator in GENERATORS.items():
        layout = draw.new_layout()
        drawn = generator(layout, sizes)
        paths.append(drawn.canvas.write(Path(folder) / f"{name}.gds"))
    return paths
