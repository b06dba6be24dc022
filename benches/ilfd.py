#!/usr/bin/env python3
"""ILFD bench: tank code trimmed by the logic's rule, then the lock edges by transient injection sweeps."""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

import measure  # noqa: E402
from spice import CPU_SECONDS, BenchError, Corner, SimulationError, control, kicks, ngspice  # noqa: E402

F_TARGET = 8.0e9
CODES = range(8)
PORTS = ["vdd", "vss", "inj", "vig", "k0", "k1", "k2", "gp", "gn", "dp", "dn"]

# tank stand-in: the oscillator's differential peak at each corner, and its common mode
TANK_AMPLITUDE = {"typ": 0.75, "slow": 0.62, "fast": 0.80}
TANK_CM = 0.495
# source resistance of the stand-in, well below the buffer's coupled input at 8 GHz
TANK_RESISTANCE = 50.0

# the ADC clock input, 100 fF of cap_cmim per side
ADC_SIDE_UM = 8.112

# staircase timing: the core starts and locks in the first step, every step is settled before its window
FIRST_STEP = 16e-9
DWELL = 6e-9
WINDOW = 3e-9

# lock criteria
# A divider held at exactly two drifts by nothing once settled. One step outside the edge the
# phase slips at least (step x 4 GHz) x window, 0.25 % x 4 GHz x 3 ns = 7.5 ps, so 2 ps separates the two.
DRIFT_LIMIT = 2e-12
# below 0.1 V differential peak cml_buf and the monitor divider no longer switch cleanly
SWING_MIN = 0.1

# trim: codes whose free-running frequency lies this near 4.0 GHz are tried, each stepped out from
# 8.0 GHz in both directions, since a code whose lock range is centred near 8.0 GHz must lock there
TRIM_SPAN = 0.03
TRIM_STEP = 0.01
TRIM_REACH = 0.04
# free-running runs, code by code in one transient
FREE_DWELL = 8e-9
FREE_WINDOW = 3e-9
# fine edges of the chosen code, walked out from 8.0 GHz to one coarse step past the coarse edge
EDGE_STEP = 0.0025


def cell_ports(netlist, cell):
    text = netlist.read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$((?:\n\+.*$)*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"{netlist} has no subcircuit {cell}")
    words = (match.group(1) + " " + match.group(2).replace("+", " ")).split()
    return [word.lower() for word in words if "=" not in word]


def top_loads():
    """Wire capacitors of the top level's nets and the dummy gates on injd, as spice/kerfclk.sp has them."""
    wires = {}
    for line in (ROOT / "spice" / "wires.sp").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw_"):
            wires[words[1]] = words[3]
    dummies = [line for line in (ROOT / "spice" / "kerfclk.sp").read_text().splitlines()
               if line.lower().startswith("xinjdum")]
    if not dummies:
        raise BenchError("spice/kerfclk.sp has no dummy gates on injd")
    return wires, dummies


def phase_source(segments):
    """PWL phase in cycles of a staircase of (frequency, duration), continuous at every step."""
    points, time, phase = ["0 0"], 0.0, 0.0
    for frequency, duration in segments:
        time += duration
        phase += frequency * duration
        points.append(f"{time:.6e} {phase:.6f}")
    return "vphase phase 0 pwl(" + " ".join(points) + ")\n"


def code_sources(schedule, vdd):
    """k0..k2 from a list of (code, duration); each bit moves with a 20 ps edge between steps."""
    lines = []
    for bit in range(3):
        points, time = [], 0.0
        for index, (code, duration) in enumerate(schedule):
            level = vdd * (code >> bit & 1)
            points.append(f"{time + (20e-12 if index else 0):.6e} {level}")
            time += duration
            points.append(f"{time:.6e} {level}")
        lines.append(f"vk{bit} k{bit}_drive 0 pwl(" + " ".join(points) + f")\nrk{bit} k{bit}_drive k{bit} 1k")
    return "\n".join(lines) + "\n"


