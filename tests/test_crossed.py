import json
import sys

import numpy as np
import pytest

from benches import clkbuf, crossed

PI_OUTPUT = """monotonic = 1
max_step_ps = 5.610
inl_ps = 3.140
supply_mw = 0.4500
"""

SLICER_OUTPUT = """threshold at code -127: -296.00 mV
threshold at code +0: 0.12 mV
threshold at code +127: 300.70 mV
slicer.offset_mv = 0.12
slicer.dac_range_mv = 296
slicer.dac_mean_step_mv = 2.31
slicer.clk_to_q_ps = 60.9
slicer.clk_to_q_1mv_ps = 74
ngspice cpu time: search 111 s, zero 12 s
"""


# bench output

def test_parse_figures_drops_the_prefix_and_reads_thresholds():
    found = crossed.parse_figures(SLICER_OUTPUT)
    assert found["thr_-127_mv"] == pytest.approx(-296.0)
    assert found["thr_0_mv"] == pytest.approx(0.12)
    assert found["thr_127_mv"] == pytest.approx(300.7)
    assert found["clk_to_q_1mv_ps"] == pytest.approx(74)
    assert crossed.parse_figures(PI_OUTPUT)["max_step_ps"] == pytest.approx(5.61)


@pytest.mark.parametrize("text", ["max_step_ps = 5.6x\n", "inl_ps = nan\n", "threshold at code +3: abc mV\n"])
def test_parse_figures_rejects_garbled_values(text):
    with pytest.raises(crossed.CrossedError):
        crossed.parse_figures(text)


# rows

def test_pi_rows_pass_and_miss():
    good = crossed.parse_figures(PI_OUTPUT)
    assert crossed.missed_rows("pi", "ss_cold", good) == []
    bad = dict(good, max_step_ps=7.4, monotonic=0)
    missed = crossed.missed_rows("pi", "ss_cold", bad)
    assert any(one.startswith("max_step_ps 7.4 >") for one in missed)
    assert any(one.startswith("monotonic 0 <") for one in missed)


def test_missing_figure_is_missed():
    good = crossed.parse_figures(PI_OUTPUT)
    del good["inl_ps"]
    assert crossed.missed_rows("pi", "ff_hot_low", good) == ["inl_ps missing"]


def test_slicer_reach_follows_the_corner_level():
    figures = {"dac_range_mv": 200.0, "dac_mean_step_mv": 2.0, "retime_ps": 90.0}
    # D is 236.1 mV at ss_cold and 126.4 mV at ff_hot_low
    assert any("dac_range_mv 200 < 236.1" in one for one in crossed.missed_rows("slicer", "ss_cold", figures))
    assert all("126.4" not in one for one in crossed.missed_rows("slicer", "ff_hot_low", figures))


@pytest.mark.parametrize("rise, fall", [(12.0, 20.0), (20.0, 12.0)])
def test_retiming_takes_the_larger_setup_either_order(rise, fall):
    others = {("deser", "ss_cold"): {"setup_rise_ps": rise, "setup_fall_ps": fall}}
    found = crossed.derived("slicer", "ss_cold", {"clk_to_q_1mv_ps": 74.0}, others)
    assert found["retime_ps"] == pytest.approx(94.0)


def test_retiming_without_the_deserialiser_run_is_missed():
    figures = {"dac_range_mv": 300.0, "dac_mean_step_mv": 2.0, "clk_to_q_1mv_ps": 74.0}
    figures.update(crossed.derived("slicer", "ss_cold", figures, {}))
    assert crossed.missed_rows("slicer", "ss_cold", figures) == ["retime_ps missing"]


def test_clock_levels_in_percent_of_the_corner_supply():
    found = crossed.derived("clkbuf", "ff_rc_high", {"high_min_mv": 661.5, "low_max_mv": 73.5}, {})
    assert found["high_min_pct"] == pytest.approx(90.0)
    assert found["low_max_pct"] == pytest.approx(10.0)
    assert crossed.missed_rows("clkbuf", "ff_rc_high", dict(found, spacing_error_ps=2.5)) == ["spacing_error_ps 2.5 > 2"]


