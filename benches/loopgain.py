#!/usr/bin/env python3
"""Loop-gain bench: closed-loop bandwidth and peaking of the sampled loop fitted at the corner."""

import sys

import fits
import measure
from spice import CPU_SECONDS, ROOT, BenchError, Corner, SimulationError

sys.path.insert(0, str(ROOT / "model"))

import loop_transfer  # noqa: E402


def point(label, law, band, vdd, detector, scale, filter_fit):
    """One lock point: vt where the band reaches 8.0 GHz, its K_v and K_pd, and the loop's figures."""
    table = law["table"]
    vt = fits.table_lock_vt(table, band, vdd)
    if vt is None:
        print(f"point {label}: band {band} does not reach {fits.F_TARGET / 1e9:.1f} GHz between 0 and {vdd} V "
              f"at {law['temperature']:g} C, so the search never locks there")
        return None
    kv = fits.table_kv(table, band, vt) * 1e9
    kv_law = fits.law_kv(law, band, vt) * 1e9
    vt_law = fits.lock_vt(law, band, vdd)
    if not kv > 0:
        raise BenchError(f"point {label}: band {band} tunes {kv / 1e6:.1f} MHz/V at vt {vt:.3f} V, not up with vt")
    kpd = fits.kpd_at(detector, vt) * scale

    def impedance(frequency):
        return loop_transfer.impedance_at(frequency, filter_fit["frequency"], filter_fit["z"])

    bandwidth, peaking = loop_transfer.figures(kpd, kv, detector["hold"], impedance)
    print(f"point {label}: band {band} at {law['temperature']:g} C, vt {vt:.3f} V, K_v {kv / 1e6:.1f} MHz/V "
          f"(the law's {kv_law / 1e6:.1f} there, "
          + ("and no lock point" if vt_law is None else
             f"{fits.law_kv(law, band, vt_law) * 1e3:.1f} at its own lock point {vt_law:.3f} V")
          + f", its worst error {law['worst_mhz']:.2f} MHz), "
          f"K_pd {kpd * 1e6:.4f} uA/rad, K_pd K_v {kpd * 1e6 * kv / 1e6:.0f} uA MHz/(V rad), "
          f"bw {bandwidth / 1e6:.3f} MHz, peaking {peaking:.3f} dB")

    # the pump's characteristic clips, so its slope at the null exceeds the sinusoid's K_pd
    if detector["secant_low"] is not None and detector["secant_high"] is not None:
        steeper = fits.kpd_at(detector, vt, "secant_low", "secant_high") * scale
        wider, higher = loop_transfer.figures(steeper, kv, detector["hold"], impedance)
        print(f"  with the secant K_pd {steeper * 1e6:.4f} uA/rad: bw {wider / 1e6:.3f} MHz, peaking {higher:.3f} dB")
    return {"label": label, "band": band, "vt": vt, "kv": kv, "kpd": kpd, "bw": bandwidth, "peaking": peaking}


def worst(found):
    """The points with the narrowest and the widest bandwidth and with the most peaking."""
    if not found:
        raise BenchError("no lock point was evaluated")
    return (min(found, key=lambda result: result["bw"]), max(found, key=lambda result: result["bw"]),
            max(found, key=lambda result: result["peaking"]))


def main():
    try:
        corner = Corner()
        own = fits.temperature_of(corner)
        far = fits.far_temperature(own)
        vdd = corner.vdd
        mid = round(vdd / 2, 4)

        law = fits.oscillator(corner)
        start = len(CPU_SECONDS)
        low = fits.held_detector(corner, fits.WINDOW_EDGE, law["amp"], law["common"], "detector_low")
        print(f"kpd_ua_rad_low = {low['kpd'] * 1e6:.4f}")
        print(f"offset_na_low = {low['offset'] * 1e9:.2f}")

        # A pump with no lock point at the low end leaves the loop there without gain, so the bench stops
        # before the high end and prints no kpd_ua_rad_high, which then counts as failed.
        if low["kpd"] == 0:
            print("the pump current has no lock point at the low end of the vc window, so the loop has no gain "
                  "there; the high end and the lock points are not run")
            print("bw_mhz = 0")
            print(f"run cpu ({corner.name}): {sum(CPU_SECONDS.values()):.0f} CPU-s of ngspice "
                  f"for {len(CPU_SECONDS)} runs")
            return 0
        high = fits.held_detector(corner, vdd - fits.WINDOW_EDGE, law["amp"], law["common"], "detector_high")
        detector = fits.window_ends(corner, low, high, start)
        print(f"kpd_ua_rad_high = {detector['kpd_high'] * 1e6:.4f}")
        print(f"offset_na_high = {high['offset'] * 1e9:.2f}")
        print(f"fit detector ({corner.name}): {detector['cpu_s']:.0f} CPU-s")

        law_far = fits.oscillator(corner, far, band=law["band"])
        filters = {own: fits.filter(corner), far: fits.filter(fits.at_temperature(corner, far))}

        # K_pd at the far end is taken to follow the tank's amplitude, the detector being run at the corner's own
        scale = law_far["amp"] / law["amp"]
        print(f"K_pd at {far:g} C is the detector's at {own:g} C times the tank amplitude's ratio "
              f"{law_far['amp']:.3f} / {law['amp']:.3f} = {scale:.3f}")

        band, band_far = law["band"], law_far["band"]
        print(f"band search (nearest {fits.F_TARGET / 1e9:.1f} GHz at vt {mid} V): band {band} at {own:g} C, "
              f"band {band_far} at {far:g} C")

        plan = [("lock", law, band, 1.0, filters[own])]
        plan += [(f"neighbour{offset:+d}", law, band + offset, 1.0, filters[own])
                 for offset in (-1, 1) if band + offset in fits.CODES]
        plan.append((f"taken to {far:g} C", law_far, band, scale, filters[far]))
        if band_far != band:
            plan.append((f"found at {far:g} C, taken to {own:g} C", law, band_far, 1.0, filters[own]))
        found, seen = [], {}
        for label, fit, code, factor, filter_fit in plan:
            key = (fit["temperature"], code)
            if key in seen:
                print(f"point {label}: the same as point {seen[key]}")
                continue
            seen[key] = label
            found.append(point(label, fit, code, vdd, detector, factor, filter_fit))
        if found[0] is None:
            raise BenchError(f"the band that the search chooses, {band}, cannot reach {fits.F_TARGET / 1e9:.1f} GHz")
        found = [result for result in found if result is not None]
    except (BenchError, SimulationError, measure.MeasureError, loop_transfer.TransferError, OSError) as error:
        print(f"loopgain bench failed: {error}", file=sys.stderr)
        return 1

    narrow, wide, peak = worst(found)
    print(f"worst: narrowest {narrow['label']}, widest {wide['label']}, most peaking {peak['label']}")
    print(f"bw_mhz = {narrow['bw'] / 1e6:.4f}")
    print(f"bw_mhz = {wide['bw'] / 1e6:.4f}")
    print(f"peaking_db = {peak['peaking']:.4f}")
    print(f"run cpu ({corner.name}): {sum(CPU_SECONDS.values()):.0f} CPU-s of ngspice for {len(CPU_SECONDS)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
