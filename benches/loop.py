#!/usr/bin/env python3
"""Loop bench: fits at the corner, the transistor loop's null, the settling run and the transistor lock runs."""

import concurrent.futures
import pathlib
import sys

import ilfd_preset
import lock
import measure
import oscillator
import reference
import numpy as np

import fits
import sampling
from spice import CPU_SECONDS, ROOT, BenchError, Corner, SimulationError, free_cores, side_by_side

sys.path.insert(0, str(ROOT / "model"))
import phase_domain  # noqa: E402

STEP_PS = 4.0

# three phases fix the detector's sinusoid, and the null runs on transistors correct its null
FIT_PHASES = (0.0, 1 / 3, 2 / 3)
HARMONIC = 32

# the model's helper and ILFD take no part in the step response, so they keep the plan's values
PLAN_HELPER = {"pump": 40e-6, "zone": 1e-9, "zone_wide": 1.5e-9}
PLAN_ILFD = {"free": [4e9 * (1 + 0.015 * (3.5 - code)) for code in range(8)], "lock": 0.0275 * 4e9, "ratio": 2}

# A tenth of the plan's 0.375 uA/rad: a pump this weak or weaker is not wired to the loop.
DEAD_KPD = 0.0375e-6


class Progress:
    """Prints each run's line as it ends, with the ngspice CPU time of the steps it names."""

    def __init__(self, corner):
        self.corner = corner

    def __call__(self, text, *steps):
        spent = cpu_by_step(self.corner)
        print(f"{text} [{sum(spent.get(step, 0.0) for step in steps):.0f} CPU-s]", flush=True)


def cpu_by_step(corner):
    steps = {}
    for deck, seconds in CPU_SECONDS.items():
        step = pathlib.Path(deck).relative_to(corner.dir).parts[0]
        steps[step] = steps.get(step, 0.0) + seconds
    return steps