def test_unknown_block_or_corner_fails():
    with pytest.raises(crossed.CrossedError):
        crossed.cases("nokit", None)
    with pytest.raises(crossed.CrossedError):
        crossed.cases(None, "tt")
    assert len(crossed.cases()) == len(crossed.BLOCKS) * 4
    assert crossed.cases("pi", "ss_cold") == [("pi", "ss_cold")]


# results file

def records():
    return {("pi", "ss_cold"): {"figures": crossed.parse_figures(PI_OUTPUT), "cpu": 160.0, "error": None, "note": ""},
            ("pi", "ff_hot_low"): {"figures": dict(crossed.parse_figures(PI_OUTPUT), max_step_ps=7.3), "cpu": 150.0,
                                   "error": None, "note": ""},
            ("deser", "ss_cold"): {"figures": {"word_errors": 2.0}, "cpu": 90.0,
                                   "error": "exit 1: clk_1g has too few rising edges", "note": ""}}


def test_results_round_trip(tmp_path):
    path = tmp_path / "crossed.txt"
    path.write_text(crossed.render(records()))
    text = path.read_text()
    assert text.startswith("# made by benches/crossed.py with `make crossed`")
    found = crossed.read_records(path)
    assert found[("pi", "ss_cold")]["figures"]["max_step_ps"] == pytest.approx(5.61)
    assert found[("deser", "ss_cold")]["error"] == "exit 1: clk_1g has too few rising edges"
    verdicts = crossed.judged(found)
    assert verdicts[("pi", "ss_cold")]["passed"]
    assert not verdicts[("pi", "ff_hot_low")]["passed"]
    assert not verdicts[("deser", "ss_cold")]["passed"]
    assert "case pi ff_hot_low fail" in text and "case deser ss_cold fail" in text


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "crossed.txt"
    path.write_text("# made by hand\ncase pi ss_cold pass cpu 1.0 s | max_step_ps=abc | missed: none\n")
    with pytest.raises(crossed.CrossedError):
        crossed.read_records(path)
    path.write_text("case pi ss_cold pass\n")
    with pytest.raises(crossed.CrossedError):
        crossed.read_records(path)


# one case through a stand-in bench

def stand_in(script):
    def command(block, corner, folder):
        return [sys.executable, "-c", script]
    return command


def test_run_case_keeps_figures_and_the_error(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "RUNS", tmp_path)
    monkeypatch.setattr(crossed, "command", stand_in(
        "import sys; print('deser.word_errors = 3'); print('deser failed', file=sys.stderr); sys.exit(1)"))
    figures, cpu, error = crossed.run_case("deser", "ss_cold")
    assert figures == {"word_errors": 3.0}
    assert error == "exit 1: deser failed"
    assert cpu >= 0


def test_run_case_counts_its_cpu_time(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "RUNS", tmp_path)
    monkeypatch.setattr(crossed, "command", stand_in(
        "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3: pass\nprint('inl_ps = 1')"))
    figures, cpu, error = crossed.run_case("pi", "ss_cold")
    assert error is None and figures == {"inl_ps": 1.0}
    assert 0.3 <= cpu < 3


def test_run_case_garbled_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "RUNS", tmp_path)
    monkeypatch.setattr(crossed, "command", stand_in("print('inl_ps = ?')"))
    figures, _, error = crossed.run_case("pi", "ss_cold")
    assert figures == {} and "unreadable figure" in error


# short clock buffer run

def clock(time, first_rise, high, low, period=clkbuf.PERIOD, edge=10e-12):
    phase = (time - first_rise + edge / 2) % period
    return low + (high - low) * (np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1))


@pytest.mark.parametrize("levels", [((0.70, 0.0), (0.66, 0.03)), ((0.66, 0.03), (0.70, 0.0))])
def test_swing_takes_the_weaker_phase_either_order(levels):
    time = np.arange(0, 2e-9, 0.25e-12)
    waves = {"ck_i": (time, clock(time, 100e-12, *levels[0])), "ck_q": (time, clock(time, 162.5e-12, *levels[1]))}
    high, low = clkbuf.swing(waves, ["ck_i", "ck_q"], 0.5e-9, 2e-9)
    assert high == pytest.approx(0.66) and low == pytest.approx(0.03)