def deck(corner, title, segments, codes, amplitude):
    wires, dummies = top_loads()
    stop = sum(duration for _, duration in segments)
    loads = "\n".join(f"cw_{net} {net} vss {wires[net]}" for net in
                      ("tp", "tn", "inj", "injd", "gp", "gn", "dp", "dn", "outp", "outn", "mp", "mn", "tap_o",
                       "vbn", "vcm"))
    waves = ["v(dp)", "v(dn)", "v(phase)", "v(tap_o)", "i(vdd)", "i(vddilfd)", "v(gp)", "v(vtap)", "v(xilfd.ig)"]
    return f"""* kerfclk ilfd bench: {title}
{corner.includes()}

* supply and bias
vdd vdd 0 {corner.vdd}
vddilfd vddilfd 0 {corner.vdd}
vss vss 0 0
ven en 0 {corner.vdd}
xbias vdd vss en vbn vbp vcm vmid vpg vvar vtap vig bias

* tank stand-in into the injection buffer
{phase_source(segments)}btp tp_drive 0 v = {TANK_CM} + {amplitude / 2} * sin(6.283185307179586 * v(phase))
btn tn_drive 0 v = {TANK_CM} - {amplitude / 2} * sin(6.283185307179586 * v(phase))
rtp tp_drive tp {TANK_RESISTANCE / 2}
rtn tn_drive tn {TANK_RESISTANCE / 2}
xinjbuf vdd vss vbn vcm tp tn inj injd vco_buf
{chr(10).join(dummies)}

* divider, its coil and code
{code_sources(codes, corner.vdd)}xilfd vddilfd vss inj vig k0 k1 k2 gp gn dp dn ilfd
xcoil gp gn vtap vss coil_ilfd

* output buffer into the ADC clock input, monitor divider
xoutbuf vdd vss vbn vcm dp dn outp outn cml_buf
xadcp outp vss cap_cmim w={ADC_SIDE_UM}u l={ADC_SIDE_UM}u
xadcn outn vss cap_cmim w={ADC_SIDE_UM}u l={ADC_SIDE_UM}u
xmdiv vdd vss vbn vcm dp dn mp mn cml_div2
xtapo vdd vss mp mn tap_o tspc_div32

* wires as in the top level
{loads}

{kicks([("gp", 50e-15), ("mp", 10e-18)])}
{control(waves, stop)}"""


def simulate(corner, name, segments, codes, amplitude):
    folder = corner.dir / name
    try:
        ngspice(folder, "ilfd", deck(corner, name, segments, codes, amplitude))
    except SimulationError as error:
        raise BenchError(str(error)) from None
    return measure.read_wrdata(folder / "waves.txt")


def step_result(waves, start, stop):
    """Lock, output frequency and differential peak over the window [stop - WINDOW, stop] of one step."""
    time = waves["time"]
    output = waves["v(dp)"] - waves["v(dn)"]
    # the last step ends on the run's stop time, which ngspice may reach a rounding error short
    if stop > time[-1] + 1e-13 or stop - WINDOW < time[0]:
        raise measure.MeasureError(f"window ending at {stop:.4g} s lies outside the trace")
    stop = min(stop, time[-1])
    inside = (time >= stop - WINDOW) & (time <= stop)
    swing = 0.5 * (output[inside].max() - output[inside].min())
    if swing < SWING_MIN:
        return {"lock": False, "swing": swing, "frequency": 0.0, "drift": float("inf")}
    rising = measure.crossings(time, output, 0.0, +1)
    rising = rising[(rising >= stop - WINDOW) & (rising <= stop)]
    if len(rising) < 4:
        return {"lock": False, "swing": swing, "frequency": 0.0, "drift": float("inf")}
    phase = np.interp(rising, time, waves["v(phase)"])
    cycles = len(rising) - 1
    injected = phase[-1] - phase[0]
    period = (rising[-1] - rising[0]) / injected if injected > 0 else float("inf")
    drift = abs(injected - 2 * cycles) * period
    return {"lock": drift < DRIFT_LIMIT, "swing": swing, "frequency": cycles / (rising[-1] - rising[0]),
            "drift": drift}


def staircase(corner, name, code, frequencies, amplitude):
    """One transient stepping the injection through the frequencies; the result of every step."""
    durations = [FIRST_STEP] + [DWELL] * (len(frequencies) - 1)
    segments = list(zip(frequencies, durations))
    waves = simulate(corner, name, segments, [(code, sum(durations))], amplitude)
    results, stop = [], 0.0
    for frequency, duration in segments:
        stop += duration
        result = step_result(waves, stop - duration, stop)
        result["injected"] = frequency
        results.append(result)
    return results, waves


def free_running(corner, amplitude):
    """Every code's free-running frequency, the tank stand-in held at its common mode."""
    schedule = [(code, FREE_DWELL) for code in CODES]
    waves = simulate(corner, "free", [(0.0, FREE_DWELL * len(schedule))], schedule, 0.0)
    frequencies = []
    for index, code in enumerate(CODES):
        stop = FREE_DWELL * (index + 1)
        time = waves["time"]
        output = waves["v(dp)"] - waves["v(dn)"]
        inside = (time >= stop - FREE_WINDOW) & (time <= stop)
        if 0.5 * (output[inside].max() - output[inside].min()) < SWING_MIN:
            raise BenchError(f"code {code} does not oscillate free-running")
        frequencies.append(measure.frequency(time, output, stop - FREE_WINDOW, stop))
    return frequencies


