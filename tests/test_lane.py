import argparse
import json
from pathlib import Path

import numpy as np
import pytest

from benches.lane import __main__ as cli
from benchlib import measure, prbs, spice

from benches.lane import decks, run

PS = 1e-12


def test_zero_crossing_finds_either_direction_at_a_known_time():
    t = np.linspace(0, 200 * PS, 201)
    rising = (t - 73.4 * PS) * 1e9
    assert run.zero_crossing(t, rising, 80 * PS) == pytest.approx(73.4 * PS, abs=0.01 * PS)
    assert run.zero_crossing(t, -rising, 80 * PS) == pytest.approx(73.4 * PS, abs=0.01 * PS)


def test_zero_crossing_takes_the_crossing_nearest_the_guess():
    t = np.linspace(0, 400 * PS, 401)
    wave = np.sin(2 * np.pi * (t - 50 * PS) / (200 * PS))
    assert run.zero_crossing(t, wave, 140 * PS) == pytest.approx(150 * PS, abs=0.05 * PS)
    assert run.zero_crossing(t, wave, 60 * PS, window=40 * PS) == pytest.approx(50 * PS, abs=0.05 * PS)


def test_zero_crossing_fails_without_a_crossing_or_samples():
    t = np.linspace(0, 100 * PS, 101)
    with pytest.raises(measure.MeasurementError):
        run.zero_crossing(t, np.ones_like(t), 50 * PS)
    with pytest.raises(measure.MeasurementError):
        run.zero_crossing(t, t - 50 * PS, 500 * PS)


def test_edge_in_cycle_takes_the_first_edge_from_the_cycle_start():
    edges = decks.clock_rise(0) + np.array([-20, 80, 330, 580]) * PS
    assert run.edge_in_cycle(edges, 0) == pytest.approx(decks.clock_rise(0) + 80 * PS)
    assert run.edge_in_cycle(edges, 1) == pytest.approx(decks.clock_rise(0) + 330 * PS)
    with pytest.raises(measure.MeasurementError):
        run.edge_in_cycle(edges, 3)


def test_choose_pi_lands_on_the_code_nearest_the_lock_point():
    delays = (50 + 3.90625 * np.arange(64)) * PS
    instants = [100 * PS, 162.5 * PS, 225 * PS, 37.5 * PS]
    for offset, sign in ((0.8, 1), (-0.8, -1)):
        wanted = 100 + 5 * 3.90625 - offset
        lock_rel = (wanted + 20 * 62.5) * PS - run.TX_START + decks.clock_rise(0)
        code, error, predicted = run.choose_pi(instants, delays, lock_rel)

        # a linear interpolator meets a lock point once a quadrant; every one of them serves
        assert code % 16 == 5
        assert error == pytest.approx(sign * 0.8 * PS, abs=1e-3 * PS)
        assert predicted[0] == pytest.approx((100 + code * 3.90625) * PS)
        assert predicted[2] == pytest.approx((225 + code * 3.90625) * PS)


def received(x, w, lag):
    level = np.array(w[1:]) + np.array(w[:-1])
    hi = np.concatenate([np.zeros(lag, dtype=np.int8), (level == 2).astype(np.int8)])
    lo = np.concatenate([np.ones(lag, dtype=np.int8), (level >= 0).astype(np.int8)])
    return {"hi": hi, "lo": lo}


def test_count_errors_counts_flipped_decisions_after_alignment():
    x = prbs.prbs7(320)
    w = [2 * bit - 1 for bit in prbs.precode(x)]
    streams = received(x, w, 7)
    assert run.count_errors(x, streams) == (0, 320 - run.PREAMBLE, 6)
    streams["lo"][7 + 100] ^= 1
    streams["lo"][7 + 200] ^= 1
    assert run.count_errors(x, streams)[0] == 2


def test_count_errors_counts_hi_above_lo_even_where_the_xor_is_right():
    x = prbs.prbs7(320)
    w = [2 * bit - 1 for bit in prbs.precode(x)]
    streams = received(x, w, 0)
    middle = [n for n in range(run.PREAMBLE + 10, 300) if streams["hi"][n] == 0 and streams["lo"][n] == 1][0]
    streams["hi"][middle], streams["lo"][middle] = 1, 0
    assert run.count_errors(x, streams)[0] == 1


def test_count_errors_fails_on_empty_streams():
    with pytest.raises(measure.MeasurementError):
        run.count_errors(prbs.prbs7(300), {"hi": np.array([], dtype=np.int8), "lo": np.array([], dtype=np.int8)})


DESER_TEXT = """.subckt rx_deser d0 ck_aon w0 clk_1g vdd vss
Xdiv_a div_bt ckn div_a vdd vss rx_deser_dff
Xhi_rt[2] d0 ck_hi hi_r[2] vdd vss rx_deser_dff
Xhi_w3[3] hi_h1[3]
+ clk_1g w0 vdd vss rx_deser_dffn
NPc1 c1 div_bt vdd vdd pmos_lvt l=20n nfin=4 nf=1
.ends
.subckt rx_deser_dff d clk q vdd vss
Xinner d clk q vdd vss rx_deser_dffn
.ends
"""


