"""Corner headers, cell netlists and ngspice runs for the project's command benches.

Under `signoff run` the header and netlist come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
By hand, the same text is made from signoff/rx.limits.toml and build/xschem, so a bench
gives the same deck either way.
"""
import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rx.limits.toml"
KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
KIT_CELL = re.compile(r"\w+_ASAP7_75t_R", re.I)


class SimulationError(RuntimeError):
    pass


# crossed corners for the block benches, outside the locked corners: each takes a locked corner
# and moves its temperature, supply or passive spread
CROSSED = {
    "ss_cold": ("ss", {"temp": -40}),
    "ff_hot_low": ("ff", {"temp": 125, "vdd": 0.665}),
    "ss_rc_low": ("ss", {"params": {"rscale": 0.8, "cscale": 0.9}}),
    "ff_rc_high": ("ff", {"params": {"rscale": 1.2, "cscale": 1.1}}),
}


def locked_corners():
    with open(LIMITS, "rb") as handle:
        return {one["name"]: one for one in tomllib.load(handle)["corner"]}


def corners():
    """The locked corners, then the crossed ones built from them."""
    found = locked_corners()
    for name, (base, changes) in CROSSED.items():
        if base not in found:
            raise SimulationError(f"crossed corner {name} needs the locked corner {base}")
        one = dict(found[base], **changes, name=name)
        one["params"] = dict(found[base].get("params", {}), **changes.get("params", {}))
        found[name] = one
    return found


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner(name=None):
    name = name or corner_name()
    found = corners()
    if name not in found:
        raise SimulationError(f"no corner {name!r} in {LIMITS.name}; known: {', '.join(found)}")
    return found[name]


def header(name=None):
    """The models, temperature and corner parameters, as signoff gives them."""
    name = name or corner_name()
    given = os.environ.get("SIGNOFF_HEADER")
    if given and os.environ.get("SIGNOFF_CORNER") == name:
        return Path(given).read_text()
    one = corner(name)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{one['process'].upper()}.pm", ".option seed=1",
             f".temp {one['temp']}", f".param vdd={one['vdd']}"]
    lines += [f".param {key}={value}" for key, value in one.get("params", {}).items()]
    return "\n".join(lines) + "\n"


_KIT = {}


def _kit_parts():
    if not _KIT:
        text = KIT_NETLIST.read_text(errors="replace")
        for part in re.split(r"(?i)\n\.subckt\s", "\n" + text)[1:]:
            body = re.split(r"(?im)^\.ends\b.*$", part, maxsplit=1)[0]
            _KIT[part.split(None, 1)[0].lower()] = ".subckt " + _for_osdi(body.rstrip()) + "\n.ends\n"
    return _KIT


def _for_osdi(text):
    """Kit devices as the OSDI models take them: named N..., with nfin and no width."""
    device = re.compile(r"(?im)^(m\S*)(\s+(?:\S+\s+){4}[np]mos_\w+)(.*)$")

    def rewrite(match):
        return "N" + match[1] + match[2] + re.sub(r"(?i)\s+w\s*=\s*\S+", "", match[3])
    return device.sub(rewrite, text)


def _kit_subcircuits(names):
    """The kit cells named, with the parasitic subcircuits that each one calls, callees first."""
    parts, found, todo = _kit_parts(), {}, list(names)
    while todo:
        name = todo.pop()
        if name in found or name not in parts:
            continue
        found[name] = parts[name]
        joined = re.sub(r"\n\+", " ", parts[name])
        todo += [word.lower() for word in re.findall(r"(?im)^x\S*\s.*?(\S+)\s*$", joined)]
    return dict(reversed(list(found.items())))


