# Parasitic model of the drawn unit
import copy
import json
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, netlist, spice, targets, unit_cell

ROOT = netlist.ROOT
SIZES = ROOT / "design" / "unit_fit.toml"
FIT = ROOT / "design" / "unit_parasitics.json"
CONFIG = "signoff/bpamp.toml"
EXTRACTED = netlist.BUILD / "extracted"
WORK = netlist.BUILD / "parasitics"
ROLES = ("fit", "held_out")
KEYS = {"l": ("class_ab", "l"), "v_gate_n": ("class_ab", "v_gate_n"), "c_a": ("tank", "c_a"),
        "side": ("coupling", "side")}
# channel lengths that the sizing may give the unit's devices
LENGTH_RANGE = (0.13e-6, 0.5e-6)
# features of a size, from its drawn unit
FEATURES = ("width_um", "height_um", "plate_um2", "fingers")
# nets that stand for AC ground in every bench of the unit
GROUND = "gnd"
RAILS = {"vdd", "vss"}
# a capacitor line of the extraction: name, two nets and a value in farads
CAP_LINE = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")
FLOATING_LINE = re.compile(r"^Rfloat\S*\s+(\S+)\s+0\s+\S+\s*$")
# figures of a drawn unit that its layout on disk must repeat
DRAWN = {"width_um": "width (um)", "height_um": "height (um)", "gates": "gate finger count",
         "mim_um2": "MIM area (um2)"}
MIM = (36, 0)          # layer, datatype


class ParasiticError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    name: str
    role: str
    values: dict


# drawn sizes

def read_sizes(path=SIZES):
    """The sizes that the fit draws, with their base candidate."""
    path = Path(path)
    try:
        record = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParasiticError(f"cannot read {path}: {error}") from None
    base = record.get("base")
    if not isinstance(base, dict) or not isinstance(base.get("candidate"), str) \
            or not isinstance(base.get("ratio"), (int, float)):
        raise ParasiticError(f"{path}: [base] must give a candidate and a ratio")
    entries = record.get("size")
    if not isinstance(entries, dict) or not entries:
        raise ParasiticError(f"{path}: no [size.NAME] entries")
    sizes = []
    for name, entry in entries.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise ParasiticError(f"{path}: {name!r} is no cell name")
        if not isinstance(entry, dict):
            raise ParasiticError(f"{path}: size {name} is no table")
        if entry.get("role") not in ROLES:
            raise ParasiticError(f"{path}: size {name} needs a role of {' or '.join(ROLES)}")
        values = {key: value for key, value in entry.items() if key != "role"}
        unknown = sorted(set(values) - set(KEYS))
        if unknown or set(values) != set(KEYS):
            missing = sorted(set(KEYS) - set(values))
            raise ParasiticError(f"{path}: size {name} " + (f"has an unknown key {unknown[0]}" if unknown
                                                              else f"has no {missing[0]}"))
        for key, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise ParasiticError(f"{path}: size {name}: {key} must be a positive number")
        if not LENGTH_RANGE[0] - 1e-12 <= values["l"] <= LENGTH_RANGE[1] + 1e-12:
            raise ParasiticError(f"{path}: size {name}: l = {values['l']:g} lies outside the sizing's 0.13 to 0.5 um")
        sizes.append(Size(name, entry["role"], values))
    fits = [size for size in sizes if size.role == "fit"]
    if len(fits) < len(FEATURES) + 1:
        raise ParasiticError(f"{path}: {len(fits)} sizes to fit, at least {len(FEATURES) + 1} needed")
    if not any(size.role == "held_out" for size in sizes):
        raise ParasiticError(f"{path}: no size is held out of the fit")
    return {"base": base, "sizes": sizes}


def candidate(size, base, inputs=None):
    """The unit of one drawn size: the base candidate with the size's keys of design/study.toml."""
    inputs = copy.deepcopy(inputs or unit_cell.read_inputs())
    for key, (section, entry) in KEYS.items():
        inputs[section][entry] = size.values[key]
    if base["candidate"] not in inputs["candidate"]:
        raise ParasiticError(f"design/study.toml has no candidate {base['candidate']!r}")
    inputs["candidate"][base["candidate"]]["ratio"] = base["ratio"]
    return unit_cell.candidate(base["candidate"], inputs)


def cell_netlist(name, sizes):
    return netlist.render("fit/unit_fit.spice.j2", name=name, sizes=sizes)


def draw_unit(sizes, name="unit_ab"):
    from .layout import cells, draw
    layout = draw.new_layout()
    return layout, cells.unit_ab(layout, sizes, name=name)


def features(sizes):
    """Width and height of the drawn unit, the plate area of one coupling capacitor and the count of fingers."""
    from .layout.draw import LayoutError
    try:
        layout, drawn = draw_unit(sizes)
        box = drawn.canvas.cell.bbox()
    except LayoutError as error:
        raise ParasiticError(f"the unit of these sizes cannot be drawn: {error}") from None
    side = sizes["coupling"]["w"] * 1e6
    count = len(fingers_of(flatten(unit_cell.unit_netlist({"sizes": sizes}))[1]))
    return {"width_um": box.width() / 1e3, "height_um": box.height() / 1e3, "plate_um2": side * side,
            "fingers": float(count)}


