#!/usr/bin/env python3
"""Runs kerfclk_logic in its behavioural loop (logic_check_tb.sv) for one case."""

import argparse
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic_sim import SimulationError, compile_bench, run  # noqa: E402

BENCH = Path(__file__).resolve().parent / "logic_check_tb.sv"
CASES = ("cold", "boundary", "nearer", "retry", "nolock", "weak", "h31", "div3", "rail", "refstop")
STATUS = re.compile(r"^status 0x([0-9a-f]{2}) at ([0-9.]+) us state (\d+) b (\d+) k (\d+)$")
FINAL = re.compile(r"^final (status|band|code|edges|state|map) 0x([0-9a-f]{2})$")
STOPPED = re.compile(r"^stopped status 0x([0-9a-f]{2})$")


def read(text):
    """Status changes (time, byte) and the final register bytes of one run."""
    changes, final, stopped = [], {}, None
    for line in text.splitlines():
        if match := STATUS.match(line):
            changes.append((float(match.group(2)), int(match.group(1), 16)))
        elif match := FINAL.match(line):
            final[match.group(1)] = int(match.group(2), 16)
        elif match := STOPPED.match(line):
            stopped = int(match.group(1), 16)
        elif line.startswith("error"):
            raise SimulationError(line)
    if set(final) != {"status", "band", "code", "edges", "state", "map"}:
        raise SimulationError(f"the run printed no final registers:\n{text}")
    return changes, final, stopped


def check(case, stop_us=60.0):
    if case not in CASES:
        raise SimulationError(f"unknown case {case}")
    with tempfile.TemporaryDirectory() as folder:
        compiled = compile_bench(BENCH, Path(folder) / "logic_check")
        text = run(compiled, f"+case={case}", f"+stop_us={stop_us}")
    return read(text)


def first_lock_us(changes):
    return next((time for time, status in changes if status & 1), None)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", default=list(CASES))
    parser.add_argument("--stop-us", type=float, default=100.0)
    arguments = parser.parse_args()
    for case in arguments.cases:
        changes, final, stopped = check(case, arguments.stop_us)
        edges = final["edges"]
        print(f"{case}: lock at {first_lock_us(changes)} us, status 0x{final['status']:02x}, "
              f"band {final['band'] >> 4}, code {(final['code'] >> 4) & 7}, "
              f"edges {edges & 7}..{(edges >> 4) & 7} (valid {edges >> 7}), map 0x{final['map']:02x}, "
              f"state 0x{final['state']:02x}"
              + ("" if stopped is None else f", status 0x{stopped:02x} while clk62 stopped"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