def cells(names=None):
    """The cells' subcircuits: signoff's file when signoff runs the bench, else build/xschem and the kit."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    folder = ROOT / "build" / "xschem"
    files = sorted(folder.glob("*.spice")) if names is None else [folder / f"{name}.spice" for name in names]
    missing = [str(f) for f in files if not f.exists()]
    if missing or not files:
        raise SimulationError(f"netlists missing, run make netlists: {', '.join(missing) or folder}")
    text = "\n".join(f.read_text() for f in files)
    joined = re.sub(r"\n\+", " ", text)
    wanted = {word.lower() for word in re.findall(r"(?im)^x\S*\s.*?(\S+)\s*$", joined) if KIT_CELL.fullmatch(word)}
    kit = _kit_subcircuits(wanted)
    if wanted - set(kit):
        raise SimulationError(f"kit cells not found: {', '.join(sorted(wanted - set(kit)))}")
    return text + "\n" + "\n".join(kit.values())


def spiceinit(folder):
    """ngspice's start-up file: signoff's where it is set, else our own with the kit's OSDI model."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return os.environ["SPICE_USERINIT_DIR"]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    init = Path(folder).resolve() / "spiceinit"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    return str(init)


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Undefined parameter|Unable to open|Too (few|many) parameters", re.M)


def run(deck, folder, name="run", limit_lines=None):
    """Run one ngspice deck in batch mode in folder. Returns the log; raises on any error or an unfinished run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=spiceinit(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if bad:
        raise SimulationError(f"{path}: {bad[0].strip()}")
    if done.returncode:
        raise SimulationError(f"{path}: ngspice exit {done.returncode}")
    if "ngspice_done" not in log:
        raise SimulationError(f"{path}: the run did not reach its end marker (echo ngspice_done)")
    return log


DECKS = ROOT / "benches"
DEFAULTS = ROOT / "build" / "bench"


def deck_text(name):
    """The plain deck benches/NAME.sp, with its includes taken from the run folder it is copied to."""
    path = DECKS / f"{name}.sp"
    if not path.exists():
        raise SimulationError(f"no deck {path}")
    text = path.read_text()
    prefix = f"../build/bench/{name}/"
    if prefix not in text:
        raise SimulationError(f"{path}: includes nothing from {prefix}")
    return text.replace(prefix, "")


def env_wire_scale():
    """The estimated wire loads' scale: $WIRE_SCALE, 1 where unset (2 in the wire-load study)."""
    given = os.environ.get("WIRE_SCALE", "1")
    try:
        scale = float(given)
    except ValueError:
        raise SimulationError(f"WIRE_SCALE must be a number, not {given!r}") from None
    if not scale > 0:
        raise SimulationError(f"WIRE_SCALE must be positive, not {given!r}")
    return scale


def corner_text(corner=None, wire_scale=None):
    """corner.spice of a plain deck: the corner's header and the wire-load scale."""
    wire_scale = env_wire_scale() if wire_scale is None else wire_scale
    if not wire_scale > 0:
        raise SimulationError(f"wire_scale must be positive, not {wire_scale}")
    return header(corner) + f".param wire_scale={wire_scale:g}\n"


def run_deck(name, folder, files, run_name="run", corner=None, wire_scale=None, cell_names=None):
    """Run the plain deck benches/NAME.sp in folder.

    folder gets the deck and its includes: corner.spice (header and wire_scale), cells.spice (the
    cell netlists) and each of files, {file name: text}, such as a stimulus or a code file.
    Returns the log, as run() does.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    written = {"corner.spice": corner_text(corner, wire_scale), "cells.spice": cells(cell_names), **files}
    for file_name, text in written.items():
        (folder / file_name).write_text(text)
    return run(deck_text(name), folder, run_name)


def write_defaults(name, files, corner="tt", wire_scale=None, cell_names=None):
    """The includes of benches/NAME.sp at the typical corner in build/bench/NAME, for a run by hand."""
    folder = DEFAULTS / name
    folder.mkdir(parents=True, exist_ok=True)
    written = {"corner.spice": corner_text(corner, wire_scale), "cells.spice": cells(cell_names), **files}
    for file_name, text in written.items():
        (folder / file_name).write_text(text)
    return folder


def measures(log):
    """name = value lines that ngspice's meas and print wrote, failed ones left out."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\b", log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def read_wrdata(path, columns):
    """Read ngspice wrdata output (time value pairs for each vector) into {name: (t, v)}."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no waveform file")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(columns)}")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(columns)}


def bench_cpu_seconds():
    """User and system CPU time of this process and of every finished process it started."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        used = resource.getrusage(who)
        total += used.ru_utime + used.ru_stime
    return total


def bench_cpu_note():
    return f"note: CPU time of the bench {bench_cpu_seconds():.0f} s, its own process and every run it started"
