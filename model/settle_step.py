#!/usr/bin/env python3
"""Settling run with the stand-in tank against the full carrier at 2.5 ps, on one loop bench run's fits.

Usage: python3 model/settle_step.py CORNER_FOLDER, where the folder is a loop bench run's corner folder
(header.spice, cells.spice and fit.json). Both runs go into CORNER_FOLDER/settle_step.
"""

import json
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import reference  # noqa: E402
import sampling  # noqa: E402
from spice import CPU_SECONDS, Corner, run_all  # noqa: E402


def main(folder):
    folder = pathlib.Path(folder).resolve()
    fit = json.loads((folder / "fit.json").read_text())
    null = fit.pop("null")
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder / "settle_step"), SIGNOFF_CORNER=folder.name)
    os.environ.setdefault("SIGNOFF_VDD", str({"typ": 1.2, "slow": 1.14, "fast": 1.26}[folder.name]))
    corner = Corner()
    corner.reference_state, _ = reference.settle_reference(corner)
    runs = run_all([lambda: sampling.settle(corner, fit, null, "stand_in", True),
                    lambda: sampling.settle(corner, fit, null, "full", False)])
    for name, run in zip(("stand_in", "full"), runs):
        cpu = sum(seconds for deck, seconds in CPU_SECONDS.items() if f"/{name}/" in deck)
        print(f"{name}: start {run['start']:+.5f} cycle, end {run['final']:+.6f} cycle, "
              f"worst of the last ten {run['worst_pct']:.3f} %, ck period {run['period'] * 1e12:.3f} ps, "
              f"vt {run['vt_end']:.5f} V, {cpu:.0f} CPU seconds")
    difference = runs[0]["phases"] - runs[1]["phases"]
    print(f"largest difference of the sampled phase: {abs(difference).max():.2e} cycle")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
