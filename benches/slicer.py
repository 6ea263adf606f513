"""rx_slicer testbench: threshold DAC, offset, clock to q, power and input capacitance."""
import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benchlib import spice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "run" / "slicer"
KIT_CDL = spice.KIT_NETLIST.with_suffix(".cdl")
FLOP = "DFFHQNx1_ASAP7_75t_R"
CELLS = ["rx_slicer", "rx_bias"]

PERIOD = 250e-12
EDGE = 15e-12
CLOCK_AT = 100e-12
CLOCK_OHM = 100
# a third of the 30 um slicer clock wire
CLOCK_WIRE = 2e-15
SOURCE_OHM = 50
CODE_OHM = 1e3
IREF = 20e-6
IREF_SHUNT = 1e6
BIAS_LINES = 12
STEP = 1e-12
# The search's time step. A 2 ps step moved thresholds by up to 4.7 mV against 1 ps, because
# ngspice's step control does not see the devices' fast evaluation.
SEARCH_STEP = 1.25e-12
# the CTLE output common mode at each corner, which rx_bias's replica assumes
COMMON_MODE = {"tt": 0.447, "ss": 0.429, "ff": 0.465, "ss_cold": 0.435, "ff_hot_low": 0.425, "ss_rc_low": 0.450, "ff_rc_high": 0.454}
MAGNITUDE_MAX = 127

# every eighth code for the full table, every 32nd for the lane and the model
CODES = tuple(sorted({*range(-120, 121, 8), -MAGNITUDE_MAX, MAGNITUDE_MAX}))
LANE_CODES = tuple(sorted({*range(-96, 97, 32), -MAGNITUDE_MAX, MAGNITUDE_MAX}))
SEARCH_SPAN = (-0.4, 0.4)
SEARCH_STAGES = 1
# The search step shrinks by SHRINK a cycle, ten cycles a stage. The steps left add up to 1.22
# times the current one, so a wrong early decision is made good. At 0.52 the slow corner's
# second decision, off by 8 mV after the operating point and a 211 mV move, was not.
STAGE_CYCLES = 10
SHRINK = 0.55
# The DAC branches of the unused sign settle over the first cycles after the operating point.
# The search moves from the first decision all the same, because its first steps are far larger
# than that error and only its last TRACKED decisions are read.
SETTLE_CYCLES = 0
TRACKED = 8
# a threshold that depends on the last decision by more than this fails the search
HYSTERESIS_MAX = 0.5e-3
LINEAR_SPAN = 0.26

OVERDRIVES = (0.022, 0.001)
TOGGLE_CYCLES = 8
# a data slicer near D/2
POWER_CODE = 37
# The 1 mV overdrive needs code 0's threshold to a small fraction of a millivolt, finer than the
# table's search closes, so code 0 is searched again within this much of its first value.
ZERO_SPAN = 3e-3


class BenchError(RuntimeError):
    pass


def code_bits(code):
    """thr[7] .. thr[0] for a signed code: sign first, then the magnitude."""
    if int(code) != code or abs(code) > MAGNITUDE_MAX:
        raise BenchError(f"threshold code {code} is outside -{MAGNITUDE_MAX} to {MAGNITUDE_MAX}")
    magnitude = abs(int(code))
    return [1 if code < 0 else 0] + [(magnitude >> bit) & 1 for bit in range(6, -1, -1)]


def flop_subcircuit():
    """The kit flip-flop from the PDK's CDL, with BSIM-CMG instances in place of its M devices."""
    if not KIT_CDL.exists():
        raise BenchError(f"kit netlist {KIT_CDL} is missing")
    found = re.search(rf"(?ims)^\.subckt\s+{FLOP}\s.*?^\.ends", KIT_CDL.read_text(errors="replace"))
    if not found:
        raise BenchError(f"{FLOP} is not in {KIT_CDL}")
    device = re.compile(r"(?im)^M(\S+)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(\S+)\s+w=\S+\s+l=(\S+)\s+nfin=(\d+)\s*$")
    text, count = device.subn(r"N\1 \2 \3 l=\4 nfin=\5 nf=1", found.group(0))
    if count == 0 or re.search(r"(?im)^M", text):
        raise BenchError(f"{FLOP}: devices not converted")
    return text + "\n"


