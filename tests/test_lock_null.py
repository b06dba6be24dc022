"""Known-answer tests for the loop's own null and the harmonic of the two lock runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError, NoNullError, excess_at, lock_harmonic, pump_cycles, pump_null  # noqa: E402
from test_lock_runs import CYCLES, T_REF, T_VCO, VDD, run, window  # noqa: E402

STEP = 4e-12


# harmonic from the late and early runs

def step_runs(correction, drift):
    """Late and early runs that start 4 ps either side and close at correction s/s, both drifting at drift."""
    late = window(*run(late=STEP, ramp=drift - correction))
    early = window(*run(late=-STEP, ramp=drift + correction))
    return late, early


def test_half_sum_cancels_the_step():
    late, early = step_runs(correction=1e-4, drift=0.0)

    # each run alone spends 0.0032 of the band on the step
    assert late["harmonic"] - early["harmonic"] == pytest.approx(2 * 32 * 1e-4, rel=0.02)
    assert lock_harmonic(late["harmonic"], early["harmonic"]) == pytest.approx(32.0, abs=2e-5)


@pytest.mark.parametrize("drift", [5e-5, -5e-5])
def test_half_sum_keeps_a_common_drift_in_both_orders(drift):
    late, early = step_runs(correction=1e-4, drift=drift)
    expected = 32 / (1 + drift)
    assert lock_harmonic(late["harmonic"], early["harmonic"]) == pytest.approx(expected, abs=2e-5)
    assert lock_harmonic(early["harmonic"], late["harmonic"]) == pytest.approx(expected, abs=2e-5)
    assert abs(expected - 32) > 1e-3


@pytest.mark.parametrize("harmonic", [31, 33])
def test_either_run_on_another_harmonic_fails(harmonic):
    other = window(*run(harmonic=harmonic))["harmonic"]
    good = window(*run())["harmonic"]
    for pair in ((other, good), (good, other)):
        with pytest.raises(MeasureError, match=f"harmonic {harmonic}"):
            lock_harmonic(*pair)


def test_harmonic_needs_two_finite_counts():
    with pytest.raises(MeasureError):
        lock_harmonic(32.0, float("nan"))


# the pump's mean current by cycle

def pumped(late, ramp, gain, offset, stop=30e-9):
    """A run whose pump holds, through each cycle from a falling edge of ck, offset + gain x the tank's
    lateness at that edge."""
    time, tank, _, ck = run(late=late, ramp=ramp, stop=stop)
    edges = (np.arange(int(stop / T_REF) + 1) + 0.5) * T_REF
    current = np.zeros_like(time)
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time < end)
        current[inside] = offset + gain * (late + ramp * begin)
    return time, current, ck, tank


def test_cycles_pair_each_current_with_its_opening_edge():
    time, current, ck, tank = pumped(late=-2e-12, ramp=1e-4, gain=2e4, offset=10e-9)
    errors, currents = pump_cycles(time, current, ck, tank, VDD / 2, 4.1e-9, 3, T_VCO)
    edges = (np.arange(1, 4) + 0.5) * T_REF
    assert errors == pytest.approx(-2e-12 + 1e-4 * edges, abs=0.02e-12)
    assert currents == pytest.approx(10e-9 + 2e4 * (-2e-12 + 1e-4 * edges), rel=0.02)


def test_cycles_need_enough_edges():
    time, current, ck, tank = pumped(late=0.0, ramp=0.0, gain=1e4, offset=0.0, stop=10e-9)
    with pytest.raises(MeasureError, match="falling edges"):
        pump_cycles(time, current, ck, tank, VDD / 2, 4.1e-9, CYCLES, T_VCO)


# the null from cycles on both sides

def test_null_and_gain_from_a_line():
    errors = np.array([-3.1e-12, -2.6e-12, 1.9e-12, 2.4e-12])
    currents = 20e-9 + 1e4 * (errors - 0.7e-12)
    found = pump_null(errors, currents, T_VCO)
    assert found["null"] == pytest.approx(0.7e-12 - 2e-12, abs=1e-16)

    # 10 nA per ps over a 125 ps carrier cycle
    assert found["kpd_a_per_rad"] == pytest.approx(1e4 * T_VCO / (2 * np.pi), rel=1e-9)


def test_null_does_not_depend_on_the_order_of_cycles():
    errors = np.array([-2e-12, -1e-12, 1e-12, 3e-12])
    currents = 5e3 * (errors - 0.5e-12)
    forward = pump_null(errors, currents, T_VCO)["null"]
    backward = pump_null(errors[::-1], currents[::-1], T_VCO)["null"]
    assert forward == pytest.approx(0.5e-12, abs=1e-16)
    assert backward == pytest.approx(forward, abs=1e-18)


def test_a_pump_of_the_wrong_sign_has_no_null():
    errors = np.array([-2e-12, 2e-12])
    with pytest.raises(NoNullError, match="not up"):
        pump_null(errors, -1e4 * errors, T_VCO)


def test_a_null_far_beyond_the_cycles_is_refused():
    errors = np.array([-1e-12, 1e-12])
    with pytest.raises(NoNullError, match="beyond"):
        pump_null(errors, 1e4 * (errors - 5e-12), T_VCO)


def test_null_refuses_garbled_cycles():
    with pytest.raises(MeasureError):
        pump_null([1e-12, 2e-12], [1e-9], T_VCO)
    with pytest.raises(MeasureError):
        pump_null([1e-12, 1e-12], [1e-9, 2e-9], T_VCO)
    with pytest.raises(MeasureError):
        pump_null([1e-12, float("nan")], [1e-9, 2e-9], T_VCO)


# the model oscillator's excess phase at another null

def test_a_later_null_is_a_smaller_excess():
    # 2.5 ps later on a 125 ps carrier is 0.02 cycle less
    assert excess_at(0.60, -27e-12, -24.5e-12, T_VCO) == pytest.approx(0.58, abs=1e-12)
    assert excess_at(0.60, -24.5e-12, -27e-12, T_VCO) == pytest.approx(0.62, abs=1e-12)


def test_excess_moves_by_the_nearest_way_round():
    # 120 ps later is 5 ps earlier on a 125 ps cycle
    assert excess_at(0.10, -60e-12, 60e-12, T_VCO) == pytest.approx(0.14, abs=1e-12)


def test_excess_refuses_garbled_input():
    with pytest.raises(MeasureError):
        excess_at(0.1, float("nan"), 0.0, T_VCO)
    with pytest.raises(MeasureError):
        excess_at(0.1, 0.0, 1e-12, 0.0)
