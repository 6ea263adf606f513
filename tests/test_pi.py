import math
import re

import numpy as np
import pytest

from benches import pi
from benchlib.picode import CODES, code_to_controls

PERIOD_PS = 250.0


# code map

def test_code_zero_is_plain_i():
    assert code_to_controls(0) == (0, 0, [0] * 16)


@pytest.mark.parametrize("code, quad1, quad0, on_q", [
    (15, 0, 0, 15), (16, 0, 1, 16), (17, 0, 1, 15),
    (31, 0, 1, 1), (32, 1, 1, 0), (33, 1, 1, 1),
    (47, 1, 1, 15), (48, 1, 0, 16), (49, 1, 0, 15),
    (63, 1, 0, 1),
])
def test_quadrant_boundaries(code, quad1, quad0, on_q):
    got1, got0, therm = code_to_controls(code)
    assert (got1, got0) == (quad1, quad0)
    assert therm == [1] * on_q + [0] * (16 - on_q)


@pytest.mark.parametrize("code", range(CODES))
def test_one_line_per_step_including_wrap(code):
    before = code_to_controls(code)
    after = code_to_controls((code + 1) % CODES)
    lines = sum(a != b for a, b in zip(before[2], after[2]))
    quads = (before[0] != after[0]) + (before[1] != after[1])
    assert lines == 1
    assert quads == (1 if (code + 1) % 16 == 0 else 0)


def test_boundary_moves_an_axis_with_at_most_one_unit():
    for code in (15, 31, 47, 63):
        quad1, quad0, therm = code_to_controls(code)
        nxt1, nxt0, _ = code_to_controls((code + 1) % CODES)
        units_q = sum(therm)
        if quad0 != nxt0:
            assert 16 - units_q <= 1
        if quad1 != nxt1:
            assert units_q <= 1


@pytest.mark.parametrize("bad", [-1, 64, 1.0, True, None, "3"])
def test_code_out_of_range_raises(bad):
    with pytest.raises(ValueError):
        code_to_controls(bad)


# waveform measurements

def sine(time, delay_ps, amplitude=0.3):
    return amplitude * np.sin(2 * math.pi * (time - delay_ps * 1e-12) / pi.PERIOD)


def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-9, 4001)
    rising = pi.crossings(time, sine(time, 10))
    falling = pi.crossings(time, sine(time, 10), rising=False)
    assert rising == pytest.approx([10e-12, 260e-12, 510e-12, 760e-12], abs=0.05e-12)
    assert falling == pytest.approx([135e-12, 385e-12, 635e-12, 885e-12], abs=0.05e-12)


def test_crossings_reject_garbled_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(pi.MeasurementError):
        pi.crossings(time, np.ones(10))
    with pytest.raises(pi.MeasurementError):
        pi.crossings(time, np.full(11, np.nan))
    with pytest.raises(pi.MeasurementError):
        pi.crossings(time[::-1], np.zeros(11))


@pytest.mark.parametrize("lag_ps", [40.0, 187.5])
def test_delay_known_lag(lag_ps):
    time = np.linspace(0, 1e-9, 8001)
    ref = sine(time, 60)
    out = sine(time, 60 + lag_ps)
    got = pi.delay(time, out, ref, (500e-12, 750e-12))
    assert got * 1e12 == pytest.approx(lag_ps, abs=0.05)


def test_delay_of_inverted_output_is_half_a_period_later():
    time = np.linspace(0, 1e-9, 8001)
    ref = sine(time, 60)
    got = pi.delay(time, -sine(time, 100), ref, (500e-12, 750e-12))
    assert got * 1e12 == pytest.approx(165.0, abs=0.05)


def test_delay_without_an_output_edge_raises():
    time = np.linspace(0, 1e-9, 8001)
    with pytest.raises(pi.MeasurementError):
        pi.delay(time, np.full_like(time, 0.1), sine(time, 60), (500e-12, 750e-12))


def test_delay_with_two_output_edges_raises():
    time = np.linspace(0, 1e-9, 8001)
    fast = 0.3 * np.sin(4 * math.pi * time / pi.PERIOD)
    with pytest.raises(pi.MeasurementError):
        pi.delay(time, fast, sine(time, 60), (500e-12, 750e-12))


# linearity figures

def ideal(offset=30.0):
    return offset + np.arange(CODES) * PERIOD_PS / CODES


def wrapped(delays):
    return np.mod(delays, PERIOD_PS)


