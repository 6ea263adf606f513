"""The lane at one corner: block runs, training by the real logic on the model of them, then the whole
transistor deck on the codes that the logic found.

The block runs also choose codes of their own (the CTLE code with the widest worst-case sub-eye,
the interpolator code that puts phase 0 where h(1) = h(0), and thresholds at +D/2, -D/2 and the
middle level), which the log keeps beside the trained ones.
"""
import json
import os
import re
import resource
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benchlib import fit, measure, prbs, spice


from benches.lane import agreement, decks

UI = decks.UI
PERIOD = decks.PERIOD
CTLE_CODES = range(8)
PULSE_AT = 0.05e-9
# The pulse runs keep the whole channel and record until PULSE_SPAN after the reflection that crosses
# the ideal line twice more, 2.3 ns behind the pulse. A record cut 4 UI after the lock point left out
# a tail that closes the typical corner's sub-eye by 20 mV.
PULSE_SPAN = 0.45e-9
# The burst of precoded PRBS9 follows the pulse in the same run. Its last symbol is sampled up to
# half a UI after its lock instant, which comes 0.21 to 0.23 ns after the ideal line's delay.
BURST_SYMBOLS = 40
BURST_TAIL = 0.3e-9
TX_START = 0.3e-9
CHAIN_CODE = 0
PI_TIE_PS = 0.5
CHAIN_FIRST = 1
# Phase 0 caught the zero crossing this long after the bench clock edge in the first vernier runs
# of the typical and slow processes, and the fast one is put below the typical by half their
# difference. A guess more than COARSE_SPAN / 2 off costs one more coarse run.
CHAIN_GUESS = {"tt": 103e-12, "ss": 134e-12, "ff": 88e-12}
APERTURE_GUESS = 18e-12
COARSE_SPAN = 48e-12
COARSE_TRIALS = 5
COARSE_RETRIES = 2
FINE_TRIALS = 7
# fine trials look for each phase this close to the pooled bracket of all four
PHASE_SPREAD = 1.5e-12
CHAIN_SWING = 0.3
CHAIN_EDGE = 25e-12
CHAIN_READ = PERIOD / 2
# A crossing is timed from its phase's nearest clock edge where the two lie within this of each
# other. The edges of one phase lie a period apart, so any bound under half a period keeps the match
# unique; a quarter period was too tight for the doubled wire loads, whose chain delay runs 25 ps
# beyond the guess.
EDGE_MATCH = 3 * PERIOD / 8
CHAIN_TAIL = PERIOD / 2 + 50e-12
# The whole deck runs LANE_SYMBOLS UIs from the first symbol's arrival, 2 x 127 compared bits and
# 40 more. After one settle word the first whole word starts up to 19 UI in, and the last whole
# word ends up to the deserialiser's latency (16 UI at the typical corner) and 15 UI before the end.
PREAMBLE = 8
SETTLE_WORDS = 1
LANE_SYMBOLS = 2 * 127 + 40
EYE_SKIP = 8
ENERGY_SKIP = 32
BIT_RATE = 16e9
WORD = 16 * UI
# The idle and active runs average the supply power over IDLE_WORDS whole words from the first bench
# clock edge after the first symbol's arrival and after STARTUP_WORDS words from the release of the
# power-up state at t = 0. They stop IDLE_SYMBOLS UIs after the first symbol's arrival, 1.65 ns at
# the typical corner, which covers that window.
IDLE_SYMBOLS = 40
IDLE_WORDS = 2
STARTUP_WORDS = 2
ISOLATED = "isolated_pulses.json"
RETRY_STEP = 0.9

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
    """ngspice runs at once, from LANE_JOBS."""
    return max(1, int(os.environ.get("LANE_JOBS", "2")))


def simulate(name, folder, files, corner, cell_names=None):
    """Run a plain deck with KLU, and once more with the default solver where KLU finds no operating point."""
    try:
        return spice.run_deck(name, folder, files, corner=corner, cell_names=cell_names)
    except spice.SimulationError as error:
        solver = files.get("solver.spice", "")
        if ".option klu" not in solver or "op failed" not in str(error).lower():
            raise
        files = dict(files, **{"solver.spice": solver.replace(".option klu\n", "")})
        return spice.run_deck(name, folder, files, corner=corner, cell_names=cell_names)


# ctle pulses

def pulse_stop():
    return PULSE_AT + 3 * decks.line_delay() + PULSE_SPAN


def burst_at():
    """The burst's launch, one ideal line before the pulse record ends, so it reaches the receiver after that."""
    return pulse_stop() - decks.line_delay()


def burst_stop():
    return burst_at() + BURST_SYMBOLS * UI + decks.line_delay() + BURST_TAIL


def burst_symbols(count=BURST_SYMBOLS):
    return [2 * w - 1 for w in prbs.precode(prbs.prbs9(count))]


