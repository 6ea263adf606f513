"""Each block's shortest testbench at the four crossed corners, judged and kept in doc/crossed_corners.txt."""
import argparse
import fcntl
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from benchlib import spice

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "doc" / "crossed_corners.txt"
RUNS = ROOT / "build" / "run" / "crossed"
CORNERS = tuple(spice.CROSSED)
BLOCKS = ("pi", "clkbuf", "slicer", "deser", "ctle")
JOBS = 2
# The whole lane takes 31 to 35 CPU minutes at a crossed corner, so it runs only when named
# (--block lane) and writes into the lane's own run folder.
LANE = "lane"
LANE_RUNS = ROOT / "build" / "run" / "lane"

# best code and its outer level D from the CTLE code sweep at each crossed corner
# (python3 -m benches.ctle --codes --corner X), which is not run again here
CTLE_BEST = {"ss_cold": (7, 236.1), "ff_hot_low": (7, 126.4), "ss_rc_low": (7, 130.7), "ff_rc_high": (4, 181.0)}

# retiming window from the sampling edge to the deserialiser's capture edge, two UI
RETIME_WINDOW_PS = 125.0

FIGURE = re.compile(r"^\s*(?:[a-z_]+\.)?([a-z]\w*)\s*=\s*(\S+)\s*$", re.I)
THRESHOLD = re.compile(r"^threshold at code ([+-]\d+): (\S+) mV\s*$")
RECORD = re.compile(r"^case (\w+) (\w+) (pass|fail) cpu (\S+) s \| (.*?) \| (.*)$")


class CrossedError(RuntimeError):
    pass


def command(block, corner, folder):
    """The bench command of one case; the CTLE run sits at the corner's best code."""
    if block == LANE:
        return [sys.executable, "-m", "benches.lane", "run", "--corner", corner]
    base = [sys.executable, "-m", f"benches.{block}", "--corner", corner, "--folder", str(folder)]
    if block == "clkbuf":
        return base + ["--short"]
    if block == "ctle":
        return base + ["--skip-pulse", "--code", str(CTLE_BEST[corner][0]) if corner in CTLE_BEST else "C"]
    return base


def shown(words):
    """A command as the results file prints it, without the interpreter's path or the run folder."""
    words = list(words)
    if "--folder" in words:
        at = words.index("--folder")
        del words[at:at + 2]
    return " ".join(["python3"] + words[1:])


def parse_figures(text):
    """name = value lines of a bench's output, the block prefix dropped, and the slicer's thresholds."""
    found = {}
    for line in text.splitlines():
        threshold = THRESHOLD.match(line)
        match = threshold or FIGURE.match(line)
        if not match:
            continue
        name = f"thr_{int(threshold[1])}_mv" if threshold else match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise CrossedError(f"unreadable figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise CrossedError(f"figure not finite: {line.strip()}")
        found[name] = value
    return found


def bench_env():
    env = dict(os.environ, TMPDIR="/tmp")
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"):
        env.pop(name, None)
    return env


def lane_figures(path, since):
    """Codes, model and transistor eyes and CPU split from a lane run's lane.json, written after since."""
    path = Path(path)
    if not path.exists():
        raise CrossedError(f"{path}: no lane record")
    if path.stat().st_mtime < since:
        raise CrossedError(f"{path}: the lane record is older than this run")
    try:
        record = json.loads(path.read_text())
        codes, agreement, cpu = record["codes"], record["agreement"], record["cpu_s"]
        found = {"ctle_code": codes["ctle_code"], "pi_code": codes["pi_code"]}
        for kind in ("hi", "lo", "err"):
            found.update({f"thr_{kind}_{phase}": code for phase, code in enumerate(codes[f"thr_{kind}"])})
        found.update({name: agreement[name] for name in ("model_height_mv", "lane_height_mv", "model_margin_mv",
                                                            "lane_margin_mv")})
        found.update(block_runs_cpu_s=cpu["block_runs"], whole_deck_cpu_s=cpu["whole_deck"])
        found = {name: float(value) for name, value in found.items()}
    except (ValueError, KeyError, TypeError) as error:
        raise CrossedError(f"{path}: unreadable lane record ({error!r})") from None
    if not all(math.isfinite(value) for value in found.values()):
        raise CrossedError(f"{path}: a figure of the lane record is not finite")
    return found


def run_case(block, corner):
    """One bench run. Returns its figures, its CPU seconds with ngspice's, and the error that stopped it or None."""
    folder = RUNS / corner / block
    folder.mkdir(parents=True, exist_ok=True)
    words = command(block, corner, folder)
    started = time.time()
    with open(folder / "bench.out", "w") as out, open(folder / "bench.err", "w") as err:
        process = subprocess.Popen(words, cwd=ROOT, env=bench_env(), stdout=out, stderr=err)

        # wait4 reports the bench's CPU time with that of the ngspice runs it waited for, which
        # the process-wide child total cannot do while two cases run at once
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "bench.out").read_text()
    error = None
    try:
        figures = parse_figures(text)
    except CrossedError as found:
        figures, error = {}, str(found)
    if process.returncode:
        lines = [line.strip() for line in (folder / "bench.err").read_text().splitlines() if line.strip()]
        error = f"exit {process.returncode}: {lines[-1] if lines else 'no message'}"
    elif block == LANE and error is None:
        try:
            figures.update(lane_figures(LANE_RUNS / corner / "lane.json", started))
        except CrossedError as found:
            error = str(found)
    return figures, cpu, error


