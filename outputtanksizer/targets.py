# Target table of bpamp
import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

TARGETS = Path(__file__).resolve().parent.parent / "targets" / "bpamp.toml"
MAX_BANDS = 7
BANDS = tuple(range(1, MAX_BANDS + 1))
TRIM_BAND = 4


class TargetError(Exception):
    pass


@dataclass(frozen=True)
class Limits:
    fbp_error_pct: float
    gain_min_db: float
    bandwidth_max_hz: float
    input_resistance_min_ohm: float
    input_resistance_max_ohm: float
    compression_min_mv: float
    supply_current_max_ma: float


@dataclass(frozen=True)
class Nominal:
    fbp_error_pct: float
    gain_db: float
    bandwidth_hz: float
    input_resistance_ohm: float
    compression_mv: float
    supply_current_ma: float


@dataclass(frozen=True)
class Targets:
    name: str
    f_bp1_hz: float
    bands: int
    limits: Limits
    nominal: Nominal

    @property
    def centres_hz(self):
        """Centre frequency of each band, band 1 first."""
        return tuple(band * self.f_bp1_hz for band in range(1, self.bands + 1))


def read(path=TARGETS):
    path = Path(path)

    # Parse the file
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
    except OSError as error:
        raise TargetError(f"{path}: cannot read the target table ({error.strerror or error})") from None
    except ValueError as error:
        raise TargetError(f"{path}: not a valid TOML table ({error})") from None

    # Check the layout
    sections = {"bands": ("f_bp1_hz", "count"),
                "limits": tuple(item.name for item in fields(Limits)),
                "nominal": tuple(item.name for item in fields(Nominal))}
    expect_keys(path, table, "", ("name", *sections))
    name = table["name"]
    if not isinstance(name, str) or not name.strip():
        raise TargetError(f"{path}: name must be a non-empty string, not {name!r}")
    for section, keys in sections.items():
        if not isinstance(table[section], dict):
            raise TargetError(f"{path}: {section} must be a section, not {table[section]!r}")
        expect_keys(path, table[section], section, keys)

    # Read the band plan
    bands = table["bands"]
    f_bp1_hz = number(path, bands, "bands", "f_bp1_hz")
    count = bands["count"]
    if type(count) is not int:
        raise TargetError(f"{path}: bands.count must be an integer, not {count!r}")
    if not 1 <= count <= MAX_BANDS:
        raise TargetError(f"{path}: bands.count is {count}, but it must be from 1 to {MAX_BANDS}")

    # Read the limits and targets
    limits = Limits(**{key: number(path, table["limits"], "limits", key) for key in sections["limits"]})
    nominal = Nominal(**{key: number(path, table["nominal"], "nominal", key) for key in sections["nominal"]})
    if limits.input_resistance_min_ohm >= limits.input_resistance_max_ohm:
        raise TargetError(f"{path}: limits.input_resistance_min_ohm ({limits.input_resistance_min_ohm}) "
                          f"must lie below limits.input_resistance_max_ohm ({limits.input_resistance_max_ohm})")

    # Hold every target inside its limit
    bounds = (("fbp_error_pct", None, limits.fbp_error_pct, "fbp_error_pct"),
              ("gain_db", limits.gain_min_db, None, "gain_min_db"),
              ("bandwidth_hz", None, limits.bandwidth_max_hz, "bandwidth_max_hz"),
              ("input_resistance_ohm", limits.input_resistance_min_ohm, None, "input_resistance_min_ohm"),
              ("input_resistance_ohm", None, limits.input_resistance_max_ohm, "input_resistance_max_ohm"),
              ("compression_mv", limits.compression_min_mv, None, "compression_min_mv"),
              ("supply_current_ma", None, limits.supply_current_max_ma, "supply_current_max_ma"))
    for key, low, high, limit in bounds:
        value = getattr(nominal, key)
        if low is not None and value < low:
            raise TargetError(f"{path}: nominal.{key} ({value}) is below limits.{limit} ({low})")
        if high is not None and value > high:
            raise TargetError(f"{path}: nominal.{key} ({value}) is above limits.{limit} ({high})")

    return Targets(name, f_bp1_hz, count, limits, nominal)


def expect_keys(path, table, section, keys):
    prefix = f"{section}." if section else ""
    for key in keys:
        if key not in table:
            raise TargetError(f"{path}: {prefix}{key} is missing")
    for key, value in table.items():
        if key not in keys:
            kind = "section" if isinstance(value, dict) else "entry"
            raise TargetError(f"{path}: unknown {kind} {prefix}{key}")


def number(path, table, section, key):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TargetError(f"{path}: {section}.{key} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise TargetError(f"{path}: {section}.{key} must be finite, not {value}")
    if value <= 0:
        raise TargetError(f"{path}: {section}.{key} must be positive, not {value}")
    return float(value)
