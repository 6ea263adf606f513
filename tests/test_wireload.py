import sys

import pytest

from benches import wireload


def test_figures_are_the_name_number_lines():
    text = ("note: lane at tt\nsubeye_height_mv = 105.7\nbits = 266\nenergy = 2.5e-1 pJ\n  width_ui = .73\n"
            "slicer.dac_step_mv = 2.716\n")
    assert wireload.figures(text) == {"subeye_height_mv": 105.7, "bits": 266.0, "width_ui": 0.73,
                                      "slicer.dac_step_mv": 2.716}


def test_garbled_lines_are_no_figures():
    assert wireload.figures("height = high\n= 3\nnote: a = 1 and b\n") == {}


def test_table_puts_each_scale_beside_the_other():
    results = {("pi", "tt", 2.0): ({"step_ps": 4.6}, None), ("pi", "tt", 1.0): ({"step_ps": 4.5}, None),
               ("pi", "ff", 2.0): ({}, "exit 1: timestep too small")}
    text = wireload.table(results, ("tt", "ff"), (1.0, 2.0))
    row = next(line for line in text.splitlines() if line.startswith("step_ps"))
    assert row.split()[1:] == ["4.5", "4.6", "-", "-"]
    assert "FAILED at ff x2: exit 1: timestep too small" in text




def test_case_runs_with_its_scale_and_corner(tmp_path, monkeypatch):
    script = tmp_path / "fake.py"
    script.write_text("import os, sys\ns = float(os.environ['WIRE_SCALE'])\nprint('load_ff =', 2 * s)\n"
                      "print('corner_ok =', int(os.environ['SIGNOFF_CORNER'] == sys.argv[-1]))\n"
                      "print('folder_ok =', int(os.getcwd() != os.environ['SIGNOFF_DIR']))\n"
                      "sys.exit(3 if s > 2 else 0)\n")
    monkeypatch.setitem(wireload.BENCHES, "fake", f"python3 {script}")
    found, error = wireload.run_case("fake", "ss", 2.0, runs=tmp_path / "runs")
    assert error is None and found == {"load_ff": 4.0, "corner_ok": 1.0, "folder_ok": 1.0}
    assert (tmp_path / "runs" / "scale2" / "fake" / "ss" / "command.log").exists()
    found, error = wireload.run_case("fake", "ss", 3.0, runs=tmp_path / "runs")
    assert error.startswith("exit 3") and found["load_ff"] == 6.0
    with pytest.raises(wireload.StudyError, match="no bench"):
        wireload.run_case("nobench", "tt", 2.0, runs=tmp_path / "runs")


def test_signoff_benches_run_at_the_doubled_loads_only():
    assert wireload.scales_of("lane") == (2.0,) and wireload.scales_of("model") == (2.0,)
    assert wireload.scales_of("clkbuf") == (1.0, 2.0) and wireload.scales_of("deser") == (1.0, 2.0)
    assert set(wireload.ORDER) == set(wireload.BENCHES)


def test_lane_block_figures_from_its_record(tmp_path):
    import json
    blocks = {"aperture_offsets_ps": [18.4, 18.1, 18.3, 18.2], "instants_ps": [100.0, 162.0, 225.0, 287.5],
              "dac_table_mv": {"-127": -290.0, "0": 0.0, "127": 292.0}}
    (tmp_path / "blocks.json").write_text(json.dumps(blocks))
    found = wireload.lane_figures(tmp_path)
    assert found["aperture_min_ps"] == 18.1 and found["aperture_max_ps"] == 18.4
    # 62.0, 63.0, 62.5 and 62.5 ps apart, the last across the 250 ps period
    assert found["phase_spacing_error_ps"] == pytest.approx(0.5)
    assert found["dac_mean_step_mv"] == pytest.approx(582.0 / 254)
    assert wireload.lane_figures(tmp_path / "none") == {}
    (tmp_path / "blocks.json").write_text(json.dumps(dict(blocks, instants_ps=[100.0])))
    with pytest.raises(wireload.StudyError, match="four"):
        wireload.lane_figures(tmp_path)
    (tmp_path / "blocks.json").write_text("{garbled")
    with pytest.raises(wireload.StudyError):
        wireload.lane_figures(tmp_path)


def test_collected_case_fails_on_a_traceback_or_a_missing_log(tmp_path):
    folder = wireload.case_folder("pi", "ss", 2.0, tmp_path)
    assert wireload.collect_case("pi", "ss", 2.0, tmp_path)[1] == "not run: no command.log"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("max_step_ps = 4.5\nTraceback (most recent call last):\nMeasurementError: drift\n")
    found, error = wireload.collect_case("pi", "ss", 2.0, tmp_path)
    assert found == {"max_step_ps": 4.5} and error == "exit 1: MeasurementError: drift"
    (folder / "command.log").write_text("max_step_ps = 4.5\nnote: fine\n")
    assert wireload.collect_case("pi", "ss", 2.0, tmp_path) == ({"max_step_ps": 4.5}, None)
