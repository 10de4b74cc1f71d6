# ---------------------------------------------------------------------------
# cli.py: abrix command line
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import cells, flow, jobs, kit, liberty, netlist

CELL = "sky130_fd_io__top_gpiov2"


def _corners(args):
    temps = {}
    for item in args.temp or []:
        name, _, value = item.partition("=")
        try:
            temps[name] = float(value)
        except ValueError:
            raise SystemExit(f"abrix: --temp takes CORNER=DEGREES, not {item!r}")
    unknown = set(temps) - set(args.corners)
    if unknown:
        raise SystemExit(f"abrix: --temp names corners that are not run: {', '.join(sorted(unknown))}")
    return [kit.corner(name, temps.get(name)) for name in args.corners]


def run_name(args):
    return f"'abrix {args.command}' at commit {flow.source_commit()}"


def _configurations(args):
    chosen = [configuration for configuration in cells.SCOPES[args.scope] if configuration.cell == args.cell]
    if not chosen:
        raise SystemExit(f"abrix: no configuration of {args.cell} is in the {args.scope} scope")
    if args.configurations:
        names = args.configurations.split(",")
        unknown = [name for name in names if name not in {configuration.name for configuration in chosen}]
        if unknown:
            raise SystemExit(f"abrix: {', '.join(unknown)} is not a configuration of the {args.scope} scope "
                             f"({', '.join(configuration.name for configuration in chosen)})")
        chosen = [configuration for configuration in chosen if configuration.name in names]
    return chosen


def command_netlist(args):
    path, applied = flow.prepare_netlist(args.build, args.cell, args.kit)
    print(f"abrix: wrote {path} with {len(applied)} bin fix{'es' * (len(applied) != 1)}, and "
          f"{flow.path_cells_path(args.build)}")


def command_sweep(args):
    # the model of an earlier run must not outlive a failed sweep
    flow.ibis_path(args.build, args.cell).unlink(missing_ok=True)
    flow.pair_ibis_path(args.build, args.cell).unlink(missing_ok=True)
    for corner in args.corners:
        liberty.library_path(args.build, args.cell, corner).unlink(missing_ok=True)
    stages = tuple(args.stages.split(",")) if args.stages else flow.STAGES
    from . import tristate

    failures = flow.sweep(args.build, _configurations(args), _corners(args), args.jobs, stages=stages,
                          grid=tristate.GRIDS[args.scope])
    report = Path(args.build) / "run_report.md"
    lines = ["# Run report", "", f"Run: {run_name(args)}.", "", f"Stages: {', '.join(stages)}.", ""]
    if failures:
        lines += ["The following jobs failed and yield no value.", "", "| Job | Error |", "|---|---|"]
        lines += [f"| {name} | {error.splitlines()[0] if error else ''} |" for name, error in failures]
        lines += ["", "Each job's deck and log are in build/run/worker*/."]
    else:
        lines.append("Every job ran and was measured.")
    report.write_text("\n".join(lines) + "\n")
    for name, error in failures:
        print(f"abrix: FAILED {name}: {error}", file=sys.stderr)
    if failures:
        raise SystemExit(f"abrix: {len(failures)} jobs failed; see {report}")


def command_ibis(args):
    path = flow.write_ibis(args.build, args.cell, _configurations(args), _corners(args), flow.sweep_run_name(args.build))
    print(f"abrix: wrote {path} and {flow.pair_ibis_path(args.build, args.cell)}")
    left_out = flow.left_out_path(args.build, args.cell)
    if left_out.exists():
        for name, misses in flow.read_json(left_out, "models left out").items():
            print(f"abrix: LEFT OUT {name}: {'; '.join(misses)}", file=sys.stderr)


def command_liberty(args):
    written, left_out = flow.write_liberty(args.build, args.cell, _configurations(args), _corners(args),
                                           flow.sweep_run_name(args.build), args.scope)
    for path in written:
        print(f"abrix: wrote {path}")
    for corner, misses in left_out.items():
        print(f"abrix: LEFT OUT {args.cell} at {corner}: {'; '.join(misses)}", file=sys.stderr)


def command_report(args):
    from . import report

    path = report.write(args.build, args.cell, _configurations(args), _corners(args), flow.sweep_run_name(args.build),
                        Path(args.reports), args.scope)
    print(f"abrix: wrote {path}")
    path = report.write_arcs(args.build, args.cell, _configurations(args), _corners(args), flow.sweep_run_name(args.build),
                             Path(args.reports), args.scope)
    print(f"abrix: wrote {path}")


def command_compare(args):
    from . import compare

    failures = compare.run(args.build, args.cell, _configurations(args), _corners(args), Path(args.reports), args.scope)
    if failures:
        raise SystemExit("abrix: " + "; ".join(failures))


def command_run(args):
    for step in (command_netlist, command_sweep, command_ibis, command_liberty, command_compare, command_report):
        step(args)


def command_bench(args):
    from . import bench

    return bench.main(args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="abrix", description="sky130_fd_io pad characteriser")
    parser.add_argument("--build", default="build")
    parser.add_argument("--reports", default="reports")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS), choices=list(kit.CORNERS))
    parser.add_argument("--temp", action="append", metavar="CORNER=DEGREES", help="run a corner at another temperature")
    parser.add_argument("--jobs", type=int, default=None, help="worker processes (default: one a core)")
    parser.add_argument("--scope", choices=("sample", "full"), default="sample")
    parser.add_argument("--configurations", metavar="LIST",
                        help="comma-separated configurations of the scope to run (default: all of them)")
    parser.add_argument("--scheduler", metavar="ADDRESS",
                        help="send jobs to a dask.distributed scheduler instead of the local pool")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function in (("netlist", command_netlist), ("sweep", command_sweep), ("ibis", command_ibis),
                           ("liberty", command_liberty),
                           ("compare", command_compare), ("report", command_report), ("run", command_run)):
        command = commands.add_parser(name)
        command.set_defaults(function=function, stages=None)
        if name == "sweep":
            command.add_argument("--stages", metavar="LIST",
                                 help=f"comma-separated stages to sweep again, of {', '.join(flow.STAGES)} (default: all)")
    bench_parser = commands.add_parser("bench", help="a specification bench that signoff runs")
    bench_parser.add_argument("name", choices=("iv", "ivref", "between", "zfit", "pair", "enable", "disable", "float", "paths",
                                              "kitref", "ramp", "record-ref"))
    bench_parser.set_defaults(function=command_bench)
    args = parser.parse_args(argv)
    jobs.set_scheduler(args.scheduler)
    try:
        return args.function(args) or 0
    except (flow.FlowError, kit.KitError, cells.CellError, netlist.NetlistError, jobs.JobError) as error:
        raise SystemExit(f"abrix: {error}")


if __name__ == "__main__":
    sys.exit(main())