def write_cells(folder_netlist=netlist.BUILD / "netlist", folder_gds=netlist.BUILD / "gds", path=SIZES):
    """Netlists and layouts of every drawn size, for signoff's DRC, LVS and extraction."""
    record = read_sizes(path)
    paths = []
    for size in record["sizes"]:
        sizes = candidate(size, record["base"])["sizes"]
        target = Path(folder_netlist) / f"{size.name}.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(cell_netlist(size.name, sizes))
        paths.append(target)
        layout, drawn = draw_unit(sizes, size.name)
        paths.append(drawn.canvas.write(Path(folder_gds) / f"{size.name}.gds"))
    return paths


# extracted wiring

def read_wiring(path, cell):
    """Wiring capacitance between the nets of one extracted unit, in F.

    The rails are one AC ground, and a floating net's capacitors are taken to ground, because each is held there by
    its own capacitance to the substrate.
    """
    path = Path(path)
    lines = extraction_lines(path, cell)
    floating, caps = set(), []
    for number, line in enumerate(lines, 1):
        if line[:1] in ("C", "c"):
            match = CAP_LINE.match(line)
            if not match:
                raise ParasiticError(f"{path}:{number}: cannot read the capacitor line {line!r}")
            try:
                value = float(match.group(3))
            except ValueError:
                raise ParasiticError(f"{path}:{number}: {match.group(3)!r} is no capacitance") from None
            if not math.isfinite(value) or value < 0:
                raise ParasiticError(f"{path}:{number}: {match.group(3)!r} is no capacitance")
            caps.append((match.group(1), match.group(2), value))
        elif line.startswith("Rfloat"):
            match = FLOATING_LINE.match(line)
            if not match:
                raise ParasiticError(f"{path}:{number}: cannot read the floating-net line {line!r}")
            floating.add(match.group(1))
    if not caps:
        raise ParasiticError(f"{path} holds no wiring capacitance")
    wiring = {}
    for first, second, value in caps:
        first, second = (GROUND if net in RAILS or net in floating else net for net in (first, second))
        if first == second:
            continue
        key = pair(first, second)
        wiring[key] = wiring.get(key, 0.0) + value
    return wiring


def pair(first, second):
    return "|".join(sorted((first, second)))


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path


# signoff's cells

def config_parts(config, depth=0):
    """A signoff configuration and every file that it includes, in order."""
    path = ROOT / config
    try:
        record = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParasiticError(f"cannot read the signoff configuration {shown(path)}: {error}") from None
    includes = record.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    # stop at a depth of 8, which only an include loop reaches
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes) or depth > 8:
        raise ParasiticError(f"{shown(path)}: cannot follow its include")
    parts = [(path, record)]
    for name in includes:
        parts += config_parts(name, depth + 1)
    return parts


def signoff_cells(config=CONFIG):
    """Every cell of a signoff configuration with the path of its layout, None where it has none."""
    parts = config_parts(config)
    library, entries = {}, []
    for path, record in parts:
        section = record.get("library", {})
        cells = record.get("cell", [])
        if not isinstance(section, dict) or not isinstance(cells, list) \
                or not all(isinstance(entry, dict) and isinstance(entry.get("name"), str) for entry in cells):
            raise ParasiticError(f"{shown(path)}: cannot read its [library] and [[cell]] entries")
        for key, value in section.items():
            library.setdefault(key, value)
        entries += cells
    names, default = library.get("cells", []), library.get("layout", "")
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names) \
            or not isinstance(default, str):
        raise ParasiticError(f"{config}: library.cells must be a list of names and library.layout a path")
    patterns = {name: default for name in names}
    for entry in entries:
        patterns[entry["name"]] = entry.get("layout", patterns.get(entry["name"], default))
    layouts = {}
    for name, pattern in patterns.items():
        if not isinstance(pattern, str):
            raise ParasiticError(f"{config}: the layout of cell {name} is no path")
        layouts[name] = ROOT / os.path.expandvars(pattern.replace("{cell}", name)) if pattern else None
    return layouts


def listed(names, config=CONFIG):
    """Layouts of the named cells; a cell that signoff cannot extract fails before any run."""
    layouts = signoff_cells(config)
    for name in names:
        if name not in layouts:
            raise ParasiticError(f"{config} does not list the cell {name}, so signoff cannot extract it; "
                                 f"add {name} to library.cells there")
        if layouts[name] is None:
            raise ParasiticError(f"{config} gives the cell {name} no layout, so signoff cannot extract it")
    return {name: layouts[name] for name in names}