def test_power_up_holds_every_deserialiser_flop_and_slicer_latch():
    lines = decks.power_up(DESER_TEXT, 0.665)
    assert lines[0] == ".ic v(xslice.ck_aon)=0"
    flops = [line for line in lines if ".xdeser." in line]
    assert flops == [".ic v(xslice.xdeser.xdiv_a.qn)=0.665", ".ic v(xslice.xdeser.xhi_rt[2].qn)=0.665",
                     ".ic v(xslice.xdeser.xhi_w3[3].qn)=0.665"]
    latches = [line for line in lines if "xdeser" not in line and "ck_" not in line and "ckb_" not in line]
    assert len(latches) == 12
    assert ".ic v(xslice.err[3])=0 v(xslice.errb[3])=0.665" in latches


def test_power_up_holds_the_four_slicer_clocks_low_only_with_the_slicers():
    lines = decks.power_up(DESER_TEXT, 0.665)
    assert ".ic v(xslice.ck_i)=0 v(xslice.ckb_i)=0 v(xslice.ck_q)=0 v(xslice.ckb_q)=0" in lines
    alone = decks.power_up(DESER_TEXT, 0.665, top="", latches=False)
    assert not any("ck_i" in line or "ckb_q" in line for line in alone)
    assert alone[0] == ".ic v(ck_aon)=0"


def test_power_up_fails_without_the_deserialiser_or_its_flops():
    with pytest.raises(Exception, match="no rx_deser"):
        decks.power_up(".subckt rx_slicer a b\n.ends\n", 0.7)
    with pytest.raises(Exception, match="no flip-flop"):
        decks.power_up(".subckt rx_deser a b\nNP1 a b vdd vdd pmos_lvt l=20n nfin=1\n.ends\n", 0.7)


def plain_deck(name, files):
    """benches/NAME.sp as ngspice reads it in its run folder, with the written files put in place of their includes."""
    lines = []
    for line in spice.deck_text(name).splitlines():
        words = line.split()
        if words[:1] == [".include"] and words[1] in files:
            lines += files[words[1]].splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def deck_includes(name):
    text = (spice.DECKS / f"{name}.sp").read_text()
    return {line.split()[1] for line in text.splitlines() if line.startswith(".include")}


def test_chain_deck_starts_the_slicer_clocks_low_without_uic():
    codes = decks.Codes(0, 0, {kind: [0] * 4 for kind in decks.TYPES})
    deck = plain_deck("lane_chain", decks.chain_files("ss_cold", codes, run.chain_points([100 * PS]), 300 * PS))
    held = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert held == [".ic v(ck_i)=0 v(ckb_i)=0 v(ck_q)=0 v(ckb_q)=0"]
    assert "uic" not in next(line for line in deck.splitlines() if line.startswith(".tran"))
    assert all(f" {clock} " in deck for clock in decks.SLICER_CLOCKS)


def test_largest_step_is_finer_at_the_fast_process_only():
    assert decks.largest_step("ff") == pytest.approx(2.0 * PS)
    assert decks.largest_step("tt") == pytest.approx(2.5 * PS)
    assert decks.largest_step("ss") == pytest.approx(2.5 * PS)
    with pytest.raises(Exception, match="nokit|no corner"):
        decks.largest_step("nokit")



def test_whole_deck_step_is_finer_at_the_fast_process():
    assert decks.whole_deck_step("ff") == pytest.approx(2.5 * PS)
    assert decks.whole_deck_step("tt") == pytest.approx(5.0 * PS)
    assert decks.whole_deck_step("ss") == pytest.approx(5.0 * PS)
    with pytest.raises(Exception, match="nokit|no corner"):
        decks.whole_deck_step("nokit")

# idle slicer row of the pulse runs

SLICER_TEXT = """.subckt rx_slicer inp inn clk ibias en q qb vdd vss
*.PININFO inp:I inn:I
N1 x1 inp tail1 vss nmos_slvt l=20n
+ nfin=4 nf=1
C1 ibias vss c={50f * cscale}
Cwire_x1 x1 vss {0.15f*wire_scale}
.ends
.subckt rx_other a b
N1 a b 0 0 nmos_lvt l=20n nfin=1 nf=1
.ends
"""


def test_parallel_cell_multiplies_every_device_of_that_cell_only():
    text = decks.parallel_cell(SLICER_TEXT, "rx_slicer", 12)
    lines = text.splitlines()
    assert lines[0] == ".subckt rx_slicer_x12 inp inn clk ibias en q qb vdd vss" and lines[-1] == ".ends"
    assert lines[1:-1] == ["N1 x1 inp tail1 vss nmos_slvt l=20n  nfin=4 nf=1 m=12", "C1 ibias vss c={50f * cscale} m=12",
                           "Cwire_x1 x1 vss {0.15f*wire_scale} m=12"]
    assert "rx_other" not in text and "nmos_lvt" not in text


