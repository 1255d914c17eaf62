# Band compression model of the tank
import json
import math
from collections.abc import Mapping
from dataclasses import dataclass, replace
from numbers import Real
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .model import ModelError, units_on

SCALARS = ("f_hz", "ratio", "c_a", "c_b", "iref_a")
NODES = ("a", "b")
PART = "whole"
MIN_AMPLITUDES = 3
# A and B of a record come from one joint drive, so a tank ratio far from the record's cannot borrow them
RATIO_TOLERANCE = 0.05
ONE_DB = 10 ** (1 / 20)
KAPPA_RANGE = (0.05, 20.0)
KAPPA_POINTS = 25
SUBDIVISIONS = 32
REFERENCE_GAIN_DB = 12.0


@dataclass(frozen=True)
class UnitTable:
    """One unit's describing-function admittance per side, in S, against A's peak swing per side in V."""
    amplitudes: np.ndarray
    ratio: float
    conductance: dict
    susceptance: dict


@dataclass(frozen=True)
class Tank:
    """Band tank around the units, per side except r_l and r_in, which are differential.

    ratio is B's swing over A's (None takes the record's). rest is the conductance at A of the rest of the core (the
    common-gate stage's output and the sense divider). g_small replaces the small-signal conductance at A that the
    record, R_L and rest give. offset is added to it and kappa scales the amplitude-dependent part of the units.
    """
    c_a: float
    c_b: float
    r_l: float
    r_in: float
    units: int
    ratio: float | None = None
    g_small: float | None = None
    offset: float = 0.0
    kappa: float = 1.0
    rest: float = 0.0

    def __post_init__(self):
        for name in ("c_a", "c_b", "r_l", "r_in", "kappa"):
            _positive(getattr(self, name), f"tank {name}")
        for name in ("ratio", "g_small"):
            if getattr(self, name) is not None:
                _positive(getattr(self, name), f"tank {name}")
        if not _is_number(self.offset) or not math.isfinite(self.offset):
            raise ModelError(f"tank offset is not a finite number: {self.offset!r}")
        if not _is_number(self.rest) or not math.isfinite(self.rest) or self.rest < 0:
            raise ModelError(f"tank rest must be a conductance of zero or more, not {self.rest!r}")
        units_on(self.units)


@dataclass(frozen=True)
class GainCurve:
    inputs_rms: np.ndarray
    swing: np.ndarray
    gain_db: np.ndarray


@dataclass(frozen=True)
class Compression:
    """Small-signal gain and 1 dB point of one tank.

    p1db_mv is the rms differential input in mV and swing_v A's peak per side there. When the gain has not fallen
    1 dB within the measured swing, both are None and above_mv holds the input at the largest swing, which the
    1 dB point lies above.
    """
    gain_db: float
    p1db_mv: float | None
    swing_v: float | None
    above_mv: float | None


@dataclass(frozen=True)
class Calibration:
    offset: float
    kappa: float
    before: Compression
    after: Compression
    tank: Tank


def _is_number(value):
    return isinstance(value, Real) and not isinstance(value, bool)


def _positive(value, what):
    if not _is_number(value) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{what} must be a positive finite number, not {value!r}")
    return float(value)


def _vector(values, what, length=None):
    # check each entry, because numpy would read a string such as "0.1" as a number
    if isinstance(values, np.ndarray):
        values = values.tolist()
    if not isinstance(values, (list, tuple)) or not all(_is_number(value) for value in values):
        raise ModelError(f"{what} is not a list of numbers")
    vector = np.asarray(values, float)
    if vector.ndim != 1 or (length is not None and vector.size != length):
        raise ModelError(f"{what} must be a list of {length or 'one or more'} numbers")
    if not np.all(np.isfinite(vector)):
        raise ModelError(f"{what} holds a value that is not finite")
    return vector


# unit record

