#!/usr/bin/env python3
"""Oscillator bench: every band's frequency over the tuning window, from transients."""
import concurrent.futures
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import spice  # noqa: E402

COIL = os.path.join(ROOT, "spice", "coil.sp")
PORTS = ["vdd", "vss", "vbn", "vt", "b0", "b1", "b2", "b3", "tp", "tn"]
CODES = range(16)
BAND_LOW, BAND_HIGH = 7.8, 8.2
WINDOW_MARGIN = 0.3
KV_STEP = 0.05

# transient timing
STEP = 2.5e-12
SETTLE = 12e-9
STOP = 18e-9

# tank loads per node, cap_cmim stand-ins (fF)
LOADS = {
    "sampler": 8.0,
    "wire_sampler": 8.0,
    "buffer_inject": 33.0,
    "wire_inject": 9.5,
    "buffer_helper": 33.0,
    "wire_helper": 9.5,
}



class BenchError(Exception):
    pass


def cmim_side(c_ff):
    """Side of a square cap_cmim of c_ff, from 1.5 fF/um2 and 0.04 fF/um of edge."""
    return (-0.16 + np.sqrt(0.16 ** 2 + 6.0 * c_ff)) / 3.0


def vco_ports(netlist):
    text = open(netlist).read()
    match = re.search(r"^\.subckt\s+vco\s+(.*?)$((?:\n\+.*$)*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"no .subckt vco in {netlist}")
    words = (match.group(1) + " " + match.group(2).replace("+", " ")).split()
    ports = [w.lower() for w in words if "=" not in w]
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"vco ports {ports} differ from {PORTS}")
    return ports


def deck(code, tunes, header, netlist, ports, vdd, folder, tag):
    bits = [(code >> k) & 1 for k in range(4)]
    nets = {"vdd": "vdd", "vss": "0", "vbn": "vbn", "vt": "vt", "tp": "tp", "tn": "tn"}
    nets.update({f"b{k}": f"b{k}" for k in range(4)})
    lines = [
        f"* kerfclk vco band {code}",
        f".include {header}",
        f".include {netlist}",
        f".include {COIL}",
        ".options method=trap",
        "",
        "* supply, bias and code",
        "vsupply vdd 0 {vdd}",
        "ibias vdd vbn 40u",
        "xbias vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1",
    ]
    lines += [f"vb{k} b{k}src 0 {{{bits[k]}*vdd}}\nrb{k} b{k}src b{k} 1k" for k in range(4)]
    lines += [
        "",
        "* tune through the ripple pole of the loop filter",
        f"vtune vtsrc 0 {tunes[0]}",
        "rtune vtsrc vt 1k",
        "ctune vt 0 1.5p",
        "",
        "xvco " + " ".join(nets[p] for p in ports) + " vco",
        "xcoil tp tn 0 coil_vco",
        "",
        "* tank loads",
    ]
    for name, c_ff in LOADS.items():
        side = cmim_side(c_ff)
        for node in ("tp", "tn"):
            lines.append(f"xc{name}_{node} {node} 0 cap_cmim w={side:.4f}u l={side:.4f}u m=1")
    lines += [
        "",
        "* start-up kick",
        "ikick tn tp pulse(0 1m 20p 10p 10p 50p 1)",
        "",
        ".save v(tp) v(tn)",
        ".control",
        "set wr_singlescale",
    ]
    for index, tune in enumerate(tunes):
        lines += [
            f"alter vtune dc = {tune:.4f}",
            f"tran {STEP:g} {STOP:g} {SETTLE:g} {STEP:g}",
            f"wrdata {folder}/{tag}_{code}_{index}.txt v(tp) v(tn)",
        ]
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def run_band(code, tunes, header, netlist, ports, vdd, folder, tag="band"):
    name = f"{tag}_{code}"
    for index in range(len(tunes)):
        path = os.path.join(folder, f"{tag}_{code}_{index}.txt")
        if os.path.exists(path):
            os.remove(path)
    try:
        spice.ngspice(folder, name, deck(code, tunes, header, netlist, ports, vdd, folder, tag))
    except spice.SimulationError as error:
        raise BenchError(f"band {code}: {error}") from None
    figures = []
    for index, tune in enumerate(tunes):
        path = os.path.join(folder, f"{tag}_{code}_{index}.txt")
        if not os.path.exists(path):
            raise BenchError(f"band {code} at vt = {tune:.3f} V wrote no waveform")
        frequency, amplitude = measure(np.loadtxt(path, ndmin=2), f"band {code} at vt = {tune:.3f} V")
        figures.append((tune, frequency, amplitude))
    return code, figures


