import pytest

from model import bench, corner_bench, logic_bench

TYPICAL = logic_bench.TYPICAL


def test_build_fails_without_verilator(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError):
        bench.build(tmp_path / "build")


@pytest.fixture(scope="module")
def executable():
    return bench.build()


def test_fixed_codes_sample_where_the_lane_predicts(executable, tmp_path):
    # ctle 5 and interpolator code 11 are the lane's own block-run choice at tt, 2.16 ps (0.55 code)
    # early on phase 0 of the corrected pulse; the four phases' spacing error moves the mean by a few
    # hundredths of a code
    script = "write 6 32773\nwrite 33 32779\ntrain 400000\ncodes\nrun 4000\n"
    lines = bench.run(executable, TYPICAL, script, tmp_path, "fixed")
    codes, run = bench.records(lines, "codes")[0], bench.records(lines, "run")[0]
    assert codes["ctle"] == 5 and codes["code_i"] == 11
    assert run["mean_codes"] == pytest.approx(-0.55, abs=0.05)
    assert run["errors"] == 0 and run["bits"] > 100000


def test_training_tracks_without_errors(executable, tmp_path):
    lines = bench.run(executable, TYPICAL, "train 400000\ncodes\nrun 5000\n", tmp_path, "train")
    train, run = bench.records(lines, "train")[0], bench.records(lines, "run")[0]
    assert train["trained"] == 1 and train["failed"] == 0
    assert run["errors"] == 0 and run["slips"] == 0 and run["word_errors"] == 0
    assert abs(run["mean_codes"]) < 0.5


def test_jitter_trials_pool_three_seeds_each_from_its_own_training(executable, tmp_path):
    lines = bench.run(executable, TYPICAL, "jtol 2e6 0.1 3.0 1 250 250 1000\n", tmp_path, "jtol")
    trains, trials = bench.records(lines, "train"), bench.records(lines, "trial")
    assert len(trains) == 6 and all(t["trained"] == 1 for t in trains)
    assert [t["amplitude"] for t in trials] == pytest.approx([0.1, 0.5477], abs=1e-3)
    assert all(t["pass"] == 1 and t["seeds"] == 3 and t["errors"] == 0 and t["slips"] == 0 for t in trials)
    assert bench.records(lines, "jtol")[0]["uipp"] == pytest.approx(0.5477, abs=1e-3)
    seeds = bench.records(lines, "trial_seed")
    assert [s["offset"] for s in seeds] == [0, 1, 2, 0, 1, 2]
    for k, trial in enumerate(trials):
        estimates = corner_bench.seed_estimates(trial)
        # every seed measures as many samples, so the pooled estimate is their plain mean
        assert trial["prob"] == pytest.approx(sum(estimates) / 3, rel=2e-3)
        assert trial["bits"] == sum(s["bits"] for s in seeds[3 * k:3 * k + 3])
        assert len(set(estimates)) == 3


def test_training_after_a_slipping_trial(executable, tmp_path):
    # 3 UIpp slips and leaves the integral word far off, which a new training must clear
    lines = bench.run(executable, TYPICAL, "jtol 2e6 3.0 8.0 0 250 250 1000\ntrain 400000\nrun 2000\n", tmp_path, "slip")
    trial = bench.records(lines, "trial")[0]
    assert trial["slips"] + trial["ramp_slips"] > 0 and bench.records(lines, "jtol")[0]["uipp"] == 0.0
    # a slip decides the trial, so the other two seeds are not run
    assert trial["seeds"] == 1 and trial["pass"] == 0 and len(bench.records(lines, "trial_seed")) == 1
    assert bench.records(lines, "train")[-1]["trained"] == 1
    assert bench.records(lines, "run")[-1]["errors"] == 0


def test_jitter_tolerance_is_zero_without_a_signal(executable, tmp_path):
    lines = bench.run(executable, TYPICAL, "knob tx_on 0\njtol 2e6 0.1 3.0 2 250 250 1000\n", tmp_path, "off")
    assert bench.records(lines, "jtol")[0]["uipp"] == 0.0
    trials = bench.records(lines, "trial")
    assert len(trials) == 1 and trials[0]["trained"] == 0 and trials[0]["pass"] == 0


