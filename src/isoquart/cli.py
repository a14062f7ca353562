"""The isoquart command."""

import argparse
import os
import shlex
import sys
from pathlib import Path

from . import bandgap_schematic, loop_schematic, schematic, sizes
from .equations import DesignError
from .fits import FitError
from .kit import KitError
from .plots import PlotError
from .spice import SweepError
from .size import SearchError
from .sizes import SizesError
from .tables import TableError

LIMITS = "signoff/multiplier.limits.toml"
NETLIST = "build/netlist/multiplier_core.spice"
PLOT_CORNERS = ("tt", "ss_hot_low", "ff_cold_high")
PLOT_TEMPS = tuple(float(temp) for temp in range(-40, 126, 15))


def _schematic(args):
    design, bandgap = sizes.load(args.sizes), bandgap_schematic.load(args.bandgap)
    servo = loop_schematic.load(args.servo)
    stale = schematic.write(design, args.folder, check=args.check, source=args.sizes)
    stale += bandgap_schematic.write(bandgap, args.folder, check=args.check, source=args.bandgap)
    stale += loop_schematic.write(servo, args.folder, check=args.check, source=args.servo)
    for path in stale:
        print(f"{'stale' if args.check else 'wrote'} {path}")
    return 1 if args.check and stale else 0


def _export_sizes(args):
    text = sizes.tcl(sizes.load(args.sizes))
    Path(args.tcl).parent.mkdir(parents=True, exist_ok=True)
    Path(args.tcl).write_text(text)
    return 0


def _fit(args):
    from . import equations, fit, fits
    from .fit import tables as table_fit

    temps = [float(t) for t in args.temp] if args.temp else None
    for temp in temps or []:
        equations.check_range(equations.VDD_RANGE[0], temp)
    found = 0
    if not args.tables_only:
        tables = fit.run(args.kit, args.device or None, typical_only=args.typical, temps=temps,
                         jobs=args.jobs, runs=args.runs)
        if args.compare:
            differences = []
            for device, table in tables.items():
                differences += fit.compare(table, fits.load(args.out, device))
            for line in differences:
                print(f"differs: {line}")
            print(f"fit: {len(tables)} tables compared with {args.out}, {len(differences)} differences")
            return 1 if differences else 0
        for path in fit.write(tables, args.out):
            print(f"wrote {path}")
        found = len(tables)
    devices = [device for device in args.device or table_fit.DEVICES if device in table_fit.DEVICES]
    if args.device and not devices:
        if args.tables_only:
            raise FitError(f"no drain-current table for {', '.join(args.device)} "
                           f"(known: {', '.join(table_fit.DEVICES)})")
        return 0
    index, arrays = table_fit.run(args.kit, devices, typical_only=args.typical, temps=temps, jobs=args.jobs,
                                  runs=args.table_runs)
    if args.compare:
        differences = table_fit.compare(index, arrays, args.tables)
        for line in differences:
            print(f"differs: {line}")
        print(f"fit: {len(arrays)} drain-current tables compared with {args.tables}, {len(differences)} differences")
        return 1 if differences else 0
    print(f"wrote {table_fit.write(args.tables, index, arrays)} with {len(arrays)} tables"
          + (f" and {found} fit tables" if found else ""))
    return 0


def _fit_report(args):
    from . import fitreport

    text = fitreport.report(args.fits)
    if args.check:
        stale = Path(args.out).read_text() != text if Path(args.out).exists() else True
        print(f"{args.out} is {'stale' if stale else 'in step with ' + args.fits}")
        return 1 if stale else 0
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


def _targets(args):
    from . import equations

    return equations.targets(args.targets), equations.peak_error(args.derate)


def _design(args):
    """The sizes, with the K target of --k in place of theirs."""
    import dataclasses

    design = sizes.load(args.sizes)
    if args.k is None:
        return design
    if not args.k > 0:
        raise SizesError(f"--k {args.k:g}: K must be positive")
    return dataclasses.replace(design, k_target=args.k)


def _predict_bandgap(args):
    from . import bandgap, equations

    stray = [option for option, value in (("--rst", args.rst), ("--check", args.check), ("--k", args.k)) if value]
    if stray:
        print(f"isoquart: --bandgap takes no {', '.join(stray)}", file=sys.stderr)
        return 2
    cell = bandgap.design(args.bandgap_sizes)
    if args.grid:
        points = _grid_points(args, bandgap.grid(args.limits))
        if points is None:
            return 2
        rows = [(point, bandgap.build(cell, point, args.fits).figures()) for point in points]
        worst = bandgap.worst(rows)
        missed = bandgap.misses(rows)
        print(bandgap.table(rows, worst))
        print(f"predict: {len(rows)} points, {len(missed)} negative headrooms (marked !), worst {worst[1]} "
              f"{worst[2]:+.3f} V at {worst[0]}")
        return 1 if missed else 0
    point = equations.at(equations.corner(args.limits, args.corner or "tt"), args.vdd, args.temp)
    print(bandgap.text(point, bandgap.build(cell, point, args.fits).figures()))
    return 0


def _grid_points(args, points):
    """POINTS, or only the rows of --corner's process and res and cap corner; None where --vdd or --temp
    is given as well."""
    from . import equations

    if args.vdd is not None or args.temp is not None:
        print("isoquart: --grid runs every supply and temperature of the grid; leave out --vdd and --temp",
              file=sys.stderr)
        return None
    if args.corner:
        chosen = equations.corner(args.limits, args.corner)
        points = [p for p in points if (p.process, p.passives) == (chosen.process, chosen.passives)]
    return points


def _rail(args):
    """The rail of --rail for the input loads, or None."""
    from . import equations

    if args.rail is None:
        return None
    for name in ("rail", "rail_dropout", "rail_error"):
        value = getattr(args, name)
        if not 0 <= value < 2 or (name == "rail" and not value > 0):
            raise DesignError(f"--{name.replace('_', '-')} {value:g}: out of range")
    return equations.Rail(args.rail, args.rail_dropout, args.rail_error)


