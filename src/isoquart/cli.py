"""The isoquart command."""

import argparse
import sys
from pathlib import Path

from . import schematic, sizes
from .equations import DesignError
from .fits import FitError
from .kit import KitError
from .spice import SweepError
from .sizes import SizesError


def _schematic(args):
    stale = schematic.write(sizes.load(args.sizes), args.folder, check=args.check)
    for path in stale:
        print(f"{'stale' if args.check else 'wrote'} {path}")
    return 1 if args.check and stale else 0


def _export_sizes(args):
    text = sizes.tcl(sizes.load(args.sizes))
    Path(args.tcl).parent.mkdir(parents=True, exist_ok=True)
    Path(args.tcl).write_text(text)
    return 0


def _fit(args):
    from . import fit, fits

    temps = [float(t) for t in args.temp] if args.temp else None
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


def _predict(args):
    from . import equations, predict

    if args.grid:
        design = sizes.load(args.sizes)
        targets = equations.targets(args.targets)
        cores = [equations.build(design, point, args.fits, targets) for point in equations.grid(args.limits)]
        weakest = equations.weakest(cores).point.name
        rows = [(core.point, *predict.figures(core)) for core in cores]
        print(predict.table(rows, weakest))
        missed = sum(1 for *_, misses in rows if misses)
        summary = f"{len(rows)} points, {missed} with a missed limit, weakest {weakest}"
        print(f"predict: {summary}")
        if args.rst:
            Path(args.rst).write_text(f".. Written by `isoquart predict --grid` from {args.sizes} and {args.fits}. "
                                      f"Do not edit by hand.\n\n{predict.rst_table(rows, weakest)}\n"
                                      f"The grid has {summary}.\n")
        return 0
    if not args.corner:
        print("isoquart: predict needs --corner or --grid", file=sys.stderr)
        return 2
    base = equations.corner(args.limits, args.corner)
    point = equations.Point(base.name, base.process, base.passives,
                            args.vdd if args.vdd is not None else base.vdd,
                            args.temp if args.temp is not None else base.temp)
    found, misses = predict.one(args.sizes, args.fits, args.targets, point)
    print(predict.text(point, found, misses))
    return 0


def _k_check(args):
    from . import equations, kcheck

    rows = kcheck.run(sizes.load(args.sizes), equations.corners(args.limits), args.fits,
                      equations.targets(args.targets), Path(args.netlist).resolve(), args.runs, jobs=args.jobs,
                      progress=True)
    for row in rows:
        print(f"{row.point.name} vcm = {row.vcm:.4f} V tool = {row.k_tool:.4f} ngspice = {row.k_sim:.4f} "
              f"distance = {row.error_pct:+.2f} %")
    if args.rst:
        Path(args.rst).write_text(f".. Written by `isoquart k-check` from {args.netlist}. Do not edit by hand.\n\n"
                                  + kcheck.table(rows))
    missed = [row.point.name for row in rows if abs(row.error_pct) > kcheck.LIMIT_PCT]
    print(f"k-check: {len(rows)} corners, past {kcheck.LIMIT_PCT:g} %: {', '.join(missed) or 'none'}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="isoquart")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("schematic", help="write design/sizes.toml into the xschem schematics")
    command.add_argument("--sizes", default="design/sizes.toml")
    command.add_argument("--folder", default="xschem")
    command.add_argument("--check", action="store_true", help="change nothing, fail if a schematic is stale")
    command.set_defaults(run=_schematic)

    command = commands.add_parser("export-sizes", help="write the sizes as a Tcl dict for the layout")
    command.add_argument("--sizes", default="design/sizes.toml")
    command.add_argument("--tcl", required=True)
    command.set_defaults(run=_export_sizes)

    command = commands.add_parser("fit", help="fit the devices from ngspice sweeps of the kit")
    command.add_argument("--kit", default="sky130A")
    command.add_argument("--device", action="append", help="only this device (repeatable)")
    command.add_argument("--typical", action="store_true", help="only the typical corner of each kind")
    command.add_argument("--temp", action="append", help="only this temperature in C (repeatable)")
    command.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the cores)")
    command.add_argument("--runs", default="build/fits", help="run folders")
    command.add_argument("--out", default="design/fits")
    command.add_argument("--compare", action="store_true", help="compare with the tables in --out, write nothing")
    command.set_defaults(run=_fit)

    command = commands.add_parser("predict", help="the design equations at a corner, or over the grid")
    command.add_argument("--corner", help="a corner of the specification")
    command.add_argument("--vdd", type=float, help="supply in V (default: the corner's)")
    command.add_argument("--temp", type=float, help="temperature in C (default: the corner's)")
    command.add_argument("--grid", action="store_true", help="every process and passive corner, supply and temperature")
    command.add_argument("--rst", help="with --grid, also write the table here")
    command.add_argument("--sizes", default="design/sizes.toml")
    command.add_argument("--targets", default="design/multiplier.toml")
    command.add_argument("--fits", default="design/fits")
    command.add_argument("--limits", default="signoff/multiplier.limits.toml")
    command.set_defaults(run=_predict)

    command = commands.add_parser("k-check", help="the tool's K against ngspice on the core at every corner")
    command.add_argument("--netlist", default="build/netlist/multiplier_core.spice")
    command.add_argument("--sizes", default="design/sizes.toml")
    command.add_argument("--targets", default="design/multiplier.toml")
    command.add_argument("--fits", default="design/fits")
    command.add_argument("--limits", default="signoff/multiplier.limits.toml")
    command.add_argument("--runs", default="build/k-check")
    command.add_argument("--jobs", type=int, default=None)
    command.add_argument("--rst", help="also write the table here")
    command.set_defaults(run=_k_check)

    command = commands.add_parser("fit-report", help="write the fit tables as reStructuredText")
    command.add_argument("--fits", default="design/fits")
    command.add_argument("--out", default="doc/fit_tables.rst")
    command.add_argument("--check", action="store_true", help="change nothing, fail if the file is stale")
    command.set_defaults(run=_fit_report)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (SizesError, FitError, KitError, SweepError, DesignError) as error:
        print(f"isoquart: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
