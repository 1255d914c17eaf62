# Netlist and benches of the amplifier core
from pathlib import Path

from . import kit, model, netlist, sizing, spice, study

BENCHES = ("ac", "predict", "tran")
FIGURES = ("idd_ma", "fbp_mhz", "gain_db", "bw_mhz", "rin_ohm", "fbp_err_pct")
TRAN_FIGURES = ("iref_ua", "trim_runs", "trim_err_pct", "idd_ma", "fbp_mhz", "gain_db", "rin_ohm", "gain_db_1",
                "gain_db_2")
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


def run(design, corners, work=netlist.BUILD / "core", workers=None, name="ac", bands=model.BANDS):
    jobs = simulations(design, [kit.corner(corner) for corner in corners], bands=bands, name=name)
    results = spice.run_many(jobs, Path(work), workers, keep_errors=True)
    if name == "tran":
        for figures in results.values():
            if "error" not in figures:
                try:
                    figures.update(compression(figures))
                except sizing.SizingError as error:
                    figures["error"] = str(error)
    return results


def tran_table(results, corner, bands=model.BANDS):
    """Trimmed current, band, gain and 1 dB compression of every band at one corner, as text."""
    lines = [f"{'band':>4s} {'I_ref uA':>9s} {'I mA':>7s} {'f_BP MHz':>9s} {'gain dB':>8s} {'P1dB mV':>8s}"]
    for band in bands:
        figures = results.get(f"tran_{corner}_b{band}") or {"error": "no result"}
        if "error" in figures:
            lines.append(f"{band:4d} simulation failed: {figures['error']}")
            continue
        bound = ">" if figures["p1db_bound"] else " "
        lines.append(f"{band:4d} {figures['iref_ua']:9.2f} {figures['idd_ma']:7.2f} {figures['fbp_mhz']:9.1f} "
                     f"{figures['gain_db']:8.2f} {bound}{figures['p1db_mv']:7.1f}")
    return "\n".join(lines)


def compression_steps(figures, amplitudes=TRAN_AMPLITUDES, step=study.COMPRESSION_DB):
    """Inputs and gains of a tran run, which stops after the first gain that is step dB down."""
    inputs, gains = [], []
    for index, amplitude in enumerate(amplitudes, 1):
        gain, printed = figures.get(f"gain_db_{index}"), figures.get(f"vin_mv_{index}")
        if gain is None:
            break
        if printed is None or abs(printed - amplitude) > 1e-9 * amplitude:
            raise sizing.SizingError(f"step {index} of the tran run drove {printed} mV, not {amplitude} mV")
        inputs.append(amplitude)
        gains.append(gain)
        if index > 1 and gains[0] - gain >= step:
            return inputs, gains, True
    if len(gains) < 2:
        raise sizing.SizingError(f"the tran run gives {len(gains)} amplitude steps, too few for a 1 dB point")
    if len(gains) < len(amplitudes):
        raise sizing.SizingError(f"the tran run stops after {len(gains)} steps without a gain {step:g} dB down")
    return inputs, gains, False


def compression(figures, amplitudes=TRAN_AMPLITUDES):
    """1 dB compression of a tran run, mV rms; when the last step is still within 1 dB, that step as a bound."""
    inputs, gains, compressed = compression_steps(figures, amplitudes)
    if not compressed:
        return {"p1db_mv": float(inputs[-1]), "p1db_bound": 1.0}
    return {"p1db_mv": study.compression_point(inputs, gains), "p1db_bound": 0.0}


def post(folder):
    """Figures that signoff's post step adds to a tran run, from the run's log."""
    log = Path(folder) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise sizing.SizingError(f"cannot read {log}: {error}") from None
    try:
        return compression(spice.parse_log(text, ("gain_db_1",)))
    except (sizing.SizingError, spice.SimulationError) as error:
        raise sizing.SizingError(f"{log}: {error}") from None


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
    cand["c_a"] = design["unit"]["c_a"]
    return in_tank(design, cand)


def in_tank(design, cand):
    """A unit in the tank of a design: its external capacitors, R_L and R_IN."""
    core = design["core"]
    cand["tank"] = {**cand["tank"], "c_a": core["c_a"]["w"], "c_b": core["c_b"]["w"], "r_load": core["r_load"],
                    "r_in": design["target_r_in"]}
    return cand
