import re

import numpy as np
import pytest

from benches import clkbuf

STEP = 0.25e-12
PERIOD = clkbuf.PERIOD


def square(time, first_rise, high, low=0.0, fraction=0.5, edge=10e-12, period=PERIOD):
    """Trapezoid clock whose rising edge crosses mid-level at first_rise + k * period."""
    phase = (time - first_rise + edge / 2) % period
    fall = fraction * period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - fall) / edge, 0, 1)
    return low + (high - low) * (rising - falling)


def grid(stop=clkbuf.STOP):
    return np.arange(0.0, stop, STEP)


# crossings

def test_crossings_rising_and_falling():
    time = grid(2e-9)
    value = square(time, 100e-12, 0.7)
    rises = clkbuf.crossings(time, value, 0.35)
    falls = clkbuf.crossings(time, value, 0.35, rising=False)
    assert rises[:3] == pytest.approx([100e-12, 350e-12, 600e-12], abs=0.05e-12)
    assert falls[:2] == pytest.approx([225e-12, 475e-12], abs=0.05e-12)


@pytest.mark.parametrize("time, value", [([], []), ([0, 1, 2], [0, 1]), ([0, 1, 2], [0, np.nan, 1])])
def test_crossings_rejects_garbled_waveforms(time, value):
    with pytest.raises(ValueError):
        clkbuf.crossings(time, value, 0.5)


# delay, duty and skew

def test_mean_delay_known_shift():
    reference = np.arange(10) * PERIOD
    assert clkbuf.mean_delay(reference, reference + 30e-12, 0, 3e-9) == pytest.approx(30e-12)


def test_mean_delay_needs_edges():
    with pytest.raises(ValueError):
        clkbuf.mean_delay([1e-9], [1.1e-9], 0, 3e-9)


def test_duty_known_and_swapped():
    time = grid(3e-9)
    value = square(time, 100e-12, 0.7, fraction=0.4)
    rises = clkbuf.crossings(time, value, 0.35)
    falls = clkbuf.crossings(time, value, 0.35, rising=False)
    assert clkbuf.duty(rises, falls, 0.5e-9, 2.5e-9) == pytest.approx(0.4, abs=1e-4)
    assert clkbuf.duty(falls, rises, 0.5e-9, 2.5e-9) == pytest.approx(0.6, abs=1e-4)


def test_duty_rejects_missing_falls():
    rises = np.arange(10) * PERIOD
    with pytest.raises(ValueError):
        clkbuf.duty(rises, [], 0, 2e-9)


@pytest.mark.parametrize("duties, worst", [([0.48, 0.53], 0.53), ([0.53, 0.48], 0.53),
                                           ([0.47, 0.52], 0.47), ([0.52, 0.47], 0.47)])
def test_worst_duty_either_order(duties, worst):
    assert clkbuf.worst_duty(duties) == worst


def test_skew_sign():
    reference = np.arange(20) * PERIOD
    assert clkbuf.nearest_skew(reference, reference + 2e-12, 1e-9, 4e-9) == pytest.approx(2e-12)
    assert clkbuf.nearest_skew(reference, reference - 3e-12, 1e-9, 4e-9) == pytest.approx(-3e-12)


# four-phase spacing

def phases(shifts):
    base = np.arange(20) * PERIOD
    return [base + k * PERIOD / 4 + shift for k, shift in enumerate(shifts)]


def test_spacing_exact():
    assert clkbuf.spacing_error(phases([0, 0, 0, 0]), 1e-9, 4e-9) == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("shifts, error", [([0, 3e-12, 0, -1e-12], 4e-12), ([0, -1e-12, 0, 3e-12], 4e-12),
                                           ([0, 0, 2e-12, 0], 2e-12)])
def test_spacing_largest_deviation_either_order(shifts, error):
    assert clkbuf.spacing_error(phases(shifts), 1e-9, 4e-9) == pytest.approx(error, rel=1e-6)


def test_spacing_catches_swapped_phases():
    edges = phases([0, 0, 0, 0])
    edges[1], edges[3] = edges[3], edges[1]
    assert clkbuf.spacing_error(edges, 1e-9, 4e-9) > 100e-12


