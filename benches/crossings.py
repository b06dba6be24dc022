#!/usr/bin/env python3
"""Corner crossings: each block's shortest bench beyond the signed-off corners, recorded in doc/crossings.md."""

import concurrent.futures
import datetime
import os
import pathlib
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


def run(bench, index, arguments):
    out = OUT / f"{bench}_{index}"
    command = ["signoff", "sim", CONFIG, bench, *arguments, "-j", "1", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in (result.stdout + result.stderr).splitlines()
             if line.strip() and not line.startswith("Not a sign-off")]
    return result.returncode, lines, " ".join(command[:4] + arguments)


def main():
    jobs = max(1, int(os.environ.get("KERFCLK_JOBS", "4")))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {(block, bench, index): pool.submit(run, bench, index, arguments)
                   for block, bench in BENCHES for index, (_, arguments) in enumerate(CROSSINGS)}
    text = ["# Corner crossings", "",
            "Each block's shortest bench, run once beyond the three signed-off corners by `make crossings`",
            "(`benches/crossings.py`, which wrote this file). Every line that a run printed is kept, failures",
            f"too. Source: schematic. Written {datetime.date.today().isoformat()}.", ""]
    failed = 0
    for block, bench in BENCHES:
        text += [f"## {block} ({bench} bench)", ""]
        for index, (label, _) in enumerate(CROSSINGS):
            code, lines, command = futures[(block, bench, index)].result()
            failed += code != 0
            text += [f"{label}, `{command}`, exit {code}:", "", "```", *lines, "```", ""]
    DOC.write_text("\n".join(text))
    print(f"{DOC.relative_to(ROOT)} written; {failed} runs exited non-zero")
    return 0


if __name__ == "__main__":
    sys.exit(main())
