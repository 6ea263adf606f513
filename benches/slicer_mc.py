"""rx_slicer mismatch run: each seed's threshold trimmed by sign-sign steps, and the offset left after it."""
import argparse
import ctypes
import ctypes.util
import math
import os
import re
import sys
import time
import zlib
from pathlib import Path

import numpy as np

from benches import slicer
from benchlib import spice

from benches.lane import decks

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "run" / "slicer_mc"
CELL = "rx_slicer"
LOAD = "rx_deser_dff"

SEEDS = tuple(range(1, 31))
# Pelgrom coefficient of 1.2 mV um over one fin's effective area of 70 nm x 21 nm
SIGMA_FIN = 32e-3

PERIOD = slicer.PERIOD
EDGE = slicer.EDGE
CLOCK_AT = slicer.CLOCK_AT
MAGNITUDE_MAX = slicer.MAGNITUDE_MAX
IREF = 20e-6
IREF_SHUNT = 1e6
BIAS_LINES = 12
SPARE_OHM = 1e3
# q is read 100 ps after each edge, before the bench's sources move for the next decision as the clock falls
READ_AT = 0.4 * PERIOD

RAW_SPAN = (-0.096, 0.096)
RAW_CYCLES = 5
SCALE_CODE = 32
SCALE_SPAN = (0.0, 0.128)
RESIDUAL_FIRST = 4e-3
RESIDUAL_RESOLUTION = 1e-3
RESIDUAL_MAX = 0.3
# a search whose far side is never decided widens by its span, at most this many times
WIDEN_MAX = 4
LOOP_CYCLES_MAX = 64
CYCLES_MAX = 200
# decisions dropped after the operating point of each deck after the first
SETTLE_CYCLES = 1
# a deck stops once this share of its seeds is done, and the rest go on in a smaller one
SPLIT_DONE = 0.4
SOLVERS = {"klu": ".option klu\n", "sparse": "* the default solver\n"}


class BenchError(RuntimeError):
    pass


# mismatch

def subcircuits(text):
    """Each subcircuit's text by lower-case name, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    return {match[1].lower(): match[0] for match in
            re.finditer(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*", joined)}


def fins(line):
    """Fins times fingers of one BSIM-CMG instance line."""
    counts = {}
    for key in ("nfin", "nf"):
        found = re.search(rf"(?i)\s{key}\s*=\s*(\S+)", line)
        try:
            counts[key] = float(found[1]) if found else None
        except ValueError:
            raise BenchError(f"{line.split()[0]}: {key} is not a number") from None
    if counts["nfin"] is None:
        raise BenchError(f"{line.split()[0]}: no nfin")
    total = counts["nfin"] * (counts["nf"] if counts["nf"] is not None else 1.0)
    if not total >= 1:
        raise BenchError(f"{line.split()[0]}: {total:g} fins")
    return total


def vth_sigma(line):
    return SIGMA_FIN / math.sqrt(fins(line))


def draw(seed, path):
    """A standard normal number fixed by the seed and the device's path, so a device added
    elsewhere in the cell leaves every other device's draw as it was."""
    return float(np.random.default_rng([seed, zlib.crc32(path.lower().encode())]).standard_normal())


def seeded_cells(text, seed, cell=CELL):
    """Copies of cell and of every subcircuit it calls, renamed for the seed, with a delvtrand on
    each transistor. Returns the subcircuit text, the top copy's name and the shifts by path."""
    known = subcircuits(text)
    if cell.lower() not in known:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    copies, shifts = [], {}

    def copy(name, path):
        new = f"{name}_mc{seed}" if path == name else f"{name}_mc{seed}_{len(copies)}"
        lines = []
        for line in known[name].splitlines():
            words = line.split()
            first = words[0].lower() if words else ""
            if first == ".subckt":
                line = re.sub(r"(?i)^(\.subckt\s+)\S+", lambda m: m[1] + new, line)
            elif first[:1] == "m" and len(words) > 5:
                raise BenchError(f"{name}: {words[0]} is a MOSFET line, not a BSIM-CMG instance")
            elif first[:1] == "n" and len(words) > 5:
                if re.search(r"(?i)\sdelvtrand\s*=", line):
                    raise BenchError(f"{name}: {words[0]} already has a delvtrand")
                device = f"{path}.{words[0]}"
                shifts[device] = vth_sigma(line) * draw(seed, device)
                line = f"{line} delvtrand={shifts[device]:.6e}"
            elif first[:1] == "x":
                named = [k for k, w in enumerate(words) if k and "=" not in w]
                if named and words[named[-1]].lower() in known:
                    words[named[-1]] = copy(words[named[-1]].lower(), f"{path}.{words[0]}")
                    line = " ".join(words)
            lines.append(line)
        copies.append("\n".join(lines))
        return new

    top = copy(cell.lower(), cell.lower())
    if not shifts:
        raise BenchError(f"{cell}: no transistor found")
    return "\n".join(copies) + "\n", top, shifts


