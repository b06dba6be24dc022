#!/usr/bin/env python3
"""Loop bench: fits at the corner, the settling run from the top level, and the transistor lock runs."""

import pathlib
import sys

import ilfd_preset
import lock
import measure
import oscillator
import reference
import sampling
from spice import CPU_SECONDS, BenchError, Corner, SimulationError, run_all

STEP_PS = 4.0


def cpu_by_step(corner):
    steps = {}
    for deck, seconds in CPU_SECONDS.items():
        step = pathlib.Path(deck).relative_to(corner.dir).parts[0]
        steps[step] = steps.get(step, 0.0) + seconds
    return steps


def bench(corner):
    name = corner.name
    corner.reference_state, period = reference.settle_reference(corner)
    print(f"run reference ({name}, schematic): refbuf with its loads for {reference.REFERENCE_STOP * 1e9:.0f} ns, "
          f"ck period {period * 1e12:.3f} ps over the last ten cycles; every later run starts refbuf's "
          "coupling nodes where this run has them")

    fit = oscillator.fit(corner)
    print(f"run fit-vco ({name}, schematic): band {fit['band']} nearest 8.0 GHz at vt = vdd/2, "
          f"vt for 8.0 GHz {fit['vt_lock']:.4f} V, K_v {fit['kv'] / 1e6:.1f} MHz/V, "
          f"tank amplitude {fit['amp']:.3f} V, tank common mode {fit['common']:.3f} V")

    ilfd_code, free, ratios, warm_ilfd = ilfd_preset.choose(corner, fit)
    setup = {"band": fit["band"], "ilfd_code": ilfd_code, "warm_vco": fit["warm"], "warm_ilfd": warm_ilfd}
    print(f"run fit-ilfd ({name}, schematic, injected from the model oscillator): free-running GHz by code "
          + " ".join(f"{frequency / 1e9:.4f}" for frequency in free) + ", division at 8.0 GHz "
          + ", ".join(f"code {code} {ratio:.5f}" for code, ratio in ratios.items()) + f", preset code {ilfd_code}")

    null = sampling.detector(corner, fit)
    print(f"run detector ({name}, schematic around the model oscillator, 2.5 ps steps): K_pd "
          f"{null['kpd_a_per_rad'] * 1e6:.3f} uA/rad, offset {null['offset'] * 1e9:.1f} nA, null at "
          f"{null['null']:.4f} cycle, {null['late_at_null'] * 1e12:+.1f} ps from the falling edge of ck "
          "to the tank's falling crossing")

    try:
        settled = sampling.settle(corner, fit, null)
        print(f"run settle ({name}): the top level's bias, refbuf, sspd, lpf and pfd_cp with their wire loads "
              f"around the model oscillator and dividers, 2.5 ps steps; start {settled['start']:+.4f} cycle "
              f"from the null, end {settled['final']:+.5f} cycle, ck period {settled['period'] * 1e12:.3f} ps "
              f"over {settled['cycles']} cycles, vt {settled['vt_end']:.4f} V at the end")
        print(f"settled_pct = {settled['worst_pct']:.3f}")
    except measure.SlipError as error:
        print(f"run settle ({name}): slipped, so settled_pct is not given: {error}")

    vt, trimmed, history = lock.trim(corner, setup, fit["vt_lock"], fit["kv"])
    print(f"run trim ({name}, schematic, sampler pump off): "
          + ", ".join(f"vt {volts:.5f} V gives {frequency / 1e9:.6f} GHz" for volts, frequency in history)
          + f"; the first run is {lock.WARM_STOP * 1e9:.0f} ns, later ones {lock.TRIM_STOP * 1e9:.0f} ns from its state")
    centre = lock.centre(trimmed, corner, null["late_at_null"])
    late, early = run_all([
        lambda: lock.lock_run(corner, "lock_late", setup, vt, centre - STEP_PS * 1e-12),
        lambda: lock.lock_run(corner, "lock_early", setup, vt, centre + STEP_PS * 1e-12)])
    response = (late["errors_ps"] - early["errors_ps"]) / 2
    print(f"run lock ({name}, schematic, helper off): ten reference cycles from +{STEP_PS} ps and "
          f"-{STEP_PS} ps starts; half-difference response in ps: " + " ".join(f"{value:.3f}" for value in response))
    for label, run in (("late", late), ("early", early)):
        print(f"run lock_{label} ({name}, schematic): start error {run['errors_ps'][0]:+.3f} ps, "
              f"ck period {run['period'] * 1e12:.3f} ps over the window")
        print(f"harmonic = {run['harmonic']:.5f}")
        print(f"division = {run['division']:.5f}")
    verdict = measure.correction(response)
    print(f"run lock ({name}): correction from the half-difference response: "
          + ("first step opposes, ends under 0.9, stays within 1.2" if verdict["passed"] else verdict["reason"]))
    print(f"correction = {1 if verdict['passed'] else -1}")
    print(f"run lock_late ({name}, schematic): supply power of every analog block")
    print(f"power_mw = {late['power_w'] * 1e3:.3f}")
    blocks = sorted(late["blocks_w"].items(), key=lambda item: -item[1])
    print(f"run lock_late ({name}, schematic): power by instance in mW: "
          + ", ".join(f"{instance[1:]} {watts * 1e3:.3f}" for instance, watts in blocks)
          + f"; {sum(late['blocks_w'].values()) * 1e3:.3f} in all, the rest in the bench's logic sources")

    steps = cpu_by_step(corner)
    print(f"run cpu ({name}): ngspice CPU seconds by step: "
          + ", ".join(f"{step} {seconds:.0f}" for step, seconds in steps.items())
          + f"; {sum(steps.values()) / 60:.1f} CPU-minutes in all")
    return 0


def main():
    try:
        return bench(Corner())
    except (BenchError, SimulationError, measure.MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
