import re

import numpy as np
import pytest

from benches import deser
from benchlib import spice

PS = 1e-12


def test_compare_finds_a_clean_placement_and_counts_a_flipped_bit():
    sent = deser.patterns(12)
    words = {kind: [int(sum(int(bit) << k for k, bit in enumerate(sent[kind][16 * n + 16:16 * n + 32])))
                    for n in range(2)] for kind in deser.KINDS}
    assert deser.compare(words, sent) == (0, 6, 16)
    words["lo"][1] ^= 1 << 5
    assert deser.compare(words, sent) == (1, 6, 16)


def test_compare_rejects_ragged_or_unreadable_words():
    sent = deser.patterns(12)
    with pytest.raises(ValueError):
        deser.compare({"hi": [1, 2], "lo": [1], "err": [1, 2]}, sent)
    with pytest.raises(ValueError):
        deser.compare({"hi": [-1], "lo": [-1], "err": [-1]}, sent)


def test_prbs7_period_and_balance():
    bits = deser.patterns(64)["hi"][:254]
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64


def test_crossings_find_rising_and_falling():
    time = np.arange(0, 1001) * PS
    value = np.where((time > 200 * PS) & (time < 600 * PS), 1.0, 0.0)
    assert deser.crossings(time, value, 0.5)[0] == pytest.approx(200.5 * PS)
    assert deser.crossings(time, value, 0.5, False)[0] == pytest.approx(599.5 * PS)
    with pytest.raises(ValueError):
        deser.crossings(time, value[:-1], 0.5)


def test_setup_time_is_the_last_offset_within_ten_percent():
    offsets = np.array([50, 40, 30, 20, 10, 0]) * PS
    delays = [60 * PS, 60 * PS, 62 * PS, 65 * PS, 80 * PS, None]
    assert deser.setup_time(offsets, delays) == pytest.approx(20 * PS)
    assert deser.setup_time(offsets, [60 * PS] * 4 + [None, None]) == pytest.approx(20 * PS)


@pytest.mark.parametrize("offsets, delays", [([0, 10, 20], [1, 1, 1]), ([20, 10, 0], [None, 1, 1]),
                                             ([20, 10], [1, 1])])
def test_setup_time_rejects_bad_sweeps(offsets, delays):
    with pytest.raises(ValueError):
        deser.setup_time(np.array(offsets) * PS, delays)


def test_capture_delays_mark_a_late_output():
    time = np.arange(0, 1001) * PS
    edges = np.array([100, 350, 600]) * PS
    prompt = np.where(time > 160 * PS, 0.7, 0.0)
    late = np.where(time > 400 * PS, 0.7, 0.0)
    delays = deser.capture_delays(edges, ([time, time], [prompt, late]), [edges[0], edges[0]])
    assert delays[0] == pytest.approx(60.5 * PS)
    assert delays[1] is None


def test_retiming_slack_takes_the_worst_in_either_order():
    capture = np.array([0, 250, 500, 750]) * PS
    data = np.array([45, 320]) * PS
    assert deser.retiming_slack(data, capture, 10 * PS) == pytest.approx(170 * PS)
    assert deser.retiming_slack(data[::-1], capture, 10 * PS) == pytest.approx(170 * PS)
    with pytest.raises(ValueError):
        deser.retiming_slack([800 * PS], capture, 10 * PS)


def test_phases_0_and_3_are_retimed_on_the_falling_edge():
    rises, falls = np.array([45, 295]) * PS, np.array([170, 420]) * PS
    setup = {"r": 17 * PS, "f": 12 * PS}
    for phase, edges, margin in ((0, falls, 12), (1, rises, 17), (2, rises, 17), (3, falls, 12)):
        found, need = deser.capture(phase, rises, falls, setup)
        assert np.array_equal(found, edges) and need == margin * PS
    # a phase-0 decision 45 ps after the sampling edge meets the falling edge, not the racing rising one
    edges, need = deser.capture(0, rises, falls, setup)
    assert deser.retiming_slack([45.5 * PS], edges, need) == pytest.approx(112.5 * PS)
    assert deser.hold_margin([295.5 * PS], edges) == pytest.approx(125.5 * PS)