def extract(names, config=CONFIG, folder=EXTRACTED):
    """signoff extract of the drawn sizes; the netlists that it wrote."""
    listed(names, config)
    result = subprocess.run(["signoff", "extract", config, *names, "--to", str(Path(folder).resolve())], cwd=ROOT,
                            capture_output=True, text=True)
    paths = [Path(folder) / f"{name}.spice" for name in names]
    missing = [path for path in paths if not path.is_file()]
    if result.returncode or missing:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise ParasiticError("signoff extract failed for " + ", ".join(names) + ": " + " / ".join(tail))
    return paths


# fit

BASIS = ("1", "width_um", "plate_um2", "fingers")


def basis(point):
    return [1.0, point["width_um"], point["plate_um2"], point["fingers"]]


def junction_basis(defaults, net):
    """Constant and the diffusion that single fingers give a net, of each device kind (area or perimeter)."""
    return lambda index: [1.0] + [defaults.get(f"{net}|{kind}", (0.0, 0.0))[index] for kind in "np"]


def fit(points):
    """Least-squares fit of the wiring and the diffusion of every net.

    points maps a size to (features, wiring in F, extracted diffusion, diffusion of single fingers). Each pair's
    wiring is linear in the drawn unit's features, each net's diffusion linear in the single fingers' diffusion.
    """
    if len(points) < len(BASIS) + 1:
        raise ParasiticError(f"{len(points)} drawn sizes, at least {len(BASIS) + 1} needed for the fit")
    names = sorted(points)
    matrix = np.array([basis(points[name][0]) for name in names])
    if np.linalg.matrix_rank(matrix) < len(BASIS):
        raise ParasiticError("the drawn sizes do not vary every feature of the fit on its own")
    pairs = sorted(set().union(*(points[name][1] for name in names)))
    coefficients, residual = {}, {}
    for key in pairs:
        values = np.array([points[name][1].get(key, 0.0) for name in names]) * 1e15
        solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        coefficients[key] = [round(float(value), 9) for value in solution]
        residual[key] = round(float(np.max(np.abs(matrix @ solution - values))), 4)

    # diffusion of the signal nets, the rails being AC ground
    nets = sorted({key.split("|")[0] for name in names for key in points[name][2]} - RAILS)
    diffusion = {}
    for net in nets:
        for kind in "np":
            key = f"{net}|{kind}"
            if not any(key in points[name][3] for name in names):
                continue
            entry = {}
            for index, quantity in enumerate(("area", "perimeter")):
                rows = np.array([junction_basis(points[name][3], net)(index) for name in names])
                values = np.array([points[name][2].get(key, (0.0, 0.0))[index] for name in names])
                solution, *_ = np.linalg.lstsq(rows, values, rcond=None)
                entry[quantity] = [round(float(value), 9) for value in solution]
            diffusion[key] = entry
    ranges = {feature: [min(points[name][0][feature] for name in names),
                        max(points[name][0][feature] for name in names)] for feature in FEATURES}
    return {"basis": list(BASIS), "pairs": coefficients, "residual_ff": residual, "diffusion": diffusion,
            "range": ranges}


def lengths(sizes):
    """Channel lengths of every device of a unit."""
    found = []

    def walk(entry):
        if isinstance(entry, dict):
            if "l" in entry and "w" in entry and "ng" in entry:
                found.append(entry["l"])
            for value in entry.values():
                walk(value)
    walk({key: value for key, value in sizes.items() if key not in ("coupling", "switch")})
    return found


def check_range(model, point, sizes):
    """Refuse a unit that the drawn sizes do not bracket."""
    for feature, (low, high) in model["range"].items():
        value = point[feature]
        if not low * (1 - 1e-6) <= value <= high * (1 + 1e-6):
            raise ParasiticError(f"the unit's {feature} of {value:.1f} lies outside the drawn sizes' {low:.1f} to "
                                 f"{high:.1f}; the parasitic fit does not extrapolate")
    low, high = model["length_range"]
    for length in lengths(sizes):
        if not low * (1 - 1e-6) <= length <= high * (1 + 1e-6):
            raise ParasiticError(f"a channel length of {length * 1e6:.3f} um lies outside the drawn sizes' "
                                 f"{low * 1e6:.2f} to {high * 1e6:.2f} um; the parasitic fit does not extrapolate")


def dot(first, second):
    """The sum of the products, rounded once by math.fsum, so that it does not hang on the BLAS kernel that numpy
    picks for the machine's processor; the sizing reads it and must give the same design on every machine."""
    if len(first) != len(second):
        raise ParasiticError(f"{len(first)} terms against {len(second)} coefficients")
    return math.fsum(float(a) * float(b) for a, b in zip(first, second))