def unit_table(record):
    """Check one corner's record of the unit_df bench and convert it to S and V."""
    if not isinstance(record, Mapping):
        raise ModelError(f"the unit record is not a mapping: {type(record).__name__}")
    for name in SCALARS + ("amplitudes_v", PART):
        if name not in record:
            raise ModelError(f"the unit record has no field {name}")
    scalars = {name: _positive(record[name], f"record field {name}") for name in SCALARS}

    amplitudes = _vector(record["amplitudes_v"], "record amplitudes_v")
    if amplitudes.size < MIN_AMPLITUDES:
        raise ModelError(f"the record holds {amplitudes.size} amplitudes, fewer than {MIN_AMPLITUDES}")
    if amplitudes[0] <= 0 or np.any(np.diff(amplitudes) <= 0):
        raise ModelError("the record's amplitudes must be positive and strictly rising")

    # read both nodes
    conductance, susceptance = {}, {}
    for node in NODES:
        entry = record[PART].get(node) if isinstance(record[PART], Mapping) else None
        if not isinstance(entry, Mapping) or "g_ms" not in entry or "b_ms" not in entry:
            raise ModelError(f"the record has no g_ms and b_ms under {PART}/{node}")
        conductance[node] = 1e-3 * _vector(entry["g_ms"], f"{PART}/{node}/g_ms", amplitudes.size)
        susceptance[node] = 1e-3 * _vector(entry["b_ms"], f"{PART}/{node}/b_ms", amplitudes.size)

    return UnitTable(amplitudes, scalars["ratio"], conductance, susceptance)


def load_records(path):
    """Read a unit_df results file and check every corner in it."""
    path = Path(path)
    try:
        records = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise ModelError(f"no unit record file at {path}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not valid JSON: {error}") from error
    if not isinstance(records, dict) or not records:
        raise ModelError(f"{path} holds no corners")
    for corner, record in records.items():
        try:
            unit_table(record)
        except ModelError as error:
            raise ModelError(f"{path}, corner {corner}: {error}") from error
    return records


# admittance at A

def _geometry(table, tank):
    ratio = table.ratio if tank.ratio is None else tank.ratio
    if abs(ratio / table.ratio - 1) > RATIO_TOLERANCE:
        raise ModelError(f"the tank's swing ratio {ratio:.3f} is more than {RATIO_TOLERANCE:.0%} from the "
                         f"record's {table.ratio:.3f}")
    top = min(table.amplitudes[-1], table.ratio * table.amplitudes[-1] / ratio)
    return ratio, top


def _small_signal(table, tank):
    if tank.g_small is not None:
        small = tank.g_small
    else:
        reflect = tank.c_a / tank.c_b
        small = 2 / tank.r_l + tank.rest + tank.units * (table.conductance["a"][0]
                                                         + reflect * table.conductance["b"][0])
    small += tank.offset
    if small <= 0:
        raise ModelError(f"the tank's small-signal conductance is {small * 1e3:.3f} mS a side, so it would oscillate")
    return small


def _admittance(table, tank, v_a):
    swing = np.asarray(v_a, float)
    if not np.all(np.isfinite(swing)) or np.any(swing < 0):
        raise ModelError("the swing at A must be finite and not negative")
    ratio, top = _geometry(table, tank)
    if np.any(swing > top * (1 + 1e-12)):
        raise ModelError(f"a swing of {swing.max() * 1e3:.2f} mV peak at A lies above the largest measured "
                         f"({top * 1e3:.2f} mV), and the model does not extrapolate")

    # interpolate linearly in v^2 on each node's own amplitude axis
    squares = {"a": table.amplitudes ** 2, "b": (table.ratio * table.amplitudes) ** 2}
    swings = {"a": swing, "b": ratio * swing}

    def change(values, node):
        return np.interp(swings[node] ** 2, squares[node], values[node]) - values[node][0]

    reflect = tank.c_a / tank.c_b
    conductance = change(table.conductance, "a") + reflect * change(table.conductance, "b")
    susceptance = change(table.susceptance, "a") + reflect * change(table.susceptance, "b")
    admittance = _small_signal(table, tank) + tank.kappa * tank.units * (conductance + 1j * susceptance)
    return admittance if admittance.ndim else complex(admittance)


def node_admittance(record, tank, v_a):
    """Admittance per side at A, in S, at A's peak swing v_a per side (a number or an array)."""
    return _admittance(unit_table(record), tank, v_a)


# swing solve

def _grid(table, tank):
    ratio, top = _geometry(table, tank)
    knots = np.concatenate(([0.0], table.amplitudes, table.ratio * table.amplitudes / ratio))
    knots = np.unique(knots[knots < top])
    knots = np.append(knots, top)

    # subdivide in v^2, where the interpolation is linear
    squares = knots ** 2
    steps = np.linspace(0, 1, SUBDIVISIONS + 1)[:-1]
    points = (squares[:-1, None] + steps[None, :] * np.diff(squares)[:, None]).ravel()
    return np.sqrt(np.append(points, squares[-1]))


