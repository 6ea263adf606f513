import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from benchlib import prbs, spice

ROOT = Path(__file__).resolve().parent.parent
SLICE = ROOT / "spice" / "rx_slice.sp"
PERIOD = 250e-12
QUARTER = PERIOD / 4
EDGE = 25e-12
HIGH, LOW = 0.70, 0.40
SOURCE_OHM = 300
INPUT_WIRE = 4e-15
RAMP = 200e-12
SETTLE = 4e-9
WINDOW = 12 * PERIOD
GATE_AT = 7.25e-9
STOP = 8.5e-9
# The short run keeps en high and measures four periods once the self-bias has settled, for
# spacing and swing alone at under half the full run's cost.
SHORT_SETTLE = 3e-9
SHORT_STOP = 4e-9
PHASES = ["ck_i", "ck_q", "ckb_i", "ckb_q"]
DATA_OHM = 180
DATA_COMMON = 0.45
DATA_SWING = 0.08
CELLS = ["rx_clkbuf", "rx_slicer", "rx_deser", "rx_bias"]

# bench waveforms and the rx_slice nets they are read from
NETS = {"srcp_i": "srcp_i", "inp_i": "pi_ip", "inn_i": "pi_in", "ck_i": "ck_i", "ckb_i": "ckb_i", "aon_i": "ck_aon",
        "inp_q": "pi_qp", "inn_q": "pi_qn", "ck_q": "ck_q", "ckb_q": "ckb_q", "aon_q": "aon_dummy", "vdd": "vdd"}
COLUMNS = list(NETS) + ["isup"]

# rx_slice's line end and interpolators are left out, and the bench drives the buffer inputs
LEFT_OUT = ("xterm", "xctle", "xpi_i", "xpi_q", "cl_vcm")
BUFFERS = ("xbuf_i", "xbuf_q")


class BenchError(RuntimeError):
    pass


def flat(node):
    return re.sub(r"\[(\d+)\]", r"_\1", node)


