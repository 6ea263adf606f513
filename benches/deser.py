import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from benchlib import measure, prbs, spice

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 250e-12
UI = PERIOD / 4
EDGE = 15e-12
FIRST_EDGE = 1e-9
STOP = 8.5e-9
SETTLE = 3e-9
DATA_DELAY = 45e-12
CLOCK_OHM = 50
KINDS = ("hi", "lo", "err")
SEEDS = {"hi": 0x5A, "lo": 0x33, "err": 0x0F}
CLOCK_WIRE = 8e-15
SETUP_OFFSETS = np.arange(40, -47.5, -5) * 1e-12
SLICER_STOP = 3.5e-9
SLICER_SETTLE = 2e-9
SLICER_COMMON_MODE = {"tt": 0.45, "ss": 0.40, "ff": 0.50}
OVERDRIVES = (0.022, 0.001)
FALLING_PHASES = (0, 3)
CELLS = ["rx_deser"]
SLICER_CELLS = ["rx_slicer", "rx_deser"]
DECKS = ("deser", "deser_op", "deser_setup", "deser_slicers")


def flop_names(netlist):
    """Instance names of the flip-flops placed in the deserialiser's subcircuit, in lower case."""
    body = re.search(r"(?ims)^\.subckt\s+rx_deser\s.*?^\.ends", re.sub(r"\n\+", " ", netlist))
    if not body:
        raise ValueError("no rx_deser subcircuit")
    return [name.lower() for name in re.findall(r"(?im)^(x\S*)\s.*\srx_deser_dffn?\s*$", body.group(0))]


def flop_count(netlist):
    return len(flop_names(netlist))


def power_up(names, vdd, clock="ck_aon"):
    """.ic lines, without uic, that hold the clock low and every keeper node high for the operating point.

    ngspice releases them at t = 0, before the first clock edge.
    """
    if not names:
        raise ValueError("no flip-flop to hold")
    return [f".ic v({clock})=0"] + [f".ic v({name}.qn)={vdd}" for name in names]


