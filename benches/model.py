#!/usr/bin/env python3
"""Model bench: the phase-domain loop fitted to block runs at the corner, and its cold start with the logic."""

import sys

import fits
import measure
from spice import CPU_SECONDS, ROOT, BenchError, Corner, SimulationError

sys.path.insert(0, str(ROOT / "model"))
import phase_domain  # noqa: E402

# past the row's 40 us, so that a late lock is measured rather than missed
STOP = 45e-6
FREF = 250e6


def parameters(corner):
    """Every model parameter from the corner's own block runs."""
    law = fits.oscillator(corner)
    # one held run in the middle of the vc window, since K_pd moves by 2 % at most across it
    detector = fits.held_detector(corner, corner.vdd / 2, law["amp"], law["common"], "detector")
    loop_filter = fits.filter(corner)
    helper = fits.helper(corner)
    ilfd = fits.ilfd(corner, law["amp"], law["common"])
    return {
        "vdd": corner.vdd, "fref": FREF,
        "oscillator": {"c0": law["c0"], "cb": list(law["cb"]), "groups": [list(group) for group in law["groups"]],
                       "amp": law["amp"]},
        "detector": {key: detector[key] for key in ("swing", "offset", "null", "hold")},
        "filter": {key: loop_filter[key] for key in ("r", "c1", "c2", "r3", "c3")},
        "helper": {"pump": helper["pump"],
                   "zone": 0.5 * (helper["zone_narrow_late"] + helper["zone_narrow_early"]),
                   "zone_wide": 0.5 * (helper["zone_wide_late"] + helper["zone_wide_early"])},
        "ilfd": {"free": list(ilfd["free"]), "lock": ilfd["lock_half_range"], "ratio": 2},
    }, law


def print_parameters(name, params, law):
    oscillator, detector = params["oscillator"], params["detector"]
    loop_filter, helper, ilfd = params["filter"], params["helper"], params["ilfd"]
    print(f"model ({name}): 1/f^2 = {oscillator['c0']:.6f} + "
          + " + ".join(f"{weight:.6f} b{bit}" for bit, weight in enumerate(oscillator["cb"]))
          + "".join(f" {height:+.6f} tanh((vt - {centre:.3f}) / {width:.3f})"
                    for height, centre, width in oscillator["groups"])
          + f" (f in GHz), tank amplitude {oscillator['amp']:.3f} V")
    band = law["band"]
    vt = phase_domain.lock_vt(params, band)
    table_vt = fits.table_lock_vt(law["table"], band, params["vdd"])
    measured = "none" if table_vt is None else (f"{fits.table_kv(law['table'], band, table_vt) * 1e3:.1f} MHz/V "
                                                f"at vt {table_vt:.4f} V")
    print(f"model ({name}): band {band} nearest 8.0 GHz at vdd/2, 8.0 GHz at vt {vt:.4f} V, "
          f"K_v {phase_domain.gain(params, band, vt) / 1e6:.1f} MHz/V there (the measured curve's {measured}), "
          f"the law's worst error {law['worst_mhz']:.2f} MHz over the measured points "
          f"({law['worst_tuned_mhz']:.2f} over the tune points)")
    print(f"model ({name}): mean pump current {detector['offset'] * 1e9:+.2f} nA "
          f"{detector['swing'] * 1e9:+.2f} nA sin(2 pi (x - {detector['null']:.4f})), K_pd "
          f"{phase_domain.kpd(params) * 1e6:.3f} uA/rad at the null, pump acting {detector['hold'] * 1e9:.3f} ns "
          "after each sampling edge")
    print(f"model ({name}): filter R {loop_filter['r'] / 1e3:.2f} kohm, C1 {loop_filter['c1'] * 1e12:.2f} pF, "
          f"C2 {loop_filter['c2'] * 1e12:.3f} pF, R3 {loop_filter['r3'] / 1e3:.2f} kohm, "
          f"C3 {loop_filter['c3'] * 1e12:.3f} pF")
    print(f"model ({name}): helper pump {helper['pump'] * 1e6:.2f} uA, dead zone {helper['zone'] * 1e9:.3f} ns, "
          f"{helper['zone_wide'] * 1e9:.3f} ns while wide is high")
    print(f"model ({name}): ILFD free-running GHz by code " + " ".join(f"{value / 1e9:.4f}" for value in ilfd["free"])
          + f", lock half-range {ilfd['lock'] / 1e6:.1f} MHz at the output")


def main():
    try:
        corner = Corner()
        name = corner.name
        params, law = parameters(corner)
        print_parameters(name, params, law)

        result = phase_domain.cold_start(params, corner.dir / "cold_start", stop=STOP)
        events = result["events"]
        bands = " ".join(f"{value}" for _, value in events["b"] if value is not None)
        codes = " ".join(f"{value}" for _, value in events["k"] if value is not None)
        status = events["status"][-1][1] if events["status"] else None
        print(f"run cold_start ({name}, model fitted at the corner, logic through d_cosim): bands tried {bands}, "
              f"ILFD codes tried {codes}, status at {STOP * 1e6:.0f} us "
              + ("unknown" if status is None else f"0x{status:02x}")
              + f", {result['cpu_s']:.1f} CPU-s, {result['us_per_cpu_s']:.3f} simulated us per CPU-s")
        if result["lock_time"] is None:
            print(f"run cold_start ({name}): the lock flag never rose in {STOP * 1e6:.0f} us, so coldstart_us "
                  "is not given")
        else:
            print(f"coldstart_us = {result['lock_time'] * 1e6:.3f}")
        print(f"run cpu ({name}): {sum(CPU_SECONDS.values()):.0f} CPU-s of ngspice for {len(CPU_SECONDS)} runs")
        return 0
    except (BenchError, SimulationError, measure.MeasureError, phase_domain.ModelError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