def _servo_cores(args, design, points, design_targets, derate):
    """The core at each point with its input loads on the rail that the level servo sets, each rail printed."""
    from . import equations, predict

    if args.rail is not None:
        raise DesignError("--servo sets the rail itself; give no --rail")
    for name in ("rail_dropout", "rail_error"):
        if not 0 <= getattr(args, name) < 2:
            raise DesignError(f"--{name.replace('_', '-')} {getattr(args, name):g}: out of range")
    replica_n = design.replica.n if design.replica else 1
    cores = []
    for point in points:
        def make(v, point=point):
            return equations.build(design, point, args.fits, design_targets, args.tables, derate,
                                   equations.Rail(v, args.rail_dropout, args.rail_error))
        top = point.vdd - args.rail_dropout
        v, core = predict.servo_rail(make, replica_n, top, design_targets.margin)
        state = "at its dropout" if v >= top else "in regulation"
        print(f"servo: {point.name} rail {v:.4f} V, {state}")
        cores.append(core)
    return cores


def _loops(args, design, cores):
    """The gain loop around each of CORES, its references from --targets, its bandgap from --bandgap-sizes and its
    amplifier from --servo-sizes."""
    from . import bandgap, loop, loop_schematic

    refs, cell = loop.references(args.targets), bandgap.design(args.bandgap_sizes)
    servo = loop_schematic.load(args.servo_sizes)
    return [loop.build(core, design, args.fits, refs, cell, args.tables, servo=servo) for core in cores]


def _predict(args):
    from . import equations, loop, predict

    if args.bandgap:
        return _predict_bandgap(args)
    design_targets, derate = _targets(args)
    if args.grid:
        points = _grid_points(args, equations.grid(args.limits))
        if points is None:
            return 2
        design = _design(args)
        if args.servo:
            cores = _servo_cores(args, design, points, design_targets, derate)
        else:
            cores = [equations.build(design, point, args.fits, design_targets, args.tables, derate, _rail(args))
                     for point in points]
        rows = [(core.point, *predict.all_figures(core, found))
                for core, found in zip(cores, _loops(args, design, cores))]
        missed = sum(1 for *_, misses in rows if misses)
        margin_rows = predict.margin_rows(cores, design.replica.n if design.replica else 1)
        short = predict.margin_short(margin_rows, design_targets.margin)
        least = predict.smallest(margin_rows)
        summary = (f"{len(rows)} points, {missed} with a missed limit, {len(short)} margins under "
                   f"{100 * design_targets.margin:g} %, smallest margin {least[1]} {100 * least[2]:+.1f} % "
                   f"at {least[0]}")
        print(predict.table(rows, least))
        print(predict.legend(predict.GRID_COLUMNS))
        print()
        print(predict.margin_table(margin_rows, design_targets.margin))
        print(f"predict: {summary}")
        if args.rst:
            Path(args.rst).write_text(f".. Written by `isoquart predict --grid` from {args.sizes}, {args.targets}, "
                                      f"{args.bandgap_sizes}, {args.fits} and {args.tables}. Do not edit by hand."
                                      f"\n\n{predict.rst_table(rows, least)}\n"
                                      f"The grid has {summary.replace(least[0], f'``{least[0]}``')}. The margins "
                                      f"of each point, in % of each limit, "
                                      f"are below (! marks one under {100 * design_targets.margin:g} %).\n\n"
                                      f"{predict.rst_margins(margin_rows, design_targets.margin)}")
        if args.check:
            known = predict.listed(args.pending)
            failing = [item for item in short if item[1] not in known]
            failing_points = [(point, sorted(set(misses) - known)) for point, _, misses in rows if set(misses) - known]
            for point, name, value in short:
                mark = "listed miss" if name in known else "miss"
                print(f"predict: {mark}: {name} margin {100 * value:+.1f} % at {point}", file=sys.stderr)
            for point, names in failing_points:
                print(f"predict: miss: {point.name} misses a limit ({', '.join(names)})", file=sys.stderr)
            return 1 if failing or failing_points else 0
        return 0
    if args.servo:
        print("isoquart: --servo goes with --grid", file=sys.stderr)
        return 2
    if not args.corner:
        print("isoquart: predict needs --corner NAME (a corner or a grid point) or --grid", file=sys.stderr)
        return 2
    point = equations.at(equations.corner(args.limits, args.corner), args.vdd, args.temp)
    design = _design(args)
    core = equations.build(design, point, args.fits, design_targets, args.tables, derate, _rail(args))
    found, misses = predict.all_figures(core, _loops(args, design, [core])[0])
    print(predict.text(point, found, misses, core.k_target, loop.k_spread_limit(args.limits)))
    if args.rst:
        Path(args.rst).write_text(f".. Written by `isoquart predict --corner {args.corner}` from {args.sizes}, "
                                  f"{args.targets}, {args.bandgap_sizes}, {args.servo_sizes}, {args.fits} and "
                                  f"{args.tables}. "
                                  "Do not edit by hand.\n\n"
                                  + predict.rst_point(point, found, misses))
    return 0


