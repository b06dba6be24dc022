#!/usr/bin/env python3
"""Behavioural sampling loop in ngspice: settling, phase-step and loop-gain runs."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from measure import read_wrdata  # noqa: E402
from spice import SimulationError, ngspice  # noqa: E402

NOMINAL = {
    "f0_hz": 8.0e9, "kv_hz_per_v": 400e6, "k2": 0.0, "vt0": 0.6,
    "amp_v": 0.8, "gm_a_per_v": 0.94e-6, "duty": 0.5,
    "R": 20e3, "C1": 21e-12, "C2": 0.45e-12, "R3": 2e3, "C3": 0.5e-12,
    "f_ref": 250e6, "n": 32, "start_cycles": 0.25, "t_end": 3e-6,
}

EDGE = 10e-12
HOLD_CAP = 1e-12
SWITCH_ON = 100.0
MODELS = HERE.parent / "build" / "model"


def _params(params):
    merged = dict(NOMINAL)
    merged.update(params or {})
    unknown = set(merged) - set(NOMINAL)
    if unknown:
        raise ValueError("unknown model parameters: " + ", ".join(sorted(unknown)))
    if not 0 < merged["duty"] < 1:
        raise ValueError(f"duty must lie between 0 and 1, not {merged['duty']}")
    return merged


def lock_voltage(params):
    """vt where f(vt) = n f_ref, on the root nearest vt0."""
    p = _params(params)
    offset = p["f0_hz"] - p["n"] * p["f_ref"]
    kv, k2 = p["kv_hz_per_v"], p["k2"]
    if k2 == 0:
        return p["vt0"] - offset / kv
    discriminant = kv * kv - 4 * k2 * offset
    if discriminant < 0:
        raise ValueError("f(vt) never reaches n f_ref")
    return p["vt0"] - 2 * offset / (kv + math.copysign(math.sqrt(discriminant), kv))


def hand_loop_gain(params, freqs_hz):
    """Continuous-time loop gain from the parameters, without the sampling delay."""
    p = _params(params)
    s = 2j * np.pi * np.asarray(freqs_hz, dtype=float)
    kv = p["kv_hz_per_v"] + 2 * p["k2"] * (lock_voltage(p) - p["vt0"])
    kpd = p["gm_a_per_v"] * p["amp_v"] * p["duty"]
    ripple = 1 + s * p["R3"] * p["C3"]
    y_vc = s * p["C2"] + s * p["C1"] / (1 + s * p["R"] * p["C1"]) + s * p["C3"] / ripple
    return kpd / y_vc / ripple * 2 * np.pi * kv / s


def crossover(freqs_hz, gain):
    """Frequency where |gain| falls through 1, interpolated on log axes."""
    freqs_hz = np.asarray(freqs_hz, dtype=float)
    magnitude = np.log(np.abs(gain))
    below = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if len(below) == 0:
        raise ValueError("loop gain does not cross 1 inside the frequencies given")
    i = below[0]
    share = magnitude[i] / (magnitude[i] - magnitude[i + 1])
    return float(np.exp(np.log(freqs_hz[i]) + share * np.log(freqs_hz[i + 1] / freqs_hz[i])))


def _deck(p, title, phase0, t_end, waves, inject=None):
    period = 1 / p["f_ref"]
    hold = p["duty"] * period
    v_lock = lock_voltage(p)

    vco_input = "vt"
    injection = ""
    if inject:
        # series source between the filter and the oscillator input, for loop-gain runs
        vco_input = "vt_vco"
        # Schroeder phases keep the peak of the sum low, so the detector stays linear
        count = len(inject["freqs_hz"])
        tones = " + ".join(f"sin({2 * math.pi * f:.9e}*time + {math.pi * k * k / count:.6f})"
                           for k, f in enumerate(inject["freqs_hz"]))
        injection = f"b_inject vt_vco vt v = {inject['amplitude_v']:.6e}*({tones})\n"

    return f"""* kerfclk loop model: {title}

