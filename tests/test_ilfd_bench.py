"""Known-answer tests for the ILFD bench's lock decision and edge search."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ilfd  # noqa: E402
from measure import MeasureError  # noqa: E402

F_INJECTED = 8.0e9
STOP = 16e-9


def waves(output_frequency, amplitude=0.15, drift_hz=0.0, seed=1):
    # irregular steps as ngspice takes them
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 2.5e-12, int(STOP / 1e-12)))))
    time = time[time <= STOP + 0.1e-9]
    phase = F_INJECTED * time
    output = amplitude * np.sin(2 * np.pi * (output_frequency + drift_hz) * time + 0.3)
    return {"time": time, "v(dp)": 0.52 + output / 2, "v(dn)": 0.52 - output / 2, "v(phase)": phase}


def test_exact_half_is_locked():
    result = ilfd.step_result(waves(F_INJECTED / 2), 0.0, STOP)
    assert result["lock"]
    assert result["drift"] < 0.05e-12
    assert result["frequency"] == pytest.approx(4.0e9, rel=1e-5)
    assert result["swing"] == pytest.approx(0.15, rel=0.02)


def test_quarter_percent_off_is_not_locked():
    # 0.25 % of 4 GHz slips 7.5 ps over the 3 ns window
    result = ilfd.step_result(waves(F_INJECTED / 2 * 1.0025), 0.0, STOP)
    assert not result["lock"]
    assert result["drift"] == pytest.approx(7.5e-12, rel=0.1)


def test_either_sign_of_slip_fails():
    for factor in (0.999, 1.001):
        assert not ilfd.step_result(waves(F_INJECTED / 2 * factor), 0.0, STOP)["lock"]


def test_divide_by_three_is_not_locked():
    result = ilfd.step_result(waves(F_INJECTED / 3), 0.0, STOP)
    assert not result["lock"]
    assert result["frequency"] == pytest.approx(F_INJECTED / 3, rel=1e-4)


def test_small_swing_is_not_locked():
    result = ilfd.step_result(waves(F_INJECTED / 2, amplitude=0.05), 0.0, STOP)
    assert not result["lock"]


def test_window_outside_the_trace_fails():
    with pytest.raises(MeasureError):
        ilfd.step_result(waves(F_INJECTED / 2), 0.0, 2 * STOP)


def test_edges_walk_out_from_the_centre():
    def step(frequency, lock):
        return {"injected": frequency, "lock": lock}
    # an isolated lock beyond the first unlocked step must not widen the range
    results = [step(8.00e9, True), step(7.98e9, True), step(7.96e9, False), step(7.94e9, True),
               step(8.02e9, True), step(8.04e9, True), step(8.06e9, False)]
    assert ilfd.edges(results, 8.0e9) == (7.98e9, 8.04e9)
    assert ilfd.edges(list(reversed(results)), 8.0e9) == (7.98e9, 8.04e9)


def test_unlocked_centre_gives_no_edges():
    results = [{"injected": 8.0e9, "lock": False}, {"injected": 7.98e9, "lock": True}]
    assert ilfd.edges(results, 8.0e9) == (None, None)
