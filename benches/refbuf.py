#!/usr/bin/env python3
"""Reference buffer bench: delay, supply pushing and start-up settling of refbuf with its real loads."""

import re
import sys

import numpy as np

import measure
from spice import BenchError, Corner, SimulationError, control, logic_source, ngspice

T_REF = 4e-9
FIRST_EDGE = 1e-9
STEP = 10e-12

# static pushing from settled runs at the supply +- this much
SUPPLY_STEP = 0.03

# 20 mV peak of 20 MHz ripple, fitted over the edges after the settling part of the run
RIPPLE = 0.02
RIPPLE_HZ = 20e6

# every run starts from the operating point and counts only the last cycles as settled
STOP = 100e-9
RIPPLE_STOP = 160e-9
SETTLED_CYCLES = 10

# inputs of the loads that refbuf's bench holds still
HELD = {"sen": 0, "hen": 0, "clr": 0, "fb": 0, "wide": 0, "en": 1}


def ports(netlist, cell):
    text = netlist.read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"{netlist} has no subcircuit {cell}")
    words = match.group(1).replace("\n+", " ").split()
    return [word.lower() for word in words if "=" not in word]


def instance(netlist, cell, name, nets):
    """An instance line with each port on the named net; a port the bench does not know fails."""
    unknown = [port for port in ports(netlist, cell) if port not in nets]
    if unknown:
        raise BenchError(f"{cell} has ports the refbuf bench does not drive: {', '.join(unknown)}")
    return f"{name} {' '.join(nets[port] for port in ports(netlist, cell))} {cell}"


def supply(vdd, ripple):
    if ripple:
        return f"vdd vdd 0 sin({vdd} {RIPPLE} {RIPPLE_HZ} 0 0 0)"
    return f"vdd vdd 0 {vdd}"


def deck(corner, vdd, ripple=False):
    if ports(corner.netlist, "refbuf") != ["vdd", "vss", "refin", "ck", "ckb"]:
        raise BenchError("refbuf ports differ from the top level's")
    width = T_REF / 2 - 100e-12
    bias = {"vdd": "vdd", "vss": "vss", "en": "en", "vbn": "vbn", "vbp": "vbp", "vcm": "vcm", "vmid": "vmid",
            "vpg": "vpg", "vvar": "vvar"}
    sspd = {"vdd": "vdd", "vss": "vss", "vbn": "vbn", "vbp": "vbp", "ck": "ck", "ckb": "ckb", "tp": "tp",
            "tn": "tn", "en": "sen", "vc": "vc"}
    pump = {"vdd": "vdd", "vss": "vss", "vbn": "vbn", "vbp": "vbp", "ref": "ck", "fb": "fb", "en": "hen",
            "wide": "wide", "clr": "clr", "slip": "slip", "vc": "vc"}
    lines = [f"* kerfclk refbuf bench at {corner.name}, vdd {vdd:.3f}" + (" with ripple" if ripple else ""),
             corner.includes(),
             supply(vdd, ripple),
             "vsense vdd vdd_refbuf 0",
             "vss vss 0 0",
             "".join(logic_source(name, name, level, vdd) for name, level in HELD.items()),
             "* source: 0.8 V pp at the pin, 100 ps edges",
             f"vref refsrc 0 pulse(-0.8 0.8 {FIRST_EDGE} 100p 100p {width} {T_REF})",
             "rref refsrc refin 50",
             "",
             "xrefbuf vdd_refbuf vss refin ck ckb refbuf",
             instance(corner.netlist, "bias", "xbias", bias),
             "xclkdiv vdd vss ck clk62 tspc_div4",
             instance(corner.netlist, "sspd", "xsspd", sspd),
             instance(corner.netlist, "pfd_cp", "xpfd", pump),
             f"vtp tp 0 {vdd / 2}",
             f"vtn tn 0 {vdd / 2}",
             f"vvc vc 0 {vdd / 2}",
             "cck ck vss 9.5f",
             "cckb ckb vss 9.5f",
             "cclk62 clk62 vss 9.5f"]
    return "\n".join(lines) + control(["v(refin)", "v(ck)", "v(ckb)", "v(vdd)", "i(vsense)"], RIPPLE_STOP if ripple else STOP, STEP)


