# outputtanksizer command line
import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import (benches, compression, core, describing, design_file, gmid, kit, levers, model, netlist, parasitics,
               sizing, spice, study, targets, unit_cell, waveforms)
from .layout import check
from .layout.check import CheckError
from .layout.draw import LayoutError

BUILD = netlist.BUILD


def cmd_netlist(args):
    cand = benches.class_ab(core.built_unit())
    paths = study.write_views(cand) + benches.write(cand) + core.write(design_file.load())
    for path in paths:
        print(f"wrote {path.relative_to(netlist.ROOT)}")


def cmd_layout(args):
    from .layout import build
    for path in build.write_all(core.built_unit()["sizes"]):
        print(f"wrote {path.relative_to(netlist.ROOT)}")
    if getattr(args, "fit", True):
        for path in parasitics.write_cells():
            print(f"wrote {path.relative_to(netlist.ROOT)}")


def cmd_check(args):
    failed = check.run(args.gds, args.netlists)
    if failed:
        raise CheckError(f"{failed} of {len(args.gds)} GDS files failed the layout check")


def cmd_build(args):
    cmd_netlist(args)
    cmd_layout(args)


def cmd_bench(args):
    bench = benches.BENCHES[args.name]
    expected = bench.figures
    corners = [kit.corner(name) for name in args.corner or kit.spec_corners()]
    results = spice.run_many(benches.simulations(args.name, corners), BUILD / "bench" / args.name)
    print(f"{args.name} on the schematic of {bench.cell}")
    print(f"{'corner':8s}" + "".join(f"{figure:>12s}" for figure in expected))
    for name, figures in results.items():
        print(f"{name:8s}" + "".join(f"{figures[figure]:12.4g}" for figure in expected))


def cmd_size(args):
    target_table = targets.read(Path(args.targets))
    design = sizing.size(target_table, unit_cell.read_choices(Path(args.choices)))
    print(report_design(design))
    print(f"wrote {design_file.write(design, Path(args.output))}")


def report_design(design):
    values, bias = design["values"], design["bias"]
    lines = [f"C_A {values['c_a_ext_pf']:.3f} pF beside the units ({values['c_a_total_pf']:.3f} pF in all), "
             f"C_B {values['c_b_ext_pf']:.3f} pF ({values['c_b_total_pf']:.3f} pF), C_B/C_A {values['ratio']:.3f}",
             f"R_L {values['r_load_ohm']:.1f} ohm a side, common-gate current {bias['i_input'] * 1e3:.3f} mA a side",
             f"{'view':10s} {'corner':8s} {'band':>4s} {'f_BP MHz':>9s} {'gain dB':>8s} {'B MHz':>7s} "
             f"{'R_IN ohm':>8s} {'I mA':>6s}"]
    for view, corners in design["prediction"].items():
        for corner, bands in corners.items():
            for band, row in bands.items():
                lines.append(f"{view:10s} {corner:8s} {band:>4s} {row['fbp_mhz']:9.1f} {row['gain_db']:8.2f} "
                             f"{row['bw_mhz']:7.1f} {row['rin_ohm']:8.1f} {row['idd_ma']:6.2f}")
    for view, picks in design["worst"].items():
        lines.append(f"{view}: " + ", ".join(f"{name.replace('_', ' ')} {pick['value']:g} at {pick['where']}"
                                             for name, pick in picks.items()))
    return "\n".join(lines)