# searches and the trim

class Search:
    """Input-referred threshold by halving a bracket. Decision 1 means the input was above the
    threshold. A side that no decision has confirmed after the cycles given is widened by the
    span, since the threshold may lie beyond it."""

    def __init__(self, low, high, cycles, low_known=False, high_known=False):
        if not high > low or cycles < 1:
            raise BenchError(f"bad search from {low} to {high} in {cycles} cycles")
        self.low, self.high, self.cycles = float(low), float(high), cycles
        self.low_known, self.high_known = low_known, high_known
        self.span = self.high - self.low
        self.levels, self.bits = [], []
        self.widened = 0

    @property
    def done(self):
        return len(self.bits) >= self.cycles and self.low_known and self.high_known

    def level(self):
        return (self.low + self.high) / 2

    def record(self, bit):
        if bit not in (0, 1):
            raise BenchError(f"decision {bit!r} is neither 0 nor 1")
        level = self.level()
        self.levels.append(level)
        self.bits.append(bit)
        if bit:
            self.high, self.high_known = level, True
        else:
            self.low, self.low_known = level, True
        if len(self.bits) >= self.cycles and not (self.low_known and self.high_known):
            if self.widened == WIDEN_MAX:
                raise BenchError(f"threshold beyond {self.level() * 1e3:.1f} mV after {len(self.bits)} decisions")
            self.widened += 1
            self.cycles = len(self.bits) + self.cycles
            if self.low_known:
                self.high += self.span
            else:
                self.low -= self.span

    def value(self):
        if not self.done:
            raise BenchError("search read before it finished")
        return self.level()


class Gallop:
    """Threshold on a known side of zero. The level doubles outward from RESIDUAL_FIRST until a
    decision turns, then the bracket is halved to RESIDUAL_RESOLUTION or a fifth of its inner end."""

    def __init__(self, sign):
        if sign not in (1, -1):
            raise BenchError(f"side {sign!r} is neither 1 nor -1")
        self.sign = sign
        self.near, self.far, self.next = 0.0, None, RESIDUAL_FIRST
        self.levels, self.bits = [], []

    @property
    def done(self):
        return self.far is not None and self.far - self.near <= max(RESIDUAL_RESOLUTION, 0.2 * self.near)

    def level(self):
        return self.sign * (self.next if self.far is None else (self.near + self.far) / 2)

    def record(self, bit):
        if bit not in (0, 1):
            raise BenchError(f"decision {bit!r} is neither 0 nor 1")
        level = self.level()
        self.levels.append(level)
        self.bits.append(bit)
        beyond = bit == (1 if self.sign < 0 else 0)
        if not beyond:
            self.far = abs(level)
        elif self.far is None:
            self.near = abs(level)
            self.next *= 2
            if self.next > RESIDUAL_MAX:
                raise BenchError(f"threshold beyond {self.sign * self.near * 1e3:.1f} mV")
        else:
            self.near = abs(level)

    def value(self):
        if not self.done:
            raise BenchError("search read before it finished")
        return self.sign * (self.near + self.far) / 2


class SignSign:
    """rx_adapt's update at a fixed input: one code up after a one, one down after a zero. It is
    read at the first reversal, when the loop has stepped back to the code it came from, the
    code it then holds every other cycle."""

    def __init__(self, start, limit=LOOP_CYCLES_MAX):
        self.code = int(np.clip(start, -MAGNITUDE_MAX, MAGNITUDE_MAX))
        self.limit = limit
        self.codes, self.bits = [], []

    @property
    def full_scale(self):
        return bool(self.bits) and abs(self.codes[-1]) == MAGNITUDE_MAX and (self.bits[-1] == 1) == (self.codes[-1] > 0)

    @property
    def done(self):
        return self.full_scale or (len(self.bits) >= 2 and self.bits[-1] != self.bits[-2])

    def record(self, bit):
        if bit not in (0, 1):
            raise BenchError(f"decision {bit!r} is neither 0 nor 1")
        if len(self.bits) == self.limit:
            raise BenchError(f"sign-sign loop still moving after {self.limit} steps, at code {self.code}")
        self.codes.append(self.code)
        self.bits.append(bit)
        self.code = int(np.clip(self.code + (1 if bit else -1), -MAGNITUDE_MAX, MAGNITUDE_MAX))

    def trimmed(self):
        """The code the loop holds and its decision there at zero input."""
        if not self.done:
            raise BenchError("sign-sign loop read before it settled")
        index = -1 if self.full_scale else -2
        return self.codes[index], self.bits[index]


