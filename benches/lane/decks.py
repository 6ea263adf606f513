"""ngspice decks around rx_slice: the bench transmitter, channel, clocks and reference."""
import re
from pathlib import Path

from benchlib import picode, prbs, spice

UI = prbs.UI
PERIOD = 4 * UI
CLOCK_HIGH = 0.7
CLOCK_LOW = 0.4
CLOCK_EDGE = 20e-12
CLOCK_SOURCE_OHMS = 100
CLOCK_START = 50e-12
SLICE = spice.ROOT / "spice" / "rx_slice.sp"
CHANNEL = spice.ROOT / "spice" / "channel.sp"
TYPES = ("hi", "lo", "err")
# ngspice's parameter pass rewrites a node named like the parameter vdd on long instance lines
SUPPLY = "supply"
DATA_COMMON = 0.45
# KLU runs these decks about a quarter faster than the default solver. At the fast corner the slicer
# row finds no operating point unless every node has a 10 Gohm path to ground (70 pA).
SOLVER = [".option klu", ".option rshunt=1e10"]
FLOP_CELLS = ("rx_deser_dff", "rx_deser_dffn")
SLICER_CLOCKS = ("ck_i", "ckb_i", "ck_q", "ckb_q")
# at the fast process a 2.5 ps step lets one Newton try throw the slicer tails past the rails until
# the device model returns NaN, and every retry then fails (Design failures, Fast-corner time step)
LARGEST_STEP = {"ff": 2.0e-12}
DEFAULT_STEP = 2.5e-12
# The whole deck's largest step. With junction areas the fast deck runs through at 2.5 ps but stops
# at 3.5 ps on the slicer tails. The typical deck at 5 ps gave a sub-eye 3.3 mV (3 %) and a sampling
# margin 3.1 mV lower than at 2.5 ps, the same errors and energy, for three quarters of the CPU time
# (Design failures, Fast-corner time step); the slow deck takes the typical one's step.
WHOLE_DECK_STEP = {"tt": 5.0e-12, "ss": 5.0e-12, "ff": 2.5e-12}
CTLE_OUTPUT_OHMS = 180
ROW = 12


def slice_ports():
    text = re.sub(r"\n\+", " ", SLICE.read_text())
    found = re.search(r"(?im)^\.subckt\s+rx_slice\s+(.*)$", text)
    if not found:
        raise spice.SimulationError(f"{SLICE}: no .subckt rx_slice")
    return found[1].split()


def flat(node):
    """A node name that ngspice's vector expressions accept: err[0] becomes err_0."""
    return re.sub(r"\[(\d+)\]", r"_\1", node)


def bus_levels(name, value, width):
    return {f"{name}[{bit}]": (value >> bit) & 1 for bit in range(width)}


class Codes:
    """Static control codes of one lane run: CTLE code, I interpolator code and slicer thresholds."""

    def __init__(self, ctle, pi, thresholds, q_offset=16):
        self.ctle, self.pi, self.thresholds, self.q_offset = ctle, pi, thresholds, q_offset

    def levels(self):
        levels = bus_levels("ctle_code", self.ctle, 3)
        for suffix, code in (("i", self.pi), ("q", (self.pi + self.q_offset) % 64)):
            quad1, quad0, therm = picode.code_to_controls(code)
            levels[f"quad_{suffix}[1]"], levels[f"quad_{suffix}[0]"] = quad1, quad0
            levels.update({f"therm_{suffix}[{line}]": bit for line, bit in enumerate(therm)})
        for kind in TYPES:
            for phase, code in enumerate(self.thresholds[kind]):
                levels.update(bus_levels(f"thr_{kind}{phase}", code, 8))
        return levels

    def describe(self):
        return {"ctle_code": self.ctle, "pi_code": self.pi,
                **{f"thr_{kind}": list(self.thresholds[kind]) for kind in TYPES}}


