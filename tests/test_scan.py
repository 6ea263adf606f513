from pathlib import Path

import pytest

from model import __main__ as command
from model import bench, corner_bench
from model import scan

TYPICAL = Path(__file__).resolve().parent / "cases" / "model_tt.par"
ROWS = scan.jitter_rows()


def jitter_lines(uipp, frequency="2e+06", first=0.1):
    # a passing first trial, then a passing trial at the tolerance and a failing one above it
    lines = []
    for amplitude, passed in ((first, 1), (uipp, 1), (uipp * 1.01, 0)):
        lines.append(f"trial frequency={frequency} amplitude={amplitude:.4f} seeds=3 bits=96000 errors=0 slips=0 "
                     f"ramp_errors=0 ramp_slips=0 prob=2.0000e-13 seed_prob=1.000e-13,2.000e-13,3.000e-13 "
                     f"trained=1 pass={passed}")
    lines.append(f"jtol frequency={frequency} uipp={uipp:.4f} failed_at={uipp * 1.01:.4f}")
    return lines


def train_lines(ctle=5, trained=1):
    return [f"train spent=20690 cause=0 bits=506320 errors=0 slips=0 trained={trained} failed={1 - trained}",
            f"codes ctle={ctle} code_i=44 code_q=60 mean=44 hi=36,38,36,35 lo=165,164,165,167 err=129,3,0,131"]


def outputs(prbs7=1.6, prbs31=1.48, fast=0.21, ctle=5, trained=1):
    return {"jtol_2mhz": jitter_lines(prbs7), "jtol_2mhz_prbs31": jitter_lines(prbs31),
            "jtol_50mhz": jitter_lines(fast, "5e+07", first=0.01), "train": train_lines(ctle, trained)}


def test_rows_of_the_specification():
    assert ROWS == [("jtol_2mhz", "jtol_2mhz_uipp", 1.0, False), ("jtol_50mhz", "jtol_50mhz_uipp", 0.1, False),
                    ("jtol_50mhz_stretch", "jtol_50mhz_uipp", 0.15, True)]


def test_rows_need_both_required_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "jtol_2mhz"\nfigure = "model.jtol_2mhz_uipp"\nmin = 1.0\n\n'
                      '[[spec]]\nname = "jtol_50mhz_stretch"\nfigure = "model.jtol_50mhz_uipp"\nmin = 0.15\nstretch = true\n')
    with pytest.raises(scan.ScanError, match="jtol_50mhz_uipp"):
        scan.jitter_rows(limits)
    with pytest.raises(scan.ScanError):
        scan.jitter_rows(tmp_path / "none.toml")


@pytest.mark.parametrize("prbs7, prbs31", [(1.6, 1.48), (1.48, 1.6)])
def test_row_takes_the_worse_pattern_in_either_order(prbs7, prbs31):
    one = scan.row(10, outputs(prbs7, prbs31), ROWS)
    assert one["jtol_2mhz"] == pytest.approx(1.48)
    assert (one["prbs7"], one["prbs31"]) == pytest.approx((prbs7, prbs31))
    assert one["jtol_50mhz"] == pytest.approx(0.21) and one["ctle"] == 5
    assert not one["missed"] and not one["stretch_missed"]


@pytest.mark.parametrize("fast, missed, stretch", [
    (0.0999, ["jtol_50mhz"], ["jtol_50mhz_stretch"]),
    (0.1001, [], ["jtol_50mhz_stretch"]),
    (0.1499, [], ["jtol_50mhz_stretch"]),
    (0.1501, [], []),
])
def test_verdict_at_50mhz_either_side_of_the_limits(fast, missed, stretch):
    one = scan.row(11, outputs(fast=fast), ROWS)
    assert one["missed"] == missed and one["stretch_missed"] == stretch
    assert scan.verdict(one) == ("pass" if not missed else "fail (jtol_50mhz)")


@pytest.mark.parametrize("prbs7, prbs31", [(0.999, 1.2), (1.2, 0.999)])
def test_verdict_at_2mhz_fails_on_either_pattern(prbs7, prbs31):
    one = scan.row(12, outputs(prbs7, prbs31), ROWS)
    assert one["missed"] == ["jtol_2mhz"] and scan.verdict(one) == "fail (jtol_2mhz)"


def test_table_rows_and_columns():
    found = [scan.row(10, outputs(1.6, 1.482, 0.211, 5), ROWS), scan.row(13, outputs(0.9, 1.2, 0.12, 4, trained=0), ROWS)]
    lines = scan.table(found, ROWS)
    assert lines[0].split() == ["THR_SPLIT", "jtol_2mhz", "PRBS7", "PRBS31", "jtol_50mhz", "ctle", "stretch", "verdict"]
    assert lines[1].split() == ["10/16", "1.482", "1.600", "1.482", "0.211", "5", "met", "pass"]
    assert lines[2].split() == ["13/16", "0.900", "0.900", "1.200", "0.120", "untrained", "missed", "fail", "(jtol_2mhz)"]


def garbled(name, change):
    found = outputs()
    found[name] = change(found[name])
    return found