# power and input capacitance

def test_average_power_sign_and_value():
    time = grid(1e-9)
    power = clkbuf.average_power(time, np.full_like(time, 0.7), np.full_like(time, -1e-3), 0, 1e-9)
    assert power == pytest.approx(0.7e-3)


def test_input_capacitance_known_load():
    time = grid(3e-9)
    pin = square(time, 100e-12, 0.7, 0.4, edge=25e-12)
    slope = np.gradient(pin, time)
    source = pin + 300 * (3e-15 + 4e-15) * slope
    found = clkbuf.input_capacitance(time, source, pin, 300, 4e-15, 0.5e-9, 2.5e-9)
    assert found == pytest.approx(3e-15, rel=0.02)


def test_input_capacitance_rejects_a_still_pin():
    time = grid(1e-9)
    with pytest.raises(ValueError):
        clkbuf.input_capacitance(time, np.zeros_like(time), np.zeros_like(time), 300, 0, 0, 1e-9)


# whole figure set on synthetic waveforms

def lane_waves(ck_delay=30e-12, aon_delay=32e-12, ckb_extra=0.0, ckb_fraction=0.5, stop_aon=False):
    time = grid()
    vdd = 0.7
    waves = {"vdd": (time, np.full_like(time, vdd)), "isup": (time, np.full_like(time, -0.5e-3))}
    gated = time > clkbuf.GATE_AT
    for name, start in (("i", 400e-12), ("q", 400e-12 + PERIOD / 4)):
        plus = square(time, start, 0.7, 0.4, edge=25e-12)
        waves[f"inp_{name}"] = (time, plus)
        waves[f"inn_{name}"] = (time, 1.1 - plus)
        waves[f"ck_{name}"] = (time, np.where(gated, 0, square(time, start + ck_delay, vdd)))
        ckb = square(time, start + ck_delay + PERIOD / 2 + ckb_extra, vdd, fraction=ckb_fraction)
        waves[f"ckb_{name}"] = (time, np.where(gated, 0, ckb))
        aon = square(time, start + aon_delay, vdd)
        waves[f"aon_{name}"] = (time, np.where(gated, 0, aon) if stop_aon else aon)
    waves["srcp_i"] = (time, waves["inp_i"][1] + 300 * 4e-15 * np.gradient(waves["inp_i"][1], time))
    return waves


def test_figures_known_answers():
    found = clkbuf.figures(lane_waves(ckb_extra=2e-12, ckb_fraction=0.47), 0.7)
    assert found["delay_ps"] == pytest.approx(30, abs=0.05)
    assert found["aon_skew_ps"] == pytest.approx(2, abs=0.05)
    assert found["spacing_error_ps"] == pytest.approx(2, abs=0.05)
    assert found["duty_pct"] == pytest.approx(47, abs=0.05)
    assert found["crossing_skew_ps"] == pytest.approx(5.5, abs=0.05)
    assert found["supply_mw"] == pytest.approx(0.35, rel=1e-3)
    assert found["gated_peak_mv"] == pytest.approx(0, abs=1e-9)
    assert found["input_cap_ff"] == pytest.approx(0, abs=0.1)


def test_figures_crossing_skew_from_a_late_complement():
    assert clkbuf.figures(lane_waves(ckb_extra=1.5e-12), 0.7)["crossing_skew_ps"] == pytest.approx(1.5, abs=0.05)


def test_figures_aon_early_reads_as_magnitude():
    assert clkbuf.figures(lane_waves(aon_delay=27e-12), 0.7)["aon_skew_ps"] == pytest.approx(3, abs=0.05)


def test_figures_fail_when_aon_stops():
    with pytest.raises(ValueError):
        clkbuf.figures(lane_waves(stop_aon=True), 0.7)


def test_figures_fail_on_a_missing_vector():
    waves = lane_waves()
    del waves["ckb_q"]
    with pytest.raises(KeyError):
        clkbuf.figures(waves, 0.7)


# stimulus

