"""The loop bench's model on the lock band, from the vco fit's quadratic f(vt)."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import phase_domain  # noqa: E402


class Corner:
    vdd = 1.2


def concave_fit(vt_lock=0.5817, kv=584.8e6, curvature=-2.0e9):
    """A quadratic that peaks above 8.0 GHz inside the window and falls below it toward both rails."""
    mid = 0.6
    c2 = curvature
    c1 = kv - 2 * c2 * (vt_lock - mid)
    c0 = 8.0e9 - c1 * (vt_lock - mid) - c2 * (vt_lock - mid) ** 2
    return {"coefficients": np.array([c2, c1, c0]), "vt_mid": mid, "vt_lock": vt_lock, "amp": 0.7}


FILTER = {"r": 19.89e3, "c1": 21.01e-12, "c2": 0.468e-12, "r3": 1.99e3, "c3": 0.413e-12}


def test_law_meets_the_target_at_the_fit_lock_point():
    fit = concave_fit()
    params = loop.model_params(Corner(), fit, 0.77e-6, 2.0e-9, FILTER)
    assert phase_domain.frequency(params, 0, fit["vt_lock"]) == pytest.approx(8.0e9, abs=1e3)
    assert phase_domain.gain(params, 0, fit["vt_lock"]) == pytest.approx(584.8e6, rel=0.02)


def test_concave_fit_does_not_reach_the_target_at_the_rails():
    params = loop.model_params(Corner(), concave_fit(), 0.77e-6, 2.0e-9, FILTER)
    assert phase_domain.frequency(params, 0, 0.0) < 8.0e9
    assert phase_domain.frequency(params, 0, 1.2) < 8.0e9
    with pytest.raises(phase_domain.ModelError):
        phase_domain.lock_vt(params, 0)


def test_step_response_starts_from_the_fit_lock_point(tmp_path):
    fit = concave_fit()
    params = loop.model_params(Corner(), fit, 0.77e-6, 2.0e-9, FILTER)
    result = phase_domain.step_response(params, tmp_path, fit["vt_lock"], 0, 3.8e-12, 10)
    errors = result["errors"] * 1e12
    assert errors[0] == pytest.approx(3.8, abs=0.01)
    assert errors[1] < errors[0]
    assert abs(errors[-1]) < 0.5 * errors[0]