def edges(folder):
    """Source crossings, ck delays, ck to ckb skews and the supply at each edge."""
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]
    rising = measure.crossings(time, waves["v(refin)"], 0.0, +1)
    middle = waves["v(vdd)"] / 2
    falling_ck = measure.crossings(time, waves["v(ck)"] - middle, 0.0, -1)
    rising_ckb = measure.crossings(time, waves["v(ckb)"] - middle, 0.0, +1)
    delays, skews, rails = [], [], []
    for start in rising:
        after = falling_ck[(falling_ck > start) & (falling_ck < start + T_REF / 2)]
        partner = rising_ckb[(rising_ckb > start) & (rising_ckb < start + T_REF / 2)]
        if len(after) != 1 or len(partner) != 1:
            continue
        delays.append(after[0] - start)
        skews.append(partner[0] - after[0])
        rails.append(np.interp(0.5 * (start + after[0]), time, waves["v(vdd)"]))
    if len(delays) < len(rising) - 1 or len(delays) < 2 * SETTLED_CYCLES:
        raise BenchError(f"{folder.name}: ck follows {len(delays)} of {len(rising)} source edges")
    settled = time >= time[-1] - SETTLED_CYCLES * T_REF
    current = np.mean(waves["i(vsense)"][settled])
    return np.array(rising[:len(delays)]), np.array(delays), np.array(skews), np.array(rails), current


def time_constant(starts, delays):
    """Exponential fit of the delay's walk towards its settled value."""
    final = np.mean(delays[-SETTLED_CYCLES:])
    walk = np.abs(delays - final)
    # fit where the walk stands well above the settled cycle-to-cycle spread
    floor = max(3 * np.std(delays[-SETTLED_CYCLES:]), 0.05e-12)
    usable = np.flatnonzero(walk > 4 * floor)
    if len(usable) < 3:
        return 0.0, walk[0]
    usable = usable[usable <= usable[-1]]
    slope, _ = np.polyfit(starts[usable], np.log(walk[usable]), 1)
    if slope >= 0:
        raise BenchError("the delay does not settle")
    return -1 / slope, walk[0]


def main():
    try:
        corner = Corner()
        runs = {}
        for label, vdd in (("nominal", corner.vdd), ("low", corner.vdd - SUPPLY_STEP), ("high", corner.vdd + SUPPLY_STEP)):
            folder = ngspice(corner.dir / label, "refbuf", deck(corner, vdd))
            runs[label] = edges(folder)
        folder = ngspice(corner.dir / "ripple", "refbuf", deck(corner, corner.vdd, ripple=True))
        starts, delays, _, rails, _ = edges(folder)
    except (BenchError, SimulationError, measure.MeasureError) as error:
        print(f"refbuf bench failed: {error}", file=sys.stderr)
        return 1

    settled = {label: np.mean(run[1][-SETTLED_CYCLES:]) for label, run in runs.items()}
    static = (settled["high"] - settled["low"]) / (2 * SUPPLY_STEP)

    # ripple fit after five settling time constants of the nominal run
    tau, walk = time_constant(runs["nominal"][0], runs["nominal"][1])
    late = starts >= max(6 * tau, RIPPLE_STOP - 100e-9)
    dynamic = np.polyfit(rails[late], delays[late], 1)[0]

    skew = runs["nominal"][2][-SETTLED_CYCLES:]
    print(f"refbuf bench at {corner.name} (schematic), loads sspd, tspc_div4, pfd_cp and wires")
    print(f"  settled delay at {corner.vdd - SUPPLY_STEP:.2f}, {corner.vdd:.2f} and {corner.vdd + SUPPLY_STEP:.2f} V: "
          + ", ".join(f"{settled[label] * 1e12:.1f} ps" for label in ("low", "nominal", "high")))
    print(f"  static pushing {static * 1e12:.1f} ps/V, with {RIPPLE * 1e3:.0f} mV of {RIPPLE_HZ / 1e6:.0f} MHz "
          f"ripple {dynamic * 1e12:.1f} ps/V over {int(np.sum(late))} edges")
    print(f"  delay walk from the operating point {walk * 1e12:.1f} ps at the first edge, "
          f"time constant {tau * 1e9:.2f} ns")
    print(f"  ck fall to ckb rise {np.mean(skew) * 1e12:.2f} ps, refbuf current {runs['nominal'][4] * 1e3:.3f} mA")
    print(f"delay_ps = {settled['nominal'] * 1e12:.2f}")
    # the worse of the two pushing figures
    print(f"pushing_ps_v = {max(static, dynamic, key=abs) * 1e12:.1f}")
    print(f"pushing_static_ps_v = {static * 1e12:.1f}")
    print(f"pushing_ripple_ps_v = {dynamic * 1e12:.1f}")
    print(f"settle_ns = {tau * 1e9:.2f}")
    print(f"skew_ps = {np.mean(skew) * 1e12:.2f}")
    print(f"current_ma = {runs['nominal'][4] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
