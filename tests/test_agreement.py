import json
import re

import numpy as np
import pytest

from benchlib import measure, prbs


from benches.lane import agreement
from model import margins

UI = agreement.UI


def duobinary_record(w, lock, main_mv=60.0, post_mv=60.0, step=0.5e-12):
    """A slicer input whose symbol n contributes main_mv at its lock point and post_mv one UI later."""
    symbols = 2 * np.array(w) - 1
    t = np.arange(0.0, lock + (len(w) + 2) * UI, step)
    v = np.zeros_like(t)
    for n, s in enumerate(symbols):
        centre = lock + n * UI
        v += s * main_mv * np.clip(1 - np.abs(t - centre) / UI, 0, None)
        v += s * post_mv * np.clip(1 - np.abs(t - centre - UI) / UI, 0, None)
    return t, v


def test_samples_at_the_lock_point_give_the_three_levels():
    w = prbs.precode(prbs.prbs7(200))
    lock = 300e-12
    t, v = duobinary_record(w, lock)
    phases = agreement.phase_samples(t, v, w, lock, [0.0], skip=8)
    samples, levels = phases[0]["samples_mv"], phases[0]["levels"]
    assert np.allclose(samples, 60.0 * levels, atol=0.5)
    assert set(np.unique(levels)) == {-2, 0, 2}


def test_offset_moves_the_instant_and_its_sign_matters():
    w = prbs.precode(prbs.prbs7(200))
    lock = 300e-12
    t, v = duobinary_record(w, lock, main_mv=80.0, post_mv=40.0)
    late, early = agreement.phase_samples(t, v, w, lock, [UI / 4, -UI / 4], skip=8)
    symbols = 2 * np.array(w) - 1
    n = np.arange(8, 8 + late["samples_mv"].size)
    keep = n + 1 < symbols.size
    n, got = n[keep], late["samples_mv"][keep]
    # a quarter UI late the sample holds 3/4 of h0 and 1/4 of h1 from one symbol later
    expected_late = symbols[n] * (0.75 * 80 + 0.25 * 40) + symbols[n - 1] * 0.75 * 40 + symbols[n + 1] * 0.25 * 80
    assert np.allclose(got, expected_late, atol=0.5)
    assert not np.allclose(early["samples_mv"][keep], expected_late, atol=5.0)


def timing(margin_ps, side="late", found=True):
    return margins.Timing(margin_ps, 0, "hi", side, margin_ps, margin_ps, found, margins.HALF_UI_PS)


def triangle_record(w, lock, peak_mv=90.0, half_width=1.4 * UI, step=0.5e-12):
    """A slicer input whose symbol n is a triangle centred half a UI after its lock point.

    Shifted by a UI from the lock point, a sample holds peak / 1.4 times (0.9 + a) of its own
    symbol, (0.9 - a) of the one before and (|a| - 0.1) of the one after (late) or two before
    (early). A middle sample between two unlike neighbours therefore crosses x of the peak at
    |a| = (1.4 x + 0.1) / 3, and the outer levels cross no threshold under 0.5 UI.
    """
    symbols = 2 * np.array(w) - 1
    t = np.arange(0.0, lock + (len(w) + 3) * UI, step)
    v = np.zeros_like(t)
    for n, s in enumerate(symbols):
        v += s * triangle(t, lock + n * UI + UI / 2, peak_mv, half_width)
    return t, v


def crossing_ps(threshold_mv, peak_mv=90.0):
    return (1.4 * threshold_mv / peak_mv + 0.1) / 3 * UI * 1e12


def test_height_and_margin_agreement_in_both_orders():
    w = prbs.precode(prbs.prbs7(200))
    lock = 300e-12
    t, v = duobinary_record(w, lock)
    phases = agreement.phase_samples(t, v, w, lock, [0.0, 0.0, 0.0, 0.0], skip=8)
    # outer levels at 120 mV, so with thresholds at 40 mV the middle level crosses a third of a UI away
    found = agreement.compare(132.0, 66.0, timing(23.0), phases, [40.0] * 4, [-40.0] * 4)
    assert found["lane_height_mv"] == pytest.approx(120.0, abs=1.0)
    assert found["lane_margin_mv"] == pytest.approx(40.0, abs=1.0)
    assert found["lane_margin_ps"] == pytest.approx(UI / 3 * 1e12, abs=0.1)
    assert found["height_agreement_pct"] == pytest.approx(10.0, abs=1.0)
    assert found["margin_agreement_pct"] == pytest.approx(10.4, abs=0.5)
    assert agreement.agreement_pct(60.0, 120.0) == pytest.approx(50.0)
    assert agreement.agreement_pct(120.0, 60.0) == pytest.approx(100.0)
    lower = agreement.compare(132.0, 66.0, timing(23.0), phases, [40.0, 40.0, 90.0, 40.0], [-40.0] * 4)
    assert lower["lane_margin_mv"] == pytest.approx(30.0, abs=1.0) and lower["margin_phase"] == 2
    assert lower["lane_timing"]["phase"] == 2 and lower["lane_timing"]["slicer"] == "hi"
    assert lower["lane_margin_ps"] == pytest.approx(UI / 4 * 1e12, abs=0.1)


