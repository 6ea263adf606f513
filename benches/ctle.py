"""rx_ctle testbench: termination, CTLE and bias behind the channel, loaded by the slicer row."""
import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from benchlib import measure, spice

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "spice" / "channel.sp"
SLICER = ROOT / "build" / "xschem" / "rx_slicer.spice"
RUNS = ROOT / "build" / "run" / "ctle"
PLOT = ROOT / "doc" / "ctle_codes.png"
PLOT_CORNERS = ("tt", "ss", "ff")

UI = 62.5e-12
EDGE = 15e-12
TX_STEP = 0.4
TX_CM = 0.35
PULSE_AT = 100e-12
CODES = range(8)
MIDDLE_CODE = 4
PEAK_HZ = 8e9
SLICERS = 12
DAC_LINES = 12
CELLS = ["rx_term", "rx_ctle", "rx_bias"]
DECKS = ("ctle_op", "ctle_ac", "ctle_noise", "ctle_pulse")

# Each slicer input is a gate whose channel is formed (d and s at vss), which errs on the heavy side.
# The gates are copied from the slicer netlist where it exists, so the row follows its sizing.
DEFAULT_GATE = ("nmos_lvt", "4", "1")


class BenchError(RuntimeError):
    pass


def code_bits(code):
    if not 0 <= code <= 7 or int(code) != code:
        raise BenchError(f"CTLE code {code} is not in 0 to 7")
    return [(code >> bit) & 1 for bit in (2, 1, 0)]


def pulse_pwl(level, start=PULSE_AT, width=UI, edge=EDGE):
    """One UI pulse on a side, level at the top, 50 % points width apart."""
    points = [(0, 0), (start, 0), (start + edge, level), (start + width, level), (start + width + edge, 0)]
    return " ".join(f"{t * 1e12:.3f}p {TX_CM + v:.4f}" for t, v in points)


def slicer_gates(netlist):
    """(model, nfin, nf) of every device in the slicer netlist whose gate is inp, and of those on inn."""
    found = {"inp": [], "inn": []}
    for line in netlist.splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Nn" or words[2].lower() not in found:
            continue
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "nfin" not in params:
            raise BenchError(f"slicer input device {words[0]} has no nfin")
        found[words[2].lower()].append((words[5], params["nfin"], params.get("nf", "1")))
    if not found["inp"] or len(found["inp"]) != len(found["inn"]):
        raise BenchError(f"slicer netlist has {len(found['inp'])} gates on inp and {len(found['inn'])} on inn")
    return found


def slicer_load():
    """The slicer row's input gates, twelve on each output."""
    gates = slicer_gates(SLICER.read_text()) if SLICER.exists() else {"inp": [DEFAULT_GATE], "inn": [DEFAULT_GATE]}
    lines = []
    for side, net in (("inp", "outp"), ("inn", "outn")):
        for k, (model, nfin, nf) in enumerate(gates[side]):
            lines.append(f"Ng{side}{k} 0 {net} 0 0 {model} l=20n nfin={nfin} nf={int(nf) * SLICERS}")
    return "\n".join(lines) + "\n"


def codes_text(code):
    """codes.spice: one parameter a code bit, MSB first."""
    return "".join(f".param code{bit}={value}\n" for bit, value in zip((2, 1, 0), code_bits(code)))


def stimulus_text():
    """stimulus.spice of the pulse deck: one UI of +-TX_STEP about TX_CM on each side."""
    return f"Vtxp srcp 0 pwl({pulse_pwl(TX_STEP)})\nVtxn srcn 0 pwl({pulse_pwl(-TX_STEP)})\n"


def includes(name, code):
    """The files that a CTLE deck reads besides its corner and cells."""
    if not CHANNEL.exists():
        raise BenchError(f"no channel model at {CHANNEL}")
    files = {"channel.spice": CHANNEL.read_text(), "codes.spice": codes_text(code), "load.spice": slicer_load()}
    if name == "ctle_pulse":
        files["stimulus.spice"] = stimulus_text()
    return files


def run_deck(name, corner, code, folder):
    return spice.run_deck(name, folder, includes(name, code), corner=corner, cell_names=CELLS)


def write_defaults():
    """Each CTLE deck's includes at the typical corner and the middle code, for a run by hand."""
    return [spice.write_defaults(name, includes(name, MIDDLE_CODE), cell_names=CELLS) for name in DECKS]


def folder_for(corner, folder=None):
    """The run folder, made absolute because ngspice starts inside it and reads its start-up file by path."""
    if folder:
        return Path(folder).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return RUNS / corner