def _size(args):
    import time

    from . import equations, size

    design_targets, derate = _targets(args)
    space = size.space(args.targets)
    started = time.monotonic()
    given = size.candidate(sizes.load(args.start), space) if args.start else None
    with size.Search(space, design_targets, args.fits, args.tables, derate, args.limits, jobs=args.jobs,
                     progress=lambda text: print(f"size: {text}", file=sys.stderr, flush=True)) as search:
        best, evaluation = search.run(given)
    seconds = time.monotonic() - started
    design = size.result(space, best, evaluation, design_targets.margin)
    source = f"{args.targets}, {args.fits}, {args.tables} and {args.derate}"
    if args.start:
        source += f", refined also from {args.start}"
    text = sizes.text(design, source)
    for name, (value, point) in design.margins.items():
        print(f"{name} = {100 * value:+.1f} % at {point}")
    for name, value, point in size.short(design, design_targets.margin):
        print(f"size: miss: the {name} margin is {100 * value:+.1f} % at {point}, the best that the search space "
              f"holds with every other margin at {100 * design_targets.margin:g} % or more", file=sys.stderr)
    print(f"size: K = {design.k_target:g} 1/V, {search.evaluations} evaluations in {seconds:.0f} s on "
          f"{args.jobs} processes")
    if args.check:
        stale = not Path(args.out).is_file() or Path(args.out).read_text() != text
        print(f"{args.out} is {'stale' if stale else 'what the search writes'}")
        return 1 if stale else 0
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    if args.rst:
        Path(args.rst).write_text(size.rst(design, args.targets, search.evaluations))
        print(f"wrote {args.rst}")
    return 0


def _k_check(args):
    from . import equations, kcheck

    if args.write and not args.peak:
        print("isoquart: --write goes with --peak", file=sys.stderr)
        return 2
    netlist = Path(args.netlist)
    if not netlist.is_file():
        print(f"isoquart: no core netlist at {netlist}; `make netlists` writes it", file=sys.stderr)
        return 2
    design_targets = equations.targets(args.targets)
    design = sizes.load(args.sizes)
    if args.replica:
        return _replica_check(args, design, design_targets, netlist)
    if args.margins:
        from . import margincheck

        derate = equations.peak_error(args.derate)
        cores = [equations.build(design, point, args.fits, design_targets, args.tables, derate)
                 for point in equations.grid(args.limits)]
        chosen = margincheck.weakest(cores, design.replica.n if design.replica else 1)
        for value, name, core in chosen:
            print(f"{core.point.name}: smallest margin {100 * value:+.1f} % ({name})")
        rows = margincheck.run(design, [core.point for _, _, core in chosen], args.fits, design_targets,
                               netlist.resolve(), args.runs, jobs=args.jobs, progress=True,
                               table_folder=args.tables, derate=derate)
        for row in rows:
            print(f"{row.point.name} {row.figure} tool = {row.tool:.4g} ngspice = {row.sim:.4g} "
                  f"distance = {row.error_pct:+.2f} %")
        if args.rst:
            Path(args.rst).write_text(f".. Written by `isoquart k-check --margins` from {args.netlist}. "
                                      "Do not edit by hand.\n\n" + margincheck.table(rows))
        return 0
    if args.peak:
        rows = kcheck.run_peak(design, kcheck.peak_points(args.limits), args.fits, design_targets,
                               netlist.resolve(), args.runs, jobs=args.jobs, table_folder=args.tables,
                               progress=True)
        for row in rows:
            print(f"{row.point.name} tool peak = {row.k_tool:.4f} at {row.vcm_tool:.3f} V, ngspice peak = "
                  f"{row.k_sim:.4f} at {row.vcm_sim:.3f} V, distance = {row.error_pct:+.2f} %, "
                  f"derated lock margin = {row.margin_pct:+.1f} %")
        if args.rst:
            Path(args.rst).write_text(f".. Written by `isoquart k-check --peak` from {args.netlist}. "
                                      "Do not edit by hand.\n\n" + kcheck.peak_table(rows))
        if args.write:
            Path(args.write).write_text(kcheck.peak_file(rows, args.netlist))
            print(f"wrote {args.write}")
        print(f"k-check: {len(rows)} peaks, largest overstatement {100 * kcheck.worst_overstatement(rows):.2f} %")
        return 0
    points = equations.corners(args.limits)
    if args.temp:
        # two corners of one process and supply meet at a temperature, so each point runs once
        moved = [equations.at(point, temp=float(temp)) for temp in args.temp for point in points]
        points = list({point.name: point for point in moved}.values())
    rows = kcheck.run(design, points, args.fits, design_targets, netlist.resolve(), args.runs, jobs=args.jobs,
                      progress=True, table_folder=args.tables)
    for row in rows:
        print(f"{row.point.name} vcm = {row.vcm:.4f} V tool = {row.k_tool:.4f} ngspice = {row.k_sim:.4f} "
              f"distance = {row.error_pct:+.2f} %")
    if args.rst:
        Path(args.rst).write_text(f".. Written by `isoquart k-check` from {args.netlist}. Do not edit by hand.\n\n"
                                  + kcheck.table(rows))
    missed = [row.point.name for row in rows if abs(row.error_pct) > kcheck.LIMIT_PCT]
    print(f"k-check: {len(rows)} points, past {kcheck.LIMIT_PCT:g} %: {', '.join(missed) or 'none'}")
    return 0


def _replica_check(args, design, design_targets, netlist):
    from . import bandgap, equations, loop, margincheck, replicacheck

    replica_netlist = Path(args.replica_netlist)
    if not replica_netlist.is_file():
        print(f"isoquart: no replica netlist at {replica_netlist}; `make netlists` writes it", file=sys.stderr)
        return 2
    derate = equations.peak_error(args.derate)
    cores = [equations.build(design, point, args.fits, design_targets, args.tables, derate)
             for point in equations.grid(args.limits)]
    chosen = margincheck.weakest(cores, design.replica.n if design.replica else 1)
    for value, name, core in chosen:
        print(f"{core.point.name}: smallest margin {100 * value:+.1f} % ({name})")
    rows = replicacheck.run(design, [core.point for _, _, core in chosen], args.fits, design_targets,
                            netlist.resolve(), replica_netlist.resolve(), loop.references(args.targets),
                            bandgap.design(args.bandgap_sizes), args.runs, jobs=args.jobs, progress=True,
                            table_folder=args.tables, derate=derate)
    pairs = replicacheck.pairs(rows)
    for row in rows:
        print(f"{row.point.name} {row.figure} tool = {row.tool:.5g} ngspice = {row.sim:.5g} "
              f"distance = {row.error_pct:+.2f} %{'  MISS' if row.missed else ''}")
    for pair in pairs:
        print(f"{pair.point.name} rn1 - core node tool = {pair.node_tool * 1e3:+.2f} mV ngspice = "
              f"{pair.node_sim * 1e3:+.2f} mV, replica K over core K tool = {pair.k_tool * 100:+.2f} % ngspice = "
              f"{pair.k_sim * 100:+.2f} %{'  MISS' if pair.missed else ''}")
    if args.rst:
        Path(args.rst).write_text(f".. Written by `isoquart k-check --replica` from {args.netlist} and "
                                  f"{args.replica_netlist}. Do not edit by hand.\n\n" + replicacheck.table(rows)
                                  + "\n" + replicacheck.pair_table(pairs))
    missed = [row for row in rows if row.missed] + [pair for pair in pairs if pair.missed]
    print(f"k-check: {len(rows)} figures and {len(pairs)} replica pairs, {len(missed)} past their limits")
    return 1 if missed else 0