def cmd_parasitics(args):
    if args.step == "fit":
        parasitics.make_fit()
        return
    if args.step == "sizes":
        rows = parasitics.size_table()
        print(f"{'size':10s} {'role':9s} {'G_m1 mS sch/ext/fit':>22s} {'C_A fF sch/ext/fit':>22s} "
              f"{'k xa_np sch/ext/fit':>22s}")
        for name, row in rows.items():
            views = [row[view] for view in ("schematic", "extracted", "fitted")]
            print(f"{name:10s} {row['role']:9s} " + " ".join(
                "/".join(f"{view[figure]:.4g}" for view in views).rjust(22)
                for figure in ("gm1_b7_ms", "c_a_on_ff", "k_xa_np")))
        path = parasitics.WORK / "sizes.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(rows, indent=1) + "\n")
        print(f"wrote {path}")
        return
    if args.step == "split":
        parasitics.extract(["unit_ab"])
        result = parasitics.split(core.built_unit(), parasitics.EXTRACTED / "unit_ab.spice")
        for row in result["steps"]:
            added = "" if row["added_a_ff"] is None else f"  {row['added_a_ff']:+8.2f} {row['added_b_ff']:+8.2f}"
            print(f"{row['step']:32s} {row['a_ff']:8.2f} {row['b_ff']:8.2f}{added}  G_m1 {row['gm1_ms']:.4f} mS")
        for net, row in result["nets"].items():
            print(f"{net:8s} wiring {row['wiring_ff']:7.2f} fF, at A {row['share_a_ff']:+7.2f}, at B "
                  f"{row['share_b_ff']:+7.2f} fF")
        path = parasitics.WORK / "split.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1) + "\n")
        print(f"wrote {path}")
        return
    results = parasitics.held_out(corners=tuple(args.corner or parasitics.CORNERS))
    missed = report_held_out(results)
    path = parasitics.WORK / "held_out.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")
    print(f"wrote {path.relative_to(netlist.ROOT)}")
    if missed:
        raise parasitics.ParasiticError(f"{missed} figures of the sizes left out miss the fit's acceptance")


def report_held_out(results):
    """Print the predicted against the extracted figures; the count of misses."""
    missed = 0
    for name, result in results.items():
        for corner, errors in result["errors"].items():
            worst = {}
            for figure, error in errors.items():
                kind = figure.split("_")[0] if not figure.startswith("c_") else "c"
                if kind not in worst or abs(error) > abs(worst[kind][1]):
                    worst[kind] = (figure, error)
            print(f"{name} {corner:8s} " + "  ".join(f"{figure} {error * 100:+.2f} %"
                                                      for figure, error in worst.values()))
        for miss in result["misses"]:
            print(f"MISS  {name} {miss}")
        missed += len(result["misses"])
    print(f"{missed} figures miss the acceptance" if missed else "every figure within the acceptance")
    return missed


def fail_on_errors(results):
    failed = [key for key, figures in results.items() if "error" in figures]
    if failed:
        raise spice.SimulationError(f"{len(failed)} runs failed, the first {failed[0]}: "
                                    f"{results[failed[0]]['error']}")


def cmd_core(args):
    design = design_file.load()
    bands = tuple(args.band or targets.BANDS)
    if (args.temp is not None or args.units != "schematic") and args.bench != "startup":
        raise sizing.SizingError("--temp and --units apply to the startup bench only")
    if args.bench == "startup":
        corners = args.corner or list(sizing.CORNERS)
        work = BUILD / ("core" if args.temp is None else f"core_{args.temp:g}C") / args.units
        results = core.run(design, corners, work=work, workers=args.workers, name="startup", bands=bands,
                           temp=args.temp, units=args.units)
        for corner in corners:
            shown = corner if args.temp is None else f"{corner} at {args.temp:g} C"
            print(f"startup on the schematic of bpamp with {args.units} units at {shown}, trimmed at band "
                  f"{targets.TRIM_BAND}")
            print(core.startup_table(results, corner, bands))
        fail_on_errors(results)
        return
    if args.bench == "tran":
        if args.limit is not None:
            raise sizing.SizingError("--limit compares the model's ac figures and does not apply to tran")
        results = core.run(design, args.corner or list(sizing.CORNERS), workers=args.workers, name="tran",
                           bands=bands)
        for corner in args.corner or sizing.CORNERS:
            print(f"tran on the schematic of bpamp at {corner}, trimmed at band {targets.TRIM_BAND}")
            print(core.tran_table(results, corner, bands))
        fail_on_errors(results)
        return
    if bands != targets.BANDS:
        raise sizing.SizingError("--band applies to the tran and startup benches only")
    results = core.run(design, args.corner or list(sizing.CORNERS), workers=args.workers, name=args.bench)
    for corner in args.corner or sizing.CORNERS:
        print(f"{args.bench} on the schematic of bpamp at {corner}, model on the {core.PREDICT_VIEW} units")
        print(core.table(design, results, corner))
    if args.limit is None:
        fail_on_errors(results)
        return
    failed = [key for key, figures in results.items() if "error" in figures]

    # a run that gives no figure counts against the model as well
    outside = [f"{key}: {results[key]['error']}" for key in failed]
    measured = {key: value for key, value in results.items() if key not in failed}
    if measured:
        outside += core.disagreements(design, measured, args.limit)
    for line in outside:
        print(f"FAIL  {line}")
    if outside:
        raise sizing.SizingError(f"model disagrees with ngspice by more than {args.limit:g} % or gives no "
                                 f"figure in {len(outside)} cases")
    print(f"PASS  every figure within {args.limit:g} % of ngspice")


