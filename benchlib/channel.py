"""Fit and check of the board channel model between 50 ohm ports."""
import argparse
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benchlib import prbs, spice

ROOT = spice.ROOT
NETLIST = ROOT / "spice" / "channel.sp"
RUNS = ROOT / "build" / "run" / "channel"
PLOT = ROOT / "doc" / "channel_loss.png"

Z0 = 50.0
TARGET_DB = 16.0
TARGET_HZ = 8e9
REFERENCE_HZ = 8e9
CONDUCTOR_SHARE = 0.5

LINE_DELAY = 1.3e-9
LINE_RDC = 1.4
SECTIONS = 32
SECTION_DELAY = 5e-12
SKIN_CORNERS = 10e6 * 8.0 ** np.arange(6)
DIELECTRIC_CORNERS = 100e6 * 8.0 ** np.arange(5)

PACKAGE_CELLS = 4
PACKAGE_CELL_DELAY = 6e-12
PACKAGE_CELL_R = 0.3
COUPLING = 100e-9
PIN = 200e-15

SWEEP = (10e6, 32e9)
GRID_STEP = 100e6
GRID_POINTS = 1000
PULSE_START = 100e-12
PULSE_STOP = 5e-9
PULSE_MAX_STEP = 0.5e-12


class ChannelError(RuntimeError):
    pass


@dataclass
class Section:
    """One ladder cell: series L, R-L skin cells and R, then shunt C with R-C dielectric branches."""
    inductance: float
    resistance: float
    capacitance: float
    skin: list = field(default_factory=list)
    dielectric: list = field(default_factory=list)

    def series(self, freq):
        omega = 2j * np.pi * freq
        impedance = omega * self.inductance + self.resistance
        for r, l in self.skin:
            impedance = impedance + r * omega * l / (r + omega * l)
        return impedance

    def shunt(self, freq):
        omega = 2j * np.pi * freq
        admittance = omega * self.capacitance
        for r, c in self.dielectric:
            admittance = admittance + omega * c / (1 + omega * r * c)
        return admittance


def line_section(skin_scale, dielectric_scale, trim=True):
    """A ladder cell for the given conductor and dielectric loss scales (ohm and S at 1 GHz, whole line)."""
    skin = []
    for corner in SKIN_CORNERS:
        r = skin_scale * math.sqrt(corner / 1e9) / SECTIONS
        if r > 0:
            skin.append((r, r / (2 * math.pi * corner)))
    dielectric = []
    for corner in DIELECTRIC_CORNERS:
        g = dielectric_scale * (corner / 1e9) / SECTIONS
        if g > 0:
            dielectric.append((1 / g, g / (2 * math.pi * corner)))
    section = Section(Z0 * SECTION_DELAY, LINE_RDC / SECTIONS, SECTION_DELAY / Z0, skin, dielectric)
    if not trim:
        return section

    # The skin cells add internal inductance and the dielectric branches add capacitance, both
    # large against a cell this short. Trim the cell's own L and C so that it is 50 ohm with the
    # intended delay at the reference frequency.
    omega = 2 * math.pi * REFERENCE_HZ
    reference = np.array([REFERENCE_HZ])
    section.inductance -= Section(0.0, 0.0, 0.0, skin, dielectric).series(reference)[0].imag / omega
    section.capacitance -= Section(0.0, 0.0, 0.0, skin, dielectric).shunt(reference)[0].imag / omega
    return section


def package_section():
    return Section(Z0 * PACKAGE_CELL_DELAY, PACKAGE_CELL_R, PACKAGE_CELL_DELAY / Z0)


# two-port algebra

def _series(impedance):
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.array([[one, impedance], [zero, one]])


def _shunt(admittance):
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.array([[one, zero], [admittance, one]])