def test_ideal_sweep():
    figures = pi.linearity(wrapped(ideal()), PERIOD_PS)
    assert figures["monotonic"] == 1
    assert figures["max_step"] == pytest.approx(PERIOD_PS / CODES, abs=1e-9)
    assert figures["inl"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("where", [3, 60])
def test_largest_step_wherever_it_is(where):
    delays = ideal()
    delays[where:] += 3.0
    delays[where + 1:] -= 3.0
    figures = pi.linearity(wrapped(delays), PERIOD_PS)
    assert figures["max_step"] == pytest.approx(PERIOD_PS / CODES + 3.0, abs=1e-9)
    assert figures["min_step"] == pytest.approx(PERIOD_PS / CODES - 3.0, abs=1e-9)
    assert figures["monotonic"] == 1


def test_step_back_is_not_monotonic():
    delays = ideal()
    delays[20] += 5.0
    figures = pi.linearity(wrapped(delays), PERIOD_PS)
    assert figures["monotonic"] == 0


def test_wrap_step_counts():
    delays = ideal()
    delays[-1] -= 3.0
    figures = pi.linearity(wrapped(delays), PERIOD_PS)
    assert figures["max_step"] == pytest.approx(PERIOD_PS / CODES + 3.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_inl_of_a_single_bump_either_sign(sign):
    delays = ideal()
    delays[32] += sign * 4.0
    figures = pi.linearity(wrapped(delays), PERIOD_PS)
    assert 3.8 < figures["inl"] < 4.0


def test_inl_takes_the_larger_of_two_bumps_in_either_order():
    for first, second in ((2.0, 6.0), (6.0, 2.0)):
        delays = ideal()
        delays[16] += first
        delays[48] -= second
        assert 5.7 < pi.linearity(wrapped(delays), PERIOD_PS)["inl"] < 6.1


def test_backwards_sweep_raises():
    with pytest.raises(pi.MeasurementError):
        pi.linearity(wrapped(ideal()[::-1]), PERIOD_PS)


def test_sweep_that_turns_twice_raises():
    with pytest.raises(pi.MeasurementError):
        pi.linearity(wrapped(30.0 + np.arange(CODES) * 2 * PERIOD_PS / CODES), PERIOD_PS)


def test_non_finite_delay_raises():
    delays = wrapped(ideal())
    delays[5] = np.nan
    with pytest.raises(pi.MeasurementError):
        pi.linearity(delays, PERIOD_PS)


def test_unwrap_across_the_period():
    got = pi.unwrap([240.0, 245.0, 2.0, 6.0], PERIOD_PS)
    assert list(got) == pytest.approx([240.0, 245.0, 252.0, 256.0])


# settling and deck

@pytest.mark.parametrize("first, last", [(100e-12, 100.2e-12), (249.9e-12, 0.1e-12)])
def test_settled_accepts_a_close_pair(first, last):
    pi.settled(first, last)


@pytest.mark.parametrize("first, last", [(100e-12, 101e-12), (101e-12, 100e-12)])
def test_settled_rejects_a_drift(first, last):
    with pytest.raises(pi.MeasurementError):
        pi.settled(first, last)


def test_code_sources_step_only_the_changed_lines():
    lines = pi.code_sources([15, 16], 0.7)
    moving = [line.split()[0] for line in lines if line.count("p ") > 1]
    assert moving == ["Vquad0", "Vtherm15"]
    quad0 = next(line for line in lines if line.startswith("Vquad0"))
    assert quad0.rstrip(")").endswith("0.7000")


def test_schedule_holds_each_code_for_the_hold_given():
    assert pi.schedule([0, 1, 2]) == pytest.approx([0.0, pi.LEAD + pi.HOLD, pi.LEAD + 2 * pi.HOLD])
    starts = pi.schedule([0, 1, 2], pi.TABLE_HOLD)
    assert np.diff(starts[1:]) == pytest.approx([pi.TABLE_HOLD])
    assert pi.TABLE_HOLD > pi.HOLD


def test_sweep_stimulus_steps_the_lines_at_the_longer_hold():
    stimulus = pi.sweep_stimulus("tt", [0, 1, 2], pi.TABLE_HOLD)
    therm1 = next(line for line in stimulus.splitlines() if line.startswith("Vtherm1 "))
    at = (pi.LEAD + 2 * pi.TABLE_HOLD) * 1e12
    assert f"{at:.1f}p 0.0000" in therm1


def test_swing_of_a_sine():
    time = np.linspace(0, 1e-9, 4001)
    assert pi.swing(sine(time, 0, 0.25)) == pytest.approx(0.5, rel=1e-3)



# unit order inside rx_pi

def unit_lines():
    """The thermometer line that each unit's select follows in even and in odd quadrants, from the netlist."""
    path = pi.ROOT / "build" / "xschem" / "rx_pi.spice"
    assert path.exists(), "netlists missing, run make netlists"
    text = path.read_text()
    even = {int(k): int(line) for k, line in re.findall(r"(?m)^NMEN\[(\d+)\] sel\[\1\] oddb therm\[(\d+)\] ", text)}
    odd = {int(k): int(line) for k, line in re.findall(r"(?m)^NMON\[(\d+)\] sel\[\1\] odd therm\[(\d+)\] ", text)}
    assert sorted(even) == list(range(16)) and sorted(odd) == list(range(16))
    return even, odd


def new_axis_units(code, even, odd):
    """Units on the axis that a quadrant moves current onto, Q in even quadrants and I in odd ones."""
    quad1, quad0, therm = code_to_controls(code)
    source = odd if quad1 ^ quad0 else even
    on_q = {unit for unit, line in source.items() if therm[line]}
    return on_q if (code // 16) % 2 == 0 else set(range(16)) - on_q


def test_every_quadrant_moves_the_units_in_the_same_order():
    even, odd = unit_lines()
    for code in range(CODES):
        assert new_axis_units(code, even, odd) == set(range(code % 16)), code


def test_a_code_step_moves_one_unit_between_axes_including_the_wrap():
    even, odd = unit_lines()
    for code in range(CODES):
        before, after = code_to_controls(code), code_to_controls((code + 1) % CODES)
        on_q = []
        for quad1, quad0, therm in (before, after):
            source = odd if quad1 ^ quad0 else even
            on_q.append({unit for unit, line in source.items() if therm[line]})
        assert len(on_q[0] ^ on_q[1]) == 1, code


# boundary bench

def test_boundary_codes_alternate_across_the_wrap():
    assert pi.boundary_codes(0) == [63, 0, 63, 0, 63]
    assert pi.boundary_codes(32) == [31, 32, 31, 32, 31]


def test_skew_delays_the_quadrant_line_up_and_the_thermometer_line_down():
    lines = pi.code_sources([63, 0, 63], 0.7, [0.0, 1e-9, 2e-9], 20e-12)
    quad1 = next(line for line in lines if line.startswith("Vquad1"))
    therm0 = next(line for line in lines if line.startswith("Vtherm0"))
    assert "1020.0p 0.7000 1040.0p 0.0000" in quad1
    assert "1000.0p 0.7000 1020.0p 0.0000" in therm0
    assert "2000.0p 0.0000 2020.0p 0.7000" in quad1
    assert "2020.0p 0.0000 2040.0p 0.7000" in therm0


def square(time, period, high=0.7, duty=0.5, skip=(), extra=()):
    phase = np.mod(time, period) / period
    wave = np.where(phase < duty, high, 0.0)
    for index in skip:
        wave[(time >= index * period) & (time < (index + 1) * period)] = 0.0
    for at in extra:
        wave[(time >= at) & (time < at + 20e-12)] = high
    return wave


def test_clean_clock_has_no_faults():
    time = np.arange(0, 10e-9, 1e-12)
    extra, missing, shortest, longest = pi.edge_faults(time, square(time, 1e-9), 0.35, 1e-9, 0.5e-9, 0.2e-9)
    assert (extra, missing) == (0, 0)
    assert shortest == pytest.approx(1e-9, abs=2e-12)
    assert longest == pytest.approx(1e-9, abs=2e-12)


def test_missing_edge_is_counted():
    time = np.arange(0, 10e-9, 1e-12)
    extra, missing, _, longest = pi.edge_faults(time, square(time, 1e-9, skip=[4]), 0.35, 1e-9, 0.5e-9, 0.2e-9)
    assert (extra, missing) == (0, 1)
    assert longest == pytest.approx(2e-9, abs=2e-12)


def test_runt_counts_as_extra_edges():
    time = np.arange(0, 10e-9, 1e-12)
    extra, missing, shortest, _ = pi.edge_faults(time, square(time, 1e-9, extra=[4.7e-9]), 0.35, 1e-9, 0.5e-9, 0.2e-9)
    assert extra == 2
    assert missing == 0
    assert shortest < 0.5e-9


def test_dead_clock_raises():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(pi.MeasurementError):
        pi.edge_faults(time, np.zeros_like(time), 0.35, 1e-9, 0.5e-9, 0.2e-9)


# the lane's table from codes 0 to 16

def edges_of(delays):
    """Rising and falling delays of codes 0 to 16 for a 64-code table, inverted codes falling where c + 32 rises."""
    delays = np.asarray(delays, float)
    rising = np.mod([delays[c % CODES] for c in range(pi.TABLE_CODES)], PERIOD_PS)
    falling = np.mod([delays[(c + 32) % CODES] for c in range(pi.TABLE_CODES)], PERIOD_PS)
    return rising, falling


def test_full_table_of_an_ideal_interpolator():
    table = pi.full_table(*edges_of(ideal()), PERIOD_PS)
    assert table == pytest.approx(ideal(), abs=1e-9)


@pytest.mark.parametrize("bump", [2.0, -2.0])
def test_full_table_repeats_a_bump_every_quarter(bump):
    delays = ideal()
    for code in (5, 21, 37, 53):
        delays[code] += bump
    rising, falling = edges_of(delays)
    table = pi.full_table(rising, falling, PERIOD_PS)
    assert table - ideal() == pytest.approx([bump if code % 16 == 5 else 0.0 for code in range(CODES)], abs=1e-9)


def test_full_table_takes_the_falling_edges_for_the_inverted_half():
    delays = ideal()
    delays[40] += 3.0
    rising, falling = edges_of(delays)
    delays[56] += 3.0
    table = pi.full_table(rising, falling, PERIOD_PS)
    assert table == pytest.approx(delays, abs=1e-9)
    swapped = pi.full_table(falling, rising, PERIOD_PS)
    assert swapped[0] == pytest.approx(ideal()[0] + PERIOD_PS / 2)


def test_full_table_fails_where_code_16_breaks_the_symmetry():
    rising, falling = edges_of(ideal())
    rising[16] += 1.0
    with pytest.raises(pi.MeasurementError, match="rising"):
        pi.full_table(rising, falling, PERIOD_PS)
    rising, falling = edges_of(ideal())
    falling[16] -= 1.0
    with pytest.raises(pi.MeasurementError, match="falling"):
        pi.full_table(rising, falling, PERIOD_PS)


def test_full_table_fails_on_garbled_input():
    rising, falling = edges_of(ideal())
    with pytest.raises(pi.MeasurementError):
        pi.full_table(rising[:16], falling[:16], PERIOD_PS)
    rising[3] = np.nan
    with pytest.raises(pi.MeasurementError):
        pi.full_table(rising, falling, PERIOD_PS)


def test_edge_delays_of_a_sine():
    time = np.linspace(0, 1e-9, 8001)
    rising, falling = pi.edge_delays(time, sine(time, 100), sine(time, 60), (500e-12, 750e-12))
    assert rising * 1e12 == pytest.approx(40.0, abs=0.05)
    assert falling * 1e12 == pytest.approx(165.0, abs=0.05)


def test_edge_delays_with_the_falling_edge_drifting_across_the_window_end():
    # a period of 250.2 ps puts the falling edges just before and just after the one-period window
    time = np.linspace(0, 1.5e-9, 15001)
    out = -np.sin(2 * math.pi * (time - 499.9e-12) / 250.2e-12)
    rising, falling = pi.edge_delays(time, out, sine(time, 520), (500e-12, 750e-12))
    assert rising * 1e12 == pytest.approx(105.0, abs=0.05)
    assert falling * 1e12 == pytest.approx(229.9, abs=0.05)


def test_edge_delays_fail_without_a_falling_edge():
    time = np.linspace(0, 1e-9, 8001)
    out = np.where(time < 650e-12, -0.3, sine(time, 100))
    with pytest.raises(pi.MeasurementError):
        pi.edge_delays(time, out, sine(time, 60), (500e-12, 750e-12))


# reset jump

def shifted_clock(time, jump, shift, period=1e-9):
    """A 0.7 V square clock, high at the jump, whose edges move by shift from the jump on."""
    moved = np.where(time >= jump, time - shift, time)
    return np.where(np.mod(moved, period) < period / 2, 0.7, 0.0)


@pytest.mark.parametrize("shift", [0.125e-9, -0.125e-9])
def test_a_phase_jump_costs_one_irregular_edge(shift):
    time = np.arange(0, 10e-9, 1e-12)
    count, settle = pi.edges_until_regular(time, shifted_clock(time, 3.2e-9, shift), 0.35, 1e-9, 3.2e-9, 0.05e-9)
    assert count == 1
    assert settle == pytest.approx(4e-9 + shift - 3.2e-9, abs=2e-12)


def test_a_clean_clock_is_regular_at_once():
    time = np.arange(0, 10e-9, 1e-12)
    assert pi.edges_until_regular(time, square(time, 1e-9), 0.35, 1e-9, 3.2e-9, 0.05e-9) == (0, 0.0)


def test_a_runt_after_the_jump_counts_until_the_clock_is_regular():
    time = np.arange(0, 10e-9, 1e-12)
    count, settle = pi.edges_until_regular(time, square(time, 1e-9, extra=[4.7e-9]), 0.35, 1e-9, 3.2e-9, 0.05e-9)
    assert count == 3
    assert settle == pytest.approx(5e-9 - 3.2e-9, abs=2e-12)


def test_reset_jump_fails_where_the_record_cannot_tell():
    time = np.arange(0, 6e-9, 1e-12)
    with pytest.raises(pi.MeasurementError, match="regular spacings"):
        pi.edges_until_regular(time, square(time, 1e-9, extra=[4.7e-9]), 0.35, 1e-9, 3.2e-9, 0.05e-9)
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(pi.MeasurementError, match="before the jump"):
        pi.edges_until_regular(time, square(time, 1e-9, skip=[2]), 0.35, 1e-9, 3.2e-9, 0.05e-9)
    with pytest.raises(pi.MeasurementError):
        pi.edges_until_regular(time, np.zeros_like(time), 0.35, 1e-9, 3.2e-9, 0.05e-9)


class DeckCaught(Exception):
    pass


def caught_deck(monkeypatch, action):
    decks = []

    def capture(deck, folder, name="run", limit_lines=None):
        decks.append(deck + (folder / "stimulus.spice").read_text())
        raise DeckCaught

    monkeypatch.setattr(pi.spice, "run", capture)
    with pytest.raises(DeckCaught):
        action()
    return re.search(r"(?m)^\.tran 1p \d+p 0 (\S+)p$", decks[0])[1]


def test_model_delay_table_keeps_the_fine_step(monkeypatch, tmp_path):
    assert float(caught_deck(monkeypatch, lambda: pi.code_delays("tt", tmp_path))) == pi.MAX_STEP * 1e12 == 2.0


def test_bench_sweep_takes_the_coarse_step(monkeypatch, tmp_path):
    assert float(caught_deck(monkeypatch, lambda: pi.sweep("tt", tmp_path))) == pi.SWEEP_STEP * 1e12 == 4.0


# plain decks

PI_DECKS = ("pi_sweep", "pi_boundary", "pi_reset", "pi_input")


def test_every_written_include_is_in_its_deck(monkeypatch):
    written = {}
    monkeypatch.setattr(pi.spice, "write_defaults", lambda name, files, *args: written.update({name: set(files)}))
    pi.write_defaults()
    assert set(written) == set(PI_DECKS)
    for name, files in written.items():
        text = (pi.ROOT / "benches" / f"{name}.sp").read_text()
        included = set(re.findall(rf"(?m)^\.include \.\./build/bench/{name}/(\S+)$", text))
        assert included == files | {"corner.spice", "cells.spice"}, name
        assert len(re.findall(r"(?m)^\.include ", text)) == len(included), name
        assert "wire_scale=" not in text


def test_stimulus_clocks_in_quadrature_and_run_length():
    lines = pi.sweep_stimulus("tt", [0, 1], step=pi.SWEEP_STEP).splitlines()
    clocks = {line.split()[0]: line for line in lines if line.startswith("Vck")}
    assert clocks["Vckip"].startswith("Vckip ckip_src 0 pwl(0.00p 0.550 50.00p 0.550 60.00p 0.700 ")
    assert clocks["Vckin"].startswith("Vckin ckin_src 0 pwl(0.00p 0.550 50.00p 0.550 60.00p 0.400 ")
    assert clocks["Vckqp"].startswith("Vckqp ckqp_src 0 pwl(0.00p 0.550 112.50p 0.550 122.50p 0.700 ")
    # code 1 starts at LEAD + HOLD and holds for HOLD
    assert lines[-1] == f".tran 1p {(pi.LEAD + 2 * pi.HOLD) * 1e12:.0f}p 0 4p" == ".tran 1p 1530p 0 4p"


def test_deck_without_its_stimulus_fails(tmp_path):
    with pytest.raises(pi.spice.SimulationError, match="codes.spice"):
        pi.spice.run_deck("pi_input", tmp_path, {}, "input", "tt", cell_names=pi.CELLS)