def _swing(table, tank, v_in_rms):
    v_in_rms = _positive(v_in_rms, "the input amplitude")
    drive = math.sqrt(2) * v_in_rms / tank.r_in
    grid = _grid(table, tank)
    residual = grid * np.abs(_admittance(table, tank, grid)) - drive
    if residual[-1] < 0:
        raise ModelError(f"an input of {v_in_rms * 1e3:.2f} mV rms needs a swing above the largest measured "
                         f"({grid[-1] * 1e3:.2f} mV peak at A)")

    above = residual >= 0
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    if crossings.size != 1:
        raise ModelError(f"an input of {v_in_rms * 1e3:.2f} mV rms gives {crossings.size} swings in the measured "
                         "range, so the tank jumps there")
    low, high = grid[crossings[0]], grid[crossings[0] + 1]
    if residual[crossings[0] + 1] == 0:
        return float(high)
    return brentq(lambda v: v * abs(_admittance(table, tank, v)) - drive, low, high, xtol=1e-15, rtol=1e-13)


def swing(record, tank, v_in_rms):
    """A's peak swing per side, in V, for an rms differential input v_in_rms in V.

    The swing solves v_a |Y_A(v_a)| = sqrt(2) v_in_rms / R_IN over the measured swing.
    """
    return _swing(unit_table(record), tank, v_in_rms)


# gain and 1 dB point

def _gain_db(tank, admittance):
    return 20 * np.log10(2 / (tank.r_in * np.abs(admittance)))


def gain_curve(record, tank, inputs_rms):
    """Gain in dB of the fundamental against rms differential inputs in V."""
    table = unit_table(record)
    inputs = _vector(inputs_rms, "the inputs")
    if inputs.size == 0:
        raise ModelError("no inputs to compute a gain curve for")
    swings = np.array([_swing(table, tank, float(value)) for value in inputs])
    return GainCurve(inputs, swings, _gain_db(tank, _admittance(table, tank, swings)))


def _p1db(table, tank):
    small = abs(_admittance(table, tank, 0.0))
    gain = float(_gain_db(tank, small))
    grid = _grid(table, tank)
    admittance = np.abs(_admittance(table, tank, grid))
    reach = tank.r_in * grid * admittance / math.sqrt(2)

    hits = np.nonzero(admittance >= ONE_DB * small)[0]
    if hits.size == 0:
        return Compression(gain, None, None, float(reach[-1] * 1e3))

    # find the first 1 dB crossing in swing, then check that the input gives back that swing
    index = hits[0]
    point = brentq(lambda v: abs(_admittance(table, tank, v)) - ONE_DB * small, grid[index - 1], grid[index],
                   xtol=1e-15, rtol=1e-13)
    v_in = tank.r_in * point * ONE_DB * small / math.sqrt(2)
    solved = _swing(table, tank, v_in)
    if not math.isclose(solved, point, rel_tol=1e-6):
        raise ModelError(f"the input at the 1 dB point ({v_in * 1e3:.2f} mV rms) solves to another swing")
    return Compression(gain, v_in * 1e3, point, None)


def p1db(record, tank):
    """Small-signal gain and the rms differential input at which the gain has fallen 1 dB from it."""
    return _p1db(unit_table(record), tank)


# calibration against the core transient

def calibrate(record, tank, gain_db, p1db_mv, kappa_range=KAPPA_RANGE):
    """Fit a conductance offset to the core's small-signal gain and a scale kappa to its P1dB.

    The offset and kappa replace the tank's own. The model's P1dB with the tank as given and as fitted is returned.
    """
    if not _is_number(gain_db) or not math.isfinite(gain_db):
        raise ModelError(f"the core's gain must be a finite number, not {gain_db!r}")
    target = _positive(p1db_mv, "the core's P1dB")
    low, high = (_positive(value, "the kappa bracket") for value in kappa_range)
    if low >= high:
        raise ModelError(f"the kappa bracket {kappa_range} does not rise")
    table = unit_table(record)
    before = _p1db(table, tank)

    # offset from the small-signal gain
    plain = replace(tank, offset=0.0, kappa=1.0)
    offset = 2 / (tank.r_in * 10 ** (gain_db / 20)) - _small_signal(table, plain)

    def miss(log_kappa):
        result = _p1db(table, replace(plain, offset=offset, kappa=math.exp(log_kappa)))
        if result.p1db_mv is not None:
            return result.p1db_mv - target
        if result.above_mv < target:
            raise ModelError(f"at kappa {math.exp(log_kappa):.3g} the largest measured swing is reached at "
                             f"{result.above_mv:.2f} mV rms, below the core's P1dB of {target:.2f} mV")
        return result.above_mv - target

    # scan the bracket, then refine the one crossing
    logs = np.linspace(math.log(low), math.log(high), KAPPA_POINTS)
    misses = np.array([miss(value) for value in logs])
    above = misses > 0
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    if crossings.size == 0:
        side = "above" if above[0] else "below"
        raise ModelError(f"the model's P1dB stays {side} the core's {target:.2f} mV for kappa from {low} to {high}")
    if crossings.size > 1:
        raise ModelError(f"{crossings.size} values of kappa from {low} to {high} give the core's P1dB")
    index = crossings[0]
    if misses[index + 1] == 0:
        kappa = math.exp(logs[index + 1])
    else:
        kappa = math.exp(brentq(miss, logs[index], logs[index + 1], xtol=1e-12, rtol=1e-12))

    fitted = replace(plain, offset=offset, kappa=kappa)
    after = _p1db(table, fitted)
    if after.p1db_mv is None or not math.isclose(after.p1db_mv, target, rel_tol=1e-6):
        raise ModelError(f"the fitted kappa {kappa:.4g} does not reproduce the core's P1dB of {target:.2f} mV")
    return Calibration(offset, kappa, before, after, fitted)