@pytest.mark.parametrize("found", [
    garbled("jtol_2mhz", lambda lines: [line for line in lines if not line.startswith("jtol ")]),
    garbled("jtol_2mhz_prbs31", lambda lines: []),
    garbled("jtol_50mhz", lambda lines: [line.replace("uipp=0.2100", "uipp=abc") for line in lines]),
    garbled("jtol_50mhz", lambda lines: [line.replace("uipp=0.2100 ", "") for line in lines]),
    garbled("jtol_2mhz", lambda lines: [line.replace("amplitude=1.6000", "amplitude=x") for line in lines]),
    garbled("jtol_2mhz", lambda lines: [line.replace("seed_prob=", "seed_prob=y") for line in lines]),
    garbled("train", lambda lines: lines[:1]),
    garbled("train", lambda lines: lines[1:]),
    garbled("train", lambda lines: [line.replace("ctle=5", "ctle=9") for line in lines]),
    {name: lines for name, lines in outputs().items() if name != "jtol_50mhz"},
])
def test_row_fails_on_a_missing_or_garbled_record(found):
    with pytest.raises(scan.ScanError):
        scan.row(10, found, ROWS)


@pytest.mark.parametrize("splits", [[16], [-1], [10, 16], [], [10, 10], ["10"], [True], [10.5]])
def test_bad_settings_fail(splits):
    with pytest.raises(scan.ScanError):
        scan.checked_splits(splits)


def test_settings_at_both_ends_pass():
    assert scan.checked_splits([0, 15, 10]) == [0, 15, 10]


def test_scripts_write_the_setting_before_training():
    named = corner_bench.scripts()
    found = scan.scripts(11)
    assert sorted(found) == ["jtol_2mhz", "jtol_2mhz_prbs31", "jtol_50mhz", "train"]
    for name, text in found.items():
        first, rest = text.split("\n", 1)
        assert first == "write 44 11"
        assert rest == (corner_bench.TRAIN if name == "train" else named[name])


def fake_runs(monkeypatch, figures, failing=None):
    ran = []

    def run(executable, par, text, folder, name, seed=1):
        split = int(text.split("\n", 1)[0].split()[2])
        ran.append((split, name, Path(folder).name))
        if (split, name) == failing:
            raise bench.BenchError(f"{name}: the model run did not finish (exit 1)")
        return outputs(*figures[split])[name]

    monkeypatch.setattr(bench, "build", lambda folder: Path(folder) / "obj" / "model_bench")
    monkeypatch.setattr(bench, "run", run)
    return ran


def test_run_gives_one_row_a_setting(monkeypatch, tmp_path):
    ran = fake_runs(monkeypatch, {10: (1.6, 1.482, 0.211), 11: (1.587, 1.7, 0.274)})
    found, rows = scan.run(TYPICAL, [10, 11], tmp_path, jobs=2)
    assert rows == ROWS
    assert [(one["split"], one["jtol_2mhz"], one["jtol_50mhz"]) for one in found] == [(10, 1.482, 0.211), (11, 1.587, 0.274)]
    assert sorted(ran) == sorted((split, name, f"split_{split:02d}") for split in (10, 11)
                                 for name in ("train", "jtol_2mhz", "jtol_2mhz_prbs31", "jtol_50mhz"))


def test_a_script_that_fails_to_run_fails_the_scan(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {10: (1.6, 1.482, 0.211), 11: (1.587, 1.7, 0.274)}, failing=(11, "jtol_50mhz"))
    with pytest.raises(scan.ScanError, match="THR_SPLIT 11: jtol_50mhz"):
        scan.run(TYPICAL, [10, 11], tmp_path, jobs=2)


def test_command_prints_the_table(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, {10: (1.6, 1.482, 0.211), 11: (1.587, 1.7, 0.274)})
    out = tmp_path / "scan.txt"
    assert command.main(["scan", "--par", str(TYPICAL), "--splits", "10", "11", "--out", str(out)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("model at corner tt")
    assert printed[2].split()[:5] == ["10/16", "1.482", "1.600", "1.482", "0.211"]
    assert printed[3].split()[:5] == ["11/16", "1.587", "1.587", "1.700", "0.274"]
    assert any("1e-12 with 0.01 UI rms random jitter and 1.5 mV rms noise" in line for line in printed)
    assert out.read_text().splitlines()[1:] == printed


@pytest.mark.parametrize("arguments", [
    ["--par", str(TYPICAL), "--splits", "16"],
    ["--par", str(TYPICAL), "--splits", "-1"],
    ["--par", "no/such/model.par"],
    ["--lane", "no/such/lane"],
])
def test_command_fails_before_building(monkeypatch, capsys, arguments):
    def build(folder):
        raise AssertionError("the scan built the model")

    monkeypatch.setattr(bench, "build", build)
    assert command.main(["scan", *arguments]) == 1
    assert "threshold placement scan could not run" in capsys.readouterr().err


def test_lane_folder_without_block_runs_fails(tmp_path):
    with pytest.raises(scan.ScanError, match="blocks.json"):
        scan.parameters(tmp_path, None, "python3 -m model scan", root=tmp_path / "scan")
