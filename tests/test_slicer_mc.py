import math
import re

import numpy as np
import pytest

from benches import slicer_mc as mc
from benches.slicer_mc import BenchError

CELL_TEXT = """* two-level test netlist
.subckt unit a b vss
Nu a b vss vss nmos_lvt l=20n nfin=2 nf=1
.ends
.subckt rx_slicer inp inn vdd vss
N1 x1 inp t vss nmos_slvt l=20n nfin=4 nf=1
N2 x2 inn t vss nmos_slvt l=20n nfin=4 nf=2
+ 
Xa x1 unit vss unit
Xb x2 x1 vss unit
C1 x1 vss 1f
.ends
.subckt other a vss
N9 a a vss vss nmos_lvt l=20n nfin=1 nf=1
.ends
"""


def test_sigma_from_fins_and_fingers():
    assert mc.fins("N1 d g s b nmos_lvt l=20n nfin=4 nf=2") == 8
    assert mc.vth_sigma("N1 d g s b nmos_lvt l=20n nfin=4 nf=2") == pytest.approx(32e-3 / math.sqrt(8))
    assert mc.vth_sigma("N1 d g s b nmos_lvt l=20n nfin=1") == pytest.approx(32e-3)


@pytest.mark.parametrize("line", ["N1 d g s b nmos_lvt l=20n nf=2", "N1 d g s b nmos_lvt l=20n nfin=four",
                                  "N1 d g s b nmos_lvt l=20n nfin=0"])
def test_sigma_rejects_missing_or_garbled_fins(line):
    with pytest.raises(BenchError):
        mc.fins(line)


def test_seeded_cells_shift_every_device_once():
    text, top, shifts = mc.seeded_cells(CELL_TEXT, 7)
    assert top == "rx_slicer_mc7"
    assert len(shifts) == 4
    assert {"rx_slicer.N1", "rx_slicer.N2", "rx_slicer.Xa.Nu", "rx_slicer.Xb.Nu"} == set(shifts)
    lines = [line for line in text.splitlines() if line.startswith("N")]
    assert len(lines) == 4 and all(line.count("delvtrand=") == 1 for line in lines)
    assert "N9" not in text
    # each instance of the nested cell has its own copy and its own draw
    called = [line.split()[-1] for line in text.splitlines() if line.startswith("X")]
    assert len(set(called)) == 2 and all(f".subckt {name} " in text for name in called)
    assert shifts["rx_slicer.Xa.Nu"] != shifts["rx_slicer.Xb.Nu"]


def test_seeded_cells_fixed_by_seed_and_path():
    first = mc.seeded_cells(CELL_TEXT, 3)[2]
    assert mc.seeded_cells(CELL_TEXT, 3)[2] == first
    assert mc.seeded_cells(CELL_TEXT, 4)[2] != first
    grown = CELL_TEXT.replace("C1 x1 vss 1f", "N3 x1 x2 vss vss nmos_lvt l=20n nfin=1 nf=1")
    assert {k: v for k, v in mc.seeded_cells(grown, 3)[2].items() if k != "rx_slicer.N3"} == first


def test_draws_have_unit_spread():
    draws = np.array([mc.draw(seed, f"cell.N{k}") for seed in range(1, 41) for k in range(50)])
    assert abs(draws.mean()) < 0.1
    assert draws.std() == pytest.approx(1.0, abs=0.06)


@pytest.mark.parametrize("change", [("nfin=4 nf=1\nN2", "nfin=4 nf=1 delvtrand=0.01\nN2"),
                                    ("N1 x1", "M1 x1"), ("rx_slicer inp", "rx_other inp")])
def test_seeded_cells_reject_bad_netlists(change):
    with pytest.raises(BenchError):
        mc.seeded_cells(CELL_TEXT.replace(*change), 1)


def run_search(search, threshold):
    while not search.done:
        search.record(int(search.level() > threshold))
    return search.value()


@pytest.mark.parametrize("threshold", [0.0371, -0.1502, 0.0])
def test_search_known_answer(threshold):
    search = mc.Search(-0.192, 0.192, 6)
    assert run_search(search, threshold) == pytest.approx(threshold, abs=0.003)
    assert len(search.bits) == 6


