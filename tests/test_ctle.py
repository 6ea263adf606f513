import re

import numpy as np
import pytest

from benches import ctle


def single_zero(frequency, dc=1.0, zero=1e9, pole=4e9):
    s = 1j * frequency
    return dc * np.abs((1 + s / zero) / (1 + s / pole))


def test_peaking_of_a_known_zero_and_pole():
    frequency = np.logspace(6, 10.5, 400)
    dc, peak = ctle.peaking(frequency, single_zero(frequency, dc=0.5))
    assert dc == pytest.approx(-6.0206, abs=0.01)
    assert peak == pytest.approx(11.14, abs=0.05)


def test_peaking_is_read_at_the_asked_frequency():
    frequency = np.logspace(6, 10.5, 400)
    _, at_8g = ctle.peaking(frequency, single_zero(frequency))
    _, at_2g = ctle.peaking(frequency, single_zero(frequency), at_hz=2e9)
    assert at_2g < at_8g - 3


def test_peaking_rejects_a_short_or_garbled_sweep():
    frequency = np.logspace(6, 9, 50)
    with pytest.raises(ctle.BenchError):
        ctle.peaking(frequency, single_zero(frequency))
    frequency = np.logspace(6, 10.5, 50)
    with pytest.raises(ctle.BenchError):
        ctle.peaking(frequency, single_zero(frequency)[:-1])
    with pytest.raises(ctle.BenchError):
        ctle.peaking(frequency[::-1], single_zero(frequency))
    with pytest.raises(ctle.BenchError):
        ctle.peaking(frequency, -single_zero(frequency))


def test_baseline_is_the_level_before_the_pulse():
    t = np.arange(0, 1e-9, 1e-12)
    v = 0.02 + 0.1 * (t > 0.5e-9)
    out = ctle.baseline_removed(t, v)
    assert out[0] == pytest.approx(0, abs=1e-12)
    assert out[-1] == pytest.approx(0.1, abs=1e-12)
    with pytest.raises(ctle.BenchError):
        ctle.baseline_removed(t[t > ctle.PULSE_AT], v[t > ctle.PULSE_AT])


def test_supply_counts_the_tail_reference():
    assert ctle.supply_mw(2.9, 100, 0.7) == pytest.approx(2.1, abs=1e-9)
    with pytest.raises(ctle.BenchError):
        ctle.supply_mw(-2.9, 100, 0.7)
    with pytest.raises(ctle.BenchError):
        ctle.supply_mw(2.9, -100, 0.7)


def test_current_range_in_either_order():
    assert ctle.current_range([39.0, 41.0], "pi") == (39.0, 41.0)
    assert ctle.current_range([41.0, 39.0], "pi") == (39.0, 41.0)
    with pytest.raises(ctle.BenchError):
        ctle.current_range([], "dac")
    with pytest.raises(ctle.BenchError):
        ctle.current_range([10.0, -0.1], "dac")


def test_code_bits_are_msb_first():
    assert ctle.code_bits(4) == [1, 0, 0]
    assert ctle.code_bits(1) == [0, 0, 1]
    assert ctle.code_bits(6) == [1, 1, 0]
    for bad in (-1, 8, 2.5):
        with pytest.raises(ctle.BenchError):
            ctle.code_bits(bad)


def test_pulse_is_one_ui_wide_at_half_height():
    pairs = np.array([float(word.rstrip("p")) for word in ctle.pulse_pwl(0.4).split()]).reshape(-1, 2)
    times, levels = pairs[:, 0] * 1e-12, pairs[:, 1] - ctle.TX_CM
    grid = np.linspace(0, times[-1], 200001)
    wave = np.interp(grid, times, levels)
    high = grid[wave >= 0.2]
    assert high[-1] - high[0] == pytest.approx(ctle.UI, abs=0.1e-12)
    assert levels.max() == pytest.approx(0.4)
    low = np.array([float(word.rstrip("p")) for word in ctle.pulse_pwl(-0.4).split()]).reshape(-1, 2)[:, 1]
    assert low.min() == pytest.approx(ctle.TX_CM - 0.4)


SLICER = """.subckt rx_slicer inp inn clk ibias en q qb vdd vss
N1 x1 inp tail vss nmos_slvt l=20n nfin=4 nf=1
N2 x2 inn tail vss nmos_slvt l=20n nfin=4 nf=1
N3 tail clk vss vss nmos_lvt l=20n nfin=8 nf=1
.ends
"""


def test_slicer_gates_are_found_on_each_input():
    gates = ctle.slicer_gates(SLICER)
    assert gates == {"inp": [("nmos_slvt", "4", "1")], "inn": [("nmos_slvt", "4", "1")]}


def test_slicer_gates_fail_on_a_missing_input_or_size():
    with pytest.raises(ctle.BenchError):
        ctle.slicer_gates(SLICER.replace(" inn tail", " x9 tail"))
    with pytest.raises(ctle.BenchError):
        ctle.slicer_gates(SLICER.replace("nfin=4 nf=1\nN2", "nf=1\nN2"))
    with pytest.raises(ctle.BenchError):
        ctle.slicer_gates("")