def _plot(args):
    from . import plots

    if args.what == "schematic":
        for sheet in args.inputs:
            print(f"wrote {plots.schematic(sheet, Path(args.out) / f'schematic_{Path(sheet).stem}.png', args.rcfile)}")
        return 0
    if args.what == "layout":
        for gds in args.inputs:
            out = Path(args.out) / f"layout_{Path(gds).stem}.png"
            print(f"wrote {plots.layout(gds, out, args.klayout_python, args.line)}")
        return 0
    return _plot_k(args) if args.what == "k" else _plot_bandgap(args)


def _plot_k(args):
    from . import equations, kcheck, plots

    netlist = Path(args.netlist)
    if not netlist.is_file():
        raise plots.PlotError(f"{netlist}: no core netlist (make netlists)")
    design = sizes.load(args.sizes)
    points = [equations.corner(args.limits, name) for name in args.corner or PLOT_CORNERS]
    curves = kcheck.run_curves(design, points, args.fits, equations.targets(args.targets), netlist.resolve(),
                               Path(args.runs), jobs=args.jobs, table_folder=args.tables)
    title = (f"K against vcm, ngspice on {args.netlist} (wide) and the tool at {args.sizes} (dashed)\n"
             "at each corner's own supply and temperature; dots at the tool's lock")
    print(f"wrote {plots.k_figure(curves, design.k_target, title, f'made by `{args.line}`', args.out)}")
    return 0


def _plot_bandgap(args):
    from . import equations, plots

    points = [equations.corner(args.limits, name) for name in args.corner or PLOT_CORNERS]
    temps = [float(temp) for temp in args.temp] if args.temp else PLOT_TEMPS
    for temp in temps:
        equations.check_range(equations.VDD_RANGE[0], temp)
    curves = plots.run_vr(args.netlist, points, temps, args.bandgap_sizes, args.fits, Path(args.runs), jobs=args.jobs)
    title = (f"VR against temperature, benches/bandgap.sp on {args.netlist} after its start-up (markers)\n"
             f"and the tool at {args.bandgap_sizes} (dashed), each corner at its own supply")
    print(f"wrote {plots.vr_figure(curves, title, f'made by `{args.line}`', args.out)}")
    return 0


def _design_options(command):
    from . import equations, tables

    command.add_argument("--sizes", default="design/sizes.toml", help="the sizes")
    command.add_argument("--targets", default="design/multiplier.toml", help="targets and budgets of the sizing")
    command.add_argument("--fits", default="design/fits", help="the fit tables")
    command.add_argument("--tables", default=tables.FOLDER, help="the drain-current tables (make tables)")
    command.add_argument("--derate", default=equations.PEAK_FILE,
                         help="the measured peak error that derates the lock margin (k-check --peak --write)")
    command.add_argument("--limits", default=LIMITS, help="the locked specification, for its corners")


