import argparse
import json
import sys
from pathlib import Path

from benchlib import measure, spice


from benches.lane import agreement, decks, run

FIGURES = (("bit_errors", "bits", "{:.0f}"), ("bits_compared", "bits", "{:.0f}"), ("subeye_height_mv", "mV", "{:.1f}"),
           ("subeye_width_ui", "UI", "{:.3f}"), ("energy_pj_per_bit", "pJ/bit", "{:.3f}"),
           ("height_agreement_pct", "%", "{:.1f}"), ("margin_agreement_pct", "%", "{:.1f}"))


def phase_codes(values, name):
    """One threshold code for every phase, or four, as 8-bit sign-magnitude values."""
    if len(values) not in (1, 4):
        raise ValueError(f"--{name} takes one code or four, got {len(values)}")
    if any(not 0 <= value <= 0xFF for value in values):
        raise ValueError(f"--{name} codes are 8-bit sign-magnitude values, 0 to 255")
    return list(values) * (4 // len(values))


def given_codes(args):
    """The codes of the deck action, from the command line or a codes file."""
    if args.codes:
        record = json.loads(Path(args.codes).read_text())
        record = record.get("codes", record)
        try:
            ctle, pi = record["ctle_code"], record["pi_code"]
            thresholds = {kind: record[f"thr_{kind}"] for kind in decks.TYPES}
        except KeyError as missing:
            raise ValueError(f"{args.codes}: no {missing.args[0]}") from None
    else:
        if None in (args.ctle, args.pi, args.hi, args.lo, args.err):
            raise ValueError("the deck action needs --ctle, --pi, --hi, --lo and --err, or --codes")
        ctle, pi = args.ctle, args.pi
        thresholds = {"hi": args.hi, "lo": args.lo, "err": args.err}
    if not (isinstance(ctle, int) and 0 <= ctle < 8):
        raise ValueError(f"CTLE code {ctle!r} is not 0 to 7")
    if not (isinstance(pi, int) and 0 <= pi < 64):
        raise ValueError(f"interpolator code {pi!r} is not 0 to 63")
    return decks.Codes(ctle, pi, {kind: phase_codes(values if isinstance(values, list) else [values], kind)
                                  for kind, values in thresholds.items()})


def burst_note(summary):
    shifts = [summary["lock_ps"][code] - summary["isolated_lock_ps"][code] for code in sorted(summary["lock_ps"])]
    return (f"note: pulses corrected on {summary['symbols']} precoded PRBS9 symbols, lock instant moved "
            f"{min(shifts):+.2f} to {max(shifts):+.2f} ps, {max(summary['fits'].values())} fits a code at most; "
            f"the bursts added {summary['burst_cpu_s']:.1f} s of ngspice CPU time to the pulse runs' "
            f"{summary['pulse_cpu_s']:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.lane")
    parser.add_argument("action", choices=["run", "blocks", "deck", "idle"],
                        help="run: block runs, then the whole deck on the codes they choose; blocks: the block runs "
                             "alone; deck: the whole deck on given codes, timed by the corner's last block runs; "
                             "idle: the slice's supply power with awake low and high on given codes, by default "
                             "those of the corner's last lane.json")
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default: $SIGNOFF_CORNER or tt)")
    parser.add_argument("--table", action="store_true", help="also print a table of the figures")
    parser.add_argument("--ctle", type=int, help="deck: CTLE code")
    parser.add_argument("--pi", type=int, help="deck: I interpolator code (Q runs 16 codes on)")
    for kind in decks.TYPES:
        parser.add_argument(f"--{kind}", type=int, nargs="+", help=f"deck: {kind} threshold code, one for all phases or four")
    parser.add_argument("--codes", help="deck and idle: a JSON file with ctle_code, pi_code, thr_hi, thr_lo and "
                                        "thr_err, such as the lane.json of a run")
    parser.add_argument("--step", type=float, help="run, deck and idle: largest time step of the whole deck in ps "
                                                   "(default: the corner's own)")
    args = parser.parse_args(argv)
    if args.step is not None and not args.step > 0:
        parser.error("--step takes a positive time in ps")
    step = args.step * 1e-12 if args.step else None
    corner = args.corner or spice.corner_name()
    folder = run.folder_for(corner)

    try:
        spice.corner(corner)
        if args.action == "blocks":
            blocks = run.block_runs(corner, folder)
            codes, _ = run.choose_codes(blocks)
            print(f"note: block runs at corner {corner} in {folder / 'blocks.json'}, "
                  f"ngspice CPU time {blocks['cpu_s'] / 60:.1f} min")
            print(burst_note(blocks["pulse_fit"]))
            print(f"note: codes they choose: {json.dumps(codes.describe())}")
            return 0
        if args.action == "idle":
            if not args.codes and args.ctle is None:
                if not (folder / "lane.json").exists():
                    raise ValueError(f"the idle action needs --codes, the code options or a lane.json in {folder}")
                args.codes = str(folder / "lane.json")
            codes = given_codes(args)
            if not (folder / "blocks.json").exists():
                print(f"note: no block runs in {folder} yet, running them first")
                run.block_runs(corner, folder)
            results, log = run.idle(corner, codes, folder, step=step)
            for name in ("idle_power_mw", "active_power_mw"):
                print(f"{name} = {results[name]:.3f}")
            print(f"idle_to_active_ratio = {results['idle_to_active_ratio']:.3f}")
            start, end = log["window_ps"]
            print(f"note: schematic slice at corner {corner}, codes {json.dumps(log['codes'])}, awake low from the "
                  f"operating point on and high in the active run, precoded PRBS7 on the line, runs of "
                  f"{log['symbols_after_arrival']} symbols after the first reaches the slicers, supply power over "
                  f"{log['words']} whole words from {start / 1e3:.3f} to {end / 1e3:.3f} ns")
            print(f"note: ngspice CPU time {log['cpu_s'] / 60:.1f} min in both runs")
            print(spice.bench_cpu_note())
            return 0
        if args.action == "deck":
            codes = given_codes(args)
            if not (folder / "blocks.json").exists():
                print(f"note: no block runs in {folder} yet, running them first")
                run.block_runs(corner, folder)
            results, log = run.lane_deck(corner, codes, folder, step=step)
            cpu_note = f"{log['cpu_s'] / 60:.1f} min in the whole deck"
            chosen = "given"
        else:
            results, log = run.run(corner, step)
            cpu = log["cpu_s"]
            cpu_note = f"{cpu['block_runs'] / 60:.1f} min in block runs and {cpu['whole_deck'] / 60:.1f} min in the whole deck"
            print(burst_note(log["pulse_fit"]))
            chosen = "found by the real logic trained on the model of this corner's block runs"
    except (spice.SimulationError, measure.MeasurementError, RuntimeError, ValueError, OSError) as error:
        print(f"lane failed at corner {corner}: {error}", file=sys.stderr)
        return 1

    for name, _, form in FIGURES:
        if name in results:
            print(f"{name} = {form.format(results[name])}")
    if log.get("agreement"):
        for line in agreement.margin_notes(log["agreement"]):
            print(f"note: {line}")
        codes = log["codes"]
        print(f"note: rerun the deck with: python3 -m benches.lane deck --corner {corner} --ctle {codes['ctle_code']} "
              f"--pi {codes['pi_code']} --hi {' '.join(map(str, codes['thr_hi']))} --lo {' '.join(map(str, codes['thr_lo']))} "
              f"--err {' '.join(map(str, codes['thr_err']))}")
    residual = log["residual_mv"]
    print(f"note: slicer input against the superposed pulses of CTLE code {log['codes']['ctle_code']}, rms: "
          f"isolated {residual['isolated']:.1f} mV, corrected {residual['corrected']:.1f} mV")
    print(f"note: schematic lane at corner {corner}, {log['symbols_simulated']} symbols simulated, "
          f"codes {log['codes']['ctle_code']} (ctle) and {log['codes']['pi_code']} (pi) {chosen}")
    print(f"note: ngspice CPU time {cpu_note}")
    print(f"note: whole deck at a largest time step of {log['step_ps']:.2f} ps, {log['time_points']} time points")
    if args.table:
        print(f"\n| figure (schematic, corner {corner}) | value | unit |\n|---|---|---|")
        for name, unit, form in FIGURES:
            if name in results:
                print(f"| lane.{name} | {form.format(results[name])} | {unit} |")
    print(spice.bench_cpu_note())
    return 0


if __name__ == "__main__":
    sys.exit(main())
