import numpy as np
import pytest

from model import fit, loop, measure


def tone_bits(density_pattern, count):
    return np.resize(np.array(density_pattern, dtype=int), count)


def test_windowed_density_of_a_tone_that_the_record_cuts():
    # 2/3 with a three-cycle tone, cut one bit into a period: the plain mean is off by 1/3 of a bit
    bits = tone_bits([1, 1, 0], 3001)
    assert measure.density(bits) == pytest.approx(2001 / 3001)
    assert measure.windowed_density(bits) == pytest.approx(2 / 3, abs=2e-6)
    assert measure.windowed_density(tone_bits([1, 0, 0, 0], 4003)) == pytest.approx(0.25, abs=2e-6)


def test_windowed_density_of_a_known_pattern_is_not_its_complement():
    bits = tone_bits([1, 1, 1, 0, 1, 0, 1, 1], 2048)
    assert measure.windowed_density(bits) == pytest.approx(0.75, abs=1e-4)
    assert measure.windowed_density(1 - bits) == pytest.approx(0.25, abs=1e-4)


@pytest.mark.parametrize("garbled", [np.array([0, 1, 2, 1]), np.ones((4, 4)), np.array([1, 0]),
                                     np.array([0.5, 1, 0, 1])])
def test_windowed_density_refuses_what_is_no_bitstream(garbled):
    with pytest.raises(ValueError):
        measure.windowed_density(garbled)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1]])
@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_nonlinearity_of_a_known_bow(order, slope):
    # the middle level 0.003 high: residuals of -1/3, 2/3, -1/3 of it, read through the slope in g
    accel = np.array([-1.0, 0.0, 1.0])
    densities = 0.5 + slope * accel + np.array([0.0, 0.003, 0.0])
    figure = measure.nonlinearity_ppm(accel[order], densities[order], full_scale_g=1.0)
    assert figure == pytest.approx(2 / 3 * 0.003 / 0.1 * 1e6)


def test_nonlinearity_of_a_straight_line_is_zero():
    accel = np.linspace(-4, 4, 17)
    assert measure.nonlinearity_ppm(accel, 0.5 + accel / 12.2) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("accel, densities", [
    ([-1.0, 0.0, 1.0], [0.4, 0.5]),
    ([-1.0, 0.0, 1.0], [0.4, np.nan, 0.6]),
    ([-1.0, 1.0, 1.0], [0.4, 0.5, 0.6]),
    ([-1.0, 1.0], [0.4, 0.6]),
])
def test_nonlinearity_refuses_a_garbled_sweep(accel, densities):
    with pytest.raises(ValueError):
        measure.nonlinearity_ppm(accel, densities)


def test_displacement_ratio_takes_magnitudes_and_keeps_its_order():
    pi = np.full(100, -0.1e-9)
    p_only = np.full(100, 0.5e-9)
    assert measure.displacement_ratio(pi, p_only) == pytest.approx(0.2)
    assert measure.displacement_ratio(p_only, pi) == pytest.approx(5.0)
    assert measure.displacement_ratio(-pi, p_only) == pytest.approx(0.2)


def test_displacement_ratio_uses_the_mean_not_the_last_value():
    ramp = np.linspace(0, 1e-9, 101)
    assert measure.displacement_ratio(ramp, np.full(50, 1e-9)) == pytest.approx(0.5)


@pytest.mark.parametrize("pi, p_only", [(np.zeros(10), np.zeros(10)), (np.array([np.nan]), np.ones(3)),
                                        (np.array([]), np.ones(3))])
def test_displacement_ratio_refuses_what_it_cannot_read(pi, p_only):
    with pytest.raises(ValueError):
        measure.displacement_ratio(pi, p_only)


def modulated(amplitude, hz, count, period=2e-6):
    """A dithered first-order sigma-delta bitstream of a sine; the dither keeps its in-band noise white and
    the same for any amplitude."""
    signal = amplitude * np.sin(2 * np.pi * hz * period * np.arange(count))
    dither = np.random.default_rng(7).uniform(-0.5, 0.5, count)
    bits = np.empty(count, dtype=int)
    state = 0.0
    for index, value in enumerate(signal):
        bit = state + dither[index] >= 0
        bits[index] = bit
        state += value - (1.0 if bit else -1.0)
    return bits