def start_code(offset, step):
    """The code that cancels an offset for a DAC of the given step, within range."""
    if not step > 0 or not math.isfinite(offset):
        raise BenchError(f"no start code from offset {offset} and step {step}")
    return int(np.clip(round(-offset / step), -MAGNITUDE_MAX, MAGNITUDE_MAX))


class Trim:
    """One seeded slicer: offset at code 0, the sign-sign loop at zero input from the code that a
    mismatch-free DAC would need, then the threshold at the code the loop holds."""

    def __init__(self, seed):
        self.seed = seed
        self.phase = "offset"
        self.raw = Search(*RAW_SPAN, RAW_CYCLES)
        self.loop = None
        self.residual = None
        self.code = None

    @property
    def done(self):
        return self.phase == "done"

    def stimulus(self):
        """(code, differential input in volts) for the next decision."""
        if self.phase == "offset":
            return 0, self.raw.level()
        if self.phase == "wait":
            return 0, 0.0
        if self.phase == "loop":
            return self.loop.code, 0.0
        if self.phase == "residual":
            return self.code, self.residual.level()
        return self.code, self.residual.value()

    def record(self, bit, step):
        """One decision for the last stimulus; step is the mismatch-free DAC step, or None while unknown."""
        if self.phase == "offset":
            self.raw.record(bit)
            if self.raw.done:
                self.phase = "wait"
        elif self.phase == "loop":
            self.loop.record(bit)
        elif self.phase == "residual":
            self.residual.record(bit)
            if self.residual.done:
                self.phase = "done"
        if self.phase == "wait" and step is not None:
            self.loop = SignSign(start_code(self.raw.value(), step))
            self.phase = "loop"
        elif self.phase == "loop" and self.loop.done:
            self.code, bit = self.loop.trimmed()
            # a one at zero input puts the threshold below zero, a zero above it
            self.residual = Gallop(-1 if bit else 1)
            self.phase = "residual"

    def result(self):
        if not self.done:
            raise BenchError(f"seed {self.seed} did not finish")
        residual = self.residual.value()
        return {"seed": self.seed, "raw": self.raw.value(), "start": self.loop.codes[0],
                "steps": len(self.loop.bits), "full_scale": self.loop.full_scale,
                "code": self.code, "residual": residual}


class Reference:
    """A slicer without mismatch whose threshold at SCALE_CODE gives the DAC's step."""

    def __init__(self):
        self.search = Search(*SCALE_SPAN, RAW_CYCLES)
        self.done = False

    def stimulus(self):
        return SCALE_CODE, self.search.level()

    def record(self, bit, step):
        if not self.done:
            self.search.record(bit)
            self.done = self.search.done

    def step(self):
        if not self.done:
            return None
        value = self.search.value() / SCALE_CODE
        if not value > 0:
            raise BenchError(f"the mismatch-free DAC step is {value * 1e3:.3f} mV")
        return value


def summary(results):
    """Worst residual, seed count and the raw offset spread, all in mV."""
    if not results:
        raise BenchError("no seed finished")
    seeds = [r["seed"] for r in results]
    if len(set(seeds)) != len(seeds):
        raise BenchError("a seed appears twice")
    raw = np.array([r["raw"] for r in results], dtype=float) * 1e3
    residual = np.array([r["residual"] for r in results], dtype=float) * 1e3
    if not (np.all(np.isfinite(raw)) and np.all(np.isfinite(residual))):
        raise BenchError("a seed's offset is not a finite number")
    worst = int(np.argmax(np.abs(residual)))
    return {"trimmed_offset_mv": float(abs(residual[worst])), "seeds": len(results), "worst_seed": seeds[worst],
            "raw_mean_mv": float(raw.mean()), "raw_sigma_mv": float(raw.std(ddof=1)) if raw.size > 1 else 0.0,
            "raw_worst_mv": float(raw[np.argmax(np.abs(raw))])}


