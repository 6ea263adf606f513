"""The lane's eye at the slicer input, drawn from a finished lane run."""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

from benchlib import spice
from benches.lane import decks, run


class PlotError(RuntimeError):
    pass


def eye(corner, out, folder=None, made_by=None):
    """Draws the eye of the lane run in folder (the corner's own run folder by default).

    made_by names the run in the title, by default the command that makes the corner's own run.
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    command = f"python3 -m benches.lane.plots --corner {corner}" + (f" --folder {folder}" if folder else "")
    folder = Path(folder) if folder else run.folder_for(corner)
    try:
        log = json.loads((folder / "deck.json").read_text())
        data = decks.read_waves(folder / "lane", len(run.lane_saves()))
        codes, results = log["codes"], log["results"]
        first = log["first_symbol_ps"] * 1e-12
        delay = log["channel_delay_ps"] * 1e-12
        simulated = log["symbols_simulated"]
    except (OSError, ValueError, KeyError, TypeError, spice.SimulationError) as error:
        raise PlotError(f"{folder}: no finished lane run ({error})") from None
    t, v = data[:, 0], (data[:, 1] - data[:, 2]) * 1e3
    start = run.TX_START + delay + run.EYE_SKIP * run.UI
    stop = min(t[-1] - 2 * run.UI, first + (simulated - 1) * run.UI)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    grid = np.linspace(-1, 1, 81)
    symbols = 0
    for centre in first + run.UI * np.arange(0, int((stop - first) / run.UI)):
        if centre - run.UI < start:
            continue
        axes.plot(grid, np.interp(centre + grid * run.UI, t, v), color="tab:blue", alpha=0.15, linewidth=0.7)
        symbols += 1
    if symbols == 0:
        raise PlotError(f"{folder}: no whole UI after the skipped ones")
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("time from the locked sampling instant (UI)")
    axes.set_ylabel("slicer input, differential (mV)")
    made_by = made_by or f"make lane CORNER={corner}"
    thresholds = ", ".join(f"{kind} {' '.join(str(c) for c in codes[f'thr_{kind}'])}" for kind in decks.TYPES)
    axes.set_title(f"Slicer input eye, schematic, {made_by}\n"
                   f"{symbols} UIs, height {results['subeye_height_mv']:.1f} mV, width {results['subeye_width_ui']:.3f} UI, "
                   f"CTLE {codes['ctle_code']}, interpolator {codes['pi_code']}\n{thresholds} (sign-magnitude)\n{command}",
                   fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.lane.plots")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None, help="a finished lane run folder (default: the corner's own)")
    parser.add_argument("--run", default=None, help="the run named in the title (default: make lane CORNER=X)")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    out = args.out or str(spice.ROOT / "doc" / f"lane_eye_{args.corner}.png")
    try:
        print(eye(args.corner, out, args.folder, args.run))
    except PlotError as error:
        print(f"lane plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