def test_search_sign_of_a_decision():
    search = mc.Search(-0.1, 0.1, 3)
    search.record(1)
    assert search.level() < 0
    search = mc.Search(-0.1, 0.1, 3)
    search.record(0)
    assert search.level() > 0


def test_search_widens_beyond_its_span():
    search = mc.Search(0.0, 0.016, 5, low_known=True)
    assert run_search(search, 0.0404) == pytest.approx(0.0404, abs=0.0006)
    assert search.widened == 2
    search = mc.Search(-0.016, 0.0, 5, high_known=True)
    assert run_search(search, -0.0251) == pytest.approx(-0.0251, abs=0.0006)


def test_search_gives_up_far_outside():
    search = mc.Search(0.0, 0.016, 5, low_known=True)
    with pytest.raises(BenchError):
        run_search(search, 1.0)


@pytest.mark.parametrize("bit", [2, -1, None, 0.5])
def test_search_rejects_garbled_decision(bit):
    with pytest.raises(BenchError):
        mc.Search(-0.1, 0.1, 4).record(bit)


def test_search_not_read_early():
    search = mc.Search(-0.1, 0.1, 4)
    search.record(1)
    with pytest.raises(BenchError):
        search.value()


def run_gallop(search, threshold):
    while not search.done:
        search.record(int(search.level() > threshold))
    return search.value()


@pytest.mark.parametrize("threshold", [0.0003, 0.0057, 0.0097, 0.046, -0.0003, -0.0121, -0.046])
def test_gallop_known_answer_on_either_side(threshold):
    search = mc.Gallop(1 if threshold > 0 else -1)
    found = run_gallop(search, threshold)
    assert found == pytest.approx(threshold, abs=max(mc.RESIDUAL_RESOLUTION / 2, 0.11 * abs(threshold)))
    assert np.sign(found) == np.sign(threshold)


def test_gallop_resolution_near_the_limit():
    search = mc.Gallop(1)
    assert run_gallop(search, 0.0097) == pytest.approx(0.0097, abs=0.0005)
    assert len(search.bits) <= 6


def test_gallop_fails_far_out_and_on_garbled_input():
    with pytest.raises(BenchError):
        run_gallop(mc.Gallop(1), 1.0)
    with pytest.raises(BenchError):
        mc.Gallop(0)
    with pytest.raises(BenchError):
        mc.Gallop(-1).record(7)
    with pytest.raises(BenchError):
        mc.Gallop(-1).value()


def dac(offset, step=2e-3, jumps=None):
    jumps = jumps or {}
    return lambda code: offset + step * code + sum(v for c, v in jumps.items() if code >= c)


def run_loop(loop, threshold):
    while not loop.done:
        loop.record(int(0.0 > threshold(loop.code)))
    return loop.trimmed()


def test_sign_sign_settles_where_the_threshold_crosses_zero():
    assert run_loop(mc.SignSign(0), dac(0.0211)) == (-10, 0)
    assert run_loop(mc.SignSign(-20), dac(0.0211)) == (-11, 1)
    assert run_loop(mc.SignSign(0), dac(-0.0153)) == (7, 1)


def test_sign_sign_stops_at_the_first_crossing_of_a_non_monotonic_dac():
    threshold = dac(-0.0153, jumps={4: 0.012, 5: -0.02})
    assert run_loop(mc.SignSign(0), threshold) == (3, 1)
    assert threshold(3) < 0 < threshold(4)


def test_sign_sign_at_full_scale():
    loop = mc.SignSign(120)
    code, bit = run_loop(loop, dac(-0.5))
    assert (code, bit) == (127, 1) and loop.full_scale
    loop = mc.SignSign(-120)
    assert run_loop(loop, dac(0.5)) == (-127, 0) and loop.full_scale


def test_sign_sign_gives_up_and_rejects_garbled():
    loop = mc.SignSign(0, limit=5)
    with pytest.raises(BenchError):
        run_loop(loop, dac(0.05))
    with pytest.raises(BenchError):
        mc.SignSign(0).record(3)
    with pytest.raises(BenchError):
        mc.SignSign(0).trimmed()


