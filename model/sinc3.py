"""Reference sinc3 decimator: a direct convolution of the bitstream with the 382-tap kernel."""

import numpy as np

DECIMATION = 128
ORDER = 3
TAPS = ORDER * (DECIMATION - 1) + 1
HALF_SCALE = 2**20
# Word k ends on bit 128 k + FRAME_END, the last bit of its frame, as the RTL takes it.
FRAME_END = DECIMATION - 1


def kernel():
    """The 382 integer taps of three 128-tap boxcars in cascade; they sum to 2^21."""
    taps = np.ones(1, dtype=np.int64)
    for _ in range(ORDER):
        taps = np.convolve(taps, np.ones(DECIMATION, dtype=np.int64))
    return taps


def checked_bits(bits):
    """The bitstream as 0/1 integers; anything else is refused."""
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("a bitstream is a non-empty 1-D sequence")
    if array.dtype == bool:
        return array.astype(np.int64)
    if not np.issubdtype(array.dtype, np.integer):
        raise ValueError(f"bits must be 0 or 1, got {array.dtype}")
    if np.any((array != 0) & (array != 1)):
        raise ValueError("bits must be 0 or 1")
    return array.astype(np.int64)


def first_full_word(phase=FRAME_END):
    """Index of the first word whose 382 bits all come after reset."""
    return -(-(TAPS - 1 - phase) // DECIMATION)


def decimate(bits, phase=FRAME_END):
    """Signed words -2^20 to +2^20, word k from the bits up to 128 k + phase; bits before the first are 0.

    Every word whose last bit lies in the record is returned, the partly filled ones at the start too.
    """
    if not isinstance(phase, (int, np.integer)) or not 0 <= phase < DECIMATION:
        raise ValueError(f"phase must be an integer from 0 to {DECIMATION - 1}")
    samples = checked_bits(bits)
    filtered = np.convolve(samples, kernel())
    ends = np.arange(phase, samples.size, DECIMATION)
    return filtered[ends] - HALF_SCALE
