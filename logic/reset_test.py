"""Icarus reset test of rx_logic: prints logic.unknown_outputs and fails on any unknown output."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "logic" / f"{name}.sv" for name in
           ("rx_pkg", "rx_gearbox", "rx_cdr", "rx_adapt", "rx_prbs", "rx_seq", "rx_regs", "rx_logic")]
BENCH = ROOT / "logic" / "tb" / "tb_reset.sv"
ENV = {**os.environ, "TMPDIR": "/tmp"}
RESULT = re.compile(r"^unknown_outputs (\d+)$")


def note(text):
    for line in str(text).strip().splitlines() or [""]:
        print(f"note: {line}")


def run(sources):
    """Compile and run the reset testbench; returns (unknown outputs, notes) or raises RuntimeError."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    for source in list(sources) + [BENCH]:
        if not Path(source).is_file():
            raise RuntimeError(f"missing source {source}")
    with tempfile.TemporaryDirectory(dir="/tmp") as folder:
        image = Path(folder) / "reset.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(image),
                                *map(str, sources), str(BENCH)],
                               capture_output=True, text=True, env=ENV)
        if build.returncode != 0:
            raise RuntimeError("iverilog failed:\n" + build.stderr + build.stdout)
        sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             env=ENV)
    lines = sim.stdout.splitlines()
    counts = [int(m.group(1)) for m in map(RESULT.match, lines) if m]
    if sim.returncode != 0 or len(counts) != 1:
        raise RuntimeError("simulation did not finish:\n" + sim.stdout[-2000:] + sim.stderr[-2000:])
    return counts[0], [line[6:] for line in lines if line.startswith("note: ")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", action="append", type=Path,
                        help="design file in place of the logic sources (repeatable)")
    args = parser.parse_args(argv)
    try:
        unknown, notes = run(args.source or SOURCES)
    except RuntimeError as error:
        note(error)
        return 2
    print(f"logic.unknown_outputs = {unknown}")
    for text in notes:
        note(text)
    return 1 if unknown else 0


if __name__ == "__main__":
    sys.exit(main())