def transistor_count(netlist, cell="rx_deser"):
    """Transistors in a cell, its subcircuits expanded."""
    joined = re.sub(r"\n\+", " ", netlist)
    bodies = {found[1].lower(): found[2] for found in
              re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", joined)}
    if cell.lower() not in bodies:
        raise ValueError(f"no {cell} subcircuit")

    def count(name, depth=0):
        if depth > 10 or name not in bodies:
            raise ValueError(f"subcircuit {name} missing or nested too deep")
        total = 0
        for line in bodies[name].splitlines():
            words = line.split()
            if not words:
                continue
            if words[0][0] in "Nn":
                total += 1
            elif words[0][0] in "Xx":
                total += count(words[-1].lower(), depth + 1)
        return total
    return count(cell.lower())


def patterns(cycles):
    return {kind: np.array(prbs.prbs7(4 * cycles, SEEDS[kind]), dtype=np.uint8) for kind in KINDS}


def data_pwl(bits, phase, vdd):
    """Phase p's decisions, each changing DATA_DELAY after its sampling instant."""
    points = [(0.0, vdd * bits[phase])]
    level = bits[phase]
    for cycle in range(1, len(bits) // 4):
        bit = bits[4 * cycle + phase]
        if bit != level:
            middle = FIRST_EDGE + cycle * PERIOD + phase * UI + DATA_DELAY
            points += [(middle - EDGE / 2, vdd * level), (middle + EDGE / 2, vdd * bit)]
            level = bit
    return " ".join(f"{t * 1e12:.2f}p {v:.4f}" for t, v in points)


def port_nets():
    inputs = [f"d_{kind}{phase}" for kind in KINDS for phase in (3, 2, 1, 0)]
    words = [f"w_{kind}{bit}" for kind in KINDS for bit in range(15, -1, -1)]
    return inputs, words


def data_sources(sent, vdd):
    """stimulus.spice of the deser deck: each phase's decisions as a PWL source."""
    return "".join(f"Vd_{kind}{phase} s_{kind}{phase} 0 pwl({data_pwl(sent[kind], phase, vdd)})\n"
                   for kind in KINDS for phase in range(4))


def power_up_text(netlist, vdd):
    """powerup.spice: ck_aon low and every keeper of the block's flip-flops high."""
    return "\n".join(power_up([f"xdut.{name}" for name in flop_names(netlist)], vdd)) + "\n"


def deser_columns():
    inputs, words = port_nets()
    return ["ck_src", "ck_aon", "clk_1g"] + [f"xdut.ck_{kind}" for kind in KINDS] + inputs + words + ["isup", "vdd"]


def setup_columns():
    return ["ck"] + [f"q{kind}{index}" for kind in "rf" for index in range(len(SETUP_OFFSETS))]


def slicer_columns():
    inputs, _ = port_nets()
    return [f"ck{phase}" for phase in range(4)] + [f"xdut.ck_{kind}" for kind in KINDS] + inputs


def data_time(step, kind, offset):
    return FIRST_EDGE + step * PERIOD + (PERIOD / 2 if kind == "f" else 0.0) - offset


def crossings(time, value, level, rising=True):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise ValueError("waveform is empty, ragged or not finite")
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def setup_time(offsets, delays):
    """Smallest D-to-clock offset whose clock-to-output delay is within 10 % of the settled one.

    offsets run from the largest down; a delay of None or nan is a missed capture.
    """
    offsets = np.asarray(offsets, float)
    delays = np.array([np.nan if one is None else one for one in delays], float)
    if offsets.size < 3 or offsets.shape != delays.shape or np.any(np.diff(offsets) >= 0):
        raise ValueError("offsets must fall and match the delays")
    if not np.isfinite(delays[0]):
        raise ValueError("the flip-flop misses even the earliest data")
    limit = 1.1 * delays[0]
    good = np.isfinite(delays) & (delays <= limit)
    last = int(np.argmin(good)) - 1 if not good.all() else len(offsets) - 1
    return float(offsets[last])


def capture_delays(clock_edges, outputs, edge_times):
    """Delay from each capture edge to the output's next crossing, None where it comes a period late."""
    delays = []
    for time, value, edge in zip(*outputs, edge_times):
        after = [one for one in crossings(time, value, value.max() / 2, None) if one > edge]
        later = clock_edges[clock_edges > edge]
        bound = later[0] if later.size else np.inf
        delays.append(after[0] - edge if after and after[0] < bound else None)
    return delays


def setup_times(waves, vdd):
    time, clock = waves["ck"]
    rises, falls = crossings(time, clock, vdd / 2), crossings(time, clock, vdd / 2, False)
    found = {}
    for kind, edges in (("r", rises), ("f", falls)):
        worst = 0.0
        for step in (4, 8):
            target = data_time(step, kind, 0.0)
            edge = edges[np.argmin(abs(edges - target))]
            outputs = ([], [])
            for index in range(len(SETUP_OFFSETS)):
                outputs[0].append(waves[f"q{kind}{index}"][0])
                outputs[1].append(waves[f"q{kind}{index}"][1])
            delays = capture_delays(edges, outputs, [edge] * len(SETUP_OFFSETS))
            offsets = edge - np.array([data_time(step, kind, offset) for offset in SETUP_OFFSETS])
            worst = max(worst, setup_time(offsets, delays))
        found[kind] = worst
    return found


def capture(phase, rises, falls, setup):
    """The clock edges that retime a phase's decisions, and the setup that they need."""
    return (falls, setup["f"]) if phase in FALLING_PHASES else (rises, setup["r"])


def retiming_slack(data_edges, capture_edges, setup):
    """Worst time left after setup from each data change to the edge that captures it."""
    capture_edges = np.sort(np.asarray(capture_edges, float))
    slacks = []
    for edge in np.asarray(data_edges, float):
        later = capture_edges[capture_edges > edge]
        if later.size:
            slacks.append(later[0] - edge - setup)
    if not slacks:
        raise ValueError("no data change is followed by a capture edge")
    return float(min(slacks))


def hold_margin(data_edges, capture_edges):
    """Worst time from a capture edge to the next data change."""
    capture_edges = np.sort(np.asarray(capture_edges, float))
    margins = []
    for edge in np.asarray(data_edges, float):
        earlier = capture_edges[capture_edges < edge]
        if earlier.size:
            margins.append(edge - earlier[-1])
    if not margins:
        raise ValueError("no data change follows a capture edge")
    return float(min(margins))


def read_words(time, bits, sample_times, vdd):
    """Words sampled at the given instants, bit 0 first in bits; a level between 30 % and 70 % reads as -1."""
    if len(bits) == 0:
        raise ValueError("no word bits")
    words = []
    for instant in sample_times:
        word = 0
        for index, value in enumerate(bits):
            level = float(np.interp(instant, time, value))
            if 0.3 * vdd < level < 0.7 * vdd:
                word = -1
                break
            word |= int(level > vdd / 2) << index
        words.append(word)
    return words


def word_delays(clock_falls, bit_edges):
    """Signed delay from the nearest clk_1g falling edge to each word-bit change, as (min, max)."""
    clock_falls = np.asarray(clock_falls, float)
    edges = np.asarray(bit_edges, float)
    if clock_falls.size == 0 or edges.size == 0:
        raise ValueError("no clk_1g edges or no word changes")
    delays = [edge - clock_falls[np.argmin(abs(clock_falls - edge))] for edge in edges]
    return float(min(delays)), float(max(delays))


def compare(words, sent):
    """Errors of the best word-aligned placement of the received streams in the sent ones.

    Returns (errors, words_checked, first UI of the first word).
    """
    if len({len(words[kind]) for kind in KINDS}) != 1:
        raise ValueError("hi, lo and err carry different numbers of words")
    good = [index for index, one in enumerate(words["hi"]) if one >= 0 and words["lo"][index] >= 0
            and words["err"][index] >= 0]
    if not good:
        raise ValueError("no readable words")
    clean = {kind: [max(one, 0) for one in words[kind]] for kind in KINDS}
    streams = {kind: measure.words_to_stream(np.array(clean[kind], dtype=np.int64)) for kind in KINDS}
    count = len(words["hi"])
    best = None
    for start in range(0, len(sent["hi"]) - 16 * count + 1, 4):
        errors = 0
        for kind in KINDS:
            expected = sent[kind][start:start + 16 * count].reshape(count, 16)
            received = streams[kind].reshape(count, 16)
            wrong = np.any(expected != received, axis=1)
            wrong |= np.array([one < 0 for one in words[kind]])
            errors += int(wrong.sum())
        if best is None or errors < best[0]:
            best = (errors, start)
    if best is None:
        raise ValueError("more words than the sent pattern holds")
    return best[0], 3 * count, best[1]


def average_power(time, voltage, current, start, stop):
    time, voltage, current = (np.asarray(one, float) for one in (time, voltage, current))
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 3:
        raise ValueError("too few samples in the power window")
    power = -voltage[keep] * current[keep]
    return float(np.trapezoid(power, time[keep]) / (time[keep][-1] - time[keep][0]))


def pin_without_wire(pin):
    """The ck_aon pin's own capacitance: the measured load less the bench's wire at its scale."""
    return pin - CLOCK_WIRE * spice.env_wire_scale()


def pin_capacitance(time, source, pin, ohm, vdd, start, stop):
    """Charge drawn through the source resistor on each rising half period, per volt, averaged over whole periods."""
    time, source, pin = (np.asarray(one, float) for one in (time, source, pin))
    current = (source - pin) / ohm
    rises = crossings(time, source, vdd / 2)
    rises = rises[(rises > start) & (rises + PERIOD / 2 < stop)]
    if rises.size < 2 or vdd <= 0:
        raise ValueError("too few clock periods for the pin capacitance")
    charges = []
    for edge in rises:
        keep = (time >= edge - PERIOD / 4) & (time <= edge + PERIOD / 4)
        charges.append(np.trapezoid(current[keep], time[keep]))
    return float(np.mean(charges) / vdd)


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime


def figures(waves, sent, vdd, setup, flops):
    time = waves["clk_1g"][0]
    clk_rises = crossings(time, waves["clk_1g"][1], vdd / 2)
    clk_falls = crossings(time, waves["clk_1g"][1], vdd / 2, False)
    samples = clk_rises[(clk_rises > SETTLE) & (clk_rises < STOP - PERIOD)]
    if samples.size < 4:
        raise ValueError("clk_1g has too few rising edges; the divider does not run")
    period = float(np.median(np.diff(clk_rises[clk_rises > SETTLE])))
    if abs(period - 4 * PERIOD) > 5e-12:
        raise ValueError(f"clk_1g period {period * 1e12:.1f} ps, not four ck_aon periods")

    words = {kind: read_words(time, [waves[f"w_{kind}{bit}"][1] for bit in range(16)], samples, vdd)
             for kind in KINDS}
    errors, checked, first_ui = compare(words, sent)

    edges = []
    for kind in KINDS:
        for bit in range(16):
            found = crossings(time, waves[f"w_{kind}{bit}"][1], vdd / 2, None)
            edges += list(found[found > SETTLE])
    delay_min, delay_max = word_delays(clk_falls[clk_falls > SETTLE - PERIOD], edges)

    slack, hold = [np.inf] * 4, np.inf
    for kind in KINDS:
        clock = waves[f"xdut.ck_{kind}"][1]
        rises, falls = crossings(time, clock, vdd / 2), crossings(time, clock, vdd / 2, False)
        for phase in range(4):
            data = crossings(time, waves[f"d_{kind}{phase}"][1], vdd / 2, None)
            data = data[data > SETTLE]
            edges, margin = capture(phase, rises, falls, setup)
            slack[phase] = min(slack[phase], retiming_slack(data, edges, margin))
            if phase == 0:
                hold = min(hold, hold_margin(data, edges))
    # the history moves on the rising edge, so the word register wants clk_1g to fall near the middle
    history = crossings(time, waves["xdut.ck_hi"][1], vdd / 2)
    sampling = clk_falls[clk_falls > SETTLE]
    window_after = hold_margin(sampling, history)
    window_before = retiming_slack(sampling, history, 0.0)
    power = average_power(time, waves["vdd"][1], waves["isup"][1], SETTLE, STOP - PERIOD)
    result = {"word_errors": errors, "words_checked": checked, "word_delay_min_ps": delay_min * 1e12,
              "word_delay_max_ps": delay_max * 1e12, "flops": flops, "supply_mw": power * 1e3}
    result.update({f"slack_p{phase}_ps": slack[phase] * 1e12 for phase in range(4)})
    result.update({"clk_1g_after_rise_ps": window_after * 1e12, "clk_1g_before_rise_ps": window_before * 1e12})
    pin = pin_capacitance(time, waves["ck_src"][1], waves["ck_aon"][1], CLOCK_OHM, vdd, SETTLE, STOP)
    result["ck_aon_pin_ff"] = pin_without_wire(pin) * 1e15
    result.update({"hold_p0_ps": hold * 1e12, "setup_rise_ps": setup["r"] * 1e12, "setup_fall_ps": setup["f"] * 1e12,
                   "first_ui": first_ui, "first_word_ns": samples[0] * 1e9})
    return result


def slicer_input(corner, overdrive):
    """stimulus.spice of the slicers deck: +-overdrive about the corner's common mode, flipping every cycle."""
    common = SLICER_COMMON_MODE[corner]
    points = [(0.0, overdrive)]
    for cycle in range(1, int(SLICER_STOP / PERIOD) + 1):
        middle = FIRST_EDGE + cycle * PERIOD - UI / 2
        level = overdrive if cycle % 2 == 0 else -overdrive
        points += [(middle - EDGE / 2, -level), (middle + EDGE / 2, level)]
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        text = " ".join(f"{t * 1e12:.2f}p {common + sign * v / 2:.6f}" for t, v in points)
        lines.append(f"Vin{side} in{side}_src 0 pwl({text})\n")
    return "".join(lines)


def write_defaults():
    """Each deserialiser deck's includes at the typical corner, for a run by hand."""
    vdd = spice.corner("tt")["vdd"]
    netlist = spice.cells(CELLS)
    sent = patterns(int(STOP / PERIOD) + 2)
    return [spice.write_defaults("deser", {"stimulus.spice": data_sources(sent, vdd),
                                           "powerup.spice": power_up_text(netlist, vdd)}, cell_names=CELLS),
            spice.write_defaults("deser_op", {"powerup.spice": power_up_text(netlist, vdd)}, cell_names=CELLS),
            spice.write_defaults("deser_setup", {}, cell_names=CELLS),
            spice.write_defaults("deser_slicers", {"stimulus.spice": slicer_input("tt", OVERDRIVES[0])},
                                 cell_names=SLICER_CELLS)]


def slicer_figures(waves, vdd, setup):
    """Retiming slack and clock to q for each phase, and decisions that reach the flip-flop wrong."""
    time = waves["ck0"][0]
    slack, clock_to_q, wrong = [np.inf] * 4, [0.0] * 4, 0
    for kind in KINDS:
        clock = waves[f"xdut.ck_{kind}"][1]
        rises, falls = crossings(time, clock, vdd / 2), crossings(time, clock, vdd / 2, False)
        for phase in range(4):
            data = crossings(time, waves[f"d_{kind}{phase}"][1], vdd / 2, None)
            data = data[data > SLICER_SETTLE]
            edges, margin = capture(phase, rises, falls, setup)
            slack[phase] = min(slack[phase], retiming_slack(data, edges, margin))
            own = crossings(time, waves[f"ck{phase}"][1], vdd / 2)
            own = own[own > SLICER_SETTLE - PERIOD]
            for edge in data:
                clock_to_q[phase] = max(clock_to_q[phase], edge - own[own < edge][-1])
            for edge in edges[(edges > SLICER_SETTLE) & (edges < time[-1] - UI)]:
                cycle = int(np.floor((edge - FIRST_EDGE - phase * UI - 100e-12) / PERIOD))
                level = np.interp(edge - margin, time, waves[f"d_{kind}{phase}"][1])
                wrong += int((level > vdd / 2) != (cycle % 2 == 0))
    result = {f"slack_p{phase}_ps": slack[phase] * 1e12 for phase in range(4)}
    result.update({f"clk_to_q_p{phase}_ps": clock_to_q[phase] * 1e12 for phase in range(4)})
    result["decision_errors"] = wrong
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--slicers", action="store_true", help="retiming behind real slicers at 22 and 1 mV")
    args = parser.parse_args(argv)
    folder = (args.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "deser" / args.corner)).resolve()
    vdd = spice.corner(args.corner)["vdd"]

    spice.run_deck("deser_setup", folder / "setup", {}, "setup", args.corner, cell_names=CELLS)
    setup = setup_times(spice.read_wrdata(folder / "setup" / "setup.txt", setup_columns()), vdd)

    if args.slicers:
        print(f"deser.setup_rise_ps = {setup['r'] * 1e12:.3f}")
        print(f"deser.setup_fall_ps = {setup['f'] * 1e12:.3f}")
        for overdrive in OVERDRIVES:
            name = f"slicers_{overdrive * 1e3:g}mv"
            spice.run_deck("deser_slicers", folder / name, {"stimulus.spice": slicer_input(args.corner, overdrive)},
                           "slicers", args.corner, cell_names=SLICER_CELLS)
            result = slicer_figures(spice.read_wrdata(folder / name / "slicers.txt", slicer_columns()), vdd, setup)
            for key, value in result.items():
                print(f"deser.{name}_{key} = {value:.3f}" if isinstance(value, float) else f"deser.{name}_{key} = {value}")
        return 0

    netlist = spice.cells(CELLS)
    held = {"powerup.spice": power_up_text(netlist, vdd)}
    start = cpu_seconds()
    spice.run_deck("deser_op", folder / "op", held, "op", args.corner, cell_names=CELLS)
    op_cpu = cpu_seconds() - start

    sent = patterns(int(STOP / PERIOD) + 2)
    start = cpu_seconds()
    spice.run_deck("deser", folder / "deser", {"stimulus.spice": data_sources(sent, vdd), **held}, "deser", args.corner,
                   cell_names=CELLS)
    run_cpu = cpu_seconds() - start
    waves = spice.read_wrdata(folder / "deser" / "deser.txt", deser_columns())
    result = figures(waves, sent, vdd, setup, flop_count(netlist))
    result["transistors"] = transistor_count(netlist)
    result["op_cpu_s"] = op_cpu
    result["cpu_s_per_ns"] = (run_cpu - op_cpu) / (STOP * 1e9)
    for key in ("word_errors", "words_checked", "flops", "transistors"):
        print(f"deser.{key} = {result.pop(key)}")
    for key, value in result.items():
        print(f"deser.{key} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
