#!/usr/bin/env python3
"""Every ILFD code's lock edges (doc/ilfd-edges.md), or the trimmed code's supply pushing
(`push`, doc/ilfd-push.md), at the three corners."""

import concurrent.futures
import datetime
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/ilfd_edges.toml"
CORNERS = ("typ", "slow", "fast")

# bench, output folder, record and its opening lines for each target
TARGETS = {
    "edges": ("ilfd_edges", "ilfd-edges", [
        "# ILFD lock edges of every code", "",
        "Each code's lock edges from the ILFD bench run with `--every-code` by `make ilfd-edges`",
        "(`benches/ilfd_edges.py`, which wrote this file). A code that locks at 8.0 GHz in the trim run",
        "is searched about 8.0 GHz from its warm state there, and any other code about twice its",
        "free-running frequency, from a run locked there. Every line that a run printed is kept,"]),
    "push": ("ilfd_push", "ilfd-push", [
        "# ILFD supply pushing", "",
        "The trimmed code's supply pushing from the ILFD bench run with `--push` by `make ilfd-push`",
        "(`benches/ilfd_edges.py push`, which wrote this file): 20 MHz of ripple on the ILFD's and",
        "cml_buf's supply with the code locked at 8.0 GHz, turned into a free-running shift by Adler's",
        "equation with the edges that the same run found. Every line that a run printed is kept,"]),
}


def run(corner, bench, folder):
    out = ROOT / "build" / folder / corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    # one ngspice a corner, the corners side by side
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, KERFCLK_JOBS="1"))
    # signoff prints figures only, and the bench's own lines are in its command log
    log = out / "spec" / bench / corner / "command.log"
    printed = log.read_text(errors="replace") if log.is_file() else f"{log} is missing\n"
    lines = [line for line in (printed + result.stdout + result.stderr).splitlines()
             if line.strip() and not line.startswith("Not a sign-off")]
    return result.returncode, lines, " ".join(command[:8])


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "edges"
    if target not in TARGETS or len(sys.argv) > 2:
        print(f"usage: {sys.argv[0]} [{' | '.join(TARGETS)}]", file=sys.stderr)
        return 2
    bench, folder, opening = TARGETS[target]
    doc = ROOT / "doc" / f"{folder}.md"
    jobs = max(1, int(os.environ.get("KERFCLK_JOBS", "3")))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {corner: pool.submit(run, corner, bench, folder) for corner in CORNERS}
    text = opening + [f"failures too. Source: schematic. Written {datetime.date.today().isoformat()}.", ""]
    failed = 0
    for corner in CORNERS:
        code, lines, command = futures[corner].result()
        failed += code != 0
        text += [f"## {corner}", "", f"`{command}`, exit {code}:", "", "```", *lines, "```", ""]
    doc.write_text("\n".join(text))
    print(f"{doc.relative_to(ROOT)} written; {failed} runs exited non-zero")
    return 0


if __name__ == "__main__":
    sys.exit(main())
