# Small-signal model of the amplifier core
import math
from dataclasses import dataclass

import numpy as np

from . import gmid

UNITS = 7
# the benches sweep 0.25 to 4 times the band centre and look for f_BP between 0.45 and 1.8 times it
SWEEP = (0.25, 4.0)
WINDOW = (0.45, 1.8)
POINTS_PER_DECADE = 2000


class ModelError(Exception):
    pass


def units_on(band):
    """Units that band n switches on: the cells of 1, 2 and 4 whose bits are set in n."""
    if isinstance(band, bool) or not isinstance(band, int) or not 1 <= band <= UNITS:
        raise ModelError(f"band {band!r} is not one of 1 to {UNITS}")
    return band


@dataclass(frozen=True)
class UnitAdmittance:
    """Per-side admittances of one unit on a frequency grid: y_ij is the current into node i per volt at j."""
    freq: np.ndarray
    on: dict
    off: dict
    idd_on: float
    idd_off: float

    def __post_init__(self):
        freq = np.asarray(self.freq, float)
        if freq.ndim != 1 or freq.size < 2 or np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(freq)):
            raise ModelError("the unit's frequencies must be a rising vector of two points or more")
        for state in (self.on, self.off):
            for key in ("aa", "ab", "ba", "bb"):
                values = np.asarray(state.get(key, []), complex)
                if values.shape != freq.shape or not np.all(np.isfinite(values)):
                    raise ModelError(f"the unit's admittance y_{key} does not match its frequencies")

    def at(self, state, key, f):
        f = np.asarray(f, float)
        if np.any(f < self.freq[0] * (1 - 1e-9)) or np.any(f > self.freq[-1] * (1 + 1e-9)):
            raise ModelError(f"{f.min() / 1e6:.1f} to {f.max() / 1e6:.1f} MHz lies outside the unit's "
                             f"{self.freq[0] / 1e6:.1f} to {self.freq[-1] / 1e6:.1f} MHz")
        values = np.asarray((self.on if state == "on" else self.off)[key], complex)
        log_f, log_grid = np.log(f), np.log(self.freq)
        # interpolate the conductance and the capacitance, which vary slowly, rather than the susceptance
        conductance = np.interp(log_f, log_grid, values.real)
        capacitance = np.interp(log_f, log_grid, values.imag / (2 * np.pi * self.freq))
        return conductance + 2j * np.pi * f * capacitance


def ideal_unit(g1, g2, c_a=0.0, c_b=0.0, g_a=0.0, g_b=0.0, freq=(1e6, 1e11), off_fraction=1.0):
    """A unit of ideal transconductors: G_m1 from A into B, G_m2 from B into A with the opposite sign."""
    freq = np.asarray(freq, float)
    ones = np.ones_like(freq)

    def state(scale, capacitance_scale):
        omega = 2 * np.pi * freq
        return {"aa": (g_a * scale + 1j * omega * c_a * capacitance_scale) * ones,
                "bb": (g_b * scale + 1j * omega * c_b * capacitance_scale) * ones,
                "ba": -g1 * scale * ones, "ab": g2 * scale * ones}

    return UnitAdmittance(freq, state(1.0, 1.0), state(0.0, off_fraction), 0.0, 0.0)


@dataclass(frozen=True)
class InputStage:
    """One side of the common-gate stage, its gate coupled through c_c from the opposite pin.

    c_out and c_in are the capacitances to ground at the drain and at the pin, g_in the sink's conductance.
    """
    gm: float
    gmb: float
    gds: float
    c_gs: float = 0.0
    c_gd: float = 0.0
    c_gb: float = 0.0
    c_c: float = 0.0
    c_out: float = 0.0
    c_in: float = 0.0
    g_in: float = 0.0

    def divider(self):
        """Gate voltage over the pin voltage and over the drain voltage, from the capacitive divider."""
        total = self.c_c + self.c_gs + self.c_gd + self.c_gb
        if total <= 0:
            return 0.0, 0.0
        return (self.c_gs - self.c_c) / total, self.c_gd / total

    def gain(self, y_node, f):
        """Drain over pin voltage for the admittance that the drain sees besides the device."""
        alpha, beta = self.divider()
        omega = 2 * np.pi * np.asarray(f, float)
        forward = self.gm * (1 - alpha) + self.gmb + self.gds + 1j * omega * self.c_gd * alpha
        return forward / (y_node + self.gds + self.gm * beta + 1j * omega * self.c_gd * (1 - beta))

    def admittance(self, gain, f):
        """Pin current over pin voltage, one side, for a drain gain."""
        alpha, beta = self.divider()
        omega = 2 * np.pi * np.asarray(f, float)
        gate = alpha + beta * gain
        return (self.g_in + 1j * omega * self.c_in + self.gm * (1 - alpha) + self.gmb + self.gds
                - (self.gm * beta + self.gds) * gain + 1j * omega * self.c_gs * (1 - gate)
                + 1j * omega * self.c_c * (1 + gate))


