# IHP SG13G2 kit facts
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "bpamp.limits.toml"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root, KIT)
    if not kit.is_dir():
        raise KitError(f"{KIT} is not installed under PDK_ROOT ({root})")
    return kit


def spiceinit_text():
    path = pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"the kit has no ngspice start-up file at {path}")
    return path.read_text() + "\n* one thread a run\nset num_threads=1\n"


def spec_corners(limits=LIMITS):
    """The corners of the specification, in its order."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"cannot read the corners of {limits}: {error}") from None
    corners = {}
    for entry in table.get("corner", []):
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        entry.get("res", "typ"), entry.get("cap", "typ"))
        check(corner)
        corners[corner.name] = corner
    if not corners:
        raise KitError(f"{limits} names no corner")
    return corners


def corner(name, limits=LIMITS):
    corners = spec_corners(limits)
    if name not in corners:
        raise KitError(f"unknown corner {name!r}; the specification has {', '.join(corners)}")
    return corners[name]


def check(corner):
    if corner.process not in PROCESSES:
        raise KitError(f"corner {corner.name}: no section mos_{corner.process} in cornerMOSlv.lib")
    for kind, value in (("res", corner.res), ("cap", corner.cap)):
        if value not in PASSIVE_CORNERS:
            raise KitError(f"corner {corner.name}: no section {kind}_{value} in corner{kind.upper()}.lib")
    if not 0.5 <= corner.vdd <= 1.5:
        raise KitError(f"corner {corner.name}: vdd {corner.vdd} V is outside the low-voltage devices' range")


def model_lines(corner, mismatch=False):
    """The .lib cards that load the transistors, resistors and capacitors of one corner."""
    check(corner)
    suffix = "_mismatch" if mismatch else ""
    folder = pdk_root() / "libs.tech" / "ngspice" / "models"
    sections = {"MOSlv": f"mos_{corner.process}", "RES": f"res_{corner.res}", "CAP": f"cap_{corner.cap}"}
    lines = []
    for name, section in sections.items():
        path = folder / f"corner{name}.lib"
        if not path.is_file():
            raise KitError(f"the kit has no {path.name}")
        lines.append(f".lib {path} {section}{suffix}")
    return lines


def header(corner, seed=None):
    """Models, temperature and supply of one corner, as the first cards of a deck; a seed adds mismatch."""
    lines = model_lines(corner, mismatch=seed is not None)
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]) + "\n"