def test_parallel_cell_fails_on_a_missing_cell_or_a_device_it_cannot_multiply():
    with pytest.raises(Exception, match="no subcircuit rx_slicer"):
        decks.parallel_cell(".subckt rx_other a b\n.ends\n", "rx_slicer", 12)
    with pytest.raises(Exception, match="Xinner"):
        decks.parallel_cell(SLICER_TEXT.replace("Cwire_x1 x1", "Xinner x1 vss rx_other\nCwire_x1 x1"), "rx_slicer", 12)
    with pytest.raises(Exception, match="N1"):
        decks.parallel_cell(SLICER_TEXT.replace("nf=1\nC1", "nf=1 m=2\nC1"), "rx_slicer", 12)


def test_front_deck_loads_the_ctle_with_one_row_on_the_joined_dac_outputs():
    deck = plain_deck("lane_pulse", decks.pulse_files("tt", 6, prbs.pulse_text(t0=run.PULSE_AT), 1e-9))
    slicers = [line for line in deck.splitlines() if line.split()[:1] and line.split()[-1].startswith("rx_slicer")]
    assert slicers == [f"xslicers outp outn 0 0 0 0 0 0 0 0 0 dac_ib 0 q qb {decks.SUPPLY} 0 rx_slicer_x12"]
    bias = next(line for line in deck.splitlines() if line.startswith("xbias"))
    assert bias.split()[5:17] == ["dac_ib"] * 12
    assert deck.count(".subckt rx_slicer_x12 ") == 1


def dac_text(drop=None):
    """A slicer DAC of seven magnitude bits, each through a magnitude and a sign switch to either side."""
    lines = [".subckt rx_slicer inp inn thr[7] thr[6] thr[5] thr[4] thr[3] thr[2] thr[1] thr[0] vdd vss",
             "N30 sgnb thr[7] vdd vdd pmos_lvt l=20n nfin=1 nf=1"]
    for bit in range(7):
        lines += [f"Nmp{bit} xp thr[{bit}] up{bit} vss nmos_lvt l=20n nfin=1 nf=1",
                  f"Nmn{bit} xn thr[{bit}] un{bit} vss nmos_lvt l=20n",
                  f"+ nfin=1 nf=1",
                  f"Nsp{bit} up{bit} sgnb mid{bit} vss nmos_lvt l=20n nfin=1 nf=1",
                  f"Nsn{bit} un{bit} thr[7] mid{bit} vss nmos_lvt l=20n nfin=1 nf=1"]
    lines = [line for line in lines if drop is None or not line.startswith(drop)]
    return "\n".join(lines + [".ends"]) + "\n"


def test_dac_stack_nodes_take_the_side_whose_sign_switch_is_off():
    text = dac_text()
    assert decks.dac_stack_nodes(text, 0) == [f"un{bit}" for bit in range(7)]
    assert decks.dac_stack_nodes(text, 36) == ["un0", "un1", "un3", "un4", "un6"]
    assert decks.dac_stack_nodes(text, 128 + 36) == ["up0", "up1", "up3", "up4", "up6"]
    assert decks.dac_stack_nodes(text, 128) == [f"up{bit}" for bit in range(7)]
    assert decks.dac_stack_nodes(text, 127) == [] and decks.dac_stack_nodes(text, 255) == []


def test_dac_stack_nodes_fail_on_a_missing_switch_cell_or_code():
    with pytest.raises(Exception, match="1 magnitude switches on thr\\[3\\]"):
        decks.dac_stack_nodes(dac_text("Nmn3 "), 0)
    with pytest.raises(Exception, match="un5 has 0 sign switches"):
        decks.dac_stack_nodes(dac_text("Nsn5 "), 0)
    with pytest.raises(Exception, match="no rx_slicer"):
        decks.dac_stack_nodes(SLICER_TEXT.replace("rx_slicer", "rx_other"), 0)
    for code in (-1, 256):
        with pytest.raises(Exception, match="8-bit"):
            decks.dac_stack_nodes(dac_text(), code)


def test_front_deck_starts_every_floating_dac_node_of_the_idle_row_at_zero():
    deck = plain_deck("lane_pulse", decks.pulse_files("ss_cold", 1, prbs.pulse_text(t0=run.PULSE_AT), 1e-9))
    held = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert held == [f".ic v(xslicers.nn{bit})=0" for bit in range(7)]
    assert "uic" not in deck.split(".tran", 1)[1].splitlines()[0]


# pulse runs on a shortened channel line

def test_channel_text_sets_only_the_line_delay():
    text = decks.channel_text(0.2e-9)
    assert decks.line_delay(text) == pytest.approx(0.2e-9)
    assert decks.line_delay() > 0.2e-9
    assert text.replace("2.000000e-10", "X") != decks.CHANNEL.read_text()
    assert len(text.splitlines()) == len(decks.CHANNEL.read_text().splitlines())


def test_line_delay_fails_without_exactly_one_line():
    with pytest.raises(Exception, match="0 ideal delay lines"):
        decks.line_delay(".subckt channel a b\nr1 a b 50\n.ends\n")
    with pytest.raises(Exception, match="2 ideal delay lines"):
        decks.line_delay("t1 a 0 b 0 z0=50 td=1n\nt2 b 0 c 0 z0=50 td=1n\n")