# rows: figure, bound, limit and source

def rows(block, corner):
    if block == "pi":
        return [("monotonic", "min", 1, "specification"), ("max_step_ps", "max", 7, "specification"),
                ("inl_ps", "max", 10, "specification")]
    if block == "clkbuf":
        return [("spacing_error_ps", "max", 2, "architecture"), ("high_min_pct", "min", 90, "logic level"),
                ("low_max_pct", "max", 10, "logic level")]
    if block == "slicer":
        return [("dac_range_mv", "min", 260, "architecture"), ("dac_mean_step_mv", "max", 2.5, "architecture"),
                ("dac_range_mv", "min", CTLE_BEST[corner][1], "D of the corner"),
                ("retime_ps", "max", RETIME_WINDOW_PS, "architecture")]
    if block == "deser":
        return [("word_errors", "max", 0, "error-free"), ("words_checked", "min", 15, "the run's length")] + \
               [(f"slack_p{phase}_ps", "min", 0, "positive") for phase in range(4)] + \
               [("hold_p0_ps", "min", 0, "positive"), ("clk_1g_after_rise_ps", "min", 0, "positive"),
                ("clk_1g_before_rise_ps", "min", 0, "positive")]
    if block == "ctle":
        return [("out_cm_v", "min", 0.40, "architecture"), ("out_cm_v", "max", 0.50, "architecture"),
                ("ctle_ib_ua", "min", 0, "positive"), ("pi_ib_min_ua", "min", 0, "positive"),
                ("dac_ib_min_ua", "min", 0, "positive")]
    if block == LANE:
        return [("bit_errors", "max", 0, "locked row prbs_corners"), ("bits_compared", "min", 254, "locked row prbs_bits"),
                ("subeye_height_mv", "min", 45, "locked row subeye_height"),
                ("subeye_width_ui", "min", 0.35, "locked row subeye_width"),
                ("height_agreement_pct", "max", 20, "locked row height_agreement"),
                ("margin_agreement_pct", "max", 20, "locked row margin_agreement")]
    raise CrossedError(f"no block {block!r}; known: {', '.join(BLOCKS + (LANE,))}")


def derived(block, corner, figures, others):
    """Figures computed from a case's own and, for the slicer's retiming, the deserialiser case's."""
    found = {}
    vdd_mv = spice.corner(corner)["vdd"] * 1e3
    if block == "clkbuf" and {"high_min_mv", "low_max_mv"} <= set(figures):
        found["high_min_pct"] = 100 * figures["high_min_mv"] / vdd_mv
        found["low_max_pct"] = 100 * figures["low_max_mv"] / vdd_mv
    if block == "slicer":
        deser = others.get(("deser", corner), {})
        if "clk_to_q_1mv_ps" in figures and "setup_rise_ps" in deser:
            found["retime_ps"] = figures["clk_to_q_1mv_ps"] + max(deser["setup_rise_ps"], deser["setup_fall_ps"])
    return found


def missed_rows(block, corner, figures):
    """Rows that the figures miss, a missing figure counted as missed."""
    missed = []
    for name, bound, limit, _ in rows(block, corner):
        value = figures.get(name)
        if value is None:
            missed.append(f"{name} missing")
        elif (bound == "min" and not value >= limit) or (bound == "max" and not value <= limit):
            missed.append(f"{name} {value:.4g} {'<' if bound == 'min' else '>'} {limit:g}")
    return missed