def parser():
    from . import tables

    formatter = argparse.ArgumentDefaultsHelpFormatter
    top = argparse.ArgumentParser(prog="isoquart", description="Sizing tool of the sky130 quarter-square "
                                  "multiplier, trusted from 1.62 to 1.98 V and -40 to 125 C.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    command = commands.add_parser("schematic", help="write design/sizes.toml, design/bandgap.toml and "
                                  "design/servo.toml into the xschem schematics", formatter_class=formatter)
    command.add_argument("--sizes", default="design/sizes.toml", help="the sizes")
    command.add_argument("--bandgap", default=bandgap_schematic.SOURCE, help="the sizes of the bandgap")
    command.add_argument("--servo", default=loop_schematic.SOURCE, help="the sizes of the gain servo")
    command.add_argument("--folder", default="xschem", help="the schematics")
    command.add_argument("--check", action="store_true", help="change nothing, fail if a schematic is stale")
    command.set_defaults(run=_schematic)

    command = commands.add_parser("export-sizes", help="write the sizes as a Tcl dict for the layout",
                                  formatter_class=formatter)
    command.add_argument("--sizes", default="design/sizes.toml", help="the sizes")
    command.add_argument("--tcl", required=True, help="the Tcl file to write")
    command.set_defaults(run=_export_sizes)

    command = commands.add_parser("fit", help="fit the devices and sweep the drain-current tables in ngspice",
                                  formatter_class=formatter)
    command.add_argument("--kit", default="sky130A", help="the process kit under PDK_ROOT")
    command.add_argument("--device", action="append", help="only this device (repeatable); default: all")
    command.add_argument("--typical", action="store_true", help="only the typical corner of each kind")
    command.add_argument("--temp", action="append", help="only this temperature in C (repeatable); default: all")
    command.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    command.add_argument("--runs", default="build/fits", help="run folders of the fits")
    command.add_argument("--out", default="design/fits", help="the fit tables")
    command.add_argument("--tables-only", action="store_true", help="only the drain-current tables")
    command.add_argument("--tables", default=tables.FOLDER, help="the drain-current tables")
    command.add_argument("--table-runs", default="build/table-runs", help="run folders of the tables")
    command.add_argument("--compare", action="store_true",
                         help="compare with the tables in --out (or --tables with --tables-only), write nothing")
    command.set_defaults(run=_fit)

    command = commands.add_parser("predict", help="the design equations at one point, or over the grid",
                                  formatter_class=formatter)
    command.add_argument("--corner", help="a corner of the specification or a grid point as the grid names it; "
                                          "with --grid, only that corner's process and res and cap rows")
    command.add_argument("--vdd", type=float, help="supply in V, 1.62 to 1.98; default: the corner's")
    command.add_argument("--temp", type=float, help="temperature in C, -40 to 125; default: the corner's")
    command.add_argument("--grid", action="store_true",
                         help="every process and res and cap corner at 1.62, 1.8 and 1.98 V and -40, 27 and 125 C")
    command.add_argument("--rst", help="also write the figures as a reStructuredText table here")
    command.add_argument("--check", action="store_true",
                         help="with --grid, fail if a point misses a limit or holds a margin by less than required")
    command.add_argument("--k", type=float, help="K target in 1/V in place of the sizes' own")
    command.add_argument("--pending", default="signoff/pending",
                         help="with --check, the open items: a shortfall that one of their rows lists is printed "
                              "and does not fail")
    command.add_argument("--rail", type=float, help="the input loads return to a regulated rail of this many V "
                                                    "in place of vdd")
    command.add_argument("--servo", action="store_true",
                         help="with --grid, the dynamic-range study's level servo: at each point the input loads "
                              "return to the lowest rail, up to its dropout below vdd, at which the lowest input "
                              "node holds both its margins by the sizing's margin")
    command.add_argument("--rail-dropout", type=float, default=0.15,
                         help="V, the rail's least distance below vdd")
    command.add_argument("--rail-error", type=float, default=0.05,
                         help="V, the rail's 3 sigma error, taken off the input nodes' headroom")
    command.add_argument("--bandgap", action="store_true",
                         help="the bandgap cell instead of the core (default corner tt); with --grid, every process "
                              "and res and cap corner at 1.62 and 1.98 V and -40, 27 and 125 C, failing on a "
                              "negative headroom")
    command.add_argument("--bandgap-sizes", default="design/bandgap.toml", help="the sizes of the bandgap cell")
    command.add_argument("--servo-sizes", default="design/servo.toml",
                         help="the servo's devices, for the offset of its amplifier")
    _design_options(command)
    command.set_defaults(run=_predict)

    command = commands.add_parser("size", help="search the core's sizes and the K target over the grid",
                                  formatter_class=formatter)
    command.add_argument("--out", default="design/sizes.toml", help="the sizes to write")
    command.add_argument("--rst", help="also write the chosen K and the smallest margins here")
    command.add_argument("--check", action="store_true", help="write nothing, fail if --out differs from the result")
    command.add_argument("--start", help="sizes to refine from as well, beside the start grid (for example the "
                                         "sizes written before)")
    command.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel evaluations")
    _design_options(command)
    command.set_defaults(run=_size)

    command = commands.add_parser("k-check", help="the tool's K against ngspice on the core netlist",
                                  formatter_class=formatter)
    command.add_argument("--netlist", default=NETLIST, help="the core netlist (make netlists)")
    command.add_argument("--temp", action="append",
                         help="run every corner at this temperature in C instead of its own (repeatable)")
    command.add_argument("--peak", action="store_true",
                         help="compare K's peak over vcm at the 1.62 V, 125 C grid points")
    command.add_argument("--margins", action="store_true",
                         help="compare the sizing's nodes, current, bandwidth and K peak at the three weakest grid "
                              "points")
    command.add_argument("--replica", action="store_true",
                         help="compare the replica's lowest input node and K with the core's at the loop's vcm and "
                              "drive, by the tool and ngspice, at the three weakest grid points")
    command.add_argument("--replica-netlist", default="build/netlist/replica.spice",
                         help="with --replica, the replica netlist (make netlists)")
    command.add_argument("--bandgap-sizes", default="design/bandgap.toml",
                         help="with --replica, the bandgap's sizes, whose current sets the servo's levels")
    command.add_argument("--write", help="with --peak, write the derate file here")
    command.add_argument("--runs", default="build/k-check", help="run folders")
    command.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    command.add_argument("--rst", help="also write the table here")
    _design_options(command)
    command.set_defaults(run=_k_check)

    command = commands.add_parser("bandgap-check", help="the bandgap bench over the corners, and its start-up "
                                  "with the amplifier's offset", formatter_class=formatter)
    command.add_argument("--netlist", default="build/netlist/bandgap.spice", help="the bandgap netlist")
    command.add_argument("--offset-mv", type=float,
                         help="the amplifier's 3 sigma offset, applied in both signs at the cold corners; default: "
                              "the tool's largest at those corners")
    command.add_argument("--limits", default=LIMITS, help="the locked specification, for its corners")
    command.add_argument("--runs", default="build/bandgap-check", help="run folders")
    command.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    command.add_argument("--samples", type=int, default=0, help="also VR at tt over this many mismatch samples")
    command.add_argument("--offset-only", action="store_true",
                         help="of the runs without offset, only tt, which gives the typical VR")
    command.add_argument("--fits", default="design/fits", help="the fit tables, for the tool's offset")
    command.add_argument("--bandgap-sizes", default="design/bandgap.toml", help="the bandgap's sizes")
    command.add_argument("--rst", help="also write the tables here")
    command.set_defaults(run=_bandgap_check)

    command = commands.add_parser("startup-check", help="the multiplier's start-up at every K point, and at the cold "
                                  "corners with the bandgap amplifier's offset", formatter_class=formatter)
    command.add_argument("--netlist", default="build/netlist/multiplier.spice", help="the multiplier netlist")
    command.add_argument("--offset-mv", type=float,
                         help="the bandgap amplifier's 3 sigma offset, applied in both signs at the cold corners; "
                              "default: the tool's largest at those corners")
    command.add_argument("--limits", default=LIMITS, help="the locked specification, for its points and limit")
    command.add_argument("--runs", default="build/startup-check", help="run folders")
    command.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs")
    command.add_argument("--fits", default="design/fits", help="the fit tables, for the tool's offset")
    command.add_argument("--bandgap-sizes", default="design/bandgap.toml", help="the bandgap's sizes")
    command.add_argument("--rst", help="also write the tables here")
    command.set_defaults(run=_startup_check)

    command = commands.add_parser("bandgap-spread", help="VR over mismatch samples with the mismatch of one device "
                                  "group at a time, against the tool's split", formatter_class=formatter)
    command.add_argument("--netlist", default="build/netlist/bandgap.spice", help="the bandgap netlist")
    command.add_argument("--corner", default="tt", help="a corner of the specification or a grid point")
    command.add_argument("--samples", type=int, default=40, help="mismatch samples of each group, seeds 1 to N")
    command.add_argument("--group", action="append", dest="groups",
                         help="only this group (repeatable): a group of the tool's split, 'rest' or 'every'; "
                              "default: all of them")
    command.add_argument("--limits", default=LIMITS, help="the locked specification, for the corner and the limit")
    command.add_argument("--runs", default="build/bandgap-spread", help="run folders")
    command.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs")
    command.add_argument("--fits", default="design/fits", help="the fit tables, for the tool's split")
    command.add_argument("--bandgap-sizes", default="design/bandgap.toml", help="the bandgap's sizes")
    command.add_argument("--rst", help="also write the table here")
    command.set_defaults(run=_bandgap_spread)

    command = commands.add_parser("offset-spread", help="the core's offset over its full-scale output over "
                                  "mismatch samples: by device group against the tool at one corner, or with all "
                                  "mismatch at the corners of the offset fraction row", formatter_class=formatter)
    command.add_argument("--netlist", default=NETLIST, help="the core netlist (make netlists)")
    command.add_argument("--corner", help="a corner of the specification or a grid point: the groups against the tool")
    command.add_argument("--corners", action="store_true",
                         help="all mismatch at every corner of the offset fraction row, against its limits")
    command.add_argument("--group", action="append", dest="groups",
                         help="with --corner, only this group (repeatable): a group of the tool's offset, 'rest' or "
                              "'every'; default: all of them")
    command.add_argument("--samples", type=int, default=40, help="mismatch samples of each deck")
    command.add_argument("--runs", default="build/offset-spread", help="run folders")
    command.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs")
    command.add_argument("--rst", help="also write the table here")
    _design_options(command)
    command.set_defaults(run=_offset_spread)

    command = commands.add_parser("fit-report", help="write the fit tables as reStructuredText",
                                  formatter_class=formatter)
    command.add_argument("--fits", default="design/fits", help="the fit tables")
    command.add_argument("--out", default="doc/fit_tables.rst", help="the file to write")
    command.add_argument("--check", action="store_true", help="change nothing, fail if the file is stale")
    command.set_defaults(run=_fit_report)

    command = commands.add_parser("plot", help="the pictures of the notes", formatter_class=formatter)
    pictures = command.add_subparsers(dest="what", required=True, metavar="PICTURE", help="the picture to draw")
    picture = pictures.add_parser("schematic", help="a PNG of each xschem sheet, by xschem's SVG and rsvg-convert",
                                  formatter_class=formatter)
    picture.add_argument("inputs", nargs="+", metavar="SHEET", help="xschem schematics")
    picture.add_argument("--rcfile", default="xschem/xschemrc", help="xschem's rcfile")
    picture.add_argument("--out", default="doc/pictures", help="folder of the pictures")
    picture.set_defaults(run=_plot)
    picture = pictures.add_parser("layout", help="a PNG of each GDS layout, read by KLayout",
                                  formatter_class=formatter)
    picture.add_argument("inputs", nargs="+", metavar="GDS", help="layouts (make layout)")
    picture.add_argument("--klayout-python", help="a Python with the klayout module; default: $PYTHON_EXE")
    picture.add_argument("--out", default="doc/pictures", help="folder of the pictures")
    picture.set_defaults(run=_plot)
    picture = pictures.add_parser("k", help="K against vcm by the tool and by ngspice on the core netlist",
                                  formatter_class=formatter)
    picture.add_argument("--netlist", default=NETLIST, help="the core netlist (make netlists)")
    picture.add_argument("--corner", action="append", help=f"a corner (repeatable); default: {', '.join(PLOT_CORNERS)}")
    picture.add_argument("--runs", default="build/plot-k", help="run folders")
    picture.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs")
    picture.add_argument("--out", default="doc/pictures/k_vcm.png", help="the picture")
    _design_options(picture)
    picture.set_defaults(run=_plot)
    picture = pictures.add_parser("bandgap", help="VR against temperature by the bandgap bench and by the tool",
                                  formatter_class=formatter)
    picture.add_argument("--netlist", default="build/netlist/bandgap.spice", help="the bandgap netlist")
    picture.add_argument("--corner", action="append",
                         help=f"a corner, at its own supply (repeatable); default: {', '.join(PLOT_CORNERS)}")
    picture.add_argument("--temp", action="append",
                         help=f"a temperature in C (repeatable); default: {PLOT_TEMPS[0]:g} to {PLOT_TEMPS[-1]:g} "
                              f"in steps of {PLOT_TEMPS[1] - PLOT_TEMPS[0]:g}")
    picture.add_argument("--runs", default="build/plot-bandgap", help="run folders")
    picture.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs")
    picture.add_argument("--out", default="doc/pictures/bandgap_vr.png", help="the picture")
    picture.add_argument("--bandgap-sizes", default="design/bandgap.toml", help="the bandgap's sizes")
    picture.add_argument("--fits", default="design/fits", help="the fit tables")
    picture.add_argument("--limits", default=LIMITS, help="the locked specification, for its corners")
    picture.set_defaults(run=_plot)
    return top


