# gm/ID tables of the low-voltage MOS devices
import hashlib
import json
import math
import numbers
import os
import re
import shutil
import subprocess
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import kit, netlist, spice

TABLES = netlist.BUILD / "gmid"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
TEMPERATURES = (-40.0, 27.0, 85.0)
FORMAT = 1

# op values of the PSP model read in each sweep
MAIN_VALUES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth", "vdss", "sid")
OFF_VALUES = ("cgg", "cgs", "cgd", "cgsol", "cgdol")

# stored quantities; those that grow with the device are kept per metre of width plus a part per device
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat", "sid")
OFF_QUANTITIES = ("cgg", "cgs", "cgd")
EXTENSIVE = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "sid")
DERIVED = ("ft", "gm_id", "gm_gds", "vgs")
UNITS = {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "cgg": "F", "cgs": "F", "cgd": "F", "cdd": "F",
         "vth": "V", "vdsat": "V", "sid": "A^2/Hz", "ft": "Hz", "gm_id": "1/V", "gm_gds": "", "vgs": "V"}

# quantities that vary by decades are interpolated on their logarithm
LOGARITHMIC = {"id", "gm", "gds", "gmb", "sid"}


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    """The sweep of every table, fixed by count; voltages are magnitudes for both polarities."""
    lengths: tuple = (0.13e-6, 0.15e-6, 0.18e-6, 0.22e-6, 0.28e-6, 0.35e-6, 0.5e-6, 0.7e-6, 1.0e-6)
    vgs_points: int = 133
    vgs_stop: float = 1.32
    vds: tuple = (0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.1, 1.32)
    vsb_points: int = 4
    vsb_stop: float = 0.6
    off_gate_points: int = 67
    off_channel_points: int = 34
    off_stop: float = 1.32
    finger: float = 5e-6
    fingers: tuple = (2, 4)

    def vgs(self):
        return np.linspace(0.0, self.vgs_stop, self.vgs_points)

    def vsb(self):
        return np.linspace(0.0, self.vsb_stop, self.vsb_points)

    def off_gate(self):
        return np.linspace(0.0, self.off_stop, self.off_gate_points)

    def off_channel(self):
        return np.linspace(0.0, self.off_stop, self.off_channel_points)

    def widths(self):
        return [(count * self.finger, count) for count in self.fingers]

    def points(self):
        """Device operating points in one run."""
        return len(self.fingers) * len(self.lengths) * (self.vgs_points * len(self.vds) * self.vsb_points
                                                        + self.off_gate_points * self.off_channel_points)

    def as_dict(self):
        values = asdict(self)
        for name in ("lengths", "vds", "fingers"):
            values[name] = list(values[name])
        return values


GRID = Grid()


def check_device(device):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")


def check_process(process):
    if process not in kit.PROCESSES:
        sections = ", ".join(f"mos_{name}" for name in kit.PROCESSES)
        raise TableError(f"unknown corner {process!r}; cornerMOSlv.lib has {sections}")


def check_temperature(temp, temperatures=TEMPERATURES):
    try:
        value = float(temp)
    except (TypeError, ValueError):
        raise TableError(f"the temperature {temp!r} is not a number") from None
    if not any(math.isclose(value, known) for known in temperatures):
        raise TableError(f"no table at {temp} C; the tables are at {', '.join(f'{t:g}' for t in temperatures)} C")
    return value


def table_name(device, process, temp):
    return f"{device}_{process}_{temp:g}C"


def table_path(device, process, temp, folder=TABLES):
    return Path(folder) / f"{table_name(device, process, temp)}.npz"


def mos_models(process, temp, name):
    return kit.model_lines(kit.Corner(name, process, 1.2, temp))[0]


# provenance of a table

def ngspice_version():
    try:
        text = subprocess.run([spice.ngspice_path(), "-v"], capture_output=True, text=True,
                              timeout=spice.RUN_TIMEOUT_S).stdout
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TableError(f"cannot ask ngspice for its version: {error}") from None
    match = re.search(r"ngspice-(\S+)", text)
    if not match:
        raise TableError("ngspice -v names no version")
    return f"ngspice-{match.group(1)}"