def edges(results, centre):
    """Last locked frequency on either side of the centre, walking out from it, or None where the centre fails."""
    below = [result for result in results if result["injected"] <= centre]
    above = [result for result in results if result["injected"] >= centre]
    def last(side):
        locked = None
        for result in side:
            if not result["lock"]:
                break
            locked = result["injected"]
        return locked
    return last(sorted(below, key=lambda r: -r["injected"])), last(sorted(above, key=lambda r: r["injected"]))


def outward(centre, step, reach):
    count = int(round(reach / step))
    return [centre * (1 - step * index) for index in range(count + 1)], \
           [centre * (1 + step * index) for index in range(count + 1)]


def main():
    corner = Corner()
    ports = cell_ports(corner.netlist, "ilfd")
    if ports != PORTS:
        raise BenchError(f"ilfd ports {ports} differ from {PORTS}")
    if corner.name not in TANK_AMPLITUDE:
        raise BenchError(f"no tank amplitude for corner {corner.name}")
    amplitude = TANK_AMPLITUDE[corner.name]

    # free-running frequencies place each code's staircases
    free = free_running(corner, amplitude)
    for code in CODES:
        print(f"code {code}: free-running {free[code] / 1e9:.4f} GHz")

    # trim by the logic's rule: both edges of each code, the midpoint nearest 8.0 GHz wins
    trim = {}
    for code in CODES:
        if abs(2 * free[code] / F_TARGET - 1) > TRIM_SPAN:
            continue
        down, up = outward(F_TARGET, TRIM_STEP, TRIM_REACH)
        results = []
        for direction, frequencies in (("down", down), ("up", up)):
            steps, _ = staircase(corner, f"trim{code}{direction}", code, frequencies, amplitude)
            results += steps
        low, high = edges(results, F_TARGET)
        if low is None or high is None:
            print(f"code {code}: no lock at 8.0 GHz")
            continue
        trim[code] = (low, high)
        print(f"code {code}: locks {low / 1e9:.4f} to {high / 1e9:.4f} GHz in {TRIM_STEP:.0%} steps, "
              f"midpoint {(low + high) / 2e9:.4f} GHz")
    if not trim:
        raise BenchError("no code divides 8.0 GHz by two")
    code = min(trim, key=lambda candidate: abs(sum(trim[candidate]) / 2 - F_TARGET))

    # chosen code: fine staircases out from 8.0 GHz at the corner
    reach_low = 1 - trim[code][0] / F_TARGET + TRIM_STEP
    reach_high = trim[code][1] / F_TARGET - 1 + TRIM_STEP
    down = outward(F_TARGET, EDGE_STEP, reach_low)[0]
    up = outward(F_TARGET, EDGE_STEP, reach_high)[1]
    fine_down, waves = staircase(corner, "edgedown", code, down, amplitude)
    fine_up, _ = staircase(corner, "edgeup", code, up, amplitude)
    low, high = edges(fine_down + fine_up, F_TARGET)
    if low is None or high is None:
        raise BenchError(f"code {code} does not divide 8.0 GHz by two in its fine run")
    for side, last in (("below", down[-1]), ("above", up[-1])):
        if last in (low, high):
            print(f"note: still locked at the end of the {side} staircase, {last / 1e9:.4f} GHz")
    centre = fine_down[0]
    below_pct = 100 * (1 - low / F_TARGET)
    above_pct = 100 * (high / F_TARGET - 1)

    # swing, common mode and currents at 8.0 GHz, locked
    time = waves["time"]
    window = (time >= FIRST_STEP - WINDOW) & (time <= FIRST_STEP)
    drain = 0.5 * (waves["v(dp)"][window].max() - waves["v(dp)"][window].min())
    common = float(np.mean(0.5 * (waves["v(dp)"][window] + waves["v(dn)"][window])))
    ilfd_current = -float(np.mean(waves["i(vddilfd)"][window]))
    current = -float(np.mean(waves["i(vdd)"][window]))
    tap = float(np.mean(waves["v(vtap)"][window]))

    print(f"ilfd {corner.name}: code {code}, 8.0 GHz drift {centre['drift'] * 1e12:.2f} ps, "
          f"edges {low / 1e9:.4f} and {high / 1e9:.4f} GHz")
    print(f"cpu_s {sum(CPU_SECONDS.values()):.0f} over {len(CPU_SECONDS)} runs")
    print(f"code = {code}")
    print(f"below_pct = {below_pct:.2f}")
    print(f"above_pct = {above_pct:.2f}")
    print(f"drain_swing_v = {drain:.3f}")
    print(f"drain_cm_v = {common:.3f}")
    print(f"tap_v = {tap:.3f}")
    print(f"ilfd_ma = {ilfd_current * 1e3:.2f}")
    print(f"other_blocks_ma = {current * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"ilfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
