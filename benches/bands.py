#!/usr/bin/env python3
"""Band-step bench: the vco beside its bias cell at mid-window, every band code in one transient."""
import sys

import numpy as np

import measure
from spice import BenchError, Corner, SimulationError, control, ngspice
from vco import CODES, STARTED, body

BITS = 4
EDGE = 100e-12
SETTLED = 2e-3

# Every code holds 10 ns and counts over its last 3 ns. The step from code 7 to 8, where all four bits
# change, is the slowest, and its frequency takes about 5 ns (6.5 ns at slow) to come within 1 MHz.
# Code 0 holds 24 ns, because after start-up the frequency still falls with a 4.4 ns time constant and
# stands 4 MHz high at 12 ns.
FIRST = 24e-9
DWELL = 10e-9
COUNT = 3e-9


def step_ratio(frequencies):
    """Smallest fall from one band code to the next, as a share of the mean fall over all codes.

    A code whose band lies above the one before it gives a negative step, and the figure goes negative.
    """
    values = np.asarray(frequencies, dtype=float)
    if values.shape != (len(CODES),):
        raise measure.MeasureError(f"{len(CODES)} band frequencies are needed, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"band {int(np.argmax(~np.isfinite(values)))} has a non-finite frequency")
    steps = values[:-1] - values[1:]
    mean_step = (values[0] - values[-1]) / (len(values) - 1)
    if mean_step == 0:
        raise measure.MeasureError("the first and last bands have the same frequency, so there is no mean step")
    return float(np.min(steps) / abs(mean_step))


def schedule():
    """Hold end of every code."""
    return [FIRST + index * DWELL for index in range(len(CODES))]


def band_source(bit, vdd):
    """Drive of one band input that follows the codes in order, with the usual 1 kohm into the pin."""
    level = [((code >> bit) & 1) * vdd for code in CODES]
    points = [(0.0, level[0])]
    for end, before, after in zip(schedule(), level, level[1:]):
        if after != before:
            points += [(end, before), (end + EDGE, after)]
    wave = " ".join(f"{time:.4g} {value:.4f}" for time, value in points)
    return f"vb{bit} b{bit}_drive 0 pwl({wave})\nrb{bit} b{bit}_drive b{bit} 1k"


def deck(corner, vdd):
    tune = ["* tune held at mid-window through the vco bench's filter",
            f"vtune vtsrc 0 {round(vdd / 2, 4)}",
            "rtune vtsrc vt 100",
            "ctune vt vss 1.5p"]
    bands = [band_source(bit, vdd) for bit in range(BITS)]
    return body(corner, "* kerfclk vco band steps", vdd, bands, tune) + control(["v(tp)", "v(tn)"], schedule()[-1])


def measure_bands(time, tank):
    """Frequency of every code over the end of its hold, each checked for amplitude and settling."""
    frequencies = []
    for code, end in zip(CODES, schedule()):
        begin, half = end - COUNT, end - COUNT / 2
        inside = (time >= begin) & (time <= end)
        amplitude = (tank[inside].max() - tank[inside].min()) / 2
        if amplitude < STARTED:
            raise BenchError(f"band {code}: {amplitude:.3f} V of amplitude, the oscillator is not running")
        try:
            frequency = measure.frequency(time, tank, begin, end)
            early, late = measure.frequency(time, tank, begin, half), measure.frequency(time, tank, half, end)
        except measure.MeasureError as error:
            raise BenchError(f"band {code}: {error}") from None
        if abs(early - late) > SETTLED * frequency:
            raise BenchError(f"band {code}: frequency not settled ({early / 1e9:.4f} then {late / 1e9:.4f} GHz)")
        frequencies.append(frequency)
    return frequencies


def main():
    try:
        corner = Corner()
        folder = corner.dir / "bands"
        try:
            ngspice(folder, "bands", deck(corner, corner.vdd))
        except SimulationError as error:
            raise BenchError(str(error)) from None
        waves = measure.read_wrdata(folder / "waves.txt")
        frequencies = measure_bands(waves["time"], waves["v(tp)"] - waves["v(tn)"])
        ratio = step_ratio(frequencies)
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"bands bench failed: {error}", file=sys.stderr)
        return 1

    print(f"run bands ({corner.name}, schematic): vt = {round(corner.vdd / 2, 4)} V, GHz by code "
          + " ".join(f"{frequency / 1e9:.4f}" for frequency in frequencies))
    steps = np.diff(frequencies)
    print("steps by code (MHz): " + " ".join(f"{-step / 1e6:.1f}" for step in steps))
    print(f"step_ratio = {ratio:.3f}")
    print(f"mean_step_mhz = {(frequencies[0] - frequencies[-1]) / (len(CODES) - 1) / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
