"""Behavioural loop runs in ngspice at the nominal loop numbers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import settle  # noqa: E402

pytestmark = pytest.mark.ngspice

NOMINAL = {
    "f0_hz": 8.0e9, "kv_hz_per_v": 400e6, "vt0": 0.6, "amp_v": 0.8, "gm_a_per_v": 0.94e-6,
    "duty": 0.5, "R": 20e3, "C1": 21e-12, "C2": 0.45e-12, "R3": 2e3, "C3": 0.5e-12,
    "f_ref": 250e6, "n": 32, "start_cycles": 0.25, "t_end": 3e-6,
}


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return settle.settle(NOMINAL, tmp_path_factory.mktemp("nominal"))


def test_nominal_settles(nominal):
    assert nominal["start_cycles"] == pytest.approx(0.25, abs=1e-6)
    assert nominal["settled_pct"] < 5
    assert nominal["settle_time_s"] is not None and nominal["settle_time_s"] < 3e-6
    assert nominal["vt_end"] == pytest.approx(0.6, abs=1e-3)


def test_first_correction_opposes_error(nominal):
    error = nominal["error_cycles"]
    assert error[0] > 0
    assert np.all(np.diff(error[:10]) < 0)


def test_early_start_settles(tmp_path):
    result = settle.settle(dict(NOMINAL, start_cycles=-0.25), tmp_path)
    assert result["start_cycles"] == pytest.approx(-0.25, abs=1e-6)
    assert result["error_cycles"][1] > result["error_cycles"][0]
    assert result["settled_pct"] < 5


def test_wrong_pump_sign_does_not_settle(tmp_path):
    # with the sign reversed the loop holds the rising crossing, half a cycle away
    result = settle.settle(dict(NOMINAL, gm_a_per_v=-NOMINAL["gm_a_per_v"]), tmp_path)
    assert result["settled_pct"] > 100
    assert result["settle_time_s"] is None


def test_short_run_leaves_larger_share(nominal, tmp_path):
    result = settle.settle(dict(NOMINAL, t_end=0.3e-6), tmp_path)
    assert result["times"][-1] == pytest.approx(0.3e-6)
    assert result["settled_pct"] > 5
    assert result["settled_pct"] > 100 * nominal["settled_pct"]


def test_step_response_from_lock(tmp_path):
    times, error = settle.step_response(NOMINAL, tmp_path, 4.0, 1e-6)
    assert times[1] == pytest.approx(4e-9)
    assert error[0] == pytest.approx(4.0, abs=1e-3)
    assert error[1] < error[0]
    assert abs(error[-1]) < 0.2


def test_crossover_matches_hand_figure(tmp_path):
    result = settle.loop_gain(NOMINAL, tmp_path)
    freqs = np.geomspace(0.1e6, 100e6, 2001)
    hand = settle.crossover(freqs, settle.hand_loop_gain(NOMINAL, freqs))
    assert result["crossover_hz"] == pytest.approx(hand, rel=0.03)
    assert 2.5e6 < result["crossover_hz"] < 3.2e6
    assert 55 < result["phase_margin_deg"] < 70


def test_ngspice_failure_raises(tmp_path):
    with pytest.raises(settle.SimulationError, match="ngspice failed"):
        settle.settle(dict(NOMINAL, R=0.0, t_end=0.1e-6), tmp_path)


def test_missing_output_raises(tmp_path, monkeypatch):
    deck = settle._deck
    monkeypatch.setattr(settle, "_deck", lambda *args: deck(*args).replace("wrdata", "* wrdata"))
    with pytest.raises(settle.SimulationError, match="wrote no"):
        settle.settle(dict(NOMINAL, t_end=0.1e-6), tmp_path)