def current_range(values, name):
    """Smallest and largest of a set of bias currents."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError(f"{name}: no currents to judge")
    if np.any(values <= 0):
        raise BenchError(f"{name}: a current is not positive, so a mirror is off or reversed")
    return float(values.min()), float(values.max())


def operating_point(corner, code=MIDDLE_CODE, folder=None):
    vdd = spice.corner(corner)["vdd"]
    log = run_deck("ctle_op", corner, code, folder_for(corner, folder) / f"op_c{code}")
    found = spice.measures(log)
    needed = ["out_cm", "out_diff", "in_cm", "ctle_ma", "ib_ua", "pi0_ua", "pi1_ua"] + [f"dac{k}_ua" for k in range(DAC_LINES)]
    missing = [name for name in needed if name not in found]
    if missing:
        raise BenchError(f"operating point lacks {', '.join(missing)}")
    dac = [found[f"dac{k}_ua"] for k in range(DAC_LINES)]
    return {"out_cm_v": found["out_cm"], "out_offset_mv": found["out_diff"] * 1e3, "in_cm_v": found["in_cm"],
            "supply_mw": supply_mw(found["ctle_ma"], found["ib_ua"], vdd),
            "ctle_ib_ua": found["ib_ua"], "pi_ib_ua": [found["pi0_ua"], found["pi1_ua"]], "dac_ib_ua": dac}


def supply_mw(ctle_ma, ibias_ua, vdd):
    """CTLE and tap current from vdd plus the tail reference that rx_bias sources for it."""
    if ctle_ma <= 0 or ibias_ua <= 0:
        raise BenchError(f"supply {ctle_ma} mA or ibias {ibias_ua} uA is not positive, so a sign is reversed")
    return (ctle_ma + ibias_ua * 1e-3) * vdd


def ac_response(corner, code, folder=None):
    """CTLE gain from the pads to the slicer inputs, and the input capacitance a side."""
    work = folder_for(corner, folder) / f"ac_c{code}"
    run_deck("ctle_ac", corner, code, work)
    waves = spice.read_wrdata(work / "ac.txt", ["gain", "cin"])
    frequency, gain = waves["gain"]
    return frequency, gain, waves["cin"][1]


def peaking(frequency, gain, at_hz=PEAK_HZ):
    """dc gain in dB and gain at at_hz over dc gain in dB."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise BenchError("gain and frequency do not match")
    if np.any(np.diff(frequency) <= 0) or not (frequency[0] <= at_hz <= frequency[-1]):
        raise BenchError(f"sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover {at_hz:.3g} Hz")
    if np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        raise BenchError("gain must be positive and finite")
    dc = 20 * np.log10(gain[0])
    at = 20 * np.log10(np.interp(np.log(at_hz), np.log(frequency), gain))
    return float(dc), float(at - dc)


def pulse_response(corner, code, folder=None):
    """Times and differential slicer input for a one-UI pulse of 0.8 V open circuit, baseline removed."""
    work = folder_for(corner, folder) / f"pulse_c{code}"
    run_deck("ctle_pulse", corner, code, work)
    waves = spice.read_wrdata(work / "pulse.txt", ["outp", "outn"])
    t, outp = waves["outp"]
    return t, baseline_removed(t, outp - waves["outn"][1])


def baseline_removed(t, v, before=PULSE_AT):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    quiet = t < before
    if t.shape != v.shape or np.count_nonzero(quiet) < 2:
        raise BenchError("no samples before the pulse to set the baseline")
    return v - np.mean(v[quiet])


def output_noise(corner, code, folder=None):
    """Output noise at the slicer inputs, integrated from 1 MHz to 100 GHz, in mV rms."""
    log = run_deck("ctle_noise", corner, code, folder_for(corner, folder) / f"noise_c{code}")
    found = spice.measures(log)
    if "noise_total" not in found:
        raise BenchError("noise run printed no total")
    return found["noise_total"] * 1e3


def code_sweep(corner, folder=None):
    """The lane's own CTLE choice: every code's pulse through the channel into the slicer row."""
    from concurrent.futures import ThreadPoolExecutor

    from benches.lane import run
    work = folder_for(corner, folder) / "codes"
    work.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(run.jobs()) as pool:
        jobs = {code: pool.submit(run.ctle_pulse, corner, code, work) for code in CODES}
        pulses = {code: job.result()[0] for code, job in jobs.items()}
    best, found = measure.choose_ctle_code(pulses, UI)
    table = {"corner": corner, "best": int(best),
             "opening_mv": {int(code): float(one.opening) for code, one in found.items()},
             "level_mv": {int(code): float(one.level) for code, one in found.items()}}
    (work / "codes.json").write_text(json.dumps(table, indent=1))
    return table