def model_files():
    root = kit.pdk_root() / "libs.tech" / "ngspice"
    files = [root / "models" / name for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib")]
    files += [root / "osdi" / "psp103.osdi", root / ".spiceinit"]
    for path in files:
        if not path.is_file():
            raise TableError(f"the kit has no {path}")
    return files


def model_digest():
    digest = hashlib.sha256()
    for path in model_files():
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def provenance(grid=GRID):
    """What a table depends on; a table is rebuilt when any of it changes."""
    deck = (Path(__file__).parent / "templates" / "gmid_sweep.sp.j2").read_bytes()
    record = {"format": FORMAT, "grid": grid.as_dict(), "ngspice": ngspice_version(), "models": model_digest(),
              "deck": hashlib.sha256(deck).hexdigest()}
    record["key"] = hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()
    return record


# sweeps

def _step(stop, points):
    return float(f"{stop / (points - 1):.12g}")


def _vectors(prefix, device, grid, names):
    return [f"@n.{prefix}{size}l{index}.n{device}[{name}]"
            for size in range(len(grid.fingers)) for index in range(len(grid.lengths)) for name in names]


def sweep_deck(device, process, temp, grid=GRID):
    check_device(device)
    check_process(process)
    sign = 1 if device.endswith("nmos") else -1
    return netlist.render(
        "gmid_sweep.sp.j2", device=device, process=process, temp=f"{temp:g}",
        models=mos_models(process, temp, table_name(device, process, temp)), sign=sign,
        lengths=grid.lengths, widths=grid.widths(), vds=grid.vds,
        vgs_stop=grid.vgs_stop, vgs_step=_step(grid.vgs_stop, grid.vgs_points),
        vsb_stop=grid.vsb_stop, vsb_step=_step(grid.vsb_stop, grid.vsb_points),
        off_stop=grid.off_stop, off_gate_step=_step(grid.off_stop, grid.off_gate_points),
        off_channel_step=_step(grid.off_stop, grid.off_channel_points),
        main_vectors=_vectors("xa", device, grid, MAIN_VALUES), off_vectors=_vectors("xo", device, grid, OFF_VALUES))


def _read_raw(path, prefix, device, grid, names, inner, outer_points):
    """Vectors of one nested dc sweep as arrays [size, length, inner, outer]."""
    try:
        vectors = spice.read_raw(path)
    except spice.SimulationError as error:
        raise TableError(str(error)) from None
    sweep = np.abs(vectors.get("v(v-sweep)", np.array([])))
    expected = len(inner) * outer_points
    if sweep.size != expected:
        raise TableError(f"{path} holds {sweep.size} points, the grid {expected}")
    if not np.allclose(sweep.reshape(outer_points, len(inner)), inner[None, :], atol=1e-9):
        raise TableError(f"{path} was swept over other values than the grid")
    values = {}
    for name in names:
        sizes = []
        for size in range(len(grid.fingers)):
            stack = []
            for index in range(len(grid.lengths)):
                vector = f"@n.{prefix}{size}l{index}.n{device}[{name}]"
                if vector not in vectors:
                    raise TableError(f"{path} has no vector {vector}")
                stack.append(vectors[vector].reshape(outer_points, len(inner)).T)
            sizes.append(stack)
        values[name] = np.array(sizes)
    return values


def gate_capacitances(op):
    """C_gg, C_gs and C_gd from PSP values, which keep the overlap capacitances apart from the intrinsic ones."""
    return {"cgg": op["cgg"] + op["cgsol"] + op["cgdol"], "cgs": op["cgs"] + op["cgsol"], "cgd": op["cgd"] + op["cgdol"]}


def extensive(op):
    """The quantities that grow with the device, from PSP values; C_dd adds the overlap and the junction."""
    values = {"id": op["ids"], "gm": op["gm"], "gds": op["gds"], "gmb": op["gmb"],
              "cdd": op["cdd"] + op["cgdol"] + op["cjd"], "sid": op["sid"]}
    values.update(gate_capacitances(op))
    return values


def with_ratios(values):
    """f_T, gm/ID and the intrinsic gain; a device that carries no current leaves them undefined."""
    values["ft"] = values["gm"] / (2 * math.pi * values["cgg"])
    values["gm_id"] = values["gm"] / values["id"] if values["id"] else math.nan
    values["gm_gds"] = values["gm"] / values["gds"] if values["gds"] else math.nan
    return values


def _split(values, grid):
    """Per-metre and per-device parts of a quantity swept at two widths of the same finger."""
    (narrow, _), (wide, _) = grid.widths()
    per_width = (values[1] - values[0]) / (wide - narrow)
    return per_width, values[0] - per_width * narrow


def collect(folder, device, grid=GRID):
    """The stored arrays of one sweep run, from its raw files."""
    folder = Path(folder)
    parts = [_read_raw(folder / f"main{index}.raw", "xa", device, grid, MAIN_VALUES, grid.vgs(), grid.vsb_points)
             for index in range(len(grid.vds))]
    # op values as [size, length, vgs, vds, vsb]
    op = {name: np.stack([part[name] for part in parts], axis=3) for name in MAIN_VALUES}
    arrays = {"vth": op["vth"][0], "vdsat": op["vdss"][0]}
    for name, value in extensive(op).items():
        arrays[f"{name}_per_width"], arrays[f"{name}_per_device"] = _split(value, grid)
    off_op = _read_raw(folder / "off.raw", "xo", device, grid, OFF_VALUES, grid.off_gate(), grid.off_channel_points)
    for name, value in gate_capacitances(off_op).items():
        arrays[f"off_{name}_per_width"], arrays[f"off_{name}_per_device"] = _split(value, grid)
    for name, array in arrays.items():
        if not np.all(np.isfinite(array)):
            raise TableError(f"the sweep in {folder} gave non-finite values of {name}")
    return arrays


def write_table(path, arrays, meta):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"{path.stem}.{os.getpid()}.{time.monotonic_ns()}.npz")
    np.savez_compressed(temporary, meta=np.array(json.dumps(meta)), **arrays)
    os.replace(temporary, path)