def slice_loads(text):
    """rx_slice without its line end and interpolators, as bench lines.

    The clock buffers run from vdd, and the slicers, deserialiser and bias from vload, so the
    supply current is the buffers' own. awake is the bench's en, the thresholds are code 0 and
    every other port keeps its name.
    """
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(r"(?ims)^\.subckt\s+rx_slice\s+([^\n]*)\n(.*?)^\.ends", joined)
    if not found:
        raise BenchError("no rx_slice subcircuit")
    ports = found[1].split()
    lines, names = [], set()
    for line in found[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in LEFT_OUT:
            continue
        name = words[0].lower()
        names.add(name)
        supply = "vdd" if name in BUFFERS else "vload"

        def node(word):
            if word not in ports:
                return flat(word)
            if word == "vdd_slice":
                return supply
            if word == "vss":
                return "0"
            if word == "awake":
                return "en"
            if word.startswith("thr_"):
                return "0"
            return flat(word)
        lines.append(" ".join([words[0]] + [node(word) for word in words[1:-1]] + [words[-1]]))
    slicers = sorted(name for name in names if re.fullmatch(r"x(hi|lo|err)[0-3]", name))
    missing = [name for name in ("xbias", "xdeser", *BUFFERS) if name not in names]
    if len(slicers) != 12 or missing:
        raise BenchError(f"rx_slice holds {len(slicers)} slicers and lacks {', '.join(missing) or 'nothing'}")
    return lines


def data_source(stop=STOP):
    """Random data at the slicer inputs behind the CTLE's output resistance, so every slicer decides both ways."""
    bits = prbs.prbs7(int(stop / prbs.UI) + 2)
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = prbs.pwl_points(bits, high=DATA_COMMON + sign * DATA_SWING / 2, low=DATA_COMMON - sign * DATA_SWING / 2,
                                 t0=prbs.UI)
        text = " ".join(f"{t * 1e12:.2f}p {v:.4f}" for t, v in points)
        lines += [f"Vdata{side} out{side}_src 0 pwl({text})", f"Rdata{side} out{side}_src out{side} {DATA_OHM}"]
    return lines


def clock_pwl(delay, invert=False, stop=STOP):
    middle = (HIGH + LOW) / 2
    points = [(0.0, 0.0), (RAMP, middle), (delay, middle)]
    level = LOW if invert else HIGH
    points.append((delay + EDGE / 2, level))
    time = delay + EDGE / 2
    while time < stop:
        time += PERIOD / 2 - EDGE
        points.append((time, level))
        level = HIGH + LOW - level
        time += EDGE
        points.append((time, level))
    return " ".join(f"{t * 1e12:.2f}p {v:.4f}" for t, v in points)


def stimulus(stop=STOP):
    """stimulus.spice: the I and Q clocks and the data, each source with its own source resistor.

    ngspice numbers the nodes in the order in which they appear and pivots in that order, so moving
    the resistors into the deck, away from their sources, can move the last digits of the figures.
    """
    lines = []
    for name, delay in (("i", 2 * RAMP), ("q", 2 * RAMP + QUARTER)):
        lines += [f"Vp_{name} srcp_{name} 0 pwl({clock_pwl(delay, stop=stop)})",
                  f"Vn_{name} srcn_{name} 0 pwl({clock_pwl(delay, invert=True, stop=stop)})",
                  f"Rp_{name} srcp_{name} pi_{name}p {SOURCE_OHM}",
                  f"Rn_{name} srcn_{name} pi_{name}n {SOURCE_OHM}"]
    return "\n".join(lines + data_source(stop)) + "\n"


def run_text(stop=STOP, gate=True):
    """run.spice: the stop time, and en's level after 7.25 ns, 0 to check the gated clocks or vdd to keep them."""
    return f".param stop={stop * 1e12:.0f}p en_end={'0' if gate else '{vdd}'}\n"


def includes(stop=STOP, gate=True):
    if not SLICE.exists():
        raise BenchError(f"no rx_slice netlist at {SLICE}")
    return {"run.spice": run_text(stop, gate), "stimulus.spice": stimulus(stop),
            "slice.spice": "\n".join(slice_loads(SLICE.read_text())) + "\n"}


def run_deck(corner, folder, stop=STOP, gate=True):
    return spice.run_deck("clkbuf", folder, includes(stop, gate), "clkbuf", corner, cell_names=CELLS)


def write_defaults():
    """The clock buffer deck's includes for the full run at the typical corner, for a run by hand."""
    return spice.write_defaults("clkbuf", includes(), cell_names=CELLS)


def crossings(time, value, level, rising=True):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise ValueError("waveform is empty, ragged or not finite")
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def in_window(edges, start, stop):
    edges = np.asarray(edges)
    return edges[(edges >= start) & (edges < stop)]


def need(edges, count, what):
    if len(edges) < count:
        raise ValueError(f"{what}: {len(edges)} edges, at least {count} needed")
    return edges


def mean_delay(reference, edges, start, stop):
    """Mean delay from each reference edge in the window to the next edge."""
    reference = need(in_window(reference, start, stop), 2, "reference")
    edges = np.asarray(edges)
    delays = []
    for one in reference:
        later = edges[edges > one]
        if later.size:
            delays.append(later[0] - one)
    return float(np.mean(need(delays, 2, "delayed edges")))


def duty(rises, falls, start, stop):
    """Mean fraction of each period, rise to rise, spent high."""
    rises = need(in_window(rises, start, stop), 3, "rising")
    falls = np.asarray(falls)
    fractions = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise ValueError("not one falling edge between two rising edges")
        fractions.append((fall[0] - first) / (second - first))
    return float(np.mean(fractions))


def worst_duty(duties):
    return max(duties, key=lambda one: abs(one - 0.5))


def spacing_error(phases, start, stop):
    """Largest deviation from a quarter period of the spacing between phases 0, 1, 2, 3 and back to 0."""
    first = need(in_window(phases[0], start, stop), 3, "phase 0")
    period = float(np.mean(np.diff(first)))
    offsets = [0.0] + [mean_delay(first, edges, start, stop) for edges in phases[1:]]
    offsets = [offset % period for offset in offsets] + [period]
    return float(max(abs(b - a - period / 4) for a, b in zip(offsets[:-1], offsets[1:])))


def nearest_skew(reference, edges, start, stop):
    """Mean of each edge minus the nearest reference edge, positive when edges are late."""
    edges = need(in_window(edges, start, stop), 2, "skewed edges")
    reference = need(np.asarray(reference), 2, "reference")
    return float(np.mean([one - reference[np.argmin(abs(reference - one))] for one in edges]))


def average_power(time, voltage, current, start, stop):
    time, voltage, current = (np.asarray(one, float) for one in (time, voltage, current))
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 3:
        raise ValueError("too few samples in the power window")
    power = -voltage[keep] * current[keep]
    return float(np.trapezoid(power, time[keep]) / (time[keep][-1] - time[keep][0]))


def input_capacitance(time, source, pin, ohm, wire, start, stop):
    """Charge drawn through the source resistor per volt of pin swing, the wire's share taken out."""
    time, source, pin = (np.asarray(one, float) for one in (time, source, pin))
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 3 or ohm <= 0:
        raise ValueError("too few samples or no source resistance")
    time, source, pin = time[keep], source[keep], pin[keep]
    slope = np.gradient(pin, time)
    current = (source - pin) / ohm - wire * slope
    swing = np.trapezoid(np.abs(slope), time)
    if swing <= 0:
        raise ValueError("the pin does not move")
    return float(np.trapezoid(np.abs(current), time) / swing)


def swing(waves, phases, start, stop):
    """Smallest high and largest low level of the phases in the window, in volts."""
    highs, lows = [], []
    for phase in phases:
        time, value = (np.asarray(one, float) for one in waves[phase])
        keep = (time >= start) & (time <= stop)
        if keep.sum() < 3 or not np.all(np.isfinite(value[keep])):
            raise ValueError(f"{phase}: too few finite samples in the swing window")
        highs.append(float(np.max(value[keep])))
        lows.append(float(np.min(value[keep])))
    return min(highs), max(lows)


def figures(waves, vdd, start=SETTLE, stop=SETTLE + WINDOW, gate=True):
    half = vdd / 2
    edges = {}
    for name in ("i", "q"):
        time, plus = waves[f"inp_{name}"]
        minus = waves[f"inn_{name}"][1]
        edges[f"in_{name}"] = crossings(time, plus - minus, 0.0)
        for output in ("ck", "ckb", "aon"):
            time, value = waves[f"{output}_{name}"]
            edges[f"{output}_{name}"] = (crossings(time, value, half), crossings(time, value, half, rising=False))

    delay = max(mean_delay(edges[f"in_{name}"], edges[f"ck_{name}"][0], start, stop) for name in ("i", "q"))
    duties = [duty(*edges[phase], start, stop) for phase in PHASES]
    spacing = spacing_error([edges[phase][0] for phase in PHASES], start, stop)
    skew = nearest_skew(edges["ck_i"][0], edges["aon_i"][0], start, stop)
    crossing = max(abs(nearest_skew(edges[f"ck_{name}"][rising], edges[f"ckb_{name}"][1 - rising], start, stop))
                   for name in ("i", "q") for rising in (0, 1))
    time, supply = waves["vdd"]
    power = average_power(time, supply, waves["isup"][1], start, stop)
    high, low = swing(waves, PHASES, start, stop)
    time, pin = waves["inp_i"]
    capacitance = input_capacitance(time, waves["srcp_i"][1], pin, SOURCE_OHM, INPUT_WIRE, start, stop)
    found = {"delay_ps": delay * 1e12, "duty_pct": worst_duty(duties) * 100, "spacing_error_ps": spacing * 1e12,
             "aon_skew_ps": abs(skew) * 1e12, "crossing_skew_ps": crossing * 1e12, "supply_mw": power * 1e3,
             "high_min_mv": high * 1e3, "low_max_mv": low * 1e3, "input_cap_ff": capacitance * 1e15}
    if not gate:
        return found

    gated = [waves[phase][1][waves[phase][0] > GATE_AT + 0.3e-9] for phase in PHASES]
    gated_peak = max(float(np.max(one)) for one in gated)
    running = in_window(edges["aon_i"][0], GATE_AT + 0.3e-9, STOP)
    if len(running) < 3:
        raise ValueError("ck_aon stopped while en was low")
    found["gated_peak_mv"] = gated_peak * 1e3
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--short", action="store_true",
                        help="spacing, swing and power over four settled periods, en held high, about 8 CPU minutes")
    args = parser.parse_args(argv)
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "clkbuf" / args.corner)
    vdd = spice.corner(args.corner)["vdd"]

    if args.short:
        run_deck(args.corner, folder, SHORT_STOP, gate=False)
        waves = spice.read_wrdata(folder / "clkbuf.txt", COLUMNS)
        result = figures(waves, vdd, SHORT_SETTLE, SHORT_STOP, gate=False)
    else:
        run_deck(args.corner, folder)
        waves = spice.read_wrdata(folder / "clkbuf.txt", COLUMNS)
        result = figures(waves, vdd)
    for key, value in result.items():
        print(f"clkbuf.{key} = {value:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: schematic, corner {args.corner}, ngspice CPU time {(used.ru_utime + used.ru_stime) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