def test_swing_needs_samples_in_the_window():
    time = np.arange(0, 1e-9, 0.25e-12)
    with pytest.raises(ValueError):
        clkbuf.swing({"ck_i": (time, clock(time, 100e-12, 0.7, 0.0))}, ["ck_i"], 2e-9, 3e-9)


def test_short_deck_keeps_en_high_and_stops_early():
    deck = (clkbuf.ROOT / "benches" / "clkbuf.sp").read_text()
    assert "Ven en 0 pwl(0 0 200p {vdd} 7250.0p {vdd} 7270.0p {en_end})" in deck
    assert "tran 1p $&stop 0 1p uic" in deck and ".csparam stop={stop}" in deck
    assert clkbuf.includes(clkbuf.SHORT_STOP, gate=False)["run.spice"] == ".param stop=4000p en_end={vdd}\n"
    assert clkbuf.includes()["run.spice"] == ".param stop=8500p en_end=0\n"


def test_store_keeps_cases_written_by_another_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "RUNS", tmp_path / "runs")
    path = tmp_path / "crossed.txt"
    first, second = {key: value for key, value in records().items() if key[0] == "pi"}, records()
    crossed.store(path, first)
    path.write_text(crossed.render({("deser", "ss_cold"): second[("deser", "ss_cold")]}))
    found = crossed.store(path, {("pi", "ss_cold"): first[("pi", "ss_cold")]})
    assert set(found) == {("pi", "ss_cold"), ("deser", "ss_cold")}
    assert set(crossed.read_records(path)) == set(found)


# lane case

LANE_OUTPUT = """bit_errors = 0
bits_compared = 262
subeye_height_mv = 118.4
subeye_width_ui = 0.720
energy_pj_per_bit = 0.201
height_agreement_pct = 6.2
margin_agreement_pct = 9.8
note: ngspice CPU time 5.1 min in block runs and 22.3 min in the whole deck
"""

LANE_RECORD = {"codes": {"ctle_code": 7, "pi_code": 52, "thr_hi": [60, 61, 60, 59], "thr_lo": [188] * 4,
                         "thr_err": [0, 1, 0, 0]},
               "agreement": {"model_height_mv": 126.1, "lane_height_mv": 118.4, "model_margin_mv": 55.0,
                             "lane_margin_mv": 50.1},
               "cpu_s": {"block_runs": 306.0, "whole_deck": 1338.0}}


def write_lane(folder, record=LANE_RECORD):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lane.json").write_text(json.dumps(record))
    return folder / "lane.json"


def test_lane_case_runs_only_when_named():
    assert all(block != crossed.LANE for block, _ in crossed.cases())
    assert crossed.cases("lane", "ss_cold") == [("lane", "ss_cold")]
    words = crossed.command("lane", "ss_cold", "somewhere")
    assert words[1:] == ["-m", "benches.lane", "run", "--corner", "ss_cold"]
    assert crossed.shown(crossed.command("lane", "X", "")) == "python3 -m benches.lane run --corner X"


def test_lane_figures_read_the_codes_eyes_and_cpu(tmp_path):
    path = write_lane(tmp_path)
    found = crossed.lane_figures(path, 0)
    assert found["ctle_code"] == 7 and found["pi_code"] == 52
    assert [found[f"thr_hi_{phase}"] for phase in range(4)] == [60, 61, 60, 59]
    assert found["thr_err_1"] == 1 and found["thr_lo_3"] == 188
    assert found["model_height_mv"] == pytest.approx(126.1) and found["lane_margin_mv"] == pytest.approx(50.1)
    assert found["block_runs_cpu_s"] == pytest.approx(306.0) and found["whole_deck_cpu_s"] == pytest.approx(1338.0)