def read_meta(path):
    """The record of a table file, None if there is none, {} if it is unreadable."""
    try:
        with np.load(path, allow_pickle=False) as data:
            return json.loads(str(data["meta"]))
    except FileNotFoundError:
        return None
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, json.JSONDecodeError):
        return {}


def build_one(device, process, temp, folder, record, grid=GRID):
    """Sweep one device at one corner and temperature and store its table."""
    name = table_name(device, process, temp)
    run_folder = Path(folder) / "runs" / name
    if run_folder.exists():
        shutil.rmtree(run_folder)
    start = time.monotonic()
    figures = spice.run(sweep_deck(device, process, temp, grid), run_folder, ("sweeps",), "sweep")
    if figures["sweeps"] != len(grid.vds) + 1:
        raise TableError(f"the sweep of {name} ran {figures['sweeps']:g} sweeps")
    arrays = collect(run_folder, device, grid)
    meta = dict(record, device=device, process=process, temp=temp, units=UNITS, generator="outputtanksizer tables")
    write_table(table_path(device, process, temp, folder), arrays, meta)
    shutil.rmtree(run_folder)
    return time.monotonic() - start


def build(folder=TABLES, devices=DEVICES, processes=kit.PROCESSES, temperatures=TEMPERATURES, grid=GRID,
          workers=None, report=print):
    """Sweep every table that is missing or was made from another grid, model set or ngspice."""
    for device in devices:
        check_device(device)
    for process in processes:
        check_process(process)
    record = provenance(grid)
    wanted = [(device, process, float(temp)) for device in devices for process in processes for temp in temperatures]
    jobs = []
    for device, process, temp in wanted:
        meta = read_meta(table_path(device, process, temp, folder))
        if not meta or meta.get("key") != record["key"]:
            jobs.append((device, process, temp))
    report(f"{len(wanted)} tables in {folder}: {len(wanted) - len(jobs)} up to date, {len(jobs)} to sweep "
           f"({grid.points()} device points a run, {record['ngspice']})")
    start = time.monotonic()
    workers = workers or max(1, min(len(jobs), spice.cores()))
    if jobs:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {pool.submit(build_one, *job, folder, record, grid): job for job in jobs}
            try:
                for done, future in enumerate(as_completed(futures), 1):
                    device, process, temp = futures[future]
                    seconds = future.result()
                    report(f"[{done:2d}/{len(jobs)}] {device} mos_{process} {temp:g} C swept in {seconds:.1f} s")
            except BaseException:
                # stop at the first failed table rather than sweeping the rest
                for future in futures:
                    future.cancel()
                raise
    return {"tables": len(wanted), "runs": len(jobs), "skipped": len(wanted) - len(jobs),
            "seconds": time.monotonic() - start, "workers": workers}