def pulse_record(run_folder):
    """A pulse run's response to one +1 symbol about zero in mV, on its own time base, up to pulse_stop().

    The record starts at the operating point, and the bench pulse swings from -A to +A and back,
    twice the response to one +1 symbol about zero.
    """
    data = decks.read_waves(run_folder, 2)
    t, v = data[:, 0], (data[:, 1] - data[:, 2]) * 1e3
    if t[-1] < pulse_stop() - 1e-12:
        raise measure.MeasurementError(f"{run_folder}: the pulse record ends at {t[-1]:.4g} s, before {pulse_stop():.4g} s")
    kept = t <= pulse_stop()
    return t[kept], (v[kept] - v[0]) / 2


def burst_record(run_folder):
    """The burst part of a pulse run in mV from the operating point, which is the burst's midpoint."""
    data = decks.read_waves(run_folder, 2)
    t, v = data[:, 0], (data[:, 1] - data[:, 2]) * 1e3
    if t[-1] < burst_stop() - 1e-12:
        raise measure.MeasurementError(f"{run_folder}: the burst record ends at {t[-1]:.4g} s, before {burst_stop():.4g} s")
    kept = t > pulse_stop()
    return t[kept], v[kept] - v[0]


def burst_cpu(run_folder, log):
    """ngspice's analysis time of a pulse run, and the part of it spent on the burst, by time points."""
    found = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not found:
        raise measure.MeasurementError(f"{run_folder}: no analysis time in the log")
    t = decks.read_waves(run_folder, 2)[:, 0]
    total = float(found[1])
    return total, total * np.count_nonzero(t > pulse_stop()) / t.size