def test_start_code():
    assert mc.start_code(0.0211, 2e-3) == -11
    assert mc.start_code(-0.0211, 2e-3) == 11
    assert mc.start_code(1.0, 2e-3) == -127
    for step in (0.0, -1e-3, float("nan")):
        with pytest.raises(BenchError):
            mc.start_code(0.01, step)
    with pytest.raises(BenchError):
        mc.start_code(float("nan"), 2e-3)


def trim(threshold, step=2e-3, seed=1):
    unit = mc.Trim(seed)
    for _ in range(200):
        if unit.done:
            break
        code, level = unit.stimulus()
        unit.record(int(level > threshold(code)), step)
    return unit


@pytest.mark.parametrize("offset", [0.0213, -0.0463, 0.0011])
def test_trim_known_answer(offset):
    threshold = dac(offset, step=2.1e-3)
    unit = trim(threshold, step=2e-3)
    result = unit.result()
    assert result["raw"] == pytest.approx(offset, abs=0.0031)
    assert threshold(result["code"]) * threshold(result["code"] + (1 if threshold(result["code"]) < 0 else -1)) < 0
    assert result["residual"] == pytest.approx(threshold(result["code"]), abs=0.0005)
    assert abs(result["residual"]) < 2.6e-3
    assert not result["full_scale"]


def test_trim_reports_a_large_residual_at_a_dac_gap():
    # the loop starts above the gap, walks down and holds the code just above it
    threshold = dac(-0.0153, jumps={4: 0.025})
    result = trim(threshold).result()
    assert result["start"] > 4 and result["code"] == 4
    assert result["residual"] == pytest.approx(threshold(4), rel=0.11)
    assert result["residual"] > 0.016


def test_trim_waits_for_the_step_and_is_not_read_early():
    unit = mc.Trim(1)
    for _ in range(mc.RAW_CYCLES):
        unit.record(int(unit.stimulus()[1] > 0.0123), None)
    assert unit.phase == "wait" and unit.stimulus() == (0, 0.0)
    with pytest.raises(BenchError):
        unit.result()


def test_reference_step():
    reference = mc.Reference()
    assert reference.step() is None
    while not reference.done:
        code, level = reference.stimulus()
        assert code == mc.SCALE_CODE
        reference.record(int(level > 2.05e-3 * code), None)
    assert reference.step() == pytest.approx(2.05e-3, abs=0.0001)


def results(residuals, raws=None):
    raws = raws or [0.01] * len(residuals)
    return [{"seed": k + 1, "raw": raw, "residual": value} for k, (raw, value) in enumerate(zip(raws, residuals))]


def test_summary_worst_in_either_order_and_sign():
    for values in ([0.001, -0.0042, 0.003], [0.003, -0.0042, 0.001], [-0.0042, 0.003, 0.001]):
        found = mc.summary(results(values))
        assert found["trimmed_offset_mv"] == pytest.approx(4.2)
        assert found["worst_seed"] == values.index(-0.0042) + 1
    found = mc.summary(results([0.0, 0.0, 0.0], raws=[0.01, -0.03, 0.02]))
    assert found["seeds"] == 3
    assert found["raw_mean_mv"] == pytest.approx(0.0)
    assert found["raw_sigma_mv"] == pytest.approx(26.458, abs=0.001)
    assert found["raw_worst_mv"] == pytest.approx(-30.0)


def test_summary_rejects_missing_garbled_or_repeated():
    with pytest.raises(BenchError):
        mc.summary([])
    with pytest.raises(BenchError):
        mc.summary(results([0.001, float("nan")]))
    twice = results([0.001, 0.002])
    twice[1]["seed"] = 1
    with pytest.raises(BenchError):
        mc.summary(twice)


def test_decision_levels():
    assert mc.decision(0.69, 0.7) == (1, True)
    assert mc.decision(0.01, 0.7) == (0, True)
    assert mc.decision(0.40, 0.7) == (1, False)
    for bad in (float("nan"), 2.0, -0.5):
        with pytest.raises(BenchError):
            mc.decision(bad, 0.7)


def test_ramp_holds_each_level_at_its_edge():
    levels = [0.1, 0.3, -0.2]
    at_edges = [mc.ramp(levels, mc.edge_time(k)) for k in range(4)]
    assert at_edges == pytest.approx([0.1, 0.3, -0.2, -0.2])
    middle = mc.move_time(1) + mc.EDGE / 2
    assert mc.ramp(levels, middle) == pytest.approx(0.2)
    assert mc.move_time(1) > mc.edge_time(0) + mc.READ_AT + mc.decks.DEFAULT_STEP
    with pytest.raises(BenchError):
        mc.ramp([], 0.0)


