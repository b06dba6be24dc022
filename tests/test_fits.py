"""Known-answer tests for the model's fits in benches/fits.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import fits  # noqa: E402
from measure import MeasureError  # noqa: E402

# a tank about like the design's: 9.12 GHz at code 0 down to 7.45 GHz at code 15 at vt = 0.6 V, where band
# 9 reaches 8.0 GHz, on three varactor groups 0.12 V wide whose steps sit near 0.4, 0.65 and 0.9 V
LAW = {"c0": 0.01215, "cb": [0.0004, 0.0008, 0.0016, 0.0032],
       "groups": [[-0.00035, 0.42, 0.12], [-0.0002, 0.66, 0.12], [-0.0001, 0.88, 0.12]]}


def law_points(law=LAW, band=9, vdd=1.2):
    mid = vdd / 2
    points = [(code, mid, fits.law_frequency(law, code, mid)) for code in fits.BAND_CODES]
    points += [(band, share * vdd, fits.law_frequency(law, band, share * vdd)) for share in fits.TUNE_POINTS]
    return points


# oscillator law

def test_law_recovered_from_its_points():
    found = fits.fit_law(law_points())
    assert found["c0"] == pytest.approx(LAW["c0"], rel=1e-6)
    assert found["cb"] == pytest.approx(LAW["cb"], rel=1e-5)
    for group, expected in zip(found["groups"], LAW["groups"]):
        assert group[0] == pytest.approx(expected[0], rel=1e-4)
        assert group[1] == pytest.approx(expected[1], abs=1e-5)
        assert group[2] == pytest.approx(expected[2], abs=1e-5)
    assert max(abs(point[3]) for point in found["points"]) < 1e-3


def test_law_kv_recovered_at_the_lock_point():
    found = fits.fit_law(law_points())
    vt = fits.lock_vt(LAW, 9, 1.2)
    assert fits.lock_vt(found, 9, 1.2) == pytest.approx(vt, abs=1e-5)
    assert fits.law_kv(found, 9, vt) == pytest.approx(fits.law_kv(LAW, 9, vt), rel=1e-4)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_law_error_shows_a_point_off_the_law(offset):
    points = law_points()
    code, vt, frequency = points[3]
    points[3] = (code, vt, frequency + offset)
    found = fits.fit_law(points)
    assert max(abs(point[3]) for point in found["points"]) > 10


def test_law_swapped_bits_are_seen():
    swapped = dict(LAW, cb=[LAW["cb"][1], LAW["cb"][0]] + LAW["cb"][2:])
    found = fits.fit_law(law_points(swapped))
    assert found["cb"][0] == pytest.approx(0.0008, rel=1e-5)
    assert found["cb"][1] == pytest.approx(0.0004, rel=1e-5)


def test_law_falling_varactor_keeps_its_sign():
    falling = dict(LAW, groups=[[-height, centre, width] for height, centre, width in LAW["groups"]])
    found = fits.fit_law(law_points(falling))
    assert [group[0] for group in found["groups"]] == pytest.approx([0.00035, 0.0002, 0.0001], rel=1e-4)


def test_law_frequency_kv_and_lock_point():
    vdd = 1.2
    band = fits.nearest_band(LAW, vdd / 2)
    frequencies = [fits.law_frequency(LAW, code, vdd / 2) for code in fits.CODES]
    assert band == int(np.argmin(np.abs(np.array(frequencies) - 8.0)))
    vt = fits.lock_vt(LAW, band, vdd)
    assert fits.law_frequency(LAW, band, vt) == pytest.approx(8.0, abs=1e-9)
    step = 1e-5
    slope = (fits.law_frequency(LAW, band, vt + step) - fits.law_frequency(LAW, band, vt - step)) / (2 * step)
    assert fits.law_kv(LAW, band, vt) == pytest.approx(slope, rel=1e-6)
    assert fits.lock_vt(LAW, 0, vdd) is None


def test_law_by_hand_with_a_polynomial():
    law = {"c0": 0.016, "cb": [0.001, 0.002, 0.004, 0.008], "p": [-0.002, 0.0005, -0.0001],
           "groups": [[-0.0001, 0.5, 0.1]]}
    # band 5 sets b0 and b2; at 0.6 V the polynomial adds -0.0012 + 0.00018 - 0.0000216
    expected = 0.016 + 0.005 - 0.0012 + 0.00018 - 0.0000216 - 0.0001 * np.tanh(1.0)
    assert fits.law_frequency(law, 5, 0.6) == pytest.approx(expected ** -0.5, rel=1e-12)


def test_law_matches_the_model():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
    import phase_domain

    params = {"vdd": 1.2, "oscillator": LAW}
    for code, vt in ((0, 0.1), (9, 0.55), (15, 1.1)):
        assert phase_domain.frequency(params, code, vt) == pytest.approx(fits.law_frequency(LAW, code, vt) * 1e9,
                                                                         rel=1e-12)


@pytest.mark.parametrize("points", [
    law_points()[:12],
    [(16, 0.6, 8.0)] + law_points()[1:],
    [(0, 0.6, float("nan"))] + law_points()[1:],
    [(0, 0.6, -8.0)] + law_points()[1:],
    [(code, 0.6, f) for code, _, f in law_points()],
    [(code, vt, 8.0 if code == 9 else f) for code, vt, f in law_points()],
    [(9, vt, f) for _, vt, f in law_points()],
])
def test_law_refuses_garbled_points(points):
    with pytest.raises(MeasureError):
        fits.fit_law(points)


# detector

def pump(leads, offset, swing, null):
    return offset + swing * np.sin(2 * np.pi * (np.asarray(leads) - null))


@pytest.mark.parametrize("null", [-0.3, 0.05, 0.42])
def test_sinusoid_recovered(null):
    leads = np.arange(7) / 7 + 0.013
    found = fits.sinusoid(leads, pump(leads, 20e-9, -80e-9, null))
    assert found["offset"] == pytest.approx(20e-9, rel=1e-9)
    assert found["swing"] == pytest.approx(-80e-9, rel=1e-9)
    assert found["null"] == pytest.approx(null, abs=1e-9)
    assert found["kpd"] == pytest.approx(80e-9 * np.sqrt(1 - 0.25 ** 2), rel=1e-9)


def test_sinusoid_rising_pump_moves_the_null_half_a_cycle():
    leads = np.arange(6) / 6
    found = fits.sinusoid(leads, pump(leads, 0.0, 80e-9, 0.1))
    assert found["swing"] < 0
    assert found["null"] == pytest.approx(-0.4, abs=1e-9)


def test_sinusoid_without_lock_point_gives_no_gain():
    leads = np.arange(6) / 6
    assert fits.sinusoid(leads, pump(leads, 100e-9, -80e-9, 0.0))["kpd"] == 0.0


@pytest.mark.parametrize("leads, currents", [
    ([0.0, 0.25, 0.5], [1e-9, 2e-9]),
    ([0.1, 0.1, 0.1, 0.1], [1e-9, 2e-9, 3e-9, 4e-9]),
    ([0.0, 0.25, 0.5, 0.75], [1e-9, float("nan"), 3e-9, 4e-9]),
    ([0.0, 0.5], [1e-9, 2e-9]),
])
def test_sinusoid_refuses_garbled_cycles(leads, currents):
    with pytest.raises(MeasureError):
        fits.sinusoid(leads, currents)


def test_sweep_cycles_reads_lead_and_mean_current():
    carrier = 8.0e9 + fits.SWEEP_HZ
    time = np.arange(0, 40e-9, 1e-12)
    ck = np.interp(time % 4e-9, [0, 0.05e-9, 1.95e-9, 2.05e-9, 3.95e-9, 4e-9], [0.6, 1.2, 1.2, 0.0, 0.0, 0.6])
    tank = np.sin(2 * np.pi * (carrier * time + 0.1))
    current = np.where((time % 4e-9) >= 2e-9, 30e-9, 0.0)
    leads, currents = fits.sweep_cycles(time, current, ck, tank, 0.6, carrier, 6e-9)
    edges = np.arange(2e-9, 40e-9, 4e-9)
    edges = edges[edges > 6e-9][:-1]

    # the tank falls through zero where its own phase passes half a cycle
    expected = ((carrier * edges + 0.1 - 0.5) + 0.5) % 1.0 - 0.5
    assert leads == pytest.approx(expected, abs=1e-4)
    assert currents == pytest.approx(np.full(len(edges), 15e-9), rel=2e-3)


def test_hold_is_the_low_time_of_ck():
    time = np.arange(0, 40e-9, 1e-12)
    ck = np.interp(time % 4e-9, [0, 0.05e-9, 2.35e-9, 2.45e-9, 3.95e-9, 4e-9], [0.6, 1.2, 1.2, 0.0, 0.0, 0.6])
    assert fits.low_time(time, ck, 0.6, 6e-9) == pytest.approx(1.6e-9, abs=1e-13)


@pytest.mark.parametrize("low, high", [(0.4e-6, 0.6e-6), (0.6e-6, 0.4e-6)])
def test_kpd_between_the_window_ends(low, high):
    fit = {"kpd_low": low, "kpd_high": high, "vc_low": 0.3, "vc_high": 0.9}
    assert fits.kpd_at(fit, 0.3) == pytest.approx(low)
    assert fits.kpd_at(fit, 0.9) == pytest.approx(high)
    assert fits.kpd_at(fit, 0.75) == pytest.approx(low + 0.75 * (high - low))


# filter

FILTER = {"r": 20e3, "c1": 21e-12, "c2": 0.45e-12, "r3": 2e3, "c3": 0.5e-12}
SWEEP = np.geomspace(fits.AC_START, fits.AC_STOP, 141)


@pytest.mark.parametrize("values", [FILTER, dict(FILTER, r=10e3, c2=0.9e-12), dict(FILTER, r3=4e3, c3=0.25e-12)])
def test_filter_recovered(values):
    z_vc, z_vt = fits.filter_impedances(SWEEP, **values)
    found = fits.fit_filter(SWEEP, z_vc, z_vt)
    for key, value in values.items():
        assert found[key] == pytest.approx(value, rel=1e-6)
    assert found["error"] < 1e-9


def test_filter_low_frequency_is_the_total_capacitance():
    z_vc, z_vt = fits.filter_impedances(np.array([1e3]), **FILTER)
    total = FILTER["c1"] + FILTER["c2"] + FILTER["c3"]
    assert abs(z_vt[0]) == pytest.approx(1 / (2 * np.pi * 1e3 * total), rel=1e-3)


def test_filter_refuses_garbled_sweeps():
    z_vc, z_vt = fits.filter_impedances(SWEEP, **FILTER)
    broken = z_vt.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        fits.fit_filter(SWEEP, z_vc, broken)
    with pytest.raises(MeasureError):
        fits.fit_filter(SWEEP[::-1], z_vc, z_vt)
    with pytest.raises(MeasureError):
        fits.fit_filter(SWEEP[:5], z_vc[:5], z_vt[:5])
    with pytest.raises(MeasureError):
        fits.fit_filter(SWEEP, z_vc, -z_vt)


def test_filter_sweep_file(tmp_path):
    z_vc, z_vt = fits.filter_impedances(SWEEP, **FILTER)
    rows = ["frequency vcr vci vtr vti"] + [f"{f:.12e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e}"
                                           for f, a, b in zip(SWEEP, z_vc, z_vt)]
    path = tmp_path / "filter.txt"
    path.write_text("\n".join(rows) + "\n")
    frequency, read_vc, read_vt = fits.read_ac(path)
    assert fits.fit_filter(frequency, read_vc, read_vt)["r"] == pytest.approx(20e3, rel=1e-6)
    path.write_text("\n".join(["frequency vcr vci"] + rows[1:]) + "\n")
    with pytest.raises(MeasureError):
        fits.read_ac(path)
    path.write_text("\n".join(rows[:4]) + "\n")
    with pytest.raises(MeasureError):
        fits.read_ac(path)


def test_far_temperature():
    assert fits.far_temperature(27) == 125
    assert fits.far_temperature(125) == -40
    assert fits.far_temperature(-40) == 125


def test_secant_through_the_falling_zero():
    leads = np.arange(6) / 6
    currents = pump(leads, 0.0, -100e-9, 1 / 12)
    expected = (currents[0] - currents[1]) / (1 / 6) / (2 * np.pi)
    assert fits.secant_kpd(leads, currents) == pytest.approx(expected, rel=1e-9)
    assert fits.secant_kpd(leads[::-1], currents[::-1]) == pytest.approx(expected, rel=1e-9)
    assert fits.secant_kpd(leads, np.full(6, 1e-9)) is None


# tuning table

def tanh_curve(vt):
    return 7.8835 + 0.19547 * np.tanh((np.asarray(vt) - 0.46) / 0.215)


def table_points(vdd=1.2, band=9):
    mid = vdd / 2
    step = 0.25e-3
    coded = [(code, mid, (tanh_curve(mid) ** -2 + step * (code - band)) ** -0.5) for code in fits.BAND_CODES]
    tuned = [(band, share * vdd, tanh_curve(share * vdd)) for share in fits.TUNE_POINTS]
    return coded, tuned


def table(band=9):
    return fits.tuning_table(*table_points(band=band), band)


def test_table_kv_within_ten_percent_of_a_tanh_varactor():
    found = table()
    grid = np.linspace(0.3, 0.9, 25)
    exact = 0.19547 / 0.215 / np.cosh((grid - 0.46) / 0.215) ** 2
    kv = np.array([fits.table_kv(found, 9, vt) for vt in grid])
    assert np.all(np.abs(kv / exact - 1) < 0.1)
    assert fits.table_frequency(found, 9, 0.72) == pytest.approx(tanh_curve(0.72), abs=1e-9)


def test_table_moves_bands_by_their_bit_weights():
    found = table()
    assert found["cb"] == pytest.approx([0.25e-3, 0.5e-3, 1e-3, 2e-3], rel=1e-6)
    expected = (tanh_curve(0.6) ** -2 - 4 * 0.25e-3) ** -0.5
    assert fits.table_frequency(found, 5, 0.6) == pytest.approx(expected, rel=1e-9)


def test_table_lock_point_and_band():
    found = table()
    vt = fits.table_lock_vt(found, 9, 1.2)
    assert fits.table_frequency(found, 9, vt) == pytest.approx(8.0, abs=1e-9)
    assert fits.table_lock_vt(found, 0, 1.2) is None
    frequencies = [fits.table_frequency(found, code, 0.6) for code in fits.CODES]
    assert fits.table_band(found, 0.6) == int(np.argmin(np.abs(np.array(frequencies) - 8.0)))


def test_table_refuses_garbled_points():
    coded, tuned = table_points()
    with pytest.raises(MeasureError):
        fits.tuning_table(coded, tuned[:2], 9)
    with pytest.raises(MeasureError):
        fits.tuning_table(coded, tuned + [tuned[0]], 9)
    with pytest.raises(MeasureError):
        fits.tuning_table(coded[:4], tuned, 9)
    with pytest.raises(MeasureError):
        fits.tuning_table(coded, tuned, 8)
    with pytest.raises(MeasureError):
        fits.tuning_table([(code, 0.5 + 0.01 * code, f) for code, _, f in coded], tuned, 9)


# helper pump

def helper_waves(pump, narrow, wide, step=2e-12):
    """ck and fb edges of the helper schedule and a pump that drives pump amps for the offset beyond the zone."""
    cycles = fits.helper_schedule()
    period, first = 4e-9, 2e-9
    time = np.arange(-1e-9, first + (len(cycles) + 0.5) * period, step)
    ck, fb, current = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    for index, cycle in enumerate(cycles):
        ref = first + index * period
        edge = ref + cycle.delta
        ck[(time >= ref) & (time < ref + period / 2)] = 1.2
        fb[(time >= edge) & (time < edge + period / 2)] = 1.2
        zone = wide if cycle.wide else narrow
        beyond = abs(cycle.delta) - zone
        if beyond > 0 and cycle.part in ("narrow", "wide"):
            start = min(ref, edge)
            current[(time >= start) & (time < start + beyond)] = np.sign(cycle.delta) * pump
    return time, ck, fb, current, cycles


def test_helper_pump_and_zones():
    time, ck, fb, current, cycles = helper_waves(40e-6, 1.0e-9, 1.5e-9)
    found = fits.helper_figures(time, ck, fb, current, cycles, 1.2)
    assert found["pump"] == pytest.approx(40e-6, rel=0.02)
    # an edge is where the charge reaches the threshold, 25 ps of this pump beyond the zone
    beyond = fits.pfd.THRESHOLD / 40e-6
    for side in ("late", "early"):
        assert found[f"zone_narrow_{side}"] == pytest.approx(1.0e-9 + beyond, abs=2e-12)
        assert found[f"zone_wide_{side}"] == pytest.approx(1.5e-9 + beyond, abs=2e-12)


def test_helper_wrong_way_pump_fails():
    time, ck, fb, current, cycles = helper_waves(40e-6, 1.0e-9, 1.5e-9)
    with pytest.raises(Exception):
        fits.helper_figures(time, ck, fb, -current, cycles, 1.2)
    with pytest.raises(Exception):
        fits.helper_figures(time, ck, fb, current, cycles[:-3], 1.2)


# ILFD

@pytest.mark.parametrize("half_range", [60e6, 150e6])
def test_adler_half_range(half_range):
    psi = np.arcsin(fits.DETUNE / half_range) / (2 * np.pi)
    assert fits.adler_half_range(fits.DETUNE, 0.31 + psi, 0.31 - psi) == pytest.approx(half_range, rel=1e-9)
    assert fits.adler_half_range(fits.DETUNE, 0.31 - psi, 0.31 + psi) == pytest.approx(half_range, rel=1e-9)


def test_adler_half_range_tolerates_a_moved_centre():
    half_range, shift = 100e6, 5e6
    above = np.arcsin((fits.DETUNE - shift) / half_range) / (2 * np.pi)
    below = np.arcsin((-fits.DETUNE - shift) / half_range) / (2 * np.pi)
    assert fits.adler_half_range(fits.DETUNE, above, below) == pytest.approx(half_range, rel=0.01)


@pytest.mark.parametrize("above, below", [(0.1, 0.1), (float("nan"), 0.1), (0.25, -0.25)])
def test_adler_half_range_refuses_garbled_phases(above, below):
    with pytest.raises(MeasureError):
        fits.adler_half_range(fits.DETUNE, above, below)


def test_locked_phase_against_half_the_injection():
    injection, fnom = 8.04e9, 8.0e9
    time = np.arange(0, 20e-9, 1e-12)
    excess = (injection - fnom) * time
    output = np.sin(2 * np.pi * (injection / 2 * time - 0.1))
    phase = fits.locked_phase(time, output, excess, fnom, 10e-9, 13e-9, injection)
    # an output that lags half the injection reads negative
    assert ((phase + 0.1 + 0.5) % 1.0 - 0.5) == pytest.approx(0.0, abs=1e-3)


def test_locked_phase_refuses_a_drifting_output():
    injection, fnom = 8.04e9, 8.0e9
    time = np.arange(0, 20e-9, 1e-12)
    excess = (injection - fnom) * time
    output = np.sin(2 * np.pi * ((injection / 2 + 2e6) * time))
    with pytest.raises(Exception):
        fits.locked_phase(time, output, excess, fnom, 10e-9, 13e-9, injection)


def test_the_ilfd_schedule_holds_the_largest_bit_longer():
    ends = fits.ilfd_schedule([0, 3, 4, 5], 12e-9, 6e-9, 4, 16e-9)
    assert ends == pytest.approx([12e-9, 18e-9, 34e-9, 40e-9])
    assert fits.ilfd_schedule([4, 5], 12e-9, 6e-9, 4, 16e-9) == pytest.approx([12e-9, 18e-9])