def cmd_steady(args):
    design = design_file.load()
    output = Path(args.output or core.STEADY_CASES / f"tran_steady_{args.corner}_b{args.band}.json")
    print(f"tran bench at {args.corner}, band {args.band}, against long runs of {args.duration * 1e6:g} us")
    record, log = core.steady(design, args.corner, args.band, BUILD / "steady" / f"{args.corner}_b{args.band}",
                              workers=args.workers, duration=args.duration)
    differences = core.steady_differences(record)
    print(f"bench: 1 dB at {record['bench']['p1db_mv']:.3f} mV, output phase {record['bench']['p1db_phase_deg']:.2f} "
          f"deg, {record['bench']['steps']} judged steps")
    print(f"long runs: 1 dB at {record['long']['p1db_mv']:.3f} mV, output phase "
          f"{record['long']['p1db_phase_deg']:.2f} deg")
    for step in record["long"]["steps"]:
        print(f"  {step['vin_mv']:8.3f} mV  {step['gain_db']:8.4f} dB  {step['phase_deg']:7.2f} deg  last windows "
              f"{step['drift_db']:+.4f} dB, {step['drift_mv']:.3f} mV apart")
    print(f"step at the point against the long run: gain {differences['gain_db']:+.4f} dB, slow nodes "
          f"{differences['early_mv']:+.3f} mV ({differences['early_node']}) at the first window and "
          f"{differences['late_mv']:+.3f} mV ({differences['late_node']}) at the last")
    output.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    print(f"wrote {output}")
    log_path = output.with_name(f"tran_{args.corner}_b{args.band}.log")
    log_path.write_text(log)
    print(f"wrote {log_path}, the bench's log")


def cmd_compression(args):
    design = design_file.load()
    records = compression.load_records(Path(args.records))
    corners = args.corner or list(sizing.CORNERS)
    missing = [corner for corner in corners if corner not in records]
    if missing:
        raise model.ModelError(f"{args.records} holds no unit record at {', '.join(missing)}")
    results = core.run(design, corners, work=BUILD / "compression", workers=args.workers, name="tran",
                       bands=(args.band,))
    rows = {}
    for corner in corners:
        figures = results[f"tran_{corner}_b{args.band}"]
        if "error" in figures:
            raise spice.SimulationError(f"tran at {corner}, band {args.band}: {figures['error']}")
        if figures["p1db_bound"]:
            raise model.ModelError(f"the core does not compress by 1 dB at {corner} up to {figures['p1db_mv']} mV")
        tank = compression.core_tank(design, records[corner], figures["rin_ohm"], band=args.band)
        calibration = compression.calibrate(records[corner], tank, figures["gain_db_1"], figures["p1db_mv"])
        rows[corner] = {"core_gain_db": figures["gain_db_1"], "core_p1db_mv": figures["p1db_mv"],
                        "rin_ohm": figures["rin_ohm"], "rest_ms": tank.rest * 1e3,
                        "before_gain_db": calibration.before.gain_db, "before_p1db_mv": calibration.before.p1db_mv,
                        "before_above_mv": calibration.before.above_mv,
                        "offset_ms": calibration.offset * 1e3, "kappa": calibration.kappa,
                        "after_p1db_mv": calibration.after.p1db_mv}
    print(f"band-{args.band} compression of the schematic core against the model from {args.records}")
    print(f"{'corner':8s} {'core dB':>8s} {'core mV':>8s} {'model dB':>9s} {'model mV':>9s} {'error %':>8s} "
          f"{'offset mS':>10s} {'kappa':>6s} {'after mV':>9s}")
    for corner, row in rows.items():
        if row["before_p1db_mv"] is None:
            before, error = f">{row['before_above_mv']:.2f}", "-"
        else:
            before = f"{row['before_p1db_mv']:.2f}"
            error = f"{(row['before_p1db_mv'] / row['core_p1db_mv'] - 1) * 100:+.1f}"
        print(f"{corner:8s} {row['core_gain_db']:8.2f} {row['core_p1db_mv']:8.2f} {row['before_gain_db']:9.2f} "
              f"{before:>9s} {error:>8s} {row['offset_ms']:+10.3f} {row['kappa']:6.3f} {row['after_p1db_mv']:9.2f}")
    path = BUILD / "compression" / f"band{args.band}.json"
    path.write_text(json.dumps(rows, indent=1, sort_keys=True) + "\n")
    print(f"wrote {path.relative_to(netlist.ROOT)}")