# threshold search windows

# aperture vernier

def test_vernier_toggles_are_in_time_order_with_alternate_levels():
    targets = {0: [100 * PS, 350 * PS], 1: [162.5 * PS, 412.5 * PS]}
    toggles = run.vernier_toggles(targets)
    assert [round(time / PS, 1) for time, _, _ in toggles] == [100.0, 162.5, 350.0, 412.5]
    assert [phase for _, phase, _ in toggles] == [0, 1, 0, 1]
    assert [level for _, _, level in toggles] == [1, 0, 1, 0]


def test_vernier_toggles_too_close_fail():
    with pytest.raises(measure.MeasurementError):
        run.vernier_toggles({0: [100 * PS], 1: [110 * PS]})


def vernier_record(apertures, offsets, vdd=0.7, invert=False):
    """Phase p's clock rising 85 ps + p UI into each bench cycle, one toggle a UI, and ideal error slicers."""
    t = np.arange(0, 2.5e-9, 0.25 * PS)
    firsts = [decks.clock_rise(0) + 85 * PS + p * run.UI for p in range(4)]
    clocks = np.column_stack([vdd * ((t >= first) & (np.mod(t - first, run.PERIOD) < run.PERIOD / 2)) for first in firsts])
    targets = {p: [firsts[p] + (1 + k) * run.PERIOD + offset for k, offset in enumerate(offsets[p])] for p in range(4)}
    toggles = run.vernier_toggles(targets)
    v = np.full_like(t, -0.15)
    for time, _, new in toggles:
        v += np.clip((t - time) / (10 * PS) + 0.5, 0, 1) * (0.3 if new else -0.3)
    decisions = np.zeros((t.size, 4))
    for p in range(4):
        for edge in firsts[p] + run.PERIOD * np.arange(10):
            sampled = np.interp(edge + apertures[p], t, v) > 0
            decisions[(t >= edge + 40 * PS) & (t < edge + run.PERIOD + 40 * PS), p] = vdd * (sampled != invert)
    return t, v, clocks, decisions, toggles


def test_vernier_trials_time_each_crossing_from_its_own_edge():
    apertures = [17 * PS, 18 * PS, 19 * PS, 16 * PS]
    offsets = {p: [10 * PS, 14 * PS, 17.5 * PS, 21 * PS, 25 * PS] for p in range(4)}
    t, v, clocks, decisions, toggles = vernier_record(apertures, offsets)
    trials = run.vernier_trials(t, v, clocks, decisions, toggles, 0.0, [18 * PS] * 4, 0.7)
    assert len(trials) == 20
    for p in range(4):
        found, caught = run.phase_trials(trials, p)
        assert found == pytest.approx(offsets[p], abs=0.3 * PS)
        assert caught == [offset < apertures[p] for offset in offsets[p]]
        low, high = run.aperture_bracket(found, caught)
        assert low < apertures[p] < high


def test_vernier_trials_with_inverted_decisions_do_not_bracket():
    offsets = {p: [10 * PS, 14 * PS, 17.5 * PS, 21 * PS, 25 * PS] for p in range(4)}
    t, v, clocks, decisions, toggles = vernier_record([17 * PS] * 4, offsets, invert=True)
    trials = run.vernier_trials(t, v, clocks, decisions, toggles, 0.0, [18 * PS] * 4, 0.7)
    with pytest.raises(measure.MeasurementError):
        run.aperture_bracket(*run.phase_trials(trials, 0))


def test_vernier_trials_fail_where_the_record_ends_before_a_decision():
    offsets = {p: [10 * PS, 14 * PS, 17.5 * PS, 21 * PS, 25 * PS] for p in range(4)}
    t, v, clocks, decisions, toggles = vernier_record([17 * PS] * 4, offsets)
    keep = t < toggles[-1][0] + 60 * PS
    with pytest.raises(measure.MeasurementError, match="record ends"):
        run.vernier_trials(t[keep], v[keep], clocks[keep], decisions[keep], toggles, 0.0, [18 * PS] * 4, 0.7)


def test_vernier_trials_match_an_early_crossing_to_its_own_edge():
    # a crossing 50 ps ahead of its edge lies 68 ps from the guessed aperture, beyond a quarter period
    offsets = {p: [-50 * PS, -40 * PS, 10 * PS, 25 * PS] for p in range(4)}
    t, v, clocks, decisions, toggles = vernier_record([17 * PS] * 4, offsets)
    trials = run.vernier_trials(t, v, clocks, decisions, toggles, 0.0, [18 * PS] * 4, 0.7)
    for p in range(4):
        found, caught = run.phase_trials(trials, p)
        assert found == pytest.approx(offsets[p], abs=0.3 * PS)
        # the 50 ps trial may be overwritten by the next toggle before the aperture, so it is not judged
        assert caught[1:] == [True, True, False]


def test_vernier_trials_fail_where_no_edge_lies_near_a_crossing():
    offsets = {p: [-110 * PS, 10 * PS] for p in range(4)}
    t, v, clocks, decisions, toggles = vernier_record([17 * PS] * 4, offsets)
    with pytest.raises(measure.MeasurementError, match="no clock edge near"):
        run.vernier_trials(t, v, clocks, decisions, toggles, 0.0, [18 * PS] * 4, 0.7)


