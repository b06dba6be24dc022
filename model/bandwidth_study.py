#!/usr/bin/env python3
"""Loop bandwidth over the loopgain bench's lock points with K_pd and the filter changed.

The points and filters are those the loopgain bench printed at each corner at commit f9ca595 (runs
by hand of `signoff sim signoff/kerfclk.toml loopgain`, model fitted to the schematic). This writes
the attempts table of doc/notes/loopgain-bandwidth.md.
"""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fits  # noqa: E402
import loop_transfer  # noqa: E402

# R, C1, C2, R3, C3 of the lpf cell's AC fit at the corner's own temperature
FILTERS = {"typ": (19.89e3, 21.01e-12, 0.468e-12, 1.99e3, 0.413e-12),
           "slow": (22.27e3, 23.12e-12, 0.513e-12, 2.22e3, 0.454e-12),
           "fast": (17.77e3, 18.91e-12, 0.423e-12, 1.78e3, 0.373e-12)}

# corner, point, K_v (MHz/V) from the measured tuning curve, K_pd (uA/rad) from the sinusoid fit
POINTS = [("typ", "lock", 494.1, 0.4839), ("typ", "band 7", 775.2, 0.4835), ("typ", "band 9", 102.1, 0.4847),
          ("typ", "125 C", 465.8, 0.4806), ("slow", "lock", 994.0, 0.4281), ("slow", "band 3", 960.2, 0.4278),
          ("slow", "band 5", 562.5, 0.4286), ("slow", "-40 C", 900.4, 0.4476), ("fast", "lock", 270.1, 0.5232),
          ("fast", "band 11", 614.8, 0.5211), ("fast", "125 C", 321.9, 0.5355),
          ("fast", "band 10 at -40 C", 715.6, 0.5197)]
HOLD = 2.036e-9


def evaluate(kpd=None, r_scale=1.0):
    """Each point's bandwidth (MHz) and peaking (dB); kpd in uA/rad replaces the fitted one, and R is
    scaled with C1 and C2 scaled the other way, which keeps the zero where it is."""
    found = []
    for corner, label, kv, fitted in POINTS:
        r, c1, c2, r3, c3 = FILTERS[corner]

        def impedance(frequency, r=r, c1=c1, c2=c2, r3=r3, c3=c3):
            return fits.filter_impedances(frequency, r * r_scale, c1 / r_scale, c2 / r_scale, r3, c3)[1]
        bandwidth, peaking = loop_transfer.figures((kpd or fitted) * 1e-6, kv * 1e6, HOLD, impedance)
        found.append((corner, label, bandwidth / 1e6, peaking))
    return found


def inside(found):
    return sum(1 for _, _, bandwidth, peaking in found if 3.0 <= bandwidth <= 6.0 and peaking <= 1.5)


def row(title, found):
    bandwidths = [bandwidth for _, _, bandwidth, _ in found]
    return (f"| {title} | {inside(found)} of {len(found)} | {min(bandwidths):.2f} to {max(bandwidths):.2f} | "
            f"{max(peaking for *_, peaking in found):.2f} |")


def main():
    print("| attempt | points inside 3 to 6 MHz and 1.5 dB | bw (MHz) | worst peaking (dB) |")
    print("|---|---|---|---|")
    print(row("as built", evaluate()))
    print(row("1: K_pd 0.375 uA/rad, the plan's", evaluate(kpd=0.375)))
    print(row("2: K_pd 0.375 uA/rad, R x0.8, C1 and C2 x1.25", evaluate(kpd=0.375, r_scale=0.8)))
    grid = [(inside(evaluate(kpd, scale)), kpd, scale)
            for kpd in np.linspace(0.1, 0.6, 26) for scale in np.linspace(0.5, 2.0, 16)]
    _, kpd, scale = max(grid)
    print(row(f"3: best of K_pd 0.1 to 0.6 uA/rad and R x0.5 to x2: K_pd {kpd:.3f} uA/rad, R x{scale:.2f}",
              evaluate(kpd, scale)))


if __name__ == "__main__":
    main()