# lookup

class Table:
    """One device at one section of cornerMOSlv and one temperature, read from its file."""

    def __init__(self, path):
        self.path = Path(path)
        names = ["vth", "vdsat"] + [f"{name}_{part}" for name in EXTENSIVE for part in ("per_width", "per_device")]
        names += [f"off_{name}_{part}" for name in OFF_QUANTITIES for part in ("per_width", "per_device")]
        try:
            with np.load(self.path, allow_pickle=False) as data:
                self.meta = json.loads(str(data["meta"]))
                self.arrays = {name: np.array(data[name], dtype=float) for name in names}
        except FileNotFoundError:
            raise TableError(f"no gm/ID table at {self.path}; run 'outputtanksizer tables'") from None
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as error:
            raise TableError(f"{self.path} is not a readable gm/ID table: {error}") from None
        try:
            grid = self.meta["grid"]
            self.lengths = np.array(grid["lengths"], dtype=float)
            self.vgs = np.linspace(0.0, float(grid["vgs_stop"]), int(grid["vgs_points"]))
            self.vds = np.array(grid["vds"], dtype=float)
            self.vsb = np.linspace(0.0, float(grid["vsb_stop"]), int(grid["vsb_points"]))
            self.off_gate = np.linspace(0.0, float(grid["off_stop"]), int(grid["off_gate_points"]))
            self.off_channel = np.linspace(0.0, float(grid["off_stop"]), int(grid["off_channel_points"]))
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{self.path} has no usable grid: {error}") from None
        shape = (len(self.lengths), len(self.vgs), len(self.vds), len(self.vsb))
        off_shape = (len(self.lengths), len(self.off_gate), len(self.off_channel))
        for name, array in self.arrays.items():
            wanted = off_shape if name.startswith("off_") else shape
            if array.shape != wanted or not np.all(np.isfinite(array)):
                raise TableError(f"{self.path}: {name} does not fill the grid {wanted} with numbers")
        for axis in (self.lengths, self.vds):
            if axis.size < 2 or np.any(np.diff(axis) <= 0):
                raise TableError(f"{self.path} has an axis that does not rise")

    def where(self):
        return f"{self.meta.get('device')} mos_{self.meta.get('process')} {self.meta.get('temp', math.nan):g} C"

    def _bracket(self, axis, value, name, unit, scale=1.0):
        """The two grid points around a value, with their weights; outside the grid is an error."""
        if not _is_number(value):
            raise TableError(f"{name} = {value!r} is not a number")
        value = float(value)
        low, high = axis[0], axis[-1]
        slack = 1e-9 * max(abs(low), abs(high)) + 1e-15
        if not low - slack <= value <= high + slack:
            raise TableError(f"{name} = {value * scale:g} {unit} is outside the table "
                             f"({low * scale:g} to {high * scale:g} {unit}) of {self.where()}")
        upper = int(np.clip(np.searchsorted(axis, value, side="right"), 1, len(axis) - 1))
        lower = upper - 1
        weight = float(np.clip((value - axis[lower]) / (axis[upper] - axis[lower]), 0.0, 1.0))
        return ((lower, 1.0 - weight), (upper, weight))

    def _length_bracket(self, l):
        """Grid lengths around l with their weights, cubic on a logarithmic axis."""
        if not _is_number(l) or l <= 0:
            raise TableError(f"L = {l!r} is not a positive length in metres")
        self._bracket(self.lengths, l, "L", "um", 1e6)
        # the threshold moves fast and bends below 0.2 um, where straight lines between lengths miss it
        axis = np.log(self.lengths)
        x = float(np.clip(math.log(l), axis[0], axis[-1]))
        if len(axis) < 4:
            return self._bracket(axis, x, "L", "log m")
        upper = int(np.clip(np.searchsorted(axis, x, side="right"), 1, len(axis) - 1))
        first = int(np.clip(upper - 2, 0, len(axis) - 4))
        indices = range(first, first + 4)
        weights = []
        for index in indices:
            weight = 1.0
            for other in indices:
                if other != index:
                    weight *= (x - axis[other]) / (axis[index] - axis[other])
            weights.append(weight)
        return list(zip(indices, weights))

    def _drain_bracket(self, vds):
        self._bracket(self.vds, vds, "VDS", "V")
        # on a logarithmic VDS axis the current of the triode region, which follows VDS, blends exactly
        axis = np.log(self.vds)
        return self._bracket(axis, float(np.clip(math.log(vds), axis[0], axis[-1])), "VDS", "log V")

    def _curve(self, length, drain, bulk):
        curve = {name: self.arrays[name][length, :, drain, bulk] for name in self.arrays if not name.startswith("off_")}
        curve["gm_id"] = curve["gm_per_width"] / curve["id_per_width"]
        return curve

    def _gate_at(self, curve, gm_id):
        """VGS at a gm/ID on the falling branch of the curve, above its weak-inversion peak."""
        ratio = curve["gm_id"]
        peak = int(np.argmax(ratio))
        branch = ratio[peak:]
        if np.any(np.diff(branch) >= 0):
            raise TableError(f"gm/ID of {self.where()} does not fall steadily above its peak")
        if not branch[-1] <= gm_id <= branch[0]:
            raise TableError(f"gm/ID = {gm_id:g} /V is outside the table ({branch[-1]:.3g} to {branch[0]:.3g} /V) "
                             f"of {self.where()}")
        return float(np.interp(gm_id, branch[::-1], self.vgs[peak:][::-1]))

    def _at_gate(self, curve, vgs):
        (lower, low_weight), (upper, weight) = self._bracket(self.vgs, vgs, "VGS", "V")
        values = {"vgs": float(vgs)}
        for name, samples in curve.items():
            values[name] = _blend(name, (samples[lower], samples[upper]), (low_weight, weight))
        return values

    def point(self, l, vds, vsb, vgs=None, gm_id=None):
        """Per-metre and per-device parts at one bias, interpolated in L, VDS and VSB."""
        if (vgs is None) == (gm_id is None):
            raise TableError("give exactly one of vgs and gm_id")
        if gm_id is not None and not _is_number(gm_id):
            raise TableError(f"gm/ID = {gm_id!r} is not a number")
        curves, weights = [], []
        for length, length_weight in self._length_bracket(l):
            for drain, drain_weight in self._drain_bracket(vds):
                for bulk, bulk_weight in self._bracket(self.vsb, vsb, "VSB", "V"):
                    weight = length_weight * drain_weight * bulk_weight
                    if weight != 0.0:
                        curves.append(self._curve(length, drain, bulk))
                        weights.append(weight)
        if gm_id is not None:
            gates = [self._gate_at(curve, gm_id) for curve in curves]
        else:
            # neighbours are read at the same overdrive, because L, VDS and VSB move mainly the threshold
            self._bracket(self.vgs, vgs, "VGS", "V")
            thresholds = [float(np.interp(vgs, self.vgs, curve["vth"])) for curve in curves]
            # math.fsum and not np.dot, whose BLAS kernel, chosen by the processor, moves the last bits
            threshold = math.fsum(weight * own for weight, own in zip(weights, thresholds))
            gates = [float(np.clip(vgs + own - threshold, self.vgs[0], self.vgs[-1])) for own in thresholds]
        corners = [self._at_gate(curve, gate) for curve, gate in zip(curves, gates)]
        result = {name: _blend(name, [corner[name] for corner in corners], weights) for name in corners[0]}
        if vgs is not None:
            result["vgs"] = float(vgs)
        return result

    def off_point(self, l, vg, vs):
        """Off-state parts with drain and source together at vs; vg and vs measured from the bulk."""
        result = {}
        for name in OFF_QUANTITIES:
            for part in ("per_width", "per_device"):
                array = self.arrays[f"off_{name}_{part}"]
                total = 0.0
                for length, length_weight in self._length_bracket(l):
                    for gate, gate_weight in self._bracket(self.off_gate, vg, "gate to bulk voltage", "V"):
                        for channel, channel_weight in self._bracket(self.off_channel, vs, "source to bulk voltage",
                                                                      "V"):
                            total += length_weight * gate_weight * channel_weight * array[length, gate, channel]
                result[f"{name}_{part}"] = total
        return result


