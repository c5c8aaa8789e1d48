"""Figures from simulator waveforms: bitstream density, displacement, supply power."""

from pathlib import Path

import numpy as np


class WaveformError(RuntimeError):
    pass


def read_raw(path):
    """Every trace of an ngspice binary raw file with real data, as a dict of float arrays keyed by the names in
    the file. A raw file of any other kind fails."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no raw file at {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveformError(f"{path.name} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1])
                continue
            in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path.name} has no variable or point count") from None
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise WaveformError(f"{path.name} is not a real raw file with {count} named traces")
    start = marker + len(b"Binary:\n")
    if len(data) - start < 8 * count * points:
        raise WaveformError(f"{path.name} holds {(len(data) - start) // 8} values, short of {count * points}")
    table = np.frombuffer(data, dtype="<f8", count=count * points, offset=start).reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def read_waveforms(path, names):
    """Time and the named traces of a raw file, as a dict of float arrays keyed by the names given."""
    path = Path(path)
    traces = read_raw(path)
    available = {name.lower(): name for name in traces}
    if "time" not in available:
        raise WaveformError(f"{path.name} has no time axis")
    time = np.abs(traces[available["time"]])
    waves = {"time": time}
    for name in names:
        if name.lower() not in available:
            raise WaveformError(f"{path.name} has no trace {name}")
        waves[name] = traces[available[name.lower()]]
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
