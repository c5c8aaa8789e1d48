import sys

import numpy as np
import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "bench"))

import blocks  # noqa: E402
import cmp_weight  # noqa: E402

INTEGRAL = np.array([-40e-3, -40e-3, -10e-3, -10e-3, 10e-3, 10e-3, 40e-3, 40e-3])
HELD = np.array([0, 1, 0, 1, 0, 1, 0, 1])


def flips(weight, threshold, hysteresis):
    return threshold + hysteresis * (HELD - 0.5) - weight * INTEGRAL


def test_fit_flips_known_answer():
    weight, threshold, hysteresis = cmp_weight.fit_flips(INTEGRAL, HELD, flips(0.25, 0.1e-3, 20e-6))
    assert weight == pytest.approx(0.25, rel=1e-9)
    assert threshold == pytest.approx(0.1e-3, rel=1e-6)
    assert hysteresis == pytest.approx(20e-6, rel=1e-6)


def test_fit_flips_sign_of_weight_and_hysteresis():
    weight, _, _ = cmp_weight.fit_flips(INTEGRAL, HELD, flips(-0.25, 0.0, 0.0))
    assert weight == pytest.approx(-0.25, rel=1e-9)
    _, _, hysteresis = cmp_weight.fit_flips(INTEGRAL, 1 - HELD, flips(0.25, 0.0, 20e-6))
    assert hysteresis == pytest.approx(-20e-6, rel=1e-6)


@pytest.mark.parametrize("garble", ["short", "nan", "held", "one level"])
def test_fit_flips_garbled_input_fails(garble):
    integral, held, points = INTEGRAL.copy(), HELD.copy(), flips(0.25, 0.0, 0.0)
    if garble == "short":
        points = points[:-1]
    elif garble == "nan":
        points[3] = np.nan
    elif garble == "held":
        held[0] = 2
    else:
        integral[:] = 10e-3
    with pytest.raises(blocks.BlockError):
        cmp_weight.fit_flips(integral, held, points)


def test_flip_points_take_the_middle_of_the_last_decisions():
    rows = [(40e-3, 0)]
    below = [(-0.0106, -0.011037, 0.039989, False, 0, 0, False)]
    above = [(-0.01055, -0.010995, 0.039991, True, 0, 0, True)]
    found, integral, held = cmp_weight.flip_points(rows, below, above)
    assert found == pytest.approx([-0.011016])
    assert integral == pytest.approx([0.03999])
    assert held == [0]


def test_flip_points_without_a_flip_fail():
    with pytest.raises(blocks.BlockError):
        cmp_weight.flip_points([(40e-3, 0)], [None], [(-0.01055, -0.010995, 0.04, True, 0, 0, True)])
