#!/usr/bin/env python3
"""Detector bench: K_pd and the pump's offset at both ends of the vc window, from the top level's blocks."""

import sys

import measure
import reference
import sampling
from spice import CPU_SECONDS, BenchError, Corner, SimulationError

# tank amplitude and common mode by process corner, from the vco bench at the lock band
AMPLITUDE = {"typ": 0.75, "slow": 0.62, "fast": 0.80}
COMMON = 0.5
WINDOW_EDGE = 0.3


def main():
    try:
        corner = Corner()
        corner.reference_state, period = reference.settle_reference(corner)
        print(f"run reference ({corner.name}, schematic): the blocks on ck for {reference.REFERENCE_STOP * 1e9:.0f} ns, "
              f"ck period {period * 1e12:.3f} ps at the end; the detector runs start refbuf's coupling nodes from it")

        # the carrier holds 8.0 GHz whatever vt is, and vc is held at each end of the window
        carrier = {"coefficients": [0.0, 0.0, sampling.F_TARGET], "vt_lock": corner.vdd / 2, "vt_mid": corner.vdd / 2,
                   "amp": AMPLITUDE[corner.family], "common": COMMON}
        results = {}
        for end, vc in (("low", WINDOW_EDGE), ("high", corner.vdd - WINDOW_EDGE)):
            # A pump whose offset outweighs its swing has no null to lock on, so its gain counts as zero.
            try:
                result = sampling.detector(corner, carrier, vc, f"detector_{end}")
            except measure.NoNullError as error:
                print(f"run detector_{end} ({corner.name}): vc {vc:.3f} V, the pump current has no null ({error}), "
                      "so the loop has no gain to lock on there and K_pd is given as 0")
                continue
            results[end] = result
            print(f"run detector_{end} ({corner.name}, schematic around the carrier at {carrier['amp']} V): "
                  f"vc {vc:.3f} V, K_pd {result['kpd_a_per_rad'] * 1e6:.4f} uA/rad, "
                  f"offset {result['offset'] * 1e9:+.1f} nA, swing {result['swing'] * 1e9:.1f} nA, "
                  f"null {result['late_at_null'] * 1e12:+.1f} ps")
        for end in ("low", "high"):
            print(f"kpd_ua_rad_{end} = {results[end]['kpd_a_per_rad'] * 1e6 if end in results else 0.0:.4f}")
        for end in results:
            print(f"offset_na_{end} = {results[end]['offset'] * 1e9:.2f}")

        # the null moves with the offset, so the figure is the mean of the two window ends
        if len(results) == 2:
            print(f"null_ps = {0.5 * (results['low']['late_at_null'] + results['high']['late_at_null']) * 1e12:.2f}")
        print(f"run cpu ({corner.name}): {sum(CPU_SECONDS.values()):.0f} CPU-s of ngspice for {len(CPU_SECONDS)} runs")
        return 0
    except (BenchError, SimulationError, measure.MeasureError, OSError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
