import numpy as np
import pytest
from conftest import DECISION, HIGH, PERIOD

from model import measure

READ_AT = 1990e-9  # a bit is read just before the next cycle starts


def read_bits(raw, count=32):
    waves = measure.read_waveforms(raw, ["v(bs)"])
    return measure.bitstream(waves["time"], waves["v(bs)"], READ_AT, PERIOD, count, HIGH)


def flat_displacement(value):
    return [(0.0, value), (70e-6, value)]


def test_known_bitstream(simulate_bits, pattern):
    bits = read_bits(simulate_bits(pattern, flat_displacement(0.0)))
    assert np.array_equal(bits, pattern)
    assert measure.density(bits) == pytest.approx(21 / 32, abs=1e-12)


def test_complement_reads_the_other_density(simulate_bits, pattern):
    bits = read_bits(simulate_bits(~pattern, flat_displacement(0.0)))
    assert np.array_equal(bits, ~pattern)
    assert measure.density(bits) == pytest.approx(11 / 32, abs=1e-12)


def test_reading_on_the_edge_is_undecided(simulate_bits, pattern):
    raw = simulate_bits(pattern, flat_displacement(0.0))
    waves = measure.read_waveforms(raw, ["v(bs)"])
    with pytest.raises(measure.WaveformError):
        measure.bitstream(waves["time"], waves["v(bs)"], DECISION + 0.5e-9, PERIOD, 31, HIGH)


def test_reading_past_the_end_fails(simulate_bits, pattern):
    with pytest.raises(measure.WaveformError):
        read_bits(simulate_bits(pattern, flat_displacement(0.0)), count=40)


def test_displacement_keeps_its_sign(simulate_bits, pattern):
    # 3 nm for the first 20 us, then -1 nm: mean over 0..60 us is +1/3 nm
    points = [(0.0, 3.0), (20e-6, 3.0), (20.001e-6, -1.0), (70e-6, -1.0)]
    raw = simulate_bits(pattern, points)
    waves = measure.read_waveforms(raw, ["v(x)"])
    mean = measure.mean_displacement(waves["time"], waves["v(x)"], 0.0, 60e-6)
    assert mean == pytest.approx(1.0 / 3.0, abs=2e-3)
    mirrored = measure.mean_displacement(waves["time"], -waves["v(x)"], 0.0, 60e-6)
    assert mirrored == pytest.approx(-1.0 / 3.0, abs=2e-3)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.WaveformError):
        measure.read_waveforms(tmp_path / "absent.raw", ["v(bs)"])


def test_garbled_raw_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: bits\nNo. Variables: 2\n\x00\x17garbage\xff" * 8)
    with pytest.raises(measure.WaveformError):
        measure.read_waveforms(garbled, ["v(bs)"])


def test_truncated_raw_fails(simulate_bits, pattern, tmp_path):
    raw = simulate_bits(pattern, flat_displacement(0.0))
    cut = tmp_path / "cut.raw"
    data = raw.read_bytes()
    cut.write_bytes(data[: len(data) // 3])
    with pytest.raises(measure.WaveformError):
        read_bits(cut)


def test_missing_trace_fails(simulate_bits, pattern):
    raw = simulate_bits(pattern, flat_displacement(0.0))
    with pytest.raises(measure.WaveformError):
        measure.read_waveforms(raw, ["v(bitstream)"])


def test_power_of_a_known_supply():
    time = np.linspace(0, 1e-6, 101)
    volts = np.full_like(time, 3.3)
    current = np.where(time < 0.5e-6, -1e-3, -3e-3)  # drawn from the supply: negative into its + terminal
    power = measure.mean_power(time, [(volts, current)], 0.0, 1e-6)
    assert power == pytest.approx(3.3 * 2e-3, rel=2e-2)


def test_decay_rate_of_a_known_exponential():
    error = 0.04 * np.exp(-np.arange(64) / 670)
    assert measure.decay_rate(error) == pytest.approx(1 / 670, rel=1e-9)


def test_decay_rate_keeps_the_sign_of_a_reversed_path():
    cycles = np.arange(64)
    decaying = 0.04 * np.exp(-cycles / 500)
    growing = 0.04 * np.exp(cycles / 250)
    assert measure.decay_rate(decaying) == pytest.approx(1 / 500, rel=1e-9)
    assert measure.decay_rate(growing) == pytest.approx(-1 / 250, rel=1e-9)
    assert measure.decay_rate(-decaying) == pytest.approx(1 / 500, rel=1e-9)


def test_decay_rate_refuses_garbled_errors():
    for garbled in ([0.04, 0.039], [0.04, np.nan, 0.038, 0.037], np.zeros(8), [0.04, -0.01, 0.03],
                    [[0.04, 0.039, 0.038]]):
        with pytest.raises(ValueError):
            measure.decay_rate(garbled)