def test_dynamic_range_falls_6_db_with_half_the_sine():
    full = measure.dynamic_range_db(modulated(0.5, 55.0, 100000), 2e-6, 55.0, 2000.0)
    half = measure.dynamic_range_db(modulated(0.25, 55.0, 100000), 2e-6, 55.0, 2000.0)
    assert full - half == pytest.approx(6.0, abs=1.0)
    assert full > 45


def test_dynamic_range_refuses_a_sine_off_its_bin_or_out_of_band():
    bits = modulated(0.5, 55.0, 100000)
    with pytest.raises(ValueError):
        measure.dynamic_range_db(bits, 2e-6, 57.0, 100.0)
    with pytest.raises(ValueError):
        measure.dynamic_range_db(bits, 2e-6, 150.0, 100.0)
    with pytest.raises(ValueError):
        measure.dynamic_range_db(bits + 1, 2e-6, 55.0, 100.0)


def test_recovery_after_a_run_of_ones():
    # the 128-bit mean of ones followed by 1 0 1 0 ... is 0.5 + k / 256 with k ones left in the window
    bits = np.concatenate([np.ones(1000), np.tile([1, 0], 1000)])
    after = measure.recovery_cycles(bits, 0.5)
    assert 998 + 128 - 2 <= after <= 998 + 128 + 2
    assert measure.recovery_cycles(np.ones(1000), 0.5) is None
    with pytest.raises(ValueError):
        measure.recovery_cycles(np.ones(200), 0.5)


def test_fit_of_the_nominal_blocks_is_the_first_model():
    fitted = fit.fitted_loop(fit.nominal_values(), 2.5, 27.0)
    nominal = loop.Loop()
    assert fitted.kp == pytest.approx(nominal.kp)
    assert fitted.c3 == pytest.approx(nominal.c3)
    for name in ("ep_feedback", "en_feedback", "ep_rest", "en_rest"):
        assert getattr(fitted.pulse, name) == pytest.approx(getattr(nominal.pulse, name))
    assert loop.pulse_full_scale_g(fitted) == pytest.approx(loop.full_scale_g(nominal), rel=0.02)


def test_fit_signs_and_scales():
    values = fit.nominal_values()
    values.update({"cmp_offset_v": 1e-3, "kp_2": 1.8, "i_gain_1": 0.004, "fb_ep_fb_v2s_1": 2 * values["fb_ep_fb_v2s_1"]})
    fitted = fit.fitted_loop(values, 2.5, 27.0, kp_code=2, ki_code=1)
    assert fitted.comparator_offset == pytest.approx(-1e-3)
    assert fitted.kp == pytest.approx(1.8)
    assert fitted.c3 / fitted.c4 == pytest.approx(0.004)
    assert fitted.pulse.ep_feedback[1] == pytest.approx(2 * 6.25)
    # Brownian force of 14 ug/rtHz on the 33.2 ug mass, sqrt(fs / 2) a cycle
    density = fitted.noise.force / np.sqrt(1 / (2 * 2e-6)) / (fitted.sensor.mass * loop.GRAVITY)
    assert density == pytest.approx(14e-6, rel=0.05)


@pytest.mark.parametrize("broken", [{"kp_1": np.nan}, {"i_clamp_v": -0.5}, {"ca_gain": "garbled"}])
def test_fit_refuses_broken_values(broken):
    values = fit.nominal_values()
    values.update(broken)
    with pytest.raises(fit.FitError):
        fit.fitted_loop(values, 2.5, 27.0)
    del values["lead"]
    with pytest.raises(fit.FitError):
        fit.fitted_loop(values, 2.5, 27.0)


def test_noise_runs_repeat_with_their_seeds_and_differ_between_them():
    noisy = loop.Loop(noise=loop.Noise(force=2e-9, sample=5e-4, integrator=5e-4))
    simulator = loop.Simulator(noisy)
    _, first = simulator.run([2.0, 2.0], 3000, record=("x",), seeds=[1, 2])
    _, again = simulator.run([2.0, 2.0], 3000, record=("x",), seeds=[1, 2])
    assert np.array_equal(first["x"], again["x"])
    assert not np.array_equal(first["x"][:, 0], first["x"][:, 1])
    with pytest.raises(ValueError):
        simulator.run(2.0, 10)