# decisions and bench sources

def decision(q, vdd):
    """1 when q is high. Returns (bit, settled); a q between 20 % and 80 % of vdd has not settled."""
    if not math.isfinite(q) or q < -0.1 * vdd or q > 1.1 * vdd:
        raise BenchError(f"q at {q} V")
    return int(q > vdd / 2), not (0.2 * vdd < q < 0.8 * vdd)


def edge_time(k):
    """50 % point of the k-th rising clock edge."""
    return CLOCK_AT + EDGE / 2 + k * PERIOD


def move_time(k):
    """Start of the ramp to cycle k's level, as the clock falls half a period before its edge."""
    return CLOCK_AT + (k - 0.5) * PERIOD


def ramp(levels, t):
    """A list of levels, one a cycle, as the bench drives it: a ramp of one edge time from each
    level to the next as the clock falls, the last level held."""
    if not levels:
        raise BenchError("no level to drive")
    since = t - CLOCK_AT - PERIOD / 2
    if since < 0:
        return levels[0]
    k = int(since // PERIOD) + 1
    if k >= len(levels):
        return levels[-1]
    fraction = (since - (k - 1) * PERIOD) / EDGE
    if fraction >= 1:
        return levels[k]
    return levels[k - 1] + fraction * (levels[k] - levels[k - 1])


# deck

def bias_lines(count):
    """rx_bias instances that feed count slicers from 20 uA bench references, one dac_ib line each.
    Lines left over and the CTLE and interpolator outputs end in 1 kohm."""
    lines = []
    for b in range(-(-count // BIAS_LINES)):
        outputs = []
        for line in range(BIAS_LINES - 1, -1, -1):
            k = b * BIAS_LINES + line
            if k < count:
                outputs.append(f"ibias{k}")
            else:
                outputs.append(f"spare{b}_{line}")
                lines.append(f"Rspare{b}_{line} spare{b}_{line} 0 {SPARE_OHM:g}")
        lines += [f"Iref{b} 0 iref{b} {IREF:g}", f"Rref{b} iref{b} 0 {IREF_SHUNT:g}",
                  f"Xbias{b} iref{b} ctle{b} pi{b}_1 pi{b}_0 {' '.join(outputs)} bench 0 rx_bias",
                  f"Rctle{b} ctle{b} 0 {SPARE_OHM:g}", f"Rpi{b}_1 pi{b}_1 0 {SPARE_OHM:g}",
                  f"Rpi{b}_0 pi{b}_0 0 {SPARE_OHM:g}"]
    return lines


def rows(cells):
    """slicers.spice: slicers named by cells (subcircuit names), each with its own bench sources,
    clock and input resistors, DAC reference line and retiming flip-flop. Inputs and codes are
    external sources that the bench sets cycle by cycle."""
    lines = []
    for k, name in enumerate(cells):
        thr = " ".join(f"t{k}_{bit}" for bit in range(7, -1, -1))
        lines += [f"Vdd{k} vdd{k} 0 {{vdd}}",
                  f"Vp{k} sp{k} 0 dc 0 external", f"Vn{k} sn{k} 0 dc 0 external",
                  f"Rp{k} sp{k} inp{k} {slicer.SOURCE_OHM:g}", f"Rn{k} sn{k} inn{k} {slicer.SOURCE_OHM:g}",
                  f"Rck{k} ck0 clk{k} {slicer.CLOCK_OHM:g}", f"Cck{k} clk{k} 0 {slicer.CLOCK_WIRE:g}",
                  f"Rckb{k} ckb0 fck{k} {slicer.CLOCK_OHM:g}", f"Cib{k} ibias{k} 0 {{0.15f*wire_scale}}"]
        lines += [f"Vt{k}_{bit} ts{k}_{bit} 0 dc 0 external" for bit in range(8)]
        lines += [f"Rt{k}_{bit} ts{k}_{bit} t{k}_{bit} {slicer.CODE_OHM:g}" for bit in range(8)]
        lines += [f"X{k} inp{k} inn{k} clk{k} {thr} ibias{k} en q{k} qb{k} vdd{k} 0 {name}",
                  f"Cq{k} q{k} 0 {{0.15f*wire_scale}}", f"Cqb{k} qb{k} 0 {{0.15f*wire_scale}}",
                  f"Xff{k} q{k} fck{k} r{k} vdd{k} 0 {LOAD}"]
    lines.append(".save " + " ".join(f"v(q{k})" for k in range(len(cells))))
    return "\n".join(lines) + "\n"


def deck_files(corner, cells, seeded, stop, solver="klu"):
    """The includes of benches/slicer_mc.sp apart from the corner and the cells: the seeded copies,
    the bias and slicer rows, the solver and the run's length at the corner's largest step."""
    if solver not in SOLVERS:
        raise BenchError(f"no solver {solver!r}; known: {', '.join(SOLVERS)}")
    step = decks.largest_step(corner)
    return {"seeds.spice": seeded, "bias.spice": "\n".join(bias_lines(len(cells))) + "\n", "slicers.spice": rows(cells),
            "solver.spice": SOLVERS[solver],
            "tran.spice": f".tran {step * 1e12:g}p {stop * 1e12:.1f}p 0 {step * 1e12:g}p\n"}


def write_deck(folder, corner, netlist, files):
    """benches/slicer_mc.sp in folder with its includes, for the shared library to source."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in {"corner.spice": spice.corner_text(corner), "cells.spice": netlist, **files}.items():
        (folder / name).write_text(text)
    # The shared library resolves a relative include against the folder of the first deck it
    # sourced, so a later deck would take the first deck's rows. The includes are made absolute.
    text = re.sub(r"(?m)^\.include (\S+)$", lambda match: f".include {folder / match[1]}", spice.deck_text("slicer_mc"))
    path = folder / "slicer_mc.sp"
    path.write_text(text)
    return path


def write_defaults():
    """The includes at the typical corner on the first seed and the reference slicer. The deck's
    external sources need the bench's loop, so it runs only through the shared library."""
    netlist = spice.cells([CELL, "rx_deser", "rx_bias"])
    seeded, name, _ = seeded_cells(netlist, SEEDS[0])
    files = deck_files("tt", [name, CELL], seeded, edge_time(CYCLES_MAX))
    spice.write_defaults("slicer_mc", files, "tt", 1, [CELL, "rx_deser", "rx_bias"])


# ngspice as a shared library

class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("real", ctypes.c_double), ("imag", ctypes.c_double),
                ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]


class _Vectors(ctypes.Structure):
    _fields_ = [("count", ctypes.c_int), ("index", ctypes.c_int), ("vectors", ctypes.POINTER(ctypes.POINTER(_Vector)))]


_TEXT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(_Vectors), ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_THREAD = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SOURCE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_void_p,
                           ctypes.c_int, ctypes.c_void_p)


def library():
    path = ctypes.util.find_library("ngspice")
    try:
        return ctypes.CDLL(path or "libngspice.so.0")
    except OSError as error:
        raise BenchError(f"ngspice's shared library is missing: {error}") from None


class Bench:
    """The bench loop of one deck: reads every slicer's q after each edge and sets the next
    cycle's inputs and codes. It stops driving when every seed is done, or once half of the
    deck's seeds are, so that the rest go on in a smaller deck."""

    def __init__(self, corner, seeds, reference, settle=0):
        self.vdd = float(spice.corner(corner)["vdd"])
        self.common_mode = slicer.COMMON_MODE[corner]
        self.seeds = seeds
        self.reference = reference
        self.units = seeds + ([] if reference.done else [reference])
        self.settle = settle
        self.levels = {}
        for k, _ in enumerate(self.units):
            for name in [f"vp{k}", f"vn{k}"] + [f"vt{k}_{bit}" for bit in range(8)]:
                self.levels[name] = []
        self.pointers = {}
        self.columns = None
        self.cycle = 0
        self.late = 0
        self.fault = None
        self.finished = False
        self.drive()

    def drive(self):
        for k, unit in enumerate(self.units):
            code, level = unit.stimulus()
            self.levels[f"vp{k}"].append(self.common_mode + level / 2)
            self.levels[f"vn{k}"].append(self.common_mode - level / 2)
            for bit, value in zip(range(7, -1, -1), slicer.code_bits(code)):
                self.levels[f"vt{k}_{bit}"].append(self.vdd * value)

    def source(self, pointer, t):
        levels = self.pointers.get(pointer)
        if levels is None:
            name = ctypes.string_at(pointer).decode().lower()
            if name == "vhalt":
                return float(self.finished or self.fault is not None)
            if name not in self.levels:
                raise BenchError(f"no bench source {name}")
            levels = self.pointers[pointer] = self.levels[name]
        if not self.finished and t >= move_time(len(levels)):
            raise BenchError(f"a source was asked at {t * 1e12:.1f} ps, beyond the cycles set")
        return ramp(levels, t)

    def sample(self, t, values):
        """values: q of every slicer at t, an accepted time point."""
        if self.finished or t < edge_time(self.cycle) + READ_AT:
            return
        if self.cycle >= self.settle:
            bits = []
            for q in values:
                bit, settled = decision(q, self.vdd)
                bits.append(bit)
                self.late += not settled
            if not self.reference.done:
                self.reference.record(bits[-1], None)
            step = self.reference.step()
            for seed, bit in zip(self.seeds, bits):
                if not seed.done:
                    seed.record(bit, step)
        self.cycle += 1
        left = sum(not seed.done for seed in self.seeds)
        self.finished = left == 0 or (self.reference.done and self.cycle > self.settle and left <= (1 - SPLIT_DONE) * len(self.seeds))
        if not self.finished:
            self.drive()


class Simulator:
    """One ngspice in this process. Each slicer's next input and code depend on its last
    decision, so the bench's sources are external sources that ngspice asks for at every
    iteration, and the run stops on the halt node as soon as the bench is done."""

    def __init__(self, init_lines):
        self.lib = library()
        self.lib.ngSpice_running.restype = ctypes.c_bool
        self.log = []
        self.bench = None
        self.callbacks = [_TEXT(self._text), _TEXT(self._status), _EXIT(self._exit), _DATA(self._data),
                          _INIT(self._init), _THREAD(self._thread)]
        self.source_callback = _SOURCE(self._source)
        self.lib.ngSpice_Init(*self.callbacks, None)
        ident = ctypes.c_int(0)
        self.lib.ngSpice_Init_Sync(self.source_callback, None, None, ctypes.byref(ident), None)
        for line in init_lines:
            self.command(line)

    def command(self, text):
        if self.lib.ngSpice_Command(text.encode()):
            raise BenchError(f"ngspice refused: {text}")

    def _text(self, text, ident, user):
        self.log.append(re.sub(r"^std(out|err) ", "", text.decode(errors="replace")))
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.log.append(f"ngspice exit {status}")
        return 0

    def _init(self, info, ident, user):
        return 0

    def _thread(self, running, ident, user):
        return 0

    def _fail(self, error):
        if self.bench.fault is None:
            self.bench.fault = error

    def _source(self, value, t, name, ident, user):
        try:
            value[0] = self.bench.source(name, t)
        except Exception as error:
            self._fail(error)
            value[0] = 0.0
        return 0

    def _data(self, vectors, count, ident, user):
        try:
            found = vectors.contents
            if self.bench.columns is None:
                names = [found.vectors[i].contents.name.decode().lower() for i in range(found.count)]
                wanted = ["time"] + [f"q{k}" for k in range(len(self.bench.units))]
                missing = [name for name in wanted if name not in names]
                if missing:
                    raise BenchError(f"vectors missing from the run: {', '.join(missing)}")
                self.bench.columns = [names.index(name) for name in wanted]
            row = [found.vectors[i].contents.real for i in self.bench.columns]
            self.bench.sample(row[0], row[1:])
        except Exception as error:
            self._fail(error)
        return 0

    def run(self, deck_path, bench):
        """Run one deck until its bench stops driving, and write its log beside it."""
        self.bench = bench
        first = len(self.log)
        try:
            try:
                self.command(f"source {deck_path}")
            except BenchError:
                bad = [line for line in self.log[first:] if spice.ERROR.search(line)]
                raise BenchError(f"{deck_path.name}: {bad[0].strip() if bad else 'ngspice refused the deck'}") from None
            bad = [line for line in self.log[first:] if spice.ERROR.search(line)]
            if bad:
                raise BenchError(f"{deck_path.name}: {bad[0].strip()}")
            self.command("delete all")
            self.command("stop when v(halt) > 0.5")
            self.command("run")
            self.command("rusage all")
        finally:
            deck_path.with_suffix(".log").write_text("\n".join(self.log[first:]) + "\n")
        if bench.fault is not None:
            raise BenchError(f"{deck_path.name}: bench loop: {bench.fault}")
        if not bench.finished:
            bad = [line for line in self.log[first:] if spice.ERROR.search(line)]
            cause = bad[0].strip() if bad else "the transient ended first"
            raise BenchError(f"{deck_path.name}: stopped after {bench.cycle} cycles with seeds unfinished: {cause}")


def init_lines(folder):
    """The start-up commands ngspice takes from .spiceinit, which the shared library does not read."""
    path = Path(spice.spiceinit(folder)) / ".spiceinit"
    if not path.exists():
        raise BenchError(f"{path} is missing")
    return [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def run(corner, seeds, folder):
    """Every seed's trim, in decks that shrink as seeds finish. Returns the seeds' results, the
    mismatch-free DAC step and a line for each deck."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = spice.cells([CELL, "rx_deser", "rx_bias"])
    copies = {seed: seeded_cells(netlist, seed)[:2] for seed in seeds}
    trims = [Trim(seed) for seed in seeds]
    reference = Reference()
    simulator = Simulator(init_lines(folder))
    pending, decks = trims, []
    while pending:
        number = len(decks) + 1
        names = [copies[trim.seed][1] for trim in pending] + ([] if reference.done else [CELL])
        seeded = "".join(copies[trim.seed][0] for trim in pending)
        start = time.process_time()
        # KLU can miss an operating point that the default solver finds, so such a deck runs again without it
        for solver in SOLVERS:
            files = deck_files(corner, names, seeded, edge_time(CYCLES_MAX), solver)
            path = write_deck(folder / f"deck{number}", corner, netlist, files)
            bench = Bench(corner, pending, reference, settle=0 if number == 1 else SETTLE_CYCLES)
            try:
                simulator.run(path, bench)
                break
            except BenchError as error:
                if solver != "klu" or bench.cycle or "op failed" not in str(error).lower():
                    raise
        decks.append(f"deck {number}: {len(bench.units)} slicers, {bench.cycle} cycles, {solver}, "
                     f"{time.process_time() - start:.0f} s, {bench.late} late decisions")
        pending = [trim for trim in pending if not trim.done]
    results = [trim.result() for trim in trims]
    rows = [f"{r['seed']} {r['raw'] * 1e3:.3f} {r['start']} {r['steps']} {int(r['full_scale'])} {r['code']} "
            f"{r['residual'] * 1e3:.3f}" for r in results]
    (folder / "seeds.txt").write_text("seed raw_mv start_code loop_steps full_scale trimmed_code residual_mv\n"
                                      + "\n".join(rows + decks) + "\n")
    return results, reference.step(), decks


def folder_for(corner):
    given = os.environ.get("SIGNOFF_DIR")
    if given and os.environ.get("SIGNOFF_CORNER") == corner:
        return Path(given)
    return RUNS / corner


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.slicer_mc")
    parser.add_argument("--corner", default=spice.corner_name())
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="the first N fixed seeds, for quick runs")
    args = parser.parse_args(argv)
    if args.corner not in slicer.COMMON_MODE:
        print(f"slicer_mc bench failed: no common mode for corner {args.corner}", file=sys.stderr)
        return 1
    if not 1 <= args.seeds <= len(SEEDS):
        print(f"slicer_mc bench failed: seeds must be 1 to {len(SEEDS)}", file=sys.stderr)
        return 1
    start = time.process_time()
    try:
        results, step, decks = run(args.corner, SEEDS[:args.seeds], args.folder or folder_for(args.corner))
        figures = summary(results)
    except (BenchError, spice.SimulationError) as error:
        print(f"slicer_mc bench failed: {error}", file=sys.stderr)
        return 1
    cpu = time.process_time() - start
    print(f"trimmed_offset_mv = {figures['trimmed_offset_mv']:.2f}")
    print(f"seeds = {figures['seeds']}")
    print(f"note: schematic rx_slicer at corner {args.corner}, offset at code 0 over the seeds: mean "
          f"{figures['raw_mean_mv']:.1f} mV, sigma {figures['raw_sigma_mv']:.1f} mV, worst {figures['raw_worst_mv']:.1f} mV; "
          f"largest offset after the trim at seed {figures['worst_seed']}; mismatch-free DAC step {step * 1e3:.2f} mV")
    print(f"note: {'; '.join(decks)}; CPU time {cpu:.0f} s")
    print(spice.bench_cpu_note())
    return 0


if __name__ == "__main__":
    sys.exit(main())
