"""Known-answer tests for the sampled loop's transfer (model/loop_transfer.py) and the loopgain bench's worst."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import loop_transfer  # noqa: E402
from loop_transfer import TransferError  # noqa: E402
from spice import BenchError  # noqa: E402

SWEEP = np.geomspace(1e3, 1e10, 141)


def filter_z(frequency, r=20e3, c1=21e-12, c2=0.45e-12, r3=2e3, c3=0.5e-12):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    vc = 1 / (s * c2 + s * c1 / (1 + s * r * c1) + s * c3 / (1 + s * r3 * c3))
    return vc / (1 + s * r3 * c3)


def measured(frequency):
    return loop_transfer.impedance_at(frequency, SWEEP, filter_z(SWEEP))


def resistor(frequency):
    return np.full(np.shape(frequency), 1e4, dtype=complex)


def test_first_order_loop_without_sampling():
    # a resistor for a filter gives H = w0 / (s + w0), so bandwidth is w0 / 2 pi with no peaking
    kpd, kv = 0.4e-6, 500e6
    frequency = np.geomspace(1e3, 125e6, 4000)
    transfer = loop_transfer.closed_loop(frequency, kpd, kv, 1e-15, resistor, aliases=0)
    bandwidth, peaking = loop_transfer.bandwidth_and_peaking(frequency, transfer)
    assert bandwidth == pytest.approx(kpd * 1e4 * kv, rel=1e-3)
    assert peaking == pytest.approx(0.0, abs=1e-5)

    doubled, _ = loop_transfer.bandwidth_and_peaking(
        frequency, loop_transfer.closed_loop(frequency, 2 * kpd, kv, 1e-15, resistor, aliases=0))
    assert doubled == pytest.approx(2 * bandwidth, rel=1e-3)


def test_hold_is_a_pulse_of_the_mean_current():
    # the pulse has unit gain at low frequency and its first null at 1 / hold
    low = loop_transfer.continuous_gain(np.array([1e3]), 1.0, 1.0, 2e-9, resistor)
    wide = loop_transfer.continuous_gain(np.array([1e3]), 1.0, 1.0, 1e-15, resistor)
    assert abs(low[0] / wide[0]) == pytest.approx(1.0, rel=1e-6)
    assert abs(loop_transfer.continuous_gain(np.array([500e6]), 1.0, 1.0, 2e-9, resistor)[0]) < 1e-12
    with pytest.raises(TransferError):
        loop_transfer.continuous_gain(np.array([1e3]), 1.0, 1.0, 5e-9, resistor)


def test_plan_filter_gives_the_plan_figures():
    # K_pd 0.375 uA/rad and K_v 400 MHz/V on R = 20 kohm, C1 = 21 pF, C2 = 0.45 pF: the plan expects
    # about 4.2 MHz and 0.8 dB with the sampling delay
    bandwidth, peaking = loop_transfer.figures(0.375e-6, 400e6, 2e-9, measured)
    assert 3.9e6 < bandwidth < 4.7e6
    assert 0.6 < peaking < 1.2

    low, _ = loop_transfer.figures(0.375e-6 * 0.7, 400e6, 2e-9, measured)
    high, _ = loop_transfer.figures(0.375e-6 * 1.4, 400e6, 2e-9, measured)
    assert low < 3.1e6 < bandwidth < 6e6 < high


def test_aliases_matter_near_nyquist_only():
    frequency = np.array([1e6, 100e6])
    alone = loop_transfer.closed_loop(frequency, 0.5e-6, 600e6, 2e-9, measured, aliases=0)
    summed = loop_transfer.closed_loop(frequency, 0.5e-6, 600e6, 2e-9, measured)
    assert abs(summed[0] / alone[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(summed[1] / alone[1] - 1) > 1e-3


def test_impedance_interpolation():
    z = measured(np.array([3.3e6, -3.3e6]))
    exact = filter_z(3.3e6)
    assert z[0] == pytest.approx(exact, rel=2e-3)
    assert z[1] == pytest.approx(np.conj(exact), rel=2e-3)
    with pytest.raises(TransferError):
        measured(np.array([2e10]))
    with pytest.raises(TransferError):
        loop_transfer.impedance_at(np.array([1e6]), SWEEP[::-1], filter_z(SWEEP[::-1]))
    broken = filter_z(SWEEP)
    broken[3] = np.nan
    with pytest.raises(TransferError):
        loop_transfer.impedance_at(np.array([1e6]), SWEEP, broken)


def test_bandwidth_and_peaking_known_curve():
    frequency = np.geomspace(1e4, 1e8, 2001)
    corner = 5e6
    transfer = 1.2 / (1 + (frequency / corner) ** 4)
    bandwidth, peaking = loop_transfer.bandwidth_and_peaking(frequency, transfer)
    expected = corner * (1.2 * np.sqrt(2) - 1) ** 0.25
    assert bandwidth == pytest.approx(expected, rel=1e-3)
    assert peaking == pytest.approx(20 * np.log10(1.2), abs=1e-6)


def test_bandwidth_refuses_garbled_transfer():
    frequency = np.geomspace(1e4, 1e8, 100)
    with pytest.raises(TransferError):
        loop_transfer.bandwidth_and_peaking(frequency, np.ones(100))
    with pytest.raises(TransferError):
        loop_transfer.bandwidth_and_peaking(frequency, np.full(100, np.nan))
    with pytest.raises(TransferError):
        loop_transfer.bandwidth_and_peaking(frequency[::-1], 1 / (1 + frequency / 1e6))
    assert loop_transfer.bandwidth_and_peaking(frequency, np.full(100, 0.1))[0] == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_points_in_either_order(order):
    import loopgain

    found = [{"label": "a", "bw": 3.5e6, "peaking": 1.1}, {"label": "b", "bw": 7.2e6, "peaking": 0.4},
             {"label": "c", "bw": 5.0e6, "peaking": 1.4}][::order]
    narrow, wide, peak = loopgain.worst(found)
    assert (narrow["label"], wide["label"], peak["label"]) == ("a", "b", "c")
    with pytest.raises(BenchError):
        loopgain.worst([])
