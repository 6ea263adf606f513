"""Synthesis of rx_logic for asap7 as the stock flow does it, with each module's cell count."""
import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
SOURCES = [ROOT / "logic" / f"{name}.sv" for name in
           ("rx_pkg", "rx_gearbox", "rx_cdr", "rx_adapt", "rx_prbs", "rx_seq", "rx_regs", "rx_logic")]


class SynthError(Exception):
    pass


def run_yosys(out, sources=SOURCES, script=ROOT / "flow" / "synth.tcl"):
    """Run yosys on the sources; returns its CPU seconds."""
    if shutil.which("yosys") is None:
        raise SynthError("yosys is not on PATH")
    platform = FLOW_HOME / "platforms" / "asap7"
    if not platform.is_dir():
        raise SynthError(f"{platform} is missing")
    for source in sources:
        if not Path(source).is_file():
            raise SynthError(f"{source} is missing")
    out.mkdir(parents=True, exist_ok=True)
    for name in ("flat.json", "modules.json"):
        (out / name).unlink(missing_ok=True)
    env = {**os.environ, "TERM": os.environ.get("TERM", "dumb"), "TMPDIR": "/tmp", "FLOW_HOME": str(FLOW_HOME),
           "PLATFORM_DIR": str(platform), "OUT": str(out), "SOURCES": " ".join(str(s) for s in sources)}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["yosys", "-q", "-l", str(out / "yosys.log"), "-c", str(script)], env=env,
                         stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if run.returncode != 0:
        raise SynthError(f"yosys failed ({run.returncode}): {run.stderr.strip()[-2000:]}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def read_stat(report):
    """The JSON of a yosys 'stat -json' report, whose log lines come first."""
    try:
        text = Path(report).read_text()
        return json.loads(text[text.index("\n{") + 1:] if not text.startswith("{") else text)
    except (OSError, ValueError) as error:
        raise SynthError(f"report {report} not understood: {error}") from error


def cell_counts(modules_report, flat_report):
    """(name, cells, area in um2) of each module, the top's own cells, their sum and the flat design."""
    try:
        modules = read_stat(modules_report)["modules"]
        rows = []
        for name, module in modules.items():
            name = name.lstrip("\\").split("$")[0]
            if not name.startswith("rx_"):
                continue
            # the top's count leaves its submodules out, but its area takes them in
            cells, area = int(module["num_cells"]), float(module["area"])
            rows.append((name, cells, None if name == "rx_logic" else area))
        rows.sort(key=lambda row: (row[0] == "rx_logic", row[0]))
        flat = read_stat(flat_report)["design"]
        flat_row = ("flat", int(flat["num_cells"]), float(flat["area"]))
    except (KeyError, TypeError, ValueError) as error:
        raise SynthError(f"reports not understood: {error}") from error
    if len(rows) < 2 or rows[-1][0] != "rx_logic" or any(cells <= 0 for _, cells, _ in rows[:-1]) or flat_row[1] <= 0:
        raise SynthError("reports hold no cells or no top module")
    rows.append(("sum", sum(cells for _, cells, _ in rows), None))
    return rows + [flat_row]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "synth")
    args = parser.parse_args(argv)
    try:
        cpu = run_yosys(args.out)
        rows = cell_counts(args.out / "modules.json", args.out / "flat.json")
    except SynthError as error:
        print(f"synth: {error}", file=sys.stderr)
        return 1
    print(f"{'module':<12} {'cells':>7} {'area um2':>9}")
    for name, cells, area in rows:
        print(f"{name:<12} {cells:>7} {'' if area is None else f'{area:.1f}':>9}")
    print(f"yosys CPU time {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
