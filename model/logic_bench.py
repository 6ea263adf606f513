"""The logic's self-checking bench: the real rx_logic trained and tracking on the model."""
import math
from pathlib import Path

from model import bench

CASES_DIR = bench.ROOT / "tests" / "cases"
TYPICAL = CASES_DIR / "model_tt.par"
FOLDER = bench.BUILD / "logic"
TRAIN_LIMIT = 400000
WORDS_LOW = 1000
THR_SPLIT = 0x2C

# the first cut's DAC table at the typical corner from the slicer testbench (codes 32, 64, 96 and 127);
# the negative side mirrors it
WIDE_DAC = {32: 61.2, 64: 120.6, 96: 200.2, 127: 272.6}

# error slicer offsets alternate in sign, and the data slicers are pushed outwards
OFFSETS_40 = [-40, -40, -40, -40, 40, 40, 40, 40, 40, -40, 40, -40]
OFFSETS_45 = [45, -45, 45, -45, -45, 45, -45, 45, 45, -45, -45, 45]

# the worst offset at code 0 over the mismatch bench's seeds at the typical corner, put on one upper slicer
OFFSET_WORST = -118


def wide_dac_params(source=TYPICAL):
    """The typical parameter file with the measured full-range DAC table in place of its own."""
    codes = sorted([-c for c in WIDE_DAC] + [0] + list(WIDE_DAC))
    levels = [-WIDE_DAC[-c] if c < 0 else WIDE_DAC.get(c, 0.0) for c in codes]
    lines = []
    for line in Path(source).read_text().splitlines():
        key = line.split(" ", 1)[0]
        if key == "dac_codes":
            line = f"dac_codes {len(codes)} " + " ".join(str(c) for c in codes)
        elif key == "dac_mv":
            line = f"dac_mv {len(levels)} " + " ".join(f"{v:.4f}" for v in levels)
        lines.append(line)
    return "\n".join(lines) + "\n"


def wide_points(table=WIDE_DAC):
    return sorted([(-c, -v) for c, v in table.items()] + [(0, 0.0)] + list(table.items()))


def file_points(source=TYPICAL):
    """(code, mV) of the DAC table in a parameter file."""
    fields = {}
    for line in Path(source).read_text().splitlines():
        parts = line.split()
        if parts and parts[0] in ("dac_codes", "dac_mv"):
            if len(parts) < 2 or int(parts[1]) != len(parts) - 2:
                raise ValueError(f"{parts[0]} has the wrong number of values in {source}")
            fields[parts[0]] = [float(v) for v in parts[2:]]
    if set(fields) != {"dac_codes", "dac_mv"} or len(fields["dac_codes"]) != len(fields["dac_mv"]):
        raise ValueError(f"no DAC table in {source}")
    return sorted(zip((int(c) for c in fields["dac_codes"]), fields["dac_mv"]))


def dac_step(code, points=None):
    """The step in mV of the table segment that holds a signed code (the wide table by default)."""
    points = wide_points() if points is None else points
    for (c0, v0), (c1, v1) in zip(points, points[1:]):
        if c0 <= code <= c1:
            return (v1 - v0) / (c1 - c0)
    raise ValueError(f"code {code} lies outside the table")


def signed(code):
    return -(code & 0x7F) if code & 0x80 else code & 0x7F


def offsets(values):
    return "".join(f"offset {k} {v}\n" for k, v in enumerate(values))


def one(lines, kind, index=0):
    found = bench.records(lines, kind)
    if len(found) <= index:
        raise bench.BenchError(f"no '{kind}' line in the output")
    return found[index]


def clean(run, name, words=True):
    """Failures of a tracking run: any bit error, slip or assertion."""
    problems = []
    for key in ("errors", "impossible", "slips", "lock_violations", "range_violations", "wake_violations",
                "step_violations", "therm_violations"):
        if run[key] != 0:
            problems.append(f"{name}: {key} = {run[key]}")
    if run["bits"] == 0:
        problems.append(f"{name}: no bits compared")
    if words and (run["words"] < WORDS_LOW or run["word_errors"] != 0):
        problems.append(f"{name}: {run['word_errors']} word errors in {run['words']} words")
    return problems


def trained(train, name):
    if train["trained"] != 1 or train["failed"] != 0:
        return [f"{name}: training ended with trained = {train['trained']}, failed = {train['failed']}, cause {train['cause']}"]
    return []


def within(run, name, percent=99.9):
    if run["within_pct"] < percent:
        return [f"{name}: phase error within one code in {run['within_pct']:.2f} % of cycles, mean {run['mean_codes']:.2f} codes"]
    return []


def judge_nominal(lines):
    train, run = one(lines, "train"), one(lines, "run")
    return trained(train, "training") + clean(run, "tracking") + within(run, "tracking")