def staircase(levels, common_mode, side):
    """PWL text for one input: level k is held around the k-th rising clock edge."""
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels):
        change = CLOCK_AT + EDGE / 2 + (k - 0.5) * PERIOD
        if k:
            points += [(change, levels[k - 1]), (change + EDGE, level)]
    points.append((CLOCK_AT + len(levels) * PERIOD, levels[-1]))
    return " ".join(f"{t * 1e12:.2f}p {common_mode + side * v / 2:.6f}" for t, v in points)


def edges(count):
    """Times of the clock source's rising 50 % points."""
    return CLOCK_AT + EDGE / 2 + PERIOD * np.arange(count)


def bias_lines(count):
    """rx_bias instances that feed count slicers, one dac_ib line each, from the 20 uA bench reference.

    Lines left over end in a diode-connected device like the slicer's own reference, and
    the CTLE and interpolator outputs in 1 kohm, so every mirror runs as it does in the slice.
    """
    lines = []
    for b in range((count + BIAS_LINES - 1) // BIAS_LINES):
        outputs = []
        for line in range(BIAS_LINES - 1, -1, -1):
            k = b * BIAS_LINES + line
            outputs.append(f"ib{k}" if k < count else f"spare{b}_{line}")
            if k >= count:
                lines.append(f"Nspare{b}_{line} spare{b}_{line} spare{b}_{line} 0 0 nmos_slvt l=20n nfin=32 nf=1")
        lines += [f"Iref{b} 0 iref{b} {IREF}", f"Rref{b} iref{b} 0 {IREF_SHUNT}",
                  f"Xbias{b} iref{b} ctle{b} pi{b}_1 pi{b}_0 {' '.join(outputs)} bench 0 rx_bias",
                  f"Rctle{b} ctle{b} 0 1k", f"Rpi{b}_1 pi{b}_1 0 1k", f"Rpi{b}_0 pi{b}_0 0 1k"]
    return lines


def tracking_source(k, start, common_mode, vdd):
    """Bench inputs of slicer k that move its differential level towards the threshold.

    While the clock is low, acc{k} moves by the schedule's step (node step, volts) down after a
    one and up after a zero, so each level is still when the slicer samples it.
    """
    gain = 1e-12 / (PERIOD / 2)
    return [f"Cacc{k} acc{k} 0 1p",
            f"Bacc{k} 0 acc{k} I={gain:.6e} * v(step) * (1 - 2 * min(max(v(q{k}) / {vdd}, 0), 1))"
            f" * min(max(1 - v(ck0) / {vdd}, 0), 1)",
            f".ic v(acc{k})={start:.6f}",
            f"Bp{k} sp{k} 0 V={common_mode} + v(acc{k}) / 2",
            f"Bn{k} sn{k} 0 V={common_mode} - v(acc{k}) / 2"]


def step_schedule(steps):
    """PWL text for the step node: steps[n] applies after decision n, and changes while the clock is high."""
    points = [(0.0, 0.0)]
    for n, step in enumerate(steps):
        change = edges(n + 1)[-1] + 0.25 * PERIOD
        points += [(change, points[-1][1]), (change + EDGE, step)]
    return " ".join(f"{t * 1e12:.2f}p {v:.6e}" for t, v in points)


def rows(corner, slicers, cycles, steps=None):
    """slicers.spice: a slicer for each (code, input) pair with its own supply, input and clock
    resistors, dac_ib line, code lines and retiming flip-flop.

    The input is a list of differential levels, one for each cycle, or with steps given, the
    starting level of a search whose step after each decision is steps[n].
    """
    common_mode = COMMON_MODE[corner]
    vdd = spice.corner(corner)["vdd"]
    lines = []
    for k, (code, levels) in enumerate(slicers):
        bits = code_bits(code)
        thr = " ".join(f"t{k}_{7 - j}" for j in range(8))
        if steps is not None:
            lines += tracking_source(k, levels, common_mode, vdd)
        elif len(levels) > cycles:
            raise BenchError(f"slicer {k}: {len(levels)} levels for {cycles} cycles")
        else:
            lines += [f"Vp{k} sp{k} 0 PWL({staircase(levels, common_mode, 1)})",
                      f"Vn{k} sn{k} 0 PWL({staircase(levels, common_mode, -1)})"]
        lines += [f"Vdd{k} vdd{k} 0 {{vdd}}", f"Rp{k} sp{k} inp{k} {SOURCE_OHM}", f"Rn{k} sn{k} inn{k} {SOURCE_OHM}",
                  f"Rck{k} ck0 clk{k} {CLOCK_OHM}", f"Cck{k} clk{k} 0 {CLOCK_WIRE}",
                  f"Rckb{k} ckb0 fck{k} {CLOCK_OHM}", f"Vib{k} ib{k} ibias{k} 0"]
        lines += [f"Rt{k}_{7 - j} {'bench' if bit else '0'} t{k}_{7 - j} {CODE_OHM}" for j, bit in enumerate(bits)]
        lines += [f"X{k} inp{k} inn{k} clk{k} {thr} ibias{k} en q{k} qb{k} vdd{k} 0 rx_slicer",
                  f"Xff{k} fck{k} q{k} qn{k} bench 0 {FLOP}"]
    return "\n".join(lines) + "\n"


def deck_files(corner, slicers, cycles, steps=None, step=STEP):
    """The includes of the search and toggle decks: the flip-flop, the bias rows, the search's step
    source with the run's time step and length, and the slicers."""
    stimulus = []
    if steps is not None:
        if len(steps) + 1 > cycles:
            raise BenchError(f"{len(steps)} search steps for {cycles} cycles")
        stimulus.append(f"Vstep step 0 PWL({step_schedule(steps)})")
    # the time step stays a plain number, because a parameter's value reaches ngspice rounded
    # differently and moved a threshold of the search by 0.03 mV
    stop = CLOCK_AT + cycles * PERIOD
    stimulus += [f".param slicers={len(slicers)}", f".tran {step * 1e12:g}p {stop * 1e12:.1f}p"]
    return {"flop.spice": flop_subcircuit(), "bias.spice": "\n".join(bias_lines(len(slicers))) + "\n",
            "stimulus.spice": "\n".join(stimulus) + "\n", "slicers.spice": rows(corner, slicers, cycles, steps)}


def decisions(t, q, instants, vdd, delay=0.8 * PERIOD):
    """The slicer's decision after each clock edge, read from q just before the next one."""
    t = np.asarray(t, dtype=float)
    q = np.asarray(q, dtype=float)
    if t.ndim != 1 or t.shape != q.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise BenchError("q: malformed waveform")
    when = np.asarray(instants, dtype=float) + delay
    if when.size == 0 or when[-1] > t[-1] or when[0] < t[0]:
        raise BenchError("q: the record does not cover every decision")
    level = np.interp(when, t, q)
    if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
        raise BenchError("q: a decision is not at a logic level")
    return (level > vdd / 2).astype(int)


def bracket(levels, bits):
    """The two neighbouring levels between which the decision turns from 0 to 1."""
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    if levels.shape != bits.shape or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise BenchError("levels must rise, one decision each")
    if not np.all((bits == 0) | (bits == 1)):
        raise BenchError("decisions other than 0 and 1")
    if bits[0] != 0 or bits[-1] != 1:
        raise BenchError(f"threshold outside {levels[0] * 1e3:.2f} to {levels[-1] * 1e3:.2f} mV")
    if np.any(np.diff(bits) < 0):
        raise BenchError("decisions do not rise monotonically with the input")
    first = int(np.argmax(bits))
    return levels[first - 1], levels[first]


def dac_figures(thresholds):
    """Offset, worst step, smaller full-scale reach and integral nonlinearity from thresholds in
    volts keyed by code.

    The step is the largest slope between neighbouring codes of the table. The nonlinearity is the
    largest distance from the least-squares line through every code, in steps of that line.
    """
    needed = {0, MAGNITUDE_MAX, -MAGNITUDE_MAX}
    if not needed <= set(thresholds):
        raise BenchError(f"thresholds missing at codes {sorted(needed - set(thresholds))}")
    codes = np.array(sorted(thresholds), dtype=float)
    values = np.array([thresholds[c] for c in sorted(thresholds)], dtype=float)
    if not np.all(np.isfinite(values)):
        raise BenchError("a threshold is not finite")
    slopes = np.diff(values) / np.diff(codes)
    if np.any(slopes <= 0):
        raise BenchError("threshold does not rise with the code")
    slope, intercept = np.polyfit(codes, values, 1)
    inl = np.max(np.abs(values - (slope * codes + intercept))) / slope
    return {"offset_mv": 1e3 * thresholds[0], "dac_step_mv": 1e3 * slopes.max(),
            "dac_range_mv": 1e3 * min(thresholds[MAGNITUDE_MAX], -thresholds[-MAGNITUDE_MAX]),
            "dac_mean_step_mv": 1e3 * slope, "dac_inl_steps": inl}


def crossings(t, v, level, rising):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0) if rising else (v[:-1] >= 0) & (v[1:] < 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def clock_to_q(t, clock, q, vdd, skip=2):
    """Worst delay from a rising clock to the q transition that follows, both q edges counted."""
    starts = crossings(t, clock, vdd / 2, True)[skip:]
    ends = np.sort(np.concatenate([crossings(t, q, vdd / 2, True), crossings(t, q, vdd / 2, False)]))
    if starts.size < 2:
        raise BenchError("fewer than two clock edges")
    delays = []
    for start in starts[:-1]:
        after = ends[ends > start]
        if after.size == 0 or after[0] > start + PERIOD:
            raise BenchError(f"q did not change within a period of the edge at {start * 1e12:.1f} ps")
        delays.append(after[0] - start)
    return max(delays)


def mean_power(t, current, vdd, start, periods):
    """Supply power averaged over whole clock periods from start."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    stop = start + periods * PERIOD
    if periods < 1 or t[0] > start or t[-1] < stop:
        raise BenchError("the record does not cover the averaging window")
    grid = np.linspace(start, stop, 200 * periods + 1)
    return -vdd * np.trapezoid(np.interp(grid, t, current), grid) / (stop - start)


def search_steps(span, stages):
    """Step after each decision: none while the DAC settles, then shrinking from a first step that
    reaches a little beyond either end of the span."""
    low, high = span
    if not high > low or stages < 1:
        raise BenchError(f"bad search span {span} or stage count {stages}")
    first = 1.1 * (high - low) / 2 * (1 - SHRINK)
    return [0.0] * SETTLE_CYCLES + [first * SHRINK ** n for n in range(stages * STAGE_CYCLES)]


def track_threshold(levels, bits, last_step):
    """Threshold from the levels a search tried and the decisions at each, as the middle of the
    narrowest bracket in its last TRACKED decisions: the highest level decided 0 and the lowest
    decided 1.

    Earlier decisions are left out, back to the latest one of the other kind where the last ones
    are all of one kind, because the first decision after a large move of the input can be off by
    a few millivolts (2.4 mV after 176 mV at the typical corner).
    """
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    if levels.shape != bits.shape or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise BenchError("search: one decision for each level is needed")
    if not np.all((bits == 0) | (bits == 1)):
        raise BenchError("search: decisions other than 0 and 1")
    if np.all(bits == bits[0]):
        raise BenchError(f"search: every decision was {bits[0]}, the threshold lies outside the span")
    first = max(0, bits.size - TRACKED)
    while np.all(bits[first:] == bits[-1]):
        first -= 1
    levels, bits = levels[first:], bits[first:]
    below = levels[bits == 0].max()
    above = levels[bits == 1].min()
    if below - above > HYSTERESIS_MAX:
        raise BenchError(f"search: decided 1 at {above * 1e3:.2f} mV and 0 at {below * 1e3:.2f} mV")
    if above - below > 4 * last_step:
        raise BenchError(f"search: did not close in, bracket {below * 1e3:.2f} to {above * 1e3:.2f} mV")
    return (below + above) / 2


def search(corner, codes, folder, span=SEARCH_SPAN, stages=SEARCH_STAGES, step=SEARCH_STEP):
    """Input-referred thresholds in volts of every code at once, from one transient.

    Each slicer starts at the middle of span and a bench loop moves its input towards the
    threshold after every decision, by a step that shrinks by SHRINK a cycle for STAGE_CYCLES
    cycles a stage. step is the simulator's time step.
    """
    folder = Path(folder).resolve()
    vdd = spice.corner(corner)["vdd"]
    steps = search_steps(span, stages)
    cycles = len(steps) + 1
    slicers = [(code, sum(span) / 2) for code in codes]
    for old in folder.glob("slicer*.txt"):
        old.unlink()
    spice.run_deck("slicer_search", folder, deck_files(corner, slicers, cycles, steps, step), "search", corner,
                   cell_names=CELLS)
    found = {}
    for k, code in enumerate(codes):
        waves = spice.read_wrdata(folder / f"slicer{k}.txt", [f"q{k}", f"acc{k}"])
        t, q = waves[f"q{k}"]
        bits = decisions(t, q, edges(cycles), vdd)[SETTLE_CYCLES:]
        levels = np.interp(edges(cycles) + 0.2 * PERIOD, *waves[f"acc{k}"])[SETTLE_CYCLES:]
        found[code] = track_threshold(levels, bits, steps[-1])
    return found


def table(corner, folder):
    """Thresholds of every eighth code at the 1 ps time step, the codes split over two transients
    that run side by side."""
    halves = (CODES[0::2], CODES[1::2])
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(search, corner, codes, Path(folder) / f"part{k}", SEARCH_SPAN, SEARCH_STAGES, STEP)
                for k, codes in enumerate(halves)]
        found = {}
        for job in jobs:
            found.update(job.result())
    return found


def toggling(threshold, overdrive):
    return [threshold + (overdrive if k % 2 == 0 else -overdrive) for k in range(TOGGLE_CYCLES)]


def timing_and_power(corner, thresholds, folder):
    """Clock to q at each overdrive about the code-0 threshold, and power at a data slicer's code."""
    vdd = spice.corner(corner)["vdd"]
    codes = sorted(thresholds)
    power_threshold = float(np.interp(POWER_CODE, codes, [thresholds[c] for c in codes]))
    slicers = [(0, toggling(thresholds[0], overdrive)) for overdrive in OVERDRIVES]
    slicers.append((POWER_CODE, toggling(power_threshold, OVERDRIVES[0])))
    spice.run_deck("slicer_toggle", folder, deck_files(corner, slicers, TOGGLE_CYCLES), "toggle", corner, cell_names=CELLS)
    names = [f"q{k}" for k in range(len(slicers))] + ["clk0", "clk1", "supply", "line"]
    waves = spice.read_wrdata(Path(folder) / "waves.txt", names)
    for k, (_, levels) in enumerate(slicers):
        t, q = waves[f"q{k}"]
        expected = (np.array(levels) > thresholds[0] if k < 2 else np.array(levels) > power_threshold).astype(int)
        if not np.array_equal(decisions(t, q, edges(TOGGLE_CYCLES - 1), vdd), expected[:-1]):
            raise BenchError(f"slicer {k} decided wrongly while toggling")
    figures = {}
    for k, overdrive in enumerate(OVERDRIVES):
        t, clock = waves[f"clk{k}"]
        name = "clk_to_q_ps" if k == 0 else f"clk_to_q_{overdrive * 1e3:.0f}mv_ps"
        figures[name] = 1e12 * clock_to_q(t, clock, waves[f"q{k}"][1], vdd)
    # the slicer's own supply and the dac_ib line that rx_bias sources for it
    t, current = waves["supply"]
    current = current - waves["line"][1]
    figures["power_uw"] = 1e6 * mean_power(t, current, vdd, CLOCK_AT + 2 * PERIOD, TOGGLE_CYCLES - 3)
    return figures


def cap_stimulus(corner, clock):
    return f".param clock={clock} common_mode={COMMON_MODE[corner]}\n"


def input_cap(corner, folder):
    """Largest input capacitance of one side, precharging and evaluating, from the ac current at 1 GHz."""
    found = []
    for name, clock in (("precharge", 0), ("evaluate", 1)):
        files = {"flop.spice": flop_subcircuit(), "stimulus.spice": cap_stimulus(corner, clock)}
        log = spice.run_deck("slicer_cap", folder, files, f"cap_{name}", corner, cell_names=CELLS)
        value = spice.measures(log).get("cin")
        if value is None or not value > 0:
            raise BenchError(f"{name}: no input capacitance printed")
        found.append(value)
    return 1e15 * max(found)


def write_defaults():
    """Each deck's includes at the typical corner for a run by hand: the lane's nine codes, the
    toggling slicers about a table of 2 mV steps, and the precharging slicer."""
    steps = search_steps(SEARCH_SPAN, SEARCH_STAGES)
    slicers = [(code, sum(SEARCH_SPAN) / 2) for code in LANE_CODES]
    spice.write_defaults("slicer_search", deck_files("tt", slicers, len(steps) + 1, steps, SEARCH_STEP), "tt", 1, CELLS)
    toggling_slicers = [(0, toggling(0.0, overdrive)) for overdrive in OVERDRIVES]
    toggling_slicers.append((POWER_CODE, toggling(POWER_CODE * 2e-3, OVERDRIVES[0])))
    spice.write_defaults("slicer_toggle", deck_files("tt", toggling_slicers, TOGGLE_CYCLES), "tt", 1, CELLS)
    files = {"flop.spice": flop_subcircuit(), "stimulus.spice": cap_stimulus("tt", 0)}
    spice.write_defaults("slicer_cap", files, "tt", 1, CELLS)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--table", action="store_true", help="every eighth code at a 1 ps step, about 8 CPU minutes")
    args = parser.parse_args(argv)
    if args.corner not in COMMON_MODE:
        raise SystemExit(f"no common mode for corner {args.corner}")
    folder = (args.folder or RUNS / args.corner).resolve()
    cpu = {}
    try:
        if args.table:
            thresholds = table(args.corner, folder / "table")
        else:
            thresholds = search(args.corner, LANE_CODES, folder / "search")
        cpu["search"] = cpu_seconds()
        first = thresholds[0]
        thresholds[0] = search(args.corner, (0,), folder / "zero", (first - ZERO_SPAN, first + ZERO_SPAN))[0]
        cpu["zero"] = cpu_seconds() - cpu["search"]
        for code in sorted(thresholds):
            print(f"threshold at code {code:+d}: {thresholds[code] * 1e3:.2f} mV")
        figures = dac_figures(thresholds)
        if not args.table:
            # step and nonlinearity are judged on every eighth code
            del figures["dac_step_mv"], figures["dac_inl_steps"]
        figures.update(timing_and_power(args.corner, thresholds, folder / "toggle"))
        cpu["toggle"] = cpu_seconds() - sum(cpu.values())
        figures["input_cap_ff"] = input_cap(args.corner, folder / "cap")
        cpu["cap"] = cpu_seconds() - sum(cpu.values())
    except (BenchError, spice.SimulationError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"slicer.{key} = {value:.4g}")
    print("ngspice cpu time: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
