import threading
import time

import numpy as np
import pytest

from lane import run, spice, store


def test_digest_follows_contents_not_paths(tmp_path):
    one, two = tmp_path / "a", tmp_path / "b"
    one.mkdir()
    two.mkdir()
    (one / "x.py").write_text("value = 1\n")
    (two / "x.py").write_text("value = 1\n")
    assert store.digest(["tt"], [one / "x.py"]) == store.digest(["tt"], [two / "x.py"])
    assert store.digest(["tt"], [one / "x.py"]) != store.digest(["ss"], [one / "x.py"])
    (two / "x.py").write_text("value = 2\n")
    assert store.digest(["tt"], [one / "x.py"]) != store.digest(["tt"], [two / "x.py"])


def test_digest_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        store.digest([], [tmp_path / "gone.py"])


def test_entry_holds_a_second_caller_until_the_first_is_done(tmp_path):
    order = []

    def first():
        with store.entry("one", base=tmp_path):
            order.append("first in")
            time.sleep(0.3)
            order.append("first out")

    def second():
        time.sleep(0.1)
        with store.entry("one", base=tmp_path):
            order.append("second in")

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert order == ["first in", "first out", "second in"]


def test_root_lies_beside_every_bench_of_a_signoff_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "lane" / "tt"))
    lane_root = store.root()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "model" / "tt"))
    assert store.root() == lane_root == (tmp_path / "spec" / "shared").resolve()


def test_block_runs_are_made_once_and_read_by_the_next_bench(tmp_path, monkeypatch):
    made = []

    def fake_block_runs(corner, folder):
        made.append(folder)
        blocks = {"corner": corner, "pulses": {3: (np.array([0.0, 1e-12]), np.array([0.0, 5.0]))}, "pulse_at_s": 5e-11,
                  "dac_table_mv": {0: 0.0, 8: 20.5}, "pi_delays_ps": [1.0], "instants_ps": [2.0], "chain_code": 0,
                  "tx_start_s": 3e-10, "cpu_s": 12.0}
        run.save_blocks(blocks, folder / "blocks.json")
        return blocks

    monkeypatch.setattr(run, "block_runs", fake_block_runs)
    monkeypatch.setattr(spice, "header", lambda name=None: f"header {name}\n")
    monkeypatch.setattr(spice, "cells", lambda names=None: "cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "model" / "tt"))
    first, folder, made_here = run.shared_block_runs("tt")
    assert made_here and len(made) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "lane" / "tt"))
    second, again, made_here = run.shared_block_runs("tt")
    assert not made_here and again == folder and len(made) == 1
    assert second["dac_table_mv"] == {0: 0.0, 8: 20.5}
    assert np.array_equal(second["pulses"][3][1], first["pulses"][3][1])
    assert "spec/model/tt" in (folder / "made_by").read_text()
    run.shared_block_runs("ss")
    assert len(made) == 2
