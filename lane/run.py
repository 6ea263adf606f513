"""The lane at one corner: block runs that choose the codes, then the whole transistor deck.

Until the logic and model exist, the codes come from block simulations here and stand in for
training: the CTLE code with the widest worst-case sub-eye, the interpolator code that puts
phase 0 where h(1) = h(0), and thresholds at +D/2, -D/2 and the middle level.
"""
import json
import os
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lane import decks, measure, prbs, spice

UI = decks.UI
PERIOD = decks.PERIOD
CTLE_CODES = range(8)
# the data thresholds sit near +-D/2, well inside codes +-64, and a 0.3 V span in three
# stages brackets each threshold within about 1 mV
THRESHOLD_CODES = (-64, -32, 0, 32, 64)
THRESHOLD_SPAN = (-0.3, 0.3)
THRESHOLD_STAGES = 3
PULSE_AT = 0.3e-9
PULSE_STOP = 2.4e-9
PREAMBLE = 48
PRBS_BITS = 2 * 127 + 48 + 16
TX_START = 0.3e-9
CHAIN_CODE = 0
CHAIN_SETTLED = 8
CHAIN_CYCLES = (2, 3, 4, 5)
CHAIN_BRACKET = (0.0, 48e-12)
CHAIN_STEPS = 5
CHAIN_SWING = 0.3
CHAIN_EDGE = 25e-12
SETTLE_WORDS = 2


def folder_for(corner):
    given = os.environ.get("SIGNOFF_DIR")
    return Path(given) if given else spice.ROOT / "build" / "run" / "lane" / corner


def vdd_of(corner):
    return float(spice.corner(corner)["vdd"])


