import numpy as np
import pytest

from benchlib import prbs, spice

RUNS = spice.ROOT / "build" / "run" / "channel" / "tests"
UI = 62.5e-12
EDGE = 15e-12


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    windows = {tuple(bits[n:n + 7]) for n in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_prbs7_first_bits_and_taps():
    assert prbs.prbs7(20, 0x7F) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0]
    assert prbs.prbs7(20, 1) == prbs.prbs7(27, 0x7F)[7:]
    bits = prbs.prbs7(200, 0x35)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 200))


@pytest.mark.parametrize("seed", [0, 128, -1, "7", 1.0])
def test_prbs7_rejects_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed)


def test_precoder_known_words():
    x = [1, 0, 1, 1, 0, 0, 1]
    assert prbs.precode(x, 0) == [1, 1, 0, 1, 1, 1, 0]
    assert prbs.precode(x, 1) == [0, 0, 1, 0, 0, 0, 1]


@pytest.mark.parametrize("w0", [0, 1])
def test_precoder_inverse_either_polarity(w0):
    x = prbs.prbs7(127)
    w = prbs.precode(x, w0)
    assert prbs.decode(w, w0) == x
    inverted = [1 - bit for bit in w]
    assert prbs.decode(inverted, 1 - w0) == x
    assert prbs.decode(w, 1 - w0) != x


def test_precoder_rejects_non_binary():
    with pytest.raises(ValueError):
        prbs.precode([0, 1, 2])
    with pytest.raises(ValueError):
        prbs.decode([0, 1], w0=-1)


def test_pwl_edges_and_levels():
    points = prbs.pwl_points([1, 1, 0, 1], UI, EDGE, high=0.8, low=0.0, t0=100e-12)
    expected = [(0.0, 0.4), (92.5e-12, 0.4), (107.5e-12, 0.8), (217.5e-12, 0.8), (232.5e-12, 0.0),
                (280e-12, 0.0), (295e-12, 0.8), (350e-12, 0.8)]
    assert len(points) == len(expected)
    for (t, v), (t_ref, v_ref) in zip(points, expected):
        assert t == pytest.approx(t_ref, abs=1e-16) and v == pytest.approx(v_ref)

    times, values = np.array(points).T
    centres = 100e-12 + (np.arange(4) + 0.5) * UI
    assert np.interp(centres, times, values) == pytest.approx([0.8, 0.8, 0.0, 0.8])
    assert np.interp(100e-12 + 2 * UI, times, values) == pytest.approx(0.4)
    assert np.interp(100e-12 + 2 * UI - 5e-12, times, values) == pytest.approx(0.8 - 0.8 * 2.5 / 15)


def test_pulse_is_one_ui_from_low():
    times, values = np.array(prbs.pulse_points(UI, EDGE, high=1.0, low=-1.0, t0=50e-12)).T
    assert values[0] == -1.0 and values[-1] == -1.0
    assert np.interp([50e-12, 50e-12 + UI], times, values) == pytest.approx([0.0, 0.0])
    assert np.interp(50e-12 + UI / 2, times, values) == pytest.approx(1.0)
    assert times[values > 0.999].min() == pytest.approx(57.5e-12)


@pytest.mark.parametrize("options", [dict(edge=70e-12), dict(edge=0.0), dict(t0=5e-12)])
def test_pwl_rejects_bad_timing(options):
    with pytest.raises(ValueError):
        prbs.pwl_points([1, 0], **options)


def test_pwl_rejects_no_bits():
    with pytest.raises(ValueError):
        prbs.pwl_points([])


def test_sources_into_matched_load():
    bits = [1, 0, 0, 1, 0, 1, 1, 0]
    t0 = 50e-12
    text = prbs.source_text(bits, nodes=("sp", "sn"), t0=t0)
    assert text.count("pwl(") == 2
    deck = (f"* bench source check\n{text}rsp sp op 50\nrsn sn on 50\nrl op on 100\n"
            ".control\ntran 0.5p 600p 0 0.5p\nwrdata out.txt v(op,on) v(sp,sn)\necho ngspice_done\n.endc\n.end\n")
    folder = RUNS / "sources"
    spice.run(deck, folder, "sources")
    waves = spice.read_wrdata(folder / "out.txt", ["load", "open"])
    centres = t0 + (np.arange(len(bits)) + 0.5) * UI
    expected = np.where(np.array(bits) == 1, 0.4, -0.4)
    assert np.interp(centres, *waves["load"]) == pytest.approx(expected, abs=1e-4)
    assert np.interp(centres, *waves["open"]) == pytest.approx(2 * expected, abs=1e-4)
    assert np.interp(0.0, *waves["load"]) == pytest.approx(0.0, abs=1e-6)
