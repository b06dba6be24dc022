#!/usr/bin/env python3
"""Corner crossings: each block's shortest bench beyond the signed-off corners, recorded in doc/crossings.md."""

import concurrent.futures
import datetime
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"

# block and its shortest bench
BENCHES = [("coils", "coil"), ("vco", "vco"), ("ilfd", "ilfd"), ("sspd", "detector"), ("pfd_cp", "pfd"),
           ("cml_div2", "divider"), ("refbuf", "refbuf")]

CROSSINGS = [
    ("ss devices, 1.14 V, -40 C", ["--corner", "slow", "--at", "temp=-40"]),
    ("ff devices, 1.14 V, 125 C", ["--corner", "fast", "--at", "temp=125", "--at", "vdd=1.14"]),
    ("ss devices with bcs passives, 1.14 V, 125 C", ["--corner", "slow_bcs"]),
    ("ff devices with wcs passives, 1.26 V, -40 C", ["--corner", "fast_wcs"]),
]

HEAD = ["# Corner crossings", "",
        "Each block's shortest bench, run once beyond the three signed-off corners by `make crossings`",
        "(`benches/crossings.py`, which wrote this file). Every line that a run printed is kept, failures",
        "too. Source: schematic. Each section names the revision and the day of its runs; `make crossings",
        "BENCHES=...` runs some benches again and keeps the other sections as they were.", ""]


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "spice", "benches"], cwd=ROOT,
                           capture_output=True, text=True)
    if commit.returncode != 0:
        return "an unknown revision"
    return commit.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def run(bench, index, arguments):
    out = OUT / f"{bench}_{index}"
    command = ["signoff", "sim", CONFIG, bench, *arguments, "-j", "1", "--out", str(out)]
    # one ngspice run at a time inside each bench, since the crossings already run side by side
    environment = dict(os.environ, KERFCLK_JOBS="1")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    lines = [line for line in (result.stdout + result.stderr).splitlines()
             if line.strip() and not line.startswith("Not a sign-off")]
    return result.returncode, lines, " ".join(command[:4] + arguments)


def old_sections():
    """The sections of the last doc by bench, so a partial run keeps the rest."""
    if not DOC.exists():
        return {}
    sections = {}
    for part in re.split(r"^(?=## )", DOC.read_text(), flags=re.MULTILINE)[1:]:
        match = re.match(r"## \S+ \((\w+) bench\)", part)
        if match:
            sections[match.group(1)] = part.rstrip("\n").splitlines()
    return sections


def main(names):
    known = [bench for _, bench in BENCHES]
    unknown = [name for name in names if name not in known]
    if unknown:
        print(f"no bench named {', '.join(unknown)}; the benches are {', '.join(known)}")
        return 2
    chosen = names or known
    stamp = f"Run on {revision()}, {datetime.date.today().isoformat()}."
    jobs = max(1, int(os.environ.get("KERFCLK_JOBS", "4")))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {(bench, index): pool.submit(run, bench, index, arguments)
                   for _, bench in BENCHES if bench in chosen for index, (_, arguments) in enumerate(CROSSINGS)}
    sections = old_sections()
    failed = 0
    for block, bench in BENCHES:
        if bench not in chosen:
            continue
        text = [f"## {block} ({bench} bench)", "", stamp, ""]
        for index, (label, _) in enumerate(CROSSINGS):
            code, lines, command = futures[(bench, index)].result()
            failed += code != 0
            text += [f"{label}, `{command}`, exit {code}:", "", "```", *lines, "```", ""]
        sections[bench] = text
    missing = [bench for bench in known if bench not in sections]
    body = list(HEAD)
    for _, bench in BENCHES:
        body += sections.get(bench, [])
        if body[-1] != "":
            body.append("")
    if missing:
        body += ["Not run yet: " + ", ".join(missing) + ".", ""]
    DOC.write_text("\n".join(body))
    print(f"{DOC.relative_to(ROOT)} written; {failed} runs exited non-zero")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
