import pytest

from benchlib import spice


@pytest.fixture
def decks(tmp_path, monkeypatch):
    folder = tmp_path / "benches"
    folder.mkdir()
    monkeypatch.setattr(spice, "DECKS", folder)
    monkeypatch.setattr(spice, "cells", lambda names=None: "* no cells\n")
    return folder


def test_deck_takes_its_includes_from_the_run_folder(decks):
    (decks / "divider.sp").write_text("divider\n.include ../build/bench/divider/corner.spice\n.end\n")
    assert spice.deck_text("divider") == "divider\n.include corner.spice\n.end\n"


def test_deck_without_its_includes_fails(decks):
    (decks / "divider.sp").write_text("divider\n.include ../build/bench/other/corner.spice\n.end\n")
    with pytest.raises(spice.SimulationError, match="includes nothing"):
        spice.deck_text("divider")
    with pytest.raises(spice.SimulationError, match="no deck"):
        spice.deck_text("missing")


def test_wire_scale_from_the_environment(monkeypatch):
    monkeypatch.delenv("WIRE_SCALE", raising=False)
    assert spice.env_wire_scale() == 1.0
    monkeypatch.setenv("WIRE_SCALE", "2")
    assert spice.env_wire_scale() == 2.0
    assert spice.corner_text("tt").endswith(".param wire_scale=2\n")
    assert spice.corner_text("tt", 0.5).endswith(".param wire_scale=0.5\n")
    for bad in ("two", "0", "-1"):
        monkeypatch.setenv("WIRE_SCALE", bad)
        with pytest.raises(spice.SimulationError, match="WIRE_SCALE"):
            spice.env_wire_scale()


def test_plain_deck_runs_with_its_files(decks, tmp_path):
    (decks / "divider.sp").write_text(
        "divider\n.include ../build/bench/divider/corner.spice\n.include ../build/bench/divider/load.spice\n"
        "V1 top 0 {vdd}\nR1 top mid {1k*wire_scale}\n.control\nop\nlet mid = v(mid)\nprint mid\necho ngspice_done\n.endc\n.end\n")
    log = spice.run_deck("divider", tmp_path / "run", {"load.spice": "R2 mid 0 1k\n"}, corner="tt", wire_scale=3)
    # 0.7 V over 3k and 1k
    assert spice.measures(log)["mid"] == pytest.approx(0.175, rel=1e-3)
    assert (tmp_path / "run" / "run.sp").read_text().count(".include load.spice") == 1


def test_every_listed_bench_writes_its_defaults(tmp_path, monkeypatch):
    import importlib

    from benches import __main__ as defaults
    for name in defaults.MODULES:
        assert callable(importlib.import_module(name).write_defaults)
    monkeypatch.setattr(spice, "DEFAULTS", tmp_path)
    text = (defaults.spiceinit() / ".spiceinit").read_text()
    assert "set num_threads=1" in text and "bsimcmg.osdi" in text
