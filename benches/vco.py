#!/usr/bin/env python3
"""Oscillator bench: the vco beside its bias cell, every band over the tuning window."""
import math
import pathlib
import sys

import numpy as np

import measure
from spice import Corner, BenchError, SimulationError, control, kicks, logic_source, ngspice

CODES = range(16)
TARGET = 8.0e9
BAND_LOW, BAND_HIGH = 7.8, 8.2
WINDOW_MARGIN = 0.3
KV_STEP = 0.05
PUSH_STEP = 0.06

# tune timing: the first point holds until the oscillator is up, every later point settles then counts
START = 12e-9
DWELL = 6e-9
COUNT = 3e-9
STARTED = 0.1

# tank loads per node as cap_cmim (fF): sampler, both vco_buf inputs and their wires
LOADS = {
    "sampler": 8.0,
    "wire_sampler": 8.0,
    "buffer_inject": 33.0,
    "wire_inject": 9.5,
    "buffer_helper": 33.0,
    "wire_helper": 9.5,
}


def cmim_side(c_ff):
    """Side of a square cap_cmim of c_ff, from 1.5 fF/um2 and 0.04 fF/um of edge."""
    return (-0.16 + math.sqrt(0.16 ** 2 + 6.0 * c_ff)) / 3.0


def ports(netlist, cell):
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise BenchError(f"{netlist} holds no subcircuit {cell}")


def schedule(tunes):
    """Piecewise-linear tune and the counting window of each point."""
    points = [(0.0, tunes[0])]
    windows = [(START - COUNT, START)]
    end = START
    for tune in tunes[1:]:
        points += [(end, points[-1][1]), (end + 100e-12, tune)]
        end += DWELL
        windows.append((end - COUNT, end))
    return points, windows, end


def body(corner, title, vdd, bands, tune):
    """The bias cell and the oscillator with its tank loads, each on its own supply; bands and tune are
    the lines that drive b0 to b3 and vt."""
    nets = {"vdd": "vdd_vco", "vss": "vss", "vbn": "vbn", "vpg": "vpg", "vvar": "vvar", "vt": "vt",
            "tp": "tp", "tn": "tn"}
    nets.update({f"b{k}": f"b{k}" for k in range(4)})
    bias = {"vdd": "vdd_bias"}
    lines = [
        title,
        corner.includes(),
        "",
        "* supplies, split to read the current of each cell",
        "vss vss 0 0",
        f"vsupply vdd_vco 0 {vdd}",
        f"vsupplybias vdd_bias 0 {vdd}",
        logic_source("en", "en", 1, vdd).strip(),
        *bands,
        "",
        "xbias " + " ".join(bias.get(port, port) for port in ports(corner.netlist, "bias")) + " bias",
        "xvco " + " ".join(nets[port] for port in ports(corner.netlist, "vco")) + " vco",
        "xcoil tp tn vss coil_vco",
        "",
        *tune,
        "",
        "* tank loads",
    ]
    for name, c_ff in LOADS.items():
        side = cmim_side(c_ff)
        for node in ("tp", "tn"):
            lines.append(f"xc{name}_{node} {node} vss cap_cmim w={side:.4f}u l={side:.4f}u m=1")
    lines += ["", kicks([("tp", 10e-15)])]
    return "\n".join(lines)


def deck(corner, code, tunes, vdd):
    points, _, stop = schedule(tunes)
    bands = [logic_source(f"b{k}", f"b{k}", (code >> k) & 1, vdd).strip() for k in range(4)]
    tune = ["* tune",
            "vtune vtsrc 0 pwl(" + " ".join(f"{time:.4g} {value:.4f}" for time, value in points) + ")",
            "rtune vtsrc vt 100",
            "ctune vt vss 1.5p"]
    waves = ["v(tp)", "v(tn)", "v(xvco.vtail)", "i(vsupply)", "i(vsupplybias)"]
    return body(corner, f"* kerfclk vco band {code}", vdd, bands, tune) + control(waves, stop)


def run(corner, name, code, tunes, vdd):
    folder = corner.dir / name
    try:
        ngspice(folder, name, deck(corner, code, tunes, vdd))
    except SimulationError as error:
        raise BenchError(str(error)) from None
    waves = measure.read_wrdata(folder / "waves.txt")
    time = waves["time"]
    tank = waves["v(tp)"] - waves["v(tn)"]
    _, windows, _ = schedule(tunes)
    figures = []
    for tune, (begin, end) in zip(tunes, windows):
        inside = (time >= begin) & (time <= end)
        amplitude = (tank[inside].max() - tank[inside].min()) / 2
        if amplitude < STARTED:
            raise BenchError(f"{name} at vt = {tune:.3f} V: {amplitude:.3f} V of amplitude, the oscillator did not start")
        try:
            frequency = measure.frequency(time, tank, begin, end)
            half = (begin + end) / 2
            early, late = measure.frequency(time, tank, begin, half), measure.frequency(time, tank, half, end)
        except measure.MeasureError as error:
            raise BenchError(f"{name} at vt = {tune:.3f} V: {error}") from None
        if abs(early - late) > 2e-3 * frequency:
            raise BenchError(f"{name} at vt = {tune:.3f} V: frequency not settled "
                             f"({early / 1e9:.4f} then {late / 1e9:.4f} GHz)")
        current = -np.mean(waves["i(vsupply)"][inside])
        bias_current = -np.mean(waves["i(vsupplybias)"][inside])
        figures.append(dict(tune=tune, frequency=frequency, amplitude=amplitude,
                            vtail=float(np.mean(waves["v(xvco.vtail)"][inside])),
                            current=current, bias_current=bias_current))
    return figures