def cpu_seconds():
    """CPU time of every finished ngspice run of this process so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def jobs():
    return max(1, int(os.environ.get("LANE_JOBS", "2")))


def simulate(deck, folder):
    """Run a deck with KLU, and once more with the default solver where KLU finds no operating point."""
    try:
        return spice.run(deck, folder)
    except spice.SimulationError as error:
        if ".option klu" not in deck or "op failed" not in str(error).lower():
            raise
        return spice.run(deck.replace(".option klu\n", ""), folder)


# ctle code

def ctle_pulse(corner, code, folder):
    source = prbs.pulse_text(t0=PULSE_AT)
    deck = decks.front_deck(corner, code, source, PULSE_STOP, ["v(outp)", "v(outn)"],
                            title=f"channel and ctle pulse, code {code}")
    run_folder = Path(folder) / f"pulse{code}"
    simulate(deck, run_folder)
    data = decks.read_waves(run_folder, 2)
    t, v = data[:, 0], (data[:, 1] - data[:, 2]) * 1e3

    # the bench pulse swings from -A to +A, twice the response to one +1 symbol about zero
    return t, (v - np.interp(PULSE_AT, t, v)) / 2


def choose_ctle(corner, folder):
    with ThreadPoolExecutor(jobs()) as pool:
        pulses = dict(zip(CTLE_CODES, pool.map(lambda code: ctle_pulse(corner, code, folder), CTLE_CODES)))
    code, figures = measure.choose_ctle_code(pulses, UI)
    return code, figures, pulses


# clock chain timing

def chain_points(toggles):
    """Slicer input of the p side: low, then a toggle at each time in toggles, with CTLE-like edges."""
    high, low = decks.DATA_COMMON + CHAIN_SWING / 4, decks.DATA_COMMON - CHAIN_SWING / 4
    level, points = 0, [(0.0, low)]
    for time in toggles:
        old, level = level, 1 - level
        points += [(time - CHAIN_EDGE / 2, high if old else low), (time + CHAIN_EDGE / 2, high if level else low)]
    return points


CHAIN_SAVES = ["v(outp)", "v(outn)", "v(ck_i)", "v(ck_q)", "v(ckb_i)", "v(ckb_q)",
               "v(err_0)", "v(err_1)", "v(err_2)", "v(err_3)"]


def chain_run(corner, toggles, folder, name, cycles):
    codes = decks.Codes(0, CHAIN_CODE, {kind: [0] * 4 for kind in decks.TYPES})
    stop = decks.clock_rise(cycles)
    deck = decks.chain_deck(corner, codes, chain_points(toggles), stop, CHAIN_SAVES)
    run_folder = Path(folder) / name
    simulate(deck, run_folder)
    data = decks.read_waves(run_folder, len(CHAIN_SAVES))
    t = data[:, 0]
    return t, (data[:, 1] - data[:, 2]), data[:, 3:7], data[:, 7:11]


def zero_crossing(t, v, near, window=60e-12):
    inside = np.flatnonzero((t > near - window) & (t < near + window))
    if inside.size < 2:
        raise measure.MeasurementError(f"no samples near {near:.4g} s")
    segment = v[inside]
    flips = np.flatnonzero(np.sign(segment[:-1]) != np.sign(segment[1:]))
    if flips.size == 0:
        raise measure.MeasurementError(f"the slicer input does not cross zero near {near:.4g} s")
    index = inside[flips[np.argmin(np.abs(t[inside[flips]] - near))]]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def clock_edges(t, clocks, vdd):
    return [measure.rising_edges(t, clocks[:, phase], vdd) for phase in range(4)]


def edge_in_cycle(edges, cycle):
    """The slicer clock edge of a phase that falls in bench clock cycle `cycle` or just after."""
    start = decks.clock_rise(cycle)
    after = edges[edges >= start]
    if after.size == 0:
        raise measure.MeasurementError(f"no slicer clock edge after cycle {cycle}")
    return after[0]


def aperture(corner, folder):
    """Each phase's sampling instant, as the time at which the slicer input's zero crossing is caught.

    A first run finds the settled slicer clock edges and the path from the bench source to the
    slicer input. Then a data step is placed near each phase's own clock edge, in its own cycle,
    and moved by bisection until the error slicer's decision flips. Returns the instants after
    the bench clock's rising edge, the aperture offsets after each slicer clock edge, and the
    final brackets.
    """
    vdd = vdd_of(corner)
    probe = decks.clock_rise(CHAIN_SETTLED) + UI / 2
    t, v, clocks, _ = chain_run(corner, [probe], folder, "chain0", CHAIN_SETTLED + 2)
    path_delay = zero_crossing(t, v, probe, window=40e-12) - probe
    edges = clock_edges(t, clocks, vdd)
    settled = [edge_in_cycle(edges[phase], CHAIN_SETTLED) - decks.clock_rise(CHAIN_SETTLED) for phase in range(4)]
    anchors = [edge_in_cycle(edges[phase], cycle) for phase, cycle in enumerate(CHAIN_CYCLES)]

    low, high = [CHAIN_BRACKET[0]] * 4, [CHAIN_BRACKET[1]] * 4
    for step in range(CHAIN_STEPS):
        tried = [(low[p] + high[p]) / 2 for p in range(4)]
        toggles = [anchors[p] + tried[p] - path_delay for p in range(4)]
        t, v, clocks, decisions = chain_run(corner, toggles, folder, f"chain{step + 1}", max(CHAIN_CYCLES) + 2)
        for phase in range(4):
            crossing = zero_crossing(t, v, toggles[phase] + path_delay) - anchors[phase]
            new_level = 1 if phase % 2 == 0 else 0
            decided = int(np.interp(anchors[phase] + PERIOD / 2, t, decisions[:, phase]) > vdd / 2)
            if decided == new_level:
                low[phase] = crossing
            else:
                high[phase] = crossing
    stuck = [p for p in range(4) if low[p] == CHAIN_BRACKET[0] or high[p] == CHAIN_BRACKET[1]]
    if stuck:
        raise measure.MeasurementError(f"the aperture of phase {stuck[0]} lies outside the search bracket")
    offsets = [(low[p] + high[p]) / 2 for p in range(4)]
    instants = [settled[p] + offsets[p] for p in range(4)]
    return instants, offsets, [high[p] - low[p] for p in range(4)]


def choose_pi(instants, delays, lock_rel):
    """The I interpolator code that puts phase 0 on a lock point, and every phase's predicted instant.

    instants are the four phases' sampling instants at CHAIN_CODE after the bench clock's rising
    edge, and delays the interpolator's delay at each code. The Q interpolator runs 16 codes on.
    """
    phase0 = instants[0] + delays - delays[CHAIN_CODE]
    target = TX_START + lock_rel - decks.clock_rise(0)
    code, error = measure.choose_pi_code(phase0 * 1e12, target * 1e12, period_ps=UI * 1e12)
    shift = delays[code] - delays[CHAIN_CODE]
    q_shift = delays[(code + 16) % 64] - delays[(CHAIN_CODE + 16) % 64]
    predicted = [instants[0] + shift, instants[1] + q_shift, instants[2] + shift, instants[3] + q_shift]
    return code, error * 1e-12, predicted


# thresholds

def choose_thresholds(table_mv, d_mv):
    """Codes for hi at +D/2, lo at -D/2 and err at the middle level, from the slicer's measured DAC curve."""
    targets = {"hi": d_mv / 2, "lo": -d_mv / 2, "err": 0.0}
    return {kind: [measure.code_for_threshold(table_mv, target)] * 4 for kind, target in targets.items()}


# whole lane

WORD_BITS = 16


def lane_saves():
    saves = ["v(xslice.outp)", "v(xslice.outn)", "v(clk_1g)", "i(vsupply)"]
    for kind in decks.TYPES:
        saves += [f"v({kind}_w_{bit})" for bit in range(WORD_BITS)]
    return saves


