import argparse
import importlib.util
import sys
from pathlib import Path

from benchlib import spice
from model import bench, params
from model import scan as placement

RESET_TEST = Path(__file__).resolve().parent.parent / "logic" / "reset_test.py"


def reset_test():
    spec = importlib.util.spec_from_file_location("reset_test", RESET_TEST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.run(module.SOURCES)


def logic(args):
    from model import logic_bench
    start = bench.cpu_seconds()
    try:
        results = logic_bench.run_all(jobs=args.jobs)
    except bench.BenchError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1
    try:
        unknown, reset_notes = reset_test()
    except RuntimeError as error:
        print(f"logic reset test could not run: {error}", file=sys.stderr)
        return 1
    failures = [(name, problems) for name, problems in results if problems]
    print(f"failures = {len(failures)}")
    print(f"cases = {len(results)}")
    for name, problems in failures:
        print(logic_bench.summary_line(name, problems))
    passed = ", ".join(name for name, problems in results if not problems)
    print(f"note: model with the real rx_logic, cases passed: {passed or 'none'}")
    print(f"unknown_outputs = {unknown}")
    for text in reset_notes:
        print(f"note: reset test: {text}")
    print(f"note: CPU time of the build and runs {bench.cpu_seconds() - start:.0f} s")
    print(spice.bench_cpu_note())
    return 0


def run(args):
    from model import corner_bench
    corner = args.corner or spice.corner_name()
    try:
        figures, notes = corner_bench.run(corner, jobs=args.jobs)
    except (bench.BenchError, params.ParameterError) as error:
        print(f"model bench could not run at corner {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    for note in notes:
        print(f"note: {note}")
    print(spice.bench_cpu_note())
    return 0


def plots(args):
    from model import plots as figures
    command = f"python3 -m model plots --par {figures.named_source(args.par)}"
    try:
        paths, notes = figures.draw(args.par, args.out, command, jobs=args.jobs)
    except (bench.BenchError, params.ParameterError) as error:
        print(f"model plots could not be drawn: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    for note in notes:
        print(f"note: {note}")
    print(spice.bench_cpu_note())
    return 0


def scan(args):
    given = f"--lane {args.lane}" if args.lane is not None else f"--par {args.par}"
    source = f"the lane run in {args.lane}" if args.lane is not None else args.par
    command = f"python3 -m model scan {given} --splits {' '.join(map(str, args.splits))}"
    start = bench.cpu_seconds()
    try:
        splits = placement.checked_splits(args.splits)
        path, corner, folder = placement.parameters(args.lane, args.par, command)
        found, rows = placement.run(path, splits, folder, jobs=args.jobs)
    except (placement.ScanError, bench.BenchError, params.ParameterError) as error:
        print(f"threshold placement scan could not run: {error}", file=sys.stderr)
        return 1

    lines = [f"model at corner {corner}, parameters from {source}, "
             f"THR_SPLIT written before every training of the real rx_logic, jitter tolerance in UIpp",
             *placement.table(found, rows),
             f"note: {found[0]['notes'][-1]}",
             f"note: {placement.limits_note(rows)}",
             "note: ctle is the code of one PRBS7 training at the setting, without jitter"]
    for one in found:
        lines += [f"note: THR_SPLIT {one['split']}: {text}" for text in one["notes"][:-1]]
    lines += [f"note: CPU time of the build and runs {bench.cpu_seconds() - start:.0f} s", spice.bench_cpu_note()]
    print("\n".join(lines))
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join([command, *lines]) + "\n")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    logic_parser = commands.add_parser("logic", help="the logic bench: every case on the model with the real logic")
    logic_parser.set_defaults(action=logic)
    runner = commands.add_parser("run", help="the model bench at one corner")
    runner.add_argument("--corner", default=None, help="tt, ss or ff (default: $SIGNOFF_CORNER or tt)")
    runner.set_defaults(action=run)
    drawer = commands.add_parser("plots", help="training, wake and bathtub figures of the model")
    drawer.add_argument("--par", default=str(Path(__file__).resolve().parent.parent / "tests" / "cases" / "model_tt.par"),
                        help="parameter file (default: tests/cases/model_tt.par)")
    drawer.add_argument("--out", default="doc", help="folder of the PNG files")
    drawer.set_defaults(action=plots)
    scanner = commands.add_parser("scan", help="the jitter scripts of the model bench at each THR_SPLIT setting")
    given = scanner.add_mutually_exclusive_group(required=True)
    given.add_argument("--lane", help="a lane run folder holding blocks.json")
    given.add_argument("--par", help="a parameter file")
    scanner.add_argument("--splits", type=int, nargs="+", default=list(placement.DEFAULT_SPLITS),
                         help="THR_SPLIT settings, 0 to 15")
    scanner.add_argument("--out", default=None, help="a file that also receives the table and its notes")
    scanner.set_defaults(action=scan)
    for one in (logic_parser, runner, drawer, scanner):
        one.add_argument("--jobs", type=int, default=2, help="parallel model runs")
    args = parser.parse_args(argv)
    return args.action(args)


if __name__ == "__main__":
    sys.exit(main())
