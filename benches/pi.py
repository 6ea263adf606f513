"""rx_pi testbench: phase against code over the 64 codes, with the lane's clocks and loads."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benchlib import spice

from benches.lane import decks
from benchlib.picode import CODES, code_to_controls

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 250e-12
QUARTER = PERIOD / 4
EDGE = 20e-12
HIGH, LOW = 0.70, 0.40
FIRST_EDGE = 50e-12
HOLD = 2 * PERIOD
LEAD = 2 * PERIOD + 30e-12
# a code step shifts the output's duty cycle for a few periods, by up to 0.3 ps an edge in the second
# period at the slow corner, so the table that relies on code 16 matching code 0 holds each code longer
TABLE_HOLD = 4 * PERIOD
# 2 ps steps gave the same delays as 0.5 ps within 0.02 ps on this sweep, in a third of the time
MAX_STEP = 2e-12
# The bench's 64-code sweep at 4 ps gave its figures within 0.03 ps of 2 ps at tt and ff, in two
# thirds of the time. The model's delay table keeps MAX_STEP: at 4 ps its delays moved by up to
# 0.03 ps, which took the fast corner's jitter tolerance at 50 MHz from 0.101 to 0.099 UIpp.
SWEEP_STEP = 4e-12
CELLS = ["rx_pi", "rx_bias", "rx_clkbuf"]
COLUMNS = ["out", "ref", "isup", "ibias", "cm"]
INPUTS = ["ckip", "ckin", "ckqp", "ckqn"]
LINES = ["quad1", "quad0"] + [f"therm{k}" for k in range(16)]
SETTLED_PS = 0.5
SKEW = 20e-12
BOUNDARY_STEPS = 4
BOUNDARY_LEAD = 3e-9
BOUNDARY_HOLD = 1e-9
BOUNDARY_CHECK = 1.5e-9
RESET_FROM = 32
RESET_LEAD = 3e-9
RESET_AFTER = 6e-9
RESET_CONFIRM = 3
TABLE_CODES = 17
# 0.5 ps of the 250 ps period
SYMMETRY = 0.002


class MeasurementError(ValueError):
    pass


def clock_source(name, node, delay, stop, invert=False):
    """CML clock into its line resistance, from the common mode, rising (falling) 50 % at delay.

    Both lines start at the common mode so that the operating point is balanced, which keeps the
    buffer's AC-coupled inputs at their own bias and the two output edges alike from the first period.
    """
    middle = (HIGH + LOW) / 2
    level = LOW if invert else HIGH
    points = [(0.0, middle), (delay, middle), (delay + EDGE / 2, level)]
    time = delay + EDGE / 2
    while time < stop:
        time += PERIOD / 2 - EDGE
        points.append((time, level))
        level = HIGH + LOW - level
        time += EDGE
        points.append((time, level))
    pwl = " ".join(f"{t * 1e12:.2f}p {v:.3f}" for t, v in points)
    return f"V{name} {node}_src 0 pwl({pwl})"


def schedule(codes, hold=HOLD):
    """Start of each code's hold; the first hold is longer by LEAD for start-up."""
    return [0.0] + [LEAD + hold * index for index in range(1, len(codes))]


def code_sources(codes, vdd, starts=None, skew=0.0):
    """One PWL source for each control line, stepping through codes with EDGE transitions.

    With skew, the quadrant lines move that much after the thermometer line on a step up
    and that much before it on a step down, so both orders are seen.
    """
    starts = schedule(codes) if starts is None else starts
    levels = [code_to_controls(code) for code in codes]
    values = [[quad1, quad0, *therm] for quad1, quad0, therm in levels]
    lines = []
    for line, name in enumerate(LINES):
        points = [(0.0, values[0][line] * vdd)]
        for index in range(1, len(codes)):
            if values[index][line] != values[index - 1][line]:
                up = (codes[index] - codes[index - 1]) % CODES == 1
                late = skew if (line < 2) == up else 0.0
                at = starts[index] + late
                points += [(at, values[index - 1][line] * vdd), (at + EDGE, values[index][line] * vdd)]
        pwl = " ".join(f"{t * 1e12:.1f}p {v:.4f}" for t, v in points)
        lines.append(f"V{name} {name} 0 pwl({pwl})")
    return lines


