# Netlist and benches of the amplifier core
from pathlib import Path

from . import kit, model, netlist, sizing, spice, study

BENCHES = ("ac", "predict", "tran")
FIGURES = ("idd_ma", "fbp_mhz", "gain_db", "bw_mhz", "rin_ohm", "fbp_err_pct")
TRAN_FIGURES = ("iref_ua", "trim_runs", "idd_ma", "fbp_mhz", "gain_db", "gain_db_1", "gain_db_2")
PREDICT_FIGURES = FIGURES + ("model_fbp_mhz", "model_gain_db", "model_bw_mhz", "model_rin_ohm", "gain_err_pct",
                             "bw_err_pct", "rin_err_pct")
# signoff judges the schematic of bpamp until its layout exists, so the predict bench holds the model's
# figures on the schematic units
PREDICT_VIEW = "schematic"
AC_POINTS = 400
# differential input of the compression steps, mV rms; the run stops after the first one 1 dB down
TRAN_AMPLITUDES = (10, 20, 30, 40, 50, 60, 70, 85, 100, 120, 150, 200)
TRAN_SETTLE = 20e-9
TRAN_WINDOW = 5e-9
TRAN_MIN_PERIODS = 2


def unit(design):
    """The unit of the design with the capacitance a side that its tank leaves room for."""
    return sizing.design_unit(design, unit_cap=(design["unit"]["cap_a_ff"] * 1e-15,
                                                design["unit"]["cap_b_ff"] * 1e-15))


def cells(design):
    """bpamp with every subcircuit that it instantiates."""
    return netlist.render("core/bpamp.spice.j2", core=design["core"], unit_cells=study.unit_netlist(unit(design)))


def bench(design, name, f_bp1=125e6):
    if name not in BENCHES:
        raise sizing.SizingError(f"unknown core bench {name!r}")
    if name == "tran":
        return netlist.render("core/tran.sp.j2", name=name, design=design, f_bp1=f_bp1, sweep=model.SWEEP,
                              window=model.WINDOW, points=AC_POINTS, trim=True, trim_band=study.TRIM_BAND,
                              amplitudes=TRAN_AMPLITUDES, stop_db=study.COMPRESSION_DB, settle=TRAN_SETTLE,
                              window_time=TRAN_WINDOW, min_periods=TRAN_MIN_PERIODS)
    prediction = design["prediction"][PREDICT_VIEW]["tt"] if name == "predict" else None
    return netlist.render("core/ac.sp.j2", name=name, design=design, f_bp1=f_bp1, sweep=model.SWEEP,
                          window=model.WINDOW, points=AC_POINTS, prediction=prediction, view=PREDICT_VIEW,
                          bands=model.BANDS)


def write(design, cells_folder=netlist.BUILD / "netlist", benches=netlist.BUILD / "benches"):
    paths = []
    Path(cells_folder).mkdir(parents=True, exist_ok=True)
    path = Path(cells_folder) / "bpamp.spice"
    path.write_text(cells(design))
    paths.append(path)
    Path(benches).mkdir(parents=True, exist_ok=True)
    for name in BENCHES:
        path = Path(benches) / f"{name}.sp"
        path.write_text(bench(design, name))
        paths.append(path)
    return paths


def simulations(design, corners, bands=model.BANDS, name="ac"):
    """(key, runnable deck, figures) of a core bench on the schematic, a job per corner and band."""
    circuit, text = cells(design), bench(design, name)
    expected = {"predict": PREDICT_FIGURES, "tran": TRAN_FIGURES}.get(name, FIGURES)
    jobs = []
    for corner in corners:
        for band in bands:
            header = kit.header(corner) + f".param band={band}\n"
            deck = netlist.simulation_deck(f"{name} at {corner.name}, band {band}", corner, circuit, text, header)
            jobs.append((f"{name}_{corner.name}_b{band}", deck, expected))
    return jobs


def run(design, corners, work=netlist.BUILD / "core", workers=None, name="ac"):
    jobs = simulations(design, [kit.corner(corner) for corner in corners], name=name)
    return spice.run_many(jobs, Path(work), workers, keep_errors=True)


def errors(predicted, simulated):
    """Model over simulation less one, in %, for f_BP, gain (on the linear scale), bandwidth and Re(Z_IN)."""
    result = {}
    for key in ("fbp_mhz", "gain_db", "bw_mhz", "rin_ohm"):
        if key not in simulated or key not in predicted:
            raise sizing.SizingError(f"no {key} to compare")
        if key == "gain_db":
            result[key] = (10 ** ((predicted[key] - simulated[key]) / 20) - 1) * 100
        else:
            result[key] = (predicted[key] / simulated[key] - 1) * 100
    return result


def disagreements(design, results, limit, view=PREDICT_VIEW):
    """Every figure of every run whose model error lies outside +-limit %, as text."""
    outside = []
    if not results:
        raise sizing.SizingError("no runs to compare")
    for key, figures in sorted(results.items()):
        name, corner, band = key.split("_", 1)[0], key.split("_", 1)[1].rsplit("_b", 1)[0], key.rsplit("_b", 1)[1]
        if "error" in figures:
            raise sizing.SizingError(f"{key}: {figures['error']}")
        predicted = design["prediction"][view][corner][band]
        for figure, error in errors(predicted, figures).items():
            if abs(error) > limit:
                outside.append(f"{corner} band {band} {figure}: model {predicted[figure]:.3f}, ngspice "
                               f"{figures[figure]:.3f}, {error:+.1f} %")
    return outside


def table(design, results, corner, view=PREDICT_VIEW):
    """Predicted against simulated figures of every band at one corner, as text."""
    predicted = design["prediction"][view][corner]
    lines = [f"{'band':>4s} " + " ".join(f"{label:>27s}" for label in
                                         ("f_BP MHz (model/sim/err%)", "gain dB (model/sim/err%)",
                                          "bandwidth MHz (model/sim/err%)", "Re(Z_IN) ohm (model/sim/err%)"))
             + f" {'I mA (model/sim)':>17s}"]
    for band in model.BANDS:
        figures = results.get(f"ac_{corner}_b{band}") or results.get(f"predict_{corner}_b{band}") or {}
        row = predicted[str(band)]
        if "error" in figures or not figures:
            lines.append(f"{band:4d} simulation failed: {figures.get('error', 'no result')}")
            continue
        cells = []
        for key, error in errors(row, figures).items():
            cells.append(f"{row[key]:9.2f} {figures[key]:9.2f} {error:+7.1f}")
        lines.append(f"{band:4d} " + " ".join(f"{cell:>27s}" for cell in cells)
                     + f" {row['idd_ma']:8.2f} {figures['idd_ma']:8.2f}")
    return "\n".join(lines)


def built_unit(path=sizing.DESIGN):
    """The unit that the build draws: the sized design's, in the design's own tank."""
    design = sizing.load(path)
    cand = unit(design)
    core = design["core"]
    cand["c_a"] = design["unit"]["c_a"]
    cand["tank"] = {**cand["tank"], "c_a": core["c_a"]["w"], "c_b": core["c_b"]["w"], "r_load": core["r_load"],
                    "r_in": design["target_r_in"]}
    return cand