* reference clock, falling edge at every multiple of the reference period
v_ck ck 0 pulse(0 1 {hold - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {period - hold - EDGE:.6e} {period:.6e})

* oscillator
n_vco {vco_input} phase sample oscillator
.model oscillator vco f0={p['f0_hz']:.9e} kv={p['kv_hz_per_v']:.6e} k2={p['k2']:.6e} vt0={p['vt0']:.6f}
+ n={p['n']} fref={p['f_ref']:.9e} amp={p['amp_v']:.6e}
{injection}
* sampler, tracking while ck is high
s_track sample hold ck 0 track
.model track sw vt=0.5 vh=0 ron={SWITCH_ON} roff=1e12
c_hold hold 0 {HOLD_CAP:.3e}

* pump, driving vc only while holding
b_pump 0 vc i = {p['gm_a_per_v']:.6e} * v(hold) * (1 - v(ck))

* filter
n_lpf 0 vc vt filter
.model filter lpf r={p['R']:.6e} c1={p['C1']:.6e} c2={p['C2']:.6e} r3={p['R3']:.6e} c3={p['C3']:.6e}

.ic v(phase)={phase0:.9f} v(vc)={v_lock:.9f} v(vt)={v_lock:.9f}

.control
pre_osdi {MODELS / "vco.osdi"}
pre_osdi {MODELS / "lpf.osdi"}
set wr_singlescale
set wr_vecnames
tran {period / 50:.6e} {t_end:.6e} 0 {period / 50:.6e}
wrdata {waves} {' '.join(f'v({node})' for node in dict.fromkeys(('phase', 'vt', vco_input)))}
.endc
.end
"""


def _run(p, out_dir, name, phase0, t_end, inject=None):
    out_dir = Path(out_dir).resolve()
    waves = out_dir / f"{name}.txt"
    if waves.exists():
        waves.unlink()
    ngspice(out_dir, name, _deck(p, name, phase0, t_end, waves.name, inject))
    if not waves.exists():
        raise SimulationError(f"ngspice wrote no {waves.name} in {out_dir}")

    data = read_wrdata(waves)
    if data["time"][-1] < t_end * (1 - 1e-9):
        raise SimulationError(f"{waves} stops at {data['time'][-1]:.4e} s of {t_end:.4e} s")
    return data


def _errors(p, data, t_end):
    # Error in oscillator cycles at each sampling instant, positive when its
    # falling crossing comes after the instant (oscillator late).
    period = 1 / p["f_ref"]
    times = np.arange(int(round(t_end / period * (1 + 1e-9))) + 1) * period
    late = 0.5 - np.interp(times, data["time"], data["v(phase)"])
    return times, late - np.ceil(late - 0.5)


def settle(params, out_dir):
    """Settling run from start_cycles of phase error with the filter at the lock voltage."""
    # +gm v_hold into vc raises f, so a late oscillator (v_hold > 0) speeds up and the loop
    # holds phase = 0.5, the falling crossing. We start from phase = 0.5 - start_cycles.
    p = _params(params)
    data = _run(p, out_dir, "settle", 0.5 - p["start_cycles"], p["t_end"])
    times, error = _errors(p, data, p["t_end"])

    start = abs(error[0])
    if start == 0:
        raise ValueError("start_cycles must not be zero")
    settled_pct = float(np.mean(np.abs(error[-10:])) / start * 100)
    outside = np.flatnonzero(np.abs(error) > 0.05 * start)
    if len(outside) == 0:
        settle_time = 0.0
    elif outside[-1] + 1 < len(times):
        settle_time = float(times[outside[-1] + 1])
    else:
        settle_time = None
    return {"times": times, "error_cycles": error, "start_cycles": float(error[0]),
            "settled_pct": settled_pct, "settle_time_s": settle_time,
            "vt_lock": lock_voltage(p), "vt_end": float(data["v(vt)"][-1])}


def step_response(params, out_dir, step_ps, t_end):
    """Response to a phase step from lock.

    The run starts with an error of step_ps, positive when the oscillator is
    late, as measure.phase_error counts it. Returns the reference instants
    and the error in ps at each.
    """
    p = _params(params)
    f_vco = p["n"] * p["f_ref"]
    data = _run(p, out_dir, "step", 0.5 - step_ps * 1e-12 * f_vco, t_end)
    times, error = _errors(p, data, t_end)
    return times, error / f_vco * 1e12


def loop_gain(params, out_dir, freqs_hz=(1e6, 1.5e6, 2e6, 2.5e6, 3e6, 3.5e6, 4e6, 5e6, 6e6),
              amplitude_v=0.2e-3, settle_s=2e-6, window_s=2e-6):
    """Loop gain from a series injection at the oscillator input, in lock.

    Every tone must fit a whole number of times in the window. Returns the
    frequencies, the complex loop gain at each, the crossover and the phase
    margin.
    """
    p = _params(params)
    freqs_hz = np.asarray(freqs_hz, dtype=float)
    cycles = freqs_hz * window_s
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6):
        raise ValueError("every tone must fit a whole number of times in the window")

    t_end = settle_s + window_s
    data = _run(p, out_dir, "loopgain", 0.5, t_end,
                inject={"freqs_hz": freqs_hz, "amplitude_v": amplitude_v})

    # resample evenly, then project each node on every tone
    grid = np.linspace(settle_s, t_end, 20001)[:-1]
    returned = np.interp(grid, data["time"], data["v(vt)"])
    driven = np.interp(grid, data["time"], data["v(vt_vco)"])
    tones = np.exp(-2j * np.pi * np.outer(freqs_hz, grid))
    gain = -(tones @ returned) / (tones @ driven)

    crossing = crossover(freqs_hz, gain)
    at_crossing = np.interp(np.log(crossing), np.log(freqs_hz), np.unwrap(np.angle(gain)))
    return {"freqs_hz": freqs_hz, "gain": gain, "crossover_hz": crossing,
            "phase_margin_deg": float(180 + np.degrees(at_crossing))}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="run folder")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="model parameter, for example kv_hz_per_v=380e6")
    parser.add_argument("--step-ps", type=float, help="phase-step run from lock instead of settling")
    parser.add_argument("--loop-gain", action="store_true", help="loop-gain run in lock")
    args = parser.parse_args()

    params = {}
    for item in args.set:
        name, _, value = item.partition("=")
        params[name.strip()] = float(value)
    p = _params(params)

    if args.loop_gain:
        result = loop_gain(p, args.out)
        hand = crossover(np.geomspace(0.1e6, 100e6, 2001), hand_loop_gain(p, np.geomspace(0.1e6, 100e6, 2001)))
        for f, gain in zip(result["freqs_hz"], result["gain"]):
            print(f"{f / 1e6:6.2f} MHz  |L| {abs(gain):.4f}  angle {np.degrees(np.angle(gain)):8.2f} deg")
        print(f"crossover_mhz = {result['crossover_hz'] / 1e6:.4f}")
        print(f"hand_crossover_mhz = {hand / 1e6:.4f}")
        print(f"phase_margin_deg = {result['phase_margin_deg']:.2f}")
    elif args.step_ps is not None:
        times, error = step_response(p, args.out, args.step_ps, p["t_end"])
        for t, value in zip(times, error):
            print(f"{t * 1e9:10.3f} ns  {value:+.4f} ps")
    else:
        result = settle(p, args.out)
        print(f"start_cycles = {result['start_cycles']:.4f}")
        print(f"settled_pct = {result['settled_pct']:.4f}")
        if result["settle_time_s"] is None:
            print("settle_us = none (outside 5 % at the end of the run)")
        else:
            print(f"settle_us = {result['settle_time_s'] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
