import argparse
import sys

from lane import measure, run, spice

FIGURES = (("bit_errors", "bits", "{:.0f}"), ("bits_compared", "bits", "{:.0f}"), ("subeye_height_mv", "mV", "{:.1f}"),
           ("subeye_width_ui", "UI", "{:.3f}"), ("energy_pj_per_bit", "pJ/bit", "{:.3f}"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lane")
    parser.add_argument("action", choices=["run"])
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default: $SIGNOFF_CORNER or tt)")
    parser.add_argument("--table", action="store_true", help="also print a table of the figures")
    args = parser.parse_args(argv)
    corner = args.corner or spice.corner_name()

    try:
        results, log = run.run(corner)
    except (spice.SimulationError, measure.MeasurementError, RuntimeError, ValueError) as error:
        print(f"lane failed at corner {corner}: {error}", file=sys.stderr)
        return 1

    for name, _, form in FIGURES:
        print(f"{name} = {form.format(results[name])}")
    print(f"note: schematic lane at corner {corner}, {log['symbols_simulated']} symbols simulated, "
          f"codes {log['codes']['ctle_code']} (ctle) and {log['codes']['pi_code']} (pi) chosen by block runs")
    cpu = log["cpu_s"]
    print(f"note: ngspice CPU time {cpu['block_runs'] / 60:.1f} min in block runs and "
          f"{cpu['whole_deck'] / 60:.1f} min in the whole deck")
    if args.table:
        print(f"\n| figure (schematic, corner {corner}) | value | unit |\n|---|---|---|")
        for name, unit, form in FIGURES:
            print(f"| lane.{name} | {form.format(results[name])} | {unit} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
