"""The model's parameter file, from the block figures of one corner."""
import argparse
import sys
from pathlib import Path

import numpy as np

from benchlib import measure

from benches.lane import decks
from benches.lane import run as lane_run

UI_PS = 62.5
PERIOD_PS = 4 * UI_PS
PI_CODES = 64
PHASES = 4
SLICERS = 12
CTLE_CODES = range(8)
GRID_PS = 1.0
# the pulse is stored from the first point that reaches this fraction of its peak, less a margin
LEAD_FRACTION = 1e-3
LEAD_MARGIN_PS = 40.0
KEYS = ("corner", "pulses", "pulse_at_s", "dac_table_mv", "pi_delays_ps", "instants_ps", "chain_code", "tx_start_s")


class ParameterError(ValueError):
    pass


def _finite(values, name, shape=None):
    array = np.asarray(values, dtype=float)
    if shape is not None and array.shape != shape:
        raise ParameterError(f"{name}: shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name}: values are not finite")
    return array


# kept by the block runs for their own log, not used by the model
RECORD_KEYS = ("aperture_offsets_ps", "pulse_fit", "cpu_s")

def checked(figures):
    """The block figures after every check the parameter file relies on."""
    if not isinstance(figures, dict):
        raise ParameterError("block figures must be a dict")
    missing = [key for key in KEYS if key not in figures]
    extra = [key for key in figures if key not in KEYS and key not in RECORD_KEYS]
    if missing or extra:
        raise ParameterError(f"block figures: missing {missing}, unknown {extra}")
    corner = figures["corner"]
    if not isinstance(corner, str) or not corner.isidentifier():
        raise ParameterError(f"corner name {corner!r} is not a plain word")

    pulses = {}
    if sorted(int(code) for code in figures["pulses"]) != list(CTLE_CODES):
        raise ParameterError(f"pulses for codes {sorted(figures['pulses'])}, expected 0 to 7")
    for code, (t, mv) in figures["pulses"].items():
        t = _finite(t, f"pulse {code} time")
        mv = _finite(mv, f"pulse {code} level")
        if t.ndim != 1 or t.shape != mv.shape or t.size < 16:
            raise ParameterError(f"pulse {code}: {mv.shape} levels against {t.shape} times")
        if np.any(np.diff(t) <= 0):
            raise ParameterError(f"pulse {code}: time does not rise")
        pulses[int(code)] = (t, mv)
    pulse_at = float(_finite(figures["pulse_at_s"], "pulse_at_s", ()))

    table = {}
    for code, mv in figures["dac_table_mv"].items():
        if int(code) != float(code) or abs(int(code)) > measure.MAGNITUDE_MAX:
            raise ParameterError(f"DAC table code {code} is not a signed 7-bit magnitude")
        table[int(code)] = float(_finite(mv, f"DAC code {code}", ()))
    codes = sorted(table)
    if len(codes) < 2 or np.any(np.diff([table[c] for c in codes]) <= 0):
        raise ParameterError("the DAC table needs two codes or more, rising with the code")

    delays = _finite(figures["pi_delays_ps"], "pi_delays_ps", (PI_CODES,))
    instants = _finite(figures["instants_ps"], "instants_ps", (PHASES,))
    chain = figures["chain_code"]
    if isinstance(chain, bool) or int(chain) != chain or not 0 <= int(chain) < PI_CODES:
        raise ParameterError(f"chain code {chain!r} is not 0 to 63")
    tx_start = float(_finite(figures["tx_start_s"], "tx_start_s", ()))
    return dict(corner=corner, pulses=pulses, pulse_at_s=pulse_at, dac_table_mv=table, pi_delays_ps=delays,
                instants_ps=instants, chain_code=int(chain), tx_start_s=tx_start)


def ordered_instants(instants_ps):
    """The four instants unwrapped so that each phase samples the UI after the one before it."""
    ordered = [float(instants_ps[0])]
    for value in instants_ps[1:]:
        ordered.append(ordered[-1] + (float(value) - ordered[-1]) % PERIOD_PS)
    if ordered[-1] - ordered[0] >= PERIOD_PS:
        raise ParameterError(f"phase instants {list(instants_ps)} span more than one clock period")
    return ordered


