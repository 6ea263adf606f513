import numpy as np
import pytest

from benchlib import channel, prbs, spice
from benchlib.channel import ChannelError

RUNS = spice.ROOT / "build" / "run" / "channel" / "tests"
UI = 62.5e-12
EDGE = 15e-12
TAU = 25e-12
DELAY = 200e-12


def rc_ramp(t):
    """Response of a first-order low-pass of time constant TAU to a unit-slope ramp from t = 0."""
    t = np.maximum(t, 0)
    return t - TAU * (1 - np.exp(-t / TAU))


def rc_pulse(t, start, high):
    """Matched-port output of a shunt RC for a trapezoid pulse of 62.5 ps with 15 ps edges."""
    corners = [start, start + EDGE, start + UI, start + UI + EDGE]
    signs = [1, -1, -1, 1]
    return high / EDGE / 2 * sum(s * rc_ramp(t - c) for s, c in zip(signs, corners))


def test_loss_db():
    assert channel.loss_db(0.1) == pytest.approx(20.0)
    assert channel.loss_db(np.array([1.0, 0.5j])) == pytest.approx([0.0, 6.0206], abs=1e-4)


def test_ac_reader_on_rc():
    capacitance = TAU / 25
    deck = ("* shunt rc between 50 ohm ports\nvs s 0 dc 0 ac 1\nrs s a 50\n"
            f"c1 a 0 {capacitance:g}\nrl a 0 50\n"
            ".control\nac lin 20 1g 20g\nwrdata ac.txt v(a)\necho ngspice_done\n.endc\n.end\n")
    folder = RUNS / "rc"
    spice.run(deck, folder, "rc")
    freq, (out,) = channel.read_ac(folder / "ac.txt", 1)
    assert freq[0] == pytest.approx(1e9) and freq[-1] == pytest.approx(20e9)
    expected = 1 / (1 + 2j * np.pi * freq * TAU)
    assert np.max(np.abs(2 * out - expected)) < 1e-6
    assert channel.loss_db(2 * out[-1]) == pytest.approx(10 * np.log10(1 + (2 * np.pi * 20e9 * TAU) ** 2), abs=1e-4)


def test_pwl_spectrum_of_trapezoid():
    points = prbs.pulse_points(UI, EDGE, high=1.0, low=0.0, t0=100e-12)
    freq = np.array([0.0, 1e9, 7e9, 16e9, 40e9])
    centre = 100e-12 + UI / 2
    expected = UI * np.sinc(freq * UI) * np.sinc(freq * EDGE) * np.exp(-2j * np.pi * freq * centre)
    assert np.max(np.abs(channel.pwl_spectrum(points, freq) - expected)) < 1e-6 * UI

    shifted = [(t, v + 0.3) for t, v in points]
    assert np.max(np.abs(channel.pwl_spectrum(shifted, freq) - expected)) < 1e-6 * UI


def test_pwl_spectrum_rejects_step_and_disorder():
    with pytest.raises(ChannelError):
        channel.pwl_spectrum([(0, 0), (1e-11, 1), (2e-11, 1)], [1e9])
    with pytest.raises(ChannelError):
        channel.pwl_spectrum([(0, 0), (2e-11, 1), (1e-11, 0)], [1e9])


def test_fft_pulse_on_rc_with_delay():
    freq = 100e6 * np.arange(1, 1001)
    s21 = np.exp(-2j * np.pi * freq * DELAY) / (1 + 2j * np.pi * freq * TAU)
    points = prbs.pulse_points(UI, EDGE, high=1.0, low=0.0, t0=100e-12)
    times, wave = channel.pulse_from_s21(freq, s21, lambda f: channel.pwl_spectrum(points, f), 0.25e-12)
    assert times[1] == pytest.approx(0.25e-12)
    expected = rc_pulse(times - DELAY, 100e-12 - EDGE / 2, 1.0)
    window = times < 2e-9
    assert np.max(np.abs(wave - expected)[window]) < 0.01 * expected.max()
    assert times[np.argmax(wave)] == pytest.approx(times[np.argmax(expected)], abs=1e-12)
    assert expected.max() == pytest.approx(0.5 * (1 - np.exp(-(UI - EDGE) / TAU)), rel=0.1)


def test_fft_pulse_rejects_bad_grid():
    freq = 100e6 * np.arange(1, 101)
    source = lambda f: np.ones(len(f))
    with pytest.raises(ChannelError):
        channel.pulse_from_s21(freq ** 1.01, np.ones(100), source, 1e-12)
    with pytest.raises(ChannelError):
        channel.pulse_from_s21(freq, np.full(100, np.nan), source, 1e-12)
    with pytest.raises(ChannelError):
        channel.pulse_from_s21(freq, np.ones(99), source, 1e-12)
    with pytest.raises(ChannelError):
        channel.pulse_from_s21(freq, np.ones(100), source, 1e-10)


@pytest.mark.parametrize("where", [0.2e-9, 1.5e-9])
@pytest.mark.parametrize("sign", [1, -1])
def test_pulse_error_takes_worst(where, sign):
    times = np.linspace(0, 2e-9, 801)
    reference = np.exp(-((times - 1e-9) / 50e-12) ** 2)
    simulated = reference + sign * 0.02 * (np.abs(times - where) < 1e-12) + 0.01 * (np.abs(times - 1.8e-9) < 1e-12)
    assert channel.pulse_error(simulated, reference) == pytest.approx(0.02)


def test_pulse_error_rejects_empty_and_flat():
    with pytest.raises(ChannelError):
        channel.pulse_error(np.array([]), np.array([]))
    with pytest.raises(ChannelError):
        channel.pulse_error(np.zeros(5), np.zeros(5))
    with pytest.raises(ChannelError):
        channel.pulse_error(np.zeros(5), np.ones(4))


def test_ac_reader_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(ChannelError):
        channel.read_ac(tmp_path / "none.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e9 0.5 0.1\n2e9 half 0.2\n")
    with pytest.raises(ChannelError):
        channel.read_ac(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("1e9 0.5 0.1\n2e9 0.4 0.2\n")
    with pytest.raises(ChannelError):
        channel.read_ac(short, 2)
    falling = tmp_path / "falling.txt"
    falling.write_text("2e9 0.5 0.1\n1e9 0.4 0.2\n")
    with pytest.raises(ChannelError):
        channel.read_ac(falling, 1)


def test_netlist_is_the_fit():
    assert channel.NETLIST.read_text() == channel.netlist(channel.fit())


def test_netlist_matches_model():
    freq = np.array([1e9, 4e9, 8e9, 16e9])
    deck = (f"* channel against its model\n.include {channel.NETLIST}\n"
            + channel._ports("full", "channel", "a", "b") + channel._ports("board", "channel_board", "c", "d")
            + ".control\nac lin 16 1g 16g\nwrdata ac.txt v(bp,bn) v(dp,dn)\necho ngspice_done\n.endc\n.end\n")
    folder = RUNS / "model"
    spice.run(deck, folder, "model")
    sweep, (full, board) = channel.read_ac(folder / "ac.txt", 2)
    pick = np.searchsorted(sweep, freq)
    line = channel.fit()
    for pins, simulated in ((True, full), (False, board)):
        model = channel.loss_db(channel.s21_of(channel.leg(freq, line, pins=pins)))
        assert channel.loss_db(2 * simulated[pick]) == pytest.approx(model, abs=0.02)
    assert channel.loss_db(2 * board[pick[2]]) == pytest.approx(16.0, abs=0.02)
    assert channel.loss_db(2 * full[pick[2]]) > 16.2