def instance(codes, enabled=True, awake=True):
    """The rx_slice instance with code inputs tied to vdd or ground and every other port on its own net."""
    levels = codes.levels()
    levels.update({"en": int(enabled), "awake": int(awake)})
    nodes = []
    for port in slice_ports():
        if port in levels:
            nodes.append(SUPPLY if levels[port] else "0")
        elif port == "vss":
            nodes.append("0")
        elif port == "vdd_slice":
            nodes.append(SUPPLY)
        else:
            nodes.append(flat(port))
    missing = set(levels) - set(slice_ports())
    if missing:
        raise spice.SimulationError(f"rx_slice has no port {sorted(missing)[0]}")
    return "xslice " + " ".join(nodes) + " rx_slice"


def largest_step(corner):
    return LARGEST_STEP.get(spice.corner(corner)["process"], DEFAULT_STEP)


def whole_deck_step(corner):
    """The whole lane deck's largest time step at the corner's process."""
    return WHOLE_DECK_STEP.get(spice.corner(corner)["process"], DEFAULT_STEP)


def power_up(cells_text, vdd, top="xslice.", latches=True):
    """A defined power-up state for the operating point: .ic lines, without uic.

    Every flip-flop's keeper node and every slicer's SR latch is bistable at DC, and ck_aon rests
    at the clock buffer's trip point, near the deserialiser's clock threshold. Without a state the
    whole deck found no operating point at the slow corner. At ss_cold the idle clock buffers also
    rest with all four slicer clocks high, which leaves every StrongARM evaluating at DC. The
    operating point holds ck_aon and the slicer clocks low, each flip-flop with q low and each latch
    with q low; ngspice releases them at t = 0, before the first clock edge, and the first words are
    dropped.
    """
    text = re.sub(r"\n\+", " ", cells_text)
    found = re.search(r"(?ims)^\.subckt\s+rx_deser\s.*?^\.ends", text)
    if not found:
        raise spice.SimulationError("no rx_deser subcircuit among the cells")
    flops = [words[0].lower() for words in (line.split() for line in found[0].splitlines())
             if words and words[0][0] in "xX" and words[-1].lower() in FLOP_CELLS]
    if not flops:
        raise spice.SimulationError("rx_deser holds no flip-flop of its own")
    lines = [f".ic v({top}ck_aon)=0"]
    lines += [f".ic v({top}xdeser.{flop}.qn)={vdd}" for flop in flops]
    if latches:
        lines.append(" ".join([".ic"] + [f"v({top}{clock})=0" for clock in SLICER_CLOCKS]))
        for kind in TYPES:
            lines += [f".ic v({top}{kind}[{phase}])=0 v({top}{kind}b[{phase}])={vdd}" for phase in range(4)]
    return lines


def dac_stack_nodes(cells_text, code):
    """The nodes of one slicer's threshold DAC that float at DC at this sign-magnitude code.

    Each magnitude bit reaches xp and xn through a magnitude switch and a sign switch in series.
    Where the bit is off, the node between them on the side whose sign switch is also off has
    only leakage to hold it.
    """
    if not 0 <= code < 256:
        raise spice.SimulationError(f"threshold code {code} is not an 8-bit sign-magnitude code")
    text = re.sub(r"\n\+", " ", cells_text)
    found = re.search(r"(?ims)^\.subckt\s+rx_slicer\s.*?^\.ends", text)
    if not found:
        raise spice.SimulationError("no rx_slicer subcircuit among the cells")
    devices = [line.split() for line in found[0].splitlines()[1:] if line[:1] in "nN"]
    # thr[7] turns on the negative side's sign switches and sgnb the positive side's
    off_sign = "sgnb" if code >> 7 else "thr[7]"
    floating = []
    for bit in range(7):
        if code >> bit & 1:
            continue
        middles = [words[3] for words in devices if words[2].lower() == f"thr[{bit}]"]
        if len(middles) != 2:
            raise spice.SimulationError(f"rx_slicer: {len(middles)} magnitude switches on thr[{bit}], expected 2")
        for middle in middles:
            signs = [words[2].lower() for words in devices if words[1] == middle and words[2].lower() in ("sgnb", "thr[7]")]
            if len(signs) != 1:
                raise spice.SimulationError(f"rx_slicer: node {middle} has {len(signs)} sign switches, expected 1")
            if signs[0] == off_sign:
                floating.append(middle)
    return floating


