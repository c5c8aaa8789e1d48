import numpy as np
import pytest

from model import loop


def test_tone_period_of_a_known_pattern():
    bits = np.tile([1, 1, 0, 1, 1, 0], 200)
    assert loop.tone_period(bits) == pytest.approx(3.0, rel=0.02)
    bits = np.tile([1, 1, 1, 1, 0, 0, 0, 1], 128)
    assert loop.tone_period(bits) == pytest.approx(8.0, rel=0.02)


def test_window_error_of_a_known_pattern():
    # one long run of ones: a 128-cycle window can hold 128 ones against a mean of 1/2
    bits = np.concatenate([np.ones(256), np.zeros(256)])
    assert loop.worst_window_error(bits, reference=0.5) == pytest.approx(0.5)
    bits = np.tile([1, 0], 256)
    assert loop.worst_window_error(bits, reference=0.5) == pytest.approx(0.0)


def test_window_error_needs_a_window():
    with pytest.raises(ValueError):
        loop.worst_window_error(np.ones(100))


def test_full_scale_of_the_real_pulse():
    nominal = loop.Loop()
    assert loop.full_scale_g(nominal) == pytest.approx(6.0 * 1.02, rel=2e-3)
    assert loop.ideal_density(nominal, 2.0) == pytest.approx(0.6634, abs=5e-4)


@pytest.mark.parametrize("accel", [2.0, -3.0])
def test_settled_density_follows_the_acceleration(accel):
    nominal = loop.Loop()
    simulator = loop.Simulator(nominal)
    state = loop.settle(nominal, accel, cycles=6000)
    _, trace = simulator.run(accel, 2048, state)
    assert np.mean(trace["bit"]) == pytest.approx(loop.ideal_density(nominal, accel), abs=4e-3)


def test_integrator_removes_the_mean_displacement():
    nominal = loop.Loop()
    simulator = loop.Simulator(nominal)
    p_only = loop.Simulator(loop.with_codes(nominal, p_only=True))
    _, with_pi = simulator.run(4.0, 8000, record=("x",))
    _, without = p_only.run(4.0, 8000, record=("x",))
    assert abs(with_pi["x"][-4000:].mean()) < 0.2 * abs(without["x"][-4000:].mean())
    assert without["x"][-4000:].mean() > 0


@pytest.mark.parametrize("large_first", [True, False])
def test_window_error_takes_the_larger_side_in_either_order(large_first):
    high = np.array([1, 1, 1, 1])  # +0.5 against 0.5
    low = np.array([0, 0, 0, 1])  # -0.25 against 0.5
    spacer = np.tile([1, 0], 8)
    parts = [high, spacer, low] if large_first else [low, spacer, high]
    assert loop.worst_window_error(np.concatenate(parts), window=4, reference=0.5) == pytest.approx(0.5)
    flipped = [1 - part for part in parts]
    assert loop.worst_window_error(np.concatenate(flipped), window=4, reference=0.5) == pytest.approx(0.5)