@dataclass(frozen=True)
class Tank:
    """Per-side passive and fixed parts of the core at one corner."""
    c_a: float
    c_b: float
    g_a: float
    g_b: float
    idd_fixed: float = 0.0


def node_admittances(tank, unit, band, f):
    """Admittances of nodes A and B, and the transfers between them, with the units of band n on."""
    on = units_on(band)
    off = UNITS - on
    omega = 2 * np.pi * np.asarray(f, float)

    def total(key):
        return on * unit.at("on", key, f) + off * unit.at("off", key, f)

    y_a = tank.g_a + 1j * omega * tank.c_a + total("aa")
    y_b = tank.g_b + 1j * omega * tank.c_b + total("bb")
    return y_a, y_b, total("ab"), total("ba")


def response(tank, unit, stage, band, f):
    """Differential voltage gain from the input pins to A, and the differential input impedance."""
    y_a, y_b, y_ab, y_ba = node_admittances(tank, unit, band, f)
    gain = stage.gain(y_a - y_ab * y_ba / y_b, f)
    return gain, 2 / stage.admittance(gain, f)


def coupling_conductance(f, c_a, c_b, g1, g2, c_c, r_bias, c_gate=0.0, gates=1):
    """Conductance that an AC-coupled gyrator puts on A besides C_A.

    Each transconductor input is a high-pass of c_c into the gate, biased through r_bias, so it leads by
    about atan(f_hp / f) and loads its node with about 1 / r_bias. Around the gyrator the lead turns into a
    conductance near 4 pi f_hp C_A, and the load at B counts C_A / C_B times.
    """
    omega = 2 * np.pi * np.asarray(f, float)
    high_pass = 1j * omega * r_bias * c_c / (1 + 1j * omega * r_bias * (c_c + c_gate))
    load = gates * 1j * omega * c_c * (1 - high_pass)
    reflected = g1 * g2 * high_pass ** 2 / (1j * omega * c_b + load)
    return np.real(load + reflected)


def band_figures(tank, unit, stage, band, f_bp1):
    """f_BP, gain, -3 dB bandwidth and Re(Z_IN) of one band, found as the benches find them."""
    centre = band * f_bp1
    low, high = SWEEP[0] * centre, SWEEP[1] * centre
    count = int(round(math.log10(high / low) * POINTS_PER_DECADE)) + 1
    f = np.geomspace(low, high, count)
    gain, z_in = response(tank, unit, stage, band, f)
    return figures_from_sweep(f, gain, z_in, centre)


def figures_from_sweep(f, gain, z_in, centre):
    f, gain, z_in = np.asarray(f, float), np.asarray(gain, complex), np.asarray(z_in, complex)
    if f.ndim != 1 or f.size < 3 or gain.shape != f.shape or z_in.shape != f.shape or np.any(np.diff(f) <= 0):
        raise ModelError("a sweep needs rising frequencies and a gain and an impedance at each")
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(z_in))):
        raise ModelError("the sweep holds a value that is not a number")
    window = (f >= WINDOW[0] * centre) & (f <= WINDOW[1] * centre)
    phase = np.angle(gain)
    f_bp = None
    indices = np.nonzero(window)[0]
    for index in indices[:-1]:
        if phase[index] >= 0 > phase[index + 1]:
            fraction = phase[index] / (phase[index] - phase[index + 1])
            f_bp = f[index] + fraction * (f[index + 1] - f[index])
            break
    if f_bp is None:
        raise ModelError(f"the phase does not fall through zero between {WINDOW[0] * centre / 1e6:.0f} and "
                         f"{WINDOW[1] * centre / 1e6:.0f} MHz")
    magnitude = np.abs(gain)
    peak = magnitude[window].max()
    edge = peak / math.sqrt(2)
    rising = [i for i in range(f.size - 1) if magnitude[i] < edge <= magnitude[i + 1]]
    falling = [i for i in range(f.size - 1) if magnitude[i] >= edge > magnitude[i + 1]]
    if not rising or not falling:
        raise ModelError("the gain does not cross its -3 dB level on both sides within the sweep")

    def cross(i):
        fraction = (edge - magnitude[i]) / (magnitude[i + 1] - magnitude[i])
        return f[i] + fraction * (f[i + 1] - f[i])

    f_low, f_high = cross(rising[0]), cross(falling[-1])
    at_bp = np.interp(f_bp, f, magnitude)
    r_in = np.interp(f_bp, f, z_in.real)
    return {"fbp_mhz": f_bp / 1e6, "gain_db": 20 * math.log10(at_bp), "bw_mhz": (f_high - f_low) / 1e6,
            "rin_ohm": float(r_in), "fbp_err_pct": (f_bp / centre - 1) * 100}


