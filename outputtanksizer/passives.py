# Drawn sizes of rppd and cap_cmim
RPPD_KAPPA = 1.85          # bend factor of the kit's rppd model
RPPD_POLY_SPACE = 0.18e-6  # ps of the rppd PCell
RPPD_HEAD = 35e-6          # ohm m, contact resistance rzspec of rppd
RPPD_SHEET = 260.0         # ohm/sq, rsh_rppd at res_typ
RPPD_DELTA_W = 0.006e-6
MIM_AREA = 1.5e-15         # F/um2 of cap_cmim
MIM_EDGE = 40e-18          # F/um of its perimeter


def rppd_length(resistance, width, bends):
    """Segment length of a bent rppd, from the kit model's effective length."""
    weff = width + RPPD_DELTA_W
    ends = 2 * RPPD_HEAD / width
    leff = (resistance - ends) * weff / RPPD_SHEET
    length = (leff - (2 / RPPD_KAPPA * weff + RPPD_POLY_SPACE) * bends) / (bends + 1)
    return round(length / 0.01e-6) * 0.01e-6


def rppd_resistance(resistor):
    """Resistance of a drawn rppd by the same model that rppd_length inverts."""
    width, bends = resistor["w"], resistor["b"]
    weff = width + RPPD_DELTA_W
    leff = resistor["l"] * (bends + 1) + (2 / RPPD_KAPPA * weff + RPPD_POLY_SPACE) * bends
    return 2 * RPPD_HEAD / width + leff * RPPD_SHEET / weff


def mim_capacitance(side):
    """Capacitance of a square cap_cmim of the given side in metres."""
    return MIM_AREA * (side * 1e6) ** 2 + MIM_EDGE * 4 * side * 1e6
