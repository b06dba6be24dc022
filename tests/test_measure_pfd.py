"""Known-answer tests for the helper detector's measurements in benches/measure.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError, charge, dead_zone_edge, pump_slope, quiet_level  # noqa: E402

PUMP = 40e-6
ZONE = 1.0e-9
THRESHOLD = 1e-15


def pump_charge(offsets, zone=ZONE, pump=PUMP):
    # an ideal pump with a dead zone: quiet inside, then charge grows with the offset
    offsets = np.asarray(offsets, dtype=float)
    return np.sign(offsets) * pump * np.clip(np.abs(offsets) - zone, 0, None)


OFFSETS = np.round(np.arange(0.6, 1.95, 0.05), 3) * 1e-9


# charge and quiet level

def test_charge_of_constant_current_between_samples():
    t = np.linspace(0, 10e-9, 11)
    assert charge(t, np.full_like(t, 2e-6), 2.5e-9, 5.5e-9) == pytest.approx(6e-15)


def test_charge_keeps_its_sign():
    t = np.linspace(0, 10e-9, 101)
    assert charge(t, np.full_like(t, -3e-6), 0, 10e-9) == pytest.approx(-30e-15)


def test_charge_window_outside_trace_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        charge(t, np.zeros_like(t), 5e-9, 12e-9)


def test_quiet_level_ignores_edge_spikes():
    # 1 nA of leakage with a 100 uA, 20 ps spike at each of two edges, on a grid that crowds the spikes
    t = np.unique(np.concatenate((np.linspace(0, 4e-9, 41), np.linspace(1e-9, 1.02e-9, 200),
                                  np.linspace(3e-9, 3.02e-9, 200))))
    current = np.full_like(t, 1e-9)
    current[((t >= 1e-9) & (t <= 1.02e-9)) | ((t >= 3e-9) & (t <= 3.02e-9))] = 100e-6
    assert quiet_level(t, current, 0, 4e-9) == pytest.approx(1e-9)
    assert charge(t, current, 0, 4e-9) / 4e-9 > 1e-6


# dead-zone edge

@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("ascending", [True, False])
def test_dead_zone_edge_of_ideal_pump(sign, ascending):
    offsets = sign * (OFFSETS if ascending else OFFSETS[::-1])
    edge = dead_zone_edge(offsets, pump_charge(offsets), THRESHOLD)
    assert edge == pytest.approx(ZONE + THRESHOLD / PUMP, abs=1e-12)


@pytest.mark.parametrize("zone", [0.8e-9, 1.5e-9])
def test_dead_zone_edge_follows_the_zone(zone):
    assert dead_zone_edge(OFFSETS, pump_charge(OFFSETS, zone), THRESHOLD) == pytest.approx(
        zone + THRESHOLD / PUMP, abs=1e-12)


def test_dead_zone_edge_takes_the_last_quiet_offset():
    # a lone pulse inside the zone must not move the edge inward
    charges = pump_charge(OFFSETS)
    charges[2] = 5e-15
    assert dead_zone_edge(OFFSETS, charges, THRESHOLD) == pytest.approx(ZONE + THRESHOLD / PUMP, abs=1e-12)


def test_dead_zone_edge_without_a_quiet_offset_fails():
    with pytest.raises(MeasureError, match="every offset"):
        dead_zone_edge(OFFSETS, pump_charge(OFFSETS, zone=0.1e-9), THRESHOLD)


def test_dead_zone_edge_of_a_silent_pump_fails():
    with pytest.raises(MeasureError, match="never acts"):
        dead_zone_edge(OFFSETS, np.zeros_like(OFFSETS), THRESHOLD)


@pytest.mark.parametrize("offsets, charges", [
    (OFFSETS, pump_charge(OFFSETS)[:-1]),
    (OFFSETS[:1], pump_charge(OFFSETS[:1])),
    (np.array([1e-9, 1e-9, 2e-9]), np.array([0, 0, 1e-14])),
    (OFFSETS, np.where(OFFSETS > 1.5e-9, np.nan, 0.0)),
])
def test_dead_zone_edge_refuses_garbled_input(offsets, charges):
    with pytest.raises(MeasureError):
        dead_zone_edge(offsets, charges, THRESHOLD)


# pump current

@pytest.mark.parametrize("pump", [20e-6, 40e-6])
@pytest.mark.parametrize("sign", [+1, -1])
def test_pump_slope_of_ideal_pump(pump, sign):
    offsets = sign * OFFSETS
    assert pump_slope(offsets, pump_charge(offsets, pump=pump), ZONE, 0.3e-9) == pytest.approx(pump)


def test_pump_slope_needs_three_offsets_beyond_the_edge():
    with pytest.raises(MeasureError, match="fewer than three"):
        pump_slope(OFFSETS, pump_charge(OFFSETS), 1.7e-9, 0.3e-9)