class Model:
    """Slicers with known thresholds, decided from the bench's own source levels at each edge."""

    def __init__(self, bench, thresholds):
        self.bench, self.thresholds = bench, thresholds

    def q(self, k, t):
        bench = self.bench
        code_bits = [round(mc.ramp(bench.levels[f"vt{k}_{bit}"], t) / bench.vdd) for bit in range(7, -1, -1)]
        magnitude = int("".join(map(str, code_bits[1:])), 2)
        code = -magnitude if code_bits[0] else magnitude
        level = mc.ramp(bench.levels[f"vp{k}"], t) - mc.ramp(bench.levels[f"vn{k}"], t)
        return bench.vdd * (level > self.thresholds[k](code))

    def run(self):
        cycle = 0
        while not self.bench.finished and cycle < 100:
            edge = mc.edge_time(cycle)
            values = [self.q(k, edge) for k in range(len(self.bench.units))]
            self.bench.sample(edge + mc.READ_AT + 1e-13, values)
            cycle += 1


def test_bench_loop_trims_model_slicers_and_splits():
    seeds = [mc.Trim(s) for s in (1, 2, 3, 4)]
    reference = mc.Reference()
    offsets = [0.0213, -0.0462, 0.0034, 0.0901]
    thresholds = [dac(o, step=2.1e-3) for o in offsets] + [dac(0.0, step=2.1e-3)]
    bench = mc.Bench("tt", seeds, reference)
    Model(bench, thresholds).run()
    assert bench.finished and reference.done
    assert 2 * sum(not s.done for s in seeds) <= len(seeds)
    rest = [s for s in seeds if not s.done]
    if rest:
        bench = mc.Bench("tt", rest, reference, settle=1)
        assert len(bench.units) == len(rest)
        Model(bench, [thresholds[seeds.index(s)] for s in rest]).run()
    for seed, threshold in zip(seeds, thresholds):
        result = seed.result()
        assert result["residual"] == pytest.approx(threshold(result["code"]), abs=0.0005)
        assert abs(result["residual"]) < 2.6e-3


def test_bench_source_refuses_unknown_names_and_future_cycles():
    bench = mc.Bench("tt", [mc.Trim(1)], mc.Reference())
    name = ctypes_name(b"vp0")
    assert bench.source(name, 0.0) == pytest.approx(mc.slicer.COMMON_MODE["tt"] + mc.RAW_SPAN[0] / 4 + mc.RAW_SPAN[1] / 4)
    with pytest.raises(BenchError):
        bench.source(name, mc.move_time(1) + 1e-12)
    with pytest.raises(BenchError):
        bench.source(ctypes_name(b"vq9"), 0.0)


def ctypes_name(text, kept=[]):
    import ctypes
    buffer = ctypes.create_string_buffer(text)
    kept.append(buffer)
    return ctypes.addressof(buffer)


def test_deck_loads_each_slicer_with_its_own_stage(tmp_path):
    files = mc.deck_files("tt", ["rx_slicer_mc1", "rx_slicer"], "* seeded cells\n", mc.edge_time(4))
    path = mc.write_deck(tmp_path, "tt", "* cells\n", files)
    text = path.read_text()
    for name in ("corner.spice", "cells.spice", *files):
        assert f".include {tmp_path / name}\n" in text
        assert (tmp_path / name).exists()
    text = "".join((tmp_path / name).read_text() for name in files)
    for k, name in enumerate(["rx_slicer_mc1", "rx_slicer"]):
        assert f"Xff{k} q{k} fck{k} r{k} vdd{k} 0 rx_deser_dff" in text
        assert f"Rckb{k} ckb0 fck{k} " in text
        assert f" ibias{k} en q{k} qb{k} vdd{k} 0 {name}" in text
        assert f"Vp{k} sp{k} 0 dc 0 external" in text
        assert sum(f"Vt{k}_" in line for line in text.splitlines()) == 8
    assert text.count(" rx_bias") == 1 and text.count("Rspare0_") == 10
    assert ".save v(q0) v(q1)\n" in text
    assert files["tran.spice"] == ".tran 2.5p 1107.5p 0 2.5p\n"
    assert files["solver.spice"] == ".option klu\n"
    assert "klu" not in mc.deck_files("tt", ["rx_slicer"], "", mc.edge_time(4), "sparse")["solver.spice"]
    with pytest.raises(mc.BenchError, match="solver"):
        mc.deck_files("tt", ["rx_slicer"], "", mc.edge_time(4), "dense")


