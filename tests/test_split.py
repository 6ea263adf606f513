import re
from pathlib import Path

import pytest

from model import logic_bench

ROOT = Path(__file__).resolve().parent.parent
POINTS = logic_bench.file_points()

TOP, MIDDLE, BOTTOM = 150.0, 2.0, -146.0
HI_CODES, LO_CODES = "47,47,47,47", "175,175,175,175"


def at(fraction, outer, middle=MIDDLE):
    return middle + fraction * (outer - middle)


def split_lines(hi=None, lo=None, phases=(0, 1, 2, 3), medians=(TOP, MIDDLE, BOTTOM), extra=""):
    """A trained run with centre lines; hi and lo give each phase's thresholds, 11/16 by default."""
    top, middle, bottom = medians
    hi = hi or [at(11 / 16, top, middle)] * 4
    lo = lo or [at(11 / 16, bottom, middle)] * 4
    run = ("run bits=1000 errors=0 impossible=0 slips=0 lock_violations=0 range_violations=0 wake_violations=0 "
           "step_violations=0 therm_violations=0 words=2000 word_errors=0")
    lines = ["train trained=1 failed=0 cause=0", run, f"codes ctle=5 hi={HI_CODES} lo={LO_CODES}"]
    for p in phases:
        lines.append(f"centre phase={p} hi_mv={hi[p]:.3f} hi_centre_mv={(top + middle) / 2:.3f} lo_mv={lo[p]:.3f} "
                     f"lo_centre_mv={(middle + bottom) / 2:.3f} top_mv={top} middle_mv={middle} bottom_mv={bottom}"
                     f"{extra} samples=2000,2000,2000")
    return lines


def judge(lines, sixteenths=11):
    return logic_bench.judged(lambda l: logic_bench.judge_split(l, sixteenths, POINTS), lines)


def test_split_known_answer_passes():
    assert judge(split_lines()) == []
    halfway = split_lines(hi=[at(0.5, TOP)] * 4, lo=[at(0.5, BOTTOM)] * 4)
    assert judge(halfway, 8) == []


def test_split_holds_one_step_either_way():
    step_hi = logic_bench.dac_step(47, POINTS)
    step_lo = logic_bench.dac_step(-47, POINTS)
    for sign in (1, -1):
        inside = split_lines(hi=[at(11 / 16, TOP) + sign * 0.9 * step_hi] * 4,
                             lo=[at(11 / 16, BOTTOM) + sign * 0.9 * step_lo] * 4)
        assert judge(inside) == []
        outside = split_lines(hi=[at(11 / 16, TOP) + sign * 1.1 * step_hi] * 4,
                              lo=[at(11 / 16, BOTTOM) + sign * 1.1 * step_lo] * 4)
        assert len(judge(outside)) == 8


def test_split_fails_a_factor_of_two():
    half = split_lines(hi=[at(11 / 32, TOP)] * 4, lo=[at(11 / 32, BOTTOM)] * 4)
    assert len(judge(half)) == 8
    # halfway data judged at 11/16, and 11/16 data judged at 8/16
    assert len(judge(split_lines(hi=[at(0.5, TOP)] * 4, lo=[at(0.5, BOTTOM)] * 4))) == 8
    assert len(judge(split_lines(), 8)) == 8


def test_split_judges_each_side_and_phase():
    hi = [at(11 / 16, TOP)] * 4
    lo = [at(11 / 16, BOTTOM)] * 4
    lo[3] = at(0.5, BOTTOM)
    problems = judge(split_lines(hi=hi, lo=lo))
    assert len(problems) == 1 and problems[0].startswith("lo phase 3")
    hi[1] = at(13 / 16, TOP)
    lo[3] = at(11 / 16, BOTTOM)
    problems = judge(split_lines(hi=hi, lo=lo))
    assert len(problems) == 1 and problems[0].startswith("hi phase 1")


def test_split_fails_hi_and_lo_swapped():
    swapped = split_lines(hi=[at(11 / 16, BOTTOM)] * 4, lo=[at(11 / 16, TOP)] * 4)
    assert len(judge(swapped)) == 8
    flipped = split_lines(medians=(BOTTOM, MIDDLE, TOP))
    assert "not understood" in judge(flipped)[0]


@pytest.mark.parametrize("lines", [
    split_lines(phases=(0, 1, 2)),
    split_lines(phases=(0, 1, 2, 2)),
    split_lines()[:3],
    [line.replace("top_mv=150.0", "top_mv=x") for line in split_lines()],
    [line.replace(" bottom_mv=-146.0", "") for line in split_lines()],
    [line.replace("hi_mv=103.750", "hi_mv=nan") for line in split_lines()],
    [line.replace("phase=1", "phase=one") for line in split_lines()],
    [line for line in split_lines() if not line.startswith("train")],
    [line for line in split_lines() if not line.startswith("codes")],
    [line.replace("hi=47,47,47,47", "hi=47,47,47") for line in split_lines()],
])
def test_split_fails_a_missing_or_garbled_line(lines):
    assert judge(lines) != []


def test_split_fails_an_untrained_run():
    lines = split_lines()
    lines[0] = "train trained=0 failed=1 cause=4"
    assert any("training ended" in problem for problem in judge(lines))


def test_split_cases_write_the_register():
    found = {name: script for name, _, script, _ in logic_bench.cases()}
    assert found["split_8_halfway"].startswith("write 44 8\n")
    assert found["split_11_of_16"].startswith("write 44 11\n")
    for name in ("split_8_halfway", "split_11_of_16"):
        assert "centres 20000" in found[name]
    # the halfway judges of the offset cases keep their placement
    assert found["dac_table_offsets_45mv"].startswith("write 44 8\n")
    assert found["measured_dac_offsets_45mv"].startswith("write 44 8\n")


def test_split_register_matches_its_table_and_default():
    table = (ROOT / "doc" / "registers.rst").read_text()
    row = re.search(r"^(0x[0-9A-F]{2})\s+THR_SPLIT\s+3:0\s+(\d+)\s", table, re.MULTILINE)
    assert row, "no THR_SPLIT row in the register table"
    assert int(row.group(1), 16) == logic_bench.THR_SPLIT
    package = (ROOT / "logic" / "rx_pkg.sv").read_text()
    default = re.search(r"THR_SPLIT_DEFAULT = 4'd(\d+);", package)
    assert default and int(default.group(1)) == int(row.group(2))
