import re
import subprocess
import sys
import time

import pytest

from benchlib import spice


def test_locked_corners_unchanged_by_the_crossed_ones():
    locked = spice.locked_corners()
    found = spice.corners()
    for name in ("tt", "ss", "ff"):
        assert found[name] == locked[name]


@pytest.mark.parametrize("name, process, vdd, temp, rscale, cscale", [
    ("ss_cold", "ss", 0.665, -40, 1.2, 1.1),
    ("ff_hot_low", "ff", 0.665, 125, 0.8, 0.9),
    ("ss_rc_low", "ss", 0.665, 125, 0.8, 0.9),
    ("ff_rc_high", "ff", 0.735, -40, 1.2, 1.1),
])
def test_crossed_corners_by_name(name, process, vdd, temp, rscale, cscale):
    one = spice.corner(name)
    assert (one["process"], one["vdd"], one["temp"]) == (process, vdd, temp)
    assert one["params"] == {"rscale": rscale, "cscale": cscale}
    header = spice.header(name)
    assert f"7nm_{process.upper()}.pm" in header
    assert f".temp {temp}\n" in header and f".param vdd={vdd}\n" in header
    assert f".param rscale={rscale}\n" in header and f".param cscale={cscale}\n" in header


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError):
        spice.corner("nokit")


def busy_child(seconds):
    subprocess.run([sys.executable, "-c", f"import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end: pass"],
                   check=True)


def test_bench_cpu_counts_finished_children():
    before = spice.bench_cpu_seconds()
    busy_child(0.4)
    spent = spice.bench_cpu_seconds() - before
    assert 0.35 < spent < 2.0


def test_bench_cpu_counts_its_own_process():
    before = spice.bench_cpu_seconds()
    end = time.process_time() + 0.3
    while time.process_time() < end:
        pass
    assert 0.25 < spice.bench_cpu_seconds() - before < 1.5


def test_bench_cpu_note_names_whole_seconds():
    assert re.fullmatch(r"note: CPU time of the bench \d+ s, its own process and every run it started", spice.bench_cpu_note())