def bench(corner):
    name = corner.name
    say = Progress(corner)
    corner.reference_state, period = reference.settle_reference(corner)
    say(f"run reference ({name}, schematic): refbuf with its loads for {reference.REFERENCE_STOP * 1e9:.0f} ns, "
        f"ck period {period * 1e12:.3f} ps over the last ten cycles; every later run starts refbuf's "
        "coupling nodes where this run has them", "reference")

    fit = oscillator.fit(corner)
    say(f"run fit-vco ({name}, schematic): band {fit['band']} nearest 8.0 GHz at vt = vdd/2, "
        f"vt for 8.0 GHz {fit['vt_lock']:.4f} V, K_v {fit['kv'] / 1e6:.1f} MHz/V, "
        f"tank amplitude {fit['amp']:.3f} V, tank common mode {fit['common']:.3f} V", "vco")

    try:
        null = sampling.detector(corner, fit, phases=FIT_PHASES)
    except measure.NoNullError as error:
        dead_pump(name, str(error))
        print_cpu(corner)
        return 0
    say(f"run detector ({name}, schematic around the model oscillator, 2.5 ps steps): K_pd "
        f"{null['kpd_a_per_rad'] * 1e6:.3f} uA/rad, offset {null['offset'] * 1e9:.1f} nA, null at "
        f"{null['null']:.4f} cycle, {null['late_at_null'] * 1e12:+.1f} ps from the falling edge of ck "
        "to the tank's falling crossing", "detector")
    if null["kpd_a_per_rad"] < DEAD_KPD:
        dead_pump(name, f"K_pd {null['kpd_a_per_rad'] * 1e6:.4f} uA/rad is under {DEAD_KPD * 1e6:.4f}")
        print_cpu(corner)
        return 0

    try:
        own = sampling.own_null(corner, fit, null)
    except measure.NoNullError as error:
        raise BenchError(f"settle_null: {error}") from None
    say(f"run settle_null ({name}, schematic around the model oscillator, vc held): mean pump current over whole "
        f"cycles at {sampling.NULL_SPAN * 1e12:.1f} ps either side of the fit's null, in nA at ps: "
        + ", ".join(f"{current * 1e9:+.1f} at {error * 1e12:+.2f}" for error, current in zip(own["errors"], own["currents"]))
        + f"; the settling run's own null sits {own['late_at_null'] * 1e12:+.3f} ps from the falling edge of ck, "
        f"{(own['late_at_null'] - null['late_at_null']) * 1e12:+.3f} ps from the fit's", "settle_null")

    # the settling run needs nothing later, so it goes on beside the rest where a core is free
    background = concurrent.futures.ThreadPoolExecutor(1)
    early_settle = background.submit(settle, corner, fit, own) if free_cores() > 1 else None

    ilfd_code, free, ratios, warm_ilfd = ilfd_preset.choose(corner, fit)
    setup = {"band": fit["band"], "ilfd_code": ilfd_code, "warm_vco": fit["warm"], "warm_ilfd": warm_ilfd}
    say(f"run fit-ilfd ({name}, schematic, injected from the model oscillator): free-running GHz by code "
        + " ".join(f"{frequency / 1e9:.4f}" for frequency in free) + ", division at 8.0 GHz "
        + ", ".join(f"code {code} {ratio:.5f}" for code, ratio in ratios.items()) + f", preset code {ilfd_code}",
        "ilfd")

    vt, trimmed, history = lock.trim(corner, setup, fit["vt_lock"], fit["kv"])
    say(f"run trim ({name}, schematic, sampler pump off): "
        + ", ".join(f"vt {volts:.5f} V gives {frequency / 1e9:.6f} GHz" for volts, frequency in history)
        + f"; the first run is {lock.WARM_STOP * 1e9:.0f} ns from the fits' states with "
        + ", ".join(f"{node} {level:.4f} V" for node, level in setup["held"].items())
        + f" held at their operating point in every run, each later one {lock.TRIM_STOP * 1e9:.0f} ns from the "
        "instant where the one before it ended", "trim")

    # the transistor loop's own null, from the fit's
    try:
        found = lock.find_null(corner, setup, lock.centre(trimmed, corner, null["late_at_null"]))
    except measure.NoNullError as error:
        raise BenchError(f"null: {error}") from None
    late_at_null = found["null"]
    transistor_excess = measure.excess_at(null["null"], null["late_at_null"], late_at_null, 1 / sampling.F_TARGET)
    say(f"run null ({name}, schematic, filter held at the trimmed vt): mean pump current over "
        f"{lock.NULL_CYCLES} cycles at {lock.NULL_SPAN * 1e12:.1f} ps either side of the fit's null, in nA at ps: "
        + ", ".join(f"{current * 1e9:+.1f} at {error * 1e12:+.2f}" for error, current in zip(found["errors"], found["currents"]))
        + f"; the null sits {late_at_null * 1e12:+.3f} ps from the falling edge of ck, "
        f"{(late_at_null - null['late_at_null']) * 1e12:+.3f} ps from the fit's, K_pd {found['kpd_a_per_rad'] * 1e6:.3f} uA/rad",
        "null0", "null1")

    print(f"run null ({name}): the settling run's own null sits "
          f"{(own['late_at_null'] - late_at_null) * 1e12:+.3f} ps from the transistor loop's")
    centre = lock.centre(trimmed, corner, late_at_null)
    runs = [lambda: lock.lock_run(corner, "lock_null", setup, centre),
            lambda: lock.lock_run(corner, "lock_late", setup, centre - STEP_PS * 1e-12),
            lambda: lock.lock_run(corner, "lock_early", setup, centre + STEP_PS * 1e-12)]
    if early_settle is None:
        settled, gate, late, early = side_by_side([lambda: settle(corner, fit, own), *runs])
    else:
        gate, late, early = side_by_side(runs)
        settled = early_settle.result()
    background.shutdown()
    print_settle(say, name, settled, transistor_excess)

    say(f"run lock_null ({name}, schematic, pump on): from the trimmed instant with the tank at the null, it moved "
        f"{gate['drift'] * 1e12:.3f} ps over the window against the reference; errors in ps: "
        + " ".join(f"{value:.2f}" for value in gate["errors_ps"]), "lock_null")
    if gate["drift"] >= lock.DRIFT_LIMIT:
        raise BenchError(f"lock_null: the loop moves {gate['drift'] * 1e12:.3f} ps over the window from its own null, "
                         f"not under {lock.DRIFT_LIMIT * 1e12:.1f} ps, so the lock runs would measure their start "
                         "rather than the loop")

    response = (late["errors_ps"] - early["errors_ps"]) / 2
    say(f"run lock ({name}, schematic, helper off): ten reference cycles from +{STEP_PS} ps and "
        f"-{STEP_PS} ps starts; half-difference response in ps: " + " ".join(f"{value:.3f}" for value in response),
        "lock_late", "lock_early")
    verdict = measure.correction(response)
    for label, run in (("late", late), ("early", early)):
        print(f"run lock_{label} ({name}, schematic): start error {run['errors_ps'][0]:+.3f} ps, "
              f"ck period {run['period'] * 1e12:.3f} ps over the window, its own harmonic {run['harmonic']:.5f}, "
              f"division {run['division']:.5f}")
    print(f"run lock ({name}): correction from the half-difference response: "
          + ("first step opposes, ends under 0.9, stays within 1.2" if verdict["passed"] else verdict["reason"]))
    harmonic = measure.lock_harmonic(late["harmonic"], early["harmonic"], HARMONIC)
    print(f"run lock ({name}): harmonic from the half-sum of the two runs' counts, which cancels the step")
    print(f"harmonic = {harmonic:.5f}")
    for run in (late, early):
        print(f"division = {run['division']:.5f}")
    print(f"correction = {1 if verdict['passed'] else -1}")

    agreement(corner, say, fit, found["kpd_a_per_rad"], late, response)

    power = measure.lock_power(late["power_w"], late["blocks_w"], lock.HELPER, lock.helper_power(corner))
    helper, idle, rest = power["helper_w"], power["idle_w"], power["rest_w"]
    say(f"run helper ({name}, schematic): {lock.HELPER[1:]} on its own in lock (en and wide high, fb and ck in "
        f"phase), {lock.HELPER_CYCLES} cycles: {helper * 1e3:.4f} mW", "helper")
    print(f"run lock_late ({name}, schematic): supply power of every analog block with the helper idle (hen low): "
          f"{late['power_w'] * 1e3:.3f} mW, of which {lock.HELPER[1:]} {idle * 1e3:.4f}")
    print(f"run power ({name}): lock_late without {lock.HELPER[1:]} {rest * 1e3:.3f} mW + {lock.HELPER[1:]} in lock "
          f"{helper * 1e3:.4f} mW")
    print(f"power_mw = {power['power_w'] * 1e3:.3f}")
    blocks = sorted(late["blocks_w"].items(), key=lambda item: -item[1])
    print(f"run lock_late ({name}, schematic): power by instance in mW: "
          + ", ".join(f"{instance[1:]} {watts * 1e3:.3f}" for instance, watts in blocks)
          + f"; {sum(late['blocks_w'].values()) * 1e3:.3f} in all, the rest in the bench's logic sources")

    print_cpu(corner)
    return 0