def test_lane_figures_fail_on_a_missing_stale_or_garbled_record(tmp_path):
    with pytest.raises(crossed.CrossedError, match="no lane record"):
        crossed.lane_figures(tmp_path / "none" / "lane.json", 0)
    path = write_lane(tmp_path)
    with pytest.raises(crossed.CrossedError, match="older"):
        crossed.lane_figures(path, path.stat().st_mtime + 10)
    broken = {key: value for key, value in LANE_RECORD.items() if key != "agreement"}
    with pytest.raises(crossed.CrossedError, match="unreadable"):
        crossed.lane_figures(write_lane(tmp_path / "a", broken), 0)
    with pytest.raises(crossed.CrossedError, match="unreadable"):
        crossed.lane_figures(write_lane(tmp_path / "b", dict(LANE_RECORD, codes={"ctle_code": "x"})), 0)
    (tmp_path / "c").mkdir()
    (tmp_path / "c" / "lane.json").write_text("{")
    with pytest.raises(crossed.CrossedError, match="unreadable"):
        crossed.lane_figures(tmp_path / "c" / "lane.json", 0)


def test_lane_rows_pass_and_miss():
    good = crossed.parse_figures(LANE_OUTPUT)
    assert crossed.missed_rows("lane", "ss_cold", good) == []
    bad = dict(good, bit_errors=1, subeye_height_mv=44.0, margin_agreement_pct=20.5)
    assert crossed.missed_rows("lane", "ss_cold", bad) == ["bit_errors 1 > 0", "subeye_height_mv 44 < 45",
                                                           "margin_agreement_pct 20.5 > 20"]
    del good["bits_compared"]
    assert crossed.missed_rows("lane", "ff_hot_low", good) == ["bits_compared missing"]


def test_run_case_adds_the_lane_record_of_that_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(crossed, "LANE_RUNS", tmp_path / "lane")
    script = (f"import json, pathlib; folder = pathlib.Path({str(tmp_path / 'lane' / 'ss_cold')!r}); "
              f"folder.mkdir(parents=True); (folder / 'lane.json').write_text(json.dumps({LANE_RECORD!r})); "
              f"print({LANE_OUTPUT!r})")
    monkeypatch.setattr(crossed, "command", stand_in(script))
    figures, _, error = crossed.run_case("lane", "ss_cold")
    assert error is None
    assert figures["bit_errors"] == 0 and figures["ctle_code"] == 7 and figures["subeye_height_mv"] == pytest.approx(118.4)

    monkeypatch.setattr(crossed, "command", stand_in(f"print({LANE_OUTPUT!r})"))
    figures, _, error = crossed.run_case("lane", "ff_hot_low")
    assert "no lane record" in error


def test_lane_table_shows_the_threshold_codes_and_cpu_minutes(tmp_path):
    figures = dict(crossed.parse_figures(LANE_OUTPUT), **crossed.lane_figures(write_lane(tmp_path), 0))
    text = crossed.render({("lane", "ss_cold"): {"figures": figures, "cpu": 2100.0, "error": None, "note": ""}})
    heading = next(line for line in text.splitlines() if line.startswith("lane ") and "ss_cold" in line)
    table = text.split(heading, 1)[1].split("\n\n", 1)[0]
    assert "59 to 61" in table and "-60" in table and "0 to 1" in table
    assert "5.1" in table and "22.3" in table and "pass" in table
    path = tmp_path / "crossed.txt"
    path.write_text(text)
    found = crossed.judged(crossed.read_records(path))[("lane", "ss_cold")]
    assert found["passed"] and found["figures"]["thr_hi_1"] == 61


@pytest.mark.parametrize("codes, shown", [([129, 0, 0, 130], "-2 to 0"), ([3, 131, 0, 1], "-3 to 3"), ([164] * 4, "-36")])
def test_lane_threshold_codes_read_as_sign_and_magnitude(codes, shown):
    figures = {f"thr_err_{phase}": float(code) for phase, code in enumerate(codes)}
    record = {"figures": figures}
    assert crossed.summary_value("lane", "ss_cold", record, "thr_err", "{}") == shown