def predict(model, sizes, cells, point=None):
    """Wiring capacitance of every pair in F, and the scale of every signal net's diffusion, for a unit of these
    sizes and its schematic."""
    point = point or features(sizes)
    check_range(model, point, sizes)
    row = basis(point)
    wiring = {key: max(dot(row, values), 0.0) * 1e-15 for key, values in model["pairs"].items()}
    defaults = junctions(fingers_of(flatten(cells)[1]))
    scale = {}
    for key, entry in model["diffusion"].items():
        if key not in defaults:
            continue
        net = key.split("|")[0]
        ratios = []
        for index, quantity in enumerate(("area", "perimeter")):
            value = dot(junction_basis(defaults, net)(index), entry[quantity])
            ratios.append(max(value, 0.0) / defaults[key][index])
        scale[key] = tuple(ratios)
    return wiring, scale


MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
# source and drain extension of one finger drawn alone, as the kit's models take it for ng = 1
EXTENSION = 0.34e-6


def extraction_lines(path, cell):
    """The lines of an extracted netlist that holds the given cell."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ParasiticError(f"cannot read the extracted unit {path}: {error}") from None
    if not any(re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I) for line in lines):
        raise ParasiticError(f"{path} holds no subcircuit {cell}")
    return lines


def device_line(line, where=""):
    """The match of a kit MOSFET line, None for any other line; a MOSFET line that does not parse fails."""
    match = MOS.match(line)
    if not match and re.search(r"\bsg13_lv_[np]mos\b", line):
        raise ParasiticError(f"{where}cannot read the device line {line!r}")
    return match


def parameters(text):
    values = {}
    for word in text.split():
        key, _, value = word.partition("=")
        if not value:
            raise ParasiticError(f"cannot read the device parameter {word!r}")
        values[key] = value
    return values


def metres(value):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "f": 1e-15}
    try:
        return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
    except (ValueError, IndexError):
        raise ParasiticError(f"cannot read the value {value!r}") from None


def flatten(text, top="unit_ab"):
    """The lines of one subcircuit with every subcircuit of the same text expanded in place."""
    cells, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            cells[current]["lines"].append(words)
    if top not in cells:
        raise ParasiticError(f"the netlist holds no subcircuit {top}")
    flat = []

    def expand(name, nets, prefix):
        for words in cells[name]["lines"]:
            model = next((word for word in reversed(words) if "=" not in word), None)
            if words[0][0] in "Xx" and model in cells:
                terminals = [word for word in words[1:] if "=" not in word][:-1]
                inner = cells[model]
                if len(terminals) != len(inner["ports"]):
                    raise ParasiticError(f"{words[0]} in {name} has {len(terminals)} nets for {model}")
                mapping = {port: nets.get(net, prefix + net) for port, net in zip(inner["ports"], terminals)}
                expand(model, mapping, f"{prefix}{words[0]}_")
            else:
                renamed = [words[0] if not prefix else f"{words[0][0]}{prefix}{words[0]}"]
                renamed += [nets.get(word, prefix + word) if "=" not in word and index < count_nets(words) else word
                            for index, word in enumerate(words[1:], 1)]
                flat.append(renamed)
    expand(top, {port: port for port in cells[top]["ports"]}, "")
    return cells[top]["ports"], flat


def count_nets(words):
    """Index of the model name of a primitive line; the words before it are nets."""
    for index in range(len(words) - 1, 0, -1):
        if "=" not in words[index]:
            return index
    return 1


def fingers_of(flat):
    """Every kit MOSFET as single fingers: (name, d, g, s, b, model, w, l)."""
    out = []
    for words in flat:
        line = " ".join(words)
        match = device_line(line)
        if not match:
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        try:
            count = int(values.get("ng", "1"))
            width, length = metres(values["w"]) / count, metres(values["l"])
        except (KeyError, ValueError, ZeroDivisionError):
            raise ParasiticError(f"cannot read the size of the device line {line!r}") from None
        for index in range(count):
            out.append((f"{name}_f{index + 1}" if count > 1 else name, drain, gate, source, bulk, model, width, length))
    return out


def junctions(fingers):
    """Diffusion area (um^2) and perimeter (um) on every net and device kind of single drawn fingers."""
    totals = {}
    for _, drain, _, source, _, model, width, _ in fingers:
        for net in (drain, source):
            entry = totals.setdefault(junction_key(net, model), [0.0, 0.0])
            entry[0] += width * EXTENSION * 1e12
            entry[1] += 2 * (width + EXTENSION) * 1e6
    return totals


def junction_key(net, model):
    return f"{net}|{model[-4]}"


def read_junctions(path, cell):
    """Diffusion area and perimeter on every net and device kind of an extracted unit."""
    totals = {}
    for line in extraction_lines(path, cell):
        match = device_line(line, f"{path}: ")
        if not match:
            continue
        _, drain, _, source, _, model, rest = match.groups()
        values = parameters(rest)
        try:
            sides = ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"]))
        except KeyError as error:
            raise ParasiticError(f"{path}: the device line {line!r} has no {error}") from None
        for net, area, perimeter in sides:
            entry = totals.setdefault(junction_key(net, model), [0.0, 0.0])
            entry[0] += metres(area) * 1e12
            entry[1] += metres(perimeter) * 1e6
    if not totals:
        raise ParasiticError(f"{path} holds no MOSFET of the kit")
    return totals


def as_drawn(cells, junction_scale=None, top="unit_ab"):
    """The unit flat, every kit MOSFET as the extraction gives it: a device a finger, with the kit's post-layout
    parameters and the diffusion of each signal net scaled to the model's.

    The kit's models add overlap and charge length for the wiring of a schematic (pre_layout=1), which the extracted
    netlist replaces with its own capacitors.
    """
    ports, flat = flatten(cells, top)
    fingers = fingers_of(flat)
    scale = junction_scale or {}
    lines = [f".subckt {top} {' '.join(ports)}"]
    for words in flat:
        if not MOS.match(" ".join(words)):
            lines.append(" ".join(words))
    for name, drain, gate, source, bulk, model, width, length in fingers:
        sides = []
        for net in (drain, source):
            area_scale, perimeter_scale = scale.get(junction_key(net, model), (1.0, 1.0))
            sides.append((width * EXTENSION * area_scale, 2 * (width + EXTENSION) * perimeter_scale))
        (ad, pd), (as_, ps) = sides
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} w={netlist.um(width)} l={netlist.um(length)} "
                     f"ng=1 ad={ad * 1e12:.6g}p pd={pd * 1e6:.6g}u as={as_ * 1e12:.6g}p ps={ps * 1e6:.6g}u "
                     f"pre_layout=0")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def with_wiring(cells, wiring, junction_scale=None, cell="unit_ab"):
    """A schematic as drawn, with the given wiring capacitors inside the cell."""
    text = as_drawn(cells, junction_scale, cell)
    lines = [f"* wiring of the parasitic model, {len(wiring)} capacitors"]
    for index, (key, value) in enumerate(sorted(wiring.items())):
        first, second = (("vss" if net == GROUND else net) for net in key.split("|"))
        lines.append(f"Cw{index} {first} {second} {value:.6g}")
    end = f".ends {cell}"
    return text.replace(end, "\n".join(lines) + "\n" + end, 1)


def predicted_cells(cand, model):
    """The unit as the parasitic model predicts it after extraction, as subcircuit unit_ab."""
    wiring, scale = predict(model, cand["sizes"], unit_cell.unit_netlist(cand))
    return with_wiring(unit_cell.unit_netlist(cand), wiring, scale)


# model file

def write_model(model, path=FIT):
    Path(path).write_text(json.dumps(model, indent=1, sort_keys=True) + "\n")
    return Path(path)


def read_model(path=FIT):
    path = Path(path)
    try:
        model = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParasiticError(f"no parasitic fit at {path}; run 'outputtanksizer parasitics fit'") from None
    except (OSError, json.JSONDecodeError) as error:
        raise ParasiticError(f"cannot read the parasitic fit {path}: {error}") from None
    try:
        if model["basis"] != list(BASIS):
            raise ParasiticError(f"{path}: the fit's basis {model['basis']} is not {list(BASIS)}")
        for feature in FEATURES:
            low, high = model["range"][feature]
            if not (isinstance(low, (int, float)) and isinstance(high, (int, float)) and 0 < low < high):
                raise ParasiticError(f"{path}: the range of {feature} is no interval")
        low, high = model["length_range"]
        if not 0 < low < high:
            raise ParasiticError(f"{path}: the length range is no interval")
        pairs = model["pairs"]
        if not isinstance(pairs, dict) or not pairs:
            raise ParasiticError(f"{path}: the fit holds no wiring pairs")
        for key, values in pairs.items():
            if len(key.split("|")) != 2 or len(values) != len(BASIS) \
                    or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
                raise ParasiticError(f"{path}: pair {key!r} has no {len(BASIS)} coefficients")
    except (KeyError, TypeError, ValueError) as error:
        raise ParasiticError(f"{path} does not hold a parasitic fit: {error!r}") from None
    return model


# acceptance

GATES = tuple(f"x{node}_{kind}{side}" for node in "ab" for kind in "npl" for side in "pn")
LIMITS = {"gm": 0.05, "cap": 0.05, "re": 0.10, "ratio": 0.003}
F_UNIT_CAP = 125e6


def read_gates(folder, state, drive):
    path = Path(folder) / f"g_{state}_{drive}.txt"
    names = [gate for gate in GATES if gate.startswith("x" + drive)]
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ParasiticError(f"cannot read the gate voltages {path}: {error}") from None
    if data.shape[1] != 1 + 2 * len(names) or data.shape[0] < 2:
        raise ParasiticError(f"{path} holds {data.shape[1]} columns, not frequency and {len(names)} complex values")
    return data[:, 0], {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}


def figures(unit, gates, f_band7):
    """G_m, C, Re(y) and the coupled gates' ratios of one unit at one corner."""
    omega = 2 * math.pi * F_UNIT_CAP
    result = {}
    for name, key in (("gm1", "ba"), ("gm2", "ab")):
        result[f"{name}_b1_ms"] = abs(unit.at("on", key, F_UNIT_CAP)) * 1e3
        result[f"{name}_b7_ms"] = abs(unit.at("on", key, f_band7)) * 1e3
    for state in ("on", "off"):
        for node in "ab":
            result[f"c_{node}_{state}_ff"] = float(unit.at(state, node + node, F_UNIT_CAP).imag) / omega * 1e15
    for node in "ab":
        result[f"re_{node}{node}_ms"] = float(unit.at("on", node + node, f_band7).real) * 1e3
    freq, voltages = gates
    if not freq[0] <= f_band7 <= freq[-1]:
        raise ParasiticError(f"{f_band7 / 1e6:.1f} MHz lies outside the gate voltages' sweep")
    for gate, values in voltages.items():
        # the node of each gate is driven with +0.5 or -0.5
        drive = 0.5 if gate.endswith("p") else -0.5
        ratio = np.interp(np.log(f_band7), np.log(freq), np.abs(values / drive))
        result[f"k_{gate}"] = float(ratio)
    return result