def staggered_trials(apertures, spacing=12 * PS):
    """Coarse trials of four phases, staggered by a quarter spacing, caught where they come before the aperture."""
    trials = []
    for phase, aperture in enumerate(apertures):
        for k in range(5):
            offset = (k - 2) * spacing + phase * spacing / 4 + 18 * PS
            trials.append((phase, 0.0, offset, offset < aperture))
    return trials


def test_fine_windows_narrow_to_the_pooled_bracket():
    apertures = [17.5 * PS, 17.8 * PS, 18.2 * PS, 17.2 * PS]
    for low, high in run.fine_windows(staggered_trials(apertures)):
        assert high - low <= 3 * PS + 2 * run.PHASE_SPREAD
    for aperture, (low, high) in zip(apertures, run.fine_windows(staggered_trials(apertures))):
        assert low < aperture < high


def test_fine_windows_keep_each_bracket_where_the_phases_do_not_pool():
    trials = staggered_trials([12 * PS, 24 * PS, 18 * PS, 18 * PS])
    windows = run.fine_windows(trials)
    for phase, window in enumerate(windows):
        assert window == pytest.approx(run.aperture_bracket(*run.phase_trials(trials, phase)))


def test_aperture_bracket_in_either_order():
    offsets = [10 * PS, 14 * PS, 18 * PS, 22 * PS]
    caught = [True, True, False, False]
    assert run.aperture_bracket(offsets, caught) == pytest.approx((14 * PS, 18 * PS))
    assert run.aperture_bracket(offsets[::-1], caught[::-1]) == pytest.approx((14 * PS, 18 * PS))


@pytest.mark.parametrize("offsets, caught", [
    ([10 * PS, 20 * PS], [True, True]),
    ([10 * PS, 20 * PS], [False, False]),
    ([10 * PS, 20 * PS], [False, True]),
    ([10 * PS, 20 * PS], [1, 0]),
    ([10 * PS, float("nan")], [True, False]),
    ([10 * PS], [True, False]),
    ([], []),
])
def test_aperture_bracket_fails_on_garbled_trials(offsets, caught):
    with pytest.raises(measure.MeasurementError):
        run.aperture_bracket(offsets, caught)


# block record and deck timing

def duobinary_pulse(t0=1.4e-9):
    t = np.arange(0.9e-9, 2.2e-9, 0.5 * PS)
    pulse = 80 * (np.sinc((t - t0) / run.UI) + np.sinc((t - t0) / run.UI - 1))
    return t, pulse


def blocks_record():
    t, pulse = duobinary_pulse()
    return {"corner": "tt", "pulses": {5: (t, pulse)}, "pulse_at_s": 0.05e-9, "dac_table_mv": {-64: -120.0, 0: 0.0, 64: 120.0},
            "pi_delays_ps": list(50 + 3.90625 * np.arange(64)), "instants_ps": [100.0, 162.5, 225.0, 37.5],
            "chain_code": 0, "tx_start_s": run.TX_START, "aperture_offsets_ps": [18.0] * 4, "cpu_s": 1.0,
            "pulse_fit": {"symbols": 40, "burst_cpu_s": 0.5}}


@pytest.mark.parametrize("pi_code", [0, 3, 9])
def test_deck_timing_puts_symbol_zero_on_the_sampling_instant_of_the_code(pi_code):
    blocks = blocks_record()
    codes = decks.Codes(5, pi_code, {kind: [0] * 4 for kind in decks.TYPES})
    lock_rel, first = run.deck_timing(blocks, codes)
    assert lock_rel == pytest.approx(1.4e-9 - 0.05e-9, abs=0.05 * PS)
    phase0 = decks.clock_rise(0) + (100 + 3.90625 * pi_code) * PS
    assert abs(first - (run.TX_START + lock_rel)) <= run.UI / 2
    assert (first - phase0) / run.UI == pytest.approx(round((first - phase0) / run.UI), abs=1e-6)


def test_deck_timing_fails_on_a_foreign_record():
    blocks = blocks_record()
    with pytest.raises(measure.MeasurementError):
        run.deck_timing(blocks, decks.Codes(4, 0, {kind: [0] * 4 for kind in decks.TYPES}))
    blocks["tx_start_s"] = 0.0
    with pytest.raises(measure.MeasurementError):
        run.deck_timing(blocks, decks.Codes(5, 0, {kind: [0] * 4 for kind in decks.TYPES}))


def test_block_record_survives_a_round_trip(tmp_path):
    blocks = blocks_record()
    run.save_blocks(blocks, tmp_path / "blocks.json")
    back = run.load_blocks(tmp_path / "blocks.json")
    assert back["dac_table_mv"] == blocks["dac_table_mv"]
    assert np.array_equal(back["pulses"][5][1], blocks["pulses"][5][1])
    assert back["instants_ps"] == blocks["instants_ps"]


