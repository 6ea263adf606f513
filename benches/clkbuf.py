import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lane import spice

ROOT = Path(__file__).resolve().parent.parent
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
PHASES = ["ck_i", "ck_q", "ckb_i", "ckb_q"]
COLUMNS = ["srcp_i", "inp_i", "inn_i", "ck_i", "ckb_i", "aon_i", "inp_q", "inn_q", "ck_q", "ckb_q", "aon_q", "vdd", "isup"]

# three StrongARM clock inputs, and 60 kit flip-flop clock pins; DFFHQNx1 and DFFLQNx1 both
# enter through a 2-fin rvt inverter, and their extracted pin and inner clock wiring adds about
# 0.17 fF and 0.5 fF per flip-flop
LOADS = """
.subckt slicer_clk_load clk cm vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=8 nf=3
Ninp outn cm tail vss nmos_lvt l=20n nfin=4 nf=3
Ninn outp cm tail vss nmos_lvt l=20n nfin=4 nf=3
Nprep outp clk vdd vdd pmos_lvt l=20n nfin=2 nf=3
Npren outn clk vdd vdd pmos_lvt l=20n nfin=2 nf=3
Cout outp vss 3f
Cout2 outn vss 3f
.ends

.subckt flop_clk_load clk vdd vss
Nn1 clkn clk vss vss nmos_rvt l=20n nfin=2 nf=60
Np1 clkn clk vdd vdd pmos_rvt l=20n nfin=2 nf=60
Nn2 clkp clkn vss vss nmos_rvt l=20n nfin=2 nf=60
Np2 clkp clkn vdd vdd pmos_rvt l=20n nfin=2 nf=60
Cpin clk vss 10f
Cinner clkn vss 30f
.ends
"""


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


def deck(corner):
    vdd = spice.corner(corner)["vdd"]
    lines = ["* rx_clkbuf quadrature bench", spice.header(corner), ".param wire_scale=1",
             spice.cells(["rx_clkbuf"]), LOADS]
    ramp = f"pwl(0 0 {RAMP * 1e12:.0f}p {vdd})"
    lines += [f"Vsup vdd 0 {ramp}", f"Vload vload 0 {ramp}", f"Vcm cm 0 pwl(0 0 {RAMP * 1e12:.0f}p 0.45)",
              f"Ven en 0 pwl(0 0 {RAMP * 1e12:.0f}p {vdd} {GATE_AT * 1e12:.1f}p {vdd} {GATE_AT * 1e12 + 20:.1f}p 0)"]
    for name, delay in (("i", 2 * RAMP), ("q", 2 * RAMP + QUARTER)):
        lines += [f"Vp_{name} srcp_{name} 0 pwl({clock_pwl(delay)})",
                  f"Vn_{name} srcn_{name} 0 pwl({clock_pwl(delay, invert=True)})",
                  f"Rp_{name} srcp_{name} inp_{name} {SOURCE_OHM}",
                  f"Rn_{name} srcn_{name} inn_{name} {SOURCE_OHM}",
                  "* 20 um from the interpolator",
                  f"Cwp_{name} inp_{name} 0 {{{INPUT_WIRE * 1e15:g}f*wire_scale}}",
                  f"Cwn_{name} inn_{name} 0 {{{INPUT_WIRE * 1e15:g}f*wire_scale}}",
                  f"X{name} inp_{name} inn_{name} ck_{name} ckb_{name} aon_{name} en vdd 0 rx_clkbuf",
                  "* three slicers and 30 um on each phase",
                  f"Cwck_{name} ck_{name} 0 {{6f*wire_scale}}",
                  f"Cwckb_{name} ckb_{name} 0 {{6f*wire_scale}}",
                  f"Xsl_{name} ck_{name} cm vload 0 slicer_clk_load",
                  f"Xslb_{name} ckb_{name} cm vload 0 slicer_clk_load",
                  "* deserialiser flip-flops and 40 um, a dummy on the Q buffer",
                  f"Cwaon_{name} aon_{name} 0 {{8f*wire_scale}}",
                  f"Xff_{name} aon_{name} vload 0 flop_clk_load"]
    # every stage rests at its trip point, so the operating point needs gmin stepping, which
    # fails with the load stand-ins; the run starts from a supply ramp instead
    vectors = " ".join(f"v({name})" for name in COLUMNS[:-1]) + " i(Vsup)"
    lines += [".control", f"tran 1p {STOP * 1e12:.0f}p 0 1p uic", f"wrdata clkbuf.txt {vectors}",
              "echo ngspice_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def figures(waves, vdd):
    start, stop = SETTLE, SETTLE + WINDOW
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

    gated = [waves[phase][1][waves[phase][0] > GATE_AT + 0.3e-9] for phase in PHASES]
    gated_peak = max(float(np.max(one)) for one in gated)
    running = in_window(edges["aon_i"][0], GATE_AT + 0.3e-9, STOP)
    if len(running) < 3:
        raise ValueError("ck_aon stopped while en was low")
    time, pin = waves["inp_i"]
    capacitance = input_capacitance(time, waves["srcp_i"][1], pin, SOURCE_OHM, INPUT_WIRE, start, stop)
    return {"delay_ps": delay * 1e12, "duty_pct": worst_duty(duties) * 100, "spacing_error_ps": spacing * 1e12,
            "aon_skew_ps": abs(skew) * 1e12,
            "crossing_skew_ps": crossing * 1e12, "supply_mw": power * 1e3, "gated_peak_mv": gated_peak * 1e3,
            "input_cap_ff": capacitance * 1e15}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv)
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "clkbuf" / args.corner)

    spice.run(deck(args.corner), folder, "clkbuf")
    waves = spice.read_wrdata(folder / "clkbuf.txt", COLUMNS)
    result = figures(waves, spice.corner(args.corner)["vdd"])
    for key, value in result.items():
        print(f"clkbuf.{key} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