def reach(curves, tunes):
    """Lowest and highest frequency reached: the last band at the low end of the window, band 0 at the high end."""
    low, _, high = tunes
    try:
        return curves[CODES[-1]][low], curves[CODES[0]][high]
    except KeyError as error:
        raise BenchError(f"the tuning curves lack {error}") from None


def overlap(curves, tunes):
    """Smallest overlap of adjacent bands that touch the required range, in steps between band centres."""
    low, mid, high = tunes
    mean_step = (curves[0][mid] - curves[15][mid]) / 15
    worst = None
    for code in range(15):
        upper, lower = curves[code], curves[code + 1]
        touches = any(curve[low] <= BAND_HIGH * 1e9 and curve[high] >= BAND_LOW * 1e9 for curve in (upper, lower))
        if not touches:
            continue
        step = upper[mid] - lower[mid]

        # a band above its lower neighbour breaks the search, so it counts as its own negative step
        if step <= 0 or mean_step <= 0:
            value = step / abs(mean_step)
            print(f"band {code + 1} is not below band {code} at mid-window")
        else:
            value = (lower[high] - upper[low]) / step
        worst = value if worst is None else min(worst, value)
    if worst is None:
        raise BenchError(f"no band touches {BAND_LOW} to {BAND_HIGH} GHz")
    return worst


def main():
    try:
        corner = Corner()
        vdd = corner.vdd
        low, mid, high = WINDOW_MARGIN, round(vdd / 2, 4), round(vdd - WINDOW_MARGIN, 4)
        tunes = (low, mid, high)

        # every band, starting at the low end of the window
        curves, rows = {}, []
        for code in CODES:
            figures = run(corner, f"band_{code:02d}", code, tunes, vdd)
            curves[code] = {point["tune"]: point["frequency"] for point in figures}
            rows += [(code, point) for point in figures]

        # lock band: gain around mid-window, then the same point on a raised supply
        nearest = min(CODES, key=lambda code: abs(curves[code][mid] - TARGET))
        gain_tunes = (mid, mid - KV_STEP, mid + KV_STEP)
        gain = run(corner, "lock", nearest, gain_tunes, vdd)
        pushed = run(corner, "lock_pushed", nearest, gain_tunes, vdd + PUSH_STEP)
        kv = (gain[2]["frequency"] - gain[1]["frequency"]) / (2 * KV_STEP)
        pushing = (pushed[0]["frequency"] - gain[0]["frequency"]) / PUSH_STEP
        lock = gain[0]
        kv_low = (curves[nearest][mid] - curves[nearest][low]) / (mid - low)
        kv_high = (curves[nearest][high] - curves[nearest][mid]) / (high - mid)

        lowest, highest = reach(curves, tunes)
        spread = overlap(curves, tunes)
    except (BenchError, measure.MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1

    with open(corner.dir / "vco_curves.csv", "w") as handle:
        handle.write("code,vt_v,f_ghz,amp_v,vtail_v,i_vco_ma,i_bias_ma\n")
        for code, point in rows:
            handle.write(f"{code},{point['tune']:.4f},{point['frequency'] / 1e9:.6f},{point['amplitude']:.4f},"
                         f"{point['vtail']:.4f},{point['current'] * 1e3:.4f},{point['bias_current'] * 1e3:.4f}\n")

    print(f"lock band (nearest {TARGET / 1e9:.1f} GHz at vt = {mid} V): code {nearest}, "
          f"{lock['frequency'] / 1e9:.4f} GHz")
    print(f"f_lo_ghz = {lowest / 1e9:.4f}")
    print(f"f_hi_ghz = {highest / 1e9:.4f}")
    print(f"overlap_codes = {spread:.3f}")
    print(f"kv_mhz_v = {kv / 1e6:.1f}")
    print(f"kv_low_mhz_v = {kv_low / 1e6:.1f}")
    print(f"kv_high_mhz_v = {kv_high / 1e6:.1f}")
    print(f"pushing_mhz_v = {pushing / 1e6:.2f}")
    print(f"vtail_v = {lock['vtail']:.4f}")
    print(f"amplitude_v = {lock['amplitude']:.4f}")
    print(f"i_vco_ma = {lock['current'] * 1e3:.3f}")
    print(f"i_bias_ma = {lock['bias_current'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
