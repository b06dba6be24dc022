"""Known-answer tests for the loop bench's measurements in benches/measure.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import (MeasureError, SlipError, ck_period, correction, detector_null,  # noqa: E402
                     lock_delay, phase_error, settling)

T_REF = 4e-9
T_VCO = T_REF / 32
SWING = 0.6e-6
QUARTERS = np.arange(4) / 4
SCATTERED = np.array([0.05, 0.31, 0.62, 0.9, 0.13])


def pump(phases, null, swing=SWING, offset=0.0):
    # current falls through zero at the null as the phase grows
    return offset - swing * np.sin(2 * np.pi * (np.asarray(phases) - null))


def circular_distance(a, b):
    return abs((a - b + 0.5) % 1.0 - 0.5)


# detector null and gain

@pytest.mark.parametrize("phases", [QUARTERS, SCATTERED], ids=["quarters", "scattered"])
@pytest.mark.parametrize("null", [0.3, 0.92])
def test_detector_null_of_known_sinusoid(phases, null):
    fit = detector_null(phases, pump(phases, null))
    assert fit["null"] == pytest.approx(null, abs=1e-9)
    assert fit["gain_a_per_rad"] == pytest.approx(-SWING, rel=1e-9)
    assert fit["kpd_a_per_rad"] == pytest.approx(SWING, rel=1e-9)
    assert fit["swing"] == pytest.approx(SWING, rel=1e-9)
    assert abs(fit["offset"]) < 1e-9 * SWING


def test_detector_rising_null_is_half_a_cycle_away():
    fit = detector_null(QUARTERS, pump(QUARTERS, 0.3), falling=False)
    assert fit["null"] == pytest.approx(0.8, abs=1e-9)
    assert fit["gain_a_per_rad"] == pytest.approx(SWING, rel=1e-9)
    assert fit["kpd_a_per_rad"] == pytest.approx(SWING, rel=1e-9)


def test_detector_reversed_characteristic_picks_other_null():
    currents = -pump(SCATTERED, 0.3)
    falling = detector_null(SCATTERED, currents)
    assert falling["null"] == pytest.approx(0.8, abs=1e-9)
    assert falling["gain_a_per_rad"] == pytest.approx(-SWING, rel=1e-9)
    rising = detector_null(SCATTERED, currents, falling=False)
    assert rising["null"] == pytest.approx(0.3, abs=1e-9)
    assert rising["gain_a_per_rad"] == pytest.approx(SWING, rel=1e-9)


def test_detector_gain_scales_with_current():
    single = detector_null(SCATTERED, pump(SCATTERED, 0.3))
    double = detector_null(SCATTERED, 2 * pump(SCATTERED, 0.3))
    assert double["null"] == pytest.approx(single["null"], abs=1e-12)
    assert double["gain_a_per_rad"] == pytest.approx(2 * single["gain_a_per_rad"], rel=1e-12)
    assert double["kpd_a_per_rad"] == pytest.approx(2 * SWING, rel=1e-9)


@pytest.mark.parametrize("share", [0.3, -0.3, 0.9])
def test_detector_offset_moves_null_by_arcsine(share):
    offset = share * SWING
    fit = detector_null(QUARTERS, pump(QUARTERS, 0.3, offset=offset))
    # offset - swing sin(x) = 0 falls at x = arcsin(share) and rises at pi - arcsin(share)
    assert fit["null"] == pytest.approx(0.3 + np.arcsin(share) / (2 * np.pi), abs=1e-9)
    assert fit["gain_a_per_rad"] == pytest.approx(-SWING * np.sqrt(1 - share ** 2), rel=1e-9)
    assert fit["offset"] == pytest.approx(offset, rel=1e-9)
    rising = detector_null(QUARTERS, pump(QUARTERS, 0.3, offset=offset), falling=False)
    assert rising["null"] == pytest.approx(0.3 + (np.pi - np.arcsin(share)) / (2 * np.pi), abs=1e-9)
    assert rising["gain_a_per_rad"] == pytest.approx(SWING * np.sqrt(1 - share ** 2), rel=1e-9)


def test_detector_null_at_zero_stays_in_range():
    for null in (0.0, 1e-13, 1 - 1e-13):
        fit = detector_null(QUARTERS, pump(QUARTERS, null))
        assert 0.0 <= fit["null"] < 1.0
        assert circular_distance(fit["null"], null) < 1e-9


def test_detector_null_ignores_point_order():
    order = np.random.default_rng(3).permutation(len(SCATTERED))
    currents = pump(SCATTERED, 0.41, offset=0.2 * SWING)
    straight = detector_null(SCATTERED, currents)
    shuffled = detector_null(SCATTERED[order], currents[order])
    assert not np.array_equal(order, np.arange(len(order)))
    for key in straight:
        assert shuffled[key] == pytest.approx(straight[key], rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("share", [1.0, 1.5, -1.2])
def test_detector_without_null_fails(share):
    with pytest.raises(MeasureError, match="no null"):
        detector_null(QUARTERS, pump(QUARTERS, 0.3, offset=share * SWING))


@pytest.mark.parametrize("phases, currents, message", [
    ([0.0, 0.25], [1e-7, -1e-7], "at least 3"),
    ([0.0, 0.25, np.nan, 0.75], [1e-7, 0.0, -1e-7, 0.0], "non-finite"),
    ([0.0, 0.25, 0.5, 0.75], [1e-7, np.nan, -1e-7, 0.0], "non-finite"),
    ([0.0, 0.25, 0.5, 0.75], [1e-7, 0.0, -1e-7], "4 phases but 3 currents"),
    ([0.0, 0.5, 1.0], [1e-7, -1e-7, 1e-7], "do not fix a sinusoid"),
    ([0.1, 0.1, 0.1, 0.1], [1e-7, 1e-7, 1e-7, 1e-7], "do not fix a sinusoid"),
])
def test_detector_bad_input_fails(phases, currents, message):
    with pytest.raises(MeasureError, match=message):
        detector_null(phases, currents)


# reference delay for lock

def lock_trace(late, count=12, start=1e-9):
    # falling crossings every T_VCO, placed so every sample sees the given late
    samples = start + np.arange(count) * T_REF
    first = (start + late) % T_VCO
    falling = first + np.arange(int((samples[-1] + 2 * T_VCO) / T_VCO) + 1) * T_VCO
    return falling, samples


@pytest.mark.parametrize("difference, shift", [
    (0.45, 0.45), (0.55, -0.45), (-0.45, -0.45), (-0.55, 0.45), (0.1, 0.1), (-0.1, -0.1),
])
def test_lock_delay_picks_nearest_shift(difference, shift):
    late_at_null = 20e-12
    falling, samples = lock_trace(late_at_null + difference * T_VCO)
    delay = lock_delay(falling, samples, T_VCO, late_at_null, 1e-9)
    assert delay == pytest.approx(1e-9 + shift * T_VCO, abs=1e-18)

    # moving the samples by the shift puts them at the null
    moved = samples + delay - 1e-9
    inside = moved[(moved > falling[0]) & (moved < falling[-1])]
    assert np.allclose(phase_error(falling, inside, T_VCO), late_at_null, atol=1e-18)


def test_lock_delay_averages_across_the_wrap():
    # errors of 0.49 and 0.51 period read as +0.49 and -0.49, whose plain mean would be zero
    falling, samples = lock_trace(0.5 * T_VCO)
    samples = samples + 0.01 * T_VCO * (-1.0) ** np.arange(len(samples))
    delay = lock_delay(falling, samples, T_VCO, 0.1 * T_VCO, 0.0)
    assert delay == pytest.approx(0.4 * T_VCO, abs=1e-18)


def test_lock_delay_uses_samples_inside_the_crossings():
    falling, samples = lock_trace(30e-12)
    outside = np.concatenate(([falling[0] - 3e-12], samples, [falling[-1] + 50e-12]))
    assert lock_delay(falling, outside, T_VCO, 10e-12, 0.0) == pytest.approx(20e-12, abs=1e-18)


@pytest.mark.parametrize("falling, samples, period, message", [
    ([1e-9, 2e-9], [3e-9], T_VCO, "no sampling instant"),
    ([1e-9, 2e-9], [1.5e-9], 0.0, "period must be positive"),
    ([1e-9, np.nan, 2e-9], [1.5e-9], T_VCO, "non-finite"),
    ([1e-9], [1.5e-9], T_VCO, "at least 2"),
    ([1e-9, 2e-9], [], T_VCO, "at least 1"),
])
def test_lock_delay_bad_input_fails(falling, samples, period, message):
    with pytest.raises(MeasureError, match=message):
        lock_delay(falling, samples, period, 0.0, 1e-9)


# settling run

NULL = 0.37


def settle_trace(start, final, count=60, constant=20.0):
    steps = np.arange(count)
    return NULL + final + (start - final) * np.exp(-steps / constant)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_exponential(sign):
    result = settling(settle_trace(sign * 0.25, 0.0), NULL)
    # the worst of the last ten is the first of them, sample 50
    assert result["worst_pct"] == pytest.approx(100 * np.exp(-50 / 20), rel=1e-9)
    assert result["start"] == pytest.approx(sign * 0.25, rel=1e-12)
    expected = sign * 0.25 * np.mean(np.exp(-np.arange(50, 60) / 20))
    assert result["final"] == pytest.approx(expected, rel=1e-9)
    assert result["slip"] == 0


def test_settling_window_follows_cycles():
    result = settling(settle_trace(0.25, 0.0), NULL, cycles=5)
    assert result["worst_pct"] == pytest.approx(100 * np.exp(-55 / 20), rel=1e-9)


@pytest.mark.parametrize("final, message", [(1.0, r"slip of \+1 "), (-1.0, r"slip of -1 "), (2.0, r"slip of \+2 ")])
def test_settling_slip_fails(final, message):
    with pytest.raises(SlipError, match=message):
        settling(settle_trace(0.25, final, count=200, constant=10.0), NULL)
    assert issubclass(SlipError, MeasureError)


def test_settling_swinging_error_gives_its_worst():
    phases = settle_trace(0.25, 0.0)
    phases[-10:] = NULL + 0.02 * (-1.0) ** np.arange(10)
    result = settling(phases, NULL)
    assert result["final"] == pytest.approx(0.0, abs=1e-15)
    assert result["worst_pct"] == pytest.approx(8.0, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_offset_from_null(sign):
    result = settling(settle_trace(sign * 0.25, sign * 0.01, count=300, constant=5.0), NULL)
    assert result["worst_pct"] == pytest.approx(4.0, rel=1e-9)
    assert result["final"] == pytest.approx(sign * 0.01, rel=1e-9)
    assert result["slip"] == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_settling_worst_picks_largest_magnitude(reverse):
    tail = np.array([0.002, -0.003, 0.005, -0.012, 0.004, 0.001, -0.002, 0.003, 0.0, 0.001])
    if reverse:
        tail = tail[::-1]
    # sample 11 from the end is larger still and lies outside the window
    phases = NULL + np.concatenate(([0.25, 0.1, 0.05], tail))
    result = settling(phases, NULL)
    assert result["worst_pct"] == pytest.approx(4.8, rel=1e-9)
    assert settling(-phases + 2 * NULL, NULL)["worst_pct"] == pytest.approx(4.8, rel=1e-9)


@pytest.mark.parametrize("phases, null, cycles, message", [
    (NULL + 0.25 * 0.5 ** np.arange(10), NULL, 10, "at least 11"),
    (np.concatenate(([NULL + 0.25], np.full(10, np.nan))), NULL, 10, "non-finite"),
    (NULL + 0.25 * 0.5 ** np.arange(20), np.nan, 10, "null must be finite"),
    (NULL + 0.25 * 0.5 ** np.arange(20), NULL, 0, "cycles"),
    (np.full(20, NULL), NULL, 10, "starts at the null"),
])
def test_settling_bad_input_fails(phases, null, cycles, message):
    with pytest.raises(MeasureError, match=message):
        settling(phases, null, cycles)


def test_settling_takes_exactly_cycles_plus_one():
    result = settling(NULL + 0.25 * 0.5 ** np.arange(11), NULL)
    assert result["worst_pct"] == pytest.approx(50.0, rel=1e-12)


# correction from the half-difference response

DECAYING = 4.0 * 0.7 ** np.arange(11)
WRONG_FIRST_STEP = np.array([4.0, 4.4, 3.0, 2.0, 1.0, 0.5, 0.3, 0.2, 0.1, 0.1, 0.0])
RINGS_FAR = np.array([4.0, 1.0, -5.2, -2.0, 1.0, 0.5, 0.2, 0.1, 0.0, 0.0, 0.0])
RINGS_NEAR = np.array([4.0, 1.0, -2.0, -1.0, 0.5, 1.0, 0.8, 0.8, 0.8, 0.8, 0.8])
CREEPING = 4.0 - 0.01 * np.arange(11)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("response, opposes, ends_lower, bounded", [
    (DECAYING, True, True, True),
    (np.full(11, 4.0), False, False, True),
    (CREEPING, True, False, True),
    (4.0 * 1.1 ** np.arange(11), False, False, False),
    (WRONG_FIRST_STEP, False, True, True),
    (RINGS_FAR, True, True, False),
    (RINGS_NEAR, True, True, True),
], ids=["decaying", "flat", "creeping", "growing", "wrong-first-step", "rings-far", "rings-near"])
def test_correction_parts(sign, response, opposes, ends_lower, bounded):
    result = correction(sign * response)
    assert (result["opposes"], result["ends_lower"], result["bounded"]) == (opposes, ends_lower, bounded)
    assert result["passed"] == (opposes and ends_lower and bounded)
    assert ("away from zero" in result["reason"]) == (not opposes)
    assert ("not under 0.9" in result["reason"]) == (not ends_lower)
    assert ("above 1.2" in result["reason"]) == (not bounded)
    assert (result["reason"] == "") == result["passed"]


def test_correction_limits_at_their_edges():
    # binary fractions, so the products land exactly on the limits
    assert not correction([1.0, 0.5, 0.9])["ends_lower"]
    assert correction([1.0, 0.5, 0.875])["ends_lower"]
    assert correction([1.0, 0.5, -1.2, 0.0])["bounded"]
    assert not correction([1.0, 0.5, -1.25, 0.0])["bounded"]
    assert not correction([1.0, 1.0, 0.0])["opposes"]


@pytest.mark.parametrize("response, message", [
    ([0.0, 0.1, 0.0], "starts at zero"),
    ([np.nan, 1.0, 0.5], "non-finite"),
    ([1.0, np.nan, 0.5], "non-finite"),
    ([1.0], "at least 2"),
])
def test_correction_bad_input_fails(response, message):
    with pytest.raises(MeasureError, match=message):
        correction(response)


# ck period

def test_ck_period_of_first_cycles():
    samples = 1e-9 + np.arange(14) * T_REF
    samples[10] += 0.5e-12
    # instants past the window must not count
    samples[11:] += 40e-12
    assert ck_period(samples, 10) == pytest.approx(T_REF + 0.05e-12, rel=1e-12)
    assert ck_period(samples, 5) == pytest.approx(T_REF, rel=1e-12)


@pytest.mark.parametrize("samples, cycles, message", [
    (np.arange(10) * T_REF, 10, "at least 11"),
    (np.array([0.0, 2 * T_REF, T_REF]), 2, "must increase"),
    (np.array([0.0, T_REF, np.nan]), 2, "non-finite"),
    (np.arange(10) * T_REF, 0, "cycles"),
])
def test_ck_period_bad_input_fails(samples, cycles, message):
    with pytest.raises(MeasureError, match=message):
        ck_period(samples, cycles)
