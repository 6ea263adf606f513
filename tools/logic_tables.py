"""Expected tables for the logic unit tests: interpolator controls and PRBS words.

Writes tests/cases/logic_picode.mem, logic_prbs7.mem and logic_prbs31.mem for $readmemh.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benchlib import picode, prbs  # noqa: E402

COMMAND = "python3 tools/logic_tables.py"
CASES = ROOT / "tests" / "cases"
PRBS31_WORDS = 8


def prbs31(count, seed=0x7FFFFFFF):
    """count bits of x^31 + x^28 + 1 from a 31-bit Fibonacci register loaded with seed."""
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 30) ^ (state >> 27)) & 1
        state = ((state << 1) | bit) & 0x7FFFFFFF
        bits.append(bit)
    return bits


def words(bits):
    """32-bit words, bit 0 the oldest."""
    return [sum(bit << n for n, bit in enumerate(bits[k:k + 32])) for k in range(0, len(bits) - 31, 32)]


def picode_lines():
    lines = []
    for code in range(picode.CODES):
        quad1, quad0, therm = picode.code_to_controls(code)
        value = (quad1 << 17) | (quad0 << 16) | sum(bit << k for k, bit in enumerate(therm))
        lines.append(f"{value:05x}")
    return lines


def tables():
    """File name to text."""
    head = f"// made by {COMMAND}\n"
    return {
        "logic_picode.mem": head + "\n".join(picode_lines()) + "\n",
        "logic_prbs7.mem": head + "\n".join(f"{w:08x}" for w in words(prbs.prbs7(127 * 32))) + "\n",
        "logic_prbs31.mem": head + "\n".join(f"{w:08x}" for w in words(prbs31(PRBS31_WORDS * 32))) + "\n",
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=CASES)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for name, text in tables().items():
        (args.out / name).write_text(text)


if __name__ == "__main__":
    main()