def test_block_record_missing_or_short_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        run.load_blocks(tmp_path / "none.json")
    (tmp_path / "short.json").write_text('{"corner": "tt"}')
    with pytest.raises(measure.MeasurementError, match="no chain_code"):
        run.load_blocks(tmp_path / "short.json")


def test_lane_sends_enough_symbols_for_the_compared_bits():
    x, w, stop = run.lane_symbols(1.35e-9)
    assert stop == pytest.approx(run.TX_START + 1.35e-9 + run.LANE_SYMBOLS * run.UI)
    assert len(x) == len(w) == run.LANE_SYMBOLS
    assert x == prbs.prbs7(len(x)) and w == prbs.precode(x)
    assert run.LANE_SYMBOLS >= 254 + run.PREAMBLE + run.WORD_BITS * (run.SETTLE_WORDS + 1)


# codes for the deck action

def deck_args(*pairs):
    given = dict(codes=None, ctle=None, pi=None, hi=None, lo=None, err=None)
    given.update(zip(pairs[::2], pairs[1::2]))
    return cli.given_codes(argparse.Namespace(**given))


def test_deck_codes_from_the_command_line():
    codes = deck_args("ctle", 5, "pi", 0, "hi", [42], "lo", [170, 171, 170, 169], "err", [0])
    assert (codes.ctle, codes.pi) == (5, 0)
    assert codes.thresholds == {"hi": [42] * 4, "lo": [170, 171, 170, 169], "err": [0] * 4}


def test_deck_codes_from_a_run_record(tmp_path):
    path = tmp_path / "lane.json"
    path.write_text('{"codes": {"ctle_code": 7, "pi_code": 57, "thr_hi": [33, 33, 33, 33], "thr_lo": [161, 161, 161, 161], "thr_err": [0, 0, 0, 0]}}')
    codes = deck_args("codes", str(path))
    assert (codes.ctle, codes.pi, codes.thresholds["lo"]) == (7, 57, [161] * 4)


@pytest.mark.parametrize("pairs", [
    ("ctle", 5, "pi", 0, "hi", [42], "lo", [170]),
    ("ctle", 8, "pi", 0, "hi", [42], "lo", [170], "err", [0]),
    ("ctle", 5, "pi", 64, "hi", [42], "lo", [170], "err", [0]),
    ("ctle", 5, "pi", 0, "hi", [42, 42], "lo", [170], "err", [0]),
    ("ctle", 5, "pi", 0, "hi", [256], "lo", [170], "err", [0]),
])
def test_deck_codes_that_are_missing_or_out_of_range_fail(pairs):
    with pytest.raises(ValueError):
        deck_args(*pairs)


def test_deck_codes_file_without_a_code_fails(tmp_path):
    path = tmp_path / "codes.json"
    path.write_text('{"ctle_code": 5, "pi_code": 0, "thr_hi": [42], "thr_lo": [170]}')
    with pytest.raises(ValueError, match="thr_err"):
        deck_args("codes", str(path))


def test_pulse_record_is_half_the_swing_from_the_operating_point_and_must_reach_its_stop(tmp_path):
    stop = run.pulse_stop()
    assert stop > run.PULSE_AT + 3 * decks.line_delay()
    t = np.linspace(0.0, stop, 400)
    outp, outn = 0.45 + 0.01 + 0.05 * (t > 1e-9), 0.45 - 0.05 * (t > 1e-9)
    np.savetxt(tmp_path / "waves.dat", np.column_stack([t, outp, outn]), header="time outp outn", comments="")
    _, v = run.pulse_record(tmp_path)
    assert v[0] == 0.0 and v[-1] == pytest.approx(50.0)
    np.savetxt(tmp_path / "waves.dat", np.column_stack([t, outp, outn])[t < stop - 0.5e-9], header="time outp outn", comments="")
    with pytest.raises(measure.MeasurementError):
        run.pulse_record(tmp_path)


def test_whole_deck_runs_once_more_at_a_finer_step_only_where_the_step_got_too_small(tmp_path, monkeypatch):
    steps = []

    def simulate(name, folder, files, failures):
        assert name == "lane"
        steps.append(float(files["tran.spice"].split()[1]))
        (Path(folder) / "run.log").write_text(f"try {len(steps)}\n")
        if len(steps) <= failures:
            raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 9.3e-11")
        np.savetxt(Path(folder) / "waves.dat", np.zeros((4, len(run.lane_saves()) + 1)),
                   header=" ".join(["time", *run.lane_saves()]), comments="")

    Path(tmp_path / "lane").mkdir()
    codes = decks.Codes(5, 0, {kind: [0] * 4 for kind in decks.TYPES})
    monkeypatch.setattr(decks, "lane_files", lambda corner, codes, source, stop, step, awake=True: {"tran.spice": decks.tran_text(step, stop)})
    monkeypatch.setattr(run, "simulate", lambda name, folder, files, corner: simulate(name, folder, files, 1))
    *_, step = run.lane_run("ff", codes, tmp_path, 1.35e-9)
    assert steps == pytest.approx([2.0e-12, 1.8e-12]) and step == pytest.approx(1.8e-12)
    assert (tmp_path / "lane" / "stopped.log").read_text() == "try 1\n"
    steps.clear()
    *_, step = run.lane_run("ff", codes, tmp_path, 1.35e-9, step=5e-12)
    assert steps == pytest.approx([5e-12, 4.5e-12]) and step == pytest.approx(4.5e-12)
    steps.clear()
    monkeypatch.setattr(run, "simulate", lambda name, folder, files, corner: simulate(name, folder, files, 2))
    with pytest.raises(spice.SimulationError):
        run.lane_run("ff", codes, tmp_path, 1.35e-9)
    assert len(steps) == 2

    def broken(name, folder, files, corner):
        raise spice.SimulationError("op failed")
    monkeypatch.setattr(run, "simulate", broken)
    with pytest.raises(spice.SimulationError, match="op failed"):
        run.lane_run("tt", codes, tmp_path, 1.35e-9)


