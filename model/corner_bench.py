"""The model bench at one corner: parameters from block figures, training with the real logic, model figures."""
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

from benchlib import measure, prbs, spice
from model import bench, margins, params

TRAIN = "train 400000\ncodes\n"
TRACK_CYCLES = 20000
OFFSETS_PPM = (200, 300, 500, 1000, 2000)
OFFSET_CYCLES = 10000
SETTLE_CYCLES = 3000
IDLE_CYCLES = 500000
DRIFT_PS = 0.1 * params.UI_PS
WAKE_CYCLES = 2000
# phase detector sweep at the held mean code: transmitter shifts in ps, settle and measure in cycles
DETECTOR_SHIFTS_PS = [0.5 * k for k in range(-12, 13)]
DETECTOR_CYCLES = (100, 2000)
# frequency, lowest and highest amplitude, bisection steps, then ramp, settle and measure in cycles; every
# trial pools three seeds, each from a fresh training
JITTER = {"2mhz": (2e6, 0.1, 8.0, 9, 500, 500, 16000), "50mhz": (50e6, 0.01, 1.0, 9, 100, 100, 2000)}


def figures_for(corner, folder):
    """The corner's block figures, from block runs of this bench at the corner."""
    from benches.lane import run as lane_run
    return lane_run.block_runs(corner, folder / "blocks"), "block runs of this bench"