def losses(tank, unit, stage, band, f):
    """Conductances a side at A at one frequency: the tank's own, the units' at A and what B reflects."""
    y_a, y_b, y_ab, y_ba = node_admittances(tank, unit, band, f)
    on = units_on(band)
    units_a = on * unit.at("on", "aa", f) + (UNITS - on) * unit.at("off", "aa", f)
    return {"tank_ms": tank.g_a * 1e3, "units_ms": float(np.real(units_a)) * 1e3,
            "reflected_ms": float(np.real(-y_ab * y_ba / y_b)) * 1e3, "input_ms": stage.gds * 1e3}


def supply_current(tank, unit, band):
    on = units_on(band)
    return tank.idd_fixed + on * unit.idd_on + (UNITS - on) * unit.idd_off


def worst(values, sense):
    """Key of the least (sense 'min') or greatest (sense 'max') value of a mapping."""
    if not values:
        raise ModelError("nothing to pick a worst value from")
    if sense not in ("min", "max"):
        raise ModelError(f"unknown sense {sense!r}")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ModelError(f"value of {key} is not a number: {value!r}")
    pick = min if sense == "min" else max
    return pick(values, key=lambda key: values[key])


# operating point of the common-gate stage from the gm/ID tables

def _solve(function, low, high, target, rising=True, steps=60):
    for _ in range(steps):
        middle = (low + high) / 2
        below = function(middle) < target
        low, high = (middle, high) if below == rising else (low, middle)
    return (low + high) / 2


def input_stage(sizes, bias, process, temp, vdd, v_node):
    """Small-signal parts of one side of the common-gate stage at a corner, for a fixed current and gate bias."""
    gate, sink, source = sizes["gate"], sizes["sink"], sizes["source"]
    current, v_gate = bias["i_input"], bias["vcg"]

    def gate_point(v_source):
        return gmid.density("sg13_lv_nmos", process, temp, gate["l"], v_node - v_source, v_source,
                            vgs=v_gate - v_source)

    # the source node settles where the device carries the sink's current
    v_source = _solve(lambda v: gate_point(v)["id"] * gate["w"], 0.05, min(0.6, v_gate - 0.05), current,
                      rising=False)
    point = gate_point(v_source)
    if abs(point["id"] * gate["w"] / current - 1) > 0.01:
        raise ModelError(f"the common-gate device cannot carry {current * 1e3:.2f} mA at {process} {temp:g} C")

    def at_current(device, size, vds):
        vgs = _solve(lambda v: gmid.density(device, process, temp, size["l"], vds, vgs=v)["id"] * size["w"],
                     0.2, 1.1, current)
        return gmid.density(device, process, temp, size["l"], vds, vgs=vgs)

    sink_point = at_current("sg13_lv_nmos", sink, v_source)
    source_point = at_current("sg13_lv_pmos", source, vdd - v_node)
    w = gate["w"]

    # the source junction is taken equal to the drain junction, C_dd less C_gd
    junction = (point["cdd"] - point["cgd"]) * w
    stage = InputStage(gm=point["gm"] * w, gmb=point["gmb"] * w, gds=point["gds"] * w, c_gs=point["cgs"] * w,
                       c_gd=point["cgd"] * w, c_gb=(point["cgg"] - point["cgs"] - point["cgd"]) * w,
                       c_c=sizes.get("c_c", 0.0), c_out=junction + source_point["cdd"] * source["w"],
                       c_in=junction + sink_point["cdd"] * sink["w"], g_in=sink_point["gds"] * sink["w"])
    return stage, {
        "v_source": v_source, "vgs": v_gate - v_source, "vdsat": point["vdsat"],
        "sink_vdsat": sink_point["vdsat"], "source_vdsat": source_point["vdsat"],
        "g_source": source_point["gds"] * source["w"]}
