"""Figures from simulator waveforms: bitstream density, displacement, supply power."""

from pathlib import Path

import numpy as np
from spicelib import RawRead


class WaveformError(RuntimeError):
    pass


def read_waveforms(path, names):
    """Time and the named traces of a raw file, as a dict of float arrays keyed by the names given."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no raw file at {path}")
    try:
        raw = RawRead(str(path))
        available = {name.lower(): name for name in raw.get_trace_names()}
        time = np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float))
        waves = {"time": time}
        for name in names:
            if name.lower() not in available:
                raise WaveformError(f"{path.name} has no trace {name}")
            waves[name] = np.asarray(raw.get_trace(available[name.lower()]).get_wave(), dtype=float).real
    except WaveformError:
        raise
    except Exception as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise WaveformError(f"{path.name} has no usable time axis")
    return waves


def sample(time, wave, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveformError("a sample instant lies outside the simulated time")
    return np.interp(instants, time, wave)


def bitstream(time, wave, first, period, count, high, margin=0.2):
    """Bits read at first + k period; a level within margin x high of mid-rail is undecided and fails."""
    levels = sample(time, wave, first + period * np.arange(count))
    undecided = np.abs(levels - high / 2) < margin * high
    if np.any(undecided):
        raise WaveformError(f"{int(undecided.sum())} of {count} bits are neither low nor high")
    return levels > high / 2


def density(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("empty bitstream")
    return float(np.count_nonzero(bits)) / bits.size


def time_average(time, wave, start, stop):
    """Mean of a waveform over [start, stop] with its own (uneven) time steps."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError("averaging interval lies outside the simulated time")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, wave)
    return float(np.trapezoid(values, grid) / (stop - start))


def mean_power(time, supplies, start, stop):
    """Mean power delivered by supplies, a list of (volts, current into the positive terminal) arrays."""
    total = 0.0
    for volts, current in supplies:
        total += time_average(time, -np.asarray(volts) * np.asarray(current), start, stop)
    return total


def mean_displacement(time, x, start, stop):
    return time_average(time, x, start, stop)


def decay_rate(error):
    """Decay per cycle of a sampled error that keeps its sign, from a least-squares line through log |e|.

    A growing error gives a negative rate.
    """
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 3 or not np.all(np.isfinite(error)):
        raise ValueError("the error needs at least three finite samples")
    if not (np.all(error > 0) or np.all(error < 0)):
        raise ValueError("the error is zero or changes sign, so it has no rate")
    slope, _ = np.polyfit(np.arange(error.size), np.log(np.abs(error)), 1)
    return float(-slope)