def train(figures, folder):
    """Training by the real logic on the model of one corner's block figures.

    Returns the trained codes (ctle, mean interpolator code, and hi, lo and err as lists of four
    sign-magnitude codes), the parameters and the noiseless model eye at those codes: sub-eye
    height at phase 0 and the sampling margin in mV and in time.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "model.par"
    params.write(figures, path, f"python3 -m model run --corner {figures['corner']}")
    parameters = params.read(path)
    executable = bench.build(folder)
    lines = bench.run(executable, path, TRAIN, folder, "train")
    found = bench.records(lines, "codes")
    trained = bench.records(lines, "train")
    if not found or not trained or trained[0]["trained"] != 1:
        raise bench.BenchError(f"the logic did not train on the model at corner {figures['corner']}")
    codes = found[0]
    hi, lo, err = parse_list(codes["hi"]), parse_list(codes["lo"]), parse_list(codes["err"])
    height, (margin, _, _), timing, phases = eye_figures(parameters, int(codes["ctle"]), int(codes["mean"]), hi, lo)
    handed = {"ctle": int(codes["ctle"]), "pi": int(codes["mean"]), "hi": hi, "lo": lo, "err": err}
    return handed, parameters, {"height_mv": height, "margin_mv": margin, "timing": timing, "phases": phases}


def scripts():
    named = {"train": TRAIN + f"run {TRACK_CYCLES}\n"}
    for ppm in (200, -200):
        named[f"ppm{ppm:+d}"] = f"knob ppm {ppm}\n" + TRAIN + f"run {TRACK_CYCLES}\n"
    steps = [TRAIN]
    for ppm in OFFSETS_PPM:
        for sign in (1, -1):
            steps.append(f"knob ppm {sign * ppm}\nrun {OFFSET_CYCLES}\nknob ppm 0\nwait {SETTLE_CYCLES}\n")
    named["offsets"] = "".join(steps)
    named["wake"] = TRAIN + f"run 2000\nidle\ndrift {DRIFT_PS} {IDLE_CYCLES}\nwake {WAKE_CYCLES}\n"
    for name, values in JITTER.items():
        line = "jtol " + " ".join(str(v) for v in values) + "\n"
        named[f"jtol_{name}"] = line
    named["jtol_2mhz_prbs31"] = "knob prbs31 1\n" + named["jtol_2mhz"]
    settle, measure_cycles = DETECTOR_CYCLES
    named["detector"] = TRAIN + "run 2000\nhold\nwait 200\n" + "".join(
        f"knob phase_ps {shift}\nwait {settle}\nrun {measure_cycles}\n" for shift in DETECTOR_SHIFTS_PS)
    return named


def seed_estimates(trial):
    value = trial.get("seed_prob")
    try:
        estimates = [float(part) for part in str(value).split(",")]
    except ValueError:
        raise bench.BenchError(f"trial at {trial.get('amplitude')} UIpp: seed estimates {value!r} are not numbers") from None
    if len(estimates) != trial.get("seeds") or not all(0.0 <= e <= 2.0 for e in estimates):
        raise bench.BenchError(f"trial at {trial.get('amplitude')} UIpp: {len(estimates)} seed estimates for "
                               f"{trial.get('seeds')} seeds")
    return estimates


def jitter_result(lines, name):
    """A jitter script's tolerance, with the pooled and per-seed estimates of the trial that set it.

    That trial is the last passing one at the reported amplitude, or the first trial when even the
    lowest amplitude failed.
    """
    found = bench.records(lines, "jtol")
    trials = bench.records(lines, "trial")
    if not found or not trials:
        raise bench.BenchError(f"no jitter tolerance or no trial at {name}")
    keys = ("amplitude", "seeds", "seed_prob", "prob", "pass")
    for trial in trials:
        missing = [key for key in keys if key not in trial]
        if missing:
            raise bench.BenchError(f"{name}: a trial lacks {', '.join(missing)}")
        if not all(isinstance(trial[key], (int, float)) for key in ("amplitude", "prob", "pass")):
            raise bench.BenchError(f"{name}: a trial's amplitude, estimate or verdict is not a number")
    if not all(isinstance(found[0].get(key), (int, float)) for key in ("uipp", "failed_at")):
        raise bench.BenchError(f"{name}: the tolerance line lacks a numeric uipp or failed_at")
    uipp = found[0]["uipp"]
    if uipp > 0:
        setting = [t for t in trials if t["pass"] == 1 and abs(t["amplitude"] - uipp) < 1e-4]
        if not setting:
            raise bench.BenchError(f"{name}: no passing trial at the reported {uipp} UIpp")
        trial = setting[-1]
    else:
        trial = trials[0]
        if trial["pass"] != 0:
            raise bench.BenchError(f"{name}: 0 UIpp reported after a passing first trial")
    return {"uipp": uipp, "failed_at": found[0]["failed_at"], "amplitude": trial["amplitude"], "prob": trial["prob"],
            "seed_prob": seed_estimates(trial), "trials": len(trials)}


def jitter_note(label, result):
    seeds = ", ".join(f"{e:.1e}" for e in result["seed_prob"])
    return (f"{label} {result['uipp']:.3f} UIpp (pooled {result['prob']:.1e}, seeds {seeds} at {result['amplitude']:.3f} "
            f"UIpp; failed at {result['failed_at']:.3f})")


def jitter_figures(outputs):
    """The 2 MHz figure (worse of PRBS7 and PRBS31), the 50 MHz figure and their notes from the jitter scripts."""
    results = {name: jitter_result(outputs[name], name) for name in ("jtol_2mhz", "jtol_2mhz_prbs31", "jtol_50mhz")}
    slow = min(results["jtol_2mhz"]["uipp"], results["jtol_2mhz_prbs31"]["uipp"])
    notes = ["jitter tolerance at 2 MHz: " + jitter_note("PRBS7", results["jtol_2mhz"]) + ", "
             + jitter_note("PRBS31", results["jtol_2mhz_prbs31"]),
             "jitter tolerance at 50 MHz: " + jitter_note("PRBS7", results["jtol_50mhz"]),
             "jitter estimated at 1e-12 with 0.01 UI rms random jitter and 1.5 mV rms noise, each trial pooled over "
             "three seeds, each from its own training, and failed by a bit error or slip in any of them"]
    return slow, results["jtol_50mhz"]["uipp"], notes


def detector_slope(errors, votes, span=0.5):
    """Zero crossing of the mean vote in codes, and its slope in normalised vote per code within span of it."""
    errors, votes = np.asarray(errors, dtype=float), np.asarray(votes, dtype=float)
    if errors.size < 3 or errors.shape != votes.shape or not np.all(np.isfinite(errors + votes)):
        raise bench.BenchError("the detector sweep needs three points or more, each with a vote")
    order = np.argsort(errors)
    errors, votes = errors[order], votes[order]
    crossings = np.nonzero((votes[:-1] < 0) & (votes[1:] >= 0))[0]
    if crossings.size != 1:
        raise bench.BenchError(f"the mean vote rises through zero {crossings.size} times, not once")
    k = crossings[0]
    zero = errors[k] - votes[k] * (errors[k + 1] - errors[k]) / (votes[k + 1] - votes[k])
    near = np.abs(errors - zero) <= span
    if np.count_nonzero(near) < 2:
        raise bench.BenchError("fewer than two sweep points lie near the zero crossing")
    return float(zero), float(np.polyfit(errors[near], votes[near], 1)[0])


def lock_offset(lines):
    """The largest offset held with no bit error or slip at both signs, with every smaller one held too."""
    runs = bench.records(lines, "run")
    if len(runs) != 2 * len(OFFSETS_PPM):
        raise bench.BenchError(f"{len(runs)} offset runs, expected {2 * len(OFFSETS_PPM)}")
    held = 0
    for k, ppm in enumerate(OFFSETS_PPM):
        if any(run["errors"] or run["slips"] or run["bits"] == 0 for run in runs[2 * k:2 * k + 2]):
            break
        held = ppm
    return held


def phase_within(runs):
    """Worst share of cycles within one code over the tracking runs, in %.

    A run whose training failed holds its loop, so it counts as 0 % whatever share the drift past
    the held code left inside the window.
    """
    if not runs:
        raise bench.BenchError("no tracking runs")
    shares = []
    for name, run in runs.items():
        if any(key not in run for key in ("within_pct", "trained", "failed")):
            raise bench.BenchError(f"tracking run {name} lacks its share or its training flags")
        shares.append(run["within_pct"] if run["trained"] == 1 and run["failed"] == 0 else 0.0)
    return min(shares)


def tracking_note(ppm, run):
    if run["trained"] != 1 or run["failed"] != 0:
        return f"{ppm} ppm training failed, {run['within_pct']:.2f} % on the held code"
    return f"{ppm} ppm {run['within_pct']:.2f} % (mean {run['mean_codes']:+.2f} codes)"


def timing_note(timing):
    if not timing.found:
        return (f"sampling margin in time: no wrong decision within {timing.span_ps:.2f} ps either way, "
                f"so {timing.margin_ps:.2f} ps is a bound, noiseless model at the mean code")
    if timing.side == "closed":
        return f"sampling margin in time 0 ps: phase {timing.phase} ({timing.slicer} slicer) decides wrongly at the trained instant"
    return (f"sampling margin in time {timing.margin_ps:.2f} ps {timing.side} at phase {timing.phase} ({timing.slicer} slicer), "
            f"early {timing.early_ps:.2f} ps and late {timing.late_ps:.2f} ps, noiseless model at the mean code")


def parse_list(value):
    return [int(part) for part in str(value).split(",")]


def eye_figures(parameters, ctle, code_i, hi, lo):
    """Noiseless sub-eye height at phase 0, the sampling margin in mV and in time, and the phases.

    hi and lo hold each phase's sign-magnitude threshold code, which the measured DAC table and the
    slicers' offsets turn into input levels. The margin in mV comes with its phase and slicer, and
    the one in time is a margins.Timing.
    """
    codes = {"ctle": ctle, "mean": code_i}
    phases = model_eye(parameters, codes)
    table = dict(zip((int(c) for c in parameters["dac_codes"]), parameters["dac_mv"]))
    offsets = parameters["offsets_mv"]
    for p, phase in enumerate(phases):
        phase["hi_mv"] = measure.threshold_from_table(hi[p], table) + offsets[p]
        phase["lo_mv"] = measure.threshold_from_table(lo[p], table) + offsets[4 + p]
    height = margins.height(phases[0]["samples_mv"], phases[0]["levels"])
    timing = margins.timing_margin(shifted(parameters, codes, phases))
    return height, margins.sampling_margin(phases), timing, phases


def shifted(parameters, codes, phases):
    """The phases with their samples as a function of a shift of every instant, as margins.timing_margin takes them.

    The model's trajectories cover every PRBS7 pattern of the pulse's length. The margin search
    asks for all four phases at one shift in turn, so each shift's eye is computed once.
    """
    last = {}

    def samples(p, shift_ps):
        if last.get("shift_ps") != shift_ps:
            last.update(shift_ps=shift_ps, phases=model_eye(parameters, codes, shift_ps=shift_ps))
        return last["phases"][p]["samples_mv"]

    return [dict(phase, at=partial(samples, p)) for p, phase in enumerate(phases)]


def model_eye(parameters, codes, symbols=4 * 254 + 64, shift_ps=0.0):
    """Each phase's noiseless samples and levels at its instant for the codes, with its offset from the lock point.

    shift_ps moves every phase's sampling instant by that much while each sample keeps its symbol.
    """
    ctle, code_i = int(codes["ctle"]), int(codes["mean"])
    code_q = (code_i + 16) % params.PI_CODES
    delays, instants = parameters["pi_delays_ps"], parameters["instants_ps"]
    chain = int(parameters["chain_code"][0])
    shift_i = delays[code_i] - delays[chain]
    shift_q = measure.wrapped(delays[code_q] - delays[(chain + 16) % 64] - shift_i, params.PERIOD_PS)
    start, step, count = parameters["pulse_grid_ps"]
    grid = start + step * np.arange(int(count))
    pulse = parameters[f"pulse_{ctle}"]
    lock = parameters["lock_ps"][ctle]
    origin = parameters["clock_start_ps"][0] - parameters["tx_start_ps"][0]

    # every cursor of the stored record, as model_channel sums them
    taps = np.arange(-int(np.ceil((lock - grid[0]) / params.UI_PS)) - 1, int(np.ceil((grid[-1] - lock) / params.UI_PS)) + 2)
    first, last = taps.max(), symbols + taps.min()
    if last - first < 4 * 127:
        raise bench.BenchError(f"{symbols} symbols leave fewer than four PRBS7 periods past the pulse's {taps.max()} cursors")
    w = 2 * np.array(prbs.precode(prbs.prbs7(symbols))) - 1
    levels = w[first:last] + w[first - 1:last - 1]
    phases = []
    for p in range(4):
        instant = instants[p] + shift_i + (shift_q if p % 2 else 0.0)
        offset = float(measure.wrapped(origin + instant - lock, params.UI_PS))
        cursors = np.interp(lock + offset + shift_ps + taps * params.UI_PS, grid, pulse, left=0.0, right=0.0)
        samples = np.array([np.dot(cursors, w[n - taps]) for n in range(first, last)])
        phases.append({"samples_mv": samples, "levels": levels, "offset_ps": offset})
    return phases


def run(corner, jobs=2):
    folder = bench.BUILD / corner
    folder.mkdir(parents=True, exist_ok=True)
    figures, source = figures_for(corner, folder)
    start = spice.bench_cpu_seconds()
    path = folder / "model.par"
    params.write(figures, path, f"python3 -m model run --corner {corner}")
    parameters = params.read(path)
    executable = bench.build(folder)

    named = scripts()
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        outputs = dict(zip(named, pool.map(lambda item: bench.run(executable, path, item[1], folder, item[0]),
                                           named.items())))

    train = outputs["train"]
    codes = bench.records(train, "codes")
    if not codes or bench.records(train, "train")[0]["trained"] != 1:
        raise bench.BenchError(f"the logic did not train on the model at corner {corner}")
    codes = codes[0]
    tracking = {"0": bench.records(train, "run")[0]}
    for ppm in (200, -200):
        tracking[f"{ppm:+d}"] = bench.records(outputs[f"ppm{ppm:+d}"], "run")[0]

    jitter_2mhz, jitter_50mhz, jitter_notes = jitter_figures(outputs)
    wake = bench.records(outputs["wake"], "wake")[0]
    sweep = bench.records(outputs["detector"], "run")[1:]
    if len(sweep) != len(DETECTOR_SHIFTS_PS):
        raise bench.BenchError(f"{len(sweep)} detector sweep points, expected {len(DETECTOR_SHIFTS_PS)}")
    bias, slope = detector_slope([r["mean_codes"] for r in sweep], [r["vote"] for r in sweep])

    height, (margin, margin_phase, margin_kind), timing, _ = eye_figures(parameters, int(codes["ctle"]), int(codes["mean"]),
                                                                         parse_list(codes["hi"]), parse_list(codes["lo"]))

    results = [("jtol_2mhz_uipp", f"{jitter_2mhz:.3f}"), ("jtol_50mhz_uipp", f"{jitter_50mhz:.3f}"),
               ("lock_offset_ppm", f"{lock_offset(outputs['offsets']):.0f}"),
               ("wake_settle_ns", f"{max(wake['last_error_ns'], 0.0):.0f}"),
               ("phase_within_code_pct", f"{phase_within(tracking):.2f}"),
               ("subeye_height_mv", f"{height:.1f}"), ("sampling_margin_mv", f"{margin:.1f}"),
               ("sampling_margin_ps", f"{timing.margin_ps:.2f}")]
    notes = [f"model at corner {corner}, parameters from {source}, trained by the real rx_logic",
             f"trained codes: ctle {codes['ctle']}, mean interpolator code {codes['mean']}, "
             f"thr_hi {codes['hi']}, thr_lo {codes['lo']}, thr_err {codes['err']} (p0 to p3, sign-magnitude)",
             "phase error within one code: " + ", ".join(tracking_note(ppm, r) for ppm, r in tracking.items()),
             *jitter_notes,
             f"sampling margin {margin:.1f} mV at phase {margin_phase} ({margin_kind} slicer), noiseless model at the mean code",
             timing_note(timing),
             f"phase detector at the held mean code: zero crossing {bias:+.3f} codes from the pulse's h(1) = h(0) "
             f"instant, slope {slope:.2f} normalised vote per code within half a code of it",
             f"wake: {wake['skipped']} cycles of clk_1g without slicer decisions, last error {wake['last_error_ns']:.0f} ns after the wake write",
             f"CPU time of the model's build and runs {spice.bench_cpu_seconds() - start:.0f} s, block runs excluded"]
    return results, notes
