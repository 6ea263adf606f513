import json

import numpy as np
import pytest

from benches.lane import plots as lane_plots
from benches.lane import run as lane_run
from model import bench, budget, corner_bench, logic_bench, margins, params, plots

TYPICAL = logic_bench.TYPICAL
RECORD = ("timeline t_ns=1045248.050 state=10 trained=1 failed=0 slicers=1 ctle=5 code_i=30 unwrapped=-34 "
          "hi=34,35,33,34 lo=162,162,164,163 err=2,0,130,1 votes=11 vote_sum=-3 bits=128 errors=65 skipped=7")


def test_timeline_record_is_read_with_signed_codes():
    records = plots.parse_timeline(["train spent=1", RECORD, RECORD.replace("1045248.050", "1045249.050")])
    assert records["t_ns"][0] == pytest.approx(1045248.05)
    assert records["ctle"][0] == 5 and records["code_i"][0] == 30 and records["unwrapped"][0] == -34
    assert list(records["hi"][0]) == [34, 35, 33, 34]
    assert list(records["lo"][0]) == [-34, -34, -36, -35]
    assert list(records["err"][0]) == [2, 0, -2, 1]
    assert records["vote_sum"][1] == -3 and records["errors"][1] == 65 and records["skipped"][1] == 7


@pytest.mark.parametrize("line", [
    RECORD.replace(" skipped=7", ""),
    RECORD.replace("state=10 trained=1", "trained=1 state=10"),
    RECORD.replace("hi=34,35,33,34", "hi=34,35,33"),
    RECORD.replace("lo=162,", "lo=362,"),
    RECORD.replace("ctle=5", "ctle=x"),
    RECORD.replace("errors=65", "errors=129"),
    RECORD.replace("vote_sum=-3", "vote_sum=-12"),
    RECORD.replace("t_ns=1045248.050", "t_ns=nan"),
    RECORD + " extra=1",
    "timeline garbled",
])
def test_garbled_timeline_record_fails(line):
    with pytest.raises(plots.TimelineError):
        plots.parse_timeline([RECORD.replace("1045248.050", "1.000"), line])


def test_timeline_needs_records_in_time_order():
    with pytest.raises(plots.TimelineError):
        plots.parse_timeline(["done cycles=1"])
    with pytest.raises(plots.TimelineError):
        plots.parse_timeline([RECORD, RECORD])


def test_marks_are_read_and_each_event_must_be_single():
    marks = plots.parse_marks(["mark event=wake t_ns=1045236.050 state=10", "mark event=state t_ns=75.050 state=1"])
    assert marks == [("wake", 1045236.05, 10), ("state", 75.05, 1)]
    assert plots.mark_time(marks, "wake") == pytest.approx(1045236.05)
    with pytest.raises(plots.TimelineError):
        plots.mark_time(marks, "train")
    with pytest.raises(plots.TimelineError):
        plots.mark_time(marks + marks, "wake")
    with pytest.raises(plots.TimelineError):
        plots.parse_marks(["mark event=wake t_ns=1.0"])
    with pytest.raises(plots.TimelineError):
        plots.parse_marks(["mark event=wake t_ns=late state=1"])


def test_error_probability_of_known_margins():
    q12 = budget.q_scale(1e-12)
    # outer levels: one tail on their own side, so the sign of the margin matters
    top = margins.error_probability([60 + q12 * 1.5], [0.0], [2], 60.0, -60.0, 1.5, 0.01)
    assert top[0] == pytest.approx(1e-12, rel=1e-3)
    below = margins.error_probability([60 - q12 * 1.5], [0.0], [2], 60.0, -60.0, 1.5, 0.01)
    assert below[0] == pytest.approx(1.0, abs=1e-11)
    bottom = margins.error_probability([-60 - 3.0], [0.0], [-2], 60.0, -60.0, 1.5, 0.01)
    assert bottom[0] == pytest.approx(budget.q_function(2.0))
    # jitter through a 150 mV/UI slope adds 1.5 mV rms in power
    sloped = margins.error_probability([63.0], [150.0], [2], 60.0, -60.0, 1.5, 0.01)
    assert sloped[0] == pytest.approx(budget.q_function(3.0 / (1.5 * np.sqrt(2))))
    # a middle sample counts both tails
    middle = margins.error_probability([0.0, 57.0], [0.0, 0.0], [0, 0], 3.0, -6.0, 1.5, 0.01)
    assert middle[0] == pytest.approx(budget.q_function(2.0) + budget.q_function(4.0))
    assert middle[1] == pytest.approx(1.0 - budget.q_function(36.0) + budget.q_function(42.0), abs=1e-12)


@pytest.mark.parametrize("samples, slopes, levels", [
    ([], [], []),
    ([1.0, 2.0], [0.0], [2, 2]),
    ([1.0], [0.0], [1]),
    ([np.nan], [0.0], [2]),
])
def test_error_probability_refuses_bad_samples(samples, slopes, levels):
    with pytest.raises(margins.MarginError):
        margins.error_probability(samples, slopes, levels, 60.0, -60.0, 1.5, 0.01)