# code sweep

def sweep_table(openings, best=None):
    levels = {code: 100.0 + 10 * code for code in ctle.CODES}
    if best is None:
        best = max(ctle.CODES, key=lambda code: (openings[code], -code))
    return {"corner": "tt", "best": best, "opening_mv": {str(k): v for k, v in openings.items()},
            "level_mv": {str(k): v for k, v in levels.items()}}


def write(tmp_path, table):
    path = tmp_path / "codes.json"
    path.write_text(ctle.json.dumps(table))
    return path


def test_read_sweep_known_peak(tmp_path):
    openings = {code: 150 - 4 * (code - 3) ** 2 for code in ctle.CODES}
    best, found, levels = ctle.read_sweep(write(tmp_path, sweep_table(openings)))
    assert best == 3 and found[3] == 150 and levels[7] == 170


def test_read_sweep_rejects_a_best_that_is_not_the_widest(tmp_path):
    openings = {code: 100.0 + code for code in ctle.CODES}
    with pytest.raises(ctle.BenchError):
        ctle.read_sweep(write(tmp_path, sweep_table(openings, best=0)))
    reversed_openings = {code: 107.0 - code for code in ctle.CODES}
    with pytest.raises(ctle.BenchError):
        ctle.read_sweep(write(tmp_path, sweep_table(reversed_openings, best=7)))


def test_read_sweep_rejects_missing_codes_and_garbage(tmp_path):
    table = sweep_table({code: 100.0 for code in ctle.CODES})
    del table["opening_mv"]["5"]
    with pytest.raises(ctle.BenchError):
        ctle.read_sweep(write(tmp_path, table))
    path = tmp_path / "codes.json"
    path.write_text("{not json")
    with pytest.raises(ctle.BenchError):
        ctle.read_sweep(path)
    with pytest.raises(ctle.BenchError):
        ctle.read_sweep(tmp_path / "absent.json")


def test_spare_codes_at_the_middle_and_the_ends():
    assert ctle.spare_codes(3) == (3, 4)
    assert ctle.spare_codes(0) == (0, 7)
    assert ctle.spare_codes(7) == (7, 0)
    with pytest.raises(ctle.BenchError):
        ctle.spare_codes(8)


# plain decks

def test_codes_file_sets_one_parameter_a_bit():
    assert ctle.codes_text(5) == ".param code2=1\n.param code1=0\n.param code0=1\n"
    assert ctle.codes_text(6) == ".param code2=1\n.param code1=1\n.param code0=0\n"
    with pytest.raises(ctle.BenchError):
        ctle.codes_text(8)


def test_pulse_stimulus_drives_both_sides_apart():
    lines = ctle.stimulus_text().splitlines()
    assert [line.split()[:3] for line in lines] == [["Vtxp", "srcp", "0"], ["Vtxn", "srcn", "0"]]
    assert "0.7500" in lines[0] and "-0.0500" in lines[1]


def test_every_include_of_each_deck_is_written():
    for name in ctle.DECKS:
        text = (ctle.ROOT / "benches" / f"{name}.sp").read_text()
        wanted = set(re.findall(rf"(?m)^\.include \.\./build/bench/{name}/(\S+)$", text))
        written = {"corner.spice", "cells.spice"} | set(ctle.includes(name, 3))
        assert wanted == written, name
        assert "wire_scale=" not in text


def test_deck_without_the_channel_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ctle, "CHANNEL", tmp_path / "absent.sp")
    with pytest.raises(ctle.BenchError, match="channel"):
        ctle.includes("ctle_ac", 3)


def test_code_sweep_picks_the_widest_corrected_pulse(tmp_path, monkeypatch):
    from benches.lane import run
    ui = ctle.UI
    t = np.arange(-4, 8, 0.05) * ui

    def pulse(main, post):
        # main cursor at 0, first post-cursor one UI later, and a small third post-cursor
        return main * np.exp(-((t / ui) ** 2) * 8) + post * np.exp(-(((t - ui) / ui) ** 2) * 8) \
            + 0.05 * main * np.exp(-(((t - 3 * ui) / ui) ** 2) * 8)

    shapes = {code: pulse(50 + 5 * code - (code - 4) ** 2 * 3, 50 + 5 * code - (code - 4) ** 2 * 3) for code in ctle.CODES}
    monkeypatch.setattr(run, "ctle_pulse", lambda corner, code, folder: ((t, shapes[code]), None, None))
    monkeypatch.setattr(run, "jobs", lambda: 1)
    table = ctle.code_sweep("tt", tmp_path)
    openings = table["opening_mv"]
    assert table["best"] == max(openings, key=lambda code: (openings[code], -code))
    assert table["best"] == 5
    assert ctle.read_sweep(tmp_path / "codes" / "codes.json")[0] == 5