def test_every_written_include_is_in_the_deck(monkeypatch):
    written = {}
    monkeypatch.setattr(mc.spice, "write_defaults", lambda name, files, *args: written.update({name: set(files)}))
    mc.write_defaults()
    assert set(written) == {"slicer_mc"}
    text = (mc.ROOT / "benches" / "slicer_mc.sp").read_text()
    included = set(re.findall(r"(?m)^\.include \.\./build/bench/slicer_mc/(\S+)$", text))
    assert included == written["slicer_mc"] | {"corner.spice", "cells.spice"}
    assert len(re.findall(r"(?m)^\.include ", text)) == len(included)
    assert "wire_scale=" not in text


class Echo:
    """A bench for the library test: one source that steps to 0.5 V at 100 ps, halted after 300 ps."""

    def __init__(self):
        self.units, self.columns, self.fault, self.finished, self.cycle = [None], None, None, False, 0
        self.seen = []

    def source(self, pointer, t):
        import ctypes
        if ctypes.string_at(pointer).decode().lower() == "vhalt":
            return float(self.finished)
        return 0.5 if t > 1e-10 else 0.0

    def sample(self, t, values):
        self.seen.append((t, values[0]))
        self.finished = t > 3e-10


def test_shared_library_runs_bench_sources_and_halts(tmp_path):
    path = tmp_path / "echo.sp"
    path.write_text("* bench source test\nVq0 s 0 dc 0 external\nR1 s q0 1k\nC1 q0 0 1f\n"
                    "Vhalt halt 0 dc 0 external\nRhalt halt 0 1k\n.save v(halt) v(q0)\n.tran 1p 2n\n.end\n")
    bench = Echo()
    mc.Simulator([]).run(path, bench)
    assert bench.finished and bench.fault is None
    assert 3e-10 < bench.seen[-1][0] < 0.4e-9
    assert bench.seen[-1][1] == pytest.approx(0.5, abs=0.01)
    assert path.with_suffix(".log").exists()


class Asked(Echo):
    def __init__(self):
        super().__init__()
        self.names = set()

    def source(self, pointer, t):
        import ctypes
        self.names.add(ctypes.string_at(pointer).decode().lower())
        return super().source(pointer, t)


def test_each_deck_takes_its_own_includes(tmp_path, monkeypatch):
    decks = tmp_path / "benches"
    decks.mkdir()
    (decks / "slicer_mc.sp").write_text(
        "* include test\n.include ../build/bench/slicer_mc/load.spice\nVq0 s 0 dc 0 external\nR1 s q0 1k\n"
        "Vhalt halt 0 dc 0 external\nRhalt halt 0 1k\n.save v(halt) v(q0)\n.tran 1p 2n\n.end\n")
    monkeypatch.setattr(mc.spice, "DECKS", decks)
    monkeypatch.setattr(mc.spice, "corner_text", lambda corner: "* corner\n")
    simulator = mc.Simulator([])
    # the second folder's rows hold one more source than the first's
    loads = {"first": "C1 q0 0 1f\n", "second": "C1 q0 0 1f\nVq1 s1 0 dc 0 external\nR2 s1 0 1k\n"}
    asked = {}
    for name, load in loads.items():
        path = mc.write_deck(tmp_path / name, "tt", "* cells\n", {"load.spice": load})
        asked[name] = Asked()
        simulator.run(path, asked[name])
        assert asked[name].finished and asked[name].fault is None
    assert "vq1" not in asked["first"].names and "vq1" in asked["second"].names
    (tmp_path / "second" / "load.spice").unlink()
    with pytest.raises(mc.BenchError, match="load.spice"):
        simulator.run(tmp_path / "second" / "slicer_mc.sp", Echo())