def model_params(corner, fit, kpd, hold, loop_filter):
    """The phase-domain model on the lock band: f(vt) from the vco fit as the tank law, K_pd at the
    transistor null with no offset, since the runs start from that null, and the fitted filter."""
    c2, c1, c0 = fit["coefficients"]
    vts = np.linspace(0.3, corner.vdd - 0.3, 9)
    frequencies = np.polyval([c2, c1, c0], vts - fit["vt_mid"])
    p3, p2, p1, base = np.polyfit(vts, (frequencies / 1e9) ** -2, 3)

    # the law meets 8.0 GHz exactly at the fit's vt for it, where the model starts
    base += (sampling.F_TARGET / 1e9) ** -2 - np.polyval([p3, p2, p1, base], fit["vt_lock"])
    return {"vdd": corner.vdd, "fref": 1 / lock.T_REF,
            "oscillator": {"c0": base, "cb": [0.0] * 4, "p": [p1, p2, p3], "amp": fit["amp"]},
            "detector": {"swing": kpd, "offset": 0.0, "null": 0.0, "hold": hold},
            "filter": {key: loop_filter[key] for key in ("r", "c1", "c2", "r3", "c3")},
            "helper": PLAN_HELPER, "ilfd": PLAN_ILFD}


def agreement(corner, say, fit, kpd, late, response):
    """The model's half-difference response from the transistors' start step, against theirs."""
    name = corner.name
    loop_filter = fits.filter(corner)
    params = model_params(corner, fit, kpd, late["hold"], loop_filter)
    step = response[0] * 1e-12
    # The model starts at the fit's vt for 8.0 GHz, as the transistors start trimmed to theirs, since a
    # start at the trimmed vt would leave the model's tank off frequency by the fit's error there. The
    # fit's quadratic need not reach 8.0 GHz again toward the rails, so the model is not asked to find it.
    model = phase_domain.step_response(params, corner.dir / "model", fit["vt_lock"], 0, step, len(response) - 1)
    errors = model["errors"] * 1e12
    if len(errors) != len(response):
        raise BenchError(f"the model gave {len(errors)} samples for the transistors' {len(response)}")
    worst = float(np.max(np.abs(errors - response)))
    say(f"run model ({name}, model fitted at the corner): K_pd {kpd * 1e6:.3f} uA/rad at the transistor null, "
        f"K_v {model['kv_hz_v'] / 1e6:.1f} MHz/V at its vt for 8.0 GHz {model['start_vt']:.4f} V (trimmed vt "
        f"{late['vt']:.4f} V), hold {late['hold'] * 1e9:.3f} ns, "
        f"filter R {loop_filter['r'] / 1e3:.2f} kohm, C1 {loop_filter['c1'] * 1e12:.2f} pF, "
        f"C2 {loop_filter['c2'] * 1e12:.3f} pF; half-difference response in ps from the transistors' "
        f"{response[0]:.3f} ps start: " + " ".join(f"{value:.3f}" for value in errors), "filter", "model")
    transistor_rate = late["span"] / 1e-6 / cpu_by_step(corner)["lock_late"]
    print(f"run model ({name}): {model['us_per_cpu_s']:.3f} simulated us per CPU-s, against "
          f"{transistor_rate:.5f} for the whole top level on transistors (lock_late)")
    print(f"run model ({name}): largest difference from the transistors' response {worst:.3f} ps, "
          f"{worst / abs(response[0]) * 100:.2f} % of the step")
    print(f"agree_pct = {worst / abs(response[0]) * 100:.2f}")


