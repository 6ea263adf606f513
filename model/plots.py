"""Training, wake and bathtub figures of the model at one parameter file, drawn from timeline records."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benchlib import measure
from model import bench, budget, corner_bench, margins, params

TIMELINE_KEYS = ("t_ns", "state", "trained", "failed", "slicers", "ctle", "code_i", "unwrapped", "hi", "lo", "err",
                 "votes", "vote_sum", "bits", "errors", "skipped")
LISTS = ("hi", "lo", "err")
MARK_KEYS = ("event", "t_ns", "state")
STATES = ("off", "coarse", "lock", "sync", "centre outer", "centre middle", "measure outer", "measure middle",
          "score", "apply", "track", "failed")

TRAIN_EVERY = 8
WAKE_EVERY = 1
# the drift of the logic bench's wake case split in two, so that the timeline starts 200 ns before the wake
IDLE_CYCLES = corner_bench.IDLE_CYCLES
BEFORE_WAKE = 100
WAKE_CYCLES = 600
WAKE_WINDOW_NS = (-60.0, 300.0)
SHIFTS_UI = np.linspace(-0.5, 0.5, 101)
SLOPE_STEP_PS = 0.5
FLOOR = 1e-30


class TimelineError(bench.BenchError):
    pass


def signed(code):
    return -(code & 0x7F) if code & 0x80 else code & 0x7F


def _fields(line, keys, number):
    words = line.split()[1:]
    pairs = [word.split("=", 1) for word in words]
    if any(len(pair) != 2 for pair in pairs) or tuple(pair[0] for pair in pairs) != keys:
        raise TimelineError(f"line {number}: fields are not {', '.join(keys)}: {line.strip()}")
    return dict(pairs)


def parse_timeline(lines):
    """The timeline records as arrays by field, threshold codes signed; fails on any garbled record."""
    rows = []
    for number, line in enumerate(lines, 1):
        if line.split(" ", 1)[0] != "timeline":
            continue
        fields = _fields(line, TIMELINE_KEYS, number)
        try:
            row = {"t_ns": float(fields["t_ns"])}
            for key in TIMELINE_KEYS[1:]:
                if key in LISTS:
                    codes = [int(part) for part in fields[key].split(",")]
                    if len(codes) != 4 or not all(0 <= code <= 0xFF for code in codes):
                        raise ValueError(f"{key} holds {fields[key]}")
                    row[key] = [signed(code) for code in codes]
                else:
                    row[key] = int(fields[key])
        except ValueError as error:
            raise TimelineError(f"line {number}: {error}") from None
        if not np.isfinite(row["t_ns"]) or row["votes"] < abs(row["vote_sum"]) or row["errors"] > row["bits"]:
            raise TimelineError(f"line {number}: values out of range: {line.strip()}")
        rows.append(row)
    if not rows:
        raise TimelineError("no timeline records")
    records = {key: np.array([row[key] for row in rows]) for key in TIMELINE_KEYS}
    if np.any(np.diff(records["t_ns"]) <= 0):
        raise TimelineError("timeline records out of time order")
    return records


def parse_marks(lines):
    """Script events (train, idle, wake) as (event, t_ns, state)."""
    marks = []
    for number, line in enumerate(lines, 1):
        if line.split(" ", 1)[0] != "mark":
            continue
        fields = _fields(line, MARK_KEYS, number)
        try:
            marks.append((fields["event"], float(fields["t_ns"]), int(fields["state"])))
        except ValueError as error:
            raise TimelineError(f"line {number}: {error}") from None
    return marks


def mark_time(marks, event):
    found = [t for name, t, _ in marks if name == event]
    if len(found) != 1:
        raise TimelineError(f"{len(found)} '{event}' marks, expected one")
    return found[0]


def scripts():
    train = "train 400000\ncodes\n"
    drift = corner_bench.DRIFT_PS
    before = drift * (IDLE_CYCLES - BEFORE_WAKE) / IDLE_CYCLES
    wake = (train + "run 2000\nidle\n" + f"drift {before:.6f} {IDLE_CYCLES - BEFORE_WAKE}\n" + f"timeline {WAKE_EVERY}\n"
            + f"drift {drift - before:.6f} {BEFORE_WAKE}\nwake {WAKE_CYCLES}\n")
    return {"training": f"timeline {TRAIN_EVERY}\n" + train, "wake": wake}


def bathtub(parameters, codes, noise_mv=budget.NOISE_MV, rj_ui=budget.RJ_UI, shifts_ui=SHIFTS_UI):
    """Estimated error probability of each phase and the sampling margin against a shift of every instant.

    codes holds ctle, mean and the signed-magnitude hi and lo codes of the four phases, as the codes
    record gives them. The margin in time at the trained instant (a margins.Timing) comes as well.
    """
    table = dict(zip((int(c) for c in parameters["dac_codes"]), parameters["dac_mv"]))
    offsets = parameters["offsets_mv"]
    hi = [measure.threshold_from_table(codes["hi"][p], table) + offsets[p] for p in range(4)]
    lo = [measure.threshold_from_table(codes["lo"][p], table) + offsets[4 + p] for p in range(4)]
    probability = np.zeros((len(shifts_ui), 4))
    margin = np.zeros(len(shifts_ui))
    for k, shift in enumerate(shifts_ui):
        shift_ps = shift * params.UI_PS
        centre = corner_bench.model_eye(parameters, codes, shift_ps=shift_ps)
        early = corner_bench.model_eye(parameters, codes, shift_ps=shift_ps - SLOPE_STEP_PS)
        late = corner_bench.model_eye(parameters, codes, shift_ps=shift_ps + SLOPE_STEP_PS)
        for p, phase in enumerate(centre):
            slope = (late[p]["samples_mv"] - early[p]["samples_mv"]) / (2 * SLOPE_STEP_PS) * params.UI_PS
            probability[k, p] = margins.error_probability(phase["samples_mv"], slope, phase["levels"], hi[p], lo[p],
                                                          noise_mv, rj_ui).mean()
            phase["hi_mv"], phase["lo_mv"] = hi[p], lo[p]
        margin[k] = margins.sampling_margin(centre)[0]

    trained = corner_bench.model_eye(parameters, codes)
    for p, phase in enumerate(trained):
        phase["hi_mv"], phase["lo_mv"] = hi[p], lo[p]
    timing = margins.timing_margin(corner_bench.shifted(parameters, codes, trained))
    return {"shifts_ui": np.asarray(shifts_ui, dtype=float), "probability": probability, "margin_mv": margin,
            "timing": timing}


def open_span(shifts_ui, probability, limit=budget.BER):
    """Width in UI of the run of shifts around zero whose probability stays under limit (0 when zero fails)."""
    shifts_ui, probability = np.asarray(shifts_ui, dtype=float), np.asarray(probability, dtype=float)
    centre = int(np.argmin(np.abs(shifts_ui)))
    if probability[centre] >= limit:
        return 0.0
    low = high = centre
    while low > 0 and probability[low - 1] < limit:
        low -= 1
    while high < len(shifts_ui) - 1 and probability[high + 1] < limit:
        high += 1
    return float(shifts_ui[high] - shifts_ui[low])


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _title(figure, what, source, command):
    figure.suptitle(f"{what}\nmodel, {source}, {command}", fontsize=8)


def training_figure(records, marks, out, source, command):
    plt = _pyplot()
    start = mark_time(marks, "train")
    after = records["t_ns"] >= start - 1000.0
    t = (records["t_ns"][after] - start) / 1000.0
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6, 4), dpi=80,
                                gridspec_kw={"height_ratios": (1.2, 0.8, 1, 1.4)})
    changes = [(at, state) for name, at, state in marks if name == "state" and at >= start - 1000.0]
    state = np.array([records["state"][after][0]] + [s for _, s in changes] + [records["state"][after][-1]])
    at = np.array([t[0]] + [(a - start) / 1000.0 for a, _ in changes] + [t[-1]])
    axes[0].step(at, state, where="post", color="black", linewidth=0.8)
    shown = sorted(set(int(s) for s in state))
    axes[0].set_yticks(shown)
    axes[0].set_yticklabels([STATES[s] if s < len(STATES) else str(s) for s in shown], fontsize=5)
    axes[0].set_ylabel("state", fontsize=7)
    axes[1].step(t, records["ctle"][after], where="post", color="tab:red", linewidth=0.9)
    axes[1].set_ylabel("CTLE", fontsize=7)
    unwrapped = records["unwrapped"][after]
    axes[2].step(t, unwrapped - 64 * (unwrapped[0] // 64), where="post", color="tab:blue", linewidth=0.6)
    axes[2].set_ylabel("interp.\n(unwrapped)", fontsize=7)
    for key, color in (("hi", "tab:green"), ("lo", "tab:purple"), ("err", "tab:orange")):
        for p in range(4):
            axes[3].step(t, records[key][after][:, p], where="post", color=color, linewidth=0.6, alpha=0.5 + 0.15 * p,
                         label=key if p == 0 else None)
    axes[3].set_ylabel("threshold\ncode", fontsize=7)
    axes[3].legend(fontsize=6, loc="center left", bbox_to_anchor=(1.0, 0.5), title="phases\n0 to 3", title_fontsize=6)
    axes[3].set_xlabel("time from the training write (us)", fontsize=7)
    for axis in axes:
        axis.tick_params(labelsize=6)
        axis.grid(alpha=0.3)
    trained = records["trained"][after]
    if np.any(trained == 1):
        done = t[np.argmax(trained == 1)]
        for axis in axes:
            axis.axvline(done, color="gray", linestyle="--", linewidth=0.7)
        what = f"Training from reset: trained at {done:.1f} us"
    else:
        what = "Training from reset: not trained"
    _title(figure, what, source, command)
    figure.tight_layout(h_pad=0.2)
    figure.savefig(out)
    plt.close(figure)
    return out


def wake_figure(records, marks, wake_record, out, source, command):
    plt = _pyplot()
    start = mark_time(marks, "wake")
    t = records["t_ns"] - start
    inside = (t >= WAKE_WINDOW_NS[0]) & (t <= WAKE_WINDOW_NS[1])
    if not np.any(inside & (t < 0)) or not np.any(inside & (t > 0)):
        raise TimelineError("the timeline does not span the wake write")
    t = t[inside]
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6, 4), dpi=80)
    unwrapped = records["unwrapped"][inside]
    axes[0].step(t, unwrapped - 64 * (unwrapped[0] // 64), where="post", color="tab:blue", linewidth=0.8)
    axes[0].set_ylabel("interp.", fontsize=7)
    axes[1].step(t, records["ctle"][inside], where="post", color="tab:red", linewidth=0.8)
    axes[1].set_ylabel("CTLE", fontsize=7)
    votes, total = records["votes"][inside], records["vote_sum"][inside]
    vote = np.where(votes > 0, total / np.maximum(votes, 1), np.nan)
    axes[2].plot(t, vote, ".", markersize=1.5, color="tab:gray")
    window = 16
    kernel = np.ones(window)
    smooth = np.convolve(total, kernel, "same") / np.maximum(np.convolve(votes, kernel, "same"), 1)
    smooth[np.convolve(votes, kernel, "same") == 0] = np.nan
    axes[2].plot(t, smooth, color="black", linewidth=0.8, label=f"mean of {window} cycles")
    axes[2].set_ylim(-1.1, 1.1)
    axes[2].set_ylabel("vote", fontsize=7)
    axes[2].legend(fontsize=6, loc="lower right")
    errors = records["errors"][inside]
    before = records["errors"][records["t_ns"] < start]
    base = before[-1] if before.size else 0
    axes[3].step(t, errors - base, where="post", color="tab:red", linewidth=0.9)
    axes[3].set_ylabel("bit errors\nsince wake", fontsize=7)
    axes[3].set_xlabel("time from the wake write (ns)", fontsize=7)
    dark = (np.diff(records["skipped"], prepend=0)[inside] > 0) | (records["slicers"][inside] == 0)
    for axis in axes:
        axis.axvline(0, color="black", linewidth=0.7)
        axis.fill_between(t, 0, 1, where=dark, transform=axis.get_xaxis_transform(), color="gray", alpha=0.15,
                          step="post", linewidth=0)
        axis.tick_params(labelsize=6)
        axis.grid(alpha=0.3)
    what = (f"Wake after 1 ms idle with 0.1 UI drift: {wake_record['skipped']} cycles without samples, {wake_record['errors']} "
            f"bit errors,\nthe last {wake_record['last_error_ns']:.0f} ns after the wake write and none after it to "
            f"{WAKE_CYCLES * 2} ns (no samples or slicers off, shaded)")
    _title(figure, what, source, command)
    figure.tight_layout(h_pad=0.2)
    figure.savefig(out)
    plt.close(figure)
    return out


def bathtub_figure(curves, codes, out, source, command, noise_mv=budget.NOISE_MV, rj_ui=budget.RJ_UI):
    plt = _pyplot()
    shifts, probability = curves["shifts_ui"], curves["probability"]
    mean = probability.mean(axis=1)
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=80, gridspec_kw={"height_ratios": (2, 1)})
    for p in range(4):
        axes[0].semilogy(shifts, np.maximum(probability[:, p], FLOOR), linewidth=0.7, alpha=0.7, label=f"phase {p}")
    axes[0].semilogy(shifts, np.maximum(mean, FLOOR), color="black", linewidth=1.2, label="mean")
    axes[0].axhline(budget.BER, color="gray", linestyle="--", linewidth=0.7)
    axes[0].text(0.5, budget.BER * 10, "1e-12", fontsize=6, color="gray", ha="right")
    axes[0].set_ylim(FLOOR, 1.0)
    axes[0].set_ylabel("error probability\n(estimate)", fontsize=7)
    axes[0].legend(fontsize=6, loc="lower left")
    axes[1].plot(shifts, curves["margin_mv"], color="tab:blue", linewidth=0.9)
    axes[1].axhline(0, color="gray", linewidth=0.7)
    timing = curves["timing"]
    if timing.found and timing.side != "closed":
        for edge in (-timing.early_ps, timing.late_ps):
            axes[1].axvline(edge / params.UI_PS, color="tab:red", linestyle="--", linewidth=0.7)
        edge = timing.late_ps if timing.side == "late" else -timing.early_ps
        axes[1].text(edge / params.UI_PS, axes[1].get_ylim()[1], f" {timing.margin_ps:.1f} ps {timing.side}",
                     fontsize=6, color="tab:red", va="top")
    axes[1].set_ylabel("noiseless\nmargin (mV)", fontsize=7)
    axes[1].set_xlabel("shift of every sampling instant from the trained one (UI)", fontsize=7)
    for axis in axes:
        axis.axvline(0, color="black", linewidth=0.7)
        axis.tick_params(labelsize=6)
        axis.grid(alpha=0.3)
    span = open_span(shifts, mean)
    what = (f"Bathtub estimate, {noise_mv} mV rms noise, {rj_ui} UI rms jitter: {span:.2f} UI under 1e-12\n"
            f"trained codes: CTLE {codes['ctle']}, interpolator {codes['mean']}, hi {codes['hi']}, lo {codes['lo']} (sign-magnitude)")
    _title(figure, what, source, command)
    figure.tight_layout(h_pad=0.2)
    figure.savefig(out)
    plt.close(figure)
    return out


def named_source(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(bench.ROOT))
    except ValueError:
        return str(path)


def draw(parameter_path, out, command, jobs=2):
    """Runs the training and wake scripts and draws the three figures; returns their paths and notes."""
    parameter_path = Path(parameter_path)
    parameters = params.read(parameter_path)
    folder = bench.BUILD / "plots"
    executable = bench.build()
    named = scripts()
    with ThreadPoolExecutor(max(1, min(jobs, 2))) as pool:
        outputs = dict(zip(named, pool.map(lambda item: bench.run(executable, parameter_path, item[1], folder, item[0]),
                                           named.items())))

    training = outputs["training"]
    found = bench.records(training, "codes")
    if not found or bench.records(training, "train")[0]["trained"] != 1:
        raise bench.BenchError("the logic did not train on the model")
    codes = dict(found[0])
    for key in ("hi", "lo", "err"):
        codes[key] = corner_bench.parse_list(codes[key])
    wake = bench.records(outputs["wake"], "wake")
    if not wake:
        raise bench.BenchError("no wake record")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    source = named_source(parameter_path)
    curves = bathtub(parameters, codes)
    paths = [training_figure(parse_timeline(training), parse_marks(training), out / "model_training.png", source, command),
             wake_figure(parse_timeline(outputs["wake"]), parse_marks(outputs["wake"]), wake[0], out / "model_wake.png",
                         source, command),
             bathtub_figure(curves, codes, out / "model_bathtub.png", source, command)]
    mean = curves["probability"].mean(axis=1)
    notes = [f"trained codes: ctle {codes['ctle']}, mean {codes['mean']}, hi {codes['hi']}, lo {codes['lo']}, err {codes['err']}",
             f"wake: {wake[0]['skipped']} cycles without samples, {wake[0]['errors']} bit errors, the last {wake[0]['last_error_ns']:.0f} ns",
             f"bathtub: {open_span(curves['shifts_ui'], mean):.2f} UI under 1e-12, estimate {mean[np.argmin(np.abs(curves['shifts_ui']))]:.2e} "
             f"at the trained instant, noiseless margin {curves['margin_mv'][np.argmin(np.abs(curves['shifts_ui']))]:.1f} mV",
             corner_bench.timing_note(curves["timing"])]
    return paths, notes
