import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
CASES = ROOT / "tests" / "cases"
DESIGN = [LOGIC / f"{name}.sv" for name in
          ("rx_pkg", "rx_gearbox", "rx_cdr", "rx_adapt", "rx_prbs", "rx_seq", "rx_regs", "rx_logic")]
ENV = {**os.environ, "TMPDIR": "/tmp"}
BENCHES = {
    "tb_prbs": ["rx_pkg", "rx_prbs"],
    "tb_picode": ["rx_pkg", "rx_cdr"],
    "tb_mean": ["rx_pkg", "rx_cdr"],
    "tb_arith": ["rx_pkg"],
    "tb_gain": ["rx_pkg", "rx_cdr"],
    "tb_adapt": ["rx_pkg", "rx_adapt"],
    "tb_split": ["rx_pkg", "rx_adapt"],
    "tb_regs": ["rx_pkg", "rx_gearbox", "rx_cdr", "rx_adapt", "rx_prbs", "rx_seq", "rx_regs", "rx_logic"],
}
REGISTERS = ROOT / "doc" / "registers.rst"
TABLES = ("logic_picode.mem", "logic_prbs7.mem", "logic_prbs31.mem")


@pytest.mark.parametrize("tool", ["iverilog", "vvp", "verilator"])
def test_tool_present(tool):
    assert shutil.which(tool), f"{tool} is not on PATH"


def test_lint_clean():
    assert shutil.which("verilator"), "verilator is not on PATH"
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "rx_logic", *map(str, DESIGN)],
                         capture_output=True, text=True, env=ENV)
    assert run.returncode == 0, run.stderr
    assert "%Warning" not in run.stderr and "%Error" not in run.stderr


def test_lint_testbenches():
    assert shutil.which("make"), "make is not on PATH"
    run = subprocess.run(["make", "-s", "lint"], cwd=ROOT, capture_output=True, text=True, env=ENV)
    assert run.returncode == 0, run.stdout + run.stderr
    for bench in (LOGIC / "tb").glob("*.sv"):
        assert f"lint {bench.stem}" in run.stdout, f"make lint skipped {bench.stem}"


def simulate(bench, folder, cases=CASES):
    """Compile a unit testbench with Icarus and run it where its tables are; returns stdout."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH"
    image = folder / f"{bench}.vvp"
    sources = [LOGIC / f"{name}.sv" for name in BENCHES[bench]] + [LOGIC / "tb" / f"{bench}.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-s", bench, "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True, env=ENV)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=cases, env=ENV)
    assert run.returncode == 0, run.stderr
    return run.stdout


@pytest.mark.parametrize("bench", sorted(set(BENCHES) - {"tb_regs"}))
def test_unit_bench(bench, tmp_path):
    out = simulate(bench, tmp_path)
    assert "FAIL" not in out, out
    assert f"PASS {bench}" in out, out


def test_tables_match_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools" / "logic_tables.py"), "--out", str(tmp_path)], check=True)
    for name in TABLES:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_picode_bench_rejects_a_swapped_table(tmp_path):
    for name in TABLES:
        shutil.copy(CASES / name, tmp_path / name)
    lines = (tmp_path / "logic_picode.mem").read_text().splitlines()
    lines[16], lines[17] = lines[17], lines[16]
    (tmp_path / "logic_picode.mem").write_text("\n".join(lines) + "\n")
    out = simulate("tb_picode", tmp_path, cases=tmp_path)
    assert "FAIL" in out and "PASS" not in out


def test_prbs_bench_rejects_a_missing_table(tmp_path):
    out = simulate("tb_prbs", tmp_path, cases=tmp_path)
    assert "PASS" not in out


def reset_test(*args):
    return subprocess.run([sys.executable, str(LOGIC / "reset_test.py"), *args], capture_output=True, text=True,
                          env=ENV)


def test_reset_leaves_no_unknown_output():
    run = reset_test()
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines() == ["logic.unknown_outputs = 0"]


def test_reset_counts_an_unknown_output():
    run = reset_test("--source", str(CASES / "logic_x_output.sv"))
    assert run.returncode == 1
    lines = run.stdout.splitlines()
    assert lines[0] == "logic.unknown_outputs = 1"
    assert lines[1:] == ["note: unknown output failed"]


def test_reset_fails_without_a_design():
    run = reset_test("--source", str(CASES / "no_such_design.sv"))
    assert run.returncode != 0
    assert "logic.unknown_outputs" not in run.stdout
    assert all(line.startswith("note:") for line in run.stdout.splitlines())


def documented_fields():
    """(address, name, high bit, low bit, reset, read only) for each row of the register table."""
    fields = []
    for line in REGISTERS.read_text().splitlines():
        parts = line.split(None, 4)
        if len(parts) < 5 or not parts[0].startswith("0x"):
            continue
        address, name, bits, reset, meaning = parts
        high, _, low = bits.partition(":")
        fields.append((int(address, 16), name, int(high), int(low or high), int(reset, 0),
                       meaning.startswith("read:")))
    return fields


def register_dump(text, label):
    values = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == label:
            values[int(parts[1], 16)] = int(parts[2], 16)
    assert sorted(values) == list(range(64)), f"incomplete {label} dump"
    return values


def test_register_table_parses():
    fields = documented_fields()
    assert len(fields) > 40
    assert (0x02, "KP", 2, 0, 7, False) in fields
    assert (0x02, "KP", 5, 4, 3, False) in fields
    assert (0x01, "STATUS", 11, 8, 0, True) in fields


def test_registers_match_their_table(tmp_path):
    out = simulate("tb_regs", tmp_path)
    reset, ones = register_dump(out, "reset"), register_dump(out, "ones")
    masks = {}
    for address, name, high, low, value, read_only in documented_fields():
        mask = (1 << (high - low + 1)) - 1
        masks[address] = masks.get(address, 0) | mask << low
        # the Q code walks from 0 to 16 in the cycles after reset
        if name != "QCODE":
            assert (reset[address] >> low) & mask == value, f"{name} bits {high}:{low} after reset"
        if not read_only and address != 0x00:
            assert (ones[address] >> low) & mask == mask, f"{name} bits {high}:{low} after writing ones"
    for address in range(64):
        undocumented = ~masks.get(address, 0) & 0xFFFF
        assert reset[address] & undocumented == 0, f"address {address:#04x} sets undocumented bits"
        assert ones[address] & undocumented == 0, f"address {address:#04x} sets undocumented bits"