def settle(corner, fit, null):
    """The settling run, or the slip it ends in."""
    try:
        return sampling.settle(corner, fit, null)
    except measure.SlipError as error:
        return error


def print_settle(say, name, settled, transistor_excess):
    if isinstance(settled, measure.SlipError):
        say(f"run settle ({name}): slipped, so settled_pct is not given: {settled}", "settle")
        return

    def share(value):
        return "none" if value is None else f"{value / settled['start'] * 100:+.3f}"
    say(f"run settle ({name}): the top level's bias, refbuf, sspd, lpf and pfd_cp with their wire loads "
        f"around the model oscillator and dividers, carrier through the track phase, 2.5 ps steps at the clock "
        f"edges; start {settled['start']:+.4f} cycle "
        f"from its own null, ck period {settled['period'] * 1e12:.3f} ps over {settled['cycles']} cycles, "
        f"vt {settled['vt_end']:.4f} V at the end; in % of the start, ten-cycle means every "
        f"{sampling.STILL_EVERY} cycles " + " ".join(share(value) for value in settled["means"])
        + f", projections from {sampling.STILL_SPAN}-cycle moves "
        + " ".join(share(value) for value in settled["projections"][-sampling.SETTLE_AGREE:])
        + f", noise of a mean {settled['noise'] / abs(settled['start']) * 100:.4f}, worst of the last ten "
        f"{settled['worst_pct']:.3f}", "settle")
    final = sum(settled["phases"][-sampling.CYCLES:]) / sampling.CYCLES - transistor_excess
    print(f"run settle ({name}): the last ten cycles' mean sits {final / sampling.F_TARGET * 1e12:+.3f} ps from the "
          f"transistor loop's null, {final / settled['start'] * 100:+.3f} % of the start")
    if settled["stopped"]:
        print(f"run settle ({name}): projected final error {settled['projected_pct']:.3f} % of the start, "
              f"worst of the last ten {settled['worst_pct']:.3f} %")
        print(f"settled_pct = {settled['settled_pct']:.3f}")
    else:
        print(f"run settle ({name}): no {sampling.SETTLE_AGREE} successive projections were valid and within "
              f"{sampling.SETTLE_TOLERANCE * 100:.1f} % of the start of each other by {sampling.SETTLE_LIMIT} "
              "cycles, so settled_pct is not given")


def print_cpu(corner):
    steps = cpu_by_step(corner)
    print(f"run cpu ({corner.name}): ngspice CPU seconds by step: "
          + ", ".join(f"{step} {seconds:.0f}" for step, seconds in steps.items())
          + f"; {sum(steps.values()) / 60:.1f} CPU-minutes in all", flush=True)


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
        print(f"loop bench failed: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
