"""Data threshold placement scan: the model bench's jitter scripts at each THR_SPLIT setting."""
import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benchlib import spice
from model import bench, corner_bench, params

SPLIT_ADDRESS = 0x2C
SPLIT_SETTINGS = range(16)
DEFAULT_SPLITS = (8, 9, 10, 11, 12, 13)
JITTER_SCRIPTS = ("jtol_2mhz", "jtol_2mhz_prbs31", "jtol_50mhz")
FIGURES = ("jtol_2mhz_uipp", "jtol_50mhz_uipp")
FOLDER = bench.ROOT / "build" / "scan"


class ScanError(RuntimeError):
    pass


def checked_splits(splits):
    splits = list(splits)
    if not splits:
        raise ScanError("no THR_SPLIT setting to scan")
    for split in splits:
        if isinstance(split, bool) or not isinstance(split, int) or split not in SPLIT_SETTINGS:
            raise ScanError(f"THR_SPLIT setting {split!r} is outside 0 to 15")
    if len(set(splits)) != len(splits):
        raise ScanError(f"THR_SPLIT settings {splits} repeat a setting")
    return splits


def jitter_rows(path=spice.LIMITS):
    """The specification's rows on the model's jitter figures: name, figure, lower limit and whether a stretch goal."""
    try:
        with open(path, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ScanError(f"limits {path}: {error}") from None
    rows = []
    for spec in specs:
        given = str(spec.get("figure", ""))
        figure = given.removeprefix("model.")
        if given.startswith("model.") and figure in FIGURES:
            if "min" not in spec:
                raise ScanError(f"row {spec.get('name')} on {figure} has no lower limit")
            rows.append((spec["name"], figure, float(spec["min"]), bool(spec.get("stretch", False))))
    for figure in FIGURES:
        if not any(row[1] == figure and not row[3] for row in rows):
            raise ScanError(f"limits {path}: no required row on model.{figure}")
    return rows


def scripts(split):
    """The training script and the bench's jitter scripts, each with the setting written before its first training."""
    setting = f"write {SPLIT_ADDRESS} {split}\n"
    named = corner_bench.scripts()
    found = {"train": setting + corner_bench.TRAIN}
    found.update((name, setting + named[name]) for name in JITTER_SCRIPTS)
    return found


def trained_ctle(split, lines):
    """The CTLE code of one training, or None when the logic did not finish training."""
    trained, codes = bench.records(lines, "train"), bench.records(lines, "codes")
    if not trained or not codes or "trained" not in trained[0]:
        raise ScanError(f"THR_SPLIT {split}: the training run gave no train or codes record")
    ctle = codes[0].get("ctle")
    if not isinstance(ctle, int) or ctle not in params.CTLE_CODES:
        raise ScanError(f"THR_SPLIT {split}: trained CTLE code {ctle!r} is not 0 to 7")
    return ctle if trained[0]["trained"] == 1 else None


def row(split, outputs, rows):
    """One setting's figures and verdict from its runs' output lines."""
    missing = [name for name in ("train", *JITTER_SCRIPTS) if name not in outputs]
    if missing:
        raise ScanError(f"THR_SPLIT {split}: no output of {', '.join(missing)}")
    try:
        slow, fast, notes = corner_bench.jitter_figures(outputs)
        prbs7, prbs31 = (corner_bench.jitter_result(outputs[name], name)["uipp"] for name in JITTER_SCRIPTS[:2])
    except (KeyError, TypeError, ValueError) as error:
        raise ScanError(f"THR_SPLIT {split}: garbled jitter record ({type(error).__name__}: {error})") from None
    except bench.BenchError as error:
        raise ScanError(f"THR_SPLIT {split}: {error}") from None
    figures = {"jtol_2mhz_uipp": slow, "jtol_50mhz_uipp": fast}
    for value in (slow, fast, prbs7, prbs31):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ScanError(f"THR_SPLIT {split}: jitter tolerance {value!r} is not a figure")
    missed = [name for name, figure, limit, goal in rows if not goal and not figures[figure] >= limit]
    stretch = [name for name, figure, limit, goal in rows if goal and not figures[figure] >= limit]
    return {"split": split, "jtol_2mhz": slow, "prbs7": prbs7, "prbs31": prbs31, "jtol_50mhz": fast,
            "ctle": trained_ctle(split, outputs["train"]), "missed": missed, "stretch_missed": stretch, "notes": notes}


def verdict(one):
    return "pass" if not one["missed"] else "fail (" + ", ".join(one["missed"]) + ")"


def stretch_verdict(one, rows):
    if not any(stretch for *_, stretch in rows):
        return "none"
    return "met" if not one["stretch_missed"] else "missed"


def table(found, rows):
    header = ("THR_SPLIT", "jtol_2mhz", "PRBS7", "PRBS31", "jtol_50mhz", "ctle", "stretch", "verdict")
    lines = [header]
    for one in found:
        ctle = "untrained" if one["ctle"] is None else str(one["ctle"])
        lines.append((f"{one['split']}/16", f"{one['jtol_2mhz']:.3f}", f"{one['prbs7']:.3f}", f"{one['prbs31']:.3f}",
                      f"{one['jtol_50mhz']:.3f}", ctle, stretch_verdict(one, rows), verdict(one)))
    widths = [max(len(line[k]) for line in lines) for k in range(len(header) - 1)]
    return [" ".join(cell.ljust(width) for cell, width in zip(line, widths)) + " " + line[-1] for line in lines]


def limits_note(rows):
    parts = [f"{name} {limit:g} UIpp on {figure}{' (stretch)' if goal else ''}" for name, figure, limit, goal in rows]
    return "rows of the specification: " + ", ".join(parts)


def parameters(lane, par, command, root=FOLDER):
    """The parameter file, its corner and the run folder, from a lane run folder or a given file."""
    if lane is not None:
        lane = Path(lane)
        if not (lane / "blocks.json").is_file():
            raise ScanError(f"{lane}: no blocks.json of a lane run there")
        figures = params.from_lane_folder(lane)
        folder = Path(root) / figures["corner"]
        return params.write(figures, folder / "model.par", command), figures["corner"], folder
    path = Path(par)
    if not path.is_file():
        raise ScanError(f"{path}: no parameter file")
    corners = [key.removeprefix("corner_") for key in params.read(path) if key.startswith("corner_")]
    if len(corners) != 1:
        raise ScanError(f"{path}: {len(corners)} corner lines, expected one")
    return path.resolve(), corners[0], Path(root) / corners[0]


def run(par, splits, folder, jobs=2):
    """Every setting's row, from one build of the model in folder and one run folder a setting."""
    splits = checked_splits(splits)
    rows = jitter_rows()
    folder = Path(folder)
    executable = bench.build(folder)
    tasks = [(split, name, text) for split in splits for name, text in scripts(split).items()]
    # the long 2 MHz scripts go first so that a short one fills the last slot
    order = {name: k for k, name in enumerate(("jtol_2mhz_prbs31", "jtol_2mhz", "jtol_50mhz", "train"))}
    tasks.sort(key=lambda task: order[task[1]])
    outputs = {split: {} for split in splits}
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = [(split, name, pool.submit(bench.run, executable, par, text, folder / f"split_{split:02d}", name))
                   for split, name, text in tasks]
        try:
            for split, name, future in futures:
                outputs[split][name] = future.result()
        except bench.BenchError as error:
            pool.shutdown(wait=True, cancel_futures=True)
            raise ScanError(f"THR_SPLIT {split}: {error}") from None
    return [row(split, outputs[split], rows) for split in splits], rows