def test_unknown_command_stops_the_run(executable, tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run(executable, TYPICAL, "bogus 1\n", tmp_path, "bogus")


def test_records_parse_numbers_and_lists():
    found = bench.records(["run bits=10 errors=0 within_pct=99.5 hi=1,2,3,4", "other x=1"], "run")
    assert found == [{"bits": 10, "errors": 0, "within_pct": 99.5, "hi": "1,2,3,4"}]


def test_lock_offset_needs_both_signs_and_every_smaller_offset():
    good = "run bits=100 errors=0 slips=0"
    bad = "run bits=100 errors=3 slips=0"
    steps = len(corner_bench.OFFSETS_PPM)
    assert corner_bench.lock_offset([good] * (2 * steps)) == corner_bench.OFFSETS_PPM[-1]
    assert corner_bench.lock_offset([good, good, good, bad] + [good] * (2 * steps - 4)) == corner_bench.OFFSETS_PPM[0]
    assert corner_bench.lock_offset([bad] + [good] * (2 * steps - 1)) == 0
    with pytest.raises(bench.BenchError):
        corner_bench.lock_offset([good])


def test_phase_within_takes_the_worst_run():
    high = {"within_pct": 99.95, "trained": 1, "failed": 0}
    low = {"within_pct": 99.2, "trained": 1, "failed": 0}
    assert corner_bench.phase_within({"0": high, "+200": low}) == 99.2
    assert corner_bench.phase_within({"0": low, "+200": high}) == 99.2


def test_phase_within_counts_a_failed_training_as_zero():
    good = {"within_pct": 99.95, "trained": 1, "failed": 0}
    held = {"within_pct": 12.48, "trained": 0, "failed": 1}
    assert corner_bench.phase_within({"0": good, "-200": held}) == 0.0
    assert corner_bench.phase_within({"0": held, "-200": good}) == 0.0
    assert "training failed" in corner_bench.tracking_note("-200", held)


@pytest.mark.parametrize("runs", [{}, {"0": {"within_pct": 99.9}}, {"0": {"trained": 1, "failed": 0}}])
def test_phase_within_rejects_missing_runs_or_fields(runs):
    with pytest.raises(bench.BenchError):
        corner_bench.phase_within(runs)


def test_detector_slope_finds_a_known_line():
    # vote = 0.8 (e - 0.2), clipped at full agreement, points listed from late to early
    errors = [1.5 - 0.25 * k for k in range(13)]
    votes = [max(-1.0, min(1.0, 0.8 * (e - 0.2))) for e in errors]
    zero, slope = corner_bench.detector_slope(errors, votes)
    assert zero == pytest.approx(0.2, abs=1e-9)
    assert slope == pytest.approx(0.8, abs=1e-9)


def test_detector_slope_sees_a_steeper_detector():
    errors = [-1.0 + 0.25 * k for k in range(9)]
    zero, slope = corner_bench.detector_slope(errors, [1.6 * e for e in errors])
    assert zero == pytest.approx(0.0, abs=1e-9) and slope == pytest.approx(1.6, abs=1e-9)


@pytest.mark.parametrize("votes", [[0.5, 0.2, -0.1, -0.4, -0.7], [-0.5, 0.3, -0.2, 0.4, 0.6], [0.1, 0.2]])
def test_detector_slope_rejects_a_falling_or_broken_sweep(votes):
    with pytest.raises(bench.BenchError):
        corner_bench.detector_slope([-1.0, -0.5, 0.0, 0.5, 1.0][:len(votes)], votes)


def centre_lines(hi_mv, hi_centre_mv, phases=4):
    run = ("run bits=1000 errors=0 impossible=0 slips=0 lock_violations=0 range_violations=0 wake_violations=0 "
           "step_violations=0 therm_violations=0 words=2000 word_errors=0")
    lines = ["train trained=1 failed=0 cause=0", run, "codes ctle=5 hi=36,36,36,36 lo=164,164,164,164"]
    for p in range(phases):
        lines.append(f"centre phase={p} hi_mv={hi_mv} hi_centre_mv={hi_centre_mv} lo_mv=-80.0 lo_centre_mv=-80.5")
    return lines


def test_measured_table_from_the_parameter_file():
    points = logic_bench.file_points()
    assert len(points) == 9 and (32, 66.6789) in points and points[0][0] == -127
    assert logic_bench.dac_step(40, points) == pytest.approx((132.3498 - 66.6789) / 32)
    assert logic_bench.dac_step(-40, points) == pytest.approx((131.4147 - 66.5304) / 32)
    assert logic_bench.dac_step(40) == pytest.approx((120.6 - 61.2) / 32)


def test_measured_table_rejects_a_missing_or_garbled_table(tmp_path):
    text = logic_bench.TYPICAL.read_text()
    missing = tmp_path / "missing.par"
    missing.write_text("\n".join(line for line in text.splitlines() if not line.startswith("dac_mv")))
    with pytest.raises(ValueError):
        logic_bench.file_points(missing)
    garbled = tmp_path / "garbled.par"
    garbled.write_text(text.replace("dac_mv 9 ", "dac_mv 8 "))
    with pytest.raises(ValueError):
        logic_bench.file_points(garbled)


def test_centre_check_holds_one_step_of_the_measured_table():
    points = logic_bench.file_points()
    step = logic_bench.dac_step(36, points)
    assert logic_bench.judge_centres(centre_lines(80.0, 80.0 + 0.9 * step), points) == []
    assert logic_bench.judge_centres(centre_lines(80.0 + 0.9 * step, 80.0), points) == []
    assert len(logic_bench.judge_centres(centre_lines(80.0, 80.0 + 1.1 * step), points)) == 4
    assert len(logic_bench.judge_centres(centre_lines(80.0 + 1.1 * step, 80.0), points)) == 4
    # the first cut's smaller step at the same code fails where the measured table passes
    assert logic_bench.judge_centres(centre_lines(80.0, 82.0), points) == []
    assert len(logic_bench.judge_centres(centre_lines(80.0, 82.0))) == 4
    assert "four phases" in logic_bench.judge_centres(centre_lines(80.0, 80.0, phases=3), points)[-1]


def test_offset_cases_run_on_both_tables():
    found = {name: (params, script) for name, params, script, _ in logic_bench.cases()}
    assert found["dac_table_offsets_45mv"][0] == "wide"
    assert found["measured_dac_offsets_45mv"][0] is None
    assert found["measured_dac_offsets_45mv"][1] == found["dac_table_offsets_45mv"][1]
    assert "offset 0 45\n" in found["measured_dac_offsets_45mv"][1]


def jitter_lines(uipp, amplitudes, passes, estimates):
    lines = []
    for amplitude, passed, seeds in zip(amplitudes, passes, estimates):
        pooled = sum(seeds) / len(seeds)
        lines.append(f"trial frequency=2e+06 amplitude={amplitude:.4f} seeds={len(seeds)} bits=96000 errors=0 slips=0 "
                     f"ramp_errors=0 ramp_slips=0 prob={pooled:.4e} seed_prob={','.join(f'{e:.3e}' for e in seeds)} "
                     f"trained=1 pass={passed}")
    lines.append(f"jtol frequency=2e+06 uipp={uipp:.4f} failed_at=8.0000")
    return lines


def test_jitter_result_takes_the_trial_at_the_reported_amplitude():
    lines = jitter_lines(0.8944, [0.1, 0.8944, 2.675], [1, 1, 0], [[1e-20, 2e-20, 3e-20], [4e-13, 1e-15, 2e-14], [0.2]])
    result = corner_bench.jitter_result(lines, "jtol_2mhz")
    assert result["uipp"] == pytest.approx(0.8944) and result["amplitude"] == pytest.approx(0.8944)
    assert result["seed_prob"] == pytest.approx([4e-13, 1e-15, 2e-14])
    assert result["prob"] == pytest.approx(1.4033e-13, rel=1e-3)


def test_jitter_result_at_zero_reports_the_first_trial():
    result = corner_bench.jitter_result(jitter_lines(0.0, [0.1], [0], [[7.5e-11]]), "jtol_2mhz")
    assert result["uipp"] == 0.0 and result["seed_prob"] == pytest.approx([7.5e-11])


@pytest.mark.parametrize("lines", [
    [],
    ["jtol frequency=2e+06 uipp=0.5000 failed_at=0.6000"],
    jitter_lines(0.5, [0.1, 0.4], [1, 1], [[1e-20] * 3, [1e-20] * 3]),
    jitter_lines(0.0, [0.1], [1], [[1e-20] * 3]),
    [line.replace("seeds=3", "seeds=2") for line in jitter_lines(0.1, [0.1], [1], [[1e-20] * 3])],
    [line.replace("seed_prob=", "seed_prob=x") for line in jitter_lines(0.1, [0.1], [1], [[1e-20] * 3])],
    [line.replace(" pass=1", "") for line in jitter_lines(0.1, [0.1], [1], [[1e-20] * 3])],
    [line.replace("amplitude=0.1000", "amplitude=abc") for line in jitter_lines(0.1, [0.1], [1], [[1e-20] * 3])],
    [line.replace("uipp=0.1000", "uipp=abc") for line in jitter_lines(0.1, [0.1], [1], [[1e-20] * 3])],
    [line.replace(" uipp=0.1000", "") for line in jitter_lines(0.1, [0.1], [1], [[1e-20] * 3])],
])
def test_jitter_result_rejects_missing_or_garbled_records(lines):
    with pytest.raises(bench.BenchError):
        corner_bench.jitter_result(lines, "jtol_2mhz")


def test_jitter_figures_take_the_worse_pattern_in_either_order():
    low = jitter_lines(0.3, [0.1, 0.3], [1, 1], [[1e-20] * 3, [1e-14] * 3])
    high = jitter_lines(0.9, [0.1, 0.9], [1, 1], [[1e-20] * 3, [1e-14] * 3])
    fast = [line.replace("2e+06", "5e+07") for line in jitter_lines(0.12, [0.01, 0.12], [1, 1], [[1e-20] * 3, [5e-13] * 3])]
    for prbs7, prbs31 in ((low, high), (high, low)):
        slow, quick, notes = corner_bench.jitter_figures({"jtol_2mhz": prbs7, "jtol_2mhz_prbs31": prbs31, "jtol_50mhz": fast})
        assert slow == pytest.approx(0.3) and quick == pytest.approx(0.12)
        assert "5.0e-13, 5.0e-13, 5.0e-13" in notes[1]
    with pytest.raises(bench.BenchError):
        corner_bench.jitter_figures({"jtol_2mhz": low, "jtol_2mhz_prbs31": [], "jtol_50mhz": fast})
