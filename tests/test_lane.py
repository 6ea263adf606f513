import numpy as np
import pytest

from lane import decks, measure, prbs, run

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
    latches = [line for line in lines if "xdeser" not in line and "ck_aon" not in line]
    assert len(latches) == 12
    assert ".ic v(xslice.err[3])=0 v(xslice.errb[3])=0.665" in latches


def test_power_up_fails_without_the_deserialiser_or_its_flops():
    with pytest.raises(Exception, match="no rx_deser"):
        decks.power_up(".subckt rx_slicer a b\n.ends\n", 0.7)
    with pytest.raises(Exception, match="no flip-flop"):
        decks.power_up(".subckt rx_deser a b\nNP1 a b vdd vdd pmos_lvt l=20n nfin=1\n.ends\n", 0.7)


def test_largest_step_is_finer_at_the_fast_process_only():
    assert decks.largest_step("ff") == pytest.approx(2.0 * PS)
    assert decks.largest_step("tt") == pytest.approx(2.5 * PS)
    assert decks.largest_step("ss") == pytest.approx(2.5 * PS)
    with pytest.raises(Exception, match="nokit|no corner"):
        decks.largest_step("nokit")