def test_margin_agreement_is_in_time_with_its_side_and_phase():
    w = prbs.precode(prbs.prbs7(200))
    lock = 300e-12
    t, v = triangle_record(w, lock)
    expected = crossing_ps(60.0)
    centred = agreement.phase_samples(t, v, w, lock, [0.0] * 4, skip=8)
    found = agreement.compare(115.7, 55.7, timing(expected), centred, [60.0] * 4, [-60.0] * 4)
    assert found["lane_margin_ps"] == pytest.approx(expected, abs=0.1)
    assert found["lane_timing"]["early_ps"] == pytest.approx(expected, abs=0.1)
    assert found["margin_agreement_pct"] < 0.5
    assert found["lane_margin_mv"] == pytest.approx(115.7 - 60.0, abs=0.5)

    late = agreement.phase_samples(t, v, w, lock, [0.0, 2e-12, 0.0, 0.0], skip=8)
    found = agreement.compare(115.7, 55.7, timing(expected), late, [60.0] * 4, [-60.0] * 4)
    assert found["lane_margin_ps"] == pytest.approx(expected - 2.0, abs=0.1)
    assert (found["lane_timing"]["side"], found["lane_timing"]["phase"]) == ("late", 1)
    assert found["margin_agreement_pct"] == pytest.approx(200 / (expected - 2.0), abs=0.5)

    early = agreement.phase_samples(t, v, w, lock, [0.0, 0.0, -3e-12, 0.0], skip=8)
    found = agreement.compare(115.7, 55.7, timing(expected), early, [60.0] * 4, [-60.0] * 4)
    assert found["lane_margin_ps"] == pytest.approx(expected - 3.0, abs=0.1)
    assert (found["lane_timing"]["side"], found["lane_timing"]["phase"]) == ("early", 2)

    low = agreement.compare(115.7, 55.7, timing(expected), centred, [60.0] * 4, [-50.0, -50.0, -50.0, -50.0])
    assert low["lane_margin_ps"] == pytest.approx(crossing_ps(50.0), abs=0.1)
    assert low["lane_timing"]["slicer"] == "lo"
    # the model's margin is compared in time, not in mV
    assert low["model_margin_ps"] == pytest.approx(expected)
    assert low["margin_agreement_pct"] == pytest.approx(100 * (expected / crossing_ps(50.0) - 1), abs=0.5)


def test_margin_agreement_fails_on_a_closed_eye_or_a_bound():
    w = prbs.precode(prbs.prbs7(200))
    lock = 300e-12
    t, v = triangle_record(w, lock)
    phases = agreement.phase_samples(t, v, w, lock, [0.0] * 4, skip=8)
    with pytest.raises(measure.MeasurementError, match="closed"):
        agreement.compare(115.7, 55.7, timing(20.0), phases, [130.0] * 4, [-60.0] * 4)
    with pytest.raises(measure.MeasurementError, match="bound"):
        agreement.compare(115.7, 55.7, timing(31.25, side="", found=False), phases, [60.0] * 4, [-60.0] * 4)
    frozen = [dict(phase, at=lambda shift, held=phase["samples_mv"]: held) for phase in phases]
    with pytest.raises(measure.MeasurementError, match="bound"):
        agreement.compare(115.7, 55.7, timing(20.0), frozen, [60.0] * 4, [-60.0] * 4)


def test_margin_in_time_fails_on_a_missing_level_or_record():
    w = prbs.precode(prbs.prbs7(200))
    lock = 300e-12
    t, v = triangle_record(w, lock)
    phases = agreement.phase_samples(t, v, w, lock, [0.0] * 4, skip=8)
    no_bottom = [dict(phase, levels=np.where(phase["levels"] == -2, 0, phase["levels"])) for phase in phases]
    with pytest.raises(margins.MarginError):
        agreement.compare(115.7, 55.7, timing(20.0), no_bottom, [60.0] * 4, [-60.0] * 4)
    with pytest.raises(margins.MarginError):
        agreement.compare(115.7, 55.7, timing(20.0), [{k: p[k] for k in ("samples_mv", "levels")} for p in phases],
                          [60.0] * 4, [-60.0] * 4)
    with pytest.raises(measure.MeasurementError):
        agreement.phase_samples(t[::-1], v, w, lock, [0.0], skip=8)
    with pytest.raises(measure.MeasurementError):
        agreement.phase_samples(t[:int(400e-12 / 0.5e-12)], v[:int(400e-12 / 0.5e-12)], w, lock, [0.0], skip=8)


def test_garbled_or_missing_input_fails():
    w = prbs.precode(prbs.prbs7(100))
    t, v = duobinary_record(w, 300e-12)
    with pytest.raises(measure.MeasurementError):
        agreement.phase_samples(t, v[:-1], w, 300e-12, [0.0], skip=8)
    with pytest.raises(measure.MeasurementError):
        agreement.phase_samples(t, np.where(t > 1e-9, np.nan, v), w, 300e-12, [0.0], skip=8)
    with pytest.raises(measure.MeasurementError):
        agreement.phase_samples(t, v, [2] + list(w[1:]), 300e-12, [0.0], skip=8)
    with pytest.raises(measure.MeasurementError):
        agreement.phase_samples(t, v, w, 300e-12, [1e-6], skip=8)
    with pytest.raises(measure.MeasurementError):
        agreement.agreement_pct(50.0, 0.0)
    with pytest.raises(measure.MeasurementError):
        agreement.agreement_pct(float("nan"), 40.0)
    with pytest.raises(measure.MeasurementError):
        agreement.with_thresholds([{}], [1.0, 2.0], [1.0])



# sub-eye widths

def test_widths_at_the_data_thresholds_and_halfway_up():
    w = prbs.precode(prbs.prbs7(200))
    lock = 300e-12
    t, v = triangle_record(w, lock)
    phases = agreement.phase_samples(t, v, w, lock, [0.0] * 4, skip=8)
    found = agreement.widths(phases, [60.0] * 4, [-60.0] * 4)
    # outer levels at 9/7 of the peak, so halfway up lies at 57.9 mV
    half = 9 / 7 * 90.0 / 2
    assert found["half_hi_mv"] == pytest.approx([half] * 4, abs=0.2)
    assert found["half_lo_mv"] == pytest.approx([-half] * 4, abs=0.2)
    assert found["data_ps"] == pytest.approx(2 * crossing_ps(60.0), abs=0.1)
    assert found["half_ps"] == pytest.approx(2 * crossing_ps(half), abs=0.1)
    assert found["half_ps"] < found["data_ps"] - 1.0

    # 10 mV added lifts both sub-eyes, so their middles part from a mirror image
    raised = agreement.phase_samples(t, v + 10.0, w, lock, [0.0] * 4, skip=8)
    found = agreement.widths(raised, [70.0] * 4, [-50.0] * 4)
    assert found["half_hi_mv"] == pytest.approx([half + 10.0] * 4, abs=0.2)
    assert found["half_lo_mv"] == pytest.approx([-half + 10.0] * 4, abs=0.2)
    assert found["half_ps"] == pytest.approx(2 * crossing_ps(half), abs=0.1)


def test_half_height_follows_the_eye_and_a_closed_eye_reads_zero():
    w = prbs.precode(prbs.prbs7(200))
    lock = 300e-12
    t, v = triangle_record(w, lock, peak_mv=45.0)
    phases = agreement.phase_samples(t, v, w, lock, [0.0] * 4, skip=8)
    # half the swing: the middle sits at half the level and the width stays the same
    found = agreement.widths(phases, [60.0] * 4, [-60.0] * 4)
    assert found["half_hi_mv"] == pytest.approx([9 / 7 * 45.0 / 2] * 4, abs=0.2)
    assert found["half_ps"] == pytest.approx(2 * crossing_ps(9 / 7 * 90.0 / 2), abs=0.1)
    # the outer level at 57.9 mV lies below a 60 mV threshold
    assert found["data_ps"] == 0.0
    # hi and lo swapped put every middle sample on the wrong side
    swapped = agreement.widths(phases, [-20.0] * 4, [20.0] * 4)
    assert swapped["data_ps"] == 0.0


def test_width_takes_the_earliest_and_latest_phase_in_both_orders():
    w = prbs.precode(prbs.prbs7(200))
    lock = 300e-12
    t, v = triangle_record(w, lock)
    c = crossing_ps(60.0)
    for offsets in ([0.0, 2e-12, -3e-12, 0.0], [0.0, -3e-12, 2e-12, 0.0]):
        phases = agreement.phase_samples(t, v, w, lock, offsets, skip=8)
        found = agreement.widths(phases, [60.0] * 4, [-60.0] * 4)
        assert found["data_ps"] == pytest.approx((c - 2.0) + (c - 3.0), abs=0.1)
    late = agreement.phase_samples(t, v, w, lock, [0.0, 2e-12, 0.0, 0.0], skip=8)
    assert agreement.widths(late, [60.0] * 4, [-60.0] * 4)["data_ps"] == pytest.approx(2 * c - 2.0, abs=0.1)


def test_widths_fail_on_missing_closed_or_unbounded_input():
    w = prbs.precode(prbs.prbs7(200))
    t, v = triangle_record(w, 300e-12)
    phases = agreement.phase_samples(t, v, w, 300e-12, [0.0] * 4, skip=8)
    with pytest.raises(measure.MeasurementError):
        agreement.widths([], [], [])
    with pytest.raises(measure.MeasurementError):
        agreement.widths(phases, [60.0] * 3, [-60.0] * 4)
    levels = np.array([2, 0, -2])
    closed = {"samples_mv": np.array([10.0, 20.0, -30.0]), "levels": levels, "at": lambda shift: np.array([10.0, 20.0, -30.0])}
    with pytest.raises(measure.MeasurementError):
        agreement.widths([closed], [15.0], [-15.0])
    # samples that no shift moves never cross, so the width would be only a bound
    still = {"samples_mv": np.array([100.0, 0.0, -100.0]), "levels": levels, "at": lambda shift: np.array([100.0, 0.0, -100.0])}
    with pytest.raises(measure.MeasurementError):
        agreement.widths([still], [50.0], [-50.0])
    garbled = dict(phases[0], samples_mv=np.full_like(phases[0]["samples_mv"], np.nan))
    with pytest.raises(margins.MarginError):
        agreement.widths([garbled], [60.0], [-60.0])


# whole-folder agreement

def triangle(t, centre, height_mv, half_width=1.4 * UI):
    return height_mv * np.clip(1 - np.abs(t - centre) / half_width, 0, None)


def lane_folder(folder, monkeypatch, lane_scale=1.0, tail_mv=0.0):
    """A lane folder whose stored waveform is the superposition of the block runs' own pulse, scaled.

    The pulse is a triangle 1.4 UI wide each side, so at its lock point h(0) = h(1) = 9/14 of its
    peak, the other cursors are zero and the levels are 0 and +-9/7 of the peak. tail_mv adds a
    cursor 30 UI after the lock point to the model's pulse only.
    """
    from benches.lane import run
    monkeypatch.setattr(run, "lane_saves", lambda: ["v(xslice.outp)", "v(xslice.outn)", "v(clk_1g)", "i(vsupply)"])
    peak, launch, delay = 90.0, run.PULSE_AT, 1.0e-9
    centre = launch + delay
    lock = centre - UI / 2
    t = np.arange(0.0, centre + 40 * UI, 1e-12)
    pulses = {code: (t, triangle(t, centre, peak) + triangle(t, lock + 30 * UI, tail_mv, UI / 2)) for code in range(8)}
    lock_rel_ps = (lock - launch) * 1e12
    origin_ps = (run.decks.CLOCK_START - run.TX_START) * 1e12
    blocks = {"corner": "tt", "pulses": pulses, "pulse_at_s": launch, "dac_table_mv": {-64: -128.0, 0: 0.0, 64: 128.0},
              "pi_delays_ps": [0.0] * 64, "instants_ps": [(lock_rel_ps - origin_ps + p * 62.5) % 250.0 for p in range(4)],
              "chain_code": 0, "tx_start_s": run.TX_START, "pulse_fit": {"symbols": 40}}
    run.save_blocks(blocks, folder / "blocks.json")
    codes = {"ctle_code": 6, "pi_code": 0, "thr_hi": [30] * 4, "thr_lo": [128 + 30] * 4, "thr_err": [0] * 4}
    (folder / "deck.json").write_text(json.dumps({"codes": codes}))

    _, w, stop = run.lane_symbols(lock - launch)
    time = np.arange(0.0, stop, 2.5e-12)
    v = np.zeros_like(time)
    for n, s in enumerate(2 * np.array(w) - 1):
        v += s * triangle(time, run.TX_START + n * UI + delay, peak)
    v *= lane_scale
    (folder / "lane").mkdir()
    rows = np.column_stack([time, 0.45 + v / 2e3, 0.45 - v / 2e3, np.zeros_like(time), np.zeros_like(time)])
    np.savetxt(folder / "lane" / "waves.dat", rows, header="time outp outn clk_1g i", comments="")
    return 9 / 7 * peak


def test_folder_agreement_is_zero_where_the_lane_is_the_superposition(tmp_path, monkeypatch):
    height = lane_folder(tmp_path, monkeypatch)
    found = agreement.from_folder(tmp_path)
    assert found["model_height_mv"] == pytest.approx(height, rel=0.01)
    assert found["lane_height_mv"] == pytest.approx(height, rel=0.01)
    assert found["height_agreement_pct"] < 0.5 and found["margin_agreement_pct"] < 0.5
    # hi thresholds at 60 mV against levels 0 and 115.7 mV
    assert found["lane_margin_mv"] == pytest.approx(height - 60.0, abs=1.0)
    assert found["lane_margin_ps"] == pytest.approx(crossing_ps(60.0), abs=0.1)
    assert found["model_margin_ps"] == pytest.approx(crossing_ps(60.0), abs=0.1)
    assert found["widths"]["data_ps"] == pytest.approx(2 * crossing_ps(60.0), abs=0.1)
    assert found["widths"]["half_ps"] == pytest.approx(2 * crossing_ps(height / 2), abs=0.1)


def test_folder_agreement_sees_a_smaller_lane_eye(tmp_path, monkeypatch):
    height = lane_folder(tmp_path, monkeypatch, lane_scale=0.8)
    found = agreement.from_folder(tmp_path)
    assert found["lane_height_mv"] == pytest.approx(0.8 * height, rel=0.01)
    assert found["height_agreement_pct"] == pytest.approx(25.0, abs=0.5)
    # the lane's top level falls to 92.6 mV, so the hi margin to 32.6 mV
    assert found["lane_margin_mv"] == pytest.approx(0.8 * height - 60.0, abs=1.0)
    # while the middle level, 0.8 times as steep, reaches the same threshold later
    assert found["model_margin_ps"] == pytest.approx(crossing_ps(60.0), abs=0.1)
    assert found["lane_margin_ps"] == pytest.approx(crossing_ps(60.0, 0.8 * 90.0), abs=0.1)
    assert found["margin_agreement_pct"] == pytest.approx(100 * (1 - crossing_ps(60.0) / crossing_ps(60.0, 72.0)), abs=0.5)


def test_folder_agreement_counts_the_pulse_tail(tmp_path, monkeypatch):
    height = lane_folder(tmp_path, monkeypatch, tail_mv=6.0)
    found = agreement.from_folder(tmp_path)
    assert found["model_height_mv"] == pytest.approx(height - 12.0, abs=0.5)


def test_folder_agreement_fails_without_waveforms_or_codes(tmp_path, monkeypatch):
    lane_folder(tmp_path, monkeypatch)
    (tmp_path / "lane" / "waves.dat").unlink()
    with pytest.raises(RuntimeError):
        agreement.from_folder(tmp_path)
    (tmp_path / "again").mkdir()
    lane_folder(tmp_path / "again", monkeypatch)
    (tmp_path / "again" / "deck.json").write_text("{}")
    with pytest.raises(measure.MeasurementError):
        agreement.from_folder(tmp_path / "again")


def test_script_prints_the_margins_in_time(tmp_path, monkeypatch, capsys):
    lane_folder(tmp_path, monkeypatch)
    assert agreement.main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "margin_agreement_pct = 0.0" in printed
    expected = f"{crossing_ps(60.0):.2f} ps late (phase 0, hi slicer"
    assert f"sampling margin in time, model {expected}" in printed and f"transistors {expected}" in printed
    width = re.search(r"sub-eye width at the data thresholds ([\d.]+) ps \(([\d.]+) UI\), "
                      r"halfway up the sub-eyes ([\d.]+) ps \(([\d.]+) UI\)", printed)
    data_ps, data_ui, half_ps, half_ui = (float(group) for group in width.groups())
    assert data_ps == pytest.approx(2 * crossing_ps(60.0), abs=0.1)
    assert half_ps == pytest.approx(2 * crossing_ps(9 / 7 * 90.0 / 2), abs=0.1)
    assert data_ui == pytest.approx(data_ps * 1e-12 / UI, abs=0.001)
    assert half_ui == pytest.approx(half_ps * 1e-12 / UI, abs=0.001)
    (tmp_path / "deck.json").write_text("{}")
    assert agreement.main(["--folder", str(tmp_path)]) == 1
