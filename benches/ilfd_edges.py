#!/usr/bin/env python3
"""Every ILFD code's lock edges at the three corners, recorded in doc/ilfd-edges.md."""

import concurrent.futures
import datetime
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/ilfd_edges.toml"
OUT = ROOT / "build" / "ilfd-edges"
DOC = ROOT / "doc" / "ilfd-edges.md"
CORNERS = ("typ", "slow", "fast")


def run(corner):
    out = OUT / corner
    command = ["signoff", "sim", CONFIG, "ilfd_edges", "--corner", corner, "-j", "1", "--out", str(out)]
    # one ngspice a corner, the corners side by side
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, KERFCLK_JOBS="1"))
    # signoff prints figures only, and the bench's own lines are in its command log
    log = out / "spec" / "ilfd_edges" / corner / "command.log"
    printed = log.read_text(errors="replace") if log.is_file() else f"{log} is missing\n"
    lines = [line for line in (printed + result.stdout + result.stderr).splitlines()
             if line.strip() and not line.startswith("Not a sign-off")]
    return result.returncode, lines, " ".join(command[:8])


def main():
    jobs = max(1, int(os.environ.get("KERFCLK_JOBS", "3")))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {corner: pool.submit(run, corner) for corner in CORNERS}
    text = ["# ILFD lock edges of every code", "",
            "Each code's lock edges from the ILFD bench run with `--every-code` by `make ilfd-edges`",
            "(`benches/ilfd_edges.py`, which wrote this file). A code that locks at 8.0 GHz in the trim run",
            "is searched about 8.0 GHz from its warm state there, and any other code about twice its",
            "free-running frequency, from a run locked there. Every line that a run printed is kept,",
            f"failures too. Source: schematic. Written {datetime.date.today().isoformat()}.", ""]
    failed = 0
    for corner in CORNERS:
        code, lines, command = futures[corner].result()
        failed += code != 0
        text += [f"## {corner}", "", f"`{command}`, exit {code}:", "", "```", *lines, "```", ""]
    DOC.write_text("\n".join(text))
    print(f"{DOC.relative_to(ROOT)} written; {failed} runs exited non-zero")
    return 0


if __name__ == "__main__":
    sys.exit(main())