def test_clock_pwl_period_and_quadrature():
    def first_edges(text):
        values = text.split()
        times = np.array([float(one[:-1]) * 1e-12 for one in values[::2]])
        levels = np.array([float(one) for one in values[1::2]])
        # just above the common mode, so the start-up ramp does not count as an edge
        return clkbuf.crossings(times, levels, (clkbuf.HIGH + clkbuf.LOW) / 2 + 0.01)

    in_phase = first_edges(clkbuf.clock_pwl(400e-12))
    lagging = first_edges(clkbuf.clock_pwl(400e-12 + PERIOD / 4))
    inverted = first_edges(clkbuf.clock_pwl(400e-12, invert=True))
    assert np.diff(in_phase[:4]) == pytest.approx([PERIOD] * 3)
    assert lagging[0] - in_phase[0] == pytest.approx(PERIOD / 4)
    assert inverted[0] - in_phase[0] == pytest.approx(PERIOD / 2)


# loads taken from rx_slice

def test_slice_loads_keep_the_slicer_row_and_deserialiser():
    lines = clkbuf.slice_loads(clkbuf.SLICE.read_text())
    names = [line.split()[0] for line in lines]
    slicers = [line for line in lines if line.split()[-1] == "rx_slicer"]
    assert len(slicers) == 12
    assert "xdeser" in names and "xbias" in names
    for left_out in ("xterm", "xctle", "xpi_i", "xpi_q"):
        assert left_out not in names
    buffer_i = next(line.split() for line in lines if line.startswith("xbuf_i "))
    assert buffer_i[1:8] == ["pi_ip", "pi_in", "ck_i", "ckb_i", "ck_aon", "en", "vdd"]
    first = slicers[0].split()
    assert first[3] == "ck_i" and first[4:12] == ["0"] * 8 and first[13] == "en" and first[-3] == "vload"
    clocks = [line.split()[3] for line in slicers]
    assert sorted(clocks) == sorted(["ck_i", "ck_q", "ckb_i", "ckb_q"] * 3)
    deser = next(line.split() for line in lines if line.startswith("xdeser "))
    assert deser[13] == "ck_aon" and deser[-3:] == ["vload", "0", "rx_deser"]


def test_slice_loads_fail_without_a_slice_or_a_load():
    text = clkbuf.SLICE.read_text()
    with pytest.raises(clkbuf.BenchError):
        clkbuf.slice_loads(text.replace(".subckt rx_slice", ".subckt rx_other"))
    joined = text.replace("\n+", " ")
    without_deser = "\n".join(line for line in joined.splitlines() if not line.startswith("xdeser"))
    with pytest.raises(clkbuf.BenchError):
        clkbuf.slice_loads(without_deser)
    with pytest.raises(clkbuf.BenchError):
        clkbuf.slice_loads(text.replace("xerr3 ", "* xerr3 "))


# plain deck

def test_every_include_of_the_deck_is_written():
    text = (clkbuf.ROOT / "benches" / "clkbuf.sp").read_text()
    wanted = set(re.findall(r"(?m)^\.include \.\./build/bench/clkbuf/(\S+)$", text))
    assert wanted == {"corner.spice", "cells.spice"} | set(clkbuf.includes())
    assert "wire_scale=" not in text


def test_stimulus_drives_each_clock_behind_its_resistor():
    lines = clkbuf.stimulus(1e-9).splitlines()
    assert [line.split()[0] for line in lines] == ["Vp_i", "Vn_i", "Rp_i", "Rn_i", "Vp_q", "Vn_q", "Rp_q", "Rn_q",
                                                   "Vdatap", "Rdatap", "Vdatan", "Rdatan"]
    assert lines[2] == "Rp_i srcp_i pi_ip 300"
    # I's first whole edge is centred at 525 ps, each side the other way, and Q's a quarter period later
    assert "512.50p 0.7000 537.50p 0.4000" in lines[0] and "512.50p 0.4000 537.50p 0.7000" in lines[1]
    assert "575.00p 0.7000 600.00p 0.4000" in lines[4]


def test_deck_without_the_slice_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(clkbuf, "SLICE", tmp_path / "absent.sp")
    with pytest.raises(clkbuf.BenchError, match="rx_slice"):
        clkbuf.includes()