def cmd_tables(args):
    summary = gmid.build(workers=args.workers)
    line = f"{summary['tables']} tables: {summary['runs']} swept, {summary['skipped']} up to date"
    if summary["runs"]:
        line += f", {summary['seconds']:.1f} s on {summary['workers']} workers"
    print(line)
    if args.plot:
        gmid.plot()
    if args.accuracy:
        corners = list(kit.spec_corners().values())
        rows = gmid.accuracy(corners, args.accuracy, BUILD / "gmid" / "accuracy")
        print(gmid.accuracy_report(rows))


def cmd_study(args):
    if args.tank_check:
        result = study.tank_check(benches.class_ab(core.built_unit()), workers=args.workers)
        print(f"study tank at {result['corner']}, band {result['band']}, on the schematic of the design's unit")
        print(f"bench, 30 ns of settling and a 10 mV reference: 1 dB at {result['bench_mv']:.2f} mV")
        print(f"long runs of {result['settle_s'] * 1e6:g} us and a {result['long_steps'][0][0]:g} mV reference: "
              f"1 dB at {result['long_mv']:.2f} mV")
        for drive, gain in result["long_steps"]:
            print(f"  {drive:8.3f} mV  {gain:8.4f} dB")
        settling = result["settling"]
        print(f"at {settling['drive_mv']:.3f} mV the gain after three quarters of the settling was "
              f"{settling['shorter_gain_db'] - settling['gain_db']:+.4f} dB off the long run's")
        result["generator"] = "outputtanksizer study --tank-check (the design's unit in the study's tank, schematic)"
        path = Path(args.output or core.STEADY_CASES / f"study_tank_check_{result['corner']}_b{result['band']}.json")
        path.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
        print(f"wrote {path}")
        return
    if args.choose and not args.candidate:
        results = json.loads((study.WORK / "results.json").read_text())
    else:
        results = study.run(args.candidate, workers=args.workers, samples=args.samples)
        print(f"wrote {(study.WORK / 'results.json').relative_to(netlist.ROOT)}")
    print(study.report(results["summary"], results["candidates"]))
    if args.choose:
        print(f"wrote {study.write_choice(results, args.choose).relative_to(netlist.ROOT)}")


def cmd_unitdf(args):
    work = describing.WORK if args.band == describing.BAND else describing.WORK / f"band{args.band}"
    results = describing.run(args.corner or describing.CORNERS, workers=args.workers, work=work, band=args.band)
    print(f"wrote {(work / 'results.json').relative_to(netlist.ROOT)}")
    print(describing.table(results))