# comparison across levers and corners

def _pair(pair, what):
    if not isinstance(pair, (tuple, list)) or len(pair) != 2:
        raise ModelError(f"{what} must be a (gain_db, p1db_mv) pair, not {pair!r}")
    gain, compression = pair
    if not _is_number(gain) or not math.isfinite(gain):
        raise ModelError(f"{what} has a gain that is not a finite number: {gain!r}")
    return float(gain), _positive(compression, f"the P1dB of {what}")


def normalised_p1db(gain_db, p1db_mv, reference_db=REFERENCE_GAIN_DB):
    """P1dB moved to the reference gain along P1dB ~ G^1.5, in the unit of p1db_mv."""
    gain, compression = _pair((gain_db, p1db_mv), "the point")
    return compression * 10 ** (1.5 * (gain - reference_db) / 20)


def lever_share(base, lever, reference_db=REFERENCE_GAIN_DB):
    """Factor by which a lever lowers the amplitude dependence k per unit of G_m, from two (gain_db, p1db_mv) pairs.

    At a fixed gain P1dB scales as 1/sqrt(k), so the factor is the square of the ratio of the normalised P1dB.
    """
    base = normalised_p1db(*_pair(base, "the base"), reference_db)
    lever = normalised_p1db(*_pair(lever, "the lever"), reference_db)
    return (lever / base) ** 2


def _bounds(corner, value):
    if isinstance(value, Compression):
        if value.p1db_mv is not None:
            return _positive(value.p1db_mv, f"the P1dB of {corner}"), None
        return None, _positive(value.above_mv, f"the P1dB bound of {corner}")
    return _positive(value, f"the P1dB of {corner}"), None


def worst_corner(results):
    """Corner of least P1dB, from a mapping of corner to Compression or P1dB in mV.

    Of exactly equal P1dB the corner whose name sorts first is taken, so the pick does not depend on the order of
    the mapping. A corner that does not compress within its swing counts as above its bound.
    """
    if not isinstance(results, Mapping) or not results:
        raise ModelError("no corners to pick the worst from")
    known, bounded = {}, {}
    for corner, value in results.items():
        compression, bound = _bounds(corner, value)
        if compression is not None:
            known[corner] = compression
        else:
            bounded[corner] = bound
    if not known:
        raise ModelError("no corner reaches its 1 dB point within the measured swing")

    corner = min(known, key=lambda name: (known[name], name))
    for other, bound in bounded.items():
        if bound < known[corner]:
            raise ModelError(f"{other} compresses above {bound:.2f} mV, which does not decide against {corner} "
                             f"at {known[corner]:.2f} mV")
    return corner, known[corner]


def core_tank(design, record, rin_ohm, band=7, view="schematic"):
    """The tank of the sized core around a unit record, with the sizing model's other loads at A at tt."""
    try:
        losses = design["losses_tt"][view][str(band)]
        r_side = design["values"]["r_load_ohm"]
        rest = (losses["input_ms"] + losses["tank_ms"]) * 1e-3 - 1 / r_side
    except (KeyError, TypeError) as error:
        raise ModelError(f"the design gives no losses of band {band} on the {view} units: {error}") from None
    unit_table(record)
    return Tank(c_a=record["c_a"], c_b=record["c_b"], r_l=2 * r_side, r_in=_positive(rin_ohm, "R_IN"), units=band,
                rest=rest)
