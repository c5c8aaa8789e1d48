import numpy as np
import pytest

from model import sinc3

FULL = sinc3.first_full_word()


def counted_tap(index):
    """Ways to write index as a sum of three integers from 0 to 127, counted without any convolution."""
    return sum(1 for a in range(128) for b in range(128) if 0 <= index - a - b < 128)


def test_kernel_by_counting():
    taps = sinc3.kernel()
    assert taps.size == 382
    assert taps.sum() == 2**21
    for index in (0, 1, 2, 127, 128, 190, 191, 255, 300, 381):
        assert taps[index] == counted_tap(index)


def test_all_ones_is_plus_half_scale():
    words = sinc3.decimate(np.ones(128 * 6, dtype=bool))
    assert FULL == 2
    assert np.all(words[FULL:] == 2**20)
    # partly filled words: the first 128 and 256 taps
    assert words[0] == 130 * 129 * 128 // 6 - 2**20
    assert words[1] == sinc3.kernel()[:256].sum() - 2**20


def test_all_zeros_is_minus_half_scale():
    assert np.all(sinc3.decimate(np.zeros(128 * 6, dtype=np.int64)) == -(2**20))


def test_known_density_and_its_complement():
    # five ones in eight: every full frame holds exactly 80 ones, so the word is (2 d - 1) 2^20 exactly
    pattern = np.tile([1, 1, 0, 1, 0, 1, 1, 0], 16 * 6)
    words = sinc3.decimate(pattern)[FULL:]
    assert np.all(words == 2**18)
    assert np.all(sinc3.decimate(1 - pattern)[FULL:] == -(2**18))


def test_single_bit_lands_on_its_tap():
    bits = np.zeros(128 * 6, dtype=np.int64)
    bits[200] = 1
    words = sinc3.decimate(bits) + 2**20
    assert words[2] == counted_tap(2 * 128 + 127 - 200)
    assert words[3] == counted_tap(3 * 128 + 127 - 200)
    assert words[4] == 0
    assert words.sum() == 128**2


def test_wrong_phase_is_seen():
    bits = np.zeros(128 * 6, dtype=np.int64)
    bits[200] = 1
    assert not np.array_equal(sinc3.decimate(bits, phase=126), sinc3.decimate(bits))
    assert not np.array_equal(sinc3.decimate(bits, phase=0)[1:], sinc3.decimate(bits)[:-1])


def test_first_full_word_follows_the_phase():
    assert sinc3.first_full_word(127) == 2
    assert sinc3.first_full_word(125) == 2
    assert sinc3.first_full_word(124) == 3


@pytest.mark.parametrize("garbled", [
    [0, 1, 2, 1],
    [0, -1, 1],
    [0.0, 0.5, 1.0],
    [0.0, 1.0, 1.0],
    [[0, 1], [1, 0]],
    [],
    ["1", "0"],
])
def test_garbled_bits_fail(garbled):
    with pytest.raises(ValueError):
        sinc3.decimate(garbled)


@pytest.mark.parametrize("phase", [-1, 128, 1.0, None])
def test_bad_phase_fails(phase):
    with pytest.raises(ValueError):
        sinc3.decimate(np.ones(512, dtype=bool), phase=phase)