# results file

def read_records(path=RESULTS):
    """Cases kept in the results file, keyed by (block, corner)."""
    records = {}
    if not Path(path).exists():
        return records
    for line in Path(path).read_text().splitlines():
        if not line.startswith("case "):
            continue
        match = RECORD.match(line)
        if not match:
            raise CrossedError(f"{path}: unreadable record: {line}")
        block, corner, verdict, cpu, figures, note = match.groups()
        values = {}
        for word in figures.split():
            name, _, value = word.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                raise CrossedError(f"{path}: unreadable figure {word!r} in {block} {corner}") from None
        records[(block, corner)] = {"figures": values, "cpu": float(cpu), "note": note,
                                    "error": note[len("error: "):] if note.startswith("error: ") else None}
    return records


def judged(records):
    """Each record with its derived figures, missed rows and verdict."""
    own = {key: record["figures"] for key, record in records.items()}
    found = {}
    for (block, corner), record in records.items():
        figures = {name: value for name, value in record["figures"].items()
                   if name not in ("high_min_pct", "low_max_pct", "retime_ps")}
        figures.update(derived(block, corner, figures, own))
        missed = [] if record["error"] else missed_rows(block, corner, figures)
        found[(block, corner)] = dict(record, figures=figures, missed=missed,
                                      passed=not record["error"] and not missed)
    return found


def record_line(block, corner, record):
    figures = " ".join(f"{name}={value:.6g}" for name, value in record["figures"].items())
    if record["error"]:
        note = f"error: {record['error']}"
    else:
        note = "missed: " + ("; ".join(record["missed"]) or "none")
    verdict = "pass" if record["passed"] else "fail"
    return f"case {block} {corner} {verdict} cpu {record['cpu']:.1f} s | {figures} | {note}"


SUMMARY = {
    "pi": [("monotonic", "monotonic over 64 codes (1 = yes)", "{:.0f}"), ("max_step_ps", "largest step, ps", "{:.2f}"),
           ("inl_ps", "INL, ps", "{:.2f}"), ("supply_mw", "power with bias, mW", "{:.2f}")],
    "clkbuf": [("spacing_error_ps", "four-phase spacing error, ps", "{:.3f}"),
               ("high_min_mv", "lowest high level of the phases, mV", "{:.0f}"),
               ("low_max_mv", "highest low level of the phases, mV", "{:.0f}"),
               ("duty_pct", "worst duty cycle, %", "{:.1f}"), ("aon_skew_ps", "ck_aon behind ck, ps", "{:.2f}"),
               ("supply_mw", "both buffers, mW", "{:.3f}")],
    "slicer": [("clk_to_q_ps", "clock to q at 22 mV, ps", "{:.1f}"), ("clk_to_q_1mv_ps", "clock to q at 1 mV, ps", "{:.1f}"),
               ("retime_ps", "1 mV clock to q plus setup, ps", "{:.1f}"), ("offset_mv", "threshold at code 0, mV", "{:.2f}"),
               ("thr_-127_mv", "threshold at code -127, mV", "{:.1f}"), ("thr_127_mv", "threshold at code +127, mV", "{:.1f}"),
               ("dac_mean_step_mv", "mean DAC step, mV", "{:.2f}"), ("power_uw", "power with DAC, uW", "{:.1f}")],
    "deser": [("word_errors", "word errors", "{:.0f}"), ("words_checked", "words checked", "{:.0f}"),
              ("slack_min_ps", "smallest retiming slack, ps", "{:.1f}"), ("setup_rise_ps", "flip-flop setup, rising, ps", "{:.1f}"),
              ("word_delay_max_ps", "word change after clk_1g falls, latest, ps", "{:.1f}"),
              ("supply_mw", "power, mW", "{:.3f}")],
    "ctle": [("out_cm_v", "CTLE output common mode, V", "{:.3f}"), ("in_cm_v", "termination centre tap, V", "{:.3f}"),
             ("input_cap_ff", "pad input capacitance at 4 GHz, fF", "{:.1f}"), ("supply_mw", "CTLE and tap power, mW", "{:.2f}"),
             ("peaking_db_best", "peaking at 8 GHz at the best code, dB", "{:.1f}"),
             ("noise_mv_rms", "output noise at the best code, mV rms", "{:.2f}"),
             ("ctle_ib_ua", "rx_bias CTLE tail line, uA", "{:.1f}"),
             ("pi_ib_min_ua", "rx_bias interpolator lines, lower, uA", "{:.1f}"),
             ("dac_ib_min_ua", "rx_bias DAC lines, lowest, uA", "{:.2f}"),
             ("dac_ib_max_ua", "rx_bias DAC lines, highest, uA", "{:.2f}")],
    LANE: [("bit_errors", "bit errors", "{:.0f}"), ("bits_compared", "bits compared", "{:.0f}"),
           ("subeye_height_mv", "smaller sub-eye height, mV", "{:.1f}"), ("subeye_width_ui", "sub-eye width, UI", "{:.3f}"),
           ("energy_pj_per_bit", "receiver supply energy, pJ/bit", "{:.3f}"),
           ("ctle_code", "CTLE code found by the logic", "{:.0f}"), ("pi_code", "interpolator code found", "{:.0f}"),
           ("thr_hi", "hi threshold codes, phases 0 to 3, signed", "{}"),
           ("thr_lo", "lo threshold codes, signed", "{}"), ("thr_err", "err threshold codes, signed", "{}"),
           ("model_height_mv", "sub-eye height at phase 0, model, mV", "{:.1f}"),
           ("lane_height_mv", "the same, transistors, mV", "{:.1f}"),
           ("height_agreement_pct", "height agreement, %", "{:.1f}"),
           ("model_margin_mv", "sampling margin, model, mV", "{:.1f}"),
           ("lane_margin_mv", "the same, transistors, mV", "{:.1f}"),
           ("margin_agreement_pct", "margin agreement, %", "{:.1f}"),
           ("block_runs_cpu_min", "ngspice CPU time in block runs, min", "{:.1f}"),
           ("whole_deck_cpu_min", "ngspice CPU time in the whole deck, min", "{:.1f}")],
}