def test_isolated_pulses_read_back_as_written(tmp_path):
    record = {"5": {"pulse": [[0.0, 1e-12, 2e-12], [0.0, 40.0, 10.0]], "residual_mv": 3.5},
              "6": {"pulse": [[0.0, 1e-12], [0.0, 25.0]], "residual_mv": 2.0}}
    (tmp_path / run.ISOLATED).write_text(json.dumps(record))
    found = run.isolated_pulses(tmp_path)
    assert sorted(found) == [5, 6]
    (t, mv), figures = found[5]
    assert list(t) == [0.0, 1e-12, 2e-12] and list(mv) == [0.0, 40.0, 10.0]
    assert figures["residual_mv"] == 3.5 and found[6][1]["residual_mv"] == 2.0


def test_isolated_pulses_missing_or_garbled_fail(tmp_path):
    with pytest.raises(measure.MeasurementError):
        run.isolated_pulses(tmp_path)
    (tmp_path / run.ISOLATED).write_text('{"5": {"residual_mv": 3.5}}')
    with pytest.raises(measure.MeasurementError):
        run.isolated_pulses(tmp_path)
    (tmp_path / run.ISOLATED).write_text("not json")
    with pytest.raises(measure.MeasurementError):
        run.isolated_pulses(tmp_path)


def test_step_option_refuses_a_step_that_is_not_positive(capsys):
    for given in ("0", "-2.5"):
        with pytest.raises(SystemExit):
            cli.main(["deck", "--corner", "ff", "--codes", "missing.json", "--step", given])
        assert "--step takes a positive time" in capsys.readouterr().err


# plain decks

LANE_CODES = decks.Codes(5, 43, {"hi": [37, 37, 36, 35], "lo": [164, 165, 165, 166], "err": [0, 2, 129, 131]})


def test_tran_file_keeps_the_digits_of_the_tran_line():
    assert decks.tran_text(5e-12, 2.00301e-8) == ".tran 5.000e-12 2.0030e-08\n"


def test_every_include_of_the_lane_decks_is_written(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "DEFAULTS", tmp_path)
    run.write_defaults()
    for name in ("lane", "lane_pulse", "lane_chain"):
        wanted = {include.replace(f"../build/bench/{name}/", "") for include in deck_includes(name)}
        assert all(include.startswith(f"../build/bench/{name}/") for include in deck_includes(name))
        assert wanted == {path.name for path in (tmp_path / name).iterdir()}
    assert (tmp_path / "lane" / "tran.spice").read_text().startswith(".tran 5.000e-12 ")
    assert (tmp_path / "lane" / "corner.spice").read_text().endswith(".param wire_scale=1\n")


def test_lane_deck_writes_the_vectors_that_the_lane_reads():
    deck = spice.deck_text("lane")
    written = next(line for line in deck.splitlines() if line.startswith("wrdata "))
    assert written.split()[2:] == run.lane_saves()
    saved = [word for line in deck.splitlines() if line.startswith(".save") for word in line.split()[1:]]
    assert saved == run.lane_saves()
    chain = next(line for line in spice.deck_text("lane_chain").splitlines() if line.startswith("wrdata "))
    assert chain.split()[2:] == run.CHAIN_SAVES


def test_lane_codes_tie_awake_and_every_code_input():
    source = prbs.source_text([1, 0, 1], t0=run.TX_START)
    ports = decks.slice_ports()
    for awake, level in ((True, decks.SUPPLY), (False, "0")):
        files = decks.lane_files("tt", LANE_CODES, source, 2e-9, 5e-12, awake=awake)
        nodes = files["codes.spice"].split()[1:-1]
        assert len(nodes) == len(ports)
        tied = dict(zip(ports, nodes))
        assert tied["awake"] == level and tied["en"] == decks.SUPPLY
        # ctle code 5, and phase 3's hi threshold 35
        assert [tied[f"ctle_code[{bit}]"] for bit in (2, 1, 0)] == [decks.SUPPLY, "0", decks.SUPPLY]
        assert [tied[f"thr_hi3[{bit}]"] for bit in range(6)] == [decks.SUPPLY, decks.SUPPLY, "0", "0", "0", decks.SUPPLY]
        assert files["stimulus.spice"].count(" pwl(") == 6