def measure(cells, cand, corners, work, tag):
    """Acceptance figures of one unit netlist (subcircuit unit_ab) at each corner."""
    return measure_many({tag: cells}, cand, corners, work)[tag]


def measure_many(views, cand, corners, work):
    """Acceptance figures of several unit netlists of one unit, {tag: cells}, at each corner, in one pool."""
    choices = unit_cell.read_choices()
    f_band7 = 7 * targets.read().f_bp1_hz
    jobs = [(f"{tag}_{name}", unit_cell.unit_deck(cand, kit.corner(name), choices, cells, gates=GATES),
             unit_cell.UNIT_FIGURES) for tag, cells in views.items() for name in corners]
    results = spice.run_many(jobs, Path(work), min(len(jobs), spice.cores()))
    measured = {}
    for tag in views:
        measured[tag] = {}
        for name in corners:
            folder = Path(work) / f"{tag}_{name}"
            unit = unit_cell.read_admittances(folder, results[f"{tag}_{name}"])
            freq, voltages = None, {}
            for drive in "ab":
                freq, part = read_gates(folder, "on", drive)
                voltages.update(part)
            measured[tag][name] = figures(unit, (freq, voltages), f_band7)
    return measured


def as_unit_ab(text, cell):
    """An extracted netlist with its subcircuit renamed unit_ab, for the unit benches."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\b", re.I | re.M)
    if not pattern.search(text):
        raise ParasiticError(f"the extracted netlist holds no subcircuit {cell}")
    text = pattern.sub(".subckt unit_ab", text, count=1)
    return re.sub(rf"^\.ends\s+{re.escape(cell)}\b", ".ends unit_ab", text, count=1, flags=re.I | re.M)


def compare(predicted, extracted):
    """Relative error of every figure, and the figures that miss their limit."""
    errors, misses = {}, []
    if set(predicted) != set(extracted):
        raise ParasiticError(f"figures predicted at {sorted(predicted)} against extracted at {sorted(extracted)}")
    for corner in extracted:
        names = set(predicted[corner]) ^ set(extracted[corner])
        if names:
            raise ParasiticError(f"{corner}: {', '.join(sorted(names))} not both predicted and extracted")
    for corner, figures_extracted in extracted.items():
        errors[corner] = {}
        for name, value in figures_extracted.items():
            guess = predicted[corner][name]
            error = (guess - value) / abs(value) if value else math.inf
            errors[corner][name] = error
            kind = "gm" if name.startswith("gm") else "cap" if name.startswith("c_") else \
                "re" if name.startswith("re_") else "ratio"
            if not abs(error) <= LIMITS[kind]:
                misses.append(f"{corner} {name}: {guess:.4g} predicted against {value:.4g} extracted "
                              f"({error * 100:+.2f} %, limit {LIMITS[kind] * 100:g} %)")
    return errors, misses


# the fit from the drawn sizes

def point_of(name, cand, netlist_path):
    cells = unit_cell.unit_netlist(cand)
    defaults = junctions(fingers_of(flatten(cells)[1]))
    return (features(cand["sizes"]), read_wiring(netlist_path, name), read_junctions(netlist_path, name), defaults)


def net_totals(wiring):
    """Wiring capacitance of every net, in fF."""
    totals = {}
    for key, value in wiring.items():
        for net in key.split("|"):
            totals[net] = totals.get(net, 0.0) + value * 1e15
    return {net: round(value, 3) for net, value in sorted(totals.items())}


def make_fit(sizes_path=SIZES, out=FIT, report=print, folder=EXTRACTED):
    """Extract every drawn size, fit the model on the sizes of role fit and write it."""
    record = read_sizes(sizes_path)
    cands = {size.name: candidate(size, record["base"]) for size in record["sizes"]}
    report(f"signoff extract of {len(cands)} drawn sizes")
    paths = dict(zip(cands, extract(list(cands), folder=folder)))
    points = {name: point_of(name, cand, paths[name]) for name, cand in cands.items()}
    fitted = [size.name for size in record["sizes"] if size.role == "fit"]
    model = fit({name: points[name] for name in fitted})
    model["length_range"] = [min(size.values["l"] for size in record["sizes"] if size.role == "fit"),
                             max(size.values["l"] for size in record["sizes"] if size.role == "fit")]
    model["sizes"] = {size.name: {"role": size.role, "values": size.values,
                                  "features": {key: round(value, 3) for key, value in points[size.name][0].items()},
                                  "net_wiring_ff": net_totals(points[size.name][1])}
                      for size in record["sizes"]}
    model["generator"] = ("outputtanksizer parasitics fit (design/unit_fit.toml, signoff extract of each drawn size, "
                          "sizes of role fit only)")
    write_model(model, out)
    report(f"fitted {len(model['pairs'])} wiring pairs and {len(model['diffusion'])} diffusions on "
           f"{len(fitted)} sizes; wrote {Path(out).relative_to(ROOT) if Path(out).is_relative_to(ROOT) else out}")
    return model


# held-out check

CORNERS = ("tt", "ss_hot", "ff_cold")


def judge(model, name, cand, netlist_path, corners=CORNERS, work=WORK):
    """Predicted against extracted figures of one drawn size at each corner."""
    extracted = as_unit_ab(read_text(netlist_path), name)
    predicted = predicted_cells(cand, model)
    measured = measure_many({"extracted": extracted, "predicted": predicted}, cand, corners, Path(work) / name)
    figures_extracted, figures_predicted = measured["extracted"], measured["predicted"]
    errors, misses = compare(figures_predicted, figures_extracted)
    return {"extracted": figures_extracted, "predicted": figures_predicted, "errors": errors, "misses": misses}


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ParasiticError(f"cannot read {path}: {error}") from None


def held_out(model=None, sizes_path=SIZES, corners=CORNERS, work=WORK, extract_first=True, folder=EXTRACTED,
             fit_path=FIT, config=CONFIG):
    """The sizes left out of the fit, extracted and judged against the model's prediction."""
    model = model or read_model(fit_path)
    record = read_sizes(sizes_path)
    check_roles(model, record, sizes_path, fit_path)
    chosen = [size for size in record["sizes"] if size.role == "held_out"]
    layouts = listed([size.name for size in chosen], config)

    # refuse a layout that its entry no longer draws
    cands = {size.name: candidate(size, record["base"]) for size in chosen}
    for name, cand in cands.items():
        check_drawn(name, cand["sizes"], layouts[name], sizes_path)

    if extract_first:
        extract(list(cands), config=config, folder=folder)
    return {name: judge(model, name, cand, Path(folder) / f"{name}.spice", corners, work)
            for name, cand in cands.items()}


