import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import synth  # noqa: E402

CASES = ROOT / "tests" / "cases"


def report(path, modules, flat_cells):
    """A stat report as yosys writes it: log lines, then the JSON."""
    data = {"modules": {f"\\{name}$rx_logic.u_{name}" if name != "rx_logic" else "\\rx_logic":
                        {"num_cells": cells, "area": area} for name, cells, area in modules},
            "design": {"num_cells": flat_cells, "area": 12.5}}
    path.write_text("Found gzip magic in file `x.lib.gz', decompressing using zlib.\n" + json.dumps(data))
    return path


def test_counts_of_each_module_and_the_top(tmp_path):
    modules = report(tmp_path / "modules.json",
                     [("rx_seq", 300, 3.0), ("rx_adapt", 700, 7.0), ("rx_logic", 42, 10.0)], 0)
    flat = report(tmp_path / "flat.json", [("rx_logic", 950, 9.5)], 950)
    rows = synth.cell_counts(modules, flat)
    assert [row[:2] for row in rows] == [("rx_adapt", 700), ("rx_seq", 300), ("rx_logic", 42), ("sum", 1042),
                                         ("flat", 950)]


@pytest.mark.parametrize("text", ["", "{\"modules\": {", "no json at all\n", "{\"design\": {}}"])
def test_garbled_report_fails(tmp_path, text):
    good = report(tmp_path / "flat.json", [("rx_logic", 10, 1.0)], 10)
    bad = tmp_path / "modules.json"
    bad.write_text(text)
    with pytest.raises(synth.SynthError):
        synth.cell_counts(bad, good)
    with pytest.raises(synth.SynthError):
        synth.cell_counts(good, bad)


def test_missing_report_fails(tmp_path):
    with pytest.raises(synth.SynthError):
        synth.cell_counts(tmp_path / "modules.json", tmp_path / "flat.json")


def test_report_without_top_fails(tmp_path):
    modules = report(tmp_path / "modules.json", [("rx_seq", 300, 3.0), ("rx_adapt", 700, 7.0)], 0)
    with pytest.raises(synth.SynthError):
        synth.cell_counts(modules, modules)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(synth.SynthError, match="yosys"):
        synth.run_yosys(tmp_path / "out")


def test_missing_source_fails(tmp_path):
    with pytest.raises(synth.SynthError, match="missing"):
        synth.run_yosys(tmp_path / "out", sources=[CASES / "no_such_design.sv"])


def test_registers_map_to_one_cell_a_bit(tmp_path):
    cpu = synth.run_yosys(tmp_path, sources=[CASES / "synth_registers.sv"])
    rows = {name: cells for name, cells, _ in synth.cell_counts(tmp_path / "modules.json", tmp_path / "flat.json")}
    assert rows == {"rx_narrow": 4, "rx_wide": 8, "rx_logic": 0, "sum": 12, "flat": 12}
    assert cpu > 0
