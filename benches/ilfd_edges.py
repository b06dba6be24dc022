#!/usr/bin/env python3
"""Every ILFD code's lock edges (doc/ilfd-edges.md), the trimmed code's supply pushing at both
temperature ends (`push`), or the share of each ripple path at typ (`paths`), both into doc/ilfd-push.md."""

import concurrent.futures
import datetime
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/ilfd_edges.toml"
CORNERS = ("typ", "slow", "fast")
# each corner at its own temperature first, then at the other end
TEMPERATURES = {"typ": (-40, 125), "slow": (125, -40), "fast": (-40, 125)}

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
        "equation with the edges that the same run found, at each corner's own temperature and at the",
        "other end. Every line that a run printed is kept,"]),
    "paths": ("ilfd_paths", "ilfd-push", [
        "## Ripple paths at typ", "",
        "The same ripple on the supplies of the ILFD core, cml_buf, the bank inverters and the bias, then",
        "each of those paths on a clean supply in turn, from the ILFD bench run with `--paths` by",
        "`make ilfd-paths` (`benches/ilfd_edges.py paths`, which wrote this section). A path's share is",
        "the full phase response less the response with that path clean, over the full response. The",
        "five ripple runs share one trim and one edge search. Every line that the run printed is kept,"]),
}


def runs(target):
    """(corner, temperature or None) for each run of a target."""
    if target == "push":
        return [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES[corner]]
    if target == "paths":
        return [("typ", None)]
    return [(corner, None) for corner in CORNERS]


def command_for(corner, temperature, bench, folder):
    """The signoff command of one run and its output folder."""
    name = corner if temperature is None else f"{corner}_{temperature}c"
    out = ROOT / "build" / folder / name
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    if temperature is not None:
        command += ["--at", f"temp={temperature}"]
    return command, out


def run(corner, temperature, bench, folder):
    command, out = command_for(corner, temperature, bench, folder)
    # one ngspice a corner, the corners side by side
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, KERFCLK_JOBS="1"))
    # signoff prints figures only, and the bench's own lines are in its command log
    logs = sorted((out / "spec" / bench).glob("**/command.log"))
    if len(logs) == 1:
        printed = logs[0].read_text(errors="replace")
    else:
        printed = f"{len(logs)} command logs under {out / 'spec' / bench}, where one was expected\n"
    lines = [line for line in (printed + result.stdout + result.stderr).splitlines()
             if line.strip() and not line.startswith("Not a sign-off")]
    shown = [word for word in command if word != "--out" and word != str(out)]
    return result.returncode or int(len(logs) != 1), lines, " ".join(shown)


def write(doc, target, text):
    """The push runs rewrite the record and keep its paths section; the paths run replaces only that section."""
    heading = TARGETS["paths"][2][0]
    old = doc.read_text() if doc.is_file() else ""
    before, found, after = old.partition(heading)
    if target == "paths":
        doc.write_text((before.rstrip("\n") + "\n\n" if before.strip() else "") + "\n".join(text))
    elif target == "push":
        doc.write_text("\n".join(text) + ("\n" + found + after if found else ""))
    else:
        doc.write_text("\n".join(text))


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "edges"
    if target not in TARGETS or len(sys.argv) > 2:
        print(f"usage: {sys.argv[0]} [{' | '.join(TARGETS)}]", file=sys.stderr)
        return 2
    bench, folder, opening = TARGETS[target]
    doc = ROOT / "doc" / f"{folder}.md"
    if os.environ.get("ILFD_EDGES_DRY"):
        for corner, temperature in runs(target):
            print(" ".join(command_for(corner, temperature, bench, folder)[0]))
        return 0
    jobs = max(1, int(os.environ.get("KERFCLK_JOBS", "3")))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {key: pool.submit(run, *key, bench, folder) for key in runs(target)}
    text = opening + [f"failures too. Source: schematic. Written {datetime.date.today().isoformat()}.", ""]
    failed = 0
    level = "###" if target == "paths" else "##"
    for (corner, temperature), future in futures.items():
        code, lines, command = future.result()
        failed += code != 0
        title = corner if temperature is None else f"{corner} at {temperature} C"
        text += [f"{level} {title}", "", f"`{command}`, exit {code}:", "", "```", *lines, "```", ""]
    write(doc, target, text)
    print(f"{doc.relative_to(ROOT)} written; {failed} runs exited non-zero")
    return 0


if __name__ == "__main__":
    sys.exit(main())