def _bandgap_check(args):
    from . import bandgapcheck

    if args.offset_mv is None:
        args.offset_mv = bandgapcheck.tool_offset_mv(args.limits, args.bandgap_sizes, args.fits)
    if args.offset_mv <= 0:
        raise DesignError("the offset must be a positive 3 sigma figure in mV")
    if not Path(args.netlist).is_file():
        raise SweepError(f"{args.netlist}: no netlist (make netlists)")
    runs = bandgapcheck.run(args.netlist, args.limits, Path(args.runs) / "bench", args.offset_mv, jobs=args.jobs,
                            offset_only=args.offset_only)
    stucks = bandgapcheck.run_stuck(args.netlist, args.limits, Path(args.runs) / "stuck", args.offset_mv,
                                    jobs=args.jobs, design_path=args.bandgap_sizes)
    samples = bandgapcheck.run_samples(args.netlist, args.limits, Path(args.runs) / "samples", args.samples,
                                       jobs=args.jobs) if args.samples else ()
    text = bandgapcheck.rst(runs, stucks, args.netlist, args.offset_mv, samples)
    print(text, end="")
    if args.rst:
        Path(args.rst).write_text(text)
    late = bandgapcheck.offset_misses(runs)
    lost = bandgapcheck.stuck_misses(stucks, runs)
    for run in late:
        print(f"miss: start-up at {run.point.name} with {run.offset_mv:+g} mV takes {max(run.settle_us):.2f} us",
              file=sys.stderr)
    for stuck in lost:
        print(f"miss: from the stuck state at {stuck.point.name} VR ends at {stuck.vr:.4f} V", file=sys.stderr)
    print(f"bandgap-check: {len(runs) + len(stucks) + len(samples)} runs, {len(late) + len(lost)} with a miss")
    return 1 if late or lost else 0


