# ngspice runs through spicelib
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import kit

# A hung ngspice is a failure, never a pass; real runs here take seconds.
RUN_TIMEOUT_S = 900
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FATAL = re.compile(r"(^|\s)(error|fatal)\b|could not find|not found|unknown (sub|device|model)|"
                   r"simulation interrupted|no simulations run|doanalyses|singular matrix|timestep too small|"
                   r"measure .* failed|out of interval", re.I)


class SimulationError(Exception):
    pass


class KitNgspice(NGspiceSimulator):
    """ngspice as the kit's start-up file expects it: no compatibility mode."""
    _compatibility_mode = ""


def ngspice_path():
    path = shutil.which("ngspice")
    if not path:
        raise SimulationError("ngspice is not on PATH")
    return path


def parse_log(text, expected=()):
    """Figures printed as 'name = number'; any error line or missing figure fails."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if FATAL.search(line) and not line.lstrip().startswith("*"):
            raise SimulationError(f"ngspice reported, at log line {number}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise SimulationError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise SimulationError(f"figure {name} is {value}")
        figures[name.lower()] = number_value
    missing = [name for name in expected if name.lower() not in figures]
    if missing:
        raise SimulationError(f"the log has no figure {', '.join(missing)}")
    return figures


def run(deck, folder, expected=(), name="run", timeout=None):
    """Run one deck in its own folder and return its printed figures; a run past timeout seconds fails."""
    timeout = timeout or RUN_TIMEOUT_S
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice_path()
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    netlist = folder / f"{name}.cir"
    netlist.write_text(deck)
    log = folder / f"{name}.log"
    if log.exists():
        log.unlink()
    # the kit's start-up file names its models through PDK, which spicelib passes on unchanged
    os.environ["PDK"] = kit.KIT
    try:
        code = KitNgspice.run(netlist.name, timeout=timeout, cwd=folder,
                              stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{netlist} did not finish in {timeout} s") from None
    if not log.is_file():
        raise SimulationError(f"ngspice wrote no log for {netlist}")
    text = log.read_text(errors="replace")
    if code != 0:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise SimulationError(f"ngspice exited with {code} on {netlist}: {tail}")
    return parse_log(text, expected)


def cores():
    """The cores that this process may run on, which a taskset or cpuset can limit."""
    return len(os.sched_getaffinity(0))


def run_many(jobs, root, workers=None, keep_errors=False, timeout=None):
    """Run (name, deck, expected) jobs, one folder and one thread each.

    With keep_errors a failed run gives {"error": message} in place of its figures and the others go on.
    """
    workers = workers or max(1, min(len(jobs), cores()))
    root = Path(root)

    def one(job):
        name, deck, expected = job
        try:
            return name, run(deck, root / name, expected, name, timeout)
        except SimulationError as error:
            if not keep_errors:
                raise
            return name, {"error": str(error)}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, jobs))


def read_raw(path):
    """Vectors of a binary ngspice raw file that holds one real plot, by name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise SimulationError(f"{path} is not a binary raw file")
    fields, names = {}, []
    lines = head.decode("ascii", errors="replace").splitlines()
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [entry.split()[1] for entry in lines[number + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path} does not give its number of vectors and points") from None
    if fields.get("Flags") != "real" or len(names) != count:
        raise SimulationError(f"{path} is not one real plot of {count} vectors")
    size = count * points * 8
    if len(body) != size:
        raise SimulationError(f"{path} holds {len(body)} bytes of data, not {size}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    # ngspice wraps a device value in i() or v() after its type
    plain = [name[2:-1] if name[:3] in ("i(@", "v(@") and name.endswith(")") else name for name in names]
    return {name: values[:, index].copy() for index, name in enumerate(plain)}
