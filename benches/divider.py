#!/usr/bin/env python3
"""Divider bench: the helper divider pair behind vco_buf, loaded as in the top level, over frequency."""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

import measure  # noqa: E402
from spice import BenchError, Corner, SimulationError, control, kicks, logic_source, ngspice  # noqa: E402

# input frequencies (GHz), searched outwards from the nominal one
NOMINAL = 8.0
ABOVE = [8.5, 9.0, 9.5, 10.0, 10.5, 11.0, 12.0]
BELOW = [7.5, 6.0, 4.0, 3.0]

# The tank stand-in is the tank's resonant resistance split over the two sides, with the low end of
# the plan's 0.65 to 0.9 V differential amplitude, so the buffer sees a little less than a real tank.
TANK_OHMS = 200.0
TANK_PEAK = 0.65

# The second stage at slow needs about 3.4 ns to grow from its kick, so the window starts at 6 ns.
SETTLE = 6e-9
WINDOW_CYCLES = 12
TOLERANCE = 0.01

LOADED = ["hp", "hn", "h4p", "h4n", "h2p", "h2n", "fb", "tap_h", "vbn", "vcm"]
WAVES = ["v(hp)", "v(hn)", "v(h4p)", "v(h4n)", "v(h2p)", "v(h2n)", "i(vfirst)", "i(vsecond)"]


def ports(netlist, cell):
    text = netlist.read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"{netlist} has no subcircuit {cell}")
    words = match.group(1).replace("\n+", " ").split()
    return [word.lower() for word in words if "=" not in word]


def wire_loads(nets):
    loads = {}
    for line in (ROOT / "spice" / "wires.sp").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower() == f"cw_{words[1].lower()}" and words[1] in nets:
            loads[words[1]] = words[3]
    missing = sorted(set(nets) - set(loads))
    if missing:
        raise BenchError("no wire load for " + ", ".join(missing))
    return loads


def stop_time(frequency):
    return SETTLE + WINDOW_CYCLES * 4 / frequency


def deck(corner, frequency):
    bias = ports(corner.netlist, "bias")
    if bias[:6] != ["vdd", "vss", "en", "vbn", "vbp", "vcm"]:
        raise BenchError(f"bias ports {bias} do not start with vdd vss en vbn vbp vcm")
    for cell in ("cml_div2_8g", "cml_div2"):
        if ports(corner.netlist, cell) != ["vdd", "vss", "vbn", "vcm", "cp", "cn", "qp", "qn"]:
            raise BenchError(f"{cell} ports differ from the top level's")
    amplitude = TANK_PEAK / 2
    middle = corner.vdd / 2
    lines = [f"* kerfclk divider bench at {corner.name}, {frequency:g} GHz",
             corner.includes(),
             f"vdd vdd 0 {corner.vdd}",
             "vss vss 0 0",
             f"vfirst vdd_first 0 {corner.vdd}",
             f"vsecond vdd_second 0 {corner.vdd}",
             logic_source("en", "en", 1, corner.vdd),
             f"xbias vdd vss en {' '.join(bias[3:])} bias",
             "",
             "* tank stand-in",
             f"vtankp tank_p 0 sin({middle} {amplitude} {frequency * 1e9:.6g})",
             f"vtankn tank_n 0 sin({middle} {-amplitude} {frequency * 1e9:.6g})",
             f"rtankp tank_p tp {TANK_OHMS}",
             f"rtankn tank_n tn {TANK_OHMS}",
             "",
             "* helper chain as in the top level",
             "xhelpbuf vdd vss vbn vcm tp tn hp hn vco_buf",
             "xhdiv8g vdd_first vss vbn vcm hp hn h4p h4n cml_div2_8g",
             "xhdiv4g vdd_second vss vbn vcm h4p h4n h2p h2n cml_div2",
             "xfbdiv vdd vss h2p h2n fb tspc_div8",
             "xtaph vdd vss fb tap_h tspc_div4",
             ""]
    lines += [f"cw_{net} {net} vss {value}" for net, value in wire_loads(LOADED).items()]
    lines += ["", kicks([("xhdiv8g.mp", 10e-18), ("xhdiv4g.mp", 10e-18)])]
    return "\n".join(lines) + control(WAVES, stop_time(frequency * 1e9))


def name(frequency):
    return f"f{frequency * 1000:05.0f}"


def run(corner, frequency):
    """Division ratios, output swings and supply currents of both stages over the window."""
    folder = ngspice(corner.dir / name(frequency), "divider", deck(corner, frequency))
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]
    clock = waves["v(hp)"] - waves["v(hn)"]
    half = waves["v(h4p)"] - waves["v(h4n)"]
    quarter = waves["v(h2p)"] - waves["v(h2n)"]
    start, stop = SETTLE, time[-1]
    inside = time >= start
    ratios = []
    for fast, slow in ((clock, half), (half, quarter)):
        try:
            ratios.append(measure.ratio(time, fast, slow, start, stop))
        except measure.MeasureError:
            ratios.append(float("nan"))
    swings = [(wave[inside].max() - wave[inside].min()) / 2 for wave in (half, quarter)]
    currents = [measure.average_power(time, waves[source], 1.0, start, stop)
                for source in ("i(vfirst)", "i(vsecond)")]
    return ratios, swings, currents


def divides(result):
    return all(abs(ratio - 2) <= TOLERANCE for ratio in result[0])


def main():
    try:
        corner = Corner()
        results = {}
        for side in (ABOVE, BELOW):
            for frequency in [NOMINAL] + side:
                if frequency not in results:
                    results[frequency] = run(corner, frequency)
                if not divides(results[frequency]):
                    break
    except (BenchError, SimulationError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1

    print(f"divider bench at {corner.name} (schematic), tank stand-in {TANK_PEAK} V differential peak "
          f"through {TANK_OHMS:.0f} ohm a side")
    print("  f_in GHz   ratio 1   ratio 2   swing 1 V   swing 2 V   mA 1    mA 2")
    for frequency in sorted(results):
        (first, second), (swing, next_swing), (current, next_current) = results[frequency]
        print(f"  {frequency:8.2f}   {first:7.4f}   {second:7.4f}   {swing:9.3f}   {next_swing:9.3f}   "
              f"{current * 1e3:5.3f}   {next_current * 1e3:5.3f}")

    if not divides(results[NOMINAL]):
        print(f"divider bench failed: no division by two at {NOMINAL} GHz", file=sys.stderr)
        return 1

    highest = max(f for f in results if f >= NOMINAL and all(divides(results[g]) for g in results if NOMINAL <= g <= f))
    lowest = min(f for f in results if f <= NOMINAL and all(divides(results[g]) for g in results if f <= g <= NOMINAL))
    if highest == ABOVE[-1]:
        print(f"  divides at the top of the sweep, {highest} GHz")
    if lowest == BELOW[-1]:
        print(f"  divides at the bottom of the sweep, {lowest} GHz")

    print(f"f_max_ghz = {highest:.2f}")
    print(f"f_min_ghz = {lowest:.2f}")
    print(f"current_ma = {results[NOMINAL][2][0] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
