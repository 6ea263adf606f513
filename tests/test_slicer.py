import re

import numpy as np
import pytest

from benches import slicer
from benches.slicer import BenchError

VDD = 0.7
PERIOD = slicer.PERIOD


def test_code_bits_sign_then_magnitude():
    assert slicer.code_bits(5) == [0, 0, 0, 0, 0, 1, 0, 1]
    assert slicer.code_bits(-5) == [1, 0, 0, 0, 0, 1, 0, 1]
    assert slicer.code_bits(-127) == [1] * 8
    assert slicer.code_bits(64) == [0, 1, 0, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("code", [128, -128, 2.5])
def test_code_bits_rejects_out_of_range(code):
    with pytest.raises(BenchError):
        slicer.code_bits(code)


def square(levels, delay=40e-12):
    """q following a decision list, changing delay after each clock edge."""
    t = np.arange(0, slicer.CLOCK_AT + (len(levels) + 1) * PERIOD, 1e-12)
    q = np.zeros_like(t)
    for k, bit in enumerate(levels):
        q[t >= slicer.edges(len(levels))[k] + delay] = VDD * bit
    return t, q


def test_decisions_read_each_cycle():
    t, q = square([0, 1, 1, 0, 1])
    assert list(slicer.decisions(t, q, slicer.edges(5), VDD)) == [0, 1, 1, 0, 1]


def test_decisions_reject_mid_level_and_short_record():
    t, q = square([0, 1, 0])
    with pytest.raises(BenchError):
        slicer.decisions(t, q * 0 + VDD / 2, slicer.edges(3), VDD)
    with pytest.raises(BenchError):
        slicer.decisions(t[: len(t) // 2], q[: len(t) // 2], slicer.edges(3), VDD)


def test_bracket_finds_the_turn():
    levels = np.linspace(-0.01, 0.02, 7)
    low, high = slicer.bracket(levels, [0, 0, 0, 1, 1, 1, 1])
    assert (low, high) == pytest.approx((0.0, 0.005))


@pytest.mark.parametrize("bits", [[0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1], [1, 1, 0, 0], [0, 2, 1, 1]])
def test_bracket_rejects_missed_or_garbled(bits):
    with pytest.raises(BenchError):
        slicer.bracket([0.0, 0.001, 0.002, 0.003], bits)


def test_bracket_rejects_falling_levels():
    with pytest.raises(BenchError):
        slicer.bracket([0.003, 0.002, 0.001, 0.0], [0, 0, 1, 1])


FEW_CODES = (0, 32, 64, 96, 127, -64, -127)


def thresholds(step, offset=0.0, codes=FEW_CODES):
    return {code: offset + step * code for code in codes}


def test_dac_figures_known_answer():
    found = slicer.dac_figures(thresholds(0.002, offset=0.001))
    assert found["offset_mv"] == pytest.approx(1.0)
    assert found["dac_step_mv"] == pytest.approx(2.0)
    assert found["dac_range_mv"] == pytest.approx(253.0)
    assert found["dac_mean_step_mv"] == pytest.approx(2.0)
    assert found["dac_inl_steps"] == pytest.approx(0.0, abs=1e-9)


def test_dac_figures_inl_of_one_displaced_code():
    # on a table symmetric about code 0 a displaced code 0 leaves the slope alone and moves the
    # line up by d / N, so code 0 lies d (1 - 1 / N) off it
    table = thresholds(0.002, codes=slicer.CODES)
    table[0] += 0.003
    found = slicer.dac_figures(table)
    count = len(slicer.CODES)
    assert count == 33
    assert found["dac_mean_step_mv"] == pytest.approx(2.0)
    assert found["dac_inl_steps"] == pytest.approx(1.5 * (1 - 1 / count))
    table = thresholds(0.002, codes=slicer.CODES)
    table[0] -= 0.003
    assert slicer.dac_figures(table)["dac_inl_steps"] == pytest.approx(1.5 * (1 - 1 / count))


def test_dac_figures_inl_of_a_bowed_table():
    codes = np.array(slicer.CODES, dtype=float)
    bowed = {int(c): 0.002 * c + 0.02 * (c / 127) ** 3 for c in codes}
    found = slicer.dac_figures(bowed)
    slope, intercept = np.polyfit(codes, [bowed[int(c)] for c in codes], 1)
    assert slope > 0.002
    worst = max(abs(bowed[int(c)] - slope * c - intercept) for c in codes)
    assert found["dac_inl_steps"] == pytest.approx(worst / slope)
    assert found["dac_inl_steps"] > 1


def test_dac_figures_worst_step_and_smaller_reach_either_side():
    upper = thresholds(0.002)
    upper[127] = 0.3
    lower = thresholds(0.002)
    lower[-127] = -0.3
    assert slicer.dac_figures(upper)["dac_step_mv"] == pytest.approx((300 - 192) / 31)
    assert slicer.dac_figures(lower)["dac_step_mv"] == pytest.approx((300 - 128) / 63)
    assert slicer.dac_figures(upper)["dac_range_mv"] == pytest.approx(254)
    assert slicer.dac_figures(lower)["dac_range_mv"] == pytest.approx(254)


def test_dac_figures_reject_missing_or_reversed():
    partial = thresholds(0.002)
    del partial[-127]
    with pytest.raises(BenchError):
        slicer.dac_figures(partial)
    with pytest.raises(BenchError):
        slicer.dac_figures(thresholds(-0.002))


def clock_wave(t):
    first = slicer.edges(1)[0]
    return np.where((t >= first) & (((t - first) % PERIOD) < PERIOD / 2), VDD, 0.0)


def test_clock_to_q_worst_of_both_edges():
    t = np.arange(0, 10 * PERIOD, 0.5e-12)
    edges = slicer.edges(9)
    clock = clock_wave(t)
    q = np.zeros_like(t)
    for k, edge in enumerate(edges):
        q[t >= edge + (30e-12 if k % 2 == 0 else 45e-12)] = VDD * (k % 2 == 0)
    assert slicer.clock_to_q(t, clock, q, VDD) * 1e12 == pytest.approx(45, abs=1)
    swapped = np.zeros_like(t)
    for k, edge in enumerate(edges):
        swapped[t >= edge + (45e-12 if k % 2 == 0 else 30e-12)] = VDD * (k % 2 == 0)
    assert slicer.clock_to_q(t, clock, swapped, VDD) * 1e12 == pytest.approx(45, abs=1)


def test_clock_to_q_rejects_a_stuck_output():
    t = np.arange(0, 10 * PERIOD, 0.5e-12)
    clock = clock_wave(t)
    with pytest.raises(BenchError):
        slicer.clock_to_q(t, clock, np.zeros_like(t), VDD)


def test_mean_power_of_a_pulse_train():
    t = np.arange(0, 6 * PERIOD, 0.1e-12)
    current = np.where((t % PERIOD) < PERIOD / 4, -40e-6, 0.0)
    assert slicer.mean_power(t, current, VDD, 0.0, 4) == pytest.approx(VDD * 10e-6, rel=0.01)
    with pytest.raises(BenchError):
        slicer.mean_power(t, current, VDD, 0.0, 8)


def test_flop_devices_become_bsimcmg_instances():
    text = slicer.flop_subcircuit()
    lines = [line for line in text.splitlines() if line.startswith("N")]
    assert len(lines) == 24
    assert all("nfin=" in line and "w=" not in line for line in lines)
    assert "pd1 D VSS VSS nmos_rvt" in text


def test_staircase_holds_each_level_at_its_edge():
    text = slicer.staircase([0.0, 0.02, 0.04], 0.45, 1)
    values = [float(word) for word in text.split()[1::2]]
    times = [float(word.rstrip("p")) * 1e-12 for word in text.split()[::2]]
    at_edges = np.interp(slicer.edges(3), times, values)
    assert at_edges == pytest.approx([0.45, 0.46, 0.47])
    negative = slicer.staircase([0.0, 0.02, 0.04], 0.45, -1)
    values = [float(word) for word in negative.split()[1::2]]
    assert np.interp(slicer.edges(3), times, values) == pytest.approx([0.45, 0.44, 0.43])


def run_search(threshold, span=(-0.3, 0.3), stages=3, hysteresis=0.0):
    """A bench search loop on an ideal comparator whose threshold moves by hysteresis with its last decision."""
    steps = slicer.search_steps(span, stages)
    level, last, levels, bits = sum(span) / 2, 0, [], []
    for step in steps + [0.0]:
        bit = int(level > threshold + (hysteresis / 2 if last == 0 else -hysteresis / 2))
        levels.append(level)
        bits.append(bit)
        level += -step if bit else step
        last = bit
    skip = slicer.SETTLE_CYCLES
    return np.array(levels[skip:]), np.array(bits[skip:]), steps[-1]


@pytest.mark.parametrize("threshold", [-0.2713, -0.0421, 0.0, 0.0017, 0.1234, 0.2891])
def test_track_threshold_finds_a_known_threshold(threshold):
    levels, bits, last = run_search(threshold)
    assert last < 1e-4
    assert slicer.track_threshold(levels, bits, last) == pytest.approx(threshold, abs=last)


def test_search_steps_reach_past_the_span_and_shrink():
    steps = slicer.search_steps((-0.3, 0.3), 3)
    assert steps[:slicer.SETTLE_CYCLES] == [0.0] * slicer.SETTLE_CYCLES
    moving = np.array(steps[slicer.SETTLE_CYCLES:])
    assert len(moving) == 3 * slicer.STAGE_CYCLES
    assert moving.sum() > 0.3
    assert np.all(moving[1:] < moving[:-1])
    with pytest.raises(BenchError):
        slicer.search_steps((0.3, -0.3), 3)


def test_track_threshold_with_a_little_hysteresis():
    levels, bits, last = run_search(0.05, hysteresis=0.2e-3)
    assert slicer.track_threshold(levels, bits, last) == pytest.approx(0.05, abs=0.2e-3)


@pytest.mark.parametrize("threshold", [0.5, -0.5])
def test_track_threshold_outside_the_span_fails(threshold):
    levels, bits, last = run_search(threshold)
    with pytest.raises(BenchError):
        slicer.track_threshold(levels, bits, last)


def test_track_threshold_ignores_an_early_wrong_decision():
    levels, bits, last = run_search(-0.178)
    early = bits.copy()
    early[1] = 1 - early[1]
    assert slicer.track_threshold(levels, early, last) == pytest.approx(-0.178, abs=last)


def test_track_threshold_rejects_garbled_or_contradicting_decisions():
    levels, bits, last = run_search(0.05)
    with pytest.raises(BenchError):
        slicer.track_threshold(levels, np.where(bits == 1, 2, 0), last)
    with pytest.raises(BenchError):
        slicer.track_threshold(levels[:-1], bits, last)
    with pytest.raises(BenchError):
        slicer.track_threshold([0.0, 0.010, 0.004, 0.002], [1, 0, 1, 1], 1e-3)
    with pytest.raises(BenchError):
        slicer.track_threshold(levels, np.ones_like(bits), last)


def test_step_schedule_changes_while_the_clock_is_high():
    steps = [0.0, 0.0, 0.01, 0.005]
    text = slicer.step_schedule(steps)
    times = [float(word.rstrip("p")) * 1e-12 for word in text.split()[::2]]
    values = [float(word) for word in text.split()[1::2]]
    edges = slicer.edges(len(steps))
    # the step after decision n is in place while the clock is low in cycle n
    assert np.interp(edges + 0.6 * PERIOD, times, values) == pytest.approx(steps)
    assert np.interp(edges[1:] + 0.1 * PERIOD, times, values) == pytest.approx(steps[:-1])


def test_bias_lines_one_bias_block_for_twelve_slicers():
    lines = slicer.bias_lines(13)
    blocks = [line for line in lines if line.startswith("Xbias")]
    assert len(blocks) == 2
    assert blocks[0].split()[5:17] == [f"ib{k}" for k in range(11, -1, -1)]
    assert blocks[1].split()[-4] == "ib12"
    assert sum(line.startswith("Nspare") for line in lines) == 11


def test_lane_codes_every_32nd_and_both_ends():
    assert slicer.LANE_CODES == (-127, -96, -64, -32, 0, 32, 64, 96, 127)
    assert set(slicer.LANE_CODES) <= set(slicer.CODES)


def test_search_schedule_closes_below_a_millivolt_in_eleven_cycles():
    steps = slicer.search_steps(slicer.SEARCH_SPAN, slicer.SEARCH_STAGES)
    assert len(steps) + 1 <= 11
    assert steps[-1] < 1e-3
    assert sum(steps) > (slicer.SEARCH_SPAN[1] - slicer.SEARCH_SPAN[0]) / 2


def test_deck_files_write_the_time_step_asked_for():
    fine = slicer.deck_files("tt", [(0, [0.0, 0.0])], 2)["stimulus.spice"]
    coarse = slicer.deck_files("tt", [(0, [0.0, 0.0])], 2, step=2e-12)["stimulus.spice"]
    assert fine == ".param slicers=1\n.tran 1p 600.0p\n"
    assert coarse == ".param slicers=1\n.tran 2p 600.0p\n"


@pytest.mark.parametrize("side", [1, -1])
def test_search_recovers_from_a_wrong_second_decision(side):
    # the slow corner's second decision came out wrong 8 mV from the threshold after the first move
    steps = slicer.search_steps(slicer.SEARCH_SPAN, slicer.SEARCH_STAGES)
    threshold = side * (steps[slicer.SETTLE_CYCLES] + 0.008)
    level, levels, bits = 0.0, [], []
    for n, step in enumerate(steps + [0.0]):
        bit = int(level > threshold)
        if n == slicer.SETTLE_CYCLES + 1:
            bit = 1 - bit
        levels.append(level)
        bits.append(bit)
        level += -step if bit else step
    found = slicer.track_threshold(np.array(levels), np.array(bits), steps[-1])
    assert found == pytest.approx(threshold, abs=2 * steps[-1])


# plain decks

SLICER_DECKS = ("slicer_search", "slicer_toggle", "slicer_cap")


def test_every_written_include_is_in_its_deck(monkeypatch):
    written = {}
    monkeypatch.setattr(slicer.spice, "write_defaults", lambda name, files, *args: written.update({name: set(files)}))
    slicer.write_defaults()
    assert set(written) == set(SLICER_DECKS)
    for name, files in written.items():
        text = (slicer.ROOT / "benches" / f"{name}.sp").read_text()
        included = set(re.findall(rf"(?m)^\.include \.\./build/bench/{name}/(\S+)$", text))
        assert included == files | {"corner.spice", "cells.spice"}, name
        assert len(re.findall(r"(?m)^\.include ", text)) == len(included), name
        assert "wire_scale=" not in text


def test_search_rows_track_from_the_start_level_with_the_code_lines():
    steps = slicer.search_steps(slicer.SEARCH_SPAN, slicer.SEARCH_STAGES)
    files = slicer.deck_files("tt", [(-5, 0.01), (3, 0.01)], len(steps) + 1, steps, slicer.SEARCH_STEP)
    rows = files["slicers.spice"].splitlines()
    assert ".ic v(acc1)=0.010000" in rows
    # -5 is sign 1, magnitude 0000101
    codes = {line.split()[0]: line.split()[1] for line in rows if line.startswith("Rt0_")}
    assert [codes[f"Rt0_{bit}"] for bit in range(7, -1, -1)] == ["bench", "0", "0", "0", "0", "bench", "0", "bench"]
    assert sum(line.startswith("X") and line.endswith(" rx_slicer") for line in rows) == 2
    stimulus = files["stimulus.spice"].splitlines()
    assert stimulus[0].startswith("Vstep step 0 PWL(0.00p 0.000000e+00 ")
    assert stimulus[1:] == [".param slicers=2", ".tran 1.25p 2850.0p"]
    assert files["bias.spice"].count(" rx_bias") == 1 and files["bias.spice"].count("Nspare0_") == 10


def test_search_deck_without_its_rows_fails(tmp_path):
    files = slicer.deck_files("tt", [(0, 0.0)], 2, [0.001])
    del files["slicers.spice"]
    with pytest.raises(slicer.spice.SimulationError, match="slicers.spice"):
        slicer.spice.run_deck("slicer_search", tmp_path, files, "search", "tt", cell_names=slicer.CELLS)


def test_every_row_takes_its_clocks_through_the_source_resistance():
    steps = slicer.search_steps(slicer.SEARCH_SPAN, slicer.SEARCH_STAGES)
    rows = slicer.deck_files("tt", [(-5, 0.01), (3, 0.01)], len(steps) + 1, steps, slicer.SEARCH_STEP)["slicers.spice"]
    for line in rows.splitlines():
        if line.startswith("R"):
            _, one, other, _ = line.split()
            assert one != other, line
    assert "Rckb0 ckb0 fck0 " in rows and "Xff0 fck0 q0 " in rows