def clocks(stop):
    """The four input clocks, I then Q a quarter period later, each pair in antiphase."""
    return [clock_source("ckip", "ckip", FIRST_EDGE, stop), clock_source("ckin", "ckin", FIRST_EDGE, stop, invert=True),
            clock_source("ckqp", "ckqp", FIRST_EDGE + QUARTER, stop),
            clock_source("ckqn", "ckqn", FIRST_EDGE + QUARTER, stop, invert=True)]


def stimulus(codes, vdd, starts, stop, step, skew=0.0):
    """stimulus.spice of a transient deck: the control lines, the clocks and the run's length and step.

    The transient's times stay plain numbers, because ngspice rounds a parameter's value
    differently and the run's time points would move.
    """
    lines = [*code_sources(codes, vdd, starts, skew), *clocks(stop), f".tran 1p {stop * 1e12:.0f}p 0 {step * 1e12:g}p"]
    return "\n".join(lines) + "\n"


def sweep_stimulus(corner, codes, hold=HOLD, step=MAX_STEP):
    starts = schedule(codes, hold)
    return stimulus(codes, spice.corner(corner)["vdd"], starts, starts[-1] + hold, step)


def power_up(corner):
    """powerup.spice of the decks with the deserialiser on ck_aon."""
    return "\n".join(decks.power_up(spice.cells(["rx_deser"]), spice.corner(corner)["vdd"], top="", latches=False)) + "\n"


def boundary_codes(boundary, steps=BOUNDARY_STEPS):
    """The codes below and at a boundary, alternating, starting below."""
    below, at = (boundary - 1) % CODES, boundary % CODES
    return [below if index % 2 == 0 else at for index in range(steps + 1)]


def boundary_stimulus(corner, boundary):
    codes = boundary_codes(boundary)
    starts = [0.0] + [BOUNDARY_LEAD + BOUNDARY_HOLD * (index - 1) for index in range(1, len(codes))]
    return stimulus(codes, spice.corner(corner)["vdd"], starts, starts[-1] + BOUNDARY_HOLD, MAX_STEP, SKEW)


def edge_faults(time, wave, level, period, start, tolerance):
    """Extra and missing rising edges of a clock after start, from its edge spacing.

    A spacing shorter than period - tolerance counts as an extra edge, and each whole period
    beyond period + tolerance counts as a missing one.
    """
    edges = crossings(time, np.asarray(wave, float) - level)
    edges = edges[edges >= start]
    if len(edges) < 2:
        raise MeasurementError(f"{len(edges)} rising edges after {start * 1e12:.0f} ps, at least two needed")
    spacing = np.diff(edges)
    extra = int(np.sum(spacing < period - tolerance))
    missing = int(np.sum(np.where(spacing > period + tolerance, np.round(spacing / period) - 1, 0)))
    return extra, missing, float(np.min(spacing)), float(np.max(spacing))


def reset_stimulus(corner):
    """Code RESET_FROM, then code 0 on every control line at once, as reset loads it."""
    return stimulus([RESET_FROM, 0], spice.corner(corner)["vdd"], [0.0, RESET_LEAD], RESET_LEAD + RESET_AFTER, MAX_STEP)


def edges_until_regular(time, wave, level, period, jump, tolerance, confirm=RESET_CONFIRM):
    """Rising edges after a jump up to the last one whose spacing from the edge before is irregular.

    A spacing is regular within tolerance of period. Returns that count, 0 where every spacing
    after the jump is regular, and the time from the jump to the last irregular edge. At least
    confirm regular spacings must follow, or the record is too short to tell and this fails.
    """
    edges = crossings(time, np.asarray(wave, float) - level)
    before = edges[edges < jump]
    after = edges[edges >= jump]
    if before.size < 2:
        raise MeasurementError("fewer than two rising edges before the jump")
    spacing = np.diff(np.concatenate([before[-1:], after]))
    if np.any(np.abs(np.diff(before[-3:]) - period) > tolerance):
        raise MeasurementError("the clock is not regular before the jump")
    irregular = np.flatnonzero(np.abs(spacing - period) > tolerance)
    count = int(irregular[-1]) + 1 if irregular.size else 0
    if spacing.size - count < confirm:
        raise MeasurementError(f"only {spacing.size - count} regular spacings follow the last irregular edge, {confirm} needed")
    return count, float(after[count - 1] - jump) if count else 0.0


