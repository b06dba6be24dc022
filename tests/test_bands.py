"""Known-answer tests for the band-step figure of benches/bands.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from bands import step_ratio  # noqa: E402
from measure import MeasureError  # noqa: E402

TOP = 8.45e9
STEP = 60e6


def falling(steps):
    return TOP - np.concatenate(([0.0], np.cumsum(steps)))


def test_even_bands_give_one():
    assert step_ratio(falling([STEP] * 15)) == pytest.approx(1.0, abs=1e-9)


def test_one_short_step_gives_its_share_of_the_mean():
    # 14 steps of 60 MHz and one of 15 MHz: the mean is 57 MHz, the figure 15/57
    steps = [STEP] * 15
    steps[6] = STEP / 4
    assert step_ratio(falling(steps)) == pytest.approx(0.25 * STEP / (14.25 * STEP / 15), rel=1e-9)


def test_rising_step_goes_negative():
    # the 7 to 8 step rises by 30 MHz: the mean is (14 * 60 - 30) / 15 = 54 MHz
    steps = [STEP] * 15
    steps[7] = -STEP / 2
    assert step_ratio(falling(steps)) == pytest.approx(-30e6 / 54e6, rel=1e-9)


def test_falling_order_does_not_matter():
    # doubling every frequency leaves a ratio alone, and a swapped order of the steps keeps the worst
    steps = [STEP] * 15
    steps[2], steps[11] = 40e6, 80e6
    forward = step_ratio(falling(steps))
    backward = step_ratio(falling(steps[::-1]))
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward == pytest.approx(40e6 / 60e6, rel=1e-9)
    assert step_ratio(2 * falling(steps)) == pytest.approx(forward, rel=1e-12)


def test_worst_of_two_short_steps_either_way():
    steps = [STEP] * 15
    steps[1], steps[13] = 20e6, 50e6
    first = step_ratio(falling(steps))
    steps[1], steps[13] = 50e6, 20e6
    assert step_ratio(falling(steps)) == pytest.approx(first, rel=1e-12)
    assert first == pytest.approx(20e6 / ((13 * 60e6 + 70e6) / 15), rel=1e-9)


def test_bands_in_the_wrong_order_fail():
    # bands numbered upwards in frequency: every step rises
    assert step_ratio(falling([STEP] * 15)[::-1]) == pytest.approx(-1.0, rel=1e-9)


@pytest.mark.parametrize("bad", [
    falling([STEP] * 15)[:-1],
    np.append(falling([STEP] * 15), 7.0e9),
    [],
    np.where(np.arange(16) == 5, np.nan, falling([STEP] * 15)),
    np.where(np.arange(16) == 9, np.inf, falling([STEP] * 15)),
    np.full(16, 8.0e9),
])
def test_missing_or_garbled_input_fails(bad):
    with pytest.raises(MeasureError):
        step_ratio(bad)