def _startup_check(args):
    from . import bandgapcheck, startupcheck

    if args.offset_mv is None:
        args.offset_mv = bandgapcheck.tool_offset_mv(args.limits, args.bandgap_sizes, args.fits)
    if args.offset_mv <= 0:
        raise DesignError("the offset must be a positive 3 sigma figure in mV")
    if args.jobs < 1:
        raise DesignError(f"--jobs {args.jobs}: one job at least")
    if not Path(args.netlist).is_file():
        raise SweepError(f"{args.netlist}: no netlist (make netlists)")
    limit = startupcheck.limit_us(args.limits)
    found = startupcheck.cases(args.netlist, args.limits, Path(args.runs), args.offset_mv)
    print(f"startup-check: {len(found)} runs, {args.jobs} at a time, offset {args.offset_mv:.3f} mV",
          file=sys.stderr)
    runs = startupcheck.run(found, Path(args.runs) / "runs", jobs=args.jobs)
    if args.rst:
        Path(args.rst).write_text(startupcheck.rst(args.line, args.netlist, runs, args.offset_mv, limit))
    for run in runs:
        print(startupcheck.line(run, limit))
    missed = [run for run in runs if run.misses(limit)]
    print(f"startup-check: {len(runs)} runs, {len(missed)} with a miss")
    return 1 if missed else 0


def _spread_groups(args, known, netlist_name):
    """The device groups of a spread over mismatch samples (all of KNOWN by default), with its sample count and
    netlist checked."""
    groups = args.groups or list(known)
    unknown = [group for group in groups if group not in known]
    if unknown:
        raise DesignError(f"no group {unknown[0]!r} (known: {', '.join(known)})")
    if args.samples < 2:
        raise DesignError(f"--samples {args.samples}: a spread needs two or more")
    if not Path(args.netlist).is_file():
        raise SweepError(f"{args.netlist}: no {netlist_name} (make netlists)")
    return groups


def _bandgap_spread(args):
    from . import bandgap, bandgapcheck, equations

    groups = _spread_groups(args, (*bandgap.GROUPS, bandgapcheck.REST, bandgapcheck.EVERY), "netlist")
    limit = bandgapcheck.spread_limit(args.limits)
    point = equations.corner(args.limits, args.corner)
    tool = bandgap.build(bandgap.design(args.bandgap_sizes), point, args.fits)
    print(f"bandgap-spread: {len(groups)} groups of {args.samples} samples at {point.name}", file=sys.stderr)
    measured = bandgapcheck.run_groups(args.netlist, point, Path(args.runs) / point.name, args.samples, groups,
                                       jobs=args.jobs)
    found = bandgapcheck.shares(tool.split, measured)
    text = bandgapcheck.spread_rst(point, args.netlist, found, limit)
    print(text, end="")
    if args.rst:
        Path(args.rst).write_text(text)
    far = bandgapcheck.share_misses(found)
    wide = bandgapcheck.spread_misses(found, limit)
    for share in far:
        print(f"miss: the tool's sigma of {share.group} is {share.tool * 100:.3f} %, the samples' "
              f"{share.measured * 100:.3f} % ({share.distance * 100:+.1f} %)", file=sys.stderr)
    for share in wide:
        print(f"miss: VR spreads {share.measured * 100:.3f} % at {point.name}, over the {limit * 100:g} % of "
              f"{bandgapcheck.SPREAD_ROW}", file=sys.stderr)
    print(f"bandgap-spread: {len(found)} groups, {len(far)} past the tool's {bandgapcheck.AGREEMENT * 100:g} %, "
          f"{len(wide)} over the spread limit", file=sys.stderr)
    return 1 if far or wide else 0