def read_sweep(path):
    """A code sweep written by code_sweep, checked for all eight codes and a best code among them."""
    try:
        table = json.loads(Path(path).read_text())
        openings = {int(code): float(value) for code, value in table["opening_mv"].items()}
        levels = {int(code): float(value) for code, value in table["level_mv"].items()}
        best = int(table["best"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: no readable code sweep ({error})") from None
    if sorted(openings) != list(CODES) or sorted(levels) != list(CODES):
        raise BenchError(f"{path}: the sweep does not hold codes 0 to 7")
    if best != max(CODES, key=lambda code: (openings[code], -code)):
        raise BenchError(f"{path}: best code {best} is not the widest opening")
    return best, openings, levels


def spare_codes(best):
    """Codes left below and above the best one."""
    if best not in CODES:
        raise BenchError(f"best code {best} is not in 0 to 7")
    return best - CODES[0], CODES[-1] - best


def plot_sweeps(corners=PLOT_CORNERS, out=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for corner in corners:
        best, openings, _ = read_sweep(RUNS / corner / "codes" / "codes.json")
        line, = axes.plot(list(CODES), [openings[code] for code in CODES], marker="o", label=f"{corner}, best {best}")
        axes.plot([best], [openings[best]], marker="o", markersize=11, fillstyle="none", color=line.get_color())
    axes.set_xlabel("CTLE code (80 fF a side a step)")
    axes.set_ylabel("worst-case sub-eye opening (mV)")
    axes.set_title("Sub-eye opening on the pulse response against CTLE code, schematic\n"
                   "(python3 -m benches.ctle --codes --corner X, then --plot)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--code", type=int, default=MIDDLE_CODE)
    parser.add_argument("--skip-pulse", action="store_true")
    parser.add_argument("--codes", action="store_true", help="the lane's code choice on the pulse response, with the operating point")
    parser.add_argument("--plot", action="store_true", help="draw the code sweeps of tt, ss and ff into doc/ctle_codes.png")
    args = parser.parse_args(argv)
    corner, folder = args.corner, args.folder
    figures = {}

    if args.plot:
        print(plot_sweeps())
        return 0

    if args.codes:
        point = operating_point(corner, args.code, folder)
        table = code_sweep(corner, folder)
        below, above = spare_codes(table["best"])
        print(f"ctle.out_cm_v = {point['out_cm_v']:.4g}")
        print(f"ctle.supply_mw = {point['supply_mw']:.4g}")
        print(f"ctle.best_code = {table['best']}")
        print(f"ctle.spare_codes = {min(below, above)}")
        for code in CODES:
            print(f"ctle.opening_mv_c{code} = {table['opening_mv'][code]:.4g}")
        for code in CODES:
            print(f"ctle.d_mv_c{code} = {table['level_mv'][code]:.4g}")
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"note: schematic, corner {corner}, ngspice CPU time {(used.ru_utime + used.ru_stime) / 60:.1f} min")
        return 0

    point = operating_point(corner, args.code, folder)
    figures["out_cm_v"] = point["out_cm_v"]
    figures["in_cm_v"] = point["in_cm_v"]
    figures["supply_mw"] = point["supply_mw"]
    figures["ctle_ib_ua"] = point["ctle_ib_ua"]
    figures["pi_ib_min_ua"], figures["pi_ib_max_ua"] = current_range(point["pi_ib_ua"], "pi_ib")
    figures["dac_ib_min_ua"], figures["dac_ib_max_ua"] = current_range(point["dac_ib_ua"], "dac_ib")

    for code in CODES:
        frequency, gain, cin = ac_response(corner, code, folder)
        figures[f"dc_gain_db_c{code}"], figures[f"peaking_db_c{code}"] = peaking(frequency, gain)
        if code == args.code:
            figures["input_cap_ff"] = float(np.interp(np.log(4e9), np.log(frequency), cin)) * 1e15

    if not args.skip_pulse:
        for code in CODES:
            t, v = pulse_response(corner, code, folder)
            try:
                found = measure.code_figures(t, v, UI)
            except measure.MeasurementError as error:
                # a code far from the channel may have no instant with h1 = h0, and is left out
                if code == args.code:
                    raise
                print(f"code {code}: {error}", file=sys.stderr)
                continue
            for k, tap in zip(measure.CURSORS, found.cursors):
                label = f"hm{-k}" if k < 0 else f"h{k}"
                figures[f"{label}_mv_c{code}"] = tap * 1e3
            figures[f"d_mv_c{code}"] = found.level * 1e3

    figures["noise_mv_rms"] = output_noise(corner, args.code, folder)
    for key, value in figures.items():
        print(f"ctle.{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