def judge_ppm(lines, reference_ctle):
    train, run, codes = one(lines, "train"), one(lines, "run"), one(lines, "codes")
    problems = trained(train, "training") + clean(run, "tracking") + within(run, "tracking")
    for state in bench.records(lines, "phase"):
        if state["state"] in (6, 7) and state["within_pct"] < 99.9:
            problems.append(f"measurement state {state['state']}: phase error within one code in {state['within_pct']:.2f} % "
                            f"of cycles, worst {state['worst_codes']:.2f} codes")
    if reference_ctle is not None and codes["ctle"] != reference_ctle:
        problems.append(f"CTLE code {codes['ctle']} differs from {reference_ctle} at 0 ppm")
    return problems


def judge_wake(lines):
    wake = one(lines, "wake")
    problems = trained(one(lines, "train"), "training")
    if wake["last_error_ns"] > 1000.0:
        problems.append(f"last bit error {wake['last_error_ns']:.0f} ns after wake")
    for key in ("wake_violations", "slips", "step_violations"):
        if wake[key] != 0:
            problems.append(f"wake: {key} = {wake[key]}")
    return problems + clean(one(lines, "run", 1), "after wake")


def judge_failed(lines, causes):
    train = one(lines, "train")
    if train["failed"] != 1 or train["trained"] != 0:
        return [f"training ended with trained = {train['trained']}, failed = {train['failed']}"]
    if train["cause"] not in causes:
        return [f"cause code {train['cause']}, expected one of {sorted(causes)}"]
    return []


def judge_open_code(lines, not_codes):
    codes = one(lines, "codes")
    problems = trained(one(lines, "train"), "training") + clean(one(lines, "run"), "tracking")
    if codes["ctle"] in not_codes:
        problems.append(f"trained on CTLE code {codes['ctle']}")
    return problems


def judge_ramp(lines):
    return trained(one(lines, "train"), "training") + clean(one(lines, "run"), "phase ramp")


def judge_wraps(lines):
    run = one(lines, "run")
    problems = trained(one(lines, "train"), "training") + clean(run, "tracking")
    if abs(run["travel"]) < 10 * 64:
        problems.append(f"the code travelled {run['travel']} codes, fewer than 10 wraps")
    return problems


def judge_centring(lines):
    problems = trained(one(lines, "train"), "training") + clean(one(lines, "run"), "tracking")
    for state in bench.records(lines, "phase"):
        if state["state"] in (4, 5) and state["worst_codes"] >= 2.0:
            problems.append(f"centring state {state['state']}: phase error reached {state['worst_codes']:.2f} codes")
    return problems


def judge_mean(lines):
    problems = trained(one(lines, "train"), "training")
    for record in bench.records(lines, "mean"):
        accepted = {int(value) for value in str(record["model"]).split(",")}
        if record["register"] not in accepted:
            problems.append(f"MEAN reads {record['register']}, the model's rounded means are {sorted(accepted)}")
    if not bench.records(lines, "mean"):
        problems.append("no MEAN reading")
    return problems


def judge_centres(lines, points=None):
    codes = one(lines, "codes")
    problems = trained(one(lines, "train"), "training") + clean(one(lines, "run"), "tracking")
    hi = [signed(int(c)) for c in str(codes["hi"]).split(",")]
    lo = [signed(int(c)) for c in str(codes["lo"]).split(",")]
    for record in bench.records(lines, "centre"):
        p = record["phase"]
        for kind, code, value, centre in (("hi", hi[p], record["hi_mv"], record["hi_centre_mv"]),
                                          ("lo", lo[p], record["lo_mv"], record["lo_centre_mv"])):
            step = dac_step(code, points)
            if abs(value - centre) > step:
                problems.append(f"{kind} phase {p}: threshold {value:.1f} mV, centre {centre:.1f} mV, step {step:.2f} mV")
    if len(bench.records(lines, "centre")) != 4:
        problems.append("centres of four phases expected")
    return problems


def judge_split(lines, sixteenths, points=None):
    """Each data threshold at sixteenths/16 of the way from the middle level's median to its outer level's,
    within one DAC step at its code, on both sides of all four phases."""
    codes = one(lines, "codes")
    problems = trained(one(lines, "train"), "training") + clean(one(lines, "run"), "tracking")
    hi = [signed(int(c)) for c in str(codes["hi"]).split(",")]
    lo = [signed(int(c)) for c in str(codes["lo"]).split(",")]
    records = bench.records(lines, "centre")
    if len(hi) != 4 or len(lo) != 4:
        raise ValueError("threshold codes of four phases expected")
    phases = [record.get("phase") for record in records]
    if len(phases) != 4 or set(phases) != {0, 1, 2, 3}:
        return problems + [f"centres of four phases expected, found phases {phases}"]
    for record in records:
        p = record["phase"]
        top, middle, bottom, hi_mv, lo_mv = (float(record[key]) for key in
                                             ("top_mv", "middle_mv", "bottom_mv", "hi_mv", "lo_mv"))
        if not all(math.isfinite(v) for v in (hi_mv, lo_mv)) or not top > middle > bottom:
            raise ValueError(f"phase {p}: medians {top}, {middle} and {bottom} mV, thresholds {hi_mv} and {lo_mv} mV")
        for kind, code, value, outer in (("hi", hi[p], hi_mv, top), ("lo", lo[p], lo_mv, bottom)):
            target = middle + sixteenths / 16 * (outer - middle)
            step = dac_step(code, points)
            if abs(value - target) > step:
                problems.append(f"{kind} phase {p}: threshold {value:.1f} mV, {sixteenths}/16 of the way at "
                                f"{target:.1f} mV, step {step:.2f} mV")
    return problems