def resampled(pulses, pulse_at_s):
    """Every code's pulse on one grid after its launch: start in ps and one row per code, in mV."""
    relative = {code: ((t - pulse_at_s) * 1e12, mv) for code, (t, mv) in pulses.items()}
    leads = []
    for code, (t, mv) in relative.items():
        peak = np.max(np.abs(mv))
        if peak <= 0:
            raise ParameterError(f"pulse {code} is empty")
        leads.append(t[np.argmax(np.abs(mv) >= LEAD_FRACTION * peak)])
    start = max(0.0, np.floor(min(leads) - LEAD_MARGIN_PS))
    stop = min(t[-1] for t, _ in relative.values())
    if stop - start < 4 * UI_PS:
        raise ParameterError(f"pulse records end {stop:.1f} ps after launch, too short")
    grid = np.arange(start, stop, GRID_PS)
    return start, np.array([np.interp(grid, *relative[code]) for code in CTLE_CODES])


def lock_points(pulses, pulse_at_s):
    """Each code's lock instant after launch, in ps, where h(1) = h(0)."""
    points = []
    for code in CTLE_CODES:
        t, mv = pulses[code]
        try:
            points.append((measure.lock_instant(t, mv, UI_PS * 1e-12) - pulse_at_s) * 1e12)
        except measure.MeasurementError as error:
            raise ParameterError(f"pulse {code}: {error}") from None
    return points


def text(figures, command, offsets_mv=None):
    """The parameter file as text. Every line after the first is a key, a count and its values."""
    f = checked(figures)
    offsets = _finite(np.zeros(SLICERS) if offsets_mv is None else offsets_mv, "slicer offsets", (SLICERS,))
    start, rows = resampled(f["pulses"], f["pulse_at_s"])
    codes = sorted(f["dac_table_mv"])

    def line(key, values, form="{:.6g}"):
        values = list(values)
        return f"{key} {len(values)} " + " ".join(form.format(v) for v in values)

    lines = [f"# generated by {command}",
             f"corner_{f['corner']} 0",
             line("tx_start_ps", [f["tx_start_s"] * 1e12]),
             line("clock_start_ps", [decks.CLOCK_START * 1e12]),
             line("period_ps", [PERIOD_PS]),
             line("chain_code", [f["chain_code"]], "{:d}"),
             line("instants_ps", ordered_instants(f["instants_ps"]), "{:.4f}"),
             line("pi_delays_ps", f["pi_delays_ps"], "{:.4f}"),
             line("dac_codes", codes, "{:d}"),
             line("dac_mv", [f["dac_table_mv"][c] for c in codes], "{:.4f}"),
             line("offsets_mv", offsets, "{:.4f}"),
             line("lock_ps", lock_points(f["pulses"], f["pulse_at_s"]), "{:.4f}"),
             line("pulse_grid_ps", [start, GRID_PS, rows.shape[1]], "{:.6g}")]
    lines += [line(f"pulse_{code}", rows[code], "{:.5f}") for code in CTLE_CODES]
    return "\n".join(lines) + "\n"


def write(figures, path, command, offsets_mv=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(figures, command, offsets_mv))
    return path


def from_lane_folder(folder):
    """Block figures from a saved lane run's blocks.json, as the model bench takes them from its own runs."""
    try:
        return lane_run.load_blocks(Path(folder) / "blocks.json")
    except (measure.MeasurementError, KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"{folder}: {error}") from None


def read(path):
    """A parameter file as a dict of float arrays by key."""
    path = Path(path)
    if not path.exists():
        raise ParameterError(f"{path}: no parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            count = int(words[1])
            numbers = np.array([float(word) for word in words[2:]])
        except (IndexError, ValueError):
            raise ParameterError(f"{path}:{number}: not a key, a count and numbers") from None
        if numbers.size != count:
            raise ParameterError(f"{path}:{number}: {words[0]} gives {numbers.size} values, not {count}")
        values[words[0]] = numbers
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.params")
    parser.add_argument("--lane", required=True, help="a lane run folder (blocks.json)")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    command = f"python3 -m model.params --lane {args.lane} -o {args.output}"
    try:
        write(from_lane_folder(args.lane), args.output, command)
    except ParameterError as error:
        print(f"model.params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