def cmd_levers(args):
    corners = args.corner or list(levers.CORNERS)
    if args.unitdf:
        results = levers.describe(args.lever, corners=corners, workers=args.workers)
        for name in args.lever or results:
            if "unitdf" in results.get(name, {}):
                print(f"unit_df of {name}")
                print(describing.table(results[name]["unitdf"]))
        print(f"wrote {(levers.WORK / 'results.json').relative_to(netlist.ROOT)}")
        return
    results = levers.run(args.lever, corners=corners, workers=args.workers)
    print(levers.table(results))
    print(f"wrote {(levers.WORK / 'results.json').relative_to(netlist.ROOT)} and table.txt")
    failed = [name for name, entry in results.items() if "error" in entry]
    if failed:
        raise levers.LeverError(f"{len(failed)} levers could not be built, the first {failed[0]}: "
                                f"{results[failed[0]]['error']}")


def cmd_post(args):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise study.StudyError("SIGNOFF_DIR is not set; the post step runs under signoff")
    figures = core.post(folder) if args.bench == "tran" else study.post(args.bench, folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def cmd_steptime(args):
    from . import steptime
    result = steptime.measure(Path(args.netlist), BUILD / "steptime", cycles=args.cycles)
    print(json.dumps(result, indent=2))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="outputtanksizer", description="Sizes and draws the bpamp blocks on SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)
    sizer = commands.add_parser("size", help="size the amplifier core for a target table")
    sizer.add_argument("targets", nargs="?", default=str(targets.TARGETS))
    sizer.add_argument("--choices", default=str(unit_cell.CHOICES))
    sizer.add_argument("--output", default=str(design_file.DESIGN))
    sizer.set_defaults(run=cmd_size)
    fit = commands.add_parser("parasitics", help="fit the unit's parasitic model, judge it on the sizes left out, or split the wiring of the design's unit")
    fit.add_argument("step", choices=("fit", "check", "sizes", "split"))
    fit.add_argument("--corner", action="append", choices=parasitics.CORNERS)
    fit.set_defaults(run=cmd_parasitics)
    core_bench = commands.add_parser("core", help="run a core bench (ac, predict, tran or startup) on the schematic")
    core_bench.add_argument("--bench", choices=core.BENCHES, default="ac")
    core_bench.add_argument("--corner", action="append", choices=sizing.CORNERS)
    core_bench.add_argument("--band", action="append", type=int, choices=targets.BANDS,
                            help="a band of the tran or startup bench (default: all)")
    core_bench.add_argument("--temp", type=float, help="the startup bench at this temperature in C, the corner's "
                                                       "process and supply kept (a crossing of the corners)")
    core_bench.add_argument("--units", choices=("schematic", "extracted"), default="schematic",
                            help="the startup bench with the schematic unit or with unit_ab from signoff extract")
    core_bench.add_argument("--workers", type=int, help="simultaneous ngspice runs (default: one a core)")
    core_bench.add_argument("--limit", type=float, metavar="PCT",
                            help="fail when a model figure is further than PCT %% from ngspice")
    core_bench.set_defaults(run=cmd_core)
    calibrate = commands.add_parser("compression", help="the compression model against the core's tran, calibrated")
    calibrate.add_argument("--records", default=str(BUILD / "unitdf" / "results.json"),
                           help="the unit_df records of the unit (outputtanksizer unitdf)")
    calibrate.add_argument("--corner", action="append", choices=sizing.CORNERS)
    calibrate.add_argument("--band", type=int, default=7, choices=targets.BANDS)
    calibrate.add_argument("--workers", type=int, help="simultaneous ngspice runs (default: one a core)")
    calibrate.set_defaults(run=cmd_compression)
    steady = commands.add_parser("steady", help="the core's tran bench at one corner and band against long runs "
                                                 "from t = 0, written as a test record")
    steady.add_argument("--corner", default="tt", choices=sizing.CORNERS)
    steady.add_argument("--band", type=int, default=7, choices=targets.BANDS)
    steady.add_argument("--duration", type=float, default=core.STEADY_DURATION, help="length of a long run, s")
    steady.add_argument("--output", help="the record (default tests/cases/tran_steady_CORNER_bBAND.json)")
    steady.add_argument("--workers", type=int, help="simultaneous ngspice runs (default: one a core)")
    steady.set_defaults(run=cmd_steady)
    commands.add_parser("netlist", help="render the cell netlists and benches").set_defaults(run=cmd_netlist)
    for name, text in (("layout", "draw the GDS of every cell"), ("build", "netlists and layouts of every cell")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--no-fit", dest="fit", action="store_false",
                             help="leave out the unit at the sizes of its parasitic fit")
        command.set_defaults(run=cmd_layout if name == "layout" else cmd_build)
    layout_check = commands.add_parser("check", help="guard rings, n-well rings, dummies and port labels in GDS files")
    check.arguments(layout_check)
    layout_check.set_defaults(run=cmd_check)
    bench = commands.add_parser("bench", help="run one bench on the schematic at every corner")
    bench.add_argument("name", choices=sorted(benches.BENCHES))
    bench.add_argument("--corner", action="append")
    bench.set_defaults(run=cmd_bench)
    tables = commands.add_parser("tables", help="gm/ID tables of both devices at every corner of cornerMOSlv")
    tables.add_argument("--plot", action="store_true", help="also write the gm/ID design charts")
    tables.add_argument("--accuracy", type=int, default=0, metavar="N",
                        help="compare the lookup with ngspice at N off-grid points per device and corner")
    tables.add_argument("--workers", type=int, help="simultaneous ngspice runs (default: one a core)")
    tables.set_defaults(run=cmd_tables)
    large = commands.add_parser("study", help="large-signal study of the unit candidates at tt, ss_hot and ff_cold")
    large.add_argument("--candidate", action="append", help="a candidate of design/study.toml (default: all)")
    large.add_argument("--workers", type=int, help="simultaneous ngspice runs (default: one a core)")
    large.add_argument("--samples", type=int, default=study.SAMPLES, help="mismatch samples of the node-B offset")
    large.add_argument("--choose", metavar="NAME", help="record NAME as the chosen unit in design/study.json")
    large.add_argument("--tank-check", action="store_true",
                       help="the design's unit in the tank bench at tt, band 7, against long runs from t = 0")
    large.add_argument("--output", help="the tank check's record (default tests/cases/study_tank_check_tt_b7.json)")
    large.set_defaults(run=cmd_study)
    unitdf = commands.add_parser("unitdf", help="large-signal conductance of the unit driven as in the band-1 or band-7 "
                                               "gyrator, at tt, ss_hot and ff_cold")
    unitdf.add_argument("--corner", action="append", choices=describing.CORNERS)
    unitdf.add_argument("--band", type=int, default=describing.BAND, choices=describing.BANDS,
                        help="the band whose f_BP drives the unit (default: 7)")
    unitdf.add_argument("--workers", type=int, help="simultaneous ngspice runs (default: one a core)")
    unitdf.set_defaults(run=cmd_unitdf)
    lever = commands.add_parser("levers", help="core tran of the band-7 compression levers of design/levers.toml")
    lever.add_argument("--lever", action="append", help="a lever of design/levers.toml (default: all)")
    lever.add_argument("--corner", action="append", choices=levers.CORNERS)
    lever.add_argument("--unitdf", action="store_true",
                       help="run the unit_df bench on each lever's unit instead of the core tran")
    lever.add_argument("--workers", type=int, help="simultaneous ngspice runs (default: one a core)")
    lever.set_defaults(run=cmd_levers)
    post = commands.add_parser("post", help="figures of a study run under signoff, from $SIGNOFF_DIR")
    post.add_argument("bench", choices=["tank", "kick", "tran"])
    post.set_defaults(run=cmd_post)
    steptime = commands.add_parser("steptime", help="cost of a transient step on an extracted unit_ab")
    steptime.add_argument("--netlist", default="build/extracted/unit_ab.spice")
    steptime.add_argument("--cycles", type=int, default=20)
    steptime.set_defaults(run=cmd_steptime)
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        args.run(args)
    except (kit.KitError, spice.SimulationError, LayoutError, gmid.TableError, study.StudyError, CheckError,
            sizing.SizingError, targets.TargetError, model.ModelError, describing.DescribingError,
            levers.LeverError, parasitics.ParasiticError, unit_cell.UnitError, design_file.DesignError,
            waveforms.WaveformError, core.CoreError, benches.BenchError) as error:
        print(f"outputtanksizer: {error}", file=sys.stderr)
        return 1
    print(f"done in {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0