def test_open_span_around_zero():
    shifts = np.linspace(-0.5, 0.5, 11)
    probability = np.array([1, 1e-3, 1e-9, 1e-14, 1e-20, 1e-25, 1e-20, 1e-14, 1e-13, 1e-3, 1])
    assert plots.open_span(shifts, probability) == pytest.approx(0.5)
    assert plots.open_span(shifts, probability[::-1]) == pytest.approx(0.5)
    probability[5] = 1e-11
    assert plots.open_span(shifts, probability) == 0.0


def test_bathtub_at_the_trained_codes_of_the_typical_file():
    parameters = params.read(TYPICAL)
    codes = {"ctle": 5, "mean": 43, "hi": [45, 46, 46, 45], "lo": [175, 173, 175, 175]}
    curves = plots.bathtub(parameters, codes, shifts_ui=[-0.4, 0.0, 0.4])
    _, (margin, _, _), timing, _ = corner_bench.eye_figures(parameters, 5, 43, codes["hi"], codes["lo"])
    assert curves["margin_mv"][1] == pytest.approx(margin)
    assert curves["margin_mv"][0] < 0 and curves["margin_mv"][2] < 0
    assert curves["timing"] == timing
    assert np.all(curves["probability"][1] < 1e-12)
    assert np.all(curves["probability"][[0, 2]] > 1e-3)


def test_margin_in_time_ends_where_the_margin_in_mv_turns_negative():
    parameters = params.read(TYPICAL)
    codes = {"ctle": 5, "mean": 43, "hi": [45, 46, 46, 45], "lo": [175, 173, 175, 175]}
    timing = plots.bathtub(parameters, codes, shifts_ui=[0.0])["timing"]
    assert timing.found and 0 < timing.margin_ps < margins.HALF_UI_PS
    ui = params.UI_PS
    edges = [-timing.early_ps / ui, timing.late_ps / ui]
    curves = plots.bathtub(parameters, codes, shifts_ui=[edges[0] - 0.001, edges[0] + 0.001, edges[1] - 0.001, edges[1] + 0.001])
    assert curves["margin_mv"][0] < 0 < curves["margin_mv"][1]
    assert curves["margin_mv"][3] < 0 < curves["margin_mv"][2]


@pytest.fixture(scope="module")
def executable():
    return bench.build()


def test_timeline_changes_no_other_record(executable, tmp_path):
    script = "train 400000\ncodes\nrun 500\n"
    plain = bench.run(executable, TYPICAL, script, tmp_path, "plain")
    traced = bench.run(executable, TYPICAL, "timeline 10\n" + script, tmp_path, "traced")
    # Verilator's own closing lines carry the wall time
    assert [line for line in traced if line.split(" ", 1)[0] not in ("timeline", "mark", "-")] == \
        [line for line in plain if not line.startswith("- ")]
    records = plots.parse_timeline(traced)
    assert np.allclose(np.diff(records["t_ns"]), 10.0)
    assert bench.records(plain, "run")[0]["errors"] == 0
    tracking = records["state"] == 10
    assert np.count_nonzero(tracking) > 60 and np.all(records["slicers"][tracking] == 1)
    assert np.all(np.diff(records["errors"][tracking]) == 0)
    assert np.all(np.diff(records["bits"][tracking]) == 160)
    assert abs(records["vote_sum"][tracking].sum() / records["votes"][tracking].sum()) < 0.2
    marks = plots.parse_marks(traced)
    assert [state for name, _, state in marks if name == "state"][-1] == 10


def test_lane_eye_needs_a_finished_run(tmp_path):
    with pytest.raises(lane_plots.PlotError):
        lane_plots.eye("tt", tmp_path / "eye.png", folder=tmp_path)
    (tmp_path / "deck.json").write_text(json.dumps({"codes": {}}))
    with pytest.raises(lane_plots.PlotError):
        lane_plots.eye("tt", tmp_path / "eye.png", folder=tmp_path)


def test_lane_eye_draws_a_run_folder(tmp_path):
    ui = lane_run.UI
    count = len(lane_run.lane_saves())
    t = np.arange(0, 60 * ui, ui / 20)
    data = np.zeros((t.size, count + 1))
    data[:, 0] = t
    data[:, 1] = 0.05 * np.cos(np.pi * t / ui)
    (tmp_path / "lane").mkdir()
    names = " ".join(["time"] + [f"v{k}" for k in range(count)])
    np.savetxt(tmp_path / "lane" / "waves.dat", data, header=names, comments="")
    log = {"codes": {"ctle_code": 5, "pi_code": 29, "thr_hi": [34] * 4, "thr_lo": [162] * 4, "thr_err": [0] * 4},
           "results": {"subeye_height_mv": 100.0, "subeye_width_ui": 0.7}, "first_symbol_ps": 1000.0,
           "channel_delay_ps": 0.0, "symbols_simulated": 40}
    (tmp_path / "deck.json").write_text(json.dumps(log))
    out = tmp_path / "eye.png"
    assert lane_plots.eye("tt", out, folder=tmp_path, made_by="a test run") == out
    assert out.stat().st_size > 1000