def check_roles(model, record, sizes_path=SIZES, fit_path=FIT):
    """Refuse sizes whose role differs from the one that the stored fit was made with."""
    stored = model.get("sizes")
    if not isinstance(stored, dict) or not stored \
            or not all(isinstance(entry, dict) and entry.get("role") in ROLES for entry in stored.values()):
        raise ParasiticError(f"{shown(fit_path)} records no role of the sizes it was fitted on; fit it again "
                             "with 'outputtanksizer parasitics fit'")
    for size in record["sizes"]:
        role = stored.get(size.name, {}).get("role")
        if size.role == "held_out" and role == "fit":
            raise ParasiticError(f"size {size.name} is held out in {shown(sizes_path)}, but the fit in "
                                 f"{shown(fit_path)} was made on it")
        if size.role == "fit" and role != "fit":
            raise ParasiticError(f"size {size.name} has the role fit in {shown(sizes_path)}, but the fit in "
                                 f"{shown(fit_path)} was not made on it ({'held out' if role else 'not listed'} there)")


def drawn_figures(layout, cell):
    """Width, height, gate fingers (dummies included) and MIM area of a drawn cell."""
    import klayout.db as db
    from .layout import draw

    def region(spec):
        index = layout.find_layer(*spec)
        return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()

    box = cell.bbox()
    return {"width_um": box.width() * layout.dbu, "height_um": box.height() * layout.dbu,
            "gates": float((region(draw.ACTIV) & region(draw.GATPOLY)).merged().count()),
            "mim_um2": region(MIM).merged().area() * layout.dbu ** 2}


