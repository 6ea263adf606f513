"""The lane's eye at the slicer input, drawn from a finished lane run."""
import argparse
import json
import sys

import numpy as np

from benchlib import spice



from benches.lane import decks, run


def eye(corner, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = run.folder_for(corner)
    log = json.loads((folder / "deck.json").read_text())
    data = decks.read_waves(folder / "lane", len(run.lane_saves()))
    t, v = data[:, 0], (data[:, 1] - data[:, 2]) * 1e3
    first = log["first_symbol_ps"] * 1e-12
    start = run.TX_START + log["channel_delay_ps"] * 1e-12 + run.EYE_SKIP * run.UI
    stop = min(t[-1] - 2 * run.UI, first + (log["symbols_simulated"] - 1) * run.UI)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    grid = np.linspace(-1, 1, 81)
    symbols = 0
    for centre in first + run.UI * np.arange(0, int((stop - first) / run.UI)):
        if centre - run.UI < start:
            continue
        axes.plot(grid, np.interp(centre + grid * run.UI, t, v), color="tab:blue", alpha=0.15, linewidth=0.7)
        symbols += 1
    axes.axvline(0, color="black", linewidth=0.8)
    results = log["results"]
    axes.set_xlabel("time from the locked sampling instant (UI)")
    axes.set_ylabel("slicer input, differential (mV)")
    axes.set_title(f"Slicer input eye, schematic lane, corner {corner}\n"
                   f"{symbols} UIs, height {results['subeye_height_mv']:.0f} mV, width {results['subeye_width_ui']:.2f} UI "
                   f"(make lane CORNER={corner}, codes {log['codes']['ctle_code']} and {log['codes']['pi_code']})",
                   fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.lane.plots")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    out = args.out or str(spice.ROOT / "doc" / f"lane_eye_{args.corner}.png")
    print(eye(args.corner, out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
