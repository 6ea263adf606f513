import re

import pytest

from benchlib import spice

SYMBOLS = spice.ROOT / "xschem" / "sym"
FIN_PITCH, GATE_PITCH, GATE_LENGTH, END_DIFFUSION = 27e-9, 54e-9, 20e-9, 25e-9
INNER_DIFFUSION = GATE_PITCH - GATE_LENGTH
# the kit's cards give no junction parameters, so BSIM-CMG's defaults apply
AREA_CAP, SIDEWALL_CAP = 5e-4, 5e-10


def format_of(symbol):
    found = re.search(r'(?m)^format="(.*)"$', (SYMBOLS / symbol).read_text())
    if not found:
        raise AssertionError(f"{symbol}: no format line")
    return found[1]


def instance_line(symbol, name, pins, model, nfin, nf):
    """The device line as xschem writes it from the symbol's format."""
    values = {"spiceprefix": "", "name": name, "pinlist": " ".join(pins), "model": model, "l": "20n",
              "nfin": str(nfin), "nf": str(nf)}

    def token(match):
        if match[1] not in values:
            raise AssertionError(f"{symbol}: token @{match[1]} has no value here")
        return values[match[1]]
    text = format_of(symbol).replace("\\{", "{").replace("\\}", "}")
    return re.sub(r"@(\w+)", token, text)


def junction(line, key):
    found = re.search(rf"\b{key}=\{{([^}}]*)\}}", line)
    if not found:
        raise AssertionError(f"no {key} in {line}")
    return eval(found[1], {"floor": lambda value: float(int(value // 1))})


def expected(nfin, nf):
    """Area and perimeter of source and drain, counting diffusions along one row of gates.

    Diffusions alternate source, drain, source from the left, so the source has the left end and
    the drain the right end where nf is odd, and the source both ends where it is even.
    """
    width = nfin * FIN_PITCH
    ends = {"s": 2 - nf % 2, "d": nf % 2}
    inner = {"s": (nf - 1) // 2, "d": nf // 2}
    found = {}
    for side in "sd":
        found[f"a{side}ej"] = width * (ends[side] * END_DIFFUSION + inner[side] * INNER_DIFFUSION)
        found[f"p{side}ej"] = ends[side] * (width + 2 * END_DIFFUSION) + inner[side] * 2 * INNER_DIFFUSION
    return found


@pytest.mark.parametrize("symbol", ["nfet.sym", "pfet.sym"])
@pytest.mark.parametrize("nfin,nf", [(1, 1), (4, 1), (4, 2), (3, 3), (9, 6), (8, 24)])
def test_junction_areas_follow_fins_and_fingers(symbol, nfin, nf):
    line = instance_line(symbol, "N1", ["d", "g", "s", "b"], "nmos_lvt", nfin, nf)
    for key, value in expected(nfin, nf).items():
        assert junction(line, key) == pytest.approx(value, rel=1e-9), key


def test_inner_fingers_share_their_diffusion():
    two = expected(4, 2)
    one = expected(4, 1)
    assert two["adej"] == pytest.approx(4 * FIN_PITCH * INNER_DIFFUSION)
    assert two["asej"] == pytest.approx(2 * one["asej"])
    assert expected(4, 3)["asej"] == pytest.approx(expected(4, 3)["adej"])


def drain_capacitance(tmp_path, line, name):
    deck = "\n".join(["* junction capacitance of one drain", spice.header("tt"), "vd d 0 dc 0 ac 1", line,
                      ".control", "ac lin 1 1e9 1e9", "let cdrain = -imag(i(vd))/(2*pi*1e9)", "print cdrain",
                      "echo ngspice_done", ".endc", ".end", ""])
    found = spice.measures(spice.run(deck, tmp_path / name))
    if "cdrain" not in found:
        raise AssertionError(f"{name}: no drain capacitance in the log")
    return found["cdrain"]


def test_drain_junction_adds_its_zero_bias_capacitance(tmp_path):
    line = instance_line("nfet.sym", "N1", ["d", "0", "0", "0"], "nmos_lvt", 4, 1)
    bare = re.sub(r"\s[ap][sd]ej=\{[^}]*\}", "", line)
    assert bare != line and "ej=" not in bare
    with_areas = drain_capacitance(tmp_path, line, "with")
    without = drain_capacitance(tmp_path, bare, "without")
    areas = expected(4, 1)
    added = AREA_CAP * areas["adej"] + SIDEWALL_CAP * areas["pdej"]
    assert with_areas - without == pytest.approx(added, rel=0.02)
    assert 20e-18 < without < 80e-18
