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

# A tenth of the plan's 0.375 uA/rad: a pump this weak or weaker is not wired to the loop.
DEAD_KPD = 0.0375e-6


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

    try:
        null = sampling.detector(corner, fit)
    except measure.NoNullError as error:
        dead_pump(name, str(error))
        print_cpu(corner)
        return 0
    print(f"run detector ({name}, schematic around the model oscillator, 2.5 ps steps): K_pd "
          f"{null['kpd_a_per_rad'] * 1e6:.3f} uA/rad, offset {null['offset'] * 1e9:.1f} nA, null at "
          f"{null['null']:.4f} cycle, {null['late_at_null'] * 1e12:+.1f} ps from the falling edge of ck "
          "to the tank's falling crossing")
    if null["kpd_a_per_rad"] < DEAD_KPD:
        dead_pump(name, f"K_pd {null['kpd_a_per_rad'] * 1e6:.4f} uA/rad is under {DEAD_KPD * 1e6:.4f}")
        print_cpu(corner)
        return 0

    ilfd_code, free, ratios, warm_ilfd = ilfd_preset.choose(corner, fit)
    setup = {"band": fit["band"], "ilfd_code": ilfd_code, "warm_vco": fit["warm"], "warm_ilfd": warm_ilfd}
    print(f"run fit-ilfd ({name}, schematic, injected from the model oscillator): free-running GHz by code "
          + " ".join(f"{frequency / 1e9:.4f}" for frequency in free) + ", division at 8.0 GHz "
          + ", ".join(f"code {code} {ratio:.5f}" for code, ratio in ratios.items()) + f", preset code {ilfd_code}")

    try:
        settled = sampling.settle(corner, fit, null)
        print(f"run settle ({name}): the top level's bias, refbuf, sspd, lpf and pfd_cp with their wire loads "
              f"around the model oscillator and dividers, 2.5 ps steps; start {settled['start']:+.4f} cycle "
              f"from the null, ten-cycle mean {settled['final']:+.5f} cycle at the end, moved "
              f"{settled['moved']:+.5f} cycle over the last {sampling.STILL_SPAN} cycles, ck period "
              f"{settled['period'] * 1e12:.3f} ps over {settled['cycles']} cycles, vt {settled['vt_end']:.4f} V "
              f"at the end, worst of the last ten {settled['worst_pct']:.3f} %")
        if settled["stopped"]:
            print(f"settled_pct = {settled['worst_pct']:.3f}")
        else:
            print(f"run settle ({name}): the ten-cycle mean still moved after {sampling.SETTLE_LIMIT} cycles, "
                  "so settled_pct is not given")
    except measure.SlipError as error:
        print(f"run settle ({name}): slipped, so settled_pct is not given: {error}")

    vt, trimmed, history = lock.trim(corner, setup, fit["vt_lock"], fit["kv"])
    print(f"run trim ({name}, schematic, sampler pump off): "
          + ", ".join(f"vt {volts:.5f} V gives {frequency / 1e9:.6f} GHz" for volts, frequency in history)
          + f"; the first run is {lock.WARM_STOP * 1e9:.0f} ns from the fits' states with "
          + ", ".join(f"{node} {level:.4f} V" for node, level in setup["held"].items())
          + f" held at their operating point in every run, each later one {lock.TRIM_STOP * 1e9:.0f} ns from the "
          "instant where the one before it ended")
    centre = lock.centre(trimmed, corner, null["late_at_null"])

    still = lock.lock_run(corner, "lock_off", setup, centre, sen_on=None)
    print(f"run lock_off ({name}, schematic, pump off): from the lock runs' instant with the reference at the "
          f"null, the tank moved {still['drift'] * 1e12:.3f} ps over the window against the reference; errors in ps: "
          + " ".join(f"{value:.2f}" for value in still["errors_ps"]))
    if still["drift"] >= lock.DRIFT_LIMIT:
        raise BenchError(f"lock_off: the oscillator drifts {still['drift'] * 1e12:.3f} ps over the window with the "
                         f"pump off, not under {lock.DRIFT_LIMIT * 1e12:.1f} ps, so the lock runs would measure "
                         "their start rather than the loop")
    late, early = run_all([
        lambda: lock.lock_run(corner, "lock_late", setup, centre - STEP_PS * 1e-12),
        lambda: lock.lock_run(corner, "lock_early", setup, centre + STEP_PS * 1e-12)])
    response = (late["errors_ps"] - early["errors_ps"]) / 2
    print(f"run lock ({name}, schematic, helper off): ten reference cycles from +{STEP_PS} ps and "
          f"-{STEP_PS} ps starts; half-difference response in ps: " + " ".join(f"{value:.3f}" for value in response))
    verdict = measure.correction(response)
    for label, run in (("late", late), ("early", early)):
        print(f"run lock_{label} ({name}, schematic): start error {run['errors_ps'][0]:+.3f} ps, "
              f"ck period {run['period'] * 1e12:.3f} ps over the window, harmonic {run['harmonic']:.5f}, "
              f"division {run['division']:.5f}")
    print(f"run lock ({name}): correction from the half-difference response: "
          + ("first step opposes, ends under 0.9, stays within 1.2" if verdict["passed"] else verdict["reason"]))
    for run in (late, early):
        print(f"harmonic = {run['harmonic']:.5f}")
        print(f"division = {run['division']:.5f}")
    print(f"correction = {1 if verdict['passed'] else -1}")

    helper = lock.helper_power(corner)
    idle = late["blocks_w"][lock.HELPER]
    rest = late["power_w"] - idle
    print(f"run lock_late ({name}, schematic): supply power of every analog block with the helper idle (hen low): "
          f"{late['power_w'] * 1e3:.3f} mW, of which {lock.HELPER[1:]} {idle * 1e3:.4f}")
    print(f"run helper ({name}, schematic): {lock.HELPER[1:]} on its own in lock (en and wide high, fb and ck in "
          f"phase), {lock.HELPER_CYCLES} cycles: {helper * 1e3:.4f} mW")
    print(f"run power ({name}): lock_late without {lock.HELPER[1:]} {rest * 1e3:.3f} mW + {lock.HELPER[1:]} in lock "
          f"{helper * 1e3:.4f} mW")
    print(f"power_mw = {(rest + helper) * 1e3:.3f}")
    blocks = sorted(late["blocks_w"].items(), key=lambda item: -item[1])
    print(f"run lock_late ({name}, schematic): power by instance in mW: "
          + ", ".join(f"{instance[1:]} {watts * 1e3:.3f}" for instance, watts in blocks)
          + f"; {sum(late['blocks_w'].values()) * 1e3:.3f} in all, the rest in the bench's logic sources")

    print_cpu(corner)
    return 0


def print_cpu(corner):
    steps = cpu_by_step(corner)
    print(f"run cpu ({corner.name}): ngspice CPU seconds by step: "
          + ", ".join(f"{step} {seconds:.0f}" for step, seconds in steps.items())
          + f"; {sum(steps.values()) / 60:.1f} CPU-minutes in all")


def dead_pump(name, reason):
    """The detector shows no pump, so no lock run can correct anything and the bench stops here."""
    print(f"run detector ({name}): the sampling pump does not act ({reason}), so the loop cannot correct a "
          "phase error; the bench stops before the ILFD fit, and settled_pct, harmonic, division and power_mw "
          "are not given")
    print("correction = -1")


def main():
    try:
        return bench(Corner())
    except (BenchError, SimulationError, measure.MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
