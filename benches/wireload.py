"""The wire-load study: every bench at the locked corners with the estimated wire loads doubled.

Each bench runs as its own command in its own folder, with WIRE_SCALE, SIGNOFF_CORNER and
SIGNOFF_DIR set, and every "name = number" line it prints is a figure. A bench that fails keeps
its last error line in the results, so a broken margin shows as a failure beside the others.
"""
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benchlib import spice

ROOT = spice.ROOT
RUNS = ROOT / "build" / "run" / "wireload"
RESULTS = ROOT / "doc" / "wireload.txt"
CORNERS = ("tt", "ss", "ff")
SCALES = (1.0, 2.0)

# the sign-off benches run at the doubled loads only, because CI runs them at the estimated ones;
# the block benches that sign-off does not run, at both
BENCHES = {
    "lane": "python3 -m benches.lane run",
    "model": "python3 -m model run",
    "pi": "python3 -m benches.pi",
    "slicer_mc": "python3 -m benches.slicer_mc",
    "slicer": "python3 -m benches.slicer --table",
    "clkbuf": "python3 -m benches.clkbuf --short",
    "ctle": "python3 -m benches.ctle",
    "deser": "python3 -m benches.deser",
}
SIGNOFF_BENCHES = ("lane", "model", "pi", "slicer_mc")
# the longest first, so the pool ends together
ORDER = ("lane", "model", "slicer_mc", "slicer", "pi", "deser", "ctle", "clkbuf")
FIGURE = re.compile(r"^([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class StudyError(RuntimeError):
    pass


def figures(text):
    """{name: value} of the "name = number" lines of a bench's output, in order."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def last_error(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def scales_of(bench):
    return (2.0,) if bench in SIGNOFF_BENCHES else SCALES


def lane_figures(folder):
    """Figures of the lane's block runs that it prints no line for: the aperture after each slicer
    clock edge, the four sampling instants' spacing error and the DAC's mean step over its range."""
    path = Path(folder) / "blocks.json"
    if not path.exists():
        return {}
    try:
        blocks = json.loads(path.read_text())
        apertures = [float(value) for value in blocks["aperture_offsets_ps"]]
        instants = [float(value) for value in blocks["instants_ps"]]
        table = {int(code): float(mv) for code, mv in blocks["dac_table_mv"].items()}
    except (ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{path}: {error}") from None
    if len(apertures) != 4 or len(instants) != 4 or -127 not in table or 127 not in table:
        raise StudyError(f"{path}: four apertures, four instants and codes -127 and 127 are needed")
    quarter = 62.5
    spacing = max(abs((instants[(p + 1) % 4] - instants[p]) % 250.0 - quarter) for p in range(4))
    return {"aperture_min_ps": min(apertures), "aperture_max_ps": max(apertures),
            "phase_spacing_error_ps": spacing, "dac_mean_step_mv": (table[127] - table[-127]) / 254}


def outcome(bench, folder, text, returncode=None):
    """(figures, error) of a case from its output; where the exit code is not known, a traceback or
    no figure at all marks a failure."""
    found = figures(text)
    if bench == "lane":
        found.update(lane_figures(folder))
    failed = returncode if returncode is not None else int("Traceback" in text)
    if failed:
        return found, f"exit {failed}: {last_error(text)}"
    if not found:
        return found, "printed no figure"
    return found, None


def case_folder(bench, corner, scale, runs=RUNS):
    return (Path(runs) / f"scale{scale:g}" / bench / corner).resolve()


def run_case(bench, corner, scale, runs=RUNS, python=sys.executable):
    """One bench at one corner and wire-load scale. Returns (figures, None) or (figures so far, error)."""
    if bench not in BENCHES:
        raise StudyError(f"no bench {bench!r}; known: {', '.join(BENCHES)}")
    folder = case_folder(bench, corner, scale, runs)
    folder.mkdir(parents=True, exist_ok=True)
    words = BENCHES[bench].split()
    words[0] = python
    env = dict(os.environ, WIRE_SCALE=f"{scale:g}", SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(folder),
               LANE_JOBS=os.environ.get("LANE_JOBS", "2"))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"):
        env.pop(name, None)
    done = subprocess.run(words + ["--corner", corner], cwd=ROOT, env=env, capture_output=True, text=True)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    return outcome(bench, folder, done.stdout, done.returncode)


def collect_case(bench, corner, scale, runs=RUNS):
    """A case from the command.log that an earlier run left in its folder."""
    folder = case_folder(bench, corner, scale, runs)
    log = folder / "command.log"
    if not log.exists():
        return {}, "not run: no command.log"
    return outcome(bench, folder, log.read_text())


def table(results, corners=CORNERS, scales=SCALES):
    """Text of the results: a block per bench, a row per figure, a column per corner and scale."""
    heads = [f"{corner} x{scale:g}" for corner in corners for scale in scales]
    lines = []
    for bench in ORDER:
        cases = {key: value for key, value in results.items() if key[0] == bench}
        if not cases:
            continue
        names = []
        for found, _ in cases.values():
            names += [name for name in found if name not in names]
        width = max([len(name) for name in names] + [24])
        lines += ["", f"{bench} ({BENCHES[bench]})", "  ".join([" " * width] + [f"{h:>10}" for h in heads])]
        for name in names:
            row = []
            for corner in corners:
                for scale in scales:
                    found, _ = cases.get((bench, corner, scale), ({}, None))
                    row.append(f"{found[name]:>10.4g}" if name in found else f"{'-':>10}")
            lines.append("  ".join([name.ljust(width)] + row))
        for (_, corner, scale), (_, error) in sorted(cases.items(), key=lambda item: (item[0][1], item[0][2])):
            if error:
                lines.append(f"FAILED at {corner} x{scale:g}: {error}")
    return "\n".join(lines) + "\n"


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise StudyError("not in a git checkout: the results must name the commit they ran on")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.wireload")
    parser.add_argument("--benches", nargs="+", default=list(ORDER), help="some of: " + " ".join(ORDER))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--scales", nargs="+", type=float, help="every bench at these scales (default: 2 for the "
                        "sign-off benches, 1 and 2 for the others)")
    parser.add_argument("--jobs", type=int, default=4, help="bench commands at once (the lane and model run LANE_JOBS ngspice each)")
    parser.add_argument("--out", type=Path, default=RESULTS)
    parser.add_argument("--collect", type=Path, help="run nothing, and read the cases that an earlier run left in "
                        "this folder (its build/run/wireload)")
    args = parser.parse_args(argv)
    unknown = [bench for bench in args.benches if bench not in BENCHES]
    if unknown or args.jobs < 1 or any(not scale > 0 for scale in args.scales or []):
        parser.error(f"unknown bench {unknown}" if unknown else "jobs and scales must be positive")
    for corner in args.corners:
        spice.corner(corner)

    where = commit()
    if args.collect:
        stamp = Path(args.collect) / "commit.txt"
        if not stamp.exists():
            raise StudyError(f"{stamp}: the runs do not say which commit made them")
        where = stamp.read_text().strip()
    else:
        RUNS.mkdir(parents=True, exist_ok=True)
        (RUNS / "commit.txt").write_text(where + "\n")
    cases = [(bench, corner, scale) for bench in ORDER if bench in args.benches
             for corner in args.corners for scale in (args.scales or scales_of(bench))]
    if args.collect:
        results = {case: collect_case(*case, runs=args.collect) for case in cases}
    else:
        with ThreadPoolExecutor(args.jobs) as pool:
            jobs = {case: pool.submit(run_case, *case) for case in cases}
            results = {case: job.result() for case, job in jobs.items()}
    given = sys.argv[1:] if argv is None else list(argv)
    command = " ".join(["python3 -m benches.wireload", *given])
    made = f"from the runs that python3 -m benches.wireload left on commit {where}" if args.collect else f"make wireload, on commit {where}"
    header = [f"# generated by benches/wireload.py ({command}) {made}; do not edit",
              "# schematic figures of each bench at the locked corners, with every estimated wire load",
              "# (leaf blocks and rx_slice) scaled by the factor in the column head; a failed case keeps",
              "# its last line and no figures; the sign-off benches at scale 1 are CI's own runs"]
    text = "\n".join(header) + "\n" + table(results, args.corners, sorted({case[2] for case in cases}))
    args.out.write_text(text)
    print(text)
    failed = [case for case, (_, error) in results.items() if error]
    print(f"{len(cases) - len(failed)} of {len(cases)} cases ran, results in {args.out}")
    for bench, corner, scale in failed:
        print(f"failed: {bench} at {corner} x{scale:g}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