def test_hold_margin_takes_the_worst_in_either_order():
    capture = np.array([0, 250, 500]) * PS
    data = np.array([45, 280]) * PS
    assert deser.hold_margin(data, capture) == pytest.approx(30 * PS)
    assert deser.hold_margin(data[::-1], capture) == pytest.approx(30 * PS)
    with pytest.raises(ValueError):
        deser.hold_margin([-5 * PS], capture)


def test_read_words_bit_zero_first_and_mid_level_is_unreadable():
    time = np.array([0.0, 1e-9])
    bits = [np.full(2, 0.7), np.zeros(2), np.full(2, 0.7)]
    assert deser.read_words(time, bits, [0.5e-9], 0.7) == [0b101]
    bits[1] = np.full(2, 0.35)
    assert deser.read_words(time, bits, [0.5e-9], 0.7) == [-1]
    with pytest.raises(ValueError):
        deser.read_words(time, [], [0.5e-9], 0.7)


def test_word_delay_is_signed_from_the_nearest_falling_edge():
    falls = np.array([0, 1000]) * PS
    assert deser.word_delays(falls, np.array([30, 990]) * PS) == pytest.approx((-10 * PS, 30 * PS))
    assert deser.word_delays(falls, np.array([990, 30]) * PS) == pytest.approx((-10 * PS, 30 * PS))
    with pytest.raises(ValueError):
        deser.word_delays(falls, [])


