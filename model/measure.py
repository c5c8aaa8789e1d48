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


def windowed_density(bits):
    """Hann-weighted mean of a bitstream. The weights fall to zero at both ends, so the phase of a limit-cycle
    tone where the record starts and stops barely moves it, where a plain mean carries up to two bits of it."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 3:
        raise ValueError("a windowed density needs a one-dimensional record of at least three bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a bitstream holds only 0 and 1")
    weights = np.hanning(bits.size + 2)[1:-1]
    return float(np.dot(weights, bits) / weights.sum())


def linearity_residual_ppm(accel_g, densities, full_scale_g=4.0):
    """Residual of each level from the least-squares line of density on acceleration, read back in g through
    the line's slope, as ppm of full_scale_g."""
    accel_g = np.asarray(accel_g, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if accel_g.shape != densities.shape or accel_g.ndim != 1 or accel_g.size < 3:
        raise ValueError("nonlinearity needs at least three levels, one density each")
    if not (np.all(np.isfinite(accel_g)) and np.all(np.isfinite(densities))):
        raise ValueError("a level or a density is not finite")
    if np.unique(accel_g).size != accel_g.size:
        raise ValueError("each level must be a different acceleration")
    slope, intercept = np.polyfit(accel_g, densities, 1)
    if slope == 0:
        raise ValueError("the density does not follow the acceleration")
    residual_g = (densities - (slope * accel_g + intercept)) / slope
    return residual_g / full_scale_g * 1e6


def nonlinearity_ppm(accel_g, densities, full_scale_g=4.0):
    """Largest residual from the least-squares line, as ppm of full_scale_g."""
    return float(np.max(np.abs(linearity_residual_ppm(accel_g, densities, full_scale_g))))


def displacement_ratio(with_integral, proportional_only):
    """|mean displacement with the integral path| over |mean displacement in P-only mode|, each from its
    own record of the proof-mass position."""
    with_integral = np.asarray(with_integral, dtype=float)
    proportional_only = np.asarray(proportional_only, dtype=float)
    for record in (with_integral, proportional_only):
        if record.ndim != 1 or record.size == 0 or not np.all(np.isfinite(record)):
            raise ValueError("a displacement record must be a finite one-dimensional array")
    reference = abs(proportional_only.mean())
    if reference == 0:
        raise ValueError("the P-only mass sits exactly at centre, so the ratio has no meaning")
    return float(abs(with_integral.mean()) / reference)


def dynamic_range_db(bits, period, signal_hz, band_hz, guard_bins=3):
    """Full-scale sine over the noise in band, from the Hann-windowed spectrum of a +-1 bitstream.

    The signal power is summed over its bin and guard_bins on each side; the noise over every other bin from
    the first above DC up to band_hz. The sine must sit on a bin.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 1024 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("dynamic range needs a bitstream of at least 1024 bits of 0 and 1")
    count = bits.size
    resolution = 1 / (count * period)
    signal_bin = signal_hz / resolution
    if abs(signal_bin - round(signal_bin)) > 1e-6:
        raise ValueError("the sine is not on a bin of the record")
    signal_bin = int(round(signal_bin))
    last = int(np.floor(band_hz / resolution))
    if not guard_bins + 1 < signal_bin < last - guard_bins:
        raise ValueError("the sine lies outside the band or too close to its ends")
    stream = 2.0 * bits - 1.0
    power = np.abs(np.fft.rfft(stream * np.hanning(count))) ** 2
    around = np.arange(signal_bin - guard_bins, signal_bin + guard_bins + 1)
    signal = power[around].sum()
    in_band = np.arange(guard_bins + 1, last + 1)
    noise = power[np.setdiff1d(in_band, around)].sum()
    if noise <= 0:
        raise ValueError("no noise in band")
    return float(10 * np.log10(signal / noise))


def recovery_cycles(bits, reference, window=128, tolerance=0.01):
    """Cycles until the running mean of window bits comes within tolerance of reference and stays there; None when
    it is still outside at the end of the record."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size < 2 * window:
        raise ValueError("recovery needs a record of at least two windows")
    means = np.convolve(bits, np.ones(window) / window, mode="valid")
    outside = np.flatnonzero(np.abs(means - reference) > tolerance)
    if outside.size == 0:
        return window
    if outside[-1] == means.size - 1:
        return None
    return int(outside[-1] + 1 + window)
