#!/usr/bin/env python3
"""Counts kerfclk_logic output bits left unknown by reset (the reset_unknown figure)."""

import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic_sim import RTL, SimulationError, compile_bench, run  # noqa: E402

BENCH = Path(__file__).resolve().parent / "logic_reset_tb.sv"
PHASES = ("reset", "released")
OUTPUTS = re.compile(r"^check (\w+) outputs ([01xz]{4}) ([01xz]{3})((?: [01xz]){6})$")
RDATA = re.compile(r"^check (\w+) rdata (\d+) ([01xz]{8})$")


def count_unknown(text):
    """x and z bits over every output and every address, in both phases."""
    seen = {}
    for line in text.splitlines():
        if not line.startswith("check "):
            continue
        match = OUTPUTS.match(line)
        if match:
            key = (match.group(1), "outputs")
            bits = "".join(match.group(i) for i in (2, 3, 4)).replace(" ", "")
        else:
            match = RDATA.match(line)
            if not match:
                raise SimulationError(f"unreadable line: {line}")
            key = (match.group(1), int(match.group(2)))
            bits = match.group(3)
        if key in seen:
            raise SimulationError(f"repeated line: {line}")
        seen[key] = sum(bit in "xz" for bit in bits)
    expected = {(phase, name) for phase in PHASES for name in ["outputs", *range(16)]}
    if set(seen) != expected:
        missing = sorted(map(str, expected - set(seen)))
        raise SimulationError(f"missing or unexpected checks: {missing or sorted(map(str, seen))}")
    return sum(seen.values())


def unknown_bits(rtl=RTL) -> int:
    with tempfile.TemporaryDirectory() as folder:
        compiled = compile_bench(BENCH, Path(folder) / "logic_reset", rtl)
        return count_unknown(run(compiled, timeout=120))


def main():
    try:
        print(f"reset_unknown = {unknown_bits()}")
    except (SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