def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _blend(name, values, weights):
    values = np.asarray(values, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if name.endswith("_per_width") and name[:-len("_per_width")] in LOGARITHMIC and np.all(values > 0):
        return float(np.exp(np.sum(weights * np.log(values))))
    return float(np.sum(weights * values))


_CACHE = {}


def table(device, process, temp, folder=TABLES):
    """The table of one device at one section of cornerMOSlv and one temperature."""
    check_device(device)
    check_process(process)
    temp = check_temperature(temp)
    path = table_path(device, process, temp, folder)
    try:
        stamp = path.stat().st_mtime_ns
    except FileNotFoundError:
        raise TableError(f"no gm/ID table for {device} at mos_{process} {temp:g} C in {folder}; "
                         "run 'outputtanksizer tables'") from None
    cached = _CACHE.get(path)
    if cached is None or cached[0] != stamp:
        cached = (stamp, Table(path))
        _CACHE[path] = cached
    loaded = cached[1]
    if (loaded.meta.get("device"), loaded.meta.get("process")) != (device, process) or \
            not math.isclose(float(loaded.meta.get("temp", math.nan)), temp):
        raise TableError(f"{path} holds {loaded.where()}, not {device} mos_{process} {temp:g} C")
    return loaded


def _check_width(w, loaded):
    """A drawn width must be an even number of the tables' fingers, which is all that they hold."""
    if not _is_number(w) or w <= 0:
        raise TableError(f"the width must be a positive number of metres, not {w!r}")
    finger = float(loaded.meta["grid"]["finger"])
    fingers = w / finger
    if abs(fingers - round(fingers)) > 1e-6 or round(fingers) % 2:
        raise TableError(f"w = {w * 1e6:g} um is not an even number of {finger * 1e6:g} um fingers, "
                         f"which is what the tables of {loaded.where()} hold")
    return float(w)


def _sized(parts, w):
    """Every quantity of a device of total width w from the per-metre and per-device parts."""
    values = {name: parts[f"{name}_per_width"] * w + parts[f"{name}_per_device"] for name in EXTENSIVE}
    values.update(vth=parts["vth"], vdsat=parts["vdsat"], vgs=parts["vgs"])
    return with_ratios(values)


def device_point(device, process, temp, l, w, vds, vsb=0.0, vgs=None, gm_id=None, folder=TABLES):
    """Every quantity of a device of w metres in an even number of the tables' fingers, at one bias."""
    loaded = table(device, process, temp, folder)
    width = _check_width(w, loaded)
    return _sized(loaded.point(l, vds, vsb, vgs=vgs, gm_id=gm_id), width)


def lookup(device, process, temp, quantity, l, w, vds, vsb=0.0, vgs=None, gm_id=None, folder=TABLES):
    """One quantity of a device of w metres in an even number of the tables' fingers, at one bias."""
    if quantity not in QUANTITIES + DERIVED:
        raise TableError(f"unknown quantity {quantity!r}; the tables give {', '.join(QUANTITIES + DERIVED)}")
    return device_point(device, process, temp, l, w, vds, vsb, vgs=vgs, gm_id=gm_id, folder=folder)[quantity]


def density(device, process, temp, l, vds, vsb=0.0, vgs=None, gm_id=None, folder=TABLES):
    """Per-metre values of a wide device, for a search over continuous widths."""
    parts = table(device, process, temp, folder).point(l, vds, vsb, vgs=vgs, gm_id=gm_id)
    values = {name: parts[f"{name}_per_width"] for name in EXTENSIVE}
    values.update(vth=parts["vth"], vdsat=parts["vdsat"], vgs=parts["vgs"])
    return with_ratios(values)


def lookup_off(device, process, temp, quantity, l, w, vg, vs, folder=TABLES):
    """A gate capacitance with drain and source together at vs, as in a unit whose tail is off."""
    if quantity not in OFF_QUANTITIES:
        raise TableError(f"unknown off-state quantity {quantity!r}; the tables give {', '.join(OFF_QUANTITIES)}")
    loaded = table(device, process, temp, folder)
    width = _check_width(w, loaded)
    parts = loaded.off_point(l, vg, vs)
    return parts[f"{quantity}_per_width"] * width + parts[f"{quantity}_per_device"]


def terminal_voltages(device, vgs, vds, vsb):
    """Node voltages of one device for bias magnitudes; an NMOS has its bulk at 0 V and a PMOS at 2 V."""
    check_device(device)
    if device.endswith("nmos"):
        vb, vs = 0.0, vsb
        vg, vd = vs + vgs, vs + vds
    else:
        vb = 2.0
        vs = vb - vsb
        vg, vd = vs - vgs, vs - vds
    return {"vg": f"{vg:.6g}", "vd": f"{vd:.6g}", "vs": f"{vs:.6g}", "vb": f"{vb:.6g}"}


def point_deck(device, process, temp, l, w, ng, vgs, vds, vsb, extra=()):
    """A deck that prints the PSP values of one drawn device at one bias."""
    check_device(device)
    check_process(process)
    return netlist.render("gmid_point.sp.j2", device=device, process=process, temp=f"{temp:g}",
                          models=mos_models(process, temp, table_name(device, process, temp)), w=w, l=l, ng=ng,
                          values=MAIN_VALUES + tuple(extra), **terminal_voltages(device, vgs, vds, vsb))


def point_values(op, vgs, extra=()):
    """The tables' quantities from the printed PSP values of one device."""
    point = with_ratios(dict(extensive(op), vth=op["vth"], vdsat=op["vdss"], vgs=vgs))
    point.update({name: op[name.lower()] for name in extra})
    return point


def operating_point(device, process, temp, l, w, ng, vgs, vds, vsb, folder, extra=()):
    """Quantities of one drawn device from its own ngspice operating point, in the tables' terms."""
    deck = point_deck(device, process, temp, l, w, ng, vgs, vds, vsb, extra)
    return point_values(spice.run(deck, folder, MAIN_VALUES + tuple(extra), "point"), vgs, extra)


# design charts

CHARTS = {
    "ft": ("f_T (GHz)", "log", 1e-9),
    "current_density": ("I_D / W (uA/um)", "log", 1.0),
    "intrinsic_gain": ("g_m / g_ds", "log", 1.0),
    "vdsat": ("V_dsat (V)", "linear", 1.0),
}
CHART_LENGTHS = (0.13e-6, 0.35e-6, 1.0e-6)
CHART_VDS = 0.6


def chart_curves(device, process, temp, folder=TABLES, lengths=CHART_LENGTHS, vds=CHART_VDS):
    """Per-metre curves against gm/ID at grid lengths, VSB = 0, from the weak-inversion peak upwards."""
    loaded = table(device, process, temp, folder)
    drain = int(np.argmin(np.abs(loaded.vds - vds)))
    if not math.isclose(loaded.vds[drain], vds):
        raise TableError(f"VDS = {vds} V is not on the grid of {loaded.where()}")
    curves = {}
    for l in lengths:
        index = int(np.argmin(np.abs(loaded.lengths - l)))
        if not math.isclose(loaded.lengths[index], l):
            raise TableError(f"L = {l * 1e6:g} um is not on the grid of {loaded.where()}")
        curve = loaded._curve(index, drain, 0)
        peak = int(np.argmax(curve["gm_id"]))
        gm, current, cgg = (curve[f"{name}_per_width"][peak:] for name in ("gm", "id", "cgg"))
        curves[l] = {
            "gm_id": curve["gm_id"][peak:],
            "ft": gm / (2 * math.pi * cgg),
            "current_density": current,
            "intrinsic_gain": gm / curve["gds_per_width"][peak:],
            "vdsat": curve["vdsat"][peak:],
        }
    return curves


def plot(folder=TABLES, output=None, corners=None, report=print):
    """The four gm/ID design charts of both devices at tt and the specification's extreme corners."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    output = Path(output) if output else Path(folder) / "charts"
    output.mkdir(parents=True, exist_ok=True)
    corners = corners or list(kit.spec_corners().values())
    colours = ("tab:green", "tab:blue", "tab:red", "tab:purple", "tab:orange")
    styles = ("-", "--", ":")
    curves = {(device, corner.name): chart_curves(device, corner.process, corner.temp, folder)
              for device in DEVICES for corner in corners}
    written = []
    for chart, (label, scale, factor) in CHARTS.items():
        figure, axes = plt.subplots(1, len(DEVICES), figsize=(11, 4.5), sharey=True)
        for axis, device in zip(axes, DEVICES):
            for colour, corner in zip(colours, corners):
                for style, (length, curve) in zip(styles, curves[(device, corner.name)].items()):
                    axis.plot(curve["gm_id"], curve[chart] * factor, style, color=colour, linewidth=1.2,
                              label=f"{corner.name} (mos_{corner.process}, {corner.temp:g} C), L = {length * 1e6:g} um")
            axis.set_yscale(scale)
            axis.set_xlabel("g_m / I_D (1/V)")
            axis.set_title(f"{device}, V_DS = {CHART_VDS} V, V_SB = 0")
            axis.grid(True, which="both", alpha=0.3)
        axes[0].set_ylabel(label)
        axes[-1].legend(fontsize=6.5, loc="best")
        figure.tight_layout()
        path = output / f"gmid_{chart}.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        report(f"wrote {path}")
        written.append(path)
    return written


# lookup against direct operating points

ACCURACY_QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "vth", "ft", "sid")


def accuracy_points(count, seed=1, grid=GRID):
    """Bias points off the grid in L, VGS, VDS and VSB, drawn with a fixed seed."""
    generator = np.random.default_rng(seed)
    points = []
    while len(points) < count:
        # lengths on the 5 nm drawing grid, as ngspice rounds them
        l = round(float(np.exp(generator.uniform(math.log(0.14e-6), math.log(0.95e-6)))) / 5e-9) * 5e-9
        point = {"l": l, "vgs": round(float(generator.uniform(0.3, 1.1)), 3),
                 "vds": round(float(generator.uniform(0.1, 1.2)), 3), "vsb": round(float(generator.uniform(0, 0.55)), 3),
                 "fingers": int(generator.choice((2, 6, 12)))}
        on_grid = any(math.isclose(l, length) for length in grid.lengths) or \
            any(math.isclose(point["vds"], value) for value in grid.vds) or \
            any(math.isclose(point["vgs"], value) for value in grid.vgs())
        if not on_grid:
            points.append(point)
    return points


def accuracy(corners, count, work, folder=TABLES, seed=1, workers=None):
    """Relative errors of the lookup against ngspice at count points per device and corner."""
    cases = [(corner, device, f"{corner.name}_{device}_{index}", point) for corner in corners for device in DEVICES
             for index, point in enumerate(accuracy_points(count, seed))]
    looked, jobs = {}, []
    for corner, device, name, point in cases:
        width = point["fingers"] * GRID.finger
        looked[name] = device_point(device, corner.process, corner.temp, point["l"], width, point["vds"],
                                    point["vsb"], vgs=point["vgs"], folder=folder)
        jobs.append((name, point_deck(device, corner.process, corner.temp, point["l"], width, point["fingers"],
                                      point["vgs"], point["vds"], point["vsb"]), MAIN_VALUES))
    printed = spice.run_many(jobs, work, workers)
    rows = []
    for corner, device, name, point in cases:
        simulated = point_values(printed[name], point["vgs"])
        errors = {quantity: looked[name][quantity] / simulated[quantity] - 1 for quantity in ACCURACY_QUANTITIES}
        rows.append({"corner": corner.name, "device": device, "point": point, "errors": errors})
    return rows


def accuracy_report(rows):
    lines = [f"{'corner':8s} {'device':13s} {'L um':>5s} {'VGS':>5s} {'VDS':>5s} {'VSB':>5s} {'ng':>3s} "
             + " ".join(f"{name:>6s}" for name in ACCURACY_QUANTITIES) + "   (lookup / ngspice - 1, %)"]
    for row in rows:
        point = row["point"]
        lines.append(f"{row['corner']:8s} {row['device']:13s} {point['l'] * 1e6:5.3f} {point['vgs']:5.3f} "
                     f"{point['vds']:5.3f} {point['vsb']:5.3f} {point['fingers']:3d} "
                     + " ".join(f"{100 * row['errors'][name]:+6.2f}" for name in ACCURACY_QUANTITIES))
    worst = {name: max(abs(row["errors"][name]) for row in rows) for name in ACCURACY_QUANTITIES}
    lines.append(f"{'largest':8s} {'':13s} {'':5s} {'':5s} {'':5s} {'':5s} {'':3s} "
                 + " ".join(f"{100 * worst[name]:6.2f}" for name in ACCURACY_QUANTITIES))
    return "\n".join(lines)