def _chain(*matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = np.einsum("ijf,jkf->ikf", total, matrix)
    return total


def _cells(section, count, freq):
    cell = _chain(_series(section.series(freq)), _shunt(section.shunt(freq)))
    total = cell
    for _ in range(count - 1):
        total = _chain(total, cell)
    return total


def _delay(freq, delay):
    phase = 2 * np.pi * freq * delay
    return np.array([[np.cos(phase), 1j * Z0 * np.sin(phase)], [1j * np.sin(phase) / Z0, np.cos(phase)]])


def s21_of(matrix):
    a, b, c, d = matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def leg(freq, line, pins=True):
    """One side of the link as a chain matrix, the same elements as the netlist."""
    freq = np.atleast_1d(np.asarray(freq, float))
    package = _cells(package_section(), PACKAGE_CELLS, freq)
    parts = [package, _series(1 / (2j * np.pi * freq * COUPLING)), _cells(line, SECTIONS, freq),
             _delay(freq, tline_delay()), package]
    if pins:
        pin = _shunt(2j * np.pi * freq * PIN)
        parts = [pin] + parts + [pin]
    return _chain(*parts)


def tline_delay():
    return LINE_DELAY - SECTIONS * SECTION_DELAY


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


# fit

def _bisect(function, target, low, high, steps=80):
    """Geometric bisection for an increasing function."""
    if not function(low) < target < function(high):
        raise ChannelError(f"fit target {target} is outside {function(low):.3g} .. {function(high):.3g}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def _ladder_loss(section):
    return loss_db(s21_of(_cells(section, SECTIONS, np.array([TARGET_HZ]))))[0]


def fit():
    """Scales for the skin and dielectric cells that give the board leg TARGET_DB at TARGET_HZ."""
    bare = _ladder_loss(line_section(0, 0, trim=False))
    conductor = bare + CONDUCTOR_SHARE * TARGET_DB
    dielectric = bare + (1 - CONDUCTOR_SHARE) * TARGET_DB
    skin = _bisect(lambda k: _ladder_loss(line_section(k, 0, trim=False)), conductor, 1e-3, 1e3)
    loss = _bisect(lambda k: _ladder_loss(line_section(0, k, trim=False)), dielectric, 1e-6, 10.0)
    scale = _bisect(lambda s: loss_db(s21_of(leg(TARGET_HZ, line_section(s * skin, s * loss), pins=False)))[0],
                    TARGET_DB, 0.5, 2.0)
    line = line_section(scale * skin, scale * loss)
    if line.inductance <= 0 or line.capacitance <= 0:
        raise ChannelError(f"a {SECTION_DELAY:g} s cell is too short for its loss: "
                           f"L {line.inductance:.3g}, C {line.capacitance:.3g}")
    return line


def _value(number):
    return f"{number:.5g}"


def netlist(line):
    """The text of spice/channel.sp for a fitted ladder cell."""
    package = package_section()
    text = [
        "* written by python3 -m benchlib.channel --fit",
        "* the channel is the board, not the IP, so its resistors and capacitors are fixed board",
        "* values and take no rscale or cscale",
        "",
        ".subckt channel txp txn rxp rxn",
        f"cpin_txp txp 0 {_value(PIN)}",
        f"cpin_txn txn 0 {_value(PIN)}",
        f"cpin_rxp rxp 0 {_value(PIN)}",
        f"cpin_rxn rxn 0 {_value(PIN)}",
        "xboard txp txn rxp rxn channel_board",
        ".ends",
        "",
        ".subckt channel_board txp txn rxp rxn",
        "xp txp rxp channel_leg",
        "xn txn rxn channel_leg",
        ".ends",
        "",
        ".subckt channel_leg tx rx",
        f"xpkg_tx tx p{PACKAGE_CELLS} channel_package",
        f"cac p{PACKAGE_CELLS} s0 {_value(COUPLING)}",
    ]
    text += [f"x{k} s{k} s{k + 1} channel_line" for k in range(SECTIONS)]
    text += [
        "* an ideal line carries the bulk delay, so the ladder stays short",
        f"tdelay s{SECTIONS} 0 d 0 z0={_value(Z0)} td={_value(tline_delay())} rel=10",
        "xpkg_rx d rx channel_package",
        ".ends",
        "",
        ".subckt channel_package a b",
    ]
    for k in range(PACKAGE_CELLS):
        here = "a" if k == 0 else f"n{k}"
        there = "b" if k == PACKAGE_CELLS - 1 else f"n{k + 1}"
        text += [f"l{k} {here} m{k} {_value(package.inductance)}",
                 f"r{k} m{k} {there} {_value(package.resistance)}",
                 f"c{k} {there} 0 {_value(package.capacitance)}"]
    text += [".ends", "", "* l0 and c0 are trimmed for 50 ohm at 8 GHz with the loss branches in place",
             ".subckt channel_line a b", f"l0 a k0 {_value(line.inductance)}", "* skin effect"]
    for k, (r, l) in enumerate(line.skin):
        text += [f"rs{k} k{k} k{k + 1} {_value(r)}", f"ls{k} k{k} k{k + 1} {_value(l)}"]
    text += [f"rdc k{len(line.skin)} b {_value(line.resistance)}", f"c0 b 0 {_value(line.capacitance)}",
             "* dielectric loss"]
    for k, (r, c) in enumerate(line.dielectric):
        text += [f"rd{k} b e{k} {_value(r)}", f"cd{k} e{k} 0 {_value(c)}"]
    text += [".ends", ""]
    return "\n".join(text)


# measurement

def read_ac(path, count):
    """Frequency and count complex vectors from ngspice wrdata of an AC analysis."""
    path = Path(path)
    if not path.exists():
        raise ChannelError(f"{path}: no AC data")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ChannelError(f"{path}: unreadable AC data ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 3 * count:
        raise ChannelError(f"{path}: {data.shape[1]} columns in {data.shape[0]} rows, expected {3 * count}")
    if not np.all(np.isfinite(data)):
        raise ChannelError(f"{path}: AC data is not finite")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0) or np.any(data[:, 0::3] != freq[:, None]):
        raise ChannelError(f"{path}: frequencies are not one rising sweep")
    return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def pwl_spectrum(points, freq):
    """Fourier transform of a PWL waveform less its starting level. It must end where it starts."""
    times = np.array([t for t, _ in points], float)
    values = np.array([v for _, v in points], float)
    if len(times) < 2 or np.any(np.diff(times) < 0):
        raise ChannelError("PWL times must rise")
    values = values - values[0]
    if abs(values[-1]) > 1e-12 * max(1.0, np.abs(values).max()):
        raise ChannelError("PWL does not return to its starting level, so it has no spectrum")
    freq = np.asarray(freq, float)
    omega = 2 * np.pi * freq
    spectrum = np.zeros(len(freq), complex)
    zero = omega == 0
    spectrum[zero] = np.trapezoid(values, times)
    w = omega[~zero]
    for start, stop, low, high in zip(times[:-1], times[1:], values[:-1], values[1:]):
        if stop > start:
            slope = (high - low) / (stop - start)
            spectrum[~zero] -= slope * (np.exp(-1j * w * start) - np.exp(-1j * w * stop)) / w**2
    return spectrum


def pulse_from_s21(freq, s21, source, step):
    """Output waveform, on a time grid of step, for an open-circuit source behind a matched port.

    source gives the source's spectrum at any frequency. freq must be the uniform grid
    df, 2 df, ..., n df. Zero frequency takes the first bin's gain, because the coupling
    capacitor's tail is far longer than the window 1 / df.
    """
    freq, s21 = np.asarray(freq, float), np.asarray(s21)
    if not (freq.ndim == 1 and freq.shape == s21.shape and len(freq) >= 2):
        raise ChannelError("frequency and S21 must be equal 1-D arrays")
    spectrum = np.asarray(source(np.concatenate([[0.0], freq])))
    if not (np.all(np.isfinite(s21)) and np.all(np.isfinite(spectrum))):
        raise ChannelError("S21 or spectrum is not finite")
    df = freq[0]
    if df <= 0 or np.max(np.abs(freq / df - np.arange(1, len(freq) + 1))) > 1e-6:
        raise ChannelError("frequencies must be the uniform grid df, 2 df, ... from df")
    count = int(round(1 / (df * step)))
    bins = count // 2 + 1
    if bins <= len(freq):
        raise ChannelError(f"time step {step} is too coarse for the sweep to {freq[-1]:.3g} Hz")
    full = np.zeros(bins, complex)
    full[0] = s21[0].real * spectrum[0].real
    full[1:len(freq) + 1] = s21 * spectrum[1:]
    wave = np.fft.irfft(full / 2, count) * count * df
    return np.arange(count) * (1 / (count * df)), wave


def pulse_error(simulated, predicted):
    """Largest difference between two sampled pulse responses as a share of the predicted peak."""
    simulated, predicted = np.asarray(simulated, float), np.asarray(predicted, float)
    if simulated.shape != predicted.shape or simulated.size == 0:
        raise ChannelError("pulse responses must be equal, non-empty arrays")
    peak = np.max(np.abs(predicted))
    if not peak > 0:
        raise ChannelError("the predicted pulse response is flat")
    return float(np.max(np.abs(simulated - predicted)) / peak)


# simulation

def _ports(name, subckt, left, right):
    """Differential 50 ohm ports around one instance: sources left, loads right."""
    return (f"vs{name}p s{name}p 0 dc 0 ac 0.5\n"
            f"vs{name}n s{name}n 0 dc 0 ac 0.5 180\n"
            f"rs{name}p s{name}p {left}p 50\nrs{name}n s{name}n {left}n 50\n"
            f"x{name} {left}p {left}n {right}p {right}n {subckt}\n"
            f"rl{name}p {right}p 0 50\nrl{name}n {right}n 0 50\n")


def ac_deck(netlist_path=NETLIST):
    return (f"* channel s-parameters\n.include {netlist_path}\n"
            + _ports("full", "channel", "a", "b") + _ports("board", "channel_board", "c", "d")
            + ".control\n"
            f"ac dec 50 {SWEEP[0]:g} {SWEEP[1]:g}\n"
            "wrdata sweep.txt v(bp,bn) v(dp,dn)\n"
            f"ac lin {GRID_POINTS} {GRID_STEP:g} {GRID_STEP * GRID_POINTS:g}\n"
            "wrdata grid.txt v(bp,bn) v(dp,dn)\n"
            "echo ngspice_done\n.endc\n.end\n")


def tran_deck(netlist_path=NETLIST):
    sources = prbs.pulse_text(nodes=("sp", "sn"), t0=PULSE_START)
    return (f"* channel pulse response\n.include {netlist_path}\n{sources}"
            "rsp sp ap 50\nrsn sn an 50\nxfull ap an bp bn channel\nrlp bp 0 50\nrln bn 0 50\n"
            ".control\n"
            f"tran {PULSE_MAX_STEP:g} {PULSE_STOP:g} 0 {PULSE_MAX_STEP:g}\n"
            "wrdata pulse.txt v(bp,bn)\n"
            "echo ngspice_done\n.endc\n.end\n")


def pulse_points_differential():
    high, low = prbs.side_levels()
    positive = prbs.pulse_points(high=high, low=low, t0=PULSE_START)
    negative = prbs.pulse_points(high=low, low=high, t0=PULSE_START)
    return positive, negative


def check(netlist_path=NETLIST, folder=RUNS / "check"):
    """Run the AC and pulse decks and return the figures and curves.

    The delay is from the centre of the sent bit to the peak of the received pulse.
    """
    spice.run(ac_deck(netlist_path), folder, "ac")
    sweep, (full, board) = read_ac(folder / "sweep.txt", 2)
    grid, (grid_full, grid_board) = read_ac(folder / "grid.txt", 2)
    s21_sweep = {"with pins": 2 * full, "without pins": 2 * board}
    s21_grid = 2 * grid_full
    at = int(np.argmin(np.abs(grid - TARGET_HZ)))
    if abs(grid[at] - TARGET_HZ) > 1:
        raise ChannelError(f"the AC grid misses {TARGET_HZ:g} Hz")

    started = time.perf_counter()
    spice.run(tran_deck(netlist_path), folder, "tran")
    elapsed = time.perf_counter() - started
    times, simulated = spice.read_wrdata(folder / "pulse.txt", ["out"])["out"]
    if times[-1] < 0.99 * PULSE_STOP:
        raise ChannelError(f"the pulse run stopped at {times[-1]:.3g} s")

    positive, negative = pulse_points_differential()

    def source(freq):
        return pwl_spectrum(positive, freq) - pwl_spectrum(negative, freq)

    fft_time, fft_wave = pulse_from_s21(grid, s21_grid, source, 0.25e-12)
    predicted = np.interp(times, fft_time, fft_wave)
    error = pulse_error(simulated, predicted)
    centre = PULSE_START + prbs.UI / 2
    figures = {
        "channel.loss_8ghz_db": loss_db(grid_board[at] * 2),
        "channel.loss_8ghz_with_pads_db": loss_db(s21_grid[at]),
        "channel.pulse_fft_error_pct": 100 * error,
        "channel.delay_ps": 1e12 * (times[np.argmax(simulated)] - centre),
        "channel.pulse_peak_mv": 1e3 * np.max(simulated),
        "channel.tline_delay_ps": 1e12 * tline_delay(),
        "channel.tran_wall_s_per_ns": elapsed / (PULSE_STOP * 1e9),
    }
    curves = {"sweep": sweep, "s21": s21_sweep, "time": times, "simulated": simulated, "predicted": predicted}
    return figures, curves


def plot(figures, curves, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0))
    for label, s21 in curves["s21"].items():
        top.semilogx(curves["sweep"] / 1e9, -loss_db(s21), label=label)
    top.axvline(TARGET_HZ / 1e9, color="grey", lw=0.8, ls=":")
    top.set(xlabel="frequency (GHz)", ylabel="differential S21 (dB)", ylim=(-60, 2))
    top.legend(loc="lower left")
    top.grid(True, which="both", lw=0.3)

    ns = curves["time"] * 1e9
    bottom.plot(ns, 1e3 * curves["simulated"], label="transient")
    bottom.plot(ns, 1e3 * curves["predicted"], "--", label="FFT of S21")
    bottom.set(xlabel="time (ns)", ylabel="pulse response (mV)", xlim=(0, PULSE_STOP * 1e9))
    bottom.legend(loc="upper right")
    bottom.grid(True, lw=0.3)

    figure.suptitle(f"Channel model, {figures['channel.loss_8ghz_db']:.1f} dB at 8 GHz without pins, "
                    f"{figures['channel.loss_8ghz_with_pads_db']:.1f} dB with them\n"
                    "(python3 -m benchlib.channel)", fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=72)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit and check the channel model")
    parser.add_argument("--fit", action="store_true", help="refit the ladder and rewrite spice/channel.sp")
    parser.add_argument("--no-plot", action="store_true")
    options = parser.parse_args(argv)
    if options.fit:
        NETLIST.write_text(netlist(fit()))
    figures, curves = check()
    if not options.no_plot:
        plot(figures, curves)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
