"""Build the model around the real logic in Verilator and run bench scripts on it."""
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ["rx_pkg.sv", "rx_gearbox.sv", "rx_cdr.sv", "rx_adapt.sv", "rx_prbs.sv", "rx_seq.sv", "rx_regs.sv", "rx_logic.sv"]
MODEL = ["model_support.sv", "model_clock.sv", "model_channel.sv", "model_slicer.sv", "model_deser.sv", "model_bench.sv"]
# under sign-off every bench run builds in its own folder, since corners run side by side
BUILD = Path(os.environ["SIGNOFF_DIR"]) / "model" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "model"
BINARY = "model_bench"
# a script that has not finished in this many CPU seconds is stopped and fails
RUN_LIMIT_S = 600


class BenchError(RuntimeError):
    pass


def sources():
    files = [ROOT / "logic" / name for name in LOGIC] + [ROOT / "model" / name for name in MODEL]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    return files


def environment():
    return dict(os.environ, TMPDIR="/tmp")


# Each bench builds its own copy, eight in a whole sign-off run. Compiled for size on one job, a build
# costs 46 instead of 66 CPU seconds and the runs are no slower, with the same output to the bit.
VERILATOR = ["verilator", "--binary", "--timing", "-O3", "-Wno-fatal", "-Wno-lint", "-Wno-style",
             "-MAKEFLAGS", "OPT_FAST=-Os OPT_SLOW=-O0", "-j", "1", "--top-module", "model_bench"]


def build(folder=BUILD):
    """Verilate and compile the bench once; returns the executable."""
    if shutil.which("verilator") is None:
        raise BenchError("verilator is not on PATH")
    files = sources()
    folder = Path(folder)
    objects = folder / "obj"
    executable = objects / BINARY
    if executable.exists() and all(path.stat().st_mtime < executable.stat().st_mtime for path in files):
        return executable
    objects.mkdir(parents=True, exist_ok=True)
    command = [*VERILATOR, "--Mdir", str(objects), "-o", BINARY, *map(str, files)]
    done = subprocess.run(command, capture_output=True, text=True, env=environment())
    if done.returncode != 0 or not executable.exists():
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-30:])
        raise BenchError(f"verilator build failed:\n{tail}")
    return executable


def run(executable, params, script_text, folder, name, seed=1):
    """Run one script on a parameter file; returns the output lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{name}.script"
    script.write_text(script_text)
    log = folder / f"{name}.log"
    # power-up values are pinned to zero so that no state starts from Verilator's own seed
    command = [str(executable), f"+params={params}", f"+script={script}", f"+seed={seed}", "+verilator+rand+reset+0",
               "+verilator+seed+1"]

    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (RUN_LIMIT_S, RUN_LIMIT_S + 5))

    done = subprocess.run(command, capture_output=True, text=True, env=environment(), preexec_fn=limit)
    log.write_text(done.stdout + done.stderr)
    lines = done.stdout.splitlines()
    if done.returncode != 0 or not any(line.startswith("done ") for line in lines):
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-10:])
        raise BenchError(f"{name}: the model run did not finish (exit {done.returncode}):\n{tail}")
    return lines


FIELD = re.compile(r"(\w+)=(\S+)")


def records(lines, kind):
    """The key=value fields of every output line that starts with kind."""
    found = []
    for line in lines:
        if line.split(" ", 1)[0] == kind:
            fields = {}
            for key, value in FIELD.findall(line):
                try:
                    fields[key] = float(value) if any(c in value for c in ".e") else int(value)
                except ValueError:
                    fields[key] = value
            found.append(fields)
    return found


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime
