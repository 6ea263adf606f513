"""Model against transistors: slicer-input samples of the lane at the model's sampling instants."""
import argparse
import dataclasses
import json
import sys
import tempfile
from pathlib import Path

import numpy as np

from benchlib import measure
from model import margins

UI = 62.5e-12


def phase_samples(t, v_mv, w, lock_s, offsets_s, skip, ui=UI, span_ps=margins.HALF_UI_PS):
    """Each phase's samples of the lane's slicer input, one a symbol, at that phase's offset from the lock instant.

    w holds the precoded symbols as 0 and 1, lock_s the instant at which symbol 0's lock point
    (h(1) = h(0)) reaches the slicers, and offsets_s each phase's sampling instant from a
    symbol's lock point. Symbols before skip, and those whose instant moved by span_ps either way
    lies outside the record, are left out. Returns a list of dicts with samples_mv, levels (w[n] +
    w[n-1] as 2, 0 or -2) and at, the same symbols' samples at a shift in ps, as
    margins.timing_margin takes them.

    Every phase samples every kept symbol, so with the whole deck's 294 PRBS7 symbols each phase
    sees more than two whole periods after the skip, and so every level. The lane's trajectories
    cover only the patterns of its record, though, while the model's cover every PRBS7 pattern
    of the pulse's length, and the tails of the lane's first kept symbols still hold the line at
    its midpoint before symbol 0.
    """
    t = np.asarray(t, dtype=float)
    v_mv = np.asarray(v_mv, dtype=float)
    symbols = 2 * np.asarray(w, dtype=int) - 1
    if t.ndim != 1 or t.shape != v_mv.shape or t.size < 2:
        raise measure.MeasurementError(f"{t.shape} times against {v_mv.shape} values")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v_mv))) or np.any(np.diff(t) <= 0):
        raise measure.MeasurementError("the slicer input record is not finite or not increasing in time")
    if not np.all(np.isin(w, (0, 1))):
        raise measure.MeasurementError("symbols other than 0 and 1")
    if skip < 1 or skip >= symbols.size:
        raise measure.MeasurementError(f"skip {skip} leaves no symbols of {symbols.size}")

    span = span_ps * 1e-12
    phases = []
    for offset in offsets_s:
        index = np.arange(skip, symbols.size)
        times = lock_s + index * ui + offset
        inside = (times - span >= t[0]) & (times + span <= t[-1])
        if np.count_nonzero(inside) < 16:
            raise measure.MeasurementError(f"fewer than 16 symbols reach the slicers at offset {offset:.4g} s")
        index, times = index[inside], times[inside]
        phases.append({"samples_mv": np.interp(times, t, v_mv), "levels": symbols[index] + symbols[index - 1],
                       "at": margins.record_at(t * 1e12, v_mv, times * 1e12)})
    return phases


def with_thresholds(phases, hi_mv, lo_mv):
    """The phases with their data slicers' thresholds in mV, as margins.sampling_margin takes them."""
    if len(hi_mv) != len(phases) or len(lo_mv) != len(phases):
        raise measure.MeasurementError(f"{len(hi_mv)} and {len(lo_mv)} thresholds for {len(phases)} phases")
    return [dict(phase, hi_mv=hi, lo_mv=lo) for phase, hi, lo in zip(phases, hi_mv, lo_mv)]


def widths(phases, hi_mv, lo_mv):
    """Sub-eye width in ps at the data thresholds and halfway up each phase's two sub-eyes.

    A width is the early plus late margin in time (margins.timing_margin) with every phase's
    thresholds at the given levels, the span of one shift of every sampling instant over which no
    decision goes wrong. Halfway up puts each phase's hi at the middle of its upper sub-eye and lo
    at the middle of its lower one, at the locked instant. An eye closed at the data thresholds
    reads 0 ps, as timing_margin gives no margin either way. A sub-eye closed at the locked instant has no half height, and a side that no
    shift within span_ps closes gives only a bound, so both fail.
    """
    if not phases:
        raise measure.MeasurementError("no phases")

    def span(his, los):
        timing = margins.timing_margin(with_thresholds(phases, his, los))
        if max(timing.early_ps, timing.late_ps) >= timing.span_ps:
            raise measure.MeasurementError(f"no wrong decision within {timing.span_ps:.2f} ps on one side, "
                                           f"so the width is only a bound")
        return timing.early_ps + timing.late_ps

    edges = [margins.bounds(phase["samples_mv"], phase["levels"]) for phase in phases]
    for index, edge in enumerate(edges):
        if edge["top"] <= edge["middle_high"] or edge["middle_low"] <= edge["bottom"]:
            raise measure.MeasurementError(f"phase {index}: a sub-eye is closed at the locked instant")
    half_hi = [(edge["top"] + edge["middle_high"]) / 2 for edge in edges]
    half_lo = [(edge["middle_low"] + edge["bottom"]) / 2 for edge in edges]
    return {"data_ps": span(hi_mv, lo_mv), "half_ps": span(half_hi, half_lo), "half_hi_mv": half_hi,
            "half_lo_mv": half_lo}


def agreement_pct(model, transistors):
    """How far the model's figure lies from the transistors', in percent of the transistors'."""
    model, transistors = float(model), float(transistors)
    if not (np.isfinite(model) and np.isfinite(transistors)):
        raise measure.MeasurementError("a figure to compare is not finite")
    if transistors <= 0:
        raise measure.MeasurementError(f"the transistors' figure is {transistors:.4g}, so the eye is closed")
    return abs(model - transistors) / transistors * 100


def timing_record(timing, who):
    """A margins.Timing as a plain dict; a search that found no crossing fails, because its figure is only a bound."""
    if not timing.found:
        raise measure.MeasurementError(f"no wrong decision within {timing.span_ps:.2f} ps either way on the {who}, "
                                       f"so its sampling margin is a bound")
    return dataclasses.asdict(timing)


def compare(model_height, model_margin, model_timing, phases, hi_mv, lo_mv):
    """Lane height at phase 0 and sampling margin in mV and in time, and the agreements with the model.

    The margin agreement compares the margins in time (margins.Timing), the model's as the caller
    measured it and the lane's from the phases' records. The margins in mV are kept beside them,
    with margin_phase and margin_slicer naming where the lane's lies.
    """
    height = margins.height(phases[0]["samples_mv"], phases[0]["levels"])
    thresholded = with_thresholds(phases, hi_mv, lo_mv)
    margin, phase, kind = margins.sampling_margin(thresholded)
    model = timing_record(model_timing, "model")
    lane = timing_record(margins.timing_margin(thresholded), "lane")
    return {"lane_height_mv": height, "lane_margin_mv": margin, "margin_phase": phase, "margin_slicer": kind,
            "model_height_mv": float(model_height), "model_margin_mv": float(model_margin),
            "lane_margin_ps": lane["margin_ps"], "model_margin_ps": model["margin_ps"],
            "lane_timing": lane, "model_timing": model,
            "height_agreement_pct": agreement_pct(model_height, height),
            "margin_agreement_pct": agreement_pct(model["margin_ps"], lane["margin_ps"])}


def margin_notes(found):
    """The note lines on both eyes that the lane and this script print."""
    def side(timing):
        if timing["side"] == "closed":
            return f"0 ps, phase {timing['phase']} ({timing['slicer']} slicer) wrong at the instant"
        return (f"{timing['margin_ps']:.2f} ps {timing['side']} (phase {timing['phase']}, {timing['slicer']} slicer; "
                f"early {timing['early_ps']:.2f}, late {timing['late_ps']:.2f} ps)")

    return [f"sub-eye height at phase 0, model {found['model_height_mv']:.1f} mV, transistors "
            f"{found['lane_height_mv']:.1f} mV; sampling margin in mV, model {found['model_margin_mv']:.1f} mV, "
            f"transistors {found['lane_margin_mv']:.1f} mV (phase {found['margin_phase']}, {found['margin_slicer']} slicer)",
            f"sampling margin in time, model {side(found['model_timing'])}, transistors {side(found['lane_timing'])}"]


def from_folder(folder, blocks_path=None):
    """Both agreements and the sub-eye widths of a finished whole deck, computed again from its stored waveforms.

    folder holds deck.json (the codes) and lane/waves.dat. The model is built from the block
    figures in blocks_path, by default the folder's blocks.json, and its eye is taken at the deck's
    codes, so the figures follow a change of the block runs without a new whole deck.
    """
    from benches.lane import decks, run
    from model import corner_bench, params

    folder = Path(folder)
    blocks = run.load_blocks(blocks_path or folder / "blocks.json")
    try:
        record = json.loads((folder / "deck.json").read_text())
        given = record["codes"]
        codes = decks.Codes(given["ctle_code"], given["pi_code"], {kind: given[f"thr_{kind}"] for kind in decks.TYPES})
    except (OSError, ValueError, KeyError) as error:
        raise measure.MeasurementError(f"{folder / 'deck.json'}: {error}") from None

    with tempfile.TemporaryDirectory() as scratch:
        path = Path(scratch) / "model.par"
        figures = {key: blocks[key] for key in params.KEYS}
        try:
            params.write(figures, path, f"python3 -m benches.lane.agreement --folder {folder}")
        except params.ParameterError as error:
            raise measure.MeasurementError(str(error)) from None
        parameters = params.read(path)
    height, (margin, _, _), timing, model_phases = corner_bench.eye_figures(parameters, codes.ctle, codes.pi,
                                                                            codes.thresholds["hi"], codes.thresholds["lo"])

    channel_delay, _ = run.deck_timing(blocks, codes)
    _, w, _ = run.lane_symbols(channel_delay)
    data = decks.read_waves(folder / "lane", len(run.lane_saves()))
    t, v_mv = data[:, 0], (data[:, 1] - data[:, 2]) * 1e3
    offsets = [phase["offset_ps"] * 1e-12 for phase in model_phases]
    phases = phase_samples(t, v_mv, w, blocks["tx_start_s"] + channel_delay, offsets, skip=run.EYE_SKIP)
    table = blocks["dac_table_mv"]
    hi_mv = [measure.threshold_from_table(code, table) for code in codes.thresholds["hi"]]
    lo_mv = [measure.threshold_from_table(code, table) for code in codes.thresholds["lo"]]
    return dict(compare(height, margin, timing, phases, hi_mv, lo_mv), codes=codes.describe(),
                widths=widths(phases, hi_mv, lo_mv))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.lane.agreement")
    parser.add_argument("--folder", required=True, help="a lane run folder with deck.json, blocks.json and lane/waves.dat")
    parser.add_argument("--blocks", help="block figures to build the model from instead of the folder's blocks.json")
    args = parser.parse_args(argv)
    try:
        found = from_folder(args.folder, args.blocks)
    except (measure.MeasurementError, margins.MarginError, RuntimeError, OSError) as error:
        print(f"agreement failed for {args.folder}: {error}", file=sys.stderr)
        return 1
    for name in ("height_agreement_pct", "margin_agreement_pct"):
        print(f"{name} = {found[name]:.1f}")
    for line in margin_notes(found):
        print(f"note: {line}")
    width = found["widths"]
    print(f"note: transistors' sub-eye width at the data thresholds {width['data_ps']:.2f} ps "
          f"({width['data_ps'] * 1e-12 / UI:.3f} UI), halfway up the sub-eyes {width['half_ps']:.2f} ps "
          f"({width['half_ps'] * 1e-12 / UI:.3f} UI)")
    print(f"note: model from {args.blocks or 'the folder blocks.json'}, schematic lane from the stored waveforms, "
          f"codes {json.dumps(found['codes'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