def lane_run(corner, codes, folder, channel_delay):
    x = prbs.prbs7(PRBS_BITS)
    w = prbs.precode(x)
    stop = TX_START + (len(w) + 24) * UI + channel_delay
    deck = decks.deck(corner, codes, prbs.source_text(w, t0=TX_START), stop, lane_saves(), title="lane, precoded prbs7")
    run_folder = Path(folder) / "lane"
    simulate(deck, run_folder)
    return x, w, decks.read_waves(run_folder, len(lane_saves())), stop


def received_bits(data, vdd, t_from):
    t = data[:, 0]
    columns = {kind: [data[:, 5 + k * WORD_BITS + bit] for bit in range(WORD_BITS)] for k, kind in enumerate(decks.TYPES)}
    words = measure.sample_words(t, columns, t, data[:, 3], vdd, t_from=t_from)
    return {kind: measure.words_to_stream(words[kind]) for kind in decks.TYPES}


def count_errors(sent_x, streams):
    hi, lo = streams["hi"], streams["lo"]
    x = (hi ^ lo).astype(np.int8)
    errors, compared, lag = measure.align_and_count(np.array(sent_x), x, PREAMBLE, limit=0.5)
    first = max(PREAMBLE, -lag)
    window = slice(first + lag, first + lag + compared)
    impossible = (hi[window] == 1) & (lo[window] == 0)
    wrong = x[window] != np.array(sent_x)[first:first + compared]
    return errors + int(np.count_nonzero(impossible & ~wrong)), compared, lag


def run(corner):
    folder = folder_for(corner)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = vdd_of(corner)
    log = {"corner": corner}

    # block runs, side by side
    from benches import pi, slicer
    with ThreadPoolExecutor(4) as pool:
        ctle_job = pool.submit(choose_ctle, corner, folder)
        table_job = pool.submit(slicer.search, corner, THRESHOLD_CODES, folder / "dac", THRESHOLD_SPAN, THRESHOLD_STAGES)
        delays_job = pool.submit(pi.code_delays, corner, folder / "pi")
        aperture_job = pool.submit(aperture, corner, folder)
        ctle_code, figures, _ = ctle_job.result()
        table = {int(code): volts * 1e3 for code, volts in table_job.result().items()}
        delays = np.array(delays_job.result(), dtype=float) * 1e-12
        instants, offsets, brackets = aperture_job.result()

    chosen = figures[ctle_code]
    lock_rel = chosen.instant - PULSE_AT
    d_mv = chosen.level
    log["ctle"] = {code: {"opening_mv": f.opening, "d_mv": f.level, "cursors_mv": list(f.cursors),
                          "lock_ps": (f.instant - PULSE_AT) * 1e12} for code, f in figures.items()}
    thresholds = choose_thresholds(table, d_mv)
    pi_code, pi_error, predicted = choose_pi(instants, delays, lock_rel)
    codes = decks.Codes(ctle_code, pi_code, thresholds)
    log.update(codes=codes.describe(), lock_rel_ps=lock_rel * 1e12, pi_error_ps=pi_error * 1e12, d_mv=d_mv,
               threshold_table_mv=table, aperture_offsets_ps=[o * 1e12 for o in offsets],
               aperture_brackets_ps=[b * 1e12 for b in brackets], pi_delays_ps=list(delays * 1e12),
               instants_ps=[i * 1e12 for i in predicted])
    (folder / "lane.json").write_text(json.dumps(log, indent=1, default=float))

    # whole lane
    blocks_cpu = cpu_seconds()
    channel_delay = lock_rel
    sent_x, sent_w, data, stop = lane_run(corner, codes, folder, channel_delay)
    log["cpu_s"] = {"block_runs": blocks_cpu, "whole_deck": cpu_seconds() - blocks_cpu}
    t = data[:, 0]
    t_from = TX_START + channel_delay + SETTLE_WORDS * 4 * PERIOD
    streams = received_bits(data, vdd, t_from)
    errors, compared, lag = count_errors(sent_x, streams)

    first_symbol = TX_START + lock_rel + pi_error
    symbols = 2 * np.array(sent_w) - 1
    v_mv = (data[:, 1] - data[:, 2]) * 1e3
    eye = measure.subeye(t, v_mv, symbols, UI, first_symbol, t_from=TX_START + channel_delay + 8 * UI)
    energy = measure.energy_pj_per_bit(t, -data[:, 4], vdd, t_from, stop)

    results = {"bit_errors": errors, "bits_compared": compared, "subeye_height_mv": eye.height_mv,
               "subeye_width_ui": eye.width_ui, "energy_pj_per_bit": energy}
    log.update(results=results, lag=lag, subeye_uis=eye.uis, upper_mv=eye.upper_mv, lower_mv=eye.lower_mv,
               symbols_simulated=len(sent_w))
    (folder / "lane.json").write_text(json.dumps(log, indent=1, default=float))
    return results, log