def check_drawn(name, sizes, path, sizes_path=SIZES):
    """Refuse a size whose layout on disk differs from the unit that its entry draws."""
    import klayout.db as db
    from .layout.draw import LayoutError
    path = Path(path)
    if not path.is_file():
        raise ParasiticError(f"size {name} has no layout {shown(path)}; draw it with 'outputtanksizer layout'")
    stored = db.Layout()
    try:
        stored.read(str(path))
    except RuntimeError as error:
        raise ParasiticError(f"cannot read the layout of size {name}, {shown(path)}: {error}") from None
    if not stored.has_cell(name):
        raise ParasiticError(f"{shown(path)} holds no cell {name}")
    found = drawn_figures(stored, stored.cell(name))
    try:
        layout, drawn = draw_unit(sizes, name)
    except LayoutError as error:
        raise ParasiticError(f"size {name} cannot be drawn: {error}") from None
    expected = drawn_figures(layout, drawn.canvas.cell)
    for figure, label in DRAWN.items():
        if not math.isclose(found[figure], expected[figure], rel_tol=1e-9, abs_tol=1e-6):
            raise ParasiticError(f"size {name}: the {label} of {shown(path)} is {found[figure]:.6g}, but its entry "
                                 f"in {shown(sizes_path)} draws {expected[figure]:.6g}; draw it again with "
                                 "'outputtanksizer layout'")
    return found