def clock_sources(stop):
    """Quadrature CML clocks from the bench, 100 ohm a line. Q lags I by one UI.

    Every line starts at the common mode and the first edge comes at CLOCK_START, so the
    operating point leaves the clock buffers' coupled inputs at their own bias.
    """
    middle = (CLOCK_HIGH + CLOCK_LOW) / 2
    lines = []
    for name, delay, invert in (("ckip", 0, False), ("ckin", 0, True), ("ckqp", UI, False), ("ckqn", UI, True)):
        level = CLOCK_LOW if invert else CLOCK_HIGH
        first = CLOCK_START + delay + CLOCK_EDGE / 2
        points = [(0.0, middle), (CLOCK_START + delay, middle), (first, level)]
        time = first
        while time < stop:
            time += PERIOD / 2 - CLOCK_EDGE
            points.append((time, level))
            level = CLOCK_HIGH + CLOCK_LOW - level
            time += CLOCK_EDGE
            points.append((time, level))
        wave = "pwl(" + " ".join(f"{t:.5e} {v:.3f}" for t, v in points) + ")"
        lines.append(f"v{name} {name}_src 0 {wave}")
        lines.append(f"r{name} {name}_src {name} {CLOCK_SOURCE_OHMS}")
    return lines


def clock_rise(k=0):
    """The bench's ckip crossing of its mid level in cycle k."""
    return CLOCK_START + k * PERIOD


def tran_text(step, stop):
    """tran.spice of a deck: the tran line with its largest time step and stop time.

    The line is written whole because ngspice reads a .param value back from its own 16-digit print,
    which can end the run on a time one bit from the literal and so change the last time point.
    """
    return f".tran {step:.3e} {stop:.4e}\n"


def lane_files(corner, codes, source_text, stop, step, awake=True):
    """The include files of benches/lane.sp: slice and channel netlists, bench clocks and transmitter,
    the slice instance on its codes, solver, power-up state and the tran line."""
    cells = spice.cells()
    return {"slice.spice": SLICE.read_text(), "channel.spice": CHANNEL.read_text(),
            "stimulus.spice": "\n".join(clock_sources(stop)) + "\n" + source_text,
            "codes.spice": instance(codes, awake=awake) + "\n", "solver.spice": "\n".join(SOLVER) + "\n",
            "state.spice": "\n".join(power_up(cells, spice.corner(corner)["vdd"])) + "\n",
            "tran.spice": tran_text(step, stop)}


def read_waves(folder, count):
    """The columns that wrdata wrote with a single time scale: time first, then one per vector."""
    import numpy as np
    path = Path(folder) / "waves.dat"
    if not path.exists():
        raise spice.SimulationError(f"{path}: no waveform file")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != count + 1 or len(names) != count + 1:
        raise spice.SimulationError(f"{path}: {data.shape[1]} columns, expected {count + 1}")
    return data


def line_delay(text=None):
    """The bulk delay of the channel's ideal line, in seconds."""
    text = CHANNEL.read_text() if text is None else text
    found = re.findall(r"(?im)^t\S*\s.*\btd\s*=\s*([0-9.eE+-]+)", text)
    if len(found) != 1:
        raise spice.SimulationError(f"{CHANNEL.name}: {len(found)} ideal delay lines, expected one")
    return float(found[0])


def channel_text(delay=None):
    """The channel's subcircuits, with the ideal line's delay set to delay where given."""
    text = CHANNEL.read_text()
    if delay is None:
        return text
    line_delay(text)
    return re.sub(r"(?im)^(t\S*\s.*\btd\s*=\s*)[0-9.eE+-]+", lambda match: f"{match[1]}{delay:.6e}", text)


def parallel_cell(cells_text, name, count):
    """The subcircuit name from cells_text as count copies in parallel, named name_x<count>.

    Every device line gets m=count. ngspice passes an instance's m to capacitors but not to the
    OSDI transistors, so the multiplier goes on each line instead of the instance.
    """
    text = re.sub(r"\n\+", " ", cells_text)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text)
    if not found:
        raise spice.SimulationError(f"no subcircuit {name} among the cells")
    lines = found[0].splitlines()
    body = []
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].upper() not in "NRC" or re.search(r"(?i)\bm\s*=", line):
            raise spice.SimulationError(f"{name}: {words[0]} can't be put in parallel by a device multiplier")
        body.append(f"{line} m={count}")
    header = re.sub(rf"(?i)^\.subckt\s+{re.escape(name)}\b", f".subckt {name}_x{count}", lines[0])
    return "\n".join([header, *body, ".ends"])


