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

# Point timing: the first point holds until the oscillator is up, then every point settles and counts
# over the end of its hold. A band switch also takes vt from the high end of the window back to the low
# end, which settles slower than a tune step: with 6 ns the switch from band 7 to 8 still moved 20 MHz
# inside its window at typ and -40 C, so a band switch holds 9 ns. b3 drives the largest part of the
# bank through the same 1 kohm and turns on last, and at slow and -40 C the switch from band 7 to 8
# moved 14.7 MHz (97 % of the check) after 9 ns, so a switch that turns b3 on holds 15 ns.
START = 12e-9
DWELL = 6e-9
BAND_DWELL = 9e-9
TOP_DWELL = 15e-9
COUNT = 3e-9
EDGE = 100e-12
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


def sweep(tunes):
    """(code, vt) of every point of the band sweep: each band in turn over the tune points."""
    return [(code, tune) for code in CODES for tune in tunes]


def hold(before, after):
    """Hold of the (code, vt) point after before."""
    if after[0] == before[0]:
        return DWELL
    if after[0] & 8 and not before[0] & 8:
        return TOP_DWELL
    return BAND_DWELL


def schedule(steps):
    """Counting window of each (code, vt) point in one transient."""
    ends = [START]
    for before, after in zip(steps, steps[1:]):
        ends.append(ends[-1] + hold(before, after))
    return [(end - COUNT, end) for end in ends]


def stepped_source(name, node, levels, ends, resistor):
    """Drive of node that holds each point's level until that point's end, then steps to the next."""
    points = [(0.0, levels[0])]
    for end, before, after in zip(ends, levels, levels[1:]):
        if after != before:
            points += [(end, before), (end + EDGE, after)]
    wave = " ".join(f"{time:.4g} {value:.4f}" for time, value in points)
    return f"v{name} {node}_drive 0 pwl({wave})\nr{name} {node}_drive {node} {resistor}"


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


def deck(corner, title, steps, vdd):
    ends = [end for _, end in schedule(steps)]
    bands = [stepped_source(f"b{bit}", f"b{bit}", [((code >> bit) & 1) * vdd for code, _ in steps], ends, "1k")
             for bit in range(4)]
    tune = ["* tune",
            stepped_source("tune", "vt", [tune for _, tune in steps], ends, "100"),
            "ctune vt vss 1.5p"]
    waves = ["v(tp)", "v(tn)", "v(xvco.vtail)", "i(vsupply)", "i(vsupplybias)"]
    return body(corner, title, vdd, bands, tune) + control(waves, ends[-1])


def measure_points(waves, steps, name):
    """Frequency, amplitude, vtail and both supply currents over the counting window of every point."""
    time = waves["time"]
    tank = waves["v(tp)"] - waves["v(tn)"]
    figures = []
    for (code, tune), (begin, end) in zip(steps, schedule(steps)):
        where = f"{name} at band {code}, vt = {tune:.3f} V"
        inside = (time >= begin) & (time <= end)
        if not inside.any():
            raise BenchError(f"{where}: no samples in {begin:.4g} to {end:.4g} s")
        amplitude = (tank[inside].max() - tank[inside].min()) / 2
        if amplitude < STARTED:
            raise BenchError(f"{where}: {amplitude:.3f} V of amplitude, the oscillator did not start")
        try:
            frequency = measure.frequency(time, tank, begin, end)
            half = (begin + end) / 2
            early, late = measure.frequency(time, tank, begin, half), measure.frequency(time, tank, half, end)
        except measure.MeasureError as error:
            raise BenchError(f"{where}: {error}") from None
        if abs(early - late) > 2e-3 * frequency:
            raise BenchError(f"{where}: frequency not settled ({early / 1e9:.4f} then {late / 1e9:.4f} GHz)")
        current = -np.mean(waves["i(vsupply)"][inside])
        bias_current = -np.mean(waves["i(vsupplybias)"][inside])
        figures.append(dict(code=code, tune=tune, frequency=frequency, amplitude=amplitude,
                            vtail=float(np.mean(waves["v(xvco.vtail)"][inside])),
                            current=current, bias_current=bias_current))
    return figures


def run(corner, name, title, steps, vdd):
    folder = corner.dir / name
    try:
        ngspice(folder, name, deck(corner, title, steps, vdd))
    except SimulationError as error:
        raise BenchError(str(error)) from None
    return measure_points(measure.read_wrdata(folder / "waves.txt"), steps, name)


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

        # every band in one transient, each from the low end of the window up
        curves, rows = {}, []
        for point in run(corner, "sweep", "* kerfclk vco bands", sweep(tunes), vdd):
            curves.setdefault(point["code"], {})[point["tune"]] = point["frequency"]
            rows.append((point["code"], point))

        # lock band: gain around mid-window, then mid-window alone on a raised supply
        nearest = min(CODES, key=lambda code: abs(curves[code][mid] - TARGET))
        gain_steps = [(nearest, tune) for tune in (mid, mid - KV_STEP, mid + KV_STEP)]
        gain = run(corner, "lock", f"* kerfclk vco band {nearest}", gain_steps, vdd)
        pushed = run(corner, "lock_pushed", f"* kerfclk vco band {nearest} pushed", gain_steps[:1], vdd + PUSH_STEP)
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