def reset_jump(corner, folder=None):
    """clk_1g edges after a jump from code RESET_FROM to 0 until they are regular, and the time that takes."""
    folder = folder_for(corner, folder)
    vdd = spice.corner(corner)["vdd"]
    files = {"stimulus.spice": reset_stimulus(corner), "powerup.spice": power_up(corner)}
    spice.run_deck("pi_reset", folder, files, "reset", corner, cell_names=CELLS + ["rx_deser"])
    waves = spice.read_wrdata(folder / "reset.txt", ["aon", "div"])
    time = waves["div"][0]
    return edges_until_regular(time, waves["div"][1], vdd / 2, 4 * PERIOD, RESET_LEAD, 0.2 * PERIOD)


def boundaries(corner, folder=None):
    """Extra and missing edges of ck_aon and clk_1g over every quadrant boundary and the wrap."""
    folder = folder_for(corner, folder)
    vdd = spice.corner(corner)["vdd"]
    found = {}
    for boundary in (16, 32, 48, 0):
        files = {"stimulus.spice": boundary_stimulus(corner, boundary), "powerup.spice": power_up(corner)}
        spice.run_deck("pi_boundary", folder, files, f"boundary{boundary}", corner, cell_names=CELLS + ["rx_deser"])
        waves = spice.read_wrdata(folder / "boundary.txt", ["aon", "div"])
        time = waves["aon"][0]
        found[boundary] = {"aon": edge_faults(time, waves["aon"][1], vdd / 2, PERIOD, BOUNDARY_CHECK, 0.2 * PERIOD),
                           "div": edge_faults(time, waves["div"][1], vdd / 2, 4 * PERIOD, BOUNDARY_CHECK, 0.2 * PERIOD)}
    return found


def input_codes(corner, code=0):
    """codes.spice of the input capacitance deck: the control lines held at one code."""
    return "\n".join(code_sources([code], spice.corner(corner)["vdd"])) + "\n"