def pack(bits):
    return [int(sum(int(bit) << index for index, bit in enumerate(bits[16 * k:16 * k + 16])))
            for k in range(len(bits) // 16)]


def test_compare_finds_the_word_alignment_and_counts_errors():
    sent = deser.patterns(40)
    words = {kind: pack(sent[kind][8:8 + 16 * 5]) for kind in deser.KINDS}
    assert deser.compare(words, sent) == (0, 15, 8)
    words["lo"][2] ^= 1 << 7
    words["err"][3] = -1
    assert deser.compare(words, sent) == (2, 15, 8)
    with pytest.raises(ValueError):
        deser.compare({kind: [-1] * 5 for kind in deser.KINDS}, sent)


NETLIST = """.subckt rx_deser a b ck q vdd vss
Xa a ck q1 vdd vss rx_deser_dff
Xb q1 ck q vdd vss rx_deser_dffn
Xc q1 ck q2 vdd vss rx_deser_dffn
NP1 b a vdd vdd pmos_lvt l=20n nfin=2 nf=1
.ends
.subckt rx_deser_dff d clk q vdd vss
NP1 q d vdd vdd pmos_lvt l=20n nfin=2 nf=1
NN1 q d vss vss nmos_lvt l=20n nfin=2 nf=1
Cwire_x x vss 0.15f
.ends
.subckt rx_deser_dffn d clk q vdd vss
NP1 q d vdd vdd pmos_lvt l=20n nfin=2 nf=1
NN1 q d x vss nmos_lvt l=20n nfin=2 nf=1
NN2 x clk vss vss nmos_lvt l=20n nfin=2 nf=1
.ends
.subckt other d q vss
Xd d ck q vdd vss rx_deser_dff
.ends
"""


def test_flop_count_reads_only_the_deserialiser():
    assert deser.flop_count(NETLIST) == 3
    with pytest.raises(ValueError):
        deser.flop_count(NETLIST.replace(".subckt rx_deser a", ".subckt rx_other a"))


def test_power_up_holds_the_clock_low_and_every_keeper_high():
    names = deser.flop_names(NETLIST.replace("Xc q1 ck q2", "Xc q1 ck\n+ q2"))
    assert names == ["xa", "xb", "xc"]
    lines = deser.power_up([f"xdut.{name}" for name in names], 0.665)
    assert lines == [".ic v(ck_aon)=0", ".ic v(xdut.xa.qn)=0.665", ".ic v(xdut.xb.qn)=0.665", ".ic v(xdut.xc.qn)=0.665"]
    assert deser.power_up(["xr0"], 0.735, "ck")[0] == ".ic v(ck)=0"
    with pytest.raises(ValueError):
        deser.power_up([], 0.7)


def test_transistor_count_expands_subcircuits():
    assert deser.transistor_count(NETLIST) == 1 + 2 + 3 + 3
    assert deser.transistor_count(NETLIST, "other") == 2
    with pytest.raises(ValueError):
        deser.transistor_count(NETLIST.replace("rx_deser_dffn d", "rx_deser_gone d"))


def test_pin_capacitance_of_a_known_rc():
    step = 0.1 * PS
    time = np.arange(0, 2000 * PS, step)
    source = np.where((time % deser.PERIOD) < deser.PERIOD / 2, 0.7, 0.0)
    ohm, cap = 50.0, 10e-15
    pin = np.zeros_like(time)
    for k in range(1, time.size):
        pin[k] = pin[k - 1] + step * (source[k - 1] - pin[k - 1]) / (ohm * cap)
    found = deser.pin_capacitance(time, source, pin, ohm, 0.7, 300 * PS, 2000 * PS)
    assert found == pytest.approx(cap, rel=0.03)
    assert deser.pin_capacitance(time, source, pin, 2 * ohm, 0.7, 300 * PS, 2000 * PS) == pytest.approx(cap / 2, rel=0.03)
    with pytest.raises(ValueError):
        deser.pin_capacitance(time, source, pin, ohm, 0.7, 1900 * PS, 2000 * PS)


# plain decks

def test_every_include_of_each_deck_is_written(monkeypatch):
    monkeypatch.setattr(spice, "cells", lambda names=None: NETLIST)
    written = {"deser": {"stimulus.spice", "powerup.spice"}, "deser_op": {"powerup.spice"}, "deser_setup": set(),
               "deser_slicers": {"stimulus.spice"}}
    for name in deser.DECKS:
        text = (deser.ROOT / "benches" / f"{name}.sp").read_text()
        wanted = set(re.findall(rf"(?m)^\.include \.\./build/bench/{name}/(\S+)$", text))
        assert wanted == {"corner.spice", "cells.spice"} | written[name], name
        assert "wire_scale=" not in text


def test_data_sources_follow_each_phase_of_the_pattern():
    sent = {kind: np.zeros(16, dtype=np.uint8) for kind in deser.KINDS}
    sent["lo"][4 + 2] = 1
    lines = deser.data_sources(sent, 0.7).splitlines()
    assert [line.split()[0] for line in lines] == [f"Vd_{kind}{phase}" for kind in deser.KINDS for phase in range(4)]
    # cycle 1, phase 2 rises 45 ps after its sampling instant at 1.375 ns; the rest stay low
    assert lines[6] == "Vd_lo2 s_lo2 0 pwl(0.00p 0.0000 1412.50p 0.0000 1427.50p 0.7000 1662.50p 0.7000 1677.50p 0.0000)"
    assert lines[5] == "Vd_lo1 s_lo1 0 pwl(0.00p 0.0000)"


def test_slicer_input_flips_sign_every_cycle_about_the_common_mode():
    lines = deser.slicer_input("tt", 0.022).splitlines()
    plus = np.array([float(word.rstrip("p")) for word in lines[0].split("pwl(")[1].rstrip(")").split()]).reshape(-1, 2)
    minus = np.array([float(word.rstrip("p")) for word in lines[1].split("pwl(")[1].rstrip(")").split()]).reshape(-1, 2)
    assert np.allclose(plus[:, 1] + minus[:, 1], 2 * 0.45)
    assert plus[0, 1] - minus[0, 1] == pytest.approx(0.022)
    assert plus[1:3, 0] == pytest.approx([1211.25, 1226.25])
    assert plus[2, 1] - minus[2, 1] == pytest.approx(-0.022)
    with pytest.raises(KeyError):
        deser.slicer_input("nokit", 0.022)


def test_pin_leaves_out_the_wire_at_its_scale(monkeypatch):
    monkeypatch.setenv("WIRE_SCALE", "1")
    assert deser.pin_without_wire(8.3e-15) == pytest.approx(0.3e-15)
    monkeypatch.setenv("WIRE_SCALE", "2")
    assert deser.pin_without_wire(16.3e-15) == pytest.approx(0.3e-15)