PULSE_CELLS = ["rx_term", "rx_ctle", "rx_bias", "rx_slicer"]
CHAIN_CELLS = ["rx_pi", "rx_clkbuf", "rx_slicer", "rx_bias"]


def pulse_files(corner, ctle_code, source_text, stop, step=None, delay=None):
    """The include files of benches/lane_pulse.sp: channel, CTLE and bias with the idle slicer row as the CTLE's load.

    The clock path and deserialiser are left out because they hold still while the slicers are
    idle and would only slow the run. The wiring and wire loads are those of rx_slice. With
    delay, the channel's ideal line is that long instead of its own length.
    """
    code = bus_levels("code", ctle_code, 3)
    code_nodes = " ".join(SUPPLY if code[f"code[{bit}]"] else "0" for bit in (2, 1, 0))
    cells = spice.cells(PULSE_CELLS)
    # The twelve idle slicers share their inputs, codes and state, and the DAC's twelve outputs are
    # equal mirrors, so one slicer of twelve devices in parallel on the joined outputs loads the
    # CTLE exactly as the row does, at a fifth of the CPU time or less.
    row = parallel_cell(cells, "rx_slicer", ROW)
    # At code 0 one node of every DAC bit lies between two off switches. With the row's devices
    # twelve in parallel, slow devices at -40 C found no operating point at most CTLE codes, so
    # those nodes start at 0 V for the operating point only (Design failures, Pulse runs at the
    # slow cold corner).
    idle = [f".ic v(xslicers.{node})=0" for node in dac_stack_nodes(cells, 0)]
    return {"row.spice": row + "\n", "channel.spice": channel_text(delay), "stimulus.spice": source_text,
            "codes.spice": f"xctle padp padn outp outn {code_nodes} ctle_ib {SUPPLY} {SUPPLY} 0 rx_ctle\n",
            "state.spice": "\n".join(idle) + "\n", "tran.spice": tran_text(step or largest_step(corner), stop)}


def chain_files(corner, codes, data_points, stop, step=None):
    """The include files of benches/lane_chain.sp: bench clocks through both interpolators, both clock buffers and the twelve slicers.

    The slicer row is driven from a bench source behind the CTLE's output resistance, so the
    aperture is timed against the crossing at the slicer input. ck_aon drives the same dummy as
    the Q buffer's, because the deserialiser only loads that separate driver. path.spice holds
    rx_slice without its line end and deserialiser, on the codes given.
    """
    levels = codes.levels()
    levels.update({"en": 1, "awake": 1})

    def node(port):
        if port in ("vdd", "vdd_slice"):
            return SUPPLY
        return (SUPPLY if levels[port] else "0") if port in levels else port

    ports = slice_ports()
    text = re.sub(r"\n\+", " ", SLICE.read_text())
    path = []
    for line in text.split(".subckt rx_slice", 1)[1].split("\n")[1:]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() == ".ends":
            continue
        if words[0] in ("xterm", "xctle", "xdeser", "cw_outp", "cw_outn") or words[0].startswith("cl_vcm"):
            continue
        line = " ".join(flat(node(word)) if word in ports else flat(word) for word in words[:-1]) + " " + words[-1]
        path.append(line.replace(" vss ", " 0 ").replace(" vss", " 0"))
    sources = []
    for name, node_name, flip in (("vdatap", "outp", False), ("vdatan", "outn", True)):
        points = [(t, (2 * DATA_COMMON - v) if flip else v) for t, v in data_points]
        sources.append(f"{name} {node_name}_src 0 pwl(" + " ".join(f"{t:.6e} {v:.5g}" for t, v in points) + ")")
        sources.append(f"r{name} {node_name}_src {node_name} {CTLE_OUTPUT_OHMS}")
    return {"stimulus.spice": "\n".join(clock_sources(stop) + sources) + "\n", "path.spice": "\n".join(path) + "\n",
            "solver.spice": "\n".join(SOLVER) + "\n", "tran.spice": tran_text(step or largest_step(corner), stop)}