def crossings(time, value, rising=True):
    """Zero crossings of value in one direction, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.size < 2 or time.shape != value.shape:
        raise MeasurementError("waveform is empty or ragged")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    above = value >= 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def delay(time, out, ref, window, period=PERIOD):
    """Rising output crossing after the rising reference crossing, in [0, period)."""
    start, stop = window
    found = []
    for name, wave in (("output", out), ("reference", ref)):
        edges = crossings(time, wave)
        edges = edges[(edges >= start) & (edges < stop)]
        if len(edges) != 1:
            raise MeasurementError(f"{name}: {len(edges)} rising crossings in the window, one expected")
        found.append(edges[0])
    return (found[0] - found[1]) % period


def unwrap(delays, period):
    """Delays over the codes made continuous, each step taken in (-period/2, period/2]."""
    delays = np.asarray(delays, float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise MeasurementError("need at least two finite delays")
    steps = np.diff(delays)
    steps = steps - period * np.round(steps / period)
    return np.concatenate([[delays[0]], delays[0] + np.cumsum(steps)])


def linearity(delays, period):
    """Monotonic flag, largest step and best-fit INL of a full-circle sweep, in the unit of delays.

    The step from the last code back to the first (the wrap) counts as a step, and the
    sweep must close on exactly one period. INL is taken against the least-squares line.
    """
    delays = np.asarray(delays, float)
    phase = unwrap(delays, period)
    closing = phase[0] + period - phase[-1]
    closing -= period * np.round((closing - period / len(delays)) / period)
    steps = np.append(np.diff(phase), closing)
    if abs(np.sum(steps) - period) > 1e-9 * period:
        raise MeasurementError("the sweep does not close on one period")
    codes = np.arange(len(phase))
    slope, offset = np.polyfit(codes, phase, 1)
    inl = phase - (slope * codes + offset)
    return {"monotonic": int(np.all(steps > 0)), "max_step": float(np.max(steps)),
            "min_step": float(np.min(steps)), "inl": float(np.max(np.abs(inl))), "phase": phase, "steps": steps}


def settled(first, last, period=PERIOD):
    """The same code measured at the start and the end of a sweep must agree within SETTLED_PS."""
    drift = abs(first - last) % period
    drift = min(drift, period - drift)
    if not drift <= SETTLED_PS * 1e-12:
        raise MeasurementError(f"one code measured {drift * 1e12:.2f} ps apart at the start and the end")


def swing(out):
    """Peak-to-peak differential swing over the record."""
    out = np.asarray(out, float)
    if out.size < 2:
        raise MeasurementError("waveform is empty")
    return float(np.max(out) - np.min(out))


def folder_for(corner, folder=None):
    if folder:
        return Path(folder).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "run" / "pi" / corner


def sweep(corner, folder=None, codes=None):
    """Per code: delay (s), differential swing (V), supply current with bias (A) and output common mode (V).

    The codes are stepped in one transient, each held for two periods and measured in the second.
    The sweep ends on its first code again, and the two delays of that code must agree. The last
    code comes first, so that the first code is also reached by a step: a step still moves the edges
    in the second period (0.5 ps at the slow corner), which a start from rest would not.
    """
    codes = list(range(CODES)) if codes is None else list(codes)
    sequence = [codes[-1]] + codes + [codes[0]]
    folder = folder_for(corner, folder)
    files = {"stimulus.spice": sweep_stimulus(corner, sequence, step=SWEEP_STEP)}
    spice.run_deck("pi_sweep", folder, files, "sweep", corner, cell_names=CELLS)
    waves = spice.read_wrdata(folder / "sweep.txt", COLUMNS)
    time, out = waves["out"]
    ref = waves["ref"][1]
    supply = -(waves["isup"][1] - waves["ibias"][1])
    starts = schedule(sequence)
    ends = starts[1:] + [starts[-1] + HOLD]
    found = []
    for index in range(1, len(sequence)):
        window = (ends[index] - PERIOD, ends[index])
        keep = (time >= window[0]) & (time < window[1])
        found.append((delay(time, out, ref, window), swing(out[keep]), float(np.mean(supply[keep])),
                      float(np.mean(waves["cm"][1][keep]))))
    settled(found[0][0], found[-1][0])
    return {code: found[index] for index, code in enumerate(codes)}


def edge_delays(time, out, ref, window, period=PERIOD):
    """Rising and falling output crossings after the rising reference crossing, each in [0, period).

    The falling edge is timed in the window half a period earlier, where it lies as far from the
    window's ends as the rising edge does in its own. In one fixed window an edge near an end can
    fall just outside it in both periods while the duty cycle still settles.
    """
    start, stop = window
    falling = delay(time, -np.asarray(out, float), ref, (start - period / 2, stop - period / 2), period)
    return delay(time, out, ref, window, period), falling


def full_table(rising, falling, period):
    """The delays of all 64 codes from the rising and falling delays of codes 0 to 16.

    With both inputs inverted the interpolator's output inverts, so code c + 32 rises where code c
    falls. With I and Q swapped, and Q a quarter period behind I, code c + 16 comes a quarter period
    after code c. Code 16 is measured as well and must sit a quarter period after code 0 on both
    edges within SYMMETRY of a period. Returns the delays unwrapped from code 0, in the unit of the inputs.
    """
    rising, falling = np.asarray(rising, float), np.asarray(falling, float)
    if rising.shape != (TABLE_CODES,) or falling.shape != (TABLE_CODES,):
        raise MeasurementError(f"expected {TABLE_CODES} rising and falling delays, got {rising.size} and {falling.size}")
    if not (np.all(np.isfinite(rising)) and np.all(np.isfinite(falling))):
        raise MeasurementError("a delay is not finite")
    quarter = period / 4
    for name, found in (("rising", rising), ("falling", falling)):
        error = (found[16] - found[0] - quarter + period / 2) % period - period / 2
        if abs(error) > SYMMETRY * period:
            raise MeasurementError(f"code 16 {name} edge lies {error:.3g} off a quarter period after code 0")
    table = np.concatenate([rising[:16], rising[:16] + quarter, falling[:16], falling[:16] + quarter])
    return unwrap(table % period, period)


def code_delays(corner, folder=None):
    """Output delay after the I input crossing at each of the 64 codes in ps, unwrapped from code 0.

    One transient steps through codes 0 to 16, each held for TABLE_HOLD, and times both output
    edges of each in the last period. The other codes follow from the interpolator's symmetry
    (full_table).
    """
    codes = list(range(TABLE_CODES))
    folder = folder_for(corner, folder)
    files = {"stimulus.spice": sweep_stimulus(corner, codes, TABLE_HOLD)}
    spice.run_deck("pi_sweep", folder, files, "table", corner, cell_names=CELLS)
    waves = spice.read_wrdata(folder / "sweep.txt", COLUMNS)
    time, out = waves["out"]
    ref = waves["ref"][1]
    starts = schedule(codes, TABLE_HOLD)
    ends = starts[1:] + [starts[-1] + TABLE_HOLD]
    edges = [edge_delays(time, out, ref, (end - PERIOD, end)) for end in ends]
    return list(full_table([one[0] * 1e12 for one in edges], [one[1] * 1e12 for one in edges], PERIOD * 1e12))


def input_capacitance(corner, folder=None):
    folder = folder_for(corner, folder)
    log = spice.run_deck("pi_input", folder, {"codes.spice": input_codes(corner)}, "input", corner, cell_names=CELLS)
    values = spice.measures(log)
    missing = [name for name in INPUTS if f"cin_{name}" not in values]
    if missing:
        raise MeasurementError(f"no input capacitance for {', '.join(missing)}")
    return {name: values[f"cin_{name}"] for name in INPUTS}


def write_defaults():
    """Each deck's includes at the typical corner for a run by hand: the whole sweep, the wrap, the
    reset jump and code 0."""
    sequence = [CODES - 1] + list(range(CODES)) + [0]
    runs = {"pi_sweep": ({"stimulus.spice": sweep_stimulus("tt", sequence, step=SWEEP_STEP)}, CELLS),
            "pi_boundary": ({"stimulus.spice": boundary_stimulus("tt", 0), "powerup.spice": power_up("tt")},
                            CELLS + ["rx_deser"]),
            "pi_reset": ({"stimulus.spice": reset_stimulus("tt"), "powerup.spice": power_up("tt")}, CELLS + ["rx_deser"]),
            "pi_input": ({"codes.spice": input_codes("tt")}, CELLS)}
    for name, (files, cells) in runs.items():
        spice.write_defaults(name, files, "tt", 1, cells)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder")
    parser.add_argument("--inputs", action="store_true", help="also print the clock input capacitance")
    parser.add_argument("--boundaries", action="store_true",
                        help="step across the quadrant boundaries and the wrap and check ck_aon and clk_1g")
    parser.add_argument("--reset-jump", action="store_true",
                        help=f"jump from code {RESET_FROM} to 0 at once, as reset does, and count clk_1g edges until they are regular")
    args = parser.parse_args()

    if args.reset_jump:
        count, settle = reset_jump(args.corner, args.folder)
        print(f"reset_irregular_edges = {count}")
        print(f"reset_regular_after_ns = {settle * 1e9:.3f}")
        return 0

    if args.boundaries:
        found = boundaries(args.corner, args.folder)
        for clock in ("aon", "div"):
            print(f"{clock}_extra_edges = {sum(one[clock][0] for one in found.values())}")
            print(f"{clock}_missing_edges = {sum(one[clock][1] for one in found.values())}")
            print(f"{clock}_spacing_min_ps = {min(one[clock][2] for one in found.values()) * 1e12:.2f}")
            print(f"{clock}_spacing_max_ps = {max(one[clock][3] for one in found.values()) * 1e12:.2f}")
        return 0

    by_code = sweep(args.corner, args.folder)
    found = [by_code[code] for code in range(CODES)]
    delays = np.array([one[0] for one in found]) * 1e12
    figures = linearity(delays, PERIOD * 1e12)
    vdd = spice.corner(args.corner)["vdd"]
    swings = [one[1] / 2 for one in found]
    levels = [one[3] for one in found]

    print(f"monotonic = {figures['monotonic']}")
    print(f"max_step_ps = {figures['max_step']:.3f}")
    print(f"min_step_ps = {figures['min_step']:.3f}")
    print(f"inl_ps = {figures['inl']:.3f}")
    print(f"delay_ps = {delays[0]:.3f}")
    print(f"supply_mw = {max(one[2] for one in found) * vdd * 1e3:.4f}")
    print(f"swing_se_min_mv = {min(swings) * 1e3:.1f}")
    print(f"swing_se_max_mv = {max(swings) * 1e3:.1f}")
    print(f"common_mode_min_v = {min(levels):.4f}")
    print(f"common_mode_max_v = {max(levels):.4f}")
    if args.inputs:
        for name, value in input_capacitance(args.corner, args.folder).items():
            print(f"cin_{name}_ff = {value * 1e15:.2f}")
    print(spice.bench_cpu_note())
    return 0


if __name__ == "__main__":
    sys.exit(main())