def summary_value(block, corner, record, name, form):
    figures = dict(record["figures"])
    if block == "deser" and all(f"slack_p{phase}_ps" in figures for phase in range(4)):
        figures["slack_min_ps"] = min(figures[f"slack_p{phase}_ps"] for phase in range(4))
    if block == "ctle" and f"peaking_db_c{CTLE_BEST[corner][0]}" in figures:
        figures["peaking_db_best"] = figures[f"peaking_db_c{CTLE_BEST[corner][0]}"]
    if block == LANE:
        for kind in ("hi", "lo", "err"):
            codes = [figures.get(f"thr_{kind}_{phase}") for phase in range(4)]
            if None not in codes:
                signed = [-(code - 128) if code >= 128 else code for code in codes]
                low, high = min(signed), max(signed)
                figures[f"thr_{kind}"] = f"{low:.0f}" if low == high else f"{low:.0f} to {high:.0f}"
        for part in ("block_runs", "whole_deck"):
            if f"{part}_cpu_s" in figures:
                figures[f"{part}_cpu_min"] = figures[f"{part}_cpu_s"] / 60
    return form.format(figures[name]) if name in figures else "-"


def render(records):
    """The whole results file: header, a table for each block, then one record a case."""
    found = judged(records)
    lines = ["# made by benches/crossed.py with `make crossed` (all cases) or `make crossed CORNER=X BLOCK=Y` "
             "(one case); schematic",
             "",
             "Each block's shortest testbench at the crossed corners, on the schematic, one run a case.",
             "",
             "corner      devices, vdd, temperature, rscale, cscale",
             *[f"{corner:<11} {one['process']}, {one['vdd']} V, {one['temp']} C, "
               f"{one['params']['rscale']}, {one['params']['cscale']}"
               for corner, one in ((name, spice.corner(name)) for name in CORNERS)],
             "",
             "ss_cold and ff_hot_low move the locked slow and fast corners to the other end of the temperature",
             "range (and the hot fast devices to 0.665 V), and ss_rc_low and ff_rc_high give them the other",
             "passive spread.",
             "",
             "block   command (X is the corner)",
             *[f"{block:<7} {shown(command(block, 'X', ''))}" for block in BLOCKS + (LANE,)],
             "",
             "The CTLE run sits at the corner's best code C from the code sweep (7, 7, 7 and 4) and also",
             "gives the termination's centre tap and the rx_bias lines. The slicer's retiming figure adds",
             "the larger flip-flop setup of the deserialiser run at the same corner.",
             "",
             "The lane case is not among all cases and runs only by `make crossed BLOCK=lane CORNER=X`.",
             "It is the lane bench's own run (block runs, training by the real logic on the model of them,",
             "the whole deck on the codes found), on the corrected CTLE pulses of the present design,",
             "and its codes, eyes and CPU split come from that run's lane.json.",
             ""]
    for block in BLOCKS + (LANE,):
        keys = [(block, corner) for corner in CORNERS if (block, corner) in found]
        if not keys:
            continue
        width = 44
        lines.append(f"{block:<{width}}" + "".join(f"{corner:>12}" for corner in CORNERS))
        for name, label, form in SUMMARY[block]:
            cells = [summary_value(block, corner, found[(block, corner)], name, form) if (block, corner) in found else ""
                     for corner in CORNERS]
            lines.append(f"  {label:<{width - 2}}" + "".join(f"{cell:>12}" for cell in cells))
        cells = [("pass" if found[(block, corner)]["passed"] else "FAIL") if (block, corner) in found else ""
                 for corner in CORNERS]
        lines.append(f"  {'verdict':<{width - 2}}" + "".join(f"{cell:>12}" for cell in cells))
        cells = [f"{found[(block, corner)]['cpu'] / 60:.1f}" if (block, corner) in found else "" for corner in CORNERS]
        lines.append(f"  {'CPU time, bench and ngspice, min':<{width - 2}}" + "".join(f"{cell:>12}" for cell in cells))
        lines.append("")
    lines.append("Rows judged, a missing figure counted as missed:")
    for block in BLOCKS + (LANE,):
        for name, bound, limit, source in rows(block, CORNERS[0]):
            if name == "dac_range_mv" and source == "D of the corner":
                text = "D of the corner's best CTLE code"
            else:
                text = f"{limit:g}"
            lines.append(f"  {block} {name} {'at least' if bound == 'min' else 'at most'} {text} ({source})")
    lines += ["", "Records, one a case:"]
    lines += [record_line(block, corner, found[(block, corner)])
              for block in BLOCKS + (LANE,) for corner in CORNERS if (block, corner) in found]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def store(path, finished):
    """Write this run's finished cases into the results file over what it holds now.

    Another make crossed may be writing other cases, so the file is read again under a lock before
    each write, and every case that this run has finished is written again each time.
    """
    path = Path(path)
    RUNS.mkdir(parents=True, exist_ok=True)
    with open(RUNS / "results.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        records = read_records(path)
        records.update(finished)
        path.write_text(render(records))
        return records


def cases(block=None, corner=None):
    if block and block not in BLOCKS + (LANE,):
        raise CrossedError(f"no block {block!r}; known: {', '.join(BLOCKS + (LANE,))}")
    if corner and corner not in CORNERS:
        raise CrossedError(f"no crossed corner {corner!r}; known: {', '.join(CORNERS)}")
    return [(one, two) for two in ([corner] if corner else CORNERS) for one in ([block] if block else BLOCKS)]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="one crossed corner, else all four")
    parser.add_argument("--block", help=f"one of {', '.join(BLOCKS)}, else all of them, or {LANE}")
    parser.add_argument("--jobs", type=int, default=JOBS, help="cases at once, one ngspice each")
    parser.add_argument("--results", type=Path, default=RESULTS)
    args = parser.parse_args(argv)
    try:
        todo = cases(args.block, args.corner)
        read_records(args.results)
    except CrossedError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 2
    if not 1 <= args.jobs <= JOBS:
        print(f"crossed: --jobs must be 1 to {JOBS}", file=sys.stderr)
        return 2

    failed, finished = 0, {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        running = {pool.submit(run_case, block, corner): (block, corner) for block, corner in todo}
        for job in as_completed(running):
            block, corner = running[job]
            figures, cpu, error = job.result()
            finished[(block, corner)] = {"figures": figures, "cpu": cpu, "error": error, "note": ""}
            one = judged(store(args.results, finished))[(block, corner)]
            failed += not one["passed"]
            note = one["error"] or "; ".join(one["missed"]) or "every row met"
            print(f"{block} {corner}: {'pass' if one['passed'] else 'FAIL'}, {cpu / 60:.1f} CPU min, {note}")
    print(f"{len(todo) - failed} of {len(todo)} cases pass; results in {args.results}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