def measure(data, what):
    """Frequency from rising zero crossings of tp - tn and the mean differential peak."""
    if data.shape[1] < 3 or data.shape[0] < 100:
        raise BenchError(f"{what}: waveform too short")
    time = data[:, 0]
    diff = data[:, 1] - data[:, 2]
    rising = np.nonzero((diff[:-1] < 0) & (diff[1:] >= 0))[0]
    if len(rising) < 20:
        raise BenchError(f"{what}: {len(rising)} cycles, the oscillator did not run")
    crossings = time[rising] - diff[rising] * (time[rising + 1] - time[rising]) / (diff[rising + 1] - diff[rising])
    periods = np.diff(crossings)
    if periods.max() > 1.02 * periods.min():
        raise BenchError(f"{what}: period not settled ({periods.min() * 1e12:.2f} to {periods.max() * 1e12:.2f} ps)")
    frequency = (len(crossings) - 1) / (crossings[-1] - crossings[0])

    peaks = [diff[a:b].max() - diff[a:b].min() for a, b in zip(rising[:-1], rising[1:])]
    half = len(peaks) // 2
    early, late = np.mean(peaks[:half]), np.mean(peaks[half:])
    if abs(early - late) > 0.02 * late:
        raise BenchError(f"{what}: amplitude not settled ({early / 2:.3f} V then {late / 2:.3f} V)")
    return frequency, late / 2


def overlap(curves, tunes):
    """Smallest overlap of adjacent bands that touch the required range, in steps between band centres."""
    low, mid, high = tunes
    worst = None
    for code in range(15):
        upper, lower = curves[code], curves[code + 1]
        touches = any(curve[low] <= BAND_HIGH * 1e9 and curve[high] >= BAND_LOW * 1e9 for curve in (upper, lower))
        if not touches:
            continue
        step = upper[mid] - lower[mid]
        if step <= 0:
            raise BenchError(f"band {code + 1} is not below band {code} at mid-window")
        value = (lower[high] - upper[low]) / step
        worst = value if worst is None else min(worst, value)
    if worst is None:
        raise BenchError(f"no band touches {BAND_LOW} to {BAND_HIGH} GHz")
    return worst


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"vco bench: environment incomplete ({error})", file=sys.stderr)
        return 2
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    os.makedirs(folder, exist_ok=True)

    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    mid = round((low + high) / 2, 4)
    tunes = (low, mid, high)
    try:
        ports = vco_ports(netlist)

        # every band at three tune points
        curves, amplitudes = {}, {}
        with concurrent.futures.ThreadPoolExecutor(spice.JOBS) as pool:
            jobs = [pool.submit(run_band, code, tunes, header, netlist, ports, vdd, folder) for code in CODES]
            for job in concurrent.futures.as_completed(jobs):
                code, figures = job.result()
                curves[code] = {tune: frequency for tune, frequency, _ in figures}
                amplitudes[code] = {tune: amplitude for tune, _, amplitude in figures}

        # gain around mid-window in the band nearest 8.0 GHz
        nearest = min(CODES, key=lambda code: abs(curves[code][mid] - 8.0e9))
        side = (mid - KV_STEP, mid + KV_STEP)
        _, figures = run_band(nearest, side, header, netlist, ports, vdd, folder, "gain")
        gain = (figures[1][1] - figures[0][1]) / (side[1] - side[0])

        spread = overlap(curves, tunes)
    except BenchError as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "vco_curves.csv"), "w") as handle:
        handle.write("code,vt_v,f_ghz,amp_v\n")
        for code in CODES:
            for tune in sorted(curves[code]):
                handle.write(f"{code},{tune:.4f},{curves[code][tune] / 1e9:.6f},{amplitudes[code][tune]:.4f}\n")
        for tune, frequency, amplitude in figures:
            handle.write(f"{nearest},{tune:.4f},{frequency / 1e9:.6f},{amplitude:.4f}\n")

    print(f"band nearest 8.0 GHz at mid-window: code {nearest}")
    print(f"f_lo_ghz = {curves[15][low] / 1e9:.4f}")
    print(f"f_hi_ghz = {curves[0][high] / 1e9:.4f}")
    print(f"overlap_codes = {spread:.3f}")
    print(f"kv_mhz_per_v = {gain / 1e6:.1f}")
    print(f"amp_v = {amplitudes[nearest][mid]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