def _offset_spread(args):
    from . import equations, offsetcheck

    if args.corners == bool(args.corner):
        print("isoquart: offset-spread needs either --corner NAME or --corners", file=sys.stderr)
        return 2
    if args.corners and args.groups:
        print("isoquart: --corners runs all mismatch; leave out --group", file=sys.stderr)
        return 2
    groups = _spread_groups(args, (*offsetcheck.GROUPS, offsetcheck.REST, offsetcheck.EVERY), "core netlist")
    design, (design_targets, derate) = sizes.load(args.sizes), _targets(args)
    amplitude = design_targets.full_scale

    def locked(point):
        core = equations.build(design, point, args.fits, design_targets, args.tables, derate)
        return core, core.lock()[0]

    if args.corners:
        row = offsetcheck.fraction_row(args.limits)
        points = [equations.corner(args.limits, name) for name in row.corners]
        cores = {point.name: (point, *locked(point)) for point in points}
        print(f"offset-spread: {len(points)} corners of {args.samples} samples with all mismatch", file=sys.stderr)
        measured = offsetcheck.run({name: (args.netlist, point, vcm) for name, (point, _, vcm) in cores.items()},
                                   Path(args.runs) / "corners", args.samples, amplitude, jobs=args.jobs)
        found = [offsetcheck.Corner(point, vcm, core.offset_fraction(vcm), tuple(measured[name]))
                 for name, (point, core, vcm) in cores.items()]
        text = offsetcheck.corners_rst(args.line, args.netlist, found, row)
        print(text, end="")
        if args.rst:
            Path(args.rst).write_text(text)
        missed = offsetcheck.corner_misses(found, row)
        for corner in missed:
            print(f"miss: the fraction at {corner.point.name} spans {corner.low:+.4f} to {corner.high:+.4f}, past "
                  f"{row.low:g} to {row.high:g} of {offsetcheck.FRACTION_ROW}", file=sys.stderr)
        worst = offsetcheck.worst_corner(found)
        print(f"offset-spread: {len(found)} corners, {len(missed)} past the row's limits, worst {worst.point.name} "
              f"at {worst.worst:.4f}", file=sys.stderr)
        return 1 if missed else 0

    point = equations.corner(args.limits, args.corner)
    core, vcm = locked(point)
    print(f"offset-spread: {len(groups)} groups of {args.samples} samples at {point.name}, vcm {vcm:.4f} V",
          file=sys.stderr)
    root = Path(args.runs) / point.name
    paths = offsetcheck.group_netlists(args.netlist, groups, root)
    measured = offsetcheck.run({group: (paths[group], point, vcm) for group in groups}, root / "runs",
                               args.samples, amplitude, jobs=args.jobs)
    found = offsetcheck.shares(core.offset_groups(vcm), core.k_target * amplitude ** 2, measured)
    text = offsetcheck.groups_rst(args.line, args.netlist, point, vcm, found)
    print(text, end="")
    if args.rst:
        Path(args.rst).write_text(text)
    far = offsetcheck.share_misses(found)
    aside = [share for share in offsetcheck.share_misses(found, offsetcheck.AIM) if share not in far]
    for share in found:
        if share.group != offsetcheck.REST:
            print(f"offset-spread: {share.group} tool {share.tool:.4f}, samples {share.measured:.4f}, "
                  f"{share.distance * 100:+.1f} %", file=sys.stderr)
    for share in far:
        print(f"miss: the tool's sigma of the fraction of {share.group} is {share.tool:.4f}, the samples' "
              f"{share.measured:.4f} ({share.distance * 100:+.1f} %)", file=sys.stderr)
    print(f"offset-spread: {len(found)} groups, {len(far)} past the tool's {offsetcheck.AGREEMENT * 100:g} %, "
          f"{len(aside)} more past the aim of {offsetcheck.AIM * 100:g} %", file=sys.stderr)
    return 1 if far else 0


# OPTIONS THAT NAME A FILE TO WRITE
OUTPUTS = ("rst", "out", "write")


def _missing_folder(args):
    """An error line for the first file to write whose folder is missing, so that nothing runs for minutes
    before the write fails; None when every folder is there."""
    for option in OUTPUTS:
        value = getattr(args, option, None)
        if value and not Path(value).parent.is_dir():
            return f"--{option} {value}: no folder {Path(value).parent} to write it in"
    return None


def _root_hint(top, args, message=""):
    """A line saying that the command runs from the project's root, where a default path of the command is
    missing outside it, naming the one in MESSAGE if there is one; None otherwise."""
    if Path(LIMITS).is_file():
        return None
    commands = next(action for action in top._actions if isinstance(action, argparse._SubParsersAction))
    defaults = [action.default for action in commands.choices[args.command]._actions
                if isinstance(action.default, str) and getattr(args, action.dest, None) == action.default]
    missing = [path for path in defaults if "/" in path and not Path(path).is_absolute() and not Path(path).exists()]
    if not missing:
        return None
    named = next((path for path in missing if path in message), missing[0])
    return (f"isoquart: the command runs from the project's root, to which its default paths such as {named} "
            f"are relative (the working folder is {Path.cwd()})")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    top = parser()
    args = top.parse_args(argv)
    args.line = shlex.join(["isoquart", *argv])
    message = _missing_folder(args)
    try:
        status = 2 if message else args.run(args)
    except (SizesError, FitError, KitError, SweepError, DesignError, TableError, SearchError,
            PlotError) as error:
        message, status = str(error), 2
    except BrokenPipeError:
        # a reader such as head closed the pipe; the rest of the output is not wanted
        devnull = os.open(os.devnull, os.O_WRONLY)
        os.dup2(devnull, sys.stdout.fileno())
        return 0
    if message:
        print(f"isoquart: {message}", file=sys.stderr)
    hint = _root_hint(top, args, message or "") if status == 2 else None
    if hint:
        print(hint, file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