def test_lane_deck_without_one_of_its_files_fails(tmp_path):
    files = decks.lane_files("tt", LANE_CODES, prbs.source_text([1, 0], t0=run.TX_START), 1e-9, 5e-12)
    del files["state.spice"]
    with pytest.raises(spice.SimulationError, match="state.spice"):
        spice.run_deck("lane", tmp_path, files, corner="tt")


# supply power in idle

def test_power_window_is_two_whole_words_after_the_arrival_and_the_power_up_words():
    start, end = run.power_window(1.65e-9, 1.65e-9 + run.IDLE_SYMBOLS * run.UI)
    assert start == pytest.approx(decks.clock_rise(8)) and end - start == pytest.approx(2e-9)
    start, end = run.power_window(2.3e-9, 5e-9)
    assert start == pytest.approx(decks.clock_rise(9)) and end == pytest.approx(decks.clock_rise(17))
    with pytest.raises(measure.MeasurementError, match="whole words"):
        run.power_window(1.65e-9, 4.0e-9)


def test_supply_power_over_whole_periods_has_a_known_answer():
    t = np.linspace(0, 5e-9, 50001)
    # 2 mA with a ripple of one bench clock period, which whole periods cancel
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * (t - decks.CLOCK_START) / run.PERIOD)
    assert run.supply_power_mw(t, current, 0.7, decks.clock_rise(2), decks.clock_rise(10)) == pytest.approx(1.4, rel=1e-4)
    half = run.supply_power_mw(t, current, 0.7, decks.clock_rise(2), decks.clock_rise(2) + run.PERIOD / 2)
    assert half == pytest.approx(1.4 + 0.7 * 2 / np.pi, rel=1e-3)


def test_supply_power_with_a_swapped_sign_or_a_missing_record_fails():
    t = np.linspace(0, 5e-9, 5001)
    with pytest.raises(measure.MeasurementError, match="reversed"):
        run.supply_power_mw(t, -2e-3 * np.ones_like(t), 0.7, 1e-9, 3e-9)
    with pytest.raises(measure.MeasurementError):
        run.supply_power_mw(np.array([]), np.array([]), 0.7, 1e-9, 3e-9)
    with pytest.raises(measure.MeasurementError):
        run.supply_power_mw(t, 2e-3 * np.ones_like(t), 0.7, 1e-9, 6e-9)


def test_idle_runs_the_same_deck_with_awake_low_and_high(tmp_path, monkeypatch):
    awake_at = decks.slice_ports().index("awake")
    runs = {}

    def simulate(name, folder, files, corner):
        assert name == "lane"
        awake = files["codes.spice"].split()[1 + awake_at] == decks.SUPPLY
        stop = float(files["tran.spice"].split()[2])
        runs[Path(folder).name] = (awake, stop)
        t = np.linspace(0, stop, 2001)
        data = np.zeros((t.size, len(run.lane_saves()) + 1))
        data[:, 0] = t
        data[:, 4] = -(5e-3 if awake else 1e-3)
        np.savetxt(Path(folder) / "waves.dat", data, header=" ".join(["time", *run.lane_saves()]), comments="")

    monkeypatch.setattr(run, "simulate", simulate)
    monkeypatch.setattr(spice, "cells", lambda names=None: DESER_TEXT)
    for name in ("idle", "active"):
        (tmp_path / "idle" / name).mkdir(parents=True)
    results, log = run.idle("tt", LANE_CODES, tmp_path, blocks=dict(blocks_record(), pulses={5: duobinary_pulse(1.4e-9 + 1.35e-9)}))
    assert runs["idle"][0] is False and runs["active"][0] is True
    assert runs["idle"][1] == runs["active"][1] == pytest.approx(log["arrival_ps"] * 1e-12 + run.IDLE_SYMBOLS * run.UI)
    assert results["idle_power_mw"] == pytest.approx(0.7) and results["active_power_mw"] == pytest.approx(3.5)
    assert results["idle_to_active_ratio"] == pytest.approx(0.2)
    assert json.loads((tmp_path / "idle" / "idle.json").read_text())["results"] == pytest.approx(results)


def test_idle_action_without_codes_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cli.main(["idle", "--corner", "tt"]) == 1
    assert "lane.json" in capsys.readouterr().err


def test_chain_stimulus_mirrors_the_slicer_input_about_its_common_mode():
    files = decks.chain_files("tt", run.chain_codes(), run.chain_points([100 * PS]), 300 * PS)
    lines = files["stimulus.spice"].splitlines()
    p = next(line for line in lines if line.startswith("vdatap "))
    n = next(line for line in lines if line.startswith("vdatan "))
    assert p == "vdatap outp_src 0 pwl(0.000000e+00 0.375 8.750000e-11 0.375 1.125000e-10 0.525)"
    assert n == "vdatan outn_src 0 pwl(0.000000e+00 0.525 8.750000e-11 0.525 1.125000e-10 0.375)"
    assert "rvdatap outp_src outp 180" in lines and "rvdatan outn_src outn 180" in lines
    assert sum(line.startswith(("vck", "rck")) for line in lines) == 8
    assert files["tran.spice"] == ".tran 2.500e-12 3.0000e-10\n"