def judged(judge, lines):
    """A judge's problems, with output it cannot read as one of them."""
    try:
        return judge(lines)
    except (bench.BenchError, KeyError, ValueError) as error:
        return [f"output not understood: {error}"]


TRAIN = f"train {TRAIN_LIMIT}\ncodes\n"
CENTRES = "run 5000\nknob noise_mv 0\ncentres 20000\n"


def split(sixteenths):
    return f"write {THR_SPLIT} {sixteenths}\n"


def cases(reference_ctle=None):
    """(name, parameter text or None for the typical file, script, judge) of every case."""
    wide = "wide"
    return [
        ("nominal", None, TRAIN + "run 50000\n", judge_nominal),
        ("ppm_plus_200", None, "knob ppm 200\n" + TRAIN + "run 20000\n", lambda l: judge_ppm(l, reference_ctle)),
        ("ppm_minus_200", None, "knob ppm -200\n" + TRAIN + "run 20000\n", lambda l: judge_ppm(l, reference_ctle)),
        ("idle_1ms_wake", None, TRAIN + "run 2000\nidle\ndrift 6.25 500000\nwake 2000\nrun 5000\n", judge_wake),
        ("no_signal_fails", None, "knob tx_on 0\n" + TRAIN, lambda l: judge_failed(l, {1})),
        ("codes_0_7_closed", None, "close 0\nclose 7\n" + TRAIN + "run 20000\n", lambda l: judge_open_code(l, {0, 7})),
        ("every_code_closed", None, "".join(f"close {c}\n" for c in range(8)) + TRAIN, lambda l: judge_failed(l, {1})),
        ("phase_ramp_6m3", None, TRAIN + "run 2000\nknob ppm 393.75\nrun 20000\n", judge_ramp),
        ("offset_40mv_d_1p2", wide, "".join(f"scale {c} 1.2\n" for c in range(8)) + offsets(OFFSETS_40) + TRAIN + "run 20000\n",
         lambda l: judge_open_code(l, set())),
        ("d_beyond_dac_fails", wide, "".join(f"scale {c} 3.0\n" for c in range(8)) + TRAIN, lambda l: judge_failed(l, {5, 7})),
        ("wraps_plus_200", None, "knob ppm 200\n" + TRAIN + "run 15000\n", judge_wraps),
        ("centring_off_centre", None, "knob ppm 200\nwrite 34 8\n" + TRAIN + "run 20000\n", judge_centring),
        ("mean_code", None, TRAIN + "run 3000\nmean\nknob ppm 10\nrun 3000\nmean\nmean\n", judge_mean),
        ("dac_table_offsets_45mv", wide, split(8) + offsets(OFFSETS_45) + TRAIN + CENTRES, judge_centres),
        ("measured_dac_offsets_45mv", None, split(8) + offsets(OFFSETS_45) + TRAIN + CENTRES,
         lambda l: judge_centres(l, file_points())),
        ("top_code_beyond_dac", wide, "scale 7 1.6\n" + TRAIN + "run 20000\n", lambda l: judge_open_code(l, {7})),
        ("offset_118mv_one_slicer", None, f"offset 0 {OFFSET_WORST}\n" + TRAIN + "run 20000\n", lambda l: judge_open_code(l, set())),
        ("split_8_halfway", None, split(8) + TRAIN + CENTRES, lambda l: judge_split(l, 8, file_points())),
        ("split_11_of_16", None, split(11) + TRAIN + CENTRES, lambda l: judge_split(l, 11, file_points())),
    ]


def run_all(jobs=2):
    executable = bench.build()
    if not TYPICAL.exists():
        raise bench.BenchError(f"{TYPICAL} is missing")
    FOLDER.mkdir(parents=True, exist_ok=True)
    wide_path = FOLDER / "model_tt_wide_dac.par"
    wide_path.write_text(wide_dac_params())

    results = []
    nominal = bench.run(executable, TYPICAL, cases()[0][2], FOLDER, "nominal")
    reference = one(nominal, "codes")["ctle"]
    for name, params, script, judge in cases(reference):
        lines = nominal if name == "nominal" else bench.run(executable, wide_path if params else TYPICAL, script, FOLDER, name)
        results.append((name, judged(judge, lines)))
    return results


def summary_line(name, problems):
    return f"note: case {name} failed: " + "; ".join(problems)