# split of the wiring

NODES = ("ap", "an", "bp", "bn")
LINES = ("ln", "lpa", "lpb")
# groups of wiring pairs; a pair goes to the first group that names one of its nets, and the split adds the
# groups last to first
GROUPS = (("control", ("on", "off", "enb", "nor", "en", "pd", "vbn", "vbpa", "vbpb")), ("lines", LINES),
          ("gates", GATES), ("nodes", NODES + (GROUND,)))


def group_of(key):
    nets = key.split("|")
    for name, members in GROUPS:
        if any(net in members for net in nets):
            return name
    raise ParasiticError(f"the wiring pair {key} belongs to no group")


def split(cand, netlist_path, cell="unit_ab", work=WORK / "split"):
    """Capacitance at A and B of the extracted unit, step by step from its schematic, and each net's own share,
    at tt and 125 MHz, with G_m1 at f_BP of band 7."""
    schematic = unit_cell.unit_netlist(cand)
    wiring = read_wiring(netlist_path, cell)
    measured, defaults = read_junctions(netlist_path, cell), junctions(fingers_of(flatten(schematic)[1]))
    scale = {key: (measured[key][0] / value[0], measured[key][1] / value[1])
             for key, value in defaults.items() if key in measured and value[0] > 0 and value[1] > 0}

    # steps: each adds one kind of parasitic to the one before
    steps = [("schematic", schematic), ("post-layout devices", as_drawn(schematic)),
             ("diffusion of the drawn fingers", as_drawn(schematic, scale))]
    added = {}
    for name, _ in reversed(GROUPS):
        added.update({key: value for key, value in wiring.items() if group_of(key) == name})
        steps.append((f"wiring of the {name}", with_wiring(schematic, dict(added), scale)))
    steps.append(("extracted", as_unit_ab(read_text(netlist_path), cell)))

    # shares: the full rebuild less one net's wiring
    nets = NODES + GATES + LINES
    shares = [(net, with_wiring(schematic, {key: value for key, value in wiring.items() if net not in key.split("|")},
                                scale)) for net in nets]
    views = {f"step{index}": cells for index, (_, cells) in enumerate(steps)}
    views.update({f"without_{net}": cells for net, cells in shares})
    measured = measure_many(views, cand, ("tt",), work)
    caps = {tag: {"a": entry["tt"]["c_a_on_ff"], "b": entry["tt"]["c_b_on_ff"], "gm1": entry["tt"]["gm1_b7_ms"]}
            for tag, entry in measured.items()}
    rows, previous = [], None
    for index, (name, _) in enumerate(steps):
        value = caps[f"step{index}"]
        rows.append({"step": name, "a_ff": round(value["a"], 2), "b_ff": round(value["b"], 2),
                     "gm1_ms": round(value["gm1"], 4),
                     "added_a_ff": None if previous is None else round(value["a"] - previous["a"], 2),
                     "added_b_ff": None if previous is None else round(value["b"] - previous["b"], 2)})
        previous = value
    totals = net_totals(wiring)
    rebuilt = caps[f"step{len(steps) - 2}"]
    own = {net: {"wiring_ff": totals.get(net, 0.0),
                 "share_a_ff": round(rebuilt["a"] - caps[f"without_{net}"]["a"], 2),
                 "share_b_ff": round(rebuilt["b"] - caps[f"without_{net}"]["b"], 2)} for net in nets}
    return {"steps": rows, "nets": own, "netlist": str(netlist_path)}


def size_table(model=None, sizes_path=SIZES, corner="tt", work=WORK / "sizes", folder=EXTRACTED):
    """Schematic, extracted and fitted figures of every drawn size at one corner."""
    model = model or read_model()
    record = read_sizes(sizes_path)
    names = [size.name for size in record["sizes"]]
    extract(names, folder=folder)
    rows = {}
    for size in record["sizes"]:
        cand = candidate(size, record["base"])
        views = {"schematic": unit_cell.unit_netlist(cand),
                 "extracted": as_unit_ab(read_text(Path(folder) / f"{size.name}.spice"), size.name),
                 "fitted": predicted_cells(cand, model)}
        measured = measure_many(views, cand, (corner,), Path(work) / size.name)
        rows[size.name] = {"role": size.role, **{view: measured[view][corner] for view in views}}
    return rows