def ctle_pulse(corner, code, folder):
    """The corrected response to one +1 symbol about zero at the slicer input in mV, through the whole channel.

    Each edge of the bench pulse swings the transmitter by 2A, as every transition of the lane
    does. One symbol from the mid level, with edges of A, leaves the CTLE nearly linear and puts
    the slow corner's middle level a third wider than the lane's (Design failures, Model and
    transistor agreement). The same run then sends the burst that corrects the pulse. Returns the
    corrected pulse, the isolated one and a record of the fit.
    """
    source = prbs.pulse_burst_text([(s + 1) // 2 for s in burst_symbols()], burst_at(), t0=PULSE_AT)
    run_folder = Path(folder) / f"pulse{code}"
    log = simulate("lane_pulse", run_folder, decks.pulse_files(corner, code, source, burst_stop()), corner, decks.PULSE_CELLS)
    t, isolated = pulse_record(run_folder)
    record_t, record_mv = burst_record(run_folder)
    grid, corrected, figures = fit.correct(t - PULSE_AT, isolated, burst_symbols(), record_t, record_mv, burst_at(), UI)
    total, burst = burst_cpu(run_folder, log)
    figures = dict(figures, locks=[lock * 1e12 for lock in figures["locks"]], cpu_s=total, burst_cpu_s=burst)
    return (grid + PULSE_AT, corrected), (t, isolated), figures


# threshold dac

def dac_table(corner, folder):
    """Input-referred thresholds in mV of the slicer bench's nine lane codes, -127 to 127, from one transient."""
    from benches import slicer
    return {int(code): float(1e3 * volts) for code, volts in slicer.search(corner, slicer.LANE_CODES, folder).items()}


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


def chain_codes():
    return decks.Codes(0, CHAIN_CODE, {kind: [0] * 4 for kind in decks.TYPES})


def chain_run(corner, toggles, folder, name, stop):
    codes = chain_codes()
    run_folder = Path(folder) / name
    simulate("lane_chain", run_folder, decks.chain_files(corner, codes, chain_points(toggles), stop), corner, decks.CHAIN_CELLS)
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


def vernier_toggles(targets):
    """Toggle times, one a UI, from the crossing targets of each phase in each cycle.

    targets maps a phase to its target times, one for each trial cycle. Returns the toggles in time
    order, each with its phase and the level it sets (1 for the p side high).
    """
    toggles = sorted((time, phase) for phase, times in targets.items() for time in times)
    times = np.array([time for time, _ in toggles])
    if times.size and np.any(np.diff(times) < CHAIN_EDGE):
        raise measure.MeasurementError("two vernier toggles lie closer than one edge")
    return [(time, phase, (index + 1) % 2) for index, (time, phase) in enumerate(toggles)]


def vernier_trials(t, v, clocks, decisions, toggles, path_delay, apertures, vdd):
    """For each toggle: its phase, the clock edge it is timed from, its crossing after that edge, and whether it was caught.

    The edge is the phase's clock edge nearest the crossing less the phase's guessed aperture. The
    error slicer's decision CHAIN_READ after the edge tells whether the crossing came early enough
    for the new level.
    """
    edges = clock_edges(t, clocks, vdd)
    found = []
    for time, phase, level in toggles:
        crossing = zero_crossing(t, v, time + path_delay)
        own = edges[phase]
        if own.size == 0:
            raise measure.MeasurementError(f"phase {phase} has no clock edge")
        near = own[np.argmin(np.abs(own - (crossing - apertures[phase])))]
        if abs(crossing - apertures[phase] - near) > EDGE_MATCH:
            raise measure.MeasurementError(f"phase {phase} has no clock edge near the crossing at {crossing:.4g} s")
        if near + CHAIN_READ > t[-1]:
            raise measure.MeasurementError(f"the record ends before phase {phase} decides on the crossing at {crossing:.4g} s")
        decided = int(np.interp(near + CHAIN_READ, t, decisions[:, phase]) > vdd / 2)
        found.append((phase, near, crossing - near, decided == level))
    return found


def aperture_bracket(offsets, caught):
    """The aperture of one phase, between the latest caught crossing and the earliest missed one.

    offsets are crossing times after the phase's clock edge, and caught tells for each whether the
    decision after that edge took the new level. Returns (low, high).
    """
    offsets = np.asarray(offsets, dtype=float)
    caught = np.asarray(caught)
    if offsets.ndim != 1 or offsets.size == 0 or offsets.shape != caught.shape or not np.all(np.isfinite(offsets)):
        raise measure.MeasurementError("aperture trials need one finite offset and one decision each")
    if caught.dtype != bool:
        raise measure.MeasurementError("aperture decisions must be true or false")
    if caught.all() or not caught.any():
        side = "after" if caught.all() else "before"
        raise measure.MeasurementError(f"the aperture lies {side} every trial")
    low, high = offsets[caught].max(), offsets[~caught].min()
    if low >= high:
        raise measure.MeasurementError(f"a crossing {low * 1e12:.2f} ps after the edge was caught and one at {high * 1e12:.2f} ps was missed")
    return low, high


def trial_stop(targets):
    last = max(max(times) for times in targets.values())
    return last + CHAIN_TAIL


def phase_trials(trials, phase):
    return [trial[2] for trial in trials if trial[0] == phase], [trial[3] for trial in trials if trial[0] == phase]


def fine_windows(trials, spread=PHASE_SPREAD):
    """Where each phase's fine trials go: its own coarse bracket, narrowed to the pooled bracket of all phases.

    The coarse trials of the four phases are staggered by a quarter of their spacing, so pooled
    they bracket a common aperture four times finer. A phase keeps only the part of its own
    bracket within spread of the pooled one, or all of it where the phases do not pool.
    """
    own = [aperture_bracket(*phase_trials(trials, p)) for p in range(4)]
    try:
        low, high = aperture_bracket([trial[2] for trial in trials], [trial[3] for trial in trials])
    except measure.MeasurementError:
        return own
    windows = []
    for own_low, own_high in own:
        narrowed = (max(own_low, low - spread), min(own_high, high + spread))
        windows.append(narrowed if narrowed[0] < narrowed[1] else (own_low, own_high))
    return windows


def chain_guess(corner):
    return CHAIN_GUESS.get(spice.corner(corner)["process"], CHAIN_GUESS["tt"])


def coarse_shifts():
    """The four phases' coarse trials staggered by a quarter of their spacing."""
    spacing = COARSE_SPAN / (COARSE_TRIALS - 1)
    return [p * spacing / 4 for p in range(4)]


def coarse_targets(guess, shift):
    """Crossing targets of the coarse trials, one a cycle for each phase, spread over COARSE_SPAN about guess."""
    cycles = range(CHAIN_FIRST, CHAIN_FIRST + COARSE_TRIALS)
    spread = np.linspace(-COARSE_SPAN / 2, COARSE_SPAN / 2, COARSE_TRIALS)
    return {p: [decks.clock_rise(c) + p * UI + guess + shift[p] + o for c, o in zip(cycles, spread)] for p in range(4)}


def aperture(corner, folder):
    """Each phase's sampling instant, as the time at which the slicer input's zero crossing is caught.

    The slicer input toggles once a UI, near the sampling edge of the phase that owns the UI, and
    the toggles move from cycle to cycle, so one run tries each phase at several offsets. A coarse
    run around the process's CHAIN_GUESS finds the clock edges, the path from the bench source to
    the slicer input and a bracket for each phase, and a fine run on the same edges splits each
    bracket. Returns the instants after the bench clock's rising edge, the aperture offsets after
    each slicer clock edge, and the final brackets.
    """
    vdd = vdd_of(corner)
    guess = chain_guess(corner)
    cycles = range(CHAIN_FIRST, CHAIN_FIRST + COARSE_TRIALS)
    shift = coarse_shifts()
    for attempt in range(COARSE_RETRIES + 1):
        targets = coarse_targets(guess, shift)
        toggles = vernier_toggles(targets)
        t, v, clocks, decisions = chain_run(corner, [time for time, _, _ in toggles], folder, f"coarse{attempt}", trial_stop(targets))
        path_delay = float(np.median([zero_crossing(t, v, time) - time for time, _, _ in toggles]))
        trials = vernier_trials(t, v, clocks, decisions, toggles, path_delay, [APERTURE_GUESS] * 4, vdd)
        caught = [phase_trials(trials, p)[1] for p in range(4)]
        if all(any(one) and not all(one) for one in caught):
            break
        # every phase moves together, so the toggles keep their spacing
        later, earlier = any(all(one) for one in caught), any(not any(one) for one in caught)
        if later and earlier:
            raise measure.MeasurementError("one phase's aperture lies after the coarse trials and another's before")
        shift = [one + (0.75 if later else -0.75) * COARSE_SPAN for one in shift]
    else:
        raise measure.MeasurementError("the aperture of a phase lies outside every coarse run")
    windows = fine_windows(trials)

    # Fine trials go evenly inside each window, timed from the coarse run's edge of the same cycle.
    # That is the edge nearest the place of the phase's edge in the last coarse cycle, because an
    # edge close to the bench clock edge falls on either side of it as the clocks settle.
    edges = clock_edges(t, clocks, vdd)
    fine_cycles = range(CHAIN_FIRST, CHAIN_FIRST + FINE_TRIALS)
    targets = {}
    for phase, (low, high) in enumerate(windows):
        offsets = np.linspace(low, high, FINE_TRIALS + 2)[1:-1]
        own = edges[phase]
        place = edge_in_cycle(own, cycles[-1]) - decks.clock_rise(cycles[-1])
        targets[phase] = []
        for cycle, offset in zip(fine_cycles, offsets):
            nominal = decks.clock_rise(cycle) + place
            if nominal > own[-1] + PERIOD / 2:
                anchor = own[-1] + PERIOD * np.round((nominal - own[-1]) / PERIOD)
            else:
                anchor = own[np.argmin(np.abs(own - nominal))]
            targets[phase].append(anchor + offset)
    toggles = [(time - path_delay, phase, level) for time, phase, level in vernier_toggles(targets)]
    settled_cycle = fine_cycles[-1]
    t, v, clocks, decisions = chain_run(corner, [time for time, _, _ in toggles], folder, "fine", trial_stop(targets))
    fine = vernier_trials(t, v, clocks, decisions, toggles, path_delay, [(low + high) / 2 for low, high in windows], vdd)
    brackets = [aperture_bracket(*phase_trials(trials + fine, p)) for p in range(4)]

    edges = clock_edges(t, clocks, vdd)
    settled = [edge_in_cycle(edges[p], settled_cycle) - decks.clock_rise(settled_cycle) for p in range(4)]
    offsets = [(low + high) / 2 for low, high in brackets]
    return [settled[p] + offsets[p] for p in range(4)], offsets, [high - low for low, high in brackets]


def choose_pi(instants, delays, lock_rel):
    """The I interpolator code that puts phase 0 on a lock point, and every phase's predicted instant.

    instants are the four phases' sampling instants at CHAIN_CODE after the bench clock's rising
    edge, and delays the interpolator's delay at each code. The Q interpolator runs 16 codes on.
    A lock point comes once a quadrant, and the delay table takes three quadrants from the first
    by symmetry, so codes within PI_TIE_PS of the best count as equal and the lowest is taken.
    """
    phase0 = instants[0] + delays - delays[CHAIN_CODE]
    target = TX_START + lock_rel - decks.clock_rise(0)
    code, error = measure.choose_pi_code(phase0 * 1e12, target * 1e12, period_ps=UI * 1e12, tie_ps=PI_TIE_PS)
    shift = delays[code] - delays[CHAIN_CODE]
    q_shift = delays[(code + 16) % 64] - delays[(CHAIN_CODE + 16) % 64]
    predicted = [instants[0] + shift, instants[1] + q_shift, instants[2] + shift, instants[3] + q_shift]
    return code, error * 1e-12, predicted


# thresholds

def choose_thresholds(table_mv, d_mv):
    """Codes for hi at +D/2, lo at -D/2 and err at the middle level, from the slicer's measured DAC curve."""
    targets = {"hi": d_mv / 2, "lo": -d_mv / 2, "err": 0.0}
    return {kind: [measure.code_for_threshold(table_mv, target)] * 4 for kind, target in targets.items()}


# block runs

def block_runs(corner, folder):
    """Every block run of the corner, LANE_JOBS ngspice runs at a time.

    Returns the corrected CTLE pulses {code: (t_s, mV)}, each the response to one +1 symbol about
    zero at the slicer input, the DAC table {signed code: mV}, the interpolator's delay at each
    code, the four phases' sampling instants at CHAIN_CODE after the bench clock's rising edge and
    their aperture offsets after the slicer clock edges, a summary of the pulse fits and the CPU
    time of all the runs. The record is also written to blocks.json in folder, and the isolated
    pulses with each fit's figures to ISOLATED beside it. Every reader takes its lock instant from
    the corrected pulse, the only pulse of blocks.json.
    """
    from benches import pi
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds()

    # the serial chains first, so the pulses fill in around them
    with ThreadPoolExecutor(jobs()) as pool:
        aperture_job = pool.submit(aperture, corner, folder / "chain")
        table_job = pool.submit(dac_table, corner, folder / "dac")
        delays_job = pool.submit(pi.code_delays, corner, folder / "pi")
        pulse_jobs = {code: pool.submit(ctle_pulse, corner, code, folder) for code in CTLE_CODES}
        found = {code: job.result() for code, job in pulse_jobs.items()}
        table = table_job.result()
        delays = delays_job.result()
        instants, offsets, brackets = aperture_job.result()

    pulses = {code: corrected for code, (corrected, _, _) in found.items()}
    fits = {code: figures for code, (_, _, figures) in found.items()}
    summary = {"symbols": BURST_SYMBOLS, "burst_cpu_s": sum(f["burst_cpu_s"] for f in fits.values()),
               "pulse_cpu_s": sum(f["cpu_s"] for f in fits.values()),
               "isolated_lock_ps": {str(code): f["locks"][0] for code, f in fits.items()},
               "lock_ps": {str(code): f["locks"][-1] for code, f in fits.items()},
               "fits": {str(code): len(f["locks"]) - 1 for code, f in fits.items()}}
    blocks = {"corner": corner, "pulses": pulses, "pulse_at_s": PULSE_AT, "dac_table_mv": table,
              "pi_delays_ps": [float(d) for d in delays], "instants_ps": [float(i * 1e12) for i in instants],
              "chain_code": CHAIN_CODE, "tx_start_s": TX_START, "aperture_offsets_ps": [float(o * 1e12) for o in offsets],
              "pulse_fit": summary, "cpu_s": cpu_seconds() - start}
    save_blocks(blocks, folder / "blocks.json")
    isolated = {str(code): {"pulse": [list(t), list(v)], **fits[code]} for code, (_, (t, v), _) in found.items()}
    (folder / ISOLATED).write_text(json.dumps(isolated, default=float))
    (folder / "chain" / "brackets.json").write_text(json.dumps([b * 1e12 for b in brackets]))
    return blocks


def isolated_pulses(folder):
    """The isolated pulses {code: (t_s, mV)} that the block runs in folder corrected, with each fit's figures."""
    path = Path(folder) / ISOLATED
    if not path.exists():
        raise measure.MeasurementError(f"{path}: no record of the isolated pulses")
    try:
        record = json.loads(path.read_text())
        return {int(code): ((np.array(one["pulse"][0]), np.array(one["pulse"][1])), one) for code, one in record.items()}
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise measure.MeasurementError(f"{path}: {error}") from None


def save_blocks(blocks, path):
    record = dict(blocks, pulses={str(code): [list(t), list(v)] for code, (t, v) in blocks["pulses"].items()},
                  dac_table_mv={str(code): mv for code, mv in blocks["dac_table_mv"].items()})
    Path(path).write_text(json.dumps(record, default=float))


def load_blocks(path):
    """A block-run record as block_runs returned it."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasurementError(f"{path}: no block-run record")
    record = json.loads(path.read_text())
    missing = {"corner", "pulses", "pulse_at_s", "dac_table_mv", "pi_delays_ps", "instants_ps", "chain_code",
               "tx_start_s", "pulse_fit"} - set(record)
    if missing:
        raise measure.MeasurementError(f"{path}: no {', '.join(sorted(missing))}")
    record["pulses"] = {int(code): (np.array(t), np.array(v)) for code, (t, v) in record["pulses"].items()}
    record["dac_table_mv"] = {int(code): mv for code, mv in record["dac_table_mv"].items()}
    return record


def choose_codes(blocks):
    """The codes that stand in for training, and the figures they were chosen by."""
    ctle_code, figures = measure.choose_ctle_code(blocks["pulses"], UI)
    chosen = figures[ctle_code]
    lock_rel = chosen.instant - blocks["pulse_at_s"]
    thresholds = choose_thresholds(blocks["dac_table_mv"], chosen.level)
    instants = np.array(blocks["instants_ps"]) * 1e-12
    delays = np.array(blocks["pi_delays_ps"]) * 1e-12
    pi_code, pi_error, predicted = choose_pi(instants, delays, lock_rel)
    ctle = {code: {"opening_mv": f.opening, "d_mv": f.level, "cursors_mv": list(f.cursors),
                   "lock_ps": (f.instant - blocks["pulse_at_s"]) * 1e12} for code, f in figures.items()}
    return decks.Codes(ctle_code, pi_code, thresholds), {"ctle": ctle, "d_mv": chosen.level, "lock_rel_ps": lock_rel * 1e12,
                                                         "pi_error_ps": pi_error * 1e12, "instants_ps": [i * 1e12 for i in predicted]}


def deck_timing(blocks, codes):
    """The channel delay to the lock point and the instant at which phase 0 samples symbol 0, for these codes."""
    if blocks["tx_start_s"] != TX_START:
        raise measure.MeasurementError(f"the block runs assumed a transmitter start of {blocks['tx_start_s']:.4g} s")
    if codes.ctle not in blocks["pulses"]:
        raise measure.MeasurementError(f"the block runs hold no pulse for CTLE code {codes.ctle}")
    t, pulse = blocks["pulses"][codes.ctle]
    lock_rel = measure.lock_instant(t, pulse, UI) - blocks["pulse_at_s"]
    delays = np.array(blocks["pi_delays_ps"]) * 1e-12
    chain = blocks["chain_code"]
    phase0 = blocks["instants_ps"][0] * 1e-12 + delays[codes.pi] - delays[chain] + decks.clock_rise(0)
    error = float(measure.wrapped(phase0 - (TX_START + lock_rel), UI))
    return lock_rel, TX_START + lock_rel + error


# whole lane

WORD_BITS = 16


def lane_saves():
    saves = ["v(xslice.outp)", "v(xslice.outn)", "v(clk_1g)", "i(vsupply)"]
    for kind in decks.TYPES:
        saves += [f"v({kind}_w_{bit})" for bit in range(WORD_BITS)]
    return saves


def lane_symbols(channel_delay, symbols=LANE_SYMBOLS):
    """The PRBS7 bits, their precoded symbols and the end of the run.

    The run ends as the last symbol reaches the slicers, and the compared bits run from the
    preamble or the first whole word after the settle words to the last whole word. With fewer
    symbols the line carries the same data and the run ends as symbol `symbols` arrives.
    """
    x = prbs.prbs7(LANE_SYMBOLS)
    return x, prbs.precode(x), TX_START + channel_delay + symbols * UI


def lane_run(corner, codes, folder, channel_delay, step=None, symbols=LANE_SYMBOLS, awake=True, name="lane"):
    """The whole deck's bits, symbols, waveforms, stop time and largest time step.

    Where the transient stops with a time step too small, the deck runs once more at RETRY_STEP
    of its largest step, and the stopped try's log is kept as stopped.log. At the fast corner a
    slicer tail thrown past the rails by the first Newton try after a clock edge stops the run within
    the first clock cycles at some interpolator codes (Design failures, Fast-corner time step), so the
    failed try costs little. step, where given, replaces the corner's largest step.
    """
    x, w, stop = lane_symbols(channel_delay, symbols)
    run_folder = Path(folder) / name
    step = step or decks.whole_deck_step(corner)
    source = prbs.source_text(w, t0=TX_START)
    try:
        simulate("lane", run_folder, decks.lane_files(corner, codes, source, stop, step, awake), corner)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        shutil.copyfile(run_folder / "run.log", run_folder / "stopped.log")
        step *= RETRY_STEP
        simulate("lane", run_folder, decks.lane_files(corner, codes, source, stop, step, awake), corner)
    return x, w, decks.read_waves(run_folder, len(lane_saves())), stop, step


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


def lane_deck(corner, codes, folder, blocks=None, model_eye=None, step=None):
    """The whole transistor deck on the given codes, and the lane figures with a log.

    The channel delay and the instant at which the code samples come from the block runs, by
    default from the record that block_runs left in folder. With model_eye (the model's height,
    margins in mV and in time and phases at the same codes) the slicer input is also sampled at the
    model's instants and both agreements are added to the figures.
    """
    folder = Path(folder)
    blocks = blocks or load_blocks(folder / "blocks.json")
    if blocks["corner"] != corner:
        raise measure.MeasurementError(f"the block runs are of corner {blocks['corner']}, not {corner}")
    vdd = vdd_of(corner)
    channel_delay, first_symbol = deck_timing(blocks, codes)

    before = cpu_seconds()
    sent_x, sent_w, data, stop, step = lane_run(corner, codes, folder, channel_delay, step)
    cpu = cpu_seconds() - before
    t = data[:, 0]
    arrival = TX_START + channel_delay
    streams = received_bits(data, vdd, arrival + SETTLE_WORDS * 4 * PERIOD)
    errors, compared, lag = count_errors(sent_x, streams)

    symbols = 2 * np.array(sent_w) - 1
    v_mv = (data[:, 1] - data[:, 2]) * 1e3
    eye = measure.subeye(t, v_mv, symbols, UI, first_symbol, t_from=arrival + EYE_SKIP * UI)
    # the deck's tran line carries the stop time to five digits, so the record may end a fraction of a
    # picosecond short of it
    if stop - t[-1] > 1e-12:
        raise measure.MeasurementError(f"the deck ended at {t[-1]:.6g} s, before its stop time {stop:.6g} s")
    energy = measure.energy_pj_per_bit(t, -data[:, 4], vdd, arrival + ENERGY_SKIP * UI, min(stop, t[-1]))

    results = {"bit_errors": errors, "bits_compared": compared, "subeye_height_mv": eye.height_mv,
               "subeye_width_ui": eye.width_ui, "energy_pj_per_bit": energy}
    residuals = pulse_residuals(t, v_mv, symbols, blocks, folder, codes.ctle, arrival + EYE_SKIP * UI, t[-1])
    compared_with_model = None
    if model_eye is not None:
        lock_s = blocks["tx_start_s"] + channel_delay
        offsets = [phase["offset_ps"] * 1e-12 for phase in model_eye["phases"]]
        phases = agreement.phase_samples(t, v_mv, sent_w, lock_s, offsets, skip=EYE_SKIP)
        table = blocks["dac_table_mv"]
        hi_mv = [measure.threshold_from_table(code, table) for code in codes.thresholds["hi"]]
        lo_mv = [measure.threshold_from_table(code, table) for code in codes.thresholds["lo"]]
        compared_with_model = agreement.compare(model_eye["height_mv"], model_eye["margin_mv"], model_eye["timing"],
                                                phases, hi_mv, lo_mv)
        results["height_agreement_pct"] = compared_with_model["height_agreement_pct"]
        results["margin_agreement_pct"] = compared_with_model["margin_agreement_pct"]
    log = {"corner": corner, "codes": codes.describe(), "results": results, "agreement": compared_with_model,
           "lag": lag, "subeye_uis": eye.uis, "residual_mv": residuals,
           "upper_mv": eye.upper_mv, "lower_mv": eye.lower_mv, "symbols_simulated": len(sent_w),
           "channel_delay_ps": channel_delay * 1e12, "first_symbol_ps": first_symbol * 1e12, "step_ps": step * 1e12,
           "time_points": len(t), "cpu_s": cpu}
    (folder / "deck.json").write_text(json.dumps(log, indent=1, default=float))
    return results, log


def pulse_residuals(t, v_mv, symbols, blocks, folder, code, start, stop):
    """rms difference in mV between the lane's slicer input and the superposed pulses of its code, isolated and corrected.

    Both pulses keep their own time base from launch, with no shift, and the window starts
    EYE_SKIP symbols after the first symbol's lock instant.
    """
    isolated, _ = isolated_pulses(folder)[code]
    found = {}
    for name, (pulse_t, pulse_mv) in (("isolated", isolated), ("corrected", blocks["pulses"][code])):
        found[name] = fit.rms_residual(t, v_mv, pulse_t - blocks["pulse_at_s"], pulse_mv, symbols, blocks["tx_start_s"],
                                       UI, start, stop)
    return found


# slice in idle

def power_window(arrival, stop, words=IDLE_WORDS):
    """Whole word periods of the deserialiser's clock, four bench clock periods each, from the first
    bench clock edge after both the first symbol's arrival and the power-up words."""
    after = max(arrival, STARTUP_WORDS * WORD)
    first = int(np.ceil((after - decks.CLOCK_START) / PERIOD - 1e-9))
    start, end = decks.clock_rise(first), decks.clock_rise(first + 4 * words)
    if end > stop:
        raise measure.MeasurementError(f"{words} whole words from {start:.4g} s end after the run's stop at {stop:.4g} s")
    return start, end


def supply_power_mw(t, i_supply, vdd, t_from, t_to):
    """Mean supply power in mW from t_from to t_to. i_supply is the current drawn, -i(vsupply)."""
    return measure.energy_pj_per_bit(t, i_supply, vdd, t_from, t_to, BIT_RATE) * BIT_RATE * 1e-9


def idle(corner, codes, folder, blocks=None, step=None):
    """The slice's supply power with awake low and with awake high, on the same codes, data and run length.

    In the idle run awake is low from the operating point on, which gates the slicers and their
    clocks while the interpolators, CTLE, bias and ck_aon run. Both runs stop IDLE_SYMBOLS UIs after
    the first symbol reaches the slicers and go side by side.
    """
    folder = Path(folder)
    blocks = blocks or load_blocks(folder / "blocks.json")
    if blocks["corner"] != corner:
        raise measure.MeasurementError(f"the block runs are of corner {blocks['corner']}, not {corner}")
    vdd = vdd_of(corner)
    channel_delay, _ = deck_timing(blocks, codes)
    arrival = TX_START + channel_delay
    stop = lane_symbols(channel_delay, IDLE_SYMBOLS)[2]
    start, end = power_window(arrival, stop)

    before = cpu_seconds()
    with ThreadPoolExecutor(min(2, jobs())) as pool:
        found = {name: pool.submit(lane_run, corner, codes, folder / "idle", channel_delay, step, IDLE_SYMBOLS, name == "active", name)
                 for name in ("idle", "active")}
        found = {name: job.result() for name, job in found.items()}
    results = {}
    for name, (_, _, data, _, _) in found.items():
        t = data[:, 0]
        if stop - t[-1] > 1e-12:
            raise measure.MeasurementError(f"the {name} run ended at {t[-1]:.6g} s, before its stop time {stop:.6g} s")
        results[f"{name}_power_mw"] = supply_power_mw(t, -data[:, 4], vdd, start, end)
    results["idle_to_active_ratio"] = results["idle_power_mw"] / results["active_power_mw"]
    log = {"corner": corner, "codes": codes.describe(), "results": results, "symbols_after_arrival": IDLE_SYMBOLS,
           "arrival_ps": arrival * 1e12, "window_ps": [start * 1e12, end * 1e12], "words": IDLE_WORDS,
           "step_ps": {name: one[4] * 1e12 for name, one in found.items()}, "cpu_s": cpu_seconds() - before}
    (folder / "idle" / "idle.json").write_text(json.dumps(log, indent=1, default=float))
    return results, log


# decks for a run by hand

# codes that the logic found at the typical corner in a lane run, and the channel delay to the lock
# instant of CTLE code 5 in block runs at that corner
DEFAULT_CODES = decks.Codes(5, 43, {"hi": [45, 46, 46, 45], "lo": [175, 173, 175, 175], "err": [129, 2, 0, 130]})
DEFAULT_CHANNEL_DELAY = 1354.57e-12
DEFAULT_PULSE_CODE = 5


def write_defaults():
    """The includes of benches/lane.sp, lane_pulse.sp and lane_chain.sp at the typical corner, so that
    ngspice runs each by hand: the whole deck on DEFAULT_CODES, the pulse run of DEFAULT_PULSE_CODE and
    the first coarse run of the clock chain."""
    corner = "tt"
    _, w, stop = lane_symbols(DEFAULT_CHANNEL_DELAY)
    files = decks.lane_files(corner, DEFAULT_CODES, prbs.source_text(w, t0=TX_START), stop, decks.whole_deck_step(corner))
    spice.write_defaults("lane", files, corner, wire_scale=1)
    source = prbs.pulse_burst_text([(s + 1) // 2 for s in burst_symbols()], burst_at(), t0=PULSE_AT)
    files = decks.pulse_files(corner, DEFAULT_PULSE_CODE, source, burst_stop())
    spice.write_defaults("lane_pulse", files, corner, wire_scale=1, cell_names=decks.PULSE_CELLS)
    targets = coarse_targets(chain_guess(corner), coarse_shifts())
    toggles = [time for time, _, _ in vernier_toggles(targets)]
    files = decks.chain_files(corner, chain_codes(), chain_points(toggles), trial_stop(targets))
    spice.write_defaults("lane_chain", files, corner, wire_scale=1, cell_names=decks.CHAIN_CELLS)


def trained_codes(blocks, folder):
    """Training by the real logic on the model of these block figures, and the model's eye at its codes."""
    from model import corner_bench
    handed, _, model_eye = corner_bench.train(blocks, Path(folder) / "model")
    thresholds = {kind: handed[kind] for kind in decks.TYPES}
    return decks.Codes(handed["ctle"], handed["pi"], thresholds), model_eye


def run(corner, step=None):
    """Block runs, training by the logic on the model, and the whole deck on the codes it found."""
    folder = folder_for(corner)
    blocks = block_runs(corner, folder)
    codes, model_eye = trained_codes(blocks, folder)
    stand_in, choice = choose_codes(blocks)
    results, deck_log = lane_deck(corner, codes, folder, blocks, model_eye, step)
    table = blocks["dac_table_mv"]
    log = {"corner": corner, "codes": codes.describe(), "block_run_codes": stand_in.describe(), **choice,
           "agreement": deck_log["agreement"], "threshold_table_mv": table,
           "aperture_offsets_ps": blocks["aperture_offsets_ps"], "pi_delays_ps": blocks["pi_delays_ps"],
           "chain_instants_ps": blocks["instants_ps"], "pulse_fit": blocks["pulse_fit"],
           **{key: deck_log[key] for key in ("results", "lag", "subeye_uis", "upper_mv", "lower_mv", "symbols_simulated", "residual_mv",
                                             "step_ps", "time_points")},
           "cpu_s": {"block_runs": blocks["cpu_s"], "burst": blocks["pulse_fit"]["burst_cpu_s"], "whole_deck": deck_log["cpu_s"]}}
    (folder / "lane.json").write_text(json.dumps(log, indent=1, default=float))
    return results, log
